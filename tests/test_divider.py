import json
import re
from pathlib import Path

import pytest

from cliffgm import characterise, divider, kit, netlist, sizingfile, spice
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


def test_solve_settles_on_a_curve_where_plain_regula_falsi_stalls():
    # one end of the bracket never moves on this convex curve, so without the halving the steps crawl
    calls = []

    def evaluate(ratio):
        calls.append(ratio)
        return (0.1 / ratio) ** 3 - 1
    ratio = divider.solve(evaluate)
    assert abs((0.1 / ratio) ** 3 - 1) < 100 * divider.TOLERANCE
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

def row(net=0.5, vb_error=-0.5e-3, margin=0.2, device="MTA", net_n=None, gm_id=9.0, margin_high=0.2):
    return {"node_p": 1.5, "node_n": 1.5, "net_p": net, "net_n": net if net_n is None else net_n,
            "vb_error": vb_error, "gm": 1e-6, "id": 1e-7, "gm_id": gm_id, "it": 1e-7, "margin": margin,
            "device": device, "margin_high": margin_high, "device_high": "MTB", "imbalance": 1e-9, "servo": 0.5}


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
    ({"margin_high": 0.0499}, "margin"),
    ({"margin_high": 0.0501}, None),
    ({"gm_id": 16.01}, "gm_id"),
    ({"gm_id": 15.99}, None),
])
def test_check_limits(worst, key):
    failures = divider.check(result(**worst))
    if key is None:
        assert failures == []
    else:
        assert [name for name, _ in failures] == [f"plan:divider:node_L:{key}"]
        assert "ff_cold" in failures[0][1]


@pytest.mark.parametrize("value, fails", [(10.01, True), (9.99, False)])
def test_check_holds_gm_id_at_tt(value, fails):
    checked = result()
    checked["dividers"]["nodes"]["L"]["corners"]["tt"]["gm_id"] = value
    assert [name for name, _ in divider.check(checked)] == (["plan:divider:node_L:gm_id"] if fails else [])


def test_the_fixture_has_no_window():
    assert divider.check(result(node="pair", net=2.0)) == []


@pytest.mark.parametrize("net_p, net_n", [(0.5, -0.3), (-0.3, 0.5)])
def test_a_negative_wire_fails_beside_a_positive_one(net_p, net_n):
    failures = divider.check(result(net=net_p, net_n=net_n))
    assert [name for name, _ in failures] == ["plan:divider:node_L:window"]
    wire = "P" if net_p < 0 else "N"
    assert f"wire {wire} of node L is over-cancelled at ff_cold (-0.300 % of Gm)" in failures[0][1]


@pytest.mark.parametrize("net_p, net_n", [(0.5, 1.2), (1.2, 0.5)])
def test_a_wire_over_the_window_fails_beside_one_inside(net_p, net_n):
    failures = divider.check(result(net=net_p, net_n=net_n))
    wire = "P" if net_p > 1 else "N"
    assert failures == [("plan:divider:node_L:window", f"wire {wire} of node L keeps +1.200 % of Gm at ff_cold, "
                         "above 1 %")]


def test_wire_percent_keeps_each_wire():
    assert divider.wire_percent({"g_p": 0.32e-6, "g_n": -0.16e-6}, GM) == pytest.approx((1.0, -0.5))
    with pytest.raises(KeyError):
        divider.wire_percent({"g_p": 0.16e-6}, GM)


def test_the_solver_judges_the_least_wire():
    assert divider.lowest([0.5, -0.3, 0.9]) == pytest.approx(-0.3 - 100 * divider.FLOOR)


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
        "alone": divider.input_figures(sized, tt(), i0, ratio, 0.0, folder / "alone", cell="nicdiv"),
    }


def test_impedance_against_the_hand_value(typical):
    figures = typical["impedance"]
    assert figures["z"] < 0
    assert figures["z"] == pytest.approx(-4 / figures["gm"], rel=0.05)
    divider.check_impedance(figures)


def test_nic_takes_half_its_gm_off_each_wire(typical):
    plain, nic = typical["plain"], typical["nic"]
    gm, _ = divider.transistor_gm(nic, typical["sized"], "nicdiv")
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


