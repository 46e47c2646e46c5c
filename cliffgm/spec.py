import math
import re
from dataclasses import dataclass
from decimal import Decimal
from pathlib import Path

import yaml

from cliffgm import label

TYPES = ("elliptic", "chebyshev", "butterworth")
COMMON = ("name", "type", "order", "band_edge", "supply", "temperature", "current_budget", "load")

# a key is given exactly when scipy.signal designs with it (ellip, cheby1, butter)
SHAPE = {"elliptic": ("ripple", "attenuation"), "chebyshev": ("ripple",), "butterworth": ()}
KEYS = COMMON + ("ripple", "attenuation")

PREFIXES = {"f": -15, "p": -12, "n": -9, "u": -6, "\u00b5": -6, "m": -3, "k": 3, "M": 6, "G": 9}
SCALED = ("Hz", "V", "A", "F")
QUANTITY = re.compile(r"([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)\s*([^\d\s.+-]\S*)?")
NAME = re.compile(r"[A-Za-z][A-Za-z0-9_]*")
ABSOLUTE_ZERO = -273.15


class SpecError(ValueError):
    pass


@dataclass(frozen=True)
class Spec:
    name: str
    type: str
    order: int
    ripple: float | None
    attenuation: float | None
    band_edge: float
    supply: tuple[float, float]
    temperature: tuple[float, float]
    current_budget: float
    load: float


class _Loader(yaml.SafeLoader):
    pass


def _unique_mapping(loader, node, deep=False):
    # PyYAML keeps the last of two equal keys without a word, so a repeated key is refused here
    seen = set()
    for key, _ in node.value:
        if isinstance(key, yaml.ScalarNode):
            if key.value in seen:
                raise SpecError(f"{key.value}: given twice (line {key.start_mark.line + 1})")
            seen.add(key.value)
    return loader.construct_mapping(node, deep=deep)


_Loader.add_constructor(yaml.resolver.BaseResolver.DEFAULT_MAPPING_TAG, _unique_mapping)


def quantity(key, text, unit):
    """A number with an SI unit, such as '1 MHz', in the base unit; dB and C take no prefix."""
    bare = isinstance(text, (int, float)) and not isinstance(text, bool)
    match = QUANTITY.fullmatch(text.strip()) if isinstance(text, str) else None
    if bare or (match and not match[2]):
        raise SpecError(f"{key}: {text!r} has no unit, write it as a string such as '1 {unit}'")
    if not match:
        raise SpecError(f"{key}: {text!r} is not a number with a unit in {unit}")
    number, symbol = match.groups()
    exponent = 0
    if symbol != unit:
        prefix = symbol[:-len(unit)]
        if unit not in SCALED or not symbol.endswith(unit) or prefix not in PREFIXES:
            raise SpecError(f"{key}: {text!r} is not in {unit}")
        exponent = PREFIXES[prefix]
    value = float(Decimal(number).scaleb(exponent))
    if not math.isfinite(value):
        raise SpecError(f"{key}: {text!r} is out of range")
    return value


def interval(key, value, unit):
    if not isinstance(value, list) or len(value) != 2:
        raise SpecError(f"{key}: {value!r} is not a list of two values in {unit}, low end first")
    low, high = (quantity(key, each, unit) for each in value)
    if not low < high:
        raise SpecError(f"{key}: the low end {value[0]!r} is not below the high end {value[1]!r}")
    return low, high


