import numpy as np

CODES = 8
DUTY = (0.45, 0.55)


class LinearityError(Exception):
    """Edges or joined values that the linearity figures cannot be made from."""


# CODE STARTS

def code_starts(ref_offset, fronts, offsets, stop_delay):
    """STOP times after REF's rising crossing at which codes 1 to 7, then 0, begin.

    fronts[k - 1] is tap k's front after tap 0's and offsets[k - 1] latch
    k's sampling offset on it, so code k (code 0 for k = 8) begins where the
    latch clock, stop_delay after STOP, comes that offset after the front.
    """
    fronts = np.asarray(fronts, dtype=float)
    offsets = np.asarray(offsets, dtype=float)
    if fronts.shape != (CODES,) or offsets.shape != (CODES,):
        raise LinearityError(f"need {CODES} tap fronts and {CODES} offsets, got {fronts.size} and {offsets.size}")
    starts = ref_offset + fronts + offsets - stop_delay
    if not np.isfinite(starts).all():
        raise LinearityError("a tap front or sampling offset is not a number")
    if np.any(np.diff(starts) <= 0):
        raise LinearityError(f"code starts are out of order: {np.round(starts * 1e9, 4).tolist()} ns")
    return starts


def check_starts(starts, period):
    starts = np.asarray(starts, dtype=float)
    if starts.shape != (CODES,) or not np.isfinite(starts).all():
        raise LinearityError(f"need {CODES} finite code starts")
    if np.any(np.diff(starts) <= 0) or starts[-1] - starts[0] >= period:
        raise LinearityError("code starts must rise and span less than one period")
    return starts


def true_values(stops, starts, period):
    """Joined value that the tap fronts define for each STOP time, REF's edge 0 at time 0.

    A stop after REF edge n's code k start and before the next start reads
    8 n + k; code 0 that follows REF edge n's tap 8 reads 8 (n + 1).
    """
    starts = check_starts(starts, period)
    stops = np.asarray(stops, dtype=float)
    if stops.ndim != 1 or not np.isfinite(stops).all():
        raise LinearityError("stop times must be a list of numbers")
    edge = np.floor(stops / period)[:, None] + np.arange(-2, 1)[None, :]
    times = (edge[:, :, None] * period + starts[None, None, :]).reshape(stops.size, -1)
    values = ((edge[:, :, None] * CODES + np.arange(1, CODES + 1)[None, None, :]).reshape(stops.size, -1))
    times = np.where(times <= stops[:, None], times, -np.inf)
    return values[np.arange(stops.size), np.argmax(times, axis=1)].astype(int)


def join_errors(values, truths):
    """Stops whose joined value differs from the one that the tap fronts define."""
    values = np.asarray(values)
    truths = np.asarray(truths)
    if values.shape != truths.shape or values.size == 0:
        raise LinearityError(f"{values.size} joined values against {truths.size} expected ones")
    return int(np.count_nonzero(values != truths))


# DNL AND INL

def transitions(stops, values, count):
    """Stop times at which the joined value first reaches each of count + 1 values after the earliest stop's.

    The stops are taken in time order and each reads the largest value read
    so far, so a stop that reads less than an earlier one moves the
    transition into the next value to the first stop past it. A transition
    lies halfway between the last stop below it and the first at or above
    it. Returns the first value and the count + 1 transition times.
    """
    stops = np.asarray(stops, dtype=float)
    values = np.asarray(values)
    if stops.ndim != 1 or stops.shape != values.shape or not np.isfinite(stops).all():
        raise LinearityError(f"{stops.size} stop times against {values.size} joined values")
    if not np.issubdtype(values.dtype, np.integer):
        raise LinearityError("joined values must be integers")
    order = np.argsort(stops, kind="stable")
    stops, reached = stops[order], np.maximum.accumulate(values[order])
    first = int(reached[0]) + 1
    wanted = np.arange(first, first + count + 1)
    index = np.searchsorted(reached, wanted, side="left")
    if index[-1] >= stops.size:
        raise LinearityError(f"the stops reach value {int(reached[-1])}, not {wanted[-1]}")
    return first, (stops[index - 1] + stops[index]) / 2


def dnl_inl(times, lsb):
    """DNL of each value between successive transitions, and INL at each transition but the last, in LSB.

    The DNL of a value is its width less 1 LSB. The INL at a transition is
    its distance from a straight line of slope lsb, the counter fixing the
    gain, with the offset taken out by a least-squares fit, so the INL over
    the transitions has zero mean.
    """
    times = np.asarray(times, dtype=float)
    if times.ndim != 1 or times.size < 2 or not np.isfinite(times).all() or not lsb > 0:
        raise LinearityError("need two or more transition times and a positive LSB")
    dnl = np.diff(times) / lsb - 1.0
    inl = (times[:-1] - times[0]) / lsb - np.arange(times.size - 1)
    return dnl, inl - inl.mean()


def worst_by_code(figures, first):
    """For each code 0 to 7, the figure of largest magnitude over the values of that code, with its sign.

    figures[i] belongs to value first + i, whose code is that value modulo 8.
    """
    figures = np.asarray(figures, dtype=float)
    if figures.ndim != 1 or figures.size < CODES or not np.isfinite(figures).all():
        raise LinearityError(f"need a finite figure for each of {CODES} codes, got {figures.size}")
    codes = np.mod(first + np.arange(figures.size), CODES)
    worst = np.empty(CODES)
    for code in range(CODES):
        mine = figures[codes == code]
        worst[code] = mine[np.argmax(np.abs(mine))]
    return worst


# JOIN LIMITS

def delay_windows(starts, period, duty=DUTY):
    """Delays after their REF edges that the count and the copy may take.

    The count, stepping on REF's rising edge, serves codes 1 to 4, from the
    start of code 1 to that of code 5. It must step before code 1 starts, and
    not a whole period before code 5 does, and it must have stepped before
    the copy takes it on REF's falling edge. The copy, stepping on the
    falling edge, serves codes 5, 6, 7 and the following 0, up to the next
    period's start of code 1. Returns ((count low, count high), (copy low,
    copy high)) over REF's duty range.
    """
    starts = check_starts(starts, period)
    low, high = duty
    count = (starts[4] - period, min(starts[0], low * period))
    copy = (starts[0] - low * period, starts[4] - high * period)
    return count, copy


def join_margin(starts, period, delay, duty=DUTY):
    """Least time between a count or copy step and a code that it serves, for delays from 0 to delay."""
    (count_low, count_high), (copy_low, copy_high) = delay_windows(starts, period, duty)
    return min(count_high - delay, 0.0 - count_low, copy_high - delay, 0.0 - copy_low)


def ref_offset_window(starts, ref_offset, period, delay, duty=DUTY):
    """REF-to-tap-0 offsets at which the join holds for count and copy delays from 0 to delay.

    Every code start moves with the offset. The count and the copy must step
    before codes 1 and 5 start, and must not step again before codes 5 and
    1 of the next period start.
    """
    starts = check_starts(starts, period)
    low, high = duty
    early = min(starts[0] - delay, starts[4] - high * period - delay)
    late = min(period - starts[4], low * period - starts[0])
    return ref_offset - early, ref_offset + late
