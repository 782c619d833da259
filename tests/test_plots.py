import shutil
import struct
from pathlib import Path

import numpy as np
import pytest

from bioamp import MeasurementError
from bioamp.plots import (CORNERS, Runs, corner_conditions, folder_name, main, netlist_caption,
                          phase_degrees, read_density, read_response, read_startup)

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases" / "plots"
CONFIG = ROOT / "signoff" / "bioamp.limits.toml"
BENCH_POINTS = {"ac": "tt", "noise": "tt", "ramp": "tt_ecm_0.5", "enable": "tt_ecm_0.5"}


def every_corner(tmp_path):
    """The made-up tt runs copied to every corner, as a whole signoff run lays them out."""
    runs = tmp_path / "spec"
    for bench, point in BENCH_POINTS.items():
        for corner in CORNERS:
            shutil.copytree(CASES / bench / point, runs / bench / point.replace("tt", corner, 1))
    return runs


def made_up_records(tmp_path):
    """A records run at every corner, with a model line and a transistor point in each table."""
    cells = (CASES / "ac" / "tt" / "cells.spice").read_text()
    for corner in CORNERS:
        folder = tmp_path / "records" / "spec" / "records" / corner
        folder.mkdir(parents=True)
        (folder / "cells.spice").write_text(cells)
        (folder / "thd_amplitude.txt").write_text(
            "amplitude_mvpp model_dbc transistors_dbc\n1 -100 nan\n10 -90 nan\n40 -30 nan\n10 nan -91\n")
        (folder / "thd_frequency.txt").write_text(
            "frequency_hz model_dbc transistors_dbc\n10 -60 nan\n1000 -90 nan\n1000 nan -91\n")
        time = np.linspace(0, 2, 201)
        vd = np.where(time < 1e-3, 0, np.exp(-time))
        (folder / "step_model.txt").write_text(
            " time vd\n" + "".join(f" {a:.6e} {b:.6e}\n" for a, b in zip(time, vd)))
    return tmp_path / "records"


def test_records_need_their_folder(tmp_path, capsys):
    runs = every_corner(tmp_path)
    out = tmp_path / "plots"
    assert main(["--runs", str(runs), "--out", str(out), "--config", str(CONFIG), "--only", "thd-amplitude"]) == 1
    assert "no records folder" in capsys.readouterr().err


def test_garbled_record_table_fails(tmp_path, capsys):
    records = made_up_records(tmp_path)
    (records / "spec" / "records" / "tt" / "thd_frequency.txt").write_text("frequency_hz model_dbc\n10 x\n")
    assert main(["--runs", str(every_corner(tmp_path)), "--records", str(records), "--out", str(tmp_path / "p"),
                 "--config", str(CONFIG), "--only", "thd-frequency"]) == 1
    assert "thd_frequency.txt" in capsys.readouterr().err


def png_size(path):
    header = path.read_bytes()[:24]
    assert header[:8] == b"\x89PNG\r\n\x1a\n"
    return struct.unpack(">II", header[16:24])


# Run folders

def test_folder_names_follow_signoff():
    assert folder_name("ff_hot") == "ff_hot"
    assert folder_name("tt", {"ecm": 0.5}) == "tt_ecm_0.5"
    assert folder_name("ss_cold", {"ecm": 0.0, "vdd": 1.7}) == "ss_cold_ecm_0.0_vdd_1.7"


@pytest.mark.parametrize("layout", ["spec", "sim", "sims"])
def test_every_layout_of_run_folders_is_found(tmp_path, layout):
    target = {"spec": tmp_path / "ac" / "tt",
              "sim": tmp_path / "spec" / "ac" / "tt",
              "sims": tmp_path / "ac" / "spec" / "ac" / "tt"}[layout]
    shutil.copytree(CASES / "ac" / "tt", target)
    assert Runs(tmp_path, CONFIG).folder("ac", "tt") == target


def test_missing_run_names_the_places(tmp_path):
    with pytest.raises(MeasurementError, match=r"no run of bench ac at ss_cold .*ac/ss_cold"):
        Runs(CASES, CONFIG).folder("ac", "ss_cold")


