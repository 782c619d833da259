"""Integrated input-referred noise, with the pseudo-resistor correction."""

import math
import os
import re
import sys

import numpy as np

from . import MeasurementError
from .cli import data_path, parser, run
from .waveform import read_wrdata

PROGRAM = "bioamp.noise"

BOLTZMANN = 1.380649e-23


def band_power(frequency, psd, f_low, f_high):
    """Integral of a PSD (unit^2/Hz) from f_low to f_high.

    Each interval between grid points is taken as a power law through its two
    ends and integrated exactly, so white, 1/f and 1/f^2 noise come out right
    on a coarse log grid. An interval with a zero end falls back to the
    trapezoid rule.
    """
    frequency = np.asarray(frequency, dtype=float)
    psd = np.asarray(psd, dtype=float)
    if len(frequency) != len(psd) or len(frequency) < 2:
        raise MeasurementError("need at least two frequencies with one density each")
    if not 0 < f_low < f_high:
        raise MeasurementError(f"bad band {f_low:g} Hz to {f_high:g} Hz")
    if np.any(psd < 0) or not np.all(np.isfinite(psd)):
        raise MeasurementError("noise density is negative or not finite")
    if np.any(np.diff(frequency) <= 0) or frequency[0] <= 0:
        raise MeasurementError("frequencies must be positive and rising")
    slack = 1e-9
    if frequency[0] > f_low * (1 + slack) or frequency[-1] < f_high * (1 - slack):
        raise MeasurementError(
            f"the sweep covers {frequency[0]:.6g} Hz to {frequency[-1]:.6g} Hz, "
            f"not the band {f_low:g} Hz to {f_high:g} Hz")

    # Band edges
    edges = [min(max(f_low, frequency[0]), frequency[-1]), max(min(f_high, frequency[-1]), frequency[0])]
    inner = (frequency > edges[0]) & (frequency < edges[1])
    grid = np.concatenate([[edges[0]], frequency[inner], [edges[1]]])
    values = np.array([_power_law_at(frequency, psd, f) for f in grid])

    total = 0.0
    for f1, f2, s1, s2 in zip(grid[:-1], grid[1:], values[:-1], values[1:]):
        total += _segment(f1, f2, s1, s2)
    return total


def _power_law_at(frequency, psd, target):
    i = int(np.searchsorted(frequency, target))
    if i < len(frequency) and frequency[i] == target:
        return psd[i]
    i = min(max(i, 1), len(frequency) - 1)
    f1, f2, s1, s2 = frequency[i - 1], frequency[i], psd[i - 1], psd[i]
    if s1 <= 0 or s2 <= 0:
        return s1 + (s2 - s1) * (target - f1) / (f2 - f1)
    exponent = math.log(s2 / s1) / math.log(f2 / f1)
    return s1 * (target / f1) ** exponent


def _segment(f1, f2, s1, s2):
    if f2 <= f1:
        return 0.0
    if s1 <= 0 or s2 <= 0:
        return (s1 + s2) / 2 * (f2 - f1)
    ratio = math.log(f2 / f1)
    exponent = math.log(s2 / s1) / ratio
    # s1*f1*ratio*(exp(u)-1)/u, with u = (exponent+1)*ratio, stays exact at 1/f
    u = (exponent + 1) * ratio
    growth = 1.0 if abs(u) < 1e-12 else math.expm1(u) / u
    return s1 * f1 * ratio * growth


def thermal_current_psd(conductance, temperature_c):
    """4kTg of a conductance (a number or one per frequency), A^2/Hz."""
    conductance = np.asarray(conductance, dtype=float)
    if not np.all(np.isfinite(conductance)):
        raise MeasurementError("a conductance is not finite")
    if np.any(conductance < 0):
        raise MeasurementError(f"negative conductance {conductance.min():g} S")
    result = 4 * BOLTZMANN * (temperature_c + 273.15) * conductance
    return float(result) if result.ndim == 0 else result


def referred_current_psd(frequency, current_psd, capacitance):
    """Input-referred V^2/Hz of a current noise at a node reached through a capacitance."""
    capacitance = np.asarray(capacitance, dtype=float)
    if not np.all(np.isfinite(capacitance)):
        raise MeasurementError("a capacitance is not finite")
    if np.any(capacitance <= 0):
        raise MeasurementError(f"capacitance must be positive, got {capacitance.min():g} F")
    frequency = np.asarray(frequency, dtype=float)
    return current_psd / (2 * math.pi * frequency * capacitance) ** 2


def integrated_uvrms(frequency, density, f_low=10.0, f_high=5e3, extra_psd=None):
    """uVrms of a density in V/sqrt(Hz), plus an optional extra PSD in V^2/Hz."""
    density = np.asarray(density, dtype=float)
    if np.any(density < 0):
        raise MeasurementError("noise density (V/sqrt(Hz)) is negative")
    psd = density ** 2
    if extra_psd is not None:
        psd = psd + extra_psd
    return math.sqrt(band_power(frequency, psd, f_low, f_high)) * 1e6


