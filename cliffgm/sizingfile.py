import json
import math
from collections.abc import Mapping
from pathlib import Path
from types import MappingProxyType

from cliffgm import ROOT, bias, cmfb, divider, kit, netlist, sizing, vbdiv

PENDING = ROOT / "signoff" / "pending"
TYPES = ("nfet", "pfet")
CORNER_FIGURES = ("i0", "k", "vgs", "gm", "c_unit", "vov")
CHECK_NAMES = ("cell", "corner", "device")
CHECK_FIGURES = ("factor", "i0", "margin", "phase_margin", "ugf", "loop_dc_gain", "x", "vs", "idd", "tail_current")
NODE_FIGURES = ("node_p", "node_n", "net_p", "net_n", "vb_error", "gm", "id", "gm_id", "it", "margin",
                "margin_high", "imbalance", "servo")
NODE_NAMES = ("device", "device_high")
THD_FIGURES = ("thd_db", "gm")
SEARCH_FIGURES = ("k_scale", "tail_w", "tail_l", "vcm", "predicted")
POSITIVE = ("i0", "k", "it", "gm_id", "ratio", "gm", "id", "c_unit", "vov", "factor")
PROTOTYPE_LISTS = ("shunt", "series", "bridge", "zeros")
CONNECTION_NAMES = ("transconductor", "cell", "input", "node")
PAPER_FIGURES = ("ladder", "paper", "deviation", "bound")
WIRE_FIGURES = ("c_p", "c_n", "g_p_edge", "g_n_edge")
CAPACITOR_FIGURES = ("c", "target", "drawn", "parasitic", "rounding")
CAPACITOR_KINDS = ("node", "bridge")
# the tables that need every corner of the limits file
CORNERED = ("corners", "checks", "dividers", "ladder", "bias")
BIAS_OUTPUT_FIGURES = ("wanted", "count_ratio", "factor")
BIAS_ROW_FIGURES = ("factor", "i0", "margin")
BIAS_PIN_FIGURES = ("current", "ratio", "error")
BIAS_WINDOW_FIGURES = ("it", "ratio", "net_p", "net_n", "vb_error")
# what a build from a file needs before it sizes the dividers
TRANSCONDUCTOR = ("gm_target", "corners", "k_slope_tt", "checks")
# -4/gm of the stored gm gives the stored hand value to the last bits of a double
HAND_AGREEMENT = 1e-9


class SizingFileError(ValueError):
    pass


def _table(value, where):
    if not isinstance(value, Mapping):
        raise SizingFileError(f"{where} is not a table")
    return value


def _entry(table, key, where):
    if key not in table:
        raise SizingFileError(f"{where} has no {key}")
    return table[key]


def _number(value, where, positive=False):
    if isinstance(value, bool) or not isinstance(value, (int, float)):
        raise SizingFileError(f"{where} is not a number: {value!r}")
    if not math.isfinite(value):
        raise SizingFileError(f"{where} is {value!r}, not a finite number")
    if positive and value <= 0:
        raise SizingFileError(f"{where} is {value!r}, not a positive number")
    return value


def _count(value, where):
    if isinstance(value, bool) or not isinstance(value, int) or value < 1:
        raise SizingFileError(f"{where} is {value!r}, not a whole number of at least 1")
    return value


def _name(value, where):
    if not isinstance(value, str) or not value:
        raise SizingFileError(f"{where} is not a name: {value!r}")
    return value


def _figures(table, keys, where):
    for key in keys:
        _number(_entry(table, key, where), f"{where} {key}", positive=key in POSITIVE)


def _covers(table, names, where):
    missing = [name for name in names if name not in table]
    if missing:
        raise SizingFileError(f"{where} has no row at corner {', '.join(missing)}")


def _devices(data, where):
    devices = _table(_entry(data, "devices", where), f"{where}: devices")
    for role in netlist.ROLES["gmcell_1out"]:
        if role not in devices:
            raise SizingFileError(f"{where} sizes no {role} device")
    for role, size in devices.items():
        here = f"{where}: device {role}"
        size = _table(size, here)
        kind = _entry(size, "type", here)
        if kind not in TYPES:
            raise SizingFileError(f"{here} has unknown type {kind!r}")
        for key in ("w", "l"):
            _number(_entry(size, key, here), f"{here} {key}", positive=True)
        _count(_entry(size, "units", here), f"{here} units")
        if "stack" in size:
            _count(size["stack"], f"{here} stack")


