import math

import numpy as np
import pytest

from bioamp import MeasurementError, fit


def test_transconductor_recovers_gm_imax_and_sharpness():
    vid = np.linspace(-0.06, 0.06, 241)
    current = fit.soft_clip(vid, 40e-6, 0.5e-6, 5.0)
    found = fit.fit_transconductor(vid, current)
    assert found["gm"] == pytest.approx(40e-6, rel=1e-3)
    assert found["imax"] == pytest.approx(0.5e-6, rel=1e-2)
    assert found["sharpness"] == pytest.approx(5.0, rel=5e-2)


def test_transconductor_of_a_tanh_has_its_third_order_term():
    # tanh(x) = x - x^3/3, and the fitted curve must keep that cubic term
    vid = np.linspace(-0.1, 0.1, 401)
    gm, imax = 40e-6, 1e-6
    found = fit.fit_transconductor(vid, imax * np.tanh(gm * vid / imax))
    assert found["gm"] == pytest.approx(gm, rel=2e-3)
    small = 2e-3
    cubic = (fit.soft_clip(small, found["gm"], found["imax"], found["sharpness"]) - found["gm"] * small) / small ** 3
    assert cubic == pytest.approx(-gm ** 3 / (3 * imax ** 2), rel=0.05)


def test_transconductor_with_the_wrong_sign_fails():
    vid = np.linspace(-0.06, 0.06, 121)
    with pytest.raises(MeasurementError):
        fit.fit_transconductor(vid, -fit.soft_clip(vid, 40e-6, 0.5e-6, 5.0))


def test_tanh_ignores_the_even_part():
    voltage = np.linspace(-0.6, 0.6, 121)
    current = 2.4e-13 * np.tanh(voltage / 0.11) + 3e-15 * voltage ** 2 - 1e-16
    found = fit.fit_tanh(voltage, current)
    assert found["i0"] == pytest.approx(2.4e-13, rel=1e-3)
    assert found["v0"] == pytest.approx(0.11, rel=1e-3)


@pytest.mark.parametrize("voltage", [np.linspace(0, 0.6, 61), np.linspace(-0.1, 0.6, 71)])
def test_tanh_needs_both_signs(voltage):
    with pytest.raises(MeasurementError):
        fit.fit_tanh(voltage, np.tanh(voltage))


def test_tanh_of_a_straight_line_fails_at_the_edge():
    voltage = np.linspace(-0.6, 0.6, 121)
    with pytest.raises(MeasurementError, match="edge"):
        fit.fit_tanh(voltage, 1e-15 * voltage)


def test_resistive_iv_removes_the_capacitive_current():
    time = np.linspace(0, 3000, 6001)
    voltage = 0.6 * np.sin(2 * math.pi * 1e-3 * time)
    resistive = 1e-15 * np.tanh(voltage / 0.1)
    current = resistive + 1e-13 * np.gradient(voltage, time)
    grid, found = fit.resistive_iv(time, voltage, current, start=1000)
    assert grid[0] == pytest.approx(-grid[-1])
    assert np.max(np.abs(found - 1e-15 * np.tanh(grid / 0.1))) < 1e-18


def test_resistive_iv_needs_both_halves():
    time = np.linspace(0, 100, 201)
    with pytest.raises(MeasurementError):
        fit.resistive_iv(time, time * 1e-3, time * 1e-15, start=0)


def test_output_conductance_recovers_the_polynomial_and_the_swing_limit():
    vd = np.linspace(-1.2, 1.2, 241)
    truth = {"g1": 1e-9, "g3": 1e-10, "clip_i": 1e-15, "clip_v": 0.03}
    current = truth["g1"] * vd + truth["g3"] * vd ** 3 + truth["clip_i"] * np.sinh(vd / (2 * truth["clip_v"]))
    found = fit.fit_output_conductance(vd, current)
    for name, value in truth.items():
        assert found[name] == pytest.approx(value, rel=2e-2), name


def test_output_conductance_of_the_wrong_sign_fails():
    vd = np.linspace(-1.2, 1.2, 241)
    with pytest.raises(MeasurementError):
        fit.fit_output_conductance(vd, -1e-9 * vd)


def test_noise_recovers_white_and_flicker():
    frequency = np.logspace(0, 5, 51)
    density = np.sqrt(9e-16 + 5e-13 / frequency)
    found = fit.fit_noise(frequency, density)
    assert found["white"] == pytest.approx(9e-16, rel=1e-6)
    assert found["flicker"] == pytest.approx(5e-13, rel=1e-6)


def test_noise_with_a_garbled_point_fails():
    frequency = np.logspace(0, 5, 51)
    density = np.sqrt(9e-16 + 5e-13 / frequency)
    density[10] = np.nan
    with pytest.raises(MeasurementError):
        fit.fit_noise(frequency, density)


def test_second_pole_of_a_two_pole_gain():
    frequency = np.logspace(-2, 8, 1001)
    s = 2j * math.pi * frequency
    gain = 45000 / ((1 + s / (2 * math.pi * 25)) * (1 + s / (2 * math.pi * 1.6e6)))
    assert fit.second_pole(frequency, gain) == pytest.approx(1.6e6, rel=2e-2)


