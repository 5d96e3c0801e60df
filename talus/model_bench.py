import copy
import json
import math
import os
from concurrent.futures import CancelledError, ThreadPoolExecutor

import numpy as np

from talus import conversion, noise_bench, settling, wrdata
from talus.channel_post import label, settled_output
from talus.figures import emit, fail
from talus.spice import ROOT, Runner, spiceinit, values

TEMPS_C = conversion.TEMPS_C
REFERENCE_TEMPS_C = (conversion.TRIM_LOW_C, conversion.TRIM_HIGH_C)
NOISE_TEMP_C = 70.0
ZERO_CELSIUS = conversion.ZERO_CELSIUS

# ngspice processes of the bench at one time: the two 20-cycle transients side by side, and the joined
# runs and the noise runs beside them
LANES = 3

# channel transients as benches/channel_point.sp runs them
PRECHARGE_UV_PER_K = 1.018 * 179.21
PERIOD_S = 10e-6
REFERENCE_STOP_S = 205e-6

# the loaded core settles to 0.1 uV at its sampling instants, and the extrapolated output likewise,
# within five cycles of the precharge, so the block figures come from cycle six
LOADED_CYCLES = 6

# the joined channel starts within a few tens of microvolts of its final output
CHARGE_CYCLES = 4
CHARGE_STOP_S = (CHARGE_CYCLES + 0.6) * PERIOD_S

EMITTER_RATIO = conversion.EMITTER_RATIO
Q2_UNITS = noise_bench.Q2_UNITS
OUTPUT_STEP_V = 0.06

# the fixture's unit runs at the Q1 current and at two lower ones down to the Q2 unit current
FIXTURE_STEPS = (1.0, EMITTER_RATIO ** -0.5, 1.0 / EMITTER_RATIO)
# the series resistance is read from about 30 uV of curvature, below the default tolerances
FIXTURE_OPTIONS = "option reltol=1e-7 vntol=1e-12 abstol=1e-18"

# the nets of the core's ports other than the supplies and EN, the same in the op bench and inside the
# channel instance of the channel fixture
CORE_PORTS = ("vbe1", "vbe2", "ibias")
CHANNEL_PATH = "xdut."
CORE_END = "end_core_nodes"

Q1 = "@q.{path}xq1.qnpn13g2[{quantity}]"
Q2 = "@q.{path}xq2{unit}.qnpn13g2[{quantity}]"


def q1(path, quantity):
    return Q1.format(path=path, quantity=quantity)


def q2_list(path, quantity):
    return [Q2.format(path=path, unit=unit, quantity=quantity) for unit in Q2_UNITS]


def q2_sum(path, quantity):
    return " + ".join(q2_list(path, quantity))


def thermal_voltage(temp_c):
    return conversion.BOLTZMANN * (temp_c + ZERO_CELSIUS) / conversion.CHARGE


# headers and runners

def header_at(text, temp_c):
    """The signoff header with its one .temp line set to another temperature."""
    lines = text.splitlines()
    found = [index for index, line in enumerate(lines) if line.strip().lower().startswith(".temp")]
    if len(found) != 1:
        raise ValueError(f"the header holds {len(found)} .temp lines, not one")
    lines[found[0]] = f".temp {temp_c:g}"
    return "\n".join(lines) + "\n"


def runner_at(base, temp_c, name):
    """A runner in its own folder whose header sets the given temperature."""
    runner = copy.copy(base)
    runner.folder = base.folder / name
    runner.folder.mkdir(parents=True, exist_ok=True)
    (runner.folder / ".spiceinit").write_text(spiceinit())
    runner.header = runner.folder / "header.spice"
    runner.header.write_text(header_at(base.header.read_text(), temp_c))
    runner.temp_c = temp_c
    return runner


# channel transients

