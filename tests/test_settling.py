import numpy as np
import pytest

from talus import settling

PERIOD = 10e-6
VDD = 3.3


def clocked_filter(cycles, start, final, alpha=0.2, steps=200):
    """OUT of an ideal first-order SC filter with P1 high in the first half of each period."""
    time = np.linspace(0, cycles * PERIOD, cycles * steps + 1)
    phase = (time % PERIOD) / PERIOD
    p1 = np.where(phase < 0.5, VDD, 0.0)
    pole = 1 / (1 + alpha)
    n = np.floor(time / PERIOD)
    out = final + (start - final) * pole ** n
    return time, out, p1


def test_samples_at_the_end_of_each_p1():
    time, out, p1 = clocked_filter(5, 0.0, 1.0)
    edges, samples = settling.p1_samples(time, out, p1, VDD)
    assert np.allclose(edges, (np.arange(5) + 0.5) * PERIOD - settling.READ_LEAD_S, atol=PERIOD / 200)
    assert np.allclose(samples, 1 - (1 / 1.2) ** np.arange(5))


def test_settled_value_from_two_samples():
    time, out, p1 = clocked_filter(20, 0.050, 0.0562)
    _, samples = settling.p1_samples(time, out, p1, VDD)
    assert settling.settled_value(samples) == pytest.approx(0.0562, abs=1e-12)
    # a wrong pole leaves a visible error
    assert abs(settling.settled_value(samples, alpha=0.4) - 0.0562) > 1e-7


def test_read_ahead_of_the_fall_of_p1e():
    # p1e falls 8 ns before p1; the clock edge disturbs out 4 ns before p1e falls, and p1e kicks it again
    time = np.arange(30001) * 1e-9
    phase = time % PERIOD
    p1e = np.where(phase < 0.5 * PERIOD - 8e-9, VDD, 0.0)
    p1 = np.where(phase < 0.5 * PERIOD, VDD, 0.0)
    edge = (phase > 0.5 * PERIOD - 12e-9) & (phase < 0.5 * PERIOD + 1e-6)
    out = 0.055 + np.where(edge, 10e-6, 0.0)
    edges, samples = settling.p1_samples(time, out, p1e, VDD)
    assert samples.size == 3
    assert np.allclose(edges, (np.arange(3) + 0.5) * PERIOD - 8.5e-9 - settling.READ_LEAD_S, atol=1.1e-9)
    assert np.allclose(samples, 0.055, atol=1e-9)
    # read at the fall itself, or at the fall of p1, the kick is in every sample
    _, at_fall = settling.p1_samples(time, out, p1e, VDD, lead=0.0)
    _, late = settling.p1_samples(time, out, p1, VDD, lead=0.0)
    assert np.allclose(at_fall, 0.055 + 10e-6, atol=1e-9)
    assert np.allclose(late, 0.055 + 10e-6, atol=1e-9)


def test_falling_edges_only():
    time = np.array([0, 1, 2, 3, 4, 5], dtype=float)
    signal = np.array([0, 2, 2, 0, 0, 2], dtype=float)
    assert np.allclose(settling.falling_edges(time, signal, 1.0), [2.5])


def test_settling_time():
    times = np.arange(10) * PERIOD
    samples = np.array([0, 5, 8, 9.5, 9.8, 10.2, 9.95, 10.01, 10.0, 10.0])
    # the error falls from 0.5 to 0.2 between the fourth and fifth samples and crosses 0.3 on that decay
    crossing = 3 + np.log(0.5 / 0.3) / np.log(0.5 / 0.2)
    assert settling.settling_time(times, samples, 0.0, 10.0, 0.3, held=3) == pytest.approx(crossing * PERIOD)
    # across the final value the crossing is linear
    samples[4] = 10.1
    assert settling.settling_time(times, samples, 0.0, 10.0, 0.3, held=3) == pytest.approx(3.5 * PERIOD)
    assert settling.settling_time(times, samples * 0 + 10, 0.0, 10.0, 0.3, held=3) == 0.0


def test_settling_time_follows_the_pole():
    # from reset the error falls by 1/(1 + alpha) each cycle, and crosses the band between samples
    pole = 1 / 1.2
    times = 15e-6 + np.arange(80) * PERIOD
    samples = 0.0562 * (1 - pole ** (np.arange(80) + 1))
    band = 0.1 * 179.2e-6
    exact = 15e-6 + PERIOD * (np.log(0.0562 / band) / np.log(1 / pole) - 1)
    settled = settling.settling_time(times, samples, 12e-6, 0.0562, band)
    assert settled == pytest.approx(exact - 12e-6, rel=1e-9)
    # it lies strictly between two samples, not on the period grid
    assert (settled + 12e-6 - 15e-6) % PERIOD > 0.05 * PERIOD


def test_settling_needs_a_held_tail():
    times = np.arange(30) * PERIOD
    samples = 10 - 10 * 0.5 ** np.arange(30)
    assert settling.settling_time(times, samples, 0.0, 10.0, 0.3) > 0
    with pytest.raises(ValueError):
        settling.settling_time(times[:22], samples[:22], 0.0, 10.0, 0.3)


def test_unsettled_or_garbled_fails():
    times = np.arange(4) * PERIOD
    with pytest.raises(ValueError):
        settling.settling_time(times, np.array([0, 5, 8, 9.0]), 0.0, 10.0, 0.3)
    with pytest.raises(ValueError):
        settling.settled_value([1.0])
    with pytest.raises(ValueError):
        settling.settled_value([1.0, float("nan")])
    with pytest.raises(ValueError):
        settling.p1_samples([0, 1], [0, 1, 2], [0, 1], VDD)
    with pytest.raises(ValueError):
        settling.p1_samples([0, 2, 1], [0, 1, 2], [0, 1, 0], VDD)
    with pytest.raises(ValueError):
        settling.p1_samples([1, 1, 1], [0, 1, 2], [0, 1, 0], VDD)


def test_repeated_time_point_is_dropped():
    # ngspice can write one time point twice at a breakpoint
    time, out, p1 = clocked_filter(4, 0.0, 1.0)
    index = 150
    time = np.insert(time, index, time[index])
    out = np.insert(out, index, out[index])
    p1 = np.insert(p1, index, p1[index])
    _, samples = settling.p1_samples(time, out, p1, VDD)
    assert np.allclose(samples, 1 - (1 / 1.2) ** np.arange(4))
