import numpy as np
import pytest

from measure.waves import WaveformError, read_waves

HEADER = "time v(ref) tap0 ivdd\n"
ROWS = [
    "0.0 0.0 1.8 -1e-4",
    "1e-9 0.9 1.8 -2e-4",
    "1e-9 1.8 0.9 -2e-4",
    "2e-9 1.8 0.0 -3e-4",
    "3e-9 0.0 0.0 -4e-4",
]


def write(tmp_path, text):
    path = tmp_path / "waves.txt"
    path.write_text(text)
    return path


def test_columns_by_name(tmp_path):
    waves = read_waves(write(tmp_path, HEADER + "\n".join(ROWS) + "\n"), ("ref", "tap0"))
    assert sorted(waves) == ["ivdd", "ref", "tap0", "time"]
    np.testing.assert_array_equal(waves["time"], [0.0, 1e-9, 1e-9, 2e-9, 3e-9])
    np.testing.assert_array_equal(waves["tap0"], [1.8, 1.8, 0.9, 0.0, 0.0])
    np.testing.assert_array_equal(waves["ivdd"], [-1e-4, -2e-4, -2e-4, -3e-4, -4e-4])


def test_missing_file(tmp_path):
    with pytest.raises(WaveformError, match="cannot read"):
        read_waves(tmp_path / "absent.txt")


def test_missing_column(tmp_path):
    with pytest.raises(WaveformError, match="missing column.*stopclk"):
        read_waves(write(tmp_path, HEADER + "\n".join(ROWS)), ("ref", "stopclk"))


@pytest.mark.parametrize("row, message", [
    ("2.5e-9 1.8 x0.0 -3e-4", "line 4: not a number"),
    ("2.5e-9 1.8 0.0", "line 4: 3 values"),
    ("2.5e-9 1.8 0.0 -3e-4 0.0", "line 4: 5 values"),
    ("2.5e-9 1.8 nan -3e-4", "line 4: value is not finite"),
    ("0.5e-9 1.8 0.0 -3e-4", "line 4: time goes backwards"),
])
def test_garbled_row(tmp_path, row, message):
    rows = ROWS[:2] + [row] + ROWS[3:]
    with pytest.raises(WaveformError, match=message):
        read_waves(write(tmp_path, HEADER + "\n".join(rows)))


def test_too_few_rows(tmp_path):
    with pytest.raises(WaveformError, match="only 3 data rows"):
        read_waves(write(tmp_path, HEADER + "\n".join(ROWS[:3])))


def test_header_without_time(tmp_path):
    with pytest.raises(WaveformError, match="must start with 'time'"):
        read_waves(write(tmp_path, "ref tap0 ivdd time\n" + "\n".join(ROWS)))


def test_empty_file(tmp_path):
    with pytest.raises(WaveformError, match="empty"):
        read_waves(write(tmp_path, "\n"))


def test_truncated_mid_row(tmp_path):
    text = HEADER + "\n".join(ROWS)
    with pytest.raises(WaveformError, match="line 6"):
        read_waves(write(tmp_path, text[:-12]))
