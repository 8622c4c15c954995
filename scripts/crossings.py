#!/usr/bin/env python3
"""Block benches and the mid-span loop at the crossings of the specification's ranges"""
import argparse
import concurrent.futures
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
CONFIG = "benches/crossings/crossings.toml"
CORNERS = {
    "ss_cold_wcs": "ss, -20 C, 1.08 V, worst-case passives",
    "ss_cold_bcs": "ss, -20 C, 1.08 V, best-case passives",
    "ff_hot_low_wcs": "ff, 85 C, 1.08 V, worst-case passives",
    "ff_hot_low_bcs": "ff, 85 C, 1.08 V, best-case passives",
}
# shortest bench of each block, then the whole loop at mid-span
RUNS = (
    (["startup"], []), (["law"], []), (["detector"], []), (["integrator"], []), (["stability"], []),
    (["amplitude"], ["--at", "iin_pk=3.162e-6"]),
)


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

    def run(corner, index, benches, extra):
        folder = args.out / f"{corner}_{index}"
        print(f"crossings: {corner}: {' '.join(benches)}", flush=True)
        command = ["signoff", "sim", CONFIG, *benches, "--corner", corner, "--samples", "0",
                   "-j", "1", "--out", str(folder), *extra]
        result = subprocess.run(command, cwd=ROOT, capture_output=True, text=True)
        (args.out / f"{corner}_{index}.log").write_text(result.stdout + result.stderr)
        return result, table_rows(folder / "spec" / "table.md")

    # one signoff sim for each crossing and bench group, --cores of them at a time
    args.out.mkdir(parents=True, exist_ok=True)
    with concurrent.futures.ThreadPoolExecutor(max_workers=args.cores) as pool:
        futures = {(corner, index): pool.submit(run, corner, index, benches, extra)
                   for corner in CORNERS for index, (benches, extra) in enumerate(RUNS)}
    sections = []
    for corner, words in CORNERS.items():
        rows, notes = [], []
        for index, (benches, extra) in enumerate(RUNS):
            result, found = futures[(corner, index)].result()
            if found is None:
                notes.append(f"``{' '.join(benches)}`` wrote no table (exit {result.returncode})")
                continue
            rows += found
            notes += [line.strip() for line in result.stdout.splitlines() if "no value" in line]
        sections.append((corner, words, rows, notes))

    commit = subprocess.run(["git", "describe", "--always", "--dirty"], cwd=ROOT, capture_output=True,
                            text=True).stdout.strip() or "unknown"
    lines = ["Crossings", "=========", "",
             "Each block's shortest bench and the whole loop at mid-span (2 MHz tone, 3.16 uA peak)",
             "were run at the crossings of the specification's ranges, outside CI, by ``make crossings``",
             f"(``signoff sim {CONFIG}``) on commit {commit}: the gain core extracted from its",
             "layout, the other blocks as schematics. The tables are signoff's own, one for each",
             "crossing, and keep every row that was missed. A row with a temperature list runs at both",
             "ends of the range at the crossing's process and supply.", ""]
    for corner, words, rows, notes in sections:
        title = f"{corner}: {words}"
        lines += [title, "-" * len(title), "", "::", ""]
        lines += [f"   {row}" for row in rows] or ["   (no rows)"]
        lines.append("")
        for note in notes:
            lines += [f"* {note}"]
        if notes:
            lines.append("")
    args.doc.write_text("\n".join(lines))
    print(f"crossings: wrote {args.doc}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
