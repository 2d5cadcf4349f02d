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
MOBILITY_OFFSET = 0.01
# Stage k carries the offset device, stage k - 1 sees it as its load and stage k + 1 as
# its input slope, so the probes sit three stages apart, in two runs. Stage 1's delay
# starts at the pin, so the first probe is on stage 3.
PROBE_SETS = ({3: "xn_switch1", 6: "xn_starve1", 9: "xp_switch2", 12: "xp_starve2", 15: "xn_switch2"},
              {3: "xp_switch1", 6: "xp_starve1", 9: "xn_starve2"})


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
OFFSETS = {"gate": (GATE_OFFSET, 1e-3), "length": (LENGTH_OFFSET, 1e-9), "mobility": (MOBILITY_OFFSET, 1e-2)}


def sensitivity(corner, code, kind):
    offset, unit = OFFSETS[kind]
    with open(os.path.join(bench.ROOT, "circuits", "gj_slow_line.spice")) as handle:
        devices = lines.stage_devices(handle.read(), "slow")
    variance, charges, rows = 0.0, [], []
    for number, probes in enumerate(PROBE_SETS):
        ladders = probe_run(corner, code, kind, probes, number, charges)
        for index, line in enumerate(lines.LINES):
            for stage, device in probes.items():
                shifts = [shift / (2 * offset / unit) for shift in
                          lines.stage_shifts(ladders[-1][index], ladders[1][index], stage)]
                sigma = {"gate": lines.sigma_vth(*devices[device]), "length": lines.SIGMA_LENGTH,
                         "mobility": lines.sigma_mobility(*devices[device])}[kind] / unit
                share = sigma * float(np.sqrt(np.sum(np.square(shifts))))
                variance += share ** 2
                rows.append(f"{line},{device},{stage},{','.join(f'{shift * 1e12:.5f}' for shift in shifts)},"
                            f"{sigma:.3f},{share * 1e12:.4f}")
        if number == 0:
            bench.figure("lsb_ps", measure.lsb_fit(measure.thresholds(*ladders[1])) * 1e12)

    with open(os.path.join(corner.folder, "sensitivity.csv"), "w") as handle:
        handle.write("line,device,stage,previous_ps_per_unit,own_ps_per_unit,next_ps_per_unit,sigma_units,sigma_ps\n")
        handle.write("\n".join(rows) + "\n")
    bench.figure("code", code)
    bench.figure("line_current_ua", np.mean(charges) / bench.PERIOD * 1e6)
    bench.figure(f"{kind}_step_sigma_ps", np.sqrt(variance) * 1e12)


def probe_run(corner, code, kind, probes, number, charges):
    """Pin-to-tap ladders of both lines with the probed devices moved by +offset (key 1) and -offset (key -1)."""
    def probed(text, line):
        return lines.offset_stages(text, line, probes, kind)

    offset, _ = OFFSETS[kind]
    saves = bench.tap_saves("") + ["i(vdda)"]
    deck = bench.lines_deck(corner, "sensitivity", saves, edges=[bench.FIRST_EDGE])
    if kind != "mobility":
        deck = with_copies(deck, line_files(corner, probed))
    deck = deck.replace("\n.end\n", f"\n.param gate_offset=0 length_offset=0\n.option reltol={RELTOL}\n.end\n")
    ladders = {}
    with bench.start(corner, f"sensitivity{number}", deck) as session:
        for sign, name in ((1, "plus"), (-1, "minus")):
            if kind == "mobility":
                session.alter(**bench.code_parameters(code))
                set_mobility(session, probes, 1 + sign * offset)
            else:
                session.alter(**{f"{kind}_offset": sign * offset}, **bench.code_parameters(code))
            bench.tran(session, bench.FIRST_EDGE + bench.PERIOD)
            columns = session.waveforms(f"taps{number}_{name}.txt", saves)
            ladders[sign] = bench.tap_delays(columns, corner, bench.FIRST_EDGE, prefix="")
            charges.append(edge_charge(columns))
    return ladders


def set_mobility(session, probes, factor):
    """Set the kit's mobility factor of each probed device in both lines; it lives on the
    PSP instance inside the kit's subcircuit, which only alter reaches."""
    for line in ("xslow", "xfast"):
        for stage, device in probes.items():
            kind = "nmos" if device.startswith("xn") else "pmos"
            path = f"n.{line}.xstage{stage}.{device}.nsg13_lv_{kind}"
            session.command(f"alter @{path}[factuo] = {factor}")
            shown = [text.split("=")[-1] for text in session.command(f"print @{path}[factuo]") if "[factuo] =" in text]
            if len(shown) != 1 or abs(float(shown[0]) - factor) > 1e-9:
                raise measure.MeasurementError(f"{path}: factuo reads {shown}, not {factor}")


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
    parser.add_argument("run", choices=("steps", "starvers_matched", "stages_matched", "gate", "length", "mobility"))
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
