"""Power-down release with the clocks running: time until every code decodes within 1 LSB."""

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


def main():
    corner = bench.Corner()
    best, lsb = bench.trimmed(corner)

    offsets = np.array([OFFSETS_LSB[cycle % 2] for cycle in range(CYCLES)]) * lsb
    edges = [bench.edge_time(cycle, FIRST) for cycle in range(CYCLES)]
    leads = {f"lead{cycle}": f"{offset:.6e}" for cycle, offset in enumerate(offsets)}
    deck = bench.macro_deck(corner, "wake", ["v(ref)"] + bench.q_saves(), edges,
                            parameters={**bench.code_parameters(best), **leads}, release=RELEASE)
    with bench.start(corner, "wake", deck) as session:
        bench.tran(session, edges[-1] + bench.PERIOD)
        columns = session.waveforms("wake.txt", ["v(ref)"] + bench.q_saves())

    awake = [cycle for cycle in range(CYCLES) if edges[cycle] > RELEASE]
    codes = bench.read_codes(columns, corner, [edges[cycle] for cycle in awake])
    errors = measure.decode_errors(offsets[awake], codes, lsb)
    # a code counts at the falling clock edge, where the sequencer captures it
    captured = np.array([edges[cycle] + bench.PERIOD / 2 for cycle in awake])

    with open(os.path.join(corner.folder, "codes.csv"), "w") as handle:
        handle.write("time_ns,offset_lsb,code,error_lsb\n")
        for cycle, when, code, error in zip(awake, captured, codes, errors):
            handle.write(f"{when * 1e9:.1f},{OFFSETS_LSB[cycle % 2]},{code},{error:.3f}\n")
    bench.figure("best_code", best)
    bench.figure("lsb_ps", lsb * 1e12)
    bench.figure("wake_ns", (measure.settled_time(captured, errors) - RELEASE) * 1e9)


if __name__ == "__main__":
    main()
