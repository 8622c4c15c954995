"""Latch-up tie distance and wide-line spacing of a drawn cell"""
import argparse
import sys
from dataclasses import dataclass
from pathlib import Path

import gdstk
import numpy as np

ACTIV, PSD, NWELL = (1, 0), (14, 0), (31, 0)
METALS = {"Metal1": (8, 0), "Metal2": (10, 0), "Metal3": (30, 0), "Metal4": (50, 0), "Metal5": (67, 0),
          "TopMetal2": (134, 0)}
LU_B_UM = 20.0
# resolution of the tie-distance search, in um
STEP_UM = 0.005


@dataclass(frozen=True)
class WideRule:
    name: str
    layers: tuple
    width: float
    run: float
    space: float


WIDE_RULES = (
    WideRule("Metal1 wide", ("Metal1",), 0.3, 1.0, 0.22),
    WideRule("Metal2-5 wide", ("Metal2", "Metal3", "Metal4", "Metal5"), 0.39, 1.0, 0.24),
    WideRule("Metal1-5 very wide", ("Metal1", "Metal2", "Metal3", "Metal4", "Metal5"), 10.0, 10.0, 0.6),
    WideRule("TopMetal2 wide", ("TopMetal2",), 5.0, 50.0, 5.0),
)


class RuleError(RuntimeError):
    """A layout that cannot be measured"""


def read(path):
    """Flattened polygons of the top cell, by (layer, datatype)."""
    path = Path(path)
    if not path.is_file():
        raise RuleError(f"{path}: missing")
    try:
        library = gdstk.read_gds(str(path))
    except Exception as error:  # gdstk raises plain errors on a damaged stream
        raise RuleError(f"{path}: unreadable GDS ({error})") from None
    tops = library.top_level()
    if len(tops) != 1:
        raise RuleError(f"{path}: {len(tops)} top cells, one expected")
    shapes = {}
    for polygon in tops[0].get_polygons():
        shapes.setdefault((polygon.layer, polygon.datatype), []).append(polygon)
    return shapes


def merge(polygons):
    return gdstk.boolean(polygons, [], "or") if polygons else []


def lu_b_distance(shapes):
    """Largest distance in um from any part of N+ Activ outside NWell to a substrate tie."""
    activ, psd, nwell = (shapes.get(key, []) for key in (ACTIV, PSD, NWELL))
    nplus = gdstk.boolean(gdstk.boolean(activ, psd, "not"), nwell, "not")
    if not nplus:
        raise RuleError("no N+ Activ outside NWell to measure")
    ties = gdstk.boolean(gdstk.boolean(activ, psd, "and"), nwell, "not")
    if not ties:
        raise RuleError("no substrate tie in the cell")

    def covered(distance):
        grown = gdstk.offset(ties, distance, join="round", tolerance=STEP_UM / 4)
        return not gdstk.boolean(nplus, grown, "not")

    if covered(0.0):
        return 0.0
    low, high = 0.0, 1.0
    while not covered(high):
        low, high = high, 2 * high
        if high > 1e4:
            raise RuleError("the tie search did not close")
    while high - low > STEP_UM:
        middle = (low + high) / 2
        low, high = (low, middle) if covered(middle) else (middle, high)
    return high


def _edges(polygons):
    """Axis-parallel edges with their outward side, as arrays (x0, y0, x1, y1, nx, ny)."""
    rows = []
    for polygon in polygons:
        points = polygon.points
        sign = 1.0 if _signed_area(points) > 0 else -1.0
        following = np.roll(points, -1, axis=0)
        for (x0, y0), (x1, y1) in zip(points, following):
            dx, dy = x1 - x0, y1 - y0
            if abs(dx) > 1e-9 and abs(dy) > 1e-9:
                raise RuleError(f"an edge at ({x0:.3f}, {y0:.3f}) is not axis-parallel")
            if abs(dx) < 1e-9 and abs(dy) < 1e-9:
                continue
            length = np.hypot(dx, dy)
            rows.append((x0, y0, x1, y1, sign * dy / length, -sign * dx / length))
    return np.array(rows).reshape(-1, 6)


def _signed_area(points):
    x, y = points[:, 0], points[:, 1]
    return 0.5 * float(np.dot(x, np.roll(y, -1)) - np.dot(np.roll(x, -1), y))


def least_wide_space(polygons, rule):
    """Least space beside a line wider than rule.width over a parallel run above rule.run, or None."""
    merged = merge(polygons)
    half = rule.width / 2 + 0.0005
    least = None
    for index, shape in enumerate(merged):
        core = gdstk.offset([shape], -half, join="miter")
        if not core:
            continue
        # grow back a little past the line and clip to it, so the wide part keeps the drawn edges
        wide = gdstk.boolean(gdstk.offset(core, half + 0.002, join="miter"), [shape], "and")
        if not wide:
            continue
        others = merged[:index] + merged[index + 1:]
        if not others:
            continue
        near = _edges(others)
        for edge in _edges(wide):
            gap = _facing_gaps(edge, near, rule.run)
            if gap is not None and (least is None or gap < least):
                least = gap
    return least


def _facing_gaps(edge, others, run):
    x0, y0, x1, y1, nx, ny = edge
    facing = (np.abs(others[:, 4] + nx) < 1e-9) & (np.abs(others[:, 5] + ny) < 1e-9)
    candidates = others[facing]
    if len(candidates) == 0:
        return None
    if abs(nx) > 0.5:
        gap = (candidates[:, 0] - x0) * nx
        low, high = sorted((y0, y1))
        other_low = np.minimum(candidates[:, 1], candidates[:, 3])
        other_high = np.maximum(candidates[:, 1], candidates[:, 3])
    else:
        gap = (candidates[:, 1] - y0) * ny
        low, high = sorted((x0, x1))
        other_low = np.minimum(candidates[:, 0], candidates[:, 2])
        other_high = np.maximum(candidates[:, 0], candidates[:, 2])
    overlap = np.minimum(high, other_high) - np.maximum(low, other_low)
    inside = (gap > 1e-6) & (overlap > run + 1e-9)
    return float(gap[inside].min()) if inside.any() else None


def measure(path):
    """Figures of both rules, and the list of rules that the layout breaks."""
    shapes = read(path)
    figures, broken = {}, []
    distance = lu_b_distance(shapes)
    figures["LU.b worst tie distance"] = (distance, LU_B_UM, "max")
    if distance > LU_B_UM:
        broken.append("LU.b")
    for rule in WIDE_RULES:
        per_layer = [least_wide_space(shapes.get(METALS[name], []), rule) for name in rule.layers]
        found = [value for value in per_layer if value is not None]
        least = min(found) if found else None
        figures[f"{rule.name} least space"] = (least, rule.space, "min")
        if least is not None and least < rule.space - 1e-6:
            broken.append(rule.name)
    return figures, broken


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("gds", type=Path)
    args = parser.parse_args(argv)
    try:
        figures, broken = measure(args.gds)
    except RuleError as error:
        print(f"kit_rules: {error}", file=sys.stderr)
        return 2
    for name, (value, limit, kind) in figures.items():
        bound = "at most" if kind == "max" else "at least"
        shown = "no wide line beside another" if value is None else f"{value:.3f} um"
        print(f"kit_rules: {name}: {shown} ({bound} {limit} um)")
    if broken:
        print(f"kit_rules: broken: {', '.join(broken)}")
        return 1
    print("kit_rules: both rules hold")
    return 0


if __name__ == "__main__":
    sys.exit(main())
