import subprocess
import sys
from pathlib import Path

import pytest

from tests.cases import matching_cases, rule_cases

ROOT = Path(__file__).resolve().parents[1]
MATCHING = ROOT / "scripts" / "check_matching.py"


def run(path):
    return subprocess.run([sys.executable, str(MATCHING), str(path)], capture_output=True, text=True, timeout=120)


def figures(result):
    values = {}
    for line in result.stdout.splitlines():
        name, sep, value = line.partition(" = ")
        if sep:
            values[name] = float(value)
    return values


def violations(result):
    return [line.split()[2] for line in result.stdout.splitlines() if line.startswith("matching violation")]


# known answers

def test_centred_array_and_common_centroid_mirror_pass(tmp_path):
    result = run(matching_cases.core(tmp_path / "core.gds"))
    assert result.returncode == 0, result.stdout + result.stderr
    assert figures(result) == pytest.approx({"q1_offset_um": 0.0, "mirror_offset_um": 0.0}, abs=1e-4)


def test_q1_swapped_with_a_corner(tmp_path):
    grid = ["xq1 xq2b xq2c", "xq2d xq2a xq2e", "xq2f xq2g xq2h"]
    result = run(matching_cases.core(tmp_path / "swap.gds", npn=matching_cases.npn_places(grid)))
    assert result.returncode == 1
    assert figures(result)["q1_offset_um"] == pytest.approx(matching_cases.CORNER_SWAP_UM, abs=1e-3)
    assert violations(result) == ["q1_offset_um"]


@pytest.mark.parametrize("move, offset, code", [((2.0, 0.0), 0.25, 0), ((4.4, 0.0), 0.55, 1), ((0.0, 3.2), 0.4, 0),
                                                ((0.0, -4.8), 0.6, 1)])
def test_one_q2_unit_moved(tmp_path, move, offset, code):
    # the centroid of eight units moves by an eighth of one unit's move
    npn = matching_cases.npn_places(moves={"xq2e": move})
    result = run(matching_cases.core(tmp_path / "moved.gds", npn=npn))
    assert result.returncode == code
    assert figures(result)["q1_offset_um"] == pytest.approx(offset, abs=1e-3)


def test_q1_moved_itself(tmp_path):
    npn = matching_cases.npn_places(moves={"xq1": (0.12, -0.16)})
    result = run(matching_cases.core(tmp_path / "q1.gds", npn=npn))
    assert result.returncode == 0
    assert figures(result)["q1_offset_um"] == pytest.approx(0.2, abs=1e-3)


@pytest.mark.parametrize("pattern, pitch, lift, offset, code", [
    ("A B", 0.45, None, 0.45, 0),
    ("A B", 0.6, None, 0.6, 1),
    ("A A B B", 0.45, None, 0.9, 1),
    ("A B B A", 8.4, {"B": 0.3}, 0.3, 0),
    ("A B B A", 8.4, {"A": -0.7}, 0.7, 1),
])
def test_mirror_offset(tmp_path, pattern, pitch, lift, offset, code):
    fingers = matching_cases.mirror_places(pattern, pitch, lift=lift)
    result = run(matching_cases.core(tmp_path / "mirror.gds", fingers=fingers))
    assert result.returncode == code
    assert figures(result)["mirror_offset_um"] == pytest.approx(offset, abs=1e-3)
    assert figures(result)["q1_offset_um"] == pytest.approx(0.0, abs=1e-4)


# unequal offsets, each over the limit in turn

def test_array_over_and_mirror_under(tmp_path):
    npn = matching_cases.npn_places(moves={"xq2e": (6.0, 0.0)})
    fingers = matching_cases.mirror_places("A B B A", 8.4, lift={"B": 0.3})
    result = run(matching_cases.core(tmp_path / "array.gds", npn=npn, fingers=fingers))
    assert result.returncode == 1
    assert figures(result) == pytest.approx({"q1_offset_um": 0.75, "mirror_offset_um": 0.3}, abs=1e-3)
    assert violations(result) == ["q1_offset_um"]


def test_mirror_over_and_array_under(tmp_path):
    npn = matching_cases.npn_places(moves={"xq2e": (2.0, 0.0)})
    fingers = matching_cases.mirror_places("A A B B", 0.45)
    result = run(matching_cases.core(tmp_path / "mirror.gds", npn=npn, fingers=fingers))
    assert result.returncode == 1
    assert figures(result) == pytest.approx({"q1_offset_um": 0.25, "mirror_offset_um": 0.9}, abs=1e-3)
    assert violations(result) == ["mirror_offset_um"]


# inputs that must fail

def failed(result):
    return result.returncode not in (0, 1) and "error" in result.stderr


def test_missing_file_fails(tmp_path):
    assert failed(run(tmp_path / "none.gds"))


def test_garbled_file_fails(tmp_path):
    assert failed(run(rule_cases.garbled(tmp_path / "bad.gds")))


@pytest.mark.parametrize("name", ["xq1", "xq2h"])
def test_unlabelled_unit_fails(tmp_path, name):
    assert failed(run(matching_cases.core(tmp_path / "unlabelled.gds", unlabelled=(name,))))


def test_missing_branch_fails(tmp_path):
    fingers = [f for f in matching_cases.mirror_places() if f[0] != "xm6"]
    assert failed(run(matching_cases.core(tmp_path / "branch.gds", fingers=fingers)))


def test_label_on_no_device_fails(tmp_path):
    assert failed(run(matching_cases.stray_label(tmp_path / "stray.gds")))


def test_layout_without_labels_fails(tmp_path):
    assert failed(run(rule_cases.tie_distance(tmp_path / "plain.gds", 5.0)))
