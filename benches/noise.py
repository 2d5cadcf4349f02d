"""Sampler-referred jitter of the last latch, an estimate from .noise of its path.

ngspice has no periodic noise analysis and its devices are silent in a transient, so the
output noise of each stage and tap buffer held at its threshold is divided by the slope of
a real edge there, and the comparator's input-referred noise over its integration window by
the slew of its input.
"""

from gunjit import bench
from gunjit.noise import stage_noise

FIGURES = (("stage_noise_ps", "stage_ps"), ("fast_stage_noise_ps", "fast_stage_ps"),
           ("buffer_noise_ps", "buffer_ps"), ("comparator_noise_ps", "comparator_ps"), ("jitter_ps", "jitter_ps"))


def main():
    values = stage_noise(bench.Corner())
    for name, key in FIGURES:
        bench.figure(name, values[key])


if __name__ == "__main__":
    main()
