#!/usr/bin/env python3
import argparse
import csv
import json
import math
import re
import sys
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from talus import conversion, loopgain, noise_bench, settling, spice, wrdata  # noqa: E402
from talus.channel_post import PRECHARGED_SAMPLES, label, settled_output  # noqa: E402
from talus.clock_post import CLOCKS_KHZ, NOMINAL_KHZ  # noqa: E402
from talus.settle_post import BAND_C  # noqa: E402
from talus.supply_post import SUPPLIES_V  # noqa: E402

CORNERS = ("tt", "slow_cold", "fast_hot")
COLOURS = {"tt": "tab:blue", "slow_cold": "tab:green", "fast_hot": "tab:red"}
VALUES_HEADER = ["row", "where", "value", "unit", "netlist"]
TABLE_HEADER = ["Row", "Limit", "Worst", "Unit", "Where", "Least", "Greatest", "Status"]
GENERATOR = "scripts/datasheet.py"

# figures printed by the posts, as (bench, figure, parameter, unit, scale)
BENCH_FIGURES = [
    ("channel", "out_0c_mv", "OUT − VCM at 0 C", "mV", 1.0),
    ("channel", "out_70c_mv", "OUT − VCM at 70 C", "mV", 1.0),
    ("channel", "raw_error_c", "Error before trim, 0 to 70 C, largest", "C", 1.0),
    ("clock", "reading_100khz_c", "Nominal reading before trim at 100 kHz, corner temperature", "C", 1.0),
    ("clock", "shift_90khz_c", "Reading shift, 90 kHz against 100 kHz", "C", 1.0),
    ("clock", "shift_110khz_c", "Reading shift, 110 kHz against 100 kHz", "C", 1.0),
    ("supply", "shift_c", "Reading shift, 3.6 V against 2.7 V", "C", 1.0),
    ("noise", "noise_uv_est", "Output noise at 70 C, Bode estimate", "µV rms", 1.0),
    ("noise", "sampled_uv_est", "Sampled part, Bode estimate", "µV rms", 1.0),
    ("noise", "direct_uv_est", "Direct part, Bode estimate", "µV rms", 1.0),
    ("noise", "flicker_out_uv", "Flicker at OUT, 0.1 Hz to the filter band, .noise", "µV rms", 1.0),
    ("noise", "gm_us", "OTA Gm at 70 C", "µS", 1.0),
    ("noise", "gamma", "OTA noise factor γ at 70 C", "", 1.0),
    ("noise", "gon_over_hgm", "Least switch Gon over h·Gm at 70 C", "", 1.0),
    ("core", "dvbe_mv", "ΔVBE after start-up, CLK held", "mV", 1.0),
    ("core", "idd_core_ua", "PTAT core current", "µA", 1.0),
    ("core", "ibias_ua", "IBIAS to the OTA", "µA", 1.0),
    ("settle", "final_mv", "Settled OUT − VCM after EN", "mV", 1.0),
    ("phases", "gap_ns", "Non-overlap gap", "ns", 1.0),
    ("phases", "lead_ns", "Early-phase lead", "ns", 1.0),
]
LOOP_FIGURES = [
    ("loop", "gain_db", "Loop gain at 10 Hz, transfer phase", "dB", 1.0),
    ("loop", "ugf_hz", "Unity-gain frequency, transfer phase", "kHz", 1e-3),
    ("loop", "pm_hold_deg", "Phase margin, hold phase", "deg", 1.0),
    ("loop", "ugf_hold_hz", "Unity-gain frequency, hold phase", "kHz", 1e-3),
]

# terms of the inspection, gathered for the noise budget
NOISE_GROUPS = {
    "VBE branch (core)": ("vbe1_branch", "vbe2_branch"),
    "OTA": ("ota_p1", "ota_p2"),
    "VCM source": ("vcm_source", "vcm_path_p1", "vcm_path_p2"),
    "switches": ("s3", "s4", "s5", "s6", "s7", "s8", "sampler"),
    "MIM series resistance": ("r_c1", "r_c2", "r_c", "r_csample"),
    "output load": ("r_load", "load_path"),
}
NOISE_PROBES = {"p1": ("c1", "c2", "csample"), "p2": ("c1", "c2")}
PROBE_LABELS = {"c1": "C1", "c2": "C2", "csample": "sampler C"}


# reading

def read_figures(path, names=()):
    """The `name = value` lines that a bench printed, and fail on any that does not hold a finite number."""
    path = Path(path)
    try:
        text = path.read_text()
    except OSError as error:
        raise ValueError(f"{path}: {error.strerror}") from None
    found = {}
    for line in text.splitlines():
        match = re.fullmatch(r"\s*([A-Za-z_]\w*)\s*=\s*(.*?)\s*", line)
        if not match:
            continue
        name, value = match[1], match[2]
        try:
            number = float(value)
        except ValueError:
            raise ValueError(f"{path}: {line.strip()!r} does not hold a number") from None
        if not math.isfinite(number):
            raise ValueError(f"{path}: {name} is not finite")
        if name in found:
            raise ValueError(f"{path}: {name} printed twice")
        found[name] = number
    missing = [name for name in names if name not in found]
    if missing:
        raise ValueError(f"{path}: no figure {', '.join(missing)}")
    return found


@dataclass
class Value:
    where: str
    value: float
    unit: str
    netlist: str

    @property
    def corner(self):
        return self.where.split()[0]


def read_values(path):
    """spec/values.csv as row name -> its values, in the order of the file."""
    path = Path(path)
    try:
        with open(path, newline="") as handle:
            lines = list(csv.reader(handle))
    except OSError as error:
        raise ValueError(f"{path}: {error.strerror}") from None
    if not lines or lines[0] != VALUES_HEADER:
        raise ValueError(f"{path}: the header is not {','.join(VALUES_HEADER)}")
    rows = {}
    for number, line in enumerate(lines[1:], 2):
        if len(line) != len(VALUES_HEADER):
            raise ValueError(f"{path}:{number}: {len(line)} fields")
        name, where, text, unit, netlist = line
        try:
            value = float(text)
        except ValueError:
            raise ValueError(f"{path}:{number}: {text!r} is not a number") from None
        if not math.isfinite(value) or not name or not where:
            raise ValueError(f"{path}:{number}: empty or not finite")
        rows.setdefault(name, []).append(Value(where, value, unit, netlist))
    if not rows:
        raise ValueError(f"{path}: no values")
    return rows


