import importlib.util
import math
import subprocess
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
DESIGN = CASES / "loop_design.tab"
NS = 1e-9
PS = 1e-12

spec = importlib.util.spec_from_file_location("model_lock", ROOT / "bench" / "model_lock.py")
model_lock = importlib.util.module_from_spec(spec)
spec.loader.exec_module(model_lock)


def compile_model(tmp_path, top):
    binary = tmp_path / "model.vvp"
    sources = [str(ROOT / source) for source in model_lock.MODEL_SOURCES if not source.startswith("bench/")]
    build = subprocess.run(["iverilog", "-g2012", "-Wall", "-o", str(binary), *sources, str(top)],
                           capture_output=True, text=True)
    assert build.returncode == 0, build.stdout + build.stderr
    return binary


@pytest.fixture(scope="module")
def tables_tb(tmp_path_factory):
    return compile_model(tmp_path_factory.mktemp("tables"), CASES / "model_tables_tb.sv")


def run_tables(binary, *arguments):
    run = subprocess.run(["vvp", "-n", str(binary), *arguments], capture_output=True, text=True)
    values = {}
    for line in run.stdout.splitlines():
        name, _, value = line.partition(" = ")
        if value:
            values[name] = float(value)
    return run, values


# TABLE FILE

def test_design_tables_read_back(tables_tb):
    run, values = run_tables(tables_tb, f"+loop_tables={DESIGN}")
    assert run.returncode == 0, run.stdout
    assert values["vdd_v"] == 1.8
    assert values["filter_pf"] == 0.9
    assert values["overlap_ps"] == 80
    assert values["s0_rise_0v8"] == pytest.approx(0.95, abs=1e-6)
    assert values["s1_fall_0v8"] == pytest.approx(1.0, abs=1e-6)
    # halfway between 1.2 and 1.0 ns in 1/delay, as the stage current goes
    assert values["s8_rise_0v75"] == pytest.approx(1 / (0.5 / 1.2 + 0.5 / 1.0), abs=1e-6)
    assert values["up_0v85_0v85_ua"] == pytest.approx(12.0, abs=1e-6)
    assert values["dn_0v85_1v2_ua"] == pytest.approx(12.0, abs=1e-6)
    assert values["charge_20ps"] == pytest.approx(20.0, abs=1e-6)
    # beyond the table, by I_up/I_dn above and by one below
    assert values["charge_far_ps"] == pytest.approx(1000 + 1.2 * 500, abs=1e-6)
    assert values["charge_far_low_ps"] == pytest.approx(-1500, abs=1e-6)


def test_missing_table_file_stops(tables_tb, tmp_path):
    run, values = run_tables(tables_tb, f"+loop_tables={tmp_path / 'none.tab'}")
    assert run.returncode != 0
    assert "cannot open" in run.stdout and not values


def test_no_plusarg_stops(tables_tb):
    run, values = run_tables(tables_tb)
    assert run.returncode != 0 and not values


GARBLED = {
    "not a number": ("filter_pf 0.9\n", "filter_pf 0.9x\n"),
    "missing quantity": ("overlap_ps 80\n", ""),
    "repeated quantity": ("overlap_ps 80\n", "overlap_ps 80\noverlap_ps 80\n"),
    "unknown quantity": ("overlap_ps 80\n", "overlap_ps 80\noverlap 80\n"),
    "short row": ("0.8 0.950 0.950 1.000", "0.8 0.950 1.000"),
    "falling vctrl": ("\n0.9 0.836", "\n0.79 0.836"),
    "wrong column": ("s3_fall s4_rise", "s3_fall s4_rose"),
    "unknown table": ("table pump_charge_ps", "table pump_charges_ps"),
    "no end": ("1000 1000\nend\n", "1000 1000\n"),
    "negative delay": ("0.8 0.950 0.950 1.000", "0.8 -0.950 0.950 1.000"),
    "broken pump grid": ("0.4 1.8 3 3\n", ""),
}


@pytest.mark.parametrize("fault", sorted(GARBLED))
def test_garbled_table_stops(tables_tb, tmp_path, fault):
    old, new = GARBLED[fault]
    text = DESIGN.read_text()
    assert text.count(old) == 1
    path = tmp_path / "garbled.tab"
    path.write_text(text.replace(old, new))
    run, values = run_tables(tables_tb, f"+loop_tables={path}")
    assert run.returncode != 0, fault
    assert "FATAL" in run.stdout + run.stderr and not values


