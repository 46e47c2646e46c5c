import copy
import json
import math
from pathlib import Path

import pytest

from cliffgm import cmfb, kit, netlist, spice

CASE = Path(__file__).parent / "cases" / "sizing_cmfb.json"


def sizing():
    return json.loads(CASE.read_text())


def row(**changes):
    base = {"node": "L", "corner": "tt", "factor": 1.0, "i0": 2.7e-6, "ipin": 1.7e-7, "cm_offset": 0.001,
            "vb_offset": 0.001, "phase_margin": 70.0, "ugf": 2e5, "dc_gain": 20.0, "margin": 0.1, "device": "MRP",
            "neighbour_margin": 0.1, "neighbour": "t1.m4", "trim_up": 6e-7, "trim_down": 6e-7, "trim_need": 1.5e-7,
            "pole_pair": 2.4e6, "pole_mirror": 1.1e7, "pole_line": 9.8e5}
    base.update(changes)
    return base


def kinds(entry):
    return [kind for kind, _ in cmfb.failures({"rows": [entry]})]


def test_a_row_inside_every_limit_passes():
    assert kinds(row()) == []


@pytest.mark.parametrize("changes, kind", [
    ({"phase_margin": 59.9}, "phase_margin"),
    ({"pole_line": 3 * 2e5 - 1}, "poles"),
    ({"pole_pair": 3 * 2e5 - 1}, "poles"),
    ({"margin": 0.0499}, "margin"),
    ({"neighbour_margin": 0.0499}, "neighbour"),
    ({"trim_up": 1.49e-7}, "trim"),
    ({"trim_down": 1.49e-7}, "trim"),
])
def test_a_row_just_past_a_limit_fails(changes, kind):
    assert kinds(row(**changes)) == [kind]


@pytest.mark.parametrize("changes", [{"phase_margin": 60.0}, {"pole_line": 6e5}, {"margin": 0.05},
                                     {"neighbour_margin": 0.05}, {"trim_up": 1.5e-7}])
def test_a_row_on_a_limit_passes(changes):
    assert kinds(row(**changes)) == []


@pytest.mark.parametrize("first, second", [("pole_line", "pole_pair"), ("pole_pair", "pole_line")])
def test_the_slowest_pole_is_named_whichever_stage_it_is(first, second):
    message = cmfb.failures({"rows": [row(**{first: 5e5, second: 5.5e5})]})[0][1]
    assert first.split("_")[1] in message and "500 kHz" in message


def test_a_miss_is_judged_against_the_pending_list():
    sized = {"cmfb": {"rows": [row(phase_margin=50.0)]}}
    found = cmfb.check(sized)
    assert found == [("plan:cmfb:node_L:phase_margin", found[0][1])]
    with pytest.raises(cmfb.CmfbError, match="not in signoff/pending"):
        cmfb.judge(found, set())
    assert cmfb.judge(found, {"plan:cmfb:node_L:phase_margin"})[0].startswith("unmet")
    with pytest.raises(cmfb.CmfbError, match="nothing fails under it"):
        cmfb.judge([], {"plan:cmfb:node_L:phase_margin"})


def test_the_secant_finds_the_ratio_of_a_straight_line():
    ratio, points = cmfb.solve_ratio(lambda r: 2.0 * (r - 0.064))
    assert ratio == pytest.approx(0.064, abs=1e-6)
    assert len(points) >= 3


def test_a_flat_offset_stops_the_search():
    with pytest.raises(cmfb.CmfbError, match="does not move"):
        cmfb.solve_ratio(lambda r: 0.01)


def test_a_negative_ratio_stops_the_search():
    with pytest.raises(cmfb.CmfbError, match="asks for a ratio"):
        cmfb.solve_ratio(lambda r: r + 0.1)


def test_a_search_that_never_settles_fails_after_its_count():
    calls = []

    def wild(r):
        calls.append(r)
        return math.copysign(1.0, r - 0.0641) * abs(r - 0.0641) ** 0.2
    with pytest.raises(cmfb.CmfbError, match="did not settle"):
        cmfb.solve_ratio(wild, guesses=(0.05, 0.08), iterations=2)
    assert len(calls) == 4


def test_the_gate_line_mirrors_each_trim_at_one():
    assert cmfb.mirror_ratio(sizing()) == 1.0


