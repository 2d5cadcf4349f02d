"""The macro's bench fixture: sources, loads, the clocked LSB measurement and the trim search."""

import os
import re
import sys

import numpy as np

from gunjit import measure
from gunjit.ngspice import Session

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
TAPS = 16
TARGET_LSB = 10e-12
EDGE = 50e-12          # linear ramp, 40 ps from 10 % to 90 %

# TIMING
# Every transient starts from the operating point in power-down, where every node is
# clamped, and releases pd at RELEASE. The clocks start once the bias has settled, and
# every LSB comes from the third rising edge of a burst, so the local rails run in
# steady state. A trim search runs its codes in bursts of one transient, and changes the
# trim pins while it is paused before each burst.
RELEASE = 1e-9
TRIM_SET = 0.5e-9      # the trim pins move before the release
SETTLE = 200e-9        # release to the first edge
PERIOD = 10e-9         # 100 MHz reference clock
MEASURED_EDGE = 2      # edges 0 and 1 of a burst warm the rails up
QUIET = 60e-9          # trim change to the next burst, for the bias to settle
LINE_SPAN = 4.5e-9     # the longest pin to tap 16 delay, slow_cold included
BURSTS = 5             # the most codes a trim search measures
POWER_DOWN = 50e-9     # pd held between a trim search and a restart at its best code
FIRST_CODE = 3         # best at typ, one step from the best at both extremes
FIRST_EDGE = RELEASE + SETTLE
SETUP = 0.1e-9         # q must be a logic level this long before the capturing edge
HOLD = 0.1e-9          # and keep it this long after
READ_AFTER = 0.3e-9    # past the capturing edge at the source, when q has been read

# SIMULATOR STEP
# The step follows the local truncation error during edges. Between them it may grow to
# TMAX. Every edge is a PWL corner, where ngspice always places a time point. With 1 ns
# the trapezoidal rule stalled on "timestep too small" some 20 ns after the release, when
# the lines' inner nodes charge together (the base-leg fault, fs at 1.2 V, and a looser
# trtol or reltol at typ); 0.3 ns passed in all of them and costs about 40 % more on the
# quiet settling, little on the edges.
PRINT_STEP = "20p"
TMAX = "0.3n"


class Corner:
    """What signoff tells a command bench through its environment."""

    def __init__(self):
        missing = [name for name in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR", "SIGNOFF_VDD",
                                     "SIGNOFF_CORNER") if not os.environ.get(name)]
        if missing:
            raise SystemExit(f"not run by signoff: {', '.join(missing)} unset")
        self.header = os.environ["SIGNOFF_HEADER"]
        self.netlist = os.environ["SIGNOFF_NETLIST"]
        self.folder = os.environ["SIGNOFF_DIR"]
        self.vdd = float(os.environ["SIGNOFF_VDD"])
        self.name = os.environ["SIGNOFF_CORNER"]


# SOURCES

def pwl(points):
    """A PWL source body from (time, value) pairs, each an expression or number."""
    return "pwl(" + " ".join(f"{{{t}}} {{{v}}}" for t, v in points) + ")"


def edge_time(cycle, first=FIRST_EDGE):
    return first + cycle * PERIOD


def pause_time(burst, measured=MEASURED_EDGE):
    """When the trim is changed for a burst: once the measured edge of the one before has
    passed the last tap. The last falling edge then runs down the lines while the bias
    settles."""
    return burst_edge(burst, measured) - QUIET


def burst_edge(burst, measured=MEASURED_EDGE):
    """First rising edge of a burst whose edge number `measured` is the one measured."""
    return FIRST_EDGE + burst * (measured * PERIOD + LINE_SPAN + QUIET)


def burst_edges(measured=MEASURED_EDGE):
    return [burst_edge(burst, measured) + cycle * PERIOD for burst in range(BURSTS) for cycle in range(measured + 1)]


def clock_points(edges, leads, high="0.5", period=PERIOD):
    """Rising edges at the given times, each ahead by its lead, high for `high` of a period.

    Leads may be parameter names, so one deck serves every offset. `high` is one fraction
    for every cycle or a list of one for each.
    """
    highs = high if isinstance(high, (list, tuple)) else [high] * len(edges)
    points = [(0, 0)]
    for edge, lead, high in zip(edges, leads, highs):
        rise = f"{edge:.6e}-{lead}"
        fall = f"{rise}+{high}*{period:.6e}"
        points += [(rise, 0), (f"{rise}+{EDGE}", "vdd"), (fall, "vdd"), (f"{fall}+{EDGE}", 0)]
    return points


