import dataclasses
from pathlib import Path

import pytest
import yaml

from cliffgm import ROOT, kit
from cliffgm.spec import KEYS, SpecError, check_corners, load, quantity, record

GOOD = ROOT / "specs" / "lpf3.yaml"
CASES = Path(__file__).parent / "cases" / "spec"
DROP = object()


def write(folder, **changes):
    table = yaml.safe_load(GOOD.read_text())
    for key, value in changes.items():
        if value is DROP:
            del table[key]
        else:
            table[key] = value
    path = folder / "lpf3.yaml"
    path.write_text(yaml.safe_dump(table, sort_keys=False))
    return path


def test_shipped_spec():
    spec = load(GOOD)
    assert spec.name == "lpf3"
    assert spec.type == "elliptic"
    assert spec.order == 3
    assert spec.ripple == 0.28
    assert spec.attenuation == 28.0
    assert spec.band_edge == 1e6
    assert spec.supply == (1.62, 1.98)
    assert spec.temperature == (-40.0, 125.0)
    assert spec.current_budget == 200e-6
    assert spec.load == 0.2e-12
    with pytest.raises(dataclasses.FrozenInstanceError):
        spec.order = 5


def test_load_leaves_file_unchanged():
    before = GOOD.stat().st_mtime_ns, GOOD.read_bytes()
    load(GOOD)
    assert (GOOD.stat().st_mtime_ns, GOOD.read_bytes()) == before


@pytest.mark.parametrize("text, unit, value", [
    ("1 MHz", "Hz", 1e6), ("1000 kHz", "Hz", 1e6), ("1MHz", "Hz", 1e6), ("1e6 Hz", "Hz", 1e6),
    ("0.2 pF", "F", 0.2e-12), ("200 fF", "F", 0.2e-12), ("200 uA", "A", 200e-6), ("200 \u00b5A", "A", 200e-6),
    ("-40 C", "C", -40.0), ("1.62 V", "V", 1.62), ("0.28 dB", "dB", 0.28),
])
def test_quantity(text, unit, value):
    assert quantity("key", text, unit) == value


@pytest.mark.parametrize("changes, key", [
    # unknown and missing keys
    ({"bandedge": "1 MHz"}, "bandedge"),
    ({"Ripple": "0.28 dB"}, "Ripple"),
    *[({key: DROP}, key) for key in KEYS],
    ({"type": "chebyshev", "ripple": DROP, "attenuation": DROP}, "ripple"),

    # wrong types
    ({"name": 42}, "name"),
    ({"name": "lpf 3"}, "name"),
    ({"type": "bessel"}, "type"),
    ({"type": 3}, "type"),
    ({"order": "3"}, "order"),
    ({"order": 3.0}, "order"),
    ({"order": True}, "order"),
    ({"ripple": 0.28}, "ripple"),
    ({"attenuation": None}, "attenuation"),
    ({"band_edge": 1000}, "band_edge"),
    ({"band_edge": "1000"}, "band_edge"),
    ({"supply": "1.8 V"}, "supply"),
    ({"supply": ["1.62 V"]}, "supply"),
    ({"supply": ["1.62 V", "1.8 V", "1.98 V"]}, "supply"),
    ({"temperature": {"low": "-40 C", "high": "125 C"}}, "temperature"),
    ({"current_budget": [200]}, "current_budget"),
    ({"load": "0.2 p"}, "load"),

    # wrong or garbled units
    ({"band_edge": "1 MV"}, "band_edge"),
    ({"band_edge": "1 MHz?"}, "band_edge"),
    ({"band_edge": "nan Hz"}, "band_edge"),
    ({"band_edge": "1e999 Hz"}, "band_edge"),
    ({"ripple": "0.28 Hz"}, "ripple"),
    ({"ripple": "0.28 mdB"}, "ripple"),
    ({"attenuation": "28 dBm"}, "attenuation"),
    ({"supply": ["1.62 mA", "1.98 V"]}, "supply"),
    ({"temperature": ["233 K", "398 K"]}, "temperature"),
    ({"temperature": ["-40 mC", "125 C"]}, "temperature"),
    ({"current_budget": "200 uV"}, "current_budget"),
    ({"load": "0.2 pH"}, "load"),

    # impossible combinations, each just past its limit
    ({"type": "butterworth", "attenuation": DROP}, "ripple"),
    ({"type": "butterworth", "ripple": DROP}, "attenuation"),
    ({"type": "chebyshev"}, "attenuation"),
    ({"order": 1}, "order"),
    ({"order": -3}, "order"),
    ({"ripple": "0 dB"}, "ripple"),
    ({"ripple": "-0.1 dB"}, "ripple"),
    ({"type": "chebyshev", "attenuation": DROP, "ripple": "0 dB"}, "ripple"),
    ({"attenuation": "0.28 dB"}, "attenuation"),
    ({"attenuation": "0.1 dB"}, "attenuation"),
    ({"band_edge": "0 Hz"}, "band_edge"),
    ({"band_edge": "-1 MHz"}, "band_edge"),
    ({"supply": ["1.8 V", "1.8 V"]}, "supply"),
    ({"supply": ["1.98 V", "1.62 V"]}, "supply"),
    ({"supply": ["0 V", "1.98 V"]}, "supply"),
    ({"temperature": ["27 C", "27 C"]}, "temperature"),
    ({"temperature": ["125 C", "-40 C"]}, "temperature"),
    ({"temperature": ["-273.15 C", "125 C"]}, "temperature"),
    ({"current_budget": "0 A"}, "current_budget"),
    ({"current_budget": "-1 uA"}, "current_budget"),
    ({"load": "-1 fF"}, "load"),
])
def test_refused(tmp_path, changes, key):
    path = write(tmp_path, **changes)
    with pytest.raises(SpecError, match=rf"lpf3\.yaml: {key}: "):
        load(path)