def read_table(path):
    """spec/table.md as a list of rows keyed by its header."""
    path = Path(path)
    try:
        lines = [line.strip() for line in path.read_text().splitlines() if line.strip()]
    except OSError as error:
        raise ValueError(f"{path}: {error.strerror}") from None

    def cells(line):
        if not (line.startswith("|") and line.endswith("|")):
            raise ValueError(f"{path}: not a table line: {line!r}")
        return [cell.strip() for cell in line[1:-1].split("|")]

    if len(lines) < 3 or cells(lines[0]) != TABLE_HEADER or set("".join(cells(lines[1]))) != {"-"}:
        raise ValueError(f"{path}: the header is not {' | '.join(TABLE_HEADER)}")
    rows = []
    for line in lines[2:]:
        row = cells(line)
        if len(row) != len(TABLE_HEADER):
            raise ValueError(f"{path}: {len(row)} cells in {line!r}")
        rows.append(dict(zip(TABLE_HEADER, row)))
    return rows


def read_report(path):
    path = Path(path)
    try:
        report = json.loads(path.read_text())
        items = report["checks"]["spec"]["items"]
        listed = [(item["name"], item["status"], item.get("pending")) for item in items]
        failed = [(item["name"], item.get("text")) for item in items if item["status"] == "fail"]
        return {"verdict": report["verdict"], "items": listed, "failed": failed}
    except OSError as error:
        raise ValueError(f"{path}: {error.strerror}") from None
    except (json.JSONDecodeError, KeyError, TypeError) as error:
        raise ValueError(f"{path}: not a signoff report ({error})") from None


def printed(value):
    """A figure as signoff's table prints it, to five significant digits."""
    return f"{value:.5g}"


@dataclass
class Characteristic:
    name: str
    about: str
    limit: str
    unit: str
    status: str
    values: list = field(default_factory=list)
    pending: str = ""

    def at(self, corner):
        return [value.value for value in self.values if value.corner == corner]


def characteristics(values, table, report):
    """Rows of table.md in order, each with its values from values.csv; their least and greatest must agree."""
    groups = list(values.items())
    # a row with no value fails in the report; its other items (corners) pass
    unmeasured = [name for name, status, _ in report["items"] if name not in values and status != "pass"]
    pending = {name: reason for name, _, reason in report["items"]}
    rows, used = [], 0
    for entry in table:
        about, limit, unit, status = entry["Row"], entry["Limit"], entry["Unit"], entry["Status"]
        if entry["Worst"] == "":
            if not unmeasured:
                raise ValueError(f"table row {about!r} has no value and no row of the report is left for it")
            name = unmeasured.pop(0)
            rows.append(Characteristic(name, about, limit, unit, status, [], pending.get(name) or ""))
            continue
        if used == len(groups):
            raise ValueError(f"table row {about!r} has no values in values.csv")
        name, group = groups[used]
        used += 1
        least = printed(min(value.value for value in group))
        greatest = printed(max(value.value for value in group))
        if (least, greatest) != (entry["Least"], entry["Greatest"]) or any(value.unit != unit for value in group):
            raise ValueError(f"values.csv row {name} ({least} to {greatest} {group[0].unit}) does not agree with "
                             f"table row {about!r} ({entry['Least']} to {entry['Greatest']} {unit})")
        rows.append(Characteristic(name, about, limit, unit, status, group, pending.get(name) or ""))
    if used != len(groups):
        raise ValueError(f"values.csv rows {[name for name, _ in groups[used:]]} are not in table.md")
    return rows


def read_run(folder):
    folder = Path(folder)
    spec = folder / "spec"
    return characteristics(read_values(spec / "values.csv"), read_table(spec / "table.md"),
                           read_report(folder / "report.json"))


def netlists(folder):
    """How each cell of the run was simulated, from the netlists signoff wrote."""
    found = {}
    paths = sorted((Path(folder) / "netlists").glob("*.spice"))
    if not paths:
        raise ValueError(f"{folder}/netlists: no netlist")
    for path in paths:
        if path.name.endswith(".schematic.spice"):
            found[path.name[:-len(".schematic.spice")]] = "schematic"
            continue
        head = []
        for line in path.read_text().splitlines():
            if not line.startswith("*"):
                break
            head.append(line.lower())
        text = " ".join(head)
        if "extracted by magic" in text:
            found[path.stem] = "extracted"
        elif "extracted by the project" in text or "merge_fingers" in text:
            found[path.stem] = "merged"
        else:
            raise ValueError(f"{path}: cannot tell whether this netlist is a schematic or an extraction")
    return found


def corner_folders(folder, bench, corners=CORNERS):
    """Run folder of a bench at each corner (noise runs carry their temperature in the name)."""
    base = Path(folder) / "spec" / bench
    if not base.is_dir():
        raise ValueError(f"{base}: the bench was not in the run")
    found = {}
    for corner in corners:
        matches = [path for path in base.iterdir()
                   if path.is_dir() and (path.name == corner or path.name.startswith(corner + "_temp_"))]
        if len(matches) != 1:
            raise ValueError(f"{base}: {len(matches)} folders for {corner}")
        found[corner] = matches[0]
    return found


def sample_folders(folder, bench="mismatch"):
    base = Path(folder) / "spec" / bench
    paths = [path for path in base.glob("tt_sample_*") if path.is_dir()] if base.is_dir() else []
    if not paths:
        raise ValueError(f"{base}: no mismatch samples")
    return sorted(paths, key=lambda path: int(path.name.rsplit("_", 1)[1]))