def clock_vector(edges, leads, vdd, high=0.5):
    """The numbers of a clock's PWL, as `alter` takes them: rising edges at `edges`, each
    ahead by its lead in seconds, high for `high` of a period (one fraction, or one a cycle)."""
    highs = high if isinstance(high, (list, tuple)) else [high] * len(edges)
    if len(highs) != len(edges):
        raise measure.MeasurementError(f"{len(highs)} high fractions for {len(edges)} edges")
    points = [(0.0, 0.0)]
    for edge, lead, fraction in zip(edges, leads, highs):
        rise = edge - lead
        fall = rise + fraction * PERIOD
        points += [(rise, 0.0), (rise + EDGE, vdd), (fall, vdd), (fall + EDGE, 0.0)]
    return points


def release_points(release=RELEASE):
    """pd high at the operating point, low from `release` on."""
    return [(0, "vdd"), (release, "vdd"), (f"{release}+{EDGE}", 0)]


# DECKS

def schematics(corner, *names):
    """Include lines for the circuit files of the named blocks that signoff's netlist lacks.

    A drawn gj_core comes extracted and flat in $SIGNOFF_NETLIST, and a second definition
    from its schematic would replace it. The fixtures of the block benches still take the
    lines and latches from their schematics.
    """
    with open(corner.netlist) as handle:
        defined = set(re.findall(r"^\s*\.subckt\s+(\S+)", handle.read(), re.IGNORECASE | re.MULTILINE))
    return "\n".join(f'.include "{ROOT}/circuits/{name}.spice"' for name in names if name not in defined)


def macro_deck(corner, title, saves, edges=None, cut_high="0.5", ref_high="0.5", parameters=None, release=RELEASE,
               logic=None):
    """A deck around gj_tdc in the benches' common fixture.

    The clocks rise at `edges` (the trim-search bursts by default), and cut leads ref by
    the parameter lead<n> at edge n. Each pin has its own high fraction, one for every
    cycle or a list of one a cycle. `logic` holds deck lines that drive pd_source in
    place of the release source.
    """
    return _deck(corner, title, saves, f'{schematics(corner, "gj_bias", "gj_core", "gj_tdc")}\n'
                 f'.include "{ROOT}/benches/fixture.spice"',
                 edges, cut_high, ref_high, parameters, release, logic)


def lines_deck(corner, title, saves, edges=None):
    """The input gates, the bias and both lines, each tap loaded by a latch cell's input.

    The loads are the lines' own dummy tap buffers, the ones that S0 and S17 carry, and the
    wire loads are those extracted from the drawn core. The latches' comparators and SR
    latches are left out, which halves the cost of a transient.
    """
    taps = " ".join(f"c{i}" for i in range(1, TAPS + 1)), " ".join(f"r{i}" for i in range(1, TAPS + 1))
    body = [schematics(corner, "gj_bias", "gj_slow_line", "gj_fast_line", "gj_tdc"),
            f'.include "{ROOT}/benches/fixture_reference.spice"',
            f'.include "{ROOT}/benches/fixture_sources.spice"',
            "xinputs cut ref pd in_s in_f vdda vssa gj_inputs",
            "xbias iref trim0 trim1 trim2 pd vbn_s vbp_s vbn_f vbp_f rail_s rail_f vdda vssa gj_bias",
            f"xslow in_s {taps[0]} vbn_s vbp_s pd rail_s vdda vssa gj_slow_line",
            f"xfast in_f {taps[1]} vbn_f vbp_f pd rail_f vdda vssa gj_fast_line"]
    for i in range(1, TAPS + 1):
        body += [f"xload_c{i} c{i} vdda vssa vssa gj_slow_dummy_buffer", f"cw_c{i} c{i} vssa 13.7f",
                 f"xload_r{i} r{i} vdda vssa vssa gj_fast_dummy_buffer", f"cw_r{i} r{i} vssa 13.7f"]
    body += [f"cw_{net} {net} vssa {load}" for net, load in
             (("vbn_s", "138f"), ("vbp_s", "116f"), ("vbn_f", "138f"), ("vbp_f", "116f"))]
    return _deck(corner, title, saves, "\n".join(body), edges, "0.5", "0.5", None, RELEASE)


