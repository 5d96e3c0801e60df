import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt
import numpy as np

from talus import conversion, settling, wrdata

ROOT = Path(__file__).resolve().parent.parent


def main(run_dir, out_png):
    run_dir = Path(run_dir)
    time, (out, vcm, p1e, en) = wrdata.read(run_dir / "settle.dat", 4)
    time_w, (p1, p2, p2e, rst, vbe1, vbe2) = wrdata.read(run_dir / "settle_waves.dat", 6)
    edges, samples = settling.p1_samples(time, out - vcm, p1e, np.max(p1e))
    start = settling.rising_edges(time, en, 0.5 * np.max(en))[0]

    figure, axes = plt.subplots(3, 1, figsize=(7.5, 7.5))

    # phases where the fifth P2 hands over to P1
    first = edges[5]
    window_w = (time_w > first - 5.08e-6) & (time_w < first - 4.9e-6)
    axis = axes[0]
    axis.plot(time_w[window_w] * 1e6, p1[window_w], label="P1")
    axis.plot(time_w[window_w] * 1e6, np.interp(time_w[window_w], time, p1e), "--", label="P1E")
    axis.plot(time_w[window_w] * 1e6, p2[window_w], label="P2")
    axis.plot(time_w[window_w] * 1e6, p2e[window_w], "--", label="P2E")
    axis.set_xlabel("time (us)")
    axis.set_ylabel("V")
    axis.set_title("non-overlap at the start of the sixth P1 after enable")
    axis.legend(loc="center right", fontsize=8)

    # core start
    axis = axes[1]
    early = time_w < start + 60e-6
    axis.plot(time_w[early] * 1e6, (vbe1[early] - vbe2[early]) * 1e3, label="VBE1 - VBE2")
    axis.plot(time[time < start + 60e-6] * 1e6, en[time < start + 60e-6] * 10, label="EN x 10")
    axis.set_xlabel("time (us)")
    axis.set_ylabel("mV")
    axis.set_title("core start after EN")
    axis.legend(fontsize=8)

    # output settling
    axis = axes[2]
    axis.plot(time * 1e6, (out - vcm) * 1e3, lw=0.6, label="V(OUT) - V(VCM)")
    axis.plot(edges * 1e6, samples * 1e3, ".", ms=3, label="fall of P1E")
    final = settling.settled_value(samples)
    axis.axhline(final * 1e3, color="grey", lw=0.6)
    axis.set_xlabel("time (us)")
    axis.set_ylabel("mV")
    axis.set_title(f"output from reset, settled at {final * 1e3:.3f} mV "
                   f"({conversion.nominal_reading_c(final)[0]:.2f} C nominal)")
    axis.legend(fontsize=8)

    figure.tight_layout()
    figure.savefig(out_png, dpi=80)
    print(f"wrote {out_png}")


if __name__ == "__main__":
    main(sys.argv[1], sys.argv[2])
