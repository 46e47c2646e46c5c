import json
from pathlib import Path

import pytest

from cliffgm import parasitics

CASES = Path(__file__).parent / "cases"
SMALL = CASES / "parasitics_small.spice"
FF = 1e-15

TABLE = [{"name": "C1", "kind": "node", "nodes": ["1"], "target": 6e-12, "wiring": 30 * FF},
         {"name": "CL2", "kind": "node", "nodes": ["L"], "target": 5e-12, "wiring": 30 * FF},
         {"name": "C3", "kind": "node", "nodes": ["3"], "target": 6e-12, "wiring": 30 * FF},
         {"name": "C2", "kind": "bridge", "nodes": ["1", "3"], "target": 1e-12, "wiring": 0.0}]


def test_reader_sums_the_pieces_of_a_net():
    couplings, resistors = parasitics.read(SMALL)
    assert couplings[("n1p", "vss")] == pytest.approx(120 * FF)
    assert ("n1p", "n1p") not in couplings
    assert resistors == {"n1p": 1, "vss": 2}


def test_half_circuit_figures_by_hand():
    found = parasitics.wiring(parasitics.read(SMALL)[0], TABLE)
    # N1P: 120 to VSS, 10 to N1N counted twice, its 5 to OUTP left to the bridge
    assert found["C1"]["wires"]["N1P"]["half"] == pytest.approx(140 * FF)
    assert found["C1"]["wires"]["N1N"]["half"] == pytest.approx(130 * FF)
    assert found["C1"]["half"] == pytest.approx(135 * FF)
    assert found["C3"]["half"] == pytest.approx((240 + 220) / 2 * FF)
    assert found["CL2"]["half"] == pytest.approx(156 * FF)
    assert found["C2"]["half"] == pytest.approx(6 * FF)


def test_mean_does_not_depend_on_which_wire_is_larger():
    first = {("n1n", "n1p"): 10 * FF, ("n1p", "vss"): 300 * FF, ("n1n", "vss"): 100 * FF,
             ("outn", "outp"): 1 * FF, ("outp", "vss"): 1 * FF, ("outn", "vss"): 1 * FF,
             ("nlp", "vss"): 1 * FF, ("nln", "vss"): 1 * FF}
    second = {**first, ("n1p", "vss"): 100 * FF, ("n1n", "vss"): 300 * FF}
    assert parasitics.wiring(first, TABLE)["C1"]["half"] == pytest.approx(
        parasitics.wiring(second, TABLE)["C1"]["half"])


@pytest.mark.parametrize("extracted, feed", [(150.1, True), (149.9, False), (-90.1, True), (-89.9, False)])
def test_feed_just_past_two_percent(extracted, feed):
    table = [dict(TABLE[0], wiring=30 * FF)]
    rows = parasitics.compare(table, {"C1": {"half": extracted * FF + 0 * FF}})
    assert rows[0]["feed"] is feed


def test_feedback_holds_only_what_is_over():
    rows = parasitics.compare(TABLE[:2], {"C1": {"half": 400 * FF}, "CL2": {"half": 50 * FF}})
    assert parasitics.feedback(rows, "a run")["wiring"] == {"C1": pytest.approx(400 * FF)}


def test_missing_wire_fails():
    with pytest.raises(parasitics.ParasiticsError, match="N1P"):
        parasitics.wiring({("nlp", "vss"): FF}, TABLE)


@pytest.mark.parametrize("text", ["* no subcircuit\nC0 a b 1f\n", ".subckt x a b\nC0 a b one\n.ends\n",
                                  ".subckt x a b\nC0 a b\n.ends\n"])
def test_garbled_netlists_fail(tmp_path, text):
    path = tmp_path / "bad.spice"
    path.write_text(text)
    with pytest.raises(parasitics.ParasiticsError):
        parasitics.read(path)


def test_missing_netlist_fails(tmp_path):
    with pytest.raises(parasitics.ParasiticsError):
        parasitics.read(tmp_path / "none.spice")


def test_feedback_file(tmp_path):
    assert parasitics.load(tmp_path / "none.json") == {}
    path = tmp_path / "wiring.json"
    path.write_text(json.dumps({"wiring": {"C1": 6.5e-13}}))
    assert parasitics.load(path) == {"C1": 6.5e-13}
    for text in ("{", json.dumps({"wiring": {"C1": "x"}}), json.dumps({"wiring": {"C1": 2e-11}}), "[]"):
        path.write_text(text)
        with pytest.raises(parasitics.ParasiticsError):
            parasitics.load(path)


def test_feedback_is_written_once(tmp_path):
    sizing = tmp_path / "sizing.json"
    sizing.write_text(json.dumps({"ladder": {"capacitors": TABLE}}))
    feed = tmp_path / "wiring.json"
    arguments = ["--sizing", str(sizing), "--extracted", str(SMALL), "--out", str(tmp_path / "p.md"),
                 "--feed", str(feed)]
    assert parasitics.main(arguments) == 0
    assert json.loads(feed.read_text())["wiring"].keys() == {"CL2", "C3"}
    assert parasitics.main(arguments) == 1
