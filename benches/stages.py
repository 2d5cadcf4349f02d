"""The stage pair alone: stage steps at the best trim code, and each device's delay shift per mV of gate offset."""

import argparse
import os

import numpy as np

from gunjit import bench, lines, measure

WARM_UP_EDGES = 0
GATE_OFFSET = 20e-3
# At the sign-off's reltol of 1e-4 the simulator's own error moved a stage by up to 0.3 ps
# between the two runs, as much as a 2 mV offset of the starvers. 1e-5 brought the devices
# off the rising path within 0.01 ps/mV of zero.
RELTOL = 1e-5
LENGTH_OFFSET = 5e-9
# Stage k carries the offset device and stage k + 1 shows its slew, so the probes sit on
# odd stages and never see each other.
PROBES = {2 * index + 1: device for index, device in enumerate(lines.DEVICES)}


def line_files(corner, alter):
    """Include lines of both lines' netlists, each passed through `alter`, as copies in the run folder."""
    replaced = {}
    for line in lines.LINES:
        source = os.path.join(bench.ROOT, "circuits", f"gj_{line}_line.spice")
        with open(source) as handle:
            text = alter(handle.read(), line)
        copy = os.path.join(corner.folder, f"gj_{line}_line.spice")
        with open(copy, "w") as handle:
            handle.write(text)
        replaced[f'.include "{source}"'] = f'.include "{copy}"'
    return replaced


def with_copies(deck, replaced):
    for original, copy in replaced.items():
        if original not in deck:
            raise measure.MeasurementError(f"the deck does not include {original}")
        deck = deck.replace(original, copy)
    return deck


def write_lines(corner, slow, fast):
    with open(os.path.join(corner.folder, "lines.csv"), "w") as handle:
        handle.write("tap,slow_ps,fast_ps\n")
        for tap in range(bench.TAPS):
            handle.write(f"{tap + 1},{slow[tap] * 1e12:.3f},{fast[tap] * 1e12:.3f}\n")


# STAGE STEPS

def steps(corner, matched=None):
    deck = bench.lines_deck(corner, "lines", bench.tap_saves(""), edges=bench.burst_edges(WARM_UP_EDGES))
    if matched:
        deck = with_copies(deck, line_files(corner, matched))
    with bench.start(corner, "lines", deck) as session:
        best, lsb_by_code, delays = bench.trim_search(session, corner, prefix="", measured=WARM_UP_EDGES)

    slow, fast = delays[best]
    write_lines(corner, slow, fast)
    bench.figure("best_code", best)
    bench.figure("lsb_ps", lsb_by_code[best] * 1e12)
    bench.figure("step_sigma_ps", lines.step_sigma([(slow, fast)]) * 1e12)
    bench.figure("slow_pin_to_tap16_ps", slow[-1] * 1e12)


# SENSITIVITY
# Each offset is applied with both signs and the shift taken as their difference over
# twice the offset, in ps per unit: per mV of gate offset, or per nm of length.
OFFSETS = {"gate": (GATE_OFFSET, 1e-3), "length": (LENGTH_OFFSET, 1e-9)}


def sensitivity(corner, code, kind):
    def probed(text, line):
        return lines.offset_stages(text, line, PROBES, kind)

    offset, unit = OFFSETS[kind]
    saves = bench.tap_saves("") + ["i(vdda)"]
    deck = bench.lines_deck(corner, "sensitivity", saves, edges=[bench.FIRST_EDGE])
    deck = with_copies(deck, line_files(corner, probed)).replace(
        "\n.end\n", f"\n.param gate_offset=0 length_offset=0\n.option reltol={RELTOL}\n.end\n")
    stop = bench.FIRST_EDGE + bench.PERIOD
    ladders, charges = {}, []
    with bench.start(corner, "sensitivity", deck) as session:
        for sign, name in ((1, "plus"), (-1, "minus")):
            session.alter(**{f"{kind}_offset": sign * offset}, **bench.code_parameters(code))
            bench.tran(session, stop)
            columns = session.waveforms(f"taps_{name}.txt", saves)
            ladders[sign] = bench.tap_delays(columns, corner, bench.FIRST_EDGE, prefix="")
            charges.append(edge_charge(columns))

    with open(os.path.join(bench.ROOT, "circuits", "gj_slow_line.spice")) as handle:
        devices = lines.stage_devices(handle.read(), "slow")
    variance = 0.0
    with open(os.path.join(corner.folder, "sensitivity.csv"), "w") as handle:
        handle.write("line,device,stage,own_ps_per_unit,next_ps_per_unit,sigma_units,sigma_ps\n")
        for index, line in enumerate(lines.LINES):
            for stage, device in PROBES.items():
                own, following = (shift / (2 * offset / unit) for shift in
                                  lines.stage_shifts(ladders[-1][index], ladders[1][index], stage))
                sigma = (lines.sigma_vth(*devices[device]) if kind == "gate" else lines.SIGMA_LENGTH) / unit
                share = sigma * np.hypot(own, following)
                variance += share ** 2
                handle.write(f"{line},{device},{stage},{own * 1e12:.5f},{following * 1e12:.5f},"
                             f"{sigma:.3f},{share * 1e12:.4f}\n")
    bench.figure("code", code)
    bench.figure("lsb_ps", measure.lsb_fit(measure.thresholds(*ladders[1])) * 1e12)
    bench.figure("line_current_ua", np.mean(charges) / bench.PERIOD * 1e6)
    bench.figure(f"{kind}_step_sigma_ps", np.sqrt(variance) * 1e12)


def edge_charge(columns):
    """Charge drawn from vdda over one clock cycle, both edges down both lines, above the
    quiet current of the nanosecond before it."""
    time, current = columns["time"], -columns["i(vdda)"]
    start = bench.FIRST_EDGE - 0.2e-9
    end = start + bench.PERIOD
    quiet = (time > start - 1e-9) & (time < start)
    window = (time >= start) & (time <= end)
    if np.count_nonzero(quiet) < 2 or np.count_nonzero(window) < 2:
        raise measure.MeasurementError("the run holds no quiet time before the edge")
    level = np.trapezoid(current[quiet], time[quiet]) / (time[quiet][-1] - time[quiet][0])
    return np.trapezoid(current[window] - level, time[window])


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("run", choices=("steps", "starvers_matched", "stages_matched", "gate", "length"))
    parser.add_argument("--code", type=int, default=bench.FIRST_CODE)
    arguments = parser.parse_args()
    corner = bench.Corner()
    if arguments.run in OFFSETS:
        sensitivity(corner, arguments.code, arguments.run)
    else:
        steps(corner, {"steps": None, "starvers_matched": lines.matched_starvers,
                       "stages_matched": lines.matched_stages}[arguments.run])


if __name__ == "__main__":
    main()
