import numpy as np
import pytest

from measure.linearity import (LinearityError, code_starts, delay_windows, dnl_inl, join_errors, join_margin,
                               ref_offset_window, transitions, true_values, worst_by_code)

NS = 1e-9
PERIOD = 8 * NS
IDEAL = np.arange(1, 9) * NS


def starts_of(fronts=IDEAL, ref_offset=0.9 * NS, offset=0.2 * NS, stop_delay=0.15 * NS):
    return code_starts(ref_offset, fronts, np.full(8, offset), stop_delay)


def grid(periods, per_period=8000):
    """Stops evenly spread over whole periods from REF edge 0, off the bin edges."""
    count = periods * per_period
    return (np.arange(count) + 0.5) * (periods * PERIOD / count)


def join(stops, starts, duty=0.5, count_delay=0.0, copy_delay=0.0, count_codes=(1, 2, 3, 4)):
    """Joined values of a column whose count steps count_delay after REF's rising edges.

    The copy takes the count on REF's falling edge and steps copy_delay
    later. count_codes take the count and the other codes the copy, code 0
    read as 8 when it takes the copy.
    """
    truths = true_values(stops, starts, PERIOD)
    codes = np.mod(truths, 8)
    count = np.floor((stops - count_delay) / PERIOD)
    copy = np.floor((stops - duty * PERIOD - copy_delay) / PERIOD)
    from_count = np.isin(codes, count_codes)
    values = np.where(from_count, 8 * count + codes, 8 * copy + codes + 8 * ((codes == 0) & ~from_count))
    return values.astype(int), truths


# CODE STARTS AND TRUE VALUES

def test_code_starts_add_offsets_less_stop_delay():
    starts = starts_of()
    np.testing.assert_allclose(starts / NS, np.arange(1, 9) + 0.95, rtol=0, atol=1e-12)
    moved = code_starts(0.9 * NS, IDEAL, np.array([0.2, 0.2, 0.5, 0.2, 0.2, 0.2, 0.2, 0.2]) * NS, 0.15 * NS)
    assert (moved - starts)[2] == pytest.approx(0.3 * NS, abs=1e-18)
    assert np.count_nonzero(moved - starts) == 1


def test_true_values_across_the_wrap():
    starts = starts_of()
    stops = np.array([0.0, 0.94, 0.96, 1.96, 5.0, 8.94, 8.96, 9.96, 16.96, -0.5]) * NS
    assert true_values(stops, starts, PERIOD).tolist() == [-1, -1, 0, 1, 4, 7, 8, 9, 16, -2]


def test_code_starts_reject_bad_input():
    with pytest.raises(LinearityError):
        code_starts(0.9 * NS, IDEAL[:7], np.zeros(7), 0.1 * NS)
    with pytest.raises(LinearityError):
        code_starts(0.9 * NS, IDEAL[[0, 2, 1, 3, 4, 5, 6, 7]], np.zeros(8), 0.1 * NS)
    with pytest.raises(LinearityError):
        code_starts(0.9 * NS, np.where(IDEAL == 3 * NS, np.nan, IDEAL), np.zeros(8), 0.1 * NS)
    with pytest.raises(LinearityError):
        true_values(np.zeros(3), np.append(starts_of()[:7], 10 * NS), PERIOD)


# DNL AND INL

def figures(stops, values, periods):
    first, times = transitions(stops, values, 8 * periods)
    return first, dnl_inl(times, PERIOD / 8)


def test_known_dnl_and_inl():
    fronts = IDEAL.copy()
    fronts[2] += 0.2 * NS      # code 2 wide by 0.2 LSB, code 3 narrow by as much
    stops = grid(4) + 0.5 * NS
    first, (dnl, inl) = figures(stops, true_values(stops, starts_of(fronts), PERIOD), 3)
    assert first == 0
    np.testing.assert_allclose(dnl, np.tile([0, 0, 0.2, -0.2, 0, 0, 0, 0], 3), rtol=0, atol=1e-3)
    # the transition into code 3 lies 0.2 LSB late and the rest on the line
    raw = np.tile([0, 0, 0, 0.2, 0, 0, 0, 0], 3)
    np.testing.assert_allclose(inl, raw - raw.mean(), rtol=0, atol=1e-3)
    assert worst_by_code(dnl, first)[2] == pytest.approx(0.2, abs=1e-3)
    assert worst_by_code(dnl, first)[3] == pytest.approx(-0.2, abs=1e-3)
    assert worst_by_code(inl, first)[3] == pytest.approx(0.175, abs=1e-3)


def test_transitions_from_any_start_and_order():
    stops = grid(2) + 3.3 * NS
    values = true_values(stops, starts_of(), PERIOD)
    shuffle = np.random.default_rng(1).permutation(stops.size)
    first, times = transitions(stops[shuffle], values[shuffle], 8)
    assert first == 3
    np.testing.assert_allclose(times / NS, np.arange(3, 12) + 0.95, rtol=0, atol=1e-3)


