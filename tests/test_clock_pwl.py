import re
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "scripts"))
import clock_pwl  # noqa: E402

UNITS = {"n": 1e-9, "u": 1e-6}


def evaluate(token, period, vdd=3.3):
    """A corner of the generated source as ngspice's parameter expressions give it."""
    expr = token.strip("{}").replace("vdd", repr(vdd)).replace("period", repr(period))
    expr = re.sub(r"(\d+(?:\.\d+)?)([nu])\b", lambda m: f"({m.group(1)}*{UNITS[m.group(2)]})", expr)
    return eval(expr, {"__builtins__": {}})


def pulse(period, vdd, cycles):
    """Corners of pulse(0 vdd period/2 5n 5n period/2-5n period), the source that the clock replaces."""
    points = [(0.0, 0.0)]
    for k in range(cycles):
        start = period / 2 + k * period
        points += [(start, 0.0), (start + 5e-9, vdd), (start + 5e-9 + period / 2 - 5e-9, vdd),
                   (start + period / 2 + 5e-9, 0.0)]
    return points


def test_committed_source_is_the_generator_output():
    assert (ROOT / "benches" / "clock_pwl.spice").read_text() == clock_pwl.text()


@pytest.mark.parametrize("period", [10e-6, 1e-3 / 90, 1e-3 / 110])
def test_corners_are_those_of_the_pulse(period):
    corners = [(evaluate(t, period), evaluate(v, period)) for t, v in clock_pwl.corners()]
    expected = pulse(period, 3.3, clock_pwl.CYCLES)
    assert len(corners) == len(expected)
    for (t, v), (te, ve) in zip(corners, expected):
        assert t == pytest.approx(te, abs=1e-15)
        assert v == ve


def test_corners_rise_in_time():
    times = [evaluate(t, 10e-6) for t, _ in clock_pwl.corners()]
    assert all(b > a for a, b in zip(times, times[1:]))


def test_clock_covers_the_longest_transient():
    # the settle bench runs 812 us at 100 kHz, the clock bench 10.5 periods at 90 kHz
    last = evaluate(clock_pwl.corners()[-1][0], 10e-6)
    assert last > 812e-6 and evaluate(clock_pwl.corners()[-1][0], 1e-3 / 90) > 10.5e-3 / 90
