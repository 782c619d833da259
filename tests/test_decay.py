import math

import numpy as np
import pytest

from bioamp.spectrum import analyse
from bioamp.tran import main

FREQUENCY = 10.0
OMEGA = 2 * math.pi * FREQUENCY
STOP = 1.0
SETTLE = 0.6
TONE = 0.5


def simulator_time(step=0.2e-3, seed=3):
    rng = np.random.default_rng(seed)
    steps = step * rng.uniform(0.3, 1.2, int(2 * STOP / step))
    time = np.concatenate([[0.0], np.cumsum(steps)])
    return np.append(time[time < STOP], STOP)


def record(harmonics, decay=0.0, tau=0.1):
    """10 Hz output of 0.5 V with harmonic shares and an exponential that is
    `decay` times the tone's amplitude when the window opens."""
    time = simulator_time()
    angle = OMEGA * time + 0.3
    output = TONE * np.sin(angle)
    for order, share in harmonics.items():
        output += TONE * share * np.sin(order * angle + 0.9 * order)
    output += decay * TONE * np.exp(-(time - SETTLE) / tau)
    source = TONE / 100 * np.sin(angle)
    return {
        "time": time,
        "v(outp)": 0.9 + output / 2,
        "v(outn)": 0.9 - output / 2,
        "v(inp)": 0.9 + source / 2,
        "v(inn)": 0.9 - source / 2,
    }


def thd(columns, decay=True):
    return analyse(columns["time"], columns["v(outp)"], columns["v(outn)"],
                   columns["v(inp)"], columns["v(inn)"], frequency=FREQUENCY,
                   cycles=4, settle=SETTLE, decay=decay)["thd_dbc"]


def known(harmonics):
    return 10 * math.log10(sum(share ** 2 for share in harmonics.values()))


HARMONICS = {2: 3e-4, 3: 2e-4}


# a high-pass transient at ff_hot, its slow form at tt, and both signs
@pytest.mark.parametrize("decay, tau", [(0.02, 0.1), (-0.02, 0.1), (0.2, 4.0), (0.02, 0.05)])
def test_fitted_decay_leaves_the_harmonics(decay, tau):
    columns = record(HARMONICS, decay, tau)
    assert thd(columns) == pytest.approx(known(HARMONICS), abs=0.02)
    assert abs(thd(columns, decay=False) - known(HARMONICS)) > 2


@pytest.mark.parametrize("harmonics", [{2: 1e-3}, {2: 2e-3}, {3: 1e-3}, {3: 2e-3},
                                       {2: 3e-4, 3: 4e-4}, {2: 6e-4, 3: 4e-4}])
def test_each_harmonic_counts_at_its_size(harmonics):
    assert thd(record(harmonics, 0.02)) == pytest.approx(known(harmonics), abs=0.02)


def test_no_decay_changes_nothing():
    columns = record(HARMONICS)
    assert thd(columns) == pytest.approx(thd(columns, decay=False), abs=0.01)
    assert thd(columns) == pytest.approx(known(HARMONICS), abs=0.01)


def test_gain_is_kept():
    columns = record(HARMONICS, 0.02)
    figures = analyse(columns["time"], columns["v(outp)"], columns["v(outn)"],
                      columns["v(inp)"], columns["v(inn)"], frequency=FREQUENCY,
                      cycles=4, settle=SETTLE, decay=True)
    assert figures["gain_db"] == pytest.approx(40.0, abs=1e-3)


def post(folder):
    return main(["--dir", str(folder), "--file", "tran10.txt", "--frequency", "10",
                 "--cycles", "4", "--settle", "0.6", "--decay"])


def test_cli_prints_fitted_thd(wrdata, capsys):
    path = wrdata(record(HARMONICS, 0.02), name="tran10.txt")
    assert post(path.parent) == 0
    lines = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    assert float(lines["thd_dbc"]) == pytest.approx(known(HARMONICS), abs=0.02)


def test_cli_missing_column_fails(wrdata, capsys):
    columns = record(HARMONICS, 0.02)
    del columns["v(outn)"]
    path = wrdata(columns, name="tran10.txt")
    assert post(path.parent) == 1
    captured = capsys.readouterr()
    assert captured.out == ""
    assert "v(outn)" in captured.err


def test_cli_garbled_value_fails(wrdata, capsys):
    path = wrdata(record(HARMONICS, 0.02), name="tran10.txt")
    lines = path.read_text().splitlines()
    middle = len(lines) // 2
    lines[middle] = lines[middle].replace("e-01", "x-01", 1)
    assert "x-01" in lines[middle]
    path.write_text("\n".join(lines) + "\n")
    assert post(path.parent) == 1
    assert capsys.readouterr().out == ""