def _deck(corner, title, saves, body, edges, cut_high, ref_high, parameters, release, logic=None):
    edges = burst_edges() if edges is None else edges
    params = {"code0": 0, "code1": 0, "code2": 1}
    params.update({f"lead{n}": 0 for n in range(len(edges))})
    params.update(parameters or {})
    leads = [f"lead{n}" for n in range(len(edges))]
    pd = logic if logic else f"vpd pd_source 0 {pwl(release_points(release))}"
    return f"""gunjit {title}
.include "{corner.header}"
.include "{corner.netlist}"
{body}
.param {" ".join(f"{k}={v}" for k, v in params.items())}

vcut cut_source 0 {pwl(clock_points(edges, leads, cut_high))}
vref ref_source 0 {pwl(clock_points(edges, ["0"] * len(edges), ref_high))}
{pd}

.save {" ".join(saves)}
.end
"""


def start(corner, name, deck):
    """Write a deck into the run folder and open an ngspice session on it, logged beside it."""
    path = os.path.join(corner.folder, f"{name}.sp")
    with open(path, "w") as handle:
        handle.write(deck)
    return Session(path, os.path.join(corner.folder, f"{name}.log"))


def tran(session, stop):
    session.tran(PRINT_STEP, f"{stop:.6e}", TMAX)


def code_parameters(code):
    return {"code0": code & 1, "code1": (code >> 1) & 1, "code2": (code >> 2) & 1}


def set_code(session, corner, code):
    """Drive the trim pins of a paused run to `code`."""
    for pin, level in code_parameters(code).items():
        session.command(f"alter vtrim{pin[-1]} dc = {level * corner.vdd}")


# NAMES

def tap_names(prefix="xdut.xcore."):
    cut = [f"v({prefix}c{i})" for i in range(1, TAPS + 1)]
    ref = [f"v({prefix}r{i})" for i in range(1, TAPS + 1)]
    return cut, ref


def q_saves():
    return [f"v(q{i})" for i in range(TAPS)]


def tap_saves(prefix="xdut.xcore."):
    cut, ref = tap_names(prefix)
    return ["v(cut)", "v(ref)"] + cut + ref


# MEASUREMENTS

def tap_delays(columns, corner, edge, prefix="xdut.xcore."):
    """Delays from each pin to each tap on the rising edge at `edge`."""
    cut, ref = tap_names(prefix)
    time = columns["time"]
    half = corner.vdd / 2
    delays = []
    for names, pin_name in ((cut, "v(cut)"), (ref, "v(ref)")):
        pin = measure.crossing(time, columns[pin_name], half, after=edge - PERIOD / 4)
        line = []
        for name in names:
            try:
                line.append(measure.crossing(time, columns[name], half, after=pin) - pin)
            except measure.MeasurementError as error:
                raise measure.MeasurementError(f"edge at {edge:.3e} s, {name}: {error}") from None
        delays.append(np.array(line))
    return delays[0], delays[1]


def read_bits(columns, corner, edge, period=PERIOD):
    """The sixteen q of the cycle begun at `edge`, read across the next rising ref edge at the pin.

    The sequencer captures q on the rising clock edge that follows the cycle's own, so
    the deck must carry that edge. A latch that has not decided by then counts with its
    old value, as it would in the product. An output between the logic levels, or one
    that changes within SETUP before to HOLD after the edge, reads None, since the
    flip-flop may take it either way.
    """
    time = columns["time"]
    half = corner.vdd / 2
    rise = measure.crossing(time, columns["v(ref)"], half, after=edge - period / 4)
    capture = measure.crossing(time, columns["v(ref)"], half, after=rise + period / 2)
    if time[-1] < capture + HOLD:
        raise measure.MeasurementError(f"the run ends before the capture at {capture:.3e} s")
    bits = []
    for name in q_saves():
        before, after = (measure.logic_level_or_none(np.interp(instant, time, columns[name]), corner.vdd)
                         for instant in (capture - SETUP, capture + HOLD))
        bits.append(before if before == after else None)
    return bits


def read_codes(columns, corner, edges, periods=None):
    """The code of each cycle, a (lowest, highest) pair where an output was undecided at its capture.

    `periods` gives each cycle's own period where the clock changes speed.
    """
    periods = [PERIOD] * len(edges) if periods is None else list(periods)
    if len(periods) != len(edges):
        raise measure.MeasurementError(f"{len(periods)} periods for {len(edges)} cycles")
    codes = []
    for edge, period in zip(edges, periods):
        low, high = measure.code_range(read_bits(columns, corner, edge, period))
        codes.append(low if low == high else (low, high))
    return codes


def code_text(code):
    """A code for a table: the number, or lowest-highest where outputs were undecided."""
    return f"{code[0]}-{code[1]}" if isinstance(code, tuple) else str(code)


