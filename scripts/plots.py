#!/usr/bin/env python3
"""Datasheet plots from bench runs"""
import argparse
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from agc import measure, post  # noqa: E402


def find(run, bench, name):
    matches = sorted(Path(run).glob(f"**/{bench}/*/{name}"))
    if not matches:
        sys.exit(f"plots: no {name} of bench {bench} under {run}")
    return matches[0]


def step(run, out):
    path = find(run, "step", "step.txt")
    table = measure.read_table(path, ["time", "iout"])
    centres, amplitudes = measure.envelope(table["time"], table["iout"], post.PERIOD, stride=post.PERIOD / 4)
    figure, (wave, level) = plt.subplots(2, 1, figsize=(7, 5), sharex=True)
    wave.plot(table["time"] * 1e6, table["iout"] * 1e6, linewidth=0.3)
    wave.set_ylabel("OUT (uA)")
    level.plot(centres * 1e6, 20 * np.log10(amplitudes / post.TARGET_PK))
    level.axhspan(-1, 1, color="0.9")
    level.set_ylabel("envelope (dB re 5 uA)")
    level.set_xlabel("time (us)")
    level.set_ylim(-25, 25)
    figure.suptitle(f"Input steps 1 to 10 to 1 uA peak, 2 MHz, schematic ({path.parent.name})")
    figure.tight_layout()
    figure.savefig(out, dpi=90)
    print(f"plots: wrote {out} from {path}")


def law(run, out):
    paths = sorted(Path(run).glob("**/law/*/law.txt"))
    if not paths:
        sys.exit(f"plots: no law.txt of bench law under {run}")
    figure, axis = plt.subplots(figsize=(6, 4))
    for path in paths:
        table = measure.read_table(path, ["ictl", "gain_db", "io"])
        x = 2 * (table["ictl"] - table["io"]) / table["io"]
        axis.plot(x, table["gain_db"], marker=".", label=path.parent.name)
    axis.legend()
    axis.axvspan(-0.4, 2.8, color="0.92")
    axis.set_xlabel("x = 2 Ic / Io")
    axis.set_ylabel("OUT / IN (dB)")
    axis.set_title("Gain law of the core loaded by the buffer, schematic")
    figure.tight_layout()
    figure.savefig(out, dpi=90)
    print(f"plots: wrote {out} from {len(paths)} runs")


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("plot", choices=["step", "law"])
    parser.add_argument("--run", required=True, help="folder of a signoff sim run")
    parser.add_argument("--out", required=True)
    args = parser.parse_args()
    {"step": step, "law": law}[args.plot](args.run, args.out)


if __name__ == "__main__":
    main()
