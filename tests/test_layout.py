import json
import math
from pathlib import Path

import pytest

from cliffgm import layout, netlist, sizingfile
from cliffgm.sizingfile import SizingFileError

CASES = Path(__file__).parent / "cases"
ROOT_VIEWS = Path(__file__).parent.parent / "views" / "cmfb"
SIZINGS = ["sizing_provisional.json", "sizing_long.json"]
CELLS = list(netlist.TRANSCONDUCTORS)


def sizing(name):
    return sizingfile.load(CASES / name)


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
    odd = sizing(SIZINGS[0]).to_dict()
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
    broken = sizing(SIZINGS[0]).to_dict()
    del broken["devices"][role]
    with pytest.raises(SizingFileError, match=f"sizes no {role} device"):
        layout.plan("gmcell_1out", broken)
    path = tmp_path / "broken.json"
    path.write_text(json.dumps(broken))
    with pytest.raises(SizingFileError, match=f"sizes no {role} device"):
        layout.build(path, tmp_path / "layout", ["gmcell_1out"], magic=False)


def test_a_garbled_sizing_fails(tmp_path):
    path = tmp_path / "garbled.json"
    path.write_text('{"devices": {"in": ')
    with pytest.raises(SizingFileError, match="not JSON"):
        layout.build(path, tmp_path / "layout", magic=False)
    short = sizing(SIZINGS[0]).to_dict()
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
    assert netlist.snap(3.115) == 3.12 and netlist.snap(1.75) == 1.75
    coarse = sizing(SIZINGS[0]).to_dict()
    coarse["devices"]["fixed"]["w"] = 3.115
    plan = layout.plan("gmcell_1out", coarse)
    assert {unit.w for unit in plan.units if unit.group.startswith("MF")} == {3.12}
    coarse["devices"]["tail"]["l"] = 1.996
    drawn = {unit.l for unit in layout.plan("gmcell_1out", coarse).units if unit.group == "M4"}
    assert drawn == {device.l for device in netlist.devices("gmcell_1out", coarse) if device.group == "M4"} == {2.0}


# the size asked for, the size drawn and whether they are more than 0.5 % apart, with the drawn size on either side
@pytest.mark.parametrize("asked, drawn, fails", [
    (1.005, 1.0, False),
    (0.985, 0.98, True),
    (1.995, 2.0, False),
    (0.995, 1.0, True),
    (0.755, 0.76, True),
])
@pytest.mark.parametrize("role, label, group", [("tail", "l", "M4"), ("fixed", "w", "MF1P")])
def test_a_size_that_the_grid_moves_too_far_fails(asked, drawn, fails, role, label, group):
    assert netlist.snap(asked) == drawn
    assert (abs(drawn - asked) > layout.DRAWN_ERROR * asked) == fails
    moved = sizing(SIZINGS[0]).to_dict()
    moved["devices"][role][label] = asked
    if fails:
        with pytest.raises(layout.LayoutError, match=f"device {role} {label} {asked:g} um is drawn as {drawn:g} um"):
            layout.plan("gmcell_1out", moved)
    else:
        units = [unit for unit in layout.plan("gmcell_1out", moved).units if unit.group == group]
        assert {getattr(unit, label) for unit in units} == {drawn}


def test_one_rounding_function_serves_both_grids():
    assert layout.snap.func is netlist.snap and layout.snap.keywords == {"grid": layout.GRID}
    assert netlist.snap(1.2374, layout.GRID) == 1.235 and netlist.snap(1.2376, layout.GRID) == 1.24
    assert netlist.snap(-0.0126, layout.GRID) == -0.015 and netlist.snap(1.2374) == 1.24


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
    wide = sizing(SIZINGS[0]).to_dict()
    wide["devices"]["in"]["w"] = 40.0
    with pytest.raises(layout.LayoutError, match="nearest tap"):
        layout.plan("gmcell_1out", wide)


def guarded(inner, units, bars=()):
    group = layout.Group("tail", "nfet", [layout.Row(units)], bars=list(bars))
    group.inner = inner
    group.outer = layout.grow(inner, layout.RING_WIDTH)
    return group


def nfet(x, y, w=1.0, l=1.0):
    return layout.Unit("M1_0", "M1", "nfet", w, l, "D", "G", "S", x=x, y=y)


@pytest.mark.parametrize("x, passes", [(1.13, True), (1.10, False), (28.69, True), (28.72, False)])
def test_a_diffusion_just_past_the_reach_of_a_contact_fails_across(x, passes):
    # one contact at x 14.825 to 14.995 um reaches from 0.325 to 29.495 um
    group = guarded((0.41, 0.41, 29.41, 10.0), [nfet(x, 2.0)])
    assert len(layout.tap_sites(group)) == 2
    if passes:
        layout.check_latchup(group)
    else:
        with pytest.raises(layout.LayoutError, match=r"M1_0 lies 14\.5\d um from the nearest tap contact of ring tail"):
            layout.check_latchup(group)


@pytest.mark.parametrize("y, passes", [(14.5, True), (14.6, False)])
def test_a_diffusion_just_past_the_reach_of_a_contact_fails_along(y, passes):
    # the contacts of the bottom side reach up to 14.79 um, those of the top side down to 25.62 um
    group = guarded((0.41, 0.41, 10.0, 40.0), [nfet(5.0, y, w=0.5)])
    if passes:
        layout.check_latchup(group)
    else:
        with pytest.raises(layout.LayoutError, match="nearest tap contact"):
            layout.check_latchup(group)
    group.bars.append(20.0)
    layout.check_latchup(group)


