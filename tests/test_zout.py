import json
from pathlib import Path

import pytest

from cliffgm import sizingfile, zout
from cliffgm.zout import ZoutError

CASES = Path(__file__).parent / "cases"


def sized():
    sizing = json.loads((CASES / "divider_sizing.json").read_text())
    sizing["dividers"] = {"nodes": {"pair": {"ratio": 0.0074}}}
    return sizing


ENVIRONMENT = {"SIGNOFF_HEADER": "run/header.spice", "SIGNOFF_NETLIST": "run/routpair.spice",
               "SIGNOFF_DIR": "run", "SIGNOFF_CORNER": "tt", "SIGNOFF_VDD": "1.8"}


def test_deck_biases_the_fixture_from_the_sizing():
    text = zout.deck(ENVIRONMENT, sized())
    i0 = sized()["corners"]["tt"]["i0"]
    assert f"iref vbp 0 {i0}" in text and "m=" not in text
    assert f"initnic vdd itnic {0.0074 * i0}" in text and f"itact vdd itact {0.0074 * i0}" in text
    assert '.include "run/routpair.spice"' in text and "vdd vdd 0 1.8" in text
    assert any(line.startswith("xdut ") and line.endswith(" routpair") for line in text.splitlines())


def test_unknown_corner_fails():
    with pytest.raises(ZoutError, match="nokit_hot"):
        zout.values(sized(), "nokit_hot")


def test_sizing_without_the_fixture_ratio_fails():
    sizing = sized()
    del sizing["dividers"]
    with pytest.raises(ZoutError):
        zout.values(sizing, "tt")


def test_missing_environment_fails(monkeypatch):
    for name in ENVIRONMENT:
        monkeypatch.delenv(name, raising=False)
    monkeypatch.setenv("SIGNOFF_CORNER", "tt")
    with pytest.raises(ZoutError, match="SIGNOFF_HEADER"):
        zout.environment()


def test_command_fails_on_a_sizing_without_dividers(monkeypatch, tmp_path, capsys):
    for name, value in ENVIRONMENT.items():
        monkeypatch.setenv(name, value)
    data = json.loads((CASES / "sizing_lpf3.json").read_text())
    del data["dividers"]
    path = tmp_path / "sizing.json"
    path.write_text(json.dumps(data))
    assert zout.main(["--sizing", str(path)]) == 1
    assert "holds no dividers" in capsys.readouterr().err
    data = json.loads((CASES / "sizing_lpf3.json").read_text())
    data["dividers"]["nodes"]["pair"]["ratio"] = float("nan")
    path.write_text(json.dumps(data))
    assert zout.main(["--sizing", str(path)]) == 1
    assert "node pair ratio is nan" in capsys.readouterr().err


def test_command_fails_without_signoff(monkeypatch, capsys):
    for name in ENVIRONMENT:
        monkeypatch.delenv(name, raising=False)
    assert zout.main(["--sizing", str(CASES / "divider_sizing.json")]) == 1
    assert "did not set" in capsys.readouterr().err


def test_ratio_agrees_with_the_divider_node_bench(tmp_path, monkeypatch, capsys):
    from cliffgm import divider, kit, netlist

    sizing_path = CASES / "sizing_lpf3.json"
    sizing = sizingfile.load(sizing_path)
    corner = kit.corner("tt")
    header = tmp_path / "header.spice"
    header.write_text(kit.header(corner))
    path = tmp_path / "routpair.spice"
    path.write_text(netlist.subckt("routpair", sizing))
    environment = dict(ENVIRONMENT, SIGNOFF_HEADER=str(header), SIGNOFF_NETLIST=str(path), SIGNOFF_DIR=str(tmp_path))
    for name, value in environment.items():
        monkeypatch.setenv(name, value)
    assert zout.main(["--sizing", str(sizing_path)]) == 0
    printed = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())

    # the same pair in the sizer's node bench, once with each divider
    i0, ratio = sizing["corners"]["tt"]["i0"], sizing["dividers"]["nodes"]["pair"]["ratio"]
    plain = divider.node_figures("pair", "actdiv", sizing, corner, i0, ratio, tmp_path / "plain")
    nic = divider.node_figures("pair", "nicdiv", sizing, corner, i0, ratio, tmp_path / "nic")
    assert float(printed["rout_ratio"]) == pytest.approx(plain["g_p"] / nic["g_p"], rel=0.05)
    assert float(printed["rout_act_mohm"]) == pytest.approx(2 / plain["g_p"] / 1e6, rel=0.05)
