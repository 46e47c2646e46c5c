import math
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from cliffgm import acmeasure, divider, kit, ladder, netlist, spice
from cliffgm import sizing as transconductors

ITERATIONS = 8
TOLERANCE = 1e-3
# the band-edge row takes its reference gain at this frequency
REFERENCE = 1e5
# the first step takes the square law; later steps the secant of log Gm over log I0, held inside these slopes
SQUARE_LAW = 0.5
SLOPES = (0.3, 1.0)
# no step moves I0 by more than this factor, so that one bad operating point cannot throw the search away
STEP = 4.0
# the node figures are measured again at the predicted I0 where it lies further than this from the estimate
REMEASURE = 0.05
PASSES = 3
# the Gm scaling is repeated until the model's band edge sits this close to its target
SCALING_TOLERANCE = 1e-6
SCALING_STEPS = 8
# a state with M3 further than this from I0, or VB further than this from VCM, is a false operating point
STATE_CURRENT = 0.05
STATE_VB = 20e-3
# frequency grid of the model: a coarse sweep, then a fine one around the edge that it finds
SWEEP = (1e3, 1e8, 1001)
REFINE = (1.05, 401)
WIRE_FIGURES = ("c_p", "c_n", "g_p_edge", "g_n_edge")
HEADER = "corner,i0_a"
# the corners of the I0 table: res follows cap, as the kit's combined library allows
SUPPLIES = (1.62, 1.80, 1.98)
TEMPERATURES = (-40.0, 0.0, 27.0, 85.0, 125.0)
CAPS = ("low", "typ", "high")


class PredictError(RuntimeError):
    pass


def _finite(value, where, positive=False):
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
        raise PredictError(f"{where} is {value!r}, not a finite number")
    if positive and not value > 0:
        raise PredictError(f"{where} is {value!r}, not a positive number")
    return float(value)


# ladder model

@dataclass(frozen=True)
class Network:
    """The half-circuit ladder: node capacitance matrix in F, the transconductor coupling and the input drive in
    units of Gm, and the net conductance of every node as a fraction of Gm."""
    nodes: tuple
    capacitance: np.ndarray
    coupling: np.ndarray
    drive: np.ndarray
    conductance: np.ndarray


def network(entry, unit, parasitics, fractions):
    """The ladder of a sizing's ladder entry with a unit capacitance, the parasitic capacitance of every node (the
    mean of its wires) and its net conductance as a fraction of Gm."""
    nodes = tuple(entry["nodes"])
    index = {node: number for number, node in enumerate(nodes)}
    unit = _finite(unit, "the MIM unit", positive=True)
    capacitance = np.zeros((len(nodes), len(nodes)))
    loaded = set()
    for row in entry["capacitors"]:
        value = row["units"] * unit
        ends = [index[node] for node in row["nodes"]]
        if row["kind"] == "node":
            node = row["nodes"][0]
            if node not in parasitics:
                raise PredictError(f"node {node} has no parasitic capacitance")
            parasitic = _finite(parasitics[node], f"the parasitic capacitance of node {node}", positive=True)
            capacitance[ends[0], ends[0]] += value + parasitic + ladder.WIRING + ladder.SENSE
            loaded.add(node)
        else:
            first, second = ends
            capacitance[first, first] += value
            capacitance[second, second] += value
            capacitance[first, second] -= value
            capacitance[second, first] -= value
    missing = [node for node in nodes if node not in loaded]
    if missing:
        raise PredictError(f"node {', '.join(missing)} has no node capacitor")

    coupling, drive = np.zeros((len(nodes), len(nodes))), np.zeros(len(nodes))
    for row in entry["connections"]:
        if row["input"] == ladder.INPUT:
            drive[index[row["node"]]] += row["sign"]
        else:
            coupling[index[row["node"]], index[row["input"]]] += row["sign"]
    conductance = np.array([_finite(fractions.get(node), f"the net conductance of node {node}") for node in nodes])
    return Network(nodes, capacitance, coupling, drive, conductance)


