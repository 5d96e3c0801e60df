ptat core start-up with the phases idle, and branch ratio
.include benches/core_fixture.spice
.end
