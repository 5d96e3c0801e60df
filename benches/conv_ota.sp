converter integrator amplifier on its bias from the core's mirror lines, open loop and in a switched-capacitor integrator
.include circuits/ptat_core.spice
.include circuits/conv_bias.spice
.include circuits/conv_ota.spice

.param target=0.8 toff=1

* supply, each block on its own meter
vsup vdd 0 {vdd}
vbias vdd vdd_bias 0
vota vdd vdd_ota 0
vint vdd vdd_int 0
ven en_src 0 {vdd}
ren en_src en 1k
* the converter turns off at toff, in a run of its own
vconv convh_src 0 pwl(0 {vdd} {toff} {vdd} {toff+5n} 0)
rconv convh_src convh 1k
vvcm vcm_src 0 0.8
rvcm vcm_src vcm 1k
rvcma vcm_src vcma 1k

* bias core, loaded at ibias by the filter amplifier's bias diode
* the whole filter core as load has no reliable operating point, and its pb and pc from a start-up
* transient match the core's own within 1 uV at tt, slow_cold and fast_hot
xcore vdd 0 en vbe1 vbe2 ibias pb pc ptat_core
xmload ibias ibias 0 0 sg13_hv_nmos w=9.4u l=8u as=3.196p ad=3.196p ps=19.48u pd=19.48u

* converter bias, one output for each amplifier
xbias vdd_bias 0 pb pc convh ib1 ib2 conv_bias
vib1 ib1 ib1_ota 0
vib2 ib2 ib2_ota 0
xwib1 ib1 0 cparasitic c=10f
xwib2 ib2 0 cparasitic c=10f

* open-loop amplifier, held at out = target by a dc path through an inductor
* its own common-mode feed keeps the integrator's charge steps from its open-loop input
xamp vdd_ota 0 vcma inn out ib1_ota conv_ota
lfb out fb 1e12
vofs fb inn dc {target-0.8}
cin inn acin 1
vac acin 0 dc 0 ac 1
xcl out 0 cap_cmim w=17.27u l=17.27u
.nodeset v(out)={target} v(fb)={target} v(inn)=0.8
* shorts out at ac for the transconductance, 1 F against the 0.45 pF of the open-loop run
cgm out gm 1e-15
vgm gm 0 0

* integrator, c_i1 of four 0.2 pF units, 0.45 pF on out
xint vdd_int 0 vcm vg vo ib2_ota conv_ota
xci1 vg vo cap_cmim w=11.5u l=11.5u
xci2 vg vo cap_cmim w=11.5u l=11.5u
xci3 vg vo cap_cmim w=11.5u l=11.5u
xci4 vg vo cap_cmim w=11.5u l=11.5u
xclo vo 0 cap_cmim w=17.27u l=17.27u
xsr vg rst vo 0 sg13_hv_nmos w=1u l=0.45u as=0.34p ad=0.34p ps=2.68u pd=2.68u

* branch a, 2 pF and 0.1 pF of bottom plate on vg in the transfer
* vina is 65 mV above or 55 mV below vcm, 0.13 pC or -0.11 pC at the typical capacitance
xcsa sat sab cap_cmim w=36.46u l=36.46u
xwsab sab 0 cparasitic c=100f
xsa1 vina p1 sat 0 sg13_hv_nmos w=2u l=0.45u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xsa2 vcm p2a sat 0 sg13_hv_nmos w=2u l=0.45u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xsa3 vcm p1e sab 0 sg13_hv_nmos w=2u l=0.45u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xsa4 vg p2ae sab 0 sg13_hv_nmos w=2u l=0.45u as=0.68p ad=0.68p ps=4.68u pd=4.68u

* branch b, one 0.2 pF unit sampling 0.25 V, -0.11 pC
xcsb sbt sbb cap_cmim w=11.5u l=11.5u
xsb1 vinb p1 sbt 0 sg13_hv_nmos w=0.6u l=0.45u as=0.204p ad=0.204p ps=1.88u pd=1.88u
xsb2 vcm p2b sbt 0 sg13_hv_nmos w=0.6u l=0.45u as=0.204p ad=0.204p ps=1.88u pd=1.88u
xsb3 vcm p1e sbb 0 sg13_hv_nmos w=0.6u l=0.45u as=0.204p ad=0.204p ps=1.88u pd=1.88u
xsb4 vg p2be sbb 0 sg13_hv_nmos w=0.6u l=0.45u as=0.204p ad=0.204p ps=1.88u pd=1.88u

