import importlib
import json
import os
import pkgutil
import subprocess
import sys
from pathlib import Path

import pytest

import cliffgm
from cliffgm import ROOT, cli, cmstep, divider, ladder, layout, kit, parasitics, predict, sizing, spice

CASES = Path(__file__).parent / "cases"
BUILT = CASES / "sizing_lpf3.json"


def built():
    return json.loads(BUILT.read_text())


def build(tmp_path, data):
    path = tmp_path / "edited.json"
    path.write_text(json.dumps(data))
    return cli.main(["build", "specs/lpf3.yaml", "--out", str(tmp_path / "build"), "--sizing", str(path)])


def stub_predict(monkeypatch):
    """Stands in for the predictor, whose own tests run it, and records the corners that the build asks for."""
    calls = []

    def run(sized, corners, folder, workers=7, known=None, finished=None):
        calls.append([corner.name for corner in corners])
        frequencies = predict.points(sized)
        nodes = {node: {"frequencies": frequencies, "parasitic": [4.4e-13] * 9, "conductance": [0.012] * 9,
                        "low": 0.0012} for node in ("1", "L", "3")}
        cells = {pair: {"frequencies": frequencies, "low": 32.5e-6, "magnitude": [1.0] * 9, "phase": [-0.4] * 9}
                 for pair in ("tin.1", "t1.1", "t1.2", "tl.1", "tl.2", "t3.1", "t3.2")}
        rows = [{"corner": corner.name, "i0": 2e-6 + 1e-8 * index, "estimate": 2e-6, "measured_at": 2e-6,
                 "iterations": 2, "passes": 1, "unit": 7.56e-14, "gm_target": 32.1e-6, "gm_target_flat": 34.2e-6, "aim": 1e6, "edge_atten": 1.05e6,
                 "gm_reference": 32.4e-6, "edge_reference": 9.9e5, "k": 96.6e-6, "id1": 2.77e-6,
                 "vb_error": -4e-4, "nodes": nodes, "cells": cells}
                for index, corner in enumerate(corners)]
        for row in rows:
            if finished:
                finished(row)
        return rows
    monkeypatch.setattr(predict, "run", run)
    return calls


def one_line(text):
    lines = text.splitlines()
    assert len(lines) == 1, text
    assert lines[0].startswith("cliffgm: ") and "Traceback" not in text
    return lines[0]


def test_missing_sizing_fails(tmp_path, capsys):
    assert cli.main(["build", "specs/lpf3.yaml", "--out", str(tmp_path), "--sizing", str(tmp_path / "none.json")]) == 1
    assert "no readable sizing" in one_line(capsys.readouterr().err)


def test_garbled_sizing_fails(tmp_path, capsys):
    path = tmp_path / "sizing.json"
    path.write_text("{not json")
    assert cli.main(["build", "specs/lpf3.yaml", "--out", str(tmp_path), "--sizing", str(path)]) == 1
    assert "is not JSON" in one_line(capsys.readouterr().err)


def test_sizing_without_checks_fails(tmp_path, capsys):
    data = built()
    del data["checks"]
    assert build(tmp_path, data) == 1
    assert "holds no checks" in one_line(capsys.readouterr().err)
    assert build(tmp_path, {"vcm": 1.1, "devices": {}}) == 1
    assert "sizes no in device" in one_line(capsys.readouterr().err)


# figures edited in a built sizing.json, each of which a build from --sizing must refuse with a message naming it

def only_tt(data, *tables):
    if "checks" in tables:
        data["checks"] = [row for row in data["checks"] if row["corner"] == "tt"]
    if "corners" in tables:
        data["corners"] = {"tt": data["corners"]["tt"]}
    if "nodes" in tables:
        for entry in data["dividers"]["nodes"].values():
            entry["corners"] = {"tt": entry["corners"]["tt"]}