def gain(model, gm, frequencies):
    """V(last node) / V(IN) of the model at Gm, in dB."""
    s = 2j * np.pi * np.asarray(frequencies, float)
    matrix = s[:, None, None] * model.capacitance + gm * (np.diag(model.conductance) - model.coupling)
    voltages = np.linalg.solve(matrix, np.broadcast_to(gm * model.drive, (len(s), len(model.nodes)))[..., None])
    return 20 * np.log10(np.abs(voltages[:, -1, 0]))


def measure_edge(frequencies, gains, ripple, stop_edge):
    return acmeasure.band_edge(list(frequencies), list(gains), ripple, stop_edge, reference_hz=REFERENCE)


def edge(model, gm, ripple, stop_edge):
    """The band edge of the model at Gm as the band-edge row defines it, from a coarse sweep refined around it."""
    coarse = np.union1d(np.geomspace(*SWEEP), [REFERENCE])
    found = measure_edge(coarse, gain(model, gm, coarse), ripple, stop_edge)
    factor, count = REFINE
    fine = np.union1d(coarse, np.geomspace(found / factor, found * factor, count))
    return measure_edge(fine, gain(model, gm, fine), ripple, stop_edge)


def target(model, gm, band_edge, ripple, stop_edge):
    """The Gm that puts the model's band edge on band_edge. Every conductance is a fraction of Gm, so the edge
    scales with Gm; only the 100 kHz reference stays put, which the repeated scaling takes up."""
    reference = edge(model, gm, ripple, stop_edge)
    scaled = current = gm * band_edge / reference
    for _ in range(SCALING_STEPS):
        found = edge(model, current, ripple, stop_edge)
        if abs(found / band_edge - 1) < SCALING_TOLERANCE:
            return {"gm": current, "reference_gm": gm, "reference_edge": reference, "scaled": scaled}
        current *= band_edge / found
    raise PredictError(f"the model's band edge did not settle on {band_edge:g} Hz in {SCALING_STEPS} scalings")


# I0 search

def iterate(evaluate, goal, start, iterations=ITERATIONS, tolerance=TOLERANCE):
    """The I0 at which evaluate(i0)["gm"] meets goal, by the square law and then secant steps on log Gm over
    log I0; it stops when a step moves I0 by less than tolerance and fails after iterations calls."""
    i0, previous, history = _finite(start, "the starting I0", positive=True), None, []
    for count in range(1, iterations + 1):
        figures = evaluate(i0)
        gm = _finite(figures.get("gm"), f"Gm at {i0:.4g} A", positive=True)
        history.append((i0, gm))
        slope = SQUARE_LAW
        if previous and previous[0] != i0 and previous[1] != gm:
            slope = math.log(gm / previous[1]) / math.log(i0 / previous[0])
            slope = min(max(slope, SLOPES[0]), SLOPES[1])
        step = min(max((goal / gm) ** (1 / slope), 1 / STEP), STEP)
        new = i0 * step
        if abs(step - 1) < tolerance:
            return {"i0": new, "iterations": count, "figures": figures, "history": history}
        previous, i0 = (i0, gm), new
    raise PredictError(f"I0 did not settle in {iterations} iterations (last steps "
                       + ", ".join(f"{i0 * 1e6:.4f} uA: {gm * 1e6:.3f} uS" for i0, gm in history[-3:])
                       + f", against {goal * 1e6:.3f} uS)")


# measurements

def unit_capacitance(sized, corner, folder):
    unit = sized["ladder"]["unit"]
    if unit["w"] != unit["l"]:
        raise PredictError(f"the MIM unit is {unit['w']:g} x {unit['l']:g} um, not square")
    return _finite(ladder.unit_capacitance(corner, unit["w"], folder), f"the MIM unit at {corner.name}",
                   positive=True)


