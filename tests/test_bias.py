import json
import os
import shutil
from pathlib import Path

import pytest

from cliffgm import bias, flow, kit, layout, netlist, sizingfile
from cliffgm.bias import BiasError
from cliffgm.sizingfile import Sizing, SizingFileError

CASES = Path(__file__).parent / "cases"
BUILT = CASES / "sizing_lpf3.json"
NAN = float("nan")
KIT = bool(os.environ.get("PDK_ROOT")) and shutil.which("ngspice") is not None


def built():
    return json.loads(BUILT.read_text())


def row(data, corner="ss_hot", factor=1.1):
    return next(entry for entry in data["bias"]["rows"] if entry["corner"] == corner and entry["factor"] == factor)


# rounding of a unit-count ratio parallel / stack, parallel even, at most 24 units: 4/5 is the greatest under 1,
# 4/3 the least over it and 2/3 the least over 1/2

@pytest.mark.parametrize("target, rounding, expected", [
    (1.0, bias.DOWN, (2, 2)),
    (1.0 - 1e-9, bias.DOWN, (4, 5)),
    (1.0 + 1e-9, bias.DOWN, (2, 2)),
    (1.0 - 1e-9, bias.UP, (2, 2)),
    (1.0 + 1e-9, bias.UP, (4, 3)),
    (0.5, bias.UP, (2, 4)),
    (0.5 + 1e-9, bias.UP, (2, 3)),
])
def test_rounding_on_each_side_of_a_step(target, rounding, expected):
    assert bias.fraction(target, rounding) == expected


def test_nearest_takes_the_closer_and_the_lower_on_a_tie():
    # 2/3 and 2/2 lie either side of 0.8 with no allowed ratio between them when only 4 units are allowed
    assert bias.fraction(0.8, bias.NEAREST, limit=4) == (2, 2)
    assert bias.fraction(0.8, bias.NEAREST, limit=4, stacks=2) == (2, 2)
    assert bias.fraction(0.74, bias.NEAREST, limit=6, stacks=3) == (2, 3)
    assert bias.fraction(0.84, bias.NEAREST, limit=6, stacks=3) == (2, 2)
    # with 4 units the ratios are 1, 2 and 4, so 1.5 is a tie
    assert bias.fraction(1.5, bias.NEAREST, limit=4) == (2, 2)
    assert bias.fraction(1.5 + 1e-9, bias.NEAREST, limit=4) == (2, 1)


def test_a_ratio_below_every_count_cannot_round_down():
    with pytest.raises(BiasError, match="no output of at most 24 units rounds"):
        bias.fraction(0.05, bias.DOWN)


@pytest.mark.parametrize("target", [NAN, 0.0, -1.0, float("inf")])
def test_a_garbled_target_fails(target):
    with pytest.raises(BiasError, match="cannot be drawn"):
        bias.fraction(target, bias.DOWN)


def test_pick_keeps_the_nearest_on_the_side_of_the_rounding():
    runs = {(2, 5): 0.0410, (2, 6): 0.0395, (2, 7): 0.0340}
    assert bias.pick(bias.DOWN, 0.0402, runs) == (2, 6)
    assert bias.pick(bias.UP, 0.0402, runs) == (2, 5)
    assert bias.pick(bias.NEAREST, 0.0402, runs) == (2, 6)
    # where no run lies on its side, the nearest of all is kept and the report shows its error
    assert bias.pick(bias.DOWN, 0.0300, runs) == (2, 7)
    with pytest.raises(BiasError, match="no counts"):
        bias.pick(bias.DOWN, 0.04, {})


def test_the_wanted_ratios_follow_the_sizing():
    data = built()
    ratios = bias.wanted(data)
    assert ratios["IT1"] == data["dividers"]["nodes"]["1"]["ratio"]
    assert ratios["ITIN"] == data["dividers"]["input"]["ratio"]
    assert ratios["ICML"] == data["cmfb"]["ratio"]
    del data["cmfb"]
    assert bias.wanted(data)["ICML"] == bias.CMFB_RATIO
    data["cmfb"] = {"ratio": 0.5}
    assert bias.wanted(data)["ICM3"] == 0.5
    data["cmfb"] = {"ratio": NAN}
    with pytest.raises(BiasError, match="ICM1"):
        bias.wanted(data)


