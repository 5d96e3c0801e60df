import importlib.util
import json
import sys
import types
from pathlib import Path

import numpy as np
import pytest

import talus
from talus import conversion

spec = importlib.util.spec_from_file_location("datasheet", Path(__file__).parent.parent / "scripts" / "datasheet.py")
datasheet = importlib.util.module_from_spec(spec)
spec.loader.exec_module(datasheet)

VDD = 3.3
CSV_HEADER = "row,where,value,unit,netlist\n"
TABLE_HEAD = ("| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |\n"
              "|---|---|---|---|---|---|---|---|\n")


def write_transient(path, final, start=0.045, cycles=20, steps=400):
    """wrdata columns of the filter settling to final along its pole, one P1 sample a 10 us cycle."""
    period = 10e-6
    time = np.linspace(0, (cycles + 0.5) * period, (2 * cycles + 1) * steps // 2 + 1)
    phase = (time - period / 2) % period
    running = time >= period / 2
    p1e = np.where(running & (phase < period / 2 - 8e-9), VDD, 0.0)
    cycle = np.floor((time - period / 2) / period).clip(0)
    out = 0.8 + final + (start - final) * (1 / 1.2) ** cycle
    np.savetxt(path, np.column_stack([time, out, time, np.full_like(time, 0.8), time, p1e]))


def write_run(folder, rows, table, items, verdict="OPEN"):
    (folder / "spec").mkdir(parents=True, exist_ok=True)
    (folder / "spec" / "values.csv").write_text(CSV_HEADER + "".join(f"{line}\n" for line in rows))
    (folder / "spec" / "table.md").write_text(TABLE_HEAD + "".join(f"{line}\n" for line in table))
    report = {"verdict": verdict, "checks": {"spec": {"items": items}}}
    (folder / "report.json").write_text(json.dumps(report))
    return folder


def small_run(folder, error_values=(0.2, 0.19, 0.25)):
    rows = [f"error,{corner},{value},C,schematic" for corner, value in zip(datasheet.CORNERS, error_values)]
    rows += ["idd,tt,24.78346,uA,schematic"]
    least, greatest = min(error_values), max(error_values)
    table = [f"| Error after trim | at most 1.5 | {greatest:.5g} | C | x | {least:.5g} | {greatest:.5g} | met |",
             "| Supply current | at most 35 | 24.783 | uA | tt | 24.783 | 24.783 | met |",
             "| Model against transistors | at most 0.5 |  | C |  |  |  | not measured |"]
    items = [{"name": "error", "status": "pass"}, {"name": "idd", "status": "pass"},
             {"name": "model", "status": "fail", "pending": "not built"}, {"name": "corners", "status": "pass"}]
    return write_run(folder, rows, table, items)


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
    with pytest.raises(ValueError):
        datasheet.read_figures(tmp_path / "post.log")


# table of electrical characteristics

@pytest.mark.parametrize("values", [(0.2, 0.19, 0.25), (0.25, 0.19, 0.2)])
def test_characteristics_by_corner(tmp_path, values):
    rows = datasheet.read_run(small_run(tmp_path, values))
    assert [row.name for row in rows] == ["error", "idd", "model"]
    error, idd, model = rows
    assert error.at("slow_cold") == [0.19] and error.at("tt") == [values[0]]
    table = datasheet.spec_rows(rows)
    assert table[0][2:8] == [f"{values[0]:g}", "0.19", f"{values[2]:g}", "0.19", f"{values[0]:g}", "0.25"]
    assert table[1][3] == "not run (tt only)" and table[1][8] == "µA"
    assert model.values == [] and model.pending == "not built" and table[2][5] == "not measured"


def test_unmet_rows_are_listed(tmp_path):
    text = datasheet.unmet_text(datasheet.read_run(small_run(tmp_path)), "the run")
    assert "Model against transistors: no value (not measured). It is listed in signoff/pending." in text
    assert "Error after trim" not in text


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
])
def test_garbled_run_files_fail(tmp_path, name, text):
    folder = small_run(tmp_path)
    (folder / "spec" / name).write_text(text)
    with pytest.raises(ValueError):
        datasheet.read_run(folder)


@pytest.mark.parametrize("name", ["spec/values.csv", "spec/table.md", "report.json"])
def test_missing_run_file_fails(tmp_path, name):
    folder = small_run(tmp_path)
    (folder / name).unlink()
    with pytest.raises(ValueError):
        datasheet.read_run(folder)


def test_netlists_named_by_their_origin(tmp_path):
    (tmp_path / "netlists").mkdir()
    (tmp_path / "netlists" / "ptat_core.schematic.spice").write_text("* ptat_core\n.subckt ptat_core a\n")
    (tmp_path / "netlists" / "filter_core.spice").write_text("* filter_core, extracted by Magic\n.subckt filter_core a\n")
    assert datasheet.netlists(tmp_path) == {"ptat_core": "schematic", "filter_core": "extracted"}
    # signoff's header for an extraction given through the extracted key (the merged fingers)
    (tmp_path / "netlists" / "filter_core.spice").write_text("* filter_core, extracted by the project\n* filter_core\n")
    assert datasheet.netlists(tmp_path)["filter_core"] == "merged"
    (tmp_path / "netlists" / "phase_gen.spice").write_text(".subckt phase_gen a\n")
    with pytest.raises(ValueError):
        datasheet.netlists(tmp_path)


