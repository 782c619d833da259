import math

import numpy as np
import pytest

from bioamp import MeasurementError
from bioamp.loop import main, middlebrook, unity_crossing

FREQUENCY = np.logspace(0, 7, 141)


def poles(gain, *corners, frequency=FREQUENCY):
    loop = np.full(len(frequency), gain, dtype=complex)
    for corner in corners:
        loop /= 1 + 1j * frequency / corner
    return loop


def test_one_pole_loop():
    ugf, margin = unity_crossing(FREQUENCY, poles(1000, 10))
    expected_ugf = 10 * math.sqrt(1000 ** 2 - 1)
    assert ugf == pytest.approx(expected_ugf, rel=1e-3)
    assert margin == pytest.approx(180 - math.degrees(math.atan(expected_ugf / 10)), abs=0.01)
    assert margin == pytest.approx(90, abs=0.1)


def test_second_pole_at_the_crossing_gives_45_degrees():
    crossing = 1e4
    gain = math.sqrt(2 * (1 + (crossing / 10) ** 2))
    ugf, margin = unity_crossing(FREQUENCY, poles(gain, 10, crossing))
    assert ugf == pytest.approx(crossing, rel=2e-3)
    assert margin == pytest.approx(45.06, abs=0.2)


def test_second_pole_against_the_closed_form():
    # |T| = 1 for 1000/((1+jf/10)(1+jf/1e4)) solves a quadratic in f^2.
    a, b, c = 1 / (100 * 1e8), 1 / 100 + 1 / 1e8, 1 - 1e6
    square = (-b + math.sqrt(b * b - 4 * a * c)) / (2 * a)
    crossing = math.sqrt(square)
    expected = 180 - math.degrees(math.atan(crossing / 10) + math.atan(crossing / 1e4))
    ugf, margin = unity_crossing(FREQUENCY, poles(1000, 10, 1e4))
    assert ugf == pytest.approx(crossing, rel=2e-3)
    assert margin == pytest.approx(expected, abs=0.2)


def test_unstable_loop_gives_a_negative_margin():
    _, margin = unity_crossing(FREQUENCY, poles(1e5, 100, 1e3, 1e4))
    assert margin < 0


def test_middlebrook_recovers_the_loop():
    loop = poles(1000, 10, 3e4)
    ratio = 0.3 + 1j * FREQUENCY / 1e5
    tv = loop * (1 + ratio) + ratio
    ti = loop * (1 + 1 / ratio) + 1 / ratio
    assert np.allclose(middlebrook(tv, ti), loop, rtol=1e-12, atol=0)
    assert middlebrook(tv, ti)[0] == pytest.approx(middlebrook(ti, tv)[0])
    direct = unity_crossing(FREQUENCY, loop)[1]
    assert unity_crossing(FREQUENCY, middlebrook(tv, ti))[1] == pytest.approx(direct, abs=1e-9)


def test_voltage_injection_alone_is_off():
    loop = poles(1000, 10, 3e4)
    ratio = 0.5
    tv = loop * (1 + ratio) + ratio
    ti = loop * (1 + 1 / ratio) + 1 / ratio
    direct = unity_crossing(FREQUENCY, loop)[1]
    assert unity_crossing(FREQUENCY, middlebrook(tv, ti))[1] == pytest.approx(direct, abs=1e-9)
    assert abs(unity_crossing(FREQUENCY, tv)[1] - direct) > 1


def test_swapped_sign_fails():
    with pytest.raises(MeasurementError, match="sign"):
        unity_crossing(FREQUENCY, -poles(1000, 10))


@pytest.mark.parametrize("gain, where", [(0.5, "below"), (1e9, "above")])
def test_no_crossing_fails(gain, where):
    with pytest.raises(MeasurementError, match=f"stays {where} 1"):
        unity_crossing(FREQUENCY, poles(gain, 10))


@pytest.mark.parametrize("magnitude", [
    [10, 2, 0.5, 2, 0.5, 0.1],
    [10, 0.5, 0.8, 1.5, 0.3, 0.1],
])
def test_several_crossings_fail(magnitude):
    frequency = np.logspace(1, 6, len(magnitude))
    loop = np.array(magnitude) * np.exp(-1j * np.radians(60))
    with pytest.raises(MeasurementError, match="crosses 1 3 times"):
        unity_crossing(frequency, loop)


def test_rising_crossing_fails():
    frequency = np.logspace(1, 3, 3)
    loop = np.array([0.5, 2.0, 3.0]) * np.exp(-1j * np.radians(30))
    with pytest.raises(MeasurementError, match="below 1|rises"):
        unity_crossing(frequency, loop)