def node_figures(sized, corner, i0, folder):
    """Capacitance and conductance of each wire of every filter node at the band edge, and the 1 kHz conductance,
    by the divider sizer's node bench at i0."""
    band_edge = sized["ladder"]["band_edge"]
    found = {}
    for node in divider.FILTER_NODES:
        ratio = sized["dividers"]["nodes"][node]["ratio"]
        runs = divider.sweep(node, divider.NODE_CELLS[node], sized, [corner], {corner.name: i0}, ratio,
                             Path(folder) / node, 1, band_edge=band_edge)
        figures = runs.get(corner.name, {})
        row = {}
        for key in WIRE_FIGURES:
            if key not in figures:
                raise PredictError(f"the node bench of node {node} at {corner.name} gives no {key}")
            row[key] = _finite(figures[key], f"{key} of node {node} at {corner.name}", positive=key.startswith("c"))
        for key in ("g_p", "g_n"):
            if key in figures:
                row[key] = _finite(figures[key], f"{key} of node {node} at {corner.name}")
        found[node] = row
    return found


def cell_instances(sized, i0):
    """The gmcell_2out whose input is each filter node, with the node's divider across its input pair and its
    outputs held at VCM: (name, cell, nets, divider, divider nets, It, averager nets) and the held wires. Where the
    sizing holds the averager, the cell takes VB from it, as in lpf3, and the divider keeps a VB of its own; the
    averager's tails share the divider's IT line."""
    instances, held = [], []
    for node in divider.FILTER_NODES:
        name, cell = divider.NODES[node][1]
        nets = {"VL": "hold", "VR": "hold", "VB": f"{name}_vb", "VBP": "vbp", "VDD": "vdd", "VSS": "vss"}
        nets.update({port: "vbp" for port in netlist.PORTS[cell] if port.startswith("CM")})
        outputs = [port for port in netlist.PORTS[cell] if port.startswith("OUT")]
        nets.update({port: f"{name}_{port.lower()}" for port in outputs})
        held += [nets[port] for port in outputs]
        cell_divider = divider.NODE_CELLS[node]
        averaged = "vbdiv" in sized and node in netlist.FAST
        divider_nets = {"VL": "hold", "VR": "hold", "VB": f"{name}_vbn" if averaged else f"{name}_vb",
                        "IT": f"{name}_it", "VDD": "vdd", "VSS": "vss"}
        averager_nets = ["hold", "hold", f"{name}_vb", f"{name}_it", "vdd", "vss"] if averaged else []
        instances.append((name, cell, [nets[port] for port in netlist.PORTS[cell]], cell_divider,
                          [divider_nets[port] for port in netlist.PORTS[cell_divider]],
                          sized["dividers"]["nodes"][node]["ratio"] * i0, averager_nets))
    return instances, held


