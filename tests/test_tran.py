import math
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from bioamp import MeasurementError
from bioamp.spectrum import analyse, cubic_resample
from bioamp.tran import main

FREQUENCY = 1e3
OMEGA = 2 * math.pi * FREQUENCY
STOP = 10e-3


def jittered_time(step=2e-6, seed=1):
    """A rising, non-uniform time axis from 0 to STOP like a simulator's."""
    rng = np.random.default_rng(seed)
    steps = step * rng.uniform(0.3, 1.7, int(2 * STOP / step))
    time = np.concatenate([[0.0], np.cumsum(steps)])
    return np.append(time[time < STOP], STOP)


def amplifier(time, gain=100.0, amplitude=5e-3, harmonics=None, common=0.9, ripple=0.0,
              input_harmonics=None, phase=0.4):
    """Differential input and output records with the given harmonic shares."""
    angle = OMEGA * time + phase
    source = amplitude * np.sin(angle)
    for order, share in (input_harmonics or {}).items():
        source += amplitude * share * np.sin(order * angle)
    output = gain * amplitude * np.sin(angle)
    for order, share in (harmonics or {}).items():
        output += gain * amplitude * share * np.sin(order * angle + 0.7)
    mode = common + ripple / 2 * np.sin(OMEGA * time)
    return {
        "time": time,
        "v(outp)": mode + output / 2,
        "v(outn)": mode - output / 2,
        "v(inp)": 0.9 + source / 2,
        "v(inn)": 0.9 - source / 2,
    }


def figures(columns, **keywords):
    keywords.setdefault("settle", 5e-3)
    return analyse(columns["time"], columns["v(outp)"], columns["v(outn)"],
                   columns["v(inp)"], columns["v(inn)"], **keywords)


@pytest.mark.parametrize("gain, decibels", [(100.0, 40.0), (50.0, 33.9794), (200.0, 46.0206)])
def test_gain(gain, decibels):
    result = figures(amplifier(jittered_time(), gain=gain))
    assert result["gain_db"] == pytest.approx(decibels, abs=1e-3)
    assert result["thd_dbc"] < -120


@pytest.mark.parametrize("harmonics, expected", [
    ({3: 0.01}, -40.0),
    ({2: 0.001}, -60.0),
    ({10: 0.001}, -60.0),
    ({2: 0.001, 3: 0.01}, 10 * math.log10(1e-6 + 1e-4)),
])
def test_thd(harmonics, expected):
    result = figures(amplifier(jittered_time(), harmonics=harmonics))
    assert result["thd_dbc"] == pytest.approx(expected, abs=0.01)
    assert result["gain_db"] == pytest.approx(40.0, abs=1e-3)


def test_eleventh_harmonic_is_left_out():
    result = figures(amplifier(jittered_time(), harmonics={11: 0.01}))
    assert result["thd_dbc"] < -120


def test_floor_comes_from_the_input():
    result = figures(amplifier(jittered_time(), input_harmonics={3: 0.001}))
    assert result["floor_dbc"] == pytest.approx(-60.0, abs=0.01)
    assert result["thd_dbc"] < -120


def test_common_mode_ripple():
    result = figures(amplifier(jittered_time(), ripple=4e-3))
    assert result["cm_ripple_mv"] == pytest.approx(4.0, rel=1e-3)
    assert figures(amplifier(jittered_time()))["cm_ripple_mv"] < 1e-6


@pytest.mark.parametrize("distorted_first, expected", [(True, None), (False, -20.0)])
def test_only_the_last_cycles_count(distorted_first, expected):
    # The split sits a cycle ahead of the window, so the cubic stencil at
    # the window's start never straddles it.
    time = jittered_time()
    clean = amplifier(time)
    distorted = amplifier(time, harmonics={3: 0.1})
    split = STOP - 5 / FREQUENCY
    first, second = (distorted, clean) if distorted_first else (clean, distorted)
    columns = {name: np.where(time < split, first[name], second[name]) for name in clean}
    result = figures(columns, settle=split)
    if expected is None:
        assert result["thd_dbc"] < -120
    else:
        assert result["thd_dbc"] == pytest.approx(expected, abs=0.01)


def test_swapped_outputs_fail():
    columns = amplifier(jittered_time())
    columns["v(outp)"], columns["v(outn)"] = columns["v(outn)"], columns["v(outp)"]
    with pytest.raises(MeasurementError, match="non-inverting"):
        figures(columns)
    assert figures(columns, inverting=True)["gain_db"] == pytest.approx(40.0, abs=1e-3)


