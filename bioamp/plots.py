"""Makes the datasheet's curves (doc/plots/*.png) from signoff's run folders."""

import argparse
import re
import sys
import tomllib
from pathlib import Path

import numpy as np
from matplotlib.figure import Figure

from . import MeasurementError
from .waveform import read_wrdata

PROGRAM = "bioamp.plots"

CORNERS = ("tt", "ss_cold", "ff_hot")
COLORS = {"tt": "black", "ss_cold": "tab:blue", "ff_hot": "tab:red"}
SHOWN_NAMES = {"ota": "OTA", "cmfb": "CMFB"}

# 800 x 500 pixels
SIZE = (8, 5)
DPI = 100

# the start-up benches run with the electrodes at VDD/2
STARTUP_POINT = {"ecm": 0.5}
STARTUP_COLUMNS = {"time": "time", "outp": "v(outp)", "outn": "v(outn)",
                   "vcm": "v(xdut.xloops.vcm)", "vdd": "v(vdd)"}


# Run folders

def folder_name(corner, changes=None):
    """The name signoff gives a run folder, for example tt_ecm_0.5."""
    words = [corner] + [f"{name}={value}" for name, value in (changes or {}).items()]
    return re.sub(r"[^\w.+-]", "_", " ".join(words))


class Runs:
    """The run folders under one place, and the corners' conditions for the legends.

    A whole `signoff run` leaves BENCH/CORNER under build/signoff/NAME/spec, and
    `signoff sim ... --out OUT` leaves OUT/spec/BENCH/CORNER, so the place can be a
    spec folder, one --out folder, or a folder of --out folders named after their bench.
    """

    def __init__(self, place, config):
        self.place = Path(place)
        if not self.place.is_dir():
            raise MeasurementError(f"{self.place}: no such folder of runs")
        self.conditions = corner_conditions(config)

    def folder(self, bench, corner, changes=None):
        point = folder_name(corner, changes)
        places = [self.place / bench / point,
                  self.place / "spec" / bench / point,
                  self.place / bench / "spec" / bench / point]
        found = [place for place in places if place.is_dir()]
        if not found:
            raise MeasurementError(
                f"no run of bench {bench} at {point} under {self.place} "
                f"(looked for {', '.join(str(place) for place in places)})")
        if len(found) > 1:
            raise MeasurementError(
                f"more than one run of bench {bench} at {point}: {', '.join(map(str, found))}")
        return found[0]

    def label(self, corner):
        if corner not in self.conditions:
            raise MeasurementError(f"corner {corner} is not in the configuration")
        return f"{corner} ({self.conditions[corner]})"

    def source(self, bench, changes=None):
        """One caption for the netlists of a bench's runs at every corner, which must agree."""
        captions = {netlist_caption(self.folder(bench, corner, changes)) for corner in CORNERS}
        if len(captions) != 1:
            raise MeasurementError(
                f"bench {bench} ran on different netlists at its corners: {'; '.join(sorted(captions))}")
        return captions.pop()


def corner_conditions(config):
    """'1.8 V, 27 C' and so on, by corner name, from signoff's configuration."""
    path = Path(config)
    if not path.is_file():
        raise MeasurementError(f"{path}: no such file")
    try:
        corners = tomllib.loads(path.read_text()).get("corner", [])
    except tomllib.TOMLDecodeError as error:
        raise MeasurementError(f"{path}: {error}") from None
    conditions = {}
    for corner in corners:
        try:
            conditions[corner["name"]] = f"{corner['vdd']:g} V, {corner['temp']:g} C"
        except (KeyError, TypeError, ValueError):
            raise MeasurementError(f"{path}: a corner lacks a name, vdd or temp") from None
    return conditions