def test_the_grid_holds_every_frequency_of_the_list():
    found = divider.grid([1e5, 3e5, 8.5e5, 2e6], 5e4)
    assert found == {"start": 1e5, "stop": 2e6, "count": 39, "indices": [0, 4, 15, 38]}
    # a point within the agreement of its grid frequency is on it, one just past it is not
    assert divider.grid([1e5, 3e5 * (1 + 0.9e-9)], 5e4)["indices"] == [0, 4]
    with pytest.raises(DividerError, match="lies off the grid of 50000 Hz"):
        divider.grid([1e5, 3e5 * (1 + 1.1e-9)], 5e4)


@pytest.mark.parametrize("frequencies, step", [([1e5, 3.2e5], 5e4), ([3e5, 1e5], 5e4), ([1e5, 1e5], 5e4),
                                               ([1e5, 3e5], 0.0), ([1e5, 3e5], None)])
def test_a_list_off_its_grid_fails(frequencies, step):
    with pytest.raises(DividerError):
        divider.grid(frequencies, step)


def test_the_node_bench_with_the_filter_cells_and_a_list_of_frequencies(monkeypatch, tmp_path):
    decks = []

    def run(deck, folder, wanted=()):
        decks.append(deck)
        return {"g_p": 1e-7, "g_n": 1e-7, "vb_error": 0.0, "imbalance": 0.0, "servo": 1.0, "c_p": 1e-13,
                "c_n": 1e-13}
    monkeypatch.setattr(divider.spice, "run", run)
    nets = (["itin_idle", "it1_idle", "it", "it3_idle", "icm1_idle", "icm", "icm3_idle"],
            [("itin_idle", {"units": 2, "w": 4.0, "l": 4.0})])
    sized = sizingfile.load(CASES / "sizing_lpf3.json")
    divider.node_figures("L", "nicdiv", sized, tt(), 3.2e-6, 0.02, tmp_path, frequencies=[1e5, 1e6, 2e6],
                         step=5e4, attached=[("cm", "cmfb", ["np", "nn", "hold", "cmsense", "icm", "vdd", "vss"])],
                         bias_nets=nets)
    deck = decks[0]
    assert "ac lin 39 100000.0 2000000.0\n" in deck and "let cp = cps[18]\n" in deck
    assert 'echo "g_n.2 = $&gn"\n' in deck and 'echo "at.1 = $&fpoint"\n' in deck
    assert "xcm np nn hold cmsense icm vdd vss cmfb\n" in deck and ".subckt cmfb " in deck
    assert "xbias ibias vbp itin_idle it1_idle it it3_idle icm1_idle icm icm3_idle vdd vss bias\n" in deck
    assert "xlitin_idle_1 itin_idle itin_idle vss vss" in deck
    # the bias cell feeds IT and VBP, so neither the ideal It source nor the VBP diode is there
    assert "iit " not in deck and "xref" not in deck
    # the gates of the node's own cell are on the wires, as at the band edge
    assert "xtl_gates np nn hold" in deck


def test_margins_need_every_device():
    figures = {f"{name.lower()}.{key}": 0.5 for name in divider.NMOS + divider.PMOS for key in ("vds", "vdsat")}
    assert set(divider.margins(figures)) == set(divider.NMOS + divider.PMOS)
    for name in ("MR2", "MTD", "MPD"):
        partial = {key: value for key, value in figures.items() if not key.startswith(name.lower() + ".")}
        with pytest.raises(DividerError, match=f"no operating point of {name}"):
            divider.margins(partial)


def op_figures(sized, margin=0.2, gm=1e-6, current=1e-7):
    """Divider figures that margins reads, every device with the same margin, and the gm and ID of the whole
    transistor under names that fake_transistor returns."""
    figures = {f"{name.lower()}.{key}": value for name in divider.NMOS + divider.PMOS
               for key, value in (("vds", 0.3 + margin), ("vdsat", 0.3))}
    figures.update({"fake.gm": gm, "fake.id": current})
    return figures


@pytest.fixture
def fake_transistor(monkeypatch):
    monkeypatch.setattr(divider, "transistor_gm", lambda figures, sized, cell: (figures["fake.gm"], figures["fake.id"]))


