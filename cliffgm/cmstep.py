import math
import time
from pathlib import Path

import numpy as np

from cliffgm import ROOT, kit, label, netlist, pending, predict, spice
from cliffgm import sizing as transconductors

CORNERS = ("tt", "sf_cold", "ff_hot_lowv")
KINDS = ("input", "supply")
STEP = 0.05
RISE = 100e-9
BAND = 5e-3
# extrema under a tenth of the band are left out of the growth ratio, so that the last microvolts of a settled
# node, where the simulator's tolerances dominate, can't read as ringing
FLOOR = BAND / 10
# the stretch before the step and the run after it, in time constants of the slowest common-mode loop of the sizing
SETTLED_TAUS = 1
RUN_TAUS = 40
STEPS = 4000
# a node must be inside the band over the last tenth of the run after the step, so that it is seen to stay there
TAIL = 0.1
# a wire of the operating point before the step further than this from VCM is a false state
OP_WINDOW = 0.05
INSTANCE = "xlpf3"
WAVEFORM = "cmstep.txt"
PENDING = ROOT / "signoff" / "pending"
COMMAND = "python -m cliffgm build specs/lpf3.yaml"


class CmstepError(RuntimeError):
    pass


def wires():
    return [wire for node in netlist.TOP_AMPLIFIERS for wire in netlist.WIRES[node]]


def biases():
    """VB of every NIC divider and VF of every averager, which gives VB to the gyrator's transconductors."""
    return [f"VB{node}" for node in netlist.TOP_DIVIDERS] + [f"VF{node}" for node in netlist.FAST]


def lines():
    return [f"CM{node}" for node in netlist.TOP_AMPLIFIERS]


def judged():
    return wires() + biases()


def nodes():
    """Every recorded node of lpf3: the six wires, the four VB, the three VF and the three gate lines."""
    return judged() + lines()


def net(name):
    """The name of a node of lpf3 in the testbench, where its pins are nets of the same name."""
    return name.lower() if name in netlist.TOP_PORTS else f"{INSTANCE}.{name.lower()}"


def timing(sizing):
    """Start of the step, end of the run and the largest time step, from the slowest common-mode loop at the corner
    currents of the sizing, rounded up to whole microseconds."""
    try:
        rows = [row for row in sizing["cmfb"]["rows"] if row["factor"] == transconductors.CURRENT_FACTORS[0]]
        slowest = min(float(row["ugf"]) for row in rows)
    except (KeyError, TypeError, ValueError) as error:
        raise CmstepError("the sizing has no unity-gain frequency of the common-mode loops") from error
    if not slowest > 0:
        raise CmstepError(f"the slowest common-mode loop has a unity-gain frequency of {slowest:g} Hz")
    tau = 1 / (2 * math.pi * slowest)
    start = math.ceil(SETTLED_TAUS * tau * 1e6) * 1e-6
    stop = start + math.ceil(RUN_TAUS * tau * 1e6) * 1e-6
    return {"ugf": slowest, "tau": tau, "start": start, "stop": stop, "maxstep": stop / STEPS}


def nodesets(sizing, corner):
    """Every wire and VB at VCM, VS and X of every transconductor from the sizer's operating point of its cell."""
    vcm = sizing["vcm"]
    found = {net(name): vcm for name in wires() + biases()}
    rows = {row["cell"]: row for row in sizing["checks"]
            if row["corner"] == corner and row["factor"] == transconductors.CURRENT_FACTORS[0]}
    for name, cell, _ in netlist.top_instances(sizing):
        if cell not in netlist.TRANSCONDUCTORS:
            continue
        if cell not in rows:
            raise CmstepError(f"the sizing has no operating point of {cell} at {corner}")
        for point in ("vs", "x"):
            found[f"{INSTANCE}.{name.lower()}.{point}"] = float(rows[cell][point])
    return found


def steps(kind):
    """The step of the input common mode and of VDD for a kind of run."""
    if kind not in KINDS:
        raise CmstepError(f"no step of kind {kind}")
    return (STEP, 0.0) if kind == "input" else (0.0, STEP)


