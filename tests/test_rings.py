import json
import random
import shutil
import subprocess
import sys
from pathlib import Path

import klayout.db as db
import pytest

from cliffgm import layout
from cliffgm.checks import rings

ROOT = Path(__file__).parent.parent
CASES = Path(__file__).parent / "cases"
FAULTS = Path(__file__).parent / "faults"

OUTER = (0.0, 0.0, 10.0, 10.0)
WIDTH = 0.41
INNER = (0.41, 0.41, 9.59, 9.59)
UNITS = (2.5, 3.0, 7.5, 7.0)


def sides(gap=0.0):
    """Tap of a square ring as four abutting sides; a gap shortens the bottom side at its right end."""
    left, bottom, right, top = OUTER
    return [(left, bottom, left + WIDTH, top), (right - WIDTH, bottom, right, top),
            (left + WIDTH, bottom, right - WIDTH - gap, bottom + WIDTH),
            (left + WIDTH, top - WIDTH, right - WIDTH, top)]


def draw(path, kind="ptap", gap=0.0, well=None, device=(3.0, 4.0), via2=True, label="VSS", cell="ringcell",
         extra=(), texts=()):
    target = db.Layout()
    target.dbu = 0.001
    top = target.create_cell(cell)

    def paint(layer, box):
        top.shapes(target.layer(*layer)).insert(db.DBox(*box))

    # ring
    implant, device_implant = (rings.PSDM, rings.NSDM) if kind == "ptap" else (rings.NSDM, rings.PSDM)
    for box in sides(gap):
        paint(rings.TAP, box)
        paint(implant, (box[0] - 0.125, box[1] - 0.125, box[2] + 0.125, box[3] + 0.125))
    if well:
        paint(rings.NWELL, well)

    # transistor
    x, y = device
    paint(rings.DIFF, (x, y, x + 4.0, y + 2.0))
    paint(device_implant, (x - 0.125, y - 0.125, x + 4.125, y + 2.125))
    paint(rings.POLY, (x + 1.8, y - 0.5, x + 2.2, y + 2.5))

    # tie from the bottom side to a supply label on met3
    paint(rings.LICON, (2.0, 0.12, 2.17, 0.29))
    paint(rings.LI, (0.41, 0.0, 9.59, 0.41))
    paint(rings.MCON, (2.0, 0.12, 2.17, 0.29))
    paint(rings.MET1, (0.41, 0.0, 9.59, 0.41))
    paint(rings.VIA, (2.87, 0.075, 3.13, 0.335))
    paint(rings.MET2, (2.7, -2.0, 3.3, 0.41))
    if via2:
        paint(rings.VIA2, (2.86, -1.64, 3.14, -1.36))
    paint(rings.MET3, (2.5, -3.0, 3.5, -1.0))
    top.shapes(target.layer(70, 5)).insert(db.DText(label, db.DTrans(db.DVector(3.0, -2.0))))
    for layer, box in extra:
        paint(layer, box)
    for layer, text, x, y in texts:
        top.shapes(target.layer(*layer)).insert(db.DText(text, db.DTrans(db.DVector(x, y))))

    target.write(str(path))
    return path


def record(path, kind="ptap", net="VSS", units=UNITS, cell="ringcell", devices=("M1",)):
    entry = {"group": "tail", "devices": list(devices), "ring": kind, "net": net, "units_um": list(units),
             "inner_um": list(INNER), "outer_um": list(OUTER), "bars_um": []}
    guard = path.with_name(path.name.removesuffix(".gds") + ".guard.json")
    guard.write_text(json.dumps({"cell": cell, "rings": [entry]}))
    return path


def statuses(gds):
    return [(result.status, result.group, result.kind, result.net) for result in rings.check(gds)]


