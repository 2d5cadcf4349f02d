"""Datasheet plots from a signoff run: transfer, linearity of the mismatch samples, wake-up, power-down current."""

import argparse
import os
import sys

import numpy as np

from gunjit import measure, results
from gunjit.measure import MeasurementError
from plotting import figure, save, write_csv

DNL_LIMIT = 0.8
INL_LIMIT = 1.5
DECODE_LIMIT = 1.0
WAKE_LIMIT_NS = 150.0
LEAK_LIMIT_NA = 200.0
BLOCKS = (("reference_na", "reference"), ("bias_na", "bias"), ("core_na", "core"), ("gates_na", "input gates"))


def netlists(found):
    """The gj_core netlist of a bench's corner runs, which must all be the same."""
    kinds = {results.core_netlist(os.path.dirname(path)) for _, path in found}
    if len(kinds) != 1:
        raise MeasurementError(f"the corners ran on different netlists of gj_core: {sorted(kinds)}")
    return kinds.pop()


def ideal_code(offset):
    """Code of an ideal converter: latch i is 1 above (i + 1) LSB."""
    return int(np.count_nonzero(offset > np.arange(2, 18)))


# TRANSFER

def transfer(folder, output):
    rows, corners = [], []
    fig, axis = figure()
    found = results.corner_files(folder, "transfer.csv")
    netlist = netlists(found)
    for corner, path in found:
        table = results.read_transfer(path)
        corners.append(corner)
        steady = [row for row in table if row["order"] != "duty"]
        duty = [row for row in table if row["order"] == "duty"]
        if not steady:
            raise MeasurementError(f"{path}: no offset at 50 % high time")
        for row in table:
            low, high = row["code"]
            rows.append((corner, row["order"], row["cut_high_fraction"], row["ref_high_fraction"],
                         f"{row['offset_lsb']:.4f}", low, high, f"{row['error_lsb']:.4f}"))
        worst = measure.worst(results.column(steady, "error_lsb"))
        color = None
        for order, marker in (("up", "o"), ("down", "v"), ("band", "x")):
            series = [row for row in steady if row["order"] == order]
            if not series:
                continue
            low, high = np.array([row["code"] for row in series]).T
            name = "just below codes 15 and 16" if order == "band" else f"stepped {order}"
            label = f"{corner}, {name}" + (f", worst at 50 % high {worst:.2f} LSB" if color is None else "")
            line = axis.errorbar(results.column(series, "offset_lsb"), (low + high) / 2, yerr=(high - low) / 2,
                                 fmt=marker, markersize=4, capsize=2, color=color, label=label,
                                 markerfacecolor=None if order == "up" else "none")
            color = line[0].get_color()
        if duty:
            axis.plot(results.column(duty, "offset_lsb"), [row["code"][1] for row in duty], "s",
                      markerfacecolor="none", color=color, label=f"{corner}, one pin at 35 % or 65 % high")
    span = np.linspace(0, 19, 1901)
    axis.plot(span, [ideal_code(offset) for offset in span], color="black", linewidth=0.7, label="ideal")
    axis.set_xlabel("offset of cut ahead of ref (LSB)")
    axis.set_ylabel("code")
    axis.set_title(f"Transfer, {netlist} gj_core, decoded within {DECODE_LIMIT:g} LSB required", fontsize=10)
    axis.legend(fontsize=7)
    comments = [results.provenance(folder),
                f"{netlist} gj_core; corners: {', '.join(corners)}; an undecided output gives two codes"]
    header = ["corner", "order", "cut_high_fraction", "ref_high_fraction", "offset_lsb", "code_low", "code_high",
              "error_lsb"]
    return write_csv(output, "datasheet_transfer", comments, header, rows), save(fig, output, "datasheet_transfer")


# LINEARITY

def linearity(folder, output):
    samples, failed = results.read_samples(folder)
    rows, worst_dnl, worst_inl = [], [], []
    fig, (left, right) = figure(2)
    for number, (slow, fast, offsets) in samples:
        ladder = measure.thresholds(slow, fast, offsets)
        dnl, inl = measure.dnl(ladder), measure.inl(ladder)
        worst_dnl.append(measure.worst(dnl))
        worst_inl.append(measure.worst(inl))
        for tap in range(1, ladder.size + 1):
            width = f"{dnl[tap - 1]:.4f}" if tap < ladder.size else ""
            rows.append((number, tap, f"{ladder[tap - 1] * 1e12:.3f}", width, f"{inl[tap - 1]:.4f}"))
        left.plot(np.arange(1, dnl.size + 1), dnl, color="tab:blue", linewidth=0.6)
        right.plot(np.arange(1, inl.size + 1), inl, color="tab:blue", linewidth=0.6)
    for axis, limit, name in ((left, DNL_LIMIT, "DNL of code i (LSB)"), (right, INL_LIMIT, "best-fit INL (LSB)")):
        axis.axhline(limit, color="tab:red", linestyle="--")
        axis.axhline(-limit, color="tab:red", linestyle="--")
        axis.set_xlabel("tap i")
        axis.set_ylabel(name)
    met_dnl = sum(value <= DNL_LIMIT for value in worst_dnl)
    met_inl = sum(value <= INL_LIMIT for value in worst_inl)
    missing = ", ".join(str(number) for number in failed) or "none"
    left.set_title(f"{met_dnl} of {len(samples)} samples within {DNL_LIMIT} LSB", fontsize=10)
    right.set_title(f"{met_inl} of {len(samples)} samples within {INL_LIMIT} LSB", fontsize=10)
    fig.suptitle("Linearity after trim, schematic lines and latches, typ"
                 + (f", {len(failed)} samples gave no figure" if failed else ""), fontsize=10)
    comments = [results.provenance(folder),
                f"{len(samples)} of {len(samples) + len(failed)} samples wrote stages.csv; without it: {missing}",
                f"max |DNL| {min(worst_dnl):.3f} to {max(worst_dnl):.3f} LSB, max best-fit |INL| "
                f"{min(worst_inl):.3f} to {max(worst_inl):.3f} LSB"]
    header = ["sample", "tap", "threshold_ps", "dnl_lsb", "inl_lsb"]
    return write_csv(output, "datasheet_linearity", comments, header, rows), save(fig, output, "datasheet_linearity")


