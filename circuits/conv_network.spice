.subckt conv_network out vcm vbe1 vg1 v1 vg2 v2 p1 p1e p2 p2e b bn convh rstih vdd vss
* charge choice
* b = 0 sends alpha*c_u's charge into c_i1 and b = 1 c_u's, and the other capacitor is emptied to vcm,
* so out and vbe1 give the same charge every cycle whatever b is; while convh is low both are emptied
xmp2i p2en p2e vdd vdd sg13_hv_pmos w=0.6u l=0.45u as=0.204p ad=0.204p ps=1.88u pd=1.88u
xmn2i p2en p2e vss vss sg13_hv_nmos w=0.3u l=0.45u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xmpg0a g0 convh vdd vdd sg13_hv_pmos w=0.6u l=0.45u as=0.204p ad=0.204p ps=1.88u pd=1.88u
xmpg0b g0 bn vdd vdd sg13_hv_pmos w=0.6u l=0.45u as=0.204p ad=0.204p ps=1.88u pd=1.88u
xmng0a g0 convh ng0 vss sg13_hv_nmos w=0.6u l=0.45u as=0.204p ad=0.204p ps=1.88u pd=1.88u
xmng0b ng0 bn vss vss sg13_hv_nmos w=0.6u l=0.45u as=0.204p ad=0.204p ps=1.88u pd=1.88u
xmpe0 en0 g0 vdd vdd sg13_hv_pmos w=0.6u l=0.45u as=0.204p ad=0.204p ps=1.88u pd=1.88u
xmne0 en0 g0 vss vss sg13_hv_nmos w=0.3u l=0.45u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xmpg1a g1 convh vdd vdd sg13_hv_pmos w=0.6u l=0.45u as=0.204p ad=0.204p ps=1.88u pd=1.88u
xmpg1b g1 b vdd vdd sg13_hv_pmos w=0.6u l=0.45u as=0.204p ad=0.204p ps=1.88u pd=1.88u
xmng1a g1 convh ng1 vss sg13_hv_nmos w=0.6u l=0.45u as=0.204p ad=0.204p ps=1.88u pd=1.88u
xmng1b ng1 b vss vss sg13_hv_nmos w=0.6u l=0.45u as=0.204p ad=0.204p ps=1.88u pd=1.88u
xmpe1 en1 g1 vdd vdd sg13_hv_pmos w=0.6u l=0.45u as=0.204p ad=0.204p ps=1.88u pd=1.88u
xmne1 en1 g1 vss vss sg13_hv_nmos w=0.3u l=0.45u as=0.102p ad=0.102p ps=1.28u pd=1.28u

* transfer and empty gates, p2e and the choice
xmps0a ps0 p2en vdd vdd sg13_hv_pmos w=1.2u l=0.45u as=0.408p ad=0.408p ps=3.08u pd=3.08u    ; series pmos at twice the width
xmps0b sel0 g0 ps0 vdd sg13_hv_pmos w=1.2u l=0.45u as=0.408p ad=0.408p ps=3.08u pd=3.08u
xmns0a sel0 p2en vss vss sg13_hv_nmos w=0.3u l=0.45u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xmns0b sel0 g0 vss vss sg13_hv_nmos w=0.3u l=0.45u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xmpd0a pd0 p2en vdd vdd sg13_hv_pmos w=1.2u l=0.45u as=0.408p ad=0.408p ps=3.08u pd=3.08u
xmpd0b dump0 en0 pd0 vdd sg13_hv_pmos w=1.2u l=0.45u as=0.408p ad=0.408p ps=3.08u pd=3.08u
xmnd0a dump0 p2en vss vss sg13_hv_nmos w=0.3u l=0.45u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xmnd0b dump0 en0 vss vss sg13_hv_nmos w=0.3u l=0.45u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xmps1a ps1 p2en vdd vdd sg13_hv_pmos w=1.2u l=0.45u as=0.408p ad=0.408p ps=3.08u pd=3.08u
xmps1b sel1 g1 ps1 vdd sg13_hv_pmos w=1.2u l=0.45u as=0.408p ad=0.408p ps=3.08u pd=3.08u
xmns1a sel1 p2en vss vss sg13_hv_nmos w=0.3u l=0.45u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xmns1b sel1 g1 vss vss sg13_hv_nmos w=0.3u l=0.45u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xmpd1a pd1 p2en vdd vdd sg13_hv_pmos w=1.2u l=0.45u as=0.408p ad=0.408p ps=3.08u pd=3.08u
xmpd1b dump1 en1 pd1 vdd sg13_hv_pmos w=1.2u l=0.45u as=0.408p ad=0.408p ps=3.08u pd=3.08u
xmnd1a dump1 p2en vss vss sg13_hv_nmos w=0.3u l=0.45u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xmnd1b dump1 en1 vss vss sg13_hv_nmos w=0.3u l=0.45u as=0.102p ad=0.102p ps=1.28u pd=1.28u

