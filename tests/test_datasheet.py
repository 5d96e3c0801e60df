import importlib.util
import json
from pathlib import Path

import numpy as np
import pytest

from talus import conversion

spec = importlib.util.spec_from_file_location("datasheet", Path(__file__).parent.parent / "scripts" / "datasheet.py")
datasheet = importlib.util.module_from_spec(spec)
spec.loader.exec_module(datasheet)

CORNERS = datasheet.CORNERS
TAGS = datasheet.TAGS
CSV_HEADER = "row,where,value,unit,netlist\n"
TABLE_HEAD = ("| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |\n"
              "|---|---|---|---|---|---|---|---|\n")
CONDITIONS = {"tt": "tt, 3.3 V, 27 C", "slow_cold": "ss, 2.7 V, 0 C, res wcs, cap wcs, hbt wcs",
              "fast_hot": "ff, 3.6 V, 70 C, res bcs, cap bcs, hbt bcs"}


def write_figures(path, figures, text=""):
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(text + "".join(f"{name} = {value:.9g}\n" for name, value in figures.items()))


def write_run(folder, rows, table, items, verdict="OPEN"):
    (folder / "spec").mkdir(parents=True, exist_ok=True)
    (folder / "spec" / "values.csv").write_text(CSV_HEADER + "".join(f"{line}\n" for line in rows))
    (folder / "spec" / "table.md").write_text(TABLE_HEAD + "".join(f"{line}\n" for line in table))
    (folder / "report.json").write_text(json.dumps({"verdict": verdict, "checks": {"spec": {"items": items}}}))
    return folder


def small_run(folder, error_values=(0.2, 0.19, 0.25)):
    rows = [f"error,{corner},{value},C,schematic" for corner, value in zip(CORNERS, error_values)]
    rows += ["idd,tt,24.78346,uA,schematic"]
    least, greatest = min(error_values), max(error_values)
    table = [f"| Error after trim | at most 1.5 | {greatest:.5g} | C | x | {least:.5g} | {greatest:.5g} | met |",
             "| Supply current | at most 35 | 24.783 | uA | tt | 24.783 | 24.783 | met |",
             "| Model against transistors | at most 0.5 |  | C |  |  |  | not measured |"]
    items = [{"name": "error", "status": "pass"}, {"name": "idd", "status": "pass"},
             {"name": "model", "status": "fail", "pending": "not built", "text": "no value"},
             {"name": "corners", "status": "pass"}]
    return write_run(folder, rows, table, items)


def corner_value(corner, base, step):
    return base + step * CORNERS.index(corner)


