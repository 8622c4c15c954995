"""Figures of the macro benches, from the waveforms that the decks write"""
import argparse
import os
import sys
from pathlib import Path

import numpy as np

from agc import measure
from agc.measure import MeasureError

TONE_HZ = 2e6
PERIOD = 1 / TONE_HZ
TARGET_PK = 5e-6

# timeline of the amplitude bench: OUT held at vdd/2, then 0.4 V, then vdd - 0.4 V
AMPLITUDE_HOLDS = (("mid", 14e-6, 3e-6), ("low", 18e-6, 2e-6), ("high", 22e-6, 2e-6))
# enable bench: EN crosses half supply at this time
ENABLE_AT = 1.01e-6
ENABLE_STOP = 14e-6
# step bench: 1 to 10 uA, then back, each level held 26 us and read over its last 3 us
STEP_AT = 8.01e-6
STEP_BACK = 34.01e-6
STEP_STOP = 60e-6
STEP_FINAL = 3e-6
# law bench: control points of the loop, in x = 2 Ic / Io
LAW_POINTS = (0.0, 1.16, 2.40)
# AC benches: allowed drift of the operating point from the settled transient
OPERATING_TOLERANCES = {"ib": (0.02, 0.0), "iref": (0.02, 0.0), "vtop": (0.0, 0.01), "in": (0.0, 0.01),
                        "icore": (0.0, 0.01)}


def window(table, stop, length):
    time = table["time"]
    if time[-1] < stop - 1e-9:
        raise MeasureError(f"the run ends at {time[-1]:.3g} s, before {stop:.3g} s")
    inside = (time >= stop - length - 2e-8) & (time <= stop + 1e-12)
    if inside.sum() < 20:
        raise MeasureError("too few points in a window")
    return {name: values[inside] for name, values in table.items()}


def amplitude(folder, iin_pk):
    table = measure.read_table(folder / "amplitude.txt", ["time", "iout", "vcm", "idd", "iin", "idet"])
    levels = {}
    for name, stop, length in AMPLITUDE_HOLDS:
        part = window(table, stop, length)
        cycles = int(round(length / PERIOD))
        levels[name] = measure.settled_amplitude(part["time"], part["iout"], PERIOD, cycles)
    mid = window(table, AMPLITUDE_HOLDS[0][1], AMPLITUDE_HOLDS[0][2])
    cycles = int(round(AMPLITUDE_HOLDS[0][2] / PERIOD))
    levels_db = {name: measure.to_db(value, TARGET_PK) for name, value in levels.items()}
    input_pk = measure.settled_amplitude(mid["time"], mid["iin"], PERIOD, cycles)
    figures = {
        "settled_db": measure.furthest(levels_db.values()),
        "settled_mid_db": levels_db["mid"],
        "settled_low_db": levels_db["low"],
        "settled_high_db": levels_db["high"],
        "thd_pct": measure.thd_percent(mid["time"], mid["iout"], TONE_HZ, cycles),
        "idd_ma": 1e3 * _mean(mid["time"], mid["idd"]),
        "offset_ua": 1e6 * _mean(mid["time"], mid["iout"]),
        "idet_dc_ua": 1e6 * _mean(mid["time"], mid["idet"]),
        "vcm_swing_mv": 1e3 * float(mid["vcm"].max() - mid["vcm"].min()),
        "iin_error_db": measure.to_db(input_pk, iin_pk),
    }
    return figures


def _mean(time, value):
    return float(np.trapezoid(value, time) / (time[-1] - time[0]))


def enable(folder):
    table = measure.read_table(folder / "enable.txt", ["time", "iout"])
    if table["time"][-1] < ENABLE_STOP - 1e-9:
        raise MeasureError("the enable run ends early")
    centres, amplitudes = measure.envelope(table["time"], table["iout"], PERIOD, start=ENABLE_AT,
                                           stride=PERIOD / 4)
    final = float(np.mean(amplitudes[centres > ENABLE_STOP - 3e-6]))
    return {
        "settle_us": 1e6 * measure.settling(centres, amplitudes, ENABLE_AT, final, 1.0),
        "final_db": measure.to_db(final, TARGET_PK),
    }


