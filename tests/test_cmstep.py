import json
import math
from pathlib import Path

import numpy as np
import pytest

from cliffgm import cmstep, kit, netlist, predict, spice

CASES = Path(__file__).parent / "cases"
START, STOP, COUNT = 5e-6, 195e-6, 4001
AFTER = 1.02


def sizing():
    return json.loads((CASES / "sizing_lpf3.json").read_text())


def wave(deviation, before=AFTER, after=AFTER, drift=None):
    """A waveform about a step at START: drift(t) over the stretch before it, after + deviation(t - START) after."""
    time = np.linspace(0, STOP, COUNT)
    early = time < START
    values = np.where(early, before, after + deviation(np.maximum(time - START, 0)))
    if drift is not None:
        values = np.where(early, before + drift(time), values)
    return time, values


def figures(deviation, **values):
    time, samples = wave(deviation, **values)
    return cmstep.measure(time, samples, START, values.get("before", AFTER), values.get("after", AFTER))


def settling(offset, tau=2e-6, size=-0.05):
    return lambda t: offset + (size - offset) * np.exp(-t / tau)


def ringing(first, ratio, period=8e-6):
    """A deviation whose extremum changes by ratio every half period."""
    return lambda t: first * ratio ** (2 * t / period) * np.sin(2 * math.pi * t / period)


# the band, the stretch before the step and the last tenth of the run

def test_a_node_just_inside_the_band_at_the_end_passes():
    found = figures(settling(4.99e-3))
    assert found["settled"] and cmstep.misses(found) == []
    assert found["final"] == pytest.approx(4.99e-3, abs=1e-6)


def test_a_node_just_outside_the_band_at_the_end_fails():
    found = figures(settling(5.01e-3))
    assert found["settling"] is None and not found["settled"]
    assert cmstep.misses(found) == ["ends +5.01 mV from its operating point"]


@pytest.mark.parametrize("size, fails", [(4.99e-3, False), (5.01e-3, True), (-4.99e-3, False), (-5.01e-3, True)])
def test_a_drift_before_the_step_just_past_the_band_fails(size, fails):
    found = figures(lambda t: 0 * t, drift=lambda t: size * np.minimum(t / 4e-6, 1))
    assert found["drift"] == pytest.approx(size, rel=1e-3)
    assert bool(cmstep.misses(found)) == fails


@pytest.mark.parametrize("fraction, fails", [(0.89, False), (0.91, True)])
def test_a_node_that_enters_the_band_in_the_last_tenth_fails(fraction, fails):
    late = fraction * (STOP - START)
    found = figures(lambda t: np.where(t < late, 0.02, 0.0))
    assert found["settling"] == pytest.approx(late, rel=2e-3)
    assert found["settled"] != fails
    assert bool(cmstep.misses(found)) == fails


def test_a_node_that_never_leaves_the_band_settles_at_once():
    found = figures(lambda t: 1e-3 * np.exp(-t / 1e-6))
    assert found["settling"] == 0.0 and found["growth"] == 0.0 and cmstep.misses(found) == []


# ringing

def test_a_decaying_ringing_passes():
    found = figures(ringing(0.04, 0.6))
    assert 0 < found["growth"] < 1 and found["growth"] == pytest.approx(0.6, rel=0.05)
    assert found["settled"] and cmstep.misses(found) == []


def test_a_growing_ringing_inside_the_band_fails():
    found = figures(ringing(0.6e-3, 1.02))
    assert found["settled"] and max(abs(found["peak"]), abs(found["final"])) < cmstep.BAND
    assert found["growth"] == pytest.approx(1.02, rel=0.01)
    assert cmstep.misses(found) == ["rings with growing amplitude (an extremum over the one before it 1.02)"]


def test_a_ringing_just_under_a_growth_of_one_passes():
    found = figures(ringing(0.6e-3, 0.98))
    assert found["growth"] == pytest.approx(0.98, rel=0.01) and cmstep.misses(found) == []


