.subckt ptat_core vdd vss en vbe1 vbe2 ibias

* enable inverters
xmie1 enb en vdd vdd sg13_hv_pmos w=0.6u l=0.45u as=0.204p ad=0.204p ps=1.88u pd=1.88u
xmie2 enb en vss vss sg13_hv_nmos w=0.3u l=0.45u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xmid1 end enb vdd vdd sg13_hv_pmos w=0.6u l=0.45u as=0.204p ad=0.204p ps=1.88u pd=1.88u
xmid2 end enb vss vss sg13_hv_nmos w=0.3u l=0.45u as=0.102p ad=0.102p ps=1.28u pd=1.28u

* power-down clamps
* the mirror clamp takes end rather than en, so an en that sits below vdd cannot open it
xmoffy y end vdd vdd sg13_hv_pmos w=0.6u l=0.45u as=0.204p ad=0.204p ps=1.88u pd=1.88u
xmoffa a enb vss vss sg13_hv_nmos w=0.3u l=0.45u as=0.102p ad=0.102p ps=1.28u pd=1.28u

* bipolar pair
* selft=0 on every unit: the core dissipates about 2 uW, a few mK of rise, while the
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
xr1 rtop vbe2 vss rppd w=1u l=73.5u                      ; 19 kohm, 2.95 uA at tt
xwq2 vbe2 vss cparasitic c=10f                           ; emitter row of q2

* nmos pair
xm1 a a vbe1 vss sg13_hv_nmos w=16u l=4u as=5.44p ad=5.44p ps=32.68u pd=32.68u      ; gm/ID 12, long for gm/gds 400 against the drain swing of xm2
xm2 x a rtop vss sg13_hv_nmos w=16u l=4u as=5.44p ad=5.44p ps=32.68u pd=32.68u
xwa a vss cparasitic c=5f                                ; gate line

* pmos mirror
xm5 c1 y vdd vdd sg13_hv_pmos w=16u l=8u as=5.44p ad=5.44p ps=32.68u pd=32.68u      ; gm/ID 6, 0.2 V margin at slow_cold; l = 8 um holds the 1/f noise in dvbe to 2 uV rms below 2.7 kHz
xm6 c2 y vdd vdd sg13_hv_pmos w=16u l=8u as=5.44p ad=5.44p ps=32.68u pd=32.68u
xm7 a x c1 c1 sg13_hv_pmos w=10u l=1u as=3.4p ad=3.4p ps=20.68u pd=20.68u          ; gm/ID 12, own well
xm8 y x c2 c2 sg13_hv_pmos w=10u l=1u as=3.4p ad=3.4p ps=20.68u pd=20.68u
xrb y x vss rppd w=0.5u l=16u b=9                        ; cascode bias, 0.25 V at 3 uA
xwy y vss cparasitic c=5f                                ; gate line
xwx x vss cparasitic c=5f

* bias output
xm9 c3 y vdd vdd sg13_hv_pmos w=8u l=8u as=2.72p ad=2.72p ps=16.68u pd=16.68u        ; half of xm5
xm10 ibias x c3 c3 sg13_hv_pmos w=5u l=1u as=1.7p ad=1.7p ps=10.68u pd=10.68u

* start-up
* a pull-up of about 75 nA holds s high while vbe1 is low, so xmstart pulls the mirror gate down
* until q1 conducts and xmss empties s; the leg acts at dc, so the running core is the only operating point
xmsp1 s1 enb vdd vdd sg13_hv_pmos w=0.3u l=200u as=0.102p ad=0.102p ps=1.28u pd=1.28u     ; two in series, 75 nA at tt
xmsp2 s enb s1 vdd sg13_hv_pmos w=0.3u l=200u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xmss s vbe1 vss vss sg13_hv_nmos w=1u l=1u as=0.34p ad=0.34p ps=2.68u pd=2.68u           ; takes over from vbe1 = 0.49 to 0.65 V across the corners, at least 86 mV below the running vbe1
xmsr s enb vss vss sg13_hv_nmos w=0.3u l=1u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xmstart y s vss vss sg13_hv_nmos w=0.3u l=4u as=0.102p ad=0.102p ps=1.28u pd=1.28u      ; start-up device, at most 25 uA

* gate line decoupling
* c1 moves about 1 pC onto a vbe node at every phase edge, and the loop would pass it on to ibias;
* the held gate lines also keep the mirror's noise off the vbe nodes
xcy vdd y vdd vdd sg13_hv_pmos w=60u l=60u as=20.4p ad=20.4p ps=120.68u pd=120.68u     ; 15 pF, ibias steady within 3 % through the phase edges
xcx vdd x vdd vdd sg13_hv_pmos w=60u l=20u as=20.4p ad=20.4p ps=120.68u pd=120.68u     ; 5 pF

.ends ptat_core
