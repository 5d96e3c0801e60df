import numpy as np

from talus import conv_loop, wrdata
from talus.figures import emit, fail
from talus.settling import READ_LEAD_S, distinct_times, falling_edges, rising_edges

COLUMNS = ("clk", "p1e", "out", "vcm", "vbe1", "v1", "v2", "b", "done", "conv", "rsti")
RESULT_BITS = 16

# b is read this long before each clk fall, where the logic samples it
BIT_LEAD_S = 50e-9


def at(time, signal, when):
    return np.interp(when, time, signal)


def conversion_edges(waves, vdd, vddd):
    """The clk falls e1 .. eN of the one conversion in the record, between the rise and the fall of conv."""
    time = waves["time"]
    rises = rising_edges(time, waves["conv"], 0.5 * vddd)
    falls = falling_edges(time, waves["conv"], 0.5 * vddd)
    if len(rises) != 1 or len(falls) != 1 or not falls[0] > rises[0]:
        raise ValueError(f"expected one conversion, found conv rising at {rises} and falling at {falls}")
    clock_falls = falling_edges(time, waves["clk"], 0.5 * vdd)
    edges = clock_falls[(clock_falls > rises[0]) & (clock_falls < falls[0])]
    if len(edges) < 2:
        raise ValueError(f"conversion from {rises[0]:.4g} s to {falls[0]:.4g} s holds {len(edges)} clock falls")
    return edges


def sampled_inputs(waves, edges, vdd):
    """OUT - VCM and VBE1 where both input capacitors let go, at the fall of P1E that follows each edge.

    They are read ahead of that fall, as the channel's output is, because the edge itself kicks VCM."""
    time = waves["time"]
    holds = falling_edges(time, waves["p1e"], 0.5 * vdd)
    after = np.searchsorted(holds, edges)
    if np.any(after >= len(holds)) or np.any(holds[np.minimum(after, len(holds) - 1)] - edges > 100e-9):
        raise ValueError("a conversion cycle has no fall of p1e within 100 ns of its clock fall")
    moments = holds[after] - READ_LEAD_S
    vout = at(time, waves["out"], moments) - at(time, waves["vcm"], moments)
    return vout, at(time, waves["vbe1"], moments)


def states(waves, edges, vdd, name):
    """An integrator's output about VCM at the end of every phase of the conversion, where the loop reads it."""
    time = waves["time"]
    ends = np.concatenate([falling_edges(time, waves["p1e"], 0.5 * vdd), rising_edges(time, waves["clk"], 0.5 * vdd)])
    ends = np.sort(ends[(ends > edges[0]) & (ends < edges[-1] + 5.1e-6)]) - READ_LEAD_S
    if len(ends) < 2 * len(edges) - 1:
        raise ValueError(f"{len(ends)} phase ends in a conversion of {len(edges)} cycles")
    return at(time, waves[name], ends) - at(time, waves["vcm"], ends)


def read_code(levels, vddd):
    """RESULT as an integer from its bit levels, most significant first; a bit between the rails fails."""
    levels = np.asarray(levels, dtype=float)
    if levels.shape != (RESULT_BITS,):
        raise ValueError(f"expected {RESULT_BITS} result bits, found {levels.shape}")
    if np.any((levels > 0.2 * vddd) & (levels < 0.8 * vddd)):
        raise ValueError(f"a result bit sits between the rails: {levels}")
    return int("".join("1" if level > 0.5 * vddd else "0" for level in levels), 2)


def main():
    folder = wrdata.run_dir()
    try:
        time, vectors = wrdata.read(folder / "conv.dat", len(COLUMNS))
        time, *vectors = distinct_times(time, *vectors)
        waves = dict(zip(COLUMNS, vectors), time=time)
        _, result = wrdata.read(folder / "result.dat", RESULT_BITS)
        vdd = float(np.median(waves["clk"][waves["clk"] > 0.5 * waves["clk"].max()]))
        vddd = float(waves["conv"].max())
        edges = conversion_edges(waves, vdd, vddd)
        cycles = len(edges)
        bits = (at(waves["time"], waves["b"], edges - BIT_LEAD_S) > 0.5 * vdd).astype(int)
        vout, vbe1 = sampled_inputs(waves, edges, vdd)
        ideal_bits = conv_loop.bitstream(vout, vbe1, cycles)
        done = waves["done"][-1] > 0.5 * vddd
        if not done:
            raise ValueError("done is not high at the end of the record")
        code = read_code([vector[-1] for vector in result], vddd)
        swing_v1 = np.max(np.abs(states(waves, edges, vdd, "v1")))
        swing_v2 = np.max(np.abs(states(waves, edges, vdd, "v2")))
        window = (waves["time"] >= edges[0]) & (waves["time"] <= edges[-1] + 5e-6)
        peak_v1 = np.max(np.abs(waves["v1"][window] - waves["vcm"][window]))
        peak_v2 = np.max(np.abs(waves["v2"][window] - waves["vcm"][window]))
    except ValueError as error:
        fail(str(error))
    ideal = conv_loop.code(ideal_bits)
    emit("cycles", cycles)
    emit("vout_mv", np.mean(vout) * 1e3)
    emit("vbe1_mv", np.mean(vbe1) * 1e3)
    emit("mu", np.mean(conv_loop.mu(vout, vbe1)))
    emit("code", code)
    emit("code_ideal", ideal)
    emit("code_bits", conv_loop.code(bits))
    emit("bits_differing", int(np.sum(bits != np.asarray(ideal_bits))))
    emit("code_error", abs(code - ideal))
    emit("swing_v1_v", swing_v1)
    emit("swing_v2_v", swing_v2)
    emit("swing_v", max(swing_v1, swing_v2))
    emit("peak_v1_v", peak_v1)
    emit("peak_v2_v", peak_v2)


if __name__ == "__main__":
    main()
