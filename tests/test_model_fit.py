"""Tests of the model's fit"""
import math

import numpy as np
import pytest

from agc import model_bench, model_fit
from agc.measure import MeasureError

TONE = 2e6


def grid(stop=1e-6, step=1e-9):
    return np.linspace(0, stop, int(round(stop / step)) + 1)


def taylor(x):
    return 1 + x + x**2 / 2 + x**3 / 6 + x**4 / 24


def test_tones_give_amplitude_and_phase_under_drift():
    time = grid()
    value = (3.0 * np.sin(2 * np.pi * TONE * time + 0.4) + 0.5 * np.sin(2 * np.pi * 5 * TONE * time)
             + 0.2 + 0.3e6 * time)
    fundamental, fifth = model_fit.tones(time, value, 0.5e-6, 1e-6, [TONE, 5 * TONE])
    assert abs(fundamental) == pytest.approx(3.0, rel=1e-3)
    assert np.angle(fundamental) == pytest.approx(0.4, abs=1e-3)
    assert abs(fifth) == pytest.approx(0.5, rel=1e-3)


def test_tones_refuse_a_window_outside_the_run():
    time = grid()
    with pytest.raises(MeasureError):
        model_fit.tones(time, np.sin(time), 0.8e-6, 1.5e-6, [TONE])
    with pytest.raises(MeasureError):
        model_fit.tones(time[::-1], np.sin(time), 0.2e-6, 0.5e-6, [TONE])
    with pytest.raises(MeasureError):
        model_fit.tones(time, np.full_like(time, np.nan), 0.2e-6, 0.5e-6, [TONE])


def test_pole_from_the_roll_off_of_one_pole():
    pole = 13e6

    def magnitude(frequency):
        return 1 / math.sqrt(1 + (frequency / pole) ** 2)

    tau = model_fit.pole_time_constant(magnitude(10e6) / magnitude(2e6), 2e6, 10e6)
    assert tau == pytest.approx(1 / (2 * math.pi * pole), rel=1e-6)
    assert model_fit.pole_time_constant(1.02, 2e6, 10e6) == 0.0
    with pytest.raises(MeasureError):
        model_fit.pole_time_constant(0.1, 2e6, 10e6)


def test_law_fit_returns_the_taylor_coefficients():
    x = np.linspace(-0.4, 2.8, 9)
    coefficients = model_fit.fit_law(x, 0.5 * taylor(x))
    assert coefficients == pytest.approx([0.5, 0.5, 0.25, 0.5 / 6, 0.5 / 24], rel=1e-6)


def test_law_fit_keeps_a_falling_law_falling():
    x = np.linspace(-0.4, 2.8, 9)
    coefficients = model_fit.fit_law(x, 0.5 * taylor(-x) + 1)
    assert coefficients[1] == pytest.approx(-0.5, rel=1e-6)


def test_law_fit_needs_enough_positive_points():
    with pytest.raises(MeasureError):
        model_fit.fit_law([0, 1, 2, 3], [1, 2, 3, 4])
    with pytest.raises(MeasureError):
        model_fit.fit_law([0, 1, 2, 3, 4], [1, 2, -3, 4, 5])


def test_law_error_is_the_worst_point_in_either_order():
    reference = np.array([1.0, 1.0, 1.0])
    model = np.array([1.1, 0.8, 1.0])
    worst = 20 * math.log10(1 / 0.8)
    assert model_fit.law_error_db(reference, model) == pytest.approx(worst, rel=1e-9)
    assert model_fit.law_error_db(reference[::-1], model[::-1]) == pytest.approx(worst, rel=1e-9)
    assert model_fit.law_error_db(model, reference) == pytest.approx(worst, rel=1e-9)
    assert model_fit.law_error_db([2.0], [1.0]) == pytest.approx(6.0206, abs=1e-4)


def test_law_error_refuses_mismatched_or_missing_gains():
    with pytest.raises(MeasureError):
        model_fit.law_error_db([1.0, 2.0], [1.0])
    with pytest.raises(MeasureError):
        model_fit.law_error_db([1.0, 0.0], [1.0, 1.0])
    with pytest.raises(MeasureError):
        model_fit.law_error_db([], [])


def test_pole_fit_follows_the_gain():
    gain = np.array([0.5, 1.0, 2.0, 5.0])
    assert model_fit.fit_pole(gain, 6e-9 + 1.4e-9 * gain) == pytest.approx((6e-9, 1.4e-9), rel=1e-6)


