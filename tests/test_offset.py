import numpy as np
import pytest

from bioamp import MeasurementError
from bioamp.offset import main, offsets


def record(difference=0.0, mode=0.0, vdd=1.8, release=1e-4, stop=6e-4, step=1e-6, seed=3):
    rng = np.random.default_rng(seed)
    time = np.concatenate([[0.0], np.cumsum(step * rng.uniform(0.2, 1.8, int(2 * stop / step)))])
    time = np.append(time[time < stop], stop)
    supply = np.full_like(time, vdd)
    common = np.full_like(time, vdd / 2 + mode)
    return {
        "time": time,
        "v(outp)": common + difference / 2,
        "v(outn)": common - difference / 2,
        "v(vdd)": supply,
        "v(xdut.xloops.rst)": np.where(time < release, vdd, 0.0),
    }


def figures(columns, start=3e-4, stop=5e-4):
    return offsets(columns["time"], columns["v(outp)"], columns["v(outn)"], columns["v(vdd)"],
                   columns["v(xdut.xloops.rst)"], start, stop)


@pytest.mark.parametrize("difference", [12e-3, -12e-3, 3e-3])
def test_difference_keeps_its_sign(difference):
    result, mode = figures(record(difference=difference))
    assert result == pytest.approx(difference, abs=1e-9)
    assert mode == pytest.approx(0.0, abs=1e-9)


@pytest.mark.parametrize("mode, vdd", [(7e-3, 1.8), (-4e-3, 1.7), (7e-3, 1.9)])
def test_common_mode_against_half_the_supply(mode, vdd):
    difference, result = figures(record(mode=mode, vdd=vdd))
    assert result == pytest.approx(mode, abs=1e-9)
    assert difference == pytest.approx(0.0, abs=1e-9)


def test_time_weighted_mean():
    # 8 mV for the first half of the window and 0 for the second, on a grid ten times
    # denser in the second half: a plain mean of samples would read about 0.7 mV.
    first = np.linspace(3e-4, 4e-4, 11)
    second = np.linspace(4e-4, 5e-4, 101)[1:]
    time = np.concatenate([[0.0, 1e-4, 2e-4], first, second])
    high = np.where(time <= 4e-4, 8e-3, 0.0)
    columns = {
        "time": time,
        "v(outp)": 0.9 + high / 2,
        "v(outn)": 0.9 - high / 2,
        "v(vdd)": np.full_like(time, 1.8),
        "v(xdut.xloops.rst)": np.zeros_like(time),
    }
    difference, _ = figures(columns)
    assert difference == pytest.approx(4e-3, rel=0.03)


def test_reset_still_held_fails():
    with pytest.raises(MeasurementError, match="rst is still high"):
        figures(record(release=4e-4))


@pytest.mark.parametrize("start, stop", [(5e-4, 3e-4), (3e-4, 7e-4), (-1e-4, 2e-4)])
def test_bad_window_fails(start, stop):
    with pytest.raises(MeasurementError):
        figures(record(), start=start, stop=stop)


def test_command_prints_both_figures(wrdata, capsys):
    path = wrdata(record(difference=-5e-3, mode=2e-3), name="tran.txt")
    assert main(["--dir", str(path.parent), "--start", "3e-4", "--stop", "5e-4"]) == 0
    lines = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    assert float(lines["offset_mv"]) == pytest.approx(-5.0, abs=1e-4)
    assert float(lines["offset_abs_mv"]) == pytest.approx(5.0, abs=1e-4)
    assert float(lines["cm_error_mv"]) == pytest.approx(2.0, abs=1e-4)
    assert float(lines["cm_error_abs_mv"]) == pytest.approx(2.0, abs=1e-4)


def test_missing_column_fails(wrdata, capsys):
    columns = record()
    del columns["v(vdd)"]
    path = wrdata(columns, name="tran.txt")
    assert main(["--dir", str(path.parent), "--start", "3e-4", "--stop", "5e-4"]) == 1
    assert capsys.readouterr().out == ""


def test_missing_file_fails(tmp_path, capsys):
    assert main(["--dir", str(tmp_path), "--start", "3e-4", "--stop", "5e-4"]) == 1
    assert "no such file" in capsys.readouterr().err


def test_garbled_file_fails(tmp_path, capsys):
    (tmp_path / "tran.txt").write_text(" time v(outp)\n 0.0 0.9\n 1e-4 garbage\n")
    assert main(["--dir", str(tmp_path), "--start", "3e-4", "--stop", "5e-4"]) == 1
    assert capsys.readouterr().out == ""
