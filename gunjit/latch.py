"""Latch time offsets from the comparators' early differential output, and the flip after a 0 and after a 1."""

import os

import numpy as np

from gunjit import bench, measure

WARM_EDGE = 0.2e-9
PERIOD = 4e-9
LEADS = np.array([-2.0, -1.0, 0.0, 1.0, 2.0])               # steps of a row of leads of c over r
COARSE = 5e-12                                              # step of the first row
FINE = 1e-12                                                # step of the row around a found flip
WARM_AWAY = 10e-12                                          # keeps the warm-up edge off the flip
PASSES = 5
READOUTS = np.arange(20e-12, 1000e-12, 10e-12)              # after each r pin crossing
LINEAR = 0.25                                               # of the supply, for out_p - out_m
SETTLED = 1.5e-9                                            # q is read this long after the r pin crossing
MAX_STEP = "200p"
TAP_HIGH = 1.5e-9                                           # the input gates' pulse at typ
TAP_WIRE = "13.7f"                                          # each drawn tap wire


def cells():
    return [f"xlatches.xcell{i}" for i in range(1, bench.TAPS + 1)]


def edge_times():
    """Source edges of r: the warm-up edge, then one for each lead."""
    return WARM_EDGE + PERIOD * np.arange(LEADS.size + 1)


def stop_time():
    return edge_times()[-1] + SETTLED + 0.5e-9


def offset_deck(corner):
    """Every latch cell driven by its own pair of stages and decided at its own row of rising leads.

    Each tap is driven by one slow stage and loaded by the next stage and its latch, with the
    stage fed from a 40 ps source behind 500 ohm, and both pulses are high for half the
    period. The stages run from a bias block of their own at code 4. Unlike the macro's
    benches, the fixture starts from its operating point awake. Released from power-down,
    its bias was still moving the stage delays by 150 ps an edge 100 ns later, which no row
    of leads can follow. The fixture has no local rails, and its operating point converges
    by gmin stepping. A first edge is decided and thrown away, because the first decision
    after the operating point was wrong in some cells. Cell i is decided at the source leads
    centre{i} + step{i} * LEADS, after a warm-up edge 10 ps below the first of them. A
    warm-up edge on the flip itself left the simulator stuck on "timestep too small" at
    slow_cold.

    The r tap from a fast stage with the drawn tap wire on both taps read the macro's first
    and last code transitions worse than this fixture (the model bench's rms error rose from
    0.26 to 3.74 % at typ, and its last transition lay more than 8 ps from the prediction at
    slow_cold), so the fixture keeps the slow stage on both taps.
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

    # OPERATING POINT
    # In reset each comparator's tail and inner nodes hang between off devices, and every SR
    # latch may hold either bit. Without a starting guess there, gmin and source stepping both
    # failed in one mismatch sample at typ once the cross-coupled pair was widened.
    lines.append(".nodeset " + " ".join(f"v({cell}.{node})={corner.vdd:g}" for cell in cells()
                                        for node in ("tail", "node_p", "node_m", "hold_b")))
    lines.append(".nodeset " + " ".join(f"v({cell}.hold)=0" for cell in cells()))
    lines += [".save " + " ".join(saves()), ".end", ""]
    return "\n".join(lines)


def saves():
    pins = [f"v(c{i})" for i in range(1, 17)] + [f"v(r{i})" for i in range(1, 17)]
    inner = [f"v({cell}.{node})" for cell in cells() for node in ("out_p", "out_m")]
    return pins + inner + bench.q_saves()


def cell_edges(columns, index, vdd):
    """Pin lead, decision, early responses and decision time of one cell at each measured edge.

    A decision time runs from the r pin crossing until out_p and out_m lie half the supply apart,
    and is infinite for an edge that never gets there.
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
        try:
            decisions.append(measure.crossing(time, np.abs(difference), half, after=ref) - ref)
        except measure.MeasurementError:
            decisions.append(np.inf)                        # balanced on its flip until the reset
    return leads, bits, responses, decisions


