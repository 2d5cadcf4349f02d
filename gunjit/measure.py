"""Figures of a Vernier TDC from simulated edges: LSB, DNL, INL, decoding error."""

import math

import numpy as np


class MeasurementError(ValueError):
    """An input that no figure can honestly be computed from."""


def _finite_vector(values, name, minimum=1):
    try:
        array = np.asarray(values, dtype=float)
    except (TypeError, ValueError) as error:
        raise MeasurementError(f"{name}: not numeric ({error})") from None
    if array.ndim != 1 or array.size < minimum:
        raise MeasurementError(f"{name}: need a list of at least {minimum} values, got shape {array.shape}")
    if not np.all(np.isfinite(array)):
        raise MeasurementError(f"{name}: holds a missing or non-finite value")
    return array


# EDGES

def crossing(time, voltage, level, rising=True, after=0.0):
    """First time after `after` at which the waveform crosses `level` in the given direction."""
    time = _finite_vector(time, "time", 2)
    voltage = _finite_vector(voltage, "voltage", 2)
    if time.size != voltage.size:
        raise MeasurementError("time and voltage differ in length")
    if np.any(np.diff(time) < 0):
        raise MeasurementError("time is not monotonic")
    above = voltage > level
    if rising:
        hits = np.nonzero(~above[:-1] & above[1:])[0]
    else:
        hits = np.nonzero(above[:-1] & ~above[1:])[0]
    for index in hits:
        if time[index + 1] <= after:
            continue
        v0, v1 = voltage[index], voltage[index + 1]
        t0, t1 = time[index], time[index + 1]
        when = t0 + (level - v0) * (t1 - t0) / (v1 - v0)
        if when > after:
            return when
    direction = "rising" if rising else "falling"
    raise MeasurementError(f"no {direction} crossing of {level} after {after}")


# TRANSFER

def lsb_fit(positions):
    """Least-squares slope of positions[i] against i: the LSB of a threshold or delay ladder."""
    positions = _finite_vector(positions, "positions", 2)
    index = np.arange(positions.size, dtype=float)
    slope, _ = np.polyfit(index, positions, 1)
    return float(slope)


def thresholds(cut_delays, ref_delays, latch_offsets=None):
    """Input offsets at which each latch flips: T_i = (D_cut,i - D_ref,i) + tau_i.

    Delays run from the pins to each tap, so T_i is (i + 1) LSB for an ideal converter.
    """
    cut = _finite_vector(cut_delays, "cut delays")
    ref = _finite_vector(ref_delays, "ref delays")
    if cut.size != ref.size:
        raise MeasurementError("cut and ref delays differ in length")
    ladder = cut - ref
    if latch_offsets is not None:
        offsets = _finite_vector(latch_offsets, "latch offsets")
        if offsets.size != ladder.size:
            raise MeasurementError("latch offsets and delays differ in length")
        ladder = ladder + offsets
    return ladder


def dnl(threshold_ladder):
    """Code widths T_(i+1) - T_i in units of the best-fit LSB, less one."""
    ladder = _finite_vector(threshold_ladder, "thresholds", 3)
    lsb = lsb_fit(ladder)
    if lsb <= 0:
        raise MeasurementError(f"thresholds do not rise (fitted LSB {lsb})")
    return np.diff(ladder) / lsb - 1.0


def inl(threshold_ladder):
    """Distance of each threshold from the best-fit straight line, in best-fit LSB."""
    ladder = _finite_vector(threshold_ladder, "thresholds", 3)
    index = np.arange(ladder.size, dtype=float)
    slope, intercept = np.polyfit(index, ladder, 1)
    if slope <= 0:
        raise MeasurementError(f"thresholds do not rise (fitted LSB {slope})")
    return (ladder - (intercept + slope * index)) / slope


def worst(values):
    """The largest magnitude, whatever its sign or place."""
    values = _finite_vector(values, "values")
    return float(np.max(np.abs(values)))


# TRIM

def best_code(lsb_by_code, target):
    """Trim code whose LSB lies nearest the target; the lower code wins a tie."""
    lsb = _finite_vector(lsb_by_code, "LSB by code", 1)
    return int(np.argmin(np.abs(lsb - target)))


def search_code(lsb_of, target, codes=8, start=4):
    """Best trim code by a walk from `start`, calling lsb_of(code) once for each code visited.

    Each trim leg adds current to the fast line, so the LSB rises with the code. The walk
    steps towards the target until the LSB crosses it, then the two codes on either side
    are compared, the lower winning a tie. Where the first step shows that the target lies
    beyond the last code, the last code is tried next. A trim that is centred on the
    target ends the walk after two codes.
    """
    if not 0 <= start < codes:
        raise MeasurementError(f"start code {start} outside 0 to {codes - 1}")
    code, value = start, lsb_of(start)
    step = 1 if value < target else -1
    end = codes - 1 if step > 0 else 0
    while code != end:
        following = lsb_of(code + step)
        if (following - value) * step <= 0:
            raise MeasurementError(f"LSB does not rise with the code between codes {code} and {code + step}")
        if crossed(following, target, step):
            pair = sorted([code, code + step])
            return pair[best_code([lsb_of(c) for c in pair], target)]
        reach = code + step + (target - following) / ((following - value) * step)
        code, value = code + step, following
        if (reach - end) * step > 0.5 and code != end:
            last = lsb_of(end)
            if not crossed(last, target, step):
                return end
    return code


def crossed(value, target, step):
    return value >= target if step > 0 else value < target


# DECODING

def code_of(bits):
    """Thermometer code as firmware reads it: the count of ones, bubbles left where they lie."""
    bits = list(bits)
    if not bits:
        raise MeasurementError("no latch outputs")
    for bit in bits:
        if bit not in (0, 1):
            raise MeasurementError(f"latch output {bit!r} is neither 0 nor 1")
    return sum(bits)