def deck(sizing, corner, kind, netlist_path, i0, times):
    input_step, supply_step = steps(kind)
    vcm = sizing["vcm"]
    return spice.render(
        "cmstep.sp", kind=kind, corner=corner.name, header=kit.header(corner), netlist=Path(netlist_path).resolve(),
        vdd=corner.vdd, vcm=vcm, i0=i0, load=sizing["spec"]["load"], step=STEP, rise=RISE, start=times["start"],
        stop=times["stop"], maxstep=times["maxstep"], input_step=input_step, supply_step=supply_step,
        points=[("before", corner.vdd, vcm), ("after", corner.vdd + supply_step, vcm + input_step)],
        nodes=[(name.lower(), net(name)) for name in nodes()], nodesets=nodesets(sizing, corner.name),
        waveform=WAVEFORM)


def read_waveform(path, names):
    """Time and one column a node from an ngspice wrdata file with a single time scale and vector names."""
    time, columns = spice.read_wrdata(path, [f"v({net(name)})" for name in names], CmstepError)
    return time, {name: columns[f"v({net(name)})"] for name in names}


def extrema(deviation, floor=FLOOR):
    """The largest magnitude of every completed stretch of one sign, leaving out those under floor. The stretch that
    runs to the end of the waveform is not completed, because its extremum may lie past the end."""
    signs = np.where(deviation < 0, -1, 1)
    edges = np.flatnonzero(np.diff(signs)) + 1
    found = []
    for first, last in zip(np.concatenate([[0], edges[:-1]]), edges):
        peak = float(np.max(np.abs(deviation[first:last])))
        if peak >= floor:
            found.append(peak)
    return found


def growth(peaks):
    """The largest ratio of an extremum to the one before it, from the first extremum of at least half the largest
    on (0 where there is no such pair). A small kick before the main response is left out, so the response itself
    does not count as growth, while a ringing that grows to the end of the run, or grows again after it decayed, is
    still seen."""
    if len(peaks) < 2:
        return 0.0
    first = next(index for index, peak in enumerate(peaks) if peak >= max(peaks) / 2)
    ratios = [later / earlier for earlier, later in zip(peaks[first:], peaks[first + 1:])]
    return max(ratios, default=0.0)


def measure(moments, values, start, before, after, band=BAND, floor=FLOOR, tail=TAIL):
    """Figures of one node about a step at start: the drift from the operating point before the step, and after it the
    peak deviation from the operating point after the step, the settling time into the band, the final error and the
    growth of the ringing (see growth)."""
    moments, values = np.asarray(moments, float), np.asarray(values, float)
    if len(moments) != len(values):
        raise CmstepError("the waveform has unequal columns")
    early, late = moments < start, moments >= start
    if not early.any() or np.count_nonzero(late) < 2:
        raise CmstepError(f"the waveform does not reach from before the step at {start:g} s to after it")
    drift = values[early] - before
    deviation = values[late] - after
    after_step = moments[late]
    outside = np.flatnonzero(np.abs(deviation) > band)
    if not len(outside):
        settling = 0.0
    elif outside[-1] == len(deviation) - 1:
        settling = None
    else:
        index = outside[-1]
        edge = math.copysign(band, deviation[index])
        fraction = (deviation[index] - edge) / (deviation[index] - deviation[index + 1])
        settling = float(after_step[index] + fraction * (after_step[index + 1] - after_step[index]) - start)
    peaks = extrema(deviation, floor)
    length = float(after_step[-1] - start)
    return {"before": before, "after": after, "shift": after - before,
            "drift": float(drift[np.argmax(np.abs(drift))]), "peak": float(deviation[np.argmax(np.abs(deviation))]),
            "settling": settling, "final": float(deviation[-1]),
            "growth": growth(peaks),
            "settled": settling is not None and settling <= (1 - tail) * length, "length": length}


def misses(figures, band=BAND):
    """Every reason why one node fails, as plain phrases."""
    found = []
    if abs(figures["drift"]) > band:
        found.append(f"leaves its operating point by {figures['drift'] * 1e3:+.2f} mV before the step")
    if figures["settling"] is None:
        found.append(f"ends {figures['final'] * 1e3:+.2f} mV from its operating point")
    elif not figures["settled"]:
        found.append(f"enters the band only {figures['settling'] * 1e6:.1f} us after the step, in the last "
                     f"{TAIL * 100:g} % of the run")
    if figures["growth"] > 1:
        found.append(f"rings with growing amplitude (an extremum over the one before it {figures['growth']:.2f})")
    return found


