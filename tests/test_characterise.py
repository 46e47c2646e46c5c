import json

import pytest

from cliffgm import ROOT, characterise, kit, netlist, sizing, sizingfile
from cliffgm.characterise import (CharacteriseError, cross_check, drains, gaps, gds_sums, largest, load_netlist,
                                  report, row)
from cliffgm.sizingfile import SizingFileError

PROVISIONAL = ROOT / "tests" / "cases" / "sizing_provisional.json"
PORTS = " ".join(netlist.PORTS["gmcell_2out"])
GOOD = f"* cell\n.subckt gmcell_2out {PORTS}\nXM1A_0 OUT1N VL VS VSS sky130_fd_pr__nfet_01v8 w=1 l=5\n.ends gmcell_2out\n"
SWAP = """* deliberate test bug: the drains of M1A and M2A are swapped, so OUT1P and OUT1N
* trade places inside the cell while the port line stays right
"""


def corner(name):
    return kit.Corner(name, "tt", 1.8, 27)


def sized(corners, i0=3.2e-6, k=80e-6):
    result = json.loads(PROVISIONAL.read_text())
    result["corners"] = {each.name: {"i0": i0, "k": k, "vgs": 0.8} for each in corners}
    return result


def figures(gm=32e-6, g=0.2e-6):
    values = {f"gm{pair}": gm for pair in characterise.PAIRS}
    values.update({f"g_{wire}": g for wire in characterise.WIRES})
    return values


@pytest.mark.parametrize("content", [None, b"\xff\xfe\x00\x01 GDS\x00", b".subckt gmcell_2out\x00\n"])
def test_load_netlist_unreadable(tmp_path, content):
    path = tmp_path / "cell.spice"
    if content is not None:
        path.write_bytes(content)
    with pytest.raises(CharacteriseError, match="no netlist|not a text"):
        load_netlist(path)


@pytest.mark.parametrize("text, message", [
    (GOOD.replace("OUT1P OUT1N", "OUT1N OUT1P"), "has ports"),
    (GOOD.replace(" VSS\nXM1A", "\nXM1A"), "has ports"),
    (GOOD.replace("gmcell_2out", "gmcell_1out"), "no subcircuit"),
    (GOOD.replace(".ends gmcell_2out\n", ""), "no .ends"),
    ("", "no subcircuit"),
])
def test_load_netlist_wrong(tmp_path, text, message):
    path = tmp_path / "cell.spice"
    path.write_text(text)
    with pytest.raises(CharacteriseError, match=message):
        load_netlist(path)


def test_load_netlist_continued_ports(tmp_path):
    path = tmp_path / "cell.spice"
    path.write_text(GOOD.replace(" OUT2P", "\n+ OUT2P"))
    assert load_netlist(path) == path


def test_drains_of_schematic(tmp_path):
    path = tmp_path / "cell.spice"
    path.write_text(netlist.subckt("gmcell_2out", sized([])))
    found = drains(path)
    assert sorted(name for name, _ in found["out1p"]) == ["xm2a_0", "xm2a_1", "xmf1p_0", "xmf1p_1",
                                                          "xmt1p_0", "xmt1p_1"]
    assert all(len(found[wire]) == 6 for wire in characterise.WIRES)
    path.write_text(GOOD)
    with pytest.raises(CharacteriseError, match="OUT1P, OUT2P, OUT2N"):
        drains(path)


# the sizing as the command line of characterise reads it

@pytest.mark.parametrize("change, message", [
    (lambda data: data["corners"].pop("ss_hot"), "corners has no row at corner ss_hot"),
    (lambda data: data["corners"]["tt"].update(i0=-3.2e-6), "corners tt i0 is -3.2e-06, not a positive"),
    (lambda data: data["corners"]["tt"].update(i0="3.2u"), "corners tt i0 is not a number"),
    (lambda data: data["corners"]["tt"].update(k=None), "corners tt k is not a number"),
    (lambda data: data["corners"].update(tt=3.2e-6), "corners tt is not a table"),
    (lambda data: data.pop("corners"), "holds no corners"),
    (lambda data: data["devices"].pop("src"), "sizes no src device"),
    (lambda data: data.update(vcm=True), "vcm is not a number"),
])
def test_load_sizing_wrong(tmp_path, change, message):
    corners = [corner("tt"), corner("ss_hot")]
    data = sized(corners)
    change(data)
    path = tmp_path / "sizing.json"
    path.write_text(json.dumps(data))
    with pytest.raises(SizingFileError, match=message):
        sizingfile.load(path, corners).need("corners")


