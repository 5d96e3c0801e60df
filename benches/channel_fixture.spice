.include circuits/talus_channel.spice
.include circuits/output_load.spice
.include circuits/next_stage.spice

* precharge of the filter, in uV above VCM
.param pre_uv=55000
.param period=10u

vsup vdd_src 0 {vdd}
rsup vdd_src vdd 1
* the clock, each corner one number (scripts/clock_pwl.py)
.include benches/clock_pwl.spice
rclk clk_src clk 1k
ven en_src 0 {vdd}
ren en_src en 1k
vvcm vcm_src 0 0.8
rvcm vcm_src vcm 1k

xdut vdd 0 en clk vcm out talus_channel
xnext out vcm xdut.p1 xdut.p2 0 next_stage

* start enabled in the transfer phase, the filter at the expected output
.ic v(xnext.hold)={0.8 + pre_uv*1e-6} v(out)={0.8 + pre_uv*1e-6} v(xdut.vg)=0.8 v(xdut.xphase.s)=0 v(xdut.xphase.seen)={vdd}

* plates that float with their switches open get 10 TOhm to ground, which leaves the solution alone
.option rshunt=1e13
