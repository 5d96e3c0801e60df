import copy
import json
import math
from pathlib import Path

import numpy as np
import pytest

from talus import bode, conversion, model

CASES = Path(__file__).parent / "cases"
KT = conversion.BOLTZMANN * 300.0
TEMPS = np.array(conversion.TEMPS_C)


def case():
    return json.loads((CASES / "model_figures_tt.json").read_text())


def eq20_error(net, alpha, c, c_load, gamma):
    """Inspection of Fig. 5 against the closed form, as a fraction."""
    inspected, _ = model.sampled_noise(net, alpha, c, 300.0)
    return inspected / model.sampled_noise_closed_form(alpha, c, c_load, gamma, 300.0) - 1.0


def paper_example(gamma):
    # alpha = 0.1, C = 5 pF, Gm/Gon = 0.1 and C_L = C
    return model.fig5_network(0.1, 5e-12, 5e-12, gamma, gm=1e-4, gon=1e-3)


@pytest.mark.parametrize("alpha", [0.1, 0.2])
def test_residue_eq19(alpha):
    pole = 1.0 / (1.0 + alpha)
    impulse = [pole ** (k + 1) for k in range(3000)]
    assert bode.residue(alpha) == pytest.approx(1.0 / (alpha * (2.0 + alpha)), rel=1e-12)
    assert bode.residue(alpha) == pytest.approx(sum(h * h for h in impulse), rel=1e-9)


@pytest.mark.parametrize("gamma", [1.0, 2.0])
def test_eq20_by_inspection_of_fig5(gamma):
    net = paper_example(gamma)
    assert abs(eq20_error(net, 0.1, 5e-12, 5e-12, gamma)) < 0.01

    # Eq. 20 as printed takes the residue as 1/(2 alpha)
    x = (0.1 * gamma + 1.0) / (0.1 + 1.2)
    printed = 1.5 * KT / 5e-12 + 0.5 * KT / 5e-12 * x
    closed = model.sampled_noise_closed_form(0.1, 5e-12, 5e-12, gamma, 300.0)
    assert closed == pytest.approx(printed * 2.0 / 2.1, rel=1e-12)


def test_fig5_with_a_switch_in_the_wrong_phase_fails_eq20():
    net = copy.deepcopy(paper_example(2.0))
    # deliberate test bug: s4 (C1 top plate to VG) closes in P1 instead of P2
    net.phases["p1"] = net.phases["p1"] + ("s4",)
    net.phases["p2"] = tuple(name for name in net.phases["p2"] if name != "s4")
    assert abs(eq20_error(net, 0.1, 5e-12, 5e-12, 2.0)) > 0.01


def test_fig5_with_a_capacitance_missing_fails_eq20():
    net = copy.deepcopy(paper_example(2.0))
    # deliberate test bug: the load capacitance on OUT is left out
    del net.capacitors["c_load"]
    assert abs(eq20_error(net, 0.1, 5e-12, 5e-12, 2.0)) > 0.01


def test_common_source_example():
    # V_EB1 = V_EB2 = 0.5 V, 300 K, dc to 1 MHz, C_L neglected
    low = model.common_source_noise(1e-6, 0.5, 0.5, 300.0, 1e6)
    high = model.common_source_noise(1e-3, 0.5, 0.5, 300.0, 1e6)
    assert 74e-6 <= low < 75e-6
    assert 2.3e-6 <= high < 2.4e-6
    assert low / high == pytest.approx(math.sqrt(1000.0), rel=1e-12)

    # over every frequency C_L sets the noise: gamma·kT/C_L with gamma = (2/3)(1 + gm1/gm2)
    wide = model.common_source_noise(1e-6, 0.5, 0.5, 300.0, 1e15, c_load=1e-12)
    assert wide ** 2 == pytest.approx(4.0 / 3.0 * KT / 1e-12, rel=1e-6)


def test_delta_vbe_hand_value():
    # 8 units, NF 1.018, 300 K, 2.95 uA, RE 28.5 ohm: NF·VT·ln 8 + (7/8)·I·RE
    terms = model.delta_vbe_terms(300.0, 1.018, 28.5, 1.0, 2.95e-6, 1.0, 500.0, 500.0)
    assert terms["re"] == pytest.approx(73.566e-6, rel=1e-4)
    assert terms["re"] / conversion.SLOPE_V_PER_K == pytest.approx(0.41, abs=0.005)
    assert sum(terms.values()) == pytest.approx(54.7254e-3 + 73.566e-6, rel=1e-5)
    assert terms["beta"] == terms["branch_ratio"] == terms["unit_ratio"] == 0.0

    # the 6 uA core: 5.9 uA and RE 31 ohm give about 160 uV, not the 74 uV of the 3 uA core
    terms = model.delta_vbe_terms(300.0, 1.018, 31.0, 1.0, 5.9e-6, 1.0, 500.0, 500.0)
    assert terms["re"] == pytest.approx(0.875 * 5.9e-6 * 31.0, rel=1e-12)
    assert 159e-6 < terms["re"] < 161e-6


