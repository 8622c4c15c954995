"""Fit of the behavioural model to block simulations"""
import math

import numpy as np

from agc.measure import MeasureError

LAW_DEGREE = 4


def _finite(values, name):
    values = np.asarray(values, dtype=float)
    if values.size == 0 or not np.all(np.isfinite(values)):
        raise MeasureError(f"{name} must be finite and not empty")
    return values


def tones(time, value, start, stop, frequencies, points=400):
    """Complex amplitudes of sine tones in a window, fitted with an offset and a slope.

    A tone A·sin(2πft + φ) gives A·exp(jφ). The slope takes up the drift of
    the buffer's DC servo, which would otherwise leak into the fundamental.
    """
    time = _finite(time, "time")
    value = _finite(value, "value")
    if time.shape != value.shape or np.any(np.diff(time) <= 0):
        raise MeasureError("time must rise strictly and match the values")
    if not (time[0] <= start < stop <= time[-1] + 1e-12):
        raise MeasureError(f"the window {start:.4g} to {stop:.4g} s lies outside the run")
    grid = start + (stop - start) * np.arange(points) / points
    sampled = np.interp(grid, time, value)
    columns = [np.ones(points), grid - grid.mean()]
    for frequency in frequencies:
        columns += [np.sin(2 * np.pi * frequency * grid), np.cos(2 * np.pi * frequency * grid)]
    solution, *_ = np.linalg.lstsq(np.array(columns).T, sampled, rcond=None)
    return [complex(solution[2 + 2 * index], solution[3 + 2 * index]) for index in range(len(frequencies))]


def pole_time_constant(ratio, f_low, f_high):
    """Time constant of the single pole that gives |H(f_high)| / |H(f_low)| = ratio.

    A ratio of 1 or more (no roll-off, or peaking) gives 0.
    """
    if not (math.isfinite(ratio) and ratio > 0 and 0 < f_low < f_high):
        raise MeasureError("the pole needs a positive ratio and rising frequencies")
    if ratio >= 1:
        return 0.0
    square = ratio**2
    pole_squared = (square * f_high**2 - f_low**2) / (1 - square)
    if pole_squared <= 0:
        raise MeasureError(f"a roll-off of {ratio:.4g} is steeper than one pole")
    return 1 / (2 * math.pi * math.sqrt(pole_squared))


def fit_law(control, gain, degree=LAW_DEGREE):
    """Polynomial in x of the linear gain, ascending, fitted with relative weights."""
    control = _finite(control, "control")
    gain = _finite(gain, "gain")
    if control.shape != gain.shape or len(control) <= degree:
        raise MeasureError(f"a law of degree {degree} needs more than {degree} points")
    if np.any(gain <= 0):
        raise MeasureError("the gain must be positive")
    matrix = np.vander(control, degree + 1, increasing=True) / gain[:, None]
    solution, *_ = np.linalg.lstsq(matrix, np.ones_like(gain), rcond=None)
    return [float(value) for value in solution]


def law_value(coefficients, control):
    return np.polynomial.polynomial.polyval(np.asarray(control, dtype=float), coefficients)


def law_error_db(reference, model):
    """Largest difference in dB between two gain curves at the same control values."""
    reference = _finite(reference, "reference gain")
    model = _finite(model, "model gain")
    if reference.shape != model.shape:
        raise MeasureError("the two gain curves must have the same points")
    if np.any(reference <= 0) or np.any(model <= 0):
        raise MeasureError("the gain must be positive")
    return float(np.max(np.abs(20 * np.log10(model / reference))))


def fit_pole(gain, time_constant):
    """Time constant as tau0 + tau1·gain, least squares, with tau0 kept at 0 or above."""
    gain = _finite(gain, "gain")
    time_constant = _finite(time_constant, "time constant")
    if gain.shape != time_constant.shape or len(gain) < 2:
        raise MeasureError("the pole needs two points or more")
    slope, offset = np.polyfit(gain, time_constant, 1)
    if offset < 0:
        slope = float(np.dot(gain, time_constant) / np.dot(gain, gain))
        offset = 0.0
    return float(offset), float(slope)


