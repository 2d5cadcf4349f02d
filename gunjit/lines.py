"""The stage pair's mismatch: altered copies of the line netlists and the spread of the stage step."""

import math
import os
import re

import numpy as np

from gunjit import results
from gunjit.measure import MeasurementError, _finite_vector

TAPS = 16
LINES = ("slow", "fast")
STARVERS = ("xp_starve1", "xn_starve1", "xp_starve2", "xn_starve2")
SWITCHES = ("xn_switch1", "xp_switch2", "xp_switch1", "xn_switch2")
DEVICES = ("xn_switch1", "xn_starve1", "xp_switch2", "xp_starve2",
           "xp_switch1", "xp_starve1", "xn_switch2", "xn_starve2")

# MISMATCH OF THE KIT
# sg13g2_moslv_mismatch.lib: Avt in V um, and a length draw of 2 nm for every device
AVT = {"sg13_lv_nmos": 3.9e-3, "sg13_lv_pmos": 2.2e-3}
AMU = {"sg13_lv_nmos": 0.005, "sg13_lv_pmos": 0.0033}     # mobility factor, um
SIGMA_LENGTH = 2e-9

DEVICE_LINE = re.compile(r"^(?P<name>x\w+)\s+(?P<drain>\S+)\s+(?P<gate>\S+)\s+(?P<source>\S+)\s+(?P<body>\S+)\s+"
                         r"(?P<model>sg13_lv_[np]mos)\s+(?P<parameters>[^$;]*?)\s*(?P<comment>[$;].*)?$",
                         re.IGNORECASE)


def stage_name(line):
    return f"gj_{line}_stage"


def _subckt(text, name):
    """Start and end line numbers of a subcircuit, the .subckt and .ends lines included."""
    lines = text.splitlines()
    start = [n for n, line in enumerate(lines) if re.match(rf"\s*\.subckt\s+{name}\s", line, re.IGNORECASE)]
    if len(start) != 1:
        raise MeasurementError(f"{name}: found {len(start)} definitions")
    for end in range(start[0] + 1, len(lines)):
        if re.match(r"\s*\.ends\b", lines[end], re.IGNORECASE):
            return lines, start[0], end
    raise MeasurementError(f"{name}: no .ends")


def stage_devices(text, line):
    """Name, model, total width and length in metres of every MOS device of a line's stage."""
    lines, start, end = _subckt(text, stage_name(line))
    devices = {}
    for row in lines[start + 1:end]:
        match = DEVICE_LINE.match(row.strip())
        if not match:
            continue
        values = dict(re.findall(r"(\w+)=(\S+)", match["parameters"]))
        try:
            width, length = (_metres(values[key]) for key in ("w", "l"))
        except KeyError as error:
            raise MeasurementError(f"{match['name']}: no {error.args[0]}") from None
        devices[match["name"].lower()] = (match["model"].lower(), width, length)
    missing = [name for name in DEVICES if name not in devices]
    if missing:
        raise MeasurementError(f"{stage_name(line)}: missing {', '.join(missing)}")
    return devices


def _metres(text):
    match = re.fullmatch(r"([0-9.]+(?:e-?\d+)?)(u|n)?", text.strip(), re.IGNORECASE)
    if not match:
        raise MeasurementError(f"size {text!r} is not a number in m, um or nm")
    scale = {"u": 1e-6, "n": 1e-9, None: 1.0}[match[2] and match[2].lower()]
    return float(match[1]) * scale


def _pelgrom(constants, what, model, width, length):
    """A constant over the square root of the gate area in um2."""
    if model not in constants:
        raise MeasurementError(f"no {what} constant for {model}")
    if not (width > 0 and length > 0):
        raise MeasurementError(f"device area must be positive, got {width} x {length}")
    return constants[model] / math.sqrt(width * length * 1e12)


def sigma_vth(model, width, length):
    """Pelgrom's sigma of the threshold voltage, in V, for a device of total width and length in m."""
    return _pelgrom(AVT, "matching", model, width, length)


def sigma_mobility(model, width, length):
    """Sigma of the kit's mobility factor, as a fraction, for a device of total width and length in m."""
    return _pelgrom(AMU, "mobility", model, width, length)


# NETLIST COPIES

def matched_starvers(text, line):
    """A line netlist with the kit's mismatch switched off (mm_ok=0) on the four starvers of its stage."""
    return matched(text, line, STARVERS)


def matched_stages(text, line):
    """A line netlist with the kit's mismatch switched off on every switch and starver of its stage."""
    return matched(text, line, DEVICES)


def matched(text, line, devices):
    lines, start, end = _subckt(text, stage_name(line))
    found = []
    for number in range(start + 1, end):
        match = DEVICE_LINE.match(lines[number].strip())
        if match and match["name"].lower() in devices:
            if "mm_ok" in match["parameters"].lower():
                raise MeasurementError(f"{match['name']}: already sets mm_ok")
            lines[number] = f"{match['name']} {match['drain']} {match['gate']} {match['source']} {match['body']} " \
                            f"{match['model']} {match['parameters']} mm_ok=0"
            found.append(match["name"].lower())
    if sorted(found) != sorted(devices):
        raise MeasurementError(f"{stage_name(line)}: found {found} to match, expected {list(devices)}")
    return "\n".join(lines) + "\n"


