ptat core start-up and branch ratio

* supply, core on its own meter
.option rshunt=1e12
vsup vdd 0 {vdd}
vcore vdd vdd_core 0

* clock, 100 kHz
vclk clk_src 0 pulse(0 {vdd} 5u 5n 5n 4.995u 10u)
rclk clk_src clk 1k

* enable, low for the first 4 us
* the phase generator has its own copy, so it can be held in reset for the operating points
ven en_src 0 dc 0 pulse(0 {vdd} 4u 5n 5n 1 2)
ren en_src en 1k
venp enp_src 0 dc 0 pulse(0 {vdd} 4u 5n 5n 1 2)
renp enp_src enp 1k

vvcm vcm_src 0 0.8
rvcm vcm_src vcm 1k

xcore vdd_core 0 en vbe1 vbe2 ibias ptat_core
xfc vdd 0 en vbe1 vbe2 vcm ibias p1 p1e p2 p2e rst out out vg filter_core
xphase vdd 0 enp clk p1 p1e p2 p2e rst phase_gen

* wire loads between blocks
xwvbe1 vbe1 0 cparasitic c=25f
xwvbe2 vbe2 0 cparasitic c=25f
xwibias ibias 0 cparasitic c=20f
xwp1 p1 0 cparasitic c=30f
xwp1e p1e 0 cparasitic c=30f
xwp2 p2 0 cparasitic c=30f
xwp2e p2e 0 cparasitic c=30f
xwrst rst 0 cparasitic c=20f
xwvcm vcm 0 cparasitic c=40f
xwclk clk 0 cparasitic c=40f
xwen en 0 cparasitic c=40f

.control
set num_threads=1
save v(vdd) v(en) v(clk) v(vbe1) v(vbe2) i(vcore)
tran 20n 100u

* start-up, read where the filter reads: 100 ns before each clock edge
* the switched capacitor pulls the two nodes together at every phase edge, so readings in between say nothing
let dv = v(vbe1) - v(vbe2)
let vnom = v(vdd)[length(v(vdd)) - 1]
let vhalf = vnom/2
meas tran ten when v(en)=$&vhalf rise=1
meas tran idd_end avg i(vcore) from=80u to=100u
let samples = vector(20)
let times = (samples + 1)*5u - 100n
let readings = samples*0
let k = 0
while k < 20
  let tk = times[k]
  meas tran dvk find dv at=$&tk
  let readings[k] = dvk
  let k = k + 1
end
let final = readings[19]
let startup = 0
let k = 19
while k >= 0
  if abs(readings[k] - final) > 0.01*abs(final)
    let startup = times[k + 1] - ten
    break
  end
  let k = k - 1
end
if startup < times[0] - ten
  let startup = times[0] - ten
end

* a dead core reads a tiny, steady dv, so it must not pass as a fast start
if final < 0.03 or idd_end < 1e-6
  let startup = 1
end
let startup_us = startup*1e6
let dvbe_mv = final*1e3
let idd_core_ua = idd_end*1e6
print startup_us dvbe_mv idd_core_ua

* branch ratio at the operating point, phases held in reset
alter ven dc = $&vnom
alter venp dc = 0
op
let ratio_tt = (@q.xcore.xq2a.qnpn13g2[ic] + @q.xcore.xq2b.qnpn13g2[ic] + @q.xcore.xq2c.qnpn13g2[ic] + @q.xcore.xq2d.qnpn13g2[ic] + @q.xcore.xq2e.qnpn13g2[ic] + @q.xcore.xq2f.qnpn13g2[ic] + @q.xcore.xq2g.qnpn13g2[ic] + @q.xcore.xq2h.qnpn13g2[ic])/@q.xcore.xq1.qnpn13g2[ic]
let ibias_ua = @n.xcore.xm10.nsg13_hv_pmos[ids]*1e6
print ratio_tt ibias_ua

* supply steps
alter vsup dc = 2.7
op
let ratio_low = (@q.xcore.xq2a.qnpn13g2[ic] + @q.xcore.xq2b.qnpn13g2[ic] + @q.xcore.xq2c.qnpn13g2[ic] + @q.xcore.xq2d.qnpn13g2[ic] + @q.xcore.xq2e.qnpn13g2[ic] + @q.xcore.xq2f.qnpn13g2[ic] + @q.xcore.xq2g.qnpn13g2[ic] + @q.xcore.xq2h.qnpn13g2[ic])/@q.xcore.xq1.qnpn13g2[ic]
let i1_low = @q.xcore.xq1.qnpn13g2[ic]
alter vsup dc = 3.6
op
let ratio_high = (@q.xcore.xq2a.qnpn13g2[ic] + @q.xcore.xq2b.qnpn13g2[ic] + @q.xcore.xq2c.qnpn13g2[ic] + @q.xcore.xq2d.qnpn13g2[ic] + @q.xcore.xq2e.qnpn13g2[ic] + @q.xcore.xq2f.qnpn13g2[ic] + @q.xcore.xq2g.qnpn13g2[ic] + @q.xcore.xq2h.qnpn13g2[ic])/@q.xcore.xq1.qnpn13g2[ic]
let i1_high = @q.xcore.xq1.qnpn13g2[ic]
let ratio_ppm_per_v = (ratio_high - ratio_low)/0.9*1e6
print ratio_ppm_per_v
.endc
.end
