#!/usr/bin/env python3
"""gm/ID tables for sg13_lv devices"""
import argparse
import os
import subprocess
import sys
from pathlib import Path

import numpy as np

LENGTHS_UM = [0.13, 0.18, 0.25, 0.35, 0.5, 0.75, 1.0, 1.5, 2.0, 3.0, 5.0, 10.0]
WIDTH_UM = 5.0
VDS = 0.6
CORNERS = {"tt": ("mos_tt", 27), "ss_cold": ("mos_ss", -20), "ff_hot": ("mos_ff", 85)}
TABLE_GMID = [5, 8, 10, 12, 15, 18, 20]
COLUMNS = ["l_um", "vgs", "id", "gm", "gds", "cgg", "vth"]


def deck(device, library, temp, out):
    sign = 1 if device == "nmos" else -1
    inst = f"n.xm.nsg13_lv_{device}"
    lengths = " ".join(f"{length}u" for length in LENGTHS_UM)
    vectors = " ".join(f"@{inst}[{name}]" for name in ("gm", "gds", "cgg", "vth"))
    return f"""gm/ID sweep {device}
.lib cornerMOSlv.lib {library}
.temp {temp}
xm d g 0 0 sg13_lv_{device} w={WIDTH_UM}u l=1u
vd d 0 {sign * VDS}
vg g 0 0
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save i(vd) {vectors}
let index = 0
foreach length {lengths}
  alter @{inst}[l]=$length
  dc vg 0 {sign * 1.2} {sign * 0.01}
  let id = {-sign}*i(vd)
  let ltag = id*0 + $length
  wrdata {out}_$&index id {" ".join(f"@{inst}[{n}]" for n in ("gm", "gds", "cgg", "vth"))} ltag
  let index = index + 1
end
.endc
.end
"""


def sweep(device, corner, folder):
    library, temp = CORNERS[corner]
    folder.mkdir(parents=True, exist_ok=True)
    stem = folder / f"raw_{device}_{corner}"
    path = folder / f"{device}_{corner}.sp"
    path.write_text(deck(device, library, temp, stem.name))
    env = dict(os.environ, PDK="ihp-sg13g2")
    spiceinit = Path(env["PDK_ROOT"]) / "ihp-sg13g2/libs.tech/ngspice/.spiceinit"
    (folder / ".spiceinit").write_text(spiceinit.read_text())
    run = subprocess.run(["ngspice", "-b", path.name], cwd=folder, env=env,
                         capture_output=True, text=True, timeout=600)
    if run.returncode != 0 or "rror" in run.stdout + run.stderr:
        sys.exit(f"gmid: ngspice failed for {device} {corner}\n{run.stdout[-2000:]}{run.stderr[-2000:]}")
    rows = []
    for index, length in enumerate(LENGTHS_UM):
        data = np.loadtxt(folder / f"{stem.name}_{index}", skiprows=1)
        if data.ndim != 2 or data.shape[1] != 7:
            sys.exit(f"gmid: unexpected columns in {stem.name}_{index}")
        vgs, drain, gm, gds, cgg, vth, ltag = data.T
        if not np.allclose(ltag * 1e6, length):
            sys.exit(f"gmid: length tag {ltag[0]} differs from {length} um")
        rows.append(np.column_stack([np.full_like(vgs, length), np.abs(vgs), drain, gm, gds, cgg, np.abs(vth)]))
    return np.vstack(rows)


def derived(table):
    drain = np.maximum(table[:, 2], 1e-30)
    gm = table[:, 3]
    return {
        "gmid": gm / drain,
        "jd": drain / WIDTH_UM,
        "ft": gm / (2 * np.pi * np.maximum(table[:, 5], 1e-30)),
        "gain": gm / np.maximum(table[:, 4], 1e-30),
    }


def summary(device, corner, table):
    lines = [f"{device} {corner}: W = {WIDTH_UM} um, |VDS| = {VDS} V",
             "  L/um  gm/ID   ID/W uA/um   VGS/V   VT/V   fT/MHz  gm/gds"]
    values = derived(table)
    for length in LENGTHS_UM:
        rows = table[:, 0] == length
        gmid = values["gmid"][rows]
        peak = int(np.argmax(gmid))
        for target in TABLE_GMID:
            # take the strong-inversion side of the curve
            side = np.arange(len(gmid)) > peak
            if not np.any(side) or target < gmid[side].min() or target > gmid[side].max():
                continue
            order = np.argsort(gmid[side])
            pick = lambda column: float(np.interp(target, gmid[side][order], column[rows][side][order]))
            lines.append(f"  {length:5.2f} {target:5.0f} {pick(values['jd']) * 1e6:11.3f}"
                         f" {pick(table[:, 1]):8.3f} {pick(table[:, 6]):6.3f}"
                         f" {pick(values['ft']) / 1e6:8.0f} {pick(values['gain']):7.1f}")
    return "\n".join(lines)


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--out", default="build/gmid")
    parser.add_argument("--corners", nargs="*", default=list(CORNERS))
    args = parser.parse_args()
    folder = Path(args.out)
    text = []
    for corner in args.corners:
        for device in ("nmos", "pmos"):
            print(f"gmid: sweeping {device} at {corner}", flush=True)
            table = sweep(device, corner, folder)
            values = derived(table)
            header = ",".join(COLUMNS + list(values))
            np.savetxt(folder / f"{device}_{corner}.csv",
                       np.column_stack([table] + list(values.values())),
                       delimiter=",", header=header, comments="", fmt="%.6g")
            text.append(summary(device, corner, table))
    (folder / "tables.txt").write_text("\n\n".join(text) + "\n")
    print(f"gmid: wrote {folder}/tables.txt and one CSV for each device and corner")


if __name__ == "__main__":
    main()
