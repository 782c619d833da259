import math

import numpy as np
import pytest

from bioamp import MeasurementError
from bioamp.noise import (BOLTZMANN, band_power, integrated_uvrms, main,
                          referred_current_psd, thermal_current_psd)
from bioamp.waveform import read_wrdata

# Ten points a decade from 1 Hz to 100 kHz, and a grid whose points miss both band edges.
GRID = np.logspace(0, 5, 51)
OFF_GRID = np.logspace(math.log10(3), math.log10(2e4), 29)


@pytest.mark.parametrize("frequency", [GRID, OFF_GRID])
def test_white_noise(frequency):
    psd = 1e-16
    result = integrated_uvrms(frequency, np.full(len(frequency), math.sqrt(psd)))
    assert result == pytest.approx(math.sqrt(psd * (5e3 - 10)) * 1e6, rel=1e-9)


@pytest.mark.parametrize("frequency", [GRID, OFF_GRID])
def test_flicker_noise(frequency):
    k = 3e-14
    result = integrated_uvrms(frequency, np.sqrt(k / frequency))
    assert result == pytest.approx(math.sqrt(k * math.log(500)) * 1e6, rel=1e-9)


def test_white_plus_flicker():
    s, k = 4e-16, 1e-13
    result = integrated_uvrms(GRID, np.sqrt(s + k / GRID))
    expected = math.sqrt(s * 4990 + k * math.log(500)) * 1e6
    assert result == pytest.approx(expected, rel=2e-3)


def test_other_band():
    result = integrated_uvrms(GRID, np.full(len(GRID), 1e-8), f_low=100, f_high=1e4)
    assert result == pytest.approx(1e-8 * math.sqrt(9900) * 1e6, rel=1e-9)


def test_thermal_current():
    assert thermal_current_psd(1e-12, 27.0) == pytest.approx(4 * BOLTZMANN * 300.15 * 1e-12, rel=1e-12)
    assert thermal_current_psd(1e-12, 70.0) / thermal_current_psd(1e-12, 0.0) == pytest.approx(
        343.15 / 273.15, rel=1e-12)


@pytest.mark.parametrize("frequency", [GRID, OFF_GRID])
def test_current_through_a_capacitance(frequency):
    current = thermal_current_psd(1e-15, 70.0)
    capacitance = 20e-12
    psd = referred_current_psd(frequency, current, capacitance)
    expected = current / (2 * math.pi * capacitance) ** 2 * (1 / 10 - 1 / 5e3)
    assert band_power(frequency, psd, 10, 5e3) == pytest.approx(expected, rel=1e-9)


def test_extra_term_adds_in_power():
    density = np.full(len(GRID), 5e-8)
    extra = referred_current_psd(GRID, thermal_current_psd(1e-14, 27.0), 20e-12)
    alone = integrated_uvrms(GRID, density)
    added = math.sqrt(band_power(GRID, extra, 10, 5e3)) * 1e6
    assert integrated_uvrms(GRID, density, extra_psd=extra) == pytest.approx(
        math.hypot(alone, added), rel=1e-5)


def test_zero_density_segments():
    density = np.where(GRID < 100, 0.0, 1e-8)
    result = integrated_uvrms(GRID, density)
    assert 1e-8 * math.sqrt(4900) * 1e6 < result < 1e-8 * math.sqrt(4990) * 1e6


@pytest.mark.parametrize("low, high", [(0.5, 5e3), (10, 2e5)])
def test_sweep_short_of_the_band_fails(low, high):
    with pytest.raises(MeasurementError, match="not the band"):
        integrated_uvrms(GRID, np.full(len(GRID), 1e-8), f_low=low, f_high=high)


@pytest.mark.parametrize("low, high", [(5e3, 10), (0, 5e3)])
def test_bad_band_fails(low, high):
    with pytest.raises(MeasurementError, match="bad band"):
        integrated_uvrms(GRID, np.full(len(GRID), 1e-8), f_low=low, f_high=high)


def test_negative_density_fails():
    density = np.full(len(GRID), 1e-8)
    density[7] = -1e-8
    with pytest.raises(MeasurementError, match="negative"):
        integrated_uvrms(GRID, density)