def deck_conditions(path):
    """Supply, temperature and the corner's own words, from the deck that signoff wrote."""
    path = Path(path)
    try:
        text = path.read_text()
    except OSError as error:
        raise ValueError(f"{path}: {error.strerror}") from None
    vdd = re.search(r"^\.param vdd=(\S+)", text, re.MULTILINE)
    temp = re.search(r"^\.temp\s+(\S+)", text, re.MULTILINE)
    words = text.splitlines()[0] if text else ""
    if not vdd or not temp or not words.startswith("* run at "):
        raise ValueError(f"{path}: no corner supply, temperature or title")
    return float(vdd[1]), float(temp[1]), words[len("* run at "):]


def bench_figures(folder, bench, names, corners=CORNERS):
    log = "command.log" if bench == "noise" else "post.log"
    return {corner: read_figures(path / log, names) for corner, path in corner_folders(folder, bench, corners).items()}


def agree(measured, printed_value, what, relative=2e-5, absolute=0.0):
    """A curve redrawn from the waveforms must give the figure that its post printed."""
    if not abs(measured - printed_value) <= max(relative * abs(printed_value), absolute):
        raise ValueError(f"{what}: redrawn {measured:.6g} against {printed_value:.6g} printed by the bench")


# data of each curve

def channel_curves(folder):
    temps = np.array(conversion.TEMPS_C)
    curves = {}
    for corner, path in corner_folders(folder, "channel").items():
        outputs = np.array([settled_output(path / f"channel_{temp:g}")[0] for temp in temps])
        readings = conversion.nominal_reading_c(outputs)
        errors = conversion.trimmed_readings_c(temps, readings) - temps
        figures = read_figures(path / "post.log", ["trim_error_c", "out_0c_mv", "out_70c_mv"])
        agree(float(np.max(np.abs(errors))), figures["trim_error_c"], f"channel {corner} trim_error_c")
        agree(outputs[0] * 1e3, figures["out_0c_mv"], f"channel {corner} out_0c_mv")
        curves[corner] = (outputs, errors)
    return temps, curves


def mismatch_curves(folder):
    curves = []
    for path in sample_folders(folder):
        temps, delta_vbe, offset = wrdata.read_table(path / "mismatch.dat", 3)
        if not np.allclose(temps, conversion.TEMPS_C):
            raise ValueError(f"{path}: temperatures {temps}")
        # OUT - VCM = (C1/C2)·dVBE + (1 + C1/C2)·Vos with C1 = C2, as mismatch_post takes it
        readings = conversion.nominal_reading_c((delta_vbe + 2.0 * offset) * 1e-6)
        errors = conversion.trimmed_readings_c(temps, readings) - temps
        agree(float(np.max(np.abs(errors))), read_figures(path / "post.log", ["trim_error_c"])["trim_error_c"],
              f"{path.name} trim_error_c")
        curves.append(errors)
    return curves


def supply_clock_curves(folder):
    supply, clock = {}, {}
    supply_runs = corner_folders(folder, "supply")
    for corner, path in corner_folders(folder, "clock").items():
        outputs = {khz: settled_output(path / f"clock_{khz}", PRECHARGED_SAMPLES)[0] for khz in CLOCKS_KHZ}
        readings = {khz: float(conversion.nominal_reading_c(value)[0]) for khz, value in outputs.items()}
        figures = read_figures(path / "post.log", ["shift_c"])
        agree(max(abs(value - readings[NOMINAL_KHZ]) for value in readings.values()), figures["shift_c"],
              f"clock {corner} shift_c", absolute=1e-5)
        clock[corner] = readings
        low, _ = settled_output(supply_runs[corner] / f"supply_{SUPPLIES_V[0]:g}", PRECHARGED_SAMPLES)
        high, _ = settled_output(supply_runs[corner] / f"supply_{SUPPLIES_V[1]:g}", PRECHARGED_SAMPLES)
        shift = read_figures(supply_runs[corner] / "post.log", ["shift_c"])["shift_c"]
        agree((high - low) / conversion.SLOPE_V_PER_K, shift, f"supply {corner} shift_c")
        supply[corner] = {SUPPLIES_V[0]: float(conversion.nominal_reading_c(low)[0]),
                          SUPPLIES_V[1]: float(conversion.nominal_reading_c(high)[0]),
                          "own": deck_conditions(path / "run.sp")[0]}
    return supply, clock


def settle_curves(folder):
    curves = {}
    for corner, path in corner_folders(folder, "settle").items():
        time, (out, vcm, p1e, en) = wrdata.read(path / "settle.dat", 4)
        edges, samples = settling.p1_samples(time, out - vcm, p1e, np.max(p1e))
        start = settling.rising_edges(time, en, 0.5 * np.max(en))
        if start.size != 1:
            raise ValueError(f"{path}: {start.size} enable edges")
        final = settling.settled_value(samples)
        settle_s = settling.settling_time(edges, samples, start[0], final, BAND_C * conversion.SLOPE_V_PER_K)
        agree(settle_s * 1e6, read_figures(path / "post.log", ["settle_us"])["settle_us"], f"settle {corner} settle_us")
        curves[corner] = (edges - start[0], samples, final, settle_s)
    return curves


def loop_curves(folder):
    curves = {}
    for corner, path in corner_folders(folder, "loop").items():
        figures = read_figures(path / "post.log", ["pm_deg", "pm_hold_deg"])
        curves[corner] = {}
        for phase, printed_name in (("transfer", "pm_deg"), ("hold", "pm_hold_deg")):
            freq, (v_out, v_outfb) = wrdata.read(path / f"loop_{phase}_v.dat", 2, complex_values=True)
            freq_i, (i_probe,) = wrdata.read(path / f"loop_{phase}_i.dat", 1, complex_values=True)
            if not np.allclose(freq.real, freq_i.real):
                raise ValueError(f"{path}: the two injections of {phase} use different frequencies")
            gain = loopgain.loop_gain(loopgain.voltage_ratio(v_out, v_outfb), loopgain.current_ratio(i_probe))
            margins = loopgain.margins(freq.real, gain)
            agree(margins["pm_deg"], figures[printed_name], f"loop {corner} {printed_name}")
            curves[corner][phase] = (freq.real, gain, margins)
    return curves


