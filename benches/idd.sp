channel supply current
.include circuits/talus_channel.spice
.include circuits/output_load.spice
.include circuits/next_stage.spice

vsup vdd_src 0 {vdd}
rsup vdd_src vdd 1
* the clock, each corner one number (scripts/clock_pwl.py)
.param period=10u
.include benches/clock_pwl.spice
rclk clk_src clk 1k
ven en_src 0 {vdd}
ren en_src en 1k
vvcm vcm_src 0 0.8
rvcm vcm_src vcm 1k

xdut vdd 0 en clk vcm out talus_channel
xnext out xdut.p1 0 next_stage

* start enabled in the transfer phase
.ic v(xnext.hold)=0.855 v(out)=0.855 v(xdut.vg)=0.8 v(xdut.xphase.s)=0 v(xdut.xphase.seen)={vdd}

* plates that float with their switches open get 10 TOhm to ground, which leaves the solution alone
.option rshunt=1e13

.control
set num_threads=1
save i(vsup) v(out)
* the precharged filter draws its settled current from the first cycle on, so five cycles are averaged after five
tran 100n 105u 0 100n
meas tran idd_avg avg i(vsup) from=55u to=105u
let idd_ua = -idd_avg*1e6
print idd_ua
.endc
.end
