#!/usr/bin/env python3
import argparse
import csv
import io
import json
import math
import re
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from talus.channel_post import label  # noqa: E402
from talus.clock_post import CLOCKS_KHZ, NOMINAL_KHZ  # noqa: E402
from talus.conversion import SLOPE_V_PER_K, TEMPS_C  # noqa: E402
from talus.settle_post import BAND_C  # noqa: E402
from talus.supply_post import SUPPLIES_V  # noqa: E402

CORNERS = ("tt", "slow_cold", "fast_hot")
COLOURS = {"tt": "tab:blue", "slow_cold": "tab:green", "fast_hot": "tab:red"}
VALUES_HEADER = ["row", "where", "value", "unit", "netlist"]
TABLE_HEADER = ["Row", "Limit", "Worst", "Unit", "Where", "Least", "Greatest", "Status"]
GENERATOR = "scripts/datasheet.py"
TAGS = [label(temp) for temp in TEMPS_C]
TRIMMED = [f"trimmed_error_{tag}c" for tag in TAGS]
MODEL = ["model_error_c"] + [f"model_reading_{tag}c" for tag in TAGS]

# figures that the benches print beside the rows, for the table of further figures
FURTHER = [name.split(".") for name in """channel.out_0c_mv channel.out_70c_mv channel.raw_error_c clock.reading_90khz_c
    clock.reading_100khz_c clock.reading_110khz_c supply.shift_c noise.noise_uv_est noise.sampled_uv_est
    noise.direct_uv_est noise.flicker_out_uv noise.gm_us noise.gamma noise.gon_over_hgm core.dvbe_mv core.idd_core_ua
    core.ibias_ua settle.final_mv phases.gap_ns phases.lead_ns loop.gain_db loop.ugf_hz loop.pm_hold_deg
    loop.ugf_hold_hz""".split()]

# the noise bench's budget groups, and the capacitors that it checks in each phase
GROUPS = {"vbe": ("VBE branch (core)", "tab:purple"), "ota": ("OTA", "tab:blue"), "vcm": ("VCM source", "tab:orange"),
          "switch": ("switches", "tab:green"), "mim": ("MIM series resistance", "tab:brown"),
          "load": ("output load", "tab:pink")}
NOISE_PROBES = {"p1": {"c1": "C1", "c2": "C2", "csample": "sampler C"}, "p2": {"c1": "C1", "c2": "C2"}}

# figures that each bench must print at every corner besides the further ones; curves are read point by point
WANTED = {
    "channel": [name.format(tag) for tag in TAGS for name in ("out_{}c_mv", "reading_{}c")] + TRIMMED,
    "clock": [], "supply": ["reading_low_c", "reading_high_c"], "settle": ["settle_us"], "core": [], "phases": [],
    "noise": ["temp_c"] + [f"{cap}_{phase}_{part}" for phase, caps in NOISE_PROBES.items() for cap in caps
              for part in [f"{group}_uv_est" for group in GROUPS] + ["noise_uv", "flicker_uv"]],
    "loop": ["pm_deg"],
}


def read_figures(path, names=()):
    """The `name = value` lines that a bench printed, and fail on any that does not hold a finite number."""
    found = {}
    for match in re.finditer(r"^[ \t]*([A-Za-z_]\w*)[ \t]*=[ \t]*(.*?)[ \t]*$", Path(path).read_text(), re.MULTILINE):
        if match[1] in found:
            raise ValueError(f"{path}: {match[1]} is printed twice")
        found[match[1]] = number(match[2], f"{path}: {match[1]}")
    missing = [name for name in names if name not in found]
    if missing:
        raise ValueError(f"{path}: no figure {', '.join(missing)}")
    return found


def number(text, where):
    value = float(text) if re.fullmatch(r"[-+]?(\d+\.?\d*|\.\d+)([eE][-+]?\d+)?", text) else math.nan
    if not math.isfinite(value):
        raise ValueError(f"{where} is {text!r}, not a finite number")
    return value


def series(figures, name):
    """A curve that a bench printed point by point as NAME_0, NAME_1 and so on."""
    indices = sorted(int(key[len(name) + 1:]) for key in figures if re.fullmatch(rf"{name}_\d+", key))
    if len(indices) < 2 or indices != list(range(len(indices))):
        raise ValueError(f"the curve {name} is not printed as points 0 to N")
    return np.array([figures[f"{name}_{index}"] for index in indices])