class SavedRunner:
    """The noise bench's runner, answering each run with the log that the bench left."""

    def __init__(self, folder):
        self.folder = Path(folder)
        header = (self.folder / "header.spice").read_text() if (self.folder / "header.spice").exists() else ""
        match = re.search(r"^\.temp\s+(\S+)", header, re.MULTILINE)
        if not match:
            raise ValueError(f"{self.folder}: no .temp in header.spice")
        self.temp_c = float(match[1])

    def run(self, name, body, control):
        path = self.folder / f"{name}.log"
        if not path.exists():
            raise RuntimeError(f"{path}: the noise bench left no log")
        return path.read_text()

    def circuit(self, top):
        """The netlist of the held-phase decks. Where the run's checkout is gone the loads come from this one, and
        the rebuilt estimates must still give those that the bench printed."""
        deck = self.folder / "noise_p1.sp"
        if not deck.exists():
            raise RuntimeError(f"{deck}: no held-phase deck")
        texts = []
        for line in deck.read_text().splitlines():
            if not line.lower().startswith(".include"):
                continue
            path = Path(line.split(None, 1)[1].strip())
            if path.name == "header.spice":
                continue
            if not path.exists():
                path = self.folder / path.name if path.name == "cells.spice" else ROOT / "circuits" / path.name
            if not path.exists():
                raise RuntimeError(f"{deck}: included {line.split(None, 1)[1].strip()} is not there")
            texts.append(path.read_text())
        return spice.Netlist("\n".join(texts), top)


def noise_budget(folder):
    """The Bode inspection rebuilt from the noise bench's logs, by term for each probed capacitor and phase."""
    runner = SavedRunner(folder)
    temp_k = runner.temp_c + noise_bench.KELVIN
    try:
        circuit = runner.circuit(noise_bench.FILTER)
        names = noise_bench.Names(circuit)
        sources = noise_bench.vbe_sources(runner)
        load = noise_bench.load_block(runner, temp_k)
        ota = noise_bench.ota_block(runner, temp_k)
        points = {phase: noise_bench.held_phase(runner, phase, circuit, names) for phase in NOISE_PROBES}
        net, _, _, _ = noise_bench.network(points, names, ota, load, sources)
    except RuntimeError as error:
        raise ValueError(f"{folder}: {error}") from None

    names_wanted = [f"{cap}_{phase}_{kind}" for phase, caps in NOISE_PROBES.items() for cap in caps
                    for kind in ("noise_uv", "flicker_uv", "bode_uv_est")]
    figures = read_figures(Path(folder) / "command.log", names_wanted)
    known = {name for group in NOISE_GROUPS.values() for name in group}
    budget = {}
    for phase, caps in NOISE_PROBES.items():
        for cap in caps:
            terms = net.terms(cap, phase, temp_k)
            unknown = set(terms) - known
            if unknown:
                raise ValueError(f"{folder}: terms {sorted(unknown)} belong to no group of the budget")
            estimate = sum(terms.values())
            agree(math.sqrt(estimate) * 1e6, figures[f"{cap}_{phase}_bode_uv_est"], f"noise {cap} {phase} estimate",
                  relative=1e-4)
            groups = {group: sum(terms.get(name, 0.0) for name in members) * 1e12
                      for group, members in NOISE_GROUPS.items()}
            budget[(phase, cap)] = {"estimate": groups, "white": figures[f"{cap}_{phase}_noise_uv"] ** 2,
                                    "flicker": figures[f"{cap}_{phase}_flicker_uv"] ** 2}
    return runner.temp_c, budget


OUTPUT_NOISE = ["noise_uv_est", "sampled_uv_est", "direct_uv_est", "direct_ota_uv_est", "direct_vcm_uv_est",
                "direct_load_uv_est", "flicker_out_uv", "noise_c_rms"]


def output_noise(folder):
    figures = bench_figures(folder, "noise", OUTPUT_NOISE)
    for corner, values in figures.items():
        agree(values["noise_uv_est"] ** 2, values["sampled_uv_est"] ** 2 + values["direct_uv_est"] ** 2,
              f"noise {corner} sampled and direct", relative=1e-4)
    return figures


# model

def model_runs(folder):
    """The model bench's inputs, printed figures and the model evaluated on those inputs at each corner, beside the
    channel bench's readings; None where the run has no model bench."""
    base = Path(folder) / "spec" / "model"
    if not base.exists():
        return None
    try:
        from talus import model
    except ImportError as error:
        raise ValueError(f"{base}: the run has a model bench but talus.model cannot be imported ({error})") from None
    channel = corner_folders(folder, "channel")
    runs = {}
    for corner, path in corner_folders(folder, "model").items():
        try:
            inputs = json.loads((path / "model_inputs.json").read_text())
        except OSError as error:
            raise ValueError(f"{path}/model_inputs.json: {error.strerror}") from None
        except json.JSONDecodeError as error:
            raise ValueError(f"{path}/model_inputs.json: {error}") from None
        if not isinstance(inputs, dict) or inputs.get("corner") != corner:
            raise ValueError(f"{path}/model_inputs.json: not the model's inputs at {corner}")
        temps = inputs.get("temps_c")
        if not isinstance(temps, list) or not np.allclose(temps, conversion.TEMPS_C):
            raise ValueError(f"{path}/model_inputs.json: temperatures {temps!r}, not {list(conversion.TEMPS_C)}")
        logs = [path / name for name in ("command.log", "post.log") if (path / name).exists()]
        if not logs:
            raise ValueError(f"{path}: the model bench printed no log")
        figures = read_figures(logs[0], ["model_error_c"])
        result = model.evaluate(inputs)
        try:
            reading = np.array(result["reading_c"], dtype=float)
            trim = float(result["trim_error_c"])
        except (KeyError, TypeError, ValueError) as error:
            raise ValueError(f"{path}: the model's result lacks {error}") from None
        if reading.shape != (len(temps),) or not np.all(np.isfinite(reading)) or not math.isfinite(trim):
            raise ValueError(f"{path}: the model's readings are not one finite value a temperature")
        names = [f"reading_{label(temp)}c" for temp in conversion.TEMPS_C]
        printed_channel = read_figures(channel[corner] / "post.log", names + ["trim_error_c"])
        runs[corner] = {"figures": figures, "model_reading": reading, "model_trim": trim,
                        "channel_reading": np.array([printed_channel[name] for name in names]),
                        "channel_trim": printed_channel["trim_error_c"]}
    return runs


