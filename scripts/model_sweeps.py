#!/usr/bin/env python3
"""Long sweeps of the Verilog-A model"""
import argparse
import subprocess
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
from agc import measure, model_bench, post  # noqa: E402
from agc.measure import MeasureError  # noqa: E402

CORNERS = {"tt": (1.2, 27), "ss_cold": (1.08, -20), "ff_hot": (1.32, 85)}
PERIOD = 1 / model_bench.TONE_HZ
ENABLE_AT = 1.01e-6
STEP_LEVELS = (1e-6, 3.162e-6, 10e-6)
STEP_AT = 25.01e-6
STEP_STOP = 45e-6
SWEEP_STOP = 30e-6
ENABLE_STOP = 30e-6


def commit():
    result = subprocess.run(["git", "rev-parse", "--short", "HEAD"], cwd=ROOT, capture_output=True, text=True)
    state = subprocess.run(["git", "status", "--porcelain", "--untracked-files=no"], cwd=ROOT,
                           capture_output=True, text=True)
    return result.stdout.strip() + ("+changes" if state.stdout.strip() else "")


def fit(corner, folder, skip):
    """Run the model bench at one corner, which fits the model and compiles it into its run folder."""
    run = folder / corner / "spec" / "model" / corner
    if not skip:
        print(f"sweeps: fitting the model at {corner}", flush=True)
        result = subprocess.run(["signoff", "sim", "signoff/agc.toml", "model", "--corner", corner, "--samples", "0",
                                 "-j", "1", "--out", str(folder / corner)], cwd=ROOT)
        if result.returncode != 0:
            raise MeasureError(f"the model bench failed at {corner}")
    for name in ("model_params.inc", "agc.osdi"):
        if not (run / name).is_file():
            raise MeasureError(f"{run}: no {name}")
    return run


def instances(levels, source):
    """One macro model a level, each with its own bench reference, Norton shunt and load."""
    lines = []
    for index, level in enumerate(levels):
        lines.append(model_bench.reference_and_load(index))
        lines.append(source(index, level))
        lines.append(f"n{index} vdd 0 en in{index} vcm{index} iref{index} out{index} agcmodel")
    return "\n".join(lines)


def run_model(run, name, corner, body, stop, count):
    vdd, temp = CORNERS[corner]
    outputs = " ".join(f"iout{index}" for index in range(count))
    lets = "\n".join(f"let iout{index} = -vhold{index}#branch" for index in range(count))
    control = (f"tran 5n {stop:.6g} 0 5n\n{lets}\nset wr_singlescale\nset wr_vecnames\n"
               f"wrdata {name}.txt {outputs}")
    model_bench.simulate(run, name, model_bench.model_deck(f"model {name}", vdd, temp, body, control))
    return measure.read_table(run / f"{name}.txt", ["time"] + [f"iout{index}" for index in range(count)])


def enable_line(at):
    return f"ven en_drive 0 pwl(0 0 {at - 0.01e-6:.6g} 0 {at + 0.01e-6:.6g} {{vdd}})\nren en_drive en 1k\n"


def amplitude_sweep(run, corner):
    levels = 0.3e-6 * 10 ** (np.arange(41) / 20)
    body = enable_line(0.21e-6) + instances(
        levels, lambda index, level: f"iin{index} in_src{index} 0 sin(0 {level:.6g} 2meg)")
    table = run_model(run, "sweep_amplitude", corner, body, SWEEP_STOP, len(levels))
    time = table["time"]
    part = time >= SWEEP_STOP - 3e-6 - 2e-8
    rows = []
    for index, level in enumerate(levels):
        output = table[f"iout{index}"][part]
        amplitude = measure.settled_amplitude(time[part], output, PERIOD, 6)
        thd = measure.thd_percent(time[part], output, model_bench.TONE_HZ, 6)
        rows.append((corner, 1e6 * level, 1e6 * amplitude, measure.to_db(amplitude, post.TARGET_PK), thd))
    return rows


def step_sweep(run, corner):
    pairs = [(low, high) for low in STEP_LEVELS for high in STEP_LEVELS if low != high]

    def source(index, pair):
        before, after = pair
        return (f"vamp{index} amp{index} 0 pwl(0 {before * 1e6:.6g} {STEP_AT - 0.01e-6:.6g} {before * 1e6:.6g} "
                f"{STEP_AT + 0.01e-6:.6g} {after * 1e6:.6g})\n"
                f"bin{index} in_src{index} 0 i = 1e-6 * v(amp{index}) * sin(2 * pi * 2e6 * time)")

    body = enable_line(0.21e-6) + instances(pairs, source)
    table = run_model(run, "sweep_steps", corner, body, STEP_STOP, len(pairs))
    time = table["time"]
    rows = []
    for index, (before, after) in enumerate(pairs):
        centres, amplitudes = measure.envelope(time, table[f"iout{index}"], PERIOD, start=STEP_AT - 2 * PERIOD,
                                               stride=PERIOD / 4)
        final = float(np.mean(amplitudes[centres > STEP_STOP - 2e-6]))
        settle = measure.settling(centres, amplitudes, STEP_AT, final, 1.0)
        overshoot = measure.overshoot_db(centres, amplitudes, STEP_AT, final)
        rows.append((corner, 1e6 * before, 1e6 * after, 1e6 * settle, overshoot, measure.to_db(final, post.TARGET_PK)))
    return rows


