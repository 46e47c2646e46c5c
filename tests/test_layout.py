import copy
import json
from pathlib import Path

import pytest

from cliffgm import layout, netlist

CASES = Path(__file__).parent / "cases"
SIZINGS = ["sizing_provisional.json", "sizing_long.json"]
CELLS = list(netlist.TRANSCONDUCTORS)


def sizing(name):
    return netlist.load_sizing(CASES / name)


def centroid(units):
    return (sum(unit.x for unit in units) / len(units), sum(unit.y for unit in units) / len(units))


@pytest.mark.parametrize("name", SIZINGS)
@pytest.mark.parametrize("cell", CELLS)
def test_input_array_is_common_centroid(cell, name):
    plan = layout.plan(cell, sizing(name))
    array = plan.groups[0]
    assert array.name == "input"
    for row in array.rows:
        assert row.units[0].dummy and row.units[-1].dummy
        assert not any(unit.dummy for unit in row.units[1:-1])
        for left, right in zip(row.units, row.units[1:]):
            assert right.box[0] - left.box[2] >= layout.UNIT_GAP - 1e-9

    inputs = {name for name, role, *_ in netlist.logical(cell, sizing(name)) if role == "in"}
    assert set(array.devices) == inputs
    middle = centroid(array.units)
    for group in inputs:
        own = centroid([unit for unit in array.units if unit.group == group])
        assert own == pytest.approx(middle, abs=0.01)


def test_centroid_order_mirrors_the_groups():
    assert layout.centroid_order(["A", "B", "C"], 2) == ["A", "B", "C", "C", "B", "A"]
    assert layout.centroid_order(["A", "B"], 4) == ["A", "B", "A", "B", "B", "A", "B", "A"]
    with pytest.raises(layout.LayoutError):
        layout.centroid_order(["A", "B"], 3)


def test_an_odd_input_unit_count_fails():
    odd = copy.deepcopy(sizing(SIZINGS[0]))
    odd["devices"]["in"]["units"] = 3
    with pytest.raises(layout.LayoutError, match="even"):
        layout.plan("gmcell_1out", odd)


@pytest.mark.parametrize("name", SIZINGS)
def test_tcl_has_one_gencell_call_per_unit(name):
    for cell in CELLS:
        plan = layout.plan(cell, sizing(name))
        calls = [line.split() for line in layout.tcl(plan).splitlines() if "magic::gencell " in line]
        drawn = [call[2] for call in calls]
        dummies = sum(len(row.units) for row in plan.groups[0].rows) - sum(
            1 for unit in plan.groups[0].units if not unit.dummy)
        devices = [device.name for device in netlist.devices(cell, sizing(name))]
        assert len(drawn) == len(devices) + dummies
        assert len(set(drawn)) == len(drawn)
        assert set(devices) <= set(drawn)
        for call in calls:
            fields = dict(zip(call[3::2], call[4::2]))
            assert fields["nf"] == "1" and fields["guard"] == "0" and fields["m"] == "1"


def test_tcl_labels_every_port_in_order():
    plan = layout.plan("gmcell_2out", sizing(SIZINGS[0]))
    text = layout.tcl(plan)
    labels = [line.split()[1] for line in text.splitlines() if line.strip().startswith("label ")]
    assert labels == netlist.PORTS["gmcell_2out"]
    assert "port make 12" in text


@pytest.mark.parametrize("role", layout.ROLES)
def test_a_sizing_with_a_missing_role_fails(role, tmp_path):
    broken = copy.deepcopy(sizing(SIZINGS[0]))
    del broken["devices"][role]
    with pytest.raises(layout.LayoutError, match=role):
        layout.plan("gmcell_1out", broken)
    path = tmp_path / "broken.json"
    path.write_text(json.dumps(broken))
    with pytest.raises(netlist.NetlistError):
        layout.build(path, tmp_path / "layout", ["gmcell_1out"], magic=False)


def test_a_garbled_sizing_fails(tmp_path):
    path = tmp_path / "garbled.json"
    path.write_text('{"devices": {"in": ')
    with pytest.raises(netlist.NetlistError):
        layout.build(path, tmp_path / "layout", magic=False)
    short = copy.deepcopy(sizing(SIZINGS[0]))
    short["devices"]["trim"]["l"] = 0.15
    with pytest.raises(layout.LayoutError, match="trim"):
        layout.plan("gmcell_1out", short)


