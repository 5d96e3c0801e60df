import math

import numpy as np
import pytest

from talus.noise_bench import band_weighted, branch_source

FREQS = np.logspace(3, 9, 31)


def test_white_source_keeps_its_temperature_and_resistance():
    resistance, theta, pole_hz = branch_source(1e3, 20e-12, FREQS, np.full(31, 9e3), np.full(31, 0.7))
    assert resistance == pytest.approx(9e3, rel=1e-9)
    assert theta == pytest.approx(0.7, rel=1e-9)
    assert pole_hz == pytest.approx(1 / (2 * math.pi * 10e3 * 20e-12), rel=1e-9)


def test_band_mean_of_a_step_is_the_share_of_the_band_below_it():
    # one below 10 kHz and zero above: the share of the one-pole band from 1 kHz to 10 kHz
    fine = np.logspace(3, 9, 6001)
    step = np.where(fine < 1e4, 1.0, 0.0)
    pole = 1e5
    share = (math.atan(1e4 / pole) - math.atan(1e3 / pole)) / (math.atan(1e9 / pole) - math.atan(1e3 / pole))
    assert band_weighted(pole, fine, step) == pytest.approx(share, rel=2e-3)


def test_low_frequency_excess_raises_the_temperature_more_for_a_lower_pole():
    thetas = np.where(FREQS < 3e4, 20.0, 0.7)
    resistances = np.full(31, 10e3)
    _, theta_small_c, _ = branch_source(1e3, 5e-12, FREQS, resistances, thetas)
    _, theta_large_c, _ = branch_source(1e3, 50e-12, FREQS, resistances, thetas)
    assert 0.7 < theta_small_c < theta_large_c < 20.0


def test_grids_of_unequal_length_fail():
    with pytest.raises(ValueError):
        band_weighted(1e5, FREQS, np.ones(30))