def polynomial_harmonics(c2, c3, amplitude, phase=0.7):
    time = grid(2e-6)
    u = amplitude * np.sin(2 * np.pi * TONE * time + phase)
    y = 3.0 * (u + c2 * u**2 + c3 * u**3)
    harmonics = model_fit.tones(time, y, 1e-6, 1.5e-6, [TONE, 2 * TONE, 3 * TONE])
    return [value / 3.0 for value in harmonics]


def test_harmonic_terms_of_a_known_polynomial():
    fundamental, second, third = polynomial_harmonics(-0.004, -0.0005, 5.0)
    c2, c3 = model_fit.harmonic_terms(fundamental, second, third, 5.0)
    assert c2 == pytest.approx(-0.004, rel=0.02)
    assert c3 == pytest.approx(-0.0005, rel=0.02)
    fundamental, second, third = polynomial_harmonics(0.004, 0.0005, 5.0)
    c2, c3 = model_fit.harmonic_terms(fundamental, second, third, 5.0)
    assert c2 == pytest.approx(0.004, rel=0.02)
    assert c3 == pytest.approx(0.0005, rel=0.02)


def test_nonlinearity_fit_recovers_quadratics_in_x():
    controls = [0.0, 1.2, 2.4]
    amplitudes, fundamentals, seconds, thirds = [], [], [], []
    for x in controls:
        c2 = -0.003 - 0.002 * x
        c3 = -math.exp(-8 + 0.5 * x) / 3
        middle = 10.0 / math.exp(x)
        rows = [polynomial_harmonics(c2, c3, middle * scale) for scale in (0.5, 1, 2, 3)]
        amplitudes.append([middle * scale for scale in (0.5, 1, 2, 3)])
        fundamentals.append([row[0] for row in rows])
        seconds.append([row[1] for row in rows])
        thirds.append([row[2] for row in rows])
    c2, log_k = model_fit.fit_nonlinearity(controls, amplitudes, fundamentals, seconds, thirds)
    assert c2 == pytest.approx([-0.003, -0.002, 0.0], abs=2e-4)
    assert log_k == pytest.approx([-8, 0.5, 0.0], abs=0.05)


def test_nonlinearity_fit_refuses_short_or_garbled_sweeps():
    with pytest.raises(MeasureError):
        model_fit.fit_nonlinearity([0, 1], [[1, 2, 3]] * 2, [[1, 1, 1]] * 2, [[0, 0, 0]] * 2, [[0, 0, 0]] * 2)
    with pytest.raises(MeasureError):
        model_fit.fit_nonlinearity([0, 1, 2], [[3, 2, 1]] * 3, [[1, 1, 1]] * 3, [[0, 0, 0]] * 3,
                                   [[0, 0, 0]] * 3)


def test_detector_gain_of_the_rectified_mean():
    peak = 5e-6
    assert model_fit.detector_gain(2 / math.pi * peak, peak) == pytest.approx(1.0, rel=1e-12)
    assert model_fit.detector_gain(peak / math.pi, peak) == pytest.approx(0.5, rel=1e-12)
    with pytest.raises(MeasureError):
        model_fit.detector_gain(-1e-6, peak)


def test_error_limit_from_a_clipped_sweep():
    level = np.arange(0, 12.01, 0.25)
    error = 0.125 * np.minimum(level - 0.98, 2.2)
    assert model_fit.error_limit(level, error, 0.98) == pytest.approx(2.2, rel=1e-9)
    assert model_fit.error_limit(level, -error, 0.98) == pytest.approx(2.2, rel=1e-9)
    assert model_fit.error_limit(level, 2 * error, 0.98) == pytest.approx(2.2, rel=1e-9)


def test_error_limit_refuses_a_garbled_sweep():
    level = np.arange(0, 12.01, 0.25)
    with pytest.raises(MeasureError):
        model_fit.error_limit(level[::-1], 0.125 * level, 1.0)
    with pytest.raises(MeasureError):
        model_fit.error_limit(level[:8], 0.125 * level[:8], 1.0)
    with pytest.raises(MeasureError):
        model_fit.error_limit(level, np.zeros_like(level), 1.0)


def test_model_card_refuses_a_missing_value():
    card = model_fit.model_card("agcmodel", {"law0": 0.5, "kdet": 1.02})
    assert card.splitlines() == [".model agcmodel agc", "+ law0=0.5", "+ kdet=1.02"]
    with pytest.raises(MeasureError):
        model_fit.model_card("agcmodel", {"law0": float("nan")})


