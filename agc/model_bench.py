"""Model bench: block runs, the model's fit, and the model against the transistors"""
import argparse
import math
import os
import re
import resource
import shutil
import subprocess
import sys
from pathlib import Path

import numpy as np

from agc import measure, model_fit
from agc.measure import MeasureError

ROOT = Path(__file__).resolve().parent.parent
MODEL_SOURCE = ROOT / "model" / "agc.va"
TONE_HZ = 2e6
POLE_HZ = 10e6
TARGET_PK = 5e-6
IREF_BENCH = 3.226e-6

# timeline of benches/model/core.sp
LAW_RATIOS = [round(0.8 + 0.1 * index, 2) for index in range(17)]
LAW_SEGMENT = 0.75e-6
NONLINEAR_START = 12.75e-6
NONLINEAR_SEGMENT = 0.75e-6
NONLINEAR_CONTROLS = ((1.0, 10.0), (1.6, 3.162), (2.2, 1.0))
NONLINEAR_SCALES = (0.5, 1.0, 2.0, 3.0)
WINDOW = 0.5e-6

# timeline of benches/model/detector.sp
DETECTOR_TONE = 5e-6
DETECTOR_GAIN_WINDOW = (5.0e-6, 5.5e-6)
DETECTOR_SETTLED_WINDOW = (4.5e-6, 5.0e-6)
DETECTOR_STEP_AT = 8.51e-6
DETECTOR_LEVELS = ((8.0e-6, 8.5e-6), (9.5e-6, 10.0e-6))

# timeline of benches/model/integrator.sp
ENABLE_AT = 0.51e-6
CLAMP_HIGH_WINDOW = (2.2e-6, 2.45e-6)
CLAMP_LOW_WINDOW = (6.5e-6, 6.95e-6)
FALL_LARGE = (2.51e-6, 10.0)
RISE = (7.01e-6, 0.0)
REVERSAL_AT = 1.51e-6
REVERSAL_WINDOWS = ((1.0e-6, 1.5e-6), (2.7e-6, 3.5e-6))

# model runs
SETTLE_STOP = 30e-6
SETTLE_WINDOW = 3e-6
MID_SPAN = 3.162e-6

# sharpness of the integrator's error limit, e/(1 + |e/L|^n)^(1/n)
SHARPNESS = 8


def progress(text):
    print(f"model: {text}", flush=True)


def spice_init(header):
    """The kit's compact models for ngspice, found beside the model libraries that the header names."""
    for line in Path(header).read_text().splitlines():
        match = re.match(r"\.lib\s+(\S+/models)/cornerMOSlv\.lib", line)
        if match:
            osdi = Path(match.group(1)).parent / "osdi"
            names = ["psp103.osdi", "psp103_nqs.osdi", "r3_cmc.osdi", "mosvar.osdi"]
            missing = [name for name in names if not (osdi / name).is_file()]
            if missing:
                raise MeasureError(f"{osdi}: no {' '.join(missing)}")
            lines = ["set num_threads=1", "set ng_nomodcheck"] + [f"osdi {osdi / name}" for name in names]
            return "\n".join(lines) + "\n"
    raise MeasureError(f"{header}: no MOS corner library")


def simulate(folder, name, text):
    """Run one deck in batch mode and refuse a run that ngspice reports as failed."""
    deck = folder / f"{name}.sp"
    deck.write_text(text)
    result = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, capture_output=True, text=True)
    log = result.stdout + result.stderr
    (folder / f"{name}.log").write_text(log)
    failures = [line for line in log.splitlines()
                if re.match(r"\s*(Error|.*simulation\(s\) aborted|.*Transient solution failed)", line)]
    if result.returncode != 0 or failures:
        raise MeasureError(f"{name}: ngspice failed ({'; '.join(failures[:3]) or result.returncode})")


def block_deck(name, header, netlist):
    body = (ROOT / "benches" / "model" / f"{name}.sp").read_text().replace("$ROOT", str(ROOT))
    return f"model fit: {name}\n.include {header}\n.include {netlist}\n{body}"


def column(table, name):
    if name not in table:
        raise MeasureError(f"no column {name}")
    return table[name]


