from pathlib import Path

import pytest

from bioamp import MeasurementError, startup

CASES = Path(__file__).parent / "cases" / "startup"


def test_newton_gives_zero():
    assert startup.transient_points((CASES / "newton.log").read_text()) == 0


def test_each_fallback_counts():
    assert startup.transient_points((CASES / "fallback.log").read_text()) == 2


def test_unfinished_transient_fails():
    with pytest.raises(MeasurementError):
        startup.transient_points((CASES / "unfinished.log").read_text())


def test_log_without_analysis_fails():
    with pytest.raises(MeasurementError):
        startup.transient_points("Circuit: * empty\n")


def test_missing_log_exits_nonzero(tmp_path, capsys):
    assert startup.main(["--dir", str(tmp_path)]) == 1
    assert "no log" in capsys.readouterr().err


def test_prints_figure(tmp_path, capsys):
    (tmp_path / "run.log").write_text((CASES / "fallback.log").read_text())
    assert startup.main(["--dir", str(tmp_path)]) == 0
    assert capsys.readouterr().out == "op_transient = 2\n"