def test_figures_reject_bad_input():
    stops = grid(2)
    values = true_values(stops, starts_of(), PERIOD)
    with pytest.raises(LinearityError):
        transitions(stops, values.astype(float), 8)
    with pytest.raises(LinearityError):
        transitions(stops[:-1], values, 8)
    with pytest.raises(LinearityError):
        transitions(stops, values, 16)
    with pytest.raises(LinearityError):
        transitions(np.where(stops > 3 * NS, np.nan, stops), values, 8)
    with pytest.raises(LinearityError):
        dnl_inl(np.array([1.0 * NS]), PERIOD / 8)
    with pytest.raises(LinearityError):
        dnl_inl(np.arange(9) * NS, 0.0)


def test_worst_by_code_keeps_sign_in_either_order():
    first = np.array([0.1, -0.3, 0.0, 0.2, 0.0, 0.0, 0.0, 0.05])
    second = np.array([-0.2, 0.1, 0.0, -0.25, 0.0, 0.0, 0.0, -0.04])
    forward = worst_by_code(np.concatenate((first, second)), 0)
    backward = worst_by_code(np.concatenate((second, first)), 0)
    np.testing.assert_allclose(forward, [-0.2, -0.3, 0.0, -0.25, 0, 0, 0, 0.05])
    np.testing.assert_allclose(backward, forward)
    np.testing.assert_allclose(worst_by_code(np.concatenate((first, second)), 3), np.roll(forward, 3))
    with pytest.raises(LinearityError):
        worst_by_code(np.zeros(7), 0)
    with pytest.raises(LinearityError):
        worst_by_code(np.array([0.1] * 7 + [np.nan]), 0)


# JOIN

def test_centred_join_holds_at_both_duties():
    stops = grid(3, 800) + 8 * NS
    for duty in (0.45, 0.55):
        for delay in (0.0, 1.0 * NS):
            values, truths = join(stops, starts_of(), duty, delay, delay)
            assert join_errors(values, truths) == 0


def test_old_split_fails_the_join_and_the_dnl():
    stops = grid(4) + 8.5 * NS
    values, truths = join(stops, starts_of(), 0.55, 1.0 * NS, 1.0 * NS, count_codes=(0, 1, 2, 3))
    assert join_errors(values, truths) > 100
    first, (dnl, inl) = figures(stops, values, 3)
    worst = worst_by_code(dnl, first)
    assert worst[3] == pytest.approx(0.45, abs=1e-3)
    assert worst[4] == pytest.approx(-0.45, abs=1e-3)
    _, (good, _) = figures(stops, truths, 3)
    assert np.max(np.abs(good)) < 1e-3


def test_join_errors_rejects_unequal_lengths():
    with pytest.raises(LinearityError):
        join_errors(np.zeros(3, dtype=int), np.zeros(4, dtype=int))
    with pytest.raises(LinearityError):
        join_errors(np.zeros(0, dtype=int), np.zeros(0, dtype=int))


def test_delay_windows_and_margin():
    starts = starts_of()
    (count_low, count_high), (copy_low, copy_high) = delay_windows(starts, PERIOD)
    assert [count_low / NS, count_high / NS, copy_low / NS, copy_high / NS] == pytest.approx(
        [-2.05, 1.95, -1.65, 1.55], abs=1e-9)
    assert join_margin(starts, PERIOD, 0.0) / NS == pytest.approx(1.55, abs=1e-9)
    assert join_margin(starts, PERIOD, 1.0 * NS) / NS == pytest.approx(0.55, abs=1e-9)


def test_delay_windows_agree_with_the_join():
    stops = grid(3, 2000) + 8 * NS
    starts = starts_of()
    (_, count_high), (_, copy_high) = delay_windows(starts, PERIOD)
    for delay, errors in ((count_high - 10e-12, False), (count_high + 10e-12, True)):
        assert (join_errors(*join(stops, starts, 0.45, delay, 0.0)) > 0) == errors
    for delay, errors in ((copy_high - 10e-12, False), (copy_high + 10e-12, True)):
        assert (join_errors(*join(stops, starts, 0.55, 0.0, delay)) > 0) == errors


def test_ref_offset_window_agrees_with_the_join():
    stops = grid(3, 2000) + 8 * NS
    low, high = ref_offset_window(starts_of(), 0.9 * NS, PERIOD, 1.0 * NS)
    assert (low / NS, high / NS) == pytest.approx((0.35, 2.55), abs=1e-9)
    for offset, errors in ((low + 10e-12, False), (low - 10e-12, True), (high - 10e-12, False),
                           (high + 10e-12, True)):
        starts = starts_of(ref_offset=offset)
        found = sum(join_errors(*join(stops, starts, duty, delay, delay))
                    for duty in (0.45, 0.55) for delay in (0.0, 1.0 * NS))
        assert (found > 0) == errors