def harmonic_terms(fundamental, second, third, amplitude):
    """Input-referred c2 and c3 of u + c2·u² + c3·u³ from the harmonics of a tone of peak amplitude.

    Each harmonic is turned by the fundamental's phase, so that a tone
    A·sin(θ) through the polynomial gives -c2·A²/2·cos(2θ) and
    -c3·A³/4·sin(3θ), with the harmonics referred to the input. The core's second
    harmonic lies mostly in quadrature with that of a static square law, so
    c2 takes the whole second harmonic's size, with the sign of its
    in-phase part.
    """
    if amplitude <= 0 or abs(fundamental) == 0:
        raise MeasureError("the harmonics need a positive amplitude and a fundamental")
    phase = np.angle(fundamental)
    turned_second = second * np.exp(-2j * phase) / amplitude
    turned_third = third * np.exp(-3j * phase) / amplitude
    sign = -1.0 if turned_second.imag > 0 else 1.0
    return sign * 2 * abs(turned_second) / amplitude, -4 * turned_third.real / amplitude**2


def fit_nonlinearity(control, amplitudes, fundamentals, seconds, thirds):
    """Coefficients of the core's static nonlinearity, each as a quadratic in x.

    Inputs are per control value, each a list over the input amplitudes (uA),
    at least three amplitudes each, in rising order. c2 is the mean over all
    but the largest amplitude. The compression is u·tanh(u·√k)/(u·√k) with
    k = -3·c3 from the two largest amplitudes, and ln k is fitted as the
    quadratic, so k stays positive. Returns (c2 coefficients, ln k
    coefficients), ascending.
    """
    control = _finite(control, "control")
    if len(control) != 3:
        raise MeasureError("the nonlinearity is fitted at three control values")
    c2_values, log_k = [], []
    for index in range(3):
        amplitude = _finite(amplitudes[index], "amplitudes")
        if len(amplitude) < 3 or np.any(np.diff(amplitude) <= 0) or amplitude[0] <= 0:
            raise MeasureError("each control needs three or more rising positive amplitudes")
        if not (len(fundamentals[index]) == len(seconds[index]) == len(thirds[index]) == len(amplitude)):
            raise MeasureError("each amplitude needs its three harmonics")
        terms = [harmonic_terms(fundamentals[index][k], seconds[index][k], thirds[index][k], amplitude[k])
                 for k in range(len(amplitude))]
        c2_values.append(float(np.mean([term[0] for term in terms[:-1]])))
        k = -3 * float(np.mean([term[1] for term in terms[-2:]]))
        log_k.append(math.log(max(k, 1e-6)))
    c2 = np.polynomial.polynomial.polyfit(control, c2_values, 2)
    compression = np.polynomial.polynomial.polyfit(control, log_k, 2)
    return [float(value) for value in c2], [float(value) for value in compression]


def shaped(u, c2, log_k, x):
    """The model's static nonlinearity in the input u (uA), as the Verilog-A computes it."""
    u = np.asarray(u, dtype=float)
    k = math.exp(np.polynomial.polynomial.polyval(x, log_k))
    root = math.sqrt(k)
    limited = np.tanh(u * root) / root
    return limited + np.polynomial.polynomial.polyval(x, c2) * limited**2


def detector_gain(mean_output, peak_input):
    """Mean output over the mean of the full-wave rectified sine input."""
    if not (peak_input > 0 and math.isfinite(mean_output) and mean_output > 0):
        raise MeasureError("the detector gain needs a positive tone and a positive mean")
    return mean_output / (2 / math.pi * peak_input)


def first_order_rate(before, after, time_63):
    """Rate (rad/s) of a first-order step response from its 63% time after the step."""
    if not (math.isfinite(before) and math.isfinite(after) and after != before):
        raise MeasureError("the step needs two distinct levels")
    if not time_63 > 0:
        raise MeasureError("the 63% time must be positive")
    return 1 / time_63