def channel_body():
    """The fixture of the channel benches, with the signoff cells in place of its own includes."""
    lines = (ROOT / "benches" / "channel_fixture.spice").read_text().splitlines()
    includes = {line.split()[1] for line in lines if line.strip().lower().startswith(".include")}
    expected = {"circuits/talus_channel.spice", "circuits/output_load.spice", "circuits/next_stage.spice",
                "benches/clock_pwl.spice"}
    if includes != expected:
        raise RuntimeError(f"benches/channel_fixture.spice includes {sorted(includes)}, not {sorted(expected)}")
    kept = [line for line in lines if not line.strip().lower().startswith(".include")]
    # the loads come with the runner's includes; the channel and the clock keep their own
    head = "".join(f".include {ROOT / name}\n" for name in ("circuits/talus_channel.spice", "benches/clock_pwl.spice"))
    return head + "\n".join(kept) + "\n"


def core_voltages(log, marker):
    """The core's node voltages from the `print all` that follows `echo marker` in the op bench's log."""
    lines = log.splitlines()
    try:
        start = lines.index(marker)
    except ValueError:
        raise RuntimeError(f"no node voltages after {marker}") from None
    nodes = {}
    for line in lines[start + 1:]:
        if line.strip() == CORE_END:
            break
        key, sep, rest = line.partition("=")
        key = key.strip().lower()
        if sep and "#" not in key and (key.startswith("xcore.") or key in CORE_PORTS):
            nodes[key] = float(rest.split()[0])
    else:
        raise RuntimeError(f"the node voltages after {marker} have no end")
    missing = [port for port in CORE_PORTS if port not in nodes]
    if missing:
        raise RuntimeError(f"no voltage after {marker} for {missing}")
    return nodes


def nodeset(voltages, path=CHANNEL_PATH):
    """A .nodeset line that starts the channel's core from the held operating point's core voltages.

    With the filter held at its precharge by .ic, the channel deck's operating point can fail (with one Q2
    emitter left open, at slow_cold and 70 C), and ngspice then falls back to a transient one that starts
    the core from a wrong state. The voltages are only the starting guess of Newton's method."""
    return ".nodeset " + " ".join(f"v({path}{node})={volts:.10g}" for node, volts in sorted(voltages.items()))


def channel_run(runner, name, stop_s):
    """Enabled channel from a precharged filter, with the core's nodes and branch currents."""
    path = f"{CHANNEL_PATH}xcore."
    control = [
        f"alterparam pre_uv = {PRECHARGE_UV_PER_K * (runner.temp_c + ZERO_CELSIUS):.4f}",
        "reset",
        # device vectors saved ahead of a reset keep their operating-point value, so the save follows it
        " ".join(["save v(out) v(vcm) v(xdut.p1e) v(xdut.p2e) v(xdut.vbe1) v(xdut.vbe2)", q1(path, "ie"),
                  *q2_list(path, "ie")]),
        f"tran 100n {stop_s * 1e6:g}u 0 100n",
        f"wrdata {name}_out v(out) v(vcm) v(xdut.p1e)",
        f"let ie1 = -{q1(path, 'ie')}",
        f"let ie2 = -({q2_sum(path, 'ie')})",
        f"wrdata {name}_core v(out) v(vcm) v(xdut.p1e) v(xdut.p2e) v(xdut.vbe1) v(xdut.vbe2) ie1 ie2",
    ]
    runner.run(name, channel_body() + runner.nodeset + "\n", "\n".join(control))
    return runner.folder / f"{name}_out", runner.folder / f"{name}_core"