def test_written_tables_read_back(tables_tb, tmp_path):
    grid = np.array([0.7, 0.8, 0.9])
    delays = np.outer([1.2e-9, 1.0e-9, 0.8e-9], np.ones(18))
    delays[:, model_lock.COLUMNS.index("s0_rise")] = [1.0e-9, 0.95e-9, 0.9e-9]
    scalars = [(name, value) for name, value in (
        ("vdd_v", 1.8), ("filter_pf", 0.97), ("reset_kohm", 2.6), ("buffer_rise_ps", 60), ("buffer_fall_ps", 70),
        ("clock_buffer_ps", 150), ("flipflop_ps", 120), ("overlap_ps", 77), ("reset_ps", 200),
        ("sampler_threshold_ps", 95), ("sampler_ps", 110))]
    lags = (np.array([0.3, 1.8]), np.array([15e-9, 9e-9]), np.array([11e-9, 7e-9]))
    pump = [(b, o, 10e-6 * b, 11e-6 * b) for b in (0.5, 1.0) for o in (0.5, 1.2)]
    charge = (np.array([-400e-12, 0.0, 20e-12, 400e-12]), np.array([-390e-12, -9e-12, 50e-12, 420e-12]))
    path = tmp_path / "written.tab"
    path.write_text(model_lock.table_text(scalars, (grid, delays), lags, pump, charge, "tt"))
    run, values = run_tables(tables_tb, f"+loop_tables={path}")
    assert run.returncode == 0, run.stdout
    assert values["filter_pf"] == pytest.approx(0.97)
    assert values["overlap_ps"] == pytest.approx(77)
    assert values["s0_rise_0v8"] == pytest.approx(0.95, abs=1e-6)
    assert values["s1_fall_0v8"] == pytest.approx(1.0, abs=1e-6)
    assert values["up_0v85_0v85_ua"] == pytest.approx(8.5, abs=1e-4)
    assert values["dn_0v85_1v2_ua"] == pytest.approx(9.35, abs=1e-4)
    assert values["charge_20ps"] == pytest.approx(50, abs=1e-3)


# LOOP

def test_loop_settles_as_first_order(tmp_path):
    binary = compile_model(tmp_path, ROOT / "bench" / "model_lock_tb.sv")
    record = tmp_path / "edges.txt"
    stop = 480
    run = subprocess.run(["vvp", "-n", str(binary), f"+loop_tables={CASES / 'loop_gain_0p2.tab'}", "+period_ns=8",
                          "+ref_start_ns=2.05", "+arm_ns=84.55", f"+stop_ns={stop}", f"+edges={record}"],
                         capture_output=True, text=True)
    assert run.returncode == 0, run.stdout
    fronts, slips, _ = model_lock.read_model_edges(record)
    locked, gain, errors = model_lock.loop_figures(fronts, 4 * NS, stop * NS)
    assert slips.size == 0

    # from -6 ns at minimum delay, each cycle keeps 1 - K = 0.8 of the error
    acquiring = np.flatnonzero(np.abs(errors) > 5 * PS)
    acquiring = acquiring[(acquiring >= 10) & (acquiring < 40)]
    ratios = errors[acquiring + 1] / errors[acquiring]
    np.testing.assert_allclose(ratios, 0.8, atol=0.003)
    assert errors[10] == pytest.approx(-6 * NS, abs=2 * PS)
    assert gain == pytest.approx(0.2, abs=0.003)
    # the first of 20 cycles within 40 ps: 6 ns * 0.8^n <= 40 ps from n = 23
    assert locked == 10 + 23


def test_lock_time_error_in_both_orders():
    assert model_lock.lock_time_error_pct(40, 50) == pytest.approx(20.0)
    assert model_lock.lock_time_error_pct(50, 40) == pytest.approx(25.0)
    assert math.isnan(model_lock.lock_time_error_pct(None, 40))
    assert math.isnan(model_lock.lock_time_error_pct(40, None))
    with pytest.raises(ValueError):
        model_lock.lock_time_error_pct(40, 0)


def test_arm_time_follows_the_tenth_clock_edge():
    # REF crosses at 2.05 ns + n 8 ns; the first clock edge after RESETB at
    # 4 ns is REF's second, and arm_req rises 2.5 ns after REF's eleventh
    assert model_lock.arm_time() == pytest.approx((2.05 + 10 * 8 + 2.5) * NS, abs=1e-15)


