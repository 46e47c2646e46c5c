import cmath
import math
import random
from pathlib import Path

import numpy as np
import pytest

from cliffgm import acmeasure, bench, kit, mismatch, netlist, predict, sizingfile, spice
from cliffgm.mismatch import MismatchError, Run

CASES = Path(__file__).parent / "cases"
SIZED = sizingfile.load(CASES / "sizing_lpf3.json")
I0 = 2.65e-6
GM = 32e-6
POINTS = [1e5, 5e5, 1e6, 2e6]
NAN = float("nan")


def study(samples=4, seed=1):
    return mismatch.Study(SIZED, kit.corner("tt"), I0, samples, seed)


def flat_model():
    """The ladder with its drawn capacitors, each node's parasitic from the capacitor table, no conductance and a
    flat Gm."""
    entry = SIZED["ladder"]
    nodes = {}
    for row in entry["capacitors"]:
        if row["kind"] == "node":
            c = row["parasitic"]
            nodes[row["nodes"][0]] = {"frequencies": POINTS, "c_p_f": [c] * 4, "c_n_f": [c] * 4,
                                      "g_p_f": [0.0] * 4, "g_n_f": [0.0] * 4, "g_p": 0.0, "g_n": 0.0}
    cells = {(row["transconductor"], row["pair"]): {"frequencies": POINTS, "transfer": [cmath.exp(0j)] * 4, "low": GM}
             for row in entry["connections"]}
    measured = {"unit": entry["unit"]["corners"]["tt"], "nodes": nodes, "cells": cells}
    parasitics, fractions, transfers = predict.curves(measured, GM)
    return predict.network(entry, measured["unit"], parasitics, fractions, transfers)


# budget and agreement lines

def summaries_at(fraction=0.5):
    """Sigmas of every budget figure at a fraction of its limit."""
    found = study()
    summaries = {("divider", "all"): {"sigma": fraction * mismatch.VB_BUDGET},
                 ("averager", "all"): {"sigma": fraction * mismatch.VB_BUDGET}}
    summaries.update({(cell, "dvt"): {"sigma": fraction * mismatch.THRESHOLD_BUDGET} for cell in found.array_cells})
    summaries.update({("current", name): {"sigma": fraction * mismatch.CURRENT_BUDGET / 100}
                      for name, _, _ in found.cells})
    gm = {name: {"sigma": fraction * mismatch.GM_BUDGET / 100} for name, _, _ in found.cells}
    return found, summaries, gm


def lines_missed(found, summaries, gm, gain):
    return [name for name, value, limit, _ in mismatch.budget_lines(found, summaries, gm, gain)
            if not mismatch.met(value, limit)]


@pytest.mark.parametrize("step, missed", [(-1e-6, False), (1e-6, True)])
@pytest.mark.parametrize("key, label", [(("divider", "all"), "VB of the input divider"),
                                        (("averager", "all"), "VB of each averager"),
                                        (("gmcell_1out", "dvt"), "dVt of the gmcell_1out array"),
                                        (("gmcell_2out", "dvt"), "dVt of the gmcell_2out array"),
                                        (("current", "t3"), "I0 ratio of t3")])
def test_a_sigma_just_past_its_budget_is_missed(key, label, step, missed):
    found, summaries, gm = summaries_at()
    summaries[key]["sigma"] *= 2 * (1 + step)
    names = lines_missed(found, summaries, gm, 0.5 * mismatch.GAIN_BUDGET)
    assert len(names) == int(missed)
    assert all(name.startswith(label) for name in names)


@pytest.mark.parametrize("step, missed", [(-1e-6, False), (1e-6, True)])
def test_a_gm_and_a_gain_sigma_just_past_their_budget_are_missed(step, missed):
    found, summaries, gm = summaries_at()
    gm["tin"]["sigma"] = mismatch.GM_BUDGET / 100 * (1 + step)
    assert lines_missed(found, summaries, gm, 0.5 * mismatch.GAIN_BUDGET) == (["Gm of tin"] if missed else [])
    gm["tin"]["sigma"] = 0.0
    assert lines_missed(found, summaries, gm, mismatch.GAIN_BUDGET * (1 + step)) == \
        (["gain at 100 kHz"] if missed else [])