def sampled_core(time, out, p1e, p2e, vbe1, vbe2, ie1, ie2, cycles):
    """The channel after a number of cycles: settled output, and the core at its sampling instants.

    VBE1 and the Q1 current are read at the end of P1 of the last cycle, VBE2 and the Q2 array's current at
    the end of the P2 that follows it, each just ahead of the fall of its early phase."""
    time, out, p1e, p2e, vbe1, vbe2, ie1, ie2 = settling.distinct_times(time, out, p1e, p2e, vbe1, vbe2, ie1, ie2)
    vdd = float(np.max(p1e))
    _, samples = settling.p1_samples(time, out, p1e, vdd)
    if samples.size < cycles:
        raise ValueError(f"only {samples.size} P1 samples, not {cycles}")
    ends_p1 = settling.falling_edges(time, p1e, 0.5 * vdd) - settling.READ_LEAD_S
    ends_p1 = ends_p1[ends_p1 >= time[0]]
    ends_p2 = settling.falling_edges(time, p2e, 0.5 * vdd) - settling.READ_LEAD_S
    end_p1 = ends_p1[cycles - 1]
    later = ends_p2[ends_p2 > end_p1]
    if later.size == 0:
        raise ValueError(f"no end of P2 after the P1 sample of cycle {cycles}")
    end_p2 = later[0]
    core = {
        "output_v": settling.settled_value(samples[:cycles]),
        "vbe1_v": float(np.interp(end_p1, time, vbe1)),
        "vbe2_v": float(np.interp(end_p2, time, vbe2)),
        "ie1_a": float(np.interp(end_p1, time, ie1)),
        "ie2_a": float(np.interp(end_p2, time, ie2)),
    }
    if not core["ie1_a"] > 0 or not core["ie2_a"] > 0:
        raise ValueError("the core carries no current at its sampling instants")
    return core


def read_channel(core_path, cycles=LOADED_CYCLES):
    time, (out, vcm, *rest) = wrdata.read(core_path, 8)
    return sampled_core(time, out - vcm, *rest, cycles)


def reference(runner):
    """A 20-cycle channel transient: the transistors' settled output, and the core after the loaded cycles."""
    out_path, core_path = channel_run(runner, f"channel_{label(runner.temp_c)}", REFERENCE_STOP_S)
    settled, residue = settled_output(out_path)
    return {"settled_v": settled, "residue_v": residue, "loaded": read_channel(core_path)}


def on_line(measured, what):
    """A figure at each of TEMPS_C on the straight lines between the temperatures where it was measured."""
    temps = sorted(measured)
    if len(temps) < 2 or temps[0] > min(TEMPS_C) or temps[-1] < max(TEMPS_C):
        raise ValueError(f"{what} at {temps} C do not span {min(TEMPS_C)} to {max(TEMPS_C)} C")
    return [float(np.interp(temp_c, temps, [measured[t] for t in temps])) for temp_c in TEMPS_C]


def loaded_at_temps(measured):
    """Branch currents of the loaded core at each of TEMPS_C, from the transients at the temperatures they ran.

    Between those temperatures the Q1 current and the branch ratio are taken as linear in temperature: with
    loaded runs at all five temperatures the ratio stayed within 3.5 ppm of that line at tt (12 ppm at
    slow_cold with the short-emitter fault planted, 0.3 µV of ΔVBE), and the current within 0.05 %. The
    core's voltages are kept where measured."""
    currents = on_line({t: core["ie1_a"] for t, core in measured.items()}, "loaded runs")
    ratios = on_line({t: core["ie2_a"] / core["ie1_a"] for t, core in measured.items()}, "loaded runs")
    return [dict(measured[temp_c]) if temp_c in measured else {"ie1_a": current, "ie2_a": current * ratio}
            for temp_c, current, ratio in zip(TEMPS_C, currents, ratios)]


# switch charge

def joined_channel():
    """The channel with both inputs of the filter core on VBE1, so that C1 samples no ΔVBE."""
    text = (ROOT / "circuits" / "talus_channel.spice").read_text()
    heads = [line for line in text.splitlines() if line.strip().lower().startswith(".subckt talus_channel ")]
    filters = [line for line in text.splitlines() if line.split()[:1] == ["xfc"]]
    if len(heads) != 1 or len(filters) != 1 or filters[0].split()[4:6] != ["vbe1", "vbe2"]:
        raise RuntimeError("circuits/talus_channel.spice has no single filter core on vbe1 and vbe2")
    fields = filters[0].split()
    fields[5] = "vbe1"
    text = text.replace(heads[0], heads[0].replace("talus_channel", "talus_joined", 1))
    return text.replace(filters[0], " ".join(fields)).replace(".ends talus_channel", ".ends talus_joined")


