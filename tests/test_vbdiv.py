import math
from pathlib import Path

import numpy as np
import pytest

from cliffgm import flow, kit, netlist, sizingfile, spice, vbdiv
from cliffgm.sizingfile import SizingFileError
from cliffgm.vbdiv import VbdivError

CASES = Path(__file__).parent / "cases"
SIZED = sizingfile.load(CASES / "sizing_lpf3.json")


def row(**figures):
    found = {"node": "L", "corner": "tt", "factor": 1.0, "i0": 2.7e-6, "it": 1e-7, "pole": 4e6, "vb_error": 0.0,
             "margin": 0.2, "device": "MTA", "tail": 3e-7}
    found.update(figures)
    return found


@pytest.mark.parametrize("pole, fails", [(vbdiv.POLE * 1.001, False), (vbdiv.POLE * 0.999, True)])
def test_a_pole_just_above_and_under_its_limit(pole, fails):
    assert [kind for kind, _ in vbdiv.failures([row(pole=pole)])] == (["pole"] if fails else [])


@pytest.mark.parametrize("sign", [1, -1])
@pytest.mark.parametrize("step, fails", [(-1e-5, False), (1e-5, True)])
def test_a_vb_error_just_inside_and_outside_its_limit(sign, step, fails):
    found = vbdiv.failures([row(vb_error=sign * (vbdiv.VB_ERROR + step))])
    assert [kind for kind, _ in found] == (["vb_error"] if fails else [])


@pytest.mark.parametrize("margin, fails", [(vbdiv.VDS_MARGIN + 1e-4, False), (vbdiv.VDS_MARGIN - 1e-4, True)])
def test_a_margin_just_above_and_under_its_limit(margin, fails):
    assert [kind for kind, _ in vbdiv.failures([row(margin=margin)])] == (["margin"] if fails else [])


def test_a_nan_figure_fails_every_limit():
    assert [kind for kind, _ in vbdiv.failures([row(pole=math.nan, vb_error=math.nan, margin=math.nan)])] == \
        ["pole", "vb_error", "margin"]


def test_the_averager_feeds_vb_from_a_mirror_of_its_input_sides():
    rows = {name: (role, drain, gate, source) for name, role, drain, gate, source, _ in
            netlist.logical(netlist.AVERAGER, SIZED)}
    assert "MTD" not in rows and not any(name.startswith("MR") for name in rows)
    assert rows["MA1"][1:3] == ("GP", "VL") and rows["MB1"][1:3] == ("GP", "VR")
    assert rows["MA2"][1:3] == ("VB", "VB") and rows["MB2"][1:3] == ("VB", "VB")
    # MPF mirrors the input sides one to one, so both are one device kind
    assert rows["MPF"] == ("vfeed", "VB", "GP", "VDD") and rows["MPD"] == ("vfeed", "GP", "GP", "VDD")
    # the tails have the NIC divider's tail unit, so they mirror its diode on the IT line
    devices = SIZED["devices"]
    assert {key: devices["vtail"][key] for key in ("w", "l")} == {key: devices["dtail"][key] for key in ("w", "l")}


def test_the_input_divider_is_the_same_circuit_with_a_diode_of_its_own():
    averager = {name: rest for name, *rest in netlist.logical(netlist.AVERAGER, SIZED)}
    found = {name: rest for name, *rest in netlist.logical(netlist.INPUT_DIVIDER, SIZED)}
    assert found.pop("MTD") == ["itail", "IT", "IT", "VSS", "VSS"]
    roles = dict(zip(netlist.ROLES[netlist.AVERAGER], netlist.ROLES[netlist.INPUT_DIVIDER]))
    assert found == {name: [roles[role], *nets] for name, (role, *nets) in averager.items()}
    assert netlist.TOP_DIVIDERS["IN"][0] == netlist.INPUT_DIVIDER


def fake_rows(poles, margins):
    """characterise stand-in: the pole and margin of every row follow the tail units."""
    def characterise(sizing, corners, folder, workers=7):
        units = sizing["devices"]["vtail"]["units"]
        return [row(pole=poles[units], margin=margins[units], corner=corner.name) for corner in corners]
    return characterise