@pytest.mark.parametrize("units, ratio", [(2, 2.0), (1, None)])
def test_a_mirror_above_two_is_refused(units, ratio):
    sized = sizing()
    sized["devices"]["cload"]["units"] = units
    if ratio is None:
        with pytest.raises(cmfb.CmfbError, match="above 2"):
            cmfb.mirror_ratio(sized)
    else:
        assert cmfb.mirror_ratio(sized) == ratio


def test_a_gate_line_of_another_length_is_refused():
    sized = sizing()
    sized["devices"]["cload"]["l"] = 2.0
    with pytest.raises(cmfb.CmfbError, match="length or type"):
        cmfb.mirror_ratio(sized)


def test_each_tail_is_its_width_and_units_over_md():
    assert cmfb.tail_multiple(sizing()) == cmfb.TAIL_MULTIPLE
    sized = sizing()
    sized["devices"]["ctail"]["units"] = 6
    assert cmfb.tail_multiple(sized) == 3
    sized["devices"]["cref"]["w"] = 1.0
    assert cmfb.tail_multiple(sized) == 6
    sized["devices"]["cref"]["l"] = 2.0
    with pytest.raises(cmfb.CmfbError, match="length or type"):
        cmfb.tail_multiple(sized)


def bias_rows(pin, corner="tt", factor=1.0):
    outputs = {name: {"ratio": pin, "current": pin * 2.7e-6} for name in ("ICM1", "ICML", "ICM3")}
    return {"rows": [{"corner": corner, "factor": factor, "outputs": outputs}]}


@pytest.mark.parametrize("share", [0.9, 1.1])
def test_md_takes_the_width_that_keeps_the_tail_on_the_delivered_current(share):
    sized = sizing()
    sized["bias"] = bias_rows(sized["cmfb"]["ratio"] * share)
    fitted = cmfb.fit(sized)
    assert fitted["devices"]["cref"]["w"] == pytest.approx(sized["devices"]["cref"]["w"] * share, abs=0.005)
    assert cmfb.fit(fitted)["devices"]["cref"]["w"] == fitted["devices"]["cref"]["w"]
    tail = fitted["cmfb"]["delivered"] * cmfb.tail_multiple(fitted)
    assert tail == pytest.approx(sized["cmfb"]["ratio"], rel=0.005)


def test_md_outside_its_widths_or_no_typical_row_fails():
    sized = sizing()
    sized["bias"] = bias_rows(sized["cmfb"]["ratio"] * 0.4)
    with pytest.raises(cmfb.CmfbError, match="outside"):
        cmfb.fit(sized)
    sized["bias"] = bias_rows(sized["cmfb"]["ratio"], corner="ss_hot")
    with pytest.raises(cmfb.CmfbError, match="no single row at tt"):
        cmfb.fit(sized)


def test_the_cell_draws_the_units_of_its_roles():
    found = netlist.devices("cmfb", sizing())
    assert len([d for d in found if d.group in ("MTP", "MTN")]) == 2 * cmfb.TAIL_MULTIPLE * len([d for d in found if d.group == "MD"])
    assert {d.group for d in found if d.model == kit.PFET} == {"MPA", "MPB", "MPO", "MPC"}


def test_a_missing_operating_point_fails():
    with pytest.raises(cmfb.CmfbError, match="no operating point of MRP"):
        cmfb.margins({"mip.vds": 0.3, "mip.vdsat": 0.1}, ("MIP", "MRP"))


def test_a_missing_capacitance_fails():
    sized = sizing()
    del sized["ladder"]["unit"]["corners"]["tt"]
    with pytest.raises(cmfb.CmfbError, match="no drawn capacitance of node L"):
        cmfb.capacitance(sized, "L", "tt")
    sized = sizing()
    sized["ladder"]["capacitors"] = [entry for entry in sized["ladder"]["capacitors"] if "L" not in entry["nodes"]]
    with pytest.raises(cmfb.CmfbError, match="no capacitor on node L"):
        cmfb.capacitance(sized, "L", "tt")


def test_the_drawn_capacitance_sums_the_node_and_bridge_units():
    sized = sizing()
    unit = sized["ladder"]["unit"]["corners"]["ss_hot"]
    counts = {entry["name"]: entry["units"] for entry in sized["ladder"]["capacitors"]}
    assert cmfb.capacitance(sized, "1", "ss_hot") == pytest.approx((counts["C1"] + counts["C2"]) * unit)
    assert cmfb.capacitance(sized, "L", "ss_hot") == pytest.approx(counts["CL2"] * unit)