def simulate(sizing, corner, kind, netlist_path, i0, folder, times):
    folder = Path(folder)
    begun = time.monotonic()
    wanted = [f"{point}.{name.lower()}" for point in ("before", "after") for name in nodes()]
    figures = spice.run(deck(sizing, corner, kind, netlist_path, i0, times), folder, wanted=wanted, name="cmstep")
    seconds = time.monotonic() - begun
    moments, waves = read_waveform(folder / WAVEFORM, nodes())
    found = {}
    for name in nodes():
        key = name.lower()
        found[name] = measure(moments, waves[name], times["start"], figures[f"before.{key}"], figures[f"after.{key}"])
    return {"corner": corner.name, "kind": kind, "i0": i0, "nodes": found, "seconds": seconds}


def run(sizing, corners, netlist_path, i0_path, folder, workers=3, currents=None):
    """The six runs, each corner of CORNERS with a step of each kind. currents(corner name), where given, stands in
    for i0_path and may wait until the I0 of that corner is known, so that the runs of one corner can start while
    the other corners are still being predicted."""
    if not Path(netlist_path).is_file():
        raise CmstepError(f"no netlist {netlist_path}")
    named = {corner.name: corner for corner in corners}
    missing = [name for name in CORNERS if name not in named]
    if missing:
        raise CmstepError(f"the corners hold no {', '.join(missing)}")
    times = timing(sizing)
    if currents is None:
        currents = {name: predict.read_i0(i0_path, name) for name in CORNERS}.get
    jobs = [(named[name], kind) for name in CORNERS for kind in KINDS]

    def one(job):
        corner, kind = job
        return simulate(sizing, corner, kind, netlist_path, currents(corner.name),
                        Path(folder) / f"{corner.name}_{kind}", times)
    begun = time.monotonic()
    results = spice.parallel(one, jobs, workers)
    return {"timing": times, "runs": results, "seconds": time.monotonic() - begun}


def false_state(result, vcm, window=OP_WINDOW):
    far = {name: result["nodes"][name]["before"] - vcm for name in wires()
           if abs(result["nodes"][name]["before"] - vcm) > window}
    return [f"{name} sits {offset * 1e3:+.1f} mV from VCM before the step" for name, offset in far.items()]


def check(result, vcm):
    """Every miss of the runs as (pending key, message)."""
    found = []
    for run in result["runs"]:
        key = f"plan:cmstep:{run['corner']}:{run['kind']}"
        where = f"{run['kind']} step at {run['corner']}"
        for reason in false_state(run, vcm):
            found.append((key, f"{where}: false operating point, {reason}"))
        for name in judged():
            reasons = misses(run["nodes"][name])
            if reasons:
                found.append((key, f"{where}: {name} {' and '.join(reasons)}"))
    return found


def pending_keys(path=PENDING):
    return pending.keys(path, "plan:cmstep:", CmstepError)


def judge(failures, keys):
    return pending.judge(failures, keys, CmstepError)


def slowest(run):
    """The judged node that settles last, one that never settles before any that does."""
    def order(name):
        settling = run["nodes"][name]["settling"]
        return math.inf if settling is None else settling
    return max(judged(), key=order)


def _mv(value):
    return f"{value * 1e3:+.2f}"


def _settling(figures):
    if figures["settling"] is None:
        return "not settled"
    return f"{figures['settling'] * 1e6:.2f}"


def _growth(figures):
    return "no ringing" if figures["growth"] == 0 else f"{figures['growth']:.2f}"


