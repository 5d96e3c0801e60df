* the flat filter_core above without any device on the plates of C2
.subckt filter_core vdd vss en vbe1 vbe2 vcm ibias p1 p1e p2 p2e rst out outfb vg
X0 vbe1 p1 xsc_c1b vss sg13_hv_nmos w=2u l=0.45u
X1 vbe2 p2 xsc_c1b vss sg13_hv_nmos w=2u l=0.45u
X3 xota_tail vg xota_fold2 xota_tail sg13_hv_pmos w=640u l=1u ng=32
X4 xota_tail vcm xota_fold1 xota_tail sg13_hv_pmos w=640u l=1u ng=32
X5 xsc_c1t xsc_c1b cap_cmim w=57.68u l=57.68u
X6 xsc_c1t xsc_c1b cap_cmim w=57.68u l=57.68u
X8 vg outfb cap_cmim w=57.68u l=57.68u
Cw0 vss xsc_c1t 12f
Cw1 xsc_c1t vss 3.5f
Cw2 xsc_c1b xsc_c1t 0.8f
Cw3 vg xota_tail 2e-15
.ends filter_core