def window_mean(time, value, start, stop):
    inside = (time >= start) & (time <= stop)
    if inside.sum() < 3:
        raise MeasureError(f"too few points between {start:.3g} and {stop:.3g} s")
    return float(np.trapezoid(value[inside], time[inside]) / (time[inside][-1] - time[inside][0]))


def crossing(time, value, level, after, falling):
    """First time after a given time where value crosses level in the given direction."""
    inside = time > after
    time, value = time[inside], value[inside]
    above = value > level
    edges = np.nonzero(above[:-1] & ~above[1:] if falling else ~above[:-1] & above[1:])[0]
    if len(edges) == 0:
        raise MeasureError(f"no {'fall' if falling else 'rise'} through {level:.3g} after {after:.3g} s")
    index = edges[0]
    return float(time[index] + (level - value[index]) * (time[index + 1] - time[index])
                 / (value[index + 1] - value[index]))


def core_fit(folder):
    """Gain law, pole, copy ratio and nonlinearity from the core and buffer run."""
    table = measure.read_table(folder / "core.txt", ["time", "iout", "iin", "idet", "iref_pin", "viref", "vin"])
    time = table["time"]
    iref_pin = float(np.mean(table["iref_pin"]))
    law = {"x": [], "gain": [], "tau": []}
    for index, ratio in enumerate(LAW_RATIOS):
        stop = (index + 1) * LAW_SEGMENT
        out_2, out_10 = model_fit.tones(time, table["iout"], stop - WINDOW, stop, [TONE_HZ, POLE_HZ])
        in_2, in_10 = model_fit.tones(time, table["iin"], stop - WINDOW, stop, [TONE_HZ, POLE_HZ])
        gain = abs(out_2 / in_2)
        tau = model_fit.pole_time_constant(abs(out_10 / in_10) / gain, TONE_HZ, POLE_HZ)
        law["x"].append(2 * (ratio - 1))
        law["gain"].append(gain)
        law["tau"].append(tau)
    x = np.array(law["x"])
    gain_2mhz = np.array(law["gain"])
    tau = np.array(law["tau"])
    gain_dc = gain_2mhz * np.sqrt(1 + (2 * math.pi * TONE_HZ * tau) ** 2)
    fitted = slice(0, None, 2)
    coefficients = model_fit.fit_law(x[fitted], gain_dc[fitted])
    tau0, tau1 = model_fit.fit_pole(gain_dc[fitted], tau[fitted])

    amplitudes, fundamentals, seconds, thirds, copies = [], [], [], [], []
    segment = 0
    for ratio, middle in NONLINEAR_CONTROLS:
        rows = ([], [], [], [])
        for scale in NONLINEAR_SCALES:
            stop = NONLINEAR_START + (segment + 1) * NONLINEAR_SEGMENT
            segment += 1
            harmonics = model_fit.tones(time, table["iout"], stop - WINDOW, stop, [TONE_HZ, 2 * TONE_HZ, 3 * TONE_HZ])
            source, = model_fit.tones(time, table["iin"], stop - WINDOW, stop, [TONE_HZ])
            detected, = model_fit.tones(time, table["idet"], stop - WINDOW, stop, [TONE_HZ])
            gain = model_fit.law_value(coefficients, 2 * (ratio - 1))
            # refer the output to the input through the small-signal law at this control
            rows[0].append(1e6 * abs(source))
            rows[1].append(harmonics[0] / gain * 1e6)
            rows[2].append(harmonics[1] / gain * 1e6)
            rows[3].append(harmonics[2] / gain * 1e6)
            copies.append(abs(detected / harmonics[0]))
        amplitudes.append(rows[0])
        fundamentals.append(rows[1])
        seconds.append(rows[2])
        thirds.append(rows[3])
    controls = [2 * (ratio - 1) for ratio, _ in NONLINEAR_CONTROLS]
    c2, log_k = model_fit.fit_nonlinearity(controls, amplitudes, fundamentals, seconds, thirds)

    parameters = {f"law{power}": value for power, value in enumerate(coefficients)}
    parameters.update({f"c2_{power}": value for power, value in enumerate(c2)})
    parameters.update({f"lnk_{power}": value for power, value in enumerate(log_k)})
    parameters.update({"tau0": tau0, "tau1": tau1, "kcopy": float(np.mean(copies)),
                       "viref": float(np.mean(table["viref"])), "vcm": float(np.mean(table["vin"]))})
    return {"parameters": parameters, "iref_pin": iref_pin, "x": x, "gain_2mhz": gain_2mhz, "tau": tau}


