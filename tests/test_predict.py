import importlib.util
import json
import math
import shutil
import subprocess
from pathlib import Path

import numpy as np
import pytest

from cliffgm import ROOT, cli, kit, ladder, predict, prototype, sizing, sizingfile, spice

CASES = Path(__file__).parent / "cases"
BUILT = CASES / "sizing_lpf3.json"
PATCH = Path(__file__).parent / "faults" / "predict_typical.patch"
NAN = float("nan")

def built():
    return sizingfile.load(BUILT)


def lpf3():
    entry = built()["ladder"]
    stored = entry["prototype"]
    return entry, stored["ripple"], stored["stop_edge"] * entry["band_edge"]


def totals(entry, corner="tt"):
    """The total capacitance of every capacitor at a corner, from the sizing's table."""
    unit = entry["unit"]["corners"][corner]
    found = {}
    for row in entry["capacitors"]:
        value = row["units"] * unit + row["wiring"]
        if row["kind"] == "node":
            value += ladder.wire_parasitic(entry["parasitics"][row["nodes"][0]], corner)
        found[row["name"]] = value
    return found


def stored_model(entry, fractions=None, corner="tt"):
    parasitics = {node: ladder.wire_parasitic(rows, corner) for node, rows in entry["parasitics"].items()}
    return predict.network(entry, entry["unit"]["corners"][corner], parasitics,
                           fractions or {node: 0.0 for node in entry["nodes"]})


# the ladder model

def test_the_model_without_conductance_is_the_prototype_scaled_by_the_capacitances():
    entry, ripple, stop_edge = lpf3()
    stored, found = entry["prototype"], totals(entry)
    gm, wp = 32e-6, 2 * math.pi * entry["band_edge"]
    scaled = prototype.Prototype(stored["kind"], 3, ripple, stored["attenuation"],
                                 (found["C1"] * wp / gm, found["C3"] * wp / gm), (found["CL2"] * wp / gm,),
                                 (found["C2"] * wp / gm,), tuple(stored["zeros"]), stored["stop_edge"])
    frequencies = np.geomspace(1e4, 1e7, 301)
    expected = 20 * np.log10(np.abs(scaled.response(frequencies / entry["band_edge"])))
    model = stored_model(entry)
    assert np.max(np.abs(predict.gain(model, gm, frequencies) - expected)) < 1e-9
    fine = np.union1d(np.geomspace(1e3, 1e8, 20001), [predict.REFERENCE])
    prototype_edge = predict.measure_edge(fine, 20 * np.log10(np.abs(scaled.response(fine / entry["band_edge"]))),
                                          ripple, stop_edge)
    assert predict.edge(model, gm, ripple, stop_edge) == pytest.approx(prototype_edge, rel=1e-5)


def test_one_percent_of_gm_on_every_node_moves_the_edge_by_about_minus_2_4_percent():
    entry, ripple, stop_edge = lpf3()
    clean = predict.edge(stored_model(entry), 32e-6, ripple, stop_edge)
    lossy = predict.edge(stored_model(entry, {node: 0.01 for node in entry["nodes"]}), 32e-6, ripple, stop_edge)
    # -2.41 % with the sizing's capacitors at tt
    assert lossy / clean - 1 == pytest.approx(-0.024, abs=0.002)


def test_the_band_edge_scales_with_gm():
    entry, ripple, stop_edge = lpf3()
    model = stored_model(entry, {"1": 0.006, "L": 0.012, "3": 0.012})
    goal = predict.target(model, 32e-6, 1e6, ripple, stop_edge)
    # one scaling lands within 0.1 %; only the fixed 100 kHz reference keeps it from being exact
    assert predict.edge(model, goal["scaled"], ripple, stop_edge) == pytest.approx(1e6, rel=1e-3)
    assert predict.edge(model, goal["gm"], ripple, stop_edge) == pytest.approx(1e6, rel=1e-5)
    assert goal["scaled"] == pytest.approx(32e-6 * 1e6 / goal["reference_edge"])
    # twice the Gm moves the reference to half the normalized frequency, which costs 0.4 %
    assert predict.edge(model, 64e-6, ripple, stop_edge) == pytest.approx(2 * goal["reference_edge"], rel=1e-2)


# the aim between the band-edge and stop_atten rows

def test_the_aim_is_the_middle_of_the_band_edge_row_where_the_attenuation_has_room():
    entry, ripple, stop_edge = lpf3()
    model = stored_model(entry)
    found, limit = predict.aim(model, 32e-6, (950e3, 1050e3, 0.0), ripple, stop_edge)
    assert (found, limit) == (1000e3, 1050e3)


