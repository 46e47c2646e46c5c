import json
from pathlib import Path

import pytest

from cliffgm import zout
from cliffgm.zout import ZoutError

CASES = Path(__file__).parent / "cases"


def sized():
    sizing = json.loads((CASES / "divider_sizing.json").read_text())
    sizing["dividers"] = {"nodes": {"pair": {"ratio": 0.0074}}}
    return sizing


def built():
    return json.loads((CASES / "sizing_lpf3.json").read_text())


ENVIRONMENT = {"SIGNOFF_HEADER": "run/header.spice", "SIGNOFF_NETLIST": "run/routpair.spice",
               "SIGNOFF_DIR": "run", "SIGNOFF_CORNER": "tt", "SIGNOFF_VDD": "1.8"}


def test_deck_biases_the_fixture_from_the_sizing():
    text = zout.deck(ENVIRONMENT, sized(), 0.7)
    i0 = sized()["corners"]["tt"]["i0"]
    assert f"iref vbp 0 {i0}" in text and "m=" not in text
    assert f"initnic vdd itnic {0.0074 * i0}" in text and f"itact vdd itact {0.0074 * i0}" in text
    assert '.include "run/routpair.spice"' in text and "vdd vdd 0 1.8" in text
    assert ".nodeset v(vbp)=0.7 v(cma1)=0.7 v(cmb1)=0.7 v(vbnic)=1.075 v(vbact)=1.075" in text
    assert f"iref vbp 0 {i0}" in zout.bias_deck(ENVIRONMENT, sized())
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


def test_command_fails_without_signoff(monkeypatch, capsys):
    for name in ENVIRONMENT:
        monkeypatch.delenv(name, raising=False)
    assert zout.main(["--sizing", str(CASES / "divider_sizing.json")]) == 1
    assert "did not set" in capsys.readouterr().err


def test_command_fails_on_a_sizing_without_dividers(monkeypatch, tmp_path, capsys):
    for name, value in ENVIRONMENT.items():
        monkeypatch.setenv(name, value)
    data = json.loads((CASES / "sizing_lpf3.json").read_text())
    del data["dividers"], data["bias"]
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


def schematic_run(tmp_path, monkeypatch, capsys, sizing):
    """The zout command on the schematic routpair at tt: its exit code, printed figures, errors and deck."""
    from cliffgm import kit, netlist

    header = tmp_path / "header.spice"
    header.write_text(kit.header(kit.corner("tt")))
    path = tmp_path / "routpair.spice"
    path.write_text(netlist.subckt("routpair", sizing))
    sizing_path = tmp_path / "sizing.json"
    sizing_path.write_text(json.dumps(sizing))
    environment = dict(ENVIRONMENT, SIGNOFF_HEADER=str(header), SIGNOFF_NETLIST=str(path), SIGNOFF_DIR=str(tmp_path))
    for name, value in environment.items():
        monkeypatch.setenv(name, value)
    code = zout.main(["--sizing", str(sizing_path)])
    out, err = capsys.readouterr()
    printed = {name: float(value) for name, value in (line.split(" = ") for line in out.splitlines())}
    return code, printed, err, (tmp_path / "zout" / "run.sp").read_text()


def source(deck, name):
    """The value of a current source of a deck, by its name."""
    return float(next(line.split()[-1] for line in deck.splitlines() if line.startswith(f"{name} ")))


def test_ratio_agrees_with_the_divider_node_bench(tmp_path, monkeypatch, capsys):
    from cliffgm import divider, kit

    sizing = built()
    code, printed, _, deck = schematic_run(tmp_path, monkeypatch, capsys, sizing)
    assert code == 0

    # the same pair in the sizer's node bench, each divider at the It / I0 that the fixture's deck gives it
    i0 = source(deck, "iref")
    nic_ratio, act_ratio = source(deck, "initnic") / i0, source(deck, "itact") / i0
    assert act_ratio == nic_ratio == pytest.approx(sizing["dividers"]["nodes"]["pair"]["ratio"])
    assert abs(act_ratio - divider.PLAIN_RATIO) > 0.05
    corner = kit.corner("tt")
    plain = divider.node_figures("pair", "actdiv", sizing, corner, i0, act_ratio, tmp_path / "plain")
    nic = divider.node_figures("pair", "nicdiv", sizing, corner, i0, nic_ratio, tmp_path / "nic")
    print(f"rout_ratio {printed['rout_ratio']:.3f}, node bench {plain['g_p'] / nic['g_p']:.3f}")
    assert printed["rout_ratio"] == pytest.approx(plain["g_p"] / nic["g_p"], rel=0.05)
    assert printed["rout_act_mohm"] == pytest.approx(2 / plain["g_p"] / 1e6, rel=0.05)
    assert printed["rout_nic_mohm"] == pytest.approx(2 / nic["g_p"] / 1e6, rel=0.05)
    # VB of the NIC divider, not of the plain one, which sits far enough away here to tell the two apart
    assert abs(plain["vb_error"] - nic["vb_error"]) > 0.3e-3
    assert printed["vb_nic_mv"] == pytest.approx(nic["vb_error"] * 1e3, abs=0.1)


def test_working_servos_stay_inside_the_limit(tmp_path, monkeypatch, capsys):
    from cliffgm import divider

    code, printed, err, _ = schematic_run(tmp_path, monkeypatch, capsys, built())
    assert code == 0 and err == ""
    for name in zout.SERVOS:
        assert 0 < abs(printed[name]) < zout.imbalance_limit() / 2


def test_servo_at_its_rail_fails(tmp_path, monkeypatch, capsys):
    """Fixed loads 1.2 times as wide source more than the input pair sinks with the trims off, so each servo
    holds its trim gate at VDD and the surplus flows into the bench sources."""
    from cliffgm import divider, netlist

    sizing = built()
    sizing["devices"]["fixed"]["w"] = netlist.snap(1.2 * sizing["devices"]["fixed"]["w"])
    code, printed, err, _ = schematic_run(tmp_path, monkeypatch, capsys, sizing)
    assert code == 1
    for name, cell in zout.SERVOS.items():
        assert printed[name] > 2 * zout.imbalance_limit()
        assert f"the servo of the pair with {cell} leaves +" in err
    assert "so its trim gate is at a rail" in err


def servo_figures(nic, act):
    return {"imbalance_nic_na": nic, "imbalance_act_na": act}


@pytest.mark.parametrize("nic, act, failing", [
    (0.999, 0.0, []),
    (1.001, 0.0, ["nicdiv"]),
    (0.0, -1.001, ["actdiv"]),
    (-0.999, 0.999, []),
    (-15.0, 15.0, ["nicdiv", "actdiv"]),
    (float("nan"), 0.0, ["nicdiv"]),
])
def test_servo_limit(nic, act, failing):
    """Imbalances in units of the limit, which is 20 nA at a servo gain of 10 V/uA."""
    limit = zout.imbalance_limit()
    assert zout.imbalance_limit(1e7) == pytest.approx(20.0)
    figures = servo_figures(nic * limit, act * limit)
    if not failing:
        assert zout.check_servos(figures) is figures
        return
    with pytest.raises(ZoutError) as error:
        zout.check_servos(figures)
    for cell in ("nicdiv", "actdiv"):
        assert (f"pair with {cell} leaves" in str(error.value)) == (cell in failing)


def test_servo_figure_missing():
    with pytest.raises(ZoutError, match="printed no imbalance_act_na"):
        zout.check_servos({"imbalance_nic_na": 1.0})