def test_main_fails_on_an_unreadable_sizing(tmp_path, capsys):
    netlist_path = tmp_path / "cell.spice"
    netlist_path.write_text(GOOD)
    arguments = ["--netlist", str(netlist_path), "--sizing", str(tmp_path / "sizing.json"),
                 "--out", str(tmp_path / "gmcell.md")]
    assert characterise.main(arguments) == 1
    assert "no readable sizing" in capsys.readouterr().err
    (tmp_path / "sizing.json").write_text('{"vcm": 1.1,')
    assert characterise.main(arguments) == 1
    assert "is not JSON" in capsys.readouterr().err
    assert not (tmp_path / "gmcell.md").exists()


@pytest.mark.parametrize("key, value, message", [
    ("gm1", -1e-12, "pair 1 is -1e-12 S at tt, so OUT1P and OUT1N are swapped"),
    ("gm2", 0.0, "pair 2 is 0 S"),
    ("g_out2n", -1e-12, "OUT2N is -1e-12 S"),
])
def test_row_wrong_sense(key, value, message):
    values = figures()
    values[key] = value
    with pytest.raises(CharacteriseError, match=message):
        row(sized([corner("tt")]), corner("tt"), values)


def test_row_by_hand():
    # 2 sqrt(3.2 uA * 80 uA/V2) = 32 uS; 33.6 uS is 5 % above it, and 0.16 uS is 0.5 % of 32 uS
    values = figures(g=0.16e-6)
    values.update(gm1=33.6e-6, gm2=32e-6)
    entry = row(sized([corner("tt")]), corner("tt"), values)
    assert entry["target"] == pytest.approx(32e-6)
    assert (entry["error1"], entry["error2"]) == (pytest.approx(5.0), pytest.approx(0.0, abs=1e-9))
    assert entry["share_out2p"] == pytest.approx(0.5)
    assert entry["share_out1n"] == pytest.approx(100 * 0.16 / 33.6)


def test_row_just_positive():
    values = figures()
    values["gm1"] = 1e-12
    entry = row(sized([corner("tt")]), corner("tt"), values)
    assert entry["share_out1p"] == pytest.approx(100 * 0.2e-6 / 1e-12)


@pytest.mark.parametrize("ratio, passes", [(1.1 - 1e-6, True), (1.1 + 1e-6, False), (0.9 + 1e-6, True),
                                           (0.9 - 1e-6, False), (2.0, False), (0.5, False)])
def test_cross_check_limit(ratio, passes):
    entry = row(sized([corner("tt")]), corner("tt"), figures(g=0.2e-6))
    sums = {wire: 0.2e-6 for wire in characterise.WIRES}
    sums["out1n"] = 0.2e-6 / ratio
    if passes:
        assert cross_check(entry, sums)["difference_out1n"] == pytest.approx(100 * (ratio - 1))
    else:
        with pytest.raises(CharacteriseError, match="OUT1N"):
            cross_check(entry, sums)


def test_gds_sums_missing():
    devices = {wire: [(f"x{wire}_0", kit.PFET), (f"x{wire}_1", kit.PFET)] for wire in characterise.WIRES}
    values = {f"x{wire}_{unit}.gds": 1e-7 * (unit + 1) for wire in characterise.WIRES for unit in (0, 1)}
    assert gds_sums(values, devices)["out2p"] == pytest.approx(3e-7)
    del values["xout2p_1.gds"]
    with pytest.raises(CharacteriseError, match="xout2p_1.gds"):
        gds_sums(values, devices)
    with pytest.raises(CharacteriseError, match="sum to 0"):
        cross_check(row(sized([corner("tt")]), corner("tt"), figures()), dict.fromkeys(characterise.WIRES, 0.0))


def test_largest_both_orders():
    small, big = {"name": "small", "error": 1.0}, {"name": "big", "error": -2.0}
    assert largest([small, big], "error")["name"] == "big"
    assert largest([big, small], "error")["name"] == "big"
    with pytest.raises(CharacteriseError, match="no rows"):
        largest([], "error")


