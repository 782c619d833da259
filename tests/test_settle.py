import math

import numpy as np
import pytest

from bioamp import MeasurementError
from bioamp.settle import main, recovery_time, settle_time

T0 = 100e-6
STOP = 1e-3
LN10 = math.log(10)


def record(common_tau=20e-6, difference_tau=20e-6, summing_tau=20e-6, vcm=0.9, vdd=1.8,
           gp_offset=0.0, gn_offset=0.0, step=1e-6):
    """Outputs and summing nodes that decay from 10 times their limit after T0."""
    time = np.arange(0.0, STOP + step / 2, step)
    after = np.clip(time - T0, 0, None)
    decay = lambda tau: np.where(time < T0, 1.0, np.exp(-after / tau))
    mode = vdd / 2 + 0.1 * decay(common_tau)
    difference = 0.2 * decay(difference_tau)
    summing = 0.3 * decay(summing_tau)
    return {
        "time": time,
        "outp": mode + difference / 2,
        "outn": mode - difference / 2,
        "gp": vcm + summing + gp_offset,
        "gn": vcm - summing + gn_offset,
        "vcm": np.full_like(time, vcm),
        "vdd": np.full_like(time, vdd),
    }


def measure(columns, **keywords):
    keywords.setdefault("t0", T0)
    return settle_time(columns["time"], columns["outp"], columns["outn"], columns["gp"],
                       columns["gn"], columns["vcm"], columns["vdd"], **keywords)


@pytest.mark.parametrize("slowest", ["common_tau", "difference_tau", "summing_tau"])
def test_slowest_condition_sets_the_time(slowest):
    taus = {"common_tau": 20e-6, "difference_tau": 30e-6, "summing_tau": 40e-6}
    taus[slowest] = 80e-6
    assert measure(record(**taus)) == pytest.approx(80e-6 * LN10, abs=0.2e-6)


@pytest.mark.parametrize("first, second", [(30e-6, 60e-6), (60e-6, 30e-6)])
def test_unequal_conditions_in_both_orders(first, second):
    expected = max(first, second) * LN10
    assert measure(record(common_tau=first, summing_tau=second)) == pytest.approx(expected, abs=0.2e-6)


@pytest.mark.parametrize("name", ["outp", "gp", "gn"])
def test_late_glitch_restarts_the_clock(name):
    columns = record()
    glitch = (columns["time"] >= 600e-6) & (columns["time"] <= 605e-6)
    columns[name] = np.where(glitch, columns[name] + 0.1, columns[name])
    assert measure(columns) == pytest.approx(605e-6 - T0, abs=1e-6)


def test_disturbance_before_t0_is_ignored():
    columns = record(common_tau=1e-9, difference_tau=1e-9, summing_tau=1e-9, step=0.5e-6)
    columns["outp"] = np.where(columns["time"] < T0, 1.8, columns["outp"])
    assert measure(columns) == 0.0


def test_outputs_at_opposite_rails_do_not_pass():
    columns = record()
    columns["outp"] = np.full_like(columns["time"], 1.79)
    columns["outn"] = np.full_like(columns["time"], 0.01)
    with pytest.raises(MeasurementError, match="differential output"):
        measure(columns)


def test_outputs_following_a_wrong_vcm_do_not_pass():
    columns = record(vcm=0.95)
    columns["outp"] += 0.05
    columns["outn"] += 0.05
    with pytest.raises(MeasurementError, match=r"output common mode \+50\.000 mV"):
        measure(columns)


def test_range_condition():
    # A narrow range (0.895 V to 0.905 V) isolates the range rule, which
    # then holds once the difference has decayed below 10 mV.
    columns = record(common_tau=1e-9, difference_tau=50e-6)
    seconds = measure(columns, range_margin=0.895)
    assert seconds == pytest.approx(50e-6 * math.log(20), abs=0.2e-6)


@pytest.mark.parametrize("gp_offset, gn_offset, named, unnamed", [
    (0.045, 0.0, "summing node gp", "summing node gn"),
    (0.0, -0.045, "summing node gn", "summing node gp"),
])
def test_never_settles_names_the_condition(gp_offset, gn_offset, named, unnamed):
    with pytest.raises(MeasurementError) as failure:
        measure(record(gp_offset=gp_offset, gn_offset=gn_offset))
    message = str(failure.value)
    assert "never settles" in message
    assert named in message
    assert unnamed not in message
    assert "45.000 mV" in message


def test_settling_too_close_to_the_end_fails():
    columns = record()
    columns["gp"] = np.where(columns["time"] < 970e-6, columns["gp"] + 0.1, columns["gp"])
    with pytest.raises(MeasurementError, match="hold needed"):
        measure(columns)
    assert measure(columns, hold=20e-6) == pytest.approx(970e-6 - T0, abs=1e-6)


@pytest.mark.parametrize("t0", [-1e-6, 2e-3])
def test_t0_outside_the_record_fails(t0):
    with pytest.raises(MeasurementError, match="outside the record"):
        measure(record(), t0=t0)


def columns_for_file(columns):
    enable = np.where(columns["time"] < T0 - 10e-9, 0.0, 1.8)
    return {
        "time": columns["time"],
        "v(outp)": columns["outp"],
        "v(outn)": columns["outn"],
        "v(xdut.gp)": columns["gp"],
        "v(xdut.gn)": columns["gn"],
        "v(xdut.vcm)": columns["vcm"],
        "v(vdd)": columns["vdd"],
        "v(en)": enable,
    }