@pytest.mark.parametrize("span, count", [(29.0, 1), (29.01, 2), (58.0, 2), (58.01, 3)])
def test_each_side_and_bar_gets_as_few_contact_groups_as_reach(span, count):
    group = guarded((0.41, 0.41, 0.41 + span, 30.0), [nfet(5.0, 5.0)], bars=[15.0])
    sites = layout.tap_sites(group)
    assert len(sites) == 3 * count
    length = (2 * layout.TAP_CUTS - 1) * layout.CONTACT_WIDTH
    for site in sites:
        assert site[2] - site[0] == pytest.approx(length) and site[3] - site[1] == pytest.approx(layout.CONTACT_WIDTH)
        assert group.inner[0] < site[0] < site[2] < group.inner[2]
    assert sorted({round((site[1] + site[3]) / 2, 3) for site in sites}) == [0.205, 15.0, 30.205]


@pytest.mark.parametrize("cell", netlist.DIVIDERS + ("gmcell_2out",))
def test_ring_contacts_are_the_grouped_sites_alone(cell):
    plan = layout.plan(cell, sizing(DIVIDER))
    sites = [site for group in plan.groups for site in layout.tap_sites(group)]
    contacts = [box for layer, box in plan.shapes if layer in ("psc", "nsc")]
    assert sorted(contacts) == sorted(sites)
    assert sorted(box for layer, box in plan.shapes if layer == "mcon") == sorted(sites)
    lines = [(len(group.rows) + 1, math.ceil((group.inner[2] - group.inner[0]) / (2 * layout.TAP_REACH)))
             for group in plan.groups]
    assert len(sites) == sum(count * per_line for count, per_line in lines)
    assert all(per_line <= 3 for _, per_line in lines)


def test_roles_of_other_cells_are_left_alone():
    extra = sizing(SIZINGS[0]).to_dict()
    extra["devices"]["nic"] = {"type": "nfet", "w": 0.1, "l": 0.1, "units": 1}
    plan = layout.plan("gmcell_1out", extra)
    assert {unit.group for unit in plan.units} == {device.group for device in netlist.devices("gmcell_1out", extra)} | {"DUMMY"}


DIVIDER = "sizing_divider.json"
PAIRS = {"MA1": "A", "MA2": "A", "MB1": "B", "MB2": "B"}


def divider_sizing(**changes):
    found = sizing(DIVIDER).to_dict()
    for role, size in changes.items():
        found["devices"][role].update(size)
    return found


def test_the_divider_sizing_covers_every_cell():
    assert netlist.cells(sizing(DIVIDER)) == [cell for cell in netlist.PORTS if cell not in ("cmfb", "bias", "vbdiv")]
    assert netlist.cells(sizing(SIZINGS[0])) == CELLS


@pytest.mark.parametrize("length, rows", [(8, 2), (16, 6), (20, 6)])
@pytest.mark.parametrize("cell", netlist.DIVIDERS)
def test_divider_rows_are_interdigitated_with_end_dummies(cell, length, rows):
    plan = layout.plan(cell, divider_sizing(**{netlist.DIVIDER_ROLE[cell]: {"l": length}}))
    assert [group.name for group in plan.groups] == ["divider", "tails", "feed"]
    divider = plan.groups[0]
    assert len(divider.rows) == rows
    for group in plan.groups:
        for row in group.rows:
            assert row.units[0].dummy and row.units[-1].dummy
            assert not any(unit.dummy for unit in row.units[1:-1])
            assert len({unit.y for unit in row.units}) == 1
            width = row.units[-1].box[2] - row.units[0].box[0]
            assert width <= layout.MAX_ROW or len(row.units) == 4

    for row in divider.rows:
        pairs = [PAIRS.get(unit.group, "R") for unit in row.units[1:-1]]
        assert pairs.count("A") == pairs.count("B")
        for left, right in zip(pairs, pairs[1:]):
            assert left != right or left == "R"

    for group in plan.groups:
        middle = centroid(group.units)
        for device in group.devices:
            own = centroid([unit for unit in group.units if unit.group == device])
            assert own == pytest.approx(middle, abs=0.01), (group.name, device)


@pytest.mark.parametrize("length, rows", [(4.67, 1), (4.68, 2), (8.98, 2), (8.99, 3)])
def test_divider_rows_split_just_past_max_row(length, rows):
    plan = layout.plan("nicdiv", divider_sizing(div={"l": length}))
    assert len(plan.groups[0].rows) == rows


def test_rows_of_unequal_unit_counts_are_spread():
    by_group = layout._units("nicdiv", sizing(DIVIDER))
    by_group["MB1"] = by_group["MB1"] + by_group["MB1"]
    for names in (["MA1", "MB1"], ["MB1", "MA1"]):
        rows = layout.interdigitated_rows(by_group, names, "DUMMY")
        drawn = [unit for row in rows for unit in row if not unit.dummy]
        assert len(drawn) == sum(len(layout._flat(by_group[name])) for name in names)
        assert all(row[0].dummy and row[-1].dummy for row in rows)


@pytest.mark.parametrize("cell", netlist.DIVIDERS)
def test_divider_units_are_even_and_wide_enough(cell):
    plan = layout.plan(cell, sizing(DIVIDER))
    drawn = [unit for unit in plan.units if not unit.dummy]
    assert sorted(unit.name for unit in drawn) == sorted(device.name for device in netlist.devices(cell, sizing(DIVIDER)))
    for name in {unit.group for unit in drawn}:
        units = [unit for unit in drawn if unit.group == name]
        assert len(units) >= 2 and len(units) % 2 == 0, name
        assert all(unit.w >= layout.MIN_WIDTH for unit in units), name