def charge_run(runner):
    """Settled output of the channel with joined inputs, from a filter precharged to VCM.

    With no ΔVBE on C1, OUT settles at the offset doubled and the charge that the switches leave on C2."""
    name = f"joined_{label(runner.temp_c)}"
    (runner.folder / "talus_joined.spice").write_text(joined_channel())
    body = channel_body().replace(f".include {ROOT / 'circuits' / 'talus_channel.spice'}", ".include talus_joined.spice", 1)
    instance = "xdut vdd 0 en clk vcm out talus_channel"
    if instance not in body:
        raise RuntimeError("benches/channel_fixture.spice has no channel instance to replace")
    body = body.replace(instance, instance.replace("talus_channel", "talus_joined"))
    control = [
        "alterparam pre_uv = 0",
        "reset",
        "save v(out) v(vcm) v(xdut.p1e)",
        f"tran 100n {CHARGE_STOP_S * 1e6:g}u 0 100n",
        f"wrdata {name} v(out) v(vcm) v(xdut.p1e)",
    ]
    runner.run(name, body + runner.nodeset + "\n", "\n".join(control))
    time, (out, vcm, p1e) = wrdata.read(runner.folder / name, 3)
    _, samples = settling.p1_samples(time, out - vcm, p1e, float(np.max(p1e)))
    if samples.size < CHARGE_CYCLES:
        raise ValueError(f"only {samples.size} P1 samples in the joined run, not {CHARGE_CYCLES}")
    return settling.settled_value(samples[:CHARGE_CYCLES])


# operating points of the core and the OTA

def operating_points(runner):
    """Core and filter core held in P2, the OTA closed through the inductor from OUT to VG.

    A DC source in series with the inductor steps OUT by OUTPUT_STEP_V at the same inputs, which moves VG by
    the step over the OTA's DC gain."""
    filter_text = noise_bench.FILTER.replace("lfb out vg", "vstep out stepped dc 0\nlfb stepped vg")
    if filter_text == noise_bench.FILTER:
        raise RuntimeError("the noise bench's filter holds no inductor from OUT to VG")
    body = noise_bench.SUPPLIES + noise_bench.held("p2") + filter_text
    path = "xcore."
    # one run a temperature, each starting from the last one's core, since a fresh operating point at a
    # later temperature can fail gmin and source stepping (with one Q2 emitter left open, at 35 C)
    found, voltages = {}, {}
    start = ""
    for temp_c in TEMPS_C:
        tag = label(temp_c)
        exprs = {
            f"ie1_{tag}": f"-{q1(path, 'ie')}",
            f"ie2_{tag}": f"-({q2_sum(path, 'ie')})",
            f"ic1_{tag}": q1(path, "ic"),
            f"ib1_{tag}": q1(path, "ib"),
            f"ic2_{tag}": q2_sum(path, "ic"),
            f"ib2_{tag}": q2_sum(path, "ib"),
            f"dvbe_{tag}": "v(vbe1) - v(vbe2)",
            f"branch_ratio_{tag}": f"({q2_sum(path, 'ie')}) / {q1(path, 'ie')}",
            f"vg_{tag}": "v(vg) - v(vcm)",
            f"out_{tag}": "v(out) - v(vcm)",
        }
        stepped = {f"vg_step_{tag}": "v(vg) - v(vcm)", f"out_step_{tag}": "v(out) - v(vcm)"}
        # tf is the kit's only temper expression and no operating point sees it, so option temp serves here
        lines = [f"option temp={temp_c:g}", "alter vstep dc = 0", "op", f"echo core_nodes_{tag}", "print all",
                 f"echo {CORE_END}"]
        lines += [f"let {key} = {expr}\nprint {key}" for key, expr in exprs.items()]
        lines += [f"alter vstep dc = {OUTPUT_STEP_V}", "op"]
        lines += [f"let {key} = {expr}\nprint {key}" for key, expr in stepped.items()]
        log = runner.run(f"model_op_{tag}", body + start, "\n".join(lines))
        found |= values(log, list(exprs) + list(stepped))
        voltages[temp_c] = core_voltages(log, f"core_nodes_{tag}")
        start = "\n" + nodeset(voltages[temp_c], path="") + "\n"

    points = []
    for temp_c in TEMPS_C:
        tag = label(temp_c)
        point = {key[: -len(tag) - 1]: value for key, value in found.items() if key.endswith(f"_{tag}")}
        noise_bench.check_core(point["dvbe"], point["branch_ratio"], f"{temp_c:g} C")
        point["a0"] = ota_gain(point["out"], point["vg"], point["out_step"], point["vg_step"])
        points.append(point)
    return points, voltages


