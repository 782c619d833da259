"""Fits of the Verilog-A model's parameters to the block benches' sweeps."""

import math

import numpy as np

from . import MeasurementError

GOLDEN = (math.sqrt(5) - 1) / 2


def _checked(*arrays, least=5):
    out = [np.asarray(array, dtype=float) for array in arrays]
    if len({len(array) for array in out}) != 1:
        raise MeasurementError("sweep columns differ in length")
    if len(out[0]) < least:
        raise MeasurementError(f"a sweep of {len(out[0])} points is too short, {least} needed")
    if not all(np.all(np.isfinite(array)) for array in out):
        raise MeasurementError("a sweep holds a value that is not finite")
    return out


def golden_minimum(cost, low, high, steps=60):
    """Minimum of a one-dimensional cost on [low, high] by golden-section search."""
    a, b = low, high
    c, d = b - GOLDEN * (b - a), a + GOLDEN * (b - a)
    fc, fd = cost(c), cost(d)
    for _ in range(steps):
        if fc < fd:
            b, d, fd = d, c, fc
            c = b - GOLDEN * (b - a)
            fc = cost(c)
        else:
            a, c, fc = c, d, fd
            d = a + GOLDEN * (b - a)
            fd = cost(d)
    return (a + b) / 2


def _linear(columns, target, weights):
    matrix = np.column_stack(columns) * weights[:, None]
    solution, *_ = np.linalg.lstsq(matrix, target * weights, rcond=None)
    residual = matrix @ solution - target * weights
    return solution, float(residual @ residual)


def _relative_weights(values, floor=1e-3):
    """1/|value|, with a floor at a share of the largest, so points near zero do not dominate."""
    scale = np.abs(values)
    floor = floor * np.max(scale)
    if floor == 0:
        raise MeasurementError("the sweep's response is zero everywhere")
    return 1 / np.maximum(scale, floor)


# soft-clipping transconductor

def soft_clip(voltage, gm, imax, sharpness):
    """imax sign(u) tanh(|u|^s)^(1/s), with u = gm v / imax: a tanh at s = 1, sharper above."""
    u = gm * np.asarray(voltage, dtype=float) / imax
    return imax * np.sign(u) * np.tanh(np.abs(u) ** sharpness) ** (1 / sharpness)


def fit_transconductor(voltage, current):
    """gm, imax and sharpness of soft_clip from a DC sweep of the output current against vid.

    gm is the linear term of an odd cubic through the inner points, so a tanh's own cubic term
    does not bias it.
    """
    voltage, current = _checked(voltage, current)
    peak = np.max(np.abs(current))
    inner = np.abs(current) < 0.3 * peak
    if np.count_nonzero(inner) < 4 or np.ptp(voltage[inner]) == 0:
        raise MeasurementError("too few sweep points in the transconductor's linear region")
    (gm, _), _ = _linear([voltage[inner], voltage[inner] ** 3], current[inner], np.ones(np.count_nonzero(inner)))
    if gm <= 0:
        raise MeasurementError(f"the transconductance is {gm:.3g} S, not positive")
    weights = _relative_weights(current)

    def cost_for(sharpness):
        def cost(log_imax):
            error = (soft_clip(voltage, gm, math.exp(log_imax), sharpness) - current) * weights
            return float(error @ error)
        log_imax = golden_minimum(cost, math.log(0.5 * peak), math.log(3 * peak))
        return cost(log_imax), math.exp(log_imax)

    sharpness = golden_minimum(lambda s: cost_for(s)[0], 1.0, 12.0)
    return {"gm": float(gm), "imax": cost_for(sharpness)[1], "sharpness": sharpness}


# saturating odd I-V of a leak chain or a pseudo-resistor