@pytest.mark.parametrize("cell", netlist.DIVIDERS + ("routpair", "gmcell_2out"))
def test_dummies_are_tied_to_the_supply_of_their_ring(cell):
    plan = layout.plan(cell, sizing(DIVIDER))
    kinds = set()
    for group in plan.groups:
        supply = group.ring[1]
        for unit in group.units:
            if unit.dummy:
                assert unit.kind == group.kind
                assert (unit.drain, unit.gate, unit.source) == (supply, supply, supply), unit.name
                kinds.add(unit.kind)
    assert kinds == ({"nfet"} if cell == "gmcell_2out" else {"nfet", "pfet"})
    feed = layout.plan("nicdiv", sizing(DIVIDER)).groups[2]
    assert feed.kind == "pfet" and {unit.gate for unit in feed.units if unit.dummy} == {"VDD"}


def test_guard_record_lists_every_divider_group(tmp_path):
    layout.build(CASES / DIVIDER, tmp_path / "layout", magic=False)
    expected = {"divider": ("ptap", "VSS", {"MA1", "MA2", "MB1", "MB2", "MR1", "MR2"}),
                "tails": ("ptap", "VSS", {"MTA", "MTB", "MTR", "MTD"}),
                "feed": ("ntap", "VDD", {"MPF", "MPD"})}
    for cell in netlist.DIVIDERS:
        assert (tmp_path / "layout" / f"{cell}.tcl").is_file()
        record = json.loads((tmp_path / "layout" / f"{cell}.guard.json").read_text())
        assert record["cell"] == cell
        found = {ring["group"]: (ring["ring"], ring["net"], set(ring["devices"])) for ring in record["rings"]}
        assert found == expected
        for ring in record["rings"]:
            inner, outer, units = ring["inner_um"], ring["outer_um"], ring["units_um"]
            assert outer[0] < inner[0] < units[0] < units[2] < inner[2] < outer[2]
            assert outer[1] < inner[1] < units[1] < units[3] < inner[3] < outer[3]

    record = json.loads((tmp_path / "layout" / "routpair.guard.json").read_text())
    groups = {ring["group"]: ring for ring in record["rings"]}
    assert set(groups) == {f"{instance}_{name}" for instance, child, _ in netlist.instances("routpair")
                           for name in (["input", "tail", "loads"] if child in CELLS else ["divider", "tails", "feed"])}
    assert groups["XNIC_feed"]["ring"] == "ntap" and groups["XNIC_feed"]["net"] == "VDD"
    assert set(groups["XACT_divider"]["devices"]) == {f"XACT_{name}" for name in expected["divider"][2]}


def test_routpair_holds_every_unit_of_its_instances_once():
    found = sizing(DIVIDER)
    plan = layout.plan("routpair", found)
    names = [unit.name for unit in plan.units]
    assert len(names) == len(set(names))
    expected = []
    for instance, child, nets in netlist.instances("routpair"):
        ports = dict(zip(netlist.PORTS[child], nets))
        own = {unit.name: unit for unit in layout.plan(child, found).units}
        expected += [f"{instance}_{name}" for name in own]
        for name, unit in own.items():
            placed = next(other for other in plan.units if other.name == f"{instance}_{name}")
            assert placed.dummy == unit.dummy and (placed.w, placed.l, placed.kind) == (unit.w, unit.l, unit.kind)
            for role in ("drain", "gate", "source"):
                net = getattr(unit, role)
                assert getattr(placed, role) == ports.get(net, f"{instance}_{net}")
    assert sorted(names) == sorted(expected)

    nets = {net for unit in plan.units for net in (unit.drain, unit.gate, unit.source)}
    internal = nets - set(netlist.PORTS["routpair"])
    assert {"XA_VS", "XA_X", "XB_VS", "XNIC_SA", "XNIC_GP", "XACT_SR"} <= internal
    assert all(net.split("_")[0] in ("XA", "XB", "XNIC", "XACT") for net in internal)
    xnic = [unit for unit in plan.units if unit.group == "XNIC_MA1"]
    assert {(unit.drain, unit.gate) for unit in xnic} == {("OUTA1N", "OUTA1P")}
    labels = [line.split()[1] for line in layout.tcl(plan).splitlines() if line.strip().startswith("label ")]
    assert labels == netlist.PORTS["routpair"]


@pytest.mark.parametrize("cell", netlist.DIVIDERS + ("routpair",))
def test_tcl_draws_every_planned_unit_once(cell):
    plan = layout.plan(cell, sizing(DIVIDER))
    drawn = [line.split()[2] for line in layout.tcl(plan).splitlines() if "magic::gencell " in line]
    assert sorted(drawn) == sorted(unit.name for unit in plan.units)


@pytest.mark.parametrize("role, size, message", [
    ("div", {"units": 3}, "even"),
    ("div", {"units": 1}, "even"),
    ("div", {"w": 0.3}, "div"),
    ("div", {"w": 0.41}, "div"),
    ("dtail", {"units": 3}, "dtail"),
    ("dfeed", {"w": 0.41}, "dfeed"),
])
@pytest.mark.parametrize("cell", netlist.DIVIDERS + ("routpair",))
def test_a_garbled_divider_sizing_fails(cell, role, size, message):
    if role == "div":
        role = netlist.DIVIDER_ROLE.get(cell, role)
        message = role if message == "div" else message
    with pytest.raises(layout.LayoutError, match=message):
        layout.plan(cell, divider_sizing(**{role: size}))


