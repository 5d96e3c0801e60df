level shifters and vddd detector: delays, currents, detector threshold and the missing-vddd cases
.include circuits/ptat_core.spice
.include circuits/level_down.spice
.include circuits/level_up.spice
.include circuits/vddd_detect.spice

* two runs: slow = 1 for the supply cases over 2.05 ms, slow = 0 for delays and currents over 80 us
.param slow=1

* steady set
* slow run: vdd up from the operating point, vddd missing for 200 us, then a 1 ms ramp, the core disabled
* at 1.25 ms and vddd removed at 1.95 ms; fast run: vddd up from the start, each up-shifter switched both
* ways and four clock periods of supply current
vsup vdd 0 {vdd}
vcore vdd vdd_core 0
vls vdd vdd_ls 0
vdet vdd vdd_det 0
vsupd vddd_src 0 pwl(0 {vddd*(1 - slow)} 200u {vddd*(1 - slow)} 1.2m {vddd} 1.95m {vddd} 1.955m {vddd*(1 - slow)})
rsupd vddd_src vddd 1

ven en_src 0 pwl(0 {vdd} 1.25m {vdd} 1.25001m 0)
ren en_src en 1k
xcore vdd_core 0 en vbe1 vbe2 ibias pb pc ptat_core
xmbias ibias ibias 0 0 sg13_hv_nmos w=9.4u l=8u as=3.196p ad=3.196p ps=19.48u pd=19.48u

* clock through one down-shifter into the logic's bridge (scripts/clock_pwl.py)
.param period=10u
.include benches/clock_pwl.spice
rclk clk_src clk 1k
xdn vddd 0 clk clkd level_down
aclkd [clkd] [clkd_logic] bridge_in
.model bridge_in adc_bridge(in_low={0.3*vddd} in_high={0.7*vddd} rise_delay=1e-12 fall_delay=1e-12)

* logic outputs
* slow run: conv follows vddd up, the worst case for a request made before vddd is good; rsti stays low
vconvs conv_mid 0 pwl(0 0 200u 0 1.2m {slow*vddd} 1.95m {slow*vddd} 1.955m 0)
vconvf conv_src conv_mid pwl(0 {(1 - slow)*vddd} 21u {(1 - slow)*vddd} 21.005u 0 31u 0 31.005u {(1 - slow)*vddd})
rconvl conv_src convl 1k
vrstl rsti_src 0 pwl(0 0 26u 0 26.005u {(1 - slow)*vddd} 36u {(1 - slow)*vddd} 36.005u 0)
rrstl rsti_src rstil 1k

xupc vdd_ls vddd 0 convl conv level_up
xupr vdd_ls vddd 0 rstil rsti level_up
xdet vdd_det 0 vddd pb conv rsti convh rstih vddd_detect

* ramp set, slow run: vdd from 0 to its value in 20 us with vddd missing, vddd up at 100 us and a 1 ms
* ramp down from 300 us; conv follows vddd
vsupr vddr 0 pwl(0 {(1 - slow)*vdd} 20u {vdd})
vlsr vddr vddr_ls 0
vsupdr vdddr_src 0 pwl(0 0 100u 0 110u {vddd} 300u {vddd} 1.3m 0)
rsupdr vdddr_src vdddr 1
xcorer vddr 0 vddr vbe1r vbe2r ibiasr pbr pcr ptat_core
xmbiasr ibiasr ibiasr 0 0 sg13_hv_nmos w=9.4u l=8u as=3.196p ad=3.196p ps=19.48u pd=19.48u
rconvr vdddr convlr 1k
rrstr rstilr 0 1k
xupcr vddr_ls vdddr 0 convlr convr level_up
xuprr vddr_ls vdddr 0 rstilr rstir level_up
xdetr vddr 0 vdddr pbr convr rstir convhr rstihr vddd_detect

