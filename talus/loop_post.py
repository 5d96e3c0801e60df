import numpy as np

from talus import loopgain, wrdata
from talus.figures import emit, fail
from talus.noise_bench import OFFSET_LIMIT_V

# the datasheet draws T from about this many points a decade
CURVE_PER_DECADE = 10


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


def loop_gain(folder, phase):
    freq, (v_out, v_outfb) = wrdata.read(folder / f"loop_{phase}_v.dat", 2, complex_values=True)
    freq_i, (i_probe,) = wrdata.read(folder / f"loop_{phase}_i.dat", 1, complex_values=True)
    if not np.allclose(freq.real, freq_i.real):
        raise ValueError(f"{phase}: the two injections use different frequencies")
    return freq.real, loopgain.loop_gain(loopgain.voltage_ratio(v_out, v_outfb), loopgain.current_ratio(i_probe))


def curve(freq, gain, per_decade=CURVE_PER_DECADE):
    """|T| in dB and its phase in degrees, unwrapped from the lowest frequency, at about per_decade points a decade."""
    freq = np.asarray(freq, dtype=float)
    gain = np.asarray(gain, dtype=complex)
    if freq.size < 2 or freq.size != gain.size or not freq[0] > 0 or np.any(np.diff(freq) <= 0):
        raise ValueError("frequency grid missing or not increasing")
    if not np.all(np.isfinite(gain)) or np.any(gain == 0):
        raise ValueError("loop gain not finite")
    phase = np.degrees(np.unwrap(np.angle(gain)))
    phase -= 360 * np.round(phase[0] / 360)
    step = max(1, round((freq.size - 1) / np.log10(freq[-1] / freq[0]) / per_decade))
    return freq[::step], 20 * np.log10(np.abs(gain[::step])), phase[::step]


def main():
    folder = wrdata.run_dir()
    try:
        check_operating_points(folder)
        gains = {phase: loop_gain(folder, phase) for phase in ("transfer", "hold")}
        transfer, hold = (loopgain.margins(*gains[phase]) for phase in ("transfer", "hold"))
        curves = {phase: curve(*gain) for phase, gain in gains.items()}
    except ValueError as error:
        fail(str(error))
    emit("pm_deg", transfer["pm_deg"])
    emit("ugf_hz", transfer["ugf_hz"])
    emit("gain_db", transfer["gain_db"])
    emit("pm_hold_deg", hold["pm_deg"])
    emit("ugf_hold_hz", hold["ugf_hz"])
    print(f"curve: T at about {CURVE_PER_DECADE} points a decade, in dB and in degrees unwrapped from the lowest frequency")
    for phase, parts in curves.items():
        for index, point in enumerate(zip(*parts)):
            for part, value in zip(("hz", "db", "deg"), point):
                emit(f"{phase}_{part}_{index}", value)


if __name__ == "__main__":
    main()
