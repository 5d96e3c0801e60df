phase generator sequence
.include circuits/next_stage.spice

* supply, phase generator on its own meter
vsup vdd 0 {vdd}
vphase vdd vdd_phase 0

* clock, 100 kHz, rising at 5 us and every period after (scripts/clock_pwl.py)
.param period=10u
.include benches/clock_pwl.spice
rclk clk_src clk 1k

* enable
* up at 17 us in clk high, down at 62 us in clk low, up at 81 us in clk low, down at 127 us in clk high;
* up 0.16 ns after the clk rise at 145 us, just inside the retiming decision point at tt, and down 0.5 ns after
* the clk fall at 190 us (50 % points)
ven en_src 0 pwl(0 0 17u 0 17.005u {vdd} 62u {vdd} 62.005u 0 81u 0 81.005u {vdd} 127u {vdd} 127.005u 0
+ 145.00016u 0 145.00516u {vdd} 190.0005u {vdd} 190.0055u 0)
ren en_src en 1k

* filter core inputs
vvbe1 vbe1_src 0 0.70
rvbe1 vbe1_src vbe1 9k
vvbe2 vbe2_src 0 0.64
rvbe2 vbe2_src vbe2 9k
vvcm vcm_src 0 0.8
rvcm vcm_src vcm 1k
ibias vdd ibias 1.5u

xphase vdd_phase 0 en clk p1 p1e p2 p2e rst phase_gen
xfc vdd 0 en vbe1 vbe2 vcm ibias p1 p1e p2 p2e rst out out vg filter_core
xnext out vcm p1 p2 0 next_stage

* wire loads between blocks
xwp1 p1 0 cparasitic c=30f
xwp1e p1e 0 cparasitic c=30f
xwp2 p2 0 cparasitic c=30f
xwp2e p2e 0 cparasitic c=30f
xwrst rst 0 cparasitic c=20f
xwclk clk 0 cparasitic c=40f
xwen en 0 cparasitic c=40f

* operating point aids
* the filter core's capacitor plates float with every switch open, so each node gets 10 TOhm to ground,
* and the phase outputs get their disabled levels as a first guess; neither changes the solution
.option rshunt=1e13
.nodeset v(p1)=0 v(p1e)=0 v(p2)=0 v(p2e)=0 v(rst)={vdd}

.control
set num_threads=1
save v(clk) v(en) v(p1) v(p1e) v(p2) v(p2e) v(rst) i(vphase)

tran 100n 205u 0 100n

meas tran idd_run avg i(vphase) from=0 to=205u
meas tran idd_on avg i(vphase) from=25u to=55u
let idd_phase_ua = idd_run*1e6
let idd_active_ua = idd_on*1e6
print idd_phase_ua idd_active_ua
wrdata phases.dat v(clk) v(en) v(p1) v(p1e) v(p2) v(p2e) v(rst)
.endc
.end
