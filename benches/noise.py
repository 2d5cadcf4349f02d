"""Sampler-referred jitter of the last latch, an estimate from the .noise of one stage.

ngspice has no periodic noise analysis and its devices are silent in a transient, so the
output noise of a stage held at its threshold is divided by the slope of a real edge there.
"""

from gunjit import bench
from gunjit.noise import stage_noise


def main():
    values = stage_noise(bench.Corner())
    bench.figure("stage_noise_ps", values["stage_ps"])
    bench.figure("jitter_ps", values["jitter_ps"])


if __name__ == "__main__":
    main()