def ota_gain(out, vg, out_step, vg_step):
    """DC gain from two operating points: OUT moves by the step, VG (the inverting input) the other way."""
    moved = vg - vg_step
    if not moved > 0:
        raise ValueError(f"VG does not fall as OUT rises ({vg * 1e6:.3f} to {vg_step * 1e6:.3f} uV)")
    return (out_step - out) / moved


# npn fixture

def fixture(runner, unit_currents, array_currents):
    """One and eight kit npn13G2 at the core's currents at each temperature."""
    body = f".include {ROOT / 'benches' / 'npn_fixture.spice'}\n"
    array_ic = " + ".join(f"@q.xarray{index}.qnpn13g2[ic]" for index in range(1, 9))
    lines, names = [FIXTURE_OPTIONS], []
    for temp_c, unit, array in zip(TEMPS_C, unit_currents, array_currents):
        tag = label(temp_c)
        lines += [f"option temp={temp_c:g}", f"alter iarray dc = {array:.10e}"]
        for step, scale in enumerate(FIXTURE_STEPS):
            exprs = {f"unit_v_{tag}_{step}": "v(unit)", f"unit_ic_{tag}_{step}": "@q.xunit.qnpn13g2[ic]",
                     f"array_v_{tag}_{step}": "v(array)", f"array_ic_{tag}_{step}": array_ic}
            lines += [f"alter iunit dc = {unit * scale:.10e}", "op"]
            lines += [f"let {key} = {expr}\nprint {key}" for key, expr in exprs.items()]
            names += list(exprs)
    log = runner.run("model_npn", body, "\n".join(lines))
    found = values(log, names)

    units = []
    for temp_c, unit in zip(TEMPS_C, unit_currents):
        tag = label(temp_c)
        steps = range(len(FIXTURE_STEPS))
        collector = [found[f"unit_ic_{tag}_{step}"] for step in steps]
        emitter = [unit * scale for scale in FIXTURE_STEPS]
        voltages = [found[f"unit_v_{tag}_{step}"] for step in steps]
        n, offset, resistance = junction_fit(collector, emitter, voltages, temp_c)
        array_v = found[f"array_v_{tag}_0"]
        array_ic = found[f"array_ic_{tag}_0"]
        # the unit's emitter-to-collector ratio where it carries the array's unit current
        share = emitter[-1] / collector[-1]
        equal = unit_current(array_v, n, offset, resistance * share, temp_c, array_ic / EMITTER_RATIO)
        units.append({"nf": n, "re_ohm": resistance, "unit_ratio": array_ic / (EMITTER_RATIO * equal),
                      "dvbe_v": voltages[0] - array_v})
    return units


def junction_fit(collector, emitter, voltages, temp_c):
    """n, c and RE of VBE = n·VT·ln(IC) + c + RE·IE through three points."""
    points = [np.asarray(values, dtype=float) for values in (collector, emitter, voltages)]
    if any(values.shape != (3,) for values in points):
        raise ValueError("the fit takes exactly three points")
    if not all(np.all(np.isfinite(values)) for values in points):
        raise ValueError("a point of the fit is not finite")
    collector, emitter, voltages = points
    if np.any(collector <= 0) or np.any(emitter < collector):
        raise ValueError(f"collector currents {collector} must be positive and below the emitter currents {emitter}")
    if np.min(np.diff(np.sort(np.log(collector)))) < 0.1:
        raise ValueError(f"the fit needs three distinct currents: {collector}")
    matrix = np.column_stack([thermal_voltage(temp_c) * np.log(collector), np.ones(3), emitter])
    n, offset, resistance = np.linalg.solve(matrix, voltages)
    return float(n), float(offset), float(resistance)