def place(cell, corner, factor):
    """The 1-based number of a check row in the built file, as the messages count them."""
    rows = built()["checks"]
    return next(index for index, row in enumerate(rows, 1)
                if (row["cell"], row["corner"], row["factor"]) == (cell, corner, factor))


def margin_row(data, cell, corner, factor=1.0):
    return data["checks"][place(cell, corner, factor) - 1]


WORST_INPUT = built()["dividers"]["input"]["worst"]["corner"]
HAND = -4 / built()["dividers"]["impedance"]["gm"]

EDITS = {
    "impedance_plus_9_mohm": (lambda data: data["dividers"]["impedance"].update(z=9e6),
                              "the divider impedance is 9e+06 ohm, of the wrong sign"),
    "impedance_twice_the_hand_value": (lambda data: data["dividers"]["impedance"].update(z=2 * HAND),
                                       f"the divider impedance is {2 * HAND:.4g} ohm against -4/gm"),
    "input_vb_error_50_mv": (lambda data: data["dividers"]["input"]["worst"].update(vb_error=50e-3),
                             f"VB of the divider of Tin is +50.00 mV off the input mean at {WORST_INPUT}"),
    "input_vb_follow_0.1": (lambda data: data["dividers"]["input"]["slowest"].update(vb_follow=0.1),
                            "VB of the divider of Tin follows 0.100 of the input common mode at 100 kHz"),
    "only_tt_check_rows": (lambda data: only_tt(data, "checks"),
                           "checks have no row of gmcell_1out at ss_cold, 1 I0, gmcell_1out at ss_cold, 1.1 I0"),
    "only_tt_corners": (lambda data: only_tt(data, "corners"), "corners has no row at corner ss_cold, ss_hot"),
    "only_tt_divider_rows": (lambda data: only_tt(data, "nodes"), "dividers node 1 has no row at corner ss_cold"),
    "only_tt_everywhere": (lambda data: only_tt(data, "checks", "corners", "nodes"),
                           "corners has no row at corner ss_cold"),
    "nan_margin": (lambda data: margin_row(data, "gmcell_1out", "ff_cold").update(margin=float("nan")),
                   f"checks row {place('gmcell_1out', 'ff_cold', 1.0)} (gmcell_1out at ff_cold) margin is nan, "
                   "not a finite number"),
    "row_without_margin": (lambda data: margin_row(data, "gmcell_2out", "ss_hot").pop("margin"),
                           f"checks row {place('gmcell_2out', 'ss_hot', 1.0)} (gmcell_2out at ss_hot) has no margin"),
    "vds_margin_just_short": (lambda data: margin_row(data, "gmcell_2out", "ss_hot").update(margin=0.0499),
                              "VDS margin 49.9 mV of M4 in gmcell_2out at ss_hot"),
    "node_window_not_pending": (lambda data: data["dividers"]["nodes"]["1"]["corners"]["ss_hot"].update(net_p=1.5),
                                "wire P of node 1 keeps +1.500 % of Gm at ss_hot, above 1 % (not in signoff/pending as "
                                "plan:divider:node_1:window)"),
    "hand_value_edited": (lambda data: data["dividers"]["impedance"].update(hand=9e6),
                          f"dividers impedance hand is 9e+06 ohm, but -4/gm is {HAND:.6g} ohm"),
}


@pytest.mark.parametrize("name", EDITS)
def test_an_edited_sizing_stops_the_build(tmp_path, capsys, monkeypatch, name):
    monkeypatch.setattr(layout, "build", lambda *args, **kwargs: pytest.fail("the build went on to the layout"))
    change, message = EDITS[name]
    data = built()
    change(data)
    assert build(tmp_path, data) == 1
    assert message in one_line(capsys.readouterr().err)
    assert not (tmp_path / "build" / "netlist").exists()