* dummy drive, the complements of the transfer gates
xmpn0 sel0n sel0 vdd vdd sg13_hv_pmos w=0.6u l=0.45u as=0.204p ad=0.204p ps=1.88u pd=1.88u
xmnn0 sel0n sel0 vss vss sg13_hv_nmos w=0.3u l=0.45u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xmpn1 sel1n sel1 vdd vdd sg13_hv_pmos w=0.6u l=0.45u as=0.204p ad=0.204p ps=1.88u pd=1.88u
xmnn1 sel1n sel1 vss vss sg13_hv_nmos w=0.3u l=0.45u as=0.102p ad=0.102p ps=1.28u pd=1.28u

* integrator reset, in p1 while rstih is high
* p1 alone ends the reset, so the first transfer after rsti falls is whole however late rstih follows
xmpra rstpn rstih vdd vdd sg13_hv_pmos w=0.6u l=0.45u as=0.204p ad=0.204p ps=1.88u pd=1.88u
xmprb rstpn p1 vdd vdd sg13_hv_pmos w=0.6u l=0.45u as=0.204p ad=0.204p ps=1.88u pd=1.88u
xmnra rstpn rstih nr vss sg13_hv_nmos w=0.6u l=0.45u as=0.204p ad=0.204p ps=1.88u pd=1.88u
xmnrb nr p1 vss vss sg13_hv_nmos w=0.6u l=0.45u as=0.204p ad=0.204p ps=1.88u pd=1.88u
xmpr rstp rstpn vdd vdd sg13_hv_pmos w=0.6u l=0.45u as=0.204p ad=0.204p ps=1.88u pd=1.88u
xmnr rstp rstpn vss vss sg13_hv_nmos w=0.3u l=0.45u as=0.102p ad=0.102p ps=1.28u pd=1.28u

* alpha*c_u, input plate to out in p1 and to vcm in p2
xsa1 out p1 ab vss sg13_hv_nmos w=1u l=0.45u as=0.34p ad=0.34p ps=2.68u pd=2.68u       ; 2 pF within 20 ns
xsa2 vcm p2 ab vss sg13_hv_nmos w=1u l=0.45u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xsa3 vcm p1e at vss sg13_hv_nmos w=1u l=0.45u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xsa4 vg1 sel0 at vss sg13_hv_nmos w=0.6u l=0.45u as=0.204p ad=0.204p ps=1.88u pd=1.88u   ; the same as xsu4, so either choice puts the same charge on vg1
xsa5 vcm dump0 at vss sg13_hv_nmos w=0.6u l=0.45u as=0.204p ad=0.204p ps=1.88u pd=1.88u

