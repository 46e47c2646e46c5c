import cmath
import math
import re
from pathlib import Path

import pytest

from cliffgm import divider, kit, netlist, sizing, sizingfile, spice
from cliffgm.sizing import SizingError

CASES = Path(__file__).parent / "cases"
SIZINGS = ["sizing_provisional.json", "sizing_long.json"]
I0 = 3.2e-6
# the real runner and renderer, for tests that also patch them
RUN = spice.run
RENDER = spice.render
LOOP_FIGURES = ("phase_margin", "ugf", "dc_gain", "dc_real")
SUFFIX = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "meg": 1e6, "g": 1e9}


def load(name):
    return sizingfile.load(CASES / name)


def tt():
    return kit.corner("tt")


def crossing(gain, low=1.0, high=1e12):
    """The frequency where |gain| falls through 1, by bisection in log frequency."""
    for _ in range(200):
        middle = math.sqrt(low * high)
        if abs(gain(middle)) > 1:
            low = middle
        else:
            high = middle
    return low


# 1. the double-injection bench on a loop of known gain

def toy_parameters(text):
    line = next(line for line in text.splitlines() if line.startswith(".param"))
    values = {}
    for name, number, suffix in re.findall(r"(\w+)=([\d.]+)([a-z]*)", line.lower()):
        values[name] = float(number) * SUFFIX.get(suffix, 1.0)
    return values


def toy_gain(p):
    """Return ratio of tests/cases/toy_loop.sp. The forward node only controls g1 and carries r3 c3; closing
    the loop joins it to the back node, so g2 drives r2 c2 in parallel with r3 c3:
    T(s) = gm1 Z1 gm2 (Z2 || Z3), Z1 = r1 || c1, Z2 || Z3 = (r2 || r3) || (c2 + c3)."""
    r23 = p["r2"] * p["r3"] / (p["r2"] + p["r3"])

    def gain(frequency):
        s = 2j * math.pi * frequency
        return p["gm1"] * p["r1"] / (1 + s * p["r1"] * p["c1"]) * p["gm2"] * r23 / (1 + s * r23 * (p["c2"] + p["c3"]))
    return gain


@pytest.fixture(scope="module")
def loop_settings(tmp_path_factory):
    """The template, injection nodes and sweep that sizing.loop_gain uses, caught without running ngspice."""
    calls = []

    def render(template, **values):
        text = RENDER(template, **values)
        calls.append((template, values, text))
        return text

    def run(deck, folder, wanted=(), name="run", reuse=False):
        return {"phase_margin": 90.0, "ugf": 1e6, "dc_gain": 10.0, "dc_real": 10.0}

    with pytest.MonkeyPatch.context() as patch:
        patch.setattr(spice, "render", render)
        patch.setattr(spice, "run", run)
        sizing.loop_gain("gmcell_1out", load(SIZINGS[0]), tt(), I0, tmp_path_factory.mktemp("settings"))
    assert len(calls) == 1
    template, values, deck = calls[0]
    assert template == "loop.sp"
    assert (values["forward"], values["back"]) == ("xg", "x")
    # the loop bench is the cell bench with double_injection.sp at its end
    injection = RENDER("double_injection.sp", forward="xg", back="x", fstart=values["fstart"], fstop=values["fstop"])
    assert deck.endswith(injection)
    return values


@pytest.fixture(scope="module")
def toy(loop_settings, tmp_path_factory):
    text = (CASES / "toy_loop.sp").read_text()
    sweep = dict(forward="forward", back="back", fstart=loop_settings["fstart"], fstop=loop_settings["fstop"])
    folder = tmp_path_factory.mktemp("toy")
    figures = RUN(RENDER(text, **sweep), folder / "negative", wanted=LOOP_FIGURES)
    # g1 turned round: the same loop with positive feedback
    flipped = text.replace("g1 0 n1 forward 0", "g1 n1 0 forward 0")
    assert flipped != text
    positive = RUN(RENDER(flipped, **sweep), folder / "positive", wanted=LOOP_FIGURES)
    return toy_parameters(text), loop_settings["fstart"], figures, positive


