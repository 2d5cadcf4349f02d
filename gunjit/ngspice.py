"""One interactive ngspice process a bench run, so a trim search or bisection stays one mismatch sample."""

import os
import re
import subprocess
import time

import numpy as np

from gunjit.measure import MeasurementError

# The operating point must come from the clamped power-down state by Newton, gmin or source
# stepping. A transient operating point is a fallback that can leave latches half-way.
ERROR = re.compile(r"(^|\s)(error|fatal)\b|simulation interrupted|timestep too small|singular matrix"
                   r"|no such vector|unknown subckt|could not find|transient op started", re.IGNORECASE)


PAUSE = re.compile(r"simulation interrupted\s*$", re.IGNORECASE)


def first_error(lines, text, pausing=False):
    """The first line of a command's output that voids the run, or None."""
    for line in lines:
        if "->" in line and line.rstrip().endswith(text.strip()):
            continue
        if pausing and PAUSE.search(line):
            continue
        if ERROR.search(line):
            return line
    return None


class SimulationError(RuntimeError):
    """ngspice stopped, or said something that voids the run."""


class Session:
    def __init__(self, deck, log):
        self.workdir = os.path.dirname(os.path.abspath(deck))
        self.log = open(log, "w")
        self.count = 0
        self.process = subprocess.Popen(
            ["ngspice", "-p", os.path.basename(deck)], cwd=os.path.dirname(os.path.abspath(deck)),
            stdin=subprocess.PIPE, stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True, bufsize=1)
        self.command("set num_threads=1")
        self.command("set wr_singlescale")
        self.command("set wr_vecnames")

    def command(self, text, pausing=False):
        """Run one control command and return what it printed; any error ends the bench.

        A command that runs into a stop prints that the simulation was interrupted, which
        is an error unless the caller set the stop.
        """
        self.count += 1
        marker = f"@@done{self.count}"
        self.process.stdin.write(text + "\n" + f"echo {marker}\n")
        self.process.stdin.flush()
        self.log.write(f"> {text}\n")
        begun = time.monotonic()
        lines = []
        for line in self.process.stdout:
            self.log.write(line)
            if line.strip() == marker:
                break
            lines.append(line)
        else:
            self.log.flush()
            raise SimulationError(f"ngspice ended during '{text}'")
        self.log.write(f"# {time.monotonic() - begun:.1f} s\n")
        self.log.flush()
        error = first_error(lines, text, pausing)
        if error:
            raise SimulationError(f"'{text}': {error.strip()}")
        return lines

    def alter(self, **params):
        for name, value in params.items():
            self.command(f"alterparam {name}={value}")
        self.command("reset")

    def tran(self, step, stop, tmax):
        self.command(f"tran {step} {stop} 0 {tmax}")

    def start_paused(self, step, stop, tmax, pause):
        """A transient that stops at the first time point past `pause`."""
        self.command(f"stop when time > {pause:.6e}")
        self.command(f"tran {step} {stop} 0 {tmax}", pausing=True)

    def resume_paused(self, pause):
        self.command("delete all")
        self.command(f"stop when time > {pause:.6e}")
        self.command("resume", pausing=True)

    def alter_pwl(self, source, points):
        """Replace a PWL source's points in a paused run; the points ahead of the pause take effect."""
        values = " ".join(f"{time:.9e} {value:.6g}" for time, value in points)
        self.command(f"alter @{source}[pwl] = [ {values} ]")

    def waveforms(self, path, vectors):
        """Write the vectors of the last analysis to a file and read them back as columns."""
        self.command(f"wrdata {path} " + " ".join(vectors))
        return read_wrdata(os.path.join(self.workdir, path), vectors)

    def __enter__(self):
        return self

    def __exit__(self, *exception):
        self.close()

    def close(self):
        try:
            self.process.stdin.write("quit\n")
            self.process.stdin.flush()
        except BrokenPipeError:
            pass
        self.process.wait()
        self.log.close()


def read_wrdata(path, vectors):
    """Columns of a wrdata file with one time scale and vector names: time first, then each vector."""
    try:
        with open(path) as handle:
            header = handle.readline().split()
            rows = [line.split() for line in handle if line.strip()]
    except OSError as error:
        raise MeasurementError(f"{path}: {error}") from None
    if len(header) != len(vectors) + 1:
        raise MeasurementError(f"{path}: header has {len(header)} columns, expected {len(vectors) + 1}")
    try:
        data = np.array(rows, dtype=float)
    except ValueError:
        raise MeasurementError(f"{path}: a row is not numeric") from None
    if data.ndim != 2 or data.shape[0] < 2 or data.shape[1] != len(header):
        raise MeasurementError(f"{path}: malformed table of shape {data.shape}")
    columns = {"time": data[:, 0]}
    for index, name in enumerate(vectors):
        columns[name] = data[:, index + 1]
    return columns
