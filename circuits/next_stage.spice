.subckt next_stage in vcm p1 p2 vss
* sampler of the following stage, released at the end of p1
xs in p1 hold vss sg13_hv_nmos w=1u l=0.45u as=0.34p ad=0.34p ps=2.68u pd=2.68u
* emptied to vcm in p2, as the converter's alpha*c_u is, so that out gives the same charge every cycle
xe vcm p2 hold vss sg13_hv_nmos w=1u l=0.45u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xc hold vss cap_cmim w=36.4u l=36.4u    ; 2 pF
.ends next_stage
