"""One interactive ngspice process a bench run, so a trim search or bisection stays one mismatch sample."""

import os
import re
import subprocess

import numpy as np

from gunjit.measure import MeasurementError

ERROR = re.compile(r"(^|\s)(error|fatal)\b|simulation interrupted|timestep too small|singular matrix"
                   r"|no such vector|unknown subckt|could not find", re.IGNORECASE)


class SimulationError(RuntimeError):
    """ngspice stopped, or said something that voids the run."""


SETTLING_OPTRAN = "optran 0 0 0 2n 300n 0"
DEFAULT_OPTRAN = "optran 1 1 1 100n 10u 0"


class Session:
    def __init__(self, deck, log, settle=False):
        self.workdir = os.path.dirname(os.path.abspath(deck))
        self.settling = settle
        self.log = open(log, "w")
        self.count = 0
        self.process = subprocess.Popen(
            ["ngspice", "-p", os.path.basename(deck)], cwd=os.path.dirname(os.path.abspath(deck)),
            stdin=subprocess.PIPE, stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True, bufsize=1)
        self.command("set num_threads=1")
        self.command("set wr_singlescale")
        self.command("set wr_vecnames")
        self.settle()

    def command(self, text):
        """Run one control command and return what it printed; any error ends the bench."""
        self.count += 1
        marker = f"@@done{self.count}"
        self.process.stdin.write(text + "\n" + f"echo {marker}\n")
        self.process.stdin.flush()
        self.log.write(f"> {text}\n")
        lines = []
        for line in self.process.stdout:
            self.log.write(line)
            if line.strip() == marker:
                break
            lines.append(line)
        else:
            self.log.flush()
            raise SimulationError(f"ngspice ended during '{text}'")
        self.log.flush()
        for line in lines:
            if "->" in line and line.rstrip().endswith(text.strip()):
                continue
            if ERROR.search(line):
                raise SimulationError(f"'{text}': {line.strip()}")
        return lines

    def settle(self):
        """The plain operating point of the lines and latches together fails at slow_cold, and
        gmin and source stepping take minutes before they fail too. There a 300 ns settling
        transient in 2 ns steps finds it in seconds, within microvolts of a 600 ns one. At
        typ that transient failed in the decode deck, where the plain operating point works,
        so it is used only where asked for. A reset forgets it, so it is given again.
        """
        if self.settling:
            self.command(SETTLING_OPTRAN)

    def alter(self, **params):
        for name, value in params.items():
            self.command(f"alterparam {name}={value}")
        self.command("reset")
        self.settle()

    def tran(self, step, stop):
        text = f"tran {step} {stop}"
        try:
            self.command(text)
        except SimulationError as error:
            # Either way of finding the operating point fails in some circuits where the
            # other works, so a failed one is tried once the other way.
            if "op failed" not in str(error):
                raise
            self.settling = not self.settling
            self.command(SETTLING_OPTRAN if self.settling else DEFAULT_OPTRAN)
            self.command(text)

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