* loads
xwclkd clkd 0 cparasitic c=5f
xwconv conv 0 cparasitic c=5f
xwrsti rsti 0 cparasitic c=5f
xwconvh convh 0 cparasitic c=20f
xwrstih rstih 0 cparasitic c=20f
xwconvhr convhr 0 cparasitic c=20f
xwrstihr rstihr 0 cparasitic c=20f
xwclk clk 0 cparasitic c=40f

* operating point aids
* the up-shifters of the steady set start in their worst states for a missing vddd, conv high and rsti
* low, and the detector's schmitt trigger in its state for a missing vddd, ok low; without the trigger's
* state the operating point failed at slow_cold (gmin stepping, source stepping and the transient one).
* The ramp set starts at zero supply with every node floating, so each node gets 10 TOhm to ground
.option rshunt=1e13
.ic v(xupc.hn)=0 v(xupc.hp)={vdd} v(xupr.hn)={vdd} v(xupr.hp)=0 v(conv)={vdd} v(rsti)=0
+ v(xdet.ok)=0 v(xdet.okb)={vdd}

.control
set num_threads=1

* supply cases
save v(vdd) v(vddd) v(clkd) v(conv) v(rsti) v(convh) v(rstih) v(xdet.ok)
+ v(vddr) v(vdddr) v(convhr) v(rstihr) v(xdetr.ok) i(vlsr)
tran 1u 2.05m 0 1u
let half = 0.5*v(vdd)[0]

* vddd missing: the up-shifters' start, the held outputs and the down-shifter's output
let conv_start = -1
let rsti_start = -1
let convh_max = 99
let rstih_min = -1
let clkd_max = 99
meas tran conv_start find v(conv) at=1u
meas tran rsti_start find v(rsti) at=1u
meas tran convh_max max v(convh) from=0 to=200u
meas tran rstih_min min v(rstih) from=0 to=200u
meas tran clkd_max max v(clkd) from=0 to=200u
let conv_start_v = conv_start
let rsti_start_v = rsti_start
let convh_vddd_off_max_v = convh_max
let rstih_vddd_off_min_v = rstih_min
let clkd_vddd_off_max_v = clkd_max

* slow vddd ramp: threshold, and the outputs held until ok rises
let t_ok = 1.2m
let vddd_th = 99
let convh_ramp = 99
let rstih_ramp = -1
meas tran t_ok when v(xdet.ok)=$&half rise=1 td=200u
meas tran vddd_th find v(vddd) at=$&t_ok
let t_held = t_ok - 1u
meas tran convh_ramp max v(convh) from=200u to=$&t_held
meas tran rstih_ramp min v(rstih) from=200u to=$&t_held
let vddd_th_v = vddd_th
let convh_ramp_max_v = convh_ramp
let rstih_ramp_min_v = rstih_ramp

* core disabled at 1.25 ms with vddd up and conv high, then vddd removed at 1.95 ms
let t_off = 1
meas tran t_off when v(convh)=$&half fall=1 td=1.25m
let core_off_us = (t_off - 1.25m)*1e6
meas tran convh_off max v(convh) from=1.9m to=1.95m
meas tran rstih_off min v(rstih) from=1.9m to=1.95m
meas tran convh_dead max v(convh) from=1.96m to=2.05m
meas tran rstih_dead min v(rstih) from=1.96m to=2.05m
let convh_core_off_max_v = convh_off
let rstih_core_off_min_v = rstih_off
let convh_both_off_max_v = convh_dead
let rstih_both_off_min_v = rstih_dead

* ramp set: vdd coming up with vddd missing, from the point where vdd reaches 1.5 V, then the falling threshold
let t_up = 1
let convhr_max = 99
let gap_max = 99
let t_okr = 1.3m
let vddd_thf = 99
meas tran t_up when v(vddr)=1.5 rise=1
let gap = v(vddr) - v(rstihr)
meas tran convhr_max max v(convhr) from=0 to=100u
meas tran gap_max max gap from=$&t_up to=100u
let convh_vdd_ramp_max_v = convhr_max
let rstih_vdd_ramp_gap_v = gap_max
* both up-shifters' vdd current with vddd still missing, from 30 us after the ramp
meas tran i_lsr avg i(vlsr) from=50u to=100u
let idd_shifters_vdd_ramp_ua = i_lsr*1e6
meas tran t_okr when v(xdetr.ok)=$&half fall=1 td=300u
meas tran vddd_thf find v(vdddr) at=$&t_okr
let vddd_th_fall_v = vddd_thf

