"""Waveform measurements"""
import math
from pathlib import Path

import numpy as np


class MeasureError(RuntimeError):
    """A measurement that cannot be made from its input"""


def read_table(path, columns=None):
    """Read an ngspice wrdata file written with wr_vecnames and wr_singlescale."""
    path = Path(path)
    if not path.is_file():
        raise MeasureError(f"{path}: missing")
    lines = [line.split() for line in path.read_text().splitlines() if line.strip()]
    if len(lines) < 3:
        raise MeasureError(f"{path}: fewer than two data rows")
    names = lines[0]
    if any(_is_number(name) for name in names):
        raise MeasureError(f"{path}: no header of vector names")
    try:
        data = np.array([[float(value) for value in row] for row in lines[1:]])
    except ValueError as error:
        raise MeasureError(f"{path}: unparsed value ({error})") from None
    if data.ndim != 2 or data.shape[1] != len(names):
        raise MeasureError(f"{path}: {len(names)} names but rows of other lengths")
    if not np.all(np.isfinite(data)):
        raise MeasureError(f"{path}: a value is not finite")
    table = {name: data[:, index] for index, name in enumerate(names)}
    for name in columns or []:
        if name not in table:
            raise MeasureError(f"{path}: no column {name} among {' '.join(names)}")
    return table


def _is_number(text):
    try:
        float(text)
    except ValueError:
        return False
    return True


def _check_wave(time, value):
    time = np.asarray(time, dtype=float)
    value = np.asarray(value, dtype=float)
    if time.ndim != 1 or time.shape != value.shape or len(time) < 2:
        raise MeasureError("time and value must be equal 1-D arrays")
    if np.any(np.diff(time) <= 0):
        raise MeasureError("time must rise strictly")
    return time, value


def envelope(time, value, period, start=0.0, stride=None):
    """Peak amplitude, (max - min)/2, of whole periods from start on.

    Windows of one period start every stride (default one period).
    """
    time, value = _check_wave(time, value)
    stride = stride or period
    count = int(math.floor((time[-1] - start - period) / stride + 1e-9)) + 1
    if time[-1] - start < period * (1 - 1e-9):
        raise MeasureError("the waveform holds no whole period")
    centres, amplitudes = [], []
    for index in range(count):
        begin = start + index * stride
        end = begin + period
        grid = np.linspace(begin, end, 65)
        inside = (time > begin) & (time < end)
        window = np.concatenate([np.interp(grid, time, value), value[inside]])
        centres.append(begin + period / 2)
        amplitudes.append((window.max() - window.min()) / 2)
    return np.array(centres), np.array(amplitudes)


def settled_amplitude(time, value, period, cycles):
    """Mean peak amplitude over the last whole periods."""
    time, value = _check_wave(time, value)
    start = time[-1] - cycles * period
    if start < time[0]:
        raise MeasureError("the waveform is shorter than the settling window")
    _, amplitudes = envelope(time, value, period, start)
    return float(np.mean(amplitudes))


def to_db(amplitude, reference):
    if amplitude <= 0 or reference <= 0:
        raise MeasureError("a level in dB needs positive amplitudes")
    return 20 * math.log10(amplitude / reference)


def settling(centres, amplitudes, start, final, tolerance_db):
    """Time from start until the envelope stays within tolerance_db of final.

    The envelope is judged cycle by cycle. The time returned is the centre of
    the first cycle after the last one outside the band, less start.
    """
    centres = np.asarray(centres, dtype=float)
    amplitudes = np.asarray(amplitudes, dtype=float)
    if final <= 0 or np.any(amplitudes <= 0):
        raise MeasureError("settling needs positive amplitudes")
    after = centres >= start
    if not np.any(after):
        raise MeasureError("no cycle after the start")
    error = np.abs(20 * np.log10(amplitudes[after] / final))
    outside = np.nonzero(error > tolerance_db)[0]
    if len(outside) == 0:
        return float(centres[after][0] - start)
    last = outside[-1]
    if last + 1 >= len(error):
        raise MeasureError("the envelope never settles inside the band")
    return float(centres[after][last + 1] - start)


def overshoot_db(centres, amplitudes, start, final):
    """Largest excursion past final, on the far side from where the envelope began.

    Zero when the envelope approaches final from one side only.
    """
    centres = np.asarray(centres, dtype=float)
    amplitudes = np.asarray(amplitudes, dtype=float)
    after = centres >= start
    if not np.any(after) or final <= 0 or np.any(amplitudes[after] <= 0):
        raise MeasureError("overshoot needs positive amplitudes after the start")
    error = 20 * np.log10(amplitudes[after] / final)
    side = np.sign(error[0])
    if side == 0:
        return 0.0
    crossed = np.nonzero(side * error <= 0)[0]
    if len(crossed) == 0:
        return 0.0
    beyond = -side * error[crossed[0]:]
    return float(max(0.0, beyond.max()))


