import math

import numpy as np
import pytest

from gunjit import measure, model
from gunjit.measure import MeasurementError

LSB = 10e-12
N = model.CYCLES
IDEAL = (np.arange(1, 17) + 1) * LSB

# The rms of N Gaussian draws has a relative standard error of 1/sqrt(2N), 0.55 % at
# 16384 cycles. The fit comes close to it (0.54 % over 200 seeds at 20 ps), and the
# tests allow three times that.
STATISTICAL_PCT = 3 * 100 / math.sqrt(2 * N)


def expected_counts(rms, mean, ladder=IDEAL, cycles=N):
    return np.array([round(cycles * 0.5 * math.erfc((t - mean) / (rms * math.sqrt(2)))) for t in ladder])


# THRESHOLDS

def test_ladder_of_nominal_lines_is_ideal():
    stages = np.arange(1, 17) + 1                     # S0 to S_i
    ladder = model.threshold_ladder(90e-12 * stages, 80e-12 * stages, np.zeros(16))
    assert ladder == pytest.approx(IDEAL)
    assert model.lsb(ladder) == pytest.approx(LSB)
    assert model.centre(ladder) == pytest.approx(9.5 * LSB)


def test_ladder_with_swapped_lines_falls():
    stages = np.arange(1, 17) + 1
    ladder = model.threshold_ladder(80e-12 * stages, 90e-12 * stages, np.zeros(16))
    assert model.lsb(ladder) == pytest.approx(-LSB)


def test_ladder_adds_latch_offsets_and_needs_sixteen_stages():
    offsets = np.zeros(16)
    offsets[3] = 2e-12
    ladder = model.threshold_ladder(IDEAL, np.zeros(16), offsets)
    assert ladder[3] - IDEAL[3] == pytest.approx(2e-12)
    with pytest.raises(MeasurementError):
        model.threshold_ladder(IDEAL[:15], np.zeros(15), np.zeros(15))


# CAPTURES

def test_counts_fall_along_the_line_and_match_the_gaussian():
    counts = model.capture_counts(IDEAL, 20e-12, seed=1)
    expected = expected_counts(20e-12, 9.5 * LSB)
    assert np.all(np.diff(counts) <= 0)
    assert np.all(np.abs(counts - expected) <= 4 * np.sqrt(expected * (1 - expected / N)) + 1)


def test_counts_repeat_with_the_seed_and_change_without_it():
    first = model.capture_counts(IDEAL, seed=7)
    assert np.array_equal(first, model.capture_counts(IDEAL, seed=7))
    assert not np.array_equal(first, model.capture_counts(IDEAL, seed=8))


def test_line_noise_accumulates_from_s0():
    generator = np.random.default_rng(3)
    noise = model.path_noise(np.full(17, 1e-12), generator, N)
    stages = np.arange(1, 17) + 1
    assert np.std(noise, axis=0) / (1e-12 * np.sqrt(stages)) == pytest.approx(np.ones(16), abs=0.03)


def test_latch_noise_adds_in_quadrature():
    counts = model.capture_counts(IDEAL, 20e-12, latch_noise=15e-12)
    recovered = model.recover(counts, N, LSB).rms
    assert abs(model.rms_error_pct(recovered, 25e-12)) < STATISTICAL_PCT


def test_counts_beyond_the_counters_are_refused():
    with pytest.raises(MeasurementError):
        model.capture_counts(IDEAL, cycles=model.COUNTER_LIMIT + 1)
    for noise in ({"slow_noise": -1e-12}, {"fast_noise": [1e-12] * 16}, {"latch_noise": float("nan")},
                  {"fast_noise": "x"}):
        with pytest.raises(MeasurementError):
            model.capture_counts(IDEAL, **noise)


# RMS RECOVERY

