import contextlib
import types

import numpy as np
import pytest

from gunjit import bench, latch, measure

VDD = 1.2
CORNER = types.SimpleNamespace(vdd=VDD, name="typ")
RAMP = 100e-12
TAP_DELAY = 100e-12


def ramp(time, crossings, high=latch.TAP_HIGH):
    """A clock that crosses half the supply upwards at each crossing and stays high for `high`."""
    points = [(0.0, 0.0)]
    for crossing in crossings:
        points += [(crossing - RAMP / 2, 0.0), (crossing + RAMP / 2, VDD),
                   (crossing + high, VDD), (crossing + high + RAMP, 0.0)]
    return np.interp(time, *zip(*points))


def decisions(time, refs, bits, settles, start=0):
    """q holding `start`, then taking each bit once its settling time after its ref crossing has passed."""
    level = np.full(time.size, float(start) * VDD)
    for ref, bit, settle in zip(refs, bits, settles):
        level[time >= ref + settle] = bit * VDD
    return level


# DECISION MEMORY

def memory_columns(leads, bits, settles, start=0):
    time = np.arange(0.0, latch.WARM_EDGE + latch.MEMORY_PERIOD * len(latch.MEMORY_SEQUENCE), 1e-12)
    edges = latch.WARM_EDGE + latch.MEMORY_PERIOD * np.arange(len(latch.MEMORY_SEQUENCE))
    refs = edges + TAP_DELAY
    return {"time": time, "v(r16)": ramp(time, refs), "v(c16)": ramp(time, refs - np.asarray(leads)),
            "v(q15)": decisions(time, refs, bits, settles, start)}


def test_memory_edges_read_lead_bit_and_settling():
    leads = [-60e-12, 60e-12, -3.25e-12, -60e-12, 4.5e-12]
    bits = [0, 1, 1, 0, 0]
    settles = [0.4e-9, 0.5e-9, 1.75e-9, 0.6e-9, 0.3e-9]
    rows = latch.memory_edges(memory_columns(leads, bits, settles), VDD)
    assert [row[0] for row in rows] == pytest.approx(leads, abs=1e-15)
    assert [row[1] for row in rows] == bits
    # q did not move on the first and last edges, so they take no time
    assert [row[2] for row in rows] == pytest.approx([0.0, 0.5e-9, 0.0, 0.6e-9, 0.0], abs=2e-12)


def test_memory_edges_refuse_a_missing_or_undecided_output():
    columns = memory_columns([0.0] * 5, [0, 1, 0, 1, 0], [0.5e-9] * 5)
    del columns["v(q15)"]
    with pytest.raises(measure.MeasurementError, match="v\\(q15\\)"):
        latch.memory_edges(columns, VDD)
    columns = memory_columns([0.0] * 5, [0, 1, 0, 1, 0], [0.5e-9] * 5)
    columns["v(q15)"][:] = VDD / 2
    with pytest.raises(measure.MeasurementError, match="not a logic level"):
        latch.memory_edges(columns, VDD)


class MemoryCell:
    """Stands in for the memory run: latch 16 reads 1 where the pin lead passes its flip.

    The flip after a 1 and after a 0 may differ. Pin leads are the source leads plus `skew`.
    """

    def __init__(self, after_one, after_zero, skew=-17e-12):
        self.flips = {1: after_one, 0: after_zero}
        self.skew = skew
        self.parameters = {}

    def alter(self, **parameters):
        self.parameters.update({name: float(value) for name, value in parameters.items()})

    def tran(self, *arguments):
        pass

    def waveforms(self, path, vectors):
        sources = {"-far": -latch.FAR, "far": latch.FAR}
        leads, bits, previous = [], [], 0
        for name in latch.MEMORY_SEQUENCE:
            lead = sources.get(name, self.parameters.get(name)) + self.skew
            bit = int(lead > self.flips[previous])
            leads.append(lead)
            bits.append(bit)
            previous = bit
        return memory_columns(leads, bits, [0.5e-9] * len(leads))


def run_memory(monkeypatch, cell, **options):
    monkeypatch.setattr(bench, "start", lambda corner, name, deck: contextlib.nullcontext(cell))
    monkeypatch.setattr(latch, "memory_deck", lambda corner: "")
    return latch.memory_flips(CORNER, **options)


