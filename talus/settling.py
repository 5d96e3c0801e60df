import numpy as np

ALPHA = 0.2


def falling_edges(time, signal, level):
    """Times at which signal falls through level, interpolated."""
    time = np.asarray(time, dtype=float)
    signal = np.asarray(signal, dtype=float)
    above = signal >= level
    index = np.flatnonzero(above[:-1] & ~above[1:])
    fraction = (signal[index] - level) / (signal[index] - signal[index + 1])
    return time[index] + fraction * (time[index + 1] - time[index])


def rising_edges(time, signal, level):
    """Times at which signal rises through level, interpolated."""
    return falling_edges(time, -np.asarray(signal, dtype=float), -level)


def p1_samples(time, out, p1, vdd):
    """OUT at each fall of P1 through half the supply."""
    time = np.asarray(time, dtype=float)
    out = np.asarray(out, dtype=float)
    if time.size < 2 or time.size != out.size or time.size != len(p1):
        raise ValueError("waveforms of unequal or too short length")
    if np.any(np.diff(time) <= 0):
        raise ValueError("time does not increase")
    edges = falling_edges(time, p1, 0.5 * vdd)
    return edges, np.interp(edges, time, out)


def settled_value(samples, alpha=ALPHA):
    """Extrapolate the last two samples along the pole z = 1/(1 + alpha)."""
    samples = np.asarray(samples, dtype=float)
    if samples.size < 2 or not np.all(np.isfinite(samples[-2:])):
        raise ValueError("need two finite samples")
    pole = 1.0 / (1.0 + alpha)
    return float((samples[-1] - pole * samples[-2]) / (1.0 - pole))


def settling_time(times, samples, start, final, band):
    """Time from start to the first sample after which every sample stays within band of final."""
    times = np.asarray(times, dtype=float)
    samples = np.asarray(samples, dtype=float)
    if times.size == 0 or times.size != samples.size:
        raise ValueError("no samples")
    outside = np.flatnonzero(np.abs(samples - final) > band)
    if outside.size == 0:
        return float(times[0] - start)
    if outside[-1] == samples.size - 1:
        raise ValueError("output has not settled by the last sample")
    return float(times[outside[-1] + 1] - start)
