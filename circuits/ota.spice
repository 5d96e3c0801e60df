.subckt ota vdd vss en inp inn out ibias
* bias input
xmb1 ibias ibias vss vss sg13_hv_nmos w=4.7u l=4u as=1.598p ad=1.598p ps=10.08u pd=10.08u    ; gm/ID 10 at 1.5 uA
xmna lega ibias vss vss sg13_hv_nmos w=1.57u l=4u as=0.5338p ad=0.5338p ps=3.82u pd=3.82u    ; 0.5 uA, a third of the input
xmnac pc nc lega vss sg13_hv_nmos w=1.6u l=1u as=0.544p ad=0.544p ps=3.88u pd=3.88u

* pmos bias and cascode bias
xmpb pb pb vdd vdd sg13_hv_pmos w=3.9u l=2u as=1.326p ad=1.326p ps=8.48u pd=8.48u    ; gm/ID 12 at 0.5 uA, reference for every pmos source
xmpc pc pc pb vdd sg13_hv_pmos w=3u l=1u as=1.02p ad=1.02p ps=6.68u pd=6.68u    ; same density as the cascodes

* nmos cascode bias
xmpl legc pb vdd vdd sg13_hv_pmos w=3.9u l=2u as=1.326p ad=1.326p ps=8.48u pd=8.48u
xmplc nc pc legc vdd sg13_hv_pmos w=3u l=1u as=1.02p ad=1.02p ps=6.68u pd=6.68u
xmnc nc nc vss vss sg13_hv_nmos w=0.4u l=10u as=0.136p ad=0.136p ps=1.48u pd=1.48u    ; strong inversion, sets the folding nodes near 0.4 V

* tail
xmt ptail pb vdd vdd sg13_hv_pmos w=113.1u l=2u as=38.45p ad=38.45p ps=226.9u pd=226.9u    ; 29 x xmpb for 14.5 uA
xmtc tail pc ptail vdd sg13_hv_pmos w=87u l=1u as=29.58p ad=29.58p ps=174.7u pd=174.7u

* input pair
xm1 fold1 inp tail tail sg13_hv_pmos w=640u l=1u ng=16 as=133.6p ad=121.6p ps=726.7u pd=646.1u    ; gm/ID 23 in weak inversion, 1/f below the filter's kT/C
xm2 fold2 inn tail tail sg13_hv_pmos w=640u l=1u ng=16 as=133.6p ad=121.6p ps=726.7u pd=646.1u

* folding mirror
xm3 fold1 mirror vss vss sg13_hv_nmos w=6.9u l=4u as=2.346p ad=2.346p ps=14.48u pd=14.48u    ; gm/ID 6 at 7.7 uA, low noise gm
xm4 fold2 mirror vss vss sg13_hv_nmos w=6.9u l=4u as=2.346p ad=2.346p ps=14.48u pd=14.48u
xm5 mirror nc fold1 vss sg13_hv_nmos w=3.8u l=1u as=1.292p ad=1.292p ps=8.28u pd=8.28u    ; gm/ID 18, weak inversion for headroom at out
xm6 out nc fold2 vss sg13_hv_nmos w=3.8u l=1u as=1.292p ad=1.292p ps=8.28u pd=8.28u

* top sources
xm7 ptop1 pb vdd vdd sg13_hv_pmos w=7.8u l=2u as=2.652p ad=2.652p ps=16.28u pd=16.28u    ; 1 uA output branch
xm8 ptop2 pb vdd vdd sg13_hv_pmos w=7.8u l=2u as=2.652p ad=2.652p ps=16.28u pd=16.28u
xm9 mirror pc ptop1 vdd sg13_hv_pmos w=6u l=1u as=2.04p ad=2.04p ps=12.68u pd=12.68u
xm10 out pc ptop2 vdd sg13_hv_pmos w=6u l=1u as=2.04p ad=2.04p ps=12.68u pd=12.68u

* power down
xmpi enb en vdd vdd sg13_hv_pmos w=1u l=0.45u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xmni enb en vss vss sg13_hv_nmos w=1u l=0.45u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xmoffpb pb en vdd vdd sg13_hv_pmos w=1u l=0.45u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xmoffpc pc en vdd vdd sg13_hv_pmos w=1u l=0.45u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xmoffnb ibias enb vss vss sg13_hv_nmos w=1u l=0.45u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xmoffnc nc enb vss vss sg13_hv_nmos w=1u l=0.45u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xmoffmr mirror enb vss vss sg13_hv_nmos w=1u l=0.45u as=0.34p ad=0.34p ps=2.68u pd=2.68u
.ends ota
