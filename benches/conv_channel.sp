channel and converter, one conversion at n = 32 from a precharged filter
.include circuits/talus_converter.spice
.include circuits/converter.spice
.include circuits/output_load.spice
.include benches/conv_logic_cosim.spice

* precharge of the filter, in uV above VCM
.param pre_uv=54700
.param period=10u

vsup vdd_src 0 {vdd}
rsup vdd_src vdd 1
vsupd vddd_src 0 {vddd}
rsupd vddd_src vddd 1
.include benches/clock_pwl.spice
rclk clk_src clk 1k
ven en_src 0 {vdd}
ren en_src en 1k
vvcm vcm_src 0 0.8
rvcm vcm_src vcm 1k

* logic inputs: reset released at 1 us, start seen at the first clk fall, at 10 us; nsel = 0 is the shortest conversion
vrstn rstn 0 pwl(0 0 1u 0 1.002u {vddd})
vstart start 0 pwl(0 0 2u 0 2.002u {vddd} 12u {vddd} 12.002u 0)
vnsel1 nsel1 0 0
vnsel0 nsel0 0 0

xdut vdd 0 en clk vcm out vddd conv rsti clkd bd talus_converter

* start enabled in the transfer phase, the filter at the expected output
.ic v(out)={0.8 + pre_uv*1e-6} v(xdut.vg)=0.8 v(xdut.xphase.s)=0 v(xdut.xphase.seen)={vdd}
.option rshunt=1e13
* the converter's integrators sit unbiased and open while convh is low, and the operating point failed in q2 until
* their nodes were given vcm
.ic v(xdut.xconv.v1)=0.8 v(xdut.xconv.vg1)=0.8 v(xdut.xconv.v2)=0.8 v(xdut.xconv.vg2)=0.8
* the converter's idle integrators and latches take more newton iterations than the default to an operating point
.option itl1=3000
* ngspice cuts trtol to 1 when a deck holds xspice devices, which took 43 s a clock cycle here; the channel's trtol is kept
.option xtrtol=10
* a coarser charge tolerance than the channel's, for a conversion within the bench's run time
.option chgtol=1e-15

.control
set num_threads=1
save v(clk) v(xdut.p1e) v(out) v(vcm) v(xdut.vbe1) v(xdut.xconv.v1) v(xdut.xconv.v2) v(xdut.xconv.b) v(done) v(conv) v(rsti)
+ v(result15) v(result14) v(result13) v(result12) v(result11) v(result10) v(result9) v(result8)
+ v(result7) v(result6) v(result5) v(result4) v(result3) v(result2) v(result1) v(result0)
tran 100n 332u 0 100n
wrdata conv.dat v(clk) v(xdut.p1e) v(out) v(vcm) v(xdut.vbe1) v(xdut.xconv.v1) v(xdut.xconv.v2) v(xdut.xconv.b) v(done) v(conv) v(rsti)
wrdata result.dat v(result15) v(result14) v(result13) v(result12) v(result11) v(result10) v(result9) v(result8)
+ v(result7) v(result6) v(result5) v(result4) v(result3) v(result2) v(result1) v(result0)
.endc
.end