def offset_stages(text, line, placements, kind="gate"):
    """A line netlist in which stage k has one device's gate moved by {gate_offset} volts,
    or its length by {length_offset} metres.

    `placements` maps a stage number to a device name. Each such stage instance gets a copy
    of the stage. A gate offset is a source between the device's gate and its net, so the
    device sees its gate net plus the offset, and every other stage is unchanged.
    """
    if kind not in ("gate", "length"):
        raise MeasurementError(f"unknown offset {kind!r}")
    lines, start, end = _subckt(text, stage_name(line))
    body = lines[start:end + 1]
    copies = []
    for device in sorted(set(placements.values())):
        copy = [re.sub(rf"\b{stage_name(line)}\b", f"{stage_name(line)}_{device}", body[0])]
        body[-1] = re.sub(rf"\b{stage_name(line)}\b", f"{stage_name(line)}_{device}", lines[end])
        hit = 0
        for row in body[1:]:
            match = DEVICE_LINE.match(row.strip())
            if match and match["name"].lower() == device and kind == "gate":
                copy.append(f"{match['name']} {match['drain']} offset_gate {match['source']} {match['body']} "
                            f"{match['model']} {match['parameters']}")
                copy.append(f"voffset offset_gate {match['gate']} dc {{gate_offset}}")
                hit += 1
            elif match and match["name"].lower() == device:
                length = _metres(dict(re.findall(r"(\w+)=(\S+)", match["parameters"]))["l"])
                parameters = re.sub(r"\bl=\S+", f"l={{{length:.4e}+length_offset}}", match["parameters"])
                copy.append(f"{match['name']} {match['drain']} {match['gate']} {match['source']} {match['body']} "
                            f"{match['model']} {parameters}")
                hit += 1
            else:
                copy.append(row)
        if hit != 1:
            raise MeasurementError(f"{stage_name(line)}: no device {device}")
        copies += copy
    for stage, device in placements.items():
        pattern = re.compile(rf"^(xstage{stage}\s.*\s){stage_name(line)}\s*$", re.IGNORECASE)
        hits = [n for n, row in enumerate(lines) if pattern.match(row)]
        if len(hits) != 1:
            raise MeasurementError(f"{line} line: found {len(hits)} instances of stage {stage}")
        lines[hits[0]] = pattern.sub(rf"\g<1>{stage_name(line)}_{device}", lines[hits[0]])
    return "\n".join(lines + [""] + copies) + "\n"


# SPREAD

def stage_steps(slow, fast):
    """Steps of (slow - fast) from one tap to the next, from pin-to-tap delays of both lines."""
    slow = _finite_vector(slow, "slow delays", TAPS)
    fast = _finite_vector(fast, "fast delays", TAPS)
    if slow.size != TAPS or fast.size != TAPS:
        raise MeasurementError(f"need {TAPS} taps in each line, got {slow.size} and {fast.size}")
    return np.diff(slow - fast)


def step_sigma(samples):
    """Sigma of the stage step within each sample, pooled over the samples as an rms."""
    variances = [stage_steps(slow, fast).var(ddof=1) for slow, fast in samples]
    if not variances:
        raise MeasurementError("no samples")
    return float(math.sqrt(np.mean(variances)))


def stage_shifts(base, moved, stage):
    """Shifts of the delays of stages k - 1, k and k + 1 between two pin-to-tap ladders.

    Stage k drives tap k, so its delay is tap k less tap k - 1. Stage k - 1 sees stage k's
    input as its load, and stage k + 1 sees its output as its input slope.
    """
    base = _finite_vector(base, "base delays", TAPS)
    moved = _finite_vector(moved, "moved delays", TAPS)
    if base.size != TAPS or moved.size != TAPS:
        raise MeasurementError(f"need {TAPS} taps in each ladder, got {base.size} and {moved.size}")
    if not 2 <= stage <= TAPS - 1:
        raise MeasurementError(f"stage {stage} needs measured stages on both sides")
    change = np.diff(moved) - np.diff(base)
    return tuple(float(change[index]) for index in (stage - 3, stage - 2, stage - 1))


# RUN FOLDERS

def read_lines(path):
    """A sample's lines.csv: pin-to-tap delays of the slow and fast lines in seconds."""
    rows = results.read_table(path, ["tap", "slow_ps", "fast_ps"], {"tap": int})
    if [row["tap"] for row in rows] != list(range(1, TAPS + 1)):
        raise MeasurementError(f"{path}: taps must run 1 to {TAPS} in order")
    slow, fast = (results.column(rows, name) * 1e-12 for name in ("slow_ps", "fast_ps"))
    if np.any(np.diff(slow) <= 0) or np.any(np.diff(fast) <= 0):
        raise MeasurementError(f"{path}: delays must rise from tap to tap")
    return slow, fast


def read_runs(folder):
    """(number, slow, fast) of every sample in a bench's folder; a sample without lines.csv fails."""
    samples = []
    for number, path in results.sample_folders(folder):
        slow, fast = read_lines(os.path.join(path, "lines.csv"))
        samples.append((number, slow, fast))
    return samples
