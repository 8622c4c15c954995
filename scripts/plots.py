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


def find(run, bench, name, corner="tt"):
    """The bench's output at the corner (its first temperature where there are several)."""
    matches = sorted(path for path in Path(run).glob(f"**/{bench}/*/{name}")
                     if path.parent.name == corner or path.parent.name.startswith(corner + "_"))
    if not matches:
        sys.exit(f"plots: no {name} of bench {bench} at {corner} under {run}")
    return matches[0]


def every(run, bench, name):
    paths = sorted(Path(run).glob(f"**/{bench}/*/{name}"))
    if not paths:
        sys.exit(f"plots: no {name} of bench {bench} under {run}")
    return paths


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
    figure.suptitle(f"Input steps 1 to 10 to 1 uA peak, 2 MHz, extracted core ({path.parent.name})")
    figure.tight_layout()
    figure.savefig(out, dpi=90)
    print(f"plots: wrote {out} from {path}")


def law(run, out):
    paths = every(run, "law", "law.txt")
    figure, axis = plt.subplots(figsize=(6, 4))
    for path in paths:
        table = measure.read_table(path, ["ictl", "gain_db", "io"])
        x = 2 * (table["ictl"] - table["io"]) / table["io"]
        axis.plot(x, table["gain_db"], marker=".", markersize=3, label=path.parent.name)
    axis.legend()
    axis.axvspan(-0.4, 2.8, color="0.92")
    axis.set_xlabel("x = 2 Ic / Io")
    axis.set_ylabel("OUT / IN (dB)")
    axis.set_title("Gain law of the core loaded by the buffer, extracted core")
    figure.tight_layout()
    figure.savefig(out, dpi=90)
    print(f"plots: wrote {out} from {len(paths)} runs")


def bandwidth(run, out):
    figure, axis = plt.subplots(figsize=(6, 4))
    for path in every(run, "bandwidth", "bandwidth.txt"):
        table = measure.read_table(path, ["frequency", "gain_db"])
        axis.semilogx(table["frequency"], table["gain_db"], label=path.parent.name)
    axis.axvline(10e6, color="0.6", linestyle=":")
    axis.legend()
    axis.set_xlabel("frequency (Hz)")
    axis.set_ylabel("OUT / IN (dB)")
    axis.set_title("Response at maximum gain (x = 2.8), extracted core")
    figure.tight_layout()
    figure.savefig(out, dpi=90)
    print(f"plots: wrote {out}")


def enable(run, out):
    path = find(run, "enable", "enable.txt")
    table = measure.read_table(path, ["time", "iout"])
    centres, amplitudes = measure.envelope(table["time"], table["iout"], post.PERIOD, stride=post.PERIOD / 4)
    figure, (wave, level) = plt.subplots(2, 1, figsize=(7, 5), sharex=True)
    wave.plot(table["time"] * 1e6, table["iout"] * 1e6, linewidth=0.3)
    wave.axvline(post.ENABLE_AT * 1e6, color="0.6", linestyle=":")
    wave.set_ylabel("OUT (uA)")
    level.plot(centres * 1e6, 20 * np.log10(np.maximum(amplitudes, 1e-12) / post.TARGET_PK))
    level.axhspan(-1, 1, color="0.9")
    level.set_ylim(-25, 10)
    level.set_ylabel("envelope (dB re 5 uA)")
    level.set_xlabel("time (us)")
    figure.suptitle(f"Enable with the input on, 2 MHz, extracted core ({path.parent.name})")
    figure.tight_layout()
    figure.savefig(out, dpi=90)
    print(f"plots: wrote {out} from {path}")


def transistor_amplitudes(run):
    """(corner, input in uA, dB) of the amplitude row in a signoff run's values.csv, without mismatch samples."""
    points = []
    for path in sorted(Path(run).glob("**/spec/values.csv")):
        for line in path.read_text().splitlines()[1:]:
            row, where, value = line.split(",")[:3]
            words = where.split()
            if row != "amplitude" or any(word.startswith("sample") for word in words):
                continue
            settings = dict(word.split("=", 1) for word in words[1:] if "=" in word)
            if "iin_pk" not in settings:
                sys.exit(f"plots: amplitude value without its input in {path}: {line}")
            points.append((words[0], float(settings["iin_pk"]) * 1e6, float(value)))
    if not points:
        sys.exit(f"plots: no amplitude row in a values.csv under {run}")
    return points


def amplitude(run, out, model_table):
    lines = [line for line in Path(model_table).read_text().splitlines() if not line.startswith("#")]
    header = lines[0].split(",")
    rows = [dict(zip(header, line.split(","))) for line in lines[1:]]
    figure, axis = plt.subplots(figsize=(6, 4))
    for index, corner in enumerate(sorted({row["corner"] for row in rows})):
        mine = [row for row in rows if row["corner"] == corner]
        colour = f"C{index}"
        axis.semilogx([float(row["iin_ua"]) for row in mine], [float(row["out_db"]) for row in mine],
                      color=colour, label=f"{corner}, model")
        points = [(iin, value) for name, iin, value in transistor_amplitudes(run) if name == corner]
        if points:
            axis.semilogx(*zip(*points), "o", color=colour, label=f"{corner}, transistors")
    axis.axhspan(-1.5, 1.5, color="0.92")
    axis.axvspan(1, 10, color="0.96")
    axis.legend(fontsize=7)
    axis.set_xlabel("input (uA peak)")
    axis.set_ylabel("settled output (dB re 5 uA)")
    axis.set_title("Settled output against input, 2 MHz tone")
    figure.tight_layout()
    figure.savefig(out, dpi=90)
    print(f"plots: wrote {out}")


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("plot", choices=["step", "law", "bandwidth", "enable", "amplitude"])
    parser.add_argument("--model", default="doc/model/amplitude.csv", help="the model's amplitude sweep")
    parser.add_argument("--run", required=True, help="folder of a signoff sim run")
    parser.add_argument("--out", required=True)
    args = parser.parse_args()
    if args.plot == "amplitude":
        amplitude(args.run, args.out, args.model)
    else:
        {"step": step, "law": law, "bandwidth": bandwidth, "enable": enable}[args.plot](args.run, args.out)


if __name__ == "__main__":
    main()