def test_the_unity_gain_frequency_agrees_with_the_trim_transconductance(tmp_path):
    """Second simulation: the loop's unity-gain frequency against the trim current per volt of sense, from the DC
    trim bench, over the wire's drawn and parasitic capacitance, which the loop bench's dominant pole is."""
    sized = sizing()
    corner = kit.corner("tt")
    i0 = sized["corners"]["tt"]["i0"]
    ipin = sized["cmfb"]["ratio"] * i0
    sets = cmfb.nodesets("L", sized, corner, i0, tmp_path / "nodeset")
    loop = cmfb.loop("L", sized, corner, i0, ipin, tmp_path / "loop", sets)
    step = cmfb.trim_range("L", sized, corner, i0, ipin, tmp_path / "trim", sets, step=0.005)
    conductance = (step["up"] + step["down"]) / (2 * 0.005)
    total = cmfb.capacitance(sized, "L", "tt") + sized["ladder"]["parasitics"]["L"]["tt"]["c_p"]
    hand = conductance / (2 * math.pi * total)
    assert loop["ugf"] == pytest.approx(hand, rel=0.3)
    assert loop["phase_margin"] > 60


def test_the_load_sigma_agrees_with_separate_seeds(tmp_path):
    """Second simulation: the sigma of copies in one deck against that of one copy in each of separate runs."""
    sized = sizing()
    corner = kit.corner("tt")
    i0 = sized["corners"]["tt"]["i0"]
    together, mean = cmfb.load_sigma(sized, corner, sized["cmfb"]["trim_gate"], i0, tmp_path / "one", samples=20)
    values = []
    for seed in range(1, 21):
        deck = tmp_path / f"seed{seed}"
        values.append(cmfb.load_sigma(sized, corner, sized["cmfb"]["trim_gate"], i0, deck, samples=2,
                                      seed=seed)[1])
    import statistics
    apart = statistics.stdev(values) * math.sqrt(2) / statistics.fmean(values)
    assert 0.6 < together / apart < 1.67
    assert 0.002 < together < 0.03


def test_the_amplifier_takes_the_current_that_the_bias_cell_delivers():
    rows = [{"corner": "tt", "factor": 1.0, "outputs": {"ICM1": {"current": 1e-7}, "ICML": {"current": 2e-7},
                                                       "ICM3": {"current": 3e-7}}},
            {"corner": "tt", "factor": 1.1, "outputs": {"ICM1": {"current": 4e-7}, "ICML": {"current": 5e-7},
                                                       "ICM3": {"current": 6e-7}}}]
    current = cmfb.delivered({"bias": {"rows": rows}})
    assert [current(node, "tt", 1.0) for node in ("1", "L", "3")] == [1e-7, 2e-7, 3e-7]
    assert current("L", "tt", 1.1) == 5e-7
    with pytest.raises(cmfb.CmfbError, match="no current of ICM3 at ss_hot"):
        current("3", "ss_hot", 1.0)


def test_a_sense_on_vb_leaves_node_l_under_its_phase_margin(tmp_path, monkeypatch):
    """The design choice of a separate sense: the same amplifier with both pairs on VB of node L's divider, as the
    plan's first choice has it, against the sense on the wires, at fs_hot."""
    sized = sizing()
    corner = kit.corner("fs_hot")
    i0 = sized["corners"]["fs_hot"]["i0"]
    ipin = sized["cmfb"]["ratio"] * i0
    sets = cmfb.nodesets("L", sized, corner, i0, tmp_path / "nodeset")
    wires = cmfb.loop("L", sized, corner, i0, ipin, tmp_path / "wires", sets)
    render = spice.render

    def on_vb(template, **values):
        text = render(template, **values)
        return text.replace("xcm np nn vcm", "xcm vbdiv vbdiv vcm") if template == "cm_loop.sp" else text
    monkeypatch.setattr(spice, "render", on_vb)
    vb = cmfb.loop("L", sized, corner, i0, ipin, tmp_path / "vb", sets)
    assert wires["phase_margin"] > cmfb.PHASE_MARGIN > vb["phase_margin"]
    print(f"node L at fs_hot: {wires['phase_margin']:.1f} degrees with the wires as the sense, "
          f"{vb['phase_margin']:.1f} with VB")
