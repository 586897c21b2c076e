import numpy as np
import pytest

from measure.figures import (MisplacedStop, bin_edge_distance, code_errors, expected_code, lock_cycles, loop_gain,
                             lock_errors, mean_error, power_mw, read_code, tap0_phase_errors, tap8_shift,
                             tap_intervals, window_mean)

PS = 1e-12
NS = 1e-9


# LOCK AND PHASE

def test_lock_cycles_first_full_run():
    errors = np.full(100, 100 * PS)
    errors[10:29] = 5 * PS    # 19 cycles, one short
    errors[40:60] = -39 * PS
    errors[70:100] = 0.0
    assert lock_cycles(errors) == 40
    assert lock_cycles(errors, run=19) == 10


def test_lock_cycles_window_edge_and_nan():
    errors = np.zeros(50)
    errors[5] = np.nan
    errors[15] = 40.5 * PS
    errors[26] = -40 * PS
    assert lock_cycles(errors) == 16
    assert lock_cycles(errors, window=41 * PS) == 6
    assert lock_cycles(np.full(50, np.nan)) is None


def test_mean_error_keeps_sign():
    errors = np.concatenate((np.full(10, 300 * PS), np.full(10, 25 * PS), np.full(10, -25 * PS)))
    assert mean_error(errors, 10, 20) == pytest.approx(25 * PS, abs=1e-16)
    assert mean_error(errors, 20, 30) == pytest.approx(-25 * PS, abs=1e-16)
    assert np.isnan(mean_error(errors, 25, 35))


def test_tap_intervals_window():
    intervals = np.tile(np.full(8, 1 * NS), (30, 1))
    intervals[:10] = 3 * NS
    intervals[10:, 1] = 1.2 * NS
    intervals[10:, 6] = 0.8 * NS
    np.testing.assert_allclose(tap_intervals(intervals, 10, 30) / NS, [1, 1.2, 1, 1, 1, 1, 0.8, 1],
                               rtol=0, atol=1e-12)
    assert np.isnan(tap_intervals(intervals, 20, 40)).all()


def test_lock_errors():
    errors = np.zeros(300)
    high = np.arange(301) >= 150
    assert lock_errors(high, errors) == 0
    errors[100] = 60 * PS
    assert lock_errors(high, errors) == 0
    errors[160] = 60 * PS
    errors[170] = -60 * PS
    errors[180] = np.nan
    assert lock_errors(high, errors) == 3
    assert lock_errors(np.arange(301) >= 201, errors) == 1
    assert lock_errors(high[:150], errors[:149]) == 1


def test_tap0_phase():
    ref = np.arange(20) * 8 * NS
    assert tap0_phase_errors(ref, ref + 1 * NS, 2 * NS) == 0
    assert tap0_phase_errors(ref, ref + 5 * NS, 2 * NS) == 19
    assert tap0_phase_errors(ref, ref + 2.001 * NS, 2 * NS) == 19
    assert tap0_phase_errors(ref, ref + 1.999 * NS, 2 * NS) == 0
    assert tap0_phase_errors(ref, np.delete(ref + 1 * NS, 7), 2 * NS) == 1
    assert tap0_phase_errors(ref, np.sort(np.append(ref + 1 * NS, ref[3] + 1.5 * NS)), 2 * NS) == 1
    assert tap0_phase_errors(ref[3:], ref + 1 * NS, 2 * NS, start=-1.0) == 3
    late = ref + np.where(np.arange(20) < 10, 5 * NS, 1 * NS)
    assert tap0_phase_errors(ref, late, 2 * NS, start=ref[10]) == 0
    assert tap0_phase_errors(ref, late, 2 * NS, start=ref[8]) == 2