def code_range(bits):
    """Lowest and highest code that a capture can give, a bit of None being undecided.

    An output between the logic levels at the capture is read by the flip-flop as either
    value, so it is counted both ways.
    """
    bits = list(bits)
    low = code_of([0 if bit is None else bit for bit in bits])
    return low, low + sum(1 for bit in bits if bit is None)


def decoded_offset(code, lsb):
    """Offset that a code stands for: (k + 3/2) LSB, because S0 takes one LSB."""
    if lsb <= 0 or not math.isfinite(lsb):
        raise MeasurementError(f"LSB must be positive, got {lsb}")
    return (code + 1.5) * lsb


def decode_errors(offsets, codes, lsb):
    """Decoding error of each stepped offset, in LSB.

    A code may be a (lowest, highest) pair from undecided outputs; the larger error counts.
    """
    offsets = _finite_vector(offsets, "offsets")
    if len(codes) != offsets.size:
        raise MeasurementError("offsets and codes differ in length")
    errors = []
    for offset, code in zip(offsets, codes):
        ends = code if isinstance(code, tuple) else (code, code)
        errors.append(max(abs(decoded_offset(end, lsb) - offset) for end in ends) / lsb)
    return np.array(errors)


def logic_level(voltage, supply):
    """A latch output sampled as a bit; a level between 30 % and 70 % of the supply is no bit."""
    if voltage > 0.7 * supply:
        return 1
    if voltage < 0.3 * supply:
        return 0
    raise MeasurementError(f"output at {voltage:.3f} V of {supply:.3f} V is not a logic level")


def logic_level_or_none(voltage, supply):
    """A latch output sampled as a bit, or None where it stands between the logic levels."""
    try:
        return logic_level(voltage, supply)
    except MeasurementError:
        return None


# WAKE-UP

def settled_time(times, errors, limit=1.0):
    """Time of the first sample from which every later error stays within the limit."""
    times = _finite_vector(times, "times")
    errors = _finite_vector(errors, "errors")
    if times.size != errors.size:
        raise MeasurementError("times and errors differ in length")
    bad = np.nonzero(errors > limit)[0]
    first = 0 if bad.size == 0 else bad[-1] + 1
    if first >= times.size:
        raise MeasurementError("the code never settled within the record")
    return float(times[first])


# LATCH OFFSETS

def zero_of_line(x0, y0, x1, y1):
    """Where the straight line through two points crosses zero; the points must lie on either side."""
    values = _finite_vector([x0, y0, x1, y1], "points", 4)
    x0, y0, x1, y1 = values
    if x0 == x1:
        raise MeasurementError("both points lie at the same abscissa")
    if not (y0 < 0 < y1 or y1 < 0 < y0):
        raise MeasurementError(f"the points do not lie on either side of zero ({y0}, {y1})")
    return float(x0 - y0 * (x1 - x0) / (y1 - y0))


def flip_index(bits):
    """Index of the last 0 in bits ordered by rising lead, which must read 0...0 1...1 with both present."""
    bits = list(bits)
    for bit in bits:
        if bit not in (0, 1):
            raise MeasurementError(f"decision {bit!r} is neither 0 nor 1")
    if 1 not in bits or 0 not in bits:
        raise MeasurementError(f"the latch does not flip within the bracket (decisions {bits})")
    first_one = bits.index(1)
    if any(bit == 0 for bit in bits[first_one:]):
        raise MeasurementError(f"the decisions are not monotonic in the lead ({bits})")
    return first_one - 1


def flip_lead(leads, bits, responses, limit):
    """Lead at which a comparator flips, from a few edges on either side of its flip.

    responses[k][m] is the early differential output of edge k at readout time m, with the
    readout times in rising order. The latest readout at which the two edges around the flip
    lie on the side of zero that their decisions give, each within `limit` of zero, is used,
    and every edge must rise with the lead there. The flip is the zero of the line through
    the two edges. Where no readout qualifies and one of the two edges is still within a
    tenth of the other when the other leaves the limit, that edge is taken as the flip.
    """
    leads = _finite_vector(leads, "leads", 2)
    if np.any(np.diff(leads) <= 0):
        raise MeasurementError("leads do not rise")
    try:
        responses = np.asarray(responses, dtype=float)
    except (TypeError, ValueError) as error:
        raise MeasurementError(f"responses: not numeric ({error})") from None
    if responses.ndim != 2 or responses.shape[0] != leads.size or not np.all(np.isfinite(responses)):
        raise MeasurementError(f"responses of shape {responses.shape} do not fit {leads.size} leads")
    if len(bits) != leads.size:
        raise MeasurementError("bits and leads differ in length")
    low = flip_index(bits)
    for readout in range(responses.shape[1] - 1, -1, -1):
        below, above = responses[low, readout], responses[low + 1, readout]
        if -limit < below < 0 < above < limit:
            if np.any(np.diff(responses[:, readout]) < -0.01 * limit):
                raise MeasurementError(f"the response does not rise with the lead ({responses[:, readout].tolist()})")
            return zero_of_line(leads[low], below, leads[low + 1], above)
    # An edge still within a tenth of its neighbour when the neighbour leaves the limit is
    # balanced on the flip itself.
    for edge, other in ((low, low + 1), (low + 1, low)):
        left = np.nonzero(np.abs(responses[other]) >= limit)[0]
        if left.size and abs(responses[edge, left[0]]) < 0.1 * abs(responses[other, left[0]]):
            return float(leads[edge])
    raise MeasurementError("no readout time has both edges around the flip within the limit and on their sides")
