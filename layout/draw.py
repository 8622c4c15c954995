"""Gain core layout: kit PCells in rows, one Metal3 track a net over each row"""
import argparse
import json
import math
import os
import subprocess
import sys
from collections import defaultdict
from pathlib import Path

import gdstk

from .place import RAILS, centroid_errors, placement

ACTIV, GATPOLY, CONT, METAL1, VIA1, METAL2 = (1, 0), (5, 0), (6, 0), (8, 0), (19, 0), (10, 0)
VIA2, METAL3, VIA3, METAL4, VIA4, METAL5 = (29, 0), (30, 0), (49, 0), (50, 0), (66, 0), (67, 0)
TOPVIA1, TOPMETAL1, NWELL, METAL1_PIN, METAL3_PIN = (125, 0), (126, 0), (31, 0), (8, 2), (30, 2)
TRACK_PITCH = 0.6
SPINE_PITCH = 0.5
TIE_HEIGHT = 1.0
TIE_STUB_X = -1.1
RESISTOR_LIFT = 0.5
TRACK_SPACE = 0.3
MIN_TRACK = 0.8
TIES = {"nmos": "ptap1", "pmos": "ntap1"}
HERE = Path(__file__).resolve().parent


def box(cell, layer, x0, y0, x1, y1):
    cell.add(gdstk.rectangle((round(x0, 3), round(y0, 3)), (round(x1, 3), round(y1, 3)),
                             layer=layer[0], datatype=layer[1]))


def square(cell, layer, x, y, half):
    box(cell, layer, x - half, y - half, x + half, y + half)


def pcell_name(unit):
    if unit.kind in RAILS:
        return f"{unit.kind}_w{unit.w:g}_l{unit.l:g}_ng{unit.ng}".replace(".", "p")
    return f"{unit.kind}_" + "_".join(f"{key}{unit.params[key]:g}" for key in ("w", "l", "b")
                                      if key in unit.params).replace(".", "p")


def pcell_params(unit):
    if unit.kind in RAILS:
        return {"w": f"{unit.w:g}u", "l": f"{unit.l:g}u", "ng": unit.ng}
    params = {"w": f"{unit.params['w']:g}u", "l": f"{unit.params['l']:g}u"}
    if "b" in unit.params:
        params["b"] = str(unit.params["b"])
    return params


def make_pcells(requests, folder):
    """Run the kit's PCells in KLayout's Python and read the cells back."""
    folder.mkdir(parents=True, exist_ok=True)
    request, library = folder / "pcells.json", folder / "pcells.gds"
    request.write_text(json.dumps(requests, indent=1))
    python = os.environ.get("PYTHON_EXE", "/opt/eda/bin/python3")
    subprocess.run([python, str(HERE / "pcells.py"), str(request), str(library)], check=True,
                   stdout=subprocess.DEVNULL)
    cells = {cell.name: cell for cell in gdstk.read_gds(str(library)).cells}
    for cell in cells.values():
        cell.remove(*cell.labels)
    return cells


def terminals(unit, pcell):
    """(net, x, y) of each terminal's landing point on Metal1."""
    x, y = unit.x, unit.y
    if unit.kind in RAILS:
        pitch = unit.l + 0.38
        points = [(unit.nets["s" if column % 2 == 0 else "d"], x + 0.15 + column * pitch, y + unit.height / 2)
                  for column in range(unit.ng + 1)]
        points.append((unit.nets["g"], x - 0.35, y + unit.height + 0.34))
        return points
    if unit.kind == "rppd":
        pins = sorted((polygon.bounding_box() for polygon in pcell.polygons
                       if (polygon.layer, polygon.datatype) == METAL1_PIN), key=lambda bounds: bounds[0][0])
        return [(unit.nets[role], x + (low[0] + high[0]) / 2, y + (low[1] + high[1]) / 2)
                for role, (low, high) in zip(("p", "n"), (pins[0], pins[-1]))]
    raise ValueError(f"{unit.device}: no terminals for {unit.kind}")