def read_run(folder):
    """Rows of signoff's table.md in order, each with its values from values.csv, and the run's verdict."""
    spec = Path(folder) / "spec"
    lines = list(csv.reader(io.StringIO((spec / "values.csv").read_text())))
    if len(lines) < 2 or lines[0] != VALUES_HEADER or any(len(line) != 5 or not all(line[:2]) for line in lines):
        raise ValueError(f"{spec}/values.csv: not a table of {','.join(VALUES_HEADER)}")
    values = {}
    for name, where, text, unit, _ in lines[1:]:
        values.setdefault(name, []).append((where, number(text, f"{spec}/values.csv: {name} at {where}"), unit))
    table = [line.strip() for line in (spec / "table.md").read_text().splitlines() if line.strip()]
    cells = [[cell.strip() for cell in line[1:-1].split("|")] if line[0] + line[-1] == "||" else [] for line in table]
    if len(cells) < 3 or cells[0] != TABLE_HEADER or set("".join(cells[1])) != {"-"} or {*map(len, cells)} != {8}:
        raise ValueError(f"{spec}/table.md: not a table headed {' | '.join(TABLE_HEADER)}")
    try:
        report = json.loads((Path(folder) / "report.json").read_text())
        items = {item["name"]: (item["status"], item.get("pending") or "", item.get("text"))
                 for item in report["checks"]["spec"]["items"]}
    except (json.JSONDecodeError, KeyError, TypeError) as error:
        raise ValueError(f"{folder}/report.json: not a signoff report ({error})") from None

    # a row with no value fails in the report while its other items (corners) pass; the rest follow values.csv
    unmeasured = [name for name, (status, _, _) in items.items() if name not in values and status != "pass"]
    measured, rows = list(values), []
    for row in (dict(zip(TABLE_HEADER, row)) for row in cells[2:]):
        names = unmeasured if row["Worst"] == "" else measured
        if not names:
            raise ValueError(f"{folder}: table row {row['Row']!r} has no row of values.csv or of the report")
        found = values.get(names[0], [])
        span = [printed(extreme(value for _, value, _ in found)) for extreme in (min, max)] if found else ["", ""]
        if span != [row["Least"], row["Greatest"]] or any(unit != row["Unit"] for _, _, unit in found):
            raise ValueError(f"{folder}: values.csv row {names[0]} ({' to '.join(span)}) does not agree with table row "
                             f"{row['Row']!r} ({row['Least']} to {row['Greatest']} {row['Unit']})")
        rows.append(row | {"values": found, "pending": items.get(names.pop(0), ("", ""))[1]})
    if measured:
        raise ValueError(f"{folder}: values.csv rows {measured} are not in table.md")
    failed = [f"{name} ({text})" if text else name for name, (status, _, text) in items.items() if status == "fail"]
    return rows, f"SIGNOFF {report['verdict']}" + (" on " + " and ".join(failed) if failed else "")


def printed(value):
    return f"{value:.5g}"


def netlists(folder):
    """How each cell of the run was simulated, in signoff's words from the head of each netlist that it wrote."""
    cells = []
    for path in sorted((Path(folder) / "netlists").glob("*.spice")):
        kind = re.search(r"extracted by (magic|the project)", path.read_text().lower()[:200])
        if not kind and not path.name.endswith(".schematic.spice"):
            raise ValueError(f"{path}: cannot tell whether this netlist is a schematic or an extraction")
        cells.append(f"{path.name.split('.')[0]} ({kind[0].replace('magic', 'Magic') if kind else 'schematic'})")
    if not cells:
        raise ValueError(f"{folder}/netlists: no netlist")
    return ", ".join(cells)


def corner_folders(folder, bench):
    base = Path(folder) / "spec" / bench
    found = {corner: [path for path in base.iterdir() if re.fullmatch(rf"{corner}(_temp_.*)?", path.name)]
             if base.is_dir() else [] for corner in CORNERS}
    wrong = [f"{len(paths)} folders for {corner}" for corner, paths in found.items() if len(paths) != 1]
    if wrong:
        raise ValueError(f"{base}: {', '.join(wrong)}")
    return {corner: paths[0] for corner, paths in found.items()}