def test_a_ringing_that_decays_and_then_grows_fails():
    def deviation(t):
        return ringing(0.04, 0.5)(t) + np.where(t > 100e-6, ringing(0.6e-3, 1.3)(t - 100e-6), 0)
    assert figures(deviation)["growth"] > 1


def test_extrema_under_the_floor_and_the_unfinished_last_one_are_left_out():
    values = np.array([0.01, 0.02, -0.003, -0.0004, 0.0001, -0.0001, 0.001, 0.004, 0.006])
    assert cmstep.extrema(values) == [0.02, 0.003]
    assert cmstep.extrema(np.array([0.01, 0.005, 0.001])) == []


# the worst is picked whichever comes first

@pytest.mark.parametrize("first, second", [(0.02, -0.03), (-0.03, 0.02), (0.03, -0.02), (-0.02, 0.03)])
def test_the_peak_is_the_larger_excursion_in_either_order(first, second):
    found = figures(lambda t: np.where(t < 10e-6, first, np.where(t < 20e-6, second, 0.0)))
    assert found["peak"] == pytest.approx(first if abs(first) > abs(second) else second, abs=1e-12)


@pytest.mark.parametrize("first, second", [(3e-3, -6e-3), (-6e-3, 3e-3)])
def test_the_drift_is_the_larger_excursion_in_either_order(first, second):
    found = figures(lambda t: 0 * t, drift=lambda t: np.where(t < START / 2, first, second))
    assert found["drift"] == pytest.approx(-6e-3, abs=1e-12)


def run_with(settling_times):
    nodes = {name: {"settling": 0.0} for name in cmstep.nodes()}
    for name, value in settling_times.items():
        nodes[name]["settling"] = value
    return {"nodes": nodes}


@pytest.mark.parametrize("first, second", [("N1P", "VB3"), ("VB3", "N1P")])
def test_the_node_that_settles_last_is_named_in_either_order(first, second):
    assert cmstep.slowest(run_with({first: 3e-6, second: 9e-6})) == second
    assert cmstep.slowest(run_with({first: None, second: 9e-6})) == first


def test_a_gate_line_is_never_the_slowest_node():
    assert cmstep.slowest(run_with({"CML": None, "NLP": 1e-6})) == "NLP"


# the runs are judged, the gate lines only reported

def node_figures(**changes):
    base = {"before": AFTER, "after": AFTER, "shift": 0.0, "drift": 0.0, "peak": -0.01, "settling": 2e-6,
            "final": 0.0, "growth": 0.0, "settled": True, "length": STOP - START}
    base.update(changes)
    return base


def result(changes=None, corner="tt", kind="input"):
    nodes = {name: node_figures() for name in cmstep.nodes()}
    for name, values in (changes or {}).items():
        nodes[name] = node_figures(**values)
    return {"timing": cmstep.timing(sizing()), "seconds": 1.0,
            "runs": [{"corner": corner, "kind": kind, "i0": 2.7e-6, "nodes": nodes, "seconds": 1.0}]}


def test_a_clean_run_has_no_miss():
    assert cmstep.check(result(), AFTER) == []


def test_a_miss_is_keyed_by_corner_and_kind():
    found = cmstep.check(result({"VBL": {"settling": None, "final": 0.2, "settled": False}}, "sf_cold", "supply"),
                         AFTER)
    assert found == [("plan:cmstep:sf_cold:supply", "supply step at sf_cold: VBL ends +200.00 mV from its "
                                                     "operating point")]


def test_every_reason_of_a_node_is_given():
    found = cmstep.check(result({"N1P": {"drift": -0.006, "growth": 1.5}}), AFTER)
    assert found == [("plan:cmstep:tt:input", "input step at tt: N1P leaves its operating point by -6.00 mV before "
                                              "the step and rings with growing amplitude (an extremum over the one before it "
                                              "1.50)")]


