.subckt vddd_detect vdd vss vddd pb conv rsti convh rstih

* vddd sense, high while vddd is missing
xmps s pb vdd vdd sg13_hv_pmos w=0.3u l=50u as=0.102p ad=0.102p ps=1.28u pd=1.28u              ; 10 to 14 nA from pb
xmns s vddd vss vss sg13_hv_nmos w=0.3u l=4u as=0.102p ad=0.102p ps=1.28u pd=1.28u              ; takes it at vddd = 0.57 to 0.70 V rising

* vdd coupling
* s follows a vdd ramp before the core is biased, so k cannot rise ahead of it while vddd is missing
xcs vdd s cap_cmim w=3u l=3u

* hysteresis
* while ok is low a second source on s raises the rising threshold by about 40 mV
xmph sh pb vdd vdd sg13_hv_pmos w=0.3u l=25u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xmpg s ok sh vdd sg13_hv_pmos w=0.3u l=0.45u as=0.102p ad=0.102p ps=1.28u pd=1.28u

* bias and vddd together
* k is pulled up by the bias alone, so it falls with pb at vdd, emptied by the vddd-gated stack; the
* series pmos on s keeps the pull-up from fighting xmnk while vddd is missing
xmpk kt pb vdd vdd sg13_hv_pmos w=0.3u l=6u as=0.102p ad=0.102p ps=1.28u pd=1.28u              ; about 100 nA, three times the stack at fast_hot
xmpks k s kt vdd sg13_hv_pmos w=0.3u l=0.45u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xmnk k s vss vss sg13_hv_nmos w=0.3u l=1u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xmnv k vddd kv vss sg13_hv_nmos w=0.3u l=6u as=0.102p ad=0.102p ps=1.28u pd=1.28u              ; half of vddd each, 25 pA at slow_cold to 32 nA at fast_hot
xmnd kv kv vss vss sg13_hv_nmos w=0.3u l=6u as=0.102p ad=0.102p ps=1.28u pd=1.28u

* schmitt trigger
xmsp1 sp k vdd vdd sg13_hv_pmos w=0.3u l=0.45u as=0.102p ad=0.102p ps=1.28u pd=1.28u          ; least gate on k, which the stack empties with 25 pA at slow_cold
xmsp2 okb k sp vdd sg13_hv_pmos w=0.3u l=0.45u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xmsp3 sp okb vss vdd sg13_hv_pmos w=0.3u l=0.45u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xmsn1 sn k vss vss sg13_hv_nmos w=0.3u l=0.45u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xmsn2 okb k sn vss sg13_hv_nmos w=0.3u l=0.45u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xmsn3 sn okb vdd vss sg13_hv_nmos w=0.3u l=0.45u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xmop ok okb vdd vdd sg13_hv_pmos w=1.5u l=0.45u as=0.51p ad=0.51p ps=3.68u pd=3.68u
xmon ok okb vss vss sg13_hv_nmos w=0.5u l=0.45u as=0.17p ad=0.17p ps=1.68u pd=1.68u

* convh = conv and ok
xmap1 ca conv vdd vdd sg13_hv_pmos w=1.5u l=0.45u as=0.51p ad=0.51p ps=3.68u pd=3.68u
xmap2 ca ok vdd vdd sg13_hv_pmos w=1.5u l=0.45u as=0.51p ad=0.51p ps=3.68u pd=3.68u
xman1 ca conv cx vss sg13_hv_nmos w=1u l=0.45u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xman2 cx ok vss vss sg13_hv_nmos w=1u l=0.45u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xmcp convh ca vdd vdd sg13_hv_pmos w=3u l=0.45u as=1.02p ad=1.02p ps=6.68u pd=6.68u
xmcn convh ca vss vss sg13_hv_nmos w=1u l=0.45u as=0.34p ad=0.34p ps=2.68u pd=2.68u

* rstih = rsti or not ok
xmrp rstib rsti vdd vdd sg13_hv_pmos w=1.5u l=0.45u as=0.51p ad=0.51p ps=3.68u pd=3.68u
xmrn rstib rsti vss vss sg13_hv_nmos w=0.5u l=0.45u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xmop1 rstih rstib vdd vdd sg13_hv_pmos w=3u l=0.45u as=1.02p ad=1.02p ps=6.68u pd=6.68u
xmop2 rstih ok vdd vdd sg13_hv_pmos w=3u l=0.45u as=1.02p ad=1.02p ps=6.68u pd=6.68u
xmon1 rstih rstib rx vss sg13_hv_nmos w=2u l=0.45u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xmon2 rx ok vss vss sg13_hv_nmos w=2u l=0.45u as=0.68p ad=0.68p ps=4.68u pd=4.68u

.ends vddd_detect