def test_double_injection_on_the_toy_loop(toy):
    parameters, fstart, figures, _ = toy
    gain = toy_gain(parameters)
    ugf = crossing(gain)
    margin = 180 + math.degrees(cmath.phase(gain(ugf)))
    assert ugf == pytest.approx(40.85e6, rel=1e-3) and margin == pytest.approx(9.08, abs=0.01)

    assert figures["dc_gain"] == pytest.approx(abs(gain(0)), rel=1e-3)
    assert figures["dc_real"] == pytest.approx(abs(gain(0)), rel=1e-3)
    assert figures["ugf"] == pytest.approx(ugf, rel=0.01)
    assert figures["phase_margin"] == pytest.approx(margin, abs=0.5)


def test_double_injection_sees_the_sign_of_the_loop(toy):
    _, _, negative, positive = toy
    # dc_real carries the sign; loop_gain refuses a loop whose dc_real is not positive
    assert positive["dc_real"] == pytest.approx(-negative["dc_real"], rel=1e-3)
    assert positive["ugf"] == pytest.approx(negative["ugf"], rel=1e-3)


def test_toy_phase_margin_is_counted_from_dc(toy):
    parameters, _, figures, _ = toy
    gain = toy_gain(parameters)
    margin = 180 + math.degrees(cmath.phase(gain(crossing(gain))))
    assert figures["phase_margin"] == pytest.approx(margin, abs=0.05)


# 2. K from gm^2 / (4 ID) against K from the slope of sqrt(ID) and against the square law

# u0 with its length term lu0, and toxe, of the tt card of sky130_fd_pr__nfet_01v8 for 4 <= L < 8 um and
# 1.68 <= W < 2 um (sky130_fd_pr__nfet_01v8__model.38 in sky130_fd_pr__nfet_01v8__tt.pm3.spice)
U0, LU0, TOXE = 3.099400868e-02, -1.184525426e-9, 4.148e-09
EPSILON_OX = 3.9 * 8.854e-12


def square_law_k(w, l, units):
    """K = u0 Cox W / (2 L) for units parallel units of width w, lengths in um."""
    assert 1.68 <= w < 2.0 and 4.0 <= l < 8.0
    return (U0 + LU0 / (l * 1e-6)) * EPSILON_OX / TOXE * units * w / (2 * l)


def test_k_against_the_slope_and_the_square_law(tmp_path):
    device = load("sizing_provisional.json")["devices"]["in"]
    figures = sizing.k_at(tt(), device["w"], device["l"], I0, 1.225, tmp_path / "k", units=device["units"])
    slope = sizing.k_slope(tt(), device["w"], device["l"], I0, 1.225, figures["vs"], tmp_path / "slope",
                           units=device["units"])
    hand = square_law_k(device["w"], device["l"], device["units"])
    print(f"K {figures['k'] * 1e6:.2f} uA/V2 from gm^2/(4 ID), {slope * 1e6:.2f} from the slope, "
          f"{hand * 1e6:.2f} by the square law")
    assert figures["k"] == pytest.approx(slope, rel=0.02)
    # the square law leaves out the body factor and mobility degradation, which both lower K
    assert 0.7 * hand < figures["k"] < hand


def test_k_not_positive(monkeypatch, tmp_path):
    figures = {"k": 0.0, "gm": 0.0, "id": 0.0, "vs": 0.0}
    monkeypatch.setattr(spice, "run", lambda deck, folder, wanted=(), name="run", reuse=False: figures)
    with pytest.raises(SizingError, match="K is not positive at tt"):
        sizing.k_at(tt(), 3.5, 5.0, I0, 1.225, tmp_path)


# 3. worst

def test_worst_picks_the_least_in_either_order():
    low, high = {"name": "low", "margin": 0.05}, {"name": "high", "margin": 0.2}
    assert sizing.worst([low, high], "margin") is low
    assert sizing.worst([high, low], "margin") is low
    assert sizing.worst([high, {"name": "negative", "margin": -0.1}, low], "margin")["name"] == "negative"


def test_worst_tie_keeps_the_first():
    first, second = {"name": "first", "margin": 0.1}, {"name": "second", "margin": 0.1}
    assert sizing.worst([first, second], "margin") is first
    assert sizing.worst([second, first], "margin") is second


def test_worst_of_nothing():
    with pytest.raises(SizingError, match="no rows"):
        sizing.worst([], "margin")


# 4. check, on synthetic rows

def row(cell="gmcell_1out", corner="tt", margin=0.2, device="M3", phase_margin=75.0):
    return {"cell": cell, "corner": corner, "i0": I0, "margin": margin, "device": device,
            "phase_margin": phase_margin, "ugf": 1e7, "loop_dc_gain": 100.0, "x": 0.7, "vs": 0.4, "idd": 1.5e-5}


