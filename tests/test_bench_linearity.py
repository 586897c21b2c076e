import importlib.util
import pathlib

import numpy as np
import pytest

from conftest import logic

ROOT = pathlib.Path(__file__).resolve().parent.parent
NS = 1e-9
VDD = 1.8


def load(name):
    spec = importlib.util.spec_from_file_location(f"{name}_bench", ROOT / "bench" / f"{name}.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


@pytest.fixture(scope="module")
def bench():
    return load("linearity")


@pytest.fixture(scope="module")
def line_bench():
    return load("line")


def waves_of(line, names=("ref", *(f"tap{k}" for k in range(9)))):
    made = line.signals()
    grid = np.unique(np.concatenate([made[name][0] for name in names]))
    waves = {"time": grid}
    waves.update({name: np.interp(grid, *made[name]) for name in names})
    return waves


def test_traversal_takes_the_fourth_ref_edge(line_bench, make_line):
    intervals = (1.1, 0.9, 1.05, 0.95, 1.0, 1.0, 1.02, 0.98)
    line = make_line(7, intervals=np.array(intervals) * NS, ref_start=0.55 * NS, tap0_delay=0.9 * NS,
                     transition=1.0 * NS)
    ref, front, back = line_bench.traversal(waves_of(line), VDD)
    assert ref == pytest.approx(24.55 * NS, abs=1e-15)
    np.testing.assert_allclose(front, line.fronts[3], rtol=0, atol=1e-15)
    np.testing.assert_allclose(back, line.fronts[3] + 4 * NS, rtol=0, atol=1e-15)


def test_traversal_marks_taps_past_the_end(line_bench, make_line):
    line = make_line(5, ref_start=0.55 * NS, tap0_delay=0.9 * NS, transition=1.0 * NS)
    waves = waves_of(line)
    keep = waves["time"] <= 30 * NS
    _, front, back = line_bench.traversal({name: values[keep] for name, values in waves.items()}, VDD)
    assert np.isnan(front[5:]).all() and not np.isnan(front[:5]).any()
    assert not np.isnan(back[0]) and np.isnan(back[1:]).all()


def test_traversal_needs_four_ref_edges(line_bench, make_line):
    line = make_line(3, ref_start=0.55 * NS, tap0_delay=0.9 * NS)
    with pytest.raises(line_bench.BenchError):
        line_bench.traversal(waves_of(line), VDD)


def test_segments_in_series_give_the_tap_again(bench):
    t = np.linspace(0, 20 * NS, 2001)
    v = np.interp(t, *logic([10 * NS, 14.2 * NS], False, 20 * NS, VDD, transition=1.5 * NS))
    (front_t, front_v, front_lead), (back_t, back_v, back_lead) = bench.segments({"time": t, "tap2": v}, 2,
                                                                                10 * NS, 14.2 * NS)
    assert front_lead == bench.SEGMENT_LEAD
    assert back_lead == pytest.approx(2.1 * NS, abs=1e-15)
    assert back_v[0] == 0.0

    # each piece held flat beyond its ends, placed where it was traced
    def placed(times, values, start, at):
        return np.interp(at - start, times, values)

    span = np.linspace(10 * NS - front_lead, 14.2 * NS + back_lead, 501)
    rebuilt = placed(front_t, front_v, 10 * NS - front_lead, span) + placed(back_t, back_v, 12.1 * NS, span)
    np.testing.assert_allclose(rebuilt, np.interp(span, t, v), rtol=0, atol=1e-9)

    # moved apart, each crossing moves with its piece
    later = placed(front_t, front_v, 10 * NS - front_lead, span) + placed(back_t, back_v, 12.6 * NS, span)
    falling = np.flatnonzero((later[:-1] >= VDD / 2) & (later[1:] < VDD / 2))
    assert span[falling[0]] == pytest.approx(14.7 * NS, abs=0.01 * NS)


def test_segments_need_the_back_settled(bench):
    t = np.linspace(0, 15 * NS, 1501)
    v = np.interp(t, *logic([10 * NS, 14.2 * NS], False, 15 * NS, VDD))
    with pytest.raises(bench.BenchError):
        bench.segments({"time": t, "tap2": v}, 2, 10 * NS, 14.2 * NS)


def test_table_is_in_ns_and_flat_beyond_its_ends(bench):
    text = bench.table(np.array([1.0, 2.0]) * NS, np.array([0.1, 1.7]))
    numbers = [float(field) for field in text.replace("+", " ").replace(",", " ").split()]
    assert numbers == pytest.approx([-999.0, 0.1, 1.0, 0.1, 2.0, 1.7, 1002.0, 1.7])
