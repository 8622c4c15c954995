"""Tests of the loop equations"""
import math

import pytest

from agc import loop


def test_taylor_series_values():
    assert loop.taylor4(0.0) == 1.0
    assert loop.taylor4(2.4) == pytest.approx(9.9664, abs=1e-3)
    assert loop.taylor4(1.0) == pytest.approx(math.e, rel=0.01)


def test_damping_of_the_planned_loop():
    assert loop.Loop().zeta == pytest.approx(1.2, abs=0.01)
    assert loop.Loop(speed=0.8).zeta == pytest.approx(1.2, abs=0.01)


def test_settles_at_the_detector_target():
    figures = loop.enable_figures(loop.Loop())
    assert figures["settled_ua"] == pytest.approx(1e6 * loop.IREF * math.pi / 2, rel=0.01)


def test_step_of_the_planned_loop():
    figures = loop.step_figures(loop.Loop())
    assert 0.5 < figures["settle_us"] < 2.0
    assert figures["overshoot_db"] < 0.4
    assert 4.0 < figures["release_us"] < 6.5


def test_lower_damping_undershoots_more():
    planned = loop.Loop()
    critical = loop.Loop(omega_i=planned.omega_i * 1.44)
    assert critical.zeta == pytest.approx(1.0, abs=0.01)
    assert loop.step_figures(critical)["overshoot_db"] > loop.step_figures(planned)["overshoot_db"] + 0.5


def test_clamps_hold_x():
    model = loop.Loop()
    _, _, control = model.run(lambda now: 100e-6 if now < 8e-6 else 0.1e-6, 20e-6, model.x_high)
    assert control.min() == pytest.approx(-0.4)
    assert control.max() == pytest.approx(2.8)