def netlist_caption(folder):
    """Which cells a run simulated from their extracted layout, read from the cells.spice that signoff writes."""
    path = folder / "cells.spice"
    if not path.is_file():
        raise MeasurementError(f"{path}: no such file")
    text = path.read_text()
    cells = re.findall(r"(?im)^\.subckt\s+(\S+)", text)
    if not cells:
        raise MeasurementError(f"{path}: no subcircuit")
    extracted = [cell for cell in cells
                 if re.search(rf"(?im)^\*\s*{re.escape(cell)}, extracted\b", text)]
    if not extracted:
        return "every block from its schematic"
    names = " and ".join(SHOWN_NAMES.get(cell, cell) for cell in extracted)
    if len(extracted) == len(cells):
        return f"{names} from extracted layout"
    return f"{names} from extracted layout, other blocks from their schematic"


# Reading

def read_response(folder):
    """Frequency (Hz) and the complex differential gain, from the ac bench's ac.txt."""
    table = read_wrdata(folder / "ac.txt", min_points=3)
    frequency = table.real("frequency")
    gain = table.complex("differential")
    if frequency[0] <= 0:
        raise MeasurementError(f"{table.path}: frequencies must be positive")
    if np.any(gain == 0):
        raise MeasurementError(f"{table.path}: the gain is zero at some frequency")
    return frequency, gain


def read_density(folder):
    """Frequency (Hz) and the input-referred density (V/sqrt(Hz)), from the noise bench's density.txt."""
    table = read_wrdata(folder / "density.txt", min_points=3)
    frequency = table.real("frequency")
    density = table.real("density")
    if frequency[0] <= 0:
        raise MeasurementError(f"{table.path}: frequencies must be positive")
    if np.any(density <= 0):
        raise MeasurementError(f"{table.path}: a density is not positive")
    return frequency, density


def read_startup(folder, name):
    """Time, outputs, vcm and supply of a start-up bench, by the keys of STARTUP_COLUMNS."""
    table = read_wrdata(folder / name, min_points=3)
    return {key: table.real(column) for key, column in STARTUP_COLUMNS.items()}


# Curves

def caption(figure, *lines):
    """Grey lines under the axes, and room for them."""
    figure.text(0.01, 0.01, "\n".join(lines), fontsize=8, color="dimgray", va="bottom")
    figure.tight_layout(rect=(0, 0.01 + 0.03 * len(lines), 1, 1))


def phase_degrees(frequency, gain, reference=1e3):
    """Unwrapped phase, shifted by whole turns so that it lies within +-180 deg at the reference."""
    degrees = np.degrees(np.unwrap(np.angle(gain)))
    at_reference = np.interp(np.log10(reference), np.log10(frequency), degrees)
    return degrees - 360 * np.round(at_reference / 360)


def gain_curve(runs):
    responses = {corner: read_response(runs.folder("ac", corner)) for corner in CORNERS}
    source = runs.source("ac")

    figure = Figure(figsize=SIZE)
    magnitude, phase = figure.subplots(2, 1, sharex=True)
    for corner, (frequency, gain) in responses.items():
        magnitude.semilogx(frequency, 20 * np.log10(np.abs(gain)), color=COLORS[corner],
                           label=runs.label(corner))
        phase.semilogx(frequency, phase_degrees(frequency, gain), color=COLORS[corner])

    magnitude.set_ylabel("Gain (dB)")
    magnitude.set_ylim(bottom=0)
    magnitude.legend(loc="lower center", fontsize=8)
    phase.set_ylabel("Phase (deg)")
    phase.set_xlabel("Frequency (Hz)")
    for axes in (magnitude, phase):
        axes.grid(True, which="both", alpha=0.3)
    figure.suptitle("Differential gain and phase (bench ac)")
    caption(figure, f"Transistor level: {source}.")
    return figure


