"""The clock rates and high times at which the macro still decodes, after a trim search at 100 MHz.

Each block runs one warm-up cycle at its own clock, then offsets near the bottom, the
middle and the top of the range stepped upwards and back down, so that the bottom and the
middle are decided after a lower and after a higher code. The leads are set from the trim
search's LSB, and are read in the LSB taken from the taps of the third edge after the
restart at the best code, a cycle at 100 MHz ahead of the blocks.
"""

import os

import numpy as np

from gunjit import bench, measure

OFFSETS_LSB = (2.5, 9.5, 16.5, 9.5, 2.5)
WARM_UP = 1
# (clock in MHz, cut high fraction, ref high fraction)
BLOCKS = ((110, 0.5, 0.5), (125, 0.5, 0.5), (150, 0.5, 0.5), (200, 0.5, 0.5),
          (100, 0.15, 0.5), (100, 0.9, 0.5), (100, 0.5, 0.15), (100, 0.5, 0.9))


def schedule():
    """(period, cut high time, ref high time, offset in LSB or None) for every cycle, the
    last one carrying the capture of the one before."""
    cycles = []
    for megahertz, cut_high, ref_high in BLOCKS:
        period = 1e-6 / megahertz
        cycles += [(period, cut_high * period, ref_high * period, None)] * WARM_UP
        cycles += [(period, cut_high * period, ref_high * period, offset) for offset in OFFSETS_LSB]
    return cycles + [(bench.PERIOD, bench.PERIOD / 2, bench.PERIOD / 2, None)]


def stop_time():
    return bench.burst_edge(bench.BURSTS, 0) + bench.POWER_DOWN + bench.SETTLE + \
        (bench.MEASURED_EDGE + 1) * bench.PERIOD + sum(period for period, _, _, _ in schedule()) + bench.READ_AFTER


def main():
    corner = bench.Corner()
    deck = bench.macro_deck(corner, "clocking", bench.tap_saves() + bench.q_saves(), edges=bench.burst_edges(0))
    visited = []
    with bench.start(corner, "clocking", deck) as session:
        best, search_lsb, _ = bench.trim_search(session, corner, measured=0, visited=visited, stop=stop_time())
        first, warm_up = bench.restart_at_code(session, corner, visited, best, measured=0)
        cycles = [(bench.PERIOD, bench.PERIOD / 2, bench.PERIOD / 2, None)] * (warm_up + 1) + schedule()
        edges = list(first + np.concatenate([[0.0], np.cumsum([period for period, _, _, _ in cycles[:-1]])]))
        leads = np.array([0.0 if offset is None else offset * search_lsb[best] for _, _, _, offset in cycles])
        bench.set_clocks(session, corner, visited, edges, leads, [cut / bench.PERIOD for _, cut, _, _ in cycles],
                         [ref / bench.PERIOD for _, _, ref, _ in cycles], measured=0)
        session.resume_paused(edges[-1] + bench.READ_AFTER)
        columns = session.waveforms("clocking.txt", bench.tap_saves() + bench.q_saves())

    lsb = measure.lsb_fit(measure.thresholds(*bench.tap_delays(columns, corner, edges[warm_up])))
    measured = [n for n, cycle in enumerate(cycles) if cycle[3] is not None]
    codes = bench.read_codes(columns, corner, [edges[n] for n in measured], [cycles[n][0] for n in measured])
    errors = measure.decode_errors(leads[measured], codes, lsb)

    with open(os.path.join(corner.folder, "clocking.csv"), "w") as handle:
        handle.write("clock_mhz,cut_high_ns,ref_high_ns,offset_lsb,code,error_lsb\n")
        for n, code, error in zip(measured, codes, errors):
            period, cut_high, ref_high, _ = cycles[n]
            handle.write(f"{1e-6 / period:.1f},{cut_high * 1e9:.3f},{ref_high * 1e9:.3f},{leads[n] / lsb:.4f},"
                         f"{bench.code_text(code)},{error:.4f}\n")
    bench.figure("best_code", best)
    bench.figure("lsb_ps", lsb * 1e12)
    for megahertz, cut_high, ref_high in BLOCKS:
        block = [index for index, n in enumerate(measured)
                 if abs(1e-6 / cycles[n][0] - megahertz) < 0.5 and
                 abs(cycles[n][1] / cycles[n][0] - cut_high) < 1e-6 and abs(cycles[n][2] / cycles[n][0] - ref_high) < 1e-6]
        name = f"error_{megahertz}mhz_cut{round(cut_high * 100)}_ref{round(ref_high * 100)}_lsb"
        bench.figure(name, measure.worst(errors[block]))


if __name__ == "__main__":
    main()
