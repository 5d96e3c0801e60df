.subckt conv_ota vdd vss inp inn out ib
* bias input
* the diode on ib runs in strong inversion and is the cascode gate line as well, so the ib current needs no
* branch of its own for it; its vgs less the cascodes' leaves the folding nodes near 0.24 V
xmb ib ib vss vss sg13_hv_nmos w=0.3u l=12u as=0.102p ad=0.102p ps=1.28u pd=1.28u      ; gm/ID 6 at 100 nA
xmbp pb ib vss vss sg13_hv_nmos w=0.3u l=48u as=0.102p ad=0.102p ps=1.28u pd=1.28u     ; a quarter of ib, 22 nA

* pmos bias
xmpb pb pb vdd vdd sg13_hv_pmos w=0.5u l=4u as=0.17p ad=0.17p ps=1.68u pd=1.68u

* tail
xmt tail pb vdd vdd sg13_hv_pmos w=16u l=4u as=5.44p ad=5.44p ps=32.68u pd=32.68u      ; 0.55 uA, gm/ID 14

* input quad
* each side splits in two: the a halves drive the folding nodes and the b halves the recycling mirrors
xm1a fold1 inp tail tail sg13_hv_pmos w=12u l=1u as=4.08p ad=4.08p ps=24.68u pd=24.68u    ; gm/ID 23 at 0.14 uA, weak inversion for gm per current
xm1b rec1 inp tail tail sg13_hv_pmos w=12u l=1u as=4.08p ad=4.08p ps=24.68u pd=24.68u
xm2a fold2 inn tail tail sg13_hv_pmos w=12u l=1u as=4.08p ad=4.08p ps=24.68u pd=24.68u
xm2b rec2 inn tail tail sg13_hv_pmos w=12u l=1u as=4.08p ad=4.08p ps=24.68u pd=24.68u

* recycling mirrors, 1:3 and crossed
xm3 rec1 rec1 vss vss sg13_hv_nmos w=1u l=2u as=0.34p ad=0.34p ps=2.68u pd=2.68u        ; gm/ID 18
xm4 fold2 rec1 vss vss sg13_hv_nmos w=3.4u l=2u as=1.156p ad=1.156p ps=7.48u pd=7.48u   ; 3.4 for 3.0 at the lower drain voltage of the folding node
xm5 rec2 rec2 vss vss sg13_hv_nmos w=1u l=2u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xm6 fold1 rec2 vss vss sg13_hv_nmos w=3.4u l=2u as=1.156p ad=1.156p ps=7.48u pd=7.48u

* nmos cascodes
xm7 mirror ib fold1 vss sg13_hv_nmos w=2.4u l=1u as=0.816p ad=0.816p ps=5.48u pd=5.48u   ; gm/ID 23 at 0.27 uA, 0.11 V of saturation above the folding node
xm8 out ib fold2 vss sg13_hv_nmos w=2.4u l=1u as=0.816p ad=0.816p ps=5.48u pd=5.48u

* output mirror
xm9 top top vdd vdd sg13_hv_pmos w=1.4u l=2u as=0.476p ad=0.476p ps=3.48u pd=3.48u      ; gm/ID 10
xm10 ptop top vdd vdd sg13_hv_pmos w=1.4u l=2u as=0.476p ad=0.476p ps=3.48u pd=3.48u
xm11 mirror mirror top vdd sg13_hv_pmos w=4u l=1u as=1.36p ad=1.36p ps=8.68u pd=8.68u   ; gm/ID 19, out reaches 1.7 V at 2.7 V
xm12 out mirror ptop vdd sg13_hv_pmos w=4u l=1u as=1.36p ad=1.36p ps=8.68u pd=8.68u

* wire loads
xwtail tail vss cparasitic c=10f
xwfold1 fold1 vss cparasitic c=5f
xwfold2 fold2 vss cparasitic c=5f
xwrec1 rec1 vss cparasitic c=5f
xwrec2 rec2 vss cparasitic c=5f
xwmirror mirror vss cparasitic c=5f
xwtop top vss cparasitic c=3f
xwpb pb vss cparasitic c=3f
xwib ib vss cparasitic c=3f
.ends conv_ota
