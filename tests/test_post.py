"""Tests of the bench figures, on synthetic waveforms"""
import math

import numpy as np
import pytest

from agc import post
from agc.measure import MeasureError

STEP = 5e-9


def write(path, columns):
    names = list(columns)
    data = np.column_stack([columns[name] for name in names])
    lines = [" ".join(names)] + [" ".join(f"{value:.9e}" for value in row) for row in data]
    path.write_text("\n".join(lines) + "\n")


def tone(time, amplitude):
    return amplitude * np.sin(2 * np.pi * post.TONE_HZ * time)


def amplitude_run(folder, low, high, thd=0.0, idet_dc=0.1e-6):
    time = np.arange(0, 22e-6 + STEP / 2, STEP)
    level = np.where(time < 14e-6, 5e-6, np.where(time < 18e-6, low, high))
    phase = 2 * np.pi * post.TONE_HZ * time
    iout = level * (np.sin(phase) + thd * np.sin(2 * phase)) + 0.2e-6
    write(folder / "amplitude.txt", {
        "time": time, "iout": iout,
        "vcm": 0.5 + 2e-3 * np.sin(phase),
        "idd": np.full_like(time, 0.8e-3),
        "iin": tone(time, 0.98 * 3.162e-6),
        "idet": level * np.sin(phase) + idet_dc,
    })


def test_amplitude_figures(tmp_path):
    amplitude_run(tmp_path, 4.5e-6, 5.5e-6, thd=0.01)
    figures = post.amplitude(tmp_path, 3.162e-6)
    assert figures["settled_mid_db"] == pytest.approx(0.0, abs=0.01)
    assert figures["settled_db"] == pytest.approx(20 * math.log10(0.9), abs=0.02)
    assert figures["thd_pct"] == pytest.approx(1.0, rel=0.05)
    assert figures["idd_ma"] == pytest.approx(0.8, rel=1e-3)
    assert figures["offset_ua"] == pytest.approx(0.2, abs=0.01)
    assert figures["idet_dc_ua"] == pytest.approx(0.1, abs=0.01)
    assert figures["vcm_swing_mv"] == pytest.approx(4.0, rel=0.01)
    assert figures["iin_error_db"] == pytest.approx(20 * math.log10(0.98), abs=0.01)


def test_amplitude_picks_the_furthest_hold_in_both_orders(tmp_path):
    amplitude_run(tmp_path, 5.5e-6, 4.5e-6)
    assert post.amplitude(tmp_path, 3.162e-6)["settled_db"] == pytest.approx(20 * math.log10(0.9), abs=0.02)
    amplitude_run(tmp_path, 4.8e-6, 6.0e-6)
    assert post.amplitude(tmp_path, 3.162e-6)["settled_db"] == pytest.approx(20 * math.log10(1.2), abs=0.02)


def test_idet_dc_keeps_its_sign(tmp_path):
    amplitude_run(tmp_path, 5e-6, 5e-6, idet_dc=-0.3e-6)
    assert post.amplitude(tmp_path, 3.162e-6)["idet_dc_ua"] == pytest.approx(-0.3, abs=0.01)


def test_amplitude_without_the_idet_column_fails(tmp_path):
    time = np.arange(0, 22e-6 + STEP / 2, STEP)
    write(tmp_path / "amplitude.txt", {"time": time, "iout": tone(time, 5e-6), "vcm": time * 0,
                                       "idd": time * 0, "iin": tone(time, 1e-6)})
    with pytest.raises(MeasureError):
        post.amplitude(tmp_path, 3.162e-6)


def test_amplitude_of_a_short_or_missing_run_fails(tmp_path):
    with pytest.raises(MeasureError):
        post.amplitude(tmp_path, 3.162e-6)
    time = np.arange(0, 15e-6, STEP)
    write(tmp_path / "amplitude.txt", {"time": time, "iout": tone(time, 5e-6), "vcm": time * 0,
                                       "idd": time * 0, "iin": tone(time, 1e-6), "idet": time * 0})
    with pytest.raises(MeasureError):
        post.amplitude(tmp_path, 3.162e-6)


