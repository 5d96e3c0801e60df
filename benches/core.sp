ptat core start-up and branch ratio

* supply, core on its own meter
* supply and vcm ramp up in the first microsecond, because an operating point of the whole
* deck at full supply does not always converge, while one at zero does
vsup vdd 0 pwl(0 0 1u {vdd})
vcore vdd vdd_core 0

* clock, 100 kHz
vclk clk_src 0 pulse(0 {vdd} 5u 5n 5n 4.995u 10u)
rclk clk_src clk 1k

* enable, low for the first 4 us
* the filter core and the phase generator have their own copy, so they can be held off
.param load_on = 1
ven en_src 0 pulse(0 {vdd} 4u 5n 5n 1 2)
ren en_src en 1k
venl enl_src 0 pulse(0 {vdd*load_on} 4u 5n 5n 1 2)
renl enl_src enl 1k

vvcm vcm_src 0 pwl(0 0 1u 0.8)
rvcm vcm_src vcm 1k

xcore vdd_core 0 en vbe1 vbe2 ibias ptat_core
xfc vdd 0 enl vbe1 vbe2 vcm ibias p1 p1e p2 p2e rst out out vg filter_core
xphase vdd 0 enl clk p1 p1e p2 p2e rst phase_gen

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
xwenl enl 0 cparasitic c=40f

.control
set num_threads=1
save v(vdd) v(en) v(vbe1) v(vbe2) i(vcore) @n.xcore.xm10.nsg13_hv_pmos[ids]
tran 100n 100u

* start-up, read where the filter reads: 100 ns before each clock edge
* the switched capacitor pulls the two nodes together at every phase edge, so readings in between say nothing
let dv = v(vbe1) - v(vbe2)
let vnom = v(vdd)[length(v(vdd)) - 1]
set vnom = "$&vnom"
let vhalf = vnom/2
meas tran ten when v(en)=$&vhalf rise=1 > /dev/null
meas tran idd_end avg i(vcore) from=80u to=100u > /dev/null
meas tran ibias_end avg @n.xcore.xm10.nsg13_hv_pmos[ids] from=80u to=100u > /dev/null
let times = (vector(20) + 1)*5u - 100n
let readings = vector(20)
let k = 0
while k lt 20
  let tk = times[k]
  meas tran dvk find dv at=$&tk > /dev/null
  let readings[k] = dvk
  let k = k + 1
end
let final = readings[19]
let settled = times[0]
let k = 18
while k ge 0
  if abs(readings[k] - final) gt 0.01*abs(final)
    let settled = times[k + 1]
    break
  end
  let k = k - 1
end
let startup_us = (settled - ten)*1e6

* a dead core reads a tiny, steady dv, so it must not pass as a fast start
if final lt 0.03 or idd_end lt 1e-6
  echo "core did not start"
  let startup_us = 1e6
end
let dvbe_mv = final*1e3
let idd_core_ua = idd_end*1e6
let ibias_ua = ibias_end*1e6
print startup_us dvbe_mv idd_core_ua ibias_ua

* branch ratio from emitter currents, each at the end of a start-up with the filter core and phases off
* a plain operating point after alter does not converge at every supply, or lands on the dead core
alterparam load_on = 0
set dead = 0
foreach supply $vnom 2.7 3.6
  alterparam vdd = $supply
  reset
  save @q.xcore.xq1.qnpn13g2[ie] @q.xcore.xq2a.qnpn13g2[ie] @q.xcore.xq2b.qnpn13g2[ie] @q.xcore.xq2c.qnpn13g2[ie]
  + @q.xcore.xq2d.qnpn13g2[ie] @q.xcore.xq2e.qnpn13g2[ie] @q.xcore.xq2f.qnpn13g2[ie] @q.xcore.xq2g.qnpn13g2[ie]
  + @q.xcore.xq2h.qnpn13g2[ie]
  tran 100n 20u
  let last = length(@q.xcore.xq1.qnpn13g2[ie]) - 1
  let i1 = -@q.xcore.xq1.qnpn13g2[ie][last]
  let i2 = -(@q.xcore.xq2a.qnpn13g2[ie][last] + @q.xcore.xq2b.qnpn13g2[ie][last] + @q.xcore.xq2c.qnpn13g2[ie][last]
  + + @q.xcore.xq2d.qnpn13g2[ie][last] + @q.xcore.xq2e.qnpn13g2[ie][last] + @q.xcore.xq2f.qnpn13g2[ie][last]
  + + @q.xcore.xq2g.qnpn13g2[ie][last] + @q.xcore.xq2h.qnpn13g2[ie][last])
  let ratio = i2/i1
  if i1 lt 1e-6
    echo "core dead at $supply V"
    set dead = 1
    let ratio = 2
  end
  let error_ppm = (ratio - 1)*1e6
  echo "ratio at $supply V: 1 + $&error_ppm ppm, q1 current $&i1"
  if abs($supply - $vnom) lt 1e-6
    set error_nom = "$&error_ppm"
  end
  if abs($supply - 2.7) lt 1e-6
    set error_low = "$&error_ppm"
  end
  if abs($supply - 3.6) lt 1e-6
    set error_high = "$&error_ppm"
  end
end
let ratio_tt = 1 + $error_nom*1e-6
let ratio_ppm_per_v = ($error_high - $error_low)/0.9
if $dead gt 0
  let ratio_ppm_per_v = 1e9
end
print ratio_tt ratio_ppm_per_v
.endc
.end
