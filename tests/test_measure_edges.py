import numpy as np
import pytest

from measure.edges import crossings, phase_errors, stage_intervals, tap_fronts, trace
from measure.figures import lock_cycles
from measure.waves import read_waves

LEVEL = 0.9


def fronts_of(line):
    return [line.fronts[:, k] for k in range(9)]


# CROSSINGS

def test_crossing_times_and_direction():
    t = np.array([0.0, 0.95e-9, 1.05e-9, 3.2e-9, 3.4e-9, 5e-9])
    v = np.array([0.0, 0.0, 1.8, 1.8, 0.0, 0.0])
    np.testing.assert_allclose(crossings(t, v, LEVEL, "rise"), [1.0e-9], rtol=0, atol=1e-15)
    np.testing.assert_allclose(crossings(t, v, LEVEL, "fall"), [3.3e-9], rtol=0, atol=1e-15)


def test_crossing_interpolates_between_samples():
    t = np.array([0.0, 0.3e-9, 0.7e-9, 1.0e-9, 2e-9])
    v = np.array([0.0, 0.54, 1.26, 1.8, 1.8])
    assert crossings(t, v, LEVEL, "rise")[0] == pytest.approx(0.5e-9, abs=1e-15)


def test_ringing_inside_band_gives_one_edge():
    t = np.arange(12) * 0.1e-9
    v = np.array([0.0, 0.0, 0.91, 0.80, 0.93, 0.88, 1.8, 1.8, 0.86, 1.0, 0.89, 1.8])
    rises = crossings(t, v, LEVEL, "rise")
    assert rises.size == 1
    assert rises[0] == pytest.approx(0.3e-9 + 0.1 / 0.13 * 0.1e-9, abs=1e-15)
    assert crossings(t, v, LEVEL, "fall").size == 0
    assert crossings(t, 1.8 - v, LEVEL, "fall") == pytest.approx(rises)
    assert crossings(t, 1.8 - v, LEVEL, "rise").size == 0


def test_start_high_is_not_an_edge():
    t = np.arange(6) * 1e-9
    v = np.array([1.8, 1.8, 0.0, 0.0, 1.8, 1.8])
    np.testing.assert_allclose(crossings(t, v, LEVEL, "rise"), [3.5e-9], rtol=0, atol=1e-15)
    np.testing.assert_allclose(crossings(t, v, LEVEL, "fall"), [1.5e-9], rtol=0, atol=1e-15)


def test_bad_direction():
    with pytest.raises(ValueError):
        crossings([0.0, 1.0], [0.0, 1.8], LEVEL, "up")


# TRACING

def test_locked_line_from_waveform(make_line, write_line):
    line = make_line(30, errors=25e-12)
    waves = read_waves(write_line(line))
    fronts = tap_fronts(waves, LEVEL)
    traced = trace(fronts, fronts[0], 8e-9, waves["time"][-1])
    np.testing.assert_allclose(traced, line.fronts[:traced.shape[0]], rtol=0, atol=1e-15)
    assert traced.shape[0] >= 28
    np.testing.assert_allclose(phase_errors(traced), 25e-12, rtol=0, atol=1e-15)


@pytest.mark.parametrize("stage, expected", [(2e-12, -8e-9 + 16e-12), (2e-9, 8e-9), (0.5e-9, -4e-9)])
def test_wrong_lock_is_not_locked(make_line, stage, expected):
    line = make_line(40, delays=np.full(8, stage))
    traced = trace(fronts_of(line), line.fronts[:, 0], 8e-9, 1.0)
    errors = phase_errors(traced)
    np.testing.assert_allclose(errors, expected, rtol=0, atol=1e-15)
    assert lock_cycles(errors) is None


def test_broken_chain_is_nan(make_line):
    line = make_line(10)
    fronts = fronts_of(line)
    fronts[5] = np.delete(fronts[5], 4)
    traced = trace(fronts, fronts[0], 8e-9, 1.0)
    assert traced.shape == (10, 9)
    assert np.isnan(traced[4, 5:]).all()
    assert not np.isnan(np.delete(traced, 4, axis=0)).any()
    errors = phase_errors(traced)
    assert np.isnan(errors[4]) and np.isnan(errors).sum() == 1


def test_simulation_end_drops_cycles(make_line):
    line = make_line(10)
    fronts = [front[front < line.fronts[7, 6]] for front in fronts_of(line)]
    traced = trace(fronts, fronts[0], 8e-9, line.fronts[7, 6] - 1e-12)
    assert traced.shape[0] == 7
    assert not np.isnan(traced).any()


@pytest.mark.parametrize("intervals", [
    (1e-9, 1.2e-9, 1e-9, 1e-9, 1e-9, 0.8e-9, 1e-9, 1e-9),
    (1e-9, 0.8e-9, 1e-9, 1e-9, 1e-9, 1.2e-9, 1e-9, 1e-9),
])
def test_stage_intervals(make_line, intervals):
    line = make_line(6, intervals=intervals)
    traced = trace(fronts_of(line), line.fronts[:, 0], 8e-9, 1.0)
    np.testing.assert_allclose(stage_intervals(traced), np.tile(intervals, (6, 1)), rtol=0, atol=1e-15)