def landings(cap):
    """(net, lowest x, highest x, y) where a Metal4 spine may land on a MIM plate through Via4."""
    x, y, wide, tall = cap.x, cap.y, cap.params["w"], cap.params["l"]
    return [(cap.nets["n"], x - 0.45, x + wide / 2 - 0.75, y + tall + 2.4),
            (cap.nets["p"], x + wide / 2 + 0.55, x + wide - 0.35, y + tall + 2.0)]


def draw_device(top, unit, pcell):
    top.add(gdstk.Reference(pcell, (unit.x, unit.y)))
    x, y, h = unit.x, unit.y, unit.height
    if unit.kind in RAILS:
        # join the fingers with a poly bar, contact on its left
        right = x + unit.ng * (unit.l + 0.38) - 0.04
        box(top, GATPOLY, x - 0.5, y + h + 0.14, right, y + h + 0.54)
        square(top, CONT, x - 0.35, y + h + 0.34, 0.08)
        box(top, METAL1, x - 0.495, y + h + 0.195, x - 0.205, y + h + 0.515)
        return
    if unit.kind == "cmim":
        wide, tall = unit.params["w"], unit.params["l"]
        # bring the bottom plate up to a Metal5 landing, the top plate over to an island
        box(top, METAL5, x - 0.6, y + tall, x + wide / 2 - 0.6, y + tall + 3.0)
        box(top, TOPMETAL1, x + wide / 2 + 0.2, y + tall - 1.0, x + wide + 0.04, y + tall + 4.0)
        box(top, METAL5, x + wide / 2 + 0.4, y + tall + 1.4, x + wide - 0.2, y + tall + 3.8)
        middle = x + wide * 0.75
        box(top, TOPVIA1, middle - 0.21, y + tall + 2.9, middle + 0.21, y + tall + 3.32)


def request_cells(rows, caps):
    """One PCell variant for each unit size, and a tie strip under each MOS row."""
    requests = {}
    for _, row in rows:
        for unit in [unit for segment in row for unit in segment.units] + caps:
            requests.setdefault(pcell_name(unit), {"name": pcell_name(unit), "pcell": unit.kind,
                                                   "params": pcell_params(unit)})
    for index, (kind, row) in enumerate(rows):
        if kind in RAILS:
            length = sum(segment.width for segment in row) + 1.6
            requests[tie_name(rows, index)] = {"name": tie_name(rows, index), "pcell": TIES[kind],
                                               "params": {"w": f"{length:.2f}u", "l": f"{TIE_HEIGHT:g}u"}}
    return list(requests.values())


def tie_name(rows, index):
    return f"{TIES[rows[index][0]]}_row{index}"


def check_cells(rows, cells):
    """The placement's widths against the active area that the kit drew."""
    for _, row in rows:
        for unit in (unit for segment in row for unit in segment.units if unit.kind in RAILS):
            cell = cells[pcell_name(unit)]
            active = [polygon.bounding_box() for polygon in cell.polygons if (polygon.layer, polygon.datatype) == ACTIV]
            right = max(high[0] for _, high in active)
            contacts = sum(1 for polygon in cell.polygons if (polygon.layer, polygon.datatype) == CONT)
            if abs(right - unit.width) > 1e-3 or contacts < unit.ng + 1:
                sys.exit(f"draw: {cell.name} is {right} wide with {contacts} contacts, placement took {unit.width}")