def test_a_gate_line_is_not_judged():
    assert cmstep.check(result({"CML": {"settling": None, "settled": False, "final": 0.3}}), AFTER) == []


@pytest.mark.parametrize("offset, fails", [(0.0499, False), (0.0501, True), (-0.0501, True)])
def test_a_wire_just_past_the_window_before_the_step_is_a_false_state(offset, fails):
    found = cmstep.check(result({"OUTN": {"before": AFTER + offset, "after": AFTER + offset}}), AFTER)
    assert any("false operating point, OUTN" in message for _, message in found) == fails


def test_a_miss_is_judged_against_the_pending_list(tmp_path):
    found = cmstep.check(result({"N1P": {"growth": 1.5}}), AFTER)
    with pytest.raises(cmstep.CmstepError, match="not in signoff/pending as plan:cmstep:tt:input"):
        cmstep.judge(found, set())
    assert cmstep.judge(found, {"plan:cmstep:tt:input"})[0].startswith("unmet, listed as plan:cmstep:tt:input")
    with pytest.raises(cmstep.CmstepError, match="holds plan:cmstep:tt:input, but nothing fails under it"):
        cmstep.judge([], {"plan:cmstep:tt:input"})
    pending = tmp_path / "pending"
    pending.write_text("plan:cmstep:tt:input   reason\nplan:cmfb:node_L:poles   reason\n")
    assert cmstep.pending_keys(pending) == {"plan:cmstep:tt:input"}
    with pytest.raises(cmstep.CmstepError, match="no pending list"):
        cmstep.pending_keys(tmp_path / "missing")


# timing of the runs

def with_ugf(values, factor=1.0):
    return {"cmfb": {"rows": [{"ugf": value, "factor": factor} for value in values]}}


@pytest.mark.parametrize("values", [(34e3, 290e3), (290e3, 34e3)])
def test_the_run_follows_the_slowest_loop_in_either_order(values):
    times = cmstep.timing(with_ugf(values))
    tau = 1 / (2 * math.pi * 34e3)
    assert times["ugf"] == 34e3 and times["tau"] == pytest.approx(tau)
    assert times["start"] == pytest.approx(5e-6) and times["stop"] == pytest.approx(5e-6 + 188e-6)
    assert times["maxstep"] == pytest.approx(times["stop"] / cmstep.STEPS)


def test_the_run_leaves_out_the_loops_above_the_corner_current():
    sized = with_ugf([200e3])
    sized["cmfb"]["rows"].append({"ugf": 10e3, "factor": 1.1})
    assert cmstep.timing(sized)["ugf"] == 200e3


@pytest.mark.parametrize("sized", [{}, {"cmfb": {}}, with_ugf([]), with_ugf(["fast"]), with_ugf([0.0])])
def test_a_sizing_without_loops_has_no_timing(sized):
    with pytest.raises(cmstep.CmstepError):
        cmstep.timing(sized)


# inputs that are missing or garbled

def waveform_text(rows, names=("N1P", "VB3")):
    header = "time " + " ".join(f"v({cmstep.net(name)})" for name in names)
    return "\n".join([header] + [" ".join(f"{value:.10e}" for value in row) for row in rows]) + "\n"


GOOD = [(0.0, 1.02, 1.03), (1e-6, 1.021, 1.031), (2e-6, 1.022, 1.032)]


def test_a_waveform_is_read_by_its_names(tmp_path):
    path = tmp_path / "wave.txt"
    path.write_text(waveform_text(GOOD))
    time, waves = cmstep.read_waveform(path, ["N1P", "VB3"])
    assert list(time) == [0.0, 1e-6, 2e-6] and list(waves["VB3"]) == [1.03, 1.031, 1.032]