def test_a_nan_sigma_is_never_met():
    assert not mismatch.met(NAN, 1.0)


@pytest.mark.parametrize("tolerance", [mismatch.LADDER_AGREEMENT, mismatch.HAND_AGREEMENT])
@pytest.mark.parametrize("side", [1, -1])
@pytest.mark.parametrize("step, agrees", [(-1e-6, True), (1e-6, False)])
def test_a_ratio_just_past_its_agreement_does_not_agree(tolerance, side, step, agrees):
    value = 1 + side * tolerance * (1 + step)
    assert mismatch.agreement(value, 1.0, tolerance, "x")[1] is agrees


@pytest.mark.parametrize("value, reference", [(NAN, 1.0), (1.0, 0.0), (1.0, NAN), (1.0, -1.0)])
def test_an_agreement_against_nothing_fails(value, reference):
    with pytest.raises(MismatchError, match="can't be compared"):
        mismatch.agreement(value, reference, 0.25, "x")


# worst samples and statistics

@pytest.mark.parametrize("values, index", [([1.0, -3.0], 1), ([-3.0, 1.0], 0), ([2.0, -2.0], 0), ([-2.0, 2.0], 0)])
def test_the_worst_sample_is_the_largest_magnitude_and_the_first_of_equals(values, index):
    assert mismatch.worst(values) == index


def test_a_summary_names_the_seed_of_its_worst_sample():
    found = mismatch.summary([1e-3, -2e-3, 0.5e-3], [7, 8, 9], "x")
    assert (found["worst"], found["seed"], found["count"]) == (-2e-3, 8, 3)
    assert found["sigma"] == pytest.approx(np.std([1e-3, -2e-3, 0.5e-3], ddof=1))


@pytest.mark.parametrize("values, message", [([1.0], "at least 2"), ([], "at least 2"), ([1.0, NAN], "not a finite"),
                                             ([1.0, None], "not a finite")])
def test_too_few_or_garbled_samples_fail(values, message):
    with pytest.raises(MismatchError, match=message):
        mismatch.summary(values, list(range(len(values))), "x")


@pytest.mark.parametrize("samples", [1, 0, -3])
def test_a_study_of_too_few_samples_fails(samples):
    with pytest.raises(MismatchError, match="too few"):
        study(samples)


# figures of the runs

def test_a_missing_or_garbled_figure_of_a_log_fails():
    assert mismatch.read_log("vb_error = 1e-3\n", ["vb_error"], "x") == {"vb_error": 1e-3}
    with pytest.raises(MismatchError, match="printed no ma1_0.vth"):
        mismatch.read_log("vb_error = 1e-3\n", ["vb_error", "ma1_0.vth"], "x")
    with pytest.raises(MismatchError, match="vb_error has no number"):
        mismatch.read_log("vb_error = nan\n", ["vb_error"], "x")
    with pytest.raises(MismatchError, match="not finite"):
        mismatch.read_log("vb_error = 1e999\n", ["vb_error"], "x")
    with pytest.raises(MismatchError, match="has no number"):
        mismatch.read_log("vb_error = abc\n", ["vb_error"], "x")
    with pytest.raises(MismatchError, match="not a finite number"):
        mismatch.checked({"vb_error": NAN}, ["vb_error"], "x")


def test_a_failed_or_silent_ngspice_run_fails(monkeypatch, tmp_path):
    def failing(deck, folder, wanted=(), name="run"):
        raise spice.SpiceError("ngspice failed")
    monkeypatch.setattr(spice, "run", failing)
    with pytest.raises(MismatchError, match="ngspice failed"):
        mismatch.simulate("deck", tmp_path, ["vb_error"], "the run")
    monkeypatch.setattr(spice, "run", lambda deck, folder, wanted=(), name="run": {"other": 1.0})
    with pytest.raises(MismatchError, match="printed no vb_error"):
        mismatch.simulate("deck", tmp_path, ["vb_error"], "the run")


