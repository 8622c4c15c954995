"""Tests of the waveform measurements"""
import math

import numpy as np
import pytest

from agc import measure
from agc.measure import MeasureError

PERIOD = 0.5e-6


def tone(amplitude, cycles=20, offset=0.0, step=5e-9):
    time = np.arange(0, cycles * PERIOD, step)
    return time, offset + amplitude * np.sin(2 * np.pi * time / PERIOD)


def test_settled_amplitude_is_the_peak_not_peak_to_peak():
    time, value = tone(3e-6, offset=1e-6)
    assert measure.settled_amplitude(time, value, PERIOD, 5) == pytest.approx(3e-6, rel=2e-3)


def test_envelope_follows_a_step_in_amplitude():
    time, value = tone(1.0)
    value = np.where(time < 10 * PERIOD, value, 4 * value)
    centres, amplitudes = measure.envelope(time, value, PERIOD)
    assert amplitudes[:9] == pytest.approx(1.0, rel=2e-3)
    assert amplitudes[11:] == pytest.approx(4.0, rel=2e-3)
    assert centres[0] == pytest.approx(PERIOD / 2)


def test_envelope_needs_a_whole_period():
    time, value = tone(1.0, cycles=1)
    with pytest.raises(MeasureError):
        measure.envelope(time[:50], value[:50], PERIOD)


def test_garbled_waveform_fails():
    time, value = tone(1.0)
    with pytest.raises(MeasureError):
        measure.settled_amplitude(time[::-1], value, PERIOD, 5)
    with pytest.raises(MeasureError):
        measure.settled_amplitude(time, value[:-3], PERIOD, 5)


def exponential_envelope(start_db, tau, start=1e-6):
    centres = np.arange(0, 20e-6, PERIOD) + PERIOD / 2
    error_db = np.where(centres < start, 0.0, start_db * np.exp(-(centres - start) / tau))
    return centres, 5.0 * 10 ** (error_db / 20)


def test_settling_of_an_exponential_attack():
    tau = 1e-6
    centres, amplitudes = exponential_envelope(20.0, tau)
    expected = tau * math.log(20.0)
    settle = measure.settling(centres, amplitudes, 1e-6, 5.0, 1.0)
    assert expected <= settle <= expected + PERIOD


def test_settling_counts_from_the_given_start():
    centres, amplitudes = exponential_envelope(20.0, 1e-6)
    early = measure.settling(centres, amplitudes, 1e-6, 5.0, 1.0)
    late = measure.settling(centres, amplitudes, 2e-6, 5.0, 1.0)
    assert early - late == pytest.approx(1e-6)


def test_settling_that_never_ends_fails():
    centres, amplitudes = exponential_envelope(20.0, 100e-6)
    with pytest.raises(MeasureError):
        measure.settling(centres, amplitudes, 1e-6, 5.0, 1.0)


def test_overshoot_from_above_and_from_below():
    centres = np.arange(10) * PERIOD
    from_above = 5.0 * 10 ** (np.array([20, 10, 2, -0.5, -2.0, -1.0, 0, 0, 0, 0]) / 20)
    from_below = 5.0 * 10 ** (np.array([-20, -10, 0.5, 1.5, 0.7, 0, 0, 0, 0, 0]) / 20)
    monotonic = 5.0 * 10 ** (np.array([20, 10, 5, 2, 1, 0.5, 0.2, 0, 0, 0]) / 20)
    assert measure.overshoot_db(centres, from_above, 0, 5.0) == pytest.approx(2.0)
    assert measure.overshoot_db(centres, from_below, 0, 5.0) == pytest.approx(1.5)
    assert measure.overshoot_db(centres, monotonic, 0, 5.0) == 0.0


def test_best_fit_window_of_the_ideal_series():
    x = np.linspace(-1.5, 3.35, 200)
    gain_db = 20 * np.log10(1 + x + x**2 / 2 + x**3 / 6 + x**4 / 24)
    span, first, last = measure.best_fit_window(x, gain_db, 1.0)
    assert span == pytest.approx(39.9, abs=0.2)
    span_fine, _, _ = measure.best_fit_window(x, gain_db, 0.5)
    assert span_fine == pytest.approx(33.0, abs=0.5)


def test_best_fit_window_stops_at_a_kink():
    x = np.linspace(0, 10, 41)
    gain_db = 3.0 * x - np.where(x > 6, 4.0 * (x - 6), 0.0)
    span, first, last = measure.best_fit_window(x, gain_db, 1.0)
    assert first == 0
    assert 6.0 <= x[last] < 7.0
    assert span == pytest.approx(3.0 * x[last], rel=0.1)


