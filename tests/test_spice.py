import subprocess
import threading
import time
from pathlib import Path

import jinja2
import pytest

from cliffgm import spice
from cliffgm.spice import SpiceError, errors, parse, run

LOG = """
Note: Compatibility modes selected: hs a

Circuit: divider

Doing analysis at TEMP = 27.000000 and TNOM = 27.000000

No. of Data Rows : 1
vmid = 0.6
v(mid) = 6.0000000000e-01
gm                  =  3.200000e-05 from=  0.000000e+00 to=  1.000000e-03
gain_error_db = -1.5E-2
Note: Simulation executed from .control section
"""

DIVIDER = """resistor divider
v1 in 0 dc 1.8
r1 in mid 2k
r2 mid 0 1k
c1 mid 0 1n
.control
op
let vmid = v(mid)
echo "vmid = $&vmid"
tran 1u 20u
meas tran vend find v(mid) at=19u
.endc
.end
"""


def test_parse():
    figures = parse(LOG, wanted=("vmid", "gm", "gain_error_db"))
    assert figures == {"vmid": 0.6, "gm": 3.2e-5, "gain_error_db": -0.015}


@pytest.mark.parametrize("text", ["gm = 1\n", "gm =\nidd = 75\n", "", "GM = 1\nidd = 75\n"])
def test_missing_figure(text):
    with pytest.raises(SpiceError, match="gm|idd"):
        parse(text, wanted=("gm", "idd"))


@pytest.mark.parametrize("value", ["nan", "3.2u?", "inf", "1e999", "-", "3.2.1", "0x10"])
def test_garbled_figure(value):
    with pytest.raises(SpiceError, match="gm"):
        parse(f"idd = 75\ngm = {value}\n", wanted=("idd",))


@pytest.mark.parametrize("line", [
    "Error: unknown subckt: x1 in 0 nosuchcell",
    "    Simulation interrupted due to error!",
    " meas tran tcross when v(mid)=5 failed!",
    "Error: measure  tcross  when(WHEN) : out of interval",
    "Warning: singular matrix:  check node mid",
    "doAnalyses: TRAN:  Timestep too small; time = 1e-09, timestep = 1e-21: trouble with node mid",
    "Fatal error: cannot open file",
])
def test_errors_found(line):
    assert errors(LOG + line + "\n") == [line.strip()]


def test_clean_log_has_no_errors():
    assert errors(LOG) == []


def test_run_divider(tmp_path):
    figures = run(DIVIDER, tmp_path, wanted=("vmid", "vend"))
    assert figures["vmid"] == pytest.approx(0.6, rel=1e-9)
    assert figures["vend"] == pytest.approx(0.6, rel=1e-6)
    assert "set num_threads=1" in (tmp_path / ".spiceinit").read_text().splitlines()
    assert "vmid = " in (tmp_path / "run.log").read_text()


def test_run_unknown_subcircuit(tmp_path):
    deck = DIVIDER.replace("r2 mid 0 1k", "x2 mid 0 nosuchcell")
    with pytest.raises(SpiceError, match="unknown subckt"):
        run(deck, tmp_path, wanted=("vmid",))
    assert (tmp_path / "run.log").is_file()


def test_run_failed_measurement(tmp_path):
    deck = DIVIDER.replace("at=19u", "at=19u\nmeas tran tcross when v(mid)=5")
    with pytest.raises(SpiceError, match="failed"):
        run(deck, tmp_path, wanted=("vmid", "vend"))


def test_run_without_wanted_figure(tmp_path):
    with pytest.raises(SpiceError, match="idd"):
        run(DIVIDER, tmp_path, wanted=("vmid", "idd"))


RECOVERED_LOG = """Note: Starting dynamic gmin stepping
Warning: Dynamic gmin stepping failed
Note: Starting true gmin stepping
Warning: True gmin stepping failed
Note: Starting source stepping
Note: Source stepping completed
vb_error = 4.9E-05
"""


def test_gmin_stepping_recovered_by_source_stepping():
    assert errors(RECOVERED_LOG) == []


def test_gmin_stepping_without_recovery_fails():
    text = RECOVERED_LOG.replace("Note: Source stepping completed\n", "Warning: source stepping failed\n")
    assert len(errors(text)) == 3


def test_recovery_before_a_second_failure_does_not_hide_it():
    text = RECOVERED_LOG + "Warning: Dynamic gmin stepping failed\n"
    assert errors(text) == ["Warning: Dynamic gmin stepping failed"]


def test_dynamic_gmin_recovered_by_true_gmin_stepping():
    text = """Note: Starting dynamic gmin stepping
Warning: Dynamic gmin stepping failed
Note: Starting true gmin stepping
Note: True gmin stepping completed
"""
    assert errors(text) == []


# runs reused within a session

def counted(monkeypatch):
    calls = []
    original = spice.simulate

    def simulate(path, folder):
        calls.append(Path(folder))
        return original(path, folder)
    monkeypatch.setattr(spice, "simulate", simulate)
    return calls


def test_a_deck_run_twice_in_a_session_runs_once(tmp_path, monkeypatch):
    calls = counted(monkeypatch)
    with spice.session(2) as memo:
        first = run(DIVIDER, tmp_path / "first", wanted=("vmid", "vend"), reuse=True)
        second = run(DIVIDER, tmp_path / "second", wanted=("vmid", "vend"), reuse=True)
    assert first == second
    assert calls == [tmp_path / "first"]
    assert (memo.runs, memo.hits) == (1, 1)
    for name in ("run.sp", "run.log", ".spiceinit"):
        assert (tmp_path / "second" / name).read_text() == (tmp_path / "first" / name).read_text()


