.subckt level_down vddd vss in out

* input inverter on vddd
* a vdd-level gate on the pmos holds it off with its source at vddd, so neither level draws current
xmp1 inb in vddd vddd sg13_hv_pmos w=1u l=0.45u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xmn1 inb in vss vss sg13_hv_nmos w=0.3u l=0.45u as=0.102p ad=0.102p ps=1.28u pd=1.28u

* output inverter
xmp2 out inb vddd vddd sg13_hv_pmos w=1u l=0.45u as=0.34p ad=0.34p ps=2.68u pd=2.68u     ; 3.4 ns into the bridge and 5 fF at 1.08 V, ss, 0 C
xmn2 out inb vss vss sg13_hv_nmos w=0.3u l=0.45u as=0.102p ad=0.102p ps=1.28u pd=1.28u

.ends level_down