def detector_fit(folder):
    table = measure.read_table(folder / "detector.txt", ["time", "iavg"])
    time, iavg = table["time"], table["iavg"]
    mean = window_mean(time, iavg, *DETECTOR_GAIN_WINDOW)
    earlier = window_mean(time, iavg, *DETECTOR_SETTLED_WINDOW)
    if not abs(mean - earlier) <= 0.02 * abs(mean):
        raise MeasureError(f"the detector has not settled on its tone: {earlier:.4g} then {mean:.4g} A")
    gain = model_fit.detector_gain(mean, DETECTOR_TONE)
    before = window_mean(time, iavg, *DETECTOR_LEVELS[0])
    after = window_mean(time, iavg, *DETECTOR_LEVELS[1])
    if not after > 1.5 * before > 0:
        raise MeasureError("the detector does not follow its input step")
    time_63 = crossing(time, iavg, before + 0.632 * (after - before), DETECTOR_STEP_AT, falling=False)
    return {"kdet": gain, "pdet": model_fit.first_order_rate(before, after, time_63 - DETECTOR_STEP_AT)}


def integrator_fit(folder):
    """Balance, rates, error limit, clamps, catches and wake-up of the integrator.

    Rates are of ICTL in units of IREF a second, errors in units of IREF.
    """
    balance_table = measure.read_table(folder / "balance.txt", ["v-sweep", "ratio"])
    balance = crossing(balance_table["v-sweep"], balance_table["ratio"], 1.6, -1.0, falling=True)

    table = measure.read_table(folder / "integrator.txt", ["time", "ratio", "iref_pin"])
    time, ratio = table["time"], table["ratio"]
    high = window_mean(time, ratio, *CLAMP_HIGH_WINDOW)
    low = window_mean(time, ratio, *CLAMP_LOW_WINDOW)
    if not 0 < low < 1.2 < 1.8 < high:
        raise MeasureError(f"clamps at {low:.3g} and {high:.3g} Io do not hold the window 1.2 to 1.8 Io")
    woken = crossing(time, ratio, high / 2, 0.0, falling=False)

    sweep = measure.read_table(folder / "error.txt", ["v-sweep", "error"])
    limit = model_fit.error_limit(sweep["v-sweep"], sweep["error"], balance)

    def limited(error):
        return error / (1 + (error / limit) ** SHARPNESS) ** (1 / SHARPNESS)

    # rates and the error's lag from a reversal of one IREF inside the window
    reversal = measure.read_table(folder / "reversal.txt", ["time", "ratio"])
    down, up, lag = model_fit.reversal(reversal["time"], reversal["ratio"], REVERSAL_AT, *REVERSAL_WINDOWS)
    wi_down = 1.5 * down / limited(1.0)
    wi_up = 1.5 * up / limited(1.0)

    # The clamp lets go late and ICTL then jumps onto its ramp, so the
    # overrun is taken from the ramp drawn back to the clamp, less what the
    # lag and the limit delay it by.
    overruns, check = {}, {}
    for name, (start, level), falling in (("large", FALL_LARGE, True), ("up", RISE, False)):
        first = crossing(time, ratio, 2.0 if falling else 1.2, start, falling)
        second = crossing(time, ratio, 1.4 if falling else 1.8, first, falling)
        slope = 0.6 / (second - first)
        check[name] = 1.5 * slope / limited(abs(balance - level))
        back = first - ((high - 2.0) if falling else (1.2 - low)) / slope
        before = balance - (0.0 if falling else 10.0)
        delay = model_fit.ramp_delay(lag, before, balance - level, limit, SHARPNESS, wi_up, wi_down)
        overruns[name] = max(0.0, (back - start - delay) * slope)

    return {
        "balance": balance,
        "wi_down": wi_down,
        "wi_up": wi_up,
        "err_limit": limit,
        "err_lag": lag,
        "clamp_low": low,
        "clamp_high": high,
        "overrun_high": overruns["large"],
        "overrun_low": overruns["up"],
        "t_wake": max(woken - ENABLE_AT, 1e-9),
        "wi_large": check["large"],
        "iref_pin": float(np.mean(table["iref_pin"][time > 1e-6])),
    }


