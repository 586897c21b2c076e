import importlib.util
import math
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
SPEC = importlib.util.spec_from_file_location("spread", ROOT / "bench" / "records" / "spread.py")
spread = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(spread)


def write_runs(spec, corner, values):
    for sample, value in enumerate(values, 1):
        folder = spec / "locked" / f"{corner}_sample_{sample}"
        folder.mkdir(parents=True)
        (folder / "post.log").write_text(f"phase_error_ps = {abs(value)}\nphase_error_signed_ps = {value}\n")


def test_sigma_interval_of_16_samples():
    low, high = spread.sigma_interval(1.0, 16)
    assert low == pytest.approx(0.7747, abs=1e-4)
    assert high == pytest.approx(1.4373, abs=1e-4)


def test_table_of_a_draw_and_its_first_16(tmp_path, capsys):
    values = [float(k % 5 - 2) for k in range(20)]
    write_runs(tmp_path, "ss_cold", values)
    spread.main([str(tmp_path)])
    rows = [line for line in capsys.readouterr().out.splitlines() if line.startswith("| ss_cold")]
    assert [row.split(" | ")[1] for row in rows] == ["20", "16"]
    sigma = math.sqrt(sum(value ** 2 for value in values) / 19)
    assert f"| {sigma:.2f} |" in rows[0]
    assert rows[0].endswith("| -2.00 |")


@pytest.mark.parametrize("text, message", [("phase_error_ps = 3\n", "0 values"),
                                           ("phase_error_signed_ps = nan\n", "nan"),
                                           ("phase_error_signed_ps = x\n", "not a number")])
def test_a_bad_post_log_fails(tmp_path, text, message):
    write_runs(tmp_path, "tt", [1.0, 2.0])
    (tmp_path / "locked" / "tt_sample_2" / "post.log").write_text(text)
    with pytest.raises(SystemExit, match=message):
        spread.main([str(tmp_path)])


def test_a_missing_sample_fails(tmp_path):
    write_runs(tmp_path, "tt", [1.0, 2.0, 3.0])
    (tmp_path / "locked" / "tt_sample_2" / "post.log").unlink()
    (tmp_path / "locked" / "tt_sample_2").rmdir()
    with pytest.raises(SystemExit, match="are not 1 to 2"):
        spread.main([str(tmp_path)])


def test_no_runs_fail(tmp_path):
    with pytest.raises(SystemExit, match="no locked runs"):
        spread.main([str(tmp_path)])


def test_corners_from_two_folders(tmp_path, capsys):
    write_runs(tmp_path / "a", "tt", [1.0, 2.0])
    write_runs(tmp_path / "b", "ss_cold", [3.0, 5.0])
    spread.main([str(tmp_path / "a"), str(tmp_path / "b")])
    out = capsys.readouterr().out
    assert "| tt | 2 |" in out and "| ss_cold | 2 |" in out


def test_a_sample_in_two_folders_fails(tmp_path):
    write_runs(tmp_path / "a", "tt", [1.0, 2.0])
    write_runs(tmp_path / "b", "tt", [1.0, 2.0])
    with pytest.raises(SystemExit, match="in two spec folders"):
        spread.main([str(tmp_path / "a"), str(tmp_path / "b")])
