import types

import numpy as np
import pytest

from gunjit import bench, measure

VDD = 1.2
CORNER = types.SimpleNamespace(vdd=VDD)
STEP = 10e-12
EDGE = 100e-9


def clock(time, edges):
    """A ref pin high for half of each period from each edge, with 50 ps ramps."""
    voltage = np.zeros_like(time)
    for edge in edges:
        rise = np.clip((time - edge) / 50e-12, 0, 1)
        fall = np.clip((time - edge - bench.PERIOD / 2) / 50e-12, 0, 1)
        voltage = np.maximum(voltage, VDD * (rise - fall))
    return voltage


def columns(q_changes, stop=EDGE + 1.3 * bench.PERIOD):
    """Sixteen q outputs, each low until its change time (None: never) and high after."""
    time = np.arange(0, stop, STEP)
    result = {"time": time, "v(ref)": clock(time, [EDGE, EDGE + bench.PERIOD])}
    for index, name in enumerate(bench.q_saves()):
        change = q_changes[index]
        result[name] = np.zeros_like(time) if change is None else VDD * np.clip((time - change) / 30e-12, 0, 1)
    return result


def test_a_late_decision_counts_at_the_next_rising_edge():
    # latch 4 decides 7 ns after the edge, after the falling edge but before the next rising one
    changes = [EDGE + 1e-9] * 4 + [EDGE + 7e-9] + [None] * 11
    assert bench.read_codes(columns(changes), CORNER, [EDGE]) == [5]


def test_a_decision_after_the_next_edge_is_not_counted():
    changes = [EDGE + 1e-9] * 3 + [EDGE + bench.PERIOD + 0.5e-9] + [None] * 12
    assert bench.read_codes(columns(changes), CORNER, [EDGE]) == [3]


def test_an_output_moving_across_the_capture_counts_both_ways():
    changes = [EDGE + 1e-9] * 6 + [EDGE + bench.PERIOD + 0.02e-9] + [None] * 9
    assert bench.read_codes(columns(changes), CORNER, [EDGE]) == [(6, 7)]


def test_a_run_that_ends_before_the_capture_fails():
    changes = [EDGE + 1e-9] * 2 + [None] * 14
    with pytest.raises(measure.MeasurementError):
        bench.read_codes(columns(changes, stop=EDGE + 0.9 * bench.PERIOD), CORNER, [EDGE])
