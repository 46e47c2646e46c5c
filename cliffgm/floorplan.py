import argparse
import json
import math
import sys
import time
from dataclasses import dataclass, field
from pathlib import Path

from cliffgm import layout, netlist, sizingfile
from cliffgm.kit import KitError

snap = layout.snap

# capacitor arrays
CAP_GAP = 1.2
BRIDGE_GAP = 2.0
BUS_WIDTH = 1.0
NODE_BUS_GAP = 3.0
BRIDGE_BUS_GAP = 7.0
BRIDGE_BUSES = (1.6, 3.6)
SHEET_MARGIN = 1.5
# a small top-plate contact: Magic counts the met4 of a contact over the bottom plate as overlap capacitance
CONTACT = 1.2
CONTACT_PAD = 0.1
PLATE_ENCLOSURE = 0.2
TIE_GAP = 0.1
TIE = 0.4
TIE_STRAP = 1.0
RING_REACH = 0.8

# cell row and channel
EDGE = 6.0
CELL_GAP = 4.0
ROW_GAP = 3.0
SIGNAL_WIDTH = 0.4
SIGNAL_PITCH = 1.0
WIRE_PITCH = 2.0
SUPPLY_WIDTH = 3.0
GROUP_SPACE = 1.0
VIA = 0.4
PAD_REACH = 0.3
SHIELD_PITCH = 1.0

ROW = ("XBIAS", "XTIN", "XDIN", "XT1", "XD1", "XVF1", "XCM1", "XTL", "XDL", "XVFL", "XCML", "XT3", "XD3", "XVF3",
       "XCM3")
NODE_CELLS = {"1": ("XT1", "XD1", "XVF1", "XCM1"), "L": ("XTL", "XDL", "XVFL", "XCML"),
              "3": ("XT3", "XD3", "XVF3", "XCM3")}

# channel tracks from the cell row down; None is a VSS shield between the wire pairs of two nodes
TRACKS = (["VSS", "VDD"],
          ["VBP", "IBIAS", "ITIN", "IT1", "ITL", "IT3", "ICM1", "ICML", "ICM3", "VCM"],
          ["CM1", "CML", "CM3"],
          ["VBIN", "VB1", "VBL", "VB3", "VF1", "VFL", "VF3"],
          ["INP", "INN", None, "N1P", "N1N", None, "NLP", "NLN", None, "OUTP", "OUTN"])
SUPPLIES = ("VSS", "VDD")
PAIRS = [tuple(pair) for pair in netlist.WIRES.values()]


class FloorplanError(RuntimeError):
    pass


@dataclass
class Array:
    name: str
    kind: str
    tops: tuple
    bottoms: tuple
    count: int
    w: float
    l: float
    columns: int
    x: float = 0.0
    y: float = 0.0
    shapes: list = field(default_factory=list)
    units: list = field(default_factory=list)
    descents: list = field(default_factory=list)

    @property
    def rows(self):
        return 2 * math.ceil(self.count / self.columns)

    @property
    def bus_gap(self):
        return NODE_BUS_GAP if self.kind == "node" else BRIDGE_BUS_GAP

    @property
    def row_gap(self):
        return CAP_GAP if self.kind == "node" else BRIDGE_GAP

    def column_left(self, column):
        first = SHEET_MARGIN + self.w + self.bus_gap
        if column < 0:
            return SHEET_MARGIN
        if column < self.columns:
            return first + column * (self.w + CAP_GAP)
        return first + self.columns * (self.w + CAP_GAP) - CAP_GAP + self.bus_gap

    def row_bottom(self, row):
        first = SHEET_MARGIN + self.l + self.row_gap
        if row < 0:
            return SHEET_MARGIN
        if row < self.rows:
            return first + row * (self.l + self.row_gap)
        return first + self.rows * (self.l + self.row_gap)

    @property
    def width(self):
        return snap(self.column_left(self.columns) + self.w + SHEET_MARGIN)

    @property
    def height(self):
        return snap(self.row_bottom(self.rows) + self.l + SHEET_MARGIN)

    @property
    def box(self):
        return (self.x, self.y, snap(self.x + self.width), snap(self.y + self.height))


def columns_for(count, limit):
    """Columns of an array of count units a side: few empty places and a near square, an empty place weighing as
    much as two rows or columns of difference."""
    if count < 1 or limit < 1:
        raise FloorplanError(f"an array of {count} units a side in {limit} columns can't be drawn")
    best = None
    for columns in range(1, min(limit, count) + 1):
        rows = 2 * math.ceil(count / columns)
        empty = rows * columns - 2 * count
        key = (2 * empty + abs(columns - rows), columns)
        if best is None or key < best[0]:
            best = (key, columns)
    return best[1]


