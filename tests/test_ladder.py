import copy
import json
import math
from pathlib import Path

import numpy as np
import pytest

import ideal_ladder
from cliffgm import ROOT, divider, flow, kit, ladder, measure, netlist, prototype, sizingfile, spec, spice

CASES = Path(__file__).parent / "cases"
BUILT = CASES / "sizing_lpf3.json"
GM = 32e-6
NAN, INF = float("nan"), float("inf")


def lpf3():
    return prototype.from_spec(spec.load(ROOT / "specs" / "lpf3.yaml"))


# the table of the plan for order 3: (transconductor, input, pair, node, sign)
PLAN = [("tin", "IN", 1, "1", 1),
        ("t1", "1", 1, "1", -1), ("t1", "1", 2, "L", 1),
        ("tl", "L", 1, "1", -1), ("tl", "L", 2, "3", 1),
        ("t3", "3", 1, "3", -1), ("t3", "3", 2, "L", -1)]


def test_order_3_table_is_the_plans():
    rows = ladder.connections(lpf3())
    assert [(row["transconductor"], row["input"], row["pair"], row["node"], row["sign"]) for row in rows] == PLAN
    assert [row["cell"] for row in rows] == ["gmcell_1out"] + ["gmcell_2out"] * 6


def test_order_3_table_agrees_with_the_node_bench():
    generated = ladder.check_bench(ladder.connections(lpf3()))
    for node in divider.FILTER_NODES:
        entries, load = generated[node]
        assert sorted(entries) == sorted(divider.NODES[node][0])
        assert load == divider.NODES[node][1]


def test_a_crossed_pair_disagrees_with_the_node_bench():
    rows = ladder.connections(lpf3())
    rows[6]["sign"] = 1
    with pytest.raises(ladder.LadderError, match="node L is driven by"):
        ladder.check_bench(rows)


@pytest.mark.parametrize("order, names", [(2, ["1", "L"]), (3, ["1", "L", "3"]), (4, ["1", "L2", "3", "L4"]),
                                          (7, ["1", "L2", "3", "L4", "5", "L6", "7"])])
def test_node_names(order, names):
    assert ladder.node_names(order) == names


def test_order_5_table_has_two_terminations_and_a_gyrator_a_node():
    rows = ladder.connections(prototype.synthesize("elliptic", 5, 0.1, 50))
    by_node = {}
    for row in rows:
        by_node.setdefault(row["node"], []).append((row["input"], row["sign"]))
    assert by_node == {"1": [("IN", 1), ("1", -1), ("L2", -1)], "L2": [("1", 1), ("3", -1)],
                       "3": [("L2", 1), ("L4", -1)], "L4": [("3", 1), ("5", -1)], "5": [("L4", 1), ("5", -1)]}


def test_capacitors_before_correction():
    table = {row["name"]: row for row in ladder.capacitors(lpf3(), GM, 1e6)}
    assert table["C1"]["target"] == pytest.approx(1.1967 * GM / (2 * math.pi * 1e6), rel=1e-4)
    assert table["C1"]["target"] * 1e12 == pytest.approx(6.095, abs=5e-4)
    assert table["CL2"]["target"] * 1e12 == pytest.approx(4.864, abs=5e-4)
    assert table["C3"]["target"] == pytest.approx(table["C1"]["target"], rel=1e-9)
    assert table["C2"]["target"] * 1e12 == pytest.approx(1.0756, abs=5e-4)
    assert table["C2"]["nodes"] == ["1", "3"] and table["C2"]["kind"] == "bridge"
    assert [row["name"] for row in ladder.capacitors(prototype.synthesize("butterworth", 3), GM, 1e6)] == \
        ["C1", "CL2", "C3"]


# reference paper comparison

def test_paper_ratios_of_lpf3_hold():
    rows = ladder.check_paper(ladder.paper_ratios(lpf3()))
    found = {row["ratio"]: row for row in rows}
    assert found["C2:C1"]["ladder"] == pytest.approx(0.1765, abs=5e-5)
    assert found["C2:C1"]["paper"] == pytest.approx(0.1667, abs=5e-5)
    assert abs(found["C1:C3"]["deviation"]) < 0.01 and abs(found["CL2:C1"]["deviation"]) < 0.01


def scaled(element, factor):
    ladder_ = lpf3()
    values = {"c1": ladder_.shunt[0], "c3": ladder_.shunt[1], "l2": ladder_.series[0], "c2": ladder_.bridge[0]}
    values[element] *= factor
    return prototype.Prototype(ladder_.kind, 3, ladder_.ripple, ladder_.attenuation, (values["c1"], values["c3"]),
                               (values["l2"],), (values["c2"],), ladder_.zeros, ladder_.stop_edge)