# WAKE-UP

def wake(folder, output):
    rows, corners, releases = [], [], []
    fig, axis = figure()
    found = results.corner_files(folder, "codes.csv")
    netlist = netlists(found)
    for corner, path in found:
        table = results.read_wake_codes(path)
        times = results.column(table, "time_ns")
        errors = results.column(table, "error_lsb")
        release = results.single_value(table, "release_ns", path)
        settled = measure.settled_time(times, errors, DECODE_LIMIT) - release
        corners.append(f"{corner} {settled:.0f} ns")
        releases.append(f"{corner} {release:.2f} ns")
        for row in table:
            low, high = row["code"]
            rows.append((corner, f"{row['time_ns']:.1f}", f"{release:.3f}", row["offset_lsb"], low, high,
                         f"{row['error_lsb']:.3f}"))
        axis.plot(times - release, errors, "o-", markersize=4, label=f"{corner}, within 1 LSB from {settled:.0f} ns")
    axis.axhline(DECODE_LIMIT, color="black", linewidth=0.7)
    axis.axvline(WAKE_LIMIT_NS, color="tab:red", linestyle="--", label=f"limit {WAKE_LIMIT_NS:.0f} ns")
    axis.set_ylim(bottom=0)
    axis.set_xlabel("capture time after pd release (ns)")
    axis.set_ylabel("decoding error (LSB)")
    axis.set_title(f"Wake-up, {netlist} gj_core, offsets of 15.1 and 16.9 LSB alternating, then 9.5 LSB",
                   fontsize=10)
    axis.legend(fontsize=8)
    comments = [results.provenance(folder),
                f"{netlist} gj_core; pd released by the sequencer at {', '.join(releases)}; "
                f"wake-up: {', '.join(corners)}"]
    header = ["corner", "time_ns", "release_ns", "offset_lsb", "code_low", "code_high", "error_lsb"]
    return write_csv(output, "datasheet_wake", comments, header, rows), save(fig, output, "datasheet_wake")


# POWER-DOWN CURRENT

def leak(folder, output):
    rows, corners = [], []
    fig, axis = figure()
    found = results.corner_files(folder, "run.log")
    netlist = netlists(found)
    width = 0.8 / len(found)
    for place, (corner, path) in enumerate(found):
        currents = results.read_leak_log(path)
        corners.append(f"{corner} {currents['ipd_na']:.1f} nA")
        for name, block in BLOCKS:
            rows.append((corner, block, f"{currents[name]:.2f}"))
        rows.append((corner, "total", f"{currents['ipd_na']:.2f}"))
        values = [currents[name] for name, _ in BLOCKS] + [currents["ipd_na"]]
        positions = np.arange(len(values)) + (place - (len(found) - 1) / 2) * width
        bars = axis.bar(positions, values, width, label=f"{corner}, {currents['ipd_na']:.0f} nA in all")
        axis.bar_label(bars, fmt="%.0f", fontsize=8)
    axis.axhline(LEAK_LIMIT_NA, color="tab:red", linestyle="--", label=f"limit {LEAK_LIMIT_NA:.0f} nA")
    axis.set_ylim(0, 1.25 * max(LEAK_LIMIT_NA, axis.get_ylim()[1]))
    axis.set_xticks(np.arange(len(BLOCKS) + 1), [block for _, block in BLOCKS] + ["total"])
    axis.set_ylabel("current in power-down (nA)")
    axis.set_title(f"Power-down current by block, {netlist} gj_core", fontsize=10)
    axis.legend(fontsize=8)
    comments = [results.provenance(folder),
                f"{netlist} gj_core; averaged 900 to 1000 ns after pd; {', '.join(corners)}"]
    return (write_csv(output, "datasheet_leak", comments, ["corner", "block", "current_na"], rows),
            save(fig, output, "datasheet_leak"))


PLOTS = {"transfer": (transfer, "decode"), "linearity": (linearity, "linearity"), "wake": (wake, "wake"),
         "leak": (leak, "leak")}


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--output", default="doc", help="folder for the CSVs and the PNGs")
    commands = parser.add_subparsers(dest="command", required=True)
    for name, (_, bench) in PLOTS.items():
        command = commands.add_parser(name, help=f"from the {bench} bench's folder")
        command.add_argument("folder", help=f"the {bench} bench's folder (for example build/signoff/gunjit/spec/{bench})")
    command = commands.add_parser("all", help="every plot from a run's spec folder")
    command.add_argument("folder", help="a signoff run's spec folder (for example build/signoff/gunjit/spec)")
    arguments = parser.parse_args(argv)

    if arguments.command == "all":
        jobs = [(name, plot, os.path.join(arguments.folder, bench)) for name, (plot, bench) in PLOTS.items()]
    else:
        jobs = [(arguments.command, PLOTS[arguments.command][0], arguments.folder)]
    status = 0
    for name, plot, folder in jobs:
        try:
            for path in plot(folder, arguments.output):
                print(path)
        except MeasurementError as error:
            print(f"{name}: {error}", file=sys.stderr)
            status = 1
    return status


if __name__ == "__main__":
    sys.exit(main())
