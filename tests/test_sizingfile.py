import copy
import json
from pathlib import Path

import pytest

from cliffgm import flow, kit, sizingfile
from cliffgm.divider import DividerError
from cliffgm.sizing import SizingError
from cliffgm.sizingfile import Sizing, SizingFileError

CASES = Path(__file__).parent / "cases"
BUILT = CASES / "sizing_lpf3.json"
NAN, INF = float("nan"), float("inf")


def built():
    return json.loads(BUILT.read_text())


def test_a_built_sizing_loads_and_passes_every_check():
    sized = flow.load(BUILT)
    assert sized.names == [corner.name for corner in kit.corners()]
    assert sized.need(*sizingfile.TRANSCONDUCTOR, "dividers") is sized
    # the misses of the built design are the fixture's gm/ID and the averagers' VB error, which signoff/pending lists
    listed = flow.check(sized)
    assert listed and all(line.startswith(("unmet, listed as plan:divider:node_pair:gm_id: ",
                                           "unmet, listed as plan:vbdiv:node_")) for line in listed)
    assert flow.check(built()) == listed


def test_write_keeps_the_format(tmp_path):
    path = sizingfile.write(sizingfile.load(BUILT), tmp_path / "schema")
    assert path.read_text() == BUILT.read_text()
    assert not (tmp_path / "schema" / "sizing.md").exists()
    path = flow.write(flow.load(BUILT), tmp_path)
    assert path.read_text() == BUILT.read_text()
    # the currents of the benches come from the predictor, never from the sizer's corner estimates
    assert not (tmp_path / "i0.csv").exists()
    text = (tmp_path / "sizing.md").read_text()
    assert text.startswith("# Transconductor sizing") and "## Dividers" in text


def test_write_refuses_what_it_could_not_read(tmp_path):
    data = built()
    data["checks"][0]["ugf"] = INF
    with pytest.raises(SizingFileError, match="ugf is inf"):
        flow.write(data, tmp_path)
    del data["checks"]
    with pytest.raises(SizingFileError, match="holds no checks"):
        flow.write(data, tmp_path)
    assert not (tmp_path / "sizing.json").exists()


def test_a_sizing_is_read_only():
    sized = sizingfile.load(BUILT)
    with pytest.raises(TypeError):
        sized["vcm"] = 1.2
    with pytest.raises(TypeError):
        sized["devices"]["in"]["w"] = 3.0
    with pytest.raises(TypeError):
        sized["checks"][0]["margin"] = 0.0
    width = sized["devices"]["in"]["w"]
    copied = sized.to_dict()
    copied["devices"]["in"]["w"] = width + 1.0
    assert sized["devices"]["in"]["w"] == width
    assert copy.deepcopy(sized) is sized


@pytest.mark.parametrize("checked", [sizingfile.checked, flow.checked])
def test_checked_takes_a_path_a_table_or_a_sizing(tmp_path, checked):
    sized = sizingfile.load(BUILT)
    assert checked(sized) is sized
    assert checked(str(BUILT)).to_dict() == checked(built()).to_dict() == built()
    data = built()
    data["vcm"] = NAN
    with pytest.raises(SizingFileError, match="the sizing: vcm is nan"):
        checked(data)


@pytest.mark.parametrize("content, message", [
    (None, "no readable sizing"),
    (b"\xff\xfe\x00\x01", "not a text file"),
    (b'{"vcm": 1.1,', "not JSON"),
    (b"[1, 2]", "is not a table"),
])
def test_an_unreadable_file_fails(tmp_path, content, message):
    path = tmp_path / "sizing.json"
    if content is not None:
        path.write_bytes(content)
    for load in (sizingfile.load, flow.load):
        with pytest.raises(SizingFileError, match=message):
            load(path)
        with pytest.raises(SizingFileError, match="no readable sizing"):
            load(tmp_path)


def node(data, name="L", corner="ss_hot"):
    return data["dividers"]["nodes"][name]["corners"][corner]


