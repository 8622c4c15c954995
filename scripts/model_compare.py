#!/usr/bin/env python3
"""The model's loop against the transistor benches at the typical corner"""
import argparse
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "scripts"))
from agc import measure, model_bench, post  # noqa: E402
from agc.measure import MeasureError  # noqa: E402
import model_sweeps  # noqa: E402

MID_SPAN = 3.162e-6


def signoff_sim(bench, out, extra=()):
    print(f"compare: transistor bench {bench} at tt", flush=True)
    command = ["signoff", "sim", "signoff/agc.toml", bench, "--corner", "tt", "--samples", "0", "-j", "1",
               "--out", str(out), *extra]
    if subprocess.run(command, cwd=ROOT).returncode != 0:
        raise MeasureError(f"the {bench} bench failed")


def only(folder, pattern):
    matches = sorted(folder.glob(pattern))
    if len(matches) != 1:
        raise MeasureError(f"{folder}: {len(matches)} runs match {pattern}")
    return matches[0]


def model_step(run):
    """The step bench's timeline on the model: 1 uA, 10 uA from 8 to 34 us, then 1 uA again."""
    body = (model_sweeps.enable_line(0.21e-6) + model_bench.reference_and_load(0)
            + "vamp0 amp0 0 pwl(0 1 8u 1 8.02u 10 34u 10 34.02u 1)\n"
            + "bin0 in_src0 0 i = 1u * v(amp0) * sin(2 * pi * 2meg * time)\n"
            + "n0 vdd 0 en in0 vcm0 iref0 out0 agcmodel")
    table = model_sweeps.run_model(run, "compare_step", "tt", body, post.STEP_STOP, 1)
    figures = measure.step_response(table["time"], table["iout0"], post.PERIOD, post.STEP_AT, post.STEP_BACK,
                                   post.STEP_FINAL)
    return {"settle_us": 1e6 * figures["settle"], "overshoot_db": figures["overshoot_db"],
            "release_us": 1e6 * figures["release"]}


def model_enable(run):
    """The enable bench's timeline on the model: mid-span tone, EN rising at 1 us."""
    body = (model_sweeps.enable_line(post.ENABLE_AT) + model_bench.reference_and_load(0)
            + f"iin0 in_src0 0 sin(0 {MID_SPAN} 2meg)\nn0 vdd 0 en in0 vcm0 iref0 out0 agcmodel")
    table = model_sweeps.run_model(run, "compare_enable", "tt", body, post.ENABLE_STOP, 1)
    centres, amplitudes = measure.envelope(table["time"], table["iout0"], post.PERIOD, start=post.ENABLE_AT,
                                           stride=post.PERIOD / 4)
    final = float(amplitudes[centres > post.ENABLE_STOP - 3e-6].mean())
    return 1e6 * measure.settling(centres, amplitudes, post.ENABLE_AT, final, 1.0)


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--runs", default="build/model_compare")
    parser.add_argument("--out", default="doc/model/compare_tt.csv")
    parser.add_argument("--skip-runs", action="store_true", help="use the runs already in the folder")
    args = parser.parse_args()
    runs = ROOT / args.runs
    try:
        if not args.skip_runs:
            signoff_sim("amplitude", runs / "amplitude", ["--at", f"iin_pk={MID_SPAN}"])
            signoff_sim("step", runs / "step")
            signoff_sim("enable", runs / "enable")
        run = model_sweeps.fit("tt", runs, args.skip_runs)
        amplitude = post.amplitude(only(runs / "amplitude", "spec/amplitude/tt*"), MID_SPAN)
        step = post.step(only(runs / "step", "spec/step/tt*"))
        enable = post.enable(only(runs / "enable", "spec/enable/tt*"))
        # the amplitude bench's own window, 11 to 14 us, and a settled one
        settled, thd = model_bench.model_settled(run, 1.2, 27, stop=14e-6)
        late, _ = model_bench.model_settled(run, 1.2, 27)
        model = {"settled_db": measure.to_db(settled, post.TARGET_PK), "late_db": measure.to_db(late, post.TARGET_PK),
                 "thd_pct": thd, "enable_us": model_enable(run), **model_step(run)}
    except MeasureError as error:
        sys.exit(f"compare: {error}")

    rows = [
        ("settled output at mid-span (dB re 5 uA)", amplitude["settled_mid_db"], model["settled_db"]),
        ("model alone: output at mid-span from 27 to 30 us (dB re 5 uA)", None, model["late_db"]),
        ("THD at mid-span (%)", amplitude["thd_pct"], model["thd_pct"]),
        ("1 to 10 uA step, settling to 1 dB (us)", step["settle_us"], model["settle_us"]),
        ("1 to 10 uA step, overshoot (dB)", step["overshoot_db"], model["overshoot_db"]),
        ("10 to 1 uA release to 1 dB (us)", step["release_us"], model["release_us"]),
        ("enable to within 1 dB at mid-span (us)", enable["settle_us"], model["enable_us"]),
    ]
    lines = [f"# transistors (extracted core) from signoff sim amplitude, step and enable at tt under {args.runs};",
             f"# model fitted by the model bench at tt under {args.runs}/tt; commit {model_sweeps.commit()}",
             "figure,transistors,model"]
    lines += [f"{name},{'' if reference is None else f'{reference:.4g}'},{value:.4g}" for name, reference, value in rows]
    out = ROOT / args.out
    out.parent.mkdir(parents=True, exist_ok=True)
    out.write_text("\n".join(lines) + "\n")
    for line in lines:
        print(line)


if __name__ == "__main__":
    main()
