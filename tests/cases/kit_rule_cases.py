#!/usr/bin/env python3
"""Small layouts for the kit-rule measurement, each with a known answer"""
import sys
from pathlib import Path

import gdstk

ACTIV, PSD = (1, 0), (14, 0)
METAL1, METAL2, METAL3, TOPMETAL2 = (8, 0), (10, 0), (30, 0), (134, 0)


def box(cell, layer, x0, y0, x1, y1):
    cell.add(gdstk.rectangle((x0, y0), (x1, y1), layer=layer[0], datatype=layer[1]))


def device_and_tie(cell, reach=10.0):
    """A tie at the origin and N+ Activ whose far end lies reach um from the tie's edge."""
    box(cell, ACTIV, 0, 0, 1, 1)
    box(cell, PSD, -0.2, -0.2, 1.2, 1.2)
    box(cell, ACTIV, 3, 0, 1 + reach, 1)


def lines(cell, layer, width, length, gaps, y=5.0):
    """Parallel vertical lines of one width, spaced by the given gaps from left to right."""
    x = 0.0
    box(cell, layer, x, y, x + width, y + length)
    for gap in gaps:
        x += width + gap
        box(cell, layer, x, y, x + width, y + length)


def case_pass(cell):
    device_and_tie(cell, 12)
    lines(cell, METAL1, 0.5, 3, [0.25])
    lines(cell, METAL2, 0.5, 3, [0.3], y=10)


def case_lu_b_far(cell):
    device_and_tie(cell, 25)


def case_metal1_close(cell):
    device_and_tie(cell)
    lines(cell, METAL1, 0.5, 3, [0.20])


def case_metal3_close(cell):
    device_and_tie(cell)
    lines(cell, METAL3, 0.5, 3, [0.20])


def case_very_wide_close(cell):
    device_and_tie(cell)
    lines(cell, METAL2, 12, 12, [0.5])


def case_topmetal2_close(cell):
    device_and_tie(cell)
    lines(cell, TOPMETAL2, 6, 60, [4])


def case_two_gaps_wide_first(cell):
    device_and_tie(cell)
    lines(cell, METAL1, 0.5, 3, [0.20, 0.15])


def case_two_gaps_narrow_first(cell):
    device_and_tie(cell)
    lines(cell, METAL1, 0.5, 3, [0.15, 0.20])


def case_short_run(cell):
    device_and_tie(cell)
    lines(cell, METAL1, 0.5, 0.8, [0.1])


def case_narrow_lines(cell):
    device_and_tie(cell)
    lines(cell, METAL1, 0.3, 3, [0.1])


CASES = {name.removeprefix("case_"): function for name, function in dict(globals()).items()
         if name.startswith("case_")}


def write_cases(folder):
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    paths = {}
    for name, function in CASES.items():
        library = gdstk.Library()
        cell = library.new_cell(name)
        function(cell)
        paths[name] = folder / f"{name}.gds"
        library.write_gds(str(paths[name]))
    return paths


if __name__ == "__main__":
    for name, path in write_cases(sys.argv[1] if len(sys.argv) > 1 else "build/kit_rule_cases").items():
        print(f"kit_rule_cases: wrote {path}")
