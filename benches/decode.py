"""Stepped edge offsets through the whole macro at the best trim code, 100 MHz, decoded as firmware does.

The run begins with a trim search, which takes each code's LSB on the first edge after
the bias has settled, and the leads are set from it. The macro is then powered down, set
to the best code and released, and the LSB that the codes are read in comes from the taps
of the first decoded cycle, the third edge after the settling.

In use the offsets arrive in any order, and a latch near its threshold may follow the
decision of the cycle before. The offsets at equal high times therefore run twice, upwards
after two edges at zero lead and downwards after an edge above the range. After the
downward steps each pin in turn is held high for 35 % and then 65 % of the period against
the other at 50 %. Each of these four cases runs as a block of consecutive cycles, so every
cycle but a block's first follows one of its own high time.

The top latches flip lowest after a cycle that left them at 0. The upward steps therefore
pass, on their way, through the 0.15 LSB below the lower ends of codes 15 and 16, where a
flip that comes too early reads one code high. These leads are set in the LSB that the
codes are read in, once the first decoded cycle has passed the taps.
"""

import os

import numpy as np

from gunjit import bench, measure

STEPS = 18
CODES = bench.TAPS + 1
DUTY_CASES = ((0.35, 0.5), (0.65, 0.5), (0.5, 0.35), (0.5, 0.65))   # (cut, ref) high fractions
ABOVE_RANGE = 18.6         # lead of the edge ahead of the downward steps, every latch at 1
BAND_CODES = (15, 16)
BAND = 0.03 * np.arange(-5, 0)  # 0.15 to 0.03 LSB below a code's lower end


def offsets_lsb():
    """One offset a code, evenly spread over the range of 1 to 18 LSB and off the thresholds."""
    return 1.0 + 17.0 * (np.arange(STEPS) + 0.5) / STEPS


def duty_offsets_lsb(case):
    """Three code centres for each case, near the bottom, the middle and the top of the range,
    staggered so that the four cases together meet twelve of the seventeen codes. Every
    fourth code, seventeen cycles in all, cost a quarter of the bench at each corner."""
    return np.array([case, case + 6, CODES - 1 - case]) + 1.5


def band_offsets_lsb():
    """Leads just below the lower ends of the top two codes, (k + 1/2) LSB, in rising order."""
    return np.concatenate([code + 0.5 + BAND for code in BAND_CODES])


def schedule(warm_up):
    """(cut high, ref high, lead in LSB, order) for every cycle, where the order names the
    series of a measured offset and is None for a cycle that is not decoded.

    The first upward step, whose taps give the LSB, follows the warm-up. The band's leads
    lie between the upward steps, in rising order, so each follows a lower lead. The last
    cycle carries the ref edge on which the one before it is captured.
    """
    steps = offsets_lsb()
    upward = [(offset, "up") for offset in steps] + [(offset, "band") for offset in band_offsets_lsb()]
    upward.sort()
    cycles = [(0.5, 0.5, 0.0, None)] * warm_up
    cycles += [(0.5, 0.5, offset, order) for offset, order in upward]
    cycles += [(0.5, 0.5, ABOVE_RANGE, None)] + [(0.5, 0.5, offset, "down") for offset in steps[::-1]]
    for case, (cut_high, ref_high) in enumerate(DUTY_CASES):
        cycles += [(cut_high, ref_high, offset, "duty") for offset in duty_offsets_lsb(case)]
    return cycles + [(0.5, 0.5, 0.0, None)]


def stop_time():
    """Past the last capture, after a trim search of every burst."""
    return bench.burst_edge(bench.BURSTS, 0) + bench.POWER_DOWN + bench.SETTLE + \
        len(schedule(bench.MEASURED_EDGE)) * bench.PERIOD + bench.READ_AFTER


def main():
    corner = bench.Corner()
    deck = bench.macro_deck(corner, "decode", bench.tap_saves() + bench.q_saves(), edges=bench.burst_edges(0))
    visited = []
    with bench.start(corner, "decode", deck) as session:
        best, search_lsb, _ = bench.trim_search(session, corner, measured=0, visited=visited, stop=stop_time())
        first, warm_up = bench.restart_at_code(session, corner, visited, best, measured=0)
        cycles = schedule(warm_up)
        edges = [first + cycle * bench.PERIOD for cycle in range(len(cycles))]
        highs = [cut for cut, _, _, _ in cycles], [ref for _, ref, _, _ in cycles]
        offsets = np.array([offset for _, _, offset, _ in cycles])
        leads = offsets * search_lsb[best]
        bench.set_clocks(session, corner, visited, edges, leads, *highs, measured=0)

        # LSB OF THE FIRST DECODED CYCLE, in which the band's leads are then set
        session.resume_paused(edges[warm_up] + bench.LINE_SPAN)
        columns = session.waveforms("first.txt", bench.tap_saves())
        lsb = measure.lsb_fit(measure.thresholds(*bench.tap_delays(columns, corner, edges[warm_up])))
        band = np.array([order == "band" for _, _, _, order in cycles])
        leads[band] = offsets[band] * lsb
        bench.set_clocks(session, corner, visited, edges, leads, *highs, measured=0)
        session.resume_paused(edges[-1] + bench.READ_AFTER)
        columns = session.waveforms("codes.txt", bench.tap_saves() + bench.q_saves())

    measured = [n for n, (_, _, _, order) in enumerate(cycles) if order is not None]
    codes = bench.read_codes(columns, corner, [edges[n] for n in measured])
    rows = []   # (cycles entry, lead, code, ladder)
    for n, code in zip(measured, codes):
        ladder = measure.thresholds(*bench.tap_delays(columns, corner, edges[n]))
        rows.append((cycles[n], leads[n], code, ladder))
    offsets = np.array([lead for _, lead, _, _ in rows])
    errors = measure.decode_errors(offsets, [code for _, _, code, _ in rows], lsb)
    orders = np.array([cycle[3] for cycle, _, _, _ in rows])
    equal = orders != "duty"

    with open(os.path.join(corner.folder, "ladders.csv"), "w") as handle:
        handle.write("order,offset_lsb,slope_ps,intercept_ps," +
                     ",".join(f"t{i}_ps" for i in range(1, bench.TAPS + 1)) + "\n")
        for (cycle, lead, _, ladder) in rows:
            slope, intercept = np.polyfit(np.arange(1, bench.TAPS + 1), ladder, 1)
            handle.write(f"{cycle[3]},{lead / lsb:.4f},{slope * 1e12:.3f},{intercept * 1e12:.3f}," +
                         ",".join(f"{value * 1e12:.3f}" for value in ladder) + "\n")
    with open(os.path.join(corner.folder, "transfer.csv"), "w") as handle:
        handle.write("order,cut_high_fraction,ref_high_fraction,offset_lsb,code,error_lsb\n")
        for (cycle, lead, code, _), error in zip(rows, errors):
            cut_high, ref_high, _, order = cycle
            handle.write(f"{order},{cut_high},{ref_high},{lead / lsb:.4f},{bench.code_text(code)},{error:.4f}\n")
    bench.figure("best_code", best)
    bench.figure("lsb_ps", lsb * 1e12)
    bench.figure("search_lsb_ps", search_lsb[best] * 1e12)
    bench.figure("max_error_lsb", measure.worst(errors[equal]))
    for order in ("up", "down", "band"):
        bench.figure(f"{order}_max_error_lsb", measure.worst(errors[orders == order]))
    bench.figure("duty_max_error_lsb", measure.worst(errors[~equal]))


if __name__ == "__main__":
    main()
