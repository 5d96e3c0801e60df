import os
import subprocess
import sys

import numpy as np
import pytest

from talus.phases import check

VDD = 3.3
EDGE = 1e-9
PERIOD = 10e-6
ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))


def corners(highs):
    # linear 1 ns edges; a pulse (rise, fall) starts each edge at the given time
    points = [(0.0, 0.0)]
    for rise, fall in sorted(highs):
        points += [(rise, 0.0), (rise + EDGE, VDD), (fall, VDD), (fall + EDGE, 0.0)]
    return points


def sequence(gap12=15e-9, gap21=25e-9, lead1=5e-9, lead2=7e-9, en=((2e-6, 95e-6),), cycles=10):
    # the measured gap runs from 10 % of a fall to 10 % of a rise: 0.8 ns of edge
    highs = {name: [] for name in ("p1", "p1e", "p2", "p2e")}
    for k in range(1, cycles):
        start = k * PERIOD
        if not any(on < start and start + PERIOD < off for on, off in en):
            continue
        p1_rise = start + gap21 + 0.8 * EDGE
        p1_fall = start + PERIOD / 2
        p2_rise = p1_fall + gap12 + 0.8 * EDGE
        p2_fall = start + PERIOD
        highs["p1"].append((p1_rise, p1_fall))
        highs["p1e"].append((p1_rise, p1_fall - lead1))
        highs["p2"].append((p2_rise, p2_fall))
        highs["p2e"].append((p2_rise, p2_fall - lead2))
    return highs, list(en)


def build(highs, en, rst_lows=None, end=100e-6):
    if rst_lows is None:
        rst_lows = []
        for on, off in en:
            first = min(rise for rise, _ in highs["p1"] if rise > on)
            rst_lows.append((first - 2e-9, off + 2e-9))
    shapes = {name: corners(spans) for name, spans in highs.items()}
    shapes["en"] = corners(en)
    rst = [(0.0, VDD)]
    for down, up in rst_lows:
        rst += [(down, VDD), (down + EDGE, 0.0), (up, 0.0), (up + EDGE, VDD)]
    shapes["rst"] = rst
    time = np.unique(np.concatenate([[t for t, _ in points] for points in shapes.values()] + [[end]]))
    waves = {}
    for name, points in shapes.items():
        t, v = zip(*points)
        waves[name] = np.interp(time, t, v, right=v[-1])
    return time, waves


def kinds(result):
    return sorted({kind for kind, _, _ in result["violations"]})


def test_clean_sequence_gives_known_gap_and_lead():
    time, waves = build(*sequence())
    result = check(time, waves, VDD)
    assert result["violations"] == []
    assert result["gap_ns"] == pytest.approx(15.0, abs=0.05)
    assert result["lead_ns"] == pytest.approx(5.0, abs=0.05)
    assert result["first_phase_ok"]


@pytest.mark.parametrize("gap12, gap21", [(12e-9, 30e-9), (30e-9, 12e-9)])
def test_least_gap_in_either_order(gap12, gap21):
    time, waves = build(*sequence(gap12=gap12, gap21=gap21))
    result = check(time, waves, VDD)
    assert result["violations"] == []
    assert result["gap_ns"] == pytest.approx(12.0, abs=0.05)


@pytest.mark.parametrize("lead1, lead2", [(4e-9, 9e-9), (9e-9, 4e-9)])
def test_least_lead_in_either_phase(lead1, lead2):
    time, waves = build(*sequence(lead1=lead1, lead2=lead2))
    result = check(time, waves, VDD)
    assert result["violations"] == []
    assert result["lead_ns"] == pytest.approx(4.0, abs=0.05)


def test_overlap_is_caught():
    time, waves = build(*sequence(gap12=-5e-9))
    result = check(time, waves, VDD)
    assert kinds(result) == ["overlap"]
    assert result["gap_ns"] < 0


def test_short_gap_is_caught():
    time, waves = build(*sequence(gap21=8e-9))
    result = check(time, waves, VDD)
    assert kinds(result) == ["overlap"]
    assert result["gap_ns"] == pytest.approx(8.0, abs=0.05)


