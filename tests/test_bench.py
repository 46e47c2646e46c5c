import math
import re
from pathlib import Path

import pytest

import ideal_ladder
from cliffgm import acmeasure, bench, kit, ladder, netlist, sizingfile, thdmeasure
from cliffgm.bench import BenchError

CASES = Path(__file__).parent / "cases"
SIZED = sizingfile.load(CASES / "sizing_lpf3.json")
BUILT_NETLIST = Path(__file__).parent.parent / "views" / "lpf3" / "lpf3.spice"
VCM = SIZED["vcm"]
I0 = SIZED["corners"]["tt"]["i0"]


def good_op():
    """Printed operating-point figures of a right state: every wire, VB and VF at VCM."""
    return {f"op.{label}": VCM for label, _ in bench.wires(SIZED)}


def test_the_op_check_passes_a_right_state():
    assert bench.check_wires(good_op(), SIZED) == 0.0


@pytest.mark.parametrize("sign", [1, -1])
@pytest.mark.parametrize("step, passes", [(-1e-4, True), (1e-4, False)])
def test_a_wire_just_inside_and_outside_its_tolerance(sign, step, passes):
    figures = good_op()
    figures["op.nlp"] = VCM + sign * (bench.OP_WIRE + step)
    if passes:
        assert bench.check_wires(figures, SIZED) == pytest.approx(bench.OP_WIRE + step)
    else:
        with pytest.raises(BenchError, match="false operating point.*nlp"):
            bench.check_wires(figures, SIZED)


@pytest.mark.parametrize("first, second", [("n1p", "vb3"), ("vb3", "n1p")])
def test_the_op_check_reports_the_worst_wire_in_either_order(first, second):
    figures = good_op()
    figures[f"op.{first}"] = VCM + 0.01
    figures[f"op.{second}"] = VCM - 0.03
    assert bench.check_wires(figures, SIZED) == pytest.approx(0.03)


@pytest.mark.parametrize("missing", ["op.n1n", "op.vbin", "op.vf3"])
def test_a_missing_op_figure_fails(missing):
    figures = good_op()
    del figures[missing]
    with pytest.raises(BenchError, match="printed no"):
        bench.check_wires(figures, SIZED)


def test_the_bench_probes_every_wire_vb_and_vf():
    labels = [label for label, _ in bench.wires(SIZED)]
    assert labels == ["n1p", "n1n", "nlp", "nln", "outp", "outn", "vbin", "vb1", "vbl", "vb3", "vf1", "vfl", "vf3"]
    assert dict(bench.wires(SIZED))["outp"] == "outp" and dict(bench.wires(SIZED))["n1p"] == "xdut.n1p"


def flat_netlist(path, nets):
    path.write_text(".subckt lpf3 INP INN OUTP OUTN VCM IBIAS VDD VSS\n"
                    + "".join(f"R{index} {net} {net}__label1xt2 1.5\n" for index, net in enumerate(nets))
                    + ".ends lpf3\n")
    return path


INNER = [(name, net) for name in ("xtin", "xt1", "xtl", "xt3") for net in ("vs", "x")]


def ac_deck(monkeypatch, folder):
    """The deck that the ac bench hands to ngspice at tt."""
    decks = []

    def captured(deck, folder, wanted=(), name="run"):
        decks.append(deck)
        raise bench.spice.SpiceError("not run")

    monkeypatch.setattr(bench.spice, "run", captured)
    extracted = flat_netlist(Path(folder) / "lpf3.spice", [f"{name}_{net}" for name, net in INNER])
    env = dict(SIGNOFF_HEADER="header.spice", SIGNOFF_NETLIST=str(extracted), SIGNOFF_CORNER="tt", SIGNOFF_VDD="1.8")
    with pytest.raises(bench.spice.SpiceError, match="not run"):
        bench.ac(env, SIZED, I0, folder)
    return decks[0]


def test_the_ac_deck_reaches_top_cell_nets_only(monkeypatch, tmp_path):
    """The extracted netlist keeps the names of the top cell's labelled nets alone, so the deck sets and probes no
    net or device inside a cell of lpf3."""
    deck = ac_deck(monkeypatch, tmp_path)
    nets = re.findall(r"v\(([\w.]+)\)", deck)
    assert "xdut.vb1" in nets and "xdut.xt1_vs" in nets and "@" not in deck
    assert all(net.count(".") <= 1 for net in nets)


def test_the_ac_deck_solves_two_operating_points(monkeypatch, tmp_path):
    """ngspice solves the operating point in every ac analysis, so the deck has two sweeps and no op of its own, and
    reads the operating point of the first."""
    deck = ac_deck(monkeypatch, tmp_path)
    lines = deck.splitlines()
    assert [line.split()[:2] for line in lines if line.startswith("ac ")] == [["ac", "dec"], ["ac", "lin"]]
    assert "op" not in lines and ".option keepopinfo" in lines
    assert "let w_n1p = op1.v(xdut.n1p)" in lines


