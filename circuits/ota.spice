.subckt ota vdd vss en inp inn out ibias
* bias input
xmb1 ibias ibias vss vss sg13_hv_nmos w=9.4u l=8u as=3.196p ad=3.196p ps=19.48u pd=19.48u    ; gm/ID 10 at 1.5 uA
xmna pc ibias vss vss sg13_hv_nmos w=2u l=8u as=0.68p ad=0.68p ps=4.68u pd=4.68u    ; 0.3 uA, no cascode so that pc keeps 0.25 V of margin at 2.7 V

* pmos bias
xmpb pb pb vdd vdd sg13_hv_pmos w=1.2u l=8u as=0.408p ad=0.408p ps=3.08u pd=3.08u    ; gm/ID 5, keeps the output branch noise low
xmpc pc pc pb vdd sg13_hv_pmos w=1.1u l=1u as=0.374p ad=0.374p ps=2.88u pd=2.88u    ; density of xm9 and xm10

* nmos cascode bias
xmpl legc pb vdd vdd sg13_hv_pmos w=1.2u l=8u as=0.408p ad=0.408p ps=3.08u pd=3.08u
xmplc nc pc legc vdd sg13_hv_pmos w=1.1u l=1u as=0.374p ad=0.374p ps=2.88u pd=2.88u
xmnc nc nc vss vss sg13_hv_nmos w=0.3u l=20u as=0.102p ad=0.102p ps=1.28u pd=1.28u    ; strong inversion, folding nodes near 0.5 V

* tail
xmt tail pb vdd vdd sg13_hv_pmos w=66u l=8u as=22.44p ad=22.44p ps=132.7u pd=132.7u    ; 15 uA, left without a cascode for headroom at 2.7 V

* input pair
xm1 fold1 inp tail tail sg13_hv_pmos w=640u l=1u ng=32 as=127.6p ad=121.6p ps=692.8u pd=652.2u    ; gm/ID 23, weak inversion on the ptat bias, 1/f below kT/C
xm2 fold2 inn tail tail sg13_hv_pmos w=640u l=1u ng=32 as=127.6p ad=121.6p ps=692.8u pd=652.2u

* folding mirror
xm3 fold1 mirror vss vss sg13_hv_nmos w=8.6u l=8u as=2.924p ad=2.924p ps=17.88u pd=17.88u    ; gm/ID 5, the lowest the headroom under out allows
xm4 fold2 mirror vss vss sg13_hv_nmos w=8.6u l=8u as=2.924p ad=2.924p ps=17.88u pd=17.88u
xm5 mirror nc fold1 vss sg13_hv_nmos w=3.8u l=1u as=1.292p ad=1.292p ps=8.28u pd=8.28u    ; gm/ID 18
xm6 out nc fold2 vss sg13_hv_nmos w=3.8u l=1u as=1.292p ad=1.292p ps=8.28u pd=8.28u

* output branch sources
xm7 ptop1 pb vdd vdd sg13_hv_pmos w=4u l=8u as=1.36p ad=1.36p ps=8.68u pd=8.68u    ; 1 uA
xm8 ptop2 pb vdd vdd sg13_hv_pmos w=4u l=8u as=1.36p ad=1.36p ps=8.68u pd=8.68u
xm9 mirror pc ptop1 vdd sg13_hv_pmos w=3.7u l=1u as=1.258p ad=1.258p ps=8.08u pd=8.08u
xm10 out pc ptop2 vdd sg13_hv_pmos w=3.7u l=1u as=1.258p ad=1.258p ps=8.08u pd=8.08u

* power down
xmpi enb en vdd vdd sg13_hv_pmos w=1u l=0.45u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xmni enb en vss vss sg13_hv_nmos w=1u l=0.45u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xmoffpb pb en vdd vdd sg13_hv_pmos w=1u l=0.45u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xmoffpc pc en vdd vdd sg13_hv_pmos w=1u l=0.45u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xmoffnb ibias enb vss vss sg13_hv_nmos w=1u l=0.45u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xmoffnc nc enb vss vss sg13_hv_nmos w=1u l=0.45u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xmoffmr mirror enb vss vss sg13_hv_nmos w=1u l=0.45u as=0.34p ad=0.34p ps=2.68u pd=2.68u
.ends ota