def test_crossing_in_each_direction():
    time = np.linspace(0, 4, 401)
    value = np.abs(time - 2)
    assert model_bench.crossing(time, value, 1.0, 0.0, falling=True) == pytest.approx(1.0)
    assert model_bench.crossing(time, value, 1.0, 0.0, falling=False) == pytest.approx(3.0)
    with pytest.raises(MeasureError):
        model_bench.crossing(time, value, 5.0, 0.0, falling=False)


def test_missing_block_run_fails(tmp_path):
    with pytest.raises(MeasureError):
        model_bench.detector_fit(tmp_path)
    (tmp_path / "core.txt").write_text("time iout\n0 1\n1 2\n2 3\n")
    with pytest.raises(MeasureError):
        model_bench.core_fit(tmp_path)


def lagged_ramp(lag, down, up, switch=1.5e-6, stop=3.5e-6, step=1e-9):
    time = np.arange(0, stop, step)
    value = np.empty_like(time)
    state, filtered = 1.6, -1.0
    for index, now in enumerate(time):
        target = -1.0 if now < switch else 1.0
        filtered += (target - filtered) * step / lag
        state += step * (up if filtered > 0 else down) * filtered
        value[index] = state
    return time, value


def test_reversal_gives_the_slopes_and_the_lag():
    time, value = lagged_ramp(0.2e-6, 0.3e6, 0.33e6)
    down, up, lag = model_fit.reversal(time, value, 1.5e-6, (1.0e-6, 1.5e-6), (2.7e-6, 3.5e-6))
    assert down == pytest.approx(0.3e6, rel=0.01)
    assert up == pytest.approx(0.33e6, rel=0.01)
    assert lag == pytest.approx(0.2e-6, rel=0.02)


def test_reversal_refuses_a_ramp_that_does_not_turn():
    time = np.linspace(0, 3e-6, 3001)
    with pytest.raises(MeasureError):
        model_fit.reversal(time, 1 + 0.3e6 * time, 1.5e-6, (1.0e-6, 1.5e-6), (2.3e-6, 3.0e-6))
    with pytest.raises(MeasureError):
        model_fit.reversal(time, 1 - 0.3e6 * time, 1.5e-6, (1.0e-6, 1.5e-6), (3.3e-6, 4.0e-6))


def test_ramp_delay_of_a_plain_lag_is_the_lag():
    assert model_fit.ramp_delay(0.2e-6, 0.0, -1.0, 1e3, 8) == pytest.approx(0.2e-6, rel=0.02)
    assert model_fit.ramp_delay(0.2e-6, 1.0, -1.0, 1e3, 8) == pytest.approx(0.4e-6, rel=0.02)
    assert model_fit.ramp_delay(0.0, 1.0, -9.0, 2.2, 8) == 0.0
    assert model_fit.ramp_delay(0.2e-6, 1.0, -9.0, 2.2, 8) < 0.2e-6


def detector_table(path, tone_mean):
    """detector.txt with a given mean on the tone, then a first-order step of 0.2 us."""
    time = np.arange(0, 10e-6, 1e-9)
    iavg = np.where(time < 7e-6, tone_mean(time), 3.18e-6)
    rising = time >= model_bench.DETECTOR_STEP_AT
    iavg[rising] = 9.55e-6 - (9.55e-6 - 3.18e-6) * np.exp(-(time[rising] - model_bench.DETECTOR_STEP_AT) / 0.2e-6)
    lines = ["time iavg"] + [f"{t:.6e} {i:.6e}" for t, i in zip(time, iavg)]
    (path / "detector.txt").write_text("\n".join(lines) + "\n")


def test_detector_fit_known_gain_and_pole(tmp_path):
    detector_table(tmp_path, lambda time: np.full_like(time, 2 / np.pi * 5e-6 * 1.1))
    fit = model_bench.detector_fit(tmp_path)
    assert fit["kdet"] == pytest.approx(1.1, rel=1e-3)
    assert fit["pdet"] == pytest.approx(5e6, rel=0.02)


def test_detector_fit_refuses_a_detector_still_waking(tmp_path):
    detector_table(tmp_path, lambda time: 2 / np.pi * 5e-6 * np.clip((time - 3e-6) / 3e-6, 0, 1))
    with pytest.raises(MeasureError):
        model_bench.detector_fit(tmp_path)
