from pathlib import Path

import pytest

from cliffgm import floorplan, layout, netlist, sizingfile

CASES = Path(__file__).parent / "cases"


@pytest.fixture(scope="module")
def sizing():
    return sizingfile.checked(sizingfile.load(CASES / "sizing_lpf3.json"))


@pytest.fixture(scope="module")
def top(sizing):
    return floorplan.plan(sizing)


def overlaps(a, b, gap=0.0):
    return a[0] < b[2] + gap and b[0] < a[2] + gap and a[1] < b[3] + gap and b[1] < a[3] + gap


@pytest.mark.parametrize("count, columns", [(68, 17), (53, 9), (14, 7), (1, 1)])
def test_columns_fill_the_array(count, columns):
    assert floorplan.columns_for(count, 40) == columns


def test_columns_keep_to_the_limit():
    assert floorplan.columns_for(68, 8) <= 8


@pytest.mark.parametrize("count, limit", [(0, 10), (10, 0)])
def test_columns_refuse_an_empty_array(count, limit):
    with pytest.raises(floorplan.FloorplanError):
        floorplan.columns_for(count, limit)


def array(kind, count, columns):
    bottoms = ("VSS", "VSS") if kind == "node" else ("OUTP", "OUTN")
    return floorplan.array_plan(floorplan.Array("CX", kind, ("N1P", "N1N"), bottoms, count, 6.0, 6.0, columns))


@pytest.mark.parametrize("kind, count, columns", [("node", 68, 17), ("node", 53, 9), ("bridge", 14, 7),
                                                  ("bridge", 13, 7)])
def test_array_units_and_dummy_ring(kind, count, columns):
    drawn = array(kind, count, columns)
    for net in ("N1P", "N1N"):
        assert sum(unit["top"] == net for unit in drawn.units) == count
    rows = drawn.rows
    ring = [unit for unit in drawn.units if unit["dummy"] and unit["bottom"] is None]
    assert len(ring) == 2 * (columns + 2) + 2 * rows
    filler = [unit for unit in drawn.units if unit["dummy"] and unit["bottom"] is not None]
    assert len(filler) == rows * columns - 2 * count

    # every unit inside the array, none closer to another than the gap of its kind
    gap = floorplan.CAP_GAP - 1e-6
    for index, unit in enumerate(drawn.units):
        assert all(value >= low for value, low in zip(unit["capm"][:2], drawn.box[:2]))
        assert all(value <= high for value, high in zip(unit["capm"][2:], drawn.box[2:]))
        for other in drawn.units[index + 1:]:
            assert not overlaps(unit["capm"], other["capm"], gap)


def test_bridge_rows_keep_the_wider_gap():
    drawn = array("bridge", 14, 7)
    plates = {}
    for unit in drawn.units:
        if unit["top"]:
            plates.setdefault(unit["bottom"], []).append(unit["capm"])
    for first in plates["OUTP"]:
        for second in plates["OUTN"]:
            assert not overlaps(first, second, floorplan.BRIDGE_GAP - 1e-6)


def test_interleaved_rows_alternate():
    drawn = array("node", 68, 17)
    rows = {}
    for unit in drawn.units:
        if unit["top"]:
            rows.setdefault(round(unit["capm"][1], 3), set()).add(unit["top"])
    order = [rows[key] for key in sorted(rows)]
    assert all(len(nets) == 1 for nets in order)
    assert [next(iter(nets)) for nets in order] == ["N1P", "N1N"] * (len(order) // 2)


@pytest.mark.parametrize("kind, layers", [("node", {"metal4"}), ("bridge", {"metal3", "metal4"})])
def test_descents_reach_every_plate_net(kind, layers):
    drawn = array(kind, 14, 7)
    nets = {net for net, _, _ in drawn.descents}
    assert {"N1P", "N1N"} <= nets
    assert {layer for _, layer, _ in drawn.descents} == layers
    if kind == "bridge":
        assert {"OUTP", "OUTN"} <= nets


def test_cells_do_not_overlap(top):
    for index, item in enumerate(top.placed):
        for other in top.placed[index + 1:]:
            assert not overlaps(item.box, other.box)
    assert [item.name for item in top.placed] == list(floorplan.ROW)


def test_arrays_lie_over_their_node(top):
    boxes = {item.name: item.box for item in top.placed}
    for array in top.arrays:
        node = "L" if array.kind == "bridge" else next(key for key, pair in netlist.WIRES.items()
                                                         if pair == array.tops)
        names = floorplan.NODE_CELLS[node]
        assert boxes[names[0]][0] <= array.box[0] and array.box[2] <= boxes[names[-1]][2]
        for other in top.arrays:
            if other is not array:
                assert not overlaps(array.box, other.box)


def test_every_net_has_a_track_and_ports_are_numbered(top, sizing):
    nets = {net for _, _, nets in netlist.top_instances(sizing) for net in nets}
    assert nets <= set(top.tracks)
    ports = [(net, index) for net, index, _ in top.labels if index]
    assert ports == [(net, number) for number, net in enumerate(netlist.TOP_PORTS, 1)]
    assert {net for net, _, _ in top.labels} == set(top.tracks)


def test_wires_of_a_node_run_equal_length(top):
    tracks = {}
    for layer, box in top.shapes:
        if layer == "metal2":
            tracks.setdefault(round((box[1] + box[3]) / 2, 3), []).append(box)
    for plus, minus in floorplan.PAIRS:
        ends = [max(tracks[top.tracks[net][0]], key=lambda box: box[2] - box[0]) for net in (plus, minus)]
        assert ends[0][0] == pytest.approx(ends[1][0]) and ends[0][2] == pytest.approx(ends[1][2])


def test_unknown_instances_are_refused(sizing, monkeypatch):
    monkeypatch.setattr(floorplan, "ROW", floorplan.ROW[:-1])
    with pytest.raises(floorplan.FloorplanError):
        floorplan.plan(sizing)


def test_arrays_wider_than_their_node_are_refused(sizing, monkeypatch):
    monkeypatch.setattr(floorplan, "NODE_CELLS", {**floorplan.NODE_CELLS, "L": ("XCML",)})
    with pytest.raises(floorplan.FloorplanError):
        floorplan.plan(sizing)


def test_script_saves_only_the_top_cell(top):
    script = floorplan.tcl(top)
    assert "writeall" not in script and f"save {netlist.TOP}" in script
    assert script.count("getcell") == len(floorplan.ROW)


def test_script_stops_on_a_cell_without_layout(top):
    script = floorplan.tcl(top)
    assert script.count("file exists") == len({item.cell for item in top.placed})
    assert script.index("file exists bias.mag") < script.index("getcell bias")
