"""Stepped edge offsets through the whole macro at the best trim code, 100 MHz, decoded as firmware does.

A second run near the top of the range holds the clock high for 35 % and then 65 % of the
period. A short high time resets the last latches soonest after their ref edge, and a long
one leaves the lines the shortest low pulse to pass.
"""

import os

import numpy as np

from gunjit import bench, measure

STEPS = 18
DUTY_OFFSETS_LSB = (15.7, 17.3)


def offsets_lsb():
    """One offset a code, evenly spread over the range of 1 to 18 LSB and off the thresholds."""
    return 1.0 + 17.0 * (np.arange(STEPS) + 0.5) / STEPS


def schedule():
    """(high fraction, offset in LSB or None for a warm-up cycle) for every cycle of the run.

    Two warm-up edges let the lines' rails droop as they do under a running clock. Without
    them the first threshold read more than 0.5 LSB low on the first edge. The 35 % cases
    follow the stepped offsets directly, because their hazard is their own short high
    time. A 65 % case needs a 65 % cycle before it, whose short low time is the hazard.
    """
    cycles = [(0.5, None)] * bench.MEASURED_EDGE + [(0.5, offset) for offset in offsets_lsb()]
    cycles += [(0.35, offset) for offset in DUTY_OFFSETS_LSB]
    cycles += [(0.65, None)] + [(0.65, offset) for offset in DUTY_OFFSETS_LSB]
    return cycles


def main():
    corner = bench.Corner()
    best, lsb = bench.trimmed(corner)

    # one more edge, on which the last cycle is captured
    cycles = schedule() + [(0.5, None)]
    edges = [bench.edge_time(cycle) for cycle in range(len(cycles))]
    leads = {f"lead{n}": f"{offset * lsb:.6e}" for n, (_, offset) in enumerate(cycles) if offset is not None}
    deck = bench.macro_deck(corner, "decode", ["v(ref)"] + bench.q_saves(), edges,
                            high=[f"{high}" for high, _ in cycles],
                            parameters=leads)
    with bench.start(corner, "decode", deck) as session:
        stop = edges[-1] + bench.READ_AFTER
        bench.start_at_code(session, corner, best, stop, stop + bench.PERIOD)
        columns = session.waveforms("codes.txt", ["v(ref)"] + bench.q_saves())

    measured = [n for n, (_, offset) in enumerate(cycles) if offset is not None]
    offsets = np.array([cycles[n][1] for n in measured]) * lsb
    codes = bench.read_codes(columns, corner, [edges[n] for n in measured])
    errors = measure.decode_errors(offsets, codes, lsb)
    highs = np.array([cycles[n][0] for n in measured])

    with open(os.path.join(corner.folder, "transfer.csv"), "w") as handle:
        handle.write("high_fraction,offset_lsb,code,error_lsb\n")
        for n, code, error in zip(measured, codes, errors):
            high, offset = cycles[n]
            handle.write(f"{high},{offset:.4f},{bench.code_text(code)},{error:.4f}\n")
    bench.figure("best_code", best)
    bench.figure("lsb_ps", lsb * 1e12)
    bench.figure("max_error_lsb", measure.worst(errors[highs == 0.5]))
    bench.figure("duty_max_error_lsb", measure.worst(errors[highs != 0.5]))


if __name__ == "__main__":
    main()