# plots

def pyplot():
    import matplotlib

    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    return plt


def save(figure, path, note, source, bottom=0.03):
    figure.text(0.005, 0.004, note, fontsize=6.5, color="0.35", ha="left", va="bottom")
    figure.tight_layout(rect=(0, bottom, 1, 1))
    import io

    from PIL import Image, PngImagePlugin

    # a palette of 128 colours keeps each plot at a few tens of kB
    buffer = io.BytesIO()
    figure.savefig(buffer, format="png", dpi=80)
    pyplot().close(figure)
    info = PngImagePlugin.PngInfo()
    info.add_text("Comment", f"generated by {GENERATOR} from {source}")
    Image.open(buffer).convert("RGB").quantize(128).save(path, pnginfo=info, optimize=True)
    print(f"wrote {path}")


def plot_error(path, temps, curves, samples, note, source):
    plt = pyplot()
    figure, axes = plt.subplots(1, 3, figsize=(10.0, 3.6))
    axis = axes[0]
    for corner, (outputs, _) in curves.items():
        axis.plot(temps, outputs * 1e3, "o-", color=COLOURS[corner], ms=3, label=corner)
    axis.set_xlabel("temperature (C)")
    axis.set_ylabel("V(OUT) − V(VCM) (mV)")
    axis.set_title("settled output, channel bench", fontsize=10)
    axis.legend(fontsize=8)

    axis = axes[1]
    for corner, (outputs, _) in curves.items():
        axis.plot(temps, conversion.nominal_reading_c(outputs) - temps, "o-", color=COLOURS[corner], ms=3, label=corner)
    axis.set_xlabel("temperature (C)")
    axis.set_ylabel("nominal reading − temperature (C)")
    axis.set_title("error before trim", fontsize=10)
    axis.legend(fontsize=8)

    axis = axes[2]
    for index, errors in enumerate(samples):
        axis.plot(temps, errors, color="0.7", lw=0.6, label="30 mismatch samples, tt" if index == 0 else None)
    for corner, (_, errors) in curves.items():
        axis.plot(temps, errors, "o-", color=COLOURS[corner], ms=3, label=corner)
    axis.axhline(0, color="0.5", lw=0.5)
    axis.set_xlabel("temperature (C)")
    axis.set_ylabel("error after trim at 0 and 70 C (C)")
    axis.set_title("error after two-point trim (limit ±1.5 C)", fontsize=10)
    axis.legend(fontsize=7)
    save(figure, path, note, source)


def plot_noise(path, temp_c, budget, output, note, source):
    plt = pyplot()
    figure, axes = plt.subplots(1, 3, figsize=(10.0, 3.8), gridspec_kw={"width_ratios": [3, 2, 3]})
    colours = dict(zip(NOISE_GROUPS, ("tab:purple", "tab:blue", "tab:orange", "tab:green", "tab:brown", "tab:pink")))
    for axis, phase in zip(axes[:2], NOISE_PROBES):
        for index, cap in enumerate(NOISE_PROBES[phase]):
            entry = budget[(phase, cap)]
            bottom = 0.0
            for group, value in entry["estimate"].items():
                axis.bar(index - 0.2, value, 0.38, bottom=bottom, color=colours[group],
                         label=group if index == 0 else None)
                bottom += value
            axis.bar(index + 0.2, entry["white"], 0.38, color="0.45", label=".noise, white" if index == 0 else None)
            axis.bar(index + 0.2, entry["flicker"], 0.38, bottom=entry["white"], color="0.8", hatch="//",
                     label=".noise, flicker (apart)" if index == 0 else None)
        axis.set_xticks(range(len(NOISE_PROBES[phase])))
        axis.set_xticklabels([f"{PROBE_LABELS[cap]}\nestimate | .noise" for cap in NOISE_PROBES[phase]], fontsize=7)
        axis.set_ylabel("variance (µV²)")
        axis.set_title(f"estimate by term beside .noise, P{phase[1]} held, tt, {temp_c:g} C", fontsize=9)
    handles, labels = axes[0].get_legend_handles_labels()
    figure.legend(handles, labels, loc="lower center", ncol=8, fontsize=6.5, frameon=False,
                  bbox_to_anchor=(0.5, 0.035))

    axis = axes[2]
    parts = [("sampled (C1, C2)", "sampled_uv_est", "tab:gray"), ("direct, OTA", "direct_ota_uv_est", "tab:blue"),
             ("direct, VCM source", "direct_vcm_uv_est", "tab:orange"),
             ("direct, output load", "direct_load_uv_est", "tab:pink")]
    for index, (corner, values) in enumerate(output.items()):
        bottom = 0.0
        other = values["direct_uv_est"] ** 2 - sum(values[name] ** 2 for _, name, _ in parts[1:])
        for label, name, colour in parts + [("direct, other", None, "tab:olive")]:
            value = values[name] ** 2 if name else other
            axis.bar(index - 0.2, value, 0.38, bottom=bottom, color=colour, label=label if index == 0 else None)
            bottom += value
        axis.bar(index + 0.2, values["flicker_out_uv"] ** 2, 0.38, color="0.8", hatch="//",
                 label="flicker at OUT, .noise (apart)" if index == 0 else None)
        axis.text(index - 0.2, bottom, f"{values['noise_uv_est']:.1f} µV\n{values['noise_c_rms']:.3f} C",
                  ha="center", va="bottom", fontsize=6.5)
    limit = (0.1 * conversion.SLOPE_V_PER_K * 1e6) ** 2
    axis.axhline(limit, color="k", lw=0.6, ls="--", label="0.1 C rms")
    axis.set_xticks(range(len(output)))
    axis.set_xticklabels(list(output), fontsize=8)
    axis.set_ylim(0, limit * 1.7)
    axis.set_ylabel("variance at OUT (µV²)")
    axis.set_title("output noise by part, Bode estimate, 70 C", fontsize=9)
    axis.legend(fontsize=6, loc="upper left", ncol=2)
    save(figure, path, note, source, bottom=0.09)