@pytest.mark.parametrize("step", [-0.05, 0.05])
def test_the_aim_sits_midway_to_the_edge_where_the_attenuation_meets_its_row(step):
    """The model's attenuation at an edge of 1.02 MHz is taken as the row; an aim from a row just above or below it
    lies midway between 950 kHz and an edge just under or just over 1.02 MHz."""
    entry, ripple, stop_edge = lpf3()
    model = stored_model(entry)
    gm = predict.target(model, 32e-6, 1.02e6, ripple, stop_edge)["gm"]
    least = predict.atten(model, gm, stop_edge) + step
    found, limit = predict.aim(model, 32e-6, (950e3, 1050e3, least), ripple, stop_edge)
    assert limit == pytest.approx(1.02e6, rel=2e-3) and (limit < 1.02e6) == (step > 0)
    assert found == pytest.approx((950e3 + limit) / 2, rel=1e-9)


def test_the_model_attenuation_falls_as_the_edge_rises():
    entry, ripple, stop_edge = lpf3()
    model = stored_model(entry)
    assert predict.atten(model, 31e-6, stop_edge) > predict.atten(model, 33e-6, stop_edge)


def test_an_attenuation_short_of_its_row_at_the_least_edge_fails():
    entry, ripple, stop_edge = lpf3()
    with pytest.raises(predict.PredictError, match="under 60 dB"):
        predict.aim(stored_model(entry), 32e-6, (950e3, 1050e3, 60.0), ripple, stop_edge)


@pytest.mark.parametrize("text", ["", "[[spec]]\nname = 'band_edge'\nmin = 950e3\n",
                                  "[[spec]]\nname = 'band_edge'\nmin = 950e3\nmax = 1050e3\n[[spec]]\n"
                                  "name = 'stop_atten'\nmin = 'many'\n", "not toml ["])
def test_a_limits_file_without_the_rows_fails(tmp_path, text):
    path = tmp_path / "lpf3.limits.toml"
    path.write_text(text)
    with pytest.raises(predict.PredictError, match="gives no band_edge"):
        predict.row_limits({}, path)


def test_the_rows_are_read_from_the_limits_file_of_the_filter():
    assert predict.row_limits(built()) == (950e3, 1050e3, 25.0)


def flat_transfers(entry, value=1.0):
    return {(row["transconductor"], row["pair"]): predict.constant(complex(value)) for row in entry["connections"]}


def test_a_flat_gm_and_a_constant_admittance_give_the_edge_of_the_constant_model():
    # the sizing of the units drawn for the 30 fF allowance, on which the value below was taken
    entry = sizingfile.load(CASES / "sizing_lpf3_allowance.json")["ladder"]
    ripple, stop_edge = entry["prototype"]["ripple"], entry["prototype"]["stop_edge"] * entry["band_edge"]
    fractions = {"1": 0.006, "L": 0.012, "3": 0.012}
    parasitics = {node: ladder.wire_parasitic(rows, "tt") for node, rows in entry["parasitics"].items()}
    plain = predict.network(entry, entry["unit"]["corners"]["tt"], parasitics, fractions)
    frequencies = [1e5, 1e6, 2e6]
    curved = predict.network(
        entry, entry["unit"]["corners"]["tt"],
        {node: predict.curve(frequencies, [value] * 3, "c") for node, value in parasitics.items()},
        {node: predict.curve(frequencies, [value] * 3, "g") for node, value in fractions.items()},
        flat_transfers(entry))
    # the predictor as it was before it took figures over frequency (16098e9) gives 981339.534 Hz for the model with
    # a constant conductance and capacitance and no Gm phase on this sizing
    assert predict.edge(plain, 32e-6, ripple, stop_edge) == pytest.approx(981339.534, abs=0.01)
    assert predict.edge(curved, 32e-6, ripple, stop_edge) == pytest.approx(981339.534, abs=0.01)


@pytest.mark.parametrize("delay, rises", [(1.3e-9, True), (-1.3e-9, False)])
def test_a_phase_lag_on_every_gm_lifts_the_edge_and_a_lead_lowers_it(delay, rises):
    entry, ripple, stop_edge = lpf3()
    frequencies = np.geomspace(1e4, 1e8, 41)
    model = stored_model(entry, {"1": 0.006, "L": 0.012, "3": 0.012})
    flat = predict.edge(model, 32e-6, ripple, stop_edge)
    # a lag of about 0.47 degrees at 1 MHz, as the cell bench measures at tt, or a lead of as much
    turned = {key: predict.curve(frequencies, np.exp(-2j * np.pi * frequencies * delay), "h")
              for key in flat_transfers(entry)}
    phased = predict.edge(predict.network(entry, entry["unit"]["corners"]["tt"],
                                          {node: ladder.wire_parasitic(rows, "tt")
                                           for node, rows in entry["parasitics"].items()},
                                          {"1": 0.006, "L": 0.012, "3": 0.012}, turned), 32e-6, ripple, stop_edge)
    assert (phased > flat * 1.005) if rises else (phased < flat / 1.005)


