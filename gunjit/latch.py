"""Latch time offsets from the comparators' early differential output, two transients a sample."""

import numpy as np

from gunjit import bench, measure

WARM_EDGE = 0.2e-9
PERIOD = 4e-9
LEADS = np.array([-2.0, -1.0, 0.0, 1.0, 2.0])               # steps of a row of leads of c over r
COARSE = 5e-12                                              # step of the first row
FINE = 1e-12                                                # step of the row around a found flip
SHIFT = 20e-12                                              # moves the row for a cell that did not flip
WARM_AWAY = 10e-12                                          # keeps the warm-up edge off the flip
PASSES = 4
READOUTS = np.arange(20e-12, 1000e-12, 10e-12)              # after each r pin crossing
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


def offset_deck(corner):
    """Every latch cell driven by its own pair of stages and decided at its own row of rising leads.

    Each tap is driven by one stage and loaded by the next stage and its latch, with the stage
    fed from a 40 ps source behind 500 ohm. The stages run from a bias block of their own at
    code 4. Unlike the macro's benches, the fixture starts from its operating point awake.
    Released from power-down, its bias was still moving the stage delays by 150 ps an edge
    100 ns later, which no row of leads can follow. The fixture has no local rails, and its
    operating point converges by gmin stepping. A first edge is decided and thrown away,
    because the first decision after the operating point was wrong in some cells. Cell i is decided at the source leads
    centre{i} + step{i} * LEADS, after a warm-up edge 10 ps below the first of them. A
    warm-up edge on the flip itself left the simulator stuck on "timestep too small" at
    slow_cold.
    """
    lines = ["gunjit latch offsets", f'.include "{corner.header}"', f'.include "{corner.netlist}"',
             bench.schematics(corner, "gj_bias", "gj_slow_line", "gj_latches"),
             f'.include "{bench.ROOT}/benches/fixture_reference.spice"',
             ".param " + " ".join(f"centre{i}=0 step{i}={COARSE:.1e}" for i in range(1, bench.TAPS + 1)),
             "xbias iref vssa vssa vdda vssa vbn_s vbp_s vbn_f vbp_f vdda vdda vdda vssa gj_bias"]
    for i in range(1, bench.TAPS + 1):
        warm = f"(centre{i}+step{i}*({LEADS[0]:g})-{WARM_AWAY:.1e})"
        cut_leads = [warm] + [f"(centre{i}+step{i}*({lead:g}))" for lead in LEADS]
        for side, leads in (("c", cut_leads), ("r", ["0"] * len(cut_leads))):
            source = bench.pwl(bench.clock_points(WARM_EDGE + PERIOD * np.arange(len(leads)), leads,
                                                  period=PERIOD))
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


def latch_offsets(corner, decision_times=False, refine=True):
    """The lead of c over r, at the latch pins, at which each latch flips from 0 to 1, in seconds.

    Every cell is first decided at leads 5 ps apart. A cell that flips within its row is
    decided again at leads 1 ps apart around the flip found, where out_p - out_m stays
    small until the pair locks, and the second figure is kept. Without refine, the first
    figure is kept. A cell that does not flip within its row is decided again with the row
    moved towards its flip. With decision_times, the slower decision of the two edges
    around each flip is returned as well.
    """
    centres = np.zeros(bench.TAPS)
    steps = np.full(bench.TAPS, COARSE)
    offsets = np.full(bench.TAPS, np.nan)
    slowest = np.full(bench.TAPS, np.nan)
    with bench.start(corner, "latches", offset_deck(corner)) as session:
        for attempt in range(PASSES):
            pending = np.nonzero(np.isnan(offsets))[0]
            if pending.size == 0:
                break
            parameters = {}
            for index in range(bench.TAPS):
                parameters[f"centre{index + 1}"] = f"{centres[index]:.6e}"
                parameters[f"step{index + 1}"] = f"{steps[index]:.3e}"
            session.alter(**parameters)
            session.tran(bench.PRINT_STEP, f"{stop_time():.4e}", MAX_STEP)
            columns = session.waveforms(f"latches{attempt}.txt", saves())
            for index in pending:
                leads, bits, responses, decisions = cell_edges(columns, index, corner.vdd)
                if all(bit == bits[0] for bit in bits):
                    if steps[index] == FINE:
                        raise measure.MeasurementError(f"latch {index}: no flip within 2 ps of the one found "
                                                       f"at {centres[index] * 1e12:.2f} ps (decisions {bits})")
                    centres[index] += SHIFT if bits[0] == 0 else -SHIFT
                    continue
                try:
                    flip = measure.flip_lead(leads, bits, responses, LINEAR * corner.vdd)
                except measure.MeasurementError as error:
                    raise measure.MeasurementError(f"latch {index}: {error}") from None
                if steps[index] == COARSE and refine:
                    # the row is set at the sources, so the skew of this edge's stages is taken off
                    middle = LEADS.size // 2
                    skew = leads[middle] - (centres[index] + COARSE * LEADS[middle])
                    centres[index] = flip - skew
                    steps[index] = FINE
                    continue
                offsets[index] = flip
                low = measure.flip_index(bits)
                slowest[index] = max(decisions[low], decisions[low + 1])
    if np.any(np.isnan(offsets)):
        missing = np.nonzero(np.isnan(offsets))[0].tolist()
        raise measure.MeasurementError(f"latches {missing} did not flip within {PASSES} transients")
    if decision_times:
        return offsets, slowest
    return offsets