def result(*worst, k=80e-6, k_slope=80e-6):
    others = dict(margin=0.3, phase_margin=80.0)
    return {"checks": [row(**others), row(cell="gmcell_2out", corner="ss_hot", **others), *worst,
                       row(corner="fs_hot", **others)],
            "corners": {"tt": {"i0": I0, "k": k}}, "k_slope_tt": k_slope, "devices": {"in": {"l": 5.0}}}


@pytest.mark.parametrize("k, k_slope, fails", [
    (80e-6, 80e-6 * 1.019, False),
    (80e-6, 80e-6 * 1.021, True),
    (80e-6 * 1.021, 80e-6, True),
    (80e-6, 80e-6 * 0.981, False),
    (80e-6, 40e-6, True),
])
def test_check_holds_the_two_k_figures_together(k, k_slope, fails):
    checked = result(row(), k=k, k_slope=k_slope)
    if fails:
        with pytest.raises(SizingError, match="from the slope of sqrt"):
            sizing.check(checked)
    else:
        sizing.check(checked)


@pytest.mark.parametrize("margin, phase_margin, failures", [
    (0.0499, 75.0, ["VDS margin"]),
    (0.0501, 75.0, []),
    (0.2, 59.9, ["loop phase margin 59.9 degrees"]),
    (0.2, 60.1, []),
    (0.0499, 59.9, ["VDS margin", "loop phase margin 59.9 degrees"]),
    (0.0501, 60.1, []),
])
def test_check_limits(margin, phase_margin, failures):
    worst = row(cell="gmcell_2out", corner="ff_cold", margin=margin, device="MT2N", phase_margin=phase_margin)
    checked = result(worst)
    if not failures:
        assert sizing.check(checked) == (worst, worst)
        return
    with pytest.raises(SizingError) as error:
        sizing.check(checked)
    message = str(error.value)
    assert len(message.split("; ")) == len(failures)
    for part, failure in zip(message.split("; "), failures):
        assert part.startswith(failure)
        assert "gmcell_2out" in part and "ff_cold" in part
    if margin < sizing.VDS_MARGIN:
        assert "MT2N" in message


def test_check_reports_the_failing_margin_as_failing():
    with pytest.raises(SizingError) as error:
        sizing.check(result(row(margin=0.0499)))
    assert "49.9 mV" in str(error.value)


# 5. iterations that never settle

def test_i0_never_settles(monkeypatch, tmp_path):
    calls = []

    def k_at(corner, w, l, i0, vcm, folder, units=1):
        calls.append(i0)
        return {"k": 1e-4 if len(calls) % 2 else 5e-5}

    monkeypatch.setattr(sizing, "k_at", k_at)
    with pytest.raises(SizingError, match=f"I0 at tt did not settle in {sizing.ITERATIONS} iterations"):
        sizing.i0_at(tt(), 3.5, 5.0, 1.1, tmp_path)
    assert len(calls) == sizing.ITERATIONS


def test_input_width_never_settles(monkeypatch, tmp_path):
    calls = []
    target = sizing.GM ** 2 / (4 * sizing.I0_TYPICAL)

    def k_at(corner, w, l, i0, vcm, folder, units=1):
        calls.append(w)
        return {"k": 2 * target}

    monkeypatch.setattr(sizing, "k_at", k_at)
    with pytest.raises(SizingError, match=f"input width did not settle in {sizing.ITERATIONS} iterations"):
        sizing.input_width(tt(), 5.0, 1.1, 2, tmp_path)
    assert len(calls) == sizing.ITERATIONS


def test_i0_and_width_settle(monkeypatch, tmp_path):
    calls = []

    def k_at(corner, w, l, i0, vcm, folder, units=1):
        calls.append((w * units, i0))
        return {"k": 1e-5 * w * units}

    monkeypatch.setattr(sizing, "k_at", k_at)
    i0, k = sizing.i0_at(tt(), 10.0, 5.0, 1.1, tmp_path)
    assert (i0, k) == (pytest.approx(sizing.GM ** 2 / 4e-4), 1e-4) and len(calls) == 2
    calls.clear()
    # K = 1e-5 W reaches GM^2 / (4 I0) = 80 uA/V2 at W = 8, split into 3 units of 2.67
    assert sizing.input_width(tt(), 5.0, 1.1, 3, tmp_path) == pytest.approx(8.01)
    assert [w for w, _ in calls] == [pytest.approx(4.0), pytest.approx(8.0)]