def route(rows, cells, caps):
    """Stubs, spines and track slots: the wiring in x, before the rows get their y."""
    stubs = []
    for index, (kind, row) in enumerate(rows):
        for unit in (unit for segment in row for unit in segment.units):
            for number, (net, x, _) in enumerate(terminals(unit, cells[pcell_name(unit)])):
                stubs.append((index, net, x, unit, number))
        if kind in RAILS:
            stubs.append((index, RAILS[kind], TIE_STUB_X, None, 0))
    channels = defaultdict(lambda: defaultdict(list))
    for index, net, x, _, _ in stubs:
        channels[index][net].append(x)

    # give each net that spans several channels one Metal4 spine
    span = defaultdict(list)
    for index, nets in channels.items():
        for net in nets:
            span[net].append(index)
    taken = defaultdict(list)
    spines = {}
    for net in sorted(span, key=lambda net: (min(span[net]) - max(span[net]), net)):
        low, high = min(span[net]), max(span[net])
        if low == high:
            continue
        xs = sorted(x for index in span[net] for x in channels[index][net])
        target = round(xs[len(xs) // 2] / SPINE_PITCH)
        for step in range(len(xs) + 100000):
            column = target + (step + 1) // 2 * (1 if step % 2 else -1)
            if all(high < other_low or low > other_high for other_low, other_high in taken[column]):
                break
        taken[column].append((low, high))
        spines[net] = column * SPINE_PITCH
        for index in span[net]:
            channels[index][net].append(spines[net])

    # drop a spine from each MIM landing to the highest track of its net
    landed = []
    for cap in caps:
        for number, (net, low_x, high_x, _) in enumerate(landings(cap)):
            if net not in span:
                sys.exit(f"draw: {cap.device} plate {net} has no track to land on")
            channel, middle = max(span[net]), (low_x + high_x) / 2
            columns = sorted(range(math.ceil(low_x / SPINE_PITCH), math.floor(high_x / SPINE_PITCH) + 1),
                             key=lambda column: abs(column * SPINE_PITCH - middle))
            column = next((column for column in columns
                           if all(other_high < channel for _, other_high in taken[column])), None)
            if column is None:
                sys.exit(f"draw: no free column under {cap.device} for {net}")
            taken[column].append((channel, len(rows)))
            landed.append((net, column * SPINE_PITCH, channel, cap, number))
            channels[channel][net].append(column * SPINE_PITCH)

    # pack each channel's tracks left edge first, each piece at least Metal3's minimum area
    slots = {}
    for index, nets in channels.items():
        pieces = {}
        for net, xs in nets.items():
            low, high = min(xs) - 0.145, max(xs) + 0.145
            grow = max(0.0, MIN_TRACK - (high - low)) / 2
            pieces[net] = (low - grow, high + grow)
        ends = []
        for net in sorted(pieces, key=lambda net: pieces[net]):
            low, high = pieces[net]
            slot = next((slot for slot, end in enumerate(ends) if end + TRACK_SPACE <= low), len(ends))
            if slot == len(ends):
                ends.append(high)
            ends[slot] = high
            slots[index, net] = (slot, low, high)
    return stubs, spines, span, slots, landed


def stack_rows(rows, slots):
    """y of each row's devices and of each track of the channel above it."""
    base, track_y = {}, {}
    y = 0.0
    for index, (kind, row) in enumerate(rows):
        tall = max(segment.height for segment in row)
        if kind in RAILS:
            base[index] = y + TIE_HEIGHT + 1.0
            row_top = base[index] + tall + 0.7
        else:
            base[index] = y + 1.0
            row_top = base[index] + tall + 4.5
        count = 0
        for (channel, net), (slot, _, _) in slots.items():
            if channel == index:
                track_y[index, net] = round(row_top + 0.5 + slot * TRACK_PITCH, 3)
                count = max(count, slot + 1)
        y = row_top + 0.5 + count * TRACK_PITCH + 0.6
    return base, track_y, y


def build(netlist, out, work, top_name="agc_core"):
    ports, devices, rows, caps = placement(netlist, top_name)
    errors = centroid_errors([segment for _, row in rows for segment in row])
    if errors:
        sys.exit("draw: centroid off: " + "; ".join(errors))
    print(f"draw: {len(devices)} devices in {sum(len(s.units) for _, r in rows for s in r)} units, {len(rows)} rows")
    for segment in (segment for _, row in rows for segment in row):
        if segment.centroid is False:
            print(f"draw: note: {segment.name} is interdigitated without a common centroid")
    cells = make_pcells(request_cells(rows, caps), Path(work))
    check_cells(rows, cells)
    stubs, spines, span, slots, landed = route(rows, cells, caps)
    base, track_y, height = stack_rows(rows, slots)
    top = gdstk.Cell(top_name)

    # place devices, ties and wells
    for index, (kind, row) in enumerate(rows):
        length = sum(segment.width for segment in row)
        tall = max(segment.height for segment in row)
        for unit in (unit for segment in row for unit in segment.units):
            unit.y = base[index] + (RESISTOR_LIFT if unit.kind == "rppd" else 0.0)
            draw_device(top, unit, cells[pcell_name(unit)])
        if kind in RAILS:
            top.add(gdstk.Reference(cells[tie_name(rows, index)], (TIE_STUB_X - 0.5, base[index] - TIE_HEIGHT - 1.0)))
        if kind == "pmos":
            box(top, NWELL, TIE_STUB_X - 0.8, base[index] - TIE_HEIGHT - 1.3, length + 0.4, base[index] + tall + 0.8)

    # lay the capacitors over the top rows, landings just under the top edge
    for cap in caps:
        cap.y = round(height - cap.params["l"] - 4.0, 3)
        draw_device(top, cap, cells[pcell_name(cap)])
    for net, x, channel, cap, number in landed:
        y = landings(cap)[number][3]
        square(top, VIA3, x, track_y[channel, net], 0.095)
        square(top, VIA4, x, y, 0.095)
        box(top, METAL4, x - 0.1, track_y[channel, net] - 0.145, x + 0.1, y + 0.145)

    # run Metal2 from each terminal up to its track
    for index, net, x, unit, number in stubs:
        if unit is None:
            y = base[index] - 1.0 - TIE_HEIGHT / 2
        else:
            _, _, y = terminals(unit, cells[pcell_name(unit)])[number]
        square(top, METAL1, x, y, 0.145)
        square(top, VIA1, x, y, 0.095)
        box(top, METAL2, x - 0.1, y - 0.145, x + 0.1, track_y[index, net] + 0.145)
        square(top, VIA2, x, track_y[index, net], 0.095)

    # draw tracks and spines
    for (index, net), (_, low, high) in slots.items():
        box(top, METAL3, low, track_y[index, net] - 0.1, high, track_y[index, net] + 0.1)
    for net, x in spines.items():
        ys = [track_y[index, net] for index in span[net]]
        for y in ys:
            square(top, VIA3, x, y, 0.095)
        box(top, METAL4, x - 0.1, min(ys) - 0.145, x + 0.1, max(ys) + 0.145)

    # label the ports on Metal3, on a piece of their own where nothing uses them
    spare_x = 0.0
    for port in ports:
        found = sorted(index for index, net in track_y if net == port)
        if found:
            index = found[0]
            _, low, high = slots[index, port]
            xs = [x for channel, net, x, _, _ in stubs if (channel, net) == (index, port)]
            x, y = min(xs, key=lambda value: abs(value - (low + high) / 2)), track_y[index, port]
        else:
            x, y = spare_x, height + 1.0
            box(top, METAL3, x - 0.5, y - 0.1, x + 0.5, y + 0.1)
            spare_x += 2.0
        box(top, METAL3_PIN, x - 0.1, y - 0.1, x + 0.1, y + 0.1)
        top.add(gdstk.Label(port, (x, y), layer=METAL3_PIN[0], texttype=METAL3_PIN[1]))

    library = gdstk.Library(top_name + "_lib", unit=1e-6, precision=1e-9)
    library.add(top, *top.dependencies(True))
    Path(out).parent.mkdir(parents=True, exist_ok=True)
    library.write_gds(out)
    (low, high) = top.bounding_box()
    print(f"draw: wrote {out}, {high[0] - low[0]:.1f} x {high[1] - low[1]:.1f} um")


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--netlist", default="cells/agc_core.spice")
    parser.add_argument("--cell", default="agc_core")
    parser.add_argument("--out", default="build/gds/agc_core.gds")
    parser.add_argument("--work", default="build/layout")
    args = parser.parse_args(argv)
    build(args.netlist, args.out, args.work, args.cell)


if __name__ == "__main__":
    main()