def figure_from_file(path, name):
    """Value of a `name = number` line, the format that the benches print."""
    if not path.is_file():
        raise MeasurementError(f"{path}: no such file")
    pattern = re.compile(rf"^\s*{re.escape(name)}\s*=\s*(\S+)\s*$", re.IGNORECASE)
    found = [match.group(1) for line in path.read_text().splitlines()
             if (match := pattern.match(line))]
    if len(found) != 1:
        raise MeasurementError(f"{path}: {len(found)} lines give {name}, exactly one needed")
    try:
        value = float(found[0])
    except ValueError:
        raise MeasurementError(f"{path}: {name} = {found[0]!r} is not a number") from None
    if not math.isfinite(value):
        raise MeasurementError(f"{path}: {name} is not finite")
    return value


def write_density(path, frequency, total, simulated=None):
    """A wrdata-style table of the density: frequency, total and, with a correction, ngspice's part."""
    columns = {"frequency": frequency, "density": total}
    if simulated is not None:
        columns["density_ngspice"] = simulated
    rows = [" " + " ".join(columns)]
    rows += [" " + " ".join(f"{value:.15e}" for value in row) for row in zip(*columns.values())]
    path.write_text("\n".join(rows) + "\n")


def main(argv=None):
    options = parser(PROGRAM, "Input-referred noise integrated over a band.")
    options.add_argument("--file", default="noise.txt", help="wrdata file in the run folder")
    options.add_argument("--frequency", default="frequency")
    options.add_argument("--density", default="inoise_spectrum", help="V/sqrt(Hz) column")
    options.add_argument("--f-low", type=float, default=10.0)
    options.add_argument("--f-high", type=float, default=5e3)
    conductance = options.add_mutually_exclusive_group()
    conductance.add_argument("--conductance", type=float,
                             help="extra noise conductance at each summing node, S")
    conductance.add_argument("--conductance-from", metavar="FILE:NAME",
                             help="read that conductance from a 'NAME = number' line in FILE")
    conductance.add_argument("--conductance-column", metavar="COLUMN",
                             help="real part of the admittance at each frequency, S, a column of --file")
    capacitance = options.add_mutually_exclusive_group()
    capacitance.add_argument("--capacitance", type=float, help="Cin that refers it to the input, F")
    capacitance.add_argument("--capacitance-column", metavar="COLUMN",
                             help="Cin at each frequency, F, a column of --file")
    options.add_argument("--sources", type=int, help="how many such nodes add their noise")
    options.add_argument("--temperature", type=float, default=None,
                         help="deg C (default: $SIGNOFF_TEMP)")
    options.add_argument("--density-file", metavar="FILE",
                         help="also write the input-referred density, V/sqrt(Hz), to FILE "
                              "in the run folder")
    arguments = options.parse_args(argv)

    correcting = (arguments.conductance is not None or arguments.conductance_from
                  or arguments.conductance_column)
    has_capacitance = arguments.capacitance is not None or arguments.capacitance_column
    if correcting and (not has_capacitance or arguments.sources is None):
        options.error("a conductance needs --capacitance (or --capacitance-column) and --sources")
    if not correcting and (has_capacitance or arguments.sources is not None):
        options.error("--capacitance and --sources go with a conductance")

    def body():
        table = read_wrdata(data_path(arguments, arguments.file))
        frequency = table.real(arguments.frequency)
        density = table.real(arguments.density)
        simulated = integrated_uvrms(frequency, density, arguments.f_low, arguments.f_high)
        if not correcting:
            if arguments.density_file:
                write_density(data_path(arguments, arguments.density_file), frequency, density)
            return {"vn_uvrms": simulated}

        if arguments.conductance_column:
            siemens = table.real(arguments.conductance_column)
        elif arguments.conductance_from:
            name_of_file, _, name = arguments.conductance_from.rpartition(":")
            if not name_of_file or not name:
                raise MeasurementError("--conductance-from takes FILE:NAME")
            siemens = figure_from_file(data_path(arguments, name_of_file), name)
        else:
            siemens = arguments.conductance
        temperature = arguments.temperature
        if temperature is None:
            text = os.environ.get("SIGNOFF_TEMP")
            if text is None:
                raise MeasurementError("no temperature: SIGNOFF_TEMP is not set and --temperature was not given")
            try:
                temperature = float(text)
            except ValueError:
                raise MeasurementError(f"SIGNOFF_TEMP = {text!r} is not a number") from None
        if arguments.sources < 1:
            raise MeasurementError("--sources must be at least 1")

        if arguments.capacitance_column:
            farads = table.real(arguments.capacitance_column)
        else:
            farads = arguments.capacitance
        current = arguments.sources * thermal_current_psd(siemens, temperature)
        extra = referred_current_psd(frequency, current, farads)
        added = math.sqrt(band_power(frequency, extra, arguments.f_low, arguments.f_high)) * 1e6
        total = integrated_uvrms(frequency, density, arguments.f_low, arguments.f_high, extra)
        if arguments.density_file:
            write_density(data_path(arguments, arguments.density_file), frequency,
                          np.sqrt(density ** 2 + extra), density)
        return {"vn_uvrms": total, "vn_simulated_uvrms": simulated, "vn_added_uvrms": added}

    return run(PROGRAM, body)


if __name__ == "__main__":
    sys.exit(main())