# 6. missing figures and the sign of the loop

def op_figures(cell, sized):
    figures = {"x": 0.7, "vs": 0.4, "idd": 1.5e-5}
    for name, role, *_ in netlist.logical(cell, sized):
        sign = -1 if sized["devices"][role]["type"] == "pfet" else 1
        values = {"vds": 0.5 * sign, "vdsat": 0.2 * sign, "id": 1.6e-6 * sign, "gm": 1.5e-5, "gmbs": 3e-6,
                  "gds": 1e-7, "cgg": 2e-14, "cdd": 1e-16}
        figures.update({f"{name.lower()}.{key}": value for key, value in values.items()})
    return figures


@pytest.mark.parametrize("cell", sizing.CELLS)
def test_operating_point_margins(monkeypatch, tmp_path, cell):
    sized = load(SIZINGS[0])
    monkeypatch.setattr(spice, "run", lambda deck, folder, wanted=(), name="run", reuse=False: op_figures(cell, sized))
    _, margins = sizing.operating_point(cell, sized, tt(), I0, tmp_path)
    assert list(margins) == [name for name, *_ in netlist.logical(cell, sized)]
    assert margins == {name: pytest.approx(0.3) for name in margins}


@pytest.mark.parametrize("cell, device", [("gmcell_1out", "M4"), ("gmcell_2out", "MT2N"), ("gmcell_2out", "M1B")])
def test_missing_probe_figure(monkeypatch, tmp_path, cell, device):
    sized = load(SIZINGS[0])
    figures = op_figures(cell, sized)
    del figures[f"{device.lower()}.vds"]
    monkeypatch.setattr(spice, "run", lambda deck, folder, wanted=(), name="run", reuse=False: dict(figures))
    with pytest.raises(SizingError, match=f"no operating point of {device} at tt"):
        sizing.operating_point(cell, sized, tt(), I0, tmp_path)


@pytest.mark.parametrize("real, fails", [(-250.0, True), (0.0, True), (1e-9, False), (250.0, False)])
def test_loop_sign(monkeypatch, tmp_path, real, fails):
    decks = []

    def run(deck, folder, wanted=(), name="run", reuse=False):
        decks.append(deck)
        return {"phase_margin": 70.0, "ugf": 1e7, "dc_gain": abs(real), "dc_real": real}

    monkeypatch.setattr(spice, "run", run)
    if fails:
        with pytest.raises(SizingError, match="M3-M4 loop of gmcell_2out is positive feedback at tt"):
            sizing.loop_gain("gmcell_2out", load(SIZINGS[0]), tt(), I0, tmp_path)
    else:
        assert sizing.loop_gain("gmcell_2out", load(SIZINGS[0]), tt(), I0, tmp_path)["dc_real"] == real
    assert ".subckt gmcell_2out_loop " in decks[0] and " x xg gmcell_2out_loop\n" in decks[0]


# 7. the UGF of the M3-M4 loop by hand

