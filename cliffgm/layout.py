import argparse
import json
import math
import subprocess
import sys
import time
from dataclasses import dataclass, field, replace
from functools import partial
from pathlib import Path

from cliffgm import netlist, sizingfile
from cliffgm.kit import KitError, pdk_root

ROLES = ("in", "tail", "src", "fixed", "trim")
OPTIONAL_ROLES = ("comp",)
DIVIDER_ROLES = ("div", "div1", "dtail", "dfeed", "vdiv", "vtail", "vfeed", "idiv", "itail", "ifeed")
DIVIDER_GROUPS = {"div": "divider", "div1": "divider", "dtail": "tails", "dfeed": "feed", "vdiv": "divider",
                  "vtail": "tails", "vfeed": "feed", "idiv": "divider", "itail": "tails", "ifeed": "feed"}
INTERDIGITATION = ("MA1", "MB1", "MA2", "MB2", "MR1", "MR2", "MTA", "MTB", "MTR", "MTD", "MPF", "MPD")
# rings of the common-mode amplifier from bottom to top, each with its sets of devices placed in mirror order
CMFB_GROUPS = {"input": [("MIP", "MRP", "MIN", "MRN")],
               "mirrors": [("MTP", "MTN", "MD"), ("MFD", "MFO")],
               "loads": [("MPA", "MPB", "MPO"), ("MPC",)]}
GRID = 0.005

# device generator geometry, from the gate centre, with botc 0
CONTACT_SIDE = 0.29
PFET_WELL_SIDE = 0.47
SOURCE_OFFSET = 0.145
GATE_EXTENSION = 0.13
POLY_CONTACT = {"nfet": 0.275, "pfet": 0.32}
POLY_CONTACT_TOP = 0.165
PFET_WELL_BOTTOM = 0.31
PFET_WELL_TOP = 0.5
MIN_LENGTH = 0.35
MIN_WIDTH = 0.42

# routing
UNIT_GAP = 0.5
TRACK_WIDTH = 0.38
TRACK_PITCH = 0.52
CHANNEL_GAP = 0.15
ROW_GAP = 0.8
STUB_WIDTH = 0.26
PAD = 0.32
VIA1 = 0.26
VIA2 = 0.28
TRUNK_WIDTH = 0.4
TRUNK_PITCH = 1.0
TRUNK_MIN = 2.0

# guard rings
RING_WIDTH = 0.41
RING_MARGIN = 0.25
CONTACT_WIDTH = 0.17
TAP_CUTS = 1
LI_ENCLOSURE = 0.12
WELL_ENCLOSURE = 0.18
GROUP_GAP = 0.6
WELL_GAP = 1.3
MAX_ROW = 80.0
TAP_REACH = 14.5
DRAWN_ERROR = 0.005


class LayoutError(RuntimeError):
    pass


snap = partial(netlist.snap, grid=GRID)


def grow(box, amount):
    return (box[0] - amount, box[1] - amount, box[2] + amount, box[3] + amount)


def union(boxes):
    boxes = list(boxes)
    return (min(b[0] for b in boxes), min(b[1] for b in boxes), max(b[2] for b in boxes), max(b[3] for b in boxes))


@dataclass
class Unit:
    name: str
    group: str
    kind: str
    w: float
    l: float
    drain: str
    gate: str
    source: str
    x: float = 0.0
    y: float = 0.0
    strapped_drain: bool = False
    strapped_source: bool = False
    turned: bool = False

    @property
    def dummy(self):
        return self.group == "DUMMY"

    @property
    def half_width(self):
        return self.l / 2 + (PFET_WELL_SIDE if self.kind == "pfet" else CONTACT_SIDE)

    @property
    def below(self):
        return self.w / 2 + (PFET_WELL_BOTTOM if self.kind == "pfet" else GATE_EXTENSION)

    @property
    def above(self):
        top = self.w / 2 + POLY_CONTACT[self.kind] + POLY_CONTACT_TOP
        return max(top, self.w / 2 + PFET_WELL_TOP) if self.kind == "pfet" else top

    @property
    def box(self):
        return (self.x - self.half_width, self.y - self.below, self.x + self.half_width, self.y + self.above)

    @property
    def gate_contact(self):
        return self.x, self.y + self.w / 2 + POLY_CONTACT[self.kind]

    @property
    def offset(self):
        return self.l / 2 + SOURCE_OFFSET

    @property
    def source_x(self):
        return self.x + self.offset if self.turned else self.x - self.offset

    @property
    def drain_x(self):
        return self.x - self.offset if self.turned else self.x + self.offset

    @property
    def sides(self):
        """(net, x) of the left and the right diffusion contact."""
        contacts = sorted([(self.source_x, self.source), (self.drain_x, self.drain)])
        return [(net, x) for x, net in contacts]

    def terminals(self):
        """(net, x, y, side) of each routed contact; side is up for the gate and down for source and drain.

        A contact on a net inside a series stack is strapped to its neighbour in the row and gets no track.
        """
        gate_x, gate_y = self.gate_contact
        found = [(self.gate, gate_x, gate_y, "up")]
        if not self.strapped_source:
            found.append((self.source, self.source_x, self.y, "down"))
        if not self.strapped_drain:
            found.append((self.drain, self.drain_x, self.y, "down"))
        return found


@dataclass
class Row:
    units: list
    y: float = 0.0
    gate_tracks: dict = field(default_factory=dict)
    diffusion_tracks: dict = field(default_factory=dict)