print conv_start_v rsti_start_v convh_vddd_off_max_v rstih_vddd_off_min_v clkd_vddd_off_max_v
print vddd_th_v vddd_th_fall_v convh_ramp_max_v rstih_ramp_min_v
print core_off_us convh_core_off_max_v rstih_core_off_min_v convh_both_off_max_v rstih_both_off_min_v
print convh_vdd_ramp_max_v rstih_vdd_ramp_gap_v idd_shifters_vdd_ramp_ua

* delays and currents
alterparam slow=0
reset
save v(vdd) v(vddd) v(clk) v(clkd) v(convl) v(rstil) v(conv) v(rsti) i(vls) i(vdet) i(vsupd)
tran 10n 80u 0 10n
let half = 0.5*v(vdd)[0]
let halfd = 0.5*v(vddd)[0]

* up-shifter delays, logic pin at vddd/2 to output at vdd/2
let tc1 = 0
let tc2 = 1
let tc3 = 0
let tc4 = 1
let tr1 = 0
let tr2 = 1
let tr3 = 0
let tr4 = 1
meas tran tc1 when v(convl)=$&halfd fall=1 td=20u
meas tran tc2 when v(conv)=$&half fall=1 td=20u
meas tran tc3 when v(convl)=$&halfd rise=1 td=30u
meas tran tc4 when v(conv)=$&half rise=1 td=30u
meas tran tr1 when v(rstil)=$&halfd rise=1 td=25u
meas tran tr2 when v(rsti)=$&half rise=1 td=25u
meas tran tr3 when v(rstil)=$&halfd fall=1 td=35u
meas tran tr4 when v(rsti)=$&half fall=1 td=35u
let up_conv_fall_ns = (tc2 - tc1)*1e9
let up_conv_rise_ns = (tc4 - tc3)*1e9
let up_rsti_rise_ns = (tr2 - tr1)*1e9
let up_rsti_fall_ns = (tr4 - tr3)*1e9
let up_delay_ns = max(max(up_conv_fall_ns, up_conv_rise_ns), max(up_rsti_rise_ns, up_rsti_fall_ns))

* down-shifter delays on the clock edges at 45 and 50 us
let tk1 = 0
let tk2 = 1
let tk3 = 0
let tk4 = 1
meas tran tk1 when v(clk)=$&half rise=1 td=44u
meas tran tk2 when v(clkd)=$&halfd rise=1 td=44u
meas tran tk3 when v(clk)=$&half fall=1 td=44u
meas tran tk4 when v(clkd)=$&halfd fall=1 td=44u
let dn_rise_ns = (tk2 - tk1)*1e9
let dn_fall_ns = (tk4 - tk3)*1e9
let dn_delay_ns = max(dn_rise_ns, dn_fall_ns)

* supply currents over four clock periods with conv high and rsti low
meas tran i_ls avg i(vls) from=40u to=80u
meas tran i_det avg i(vdet) from=40u to=80u
meas tran i_vddd avg i(vsupd) from=40u to=80u
let idd_shifters_ua = (i_ls - i_vddd)*1e6
let idd_detect_ua = i_det*1e6
let idd_total_ua = idd_shifters_ua + idd_detect_ua

print up_conv_rise_ns up_conv_fall_ns up_rsti_rise_ns up_rsti_fall_ns up_delay_ns dn_rise_ns dn_fall_ns dn_delay_ns
print idd_shifters_ua idd_detect_ua idd_total_ua
.endc
.end
