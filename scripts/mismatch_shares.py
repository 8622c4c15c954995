#!/usr/bin/env python3
"""Gain-law error by device group, with mismatch on one group at a time"""
import argparse
import csv
import re
import shutil
import subprocess
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
DEVICE = re.compile(r"^(x\S+)\s.*\b(sg13_lv_nmos|sg13_lv_pmos|rppd|cap_cmim)\b", re.IGNORECASE)

# instance names of agc_core.spice, as cells/agc_core_netlist.py types them out
GROUPS = {
    "squaring cells": ("agc_sqcell", r".*"),
    "control copies B +- Ic": ("agc_core", r"xm(d|dc)ctl|xm(n|nc)yp\d?|xm(d|dc)yp|xm(p|pc)yn|xmyn|xm(n|nc|p|pc)ybp\d?|xm(d|dc)ybp"
                               r"|xm(p|pc)ybn|xmybn|xmya\d|xm(p|pc)yb\d|xmyc\d|xm(p|pc)yd\d"),
    "signal copies B + X": ("agc_core", r"xm(d|dc)s[1-4]$|xm(p|pc)x[acn]\d|xmx[nbd]\d"),
    "weight mirrors": ("agc_core", r"xm(d|dc|p|pc)[qp][1-4]$|xm(d|dc|n|nc)n[1-4]$|xm(p|pc)zb|xm(d|dc)z$|xm(n|nc)z$"
                       r"|xm(p|pc)zo"),
    "Io: VTOP replica and IREF line": ("agc_core", r"xmv[sp1-4]$|xm(p|pc|d|dc)ni$"),
    "output mirror": ("agc_core", r"xm(d|dc)s0|xm(p|pc)o$|xm(n|nc)s0b|xm(n|nc)o$"),
    "input follower and VCM replica": ("agc_core", r"xm(p|pc)(fb|rb|vb)|xmf[xy]|xmh[xy]\d|xmr[xy]|xmbx|xrbl|xccr|xcvb"),
    "bias, buffer and detector": (("agc_bias", "agc_buffer", "agc_detector"), r".*"),
}


def quiet(line):
    return line.rstrip("\n") + " mm_ok=0\n"


def write_variant(cells, folder, group):
    """Copy the cells, with mismatch switched off on every kit device outside the group."""
    cells_of_group, pattern = GROUPS[group]
    if isinstance(cells_of_group, str):
        cells_of_group = (cells_of_group,)
    keep = re.compile(pattern, re.IGNORECASE)
    folder.mkdir(parents=True, exist_ok=True)
    matched = 0
    for source in sorted(cells.glob("*.spice")):
        lines = []
        for line in source.read_text().splitlines(keepends=True):
            found = DEVICE.match(line)
            if found and source.stem in cells_of_group and keep.fullmatch(found.group(1)):
                matched += 1
                lines.append(line)
            elif found:
                lines.append(quiet(line))
            else:
                lines.append(line)
        (folder / source.name).write_text("".join(lines))
    if matched == 0:
        raise SystemExit(f"mismatch_shares: group '{group}' matches no device")
    return matched


def errors(values_csv):
    """Law errors of each sample from a run's values table."""
    samples = {}
    with open(values_csv) as handle:
        for row in csv.DictReader(handle):
            if row["row"] != "law_mismatch":
                continue
            samples.setdefault(row["where"], []).append(float(row["value"]))
    if not samples or any(len(values) != 3 for values in samples.values()):
        raise SystemExit(f"mismatch_shares: {values_csv} does not hold three law errors a sample")
    return np.array(list(samples.values()))


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--samples", type=int, default=30)
    parser.add_argument("--cores", type=int, default=2)
    parser.add_argument("--out", type=Path, default=ROOT / "build" / "shares")
    parser.add_argument("--groups", nargs="*", default=list(GROUPS))
    args = parser.parse_args()

    rows = []
    for group in args.groups:
        key = re.sub(r"[^a-z0-9]+", "_", group.lower()).strip("_")
        folder = args.out / key
        shutil.rmtree(folder, ignore_errors=True)
        count = write_variant(ROOT / "cells", folder / "cells", group)
        print(f"mismatch_shares: {group}, {count} devices with mismatch", flush=True)
        # the schematic, because the groups are chosen by instance in the cells' netlists
        command = ["signoff", "sim", "signoff/agc.toml", "law_mc", "--schematic", "--corner", "tt", "--samples",
                   str(args.samples), "-j", str(args.cores), "-D", f"cells={folder / 'cells'}",
                   "--out", str(folder / "run")]
        result = subprocess.run(command, cwd=ROOT, capture_output=True, text=True)
        (folder / "run.log").write_text(result.stdout + result.stderr)
        values = errors(folder / "run" / "spec" / "values.csv")
        worst = values.max(axis=1)
        rows.append((group, count, np.sqrt((values ** 2).mean(axis=0)), float(worst.max()), int((worst > 1.0).sum())))
        print(f"mismatch_shares: {group}, worst {rows[-1][3]:.2f} dB", flush=True)

    print()
    print("| Group | Devices | rms error at x = 0, 1.16, 2.40 (dB) | Worst (dB) | Samples over 1 dB |")
    print("|---|---|---|---|---|")
    for group, count, sigma, worst, over in rows:
        spread = ", ".join(f"{value:.3f}" for value in sigma)
        print(f"| {group} | {count} | {spread} | {worst:.2f} | {over} |")
    return 0


if __name__ == "__main__":
    sys.exit(main())