@dataclass
class Group:
    name: str
    kind: str
    rows: list
    inner: tuple = None
    outer: tuple = None
    bars: list = field(default_factory=list)
    matched: bool = False
    centred: bool = False

    @property
    def ring(self):
        return ("ntap", "VDD") if self.kind == "pfet" else ("ptap", "VSS")

    @property
    def units(self):
        return [unit for row in self.rows for unit in row.units]

    @property
    def devices(self):
        return sorted({unit.group for unit in self.units if not unit.dummy})


@dataclass
class Plan:
    cell: str
    groups: list
    shapes: list
    labels: list
    well: list
    trunks: dict = field(default_factory=dict)

    @property
    def units(self):
        return [unit for group in self.groups for unit in group.units]

    @property
    def box(self):
        return union([group.outer for group in self.groups] + [shape[1] for shape in self.shapes] + self.well)

    @property
    def area(self):
        box = self.box
        return (box[2] - box[0]) * (box[3] - box[1])


def check_sizing(sizing, cell):
    """Drawing rules of the devices of a cell, on a sizing that cliffgm.sizingfile has checked.

    The generator grows the gate by w/2 and l/2 on Magic's 0.005 um grid, so w and l are drawn on netlist.GRID, and
    a size that this moves by more than DRAWN_ERROR fails.
    """
    found = sizing["devices"]
    roles = netlist.ROLES[cell]
    for role in roles:
        if role not in found:
            raise LayoutError(f"the sizing has no {role} device")
    if "in" in roles:
        roles += tuple(role for role in OPTIONAL_ROLES if role in found)
    for role in roles:
        size = found[role]
        width, length, units = size["w"], size["l"], size["units"]
        if width < MIN_WIDTH or length < MIN_LENGTH:
            raise LayoutError(f"device {role} is below the drawn minimum (w {width}, l {length})")
        for label, value in (("w", width), ("l", length)):
            drawn = netlist.snap(value)
            if abs(drawn - value) > DRAWN_ERROR * value:
                raise LayoutError(f"device {role} {label} {value:g} um is drawn as {drawn:g} um, off by more than "
                                  f"{DRAWN_ERROR:.1%}; size it on a {netlist.GRID:g} um grid")
        if role in DIVIDER_ROLES and (units < 2 or units % 2):
            raise LayoutError(f"divider device {role} needs an even number of units, at least two, not {units}")
    if "in" in roles and found["in"]["units"] % 2:
        raise LayoutError("the common-centroid array needs an even number of input units")