def paper(name):
    return ladder.PAPER[name]


# factors that put each ratio just inside and just past its bound
@pytest.mark.parametrize("element, factor, ratio", [
    ("c3", 1 / 1.0099, None), ("c3", 1 / 1.0101, "C1:C3"), ("c3", 1 / 0.9899, "C1:C3"),
    ("l2", (paper("CL2") / paper("C1")) * 1.0099 / (0.9550174 / 1.1967188), None),
    ("l2", (paper("CL2") / paper("C1")) * 1.0101 / (0.9550174 / 1.1967188), "CL2:C1"),
    ("l2", (paper("CL2") / paper("C1")) * 0.9899 / (0.9550174 / 1.1967188), "CL2:C1"),
    ("c2", (paper("C2") / paper("C1")) * 1.0699 / (0.2111900 / 1.1967188), None),
    ("c2", (paper("C2") / paper("C1")) * 1.0701 / (0.2111900 / 1.1967188), "C2:C1"),
    ("c2", (paper("C2") / paper("C1")) * 0.9299 / (0.2111900 / 1.1967188), "C2:C1"),
])
def test_paper_bounds(element, factor, ratio):
    rows = ladder.paper_ratios(scaled(element, factor))
    if ratio is None:
        ladder.check_paper(rows)
    else:
        with pytest.raises(ladder.LadderError, match=f"^{ratio} is"):
            ladder.check_paper(rows)


def test_paper_comparison_needs_order_3():
    with pytest.raises(ladder.LadderError, match="^order:"):
        ladder.paper_ratios(prototype.synthesize("elliptic", 5, 0.1, 50))


def test_a_nan_ratio_fails():
    rows = ladder.paper_ratios(lpf3())
    rows[0]["deviation"] = NAN
    with pytest.raises(ladder.LadderError, match="C1:C3"):
        ladder.check_paper(rows)


# units and the unit choice

def parasitic_table(values):
    return {node: {corner: {"c_p": value, "c_n": value, "g_p_edge": 0.0, "g_n_edge": 0.0}
                   for corner, value in corners.items()} for node, corners in values.items()}


def flat(value, corners=("tt", "ss_cold")):
    return parasitic_table({node: {corner: value for corner in corners} for node in ("1", "L", "3")})


def test_counts_share_the_mean_of_c1_and_c3():
    table = ladder.design(lpf3(), GM, 1e6, parasitic_table({"1": {"tt": 0.4e-12}, "L": {"tt": 0.4e-12},
                                                             "3": {"tt": 0.6e-12}}), {"tt": 0.1e-12}, {"tt": 1.0})
    rows = {row["name"]: row for row in table}
    mean = (rows["C1"]["drawn"] + rows["C3"]["drawn"]) / 2
    assert rows["C1"]["units"] == rows["C3"]["units"] == round(mean / 0.1e-12)
    assert rows["C1"]["drawn"] - rows["C3"]["drawn"] == pytest.approx(0.2e-12, rel=1e-9)
    # the total error of node 1 is below and that of node 3 above by half the difference
    assert rows["C1"]["error"]["tt"] < 0 < rows["C3"]["error"]["tt"]
    assert rows["CL2"]["units"] == round(rows["CL2"]["drawn"] / 0.1e-12)
    assert rows["C2"]["drawn"] == rows["C2"]["target"]


def test_a_capacitor_eaten_by_its_parasitics_fails():
    with pytest.raises(ladder.LadderError, match="is left to draw"):
        ladder.design(lpf3(), GM, 1e6, flat(6.1e-12, ("tt",)), {"tt": 0.1e-12}, {"tt": 1.0})


def test_corner_errors_follow_the_sizings_gm():
    units = {"tt": 0.1e-12, "ss_cold": 0.11e-12}
    same = ladder.design(lpf3(), GM, 1e6, flat(0.4e-12), units, {"tt": 1.0, "ss_cold": 1.1})
    other = ladder.design(lpf3(), GM, 1e6, flat(0.4e-12), units, {"tt": 1.0, "ss_cold": 1.0})
    bridge = [row for row in same if row["name"] == "C2"][0]
    assert bridge["error"]["ss_cold"] == pytest.approx(bridge["error"]["tt"], abs=1e-12)
    assert [row for row in other if row["name"] == "C2"][0]["error"]["ss_cold"] == \
        pytest.approx((1 + bridge["error"]["tt"]) * 1.1 - 1, rel=1e-9)