def full_run(tmp_path, model=True):
    """A channel run and a filter core run as signoff leaves them, each figure known by its bench and corner."""
    run, core = small_run(tmp_path / "talus"), small_run(tmp_path / "filter_core")
    for corner in CORNERS:
        shift = CORNERS.index(corner) * 0.1
        channel = {}
        for tag, temp, bow in zip(TAGS, conversion.TEMPS_C, (0, 0.1, 0.2, 0.1, 0)):
            channel |= {f"out_{tag}c_mv": (temp + 273.15 + 3.4 + shift) * conversion.SLOPE_V_PER_K * 1e3,
                        f"reading_{tag}c": temp + 3.4 + shift, f"trimmed_error_{tag}c": bow * (1 + shift)}
        channel |= {"raw_error_c": 3.4 + shift, "trim_error_c": 0.2 * (1 + shift), "precharge_residue_uv": 0.3}
        write_figures(run / "spec" / "channel" / corner / "post.log", channel)
        write_figures(run / "spec" / "clock" / corner / "post.log",
                      {f"reading_{khz}khz_c": 30 + shift + 0.01 * (khz - 100) for khz in (90, 100, 110)} | {"shift_c": 0.1})
        write_figures(run / "spec" / "supply" / corner / "post.log",
                      {"reading_low_c": 30 + shift - 0.02, "reading_high_c": 30 + shift + 0.03, "shift_c": 0.05})
        times = np.arange(80) * 10.0 - 2.0
        write_figures(run / "spec" / "settle" / corner / "post.log",
                      {"final_mv": 54.7, "samples": 80, "settle_us": 150 + 10 * shift}
                      | {f"sample_us_{index}": time for index, time in enumerate(times)}
                      | {f"sample_mv_{index}": 54.7 * (1 - 1.2 ** -index) for index in range(80)}
                      | {f"distance_c_{index}": 54.7e-3 * 1.2 ** -index / conversion.SLOPE_V_PER_K for index in range(80)})
        write_figures(run / "spec" / "core" / corner / "post.log", {"dvbe_mv": 55 + shift, "idd_core_ua": 11.8,
                                                                    "ibias_ua": 3.0, "startup_us": 40})
        write_figures(run / "spec" / "phases" / corner / "post.log", {"gap_ns": 12 + shift, "lead_ns": 9, "violations": 0})
        noise = {name: 1.0 + 0.5 * index for index, name in enumerate(datasheet.WANTED["noise"])}
        noise |= {"noise_uv_est": 16.06 + shift, "sampled_uv_est": 9.69, "direct_uv_est": 12.81, "flicker_out_uv": 5.1,
                  "gm_us": 177.7, "gamma": 2.03, "gon_over_hgm": 5.55, "noise_c_rms": 0.0896 + shift / 100, "temp_c": 70}
        write_figures(run / "spec" / "noise" / f"{corner}_temp_70" / "command.log", noise, "estimate: clocked noise\n")
        (run / "spec" / "channel" / corner / "run.sp").write_text(f"* run at {CONDITIONS[corner]}\n.temp 27\n")
        if model:
            write_figures(run / "spec" / "model" / corner / "command.log",
                          {"model_error_c": 0.02 + shift, "model_trim_error_c": 0.25 * (1 + shift), "nf_0c": 1.018}
                          | {f"model_reading_{tag}c": temp + 3.5 + shift for tag, temp in zip(TAGS, conversion.TEMPS_C)})
        freqs = np.logspace(1, 9, 81)
        loop = {"pm_deg": 90.7 - shift, "ugf_hz": 240864, "gain_db": 85.3, "pm_hold_deg": 87.9, "ugf_hold_hz": 330305}
        for phase in ("transfer", "hold"):
            loop |= {f"{phase}_hz_{index}": freq for index, freq in enumerate(freqs)}
            loop |= {f"{phase}_db_{index}": 80 - 20 * np.log10(freq / 10) for index, freq in enumerate(freqs)}
            loop |= {f"{phase}_deg_{index}": -90.0 for index in range(freqs.size)}
        write_figures(core / "spec" / "loop" / corner / "post.log", loop)
    for index in range(3):
        write_figures(run / "spec" / "mismatch" / f"tt_sample_{index}" / "post.log",
                      {f"trimmed_error_{tag}c": 0.1 * index for tag in TAGS} | {"trim_error_c": 0.1 * index})
    for folder, names in ((run, {"filter_core.spice": "* filter_core, extracted by the project\n* filter_core\n",
                                 "ptat_core.schematic.spice": "* ptat_core\n", "phase_gen.schematic.spice": "* phase_gen\n"}),
                          (core, {"filter_core.spice": "* filter_core, extracted by Magic\n"})):
        (folder / "netlists").mkdir()
        for name, text in names.items():
            (folder / "netlists" / name).write_text(text + ".subckt x a\n")
    return run, core


# figures printed by a bench

def test_reads_printed_figures(tmp_path):
    path = tmp_path / "post.log"
    path.write_text("estimate: clocked noise\nshift_c = 0.432208\nout_90khz_mv = 54.7694\nworst capacitor: c2\n")
    assert datasheet.read_figures(path, ["shift_c"]) == {"shift_c": 0.432208, "out_90khz_mv": 54.7694}


@pytest.mark.parametrize("text", ["shift_c = 0.43x\n", "shift_c = nan\n", "shift_c = 1\nshift_c = 2\n", "other = 1\n", ""])
def test_garbled_or_missing_figure_fails(tmp_path, text):
    path = tmp_path / "post.log"
    path.write_text(text)
    with pytest.raises(ValueError):
        datasheet.read_figures(path, ["shift_c"])


def test_missing_log_fails(tmp_path):
    with pytest.raises(OSError):
        datasheet.read_figures(tmp_path / "post.log")


def test_curve_read_point_by_point():
    figures = {"sample_mv_2": 3.0, "sample_mv_0": 1.0, "sample_mv_1": 2.0, "sample_us_0": 5.0, "sample_mv_x": 9.0}
    assert list(datasheet.series(figures, "sample_mv")) == [1.0, 2.0, 3.0]


@pytest.mark.parametrize("figures", [{"sample_mv_0": 1.0, "sample_mv_2": 3.0}, {"sample_mv_1": 1.0, "sample_mv_2": 2.0},
                                     {"sample_mv_0": 1.0}, {}])
def test_curve_with_a_gap_fails(figures):
    with pytest.raises(ValueError):
        datasheet.series(figures, "sample_mv")


