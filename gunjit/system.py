"""The acquisition sequencer in ngspice's d_cosim: its Icarus build, its deck lines and its count report."""

import os
import re
import subprocess

import numpy as np

from gunjit import bench, measure
from gunjit.bench import ROOT
from gunjit.measure import MeasurementError
from gunjit.ngspice import SimulationError

STAGES = 16
TOP = "system_top"
SOURCES = ("benches/system.sv", "rtl/gj_sequencer.sv")   # the wrapper's timescale comes first
PROGRAM = "system.vvp"
REPORT = "sequencer.txt"
BRIDGE_DELAY = "10p"
LOGIC_DELAY = "0.2n"        # clock to output of the sequencer's flip-flops
RESET = (0.2e-9, 2e-9)      # rst_n low between these times
TRTOL = 7
SYNC_EDGES = 2              # start must be seen on two edges before the sequencer acts on it


# TIMING

class Timing:
    """The clock edges (counted from the first) at which the sequencer acts.

    start rises between edge start_edge - 1 and edge start_edge. The synchroniser resets
    high, so start must be low at edge 0. pd falls just after release_edge, the evaluation
    begun at release_edge + wait_cycles is the first one captured, pd rises just after the
    last capture edge and done one edge later.
    """

    def __init__(self, start_edge, wait_cycles, capture_cycles):
        if start_edge < 1:
            raise MeasurementError("start must be low at the first clock edge")
        if wait_cycles < 1 or capture_cycles < 1:
            raise MeasurementError("the run needs a wait and at least one capture")
        self.wait_cycles = wait_cycles
        self.capture_cycles = capture_cycles
        self.release_edge = start_edge + SYNC_EDGES
        self.first_captured = self.release_edge + wait_cycles
        self.captured = list(range(self.first_captured, self.first_captured + capture_cycles))
        self.last_capture_edge = self.captured[-1] + 1
        self.done_edge = self.last_capture_edge + 1


# BUILD

def build(folder, timing):
    """Compile the wrapper and the sequencer with Icarus into the run folder."""
    log = os.path.join(folder, "iverilog.log")
    command = ["iverilog", "-g2012", "-Wall", "-Wno-timescale", "-s", TOP,
               f"-P{TOP}.WAIT_CYCLES={timing.wait_cycles}", f"-P{TOP}.CAPTURE_CYCLES={timing.capture_cycles}",
               "-o", os.path.join(folder, PROGRAM)] + [os.path.join(ROOT, source) for source in SOURCES]
    try:
        result = subprocess.run(command, capture_output=True, text=True)
    except FileNotFoundError:
        raise SimulationError("iverilog is not installed") from None
    with open(log, "w") as handle:
        handle.write(" ".join(command) + "\n" + result.stdout + result.stderr)
    if result.returncode != 0 or result.stdout.strip() or result.stderr.strip():
        raise SimulationError(f"the Icarus build failed or warned, see {log}")
    return PROGRAM


# SESSION

def keep_trtol(session):
    """Keep trtol at its default of 7 in a run that holds the sequencer.

    ngspice lowers trtol to 1 for the whole circuit once it holds an XSPICE device, which
    would give this run other time steps than every other bench of the macro. The bridges
    and d_cosim keep no analog state, so nothing needs the lower value.
    """
    session.command(f"set xtrtol={TRTOL}")


def check_log(path):
    """Fail on a run whose log shows another trtol or any message of the XSPICE devices."""
    with open(path) as handle:
        text = handle.read()
    if f"Override trtol to {TRTOL} for xspice" not in text:
        raise SimulationError(f"{path}: trtol was not kept at {TRTOL}")
    for line in text.splitlines():
        if re.search(r"^\s*Instance:|d_cosim|Cannot open|VVP|time reversal", line):
            raise SimulationError(f"{path}: {line.strip()}")


# DECK