def centroid_order(groups, units):
    """Unit groups of one row in mirror order: the first half repeats the groups, the second half mirrors it."""
    if units % 2:
        raise LayoutError(f"a mirrored row needs an even unit count, not {units}")
    half = [group for _ in range(units // 2) for group in groups]
    return half + half[::-1]


def _units(cell, sizing):
    """The stacks of every device, each a list of its series units from left to right.

    A stack runs from its source unit on the left to its drain unit on the right, so that the drain contact of each
    unit faces the source contact of the next one down the stack across a single unit gap.
    """
    roles = {row[0]: row[1] for row in netlist.logical(cell, sizing)}
    try:
        series = {name: netlist.unit_counts(cell, name, role, sizing)[1] for name, role in roles.items()}
        found_devices = netlist.devices(cell, sizing)
    except netlist.NetlistError as error:
        raise LayoutError(f"{cell}: {error}") from error
    found = {}
    for device in found_devices:
        count = series[device.group]
        step = int(device.name.rsplit("_", 1)[1]) % count
        unit = Unit(device.name, device.group, device.kind, device.w, device.l, device.drain,
                    device.gate, device.source, strapped_drain=step > 0, strapped_source=step < count - 1)
        stacks = found.setdefault(device.group, [])
        if step == 0:
            stacks.append([])
        stacks[-1].insert(0, unit)
    return found


def _flat(stacks):
    return [unit for stack in stacks for unit in stack]


def dummy(name, sample):
    """A shorted unit at a row end, tied to the supply of its ring: VSS for an nfet, VDD for a pfet."""
    supply = "VDD" if sample.kind == "pfet" else "VSS"
    return Unit(name, "DUMMY", sample.kind, sample.w, sample.l, supply, supply, supply)


def _pitch(stack):
    return sum(2 * unit.half_width + UNIT_GAP for unit in stack)


def _input_rows(by_group, roles):
    """The common-centroid array: every row in mirror order with a dummy at each end, as few rows as fit MAX_ROW."""
    names = [name for name, role in roles if role == "in"]
    sample = by_group[names[0]][0]
    stacks = len(by_group[names[0]])
    pitch = _pitch(sample)
    count = 1
    while (stacks // count) % 4 == 0 and (stacks // count * len(names)) * pitch + 2 * _pitch(sample[:1]) > MAX_ROW:
        count *= 2
    pending = {name: list(by_group[name]) for name in names}
    rows = []
    for index in range(count):
        order = centroid_order(names, stacks // count)
        row = _flat(pending[name].pop(0) for name in order)
        rows.append([dummy(f"DUMMY_{index}_{side}", sample[0]) for side in (0, 1)])
        rows[-1][1:1] = row
    return rows


def _split(stacks, target):
    """Stacks cut into rows of at most target um, a whole stack to a row."""
    rows, current, width = [], [], 0.0
    for stack in stacks:
        step = _pitch(stack)
        if current and width + step > target:
            rows.append(current)
            current, width = [], 0.0
        current.extend(stack)
        width += step
    if current:
        rows.append(current)
    return rows


def _row_width(units):
    return sum(2 * unit.half_width + UNIT_GAP for unit in units) - UNIT_GAP


def interdigitated_rows(by_group, names, prefix, limit=MAX_ROW):
    """One mirror-order sequence of the whole group, cut into as few equal rows as fit limit, a dummy at each end.

    A series stack is one element of the sequence and is never split. Cutting a mirrored sequence into equal rows
    keeps every device's centroid at the centre of the array. A row holds at least two stacks even where that is
    wider than limit, so that it stays interdigitated.
    """
    counts = {len(by_group[name]) for name in names}
    lengths = {len(stack) for name in names for stack in by_group[name]}
    if len(lengths) != 1:
        raise LayoutError(f"devices {', '.join(names)} of one interdigitated group differ in stack length")
    sequence = centroid_order(names, counts.pop()) if len(counts) == 1 else spread_order(
        {name: len(by_group[name]) for name in names})
    total = len(sequence)
    return _cut(by_group, names, sequence, prefix, [length for length in range(total, 1, -1) if total % length == 0],
                limit)


def _cut(by_group, names, sequence, prefix, lengths, limit=MAX_ROW):
    """A sequence of stacks cut into rows of the first length of lengths that fits limit (else the last), each
    with a dummy at either end."""
    sample = by_group[names[0]][0]
    pitch, end = _pitch(sample), _pitch(sample[:1])
    length = next((length for length in lengths if length * pitch + 2 * end - UNIT_GAP <= limit), lengths[-1])
    pending = {name: list(by_group[name]) for name in names}
    rows = []
    for index in range(len(sequence) // length):
        row = _flat(pending[name].pop(0) for name in sequence[index * length:(index + 1) * length])
        rows.append([dummy(f"{prefix}_{index}_0", sample[0])] + row + [dummy(f"{prefix}_{index}_1", sample[0])])
    return rows


def _transconductor_groups(cell, sizing):
    roles = [(row[0], row[1]) for row in netlist.logical(cell, sizing)]
    by_group = _units(cell, sizing)
    array = _input_rows(by_group, roles)
    tail = [unit for name, role in roles if role in ("tail", "comp") for unit in _flat(by_group[name])]
    loads = [stack for name, role in roles if by_group[name][0][0].kind == "pfet" for stack in by_group[name]]
    target = max(_row_width(array[0]), _row_width(tail), 20.0)
    return [Group("input", "nfet", [Row(units) for units in array]),
            Group("tail", "nfet", [Row(tail)]),
            Group("loads", "pfet", [Row(units) for units in _split(loads, target)])]


def _divider_groups(cell, sizing):
    """One ring a divider role; pair A and pair B alternate stack by stack, and devices not named are placed last.

    A group whose shortest rows are wider than MAX_ROW sets the width of the cell, and the other groups then take
    rows up to that width, which are fewer.
    """
    by_group = _units(cell, sizing)
    names = {role: [] for role in DIVIDER_GROUPS}
    for name, role, *_ in netlist.logical(cell, sizing):
        if role not in names:
            raise LayoutError(f"device {name} of {cell} has role {role}, which no divider group holds")
        names[role].append(name)
    found = []
    for role, group in DIVIDER_GROUPS.items():
        if not names[role]:
            continue
        order = sorted(names[role], key=lambda name: INTERDIGITATION.index(name) if name in INTERDIGITATION
                       else len(INTERDIGITATION))
        kinds = {by_group[name][0][0].kind for name in order}
        if len(kinds) != 1:
            raise LayoutError(f"group {group} of {cell} holds {' and '.join(sorted(kinds)) or 'no devices'}")
        found.append((group, kinds.pop(), order))
    limit = max(_row_width(row) for _, _, order in found
                for row in interdigitated_rows(by_group, order, "DUMMY"))
    limit = max(MAX_ROW, limit)
    return [Group(group, kind, [Row(units) for units in interdigitated_rows(by_group, order, f"DUMMY_{group.upper()}",
                                                                            limit)], matched=True)
            for group, kind, order in found]


def spread_order(counts):
    """Devices of unequal unit counts in one sequence, each spread evenly over its length. It is not mirrored, so
    only the device with the most units keeps its centroid at the centre; a sized group never needs it, but a
    patched one (half a pair, three times a tail) must still be drawn."""
    keys = [((step + 0.5) / count, index, name) for index, (name, count) in enumerate(counts.items())
            for step in range(count)]
    return [name for *_, name in sorted(keys)]


def ratio_order(counts):
    """Devices of unequal unit counts in one mirror-order sequence, each spread evenly over its half.

    A device with an odd count puts its odd unit in the middle, so at most one device may have one.
    """
    odd = [name for name, count in counts.items() if count % 2]
    if len(odd) > 1:
        raise LayoutError(f"devices {', '.join(odd)} all have odd unit counts; a mirrored row centres one only")
    keys = []
    for index, (name, count) in enumerate(counts.items()):
        keys += [((step + 0.5) / (count // 2), index, name) for step in range(count // 2)]
    half = [name for *_, name in sorted(keys)]
    return half + odd + half[::-1]


def mirrored_rows(by_group, names, prefix):
    """The devices of one set in ratio order, cut into as few equal rows as fit MAX_ROW, a dummy at each end.

    Cutting a mirrored sequence into equal rows keeps every device's centroid at the centre of the set.
    """
    series = {len(stack) for name in names for stack in by_group[name]}
    if len(series) != 1:
        raise LayoutError(f"devices {', '.join(names)} of one mirrored set differ in stack length")
    sequence = ratio_order({name: len(by_group[name]) for name in names})
    total = len(sequence)
    return _cut(by_group, names, sequence, prefix,
                [length for length in range(total, 0, -1) if total % length == 0 and (length > 1 or total == 1)])


def _cmfb_groups(cell, sizing):
    """The four input transistors in one array, the NMOS mirrors in a second ring and the PMOS devices in a third."""
    by_group = _units(cell, sizing)
    placed = [name for sets in CMFB_GROUPS.values() for names in sets for name in names]
    missing = sorted(set(by_group) - set(placed))
    if missing:
        raise LayoutError(f"devices {', '.join(missing)} of {cell} are in no group")
    unknown = sorted(set(placed) - set(by_group))
    if unknown:
        raise LayoutError(f"the groups of {cell} name {', '.join(unknown)}, which it does not have")
    found = []
    for group, sets in CMFB_GROUPS.items():
        kinds = {by_group[name][0][0].kind for names in sets for name in names}
        if len(kinds) != 1:
            raise LayoutError(f"group {group} of {cell} holds {' and '.join(sorted(kinds))}")
        rows = [units for index, names in enumerate(sets)
                for units in mirrored_rows(by_group, names, f"DUMMY_{group.upper()}{index}")]
        # only a set cut into several rows needs them on one pitch
        found.append(Group(group, kinds.pop(), [Row(units) for units in rows], matched=len(rows) > len(sets)))
    return found


def _fixture_groups(cell, sizing):
    """The groups of every instance, flattened: internal nets and names take the instance name, ports its nets."""
    found = []
    for instance, child, nets in netlist.instances(cell):
        ports = dict(zip(netlist.PORTS[child], nets))

        def net(name):
            return ports.get(name, f"{instance}_{name}")

        for group in groups(child, sizing):
            rows = [Row([replace(unit, name=f"{instance}_{unit.name}",
                                 group=unit.group if unit.dummy else f"{instance}_{unit.group}",
                                 drain=net(unit.drain), gate=net(unit.gate), source=net(unit.source))
                         for unit in row.units]) for row in group.rows]
            found.append(Group(f"{instance}_{group.name}", group.kind, rows, matched=group.matched))
    return found


def palindrome(counts):
    """Device names in a mirror-symmetric sequence, each name spread evenly over each half; at most one device may
    have an odd count, and its odd element takes the centre."""
    odd = [name for name, count in counts if count % 2]
    if len(odd) > 1:
        raise LayoutError(f"devices {', '.join(odd)} have odd counts; a common centroid allows one at the centre")
    spread = sorted(((index + 0.5) / (count // 2), order, name) for order, (name, count) in enumerate(counts)
                    for index in range(count // 2))
    half = [name for _, _, name in spread]
    return half + odd + half[::-1]


def centroid_rows(by_group, counts, prefix, target):
    """Stacks in a palindrome, cut into rows of about equal width, at most target um where a stack allows, whose cuts
    mirror about the centre, a dummy at each end of a row.

    With mirrored cuts the last row is the first reversed, so every device keeps its centroid at the centre of the
    array once the rows are centred; a row is never shorter than one stack. An odd centre stack cannot be cut in
    half, so its array takes an odd number of rows.
    """
    sequence = palindrome(counts)
    pending = {name: list(by_group[name]) for name, _ in counts}
    stacks = [pending[name].pop(0) for name in sequence]
    widths = [_pitch(stack) for stack in stacks]
    total = len(stacks)
    count = max(1, math.ceil(sum(widths) / target))
    count += count % 2 == 0 and total % 2 == 1
    reached = [sum(widths[:index]) for index in range(total // 2 + 1)]
    cuts = []
    for step in range(1, count // 2 + 1):
        goal = step * sum(widths) / count
        cut = min(range(1, total // 2 + 1), key=lambda index: abs(reached[index] - goal))
        if cut not in cuts:
            cuts.append(cut)
    bounds = sorted(set([0] + cuts + [total - cut for cut in cuts] + [total]))
    sample = stacks[0][0]
    rows = []
    for index, (start, end) in enumerate(zip(bounds, bounds[1:])):
        row = _flat(stacks[start:end])
        rows.append([dummy(f"{prefix}_{index}_0", sample)] + row + [dummy(f"{prefix}_{index}_1", sample)])
    return rows


# the NMOS mirror, the VBP diode with the common-mode tails, and the low-line diode with the divider tails
BIAS_GROUPS = (("mirror", "nfet", ("MNR", "MNV", "MNL")),
               ("vbp", "pfet", ("MPV", "MICM1", "MICML", "MICM3")),
               ("tails", "pfet", ("MPL", "MITIN", "MIT1", "MITL", "MIT3")))
BIAS_ROW = 120.0


def _bias_groups(cell, sizing):
    by_group = _units(cell, sizing)
    found = []
    for name, kind, devices in BIAS_GROUPS:
        counts = [(device, len(by_group[device])) for device in devices]
        rows = centroid_rows(by_group, counts, f"DUMMY_{name.upper()}", BIAS_ROW)
        found.append(Group(name, kind, [Row(units) for units in rows], matched=True, centred=True))
    return found


def groups(cell, sizing):
    """Device groups of a cell from bottom to top, each in its own ring.

    A transconductor has its input array, tail and PMOS loads, a divider its source-coupled pairs, tails and PMOS
    feed, the common-mode amplifier its input array, NMOS mirrors and PMOS loads, and a fixture the groups of its
    instances in turn.
    """
    if cell not in netlist.PORTS:
        raise LayoutError(f"unknown cell {cell}")
    sizing = sizingfile.checked(sizing)
    check_sizing(sizing, cell)
    if cell in netlist.FIXTURES:
        return _fixture_groups(cell, sizing)
    if cell in netlist.DIVIDERS or cell in (netlist.AVERAGER, netlist.INPUT_DIVIDER):
        return _divider_groups(cell, sizing)
    if cell == "bias":
        return _bias_groups(cell, sizing)
    if cell == "cmfb":
        return _cmfb_groups(cell, sizing)
    return _transconductor_groups(cell, sizing)


def _nets(units, side):
    seen = []
    for unit in units:
        for net, _, _, direction in unit.terminals():
            if direction == side and net not in seen:
                seen.append(net)
    return seen


def _place(group, origin_y):
    inner_x = RING_WIDTH
    inner_y = origin_y + RING_WIDTH
    cursor = inner_y + RING_MARGIN
    content = []

    # A matched group pads its rows to one difference between the track counts below and above, so that the rows
    # of a mirrored pair sit as far from the centroid on either side.
    counts = [(len(_nets(row.units, "down")), len(_nets(row.units, "up"))) for row in group.rows]
    step = max(down - up for down, up in counts)
    slots = [(max(down, up + step), max(down, up + step) - step) if group.matched else (down, up)
             for down, up in counts]
    for index, row in enumerate(group.rows):
        if index:
            group.bars.append(snap(cursor + ROW_GAP / 2))
            cursor += ROW_GAP
        cursor += TRACK_PITCH * (slots[index][0] - counts[index][0])
        for net in _nets(row.units, "down"):
            row.diffusion_tracks[net] = snap(cursor + TRACK_PITCH / 2)
            cursor += TRACK_PITCH
        cursor += CHANNEL_GAP
        row.y = snap(cursor + max(unit.below for unit in row.units))
        cursor = row.y + max(unit.above for unit in row.units) + CHANNEL_GAP
        for net in _nets(row.units, "up"):
            row.gate_tracks[net] = snap(cursor + TRACK_PITCH / 2)
            cursor += TRACK_PITCH
        cursor += TRACK_PITCH * (slots[index][1] - counts[index][1])
        x = inner_x + RING_MARGIN + PAD
        if group.centred:
            x += snap((max(_row_width(other.units) for other in group.rows) - _row_width(row.units)) / 2)
        for unit in row.units:
            unit.x = snap(x + unit.half_width)
            unit.y = row.y
            x = unit.x + unit.half_width + UNIT_GAP
            content.append(unit.box)
    right = max(box[2] for box in content) + PAD + RING_MARGIN
    top = cursor + RING_MARGIN
    group.inner = tuple(snap(value) for value in (inner_x, inner_y, right, top))
    group.outer = tuple(snap(value) for value in grow(group.inner, RING_WIDTH))


def _taps(group):
    """Tap boxes of a ring and of the bars that cross it between rows."""
    inner, outer = group.inner, group.outer
    boxes = [(outer[0], outer[1], inner[0], outer[3]), (inner[2], outer[1], outer[2], outer[3]),
             (outer[0], outer[1], outer[2], inner[1]), (outer[0], inner[3], outer[2], outer[3])]
    boxes += [(outer[0], y - RING_WIDTH / 2, outer[2], y + RING_WIDTH / 2) for y in group.bars]
    return boxes


def tap_sites(group):
    """Contact boxes of a ring: groups of TAP_CUTS cuts on its bottom and top sides and on every bar.

    Each horizontal line of tap gets as few groups as keep every point of the ring within TAP_REACH of one
    across the width. Every cut gives the extracted supply a node and a loop through the tap below the met1, so a
    group holds one cut.
    """
    inner, outer = group.inner, group.outer
    centre = RING_WIDTH / 2
    span = inner[2] - inner[0]
    count = max(1, math.ceil(span / (2 * TAP_REACH)))
    half = CONTACT_WIDTH / 2
    length = (2 * TAP_CUTS - 1) * CONTACT_WIDTH
    sites = []
    for y in [outer[1] + centre, outer[3] - centre] + list(group.bars):
        for index in range(count):
            x = snap(inner[0] + (index + 0.5) * span / count)
            sites.append((snap(x - length / 2), snap(y - half), snap(x + length / 2), snap(y + half)))
    return sites


def _ring(group):
    """Tap diffusion and met1 of a closed ring and its bars, tied to the met1 by the grouped contacts of tap_sites."""
    tap, contact = ("nsd", "nsc") if group.kind == "pfet" else ("psd", "psc")
    shapes = []
    for site in tap_sites(group):
        shapes += [(contact, site), ("mcon", site)]
        middle = (site[1] + site[3]) / 2
        shapes.append(("locali", (site[0] - LI_ENCLOSURE, middle - RING_WIDTH / 2, site[2] + LI_ENCLOSURE,
                                  middle + RING_WIDTH / 2)))
    for layer in (tap, "metal1"):
        shapes.extend((layer, box) for box in _taps(group))
    return shapes


def diffusion(unit):
    return (unit.x - unit.l / 2 - CONTACT_SIDE, unit.y - unit.w / 2, unit.x + unit.l / 2 + CONTACT_SIDE,
            unit.y + unit.w / 2)


def _subtract(boxes, cut):
    """The parts of boxes outside cut, as boxes."""
    left = []
    for box in boxes:
        if cut[0] >= box[2] or cut[2] <= box[0] or cut[1] >= box[3] or cut[3] <= box[1]:
            left.append(box)
            continue
        if box[0] < cut[0]:
            left.append((box[0], box[1], cut[0], box[3]))
        if cut[2] < box[2]:
            left.append((cut[2], box[1], box[2], box[3]))
        x1, x2 = max(box[0], cut[0]), min(box[2], cut[2])
        if box[1] < cut[1]:
            left.append((x1, box[1], x2, cut[1]))
        if cut[3] < box[3]:
            left.append((x1, cut[3], x2, box[3]))
    return left


def check_latchup(group):
    """Every diffusion must lie within TAP_REACH of a tap contact of its ring, or the kit's LU.2 and LU.3 rules fail.

    The kit grows the contacts in square steps, so the reach is measured along x and y apart and the larger counts.
    """
    sites = tap_sites(group)
    reach = [grow(site, TAP_REACH) for site in sites]
    for unit in group.units:
        left = [diffusion(unit)]
        for box in reach:
            left = _subtract(left, box)
        if left:
            corners = [(box[i], box[j]) for box in left for i in (0, 2) for j in (1, 3)]
            far = max(min(max(site[0] - x, x - site[2], site[1] - y, y - site[3]) for site in sites)
                      for x, y in corners)
            raise LayoutError(f"{unit.name} lies {far:.2f} um from the nearest tap contact of ring {group.name}, "
                              f"more than {TAP_REACH} um")


def _square(x, y, size):
    return (x - size / 2, y - size / 2, x + size / 2, y + size / 2)


def _straps(row):
    """Met1 from the drain contact of each stack unit to the source contact of the next unit down the stack."""
    shapes = []
    ends = (row.units[0].strapped_source, row.units[-1].strapped_drain)
    if any(ends):
        raise LayoutError(f"a stack at the end of the row of {row.units[0].name} has no neighbour to strap to")
    for left, right in zip(row.units, row.units[1:]):
        if left.strapped_drain != right.strapped_source or (left.strapped_drain and left.drain != right.source):
            raise LayoutError(f"{left.name} and {right.name} are side by side but do not share a stack net")
        if left.strapped_drain:
            low, high = left.drain_x - STUB_WIDTH / 2, right.source_x + STUB_WIDTH / 2
            height = min(PAD, left.w, right.w)
            shapes.append(("metal1", (low, row.y - height / 2, high, row.y + height / 2)))
    return shapes


def turn(group):
    """Every other unit of the rows without stacks turned round, so that neighbours face each other with like contacts.

    Rows are turned only where every device then has as many units each way round. The first of these that holds
    is taken: the odd places of every row, but the even places of the second row of a mirrored pair of odd length
    and none of a middle row of odd length; the odd places of every row; none.
    """
    free = [index for index, row in enumerate(group.rows)
            if not any(unit.strapped_drain or unit.strapped_source for unit in row.units)]
    last = len(group.rows) - 1

    def mirrored(index):
        length = len(group.rows[index].units)
        if index == last - index:
            return None if length % 2 else 1
        return 0 if index > last - index and length % 2 else 1

    for phases in ({index: mirrored(index) for index in free}, {index: 1 for index in free}):
        phases = {index: phase for index, phase in phases.items() if phase is not None}
        ways = {}
        for index, row in enumerate(group.rows):
            for place, unit in enumerate(row.units):
                if not unit.dummy:
                    ways.setdefault(unit.group, [0, 0])[index in phases and place % 2 == phases[index]] += 1
        if phases and all(plain == turned for plain, turned in ways.values()):
            for index, phase in phases.items():
                for unit in group.rows[index].units[phase::2]:
                    unit.turned = True
            return


def _shared(row):
    """Met1 between facing contacts of neighbours on one net, and the contacts that this leaves without a stub."""
    shapes, skipped = [], set()
    for left, right in zip(row.units, row.units[1:]):
        (net, low), (other, high) = left.sides[1], right.sides[0]
        if net != other or left.strapped_drain or left.strapped_source or right.strapped_drain or right.strapped_source:
            continue
        height = min(PAD, left.w, right.w)
        shapes.append(("metal1", (low - STUB_WIDTH / 2, row.y - height / 2, high + STUB_WIDTH / 2, row.y + height / 2)))
        skipped.add((right.name, high))
    return shapes, skipped


def _route(groups_placed, cell):
    nets = []
    for group in groups_placed:
        for row in group.rows:
            for net in list(row.diffusion_tracks) + list(row.gate_tracks) + [group.ring[1]]:
                if net not in nets:
                    nets.append(net)
    order = [net for net in netlist.PORTS[cell] if net in nets] + [net for net in nets if net not in netlist.PORTS[cell]]
    first_trunk = max(group.outer[2] for group in groups_placed) + TRUNK_PITCH
    trunk_x = {net: snap(first_trunk + index * TRUNK_PITCH) for index, net in enumerate(order)}

    shapes, spans = [], {net: [] for net in order}
    for group in groups_placed:
        # one tie from the ring to its trunk, so that the ring and the tracks of the supply make no loop
        supply = group.ring[1]
        ring_x = group.outer[2] - RING_WIDTH / 2
        tie_y = group.outer[1] + RING_WIDTH / 2
        shapes.append(("metal2", (ring_x - TRACK_WIDTH / 2, tie_y - TRACK_WIDTH / 2, trunk_x[supply] + TRUNK_WIDTH / 2,
                                  tie_y + TRACK_WIDTH / 2)))
        shapes += [("via1", _square(x, tie_y, VIA1)) for x in (ring_x, trunk_x[supply])]
        spans[supply].append(tie_y)
        for row in group.rows:
            shapes.extend(_straps(row))
            joined, skipped = _shared(row)
            shapes.extend(joined)
            columns = {}
            for unit in row.units:
                for net, x, y, side in unit.terminals():
                    if side == "down" and (unit.name, x) in skipped:
                        continue
                    tracks = row.gate_tracks if side == "up" else row.diffusion_tracks
                    track_y = tracks[net]
                    low, high = (y, track_y + PAD / 2) if side == "up" else (track_y - PAD / 2, y)
                    shapes.append(("metal1", (x - STUB_WIDTH / 2, low, x + STUB_WIDTH / 2, high)))
                    shapes.append(("metal1", _square(x, track_y, PAD)))
                    shapes.append(("via1", _square(x, track_y, VIA1)))
                    columns.setdefault((net, track_y), []).append(x)
            for (net, track_y), xs in columns.items():
                end = trunk_x[net] + TRUNK_WIDTH / 2
                shapes.append(("metal2", (min(xs) - TRACK_WIDTH / 2, track_y - TRACK_WIDTH / 2, end, track_y + TRACK_WIDTH / 2)))
                shapes.append(("via1", _square(trunk_x[net], track_y, VIA1)))
                spans[net].append(track_y)

    labels, trunks = [], {}
    for net in order:
        middle = (min(spans[net]) + max(spans[net])) / 2
        low = min(min(spans[net]) - TRACK_WIDTH, middle - TRUNK_MIN / 2)
        high = max(max(spans[net]) + TRACK_WIDTH, middle + TRUNK_MIN / 2)
        trunk = (trunk_x[net] - TRUNK_WIDTH / 2, low, trunk_x[net] + TRUNK_WIDTH / 2, high)
        shapes.append(("metal1", trunk))
        trunks[net] = trunk
        if net in netlist.PORTS[cell]:
            labels.append((net, netlist.PORTS[cell].index(net) + 1, trunk))
    labels.sort(key=lambda label: label[1])
    return shapes, labels, trunks


def _shift(group, dx, dy):
    for unit in group.units:
        unit.x, unit.y = snap(unit.x + dx), snap(unit.y + dy)
    for row in group.rows:
        row.y = snap(row.y + dy)
        for tracks in (row.diffusion_tracks, row.gate_tracks):
            tracks.update({net: snap(y + dy) for net, y in tracks.items()})
    group.bars = [snap(y + dy) for y in group.bars]
    group.inner = tuple(snap(value) for value in (group.inner[0] + dx, group.inner[1] + dy, group.inner[2] + dx,
                                                  group.inner[3] + dy))
    group.outer = tuple(snap(value) for value in grow(group.inner, RING_WIDTH))


def _extent(group):
    """The outer box of a group with its n-well."""
    return grow(group.outer, WELL_ENCLOSURE) if group.kind == "pfet" else group.outer


def _metal2(group):
    """Heights of the metal2 of a group: its tracks and the tie of its ring."""
    tracks = [y for row in group.rows for y in list(row.diffusion_tracks.values()) + list(row.gate_tracks.values())]
    return tracks + [group.outer[1] + RING_WIDTH / 2]


def _beside(left, right):
    """The height of the right group above the left one that gives the lowest pair with no metal2 of the two within
    a track pitch, where the tracks of the left group cross the right one on their way to the trunks; None where no
    height does."""
    low_left, low_right = _extent(left)[1], _extent(right)[1]
    high_left, high_right = _extent(left)[3] - low_left, _extent(right)[3] - low_right
    tracks_left = [y - low_left for y in _metal2(left)]
    tracks_right = [y - low_right for y in _metal2(right)]
    best = None
    for step in range(-round(high_right / GRID), round(high_left / GRID) + 1):
        lift = step * GRID
        height = max(high_left, lift + high_right) - min(0.0, lift)
        if best and height >= best[0]:
            continue
        if all(abs(a - b - lift) >= TRACK_PITCH for a in tracks_left for b in tracks_right):
            best = (height, lift)
    return None if best is None else best[1]


def _gap(*placed):
    """Space between neighbouring groups: the n-well spacing between two n-wells, else GROUP_GAP."""
    return WELL_GAP if all(group.kind == "pfet" for group in placed) else GROUP_GAP


def _stack(found):
    """Groups from bottom to top, each above the one below by _gap; two neighbours go side by side where they fit
    the width of the widest group and make a lower pair."""
    widest = max(_extent(group)[2] - _extent(group)[0] for group in found)
    cursor, index, below = 0.0, 0, []
    while index < len(found):
        group = found[index]
        partner = found[index + 1] if index + 1 < len(found) else None
        lift = None
        if partner is not None:
            width = sum(_extent(one)[2] - _extent(one)[0] for one in (group, partner)) + _gap(group, partner)
            lift = _beside(group, partner) if width <= widest else None
        placed = [group] if lift is None else [group, partner]
        cursor += max((_gap(lower, upper) for lower in below for upper in placed), default=0.0)
        if lift is None:
            _shift(group, -_extent(group)[0], cursor - _extent(group)[1])
        else:
            _shift(group, -_extent(group)[0], cursor + max(0.0, -lift) - _extent(group)[1])
            _shift(partner, _extent(group)[2] + _gap(group, partner) - _extent(partner)[0],
                   cursor + max(0.0, lift) - _extent(partner)[1])
        cursor = max(_extent(one)[3] for one in placed)
        below = placed
        index += len(placed)


def plan(cell, sizing):
    """Placement and routing of one cell, all in um."""
    found = groups(cell, sizing)
    for group in found:
        turn(group)
        _place(group, 0.0)
        check_latchup(group)
    _stack(found)
    well = [_extent(group) for group in found if group.kind == "pfet"]
    shapes = []
    for group in found:
        shapes.extend(_ring(group))
    routing, labels, trunks = _route(found, cell)
    shapes.extend(routing)
    return Plan(cell, found, [(layer, tuple(snap(v) for v in box)) for layer, box in shapes], labels,
                [tuple(snap(v) for v in box) for box in well], trunks)


def _box(box):
    return "box values " + " ".join(f"{value:.3f}um" for value in box)


def gencell_call(unit):
    model = netlist.NFET if unit.kind == "nfet" else netlist.PFET
    return (f"magic::gencell sky130::{model} {unit.name} w {unit.w:g} l {unit.l:g} m 1 nf 1 guard 0 "
            f"topc 1 botc 0 viasrc 100 viadrn 100 viagate 100 full_metal 1")


def tcl(layout):
    """The Magic script that draws a planned cell and writes its .mag, GDS and LEF."""
    cell = layout.cell
    lines = ["drc off", f"load {cell} -silent", "box values 0 0 0 0", "", "# transistors"]
    for unit in layout.units:
        box = unit.box
        lines.append(f"box values {box[0]:.3f}um {box[1]:.3f}um {box[0]:.3f}um {box[1]:.3f}um")
        lines.append(gencell_call(unit))
    lines += ["", "# wells, rings and wiring"]
    for box in layout.well:
        lines += [_box(box), "paint nwell"]
    for layer, box in layout.shapes:
        lines += [_box(box), f"paint {layer}"]
    lines += ["", "# ports"]
    for net, index, box in layout.labels:
        lines += [_box(box), f"label {net} c metal1", f"port make {index}"]
    names = " ".join(unit.name for unit in layout.units)
    lines += ["", "# every unit must exist before anything is written",
              f"foreach name {{{names}}} {{",
              "    if {[instance list celldef $name] == \"\"} {error \"unit $name was not drawn\"}",
              "}",
              "", "# views", "select top cell", "writeall force", f"gds write {cell}.gds", f"lef write {cell}.lef"]
    body = "\n".join("    " + line if line else "" for line in lines)
    return (f"if {{[catch {{\n{body}\n}} message]}} {{\n    puts stderr \"cliffgm layout error: $message\"\n"
            f"    exit 1\n}}\nquit -noprompt\n")


def guard_record(layout):
    rings = []
    for group in layout.groups:
        kind, net = group.ring
        bars = [[group.outer[0], snap(y - RING_WIDTH / 2), group.outer[2], snap(y + RING_WIDTH / 2)] for y in group.bars]
        units = [snap(value) for value in union(unit.box for unit in group.units)]
        rings.append({"group": group.name, "devices": group.devices, "ring": kind, "net": net, "units_um": units,
                      "inner_um": list(group.inner), "outer_um": list(group.outer), "bars_um": bars})
    return {"cell": layout.cell, "rings": rings}


def run_magic(cell, folder):
    rcfile = pdk_root() / "libs.tech" / "magic" / "sky130A.magicrc"
    outputs = [folder / f"{cell}.{suffix}" for suffix in ("mag", "gds", "lef")]
    for path in outputs:
        path.unlink(missing_ok=True)
    command = ["magic", "-dnull", "-noconsole", "-rcfile", str(rcfile), f"{cell}.tcl"]
    try:
        result = subprocess.run(command, cwd=folder, stdin=subprocess.DEVNULL, capture_output=True, text=True)
    except FileNotFoundError as error:
        raise LayoutError("magic is not installed") from error
    (folder / f"{cell}.magic.log").write_text(result.stdout + result.stderr)
    if result.returncode != 0 or "cliffgm layout error" in result.stderr:
        raise LayoutError(f"magic failed on {cell} (exit {result.returncode}), see {folder / (cell + '.magic.log')}")
    missing = [path.name for path in outputs if not path.is_file() or path.stat().st_size == 0]
    if missing:
        raise LayoutError(f"magic wrote no {', '.join(missing)} for {cell}")


def build(sizing, out, cells=None, netlist_dir=None, magic=True):
    """Netlists, Magic scripts, views and guard records of the cells; returns the plans."""
    sizing = sizingfile.checked(sizing)
    cells = list(cells or netlist.cells(sizing))
    for cell in cells:
        if cell not in netlist.PORTS:
            raise LayoutError(f"unknown cell {cell}")
    out = Path(out)
    out.mkdir(parents=True, exist_ok=True)
    netlist.write(sizing, netlist_dir or out.parent / "netlist", cells)
    plans = {}
    for cell in cells:
        layout = plan(cell, sizing)
        (out / f"{cell}.tcl").write_text(tcl(layout))
        (out / f"{cell}.guard.json").write_text(json.dumps(guard_record(layout), indent=1) + "\n")
        if magic:
            start = time.monotonic()
            run_magic(cell, out)
            print(f"{cell}: area {layout.area:.0f} um2, magic {time.monotonic() - start:.1f} s")
        plans[cell] = layout
    return plans


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m cliffgm.layout", description="Magic layouts of the cells")
    parser.add_argument("--sizing", required=True)
    parser.add_argument("--netlist-dir", default="build/netlist")
    parser.add_argument("--out", default="build/layout")
    parser.add_argument("cells", nargs="*")
    args = parser.parse_args(argv)
    try:
        build(args.sizing, args.out, args.cells, args.netlist_dir)
    except (LayoutError, KitError, netlist.NetlistError, sizingfile.SizingFileError) as error:
        print(f"layout: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