@pytest.mark.parametrize("text, message", [
    (None, "no readable waveform"),
    ("", "does not name the columns"),
    (waveform_text(GOOD, names=("N1P", "VBL")), "does not name the columns"),
    (waveform_text(GOOD).replace("v(xlpf3.n1p)", "xlpf3.n1p"), "does not name the columns"),
    (waveform_text(GOOD).replace("1.0310000000e+00", "1.03l0000000e+00"), "line 3 is garbled"),
    (waveform_text(GOOD).replace("1.0310000000e+00", "nan"), "line 3 holds 3 values, not 3 finite ones"),
    (waveform_text(GOOD).rsplit(" ", 1)[0] + "\n", "line 4 holds 2 values"),
    (waveform_text(GOOD[:2]), "holds 2 samples"),
    (waveform_text([GOOD[0], GOOD[2], GOOD[1]]), "runs backwards"),
])
def test_a_missing_or_garbled_waveform_fails(tmp_path, text, message):
    path = tmp_path / "wave.txt"
    if text is not None:
        path.write_text(text)
    with pytest.raises(cmstep.CmstepError, match=message.replace("(", r"\(").replace(")", r"\)")):
        cmstep.read_waveform(path, ["N1P", "VB3"])


def test_a_waveform_that_does_not_span_the_step_fails():
    time = np.linspace(0, 4e-6, 10)
    with pytest.raises(cmstep.CmstepError, match="does not reach"):
        cmstep.measure(time, np.ones(10), START, 1.0, 1.0)
    with pytest.raises(cmstep.CmstepError, match="does not reach"):
        cmstep.measure(time + 10e-6, np.ones(10), START, 1.0, 1.0)
    with pytest.raises(cmstep.CmstepError, match="unequal"):
        cmstep.measure(time, np.ones(9), START, 1.0, 1.0)


# the settling of a single pole against its hand value

def test_the_settling_of_a_single_pole_meets_its_hand_value(tmp_path):
    times = cmstep.timing(sizing())
    tau, step, rise, band = times["tau"], cmstep.STEP, cmstep.RISE, cmstep.BAND
    deck = spice.render((CASES / "cmstep_rc.sp").read_text(), tau=tau, resistance=1e6, before=AFTER,
                        after=AFTER + step, start=times["start"], rise=rise, stop=times["stop"],
                        maxstep=times["maxstep"], waveform=cmstep.WAVEFORM)
    spice.run(deck, tmp_path)
    time, waves = cmstep.read_waveform(tmp_path / cmstep.WAVEFORM, ["N1P"])
    found = cmstep.measure(time, waves["N1P"], times["start"], AFTER, AFTER + step)
    # a ramp of rise leaves step tau / rise (1 - exp(-rise / tau)) to decay with tau once it ends
    hand = rise + tau * math.log(step * tau / (rise * band) * (1 - math.exp(-rise / tau)))
    assert hand == pytest.approx(tau * math.log(10) + rise / 2, rel=1e-3)
    assert found["settling"] == pytest.approx(hand, rel=5e-3)
    assert found["peak"] == pytest.approx(-step, rel=1e-3) and found["growth"] == 0.0
    assert abs(found["final"]) < 1e-6 and found["settled"] and cmstep.misses(found) == []


# the deck and the build step

def test_the_deck_steps_only_its_own_source(tmp_path):
    sized = sizing()
    corner = kit.corner("sf_cold")
    times = cmstep.timing(sized)
    for kind, stepped in (("input", {"vinp", "vinn"}), ("supply", {"vdd"})):
        text = cmstep.deck(sized, corner, kind, tmp_path / "lpf3.spice", 2.5e-6, times)
        sources = {line.split()[0]: line for line in text.splitlines() if line.split()[:1] in (["vdd"], ["vinp"],
                                                                                                 ["vinn"])}
        for name, line in sources.items():
            levels = line.split("pwl(")[1].rstrip(")").split()[1::2]
            assert (len(set(levels)) == 2) == (name in stepped), line
        assert f"ibias 0 ibias {2.5e-6}" in text
        assert f"cloadp outp 0 {sized['spec']['load']}" in text and f"cloadn outn 0 {sized['spec']['load']}" in text
        assert f'.include "{(tmp_path / "lpf3.spice").resolve()}"' in text


