"""Placement of the gain core: quads, interdigitated mirrors and rows"""
import math
from collections import defaultdict
from itertools import combinations
from dataclasses import dataclass, field

from .netlist import flatten

CASCODE_GATES = {"PC", "NC", "ENB"}
RAILS = {"nmos": "VSS", "pmos": "VDD"}
GATE_MARGIN = 0.7
ROW_WIDTH = 200.0
TALLEST_FINGER = 4.0
RESISTOR_STRIPE = 4.0
CAP_GAP = 4.0


@dataclass
class Unit:
    device: str
    kind: str
    w: float
    l: float
    ng: int
    nets: dict
    group: str = ""
    member: str = ""
    x: float = 0.0
    y: float = 0.0
    row: int = 0
    params: dict = field(default_factory=dict)

    @property
    def width(self):
        """Active width of a MOS unit, or the body of a passive one."""
        if self.kind in ("nmos", "pmos"):
            return round(self.ng * (self.l + 0.38) + 0.3, 3)
        return self.params["width"]

    @property
    def height(self):
        if self.kind in ("nmos", "pmos"):
            return round(self.w / self.ng, 3)
        return self.params["height"]

    @property
    def pitch(self):
        if self.kind in ("nmos", "pmos"):
            return round(GATE_MARGIN + self.width, 3)
        # 1 um before a passive and 3 um after it clear its implants
        return round(1.0 + self.width + 3.0, 3)

    @property
    def center(self):
        return (self.x + self.width / 2, self.y + self.height / 2)


@dataclass
class Segment:
    name: str
    kind: str
    units: list
    centroid: bool = None
    index: float = 0.0

    @property
    def width(self):
        return sum(unit.pitch for unit in self.units)

    @property
    def height(self):
        return max(unit.height for unit in self.units)


def um(value):
    return round(value * 1e6, 3)


def mos_unit(device, fingers=None, member=""):
    ng = device.ng if fingers is None else fingers
    w = um(device.w) if fingers is None else round(um(device.w) / device.ng * fingers, 3)
    return Unit(device.name, device.kind, w, um(device.l), ng, dict(device.nets), member=member or device.name)


def parallel_units(device):
    """The m copies of a device, a tall one cut into equal parallel parts on the 10 nm grid.

    LVS merges the parts again, and short parts keep the rows low.
    """
    finger = um(device.w) / device.ng
    parts = max(1, math.ceil(finger / TALLEST_FINGER - 1e-9))
    while round(um(device.w) * 100) % parts:
        parts += 1
    units = []
    for _ in range(device.m * parts):
        unit = mos_unit(device)
        unit.w = round(unit.w / parts, 3)
        units.append(unit)
    return units


def dummy_like(unit):
    rail = RAILS[unit.kind]
    return Unit("dummy", unit.kind, unit.w, unit.l, unit.ng, {"d": rail, "g": rail, "s": rail, "b": rail},
                group=unit.group, member="dummy")


def small_order(counts, spare=3):
    """Common-centroid slots of a small group by search, with as few dummies as it takes."""
    names = sorted(counts, key=lambda name: -counts[name])
    total = sum(counts.values())
    for size in range(total, total + spare + 1):
        offsets = [2 * index - (size - 1) for index in range(size)]

        def search(free, index):
            if index == len(names):
                return {}
            for chosen in combinations(sorted(free), counts[names[index]]):
                if sum(chosen) == 0:
                    rest = search(free - set(chosen), index + 1)
                    if rest is not None:
                        rest.update((offset, names[index]) for offset in chosen)
                        return rest
            return None

        found = search(set(offsets), 0)
        if found is not None:
            return [found.get(offset) for offset in offsets]
    return None