def test_model_record_garbled_or_cut(tmp_path):
    good = "".join(f"tap{k} {1 if k % 2 == 0 else 0} {1.0 + k:.6f}\n" for k in range(9)) + "vctrl 0.8 100.0\n"
    path = tmp_path / "edges.txt"
    path.write_text(good)
    fronts, slips, final = model_lock.read_model_edges(path)
    assert final == 0.8 and fronts[3][0] == pytest.approx(4.0 * NS)
    for text in (good.replace("tap3 0 4.000000", "tap3 0 4.0x"), good.replace("vctrl 0.8 100.0\n", ""),
                 good.replace("tap5 0", "tap5 2"), good.replace("tap8 1 9.000000\n", "")):
        path.write_text(text)
        with pytest.raises(model_lock.BenchError):
            model_lock.read_model_edges(path)
    with pytest.raises(model_lock.BenchError):
        model_lock.read_model_edges(tmp_path / "none.txt")


# BLOCK MEASUREMENTS

def square_waves(edges_rise, edges_fall, period=8 * NS, cycles=6, vdd=1.8, transition=60 * PS):
    """REF and taps 0 to 8 as trapezoids; each REF edge launches a wave with the given stage delays."""
    t = np.arange(0, cycles * period + 12 * NS, 5 * PS)
    ref_rises = 1 * NS + period * np.arange(cycles)
    ref_falls = ref_rises + period / 2
    signals = {"time": t}

    def square(rises, falls, start_high):
        level = np.full(t.size, vdd if start_high else 0.0)
        for time in np.sort(np.concatenate((rises, falls))):
            rising = time in rises
            ramp = np.clip((t - time) / transition + 0.5, 0, 1)
            level = np.where(t >= time - transition / 2, vdd * ramp if rising else vdd * (1 - ramp), level)
        return level

    signals["ref"] = square(ref_rises, ref_falls, False)
    wave_rise, wave_fall = ref_rises.copy(), ref_falls.copy()
    for k in range(9):
        wave_rise = wave_rise + edges_rise[k]
        wave_fall = wave_fall + edges_fall[k]
        if k % 2 == 0:
            signals[f"tap{k}"] = square(wave_rise, wave_fall, False)
        else:
            signals[f"tap{k}"] = square(wave_fall, wave_rise, True)
    return signals


def test_stage_samples_keep_rising_and_falling_apart():
    # delays of the wave launched by a rising and by a falling REF edge
    after_rise = [0.90, 0.45, 0.40, 0.46, 0.41, 0.47, 0.42, 0.48, 0.43]
    after_fall = [0.95, 0.39, 0.44, 0.38, 0.43, 0.37, 0.42, 0.36, 0.41]
    waves = square_waves(np.array(after_rise) * NS, np.array(after_fall) * NS)
    samples = model_lock.stage_samples(waves, 0.9, skip=0)
    for k in range(9):
        rising_wave = f"s{k}_{'rise' if k % 2 == 0 else 'fall'}"
        falling_wave = f"s{k}_{'fall' if k % 2 == 0 else 'rise'}"
        np.testing.assert_allclose(samples[rising_wave][1], after_rise[k] * NS, atol=1 * PS)
        np.testing.assert_allclose(samples[falling_wave][1], after_fall[k] * NS, atol=1 * PS)
        assert samples[rising_wave][0].size == 6


def test_lag_step_and_ramp():
    t = np.arange(0, 200 * NS, 20 * PS)
    step = np.where(t > 0, 1.0, 0.0)
    out = model_lock.lag(t, step, 10 * NS)
    assert np.interp(10 * NS, t, out) == pytest.approx(1 - math.exp(-1), abs=3e-3)
    ramp = 1e7 * t
    out = model_lock.lag(t, ramp, 10 * NS)
    assert ramp[-1] - out[-1] == pytest.approx(1e7 * 10 * NS, rel=1e-3)
    varying = model_lock.lag(t, ramp, lambda level: 10 * NS)
    np.testing.assert_allclose(varying, out, atol=1e-9)


