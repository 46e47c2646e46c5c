import argparse
import json
import sys
from dataclasses import dataclass
from pathlib import Path

try:
    import klayout.db as db
except ImportError:
    db = None

# sky130 GDS layers (layer, datatype)
DIFF = (65, 20)
TAP = (65, 44)
NWELL = (64, 20)
POLY = (66, 20)
PSDM = (94, 20)
NSDM = (93, 44)
LICON = (66, 44)
LI = (67, 20)
MCON = (67, 44)
MET1 = (68, 20)
VIA = (68, 44)
MET2 = (69, 20)
VIA2 = (69, 44)
MET3 = (70, 20)

# conductors above the tap, each with the cut below it and its text layers
STACK = [
    (LICON, LI, [(67, 5), (67, 16), LI]),
    (MCON, MET1, [(68, 5), (68, 16), MET1]),
    (VIA, MET2, [(69, 5), (69, 16), MET2]),
    (VIA2, MET3, [(70, 5), (70, 16), MET3]),
]

KINDS = ("ptap", "ntap")


class RingError(RuntimeError):
    pass


@dataclass
class Result:
    status: str
    cell: str
    group: str
    kind: str
    net: str
    detail: str = ""

    def line(self):
        text = f"ring {self.status}: {self.cell} {self.group} {self.kind} {self.net}"
        return f"{text} ({self.detail})" if self.detail else text


def _box(values, name, group):
    try:
        x1, y1, x2, y2 = (float(value) for value in values)
    except (TypeError, ValueError) as error:
        raise RingError(f"group {group} has no valid {name} box") from error
    if not (x1 < x2 and y1 < y2):
        raise RingError(f"group {group} has an empty {name} box {values}")
    return db.DBox(x1, y1, x2, y2)


def read_record(path):
    path = Path(path)
    if not path.is_file():
        raise RingError(f"no guard record {path}")
    try:
        record = json.loads(path.read_text())
    except (OSError, UnicodeDecodeError, json.JSONDecodeError) as error:
        raise RingError(f"guard record {path} is not JSON: {error}") from error
    if not isinstance(record, dict) or not isinstance(record.get("cell"), str):
        raise RingError(f"guard record {path} names no cell")
    rings = record.get("rings")
    if not isinstance(rings, list) or not rings:
        raise RingError(f"guard record {path} names no group")

    groups = []
    for entry in rings:
        if not isinstance(entry, dict) or not isinstance(entry.get("group"), str):
            raise RingError(f"guard record {path} has a group without a name")
        name = entry["group"]
        if entry.get("ring") not in KINDS:
            raise RingError(f"group {name} has ring kind {entry.get('ring')!r}, not one of {', '.join(KINDS)}")
        if not isinstance(entry.get("net"), str) or not entry["net"]:
            raise RingError(f"group {name} names no supply net")
        devices = entry.get("devices")
        if not isinstance(devices, list) or not devices:
            raise RingError(f"group {name} lists no devices")
        units = _box(entry.get("units_um"), "units_um", name)
        inner = _box(entry.get("inner_um"), "inner_um", name)
        outer = _box(entry.get("outer_um"), "outer_um", name)
        if not inner.inside(outer) or outer == inner:
            raise RingError(f"group {name}: outer_um must contain inner_um")
        groups.append({"group": name, "ring": entry["ring"], "net": entry["net"], "devices": devices,
                       "units": units, "inner": inner, "outer": outer})
    return record["cell"], groups


def read_layout(path, cell_name):
    path = Path(path)
    if not path.is_file():
        raise RingError(f"no GDS {path}")
    layout = db.Layout()
    try:
        layout.read(str(path))
    except RuntimeError as error:
        raise RingError(f"cannot read GDS {path}: {str(error).splitlines()[0]}") from error
    cell = layout.cell(cell_name)
    if cell is None:
        raise RingError(f"GDS {path} has no cell {cell_name}")
    return layout, cell


class Shapes:
    """Flattened, merged layers of one cell and the texts of the cell itself."""

    def __init__(self, layout, cell):
        self.layout = layout
        self.cell = cell
        self.found = {}

    def region(self, layer):
        if layer not in self.found:
            index = self.layout.find_layer(*layer)
            region = db.Region() if index is None else db.Region(self.cell.begin_shapes_rec(index))
            self.found[layer] = region.merged()
        return self.found[layer]

    def texts(self, layer):
        index = self.layout.find_layer(*layer)
        if index is None:
            return []
        return [(shape.text_string, db.Point(shape.text.x, shape.text.y))
                for shape in self.cell.shapes(index).each() if shape.is_text()]

    def tap(self, kind):
        if kind == "ptap":
            return (self.region(TAP) & self.region(PSDM)) - self.region(NWELL)
        return self.region(TAP) & self.region(NSDM) & self.region(NWELL)

    def channel_diffusion(self, kind):
        """Transistor diffusion that a ring of this kind guards, n+ outside the well or p+ inside it."""
        if kind == "ptap":
            return (self.region(DIFF) & self.region(NSDM)) - self.region(NWELL)
        return self.region(DIFF) & self.region(PSDM) & self.region(NWELL)


