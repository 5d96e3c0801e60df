from pathlib import Path

import pytest

from talus import noise_bench, spice

CASES = Path(__file__).parent / "cases"
CIRCUITS = Path(__file__).parent.parent / "circuits"


def circuit(*files):
    texts = [path.read_text() for path in (*files, *spice.LOADS)]
    return spice.Netlist("\n".join(texts), noise_bench.FILTER)


def probed(netlist, unit_farads, unit_ohms):
    """The values that ngspice would print: numbers as written, every kit device at the unit's value."""
    caps = []
    for capacitor in netlist.capacitors():
        value = unit_farads if capacitor.value.startswith("@") else float(capacitor.value)
        caps.append((capacitor, value, unit_ohms if capacitor.series else None))
    return {"caps": caps}


def test_flat_netlist_is_read_by_net():
    netlist = circuit(CASES / "flat_filter_core.spice")
    names = noise_bench.Names(netlist)
    assert names.flat
    assert names.nodes["c1t"] == "xfc.xsc_c1t"
    assert names.nodes["hold"] == "xnext.hold"

    groups = noise_bench.capacitor_groups(probed(netlist, 5e-12, 0.055), names)
    # 12 fF and 3.5 fF to ground, written in both orders
    assert groups[("bare", "0", "c1t")][0] == pytest.approx(15.5e-15, rel=1e-12)
    assert groups[("bare", "c1b", "c1t")][0] == pytest.approx(0.8e-15, rel=1e-12)
    # a wire load to a net that the inspection does not hold counts to ground
    assert groups[("bare", "0", "vg")][0] == pytest.approx(2e-15, rel=1e-12)
    assert groups[("bare", "0", "c2b")][0] == pytest.approx(0.2e-12, rel=1e-12)
    # two MIM units in parallel, each with its series resistor
    farads, siemens = groups[("mim", "c1t", "c1b")]
    assert farads == pytest.approx(10e-12, rel=1e-12)
    assert siemens == pytest.approx(2 / 0.055, rel=1e-12)
    assert groups[("mim", "vg", "out")][0] == pytest.approx(5e-12, rel=1e-12)
    assert groups[("mim", "hold", "0")][0] == pytest.approx(5e-12, rel=1e-12)

    assert netlist.gates("vg") == ["@n.xfc.x3.nsg13_hv_pmos[cgg]"]
    probes = {capacitor.value for capacitor in netlist.capacitors()}
    assert "@c.xfc.x5.c1[capacitance]" in probes and "@c.xnext.xc.c1[capacitance]" in probes


def test_schematic_netlist_keeps_its_hierarchy():
    netlist = circuit(*(CIRCUITS / name for name in ("filter_core.spice", "ota.spice", "sc_network.spice")))
    names = noise_bench.Names(netlist)
    assert not names.flat
    assert names.nodes["c2b"] == "xfc.xsc.c2b"
    units = {}
    for capacitor in netlist.capacitors():
        if capacitor.series:
            pair = (names.logical.get(capacitor.plus, "0"), names.logical.get(capacitor.minus, "0"))
            units[pair] = units.get(pair, 0) + 1
    assert units == {("c1t", "c1b"): 4, ("c2t", "c2b"): 4, ("vg", "out"): 20, ("hold", "0"): 1}
    assert netlist.gates("vg") == ["@n.xfc.xota.xm2.nsg13_hv_pmos[cgg]"]


def test_missing_net_fails():
    netlist = circuit(CASES / "flat_filter_core_no_c2.spice")
    with pytest.raises(RuntimeError, match="xfc.xsc_c2t"):
        noise_bench.Names(netlist)


def test_missing_core_fails():
    netlist = spice.Netlist("\n".join(path.read_text() for path in spice.LOADS), noise_bench.FILTER)
    with pytest.raises(RuntimeError, match="filter_core"):
        noise_bench.Names(netlist)


def test_numbers():
    assert spice.number("57.68u") == pytest.approx(57.68e-6)
    assert spice.number("1meg") == pytest.approx(1e6)
    assert spice.number("2e-15F") == pytest.approx(2e-15)
    assert spice.number("0.8f") == pytest.approx(0.8e-15)
    with pytest.raises(ValueError):
        spice.number("u57")
