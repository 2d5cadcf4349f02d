import math

import numpy as np
import pytest

from gunjit import measure
from gunjit.measure import MeasurementError

LSB = 10e-12


# EDGES

def test_crossing_of_a_ramp():
    time = np.array([0.0, 1e-9, 2e-9, 3e-9])
    voltage = np.array([0.0, 0.0, 1.2, 1.2])
    assert measure.crossing(time, voltage, 0.6) == pytest.approx(1.5e-9, abs=1e-15)
    assert measure.crossing(time, voltage, 0.3) == pytest.approx(1.25e-9, abs=1e-15)


def test_crossing_tells_rising_from_falling():
    time = np.array([0.0, 1e-9, 2e-9, 3e-9, 4e-9])
    voltage = np.array([1.2, 0.0, 0.0, 1.2, 1.2])
    assert measure.crossing(time, voltage, 0.6, rising=False) == pytest.approx(0.5e-9)
    assert measure.crossing(time, voltage, 0.6, rising=True) == pytest.approx(2.5e-9)


def test_crossing_after_skips_earlier_edges():
    time = np.arange(6) * 1e-9
    voltage = np.array([0, 1.2, 0, 1.2, 1.2, 1.2])
    assert measure.crossing(time, voltage, 0.6, after=1e-9) == pytest.approx(2.5e-9)


def test_crossing_missing_edge_fails():
    with pytest.raises(MeasurementError):
        measure.crossing([0, 1e-9], [0, 0.2], 0.6)


def test_crossing_garbled_input_fails():
    with pytest.raises(MeasurementError):
        measure.crossing([0, 1e-9, 2e-9], [0, float("nan"), 1.2], 0.6)
    with pytest.raises(MeasurementError):
        measure.crossing([0, 2e-9, 1e-9], [0, 1.2, 1.2], 0.6)
    with pytest.raises(MeasurementError):
        measure.crossing([0, 1e-9], [0, 1.2, 1.2], 0.6)


# LSB AND THRESHOLDS

def test_lsb_fit_known_slope():
    positions = 3e-12 + LSB * np.arange(16)
    assert measure.lsb_fit(positions) == pytest.approx(LSB, rel=1e-9)
    assert measure.lsb_fit(2 * positions) == pytest.approx(2 * LSB, rel=1e-9)


def test_thresholds_sign_follows_the_slow_line():
    index = np.arange(1, 17)
    cut = 95e-12 * (index + 1)        # slow line, pin to tap i through S0..Si
    ref = 85e-12 * (index + 1)
    ladder = measure.thresholds(cut, ref)
    assert ladder == pytest.approx((index + 1) * LSB)
    assert measure.lsb_fit(ladder) == pytest.approx(LSB)
    assert measure.lsb_fit(measure.thresholds(ref, cut)) == pytest.approx(-LSB)


def test_thresholds_add_latch_offsets():
    offsets = np.zeros(16)
    offsets[4] = 2e-12
    ladder = measure.thresholds(np.full(16, 5e-12), np.zeros(16), offsets)
    assert ladder[4] == pytest.approx(7e-12)
    assert ladder[3] == pytest.approx(5e-12)


def test_thresholds_length_mismatch_fails():
    with pytest.raises(MeasurementError):
        measure.thresholds(np.zeros(16), np.zeros(15))
    with pytest.raises(MeasurementError):
        measure.thresholds(np.zeros(16), np.zeros(16), np.zeros(3))


# DNL AND INL

# The perturbation is orthogonal to both 1 and i, so the best fit stays at 10 ps a step
# through zero, and every DNL and INL value is known exactly.
LADDER = np.array([1.0, 8.0, 20.0, 32.0, 39.0]) * 1e-12


def test_dnl_known_answer():
    assert measure.dnl(LADDER) == pytest.approx([-0.3, 0.2, 0.2, -0.3])


def test_inl_known_answer():
    assert measure.inl(LADDER) == pytest.approx([0.1, -0.2, 0.0, 0.2, -0.1])


