"""Behavioural model of the converter: thresholds from block figures, capture counts, rms recovery."""

import math
from collections import namedtuple
from statistics import NormalDist

import numpy as np

from gunjit import measure
from gunjit.measure import MeasurementError, _finite_vector

STAGES = 16
CYCLES = 16384
COUNTER_LIMIT = 2 ** 15 - 1   # the sequencer's 15-bit counters
LEAD_RMS = 20e-12
SEED = 1

# RECOVERY SETTINGS
MIN_INSIDE = 3                # stages with a count strictly between 0 and N
PROBIT_LIMIT = 20.0           # stages further out carry no weight
ITERATIONS = 50
TOLERANCE = 1e-12

Recovery = namedtuple("Recovery", "rms mean")
Spread = namedtuple("Spread", "step_mean step_sigma offset_mean offset_sigma first_delay samples")


# CONVERTER

def threshold_ladder(slow_delays, fast_delays, latch_offsets):
    """T_i = (D_cut,i - D_ref,i) + tau_i, from the pin-to-tap delays of the slow (cut) and fast (ref) lines."""
    ladder = measure.thresholds(slow_delays, fast_delays, latch_offsets)
    if ladder.size != STAGES:
        raise MeasurementError(f"need {STAGES} stages, got {ladder.size}")
    return ladder


def lsb(ladder):
    """The model's LSB: the best-fit slope of its thresholds."""
    return measure.lsb_fit(ladder)


def centre(ladder):
    """Middle of the range on the ladder's best-fit line, 9.5 LSB for an ideal converter."""
    ladder = _finite_vector(ladder, "thresholds", 2)
    index = np.arange(ladder.size, dtype=float)
    slope, intercept = np.polyfit(index, ladder, 1)
    return float(intercept + slope * (ladder.size - 1) / 2)


# CAPTURES

def _noise_per_stage(value, name):
    """One rms figure for every stage S0 to S16, from a number or a list of 17."""
    try:
        values = np.atleast_1d(np.asarray(value, dtype=float))
    except (TypeError, ValueError):
        raise MeasurementError(f"{name}: not numeric ({value!r})") from None
    if values.size == 1:
        values = np.full(STAGES + 1, values[0])
    if values.shape != (STAGES + 1,) or not np.all(np.isfinite(values)) or np.any(values < 0):
        raise MeasurementError(f"{name}: need one rms of at least 0 or {STAGES + 1} of them, got {value!r}")
    return values


def path_noise(stage_noise, generator, cycles):
    """Jitter of one line at taps 1 to 16 in each cycle, summed over its stages from S0."""
    steps = generator.standard_normal((cycles, STAGES + 1)) * stage_noise
    return np.cumsum(steps, axis=1)[:, 1:]


def capture_counts(ladder, rms=LEAD_RMS, mean=None, seed=SEED, cycles=CYCLES,
                   slow_noise=0.0, fast_noise=0.0, latch_noise=0.0):
    """Cycles in which each latch reads 1, for a Gaussian lead of cut over ref.

    The mean defaults to the middle of the range. Each line's stage noise is an rms per
    stage (one figure or one for each of S0 to S16), and the latch noise is added at
    every latch on its own.
    """
    ladder = _finite_vector(ladder, "thresholds")
    if ladder.size != STAGES:
        raise MeasurementError(f"need {STAGES} thresholds, got {ladder.size}")
    if not (math.isfinite(rms) and rms >= 0):
        raise MeasurementError(f"input rms must be 0 or more, got {rms}")
    if isinstance(cycles, bool) or not isinstance(cycles, (int, np.integer)) or not 0 < cycles <= COUNTER_LIMIT:
        raise MeasurementError(f"cycles must be a whole number from 1 to {COUNTER_LIMIT}, got {cycles!r}")
    if mean is None:
        mean = centre(ladder)

    # The stage noise is an estimate from .noise of one stage, because ngspice's devices
    # are silent in a transient. Each line accumulates its own from S0 to the tap.
    slow = _noise_per_stage(slow_noise, "slow line noise")
    fast = _noise_per_stage(fast_noise, "fast line noise")
    if not (isinstance(latch_noise, (int, float)) and math.isfinite(latch_noise) and latch_noise >= 0):
        raise MeasurementError(f"latch noise: need one rms of at least 0, got {latch_noise!r}")

    generator = np.random.default_rng(seed)
    lead = mean + rms * generator.standard_normal(cycles)
    margin = lead[:, None] - ladder[None, :]
    if np.any(slow > 0) or np.any(fast > 0):
        margin += path_noise(fast, generator, cycles) - path_noise(slow, generator, cycles)
    if latch_noise > 0:
        margin += latch_noise * generator.standard_normal((cycles, STAGES))
    return np.count_nonzero(margin > 0, axis=0)