def fake_input(errors, follows, gm_ids=None, margins=None):
    def input_figures(sized, corner, i0, ratio, swing, folder, cell=divider.INPUT_CELL):
        figures = op_figures(sized, margin=(margins or {}).get(ratio, 0.2),
                             gm=(gm_ids or {}).get(ratio, 9.0) * 1e-7)
        figures.update({"vb_error": errors[ratio] * (1.1 if corner.name == "ss_hot" else 1.0),
                        "vb_follow": follows[ratio]})
        return figures
    return input_figures


@pytest.mark.parametrize("order", [("tt", "ss_hot"), ("ss_hot", "tt")])
def test_input_divider_reports_its_worst_corner_in_either_order(monkeypatch, tmp_path, order, fake_transistor):
    def input_figures(sized, corner, i0, ratio, swing, folder, cell=divider.INPUT_CELL):
        slow = corner.name == "tt"
        figures = op_figures(sized, margin=0.1 if corner.name == "ss_hot" else 0.3)
        figures.update({"vb_error": (-1.5e-3 if corner.name == "ss_hot" else 0.5e-3), "vb_follow": 0.75 if slow else 0.9})
        return figures
    monkeypatch.setattr(divider, "input_figures", input_figures)
    corners = [kit.corner(name) for name in order]
    result = divider.size_input(sizing(), corners, {"tt": 3.2e-6, "ss_hot": 4.8e-6}, tmp_path, 1)
    assert result["ratio"] == divider.INPUT_RATIOS[0]
    assert (result["worst"]["corner"], result["slowest"]["corner"], result["tight"]["corner"]) == \
        ("ss_hot", "tt", "ss_hot")


RATIOS = divider.INPUT_RATIOS


@pytest.mark.parametrize("errors, follows, gm_ids, margins, chosen", [
    # VB follows better as It rises: the least ratio whose follow holds wins, though a large one misses VB
    ({ratio: 3e-3 if ratio == RATIOS[-1] else 0.5e-3 for ratio in RATIOS},
     dict(zip(RATIOS, (0.5, 0.6, 0.706, 0.708, 0.8, 0.85, 0.9, 0.9, 0.9, 0.9, 0.9, 0.9))), None, None, RATIOS[3]),
    # a ratio just past the VB limit is skipped, and the next one up wins
    ({ratio: 1.83e-3 if ratio == RATIOS[0] else 1e-3 for ratio in RATIOS}, {ratio: 0.9 for ratio in RATIOS}, None,
     None, RATIOS[1]),
    ({ratio: 1.81e-3 for ratio in RATIOS}, {ratio: 0.9 for ratio in RATIOS}, None, None, RATIOS[0]),
    # gm/ID falls as It rises, and the least ratio at or under 10 wins
    ({ratio: 1e-3 for ratio in RATIOS}, {ratio: 0.9 for ratio in RATIOS},
     dict(zip(RATIOS, (12.0, 11.0, 10.01, 9.99, 9.0, 8.0, 7.0, 6.5, 6.0, 5.5, 5.0, 4.5))), None, RATIOS[3]),
    # a margin just under the limit is refused
    ({ratio: 1e-3 for ratio in RATIOS}, {ratio: 0.9 for ratio in RATIOS}, None,
     {ratio: 0.0499 if ratio in RATIOS[:5] else 0.0501 for ratio in RATIOS}, RATIOS[5]),
])
def test_input_divider_takes_the_least_passing_ratio(monkeypatch, tmp_path, errors, follows, gm_ids, margins, chosen,
                                                    fake_transistor):
    monkeypatch.setattr(divider, "input_figures", fake_input(errors, follows, gm_ids, margins))
    corners = [kit.corner("tt"), kit.corner("ss_hot")]
    result = divider.size_input(sizing(), corners, {"tt": 3.2e-6, "ss_hot": 4.8e-6}, tmp_path, 1)
    assert result["ratio"] == chosen
    assert result["worst"]["corner"] == "ss_hot"


def test_input_divider_fails_when_no_ratio_passes(monkeypatch, tmp_path, fake_transistor):
    errors = {ratio: 1e-3 for ratio in RATIOS}
    follows = {ratio: 0.7 for ratio in RATIOS}
    monkeypatch.setattr(divider, "input_figures", fake_input(errors, follows))
    with pytest.raises(DividerError, match="at no It / I0"):
        divider.size_input(sizing(), [kit.corner("tt")], {"tt": 3.2e-6}, tmp_path, 1)


