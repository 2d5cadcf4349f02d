"""The macro's first and last code transitions, bisected in a paused transient after its trim search."""

import numpy as np

from gunjit import bench, measure

# Each transition is bisected within BRACKET of the model's threshold, on PROBES edges, so
# it is known within 2 * BRACKET / 2**PROBES (2 ps) and the LSB within a fifteenth of that.
# The model's threshold comes from the trim search's first edge at the best code. Where the
# search walked several codes from where it began, the bias is still moving at that edge,
# and the steady transition may lie outside the bracket. The bisection then moves its
# window by 2 * BRACKET from the probe nearest the transition and bisects again, at most
# SHIFTS times, so that it reaches REACH (34 ps) either side.
BRACKET = 8e-12
PROBES = 3
SHIFTS = 2
STEP = 2 * BRACKET / 2 ** PROBES      # the last probe's distance from its window's bound
REACH = BRACKET - STEP + SHIFTS * (2 * BRACKET - STEP)
LATCHES = (0, bench.TAPS - 1)         # the first and the last code transition
EDGES_A_LATCH = PROBES * (SHIFTS + 1)
# A decision is read this long after its ref edge at the pin, before the next cut edge, so
# that the next probe can follow it. Every q has settled 6.60 ns after its edge at slow_cold.
READ = bench.PERIOD - 0.4e-9


def locate(read, centre):
    """The lead at which a latch's decision changes, from `read(lead)`, which returns the
    bit taken at that lead (1 when cut leads by more than the threshold) or None for an
    output that is at no logic level. The leads are read in order, one an edge.

    The first window is centre +- BRACKET. A window whose every probe read the same bit
    is followed by one of 2 * BRACKET on that side, which keeps the nearest probe as its
    bound, so the bound's bit stays among those seen.
    """
    low, high = centre - BRACKET, centre + BRACKET
    seen = set()
    for _ in range(SHIFTS + 1):
        for _ in range(PROBES):
            lead = (low + high) / 2
            bit = read(lead)
            seen.add(bit)
            if bit is None:
                low = high = lead
            elif bit == 1:
                high = lead
            else:
                low = lead
        if seen not in ({0}, {1}):
            return (low + high) / 2
        if seen == {1}:
            low, high = high - 2 * BRACKET, high
        else:
            low, high = low, low + 2 * BRACKET
    raise measure.MeasurementError(
        f"every probe read {seen.pop()}, so the transition lies more than "
        f"{REACH * 1e12:.0f} ps from the model's {centre * 1e12:.2f} ps")


def bisect(session, corner, visited, best, centres):
    """First and last code transitions of the macro at the best code, as leads at the pins,
    and the time of the first probe edge.

    The run continues from the paused trim search with the best code, the search's quiet
    and two warm-up edges, so that the first probe is the third edge, as in the lsb bench.
    Each transition is bisected on consecutive cycles, so that a latch's previous decision
    was taken at a lead near its present one, as in a slow ramp.
    """
    history = bench.searched_edges(visited, 0)
    bench.set_code(session, corner, best)
    warm_up = bench.MEASURED_EDGE
    first = bench.burst_edge(len(visited), 0)
    edges = [first + cycle * bench.PERIOD for cycle in range(warm_up + len(LATCHES) * EDGES_A_LATCH)]
    leads = [0.0] * len(edges)
    session.alter_pwl("vref", bench.clock_vector(history + edges, [0.0] * (len(history) + len(edges)), corner.vdd))
    probe_edges = iter(range(warm_up, len(edges)))

    def reader(latch_index):
        def read(lead):
            edge = next(probe_edges)
            leads[edge] = lead
            session.alter_pwl("vcut", bench.clock_vector(history + edges, [0.0] * len(history) + leads,
                                                         corner.vdd))
            session.resume_paused(edges[edge] + READ)
            columns = session.waveforms("probes.txt", bench.q_saves())
            level = np.interp(edges[edge] + READ, columns["time"], columns[f"v(q{latch_index})"])
            return measure.logic_level_or_none(level, corner.vdd)
        return read

    transitions = []
    for latch_index, centre in zip(LATCHES, centres):
        try:
            transitions.append(locate(reader(latch_index), centre))
        except measure.MeasurementError as error:
            raise measure.MeasurementError(f"latch {latch_index + 1}: {error}") from None
    return transitions, edges[warm_up]


def stop_time():
    """Past the last probe of a bisection that follows a trim search of every burst, with
    every window moved."""
    return bench.burst_edge(bench.BURSTS, 0) + \
        (bench.MEASURED_EDGE + len(LATCHES) * EDGES_A_LATCH + 1) * bench.PERIOD
