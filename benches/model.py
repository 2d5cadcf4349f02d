"""The model against the transistors at one corner: block runs in, the recovered rms and the LSB out.

The model's thresholds come from the extracted core's lines (pin-to-tap delays at the best
trim code, in the macro) and from the latch-offset fixture, and its noise term is the
per-stage jitter of both lines, an estimate from .noise. The macro's own LSB comes from its
first and last code transitions, found by bisection on the same transistors in the same run.
"""

import os
from concurrent.futures import ThreadPoolExecutor

from gunjit import bench, latch, measure, model
from gunjit.noise import line_noise
from gunjit.transitions import LATCHES, bisect, stop_time

INPUT_RMS = 20e-12
CYCLES = 16384
SEED = 1


def block_runs(corner):
    """The latch offsets from their fixture and the stages' noise, which the macro run does not need
    until its trim search ends, so they run beside it."""
    offsets = latch.latch_offsets(corner, refine=False)
    noise = {name: value * 1e-12 for name, value in line_noise(corner).items() if name.endswith("_ps")}
    return offsets, noise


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
        (first, last), first_probe = bisect(session, corner, visited, best, centres)
        delays = bench.tap_delays(session.waveforms("taps.txt", bench.tap_saves()), corner, first_probe)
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
