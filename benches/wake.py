"""Power-down release with the clocks running: time until every code decodes within 1 LSB."""

import os

import numpy as np

from gunjit import bench, measure

START = 5e-9
PERIOD = 10e-9              # 100 MHz reference clock
RELEASE = 20e-9
CYCLES = 28                 # 25 of them after the release
SEARCH_STOP = START + PERIOD
# Two offsets near the top of the range, alternating, so that a code left over from
# power-down (all zeros) or a code from a half-charged bias never passes, and stage 16,
# which is the last to settle, decides every other code.
OFFSETS_LSB = (15.1, 16.9)


def main():
    corner = bench.Corner()
    leads = [f"lead{cycle}" for cycle in range(CYCLES)]
    parameters = {lead: 0 for lead in leads}
    parameters["asleep"] = 0
    pd_points = [(0, "asleep*vdd"), (RELEASE, "asleep*vdd"), (RELEASE + bench.EDGE, 0)]
    deck = bench.macro_deck(corner, "wake", bench.clock_points(START, PERIOD, leads),
                            bench.clock_points(START, PERIOD, ["0"] * CYCLES), pd_points,
                            bench.tap_saves() + bench.q_saves(), parameters)
    with bench.start(corner, "wake", deck) as session:
        best, lsb_by_code, delays = bench.trim_search(session, corner, START, SEARCH_STOP)
        lsb = lsb_by_code[best]
        offsets = np.array([OFFSETS_LSB[cycle % 2] for cycle in range(CYCLES)]) * lsb
        changes = {lead: f"{offset:.6e}" for lead, offset in zip(leads, offsets)}
        session.alter(asleep=1, **changes)
        session.tran(bench.STEP, f"{START + CYCLES * PERIOD:.6e}")
        columns = session.waveforms("wake.txt", bench.q_saves())

    edges = [START + cycle * PERIOD for cycle in range(CYCLES)]
    codes = bench.read_codes(columns, corner.vdd, edges, delays[best][1])
    awake = [cycle for cycle in range(len(codes)) if edges[cycle] > RELEASE]
    errors = measure.decode_errors(offsets[awake], [codes[c] for c in awake], lsb)
    # a code counts at the falling clock edge, where the sequencer captures it
    captured = np.array([edges[c] + PERIOD / 2 for c in awake])

    with open(os.path.join(corner.folder, "codes.csv"), "w") as handle:
        handle.write("time_ns,offset_lsb,code,error_lsb\n")
        for cycle, error in zip(awake, errors):
            handle.write(f"{(edges[cycle] + PERIOD / 2) * 1e9:.1f},{OFFSETS_LSB[cycle % 2]},{codes[cycle]},"
                         f"{error:.3f}\n")
    bench.figure("best_code", best)
    bench.figure("lsb_ps", lsb * 1e12)
    bench.figure("wake_ns", (measure.settled_time(captured, errors) - RELEASE) * 1e9)


if __name__ == "__main__":
    main()
