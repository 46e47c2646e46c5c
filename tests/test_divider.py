import copy
import json
from pathlib import Path

import pytest

from cliffgm import characterise, divider, kit, netlist
from cliffgm.divider import DividerError

CASES = Path(__file__).parent / "cases"
GM = 32e-6


def sizing():
    return divider.with_dividers(json.loads((CASES / "divider_sizing.json").read_text()))


def tt():
    return kit.corner("tt")


# ratio search

def test_solve_finds_the_root_of_a_falling_line():
    calls = []

    def evaluate(ratio):
        calls.append(ratio)
        return 1.0 - ratio / 0.07
    assert divider.solve(evaluate) == pytest.approx(0.07, rel=1e-3)
    assert len(calls) <= divider.ITERATIONS


def test_solve_widens_the_bracket_both_ways():
    assert divider.solve(lambda ratio: 0.3 - 50 * ratio) == pytest.approx(0.006, rel=1e-2)
    assert divider.solve(lambda ratio: 0.5 - ratio) == pytest.approx(0.5, rel=1e-2)


def test_solve_fails_when_no_ratio_reaches_the_floor():
    with pytest.raises(DividerError, match="no It / I0"):
        divider.solve(lambda ratio: 1.0)
    with pytest.raises(DividerError, match="no It / I0"):
        divider.solve(lambda ratio: -1.0)


def test_solve_stops_after_its_count():
    calls = []

    def evaluate(ratio):
        calls.append(ratio)
        return 1.0 if ratio < 0.1 else -1.0
    with pytest.raises(DividerError, match="did not settle"):
        divider.solve(evaluate)
    assert len(calls) == divider.ITERATIONS


def test_lowest_is_the_least_net_above_the_floor():
    assert divider.lowest([0.5, 0.2, 0.9]) == pytest.approx(0.2 - 100 * divider.FLOOR)
    assert divider.lowest([0.9, 0.2, 0.5]) == pytest.approx(0.2 - 100 * divider.FLOOR)
    with pytest.raises(DividerError):
        divider.lowest([])


# checks on synthetic results

def row(net=0.5, vb_error=-0.5e-3, margin=0.2, device="MTA"):
    return {"node": 1.5, "net": net, "vb_error": vb_error, "gm_id": 15.0, "it": 1e-7, "margin": margin,
            "device": device}


def result(node="L", **worst):
    rows = {"tt": row(), "ss_hot": row(net=0.8, vb_error=0.9e-3), "ff_cold": row(**worst), "fs_hot": row(net=0.2)}
    return {"dividers": {"nodes": {node: {"ratio": 0.02, "corners": rows}}}}


@pytest.mark.parametrize("worst, key", [
    ({"net": 1.001}, "window"),
    ({"net": 0.999}, None),
    ({"net": -0.001}, "window"),
    ({"net": 0.001}, None),
    ({"vb_error": 2.01e-3}, "vb"),
    ({"vb_error": -2.01e-3}, "vb"),
    ({"vb_error": -1.99e-3}, None),
    ({"margin": 0.0499}, "margin"),
    ({"margin": 0.0501}, None),
])
def test_check_limits(worst, key):
    failures = divider.check(result(**worst))
    if key is None:
        assert failures == []
    else:
        assert [name for name, _ in failures] == [f"plan:divider:node_L:{key}"]
        assert "ff_cold" in failures[0][1]


def test_the_fixture_has_no_window():
    assert divider.check(result(node="pair", net=2.0)) == []


def test_net_is_the_larger_wire_in_either_order():
    assert divider.net_percent({"g_p": 0.32e-6, "g_n": 0.16e-6}, GM) == pytest.approx(1.0)
    assert divider.net_percent({"g_p": 0.16e-6, "g_n": 0.32e-6}, GM) == pytest.approx(1.0)
    with pytest.raises(KeyError):
        divider.net_percent({"g_p": 0.16e-6}, GM)


def test_vb_check_picks_the_largest_error_of_either_sign():
    checked = result(vb_error=-2.5e-3)
    checked["dividers"]["nodes"]["L"]["corners"]["tt"]["vb_error"] = 2.2e-3
    failures = divider.check(checked)
    assert failures == [("plan:divider:node_L:vb", "VB of node L is -2.50 mV off VCM at ff_cold")]


def test_worst_picks_either_order():
    rows = {"a": {"x": 1.0}, "b": {"x": 3.0}}
    assert divider.worst(rows, "x") == ("b", 3.0)
    assert divider.worst(dict(reversed(list(rows.items()))), "x") == ("b", 3.0)
    assert divider.worst(rows, "x", largest=False) == ("a", 1.0)
    assert divider.worst(dict(reversed(list(rows.items()))), "x", largest=False) == ("a", 1.0)
    with pytest.raises(DividerError):
        divider.worst({}, "x")