def test_lag_factor_found_from_synthetic_ramp():
    points, holds = model_lock.ramp_profile(1.8)
    end = points[-1][0]
    lag_grid = np.array([0.3, 1.0, 1.8])
    lag_p = np.array([20e-9, 12e-9, 9e-9])
    lag_n = np.array([15e-9, 9e-9, 7e-9])
    true_scale = 1.25
    tau_p, tau_n = model_lock.lag_functions(lag_grid, lag_p, lag_n, true_scale)
    grid, bias_p, bias_n = model_lock.bias_states(points, tau_p, tau_n, end)
    samples = {}
    for index, column in enumerate(model_lock.COLUMNS):
        starts = np.arange(16 * NS, end - 12 * NS, 8 * NS) + 0.1 * NS * index
        bias = bias_p if column.endswith("rise") else bias_n
        delays = 0.6 * NS / (np.interp(starts + 0.5 * NS, grid, bias) - 0.2)
        samples[column] = (starts, delays)
    scale, mismatch = model_lock.fit_lag_scale(samples, points, end, holds, lag_grid, lag_p, lag_n)
    assert scale == pytest.approx(true_scale, rel=0.03)
    assert mismatch < 0.01


def test_small_signal_lags_from_phases():
    frequency = 2e6
    omega = 2 * math.pi * frequency
    tau_p, tau_n = 12 * NS, 7 * NS
    vctrl = np.array([0.6, 0.8, 1.0])
    phase_p = np.full(3, math.pi - math.atan(omega * tau_p))
    phase_n = np.full(3, -(math.atan(omega * tau_p) + math.atan(omega * tau_n)))
    found_p, found_n = model_lock.small_signal_lags(vctrl, phase_p, phase_n, np.ones(3), frequency)
    np.testing.assert_allclose(found_p, tau_p, rtol=1e-9)
    np.testing.assert_allclose(found_n, tau_n, rtol=1e-9)
    with pytest.raises(model_lock.BenchError):
        model_lock.small_signal_lags(vctrl, phase_p, phase_n, np.zeros(3), frequency)


def test_sampler_threshold_from_decisions():
    skews = np.array([-60, -150, -90, -120]) * PS
    late = np.array([True, False, True, False])
    assert model_lock.sampler_threshold(skews, late) == pytest.approx(105 * PS)
    assert model_lock.sampler_threshold(-skews[::-1] - 200 * PS, ~late[::-1]) == pytest.approx(95 * PS)
    with pytest.raises(model_lock.BenchError):
        model_lock.sampler_threshold(skews, np.array([True, True, False, False]))
    with pytest.raises(model_lock.BenchError):
        model_lock.sampler_threshold(skews, np.ones(4, dtype=bool))


def test_charge_table_sorts_and_merges():
    skews, charges = model_lock.charge_table(np.array([20, -10, 0.4, 0.0]) * PS, np.array([5, -3, 1, 2]) * PS)
    np.testing.assert_allclose(skews / PS, [-10, 0.2, 20])
    np.testing.assert_allclose(charges / PS, [-3, 1.5, 5])


def test_locking_vctrl_of_a_table():
    grid = np.linspace(0.5, 1.8, 14)
    delays = np.outer(1.0 * NS * 0.6 / (grid - 0.2), np.ones(18))
    assert model_lock.locking_vctrl(grid, delays) == pytest.approx(0.8, abs=1e-3)
    assert model_lock.line_delay(grid, delays, 0.8) == pytest.approx(8 * NS, rel=1e-3)
    with pytest.raises(model_lock.BenchError):
        model_lock.locking_vctrl(grid, delays * 0.1)


def test_meter_windows_bracket_each_compare():
    periods = [8 * NS] * 3 + [7.9 * NS, 8.1 * NS, 8 * NS]
    rises, _ = model_lock.reference_edges(periods)
    np.testing.assert_allclose(np.diff(rises), periods)
    opens, reads, _ = model_lock.meter_windows(rises, 3, 0.9 * NS)
    # compare i meets tap 0's edge i + 1, which lies inside its window
    tap0 = rises + 0.9 * NS
    assert np.all((opens < tap0[4:4 + opens.size]) & (tap0[4:4 + opens.size] < reads))
    assert np.all(reads[:-1] < opens[1:])


@pytest.mark.parametrize("imbalance, kept", [(0.10, True), (0.14, False)])
def test_stage_samples_stop_where_the_line_loses_its_pulses(imbalance, kept):
    # each stage stretches the wave of a falling REF edge by `imbalance` ns,
    # so the low pulse at tap 8 narrows from 4 ns by 8 of them
    after_rise = np.full(9, 0.5)
    after_fall = after_rise + np.append(0.0, np.full(8, imbalance))
    waves = square_waves(after_rise * NS, after_fall * NS)
    samples = model_lock.stage_samples(waves, 0.9, skip=0)
    counts = {column: times.size for column, (times, _) in samples.items()}
    assert all((count > 0) == kept for count in counts.values()), counts