def cells(sized, corner, i0, folder):
    """ID1, K = gm^2 / (4 ID) and Gm = 2 sqrt(ID1 K) of input transistor M1A of every filter node's transconductor,
    run whole with its divider and loads, and their mean."""
    folder = Path(folder)
    single, _ = transconductors.operating_point("gmcell_2out", sized, corner, i0, folder / "nodeset")
    instances, held = cell_instances(sized, i0)
    nodesets = {}
    for name, *_ in instances:
        nodesets.update({f"x{name}.vs": single["vs"], f"x{name}.x": single["x"], f"{name}_vb": sized["vcm"]})
    used = dict.fromkeys(["gmcell_2out"] + [entry[3] for entry in instances]
                         + ([netlist.AVERAGER] if any(entry[6] for entry in instances) else []))
    source = sized["devices"]["src"]
    deck = spice.render(
        "cell_div_op.sp", corner=corner.name, header=kit.header(corner),
        netlist="".join(netlist.subckt(cell, sized) for cell in used), vdd=corner.vdd, vcm=sized["vcm"], i0=i0,
        pmodel=kit.PFET, src_w=source["w"], src_l=source["l"], src_units=source["units"], instances=instances,
        held=held, nodesets=nodesets, probes=("m1a", "m3"), model=kit.NFET)
    wanted = [f"{name}.{figure}" for name, *_ in instances
              for figure in ("vb_error", "m1a.id", "m1a.gm", "m3.id")]
    figures = spice.run(deck, folder, wanted=wanted)

    units = netlist.units("gmcell_2out", "in", sized["devices"]["in"])
    rows = {}
    for node, (name, *_) in zip(divider.FILTER_NODES, instances):
        id1 = _finite(units * figures[f"{name}.m1a.id"], f"ID1 of {name} at {corner.name}", positive=True)
        gm1 = _finite(units * figures[f"{name}.m1a.gm"], f"gm of M1A of {name} at {corner.name}", positive=True)
        reference = units * figures[f"{name}.m3.id"]
        vb_error = figures[f"{name}.vb_error"]
        if abs(reference / i0 - 1) > STATE_CURRENT or abs(vb_error) > STATE_VB:
            raise PredictError(f"{name} with its divider settles on a false state at {corner.name}: M3 carries "
                               f"{reference * 1e6:.3f} uA of {i0 * 1e6:.3f} uA, VB is {vb_error * 1e3:+.1f} mV off VCM")
        k = gm1 * gm1 / (4 * id1)
        rows[node] = {"id1": id1, "k": k, "gm": 2 * math.sqrt(id1 * k), "vb_error": vb_error}
    count = len(rows)
    return {"gm": sum(row["gm"] for row in rows.values()) / count,
            "k": sum(row["k"] for row in rows.values()) / count,
            "id1": sum(row["id1"] for row in rows.values()) / count,
            "vb_error": max((row["vb_error"] for row in rows.values()), key=abs), "cells": rows}


def estimate(sized, corner, folder, known=None):
    """The current at which the node figures are first measured: the sizer's current of a corner of the sizing,
    else the square-law current of the Gm that the corner's MIM unit asks for, with K at that current."""
    if corner.name in sized["corners"]:
        return sized["corners"][corner.name]["i0"]
    if known and _key(corner) in known:
        return known[_key(corner)]
    size = sized["devices"]["in"]
    stored = sized["ladder"]["unit"]["corners"]["tt"]
    gm = sized["gm_target"] * unit_capacitance(sized, corner, Path(folder) / "unit") / stored
    return transconductors.i0_at(corner, size["w"], size["l"], sized["vcm"], Path(folder) / "k", gm=gm,
                                 units=size["units"])[0]


def _key(corner):
    return (corner.process, round(corner.vdd, 6), round(corner.temp, 6), corner.res, corner.cap)


def row_definition(entry):
    """The ripple below the 100 kHz gain that marks the band edge (3.01 dB without a ripple), and the stopband edge
    in Hz below which the band-edge row reads it."""
    stored = entry["prototype"]
    if stored["stop_edge"] is None:
        raise PredictError("the band-edge row reads below the stopband edge, and the ladder has none")
    ripple = stored["ripple"] if stored["ripple"] is not None else 10 * math.log10(2)
    return ripple, stored["stop_edge"] * entry["band_edge"]


