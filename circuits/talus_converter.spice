.subckt talus_converter vdd vss en clk vcm out vddd conv rsti clkd bd
* bias core
xcore vdd vss en vbe1 vbe2 ibias pb pc ptat_core

* filter core with the loop closed
xfc vdd vss en vbe1 vbe2 vcm ibias p1 p1e p2 p2e rst out out vg filter_core

* phases
xphase vdd vss en clk p1 p1e p2 p2e rst phase_gen

* output load, 80 pF
xload out vdd output_load

* converter, its alpha*c_u the next stage on out
xconv vdd vss vddd pb pc out vcm vbe1 clk p1 p1e p2 p2e conv rsti clkd bd converter

* wire loads between blocks
xwvbe1 vbe1 vss cparasitic c=35f       ; 200 um of metal2 to the switch row, 80 um more to the converter
xwvbe2 vbe2 vss cparasitic c=25f
xwibias ibias vss cparasitic c=20f
xwpb pb vss cparasitic c=15f
xwpc pc vss cparasitic c=15f
xwp1 p1 vss cparasitic c=40f           ; phase lines run the length of the switch row and on to the converter
xwp1e p1e vss cparasitic c=40f
xwp2 p2 vss cparasitic c=40f
xwp2e p2e vss cparasitic c=40f
xwrst rst vss cparasitic c=20f
xwout out vss cparasitic c=40f         ; output to the pad ring
xwvcm vcm vss cparasitic c=40f
xwclk clk vss cparasitic c=40f
xwen en vss cparasitic c=40f
.ends talus_converter
