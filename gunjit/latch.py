"""Latch time offsets from the comparators' early differential output, a transient or two a sample."""

import numpy as np

from gunjit import bench, measure

WARM_EDGE = 0.2e-9
PERIOD = 4e-9
LEADS = np.array([-10.0, -5.0, 0.0, 5.0, 10.0]) * 1e-12     # of c over r at the sources
SHIFT = 20e-12                                              # moves the row for a cell that did not flip
READOUTS = np.arange(20e-12, 400e-12, 10e-12)               # after each r pin crossing
LINEAR = 0.25                                               # of the supply, for out_p - out_m
SETTLED = 1.5e-9                                            # q is read this long after the r pin crossing
MAX_STEP = "200p"


def cells():
    return [f"xlatches.xcell{i}" for i in range(1, bench.TAPS + 1)]


def edge_times():
    """Source edges of r: the warm-up edge, then one for each lead."""
    return WARM_EDGE + PERIOD * np.arange(LEADS.size + 1)


def stop_time():
    return edge_times()[-1] + SETTLED + 0.5e-9


def offset_deck(corner, shifts):
    """Every latch cell driven by its own pair of stages and decided at its own row of rising leads.

    Each tap is driven by one stage and loaded by the next stage and its latch, with the stage
    fed from a 40 ps source behind 500 ohm. The stages run from a bias block of their own at
    code 4. A first edge is decided and thrown away, because the first decision after the
    operating point was wrong in some cells.
    """
    lines = ["gunjit latch offsets", f'.include "{corner.header}"', f'.include "{corner.netlist}"',
             f'.include "{bench.ROOT}/benches/fixture_reference.spice"',
             ".option method=gear reltol=1e-4",
             "xbias iref vssa vssa vdda vssa vbn_s vbp_s vbn_f vbp_f vdda vdda vdda vssa gj_bias"]
    for i, shift in enumerate(shifts, start=1):
        row = LEADS + shift
        cut_leads = [f"{lead:.4e}" for lead in [row[0], *row]]
        for side, leads in (("c", cut_leads), ("r", ["0"] * len(cut_leads))):
            source = bench.pwl(bench.clock_points(WARM_EDGE, PERIOD, leads))
            lines += [f"v{side}{i} {side}_source{i} 0 {source}",
                      f"r{side}{i} {side}_source{i} {side}_in{i} 500",
                      f"x{side}{i}_drive {side}_in{i} {side}{i} vbn_s vbp_s vssa vdda vssa vssa gj_slow_stage",
                      f"x{side}{i}_load {side}{i} {side}_end{i} vbn_s vbp_s vssa vdda vssa vssa gj_slow_stage"]
    taps = " ".join(f"c{i}" for i in range(1, 17)) + " " + " ".join(f"r{i}" for i in range(1, 17))
    q = " ".join(f"q{i}" for i in range(bench.TAPS))
    lines.append(f"xlatches {taps} vssa {q} vdda vssa gj_latches")
    lines += [f"xflop{i} q{i} vdda vssa flop_input" for i in range(bench.TAPS)]
    lines += [".save " + " ".join(saves()), ".end", ""]
    return "\n".join(lines)


def saves():
    pins = [f"v(c{i})" for i in range(1, 17)] + [f"v(r{i})" for i in range(1, 17)]
    inner = [f"v({cell}.{node})" for cell in cells() for node in ("out_p", "out_m")]
    return pins + inner + bench.q_saves()


def cell_edges(columns, index, vdd):
    """Pin lead, decision, early responses and decision time of one cell at each measured edge.

    A decision time runs from the r pin crossing until out_p and out_m lie half the supply apart.
    """
    time = columns["time"]
    half = vdd / 2
    difference = columns[f"v({cells()[index]}.out_p)"] - columns[f"v({cells()[index]}.out_m)"]
    leads, bits, responses, decisions = [], [], [], []
    for edge in edge_times()[1:]:
        after = edge - 0.4 * PERIOD
        ref = measure.crossing(time, columns[f"v(r{index + 1})"], half, after=after)
        cut = measure.crossing(time, columns[f"v(c{index + 1})"], half, after=after)
        leads.append(ref - cut)
        bits.append(measure.logic_level(np.interp(ref + SETTLED, time, columns[f"v(q{index})"]), vdd))
        responses.append(np.interp(ref + READOUTS, time, difference))
        decisions.append(measure.crossing(time, np.abs(difference), half, after=ref) - ref)
    return leads, bits, responses, decisions


def latch_offsets(corner, decision_times=False):
    """The lead of c over r, at the latch pins, at which each latch flips from 0 to 1, in seconds.

    A cell whose flip lies outside its row of leads is decided again with the row moved
    towards it. With decision_times, the slower decision of the two edges around each flip
    is returned as well.
    """
    shifts = np.zeros(bench.TAPS)
    offsets = np.full(bench.TAPS, np.nan)
    slowest = np.full(bench.TAPS, np.nan)
    for attempt in range(2):
        with bench.start(corner, f"latches{attempt}", offset_deck(corner, shifts)) as session:
            session.tran(bench.STEP, f"{stop_time():.4e} 0 {MAX_STEP}")
            columns = session.waveforms(f"latches{attempt}.txt", saves())
        outside = []
        for index in np.nonzero(np.isnan(offsets))[0]:
            leads, bits, responses, decisions = cell_edges(columns, index, corner.vdd)
            if attempt == 0 and (all(bit == 0 for bit in bits) or all(bit == 1 for bit in bits)):
                shifts[index] = SHIFT if bits[0] == 0 else -SHIFT
                outside.append(index)
                continue
            try:
                offsets[index] = measure.flip_lead(leads, bits, responses, LINEAR * corner.vdd)
            except measure.MeasurementError as error:
                raise measure.MeasurementError(f"latch {index}: {error}") from None
            low = measure.flip_index(bits)
            slowest[index] = max(decisions[low], decisions[low + 1])
        if not outside:
            break
    if decision_times:
        return offsets, slowest
    return offsets