def predict(sized, corner, folder, start, evaluate=None, measure=None):
    """The I0 of one corner and the figures behind it, from the current start at which the node figures are first
    measured. evaluate(i0) and measure(i0, folder) default to the cell and node benches.

    The model takes the net conductance of every node at the band edge (g_p_edge and g_n_edge), not at 1 kHz. The
    NIC dividers cancel the node conductance well at 1 kHz but less and less towards the band edge, where it rises
    to several times its 1 kHz value, and the edge is shaped by the loss there. The gain at the 100 kHz reference
    sees about the 1 kHz figure, so a constant conductance sets that gain a little low, which puts this target
    below the one of a conductance that follows frequency. The 1 kHz figure is kept beside it, with the Gm target
    that it would give. The node figures are measured again at the predicted I0 where it lies more than REMEASURE
    from the current that they were measured at.
    """
    folder = Path(folder)
    entry = sized["ladder"]
    band_edge = entry["band_edge"]
    ripple, stop_edge = row_definition(entry)
    measure = measure or (lambda i0, place: {"unit": unit_capacitance(sized, corner, place / "unit"),
                                              "nodes": node_figures(sized, corner, i0, place / "nodes")})
    i0 = start
    for number in range(1, PASSES + 1):
        place = folder / f"pass{number}"
        measured = measure(i0, place)
        runs = {}

        def cached(current, place=place, runs=runs):
            if current not in runs:
                runs[current] = (evaluate(current) if evaluate else
                                 cells(sized, corner, current, place / "cells" / f"{len(runs) + 1}"))
            return runs[current]

        reference = cached(i0)
        parasitics = {node: (row["c_p"] + row["c_n"]) / 2 for node, row in measured["nodes"].items()}
        fractions = {node: (row["g_p_edge"] + row["g_n_edge"]) / 2 / reference["gm"]
                     for node, row in measured["nodes"].items()}
        model = network(entry, measured["unit"], parasitics, fractions)
        goal = target(model, reference["gm"], band_edge, ripple, stop_edge)
        found = iterate(cached, goal["gm"], i0)
        row = {"corner": corner.name, "estimate": start, "i0": found["i0"], "iterations": found["iterations"],
               "passes": number, "unit": measured["unit"], "gm_target": goal["gm"], "gm_reference": reference["gm"],
               "edge_reference": goal["reference_edge"], "k": found["figures"]["k"], "id1": found["figures"]["id1"],
               "vb_error": found["figures"]["vb_error"], "measured_at": i0, "nodes": {}}
        slow = {node: (item["g_p"] + item["g_n"]) / 2 / reference["gm"] for node, item in measured["nodes"].items()
                if "g_p" in item and "g_n" in item}
        if len(slow) == len(fractions):
            row["gm_target_1khz"] = target(network(entry, measured["unit"], parasitics, slow), reference["gm"],
                                           band_edge, ripple, stop_edge)["gm"]
        for node in measured["nodes"]:
            row["nodes"][node] = {"parasitic": parasitics[node], "edge": fractions[node],
                                  **({"low": slow[node]} if node in slow else {})}
        if abs(found["i0"] / i0 - 1) <= REMEASURE:
            return row
        i0 = found["i0"]
    raise PredictError(f"the I0 of {corner.name} moved more than {REMEASURE:.0%} from the current of its node "
                       f"figures in each of {PASSES} passes")


def run(sized, corners, folder, workers=7, known=None):
    """The prediction of every corner, in the order given."""
    folder = Path(folder)
    missing = [key for key in ("corners", "dividers", "ladder", "gm_target") if key not in sized]
    if missing:
        raise PredictError(f"the sizing holds no {', '.join(missing)}")

    def one(corner):
        place = folder / corner.name
        return predict(sized, corner, place, estimate(sized, corner, place / "estimate", known))
    return spice.parallel(one, corners, workers)


def known_currents(sized, corners):
    """The sizer's current of every corner of the sizing, keyed by process, supply, temperature and passives."""
    return {_key(corner): sized["corners"][corner.name]["i0"] for corner in corners if corner.name in sized["corners"]}


def table_corners():
    return [kit.check_passives(kit.Corner(f"{process}_{vdd:.2f}v_{temp:g}c_{cap}", process, vdd, temp, cap, cap))
            for process in kit.PROCESSES for vdd in SUPPLIES for temp in TEMPERATURES for cap in CAPS]


# files

def write_csv(rows, path):
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    lines = [HEADER] + [f"{row['corner']},{_finite(row['i0'], 'I0 of ' + row['corner'], positive=True):.6e}"
                        for row in rows]
    path.write_text("\n".join(lines) + "\n")
    return path


