"""Stage noise from .noise: ngspice has no periodic noise analysis and its devices are silent in a transient."""

import os
import re
import subprocess

from gunjit import bench

FIGURES = ("threshold", "onoise_total", "stage_ps", "jitter_ps")


def stage_noise(corner):
    """Output noise of one slow stage held at its threshold, divided by the slope of a real edge there.

    Returns the deck's figures by name: stage_ps is the rms jitter that one stage adds to an
    edge, an estimate, and jitter_ps that of the path to the last latch through both lines.
    """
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
    return values