# table of electrical characteristics

@pytest.mark.parametrize("values", [(0.2, 0.19, 0.25), (0.25, 0.19, 0.2)])
def test_characteristics_by_corner(tmp_path, values):
    rows, verdict = datasheet.read_run(small_run(tmp_path, values))
    assert [row["Row"] for row in rows] == ["Error after trim", "Supply current", "Model against transistors"]
    assert verdict == "SIGNOFF OPEN on model (no value)"
    text = datasheet.spec_table(rows, "the run")
    table = text.split("   * - ")
    assert f"Error after trim\n     - at most 1.5\n     - {values[0]:g}\n     - 0.19\n     - {values[2]:g}\n" \
           f"     - 0.19\n     - {values[0]:g}\n     - 0.25\n     - C\n     - met\n" == table[2]
    assert "     - not run\n" in table[3] and "     - µA\n" in table[3]
    assert table[4].split("These rows")[0].count("not measured") == 7


def test_unmet_rows_are_listed(tmp_path):
    text = datasheet.spec_table(datasheet.read_run(small_run(tmp_path))[0], "the run")
    assert "- Model against transistors: no value (not measured). It is listed in signoff/pending." in text
    assert "Error after trim" not in text.split("not met in the run")[1]


def test_table_that_disagrees_with_the_values_fails(tmp_path):
    folder = small_run(tmp_path)
    table = folder / "spec" / "table.md"
    table.write_text(table.read_text().replace("| 0.19 | 0.25 | met |", "| 0.19 | 0.26 | met |"))
    with pytest.raises(ValueError):
        datasheet.read_run(folder)


@pytest.mark.parametrize("name, text", [
    ("values.csv", "row,where,value\nerror,tt,0.2\n"),
    ("values.csv", CSV_HEADER + "error,tt,abc,C,schematic\n"),
    ("values.csv", CSV_HEADER),
    ("table.md", "| Row | Limit |\n|---|---|\n| a | b |\n"),
    ("table.md", TABLE_HEAD + "| Error after trim | at most 1.5 | 0.25 |\n"),
    ("report.json", "{\"verdict\": \"PASS\"}"),
])
def test_garbled_run_files_fail(tmp_path, name, text):
    folder = small_run(tmp_path)
    (folder / "report.json" if name == "report.json" else folder / "spec" / name).write_text(text)
    with pytest.raises(ValueError):
        datasheet.read_run(folder)


@pytest.mark.parametrize("name", ["spec/values.csv", "spec/table.md", "report.json"])
def test_missing_run_file_fails(tmp_path, name):
    folder = small_run(tmp_path)
    (folder / name).unlink()
    with pytest.raises(OSError):
        datasheet.read_run(folder)


def test_netlists_named_by_their_origin(tmp_path):
    (tmp_path / "netlists").mkdir()
    (tmp_path / "netlists" / "ptat_core.schematic.spice").write_text("* ptat_core\n.subckt ptat_core a\n")
    (tmp_path / "netlists" / "filter_core.spice").write_text("* filter_core, extracted by Magic\n.subckt filter_core a\n")
    assert datasheet.netlists(tmp_path) == "filter_core (extracted by Magic), ptat_core (schematic)"
    (tmp_path / "netlists" / "filter_core.spice").write_text("* filter_core, extracted by the project\n* filter_core\n")
    assert datasheet.netlists(tmp_path).startswith("filter_core (extracted by the project), ")
    (tmp_path / "netlists" / "phase_gen.spice").write_text(".subckt phase_gen a\n")
    with pytest.raises(ValueError):
        datasheet.netlists(tmp_path)


# the figures of a whole run

def test_every_figure_read_by_bench_and_corner(tmp_path):
    figures = datasheet.read_all(*full_run(tmp_path))
    assert figures["channel"]["slow_cold"]["trimmed_error_35c"] == pytest.approx(0.22)
    assert figures["channel"]["fast_hot"]["reading_17p5c"] == pytest.approx(17.5 + 3.6)
    assert [sample["trimmed_error_0c"] for sample in figures["mismatch"]] == pytest.approx([0.0, 0.1, 0.2])
    assert figures["loop"]["slow_cold"]["pm_deg"] == pytest.approx(90.6)
    assert figures["noise"]["tt"]["temp_c"] == 70.0
    assert figures["model"]["tt"]["model_reading_70c"] == pytest.approx(73.5)
    assert "model" not in datasheet.read_all(*full_run(tmp_path / "without", model=False))