def model_parameters(core, detector, integrator):
    parameters = dict(core["parameters"])
    parameters.update({"kdet": detector["kdet"], "pdet": detector["pdet"], "io_ratio": 1.5,
                       "err_sharpness": SHARPNESS})
    parameters.update({key: value for key, value in integrator.items() if key not in ("iref_pin", "wi_large")})
    return parameters


def compile_model(folder):
    openvaf = shutil.which("openvaf")
    if openvaf is None:
        raise MeasureError("openvaf is not on the path")
    result = subprocess.run([openvaf, str(MODEL_SOURCE), "-o", str(folder / "agc.osdi")],
                            capture_output=True, text=True)
    (folder / "openvaf.log").write_text(result.stdout + result.stderr)
    if result.returncode != 0 or not (folder / "agc.osdi").is_file():
        raise MeasureError("openvaf failed on the model, see openvaf.log")


def model_deck(title, vdd, temp, body, control):
    return (f"{title}\n.param vdd={vdd}\n.temp {temp}\n.include model_params.inc\nvdd vdd 0 {{vdd}}\n{body}\n"
            f".control\npre_osdi agc.osdi\nset num_threads=1\n{control}\n.endc\n.end\n")


def reference_and_load(suffix):
    """The macro benches' reference, Norton input shunt and channel filter input, one set a copy."""
    return (f"iref{suffix} 0 iref_src{suffix} {IREF_BENCH}\nrref{suffix} iref_src{suffix} 0 20meg\n"
            f"cref{suffix} iref_src{suffix} 0 10p\nvref{suffix} iref_src{suffix} iref{suffix} 0\n"
            f"vin{suffix} in_src{suffix} in{suffix} 0\nrsh{suffix} in_src{suffix} vcm{suffix} 100k\n"
            f"csh{suffix} in_src{suffix} vcm{suffix} 1p\n"
            f"rload{suffix} out{suffix} hold{suffix} 1k\ncload{suffix} out{suffix} 0 2p\n"
            f"vhold{suffix} hold{suffix} 0 {{vdd/2}}\n")


def model_law(folder, vdd, temp, controls):
    """Gain at 2 MHz of the model with ICTL held at each of the given currents."""
    body, gains = [], []
    for index, ictl in enumerate(controls):
        body.append(reference_and_load(index))
        body.append(f"iin{index} in_src{index} 0 dc 0 ac 1")
        body.append(f"n{index} vdd 0 vdd in{index} vcm{index} iref{index} out{index} agcmodel ictl_force={ictl:.9g}")
        gains.append(f"let gain{index} = mag(vhold{index}#branch) / mag(vin{index}#branch)")
    names = " ".join(f"$&gain{index}" for index in range(len(controls)))
    control = "ac lin 1 2meg 2meg\n" + "\n".join(gains) + f'\necho "{names}" > model_law.txt'
    simulate(folder, "model_law", model_deck("model gain law", vdd, temp, "\n".join(body), control))
    values = (folder / "model_law.txt").read_text().split()
    if len(values) != len(controls):
        raise MeasureError("model_law.txt: one gain a control current expected")
    try:
        return np.array([float(value) for value in values])
    except ValueError:
        raise MeasureError("model_law.txt: unparsed gain") from None