def settled_final(centres, amplitudes, inside, drift_db):
    """Mean envelope over a window, refused where its two halves differ by more than drift_db."""
    levels = amplitudes[inside]
    if len(levels) < 4:
        raise MeasureError("too few cycles in a settled window")
    half = len(levels) // 2
    first, second = float(np.mean(levels[:half])), float(np.mean(levels[-half:]))
    if first <= 0 or second <= 0:
        raise MeasureError("a settled window needs positive amplitudes")
    drift = 20 * math.log10(second / first)
    if abs(drift) > drift_db:
        raise MeasureError(f"the level still drifts by {drift:+.3f} dB across its settled window "
                           f"ending at {centres[inside][-1]:.4g} s")
    return float(np.mean(levels))


def step_response(time, value, period, step_at, back_at, window, tolerance_db=1.0, drift_db=0.05):
    """Settling, overshoot and release of an input step up at step_at and back down at back_at.

    The final levels are the mean envelope over the last window before back_at
    and before the end, and a final whose halves differ by more than drift_db
    is refused. Times are in seconds, levels in the waveform's unit.
    """
    time, value = _check_wave(time, value)
    centres, amplitudes = envelope(time, value, period, start=step_at - 2 * period, stride=period / 4)
    attack = centres + period / 2 <= back_at
    high = attack & (centres > back_at - window)
    low = centres > time[-1] - window
    if not np.any(high) or not np.any(low):
        raise MeasureError("no settled window after the step")
    final_high = settled_final(centres, amplitudes, high, drift_db)
    final_low = settled_final(centres, amplitudes, low, drift_db)
    return {
        "settle": settling(centres[attack], amplitudes[attack], step_at, final_high, tolerance_db),
        "overshoot_db": overshoot_db(centres[attack], amplitudes[attack], step_at, final_high),
        "release": settling(centres, amplitudes, back_at, final_low, tolerance_db),
        "final_high": final_high,
        "final_low": final_low,
    }


def best_fit_window(control, gain_db, tolerance_db):
    """Widest span of gain whose points lie within tolerance_db of their own least-squares line.

    Returns (span_db, first_index, last_index) over contiguous points of the
    control sweep. The span is the fitted line's change across the window.
    """
    control = np.asarray(control, dtype=float)
    gain_db = np.asarray(gain_db, dtype=float)
    if control.ndim != 1 or control.shape != gain_db.shape or len(control) < 3:
        raise MeasureError("the law needs at least three points")
    if not (np.all(np.diff(control) > 0) and np.all(np.isfinite(gain_db))):
        raise MeasureError("the control must rise strictly and the gain be finite")
    best = (0.0, 0, 0)
    count = len(control)
    for first in range(count - 2):
        for last in range(count - 1, first + 1, -1):
            x = control[first:last + 1]
            y = gain_db[first:last + 1]
            slope, offset = np.polyfit(x, y, 1)
            if np.max(np.abs(y - (slope * x + offset))) <= tolerance_db:
                span = abs(slope * (x[-1] - x[0]))
                if span > best[0]:
                    best = (float(span), first, last)
                break
    return best


def law_errors(control, gain_db, points):
    """Deviation in dB of the gain from the least-squares line through the sweep, at the given control values."""
    control = np.asarray(control, dtype=float)
    gain_db = np.asarray(gain_db, dtype=float)
    if control.shape != gain_db.shape or len(control) < 3:
        raise MeasureError("the law needs at least three points")
    slope, offset = np.polyfit(control, gain_db, 1)
    errors = []
    for point in points:
        if not control.min() <= point <= control.max():
            raise MeasureError(f"control value {point} lies outside the sweep")
        errors.append(float(np.interp(point, control, gain_db) - (slope * point + offset)))
    return errors