* c_u, vbe1 against vss in p1, turned over onto vg1 in p2
* the plate that held vbe1 goes to vg1 while the vss plate goes to vcm, which takes -c_u*vbe1 into c_i1
* with its large bottom-plate parasitic on the driven side
xsu1 vbe1 p1 ut vss sg13_hv_nmos w=0.6u l=0.45u as=0.204p ad=0.204p ps=1.88u pd=1.88u
xsu2 vss p1e ub vss sg13_hv_nmos w=0.6u l=0.45u as=0.204p ad=0.204p ps=1.88u pd=1.88u
xsu3 vcm p2 ub vss sg13_hv_nmos w=0.6u l=0.45u as=0.204p ad=0.204p ps=1.88u pd=1.88u
xsu4 vg1 sel1 ut vss sg13_hv_nmos w=0.6u l=0.45u as=0.204p ad=0.204p ps=1.88u pd=1.88u
xsu5 vcm dump1 ut vss sg13_hv_nmos w=0.6u l=0.45u as=0.204p ad=0.204p ps=1.88u pd=1.88u

* half-size dummies on the summing node
xda4 vg1 sel0n vg1 vss sg13_hv_nmos w=0.3u l=0.45u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xdu4 vg1 sel1n vg1 vss sg13_hv_nmos w=0.3u l=0.45u as=0.102p ad=0.102p ps=1.28u pd=1.28u

* second integrator input, v1 in p2 without delay, emptied in p1
xs21 v1 p2 u2b vss sg13_hv_nmos w=0.3u l=0.45u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xs22 vcm p1 u2b vss sg13_hv_nmos w=0.3u l=0.45u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xs23 vg2 p2e u2t vss sg13_hv_nmos w=0.3u l=0.45u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xs24 vcm p1e u2t vss sg13_hv_nmos w=0.3u l=0.45u as=0.102p ad=0.102p ps=1.28u pd=1.28u

* reset switches across c_i1 and c_i2
xsr1 vg1 rstp v1 vss sg13_hv_nmos w=0.3u l=0.45u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xsr2 vg2 rstp v2 vss sg13_hv_nmos w=0.3u l=0.45u as=0.102p ad=0.102p ps=1.28u pd=1.28u

* alpha*c_u, six units of 1/3 pF, 2 pF in all
xca1 at ab cap_cmim w=14.85u l=14.85u
xca2 at ab cap_cmim w=14.85u l=14.85u
xca3 at ab cap_cmim w=14.85u l=14.85u
xca4 at ab cap_cmim w=14.85u l=14.85u
xca5 at ab cap_cmim w=14.85u l=14.85u
xca6 at ab cap_cmim w=14.85u l=14.85u

* c_u, one unit
xcu ut ub cap_cmim w=14.85u l=14.85u

* c_i1, four units
xci1a vg1 v1 cap_cmim w=14.85u l=14.85u
xci1b vg1 v1 cap_cmim w=14.85u l=14.85u
xci1c vg1 v1 cap_cmim w=14.85u l=14.85u
xci1d vg1 v1 cap_cmim w=14.85u l=14.85u

* second integrator, c_u2 and the proportional c_p of one unit each, c_i2 of two
xcu2 u2t u2b cap_cmim w=14.85u l=14.85u
xcp vg2 v1 cap_cmim w=14.85u l=14.85u
xci2a vg2 v2 cap_cmim w=14.85u l=14.85u
xci2b vg2 v2 cap_cmim w=14.85u l=14.85u

* wire loads, bottom plates at about 0.1 fF/um2 of plate
xwab ab vss cparasitic c=30f
xwub ub vss cparasitic c=5f
xwu2b u2b vss cparasitic c=5f
xwat at vss cparasitic c=3f
xwut ut vss cparasitic c=3f
xwu2t u2t vss cparasitic c=2f
xwvg1 vg1 vss cparasitic c=5f
xwv1 v1 vss cparasitic c=25f
xwvg2 vg2 vss cparasitic c=3f
xwv2 v2 vss cparasitic c=15f
xwsel0 sel0 vss cparasitic c=3f
xwsel1 sel1 vss cparasitic c=3f
.ends conv_network