def error_limit(level, error, balance, linear=(0.0, 2.0)):
    """Limit of the integrator's error, in units of IREF, from a sweep of its error current.

    level is IAVG over IREF and error the current into the capacitor. The
    slope comes from the two levels given as linear, and the limit is the
    largest error current beyond them over that slope.
    """
    level = _finite(level, "level")
    error = _finite(error, "error")
    if level.shape != error.shape or len(level) < 3 or np.any(np.diff(level) <= 0):
        raise MeasureError("the error sweep needs three or more rising levels")
    if not (level[0] <= min(linear) and max(linear) < level[-1]):
        raise MeasureError("the error sweep does not reach its linear points")
    slope = (np.interp(linear[1], level, error) - np.interp(linear[0], level, error)) / (linear[1] - linear[0])
    if slope == 0:
        raise MeasureError("the error current does not follow IAVG")
    beyond = level > max(linear)
    if not np.any(beyond):
        raise MeasureError("the error sweep stops in the linear range")
    zero = np.interp(balance, level, error)
    return float(np.max((error[beyond] - zero) / slope))


def reversal(time, value, switch, before, after):
    """Slopes of a ramp that falls and then rises, and the lag of a first-order filter on the error.

    before and after are the windows (start, stop) where each ramp is
    straight. A lag τ on an error that steps from -1 to +1 at switch leaves
    the rising line below the falling one at switch by
    τ·(down·(1 - ln 2) + up·(1 + ln 2)). Returns (down, up, τ) with the
    slopes as positive numbers a second.
    """
    time = _finite(time, "time")
    value = _finite(value, "value")
    if time.shape != value.shape or np.any(np.diff(time) <= 0):
        raise MeasureError("time must rise strictly and match the values")
    lines = []
    for start, stop in (before, after):
        inside = (time >= start) & (time <= stop)
        if inside.sum() < 5 or not start < stop:
            raise MeasureError(f"too few points between {start:.3g} and {stop:.3g} s")
        lines.append(np.polyfit(time[inside], value[inside], 1))
    down, up = -lines[0][0], lines[1][0]
    if not (down > 0 and up > 0 and before[1] <= switch <= after[0]):
        raise MeasureError("the ramp must fall before the switch and rise after it")
    gap = np.polyval(lines[0], switch) - np.polyval(lines[1], switch)
    lag = gap / (down * (1 - math.log(2)) + up * (1 + math.log(2)))
    if lag < 0:
        raise MeasureError(f"the rising ramp lies above the falling one ({gap:.3g})")
    return float(down), float(up), float(lag)


def ramp_delay(lag, before, after, limit, sharpness, up=1.0, down=1.0):
    """Delay of the integrator's ramp after its error steps from before to after, through the lag and the limit.

    Errors are in units of IREF. The rate's scale goes from down at -1 to up
    at +1, as in the model. Returns the time by which the ramp trails one
    that an instant error would give.
    """
    if not (lag >= 0 and limit > 0 and sharpness >= 1 and after != 0):
        raise MeasureError("the ramp delay needs a lag, a limit and an error after the step")
    if lag == 0:
        return 0.0

    def rate(error):
        scale = 0.5 * (up + down) + 0.5 * (up - down) * min(1.0, max(-1.0, error))
        return scale * error / (1 + abs(error / limit) ** sharpness) ** (1 / sharpness)

    step = lag / 200
    time = np.arange(0, 12 * lag, step)
    filtered = after + (before - after) * np.exp(-time / lag)
    travelled = np.sum([rate(error) for error in filtered]) * step
    return float(time[-1] + step - travelled / rate(after))


def model_card(name, parameters):
    """The .model line for ngspice, one parameter a continuation line."""
    lines = [f".model {name} agc"]
    for key, value in parameters.items():
        value = float(value)
        if not math.isfinite(value):
            raise MeasureError(f"parameter {key} is not finite")
        lines.append(f"+ {key}={value:.9g}")
    return "\n".join(lines) + "\n"
