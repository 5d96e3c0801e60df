filter core loop gain, transfer and hold phases
.include circuits/output_load.spice
.include circuits/next_stage.spice
.include circuits/ptat_core.spice

.param hold=0

* supply, enable and common mode
vsup vdd 0 {vdd}
vfc vdd vdd_fc 0
ven en_src 0 {vdd}
ren en_src en 1k
vvcm vcm_src 0 0.8
rvcm vcm_src vcm 1k

* bias core
xcore vdd 0 en vbe1 vbe2 ibias pb pc ptat_core

* phases held static
vp1 p1_src 0 {vdd*hold}
rp1 p1_src p1 1k
vp1e p1e_src 0 {vdd*hold}
rp1e p1e_src p1e 1k
vp2 p2_src 0 {vdd*(1-hold)}
rp2 p2_src p2 1k
vp2e p2e_src 0 {vdd*(1-hold)}
rp2e p2e_src p2e 1k
vrst rst_src 0 0
rrst rst_src rst 1k

xfc vdd_fc 0 en vbe1 vbe2 vcm ibias p1 p1e p2 p2e rst out outfb vg filter_core

* output load and next stage
xload out vdd output_load
xnext out vcm p1 p2 0 next_stage

* the next stage holds its last sample while p1 is low, which an operating point cannot know
.nodeset v(xnext.hold)=0.8
.option rshunt=1e13

* operating point through an inductor that is open at every analysis frequency
lop out vg 1e12
* the default Newton limit stops short at ss, 2.7 V, 0 C, and the transient fallback that follows leaves
* the OTA's bias lines half charged with the loop open; more iterations reach the true operating point
.option itl1=2000

* loop break between out and outfb
vprobe outfb out dc 0 ac 1
iprobe 0 out dc 0 ac 0

.control
set num_threads=1
save v(out) v(outfb) v(vcm) i(vprobe) i(vfc)

op
let vout_op_mv = (v(out) - v(vcm))*1e3
let idd_ota_ua = i(vfc)*1e6
print vout_op_mv idd_ota_ua
echo "0 $&vout_op_mv $&idd_ota_ua" > loop_op.dat

ac dec 40 10 1g
wrdata loop_transfer_v.dat v(out) v(outfb)
alter vprobe ac = 0
alter iprobe ac = 1
ac dec 40 10 1g
wrdata loop_transfer_i.dat i(vprobe)

alterparam hold=1
reset
op
let vout_op_mv = (v(out) - v(vcm))*1e3
let idd_ota_ua = i(vfc)*1e6
print vout_op_mv idd_ota_ua
echo "1 $&vout_op_mv $&idd_ota_ua" >> loop_op.dat
ac dec 40 10 1g
wrdata loop_hold_v.dat v(out) v(outfb)
alter vprobe ac = 0
alter iprobe ac = 1
ac dec 40 10 1g
wrdata loop_hold_i.dat i(vprobe)
.endc
.end
