import numpy as np
import pytest

from talus import conv_loop

VBE1 = 0.65
LENGTHS = [conv_loop.cycles_of(nsel) for nsel in conv_loop.NSELS]


def test_coefficients_from_the_capacitors():
    assert conv_loop.ALPHA == 6
    assert (conv_loop.A1, conv_loop.C, conv_loop.P) == (0.25, 0.5, 0.5)
    assert conv_loop.ALPHA_UNITS * conv_loop.UNIT_PF == pytest.approx(2.0)


def test_lengths_and_full_scale():
    assert LENGTHS == [32, 64, 128, 256]
    assert conv_loop.MAX_CODE == 32896
    assert conv_loop.MAX_CODE < 2 ** conv_loop.CODE_BITS
    assert conv_loop.code([1] * 256) == conv_loop.MAX_CODE


def test_first_cycles_by_hand():
    # alpha*vout = vbe1: steps of +-0.1625 V on x1
    bits, x1s, ys = conv_loop.trajectory(VBE1 / 6, VBE1, 4)
    assert bits == [0, 1, 1, 0]
    assert x1s == pytest.approx([0.1625, 0.0, -0.1625, 0.0])
    assert ys == pytest.approx([0.1625, 0.08125, -0.08125, 0.0])


def test_cascade_weights_early_bits_most():
    assert conv_loop.code([1, 0, 0, 0]) == 4
    assert conv_loop.code([0, 0, 0, 1]) == 1
    assert conv_loop.code([0, 1, 1, 0]) == 5


@pytest.mark.parametrize("cycles", LENGTHS)
def test_half_scale(cycles):
    vout = conv_loop.vout_for(0.5, VBE1)
    assert conv_loop.mu(vout, VBE1) == pytest.approx(0.5)
    code = conv_loop.code(conv_loop.bitstream(vout, VBE1, cycles))
    assert abs(code - cycles * (cycles + 1) / 4) <= 1.2


@pytest.mark.parametrize("cycles", LENGTHS)
@pytest.mark.parametrize("vbe1", [0.55, 0.75])
def test_code_follows_mu_over_the_range(cycles, vbe1):
    for mu in np.linspace(0.30, 0.60, 31):
        vout = conv_loop.vout_for(float(mu), vbe1)
        code = conv_loop.code(conv_loop.bitstream(vout, vbe1, cycles))
        assert abs(code - mu * cycles * (cycles + 1) / 2) <= 1.5, mu


def test_code_error_is_the_second_integral_left_over():
    # code = mu N(N+1)/2 - s_N / (a1 c (alpha vout + vbe1)), exactly
    vout, cycles = 0.0321, 64
    bits, x1s, ys = conv_loop.trajectory(vout, VBE1, cycles)
    left = ys[-1] - conv_loop.P * x1s[-1]
    step = conv_loop.A1 * conv_loop.C * (conv_loop.ALPHA * vout + VBE1)
    expected = conv_loop.mu(vout, VBE1) * cycles * (cycles + 1) / 2 - left / step
    assert conv_loop.code(bits) == pytest.approx(expected, abs=1e-9)


def test_alpha_sets_the_ratio():
    vout = conv_loop.vout_for(0.3, VBE1)
    single = conv_loop.code(conv_loop.bitstream(vout, VBE1, 256))
    double = conv_loop.code(conv_loop.bitstream(vout, VBE1, 256, alpha=2 * conv_loop.ALPHA))
    assert single == pytest.approx(0.3 * 32896, abs=1.5)
    assert double == pytest.approx(conv_loop.mu(vout, VBE1, alpha=2 * conv_loop.ALPHA) * 32896, abs=1.5)
    assert conv_loop.mu(vout, VBE1, alpha=2 * conv_loop.ALPHA) == pytest.approx(0.6 / 1.3)


def test_zero_input_gives_zero_code():
    for cycles in LENGTHS:
        assert conv_loop.code(conv_loop.bitstream(0.0, VBE1, cycles)) == 0