def bench_figures(folder, bench, names=()):
    log = "command.log" if bench in ("noise", "model") else "post.log"
    return {corner: read_figures(path / log, names) for corner, path in corner_folders(folder, bench).items()}


def read_all(run_dir, core_dir):
    figures = {bench: bench_figures(core_dir if bench == "loop" else run_dir, bench,
                                    names + [name for which, name in FURTHER if which == bench])
               for bench, names in WANTED.items()}
    samples = sorted((Path(run_dir) / "spec" / "mismatch").glob("tt_sample_*"), key=lambda path: int(path.name[10:]))
    if not samples:
        raise ValueError(f"{run_dir}/spec/mismatch: no mismatch samples")
    figures["mismatch"] = [read_figures(path / "post.log", TRIMMED) for path in samples]
    if (Path(run_dir) / "spec" / "model").exists():
        figures["model"] = bench_figures(run_dir, "model", MODEL)
    return figures


def plot(columns, size=(8.0, 3.4), rows=1, bottom=0.03, **options):
    """A plot of the figures on its own axes, saved at path with the run's note in the corner."""
    def wrap(body):
        def drawn(path, figures, note, source):
            import matplotlib

            matplotlib.use("Agg")
            import matplotlib.pyplot as plt
            from PIL import Image, PngImagePlugin

            figure, axes = plt.subplots(rows, columns, figsize=size, **options)
            body(figure, axes, figures)
            figure.text(0.005, 0.004, note, fontsize=6.5, color="0.35", ha="left", va="bottom")
            figure.tight_layout(rect=(0, bottom, 1, 1))
            # a palette of 128 colours keeps each plot at a few tens of kB
            buffer = io.BytesIO()
            figure.savefig(buffer, format="png", dpi=80)
            plt.close(figure)
            info = PngImagePlugin.PngInfo()
            info.add_text("Comment", f"generated by {GENERATOR} from {source}")
            Image.open(buffer).convert("RGB").quantize(128).save(path, pnginfo=info, optimize=True)
            print(f"wrote {path}")
        return drawn
    return wrap


def lines(axis, curves, labels, kind="plot", style="o-", legend=None):
    """One curve a corner, named by the corner or by legend[corner]; labels are x, y and the title."""
    for corner, (x, y) in curves.items():
        getattr(axis, kind)(x, y, style, color=COLOURS[corner], ms=3, lw=0.9, label=(legend or {}).get(corner, corner))
    axis.set(xlabel=labels[0], ylabel=labels[1])
    axis.set_title(labels[2], fontsize=10)
    axis.legend(fontsize=7)


@plot(3, (10.0, 3.6))
def plot_error(page, axes, figures):
    for index, sample in enumerate(figures["mismatch"]):
        axes[2].plot(TEMPS_C, [sample[f"trimmed_error_{tag}c"] for tag in TAGS], color="0.7", lw=0.6,
                     label=None if index else f"{len(figures['mismatch'])} mismatch samples, tt")
    axes[2].axhline(0, color="0.5", lw=0.5)
    panels = [("out_{}c_mv", 0, "V(OUT) − V(VCM) (mV)", "settled output, channel bench"),
              ("reading_{}c", np.array(TEMPS_C), "nominal reading − temperature (C)", "error before trim"),
              ("trimmed_error_{}c", 0, "error after trim at 0 and 70 C (C)",
               "error after two-point trim (limit ±1.5 C)")]
    for axis, (name, less, *labels) in zip(axes, panels):
        lines(axis, {corner: (TEMPS_C, np.array([run[name.format(tag)] for tag in TAGS]) - less)
                     for corner, run in figures["channel"].items()}, ("temperature (C)", *labels))


