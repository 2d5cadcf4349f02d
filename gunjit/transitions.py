"""The macro's first and last code transitions, bisected in a paused transient after its trim search."""

import numpy as np

from gunjit import bench, measure

# Each transition is bisected within BRACKET of the model's threshold, on PROBES edges, so
# it is known within 2 * BRACKET / 2**PROBES (2 ps) and the LSB within a fifteenth of that.
BRACKET = 8e-12
PROBES = 3
LATCHES = (0, bench.TAPS - 1)         # the first and the last code transition
# A decision is read this long after its ref edge at the pin, before the next cut edge, so
# that the next probe can follow it. Every q has settled 6.60 ns after its edge at slow_cold.
READ = bench.PERIOD - 0.4e-9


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
    edges = [first + cycle * bench.PERIOD for cycle in range(warm_up + len(LATCHES) * PROBES)]
    leads = [0.0] * len(edges)
    session.alter_pwl("vref", bench.clock_vector(history + edges, [0.0] * (len(history) + len(edges)), corner.vdd))

    transitions = []
    for side, (latch_index, centre) in enumerate(zip(LATCHES, centres)):
        low, high = centre - BRACKET, centre + BRACKET
        seen = set()
        for probe in range(PROBES):
            edge = warm_up + side * PROBES + probe
            leads[edge] = (low + high) / 2
            session.alter_pwl("vcut", bench.clock_vector(history + edges, [0.0] * len(history) + leads,
                                                         corner.vdd))
            session.resume_paused(edges[edge] + READ)
            columns = session.waveforms("probes.txt", bench.q_saves())
            level = np.interp(edges[edge] + READ, columns["time"], columns[f"v(q{latch_index})"])
            bit = measure.logic_level_or_none(level, corner.vdd)
            seen.add(bit)
            if bit is None:
                low = high = leads[edge]
            elif bit == 1:
                high = leads[edge]
            else:
                low = leads[edge]
        if seen in ({0}, {1}):
            raise measure.MeasurementError(
                f"latch {latch_index + 1}: every probe read {seen.pop()}, so its transition lies more "
                f"than {BRACKET * 1e12:.0f} ps from the model's {centre * 1e12:.2f} ps")
        transitions.append((low + high) / 2)
    return transitions, edges[warm_up]


def stop_time():
    """Past the last probe of a bisection that follows a trim search of every burst."""
    return bench.burst_edge(bench.BURSTS, 0) + (bench.MEASURED_EDGE + len(LATCHES) * PROBES + 1) * bench.PERIOD