@pytest.mark.parametrize("capacitance", [0.0, -1e-12])
def test_bad_capacitance_fails(capacitance):
    with pytest.raises(MeasurementError, match="capacitance"):
        referred_current_psd(GRID, 1e-30, capacitance)


def noise_file(wrdata, density=5e-8):
    return wrdata({"frequency": GRID, "inoise_spectrum": np.full(len(GRID), density)},
                  name="noise.txt")


def parse(text):
    return {name: float(value) for name, value in
            (line.split(" = ") for line in text.strip().splitlines())}


def test_cli_plain(wrdata, capsys):
    path = noise_file(wrdata)
    assert main(["--dir", str(path.parent)]) == 0
    assert parse(capsys.readouterr().out) == {
        "vn_uvrms": pytest.approx(5e-8 * math.sqrt(4990) * 1e6, rel=1e-6)}


def test_cli_with_correction(wrdata, capsys):
    path = noise_file(wrdata)
    conductance, capacitance = 2e-15, 20e-12
    assert main(["--dir", str(path.parent), "--conductance", str(conductance),
                 "--capacitance", str(capacitance), "--sources", "2", "--temperature", "70"]) == 0
    result = parse(capsys.readouterr().out)
    power = 2 * 4 * BOLTZMANN * 343.15 * conductance / (2 * math.pi * capacitance) ** 2 * (0.1 - 2e-4)
    assert result["vn_added_uvrms"] == pytest.approx(math.sqrt(power) * 1e6, rel=1e-5)
    assert result["vn_simulated_uvrms"] == pytest.approx(5e-8 * math.sqrt(4990) * 1e6, rel=1e-6)
    assert result["vn_uvrms"] == pytest.approx(
        math.hypot(result["vn_added_uvrms"], result["vn_simulated_uvrms"]), rel=1e-5)


def test_cli_conductance_from_a_file(wrdata, capsys, monkeypatch):
    path = noise_file(wrdata)
    (path.parent / "g.txt").write_text("g_total = 2e-15\nother = 5\n")
    monkeypatch.setenv("SIGNOFF_TEMP", "70")
    assert main(["--dir", str(path.parent), "--conductance-from", "g.txt:g_total",
                 "--capacitance", "20e-12", "--sources", "2"]) == 0
    from_file = parse(capsys.readouterr().out)
    assert main(["--dir", str(path.parent), "--conductance", "2e-15",
                 "--capacitance", "20e-12", "--sources", "2"]) == 0
    assert from_file == parse(capsys.readouterr().out)


@pytest.mark.parametrize("content", ["g_total = 1e-15\ng_total = 2e-15\n", "other = 1\n",
                                     "g_total = lots\n"])
def test_cli_bad_conductance_file_fails(wrdata, capsys, content):
    path = noise_file(wrdata)
    (path.parent / "g.txt").write_text(content)
    assert main(["--dir", str(path.parent), "--conductance-from", "g.txt:g_total",
                 "--capacitance", "20e-12", "--sources", "2", "--temperature", "27"]) == 1
    assert capsys.readouterr().out == ""


def test_cli_correction_needs_a_temperature(wrdata, capsys, monkeypatch):
    monkeypatch.delenv("SIGNOFF_TEMP", raising=False)
    path = noise_file(wrdata)
    assert main(["--dir", str(path.parent), "--conductance", "1e-15",
                 "--capacitance", "20e-12", "--sources", "2"]) == 1
    assert "SIGNOFF_TEMP" in capsys.readouterr().err


def test_cli_correction_needs_sources(wrdata):
    path = noise_file(wrdata)
    with pytest.raises(SystemExit) as stop:
        main(["--dir", str(path.parent), "--conductance", "1e-15", "--capacitance", "20e-12"])
    assert stop.value.code == 2


def test_cli_missing_file_fails(tmp_path, capsys):
    assert main(["--dir", str(tmp_path)]) == 1
    captured = capsys.readouterr()
    assert captured.out == ""
    assert "no such file" in captured.err


def admittance_file(wrdata, conductance, capacitance, density=5e-8):
    size = len(GRID)
    return wrdata({"frequency": GRID, "inoise_spectrum": np.full(size, density),
                   "g_sum": conductance(GRID), "c_in": np.full(size, capacitance)},
                  name="noise.txt")


