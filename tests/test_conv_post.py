import numpy as np
import pytest

from talus import alpha_post, conv_post

VDD = 3.3
VDDD = 1.2


def square(time, period, high, delay=0.0):
    """A clock high in the second half of each period, like the benches' clock."""
    phase = np.mod(time - delay, period) / period
    return np.where(phase >= 0.5, high, 0.0)


def test_code_from_bit_levels_most_significant_first():
    levels = [0.0] * 8 + [VDDD, 0.0, 0.0, VDDD, VDDD, VDDD, VDDD, VDDD]
    assert conv_post.read_code(levels, VDDD) == 159
    assert conv_post.read_code(levels[::-1], VDDD) == int("1111100100000000", 2)


@pytest.mark.parametrize("levels", [[0.0] * 15, [0.0] * 15 + [0.6], [0.0] * 17])
def test_garbled_result_fails(levels):
    with pytest.raises(ValueError):
        conv_post.read_code(levels, VDDD)


def waves(conv_from, conv_to, period=10e-6):
    """Times in microseconds as arguments, seconds in the record."""
    time = np.linspace(0.0, 100e-6, 200001)
    clk = square(time, period, VDD)
    conv = np.where((time > conv_from * 1e-6) & (time < conv_to * 1e-6), VDDD, 0.0)
    # p1e falls 2 ns after each clock fall, out - vcm and vbe1 ramp so each sample is known
    p1e = square(time, period, VDD, delay=2e-9)
    return {"time": time, "clk": clk, "conv": conv, "p1e": p1e, "out": 0.8 + 1e3 * time,
            "vcm": np.full_like(time, 0.8), "vbe1": 0.7 - 1e3 * time}


def test_edges_of_one_conversion():
    edges = conv_post.conversion_edges(waves(20.02, 60.02), VDD, VDDD)
    assert edges == pytest.approx([30e-6, 40e-6, 50e-6, 60e-6], abs=1e-9)


def test_two_conversions_or_none_fail():
    record = waves(20.02, 40.02)
    record["conv"] = record["conv"] + np.where((record["time"] > 60.02e-6) & (record["time"] < 80.02e-6), VDDD, 0.0)
    with pytest.raises(ValueError):
        conv_post.conversion_edges(record, VDD, VDDD)
    with pytest.raises(ValueError):
        conv_post.conversion_edges(waves(200.0, 300.0), VDD, VDDD)


def test_inputs_at_the_fall_of_p1e_after_each_edge():
    record = waves(20.02, 60.02)
    edges = conv_post.conversion_edges(record, VDD, VDDD)
    vout, vbe1 = conv_post.sampled_inputs(record, edges, VDD)
    assert vout == pytest.approx(1e3 * (edges + 2e-9 - 10e-9), abs=1e-6)
    assert vbe1 == pytest.approx(0.7 - 1e3 * (edges + 2e-9 - 10e-9), abs=1e-6)


def test_alpha_from_the_two_slopes():
    temps = np.arange(0.0, 75.0, 5.0)
    vbe1 = 0.74 - 1.2e-3 * temps
    delta = 0.050 + 0.2e-3 * temps
    assert alpha_post.ideal_alpha(temps, vbe1, delta) == pytest.approx(6.0)
    assert alpha_post.ideal_alpha(temps, 0.74 - 2.4e-3 * temps, delta) == pytest.approx(12.0)


def test_alpha_refuses_swapped_curves_and_an_end_point():
    temps = np.arange(0.0, 75.0, 5.0)
    with pytest.raises(ValueError):
        alpha_post.ideal_alpha(temps, 0.050 + 0.2e-3 * temps, 0.74 - 1.2e-3 * temps)
    with pytest.raises(ValueError):
        alpha_post.slope_at(temps, temps, 0.0)


def test_states_at_the_end_of_every_phase():
    record = waves(20.02, 60.02)
    record["v1"] = 0.8 + 1e3 * record["time"]
    edges = conv_post.conversion_edges(record, VDD, VDDD)
    ends = conv_post.states(record, edges, VDD, "v1")
    # from the end of the p1 after e1 (30 us) to the end of the p2 after e4 (65 us), every half period
    assert ends == pytest.approx(1e3 * (np.arange(30e-6, 66e-6, 5e-6) - 10e-9 + np.tile([2e-9, 0.0], 4)), abs=2e-6)
