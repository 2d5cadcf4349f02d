"""Sampler jitter from .noise: ngspice has no periodic noise analysis and its devices are silent in a transient."""

import math
import os
import re
import subprocess

from gunjit import bench
from gunjit.measure import MeasurementError
from gunjit.ngspice import ERROR
from gunjit.results import printed_values

STAGES = 17                # S0 to S16 of each line lie on the path to the last latch
HELD_CURRENT = 1e-6        # least drain current of the held pair, in A

STAGE_FIGURES = ("threshold", "onoise_total", "stage_ps", "fast_threshold", "fast_onoise_total", "fast_stage_ps")
EDGE_FIGURES = ("tap_skew", "cut_slope", "ref_slope", "window", "swing", "drain")
LATCH_FIGURES = ("pair_current", "input_density", "cut_threshold", "cut_onoise", "cut_buffer_ps",
                 "ref_threshold", "ref_onoise", "ref_buffer_ps")

# A vector that a later line needs and that ngspice could not make only draws a warning.
MISSING = re.compile(r"not available or has zero length", re.IGNORECASE)

# The first point of a dc sweep starts with plain Newton steps, which noopiter does not
# skip, and at slow_cold they meet a singular matrix at the reference gate. That warning is
# accepted only where the next two notes are gmin stepping starting and completing. Notes
# go to stderr unbuffered, so printed figures may fall between them in the log.
SINGULAR = re.compile(r"singular matrix", re.IGNORECASE)
DIAGNOSTIC = re.compile(r"^(note|warning|error)\b", re.IGNORECASE)
RECOVERY = ["note: starting dynamic gmin stepping", "note: dynamic gmin stepping completed"]


def stage_noise(corner):
    """The rms jitter in ps that each part of the path to the last latch adds to an edge.

    Every figure is an estimate from .noise. stage_ps and fast_stage_ps are one stage of
    each line, latch_ps is one latch cell (both tap buffers and the comparator), and
    jitter_ps is the whole path. The decks' own figures come along by name.
    """
    lines = ("gj_bias", "gj_slow_line", "gj_fast_line")
    values = line_noise(corner)
    edges = run(corner, "noise_edges", lines + ("gj_latches",), EDGE_FIGURES)
    latch = run(corner, "noise_latch", ("gj_latches",), LATCH_FIGURES, circuit={"drain": edges["drain"]},
                control={name: edges[name] for name in ("cut_slope", "ref_slope", "window")})
    if not latch["pair_current"] > HELD_CURRENT:
        raise MeasurementError(f"the held input pair carries {latch['pair_current']:.3g} A, so the holds "
                               "did not reach the comparator")
    values.update(edges)
    values.update(latch)

    values["comparator_ps"] = comparator_jitter(latch["input_density"], edges["window"], edges["swing"]) * 1e12
    values["buffer_ps"] = math.sqrt((latch["cut_buffer_ps"] ** 2 + latch["ref_buffer_ps"] ** 2) / 2)
    values["latch_ps"] = latch_jitter(latch["cut_buffer_ps"], latch["ref_buffer_ps"], values["comparator_ps"])
    values["jitter_ps"] = path_jitter(values["stage_ps"], values["fast_stage_ps"], values["latch_ps"])
    return values


def line_noise(corner):
    """The rms jitter in ps of one stage of each line (stage_ps, fast_stage_ps), an estimate from .noise."""
    return run(corner, "noise_stage", ("gj_bias", "gj_slow_line", "gj_fast_line"), STAGE_FIGURES)


# ARITHMETIC

def comparator_jitter(density, window, swing):
    """Input-referred comparator noise as time, in s, from the pair's density in V^2/Hz.

    The pair integrates its noise over the window, whose noise bandwidth is 1/(2 window),
    while cut_b falls by `swing` within it. The rms noise voltage is divided by that mean
    slew, because a lead only counts while the gates are still moving.
    """
    for name, value in (("density", density), ("window", window), ("swing", swing)):
        if not (math.isfinite(value) and value > 0):
            raise MeasurementError(f"comparator {name} must be positive, got {value!r}")
    return math.sqrt(density / (2 * window)) / (swing / window)


def latch_jitter(cut_buffer, ref_buffer, comparator):
    """One latch cell's own share: both tap buffers and the comparator, uncorrelated."""
    return math.sqrt(cut_buffer ** 2 + ref_buffer ** 2 + comparator ** 2)


def path_jitter(slow_stage, fast_stage, latch):
    """S0 to S16 of both lines and the last latch cell, uncorrelated."""
    return math.sqrt(STAGES * (slow_stage ** 2 + fast_stage ** 2) + latch ** 2)


# DECKS

def run(corner, name, cells, figures, circuit=None, control=None):
    """Run benches/NAME.spice in the corner's folder and read its figures.

    `circuit` goes in as .param and `control` as .csparam, so that the control section sees it.
    """
    head = [f"gunjit {name.replace('_', ' ')}", f'.include "{corner.header}"', f'.include "{corner.netlist}"',
            bench.schematics(corner, *cells), f'.include "{bench.ROOT}/benches/fixture_reference.spice"']
    for card, parameters in ((".param", circuit), (".csparam", control)):
        if parameters:
            head.append(card + " " + " ".join(f"{key}={value:.9e}" for key, value in parameters.items()))
    with open(os.path.join(bench.ROOT, "benches", f"{name}.spice")) as handle:
        body = handle.read()
    with open(os.path.join(corner.folder, f"{name}.sp"), "w") as handle:
        handle.write("\n".join(head) + "\n" + body + ".end\n")

    log = os.path.join(corner.folder, f"{name}.log")
    with open(log, "w") as output:
        result = subprocess.run(["ngspice", "-b", f"{name}.sp"], cwd=corner.folder, stdout=output,
                                stderr=subprocess.STDOUT)
    with open(log) as handle:
        text = handle.read()
    if result.returncode != 0:
        raise MeasurementError(f"ngspice ended with {result.returncode}, see {log}")
    return read_figures(text, figures, log)


def read_figures(text, names, source="the log"):
    """The named figures of an ngspice log, each printed exactly once as a finite number.

    Any line that voids the run fails, so a failed measure never leaves an old value.
    """
    lines = [line.strip() for line in text.splitlines() if line.strip()]
    for index, line in enumerate(lines):
        if SINGULAR.search(line):
            notes = [later.lower() for later in lines[index + 1:] if DIAGNOSTIC.match(later)]
            if notes[:2] == RECOVERY:
                continue
        if ERROR.search(line) or MISSING.search(line):
            raise MeasurementError(f"{source}: {line}")
    return printed_values(text, names, source)
