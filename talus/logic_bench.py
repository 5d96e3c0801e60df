import os
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
DEFAULT_FOLDER = ROOT / "build" / "logic"
RTL = ("rtl/conv_logic.sv", "rtl/conv_logic_cosim.sv")
CASES = "tests/cases/conv_logic_cases.txt"

# figure, bench, plusargs with {root} for the tree under test
BENCHES = (
    ("failures", "tests/logic/tb_conv_logic.sv", ("+cases={root}/" + CASES,)),
    ("unknown_outputs", "tests/logic/tb_conv_logic_reset.sv", ()),
)


class BenchError(RuntimeError):
    pass


def count(text, name):
    """The one `name = N` line of a bench's output, N a whole number."""
    found = re.findall(rf"(?m)^{re.escape(name)}\s*=(.*)$", text)
    if len(found) != 1:
        raise ValueError(f"{len(found)} lines of {name}, not one")
    value = found[0].strip()
    if not re.fullmatch(r"\d+", value):
        raise ValueError(f"{name} = {value!r} is not a count")
    return int(value)


def tail(text, lines=3):
    return " | ".join(text.strip().splitlines()[-lines:]) or "no output"


def run_bench(name, bench, plusargs, folder, root=ROOT):
    """Compile one bench with the RTL, run it and read its count."""
    bench = Path(root) / bench
    program = folder / f"{bench.stem}.vvp"
    command = ["iverilog", "-g2012", "-s", bench.stem, "-o", str(program),
               *(str(Path(root) / source) for source in RTL), str(bench)]
    try:
        built = subprocess.run(command, capture_output=True, text=True)
    except OSError as error:
        raise BenchError(f"{bench.name}: cannot run iverilog: {error}") from None
    (folder / f"{bench.stem}.compile.log").write_text(built.stdout + built.stderr)
    if built.returncode != 0:
        raise BenchError(f"{bench.name} does not compile: {tail(built.stderr)}")

    arguments = [argument.format(root=root) for argument in plusargs]
    try:
        ran = subprocess.run(["vvp", "-n", str(program), *arguments], cwd=folder, capture_output=True, text=True)
    except OSError as error:
        raise BenchError(f"{bench.name}: cannot run vvp: {error}") from None
    log = ran.stdout + ran.stderr
    (folder / f"{bench.stem}.log").write_text(log)
    if ran.returncode != 0:
        raise BenchError(f"{bench.name} stopped with exit code {ran.returncode}: {tail(log)}")
    try:
        return count(ran.stdout, name)
    except ValueError as error:
        raise BenchError(f"{bench.name}: {error}") from None


def run_all(folder, root=ROOT):
    """Each figure with the reason it failed, or None; a bench that could not say counts one failure."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    figures = {}
    for name, bench, plusargs in BENCHES:
        try:
            figures[name] = (run_bench(name, bench, plusargs, folder, root), None)
        except BenchError as error:
            figures[name] = (1, str(error))
    return figures


def folder_from(argv, environment):
    if len(argv) > 2:
        raise SystemExit("usage: python3 -m talus.logic_bench [folder]")
    if len(argv) == 2:
        return Path(argv[1])
    return Path(environment.get("SIGNOFF_DIR") or DEFAULT_FOLDER)


def main(argv=None, environment=None, root=ROOT):
    argv = sys.argv if argv is None else argv
    environment = os.environ if environment is None else environment
    figures = run_all(folder_from(argv, environment), root)
    for name, (value, reason) in figures.items():
        if reason:
            print(f"error: {reason}", file=sys.stderr, flush=True)
        print(f"{name} = {value}", flush=True)
    return 1 if any(reason for _, reason in figures.values()) else 0


if __name__ == "__main__":
    sys.exit(main())