def input_entry(vb_error=-0.5e-3, vb_follow=0.82, gm_id_tt=9.0, gm_id=12.0, margin=0.2):
    return {"ratio": 0.0125, "worst": {"corner": "sf_cold", "swing": -0.1, "vb_error": vb_error},
            "slowest": {"corner": "ss_hot", "swing": 0.0, "vb_follow": vb_follow}, "gm_id_tt": gm_id_tt,
            "weakest": {"corner": "ff_cold", "swing": 0.0, "gm_id": gm_id},
            "tight": {"corner": "ss_hot", "swing": 0.0, "factor": 1.1, "margin": margin, "device": "MTA"}}


@pytest.mark.parametrize("change, failure", [
    ({"gm_id_tt": 10.01}, "gm/ID 10.0 at tt"), ({"gm_id_tt": 9.99}, None),
    ({"gm_id": 16.01}, "gm/ID 16.0 at ff_cold"), ({"gm_id": 15.99}, None),
    ({"margin": 0.0499}, "49.9 mV of VDS margin at ss_hot"), ({"margin": 0.0501}, None),
])
def test_input_check_of_inversion_and_margin(change, failure):
    entry = input_entry(**change)
    if failure is None:
        assert divider.check_input(entry) is entry
        return
    with pytest.raises(DividerError, match=failure):
        divider.check_input(entry)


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


@pytest.mark.parametrize("order", [divider.NMOS + divider.PMOS, tuple(reversed(divider.NMOS + divider.PMOS))])
def test_corner_row_takes_the_least_margin_in_either_order(monkeypatch, order):
    monkeypatch.setattr(divider, "transistor_gm", lambda figures, sized, cell: (1e-6, 1e-7))
    figures = {"g_p": 0.1e-6, "g_n": 0.2e-6, "vb_error": 1e-4, "imbalance": 1e-9, "servo": 0.6}
    for index, name in enumerate(order):
        figures[f"{name.lower()}.vds"] = 0.5 + 0.01 * index
        figures[f"{name.lower()}.vdsat"] = 0.1
    row = divider.corner_row(figures, sizing(), "nicdiv", "tt", {"tt": 3e-6}, 0.05, GM)
    assert row["device"] == order[0] and row["margin"] == pytest.approx(0.4)
    assert (row["net_p"], row["net_n"]) == pytest.approx((100 * 0.1e-6 / GM, 100 * 0.2e-6 / GM))
    assert row["gm_id"] == pytest.approx(10.0) and row["it"] == pytest.approx(0.15e-6)


@pytest.mark.parametrize("servo, imbalance, fails", [
    (0.6, 0.0099 * 3e-6, False), (0.6, 0.0101 * 3e-6, True), (0.6, -0.0101 * 3e-6, True),
    (-0.001, 0.0, True), (1.8001, 0.0, True), (1.7999, 0.0, False), (0.0, 0.0, False),
])
def test_a_servo_at_its_rail_fails(servo, imbalance, fails):
    figures = {"servo": servo, "imbalance": imbalance}
    if fails:
        with pytest.raises(DividerError, match="stand-in servo of node 1 is at its rail at tt"):
            divider.check_servo(figures, 3e-6, tt(), "1")
    else:
        assert divider.check_servo(figures, 3e-6, tt(), "1") is figures


def test_stack_gm_against_an_ac_run_of_the_whole_transistor(tmp_path):
    sized = sizing()
    for cell in ("nicdiv", "nicdiv1"):
        size = sized["devices"][divider.role(cell)]
        assert divider.netlist.stack(size) > 1
        for current in (40e-9, 150e-9):
            figures = divider.stack_bench(sized, cell, tt(), current, tmp_path / f"{cell}_{current:g}")
            units = [{key: figures[f"u{step}.{key}"] for key in ("gm", "gds", "gmbs")}
                     for step in range(divider.netlist.stack(size))]
            # the .ac run drives the gate with the source held, exactly what the chain of units works out
            assert size["units"] * divider.stack_gm(units) == pytest.approx(figures["gm"], rel=2e-3)
            # and a stack is weaker than its drain unit alone
            assert divider.stack_gm(units) < units[0]["gm"]


