import pathlib
import subprocess

import numpy as np
import pytest

from measure.linearity import code_starts, dnl_inl, join_errors, transitions, true_values

ROOT = pathlib.Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"
SOURCES = ["model/dll_model_latch.sv", "model/dll_model_decoder.sv", "model/dll_model_join.sv",
           "bench/linearity_model.sv"]
NS = 1e-9
PERIOD = 8 * NS


@pytest.fixture(scope="module")
def program(tmp_path_factory):
    target = tmp_path_factory.mktemp("model") / "linearity_model.vvp"
    subprocess.run(["iverilog", "-g2012", "-o", str(target)] + [str(ROOT / name) for name in SOURCES], check=True)
    return target


def parameters(**changes):
    """Model parameters in ns of an even line: taps 1 ns apart, 0.2 ns latch offsets, a sweep of one period."""
    values = {"period": 8.0, "duty": 0.5, "ref_offset": 0.9037, "stop_delay": 0.15, "count_delay": 1.0,
              "copy_delay": 1.0, "start": 0.0, "span": 32.0, "step": 0.01, "stops": 800, "seed": 1, "sweep": 1}
    values.update({key: changes.pop(key) for key in list(changes) if key in values})
    arrays = {"front": np.arange(1.0, 9.0), "width": np.full(8, 4.0), "front_offset": np.full(8, 0.2),
              "back_offset": np.full(8, 0.2)}
    for key, array in changes.items():
        arrays[key] = np.asarray(array, dtype=float)
    lines = [f"{key} 0 {value}" for key, value in values.items()]
    lines += [f"{key} {k} {array[k - 1]}" for key, array in arrays.items() for k in range(1, 9)]
    return "\n".join(lines) + "\n", values, arrays


def run(program, tmp_path, text):
    path = tmp_path / "parameters.txt"
    path.write_text(text)
    output = tmp_path / "values.txt"
    done = subprocess.run(["vvp", "-n", str(program), f"+parameters={path}", f"+values={output}"],
                          capture_output=True, text=True)
    return done, output


def joined(program, tmp_path, **changes):
    text, values, arrays = parameters(**changes)
    done, output = run(program, tmp_path, text)
    assert done.returncode == 0, done.stdout + done.stderr
    table = np.loadtxt(output, ndmin=2)
    table = table[np.argsort(table[:, 0])]
    assert table.shape == (values["stops"], 4)
    starts = code_starts(values["ref_offset"] * NS, arrays["front"] * NS, arrays["front_offset"] * NS,
                         values["stop_delay"] * NS)
    return table[:, 1] * NS, table[:, 3].astype(int), starts


@pytest.mark.parametrize("duty", [0.45, 0.55])
@pytest.mark.parametrize("delay", [0.0, 1.0])
def test_sweep_joins_as_the_fronts_define(program, tmp_path, duty, delay):
    phases, values, starts = joined(program, tmp_path, duty=duty, count_delay=delay, copy_delay=delay)
    assert join_errors(values, true_values(phases, starts, PERIOD)) == 0
    assert sorted(set(np.mod(values, 8))) == list(range(8))


@pytest.mark.parametrize("tap", [3, 4])
def test_front_offset_moves_its_own_code(program, tmp_path, tap):
    offsets = np.full(8, 0.2)
    offsets[tap - 1] = 0.45
    phases, values, starts = joined(program, tmp_path, front_offset=offsets)
    assert join_errors(values, true_values(phases, starts, PERIOD)) == 0
    even = code_starts(0.9037 * NS, np.arange(1, 9) * NS, np.full(8, 0.2 * NS), 0.15 * NS)
    assert join_errors(values, true_values(phases, even, PERIOD)) == 25


def test_back_offsets_leave_the_fronts(program, tmp_path):
    phases, values, starts = joined(program, tmp_path, back_offset=np.full(8, 0.6))
    assert join_errors(values, true_values(phases, starts, PERIOD)) == 0


def test_late_copy_breaks_the_join(program, tmp_path):
    phases, values, starts = joined(program, tmp_path, duty=0.55, copy_delay=1.605)
    assert join_errors(values, true_values(phases, starts, PERIOD)) == 5


def test_random_stops_give_an_even_line(program, tmp_path):
    phases, values, _ = joined(program, tmp_path, sweep=0, stops=8192)
    assert phases.min() >= 0 and phases.max() < 32 * NS
    first, times = transitions(phases, values, 24)
    assert first == 0
    dnl, inl = dnl_inl(times, PERIOD / 8)
    assert np.max(np.abs(dnl)) < 0.03
    assert np.max(np.abs(inl)) < 0.03


@pytest.mark.parametrize("case", ["linearity_parameters_garbled.txt", "linearity_parameters_missing.txt",
                                  "linearity_parameters_repeated.txt"])
def test_bad_parameters_fail(program, tmp_path, case):
    done, output = run(program, tmp_path, (CASES / case).read_text())
    assert done.returncode != 0
    assert "FATAL" in done.stdout + done.stderr