def test_cli_conductance_column_constant_matches_scalar(wrdata, capsys):
    path = admittance_file(wrdata, lambda f: np.full(len(f), 2e-15), 20e-12)
    assert main(["--dir", str(path.parent), "--conductance-column", "g_sum",
                 "--capacitance-column", "c_in", "--sources", "2", "--temperature", "70"]) == 0
    columns = parse(capsys.readouterr().out)
    assert main(["--dir", str(path.parent), "--conductance", "2e-15",
                 "--capacitance", "20e-12", "--sources", "2", "--temperature", "70"]) == 0
    assert columns == parse(capsys.readouterr().out)


def test_cli_conductance_column_rising_with_frequency(wrdata, capsys):
    # g = g1 * f / 1 Hz makes the referred PSD 1/f, whose band power is a logarithm
    g1, capacitance = 1e-17, 10e-12
    path = admittance_file(wrdata, lambda f: g1 * f, capacitance)
    assert main(["--dir", str(path.parent), "--conductance-column", "g_sum",
                 "--capacitance-column", "c_in", "--sources", "1", "--temperature", "27"]) == 0
    result = parse(capsys.readouterr().out)
    power = 4 * BOLTZMANN * 300.15 * g1 / (2 * math.pi * capacitance) ** 2 * math.log(500)
    assert result["vn_added_uvrms"] == pytest.approx(math.sqrt(power) * 1e6, rel=1e-5)


@pytest.mark.parametrize("bad", [-1e-15, float("nan")])
def test_cli_bad_conductance_column_fails(wrdata, capsys, bad):
    path = admittance_file(wrdata, lambda f: np.where(f > 100, bad, 1e-15), 20e-12)
    assert main(["--dir", str(path.parent), "--conductance-column", "g_sum",
                 "--capacitance", "20e-12", "--sources", "2", "--temperature", "27"]) == 1
    assert capsys.readouterr().out == ""


def test_cli_capacitance_without_conductance_is_refused(wrdata):
    path = noise_file(wrdata)
    with pytest.raises(SystemExit) as stop:
        main(["--dir", str(path.parent), "--capacitance", "20e-12"])
    assert stop.value.code == 2


def test_cli_bad_capacitance_column_fails(wrdata, capsys):
    path = admittance_file(wrdata, lambda f: np.full(len(f), 1e-15), -20e-12)
    assert main(["--dir", str(path.parent), "--conductance-column", "g_sum",
                 "--capacitance-column", "c_in", "--sources", "2", "--temperature", "27"]) == 1
    assert capsys.readouterr().out == ""


def test_cli_density_file_holds_the_total(wrdata, capsys):
    path = noise_file(wrdata)
    conductance, capacitance = 2e-15, 20e-12
    assert main(["--dir", str(path.parent), "--conductance", str(conductance),
                 "--capacitance", str(capacitance), "--sources", "2", "--temperature", "70",
                 "--density-file", "density.txt"]) == 0
    with_file = capsys.readouterr().out
    assert main(["--dir", str(path.parent), "--conductance", str(conductance),
                 "--capacitance", str(capacitance), "--sources", "2", "--temperature", "70"]) == 0
    assert capsys.readouterr().out == with_file

    table = read_wrdata(path.parent / "density.txt")
    added = 2 * 4 * BOLTZMANN * 343.15 * conductance / (2 * math.pi * GRID * capacitance) ** 2
    assert np.allclose(table.real("frequency"), GRID, rtol=1e-12)
    assert np.allclose(table.real("density"), np.sqrt(25e-16 + added), rtol=1e-9)
    assert np.allclose(table.real("density_ngspice"), 5e-8, rtol=1e-9)


def test_cli_density_file_without_correction(wrdata, capsys):
    path = noise_file(wrdata, density=7e-8)
    assert main(["--dir", str(path.parent), "--density-file", "plain.txt"]) == 0
    table = read_wrdata(path.parent / "plain.txt")
    assert table.names == ["frequency", "density"]
    assert np.allclose(table.real("density"), 7e-8, rtol=1e-9)


def test_cli_failure_writes_no_density_file(tmp_path, capsys):
    assert main(["--dir", str(tmp_path), "--density-file", "density.txt"]) == 1
    assert not (tmp_path / "density.txt").exists()