def test_stack_gm_of_one_unit_and_of_nothing():
    assert divider.stack_gm([{"gm": 1e-6, "gds": 1e-8, "gmbs": 2e-7}]) == 1e-6
    with pytest.raises(DividerError):
        divider.stack_gm([])
    with pytest.raises(DividerError, match="gds"):
        divider.stack_gm([{"gm": 1e-6, "gmbs": 0.0}, {"gm": 1e-6, "gds": 1e-7, "gmbs": 0.0}])


def test_stack_gm_of_two_units_by_hand():
    """The drain unit saturated (gm1, gds1, gmbs1) over a triode unit (gm2, gds2): KCL at the inner node gives
    v = (gm1 - gm2) / (gm1 + gds1 + gmbs1 + gds2), and the drain current is gm2 + gds2 v."""
    top, bottom = {"gm": 1.2e-6, "gds": 2e-9, "gmbs": 3e-7}, {"gm": 0.4e-6, "gds": 2.5e-6, "gmbs": 1e-7}
    inner = (top["gm"] - bottom["gm"]) / (top["gm"] + top["gds"] + top["gmbs"] + bottom["gds"])
    assert divider.stack_gm([top, bottom]) == pytest.approx(bottom["gm"] + bottom["gds"] * inner, rel=1e-9)


def test_candidate_geometries_run_from_short_to_long():
    found = divider.geometries()
    totals = [length * count for length, count in found]
    assert totals == sorted(totals) and len(set(totals)) == len(totals)
    assert all(length in divider.UNIT_LENGTHS and count in divider.STACKS for length, count in found)
    # of equal totals the fewest units win: 48 um is three of 16, not four of 12 or six of 8
    assert (16.0, 3) in found and (12.0, 4) not in found and (8.0, 6) not in found


# cell-level proxies of the nic_wide and div_half faults, on the built sizing

BUILT = CASES / "sizing_lpf3.json"
PROXY_CORNERS = ("tt", "ff_cold", "ss_hot")
# the nic_wide fault repeats every NIC transistor three times, so its conductance must at least come near that
WIDE_RATIO = 2.5
# VB(+A) - VB(-A) of 0.04 Vov is the odd part of VB that gives HD2 of -40 dB at a differential amplitude A
HALF_PAIR_HD2 = 0.01
INNER = re.compile(r"M[A-Z0-9]+_\d+_\d+")


def built():
    return sizingfile.load(BUILT)


def widened(text):
    """The divider with every transistor repeated three times, pairs, tails and feed, the reference diode MTD once;
    each copy of a stack gets its own inner nets."""
    lines = []
    for line in text.splitlines():
        lines.append(line)
        words = line.split()
        if not words or not words[0].startswith("X") or words[0].startswith("XMTD_"):
            continue
        for copy in (1, 2):
            nets = [f"{net}_W{copy}" if INNER.fullmatch(net) else net for net in words[1:5]]
            lines.append(" ".join([f"{words[0]}_W{copy}"] + nets + words[5:]))
    return "\n".join(lines) + "\n"


def halved(text, sized, cell):
    """The divider with half the parallel stacks of pair A (MA1 and MA2) removed."""
    size = sized["devices"][divider.role(cell)]
    series, kept = netlist.stack(size), size["units"] // 2
    return "\n".join(line for line in text.splitlines()
                     if not re.match(r"XMA[12]_(\d+) ", line)
                     or int(re.match(r"XMA[12]_(\d+) ", line)[1]) < kept * series) + "\n"


def test_the_widened_netlist_repeats_every_transistor_but_the_reference():
    sized = built()
    text = netlist.subckt("nicdiv1", sized)
    wide = widened(text)
    count = {name: len(re.findall(rf"^X{name}_", wide, re.M)) for name in divider.NMOS + divider.PMOS}
    plain = {name: len(re.findall(rf"^X{name}_", text, re.M)) for name in divider.NMOS + divider.PMOS}
    assert count == {name: plain[name] * (1 if name == "MTD" else 3) for name in plain}
    assert len(set(re.findall(r"MA1_\d+_\d+(?:_W\d)?", wide))) == 3 * len(set(re.findall(r"MA1_\d+_\d+", text)))


def test_the_halved_netlist_keeps_half_of_pair_a():
    sized = built()
    text = netlist.subckt("nicdiv", sized)
    half = halved(text, sized, "nicdiv")
    for name in ("MA1", "MA2"):
        assert 2 * len(re.findall(rf"^X{name}_", half, re.M)) == len(re.findall(rf"^X{name}_", text, re.M))
    for name in ("MB1", "MB2", "MR1", "MTA"):
        assert len(re.findall(rf"^X{name}_", half, re.M)) == len(re.findall(rf"^X{name}_", text, re.M))