def test_best_fit_window_rejects_a_falling_control():
    with pytest.raises(MeasureError):
        measure.best_fit_window([3, 2, 1], [0, 1, 2], 1.0)


def test_law_errors_keep_their_sign():
    x = np.linspace(0, 10, 101)
    gain_db = 2.0 * x
    gain_db[30] += 0.6
    gain_db[80] -= 0.9
    errors = measure.law_errors(x, gain_db, [3.0, 8.0, 5.0])
    assert errors[0] == pytest.approx(0.6, abs=0.1)
    assert errors[1] == pytest.approx(-0.9, abs=0.1)
    assert abs(errors[2]) < 0.1
    with pytest.raises(MeasureError):
        measure.law_errors(x, gain_db, [11.0])


def test_f3db_of_a_single_pole():
    frequency = np.logspace(5, 9, 200)
    response = 1 / (1 + 1j * frequency / 10e6)
    assert measure.f3db(frequency, 20 * np.log10(np.abs(response))) == pytest.approx(10e6, rel=0.01)


def test_f3db_missing_the_corner_fails():
    frequency = np.logspace(5, 6, 20)
    with pytest.raises(MeasureError):
        measure.f3db(frequency, np.zeros(20))


def test_thd_of_known_harmonics():
    time = np.arange(0, 10 * PERIOD, 2e-9)
    phase = 2 * np.pi * time / PERIOD
    value = np.sin(phase) + 0.01 * np.sin(2 * phase) + 0.005 * np.cos(3 * phase)
    assert measure.thd_percent(time, value, 1 / PERIOD, 4) == pytest.approx(math.hypot(1.0, 0.5), rel=0.02)
    pure = np.sin(phase)
    assert measure.thd_percent(time, pure, 1 / PERIOD, 4) < 0.01


def test_phase_margin_of_an_integrator_and_a_pole():
    frequency = np.logspace(3, 8, 2000)
    s = 2j * np.pi * frequency
    pole = 1e6
    loop = pole / (s * (1 + s / pole))
    crossing = pole * math.sqrt((math.sqrt(5) - 1) / 2)
    expected = 90 - math.degrees(math.atan(crossing / pole))
    assert measure.phase_margin(frequency, loop) == pytest.approx(expected, abs=0.2)


def test_phase_margin_sees_a_positive_feedback_sign():
    frequency = np.logspace(3, 8, 500)
    s = 2j * np.pi * frequency
    loop = 10 / (1 + s / 1e6)
    expected = 180 - math.degrees(math.atan(math.sqrt(99)))
    assert measure.phase_margin(frequency, loop) == pytest.approx(expected, abs=0.2)
    assert measure.phase_margin(frequency, -loop) == pytest.approx(expected - 180, abs=0.2)


def test_phase_margin_of_a_leading_locus_is_its_angle_from_minus_one():
    # the phase leads from 0 to 300 degrees while |T| falls from 6 to 0.1
    frequency = np.logspace(3, 9, 601)
    share = np.linspace(0, 1, len(frequency))
    magnitude = 6 * (0.1 / 6) ** share
    phase = np.radians(300 * share)
    loop = magnitude * np.exp(1j * phase)
    at_crossing = 300 * math.log(6) / math.log(60)
    assert measure.phase_margin(frequency, loop) == pytest.approx(180 + at_crossing - 360, abs=0.2)


def test_phase_margin_without_a_crossing_fails():
    frequency = np.logspace(3, 5, 50)
    with pytest.raises(MeasureError):
        measure.phase_margin(frequency, 10 * np.ones(50, dtype=complex))


def test_furthest_in_both_orders():
    assert measure.furthest([0.3, -0.8, 0.5]) == -0.8
    assert measure.furthest([0.5, -0.8, 0.3]) == -0.8
    assert measure.furthest([1.2, 0.9], reference=1.0) == 1.2
    assert measure.furthest([0.9, 1.2], reference=1.0) == 1.2
    with pytest.raises(MeasureError):
        measure.furthest([])


def test_read_table(tmp_path):
    good = tmp_path / "good.txt"
    good.write_text(" time i(vout)\n 0 1\n 1e-9 2\n 2e-9 3\n")
    table = measure.read_table(good, ["time", "i(vout)"])
    assert table["i(vout)"].tolist() == [1, 2, 3]
    with pytest.raises(MeasureError):
        measure.read_table(good, ["v(vcm)"])
    with pytest.raises(MeasureError):
        measure.read_table(tmp_path / "missing.txt")
    garbled = tmp_path / "garbled.txt"
    garbled.write_text(" time i(vout)\n 0 1\n 1e-9 nan\n 2e-9 x3\n")
    with pytest.raises(MeasureError):
        measure.read_table(garbled)
    short = tmp_path / "short.txt"
    short.write_text(" time i(vout)\n 0 1\n 1e-9\n 2e-9 3\n")
    with pytest.raises(MeasureError):
        measure.read_table(short)


