import numpy as np

LOCK_WINDOW = 40e-12
LOCK_RUN = 20
STOP_MARGIN = 150e-12


class MisplacedStop(Exception):
    """A stop edge placed too close to a bin edge to judge the fine code."""


# LOCK AND PHASE

def lock_cycles(errors, window=LOCK_WINDOW, run=LOCK_RUN):
    """First cycle of the first run of `run` cycles with |e| <= window, or None."""
    length = 0
    for cycle, good in enumerate(np.abs(np.asarray(errors, dtype=float)) <= window):
        length = length + 1 if good else 0
        if length == run:
            return cycle - run + 1
    return None


def mean_error(errors, start, stop):
    """Signed mean of e over cycles start..stop - 1, nan if any is missing."""
    errors = np.asarray(errors, dtype=float)
    if start < 0 or stop <= start or stop > errors.size:
        return np.nan
    return float(np.mean(errors[start:stop]))


def loop_gain(errors, low=60e-12, high=1.5e-9):
    """K of the first-order loop e(n+1) = (1 - K) e(n), from the acquisition transient.

    Only pairs of successive cycles whose errors have one sign and lie
    between low and high in size are used, so the slewing start from
    minimum delay and the static error at lock are left out. The median of
    the ratios is taken. nan if fewer than three pairs qualify.
    """
    errors = np.asarray(errors, dtype=float)
    now, following = errors[:-1], errors[1:]
    size = np.abs(now)
    use = (size >= low) & (size <= high) & (np.abs(following) <= high) & (now * following > 0)
    if np.count_nonzero(use) < 3:
        return np.nan
    return float(1.0 - np.median(following[use] / now[use]))


def tap_intervals(intervals, start, stop):
    """Mean of each stage interval over rows start..stop - 1 (eight values)."""
    intervals = np.asarray(intervals, dtype=float)
    if start < 0 or stop <= start or stop > intervals.shape[0]:
        return np.full(intervals.shape[1], np.nan)
    return intervals[start:stop].mean(axis=0)


def lock_errors(lock_high, errors, window=LOCK_WINDOW, deadline=200):
    """Cycles where LOCK is high but |e| > window, plus one if LOCK is low at the deadline.

    lock_high[n] is LOCK sampled at the tap-0 edge of cycle n. A cycle with
    a broken chain (nan) is out of the window. A deadline cycle that never
    came is treated as LOCK low.
    """
    lock_high = np.asarray(lock_high, dtype=bool)
    errors = np.asarray(errors, dtype=float)
    judged = min(lock_high.size, errors.size)
    count = int(np.count_nonzero(lock_high[:judged] & ~(np.abs(errors[:judged]) <= window)))
    if deadline >= lock_high.size or not lock_high[deadline]:
        count += 1
    return count


def tap0_phase_errors(ref_edges, tap0_edges, limit, start=-np.inf):
    """REF cycles in which tap 0 is not in phase with REF.

    A REF cycle runs from one REF rising edge to the next. It is good when
    it holds exactly one tap-0 rising edge and that edge follows the REF
    edge by less than limit. Every complete cycle whose REF edge is at or
    after start is judged, and a tap-0 edge after start with no REF edge
    before it counts as one more error.
    """
    ref = np.asarray(ref_edges, dtype=float)
    tap0 = np.asarray(tap0_edges, dtype=float)
    owner = np.searchsorted(ref, tap0, side="right") - 1
    orphans = int(np.count_nonzero((owner < 0) & (tap0 >= start)))

    judged = np.flatnonzero(ref[:-1] >= start)
    if judged.size == 0:
        return orphans
    first, count = judged[0], judged.size
    inside = (owner >= first) & (owner < first + count)
    delay = tap0 - ref[np.clip(owner, 0, None)]
    timely = inside & (delay < limit)
    edges = np.bincount(owner[inside] - first, minlength=count)
    good = np.bincount(owner[timely] - first, minlength=count)
    return orphans + int(np.count_nonzero((edges != 1) | (good != 1)))


def ref_delays(ref_edges, tap0_edges):
    """Delay from the latest REF rising edge to each tap-0 rising edge (nan if none)."""
    ref = np.asarray(ref_edges, dtype=float)
    tap0 = np.asarray(tap0_edges, dtype=float)
    owner = np.searchsorted(ref, tap0, side="right") - 1
    delays = np.full(tap0.size, np.nan)
    delays[owner >= 0] = tap0[owner >= 0] - ref[owner[owner >= 0]]
    return delays


