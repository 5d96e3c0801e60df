.subckt conv_bias vdd vss pb pc convh ib1 ib2
* enable inverter
xmpi convhn convh vdd vdd sg13_hv_pmos w=0.6u l=0.45u as=0.204p ad=0.204p ps=1.88u pd=1.88u
xmni convhn convh vss vss sg13_hv_nmos w=0.3u l=0.45u as=0.102p ad=0.102p ps=1.28u pd=1.28u

* first output
xm1 s1 pb vdd vdd sg13_hv_pmos w=0.445u l=8u as=0.151p ad=0.151p ps=1.57u pd=1.57u    ; 100 nA, 1/59 of the core's mirror: 0.445u rather than 0.54u for the narrow-width rise in current, and the least area on pb
xm2 d1 pc s1 s1 sg13_hv_pmos w=0.34u l=1u as=0.116p ad=0.116p ps=1.36u pd=1.36u        ; density of the core's cascodes, own well
xms1 ib1 convhn d1 vdd sg13_hv_pmos w=0.6u l=0.45u as=0.204p ad=0.204p ps=1.88u pd=1.88u
xmo1 ib1 convhn vss vss sg13_hv_nmos w=0.3u l=0.45u as=0.102p ad=0.102p ps=1.28u pd=1.28u

* second output
xm3 s2 pb vdd vdd sg13_hv_pmos w=0.445u l=8u as=0.151p ad=0.151p ps=1.57u pd=1.57u
xm4 d2 pc s2 s2 sg13_hv_pmos w=0.34u l=1u as=0.116p ad=0.116p ps=1.36u pd=1.36u
xms2 ib2 convhn d2 vdd sg13_hv_pmos w=0.6u l=0.45u as=0.204p ad=0.204p ps=1.88u pd=1.88u
xmo2 ib2 convhn vss vss sg13_hv_nmos w=0.3u l=0.45u as=0.102p ad=0.102p ps=1.28u pd=1.28u

* wire load
xwconvhn convhn vss cparasitic c=5f
.ends conv_bias
