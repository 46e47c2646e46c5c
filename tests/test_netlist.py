import importlib.util
import json
import shutil
import subprocess
from pathlib import Path

import pytest

from cliffgm import ROOT, divider, kit, netlist, sizing, sizingfile, spice
from cliffgm.netlist import NetlistError
from cliffgm.sizingfile import SizingFileError

CASES = Path(__file__).parent / "cases"
SIZINGS = ["sizing_provisional.json", "sizing_long.json"]
CELLS = list(netlist.TRANSCONDUCTORS)
# the cells of our own, as a bench or a loop run instantiates them
OWN = set(netlist.PORTS) | {f"{cell}_loop" for cell in netlist.PORTS}
# 1 I0 in M3 and 2 I0 in each output pair, all sunk by M4
I0_PER_CELL = {"gmcell_1out": 3, "gmcell_2out": 5}


def load(name):
    return sizingfile.load(CASES / name)


def header(text):
    words = text.splitlines()[0].split()
    assert words[0] == ".subckt"
    return words[1], words[2:]


def instances(text):
    """The X lines of a netlist as (name, nets, model, parameters)."""
    found = []
    for line in text.splitlines():
        if not line.lower().startswith("x"):
            continue
        words = line.split()
        nets = [word for word in words[1:] if "=" not in word]
        parameters = dict(word.lower().split("=", 1) for word in words[1:] if "=" in word)
        found.append((words[0], nets[:-1], nets[-1], parameters))
    return found


def groups(text, group):
    return [entry for entry in instances(text) if entry[0].startswith(f"X{group}_")]


def on_grid(value):
    return abs(value / netlist.GRID - round(value / netlist.GRID)) < 1e-6


@pytest.mark.parametrize("name", SIZINGS)
@pytest.mark.parametrize("cell", CELLS)
@pytest.mark.parametrize("broken", [False, True])
def test_no_multiplier_in_a_subcircuit(cell, name, broken):
    text = netlist.subckt(cell, load(name), broken=broken)
    found = instances(text)
    assert found
    # the cell is flat: every instance is a kit transistor, and units are drawn one by one, never as m=
    assert {model for _, _, model, _ in found} <= {kit.NFET, kit.PFET}
    assert [entry for entry in found if "m" in entry[3]] == []
    assert " m=" not in text.lower()
    expected = sum(netlist.units(cell, role, load(name)["devices"][role])
                   for _, role, *_ in netlist.logical(cell, load(name)))
    assert len(found) == expected


def _deck(monkeypatch, run, cell, sizing_):
    """The one deck that a bench renders, with figures enough for an operating point and a loop run to finish."""
    decks = []
    figures = {"dc_real": 1.0, "dc_gain": 1.0, "ugf": 1.0, "phase_margin": 90.0}
    for name, *_ in netlist.logical(cell, sizing_):
        figures.update({f"{name.lower()}.vds": 0.5, f"{name.lower()}.vdsat": 0.2})

    def fake(deck, folder, wanted=(), name="run", reuse=False):
        decks.append(deck)
        return dict(figures)

    monkeypatch.setattr(spice, "run", fake)
    assert run(cell, sizing_)
    assert len(decks) == 1
    return decks[0]


@pytest.mark.parametrize("cell", CELLS)
def test_no_multiplier_on_our_own_cells_in_the_benches(monkeypatch, tmp_path, cell):
    tt = kit.corner("tt")
    sized = load(SIZINGS[0])
    benches = [
        _deck(monkeypatch, lambda c, s: sizing.operating_point(c, s, tt, 3.2e-6, tmp_path), cell, sized),
        _deck(monkeypatch, lambda c, s: sizing.loop_gain(c, s, tt, 3.2e-6, tmp_path), cell, sized),
    ]
    for deck in benches:
        found = instances(deck)
        own = [entry for entry in found if entry[2] in OWN]
        assert len(own) == 1
        assert "m" not in own[0][3]
        # the bench's kit reference is drawn as repeated units, so no instance carries a multiplier
        assert [entry[0] for entry in found if "m" in entry[3]] == []
        references = [entry for entry in found if entry[0].startswith("xref")]
        assert len(references) == sized["devices"]["src"]["units"]
        assert {entry[2] for entry in references} == {kit.PFET}