@pytest.mark.parametrize("changes, field, value", [
    ({"order": 2}, "order", 2),
    ({"ripple": "0.001 dB"}, "ripple", 0.001),
    ({"attenuation": "0.29 dB"}, "attenuation", 0.29),
    ({"band_edge": "0.001 Hz"}, "band_edge", 0.001),
    ({"supply": ["1.8 V", "1.801 V"]}, "supply", (1.8, 1.801)),
    ({"supply": ["1 mV", "1.98 V"]}, "supply", (0.001, 1.98)),
    ({"temperature": ["27 C", "27.1 C"]}, "temperature", (27.0, 27.1)),
    ({"temperature": ["-273.1 C", "125 C"]}, "temperature", (-273.1, 125.0)),
    ({"current_budget": "1 nA"}, "current_budget", 1e-9),
    ({"load": "0 F"}, "load", 0.0),
])
def test_just_inside_limits(tmp_path, changes, field, value):
    assert getattr(load(write(tmp_path, **changes)), field) == value


def test_other_types():
    butterworth = load(CASES / "butterworth.yaml")
    assert (butterworth.type, butterworth.order, butterworth.ripple, butterworth.attenuation) == ("butterworth", 4, None, None)
    assert (butterworth.band_edge, butterworth.load) == (250e3, 0.0)
    chebyshev = load(CASES / "chebyshev.yaml")
    assert (chebyshev.type, chebyshev.order, chebyshev.ripple, chebyshev.attenuation) == ("chebyshev", 5, 0.5, None)
    assert chebyshev.load == 100e-15


@pytest.mark.parametrize("case, reason", [
    ("not_yaml.yaml", "not YAML"),
    ("list.yaml", "not a mapping"),
    ("empty.yaml", "not a mapping"),
    ("duplicate.yaml", "ripple: given twice"),
    ("absent.yaml", "cannot be read"),
])
def test_bad_file(case, reason):
    with pytest.raises(SpecError, match=rf"{case}: {reason}"):
        load(CASES / case)


def test_binary_file(tmp_path):
    path = tmp_path / "lpf3.yaml"
    path.write_bytes(b"name: lpf3\n\xff\xfe\x00\x81")
    with pytest.raises(SpecError, match=r"lpf3\.yaml: not YAML"):
        load(path)


# the corners of the limits file against the specification's ranges

def nokit(vdd, temp):
    return kit.Corner("nokit_corner", "tt", vdd, temp)


@pytest.mark.parametrize("vdd, temp, key", [
    (1.6199, 27.0, "supply"), (1.9801, 27.0, "supply"), (1.62, 27.0, None), (1.98, 27.0, None),
    (1.8, -40.01, "temperature"), (1.8, 125.01, "temperature"), (1.8, -40.0, None), (1.8, 125.0, None),
])
def test_a_corner_outside_the_ranges_stops_the_build(vdd, temp, key):
    specification = load(ROOT / "specs" / "lpf3.yaml")
    corners = [kit.corner("tt"), nokit(vdd, temp)]
    if key is None:
        assert check_corners(specification, corners) == corners
        return
    with pytest.raises(SpecError, match=rf"^{key}: corner nokit_corner runs at"):
        check_corners(specification, corners)


def test_every_corner_of_the_limits_file_is_inside_the_shipped_ranges():
    assert check_corners(load(ROOT / "specs" / "lpf3.yaml"), kit.corners())


def test_the_record_carries_what_the_build_needs(tmp_path):
    specification = load(ROOT / "specs" / "lpf3.yaml")
    found = record(specification, "specs/lpf3.yaml")
    assert found["path"] == "specs/lpf3.yaml" and found["name"] == "lpf3"
    assert (found["type"], found["order"], found["ripple"], found["attenuation"]) == ("elliptic", 3, 0.28, 28.0)
    assert (found["band_edge"], found["load"], found["current_budget"]) == (1e6, 0.2e-12, 200e-6)
    assert found["supply"] == [1.62, 1.98] and found["temperature"] == [-40.0, 125.0]