def test_the_search_takes_the_fewest_units_that_meet_pole_and_margin(monkeypatch, tmp_path):
    first, second, third, fourth = vbdiv.TAIL_UNITS[:4]
    poles = {first: 1e6, second: vbdiv.POLE * vbdiv.LAYOUT * 1.01, third: 5e6, fourth: 6e6}
    margins = {first: 0.3, second: 0.04, third: 0.2, fourth: 0.2}
    monkeypatch.setattr(vbdiv, "characterise", fake_rows(poles, margins))
    sized = vbdiv.run(SIZED.to_dict(), tmp_path, kit.corners())
    # the first count misses the pole and the second the margin
    assert sized["vbdiv"]["units"] == third
    assert [entry["units"] for entry in sized["vbdiv"]["search"]] == [first, second, third]


@pytest.mark.parametrize("ratio, units", [(1.001, 1), (0.999, 2)])
def test_the_search_asks_the_layout_ratio_over_the_pole(monkeypatch, tmp_path, ratio, units):
    """A schematic pole above 3 MHz but under LAYOUT times it does not end the search, nor pass the check."""
    first, second = vbdiv.TAIL_UNITS[:2]
    poles = {first: vbdiv.POLE * vbdiv.LAYOUT * ratio, second: 6e6}
    monkeypatch.setattr(vbdiv, "characterise", fake_rows(poles, {first: 0.2, second: 0.2}))
    sized = vbdiv.run(SIZED.to_dict(), tmp_path, kit.corners())
    assert sized["vbdiv"]["units"] == vbdiv.TAIL_UNITS[units - 1]
    sized["vbdiv"]["rows"] = [row(pole=vbdiv.POLE * vbdiv.LAYOUT * ratio)]
    assert [key for key, _ in vbdiv.check(sized)] == ([] if ratio > 1 else ["plan:vbdiv:node_L:pole"])


def test_the_search_ignores_the_vb_error_and_fails_when_nothing_meets_the_pole(monkeypatch, tmp_path):
    def characterise(sizing, corners, folder, workers=7):
        return [row(pole=1e6, vb_error=0.01)]
    monkeypatch.setattr(vbdiv, "characterise", characterise)
    with pytest.raises(VbdivError, match="pole and margins"):
        vbdiv.run(SIZED.to_dict(), tmp_path, kit.corners())


def test_check_gives_a_pending_key_a_node_and_kind():
    sized = SIZED.to_dict()
    sized["vbdiv"]["rows"] = [row(node="1", pole=1e6), row(node="3", vb_error=-0.003)]
    assert [key for key, _ in vbdiv.check(sized)] == ["plan:vbdiv:node_1:pole", "plan:vbdiv:node_3:vb_error"]


@pytest.mark.parametrize("change, message", [
    (lambda t: t.pop("units"), "has no units"),
    (lambda t: t["rows"].pop(), "has no row of node 3"),
    (lambda t: t["rows"].append(dict(t["rows"][0])), "repeats an earlier row"),
    (lambda t: t["rows"][0].update(pole=float("nan")), "pole"),
    (lambda t: t["rows"][0].pop("device"), "device"),
    (lambda t: t["search"].clear(), "search"),
])
def test_a_garbled_averager_table_is_refused(change, message):
    data = SIZED.to_dict()
    change(data["vbdiv"])
    with pytest.raises(SizingFileError, match=message):
        flow.checked(data)


def test_a_sizing_without_the_averager_devices_is_refused():
    data = SIZED.to_dict()
    del data["devices"]["vfeed"]
    with pytest.raises(SizingFileError, match="sizes no vfeed"):
        flow.checked(data)