def test_second_pole_needs_a_unity_crossing():
    frequency = np.logspace(0, 3, 31)
    with pytest.raises(MeasurementError):
        fit.second_pole(frequency, 10 * np.ones_like(frequency, dtype=complex))


def test_phase_crossing_of_a_single_pole():
    frequency = np.logspace(0, 8, 801)
    response = 28e-6 / (1 + 1j * frequency / 7e5)
    assert fit.phase_crossing(frequency, response) == pytest.approx(7e5, rel=1e-2)


def test_crossing_amplitude_finds_a_known_onset():
    # THD rising 40 dB a decade from -80 dBc at 1 mV reaches -40 dBc at 10 mV
    def measure(amplitude):
        return -80 + 40 * math.log10(amplitude / 1e-3)
    assert fit.crossing_amplitude(measure, 1e-3, 0.1, -40) == pytest.approx(10e-3, rel=1e-3)


def test_crossing_amplitude_needs_a_bracket():
    with pytest.raises(MeasurementError):
        fit.crossing_amplitude(lambda amplitude: -80.0, 1e-3, 0.1, -40)


def test_unequal_columns_fail():
    with pytest.raises(MeasurementError):
        fit.fit_tanh(np.linspace(-1, 1, 11), np.linspace(-1, 1, 12))


def test_converged_region_stops_at_a_failed_point():
    vdiff = np.linspace(-1.0, 1.0, 201)
    vid = 2e-5 * vdiff
    vd = vdiff - vid
    vd[170] = 0.3  # a transient fallback that breaks vd + vid = vdiff
    mask, reach = fit.converged_region(vdiff, vd, vid)
    assert reach == pytest.approx(vd[169], rel=1e-9)
    assert np.count_nonzero(mask) == 2 * 69 + 1
    assert not mask[170] and not mask[30]


def test_fit_sinh_recovers_a_junction_like_leak():
    voltage = np.linspace(-0.57, 0.57, 41)
    current = 4.7e-17 * np.sinh(voltage / 0.107) + 2e-17 * voltage ** 2  # even part, left out
    leak = fit.fit_sinh(voltage, current)
    assert leak["i0"] == pytest.approx(4.7e-17, rel=1e-3)
    assert leak["v0"] == pytest.approx(0.107, rel=1e-3)


def test_fit_sinh_rejects_a_leak_steeper_than_its_range():
    voltage = np.linspace(-0.6, 0.6, 41)
    with pytest.raises(MeasurementError):
        fit.fit_sinh(voltage, 1e-40 * np.sinh(voltage / 0.005))


def test_fit_sinh_takes_a_linear_leak_at_the_top_of_its_range():
    voltage = np.linspace(-0.6, 0.6, 41)
    leak = fit.fit_sinh(voltage, 3e-12 * voltage)
    assert leak["i0"] / leak["v0"] == pytest.approx(3e-12, rel=1e-3)


def test_converged_region_keeps_a_small_wiggle_at_the_centre():
    vdiff = np.linspace(-1.0, 1.0, 101)
    vid = 2.2e-5 * vdiff
    vid[49], vid[51] = 0.7e-6, -0.7e-6  # the points at -20 and +20 mV, as the symmetric core gives
    vd = vdiff - vid
    mask, reach = fit.converged_region(vdiff, vd, vid)
    assert np.all(mask)
    assert reach == pytest.approx(abs(vd[0]), rel=1e-9)


def test_converged_region_stops_at_a_large_step_back():
    vdiff = np.linspace(-1.0, 1.0, 101)
    vid = 2.2e-5 * vdiff
    vid[80] = vid[79] - 1e-4
    vd = vdiff - vid
    mask, reach = fit.converged_region(vdiff, vd, vid)
    assert not mask[80] and mask[79]


def test_converged_region_needs_its_centre():
    vdiff = np.linspace(-1.0, 1.0, 201)
    vd = vdiff.copy()
    vid = np.zeros_like(vd)
    vd[100] = 0.5
    with pytest.raises(MeasurementError):
        fit.converged_region(vdiff, vd, vid)


def test_tone_cubic_recovers_the_cubic_beside_a_capacitor_and_a_known_part():
    time = np.linspace(0, 6e-3, 30001)
    voltage = 0.5 * np.sin(2 * math.pi * 1e3 * time)
    known = lambda v: 4e-11 * np.tanh(v / 0.2)  # noqa: E731
    current = 1e-9 * voltage + 2e-10 * voltage ** 3 + 3e-13 * np.gradient(voltage, time) + known(voltage)
    cubic, quadrature = fit.tone_cubic(time, voltage, current, 1e3, 2e-3, known)
    assert cubic == pytest.approx(2e-10, rel=1e-3)
    assert quadrature < 1e-3
    wrong, _ = fit.tone_cubic(time, voltage, current, 1e3, 2e-3)
    assert abs(wrong - 2e-10) > 0.1 * 2e-10


def test_tone_cubic_needs_a_whole_period():
    time = np.linspace(0, 1e-3, 101)
    with pytest.raises(MeasurementError):
        fit.tone_cubic(time, np.sin(time), np.sin(time), 1e3, 0.5e-3)