@pytest.mark.parametrize("magnitude, expected", [
    ([4.0, 1.0, 0.25], 100.0),
    ([4.0, 2.0, 0.5], 10 ** 2.5),
])
def test_crossing_is_interpolated_in_log_frequency(magnitude, expected):
    frequency = np.array([10.0, 100.0, 1000.0])
    phase = np.radians([-80.0, -100.0, -120.0])
    ugf, margin = unity_crossing(frequency, np.array(magnitude) * np.exp(1j * phase))
    assert ugf == pytest.approx(expected, rel=1e-12)
    assert margin == pytest.approx(180 - 100 - 20 * math.log10(expected / 100), abs=1e-9)


@pytest.mark.parametrize("frequency", [[10.0, 10.0, 30.0], [30.0, 20.0, 10.0], [0.0, 1.0, 2.0]])
def test_bad_frequencies_fail(frequency):
    with pytest.raises(MeasurementError, match="rising"):
        unity_crossing(frequency, np.array([10, 1, 0.1], dtype=complex))


def run_cli(folder, *options):
    return main(["--dir", str(folder), *options])


def test_cli_loop_column(wrdata, capsys):
    path = wrdata({"frequency": FREQUENCY, "t": poles(1000, 10)}, name="loop.txt")
    assert run_cli(path.parent, "--loop", "t") == 0
    result = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    assert float(result["pm_deg"]) == pytest.approx(90, abs=0.1)
    assert float(result["ugf_hz"]) == pytest.approx(1e4, rel=1e-3)


def test_cli_real_and_imaginary_columns(wrdata, capsys):
    loop = poles(1000, 10, 3e4)
    path = wrdata({"frequency": FREQUENCY, "t_re": loop.real, "t_im": loop.imag}, name="loop.txt")
    assert run_cli(path.parent, "--loop-real", "t_re", "--loop-imag", "t_im") == 0
    margin = float(capsys.readouterr().out.splitlines()[0].split(" = ")[1])
    assert margin == pytest.approx(unity_crossing(FREQUENCY, loop)[1], abs=1e-3)
    assert run_cli(path.parent, "--loop-real", "t_im", "--loop-imag", "t_re") == 1
    assert "leads" in capsys.readouterr().err


def test_cli_imaginary_part_needs_the_real_part(wrdata):
    path = wrdata({"frequency": FREQUENCY, "t_im": poles(1000, 10).imag}, name="loop.txt")
    with pytest.raises(SystemExit) as stop:
        run_cli(path.parent, "--loop-imag", "t_im")
    assert stop.value.code == 2


def test_cli_probe_ratio(wrdata, capsys):
    path = wrdata({"frequency": FREQUENCY, "ratio": -poles(1000, 10)}, name="loop.txt")
    assert run_cli(path.parent, "--loop", "ratio") == 1
    assert "sign" in capsys.readouterr().err
    assert run_cli(path.parent, "--loop", "ratio", "--probe-ratio") == 0
    assert "pm_deg = 90" in capsys.readouterr().out


def test_cli_middlebrook_in_two_files(wrdata, capsys):
    loop = poles(1000, 10, 3e4)
    ratio = 0.1 + 0j
    wrdata({"frequency": FREQUENCY, "tv": loop * (1 + ratio) + ratio}, name="tv.txt")
    path = wrdata({"frequency": FREQUENCY, "ti": loop * (1 + 1 / ratio) + 1 / ratio}, name="ti.txt")
    assert run_cli(path.parent, "--file", "tv.txt", "--tv", "tv", "--ti", "ti",
                   "--ti-file", "ti.txt") == 0
    margin = float(capsys.readouterr().out.splitlines()[0].split(" = ")[1])
    assert margin == pytest.approx(unity_crossing(FREQUENCY, loop)[1], abs=1e-3)


def test_cli_mismatched_files_fail(wrdata, capsys):
    wrdata({"frequency": FREQUENCY, "tv": poles(1000, 10)}, name="tv.txt")
    path = wrdata({"frequency": FREQUENCY * 1.01, "ti": poles(1000, 10)}, name="ti.txt")
    assert run_cli(path.parent, "--file", "tv.txt", "--tv", "tv", "--ti", "ti",
                   "--ti-file", "ti.txt") == 1
    assert "different frequencies" in capsys.readouterr().err


def test_cli_real_column_fails(wrdata, capsys):
    path = wrdata({"frequency": FREQUENCY, "mag": np.abs(poles(1000, 10))}, name="loop.txt")
    assert run_cli(path.parent, "--loop", "mag") == 1
    captured = capsys.readouterr()
    assert captured.out == ""
    assert "expected a complex" in captured.err


def test_cli_tv_needs_ti(wrdata):
    path = wrdata({"frequency": FREQUENCY, "tv": poles(1000, 10)}, name="loop.txt")
    with pytest.raises(SystemExit) as stop:
        run_cli(path.parent, "--tv", "tv")
    assert stop.value.code == 2
