.subckt ptat_core vdd vss en vbe1 vbe2 ibias pb pc

* enable inverters
xmie1 enb en vdd vdd sg13_hv_pmos w=0.6u l=0.45u as=0.204p ad=0.204p ps=1.88u pd=1.88u
xmie2 enb en vss vss sg13_hv_nmos w=0.3u l=0.45u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xmid1 end enb vdd vdd sg13_hv_pmos w=0.6u l=0.45u as=0.204p ad=0.204p ps=1.88u pd=1.88u
xmid2 end enb vss vss sg13_hv_nmos w=0.3u l=0.45u as=0.102p ad=0.102p ps=1.28u pd=1.28u

* power-down clamps
* the mirror clamp takes end rather than en, so an en that sits below vdd cannot open it
xmoffy pb end vdd vdd sg13_hv_pmos w=0.6u l=0.45u as=0.204p ad=0.204p ps=1.88u pd=1.88u
xmoffa a enb vss vss sg13_hv_nmos w=0.3u l=0.45u as=0.102p ad=0.102p ps=1.28u pd=1.28u

* bipolar pair
* selft=0 on every unit: the core dissipates about 4 uW, a few mK of rise, while the
* thermal node turns NaN at zero current and stops every operating point from the off state
xq1 vbe1 vbe1 vss vss npn13G2 selft=0
xq2a vbe2 vbe2 vss vss npn13G2 selft=0
xq2b vbe2 vbe2 vss vss npn13G2 selft=0
xq2c vbe2 vbe2 vss vss npn13G2 selft=0
xq2d vbe2 vbe2 vss vss npn13G2 selft=0
xq2e vbe2 vbe2 vss vss npn13G2 selft=0
xq2f vbe2 vbe2 vss vss npn13G2 selft=0
xq2g vbe2 vbe2 vss vss npn13G2 selft=0
xq2h vbe2 vbe2 vss vss npn13G2 selft=0

* ptat resistor, four equal segments
xr1a rtop r1 vss rppd w=1u l=9u                          ; 9.6 kohm in all, 5.8 uA at tt
xr1b r1 r2 vss rppd w=1u l=9u
xr1c r2 r3 vss rppd w=1u l=9u
xr1d r3 vbe2 vss rppd w=1u l=9u

* nmos pair
xm1 a a vbe1 vss sg13_hv_nmos w=32u l=4u as=10.88p ad=10.88p ps=64.68u pd=64.68u    ; gm/ID 12, long for gm/gds 400 against the drain swing of xm2
xm2 pc a rtop vss sg13_hv_nmos w=32u l=4u as=10.88p ad=10.88p ps=64.68u pd=64.68u

* pmos mirror
xm5 c1 pb vdd vdd sg13_hv_pmos w=32u l=8u as=10.88p ad=10.88p ps=64.68u pd=64.68u    ; gm/ID 6, 0.2 V margin at slow_cold; l = 8 um holds the 1/f noise in dvbe below 2 uV rms to 2.7 kHz
xm6 c2 pb vdd vdd sg13_hv_pmos w=32u l=8u as=10.88p ad=10.88p ps=64.68u pd=64.68u
xm7 a pc c1 c1 sg13_hv_pmos w=20u l=1u as=6.8p ad=6.8p ps=40.68u pd=40.68u          ; gm/ID 12, own well
xm8 pb pc c2 c2 sg13_hv_pmos w=20u l=1u as=6.8p ad=6.8p ps=40.68u pd=40.68u

* cascode bias, five equal segments
xrba pb rb1 vss rppd w=0.5u l=16u                        ; 42 kohm in all, 0.25 V at 5.9 uA
xrbb rb1 rb2 vss rppd w=0.5u l=16u
xrbc rb2 rb3 vss rppd w=0.5u l=16u
xrbd rb3 rb4 vss rppd w=0.5u l=16u
xrbe rb4 pc vss rppd w=0.5u l=16u

* bias output
xm9 c3 pb vdd vdd sg13_hv_pmos w=8u l=8u as=2.72p ad=2.72p ps=16.68u pd=16.68u        ; a quarter of xm5, 1.5 uA
xm10 ibias pc c3 c3 sg13_hv_pmos w=5u l=1u as=1.7p ad=1.7p ps=10.68u pd=10.68u

* start-up
* a pull-up of about 75 nA holds s high while vbe1 is low, so xmstart pulls the mirror gate down
* until q1 conducts and xmss empties s; the leg acts at dc, so the running core is the only operating point
xmsp1 s1 enb vdd vdd sg13_hv_pmos w=0.3u l=200u as=0.102p ad=0.102p ps=1.28u pd=1.28u     ; two in series, 75 nA at tt
xmsp2 s enb s1 vdd sg13_hv_pmos w=0.3u l=200u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xmss s vbe1 vss vss sg13_hv_nmos w=1u l=1u as=0.34p ad=0.34p ps=2.68u pd=2.68u           ; takes over from vbe1 = 0.49 to 0.65 V across the corners, below the running vbe1
xmsr s enb vss vss sg13_hv_nmos w=0.3u l=1u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xmstart pb s vss vss sg13_hv_nmos w=0.3u l=4u as=0.102p ad=0.102p ps=1.28u pd=1.28u      ; start-up device, at most 25 uA

* gate line decoupling
* small enough that the loop recovers from c1's charge within a phase, large enough to hold ibias
* through the phase edges and keep the mirror's noise off the vbe nodes
xcy vdd pb vdd vdd sg13_hv_pmos w=24u l=18u as=8.16p ad=8.16p ps=48.68u pd=48.68u     ; 1.9 pF
xcx vdd pc vdd vdd sg13_hv_pmos w=12u l=12u as=4.08p ad=4.08p ps=24.68u pd=24.68u     ; 0.6 pF

.ends ptat_core