def test_delta_vbe_signs():
    vt = conversion.BOLTZMANN * 300.0 / conversion.CHARGE
    # more current in Q2, a larger Q2 array and a weaker Q2 each move dVBE their own way
    more_q2 = model.delta_vbe_terms(300.0, 1.0, 0.0, 1.0, 3e-6, 1.01, 500.0, 500.0)
    assert more_q2["branch_ratio"] == pytest.approx(-vt * math.log(1.01), rel=1e-12)
    assert more_q2["re"] == 0.0
    larger_array = model.delta_vbe_terms(300.0, 1.0, 0.0, 1.02, 3e-6, 1.0, 500.0, 500.0)
    assert larger_array["unit_ratio"] == pytest.approx(vt * math.log(1.02), rel=1e-12)
    weaker_q2 = model.delta_vbe_terms(300.0, 1.0, 0.0, 1.0, 3e-6, 1.0, 800.0, 400.0)
    assert weaker_q2["beta"] == pytest.approx(vt * math.log((800 / 801) / (400 / 401)), rel=1e-12)
    assert weaker_q2["beta"] > 0


def test_filter_output_hand_value():
    # 50 mV with 0.1 mV offset, 2 fC on 20 pF and a gain of 80 dB: (50 + 0.2 + 0.1 mV)/(1 + 2/A0)
    terms = model.filter_output_terms(50e-3, 20e-12, 20e-12, 100e-12, 1e4, 100e-6, 2e-15)
    assert terms["offset"] == pytest.approx(200e-6, rel=1e-12)
    assert terms["charge"] == pytest.approx(100e-6, rel=1e-12)
    assert 50e-3 + sum(terms.values()) == pytest.approx(50.3e-3 / 1.0002, rel=1e-12)

    # C1/C2 = 0.8, and the integrating capacitor does not move the settled value
    unequal = model.filter_output_terms(50e-3, 20e-12, 25e-12, 100e-12, 1e4, 0.0, 0.0)
    smaller_c = model.filter_output_terms(50e-3, 20e-12, 25e-12, 40e-12, 1e4, 0.0, 0.0)
    assert 50e-3 + sum(unequal.values()) == pytest.approx(40e-3 / (1 + 1.8e-4), rel=1e-12)
    assert sum(smaller_c.values()) == pytest.approx(sum(unequal.values()), rel=1e-12)


def test_trim_of_gain_and_offset_is_zero():
    assert np.allclose(model.trimmed_errors_c(TEMPS, 2.0 + 1.03 * TEMPS), 0.0, atol=1e-12)


@pytest.mark.parametrize("bow", [0.4, -0.4])
def test_trim_leaves_a_parabola(bow):
    parabola = bow * TEMPS * (70.0 - TEMPS) / 35.0 ** 2
    errors = model.trimmed_errors_c(TEMPS, 3.0 + 1.02 * (TEMPS + parabola))
    assert errors == pytest.approx([0.0, 0.75 * bow, bow, 0.75 * bow, 0.0], abs=1e-12)


def test_case_matches_the_noise_bench():
    result = model.evaluate(case())
    # printed by the noise bench for the same figures: noise_uv_est, sampled_uv_est, direct_uv_est, noise_c_rms
    assert result["noise_uv"] == pytest.approx(15.6208, rel=1e-5)
    assert result["noise_terms"]["sampled"] == pytest.approx(8.95626, rel=1e-5)
    assert result["noise_terms"]["direct"] == pytest.approx(12.7982, rel=1e-5)
    assert result["noise_c"] == pytest.approx(0.0871731, rel=1e-5)


def test_case_terms_add_up_and_trim_at_the_ends():
    result = model.evaluate(case())
    added = np.sum([values for values in result["terms"].values()], axis=0)
    assert np.allclose(added, result["output_v"], rtol=0, atol=1e-12)
    assert result["trimmed_error_c"][0] == pytest.approx(0.0, abs=1e-9)
    assert result["trimmed_error_c"][-1] == pytest.approx(0.0, abs=1e-9)
    readings = conversion.nominal_reading_c(np.array(result["output_v"]))
    assert np.allclose(readings, result["reading_c"])
    assert result["raw_error_c"] == pytest.approx(np.max(np.abs(readings - TEMPS)))


@pytest.mark.parametrize("step", [0.002, -0.002])
def test_largest_error_either_sign(step):
    figures = case()
    figures["nf"][2] += step
    result = model.evaluate(figures)
    assert result["trim_error_c"] == pytest.approx(abs(result["trimmed_error_c"][2]), rel=1e-12)
    assert abs(result["trimmed_error_c"][2]) > 0.3


@pytest.mark.parametrize("change", [
    lambda f: f.pop("a0"),
    lambda f: f.pop("noise"),
    lambda f: f["noise"].pop("gamma"),
    lambda f: f["noise"]["phases"]["p2"]["g_s"].pop("s4"),
    lambda f: f.__setitem__("vos_v", [0.0, "x", 0.0, 0.0, 0.0]),
    lambda f: f.__setitem__("charge_c", [0.0, float("nan"), 0.0, 0.0, 0.0]),
    lambda f: f.__setitem__("a0", [1e4, 1e4, 1e4, 1e4]),
    lambda f: f.__setitem__("c2_f", float("inf")),
    lambda f: f.__setitem__("beta_q1", "870"),
    lambda f: f["noise"].__setitem__("gm_s", None),
    lambda f: f["noise"]["sources"]["vbe1"]["thetas"].__setitem__(3, float("nan")),
    lambda f: f["noise"].__setitem__("capacitors", [c for c in f["noise"]["capacitors"] if c[:2] != ["c2t", "c2b"]]),
])
def test_missing_or_garbled_figure_fails(change):
    figures = case()
    change(figures)
    with pytest.raises(ValueError):
        model.evaluate(figures)


@pytest.mark.parametrize("nf", [0.995, 1.051])
def test_emission_coefficient_out_of_range_fails(nf):
    figures = case()
    figures["nf"][1] = nf
    with pytest.raises(ValueError, match="nf"):
        model.evaluate(figures)
