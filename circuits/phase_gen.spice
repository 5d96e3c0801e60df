.subckt phase_gen vdd vss en clk p1 p1e p2 p2e rst

* clock schmitt trigger
xmsp1 sp clk vdd vdd sg13_hv_pmos w=3u l=0.45u as=1.02p ad=1.02p ps=6.68u pd=6.68u      ; 3:1 against the 4:1 nmos to pmos density of the table, trips at 1.85 V up
xmsp2 ckn clk sp vdd sg13_hv_pmos w=3u l=0.45u as=1.02p ad=1.02p ps=6.68u pd=6.68u
xmsp3 sp ckn vss vdd sg13_hv_pmos w=1u l=0.45u as=0.34p ad=0.34p ps=2.68u pd=2.68u      ; feedback at a third of the stack, 0.45 V of hysteresis at tt
xmsn1 sn clk vss vss sg13_hv_nmos w=1u l=0.45u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xmsn2 ckn clk sn vss sg13_hv_nmos w=1u l=0.45u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xmsn3 sn ckn vdd vss sg13_hv_nmos w=0.5u l=0.45u as=0.17p ad=0.17p ps=1.68u pd=1.68u

* clock buffers
xmcp1 ck ckn vdd vdd sg13_hv_pmos w=1.5u l=0.45u as=0.51p ad=0.51p ps=3.68u pd=3.68u    ; logic pmos, 8.5 against 34 uA/um for the nmos at gm/ID 4 in the table
xmcn1 ck ckn vss vss sg13_hv_nmos w=0.5u l=0.45u as=0.17p ad=0.17p ps=1.68u pd=1.68u    ; logic nmos, near the least width
xmcp2 ckb ck vdd vdd sg13_hv_pmos w=1.5u l=0.45u as=0.51p ad=0.51p ps=3.68u pd=3.68u
xmcn2 ckb ck vss vss sg13_hv_nmos w=0.5u l=0.45u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xcck ck vss cparasitic c=5f          ; clock route
xcckb ckb vss cparasitic c=5f        ; clock route

* enable buffers
xmep1 clr en vdd vdd sg13_hv_pmos w=1.5u l=0.45u as=0.51p ad=0.51p ps=3.68u pd=3.68u
xmen1 clr en vss vss sg13_hv_nmos w=0.5u l=0.45u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xmep2 rn clr vdd vdd sg13_hv_pmos w=1.5u l=0.45u as=0.51p ad=0.51p ps=3.68u pd=3.68u
xmen2 rn clr vss vss sg13_hv_nmos w=0.5u l=0.45u as=0.17p ad=0.17p ps=1.68u pd=1.68u

* retiming master, open while clk is low
xmfn1 m ckb rn vss sg13_hv_nmos w=0.5u l=0.45u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xmfp1 m ck rn vdd sg13_hv_pmos w=1u l=0.45u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xmfp2 mb m vdd vdd sg13_hv_pmos w=1.5u l=0.45u as=0.51p ad=0.51p ps=3.68u pd=3.68u
xmfp3 mb rn vdd vdd sg13_hv_pmos w=1.5u l=0.45u as=0.51p ad=0.51p ps=3.68u pd=3.68u
xmfn2 mb m mx vss sg13_hv_nmos w=1u l=0.45u as=0.34p ad=0.34p ps=2.68u pd=2.68u        ; series pair at twice the width
xmfn3 mx rn vss vss sg13_hv_nmos w=1u l=0.45u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xmfp4 mf mb vdd vdd sg13_hv_pmos w=1.5u l=0.45u as=0.51p ad=0.51p ps=3.68u pd=3.68u
xmfn4 mf mb vss vss sg13_hv_nmos w=0.5u l=0.45u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xmfn5 m ck mf vss sg13_hv_nmos w=0.5u l=0.45u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xmfp5 m ckb mf vdd sg13_hv_pmos w=1u l=0.45u as=0.34p ad=0.34p ps=2.68u pd=2.68u

* retiming slave, open while clk is high
xmfn6 s ck mb vss sg13_hv_nmos w=0.5u l=0.45u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xmfp6 s ckb mb vdd sg13_hv_pmos w=1u l=0.45u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xmfp7 sy s vdd vdd sg13_hv_pmos w=2u l=0.45u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xmfp8 q clr sy vdd sg13_hv_pmos w=2u l=0.45u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xmfn7 q s vss vss sg13_hv_nmos w=0.5u l=0.45u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xmfn8 q clr vss vss sg13_hv_nmos w=0.5u l=0.45u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xmfp9 sf q vdd vdd sg13_hv_pmos w=1.5u l=0.45u as=0.51p ad=0.51p ps=3.68u pd=3.68u
xmfn9 sf q vss vss sg13_hv_nmos w=0.5u l=0.45u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xmfn10 s ckb sf vss sg13_hv_nmos w=0.5u l=0.45u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xmfp10 s ck sf vdd sg13_hv_pmos w=1u l=0.45u as=0.34p ad=0.34p ps=2.68u pd=2.68u

