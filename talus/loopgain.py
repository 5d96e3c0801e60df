import numpy as np


def voltage_ratio(v_out, v_outfb):
    """Tv = -V(out)/V(outfb) with the probe voltage in series."""
    return -np.asarray(v_out) / np.asarray(v_outfb)


def current_ratio(i_probe):
    """Ti = -(1 + i)/i with a unit current into out and i the probe's current from outfb to out."""
    i_probe = np.asarray(i_probe)
    return -(1.0 + i_probe) / i_probe


def loop_gain(tv, ti):
    """T = (Tv·Ti - 1)/(Tv + Ti + 2)."""
    tv = np.asarray(tv)
    ti = np.asarray(ti)
    return (tv * ti - 1.0) / (tv + ti + 2.0)


def margins(freq, gain):
    """Unity-gain frequency, phase margin and low-frequency gain of a loop gain T(f)."""
    freq = np.asarray(freq, dtype=float)
    gain = np.asarray(gain, dtype=complex)
    if freq.size < 3 or freq.size != gain.size or np.any(np.diff(freq) <= 0):
        raise ValueError("frequency grid missing or not increasing")
    if not np.all(np.isfinite(gain)):
        raise ValueError("loop gain not finite")
    magnitude_db = 20 * np.log10(np.abs(gain))
    if magnitude_db[0] <= 0:
        raise ValueError("loop gain below one at the lowest frequency")
    phase = np.unwrap(np.angle(gain))
    phase -= 2 * np.pi * np.round(phase[0] / (2 * np.pi))
    if abs(phase[0]) > np.pi / 2:
        raise ValueError("loop gain is positive feedback at the lowest frequency")
    below = np.flatnonzero(magnitude_db <= 0)
    if below.size == 0:
        raise ValueError("loop gain never falls to one")
    k = below[0]
    fraction = magnitude_db[k - 1] / (magnitude_db[k - 1] - magnitude_db[k])
    log_ugf = np.log10(freq[k - 1]) + fraction * (np.log10(freq[k]) - np.log10(freq[k - 1]))
    phase_ugf = phase[k - 1] + fraction * (phase[k] - phase[k - 1])
    return {
        "ugf_hz": float(10 ** log_ugf),
        "pm_deg": float(180.0 + np.degrees(phase_ugf)),
        "gain_db": float(magnitude_db[0]),
    }
