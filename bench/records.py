#!/usr/bin/env python3
"""Model records too long for transistors in CI, each with a few transistor points at the same corner.

THD against amplitude at 1 kHz, THD against frequency at 10 mVpp, and the recovery of the output
after a 100 mV differential electrode step. The model is fitted here as in bench/model.py.
"""

import argparse
import math
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "bench"))

from bioamp import MeasurementError  # noqa: E402
from bioamp.settle import recovery_time  # noqa: E402
from bioamp.waveform import read_wrdata  # noqa: E402
from commandbench import BenchError, environment, setup, simulate  # noqa: E402
import model  # noqa: E402

# differential peak, V
AMPLITUDES = [0.5e-3 * 2 ** (k / 2) for k in range(12)]
TRANSISTOR_AMPLITUDES = [5e-3, 10e-3, 15e-3]
FREQUENCIES = [10, 20, 50, 100, 200, 500, 1e3, 2e3, 5e3]
TRANSISTOR_FREQUENCIES = [100, 1e3, 5e3]
# below this the high-pass transient is fitted out of the record, as in the tran10 bench
DECAY_BELOW = 200
STEP = 0.1
# recovered once the differential output stays within this of zero, V
RECOVERED = 0.01
# record length of the step response, s
STEP_RECORD = {"tt": 300.0, "ss_cold": 3e5, "ff_hot": 10.0}
TRANSISTOR_STEP_CORNERS = ["ff_hot"]


def step_response(folder, includes, amplifier, name, stop):
    text = model.deck_text("model_step.sp", includes, replace={
        "AMPLIFIER": "\n".join(amplifier), "DATAFILE": f"{name}.txt",
        "TSTEP": f"{stop / 20000:.6g}", "TSTOP": f"{stop:.6g}", "TMAX": f"{stop / 2000:.6g}"})
    simulate(folder, name, text)
    table = read_wrdata(folder / f"{name}.txt")
    return table.scale, table.real("vd")


def write(path, header, rows):
    path.write_text(" ".join(header) + "\n" + "\n".join(" ".join(f"{value:.8g}" for value in row) for row in rows) + "\n")


def main():
    argparse.ArgumentParser(description=__doc__).parse_args()
    try:
        folder, header, netlist = setup()
        corner = environment("SIGNOFF_CORNER")
        card = model.model_card(model.characterise(folder, header, netlist))
        (folder / "model.lib").write_text(card + "\n")
        transistor = [f".include {ROOT / 'spice' / 'bioamp.spice'}", "xdut inp inn outp outn iref en vdd 0 bioamp"]
        amplifier = model.model_header() + [card, "namp inp inn outp outn iref en vdd 0 amp"]

        rows = []
        for k, amplitude in enumerate(AMPLITUDES):
            thd = model.model_tone(folder, card, f"amplitude{k}", amplitude)["thd_dbc"]
            rows.append((2 * amplitude * 1e3, thd, math.nan))
        for k, amplitude in enumerate(TRANSISTOR_AMPLITUDES):
            thd = model.transistor_tone(folder, header, netlist, f"amplitude_tr{k}", amplitude)["thd_dbc"]
            rows.append((2 * amplitude * 1e3, math.nan, thd))
            print(f"thd_{2 * amplitude * 1e3:g}mvpp_transistors_dbc = {thd:.6g}")
        write(folder / "thd_amplitude.txt", ["amplitude_mvpp", "model_dbc", "transistors_dbc"], rows)

        rows = []
        for frequency in FREQUENCIES:
            text = model.tone_text((), amplifier, f"frequency{frequency:g}", frequency=frequency)
            thd = tone_thd(folder, f"frequency{frequency:g}", text, frequency)
            rows.append((frequency, thd, math.nan))
        for frequency in TRANSISTOR_FREQUENCIES:
            text = model.tone_text((header, netlist), transistor, f"frequency_tr{frequency:g}", frequency=frequency)
            thd = tone_thd(folder, f"frequency_tr{frequency:g}", text, frequency)
            rows.append((frequency, math.nan, thd))
            print(f"thd_{frequency:g}hz_transistors_dbc = {thd:.6g}")
        write(folder / "thd_frequency.txt", ["frequency_hz", "model_dbc", "transistors_dbc"], rows)

        stop = STEP_RECORD[corner]
        time, vd = step_response(folder, (), amplifier, "step_model", stop)
        print(f"recovery_model_s = {recovery_time(time, vd, 1e-3, RECOVERED):.6g}")
        if corner in TRANSISTOR_STEP_CORNERS:
            time, vd = step_response(folder, (header, netlist), transistor, "step_transistors", stop)
            print(f"recovery_transistors_s = {recovery_time(time, vd, 1e-3, RECOVERED):.6g}")
    except (BenchError, MeasurementError, ValueError, OSError) as error:
        print(f"records: {error}", file=sys.stderr)
        return 1
    return 0


def tone_thd(folder, name, text, frequency):
    simulate(folder, name, text)
    table = read_wrdata(folder / f"{name}.txt")
    return model.spectrum.analyse(table.scale, table.real("v(outp)"), table.real("v(outn)"),
                                  table.real("v(inp)"), table.real("v(inn)"), frequency=frequency,
                                  cycles=4, settle=0.5e-3 + 2.4 / frequency,
                                  decay=frequency < DECAY_BELOW)["thd_dbc"]


if __name__ == "__main__":
    sys.exit(main())