def test_ideal_ladder_has_no_error():
    ladder = (np.arange(1, 17) + 1) * LSB
    assert measure.worst(measure.dnl(ladder)) == pytest.approx(0, abs=1e-9)
    assert measure.worst(measure.inl(ladder)) == pytest.approx(0, abs=1e-9)


def test_one_short_stage_shows_in_dnl():
    ladder = (np.arange(16) + 2.0) * LSB
    ladder[8:] -= 0.5 * LSB
    dnl = measure.dnl(ladder)
    assert np.argmin(dnl) == 7
    assert dnl[7] == pytest.approx(dnl[0] - 0.5 * LSB / measure.lsb_fit(ladder), rel=1e-9)


def test_falling_ladder_fails():
    with pytest.raises(MeasurementError):
        measure.dnl(LADDER[::-1])
    with pytest.raises(MeasurementError):
        measure.inl(LADDER[::-1])


def test_worst_picks_magnitude_in_both_orders():
    assert measure.worst([0.3, -0.5]) == 0.5
    assert measure.worst([-0.5, 0.3]) == 0.5
    assert measure.worst([0.7, -0.2]) == 0.7
    assert measure.worst([-0.2, 0.7]) == 0.7


def test_worst_of_nothing_fails():
    with pytest.raises(MeasurementError):
        measure.worst([])
    with pytest.raises(MeasurementError):
        measure.worst([0.1, None])


# TRIM

def test_best_code_in_both_orders():
    lsb = np.array([7.0, 9.5, 10.6, 12.0]) * 1e-12
    assert measure.best_code(lsb, LSB) == 1
    assert measure.best_code(lsb[::-1], LSB) == 2


def test_best_code_tie_takes_the_lower_code():
    assert measure.best_code([9e-12, 11e-12], LSB) == 0


def test_best_code_garbled_fails():
    with pytest.raises(MeasurementError):
        measure.best_code([9e-12, float("inf")], LSB)


# DECODING

def test_code_counts_ones_with_bubbles_where_they_lie():
    assert measure.code_of([1, 1, 1, 0, 0]) == 3
    assert measure.code_of([1, 0, 1, 0, 0]) == 2


def test_code_rejects_non_bits():
    with pytest.raises(MeasurementError):
        measure.code_of([1, 2, 0])
    with pytest.raises(MeasurementError):
        measure.code_of([])


def test_code_range_counts_undecided_outputs_both_ways():
    assert measure.code_range([1, 1, None, 0]) == (2, 3)
    assert measure.code_range([1, None, None, 0]) == (1, 3)
    assert measure.code_range([1, 1, 0, 0]) == (2, 2)
    with pytest.raises(MeasurementError):
        measure.code_range([1, 2, None])


def test_decoded_offset_adds_the_lead_in():
    assert measure.decoded_offset(0, LSB) == pytest.approx(15e-12)
    assert measure.decoded_offset(16, LSB) == pytest.approx(175e-12)
    with pytest.raises(MeasurementError):
        measure.decoded_offset(3, 0.0)
    with pytest.raises(MeasurementError):
        measure.decoded_offset(3, math.nan)


def test_decode_errors_of_an_ideal_converter():
    offsets_lsb = 1.0 + 17.0 * (np.arange(36) + 0.5) / 36
    codes = [min(16, max(0, math.ceil(offset - 1) - 1)) for offset in offsets_lsb]
    errors = measure.decode_errors(offsets_lsb * LSB, codes, LSB)
    assert measure.worst(errors) <= 0.5 + 1e-9


def test_decode_error_known_values():
    errors = measure.decode_errors([5.0 * LSB, 2.0 * LSB], [3, 3], LSB)
    assert errors == pytest.approx([0.5, 2.5])


def test_decode_error_of_an_undecided_capture_is_the_larger_one():
    # 5 LSB decodes as code 3 or 4 (4.5 or 5.5 LSB); (3, 5) reaches 6.5 LSB, 1.5 away
    errors = measure.decode_errors([5.0 * LSB, 5.0 * LSB], [(3, 4), (3, 5)], LSB)
    assert errors == pytest.approx([0.5, 1.5])