def unit_values(errors):
    return {side: {"tt": value, "ss_cold": value} for side, value in errors.items()}


def test_choose_unit_takes_the_least_worst_error_in_both_orders():
    parasitic = flat(0.4e-12)
    scales = {"tt": 1.0, "ss_cold": 1.0}
    # C2 is 1.0756 pF: 0.1 pF units round it by 0.4 %, 0.09 pF units by 0.4 % as well but C1 and C3 worse
    values = {6.0: 0.1e-12, 7.0: 0.0911e-12}
    first, rows = ladder.choose_unit(lpf3(), GM, 1e6, parasitic, unit_values(values), scales)
    second, _ = ladder.choose_unit(lpf3(), GM, 1e6, parasitic, unit_values(dict(reversed(values.items()))), scales)
    worst = {row["side"]: row["worst_error"] for row in rows}
    assert first == second == min(worst, key=worst.get)
    assert worst[6.0] != worst[7.0]


def test_choose_unit_refuses_too_few_bridge_units():
    parasitic = flat(0.4e-12)
    scales = {"tt": 1.0, "ss_cold": 1.0}
    # 1.0756 pF in units of 0.3 pF is 4 units (allowed), in units of 0.31 pF 3 units
    side, rows = ladder.choose_unit(lpf3(), GM, 1e6, parasitic, unit_values({10.0: 0.3e-12, 11.0: 0.31e-12}),
                                    scales)
    assert side == 10.0 and [row["allowed"] for row in rows] == [True, False]
    with pytest.raises(ladder.LadderError, match="4 units"):
        ladder.choose_unit(lpf3(), GM, 1e6, parasitic, unit_values({11.0: 0.31e-12}), scales)


@pytest.mark.parametrize("value, message", [(0.04e-12, "0.0400 pF at tt"), (1.6e-12, "1.6000 pF at tt"),
                                            (NAN, "nan pF at tt")])
def test_parasitics_outside_their_range_fail(value, message):
    table = flat(0.4e-12)
    table["L"]["tt"]["c_n"] = value
    with pytest.raises(ladder.LadderError, match=f"wire N of node L has {message}"):
        ladder.check_parasitics(table)


def test_parasitics_inside_their_range_pass():
    table = flat(0.4e-12)
    table["1"]["tt"]["c_p"], table["3"]["ss_cold"]["c_n"] = 0.051e-12, 1.49e-12
    assert ladder.check_parasitics(table) is table


# the stored ladder

def built():
    return json.loads(BUILT.read_text())


def test_built_sizing_holds_the_ladder_of_lpf3():
    sized = sizingfile.load(BUILT)
    entry = ladder.check(sized, spec.load(ROOT / "specs" / "lpf3.yaml"))
    assert entry["nodes"] == ("1", "L", "3")
    assert ladder.report(sized).startswith("# Ladder and capacitors")


def test_a_ladder_of_another_specification_fails():
    sized = sizingfile.load(BUILT)
    other = spec.load(ROOT / "tests" / "cases" / "spec" / "elliptic5.yaml")
    with pytest.raises(ladder.LadderError, match="^order:"):
        ladder.check(sized, other)


def test_an_edited_element_fails():
    data = built()
    data["ladder"]["prototype"]["bridge"][0] *= 1.001
    with pytest.raises(ladder.LadderError, match="bridge elements"):
        ladder.check(sizingfile.Sizing(data), spec.load(ROOT / "specs" / "lpf3.yaml"))


def test_an_edited_connection_fails():
    data = built()
    data["ladder"]["connections"][6]["sign"] = 1
    with pytest.raises(ladder.LadderError, match="connection table"):
        ladder.check(sizingfile.Sizing(data), spec.load(ROOT / "specs" / "lpf3.yaml"))