def read_i0(path, corner):
    """The I0 of a corner from an i0.csv; a missing file, header or corner, or a garbled row fails."""
    path = Path(path)
    try:
        lines = path.read_text().splitlines()
    except (OSError, UnicodeDecodeError) as error:
        raise PredictError(f"no readable I0 table {path}: {getattr(error, 'strerror', None) or error}") from error
    if not lines or lines[0].strip() != HEADER:
        raise PredictError(f"{path} does not begin with the header {HEADER}")
    found = {}
    for number, line in enumerate(lines[1:], 2):
        fields = [field.strip() for field in line.split(",")]
        if len(fields) != 2 or not fields[0]:
            raise PredictError(f"{path} line {number} is not a corner and a current: {line!r}")
        name, text = fields
        try:
            value = float(text)
        except ValueError:
            raise PredictError(f"{path} line {number}: the current of {name} is not a number: {text!r}") from None
        if not math.isfinite(value) or value <= 0:
            raise PredictError(f"{path} line {number}: the current of {name} is {text}, not a positive number")
        if name in found:
            raise PredictError(f"{path} line {number} repeats corner {name}")
        found[name] = value
    if corner not in found:
        raise PredictError(f"{path} has no row for corner {corner}")
    return found[corner]


def _command(sized, verb, extra=""):
    path = sized.get("spec", {}).get("path", "SPEC")
    return f"python -m cliffgm {verb} {path}{extra}"


def report(rows, sized, verb="predict"):
    specification = sized.get("spec", {})
    name = specification.get("name", "NAME")
    entry = sized["ladder"]
    nodes = list(divider.FILTER_NODES)
    lines = ["# Bias-current prediction", "",
             f"This file is generated by `{_command(sized, verb)}`, which writes it to build/{name}/predict.md with "
             f"the currents in build/{name}/i0.csv. It is not edited by hand.", "",
             "At each corner the MIM unit of the ladder "
             f"({entry['unit']['w']:g} x {entry['unit']['l']:g} um) and the parasitic capacitance and net "
             "conductance of every wire are measured by ngspice, the wires by the divider sizer's node bench at "
             f"{entry['band_edge'] / 1e6:g} MHz at the current estimate. The half-circuit ladder (Gm everywhere, "
             "each node its units of the corner's unit plus its parasitic, the wiring allowance and the sense term, "
             "and its net conductance at the band edge as a fraction of Gm) is solved by nodal analysis, and the "
             f"band edge is measured as the band_edge row defines it, {row_definition(entry)[0]:g} dB below "
             f"the gain at {REFERENCE / 1e3:g} kHz. The conductance at the band edge is used because the "
             "NIC dividers cancel less of the node conductance there than at 1 kHz, and the edge is shaped near its "
             f"own frequency. The gain at {REFERENCE / 1e3:g} kHz sees about the 1 kHz conductance, which a constant "
             "conductance does not follow. The target column at the 1 kHz conductance shows how much the choice "
             "moves Gm. "
             "I0 is then iterated until Gm = 2 sqrt(ID1 K) of input transistor M1A, with K = gm^2 / (4 ID), meets "
             "the target, from an operating point of the gmcell_2out of each filter node with its divider and "
             f"held outputs (the mean of the three). It stops when I0 moves by less than {TOLERANCE:.1%} and fails "
             f"after {ITERATIONS} iterations.", "",
             "| corner | unit C (fF) | node figures at (uA) | Gm target (uS) | at the 1 kHz conductance (uS) | "
             "I0 (uA) | K (uA/V2) | ID1 (uA) | VB - VCM (mV) | iterations | passes |",
             "|---|---|---|---|---|---|---|---|---|---|---|"]
    for row in rows:
        slow = f"{row['gm_target_1khz'] * 1e6:.3f}" if "gm_target_1khz" in row else "not measured"
        lines.append(f"| {row['corner']} | {row['unit'] * 1e15:.2f} | {row['measured_at'] * 1e6:.3f} | "
                     f"{row['gm_target'] * 1e6:.3f} | {slow} | {row['i0'] * 1e6:.3f} | {row['k'] * 1e6:.2f} | "
                     f"{row['id1'] * 1e6:.3f} | {row['vb_error'] * 1e3:+.2f} | {row['iterations']} | {row['passes']} |")
    lines += ["", "The parasitic capacitance of each node is the mean of its two wires, and its net conductance is "
              "in % of Gm at the current of the node figures.", "",
              "| corner | " + " | ".join(f"node {node} (pF)" for node in nodes) + " | "
              + " | ".join(f"node {node} at the edge (%)" for node in nodes) + " | "
              + " | ".join(f"node {node} at 1 kHz (%)" for node in nodes) + " |",
              "|---" * (1 + 3 * len(nodes)) + "|"]
    for row in rows:
        entries = [f"{row['nodes'][node]['parasitic'] * 1e12:.3f}" for node in nodes]
        entries += [f"{100 * row['nodes'][node]['edge']:+.3f}" for node in nodes]
        entries += [f"{100 * row['nodes'][node]['low']:+.3f}" if "low" in row["nodes"][node] else "not measured"
                   for node in nodes]
        lines.append(f"| {row['corner']} | " + " | ".join(entries) + " |")
    lines.append("")
    return "\n".join(lines)