def trim_search(session, corner, prefix="xdut.xcore.", measured=MEASURED_EDGE, visited=None, stop=None):
    """LSB and tap delays by trim code, one burst a code; the best code is the one nearest 10 ps.

    The deck must be built at code 4 and carry bursts of `measured` warm-up edges and the
    measured one. The search starts at FIRST_CODE, set in power-down as start_at_code does,
    so that a trim centred between codes 2 and 3 is found in two bursts. The run is left
    paused after the last burst, with the trim pins at the last code in `visited`.
    """
    delays, lsb = {}, {}
    order = [] if visited is None else visited

    def evaluate(code):
        if code in lsb:
            return lsb[code]
        burst = len(order)
        if burst >= BURSTS:
            raise measure.MeasurementError(f"the trim search needs more than {BURSTS} bursts")
        if burst == 0:
            end = burst_edge(BURSTS, measured) if stop is None else stop
            start_at_code(session, corner, code, end, pause_time(1, measured))
        else:
            set_code(session, corner, code)
            session.resume_paused(pause_time(burst + 1, measured))
        order.append(code)
        columns = session.waveforms(f"taps_code{code}.txt", tap_saves(prefix))
        edge = burst_edge(burst, measured) + measured * PERIOD
        delays[code] = tap_delays(columns, corner, edge, prefix)
        lsb[code] = measure.lsb_fit(measure.thresholds(*delays[code]))
        return lsb[code]

    best = measure.search_code(evaluate, TARGET_LSB, start=FIRST_CODE)
    return best, lsb, delays


def start_at_code(session, corner, code, stop, pause):
    """Start a transient of a deck built at code 4 and pause it at `pause`, having set `code`.

    The operating point is taken at code 4, and the trim pins move to `code` at TRIM_SET,
    while the macro is still powered down, as firmware writes the trim before it releases
    pd. At slow_cold the operating point at code 2 found no solution by gmin or source
    stepping.
    """
    session.start_paused(PRINT_STEP, f"{stop:.6e}", TMAX, TRIM_SET)
    set_code(session, corner, code)
    session.resume_paused(pause)


def searched_edges(visited, measured=MEASURED_EDGE):
    """The rising edges of the bursts that a trim search has run, in order."""
    return burst_edges(measured)[:len(visited) * (measured + 1)]


def restart_at_code(session, corner, visited, best, measured=MEASURED_EDGE):
    """Power a paused trim search down, set `best` and release pd again, as firmware does
    before it measures. Returns the first rising edge after the settling and the warm-up
    edges it needs.

    After the search's quiet of QUIET the bias is still moving. With the clock run on at a
    new code the LSB rose by 2.3 % over the next 100 ns at typ and by 4 % at slow_cold.
    """
    if not visited:
        raise measure.MeasurementError("the trim search visited no code")
    down = searched_edges(visited, measured)[-1] + PERIOD
    release = down + POWER_DOWN
    session.alter_pwl("vpd", [(0.0, corner.vdd), (RELEASE, corner.vdd), (RELEASE + EDGE, 0.0), (down, 0.0),
                              (down + EDGE, corner.vdd), (release, corner.vdd), (release + EDGE, 0.0)])
    session.resume_paused(down + TRIM_SET)
    set_code(session, corner, best)
    return release + SETTLE, MEASURED_EDGE


def set_clocks(session, corner, visited, edges, leads, cut_high, ref_high, measured=MEASURED_EDGE):
    """Replace both clocks of a paused trim search by its bursts followed by `edges`.

    cut leads ref by `leads` (seconds), and each pin is high for its own fraction of each
    new cycle. The bursts keep their zero leads and half periods.
    """
    history = searched_edges(visited, measured)
    zeros, halves = [0.0] * len(history), [0.5] * len(history)
    session.alter_pwl("vref", clock_vector(history + list(edges), zeros + [0.0] * len(edges), corner.vdd,
                                           halves + list(ref_high)))
    session.alter_pwl("vcut", clock_vector(history + list(edges), zeros + list(leads), corner.vdd,
                                           halves + list(cut_high)))


def trimmed(corner, measured=MEASURED_EDGE):
    """Best code and its LSB from a trim search on the macro in a session of its own, each
    code's LSB taken on edge `measured` of its burst."""
    deck = macro_deck(corner, "trim", tap_saves(), edges=burst_edges(measured))
    with start(corner, "trim", deck) as session:
        best, lsb_by_code, _ = trim_search(session, corner, measured=measured)
    return best, lsb_by_code[best]


def figure(name, value):
    print(f"{name} = {value:.6g}")
    sys.stdout.flush()