def _corners(data, names, where):
    here = f"{where}: corners"
    table = _table(data["corners"], here)
    _covers(table, names, here)
    for name, values in table.items():
        _figures(_table(values, f"{here} {name}"), CORNER_FIGURES, f"{here} {name}")


def _checks(data, names, where):
    rows = data["checks"]
    if not isinstance(rows, (list, tuple)):
        raise SizingFileError(f"{where}: checks is not a list of rows")
    seen = set()
    for index, row in enumerate(rows, 1):
        here = f"{where}: checks row {index}"
        row = _table(row, here)
        for key in CHECK_NAMES:
            _name(_entry(row, key, here), f"{here} {key}")
        cell, corner = row["cell"], row["corner"]
        here = f"{here} ({cell} at {corner})"
        if cell not in sizing.CELLS:
            raise SizingFileError(f"{here} names no cell of {', '.join(sizing.CELLS)}")
        _figures(row, CHECK_FIGURES, here)
        if (cell, corner, row["factor"]) in seen:
            raise SizingFileError(f"{here} repeats an earlier row")
        seen.add((cell, corner, row["factor"]))
    missing = [f"{cell} at {corner}, {factor:g} I0" for cell in sizing.CELLS for corner in names
               for factor in sizing.CURRENT_FACTORS if (cell, corner, factor) not in seen]
    if missing:
        raise SizingFileError(f"{where}: checks have no row of {', '.join(missing)}")


def _dividers(data, names, where):
    here = f"{where}: dividers"
    dividers = _table(data["dividers"], here)
    for cell in (*netlist.DIVIDERS, netlist.INPUT_DIVIDER):
        for role in netlist.ROLES[cell]:
            if role not in data["devices"]:
                raise SizingFileError(f"{where} holds dividers but sizes no {role} device")

    nodes = _table(_entry(dividers, "nodes", here), f"{here} nodes")
    unknown = [node for node in nodes if node not in divider.NODES]
    missing = [node for node in divider.NODES if node not in nodes]
    if unknown or missing:
        raise SizingFileError(f"{here} nodes are {', '.join(nodes) or 'none'}, not {', '.join(divider.NODES)}")
    for node, entry in nodes.items():
        place = f"{here} node {node}"
        entry = _table(entry, place)
        _number(_entry(entry, "ratio", place), f"{place} ratio", positive=True)
        rows = _table(_entry(entry, "corners", place), f"{place} corners")
        _covers(rows, names, place)
        for corner, row in rows.items():
            row = _table(row, f"{place} at {corner}")
            _figures(row, NODE_FIGURES, f"{place} at {corner}")
            for key in NODE_NAMES:
                _name(_entry(row, key, f"{place} at {corner}"), f"{place} at {corner} {key}")

    place = f"{here} input"
    entry = _table(_entry(dividers, "input", here), place)
    _number(_entry(entry, "ratio", place), f"{place} ratio", positive=True)
    _number(_entry(entry, "gm_id_tt", place), f"{place} gm_id_tt", positive=True)
    for key, figure in (("worst", "vb_error"), ("slowest", "vb_follow"), ("tight", "margin"), ("weakest", "gm_id")):
        pick = _table(_entry(entry, key, place), f"{place} {key}")
        corner = _name(_entry(pick, "corner", f"{place} {key}"), f"{place} {key} corner")
        if corner not in names:
            raise SizingFileError(f"{place} {key} names corner {corner}, which the limits file does not hold")
        _figures(pick, ("swing", figure), f"{place} {key}")

    place = f"{here} impedance"
    entry = _table(_entry(dividers, "impedance", here), place)
    _figures(entry, ("z", "gm", "hand", "ratio"), place)
    hand = -4 / entry["gm"]
    if abs(entry["hand"] / hand - 1) > HAND_AGREEMENT:
        raise SizingFileError(f"{place} hand is {entry['hand']:.6g} ohm, but -4/gm is {hand:.6g} ohm")


def _corner_set(table, names, where):
    """Fails unless a table has a row at exactly the corners of names."""
    _covers(table, names, where)
    extra = [name for name in table if name not in names]
    if extra:
        raise SizingFileError(f"{where} has a row at corner {', '.join(extra)}, which the limits file does not hold")