@pytest.mark.parametrize("name", SIZINGS)
@pytest.mark.parametrize("cell", sizing.CELLS)
def test_hand_ugf_of_the_m3_m4_loop(tmp_path, cell, name):
    """Cut at the gate of M4, a test voltage v there makes M4 sink gm4 v from VS. VS moves by -gm4 v / Gvs,
    where Gvs sums gm + gmbs + gds of every source at VS (M1, M2 and M3, whose gates are held) and gds of M4.
    M3, gate held and body at VSS, then draws (gm3 + gmbs3) gm4 v / Gvs from X, which carries Cx: the drains
    of M3 and MS and the gates of M4 (and MC). So T(s) = (gm3 + gmbs3) gm4 / ((Gvs + s Cvs) (Gx + s Cx)) and,
    above the pole of X, with the pole of VS ignored, UGF = (gm3 + gmbs3) gm4 / (2 pi Gvs Cx).
    The ignored pole only lowers the crossing, so the bench reads below this, within 35 %."""
    sized = load(name)
    figures, _ = sizing.operating_point(cell, sized, tt(), I0, tmp_path / "op")
    loop = sizing.loop_gain(cell, sized, tt(), I0, tmp_path / "loop")
    rows = netlist.logical(cell, sized)
    roles = {device: role for device, role, *_ in rows}

    def total(device, figure):
        role = roles[device]
        return figures[f"{device.lower()}.{figure}"] * netlist.units(cell, role, sized["devices"][role])

    sources = [device for device, _, _, _, source, _ in rows if source == "VS"]
    drains = {"VS": [], "X": []}
    for device, _, drain, _, _, _ in rows:
        drains.setdefault(drain, []).append(device)
    gates = [device for device, _, _, gate, _, _ in rows if gate == "X"]
    assert sorted(sources) == sorted(device for device, role in roles.items() if role == "in")
    assert drains["VS"] == ["M4"] and drains["X"] == ["M3", "MS"]
    assert gates == ["M4"] + (["MC"] if "comp" in sized["devices"] and cell == "gmcell_1out" else [])
    # the figures are of unit 0; the totals must keep the currents: M3 carries I0, M4 sinks them all
    assert total("M3", "id") == pytest.approx(I0, rel=0.02)
    assert total("M4", "id") == pytest.approx(sum(total(device, "id") for device in sources), rel=0.01)

    gvs = sum(total(device, "gm") + total(device, "gmbs") + total(device, "gds") for device in sources)
    gvs += total("M4", "gds")
    cx = sum(total(device, "cdd") for device in drains["X"]) + sum(total(device, "cgg") for device in gates)
    hand = (total("M3", "gm") + total("M3", "gmbs")) * total("M4", "gm") / (2 * math.pi * gvs * cx)
    print(f"{name} {cell}: loop UGF {loop['ugf'] / 1e6:.2f} MHz, hand {hand / 1e6:.2f} MHz")
    assert loop["dc_real"] > 0
    assert loop["ugf"] == pytest.approx(hand, rel=0.35)
    assert loop["ugf"] < 1.02 * hand


@pytest.mark.parametrize("length, fails", [(4.99, True), (5.0, False)])
def test_check_holds_the_input_length(length, fails):
    checked = result(row())
    checked["devices"]["in"]["l"] = length
    if fails:
        with pytest.raises(SizingError, match="4.99 um long"):
            sizing.check(checked)
    else:
        sizing.check(checked)


@pytest.mark.parametrize("key", ["checks", "corners", "k_slope_tt", "devices"])
def test_check_of_an_incomplete_sizing_fails(key):
    checked = result(row())
    del checked[key]
    with pytest.raises(SizingError, match="holds no"):
        sizing.check(checked)


# 8. the MIM unit against the kit's own parameters, and the Gm of each corner

def kit_mim(cap):
    """Capacitance of the 10 x 10 um unit from the kit's parameter file: area capacitance times the grown area."""
    text = (kit.pdk_root() / "libs.tech" / "combined" / "continuous" / f"parameters_cap_{cap}.spice").read_text()

    def value(name):
        match = re.search(rf"\.param {name} = \{{([-+\d.e]+)\+corner_factor\*([-+\d.e]+)\}}", text)
        return float(match[1]) + float(match[2])
    grown = [side + value("sw_cap_mim_dw") * 1e6 for side in sizing.MIM_UNIT]
    return value("sw_cap_mim_ca") * grown[0] * grown[1]


@pytest.mark.parametrize("name, cap", [("tt", "nom"), ("ss_hot", "high"), ("ff_cold", "low")])
def test_mim_unit_against_the_kit_parameters(tmp_path, name, cap):
    assert sizing.unit_capacitance(kit.corner(name), tmp_path) == pytest.approx(kit_mim(cap), rel=1e-4)


def test_gm_targets_scale_with_the_mim_unit(monkeypatch, tmp_path):
    values = {"tt": 200e-15, "ss_hot": 230e-15, "ff_cold": 180e-15}
    monkeypatch.setattr(sizing, "unit_capacitance", lambda corner, folder: values[corner.name])
    for names in (["ss_hot", "tt", "ff_cold"], ["tt", "ff_cold", "ss_hot"]):
        targets = sizing.gm_targets([kit.corner(name) for name in names], tmp_path, 1)
        assert targets["tt"]["gm"] == pytest.approx(sizing.GM)
        assert targets["ss_hot"]["gm"] == pytest.approx(sizing.GM * 1.15)
        assert targets["ff_cold"]["gm"] == pytest.approx(sizing.GM * 0.9)
    with pytest.raises(SizingError, match="no tt"):
        sizing.gm_targets([kit.corner("ss_hot")], tmp_path, 1)