@pytest.fixture(scope="module")
def proxies(tmp_path_factory):
    folder = tmp_path_factory.mktemp("proxies")
    sized = built()
    nodes = sized["dividers"]["nodes"]
    jobs = [(name, cell, node, variant) for name in PROXY_CORNERS for cell, node in (("nicdiv1", "1"), ("nicdiv", "L"))
            for variant in ("sized", "wide")]

    def one(job):
        name, cell, node, variant = job
        text = netlist.subckt(cell, sized)
        return job, divider.impedance(sized, kit.corner(name), sized["corners"][name]["i0"], nodes[node]["ratio"],
                                      folder / "z" / "_".join(job), cell, widened(text) if variant == "wide" else None)
    impedances = dict(spice.parallel(one, jobs, 4))
    entry = sized["dividers"]["input"]
    jobs = [(name, swing, variant) for name in PROXY_CORNERS for swing in (-0.1, 0.0, 0.1) for variant in ("sized", "half")]

    def vb(job):
        name, swing, variant = job
        text = netlist.subckt(entry["cell"], sized)
        figures = divider.input_figures(sized, kit.corner(name), sized["corners"][name]["i0"], entry["ratio"], swing,
                                        folder / "vb" / f"{name}_{swing:+g}_{variant}", entry["cell"],
                                        halved(text, sized, entry["cell"]) if variant == "half" else None)
        return job, figures["vb_error"]
    errors = dict(spice.parallel(vb, jobs, 4))
    for name in PROXY_CORNERS:
        print(f"{name}: VB - VCM at VL - VR = -0.1, 0, +0.1 V: sized "
              + ", ".join(f"{errors[(name, swing, 'sized')] * 1e3:+.2f}" for swing in (-0.1, 0.0, 0.1))
              + " mV, half pair " + ", ".join(f"{errors[(name, swing, 'half')] * 1e3:+.2f}" for swing in (-0.1, 0.0, 0.1))
              + " mV")
        for cell, node in (("nicdiv1", "1"), ("nicdiv", "L")):
            print(f"{name} {cell}: NIC conductance three times as wide over sized "
                  f"{impedances[(name, cell, node, 'sized')]['z'] / impedances[(name, cell, node, 'wide')]['z']:.2f}")
    return sized, impedances, errors


@pytest.mark.parametrize("name", PROXY_CORNERS)
@pytest.mark.parametrize("cell, node", [("nicdiv1", "1"), ("nicdiv", "L")])
def test_nic_three_times_as_wide_is_at_least_twice_and_a_half_as_strong(proxies, name, cell, node):
    _, impedances, _ = proxies
    sized, wide = impedances[(name, cell, node, "sized")]["z"], impedances[(name, cell, node, "wide")]["z"]
    assert sized < 0 and wide < 0
    assert sized / wide >= WIDE_RATIO


@pytest.mark.parametrize("name", PROXY_CORNERS)
def test_half_a_pair_makes_vb_move_with_the_differential_input(proxies, name):
    sized, _, errors = proxies
    limit = 4 * HALF_PAIR_HD2 * sized["corners"][name]["vov"]
    odd = {variant: errors[(name, 0.1, variant)] - errors[(name, -0.1, variant)] for variant in ("sized", "half")}
    assert abs(odd["half"]) >= limit
    assert abs(odd["sized"]) < limit / 10


@pytest.mark.parametrize("node, loaded", [("3", True), ("1", False), ("L", False)])
def test_the_load_of_the_specification_enters_node_3_alone(monkeypatch, tmp_path, node, loaded):
    sized = built().to_dict()
    decks = []

    def run(deck, folder, wanted=(), name="run"):
        decks.append(deck)
        return {"g_p": 1e-7, "g_n": 1e-7, "vb_error": 0.0, "imbalance": 0.0, "servo": 0.6}
    monkeypatch.setattr(divider.spice, "run", run)
    monkeypatch.setattr(divider, "nodesets", lambda *args: {})
    divider.sweep(node, divider.NODE_CELLS[node], sized, [tt()], {"tt": 3e-6}, 0.05, tmp_path, 1)
    load = f"cloadp np 0 {sized['spec']['load']}"
    assert (load in decks[-1]) == loaded and ("cloadn nn 0" in decks[-1]) == loaded