@pytest.mark.parametrize("path, name", [("spec/noise/tt_temp_70/command.log", "csample_p1_load_uv_est"),
                                        ("spec/channel/fast_hot/post.log", "trimmed_error_52p5c"),
                                        ("spec/supply/slow_cold/post.log", "reading_high_c"),
                                        ("spec/model/tt/command.log", "model_reading_17p5c")])
def test_run_without_a_figure_fails(tmp_path, path, name):
    run, core = full_run(tmp_path)
    log = run / path
    log.write_text("".join(line + "\n" for line in log.read_text().splitlines() if not line.startswith(name + " ")))
    with pytest.raises(ValueError, match=name):
        datasheet.read_all(run, core)


@pytest.mark.parametrize("path", ["spec/settle/tt", "spec/mismatch", "spec/loop/fast_hot"])
def test_run_without_a_bench_or_corner_fails(tmp_path, path):
    run, core = full_run(tmp_path)
    folder = (core if "loop" in path else run) / path
    for log in sorted(folder.rglob("*"), reverse=True):
        log.unlink() if log.is_file() else log.rmdir()
    folder.rmdir()
    with pytest.raises(ValueError):
        datasheet.read_all(run, core)


def test_tables_name_the_run_and_its_figures(tmp_path):
    run, core = full_run(tmp_path)
    figures = datasheet.read_all(run, core)
    cells = (datasheet.netlists(run), datasheet.netlists(core))
    text = datasheet.table_text((run, core), "the run of commit abc", cells, figures)
    assert ".. |run| replace:: the run of commit abc" in text and ".. |core_run| replace:: the run of commit abc" in text
    assert "That run ended SIGNOFF OPEN on model (no value)." in text
    assert "slow_cold (ss, 2.7 V, 0 C, res wcs, cap wcs, hbt wcs)" in text
    assert "Its decks hold filter_core (extracted by the project), phase_gen (schematic), ptat_core (schematic)." in text
    # a figure at each corner, then its least, typical and greatest
    assert "   * - ``loop.ugf_hz``\n     - 2.4086e+05\n" in text
    assert "   * - ``core.dvbe_mv``\n     - 55\n     - 55.1\n     - 55.2\n     - 55\n     - 55\n     - 55.2\n" in text


def test_model_beside_the_channel_bench(tmp_path):
    run, core = full_run(tmp_path)
    text = datasheet.model_text(run, "the run", datasheet.read_all(run, core), "filter_core (schematic)")
    assert "model_error_c, is 0.02 C at tt, 0.12 C at slow_cold, 0.22 C at fast_hot" in text
    assert "the channel bench's, which holds filter_core (schematic)." in text
    assert ".. figure:: datasheet_model.png" in text


def test_absent_model_bench_is_said_plainly(tmp_path):
    run, core = full_run(tmp_path, model=False)
    text = datasheet.model_text(run, "the run", datasheet.read_all(run, core), "")
    assert "The model bench was not in the run" in text


def test_main_writes_both_texts_and_draws_each_plot(tmp_path, monkeypatch):
    run, core = full_run(tmp_path)
    drawn = {}
    for name in ("plot_error", "plot_noise", "plot_supply_clock", "plot_settle", "plot_loop", "plot_model"):
        monkeypatch.setattr(datasheet, name, lambda path, figures, note, source: drawn.update({path.name: (note, source)}))
    datasheet.main([str(run), str(core), "--run", "the run of commit abc", "--out", str(tmp_path / "doc")])
    assert sorted(drawn) == ["datasheet_error.png", "datasheet_loop.png", "datasheet_model.png", "datasheet_noise.png",
                             "datasheet_settle.png", "datasheet_supply_clock.png"]
    assert drawn["datasheet_error.png"][0].startswith("the run of commit abc; filter_core (extracted by the project)")
    assert drawn["datasheet_loop.png"][0].startswith("the run of commit abc; filter_core (extracted by Magic)")
    assert "generated" not in (tmp_path / "doc" / "datasheet_table.rst").read_text()
    assert (tmp_path / "doc" / "datasheet_model.rst").read_text().startswith(".. This file is written by")


def test_main_stops_on_a_garbled_run(tmp_path):
    run, core = full_run(tmp_path)
    (run / "spec" / "settle" / "tt" / "post.log").write_text("settle_us = 150\nsample_us_0 = x\n")
    with pytest.raises(SystemExit, match="sample_us_0"):
        datasheet.main([str(run), str(core), "--out", str(tmp_path / "doc")])
    assert not (tmp_path / "doc" / "datasheet_table.rst").exists()