def test_larger_output_gives_larger_code():
    low = conv_loop.code(conv_loop.bitstream(conv_loop.vout_for(0.40, VBE1), VBE1, 128))
    high = conv_loop.code(conv_loop.bitstream(conv_loop.vout_for(0.41, VBE1), VBE1, 128))
    assert high - low == pytest.approx(0.01 * 128 * 129 / 2, abs=3)


def test_swings_stay_small_over_the_range():
    for mu in np.linspace(0.30, 0.60, 31):
        vout = conv_loop.vout_for(float(mu), VBE1)
        first, second = conv_loop.swings(vout, VBE1, 256)
        assert 0.1 < first < 0.5 and 0.1 < second < 0.5, mu


def test_reversed_comparator_runs_away():
    vout = conv_loop.vout_for(0.5, VBE1)
    first, second = conv_loop.swings(vout, VBE1, 32, c=-conv_loop.C, p=-conv_loop.P)
    assert first > 1.0 and second > 1.0


def test_samples_of_each_cycle():
    vout = conv_loop.vout_for(0.45, VBE1)
    steady = conv_loop.bitstream(vout, VBE1, 64)
    assert conv_loop.bitstream([vout] * 64, np.full(64, VBE1), 64) == steady
    # a step in vout at cycle 33 leaves the first 32 bits alone and moves the code up
    stepped = conv_loop.bitstream([vout] * 32 + [1.5 * vout] * 32, VBE1, 64)
    assert stepped[:32] == steady[:32]
    assert conv_loop.code(stepped) > conv_loop.code(steady)


def test_mu_element_by_element():
    ratios = conv_loop.mu(np.array([0.65, 0.26]) / 6, np.array([0.65, 0.78]))
    assert ratios == pytest.approx([0.5, 0.25])
    assert conv_loop.mu(0.65 / 6, 0.65) == pytest.approx(0.5)


@pytest.mark.parametrize("vout, vbe1", [
    ([0.05] * 31, VBE1), (0.05, [VBE1] * 33), ([0.05] * 31 + [float("nan")], VBE1), ([[0.05] * 32], VBE1),
    ([0.05] * 31 + [-0.01], VBE1), (0.05, [VBE1] * 31 + [0.0]),
])
def test_garbled_samples_raise(vout, vbe1):
    with pytest.raises(ValueError):
        conv_loop.bitstream(vout, vbe1, 32)


def test_garbled_mu_lists_raise():
    with pytest.raises(ValueError):
        conv_loop.mu([0.05, 0.06], [0.6, 0.6, 0.6])
    with pytest.raises(ValueError):
        conv_loop.mu([0.05, float("nan")], 0.6)


@pytest.mark.parametrize("arguments", [
    (0.05, VBE1, -32), (0.05, VBE1, 0), (0.05, VBE1, 32.0), (0.05, VBE1, True), (0.05, VBE1, "32"),
    (float("nan"), VBE1, 32), (0.05, float("nan"), 32), (float("inf"), VBE1, 32), ("0.05", VBE1, 32),
    (None, VBE1, 32), (-0.01, VBE1, 32), (0.05, 0.0, 32), (0.05, -0.65, 32),
])
def test_garbled_input_raises(arguments):
    with pytest.raises(ValueError):
        conv_loop.bitstream(*arguments)
    with pytest.raises(ValueError):
        conv_loop.swings(*arguments)


@pytest.mark.parametrize("bits", [[], [0, 2, 1], [0, -1], [0.5], None, [True, False]])
def test_garbled_bits_raise(bits):
    with pytest.raises((ValueError, TypeError)):
        conv_loop.code(bits)


@pytest.mark.parametrize("nsel", [-1, 4, 1.0, None, True])
def test_unknown_nsel_raises(nsel):
    with pytest.raises(ValueError):
        conv_loop.cycles_of(nsel)


def test_garbled_mu_raises():
    with pytest.raises(ValueError):
        conv_loop.mu(float("nan"), VBE1)
    with pytest.raises(ValueError):
        conv_loop.vout_for(1.0, VBE1)
    with pytest.raises(ValueError):
        conv_loop.vout_for(0.5, float("nan"))
