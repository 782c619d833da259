#!/usr/bin/env python3
"""Input-referred noise of the amplifier, with the summing-node thermal noise that ngspice omits.

Runs bench/noise.sp (the amplifier's .noise) and bench/noise_replica.sp (the admittance of one
summing node's pseudo-resistor and open reset switch, and Cin), joins them on their common
frequency grid, and hands the result to bioamp.noise, which adds 2 x 4kT Re(Y) / (2 pi f Cin)^2.
"""

import argparse
import re
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from bioamp import MeasurementError  # noqa: E402
from commandbench import BenchError, setup, simulate  # noqa: E402
from bioamp import noise  # noqa: E402
from bioamp.waveform import read_wrdata  # noqa: E402


def deck_text(source, header, netlist):
    """A bench deck with the corner header and the cells included after its title line."""
    lines = source.read_text().replace("$ROOT", str(ROOT)).splitlines()
    if not lines:
        raise BenchError(f"{source} is empty")
    return "\n".join([lines[0], f".include {header}", f".include {netlist}"] + lines[1:]) + "\n"


def log_interpolate(target, grid, values):
    if np.any(values <= 0) or not np.all(np.isfinite(values)):
        raise BenchError("an admittance column holds a value that is not positive")
    target = np.clip(target, grid[0], grid[-1])
    return np.exp(np.interp(np.log(target), np.log(grid), np.log(values)))


def ngspice_figure(log, name):
    found = re.findall(rf"^{name}\s*=\s*(\S+)", log, re.MULTILINE)
    if len(found) != 1:
        raise BenchError(f"{len(found)} lines give {name} in the simulation output, one needed")
    return float(found[0])


def main():
    argparse.ArgumentParser(description=__doc__).parse_args()
    try:
        folder, header, netlist = setup()
        amplifier = simulate(folder, "noise", deck_text(ROOT / "bench" / "noise.sp", header, netlist))
        simulate(folder, "replica", deck_text(ROOT / "bench" / "noise_replica.sp", header, netlist))
        spectrum = read_wrdata(folder / "noise.txt")
        admittance = read_wrdata(folder / "admittance.txt")
        frequency = spectrum.real("frequency")
        grid = admittance.real("frequency")
        # ngspice's .noise and .ac space a decade's points differently, so the admittance is
        # interpolated onto the noise grid, log-log, and must span it.
        if grid[0] > frequency[0] * (1 + 1e-9) or grid[-1] < frequency[-1] * (1 - 1e-9):
            raise BenchError("the admittance sweep does not span the noise sweep")
        columns = [frequency, spectrum.real("inoise_spectrum"),
                   log_interpolate(frequency, grid, admittance.real("g_sum")),
                   log_interpolate(frequency, grid, admittance.real("c_in"))]
        joined = folder / "joined.txt"
        rows = [" frequency inoise_spectrum g_sum c_in"]
        rows += [" " + " ".join(f"{value:.15e}" for value in row) for row in zip(*columns)]
        joined.write_text("\n".join(rows) + "\n")
        print(f"vn_ngspice_uvrms = {ngspice_figure(amplifier, 'vn_ngspice_uvrms'):.6g}")
        sys.stdout.flush()
    except (BenchError, MeasurementError, ValueError) as error:
        print(f"noise: {error}", file=sys.stderr)
        return 1
    return noise.main(["--dir", str(folder), "--file", joined.name,
                       "--conductance-column", "g_sum", "--capacitance-column", "c_in",
                       "--sources", "2", "--density-file", "density.txt"])


if __name__ == "__main__":
    sys.exit(main())
