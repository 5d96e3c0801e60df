import math

import numpy as np
import pytest

from talus import conversion, model_bench, settling

HEADER = "* tt\n.lib models.lib mos_tt\n.option seed=1\n.temp 27\n.param vdd=3.3\n"


def test_header_takes_the_new_temperature():
    text = model_bench.header_at(HEADER, 52.5)
    assert ".temp 52.5" in text.splitlines()
    assert ".temp 27" not in text
    assert ".param vdd=3.3" in text


@pytest.mark.parametrize("header", [HEADER.replace(".temp 27\n", ""), HEADER + ".temp 70\n"])
def test_header_without_exactly_one_temperature_fails(header):
    with pytest.raises(ValueError, match="temp"):
        model_bench.header_at(header, 0.0)


def test_channel_fixture_loses_its_own_includes():
    body = model_bench.channel_body()
    includes = [line for line in body.splitlines() if line.startswith(".include")]
    assert includes == [f".include {model_bench.ROOT / 'circuits' / 'talus_channel.spice'}",
                        f".include {model_bench.ROOT / 'benches' / 'clock_pwl.spice'}"]
    assert "xdut vdd 0 en clk vcm out talus_channel" in body


def junction(temp_c, n, offset, resistance, beta, collector):
    collector = np.asarray(collector, dtype=float)
    emitter = collector * (1 + 1 / beta)
    vt = conversion.BOLTZMANN * (temp_c + conversion.ZERO_CELSIUS) / conversion.CHARGE
    return collector, emitter, n * vt * np.log(collector) + offset + resistance * emitter


def test_fit_returns_the_junction_it_was_given():
    points = junction(70.0, 1.0306, 1.04, 40.0, 800.0, [3.3e-6, 1.17e-6, 0.41e-6])
    n, offset, resistance = model_bench.junction_fit(*points, 70.0)
    assert n == pytest.approx(1.0306, rel=1e-9)
    assert offset == pytest.approx(1.04, rel=1e-9)
    assert resistance == pytest.approx(40.0, rel=1e-6)


def test_fit_tells_twice_the_resistance_and_the_temperature():
    currents = [3.3e-6, 1.17e-6, 0.41e-6]
    single = model_bench.junction_fit(*junction(0.0, 1.01, 1.1, 30.0, 800.0, currents), 0.0)
    double = model_bench.junction_fit(*junction(0.0, 1.01, 1.1, 60.0, 800.0, currents), 0.0)
    assert double[2] / single[2] == pytest.approx(2.0, rel=1e-6)
    assert double[0] == pytest.approx(single[0], rel=1e-9)
    # read at the wrong temperature, the same points give n scaled by the ratio of the temperatures
    wrong = model_bench.junction_fit(*junction(0.0, 1.01, 1.1, 30.0, 800.0, currents), 70.0)
    assert wrong[0] == pytest.approx(1.01 * 273.15 / 343.15, rel=1e-9)


@pytest.mark.parametrize("change", ["nan", "two points", "equal currents", "negative", "emitter below collector"])
def test_fit_refuses_garbled_points(change):
    collector, emitter, voltages = (list(values) for values in junction(27.0, 1.02, 1.0, 30.0, 800.0, [3e-6, 1e-6, 3e-7]))
    if change == "nan":
        voltages[1] = math.nan
    elif change == "two points":
        collector, emitter, voltages = collector[:2], emitter[:2], voltages[:2]
    elif change == "equal currents":
        collector[2] = collector[1]
    elif change == "negative":
        collector[0] = -collector[0]
    else:
        emitter[0] = 0.5 * collector[0]
    with pytest.raises(ValueError):
        model_bench.junction_fit(collector, emitter, voltages, 27.0)


def test_unit_current_inverts_the_fitted_law():
    vt = conversion.BOLTZMANN * 300.15 / conversion.CHARGE
    voltage = 1.02 * vt * math.log(0.42e-6) + 1.05 + 35.0 * 0.42e-6
    for guess in (1e-9, 0.42e-6, 3e-6):
        assert model_bench.unit_current(voltage, 1.02, 1.05, 35.0, 27.0, guess) == pytest.approx(0.42e-6, rel=1e-9)
    with pytest.raises(ValueError):
        model_bench.unit_current(voltage, 1.02, 1.05, 35.0, 27.0, 0.0)


