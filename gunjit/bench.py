"""The macro's bench fixture: sources, loads and the trim search shared by the command benches."""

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
# ngspice limits its step to the print step; 20 ps moved the 16-stage LSB by under 0.1 ps
# against 1 ps, at a seventh of the time.
STEP = "20p"


class Corner:
    """What signoff tells a command bench through its environment."""

    def __init__(self):
        missing = [name for name in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR", "SIGNOFF_VDD",
                                     "SIGNOFF_CORNER", "SIGNOFF_TEMP") if not os.environ.get(name)]
        if missing:
            raise SystemExit(f"not run by signoff: {', '.join(missing)} unset")
        self.header = os.environ["SIGNOFF_HEADER"]
        self.netlist = os.environ["SIGNOFF_NETLIST"]
        self.folder = os.environ["SIGNOFF_DIR"]
        self.vdd = float(os.environ["SIGNOFF_VDD"])
        self.name = os.environ["SIGNOFF_CORNER"]
        # the plain operating point of the whole macro fails below 0 C (slow_cold)
        self.settle = float(os.environ["SIGNOFF_TEMP"]) < 0


def pwl(points):
    """A PWL source body from (time, value) pairs, each an expression or number."""
    return "pwl(" + " ".join(f"{{{t}}} {{{v}}}" for t, v in points) + ")"


def levels_above(corner, names=("gj_core", "gj_tdc")):
    """Include lines for the levels above the listed cells, unless signoff's netlist has them.

    A drawn gj_core comes extracted in $SIGNOFF_NETLIST, and a second definition from its
    schematic would replace it.
    """
    with open(corner.netlist) as handle:
        defined = set(re.findall(r"^\s*\.subckt\s+(\S+)", handle.read(), re.IGNORECASE | re.MULTILINE))
    return "\n".join(f'.include "{ROOT}/circuits/{name}.spice"' for name in names if name not in defined)


def macro_deck(corner, title, cut_points, ref_points, pd_points, saves, parameters=None):
    """A deck around gj_tdc in the benches' common fixture, with the given edges and power-down."""
    params = {"code0": 0, "code1": 0, "code2": 1}
    params.update(parameters or {})
    return f"""gunjit {title}
.include "{corner.header}"
.include "{corner.netlist}"
{levels_above(corner)}
.include "{ROOT}/benches/fixture.spice"
.option method=gear reltol=1e-4
.param {" ".join(f"{k}={v}" for k, v in params.items())}

vcut cut_source 0 {pwl(cut_points)}
vref ref_source 0 {pwl(ref_points)}
vpd pd_source 0 {pwl(pd_points)}

{nodesets()}

.save {" ".join(saves)}
.end
"""


def nodesets():
    """Starting guesses for the operating point with the lines awake and both inputs low.

    Without them the operating point of the lines fails at slow_cold and in some mismatch
    samples, with gmin and source stepping alike.
    """
    guesses = ["v(xdut.vbn_s)=0.6", "v(xdut.vbn_f)=0.6", "v(xdut.vbp_s)={vdd-0.7}", "v(xdut.vbp_f)={vdd-0.7}"]
    for line, rail in (("xslow", "rail_s"), ("xfast", "rail_f")):
        prefix = f"xdut.xcore.{line}"
        guesses += [f"v(xdut.{rail})={{vdd}}", f"v({prefix}.vssl)=0", f"v({prefix}.s0)=0", f"v({prefix}.s17)=0"]
        guesses += [f"v({prefix}.xstage{stage}.mid)={{vdd}}" for stage in range(18)]
    taps = [f"v(xdut.xcore.{side}{i})=0" for side in "cr" for i in range(1, TAPS + 1)]
    return "\n".join(".nodeset " + " ".join(group) for group in _chunks(guesses + taps, 6))


def _chunks(items, size):
    return [items[i:i + size] for i in range(0, len(items), size)]


