import sys

import numpy as np

from talus import conversion, settling, wrdata
from talus.figures import emit, fail

# supply and clock runs start from a precharge at the corner's temperature and take ten cycles
PRECHARGED_SAMPLES = 10


def settled_output(path, least=15):
    """Extrapolated V(OUT) - V(VCM) and the last sample's distance from it."""
    time, (out, vcm, p1e) = wrdata.read(path, 3)
    _, samples = settling.p1_samples(time, out - vcm, p1e, np.max(p1e))
    if samples.size < least:
        raise ValueError(f"{path}: only {samples.size} P1 samples")
    settled = settling.settled_value(samples)
    return settled, samples[-1] - settled


def label(temp_c):
    return f"{temp_c:g}".replace(".", "p")


def point(folder):
    """One temperature of make sim: the settled output and its nominal reading."""
    try:
        settled, residue = settled_output(folder / "channel_point")
        reading = conversion.nominal_reading_c(settled)[0]
    except ValueError as error:
        fail(str(error))
    emit("out_mv", settled * 1e3)
    emit("reading_c", reading)
    emit("precharge_residue_uv", abs(residue) * 1e6)


def main():
    folder = wrdata.run_dir()
    if sys.argv[1:] == ["--point"]:
        point(folder)
        return
    try:
        outputs, residues = [], []
        for temp_c in conversion.TEMPS_C:
            settled, residue = settled_output(folder / f"channel_{temp_c:g}")
            outputs.append(settled)
            residues.append(residue)
        readings = conversion.nominal_reading_c(np.array(outputs))
        trim = conversion.trim_error_c(conversion.TEMPS_C, readings)
        raw = conversion.raw_error_c(conversion.TEMPS_C, readings)
        trimmed = conversion.trimmed_readings_c(conversion.TEMPS_C, readings) - np.array(conversion.TEMPS_C)
    except ValueError as error:
        fail(str(error))

    for temp_c, output, reading, error in zip(conversion.TEMPS_C, outputs, readings, trimmed):
        emit(f"out_{label(temp_c)}c_mv", output * 1e3)
        emit(f"reading_{label(temp_c)}c", reading)
        emit(f"trimmed_error_{label(temp_c)}c", error)
    emit("precharge_residue_uv", max(abs(r) for r in residues) * 1e6)
    emit("raw_error_c", raw)
    emit("trim_error_c", abs(trim))


if __name__ == "__main__":
    main()