def labels_on(shapes, start):
    """Text of every label on the net of the start region of tap, walking through the contacts and vias both ways."""
    levels = [start] + [db.Region() for _ in STACK]
    changed = True
    while changed:
        changed = False
        for index, (cut, conductor, _) in enumerate(STACK):
            upward = shapes.region(conductor).overlapping(shapes.region(cut) & levels[index])
            changed |= _extend(levels, index + 1, upward)
            if index:
                downward = shapes.region(STACK[index - 1][1]).overlapping(shapes.region(cut) & levels[index + 1])
                changed |= _extend(levels, index, downward)

    names = set()
    for (_, _, text_layers), region in zip(STACK, levels[1:]):
        for layer in text_layers:
            for text, point in shapes.texts(layer):
                if any(polygon.inside(point) for polygon in region.each()):
                    names.add(text)
    return names


def _extend(levels, index, found):
    grown = (levels[index] + found).merged()
    if grown.area() == levels[index].area():
        return False
    levels[index] = grown
    return True


def check_group(shapes, cell, group):
    result = Result("ok", cell, group["group"], group["ring"], group["net"])
    dbu = shapes.layout.dbu
    units = db.Region(group["units"].to_itype(dbu))
    band = db.Region(group["outer"].to_itype(dbu)) - db.Region(group["inner"].to_itype(dbu))

    # ring drawn
    tap = shapes.tap(group["ring"])
    ring = tap.interacting(band)
    if ring.is_empty():
        where = "p+ tap outside the n-well" if group["ring"] == "ptap" else "n+ tap inside the n-well"
        result.status, result.detail = "missing", f"no {where} between inner_um and outer_um"
        return result

    # devices present
    diffusion = shapes.channel_diffusion(group["ring"])
    gates = (shapes.region(POLY) & diffusion).inside(units)
    if gates.count() < len(group["devices"]):
        channel = "nfet" if group["ring"] == "ptap" else "pfet"
        result.status = "empty"
        result.detail = f"units_um holds {gates.count()} of the {len(group['devices'])} {channel} gates needed"
        return result

    # closed around the devices
    guarded = diffusion.overlapping(units)
    holes = ring.holes()
    outside = guarded - holes
    if not outside.is_empty():
        box = outside.bbox().to_dtype(dbu)
        if (guarded - db.Region(ring.bbox())).is_empty():
            result.status = "open"
            result.detail = f"diffusion at {box.left:.3f},{box.bottom:.3f} um is not inside a closed loop of tap"
        else:
            result.status = "outside"
            result.detail = f"diffusion at {box.left:.3f},{box.bottom:.3f} um lies outside the ring"
        return result

    # tied to the supply
    enclosing = ring.interacting(holes.interacting(guarded))
    names = labels_on(shapes, enclosing)
    if group["net"] not in names:
        result.status = "not tied"
        result.detail = f"no path to a {group['net']} label in {cell}"
    elif names != {group["net"]}:
        result.status = "not tied"
        result.detail = f"the ring also reaches {', '.join(sorted(names - {group['net']}))}"
    return result


def check(gds):
    """Results of every guarded group of one GDS, against the guard record beside it."""
    if db is None:
        raise RingError("the klayout Python module is not installed")
    gds = Path(gds)
    record = gds.with_name(gds.name.removesuffix(".gds") + ".guard.json")
    cell_name, groups = read_record(record)
    layout, cell = read_layout(gds, cell_name)
    shapes = Shapes(layout, cell)
    return [check_group(shapes, cell_name, group) for group in groups]


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m cliffgm.checks.rings",
                                     description="guard rings of the GDS against the guard record beside it")
    parser.add_argument("gds", nargs="+")
    args = parser.parse_args(argv)

    passed = failed = errors = 0
    for gds in args.gds:
        try:
            results = check(gds)
        except RingError as error:
            print(f"ring check error: {gds}: {error}")
            errors += 1
            continue
        for result in results:
            print(result.line())
            if result.status == "ok":
                passed += 1
            else:
                failed += 1

    verdict = "pass" if passed and not failed and not errors else "FAIL"
    print(f"rings {verdict}: {passed} ok, {failed} failed, {errors} layouts unchecked")
    return 0 if verdict == "pass" else 1


if __name__ == "__main__":
    sys.exit(main())