def test_decode_errors_length_mismatch_fails():
    with pytest.raises(MeasurementError):
        measure.decode_errors([LSB, 2 * LSB], [1], LSB)


def test_logic_level():
    assert measure.logic_level(1.1, 1.2) == 1
    assert measure.logic_level(0.05, 1.2) == 0
    with pytest.raises(MeasurementError):
        measure.logic_level(0.6, 1.2)
    assert measure.logic_level_or_none(0.6, 1.2) is None
    assert measure.logic_level_or_none(1.1, 1.2) == 1


# WAKE-UP

def test_settled_time_waits_for_the_last_bad_code():
    times = np.arange(6) * 10e-9
    errors = [9.0, 3.0, 0.4, 1.6, 0.4, 0.3]
    assert measure.settled_time(times, errors) == pytest.approx(40e-9)


def test_settled_time_of_a_record_that_never_settles_fails():
    with pytest.raises(MeasurementError):
        measure.settled_time([0, 1e-9], [0.2, 1.5])


def test_settled_time_from_the_start():
    assert measure.settled_time([5e-9, 6e-9], [0.1, 0.2]) == pytest.approx(5e-9)


def test_search_code_finds_the_nearest_code():
    table = [6.0, 6.6, 7.2, 7.9, 8.5, 9.4, 10.2, 11.0]
    asked = []

    def lsb_of(code):
        asked.append(code)
        return table[code]

    assert measure.search_code(lsb_of, 10.0) == 6
    assert asked[0] == 4 and set(asked) == {4, 5, 6}
    assert measure.search_code(lambda code: table[code], 9.7) == 5


def recorded(table):
    """An LSB-by-code lookup and the set of codes it was asked for."""
    asked = set()

    def lsb_of(code):
        asked.add(code)
        return table[code]

    return lsb_of, asked


def test_search_code_centred_trim_asks_two_codes():
    table = [7.0, 7.6, 8.2, 8.9, 9.6, 10.3, 11.0, 11.8]
    lsb_of, asked = recorded(table)
    assert measure.search_code(lsb_of, 10.0) == 5
    assert asked == {4, 5}
    assert measure.search_code(lambda code: table[code], 9.0) == 3


def test_search_code_refuses_a_falling_trim():
    with pytest.raises(MeasurementError):
        measure.search_code(lambda code: 12.0 - code, 10.0)


def test_search_code_at_both_ends():
    assert measure.search_code(lambda code: 12.0 + code, 10.0) == 0
    assert measure.search_code(lambda code: 2.0 + code, 10.0) == 7


def test_search_code_jumps_to_the_last_code_when_the_target_lies_beyond_it():
    table = [3.0, 4.0, 5.0, 6.0, 7.0, 7.5, 8.0, 8.5]
    lsb_of, asked = recorded(table)
    assert measure.search_code(lsb_of, 10.0) == 7
    assert asked == {4, 5, 7}
    assert measure.search_code(lambda code: 10.0 + table[code], 12.0) == 0


# LATCH OFFSETS

def test_zero_of_line_in_both_orders():
    assert measure.zero_of_line(1e-12, -0.1, 5e-12, 0.3) == pytest.approx(2e-12, abs=1e-18)
    assert measure.zero_of_line(5e-12, 0.3, 1e-12, -0.1) == pytest.approx(2e-12, abs=1e-18)
    assert measure.zero_of_line(0.0, 0.2, 4e-12, -0.6) == pytest.approx(1e-12, abs=1e-18)


def test_zero_of_line_needs_points_on_either_side():
    with pytest.raises(MeasurementError):
        measure.zero_of_line(0.0, 0.1, 1e-12, 0.3)
    with pytest.raises(MeasurementError):
        measure.zero_of_line(1e-12, -0.1, 1e-12, 0.3)
    with pytest.raises(MeasurementError):
        measure.zero_of_line(0.0, float("nan"), 1e-12, 0.3)


