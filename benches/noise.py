"""Sampler-referred jitter of the last latch, an estimate from the .noise of one stage.

ngspice has no periodic noise analysis and its devices are silent in a transient, so the
output noise of a stage held at its threshold is divided by the slope of a real edge there.
"""

import os
import re
import subprocess

from gunjit import bench

FIGURES = ("threshold", "onoise_total", "stage_ps", "jitter_ps")


def main():
    corner = bench.Corner()
    deck = os.path.join(corner.folder, "noise.sp")
    with open(os.path.join(bench.ROOT, "benches", "noise_stage.spice")) as handle:
        body = handle.read()
    with open(deck, "w") as handle:
        handle.write(f'gunjit stage noise\n.include "{corner.header}"\n.include "{corner.netlist}"\n'
                     f'{bench.schematics(corner, "gj_bias", "gj_slow_line")}\n'
                     f'.include "{bench.ROOT}/benches/fixture_reference.spice"\n{body}.end\n')
    log = os.path.join(corner.folder, "noise.log")
    with open(log, "w") as output:
        result = subprocess.run(["ngspice", "-b", "noise.sp"], cwd=corner.folder, stdout=output,
                                stderr=subprocess.STDOUT)
    with open(log) as handle:
        text = handle.read()
    if result.returncode != 0 or re.search(r"^\s*error", text, re.IGNORECASE | re.MULTILINE):
        raise SystemExit(f"ngspice failed, see {log}")
    values = {}
    for name in FIGURES:
        found = re.findall(rf"^{name}\s*=\s*(\S+)\s*$", text, re.MULTILINE)
        if len(found) != 1:
            raise SystemExit(f"{name}: expected one value in {log}, found {len(found)}")
        values[name] = float(found[0])
    bench.figure("stage_noise_ps", values["stage_ps"])
    bench.figure("jitter_ps", values["jitter_ps"])


if __name__ == "__main__":
    main()