def test_the_curves_return_a_measured_point_and_hold_their_ends():
    frequencies = [1e5, 3e5, 1e6, 2e6]
    conductance = predict.curve(frequencies, [0.001, 0.003, 0.012, 0.02], "g")
    transfer = predict.curve(frequencies, [complex(np.exp(-1j * angle)) for angle in (0.001, 0.003, 0.008, 0.016)],
                             "h")
    assert conductance([3e5, 1e6]) == pytest.approx([0.003, 0.012], abs=1e-15)
    assert transfer([1e6])[0] == pytest.approx(np.exp(-0.008j), abs=1e-15)
    assert conductance([1e3, 1e5 * 0.999, 2e6 * 1.001, 1e8]) == pytest.approx([0.001, 0.001, 0.02, 0.02], abs=1e-15)
    assert np.angle(transfer([1e3, 1e8])) == pytest.approx([-0.001, -0.016], abs=1e-15)
    # halfway in log frequency is halfway in value
    assert conductance([math.sqrt(1e6 * 2e6)])[0] == pytest.approx(0.016, abs=1e-12)
    assert np.angle(transfer([math.sqrt(1e6 * 2e6)])[0]) == pytest.approx(-0.012, abs=1e-12)


@pytest.mark.parametrize("frequencies, values, message", [
    ([1e5, 1e6], [1.0], "has 2 frequencies against 1 values"),
    ([], [], "has 0 frequencies"),
    ([1e6, 1e5], [1.0, 2.0], "do not rise"),
    ([1e5, 1e5], [1.0, 2.0], "do not rise"),
    ([0.0, 1e5], [1.0, 2.0], "a frequency of g is 0.0, not a positive"),
    ([1e5, 1e6], [1.0, NAN], "g at 1e\\+06 Hz is nan"),
    ([1e5, 1e6], [1.0, 0j], "g at 1e\\+06 Hz is 0j, not a finite non-zero"),
])
def test_a_garbled_curve_fails(frequencies, values, message):
    with pytest.raises(predict.PredictError, match=message):
        predict.curve(frequencies, values, "g")


def test_a_connection_without_its_transfer_fails_the_model():
    entry = built()["ladder"]
    transfers = flat_transfers(entry)
    transfers.pop(("t3", 2))
    with pytest.raises(predict.PredictError, match="output pair 2 of t3 has no transconductance"):
        predict.network(entry, 7.5e-14, {node: 4e-13 for node in entry["nodes"]},
                        {node: 0.0 for node in entry["nodes"]}, transfers)


@pytest.mark.parametrize("change, message", [
    (lambda parasitics: parasitics.pop("L"), "node L has no parasitic capacitance"),
    (lambda parasitics: parasitics.update({"3": NAN}), "parasitic capacitance of node 3 is nan"),
    (lambda parasitics: parasitics.update({"1": 0.0}), "parasitic capacitance of node 1 is 0.0, not a positive"),
])
def test_a_missing_or_garbled_parasitic_fails_the_model(change, message):
    entry = built()["ladder"]
    parasitics = {node: ladder.wire_parasitic(rows, "tt") for node, rows in entry["parasitics"].items()}
    change(parasitics)
    with pytest.raises(predict.PredictError, match=message):
        predict.network(entry, 7.5e-14, parasitics, {node: 0.0 for node in entry["nodes"]})


def test_a_missing_unit_fails_the_model():
    entry = built()["ladder"]
    parasitics = {node: 4e-13 for node in entry["nodes"]}
    with pytest.raises(predict.PredictError, match="the MIM unit is None"):
        predict.network(entry, None, parasitics, {node: 0.0 for node in entry["nodes"]})


# the iteration

def square_law(k=96e-6):
    return lambda i0: {"gm": 2 * math.sqrt(i0 * k), "k": k, "id1": i0, "vb_error": 0.0}


def scripted(values, goal):
    calls = []

    def evaluate(i0):
        calls.append(i0)
        return {"gm": goal * values[min(len(calls), len(values)) - 1]}
    return evaluate, calls


def test_the_square_law_settles_in_two_steps():
    found = predict.iterate(square_law(), 32e-6, 3.2e-6)
    assert found["i0"] == pytest.approx((32e-6) ** 2 / (4 * 96e-6), rel=1e-9)
    assert found["iterations"] == 2


def test_a_law_below_the_square_settles_by_secant():
    found = predict.iterate(lambda i0: {"gm": 0.8 * i0 ** 0.45}, 0.8 * 4e-6 ** 0.45, 2.5e-6)
    assert found["i0"] == pytest.approx(4e-6, rel=1e-3)
    assert found["iterations"] <= 4


def test_a_corner_that_settles_on_the_eighth_iteration_passes():
    evaluate, calls = scripted([1.05] * 7 + [1.0], 32e-6)
    found = predict.iterate(evaluate, 32e-6, 3e-6)
    assert found["iterations"] == len(calls) == predict.ITERATIONS == 8


def test_a_corner_that_would_settle_on_the_ninth_fails():
    evaluate, calls = scripted([1.05] * 8 + [1.0], 32e-6)
    with pytest.raises(predict.PredictError, match="I0 did not settle in 8 iterations"):
        predict.iterate(evaluate, 32e-6, 3e-6)
    assert len(calls) == 8