def test_memory_flips_found_in_each_order(monkeypatch):
    for after_one, after_zero in ((-19.30e-12, -19.05e-12), (-19.05e-12, -19.30e-12)):
        flips = run_memory(monkeypatch, MemoryCell(after_one, after_zero))
        assert flips["resolution"] == pytest.approx(200e-12 / 2 ** latch.MEMORY_STEPS)
        assert flips["lead_one"] == pytest.approx(after_one, abs=flips["resolution"])
        assert flips["lead_zero"] == pytest.approx(after_zero, abs=flips["resolution"])
        assert flips["lead_one_source"] - flips["lead_zero_source"] == pytest.approx(after_one - after_zero,
                                                                                  abs=2 * flips["resolution"])
        assert flips["settle"] == pytest.approx(0.5e-9, abs=2e-12)


def test_memory_flip_outside_the_bracket_is_refused(monkeypatch):
    with pytest.raises(measure.MeasurementError, match="does not hold the flip"):
        run_memory(monkeypatch, MemoryCell(100e-12, -19e-12, skew=0.0))


# OFFSETS

class Fixture:
    """Stands in for the offset fixture: cell i flips at pin lead flips[i], and out_p - out_m
    grows from its lead's distance to the flip."""

    def __init__(self, flips, skew=-17e-12):
        self.flips = np.asarray(flips)
        self.skew = skew
        self.parameters = {}
        self.transients = 0

    def alter(self, **parameters):
        self.parameters.update({name: float(value) for name, value in parameters.items()})

    def tran(self, *arguments):
        self.transients += 1

    def waveforms(self, path, vectors):
        time = np.arange(0.0, latch.stop_time(), 2e-12)
        refs = latch.edge_times() + TAP_DELAY
        columns = {"time": time}
        for index, flip in enumerate(self.flips):
            centre, step = self.parameters[f"centre{index + 1}"], self.parameters[f"step{index + 1}"]
            leads = centre + step * latch.LEADS + self.skew
            leads = np.concatenate([[leads[0] - latch.WARM_AWAY], leads])
            bits = (leads > flip).astype(int)
            columns[f"v(r{index + 1})"] = ramp(time, refs)
            columns[f"v(c{index + 1})"] = ramp(time, refs - leads)
            columns[f"v(q{index})"] = decisions(time, refs, bits, [0.6e-9] * len(bits))
            difference = np.zeros(time.size)
            for ref, lead in zip(refs, leads):
                window = (time >= ref) & (time < ref + 1.5e-9)
                growth = 1e9 * (lead - flip) * np.exp((time[window] - ref) / 100e-12)
                difference[window] = np.clip(growth, -VDD, VDD)
            columns[f"v(xlatches.xcell{index + 1}.out_p)"] = np.maximum(difference, 0.0)
            columns[f"v(xlatches.xcell{index + 1}.out_m)"] = np.maximum(-difference, 0.0)
        return columns


def run_offsets(monkeypatch, fixture, **options):
    monkeypatch.setattr(bench, "start", lambda corner, name, deck: contextlib.nullcontext(fixture))
    monkeypatch.setattr(latch, "offset_deck", lambda corner: "")
    return latch.latch_offsets(CORNER, **options)


def test_offsets_found_near_and_far_from_the_first_row(monkeypatch):
    flips = np.linspace(-21e-12, -14e-12, bench.TAPS)
    flips[3] = -55e-12                                  # beyond the first row, found after a move
    flips[9] = 12e-12
    fixture = Fixture(flips)
    offsets = run_offsets(monkeypatch, fixture)
    assert offsets == pytest.approx(flips, abs=0.02e-12)
    assert fixture.transients <= latch.PASSES


def test_offsets_without_refinement_take_one_transient(monkeypatch):
    flips = np.linspace(-21e-12, -14e-12, bench.TAPS)
    fixture = Fixture(flips)
    offsets = run_offsets(monkeypatch, fixture, refine=False)
    assert offsets == pytest.approx(flips, abs=0.02e-12)
    assert fixture.transients == 1


def test_a_cell_without_a_flip_fails_by_name_and_sample(monkeypatch):
    monkeypatch.setenv("SIGNOFF_SEED", "17")
    flips = np.linspace(-21e-12, -14e-12, bench.TAPS)
    flips[6] = 1e-9
    with pytest.raises(measure.MeasurementError, match=r"typ, sample 17: .*latch 6: decisions \[0, 0, 0, 0, 0\]"):
        run_offsets(monkeypatch, Fixture(flips))


def test_a_flip_between_two_rows_is_found(monkeypatch):
    # a first row just below the flip and a moved row just above it would leave it in the gap
    flips = np.linspace(-21e-12, -14e-12, bench.TAPS)
    flips[7] = -17e-12 + 14e-12
    fixture = Fixture(flips)
    offsets = run_offsets(monkeypatch, fixture, refine=False)
    assert offsets == pytest.approx(flips, abs=0.02e-12)