def test_envelope_with_a_finer_stride():
    time, value = tone(2.0)
    centres, amplitudes = measure.envelope(time, value, PERIOD, stride=PERIOD / 4)
    assert len(centres) == 4 * 19
    assert np.diff(centres) == pytest.approx(PERIOD / 4)
    assert amplitudes == pytest.approx(2.0, rel=2e-3)


def test_step_response_needs_settled_windows():
    time, value = tone(1.0, cycles=12)
    with pytest.raises(MeasureError):
        measure.step_response(time, value, PERIOD, 2e-6, 5.9e-6, 1e-6)
    with pytest.raises(MeasureError):
        measure.step_response(time[::-1], value, PERIOD, 2e-6, 4e-6, 1e-6)


def test_step_response_of_a_clean_step():
    time, value = tone(1.0, cycles=40)
    value = np.where((time >= 5e-6) & (time < 12e-6), 10 * value, value)
    figures = measure.step_response(time, value, PERIOD, 5e-6, 12e-6, 2e-6)
    assert figures["final_high"] == pytest.approx(10.0, rel=2e-3)
    assert figures["final_low"] == pytest.approx(1.0, rel=2e-3)
    assert figures["settle"] <= PERIOD
    assert figures["overshoot_db"] == 0.0


def test_operating_point_drift_in_units_of_the_allowance():
    tolerances = {"current": (0.02, 0.0), "voltage": (0.0, 0.01)}
    # 4 % on the current is twice its allowance, 5 mV half of the voltage's
    drift, name = measure.operating_point_drift({"current": 1.04e-6, "voltage": 0.505},
                                                {"current": 1e-6, "voltage": 0.5}, tolerances)
    assert (drift, name) == (pytest.approx(2.0), "current")
    drift, name = measure.operating_point_drift({"current": 1.01e-6, "voltage": 0.48},
                                                {"current": 1e-6, "voltage": 0.5}, tolerances)
    assert (drift, name) == (pytest.approx(2.0), "voltage")


def test_operating_point_drift_needs_every_quantity():
    with pytest.raises(measure.MeasureError):
        measure.operating_point_drift({"current": 1.0}, {}, {"current": (0.02, 0.0)})
    with pytest.raises(measure.MeasureError):
        measure.operating_point_drift({"current": float("nan")}, {"current": 1.0}, {"current": (0.02, 0.0)})


def drifting_tone(rate_db_per_us, cycles=40):
    time, value = tone(1.0, cycles=cycles)
    return time, value * 10 ** (rate_db_per_us * 1e6 * (time - time[-1]) / 20)


def test_settled_final_refuses_a_level_that_still_drifts():
    # the halves of a 3 us window lie about 1.25 us apart
    for rate in (0.1, -0.1):
        time, value = drifting_tone(rate)
        centres, amplitudes = measure.envelope(time, value, PERIOD, stride=PERIOD / 4)
        inside = centres > time[-1] - 3e-6
        with pytest.raises(MeasureError, match="drifts"):
            measure.settled_final(centres, amplitudes, inside, 0.05)
    for rate in (0.02, -0.02):
        time, value = drifting_tone(rate)
        centres, amplitudes = measure.envelope(time, value, PERIOD, stride=PERIOD / 4)
        inside = centres > time[-1] - 3e-6
        middle = np.mean(centres[inside])
        assert measure.settled_final(centres, amplitudes, inside, 0.05) == pytest.approx(
            10 ** (rate * 1e6 * (middle - time[-1]) / 20), rel=2e-3)


def test_settled_final_of_a_still_level_and_of_a_short_window():
    time, value = tone(2.0, cycles=40)
    centres, amplitudes = measure.envelope(time, value, PERIOD, stride=PERIOD / 4)
    assert measure.settled_final(centres, amplitudes, centres > time[-1] - 3e-6, 0.05) == pytest.approx(
        2.0, rel=2e-3)
    with pytest.raises(MeasureError):
        measure.settled_final(centres, amplitudes, centres > time[-1] - 0.6e-6, 0.05)


def test_step_response_refuses_a_release_that_still_drifts():
    time, value = tone(1.0, cycles=60)
    value = np.where((time >= 5e-6) & (time < 15e-6), 10 * value, value)
    # the low level still falls by 0.1 dB a microsecond at the end
    value = value * np.where(time >= 15e-6, 10 ** (-0.1e6 * (time - 15e-6) / 20), 1.0)
    with pytest.raises(MeasureError, match="drifts"):
        measure.step_response(time, value, PERIOD, 5e-6, 15e-6, 3e-6)