def test_a_dead_mim_unit_fails(monkeypatch, tmp_path):
    monkeypatch.setattr(spice, "run", lambda deck, folder, wanted=(), name="run", reuse=False: {"c": 0.0})
    with pytest.raises(SizingError, match="MIM unit"):
        sizing.unit_capacitance(tt(), tmp_path)


# 9. unit geometries that abort ngspice

def test_a_unit_that_aborts_ngspice_is_refused(tmp_path):
    corners = [kit.corner("ss_cold"), kit.corner("ss_hot")]
    with pytest.raises(SizingError, match="nfet 0.42/20 um at ss_hot"):
        sizing.check_units([("nfet", 0.42, 16.0), ("nfet", 0.42, 20.0)], corners, tmp_path, 2)
    assert sizing.check_units([("nfet", 0.42, 16.0), ("nfet", 0.42, 19.5)], corners, tmp_path / "short", 2)


def test_every_drawn_geometry_is_listed():
    sized = load(SIZINGS[0])
    found = sizing.geometries(sized)
    assert ("nfet", sized["devices"]["in"]["w"], sized["devices"]["in"]["l"]) in found
    assert len(found) == len({(size["type"], size["w"], size["l"]) for size in sized["devices"].values()})


# 10. the choice of VCM from margins taken as lines

def lines(m3, m4, m3_low, m4_low, others=0.3):
    """Runs at VCM_REFERENCE and VCM_LOWER of one corner, with M3, M4 and one more device."""
    return ([({"M3": m3, "M4": m4, "MF1P": others}, "ss_hot", 1.0)],
            [({"M3": m3_low, "M4": m4_low, "MF1P": others}, "ss_hot", 1.0)])


def test_the_best_vcm_balances_m3_against_m4():
    # M4 gains and M3 loses 1 V a V of VCM, so their lines cross 20 mV above the lower VCM at 0.11 V each
    reference, lower = lines(0.03, 0.19, 0.13, 0.09)
    best, vcm = sizing.candidates(reference, lower)[0]
    assert vcm == pytest.approx(sizing.VCM_LOWER + 0.02)
    assert best == pytest.approx(0.11)
    assert sizing.predicted(reference, lower, sizing.VCM_REFERENCE) == pytest.approx(0.03)


def test_the_least_device_decides_in_either_order():
    reference, lower = lines(0.03, 0.19, 0.13, 0.09, others=0.05)
    swapped = ([({key: value for key, value in reversed(list(reference[0][0].items()))}, "ss_hot", 1.0)],
               [({key: value for key, value in reversed(list(lower[0][0].items()))}, "ss_hot", 1.0)])
    for runs in ((reference, lower), swapped):
        best, vcm = sizing.candidates(*runs)[0]
        assert best == pytest.approx(0.05)
        # the flat device holds every VCM where both lines stay above it level, and the lowest of them wins
        assert vcm == pytest.approx(sizing.VCM_FINE[0])


# 11. the search's decisions

def fake_search(monkeypatch, margins, phases, thds):
    """The search with its runs replaced: margins[scale] is the least margin of every run at that K, phases and thds
    the loop margin and cell THD of the first full try at each K."""
    monkeypatch.setattr(sizing, "input_width", lambda corner, l, vcm, units, folder, gm=sizing.GM, i0=I0: 4.0 * I0 / i0)
    monkeypatch.setattr(sizing, "i0_at", lambda corner, w, l, vcm, folder, gm=sizing.GM, units=1: (I0, 8e-5))

    def scale_of(sized):
        return round(sized["devices"]["in"]["w"] * sized["devices"]["in"]["units"] / 4.0, 2)

    def margins_over(cell, sized, corners, currents, folder, workers):
        margin = margins[scale_of(sized)]
        return [({"M3": margin, "M4": margin + 0.1}, corner.name, factor)
                for corner in corners for factor in sizing.CURRENT_FACTORS]

    monkeypatch.setattr(sizing, "margins_over", margins_over)
    monkeypatch.setattr(sizing, "loops_over", lambda cell, sized, corners, currents, folder, workers:
                        [(phases[scale_of(sized)], corner.name, 1.0) for corner in corners])
    monkeypatch.setattr(sizing, "search_thd", lambda sized, corners, currents, folder, workers:
                        {"ff_cold": thds[scale_of(sized)], "sf_cold": -60.0})


def search(tmp_path):
    targets = {name: {"gm": sizing.GM} for name in ("tt", "ss_hot")}
    return sizing.size(tmp_path, [tt(), kit.corner("ss_hot")], targets, 1, provisional=divider.with_dividers)