# an edit of the built file and a part of the message it must give
BROKEN = [
    (lambda data: data.pop("vcm"), "sizing.json has no vcm"),
    (lambda data: data.update(vcm="1.075"), "vcm is not a number: '1.075'"),
    (lambda data: data.update(vcm=-1.075), "vcm is -1.075, not a positive number"),
    (lambda data: data.update(devices=[]), "devices is not a table"),
    (lambda data: data["devices"].pop("trim"), "sizes no trim device"),
    (lambda data: data["devices"]["in"].pop("l"), "device in has no l"),
    (lambda data: data["devices"]["in"].update(w=NAN), "device in w is nan, not a finite number"),
    (lambda data: data["devices"]["in"].update(w=0.0), "device in w is 0.0, not a positive number"),
    (lambda data: data["devices"]["tail"].update(units=1.5), "device tail units is 1.5, not a whole number"),
    (lambda data: data["devices"]["tail"].update(units=True), "device tail units is True, not a whole number"),
    (lambda data: data["devices"]["tail"].update(units=0), "device tail units is 0, not a whole number"),
    (lambda data: data["devices"]["div"].update(stack=0), "device div stack is 0, not a whole number"),
    (lambda data: data["devices"]["src"].update(type="pnp"), "device src has unknown type 'pnp'"),
    (lambda data: data.update(gm_target=INF), "gm_target is inf, not a finite number"),
    (lambda data: data.update(k_slope_tt=None), "k_slope_tt is not a number: None"),
    (lambda data: data["corners"].pop("fs_hot"), "corners has no row at corner fs_hot"),
    (lambda data: data["corners"]["tt"].pop("vgs"), "corners tt has no vgs"),
    (lambda data: data["corners"]["ss_hot"].update(k=-5e-5), "corners ss_hot k is -5e-05, not a positive number"),
    (lambda data: data.update(checks={}), "checks is not a list of rows"),
    (lambda data: data["checks"].append(dict(data["checks"][0])), "checks row 29 (gmcell_1out at tt) repeats"),
    (lambda data: data["checks"][0].update(cell="gmcell_3out"), "checks row 1 (gmcell_3out at tt) names no cell"),
    (lambda data: data["checks"][2].pop("device"), "checks row 3 has no device"),
    (lambda data: data["checks"][2].update(corner=7), "checks row 3 corner is not a name: 7"),
    (lambda data: data["checks"][27].update(phase_margin="70"), "checks row 28 (gmcell_2out at fs_hot) phase_margin"),
    (lambda data: data["checks"][13].update(i0=0.0), "i0 is 0.0, not a positive number"),
    (lambda data: data["devices"].pop("dfeed"), "holds dividers but sizes no dfeed device"),
    (lambda data: data["dividers"].pop("input"), "dividers has no input"),
    (lambda data: data["dividers"]["nodes"].pop("L"), "dividers nodes are 1, 3, pair, not 1, L, 3, pair"),
    (lambda data: data["dividers"]["nodes"].update({"2": {}}), "dividers nodes are 1, 3, L, pair, 2, not"),
    (lambda data: data["dividers"]["nodes"]["3"].pop("ratio"), "dividers node 3 has no ratio"),
    (lambda data: data["dividers"]["nodes"]["pair"].update(ratio=0), "dividers node pair ratio is 0, not a positive"),
    (lambda data: data["dividers"]["nodes"]["L"]["corners"].pop("ff_cold"), "dividers node L has no row at corner ff_cold"),
    (lambda data: node(data).update(net_n=NAN), "dividers node L at ss_hot net_n is nan"),
    (lambda data: node(data).pop("margin_high"), "dividers node L at ss_hot has no margin_high"),
    (lambda data: data["thd"].pop(0), "thd has no row at corner ff_cold"),
    (lambda data: data["search"][0].pop("skipped"), "search row 1 has no skipped"),
    (lambda data: data["search"][-1].update(margin=NAN), "margin is nan"),
    (lambda data: data["search"][-1].pop("predicted"), "has no predicted"),
    (lambda data: data["thd"][1].update(thd_db=NAN), "thd row 2 thd_db is nan"),
    (lambda data: node(data).pop("vb_error"), "dividers node L at ss_hot has no vb_error"),
    (lambda data: node(data).pop("device"), "dividers node L at ss_hot has no device"),
    (lambda data: node(data).update(it=-1e-7), "dividers node L at ss_hot it is -1e-07, not a positive"),
    (lambda data: data["dividers"]["input"]["worst"].update(corner="nokit_hot"),
     "dividers input worst names corner nokit_hot, which the limits file does not hold"),
    (lambda data: data["dividers"]["input"]["slowest"].pop("vb_follow"), "dividers input slowest has no vb_follow"),
    (lambda data: data["dividers"]["input"]["worst"].update(vb_error=NAN), "dividers input worst vb_error is nan"),
    (lambda data: data["dividers"]["impedance"].update(gm=0.0), "dividers impedance gm is 0.0, not a positive"),
    (lambda data: data["dividers"]["impedance"].update(z=INF), "dividers impedance z is inf"),
    (lambda data: data["dividers"]["impedance"].update(hand=-4.56e6), "hand is -4.56e+06 ohm, but -4/gm is"),
]


