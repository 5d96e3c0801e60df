import json
import math
from pathlib import Path

import pytest

from talus import bode, model, noise_bench

CASES = Path(__file__).parent / "cases"
TEMP_K = 343.15
KT = bode.BOLTZMANN * TEMP_K


def held_capacitor(theta):
    """1 pF, joined by a fast switch to another 1 pF that a slow VBE branch at theta times kT holds."""
    net = bode.Network()
    net.capacitor("c1", "a", "0", 1e-12)
    net.capacitor("c2", "b", "0", 1e-12)
    net.conductance("s3", "a", "b", 1e-3)
    net.conductance("vbe1_branch", "b", "0", 1e-6, theta)
    net.phase("p1", ["s3", "vbe1_branch"])
    return net


@pytest.mark.parametrize("theta", [1.0, 2.0])
def test_switch_and_branch_share_kt_over_c(theta):
    # the switch takes kT(1/C - 1/2C), and the branch the kT/2C that is left, at its own temperature
    groups = noise_bench.budget(held_capacitor(theta).terms("c1", "p1", TEMP_K))
    assert groups["switch"] == pytest.approx(KT / 2e-12, rel=1e-12)
    assert groups["vbe"] == pytest.approx(theta * KT / 2e-12, rel=1e-12)
    assert groups["ota"] == groups["vcm"] == groups["mim"] == groups["load"] == 0.0
    assert set(groups) == {"vbe", "ota", "vcm", "switch", "mim", "load"}


def test_every_term_of_the_inspection_has_a_group():
    net, temp_k = model.noise_network(json.loads((CASES / "model_figures_tt.json").read_text())["noise"])
    for phase, caps in {"p1": ("c1", "c2", "csample"), "p2": ("c1", "c2")}.items():
        for cap in caps:
            groups = noise_bench.budget(net.terms(cap, phase, temp_k))
            assert sum(groups.values()) == pytest.approx(net.variance(cap, phase, temp_k), rel=1e-12)
            assert max(groups.values()) > 0


@pytest.mark.parametrize("terms", [{"s3": 1e-12, "s9": 1e-12}, {"s3": math.nan}, {"s3": -1e-12},
                                   {"ota_p1": math.inf}])
def test_unknown_or_garbled_term_fails(terms):
    with pytest.raises(ValueError):
        noise_bench.budget(terms)


@pytest.mark.parametrize("ratio", [1 - 9e-6, 1.0009, 0.9991])
def test_core_at_equilibrium_passes(ratio):
    noise_bench.check_core(0.0636, ratio, "vbe1")


@pytest.mark.parametrize("dvbe, ratio", [(0.0636, 1.0011), (0.0636, 0.9989), (0.0636, 2.0), (0.0636, 0.5),
                                         (0.0636, math.nan), (0.02, 1.0), (math.nan, 1.0)])
def test_core_off_equilibrium_or_dead_fails(dvbe, ratio):
    with pytest.raises(RuntimeError):
        noise_bench.check_core(dvbe, ratio, "vbe2")


def transfer_network(extra):
    net = bode.Network()
    net.capacitor("c1", "c1_plate", "c1b", 20e-12)
    net.capacitor("c2", "c2_plate", "c2b", 22e-12)
    net.capacitor("c", "c_plate", "out", 100e-12)
    for (a, b), farads in extra.items():
        net.capacitor(f"{a}-{b}", a, b, farads)
    return net


def test_transfer_capacitances_take_the_moving_plates_wiring():
    net = transfer_network({
        ("c1b", "c1t"): 28e-15, ("c1b", "c2t"): 5e-15, ("c1b", "vg"): 2e-15,
        ("c1t", "c2b"): 11e-15, ("c2b", "c2t"): 29e-15,
        # no charge moves through these: both plates fixed, or neither on the summing side
        ("c1b", "0"): 100e-15, ("c1t", "c2t"): 3e-15, ("c1b", "c2b"): 7e-15, ("out", "vg"): 9e-15,
    })
    found = noise_bench.transfer_capacitances(net)
    assert found["c1"] == (pytest.approx(20e-12 + 35e-15, rel=1e-12), pytest.approx(35e-15, rel=1e-12))
    assert found["c2"] == (pytest.approx(22e-12 + 40e-15, rel=1e-12), pytest.approx(40e-15, rel=1e-12))


def test_transfer_capacitances_without_wiring_are_the_mim_groups():
    found = noise_bench.transfer_capacitances(transfer_network({}))
    assert found == {"c1": (20e-12, 0.0), "c2": (22e-12, 0.0)}


def test_transfer_capacitances_need_both_groups():
    net = bode.Network()
    net.capacitor("c1", "c1_plate", "c1b", 20e-12)
    with pytest.raises(KeyError):
        noise_bench.transfer_capacitances(net)
