"""Readers of the files that the benches leave in their run folders, for the records and the datasheet."""

import math
import os
import re
import subprocess

import numpy as np

from gunjit.bench import ROOT
from gunjit.measure import MeasurementError

STAGES = 16
SAMPLE_FOLDER = re.compile(r"^(?P<corner>\w+?)_sample_(?P<number>\d+)$")
LEAK_NAMES = ("ipd_na", "reference_na", "bias_na", "core_na", "gates_na")
MODEL_SETTINGS = ("lsb_ps", "slow_stage_noise_ps", "fast_stage_noise_ps", "latch_noise_ps")


# TABLES

def read_table(path, columns, converters=None):
    """Rows of a CSV file whose header is exactly `columns`, each field converted to a number.

    A converter may be given for a column by name; the others become floats.
    """
    converters = converters or {}
    if not os.path.isfile(path):
        raise MeasurementError(f"{path}: missing")
    with open(path) as handle:
        lines = [(number, line.strip()) for number, line in enumerate(handle, 1)]
    lines = [(number, line) for number, line in lines if line and not line.startswith("#")]
    if not lines:
        raise MeasurementError(f"{path}: empty")
    header = lines[0][1].split(",")
    if header != list(columns):
        raise MeasurementError(f"{path}: columns {header}, expected {list(columns)}")
    rows = []
    for number, line in lines[1:]:
        fields = line.split(",")
        if len(fields) != len(columns):
            raise MeasurementError(f"{path}:{number}: {len(fields)} fields, expected {len(columns)}")
        row = {}
        for name, field in zip(columns, fields):
            try:
                row[name] = converters.get(name, _number)(field)
            except (TypeError, ValueError) as error:
                raise MeasurementError(f"{path}:{number}: {name} {field!r} ({error})") from None
        rows.append(row)
    if not rows:
        raise MeasurementError(f"{path}: no rows")
    return rows


def _number(text):
    value = float(text)
    if not math.isfinite(value):
        raise ValueError("not finite")
    return value


def code_ends(text):
    """A code as the benches write it: "7", or "6-7" where an output was undecided."""
    parts = text.split("-")
    if len(parts) > 2 or not all(part.isdigit() for part in parts):
        raise ValueError("not a code")
    low, high = int(parts[0]), int(parts[-1])
    if not 0 <= low <= high <= STAGES:
        raise ValueError(f"outside 0 to {STAGES}")
    return low, high


ORDERS = ("up", "down", "duty", "band")


def order_name(text):
    """The series of a decoded offset: stepped up, stepped down, one pin off 50 % high, or
    stepped up just below the lower ends of the top codes."""
    if text not in ORDERS:
        raise ValueError(f"not one of {', '.join(ORDERS)}")
    return text


def column(rows, name):
    return np.array([row[name] for row in rows])


def single_value(rows, name, path):
    """The one value that a column holds in every row."""
    values = set(column(rows, name))
    if len(values) != 1:
        raise MeasurementError(f"{path}: {name} differs between rows")
    return values.pop()


# BLOCK FIGURES

def _taps(rows, path):
    if [row["tap"] for row in rows] != list(range(1, STAGES + 1)):
        raise MeasurementError(f"{path}: taps must run 1 to {STAGES} in order")


def read_blocks(path):
    """Pin-to-tap delays of both lines and the latch offsets, in seconds."""
    rows = read_table(path, ["tap", "slow_ps", "fast_ps", "latch_offset_ps"], {"tap": int})
    _taps(rows, path)
    return tuple(column(rows, name) * 1e-12 for name in ("slow_ps", "fast_ps", "latch_offset_ps"))


def read_stages(path):
    """A linearity sample's stages.csv: delays, offsets and thresholds in seconds.

    The written threshold must equal (slow - fast) + offset to the file's rounding, which
    catches swapped or shifted columns.
    """
    rows = read_table(path, ["tap", "slow_ps", "fast_ps", "latch_offset_ps", "threshold_ps"], {"tap": int})
    _taps(rows, path)
    slow, fast, offsets, ladder = (column(rows, name) for name in
                                   ("slow_ps", "fast_ps", "latch_offset_ps", "threshold_ps"))
    if np.any(np.abs(slow - fast + offsets - ladder) > 0.005):
        raise MeasurementError(f"{path}: threshold_ps is not slow_ps - fast_ps + latch_offset_ps")
    return slow * 1e-12, fast * 1e-12, offsets * 1e-12


def read_model_settings(path):
    """The model's settings beside blocks.csv: name,value rows, every one of MODEL_SETTINGS once."""
    rows = read_table(path, ["name", "value"], {"name": str})
    names = [row["name"] for row in rows]
    unknown = sorted(set(names) - set(MODEL_SETTINGS))
    missing = [name for name in MODEL_SETTINGS if name not in names]
    repeated = sorted({name for name in names if names.count(name) > 1})
    if unknown or missing or repeated:
        raise MeasurementError(f"{path}: unknown {unknown}, missing {missing}, repeated {repeated}")
    settings = {row["name"]: row["value"] for row in rows}
    if settings["lsb_ps"] <= 0 or min(settings.values()) < 0:
        raise MeasurementError(f"{path}: the LSB must be positive and the noise 0 or more")
    return settings