def test_a_closed_ptap_ring_passes(tmp_path, capsys):
    gds = record(draw(tmp_path / "ring.gds"))
    assert statuses(gds) == [("ok", "tail", "ptap", "VSS")]
    assert rings.main([str(gds)]) == 0
    assert capsys.readouterr().out.splitlines() == ["ring ok: ringcell tail ptap VSS",
                                                    "rings pass: 1 ok, 0 failed, 0 layouts unchecked"]


def test_a_gap_of_one_grid_step_is_open(tmp_path, capsys):
    gds = record(draw(tmp_path / "ring.gds", gap=0.005))
    assert statuses(gds) == [("open", "tail", "ptap", "VSS")]
    assert rings.main([str(gds)]) == 1
    assert ("ring open: ringcell tail ptap VSS (diffusion at 3.000,4.000 um is not inside a closed loop of tap)"
            in capsys.readouterr().out)


def test_a_group_outside_its_ring_fails(tmp_path):
    gds = record(draw(tmp_path / "ring.gds", device=(12.0, 4.0)), units=(11.5, 3.0, 16.5, 7.0))
    assert statuses(gds) == [("outside", "tail", "ptap", "VSS")]


def test_a_record_on_empty_space_fails(tmp_path):
    gds = record(draw(tmp_path / "ring.gds"), units=(1.0, 1.0, 2.0, 2.0))
    assert statuses(gds) == [("empty", "tail", "ptap", "VSS")]


def test_fewer_gates_than_devices_fail(tmp_path):
    gds = record(draw(tmp_path / "ring.gds"), devices=("M1", "M2"))
    assert [result.detail for result in rings.check(gds)] == ["units_um holds 1 of the 2 nfet gates needed"]


def test_an_ntap_ring_in_the_well_passes(tmp_path):
    gds = record(draw(tmp_path / "ring.gds", kind="ntap", well=(-0.18, -0.18, 10.18, 10.18), label="VDD"),
                 kind="ntap", net="VDD")
    assert statuses(gds) == [("ok", "tail", "ntap", "VDD")]


def test_an_ntap_ring_outside_the_well_is_missing(tmp_path):
    gds = record(draw(tmp_path / "ring.gds", kind="ntap", label="VDD"), kind="ntap", net="VDD")
    assert statuses(gds) == [("missing", "tail", "ntap", "VDD")]


def test_a_ring_of_the_other_kind_is_missing(tmp_path):
    gds = record(draw(tmp_path / "ring.gds"), kind="ntap", net="VSS")
    assert statuses(gds) == [("missing", "tail", "ntap", "VSS")]


def test_a_ring_without_a_via_to_its_label_is_not_tied(tmp_path):
    gds = record(draw(tmp_path / "ring.gds", via2=False))
    assert statuses(gds) == [("not tied", "tail", "ptap", "VSS")]


def test_a_ring_tied_to_the_other_supply_is_not_tied(tmp_path):
    gds = record(draw(tmp_path / "ring.gds", label="VDD"))
    assert statuses(gds) == [("not tied", "tail", "ptap", "VSS")]


def test_a_ring_shorted_to_the_other_supply_is_not_tied(tmp_path, capsys):
    gds = record(draw(tmp_path / "ring.gds", texts=[((70, 5), "VDD", 3.0, -1.5)]))
    assert statuses(gds) == [("not tied", "tail", "ptap", "VSS")]
    rings.main([str(gds)])
    assert "the ring also reaches VDD" in capsys.readouterr().out


def test_a_tie_down_to_a_labelled_met1_island_passes(tmp_path):
    island = [(rings.VIA, (5.87, -1.63, 6.13, -1.37)), (rings.MET1, (5.5, -2.0, 6.5, -1.0)),
              (rings.MET2, (3.3, -1.8, 6.3, -1.2))]
    gds = record(draw(tmp_path / "ring.gds", via2=False, label="VDD", extra=island,
                      texts=[((68, 5), "VSS", 6.0, -1.2)]))
    assert statuses(gds) == [("ok", "tail", "ptap", "VSS")]