def start(corner, name, deck):
    """Write a deck into the run folder and open an ngspice session on it, logged beside it."""
    path = os.path.join(corner.folder, f"{name}.sp")
    with open(path, "w") as handle:
        handle.write(deck)
    return Session(path, os.path.join(corner.folder, f"{name}.log"), settle=corner.settle)


def set_code(session, code):
    session.alter(code0=code & 1, code1=(code >> 1) & 1, code2=(code >> 2) & 1)


def tap_names():
    cut = [f"v(xdut.xcore.c{i})" for i in range(1, TAPS + 1)]
    ref = [f"v(xdut.xcore.r{i})" for i in range(1, TAPS + 1)]
    return cut, ref


def tap_delays(session, corner, start, stop, label):
    """Delays from each pin to each tap on the rising edge, from one transient."""
    cut, ref = tap_names()
    session.tran(STEP, stop)
    columns = session.waveforms(f"taps_{label}.txt", ["v(cut)", "v(ref)"] + cut + ref)
    time = columns["time"]
    half = corner.vdd / 2
    cut_pin = measure.crossing(time, columns["v(cut)"], half, after=start)
    ref_pin = measure.crossing(time, columns["v(ref)"], half, after=start)
    delays = []
    for names, pin in ((cut, cut_pin), (ref, ref_pin)):
        line = []
        for name in names:
            try:
                line.append(measure.crossing(time, columns[name], half, after=pin) - pin)
            except measure.MeasurementError as error:
                raise measure.MeasurementError(f"{label}, {name}: {error}") from None
        delays.append(np.array(line))
    return delays[0], delays[1]


def single_edge(start):
    return [(0, 0), (start, 0), (start + EDGE, "vdd"), (1, "vdd")]


def clock_points(start, period, leads):
    """Rising edges one period apart, each ahead of the grid by its lead, with half-period pulses."""
    points = [(0, 0)]
    for cycle, lead in enumerate(leads):
        rise = f"{start + cycle * period:.6e}-{lead}"
        fall = f"{start + cycle * period + period / 2:.6e}-{lead}"
        points += [(rise, 0), (f"{rise}+{EDGE}", "vdd"), (fall, "vdd"), (f"{fall}+{EDGE}", 0)]
    return points


def read_codes(columns, vdd, edges, ref_delays, margin=0.1e-9):
    """The code of each edge, each latch read just before the next edge reaches it.

    A latch holds its output from its own decision until the next ref edge arrives, and the
    last taps decide late at slow corners, so a common sampling instant would be wrong.
    """
    names = [f"v(q{i})" for i in range(TAPS)]
    codes = []
    for cycle in range(len(edges) - 1):
        bits = []
        for name, delay in zip(names, ref_delays):
            when = edges[cycle + 1] + delay - margin
            bits.append(measure.logic_level(np.interp(when, columns["time"], columns[name]), vdd))
        codes.append(measure.code_of(bits))
    return codes


def q_saves():
    return [f"v(q{i})" for i in range(TAPS)]


def tap_saves():
    cut, ref = tap_names()
    return ["v(cut)", "v(ref)"] + cut + ref


def trim_search(session, corner, start, stop, every_code=False):
    """Tap delays and LSB by trim code; the code whose LSB lies nearest 10 ps is left applied.

    The first transient runs to `stop`, and the later ones end shortly after its last tap.
    """
    delays, lsb = {}, {}

    def evaluate(code):
        if code not in lsb:
            set_code(session, code)
            length = stop if not delays else start + 1.3 * max(max(d[0][-1], d[1][-1]) for d in delays.values()) + 0.3e-9
            delays[code] = tap_delays(session, corner, start, min(stop, length), f"code{code}")
            lsb[code] = measure.lsb_fit(measure.thresholds(*delays[code]))
        return lsb[code]

    if every_code:
        for code in range(8):
            evaluate(code)
    best = measure.search_code(evaluate, TARGET_LSB)
    set_code(session, best)
    return best, lsb, delays


def figure(name, value):
    print(f"{name} = {value:.6g}")
    sys.stdout.flush()