def tap8_shift(traced, ref_edges, step_time, before=10):
    """Largest movement of tap 8 against REF and of the line after a supply step.

    D(n) = t8(n) - r(n), where r(n) is the last REF rising edge at or before
    t0(n), so the reference buffer and S0 count with the line. L(n) = t8(n) -
    t0(n) is the line alone. Each reference is the mean over the last `before`
    cycles whose tap-8 edge comes before step_time, and every later cycle is
    judged, including the one in flight at the step. Returns the largest
    |D(n) - D_before| and |L(n) - L_before|, each nan when a judged cycle is
    broken or has no REF edge, and raises ValueError when either set is too
    short.
    """
    traced = np.asarray(traced, dtype=float)
    line = traced[:, 8] - traced[:, 0]
    tap8 = line + ref_delays(ref_edges, traced[:, 0])
    settled = np.flatnonzero(traced[:, 8] < step_time)
    if settled.size < before:
        raise ValueError(f"only {settled.size} traced cycles before the step, {before} are needed")
    after = slice(settled[-1] + 1, None)
    if line[after].size == 0:
        raise ValueError("no traced cycle after the step")

    def largest(delay):
        reference = delay[settled[-before:]].mean()
        if np.isnan(reference) or np.isnan(delay[after]).any():
            return np.nan
        return float(np.max(np.abs(delay[after] - reference)))

    return largest(tap8), largest(line)


# FINE CODE

def expected_code(traced, sample_time):
    """Fine code that latches clocked at sample_time should hold.

    Code k means the stop fell after the front of tap k and before the
    front of tap k + 1, where the tap-8 front stands for tap 0 of the next
    period. Let n be the row of the last tap-0 edge at or before
    sample_time. The candidates are the traced fronts of rows n - 1 and n,
    tap k counting as code k for k = 0..7 and tap 8 counting as code 0.
    The expected code is that of the latest candidate at or before
    sample_time. Row n - 1 is needed for its tap-8 front, which may come
    just after t0(n) and which the latches also see. Returns None when the
    stop comes before the first traced edge or a needed chain is broken.
    """
    traced = np.asarray(traced, dtype=float)
    row = int(np.searchsorted(traced[:, 0], sample_time, side="right")) - 1
    if row < 0:
        return None
    rows = traced[max(row - 1, 0):row + 1]
    if np.isnan(rows).any():
        return None
    codes = np.tile(np.append(np.arange(8), 0), rows.shape[0])
    fronts = rows.ravel()
    passed = fronts <= sample_time
    return int(codes[passed][np.argmax(fronts[passed])])


def bin_edge_distance(traced, sample_time):
    """Distance from sample_time to the nearest traced front of rows n - 1 to n + 1."""
    traced = np.asarray(traced, dtype=float)
    row = int(np.searchsorted(traced[:, 0], sample_time, side="right")) - 1
    fronts = traced[max(row - 1, 0):row + 2].ravel()
    fronts = fronts[~np.isnan(fronts)]
    if fronts.size == 0:
        return np.nan
    return float(np.min(np.abs(fronts - sample_time)))


def read_code(t, bits, time, level):
    """Binary code from the bit waveforms (LSB first) at one time."""
    return sum(1 << index for index, bit in enumerate(bits) if np.interp(time, t, bit) > level)


def code_errors(clock_times, codes, traced, errors, margin=STOP_MARGIN, window=LOCK_WINDOW):
    """Judged stops whose fine code is wrong.

    clock_times holds the latch clock crossing of each stop (nan if the
    latch clock never came) and codes the code read from the outputs. The
    expected code follows expected_code. A stop within margin of a traced
    front is misplaced by the testbench and raises MisplacedStop when the
    line is locked in that cycle and the one before. In a line that is not
    locked there, the taps rather than the stop are out of place, so the
    stop is counted as wrong.
    """
    traced = np.asarray(traced, dtype=float)
    errors = np.asarray(errors, dtype=float)
    wrong = 0
    for clock, code in zip(clock_times, codes):
        if np.isnan(clock):
            wrong += 1
            continue
        expected = expected_code(traced, clock)
        if expected is None:
            wrong += 1
            continue

        row = int(np.searchsorted(traced[:, 0], clock, side="right")) - 1
        distance = bin_edge_distance(traced, clock)
        if distance < margin:
            nearby = errors[max(row - 1, 0):row + 1]
            if row >= 1 and nearby.size == 2 and np.all(np.abs(nearby) <= window):
                raise MisplacedStop(
                    f"stop sampled at {clock * 1e9:.4f} ns lies {distance * 1e12:.1f} ps from a tap "
                    f"edge, closer than the {margin * 1e12:.0f} ps margin")
            wrong += 1
            continue

        if code != expected:
            wrong += 1
    return wrong


# SUPPLY AND CONTROL

def window_mean(t, v, start, stop):
    """Time average of v from start to stop (trapezoid over the actual time steps)."""
    t = np.asarray(t, dtype=float)
    v = np.asarray(v, dtype=float)
    if not (t[0] <= start < stop <= t[-1]):
        raise ValueError(f"window {start:g} s to {stop:g} s lies outside the waveform")
    inside = (t > start) & (t < stop)
    times = np.concatenate(([start], t[inside], [stop]))
    values = np.concatenate(([np.interp(start, t, v)], v[inside], [np.interp(stop, t, v)]))
    return float(np.trapezoid(values, times) / (stop - start))


def power_mw(t, ivdd, vdd, start, stop):
    """Mean supply power in mW; ivdd is the ngspice source current (negative when delivering)."""
    return window_mean(t, -np.asarray(ivdd, dtype=float) * vdd, start, stop) * 1e3
