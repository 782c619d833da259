"""Phase margin from an AC loop-gain sweep.

We use T for the loop gain in the sign that a negative-feedback loop gives a
positive value at low frequency. A probe reads the ratio of returned to
injected signal, which is near -|T| there, so T = -(returned / injected).
Middlebrook's Tv and Ti follow the same sign, and a stable loop has
PM = 180 + arg T at the frequency where |T| falls through 1.
"""

import math
import sys

import numpy as np

from . import MeasurementError
from .cli import data_path, parser, run
from .waveform import read_wrdata

PROGRAM = "bioamp.loop"

# Beyond this, T at the bottom of the sweep points the wrong way.
LOW_FREQUENCY_PHASE_LIMIT = 120.0


def middlebrook(tv, ti):
    """Loop gain from the voltage- and current-injection ratios."""
    tv = np.asarray(tv, dtype=complex)
    ti = np.asarray(ti, dtype=complex)
    denominator = tv + ti + 2
    if np.any(denominator == 0):
        raise MeasurementError("Tv + Ti + 2 is zero at some frequency")
    return (tv * ti - 1) / denominator


def unity_crossing(frequency, loop):
    """(ugf_hz, pm_deg) at the single frequency where |T| falls through 1."""
    frequency = np.asarray(frequency, dtype=float)
    loop = np.asarray(loop, dtype=complex)
    if len(frequency) != len(loop) or len(frequency) < 2:
        raise MeasurementError("need at least two frequencies with one loop gain each")
    if np.any(frequency <= 0) or np.any(np.diff(frequency) <= 0):
        raise MeasurementError("frequencies must be positive and rising")
    magnitude = np.abs(loop)
    if np.any(magnitude == 0) or not np.all(np.isfinite(loop)):
        raise MeasurementError("loop gain is zero or not finite at some frequency")

    phase = np.degrees(np.unwrap(np.angle(loop)))
    if abs(phase[0]) > LOW_FREQUENCY_PHASE_LIMIT:
        raise MeasurementError(
            f"T has a phase of {phase[0]:.1f} deg at {frequency[0]:.4g} Hz; either the sign is "
            "swapped (T must be -returned/injected) or the sweep starts too high")

    above = magnitude >= 1
    changes = np.flatnonzero(above[:-1] != above[1:])
    if len(changes) == 0:
        where = "above" if above[0] else "below"
        raise MeasurementError(
            f"|T| stays {where} 1 from {frequency[0]:.4g} Hz to {frequency[-1]:.4g} Hz")
    if len(changes) > 1:
        listed = ", ".join(f"{frequency[i]:.4g} Hz" for i in changes)
        raise MeasurementError(f"|T| crosses 1 {len(changes)} times (near {listed})")
    i = int(changes[0])
    if not above[i]:
        raise MeasurementError(f"|T| rises through 1 near {frequency[i]:.4g} Hz instead of falling")

    # Log-log interpolation
    x = np.log(frequency[i:i + 2])
    y = np.log(magnitude[i:i + 2])
    fraction = -y[0] / (y[1] - y[0])
    ugf = math.exp(x[0] + fraction * (x[1] - x[0]))
    crossing_phase = phase[i] + fraction * (phase[i + 1] - phase[i])
    if crossing_phase > 0:
        raise MeasurementError(
            f"T leads by {crossing_phase:.1f} deg at its {ugf:.4g} Hz crossing; "
            "check the sign and the real and imaginary columns")
    return ugf, 180.0 + crossing_phase


def main(argv=None):
    options = parser(PROGRAM, "Unity-gain frequency and phase margin of a loop.")
    options.add_argument("--file", default="loop.txt", help="wrdata file in the run folder")
    options.add_argument("--frequency", default="frequency")
    source = options.add_mutually_exclusive_group(required=True)
    source.add_argument("--loop", metavar="COLUMN", help="complex loop gain T")
    source.add_argument("--loop-real", metavar="COLUMN", help="real part of T, with --loop-imag")
    source.add_argument("--tv", metavar="COLUMN", help="Middlebrook's voltage-injection ratio")
    options.add_argument("--loop-imag", metavar="COLUMN", help="imaginary part of T")
    options.add_argument("--ti", metavar="COLUMN", help="Middlebrook's current-injection ratio")
    options.add_argument("--ti-file", help="file holding Ti, when it is not the one holding Tv")
    options.add_argument("--probe-ratio", action="store_true",
                         help="columns hold returned/injected as probed, so negate them first")
    arguments = options.parse_args(argv)
    if arguments.tv and not arguments.ti:
        options.error("--tv needs --ti")
    if arguments.ti and not arguments.tv:
        options.error("--ti goes with --tv")
    if bool(arguments.loop_real) != bool(arguments.loop_imag):
        options.error("--loop-real and --loop-imag go together")

    def body():
        table = read_wrdata(data_path(arguments, arguments.file))
        frequency = table.real(arguments.frequency)
        sign = -1 if arguments.probe_ratio else 1
        if arguments.loop:
            loop = sign * table.complex(arguments.loop)
        elif arguments.loop_real:
            loop = sign * (table.real(arguments.loop_real) + 1j * table.real(arguments.loop_imag))
        else:
            other = table
            if arguments.ti_file:
                other = read_wrdata(data_path(arguments, arguments.ti_file))
                if len(other) != len(table) or not np.allclose(
                        other.real(arguments.frequency), frequency, rtol=1e-9, atol=0):
                    raise MeasurementError("the Tv and Ti files have different frequencies")
            loop = middlebrook(sign * table.complex(arguments.tv), sign * other.complex(arguments.ti))
        ugf, margin = unity_crossing(frequency, loop)
        return {"pm_deg": margin, "ugf_hz": ugf}

    return run(PROGRAM, body)


if __name__ == "__main__":
    sys.exit(main())