def odd_part(voltage, current):
    """Positive voltages of a sweep that spans both signs, with the odd part (i(v) - i(-v)) / 2."""
    voltage, current = _checked(voltage, current)
    order = np.argsort(voltage)
    voltage, current = voltage[order], current[order]
    positive = voltage > 0
    if voltage[0] > -0.9 * voltage[-1] or np.count_nonzero(positive) < 3:
        raise MeasurementError("the sweep does not span both signs alike")
    mirrored = np.interp(-voltage[positive], voltage, current)
    return voltage[positive], (current[positive] - mirrored) / 2


def fit_tanh(voltage, current):
    """i0 and v0 of i = i0 tanh(v / v0), fitted with relative weights to the odd part of the sweep.

    The even part (well leakage, body effect) adds to the common mode in a differential circuit,
    so it is left out.
    """
    # The floor keeps the points nearest zero, where a slow sine's record is noisiest, from deciding v0.
    voltage, current = odd_part(voltage, current)
    weights = _relative_weights(current, floor=0.1)
    span = np.max(voltage)

    def solve(log_v0):
        return _linear([np.tanh(voltage / math.exp(log_v0))], current, weights)

    low, high = math.log(span / 200), math.log(span * 20)
    log_v0 = golden_minimum(lambda x: solve(x)[1], low, high)
    if not low + 0.01 < log_v0 < high - 0.01:
        raise MeasurementError(f"the tanh fit ends at the edge of its range, v0 = {math.exp(log_v0):.3g} V")
    (i0,), _ = solve(log_v0)
    if i0 <= 0:
        raise MeasurementError(f"the fitted saturation current is {i0:.3g} A, not positive")
    return {"i0": float(i0), "v0": math.exp(log_v0)}


def fit_sinh(voltage, current):
    """i0 and v0 of i = i0 sinh(v / v0), fitted with relative weights to the odd part of the sweep.

    The averager's single back-to-back pair conducts like a junction that opens with the voltage
    across it, so its current grows faster than linearly instead of saturating.
    """
    voltage, current = odd_part(voltage, current)
    weights = _relative_weights(current, floor=0.1)
    span = np.max(voltage)

    def solve(log_v0):
        return _linear([np.sinh(voltage / math.exp(log_v0))], current, weights)

    # At the top of the range the sinh is linear within 0.01% over the sweep, which is how the leak
    # looks at ff_hot, so only the bottom edge is an error.
    low, high = math.log(span / 50), math.log(span * 40)
    log_v0 = golden_minimum(lambda x: solve(x)[1], low, high)
    if log_v0 < low + 0.01:
        raise MeasurementError(f"the sinh fit ends at the bottom of its range, v0 = {math.exp(log_v0):.3g} V")
    (i0,), _ = solve(log_v0)
    if i0 <= 0:
        raise MeasurementError(f"the fitted leak current is {i0:.3g} A, not positive")
    return {"i0": float(i0), "v0": math.exp(log_v0)}


def resistive_iv(time, voltage, current, start, points=41):
    """I-V on a symmetric voltage grid from a slow sine, with the capacitive current averaged out.

    Where the voltage rises, the capacitive current adds to the resistive one, and where it falls it
    subtracts, so the mean of the two halves at each voltage is the resistive current alone.
    """
    time, voltage, current = _checked(time, voltage, current, least=20)
    keep = time >= start
    time, voltage, current = time[keep], voltage[keep], current[keep]
    slope = np.gradient(voltage, time)
    branches = []
    for half in (slope > 0, slope < 0):
        if np.count_nonzero(half) < 10:
            raise MeasurementError("the record does not hold a rising and a falling half of the sine")
        order = np.argsort(voltage[half])
        branches.append((voltage[half][order], current[half][order]))
    reach = 0.95 * min(min(-v[0], v[-1]) for v, _ in branches)
    if reach <= 0:
        raise MeasurementError("the sine does not swing both ways")
    grid = np.linspace(-reach, reach, points)
    return grid, np.mean([np.interp(grid, v, i) for v, i in branches], axis=0)


# output conductance of the OTA