def test_two_runs_of_one_point_fail(tmp_path):
    shutil.copytree(CASES / "ac" / "tt", tmp_path / "ac" / "tt")
    shutil.copytree(CASES / "ac" / "tt", tmp_path / "spec" / "ac" / "tt")
    with pytest.raises(MeasurementError, match="more than one run"):
        Runs(tmp_path, CONFIG).folder("ac", "tt")


def test_missing_folder_of_runs(tmp_path):
    with pytest.raises(MeasurementError, match="no such folder"):
        Runs(tmp_path / "absent", CONFIG)


# Corners and netlists

def test_corner_conditions_from_the_configuration():
    conditions = corner_conditions(CONFIG)
    assert conditions["tt"] == "1.8 V, 27 C"
    assert conditions["ss_cold"] == "1.7 V, 0 C"
    assert conditions["ff_hot"] == "1.9 V, 70 C"


@pytest.mark.parametrize("text, message", [(None, "no such file"), ("[[corner]\nname = 1", "line"),
                                           ('[[corner]]\nname = "tt"\n', "lacks")])
def test_bad_configuration_fails(tmp_path, text, message):
    path = tmp_path / "limits.toml"
    if text is not None:
        path.write_text(text)
    with pytest.raises(MeasurementError, match=message):
        corner_conditions(path)


def test_extracted_core_is_named():
    assert netlist_caption(CASES / "ac" / "tt") == \
        "OTA and CMFB from extracted layout, other blocks from their schematic"


def test_schematic_run_is_named(tmp_path):
    (tmp_path / "cells.spice").write_text("* ota\n.subckt ota a b\n.ends\n* bias\n.subckt bias a\n.ends\n")
    assert netlist_caption(tmp_path) == "every block from its schematic"


@pytest.mark.parametrize("text", [None, "* nothing here\n"])
def test_missing_or_empty_netlist_fails(tmp_path, text):
    if text is not None:
        (tmp_path / "cells.spice").write_text(text)
    with pytest.raises(MeasurementError):
        netlist_caption(tmp_path)


def test_corners_on_different_netlists_fail(tmp_path):
    runs = every_corner(tmp_path)
    (runs / "ac" / "ff_hot" / "cells.spice").write_text("* ota\n.subckt ota a b\n.ends\n")
    with pytest.raises(MeasurementError, match="different netlists"):
        Runs(runs, CONFIG).source("ac")


# Reading

def test_response_read_back():
    frequency, gain = read_response(CASES / "ac" / "tt")
    assert list(frequency) == [1.0, 1e3, 1e5]
    assert np.allclose(np.abs(gain), [100, 100, 10])
    assert np.allclose(np.degrees(np.angle(gain)), [90, 0, -90])


def test_density_read_back():
    frequency, density = read_density(CASES / "noise" / "tt")
    assert list(frequency) == [10.0, 100.0, 1000.0]
    assert list(density) == [300e-9, 100e-9, 40e-9]


@pytest.mark.parametrize("bench, file", [("ramp", "ramp.txt"), ("enable", "enable.txt")])
def test_startup_read_back(bench, file):
    record = read_startup(CASES / bench / "tt_ecm_0.5", file)
    if bench == "ramp":
        assert list(record["time"]) == [0.0, 1e-3, 2e-3]
        assert list(record["vcm"]) == [0.0, 0.45, 0.9]
        assert list(record["outp"]) == [0.0, 0.4, 0.91]
        assert list(record["outn"]) == [0.0, 0.3, 0.89]
        assert list(record["vdd"]) == [0.0, 0.9, 1.8]
    else:
        assert list(record["outp"]) == [0.0, 0.1, 0.9]
        assert list(record["outn"]) == [0.0, 0.2, 0.9]
        assert list(record["vcm"]) == [0.0, 0.3, 0.9]


def test_phase_lies_within_half_a_turn_at_1khz():
    frequency = np.array([1.0, 1e3, 1e5])
    gain = np.array([100j, 100, -10j])
    assert np.allclose(phase_degrees(frequency, gain), [90, 0, -90])
    inverted = phase_degrees(frequency, -gain)
    assert abs(inverted[1]) == pytest.approx(180)
    assert inverted[0] - inverted[1] == pytest.approx(90)
    assert inverted[2] - inverted[1] == pytest.approx(-90)


