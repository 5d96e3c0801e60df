import numpy as np

from talus.settling import falling_edges, rising_edges

GROUPS = (("p1", "p1e"), ("p2", "p2e"))
EARLY = (("p1e", "p1"), ("p2e", "p2"))
PHASES = ("p1", "p1e", "p2", "p2e")
MIN_GAP = 10e-9
MIN_LEAD = 3e-9
HOLD_DELAY = 50e-9


def crossings(time, value, level, rising):
    return rising_edges(time, value, level) if rising else falling_edges(time, value, level)


def since_fall(when, spans, falls, earliest=-np.inf):
    """Time from the last fall of a wave, no earlier than earliest, to when; negative while the wave is still high."""
    live = [end for (start, end) in spans if start <= when < end]
    if live:
        return when - max(live)
    before = falls[(falls >= earliest) & (falls <= when)]
    return when - before[-1] if before.size else None


def high_intervals(time, value, level):
    # open ends are clipped to the record
    ups = list(crossings(time, value, level, True))
    downs = list(crossings(time, value, level, False))
    if value[0] > level:
        ups.insert(0, time[0])
    if value[-1] > level:
        downs.append(time[-1])
    return list(zip(ups, downs))


def low_intervals(time, value, level):
    highs = high_intervals(time, value, level)
    starts = [time[0]] + [end for (_, end) in highs]
    ends = [start for (start, _) in highs] + [time[-1]]
    return [(start, end) for start, end in zip(starts, ends) if end > start]


def runs(time, mask):
    # start time of each contiguous run of true samples
    if not mask.any():
        return []
    starts = list(np.nonzero(np.diff(mask.astype(int)) == 1)[0] + 1)
    if mask[0]:
        starts.insert(0, 0)
    return [time[i] for i in starts]


def validate(time, waves):
    time = np.asarray(time, dtype=float)
    if time.ndim != 1 or time.size < 2 or np.any(np.diff(time) < 0):
        raise ValueError("time axis is not a rising vector")
    arrays = {}
    for name in ("en",) + PHASES + ("rst",):
        if name not in waves:
            raise ValueError(f"waveform {name} missing")
        value = np.asarray(waves[name], dtype=float)
        if value.shape != time.shape:
            raise ValueError(f"waveform {name} is not on the time axis")
        if not np.all(np.isfinite(value)):
            raise ValueError(f"waveform {name} holds a non-finite value")
        arrays[name] = value
    return time, arrays


def overlaps(time, waves, vdd):
    # from a fall of one group through 10 % to a rise of the other through 10 %
    low = 0.1 * vdd
    gaps = []
    violations = []
    for group, other in (GROUPS, GROUPS[::-1]):
        falls = np.sort(np.concatenate([crossings(time, waves[n], low, False) for n in other]))
        spans = [span for n in other for span in high_intervals(time, waves[n], low)]
        for name in group:
            for rise in crossings(time, waves[name], low, True):
                gap = since_fall(rise, spans, falls)
                if gap is None:
                    continue
                gaps.append(gap)
                if gap < MIN_GAP:
                    violations.append(("overlap", rise, f"{name} rises {gap * 1e9:.2f} ns after the other group falls"))
    return gaps, violations


def leads(time, waves, vdd):
    # each main phase pulse must hold a fall of its early phase, at 50 %
    half = 0.5 * vdd
    found = []
    violations = []
    for early, main in EARLY:
        early_falls = crossings(time, waves[early], half, False)
        early_spans = high_intervals(time, waves[early], half)
        for rise, fall in high_intervals(time, waves[main], half):
            if fall >= time[-1]:
                continue
            lead = since_fall(fall, early_spans, early_falls, earliest=rise)
            if lead is None:
                violations.append(("early", fall, f"{early} has no fall within this {main} pulse"))
                continue
            found.append(lead)
            if lead < MIN_LEAD:
                violations.append(("early", fall, f"{early} falls {lead * 1e9:.2f} ns before {main}"))
    return found, violations


def held_low(time, waves, vdd):
    # from 50 ns after EN falls until EN rises, and from the start if EN starts low
    low = 0.1 * vdd
    violations = []
    for start, end in low_intervals(time, waves["en"], 0.5 * vdd):
        if start > time[0]:
            start += HOLD_DELAY
        if end <= start:
            continue
        window = (time >= start) & (time <= end)
        for name in PHASES:
            for when in runs(time, window & (waves[name] > low)):
                violations.append(("held", when, f"{name} above 10 % of VDD while EN is low"))
        for when in runs(time, window & (waves["rst"] < 0.9 * vdd)):
            violations.append(("held", when, "rst below 90 % of VDD while EN is low"))
    return violations


def first_phases(time, waves, vdd, period):
    low = 0.1 * vdd
    violations = []
    for rise, fall in high_intervals(time, waves["en"], 0.5 * vdd):
        firsts = {}
        for name in PHASES:
            ups = crossings(time, waves[name], low, True)
            ups = ups[(ups > rise) & (ups <= fall)]
            if waves[name][np.searchsorted(time, rise)] > low:
                ups = np.insert(ups, 0, rise)
            firsts[name] = ups[0] if ups.size else np.inf
        first_p1 = min(firsts["p1"], firsts["p1e"])
        first_p2 = min(firsts["p2"], firsts["p2e"])
        if first_p2 < first_p1:
            violations.append(("first", first_p2, "a phase of the P2 group rises before P1"))
        elif first_p1 == np.inf and fall - rise > 2 * period:
            violations.append(("first", rise, "no P1 within two clock periods of EN"))
    return violations


def check(time, waves, vdd, period=10e-6):
    # waves holds en, p1, p1e, p2, p2e and rst on the common time axis
    time, waves = validate(time, waves)
    gaps, overlap_violations = overlaps(time, waves, vdd)
    found, early_violations = leads(time, waves, vdd)
    first_violations = first_phases(time, waves, vdd, period)
    violations = overlap_violations + early_violations + held_low(time, waves, vdd) + first_violations
    violations.sort(key=lambda item: item[1])
    return {
        "violations": violations,
        "gap_ns": min(gaps) * 1e9 if gaps else None,
        "lead_ns": min(found) * 1e9 if found else None,
        "first_phase_ok": not first_violations,
    }