def test_the_sweeps_are_scaled_by_the_band_edge():
    values = bench.sweep_values(SIZED, {"band_edge": 2e6})
    assert float(values["edge_start"]) == pytest.approx(1e6) and float(values["edge_stop"]) == pytest.approx(2.4e6)
    assert values["edge_points"] == 141
    # a whole count of steps from the stop edge to either end, the sweep reaching past 10 kHz and 100 MHz
    start, stop = float(values["start"]), float(values["stop"])
    edge = bench.stored_prototype(SIZED).stop_edge * 2e6
    step = 10 ** (1 / bench.DECADE_POINTS)
    assert acmeasure.START_HZ / step < start <= acmeasure.START_HZ
    assert acmeasure.STOP_HZ <= stop < acmeasure.STOP_HZ * step
    for end in (start, stop):
        steps = bench.DECADE_POINTS * abs(math.log10(edge / end))
        assert steps == pytest.approx(round(steps), abs=2 * bench.WHOLE_STEPS)


def test_a_sizing_without_its_prototype_fails():
    broken = SIZED.to_dict()
    del broken["ladder"]["prototype"]
    with pytest.raises(BenchError, match="prototype"):
        bench.stored_prototype(broken)


def test_the_environment_must_be_set(monkeypatch):
    for name in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR", "SIGNOFF_CORNER", "SIGNOFF_VDD"):
        monkeypatch.setenv(name, "x")
    monkeypatch.delenv("SIGNOFF_NETLIST")
    with pytest.raises(BenchError, match="SIGNOFF_NETLIST"):
        bench.environment()


def signoff_env(folder, corner):
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "header.spice").write_text(kit.header(corner))
    (folder / "lpf3.spice").write_text(netlist.top(SIZED))
    return dict(SIGNOFF_HEADER=str(folder / "header.spice"), SIGNOFF_NETLIST=str(folder / "lpf3.spice"),
                SIGNOFF_CORNER=corner.name, SIGNOFF_VDD=str(corner.vdd))


@pytest.fixture(scope="module")
def typical(tmp_path_factory):
    folder = tmp_path_factory.mktemp("ac")
    return bench.ac(signoff_env(folder, kit.corner("tt")), SIZED, I0, folder / "run")


def test_the_ac_bench_at_tt(typical):
    assert set(bench.FIGURES) <= set(typical)
    assert typical["op_wire_mv"] < 20 and "op_m3_percent" not in typical
    assert typical["i0_ua"] == pytest.approx(1e6 * I0)


@pytest.mark.xfail(strict=True, reason="listed miss (plan:budget:averager_current): with tails of 60 units the three "
                   "averagers draw 7.5 I0 at tt against the budget's 3, and the filter 30.9 I0")
def test_the_supply_current_at_tt_within_the_budget(typical):
    # the supply current against the count of the architecture's budget: 3 + 15 I0 in the transconductors alone
    assert 18 * I0 * 1e6 < typical["idd_ua"] < 30 * I0 * 1e6


# at the sizer's I0 of this sizing the bench's stopband attenuation lies 3.03 dB under that of the ideal ladder
# (24.95 against 27.98 dB), just outside the 3 dB of the test, while its band edge agrees within 3 %
@pytest.mark.xfail(strict=True, reason="listed miss: the attenuation at the sizer's I0 is 3.03 dB under the ideal "
                                       "ladder's, against 3 dB")
def test_the_ac_bench_against_the_ideal_ladder(typical, tmp_path):
    """The second simulation: the ideal-element ladder of the mapping through the same measurement, close enough to
    catch a factor of 2 in frequency (the band edge within 3 %) or a swapped edge (the attenuation within 3 dB)."""
    ladder_ = bench.stored_prototype(SIZED)
    stop = ladder_.stop_edge * 1e6
    sweeps = ["dec 20 1e3 1e8", "lin 351 5e5 1.2e6", f"dec 100 {0.98 * stop:.6g} 1e8"]
    data = ideal_ladder.run(ladder_, ladder.connections(ladder_), tmp_path, sweeps)
    frequency, gain = acmeasure.read_sweep(data)
    ideal = acmeasure.figures(frequency, gain, acmeasure.prototype_gain_db(ladder_, 1e6), ladder_.ripple, stop)
    assert typical["band_edge_hz"] == pytest.approx(ideal["band_edge_hz"], rel=0.03)
    assert typical["ripple_db"] == pytest.approx(ideal["ripple_db"], abs=0.05)
    assert typical["stop_atten_db"] == pytest.approx(ideal["stop_atten_db"], abs=3.0)
    assert typical["gain_error_db"] == pytest.approx(ideal["gain_error_db"], abs=0.1)