# curves redrawn from the waveforms

def channel_run(folder, finals):
    for corner in datasheet.CORNERS:
        path = folder / "spec" / "channel" / corner
        path.mkdir(parents=True)
        for temp, final in zip(conversion.TEMPS_C, finals):
            write_transient(path / f"channel_{temp:g}", final)
        readings = conversion.nominal_reading_c(np.array(finals))
        trim = conversion.trim_error_c(conversion.TEMPS_C, readings)
        names = [f"reading_{datasheet.label(temp)}c = {reading:.6g}" for temp, reading in zip(conversion.TEMPS_C, readings)]
        (path / "post.log").write_text(f"out_0c_mv = {finals[0] * 1e3:.6g}\nout_70c_mv = {finals[-1] * 1e3:.6g}\n"
                                       f"trim_error_c = {abs(trim):.6g}\n" + "\n".join(names) + "\n")
    return folder


def test_channel_curves_known_answer(tmp_path):
    slope = conversion.SLOPE_V_PER_K
    # a straight line through 0 and 70 C with 0.2 C of bow at 35 C
    finals = [(temp + 273.15) * slope + (0.2 * slope if temp == 35 else 0.0) for temp in conversion.TEMPS_C]
    temps, curves = datasheet.channel_curves(channel_run(tmp_path, finals))
    outputs, errors = curves["tt"]
    assert np.allclose(outputs, finals, atol=1e-9)
    assert np.allclose(errors, [0, 0, 0.2, 0, 0], atol=1e-4)


def test_channel_curve_that_contradicts_its_post_fails(tmp_path):
    slope = conversion.SLOPE_V_PER_K
    finals = [(temp + 273.15) * slope for temp in conversion.TEMPS_C]
    folder = channel_run(tmp_path, finals)
    post = folder / "spec" / "channel" / "fast_hot" / "post.log"
    post.write_text(post.read_text().replace(f"out_0c_mv = {finals[0] * 1e3:.6g}", "out_0c_mv = 48.1"))
    with pytest.raises(ValueError):
        datasheet.channel_curves(folder)


def test_missing_corner_fails(tmp_path):
    folder = channel_run(tmp_path, [(temp + 273.15) * conversion.SLOPE_V_PER_K for temp in conversion.TEMPS_C])
    for path in (folder / "spec" / "channel" / "slow_cold").iterdir():
        path.unlink()
    (folder / "spec" / "channel" / "slow_cold").rmdir()
    with pytest.raises(ValueError):
        datasheet.channel_curves(folder)


# model bench

def model_run(folder, monkeypatch, offset_c=0.1):
    slope = conversion.SLOPE_V_PER_K
    finals = [(temp + 273.15) * slope for temp in conversion.TEMPS_C]
    channel_run(folder, finals)
    for corner in datasheet.CORNERS:
        path = folder / "spec" / "model" / corner
        path.mkdir(parents=True)
        (path / "model_inputs.json").write_text(json.dumps({"corner": corner, "temps_c": list(conversion.TEMPS_C)}))
        (path / "command.log").write_text(f"model_error_c = {offset_c}\n")
    fake = types.ModuleType("talus.model")
    fake.evaluate = lambda figures: {"reading_c": [temp + offset_c for temp in figures["temps_c"]], "trim_error_c": 0.0}
    # the real model may be imported already, as an attribute of the package too
    monkeypatch.setitem(sys.modules, "talus.model", fake)
    monkeypatch.setattr(talus, "model", fake, raising=False)
    return folder


def test_absent_model_bench_is_said_plainly(tmp_path):
    assert datasheet.model_runs(tmp_path) is None
    text = datasheet.model_text(tmp_path, "the run", None, {})
    assert "The model bench was not in the run" in text


def test_model_beside_the_channel_bench(tmp_path, monkeypatch):
    runs = datasheet.model_runs(model_run(tmp_path, monkeypatch, offset_c=0.1))
    assert np.allclose(runs["tt"]["model_reading"] - runs["tt"]["channel_reading"], 0.1, atol=1e-5)
    text = datasheet.model_text(tmp_path, "the run", runs, {"filter_core": "extracted"})
    assert "0.1 C at tt" in text and "+0.100" in text


@pytest.mark.parametrize("text", ["{not json", json.dumps({"corner": "slow_cold", "temps_c": [0, 17.5, 35, 52.5, 70]}),
                                  json.dumps({"corner": "tt", "temps_c": [0, 70]})])
def test_garbled_model_inputs_fail(tmp_path, monkeypatch, text):
    folder = model_run(tmp_path, monkeypatch)
    (folder / "spec" / "model" / "tt" / "model_inputs.json").write_text(text)
    with pytest.raises(ValueError):
        datasheet.model_runs(folder)


def test_model_bench_without_its_figure_fails(tmp_path, monkeypatch):
    folder = model_run(tmp_path, monkeypatch)
    (folder / "spec" / "model" / "fast_hot" / "command.log").write_text("error: the npn fixture did not converge\n")
    with pytest.raises(ValueError):
        datasheet.model_runs(folder)