def test_units_of_the_tail():
    size = {"units": 1}
    assert netlist.units("gmcell_1out", "tail", size) == 3
    assert netlist.units("gmcell_2out", "tail", size) == 5
    assert netlist.units("gmcell_2out", "tail", {"units": 2}) == 10
    for role in ("in", "src", "fixed", "trim", "comp"):
        assert netlist.units("gmcell_2out", role, {"units": 4}) == 4


@pytest.mark.parametrize("name", SIZINGS)
@pytest.mark.parametrize("cell", CELLS)
def test_tail_units_in_the_subcircuit(cell, name):
    sized = load(name)
    tail = sized["devices"]["tail"]
    for units in (1, tail["units"]):
        changed = sized.to_dict()
        changed["devices"]["tail"]["units"] = units
        m4 = groups(netlist.subckt(cell, changed), "M4")
        assert len(m4) == I0_PER_CELL[cell] * units
        assert {tuple(nets) for _, nets, _, _ in m4} == {("VS", "X", "VSS", "VSS")}
        assert {parameters["w"] for *_, parameters in m4} == {f"{tail['w']:g}"}


@pytest.mark.parametrize("cell", CELLS)
def test_port_order(cell):
    text = netlist.subckt(cell, load(SIZINGS[0]))
    assert header(text) == (cell, netlist.PORTS[cell])
    assert text.splitlines()[-1] == f".ends {cell}"


@pytest.mark.parametrize("name", SIZINGS)
@pytest.mark.parametrize("cell", CELLS)
def test_broken_loop(cell, name):
    sized = load(name)
    whole = netlist.subckt(cell, sized)
    broken = netlist.subckt(cell, sized, broken=True)
    assert header(broken) == (f"{cell}_loop", netlist.PORTS[cell] + ["X", "XG"])
    assert broken.splitlines()[-1] == f".ends {cell}_loop"

    m4 = groups(broken, "M4")
    assert m4 and {tuple(nets) for _, nets, _, _ in m4} == {("VS", "XG", "VSS", "VSS")}
    others = [entry for entry in instances(broken) if not entry[0].startswith("XM4_")]
    assert [entry[0] for entry in others if "XG" in entry[1]] == []
    # X still holds the drains of M3 and MS (and the gate of MC where there is one)
    assert {entry[0].split("_")[0] for entry in others if "X" in entry[1]} == \
        {"XM3", "XMS"} | ({"XMC"} if "comp" in sized["devices"] and cell == "gmcell_1out" else set())
    # apart from the cut, the two netlists are the same
    assert [entry for entry in instances(whole) if not entry[0].startswith("XM4_")] == others
    assert "XG" not in whole.split()
    assert {tuple(nets) for _, nets, _, _ in groups(whole, "M4")} == {("VS", "X", "VSS", "VSS")}


def test_sizes_snapped_to_the_grid():
    sized = load(SIZINGS[0]).to_dict()
    sized["devices"]["in"].update(w=1.7549, l=5.0031)
    sized["devices"]["tail"].update(w=2.0051, l=1.996)
    sized["devices"]["trim"].update(w=0.50499)
    for cell in CELLS:
        text = netlist.subckt(cell, sized)
        for _, _, _, parameters in instances(text):
            assert on_grid(float(parameters["w"])) and on_grid(float(parameters["l"]))
        m1 = groups(text, "M1" if cell == "gmcell_1out" else "M1A")
        assert {(p["w"], p["l"]) for *_, p in m1} == {("1.75", "5")}
        assert {(p["w"], p["l"]) for *_, p in groups(text, "M4")} == {("2.01", "2")}
        assert {p["w"] for *_, p in groups(text, "MT1P")} == {"0.5"}
    assert netlist.snap(1.234) == 1.23 and netlist.snap(1.236) == 1.24 and netlist.snap(3.0) == 3.0