@pytest.mark.parametrize("size", [{"units": "two"}, {"units": 2.5}, {"w": float("nan")}, {"type": "npn"}])
def test_a_divider_sizing_that_is_no_sizing_fails(size):
    with pytest.raises(SizingFileError, match="device div"):
        layout.plan("nicdiv", divider_sizing(div=size))


def test_divider_sizes_at_the_limit_pass():
    plan = layout.plan("nicdiv", divider_sizing(div={"w": 0.42, "units": 4}, dtail={"units": 2}))
    assert {unit.w for unit in plan.groups[0].units} == {0.42}
    assert len([unit for unit in plan.units if unit.group == "MA1"]) == 4


@pytest.mark.parametrize("role", netlist.ROLES["nicdiv"])
def test_a_divider_sizing_with_a_missing_role_fails(role):
    broken = sizing(DIVIDER).to_dict()
    del broken["devices"][role]
    with pytest.raises(layout.LayoutError, match=role):
        layout.plan("nicdiv", broken)
    assert "nicdiv" not in netlist.cells(broken) and "routpair" not in netlist.cells(broken)


def test_an_unknown_cell_fails():
    with pytest.raises(layout.LayoutError, match="unknown cell"):
        layout.plan("nodiv", sizing(DIVIDER))


STACKED = "sizing_divider_stack.json"


def stacked_sizing(**stacks):
    found = sizing(STACKED).to_dict()
    for role, count in stacks.items():
        found["devices"][role]["stack"] = count
    return found