def _rows(value, where):
    if not isinstance(value, (list, tuple)) or not value:
        raise SizingFileError(f"{where} is not a list of rows")
    return [_table(row, f"{where} row {index}") for index, row in enumerate(value, 1)]


def _ladder(data, names, where):
    here = f"{where}: ladder"
    ladder = _table(data["ladder"], here)
    place = f"{here} prototype"
    prototype = _table(_entry(ladder, "prototype", here), place)
    _name(_entry(prototype, "kind", place), f"{place} kind")
    _count(_entry(prototype, "order", place), f"{place} order")
    for key in PROTOTYPE_LISTS:
        values = _entry(prototype, key, place)
        if not isinstance(values, (list, tuple)):
            raise SizingFileError(f"{place} {key} is not a list")
        for index, value in enumerate(values, 1):
            _number(value, f"{place} {key} {index}", positive=key != "bridge")
    for key in ("gm", "band_edge"):
        _number(_entry(ladder, key, here), f"{here} {key}", positive=True)
    for key in ("wiring", "sense"):
        if _number(_entry(ladder, key, here), f"{here} {key}") < 0:
            raise SizingFileError(f"{here} {key} is negative")
    nodes = _entry(ladder, "nodes", here)
    if not isinstance(nodes, (list, tuple)) or not nodes:
        raise SizingFileError(f"{here} nodes is not a list of names")
    for node in nodes:
        _name(node, f"{here} node")

    for index, row in enumerate(_rows(_entry(ladder, "connections", here), f"{here} connections"), 1):
        place = f"{here} connections row {index}"
        for key in CONNECTION_NAMES:
            _name(_entry(row, key, place), f"{place} {key}")
        _count(_entry(row, "pair", place), f"{place} pair")
        if _entry(row, "sign", place) not in (1, -1) or isinstance(row["sign"], bool):
            raise SizingFileError(f"{place} sign is {row['sign']!r}, not 1 or -1")
    for index, row in enumerate(_rows(_entry(ladder, "paper", here), f"{here} paper"), 1):
        place = f"{here} paper row {index}"
        _name(_entry(row, "ratio", place), f"{place} ratio")
        _figures(row, PAPER_FIGURES, place)

    place = f"{here} parasitics"
    parasitics = _table(_entry(ladder, "parasitics", here), place)
    for node, rows in parasitics.items():
        rows = _table(rows, f"{place} node {node}")
        _corner_set(rows, names, f"{place} node {node}")
        for corner, row in rows.items():
            _figures(_table(row, f"{place} node {node} at {corner}"), WIRE_FIGURES, f"{place} node {node} at {corner}")

    place = f"{here} unit"
    unit = _table(_entry(ladder, "unit", here), place)
    for key in ("w", "l"):
        _number(_entry(unit, key, place), f"{place} {key}", positive=True)
    values = _table(_entry(unit, "corners", place), f"{place} corners")
    _corner_set(values, names, f"{place} corners")
    for corner, value in values.items():
        _number(value, f"{place} at {corner}", positive=True)

    for index, row in enumerate(_rows(_entry(ladder, "capacitors", here), f"{here} capacitors"), 1):
        place = f"{here} capacitors row {index}"
        name = _name(_entry(row, "name", place), f"{place} name")
        place = f"{place} ({name})"
        if _entry(row, "kind", place) not in CAPACITOR_KINDS:
            raise SizingFileError(f"{place} kind is {row['kind']!r}, not one of {', '.join(CAPACITOR_KINDS)}")
        ends = _entry(row, "nodes", place)
        if not isinstance(ends, (list, tuple)) or any(end not in nodes for end in ends) or not ends:
            raise SizingFileError(f"{place} nodes {ends!r} are not nodes of the ladder")
        if row["kind"] == "node" and ends[0] not in parasitics:
            raise SizingFileError(f"{place} sits on node {ends[0]}, which has no parasitics")
        _figures(row, CAPACITOR_FIGURES, place)
        for key in ("c", "target", "drawn"):
            _number(row[key], f"{place} {key}", positive=True)
        _count(_entry(row, "units", place), f"{place} units")
        errors = _table(_entry(row, "error", place), f"{place} error")
        _corner_set(errors, names, f"{place} error")
        for corner, value in errors.items():
            _number(value, f"{place} error at {corner}")