def plot_supply_clock(path, supply, clock, note, source):
    plt = pyplot()
    figure, axes = plt.subplots(1, 2, figsize=(8.0, 3.4))
    axis = axes[0]
    for corner, readings in supply.items():
        own = clock[corner][NOMINAL_KHZ]
        axis.plot(SUPPLIES_V, [readings[vdd] - own for vdd in SUPPLIES_V], "o-", color=COLOURS[corner], ms=3,
                  label=f"{corner}, supply bench")
        axis.plot([readings["own"]], [0.0], "s", mfc="none", color=COLOURS[corner], ms=6,
                  label="corner supply, clock bench" if corner == CORNERS[0] else None)
    axis.axhline(0, color="0.5", lw=0.5)
    axis.set_xlabel("VDD (V)")
    axis.set_ylabel("reading change from corner supply (C)")
    axis.set_title("reading against supply, 100 kHz", fontsize=10)
    axis.legend(fontsize=8)

    axis = axes[1]
    for corner, readings in clock.items():
        axis.plot(list(readings), [value - readings[NOMINAL_KHZ] for value in readings.values()], "o-",
                  color=COLOURS[corner], ms=3, label=corner)
    axis.axhspan(-0.1, 0.1, color="0.9", label="±0.1 C")
    axis.set_xlabel("clock (kHz)")
    axis.set_ylabel("reading change from 100 kHz (C)")
    axis.set_title("reading against clock frequency", fontsize=10)
    axis.legend(fontsize=8)
    save(figure, path, note, source)


def plot_settle(path, curves, note, source):
    plt = pyplot()
    figure, axes = plt.subplots(1, 2, figsize=(8.0, 3.4))
    for corner, (times, samples, final, settle_s) in curves.items():
        axes[0].plot(times * 1e6, samples * 1e3, ".-", color=COLOURS[corner], ms=2, lw=0.6, label=corner)
        distance = np.abs(samples - final) / conversion.SLOPE_V_PER_K
        axes[1].semilogy(times * 1e6, np.maximum(distance, 1e-4), ".-", color=COLOURS[corner], ms=2, lw=0.6,
                         label=f"{corner}, {settle_s * 1e6:.0f} µs")
        axes[1].axvline(settle_s * 1e6, color=COLOURS[corner], lw=0.5, ls=":")
    axes[0].set_xlabel("time after EN (µs)")
    axes[0].set_ylabel("V(OUT) − V(VCM) at P1 (mV)")
    axes[0].set_title("output from reset", fontsize=10)
    axes[0].legend(fontsize=8)
    axes[1].axhline(BAND_C, color="k", lw=0.6, ls="--")
    axes[1].set_xlabel("time after EN (µs)")
    axes[1].set_ylabel("distance from final (C)")
    axes[1].set_title(f"settling into {BAND_C:g} C (limit 1000 µs)", fontsize=10)
    axes[1].legend(fontsize=8)
    save(figure, path, note, source)


def plot_loop(path, curves, note, source):
    plt = pyplot()
    figure, axes = plt.subplots(2, 2, figsize=(8.0, 5.2), sharex=True)
    for column, phase in enumerate(("transfer", "hold")):
        for corner, phases in curves.items():
            freq, gain, margins = phases[phase]
            phase_deg = np.degrees(np.unwrap(np.angle(gain)))
            phase_deg -= 360 * np.round(phase_deg[0] / 360)
            legend = f"{corner}, PM {margins['pm_deg']:.1f}°, {margins['ugf_hz'] / 1e3:.0f} kHz"
            axes[0, column].semilogx(freq, 20 * np.log10(np.abs(gain)), color=COLOURS[corner], lw=0.9, label=legend)
            axes[1, column].semilogx(freq, phase_deg, color=COLOURS[corner], lw=0.9)
        axes[0, column].axhline(0, color="0.5", lw=0.5)
        axes[0, column].set_title(f"loop gain, {phase} phase", fontsize=10)
        axes[0, column].set_ylabel("|T| (dB)")
        axes[0, column].legend(fontsize=7)
        axes[1, column].axhline(-120, color="0.5", lw=0.5, ls="--")
        axes[1, column].text(12, -117, "60° margin", fontsize=7, color="0.4")
        axes[1, column].set_ylabel("phase of T (deg)")
        axes[1, column].set_xlabel("frequency (Hz)")
    save(figure, path, note, source)


# text

def rst_table(header, rows, widths=None):
    lines = [".. list-table::", "   :header-rows: 1"]
    if widths:
        lines.append("   :widths: " + " ".join(str(width) for width in widths))
    lines.append("")
    for row in [header] + rows:
        # a cell that opens with a hyphen would read as a list or a transition
        row = [text.replace("-", "−", 1) if text.startswith("-") else text for text in row]
        lines.append(f"   * - {row[0]}")
        lines += [f"     - {text}" for text in row[1:]]
    return "\n".join(lines) + "\n"


def cell(values, elsewhere=True):
    if not values:
        return "not run" if elsewhere else "not run (tt only)"
    if len(values) == 1:
        return printed(values[0])
    return f"{printed(min(values))} to {printed(max(values))} ({len(values)} samples)"


def spec_rows(rows):
    table = []
    for row in rows:
        if row.values:
            every = [value.value for value in row.values]
            typical = row.at("tt")
            typical = printed(typical[0]) if len(typical) == 1 else f"{printed(float(np.mean(typical)))} (mean)"
            low, high = printed(min(every)), printed(max(every))
        else:
            typical = low = high = "not measured"
        elsewhere = any(value.corner != "tt" for value in row.values)
        unit = {"uA": "µA", "us": "µs", "": "—"}.get(row.unit, row.unit)
        corners = [cell(row.at(corner), elsewhere) if row.values else "not measured" for corner in CORNERS]
        table.append([row.about, row.limit, *corners, low, typical, high, unit, row.status])
    return table