@pytest.mark.parametrize("step, calls", [(1.0009, 1), (1.0011, 2), (1 / 1.0009, 1), (1 / 1.0011, 2)])
def test_a_step_just_under_a_tenth_of_a_percent_stops(step, calls):
    # the first step is the square law, so a Gm off by step^-0.5 asks for a step of step
    evaluate, made = scripted([step ** -0.5, 1.0], 32e-6)
    assert predict.iterate(evaluate, 32e-6, 3e-6)["iterations"] == calls == len(made)


@pytest.mark.parametrize("gm", [0.0, -1e-6, NAN, None])
def test_a_garbled_gm_fails_the_iteration(gm):
    with pytest.raises(predict.PredictError, match="not a"):
        predict.iterate(lambda i0: {"gm": gm}, 32e-6, 3e-6)


def measured_figures(sized, phase=0.0):
    frequencies = predict.points(sized)
    nodes = {node: {"frequencies": frequencies, "g_p": 4e-8, "g_n": 4e-8, "c_p_f": [4e-13] * 9, "c_n_f": [4e-13] * 9,
                    "g_p_f": [2e-7] * 9, "g_n_f": [2e-7] * 9} for node in ("1", "L", "3")}
    cells = {(row["transconductor"], row["pair"]): {
        "frequencies": frequencies, "low": 32e-6 + 0j,
        "transfer": [complex(np.exp(1j * phase * frequency / 1e6)) for frequency in frequencies]}
        for row in sized["ladder"]["connections"]}
    return {"unit": 7.5645e-14, "nodes": nodes, "cells": cells}


def test_the_node_figures_are_measured_again_far_from_the_estimate(tmp_path):
    sized, measured = built(), []

    def measure(i0, place):
        measured.append(i0)
        return measured_figures(sized)
    row = predict.predict(sized, kit.corner("tt"), tmp_path, 1e-6, square_law(), measure)
    assert row["passes"] == 2 and measured[0] == 1e-6 and measured[1] == pytest.approx(row["i0"], rel=predict.REMEASURE)
    assert row["gm_target"] == pytest.approx(row["gm_target_flat"], rel=1e-12)
    assert row["nodes"]["L"]["conductance"] == pytest.approx([2e-7 / row["gm_reference"]] * 9)
    assert row["cells"]["t1.2"]["phase"] == pytest.approx([0.0] * 9)


def test_a_measured_phase_lag_lowers_the_gm_target(tmp_path):
    sized = built()
    rows = [predict.predict(sized, kit.corner("tt"), tmp_path / f"{phase}", 2.6e-6, square_law(),
                            lambda i0, place, phase=phase: measured_figures(sized, phase)) for phase in (0.0, -0.008)]
    assert rows[0]["gm_target"] == rows[0]["gm_target_flat"]
    assert rows[1]["gm_target"] < rows[1]["gm_target_flat"] / 1.01
    assert rows[1]["gm_target"] < rows[0]["gm_target"] / 1.01
    assert rows[1]["cells"]["tin.1"]["phase"][5] == pytest.approx(math.degrees(-0.008))


# the benches

def fake_cells(monkeypatch, figures):
    decks = []
    monkeypatch.setattr(sizing, "operating_point", lambda *args: ({"vs": 0.26, "x": 0.8}, {}))

    def run(deck, folder, wanted=(), name="run", reuse=False):
        decks.append(deck)
        return spice.parse("\n".join(f"{key} = {value}" for key, value in figures.items()), wanted)
    monkeypatch.setattr(spice, "run", run)
    return decks


def cell_figures(m3=1.3e-6, vb_error=-4e-4):
    return {f"{name}.{key}": value for name in ("t1", "tl", "t3")
            for key, value in (("vb_error", vb_error), ("m1a.id", 1.36e-6), ("m1a.gm", 16.2e-6), ("m3.id", m3))}


def test_each_cell_runs_with_the_divider_of_its_node(tmp_path, monkeypatch):
    sized = built()
    decks = fake_cells(monkeypatch, cell_figures())
    found = predict.cells(sized, kit.corner("tt"), 2.6e-6, tmp_path)
    ratios = {node: sized["dividers"]["nodes"][node]["ratio"] for node in ("1", "L", "3")}
    # the cell takes VB from the averager, which shares the divider's IT line; the divider keeps a VB of its own
    assert "xdiv_t1 hold hold t1_vbn t1_it vdd vss nicdiv1\n" in decks[0]
    assert "xdiv_t3 hold hold t3_vbn t3_it vdd vss nicdiv\n" in decks[0]
    assert "xavg_t3 hold hold t3_vb t3_it vdd vss vbdiv\n" in decks[0]
    # the bias cell feeds VBP and the IT lines as in the filter, and its other outputs go into their load diodes
    assert "xbias ibias vbp itin_idle t1_it tl_it t3_it icm1_idle icml_idle icm3_idle vdd vss bias\n" in decks[0]
    assert "iibias vdd ibias 2.6e-06\n" in decks[0] and "iit_" not in decks[0] and "iref" not in decks[0]
    assert "xlicm3_idle_1 icm3_idle icm3_idle vss vss" in decks[0] and "xlit1" not in decks[0]
    assert ratios["L"] > 0
    assert "xtl hold hold tl_vb tl_out1p tl_out1n tl_out2p tl_out2n vbp vbp vbp vdd vss gmcell_2out\n" in decks[0]
    # M1A is two units: gm and ID of the whole transistor, and 2 sqrt(ID1 K) is its gm
    assert found["id1"] == pytest.approx(2.72e-6) and found["gm"] == pytest.approx(32.4e-6)
    assert found["k"] == pytest.approx((32.4e-6) ** 2 / (4 * 2.72e-6))


