from talus import conversion, wrdata
from talus.channel_post import PRECHARGED_SAMPLES, settled_output
from talus.figures import emit, fail

SUPPLIES_V = (2.7, 3.6)


def main():
    folder = wrdata.run_dir()
    try:
        low, _ = settled_output(folder / "supply_2.7", PRECHARGED_SAMPLES)
        high, _ = settled_output(folder / "supply_3.6", PRECHARGED_SAMPLES)
    except ValueError as error:
        fail(str(error))
    shift = (high - low) / conversion.SLOPE_V_PER_K
    emit("out_low_mv", low * 1e3)
    emit("out_high_mv", high * 1e3)
    emit("reading_low_c", conversion.nominal_reading_c(low)[0])
    emit("reading_high_c", conversion.nominal_reading_c(high)[0])
    emit("shift_c", shift)
    emit("sensitivity_c_per_v", abs(shift) / (SUPPLIES_V[1] - SUPPLIES_V[0]))


if __name__ == "__main__":
    main()