def _bias(data, names, where):
    here = f"{where}: bias"
    table = _table(data["bias"], here)
    for role in netlist.ROLES["bias"]:
        if role not in data["devices"]:
            raise SizingFileError(f"{where} holds a bias table but sizes no {role} device")
    devices = _table(_entry(table, "devices", here), f"{here} devices")
    for name in bias.DEVICE_NAMES:
        entry = _table(_entry(devices, name, f"{here} devices"), f"{here} device {name}")
        for key in ("parallel", "stack"):
            _count(_entry(entry, key, f"{here} device {name}"), f"{here} device {name} {key}")

    outputs = _table(_entry(table, "outputs", here), f"{here} outputs")
    for pin in bias.PINS:
        place = f"{here} output {pin}"
        entry = _table(_entry(outputs, pin, f"{here} outputs"), place)
        _figures(entry, BIAS_OUTPUT_FIGURES, place)
        for key in BIAS_OUTPUT_FIGURES:
            _number(entry[key], f"{place} {key}", positive=True)
        _name(_entry(entry, "rounding", place), f"{place} rounding")

    rows = _entry(table, "rows", here)
    if not isinstance(rows, (list, tuple)):
        raise SizingFileError(f"{here} rows is not a list of rows")
    seen = set()
    for index, row in enumerate(rows, 1):
        place = f"{here} row {index}"
        row = _table(row, place)
        corner = _name(_entry(row, "corner", place), f"{place} corner")
        _name(_entry(row, "device", place), f"{place} device")
        _figures(row, BIAS_ROW_FIGURES, place)
        place = f"{place} ({corner}, {row['factor']:g} I0)"
        margins = _table(_entry(row, "margins", place), f"{place} margins")
        for name in bias.DEVICE_NAMES:
            _number(_entry(margins, name, f"{place} margins"), f"{place} margin of {name}")
        delivered = _table(_entry(row, "outputs", place), f"{place} outputs")
        for pin in bias.PINS:
            entry = _table(_entry(delivered, pin, f"{place} outputs"), f"{place} {pin}")
            _figures(entry, BIAS_PIN_FIGURES, f"{place} {pin}")
            for key in ("current", "ratio"):
                _number(entry[key], f"{place} {pin} {key}", positive=True)
            ratio = entry["current"] / row["i0"]
            error = 100 * (entry["ratio"] / outputs[pin]["wanted"] - 1)
            if abs(entry["ratio"] / ratio - 1) > bias.ERROR_AGREEMENT or abs(entry["error"] - error) > bias.ERROR_AGREEMENT:
                raise SizingFileError(f"{place} {pin} ratio {entry['ratio']:.6g} and error {entry['error']:.6g} % "
                                      f"disagree with its current, I0 and wanted ratio")
        if (corner, row["factor"]) in seen:
            raise SizingFileError(f"{place} repeats an earlier row")
        seen.add((corner, row["factor"]))
    found = {corner for corner, _ in seen}
    missing = [f"{corner} at {factor:g} I0" for corner in names for factor in bias.CURRENT_FACTORS
               if (corner, factor) not in seen]
    extra = sorted(found - set(names)) if names else []
    if missing or extra:
        raise SizingFileError(f"{here} rows miss {', '.join(missing) or 'nothing'} and hold corners "
                              f"{', '.join(extra) or 'none'} beyond the limits file")

    window = _table(_entry(table, "window", here), f"{here} window")
    if sorted(window) != sorted(divider.FILTER_NODES):
        raise SizingFileError(f"{here} window holds nodes {', '.join(window) or 'none'}, not "
                              f"{', '.join(divider.FILTER_NODES)}")
    for node, entries in window.items():
        place = f"{here} window of node {node}"
        entries = _table(entries, place)
        _covers(entries, names, place)
        for corner, entry in entries.items():
            _figures(_table(entry, f"{place} at {corner}"), BIAS_WINDOW_FIGURES, f"{place} at {corner}")


