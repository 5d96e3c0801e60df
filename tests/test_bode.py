import math

import pytest

from talus import bode

KT = bode.BOLTZMANN * 300.0


def first_order_lowpass(alpha, c, c_load, gamma, theta_source=1.0):
    """Fig. 5 with ideal sources, phase 2 OTA feedback factor from Eq. 14."""
    h_transfer = (1 + alpha) / (1 + 2 * alpha)
    net = bode.Network()
    net.capacitor("c1", "c1b", "c1t", alpha * c)
    net.capacitor("c2", "c2t", "c2b", alpha * c)
    net.capacitor("c", "vg", "out", c)
    net.capacitor("cl", "out", "0", c_load)
    for name, a, b in [("s1", "c1b", "0"), ("s3", "c1t", "0"), ("s5", "c2t", "0"), ("s7", "c2b", "0"),
                       ("s4", "c1t", "vg"), ("s6", "c2t", "vg"), ("s8", "c2b", "out")]:
        net.conductance(name, a, b)
    net.conductance("s2", "c1b", "0", theta_source)
    net.conductance("ota_hold", "out", "0", gamma)
    net.conductance("ota_transfer", "out", "0", gamma / h_transfer)
    net.phase("p1", ["s1", "s3", "s5", "s7", "ota_hold"])
    net.phase("p2", ["s2", "s4", "s6", "s8", "ota_transfer"])
    return net


def eq15a(alpha, c, c_load, gamma):
    return KT / (alpha * c) * (1 + alpha) * (c_load + alpha * gamma * c) / (
        alpha ** 2 * c + c_load + alpha * (c + 2 * c_load))


def test_phase1_is_kt_over_c():
    net = first_order_lowpass(0.2, 100e-12, 80e-12, 2.0)
    assert net.variance("c1", "p1", 300.0) == pytest.approx(KT / 20e-12, rel=1e-9)
    assert net.variance("c2", "p1", 300.0) == pytest.approx(KT / 20e-12, rel=1e-9)


@pytest.mark.parametrize("alpha, c_load, gamma", [(0.2, 80e-12, 2.0), (0.1, 5e-12, 1.0), (0.3, 20e-12, 3.0)])
def test_phase2_c1_matches_eq15a(alpha, c_load, gamma):
    net = first_order_lowpass(alpha, 100e-12, c_load, gamma)
    assert net.variance("c1", "p2", 300.0) == pytest.approx(eq15a(alpha, 100e-12, c_load, gamma), rel=1e-9)


def test_gamma_of_one_is_plain_bode():
    # every conductance at T: kT(1/C_inf - 1/C_0) alone
    net = first_order_lowpass(0.2, 100e-12, 80e-12, 1.0)
    net.conductances["ota_transfer"] = bode.Conductance("ota_transfer", "out", "0", 1.0)
    c_inf = 20e-12
    c_zero = (1 + 0.4) * 100e-12
    assert net.variance("c1", "p2", 300.0) == pytest.approx(KT * (1 / c_inf - 1 / c_zero), rel=1e-9)


def test_cold_source_lowers_only_the_phase_it_is_switched_in():
    warm = first_order_lowpass(0.2, 100e-12, 80e-12, 2.0)
    cold = first_order_lowpass(0.2, 100e-12, 80e-12, 2.0, theta_source=0.5)
    assert cold.variance("c1", "p2", 300.0) < 0.9 * warm.variance("c1", "p2", 300.0)
    assert cold.variance("c2", "p2", 300.0) < warm.variance("c2", "p2", 300.0)
    assert cold.variance("c2", "p1", 300.0) == pytest.approx(warm.variance("c2", "p1", 300.0), rel=1e-9)
    assert cold.variance("c1", "p1", 300.0) == pytest.approx(warm.variance("c1", "p1", 300.0), rel=1e-9)


def test_residue_eq19():
    assert bode.residue(0.2) == pytest.approx(1 / 0.44)
    # sum of h_k^2 for h_k = (1/(1+a))^(k+1)
    alpha = 0.2
    pole = 1 / (1 + alpha)
    series = sum(pole ** (2 * (k + 1)) for k in range(2000))
    assert bode.residue(alpha) == pytest.approx(series, rel=1e-9)


def test_sampled_noise_near_eq20_for_small_alpha():
    # Eq. 20 sampled part, 3kT/2C + kT/2C·X, holds for alpha << 1
    alpha, c, c_load, gamma = 0.01, 5e-12, 5e-12, 1.5
    net = first_order_lowpass(alpha, c, c_load, gamma)
    variance, _ = bode.sampled_variance(net, ["c1", "c2"], c, alpha, 300.0)
    x = (alpha * gamma * c + c_load) / (alpha * c + (1 + 2 * alpha) * c_load)
    assert variance == pytest.approx(1.5 * KT / c + 0.5 * KT / c * x, rel=0.03)


def test_sampled_noise_at_design_point():
    # (3 + X)/(2 + alpha)·kT/C within the small error of Eq. 15b
    alpha, c, c_load, gamma = 0.2, 100e-12, 80e-12, 2.0
    net = first_order_lowpass(alpha, c, c_load, gamma)
    variance, terms = bode.sampled_variance(net, ["c1", "c2"], c, alpha, 300.0)
    x = (alpha * gamma * c + c_load) / (alpha * c + (1 + 2 * alpha) * c_load)
    assert variance / (KT / c) == pytest.approx((3 + x) / (2 + alpha), rel=0.03)
    assert set(terms) == {("c1", "p1"), ("c2", "p1"), ("c1", "p2"), ("c2", "p2")}


def test_direct_noise_at_out_in_hold_phase():
    # gamma·kT/(h·C_out) with h = 1 and the OTA driving C_L alone
    net = first_order_lowpass(0.2, 100e-12, 80e-12, 2.0)
    assert net.variance("cl", "p1", 300.0) == pytest.approx(2.0 * KT / 80e-12, rel=1e-6)


def test_swapped_phase_changes_the_answer():
    net = first_order_lowpass(0.2, 100e-12, 80e-12, 2.0)
    assert net.variance("c1", "p2", 300.0) != pytest.approx(net.variance("c1", "p1", 300.0), rel=0.05)


def test_garbled_inputs_fail():
    net = bode.Network()
    with pytest.raises(ValueError):
        net.capacitor("c1", "a", "b", 0.0)
    with pytest.raises(ValueError):
        net.capacitor("c1", "a", "b", float("nan"))
    with pytest.raises(ValueError):
        net.conductance("g", "a", "b", theta=float("nan"))
    with pytest.raises(ValueError):
        net.phase("p1", ["missing"])
    with pytest.raises(KeyError):
        net.variance("c1", "p1", 300.0)
    with pytest.raises(ValueError):
        bode.residue(0.0)


def test_feedback_factor_eq14():
    alpha = 0.2
    net = first_order_lowpass(alpha, 100e-12, 80e-12, 2.0)
    h = bode.feedback_factor(net, "p2", "out", "vg", "ota_transfer")
    assert h == pytest.approx((1 + alpha) / (1 + 2 * alpha), rel=1e-12)
    assert bode.feedback_factor(net, "p1", "out", "vg", "ota_hold") == pytest.approx(1.0)


def test_feedback_factor_with_input_capacitance():
    net = first_order_lowpass(0.2, 100e-12, 80e-12, 2.0)
    net.capacitor("cp", "vg", "0", 2e-12)
    assert bode.feedback_factor(net, "p1", "out", "vg", "ota_hold") == pytest.approx(100 / 102, rel=1e-12)
