.subckt level_up vdd vddd vss in out

* complement on vddd
xmip inb in vddd vddd sg13_hv_pmos w=1u l=0.45u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xmin inb in vss vss sg13_hv_nmos w=0.3u l=0.45u as=0.102p ad=0.102p ps=1.28u pd=1.28u

* pull-downs
xmn1 hn in vss vss sg13_hv_nmos w=2u l=0.45u as=0.68p ad=0.68p ps=4.68u pd=4.68u      ; 4.6 ns from 1.08 V against the pair at 3.6 V, ss, 0 C
xmn2 hp inb vss vss sg13_hv_nmos w=2u l=0.45u as=0.68p ad=0.68p ps=4.68u pd=4.68u

* cross-coupled pair on vdd
xmp1 hn hp vdd vdd sg13_hv_pmos w=0.3u l=2u as=0.102p ad=0.102p ps=1.28u pd=1.28u      ; weak, so that the pull-downs win
xmp2 hp hn vdd vdd sg13_hv_pmos w=0.3u l=2u as=0.102p ad=0.102p ps=1.28u pd=1.28u

* cross-coupled pair to vss
* with vddd missing both pull-downs are off, and these hold the low node of the latch, so hn and hp sit at the rails
* and the output inverter draws no current; as weak as xmp1 and xmp2, so the pull-downs still win
xmk1 hn hp vss vss sg13_hv_nmos w=0.3u l=2u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xmk2 hp hn vss vss sg13_hv_nmos w=0.3u l=2u as=0.102p ad=0.102p ps=1.28u pd=1.28u

* output inverter
xmop out hn vdd vdd sg13_hv_pmos w=1u l=0.45u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xmon out hn vss vss sg13_hv_nmos w=0.5u l=0.45u as=0.17p ad=0.17p ps=1.68u pd=1.68u

.ends level_up
