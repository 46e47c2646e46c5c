import re
from pathlib import Path

import numpy as np
import pytest

from cliffgm import bench, cli, kit, settle, spice
from cliffgm.bench import BenchError
from cliffgm.settle import SettleError
from signoff_env import SIZED, signoff_env

VCM = SIZED["vcm"]
ROW = settle.row_max()


def startup(folder, corner="tt"):
    """The startup bench at a corner; returns its figures, or the error that it failed with."""
    try:
        return bench.startup(signoff_env(folder, kit.corner(corner)), SIZED, SIZED["corners"][corner]["i0"],
                             Path(folder) / "run")
    except (BenchError, SettleError) as error:
        return error


def with_deck(monkeypatch, *edits):
    """Runs the benches on copies of their decks with edits applied."""
    original = spice.run

    def run(deck, folder, wanted=(), name="run"):
        for edit in edits:
            deck = edit(deck)
        return original(deck, folder, wanted, name)
    monkeypatch.setattr(spice, "run", run)


def precharged(deck):
    """Starts every net that has a node set at VCM in place of 0 V, a filter that has found its operating point once.
    From there the filter powers up at tt, unlike from a zero state."""
    line = next(line for line in deck.splitlines() if line.startswith(".ic "))
    assert re.fullmatch(r"\.ic( v\([\w.]+\)=0)+ ?", line), line
    return deck.replace(line, line.replace("=0", f"={VCM}"))


def release():
    """A release of node L too late for the row: after the end of the ramp and the row's settling time."""
    return settle.RAMP + 1e-6 * ROW + 10e-6


def held_low(deck):
    # deliberate test bug: both wires of node L are pulled to VSS through 100 ohm from the start of the transient
    # until release(), a filter that powers up into a stuck state and leaves it too late. The op sees the dc value
    # of the control, which leaves the switches open.
    hold = [f"vhold hold 0 dc 0 pwl(0 1 {release():g} 1 {release() + 100e-9:g} 0)",
            ".model hold_switch sw vt=0.5 vh=0.1 ron=100 roff=1e12",
            "shold_p xdut.nlp vss hold 0 hold_switch",
            "shold_n xdut.nln vss hold 0 hold_switch"]
    return deck.replace("\n.control\n", "\n" + "\n".join(hold) + "\n.control\n", 1)


@pytest.fixture(scope="module")
def typical(tmp_path_factory):
    folder = tmp_path_factory.mktemp("startup")
    return folder, startup(folder)


def test_the_startup_bench_starts_from_a_zero_state_after_the_op(typical):
    """The node sets act on the op alone: the transient starts every wire, VB and VF at 0 V, and the op before it is
    the filter's own."""
    folder, _ = typical
    log = (folder / "run" / "startup.log").read_text()
    figures = spice.parse(log)
    assert bench.check_wires(figures, SIZED) < 0.02
    moments, waves = settle.read_waveform(folder / "run" / settle.WAVEFORM, [net for _, net in bench.wires(SIZED)])
    assert moments[0] < 10e-9 and all(abs(wave[0]) < 1e-3 for wave in waves.values())
    assert moments[-1] == pytest.approx(settle.RAMP + settle.ROOM * 1e-6 * ROW)
    assert np.max(np.diff(moments)) <= settle.MAX_STEP * (1 + 1e-6)


@pytest.mark.xfail(strict=True, reason="listed miss: from a zero state lpf3 powers up into its false state at tt "
                                       "(nodes 1 and 3 near 0.66 V, node L near 1.75 V)")
def test_the_filter_powers_up_at_tt(typical):
    _, found = typical
    assert not isinstance(found, Exception), found
    assert found["settle_us"] <= ROW and found["end_wire_mv"] <= 1e3 * settle.END_WIRE


def test_the_bench_passes_a_filter_that_powers_up(tmp_path, monkeypatch):
    with_deck(monkeypatch, precharged)
    found = startup(tmp_path)
    assert not isinstance(found, Exception), found
    assert 10 < found["settle_us"] < ROW
    assert found["end_wire_mv"] < 1e3 * settle.END_WIRE and found["end_bias_mv"] < 1e3 * settle.END_WIRE
    assert found["settle_us"] == max(found["settle_cm_us"], found["settle_diff_us"])


def test_the_bench_fails_a_filter_held_in_a_stuck_state(tmp_path, monkeypatch):
    with_deck(monkeypatch, precharged, held_low)
    found = startup(tmp_path)
    assert release() > settle.RAMP + 1e-6 * ROW
    if isinstance(found, Exception):
        assert re.search("does not power up into its operating point|did not settle", str(found)), found
    else:
        assert found["settle_us"] > ROW


# the ramp of the command line

SIZING = str(Path(__file__).parent / "cases" / "sizing_lpf3.json")


def test_the_ramp_is_given_in_microseconds_to_the_startup_bench(monkeypatch):
    calls = []
    monkeypatch.setattr(bench, "run", lambda name, sizing, i0, form="short", **options: calls.append((name, options)))
    assert cli.main(["bench", "startup", "--sizing", SIZING, "--ramp", "100"]) == 0
    assert cli.main(["bench", "startup", "--sizing", SIZING]) == 0
    assert calls == [("startup", {"ramp": pytest.approx(100e-6)}), ("startup", {})]


@pytest.mark.parametrize("words, message", [(["ac", "--ramp", "1"], "--ramp is an option of the startup bench"),
                                            (["startup", "--ramp", "0"], "a ramp of 0 us is not above 0")])
def test_a_ramp_for_another_bench_or_of_no_length_fails(capsys, words, message):
    assert cli.main(["bench", *words, "--sizing", SIZING]) == 1
    assert message in capsys.readouterr().err
