"""Power-down release with the clocks running: time until every later code decodes within 1 LSB."""

import os

import numpy as np

from gunjit import bench, measure

FIRST = 5e-9                # the clocks run through power-down, as the PLL does
RELEASE = 20e-9
CYCLES = 18                 # 16 of them after the release
# Two offsets near the top of the range, alternating, so that a code left over from
# power-down (all zeros) or a code from a half-charged bias never passes, and stage 16,
# which is the last to settle, decides every other code.
OFFSETS_LSB = (15.1, 16.9)
# The run pauses after each capture and ends once this many captures in a row, two of
# each offset, decode within 1 LSB; the wake-up time is the first of them.
STEADY = 4


def main():
    corner = bench.Corner()
    best, lsb = bench.trimmed(corner)

    offsets = np.array([OFFSETS_LSB[cycle % 2] for cycle in range(CYCLES)]) * lsb
    # one more edge, on which the last cycle is captured
    edges = [bench.edge_time(cycle, FIRST) for cycle in range(CYCLES + 1)]
    leads = {f"lead{cycle}": f"{offset:.6e}" for cycle, offset in enumerate(offsets)}
    deck = bench.macro_deck(corner, "wake", ["v(ref)"] + bench.q_saves(), edges,
                            parameters=leads, release=RELEASE)
    awake = [cycle for cycle in range(CYCLES) if edges[cycle] > RELEASE]
    with bench.start(corner, "wake", deck) as session:
        stop = edges[-1] + bench.READ_AFTER
        for count, cycle in enumerate(awake, 1):
            pause = edges[cycle] + bench.PERIOD + bench.READ_AFTER
            if count == 1:
                bench.start_at_code(session, corner, best, stop, pause)
            else:
                session.resume_paused(pause)
            columns = session.waveforms("wake.txt", ["v(ref)"] + bench.q_saves())
            read = awake[:count]
            codes = bench.read_codes(columns, corner, [edges[n] for n in read])
            errors = measure.decode_errors(offsets[read], codes, lsb)
            if count >= STEADY and np.all(errors[-STEADY:] <= 1.0):
                break
    awake = read

    # a code counts at the next rising clock edge, where the sequencer captures it
    captured = np.array([edges[cycle] + bench.PERIOD for cycle in awake])

    with open(os.path.join(corner.folder, "codes.csv"), "w") as handle:
        handle.write("time_ns,offset_lsb,code,error_lsb\n")
        for cycle, when, code, error in zip(awake, captured, codes, errors):
            handle.write(f"{when * 1e9:.1f},{OFFSETS_LSB[cycle % 2]},{bench.code_text(code)},{error:.3f}\n")
    bench.figure("best_code", best)
    bench.figure("lsb_ps", lsb * 1e12)
    bench.figure("wake_ns", (measure.settled_time(captured, errors) - RELEASE) * 1e9)


if __name__ == "__main__":
    main()