def test_exact_counts_give_the_rms_and_mean():
    recovery = model.recover(expected_counts(20e-12, 9.5 * LSB), N, LSB)
    assert recovery.rms == pytest.approx(20e-12, rel=1e-3)
    assert recovery.mean == pytest.approx(9.5 * LSB, abs=0.01 * LSB)


@pytest.mark.parametrize("rms", [5e-12, 10e-12, 20e-12, 40e-12])
def test_known_gaussian_within_statistical_error(rms):
    counts = model.capture_counts(IDEAL, rms, seed=1)
    recovered = model.recover(counts, N, LSB).rms
    assert abs(model.rms_error_pct(recovered, rms)) < STATISTICAL_PCT


def test_factor_of_two_in_sigma_is_caught():
    recovered = model.recover(model.capture_counts(IDEAL, 20e-12), N, LSB).rms
    assert abs(model.rms_error_pct(recovered, 20e-12)) < STATISTICAL_PCT
    assert abs(model.rms_error_pct(recovered, 40e-12)) > 40
    assert abs(model.rms_error_pct(recovered, 10e-12)) > 40


def test_firmware_sees_uniform_thresholds_only():
    # Steps of 11 ps read with the 10 ps LSB shrink the rms by 10/11.
    ladder = (np.arange(1, 17) + 1) * 11e-12
    counts = model.capture_counts(ladder, 20e-12)
    recovered = model.recover(counts, N, LSB).rms
    assert abs(model.rms_error_pct(recovered, 20e-12 * 10 / 11)) < STATISTICAL_PCT
    assert model.recover(counts, N, 2 * LSB).rms == pytest.approx(2 * recovered)


def test_crossed_neighbour_thresholds_are_accepted():
    ladder = IDEAL.copy()
    ladder[7:9] = [95.5e-12, 94.5e-12]
    counts = model.capture_counts(ladder, 10e-12)
    assert counts[8] > counts[7]
    assert abs(model.rms_error_pct(model.recover(counts, N, LSB).rms, 10e-12)) < 15


def test_swapped_sign_or_order_is_refused():
    counts = model.capture_counts(IDEAL)
    with pytest.raises(MeasurementError, match="rise"):
        model.recover(N - counts, N, LSB)
    with pytest.raises(MeasurementError, match="rise"):
        model.recover(counts[::-1], N, LSB)


def test_swapped_edge_is_refused():
    stages = np.arange(1, 17) + 1
    swapped_lines = model.threshold_ladder(80e-12 * stages, 90e-12 * stages, np.zeros(16))
    with pytest.raises(MeasurementError, match="inside"):
        model.recover(model.capture_counts(swapped_lines, mean=9.5 * LSB), N, LSB)
    with pytest.raises(MeasurementError, match="inside"):
        model.recover(model.capture_counts(IDEAL, mean=-9.5 * LSB), N, LSB)


def test_too_few_stages_inside_are_refused():
    two_inside = np.array([N] * 7 + [9000, 3000] + [0] * 7)
    with pytest.raises(MeasurementError, match="inside"):
        model.recover(two_inside, N, LSB)
    three_inside = np.array([N] * 7 + [12000, 6000, 500] + [0] * 6)
    assert model.recover(three_inside, N, LSB).rms > 0


@pytest.mark.parametrize("counts", [
    None,
    [],
    [100] * 15,
    [100] * 17,
    [100] * 15 + [0.5],
    [100] * 15 + [-1],
    [100] * 15 + [N + 1],
    [100] * 15 + [float("nan")],
    [100] * 15 + [None],
    [100] * 15 + ["7"],
    [True] * 16,
    [[100] * 16],
])
def test_missing_or_garbled_counts_are_refused(counts):
    with pytest.raises(MeasurementError):
        model.recover(counts, N, LSB)


def test_bad_cycles_or_lsb_are_refused():
    counts = expected_counts(20e-12, 9.5 * LSB)
    for cycles in (0, -N, 16384.0, True, None):
        with pytest.raises(MeasurementError):
            model.recover(counts, cycles, LSB)
    for lsb in (0.0, -LSB, float("nan")):
        with pytest.raises(MeasurementError):
            model.recover(counts, N, lsb)