def test_judge_against_the_pending_list(tmp_path):
    failures = [("plan:divider:node_1:window", "node 1 keeps 1.2 % of Gm at ss_hot")]
    lines = divider.judge(failures, {"plan:divider:node_1:window"})
    assert lines == ["unmet, listed as plan:divider:node_1:window: node 1 keeps 1.2 % of Gm at ss_hot"]
    with pytest.raises(DividerError, match="not in signoff/pending"):
        divider.judge(failures, set())
    with pytest.raises(DividerError, match="nothing fails under it"):
        divider.judge([], {"plan:divider:node_1:window"})
    pending = tmp_path / "pending"
    pending.write_text("plan:cell:lpf3   not built\nplan:divider:node_3:vb   3 mV at sf_cold\n")
    assert divider.pending_keys(pending) == {"plan:divider:node_3:vb"}
    with pytest.raises(DividerError, match="no pending list"):
        divider.pending_keys(tmp_path / "missing")


def test_impedance_check_catches_sign_and_factor_two():
    good = {"z": -4.4e6, "hand": -4.5e6}
    assert divider.check_impedance(good) is good
    with pytest.raises(DividerError, match="wrong sign"):
        divider.check_impedance({"z": 4.5e6, "hand": -4.5e6})
    with pytest.raises(DividerError, match="against -4/gm"):
        divider.check_impedance({"z": -9.0e6, "hand": -4.5e6})
    with pytest.raises(DividerError, match="against -4/gm"):
        divider.check_impedance({"z": -2.25e6, "hand": -4.5e6})


# the node bench

def test_node_1_bench_uses_t1_once_as_driver_and_load():
    instances, held = divider.bench("1")
    names = [name for name, *_ in instances]
    assert names == ["tin", "t1", "tl"]
    t1 = dict(zip(["VL", "VR", "VB", "OUT1P", "OUT1N", "OUT2P", "OUT2N", "CM1", "CM2", "VBP", "VDD", "VSS"],
                  instances[1][2]))
    assert (t1["OUT1P"], t1["OUT1N"], t1["VB"], t1["VL"], t1["CM1"]) == ("nn", "np", "vbdiv", "hold", "cmnode")
    assert t1["CM2"] == "vbp" and "t1_out2p" in held and "np" not in held


def test_node_l_bench_drives_t1_straight_and_t3_crossed():
    instances, _ = divider.bench("L")
    nets = {name: wires for name, _, wires in instances}
    assert nets["t1"][5:7] == ["np", "nn"] and nets["t3"][5:7] == ["nn", "np"]
    assert nets["tl"][2] == "vbdiv"


# real runs at tt

@pytest.fixture(scope="module")
def typical(tmp_path_factory):
    folder = tmp_path_factory.mktemp("divider")
    sized = sizing()
    i0 = sized["corners"]["tt"]["i0"]
    ratio = 0.03
    return {
        "sized": sized, "i0": i0, "ratio": ratio,
        "plain": divider.node_figures("pair", "actdiv", sized, tt(), i0, ratio, folder / "plain"),
        "nic": divider.node_figures("pair", "nicdiv", sized, tt(), i0, ratio, folder / "nic"),
        "impedance": divider.impedance(sized, tt(), i0, ratio, folder / "z"),
        "alone": divider.input_figures(sized, tt(), i0, ratio, 0.0, folder / "alone"),
    }


def test_impedance_against_the_hand_value(typical):
    figures = typical["impedance"]
    assert figures["z"] < 0
    assert figures["z"] == pytest.approx(-4 / figures["gm"], rel=0.05)
    divider.check_impedance(figures)


def test_nic_takes_half_its_gm_off_each_wire(typical):
    plain, nic = typical["plain"], typical["nic"]
    gm = nic["ma1.gm"] * typical["sized"]["devices"]["div"]["units"]
    assert plain["g_p"] > 0 and nic["g_p"] < plain["g_p"]
    assert plain["g_p"] - nic["g_p"] == pytest.approx(gm / 2, rel=0.1)


def test_plain_node_matches_the_cell_characterisation(typical, tmp_path):
    # the pair node with actdiv holds one output pair of gmcell_2out, which the characterisation bench measures
    # alone with its trim loads at the fixed-load bias rather than servoed, so the two agree only to about 10 %
    path = tmp_path / "gmcell_2out.spice"
    path.write_text(netlist.subckt("gmcell_2out", typical["sized"]))
    figures = characterise.measure(path, typical["sized"], tt(), tmp_path / "char")
    assert typical["plain"]["g_p"] == pytest.approx(figures["g_out1p"], rel=0.1)


def test_vb_agrees_between_the_node_bench_and_the_divider_alone(typical):
    assert abs(typical["nic"]["vb_error"]) < divider.VB_ERROR
    assert typical["nic"]["vb_error"] == pytest.approx(typical["alone"]["vb_error"], abs=0.2e-3)


def test_wire_conductances_are_symmetric(typical):
    for figures in (typical["plain"], typical["nic"]):
        assert figures["g_p"] == pytest.approx(figures["g_n"], rel=0.01)


def test_missing_figure_fails(monkeypatch, tmp_path):
    monkeypatch.setattr(divider.spice, "run", lambda deck, folder, wanted=(): {"g_p": 1e-7, "vb_error": 0.0})
    with pytest.raises(DividerError, match="printed no g_n"):
        divider.node_figures("L", "nicdiv", sizing(), tt(), 3.2e-6, 0.02, tmp_path)


