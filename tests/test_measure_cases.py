from pathlib import Path

import pytest

from measure import locked

CASES = Path(__file__).parent / "cases"


@pytest.mark.parametrize("case", ["garbled_tap3.txt", "no_tap8.txt"])
def test_locked_fails_on_bad_case(case, capsys):
    status = locked.main(["--waves", str(CASES / case), "--vdd", "1.8"])
    assert status == 1
    assert "error:" in capsys.readouterr().err
