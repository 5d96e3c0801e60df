import json
import os
import re
import subprocess
import sys
from pathlib import Path

import pytest

from tests.cases import rule_cases

ROOT = Path(__file__).resolve().parents[1]
LUB = ROOT / "scripts" / "check_lub.py"
# the scripts import their shared GDS helpers from their own folder, as they do when run
sys.path.insert(0, str(ROOT / "scripts"))
SPACING = ROOT / "scripts" / "check_wide_spacing.py"
KIT_TECH = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2" / "libs.tech" / "klayout" / "tech"


def run(script, path, *options):
    return subprocess.run([sys.executable, str(script), str(path), *options], capture_output=True, text=True,
                          timeout=120)


def violations(result, rule):
    return [line for line in result.stdout.splitlines() if line.startswith(f"{rule} violation")]


# LU.b

@pytest.mark.parametrize("direction", ["x", "-x", "y", "diagonal"])
def test_tie_just_within_reach(tmp_path, direction):
    result = run(LUB, rule_cases.tie_distance(tmp_path / "near.gds", 19.9, direction))
    assert result.returncode == 0, result.stdout + result.stderr
    assert "LU.b: 0 violations" in result.stdout


@pytest.mark.parametrize("direction", ["x", "-x", "y", "diagonal"])
def test_tie_just_out_of_reach(tmp_path, direction):
    result = run(LUB, rule_cases.tie_distance(tmp_path / "far.gds", 20.1, direction))
    assert result.returncode == 1
    found = violations(result, "LU.b")
    assert len(found) == 1
    assert "cell case" in found[0] and "Activ 1/0" in found[0]


def test_violation_names_the_place(tmp_path):
    result = run(LUB, rule_cases.tie_distance(tmp_path / "far.gds", 20.1, "x"))
    (line,) = violations(result, "LU.b")
    corners = [float(value) for value in re.findall(r"-?\d+\.\d+", line.split("um")[0])]
    assert corners == pytest.approx([0.0, 0.0, 0.1, 1.0], abs=0.0015)


def test_every_part_of_a_long_area_counts(tmp_path):
    # 1 um to the tie, so 19 um of strip are in reach and the last 6 um are not
    result = run(LUB, rule_cases.long_nplus(tmp_path / "strip.gds", 25.0))
    assert result.returncode == 1
    (line,) = violations(result, "LU.b")
    corners = [float(value) for value in re.findall(r"-?\d+\.\d+", line.split("um")[0])]
    assert corners[0] == pytest.approx(19.0, abs=0.002) and corners[2] == pytest.approx(25.0)
    assert run(LUB, rule_cases.long_nplus(tmp_path / "short.gds", 18.9)).returncode == 0


@pytest.mark.parametrize("inner, code", [(19.5, 0), (20.5, 1)])
def test_ring_tie_reaches_inwards(tmp_path, inner, code):
    # the centre of the area is inner from all four sides of the ring
    assert run(LUB, rule_cases.guard_ring(tmp_path / "ring.gds", inner)).returncode == code


def test_tie_without_contact_or_in_nwell_is_no_tie(tmp_path):
    assert run(LUB, rule_cases.tie_without_contact(tmp_path / "bare.gds")).returncode == 1
    assert run(LUB, rule_cases.tie_in_nwell(tmp_path / "nwell.gds")).returncode == 1


def test_nplus_in_nwell_is_left_out(tmp_path):
    result = run(LUB, rule_cases.nplus_in_nwell(tmp_path / "welltie.gds"))
    assert result.returncode == 0, result.stdout
    assert "1 N+ areas in PWell" in result.stdout


@pytest.mark.parametrize("distance, code", [(19.9, 0), (20.1, 1)])
def test_area_in_a_subcell(tmp_path, distance, code):
    result = run(LUB, rule_cases.tie_row_in_subcell(tmp_path / "block.gds", distance))
    assert result.returncode == code
    if code:
        (line,) = violations(result, "LU.b")
        assert "cell switch" in line


# wide-metal spacing
# (rule, layer, width of the wide line, parallel run, min. space)
SPACING_CASES = [
    ("M1.e", "Metal1", 0.5, 2.0, 0.22),
    ("M1.f", "Metal1", 10.5, 12.0, 0.6),
    ("M2.e", "Metal2", 0.6, 2.0, 0.24),
    ("M3.e", "Metal3", 0.6, 2.0, 0.24),
    ("M4.e", "Metal4", 0.6, 2.0, 0.24),
    ("M5.e", "Metal5", 0.6, 2.0, 0.24),
    ("M2.f", "Metal2", 10.5, 12.0, 0.6),
    ("M5.f", "Metal5", 10.5, 12.0, 0.6),
    ("TM2.bR", "TopMetal2", 5.5, 60.0, 5.0),
]
ORDERS = ["left", "right", "below", "above"]


@pytest.mark.parametrize("order", ORDERS)
@pytest.mark.parametrize("rule, layer, width, run_um, space", SPACING_CASES)
def test_space_just_met(tmp_path, rule, layer, width, run_um, space, order):
    path = rule_cases.wide_pair(tmp_path / "met.gds", layer, width, run_um, space, order)
    result = run(SPACING, path)
    assert result.returncode == 0, result.stdout + result.stderr