def test_swapped_inputs_fail():
    columns = amplifier(jittered_time())
    columns["v(inp)"], columns["v(inn)"] = columns["v(inn)"], columns["v(inp)"]
    with pytest.raises(MeasurementError, match="non-inverting"):
        figures(columns)


def test_window_before_settling_fails():
    with pytest.raises(MeasurementError, match="before the settling time"):
        figures(amplifier(jittered_time()), settle=6.5e-3)


def test_window_longer_than_record_fails():
    with pytest.raises(MeasurementError, match="cycles of 1000 Hz need"):
        figures(amplifier(jittered_time()), cycles=12, settle=0.0)


def test_wrong_fundamental_fails():
    with pytest.raises(MeasurementError, match="wrong frequency"):
        figures(amplifier(jittered_time()), frequency=2e3, cycles=8)


def test_incoherent_window_shows_as_distortion():
    result = figures(amplifier(jittered_time()), frequency=1.1e3)
    assert result["thd_dbc"] > -40


def test_coarse_time_steps_fail():
    with pytest.raises(MeasurementError, match="time step"):
        figures(amplifier(jittered_time(step=20e-6)))


@pytest.mark.parametrize("points", [8, 0])
def test_too_few_points_fail(points):
    with pytest.raises(MeasurementError, match="too few"):
        figures(amplifier(jittered_time()), points=points)


def test_cubic_resampling_of_a_cubic_is_exact():
    time = jittered_time(step=50e-6)
    grid = np.linspace(time[0], time[-1], 777)
    result = cubic_resample(time, 3 * time ** 3 - time + 2, grid)
    assert np.allclose(result, 3 * grid ** 3 - grid + 2, rtol=0, atol=1e-12)


def write_bench(wrdata, **keywords):
    return wrdata(amplifier(jittered_time(), **keywords), name="tran.txt").parent


def parse(text):
    pairs = [line.split(" = ") for line in text.strip().splitlines()]
    return {name: float(value) for name, value in pairs}


def test_cli_prints_figures(wrdata, capsys):
    folder = write_bench(wrdata, harmonics={3: 0.01})
    assert main(["--dir", str(folder), "--settle", "5e-3"]) == 0
    result = parse(capsys.readouterr().out)
    assert set(result) == {"gain_db", "thd_dbc", "cm_ripple_mv", "floor_dbc"}
    assert result["gain_db"] == pytest.approx(40.0, abs=1e-3)
    assert result["thd_dbc"] == pytest.approx(-40.0, abs=0.01)


def test_cli_reads_signoff_dir(wrdata, capsys, monkeypatch):
    monkeypatch.setenv("SIGNOFF_DIR", str(write_bench(wrdata)))
    assert main(["--settle", "5e-3"]) == 0
    assert "gain_db = 40" in capsys.readouterr().out


def test_cli_without_run_folder_fails(capsys, monkeypatch):
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    assert main(["--settle", "5e-3"]) == 1
    captured = capsys.readouterr()
    assert captured.out == ""
    assert "SIGNOFF_DIR" in captured.err


def test_cli_missing_column_fails(wrdata, capsys):
    folder = write_bench(wrdata)
    assert main(["--dir", str(folder), "--settle", "5e-3", "--outp", "v(out_p)"]) == 1
    captured = capsys.readouterr()
    assert captured.out == ""
    assert "no column 'v(out_p)'" in captured.err


def test_cli_truncated_file_fails(wrdata, capsys):
    path = write_bench(wrdata) / "tran.txt"
    lines = path.read_text().splitlines()
    path.write_text("\n".join(lines[:-1] + [lines[-1][:30]]) + "\n")
    assert main(["--dir", str(path.parent), "--settle", "5e-3"]) == 1
    assert capsys.readouterr().out == ""


def test_cli_needs_settle_time(wrdata):
    with pytest.raises(SystemExit) as stop:
        main(["--dir", str(write_bench(wrdata))])
    assert stop.value.code == 2


def test_module_runs_as_script(wrdata):
    folder = write_bench(wrdata)
    done = subprocess.run([sys.executable, "-m", "bioamp.tran", "--settle", "5e-3"],
                          cwd=Path(__file__).resolve().parents[1], capture_output=True, text=True,
                          env={"SIGNOFF_DIR": str(folder), "PATH": "/usr/bin:/bin"})
    assert done.returncode == 0, done.stderr
    assert parse(done.stdout)["gain_db"] == pytest.approx(40.0, abs=1e-3)
