"""Coherent spectra of transient records over whole cycles.

The simulator's uneven time steps are resampled by four-point (cubic)
Lagrange interpolation onto 2^k points per window, at least 1024 a cycle,
and the window of whole cycles takes a plain FFT with no taper.
"""

import math

import numpy as np

from . import MeasurementError

# The largest time step allowed in the window, as a fraction of a period.
# A four-point cubic then interpolates a sine to about 1e-5, well under the
# -60 dBc row, and floor_dbc shows what is left.
STEP_FRACTION = 1 / 50

HARMONICS = 10


def cubic_resample(time, values, grid):
    """Four-point Lagrange (cubic) interpolation of a non-uniform record onto grid."""
    time = np.asarray(time, dtype=float)
    values = np.asarray(values, dtype=float)
    if len(time) < 4:
        raise MeasurementError(f"{len(time)} points, cubic interpolation needs 4")
    if grid[0] < time[0] or grid[-1] > time[-1]:
        raise MeasurementError("resampling grid reaches outside the record")

    left = np.searchsorted(time, grid, side="right") - 1
    base = np.clip(left - 1, 0, len(time) - 4)
    nodes = time[base[:, None] + np.arange(4)]
    samples = values[base[:, None] + np.arange(4)]

    result = np.zeros(len(grid))
    for j in range(4):
        weight = np.ones(len(grid))
        for k in range(4):
            if k != j:
                weight *= (grid - nodes[:, k]) / (nodes[:, j] - nodes[:, k])
        result += weight * samples[:, j]
    return result


def analysis_window(time, frequency, cycles, settle):
    """Start and stop of the last `cycles` whole periods, checked against the record."""
    if frequency <= 0 or cycles < 1 or cycles != int(cycles):
        raise MeasurementError(f"bad window: {cycles} cycles of {frequency} Hz")
    cycles = int(cycles)
    stop = float(time[-1])
    start = stop - cycles / frequency
    if start < time[0]:
        raise MeasurementError(
            f"the record spans {(stop - time[0]) * 1e3:.6g} ms, "
            f"{cycles} cycles of {frequency:g} Hz need {cycles / frequency * 1e3:.6g} ms")
    if start < settle:
        raise MeasurementError(
            f"the window starts at {start * 1e3:.6g} ms, before the settling time "
            f"{settle * 1e3:.6g} ms; lengthen the run or use fewer cycles")

    inside = np.searchsorted(time, [start, stop])
    first = max(int(inside[0]) - 1, 0)
    last = min(int(inside[1]), len(time) - 1)
    widest = float(np.max(np.diff(time[first:last + 1])))
    if widest > STEP_FRACTION / frequency:
        raise MeasurementError(
            f"time step of {widest * 1e6:.6g} us in the window, at most "
            f"{STEP_FRACTION / frequency * 1e6:.6g} us allowed; set a smaller maximum step")
    return start, stop


def default_points(cycles):
    return 2 ** math.ceil(math.log2(1024 * cycles))


def harmonic_bins(samples, cycles, count=HARMONICS):
    """Complex amplitudes of harmonics 1..count of a window holding `cycles` periods."""
    spectrum = np.fft.rfft(samples) * 2 / len(samples)
    indices = cycles * np.arange(1, count + 1)
    if indices[-1] >= len(spectrum) - 1:
        raise MeasurementError(f"{len(samples)} points are too few for harmonic {count}")
    return spectrum[indices]


def thd_dbc(samples, cycles, label):
    """THD of harmonics 2 to 10 against the fundamental, in dBc."""
    bins = harmonic_bins(samples, cycles)
    fundamental = abs(bins[0])
    alternating = samples - np.mean(samples)
    power = np.mean(alternating ** 2)
    if power <= 0 or fundamental ** 2 / 2 < 0.5 * power:
        share = 0.0 if power <= 0 else fundamental ** 2 / 2 / power
        raise MeasurementError(
            f"{label}: the tone at the fundamental holds {share:.1%} of the signal power; "
            "wrong frequency or no signal")
    harmonics = math.sqrt(float(np.sum(np.abs(bins[1:]) ** 2)))
    if harmonics == 0:
        raise MeasurementError(f"{label}: harmonics are exactly zero, THD has no value")
    return 20 * math.log10(harmonics / fundamental)