def test_the_unit_counts_give_the_built_count_ratios():
    data = built()
    for pin, output in data["bias"]["outputs"].items():
        assert bias.count_ratio(data["bias"]["devices"], pin) == pytest.approx(output["count_ratio"], rel=1e-12)
    # MNR and MNV are equal, so VBP carries I0
    assert data["bias"]["outputs"]["VBP"]["count_ratio"] == 1.0


# a missing or garbled figure of the bench fails

def figures():
    found = {f"{pin.lower()}.current": 1e-7 for pin in bias.PINS}
    for name in bias.DEVICE_NAMES:
        found[f"{name.lower()}.vds"], found[f"{name.lower()}.vdsat"] = 0.5, 0.1
    return found


def test_read_takes_currents_and_margins():
    currents, margins = bias.read(figures(), "tt")
    assert set(currents) == set(bias.PINS) and margins["MNR"] == pytest.approx(0.4)


@pytest.mark.parametrize("key, value, message", [
    ("it1.current", None, "printed no it1.current"),
    ("itin.current", -1e-9, "ITIN delivers -1e-09 A"),
    ("mpl.vdsat", None, "no operating point of MPL"),
])
def test_read_fails_on_a_missing_or_wrong_figure(key, value, message):
    found = figures()
    if value is None:
        del found[key]
    else:
        found[key] = value
    with pytest.raises(BiasError, match=message):
        bias.read(found, "tt")


# the judge of margins and the node window

def test_the_built_bias_passes():
    assert bias.check(built()) == []


def test_a_margin_just_short_fails_and_one_just_met_passes():
    data = built()
    row(data).update(margin=0.0499, device="MNL")
    assert bias.check(data) == [("plan:bias:margin", "MNL of the bias cell has 49.9 mV of VDS margin at ss_hot, "
                                 "1.1 I0")]
    row(data).update(margin=0.05)
    assert bias.check(data) == []


@pytest.mark.parametrize("value, side", [(-0.001, "over-cancelled"), (1.001, "above 1 %")])
def test_a_wire_just_outside_the_window_fails(value, side):
    data = built()
    data["bias"]["window"]["L"]["fs_hot"]["net_n"] = value
    failures = bias.check(data)
    assert [key for key, _ in failures] == ["plan:bias:node_L:window"] and side in failures[0][1]
    with pytest.raises(BiasError, match="not in signoff/pending"):
        bias.judge(failures, set())
    assert bias.judge(failures, {"plan:bias:node_L:window"})[0].startswith("unmet, listed as")


def test_the_least_and_greatest_wire_are_found_in_either_order():
    data = built()
    rows = data["bias"]["window"]["1"]
    rows["tt"]["net_p"], rows["ss_hot"]["net_n"] = -0.2, -0.1
    assert "at tt" in bias.check(data)[0][1]
    rows["tt"]["net_p"], rows["ss_hot"]["net_n"] = -0.1, -0.2
    assert "at ss_hot" in bias.check(data)[0][1]


def test_a_stale_pending_row_fails(tmp_path):
    pending = tmp_path / "pending"
    pending.write_text("plan:bias:margin  a miss that no longer fails\n")
    with pytest.raises(BiasError, match="nothing fails under it"):
        bias.judge([], bias.pending_keys(pending))
    with pytest.raises(BiasError, match="no pending list"):
        bias.pending_keys(tmp_path / "missing")


# the bias table of the sizing file

def drop_corner(data):
    data["bias"]["rows"] = [entry for entry in data["bias"]["rows"] if entry["corner"] != "ss_cold"]


@pytest.mark.parametrize("change, message", [
    (lambda data: data.pop("dividers"), "holds a bias table but no dividers"),
    (lambda data: data["bias"].pop("window"), "bias has no window"),
    (lambda data: data["bias"]["devices"].pop("MNL"), "bias devices has no MNL"),
    (lambda data: data["bias"]["devices"]["MIT1"].update(stack=0), "MIT1 stack is 0"),
    (lambda data: data["devices"].pop("bp"), "sizes no bp device"),
    (lambda data: data["bias"]["outputs"]["IT3"].update(wanted=NAN), "output IT3 wanted is nan"),
    (lambda data: row(data)["outputs"]["ITL"].update(current=NAN), "ITL current is nan"),
    (lambda data: row(data)["outputs"]["ITL"].pop("error"), "ITL has no error"),
    (lambda data: row(data)["outputs"]["ITL"].update(error=row(data)["outputs"]["ITL"]["error"] + 0.01),
     "disagree with its current"),
    (lambda data: row(data)["margins"].pop("MPV"), "margins has no MPV"),
    (drop_corner, "rows miss ss_cold at 1 I0, ss_cold at 1.1 I0"),
    (lambda data: data["bias"]["rows"].append(dict(row(data))), "repeats an earlier row"),
    (lambda data: data["bias"]["window"]["3"].pop("ff_cold"), "window of node 3 has no row at corner ff_cold"),
    (lambda data: data["bias"]["window"].pop("L"), "window holds nodes 1, 3, not 1, L, 3"),
    (lambda data: data["bias"]["window"]["1"]["tt"].update(net_p="0.1"), "net_p is not a number"),
])
def test_a_broken_bias_table_fails(change, message):
    data = built()
    change(data)
    with pytest.raises(SizingFileError, match=message):
        flow.checked(data, kit.corners())


