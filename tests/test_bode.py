import math

import numpy as np
import pytest

from talus import bode

KT = bode.BOLTZMANN * 300.0


GON = 1e-3
GM = 1e-4


def first_order_lowpass(alpha, c, c_load, gamma, theta_source=1.0, gon=GON, gm=GM, g_source=None):
    """Fig. 5 with the switches at gon and the OTA at h·gm, phase 2 feedback factor from Eq. 14."""
    h_transfer = (1 + alpha) / (1 + 2 * alpha)
    net = bode.Network()
    net.capacitor("c1", "c1b", "c1t", alpha * c)
    net.capacitor("c2", "c2t", "c2b", alpha * c)
    net.capacitor("c", "vg", "out", c)
    net.capacitor("cl", "out", "0", c_load)
    for name, a, b in [("s1", "c1b", "0"), ("s3", "c1t", "0"), ("s5", "c2t", "0"), ("s7", "c2b", "0"),
                       ("s4", "c1t", "vg"), ("s6", "c2t", "vg"), ("s8", "c2b", "out")]:
        net.conductance(name, a, b, gon)
    net.conductance("s2", "c1b", "0", g_source or gon, theta_source)
    net.conductance("ota_hold", "out", "0", gm, gamma)
    net.conductance("ota_transfer", "out", "0", h_transfer * gm, gamma / h_transfer)
    net.phase("p1", ["s1", "s3", "s5", "s7", "ota_hold"])
    net.phase("p2", ["s2", "s4", "s6", "s8", "ota_transfer"])
    return net


def exact_variance(net, capacitor, phase, temp_k, floor=1e-14):
    """Variance across a capacitor of the network as a linear RC circuit, from its Lyapunov equation.

    Every node gets a small capacitance to ground so that the capacitance matrix can be inverted."""
    ends = [(item.node_a, item.node_b) for item in (net.conductances[name] for name in net.phases[phase])]
    nodes = sorted(({n for a, b, _ in net.capacitors.values() for n in (a, b)} | {n for pair in ends for n in pair}) - {"0"})
    index = {node: k for k, node in enumerate(nodes)}
    size = len(nodes)

    def incidence(a, b):
        vector = np.zeros(size)
        if a != "0":
            vector[index[a]] += 1.0
        if b != "0":
            vector[index[b]] -= 1.0
        return vector

    cap = floor * np.eye(size)
    for a, b, value in net.capacitors.values():
        vector = incidence(a, b)
        cap += value * np.outer(vector, vector)
    conductance = np.zeros((size, size))
    spectrum = np.zeros((size, size))
    for name in net.phases[phase]:
        item = net.conductances[name]
        vector = incidence(item.node_a, item.node_b)
        conductance += item.siemens * np.outer(vector, vector)
        theta = item.theta + sum(s.theta for s in net.sources.values() if s.conductance == name)
        spectrum += 2 * bode.BOLTZMANN * temp_k * theta * item.siemens * np.outer(vector, vector)
    # modes of the symmetric form; a virtual ground held only by capacitors keeps its charge, an undriven mode
    lower = np.linalg.cholesky(cap)
    back = np.linalg.inv(lower)
    rates, modes = np.linalg.eigh(back @ conductance @ back.T)
    driven = modes.T @ back @ spectrum @ back.T @ modes
    sums = rates[:, None] + rates[None, :]
    held = sums > 1e-12 * rates.max()
    if np.any(np.abs(driven[~held]) > 1e-12 * np.abs(driven).max()):
        raise ValueError("a mode without loss is driven")
    modal = np.where(held, driven / np.where(held, sums, 1.0), 0.0)
    covariance = back.T @ modes @ modal @ modes.T @ back
    a, b, _ = net.capacitors[capacitor]
    vector = incidence(a, b)
    return float(vector @ covariance @ vector)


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
    net.conductances["ota_transfer"] = bode.Conductance("ota_transfer", "out", "0", GM, 1.0)
    c_inf = 20e-12
    c_zero = (1 + 0.4) * 100e-12
    assert net.variance("c1", "p2", 300.0) == pytest.approx(KT * (1 / c_inf - 1 / c_zero), rel=1e-9)


def test_cold_source_lowers_only_the_phase_it_is_switched_in():
    # the source branch is ten times the switch resistance, as the core's node is, so it is the slower one in series
    warm = first_order_lowpass(0.2, 100e-12, 80e-12, 2.0, g_source=GON / 10)
    cold = first_order_lowpass(0.2, 100e-12, 80e-12, 2.0, theta_source=0.5, g_source=GON / 10)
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
        net.conductance("g", "a", "b", 1e-3, theta=float("nan"))
    with pytest.raises(ValueError):
        net.conductance("g", "a", "b", 0.0)
    with pytest.raises(ValueError):
        net.phase("p1", ["missing"])
    with pytest.raises(ValueError):
        net.source("s", "missing", 1.0)
    with pytest.raises(KeyError):
        net.variance("c1", "p1", 300.0)
    with pytest.raises(ValueError):
        bode.residue(0.0)