def noise_curve(runs):
    densities = {corner: read_density(runs.folder("noise", corner)) for corner in CORNERS}
    source = runs.source("noise")

    figure = Figure(figsize=SIZE)
    axes = figure.subplots()
    for corner, (frequency, density) in densities.items():
        axes.loglog(frequency, density * 1e9, color=COLORS[corner], label=runs.label(corner))
    axes.set_xlabel("Frequency (Hz)")
    axes.set_ylabel("Input-referred noise (nV/\u221aHz)")
    axes.grid(True, which="both", alpha=0.3)
    axes.legend(fontsize=8)
    axes.set_title("Input-referred noise density (bench noise)")
    caption(figure, f"Transistor level: {source}.",
            "ngspice .noise, plus the thermal noise of the pseudo-resistors and open reset switches.")
    return figure


def startup_figure(runs, bench, title, time_unit):
    scale, unit = {"ms": (1e3, "ms"), "us": (1e6, "\u00b5s")}[time_unit]
    records = {corner: read_startup(runs.folder(bench, corner, STARTUP_POINT), f"{bench}.txt")
               for corner in CORNERS}
    source = runs.source(bench, STARTUP_POINT)

    figure = Figure(figsize=SIZE)
    panels = figure.subplots(1, len(CORNERS), sharey=True)
    for axes, (corner, record) in zip(panels, records.items()):
        time = record["time"] * scale
        axes.plot(time, record["vdd"], color="lightgray", linestyle="--", label="VDD")
        axes.plot(time, record["outp"], color="tab:red", label="outp")
        axes.plot(time, record["outn"], color="tab:blue", linestyle="--", label="outn")
        axes.plot(time, record["vcm"], color="black", linestyle=":", label="vcm")
        axes.set_title(runs.label(corner), fontsize=9)
        axes.set_xlabel(f"Time ({unit})")
        axes.grid(True, alpha=0.3)
    panels[0].set_ylabel("Voltage (V)")
    panels[0].legend(fontsize=8, loc="lower right")
    figure.suptitle(f"{title} (bench {bench}, electrodes at VDD/2)")
    caption(figure, f"Transistor level: {source}.")
    return figure


def ramp_curve(runs):
    return startup_figure(runs, "ramp", "Start-up after a 2 ms supply ramp", "ms")


def enable_curve(runs):
    return startup_figure(runs, "enable", "Start-up after enable", "us")


def read_records(folder, name):
    """Columns of a table that bench/records.py writes: a header line of names, then numbers."""
    path = Path(folder) / name
    if not path.is_file():
        raise MeasurementError(f"{path}: no such file")
    lines = path.read_text().split("\n")
    names = lines[0].split()
    try:
        rows = np.array([[float(word) for word in line.split()] for line in lines[1:] if line.strip()])
    except ValueError as error:
        raise MeasurementError(f"{path}: {error}") from None
    if rows.ndim != 2 or rows.shape[1] != len(names) or len(rows) < 2:
        raise MeasurementError(f"{path}: expected rows of {len(names)} numbers under {' '.join(names)}")
    return {name: rows[:, k] for k, name in enumerate(names)}


def needed(records):
    if records is None:
        raise MeasurementError("no records folder was given (--records)")
    return records


def thd_figure(records, table, column, label, logx, title):
    records = needed(records)
    tables = {corner: read_records(records.folder("records", corner), table) for corner in CORNERS}
    source = records.source("records")

    figure = Figure(figsize=SIZE)
    axes = figure.subplots()
    for corner, data in tables.items():
        model = np.isfinite(data["model_dbc"])
        points = np.isfinite(data["transistors_dbc"])
        axes.plot(data[column][model], data["model_dbc"][model], color=COLORS[corner],
                  label=f"{records.label(corner)}, model")
        axes.plot(data[column][points], data["transistors_dbc"][points], "o", color=COLORS[corner],
                  markerfacecolor="none", label=f"{corner}, transistors")
    if logx:
        axes.set_xscale("log")
    axes.axhline(-40, color="gray", linestyle=":", linewidth=1)
    axes.set_xlabel(label)
    axes.set_ylabel("THD (dBc)")
    axes.grid(True, which="both", alpha=0.3)
    axes.legend(fontsize=7, ncol=2)
    axes.set_title(title)
    caption(figure, "Lines: Verilog-A model fitted at each corner. Circles: transistors, " + source + ".",
            "Tone raised over a quarter period (bench records); the dotted line is 1% THD.")
    return figure