def unit_current(voltage, n, offset, resistance, temp_c, guess):
    """Current I of V = n·VT·ln(I) + c + R·I at a voltage, by Newton's method."""
    slope = n * thermal_voltage(temp_c)
    current = float(guess)
    if not current > 0 or not slope > 0:
        raise ValueError("the guess and the slope must be positive")
    for _ in range(60):
        error = slope * math.log(current) + offset + resistance * current - voltage
        step = error / (slope / current + resistance)
        current = max(current - step, 0.1 * current)
        if abs(step) < 1e-12 * current:
            return current
    raise ValueError(f"no current of the fitted unit reaches {voltage:.6f} V")


# noise bench figures

def noise_figures(runner, model):
    """The noise bench's block figures at its temperature, gathered by its own functions, and the capacitances."""
    temp_k = runner.temp_c + ZERO_CELSIUS
    circuit = runner.circuit(noise_bench.FILTER)
    names = noise_bench.Names(circuit)
    noise_bench.check_device_noise(runner)
    sources = noise_bench.vbe_sources(runner)
    load = noise_bench.load_block(runner, temp_k)
    ota = noise_bench.ota_block(runner, temp_k)
    points = {phase: noise_bench.held_phase(runner, phase, circuit, names) for phase in ("p1", "p2")}
    for phase, point in points.items():
        if abs(point["vout_op"]) > noise_bench.OFFSET_LIMIT_V:
            raise RuntimeError(f"{phase}: V(OUT) - V(VCM) = {point['vout_op'] * 1e3:.2f} mV at the operating point")
    net, _, _, _ = noise_bench.network(points, names, ota, load, sources)
    transfer = noise_bench.transfer_capacitances(net)
    capacitances = {"c1_f": transfer["c1"][0], "c2_f": transfer["c2"][0], "c_f": net.capacitors["c"][2],
                    "c_l_f": load[1], "c1_wiring_f": transfer["c1"][1], "c2_wiring_f": transfer["c2"][1]}
    return model.noise_inputs(points, names, ota, load, sources, runner.temp_c), capacitances


# figures for the model

def model_figures(corner, points, channel, joined, units, noise, capacitances):
    """The model's inputs in the form of the model interface, lists over TEMPS_C."""
    c1, c2 = capacitances["c1_f"], capacitances["c2_f"]
    figures = {
        "corner": corner,
        "temps_c": list(TEMPS_C),
        "nf": [unit["nf"] for unit in units],
        "re_ohm": [unit["re_ohm"] for unit in units],
        "unit_ratio": [unit["unit_ratio"] for unit in units],
        "branch_current_a": [core["ie1_a"] for core in channel],
        "branch_ratio": [core["ie2_a"] / core["ie1_a"] for core in channel],
        "beta_q1": [point["ic1"] / point["ib1"] for point in points],
        "beta_q2": [point["ic2"] / point["ib2"] for point in points],
        **{key: capacitances[key] for key in ("c1_f", "c2_f", "c_f", "c_l_f")},
        "a0": [point["a0"] for point in points],
        "vos_v": [point["vg"] for point in points],
        "charge_c": charge_at_temps(joined, points, c1, c2),
        "noise": noise,
        # the same currents at the DC operating point, without the switched load of C1
        "branch_current_op_a": [point["ie1"] for point in points],
        "branch_ratio_op": [point["ie2"] / point["ie1"] for point in points],
    }
    check_finite(figures)
    return figures