EDITS = {
    "no ladder prototype": (lambda entry: entry.pop("prototype"), "ladder has no prototype"),
    "nan element": (lambda entry: entry["prototype"]["shunt"].__setitem__(0, NAN), "prototype shunt 1 is nan"),
    "infinite gm": (lambda entry: entry.update(gm=INF), "ladder gm is inf"),
    "no connections": (lambda entry: entry.pop("connections"), "ladder has no connections"),
    "sign of 2": (lambda entry: entry["connections"][1].update(sign=2), "sign is 2, not 1 or -1"),
    "node corner missing": (lambda entry: entry["parasitics"]["L"].pop("ss_hot"),
                            "parasitics node L has no row at corner ss_hot"),
    "node corner extra": (lambda entry: entry["parasitics"]["L"].update(nokit_hot=entry["parasitics"]["L"]["tt"]),
                          "parasitics node L has a row at corner nokit_hot"),
    "nan parasitic": (lambda entry: entry["parasitics"]["3"]["tt"].update(c_p=NAN), "node 3 at tt c_p is nan"),
    "unit corner missing": (lambda entry: entry["unit"]["corners"].pop("ff_cold"),
                            "unit corners has no row at corner ff_cold"),
    "negative unit": (lambda entry: entry["unit"]["corners"].update(tt=-1e-13), "unit at tt is -1e-13"),
    "no units": (lambda entry: entry["capacitors"][0].pop("units"), "(C1) has no units"),
    "zero units": (lambda entry: entry["capacitors"][0].update(units=0), "(C1) units is 0"),
    "error corner extra": (lambda entry: entry["capacitors"][3]["error"].update(nokit_hot=0.0),
                           "(C2) error has a row at corner nokit_hot"),
    "unknown node": (lambda entry: entry["capacitors"][3].update(nodes=["1", "5"]), "are not nodes of the ladder"),
    "no wiring": (lambda entry: entry.pop("wiring"), "ladder has no wiring"),
    "negative sense": (lambda entry: entry.update(sense=-1e-15), "ladder sense is negative"),
}


@pytest.mark.parametrize("name", EDITS)
def test_an_edited_ladder_fails_to_load(name):
    change, message = EDITS[name]
    data = built()
    change(data["ladder"])
    with pytest.raises(sizingfile.SizingFileError) as error:
        flow.checked(data)
    assert message in str(error.value)


# the second simulation: an ideal gm-C ladder in ngspice against the prototype

def ideal_deck(prototype_, rows, folder, gm=GM, band_edge=1e6):
    sweep = f"dec 100 {0.01 * band_edge} {10 * band_edge}"
    return measure.read_columns(ideal_ladder.run(prototype_, rows, folder, [sweep], gm=gm, band_edge=band_edge))


def worst_db(prototype_, rows, folder):
    frequency, gain = ideal_deck(prototype_, rows, folder)
    expected = 20 * np.log10(np.abs(prototype_.response(frequency / 1e6)))
    assert len(frequency) == 301 and frequency[0] == pytest.approx(1e4) and frequency[-1] == pytest.approx(1e7)
    return float(np.max(np.abs(gain - expected)))


CASE_SPECS = {"lpf3": ROOT / "specs" / "lpf3.yaml", "elliptic5": CASES / "spec" / "elliptic5.yaml"}


@pytest.mark.parametrize("name", CASE_SPECS)
def test_ideal_ladder_reproduces_the_prototype(name, tmp_path):
    ladder_ = prototype.from_spec(spec.load(CASE_SPECS[name]))
    assert worst_db(ladder_, ladder.connections(ladder_), tmp_path) < 0.05


@pytest.mark.parametrize("name", CASE_SPECS)
def test_ideal_ladder_with_a_crossed_pair_fails(name, tmp_path):
    ladder_ = prototype.from_spec(spec.load(CASE_SPECS[name]))
    rows = ladder.connections(ladder_)
    # the gyrator pair from the last node back to the one before it
    rows[-1]["sign"] = -rows[-1]["sign"]
    assert worst_db(ladder_, rows, tmp_path) > 0.05


# the node bench at the band edge

TOXE = 4.148e-9
COX = 3.9 * 8.854e-12 / TOXE


def node_run(node, folder, load=0.0, gates=True, monkeypatch=None):
    sized = sizingfile.load(BUILT).to_dict()
    corner = kit.corner("tt")
    i0 = sized["corners"]["tt"]["i0"]
    sets = divider.nodesets(node, sized, corner, i0, Path(folder) / "nodeset")
    if not gates:
        original = divider.gate_instance

        def held(name):
            (instance_, cell, nets), outputs, copied = original(name)
            return (instance_, cell, ["hold" if net in ("np", "nn") else net for net in nets]), outputs, copied
        monkeypatch.setattr(divider, "gate_instance", held)
    ratio = sized["dividers"]["nodes"][node]["ratio"]
    return divider.node_figures(node, divider.NODE_CELLS[node], sized, corner, i0, ratio, folder, sets, load, 1e6)


def test_node_bench_capacitance_against_a_known_load(tmp_path):
    small = node_run("3", tmp_path / "small", load=0.2e-12)
    large = node_run("3", tmp_path / "large", load=1.2e-12)
    for wire in ("c_p", "c_n"):
        assert large[wire] - small[wire] == pytest.approx(1.0e-12, rel=5e-3)


