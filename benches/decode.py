"""Stepped edge offsets through the whole macro at the best trim code, 100 MHz, decoded as firmware does.

Each ngspice process runs a trim search, which takes each code's LSB on the first edge
after the bias has settled, and the leads are set from it. The macro is then powered down,
set to the best code and released, and the LSB that the offsets are read in comes from the
taps of the first decoded cycle, the third edge after the settling.

In use the offsets arrive in any order, and a latch near its threshold may follow the
decision of the cycle before. The offsets at equal high times therefore run twice, upwards
after two edges at zero lead and downwards after an edge above the range. After the
downward steps each pin in turn is held high for 35 % and then 65 % of the period against
the other at 50 %. Each of these four cases runs as a block of consecutive cycles, so every
cycle but a block's first follows one of its own high time.

The top latches flip lowest after a cycle that left them at 0. After the upward steps and
an edge at 14.5 LSB the leads therefore step upwards again through the 0.15 LSB below the
lower ends of codes 15 and 16, where a flip that comes too early reads one code high. These
leads are set in the LSB that the codes are read in, once the first decoded cycle has
passed the taps.

The upward and the downward part run as two processes side by side. Both take the same
trim search and the same first decoded cycle, so the second reads its codes in the LSB
of the first.
"""

import copy
import os
from concurrent.futures import ThreadPoolExecutor

import numpy as np

from gunjit import bench, measure

STEPS = 18
CODES = bench.TAPS + 1
DUTY_CASES = ((0.35, 0.5), (0.65, 0.5), (0.5, 0.35), (0.5, 0.65))   # (cut, ref) high fractions
ABOVE_RANGE = 18.6         # lead of the edge ahead of the downward steps, every latch at 1
BAND_CODES = (15, 16)
BAND = 0.03 * np.arange(-5, 0)  # 0.15 to 0.03 LSB below a code's lower end
BELOW_BAND = 14.5          # lead of the edge ahead of the band, latches 15 and 16 at 0
SAME_LSB = 0.01e-12        # the two processes run the same deck up to their first decoded cycle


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


def schedules(warm_up):
    """(cut high, ref high, lead in LSB, order) for every cycle of each part, where the order
    names the series of a measured offset and is None for a cycle that is not decoded.

    Both parts begin with the first upward step, whose taps give the LSB. The last cycle of
    each carries the ref edge on which the one before it is captured.
    """
    steps = offsets_lsb()
    start = [(0.5, 0.5, 0.0, None)] * warm_up
    upward = start + [(0.5, 0.5, offset, "up") for offset in steps]
    upward += [(0.5, 0.5, BELOW_BAND, None)] + [(0.5, 0.5, offset, "band") for offset in band_offsets_lsb()]
    downward = start + [(0.5, 0.5, steps[0], None), (0.5, 0.5, ABOVE_RANGE, None)]
    downward += [(0.5, 0.5, offset, "down") for offset in steps[::-1]]
    for case, (cut_high, ref_high) in enumerate(DUTY_CASES):
        downward += [(cut_high, ref_high, offset, "duty") for offset in duty_offsets_lsb(case)]
    return {"up": upward + [(0.5, 0.5, 0.0, None)], "down": downward + [(0.5, 0.5, 0.0, None)]}


def stop_time(part):
    """Past the last capture of a part that follows a trim search of every burst."""
    return bench.burst_edge(bench.BURSTS, 0) + bench.POWER_DOWN + bench.SETTLE + \
        len(schedules(bench.MEASURED_EDGE)[part]) * bench.PERIOD + bench.READ_AFTER


class Part:
    """One process: the trim search, the restart at the best code and one part's cycles."""

    def __init__(self, corner, name):
        self.corner, self.name = corner, name
        self.folder = corner.folder if name == "up" else os.path.join(corner.folder, name)

    def run(self):
        """Runs the part and keeps its waveforms. The band's leads are set in the LSB of the
        first decoded cycle."""
        os.makedirs(self.folder, exist_ok=True)
        corner = copy.copy(self.corner)
        corner.folder = self.folder
        deck = bench.macro_deck(corner, "decode", bench.tap_saves() + bench.q_saves(), edges=bench.burst_edges(0))
        visited = []
        with bench.start(corner, "decode", deck) as session:
            self.best, self.search_lsb, _ = bench.trim_search(session, corner, measured=0, visited=visited,
                                                              stop=stop_time(self.name))
            first, warm_up = bench.restart_at_code(session, corner, visited, self.best, measured=0)
            self.cycles = schedules(warm_up)[self.name]
            self.edges = [first + cycle * bench.PERIOD for cycle in range(len(self.cycles))]
            self.first = warm_up
            highs = [cut for cut, _, _, _ in self.cycles], [ref for _, ref, _, _ in self.cycles]
            offsets = np.array([offset for _, _, offset, _ in self.cycles])
            self.leads = offsets * self.search_lsb[self.best]
            bench.set_clocks(session, corner, visited, self.edges, self.leads, *highs, measured=0)

            # LSB OF THE FIRST DECODED CYCLE
            session.resume_paused(self.edges[self.first] + bench.LINE_SPAN)
            columns = session.waveforms("first.txt", bench.tap_saves())
            self.lsb = measure.lsb_fit(measure.thresholds(*bench.tap_delays(columns, corner,
                                                                            self.edges[self.first])))
            band = np.array([order == "band" for _, _, _, order in self.cycles])
            if band.any():
                self.leads[band] = offsets[band] * self.lsb
                bench.set_clocks(session, corner, visited, self.edges, self.leads, *highs, measured=0)
            session.resume_paused(self.edges[-1] + bench.READ_AFTER)
            self.columns = session.waveforms("codes.txt", bench.tap_saves() + bench.q_saves())

    def measured(self):
        return [n for n, (_, _, _, order) in enumerate(self.cycles) if order is not None]


def main():
    corner = bench.Corner()
    upward, downward = Part(corner, "up"), Part(corner, "down")
    with ThreadPoolExecutor(max_workers=1) as pool:
        second = pool.submit(downward.run)
        try:
            upward.run()
        finally:
            second.result()
    if downward.best != upward.best or abs(downward.lsb - upward.lsb) > SAME_LSB:
        raise measure.MeasurementError(f"the two parts differ before they part: code {downward.best} at "
                                       f"{downward.lsb * 1e12:.4f} ps against code {upward.best} at "
                                       f"{upward.lsb * 1e12:.4f} ps")
    lsb = upward.lsb

    rows = []   # (cycles entry, lead, code, ladder)
    for part in (upward, downward):
        measured = part.measured()
        codes = bench.read_codes(part.columns, corner, [part.edges[n] for n in measured])
        for n, code in zip(measured, codes):
            ladder = measure.thresholds(*bench.tap_delays(part.columns, corner, part.edges[n]))
            rows.append((part.cycles[n], part.leads[n], code, ladder))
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
    bench.figure("best_code", upward.best)
    bench.figure("lsb_ps", lsb * 1e12)
    bench.figure("search_lsb_ps", upward.search_lsb[upward.best] * 1e12)
    bench.figure("max_error_lsb", measure.worst(errors[equal]))
    for order in ("up", "down", "band"):
        bench.figure(f"{order}_max_error_lsb", measure.worst(errors[orders == order]))
    bench.figure("duty_max_error_lsb", measure.worst(errors[~equal]))


if __name__ == "__main__":
    main()