def test_ota_gain_from_two_points():
    assert model_bench.ota_gain(1e-5, 5e-6, 0.06001, -1e-6) == pytest.approx(1e4, rel=1e-9)
    # VG rising with OUT is positive feedback, not a gain
    with pytest.raises(ValueError):
        model_bench.ota_gain(1e-5, -1e-6, 0.06001, 5e-6)


def channel_waves(final=0.0629, start=0.0626, cycles=8, step=1e-9):
    """Phases of the channel's fixture (P2 first, P1 ending at every 10 us) and signals with known samples."""
    time = np.arange(0.0, (cycles + 0.6) * 10e-6, step)
    phase = np.mod(time, 10e-6)
    vdd = 3.3
    p1e = np.where((phase > 5.05e-6) & (phase < 9.95e-6), vdd, 0.0)
    p2e = np.where((phase > 0.05e-6) & (phase < 4.95e-6), vdd, 0.0)
    pole = 1 / 1.2
    out = final + (start - final) * pole ** (time / 10e-6)
    vbe1 = 0.64 + time
    vbe2 = 0.577 + 2 * time
    ie1 = 3.3e-6 + 1e-3 * time
    ie2 = 3.4e-6 + 2e-3 * time
    return time, out, p1e, p2e, vbe1, vbe2, ie1, ie2


def test_core_is_read_at_the_end_of_its_own_phase():
    waves = channel_waves()
    core = model_bench.sampled_core(*waves, 7)
    lead = settling.READ_LEAD_S
    end_p1 = 70e-6 - 0.05e-6 - lead
    end_p2 = 75e-6 - 0.05e-6 - lead
    assert core["output_v"] == pytest.approx(0.0629, abs=1e-9)
    assert core["vbe1_v"] == pytest.approx(0.64 + end_p1, abs=2e-9)
    assert core["vbe2_v"] == pytest.approx(0.577 + 2 * end_p2, abs=4e-9)
    assert core["ie1_a"] == pytest.approx(3.3e-6 + 1e-3 * end_p1, rel=1e-6)
    assert core["ie2_a"] == pytest.approx(3.4e-6 + 2e-3 * end_p2, rel=1e-6)


def test_core_needs_its_cycles_and_a_live_core():
    waves = channel_waves(cycles=5)
    with pytest.raises(ValueError, match="P1 samples"):
        model_bench.sampled_core(*waves, 7)
    time, out, p1e, p2e, vbe1, vbe2, ie1, ie2 = channel_waves()
    with pytest.raises(ValueError, match="no current"):
        model_bench.sampled_core(time, out, p1e, p2e, vbe1, vbe2, -ie1, ie2, 7)


@pytest.mark.parametrize("readings", [{0.0: 3.0, 70.0: 78.0}, {70.0: 78.0, 0.0: 3.0}])
def test_model_error_is_the_larger_miss_either_way(readings):
    model = [3.2, 21.0, 40.0, 59.0, 77.1]
    error, differences = model_bench.model_error(conversion.TEMPS_C, model, readings)
    assert error == pytest.approx(0.9)
    assert differences[0.0] == pytest.approx(0.2)
    assert differences[70.0] == pytest.approx(-0.9)


def test_model_error_refuses_missing_or_broken_readings():
    model = [3.2, 21.0, 40.0, 59.0, 77.1]
    with pytest.raises(ValueError):
        model_bench.model_error(conversion.TEMPS_C, model[:4], {0.0: 3.0})
    with pytest.raises(ValueError):
        model_bench.model_error(conversion.TEMPS_C, model, {-10.0: 3.0})
    with pytest.raises(ValueError):
        model_bench.model_error(conversion.TEMPS_C, model, {0.0: math.nan})
    with pytest.raises(ValueError):
        model_bench.model_error(conversion.TEMPS_C, model, {})