def latch_offsets(corner, decision_times=False, refine=True):
    """The lead of c over r, at the latch pins, at which each latch flips from 0 to 1, in seconds.

    Every cell is first decided at leads COARSE apart, and its flip is read from the early
    responses of the two edges around it. With refine, or where that reading fails, the
    cell is decided again at leads FINE apart around the flip found, and the second figure
    is kept. A cell that does not flip within its row is moved by the span of a row and
    tried again, and one whose flip lies between two rows gets a row across the gap. With decision_times, the slower decision of the two edges around each flip
    is returned as well. A cell without a flip after PASSES transients fails by its name,
    corner and sample.
    """
    centres = np.zeros(bench.TAPS)
    steps = np.full(bench.TAPS, COARSE)
    offsets = np.full(bench.TAPS, np.nan)
    slowest = np.full(bench.TAPS, np.nan)
    zeros = np.full(bench.TAPS, -np.inf)                    # highest pin lead that decided 0
    ones = np.full(bench.TAPS, np.inf)                      # lowest pin lead that decided 1
    reasons = {}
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
                # the row is set at the sources, so the skew of this edge's stages is taken off
                middle = LEADS.size // 2
                skew = leads[middle] - (centres[index] + steps[index] * LEADS[middle])
                for lead, bit in zip(leads, bits):
                    if bit == 0:
                        zeros[index] = max(zeros[index], lead)
                    else:
                        ones[index] = min(ones[index], lead)
                if all(bit == bits[0] for bit in bits):
                    reasons[index] = f"decisions {bits} along the row"
                    if np.isfinite(zeros[index]) and np.isfinite(ones[index]):
                        # the flip lies between two rows, so the next row spans the gap
                        centres[index] = (zeros[index] + ones[index]) / 2 - skew
                        steps[index] = max(FINE, (ones[index] - zeros[index]) / (LEADS[-1] - LEADS[0] + 2))
                    else:
                        span = (LEADS[-1] - LEADS[0]) * steps[index]
                        centres[index] += span if bits[0] == 0 else -span
                    continue
                try:
                    low = measure.flip_index(bits)
                except measure.MeasurementError as error:
                    reasons[index] = str(error)
                    steps[index] = FINE
                    continue
                try:
                    flip = measure.flip_lead(leads, bits, responses, LINEAR * corner.vdd)
                except measure.MeasurementError as error:
                    reasons[index] = str(error)
                    centres[index] = (leads[low] + leads[low + 1]) / 2 - skew
                    steps[index] = FINE if steps[index] == COARSE else steps[index] / 2
                    continue
                if steps[index] == COARSE and refine:
                    centres[index] = flip - skew
                    steps[index] = FINE
                    continue
                offsets[index] = flip
                slowest[index] = max(decisions[low], decisions[low + 1])
    if np.any(np.isnan(offsets)):
        missing = np.nonzero(np.isnan(offsets))[0]
        sample = os.environ.get("SIGNOFF_SEED") or "nominal"
        details = "; ".join(f"latch {index}: {reasons.get(index, 'not decided')}" for index in missing)
        raise measure.MeasurementError(f"{corner.name}, sample {sample}: no flip found within {PASSES} "
                                       f"transients ({details})")
    if decision_times:
        return offsets, slowest
    return offsets


# DECISION MEMORY

MEMORY_PERIOD = 10e-9                                       # 100 MHz, as in the product; quiet time costs little
FAR = 150e-12                                               # a lead that decides without doubt
MEMORY_SEQUENCE = ("-far", "far", "lead_one", "-far", "lead_zero")
BRACKET = (-120e-12, 80e-12)                                # source leads that hold every corner's flip
MEMORY_STEPS = 13                                           # to 0.024 ps
MEMORY_SAVES = ("v(c16)", "v(r16)", "v(q15)")


def memory_deck(corner):
    """Cell 16 decided after a 1 at lead_one and after a 0 at lead_zero, the other cells idle.

    The cut tap comes from slow stages and the ref tap from fast stages, each with the drawn
    tap wire, and both pulses are high for the input gates' fixed time. The first edge is
    thrown away.
    """
    edges = MEMORY_PERIOD * np.arange(len(MEMORY_SEQUENCE)) + WARM_EDGE
    leads = [lead.replace("far", f"{FAR:.1e}") for lead in MEMORY_SEQUENCE]
    high = f"{TAP_HIGH / MEMORY_PERIOD:.4f}"
    idle = " ".join(["vssa"] * (bench.TAPS - 1))
    lines = ["gunjit latch memory", f'.include "{corner.header}"', f'.include "{corner.netlist}"',
             bench.schematics(corner, "gj_bias", "gj_slow_line", "gj_fast_line", "gj_latches"),
             f'.include "{bench.ROOT}/benches/fixture_reference.spice"',
             ".param lead_one=0 lead_zero=0",
             "xbias iref vssa vssa vdda vssa vbn_s vbp_s vbn_f vbp_f vdda vdda vdda vssa gj_bias"]
    for side, line, lead_list in (("c", "slow", leads), ("r", "fast", ["0"] * len(leads))):
        bias = "vbn_s vbp_s" if line == "slow" else "vbn_f vbp_f"
        source = bench.pwl(bench.clock_points(edges, lead_list, high=high, period=MEMORY_PERIOD))
        lines += [f"v{side} {side}_source 0 {source}",
                  f"r{side} {side}_source {side}_in 500",
                  f"x{side}_drive {side}_in {side}_mid {bias} vssa vdda vssa vssa gj_{line}_stage",
                  f"x{side}_stage {side}_mid {side}16 {bias} vssa vdda vssa vssa gj_{line}_stage",
                  f"x{side}_next {side}16 {side}_end {bias} vssa vdda vssa vssa gj_{line}_stage",
                  f"cw_{side}16 {side}16 vssa {TAP_WIRE}"]
    q = " ".join(f"q{i}" for i in range(bench.TAPS))
    lines.append(f"xlatches {idle} c16 {idle} r16 vssa {q} vdda vssa gj_latches")
    lines += [f"xflop{i} q{i} vdda vssa flop_input" for i in range(bench.TAPS)]
    lines += [".save " + " ".join(MEMORY_SAVES), ".end", ""]
    return "\n".join(lines)