def enable_sweep(run, corner):
    levels = 1e-6 * 10 ** (np.arange(11) / 10)
    body = enable_line(ENABLE_AT) + instances(
        levels, lambda index, level: f"iin{index} in_src{index} 0 sin(0 {level:.6g} 2meg)")
    table = run_model(run, "sweep_enable", corner, body, ENABLE_STOP, len(levels))
    time = table["time"]
    rows = []
    for index, level in enumerate(levels):
        centres, amplitudes = measure.envelope(time, table[f"iout{index}"], PERIOD, start=ENABLE_AT,
                                               stride=PERIOD / 4)
        final = float(np.mean(amplitudes[centres > ENABLE_STOP - 3e-6]))
        rows.append((corner, 1e6 * level, 1e6 * measure.settling(centres, amplitudes, ENABLE_AT, final, 1.0)))
    return rows


def write_table(path, header, columns, rows, source):
    lines = [f"# {header}", f"# {source}", ",".join(columns)]
    for row in rows:
        lines.append(",".join(value if isinstance(value, str) else f"{value:.4g}" for value in row))
    path.write_text("\n".join(lines) + "\n")
    print(f"sweeps: wrote {path}", flush=True)


def plot_amplitude(rows, path, source):
    figure, axis = plt.subplots(figsize=(6, 3.6))
    for corner in CORNERS:
        points = [(row[1], row[3]) for row in rows if row[0] == corner and isinstance(row[3], float)]
        if points:
            axis.semilogx(*zip(*points), label=corner)
    axis.axvspan(1, 10, color="0.92")
    axis.axhspan(-1.5, 1.5, color="0.85", alpha=0.5)
    axis.set_xlabel("input (uA peak)")
    axis.set_ylabel("settled output (dB re 5 uA)")
    axis.set_title(f"Settled output against input, model ({source})", fontsize=8)
    axis.legend()
    figure.tight_layout()
    figure.savefig(path, dpi=80)
    print(f"sweeps: wrote {path}", flush=True)


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--out", default="doc/model")
    parser.add_argument("--runs", default="build/model_sweeps")
    parser.add_argument("--skip-fit", action="store_true", help="use the fits already in the run folders")
    args = parser.parse_args()
    out, runs = ROOT / args.out, ROOT / args.runs
    out.mkdir(parents=True, exist_ok=True)
    label = commit()
    amplitude_rows, step_rows, enable_rows = [], [], []
    for corner in CORNERS:
        try:
            run = fit(corner, runs, args.skip_fit)
        except MeasureError as error:
            print(f"sweeps: {corner}: {error}", flush=True)
            amplitude_rows.append((corner, "failed", str(error), "", ""))
            step_rows.append((corner, "failed", str(error), "", "", ""))
            enable_rows.append((corner, "failed", str(error)))
            continue
        for rows, sweep, width in ((amplitude_rows, amplitude_sweep, 5), (step_rows, step_sweep, 6),
                                   (enable_rows, enable_sweep, 3)):
            print(f"sweeps: {sweep.__name__.replace('_', ' ')} at {corner}", flush=True)
            try:
                rows.extend(sweep(run, corner))
            except MeasureError as error:
                print(f"sweeps: {corner}: {error}", flush=True)
                rows.append((corner, "failed", str(error).replace(",", ";")) + ("",) * (width - 3))

    source = f"source: model (model/agc.va), fitted by the model bench at each corner; commit {label}; runs {args.runs}"
    write_table(out / "amplitude.csv", "settled output against input, 2 MHz tone", 
                ["corner", "iin_ua", "out_ua", "out_db", "thd_pct"], amplitude_rows, source)
    write_table(out / "steps.csv", "input steps, settling to within 1 dB and overshoot",
                ["corner", "from_ua", "to_ua", "settle_us", "overshoot_db", "final_db"], step_rows, source)
    write_table(out / "enable.csv", "enable to within 1 dB of final, 2 MHz tone",
                ["corner", "iin_ua", "enable_us"], enable_rows, source)
    plot_amplitude(amplitude_rows, out / "amplitude.png", f"commit {label}")
    failed = any(row[1] == "failed" for rows in (amplitude_rows, step_rows, enable_rows) for row in rows)
    sys.exit(1 if failed else 0)


if __name__ == "__main__":
    main()
