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


NPN_ARRAY = """.subckt core vbe1 vbe2 vss
X70 vbe2 vbe2 vss vss npn13g2 nx=1
X71 vbe2 vbe2 vss vss npn13g2 nx=1
Xq1 vbe1 vbe1 vss vss npn13g2 nx=1
X72 vbe2 vbe2 e2h vss npn13g2 nx=1
X3 vbe2 a vss vss sg13_hv_nmos w=1u l=1u
.ends core
""".splitlines(keepends=True)


def test_npn_units_take_the_array_names_in_order():
    out = merge_fingers.name_npn_units(NPN_ARRAY, "vbe2", "xq2")
    names = [line.split()[0] for line in out if "npn13g2" in line]
    assert names == ["xq2a", "xq2b", "Xq1", "xq2c"]
    # only the names change: the faulted unit keeps its emitter net, and no other line moves
    assert out[4].split()[1:] == NPN_ARRAY[4].split()[1:]
    assert out[5] == NPN_ARRAY[5] and out[0] == NPN_ARRAY[0]


def test_npn_units_on_a_missing_net_fail():
    with pytest.raises(SystemExit):
        merge_fingers.name_npn_units(NPN_ARRAY, "vbe3", "xq2")


def test_self_heating_off_on_every_npn_only():
    out = merge_fingers.no_self_heating(NPN_ARRAY)
    assert [line.split()[-1] == "selft=0" for line in out] == [False, True, True, True, True, False, False]
    with pytest.raises(SystemExit):
        merge_fingers.no_self_heating(out)