def stacks_of(plan, found, cell):
    """Every stack of the plan as (device, parallel index, its units in drawn order), from the netlist's names."""
    roles = {name: role for name, role, *_ in netlist.logical(cell, found)}
    placed = {unit.name: unit for unit in plan.units}
    for name, role in roles.items():
        count = netlist.stack(found["devices"][role])
        names = [device.name for device in netlist.devices(cell, found) if device.group == name]
        for parallel in range(len(names) // count):
            yield name, parallel, [placed[f"{name}_{parallel * count + step}"] for step in range(count)]


@pytest.mark.parametrize("stacks", [{}, {"dtail": 2}, {"dtail": 2, "dfeed": 3}])
@pytest.mark.parametrize("cell", netlist.DIVIDERS)
def test_every_stack_is_drawn_side_by_side_and_strapped(cell, stacks):
    found = stacked_sizing(**stacks)
    plan = layout.plan(cell, found)
    straps = {shape[1] for shape in plan.shapes if shape[0] == "metal1"}
    rows = {id(row): row for group in plan.groups for row in group.rows}
    tracked = {net for row in rows.values() for net in list(row.diffusion_tracks) + list(row.gate_tracks)}
    seen = 0
    for name, parallel, units in stacks_of(plan, found, cell):
        row = next(row for row in rows.values() if units[0] in row.units)
        index = row.units.index(units[0])
        assert row.units[index - len(units) + 1:index + 1] == units[::-1], (name, parallel)
        for drain_unit, source_unit in zip(units, units[1:]):
            net = drain_unit.source
            assert net == source_unit.drain and net not in tracked
            low = source_unit.x + source_unit.offset - layout.STUB_WIDTH / 2
            high = drain_unit.x - drain_unit.offset + layout.STUB_WIDTH / 2
            assert any(box[0] == pytest.approx(low, abs=0.006) and box[2] == pytest.approx(high, abs=0.006)
                       and box[1] < row.y < box[3] for box in straps), (name, net)
            assert source_unit.x + source_unit.l / 2 < low < high < drain_unit.x - drain_unit.l / 2
            seen += 1
        assert units[0].drain in tracked and units[-1].source in tracked
    assert seen == 6 * 2 * 2 + sum((count - 1) * (8 if role == "dtail" else 4) for role, count in stacks.items())


@pytest.mark.parametrize("cell", netlist.DIVIDERS)
def test_stacks_keep_the_interdigitation(cell):
    found = stacked_sizing()
    plan = layout.plan(cell, found)
    divider = plan.groups[0]
    for row in divider.rows:
        assert row.units[0].dummy and row.units[-1].dummy
        heads = [unit.group for unit in row.units[1:-1] if not unit.strapped_drain]
        pairs = [PAIRS.get(name, "R") for name in heads]
        assert len(heads) == 2 and pairs.count("A") == pairs.count("B")
        for left, right in zip(heads, heads[1:]):
            assert left != right
    middle = centroid(divider.units)
    for device in divider.devices:
        own = centroid([unit for unit in divider.units if unit.group == device])
        assert own == pytest.approx(middle, abs=0.01), device
    order = [unit.group for row in divider.rows for unit in row.units if not unit.dummy and not unit.strapped_drain]
    assert order == order[::-1]


def test_a_stack_on_a_transconductor_role_is_drawn_whole():
    found = sizing(SIZINGS[0]).to_dict()
    for role in ("in", "fixed"):
        found["devices"][role]["stack"] = 2
    plan = layout.plan("gmcell_2out", found)
    for name, parallel, units in stacks_of(plan, found, "gmcell_2out"):
        row = next(row for group in plan.groups for row in group.rows if units[0] in row.units)
        index = row.units.index(units[0])
        assert row.units[index - len(units) + 1:index + 1] == units[::-1], (name, parallel)
    array = plan.groups[0]
    middle = centroid(array.units)
    for device in array.devices:
        assert centroid([unit for unit in array.units if unit.group == device]) == pytest.approx(middle, abs=0.01)


def test_the_unstacked_sizing_draws_no_strap():
    plan = layout.plan("nicdiv", sizing(DIVIDER))
    assert not any(unit.strapped_drain or unit.strapped_source for unit in plan.units)
    assert [unit.name for unit in plan.units] == [unit.name for unit in layout.plan("nicdiv", sizing(DIVIDER)).units]


@pytest.mark.parametrize("value", [0, -1, "three", None, [3], 2.5, True])
@pytest.mark.parametrize("role", ["div", "dtail", "dfeed"])
def test_a_garbled_stack_fails(role, value):
    found = stacked_sizing(**{role: value})
    with pytest.raises(netlist.NetlistError):
        netlist.devices("nicdiv", found)
    with pytest.raises((layout.LayoutError, SizingFileError), match="stack"):
        layout.plan("nicdiv", found)
    with pytest.raises((layout.LayoutError, SizingFileError), match="stack"):
        layout.plan("routpair", found)


def test_an_odd_stacked_unit_count_fails():
    found = stacked_sizing()
    found["devices"]["div"]["units"] = 3
    with pytest.raises(layout.LayoutError, match="even"):
        layout.plan("nicdiv", found)


def test_a_stack_split_from_its_neighbour_fails():
    plan = layout.plan("nicdiv", stacked_sizing())
    row = plan.groups[0].rows[0]
    row.units[2], row.units[3] = row.units[3], row.units[2]
    with pytest.raises(layout.LayoutError, match="stack"):
        layout._straps(row)
    row = plan.groups[0].rows[1]
    with pytest.raises(layout.LayoutError, match="end of the row"):
        layout._straps(layout.Row(row.units[2:-1], y=row.y))


CMFB = "sizing_cmfb.json"
CMFB_SETS = [names for sets in layout.CMFB_GROUPS.values() for names in sets]


def cmfb_sizing(**changes):
    found = sizing(CMFB).to_dict()
    for role, size in changes.items():
        found["devices"][role].update(size)
    return found


def set_rows(group, names):
    return [row for row in group.rows if {unit.group for unit in row.units if not unit.dummy} <= set(names)]


@pytest.mark.parametrize("changes, rows", [({}, 1), ({"cin": {"l": 8.0}}, 2), ({"cin": {"units": 4}}, 2)])
def test_cmfb_input_array_is_common_centroid_with_end_dummies(changes, rows):
    found = cmfb_sizing(**changes)
    plan = layout.plan("cmfb", found)
    array = plan.groups[0]
    assert array.name == "input" and array.kind == "nfet"
    assert array.devices == sorted(name for name, role, *_ in netlist.logical("cmfb", found) if role == "cin")
    for row in array.rows:
        assert row.units[0].dummy and row.units[-1].dummy
        assert not any(unit.dummy for unit in row.units[1:-1])
        width = row.units[-1].box[2] - row.units[0].box[0]
        assert width <= layout.MAX_ROW

    middle = centroid(array.units)
    for device in array.devices:
        assert centroid([unit for unit in array.units if unit.group == device]) == pytest.approx(middle, abs=0.01)
    order = [unit.group for row in array.rows for unit in row.units if not unit.dummy]
    assert order == order[::-1]
    assert len(array.rows) == rows


def test_cmfb_mirrors_and_loads_are_mirrored_sets_with_end_dummies():
    plan = layout.plan("cmfb", sizing(CMFB))
    assert [(group.name, group.kind) for group in plan.groups] == [("input", "nfet"), ("mirrors", "nfet"),
                                                                    ("loads", "pfet")]
    for group in plan.groups:
        for names in layout.CMFB_GROUPS[group.name]:
            rows = set_rows(group, names)
            units = [unit for row in rows for unit in row.units]
            assert rows and {unit.group for unit in units if not unit.dummy} == set(names)
            for row in rows:
                assert row.units[0].dummy and row.units[-1].dummy
                assert not any(unit.dummy for unit in row.units[1:-1])
            middle = centroid(units)
            for device in names:
                own = centroid([unit for unit in units if unit.group == device])
                assert own == pytest.approx(middle, abs=0.01), (group.name, device)

    mirror = set_rows(plan.groups[1], ("MTP", "MTN", "MD"))[0]
    counts = {name: sum(unit.group == name for unit in mirror.units) for name in ("MD", "MTP", "MTN")}
    devices = sizing(CMFB)["devices"]
    assert counts == {"MD": devices["cref"]["units"], "MTP": devices["ctail"]["units"], "MTN": devices["ctail"]["units"]}


def test_cmfb_units_equal_the_netlist_devices():
    found = sizing(CMFB)
    plan = layout.plan("cmfb", found)
    drawn = {unit.name: unit for unit in plan.units if not unit.dummy}
    devices = netlist.devices("cmfb", found)
    assert sorted(drawn) == sorted(device.name for device in devices)
    for device in devices:
        unit = drawn[device.name]
        assert (unit.kind, unit.w, unit.l, unit.drain, unit.gate, unit.source) == (
            device.kind, device.w, device.l, device.drain, device.gate, device.source)
    calls = [line.split()[2] for line in layout.tcl(plan).splitlines() if "magic::gencell " in line]
    assert sorted(calls) == sorted(unit.name for unit in plan.units)
    labels = [line.split()[1] for line in layout.tcl(plan).splitlines() if line.strip().startswith("label ")]
    assert labels == netlist.PORTS["cmfb"]


def test_every_cmfb_group_is_guarded(tmp_path):
    layout.build(CASES / CMFB, tmp_path / "layout", ["cmfb"], magic=False)
    record = json.loads((tmp_path / "layout" / "cmfb.guard.json").read_text())
    assert record["cell"] == "cmfb"
    found = {ring["group"]: (ring["ring"], ring["net"], set(ring["devices"])) for ring in record["rings"]}
    assert found == {"input": ("ptap", "VSS", {"MIP", "MRP", "MIN", "MRN"}),
                     "mirrors": ("ptap", "VSS", {"MD", "MTP", "MTN", "MFD", "MFO"}),
                     "loads": ("ntap", "VDD", {"MPA", "MPB", "MPO", "MPC"})}
    for ring in record["rings"]:
        inner, outer, units = ring["inner_um"], ring["outer_um"], ring["units_um"]
        assert outer[0] < inner[0] < units[0] < units[2] < inner[2] < outer[2]
        assert outer[1] < inner[1] < units[1] < units[3] < inner[3] < outer[3]

    plan = layout.plan("cmfb", sizing(CMFB))
    for group, ring in zip(plan.groups, record["rings"]):
        assert len(ring["bars_um"]) == len(group.rows) - 1
        for unit in group.units:
            if unit.dummy:
                assert unit.kind == group.kind
                assert (unit.drain, unit.gate, unit.source) == (group.ring[1],) * 3
    sites = [site for group in plan.groups for site in layout.tap_sites(group)]
    assert sorted(box for layer, box in plan.shapes if layer in ("psc", "nsc")) == sorted(sites)


def test_ratio_order_spreads_unequal_counts_and_mirrors():
    assert layout.ratio_order({"A": 4, "B": 4, "C": 2}) == ["A", "B", "C", "A", "B", "B", "A", "C", "B", "A"]
    assert layout.ratio_order({"C": 2, "A": 4, "B": 4}) == ["A", "B", "C", "A", "B", "B", "A", "C", "B", "A"]
    assert layout.ratio_order({"A": 2, "B": 2}) == layout.centroid_order(["A", "B"], 2)
    assert layout.ratio_order({"A": 2, "B": 1}) == ["A", "B", "A"]
    assert layout.ratio_order({"A": 1}) == ["A"]
    with pytest.raises(layout.LayoutError, match="odd"):
        layout.ratio_order({"A": 3, "B": 1})


# twelve units of the gate-line diode fit MAX_ROW; thirteen do not, but a prime count stays in one row
@pytest.mark.parametrize("changes, rows", [({}, 1), ({"units": 1}, 1), ({"units": 12}, 1), ({"units": 13}, 1),
                                           ({"units": 14}, 2)])
def test_cmfb_gate_line_diode_rows(changes, rows):
    found = cmfb_sizing(cload=changes)
    loads = layout.plan("cmfb", found).groups[2]
    diode = set_rows(loads, ("MPC",))
    assert len(diode) == rows
    assert sum(len(row.units) - 2 for row in diode) == found["devices"]["cload"]["units"]
    width = max(row.units[-1].box[2] - row.units[0].box[0] for row in diode)
    assert (width <= layout.MAX_ROW) == (changes.get("units") != 13)


def test_cmfb_sets_of_unequal_stacks_fail():
    found = cmfb_sizing(cref={"stack": 2})
    with pytest.raises(layout.LayoutError, match="stack length"):
        layout.plan("cmfb", found)


@pytest.mark.parametrize("counts", [{"A": 3, "B": 1, "C": 2}, {"C": 2, "B": 1, "A": 3}])
def test_two_odd_counts_in_one_set_fail(counts):
    with pytest.raises(layout.LayoutError, match="devices [AB], [AB] all have odd unit counts"):
        layout.ratio_order(counts)
    with pytest.raises(layout.LayoutError, match="odd unit counts"):
        layout.plan("cmfb", cmfb_sizing(cref={"units": 1}, ctail={"units": 3}))


def test_a_cmfb_device_in_no_group_in_a_group_of_both_kinds_or_unknown_fails(monkeypatch):
    groups = dict(layout.CMFB_GROUPS, loads=[("MPA", "MPB", "MPO")])
    monkeypatch.setattr(layout, "CMFB_GROUPS", groups)
    with pytest.raises(layout.LayoutError, match="MPC of cmfb are in no group"):
        layout.plan("cmfb", sizing(CMFB))
    groups["mirrors"] = [("MTP", "MTN", "MD"), ("MFD", "MFO"), ("MPC",)]
    with pytest.raises(layout.LayoutError, match="group mirrors of cmfb holds nfet and pfet"):
        layout.plan("cmfb", sizing(CMFB))
    groups["mirrors"] = [("MTP", "MTN", "MD"), ("MFD", "MFO")]
    groups["loads"] = [("MPA", "MPB", "MPO"), ("MPC", "MPX")]
    with pytest.raises(layout.LayoutError, match="name MPX, which it does not have"):
        layout.plan("cmfb", sizing(CMFB))


@pytest.mark.parametrize("role", netlist.ROLES["cmfb"])
def test_a_cmfb_sizing_with_a_missing_role_fails(role):
    broken = sizing(CMFB).to_dict()
    del broken["devices"][role]
    del broken["cmfb"]
    with pytest.raises(layout.LayoutError, match=f"no {role} device"):
        layout.plan("cmfb", broken)
    assert "cmfb" not in netlist.cells(broken)


def test_magic_writes_the_cmfb_views(tmp_path):
    plans = layout.build(CASES / "sizing_lpf3.json", tmp_path / "layout", ["cmfb"], tmp_path / "netlist")
    lef = (tmp_path / "layout" / "cmfb.lef").read_text()
    for port in netlist.PORTS["cmfb"]:
        assert f"PIN {port}\n" in lef
    assert (tmp_path / "netlist" / "cmfb.spice").read_text() == (ROOT_VIEWS / "cmfb.spice").read_text()
    assert plans["cmfb"].area > 0


LPF3 = "sizing_lpf3.json"


@pytest.mark.parametrize("cell", ["gmcell_1out", "gmcell_2out", "cmfb", "bias", "vbdiv", "indiv", "nicdiv"])
def test_turned_units_leave_every_device_as_many_units_each_way(cell):
    plan = layout.plan(cell, sizing(LPF3))
    turned = 0
    for group in plan.groups:
        ways = {}
        for row in group.rows:
            if any(unit.turned for unit in row.units):
                first = row.units[1].turned
                assert [unit.turned for unit in row.units] == [index % 2 == first for index in range(len(row.units))]
                assert not any(unit.strapped_drain or unit.strapped_source for unit in row.units)
            for unit in row.units:
                if not unit.dummy:
                    ways.setdefault(unit.group, [0, 0])[unit.turned] += 1
                    turned += unit.turned
        assert all(plain == round_ for plain, round_ in ways.values()) or not any(unit.turned for unit in group.units)
    assert turned


def guarded_rows(*rows):
    return layout.Group("tail", "nfet", [layout.Row([layout.Unit(f"{name}_{index}_{place}", name, "nfet", 1.0, 2.0, "D",
                                                                 "G", "S", x=3.0 * place)
                                                     for place, name in enumerate(names)])
                                         for index, names in enumerate(rows)])


@pytest.mark.parametrize("rows, turned", [((("A", "B", "B", "A"),), 2), ((("A", "B", "A", "B"),), 0),
                                          ((("A", "B", "A"), ("A", "B", "A")), 3),
                                          ((("DUMMY", "A", "B"), ("DUMMY", "B", "A")), 2),
                                          ((("A", "B", "A"), ("C", "D", "D", "C"), ("A", "B", "A")), 5)])
def test_units_are_turned_only_where_each_device_keeps_as_many_each_way(rows, turned):
    group = guarded_rows(*rows)
    layout.turn(group)
    assert sum(unit.turned for unit in group.units) == turned


def test_a_turned_unit_swaps_its_contacts():
    unit = layout.Unit("M1_0", "M1", "nfet", 1.0, 2.0, "D", "G", "S", x=10.0)
    assert (unit.source_x, unit.drain_x) == (10.0 - unit.offset, 10.0 + unit.offset)
    unit.turned = True
    assert (unit.source_x, unit.drain_x) == (10.0 + unit.offset, 10.0 - unit.offset)
    assert unit.sides == [("D", 10.0 - unit.offset), ("S", 10.0 + unit.offset)]


@pytest.mark.parametrize("nets, shared", [(("D", "D"), 1), (("D", "D2"), 0), (("D2", "D"), 0)])
def test_facing_contacts_on_one_net_share_one_stub(nets, shared):
    left = layout.Unit("M1_0", "M1", "nfet", 1.0, 2.0, nets[0], "G", "S", x=2.0)
    right = layout.Unit("M2_0", "M2", "nfet", 1.0, 2.0, nets[1], "G", "S", x=5.0, turned=True)
    shapes, skipped = layout._shared(layout.Row([left, right]))
    assert len(shapes) == len(skipped) == shared
    if shared:
        box = shapes[0][1]
        assert box[0] < left.drain_x < right.drain_x < box[2]
        assert skipped == {("M2_0", right.drain_x)}


def test_a_stacked_unit_shares_no_stub():
    left = layout.Unit("M1_0", "M1", "nfet", 1.0, 2.0, "D", "G", "S", x=2.0, strapped_source=True)
    right = layout.Unit("M2_0", "M2", "nfet", 1.0, 2.0, "D", "G", "S", x=5.0, turned=True)
    assert layout._shared(layout.Row([left, right])) == ([], set())


def pfet_stacks(name, count, l=8.0):
    return [[layout.Unit(f"{name}_{index}", name, "pfet", 2.0, l, "D", "G", "S")] for index in range(count)]


@pytest.mark.parametrize("counts, target, rows", [((("A", 8), ("B", 8)), 200.0, [16]),
                                                  ((("A", 8), ("B", 8)), 90.0, [8, 8]),
                                                  ((("A", 8), ("B", 8)), 70.0, [5, 6, 5]),
                                                  ((("A", 8), ("B", 8)), 40.0, [4, 4, 4, 4]),
                                                  ((("A", 9), ("B", 8)), 150.0, [6, 5, 6])])
def test_bias_rows_are_cut_even_and_mirrored(counts, target, rows):
    by_group = {name: pfet_stacks(name, count) for name, count in counts}
    found = layout.centroid_rows(by_group, list(counts), "DUMMY", target)
    assert [len(row) - 2 for row in found] == rows
    groups = [[unit.group for unit in row[1:-1]] for row in found]
    assert groups == [names[::-1] for names in groups[::-1]]
    pitch = layout._pitch(by_group["A"][0])
    assert all((len(row) - 2) * pitch <= target or len(row) == 3 for row in found)


@pytest.mark.parametrize("cell, widened", [("indiv", True), ("vbdiv", False), ("nicdiv", False)])
def test_divider_groups_take_rows_up_to_the_widest_group(cell, widened):
    plan = layout.plan(cell, sizing(LPF3))
    widths = {group.name: max(layout._row_width(row.units) for row in group.rows) for group in plan.groups}
    limit = max(layout.MAX_ROW, widths["divider"])
    assert all(width <= limit for width in widths.values())
    feed = plan.groups[2]
    by_group = {}
    for unit in feed.units:
        if not unit.dummy:
            by_group.setdefault(unit.group, []).append([unit])
    names = sorted(by_group, key=layout.INTERDIGITATION.index)
    narrow = layout.interdigitated_rows(by_group, names, "DUMMY")
    assert (len(feed.rows) < len(narrow)) == widened
    assert (widths["feed"] > layout.MAX_ROW) == widened


@pytest.mark.parametrize("cell", ["nicdiv", "indiv", "bias"])
def test_mirrored_rows_of_a_matched_group_sit_as_far_from_its_middle(cell):
    plan = layout.plan(cell, sizing(LPF3))
    for group in plan.groups:
        if not group.matched or len(group.rows) < 2:
            continue
        ys = [row.y for row in group.rows]
        sums = {round(low + high, 3) for low, high in zip(ys, ys[::-1])}
        assert len(sums) == 1, group.name
    divider = plan.groups[0] if cell != "bias" else plan.groups[1]
    pitches = {round(high - low, 3) for low, high in zip([row.y for row in divider.rows],
                                                         [row.y for row in divider.rows][1:])}
    assert len(pitches) > 1 or cell == "bias"


def test_narrow_groups_of_a_divider_go_side_by_side_with_their_metal2_apart():
    plan = layout.plan("nicdiv", sizing(LPF3))
    divider, tails, feed = plan.groups
    left, right = layout._extent(tails), layout._extent(feed)
    assert left[2] + layout._gap(tails, feed) <= right[0] + 1e-6 and right[2] <= layout._extent(divider)[2]
    assert left[1] < right[3] and right[1] < left[3]
    assert min(left[1], right[1]) >= layout._extent(divider)[3] + layout._gap(divider, feed) - 1e-6
    assert all(abs(a - b) >= layout.TRACK_PITCH - 1e-6 for a in layout._metal2(tails) for b in layout._metal2(feed))


@pytest.mark.parametrize("cell", ["vbdiv", "gmcell_2out", "cmfb"])
def test_groups_wider_together_than_the_widest_stay_stacked(cell):
    plan = layout.plan(cell, sizing(LPF3))
    for lower, upper in zip(plan.groups, plan.groups[1:]):
        below, above = layout._extent(lower), layout._extent(upper)
        assert above[1] == pytest.approx(below[3] + layout._gap(lower, upper))
        assert above[0] == pytest.approx(0.0)


def tracked_group(name, height, tracks):
    group = layout.Group(name, "nfet", [layout.Row([], diffusion_tracks={f"N{index}": y for index, y in enumerate(tracks)})])
    group.inner = (layout.RING_WIDTH, layout.RING_WIDTH, 10.0, height - layout.RING_WIDTH)
    group.outer = layout.grow(group.inner, layout.RING_WIDTH)
    return group


@pytest.mark.parametrize("tracks, most", [([0.8 + 0.5 * index for index in range(18)], None), ([1.0, 1.6], 2.0)])
def test_a_pair_side_by_side_keeps_its_metal2_a_track_pitch_apart(tracks, most):
    left, right = tracked_group("A", 10.0, tracks), tracked_group("B", 10.0, tracks)
    lift = layout._beside(left, right)
    assert all(abs(a - b - lift) >= layout.TRACK_PITCH - 1e-6
               for a in layout._metal2(left) for b in layout._metal2(right))
    if most is None:
        assert abs(lift) >= 9.3 - 0.205 + layout.TRACK_PITCH - 1e-6
    else:
        assert abs(lift) <= most


def test_a_pair_whose_metal2_cannot_clear_gets_no_height():
    full = [0.205 + 0.5 * index for index in range(20)]
    left, right = tracked_group("A", 10.0, full), tracked_group("B", 10.0, full)
    assert layout._beside(left, right) is None


def test_two_n_wells_keep_the_well_spacing_and_other_groups_the_group_gap():
    pfet, nfet = layout.Group("A", "pfet", []), layout.Group("B", "nfet", [])
    assert layout._gap(pfet, pfet) == layout.WELL_GAP >= 1.27
    assert layout._gap(pfet, nfet) == layout._gap(nfet, pfet) == layout._gap(nfet, nfet) == layout.GROUP_GAP


def test_spread_order_keeps_every_unit_and_spreads_each_device():
    order = layout.spread_order({"MA1": 1, "MB1": 2, "MA2": 1, "MB2": 2})
    assert sorted(order) == ["MA1", "MA2", "MB1", "MB1", "MB2", "MB2"]
    assert order.index("MA1") not in (0, len(order) - 1)
    tripled = layout.spread_order({"MTA": 12, "MTD": 4})
    places = [index for index, name in enumerate(tripled) if name == "MTD"]
    assert len(tripled) == 16 and max(b - a for a, b in zip(places, places[1:])) <= 5