# RMS RECOVERY

def _cycles(cycles):
    if isinstance(cycles, bool) or not isinstance(cycles, (int, np.integer)) or cycles <= 0:
        raise MeasurementError(f"cycles must be a positive whole number, got {cycles!r}")
    return int(cycles)


def check_counts(counts, cycles):
    """The sixteen counts as integers from 0 to N, or MeasurementError."""
    cycles = _cycles(cycles)
    if counts is None:
        raise MeasurementError("no counts")
    try:
        values = np.asarray(counts)
    except (TypeError, ValueError) as error:
        raise MeasurementError(f"counts: not a vector ({error})") from None
    if values.dtype.kind not in "iuf":
        raise MeasurementError(f"counts: not numbers ({values.dtype})")
    if values.shape != (STAGES,):
        raise MeasurementError(f"need {STAGES} counts, got shape {values.shape}")
    if not np.all(np.isfinite(values)) or np.any(values != np.round(values)):
        raise MeasurementError(f"counts are not whole numbers: {values.tolist()}")
    if np.any(values < 0) or np.any(values > cycles):
        raise MeasurementError(f"counts outside 0 to {cycles}: {values.tolist()}")
    return values.astype(np.int64)


def _normal_cdf(values):
    return np.array([0.5 * math.erfc(-value / math.sqrt(2)) for value in values])


def _normal_density(values):
    return np.exp(-0.5 * values ** 2) / math.sqrt(2 * math.pi)


def recover(counts, cycles, lsb):
    """The rms and mean of the lead from the sixteen counts, N and the LSB that firmware uses.

    Firmware sees no threshold but the uniform (i + 1) LSB, so per-stage errors show in
    the result. Neighbouring counts may rise where mismatch crosses two thresholds, but
    the line as a whole must fall.
    """
    counts = check_counts(counts, cycles)
    if not (math.isfinite(lsb) and lsb > 0):
        raise MeasurementError(f"LSB must be positive, got {lsb}")
    level = np.arange(2, STAGES + 2, dtype=float)
    share = counts / cycles

    half = STAGES // 2
    if counts[:half].sum() < counts[half:].sum():
        raise MeasurementError(f"counts rise along the line (swapped edge or sign?): {counts.tolist()}")
    inside = (counts > 0) & (counts < cycles)
    if np.count_nonzero(inside) < MIN_INSIDE:
        raise MeasurementError(f"only {np.count_nonzero(inside)} stages inside (0, {cycles}), "
                               f"need {MIN_INSIDE}: {counts.tolist()}")

    # Moments of the code histogram with Sheppard's correction come out 1.7 % off at 5 ps
    # (bins two sigma wide) and 4 % low at 40 ps (tails beyond the range). A binomial probit
    # fit of each stage's share needs neither narrow bins nor the tails, and stays within
    # 0.3 % from 5 to 40 ps at 10 ps LSB.
    probit = np.array([NormalDist().inv_cdf(value) for value in share[inside]])
    slope, intercept = np.polyfit(level[inside], probit, 1)
    if slope >= 0:
        raise MeasurementError(f"counts do not fall along the line: {counts.tolist()}")
    for _ in range(ITERATIONS):
        eta = intercept + slope * level
        used = np.abs(eta) < PROBIT_LIMIT
        ones = _normal_cdf(eta[used])
        zeros = _normal_cdf(-eta[used])
        density = _normal_density(eta[used])
        weight = cycles * density ** 2 / (ones * zeros)
        working = eta[used] + (share[used] - ones) / density
        design = np.column_stack([np.ones(np.count_nonzero(used)), level[used]])
        try:
            intercept_next, slope_next = np.linalg.solve(design.T @ (weight[:, None] * design),
                                                         design.T @ (weight * working))
        except np.linalg.LinAlgError:
            raise MeasurementError(f"the probit fit lost its stages: {counts.tolist()}") from None
        change = max(abs(intercept_next - intercept), abs(slope_next - slope))
        intercept, slope = intercept_next, slope_next
        if change < TOLERANCE:
            break
    else:
        raise MeasurementError(f"the probit fit did not converge in {ITERATIONS} steps: {counts.tolist()}")
    if not slope < 0:
        raise MeasurementError(f"counts do not fall along the line: {counts.tolist()}")
    return Recovery(rms=float(-lsb / slope), mean=float(-intercept / slope * lsb))