def test_gaps_missing_corner():
    entry = row(sized([corner("tt")]), corner("tt"), figures())
    assert [gap["gap"] for gap in gaps([entry], [row(sized([corner("tt")]), corner("tt"), figures(gm=31e-6))])] \
        == pytest.approx([100 * (32 / 31 - 1)] * 2)
    with pytest.raises(CharacteriseError, match="no schematic figures at tt"):
        gaps([entry], [])


def test_report_names_corners_and_worst():
    corners = [corner(name) for name in ("tt", "ss_cold", "ff_hot_lowv")]
    data = sized(corners)
    rows = [row(data, each, figures()) for each in corners]
    rows[1]["error2"] = -4.25
    rows[2]["share_out2n"] = 3.5
    schematic = [cross_check(row(data, each, figures()), dict.fromkeys(characterise.WIRES, 0.2e-6))
                 for each in corners]
    schematic[2]["difference_out1n"] = 6.5
    text = report(rows, 1.1, "extracted.spice", "sizing.json", "gmcell.md", schematic, "schematic.spice")
    for each in corners:
        assert f"| {each.name} |" in text
    assert "largest Gm error is -4.25 % (pair 2 at ss_cold)" in text
    assert "3.500 % of Gm" in text and "(OUT2N at ff_hot_lowv)" in text
    assert "largest difference is +6.50 % (OUT1N at ff_hot_lowv)" in text
    assert "--schematic schematic.spice" in text and "signoff extract signoff/lpf3.toml gmcell_2out" in text


def test_main_fails_on_missing_netlist(tmp_path, capsys):
    arguments = ["--netlist", str(tmp_path / "none.spice"), "--sizing", str(tmp_path / "sizing.json"),
                 "--out", str(tmp_path / "gmcell.md")]
    assert characterise.main(arguments) == 1
    assert "no netlist file" in capsys.readouterr().err
    assert not (tmp_path / "gmcell.md").exists()


@pytest.fixture(scope="module")
def typical(tmp_path_factory):
    """The provisional cell at tt, biased at the I0 that gives GM by I0 = GM^2 / (4 K) with K from the slope of
    sqrt(ID) of one input transistor, so that the Gm of the cell is not held against the K of its own bench."""
    folder = tmp_path_factory.mktemp("typical")
    tt = kit.corner("tt")
    data = json.loads(PROVISIONAL.read_text())
    device = data["devices"]["in"]
    vs = sizing.k_at(tt, device["w"], device["l"], sizing.I0_TYPICAL, data["vcm"], folder / "vs",
                     units=device["units"])["vs"]
    k = sizing.k_slope(tt, device["w"], device["l"], sizing.I0_TYPICAL, data["vcm"], vs, folder / "slope",
                       units=device["units"])
    data["corners"] = {"tt": {"i0": sizing.GM ** 2 / (4 * k), "k": k}}
    path = folder / "gmcell_2out.spice"
    path.write_text(netlist.subckt("gmcell_2out", data))
    return tt, data, path, folder


def test_schematic_at_tt(typical):
    tt, data, path, folder = typical
    rows, schematic = characterise.characterise(path, data, [tt], folder / "bench", schematic=path)
    for pair in characterise.PAIRS:
        assert rows[0][f"gm{pair}"] == pytest.approx(sizing.GM, rel=0.05)
    for wire in characterise.WIRES:
        assert 0 < schematic[0][f"g_{wire}"] < 0.05 * sizing.GM
        assert schematic[0][f"g_{wire}"] == pytest.approx(schematic[0][f"gds_{wire}"], rel=0.05)


def test_swapped_outputs_fail(typical):
    tt, data, path, folder = typical
    planted = folder / "swapped.spice"
    text = path.read_text()
    for unit in range(data["devices"]["in"]["units"]):
        text = text.replace(f"XM1A_{unit} OUT1N ", f"XM1A_{unit} OUT1P ").replace(f"XM2A_{unit} OUT1P ",
                                                                               f"XM2A_{unit} OUT1N ")
    assert text != path.read_text()
    planted.write_text(SWAP + text)
    with pytest.raises(CharacteriseError, match="Gm of pair 1 is -.*OUT1P and OUT1N are swapped"):
        characterise.characterise(planted, data, [tt], folder / "swapped")
