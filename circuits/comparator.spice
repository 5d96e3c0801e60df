.subckt comparator vdd vss inp inn clk p2e rsti b bn

* evaluation clock, clk and not p2e
xmip p2eb p2e vdd vdd sg13_hv_pmos w=1.5u l=0.45u as=0.51p ad=0.51p ps=3.68u pd=3.68u
xmin p2eb p2e vss vss sg13_hv_nmos w=0.5u l=0.45u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xmgp1 evn clk vdd vdd sg13_hv_pmos w=1.5u l=0.45u as=0.51p ad=0.51p ps=3.68u pd=3.68u
xmgp2 evn p2eb vdd vdd sg13_hv_pmos w=1.5u l=0.45u as=0.51p ad=0.51p ps=3.68u pd=3.68u
xmgn1 evn clk gx vss sg13_hv_nmos w=1u l=0.45u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xmgn2 gx p2eb vss vss sg13_hv_nmos w=1u l=0.45u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xmep ev evn vdd vdd sg13_hv_pmos w=3u l=0.45u as=1.02p ad=1.02p ps=6.68u pd=6.68u       ; tail, two precharge gates and route
xmen ev evn vss vss sg13_hv_nmos w=1u l=0.45u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xwev ev vss cparasitic c=3f

* replica of the inn load
* inn is held by 0.4 pF and inp by a stiff source, so the common-mode kick of the pair would read as
* offset; the input gate of inp gets its own 0.4 pF behind 98 kohm, and both gates then kick alike
xrin inp inr vss rppd w=0.5u l=190u
xcin inr vss cap_cmim w=16u l=16u

* input pair
* nmos at vgs = vcm, in moderate inversion at every corner, for a small channel charge
xm1 p inr tail vss sg13_hv_nmos w=0.8u l=0.45u as=0.272p ad=0.272p ps=2.28u pd=2.28u   ; gm/ID 10 at 3.7 uA; 5.2 ns at 1 mV, ss, 0 C, against 5.5 mV of kickback at fast_hot
xm2 q inn tail vss sg13_hv_nmos w=0.8u l=0.45u as=0.272p ad=0.272p ps=2.28u pd=2.28u
xmt tail ev vss vss sg13_hv_nmos w=1.5u l=0.45u as=0.51p ad=0.51p ps=3.68u pd=3.68u

* latch
xm3 x y p vss sg13_hv_nmos w=0.4u l=0.45u as=0.136p ad=0.136p ps=1.48u pd=1.48u
xm4 y x q vss sg13_hv_nmos w=0.4u l=0.45u as=0.136p ad=0.136p ps=1.48u pd=1.48u
xm5 x y vdd vdd sg13_hv_pmos w=0.4u l=0.45u as=0.136p ad=0.136p ps=1.48u pd=1.48u
xm6 y x vdd vdd sg13_hv_pmos w=0.4u l=0.45u as=0.136p ad=0.136p ps=1.48u pd=1.48u

* precharge
* p and q are left to charge through xm3 and xm4 to a threshold below vdd, which shortens the
* common-mode fall before the decision
xmr1 x ev vdd vdd sg13_hv_pmos w=0.3u l=0.45u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xmr2 y ev vdd vdd sg13_hv_pmos w=0.3u l=0.45u as=0.102p ad=0.102p ps=1.28u pd=1.28u

* latch buffers
xmxp xi x vdd vdd sg13_hv_pmos w=0.5u l=0.45u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xmxn xi x vss vss sg13_hv_nmos w=0.3u l=0.45u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xmyp yi y vdd vdd sg13_hv_pmos w=0.5u l=0.45u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xmyn yi y vss vss sg13_hv_nmos w=0.3u l=0.45u as=0.102p ad=0.102p ps=1.28u pd=1.28u

* reset inverter
xmrp rstib rsti vdd vdd sg13_hv_pmos w=1.5u l=0.45u as=0.51p ad=0.51p ps=3.68u pd=3.68u
xmrn rstib rsti vss vss sg13_hv_nmos w=0.5u l=0.45u as=0.17p ad=0.17p ps=1.68u pd=1.68u

* output latch, b side
* b = not(yi or rsti or bn)
xmbp1 b1 yi vdd vdd sg13_hv_pmos w=3u l=0.45u as=1.02p ad=1.02p ps=6.68u pd=6.68u       ; three in series into 30 fF
xmbp2 b2 rsti b1 vdd sg13_hv_pmos w=3u l=0.45u as=1.02p ad=1.02p ps=6.68u pd=6.68u
xmbp3 b bn b2 vdd sg13_hv_pmos w=3u l=0.45u as=1.02p ad=1.02p ps=6.68u pd=6.68u
xmbn1 b yi vss vss sg13_hv_nmos w=0.5u l=0.45u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xmbn2 b rsti vss vss sg13_hv_nmos w=0.5u l=0.45u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xmbn3 b bn vss vss sg13_hv_nmos w=0.5u l=0.45u as=0.17p ad=0.17p ps=1.68u pd=1.68u

* output latch, bn side
* bn = not(b or (xi and not rsti)), so that rsti also holds bn high while xi is up
xmcp1 c1 xi vdd vdd sg13_hv_pmos w=2u l=0.45u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xmcp2 c1 rstib vdd vdd sg13_hv_pmos w=2u l=0.45u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xmcp3 bn b c1 vdd sg13_hv_pmos w=2u l=0.45u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xmcn1 bn xi c2 vss sg13_hv_nmos w=1u l=0.45u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xmcn2 c2 rstib vss vss sg13_hv_nmos w=1u l=0.45u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xmcn3 bn b vss vss sg13_hv_nmos w=0.5u l=0.45u as=0.17p ad=0.17p ps=1.68u pd=1.68u

.ends comparator
