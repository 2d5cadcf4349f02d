import importlib.util
import os
import types

import numpy as np
import pytest

from gunjit import bench, measure

VDD = 1.2
CORNER = types.SimpleNamespace(vdd=VDD)
ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))


def load_decode():
    spec = importlib.util.spec_from_file_location("decode_bench", os.path.join(ROOT, "benches", "decode.py"))
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


class Paused:
    """Records what a paused session is told."""

    def __init__(self):
        self.commands, self.sources, self.pauses = [], {}, []

    def resume_paused(self, pause):
        self.pauses.append(pause)

    def command(self, text):
        self.commands.append(text)

    def alter_pwl(self, source, points):
        self.sources[source] = points


def rises_and_falls(points):
    rises = [time for (time, value), (_, following) in zip(points, points[1:]) if value == 0 and following == VDD]
    falls = [time for (time, value), (_, following) in zip(points, points[1:]) if value == VDD and following == 0]
    return np.array(rises), np.array(falls)


# CLOCKS

def test_each_cycle_keeps_its_own_high_time():
    points = bench.clock_vector([100e-9, 110e-9], [20e-12, 0.0], VDD, [0.35, 0.65])
    rises, falls = rises_and_falls(points)
    assert rises == pytest.approx([100e-9 - 20e-12, 110e-9], abs=1e-15)
    assert falls - rises == pytest.approx([3.5e-9, 6.5e-9], abs=1e-15)


def test_a_high_time_missing_for_a_cycle_fails():
    with pytest.raises(measure.MeasurementError):
        bench.clock_vector([100e-9, 110e-9], [0.0, 0.0], VDD, [0.35])


def test_deck_gives_each_pin_its_own_high_time():
    body = bench._deck(types.SimpleNamespace(header="h", netlist="n"), "t", ["v(q0)"], "", [100e-9], "0.35", "0.65",
                       None, bench.RELEASE)
    cut = next(line for line in body.splitlines() if line.startswith("vcut"))
    ref = next(line for line in body.splitlines() if line.startswith("vref"))
    assert "0.35*" in cut and "0.65*" not in cut
    assert "0.65*" in ref and "0.35*" not in ref


# AFTER A TRIM SEARCH

def test_a_restart_powers_down_sets_the_code_in_power_down_and_releases():
    session = Paused()
    first, warm_up = bench.restart_at_code(session, CORNER, [3, 4], 3, measured=0)
    down = bench.burst_edge(1, 0) + bench.PERIOD
    assert warm_up == bench.MEASURED_EDGE
    assert first == pytest.approx(down + bench.POWER_DOWN + bench.SETTLE)
    times, levels = zip(*session.sources["vpd"])
    assert np.interp(down - 1e-9, times, levels) == 0.0
    assert np.interp(down + bench.POWER_DOWN / 2, times, levels) == VDD
    assert np.interp(down + bench.POWER_DOWN + 1e-9, times, levels) == 0.0
    # the trim moves once pd is high again
    assert session.pauses == [down + bench.TRIM_SET]
    assert session.commands == ["alter vtrim0 dc = 1.2", "alter vtrim1 dc = 1.2", "alter vtrim2 dc = 0.0"]


def test_a_search_that_visited_nothing_fails():
    with pytest.raises(measure.MeasurementError):
        bench.restart_at_code(Paused(), CORNER, [], 3)


def test_new_clocks_keep_the_bursts_and_give_each_pin_its_high_times():
    session = Paused()
    edges = [bench.burst_edge(2) + n * bench.PERIOD for n in range(2)]
    bench.set_clocks(session, CORNER, [3, 4], edges, [30e-12, 50e-12], [0.35, 0.5], [0.5, 0.65])
    cut_rises, cut_falls = rises_and_falls(session.sources["vcut"])
    ref_rises, ref_falls = rises_and_falls(session.sources["vref"])
    bursts = bench.burst_edges()[:2 * (bench.MEASURED_EDGE + 1)]
    assert ref_rises == pytest.approx(bursts + edges, abs=1e-15)
    assert ref_rises - cut_rises == pytest.approx([0.0] * len(bursts) + [30e-12, 50e-12], abs=1e-15)
    assert (cut_falls - cut_rises)[-2:] == pytest.approx([3.5e-9, 5e-9], abs=1e-15)
    assert (ref_falls - ref_rises)[-2:] == pytest.approx([5e-9, 6.5e-9], abs=1e-15)


# DECODE SCHEDULE

def test_duty_cases_spread_over_the_range():
    decode = load_decode()
    cycles = decode.schedule(2)
    assert cycles[:2] == [(0.5, 0.5, 0.0, None)] * 2 and cycles[-1] == (0.5, 0.5, 0.0, None)
    duty = [(cut, ref, offset) for cut, ref, offset, order in cycles if order == "duty"]
    assert all((cut, ref) != (0.5, 0.5) for cut, ref, _ in duty)
    codes = sorted(int(offset - 1.5) for _, _, offset in duty)
    assert codes == [0, 1, 2, 3, 6, 7, 8, 9, 13, 14, 15, 16]
    for case in decode.DUTY_CASES:
        offsets = [offset for cut, ref, offset in duty if (cut, ref) == case]
        assert min(offsets) < 5 and max(offsets) > 14


