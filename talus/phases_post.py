import os
import sys

import numpy as np

from talus.phases import check

COLUMNS = ("clk", "en", "p1", "p1e", "p2", "p2e", "rst")


def load(path):
    # wrdata writes a time and a value column for each vector
    data = np.loadtxt(path, ndmin=2)
    if data.shape[1] != 2 * len(COLUMNS) or data.shape[0] < 2:
        raise ValueError(f"{path}: {data.shape[1]} columns in {data.shape[0]} rows, expected {2 * len(COLUMNS)}")
    time = data[:, 0]
    for k in range(1, len(COLUMNS)):
        if not np.allclose(data[:, 2 * k], time, rtol=0, atol=1e-15):
            raise ValueError(f"{path}: time columns disagree")
    return time, {name: data[:, 2 * k + 1] for k, name in enumerate(COLUMNS)}


def main():
    folder = os.environ.get("SIGNOFF_DIR", ".")
    vdd = float(os.environ["SIGNOFF_VDD"])
    time, waves = load(os.path.join(folder, "phases.dat"))
    result = check(time, waves, vdd)
    for kind, when, text in result["violations"]:
        print(f"violation {kind} at {when * 1e6:.4f} us: {text}")
    if result["gap_ns"] is None or result["lead_ns"] is None:
        raise ValueError("no phase edges in the record")
    print(f"violations = {len(result['violations'])}")
    print(f"gap_ns = {result['gap_ns']:.3f}")
    print(f"lead_ns = {result['lead_ns']:.3f}")
    print(f"first_phase_ok = {int(result['first_phase_ok'])}")


if __name__ == "__main__":
    try:
        main()
    except (OSError, ValueError, KeyError) as error:
        print(f"phases_post: {error}", file=sys.stderr)
        sys.exit(1)