def decaying_term(grid, samples, frequency):
    """Least-squares exponential in samples, fitted beside a constant and the harmonics.

    For a given time constant the fit is linear, so the time constant is
    scanned on a log scale from a tenth of a period to a thousand windows,
    and the scan is narrowed around its best point a few times.
    """
    elapsed = np.asarray(grid, dtype=float) - grid[0]
    span = elapsed[-1]
    angle = 2 * math.pi * frequency * elapsed
    columns = [np.ones(len(elapsed))]
    for order in range(1, HARMONICS + 1):
        columns += [np.cos(order * angle), np.sin(order * angle)]
    basis, _ = np.linalg.qr(np.column_stack(columns))

    def off_harmonics(values):
        return values - basis @ (basis.T @ values)

    rest = off_harmonics(np.asarray(samples, dtype=float))

    def fit(log_tau):
        # 1 - exp(-t/tau), scaled by tau, tends to a ramp as tau grows, so a
        # slow decay stays apart from the constant column. The constant that
        # this shape adds to the term does not reach the harmonics.
        tau = math.exp(log_tau)
        shape = -np.expm1(-elapsed / tau) * tau / span
        shape_rest = off_harmonics(shape)
        weight = float(shape_rest @ rest) / float(shape_rest @ shape_rest)
        misfit = float(np.sum((rest - weight * shape_rest) ** 2))
        return misfit, weight * shape

    low, high = math.log(0.1 / frequency), math.log(1e3 * span)
    for _ in range(4):
        scan = np.linspace(low, high, 41)
        best = int(np.argmin([fit(value)[0] for value in scan]))
        low, high = scan[max(best - 1, 0)], scan[min(best + 1, len(scan) - 1)]
    return fit((low + high) / 2)[1]


def analyse(time, outp, outn, inp, inn, frequency=1e3, cycles=4, settle=0.0,
            points=None, inverting=False, decay=False):
    """gain_db, thd_dbc, cm_ripple_mv and floor_dbc over the last whole cycles.

    With decay, a decaying exponential fitted beside the harmonics is taken
    out of the differential output first, so that a high-pass transient
    still dying away in the window is not read as distortion.
    """
    time = np.asarray(time, dtype=float)
    start, stop = analysis_window(time, frequency, cycles, settle)
    cycles = int(cycles)
    points = default_points(cycles) if points is None else points
    if points < 2 * HARMONICS * cycles + 2:
        raise MeasurementError(f"{points} points per window are too few for harmonic {HARMONICS}")
    grid = start + (stop - start) * np.arange(points) / points

    def resampled(values):
        return cubic_resample(time, values, grid)

    plus, minus = resampled(outp), resampled(outn)
    output = plus - minus
    source = resampled(inp) - resampled(inn)
    if decay:
        output = output - decaying_term(grid, output, frequency)

    output_tone = harmonic_bins(output, cycles)[0]
    input_tone = harmonic_bins(source, cycles)[0]
    if abs(input_tone) == 0:
        raise MeasurementError("no input tone at the fundamental")
    gain = output_tone / input_tone

    # Sign check
    phase = math.degrees(np.angle(gain))
    expected = 180.0 if inverting else 0.0
    offset = (phase - expected + 180.0) % 360.0 - 180.0
    if abs(offset) > 90:
        sense = "inverting" if inverting else "non-inverting"
        raise MeasurementError(
            f"output tone is at {phase:.1f} deg against the input, expected {sense}; "
            "check the order of the output or input columns")

    return {
        "gain_db": 20 * math.log10(abs(gain)),
        "thd_dbc": thd_dbc(output, cycles, "differential output"),
        "cm_ripple_mv": float(np.ptp((plus + minus) / 2)) * 1e3,
        "floor_dbc": thd_dbc(source, cycles, "differential input"),
    }