# RUN FOLDERS

def sample_folders(folder):
    """The mismatch samples of a bench's folder, (number, path) in the order of their numbers."""
    if not os.path.isdir(folder):
        raise MeasurementError(f"{folder}: no such folder")
    found = []
    for name in os.listdir(folder):
        match = SAMPLE_FOLDER.match(name)
        if match and os.path.isdir(os.path.join(folder, name)):
            found.append((int(match["number"]), os.path.join(folder, name)))
    if not found:
        raise MeasurementError(f"{folder}: holds no sample folders (CORNER_sample_N)")
    return sorted(found)


def read_samples(folder):
    """Block figures of every sample that wrote stages.csv, and the numbers of those that did not.

    A sample whose bench failed leaves no stages.csv. It is listed rather than skipped in
    silence, and at least one sample must have run.
    """
    figures, failed = [], []
    for number, path in sample_folders(folder):
        stages = os.path.join(path, "stages.csv")
        if os.path.exists(stages):
            figures.append((number, read_stages(stages)))
        else:
            failed.append(number)
    if not figures:
        raise MeasurementError(f"{folder}: no sample wrote stages.csv")
    return figures, failed


def corner_files(folder, name):
    """(corner, path) of the file `name` in every corner folder of a bench's folder."""
    if not os.path.isdir(folder):
        raise MeasurementError(f"{folder}: no such folder")
    corners = sorted(entry for entry in os.listdir(folder) if os.path.isdir(os.path.join(folder, entry)))
    if not corners:
        raise MeasurementError(f"{folder}: holds no corner folders")
    found = []
    for corner in corners:
        path = os.path.join(folder, corner, name)
        if not os.path.isfile(path):
            raise MeasurementError(f"{path}: missing (did the bench fail at {corner}?)")
        found.append((corner, path))
    return found


def core_netlist(folder):
    """Whether a run simulated gj_core as extracted or as its schematic, from the run's cells.spice."""
    path = os.path.join(folder, "cells.spice")
    if not os.path.isfile(path):
        raise MeasurementError(f"{path}: missing")
    with open(path) as handle:
        comments = [line.strip() for line in handle if line.startswith("*")]
    if "* gj_core, extracted by the project" in comments:
        return "extracted"
    if "* gj_core" in comments:
        return "schematic"
    raise MeasurementError(f"{path}: names no gj_core")


def read_transfer(path):
    """The decode bench's transfer.csv, codes as (lowest, highest)."""
    return read_table(path, ["order", "cut_high_fraction", "ref_high_fraction", "offset_lsb", "code", "error_lsb"],
                      {"code": code_ends, "order": order_name})


def read_wake_codes(path):
    """The wake bench's codes.csv, codes as (lowest, highest)."""
    return read_table(path, ["time_ns", "release_ns", "offset_lsb", "code", "error_lsb"], {"code": code_ends})


def printed_values(text, names, source):
    """The figures that a log prints as "name = number", each exactly once and finite."""
    values = {}
    for name in names:
        found = re.findall(rf"^{name}\s*=\s*(\S+)\s*$", text, re.MULTILINE)
        if len(found) != 1:
            raise MeasurementError(f"{source}: {name} printed {len(found)} times, expected once")
        try:
            values[name] = float(found[0])
        except ValueError:
            raise MeasurementError(f"{source}: {name} = {found[0]!r} is not a number") from None
        if not math.isfinite(values[name]):
            raise MeasurementError(f"{source}: {name} = {found[0]}")
    return values


def read_leak_log(path):
    """The power-down currents that the leak deck prints, in nA, each exactly once.

    The blocks must add up to ipd_na, so that a value taken from another line shows.
    """
    if not os.path.isfile(path):
        raise MeasurementError(f"{path}: missing")
    with open(path) as handle:
        text = handle.read()
    currents = printed_values(text, LEAK_NAMES, path)
    parts = sum(currents[name] for name in LEAK_NAMES[1:])
    if not math.isclose(parts, currents["ipd_na"], rel_tol=1e-3, abs_tol=1e-3):
        raise MeasurementError(f"{path}: the blocks add up to {parts} nA, not ipd_na {currents['ipd_na']}")
    return currents


# RECORDS

def provenance(folder):
    """First comment line of a record: the input folder and the commit of the project that made it."""
    try:
        commit = subprocess.run(["git", "rev-parse", "--short", "HEAD"], cwd=ROOT, capture_output=True,
                                text=True, check=True).stdout.strip()
        changes = subprocess.run(["git", "status", "--porcelain"], cwd=ROOT,
                                 capture_output=True, text=True, check=True).stdout.strip()
    except (OSError, subprocess.CalledProcessError) as error:
        raise MeasurementError(f"cannot read the project's commit ({error})") from None
    state = " with uncommitted changes" if changes else ""
    return f"# input {os.path.relpath(os.path.abspath(folder), ROOT)}, made on commit {commit}{state}"
