.include circuits/next_stage.spice

* supply, core on its own meter
* the supply ramps up in the first microsecond, because the operating point of the filter core with its
* plates floating in reset converges at zero supply only
vsup vdd 0 pwl(0 0 1u {vdd})
vcore vdd vdd_core 0

* clock held low, so the retiming flip-flop keeps the filter in reset and no phase edge reaches c1
vclk clk_src 0 0
rclk clk_src clk 1k

* enable, low for the first 10 us
ven en_src 0 pulse(0 {vdd} 10u 5n 5n 1 2)
ren en_src en 1k

vvcm vcm_src 0 pwl(0 0 1u 0.8)
rvcm vcm_src vcm 1k

* the bias output on its own meter, because the drawn core's devices are renumbered in its extraction
xcore vdd_core 0 en vbe1 vbe2 ibias_core pb pc ptat_core
vibias ibias_core ibias 0
xfc vdd 0 en vbe1 vbe2 vcm ibias p1 p1e p2 p2e rst out out vg filter_core
xphase vdd 0 en clk p1 p1e p2 p2e rst phase_gen
xnext out vcm p1 p2 0 next_stage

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

* every run starts at zero supply
.ic v(xnext.hold)=0 v(vg)=0 v(out)=0 v(xphase.s)=0 v(xphase.seen)=0
.ic v(p1)=0 v(p1e)=0 v(p2)=0 v(p2e)=0 v(rst)=0

* the default truncation tolerance, because with trtol = 15 a dead core stopped with a time step too small
* in q1 at the enable edge at slow_cold, and a crash cannot fail the start-up row
.option trtol=7

.control
set num_threads=1

* start-up, 1.2 ms after en so that a start up to the limit is seen
save v(vdd) v(en) v(vbe1) v(vbe2) v(p1) v(p2) v(rst) i(vcore) i(vibias)
tran 200n 1.21m
let dvbe = v(vbe1) - v(vbe2)
let ibias = i(vibias)
wrdata core.dat v(vdd) v(en) dvbe i(vcore) ibias v(p1) v(p2) v(rst)
let vnom = v(vdd)[length(v(vdd)) - 1]
set vnom = "$&vnom"

* branch ratio from the emitter currents of the running core, 290 us after en at each supply
* a dc operating point of the whole load does not converge at most corners, and ngspice's transient
* fallback leaves the core unsettled, so each ratio is read at the end of its own start-up
set dead = 0
foreach supply $vnom 2.7 3.6
  alterparam vdd = $supply
  reset
  save v(vdd) v(vbe1) v(vbe2) @q.xcore.xq1.qnpn13g2[ie] @q.xcore.xq2a.qnpn13g2[ie] @q.xcore.xq2b.qnpn13g2[ie]
  + @q.xcore.xq2c.qnpn13g2[ie] @q.xcore.xq2d.qnpn13g2[ie] @q.xcore.xq2e.qnpn13g2[ie]
  + @q.xcore.xq2f.qnpn13g2[ie] @q.xcore.xq2g.qnpn13g2[ie] @q.xcore.xq2h.qnpn13g2[ie]
  tran 1u 300u
  let k = length(v(vdd)) - 1
  let i1 = -@q.xcore.xq1.qnpn13g2[ie][k]
  let i2 = -(@q.xcore.xq2a.qnpn13g2[ie][k] + @q.xcore.xq2b.qnpn13g2[ie][k] + @q.xcore.xq2c.qnpn13g2[ie][k]
  + + @q.xcore.xq2d.qnpn13g2[ie][k] + @q.xcore.xq2e.qnpn13g2[ie][k] + @q.xcore.xq2f.qnpn13g2[ie][k]
  + + @q.xcore.xq2g.qnpn13g2[ie][k] + @q.xcore.xq2h.qnpn13g2[ie][k])
  let ratio = i2/i1
  let dv_end = v(vbe1)[k] - v(vbe2)[k]
  if abs(v(vdd)[k] - $supply) gt 1e-3
    echo "supply not reached at $supply V"
    set dead = 1
    let ratio = 2
  end
  if i1 lt 1e-6 or dv_end lt 0.03
    echo "core dead at $supply V"
    set dead = 1
    let ratio = 2
  end
  let error_ppm = (ratio - 1)*1e6
  echo "ratio at $supply V: 1 + $&error_ppm ppm, q1 current $&i1, dvbe $&dv_end"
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