* reset output
xmrp1 rst q vdd vdd sg13_hv_pmos w=3u l=0.45u as=1.02p ad=1.02p ps=6.68u pd=6.68u       ; drives two reset gates and their route in under 1 ns
xmrn1 rst q vss vss sg13_hv_nmos w=1u l=0.45u as=0.34p ad=0.34p ps=2.68u pd=2.68u

* first phase flag
* p2 waits for a p1 seen since en, so a late retiming decision can only shorten the first p1
xmgp1 gy clr vdd vdd sg13_hv_pmos w=2u l=0.45u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xmgp2 seen gb gy vdd sg13_hv_pmos w=2u l=0.45u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xmgn1 seen clr vss vss sg13_hv_nmos w=0.5u l=0.45u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xmgn2 seen gb vss vss sg13_hv_nmos w=0.5u l=0.45u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xmgp3 gz p1 vdd vdd sg13_hv_pmos w=2u l=0.45u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xmgp4 gb seen gz vdd sg13_hv_pmos w=2u l=0.45u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xmgn3 gb p1 vss vss sg13_hv_nmos w=0.5u l=0.45u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xmgn4 gb seen vss vss sg13_hv_nmos w=0.5u l=0.45u as=0.17p ad=0.17p ps=1.68u pd=1.68u

* phase requests
xmqp1 r1 ck vdd vdd sg13_hv_pmos w=1.5u l=0.45u as=0.51p ad=0.51p ps=3.68u pd=3.68u
xmqp2 r1 q vdd vdd sg13_hv_pmos w=1.5u l=0.45u as=0.51p ad=0.51p ps=3.68u pd=3.68u
xmqn1 r1 ck rx1 vss sg13_hv_nmos w=1u l=0.45u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xmqn2 rx1 q vss vss sg13_hv_nmos w=1u l=0.45u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xmqp3 r2 ckb vdd vdd sg13_hv_pmos w=1.5u l=0.45u as=0.51p ad=0.51p ps=3.68u pd=3.68u
xmqp4 r2 seen vdd vdd sg13_hv_pmos w=1.5u l=0.45u as=0.51p ad=0.51p ps=3.68u pd=3.68u
xmqn3 r2 ckb rx2 vss sg13_hv_nmos w=1u l=0.45u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xmqn4 rx2 seen vss vss sg13_hv_nmos w=1u l=0.45u as=0.34p ad=0.34p ps=2.68u pd=2.68u

* non-overlap latch
xmlp1 ay1 r1 vdd vdd sg13_hv_pmos w=2u l=0.45u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xmlp2 a1 x2 ay1 vdd sg13_hv_pmos w=2u l=0.45u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xmln1 a1 r1 vss vss sg13_hv_nmos w=0.5u l=0.45u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xmln2 a1 x2 vss vss sg13_hv_nmos w=0.5u l=0.45u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xmlp3 ay2 r2 vdd vdd sg13_hv_pmos w=2u l=0.45u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xmlp4 a2 x1 ay2 vdd sg13_hv_pmos w=2u l=0.45u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xmln3 a2 r2 vss vss sg13_hv_nmos w=0.5u l=0.45u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xmln4 a2 x1 vss vss sg13_hv_nmos w=0.5u l=0.45u as=0.17p ad=0.17p ps=1.68u pd=1.68u

