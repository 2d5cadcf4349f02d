import json

import pytest

from gunjit import flow
from gunjit.flow import FlowError

CASES = "tests/cases/"


def spef():
    with open(CASES + "route_two_nets.spef") as handle:
        return handle.read()


def capacitors(text):
    """Each net's total, then each capacitor's value, in the order of the file."""
    values = []
    section = None
    for line in text.splitlines():
        fields = line.split()
        if not fields:
            continue
        if fields[0] == "*D_NET":
            values.append(float(fields[2]))
        elif fields[0].startswith("*") and not fields[0][1:].isdigit():
            section = fields[0]
        elif section == "*CAP":
            values.append(float(fields[-1]))
    return values


# PARASITICS

def test_capacitance_scaled_at_the_slow_corner():
    scaled = flow.scale_spef_capacitance(spef(), 1.2)
    assert capacitors(scaled) == pytest.approx([0.006, 0.0012, 0.0024, 0.0024,
                                                0.003, 0.0006, 0.0024])


def test_capacitance_scaled_at_the_fast_corner():
    scaled = flow.scale_spef_capacitance(spef(), 0.8)
    assert capacitors(scaled) == pytest.approx([0.004, 0.0008, 0.0016, 0.0016,
                                                0.002, 0.0004, 0.0016])


def test_resistance_and_names_left_alone():
    original = spef().splitlines()
    scaled = flow.scale_spef_capacitance(spef(), 1.2).splitlines()
    assert len(scaled) == len(original)
    changed = [number for number, (a, b) in enumerate(zip(original, scaled)) if a != b]
    assert len(changed) == 7
    assert "1 a *1:1 10.5" in scaled
    assert "*1 a" in scaled


def test_garbled_capacitor_fails():
    with pytest.raises(FlowError):
        flow.scale_spef_capacitance(spef().replace("2 *3:A 0.002", "2 *3:A 0.0O2"), 1.2)
    with pytest.raises(FlowError):
        flow.scale_spef_capacitance(spef().replace("2 *3:A 0.002", "2 *3:A"), 1.2)


def test_spef_without_nets_fails():
    header = spef().split("*D_NET")[0]
    with pytest.raises(FlowError):
        flow.scale_spef_capacitance(header, 1.2)
    with pytest.raises(FlowError):
        flow.scale_spef_capacitance("", 1.2)


def test_factor_must_be_positive():
    with pytest.raises(FlowError):
        flow.scale_spef_capacitance(spef(), 0.0)


# SLACK

def test_slacks_read_in_either_order():
    assert flow.worst_slacks("x\nslack setup 1.403\nslack hold -0.106\n") == (1.403, -0.106)
    assert flow.worst_slacks("slack hold 0.121\nslack setup 2.041\n") == (2.041, 0.121)


def test_missing_or_garbled_slack_fails():
    with pytest.raises(FlowError):
        flow.worst_slacks("slack setup 1.4\n")
    with pytest.raises(FlowError):
        flow.worst_slacks("slack setup 1.4\nslack hold abc\n")
    with pytest.raises(FlowError):
        flow.worst_slacks("slack setup 1.4\nslack setup 1.5\nslack hold 0.1\n")


def test_untimed_design_fails():
    # OpenSTA prints a huge slack when no path is timed
    with pytest.raises(FlowError):
        flow.worst_slacks("slack setup 1e+30\nslack hold 1e+30\n")


def test_unannotated_drivers():
    assert flow.unannotated_drivers("unannotated drivers 0\n") == 0
    assert flow.unannotated_drivers("no parasitics on x/Y\nunannotated drivers 3\n") == 3
    with pytest.raises(FlowError):
        flow.unannotated_drivers("Found 3 unannotated drivers.\n")
    with pytest.raises(FlowError):
        flow.unannotated_drivers("unannotated drivers 0\nunannotated drivers 2\n")


# VIOLATIONS

def metrics(drc, antenna):
    return json.dumps({flow.DRC_ERRORS: drc, flow.ANTENNA_NETS: antenna,
                       "detailedroute__route__wirelength": 70456})


def test_violations_add_drc_errors_and_antenna_nets():
    assert flow.route_violations(metrics(0, 0), "") == 0
    assert flow.route_violations(metrics(3, 2), "") == 5
    assert flow.route_violations(metrics(0, 4), "") == 4


def test_report_with_more_violations_wins():
    with open(CASES + "route_drc_three.rpt") as handle:
        report = handle.read()
    assert flow.route_violations(metrics(0, 1), report) == 4
    assert flow.route_violations(metrics(5, 1), report) == 6


def test_missing_report_or_metric_fails():
    with pytest.raises(FlowError):
        flow.route_violations(metrics(0, 0), None)
    with pytest.raises(FlowError):
        flow.route_violations(json.dumps({flow.DRC_ERRORS: 0}), "")
    with pytest.raises(FlowError):
        flow.route_violations(metrics(True, 0), "")
    with pytest.raises(FlowError):
        flow.route_violations(metrics("0", 0), "")
    with pytest.raises(FlowError):
        flow.route_violations("{not json", "")
