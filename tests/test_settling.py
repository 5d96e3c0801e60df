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
    assert np.allclose(edges, (np.arange(5) + 0.5) * PERIOD, atol=PERIOD / 200)
    assert np.allclose(samples, 1 - (1 / 1.2) ** np.arange(5))


def test_settled_value_from_two_samples():
    time, out, p1 = clocked_filter(20, 0.050, 0.0562)
    _, samples = settling.p1_samples(time, out, p1, VDD)
    assert settling.settled_value(samples) == pytest.approx(0.0562, abs=1e-12)
    # a wrong pole leaves a visible error
    assert abs(settling.settled_value(samples, alpha=0.4) - 0.0562) > 1e-7


def test_falling_edges_only():
    time = np.array([0, 1, 2, 3, 4, 5], dtype=float)
    signal = np.array([0, 2, 2, 0, 0, 2], dtype=float)
    assert np.allclose(settling.falling_edges(time, signal, 1.0), [2.5])


def test_settling_time():
    times = np.arange(10) * PERIOD
    samples = np.array([0, 5, 8, 9.5, 9.8, 10.2, 9.95, 10.01, 10.0, 10.0])
    assert settling.settling_time(times, samples, 0.0, 10.0, 0.3) == pytest.approx(4 * PERIOD)
    assert settling.settling_time(times, samples[::-1] * 0 + 10, 0.0, 10.0, 0.3) == 0.0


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
        settling.p1_samples([0, 0, 1], [0, 1, 2], [0, 1, 0], VDD)
