import re
from pathlib import Path

import pytest

from cliffgm import ROOT, kit
from cliffgm.kit import Corner, KitError, corner, corners, header, models

LIMITS = ROOT / "signoff" / "lpf3.limits.toml"
ORDER = ["tt", "ss_cold", "ss_hot", "ff_cold", "ff_hot_lowv", "sf_cold", "fs_hot"]
GOOD_CORNER = '[[corner]]\nname = "tt"\nprocess = "tt"\nvdd = 1.80\ntemp = 27\n'


def test_corners_in_order():
    found = corners(LIMITS)
    assert [each.name for each in found] == ORDER
    assert [(each.process, each.vdd, each.temp, each.res, each.cap) for each in found] == [
        ("tt", 1.80, 27, "typ", "typ"),
        ("ss", 1.62, -40, "high", "high"),
        ("ss", 1.62, 125, "high", "high"),
        ("ff", 1.98, -40, "low", "low"),
        ("ff", 1.62, 125, "low", "low"),
        ("sf", 1.62, -40, "high", "high"),
        ("fs", 1.98, 125, "low", "low"),
    ]
    assert corners() == found


@pytest.mark.parametrize("text, message", [
    (None, "no limits file"),
    ('[[corner]\nname = "tt"\n', "not TOML"),
    ("\x00\x01 = =\n", "not TOML"),
    ('kind = "analog"\n', "no corners"),
    (GOOD_CORNER.replace('process = "tt"', 'process = "nokit"'), "unknown process"),
    (GOOD_CORNER + 'cap = "huge"\n', "unknown process or passive"),
    (GOOD_CORNER + 'res = "nokit"\n', "unknown process or passive"),
    (GOOD_CORNER.replace("vdd = 1.80\n", ""), "no vdd"),
    (GOOD_CORNER.replace('process = "tt"\n', ""), "no process"),
])
def test_bad_limits(tmp_path, text, message):
    path = tmp_path / "lpf3.limits.toml"
    if text is not None:
        path.write_text(text)
    with pytest.raises(KitError, match=message):
        corners(path)


def test_unknown_corner():
    assert corner("ss_hot", LIMITS).temp == 125
    with pytest.raises(KitError, match="nokit"):
        corner("nokit", LIMITS)


def test_high_cap_models():
    text = models(corner("ss_hot", LIMITS))
    assert "parameters_cap_high" in text
    assert "res_high__cap_high" in text
    assert "parameters_fet_ss" in text
    assert "cap_nom" not in text and "res_nom" not in text and "typical" not in text


def test_typical_models():
    text = models(corner("tt", LIMITS))
    assert "parameters_cap_nom" in text and "res_typical__cap_typical" in text
    assert "cap_high" not in text and "cap_low" not in text


@pytest.mark.parametrize("name", ORDER)
def test_included_files_exist(name):
    included = re.findall(r"^\.include (\S+)$", models(corner(name, LIMITS), mismatch=True), re.M)
    assert len(included) >= 10
    assert [path for path in included if not Path(path).is_file()] == []


def test_header():
    text = header(corner("ff_hot_lowv", LIMITS), seed=7)
    assert ".temp 125\n" in text and ".param vdd=1.62\n" in text and ".option seed=7\n" in text


def test_missing_pdk_root(monkeypatch):
    monkeypatch.delenv("PDK_ROOT", raising=False)
    with pytest.raises(KitError, match="PDK_ROOT"):
        models(corner("tt", LIMITS))


def test_pdk_root_without_kit(monkeypatch, tmp_path):
    monkeypatch.setenv("PDK_ROOT", str(tmp_path))
    with pytest.raises(KitError, match="sky130A"):
        models(corner("tt", LIMITS))


@pytest.mark.parametrize("res, cap", [("typ", "high"), ("high", "typ"), ("typ", "low"), ("low", "typ")])
def test_a_typical_res_with_another_cap_is_refused(tmp_path, res, cap):
    mixed = Corner("mixed_rc", "tt", 1.8, 27, res, cap)
    with pytest.raises(KitError, match="corner mixed_rc pairs res"):
        models(mixed)
    path = tmp_path / "lpf3.limits.toml"
    path.write_text(GOOD_CORNER.replace('"tt"\nprocess', '"mixed_rc"\nprocess') + f'res = "{res}"\ncap = "{cap}"\n')
    with pytest.raises(KitError, match="corner mixed_rc pairs res"):
        corners(path)


@pytest.mark.parametrize("res, cap", [("high", "high"), ("high", "low"), ("low", "high"), ("low", "low")])
def test_every_high_and_low_pair_has_its_files(res, cap):
    text = models(Corner("paired", "ss", 1.62, -40, res, cap))
    assert f"res_{res}__cap_{cap}.spice" in text and f"parameters_cap_{cap}.spice" in text


def test_an_include_that_the_kit_lacks_is_refused(monkeypatch, tmp_path):
    library = tmp_path / "sky130A" / "libs.tech" / "combined"
    library.mkdir(parents=True)
    (library / "held.spice").write_text("* held\n")
    (library / "sky130.lib.spice").write_text(".lib tt\n.include held.spice\n.include lost.spice\n.endl tt\n")
    monkeypatch.setenv("PDK_ROOT", str(tmp_path))
    with pytest.raises(KitError, match=r"corner tt includes .*lost\.spice"):
        models(corner("tt", LIMITS))
    (library / "lost.spice").write_text("* found\n")
    assert models(corner("tt", LIMITS)).count(".include ") == 2


def test_the_rows_of_the_limits_file_are_read_by_name(tmp_path):
    rows = kit.rows()
    assert rows["thd"]["max"] == -40 and rows["band_edge"]["min"] == 950e3
    for text, message in (("[[spec]]\nmin = 1\n", "without a name"), ("[[spec]\n", "is not TOML"),
                          ("spec = 3\n", "without a name")):
        (tmp_path / "bad.toml").write_text(text)
        with pytest.raises(kit.KitError, match=message):
            kit.rows(tmp_path / "bad.toml")
    with pytest.raises(kit.KitError, match="no readable limits file"):
        kit.rows(tmp_path / "missing.toml")