def converged_region(vdiff, vd, vid, tolerance=1e-3, wiggle=2e-6):
    """Mask of the sweep points about vd = 0 that form a smooth, symmetric run, and its reach in vd.

    The loop of the OTA deck makes vd + vid = vdiff at every true operating point. A point that
    failed and fell back to a transient one breaks that, or stops vd and vid from rising. The run is
    cut at the first such point on either side, and to the shorter of the two sides.
    vid may step back by up to the wiggle: with the symmetric core the points at vd = +-20 mV sit
    about 1.1 uV off the trend, against the OTA's 2.2 uV per 100 mV, and are true operating points.
    """
    vdiff, vd, vid = _checked(vdiff, vd, vid)
    order = np.argsort(vdiff)
    vdiff, vd, vid = vdiff[order], vd[order], vid[order]
    centre = int(np.argmin(np.abs(vdiff)))
    good = np.abs(vd + vid - vdiff) < tolerance
    if not good[centre]:
        raise MeasurementError("the sweep's centre point is not an operating point of the loop")

    def last(step):
        index = centre
        while 0 <= index + step < len(vd) and good[index + step] and \
                (vd[index + step] - vd[index]) * step > 0 and (vid[index + step] - vid[index]) * step > -wiggle:
            index += step
        return index

    low, high = last(-1), last(1)
    reach = min(abs(vd[low]), abs(vd[high]))
    inside = np.zeros(len(vd), dtype=bool)
    inside[low:high + 1] = np.abs(vd[low:high + 1]) <= reach + 1e-12
    mask = np.zeros(len(vd), dtype=bool)
    mask[order] = inside
    return mask, reach


def fit_output_conductance(vd, current, inner=0.6, rounds=4):
    """g1, g3, clip_i and clip_v of g1 vd + g3 vd^3 + clip_i sinh(vd / (2 clip_v)).

    current is the differential current that the output stage takes at outp - outn = vd. The
    polynomial is fitted where |vd| <= inner, which is the normal swing, and the sinh, one
    exponential for each output at the swing limit, to what is left beyond it. Each is fitted
    again with the other taken out.
    """
    vd, current = _checked(vd, current, least=8)
    vd, current = odd_part(vd, current)
    near = vd <= inner
    far = ~near
    if np.count_nonzero(near) < 4 or np.count_nonzero(far) < 4:
        raise MeasurementError(f"the sweep needs four points either side of {inner:g} V")
    weights = _relative_weights(current)
    clip = np.zeros_like(vd)
    for _ in range(rounds):
        (g1, g3), _ = _linear([vd[near], vd[near] ** 3], current[near] - clip[near], weights[near])
        rest = current - g1 * vd - g3 * vd ** 3

        def solve(log_clip_v):
            shape = np.sinh(np.clip(vd[far] / (2 * math.exp(log_clip_v)), -700, 700))
            return _linear([shape], rest[far], weights[far])

        log_clip_v = golden_minimum(lambda x: solve(x)[1], math.log(vd[-1] / 400), math.log(vd[-1]))
        (clip_i,), _ = solve(log_clip_v)
        clip_i = max(float(clip_i), 0.0)
        clip = clip_i * np.sinh(np.clip(vd / (2 * math.exp(log_clip_v)), -700, 700))
    if g1 <= 0:
        raise MeasurementError(f"the output conductance is {g1:.3g} S, not positive")
    return {"g1": float(g1), "g3": float(g3), "clip_i": clip_i, "clip_v": math.exp(log_clip_v)}