def stepped(calls):
    """A stand-in for the common-mode step of the build, which records what it was given to run."""
    def step(sized, corners, netlist_path, i0_path, folder, report_path, workers=3, currents=None):
        written = Path(netlist_path).is_file()
        found = {name: currents(name) if currents else predict.read_i0(i0_path, name) for name in cmstep.CORNERS}
        calls.append({"netlist": netlist_path, "written": written, "i0_path": i0_path, "currents": found,
                      "report": report_path, "workers": workers})
        return ["cmstep stand-in"]
    return step


def test_a_built_sizing_builds(tmp_path, capsys, monkeypatch):
    drawn, checked, steps = [], [], []
    predicted = stub_predict(monkeypatch)
    monkeypatch.setattr(layout, "run_magic", lambda cell, folder: drawn.append(cell))
    monkeypatch.setattr(sizing, "check_units", lambda units, corners, folder, workers=7: checked.extend(units))
    monkeypatch.setattr(cmstep, "build", stepped(steps))
    assert build(tmp_path, built()) == 0
    # the common-mode step runs once, on the written lpf3 netlist with the currents of the build's I0 table
    out = tmp_path / "build"
    table = out / "lpf3" / "i0.csv"
    assert steps == [{"netlist": out / "netlist" / "lpf3.spice", "written": True, "i0_path": table,
                      "currents": {name: predict.read_i0(table, name) for name in cmstep.CORNERS},
                      "report": out / "lpf3" / "cmstep.md", "workers": 7}]
    captured = capsys.readouterr()
    assert captured.err == "" and "cmstep stand-in" in captured.out
    # every unit geometry that the build draws has its operating point run at every corner
    assert sorted(checked) == sizing.geometries(built()) and ("nfet", 0.42, built()["devices"]["div"]["l"]) in checked
    assert drawn == ["gmcell_1out", "gmcell_2out", "nicdiv", "nicdiv1", "actdiv", "cmfb", "routpair", "bias", "vbdiv",
                     "indiv", "lpf3"]
    # i0.csv holds the predictor's currents at the sign-off corners, in the order of the limits file
    names = [corner.name for corner in kit.corners()]
    assert predicted == [names]
    assert (tmp_path / "build" / "lpf3" / "i0.csv").read_text().splitlines() == ["corner,i0_a"] + [
        f"{name},{2e-6 + 1e-8 * index:.6e}" for index, name in enumerate(names)]
    assert (tmp_path / "build" / "lpf3" / "predict.md").read_text().startswith("# Bias-current prediction")
    assert (tmp_path / "build" / "lpf3" / "sizing.json").read_text() == BUILT.read_text()
    # every drawn cell and lpf3 has a netlist
    assert sorted(path.name for path in (tmp_path / "build" / "netlist").iterdir()) == sorted(
        f"{cell}.spice" for cell in drawn)


def test_dividers_sized_for_a_file_without_them_are_checked(tmp_path, capsys, monkeypatch):
    data = built()
    dividers = data.pop("dividers")
    data.pop("bias")
    dividers["impedance"]["z"] = 9e6
    calls = []

    def run(sizing, folder, corners=None, workers=7):
        calls.append(folder)
        return dict(sizing, dividers=dividers)

    monkeypatch.setattr(divider, "run", run)
    assert build(tmp_path, data) == 1
    assert len(calls) == 1
    assert "of the wrong sign" in one_line(capsys.readouterr().err)
    written = json.loads((tmp_path / "build" / "lpf3" / "sizing.json").read_text())
    assert written["dividers"]["impedance"]["z"] == 9e6