def charge_at_temps(joined, points, c1, c2):
    """Switch charge on C2 at each of TEMPS_C, from the joined runs at the temperatures that they ran.

    Between those temperatures the charge is taken as linear in temperature: with joined runs at all five
    temperatures (tt) it stayed within 0.0057 fC of that line, 0.3 µV at OUT."""
    gain = 1.0 + c1 / c2
    measured = {}
    for temp_c, output in sorted(joined.items()):
        point = points[list(TEMPS_C).index(temp_c)]
        # V(OUT) - V(VCM) = (1 + C1/C2)·(Vos - V(OUT)/A0) + q/C2 with no ΔVBE on C1
        residual = output - gain * (point["vg"] - output / point["a0"])
        measured[temp_c] = c2 * residual
    return on_line(measured, "joined runs")


def check_finite(value, where="figures"):
    if isinstance(value, dict):
        for key, item in value.items():
            check_finite(item, f"{where}.{key}")
    elif isinstance(value, (list, tuple)):
        for index, item in enumerate(value):
            check_finite(item, f"{where}[{index}]")
    elif isinstance(value, (int, float)) and not isinstance(value, bool):
        if not math.isfinite(value):
            raise ValueError(f"{where} is not finite: {value}")
    elif value is not None and not isinstance(value, str):
        raise ValueError(f"{where} is neither a number nor a name: {value!r}")


def model_error(temps_c, model_readings, transistor_readings):
    """Larger difference between the model's and the transistors' readings at the trim temperatures."""
    temps = list(temps_c)
    if len(model_readings) != len(temps):
        raise ValueError(f"{len(model_readings)} model readings for {len(temps)} temperatures")
    differences = {}
    for temp_c, reading in transistor_readings.items():
        if temp_c not in temps:
            raise ValueError(f"no model reading at {temp_c} C")
        model = float(model_readings[temps.index(temp_c)])
        if not math.isfinite(model) or not math.isfinite(reading):
            raise ValueError(f"a reading at {temp_c} C is not finite")
        differences[temp_c] = model - reading
    if not differences:
        raise ValueError("no transistor reading")
    return max(abs(value) for value in differences.values()), differences


# bench

