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
xm5 c1 y vdd vdd sg13_hv_pmos w=4u l=2u as=1.36p ad=1.36p ps=8.68u pd=8.68u        ; gm/ID 6, matching and 0.2 V margin at slow_cold
xm6 c2 y vdd vdd sg13_hv_pmos w=4u l=2u as=1.36p ad=1.36p ps=8.68u pd=8.68u
xm7 a x c1 c1 sg13_hv_pmos w=10u l=1u as=3.4p ad=3.4p ps=20.68u pd=20.68u          ; gm/ID 12, own well
xm8 y x c2 c2 sg13_hv_pmos w=10u l=1u as=3.4p ad=3.4p ps=20.68u pd=20.68u
xrb y x vss rppd w=0.5u l=16u b=9                        ; cascode bias, 0.25 V at 3 uA
xwy y vss cparasitic c=5f                                ; gate line
xwx x vss cparasitic c=5f

* bias output
xm9 c3 y vdd vdd sg13_hv_pmos w=2u l=2u as=0.68p ad=0.68p ps=4.68u pd=4.68u          ; half of xm5
xm10 ibias x c3 c3 sg13_hv_pmos w=5u l=1u as=1.7p ad=1.7p ps=10.68u pd=10.68u

* start-up
* the edge of end lifts s through xck, and xmsi then pulls the cascode gate toward the
* nmos gate until q1 conducts and xmss empties s
xck s end cap_cmim w=5u l=5u                              ; 37 fF against under 10 fF on s, bottom plate on the driven side
xmsk s vdd vdd vdd sg13_hv_pmos w=10u l=0.45u as=3.4p ad=3.4p ps=20.68u pd=20.68u    ; off, its leakage outweighs that of xmsr and xmss, so s drifts up if the core ever dies
xmsr s enb vss vss sg13_hv_nmos w=0.3u l=1u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xmss s vbe1 vss vss sg13_hv_nmos w=0.3u l=1u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xmsi x s a vss sg13_hv_nmos w=1u l=1u as=0.34p ad=0.34p ps=2.68u pd=2.68u

.ends ptat_core