def f3db(frequency, magnitude_db):
    """Frequency where the magnitude first falls 3 dB below its value at the lowest frequency."""
    frequency = np.asarray(frequency, dtype=float)
    magnitude_db = np.asarray(magnitude_db, dtype=float)
    if frequency.shape != magnitude_db.shape or len(frequency) < 2 or np.any(np.diff(frequency) <= 0):
        raise MeasureError("f3db needs a rising frequency sweep")
    target = magnitude_db[0] - 3.0
    below = np.nonzero(magnitude_db < target)[0]
    if len(below) == 0:
        raise MeasureError("the magnitude never falls by 3 dB in the sweep")
    index = below[0]
    if index == 0:
        raise MeasureError("the sweep starts below its own reference")
    f_low, f_high = np.log10(frequency[index - 1]), np.log10(frequency[index])
    m_low, m_high = magnitude_db[index - 1], magnitude_db[index]
    return float(10 ** (f_low + (target - m_low) * (f_high - f_low) / (m_high - m_low)))


def thd_percent(time, value, frequency, cycles, harmonics=9):
    """THD of the last whole cycles, resampled evenly, from harmonics 2 to harmonics + 1."""
    time, value = _check_wave(time, value)
    period = 1.0 / frequency
    start = time[-1] - cycles * period
    if start < time[0]:
        raise MeasureError("the waveform is shorter than the THD window")
    samples = 64 * cycles * 2
    grid = start + np.arange(samples) * (cycles * period / samples)
    spectrum = np.abs(np.fft.rfft(np.interp(grid, time, value))) / samples
    fundamental = spectrum[cycles]
    if fundamental <= 0:
        raise MeasureError("no fundamental")
    bins = [cycles * order for order in range(2, harmonics + 2) if cycles * order < len(spectrum)]
    return float(100 * math.sqrt(np.sum(spectrum[bins] ** 2)) / fundamental)


def phase_margin(frequency, loop_gain):
    """Phase margin in degrees of a loop gain T, where the closed loop goes as 1/(1 + T).

    The phase is unwrapped from the lowest frequency, and the margin is 180
    degrees plus the phase where |T| first falls through 1, taken in (-360, 0].
    """
    frequency = np.asarray(frequency, dtype=float)
    loop_gain = np.asarray(loop_gain, dtype=complex)
    if frequency.shape != loop_gain.shape or len(frequency) < 2 or np.any(np.diff(frequency) <= 0):
        raise MeasureError("the phase margin needs a rising frequency sweep")
    magnitude = np.abs(loop_gain)
    if magnitude[0] <= 1:
        raise MeasureError("the loop gain is below 1 at the lowest frequency")
    falls = np.nonzero(magnitude <= 1)[0]
    if len(falls) == 0:
        raise MeasureError("the loop gain never falls to 1 in the sweep")
    index = falls[0]
    phase = np.degrees(np.unwrap(np.angle(loop_gain)))
    # put the low-frequency phase in (-270, 90], so positive feedback reads -180
    phase -= 360.0 * np.ceil((phase[0] - 90.0) / 360.0)
    fraction = (np.log10(magnitude[index - 1])) / (np.log10(magnitude[index - 1]) - np.log10(magnitude[index]))
    crossing = phase[index - 1] + fraction * (phase[index] - phase[index - 1])
    # A locus whose phase leads through +180 degrees reaches its crossing from
    # the other side, so take the crossing's angle in (-360, 0] from there.
    crossing -= 360.0 * math.ceil(crossing / 360.0)
    return float(180.0 + crossing)


def furthest(values, reference=0.0):
    """The value that lies furthest from reference, sign kept."""
    values = [float(value) for value in values]
    if not values or not all(math.isfinite(value) for value in values):
        raise MeasureError("furthest needs finite values")
    return max(values, key=lambda value: abs(value - reference))


def operating_point_drift(operating, settled, tolerances):
    """Worst difference between an operating point and the settled transient, in units of its allowance.

    tolerances maps each quantity to (relative, absolute). A quantity's
    allowance is the larger of relative times the settled value and absolute.
    Returns the worst ratio and the quantity that gave it.
    """
    worst, worst_name = -1.0, None
    for name, (relative, absolute) in tolerances.items():
        if name not in operating or name not in settled:
            raise MeasureError(f"no {name} in the operating point or the transient")
        op_value, settled_value = float(operating[name]), float(settled[name])
        if not (math.isfinite(op_value) and math.isfinite(settled_value)):
            raise MeasureError(f"{name} is not finite")
        allowance = max(relative * abs(settled_value), absolute)
        if allowance <= 0:
            raise MeasureError(f"{name} has no allowance")
        ratio = abs(op_value - settled_value) / allowance
        if ratio > worst:
            worst, worst_name = ratio, name
    if worst_name is None:
        raise MeasureError("no quantities to compare")
    return worst, worst_name
