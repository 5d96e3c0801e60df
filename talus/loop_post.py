import numpy as np

from talus import loopgain, wrdata
from talus.figures import emit, fail
from talus.noise_bench import OFFSET_LIMIT_V


def check_operating_points(folder):
    """With unity feedback through the OUT-to-VG inductor, OUT sits at VCM plus the offset (microvolts);
    beyond the noise bench's limit ngspice returned a point that is not the loop's equilibrium."""
    hold, vout_mv, _idd = wrdata.read_table(folder / "loop_op.dat", 3)
    if sorted(hold.tolist()) != [0.0, 1.0]:
        raise ValueError("loop_op.dat: expected one operating point in each phase")
    for phase, offset in zip(hold, vout_mv):
        if abs(offset) * 1e-3 > OFFSET_LIMIT_V:
            name = "hold" if phase else "transfer"
            raise ValueError(f"{name}: V(OUT) - V(VCM) = {offset:.2f} mV at the operating point")


def phase_margins(folder, phase):
    freq, (v_out, v_outfb) = wrdata.read(folder / f"loop_{phase}_v.dat", 2, complex_values=True)
    freq_i, (i_probe,) = wrdata.read(folder / f"loop_{phase}_i.dat", 1, complex_values=True)
    if not np.allclose(freq.real, freq_i.real):
        raise ValueError(f"{phase}: the two injections use different frequencies")
    gain = loopgain.loop_gain(loopgain.voltage_ratio(v_out, v_outfb), loopgain.current_ratio(i_probe))
    return loopgain.margins(freq.real, gain)


def main():
    folder = wrdata.run_dir()
    try:
        check_operating_points(folder)
        transfer = phase_margins(folder, "transfer")
        hold = phase_margins(folder, "hold")
    except ValueError as error:
        fail(str(error))
    emit("pm_deg", transfer["pm_deg"])
    emit("ugf_hz", transfer["ugf_hz"])
    emit("gain_db", transfer["gain_db"])
    emit("pm_hold_deg", hold["pm_deg"])
    emit("ugf_hold_hz", hold["ugf_hz"])


if __name__ == "__main__":
    main()