@pytest.mark.parametrize("m3, vb_error, fails", [
    (1.3e-6 * 1.049, 0.0, False), (1.3e-6 * 1.051, 0.0, True), (1.3e-6 * 0.951, 0.0, False),
    (1.3e-6 * 0.949, 0.0, True), (1.3e-6, 0.0199, False), (1.3e-6, 0.0201, True), (1.3e-6, -0.0201, True),
])
def test_a_false_state_of_a_cell_fails(tmp_path, monkeypatch, m3, vb_error, fails):
    # M3 is two units, so 1.3 uA a unit is the 2.6 uA of I0
    fake_cells(monkeypatch, cell_figures(m3, vb_error))
    if fails:
        with pytest.raises(predict.PredictError, match="settles on a false state"):
            predict.cells(built(), kit.corner("tt"), 2.6e-6, tmp_path)
    else:
        assert predict.cells(built(), kit.corner("tt"), 2.6e-6, tmp_path)["vb_error"] == vb_error


@pytest.mark.parametrize("first, last", [(-1e-3, 2e-3), (2e-3, -1e-3)])
def test_the_worst_vb_error_of_the_three_cells_is_reported(tmp_path, monkeypatch, first, last):
    figures = cell_figures()
    figures.update({"t1.vb_error": first, "tl.vb_error": 0.5e-3, "t3.vb_error": last})
    fake_cells(monkeypatch, figures)
    assert predict.cells(built(), kit.corner("tt"), 2.6e-6, tmp_path)["vb_error"] == 2e-3


def test_a_unit_that_prints_no_capacitance_fails(tmp_path, monkeypatch):
    monkeypatch.setattr(spice, "run", lambda deck, folder, wanted=(), name="run", reuse=False: spice.parse("", wanted))
    with pytest.raises(spice.SpiceError, match="ngspice printed no value for c"):
        predict.unit_capacitance(built(), kit.corner("tt"), tmp_path)


def wire_figures(frequencies):
    figures = {"g_p": 4e-8, "g_n": 4e-8}
    for label, frequency in enumerate(frequencies):
        figures.update({f"at.{label}": frequency, f"c_p.{label}": 4e-13, f"c_n.{label}": 4e-13,
                        f"g_p.{label}": 2e-7, f"g_n.{label}": 2e-7})
    return figures


def fake_nodes(monkeypatch, change=None):
    calls = []

    def node_figures(node, cell, sized, corner, i0, ratio, folder, sets, load, **values):
        calls.append((node, sets, values))
        figures = wire_figures(values["frequencies"])
        if change and node == "3":
            change(figures)
        return figures
    monkeypatch.setattr(predict.transconductors, "operating_point", lambda *args: ({"vs": 0.26, "x": 0.8}, {}))
    monkeypatch.setattr(predict.divider, "nodesets", lambda *args: {"vbdiv": 1.02})
    monkeypatch.setattr(predict.divider, "node_figures", node_figures)
    return calls


def test_the_node_bench_takes_every_point_and_the_cells_on_the_wires(tmp_path, monkeypatch):
    calls = fake_nodes(monkeypatch)
    sized = built()
    found = predict.node_figures(sized, kit.corner("tt"), 2.6e-6, tmp_path)
    assert found["L"]["c_n_f"] == [4e-13] * 9 and found["1"]["g_p"] == 4e-8
    node, sets, values = calls[1]
    assert node == "L" and values["frequencies"] == [factor * 1e6 for factor in predict.POINTS]
    assert sets == {"vbdiv": 1.02, "vf": sized["vcm"]} and values["step"] == pytest.approx(5e4)
    grid = predict.divider.grid(values["frequencies"], values["step"])
    assert grid["count"] == 39 and grid["indices"] == [0, 4, 8, 12, 15, 18, 21, 24, 38]
    assert [name for name, *_ in values["attached"]] == ["avg", "cm"]
    assert values["bias_nets"][0] == ["itin_idle", "it1_idle", "it", "it3_idle", "icm1_idle", "icm", "icm3_idle"]
    assert values["feeds"] == []