def thd_amplitude_curve(runs, records):
    return thd_figure(records, "thd_amplitude.txt", "amplitude_mvpp", "Differential input (mVpp)", True,
                      "THD against input amplitude at 1 kHz")


def thd_frequency_curve(runs, records):
    return thd_figure(records, "thd_frequency.txt", "frequency_hz", "Frequency (Hz)", True,
                      "THD against frequency at 10 mVpp")


def recovery_curve(runs, records):
    records = needed(records)
    figure = Figure(figsize=SIZE)
    axes = figure.subplots()
    for corner in CORNERS:
        folder = records.folder("records", corner)
        model = read_wrdata(folder / "step_model.txt")
        time = model.scale - 1e-3
        keep = time > 0
        axes.semilogx(time[keep], model.real("vd")[keep], color=COLORS[corner],
                      label=f"{records.label(corner)}, model")
        if (folder / "step_transistors.txt").is_file():
            transistors = read_wrdata(folder / "step_transistors.txt")
            time = transistors.scale - 1e-3
            keep = time > 0
            axes.semilogx(time[keep], transistors.real("vd")[keep], color=COLORS[corner], linestyle="--",
                          label=f"{corner}, transistors")
    axes.set_xlabel("Time after the step (s)")
    axes.set_ylabel("outp - outn (V)")
    axes.grid(True, which="both", alpha=0.3)
    axes.legend(fontsize=7)
    axes.set_title("Recovery from a 100 mV differential electrode step")
    caption(figure, "Model fitted at each corner; transistors (" + records.source("records") + ") where run.")
    return figure


CURVES = {
    "gain": lambda runs, records: gain_curve(runs),
    "noise": lambda runs, records: noise_curve(runs),
    "startup-ramp": lambda runs, records: ramp_curve(runs),
    "startup-enable": lambda runs, records: enable_curve(runs),
    "thd-amplitude": thd_amplitude_curve,
    "thd-frequency": thd_frequency_curve,
    "recovery": recovery_curve,
}


def main(argv=None):
    options = argparse.ArgumentParser(prog=PROGRAM, description="Curves for the datasheet.")
    options.add_argument("--runs", required=True,
                         help="signoff's spec folder, a signoff sim --out folder, or a folder of those")
    options.add_argument("--out", required=True, help="folder for the PNG files")
    options.add_argument("--records", help="the signoff sim --out folder of bench records, for the model's curves")
    options.add_argument("--config", default="signoff/bioamp.limits.toml",
                         help="configuration that names the corners")
    options.add_argument("--only", action="append", choices=sorted(CURVES),
                         help="make this curve alone (may be repeated)")
    arguments = options.parse_args(argv)

    try:
        runs = Runs(arguments.runs, arguments.config)
        records = Runs(arguments.records, arguments.config) if arguments.records else None
    except MeasurementError as error:
        print(f"{PROGRAM}: error: {error}", file=sys.stderr)
        return 1
    out = Path(arguments.out)
    out.mkdir(parents=True, exist_ok=True)

    failed = []
    for name in arguments.only or CURVES:
        try:
            figure = CURVES[name](runs, records)
            path = out / f"{name}.png"
            figure.savefig(path, dpi=DPI, metadata={"Software": None})
            print(f"{PROGRAM}: wrote {path}")
        except MeasurementError as error:
            print(f"{PROGRAM}: error: {name}: {error}", file=sys.stderr)
            failed.append(name)
    if failed:
        print(f"{PROGRAM}: error: no curve for {', '.join(failed)}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
