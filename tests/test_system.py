import os
import subprocess

import numpy as np
import pytest

from gunjit import bench, measure, system
from gunjit.measure import MeasurementError

CASES = os.path.join(os.path.dirname(__file__), "cases")
VDD = 1.2
FIRST = 5e-9


# REPORT

def test_reads_done_and_counts():
    done, counts = system.read_report(os.path.join(CASES, "sequencer_report.txt"))
    assert done == pytest.approx(235.045e-9)
    assert counts == [4] * 8 + [0] * 8


@pytest.mark.parametrize("name", ["sequencer_report_unknown.txt", "sequencer_report_truncated.txt",
                                  "sequencer_report_repeated.txt", "no_such_report.txt"])
def test_an_unreadable_report_fails(name):
    with pytest.raises(MeasurementError):
        system.read_report(os.path.join(CASES, name))


# EXPECTED COUNTS

def test_counts_of_a_lead_in_the_middle_of_code_8():
    assert system.expected_counts(9.5, 4) == [4] * 8 + [0] * 8


def test_counts_at_the_ends_of_the_range():
    assert system.expected_counts(2.5, 3) == [3] + [0] * 15
    assert system.expected_counts(17.6, 2) == [2] * 16
    assert system.expected_counts(1.5, 2) == [0] * 16


def test_a_lead_near_a_threshold_fails():
    with pytest.raises(MeasurementError):
        system.expected_counts(9.9, 4)


def test_count_errors_counts_stages():
    expected = [4] * 8 + [0] * 8
    assert system.count_errors(expected, expected) == 0
    assert system.count_errors([4] * 7 + [0] * 9, expected) == 1
    assert system.count_errors([0] * 8 + [4] * 8, expected) == 16
    with pytest.raises(MeasurementError):
        system.count_errors([4] * 15, expected)


# TIMING

def test_timing_of_a_start_before_edge_1():
    timing = system.Timing(1, 15, 4)
    assert timing.release_edge == 3
    assert timing.captured == [18, 19, 20, 21]
    assert (timing.last_capture_edge, timing.done_edge) == (22, 23)


def test_a_start_at_the_first_edge_fails():
    with pytest.raises(MeasurementError):
        system.Timing(0, 15, 4)


def test_pd_must_return_before_done_and_stay_high():
    time = np.linspace(0, 20e-9, 2001)
    pd = np.where(time > 5.3e-9, VDD, 0.0)
    assert system.power_down_time(time, pd, VDD, 5e-9, 15e-9) == pytest.approx(5.3e-9, abs=2e-11)
    with pytest.raises(MeasurementError):
        system.power_down_time(time, pd, VDD, 5e-9, 5.2e-9)
    dropped = np.where(time > 18e-9, 0.0, pd)
    with pytest.raises(MeasurementError):
        system.power_down_time(time, dropped, VDD, 5e-9, 15e-9)


# CO-SIMULATION
# Ideal sources stand for the macro's ref and q pins, so that the sequencer, its wrapper,
# the bridges and the schedule can be checked in a second.

def cosim(folder, code, timing):
    program = system.build(folder, timing)
    edges = [bench.edge_time(cycle, FIRST) for cycle in range(timing.done_edge + 2)]
    ref = bench.pwl(bench.clock_vector(edges, [0.0] * len(edges), VDD))
    q = "\n".join(f"vq{i} q{i} 0 {VDD if i < code else 0}" for i in range(system.STAGES))
    deck = f"""co-simulation of the sequencer with ideal pins
.param vdd={VDD}
vref ref 0 {ref}
{q}
{system.deck_lines(VDD, program, 10e-9, 40e-9)}
rpd pd_source pd 500
cpd pd 0 30f
.control
set xtrtol={system.TRTOL}
tran 20p {edges[-1]:.6e} 0 0.3n
wrdata pd.txt v(pd)
.endc
.end
"""
    with open(os.path.join(folder, "cosim.sp"), "w") as handle:
        handle.write(deck)
    with open(os.path.join(folder, "cosim.log"), "w") as log:
        subprocess.run(["ngspice", "-b", "cosim.sp"], cwd=folder, stdout=log, stderr=subprocess.STDOUT, check=True,
                       timeout=60)
    data = np.loadtxt(os.path.join(folder, "pd.txt"))
    return edges, data[:, 0], data[:, 1]


@pytest.mark.parametrize("code", [8, 3])
def test_the_sequencer_counts_the_q_pins(tmp_path, code):
    timing = system.Timing(1, 15, 4)
    edges, time, pd = cosim(str(tmp_path), code, timing)
    system.check_log(str(tmp_path / "cosim.log"))
    done, counts = system.read_report(str(tmp_path / system.REPORT))
    assert counts == [4] * code + [0] * (16 - code)
    assert edges[timing.done_edge] < done < edges[timing.done_edge] + 1e-9

    release = measure.crossing(time, pd, VDD / 2, rising=False, after=10e-9)
    assert edges[timing.release_edge] < release < edges[timing.release_edge] + 1e-9
    rise = system.power_down_time(time, pd, VDD, edges[timing.last_capture_edge], done)
    assert rise < edges[timing.last_capture_edge] + 1e-9
    assert pd[0] > 0.99 * VDD