@pytest.mark.parametrize("role", ["in", "tail", "src", "fixed", "trim"])
def test_missing_device_fails(tmp_path, role):
    sized = load(SIZINGS[0]).to_dict()
    del sized["devices"][role]
    for cell in CELLS:
        with pytest.raises(NetlistError, match=role):
            netlist.subckt(cell, sized)
    path = tmp_path / "sizing.json"
    path.write_text(json.dumps(sized))
    with pytest.raises(SizingFileError, match=f"sizes no {role} device"):
        sizingfile.load(path)


def test_unknown_type_fails():
    sized = load(SIZINGS[0]).to_dict()
    sized["devices"]["src"]["type"] = "pnp"
    with pytest.raises(NetlistError, match="unknown type"):
        netlist.subckt("gmcell_1out", sized)


@pytest.mark.parametrize("role, field, value", [
    ("in", "w", -1.75),
    ("tail", "w", -2.0),
    ("in", "w", 0.0),
    ("src", "l", -2.0),
    ("tail", "units", 0),
    ("in", "w", "wide"),
])
def test_garbled_size_fails(role, field, value):
    sized = load(SIZINGS[0]).to_dict()
    sized["devices"][role][field] = value
    with pytest.raises(NetlistError):
        netlist.subckt("gmcell_1out", sized)


def test_unknown_cell_fails():
    with pytest.raises(NetlistError, match="unknown cell"):
        netlist.devices("gmcell_3out", load(SIZINGS[0]))
    with pytest.raises(NetlistError, match="unknown cell"):
        netlist.subckt("gmcell_3out", load(SIZINGS[0]))


def test_a_stack_runs_from_drain_to_source():
    sizing = load("sizing_provisional.json").to_dict()
    sizing["devices"].update(json.loads((CASES / "sizing_divider.json").read_text())["devices"])
    sizing["devices"]["div"]["stack"] = 3
    found = [device for device in netlist.devices("nicdiv", sizing) if device.group == "MA1"]
    assert len(found) == 6
    for parallel in range(2):
        chain = found[3 * parallel:3 * parallel + 3]
        assert chain[0].drain == "VR" and chain[-1].source == "SA"
        assert [device.source for device in chain[:-1]] == [device.drain for device in chain[1:]]
    inner = {device.drain for device in found} - {"VR"}
    assert len(inner) == 4


@pytest.mark.parametrize("value", [0, -1, "two", None, 2.5, True, "3"])
def test_a_garbled_stack_fails(value):
    sizing = load("sizing_provisional.json").to_dict()
    sizing["devices"].update(json.loads((CASES / "sizing_divider.json").read_text())["devices"])
    sizing["devices"]["div"]["stack"] = value
    with pytest.raises(NetlistError):
        netlist.devices("nicdiv", sizing)


# the filter top cell lpf3
def top_lines(sized):
    text = netlist.top(sized)
    start = text.index(f".subckt {netlist.TOP} ")
    return text, text[start:].splitlines()


def test_top_holds_the_cells_of_the_architecture():
    sized = load("sizing_lpf3.json")
    text, lines = top_lines(sized)
    assert lines[0].split()[2:] == ["INP", "INN", "OUTP", "OUTN", "VCM", "IBIAS", "VDD", "VSS"]
    assert lines[-1] == f".ends {netlist.TOP}"
    cells = [line.split()[-1] for line in lines[1:-1] if kit.MIM not in line]
    assert sorted(cells) == sorted(["gmcell_1out"] + ["gmcell_2out"] * 3 + ["indiv"] + ["nicdiv"] * 2 + ["nicdiv1"]
                                   + ["vbdiv"] * 3 + ["cmfb"] * 3 + ["bias"])
    # every child's subcircuit is in the file once, before the top cell
    for cell in set(cells):
        assert text.count(f".subckt {cell} ") == 1
        assert text.index(f".subckt {cell} ") < text.index(f".subckt {netlist.TOP} ")
    assert " m=" not in text.lower()