@pytest.mark.parametrize("order", ORDERS)
@pytest.mark.parametrize("rule, layer, width, run_um, space", SPACING_CASES)
def test_space_just_missed(tmp_path, rule, layer, width, run_um, space, order):
    path = rule_cases.wide_pair(tmp_path / "missed.gds", layer, width, run_um, space - 0.005, order)
    result = run(SPACING, path)
    assert result.returncode == 1
    found = [line for line in result.stdout.splitlines() if " violation: " in line]
    assert [line.split()[0] for line in found] == [rule]
    assert f"layer {layer} " in found[0] and f"space {space - 0.005:.3f} um" in found[0]


@pytest.mark.parametrize("width, code", [(0.30, 0), (0.31, 1)])
def test_metal1_width_threshold(tmp_path, width, code):
    path = rule_cases.wide_pair(tmp_path / "width.gds", "Metal1", width, 5.0, 0.2, "left")
    assert run(SPACING, path).returncode == code


@pytest.mark.parametrize("run_um, code", [(1.0, 0), (1.01, 1)])
def test_metal1_run_threshold(tmp_path, run_um, code):
    path = rule_cases.wide_pair(tmp_path / "run.gds", "Metal1", 0.5, run_um, 0.2, "below")
    assert run(SPACING, path).returncode == code


@pytest.mark.parametrize("run_um, code", [(50.0, 0), (50.5, 1)])
def test_topmetal2_run_threshold(tmp_path, run_um, code):
    path = rule_cases.wide_pair(tmp_path / "run.gds", "TopMetal2", 5.5, run_um, 4.0, "right")
    assert run(SPACING, path).returncode == code


def test_topmetal2_inside_ind_is_left_out(tmp_path):
    path = rule_cases.wide_pair(tmp_path / "ind.gds", "TopMetal2", 5.5, 60.0, 4.0, "left", ind=True)
    assert run(SPACING, path).returncode == 0


@pytest.mark.parametrize("order", ORDERS)
def test_two_wide_lines(tmp_path, order):
    path = rule_cases.wide_pair(tmp_path / "two.gds", "Metal1", 0.5, 5.0, 0.2, order, narrow_width=0.6)
    result = run(SPACING, path)
    assert result.returncode == 1
    assert len(violations(result, "M1.e")) == 1


def test_wide_line_with_its_own_stub_passes(tmp_path):
    result = run(SPACING, rule_cases.notched_wide_line(tmp_path / "stub.gds"))
    assert result.returncode == 0, result.stdout


# inputs that must fail

@pytest.mark.parametrize("script", [LUB, SPACING])
def test_missing_file_fails(tmp_path, script):
    result = run(script, tmp_path / "none.gds")
    assert result.returncode not in (0, 1) and "error" in result.stderr


@pytest.mark.parametrize("script", [LUB, SPACING])
def test_garbled_file_fails(tmp_path, script):
    result = run(script, rule_cases.garbled(tmp_path / "bad.gds"))
    assert result.returncode not in (0, 1) and "error" in result.stderr


@pytest.mark.parametrize("script", [LUB, SPACING])
def test_file_without_a_top_cell_fails(tmp_path, script):
    result = run(script, rule_cases.empty(tmp_path / "empty.gds"))
    assert result.returncode not in (0, 1)


def test_two_top_cells_need_a_name(tmp_path):
    path = rule_cases.two_tops(tmp_path / "two.gds")
    assert run(LUB, path).returncode not in (0, 1)
    assert run(LUB, path, "--top", "first").returncode == 0
    assert run(LUB, path, "--top", "third").returncode not in (0, 1)


def test_layout_without_the_checked_layers_fails(tmp_path):
    path = rule_cases.wide_pair(tmp_path / "metal.gds", "Metal1", 0.5, 2.0, 0.3, "left")
    assert run(LUB, path).returncode not in (0, 1)
    path = rule_cases.tie_distance(tmp_path / "activ.gds", 5.0)
    assert run(SPACING, path).returncode not in (0, 1)


# values against the kit

def test_rule_values_are_the_kits():
    values = json.loads((KIT_TECH / "drc" / "rule_decks" / "sg13g2_tech_default.json").read_text())

    def find(tree, key):
        if isinstance(tree, dict):
            if key in tree:
                return tree[key]
            for branch in tree.values():
                found = find(branch, key)
                if found is not None:
                    return found
        return None

    assert find(values, "LU_b") == 20.0
    kit = {"M1.e": "M1_e", "M1.f": "M1_f", "M2.e": "Mn_e", "M2.f": "Mn_f", "TM2.bR": "TM2_bR"}
    import check_wide_spacing
    rules = {rule: (width, run_um, space) for rule, _, _, width, run_um, space in check_wide_spacing.RULES}
    for rule, key in kit.items():
        assert rules[rule] == (find(values, key + "_w"), find(values, key + "_cr"), find(values, key)), rule


def test_layers_are_the_kits():
    text = (KIT_TECH / "sg13g2.lyp").read_text()
    table = dict(re.findall(r"<name>([\w.]+)</name>\s*<source>(\d+/\d+)", text))
    import check_lub
    import check_wide_spacing
    expected = {"Activ.drawing": check_lub.ACTIV, "Cont.drawing": check_lub.CONT, "nSD.block": check_lub.NSD_BLOCK,
                "pSD.drawing": check_lub.PSD, "NWell.drawing": check_lub.NWELL,
                "PWell.block": check_lub.PWELL_BLOCK, "DigiSub.drawing": check_lub.DIGISUB,
                "IND.drawing": check_wide_spacing.IND}
    for name, layer in [check_wide_spacing.METAL1, *check_wide_spacing.METALN, check_wide_spacing.TOPMETAL2]:
        expected[f"{name}.drawing"] = layer
    for name, layer in expected.items():
        assert table[name] == f"{layer[0]}/{layer[1]}", name