def figure_rows(folder, specs):
    table = []
    figures = {}
    for bench, name, parameter, unit, scale in specs:
        if bench not in figures:
            wanted = [entry[1] for entry in specs if entry[0] == bench and not entry[1].startswith("shift_")]
            if bench == "clock":
                wanted = [f"reading_{khz}khz_c" for khz in CLOCKS_KHZ]
            figures[bench] = bench_figures(folder, bench, wanted)
            if bench == "clock":
                for values in figures[bench].values():
                    for khz in CLOCKS_KHZ:
                        nominal = values[f"reading_{NOMINAL_KHZ}khz_c"]
                        values[f"shift_{khz}khz_c"] = values[f"reading_{khz}khz_c"] - nominal
        per_corner = [figures[bench][corner][name] * scale for corner in CORNERS]
        table.append([parameter, *(printed(value) for value in per_corner), printed(min(per_corner)),
                      printed(per_corner[0]), printed(max(per_corner)), unit or "—", bench])
    return table


def unmet_text(rows, run):
    lines = []
    for row in rows:
        if "missed" in row.status or "not measured" in row.status or row.status.startswith("fail"):
            corners = ", ".join(f"{printed(value.value)} {row.unit} at {value.where}" for value in row.values)
            what = f"{corners}, against {row.limit} {row.unit}" if row.values else "no value"
            tail = ("It is a stretch row and gates nothing." if "stretch" in row.status else
                    "It is listed in signoff/pending." if row.pending else "It is not listed in signoff/pending.")
            lines.append(f"- {row.about}: {what} ({row.status}). {tail}")
    if not lines:
        return f"Every row of this configuration was met in {run}.\n"
    return f"These rows were not met in {run}:\n\n" + "\n".join(lines) + "\n"


def describe(cells):
    extracted = sorted(name for name, kind in cells.items() if kind == "extracted")
    merged = sorted(name for name, kind in cells.items() if kind == "merged")
    schematic = sorted(name for name, kind in cells.items() if kind == "schematic")
    parts = []
    if extracted:
        parts.append(f"{' and '.join(extracted)} as Magic's extraction of the drawn layout")
    if merged:
        parts.append(f"{' and '.join(merged)} as Magic's extraction of the drawn layout with identical parallel "
                     "fingers written once (scripts/merge_fingers.py)")
    if schematic:
        parts.append(f"{' and '.join(schematic)} as {'schematics' if len(schematic) > 1 else 'its schematic'}")
    return ", and ".join(parts)


def failed(report):
    """The spec items that failed in a run, as a clause for the sentence that gives its verdict."""
    if not report.get("failed"):
        return ""
    return " on " + " and ".join(f"{name} ({text})" if text else name for name, text in report["failed"])


def short(folder):
    parts = Path(folder).resolve().parts
    return "/".join(parts[parts.index("build"):]) if "build" in parts else str(folder)


def table_text(run_dir, core_dir, run, core_run, rows, core_rows, cells, core_cells, report, core_report):
    header = ["Parameter", "Limit", "tt", "slow_cold", "fast_hot", "Min", "Typ", "Max", "Unit", "Status"]
    text = [f".. This file is written by {GENERATOR} from {short(run_dir)} and {short(core_dir)}; "
            "make datasheet writes it again.", "",
            f".. |run| replace:: {run}", f".. |core_run| replace:: {core_run}", ""]
    status = ""
    if {"extracted", "merged"} & set(cells.values()) and any("on the schematic" in row.status for row in rows):
        status = (" The status column is copied from signoff's table, which reads \"on the schematic\" for "
                  "this configuration although its filter core is the extracted one.")
    text.append(f"The figures below come from {run}, as `signoff run` printed them into {short(run_dir)}/spec "
                f"(table.md and values.csv). That run ended SIGNOFF {report['verdict']}{failed(report)}. Its decks hold "
                f"{describe(cells)}.{status} Min and Max are taken over the three corners, and Typ is the typical "
                "corner, or the mean of the samples at tt for the mismatch rows. The noise rows are Bode "
                "estimates checked against .noise with the switches held, since ngspice has no periodic noise "
                "analysis.\n")
    corners = []
    for corner, path in corner_folders(run_dir, "channel").items():
        words = deck_conditions(path / "run.sp")[2].split(", ", 3)
        corners.append([corner, *words, *["typical"] * (5 - 1 - len(words))])
    text.append(rst_table(["Corner", "MOS", "VDD", "Temperature", "Passives and HBT"], corners))
    text.append("The channel bench sets its own five temperatures at every corner, and the noise bench runs at 70 C "
                "at every corner, because its rows fix that temperature.\n")
    text.append(rst_table(header, spec_rows(rows), [30, 9, 9, 9, 9, 7, 7, 7, 5, 14]))
    text.append(unmet_text(rows, run))
    text.append(f"The filter core's own configuration was run in {core_run} ({short(core_dir)}), which ended "
                f"SIGNOFF {core_report['verdict']}. Its decks hold {describe(core_cells)}.\n")
    text.append(rst_table(header, spec_rows(core_rows), [30, 9, 9, 9, 9, 7, 7, 7, 5, 14]))
    text.append(unmet_text(core_rows, core_run))
    text.append("Further figures printed by the benches of the same runs follow. They have no row of their own. "
                "The clock bench reads the settled output at 90, 100 and 110 kHz from a precharge at the "
                "corner's temperature and supply, and the loop figures come from the filter core's "
                "configuration.\n")
    figure_header = ["Parameter", "tt", "slow_cold", "fast_hot", "Min", "Typ", "Max", "Unit", "Bench"]
    text.append(rst_table(figure_header, figure_rows(run_dir, BENCH_FIGURES) + figure_rows(core_dir, LOOP_FIGURES),
                          [34, 9, 9, 9, 8, 8, 8, 6, 8]))
    return "\n".join(text)


