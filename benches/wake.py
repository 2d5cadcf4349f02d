"""The sequencer wakes the macro with the clocks running, captures a known lead and powers it down."""

import os

import numpy as np

from gunjit import bench, measure, system

FIRST = 5e-9                # the clocks run through power-down, as the PLL does
START = 10e-9               # between edges 0 and 1
START_EDGE = 1
START_LENGTH = 3 * bench.PERIOD
WAIT_CYCLES = 15            # 150 ns at 100 MHz
CAPTURE_CYCLES = 4
# Two offsets near the top of the range alternate up to the captures, so that a code left
# over from power-down (all zeros) or a code from a half-charged bias never passes, and
# stage 16, which is the last to settle, decides every other code.
OFFSETS_LSB = (15.1, 16.9)
CAPTURE_LSB = 9.5           # the middle of code 8, where firmware centres the clock
READOUT = 3e-9              # done to the end of the run, for the count walk


def schedule(timing):
    """Offset in LSB of every cycle up to the one on whose edge done rises."""
    return np.array([CAPTURE_LSB if cycle >= timing.first_captured else OFFSETS_LSB[cycle % 2]
                     for cycle in range(timing.done_edge + 1)])


def main():
    corner = bench.Corner()
    # The search takes each code's LSB on the first edge of its burst, as the decode bench's
    # does. Against the steady third edge that reads the LSB about 0.5 % apart, which moves
    # the captures' 9.5 LSB by under 0.05 LSB, at half the search's time.
    best, lsb = bench.trimmed(corner, measured=0)

    # DECK
    timing = system.Timing(START_EDGE, WAIT_CYCLES, CAPTURE_CYCLES)
    offsets_lsb = schedule(timing)
    edges = [bench.edge_time(cycle, FIRST) for cycle in range(len(offsets_lsb))]
    if not edges[START_EDGE - 1] < START < edges[START_EDGE]:
        raise measure.MeasurementError("start must rise just before its edge")
    program = system.build(corner.folder, timing)
    logic = system.deck_lines(corner.vdd, program, START, START + START_LENGTH)
    leads = {f"lead{cycle}": f"{offset * lsb:.6e}" for cycle, offset in enumerate(offsets_lsb)}
    saves = ["v(ref)", "v(pd)"] + bench.q_saves()
    deck = bench.macro_deck(corner, "wake", saves, edges, parameters=leads, release=None, logic=logic)

    # RUN
    with bench.start(corner, "wake", deck) as session:
        system.keep_trtol(session)
        stop = edges[-1] + READOUT
        bench.start_at_code(session, corner, best, stop, stop + bench.PERIOD)
        columns = session.waveforms("wake.txt", saves)
    system.check_log(os.path.join(corner.folder, "wake.log"))

    # WAKE-UP
    time, pd = columns["time"], columns["v(pd)"]
    half = corner.vdd / 2
    release = measure.crossing(time, pd, half, rising=False, after=START)
    expected = edges[timing.release_edge]
    if not expected < release < expected + bench.PERIOD / 2:
        raise measure.MeasurementError(f"pd released at {release:.4e} s, expected just after the edge at {expected:.4e} s")
    awake = [cycle for cycle in range(timing.captured[-1] + 1) if edges[cycle] > release]
    codes = bench.read_codes(columns, corner, [edges[cycle] for cycle in awake])
    errors = measure.decode_errors(offsets_lsb[awake] * lsb, codes, lsb)

    # a code counts at the next rising clock edge, where the sequencer captures it
    captured = np.array([edges[cycle] + bench.PERIOD for cycle in awake])

    with open(os.path.join(corner.folder, "codes.csv"), "w") as handle:
        handle.write("time_ns,release_ns,offset_lsb,code,error_lsb\n")
        for cycle, when, code, error in zip(awake, captured, codes, errors):
            handle.write(f"{when * 1e9:.1f},{release * 1e9:.3f},{offsets_lsb[cycle]},{bench.code_text(code)},"
                         f"{error:.3f}\n")
    bench.figure("best_code", best)
    bench.figure("lsb_ps", lsb * 1e12)
    bench.figure("wake_ns", (measure.settled_time(captured, errors) - release) * 1e9)

    # SYSTEM
    done, counts = system.read_report(os.path.join(corner.folder, system.REPORT))
    expected_counts = system.expected_counts(CAPTURE_LSB, CAPTURE_CYCLES)
    with open(os.path.join(corner.folder, "counts.csv"), "w") as handle:
        handle.write("stage,count,expected\n")
        for stage, (count, wanted) in enumerate(zip(counts, expected_counts)):
            handle.write(f"{stage},{count},{wanted}\n")
    if not edges[timing.done_edge] < done < edges[timing.done_edge] + bench.PERIOD / 2:
        raise measure.MeasurementError(f"done at {done:.4e} s, expected just after the edge at "
                                       f"{edges[timing.done_edge]:.4e} s")
    power_down = system.power_down_time(time, pd, corner.vdd, edges[timing.last_capture_edge], done)
    bits = [measure.logic_level(columns[name][-1], corner.vdd) for name in bench.q_saves()]
    bench.figure("system_count_errors", system.count_errors(counts, expected_counts))
    bench.figure("system_release_ns", release * 1e9)
    bench.figure("system_power_down_ns", (power_down - edges[timing.last_capture_edge]) * 1e9)
    bench.figure("system_code_after_done", measure.code_of(bits))


if __name__ == "__main__":
    main()
