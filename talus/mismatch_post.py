import numpy as np

from talus import conversion, wrdata
from talus.channel_post import label
from talus.figures import emit, fail


def main():
    folder = wrdata.run_dir()
    try:
        temps, delta_vbe, offset = wrdata.read_table(folder / "mismatch.dat", 3)
        delta_vbe, offset = delta_vbe * 1e-6, offset * 1e-6
        if not np.allclose(temps, conversion.TEMPS_C):
            raise ValueError(f"temperatures {temps} are not {conversion.TEMPS_C}")
        # OUT - VCM = (C1/C2)·dVBE + (1 + C1/C2)·Vos with C1 = C2
        outputs = delta_vbe + 2.0 * offset
        readings = conversion.nominal_reading_c(outputs)
        trim = conversion.trim_error_c(temps, readings)
        trimmed = conversion.trimmed_readings_c(temps, readings) - temps
    except ValueError as error:
        fail(str(error))
    emit("offset_max_uv", np.max(np.abs(offset)) * 1e6)
    emit("raw_error_c", conversion.raw_error_c(temps, readings))
    emit("trim_error_c", abs(trim))
    for temp_c, error in zip(conversion.TEMPS_C, trimmed):
        emit(f"trimmed_error_{label(temp_c)}c", error)


if __name__ == "__main__":
    main()
