import types

import numpy as np
import pytest

from gunjit import bench, measure, transitions

VDD = 1.2
CORNER = types.SimpleNamespace(vdd=VDD)


class Macro:
    """Stands in for a paused ngspice session: latch i reads 1 on a cycle whose lead passes its threshold.

    The lead of each cycle is taken from the cut clock's last PWL, as the run would see it.
    `sign` = -1 swaps the sign of the decision, and a lead within `undecided` of a
    threshold leaves q between the logic levels.
    """

    def __init__(self, thresholds, sign=1, undecided=0.0):
        self.thresholds = thresholds
        self.sign = sign
        self.undecided = undecided
        self.cut = self.ref = None
        self.time = 0.0

    def command(self, text):
        pass

    def alter_pwl(self, source, points):
        rises = [time for (time, value), (_, following) in zip(points, points[1:]) if value == 0 and following == VDD]
        if source == "vcut":
            self.cut = rises
        else:
            self.ref = rises

    def resume_paused(self, pause):
        self.time = pause

    def waveforms(self, path, vectors):
        edge = max(rise for rise in self.ref if rise <= self.time)
        lead = edge - min(self.cut, key=lambda rise: abs(rise - edge))
        columns = {"time": np.array([self.time - 1e-9, self.time + 1e-9])}
        for name in vectors:
            threshold = self.thresholds.get(name)
            if threshold is None:
                level = 0.0
            elif abs(lead - threshold) < self.undecided:
                level = VDD / 2
            else:
                level = VDD if self.sign * (lead - threshold) > 0 else 0.0
            columns[name] = np.full(2, level)
        return columns


def run(macro, centres):
    return transitions.bisect(macro, CORNER, [3, 4], 3, centres)


def test_both_transitions_found_within_the_final_bracket():
    macro = Macro({"v(q0)": 16.3e-12, "v(q15)": 165.2e-12})
    (first, last), first_probe = run(macro, [19.0e-12, 170.0e-12])
    resolution = transitions.BRACKET / 2 ** (transitions.PROBES - 1) / 2
    assert abs(first - 16.3e-12) <= resolution
    assert abs(last - 165.2e-12) <= resolution
    assert first_probe == pytest.approx(bench.burst_edge(2, 0) + bench.MEASURED_EDGE * bench.PERIOD)


def test_each_latch_answers_for_its_own_transition():
    # thresholds swapped between the latches would move both results by about 150 ps
    macro = Macro({"v(q0)": 165.2e-12, "v(q15)": 16.3e-12})
    with pytest.raises(measure.MeasurementError, match="latch 1"):
        run(macro, [19.0e-12, 170.0e-12])


@pytest.mark.parametrize("threshold", [185.0e-12, 151.0e-12, 137.0e-12])
def test_a_transition_outside_the_first_bracket_is_followed(threshold):
    # 15 ps above, 19 ps and 33 ps below the model's figure: one and two window moves
    macro = Macro({"v(q0)": 16.3e-12, "v(q15)": threshold})
    (first, last), _ = run(macro, [19.0e-12, 170.0e-12])
    resolution = transitions.BRACKET / 2 ** (transitions.PROBES - 1) / 2
    assert abs(first - 16.3e-12) <= resolution
    assert abs(last - threshold) <= resolution
    assert macro.time < transitions.stop_time()


def test_the_probes_follow_each_other_on_consecutive_edges():
    macro = Macro({"v(q0)": 16.3e-12, "v(q15)": 137.0e-12})
    pauses = []
    resume = macro.resume_paused
    macro.resume_paused = lambda pause: (pauses.append(pause), resume(pause))
    run(macro, [19.0e-12, 170.0e-12])
    assert np.allclose(np.diff(pauses), bench.PERIOD)
    assert len(pauses) == transitions.PROBES * 4      # one window for latch 1, three for latch 16


@pytest.mark.parametrize("threshold, bit", [(205.0e-12, 0), (135.0e-12, 1)])
def test_a_transition_beyond_the_last_window_is_refused(threshold, bit):
    assert transitions.REACH == pytest.approx(34e-12)
    macro = Macro({"v(q0)": 16.3e-12, "v(q15)": threshold})
    with pytest.raises(measure.MeasurementError, match=f"latch 16: every probe read {bit}, "):
        run(macro, [19.0e-12, 170.0e-12])


def test_a_swapped_sign_is_refused():
    macro = Macro({"v(q0)": 16.3e-12, "v(q15)": 165.2e-12}, sign=-1)
    with pytest.raises(measure.MeasurementError, match="every probe read"):
        run(macro, [19.0e-12, 170.0e-12])


def test_an_undecided_latch_is_taken_at_its_lead():
    macro = Macro({"v(q0)": 19.0e-12, "v(q15)": 165.2e-12}, undecided=0.1e-12)
    (first, _), _ = run(macro, [19.0e-12, 170.0e-12])
    assert first == pytest.approx(19.0e-12)