def test_gates_of_the_next_cell_against_two_thirds_w_l_cox(tmp_path, monkeypatch):
    sized = built()
    size = sized["devices"]["in"]
    # M1A and M1B of gmcell_2out have their gates on VL, and its source node is quiet for a differential drive
    hand = 2 / 3 * COX * 2 * size["units"] * size["w"] * size["l"] * 1e-12
    with_gates = node_run("L", tmp_path / "with", monkeypatch=monkeypatch)
    without = node_run("L", tmp_path / "without", gates=False, monkeypatch=monkeypatch)
    assert with_gates["c_p"] - without["c_p"] == pytest.approx(hand, rel=0.15)


def test_node_bench_without_a_band_edge_is_unchanged(tmp_path, monkeypatch):
    decks = []
    monkeypatch.setattr(spice, "run", lambda deck, folder, wanted=(): decks.append(deck) or {
        "g_p": 1e-8, "g_n": 1e-8, "vb_error": 0.0, "imbalance": 0.0, "servo": 0.5, "c_p": 4e-13, "c_n": 4e-13})
    sized = built()
    corner = kit.corner("tt")
    divider.node_figures("1", "nicdiv1", sized, corner, 3e-6, 0.05, tmp_path)
    divider.node_figures("1", "nicdiv1", sized, corner, 3e-6, 0.05, tmp_path, band_edge=1e6)
    plain, edge = decks
    assert "c_p" not in plain and "t1_gates" not in plain
    assert "xt1_gates np nn hold" in edge and 'echo "c_p = $&cp"' in edge
    assert set(plain.splitlines()) <= set(edge.splitlines())


def test_node_bench_without_its_capacitance_fails(tmp_path, monkeypatch):
    monkeypatch.setattr(spice, "run", lambda deck, folder, wanted=(): {
        "g_p": 1e-8, "g_n": 1e-8, "vb_error": 0.0, "imbalance": 0.0, "servo": 0.5, "c_p": 4e-13})
    with pytest.raises(divider.DividerError, match="printed no c_n"):
        divider.node_figures("1", "nicdiv1", built(), kit.corner("tt"), 3e-6, 0.05, tmp_path, band_edge=1e6)


def test_report_keeps_its_order_for_any_order_of_the_tables():
    data = built()
    entry = data["ladder"]
    reordered = copy.deepcopy(data)
    reordered["ladder"]["parasitics"] = {node: dict(reversed(list(entry["parasitics"][node].items())))
                                         for node in reversed(list(entry["parasitics"]))}
    reordered["ladder"]["unit"]["corners"] = dict(reversed(list(entry["unit"]["corners"].items())))
    assert list(reordered["ladder"]["parasitics"]) != list(entry["parasitics"])
    assert ladder.report(sizingfile.Sizing(reordered)) == ladder.report(sizingfile.Sizing(data))


def test_the_wires_are_measured_with_a_provisional_averager_and_amplifier_before_they_are_sized():
    sized = sizingfile.load(BUILT).to_dict()
    early = {key: value for key, value in sized.items() if key not in ("vbdiv", "cmfb", "bias")}
    early["devices"] = {role: size for role, size in sized["devices"].items()
                        if role not in netlist.ROLES[netlist.AVERAGER] + netlist.ROLES["cmfb"]}
    loaded, loads = ladder.wire_cells(early)
    assert loaded["devices"]["vtail"]["units"] == ladder.PROVISIONAL_TAIL
    assert all(role in loaded["devices"] for role in netlist.ROLES["cmfb"])
    assert "vtail" not in early["devices"]
    attached, feeds, sets = loads("L")(2e-6)
    assert [cell for _, cell, _ in attached] == ["cmfb", netlist.AVERAGER]
    assert feeds == [("icm", pytest.approx(ladder.PROVISIONAL_RATIO * 2e-6))] and sets == {"vf": sized["vcm"]}


def test_a_sized_averager_and_amplifier_are_measured_as_sized():
    sized = sizingfile.load(BUILT).to_dict()
    loaded, loads = ladder.wire_cells(sized)
    assert loaded["devices"]["vtail"] == sized["devices"]["vtail"]
    attached, feeds, _ = loads("1")(3e-6)
    assert feeds == [("icm", pytest.approx(sized["cmfb"]["ratio"] * 3e-6))]
    assert ("avg", netlist.AVERAGER, ["np", "nn", "vf", "it", "vdd", "vss"]) in attached
