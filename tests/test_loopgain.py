import numpy as np
import pytest

from talus import loopgain

GM, RO, CO, CB, C, CP = 200e-6, 50e6, 60e-12, 17e-12, 100e-12, 2e-12


def solve(freq, v_inj, i_inj, gm=GM):
    """Nodal solve of an OTA loop broken by the bench's two probes; returns v(out), v(outfb), v(vg), i(vprobe)."""
    s = 2j * np.pi * freq
    a = np.array([
        [1 / RO + s * CO, 0, gm, -1],
        [0, s * CB + s * C, -s * C, 1],
        [0, -s * C, s * CP + s * C, 0],
        [-1, 1, 0, 0],
    ], dtype=complex)
    return np.linalg.solve(a, np.array([i_inj, 0, 0, v_inj], dtype=complex))


def return_ratio(freq):
    # the transconductor replaced by a unit current leaving out
    s = 2j * np.pi * freq
    a = np.array([
        [1 / RO + s * CO, 0, 0, -1],
        [0, s * CB + s * C, -s * C, 1],
        [0, -s * C, s * CP + s * C, 0],
        [-1, 1, 0, 0],
    ], dtype=complex)
    v_vg = np.linalg.solve(a, np.array([-1, 0, 0, 0], dtype=complex))[2]
    return -GM * v_vg


FREQS = np.logspace(1, 9, 161)


def double_injection(freqs):
    tv, ti = [], []
    for f in freqs:
        v_out, v_outfb, _, _ = solve(f, 1.0, 0.0)
        tv.append(loopgain.voltage_ratio(v_out, v_outfb))
        i_probe = solve(f, 0.0, 1.0)[3]
        ti.append(loopgain.current_ratio(i_probe))
    return loopgain.loop_gain(np.array(tv), np.array(ti))


def test_double_injection_equals_return_ratio():
    measured = double_injection(FREQS)
    expected = np.array([return_ratio(f) for f in FREQS])
    assert np.allclose(measured, expected, rtol=1e-9)


def test_voltage_probe_alone_reads_high():
    # the loading of OUTFB by OUT makes Tv alone optimistic near the crossover
    f = 1e6
    v_out, v_outfb, _, _ = solve(f, 1.0, 0.0)
    assert abs(loopgain.voltage_ratio(v_out, v_outfb)) > 1.1 * abs(return_ratio(f))


def test_margins_of_two_pole_loop():
    freqs = np.logspace(0, 9, 2001)
    a0, p1, p2 = 1e4, 30.0, 1e6
    gain = a0 / ((1 + 1j * freqs / p1) * (1 + 1j * freqs / p2))
    result = loopgain.margins(freqs, gain)
    wu = np.sqrt(-(p1 ** 2 + p2 ** 2) / 2 + np.sqrt(((p1 ** 2 + p2 ** 2) / 2) ** 2 + (a0 ** 2 - 1) * p1 ** 2 * p2 ** 2))
    pm = 180 - np.degrees(np.arctan(wu / p1) + np.arctan(wu / p2))
    assert result["ugf_hz"] == pytest.approx(wu, rel=2e-3)
    assert result["pm_deg"] == pytest.approx(pm, abs=0.2)
    assert result["gain_db"] == pytest.approx(80.0, abs=0.01)


def test_inverted_loop_fails():
    freqs = np.logspace(0, 9, 2001)
    gain = 1e4 / ((1 + 1j * freqs / 30) * (1 + 1j * freqs / 1e6))
    with pytest.raises(ValueError):
        loopgain.margins(freqs, -gain)


def test_swapped_current_ratio_misses():
    f = 3e5
    v_out, v_outfb, _, _ = solve(f, 1.0, 0.0)
    i_probe = solve(f, 0.0, 1.0)[3]
    tv = loopgain.voltage_ratio(v_out, v_outfb)
    wrong = loopgain.loop_gain(tv, 1 / loopgain.current_ratio(i_probe))
    assert abs(wrong - return_ratio(f)) > 0.2 * abs(return_ratio(f))


def test_bad_inputs_fail():
    freqs = np.logspace(0, 6, 50)
    with pytest.raises(ValueError):
        loopgain.margins(freqs[::-1], np.ones(50) * 10)
    with pytest.raises(ValueError):
        loopgain.margins(freqs, np.full(50, np.nan))
    with pytest.raises(ValueError):
        loopgain.margins(freqs, np.full(50, 10.0))
    with pytest.raises(ValueError):
        loopgain.margins(freqs, np.full(50, 0.5))
