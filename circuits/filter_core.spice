.subckt filter_core vdd vss en vbe1 vbe2 vcm ibias p1 p1e p2 p2e rst out outfb vg
xota vdd vss en vcm vg out ibias ota
xsc vbe1 vbe2 vcm vg outfb p1 p1e p2 p2e rst vss sc_network

* wire loads between the amplifier and the array
xpvg vg vss cparasitic c=20f
xpvcm vcm vss cparasitic c=20f
xpout out vss cparasitic c=20f
xpoutfb outfb vss cparasitic c=20f
.ends filter_core