def test_the_false_state_without_node_sets_fails(tmp_path, monkeypatch):
    """Without node sets the filter settles on a false state at sf_cold (the wires of nodes 1 and 3 near 0.49 V and
    those of node L near 1.62 V), which the op check must refuse. At tt it settles on the right state from empty
    node sets too."""
    monkeypatch.setattr(bench, "nodesets", lambda sizing, corner, netlist_path: {})
    with pytest.raises(BenchError, match="false operating point.*n1p at 0.4"):
        bench.ac(signoff_env(tmp_path, kit.corner("sf_cold")), SIZED, SIZED["corners"]["sf_cold"]["i0"],
                 tmp_path / "run")


def test_the_wire_check_reads_the_window_means():
    figures = {f"mean.{label}": VCM for label, _ in bench.wires(SIZED)}
    assert bench.check_wires(figures, SIZED, prefix="mean") == 0.0
    figures["mean.vf1"] = VCM - 0.16
    with pytest.raises(BenchError, match="vf1 at"):
        bench.check_wires(figures, SIZED, prefix="mean")
    del figures["mean.vf1"]
    with pytest.raises(BenchError, match="printed no operating point of vf1"):
        bench.check_wires(figures, SIZED, prefix="mean")


def test_the_top_node_sets_name_top_cell_nets_only():
    sets = bench.top_nodesets(SIZED)
    assert set(sets) == {net for _, net in bench.wires(SIZED)}
    assert all(net.count(".") <= 1 for net in sets) and set(sets.values()) == {VCM}


def test_inner_node_sets_follow_the_netlist(tmp_path):
    schematic = bench.inner_nodesets(SIZED, "tt", BUILT_NETLIST)
    assert set(schematic) == {f"xdut.{name}.{net}" for name, net in INNER}
    flat = bench.inner_nodesets(SIZED, "tt", flat_netlist(tmp_path / "flat.spice",
                                                          [f"{name}_{net}".upper() for name, net in INNER]))
    assert set(flat) == {f"xdut.{name}_{net}" for name, net in INNER}
    assert sorted(flat.values()) == sorted(schematic.values())
    rows = {row["cell"]: row for row in SIZED["checks"] if row["corner"] == "tt" and row["factor"] == 1.0}
    assert flat["xdut.xt1_vs"] == rows["gmcell_2out"]["vs"] and flat["xdut.xtin_x"] == rows["gmcell_1out"]["x"]


def test_inner_node_sets_fail_without_a_label(tmp_path):
    nets = [f"{name}_{net}" for name, net in INNER if (name, net) != ("xt3", "x")] + ["xt3_xg"]
    with pytest.raises(BenchError, match="no net xt3_x"):
        bench.inner_nodesets(SIZED, "tt", flat_netlist(tmp_path / "flat.spice", nets))


def test_inner_node_sets_fail_without_a_netlist_or_an_operating_point(tmp_path):
    with pytest.raises(BenchError, match="can't read"):
        bench.inner_nodesets(SIZED, "tt", tmp_path / "none.spice")
    with pytest.raises(BenchError, match="no operating point"):
        bench.inner_nodesets(SIZED, "nocorner", BUILT_NETLIST)


@pytest.fixture(scope="module")
def distortion(tmp_path_factory):
    folder = tmp_path_factory.mktemp("thd")
    return bench.thd(signoff_env(folder, kit.corner("tt")), SIZED, I0, folder / "run")


def test_the_thd_bench_at_tt(distortion, typical):
    """The fundamental against the 100 mV peak of the 200 mVpp drive times the ac bench's gain at 100 kHz, close
    enough to catch a drive of twice or half the amplitude, and the THD against ngspice's own fourier."""
    ladder_ = bench.stored_prototype(SIZED)
    gain = acmeasure.prototype_gain_db(ladder_, 1e6)
    expected = 1e3 * bench.THD_AMPLITUDE / 2 * 10 ** (gain / 20)
    assert distortion["fundamental_mv"] == pytest.approx(expected, rel=10 ** (max(0.5, typical["gain_error_db"]
                                                                                  + 0.1) / 20) - 1)
    assert distortion["thd_db"] < -40 and abs(distortion["settle_change_db"]) < thdmeasure.SETTLED_DB
    assert distortion["fourier_thd_db"] == pytest.approx(distortion["thd_db"], abs=0.5)
    assert distortion["op_wire_mv"] < 20


def test_a_form_the_bench_does_not_have_fails(monkeypatch, tmp_path):
    with pytest.raises(BenchError, match="no full form"):
        bench.run("ac", SIZED, tmp_path / "i0.csv", form="full")