def symmetric_order(counts):
    """Slots of a 1-D common-centroid row: member names, None for a dummy.

    Even counts go in mirrored pairs. The first odd member takes the centre. Every
    further two odd members take mirrored triples at offsets (-a, -b, +(a+b)) and
    (+a, +b, -(a+b)), which keep each sum on the centre. Gaps get dummies.
    """
    if sum(counts.values()) <= 16:
        return small_order(counts)
    left = dict(counts)
    odd = [name for name in sorted(left, key=lambda name: -left[name]) if left[name] % 2]
    centre = None
    if odd and sum(left.values()) % 2:
        centre = odd.pop(0)
        left[centre] -= 1
    if any(left[name] < 3 for name in odd):
        return None
    if len(odd) % 2:
        odd.append(None)
    slots = {0: centre} if centre is not None or odd else {}
    for first, second in zip(odd[::2], odd[1::2]):
        free = [offset for offset in range(1, 4 * len(slots) + 8) if offset not in slots]
        low, high = free[0], free[1]
        while low + high in slots:
            high = free[free.index(high) + 1]
        for name, sign in ((first, -1), (second, 1)):
            slots[sign * low] = slots[sign * high] = name
            slots[-sign * (low + high)] = name
            if name:
                left[name] -= 3
    pairs = {name: left[name] // 2 for name in left}
    placed = defaultdict(int)
    offset = 0
    for _ in range(sum(pairs.values())):
        offset += 1
        while offset in slots:
            offset += 1
        name = max(pairs, key=lambda name: (pairs[name] - placed[name]) / max(pairs[name], 1)
                   if placed[name] < pairs[name] else -1)
        placed[name] += 1
        slots[-offset] = slots[offset] = name
    reach = max(slots) if slots else 0
    for offset in range(-reach, reach + 1):
        slots.setdefault(offset, None)
    return [slots[key] for key in sorted(slots)]


def arrange(name, kind, members, end_dummies=False):
    """Interdigitate units of several members, common-centroid where it can be."""
    counts = {member: len(units) for member, units in members.items()}
    order = symmetric_order(counts)
    centroid = order is not None
    if order is None:
        order = [member for index in range(max(counts.values())) for member in members if index < counts[member]]
    pool = {member: list(units) for member, units in members.items()}
    template = next(iter(members.values()))[0]
    units = [pool[member].pop(0) if member else dummy_like(template) for member in order]
    if end_dummies:
        units = [dummy_like(template)] + units + [dummy_like(template)]
    for unit in units:
        unit.group = name
    return Segment(name, kind, units, centroid)


def find_groups(devices):
    """Quads of the multipliers, ratioed mirrors, and single devices with their cascodes."""
    order = {device.name: index for index, device in enumerate(devices)}
    segments = []
    taken = set()

    # gather the matched devices of each multiplier's squaring cells into a quad
    multipliers = defaultdict(list)
    for device in devices:
        if len(device.path) >= 2:
            multipliers[device.path[0]].append(device)
    for mult, cell_devices in multipliers.items():
        sizes = defaultdict(list)
        for device in cell_devices:
            sizes[(device.kind, device.w, device.l, device.ng)].append(device)
        matched = max(sizes.values(), key=len)
        members = defaultdict(list)
        for device in matched:
            members[device.path[1]] += [mos_unit(device, member=device.path[1]) for _ in range(device.m)]
        segments.append(arrange(f"quad {mult}", matched[0].kind, members, end_dummies=True))
        rest = [device for device in cell_devices if device not in matched]
        for kind in sorted({device.kind for device in rest}):
            units = [unit for device in rest if device.kind == kind for unit in parallel_units(device)]
            segments.append(Segment(f"quad {mult} {kind} rest", kind, units))
        taken.update(device.name for device in cell_devices)

    # split ratioed mirrors (one gate, one finger size, unequal counts) into fingers
    families = defaultdict(list)
    for device in devices:
        if device.name in taken or device.kind not in RAILS or device.nets["g"] in CASCODE_GATES:
            continue
        families[(device.kind, device.nets["g"], device.l, round(um(device.w) / device.ng, 3))].append(device)
    for (kind, gate, _, _), members in families.items():
        if len({device.ng * device.m for device in members}) < 2:
            continue
        units = {device.name: [mos_unit(device, fingers=1) for _ in range(device.ng * device.m)]
                 for device in members}
        segments.append(arrange(f"mirror {gate}", kind, units))
        taken.update(device.name for device in members)

    # find cascodes, whose source net is private to them and one device below
    uses = defaultdict(int)
    for device in devices:
        for role, net in device.nets.items():
            if role != "b":
                uses[net] += 1
    below = {}
    for device in devices:
        if device.kind in RAILS and uses[device.nets["d"]] == 2:
            below[device.nets["d"]] = device
    cascode_of = {}
    for device in devices:
        lower = below.get(device.nets.get("s"))
        if device.name not in taken and lower is not None and lower is not device and lower.kind == device.kind:
            cascode_of[lower.name] = device

    # put the cascodes of a ratioed mirror beside it, in its order
    for segment in list(segments):
        if not segment.name.startswith("mirror"):
            continue
        units = []
        for unit in segment.units:
            cascode = cascode_of.get(unit.device)
            if cascode is not None and cascode.name not in taken:
                units += parallel_units(cascode)
                taken.add(cascode.name)
        if units:
            segments.append(Segment(f"{segment.name} cascodes", segment.kind, units))

    # keep every other device whole, with its cascode
    for device in devices:
        if device.name in taken:
            continue
        taken.add(device.name)
        if device.kind not in RAILS:
            kind = "cap" if device.kind == "cmim" else "nmos"
            segments.append(Segment(device.name, kind, [passive_unit(device)]))
            continue
        units = parallel_units(device)
        cascode = cascode_of.get(device.name)
        if cascode is not None and cascode.name not in taken:
            units += parallel_units(cascode)
            taken.add(cascode.name)
        segments.append(Segment(device.name, device.kind, units))

    for segment in segments:
        indices = [order[unit.device] for unit in segment.units if unit.device in order]
        segment.index = sum(indices) / len(indices)
    return segments


def passive_unit(device):
    if device.kind == "cmim":
        side_w, side_l = um(device.w), um(device.l)
        params = {"w": side_w, "l": side_l, "width": side_w, "height": side_l}
    else:
        # stripes as low as an NMOS row, an odd count of bends keeps both ends at the
        # bottom; each bend adds a bar of 2 w + ps to the length that LVS sees, so the
        # stripes are shortened by as much
        width, length, space = um(device.w), um(device.l), 0.18
        bends = max(1, math.ceil(length / RESISTOR_STRIPE) - 1) | 1
        stripe = round((length - bends * (2 * width + space)) / (bends + 1), 2)
        params = {"w": width, "l": stripe, "b": bends,
                  "width": round((bends + 1) * (width + space) + 0.5, 3), "height": stripe + 1.0}
    return Unit(device.name, device.kind, um(device.w), um(device.l), 1, dict(device.nets), member=device.name,
                params=params)


def pack_rows(segments):
    """Rows of each kind in netlist order, so that a stage sits at one x in every row.

    The widest segments open the rows. Each other segment goes to the row of its kind
    that ends first, which keeps the rows of both kinds advancing through the netlist
    at about the same rate.
    """
    widest = max(segment.width for segment in segments)
    rows = []
    for kind in ("nmos", "pmos"):
        mine = sorted((segment for segment in segments if segment.kind == kind), key=lambda segment: segment.index)
        length = sum(segment.width for segment in mine)
        count = max(1, round(length / max(ROW_WIDTH, widest)))
        lanes = [[] for _ in range(count)]
        wide = sorted(mine, key=lambda segment: -segment.width)[:count]
        for lane, segment in zip(lanes, wide):
            if segment.width > ROW_WIDTH / 2:
                lane.append(segment)
        for segment in mine:
            if not any(segment in lane for lane in lanes):
                min(lanes, key=lambda lane: sum(item.width for item in lane)).append(segment)
        for lane in lanes:
            lane.sort(key=lambda segment: segment.index)
        rows += [(kind, lane) for lane in lanes if lane]
    return interleave(rows)


def interleave(rows):
    """PMOS rows spread evenly between the NMOS rows, for short spines."""
    nmos = [row for row in rows if row[0] == "nmos"]
    pmos = [row for row in rows if row[0] == "pmos"]
    mixed = list(nmos)
    for count, row in enumerate(pmos, 1):
        mixed.insert(round(count * len(nmos) / (len(pmos) + 1)) + count - 1, row)
    return mixed


def placement(netlist, top="agc_core"):
    """Segments in rows with x of every unit, and the MIM capacitors that go over the rows.

    The y of the rows and the capacitors is left to the drawing.
    """
    ports, devices = flatten(netlist, top)
    segments = find_groups(devices)
    rows = pack_rows(segments)
    caps = [segment.units[0] for segment in segments if segment.kind == "cap"]
    for index, (kind, row) in enumerate(rows):
        x = 0.0
        for segment in row:
            for unit in segment.units:
                unit.row = index
                margin = GATE_MARGIN if unit.kind in RAILS else 1.0
                unit.x = round(x + margin, 3)
                x += unit.pitch

    # line up the capacitors from the right end of the widest row
    right = max(sum(segment.width for segment in row) for _, row in rows)
    for cap in caps:
        cap.x = round(right - cap.width - 1.0, 3)
        right = cap.x - CAP_GAP
    return ports, devices, rows, caps


def centroid_errors(segments, tolerance=1e-3):
    """Members of a common-centroid segment whose centroid is off the segment's own."""
    errors = []
    for segment in segments:
        if not segment.centroid:
            continue
        members = defaultdict(list)
        for unit in segment.units:
            if unit.member != "dummy":
                members[unit.member].append(unit.center)
        centres = {member: (sum(x for x, _ in points) / len(points), sum(y for _, y in points) / len(points))
                   for member, points in members.items()}
        reference = next(iter(centres.values()))
        for member, centre in centres.items():
            if abs(centre[0] - reference[0]) > tolerance or abs(centre[1] - reference[1]) > tolerance:
                errors.append(f"{segment.name}: {member} at {centre[0]:.3f}, {centre[1]:.3f} "
                              f"against {reference[0]:.3f}, {reference[1]:.3f}")
    return errors