def step_rows(line_moves=(), tap0_moves=()):
    """Thirty cycles settling over the first five, then 1 ns from REF to tap 0 and 8.005 ns of line."""
    ref = np.arange(30) * 8 * NS
    tap0 = ref + 1 * NS
    line = np.full(30, 8 * NS + 5 * PS)
    line[:5] += 500 * PS
    for cycle, move in line_moves:
        line[cycle] += move
    for cycle, move in tap0_moves:
        tap0[cycle] += move
    traced = np.zeros((30, 9))
    traced[:, 0] = tap0
    traced[:, 8] = tap0 + line
    return ref, traced, ref[19] + 2 * NS


@pytest.mark.parametrize("moves", [((22, 120 * PS), (25, -180 * PS)), ((22, 180 * PS), (25, -120 * PS))])
def test_tap8_shift_of_the_line(moves):
    ref, traced, step = step_rows(line_moves=moves)
    tap8, line = tap8_shift(traced, ref, step)
    assert tap8 == pytest.approx(180 * PS, abs=1e-16)
    assert line == pytest.approx(180 * PS, abs=1e-16)


@pytest.mark.parametrize("moves", [((22, 120 * PS), (25, -180 * PS)), ((22, 180 * PS), (25, -120 * PS))])
def test_tap8_shift_of_the_reference_path(moves):
    ref, traced, step = step_rows(tap0_moves=moves)
    tap8, line = tap8_shift(traced, ref, step)
    assert tap8 == pytest.approx(180 * PS, abs=1e-16)
    assert line == pytest.approx(0, abs=1e-16)


def test_tap8_shift_adds_both_paths_with_sign():
    ref, traced, step = step_rows(line_moves=((23, -100 * PS), (26, 70 * PS)),
                                  tap0_moves=((23, 100 * PS), (26, 50 * PS)))
    tap8, line = tap8_shift(traced, ref, step)
    assert tap8 == pytest.approx(120 * PS, abs=1e-16)
    assert line == pytest.approx(100 * PS, abs=1e-16)


def test_tap8_shift_judges_the_cycle_in_flight():
    ref, traced, step = step_rows(line_moves=((19, 90 * PS),))
    assert traced[19, 0] < step < traced[19, 8]
    assert tap8_shift(traced, ref, step) == pytest.approx((90 * PS, 90 * PS), abs=1e-16)


def test_tap8_shift_bad_cycles():
    ref, traced, step = step_rows()
    traced[27, 8] = np.nan
    assert np.isnan(tap8_shift(traced, ref, step)).all()
    ref, traced, step = step_rows()
    tap8, line = tap8_shift(traced, np.delete(ref, 24), step)
    assert tap8 == pytest.approx(8 * NS, abs=1e-15)
    assert line == pytest.approx(0, abs=1e-16)
    tap8, line = tap8_shift(traced, ref[25:], step)
    assert np.isnan(tap8) and line == pytest.approx(0, abs=1e-16)
    with pytest.raises(ValueError):
        tap8_shift(traced, ref, traced[5, 0])
    with pytest.raises(ValueError):
        tap8_shift(traced, ref, traced[-1, 8] + 1 * NS)


# FINE CODE

def line_rows(cycles=4, lag=0.0, intervals=(1 * NS,) * 8):
    starts = 100 * NS + np.arange(cycles) * 8 * NS
    offsets = np.concatenate(([0.0], np.cumsum(intervals)))
    offsets[8] += lag
    return starts[:, None] + offsets


@pytest.mark.parametrize("code", range(8))
def test_expected_code_mid_bin(code):
    rows = line_rows(intervals=(1 * NS, 1.2 * NS, 0.9 * NS, 1 * NS, 1 * NS, 0.8 * NS, 1.1 * NS, 1 * NS))
    sample = (rows[2, code] + rows[2, code + 1]) / 2
    assert expected_code(rows, sample) == code
    assert bin_edge_distance(rows, sample) == pytest.approx((rows[2, code + 1] - rows[2, code]) / 2)