def test_the_node_sets_of_every_node_come_from_one_operating_point(tmp_path, monkeypatch):
    fake_nodes(monkeypatch)
    runs, given = [], []
    monkeypatch.setattr(predict.transconductors, "operating_point",
                        lambda *args: runs.append(args) or ({"vs": 0.26, "x": 0.8}, {}))
    monkeypatch.setattr(predict.divider, "nodesets",
                        lambda node, sized, corner, i0, folder, point: given.append(point) or {})
    predict.node_figures(built(), kit.corner("tt"), 2.6e-6, tmp_path)
    assert len(runs) == 1 and runs[0][3] == 2.6e-6 and given == [{"vs": 0.26, "x": 0.8}] * 3


@pytest.mark.parametrize("change, message", [
    (lambda figures: figures.pop("c_n.4"), "node 3 at tt gives no c_n.4"),
    (lambda figures: figures.pop("g_p.8"), "node 3 at tt gives no g_p.8"),
    (lambda figures: figures.pop("at.0"), "node 3 at tt gives no at.0"),
    (lambda figures: figures.pop("g_n"), "node 3 at tt gives no g_n"),
    (lambda figures: figures.update({"at.5": 1.001e6}), "measured point 5 at 1.001e\\+06 Hz, not at 1e\\+06 Hz"),
    (lambda figures: figures.update({"c_p.2": 0.0}), "c_p.2 of the node bench of node 3 at tt is 0.0, not a pos"),
    (lambda figures: figures.update({"g_n.7": NAN}), "g_n.7 of the node bench of node 3 at tt is nan"),
])
def test_a_missing_or_garbled_wire_figure_fails(tmp_path, monkeypatch, change, message):
    fake_nodes(monkeypatch, change)
    with pytest.raises(predict.PredictError, match=message):
        predict.node_figures(built(), kit.corner("tt"), 2.6e-6, tmp_path)


def transfer_figures(sized, change=None):
    labels = [("low", predict.LOW)] + list(enumerate(predict.points(sized)))
    figures = {}
    for name in ("tin", "t1", "tl", "t3"):
        figures.update({f"{name}.vb_error": -4e-4, f"{name}.m3.id": 1.3e-6, f"{name}.m3.gm": 1.6e-5})
        for pair in ((1,) if name == "tin" else (1, 2)):
            for label, frequency in labels:
                figures[f"at.{label}"] = frequency
                figures[f"{name}.pair{pair}.re.{label}"] = 32e-6
                figures[f"{name}.pair{pair}.im.{label}"] = -32e-6 * 1e-9 * frequency
    if change:
        change(figures)
    return figures


def test_the_cell_bench_gives_the_transfer_of_every_output_pair(tmp_path, monkeypatch):
    sized = built()
    decks = fake_cells(monkeypatch, transfer_figures(sized))
    found = predict.transfers(sized, kit.corner("tt"), 2.6e-6, tmp_path)
    assert sorted(found) == [("t1", 1), ("t1", 2), ("t3", 1), ("t3", 2), ("tin", 1), ("tl", 1), ("tl", 2)]
    transfer = found[("tin", 1)]["transfer"]
    assert transfer[5] == pytest.approx((1 - 1e-3j) / (1 - 1e-6j))
    assert "xtin inp inn tin_vb tin_out1p tin_out1n vbp vbp vdd vss gmcell_1out\n" in decks[0]
    assert "xdiv_tin inp inn tin_vb tin_it vdd vss indiv\n" in decks[0] and "xavg_tin" not in decks[0]
    assert "xbias ibias vbp tin_it t1_it tl_it t3_it icm1_idle icml_idle icm3_idle vdd vss bias\n" in decks[0]
    assert "vinn inn 0 dc 1.02 ac 0.5 180\n" in decks[0]


@pytest.mark.parametrize("change, message", [
    (lambda figures: figures.pop("tl.pair2.im.3"), "gives no tl.pair2.im.3"),
    (lambda figures: figures.pop("tin.pair1.re.low"), "gives no tin.pair1.re.low"),
    (lambda figures: figures.pop("at.8"), "gives no at.8"),
    (lambda figures: figures.update({"at.low": 2e3}), "measured point low at 2000 Hz, not at 1000 Hz"),
    (lambda figures: figures.update({"at.3": -7e5}), "at.3 of the cell bench at tt is -700000.0, not a positive"),
    (lambda figures: figures.update({"t1.pair1.re.low": 0.0, "t1.pair1.im.low": 0.0}),
     "output pair 1 of t1 has no transconductance at 1000 Hz"),
    (lambda figures: figures.update({"tin.m3.id": 1.3e-6 * 0.94}), "tin with its divider settles on a false state"),
])
def test_a_missing_or_garbled_cell_figure_fails(tmp_path, monkeypatch, change, message):
    sized = built()
    fake_cells(monkeypatch, transfer_figures(sized, change))
    with pytest.raises(predict.PredictError, match=message):
        predict.transfers(sized, kit.corner("tt"), 2.6e-6, tmp_path)


# the hand check at tt: Gm = 2 pi f C_total / c of each node, f the aim of the predict row, I0 = Gm^2 / (4 K)