def _search(data, where):
    rows = data["search"]
    if not isinstance(rows, (list, tuple)):
        raise SizingFileError(f"{where}: search is not a list of rows")
    for index, row in enumerate(rows, 1):
        here = f"{where}: search row {index}"
        row = _table(row, here)
        _figures(row, SEARCH_FIGURES, here)
        if "margin" in row:
            _number(row["margin"], f"{here} margin")
            for key in ("device", "corner"):
                _name(_entry(row, key, here), f"{here} {key}")
        else:
            _name(_entry(row, "skipped", here), f"{here} skipped")


def _thd(data, where):
    rows = data["thd"]
    if not isinstance(rows, (list, tuple)) or not rows:
        raise SizingFileError(f"{where}: thd is not a list of rows")
    for index, row in enumerate(rows, 1):
        here = f"{where}: thd row {index}"
        row = _table(row, here)
        _name(_entry(row, "corner", here), f"{here} corner")
        _figures(row, THD_FIGURES, here)
    found = {row["corner"] for row in rows}
    missing = [name for name in sizing.THD_SEARCH if name not in found]
    if missing:
        raise SizingFileError(f"{where}: thd has no row at corner {', '.join(missing)}")


def _amplifiers(data, names, where):
    here = f"{where}: cmfb"
    table = _table(data["cmfb"], here)
    for role in netlist.ROLES["cmfb"]:
        if role not in data["devices"]:
            raise SizingFileError(f"{where} holds cmfb but sizes no {role} device")
    _number(_entry(table, "ratio", here), f"{here} ratio", positive=True)
    _number(_entry(table, "trim_gate", here), f"{here} trim_gate", positive=True)
    _number(_entry(table, "search_width", here), f"{here} search_width", positive=True)
    if "rows" not in table:
        return
    for key in ("load_sigma", "load_current", "delivered"):
        _number(_entry(table, key, here), f"{here} {key}", positive=True)
    rows = table["rows"]
    if not isinstance(rows, (list, tuple)):
        raise SizingFileError(f"{here} rows is not a list of rows")
    _node_rows(rows, here, cmfb.ROW_NAMES, cmfb.ROW_FIGURES, divider.FILTER_NODES, names, cmfb.CURRENT_FACTORS)


def _node_rows(rows, here, keys, figures, nodes, names, factors):
    """Rows of one node, corner and current factor each: named, with finite figures, none repeated, none missing."""
    seen = set()
    for index, row in enumerate(rows, 1):
        place = f"{here} row {index}"
        row = _table(row, place)
        for key in keys:
            _name(_entry(row, key, place), f"{place} {key}")
        _figures(row, figures, place)
        entry = (row["node"], row["corner"], row["factor"])
        if entry in seen:
            raise SizingFileError(f"{place} repeats an earlier row")
        seen.add(entry)
    missing = [f"node {node} at {corner}, {factor:g} I0" for node in nodes for corner in names for factor in factors
               if (node, corner, factor) not in seen]
    if missing:
        raise SizingFileError(f"{here} has no row of {', '.join(missing)}")


def _averagers(data, names, where):
    here = f"{where}: vbdiv"
    table = _table(data["vbdiv"], here)
    for role in netlist.ROLES[netlist.AVERAGER]:
        if role not in data["devices"]:
            raise SizingFileError(f"{where} holds vbdiv but sizes no {role} device")
    _count(_entry(table, "units", here), f"{here} units")
    for index, entry in enumerate(_rows(_entry(table, "search", here), f"{here} search"), 1):
        entry = _table(entry, f"{here} search {index}")
        _count(_entry(entry, "units", f"{here} search {index}"), f"{here} search {index} units")
        _figures(entry, ("pole", "margin", "vb_error"), f"{here} search {index}")
    _node_rows(_rows(_entry(table, "rows", here), f"{here} rows"), here, vbdiv.ROW_NAMES, vbdiv.ROW_FIGURES,
               netlist.FAST, names, vbdiv.CURRENT_FACTORS)