def test_the_node_sets_cover_every_wire_vb_and_transconductor():
    sized = sizing()
    found = cmstep.nodesets(sized, "sf_cold")
    rows = {row["cell"]: row for row in sized["checks"] if row["corner"] == "sf_cold" and row["factor"] == 1.0}
    for name in cmstep.wires() + cmstep.biases():
        assert found[cmstep.net(name)] == sized["vcm"]
    names = [name for name, cell, _ in netlist.top_instances(sized) if cell in netlist.TRANSCONDUCTORS]
    assert sorted(names) == ["XT1", "XT3", "XTIN", "XTL"]
    for name, cell, _ in netlist.top_instances(sized):
        if cell in netlist.TRANSCONDUCTORS:
            assert found[f"xlpf3.{name.lower()}.vs"] == rows[cell]["vs"]
            assert found[f"xlpf3.{name.lower()}.x"] == rows[cell]["x"]
    assert len(found) == 13 + 2 * 4 and cmstep.net("OUTP") == "outp" and cmstep.net("VBL") == "xlpf3.vbl"


def test_a_corner_without_its_operating_point_has_no_node_sets():
    sized = sizing()
    sized["checks"] = [row for row in sized["checks"] if row["cell"] != "gmcell_1out"]
    with pytest.raises(cmstep.CmstepError, match="no operating point of gmcell_1out at tt"):
        cmstep.nodesets(sized, "tt")


def test_the_runs_need_their_corners_and_the_netlist(tmp_path):
    netlist_path = tmp_path / "lpf3.spice"
    with pytest.raises(cmstep.CmstepError, match="no netlist"):
        cmstep.run(sizing(), kit.corners(), netlist_path, tmp_path / "i0.csv", tmp_path)
    netlist_path.write_text("* lpf3\n")
    corners = [corner for corner in kit.corners() if corner.name != "sf_cold"]
    with pytest.raises(cmstep.CmstepError, match="the corners hold no sf_cold"):
        cmstep.run(sizing(), corners, netlist_path, tmp_path / "i0.csv", tmp_path)


def test_the_build_step_writes_its_report_and_judges_it(tmp_path, monkeypatch):
    def simulate(sized, corner, kind, netlist_path, i0, folder, times):
        found = result({"VB1": {"settling": None, "final": -0.3, "settled": False}} if kind == "supply" else None,
                       corner.name, kind)
        return dict(found["runs"][0], i0=i0)

    monkeypatch.setattr(cmstep, "simulate", simulate)
    (tmp_path / "lpf3.spice").write_text("* lpf3\n")
    (tmp_path / "i0.csv").write_text("corner,i0_a\n" + "".join(f"{name},{index + 2}e-06\n" for index, name in
                                                                 enumerate(cmstep.CORNERS)))
    pending = tmp_path / "pending"
    pending.write_text("".join(f"plan:cmstep:{name}:supply  reason\n" for name in cmstep.CORNERS))
    arguments = (sizing(), kit.corners(), tmp_path / "lpf3.spice", tmp_path / "i0.csv", tmp_path / "runs")
    printed = cmstep.build(*arguments, tmp_path / "cmstep.md", pending_path=pending)
    assert [line.split(":")[0] for line in printed[:6]] == [f"cmstep {kind} step at {name}" for name in
                                                             cmstep.CORNERS for kind in cmstep.KINDS]
    assert printed[7] == f"wrote {tmp_path / 'cmstep.md'}" and len(printed) == 8 + 3
    assert all(line.startswith("unmet, listed as plan:cmstep:") for line in printed[8:])
    text = (tmp_path / "cmstep.md").read_text()
    assert text.startswith("# Common-mode step of lpf3\n\nThis file is generated by cliffgm.cmstep")
    assert "| sf_cold | supply | 3.0000 | VB1 | not settled | 1 |" in text
    assert "supply step at ff_hot_lowv: VB1 ends -300.00 mV from its operating point" in text
    # the report holds no run time, so a second build writes the same file
    printed = cmstep.build(*arguments, tmp_path / "again.md", pending_path=pending)
    assert (tmp_path / "again.md").read_text() == text
    pending.write_text("")
    with pytest.raises(cmstep.CmstepError, match="not in signoff/pending as plan:cmstep:tt:supply"):
        cmstep.build(*arguments, tmp_path / "cmstep.md", pending_path=pending)