def tone_cubic(time, voltage, current, frequency, start, known=None):
    """Cubic coefficient whose in-phase third harmonic matches that of current under the voltage tone.

    known(voltage) is the current of the parts fitted elsewhere, whose third harmonic is taken out
    first. The quadrature part, from nonlinear capacitance, is left out and returned as a share.
    """
    time, voltage, current = _checked(time, voltage, current, least=20)
    periods = int(math.floor((time[-1] - start) * frequency + 1e-9))
    if periods < 1:
        raise MeasurementError("the record holds no whole period after its start")
    points = 256 * periods
    grid = start + periods / frequency * np.arange(points) / points
    v = np.interp(grid, time, voltage)
    i = np.interp(grid, time, current)
    if known is not None:
        i = i - known(v)

    def third(values):
        return np.fft.rfft(values)[3 * periods]

    reference = third(v ** 3)
    if abs(reference) == 0:
        raise MeasurementError("the voltage tone is zero")
    ratio = third(i) / reference
    return float(ratio.real), float(abs(ratio.imag) / abs(ratio))


# noise and poles

def fit_noise(frequency, density, low=1.0, high=10e3):
    """White (V^2/Hz) and flicker coefficient (V^2) of S(f) = white + flicker / f from a density in V/sqrt(Hz)."""
    frequency, density = _checked(frequency, density, least=4)
    band = (frequency >= low) & (frequency <= high)
    if np.count_nonzero(band) < 4:
        raise MeasurementError(f"fewer than four noise points lie from {low:g} to {high:g} Hz")
    power = density[band] ** 2
    (white, flicker), _ = _linear([np.ones_like(power), 1 / frequency[band]], power, 1 / power)
    if white <= 0 or flicker < 0:
        raise MeasurementError(f"the noise fit gives white {white:.3g} and flicker {flicker:.3g}")
    return {"white": float(white), "flicker": float(flicker)}


def unity_gain(frequency, gain):
    """Frequency and phase (degrees, unwrapped from the low end) where |gain| falls through 1."""
    frequency, magnitude = _checked(frequency, np.abs(gain), least=3)
    phase = np.degrees(np.unwrap(np.angle(np.asarray(gain))))
    below = np.nonzero((magnitude[:-1] >= 1) & (magnitude[1:] < 1))[0]
    if len(below) == 0:
        raise MeasurementError("the gain never falls through unity")
    k = below[0]
    x = (math.log(magnitude[k])) / (math.log(magnitude[k]) - math.log(magnitude[k + 1]))
    f = math.exp(math.log(frequency[k]) + x * (math.log(frequency[k + 1]) - math.log(frequency[k])))
    return f, float(phase[k] + x * (phase[k + 1] - phase[k]))


def second_pole(frequency, gain):
    """The second pole (Hz) that gives the open-loop phase at the unity-gain frequency."""
    ugf, phase = unity_gain(frequency, gain)
    excess = -phase - 90
    if not 0 < excess < 90:
        raise MeasurementError(f"the phase at unity gain is {phase:.1f} deg, not between -90 and -180")
    return ugf / math.tan(math.radians(excess))


def phase_crossing(frequency, response, degrees=-45.0):
    """Frequency where the phase of a response that starts near 0 deg first falls through degrees."""
    frequency, _ = _checked(frequency, np.abs(response), least=3)
    phase = np.degrees(np.unwrap(np.angle(np.asarray(response))))
    phase = phase - phase[0]
    below = np.nonzero((phase[:-1] > degrees) & (phase[1:] <= degrees))[0]
    if len(below) == 0:
        raise MeasurementError(f"the phase never falls through {degrees:g} deg")
    k = below[0]
    x = (phase[k] - degrees) / (phase[k] - phase[k + 1])
    return float(math.exp(math.log(frequency[k]) + x * (math.log(frequency[k + 1]) - math.log(frequency[k]))))


# amplitude search

def crossing_amplitude(measure, low, high, target, steps=12):
    """Amplitude in [low, high] at which measure(amplitude), rising, reaches target, by bisection on a log scale."""
    below, above = measure(low), measure(high)
    if not below < target <= above:
        raise MeasurementError(
            f"the figure goes from {below:.4g} to {above:.4g} over the range, which does not bracket {target:g}")
    for _ in range(steps):
        middle = math.sqrt(low * high)
        if measure(middle) < target:
            low = middle
        else:
            high = middle
    return math.sqrt(low * high)
