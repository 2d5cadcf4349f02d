"""DNL and best-fit INL after trim, from per-stage delays of the lines and bisected latch offsets."""

import os

import numpy as np

from gunjit import bench, measure

START = 2e-9
SEARCH_STOP = 9e-9
WARM_EDGE = 1e-9
OFFSET_EDGE = 4e-9
OFFSET_STOP = 7e-9
READ_AFTER = 2.5e-9         # every latch has resolved and none has precharged yet
BRACKET = 30e-12            # latch offsets are searched within +-30 ps
ITERATIONS = 10


def offset_deck(corner):
    """Each latch cell driven by its own pair of line stages, so each offset is bisected on its own.

    Every tap sees the edge of a real stage, loaded by a next stage and by its latch, from a
    40 ps source behind 500 ohm. The stages run from a bias block of their own at code 4.
    A first edge is decided and thrown away, because the first decision after the operating
    point was wrong in some cells at leads of up to 30 ps.
    """
    lines = ["gunjit latch offsets", f'.include "{corner.header}"', f'.include "{corner.netlist}"',
             f'.include "{bench.ROOT}/benches/fixture_reference.spice"',
             ".option method=gear reltol=1e-4",
             ".param " + " ".join(f"lead{i}=0" for i in range(1, bench.TAPS + 1)),
             "xbias iref vssa vssa vdda vssa vbn_s vbp_s vbn_f vbp_f vdda vdda vdda vssa gj_bias"]
    period = OFFSET_EDGE - WARM_EDGE
    for i in range(1, bench.TAPS + 1):
        for side, lead in (("c", f"lead{i}"), ("r", "0")):
            source = bench.pwl(bench.clock_points(WARM_EDGE, period, [lead, lead])[:-2])
            lines += [f"v{side}{i} {side}_source{i} 0 {source}",
                      f"r{side}{i} {side}_source{i} {side}_in{i} 500"]
            for stage, (a, b) in enumerate(((f"{side}_in{i}", f"{side}_mid{i}"), (f"{side}_mid{i}", f"{side}{i}"),
                                            (f"{side}{i}", f"{side}_end{i}"))):
                lines.append(f"x{side}{i}_{stage} {a} {b} vbn_s vbp_s vssa vdda vssa vssa gj_slow_stage")
    taps = " ".join(f"c{i}" for i in range(1, 17)) + " " + " ".join(f"r{i}" for i in range(1, 17))
    q = " ".join(f"q{i}" for i in range(bench.TAPS))
    lines.append(f"xlatches {taps} vssa {q} vdda vssa gj_latches")
    lines += [f"xflop{i} q{i} vdda vssa flop_input" for i in range(bench.TAPS)]
    saves = [f"v(c{i})" for i in range(1, 17)] + [f"v(r{i})" for i in range(1, 17)] + bench.q_saves()
    lines += [".save " + " ".join(saves), ".end", ""]
    return "\n".join(lines)


def latch_offsets(session, corner):
    """The lead of c over r, at the latch pins, at which each latch flips from 0 to 1."""
    low = np.full(bench.TAPS, -BRACKET)
    high = np.full(bench.TAPS, BRACKET)
    names = bench.q_saves()

    def decide(leads, label):
        session.alter(**{f"lead{i + 1}": f"{lead:.6e}" for i, lead in enumerate(leads)})
        session.tran(bench.STEP, f"{OFFSET_STOP:.3e}")
        vectors = [f"v(c{i})" for i in range(1, 17)] + [f"v(r{i})" for i in range(1, 17)] + names
        columns = session.waveforms(f"offsets_{label}.txt", vectors)
        when = OFFSET_EDGE + READ_AFTER
        bits = np.array([measure.logic_level(np.interp(when, columns["time"], columns[n]), corner.vdd)
                         for n in names])
        half = corner.vdd / 2
        after = OFFSET_EDGE - 0.5e-9
        pins = np.array([measure.crossing(columns["time"], columns[f"v(r{i})"], half, after=after)
                         - measure.crossing(columns["time"], columns[f"v(c{i})"], half, after=after)
                         for i in range(1, 17)])
        return bits, pins - leads

    low_bits, _ = decide(low, "low")
    high_bits, _ = decide(high, "high")
    if np.any(low_bits != 0) or np.any(high_bits != 1):
        raise measure.MeasurementError(f"a latch offset lies outside +-{BRACKET * 1e12:.0f} ps "
                                       f"(at the low end {low_bits.tolist()}, at the high end {high_bits.tolist()})")
    for iteration in range(ITERATIONS):
        middle = (low + high) / 2
        bits, _ = decide(middle, f"step{iteration}")
        high = np.where(bits == 1, middle, high)
        low = np.where(bits == 0, middle, low)
    middle = (low + high) / 2
    _, skew = decide(middle, "final")
    return middle + skew


def main():
    corner = bench.Corner()
    edge = bench.single_edge(START)
    deck = bench.macro_deck(corner, "linearity", edge, edge, [(0, 0), (1, 0)], bench.tap_saves())
    with bench.start(corner, "lines", deck) as session:
        best, lsb_by_code, delays = bench.trim_search(session, corner, START, SEARCH_STOP)
    with bench.start(corner, "latches", offset_deck(corner)) as session:
        offsets = latch_offsets(session, corner)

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