* phases: 5 us of sampling, 12 us of transfer, the first transfer at 5 us
* the transfer is longer than the converter's 4.9 us, so that its end gives the settled value
* p1 and p2 leave 10 ns between them, and the early phases fall 10 ns ahead of their own
.param tx=12u per=17u
vrst rst_src 0 pwl(0 {vdd} 3u {vdd} 3.005u 0)
vp1 p1_src 0 pulse({vdd} 0 {5u-15n} 5n 5n {tx-5n} {per})
vp1e p1e_src 0 pulse({vdd} 0 {5u-25n} 5n 5n {tx+5n} {per})
* branch b transfers at 39 us and 107 us, and branch a idles there through the second source in series
vp2b p2b_src 0 pulse(0 {vdd} 39u 5n 5n {tx-35n} {4*per})
vp2be p2be_src 0 pulse(0 {vdd} 39u 5n 5n {tx-45n} {4*per})
vp2a p2a_off 0 pulse(0 {vdd} 5u 5n 5n {tx-35n} {per})
vp2ai p2a_src p2a_off pulse(0 {-vdd} 39u 5n 5n {tx-35n} {4*per})
vp2ae p2ae_off 0 pulse(0 {vdd} 5u 5n 5n {tx-45n} {per})
vp2aei p2ae_src p2ae_off pulse(0 {-vdd} 39u 5n 5n {tx-45n} {4*per})
rrst rst_src rst 1k
rp1 p1_src p1 1k
rp1e p1e_src p1e 1k
rp2a p2a_src p2a 1k
rp2ae p2ae_src p2ae 1k
rp2b p2b_src p2b 1k
rp2be p2be_src p2be 1k

* inputs, changed halfway through a transfer: a+ a+ b a- a- a- b a+ a-, vo from 0.8 V up to 1.125 V and down to 0.44 V
vvina vina_src 0 pwl(0 0.865 28u 0.865 28.5u 0.745 113u 0.745 113.5u 0.865 130u 0.865 130.5u 0.745)
rvina vina_src vina 1k
vvinb vinb_src 0 0.25
rvinb vinb_src vinb 1k

.control
set num_threads=1
set failed = 0

* core running, operating point and currents
* each figure is kept as a variable, since every analysis after it opens a plot of its own
op
let dvbe = v(vbe1) - v(vbe2)
if dvbe lt 0.03
  echo "core not running: dvbe $&dvbe"
  set failed = 1
end
let x = i(vota)*1e6
set ota_idd_ua = "$&x"
let x = i(vbias)*1e6
set bias_idd_ua = "$&x"
let x = i(vint)*1e6
set int_idd_ua = "$&x"
let x = i(vib1)*1e9
set ib_na = "$&x"
let x = i(vib2)*1e9
set ib2_na = "$&x"
let x = (@n.xbias.xm1.nsg13_hv_pmos[cgg] + @n.xbias.xm3.nsg13_hv_pmos[cgg])*1e15
set pb_load_ff = "$&x"
let x = (@n.xbias.xm2.nsg13_hv_pmos[cgg] + @n.xbias.xm4.nsg13_hv_pmos[cgg])*1e15
set pc_load_ff = "$&x"
echo "core: pb $&v(pb) V, pc $&v(pc) V, dvbe $&dvbe V"

* gain at 1 Hz, well below the open-loop pole, and transconductance with out shorted
ac lin 1 1 1
let x = db(mag(v(out)/v(acin)))
set gain_db = "$&x"
alter cgm = 1
ac lin 1 1 1
let x = mag(i(vgm))*1e6
set gm_us = "$&x"
alter cgm = 1e-15