def test_the_search_takes_the_least_k_that_passes(monkeypatch, tmp_path):
    margins = {scale: 0.04 + 0.01 * index for index, scale in enumerate(sizing.K_SCALES)}
    fake_search(monkeypatch, margins, {scale: 70.0 for scale in sizing.K_SCALES},
                {scale: -50.0 for scale in sizing.K_SCALES})
    _, scale, tried = search(tmp_path)
    assert scale == sizing.K_SCALES[1]
    assert all(entry["k_scale"] <= scale for entry in tried)
    # the first K is predicted short of the limit with every M4, and the record says so
    assert tried[0]["k_scale"] == sizing.K_SCALES[0] and "no M4" in tried[0]["skipped"]


def test_the_search_skips_a_margin_just_under_the_limit(monkeypatch, tmp_path):
    margins = {scale: 0.0499 for scale in sizing.K_SCALES}
    margins[sizing.K_SCALES[3]] = 0.0501
    fake_search(monkeypatch, margins, {scale: 70.0 for scale in sizing.K_SCALES},
                {scale: -50.0 for scale in sizing.K_SCALES})
    assert search(tmp_path)[1] == sizing.K_SCALES[3]


def test_the_search_skips_a_loop_under_60_degrees(monkeypatch, tmp_path):
    phases = {scale: 59.9 for scale in sizing.K_SCALES}
    phases[sizing.K_SCALES[2]] = 60.1
    fake_search(monkeypatch, {scale: 0.08 for scale in sizing.K_SCALES}, phases,
                {scale: -50.0 for scale in sizing.K_SCALES})
    assert search(tmp_path)[1] == sizing.K_SCALES[2]


def test_the_search_skips_a_cell_thd_over_its_bound(monkeypatch, tmp_path):
    thds = {scale: sizing.CELL_THD + 0.1 for scale in sizing.K_SCALES}
    thds[sizing.K_SCALES[-1]] = sizing.CELL_THD - 0.1
    fake_search(monkeypatch, {scale: 0.08 for scale in sizing.K_SCALES}, {scale: 70.0 for scale in sizing.K_SCALES},
                thds)
    assert search(tmp_path)[1] == sizing.K_SCALES[-1]


def test_the_search_fails_when_nothing_passes(monkeypatch, tmp_path):
    fake_search(monkeypatch, {scale: 0.08 for scale in sizing.K_SCALES}, {scale: 59.0 for scale in sizing.K_SCALES},
                {scale: -50.0 for scale in sizing.K_SCALES})
    with pytest.raises(SizingError, match="no K, M4 and VCM"):
        search(tmp_path)


def test_the_search_runs_the_thd_with_the_provisional_divider(monkeypatch, tmp_path):
    fake_search(monkeypatch, {scale: 0.08 for scale in sizing.K_SCALES}, {scale: 70.0 for scale in sizing.K_SCALES},
                {scale: -50.0 for scale in sizing.K_SCALES})
    given = []
    monkeypatch.setattr(sizing, "search_thd", lambda sized, corners, currents, folder, workers:
                        given.append(sized) or {"ff_cold": -50.0, "sf_cold": -60.0})
    sized, _, _ = search(tmp_path)
    # the divider is the THD bench's alone, so the sizing that the search returns holds none
    assert given == [divider.with_dividers(sized)] and "div" not in sized["devices"]


# 12. the cell THD bench, the capacitor at X and the supply current

def test_cell_thd_at_tt(tmp_path):
    sized = divider.with_dividers(load(SIZINGS[0]))
    i0, k = sizing.i0_at(tt(), sized["devices"]["in"]["w"], sized["devices"]["in"]["l"], sized["vcm"],
                         tmp_path / "i0", units=sized["devices"]["in"]["units"])
    figures = sizing.cell_thd(sized, "nicdiv", tt(), i0, 0.05, tmp_path / "thd")
    # the tone's amplitude gives Gm, which must be the 2 sqrt(I0 K) of the equation and the positive sense
    assert figures["gm"] == pytest.approx(2 * math.sqrt(i0 * k), rel=0.05)
    assert -90 < figures["thd_db"] < -40
    assert max(figures["hd_db"]) == pytest.approx(figures["thd_db"], abs=3)