def test_flip_index():
    assert measure.flip_index([0, 0, 1, 1]) == 1
    assert measure.flip_index([0, 1, 1, 1]) == 0
    assert measure.flip_index([0, 0, 0, 1]) == 2


def test_flip_index_without_a_flip_fails():
    for bits in ([0, 0, 0, 0], [1, 1, 1, 1], [1, 1, 0, 0], [0, 1, 0, 1], [0, 0.5, 1], []):
        with pytest.raises(MeasurementError):
            measure.flip_index(bits)


LEADS = np.array([-6.0, -2.0, 2.0, 6.0]) * 1e-12


def linear_responses(offset, gain, readouts=(0.5, 1.0, 2.0)):
    """Responses that grow with the readout time and saturate at +-1 V."""
    return [[float(np.clip(gain * scale * (lead - offset), -1.0, 1.0)) for scale in readouts] for lead in LEADS]


def test_flip_lead_known_offsets():
    for offset in (-3.5e-12, 0.7e-12, 4.1e-12):
        bits = [int(lead > offset) for lead in LEADS]
        found = measure.flip_lead(LEADS, bits, linear_responses(offset, 0.03e12), 0.3)
        assert found == pytest.approx(offset, abs=1e-16)


def test_flip_lead_takes_the_latest_linear_readout():
    # Saturation at the last readout would pull a two-point line off the flip.
    responses = [[-0.06, -0.12, -1.0], [-0.01, -0.02, -0.04], [0.03, 0.06, 0.12], [0.07, 0.14, 1.0]]
    found = measure.flip_lead(LEADS, [0, 0, 1, 1], responses, 0.3)
    assert found == pytest.approx(-2e-12 + 4e-12 * 0.04 / 0.16, abs=1e-16)


def test_flip_lead_rejects_a_sign_against_the_decision():
    responses = linear_responses(0.7e-12, 0.03e12)
    with pytest.raises(MeasurementError):
        measure.flip_lead(LEADS, [0, 1, 1, 1], responses, 0.3)


def test_flip_lead_rejects_a_falling_response():
    responses = [[-0.05], [-0.2], [0.1], [0.2]]
    with pytest.raises(MeasurementError):
        measure.flip_lead(LEADS, [0, 0, 1, 1], responses, 0.3)


def test_flip_lead_rejects_a_latch_that_never_flips():
    with pytest.raises(MeasurementError):
        measure.flip_lead(LEADS, [1, 1, 1, 1], linear_responses(-9e-12, 0.03e12), 0.3)


def test_flip_lead_rejects_falling_leads_and_garbled_responses():
    responses = linear_responses(0.7e-12, 0.03e12)
    with pytest.raises(MeasurementError):
        measure.flip_lead(LEADS[::-1], [0, 0, 1, 1], responses, 0.3)
    with pytest.raises(MeasurementError):
        measure.flip_lead(LEADS, [0, 0, 1, 1], responses[:3], 0.3)
    with pytest.raises(MeasurementError):
        measure.flip_lead(LEADS, [0, 0, 1, 1], [["x"]] * 4, 0.3)


def test_flip_lead_fails_when_every_readout_is_saturated():
    responses = [[-1.0], [-1.0], [1.0], [1.0]]
    with pytest.raises(MeasurementError):
        measure.flip_lead(LEADS, [0, 0, 1, 1], responses, 0.3)


def test_flip_lead_takes_an_edge_balanced_on_the_flip():
    # The third edge has not resolved when its neighbours have saturated.
    responses = [[-0.05, -1.0], [-0.02, -0.8], [-0.01, -0.02], [0.03, 0.9]]
    assert measure.flip_lead(LEADS, [0, 0, 1, 1], responses, 0.3) == pytest.approx(2e-12, abs=1e-18)
    assert measure.flip_lead(LEADS, [0, 1, 1, 1], [[-0.5, -1.0], [0.01, 0.02], [0.03, 0.8], [0.05, 1.0]],
                             0.3) == pytest.approx(-2e-12, abs=1e-18)

