import numpy as np
import pytest

from talus import channel_post, conversion, loop_post, loopgain, mismatch_post, settle_post, supply_post

VDD = 3.3
PERIOD = 10e-6
SLOPE = conversion.SLOPE_V_PER_K
LEAD = 18e-9


def transient(final, start=0.045, cycles=20, steps=400):
    """Time, OUT, VCM and P1E of a filter settling to final along its pole, one P1 sample a cycle."""
    time = np.linspace(0, (cycles + 0.5) * PERIOD, (2 * cycles + 1) * steps // 2 + 1)
    phase = (time - PERIOD / 2) % PERIOD
    running = time >= PERIOD / 2
    p1e = np.where(running & (phase < PERIOD / 2 - 8e-9), VDD, 0.0)
    cycle = np.floor((time - PERIOD / 2) / PERIOD).clip(0)
    out = 0.8 + final + (start - final) * (1 / 1.2) ** cycle
    return time, out, np.full_like(time, 0.8), p1e


def write(path, *waves):
    time = waves[0]
    np.savetxt(path, np.column_stack([column for wave in waves[1:] for column in (time, wave)]))


def printed(capsys):
    return {name: float(value) for name, value in
            (line.split(" = ") for line in capsys.readouterr().out.splitlines() if " = " in line)}


def run(module, folder, monkeypatch, capsys, *argv):
    monkeypatch.setenv("SIGNOFF_DIR", str(folder))
    monkeypatch.setattr("sys.argv", ["post", *argv])
    module.main()
    return printed(capsys)


# channel and mismatch: the error after trim at each temperature

@pytest.mark.parametrize("bow", [0.2, -0.4])
def test_channel_error_after_trim_at_each_temperature(tmp_path, monkeypatch, capsys, bow):
    for temp in conversion.TEMPS_C:
        final = (temp + 273.15 + (bow if temp == 35 else 0.0)) * SLOPE
        write(tmp_path / f"channel_{temp:g}", *transient(final))
    figures = run(channel_post, tmp_path, monkeypatch, capsys)
    errors = [figures[f"trimmed_error_{channel_post.label(temp)}c"] for temp in conversion.TEMPS_C]
    assert errors == pytest.approx([0, 0, bow, 0, 0], abs=1e-4)
    assert figures["trim_error_c"] == pytest.approx(abs(bow), abs=1e-4)
    assert figures["reading_17p5c"] == pytest.approx(17.5, abs=1e-4)


def test_channel_missing_temperature_fails(tmp_path, monkeypatch, capsys):
    for temp in conversion.TEMPS_C[:-1]:
        write(tmp_path / f"channel_{temp:g}", *transient((temp + 273.15) * SLOPE))
    with pytest.raises(SystemExit):
        run(channel_post, tmp_path, monkeypatch, capsys)


@pytest.mark.parametrize("offset_c", [0.1, -0.2])
def test_mismatch_error_after_trim_at_each_temperature(tmp_path, monkeypatch, capsys, offset_c):
    temps = np.array(conversion.TEMPS_C)
    # OUT - VCM = dVBE + 2·Vos, so an offset of half the step at 52.5 C moves that reading by offset_c
    offset = np.where(temps == 52.5, offset_c * SLOPE / 2, 0.0) * 1e6
    np.savetxt(tmp_path / "mismatch.dat", np.column_stack([temps, (temps + 273.15) * SLOPE * 1e6, offset]))
    figures = run(mismatch_post, tmp_path, monkeypatch, capsys)
    errors = [figures[f"trimmed_error_{channel_post.label(temp)}c"] for temp in temps]
    assert errors == pytest.approx([0, 0, 0, offset_c, 0], abs=1e-9)
    assert figures["trim_error_c"] == pytest.approx(abs(offset_c), abs=1e-9)


def test_mismatch_garbled_table_fails(tmp_path, monkeypatch, capsys):
    (tmp_path / "mismatch.dat").write_text("0 48.9 0.1\n17.5 x 0.1\n")
    with pytest.raises(SystemExit):
        run(mismatch_post, tmp_path, monkeypatch, capsys)


# supply: the nominal reading at each end of the supply range

@pytest.mark.parametrize("shift_c", [0.05, -0.1])
def test_supply_readings(tmp_path, monkeypatch, capsys, shift_c):
    low = (27 + 273.15) * SLOPE
    write(tmp_path / "supply_2.7", *transient(low, start=low, cycles=10))
    write(tmp_path / "supply_3.6", *transient(low + shift_c * SLOPE, start=low, cycles=10))
    figures = run(supply_post, tmp_path, monkeypatch, capsys)
    assert figures["reading_low_c"] == pytest.approx(27.0, abs=1e-6)
    assert figures["reading_high_c"] == pytest.approx(27.0 + shift_c, abs=1e-5)
    assert figures["shift_c"] == pytest.approx(shift_c, abs=1e-5)


def test_supply_missing_run_fails(tmp_path, monkeypatch, capsys):
    write(tmp_path / "supply_2.7", *transient(0.054, cycles=10))
    with pytest.raises(SystemExit):
        run(supply_post, tmp_path, monkeypatch, capsys)


# settle: each P1 sample after EN

def test_settle_samples_from_enable(tmp_path, monkeypatch, capsys):
    final, start, en_s = 0.0547, 0.0, 12e-6
    time, out, vcm, p1e = transient(final, start=start, cycles=80)
    write(tmp_path / "settle.dat", time, out, vcm, p1e, np.where(time >= en_s, VDD, 0.0))
    figures = run(settle_post, tmp_path, monkeypatch, capsys)
    count = int(figures["samples"])
    assert count == 80
    for index in (0, 5, 79):
        # the k-th fall of P1E ends cycle k, a period after the first, read 18 ns ahead
        assert figures[f"sample_us_{index}"] == pytest.approx((PERIOD * (index + 1) - LEAD - en_s) * 1e6, abs=0.03)
        expected = final + (start - final) / 1.2 ** index
        assert figures[f"sample_mv_{index}"] == pytest.approx(expected * 1e3, rel=1e-8)
        assert figures[f"distance_c_{index}"] == pytest.approx(abs(expected - final) / SLOPE, rel=1e-8, abs=1e-9)
    assert f"sample_mv_{count}" not in figures


def test_settle_without_enable_edge_fails(tmp_path, monkeypatch, capsys):
    time, out, vcm, p1e = transient(0.0547, cycles=80)
    write(tmp_path / "settle.dat", time, out, vcm, p1e, np.zeros_like(time))
    with pytest.raises(SystemExit):
        run(settle_post, tmp_path, monkeypatch, capsys)


# loop: T as the datasheet draws it

FREQS = np.logspace(1, 9, 321)


def one_pole(freqs, gain=1e4, pole_hz=10.0):
    return gain / (1 + 1j * freqs / pole_hz)


def test_curve_of_one_pole():
    freqs, db, deg = loop_post.curve(FREQS, one_pole(FREQS))
    assert freqs.size == 81 and freqs[1] / freqs[0] == pytest.approx(10 ** 0.1, rel=1e-12)
    assert db[0] == pytest.approx(80 - 10 * np.log10(2), abs=1e-9)
    assert deg[0] == pytest.approx(-45.0, abs=1e-9)
    # a decade of gain a decade of frequency: unity at 100 kHz
    assert db[40] == pytest.approx(0.0, abs=1e-3) and deg[40] == pytest.approx(-90.0, abs=0.01)


def test_curve_phase_runs_on_past_minus_180():
    gain = one_pole(FREQS) / (1 + 1j * FREQS / 1e3) ** 2
    _, _, deg = loop_post.curve(FREQS, gain)
    assert np.all(np.diff(deg) < 0)
    assert deg[-1] == pytest.approx(-270.0, abs=0.01)


@pytest.mark.parametrize("freqs, gain", [(FREQS, np.where(FREQS > 1e5, np.nan, 1.0)), (FREQS[::-1], one_pole(FREQS)),
                                         (FREQS[:5], one_pole(FREQS)), (FREQS, np.zeros(321))])
def test_curve_of_garbled_sweep_fails(freqs, gain):
    with pytest.raises(ValueError):
        loop_post.curve(freqs, gain)


def write_loop(folder, phase, freqs, gain):
    # with Tv = Ti = 2T + 1 the double injection gives back T
    both = 2 * gain + 1
    for name, vectors in ((f"loop_{phase}_v.dat", [-both, np.ones_like(both)]), (f"loop_{phase}_i.dat", [-1 / (both + 1)])):
        np.savetxt(folder / name, np.column_stack([part for vector in vectors
                                                   for part in (freqs, vector.real, vector.imag)]))


def test_loop_post_prints_both_curves(tmp_path, monkeypatch, capsys):
    (tmp_path / "loop_op.dat").write_text("0 0.0042 17.58\n1 -0.0031 17.58\n")
    write_loop(tmp_path, "transfer", FREQS, one_pole(FREQS))
    write_loop(tmp_path, "hold", FREQS, one_pole(FREQS, pole_hz=20.0))
    figures = run(loop_post, tmp_path, monkeypatch, capsys)
    assert figures["pm_deg"] == pytest.approx(loopgain.margins(FREQS, one_pole(FREQS))["pm_deg"], rel=1e-5)
    assert figures["transfer_db_0"] == pytest.approx(80 - 10 * np.log10(2), abs=1e-4)
    assert figures["hold_deg_0"] == pytest.approx(-np.degrees(np.arctan(0.5)), abs=1e-4)
    assert figures["hold_hz_80"] == pytest.approx(1e9) and "hold_hz_81" not in figures
