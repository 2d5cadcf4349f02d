"""Time offsets of the sixteen latch cells in one sample, with the time the measurement took."""

import os
import time

import numpy as np

from gunjit import bench, latch, measure


def main():
    corner = bench.Corner()
    start = time.perf_counter()
    offsets, decisions = latch.latch_offsets(corner, decision_times=True)
    seconds = time.perf_counter() - start

    with open(os.path.join(corner.folder, "offsets.csv"), "w") as handle:
        handle.write("latch,offset_ps,slowest_decision_ns\n")
        for index, (offset, decision) in enumerate(zip(offsets, decisions)):
            handle.write(f"{index},{offset * 1e12:.4f},{decision * 1e9:.4f}\n")
    bench.figure("offset_mean_ps", float(np.mean(offsets)) * 1e12)
    bench.figure("offset_sigma_ps", float(np.std(offsets, ddof=1)) * 1e12)
    bench.figure("offset_max_ps", measure.worst(offsets) * 1e12)
    bench.figure("decision_max_ns", float(np.max(decisions)) * 1e9)
    bench.figure("sample_seconds", seconds)


if __name__ == "__main__":
    main()
