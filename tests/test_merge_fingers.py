import importlib.util
from pathlib import Path

import pytest

spec = importlib.util.spec_from_file_location(
    "merge_fingers", Path(__file__).parent.parent / "scripts" / "merge_fingers.py")
merge_fingers = importlib.util.module_from_spec(spec)
spec.loader.exec_module(merge_fingers)

LINES = [
    ".subckt pair d1 d2 g1 g2 s b\n",
    "X0 d1 g1 s b sg13_hv_pmos ad=3.8p pd=20.38u as=3.8p ps=20.38u w=20u l=1u\n",
    "X1 d2 g2 s b sg13_hv_pmos ad=3.8p pd=20.38u as=3.8p ps=20.38u w=20u l=1u\n",
    "X2 d1 g1 s b sg13_hv_pmos ad=3.8p pd=20.38u as=3.8p ps=20.38u w=20u l=1u\n",
    "X3 d1 g1 s b sg13_hv_pmos ad=6.8p pd=40.68u as=3.8p ps=20.38u w=20u l=1u\n",
    "X4 s g1 d1 b sg13_hv_pmos ad=3.8p pd=20.38u as=3.8p ps=20.38u w=20u l=1u\n",
    "X5 d1 d2 cap_cmim l=57.68u w=57.68u\n",
    "X6 d1 d2 cap_cmim l=57.68u w=57.68u\n",
    "Cw0 d1 d2 1e-15\n",
    ".ends pair\n",
]


def test_identical_fingers_merge_with_their_count():
    out, fingers, devices = merge_fingers.merge(LINES)
    assert (fingers, devices) == (5, 4)
    assert out[1].startswith("X0 d1 g1 s b") and out[1].endswith(" m=2")
    assert not any(line.startswith("X2 ") for line in out)


def test_other_areas_other_nets_and_swapped_ends_stay_apart():
    out, _, _ = merge_fingers.merge(LINES)
    for name in ("X1 ", "X3 ", "X4 "):
        line = next(line for line in out if line.startswith(name))
        assert "m=" not in line


def test_capacitors_and_parasitics_are_copied():
    out, _, _ = merge_fingers.merge(LINES)
    assert sum(line.startswith(("X5 ", "X6 ")) for line in out) == 2
    assert "Cw0 d1 d2 1e-15" in out


def test_a_finger_that_already_has_m_is_refused():
    with pytest.raises(SystemExit):
        merge_fingers.merge(["X0 d g s b sg13_hv_nmos w=1u l=1u m=2\n"])
