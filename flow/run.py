"""Runs the stock ORFS flow on the sequencer, then times the routed design at each corner."""

import os
import shutil
import subprocess
import sys
import time

from gunjit import flow

DESIGN = "gj_sequencer"
PLATFORM = "ihp-sg13g2"
STAGES = ["synth", "floorplan", "place", "cts", "route", "finish"]

# Each corner is timed with its own library, and the flow's nominal SPEF is scaled for it.
# The kit's max and min OpenRCX rules put wire capacitance up to about 20 % above and
# below its nominal rules, so the slow corner takes 1.2 times the capacitance and the
# fast corner 0.8 times. Resistance is left nominal.
CORNERS = {
    "slow": ("sg13g2_stdcell_slow_1p08V_125C.lib", 1.2),
    "fast": ("sg13g2_stdcell_fast_1p32V_m40C.lib", 0.8),
}

TIMING = """\
read_liberty {library}
read_verilog {results}/6_final.v
link_design {design}
read_sdc {results}/6_final.sdc
set_timing_derate -early 0.95
set_timing_derate -late 1.05
set_propagated_clock [all_clocks]
read_spef {spef}
check_setup -verbose

# CTS's dummy loads drive no net, so only drivers with a load count as unannotated.
with_output_to_variable annotation {{ report_parasitic_annotation -report_unannotated }}
set missing 0
foreach line [split $annotation "\\n"] {{
    set name [string trim $line]
    if {{$name eq "" || [string match "Found *" $name]}} {{ continue }}
    set net [get_nets -quiet -of_objects [get_pins $name]]
    if {{$net ne "NULL" && [llength [get_pins -quiet -of_objects $net -filter "direction == input"]] > 0}} {{
        incr missing
        puts "no parasitics on the net of $name"
    }}
}}
puts "unannotated drivers $missing"

report_checks -path_delay max -format full_clock_expanded -digits 3
report_checks -path_delay min -format full_clock_expanded -digits 3
puts "slack setup [worst_slack -max]"
puts "slack hold [worst_slack -min]"
"""


def fail(message):
    print(f"flow: {message}", file=sys.stderr)
    sys.exit(1)


def run_logged(command, log, **options):
    with open(log, "w") as handle:
        result = subprocess.run(command, stdout=handle, stderr=subprocess.STDOUT, **options)
    if result.returncode != 0:
        fail(f"{' '.join(command[:1] + command[-1:])} failed, see {log}")


def read(path):
    try:
        with open(path) as handle:
            return handle.read()
    except FileNotFoundError:
        fail(f"missing {path}")


def main():
    started = time.monotonic()
    flow_home = os.environ.get("FLOW_HOME") or fail("FLOW_HOME is not set")
    root = os.getcwd()
    work = os.path.join(root, "build", "flow")
    config = os.path.join(root, "flow", "config.mk")
    shutil.rmtree(work, ignore_errors=True)
    os.makedirs(work)

    # Yosys's abc writes its scratch files under TMPDIR
    environment = dict(os.environ, TMPDIR="/tmp")
    for stage in STAGES:
        run_logged(["make", "-C", flow_home, f"DESIGN_CONFIG={config}", f"WORK_HOME={work}",
                    "FLOW_VARIANT=base", stage],
                   os.path.join(work, f"make_{stage}.log"), env=environment)

    results = os.path.join(work, "results", PLATFORM, DESIGN, "base")
    logs = os.path.join(work, "logs", PLATFORM, DESIGN, "base")
    reports = os.path.join(work, "reports", PLATFORM, DESIGN, "base")
    nominal = read(os.path.join(results, "6_final.spef"))
    libraries = os.path.join(flow_home, "platforms", PLATFORM, "lib")

    figures = {}
    for corner, (library, factor) in CORNERS.items():
        spef = os.path.join(work, f"6_final_{corner}.spef")
        try:
            with open(spef, "w") as handle:
                handle.write(flow.scale_spef_capacitance(nominal, factor))
        except flow.FlowError as error:
            fail(f"{corner} parasitics: {error}")
        script = os.path.join(work, f"timing_{corner}.tcl")
        with open(script, "w") as handle:
            handle.write(TIMING.format(library=os.path.join(libraries, library), results=results,
                                       design=DESIGN, spef=spef))
        log = os.path.join(work, f"timing_{corner}.log")
        run_logged(["sta", "-no_init", "-no_splash", "-exit", script], log)
        text = read(log)
        try:
            unannotated = flow.unannotated_drivers(text)
            setup, hold = flow.worst_slacks(text)
        except flow.FlowError as error:
            fail(f"{corner} timing: {error}, see {log}")
        if unannotated:
            fail(f"{corner} timing: {unannotated} nets without parasitics, see {log}")
        figures[f"setup_slack_{corner}_ns"] = setup
        figures[f"hold_slack_{corner}_ns"] = hold

    try:
        figures["violations"] = flow.route_violations(
            read(os.path.join(logs, "5_2_route.json")),
            read(os.path.join(reports, "5_route_drc.rpt")))
    except flow.FlowError as error:
        fail(str(error))

    with open(os.path.join(work, "wall_time.txt"), "w") as handle:
        handle.write(f"{time.monotonic() - started:.0f} s\n")
    for name in ("setup_slack_slow_ns", "hold_slack_slow_ns", "setup_slack_fast_ns",
                 "hold_slack_fast_ns"):
        print(f"{name} = {figures[name]:.3f}")
    print(f"violations = {figures['violations']}")


if __name__ == "__main__":
    main()