* gain across the swing
foreach level 0.3 0.45 1.15 1.3
  alterparam target = $level
  reset
  op
  let vout = v(out)
  set vout = "$&vout"
  ac lin 1 1 1
  let x = db(mag(v(out)/v(acin)))
  echo "gain at out = $vout V: $&x dB"
  if abs($level - 0.3) lt 1e-6
    set gain_030_db = "$&x"
  end
  if abs($level - 0.45) lt 1e-6
    set gain_045_db = "$&x"
  end
  if abs($level - 1.15) lt 1e-6
    set gain_115_db = "$&x"
  end
  if abs($level - 1.3) lt 1e-6
    set gain_130_db = "$&x"
  end
end

* converter off for 400 us
* the off current falls as the bias lines inside the amplifiers drift to their rails, so it is read at the end
alterparam target = 0.8
alterparam toff = 1u
reset
save i(vota) i(vbias) i(vib1)
tran 1u 401u
meas tran ota_off avg i(vota) from=391u to=401u
meas tran bias_off avg i(vbias) from=391u to=401u
meas tran ib_off avg i(vib1) from=391u to=401u
let x = ota_off*1e12
set ota_off_pa = "$&x"
let x = bias_off*1e12
set bias_off_pa = "$&x"
let x = ib_off*1e12
set ib_off_pa = "$&x"

* integrator transfers
alterparam toff = 1
reset
save v(vo)
tran 10n 153u
linearize v(vo)
let step = 10n
let worst_a = 0
let worst_b = 0
let vo_low = 10
let vo_high = 0
let k0 = floor((5u - 100n)/step + 0.5)
let previous = v(vo)[k0]
foreach cycle 0 1 2 3 4 5 6 7 8
  let t0 = 5u + $cycle*17u
  let ka = floor((t0 + 4.5u)/step + 0.5)
  let kf = floor((t0 + 12u - 100n)/step + 0.5)
  if abs(time[ka] - t0 - 4.5u) gt 1n
    echo "no sample at 4.5 us in transfer $cycle"
    set failed = 1
  end
  let final = v(vo)[kf]
  let change = final - previous
  let error = abs(v(vo)[ka] - final)/abs(change)*100
  if abs(change) lt 0.1
    echo "transfer $cycle moved vo by $&change V only"
    set failed = 1
  end
  echo "transfer $cycle: vo $&previous to $&final V, error at 4.5 us $&error %"
  if $cycle eq 2 or $cycle eq 6
    if error gt worst_b
      let worst_b = error
    end
  else
    if error gt worst_a
      let worst_a = error
    end
  end
  if final lt vo_low
    let vo_low = final
  end
  if final gt vo_high
    let vo_high = final
  end
  let previous = final
end
let settle_large_pct = worst_a
let settle_small_pct = worst_b
let settle_error_pct = worst_a
if worst_b gt worst_a
  let settle_error_pct = worst_b
end

* figures, and every figure failed when the run could not be read
let ota_idd_ua = $ota_idd_ua
let bias_idd_ua = $bias_idd_ua
let int_idd_ua = $int_idd_ua
let ib_na = $ib_na
let ib2_na = $ib2_na
let pb_load_ff = $pb_load_ff
let pc_load_ff = $pc_load_ff
let gain_db = $gain_db
let gain_030_db = $gain_030_db
let gain_045_db = $gain_045_db
let gain_115_db = $gain_115_db
let gain_130_db = $gain_130_db
let gm_us = $gm_us
let ota_off_pa = $ota_off_pa
let bias_off_pa = $bias_off_pa
let ib_off_pa = $ib_off_pa
if $failed gt 0
  let ota_idd_ua = 1e6
  let bias_idd_ua = 1e6
  let int_idd_ua = 1e6
  let ota_off_pa = 1e9
  let bias_off_pa = 1e9
  let ib_na = 0
  let gain_db = 0
  let gain_030_db = 0
  let gain_045_db = 0
  let gain_115_db = 0
  let gain_130_db = 0
  let gm_us = 0
  let settle_error_pct = 100
  let settle_large_pct = 100
  let settle_small_pct = 100
end
print ota_idd_ua bias_idd_ua int_idd_ua ib_na ib2_na pb_load_ff pc_load_ff
print gain_db gain_030_db gain_045_db gain_115_db gain_130_db gm_us
print ota_off_pa bias_off_pa ib_off_pa
print vo_low vo_high settle_large_pct settle_small_pct settle_error_pct
.endc
.end
