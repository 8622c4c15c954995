#!/usr/bin/env python3
"""Block benches and the mid-span loop at the crossings of the specification's ranges"""
import argparse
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
    (["startup", "law", "detector", "integrator", "stability"], []),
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

    sections = []
    for corner, words in CORNERS.items():
        rows, notes = [], []
        for index, (benches, extra) in enumerate(RUNS):
            folder = args.out / f"{corner}_{index}"
            print(f"crossings: {corner}: {' '.join(benches)}", flush=True)
            command = ["signoff", "sim", CONFIG, *benches, "--corner", corner, "--samples", "0",
                       "-j", str(args.cores), "--out", str(folder), *extra]
            result = subprocess.run(command, cwd=ROOT, capture_output=True, text=True)
            (args.out / f"{corner}_{index}.log").write_text(result.stdout + result.stderr)
            found = table_rows(folder / "spec" / "table.md")
            if found is None:
                notes.append(f"``{' '.join(benches)}`` wrote no table (exit {result.returncode})")
                continue
            rows += found
            notes += [line.strip() for line in result.stdout.splitlines() if "no value" in line]
        sections.append((corner, words, rows, notes))

    lines = ["Crossings", "=========", "",
             "Each block's shortest bench and the whole loop at mid-span (2 MHz tone, 3.16 uA peak)",
             "were run on the schematic at the crossings of the specification's ranges, outside CI,",
             f"by ``make crossings`` (``signoff sim {CONFIG}``). The tables are signoff's own,",
             "one for each crossing, and keep every row that was missed.", ""]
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
