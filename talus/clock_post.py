from talus import conversion, wrdata
from talus.channel_post import PRECHARGED_SAMPLES, settled_output
from talus.figures import emit, fail

CLOCKS_KHZ = (90, 100, 110)
NOMINAL_KHZ = 100


def settled_outputs(folder, clocks_khz=CLOCKS_KHZ):
    """Settled V(OUT) - V(VCM) of each clock's transient."""
    return {khz: settled_output(folder / f"clock_{khz}", PRECHARGED_SAMPLES)[0] for khz in clocks_khz}


def largest_shift_c(readings_c, nominal_khz=NOMINAL_KHZ):
    """Larger distance of the other clocks' readings from the reading at the nominal clock."""
    others = [value for khz, value in readings_c.items() if khz != nominal_khz]
    if nominal_khz not in readings_c or not others:
        raise ValueError(f"need the reading at {nominal_khz} kHz and at least one other clock")
    return max(abs(value - readings_c[nominal_khz]) for value in others)


def main():
    folder = wrdata.run_dir()
    try:
        outputs = settled_outputs(folder)
        readings = {khz: float(conversion.nominal_reading_c(value)[0]) for khz, value in outputs.items()}
        shift = largest_shift_c(readings)
    except ValueError as error:
        fail(str(error))
    for khz in CLOCKS_KHZ:
        emit(f"out_{khz}khz_mv", outputs[khz] * 1e3)
        emit(f"reading_{khz}khz_c", readings[khz])
    emit("shift_c", shift)


if __name__ == "__main__":
    main()
