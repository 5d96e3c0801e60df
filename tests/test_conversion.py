import numpy as np
import pytest

from talus import conversion

TEMPS = np.array(conversion.TEMPS_C)


def ideal_output(temps_c, nf=1.0):
    return nf * conversion.SLOPE_V_PER_K * (temps_c + conversion.ZERO_CELSIUS)


def test_slope_is_179_uv_per_kelvin():
    assert conversion.SLOPE_V_PER_K == pytest.approx(179.2e-6, rel=1e-3)


def test_nominal_reading_of_ideal_output():
    readings = conversion.nominal_reading_c(ideal_output(TEMPS))
    assert np.allclose(readings, TEMPS, atol=1e-9)


def test_emission_coefficient_reads_high_and_trims_away():
    readings = conversion.nominal_reading_c(ideal_output(TEMPS, nf=1.018))
    assert conversion.raw_error_c(TEMPS, readings) == pytest.approx(1.018 * 343.15 - 343.15, rel=1e-6)
    assert conversion.trim_error_c(TEMPS, readings) == pytest.approx(0.0, abs=1e-9)


def test_curvature_left_after_trim():
    # a bow of 0.4 C at 35 C is exactly what remains
    bow = 0.4 * (1 - ((TEMPS - 35) / 35) ** 2)
    readings = 3.0 + 1.02 * TEMPS + bow
    assert conversion.trim_error_c(TEMPS, readings) == pytest.approx(0.4 / 1.02, rel=1e-9)


@pytest.mark.parametrize("order", [1, -1])
def test_worst_picks_largest_magnitude_in_either_order(order):
    errors = [0.2, -0.7, 0.5][::order]
    assert conversion.worst(errors) == -0.7
    assert conversion.worst([-0.2, 0.7, -0.5][::order]) == 0.7


def test_trim_uses_0_and_70_c():
    temps = [70.0, 0.0, 35.0]
    readings = [71.0, 1.0, 36.5]
    assert conversion.trim_error_c(temps, readings) == pytest.approx(0.5)


@pytest.mark.parametrize("temps, readings", [
    ([0.0, 35.0], [0.0, 35.0]),
    ([0.0, 35.0, 70.0], [0.0, float("nan"), 70.0]),
    ([0.0, 35.0, 70.0], [0.0, 35.0]),
    ([0.0, 35.0, 70.0], [5.0, 5.0, 5.0]),
    ([0.0, 0.0, 70.0], [0.0, 0.0, 70.0]),
    ([], []),
])
def test_garbled_inputs_fail(temps, readings):
    with pytest.raises(ValueError):
        conversion.trim_error_c(temps, readings)