def write(rows, sized, folder, verb="predict"):
    """i0.csv and predict.md of the sign-off corners."""
    folder = Path(folder)
    path = write_csv(rows, folder / "i0.csv")
    (folder / "predict.md").write_text(report(rows, sized, verb))
    return path


def table(rows, sized):
    specification = sized.get("spec", {})
    name = specification.get("name", "NAME")
    found = {(row["process"], row["vdd"], row["temp"], row["cap"]): row for row in rows}
    lines = ["# I0 over corners", "",
             f"This file is generated by `{_command(sized, 'predict', ' --table')}`, which writes it to "
             f"build/{name}/i0.md. It is not edited by hand.", "",
             f"Each entry is the I0 in uA that cliffgm.predict puts the band edge on "
             f"{sized['ladder']['band_edge'] / 1e6:g} MHz with, over the five process corners, "
             f"{', '.join(f'{vdd:.2f}' for vdd in SUPPLIES)} V, "
             f"{', '.join(f'{temp:g}' for temp in TEMPERATURES)} C and the three capacitor corners, the resistor "
             "corner following the capacitor corner.", "",
             "| process | VDD (V) | temperature (C) | " + " | ".join(f"cap {cap} (uA)" for cap in CAPS) + " |",
             "|---|---|---|" + "---|" * len(CAPS)]
    for process in kit.PROCESSES:
        for vdd in SUPPLIES:
            for temp in TEMPERATURES:
                values = [found[(process, vdd, temp, cap)]["i0"] for cap in CAPS]
                lines.append(f"| {process} | {vdd:.2f} | {temp:g} | "
                             + " | ".join(f"{value * 1e6:.3f}" for value in values) + " |")
    least = min(rows, key=lambda row: row["i0"])
    most = max(rows, key=lambda row: row["i0"])
    typical = found.get(("tt", 1.80, 27.0, "typ"))
    lines += ["", f"The least I0 is {least['i0'] * 1e6:.3f} uA ({least['corner']}) and the largest "
              f"{most['i0'] * 1e6:.3f} uA ({most['corner']})"
              + (f", {least['i0'] / typical['i0']:.2f} and {most['i0'] / typical['i0']:.2f} times the "
                 f"{typical['i0'] * 1e6:.3f} uA of tt at 1.80 V and 27 C." if typical else ".")
              + f" Every corner settled within {max(row['iterations'] for row in rows)} iterations.", ""]
    return "\n".join(lines)


def run_table(sized, folder, workers=7, known=None):
    corners = table_corners()
    rows = run(sized, corners, folder, workers, known)
    for row, corner in zip(rows, corners):
        row.update(process=corner.process, vdd=corner.vdd, temp=corner.temp, cap=corner.cap)
    return rows
