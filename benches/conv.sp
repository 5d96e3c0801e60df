converter alone, one conversion at n = 32 from the channel's output and vbe1 at one end of its range
.include circuits/converter.spice
.include circuits/output_load.spice
.include benches/conv_logic_cosim.spice

* the channel's reading at 0 c (point 0) or 70 c (point 70), from the core's run at tt
.param point=0
.param vin_out={point < 35 ? 50.05m : 63.61m}
.param vin_vbe1={point < 35 ? 743.4m : 662.2m}
.param period=10u
.param branch={vdd < 3 ? 4.76u : (vdd < 3.45 ? 5.89u : 7.53u)}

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

* out through the filter's output impedance into its 80 pF, vbe1 through q1's diode resistance
vout out_src vcm_src {vin_out}
rout out_src out 1k
xload out vdd output_load
vvbe1 vbe1_src 0 {vin_vbe1}
rvbe1 vbe1_src vbe1 4.7k

* logic inputs at vddd levels: reset released at 1 us, start seen at the first clk fall, at 10 us
vrstn rstn 0 pwl(0 0 1u 0 1.002u {vddd})
vstart start 0 pwl(0 0 2u 0 2.002u {vddd} 12u {vddd} 12.002u 0)
vnsel1 nsel1 0 0
vnsel0 nsel0 0 0

* bias lines from a copy of the core's mirror, cascode and gate-line devices at the core's branch current
* (5.89, 4.76 and 7.53 uA at tt, slow_cold and fast_hot), so that the converter is simulated alone
xfm pb pb vdd vdd sg13_hv_pmos w=32u l=8u as=10.88p ad=10.88p ps=64.68u pd=64.68u
xfc pc pc pb pb sg13_hv_pmos w=20u l=1u as=6.8p ad=6.8p ps=40.68u pd=40.68u
xfcy vdd pb vdd vdd sg13_hv_pmos w=24u l=18u as=8.16p ad=8.16p ps=48.68u pd=48.68u
ibranch pc 0 {branch}
xphase vdd 0 en clk p1 p1e p2 p2e rst phase_gen
xconv vdd 0 vddd pb pc out vcm vbe1 clk p1 p1e p2 p2e conv rsti clkd bd converter

* wire loads between blocks
xwp1 p1 0 cparasitic c=40f
xwp1e p1e 0 cparasitic c=40f
xwp2 p2 0 cparasitic c=40f
xwp2e p2e 0 cparasitic c=40f
xwvbe1 vbe1 0 cparasitic c=35f
xwclk clk 0 cparasitic c=40f
xwen en 0 cparasitic c=40f

.ic v(xphase.s)=0 v(xphase.seen)={vdd}
.option rshunt=1e13
* the integrators sit unbiased and open while convh is low; the faulted comparator's operating point failed until their nodes were given vcm
.ic v(xconv.v1)=0.8 v(xconv.vg1)=0.8 v(xconv.v2)=0.8 v(xconv.vg2)=0.8
* the converter's idle integrators and latches take more newton iterations than the default to an operating point
.option itl1=3000
* ngspice cuts trtol to 1 when a deck holds xspice devices, which took 43 s a clock cycle here; the channel's trtol is kept
.option xtrtol=10
* a coarser charge tolerance than the channel's, for a conversion within the bench's run time
.option chgtol=1e-15

.control
set num_threads=1
save v(clk) v(p1e) v(out) v(vcm) v(vbe1) v(xconv.v1) v(xconv.v2) v(xconv.b) v(done) v(conv) v(rsti)
+ v(result15) v(result14) v(result13) v(result12) v(result11) v(result10) v(result9) v(result8)
+ v(result7) v(result6) v(result5) v(result4) v(result3) v(result2) v(result1) v(result0)
tran 100n 332u 0 100n
wrdata conv.dat v(clk) v(p1e) v(out) v(vcm) v(vbe1) v(xconv.v1) v(xconv.v2) v(xconv.b) v(done) v(conv) v(rsti)
wrdata result.dat v(result15) v(result14) v(result13) v(result12) v(result11) v(result10) v(result9) v(result8)
+ v(result7) v(result6) v(result5) v(result4) v(result3) v(result2) v(result1) v(result0)
.endc
.end