@plot(2, (9.0, 3.8), bottom=0.14, gridspec_kw={"width_ratios": [3, 2]})
def plot_noise(page, axes, figures):
    budget = figures["noise"]["tt"]
    for axis, (phase, caps) in zip(axes, NOISE_PROBES.items()):
        for index, cap in enumerate(caps):
            parts = [(index - 0.2, name, colour, f"{group}_uv_est", None) for group, (name, colour) in GROUPS.items()]
            parts += [(index + 0.2, ".noise, white", "0.45", "noise_uv", None),
                      (index + 0.2, ".noise, flicker (apart)", "0.8", "flicker_uv", "//")]
            bottom = {index - 0.2: 0.0, index + 0.2: 0.0}
            for where, name, colour, part, hatch in parts:
                value = budget[f"{cap}_{phase}_{part}"] ** 2
                axis.bar(where, value, 0.38, bottom=bottom[where], color=colour, hatch=hatch,
                         label=None if index else name)
                bottom[where] += value
        axis.set_xticks(range(len(caps)), [f"{name}\nestimate | .noise" for name in caps.values()], fontsize=7)
        axis.set_ylabel("variance (µV²)")
        axis.set_title(f"estimate by term beside .noise, P{phase[1]} held, tt, {budget['temp_c']:g} C", fontsize=9)
    page.legend(*axes[0].get_legend_handles_labels(), loc="lower center", ncol=4, fontsize=6.5, frameon=False,
                bbox_to_anchor=(0.5, 0.035))


@plot(2)
def plot_supply_clock(page, axes, figures):
    nominal = {corner: run[f"reading_{NOMINAL_KHZ}khz_c"] for corner, run in figures["clock"].items()}
    lines(axes[0], {corner: (SUPPLIES_V, np.array([run["reading_low_c"], run["reading_high_c"]]) - nominal[corner])
                    for corner, run in figures["supply"].items()},
          ("VDD (V)", "reading change from corner supply (C)", f"reading against supply, {NOMINAL_KHZ} kHz"))
    axes[1].axhspan(-0.1, 0.1, color="0.9", label="±0.1 C")
    lines(axes[1], {corner: (CLOCKS_KHZ, [run[f"reading_{khz}khz_c"] - nominal[corner] for khz in CLOCKS_KHZ])
                    for corner, run in figures["clock"].items()},
          ("clock (kHz)", f"reading change from {NOMINAL_KHZ} kHz (C)", "reading against clock frequency"))
    for axis in axes:
        axis.axhline(0, color="0.5", lw=0.5)


@plot(2)
def plot_settle(page, axes, figures):
    settle = figures["settle"]
    lines(axes[0], {corner: (series(run, "sample_us"), series(run, "sample_mv")) for corner, run in settle.items()},
          ("time after EN (µs)", "V(OUT) − V(VCM) at P1 (mV)", "output from reset"), style=".-")
    for corner, run in settle.items():
        axes[1].axvline(run["settle_us"], color=COLOURS[corner], lw=0.5, ls=":")
    axes[1].axhline(BAND_C, color="k", lw=0.6, ls="--")
    lines(axes[1], {corner: (series(run, "sample_us"), np.maximum(series(run, "distance_c"), 1e-4))
                    for corner, run in settle.items()},
          ("time after EN (µs)", "distance from final (C)", f"settling into {BAND_C:g} C (limit 1000 µs)"), "semilogy",
          ".-", {corner: f"{corner}, {run['settle_us']:.0f} µs" for corner, run in settle.items()})


@plot(2, (8.0, 5.2), rows=2, sharex=True)
def plot_loop(page, axes, figures):
    for (top, bottom), (phase, suffix) in zip(axes.T, (("transfer", ""), ("hold", "_hold"))):
        legend = {corner: f"{corner}, PM {run[f'pm{suffix}_deg']:.1f}°, {run[f'ugf{suffix}_hz'] / 1e3:.0f} kHz"
                  for corner, run in figures["loop"].items()}
        for axis, part, labels in ((top, "db", ("", "|T| (dB)", f"loop gain, {phase} phase")),
                                   (bottom, "deg", ("frequency (Hz)", "phase of T (deg)", ""))):
            lines(axis, {corner: (series(run, f"{phase}_hz"), series(run, f"{phase}_{part}"))
                         for corner, run in figures["loop"].items()}, labels, "semilogx", "-", legend)
        top.axhline(0, color="0.5", lw=0.5)
        bottom.axhline(-120, color="0.5", lw=0.5, ls="--")
        bottom.text(12, -117, "60° margin", fontsize=7, color="0.4")
        bottom.get_legend().remove()


