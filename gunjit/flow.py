"""Figures of the sequencer's routed design: corner-scaled parasitics, slack and violations."""

import json
import re


class FlowError(ValueError):
    """A report or file that no figure can honestly be read from."""


# PARASITICS

def _scaled(value, factor, where):
    try:
        number = float(value)
    except ValueError:
        raise FlowError(f"{where}: capacitance {value!r} is not a number") from None
    return f"{number * factor:.6g}"


def scale_spef_capacitance(text, factor):
    """The SPEF text with every net's total and every ground and coupling capacitor scaled.

    Resistances and everything else are left as they are.
    """
    if not factor > 0:
        raise FlowError(f"capacitance factor {factor} is not positive")
    lines = text.splitlines(keepends=True)
    section = None
    nets = 0
    capacitors = 0
    for number, line in enumerate(lines):
        fields = line.split()
        if not fields:
            continue
        where = f"SPEF line {number + 1}"
        keyword = fields[0]
        if keyword == "*D_NET":
            if len(fields) != 3:
                raise FlowError(f"{where}: a *D_NET line needs a name and a total capacitance")
            lines[number] = f"*D_NET {fields[1]} {_scaled(fields[2], factor, where)}\n"
            nets += 1
            section = None
        elif keyword in ("*CONN", "*CAP", "*RES", "*INDUC", "*END"):
            section = keyword
        elif keyword.startswith("*") and not keyword[1:].isdigit():
            section = None
        elif section == "*CAP":
            # index, node, value or index, node, node, value
            if len(fields) not in (3, 4):
                raise FlowError(f"{where}: a capacitor needs an index, one or two nodes and a value")
            lines[number] = " ".join(fields[:-1] + [_scaled(fields[-1], factor, where)]) + "\n"
            capacitors += 1
    if nets == 0 or capacitors == 0:
        raise FlowError("the SPEF holds no net with capacitors")
    return "".join(lines)


# SLACK

def worst_slacks(log):
    """The setup and hold worst slacks (ns) that the timing script printed as 'slack setup X'."""
    found = {}
    for line in log.splitlines():
        match = re.fullmatch(r"slack (setup|hold) (\S+)", line.strip())
        if not match:
            continue
        kind, value = match.groups()
        if kind in found:
            raise FlowError(f"{kind} slack printed twice")
        try:
            found[kind] = float(value)
        except ValueError:
            raise FlowError(f"{kind} slack {value!r} is not a number") from None
        if abs(found[kind]) > 1e6:
            raise FlowError(f"{kind} slack {value} is no slack: the paths are not timed")
    for kind in ("setup", "hold"):
        if kind not in found:
            raise FlowError(f"no {kind} slack in the timing log")
    return found["setup"], found["hold"]


def unannotated_drivers(log):
    """The number of loaded nets without parasitics that the timing script printed."""
    counts = re.findall(r"^unannotated drivers (\d+)$", log, flags=re.MULTILINE)
    if len(counts) != 1:
        raise FlowError("no single count of unannotated drivers in the timing log")
    return int(counts[0])


# VIOLATIONS

DRC_ERRORS = "detailedroute__route__drc_errors"
ANTENNA_NETS = "detailedroute__antenna__violating__nets"


def route_violations(metrics_text, drc_report_text):
    """Routing DRC errors plus nets that break the antenna rule, from the router's metrics.

    The DRC report must be there. Where it lists more violations than the metrics count,
    the report's count is taken.
    """
    try:
        metrics = json.loads(metrics_text)
    except json.JSONDecodeError as error:
        raise FlowError(f"route metrics: not JSON ({error})") from None
    values = []
    for key in (DRC_ERRORS, ANTENNA_NETS):
        value = metrics.get(key) if isinstance(metrics, dict) else None
        if isinstance(value, bool) or not isinstance(value, int) or value < 0:
            raise FlowError(f"route metrics: no count under {key}")
        values.append(value)
    drc_errors, antenna_nets = values
    if drc_report_text is None:
        raise FlowError("no routing DRC report")
    listed = len(re.findall(r"^\s*violation type:", drc_report_text, flags=re.MULTILINE))
    return max(drc_errors, listed) + antenna_nets