@pytest.mark.parametrize("reader, file", [
    (read_response, "ac.txt"), (read_density, "density.txt"),
    (lambda folder: read_startup(folder, "ramp.txt"), "ramp.txt")])
def test_missing_file_fails(tmp_path, reader, file):
    with pytest.raises(MeasurementError, match=f"{file}: no such file"):
        reader(tmp_path)


@pytest.mark.parametrize("text, message", [
    (" frequency differential differential\n 1 2 3\n 10 2 x\n 100 1 1\n", "not a number"),
    (" frequency differential differential\n 1 2 3\n 10 2\n 100 1 1\n", "fields"),
    (" frequency differential\n 1 2\n 10 2\n 100 1\n", "is real"),
    (" frequency gain gain\n 1 2 3\n 10 2 3\n 100 1 1\n", "no column"),
    (" frequency differential differential\n 1 0 0\n 10 2 3\n 100 1 1\n", "zero"),
    (" frequency differential differential\n 1 2 3\n", "points"),
])
def test_garbled_response_fails(tmp_path, text, message):
    (tmp_path / "ac.txt").write_text(text)
    with pytest.raises(MeasurementError, match=message):
        read_response(tmp_path)


@pytest.mark.parametrize("text, message", [
    (" frequency density\n 10 3e-7\n 100 0\n 1000 4e-8\n", "not positive"),
    (" frequency density\n 10 3e-7\n 100 nan\n 1000 4e-8\n", "not finite"),
    (" frequency density\n 0 3e-7\n 100 1e-7\n 1000 4e-8\n", "positive"),
    (" frequency density_ngspice\n 10 3e-7\n 100 1e-7\n 1000 4e-8\n", "no column"),
])
def test_garbled_density_fails(tmp_path, text, message):
    (tmp_path / "density.txt").write_text(text)
    with pytest.raises(MeasurementError, match=message):
        read_density(tmp_path)


def test_startup_without_vcm_fails(tmp_path):
    source = (CASES / "ramp" / "tt_ecm_0.5" / "ramp.txt").read_text()
    (tmp_path / "ramp.txt").write_text(source.replace("v(xdut.xloops.vcm)", "v(xdut.vcm)"))
    with pytest.raises(MeasurementError, match=r"no column 'v\(xdut.xloops.vcm\)'"):
        read_startup(tmp_path, "ramp.txt")


# Command line

def test_every_curve_is_drawn(tmp_path, capsys):
    runs = every_corner(tmp_path)
    out = tmp_path / "plots"
    assert main(["--runs", str(runs), "--records", str(made_up_records(tmp_path)), "--out", str(out),
                 "--config", str(CONFIG)]) == 0
    names = sorted(path.name for path in out.iterdir())
    assert names == ["gain.png", "noise.png", "recovery.png", "startup-enable.png", "startup-ramp.png",
                     "thd-amplitude.png", "thd-frequency.png"]
    for path in out.iterdir():
        assert png_size(path) == (800, 500)
        assert path.stat().st_size < 100_000


def test_missing_corner_fails_and_draws_nothing_for_it(tmp_path, capsys):
    runs = every_corner(tmp_path)
    shutil.rmtree(runs / "noise" / "ff_hot")
    out = tmp_path / "plots"
    assert main(["--runs", str(runs), "--out", str(out), "--config", str(CONFIG),
                 "--only", "gain", "--only", "noise"]) == 1
    error = capsys.readouterr().err
    assert "noise: no run of bench noise at ff_hot" in error
    assert "no curve for noise" in error
    assert not (out / "noise.png").exists()
    assert (out / "gain.png").exists()


def test_garbled_input_fails_the_command(tmp_path, capsys):
    runs = every_corner(tmp_path)
    (runs / "enable" / "ss_cold_ecm_0.5" / "enable.txt").write_text(" time v(outp)\n 0 x\n")
    out = tmp_path / "plots"
    assert main(["--runs", str(runs), "--out", str(out), "--config", str(CONFIG),
                 "--only", "startup-enable"]) == 1
    assert "enable.txt" in capsys.readouterr().err
    assert not (out / "startup-enable.png").exists()
