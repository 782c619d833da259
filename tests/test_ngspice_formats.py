import math
import shutil
import subprocess
from pathlib import Path

import pytest

from bioamp import loop, noise, tran
from bioamp.waveform import read_wrdata

DECK = Path(__file__).parent / "cases" / "ngspice_formats.sp"


@pytest.fixture(scope="module")
def run_folder(tmp_path_factory):
    # Real ngspice output, so that the reader meets the simulator's own format.
    ngspice = shutil.which("ngspice")
    assert ngspice, "ngspice is not on PATH"
    folder = tmp_path_factory.mktemp("ngspice")
    shutil.copy(DECK, folder / DECK.name)
    done = subprocess.run([ngspice, "-b", DECK.name], cwd=folder, capture_output=True,
                          text=True, timeout=60)
    assert done.returncode == 0, done.stdout + done.stderr
    return folder


def figures(module, folder, capsys, *options):
    assert module.main(["--dir", str(folder), *options]) == 0, capsys.readouterr().err
    return {name: float(value) for name, value in
            (line.split(" = ") for line in capsys.readouterr().out.strip().splitlines())}


def test_ac_vector_is_complex(run_folder):
    table = read_wrdata(run_folder / "loop.txt")
    assert table.names == ["frequency", "v(t)"]
    assert table.complex("v(t)")[0] == pytest.approx(1000 / (1 + 0.1j), rel=1e-6)


def test_tran_bench_figures(run_folder, capsys):
    result = figures(tran, run_folder, capsys, "--settle", "5e-3")
    pole = 1 / (2 * math.pi * 1e3 * 10e-9)
    assert result["gain_db"] == pytest.approx(40 - 10 * math.log10(1 + (1e3 / pole) ** 2), abs=1e-3)
    assert result["thd_dbc"] < -100
    assert result["floor_dbc"] < -100
    assert result["cm_ripple_mv"] < 1e-3


def test_loop_figures(run_folder, capsys):
    result = figures(loop, run_folder, capsys, "--loop", "v(t)")
    assert result["ugf_hz"] == pytest.approx(1e4, rel=1e-3)
    assert result["pm_deg"] == pytest.approx(90.06, abs=0.05)


def test_noise_figure(run_folder, capsys):
    result = figures(noise, run_folder, capsys)
    expected = math.sqrt(4 * noise.BOLTZMANN * 300.15 * 10e3 * 4990) * 1e6
    assert result["vn_uvrms"] == pytest.approx(expected, rel=1e-4)