def test_top_outputs_match_the_node_bench_of_the_divider_sizer():
    """Reads the output pairs back from the text and compares them with divider.NODES, written apart from the
    ladder's connection table: the same drivers, the same crossed pairs, and each pair's trim line on its node."""
    _, lines = top_lines(load("sizing_lpf3.json"))
    wires = {pair: node for node, pair in netlist.WIRES.items()}
    found = {}
    for line in lines[1:-1]:
        words = line.split()
        cell = words[-1]
        if cell not in netlist.TRANSCONDUCTORS:
            continue
        nets = dict(zip(netlist.PORTS[cell], words[1:-1]))
        for pair in (1, 2) if cell == "gmcell_2out" else (1,):
            plus, minus = nets[f"OUT{pair}P"], nets[f"OUT{pair}N"]
            crossed = (minus, plus) in wires
            node = wires[(minus, plus) if crossed else (plus, minus)]
            assert nets[f"CM{pair}"] == f"CM{node}"
            found.setdefault(node, []).append((words[0][1:].lower(), cell, pair, crossed))
    for node in ("1", "L", "3"):
        assert sorted(found[node]) == sorted(divider.NODES[node][0])


def test_top_capacitors_match_the_table():
    sized = load("sizing_lpf3.json")
    _, lines = top_lines(sized)
    units = [line.split() for line in lines if kit.MIM in line]
    side = sized["ladder"]["unit"]
    counts = {}
    for name, top, bottom, _, w, l in units:
        assert (w, l) == (f"w={side['w']:g}", f"l={side['l']:g}")
        counts[(name.split("_")[0][1:], top, bottom)] = counts.get((name.split("_")[0][1:], top, bottom), 0) + 1
    table = {entry["name"]: entry["units"] for entry in sized["ladder"]["capacitors"]}
    assert counts == {("C1P", "N1P", "VSS"): table["C1"], ("C1N", "N1N", "VSS"): table["C1"],
                      ("CL2P", "NLP", "VSS"): table["CL2"], ("CL2N", "NLN", "VSS"): table["CL2"],
                      ("C3P", "OUTP", "VSS"): table["C3"], ("C3N", "OUTN", "VSS"): table["C3"],
                      ("C2P", "N1P", "OUTP"): table["C2"], ("C2N", "N1N", "OUTN"): table["C2"]}


def test_top_dividers_amplifiers_and_bias():
    _, lines = top_lines(load("sizing_lpf3.json"))
    by_name = {line.split()[0]: line.split()[1:] for line in lines[1:-1]}
    assert by_name["XDIN"] == ["INP", "INN", "VBIN", "ITIN", "VDD", "VSS", "indiv"]
    assert by_name["XD1"] == ["N1P", "N1N", "VB1", "IT1", "VDD", "VSS", "nicdiv1"]
    assert by_name["XD3"] == ["OUTP", "OUTN", "VB3", "IT3", "VDD", "VSS", "nicdiv"]
    assert by_name["XCML"] == ["NLP", "NLN", "VCM", "CML", "ICML", "VDD", "VSS", "cmfb"]
    assert by_name["XBIAS"][:-1] == netlist.PORTS["bias"]
    # Tin takes VB from the divider across its input, the gyrator's cells from the averager across theirs, whose
    # tails share the IT line of the node's divider
    assert by_name["XTIN"][:3] == ["INP", "INN", "VBIN"] and by_name["XT3"][:3] == ["OUTP", "OUTN", "VF3"]
    assert by_name["XT1"][2] == "VF1" and by_name["XTL"][2] == "VFL"
    assert by_name["XVFL"] == ["NLP", "NLN", "VFL", "ITL", "VDD", "VSS", "vbdiv"]


