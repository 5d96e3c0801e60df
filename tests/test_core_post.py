import math

import numpy as np
import pytest

from talus import core_post

START = 10e-6
FINAL = 0.055
IDD = 7.5e-6


def rising_core(tau, stop=1.21e-3, steps=24001, overshoot=0.0):
    """dvbe of a core that starts at START with time constant tau, optionally ringing."""
    time = np.linspace(0, stop, steps)
    since = np.clip(time - START, 0, None)
    dvbe = FINAL * (1 - np.exp(-since / tau) * np.cos(overshoot * since))
    idd = np.where(time >= START, IDD, 1e-12)
    return time, dvbe, idd


def test_exponential_start_reads_tau_ln_100():
    tau = 4e-6
    time, dvbe, idd = rising_core(tau)
    assert core_post.startup_time(time, dvbe, idd, START) == pytest.approx(tau * math.log(100), rel=2e-3)


def test_twice_the_time_constant_reads_twice_the_time():
    short = core_post.startup_time(*rising_core(4e-6), START)
    long = core_post.startup_time(*rising_core(8e-6), START)
    assert long / short == pytest.approx(2, rel=5e-3)


def test_start_from_above():
    time = np.linspace(0, 1.21e-3, 24001)
    since = np.clip(time - START, 0, None)
    dvbe = FINAL * (1 + 3 * np.exp(-since / 5e-6))
    idd = np.full_like(time, IDD)
    assert core_post.startup_time(time, dvbe, idd, START) == pytest.approx(5e-6 * math.log(300), rel=2e-3)


def test_leaving_the_band_again_counts():
    # a ringing start passes through the band before it stays there
    tau, ring = 20e-6, 2 * math.pi / 40e-6
    time, dvbe, idd = rising_core(tau, overshoot=ring)
    measured = core_post.startup_time(time, dvbe, idd, START)
    first_entry = time[np.argmax(np.abs(dvbe - FINAL) <= 0.01 * FINAL)] - START
    assert measured > 2 * first_entry
    outside = np.abs(dvbe - FINAL) > 0.01 * FINAL
    assert measured == pytest.approx(time[np.flatnonzero(outside)[-1]] - START, abs=2 * (time[1] - time[0]))


def test_dead_core_is_no_fast_start():
    time = np.linspace(0, 1.21e-3, 2001)
    dvbe = np.full_like(time, 1e-4)
    idd = np.full_like(time, 2e-12)
    with pytest.raises(core_post.NotStarted):
        core_post.startup_time(time, dvbe, idd, START)


def test_large_dvbe_without_current_is_dead():
    time, dvbe, _ = rising_core(4e-6)
    with pytest.raises(core_post.NotStarted):
        core_post.startup_time(time, dvbe, np.full_like(time, 1e-8), START)


def test_core_still_moving_at_the_end_fails():
    time, dvbe, idd = rising_core(400e-6)
    with pytest.raises(core_post.NotStarted):
        core_post.startup_time(time, dvbe, idd, START)


def test_garbled_waveforms_fail():
    with pytest.raises(ValueError):
        core_post.startup_time([0, 1e-6], [0, 0.05, 0.05], [1e-5, 1e-5], 0)
    with pytest.raises(ValueError):
        core_post.startup_time([0, 2e-6, 1e-6], [0, 0.05, 0.05], [1e-5] * 3, 0)
    with pytest.raises(ValueError):
        core_post.startup_time([0, 1e-6, 2e-6], [0, 0.05, 0.05], [1e-5] * 3, 2e-6)


def test_phase_or_reset_edge_fails():
    time = np.linspace(0, 100e-6, 101)
    low = np.zeros_like(time)
    high = np.full_like(time, 3.3)
    core_post.check_idle(time, low, low, high, START, 3.3)
    p1 = np.where(time > 50e-6, 3.3, 0.0)
    with pytest.raises(ValueError):
        core_post.check_idle(time, p1, low, high, START, 3.3)
    with pytest.raises(ValueError):
        core_post.check_idle(time, low, p1, high, START, 3.3)
    with pytest.raises(ValueError):
        core_post.check_idle(time, low, low, 3.3 - p1, START, 3.3)


def write_record(path, time, waves):
    columns = []
    for wave in waves:
        columns += [time, wave]
    np.savetxt(path, np.column_stack(columns))


def run_post(tmp_path, monkeypatch, capsys, waves):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    time = waves[0]
    write_record(tmp_path / "core.dat", time, waves[1:])
    core_post.main()
    return dict(line.split(" = ") for line in capsys.readouterr().out.splitlines() if " = " in line)


def bench_waves(dvbe_scale=1.0, idd=IDD):
    time, dvbe, _ = rising_core(4e-6, steps=6001)
    vdd = np.full_like(time, 3.3)
    en = np.where(time >= START, 3.3, 0.0)
    low = np.zeros_like(time)
    return [time, vdd, en, dvbe * dvbe_scale, np.full_like(time, idd), np.full_like(time, 1.5e-6), low, low, vdd]


def test_post_prints_the_start_up(tmp_path, monkeypatch, capsys):
    figures = run_post(tmp_path, monkeypatch, capsys, bench_waves())
    assert float(figures["startup_us"]) == pytest.approx(4 * math.log(100), rel=0.02)
    assert float(figures["dvbe_mv"]) == pytest.approx(55, rel=1e-3)


def test_post_prints_a_dead_core_as_a_failure(tmp_path, monkeypatch, capsys):
    figures = run_post(tmp_path, monkeypatch, capsys, bench_waves(dvbe_scale=1e-3, idd=3e-12))
    assert float(figures["startup_us"]) == core_post.NOT_STARTED_US


def test_post_fails_on_a_missing_or_garbled_record(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    with pytest.raises(SystemExit) as missing:
        core_post.main()
    assert missing.value.code != 0
    (tmp_path / "core.dat").write_text("0 1 0 2\n1 x 1 4\n")
    with pytest.raises(SystemExit) as garbled:
        core_post.main()
    assert garbled.value.code != 0