def _unit(array, column, row):
    x, y = array.x + array.column_left(column), array.y + array.row_bottom(row)
    return tuple(snap(value) for value in (x, y, x + array.w, y + array.l))


def _centre(capm):
    return (capm[0] + capm[2]) / 2, (capm[1] + capm[3]) / 2


def _contact(capm):
    x, y = _centre(capm)
    return (x - CONTACT / 2, y - CONTACT / 2, x + CONTACT / 2, y + CONTACT / 2)


def _tie(capm, side):
    """Via3 beside a dummy unit and the met4 that joins it to the unit's top plate, on the side given."""
    middle_x, middle_y = _centre(capm)
    half = TIE_STRAP / 2
    if side == "down":
        via = (middle_x - TIE / 2, capm[1] - TIE_GAP - TIE, middle_x + TIE / 2, capm[1] - TIE_GAP)
        strap = (middle_x - half, via[1] - CONTACT_PAD, middle_x + half, middle_y)
    elif side == "up":
        via = (middle_x - TIE / 2, capm[3] + TIE_GAP, middle_x + TIE / 2, capm[3] + TIE_GAP + TIE)
        strap = (middle_x - half, middle_y, middle_x + half, via[3] + CONTACT_PAD)
    elif side == "left":
        via = (capm[0] - TIE_GAP - TIE, middle_y - TIE / 2, capm[0] - TIE_GAP, middle_y + TIE / 2)
        strap = (via[0] - CONTACT_PAD, middle_y - half, middle_x, middle_y + half)
    else:
        via = (capm[2] + TIE_GAP, middle_y - TIE / 2, capm[2] + TIE_GAP + TIE, middle_y + TIE / 2)
        strap = (middle_x, middle_y - half, via[2] + CONTACT_PAD, middle_y + half)
    return via, strap


def _ring_side(array, column, row):
    if row < 0:
        return "down"
    if row >= array.rows:
        return "up"
    return "left" if column < 0 else "right"