def test_a_missing_gds_fails(tmp_path, capsys):
    gds = record(tmp_path / "ring.gds")
    assert rings.main([str(gds)]) == 1
    out = capsys.readouterr().out
    assert "ring check error" in out and "no GDS" in out


@pytest.mark.parametrize("size", [4096, 0])
def test_a_garbled_gds_fails(tmp_path, size):
    gds = record(tmp_path / "ring.gds")
    gds.write_bytes(random.Random(7).randbytes(size))
    with pytest.raises(rings.RingError, match="cannot read GDS"):
        rings.check(gds)


def test_a_truncated_gds_fails(tmp_path):
    gds = record(draw(tmp_path / "ring.gds"))
    gds.write_bytes(gds.read_bytes()[:300])
    with pytest.raises(rings.RingError, match="cannot read GDS"):
        rings.check(gds)


def test_a_gds_without_the_recorded_cell_fails(tmp_path):
    gds = record(draw(tmp_path / "ring.gds"), cell="othercell")
    with pytest.raises(rings.RingError, match="no cell othercell"):
        rings.check(gds)


def test_a_missing_record_fails(tmp_path):
    gds = draw(tmp_path / "ring.gds")
    with pytest.raises(rings.RingError, match="no guard record"):
        rings.check(gds)


@pytest.mark.parametrize("text", ["", "{\"cell\": \"ringcell\"", "{\"cell\": \"ringcell\", \"rings\": []}",
                                  "{\"cell\": \"ringcell\", \"rings\": [{\"group\": \"tail\", \"ring\": \"ptap\"}]}"])
def test_a_garbled_or_empty_record_fails(tmp_path, text):
    gds = draw(tmp_path / "ring.gds")
    (tmp_path / "ring.guard.json").write_text(text)
    with pytest.raises(rings.RingError):
        rings.check(gds)


def test_one_bad_layout_fails_the_run(tmp_path, capsys):
    good = record(draw(tmp_path / "good.gds"))
    bad = record(draw(tmp_path / "bad.gds", gap=0.005))
    assert rings.main([str(good), str(bad)]) == 1
    assert capsys.readouterr().out.splitlines()[-1] == "rings FAIL: 1 ok, 1 failed, 0 layouts unchecked"


@pytest.fixture(scope="module")
def gmcell(tmp_path_factory):
    folder = tmp_path_factory.mktemp("gmcell")
    layout.build(CASES / "sizing_provisional.json", folder / "layout", ["gmcell_1out"], folder / "netlist")
    return folder / "layout" / "gmcell_1out.gds"


def test_the_gmcell_rings_pass(gmcell):
    assert statuses(gmcell) == [("ok", "input", "ptap", "VSS"), ("ok", "tail", "ptap", "VSS"),
                                ("ok", "loads", "ntap", "VDD")]


def test_the_ring_gone_fault_is_caught(tmp_path):
    copy = tmp_path / "project"
    shutil.copytree(ROOT / "cliffgm", copy / "cliffgm", ignore=shutil.ignore_patterns("__pycache__"))
    subprocess.run(["patch", "-p1", "-i", str(FAULTS / "ring_gone.patch")], cwd=copy, check=True, capture_output=True)
    subprocess.run([sys.executable, "-m", "cliffgm.layout", "--sizing", str(CASES / "sizing_provisional.json"),
                    "--netlist-dir", "netlist", "--out", "layout", "gmcell_1out"], cwd=copy, check=True,
                   capture_output=True)
    result = subprocess.run([sys.executable, "-m", "cliffgm.checks.rings", "layout/gmcell_1out.gds"], cwd=copy,
                            capture_output=True, text=True)
    assert result.returncode == 1
    assert "ring missing: gmcell_1out tail ptap VSS" in result.stdout
    assert "ring ok: gmcell_1out input ptap VSS" in result.stdout