def test_cli_with_fixed_t0(wrdata, capsys):
    path = wrdata(columns_for_file(record(summing_tau=50e-6)), name="settle.txt")
    assert main(["--dir", str(path.parent), "--t0", str(T0)]) == 0
    name, value = capsys.readouterr().out.strip().split(" = ")
    assert name == "settle_us"
    assert float(value) == pytest.approx(50 * LN10, abs=0.2)


def test_cli_with_enable_crossing(wrdata, capsys):
    # The enable edge's 50% point lies 0.5 us before T0, and settle_us counts from there.
    path = wrdata(columns_for_file(record(summing_tau=50e-6)), name="settle.txt")
    assert main(["--dir", str(path.parent), "--t0-crossing", "v(en)"]) == 0
    value = float(capsys.readouterr().out.split(" = ")[1])
    assert value == pytest.approx(50 * LN10 + 0.5, abs=0.2)


def test_cli_never_settling_prints_no_figure(wrdata, capsys):
    path = wrdata(columns_for_file(record(gn_offset=0.04)), name="settle.txt")
    assert main(["--dir", str(path.parent), "--t0", str(T0)]) == 1
    captured = capsys.readouterr()
    assert captured.out == ""
    assert "summing node gn" in captured.err


def test_cli_missing_column_fails(wrdata, capsys):
    columns = columns_for_file(record())
    del columns["v(xdut.vcm)"]
    path = wrdata(columns, name="settle.txt")
    assert main(["--dir", str(path.parent), "--t0", str(T0)]) == 1
    assert "v(xdut.vcm)" in capsys.readouterr().err


def test_cli_needs_a_start(wrdata):
    path = wrdata(columns_for_file(record()), name="settle.txt")
    with pytest.raises(SystemExit):
        main(["--dir", str(path.parent)])


def reset_line(time, release, vdd=1.8, edge=2e-6):
    """rst high until release, falling linearly over edge."""
    return vdd * np.clip((release + edge / 2 - time) / edge, 0, 1)


@pytest.mark.parametrize("release", [150e-6, 400e-6])
def test_reset_held_keeps_the_clock_running(release):
    columns = record(summing_tau=20e-6)
    rst = reset_line(columns["time"], release)
    assert measure(columns) == pytest.approx(20e-6 * LN10, abs=0.2e-6)
    assert measure(columns, rst=rst) == pytest.approx(release - T0, abs=0.1e-6)


@pytest.mark.parametrize("release, summing_tau", [(150e-6, 60e-6), (250e-6, 20e-6)])
def test_later_of_reset_and_settling_in_both_orders(release, summing_tau):
    columns = record(summing_tau=summing_tau)
    rst = reset_line(columns["time"], release)
    expected = max(release - T0, summing_tau * LN10)
    assert measure(columns, rst=rst) == pytest.approx(expected, abs=0.2e-6)


def test_reset_never_released_fails():
    columns = record()
    with pytest.raises(MeasurementError, match="reset released"):
        measure(columns, rst=np.full_like(columns["time"], 1.8))


def test_cli_with_reset_column(wrdata, capsys):
    columns = columns_for_file(record(summing_tau=20e-6))
    columns["v(xdut.rst)"] = reset_line(columns["time"], 300e-6)
    path = wrdata(columns, name="settle.txt")
    assert main(["--dir", str(path.parent), "--t0", str(T0), "--rst", "v(xdut.rst)"]) == 0
    assert float(capsys.readouterr().out.split(" = ")[1]) == pytest.approx(200, abs=0.1)


def test_reset_column_of_another_length_fails():
    columns = record()
    with pytest.raises(MeasurementError, match="differ in length"):
        measure(columns, rst=np.zeros(len(columns["time"]) - 1))


def test_recovery_time_of_a_decaying_overload():
    time = np.linspace(0, 10, 10001)
    vd = np.where(time < 1, 0.0, 1.2 * np.exp(-(time - 1) / 0.5))
    # 1.2 exp(-t / 0.5) falls to 10 mV at t = 0.5 ln 120
    assert recovery_time(time, vd, 1.0, 0.01) == pytest.approx(0.5 * np.log(120), abs=2e-3)


def test_recovery_time_needs_a_recovered_end():
    time = np.linspace(0, 1, 101)
    with pytest.raises(MeasurementError):
        recovery_time(time, np.ones_like(time), 0.0, 0.01)
    with pytest.raises(MeasurementError):
        recovery_time(time, np.zeros_like(time), 0.0, 0.01)


def test_cli_bound_prints_the_record_length_when_unsettled(wrdata, capsys):
    path = wrdata(columns_for_file(record(gn_offset=0.04)), name="settle.txt")
    assert main(["--dir", str(path.parent), "--t0", str(T0), "--bound"]) == 0
    captured = capsys.readouterr()
    figures = dict(line.split(" = ") for line in captured.out.strip().splitlines())
    assert float(figures["settle_us"]) == pytest.approx((STOP - T0) * 1e6, rel=1e-3)
    assert float(figures["settled"]) == 0
    assert "summing node gn" in captured.err


def test_cli_bound_keeps_a_settled_figure(wrdata, capsys):
    path = wrdata(columns_for_file(record(summing_tau=50e-6)), name="settle.txt")
    assert main(["--dir", str(path.parent), "--t0", str(T0), "--bound"]) == 0
    figures = dict(line.split(" = ") for line in capsys.readouterr().out.strip().splitlines())
    assert float(figures["settle_us"]) == pytest.approx(50 * LN10, abs=0.2)
    assert float(figures["settled"]) == 1