def report(result, sizing, netlist_path, i0_path):
    times = result["timing"]
    vcm = sizing["vcm"]
    text = ["# Common-mode step of lpf3", "",
            f"This file is generated by cliffgm.cmstep during `{COMMAND}`, which writes it to build/lpf3/cmstep.md. "
            "It is not edited by hand.", "",
            f"The testbench (cliffgm/templates/cmstep.sp) holds the filter top cell of {label(netlist_path)} with its "
            f"inputs INP and INN and its VCM pin at VCM = {vcm:g} V, an ideal current of I0 into IBIAS from "
            f"{label(i0_path)} and the load of the specification, {sizing['spec']['load'] * 1e12:g} pF, from each of "
            "OUTP and OUTN to ground. The operating point starts from node sets, every wire and VB at VCM and VS and "
            "X of every transconductor at the sizer's operating point of its cell at the corner. Each run steps "
            f"either the input common mode (INP and INN together) or VDD by {STEP * 1e3:g} mV with a rise time of "
            f"{RISE * 1e9:g} ns, and nothing else.", "",
            f"The slowest common-mode loop of the sizing has its unity-gain frequency at {times['ugf'] / 1e3:.1f} kHz, "
            f"a time constant of {times['tau'] * 1e6:.2f} us. The stretch before the step is {SETTLED_TAUS} time "
            f"constant long and the run after it {RUN_TAUS}, each rounded up to whole microseconds, so the step is at "
            f"{times['start'] * 1e6:g} us and the run ends at {times['stop'] * 1e6:g} us. The time step is at most "
            f"1/{STEPS} of the run ({times['maxstep'] * 1e9:.2f} ns).", "",
            "The operating point of a node is its value in the DC operating point with the stepped source at its "
            "value after the step. The shift is that value less the operating point before the step, and the drift "
            "is the largest deviation from the operating point before the step over the stretch before it. After "
            "the step, the peak is the largest deviation from the operating point, the settling time is the time "
            f"after the step at which the node last comes back into the band of {BAND * 1e3:g} mV about it, and the "
            "final error is the deviation at the end of the run. The growth is the largest ratio of a completed "
            "extremum of the deviation to the one before it, from the first extremum of at least half the largest "
            f"on, counting only extrema of at least {FLOOR * 1e3:g} mV, so that a small kick before the main "
            "response is not taken for growth; no ringing is shown where no such pair remains.", "",
            "A wire or VB fails where it drifts out of the band before the step, is outside the band at the end of "
            f"the run or comes back into it only in the last {TAIL * 100:g} % of the run after the step, or rings "
            f"with a growth above 1. A wire of the operating point before the step more than {OP_WINDOW * 1e3:g} mV "
            "from VCM fails the run as a false state. The gate lines CM1, CML and CM3 are given for information and "
            "are not judged. A miss fails the build unless signoff/pending lists it under plan:cmstep:CORNER:KIND.", "",
            "## Summary", "",
            "| corner | step | I0 (uA) | last to settle | its settling time (us) | nodes that fail |",
            "|---|---|---|---|---|---|"]
    failures = check(result, vcm)
    for run in result["runs"]:
        name = slowest(run)
        count = sum(1 for key, _ in failures if key == f"plan:cmstep:{run['corner']}:{run['kind']}")
        text.append(f"| {run['corner']} | {run['kind']} | {run['i0'] * 1e6:.4f} | {name} | "
                    f"{_settling(run['nodes'][name])} | {count} |")
    for run in result["runs"]:
        text += ["", f"## {run['kind'].capitalize()} step at {run['corner']}", ""]
        text += ["| node | before (V) | after (V) | shift (mV) | drift (mV) | peak (mV) | settling (us) | "
                 "final error (mV) | growth | result |", "|---|---|---|---|---|---|---|---|---|---|"]
        for name in nodes():
            figures = run["nodes"][name]
            verdict = "information" if name not in judged() else ("fail" if misses(figures) else "pass")
            text.append(f"| {name} | {figures['before']:.5f} | {figures['after']:.5f} | {_mv(figures['shift'])} | "
                        f"{_mv(figures['drift'])} | {_mv(figures['peak'])} | {_settling(figures)} | "
                        f"{_mv(figures['final'])} | {_growth(figures)} | {verdict} |")
        reasons = [message for key, message in failures if key == f"plan:cmstep:{run['corner']}:{run['kind']}"]
        if reasons:
            text += [""] + [f"- {message}" for message in reasons]
    return "\n".join(text) + "\n"


def build(sizing, corners, netlist_path, i0_path, folder, report_path, workers=3, pending_path=PENDING, currents=None):
    """The six runs of a build: writes the report, prints the run times and judges the misses against the pending
    list. Returns the lines to print."""
    result = run(sizing, corners, netlist_path, i0_path, folder, workers, currents)
    path = Path(report_path)
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(report(result, sizing, netlist_path, i0_path))
    printed = [f"cmstep {run['kind']} step at {run['corner']}: {run['seconds']:.1f} s" for run in result["runs"]]
    printed.append(f"cmstep, {len(result['runs'])} runs on {workers} workers: {result['seconds']:.1f} s")
    printed.append(f"wrote {path}")
    return printed + judge(check(result, sizing["vcm"]), pending_keys(pending_path))