def validate(data, names, where):
    """Fails unless every key is present, every number finite and every corner of names covered.

    vcm and devices are needed; the corners, checks and dividers are checked in full wherever the file holds them.
    """
    data = _table(data, where)
    _number(_entry(data, "vcm", where), f"{where}: vcm", positive=True)
    _devices(data, where)
    for key in ("gm_target", "k_slope_tt"):
        if key in data:
            _number(data[key], f"{where}: {key}", positive=True)
    if "corners" in data:
        _corners(data, names, where)
    if "checks" in data:
        _checks(data, names, where)
    if "dividers" in data:
        _dividers(data, names, where)
    if "ladder" in data:
        _ladder(data, names, where)
    if "bias" in data:
        if "dividers" not in data:
            raise SizingFileError(f"{where} holds a bias table but no dividers")
        _bias(data, names, where)
    if "thd" in data:
        _thd(data, where)
    if "search" in data:
        _search(data, where)
    if "cmfb" in data:
        _amplifiers(data, names, where)
    if "vbdiv" in data:
        _averagers(data, names, where)


def _freeze(value):
    if isinstance(value, Mapping):
        return MappingProxyType({key: _freeze(item) for key, item in value.items()})
    if isinstance(value, (list, tuple)):
        return tuple(_freeze(item) for item in value)
    return value


def _thaw(value):
    if isinstance(value, Mapping):
        return {key: _thaw(item) for key, item in value.items()}
    if isinstance(value, tuple):
        return [_thaw(item) for item in value]
    return value


class Sizing(Mapping):
    """A checked sizing, read only; to_dict gives a copy to change."""

    def __init__(self, data, source="the sizing", corners=None):
        # a sizing of devices alone is drawn without the limits file, as a fault's copy of the package does
        if corners is None and isinstance(data, Mapping) and not any(key in data for key in CORNERED):
            corners = []
        self.names = [corner.name for corner in (kit.corners() if corners is None else corners)]
        self.source = str(source)
        validate(data, self.names, self.source)
        self._data = _freeze(data)

    def __getitem__(self, key):
        return self._data[key]

    def __iter__(self):
        return iter(self._data)

    def __len__(self):
        return len(self._data)

    def __deepcopy__(self, memo):
        return self

    def to_dict(self):
        return _thaw(self._data)

    def need(self, *keys):
        missing = [key for key in keys if key not in self._data]
        if missing:
            raise SizingFileError(f"{self.source} holds no {', '.join(missing)}")
        return self


def load(path, corners=None):
    path = Path(path)
    try:
        text = path.read_text()
    except OSError as error:
        raise SizingFileError(f"no readable sizing {path}: {error.strerror or error}") from error
    except UnicodeDecodeError as error:
        raise SizingFileError(f"{path} is not a text file") from error
    try:
        data = json.loads(text)
    except json.JSONDecodeError as error:
        raise SizingFileError(f"{path} is not JSON: {error}") from error
    return Sizing(data, path, corners)


def checked(value, corners=None):
    """A Sizing of a path, of a table or of a Sizing."""
    if isinstance(value, Sizing):
        return value
    if isinstance(value, (str, Path)):
        return load(value, corners)
    return Sizing(value, corners=corners)


def check(sized, pending=PENDING):
    """Every design check of a built sizing, as a fresh build runs them; returns the misses that pending lists."""
    sized = checked(sized).need(*TRANSCONDUCTOR, "dividers", "thd")
    sizing.check(sized)
    divider.check_impedance(sized["dividers"]["impedance"])
    divider.check_input(sized["dividers"]["input"])
    found = divider.judge(divider.check(sized), divider.pending_keys(pending))
    if "cmfb" in sized and "rows" in sized["cmfb"]:
        found += cmfb.judge(cmfb.check(sized), cmfb.pending_keys(pending))
    if "bias" in sized:
        found += bias.judge(bias.check(sized), bias.pending_keys(pending))
    if "vbdiv" in sized:
        found += vbdiv.judge(vbdiv.check(sized), vbdiv.pending_keys(pending))
    return found


def write(sized, folder):
    """sizing.json and sizing.md of a sizing; i0.csv comes from the predictor alone."""
    sized = checked(sized).need(*TRANSCONDUCTOR)
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    path = folder / "sizing.json"
    path.write_text(json.dumps(sized.to_dict(), indent=1, sort_keys=True) + "\n")
    text = sizing.report(sized)
    if "dividers" in sized:
        text += "\n" + divider.report(sized)
    if "cmfb" in sized and "rows" in sized["cmfb"]:
        text += "\n" + cmfb.report(sized)
    if "bias" in sized:
        text += "\n" + bias.report(sized)
    if "vbdiv" in sized:
        text += "\n" + vbdiv.report(sized)
    (folder / "sizing.md").write_text(text)
    return path