def main():
    base = Runner()
    corner = os.environ.get("SIGNOFF_CORNER")
    if not corner:
        fail("SIGNOFF_CORNER is not set")
    try:
        from talus import model
    except ImportError as error:
        fail(f"the model cannot be imported: {error}")

    try:
        runners = {temp_c: runner_at(base, temp_c, f"t{label(temp_c)}") for temp_c in TEMPS_C}
        noise_runner = runner_at(base, NOISE_TEMP_C, "noise")
    except (OSError, ValueError) as error:
        fail(str(error))

    # the held operating points come first (a few seconds): the channel runs start their cores from them
    try:
        points, voltages = operating_points(base)
    except (RuntimeError, ValueError, OSError) as error:
        fail(f"op: {error}")
    for temp_c, runner in runners.items():
        runner.nodeset = nodeset(voltages[temp_c])

    # longest first, so the short runs fill the lanes at the end
    with ThreadPoolExecutor(max_workers=LANES) as pool:
        jobs = {f"reference_{label(temp_c)}": pool.submit(reference, runners[temp_c]) for temp_c in REFERENCE_TEMPS_C}
        jobs |= {f"joined_{label(temp_c)}": pool.submit(charge_run, runners[temp_c]) for temp_c in REFERENCE_TEMPS_C}
        jobs["noise"] = pool.submit(noise_figures, noise_runner, model)
        results, errors = {}, []
        for name, job in jobs.items():
            try:
                results[name] = job.result()
            except (RuntimeError, ValueError, OSError, CancelledError) as error:
                errors.append(f"{name}: {error}")
                pool.shutdown(cancel_futures=True)
    if errors:
        fail("; ".join(errors))

    # the loaded core is read from the first cycles of the two reference transients
    try:
        channel = loaded_at_temps({temp_c: results[f"reference_{label(temp_c)}"]["loaded"]
                                   for temp_c in REFERENCE_TEMPS_C})
        units = fixture(base, [core["ie1_a"] for core in channel], [core["ie2_a"] for core in channel])
        joined = {temp_c: results[f"joined_{label(temp_c)}"] for temp_c in REFERENCE_TEMPS_C}
        figures = model_figures(corner, points, channel, joined, units, *results["noise"])
    except (RuntimeError, ValueError) as error:
        fail(str(error))
    (base.folder / "model_inputs.json").write_text(json.dumps(figures, indent=1) + "\n")

    try:
        result = model.evaluate(figures)
        readings = {temp_c: float(conversion.nominal_reading_c(results[f"reference_{label(temp_c)}"]["settled_v"])[0])
                    for temp_c in REFERENCE_TEMPS_C}
        error, differences = model_error(TEMPS_C, result["reading_c"], readings)
        check_finite({key: result[key] for key in ("dvbe_v", "output_v", "reading_c", "terms")})
    except (KeyError, ValueError, TypeError) as failure:
        fail(f"model: {failure!r}")

    measured = " and ".join(f"{t:g}" for t in REFERENCE_TEMPS_C)
    print("block figures at the sampling instants of the loaded core and at the operating point; branch"
          f" currents and switch charge from channel runs at {measured} C, linear in temperature between them")
    for index, temp_c in enumerate(TEMPS_C):
        tag = f"{label(temp_c)}c"
        emit(f"nf_{tag}", figures["nf"][index])
        emit(f"re_{tag}_ohm", figures["re_ohm"][index])
        emit(f"unit_ratio_{tag}", figures["unit_ratio"][index])
        emit(f"branch_current_{tag}_ua", figures["branch_current_a"][index] * 1e6)
        emit(f"branch_ratio_{tag}_ppm", (figures["branch_ratio"][index] - 1) * 1e6)
        emit(f"branch_ratio_op_{tag}_ppm", (figures["branch_ratio_op"][index] - 1) * 1e6)
        emit(f"beta_q1_{tag}", figures["beta_q1"][index])
        emit(f"beta_q2_{tag}", figures["beta_q2"][index])
        emit(f"a0_{tag}_db", 20 * math.log10(figures["a0"][index]))
        emit(f"vos_{tag}_uv", figures["vos_v"][index] * 1e6)
        if temp_c in joined:
            emit(f"joined_out_{tag}_uv", joined[temp_c] * 1e6)
        emit(f"charge_{tag}_fc", figures["charge_c"][index] * 1e15)
        if "vbe1_v" in channel[index]:
            emit(f"core_dvbe_{tag}_mv", (channel[index]["vbe1_v"] - channel[index]["vbe2_v"]) * 1e3)
        emit(f"core_dvbe_op_{tag}_mv", points[index]["dvbe"] * 1e3)
        emit(f"fixture_dvbe_{tag}_mv", units[index]["dvbe_v"] * 1e3)
    emit("c1_over_c2", figures["c1_f"] / figures["c2_f"])
    capacitances = results["noise"][1]
    emit("c1_wiring_ff", capacitances["c1_wiring_f"] * 1e15)
    emit("c2_wiring_ff", capacitances["c2_wiring_f"] * 1e15)

    print("model terms, in uV of dVBE or OUT")
    for name, contributions in result["terms"].items():
        for temp_c, value in zip(TEMPS_C, contributions):
            emit(f"term_{name}_{label(temp_c)}c_uv", value * 1e6)
    for temp_c, output, reading in zip(TEMPS_C, result["output_v"], result["reading_c"]):
        emit(f"model_out_{label(temp_c)}c_mv", output * 1e3)
        emit(f"model_reading_{label(temp_c)}c", reading)
    for key in ("raw_error_c", "trim_error_c", "noise_uv", "noise_c"):
        if key in result:
            emit(f"model_{key}", result[key])

    print("transistors: 20-cycle channel transients from a precharged filter")
    for temp_c, reading in readings.items():
        emit(f"reading_{label(temp_c)}c", reading)
        emit(f"model_minus_reading_{label(temp_c)}c", differences[temp_c])
        emit(f"precharge_residue_{label(temp_c)}c_uv", abs(results[f"reference_{label(temp_c)}"]["residue_v"]) * 1e6)
    emit("model_error_c", error)


if __name__ == "__main__":
    main()