# the filter itself, which must hold its operating point through a step

@pytest.fixture(scope="module")
def typical_input_step(tmp_path_factory):
    folder = tmp_path_factory.mktemp("cmstep")
    sized = sizing()
    netlist.write(sized, folder, names=[netlist.TOP])
    (folder / "i0.csv").write_text(f"corner,i0_a\ntt,{sized['corners']['tt']['i0']:.6e}\n")
    i0 = predict.read_i0(folder / "i0.csv", "tt")
    return cmstep.simulate(sized, kit.corner("tt"), "input", folder / "lpf3.spice", i0, folder / "run",
                           cmstep.timing(sized))


def test_the_node_sets_give_the_operating_point_at_tt(typical_input_step):
    vcm = sizing()["vcm"]
    for name in cmstep.wires():
        assert abs(typical_input_step["nodes"][name]["before"] - vcm) < 0.016
    assert typical_input_step["nodes"]["VBIN"]["shift"] == pytest.approx(cmstep.STEP, rel=0.01)


def test_the_filter_holds_its_operating_point_through_an_input_step_at_tt(typical_input_step):
    assert cmstep.check({"runs": [typical_input_step]}, sizing()["vcm"]) == []


@pytest.mark.parametrize("peaks, expected", [
    ([0.76e-3, 59e-3], 0.0),                          # a small kick before the main response is no growth
    ([59e-3, 0.76e-3], 0.76 / 59),
    ([0.76e-3, 59e-3, 20e-3, 7e-3], 7 / 20),          # the decay after the response, the kick left out
    ([1e-3, 2e-3, 4e-3, 8e-3], 2.0),                  # a ringing that grows to the end of the run
    ([40e-3, 20e-3, 10e-3, 5e-3, 6e-3], 1.2),         # that decays and then grows again
    ([5e-3, 6e-3, 3e-3], 1.2),                        # the largest ratio, wherever it lies
    ([6e-3, 3e-3, 5e-3], 5 / 3),
    ([1e-3], 0.0), ([], 0.0)])
def test_growth_from_the_first_extremum_of_half_the_largest(peaks, expected):
    assert cmstep.growth(peaks) == pytest.approx(expected)


def test_given_currents_stand_in_for_the_i0_table(tmp_path, monkeypatch):
    given = []

    def simulate(sized, corner, kind, netlist_path, i0, folder, times):
        given.append((corner.name, kind, i0))
        return dict(result(None, corner.name, kind)["runs"][0], i0=i0)

    monkeypatch.setattr(cmstep, "simulate", simulate)
    (tmp_path / "lpf3.spice").write_text("* lpf3\n")
    currents = {name: (index + 2) * 1e-6 for index, name in enumerate(cmstep.CORNERS)}
    found = cmstep.run(sizing(), kit.corners(), tmp_path / "lpf3.spice", tmp_path / "none.csv", tmp_path, 1,
                       currents.get)
    assert given == [(name, kind, currents[name]) for name in cmstep.CORNERS for kind in cmstep.KINDS]
    assert [run["i0"] for run in found["runs"]] == [currents[name] for name in cmstep.CORNERS for _ in cmstep.KINDS]
    with pytest.raises(predict.PredictError, match="no readable I0 table"):
        cmstep.run(sizing(), kit.corners(), tmp_path / "lpf3.spice", tmp_path / "none.csv", tmp_path, 1)