@pytest.mark.parametrize("lag", [30 * PS, -30 * PS])
def test_expected_code_around_tap8(lag):
    rows = line_rows(lag=lag)
    early, late = sorted((rows[1, 8], rows[2, 0]))
    assert expected_code(rows, (early + late) / 2) == 0
    assert expected_code(rows, early - 1 * PS) == 7
    assert expected_code(rows, late + 1 * PS) == 0
    assert bin_edge_distance(rows, (early + late) / 2) == pytest.approx(15 * PS)


def test_expected_code_undefined():
    rows = line_rows()
    assert expected_code(rows, rows[0, 0] - 1 * PS) is None
    rows[1, 4] = np.nan
    assert expected_code(rows, rows[2, 2] + 0.5 * NS) is None


def test_read_code():
    t = np.array([0.0, 1.0, 2.0, 3.0])
    low, high = np.zeros(4), np.full(4, 1.8)
    assert read_code(t, [high, low, high], 1.5, 0.9) == 5
    assert read_code(t, [low, high, high], 1.5, 0.9) == 6
    ramp = np.array([0.0, 0.0, 1.8, 1.8])
    assert read_code(t, [ramp, low, low], 1.4, 0.9) == 0
    assert read_code(t, [ramp, low, low], 1.6, 0.9) == 1


def test_code_errors():
    rows = line_rows(cycles=12)
    errors = rows[:-1, 8] - rows[1:, 0]
    clocks = [rows[4 + code, code] + 0.5 * NS for code in range(8)]
    assert code_errors(clocks, list(range(8)), rows, errors) == 0

    swapped = [0, 2, 1, 3, 4, 5, 6, 7]
    assert code_errors(clocks, swapped, rows, errors) == 2
    assert code_errors(clocks[:1] + [np.nan] + clocks[2:], list(range(8)), rows, errors) == 1

    near = clocks[:3] + [rows[7, 3] + 50 * PS] + clocks[4:]
    with pytest.raises(MisplacedStop, match="50.0 ps"):
        code_errors(near, list(range(8)), rows, errors)
    unlocked = errors.copy()
    unlocked[6] = 200 * PS
    assert code_errors(near, list(range(8)), rows, unlocked) == 1


# SUPPLY AND CONTROL

def test_power_of_constant_current():
    t = np.array([0.0, 1, 1.5, 4, 4.1, 7, 9, 10]) * NS
    current = np.full(t.size, -0.3e-3)
    current[-1] = -5e-3
    assert power_mw(t, current, 1.8, 1.2 * NS, 8.5 * NS) == pytest.approx(0.54, rel=1e-12)
    assert power_mw(t, current, 1.8, 1.2 * NS, 10 * NS) > 0.6


def test_window_mean_of_ramp():
    t = np.array([0.0, 0.5, 3.0, 4.0]) * NS
    v = t / NS
    assert window_mean(t, v, 1 * NS, 3 * NS) == pytest.approx(2.0, rel=1e-12)
    assert window_mean(t, v ** 2, 0.0, 4 * NS) == pytest.approx(
        np.trapezoid(v ** 2, t) / (4 * NS), rel=1e-12)
    with pytest.raises(ValueError):
        window_mean(t, v, 2 * NS, 5 * NS)


def test_loop_gain_of_geometric_decay():
    # early start at minimum delay, then e(n+1) = 0.84 e(n), then a static error
    errors = [-3e-9] * 5 + [-1.2e-9 * 0.84 ** n for n in range(40)] + [-25e-12] * 10
    assert loop_gain(errors) == pytest.approx(0.16, abs=1e-6)


def test_loop_gain_sign_and_scale():
    late = [0.8e-9 * 0.7 ** n for n in range(20)]
    assert loop_gain(late) == pytest.approx(0.3, abs=1e-6)
    halved = [0.8e-9 * 0.85 ** n for n in range(20)]
    assert loop_gain(halved) == pytest.approx(0.15, abs=1e-6)


def test_loop_gain_needs_a_transient():
    assert np.isnan(loop_gain([10e-12] * 30))
    assert np.isnan(loop_gain([]))