def test_the_pole_against_the_rise_time_of_a_step(tmp_path):
    """The second simulation: the 3 dB frequency of the .ac run against the 10 to 90 % rise of VB after a small
    common-mode step of the wires, 2.2 / (2 pi f) for a single pole; a factor of 2 in either falls outside 25 %."""
    corner = kit.corner("tt")
    measured = vbdiv.measure(SIZED, "L", corner, 1.0, tmp_path / "ac")
    text = vbdiv.deck(SIZED, "L", corner, 1.0)
    vcm = SIZED["vcm"]
    step = f"pwl(0 {vcm} 1u {vcm} 1.001u {vcm + 1e-3})"
    text = text.replace(f"vnp np 0 dc {vcm} ac 1", f"vnp np 0 dc {vcm} {step}")
    text = text.replace(f"vnn nn 0 dc {vcm} ac 1", f"vnn nn 0 dc {vcm} {step}")
    base = text[:text.index(".control")]
    # the level before the step, from the operating point of the same deck
    before = spice.run(base + '.control\nop\nlet v0 = v(vb)\necho "v0 = $&v0"\n.endc\n.end\n', tmp_path / "op",
                       wanted=("v0",))["v0"]
    text = base + (".control\ntran 1n 3u\n"
                   f"meas tran t10 when v(vb)={before + 0.1e-3:.9f} rise=1\n"
                   f"meas tran t90 when v(vb)={before + 0.9e-3:.9f} rise=1\n.endc\n.end\n")
    figures = spice.run(text, tmp_path / "tran", wanted=("t10", "t90"))
    single_pole = 2.2 / (2 * np.pi * measured["pole"])
    assert figures["t90"] - figures["t10"] == pytest.approx(single_pole, rel=0.25)


def test_the_extracted_deck_takes_the_extracted_cells(tmp_path):
    for cell in ("gmcell_2out", "nicdiv", "vbdiv"):
        (tmp_path / f"{cell}.spice").write_text(f"* {cell}, extracted\n.subckt {cell} A B\n.ends {cell}\n")
    text = vbdiv.deck(SIZED, "L", kit.corner("ff_cold"), 1.0, tmp_path)
    assert "* vbdiv, extracted" in text and "* nicdiv, extracted" in text and "@m." not in text
    assert "meas ac pole when vdb(vb)=-3.0103" in text
    schematic = vbdiv.deck(SIZED, "L", kit.corner("ff_cold"), 1.0)
    assert "@m.xavg" in schematic and "* vbdiv, extracted" not in schematic


def test_the_extracted_deck_fails_without_a_cell(tmp_path):
    (tmp_path / "vbdiv.spice").write_text(".subckt vbdiv A\n.ends vbdiv\n")
    with pytest.raises(VbdivError, match="gmcell_2out.spice"):
        vbdiv.deck(SIZED, "1", kit.corner("tt"), 1.0, tmp_path)


def test_a_pole_just_under_three_megahertz_fails_the_command(monkeypatch, capsys):
    rows = [{"node": "L", "corner": "ff_cold", "pole": 2.999e6, "vb_error": 0.0},
            {"node": "1", "corner": "tt", "pole": 3.001e6, "vb_error": 0.0}]
    monkeypatch.setattr(vbdiv, "extracted_poles", lambda *args, **kwargs: rows)
    assert vbdiv.main(["--sizing", str(CASES / "sizing_lpf3.json")]) == 1
    assert "node L at ff_cold: VB follows the wires to 3.00 MHz" in capsys.readouterr().err
    monkeypatch.setattr(vbdiv, "extracted_poles", lambda *args, **kwargs: rows[1:])
    assert vbdiv.main(["--sizing", str(CASES / "sizing_lpf3.json")]) == 0


def test_the_command_fails_without_the_extracted_cells_or_on_a_garbled_sizing(tmp_path, capsys):
    assert vbdiv.main(["--sizing", str(CASES / "sizing_lpf3.json"), "--extracted", str(tmp_path / "none"),
                       "--out", str(tmp_path / "out")]) == 1
    assert "no extracted netlist" in capsys.readouterr().err
    garbled = tmp_path / "sizing.json"
    garbled.write_text('{"vcm": 1.02')
    assert vbdiv.main(["--sizing", str(garbled), "--extracted", str(tmp_path), "--out", str(tmp_path / "out")]) == 1
    assert capsys.readouterr().err.startswith("cliffgm.vbdiv: ")
