ptat core alone, start-up with the phases idle and branch ratio, with the filter core's schematic as load
.include circuits/filter_core.spice
.include circuits/ota.spice
.include circuits/sc_network.spice
.include circuits/phase_gen.spice
.include benches/core_fixture.spice
.end
