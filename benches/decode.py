"""Stepped edge offsets through the whole macro at the best trim code, 100 MHz, decoded as firmware does.

The trim search and the decoding share one transient. The search takes each code's LSB on
the first edge after the bias has settled, and the leads are set from it. The macro is then
powered down, set to the best code and released, and the LSB that the offsets are read in
comes from the taps of the first decoded cycle, the third edge after the settling.

In use the offsets arrive in any order, and a latch near its threshold may follow the
decision of the cycle before. The offsets at equal high times therefore run twice, upwards
after two edges at zero lead and downwards after an edge above the range. After them each
pin in turn is held high for 35 % and then 65 % of the period against the other at 50 %.
Each of these four cases runs as a block of consecutive cycles, so every cycle but a
block's first follows one of its own high time.
"""

import os

import numpy as np

from gunjit import bench, measure

STEPS = 18
CODES = bench.TAPS + 1
DUTY_CASES = ((0.35, 0.5), (0.65, 0.5), (0.5, 0.35), (0.5, 0.65))   # (cut, ref) high fractions
ABOVE_RANGE = 18.6         # lead of the edge ahead of the downward steps, every latch at 1


def offsets_lsb():
    """One offset a code, evenly spread over the range of 1 to 18 LSB and off the thresholds."""
    return 1.0 + 17.0 * (np.arange(STEPS) + 0.5) / STEPS


def duty_offsets_lsb(case):
    """Three code centres for each case, near the bottom, the middle and the top of the range,
    staggered so that the four cases together meet twelve of the seventeen codes. Every
    fourth code, seventeen cycles in all, cost a quarter of the bench at each corner."""
    return np.array([case, case + 6, CODES - 1 - case]) + 1.5


def schedule(warm_up):
    """(cut high, ref high, lead in LSB, order) for every cycle, where the order names the
    series of a measured offset and is None for a cycle that is not decoded.

    The last cycle carries the ref edge on which the one before it is captured.
    """
    steps = offsets_lsb()
    cycles = [(0.5, 0.5, 0.0, None)] * warm_up + [(0.5, 0.5, offset, "up") for offset in steps]
    cycles += [(0.5, 0.5, ABOVE_RANGE, None)] + [(0.5, 0.5, offset, "down") for offset in steps[::-1]]
    for case, (cut_high, ref_high) in enumerate(DUTY_CASES):
        cycles += [(cut_high, ref_high, offset, "duty") for offset in duty_offsets_lsb(case)]
    return cycles + [(0.5, 0.5, 0.0, None)]


def stop_time():
    """Past the last capture of a run that follows a trim search of every burst."""
    return bench.burst_edge(bench.BURSTS, 0) + bench.POWER_DOWN + bench.SETTLE + \
        len(schedule(bench.MEASURED_EDGE)) * bench.PERIOD + bench.READ_AFTER


def main():
    corner = bench.Corner()
    deck = bench.macro_deck(corner, "decode", bench.tap_saves() + bench.q_saves(), edges=bench.burst_edges(0))
    visited = []
    with bench.start(corner, "decode", deck) as session:
        best, search_lsb, _ = bench.trim_search(session, corner, measured=0, visited=visited, stop=stop_time())

        # DECODING AT THE BEST CODE
        first, warm_up = bench.restart_at_code(session, corner, visited, best, measured=0)
        cycles = schedule(warm_up)
        edges = [first + cycle * bench.PERIOD for cycle in range(len(cycles))]
        leads = np.array([offset * search_lsb[best] for _, _, offset, _ in cycles])
        bench.set_clocks(session, corner, visited, edges, leads, [cut for cut, _, _, _ in cycles],
                         [ref for _, ref, _, _ in cycles], measured=0)
        session.resume_paused(edges[-1] + bench.READ_AFTER)
        columns = session.waveforms("codes.txt", bench.tap_saves() + bench.q_saves())

    measured = [n for n, (_, _, _, order) in enumerate(cycles) if order is not None]
    lsb = measure.lsb_fit(measure.thresholds(*bench.tap_delays(columns, corner, edges[measured[0]])))
    offsets = leads[measured]
    codes = bench.read_codes(columns, corner, [edges[n] for n in measured])
    errors = measure.decode_errors(offsets, codes, lsb)
    orders = np.array([cycles[n][3] for n in measured])
    equal = orders != "duty"

    with open(os.path.join(corner.folder, "transfer.csv"), "w") as handle:
        handle.write("order,cut_high_fraction,ref_high_fraction,offset_lsb,code,error_lsb\n")
        for n, offset, code, error in zip(measured, offsets, codes, errors):
            cut_high, ref_high, _, order = cycles[n]
            handle.write(f"{order},{cut_high},{ref_high},{offset / lsb:.4f},{bench.code_text(code)},{error:.4f}\n")
    bench.figure("best_code", best)
    bench.figure("lsb_ps", lsb * 1e12)
    bench.figure("search_lsb_ps", search_lsb[best] * 1e12)
    bench.figure("max_error_lsb", measure.worst(errors[equal]))
    for order in ("up", "down"):
        bench.figure(f"{order}_max_error_lsb", measure.worst(errors[orders == order]))
    bench.figure("duty_max_error_lsb", measure.worst(errors[~equal]))


if __name__ == "__main__":
    main()
