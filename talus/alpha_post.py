import numpy as np

from talus import conv_loop, wrdata
from talus.figures import emit, fail

MID_C = 35.0


def slope_at(temps, values, temp_c):
    """Central difference of a sampled curve at one of its temperatures."""
    index = int(np.flatnonzero(np.isclose(temps, temp_c))[0])
    if index == 0 or index == len(temps) - 1:
        raise ValueError(f"{temp_c} C has no neighbours in {temps}")
    return (values[index + 1] - values[index - 1]) / (temps[index + 1] - temps[index - 1])


def ideal_alpha(temps, vbe1, delta_vbe, temp_c=MID_C):
    """The ratio that makes VBE1 + alpha*dVBE flat at temp_c."""
    d_vbe1 = slope_at(temps, vbe1, temp_c)
    d_delta = slope_at(temps, delta_vbe, temp_c)
    if not d_vbe1 < 0 < d_delta:
        raise ValueError(f"slopes {d_vbe1:.4g} and {d_delta:.4g} V/K are not those of a VBE and a PTAT voltage")
    return -d_vbe1 / d_delta


def main():
    folder = wrdata.run_dir()
    try:
        temps, vbe1, delta_vbe = wrdata.read_table(folder / "alpha.dat", 3)
        vbe1, delta_vbe = vbe1 * 1e-3, delta_vbe * 1e-6
        alpha_ideal = ideal_alpha(temps, vbe1, delta_vbe)
    except (ValueError, IndexError) as error:
        fail(str(error))
    alpha = conv_loop.ALPHA
    reference = vbe1 + alpha * delta_vbe
    ratio = conv_loop.mu(delta_vbe, vbe1, alpha)
    emit("alpha_ideal", alpha_ideal)
    emit("alpha_units", alpha)
    emit("vbe1_slope_mv_per_k", slope_at(temps, vbe1, MID_C) * 1e3)
    emit("dvbe_slope_uv_per_k", slope_at(temps, delta_vbe, MID_C) * 1e6)
    emit("reference_mv", reference[np.isclose(temps, MID_C)][0] * 1e3)
    emit("reference_span_mv", (reference.max() - reference.min()) * 1e3)
    emit("mu_0c", ratio[0])
    emit("mu_70c", ratio[-1])


if __name__ == "__main__":
    main()