def model_text(run_dir, run, runs, cells):
    lines = [f".. This file is written by {GENERATOR} from {short(run_dir)}; make datasheet writes it again.", ""]
    if runs is None:
        lines.append(f"The model bench was not in {run}: its run folder holds no spec/model folder. This datasheet "
                     "therefore has no comparison of the model with the channel bench, and the model row stands "
                     "as not measured in the table of electrical characteristics.")
        return "\n".join(lines) + "\n"
    error = ", ".join(f"{printed(runs[corner]['figures']['model_error_c'])} C at {corner}" for corner in CORNERS)
    lines.append(f"The model bench of {run} gathered the model's inputs from block runs at each corner "
                 f"(model_inputs.json in {short(run_dir)}/spec/model/CORNER) and compared the model's reading "
                 "before trim with the reading of its own whole-channel transients at 0 and 70 C. The loaded "
                 "core's branch currents and the switch charge at 17.5, 35 and 52.5 C lie on the straight line "
                 "between the runs at 0 and 70 C (design notes, Model bench on two cores). The largest "
                 f"difference, model_error_c, is {error}, against at most 0.5 C. The table below evaluates the "
                 "model again on the same inputs and sets its nominal reading beside the channel bench's at each "
                 f"of the five temperatures. The channel bench holds {describe(cells)}.\n")
    rows = []
    for corner in CORNERS:
        run_data = runs[corner]
        for temp, ours, theirs in zip(conversion.TEMPS_C, run_data["model_reading"], run_data["channel_reading"]):
            rows.append([corner, f"{temp:g}", f"{ours:.3f}", f"{theirs:.3f}", f"{ours - theirs:+.3f}"])
        rows.append([corner, "error after trim", f"{run_data['model_trim']:.3f}", f"{run_data['channel_trim']:.3f}",
                     f"{run_data['model_trim'] - run_data['channel_trim']:+.3f}"])
    lines.append(rst_table(["Corner", "Temperature (C)", "Model (C)", "Channel bench (C)", "Model − channel (C)"],
                           rows, [14, 18, 18, 20, 20]))
    lines.append(".. figure:: datasheet_model.png\n\n   Nominal reading of the model less that of the channel bench before "
                 f"trim, at each corner, from {run}. The model is evaluated on the model bench's inputs by talus.model, "
                 "and the channel bench runs on transistors. Drawn by scripts/datasheet.py.\n")
    names = sorted({name for run_data in runs.values() for name in run_data["figures"]})
    lines.append("Every figure that the model bench printed:\n")
    rows = [[f"``{name}``", *(printed(runs[corner]["figures"][name]) if name in runs[corner]["figures"]
                              else "not printed" for corner in CORNERS)] for name in names]
    lines.append(rst_table(["Figure", *CORNERS], rows, [40, 20, 20, 20]))
    return "\n".join(lines)


def plot_model(path, runs, note, source):
    plt = pyplot()
    figure, axis = plt.subplots(1, 1, figsize=(7.0, 3.4))
    for corner, run_data in runs.items():
        axis.plot(conversion.TEMPS_C, run_data["model_reading"] - run_data["channel_reading"], "o-",
                  color=COLOURS[corner], ms=3, label=corner)
    axis.axhspan(-0.5, 0.5, color="0.92", label="±0.5 C")
    axis.set_xlabel("temperature (C)")
    axis.set_ylabel("model − channel bench, before trim (C)")
    axis.set_title("model against the channel bench", fontsize=10)
    axis.legend(fontsize=8)
    save(figure, path, note, source, bottom=0.05)


def main(argv=None):
    parser = argparse.ArgumentParser(description="draw the datasheet's curves and tables from signoff runs")
    parser.add_argument("run_dir", help="signoff run folder of the channel, e.g. build/signoff/talus")
    parser.add_argument("core_dir", help="signoff run folder of the filter core, e.g. build/signoff/filter_core")
    parser.add_argument("--run", help="name of the run in the datasheet, e.g. the CI run of a commit")
    parser.add_argument("--core-run", help="name of the filter core's run; the same as --run if not given")
    parser.add_argument("--out", default=str(ROOT / "doc"), help="folder of the PNG and include files")
    args = parser.parse_args(argv)
    run = args.run or f"the signoff run in {short(args.run_dir)}"
    core_run = args.core_run or run
    out = Path(args.out)

    try:
        rows, core_rows = read_run(args.run_dir), read_run(args.core_dir)
        report = read_report(Path(args.run_dir) / "report.json")
        core_report = read_report(Path(args.core_dir) / "report.json")
        cells, core_cells = netlists(args.run_dir), netlists(args.core_dir)
        tables = table_text(args.run_dir, args.core_dir, run, core_run, rows, core_rows, cells, core_cells,
                            report, core_report)
        models = model_runs(args.run_dir)
        temps, channel = channel_curves(args.run_dir)
        samples = mismatch_curves(args.run_dir)
        supply, clock = supply_clock_curves(args.run_dir)
        settle = settle_curves(args.run_dir)
        loop = loop_curves(args.core_dir)
        noise_temp, budget = noise_budget(corner_folders(args.run_dir, "noise")["tt"])
        noise = output_noise(args.run_dir)
    except ValueError as error:
        raise SystemExit(f"datasheet: {error}") from None

    talus_note = f"{run}; {describe(cells)}; {GENERATOR}"
    core_note = f"{core_run}; {describe(core_cells)}; {GENERATOR}"
    out.mkdir(parents=True, exist_ok=True)
    plot_error(out / "datasheet_error.png", temps, channel, samples, talus_note, short(args.run_dir))
    plot_noise(out / "datasheet_noise.png", noise_temp, budget, noise, talus_note + "; clocked noise is an estimate",
               short(args.run_dir))
    plot_supply_clock(out / "datasheet_supply_clock.png", supply, clock, talus_note, short(args.run_dir))
    plot_settle(out / "datasheet_settle.png", settle, talus_note, short(args.run_dir))
    plot_loop(out / "datasheet_loop.png", loop, core_note, short(args.core_dir))
    model_png = out / "datasheet_model.png"
    if models is None:
        # a curve left from an earlier run with a model bench would stand beside text that says it is absent
        model_png.unlink(missing_ok=True)
    else:
        plot_model(model_png, models, f"{run}; model beside the channel bench on transistors; {GENERATOR}",
                   short(args.run_dir))
    texts = {"datasheet_table.rst": tables, "datasheet_model.rst": model_text(args.run_dir, run, models, cells)}
    for name, text in texts.items():
        (out / name).write_text(text)
        print(f"wrote {out / name}")


if __name__ == "__main__":
    main()