@pytest.mark.parametrize("name", SIZINGS)
def test_guard_record_names_every_group(name, tmp_path):
    layout.build(CASES / name, tmp_path / "layout", magic=False)
    for cell in CELLS:
        record = json.loads((tmp_path / "layout" / f"{cell}.guard.json").read_text())
        assert record["cell"] == cell
        guarded = {device for ring in record["rings"] for device in ring["devices"]}
        assert guarded == {device.group for device in netlist.devices(cell, sizing(name))}
        kinds = {device.group: device.kind for device in netlist.devices(cell, sizing(name))}
        for ring in record["rings"]:
            expected = {"ntap", "VDD"} if kinds[ring["devices"][0]] == "pfet" else {"ptap", "VSS"}
            assert {ring["ring"], ring["net"]} == expected
            assert all(kinds[device] == kinds[ring["devices"][0]] for device in ring["devices"])
            inner, outer = ring["inner_um"], ring["outer_um"]
            assert outer[0] < inner[0] < inner[2] < outer[2] and outer[1] < inner[1] < inner[3] < outer[3]


def test_units_sit_inside_their_ring():
    plan = layout.plan("gmcell_2out", sizing(SIZINGS[1]))
    for group in plan.groups:
        for unit in group.units:
            box = unit.box
            assert group.inner[0] < box[0] and box[2] < group.inner[2]
            assert group.inner[1] < box[1] and box[3] < group.inner[3]


def test_magic_writes_the_views(tmp_path):
    plans = layout.build(CASES / SIZINGS[0], tmp_path / "layout", ["gmcell_1out"], tmp_path / "netlist")
    folder = tmp_path / "layout"
    for suffix in ("mag", "gds", "lef", "tcl", "guard.json"):
        assert (folder / f"gmcell_1out.{suffix}").stat().st_size > 0
    assert (tmp_path / "netlist" / "gmcell_1out.spice").is_file()
    lef = (folder / "gmcell_1out.lef").read_text()
    for port in netlist.PORTS["gmcell_1out"]:
        assert f"PIN {port}\n" in lef
    assert plans["gmcell_1out"].area > 0


def test_a_magic_error_fails_the_build(tmp_path):
    (tmp_path / "gmcell_1out.tcl").write_text(
        'if {[catch {error "no such layer"} message]} {\n'
        '    puts stderr "cliffgm layout error: $message"\n    exit 1\n}\nquit -noprompt\n')
    with pytest.raises(layout.LayoutError, match="magic failed"):
        layout.run_magic("gmcell_1out", tmp_path)
    (tmp_path / "gmcell_1out.tcl").write_text("quit -noprompt\n")
    with pytest.raises(layout.LayoutError, match="wrote no"):
        layout.run_magic("gmcell_1out", tmp_path)


def test_sizes_are_drawn_on_the_generator_grid():
    assert layout.drawn(3.115) == 3.12
    assert layout.drawn(1.75) == 1.75
    coarse = copy.deepcopy(sizing(SIZINGS[0]))
    coarse["devices"]["fixed"]["w"] = 3.115
    plan = layout.plan("gmcell_1out", coarse)
    assert {unit.w for unit in plan.units if unit.group.startswith("MF")} == {3.12}
    coarse["devices"]["tail"]["l"] = 0.755
    drawn = {unit.l for unit in layout.plan("gmcell_1out", coarse).units if unit.group == "M4"}
    assert drawn == {device.l for device in netlist.devices("gmcell_1out", coarse) if device.group == "M4"} == {0.76}


def test_every_row_gap_has_a_tap_bar():
    plan = layout.plan("gmcell_1out", sizing(SIZINGS[1]))
    assert len(plan.groups[0].rows) == 2
    record = layout.guard_record(plan)
    for group, ring in zip(plan.groups, record["rings"]):
        assert len(ring["bars_um"]) == len(group.rows) - 1
        for bar in ring["bars_um"]:
            assert bar[0] == ring["outer_um"][0] and bar[2] == ring["outer_um"][2]
            assert ring["inner_um"][1] < bar[1] < bar[3] < ring["inner_um"][3]


def test_a_diffusion_out_of_tap_reach_fails():
    wide = copy.deepcopy(sizing(SIZINGS[0]))
    wide["devices"]["in"]["w"] = 40.0
    with pytest.raises(layout.LayoutError, match="nearest tap"):
        layout.plan("gmcell_1out", wide)


def test_roles_of_other_cells_are_left_alone():
    extra = copy.deepcopy(sizing(SIZINGS[0]))
    extra["devices"]["nic"] = {"type": "nfet", "w": 0.1, "l": 0.1, "units": 1}
    plan = layout.plan("gmcell_1out", extra)
    assert {unit.group for unit in plan.units} == {device.group for device in netlist.devices("gmcell_1out", extra)} | {"DUMMY"}