# the averager before the mirrored feed: a replica pair on its own tail feeds the diode MPD, of half the units of MPF
REPLICA = [("MA1", "vdiv", "VDD", "VL", "SA", "VSS"),
           ("MA2", "vdiv", "VB", "VB", "SA", "VSS"),
           ("MB1", "vdiv", "VDD", "VR", "SB", "VSS"),
           ("MB2", "vdiv", "VB", "VB", "SB", "VSS"),
           ("MR1", "vdiv", "VDD", "VB", "SR", "VSS"),
           ("MR2", "vdiv", "GP", "VB", "SR", "VSS"),
           ("MTA", "vtail", "SA", "IT", "VSS", "VSS"),
           ("MTB", "vtail", "SB", "IT", "VSS", "VSS"),
           ("MTR", "vtail", "SR", "IT", "VSS", "VSS"),
           ("MPF", "vfeed", "VB", "GP", "VDD", "VDD"),
           ("MPD", "vref", "GP", "GP", "VDD", "VDD")]


def replica_sizing():
    sized = SIZED.to_dict()
    feed = sized["devices"]["vfeed"]
    sized["devices"]["vref"] = dict(feed, units=feed["units"] // 2)
    return sized


def averager_of(monkeypatch, rows):
    """The averager drawn as rows; every other cell keeps its own circuit."""
    drawn = netlist._averager
    monkeypatch.setattr(netlist, "_averager",
                        lambda cell=netlist.AVERAGER: list(rows) if cell == netlist.AVERAGER else drawn(cell))


@pytest.mark.parametrize("replica, pairs, mirrors", [
    (False, ["MA1", "MA2", "MB1", "MB2"], ["MTA", "MTB", "MPF", "MPD"]),
    (True, ["MA1", "MA2", "MB1", "MB2", "MR1", "MR2"], ["MTA", "MTB", "MTR", "MPF", "MPD"]),
])
def test_the_held_devices_carry_the_large_mult_and_the_varied_ones_do_not(monkeypatch, replica, pairs, mirrors):
    sized = SIZED
    if replica:
        averager_of(monkeypatch, REPLICA)
        sized = replica_sizing()
    assert mismatch.groups(netlist.AVERAGER, sized) == (pairs, mirrors)
    text = mismatch.held(netlist.AVERAGER, sized, pairs, "avg_pairs")
    devices = netlist.devices(netlist.AVERAGER, sized)
    lines = {line.split()[0]: line for line in text.splitlines() if line.startswith("X")}
    assert len(lines) == len(devices)
    for device in devices:
        assert lines[f"X{device.name}"].endswith(" mult=1e12") is (device.group in mirrors)
    assert text.startswith(".subckt avg_pairs ") and text.rstrip().endswith(".ends avg_pairs")
    assert "mult" not in mismatch.held(netlist.AVERAGER, sized)


def test_a_device_outside_the_pairs_and_mirrors_fails(monkeypatch):
    rows = netlist.logical(netlist.AVERAGER, SIZED) + [("MX1", "vdiv", "VB", "VB", "VSS", "VSS")]
    monkeypatch.setattr(netlist, "logical", lambda cell, sizing: rows)
    with pytest.raises(MismatchError, match="MX1 of vbdiv"):
        mismatch.groups(netlist.AVERAGER, SIZED)


def test_an_unknown_variant_fails():
    with pytest.raises(MismatchError, match="no variant"):
        mismatch.varied(netlist.AVERAGER, SIZED, "some")


def test_the_decks_hold_the_cells_loads_and_sources_of_the_study():
    found = study()
    deck = mismatch.vb_deck(SIZED, found.corner, netlist.AVERAGER, 1e-7, "mirrors", 3, found.nic)
    assert ".option seed=3" in deck and "MC_MM_SWITCH=1" in deck
    # every device of the NIC divider is held, and the averager's pairs too
    nic = len(netlist.devices(found.nic, SIZED))
    pairs = sum(1 for device in netlist.devices(netlist.AVERAGER, SIZED) if device.group.startswith(mismatch.PAIRS))
    assert deck.count(" mult=1e12") == nic + pairs
    text = mismatch.bias_deck(SIZED, found.corner, I0, "all", 2)
    units = int(SIZED["devices"]["src"]["units"])
    assert sum(1 for line in text.splitlines() if line.startswith("xms_")) == len(found.cells)
    assert text.count(".subckt ms_") == len(found.array_cells)
    assert sum(1 for line in text.splitlines() if line.startswith("XMS_")) == units * len(found.array_cells)
    assert all(line.endswith("mult=1e12") for line in text.splitlines() if line.startswith("xl"))
    nominal = mismatch.array_deck(SIZED, found.corner, "gmcell_2out", I0, "nominal", None)
    assert "MC_MM_SWITCH=0" in nominal and "MC_MM_SWITCH=1" not in nominal


def test_every_cell_takes_draws_of_its_own():
    found = study(samples=3, seed=5)
    assert found.averaged == ["t1", "tl", "t3"] and found.fed == ["tin"]
    assert [found.block(found.averaged, name) for name in found.averaged] == [[5, 6, 7], [8, 9, 10], [11, 12, 13]]
    runs = found.runs()
    assert len(runs) == len(set(runs))
    assert sum(1 for run in runs if run.bench == "averager" and run.variant == "all") == 9
    assert sum(1 for run in runs if run.bench == "gmcell_2out" and run.variant == "all") == 9
    assert sum(1 for run in runs if run.bench == "gmcell_1out" and run.variant == "all") == 3


def test_the_gm_error_follows_the_overdrive_of_the_input_pair():
    vov = 0.2
    # VB above the wires lowers the overdrive, a higher M3 threshold raises it, I0 enters by its square root
    assert mismatch.gm_error(1e-3, 0.0, 0.0, vov) == pytest.approx(-0.005)
    assert mismatch.gm_error(0.0, 1e-3, 0.0, vov) == pytest.approx(0.005)
    assert mismatch.gm_error(0.0, 0.0, 0.01, vov) == pytest.approx(0.005)


def fake_results(found, spread=1e-3):
    """A figure for every run of a study, the sampled ones spread about the nominal ones."""
    generator = random.Random(7)
    results = {}
    for run in found.runs():
        wanted = found.wanted(run)
        shift = 0.0 if run.variant == mismatch.NOMINAL else 1.0
        figures = {}
        for name in wanted:
            if name.endswith(".current"):
                base = I0 if name.split(".")[0] in [each for each, _, _ in found.cells] else 1e-7
                figures[name] = base * (1 + shift * generator.gauss(0, 0.005))
            elif name.endswith(".vth"):
                figures[name] = 0.6 + shift * generator.gauss(0, spread)
            else:
                figures[name] = -1e-3 + shift * generator.gauss(0, spread)
        results[run] = figures
    return results


def test_the_figures_take_each_cell_from_its_own_seeds():
    found = study(samples=3)
    results = fake_results(found)
    figures, nominal = mismatch.figures(found, results)
    samples = mismatch.errors(found, figures, nominal, 0.2)
    seed = found.block(found.averaged, "tl")[1]
    expected = -(results[Run("averager", "all", seed)]["vb_error"] - nominal["averager"]) / 0.2
    assert samples[1]["tl"]["averager VB"] == pytest.approx(expected)
    assert samples[1]["tl"]["input divider VB"] == 0.0
    parts = sum(samples[1]["tl"][contributor] for contributor in mismatch.CONTRIBUTORS)
    assert samples[1]["tl"]["total"] == pytest.approx(parts)


# ladder

def test_the_gain_follows_the_gm_of_tin_over_that_of_t3():
    entry = SIZED["ladder"]
    model = flat_model()
    step = 0.01
    samples = [{"tin": 0.0, "t1": 0.0, "tl": 0.0, "t3": 0.0}, {"tin": step, "t1": 0.0, "tl": 0.0, "t3": 0.0},
               {"tin": 0.0, "t1": 0.0, "tl": 0.0, "t3": step}, {"tin": 0.0, "t1": step, "tl": 0.0, "t3": 0.0}]
    found = mismatch.ladder(model, GM, entry, samples)
    assert found["gains"][0] == 0.0 and found["edges"][0] == 0.0
    assert found["gains"][1] == pytest.approx(20 * math.log10(1 + step), rel=0.02)
    assert found["gains"][2] == pytest.approx(-20 * math.log10(1 + step), rel=0.05)
    assert abs(found["gains"][3]) < 0.1 * found["gains"][1]
    # the edge of the model, measured against its own 100 kHz gain, does not move with Tin
    assert abs(found["edges"][1]) < 1e-4


def test_a_sample_without_the_gm_of_a_cell_fails():
    with pytest.raises(predict.PredictError, match="no Gm error is given for t3"):
        predict.scaled(flat_model(), SIZED["ladder"], {"tin": 0.0, "t1": 0.0, "tl": 0.0})
    with pytest.raises(predict.PredictError, match="Gm error of t1"):
        predict.scaled(flat_model(), SIZED["ladder"], {"tin": 0.0, "t1": NAN, "tl": 0.0, "t3": 0.0})


# transistor level

def write_run(folder, gains, edges, prototype_db, nominal_edge=1.0025e6, skip_sweep=None, printed=None):
    values = ["row,where,value,unit,netlist", f"band_edge,tt,{nominal_edge},Hz,schematic"]
    for number, (gain, edge) in enumerate(zip(gains, edges), start=1):
        shown = printed.get(number, abs(gain)) if printed else abs(gain)
        values.append(f"gain_error_mc,tt sample {number},{shown},dB,schematic")
        values.append(f"band_edge_mc,tt sample {number},{edge},Hz,schematic")
        if number != skip_sweep:
            sweep = folder / "spec" / "ac" / f"tt_sample_{number}" / "ac"
            sweep.mkdir(parents=True, exist_ok=True)
            level = prototype_db + gain
            (sweep / "ac.txt").write_text(f" 1.0e+03 {level:.10e}\n 1.0e+06 {level:.10e}\n")
    (folder / "spec").mkdir(parents=True, exist_ok=True)
    (folder / "spec" / "values.csv").write_text("\n".join(values) + "\n")


def prototype_db():
    return acmeasure.prototype_gain_db(bench.stored_prototype(SIZED), SIZED["spec"]["band_edge"])


def test_the_signed_gain_is_read_from_each_sample_sweep(tmp_path):
    write_run(tmp_path, [0.1, -0.3, 0.2], [1.0e6, 1.01e6, 0.99e6], prototype_db())
    found = mismatch.transistor_level(tmp_path, SIZED)
    assert found["gains"] == pytest.approx([0.1, -0.3, 0.2], abs=1e-9)
    assert found["edges"] == [1.0e6, 1.01e6, 0.99e6] and found["edge"] == 1.0025e6
    assert found["netlist"] == "schematic"


@pytest.mark.parametrize("change, message", [
    (lambda folder: (folder / "spec" / "values.csv").unlink(), "no readable values file"),
    (lambda folder: (folder / "spec" / "values.csv").write_text("row,where\n"), "does not begin with the header"),
    (lambda folder: (folder / "spec" / "values.csv").write_text(
        (folder / "spec" / "values.csv").read_text().replace("1010000.0", "nan")), "not finite"),
    (lambda folder: (folder / "spec" / "values.csv").write_text(
        (folder / "spec" / "values.csv").read_text().replace("band_edge,tt,", "band_edge,ss_hot,")), "no band_edge"),
    (lambda folder: (folder / "spec" / "values.csv").write_text(
        "\n".join(line for line in (folder / "spec" / "values.csv").read_text().splitlines()
                  if not line.startswith("band_edge_mc,tt sample 2,")) + "\n"), "no band_edge_mc of tt sample 2"),
    (lambda folder: (folder / "spec" / "ac" / "tt_sample_3" / "ac" / "ac.txt").unlink(), "no readable sweep"),
    (lambda folder: (folder / "spec" / "ac" / "tt_sample_3" / "ac" / "ac.txt").write_text("1e3 abc\n"),
     "not numeric"),
])
def test_a_missing_or_garbled_run_fails(tmp_path, change, message):
    write_run(tmp_path, [0.1, -0.3, 0.2], [1.0e6, 1.01e6, 0.99e6], prototype_db())
    change(tmp_path)
    with pytest.raises(MismatchError, match=message):
        mismatch.transistor_level(tmp_path, SIZED)


def test_a_missing_run_folder_or_too_few_samples_fail(tmp_path):
    with pytest.raises(MismatchError, match="no run folder"):
        mismatch.transistor_level(tmp_path / "none", SIZED)
    write_run(tmp_path, [0.1], [1.0e6], prototype_db())
    with pytest.raises(MismatchError, match="1 mismatch samples"):
        mismatch.transistor_level(tmp_path, SIZED)


def test_a_sweep_that_disagrees_with_the_printed_gain_error_fails(tmp_path):
    write_run(tmp_path, [0.1, -0.3, 0.2], [1.0e6, 1.01e6, 0.99e6], prototype_db(), printed={2: 0.31})
    with pytest.raises(MismatchError, match="sample 2"):
        mismatch.transistor_level(tmp_path, SIZED)


# hand value

def test_the_kit_coefficient_and_geometry_factor_are_read_from_the_model_files():
    coefficient, scale, geometry = mismatch.pelgrom(kit.corner("tt"))
    assert coefficient == pytest.approx(3.356e-3)
    w, l = 4.0, 4.0
    assert scale(w, l) == pytest.approx((0.008 * 8 / l + 0.992) * (0.035 * 7 / w + 0.965) * (0.001 * 56 / (w * l)
                                                                                              + 0.999))
    assert "w" in geometry and "l" in geometry


@pytest.mark.parametrize("expression", ["sqrt(w)", "mult*w", "w**2", "__import__('os')"])
def test_a_geometry_factor_of_another_form_fails(expression):
    with pytest.raises(MismatchError, match="not an expression"):
        mismatch.evaluate(expression, {"w": 1.0, "l": 1.0})


def test_the_hand_formula_follows_the_averager_as_drawn(monkeypatch):
    assert mismatch.vb_coefficients(SIZED) == {"MA1": -0.5, "MA2": 0.5, "MB1": -0.5, "MB2": 0.5}
    assert mismatch.hand(SIZED, kit.corner("tt"))["factor"] == pytest.approx(1.0)
    averager_of(monkeypatch, REPLICA)
    sized = replica_sizing()
    assert mismatch.vb_coefficients(sized) == {"MA1": -0.5, "MA2": 0.5, "MB1": -0.5, "MB2": 0.5, "MR1": 1.0,
                                               "MR2": -1.0}
    assert mismatch.hand(sized, kit.corner("tt"))["factor"] == pytest.approx(math.sqrt(3))


@pytest.mark.parametrize("replica, device, row", [
    (True, "MR2", ("MR2", "vdiv", "VDD", "VB", "SR", "VSS")),
    (False, "MB1", ("MB1", "vdiv", "VDD", "VR", "SB", "VSS")),
])
def test_an_averager_of_another_circuit_has_no_hand_formula(monkeypatch, replica, device, row):
    rows = REPLICA if replica else netlist._averager(netlist.AVERAGER)
    averager_of(monkeypatch, [row if entry[0] == device else entry for entry in rows])
    with pytest.raises(MismatchError, match="no hand formula"):
        mismatch.vb_coefficients(replica_sizing() if replica else SIZED)


def test_the_report_of_a_whole_study(monkeypatch, tmp_path):
    """Every step after the ngspice runs, on figures made up here, with the flat ladder model."""
    found = study(samples=3)
    results = fake_results(found)
    figures, nominal, summaries = mismatch.study_figures(found, results)
    samples = mismatch.errors(found, figures, nominal, SIZED["corners"]["tt"]["vov"])
    gm = mismatch.gm_summaries(found, samples)
    ladder = mismatch.ladder_runs(flat_model(), GM, SIZED["ladder"], samples)
    write_run(tmp_path, [0.1, -0.3, 0.2], [1.0e6, 1.01e6, 0.99e6], prototype_db())
    gain = float(np.std(ladder["total"]["gains"], ddof=1))
    context = {"study": found, "summaries": summaries, "nominal": nominal, "gm": gm, "ladder": ladder, "gm_model": GM,
               "level": mismatch.transistor_level(tmp_path, SIZED), "hand": mismatch.hand(SIZED, found.corner),
               "hand_samples": mismatch.hand_samples(SIZED, results, found.seeds(3)),
               "budget": mismatch.budget_lines(found, summaries, gm, gain), "command": "python3 -m cliffgm.mismatch",
               "out": "build/lpf3/mismatch.md", "runs": len(results), "jobs": 1, "seconds": 1.0}
    text = mismatch.report(context)
    assert text.splitlines()[2].startswith("This file is generated by `python3 -m cliffgm.mismatch`")
    for heading in ("## Contributors", "## Gm of each cell", "## Ladder", "## Transistor level", "## Hand value",
                    "## Budget"):
        assert heading in text
    budget = text.split("## Budget")[1]
    assert budget.count("| met |") + budget.count("| missed |") == len(context["budget"])


# simulation

def test_the_averager_pairs_against_the_hand_formula_and_pelgrom(tmp_path):
    """A few seeds of the averager in ngspice: the VB error of the pairs-only runs against the hand formula applied
    to the thresholds that each run reports, the threshold spread of the pair units against the kit's Pelgrom sigma,
    and the pairs and mirrors splits adding up to the run with every device varied. A factor of 2 in a coefficient
    of the formula or in the sigma falls far outside each."""
    found = study(samples=6)
    seeds = found.seeds()
    it = found.averager_it
    runs = [Run("averager", mismatch.NOMINAL, None)] + [Run("averager", "pairs", seed) for seed in seeds]
    runs += [Run("averager", variant, seed) for variant in ("all", "mirrors") for seed in seeds[:2]]

    def one(run):
        deck = mismatch.vb_deck(SIZED, found.corner, netlist.AVERAGER, it, run.variant, run.seed, found.nic)
        return run, mismatch.simulate(deck, tmp_path / f"{run.variant}_{run.seed}", found.wanted(run), str(run))
    results = dict(spice.parallel(one, runs, 4))

    value = mismatch.hand(SIZED, found.corner)
    for hand_vb, simulated in mismatch.hand_samples(SIZED, results, seeds):
        assert abs(hand_vb - simulated) < 0.1 * value["sigma"]

    nominal = results[runs[0]]
    shifts = [results[Run("averager", "pairs", seed)][key] - nominal[key] for seed in seeds for key in nominal
              if key.endswith(".vth")]
    coefficient, scale, _ = mismatch.pelgrom(found.corner)
    size = SIZED["devices"]["vdiv"]
    unit = coefficient * scale(size["w"], size["l"]) / math.sqrt(size["w"] * size["l"])
    assert float(np.std(shifts, ddof=1)) == pytest.approx(unit, rel=0.3)

    for seed in seeds[:2]:
        total, pairs, mirrors = (results[Run("averager", variant, seed)]["vb_error"] - nominal["vb_error"]
                                 for variant in ("all", "pairs", "mirrors"))
        assert total == pytest.approx(pairs + mirrors, abs=0.05 * value["sigma"])