def test_node_sets_from_a_given_operating_point_run_nothing(monkeypatch, tmp_path):
    monkeypatch.setattr(divider.transconductors, "operating_point", lambda *args: pytest.fail("an operating point ran"))
    sets = divider.nodesets("L", built(), tt(), 3e-6, tmp_path, {"vs": 0.26, "x": 0.8})
    assert sets == {"xt1.vs": 0.26, "xt3.vs": 0.26, "xtl.vs": 0.26, "xt1.x": 0.8, "xt3.x": 0.8, "xtl.x": 0.8,
                    "vbdiv": built()["vcm"]}


# the drain current for a gm, and the choice of geometry

def power_law(monkeypatch, gm_of):
    calls = []

    def stack_bench(sized, cell, corner, current, folder):
        calls.append(current)
        return {"gm": gm_of(current), "vs": 0.3}
    monkeypatch.setattr(divider, "stack_bench", stack_bench)
    return calls


def test_current_for_settles_on_a_power_law(monkeypatch, tmp_path):
    calls = power_law(monkeypatch, lambda current: 2e-3 * current ** 0.7)
    current, found = divider.current_for(sizing(), "nicdiv", tt(), 0.8e-6, tmp_path)
    assert found == pytest.approx(0.8e-6, rel=1e-3)
    assert current == pytest.approx((0.8e-6 / 2e-3) ** (1 / 0.7), rel=2e-3)
    assert len(calls) <= divider.STACK_ITERATIONS


def test_current_for_fails_on_a_dead_transistor_and_after_its_count(monkeypatch, tmp_path):
    power_law(monkeypatch, lambda current: 0.0)
    with pytest.raises(DividerError, match="has gm 0 S"):
        divider.current_for(sizing(), "nicdiv", tt(), 0.8e-6, tmp_path)
    calls = power_law(monkeypatch, lambda current: 0.5e-6)
    with pytest.raises(DividerError, match=f"in {divider.STACK_ITERATIONS} runs"):
        divider.current_for(sizing(), "nicdiv", tt(), 0.8e-6, tmp_path)
    assert len(calls) == divider.STACK_ITERATIONS


def fake_choice(monkeypatch, gm_ids, refused=()):
    """The geometry search with gm/ID of each (unit length, stack) given, and some geometries refused."""
    monkeypatch.setattr(divider, "size_node", lambda *args, **kwargs: {"corners": {"tt": {"gm": 1e-6}}})

    def check_units(units, corners, folder, workers=7):
        if any(length in refused for _, _, length in units):
            raise divider.transconductors.SizingError("aborts")
        return units

    def current_for(trial, cell, corner, gm, folder):
        size = trial["devices"]["div"]
        return gm / gm_ids[(size["l"], size["stack"])], gm
    monkeypatch.setattr(divider.transconductors, "check_units", check_units)
    monkeypatch.setattr(divider, "current_for", current_for)


def test_choose_takes_the_shortest_geometry_just_under_the_aim(monkeypatch, tmp_path):
    found = divider.geometries()
    gm_ids = {geometry: divider.GM_ID_AIM + 0.01 for geometry in found}
    gm_ids[found[5]] = divider.GM_ID_AIM - 0.01
    gm_ids[found[7]] = divider.GM_ID_AIM - 1.0
    fake_choice(monkeypatch, gm_ids, refused=(found[3][0],))
    size, record = divider.choose("div", ("L",), sizing(), [tt()], {"tt": 3e-6}, tmp_path, 1)
    assert (size["l"], size["stack"], size["units"]) == (*found[5], divider.PARALLEL)
    assert [entry.get("refused") is not None for entry in record["tried"]] == \
        [found[index][0] == found[3][0] for index in range(6)]


def test_choose_fails_when_no_geometry_reaches_the_aim(monkeypatch, tmp_path):
    fake_choice(monkeypatch, {geometry: divider.GM_ID_AIM + 0.01 for geometry in divider.geometries()})
    with pytest.raises(DividerError, match="no divider transistor of the candidates"):
        divider.choose("div", ("L",), sizing(), [tt()], {"tt": 3e-6}, tmp_path, 1)