@pytest.fixture(scope="module")
def typical(tmp_path_factory):
    sized, corner = built(), kit.corner("tt")
    folder = tmp_path_factory.mktemp("typical")
    row = predict.run(sized, [corner], folder / "predict", workers=1)[0]
    size = sized["devices"]["in"]
    k = sizing.k_at(corner, size["w"], size["l"], sized["corners"]["tt"]["i0"], sized["vcm"], folder / "k",
                    units=size["units"])["k"]
    entry = sized["ladder"]
    found = totals(entry)
    hands = {row_["name"]: (2 * math.pi * row["aim"] * found[row_["name"]] / row_["c"]) ** 2 / (4 * k)
             for row_ in entry["capacitors"] if row_["kind"] == "node"}
    return row, hands


def test_the_prediction_at_tt_agrees_with_the_hand_calculation(typical):
    row, hands = typical
    # the mean over the node capacitors, 2.661 uA against 2.704 uA when this test was written
    hand = sum(hands.values()) / len(hands)
    assert abs(row["i0"] / hand - 1) < 0.05
    assert abs(2 * row["i0"] / hand - 1) > 0.05
    # the sizer's current, from which the first pass measures, lies 6 % above the aimed I0 at tt, so a second pass
    # measures again at the predicted current
    assert row["iterations"] <= predict.ITERATIONS and row["passes"] <= predict.PASSES


def test_the_prediction_at_tt_agrees_with_the_hand_calculation_of_c1_alone(typical):
    row, hands = typical
    assert abs(row["i0"] / hands["C1"] - 1) < 0.05


# i0.csv

def rows_of(corners, scale=1.0):
    return [{"corner": corner.name, "i0": scale * (2e-6 + 1e-7 * index)} for index, corner in enumerate(corners)]


def test_i0_csv_keeps_the_order_and_reads_back(tmp_path):
    corners = kit.corners()
    path = predict.write_csv(rows_of(corners), tmp_path / "i0.csv")
    assert [line.split(",")[0] for line in path.read_text().splitlines()] == ["corner"] + [c.name for c in corners]
    assert predict.read_i0(path, "ss_hot") == pytest.approx(2.2e-6)


@pytest.mark.parametrize("text, corner, message", [
    (None, "tt", "no readable I0 table"),
    ("corner,i0_a\ntt,2.7e-06\n", "ss_hot", "has no row for corner ss_hot"),
    ("corner,i0_a\ntt,2.7 uA\n", "tt", "the current of tt is not a number: '2.7 uA'"),
    ("corner,i0_a\ntt,0\n", "tt", "the current of tt is 0, not a positive number"),
    ("corner,i0_a\ntt,-2.7e-06\n", "tt", "is -2.7e-06, not a positive number"),
    ("corner,i0_a\ntt,nan\n", "tt", "is nan, not a positive number"),
    ("corner,i0_a\ntt,2.7e-06\nss_hot\n", "tt", "line 3 is not a corner and a current"),
    ("corner,i0_a\ntt,2.7e-06,1\n", "tt", "line 2 is not a corner and a current"),
    ("corner,i0_a\ntt,2.7e-06\ntt,2.8e-06\n", "tt", "line 3 repeats corner tt"),
    ("corner,current\ntt,2.7e-06\n", "tt", "does not begin with the header corner,i0_a"),
    ("", "tt", "does not begin with the header"),
])
def test_a_missing_or_garbled_i0_csv_fails_where_it_is_read(tmp_path, text, corner, message):
    path = tmp_path / "i0.csv"
    if text is not None:
        path.write_text(text)
    with pytest.raises(predict.PredictError, match=message):
        predict.read_i0(path, corner)


# the command line

def fake_row(corner, i0):
    frequencies = predict.points(built())
    nodes = {node: {"frequencies": frequencies, "parasitic": [4.4e-13] * 9, "conductance": [0.012] * 9,
                    "low": 0.0012} for node in ("1", "L", "3")}
    cells = {pair: {"frequencies": frequencies, "low": 32.5e-6, "magnitude": [1.0] * 9,
                    "phase": [-0.47 * frequency / 1e6 for frequency in frequencies]}
             for pair in ("tin.1", "t1.1", "t1.2", "tl.1", "tl.2", "t3.1", "t3.2")}
    return {"corner": corner.name, "estimate": i0, "measured_at": i0, "i0": i0, "iterations": 3, "passes": 1,
            "unit": 7.56e-14, "aim": 982.5e3, "edge_atten": 1015.1e3, "gm_target": 32.1e-6, "gm_target_flat": 34.2e-6,
            "gm_reference": 32.4e-6, "edge_reference": 9.9e5, "k": 96.6e-6, "id1": 2.77e-6, "vb_error": -4e-4,
            "nodes": nodes, "cells": cells}


