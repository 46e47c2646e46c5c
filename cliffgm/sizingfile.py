import json
import math
from collections.abc import Mapping
from pathlib import Path
from types import MappingProxyType

from cliffgm import kit

TYPES = ("nfet", "pfet")
# the devices of the transconductor cells, which every sizing holds
TRANSCONDUCTOR_ROLES = ("in", "tail", "src", "fixed", "trim")
CORNER_FIGURES = ("i0", "k", "vgs", "gm", "c_unit", "vov")
# figures that are positive wherever a table holds them
POSITIVE = ("i0", "k", "it", "gm_id", "ratio", "gm", "id", "c_unit", "vov", "factor")
# the tables that need every corner of the limits file
CORNERED = ("corners", "checks", "dividers", "ladder", "bias")
# what a build from a file needs before it sizes the dividers
TRANSCONDUCTOR = ("gm_target", "corners", "k_slope_tt", "checks")


class SizingFileError(ValueError):
    pass


# generic checks, also used by the sizers on their own tables

def mapping(value, where):
    if not isinstance(value, Mapping):
        raise SizingFileError(f"{where} is not a table")
    return value


def item(table, key, where):
    if key not in table:
        raise SizingFileError(f"{where} has no {key}")
    return table[key]


def finite(value, where, positive=False):
    if isinstance(value, bool) or not isinstance(value, (int, float)):
        raise SizingFileError(f"{where} is not a number: {value!r}")
    if not math.isfinite(value):
        raise SizingFileError(f"{where} is {value!r}, not a finite number")
    if positive and value <= 0:
        raise SizingFileError(f"{where} is {value!r}, not a positive number")
    return value


def whole(value, where):
    if isinstance(value, bool) or not isinstance(value, int) or value < 1:
        raise SizingFileError(f"{where} is {value!r}, not a whole number of at least 1")
    return value


def named(value, where):
    if not isinstance(value, str) or not value:
        raise SizingFileError(f"{where} is not a name: {value!r}")
    return value


def numbers(table, keys, where):
    for key in keys:
        finite(item(table, key, where), f"{where} {key}", positive=key in POSITIVE)


def covers(table, names, where):
    missing = [name for name in names if name not in table]
    if missing:
        raise SizingFileError(f"{where} has no row at corner {', '.join(missing)}")


def corner_set(table, names, where):
    """Fails unless a table has a row at exactly the corners of names."""
    covers(table, names, where)
    extra = [name for name in table if name not in names]
    if extra:
        raise SizingFileError(f"{where} has a row at corner {', '.join(extra)}, which the limits file does not hold")


def row_list(value, where):
    if not isinstance(value, (list, tuple)) or not value:
        raise SizingFileError(f"{where} is not a list of rows")
    return [mapping(row, f"{where} row {index}") for index, row in enumerate(value, 1)]


def node_rows(rows, here, keys, figures, nodes, names, factors):
    """Rows of one node, corner and current factor each: named, with finite figures, none repeated, none missing."""
    seen = set()
    for index, row in enumerate(rows, 1):
        place = f"{here} row {index}"
        row = mapping(row, place)
        for key in keys:
            named(item(row, key, place), f"{place} {key}")
        numbers(row, figures, place)
        entry = (row["node"], row["corner"], row["factor"])
        if entry in seen:
            raise SizingFileError(f"{place} repeats an earlier row")
        seen.add(entry)
    missing = [f"node {node} at {corner}, {factor:g} I0" for node in nodes for corner in names for factor in factors
               if (node, corner, factor) not in seen]
    if missing:
        raise SizingFileError(f"{here} has no row of {', '.join(missing)}")


# the sizing itself

def _devices(data, where):
    devices = mapping(item(data, "devices", where), f"{where}: devices")
    for role in TRANSCONDUCTOR_ROLES:
        if role not in devices:
            raise SizingFileError(f"{where} sizes no {role} device")
    for role, size in devices.items():
        here = f"{where}: device {role}"
        size = mapping(size, here)
        kind = item(size, "type", here)
        if kind not in TYPES:
            raise SizingFileError(f"{here} has unknown type {kind!r}")
        for key in ("w", "l"):
            finite(item(size, key, here), f"{here} {key}", positive=True)
        whole(item(size, "units", here), f"{here} units")
        if "stack" in size:
            whole(size["stack"], f"{here} stack")


def _corners(data, names, where):
    here = f"{where}: corners"
    table = mapping(data["corners"], here)
    covers(table, names, here)
    for name, values in table.items():
        numbers(mapping(values, f"{here} {name}"), CORNER_FIGURES, f"{here} {name}")


def validate(data, names, where):
    """Fails unless vcm and the devices are present, every number of them finite and every corner of names has its
    row in the corner table where the file holds one; the sizers check their own tables."""
    data = mapping(data, where)
    finite(item(data, "vcm", where), f"{where}: vcm", positive=True)
    _devices(data, where)
    for key in ("gm_target", "k_slope_tt"):
        if key in data:
            finite(data[key], f"{where}: {key}", positive=True)
    if "corners" in data:
        _corners(data, names, where)


def _freeze(value):
    if isinstance(value, Mapping):
        return MappingProxyType({key: _freeze(member) for key, member in value.items()})
    if isinstance(value, (list, tuple)):
        return tuple(_freeze(member) for member in value)
    return value


def _thaw(value):
    if isinstance(value, Mapping):
        return {key: _thaw(member) for key, member in value.items()}
    if isinstance(value, tuple):
        return [_thaw(member) for member in value]
    return value


class Sizing(Mapping):
    """A sizing whose structure is checked, read only; to_dict gives a copy to change."""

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


def read(path):
    """The table of a sizing file, unchecked."""
    path = Path(path)
    try:
        text = path.read_text()
    except OSError as error:
        raise SizingFileError(f"no readable sizing {path}: {error.strerror or error}") from error
    except UnicodeDecodeError as error:
        raise SizingFileError(f"{path} is not a text file") from error
    try:
        return json.loads(text)
    except json.JSONDecodeError as error:
        raise SizingFileError(f"{path} is not JSON: {error}") from error


def load(path, corners=None):
    return Sizing(read(path), Path(path), corners)


def checked(value, corners=None):
    """A Sizing of a path, of a table or of a Sizing."""
    if isinstance(value, Sizing):
        return value
    if isinstance(value, (str, Path)):
        return load(value, corners)
    return Sizing(value, corners=corners)


def write(sized, folder):
    """sizing.json of a sizing."""
    sized = checked(sized)
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    path = folder / "sizing.json"
    path.write_text(json.dumps(sized.to_dict(), indent=1, sort_keys=True) + "\n")
    return path