@plot(1, (7.0, 3.4), bottom=0.05)
def plot_model(page, axis, figures):
    axis.axhspan(-0.5, 0.5, color="0.92", label="±0.5 C")
    lines(axis, {corner: (TEMPS_C, [run[f"model_reading_{tag}c"] - figures["channel"][corner][f"reading_{tag}c"]
                                    for tag in TAGS]) for corner, run in figures["model"].items()},
          ("temperature (C)", "model − channel bench, before trim (C)", "model against the channel bench"))


def rst_table(header, rows, widths):
    text = [".. list-table::", "   :header-rows: 1", f"   :widths: {' '.join(map(str, widths))}", ""]
    for row in [header] + rows:
        # a cell that opens with a hyphen would read as a list or a transition
        row = [cell.replace("-", "−", 1) if cell.startswith("-") else cell for cell in row]
        text += [f"   * - {row[0]}"] + [f"     - {cell}" for cell in row[1:]]
    return "\n".join(text) + "\n"


def spec_table(rows, run):
    """Rows of electrical characteristics by corner, and the sentences that list those that were not met."""
    table, unmet = [], []
    for row in rows:
        at = {corner: [value for where, value, _ in row["values"] if where.split()[0] == corner] for corner in CORNERS}
        cells = [printed(found[0]) if len(found) == 1 else f"{printed(min(found))} to {printed(max(found))} "
                 f"({len(found)} samples)" if found else "not run" for found in at.values()]
        typical = cells[0] if len(at["tt"]) < 2 else f"{printed(float(np.mean(at['tt'])))} (mean)"
        cells = cells + [row["Least"], typical, row["Greatest"]] if row["values"] else ["not measured"] * 6
        unit = {"uA": "µA", "us": "µs", "": "—"}.get(row["Unit"], row["Unit"])
        table.append([row["Row"], row["Limit"], *cells, unit, row["Status"]])
        if any(word in row["Status"] for word in ("missed", "not measured")) or row["Status"].startswith("fail"):
            found = ", ".join(f"{printed(value)} {row['Unit']} at {where}" for where, value, _ in row["values"])
            found = f"{found}, against {row['Limit']} {row['Unit']}" if found else "no value"
            tail = ("It is a stretch row and gates nothing." if "stretch" in row["Status"] else
                    f"It is {'' if row['pending'] else 'not '}listed in signoff/pending.")
            unmet.append(f"- {row['Row']}: {found} ({row['Status']}). {tail}")
    text = rst_table(["Parameter", "Limit", *CORNERS, "Min", "Typ", "Max", "Unit", "Status"], table,
                     [30, 9, 9, 9, 9, 7, 7, 7, 5, 14])
    return text + (f"\nThese rows were not met in {run}:\n\n" + "\n".join(unmet) if unmet
                   else f"\nEvery row of this configuration was met in {run}.") + "\n"


def short(folder):
    parts = Path(folder).resolve().parts
    return "/".join(parts[parts.index("build"):]) if "build" in parts else str(folder)


def table_text(dirs, run, cells, figures):
    (rows, verdict), (core_rows, core_verdict) = read_run(dirs[0]), read_run(dirs[1])
    corners = ", ".join(f"{corner} ({(path / 'run.sp').read_text().splitlines()[0].removeprefix('* run at ')})"
                        for corner, path in corner_folders(dirs[0], "channel").items())
    further = [[f"``{bench}.{name}``", *map(printed, values + [min(values), values[0], max(values)])]
               for bench, name in FURTHER for values in [[figures[bench][corner][name] for corner in CORNERS]]]
    return "\n".join([
        f".. This file is written by {GENERATOR} from {short(dirs[0])} and {short(dirs[1])}; make datasheet writes it "
        "again.\n", f".. |run| replace:: {run}", f".. |core_run| replace:: {run}\n",
        f"The figures below come from {run}, as `signoff run` printed them into {short(dirs[0])}/spec (table.md and "
        f"values.csv). That run ended {verdict}. Its decks hold {cells[0]}. The corners are {corners}. Min and Max "
        "are taken over the three corners, and Typ is the typical corner, or the mean of the samples at tt for the "
        "mismatch rows. The channel bench sets its own five temperatures at every corner, and the noise bench runs at "
        "70 C at every corner, because its rows fix that temperature.\n", spec_table(rows, run),
        f"The filter core's own configuration was run in {run} ({short(dirs[1])}), which ended {core_verdict}. Its "
        f"decks hold {cells[1]}.\n", spec_table(core_rows, run),
        "Further figures printed by the benches of the same runs follow, each by its bench and its name, which ends in "
        "its unit. They have no row of their own. The clock bench reads the settled output at 90, 100 and 110 kHz from "
        "a precharge at the corner's temperature and supply, and the loop figures come from the filter core's "
        "configuration.\n", rst_table(["Figure", *CORNERS, "Min", "Typ", "Max"], further, [34, *[10] * 6])])


