.subckt output_load out vdd
* pmos inversion capacitors to vdd, because an nmos gate at 0.85 V is barely inverted at slow_cold
xcl1 vdd out vdd vdd sg13_hv_pmos w=100u l=20u as=34p ad=34p ps=200.68u pd=200.68u    ; 8.9 pF at 4.4 fF/um2
xcl2 vdd out vdd vdd sg13_hv_pmos w=100u l=20u as=34p ad=34p ps=200.68u pd=200.68u
xcl3 vdd out vdd vdd sg13_hv_pmos w=100u l=20u as=34p ad=34p ps=200.68u pd=200.68u
xcl4 vdd out vdd vdd sg13_hv_pmos w=100u l=20u as=34p ad=34p ps=200.68u pd=200.68u
xcl5 vdd out vdd vdd sg13_hv_pmos w=100u l=20u as=34p ad=34p ps=200.68u pd=200.68u
xcl6 vdd out vdd vdd sg13_hv_pmos w=100u l=20u as=34p ad=34p ps=200.68u pd=200.68u
xcl7 vdd out vdd vdd sg13_hv_pmos w=100u l=20u as=34p ad=34p ps=200.68u pd=200.68u
xcl8 vdd out vdd vdd sg13_hv_pmos w=100u l=20u as=34p ad=34p ps=200.68u pd=200.68u
xcl9 vdd out vdd vdd sg13_hv_pmos w=100u l=20u as=34p ad=34p ps=200.68u pd=200.68u
.ends output_load