def test_swapped_early_edge_is_caught():
    time, waves = build(*sequence(lead2=-2e-9))
    result = check(time, waves, VDD)
    assert kinds(result) == ["early"]
    assert result["lead_ns"] == pytest.approx(-2.0, abs=0.05)


def test_short_lead_is_caught():
    time, waves = build(*sequence(lead1=2e-9))
    assert kinds(check(time, waves, VDD)) == ["early"]


def test_p2_first_after_enable_is_caught():
    highs, en = sequence()
    highs["p2"].insert(0, (6e-6, 10e-6))
    highs["p2e"].insert(0, (6e-6, 9.99e-6))
    time, waves = build(highs, en)
    result = check(time, waves, VDD)
    assert kinds(result) == ["first"]
    assert not result["first_phase_ok"]


def test_phase_high_while_disabled_is_caught():
    highs, en = sequence(en=((2e-6, 45e-6), (62e-6, 95e-6)))
    highs["p1"].append((50e-6, 51e-6))
    highs["p1e"].append((50e-6, 50.99e-6))
    time, waves = build(highs, en)
    result = check(time, waves, VDD)
    assert kinds(result) == ["held"]
    assert result["violations"][0][1] == pytest.approx(50e-6, abs=2e-9)


def test_reset_low_while_disabled_is_caught():
    highs, en = sequence(en=((2e-6, 45e-6), (62e-6, 95e-6)))
    time, waves = build(highs, en, rst_lows=[(9e-6, 50e-6), (69e-6, 95e-6)])
    assert kinds(check(time, waves, VDD)) == ["held"]


def test_reset_rising_late_is_allowed_within_50_ns():
    highs, en = sequence(en=((2e-6, 45e-6), (62e-6, 95e-6)))
    time, waves = build(highs, en, rst_lows=[(9e-6, 45e-6 + 40e-9), (69e-6, 95e-6)])
    assert check(time, waves, VDD)["violations"] == []


def run_post(folder):
    env = dict(os.environ, SIGNOFF_DIR=str(folder), SIGNOFF_VDD=str(VDD), PYTHONPATH=ROOT)
    return subprocess.run([sys.executable, "-m", "talus.phases_post"], cwd=ROOT, env=env,
                          capture_output=True, text=True)


def write_dat(path, time, waves):
    names = ("clk", "en", "p1", "p1e", "p2", "p2e", "rst")
    waves = dict(waves, clk=np.zeros_like(time))
    columns = []
    for name in names:
        columns += [time, waves[name]]
    np.savetxt(path, np.column_stack(columns), fmt="%.12e")


def test_post_prints_figures(tmp_path):
    time, waves = build(*sequence())
    write_dat(tmp_path / "phases.dat", time, waves)
    result = run_post(tmp_path)
    assert result.returncode == 0, result.stderr
    figures = dict(line.split(" = ") for line in result.stdout.splitlines() if " = " in line)
    assert float(figures["violations"]) == 0
    assert float(figures["gap_ns"]) == pytest.approx(15.0, abs=0.05)
    assert float(figures["lead_ns"]) == pytest.approx(5.0, abs=0.05)
    assert float(figures["first_phase_ok"]) == 1


def test_post_fails_on_missing_file(tmp_path):
    result = run_post(tmp_path)
    assert result.returncode != 0
    assert "violations" not in result.stdout


def test_post_fails_on_garbled_file(tmp_path):
    (tmp_path / "phases.dat").write_text("0 0 0 0\n1e-9 3.3 nan x\n")
    result = run_post(tmp_path)
    assert result.returncode != 0
    assert "violations" not in result.stdout


def test_post_fails_on_short_row_count(tmp_path):
    time, waves = build(*sequence())
    write_dat(tmp_path / "phases.dat", time, waves)
    text = (tmp_path / "phases.dat").read_text().splitlines()
    (tmp_path / "phases.dat").write_text("\n".join(text[:-1] + [text[-1].rsplit(" ", 2)[0]]) + "\n")
    result = run_post(tmp_path)
    assert result.returncode != 0