def model_text(run_dir, run, figures, cells):
    head = f".. This file is written by {GENERATOR} from {short(run_dir)}; make datasheet writes it again.\n\n"
    if "model" not in figures:
        return head + (f"The model bench was not in {run}: its run folder holds no spec/model folder. This datasheet "
                       "therefore has no comparison of the model with the channel bench, and the model row stands as "
                       "not measured in the table of electrical characteristics.\n")
    error = ", ".join(f"{printed(figures['model'][corner]['model_error_c'])} C at {corner}" for corner in CORNERS)
    return head + (
        f"The model bench of {run} gathered the model's inputs from block runs at each corner (model_inputs.json in "
        f"{short(run_dir)}/spec/model/CORNER) and compared the model's reading before trim with the reading of its own "
        f"whole-channel transients at 0 and 70 C. The largest difference, model_error_c, is {error}, against at most "
        "0.5 C. The figure below sets the model's nominal reading at each of the five temperatures, as the model bench "
        f"printed it, against the channel bench's, which holds {cells}.\n\n"
        ".. figure:: datasheet_model.png\n\n   Nominal reading of the model less that of the channel bench before "
        f"trim, at each corner, from {run}. The model bench evaluates the model by talus.model on its inputs, and the "
        "channel bench runs on transistors. Drawn by scripts/datasheet.py.\n")


def main(argv=None):
    parser = argparse.ArgumentParser(description="draw the datasheet from the figures that signoff runs printed")
    parser.add_argument("run_dir", help="signoff run folder of the channel, e.g. build/signoff/talus")
    parser.add_argument("core_dir", help="signoff run folder of the filter core, e.g. build/signoff/filter_core")
    parser.add_argument("--run", help="name of the runs in the datasheet, e.g. the CI run of a commit")
    parser.add_argument("--out", default=str(ROOT / "doc"), help="folder of the PNG and include files")
    args = parser.parse_args(argv)
    run = args.run or f"the signoff run in {short(args.run_dir)}"
    out, source = Path(args.out), short(args.run_dir)
    try:
        figures = read_all(args.run_dir, args.core_dir)
        cells = (netlists(args.run_dir), netlists(args.core_dir))
        texts = {"datasheet_table.rst": table_text((args.run_dir, args.core_dir), run, cells, figures),
                 "datasheet_model.rst": model_text(args.run_dir, run, figures, cells[0])}
        note = f"{run}; {cells[0]}; {GENERATOR}"
        out.mkdir(parents=True, exist_ok=True)
        for name, drawn in (("error", plot_error), ("supply_clock", plot_supply_clock), ("settle", plot_settle)):
            drawn(out / f"datasheet_{name}.png", figures, note, source)
        plot_noise(out / "datasheet_noise.png", figures, note + "; clocked noise is an estimate", source)
        plot_loop(out / "datasheet_loop.png", figures, f"{run}; {cells[1]}; {GENERATOR}", short(args.core_dir))
        if "model" in figures:
            plot_model(out / "datasheet_model.png", figures, f"{run}; model beside the channel bench on transistors; "
                       f"{GENERATOR}", source)
        else:
            # a curve left from an earlier run with a model bench would stand beside text that says it is absent
            (out / "datasheet_model.png").unlink(missing_ok=True)
    except (ValueError, OSError) as error:
        raise SystemExit(f"datasheet: {error}") from None
    for name, text in texts.items():
        (out / name).write_text(text)
        print(f"wrote {out / name}")


if __name__ == "__main__":
    main()
