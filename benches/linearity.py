"""DNL and best-fit INL after trim, from per-stage delays of the lines and measured latch offsets."""

import os

from gunjit import bench, latch, measure


def main():
    corner = bench.Corner()
    deck = bench.lines_deck(corner, "lines", bench.tap_saves(""))
    with bench.start(corner, "lines", deck) as session:
        best, lsb_by_code, delays = bench.trim_search(session, corner, prefix="")
    offsets = latch.latch_offsets(corner)

    ladder = measure.thresholds(*delays[best], offsets)
    with open(os.path.join(corner.folder, "stages.csv"), "w") as handle:
        handle.write("tap,slow_ps,fast_ps,latch_offset_ps,threshold_ps\n")
        for i in range(bench.TAPS):
            handle.write(f"{i + 1},{delays[best][0][i] * 1e12:.3f},{delays[best][1][i] * 1e12:.3f},"
                         f"{offsets[i] * 1e12:.3f},{ladder[i] * 1e12:.3f}\n")
    bench.figure("best_code", best)
    bench.figure("untrimmed_lsb_ps", lsb_by_code[4] * 1e12)
    bench.figure("lsb_ps", measure.lsb_fit(ladder) * 1e12)
    bench.figure("latch_offset_max_ps", measure.worst(offsets) * 1e12)
    bench.figure("dnl_max_lsb", measure.worst(measure.dnl(ladder)))
    bench.figure("inl_max_lsb", measure.worst(measure.inl(ladder)))


if __name__ == "__main__":
    main()