def test_gmcell_1out_carries_the_missing_m4_units_as_a_capacitor():
    sized = sizing.base_sizing(1.05, 4.0, 2, (6.0, 3.0))
    one = [device for device in netlist.devices("gmcell_1out", sized) if device.gate == "X"]
    two = [device for device in netlist.devices("gmcell_2out", sized) if device.gate == "X"]
    assert len(one) == len(two) == 5
    assert {(device.w, device.l) for device in one + two} == {(6.0, 3.0)}
    assert all(device.drain == device.source == "VSS" for device in one if device.group == "MC")


def supply_result(order):
    rows = []
    for corner, current in order:
        for cell, count in (("gmcell_1out", 3), ("gmcell_2out", 5)):
            for factor in sizing.CURRENT_FACTORS:
                rows.append({"cell": cell, "corner": corner, "factor": factor, "tail_current": count * current * factor})
    nodes = {node: {"ratio": 0.05} for node in ("1", "L", "3")}
    return {"checks": rows, "corners": {corner: {"i0": current} for corner, current in order},
            "dividers": {"nodes": nodes, "input": {"ratio": 0.1}}}


@pytest.mark.parametrize("order", [[("tt", 2e-6), ("ss_hot", 5e-6)], [("ss_hot", 5e-6), ("tt", 2e-6)]])
def test_supply_is_taken_at_the_largest_i0(order):
    found = sizing.supply(supply_result(order))
    assert [row["corner"] for row in found] == ["ss_hot", "ss_hot"]
    first = found[0]
    assert first["transconductors"] == pytest.approx((3 + 3 * 5) * 5e-6)
    assert first["dividers"] == pytest.approx(4 * (3 * 0.05 + 0.1) * 5e-6)
    assert first["total"] == pytest.approx(first["transconductors"] + first["dividers"] + sizing.ALLOWANCE * 5e-6)
    assert found[1]["total"] == pytest.approx(1.1 * first["total"])


def test_supply_without_a_cell_row_fails():
    result = supply_result([("tt", 2e-6)])
    result["checks"] = [row for row in result["checks"] if row["cell"] != "gmcell_1out"]
    with pytest.raises(SizingError, match="gmcell_1out"):
        sizing.supply(result)


@pytest.mark.parametrize("value, fails", [(sizing.CELL_THD + 0.01, True), (sizing.CELL_THD - 0.01, False)])
def test_check_holds_the_cell_thd(value, fails):
    checked = result(row())
    checked["thd"] = [{"corner": "ss_hot", "thd_db": -20.0}, {"corner": "ff_cold", "thd_db": value}]
    if fails:
        with pytest.raises(SizingError, match="cell THD"):
            sizing.check(checked)
    else:
        sizing.check(checked)


def report_result(rows):
    corners = {name: {"i0": I0, "k": 8e-5, "vgs": 0.8, "gm": sizing.GM, "c_unit": 2e-13, "vov": 0.2}
               for name in ("tt", "ss_hot")}
    return {"vcm": 1.05, "devices": load(SIZINGS[0]).to_dict()["devices"], "gm_target": sizing.GM, "k_scale": 1.2,
            "corners": corners, "k_slope_tt": 8e-5, "checks": rows,
            "spec": {"path": "specs/other.yaml", "name": "other"}}


@pytest.mark.parametrize("flip", [False, True])
def test_report_names_the_least_margin_and_phase_in_either_order(flip):
    rows = [dict(row(corner="tt", margin=0.2, phase_margin=62.0), factor=1.0),
            dict(row(cell="gmcell_2out", corner="ss_hot", margin=0.06, device="M4", phase_margin=75.0), factor=1.1)]
    text = sizing.report(report_result(rows[::-1] if flip else rows))
    assert "Worst VDS margin: 60 mV (M4 of gmcell_2out at ss_hot, 1.1 I0)." in text
    assert "Worst loop phase margin: 62.0 degrees (gmcell_1out at tt, 1 I0)." in text
    # the report names the specification it was built from
    assert "`python -m cliffgm build specs/other.yaml`" in text and "build/other/sizing.md" in text


def test_the_report_lists_the_corners_of_a_read_sizing_in_the_limits_order():
    read = sizingfile.load(Path(__file__).parent / "cases" / "sizing_lpf3.json")
    text = sizing.report(read)
    rows = [line.split(" | ")[0].strip("| ") for line in text.splitlines()
            if line.startswith("| ") and " | " in line and line.split(" | ")[0].strip("| ") in read["corners"]]
    assert rows[:len(read.names)] == list(read.names)
    assert sorted(read["corners"]) != list(read.names)
