import shutil
import subprocess
import sys
from pathlib import Path

import pytest

from talus import conv_loop, logic_bench

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "scripts"))
import conv_cases  # noqa: E402

LOG = """64 cases from tests/cases/conv_logic_cases.txt
failure at 2620.001 us: all ones, 256: result 256, expected 32896
failures = 74
tests/logic/tb_conv_logic.sv:241: $finish called at 92480001000 (1ps)
"""


# the count

def test_count_of_known_text():
    assert logic_bench.count(LOG, "failures") == 74
    assert logic_bench.count("unknown_outputs = 0\n", "unknown_outputs") == 0


@pytest.mark.parametrize("text", [
    "", LOG.replace("failures = 74", "failures: 74"), "failures = x\n", "failures = -1\n", "failures = 1.5\n",
    "failures =\n", "failures = 3\nfailures = 0\n", "failure at 1 us: failures = 0\n", "unknown_outputs = 0\n",
])
def test_garbled_or_missing_count_raises(text):
    with pytest.raises(ValueError):
        logic_bench.count(text, "failures")


def test_folder_from_argument_then_signoff_then_default():
    assert logic_bench.folder_from(["bench", "/tmp/a"], {"SIGNOFF_DIR": "/tmp/b"}) == Path("/tmp/a")
    assert logic_bench.folder_from(["bench"], {"SIGNOFF_DIR": "/tmp/b"}) == Path("/tmp/b")
    assert logic_bench.folder_from(["bench"], {}) == logic_bench.DEFAULT_FOLDER
    with pytest.raises(SystemExit):
        logic_bench.folder_from(["bench", "a", "b"], {})


# the cases

def test_committed_cases_are_the_generators():
    assert (ROOT / logic_bench.CASES).read_text() == conv_cases.text()


def test_cases_span_the_range_at_every_length():
    lines = [line.split() for line in conv_cases.text().splitlines() if not line.startswith("#")]
    assert {int(line[0]) for line in lines} == set(conv_loop.NSELS)
    mus = [float(line[3]) for line in lines]
    assert min(mus) == pytest.approx(0.30) and max(mus) == pytest.approx(0.60)
    for nsel, cycles, code, mu, vout, vbe1, bits in lines:
        assert int(cycles) == 32 << int(nsel) == len(bits)
        assert conv_loop.bitstream(float(vout), float(vbe1), int(cycles)) == [int(bit) for bit in bits]
        assert abs(int(code) - float(mu) * int(cycles) * (int(cycles) + 1) / 2) <= 1.5


# the benches on the design, on a planted fault and on broken benches

def tree(tmp_path, bench=None):
    """A copy of the RTL, benches and cases, one bench perhaps replaced."""
    root = tmp_path / "tree"
    for folder in ("rtl", "tests/logic", "tests/cases", "tests/faults"):
        shutil.copytree(ROOT / folder, root / folder, ignore=shutil.ignore_patterns("*.spice", "*.py", "*.json", "*.log"))
    if bench is not None:
        (root / logic_bench.BENCHES[0][1]).write_text(bench)
    return root


def test_design_passes_both_benches(tmp_path):
    assert logic_bench.run_all(tmp_path / "run") == {"failures": (0, None), "unknown_outputs": (0, None)}


def test_planted_fault_fails(tmp_path):
    root = tree(tmp_path)
    subprocess.run(["patch", "-p1", "-i", "tests/faults/acc2_adds_bit.patch"], cwd=root, check=True,
                   capture_output=True)
    figures = logic_bench.run_all(tmp_path / "run", root)
    assert figures["failures"][0] > 0 and figures["failures"][1] is None
    assert figures["unknown_outputs"] == (0, None)


def test_missing_cases_fail(tmp_path):
    root = tree(tmp_path)
    (root / logic_bench.CASES).unlink()
    value, reason = logic_bench.run_all(tmp_path / "run", root)["failures"]
    assert value >= 1 and reason is None


@pytest.mark.parametrize("bench, reason", [
    ("module tb_conv_logic; initial $display(\"failures = 0\") endmodule\n", "does not compile"),
    ("module tb_conv_logic; initial $fatal(1, \"timeout\"); endmodule\n", "exit code"),
    ("module tb_conv_logic; initial $finish; endmodule\n", "0 lines"),
    ("module tb_conv_logic; initial begin $display(\"failures = 0\"); $display(\"failures = 0\"); end endmodule\n",
     "2 lines"),
])
def test_broken_bench_counts_as_a_failure(tmp_path, bench, reason):
    value, found = logic_bench.run_all(tmp_path / "run", tree(tmp_path, bench))["failures"]
    assert value == 1 and reason in found


def test_command_exits_non_zero_on_a_broken_bench(tmp_path, capsys):
    root = tree(tmp_path, "module tb_conv_logic; endmodule\n")
    assert logic_bench.main(["bench", str(tmp_path / "run")], {}, root) == 1
    printed = capsys.readouterr()
    assert printed.out.splitlines() == ["failures = 1", "unknown_outputs = 0"]
    assert "tb_conv_logic.sv" in printed.err
