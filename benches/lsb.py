"""LSB of the two lines inside the macro at the best trim code, in steady clocked operation."""

import numpy as np

from gunjit import bench, measure


def main():
    corner = bench.Corner()
    deck = bench.macro_deck(corner, "lsb", bench.tap_saves())
    with bench.start(corner, "lsb", deck) as session:
        best, lsb_by_code, delays = bench.trim_search(session, corner)

    cut_delays, ref_delays = delays[best]
    ladder = measure.thresholds(cut_delays, ref_delays)
    lsb = lsb_by_code[best]
    index = np.arange(1, bench.TAPS + 1)
    zero = float(np.mean(ladder - (index + 1) * lsb)) / lsb

    for code, value in sorted(lsb_by_code.items()):
        bench.figure(f"lsb_code{code}_ps", value * 1e12)
    bench.figure("best_code", best)
    bench.figure("lsb_ps", lsb * 1e12)
    bench.figure("zero_offset_lsb", zero)
    # S1 is the first measured stage. If the lead-in were biased apart from its line, S1
    # would see another ramp and its delay would stand out from S2's.
    for name, line in (("slow", cut_delays), ("fast", ref_delays)):
        bench.figure(f"{name}_pin_to_tap1_ps", line[0] * 1e12)
        bench.figure(f"{name}_stage2_ps", (line[1] - line[0]) * 1e12)
        bench.figure(f"{name}_stage3_ps", (line[2] - line[1]) * 1e12)
        bench.figure(f"{name}_pin_to_tap16_ps", line[-1] * 1e12)


if __name__ == "__main__":
    main()
