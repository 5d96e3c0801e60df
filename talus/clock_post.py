import numpy as np

from talus import conversion, settling, wrdata
from talus.channel_post import PRECHARGED_SAMPLES, settled_output
from talus.figures import emit, fail

CLOCKS_KHZ = (90, 100, 110)
NOMINAL_KHZ = 100
# the core's own figure: how far dvbe still moves over this window before each sampling instant
DRIFT_WINDOW_S = 1e-6


def settled_outputs(folder, clocks_khz=CLOCKS_KHZ):
    """Settled V(OUT) - V(VCM) of each clock's transient."""
    return {khz: settled_output(folder / f"clock_{khz}", PRECHARGED_SAMPLES)[0] for khz in clocks_khz}


def largest_shift_c(readings_c, nominal_khz=NOMINAL_KHZ):
    """Larger distance of the other clocks' readings from the reading at the nominal clock."""
    others = [value for khz, value in readings_c.items() if khz != nominal_khz]
    if nominal_khz not in readings_c or not others:
        raise ValueError(f"need the reading at {nominal_khz} kHz and at least one other clock")
    return max(abs(value - readings_c[nominal_khz]) for value in others)


def core_drift_v(path, window=DRIFT_WINDOW_S):
    """Change of VBE1 - VBE2 over the window that ends at the read point of the last P1E and P2E.

    The window ends as OUT is read, ahead of the fall, because the clock edge and S3 opening kick the VBE
    nodes by a few millivolts within nanoseconds after the charge on C1 is already held."""
    time, (vbe1, vbe2, p1e, p2e) = wrdata.read(path, 4)
    time, vbe1, vbe2, p1e, p2e = settling.distinct_times(time, vbe1, vbe2, p1e, p2e)
    level = np.max(np.concatenate([p1e, p2e])) / 2
    dvbe = vbe1 - vbe2
    drift = {}
    for phase, wave in (("p1", p1e), ("p2", p2e)):
        falls = settling.falling_edges(time, wave, level)
        falls = falls[falls - window >= time[0]]
        if falls.size == 0:
            raise ValueError(f"{path}: no fall of {phase}e a window after the start")
        end = falls[-1] - settling.READ_LEAD_S
        drift[phase] = float(np.interp(end, time, dvbe) - np.interp(end - window, time, dvbe))
    return drift


def main():
    folder = wrdata.run_dir()
    try:
        outputs = settled_outputs(folder)
        readings = {khz: float(conversion.nominal_reading_c(value)[0]) for khz, value in outputs.items()}
        shift = largest_shift_c(readings)
        drifts = {khz: core_drift_v(folder / f"core_{khz}") for khz in CLOCKS_KHZ}
    except ValueError as error:
        fail(str(error))
    for khz in CLOCKS_KHZ:
        emit(f"out_{khz}khz_mv", outputs[khz] * 1e3)
        emit(f"reading_{khz}khz_c", readings[khz])
        for phase, drift in drifts[khz].items():
            emit(f"core_drift_{phase}_{khz}khz_c", drift / conversion.SLOPE_V_PER_K)
    worst = max((drift for each in drifts.values() for drift in each.values()), key=abs)
    emit("core_drift_c", abs(worst) / conversion.SLOPE_V_PER_K)
    emit("shift_c", shift)


if __name__ == "__main__":
    main()
