import numpy as np

TAPS = 9
HYSTERESIS = 0.05  # volts each side of the threshold


def crossings(t, v, level, direction, band=HYSTERESIS):
    """Times where v crosses level, rising ("rise") or falling ("fall").

    A crossing counts only once the signal has gone from beyond one side of
    the band level +/- band to beyond the other side, so ringing inside the
    band makes no extra edge. The time is the first linearly interpolated
    crossing of level within that passage. The state before the first
    settled sample is unknown, so a signal that starts high has no rising
    edge at time zero.
    """
    if direction not in ("rise", "fall"):
        raise ValueError(f"direction must be 'rise' or 'fall', not {direction!r}")
    t = np.asarray(t, dtype=float)
    v = np.asarray(v, dtype=float)
    sign = 1.0 if direction == "rise" else -1.0

    # settled samples
    state = np.zeros(len(v), dtype=np.int8)
    state[v > level + band] = 1
    state[v < level - band] = -1
    settled = np.flatnonzero(state)
    if settled.size < 2:
        return np.empty(0)
    change = np.flatnonzero((state[settled[:-1]] == -sign) & (state[settled[1:]] == sign))

    # interpolate inside each passage
    times = np.empty(change.size)
    for index, (start, stop) in enumerate(zip(settled[change], settled[change + 1])):
        segment = sign * v[start:stop + 1]
        target = sign * level
        step = start + np.flatnonzero((segment[:-1] < target) & (segment[1:] >= target))[0]
        fraction = (level - v[step]) / (v[step + 1] - v[step])
        times[index] = t[step] + fraction * (t[step + 1] - t[step])
    return times


def tap_fronts(waves, level, band=HYSTERESIS):
    """Front times of taps 0..8: rising on even taps, falling on odd taps."""
    return [crossings(waves["time"], waves[f"tap{k}"], level, "rise" if k % 2 == 0 else "fall", band)
            for k in range(TAPS)]


def trace(fronts, starts, max_delay, end_time):
    """Follow each tap-0 rising edge in `starts` through taps 1..8.

    Row n holds the edge times of taps 0..8 that descend from starts[n]. The
    edge of tap k is the first front of tap k after the traced edge of tap
    k - 1. A stage that gives no front within max_delay breaks the chain and
    leaves nan from there on. Trailing rows whose chain would run past
    end_time are dropped, because the simulation ended rather than the line.
    """
    starts = np.asarray(starts, dtype=float)
    traced = np.full((starts.size, TAPS), np.nan)
    traced[:, 0] = starts
    cut = np.zeros(starts.size, dtype=bool)

    previous = starts.copy()
    for k in range(1, TAPS):
        edges = np.asarray(fronts[k], dtype=float)
        alive = ~np.isnan(previous)
        index = np.searchsorted(edges, np.where(alive, previous, np.inf), side="right")
        following = np.full(starts.size, np.nan)
        found = index < edges.size
        following[found] = edges[index[found]]
        late = ~(following - previous <= max_delay)
        cut |= alive & late & (previous + max_delay > end_time)
        following[late] = np.nan
        traced[:, k] = following
        previous = following

    if cut.any():
        traced = traced[:np.argmax(cut)]
    return traced


def phase_errors(traced):
    """e(n) = t8(n) - t0(n + 1) for every row that has a following tap-0 edge."""
    return traced[:-1, 8] - traced[1:, 0]


def stage_intervals(traced):
    """Tap k minus tap k - 1 for k = 1..8, one row per traced edge."""
    return np.diff(traced, axis=1)


def sample_high(t, v, times, level):
    """Logic value of v at each of `times` (linear interpolation)."""
    return np.interp(times, t, v) > level