def _check(table):
    unknown = [key for key in table if key not in KEYS]
    if unknown:
        raise SpecError(f"{unknown[0]}: unknown key, the keys are {', '.join(KEYS)}")

    kind = table.get("type")
    if kind not in TYPES:
        if "type" not in table:
            raise SpecError("type: missing key")
        raise SpecError(f"type: {kind!r} is not one of {', '.join(TYPES)}")
    for key in ("ripple", "attenuation"):
        if key in table and key not in SHAPE[kind]:
            raise SpecError(f"{key}: a {kind} filter has no {key}, leave the key out")
    for key in COMMON + SHAPE[kind]:
        if key not in table:
            raise SpecError(f"{key}: missing key")

    # plain values
    name = table["name"]
    if not isinstance(name, str) or not NAME.fullmatch(name):
        raise SpecError(f"name: {name!r} is not a name of letters, digits and underscores")
    order = table["order"]
    if isinstance(order, bool) or not isinstance(order, int):
        raise SpecError(f"order: {order!r} is not a whole number")
    if order < 2:
        raise SpecError(f"order: {order} is below 2")

    # passband and stopband
    ripple = attenuation = None
    if "ripple" in SHAPE[kind]:
        ripple = quantity("ripple", table["ripple"], "dB")
        if ripple <= 0:
            raise SpecError(f"ripple: {table['ripple']!r} is not above 0 dB")
    if "attenuation" in SHAPE[kind]:
        attenuation = quantity("attenuation", table["attenuation"], "dB")
        if attenuation <= ripple:
            raise SpecError(f"attenuation: {table['attenuation']!r} is not above the ripple {table['ripple']!r}")
    band_edge = quantity("band_edge", table["band_edge"], "Hz")
    if band_edge <= 0:
        raise SpecError(f"band_edge: {table['band_edge']!r} is not above 0 Hz")

    # operating range and budgets
    supply = interval("supply", table["supply"], "V")
    if supply[0] <= 0:
        raise SpecError(f"supply: the low end {table['supply'][0]!r} is not above 0 V")
    temperature = interval("temperature", table["temperature"], "C")
    if temperature[0] <= ABSOLUTE_ZERO:
        raise SpecError(f"temperature: the low end {table['temperature'][0]!r} is not above absolute zero")
    current_budget = quantity("current_budget", table["current_budget"], "A")
    if current_budget <= 0:
        raise SpecError(f"current_budget: {table['current_budget']!r} is not above 0 A")
    load = quantity("load", table["load"], "F")
    if load < 0:
        raise SpecError(f"load: {table['load']!r} is negative")

    return Spec(name, kind, order, ripple, attenuation, band_edge, supply, temperature, current_budget, load)


def load(path):
    """The specification in a YAML file, in Hz, V, C, A, F and dB; the file is only read."""
    path = Path(path)
    try:
        text = path.read_bytes()
    except OSError as error:
        raise SpecError(f"{path}: cannot be read ({error.strerror})") from error
    try:
        table = yaml.load(text, Loader=_Loader)
    except SpecError as error:
        raise SpecError(f"{path}: {error}") from None
    except yaml.YAMLError as error:
        mark = getattr(error, "problem_mark", None)
        place = f" on line {mark.line + 1}" if mark else ""
        raise SpecError(f"{path}: not YAML, {getattr(error, 'problem', None) or error}{place}") from error
    if not isinstance(table, dict):
        raise SpecError(f"{path}: not a mapping of keys to values")
    try:
        return _check(table)
    except SpecError as error:
        raise SpecError(f"{path}: {error}") from None


def check_corners(specification, corners):
    """Fails on a corner whose supply or temperature lies outside the specification's ranges, naming it."""
    for corner in corners:
        low, high = specification.supply
        if not low - 1e-9 <= corner.vdd <= high + 1e-9:
            raise SpecError(f"supply: corner {corner.name} runs at {corner.vdd:g} V, outside {low:g} to {high:g} V")
        low, high = specification.temperature
        if not low - 1e-9 <= corner.temp <= high + 1e-9:
            raise SpecError(f"temperature: corner {corner.name} runs at {corner.temp:g} C, outside {low:g} to "
                            f"{high:g} C")
    return corners


def record(specification, path):
    """The specification as the build carries it, with the file that it came from."""
    return {"path": label(path), "name": specification.name, "type": specification.type,
            "order": specification.order, "ripple": specification.ripple, "attenuation": specification.attenuation,
            "band_edge": specification.band_edge, "supply": list(specification.supply),
            "temperature": list(specification.temperature), "current_budget": specification.current_budget,
            "load": specification.load}