def array_plan(array):
    """Units, plates, buses, dummies and ties of one array at its place; fills shapes, units and descents."""
    columns, rows = array.columns, array.rows
    shapes, units, ties = [], [], []
    bottom_y = array.y

    def place(column, row, top, bottom, dummy_side=None):
        capm = _unit(array, column, row)
        units.append({"capm": capm, "top": top, "bottom": bottom, "dummy": dummy_side is not None, "side": dummy_side})
        if dummy_side:
            ties.append(_tie(capm, dummy_side))
        return capm

    # active rows, P and N alternate, and the dummies that fill a short row at its far end
    straps, plates = [], []
    for row in range(rows):
        side = row % 2
        active = min(columns, array.count - (row // 2) * columns)
        used = range(active) if side == 0 else range(columns - active, columns)
        capms = []
        for column in range(columns):
            if column in used:
                capms.append(place(column, row, array.tops[side], array.bottoms[side]))
            else:
                place(column, row, None, array.bottoms[side], "right" if side == 0 else "left")
        straps.append((side, capms))

    # dummy ring
    ring = [(column, -1) for column in range(-1, columns + 1)] + [(column, rows) for column in range(-1, columns + 1)]
    ring += [(-1, row) for row in range(rows)] + [(columns, row) for row in range(rows)]
    ring_units = {}
    for column, row in ring:
        ring_units[(column, row)] = place(column, row, None, None, _ring_side(array, column, row))

    left_edge = array.x + array.column_left(-1) + array.w
    right_edge = array.x + array.column_left(columns)
    top_active = array.y + array.row_bottom(rows - 1) + array.l
    if array.kind == "node":
        buses4 = [(left_edge + array.bus_gap / 2, 0), (right_edge - array.bus_gap / 2, 1)]
        buses3 = []
        shapes.append(("metal3", array.box))
    else:
        buses3 = [(left_edge + BRIDGE_BUSES[0] + BUS_WIDTH / 2, 0), (right_edge - BRIDGE_BUSES[0] - BUS_WIDTH / 2, 1)]
        buses4 = [(left_edge + BRIDGE_BUSES[1] + BUS_WIDTH / 2, 0), (right_edge - BRIDGE_BUSES[1] - BUS_WIDTH / 2, 1)]

        # bottom plates: one met3 strip a row out to its bus, and the floating met3 of the two dummy pieces
        for row, (side, capms) in enumerate(straps):
            low = array.y + array.row_bottom(row) - PLATE_ENCLOSURE
            high = low + array.l + 2 * PLATE_ENCLOSURE
            first = array.x + array.column_left(0) - PLATE_ENCLOSURE
            last = array.x + array.column_left(columns - 1) + array.w + PLATE_ENCLOSURE
            bus = buses3[side][0]
            start, stop = (bus - BUS_WIDTH / 2, last) if side == 0 else (first, bus + BUS_WIDTH / 2)
            shapes.append(("metal3", (start, low, stop, high)))
        shapes += _ring_plates(array, ring_units)
        for unit in units:
            if unit["dummy"] and unit["bottom"] is not None:
                via, _ = _tie(unit["capm"], unit["side"])
                shapes.append(("metal3", layout.grow(via, PLATE_ENCLOSURE)))
        for x, side in buses3:
            shapes.append(("metal3", (x - BUS_WIDTH / 2, bottom_y, x + BUS_WIDTH / 2, top_active + PLATE_ENCLOSURE)))

    # top plates: a met4 strap a row out to its bus
    for row, (side, capms) in enumerate(straps):
        if not capms:
            continue
        low, high = _contact(capms[0])[1] - CONTACT_PAD, _contact(capms[0])[3] + CONTACT_PAD
        bus = buses4[side][0]
        if side == 0:
            shapes.append(("metal4", (bus - BUS_WIDTH / 2, low, _contact(capms[-1])[2], high)))
        else:
            shapes.append(("metal4", (_contact(capms[0])[0], low, bus + BUS_WIDTH / 2, high)))
    top_strap = array.y + array.row_bottom(rows - 1) + (array.l + CONTACT) / 2
    for x, side in buses4:
        shapes.append(("metal4", (x - BUS_WIDTH / 2, bottom_y, x + BUS_WIDTH / 2, top_strap)))
    for via, strap in ties:
        shapes.append(("metal4", strap))
    for unit in units:
        shapes.append(("metal4", layout.grow(_contact(unit["capm"]), CONTACT_PAD)))

    # units and ties last, so that each contact cuts through the met4 under it
    for unit in units:
        shapes.append(("mimcap", unit["capm"]))
        shapes.append(("mimcapcontact", _contact(unit["capm"])))
    for via, _ in ties:
        shapes.append(("via3", via))

    array.shapes = [(layer, tuple(snap(value) for value in box)) for layer, box in shapes]
    array.units = units
    array.descents = [(array.tops[side], "metal4", snap(x)) for x, side in buses4]
    array.descents += [(array.bottoms[side], "metal3", snap(x)) for x, side in buses3]
    return array


def _ring_plates(array, ring_units):
    """Met3 of the dummy ring of a bridge: one piece round the left, top and right, and one along the bottom between
    the buses, each reaching out under the ties of its units."""
    columns, rows = array.columns, array.rows
    shapes = []
    for (column, row), capm in ring_units.items():
        plate = layout.grow(capm, PLATE_ENCLOSURE)
        side = _ring_side(array, column, row)
        reach = {"down": (0, -RING_REACH, 0, 0), "up": (0, 0, 0, RING_REACH), "left": (-RING_REACH, 0, 0, 0),
                 "right": (0, 0, RING_REACH, 0)}[side]
        shapes.append(("metal3", tuple(value + delta for value, delta in zip(plate, reach))))
    links = [((column, -1), (column + 1, -1)) for column in range(columns - 1)]
    links += [((column, rows), (column + 1, rows)) for column in range(-1, columns)]
    links += [((-1, row), (-1, row + 1)) for row in range(-1, rows)]
    links += [((columns, row), (columns, row + 1)) for row in range(-1, rows)]
    for first, second in links:
        a, b = layout.grow(ring_units[first], PLATE_ENCLOSURE), layout.grow(ring_units[second], PLATE_ENCLOSURE)
        shapes.append(("metal3", (min(a[0], b[0]), min(a[1], b[1]), max(a[2], b[2]), max(a[3], b[3]))))
    return shapes


@dataclass
class Placed:
    name: str
    cell: str
    nets: list
    x: float
    y: float
    box: tuple
    trunks: dict


@dataclass
class Top:
    placed: list
    arrays: list
    shapes: list
    labels: list
    tracks: dict
    box: tuple
    probes: list = field(default_factory=list)

    @property
    def area(self):
        return (self.box[2] - self.box[0]) * (self.box[3] - self.box[1])


def _arrays(sizing):
    try:
        table = sizing["ladder"]["capacitors"]
        unit = sizing["ladder"]["unit"]
        w, l = float(unit["w"]), float(unit["l"])
    except (KeyError, TypeError, ValueError) as error:
        raise FloorplanError(f"the sizing has no capacitor table and MIM unit: {error}") from error
    arrays = []
    for entry in table:
        nodes = list(entry["nodes"])
        if entry["kind"] == "node" and len(nodes) == 1:
            tops, bottoms = netlist.WIRES[nodes[0]], ("VSS", "VSS")
        elif entry["kind"] == "bridge" and len(nodes) == 2:
            tops, bottoms = netlist.WIRES[nodes[0]], netlist.WIRES[nodes[1]]
        else:
            raise FloorplanError(f"capacitor {entry['name']} is a {entry['kind']} on nodes {nodes}")
        arrays.append(Array(entry["name"], entry["kind"], tuple(tops), tuple(bottoms), int(entry["units"]), w, l, 1))
    return arrays


def _tracks():
    """Track centres and widths of the channel, from its top edge downward; returns (tracks, shields, height)."""
    tracks, shields = {}, []
    y = 0.0
    for index, group in enumerate(TRACKS):
        if index:
            y -= GROUP_SPACE
        for net in group:
            width = SUPPLY_WIDTH if net in SUPPLIES else SIGNAL_WIDTH
            pitch = width + (WIRE_PITCH if index == len(TRACKS) - 1 else SIGNAL_PITCH) - SIGNAL_WIDTH
            y -= pitch / 2
            if net is None:
                shields.append(snap(y))
            else:
                tracks[net] = (snap(y), width)
            y -= pitch / 2
    return tracks, shields, -y


def plan(sizing, plans=None):
    """Placement, capacitor arrays and channel routing of lpf3; plans are the cells' own plans, made if not given."""
    instances = {name: (cell, nets) for name, cell, nets in netlist.top_instances(sizing)}
    if sorted(instances) != sorted(ROW):
        raise FloorplanError(f"lpf3 holds {sorted(instances)}, but the floorplan places {sorted(ROW)}")
    plans = dict(plans or {})
    for cell, _ in instances.values():
        if cell not in plans:
            plans[cell] = layout.plan(cell, sizing)

    relative, shields, channel = _tracks()
    channel += GROUP_SPACE
    tracks = {net: (snap(channel + y), width) for net, (y, width) in relative.items()}
    shields = [snap(channel + y) for y in shields]
    row_y = snap(channel + ROW_GAP)

    # cells in one row, bottoms on the row line
    placed, cursor = [], EDGE + len(shields) * SHIELD_PITCH
    for name in ROW:
        cell, nets = instances[name]
        cell_plan = plans[cell]
        box = cell_plan.box
        x, y = snap(cursor - box[0]), snap(row_y - box[1])
        trunks = {}
        for port, _, trunk in cell_plan.labels:
            net = nets[netlist.PORTS[cell].index(port)]
            trunks.setdefault(net, []).append((snap(x + (trunk[0] + trunk[2]) / 2), snap(y + trunk[1])))
        missing = [net for net in nets if net not in trunks]
        if missing:
            raise FloorplanError(f"{name} ({cell}) has no trunk for {', '.join(missing)}")
        placed.append(Placed(name, cell, nets, x, y, (snap(cursor), row_y, snap(cursor + box[2] - box[0]),
                                                      snap(row_y + box[3] - box[1])), trunks))
        cursor += box[2] - box[0] + CELL_GAP
    by_name = {item.name: item for item in placed}

    # arrays over the cells of their node, the bridge over node L beside its node capacitor
    arrays = _arrays(sizing)
    spans = {node: (by_name[names[0]].box[0], by_name[names[-1]].box[2]) for node, names in NODE_CELLS.items()}
    owners = {}
    for array in arrays:
        node = "L" if array.kind == "bridge" else next(node for node, pair in netlist.WIRES.items()
                                                         if pair == array.tops)
        owners.setdefault(node, []).append(array)
    for node, members in owners.items():
        low, high = spans[node]
        room = (high - low - CELL_GAP * (len(members) - 1)) / len(members)
        x = low
        for array in sorted(members, key=lambda item: item.kind != "node"):
            limit = int((room - 2 * SHEET_MARGIN - 2 * array.w - 2 * array.bus_gap + CAP_GAP) // (array.w + CAP_GAP))
            array.columns = columns_for(array.count, limit)
            array.x, array.y = snap(x), row_y
            array_plan(array)
            x = array.box[2] + CELL_GAP
        if x - CELL_GAP > high:
            raise FloorplanError(f"the arrays of node {node} are wider than its cells")

    # connections to the channel: (net, layer, x, upper end)
    drops = []
    for item in placed:
        for net, points in item.trunks.items():
            drops += [(net, "metal1", x, top) for x, top in points]
    for array in arrays:
        drops += [(net, layer, x, array.y) for net, layer, x in array.descents]
    unknown = sorted({net for net, *_ in drops} - set(tracks))
    if unknown:
        raise FloorplanError(f"the channel has no track for {', '.join(unknown)}")

    shapes = []
    for array in arrays:
        shapes += array.shapes
    spans_x = {}
    for net, layer, x, top in drops:
        y, width = tracks[net]
        spans_x.setdefault(net, []).append(x)
        if layer == "metal1":
            shapes.append(("metal1", (x - layout.TRUNK_WIDTH / 2, y - width / 2, x + layout.TRUNK_WIDTH / 2, top + 0.2)))
            shapes.append(("via1", layout._square(x, y, layout.VIA1)))
        elif layer == "metal4":
            shapes.append(("metal4", (x - BUS_WIDTH / 2, y - VIA / 2 - 0.1, x + BUS_WIDTH / 2, top + 0.1)))
            shapes.append(("metal3", (x - VIA / 2 - 0.1, y - VIA / 2 - 0.1, x + VIA / 2 + 0.1, y + VIA / 2 + 0.1)))
            shapes.append(("via2", layout._square(x, y, VIA)))
            shapes.append(("via3", layout._square(x, y, VIA)))
        else:
            shapes.append(("metal3", (x - BUS_WIDTH / 2, y - VIA / 2 - 0.1, x + BUS_WIDTH / 2, top + 0.1)))
            shapes.append(("via2", layout._square(x, y, VIA)))

    # sheets of the node arrays down to the VSS track
    vss_y, vss_width = tracks["VSS"]
    for array in arrays:
        if array.kind != "node":
            continue
        low, high = array.box[0], array.box[2]
        shapes.append(("metal3", (low, vss_y - vss_width / 2, high, array.y + 0.1)))
        count = max(1, int((high - low) // 6.0))
        for index in range(count):
            x = low + (index + 0.5) * (high - low) / count
            shapes.append(("via2", (x - 0.6, vss_y - vss_width / 2 + 0.3, x + 0.6, vss_y + vss_width / 2 - 0.3)))
        spans_x.setdefault("VSS", []).extend([low, high])

    # shields, each tied at the left end to the VSS track
    right = max(item.box[2] for item in placed)
    for index, y in enumerate(shields):
        x = EDGE / 2 + index * SHIELD_PITCH
        shapes.append(("metal2", (x - 0.3, y - SIGNAL_WIDTH / 2, right, y + SIGNAL_WIDTH / 2)))
        shapes.append(("metal1", (x - layout.TRUNK_WIDTH / 2, y - 0.2, x + layout.TRUNK_WIDTH / 2, vss_y + 0.2)))
        shapes.append(("via1", layout._square(x, y, layout.VIA1)))
        shapes.append(("via1", layout._square(x, vss_y, layout.VIA1)))
        spans_x["VSS"].append(x)

    # tracks; the wires of a node span the same length
    for pair in PAIRS:
        both = spans_x.get(pair[0], []) + spans_x.get(pair[1], [])
        for net in pair:
            if net in spans_x:
                spans_x[net] = both
    for net in SUPPLIES:
        spans_x[net] = spans_x.get(net, []) + [EDGE / 2 - 0.5, right]
    labels = []
    for net, (y, width) in tracks.items():
        if net not in spans_x:
            raise FloorplanError(f"net {net} has a track but no connection")
        low, high = min(spans_x[net]) - 0.6, max(spans_x[net]) + 0.6
        track = (low, y - width / 2, high, y + width / 2)
        shapes.append(("metal2", track))
        index = netlist.TOP_PORTS.index(net) + 1 if net in netlist.TOP_PORTS else 0
        labels.append((net, index, (low, y - width / 2, low + 1.0, y + width / 2)))
    labels.sort(key=lambda label: (label[1] == 0, label[1], label[0]))

    # inner nets of the transconductors, labelled on their own trunks
    probes = []
    for item in placed:
        if item.cell not in netlist.TRANSCONDUCTORS:
            continue
        for net in netlist.PROBED:
            trunk = plans[item.cell].trunks.get(net)
            if trunk is None:
                raise FloorplanError(f"{item.name} ({item.cell}) has no trunk of {net} to label")
            box = (item.x + trunk[0], item.y + trunk[1], item.x + trunk[2], item.y + trunk[3])
            probes.append((netlist.flat_name(item.name, net), tuple(snap(value) for value in box)))

    shapes = [(layer, tuple(snap(value) for value in box)) for layer, box in shapes]
    everything = [item.box for item in placed] + [array.box for array in arrays] + [box for _, box in shapes]
    return Top(placed, arrays, shapes, labels, tracks, layout.union(everything), probes)


PAINT_ORDER = ("metal1", "metal2", "metal3", "metal4", "via1", "via2", "mimcap", "mimcapcontact", "via3")


def tcl(top):
    lines = ["drc off", f"load {netlist.TOP} -silent", "box values 0 0 0 0", "", "# cells"]
    # getcell makes an empty cell of a name that has no .mag, so a missing cell must stop the script
    for cell in dict.fromkeys(item.cell for item in top.placed):
        lines.append(f"if {{![file exists {cell}.mag]}} {{error \"cell {cell} has no layout\"}}")
    for item in top.placed:
        lines += [f"getcell {item.cell} child 0 0 parent {item.x:.3f}um {item.y:.3f}um", f"identify {item.name}"]
    lines += ["", "# capacitor arrays and channel"]
    for layer in PAINT_ORDER:
        for shape_layer, box in top.shapes:
            if shape_layer == layer:
                lines += [layout._box(box), f"paint {layer}"]
    lines += ["", "# ports and probed nets"]
    for net, index, box in top.labels:
        lines += [layout._box(box), f"label {net} c metal2"]
        if index:
            lines.append(f"port make {index}")
    for net, box in top.probes:
        lines += [layout._box(box), "paint metal1", f"label {net} c metal1"]
    # save writes the top cell alone; writeall would write the cells again from this session's scale, which moved
    # a 0.42 um device to 0.41 um on the next load
    lines += ["", "# views", "select top cell", f"save {netlist.TOP}", f"gds write {netlist.TOP}.gds",
              f"lef write {netlist.TOP}.lef"]
    body = "\n".join("    " + line if line else "" for line in lines)
    return (f"if {{[catch {{\n{body}\n}} message]}} {{\n    puts stderr \"cliffgm layout error: $message\"\n"
            f"    exit 1\n}}\nquit -noprompt\n")


def record(top):
    """Places and sizes of lpf3, for the area table and the tests."""
    return {"cell": netlist.TOP, "box_um": list(top.box), "area_um2": round(top.area, 1),
            "instances": [{"name": item.name, "cell": item.cell, "box_um": list(item.box)} for item in top.placed],
            "arrays": [{"name": array.name, "kind": array.kind, "tops": list(array.tops),
                        "bottoms": list(array.bottoms), "units": array.count, "columns": array.columns,
                        "rows": array.rows, "box_um": list(array.box)} for array in top.arrays]}


def build(sizing, out, plans=None, magic=True):
    sizing = sizingfile.checked(sizing)
    out = Path(out)
    out.mkdir(parents=True, exist_ok=True)
    top = plan(sizing, plans)
    (out / f"{netlist.TOP}.tcl").write_text(tcl(top))
    (out / f"{netlist.TOP}.floorplan.json").write_text(json.dumps(record(top), indent=1) + "\n")
    if magic:
        start = time.monotonic()
        layout.run_magic(netlist.TOP, out)
        print(f"{netlist.TOP}: area {top.area:.0f} um2, magic {time.monotonic() - start:.1f} s")
    return top


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m cliffgm.floorplan", description="Magic layout of lpf3")
    parser.add_argument("--sizing", required=True)
    parser.add_argument("--out", default="build/layout")
    args = parser.parse_args(argv)
    try:
        build(args.sizing, args.out)
    except (FloorplanError, layout.LayoutError, KitError, netlist.NetlistError, sizingfile.SizingFileError) as error:
        print(f"floorplan: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