def model_settled(folder, vdd, temp, amplitude=MID_SPAN, stop=SETTLE_STOP):
    """Output amplitude and THD of the model's own loop over the last 3 us before stop, enabled at 0.2 us."""
    body = (reference_and_load("") + f"ven en_drive 0 pwl(0 0 0.2u 0 0.22u {{vdd}})\nren en_drive en 1k\n"
            f"iin in_src 0 sin(0 {amplitude:.6g} 2meg)\nnagc vdd 0 en in vcm iref out agcmodel")
    control = (f"tran 5n {stop:.6g} 0 5n\nlet iout = -vhold#branch\nset wr_singlescale\nset wr_vecnames\n"
               "wrdata model_settle.txt iout")
    simulate(folder, "model_settle", model_deck("model settled level", vdd, temp, body, control))
    table = measure.read_table(folder / "model_settle.txt", ["time", "iout"])
    time, iout = table["time"], table["iout"]
    part = time >= stop - SETTLE_WINDOW - 2e-8
    cycles = int(round(SETTLE_WINDOW * TONE_HZ))
    return (measure.settled_amplitude(time[part], iout[part], 1 / TONE_HZ, cycles),
            measure.thd_percent(time[part], iout[part], TONE_HZ, cycles))


def environment(name):
    value = os.environ.get(name)
    if not value:
        raise MeasureError(f"{name} is not set")
    return value


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--folder", default=os.environ.get("SIGNOFF_DIR"))
    parser.add_argument("--refit", action="store_true", help="fit again from the block runs already in the folder")
    args = parser.parse_args(argv)
    try:
        if not args.folder:
            raise MeasureError("no run folder (SIGNOFF_DIR or --folder)")
        folder = Path(args.folder)
        vdd, temp = float(environment("SIGNOFF_VDD")), float(environment("SIGNOFF_TEMP"))
        if not args.refit:
            header, netlist = environment("SIGNOFF_HEADER"), environment("SIGNOFF_NETLIST")
            (folder / ".spiceinit").write_text(spice_init(header))
            for name, what in (("core", "extracted core and buffer, law and amplitude sweeps"),
                               ("detector", "detector alone, gain and pole"),
                               ("integrator", "integrator alone, rates, clamps and balance")):
                progress(f"simulating the {what}")
                simulate(folder, name, block_deck(name, header, netlist))

        progress("fitting the model")
        core = core_fit(folder)
        integrator = integrator_fit(folder)
        parameters = model_parameters(core, detector_fit(folder), integrator)
        (folder / "model_params.inc").write_text(model_fit.model_card("agcmodel", parameters))
        compile_model(folder)

        progress("running the model's gain law at the control currents of the transistor run")
        controls = [ratio * 1.5 * core["iref_pin"] for ratio in LAW_RATIOS]
        model_gain = model_law(folder, vdd, temp, controls)
        checked = slice(1, None, 2)
        fitted = slice(0, None, 2)
        error = model_fit.law_error_db(core["gain_2mhz"][checked], model_gain[checked])
        fit_error = model_fit.law_error_db(core["gain_2mhz"][fitted], model_gain[fitted])

        progress("running the model's loop at mid-span")
        settled, thd = model_settled(folder, vdd, temp)
    except MeasureError as failure:
        sys.exit(f"model: {failure}")

    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    progress(f"ngspice and openvaf used {usage.ru_utime + usage.ru_stime:.0f} s of CPU")
    figures = {
        "law_error_db": error,
        "law_fit_error_db": fit_error,
        "settled_ua": 1e6 * settled,
        "settled_db": measure.to_db(settled, TARGET_PK),
        "thd_pct": thd,
        "gain_top_db": 20 * math.log10(core["gain_2mhz"][-1]),
        "gain_bottom_db": 20 * math.log10(core["gain_2mhz"][0]),
        "pole_top_mhz": 1e-6 / (2 * math.pi * max(core["tau"][-1], 1e-12)),
        "detector_gain": parameters["kdet"],
        "detector_pole_mrads": 1e-6 * parameters["pdet"],
        "integrator_down_mrads": 1e-6 * parameters["wi_down"],
        "integrator_up_mrads": 1e-6 * parameters["wi_up"],
        "integrator_large_mrads": 1e-6 * integrator["wi_large"],
        "error_limit_iref": parameters["err_limit"],
        "error_lag_us": 1e6 * parameters["err_lag"],
        "clamp_low_io": parameters["clamp_low"],
        "clamp_high_io": parameters["clamp_high"],
        "wake_us": 1e6 * parameters["t_wake"],
    }
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")


if __name__ == "__main__":
    main()
