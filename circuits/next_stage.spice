.subckt next_stage in p1 vss
* sampler of the following stage, released at the end of p1
xs in p1 hold vss sg13_hv_nmos w=1u l=0.45u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xc hold vss cap_cmim w=36.4u l=36.4u    ; 2 pF
.ends next_stage