def test_a_sizing_without_a_ladder_maps_it_once_and_writes_it(tmp_path, capsys, monkeypatch):
    data = built()
    stored = data.pop("ladder")
    calls = []

    def run(sizing, specification, folder, corners=None, workers=7, wiring=None):
        calls.append((specification.name, wiring))
        return dict(sizing, ladder=stored)

    monkeypatch.setattr(ladder, "run", run)
    monkeypatch.setattr(layout, "run_magic", lambda cell, folder: None)
    stub_predict(monkeypatch)
    monkeypatch.setattr(sizing, "check_units", lambda units, corners, folder, workers=7: units)
    monkeypatch.setattr(cmstep, "build", stepped([]))
    assert build(tmp_path, data) == 0
    # the wiring that an extracted layout fed back reaches the capacitor table
    assert calls == [("lpf3", parasitics.load(ROOT / "views" / "lpf3" / "wiring.json"))]
    assert (tmp_path / "build" / "lpf3" / "sizing.json").read_text() == BUILT.read_text()
    assert (tmp_path / "build" / "lpf3" / "ladder.md").read_text().startswith("# Ladder and capacitors")


def test_a_sizing_with_a_ladder_is_not_mapped_again(tmp_path, capsys, monkeypatch):
    monkeypatch.setattr(ladder, "run", lambda *args, **kwargs: pytest.fail("the ladder was mapped again"))
    monkeypatch.setattr(layout, "run_magic", lambda cell, folder: None)
    stub_predict(monkeypatch)
    monkeypatch.setattr(sizing, "check_units", lambda units, corners, folder, workers=7: units)
    monkeypatch.setattr(cmstep, "build", stepped([]))
    assert build(tmp_path, built()) == 0


@pytest.mark.parametrize("done", [0, 1])
def test_a_failed_prediction_stops_the_waiting_step(tmp_path, capsys, monkeypatch, done):
    def run(sized, corners, folder, workers=7, known=None, finished=None):
        for corner in corners[:done]:
            finished({"corner": corner.name, "i0": 2e-6})
        raise predict.PredictError("the I0 of sf_cold moved in each of 3 passes")

    steps = []
    monkeypatch.setattr(predict, "run", run)
    monkeypatch.setattr(layout, "run_magic", lambda cell, folder: None)
    monkeypatch.setattr(sizing, "check_units", lambda units, corners, folder, workers=7: units)
    monkeypatch.setattr(cmstep, "build", stepped(steps))
    assert build(tmp_path, built()) == 1
    assert "the I0 of sf_cold moved in each of 3 passes" in one_line(capsys.readouterr().err)
    assert steps == [] and not (tmp_path / "build" / "lpf3" / "i0.csv").exists()


def test_corners_that_the_predictor_does_not_hand_on_are_taken_from_its_rows(tmp_path, monkeypatch):
    stub_predict(monkeypatch)
    stub = predict.run
    steps = []
    monkeypatch.setattr(predict, "run", lambda sized, corners, folder, workers=7, known=None, finished=None:
                        stub(sized, corners, folder, workers, known))
    monkeypatch.setattr(layout, "run_magic", lambda cell, folder: None)
    monkeypatch.setattr(sizing, "check_units", lambda units, corners, folder, workers=7: units)
    monkeypatch.setattr(cmstep, "build", stepped(steps))
    assert build(tmp_path, built()) == 0
    table = tmp_path / "build" / "lpf3" / "i0.csv"
    assert steps[0]["currents"] == {name: predict.read_i0(table, name) for name in cmstep.CORNERS}


def test_a_corner_that_the_predictor_leaves_out_fails_its_waiting_step(tmp_path, capsys, monkeypatch):
    stub_predict(monkeypatch)
    stub = predict.run
    monkeypatch.setattr(predict, "run", lambda sized, corners, folder, workers=7, known=None, finished=None: [
        row for row in stub(sized, corners, folder, workers, known) if row["corner"] != "sf_cold"])
    monkeypatch.setattr(predict, "write", lambda rows, sized, folder, verb="predict": folder / "i0.csv")
    monkeypatch.setattr(layout, "run_magic", lambda cell, folder: None)
    monkeypatch.setattr(sizing, "check_units", lambda units, corners, folder, workers=7: units)
    monkeypatch.setattr(cmstep, "build", stepped([]))
    assert build(tmp_path, built()) == 1
    assert "no I0 was predicted at sf_cold" in one_line(capsys.readouterr().err)