def test_offsets_change_from_cycle_to_cycle():
    cycles = load_decode().schedule(0)
    measured = [n for n, cycle in enumerate(cycles) if cycle[3] is not None]
    assert measured[0] == 0
    assert all(cycles[n - 1][2] != cycles[n][2] for n in measured[1:])


def test_the_first_decoded_cycle_is_the_first_upward_step():
    decode = load_decode()
    cycles = decode.schedule(2)
    assert cycles[2] == (0.5, 0.5, decode.offsets_lsb()[0], "up")


def test_steps_run_both_ways_over_the_same_offsets():
    decode = load_decode()
    cycles = decode.schedule(2)
    steps = {order: [offset for _, _, offset, name in cycles if name == order] for order in ("up", "down")}
    assert np.all(np.diff(steps["up"]) > 0) and np.all(np.diff(steps["down"]) < 0)
    assert steps["down"] == steps["up"][::-1] and len(steps["up"]) == decode.STEPS
    first_down = next(n for n, cycle in enumerate(cycles) if cycle[3] == "down")
    last_up = max(n for n, cycle in enumerate(cycles) if cycle[3] in ("up", "band"))
    assert first_down == last_up + 2
    assert cycles[first_down - 1][2] > 18 and cycles[first_down - 1][3] is None
    assert min(steps["up"]) > 1 and max(steps["up"]) < 18


def test_band_rises_just_below_the_top_codes_within_the_upward_steps():
    decode = load_decode()
    cycles = decode.schedule(2)
    rising = [(n, cycle) for n, cycle in enumerate(cycles) if cycle[3] in ("up", "band")]
    assert [n for n, _ in rising] == list(range(2, 2 + len(rising)))
    assert np.all(np.diff([cycle[2] for _, cycle in rising]) > 0)
    band = [n for n, cycle in enumerate(cycles) if cycle[3] == "band"]
    offsets = np.array([cycles[n][2] for n in band])
    assert len(offsets) == 10 and cycles[band[0] - 1][3] == "up" and cycles[band[0] - 1][2] < 15
    for code in (15, 16):
        near = offsets[(offsets > code) & (offsets < code + 1)]
        assert near.min() == pytest.approx(code + 0.35) and near.max() == pytest.approx(code + 0.47)
    assert all(cycles[n][:2] == (0.5, 0.5) for n in band)
    assert len(cycles) == 2 + 18 + 10 + 1 + 18 + 12 + 1


# CLOCKING SWEEP

def load_clocking():
    spec = importlib.util.spec_from_file_location("clocking_bench", os.path.join(ROOT, "benches", "clocking.py"))
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


def test_clocking_blocks_keep_their_period_and_high_times():
    clocking = load_clocking()
    cycles = clocking.schedule()
    at_200 = [cycle for cycle in cycles if abs(cycle[0] - 5e-9) < 1e-15]
    assert len(at_200) == clocking.WARM_UP + len(clocking.OFFSETS_LSB)
    assert all(cut == pytest.approx(2.5e-9) and ref == pytest.approx(2.5e-9) for _, cut, ref, _ in at_200)
    short_cut = [cycle for cycle in cycles if cycle[1] == pytest.approx(1.5e-9) and cycle[0] == pytest.approx(10e-9)]
    assert [offset for _, _, _, offset in short_cut] == [None] * clocking.WARM_UP + list(clocking.OFFSETS_LSB)
    assert cycles[-1][3] is None


def test_a_faster_clock_is_captured_on_its_own_next_edge():
    # ref at 200 MHz: q decided 4 ns after the edge counts at the edge 5 ns later
    time = np.arange(0, 130e-9, 10e-12)
    edges = [100e-9, 105e-9, 110e-9]
    ref = np.zeros_like(time)
    for edge in edges:
        ref = np.maximum(ref, VDD * (np.clip((time - edge) / 50e-12, 0, 1) - np.clip((time - edge - 2.5e-9) / 50e-12, 0, 1)))
    columns = {"time": time, "v(ref)": ref}
    for index, name in enumerate(bench.q_saves()):
        change = 104e-9 if index < 3 else (106e-9 if index < 5 else None)
        columns[name] = np.zeros_like(time) if change is None else VDD * np.clip((time - change) / 30e-12, 0, 1)
    assert bench.read_codes(columns, CORNER, [100e-9], [5e-9]) == [3]
    assert bench.read_codes(columns, CORNER, [100e-9]) == [5]
    with pytest.raises(measure.MeasurementError):
        bench.read_codes(columns, CORNER, [100e-9], [5e-9, 5e-9])
