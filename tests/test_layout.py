"""Placement of the drawn gain core"""
from collections import defaultdict
from pathlib import Path

import pytest

from layout.netlist import flatten
from layout.place import placement

NETLIST = Path(__file__).resolve().parent.parent / "cells" / "agc_core.spice"
BIAS_GATES = {"PC", "NC", "ENB"}


@pytest.fixture(scope="module")
def placed():
    return placement(NETLIST)


def units_of(rows):
    return [unit for _, row in rows for segment in row for unit in segment.units]


def centroid_spread(units, key):
    """Largest distance in x between the centroids of the groups that key picks, and the rows used."""
    points = defaultdict(list)
    for unit in units:
        points[key(unit)].append(unit.x + unit.width / 2)
    centres = [sum(xs) / len(xs) for xs in points.values()]
    return max(centres) - min(centres), {unit.row for unit in units}


def quads(devices, units):
    """Matched squaring devices of each multiplier, by multiplier and cell."""
    sizes = defaultdict(lambda: defaultdict(list))
    for device in devices:
        if len(device.path) >= 2:
            sizes[device.path[0]][(device.kind, device.w, device.l, device.ng)].append(device.name)
    found = {}
    for multiplier, by_size in sizes.items():
        names = set(max(by_size.values(), key=len))
        found[multiplier] = [unit for unit in units if unit.device in names]
    return found


def ratioed_mirrors(devices, units):
    """Devices on one gate net at one finger size whose unit counts differ."""
    families = defaultdict(list)
    for device in devices:
        if device.kind in ("nmos", "pmos") and not device.path and device.nets["g"] not in BIAS_GATES:
            families[(device.kind, device.nets["g"], device.l, round(device.w / device.ng, 9))].append(device)
    found = {}
    for key, members in families.items():
        counts = {device.name: device.m * device.ng for device in members}
        if len(members) > 1 and len(set(counts.values())) > 1:
            found[key[1]] = ([unit for unit in units if unit.device in counts], counts)
    return found


def test_every_device_is_placed_at_its_size(placed):
    print("checking the placed width of every device against the netlist")
    _, devices, rows, caps = placed
    drawn = defaultdict(float)
    for unit in units_of(rows) + caps:
        drawn[unit.device] += unit.w
    for device in devices:
        expected = round(device.w * 1e6 * device.m, 3) if device.kind != "cmim" else round(device.w * 1e6, 3)
        assert drawn[device.name] == pytest.approx(expected, abs=1e-3), device.name


def test_quads_share_their_centroid(placed):
    print("checking the centroid of each squaring cell in each multiplier")
    _, devices, rows, caps = placed
    found = quads(devices, units_of(rows))
    assert len(found) == 4
    for multiplier, units in found.items():
        assert {unit.device.split("/")[1] for unit in units} == {"xa", "xb", "xc", "xd"}
        spread, used_rows = centroid_spread(units, lambda unit: unit.device.split("/")[1])
        assert spread < 1e-6, multiplier
        assert len(used_rows) == 1, multiplier


def test_ratioed_mirrors_share_their_centroid(placed):
    print("checking the centroid of each member of the ratioed mirrors")
    _, devices, rows, caps = placed
    found = ratioed_mirrors(devices, units_of(rows))
    ratios = {round(max(counts.values()) / min(counts.values()), 3) for _, counts in found.values()}
    assert {1.333, 2.0, 4.0} <= ratios
    assert "PR" in found
    for gate, (units, _) in found.items():
        spread, used_rows = centroid_spread(units, lambda unit: unit.device)
        assert spread < 1e-6, gate
        assert len(used_rows) == 1, gate


def test_a_displaced_unit_is_caught(placed):
    print("moving one unit of a quad and of the IREF copies")
    _, devices, rows, caps = placed
    units = units_of(rows)
    quad = next(iter(quads(devices, units).values()))
    mirror, _ = ratioed_mirrors(devices, units)["PR"]
    for group, key in ((quad, lambda unit: unit.device.split("/")[1]), (mirror, lambda unit: unit.device)):
        saved = group[0].x
        group[0].x += group[0].pitch
        try:
            spread, _ = centroid_spread(group, key)
        finally:
            group[0].x = saved
        assert spread > 0.1


def test_flatten_reads_includes_and_maps_nets(tmp_path):
    print("flattening a two-level netlist")
    (tmp_path / "leaf.spice").write_text(".subckt leaf A B\nxm1 A A B B sg13_lv_nmos w=2u l=1u ng=2\n.ends\n")
    (tmp_path / "top.spice").write_text(".include leaf.spice\n.subckt top P Q\nxl P n1 leaf\n"
                                        "xr n1 Q Q rppd w=0.5u\n+ l=10u\n.ends\n")
    ports, devices = flatten(tmp_path / "top.spice", "top")
    assert ports == ["P", "Q"]
    assert [device.name for device in devices] == ["xl/xm1", "xr"]
    assert devices[0].nets == {"d": "P", "g": "P", "s": "n1", "b": "n1"}
    assert devices[0].ng == 2 and devices[0].w == pytest.approx(2e-6)
    assert devices[1].l == pytest.approx(10e-6)


def test_flatten_refuses_unknown_models(tmp_path):
    print("flattening a netlist with a model that is not the kit's")
    (tmp_path / "top.spice").write_text(".subckt top P Q\nxm1 P P Q Q mystery w=1u l=1u\n.ends\n")
    with pytest.raises(ValueError):
        flatten(tmp_path / "top.spice", "top")
    with pytest.raises(KeyError):
        flatten(tmp_path / "top.spice", "other")