def test_margins_need_every_device():
    with pytest.raises(DividerError, match="no operating point of MPD"):
        divider.margins({f"{name}.{key}": 0.5 for name in ("ma1", "ma2", "mta", "mtr", "mpf") for key in ("vds", "vdsat")})


def fake_input(errors, follows):
    def input_figures(sizing, corner, i0, ratio, swing, folder):
        return {"vb_error": errors[ratio] * (1.1 if corner.name == "ss_hot" else 1.0), "vb_follow": follows[ratio]}
    return input_figures


@pytest.mark.parametrize("order", [("tt", "ss_hot"), ("ss_hot", "tt")])
def test_input_divider_reports_its_worst_corner_in_either_order(monkeypatch, tmp_path, order):
    def input_figures(sizing, corner, i0, ratio, swing, folder):
        slow = corner.name == "tt"
        return {"vb_error": (-1.5e-3 if corner.name == "ss_hot" else 0.5e-3), "vb_follow": 0.75 if slow else 0.9}
    monkeypatch.setattr(divider, "input_figures", input_figures)
    corners = [kit.corner(name) for name in order]
    result = divider.size_input(sizing(), corners, {"tt": 3.2e-6, "ss_hot": 4.8e-6}, tmp_path, 1)
    assert result["ratio"] == divider.INPUT_RATIOS[-1]
    assert (result["worst"]["corner"], result["slowest"]["corner"]) == ("ss_hot", "tt")


@pytest.mark.parametrize("errors, follows, chosen", [
    # the error falls and the follow falls with It: the least ratio whose follow holds wins
    ({0.2: 3e-3, 0.1: 1e-3, 0.05: 0.8e-3, 0.025: 0.6e-3, 0.0125: 0.5e-3, 0.00625: 0.5e-3, 0.003125: 0.5e-3},
     {0.2: 0.9, 0.1: 0.85, 0.05: 0.8, 0.025: 0.708, 0.0125: 0.706, 0.00625: 0.6, 0.003125: 0.5}, 0.025),
    # a ratio just past the VB limit is skipped even when a smaller one passes
    ({0.2: 1e-3, 0.1: 1e-3, 0.05: 1e-3, 0.025: 1e-3, 0.0125: 1.83e-3, 0.00625: 1e-3, 0.003125: 1e-3},
     {ratio: 0.9 for ratio in divider.INPUT_RATIOS}, 0.003125),
    ({ratio: 1.81e-3 for ratio in divider.INPUT_RATIOS}, {ratio: 0.9 for ratio in divider.INPUT_RATIOS}, 0.003125),
])
def test_input_divider_takes_the_least_passing_ratio(monkeypatch, tmp_path, errors, follows, chosen):
    monkeypatch.setattr(divider, "input_figures", fake_input(errors, follows))
    corners = [kit.corner("tt"), kit.corner("ss_hot")]
    result = divider.size_input(sizing(), corners, {"tt": 3.2e-6, "ss_hot": 4.8e-6}, tmp_path, 1)
    assert result["ratio"] == chosen
    assert result["worst"]["corner"] == "ss_hot"


def test_input_divider_fails_when_no_ratio_passes(monkeypatch, tmp_path):
    errors = {ratio: 1e-3 for ratio in divider.INPUT_RATIOS}
    follows = {ratio: 0.7 for ratio in divider.INPUT_RATIOS}
    monkeypatch.setattr(divider, "input_figures", fake_input(errors, follows))
    with pytest.raises(DividerError, match="at no It / I0"):
        divider.size_input(sizing(), [kit.corner("tt")], {"tt": 3.2e-6}, tmp_path, 1)


def input_entry(vb_error=-0.5e-3, vb_follow=0.82):
    return {"ratio": 0.0125, "worst": {"corner": "sf_cold", "swing": -0.1, "vb_error": vb_error},
            "slowest": {"corner": "ss_hot", "swing": 0.0, "vb_follow": vb_follow}}


@pytest.mark.parametrize("vb_error, vb_follow, failures", [
    (2.01e-3, 0.82, ["+2.01 mV off the input mean at sf_cold"]),
    (-2.01e-3, 0.82, ["-2.01 mV off the input mean at sf_cold"]),
    (1.99e-3, 0.82, []),
    (-1.99e-3, 0.82, []),
    (-0.5e-3, divider.FOLLOW - 1e-4, ["follows 0.707 of the input common mode at 100 kHz at ss_hot"]),
    (-0.5e-3, divider.FOLLOW + 1e-4, []),
    (50e-3, 0.1, ["+50.00 mV off", "follows 0.100"]),
])
def test_input_check_limits(vb_error, vb_follow, failures):
    entry = input_entry(vb_error, vb_follow)
    if not failures:
        assert divider.check_input(entry) is entry
        return
    with pytest.raises(DividerError) as error:
        divider.check_input(entry)
    parts = str(error.value).split("; ")
    assert len(parts) == len(failures)
    for part, failure in zip(parts, failures):
        assert failure in part
