import numpy as np
import pytest

from talus import clock_post, conversion

VDD = 3.3
START = 0.0545


def write_transient(path, khz, final, cycles=20, steps=400):
    """wrdata columns of a first-order SC filter settling to final, clock starting low for half a period."""
    period = 1e-3 / khz
    time = np.linspace(0, (cycles + 0.5) * period, (2 * cycles + 1) * steps // 2 + 1)
    phase = (time - period / 2) % period
    running = time >= period / 2
    p1e = np.where(running & (phase < period / 2 - 8e-9), VDD, 0.0)
    cycle = np.floor((time - period / 2) / period).clip(0)
    out = 0.8 + final + (START - final) * (1 / 1.2) ** cycle
    vcm = np.full_like(time, 0.8)
    np.savetxt(path, np.column_stack([time, out, time, vcm, time, p1e]))


def write_core(path, khz, slope_p1, slope_p2, cycles=10, steps=2000):
    """VBE nodes whose difference ramps at a fixed slope through each phase, p1e and p2e alternating."""
    period = 1e-3 / khz
    time = np.linspace(0, (cycles + 0.5) * period, (2 * cycles + 1) * steps // 2 + 1)
    phase = (time - period / 2) % period
    running = time >= period / 2
    in_p1 = running & (phase < period / 2 - 8e-9)
    in_p2 = running & (phase >= period / 2) & (phase < period - 8e-9)
    p1e = np.where(in_p1, VDD, 0.0)
    p2e = np.where(in_p2, VDD, 0.0)
    since = np.where(phase < period / 2, phase, phase - period / 2).clip(max=period / 2 - 8e-9)
    first_half = phase < period / 2
    dvbe = 0.0547 + np.where(running, np.where(first_half, slope_p1, slope_p2) * since, 0.0)
    vbe2 = np.full_like(time, 0.62)
    np.savetxt(path, np.column_stack([time, vbe2 + dvbe, time, vbe2, time, p1e, time, p2e]))


def write_clocks(folder, finals, slopes=(0.0, 0.0)):
    for khz, final in finals.items():
        write_transient(folder / f"clock_{khz}", khz, final)
        write_core(folder / f"core_{khz}", khz, *slopes)
    return folder


def test_settled_output_at_each_clock(tmp_path):
    finals = {90: 0.05475, 100: 0.05470, 110: 0.05462}
    outputs = clock_post.settled_outputs(write_clocks(tmp_path, finals))
    for khz, final in finals.items():
        assert outputs[khz] == pytest.approx(final, abs=1e-9)


@pytest.mark.parametrize("low, high", [(0.05, -0.08), (-0.08, 0.05)])
def test_larger_shift_either_side(low, high):
    readings = {90: 32.0 + low, 100: 32.0, 110: 32.0 + high}
    assert clock_post.largest_shift_c(readings) == pytest.approx(0.08, abs=1e-12)


def test_shift_in_celsius_from_the_transients(tmp_path, monkeypatch, capsys):
    slope = conversion.SLOPE_V_PER_K
    write_clocks(tmp_path, {90: 0.0547 + 0.04 * slope, 100: 0.0547, 110: 0.0547 - 0.09 * slope})
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    clock_post.main()
    figures = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    assert float(figures["shift_c"]) == pytest.approx(0.09, abs=1e-4)
    assert float(figures["out_110khz_mv"]) == pytest.approx(54.7 - 0.09 * slope * 1e3, abs=1e-4)


def test_nominal_clock_missing_fails():
    with pytest.raises(ValueError):
        clock_post.largest_shift_c({90: 32.1, 110: 31.9})
    with pytest.raises(ValueError):
        clock_post.largest_shift_c({100: 32.0})


def test_missing_or_short_transient_fails(tmp_path, monkeypatch):
    write_clocks(tmp_path, {90: 0.0547, 100: 0.0547})
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    with pytest.raises(SystemExit):
        clock_post.main()
    write_transient(tmp_path / "clock_110", 110, 0.0547, cycles=6)
    with pytest.raises(SystemExit):
        clock_post.main()


@pytest.mark.parametrize("slope_p1, slope_p2", [(20.0, -5.0), (-5.0, 20.0)])
def test_core_drift_over_the_last_microsecond(tmp_path, slope_p1, slope_p2):
    write_core(tmp_path / "core_100", 100, slope_p1, slope_p2)
    drift = clock_post.core_drift_v(tmp_path / "core_100")
    assert drift["p1"] == pytest.approx(slope_p1 * 1e-6, rel=5e-3)
    assert drift["p2"] == pytest.approx(slope_p2 * 1e-6, rel=5e-3)


@pytest.mark.parametrize("slopes", [(8.0, -2.0), (-2.0, 8.0)])
def test_worst_core_drift_in_celsius(tmp_path, monkeypatch, capsys, slopes):
    write_clocks(tmp_path, {90: 0.0547, 100: 0.0547, 110: 0.0547}, slopes)
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    clock_post.main()
    figures = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    expected = 8.0 * 1e-6 / conversion.SLOPE_V_PER_K
    assert float(figures["core_drift_c"]) == pytest.approx(expected, rel=5e-3)
    assert float(figures["core_drift_p1_100khz_c"]) == pytest.approx(slopes[0] * 1e-6 / conversion.SLOPE_V_PER_K,
                                                                     rel=5e-3)


def test_core_record_without_phases_fails(tmp_path):
    time = np.linspace(0, 100e-6, 1001)
    flat = np.zeros_like(time)
    np.savetxt(tmp_path / "core_100", np.column_stack([time, flat + 0.7, time, flat + 0.64, time, flat, time, flat]))
    with pytest.raises(ValueError):
        clock_post.core_drift_v(tmp_path / "core_100")
    (tmp_path / "core_90").write_text("0 0.7 0 0.64\n")
    with pytest.raises(ValueError):
        clock_post.core_drift_v(tmp_path / "core_90")