def rms_error_pct(recovered, true):
    """Error of a recovered rms against the true one, in percent, with its sign."""
    if not (math.isfinite(true) and true > 0):
        raise MeasurementError(f"true rms must be positive, got {true}")
    if not math.isfinite(recovered):
        raise MeasurementError(f"recovered rms is not finite: {recovered}")
    return 100.0 * (recovered - true) / true


# MISMATCH

def block_spread(samples):
    """Spread of the block figures within each mismatch sample, pooled over the samples.

    Each sample gives pin-to-tap delays of both lines and the latch offsets. A stage step
    is the change of (slow - fast) from one tap to the next. Variances are taken about each
    sample's own mean, so the trim's spread of the LSB does not count.
    """
    steps, offsets, first = [], [], []
    for slow, fast, latch_offsets in samples:
        difference = measure.thresholds(slow, fast)
        latch_offsets = _finite_vector(latch_offsets, "latch offsets")
        if difference.size != STAGES or latch_offsets.size != STAGES:
            raise MeasurementError(f"a sample needs {STAGES} stages")
        steps.append(np.diff(difference))
        offsets.append(latch_offsets)
        first.append(difference[0])
    if not steps:
        raise MeasurementError("no mismatch samples")
    steps, offsets = np.array(steps), np.array(offsets)
    return Spread(step_mean=float(steps.mean()),
                  step_sigma=float(math.sqrt(np.mean(steps.var(axis=1, ddof=1)))),
                  offset_mean=float(offsets.mean()),
                  offset_sigma=float(math.sqrt(np.mean(offsets.var(axis=1, ddof=1)))),
                  first_delay=float(np.mean(first)),
                  samples=len(steps))


def draw_ladders(spread, count, seed=SEED):
    """Threshold ladders of `count` converters drawn from a spread, one row each."""
    if count < 1:
        raise MeasurementError(f"need at least one draw, got {count}")
    generator = np.random.default_rng(seed)
    steps = spread.step_mean + spread.step_sigma * generator.standard_normal((count, STAGES - 1))
    delays = spread.first_delay + np.concatenate([np.zeros((count, 1)), np.cumsum(steps, axis=1)], axis=1)
    offsets = spread.offset_mean + spread.offset_sigma * generator.standard_normal((count, STAGES))
    return delays + offsets


def share_within(values, limit):
    """Share of the values at or below the limit."""
    values = _finite_vector(values, "values")
    return float(np.count_nonzero(values <= limit) / values.size)