def test_figures_must_be_finite_numbers_or_names():
    model_bench.check_finite({"corner": "tt", "nf": [1.01, 1.02], "noise": {"gm_s": 1.7e-4}})
    with pytest.raises(ValueError, match="noise.gm_s"):
        model_bench.check_finite({"noise": {"gm_s": math.inf}})
    with pytest.raises(ValueError, match=r"nf\[1\]"):
        model_bench.check_finite({"nf": [1.01, math.nan]})
    with pytest.raises(ValueError):
        model_bench.check_finite({"nf": [1.01, {1.02}]})
    # a capacitor without a series resistor is written as null
    model_bench.check_finite({"capacitors": [["vg", "0", 1e-15, None]]})


OP_LOG = """core_nodes_70
vbe1 = 6.4460287429e-01
vbe2 = 5.8517946835e-01
ibias = 7.3653862657e-01
xcore.a = 1.5273067815e+00
xcore.xm1.nsg13_hv_nmos#bi = 6.4e-11
vsup#branch = -3.1e-05
out = 8.0e-01
end_core_nodes
core_nodes_0
vbe1 = 0.7
end_core_nodes
"""


def test_core_voltages_keep_the_core_nodes_of_their_own_temperature():
    nodes = model_bench.core_voltages(OP_LOG, "core_nodes_70")
    assert nodes == {"vbe1": 6.4460287429e-01, "vbe2": 5.8517946835e-01, "ibias": 7.3653862657e-01,
                     "xcore.a": 1.5273067815e+00}
    line = model_bench.nodeset(nodes)
    assert line.startswith(".nodeset ")
    assert "v(xdut.vbe1)=0.6446028743" in line
    assert "v(xdut.xcore.a)=1.527306782" in line


@pytest.mark.parametrize("log, marker", [
    (OP_LOG, "core_nodes_35"),                                 # no section
    (OP_LOG, "core_nodes_0"),                                  # a port missing
    (OP_LOG.replace("end_core_nodes\ncore_nodes_0", "core_nodes_0").rsplit("end_core_nodes", 1)[0],
     "core_nodes_70"),                                         # no end marker
])
def test_core_voltages_fail_on_a_short_section(log, marker):
    with pytest.raises(RuntimeError):
        model_bench.core_voltages(log, marker)


def test_charge_is_linear_between_the_joined_runs():
    c1, c2 = 4e-12, 2e-12
    points = [{"vg": 4e-6, "a0": 1e5} for _ in conversion.TEMPS_C]
    gain = 1 + c1 / c2

    def output(charge):
        # the relation that charge_at_temps inverts, solved for V(OUT) - V(VCM)
        return (gain * 4e-6 + charge / c2) / (1 + gain / 1e5)

    joined = {0.0: output(0.30e-15), 70.0: output(0.37e-15)}
    charges = model_bench.charge_at_temps(joined, points, c1, c2)
    expected = [0.30e-15 + 0.001e-15 * temp for temp in conversion.TEMPS_C]
    assert charges == pytest.approx(expected, rel=1e-9)


def test_charge_needs_runs_that_span_the_range():
    points = [{"vg": 4e-6, "a0": 1e5} for _ in conversion.TEMPS_C]
    with pytest.raises(ValueError, match="span"):
        model_bench.charge_at_temps({0.0: 1e-5, 35.0: 1e-5}, points, 4e-12, 2e-12)


def test_loaded_core_is_linear_between_the_transients():
    measured = {0.0: {"ie1_a": 2.6e-6, "ie2_a": 2.6e-6 * 1.0170, "vbe1_v": 0.7, "vbe2_v": 0.65},
                70.0: {"ie1_a": 3.3e-6, "ie2_a": 3.3e-6 * 1.0177, "vbe1_v": 0.6, "vbe2_v": 0.54}}
    cores = model_bench.loaded_at_temps(measured)
    assert cores[0] == measured[0.0] and cores[-1] == measured[70.0]
    assert cores[2]["ie1_a"] == pytest.approx(2.95e-6)
    assert cores[2]["ie2_a"] / cores[2]["ie1_a"] == pytest.approx(1.01735)
    assert "vbe1_v" not in cores[2]


def test_loaded_core_needs_transients_that_span_the_range():
    with pytest.raises(ValueError, match="span"):
        model_bench.loaded_at_temps({0.0: {"ie1_a": 1e-6, "ie2_a": 1e-6}})
