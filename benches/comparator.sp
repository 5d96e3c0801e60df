comparator decision time, supply current and kickback
.include circuits/phase_gen.spice
.include circuits/comparator.spice

* supply, comparator on its own meter
vsup vdd 0 {vdd}
vcmp vdd vdd_cmp 0

* clock, 100 kHz, rising at 5 us and every period after (scripts/clock_pwl.py)
.param period=10u
.include benches/clock_pwl.spice
rclk clk_src clk 1k
ven en_src 0 {vdd}
ren en_src en 1k
xphase vdd 0 en clk p1 p1e p2 p2e rst phase_gen

* inputs
* inn steps 0.2 us into each clk-low half, 12 time constants before the next evaluation, and alternates
* sign so that b changes at every decision: evaluation k at 5 us + k*10 us sees v(inp) - v(inn), in mV,
* of +1 (held by rsti), +1, -1, +10, -10, +300, -300, +500, -500
vvcm vcm_src 0 0.8
rvcm vcm_src inp 1k
vinn inn_src 0 pwl(0 0.799 10.2u 0.799 10.3u 0.799 20.2u 0.799 20.3u 0.801 30.2u 0.801 30.3u 0.790
+ 40.2u 0.790 40.3u 0.810 50.2u 0.810 50.3u 0.5 60.2u 0.5 60.3u 1.1 70.2u 1.1 70.3u 0.3 80.2u 0.3 80.3u 1.3)
rinn inn_src inn 1meg

* reset, high through the first evaluation and released in the clk-low half before the second
vrst rsti_src 0 pwl(0 {vdd} 12u {vdd} 12.005u 0)
rrst rsti_src rsti 1k

xcmp vdd_cmp 0 inp inn clk p2e rsti b bn comparator

* loads
xwinp inp 0 cparasitic c=40f
xwinn inn 0 cparasitic c=400f
xwb b 0 cparasitic c=30f
xwbn bn 0 cparasitic c=30f
xwp1 p1 0 cparasitic c=30f
xwp1e p1e 0 cparasitic c=30f
xwp2 p2 0 cparasitic c=30f
xwp2e p2e 0 cparasitic c=30f
xwrst rst 0 cparasitic c=20f
xwclk clk 0 cparasitic c=40f

* operating point aids
* rsti holds the output latch at b = 0; the phase outputs get their disabled levels as a first guess
.nodeset v(p1)=0 v(p1e)=0 v(p2)=0 v(p2e)=0 v(rst)={vdd}

.control
set num_threads=1
save v(vdd) v(clk) v(p2e) v(b) v(bn) v(inn) v(rsti) i(vcmp)
tran 20n 95u 0 20n
let half = 0.5*v(vdd)[0]

* rsti: b held low and bn high through the first evaluation, and b low after the release until the second
meas tran b_under_rsti max v(b) from=0 to=12u
meas tran bn_under_rsti min v(bn) from=0 to=12u
meas tran b_after_rsti max v(b) from=12.1u to=15u
let b_under_rsti_v = b_under_rsti
let bn_under_rsti_v = bn_under_rsti
let b_after_rsti_v = b_after_rsti

* each evaluation: decision from the p2e fall to the first of b and bn through vdd/2, the bit in the
* middle of the evaluation half, and the largest excursion of inn from its value before the edge,
* also over the two 1 mV cases alone, where inn sits at vcm
set expect = ( 1 0 1 0 1 0 1 0 )
let errors = 0
let kick_worst = 0
let kick_vcm_worst = 0
foreach k 1 2 3 4 5 6 7 8
  let t_edge = 10u*$k + 4.9u
  let t_mid = 10u*$k + 7.5u
  let t_end = t_edge + 0.3u
  let tp = 1
  let tb = 1
  let tbn = 1
  meas tran tp when v(p2e)=$&half fall=1 td=$&t_edge
  meas tran tb when v(b)=$&half cross=1 td=$&t_edge
  meas tran tbn when v(bn)=$&half cross=1 td=$&t_edge
  let t_first = min(tb, tbn)
  let dec_$k = (t_first - tp)*1e9
  meas tran bit find v(b) at=$&t_mid
  let got = 0
  if bit > half
    let got = 1
  end
  set want = $expect[$k]
  if got ne $want
    let errors = errors + 1
  end
  meas tran inn_before find v(inn) at=$&t_edge
  meas tran inn_high max v(inn) from=$&t_edge to=$&t_end
  meas tran inn_low min v(inn) from=$&t_edge to=$&t_end
  let kick = max(abs(inn_high - inn_before), abs(inn_low - inn_before))*1e3
  if kick > kick_worst
    let kick_worst = kick
  end
  if $k lt 3 and kick > kick_vcm_worst
    let kick_vcm_worst = kick
  end
end

* the precharge edges kick inn back; their excursion counts too
foreach k 1 2 3 4 5 6 7 8
  let t_edge = 10u*$k + 9.9u
  let t_end = t_edge + 0.3u
  meas tran inn_before find v(inn) at=$&t_edge
  meas tran inn_high max v(inn) from=$&t_edge to=$&t_end
  meas tran inn_low min v(inn) from=$&t_edge to=$&t_end
  let kick = max(abs(inn_high - inn_before), abs(inn_low - inn_before))*1e3
  if kick > kick_worst
    let kick_worst = kick
  end
end

let dec_ns_1mv_pos = dec_1
let dec_ns_1mv_neg = dec_2
let dec_ns_10mv_pos = dec_3
let dec_ns_10mv_neg = dec_4
let dec_ns_300mv_pos = dec_5
let dec_ns_300mv_neg = dec_6
let dec_ns_500mv_pos = dec_7
let dec_ns_500mv_neg = dec_8
let dec_ns_1mv = max(dec_1, dec_2)
let dec_ns = max(max(max(dec_1, dec_2), max(dec_3, dec_4)), max(max(dec_5, dec_6), max(dec_7, dec_8)))
let decision_errors = errors
let kickback_mv = kick_worst
let kickback_vcm_mv = kick_vcm_worst

* supply current over eight whole periods, with b changing at every decision
meas tran icmp avg i(vcmp) from=12u to=92u
let idd_ua = icmp*1e6

print dec_ns_1mv dec_ns dec_ns_1mv_pos dec_ns_1mv_neg dec_ns_10mv_pos dec_ns_10mv_neg
print dec_ns_300mv_pos dec_ns_300mv_neg dec_ns_500mv_pos dec_ns_500mv_neg
print decision_errors b_under_rsti_v bn_under_rsti_v b_after_rsti_v kickback_mv kickback_vcm_mv idd_ua
.endc
.end