def test_rms_error_keeps_its_sign():
    assert model.rms_error_pct(22e-12, 20e-12) == pytest.approx(10)
    assert model.rms_error_pct(18e-12, 20e-12) == pytest.approx(-10)
    with pytest.raises(MeasurementError):
        model.rms_error_pct(20e-12, 0.0)
    with pytest.raises(MeasurementError):
        model.rms_error_pct(float("nan"), 20e-12)


# MISMATCH

def sample(step_scale, offset_scale, step=10e-12, offset_mean=0.5e-12):
    """A sample whose steps and offsets have a within-sample sigma of exactly the scales given.

    Fifteen steps of +-1 (seven each) and a zero have a variance of 1, and sixteen offsets
    of +-sqrt(15/16) (eight each) too.
    """
    unit_steps = np.array([1.0, -1.0] * 7 + [0.0])
    unit_offsets = np.array([1.0, -1.0] * 8) * math.sqrt(15 / 16)
    difference = 20e-12 + np.concatenate([[0.0], np.cumsum(step + step_scale * unit_steps)])
    fast = 80e-12 * (np.arange(1, 17) + 1)
    return fast + difference, fast, offset_mean + offset_scale * unit_offsets


def test_block_spread_pools_variances():
    spread = model.block_spread([sample(1e-12, 2e-12), sample(2e-12, 1e-12, step=11e-12)])
    assert spread.step_sigma == pytest.approx(math.sqrt(2.5) * 1e-12)
    assert spread.offset_sigma == pytest.approx(math.sqrt(2.5) * 1e-12)
    assert spread.step_mean == pytest.approx(10.5e-12)
    assert spread.offset_mean == pytest.approx(0.5e-12)
    assert spread.first_delay == pytest.approx(20e-12)
    assert spread.samples == 2


def test_block_spread_tells_steps_from_offsets():
    spread = model.block_spread([sample(1e-12, 3e-12)])
    assert spread.step_sigma == pytest.approx(1e-12)
    assert spread.offset_sigma == pytest.approx(3e-12)
    spread = model.block_spread([sample(3e-12, 1e-12)])
    assert spread.step_sigma == pytest.approx(3e-12)
    assert spread.offset_sigma == pytest.approx(1e-12)


def test_block_spread_refuses_nothing_or_short_samples():
    with pytest.raises(MeasurementError):
        model.block_spread([])
    slow, fast, offsets = sample(1e-12, 1e-12)
    with pytest.raises(MeasurementError):
        model.block_spread([(slow[:15], fast[:15], offsets[:15])])


def test_drawn_ladders_have_the_spread():
    spread = model.Spread(step_mean=10e-12, step_sigma=1e-12, offset_mean=0.0, offset_sigma=0.0,
                          first_delay=20e-12, samples=1)
    steps = np.diff(model.draw_ladders(spread, 1000), axis=1)
    assert np.std(steps) == pytest.approx(1e-12, rel=0.03)
    spread = spread._replace(step_sigma=0.0, offset_sigma=2e-12)
    ladders = model.draw_ladders(spread, 1000)
    assert np.std(ladders - IDEAL) == pytest.approx(2e-12, rel=0.03)
    spread = spread._replace(offset_sigma=0.0)
    assert measure.worst(measure.dnl(model.draw_ladders(spread, 1)[0])) == pytest.approx(0, abs=1e-9)


def test_share_within_in_both_orders():
    assert model.share_within([0.5, 0.9, 0.8, 1.2], 0.8) == 0.5
    assert model.share_within([1.2, 0.8, 0.9, 0.5], 0.8) == 0.5
    with pytest.raises(MeasurementError):
        model.share_within([], 0.8)
