"""Records of the stage pair: the spread of the stage step over a bench's mismatch samples."""

import argparse
import math
import os
import sys

from gunjit import lines, results
from gunjit.measure import MeasurementError
from plotting import write_csv


def steps(arguments):
    samples = lines.read_runs(arguments.folder)
    rows = [(number, f"{lines.step_sigma([(slow, fast)]) * 1e12:.3f}", f"{slow[-1] * 1e12:.1f}")
            for number, slow, fast in samples]
    pooled = lines.step_sigma([(slow, fast) for _, slow, fast in samples])
    comments = [results.provenance(arguments.folder),
                f"{arguments.about}, {len(samples)} samples at the best trim code of each",
                f"stage step sigma {pooled * 1e12:.3f} ps, sigmas within each sample pooled as an rms"]
    path = write_csv(arguments.output, arguments.name, comments, ["sample", "step_sigma_ps", "slow_pin_to_tap16_ps"],
                     rows)
    print(f"{arguments.name}: step sigma {pooled * 1e12:.3f} ps over {len(samples)} samples, {path}")


def sensitivity(arguments):
    path = os.path.join(arguments.folder, "typ", "sensitivity.csv")
    header = ["line", "device", "stage", "previous_ps_per_unit", "own_ps_per_unit", "next_ps_per_unit",
              "sigma_units", "sigma_ps"]
    rows = results.read_table(path, header, {"line": str, "device": str, "stage": int})
    if sorted((row["line"], row["device"]) for row in rows) != sorted(
            (line, device) for line in lines.LINES for device in lines.DEVICES):
        raise MeasurementError(f"{path}: needs every device of both lines once")
    total = math.sqrt(sum(row["sigma_ps"] ** 2 for row in rows))
    comments = [results.provenance(arguments.folder), f"{arguments.about}, at typ",
                f"stage step sigma {total:.3f} ps from these devices, both lines"]
    table = [[row[name] for name in header] for row in rows]
    written = write_csv(arguments.output, arguments.name, comments, header, table)
    print(f"{arguments.name}: step sigma {total:.3f} ps, {written}")


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--output", default="doc")
    parser.add_argument("--name", required=True)
    parser.add_argument("--about", required=True)
    parser.add_argument("record", choices=("steps", "sensitivity"))
    parser.add_argument("folder")
    arguments = parser.parse_args()
    try:
        {"steps": steps, "sensitivity": sensitivity}[arguments.record](arguments)
    except MeasurementError as error:
        print(f"{arguments.name}: {error}", file=sys.stderr)
        sys.exit(1)


if __name__ == "__main__":
    main()