def two_branches(g_plate, g_top, theta_plate, theta_top):
    """C between a plate and a top node; the plate goes to ground through one conductance, the top through another."""
    net = bode.Network()
    net.capacitor("cx", "plate", "top", 20e-12)
    net.capacitor("cp", "top", "0", 80e-12)
    net.conductance("plate", "plate", "0", g_plate, theta_plate)
    net.conductance("top", "top", "0", g_top, theta_top)
    net.phase("p", ["plate", "top"])
    return net


@pytest.mark.parametrize("theta_plate, theta_top", [(0.8, 2.5), (2.5, 0.8)])
def test_faster_branch_is_shorted_for_the_slower_one(theta_plate, theta_top):
    # plate branch fast: theta_plate·kT(1/Cx - 1/(Cx + Cp)) + theta_top·kT/(Cx + Cp)
    fast_plate = two_branches(1e-2, 1e-6, theta_plate, theta_top)
    expected = KT * (theta_plate * (1 / 20e-12 - 1 / 100e-12) + theta_top / 100e-12)
    assert fast_plate.variance("cx", "p", 300.0) == pytest.approx(expected, rel=1e-9)
    assert exact_variance(fast_plate, "cx", "p", 300.0) == pytest.approx(expected, rel=2e-3)

    # top branch fast: the plate follows the top, so only the plate branch charges Cx
    fast_top = two_branches(1e-8, 1e-2, theta_plate, theta_top)
    assert fast_top.variance("cx", "p", 300.0) == pytest.approx(KT * theta_plate / 20e-12, rel=1e-9)
    assert exact_variance(fast_top, "cx", "p", 300.0) == pytest.approx(KT * theta_plate / 20e-12, rel=2e-3)


def test_slow_source_branch_between_switches_and_ota():
    # Fig. 5 phase 2 with the source of C1 slower than the switches and faster than the OTA: the OTA's term
    # is taken with C1's lower plate grounded, kT[theta_b(1/C1 - 1/C'inf) + gamma/h(1/C'inf - 1/C0)]
    alpha, c, c_load, gamma, theta = 0.2, 100e-12, 80e-12, 2.0, 0.8
    net = first_order_lowpass(alpha, c, c_load, gamma, theta_source=theta, gon=1e-2, gm=1e-6, g_source=1e-4)
    h = (1 + alpha) / (1 + 2 * alpha)
    c1 = alpha * c
    c_prime = c1 + (c + c1) * c_load / (c + c1 + c_load)
    c_zero = c1 + c + c1
    expected = KT * (theta * (1 / c1 - 1 / c_prime) + gamma / h * (1 / c_prime - 1 / c_zero))
    assert expected == pytest.approx(eq15a(alpha, c, c_load, gamma) + (theta - 1) * KT * (1 / c1 - 1 / c_prime), rel=1e-9)
    assert net.variance("c1", "p2", 300.0) == pytest.approx(expected, rel=1e-9)
    assert exact_variance(net, "c1", "p2", 300.0) == pytest.approx(expected, rel=0.01)

    # the same source slower than the OTA: the OTA moves both plates alike and leaves nothing on C1
    slow = first_order_lowpass(alpha, c, c_load, gamma, theta_source=theta, gon=1e-2, gm=1e-3, g_source=1e-8)
    assert slow.variance("c1", "p2", 300.0) == pytest.approx(KT * theta * (1 / c1 - 1 / c_zero), rel=1e-9)
    assert exact_variance(slow, "c1", "p2", 300.0) == pytest.approx(KT * theta * (1 / c1 - 1 / c_zero), rel=0.01)
    assert slow.terms("c1", "p2", 300.0)["ota_transfer"] == pytest.approx(0.0, abs=1e-15 * KT / c1)


def test_time_constant_is_taken_with_the_others_shorted():
    net = first_order_lowpass(0.2, 100e-12, 80e-12, 2.0)
    h = (1 + 0.2) / (1 + 0.4)
    # out sees C_L and, through the closed switches, C + C2 in series with C1
    c_out = 80e-12 + 120e-12 * 20e-12 / 140e-12
    assert net.time_constant("ota_transfer", "p2") == pytest.approx(c_out / (h * GM), rel=1e-9)
    # s2 charges C1 in series with C + C2 to the grounded output
    assert net.time_constant("s2", "p2") == pytest.approx(20e-12 * 120e-12 / 140e-12 / GON, rel=1e-9)


def test_parallel_conductances_share_by_value():
    net = bode.Network()
    net.capacitor("cx", "a", "0", 1e-12)
    net.conductance("hot", "a", "0", 3e-3, 2.0)
    net.conductance("cold", "a", "0", 1e-3, 0.0)
    net.phase("p", ["hot", "cold"])
    terms = net.terms("cx", "p", 300.0)
    assert terms["hot"] == pytest.approx(0.75 * 2.0 * KT / 1e-12, rel=1e-9)
    assert terms["cold"] == 0.0


def test_source_takes_the_band_of_its_conductance():
    net = first_order_lowpass(0.2, 100e-12, 80e-12, 2.0)
    net.source("extra", "ota_hold", 0.5)
    terms = net.terms("cl", "p1", 300.0)
    assert terms["extra"] == pytest.approx(0.5 * KT / 80e-12, rel=1e-6)
    assert terms["ota_hold"] == pytest.approx(2.0 * KT / 80e-12, rel=1e-6)
    # the source counts only in the phase of its conductance
    assert "extra" not in net.terms("c1", "p2", 300.0)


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
