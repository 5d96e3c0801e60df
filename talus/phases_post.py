import os

from talus import wrdata
from talus.figures import emit, fail
from talus.phases import check

VECTORS = ("clk", "en", "p1", "p1e", "p2", "p2e", "rst")


def load(path):
    time, columns = wrdata.read(path, len(VECTORS))
    return time, dict(zip(VECTORS, columns))


def main():
    folder = wrdata.run_dir()
    try:
        vdd = float(os.environ["SIGNOFF_VDD"])
    except (KeyError, ValueError):
        fail("SIGNOFF_VDD is not set to a number")
    try:
        time, waves = load(folder / "phases.dat")
        result = check(time, waves, vdd)
    except ValueError as error:
        fail(str(error))
    if result["gap_ns"] is None or result["lead_ns"] is None:
        fail("no phase edges in the record")
    for kind, when, text in result["violations"]:
        print(f"violation {kind} at {when * 1e6:.4f} us: {text}")
    emit("violations", len(result["violations"]))
    emit("gap_ns", result["gap_ns"])
    emit("lead_ns", result["lead_ns"])
    emit("first_phase_ok", int(result["first_phase_ok"]))


if __name__ == "__main__":
    main()