def attack(time, start, tau, from_db):
    error = np.where(time < start, 0.0, from_db * np.exp(-(time - start) / tau))
    return 10 ** (error / 20)


def test_enable_settling(tmp_path):
    time = np.arange(0, post.ENABLE_STOP + STEP / 2, STEP)
    level = 5e-6 * attack(time, post.ENABLE_AT, 1e-6, 13.0)
    write(tmp_path / "enable.txt", {"time": time, "iout": tone(time, level)})
    figures = post.enable(tmp_path)
    assert figures["settle_us"] == pytest.approx(math.log(13.0), abs=0.3)
    assert figures["final_db"] == pytest.approx(0.0, abs=0.01)


def test_step_settling_overshoot_and_release(tmp_path):
    time = np.arange(0, post.STEP_STOP + STEP / 2, STEP)
    gain = np.where(time < post.STEP_AT, 1.0, np.where(time < post.STEP_BACK, 10.0, 1.0))
    # attack from +20 dB with about 1.8 dB of undershoot, release from -20 dB
    attack_db = np.where((time >= post.STEP_AT) & (time < post.STEP_BACK),
                         25 * np.exp(-(time - post.STEP_AT) / 0.3e-6) - 5 * np.exp(-(time - post.STEP_AT) / 1.5e-6),
                         0.0)
    release_db = np.where(time >= post.STEP_BACK, -20 * np.exp(-(time - post.STEP_BACK) / 2e-6), 0.0)
    level = 0.5e-6 * gain * 10 ** ((attack_db + release_db) / 20)
    # VCM settles from power-up before the window and then ripples by 3 mV
    vcm = np.where(time < 2e-6, 0.0, 0.5 + 1.5e-3 * np.sin(2 * np.pi * post.TONE_HZ * time))
    write(tmp_path / "step.txt", {"time": time, "iout": tone(time, level), "vcm": vcm,
                                  "iin": tone(time, 1e-6 * gain)})
    figures = post.step(tmp_path)
    assert figures["overshoot_db"] == pytest.approx(-attack_db.min(), abs=0.15)
    # the undershoot stays beyond 1 dB until 5 * exp(-t / 1.5 us) falls to 1
    assert figures["settle_us"] == pytest.approx(1.5 * math.log(5), abs=0.3)
    assert figures["release_us"] == pytest.approx(2 * math.log(20), abs=0.3)
    assert figures["iin_error_db"] == pytest.approx(0.0, abs=0.01)
    assert figures["vcm_swing_mv"] == pytest.approx(3.0, rel=0.02)


RUNNING = {"ib": 6.26e-6, "iref": 3.39e-6, "vtop": 0.635, "in": 0.249, "icore": 0.543}


def write_operating_point(path, settled=None):
    settled = {**RUNNING, **(settled or {})}
    write(path / "op_check.txt", {name: np.array([RUNNING[name], settled[name]]) for name in RUNNING})


def test_law_of_the_ideal_series(tmp_path):
    write_operating_point(tmp_path)
    io = 4.77e-6
    x = np.linspace(-1.5, 3.35, 120)
    write(tmp_path / "law.txt", {"ictl": io * (1 + x / 2),
                                 "gain_db": 20 * np.log10(1 + x + x**2 / 2 + x**3 / 6 + x**4 / 24) - 6,
                                 "io": np.full_like(x, io)})
    figures = post.law(tmp_path)
    assert figures["range_db"] == pytest.approx(39.9, abs=0.3)
    errors = post.law_mc(tmp_path)["error_db"]
    assert len(errors) == 3
    assert all(0 <= error < 0.3 for error in errors)


