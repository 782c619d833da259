import numpy as np
import pytest

from bioamp import MeasurementError
from bioamp.resets import count_rises, main

VDD = 1.8


def reset_line(pulses, stop=10e-3, step=1e-6):
    """rst high from 0 to 80 us, then one 75 us pulse at each time in pulses."""
    time = np.arange(0.0, stop, step)
    rst = np.where(time < 80e-6, VDD, 0.0)
    for start in pulses:
        rst = np.where((time >= start) & (time < start + 75e-6), VDD, rst)
    return time, rst


def columns(time, rst):
    return {"time": time, "v(xdut.xloops.rst)": rst, "v(vdd)": np.full_like(time, VDD)}


@pytest.mark.parametrize("pulses", [[], [2e-3], [2e-3, 5e-3, 8e-3]])
def test_counts_pulses_after_start(pulses):
    time, rst = reset_line(pulses)
    assert count_rises(time, rst, np.full_like(time, VDD), 0.2e-3) == len(pulses)


def test_pulse_before_start_is_not_counted():
    time, rst = reset_line([1e-3, 6e-3])
    assert count_rises(time, rst, np.full_like(time, VDD), 3e-3) == 1


def test_start_outside_record_fails():
    time, rst = reset_line([])
    with pytest.raises(MeasurementError):
        count_rises(time, rst, np.full_like(time, VDD), 20e-3)


def test_cli_prints_count(wrdata, capsys):
    time, rst = reset_line([4e-3])
    path = wrdata(columns(time, rst), name="notrip.txt")
    assert main(["--dir", str(path.parent), "--file", "notrip.txt", "--after", "0.2e-3"]) == 0
    assert capsys.readouterr().out.strip() == "resets = 1"


def test_cli_fails_while_start_up_reset_still_high(wrdata, capsys):
    time, rst = reset_line([])
    path = wrdata(columns(time, rst), name="notrip.txt")
    assert main(["--dir", str(path.parent), "--file", "notrip.txt", "--after", "50e-6"]) == 1
    assert "still high" in capsys.readouterr().err


def test_cli_missing_column_fails(wrdata):
    time, rst = reset_line([])
    data = columns(time, rst)
    del data["v(xdut.xloops.rst)"]
    path = wrdata(data, name="notrip.txt")
    assert main(["--dir", str(path.parent), "--file", "notrip.txt", "--after", "0.2e-3"]) == 1