def test_the_command_writes_the_currents_the_report_and_the_table(tmp_path, monkeypatch, capsys):
    seen = []

    def run(sized, corners, folder, workers=7, known=None):
        seen.append((len(corners), workers, known))
        return [fake_row(corner, 2e-6 + 1e-9 * index) for index, corner in enumerate(corners)]
    monkeypatch.setattr(predict, "run", run)
    assert cli.main(["predict", "specs/lpf3.yaml", "--out", str(tmp_path), "--sizing", str(BUILT), "--jobs", "3",
                     "--table"]) == 0
    folder = tmp_path / "lpf3"
    assert predict.read_i0(folder / "i0.csv", "fs_hot") == pytest.approx(2.006e-6)
    text = (folder / "predict.md").read_text()
    assert text.startswith("# Bias-current prediction")
    assert "| tt | 75.60 | 2.000 | 1015.1 | 982.5 | 32.100 | 34.200 | 2.000 |" in text
    # the figures that the model used: conductance and phase at every point, in every corner
    assert "| fs_hot | L | +0.120 | +1.200 | +1.200 |" in text
    assert "| tt | t3.2 | 32.500 | -0.047 | -0.141 | -0.235 |" in text and "| -0.940 | 1.00000 |" in text
    text = (folder / "i0.md").read_text()
    assert "generated by `python -m cliffgm predict specs/lpf3.yaml --table`" in text
    assert len([line for line in text.splitlines() if line.startswith("| ") and line[2:4] in kit.PROCESSES]) == 75
    assert [count for count, *_ in seen] == [7, 225] and seen[1][1] == 3
    assert seen[1][2][("ss", 1.62, 125.0, "high", "high")] == built()["corners"]["ss_hot"]["i0"]


def test_the_command_without_a_sizing_fails_with_one_line(tmp_path, capsys):
    assert cli.main(["predict", "specs/lpf3.yaml", "--out", str(tmp_path)]) == 1
    assert capsys.readouterr().err.startswith(f"cliffgm: no readable sizing {tmp_path / 'lpf3' / 'sizing.json'}")


def test_the_table_holds_every_corner_once():
    corners = predict.table_corners()
    assert len(corners) == len({corner.name for corner in corners}) == 225
    assert all(corner.res == corner.cap for corner in corners)


# the predict_typical fault

def test_the_fault_patch_applies_and_returns_the_typical_current(tmp_path, monkeypatch):
    assert PATCH.read_text().splitlines()[0].startswith("This is a deliberate test bug")
    target = tmp_path / "cliffgm" / "predict.py"
    target.parent.mkdir()
    shutil.copy(ROOT / "cliffgm" / "predict.py", target)
    for check in (["--check"], []):
        result = subprocess.run(["git", "apply", "--verbose", *check, str(PATCH)], cwd=tmp_path, capture_output=True,
                                text=True)
        # a hunk that only applies at an offset was made against an older file
        assert result.returncode == 0 and "offset" not in result.stderr, result.stderr
    spec = importlib.util.spec_from_file_location("predict_typical", target)
    patched = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(patched)
    corners = kit.corners()
    currents = {corner.name: 2e-6 + 1e-7 * index for index, corner in enumerate(corners)}
    for module in (patched, predict):
        monkeypatch.setattr(module, "estimate", lambda sized, corner, folder, known=None: 0.0)
        monkeypatch.setattr(module, "predict", lambda sized, corner, folder, start: {"corner": corner.name,
                                                                                       "i0": currents[corner.name]})
    assert [row["i0"] for row in predict.run(built(), corners, tmp_path, workers=1)] == list(currents.values())
    rows = patched.run(built(), corners, tmp_path, workers=1)
    assert [row["i0"] for row in rows] == [currents["tt"]] * 7
    assert [row["corner"] for row in rows] == [corner.name for corner in corners]


def test_the_stored_current_is_the_one_that_i0_csv_holds(tmp_path):
    rows = [{"corner": "tt", "i0": 2.123456789e-6}, {"corner": "ss_hot", "i0": 3e-6 / 7}]
    path = predict.write_csv(rows, tmp_path / "i0.csv")
    assert [predict.stored(row) for row in rows] == [predict.read_i0(path, row["corner"]) for row in rows]
    assert predict.stored(rows[0]) == 2.123457e-6
    for value in (float("nan"), 0.0, -1e-6):
        with pytest.raises(predict.PredictError, match="I0 of tt is"):
            predict.stored({"corner": "tt", "i0": value})


def test_each_corner_is_handed_on_as_soon_as_it_is_predicted(tmp_path, monkeypatch):
    corners = [kit.corner(name) for name in ("tt", "ss_hot")]
    handed = []

    def one(sized, corner, folder, start):
        assert handed == ([] if corner.name == "tt" else ["tt"])
        return {"corner": corner.name, "i0": start}
    monkeypatch.setattr(predict, "predict", one)
    monkeypatch.setattr(predict, "estimate", lambda sized, corner, folder, known=None: 2e-6)
    rows = predict.run(built(), corners, tmp_path, workers=1, finished=lambda row: handed.append(row["corner"]))
    assert handed == ["tt", "ss_hot"] and [row["corner"] for row in rows] == handed