def memory_edges(columns, vdd):
    """Pin lead, decision and q settling time of each edge of the memory sequence.

    q is read just before the next edge, and it settles when it last crosses half the supply.
    """
    missing = [name for name in ("time",) + MEMORY_SAVES if name not in columns]
    if missing:
        raise measure.MeasurementError(f"memory run: no {', '.join(missing)}")
    time = columns["time"]
    half = vdd / 2
    edges = MEMORY_PERIOD * np.arange(len(MEMORY_SEQUENCE)) + WARM_EDGE
    rows = []
    for index, edge in enumerate(edges):
        after = edge - 0.4 * TAP_HIGH
        ref = measure.crossing(time, columns["v(r16)"], half, after=after)
        cut = measure.crossing(time, columns["v(c16)"], half, after=after)
        end = edge + MEMORY_PERIOD - 0.5e-9
        bit = measure.logic_level(np.interp(end, time, columns["v(q15)"]), vdd)
        window = (time > ref) & (time < end)
        levels = columns["v(q15)"][window] > half
        changes = np.nonzero(levels[1:] != levels[:-1])[0]
        settle = time[window][changes[-1] + 1] - ref if changes.size else 0.0
        rows.append((ref - cut, bit, settle))
    return rows


def memory_flips(corner, steps=MEMORY_STEPS, bracket=BRACKET):
    """The flip of cell 16 after a 1 and after a 0, found together by bisection of the source leads.

    Returns both flips at the pins and as source leads, the bisection's resolution, and the
    slowest q settling time of the last three edges of each order. The first transient checks that the bracket's
    low end decides 0 after a 1 and its high end decides 1 after a 0.
    """
    orders = {"lead_one": 2, "lead_zero": 4}
    low = {name: bracket[0] for name in orders}
    high = {name: bracket[1] for name in orders}
    pins = {name: {} for name in orders}
    settle = 0.0
    with bench.start(corner, "memory", memory_deck(corner)) as session:
        for step in range(steps + 1):
            if step == 0:
                trial = {"lead_one": bracket[0], "lead_zero": bracket[1]}
            else:
                trial = {name: (low[name] + high[name]) / 2 for name in orders}
            session.alter(**{name: f"{value:.9e}" for name, value in trial.items()})
            session.tran(bench.PRINT_STEP, f"{WARM_EDGE + MEMORY_PERIOD * len(MEMORY_SEQUENCE):.4e}", MAX_STEP)
            rows = memory_edges(session.waveforms("memory.txt", list(MEMORY_SAVES)), corner.vdd)
            for previous, edge in ((1, 1), (0, 3)):
                if rows[edge][1] != previous:
                    raise measure.MeasurementError(f"latch 15: edge {edge} at a far lead decided "
                                                   f"{rows[edge][1]}, not {previous}")
            for name, edge in orders.items():
                lead, bit, time = rows[edge]
                if step == 0 and bit != (0 if name == "lead_one" else 1):
                    raise measure.MeasurementError(f"latch 15: the bracket {bracket} does not hold the flip "
                                                   f"({name} decided {bit} at {trial[name]:.3e})")
                pins[name][trial[name]] = lead
                if bit == 1:
                    high[name] = trial[name]
                else:
                    low[name] = trial[name]
                if step >= steps - 2:
                    settle = max(settle, time)
    for name in orders:
        if low[name] == bracket[0] or high[name] == bracket[1]:
            raise measure.MeasurementError(f"latch 15: the bracket {bracket} does not hold the flip ({name} "
                                           f"ended between {low[name]:.3e} and {high[name]:.3e})")
    result = {"settle": settle, "resolution": (bracket[1] - bracket[0]) / 2 ** steps}
    for name in orders:
        source = (low[name] + high[name]) / 2
        skew = np.mean([lead - trial for trial, lead in pins[name].items()])
        result[name] = source + skew
        result[name + "_source"] = source
    return result