def test_top_refuses_a_sizing_without_its_parts():
    sized = load("sizing_lpf3.json").to_dict()
    del sized["ladder"]
    with pytest.raises(NetlistError, match="ladder connections"):
        netlist.top(sized)
    sized = load("sizing_lpf3.json").to_dict()
    sized["ladder"]["connections"][0]["node"] = "5"
    with pytest.raises(NetlistError, match="does not hold"):
        netlist.top(sized)
    sized = load("sizing_lpf3.json").to_dict()
    sized["ladder"]["connections"].pop()
    with pytest.raises(NetlistError, match="no connection on"):
        netlist.top(sized)
    sized = load("sizing_lpf3.json").to_dict()
    sized["ladder"]["capacitors"][0]["units"] = 0
    with pytest.raises(NetlistError, match="units"):
        netlist.top(sized)


def test_write_adds_the_top_only_with_its_parts(tmp_path):
    names = [path.name for path in netlist.write(load("sizing_lpf3.json"), tmp_path)]
    assert "lpf3.spice" in names
    names = [path.name for path in netlist.write(load(SIZINGS[0]), tmp_path / "cells")]
    assert "lpf3.spice" not in names


@pytest.mark.parametrize("w, area, perimeter", [(3.0, 0.87, 6.58), (0.42, 0.1218, 1.42), (10.8, 3.132, 22.18)])
def test_every_unit_carries_the_junctions_that_extraction_reports(w, area, perimeter):
    """The values of the extracted gmcell_2out (signoff extract) for units 3, 0.42 and 10.8 um wide."""
    assert netlist.junctions(w) == f"ad={area:g} as={area:g} pd={perimeter:g} ps={perimeter:g}"


def test_no_device_line_of_a_cell_leaves_its_junctions_out():
    sized = load(SIZINGS[0])
    for cell in netlist.cells(sized):
        for line in netlist.subckt(cell, sized).splitlines():
            if line.startswith("X") and (kit.NFET in line or kit.PFET in line):
                words = dict(word.split("=") for word in line.split() if "=" in word)
                assert {"ad", "as", "pd", "ps"} <= set(words), line
                assert float(words["ad"]) == pytest.approx(float(words["w"]) * netlist.DIFFUSION)


# the netlist faults

@pytest.mark.parametrize("name, module", [("div_half", "netlist"), ("nic_wide", "netlist"), ("ring_gone", "layout"),
                                          ("vlvr_swap", "netlist"), ("cap_short", "floorplan")])
def test_a_fault_patch_applies_without_offset(tmp_path, name, module):
    patch = Path(__file__).parent / "faults" / f"{name}.patch"
    assert patch.read_text().splitlines()[0].startswith("This is a deliberate test bug")
    target = tmp_path / "cliffgm" / f"{module}.py"
    target.parent.mkdir()
    shutil.copy(ROOT / "cliffgm" / f"{module}.py", target)
    result = subprocess.run(["git", "apply", "--verbose", str(patch)], cwd=tmp_path, capture_output=True, text=True)
    assert result.returncode == 0 and "offset" not in result.stderr, result.stderr


def test_div_half_halves_pair_a_of_the_input_divider_alone(tmp_path, monkeypatch):
    patch = Path(__file__).parent / "faults" / "div_half.patch"
    target = tmp_path / "cliffgm" / "netlist.py"
    target.parent.mkdir()
    shutil.copy(ROOT / "cliffgm" / "netlist.py", target)
    subprocess.run(["git", "apply", str(patch)], cwd=tmp_path, check=True)
    spec = importlib.util.spec_from_file_location("div_half_netlist", target)
    patched = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(patched)
    sized = sizingfile.load(CASES / "sizing_lpf3.json")

    def count(module, cell):
        found = {}
        for device in module.devices(cell, sized):
            found[device.group] = found.get(device.group, 0) + 1
        return found
    clean, broken = count(netlist, "indiv"), count(patched, "indiv")
    assert broken["MA1"] == clean["MA1"] // 2 and broken["MA2"] == clean["MA2"] // 2
    assert {name: value for name, value in broken.items() if name not in ("MA1", "MA2")} == \
        {name: value for name, value in clean.items() if name not in ("MA1", "MA2")}
    for cell in ("vbdiv", "nicdiv", "nicdiv1"):
        assert count(patched, cell) == count(netlist, cell)
