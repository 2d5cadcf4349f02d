"""Stepped edge offsets through the whole macro at the best trim code, decoded as firmware does."""

import os

import numpy as np

from gunjit import bench, measure

START = 2e-9
PERIOD = 5e-9
SEARCH_STOP = START + PERIOD
STEPS = 36


def offsets_lsb():
    """36 offsets evenly spread over the range of 1 to 18 LSB, off the thresholds."""
    return 1.0 + 17.0 * (np.arange(STEPS) + 0.5) / STEPS


def main():
    corner = bench.Corner()
    leads = [f"lead{cycle}" for cycle in range(STEPS)]
    parameters = {lead: 0 for lead in leads}
    deck = bench.macro_deck(corner, "decode", bench.clock_points(START, PERIOD, leads),
                            bench.clock_points(START, PERIOD, ["0"] * STEPS), [(0, 0), (1, 0)],
                            bench.tap_saves() + bench.q_saves(), parameters)
    with bench.start(corner, "decode", deck) as session:
        best, lsb_by_code, delays = bench.trim_search(session, corner, START, SEARCH_STOP)
        lsb = lsb_by_code[best]
        offsets = offsets_lsb() * lsb
        session.alter(**{lead: f"{offset:.6e}" for lead, offset in zip(leads, offsets)})
        session.tran(bench.STEP, f"{START + (STEPS + 1) * PERIOD:.6e}")
        columns = session.waveforms("codes.txt", bench.q_saves())

    edges = [START + cycle * PERIOD for cycle in range(STEPS + 1)]
    codes = bench.read_codes(columns, corner.vdd, edges, delays[best][1])
    errors = measure.decode_errors(offsets, codes, lsb)

    with open(os.path.join(corner.folder, "transfer.csv"), "w") as handle:
        handle.write("offset_lsb,code,decoded_lsb,error_lsb\n")
        for offset, code, error in zip(offsets_lsb(), codes, errors):
            handle.write(f"{offset:.4f},{code},{code + 1.5:.1f},{error:.4f}\n")
    bench.figure("best_code", best)
    bench.figure("lsb_ps", lsb * 1e12)
    bench.figure("max_error_lsb", measure.worst(errors))


if __name__ == "__main__":
    main()
