from talus import conversion, settling, wrdata
from talus.figures import emit, fail

BAND_C = 0.1


def main():
    folder = wrdata.run_dir()
    try:
        time, (out, vcm, p1e, en) = wrdata.read(folder / "settle.dat", 4)
        edges, samples = settling.p1_samples(time, out - vcm, p1e, max(p1e))
        start = settling.rising_edges(time, en, 0.5 * max(en))
        if start.size != 1:
            raise ValueError(f"expected one enable edge, found {start.size}")
        final = settling.settled_value(samples)
        band = BAND_C * conversion.SLOPE_V_PER_K
        settle_s = settling.settling_time(edges, samples, start[0], final, band)
    except ValueError as error:
        fail(str(error))
    emit("final_mv", final * 1e3)
    emit("samples", len(samples))
    emit("settle_us", settle_s * 1e6)
    print("curve: each P1 sample, its time from the rise of EN, OUT - VCM and its distance from the settled value")
    for index, (edge, sample) in enumerate(zip(edges, samples)):
        emit(f"sample_us_{index}", (edge - start[0]) * 1e6, 9)
        emit(f"sample_mv_{index}", sample * 1e3, 9)
        emit(f"distance_c_{index}", abs(sample - final) / conversion.SLOPE_V_PER_K, 9)


if __name__ == "__main__":
    main()
