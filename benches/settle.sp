channel settling from enable with the filter in reset
.include circuits/talus_channel.spice
.include circuits/output_load.spice
.include circuits/next_stage.spice

vsup vdd_src 0 {vdd}
rsup vdd_src vdd 1
* the clock, each corner one number (scripts/clock_pwl.py)
.param period=10u
.include benches/clock_pwl.spice
rclk clk_src clk 1k
ven en_src 0 pulse(0 {vdd} 12u 5n 5n 2 4)
ren en_src en 1k
vvcm vcm_src 0 0.8
rvcm vcm_src vcm 1k

xdut vdd 0 en clk vcm out talus_channel
xnext out vcm xdut.p1 xdut.p2 0 next_stage

* disabled levels of the phases and the sampler's plate at vcm as a first guess for the operating point;
* without the plate's guess the operating point failed in q2 at tt
.nodeset v(xdut.p1)=0 v(xdut.p1e)=0 v(xdut.p2)=0 v(xdut.p2e)=0 v(xdut.rst)={vdd} v(xnext.hold)=0.8

* plates that float with their switches open get 10 TOhm to ground, which leaves the solution alone
.option rshunt=1e13

.control
set num_threads=1
save v(out) v(vcm) v(xdut.p1) v(en) v(xdut.p1e) v(xdut.p2) v(xdut.p2e) v(xdut.rst) v(xdut.vbe1) v(xdut.vbe2)
* 80 cycles: the post needs the output held within its band for the last 20 of them
tran 100n 812u 0 100n
wrdata settle.dat v(out) v(vcm) v(xdut.p1e) v(en)
wrdata settle_waves.dat v(xdut.p1) v(xdut.p2) v(xdut.p2e) v(xdut.rst) v(xdut.vbe1) v(xdut.vbe2)
.endc
.end
