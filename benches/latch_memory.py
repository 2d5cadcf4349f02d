"""Flip of one latch cell after a 1 and after a 0, and the q settling time near its flip."""

from gunjit import bench, latch


def main():
    corner = bench.Corner()
    flips = latch.memory_flips(corner)
    bench.figure("flip_after_one_ps", flips["lead_one"] * 1e12)
    bench.figure("flip_after_zero_ps", flips["lead_zero"] * 1e12)
    bench.figure("memory_ps", abs(flips["lead_one_source"] - flips["lead_zero_source"]) * 1e12)
    bench.figure("resolution_ps", flips["resolution"] * 1e12)
    bench.figure("settle_ns", flips["settle"] * 1e9)


if __name__ == "__main__":
    main()
