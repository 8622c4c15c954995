"""Loop equations of the AGC, stepped in time"""
import argparse
import math
from dataclasses import dataclass

import numpy as np

from agc import measure

IREF = 3.18e-6
TONE_HZ = 2e6


def taylor4(x):
    return 1 + x + x**2 / 2 + x**3 / 6 + x**4 / 24


@dataclass
class Loop:
    iref: float = IREF
    pole: float = 5e6            # detector pole pd, rad/s
    omega_i: float = 0.65e6      # integrator, dICTL/dt = omega_i * (IREF - IAVG)
    speed: float = 1.0           # common scale of pd and omega_i (gm/C)
    x_low: float = -0.4
    x_high: float = 2.8
    law: object = taylor4

    @property
    def io(self):
        return 1.5 * self.iref

    @property
    def zeta(self):
        k = 2 * self.omega_i * self.iref / self.io
        return 0.5 * math.sqrt(self.pole / k)

    def run(self, amplitude, stop, x_start, step=1e-9):
        """Integrate from x_start with an empty detector.

        amplitude(t) gives the input tone's peak current. Returns time, the
        output current and x.
        """
        count = int(round(stop / step))
        time = np.arange(count) * step
        output = np.empty(count)
        control = np.empty(count)
        detected = 0.0
        ictl = self.io * (1 + x_start / 2)
        low, high = self.io * (1 + self.x_low / 2), self.io * (1 + self.x_high / 2)
        pole = self.pole * self.speed
        omega = self.omega_i * self.speed
        for index, now in enumerate(time):
            x = 2 * (ictl - self.io) / self.io
            current = amplitude(now) / 2 * self.law(x) * math.sin(2 * math.pi * TONE_HZ * now)
            detected += step * pole * (abs(current) - detected)
            ictl = min(high, max(low, ictl + step * omega * (self.iref - detected)))
            output[index] = current
            control[index] = x
        return time, output, control


def step_figures(loop, low=1e-6, high=10e-6, settle=15e-6, hold=15e-6):
    """A step from low to high, then back, from a loop settled at low."""
    def amplitude(now):
        return high if settle <= now < settle + hold else low
    time, output, _ = loop.run(amplitude, settle + 2 * hold, loop.x_high)
    figures = measure.step_response(time, output, 1 / TONE_HZ, settle, settle + hold, 3e-6)
    return {
        "settle_us": 1e6 * figures["settle"],
        "overshoot_db": figures["overshoot_db"],
        "release_us": 1e6 * figures["release"],
        "settled_ua": 1e6 * figures["final_high"],
    }


def enable_figures(loop, level=3.162e-6, stop=15e-6):
    time, output, _ = loop.run(lambda now: level, stop, loop.x_high)
    centres, amplitudes = measure.envelope(time, output, 1 / TONE_HZ, stride=0.25 / TONE_HZ)
    final = np.mean(amplitudes[centres > stop - 3e-6])
    return {"settle_us": 1e6 * measure.settling(centres, amplitudes, 0.0, final, 1.0), "settled_ua": 1e6 * final}


def main():
    parser = argparse.ArgumentParser(description="Step and enable responses of the loop equations")
    parser.add_argument("--speed", type=float, nargs="*", default=[1.0, 0.8])
    args = parser.parse_args()
    for speed in args.speed:
        loop = Loop(speed=speed)
        print(f"loop: speed {speed}, zeta {loop.zeta:.2f}", flush=True)
        step = step_figures(loop)
        enable = enable_figures(loop)
        print(f"step_settle_us = {step['settle_us']:.3f}")
        print(f"step_overshoot_db = {step['overshoot_db']:.3f}")
        print(f"release_us = {step['release_us']:.3f}")
        print(f"enable_settle_us = {enable['settle_us']:.3f}")
        print(f"settled_ua = {step['settled_ua']:.3f}")


if __name__ == "__main__":
    main()