def test_law_with_two_values_of_io_fails(tmp_path):
    write(tmp_path / "law.txt", {"ictl": np.array([1, 2, 3.0]), "gain_db": np.array([0, 1, 2.0]),
                                 "io": np.array([1, 1, 2.0])})
    with pytest.raises(MeasureError):
        post.law(tmp_path)


def test_bandwidth(tmp_path):
    write_operating_point(tmp_path)
    frequency = np.logspace(6, 9, 121)
    write(tmp_path / "bandwidth.txt", {"frequency": frequency,
                                       "gain_db": 20 * np.log10(np.abs(2 / (1 + 1j * frequency / 25e6)))})
    assert post.bandwidth(tmp_path)["f3db_mhz"] == pytest.approx(25, rel=0.01)


def test_main_fails_on_a_garbled_run(tmp_path, capsys):
    (tmp_path / "bandwidth.txt").write_text("frequency gain_db\n1e6 0\n2e6 garbage\n")
    with pytest.raises(SystemExit) as stop:
        post.main(["bandwidth", "--folder", str(tmp_path)])
    assert "post bandwidth" in str(stop.value)


def test_main_prints_figures(tmp_path, capsys):
    write_operating_point(tmp_path)
    frequency = np.logspace(6, 9, 121)
    write(tmp_path / "bandwidth.txt", {"frequency": frequency,
                                       "gain_db": 20 * np.log10(np.abs(1 / (1 + 1j * frequency / 25e6)))})
    post.main(["bandwidth", "--folder", str(tmp_path)])
    lines = capsys.readouterr().out.splitlines()
    name, value = lines[0].split(" = ")
    assert name == "f3db_mhz"
    assert float(value) == pytest.approx(25, rel=0.01)
    assert lines[1] == "op_drift = 0"


def test_operating_point_within_its_allowance(tmp_path):
    # 1 % on IB is half its 2 % allowance, 4 mV on VTOP under its 10 mV
    write_operating_point(tmp_path, {"ib": RUNNING["ib"] * 1.01, "vtop": RUNNING["vtop"] + 0.004})
    assert post.operating_point(tmp_path)["op_drift"] == pytest.approx(0.5, rel=0.02)


@pytest.mark.parametrize("settled", [{"ib": 0.5 * RUNNING["ib"]}, {"iref": 2 * RUNNING["iref"]},
                                     {"in": RUNNING["in"] - 0.05}, {"icore": RUNNING["icore"] + 0.02}])
def test_a_false_operating_point_refuses_the_run(tmp_path, settled):
    write_operating_point(tmp_path, settled)
    with pytest.raises(MeasureError, match="not the running one"):
        post.operating_point(tmp_path)


def test_bandwidth_without_its_operating_point_check_fails(tmp_path):
    frequency = np.logspace(6, 9, 121)
    write(tmp_path / "bandwidth.txt", {"frequency": frequency,
                                       "gain_db": 20 * np.log10(np.abs(1 / (1 + 1j * frequency / 25e6)))})
    with pytest.raises(MeasureError, match="op_check.txt"):
        post.bandwidth(tmp_path)
    (tmp_path / "op_check.txt").write_text("ib iref vtop in icore\n1 2 3 4 5\n1 2 3 x 5\n")
    with pytest.raises(MeasureError):
        post.bandwidth(tmp_path)


def test_stability_reports_each_loop_gain_at_its_lowest_frequency(tmp_path):
    write_operating_point(tmp_path)
    frequency = np.logspace(3, 9, 241)
    s = 2j * np.pi * frequency
    for name, gain in (("first", 10.0), ("second", 3.0)):
        loop = gain / ((1 + s / 1e5) * (1 + s / 1e8))
        write(tmp_path / f"loop_{name}.txt", {"frequency": frequency, "t_re": loop.real, "t_im": loop.imag})
    figures = post.stability(tmp_path)
    assert figures["first_dc_gain"] == pytest.approx(10.0, rel=0.01)
    assert figures["second_dc_gain"] == pytest.approx(3.0, rel=0.01)
    assert len(figures["phase_margin_deg"]) == 2
