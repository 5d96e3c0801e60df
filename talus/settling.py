import numpy as np

ALPHA = 0.2

# the clock edge that ends p1 starts to move out and vcm a few nanoseconds before p1e falls, and p1e itself
# kicks vcm by about 15 mV through s3 and s5, so the sample is taken this long before the fall
READ_LEAD_S = 10e-9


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


def distinct_times(time, *waves):
    """Drop the repeated time points that ngspice writes at some breakpoints; time must never fall."""
    time = np.asarray(time, dtype=float)
    steps = np.diff(time)
    if np.any(steps < 0):
        raise ValueError("time does not increase")
    keep = np.concatenate([steps > 0, [True]])
    if np.count_nonzero(keep) < 2:
        raise ValueError("time does not increase")
    return (time[keep],) + tuple(np.asarray(wave, dtype=float)[keep] for wave in waves)


def p1_samples(time, out, p1e, vdd, lead=READ_LEAD_S):
    """OUT at the end of each P1, read just ahead of the fall of P1E, before the next stage's sampler can open."""
    time = np.asarray(time, dtype=float)
    out = np.asarray(out, dtype=float)
    if time.size < 2 or time.size != out.size or time.size != len(p1e):
        raise ValueError("waveforms of unequal or too short length")
    time, out, p1e = distinct_times(time, out, p1e)
    edges = falling_edges(time, p1e, 0.5 * vdd) - lead
    edges = edges[edges >= time[0]]
    return edges, np.interp(edges, time, out)


def settled_value(samples, alpha=ALPHA):
    """Extrapolate the last two samples along the pole z = 1/(1 + alpha)."""
    samples = np.asarray(samples, dtype=float)
    if samples.size < 2 or not np.all(np.isfinite(samples[-2:])):
        raise ValueError("need two finite samples")
    pole = 1.0 / (1.0 + alpha)
    return float((samples[-1] - pole * samples[-2]) / (1.0 - pole))


def settling_time(times, samples, start, final, band, held=20):
    """Time from start until the samples enter band of final for good, interpolated along the decay.

    The last sample outside the band and the first one inside it are joined by an exponential, which
    is exact for the filter's own pole, so the figure does not move in steps of one clock period.
    The samples must then stay inside the band for held samples, or the record is too short."""
    times = np.asarray(times, dtype=float)
    samples = np.asarray(samples, dtype=float)
    if times.size == 0 or times.size != samples.size:
        raise ValueError("no samples")
    errors = np.abs(samples - final)
    outside = np.flatnonzero(errors > band)
    if outside.size == 0:
        if samples.size < held:
            raise ValueError(f"only {samples.size} samples, fewer than {held}")
        return float(times[0] - start)
    last = outside[-1]
    if samples.size - 1 - last < held:
        raise ValueError(f"output stays within band for only {samples.size - 1 - last} samples, not {held}")
    before, after = errors[last], errors[last + 1]
    same_side = (samples[last] - final) * (samples[last + 1] - final) > 0
    if same_side and after > 0:
        fraction = np.log(before / band) / np.log(before / after)
    else:
        fraction = (before - band) / (before - after)
    return float(times[last] + fraction * (times[last + 1] - times[last]) - start)