@pytest.mark.parametrize("change, message", BROKEN, ids=[message for _, message in BROKEN])
def test_a_broken_file_fails(tmp_path, change, message):
    data = built()
    change(data)
    path = tmp_path / "sizing.json"
    path.write_text(json.dumps(data))
    with pytest.raises(SizingFileError) as error:
        flow.load(path)
    assert message in str(error.value)
    assert str(error.value).startswith(str(path))


def test_the_corners_come_from_the_limits_file(tmp_path):
    limits = tmp_path / "lpf3.limits.toml"
    limits.write_text('[[corner]]\nname = "tt"\nprocess = "tt"\nvdd = 1.8\ntemp = 27\n'
                      '[[corner]]\nname = "nokit_cold"\nprocess = "ss"\nvdd = 1.62\ntemp = -40\n')
    corners = kit.corners(limits)
    with pytest.raises(SizingFileError, match="corners has no row at corner nokit_cold"):
        sizingfile.load(BUILT, corners)
    data = built()
    data["corners"]["nokit_cold"] = data["corners"]["ss_cold"]
    with pytest.raises(SizingFileError, match="checks have no row of gmcell_1out at nokit_cold, 1 I0, gmcell_1out at "
                       "nokit_cold, 1.1 I0, gmcell_2out at"):
        flow.checked(data, corners)


def test_a_sizing_of_the_transconductors_alone_loads(tmp_path):
    data = built()
    del data["dividers"], data["bias"]
    for role in ("div", "dtail", "dfeed"):
        del data["devices"][role]
    sized = flow.checked(data)
    assert sized.need(*sizingfile.TRANSCONDUCTOR) is sized
    with pytest.raises(SizingFileError, match="holds no dividers"):
        flow.check(sized)
    with pytest.raises(SizingFileError, match="holds no corners, checks"):
        Sizing({"vcm": 1.1, "devices": data["devices"]}).need("corners", "checks")


def test_check_runs_the_design_checks(tmp_path):
    data = built()
    data["checks"][10]["phase_margin"] = 59.9
    with pytest.raises(SizingError, match="loop phase margin 59.9 degrees of gmcell_1out at sf_cold"):
        flow.check(data)
    data = built()
    data["dividers"]["input"]["slowest"]["vb_follow"] = 0.7
    with pytest.raises(DividerError, match="follows 0.700"):
        flow.check(data)
    with pytest.raises(DividerError, match="no pending list"):
        flow.check(built(), tmp_path / "pending")
    pending = tmp_path / "pending"
    pending.write_text("plan:divider:node_1:window   listed here\nplan:divider:node_pair:gm_id   listed here\n"
                       + "".join(f"plan:vbdiv:node_{node}:vb_error   listed here\n" for node in ("1", "L", "3")))
    with pytest.raises(DividerError, match="holds plan:divider:node_1:window, but nothing fails under it"):
        flow.check(built(), pending)
    data = built()
    data["dividers"]["nodes"]["1"]["corners"]["tt"]["net_n"] = 1.01
    assert flow.check(data, pending)[0] == \
        "unmet, listed as plan:divider:node_1:window: wire N of node 1 keeps +1.010 % of Gm at tt, above 1 %"


@pytest.mark.parametrize("change, message", [
    (lambda t: t.pop("search_width"), "has no search_width"),
    (lambda t: t.pop("delivered"), "has no delivered"),
    (lambda t: t.update(load_sigma=float("nan")), "not a finite number"),
    (lambda t: t.update(ratio=-0.1), "not a positive number"),
    (lambda t: t["rows"].pop(), "has no row of node 3 at fs_hot, 1.1 I0"),
    (lambda t: t["rows"].append(dict(t["rows"][0])), "repeats an earlier row"),
    (lambda t: t["rows"][0].pop("phase_margin"), "has no phase_margin"),
    (lambda t: t["rows"][0].update(neighbour=""), "not a name"),
])
def test_a_broken_cmfb_table_is_refused(change, message):
    data = built()
    change(data["cmfb"])
    with pytest.raises(sizingfile.SizingFileError, match=message):
        flow.checked(data)


def test_a_cmfb_table_without_its_devices_is_refused():
    data = built()
    del data["devices"]["cload"]
    with pytest.raises(sizingfile.SizingFileError, match="holds cmfb but sizes no cload device"):
        flow.checked(data)