* phase 1 outputs
* p1 is a1 held on by its delayed copy, so it falls one rc delay after p1e
xmhp1 a1n a1 vdd vdd sg13_hv_pmos w=1.5u l=0.45u as=0.51p ad=0.51p ps=3.68u pd=3.68u
xmhn1 a1n a1 vss vss sg13_hv_nmos w=0.5u l=0.45u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xmhp2 p1e a1n vdd vdd sg13_hv_pmos w=3u l=0.45u as=1.02p ad=1.02p ps=6.68u pd=6.68u     ; two switch gates and 30 fF of route, 0.3 ns rise at tt
xmhn2 p1e a1n vss vss sg13_hv_nmos w=1u l=0.45u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xre1 a1n e1 vss rppd w=0.5u l=95u                                                          ; 49 kohm, lead well above the cell delays it races
xce1 e1 vss cap_cmim w=10u l=10u                                                           ; 150 fF, lead 7.4 ns at tt and 6.4 ns at fast_hot
xmhp3 a1d e1 vdd vdd sg13_hv_pmos w=1.5u l=2u as=0.51p ad=0.51p ps=3.68u pd=3.68u        ; l = 2 um holds the crowbar of the slow edge to a few uA (6.6 uA/um at gm/ID 4)
xmhn3 a1d e1 vss vss sg13_hv_nmos w=0.5u l=2u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xmhp4 hy1 a1 vdd vdd sg13_hv_pmos w=2u l=0.45u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xmhp5 p1n a1d hy1 vdd sg13_hv_pmos w=2u l=0.45u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xmhn4 p1n a1 vss vss sg13_hv_nmos w=0.5u l=0.45u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xmhn5 p1n a1d vss vss sg13_hv_nmos w=0.5u l=0.45u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xmhp6 p1 p1n vdd vdd sg13_hv_pmos w=3u l=0.45u as=1.02p ad=1.02p ps=6.68u pd=6.68u
xmhn6 p1 p1n vss vss sg13_hv_nmos w=1u l=0.45u as=0.34p ad=0.34p ps=2.68u pd=2.68u

* phase 1 non-overlap delay
* sense p1 at the pin, so that the gap covers the driver and its load
xmkp1 k1 p1 vdd vdd sg13_hv_pmos w=1.5u l=0.45u as=0.51p ad=0.51p ps=3.68u pd=3.68u
xmkn1 k1 p1 vss vss sg13_hv_nmos w=0.5u l=0.45u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xrk1 k1 d1 vss rppd w=0.5u l=190u                                                          ; 98 kohm
xck1 d1 vss cap_cmim w=13u l=13u                                                           ; 250 fF, gap 21 ns at tt, 18 ns at fast_hot, 26 ns at slow_cold
xmkp2 x1 d1 vdd vdd sg13_hv_pmos w=1.5u l=2u as=0.51p ad=0.51p ps=3.68u pd=3.68u
xmkn2 x1 d1 vss vss sg13_hv_nmos w=0.5u l=2u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xcx1 x1 vss cparasitic c=3f          ; cross-coupling route

* phase 2 outputs
xmjp1 a2n a2 vdd vdd sg13_hv_pmos w=1.5u l=0.45u as=0.51p ad=0.51p ps=3.68u pd=3.68u
xmjn1 a2n a2 vss vss sg13_hv_nmos w=0.5u l=0.45u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xmjp2 p2e a2n vdd vdd sg13_hv_pmos w=3u l=0.45u as=1.02p ad=1.02p ps=6.68u pd=6.68u
xmjn2 p2e a2n vss vss sg13_hv_nmos w=1u l=0.45u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xre2 a2n e2 vss rppd w=0.5u l=95u
xce2 e2 vss cap_cmim w=10u l=10u
xmjp3 a2d e2 vdd vdd sg13_hv_pmos w=1.5u l=2u as=0.51p ad=0.51p ps=3.68u pd=3.68u
xmjn3 a2d e2 vss vss sg13_hv_nmos w=0.5u l=2u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xmjp4 jy2 a2 vdd vdd sg13_hv_pmos w=2u l=0.45u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xmjp5 p2n a2d jy2 vdd sg13_hv_pmos w=2u l=0.45u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xmjn4 p2n a2 vss vss sg13_hv_nmos w=0.5u l=0.45u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xmjn5 p2n a2d vss vss sg13_hv_nmos w=0.5u l=0.45u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xmjp6 p2 p2n vdd vdd sg13_hv_pmos w=3u l=0.45u as=1.02p ad=1.02p ps=6.68u pd=6.68u
xmjn6 p2 p2n vss vss sg13_hv_nmos w=1u l=0.45u as=0.34p ad=0.34p ps=2.68u pd=2.68u

* phase 2 non-overlap delay
xmkp3 k2 p2 vdd vdd sg13_hv_pmos w=1.5u l=0.45u as=0.51p ad=0.51p ps=3.68u pd=3.68u
xmkn3 k2 p2 vss vss sg13_hv_nmos w=0.5u l=0.45u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xrk2 k2 d2 vss rppd w=0.5u l=190u
xck2 d2 vss cap_cmim w=13u l=13u
xmkp4 x2 d2 vdd vdd sg13_hv_pmos w=1.5u l=2u as=0.51p ad=0.51p ps=3.68u pd=3.68u
xmkn4 x2 d2 vss vss sg13_hv_nmos w=0.5u l=2u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xcx2 x2 vss cparasitic c=3f

.ends phase_gen
