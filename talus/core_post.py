import numpy as np

from talus import settling, wrdata
from talus.figures import emit, fail

VECTORS = ("vdd", "en", "dvbe", "idd", "ibias", "p1", "p2", "rst")
BAND = 0.01
TAIL = 0.1
DEAD_DVBE_V = 0.03
DEAD_IDD_A = 1e-6

# printed in place of a start-up time when the core has not started, so the row fails
NOT_STARTED_US = 1e6


class NotStarted(Exception):
    pass


def entry_time(time, signal, final, band):
    """Time at which signal enters band * |final| of final and stays there, interpolated."""
    time = np.asarray(time, dtype=float)
    signal = np.asarray(signal, dtype=float)
    width = band * abs(final)
    outside = np.flatnonzero(np.abs(signal - final) > width)
    if outside.size == 0:
        return float(time[0])
    last = outside[-1]
    if last == signal.size - 1:
        raise NotStarted("the last sample lies outside the band")
    level = final + width if signal[last] > final else final - width
    fraction = (signal[last] - level) / (signal[last] - signal[last + 1])
    return float(time[last] + fraction * (time[last + 1] - time[last]))


def startup_time(time, dvbe, idd, start, band=BAND):
    """Seconds from start until dvbe enters and stays within band of its final value."""
    time = np.asarray(time, dtype=float)
    dvbe = np.asarray(dvbe, dtype=float)
    idd = np.asarray(idd, dtype=float)
    if time.size < 2 or time.size != dvbe.size or time.size != idd.size:
        raise ValueError("waveforms of unequal or too short length")
    time, dvbe, idd = settling.distinct_times(time, dvbe, idd)
    after = time >= start
    if np.count_nonzero(after) < 2:
        raise ValueError("the record ends at the enable edge")
    time, dvbe, idd = time[after], dvbe[after], idd[after]

    # dead core
    final = dvbe[-1]
    tail = time >= time[-1] - TAIL * (time[-1] - start)
    supply = float(np.mean(idd[tail]))
    if final < DEAD_DVBE_V or supply < DEAD_IDD_A:
        raise NotStarted(f"dvbe {final * 1e3:.3f} mV and core current {supply * 1e9:.3g} nA at the end")

    # still moving at the end
    drift = float(np.max(np.abs(dvbe[tail] - final)))
    if drift > 0.1 * band * final:
        raise NotStarted(f"dvbe still moves by {drift * 1e3:.3f} mV over the last {TAIL:.0%} of the record")

    return entry_time(time, dvbe, final, band) - start


def check_idle(time, p1, p2, rst, start, vdd):
    """The phases must stay low and the reset high from the enable edge on."""
    after = np.asarray(time) >= start
    half = 0.5 * vdd
    if np.max(np.asarray(p1)[after]) >= half or np.max(np.asarray(p2)[after]) >= half:
        raise ValueError("a phase rose after enable, so the clock is not held")
    if np.min(np.asarray(rst)[after]) <= half:
        raise ValueError("reset fell after enable, so the filter is not held in reset")


def main():
    folder = wrdata.run_dir()
    try:
        time, columns = wrdata.read(folder / "core.dat", len(VECTORS))
        waves = dict(zip(VECTORS, columns))
        vdd = float(waves["vdd"][-1])
        edges = settling.rising_edges(time, waves["en"], 0.5 * vdd)
        if edges.size != 1:
            raise ValueError(f"expected one enable edge, found {edges.size}")
        start = float(edges[0])
        check_idle(time, waves["p1"], waves["p2"], waves["rst"], start, vdd)
        try:
            startup_us = startup_time(time, waves["dvbe"], waves["idd"], start) * 1e6
        except NotStarted as reason:
            print(f"core did not start: {reason}", flush=True)
            startup_us = NOT_STARTED_US
    except ValueError as error:
        fail(str(error))
    emit("startup_us", startup_us)
    emit("dvbe_mv", waves["dvbe"][-1] * 1e3)
    emit("idd_core_ua", waves["idd"][-1] * 1e6)
    emit("ibias_ua", waves["ibias"][-1] * 1e6)


if __name__ == "__main__":
    main()