def deck_lines(vdd, program, start, start_end):
    """Sources of rst_n and start, the bridges and the sequencer, for a deck run in its own folder.

    The deck must hold the ref pin, q0 to q15, and pd_source, which reaches the macro's pd
    pin through the fixture's 500 ohm.
    """
    q = [f"q{i}" for i in reversed(range(STAGES))]
    inputs = ["ref", "reset_source", "start_source"] + q
    logic = ["ref_logic", "reset_logic", "start_logic"] + [f"{name}_logic" for name in q]
    reset_low, reset_high = RESET
    reset = bench.pwl([(0, vdd), (reset_low, vdd), (reset_low + bench.EDGE, 0), (reset_high, 0),
                       (reset_high + bench.EDGE, vdd)])
    request = bench.pwl([(0, 0), (start, 0), (start + bench.EDGE, vdd), (start_end, vdd), (start_end + bench.EDGE, 0)])
    return f"""
* SEQUENCER
* rst_n is high at the operating point and pulses low, because Icarus misses a reset that
* is already asserted when the co-simulation starts.
vreset reset_source 0 {reset}
vstart start_source 0 {request}
abridge_in [{" ".join(inputs)}]
+ [{" ".join(logic)}] logic_input
asequencer [{" ".join(logic)}] [~pd_logic] sequencer
abridge_pd [pd_logic] [pd_source] logic_output
.model logic_input adc_bridge in_low={0.3 * vdd:.6g} in_high={0.7 * vdd:.6g} rise_delay={BRIDGE_DELAY} fall_delay={BRIDGE_DELAY}
.model sequencer d_cosim simulation="ivlng" sim_args=["{program}"] delay={LOGIC_DELAY}
.model logic_output dac_bridge out_low=0 out_high={vdd:.6g} out_undef={vdd / 2:.6g} t_rise={bench.EDGE:.3g} t_fall={bench.EDGE:.3g}
"""


# REPORT

LINE = re.compile(r"^(?:done (?P<done>\d+(?:\.\d+)?)|count (?P<stage>\d+) (?P<count>\S+)|(?P<end>end))$")


def read_report(path):
    """The time of done in seconds and the sixteen counts that the wrapper wrote.

    Every stage must appear once with a whole number, and the file must end with its end
    line. A count read as x or z is no count.
    """
    if not os.path.isfile(path):
        raise MeasurementError(f"{path}: missing, so the sequencer never reported done")
    with open(path) as handle:
        lines = [line.strip() for line in handle if line.strip()]
    done, counts, ended = None, {}, False
    for number, line in enumerate(lines, 1):
        match = LINE.match(line)
        if not match or ended:
            raise MeasurementError(f"{path}:{number}: unexpected line {line!r}")
        if match["done"] is not None:
            if done is not None:
                raise MeasurementError(f"{path}:{number}: done twice")
            done = float(match["done"]) * 1e-9
        elif match["stage"] is not None:
            stage = int(match["stage"])
            if not match["count"].isdigit():
                raise MeasurementError(f"{path}:{number}: stage {stage} count {match['count']!r} is not a number")
            if stage >= STAGES or stage in counts:
                raise MeasurementError(f"{path}:{number}: stage {stage} out of range or repeated")
            counts[stage] = int(match["count"])
        else:
            ended = True
    if done is None or not ended or len(counts) != STAGES:
        raise MeasurementError(f"{path}: incomplete, {len(counts)} counts, done {'read' if done else 'missing'}")
    return done, [counts[stage] for stage in range(STAGES)]


def power_down_time(time, pd, vdd, after, done):
    """When pd at the pin crosses half the supply, rising, after the last capture edge.

    It must rise before done and stay at a logic 1 from done to the end of the record.
    """
    rise = measure.crossing(time, pd, vdd / 2, rising=True, after=after)
    if rise >= done:
        raise MeasurementError(f"pd rose at {rise:.4e} s, after done at {done:.4e} s")
    time = np.asarray(time)
    held = np.asarray(pd)[time >= done]
    if held.size == 0 or np.min(held) <= 0.7 * vdd:
        raise MeasurementError("pd is not held high from done to the end of the record")
    return rise


def expected_counts(offset_lsb, captures):
    """Counts of a run at one lead: q_i is 1 above (i + 2) LSB, in every capture.

    The lead must lie at least a quarter LSB from every threshold, so that the counts are exact.
    """
    thresholds = [stage + 2 for stage in range(STAGES)]
    if min(abs(offset_lsb - threshold) for threshold in thresholds) < 0.25:
        raise MeasurementError(f"{offset_lsb} LSB lies within a quarter LSB of a threshold")
    return [captures if offset_lsb > threshold else 0 for threshold in thresholds]


def count_errors(counts, expected):
    """Number of stages whose count differs from the expected one."""
    if len(counts) != STAGES or len(expected) != STAGES:
        raise MeasurementError(f"need {STAGES} counts and {STAGES} expected counts")
    return sum(1 for got, want in zip(counts, expected) if got != want)
