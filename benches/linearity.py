"""DNL and best-fit INL after trim, from per-stage delays of the lines and measured latch offsets."""

import os

from gunjit import bench, latch, measure

# The stage delays of each code come from the first edge after the bias has settled, which
# costs a quarter of a steady burst and pays for the 30 samples. Against the third edge of a
# burst, that edge moved the nominal LSB by 0.45 % at typ and the thresholds by 0.35 ps rms,
# the size of the simulator's own error at reltol=1e-4.
WARM_UP_EDGES = 0


def main():
    corner = bench.Corner()
    deck = bench.lines_deck(corner, "lines", bench.tap_saves(""), edges=bench.burst_edges(WARM_UP_EDGES))
    with bench.start(corner, "lines", deck) as session:
        best, lsb_by_code, delays = bench.trim_search(session, corner, prefix="", measured=WARM_UP_EDGES)
    # The rows of leads 5 ps apart read each offset 0.41 ps high on average, which DNL and INL
    # do not see, with a spread of 0.29 ps about that against the rows 1 ps apart, and an
    # offset sigma of about 2 ps. They take half the time.
    offsets = latch.latch_offsets(corner, refine=False)

    ladder = measure.thresholds(*delays[best], offsets)
    with open(os.path.join(corner.folder, "stages.csv"), "w") as handle:
        handle.write("tap,slow_ps,fast_ps,latch_offset_ps,threshold_ps\n")
        for i in range(bench.TAPS):
            handle.write(f"{i + 1},{delays[best][0][i] * 1e12:.3f},{delays[best][1][i] * 1e12:.3f},"
                         f"{offsets[i] * 1e12:.3f},{ladder[i] * 1e12:.3f}\n")
    bench.figure("best_code", best)
    bench.figure("untrimmed_lsb_ps", lsb_by_code[bench.FIRST_CODE] * 1e12)
    bench.figure("lsb_ps", measure.lsb_fit(ladder) * 1e12)
    bench.figure("latch_offset_max_ps", measure.worst(offsets) * 1e12)
    bench.figure("dnl_max_lsb", measure.worst(measure.dnl(ladder)))
    bench.figure("inl_max_lsb", measure.worst(measure.inl(ladder)))


if __name__ == "__main__":
    main()
