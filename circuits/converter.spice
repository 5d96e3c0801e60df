.subckt converter vdd vss vddd pb pc out vcm vbe1 clk p1 p1e p2 p2e conv rsti clkd bd
* bias from the core's mirror lines
xbias vdd vss pb pc convh ib1 ib2 conv_bias

* input network and integrators
xnet out vcm vbe1 vg1 v1 vg2 v2 p1 p1e p2 p2e b bn convh rstih vdd vss conv_network
xota1 vdd vss vcm vg1 v1 ib1 conv_ota
xota2 vdd vss vcm vg2 v2 ib2 conv_ota

* bit, decided at the fall of p2e
xcmp vdd vss vcm v2 clk p2e rstih b bn comparator

* to the logic
xdnclk vddd vss clk clkd level_down
xdnb vddd vss b bd level_down

* from the logic, held off while vddd is missing
xupconv vdd vddd vss conv convu level_up
xuprst vdd vddd vss rsti rstu level_up
xdet vdd vss vddd pb convu rstu convh rstih vddd_detect

* wire loads between blocks
xwib1 ib1 vss cparasitic c=10f
xwib2 ib2 vss cparasitic c=10f
xwb b vss cparasitic c=15f
xwbn bn vss cparasitic c=15f
xwconvh convh vss cparasitic c=20f
xwrstih rstih vss cparasitic c=20f
xwclkd clkd vss cparasitic c=5f
xwbd bd vss cparasitic c=5f
.ends converter
