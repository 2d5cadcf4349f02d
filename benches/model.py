"""The model against the transistors at one corner: block runs in, the recovered rms and the LSB out.

The model's thresholds come from the extracted core's lines (pin-to-tap delays at the best
trim code, in the macro) and from the latch-offset fixture, and its noise term is the
per-stage jitter of both lines, an estimate from .noise. The macro's own LSB comes from its
first and last code transitions, found by bisection on the same transistors in the same run.
"""

import os
from concurrent.futures import ThreadPoolExecutor

import numpy as np

from gunjit import bench, latch, measure, model
from gunjit.noise import line_noise

INPUT_RMS = 20e-12
CYCLES = 16384
SEED = 1
# Each transition is bisected within BRACKET of the model's threshold, on PROBES edges, so
# it is known within 2 * BRACKET / 2**PROBES (2 ps) and the LSB within a fifteenth of that.
BRACKET = 8e-12
PROBES = 3
LATCHES = (0, bench.TAPS - 1)         # the first and the last code transition
# A decision is read this long after its ref edge at the pin, before the next cut edge, so
# that the next probe can follow it. Every q has settled 8.04 ns after its edge at slow_cold.
READ = bench.PERIOD - 0.4e-9


def bisect(session, corner, visited, best, centres):
    """First and last code transitions of the macro at the best code, as leads at the pins,
    and the pin-to-tap delays of both lines on the first probe edge.

    The run continues from the paused trim search with the best code, the search's quiet
    and two warm-up edges, so that the first probe is the third edge, as in the lsb bench.
    Each transition is bisected on consecutive cycles, so that a latch's previous decision
    was taken at a lead near its present one, as in a slow ramp. Alternating the two
    transitions from cycle to cycle moved them by -6.5 and +5.5 ps at slow_cold, because
    each latch keeps some of its previous decision.
    """
    history = [bench.burst_edge(burst, 0) for burst in range(len(visited))]
    bench.set_code(session, corner, best)
    warm_up = bench.MEASURED_EDGE
    first = bench.burst_edge(len(visited), 0)
    edges = [first + cycle * bench.PERIOD for cycle in range(warm_up + len(LATCHES) * PROBES)]
    leads = [0.0] * len(edges)
    session.alter_pwl("vref", bench.clock_vector(history + edges, [0.0] * (len(history) + len(edges)), corner.vdd))

    transitions = []
    delays = None
    for side, (latch_index, centre) in enumerate(zip(LATCHES, centres)):
        low, high = centre - BRACKET, centre + BRACKET
        seen = set()
        for probe in range(PROBES):
            edge = warm_up + side * PROBES + probe
            leads[edge] = (low + high) / 2
            session.alter_pwl("vcut", bench.clock_vector(history + edges, [0.0] * len(history) + leads,
                                                         corner.vdd))
            session.resume_paused(edges[edge] + READ)
            if delays is None:
                delays = bench.tap_delays(session.waveforms("taps.txt", bench.tap_saves()), corner, edges[edge])
            columns = session.waveforms("probes.txt", bench.q_saves())
            level = np.interp(edges[edge] + READ, columns["time"], columns[f"v(q{latch_index})"])
            bit = measure.logic_level_or_none(level, corner.vdd)
            seen.add(bit)
            if bit is None:
                low = high = leads[edge]
            elif bit == 1:
                high = leads[edge]
            else:
                low = leads[edge]
        if seen in ({0}, {1}):
            raise measure.MeasurementError(
                f"latch {latch_index + 1}: every probe read {seen.pop()}, so its transition lies more "
                f"than {BRACKET * 1e12:.0f} ps from the model's {centre * 1e12:.2f} ps")
        transitions.append((low + high) / 2)
    return transitions, delays


def block_runs(corner):
    """The latch offsets from their fixture and the stages' noise, which the macro run does not need
    until its trim search ends, so they run beside it."""
    offsets = latch.latch_offsets(corner, refine=False)
    noise = {name: value * 1e-12 for name, value in line_noise(corner).items() if name.endswith("_ps")}
    return offsets, noise


def stop_time():
    """Past the last probe of a bisection that follows a trim search of every burst."""
    return bench.burst_edge(bench.BURSTS, 0) + (bench.MEASURED_EDGE + len(LATCHES) * PROBES + 1) * bench.PERIOD


def main():
    corner = bench.Corner()
    # The trim search takes each code's LSB on the first edge after the bias has settled, as
    # the linearity bench does, and the model's delays come from the steady third edge.
    deck = bench.macro_deck(corner, "model", bench.tap_saves() + bench.q_saves(), edges=bench.burst_edges(0))
    visited = []
    with ThreadPoolExecutor(max_workers=1) as pool, bench.start(corner, "macro", deck) as session:
        blocks = pool.submit(block_runs, corner)
        best, lsb_by_code, searched = bench.trim_search(session, corner, measured=0, visited=visited,
                                                        stop=stop_time())
        offsets, noise = blocks.result()
        centres = measure.thresholds(*searched[best], offsets)[list(LATCHES)]
        (first, last), delays = bisect(session, corner, visited, best, centres)
    ladder = measure.thresholds(*delays, offsets)
    macro_lsb = (last - first) / (LATCHES[1] - LATCHES[0])
    model_lsb = measure.lsb_fit(ladder)

    counts = model.capture_counts(ladder, INPUT_RMS, 9.5 * macro_lsb, seed=SEED, cycles=CYCLES,
                                  slow_noise=noise["stage_ps"], fast_noise=noise["fast_stage_ps"])
    # firmware knows only the measured LSB and decodes with uniform thresholds
    recovered, mean = model.recover(counts, CYCLES, macro_lsb)

    with open(os.path.join(corner.folder, "blocks.csv"), "w") as handle:
        handle.write("tap,slow_ps,fast_ps,latch_offset_ps\n")
        for tap in range(bench.TAPS):
            handle.write(f"{tap + 1},{delays[0][tap] * 1e12:.3f},{delays[1][tap] * 1e12:.3f},"
                         f"{offsets[tap] * 1e12:.3f}\n")
    with open(os.path.join(corner.folder, "model.csv"), "w") as handle:
        handle.write("name,value\n")
        for name, value in (("lsb_ps", macro_lsb), ("slow_stage_noise_ps", noise["stage_ps"]),
                            ("fast_stage_noise_ps", noise["fast_stage_ps"]), ("latch_noise_ps", 0.0)):  # left out
            handle.write(f"{name},{value * 1e12:.6g}\n")
    with open(os.path.join(corner.folder, "counts.csv"), "w") as handle:
        handle.write("stage,count,model_threshold_ps\n")
        for stage, (count, threshold) in enumerate(zip(counts, ladder), 1):
            handle.write(f"{stage},{count},{threshold * 1e12:.3f}\n")
    bench.figure("best_code", best)
    bench.figure("stage_noise_ps", noise["stage_ps"] * 1e12)
    bench.figure("model_lsb_ps", model_lsb * 1e12)
    bench.figure("macro_lsb_ps", macro_lsb * 1e12)
    bench.figure("macro_first_ps", first * 1e12)
    bench.figure("macro_last_ps", last * 1e12)
    bench.figure("recovered_rms_ps", recovered * 1e12)
    bench.figure("recovered_mean_lsb", mean / macro_lsb)
    bench.figure("rms_error_pct", abs(model.rms_error_pct(recovered, INPUT_RMS)))
    bench.figure("lsb_error_ps", abs(model_lsb - macro_lsb) * 1e12)


if __name__ == "__main__":
    main()