def test_a_changed_deck_runs_again(tmp_path, monkeypatch):
    calls = counted(monkeypatch)
    with spice.session(2):
        first = run(DIVIDER, tmp_path / "first", wanted=("vmid",), reuse=True)
        second = run(DIVIDER.replace("r2 mid 0 1k", "r2 mid 0 2k"), tmp_path / "second", wanted=("vmid",), reuse=True)
    assert len(calls) == 2
    assert first["vmid"] == pytest.approx(0.6, rel=1e-9)
    assert second["vmid"] == pytest.approx(0.9, rel=1e-9)


def test_a_run_outside_a_session_or_without_reuse_always_runs(tmp_path, monkeypatch):
    calls = counted(monkeypatch)
    run(DIVIDER, tmp_path / "a", wanted=("vmid",), reuse=True)
    run(DIVIDER, tmp_path / "b", wanted=("vmid",), reuse=True)
    with spice.session(2):
        run(DIVIDER, tmp_path / "c", wanted=("vmid",))
        run(DIVIDER, tmp_path / "d", wanted=("vmid",))
    assert len(calls) == 4


def test_a_garbled_entry_runs_again(tmp_path, monkeypatch):
    calls = counted(monkeypatch)
    with spice.session(2) as memo:
        run(DIVIDER, tmp_path / "first", wanted=("vmid",), reuse=True)
        output = next(iter(memo.entries.values()))["output"]
        output.stdout = output.stdout.replace("vmid = 0.6", "vmid = 0.7")
        again = run(DIVIDER, tmp_path / "second", wanted=("vmid",), reuse=True)
    assert again["vmid"] == pytest.approx(0.6, rel=1e-9)
    assert len(calls) == 2
    assert "vmid = 0.6" in (tmp_path / "second" / "run.log").read_text()


def test_a_missing_entry_runs_again(tmp_path, monkeypatch):
    calls = counted(monkeypatch)
    with spice.session(2) as memo:
        run(DIVIDER, tmp_path / "first", wanted=("vmid",), reuse=True)
        memo.entries.clear()
        again = run(DIVIDER, tmp_path / "second", wanted=("vmid",), reuse=True)
    assert again["vmid"] == pytest.approx(0.6, rel=1e-9)
    assert len(calls) == 2


def test_a_failed_run_is_not_kept(tmp_path, monkeypatch):
    calls = counted(monkeypatch)
    deck = DIVIDER.replace("r2 mid 0 1k", "x2 mid 0 nosuchcell")
    with spice.session(2) as memo:
        for name in ("first", "second"):
            with pytest.raises(SpiceError, match=f"{name}.*unknown subckt"):
                run(deck, tmp_path / name, wanted=("vmid",), reuse=True)
        assert memo.entries == {}
    assert len(calls) == 2


def test_a_deck_under_way_is_waited_for(tmp_path, monkeypatch):
    calls = counted(monkeypatch)
    with spice.session(4):
        found = spice.parallel(lambda index: run(DIVIDER, tmp_path / f"{index}", wanted=("vmid",), reuse=True),
                               range(4), 4)
    assert len(calls) == 1
    assert all(figures == found[0] for figures in found)


def test_a_session_caps_the_ngspice_processes(tmp_path, monkeypatch):
    lock, running, most = threading.Lock(), [0], [0]
    original = subprocess.run

    def tracked(*args, **kwargs):
        with lock:
            running[0] += 1
            most[0] = max(most[0], running[0])
        try:
            time.sleep(0.2)
            return original(*args, **kwargs)
        finally:
            with lock:
                running[0] -= 1
    monkeypatch.setattr(spice.subprocess, "run", tracked)
    decks = [DIVIDER.replace("r1 in mid 2k", f"r1 in mid {2 + index}k") for index in range(6)]
    with spice.session(2):
        spice.parallel(lambda index: run(decks[index], tmp_path / f"{index}", wanted=("vmid",)), range(6), 6)
    assert most[0] == 2


def test_steps_outside_a_session_run_one_after_another():
    events = []

    def step(name):
        events.append(f"{name} start")
        time.sleep(0.05)
        events.append(f"{name} end")
        return name
    assert spice.together(lambda: step("a"), lambda: step("b")) == ["a", "b"]
    assert events == ["a start", "a end", "b start", "b end"]


def meet(barrier, value):
    barrier.wait()
    return value


def test_steps_and_items_inside_a_session_run_at_once():
    steps = threading.Barrier(2, timeout=10)
    items = threading.Barrier(4, timeout=10)
    with spice.session(1):
        assert spice.together(lambda: meet(steps, "a"), lambda: meet(steps, "b")) == ["a", "b"]
        assert spice.parallel(lambda item: meet(items, item), range(4), 1) == [0, 1, 2, 3]


def test_a_template_is_compiled_once_and_filled_anew_each_time():
    values = dict(model="cap", w=10, l=10, corner="tt", header="* header", frequency=1e6)
    first = spice.render("mim.sp", **values)
    second = spice.render("mim.sp", **{**values, "w": 12, "corner": "ss"})
    assert first.splitlines()[0] == "* capacitance of one cap unit, 10 x 10 um, at tt"
    assert second.splitlines()[0] == "* capacitance of one cap unit, 12 x 10 um, at ss"
    assert spice.ENVIRONMENT.get_template("mim.sp") is spice.ENVIRONMENT.get_template("mim.sp")


def test_a_template_without_a_value_fails():
    with pytest.raises(jinja2.UndefinedError, match="frequency"):
        spice.render("mim.sp", model="cap", w=10, l=10, corner="tt", header="* header")
