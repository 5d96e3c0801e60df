.subckt sc_network vbe1 vbe2 vcm vg outfb p1 p1e p2 p2e rst vss
* bottom-plate switches
xs1 vbe1 p1 c1b vss sg13_hv_nmos w=2u l=0.45u as=0.68p ad=0.68p ps=4.68u pd=4.68u    ; gon 5.6 gm at slow_cold and fast_hot, least charge above 5 gm
xs2 vbe2 p2 c1b vss sg13_hv_nmos w=2u l=0.45u as=0.68p ad=0.68p ps=4.68u pd=4.68u
* xs7 empties c2 across its plates instead of tying c2b to vcm, so that the p1 edge never reaches
* the vcm pin: out - vcm is read at that edge, and the kick through xs7 moved it by 5 mV per volt of vdd.
xs7 c2t p1 c2b vss sg13_hv_nmos w=2.2u l=0.45u as=0.748p ad=0.748p ps=5.08u pd=5.08u    ; gon 5.9 gm at slow_cold and fast_hot
xs8 outfb p2 c2b vss sg13_hv_nmos w=2.2u l=0.45u as=0.748p ad=0.748p ps=5.08u pd=5.08u

* early top-plate switches
xs3 vcm p1e c1t vss sg13_hv_nmos w=2.2u l=0.45u as=0.748p ad=0.748p ps=5.08u pd=5.08u
xs4 vg p2e c1t vss sg13_hv_nmos w=2.2u l=0.45u as=0.748p ad=0.748p ps=5.08u pd=5.08u
xs5 vcm p1e c2t vss sg13_hv_nmos w=2.2u l=0.45u as=0.748p ad=0.748p ps=5.08u pd=5.08u
xs6 vg p2e c2t vss sg13_hv_nmos w=2.2u l=0.45u as=0.748p ad=0.748p ps=5.08u pd=5.08u

* top-plate dummies
* take the plates' share of the s3 and s5 charge back out of vg, because s4 and s6 return nearly
* all of their own charge to the stiff virtual ground and do not cancel it. The size is set on the supply bench.
xd1 c1t p2 c1t vss sg13_hv_nmos w=0.6u l=0.45u as=0.204p ad=0.204p ps=1.88u pd=1.88u
xd2 c2t p2 c2t vss sg13_hv_nmos w=1u l=0.45u as=0.34p ad=0.34p ps=2.68u pd=2.68u          ; also takes the top plate's half of the xs7 charge

* reset
xsr1 vcm rst vg vss sg13_hv_nmos w=1u l=0.45u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xsr2 vcm rst outfb vss sg13_hv_nmos w=1u l=0.45u as=0.34p ad=0.34p ps=2.68u pd=2.68u
* the plates of c1 and c2 go to vcm as well, so that the reset state is defined and the first p1 finds
* them empty; smallest device, since reset lasts many microseconds and rst falls once after en
xsr3 vcm rst c1t vss sg13_hv_nmos w=0.3u l=0.45u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xsr4 vcm rst c1b vss sg13_hv_nmos w=0.3u l=0.45u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xsr5 vcm rst c2t vss sg13_hv_nmos w=0.3u l=0.45u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xsr6 vcm rst c2b vss sg13_hv_nmos w=0.3u l=0.45u as=0.102p ad=0.102p ps=1.28u pd=1.28u

* c1, 20 pF
xc1_1 c1t c1b cap_cmim w=57.68u l=57.68u
xc1_2 c1t c1b cap_cmim w=57.68u l=57.68u
xc1_3 c1t c1b cap_cmim w=57.68u l=57.68u
xc1_4 c1t c1b cap_cmim w=57.68u l=57.68u

* c2, 20 pF
xc2_1 c2t c2b cap_cmim w=57.68u l=57.68u
xc2_2 c2t c2b cap_cmim w=57.68u l=57.68u
xc2_3 c2t c2b cap_cmim w=57.68u l=57.68u
xc2_4 c2t c2b cap_cmim w=57.68u l=57.68u

* c, 100 pF
xc_1 vg outfb cap_cmim w=57.68u l=57.68u
xc_2 vg outfb cap_cmim w=57.68u l=57.68u
xc_3 vg outfb cap_cmim w=57.68u l=57.68u
xc_4 vg outfb cap_cmim w=57.68u l=57.68u
xc_5 vg outfb cap_cmim w=57.68u l=57.68u
xc_6 vg outfb cap_cmim w=57.68u l=57.68u
xc_7 vg outfb cap_cmim w=57.68u l=57.68u
xc_8 vg outfb cap_cmim w=57.68u l=57.68u
xc_9 vg outfb cap_cmim w=57.68u l=57.68u
xc_10 vg outfb cap_cmim w=57.68u l=57.68u
xc_11 vg outfb cap_cmim w=57.68u l=57.68u
xc_12 vg outfb cap_cmim w=57.68u l=57.68u
xc_13 vg outfb cap_cmim w=57.68u l=57.68u
xc_14 vg outfb cap_cmim w=57.68u l=57.68u
xc_15 vg outfb cap_cmim w=57.68u l=57.68u
xc_16 vg outfb cap_cmim w=57.68u l=57.68u
xc_17 vg outfb cap_cmim w=57.68u l=57.68u
xc_18 vg outfb cap_cmim w=57.68u l=57.68u
xc_19 vg outfb cap_cmim w=57.68u l=57.68u
xc_20 vg outfb cap_cmim w=57.68u l=57.68u
.ends sc_network