def test_a_corner_beyond_the_limits_file_fails():
    data = built()
    extra = json.loads(json.dumps(row(data)))
    extra["corner"] = "nokit_corner"
    data["bias"]["rows"].append(extra)
    with pytest.raises(SizingFileError, match="hold corners nokit_corner beyond the limits file"):
        flow.checked(data, kit.corners())


# netlist and layout of the cell

def test_the_netlist_repeats_units_and_stacks():
    data = built()
    text = netlist.subckt("bias", Sizing(data, corners=kit.corners()))
    assert text.splitlines()[0].split()[2:] == netlist.PORTS["bias"]
    assert " m=" not in text.lower()
    counts = data["bias"]["devices"]
    for name, entry in counts.items():
        assert sum(line.startswith(f"X{name}_") for line in text.splitlines()) == entry["parallel"] * entry["stack"]
    # the drain unit of each stack of MIT1 is on the pin, its source unit on VDD
    lines = [line.split() for line in text.splitlines() if line.startswith("XMIT1_")]
    assert sum(words[1] == "IT1" for words in lines) == counts["MIT1"]["parallel"]
    assert sum(words[3] == "VDD" for words in lines) == counts["MIT1"]["parallel"]


def test_a_bias_without_counts_fails():
    data = built()
    del data["bias"]["devices"]["MPL"]["parallel"]
    with pytest.raises(netlist.NetlistError, match="MPL of the bias cell"):
        netlist.devices("bias", data)


def test_every_mirror_keeps_its_centroid():
    plan = layout.plan("bias", Sizing(built(), corners=kit.corners()))
    assert [group.name for group in plan.groups] == ["mirror", "vbp", "tails"]
    for group in plan.groups:
        assert all(row.units[0].dummy and row.units[-1].dummy for row in group.rows)
        centre = ((group.inner[0] + group.inner[2]) / 2, None)
        ys = [row.y for row in group.rows]
        middle_y = (min(ys) + max(ys)) / 2
        for device in group.devices:
            units = [unit for unit in group.units if unit.group == device]
            x = sum(unit.x for unit in units) / len(units)
            y = sum(unit.y for unit in units) / len(units)
            assert x == pytest.approx(centre[0], abs=0.01), f"{device} of {group.name}"
            assert y == pytest.approx(middle_y, abs=0.01), f"{device} of {group.name}"


def test_two_odd_counts_have_no_common_centroid():
    assert layout.palindrome([("A", 4), ("B", 3)]) == ["A", "B", "A", "B", "A", "B", "A"]
    with pytest.raises(layout.LayoutError, match="odd counts"):
        layout.palindrome([("A", 3), ("B", 3)])


# a hand check of one delivered ratio at tt

@pytest.mark.skipif(not KIT, reason="needs ngspice and the sky130A kit")
def test_the_delivered_ratio_at_tt_is_near_its_unit_count_ratio(tmp_path):
    sized = Sizing(built(), corners=kit.corners())
    typical = kit.corner("tt")
    i0 = sized["corners"]["tt"]["i0"]
    currents, margins = bias.operating_point(sized, typical, i0, bias.x_voltage(sized, "tt", 1.0), tmp_path)
    devices = sized["bias"]["devices"]
    # ITL: MNL / MNR of I0 into MPL, and parallel / stack of one MPL unit out of MITL
    share = (devices["MNL"]["parallel"] / devices["MNR"]["parallel"] / devices["MPL"]["parallel"]
             * devices["MITL"]["parallel"] / devices["MITL"]["stack"])
    assert currents["ITL"] / i0 == pytest.approx(share, rel=0.15)
    assert currents["VBP"] / i0 == pytest.approx(1.0, rel=0.02)
    assert min(margins.values()) > bias.VDS_MARGIN