def test_a_ladder_of_other_elements_stops_the_build(tmp_path, capsys, monkeypatch):
    monkeypatch.setattr(layout, "build", lambda *args, **kwargs: pytest.fail("the build went on to the layout"))
    data = built()
    data["ladder"]["prototype"]["series"][0] = 0.96
    assert build(tmp_path, data) == 1
    assert "order: the sizing's series elements [0.96] are not the specification's" in one_line(capsys.readouterr().err)
    assert not (tmp_path / "build" / "netlist").exists()


# every error class of the package ends the command line with one line and status 1

def project_errors():
    found = set()
    for module in pkgutil.walk_packages(cliffgm.__path__, "cliffgm."):
        if module.name.endswith("__main__"):
            continue
        for value in vars(importlib.import_module(module.name)).values():
            if isinstance(value, type) and issubclass(value, Exception) and value.__module__.startswith("cliffgm."):
                found.add(value)
    return sorted(found, key=lambda error: f"{error.__module__}.{error.__qualname__}")


ERRORS = project_errors()


def test_every_error_class_is_found():
    assert {kit.KitError, spice.SpiceError, layout.LayoutError} <= set(ERRORS) and len(ERRORS) >= 10


@pytest.mark.parametrize("error", ERRORS, ids=lambda error: error.__qualname__)
def test_a_project_error_ends_with_one_line(monkeypatch, capsys, error):
    def fail(arguments):
        raise error("first line\nsecond line of a log")

    monkeypatch.setattr(cli, "build", fail)
    assert cli.main(["build", "specs/lpf3.yaml"]) == 1
    captured = capsys.readouterr()
    assert one_line(captured.err) == "cliffgm: first line second line of a log"
    assert captured.out == ""


def run_command(tmp_path, environment, *words):
    return subprocess.run([sys.executable, "-m", "cliffgm", "build", "specs/lpf3.yaml", "--out", str(tmp_path / "build"),
                           *words], cwd=ROOT, env=dict(os.environ, **environment), capture_output=True, text=True)


def test_command_line_ends_a_kit_error_with_one_line(tmp_path):
    result = run_command(tmp_path, {"PDK_ROOT": str(tmp_path / "nokit")}, "--sizing", str(BUILT))
    assert result.returncode == 1
    assert one_line(result.stderr) == f"cliffgm: no sky130A kit under {tmp_path / 'nokit'}"


def test_command_line_ends_a_spice_error_with_one_line(tmp_path):
    (tmp_path / "bin").mkdir()
    result = run_command(tmp_path, {"PATH": str(tmp_path / "bin")}, "--jobs", "1")
    assert result.returncode == 1
    assert one_line(result.stderr) == "cliffgm: ngspice is not on the PATH"


def test_a_corner_outside_the_specification_stops_the_build(tmp_path, capsys, monkeypatch):
    corners = kit.corners() + [kit.Corner("nokit_hot", "ss", 1.62, 150.0, "high", "high")]
    monkeypatch.setattr(kit, "corners", lambda limits=None: corners)
    assert cli.main(["build", "specs/lpf3.yaml", "--out", str(tmp_path), "--sizing", str(BUILT)]) == 1
    assert "temperature: corner nokit_hot runs at 150 C, outside -40 to 125 C" in one_line(capsys.readouterr().err)
    assert not (tmp_path / "lpf3").exists()


def test_a_specification_without_its_limits_file_stops_the_build(tmp_path, capsys):
    spec = tmp_path / "nokit_filter.yaml"
    spec.write_text((ROOT / "specs" / "lpf3.yaml").read_text().replace("name: lpf3", "name: nokit_filter"))
    assert cli.main(["build", str(spec), "--out", str(tmp_path / "build")]) == 1
    assert "no limits file" in one_line(capsys.readouterr().err)
