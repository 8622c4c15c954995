#!/usr/bin/env python3
"""Block benches, the mid-span loop and the input step at the crossings of the specification's ranges"""
import argparse
import concurrent.futures
import itertools
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
CONFIG = "benches/crossings/crossings.toml"
PROCESSES = ("tt", "ss", "ff")
TEMPERATURES = {"cold": -20, "hot": 85}
SUPPLIES = {"low": 1.08, "high": 1.32}
PASSIVES = {"wcs": "worst-case passives", "bcs": "best-case passives"}
# crossings where every block's shortest bench runs; the step runs at all of them
BLOCK_CROSSINGS = ("ss_cold_low_wcs", "ss_cold_low_bcs", "ff_hot_low_wcs", "ff_hot_low_bcs")
BLOCK_RUNS = (
    (["startup"], []), (["law"], []), (["detector"], []), (["integrator"], []), (["stability"], []),
    (["amplitude"], ["--at", "iin_pk=3.162e-6"]),
)
STEP_RUN = (["step"], [])


def crossings():
    """Name, words and corner settings of every crossing of process, temperature, supply and passives."""
    found = {}
    for process, (cold_hot, temp), (low_high, vdd), (passives, words) in itertools.product(
            PROCESSES, TEMPERATURES.items(), SUPPLIES.items(), PASSIVES.items()):
        name = f"{process}_{cold_hot}_{low_high}_{passives}"
        found[name] = (f"{process}, {temp} C, {vdd} V, {words}",
                       {"process": process, "vdd": vdd, "temp": temp, "res": passives, "cap": passives,
                        "hbt": passives})
    return found


def write_config(path, corners):
    lines = ["# Crossings of the specification's ranges, run outside CI by make crossings",
             "# Written by scripts/crossings.py", 'include = "signoff/agc.toml"', ""]
    for name, (_, settings) in corners.items():
        lines += ["[[corner]]", f'name = "{name}"']
        lines += [f'{key} = "{value}"' if isinstance(value, str) else f"{key} = {value}"
                  for key, value in settings.items()]
        lines.append("")
    path.write_text("\n".join(lines))


def table_rows(path):
    """Rows of a table.md that signoff sim wrote, without its header."""
    if not path.is_file():
        return None
    lines = [line for line in path.read_text().splitlines() if line.startswith("|")]
    return lines[2:]


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--cores", type=int, default=2)
    parser.add_argument("--out", type=Path, default=ROOT / "build" / "crossings")
    parser.add_argument("--doc", type=Path, default=ROOT / "doc" / "crossings.rst")
    args = parser.parse_args()
    corners = crossings()
    write_config(ROOT / CONFIG, corners)
    print(f"crossings: wrote {CONFIG} with {len(corners)} crossings", flush=True)

    def run(corner, index, benches, extra):
        folder = args.out / f"{corner}_{index}"
        print(f"crossings: {corner}: {' '.join(benches)}", flush=True)
        command = ["signoff", "sim", CONFIG, *benches, "--corner", corner, "--samples", "0",
                   "-j", "1", "--out", str(folder), *extra]
        result = subprocess.run(command, cwd=ROOT, capture_output=True, text=True)
        (args.out / f"{corner}_{index}.log").write_text(result.stdout + result.stderr)
        return result, table_rows(folder / "spec" / "table.md")

    # one signoff sim for each crossing and bench group, --cores of them at a time
    runs = {corner: (BLOCK_RUNS + (STEP_RUN,) if corner in BLOCK_CROSSINGS else (STEP_RUN,)) for corner in corners}
    args.out.mkdir(parents=True, exist_ok=True)
    with concurrent.futures.ThreadPoolExecutor(max_workers=args.cores) as pool:
        futures = {(corner, index): pool.submit(run, corner, index, benches, extra)
                   for corner, groups in runs.items() for index, (benches, extra) in enumerate(groups)}

    def collect(corner):
        rows, notes = [], []
        for index, (benches, extra) in enumerate(runs[corner]):
            result, found = futures[(corner, index)].result()
            if found is None:
                notes.append(f"{corner}: ``{' '.join(benches)}`` wrote no table (exit {result.returncode})")
                continue
            rows += found
            notes += [f"{corner}: {line.strip()}" for line in result.stdout.splitlines() if "no value" in line]
        return rows, notes

    commit = subprocess.run(["git", "describe", "--always", "--dirty"], cwd=ROOT, capture_output=True,
                            text=True).stdout.strip() or "unknown"
    lines = ["Crossings", "=========", "",
             "Each block's shortest bench, the whole loop at mid-span (2 MHz tone, 3.16 uA peak) and the",
             "1 to 10 uA input step were run at the crossings of the specification's ranges, outside CI,",
             f"by ``make crossings`` (``signoff sim {CONFIG}``) on commit {commit}: the gain",
             "core extracted from its layout, the other blocks as schematics. The tables are signoff's",
             "own and keep every row that was missed. A row with a temperature list runs at both ends",
             "of the range at the crossing's process and supply. The block benches ran at four",
             "crossings, and the step at all of them. A crossing's name gives its process, its",
             "temperature (cold -20 C, hot 85 C), its supply (low 1.08 V, high 1.32 V) and its passives.", ""]

    def section(title, rows, notes):
        lines.extend([title, "-" * len(title), "", "::", ""])
        lines.extend([f"   {row}" for row in rows] or ["   (no rows)"])
        lines.append("")
        lines.extend(f"* {note}" for note in notes)
        if notes:
            lines.append("")

    for corner in BLOCK_CROSSINGS:
        section(f"{corner}: {corners[corner][0]}", *collect(corner))
    step_rows, step_notes = [], []
    for corner in corners:
        if corner not in BLOCK_CROSSINGS:
            rows, notes = collect(corner)
            step_rows += rows
            step_notes += notes
    section("Input step at the other crossings", step_rows, step_notes)
    args.doc.write_text("\n".join(lines))
    print(f"crossings: wrote {args.doc}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