def step(folder):
    table = measure.read_table(folder / "step.txt", ["time", "iout", "vcm", "iin"])
    if table["time"][-1] < STEP_STOP - 1e-9:
        raise MeasureError("the step run ends early")
    figures = measure.step_response(table["time"], table["iout"], PERIOD, STEP_AT, STEP_BACK, STEP_FINAL)
    before = window(table, STEP_AT - 0.05e-6, 2e-6)
    return {
        "settle_us": 1e6 * figures["settle"],
        "overshoot_db": figures["overshoot_db"],
        "release_us": 1e6 * figures["release"],
        "final_high_db": measure.to_db(figures["final_high"], TARGET_PK),
        "final_low_db": measure.to_db(figures["final_low"], TARGET_PK),
        "vcm_swing_mv": 1e3 * float(np.ptp(table["vcm"][table["time"] >= STEP_AT - 2e-6])),
        "iin_error_db": measure.to_db(
            measure.settled_amplitude(before["time"], before["iin"], PERIOD, 4), 1e-6),
    }


def operating_point(folder):
    """Refuse an AC run whose operating point is not the one that the circuit settles to."""
    table = measure.read_table(folder / "op_check.txt", list(OPERATING_TOLERANCES))
    if len(table["ib"]) != 2:
        raise MeasureError("op_check.txt must hold the operating point and the settled transient")
    operating = {name: values[0] for name, values in table.items()}
    settled = {name: values[1] for name, values in table.items()}
    drift, name = measure.operating_point_drift(operating, settled, OPERATING_TOLERANCES)
    if drift > 1:
        raise MeasureError(f"the operating point is not the running one: {name} is {operating[name]:.4g} "
                           f"against {settled[name]:.4g} after the transient")
    return {"op_drift": drift}


def _law_table(folder):
    table = measure.read_table(folder / "law.txt", ["ictl", "gain_db", "io"])
    io = table["io"][0]
    if io <= 0 or np.any(table["io"] != io):
        raise MeasureError("Io must be one positive value")
    return 2 * (table["ictl"] - io) / io, table["gain_db"]


def law(folder):
    x, gain_db = _law_table(folder)
    span, first, last = measure.best_fit_window(x, gain_db, 1.0)
    span_fine, _, _ = measure.best_fit_window(x, gain_db, 0.5)
    return {"range_db": span, "range_fine_db": span_fine, "range_x_low": float(x[first]),
            "range_x_high": float(x[last]), **operating_point(folder)}


def law_mc(folder):
    x, gain_db = _law_table(folder)
    inside = (x >= -0.4 - 1e-6) & (x <= 2.8 + 1e-6)
    errors = measure.law_errors(x[inside], gain_db[inside], LAW_POINTS)
    return {"error_db": [abs(error) for error in errors], **operating_point(folder)}


def bandwidth(folder):
    table = measure.read_table(folder / "bandwidth.txt", ["frequency", "gain_db"])
    return {"f3db_mhz": measure.f3db(table["frequency"], table["gain_db"]) / 1e6, **operating_point(folder)}


def stability(folder):
    paths = sorted(folder.glob("loop_*.txt"))
    if not paths:
        raise MeasureError("no loop gains in the run")
    figures = {"phase_margin_deg": [], **operating_point(folder)}
    for path in paths:
        table = measure.read_table(path, ["frequency", "t_re", "t_im"])
        margin = measure.phase_margin(table["frequency"], table["t_re"] + 1j * table["t_im"])
        loop = path.stem.removeprefix("loop_")
        figures["phase_margin_deg"].append(margin)
        figures[loop + "_pm_deg"] = margin
        figures[loop + "_dc_gain"] = float(abs(table["t_re"][0] + 1j * table["t_im"][0]))
    return figures


def _environment(name):
    value = os.environ.get(name)
    if value is None:
        raise MeasureError(f"{name} is not set")
    return float(value)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    benches = {"enable": enable, "step": step, "law": law, "law_mc": law_mc, "bandwidth": bandwidth,
               "stability": stability}
    parser.add_argument("bench", choices=["amplitude"] + list(benches))
    parser.add_argument("--folder", default=os.environ.get("SIGNOFF_DIR"))
    args = parser.parse_args(argv)
    if not args.folder:
        sys.exit("post: no run folder (SIGNOFF_DIR or --folder)")
    folder = Path(args.folder)
    try:
        if args.bench == "amplitude":
            figures = amplitude(folder, _environment("SIGNOFF_IIN_PK"))
        else:
            figures = benches[args.bench](folder)
    except MeasureError as error:
        sys.exit(f"post {args.bench}: {error}")
    for name, value in figures.items():
        for item in value if isinstance(value, list) else [value]:
            print(f"{name} = {item:.6g}")


if __name__ == "__main__":
    main()
