.subckt output_load out vdd
* pmos inversion capacitor to vdd, because an nmos gate at 0.85 V is barely inverted at slow_cold
xcl vdd out vdd vdd sg13_hv_pmos w=900u l=20u ng=9 as=306p ad=306p ps=1806u pd=1806u    ; 80 pF at 4.4 fF/um2, nine 100 um fingers
.ends output_load
