import math

import numpy as np

BOLTZMANN = 1.380649e-23
CHARGE = 1.602176634e-19
ZERO_CELSIUS = 273.15
EMITTER_RATIO = 8

# nominal slope (k/q)·ln 8, 179.2 uV/K
SLOPE_V_PER_K = BOLTZMANN / CHARGE * math.log(EMITTER_RATIO)

TRIM_LOW_C = 0.0
TRIM_HIGH_C = 70.0
TEMPS_C = (0.0, 17.5, 35.0, 52.5, 70.0)


def _checked(values, name):
    array = np.asarray(values, dtype=float)
    if array.ndim != 1 or array.size == 0:
        raise ValueError(f"{name}: expected a non-empty list of numbers")
    if not np.all(np.isfinite(array)):
        raise ValueError(f"{name}: not a finite number in {values!r}")
    return array


def nominal_reading_c(delta_v):
    """T = (V(OUT) - V(VCM)) / ((k/q)·ln 8) - 273.15."""
    return _checked(np.atleast_1d(delta_v), "output") / SLOPE_V_PER_K - ZERO_CELSIUS


def trimmed_readings_c(temps_c, readings_c, low_c=TRIM_LOW_C, high_c=TRIM_HIGH_C):
    """Straight line through the readings at the two trim temperatures."""
    temps = _checked(temps_c, "temperatures")
    readings = _checked(readings_c, "readings")
    if temps.size != readings.size:
        raise ValueError("temperatures and readings differ in length")
    if len(set(temps.tolist())) != temps.size:
        raise ValueError("a temperature appears twice")
    try:
        low = readings[np.flatnonzero(temps == low_c)[0]]
        high = readings[np.flatnonzero(temps == high_c)[0]]
    except IndexError:
        raise ValueError(f"no reading at a trim temperature ({low_c} C, {high_c} C)") from None
    if high == low:
        raise ValueError("equal readings at both trim temperatures")
    gain = (high_c - low_c) / (high - low)
    return low_c + gain * (readings - low)


def worst(errors):
    """Signed error of largest magnitude."""
    errors = _checked(errors, "errors")
    return float(errors[np.argmax(np.abs(errors))])


def trim_error_c(temps_c, readings_c):
    """Largest deviation after two-point trim, signed."""
    trimmed = trimmed_readings_c(temps_c, readings_c)
    return worst(trimmed - _checked(temps_c, "temperatures"))


def raw_error_c(temps_c, readings_c):
    """Largest deviation of the nominal reading before trim, signed."""
    return worst(_checked(readings_c, "readings") - _checked(temps_c, "temperatures"))
