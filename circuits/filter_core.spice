.subckt filter_core vdd vss en vbe1 vbe2 vcm ibias p1 p1e p2 p2e rst out outfb vg
xota vdd vss en vcm vg out ibias ota
xsc vbe1 vbe2 vcm vg outfb p1 p1e p2 p2e rst vss sc_network
.ends filter_core
