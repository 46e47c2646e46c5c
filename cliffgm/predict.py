import functools
import math
from dataclasses import dataclass, replace
from pathlib import Path

import numpy as np

from cliffgm import ROOT, acmeasure, bias, divider, kit, ladder, netlist, spice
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
# the points, in units of the band edge, at which the wires' admittance and the cells' transconductance are measured;
# they span the 100 kHz reference, the passband edge and the stopband edge of lpf3
POINTS = (0.1, 0.3, 0.5, 0.7, 0.85, 1.0, 1.15, 1.3, 2.0)
# the node bench runs one linear sweep in this step, in units of the band edge, which holds every point
POINT_STEP = 0.05
# the transconductance of every output pair is taken relative to its value at this frequency
LOW = divider.FREQUENCY
WIRE_FIGURES = ("c_p", "c_n", "g_p", "g_n")
# a printed frequency must match the one asked for to this share
SAME_FREQUENCY = 1e-6
HEADER = "corner,i0_a"
# the stopband attenuation of the model is read on this many points a decade from the reference up
ATTEN_POINTS = 250
# bisection steps on Gm for the edge at which the attenuation meets its row
AIM_STEPS = 40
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
class Curve:
    """A quantity measured at increasing frequencies in Hz, linear between them over log frequency and held at its
    end values outside them. A complex quantity is interpolated as magnitude and unwrapped phase."""
    frequencies: tuple
    values: tuple

    def __call__(self, at):
        place = np.log(np.asarray(at, float))
        points = np.log(np.asarray(self.frequencies))
        values = np.asarray(self.values)
        if not np.iscomplexobj(values):
            return np.interp(place, points, values)
        magnitude = np.interp(place, points, np.abs(values))
        phase = np.interp(place, points, np.unwrap(np.angle(values)))
        return magnitude * np.exp(1j * phase)


def curve(frequencies, values, where, positive=False):
    """A Curve from measured points; a missing, garbled or unordered point fails."""
    frequencies, values = list(frequencies), list(values)
    if not frequencies or len(frequencies) != len(values):
        raise PredictError(f"{where} has {len(frequencies)} frequencies against {len(values)} values")
    for frequency in frequencies:
        _finite(frequency, f"a frequency of {where}", positive=True)
    if any(second <= first for first, second in zip(frequencies, frequencies[1:])):
        raise PredictError(f"the frequencies of {where} do not rise")
    checked = []
    for frequency, value in zip(frequencies, values):
        if isinstance(value, complex):
            if not (math.isfinite(value.real) and math.isfinite(value.imag)) or value == 0:
                raise PredictError(f"{where} at {frequency:g} Hz is {value!r}, not a finite non-zero number")
            checked.append(value)
        else:
            checked.append(_finite(value, f"{where} at {frequency:g} Hz", positive=positive))
    return Curve(tuple(float(frequency) for frequency in frequencies), tuple(checked))


def constant(value):
    return Curve((1.0,), (value,))


@dataclass(frozen=True)
class Network:
    """The half-circuit ladder: the capacitance matrix of the MIM capacitors and allowances in F, the parasitic
    capacitance of every node in F and its net conductance as a fraction of Gm over frequency, and every
    transconductor output pair as (node, input node or None for the input drive, sign, transfer), the transfer
    being Gm(f) / Gm over frequency, or None for a flat one."""
    nodes: tuple
    capacitance: np.ndarray
    parasitic: tuple
    conductance: tuple
    links: tuple


def network(entry, unit, parasitics, fractions, transfers=None):
    """The ladder of a sizing's ladder entry with a unit capacitance, the parasitic capacitance of every node (the
    mean of its wires) and its net conductance as a fraction of Gm, each a number or a Curve over frequency, and the
    transfer Curve of every output pair keyed by (transconductor, pair), all flat where transfers is None."""
    nodes = tuple(entry["nodes"])
    index = {node: number for number, node in enumerate(nodes)}
    unit = _finite(unit, "the MIM unit", positive=True)
    capacitance = np.zeros((len(nodes), len(nodes)))
    loaded = set()
    for row in entry["capacitors"]:
        value = row["units"] * unit + row["wiring"]
        ends = [index[node] for node in row["nodes"]]
        if row["kind"] == "node":
            capacitance[ends[0], ends[0]] += value
            loaded.add(row["nodes"][0])
        else:
            first, second = ends
            capacitance[first, first] += value
            capacitance[second, second] += value
            capacitance[first, second] -= value
            capacitance[second, first] -= value
    missing = [node for node in nodes if node not in loaded]
    if missing:
        raise PredictError(f"node {', '.join(missing)} has no node capacitor")

    parasitic, conductance = [], []
    for node in nodes:
        if node not in parasitics:
            raise PredictError(f"node {node} has no parasitic capacitance")
        value = parasitics[node]
        parasitic.append(value if isinstance(value, Curve) else
                         constant(_finite(value, f"the parasitic capacitance of node {node}", positive=True)))
        value = fractions.get(node)
        conductance.append(value if isinstance(value, Curve) else
                           constant(_finite(value, f"the net conductance of node {node}")))

    links = []
    for row in entry["connections"]:
        transfer = None
        if transfers is not None:
            key = (row["transconductor"], row["pair"])
            if key not in transfers:
                raise PredictError(f"output pair {row['pair']} of {row['transconductor']} has no transconductance "
                                   "over frequency")
            transfer = transfers[key]
        column = None if row["input"] == ladder.INPUT else index[row["input"]]
        links.append((index[row["node"]], column, row["sign"], transfer))
    return Network(nodes, capacitance, tuple(parasitic), tuple(conductance), tuple(links))


def scaled(model, entry, errors):
    """The model with the Gm of every output pair times 1 + the relative error of its transconductor, errors keyed by
    the transconductor names of the connection rows, whose order the links keep."""
    rows = entry["connections"]
    if len(rows) != len(model.links):
        raise PredictError(f"the model has {len(model.links)} output pairs against {len(rows)} connection rows")
    links = []
    for row, (node, column, sign, transfer) in zip(rows, model.links):
        name = row["transconductor"]
        if name not in errors:
            raise PredictError(f"no Gm error is given for {name}")
        factor = 1 + _finite(errors[name], f"the Gm error of {name}")
        links.append((node, column, sign * factor, transfer))
    return replace(model, links=tuple(links))


def gain(model, gm, frequencies):
    """V(last node) / V(IN) of the model at Gm, in dB."""
    frequencies = np.asarray(frequencies, float)
    s = 2j * np.pi * frequencies
    count = len(model.nodes)
    matrix = s[:, None, None] * model.capacitance.astype(complex)
    for node in range(count):
        matrix[:, node, node] += s * model.parasitic[node](frequencies) + gm * model.conductance[node](frequencies)
    drive = np.zeros((len(s), count), complex)
    for node, column, sign, transfer in model.links:
        value = gm * sign * (transfer(frequencies) if transfer is not None else 1.0)
        if column is None:
            drive[:, node] += value
        else:
            matrix[:, node, column] -= value
    voltages = np.linalg.solve(matrix, drive[..., None])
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


def atten(model, gm, stop_edge):
    """The stopband attenuation of the model at Gm as the stop_atten row defines it."""
    decades = math.log10(SWEEP[1] / REFERENCE)
    frequencies = np.union1d(np.geomspace(REFERENCE, SWEEP[1], int(ATTEN_POINTS * decades) + 1), [stop_edge])
    return acmeasure.stop_atten(frequencies, gain(model, gm, frequencies), stop_edge, reference_hz=REFERENCE,
                                stop_hz=SWEEP[1])


def row_limits(sized, path=None):
    """(least band edge, greatest band edge, least stopband attenuation) of the filter's limits file."""
    name = sized.get("spec", {}).get("name", netlist.TOP)
    path = Path(path or ROOT / "signoff" / f"{name}.limits.toml")
    try:
        rows = kit.rows(path)
        return float(rows["band_edge"]["min"]), float(rows["band_edge"]["max"]), float(rows["stop_atten"]["min"])
    except (kit.KitError, KeyError, TypeError, ValueError) as error:
        raise PredictError(f"{path} gives no band_edge min and max and no stop_atten min: {error}") from error


def aim(model, gm, limits, ripple, stop_edge):
    """The band edge that leaves the band-edge row and the stop_atten row equal room: midway between the least edge
    of the row and the lesser of its greatest edge and the edge at which the attenuation meets its row.

    The attenuation is read at the fixed stopband edge, so it falls as the whole response moves up, and it has far
    less room at a fast, cold corner than the band-edge row has above its target. Returns the aim and the edge at
    the attenuation limit."""
    low, high, least = limits
    start = edge(model, gm, ripple, stop_edge)
    lower, upper = gm * low / start, gm * high / start
    if atten(model, lower, stop_edge) < least:
        raise PredictError(f"the model's stopband attenuation is under {least:g} dB with its band edge at "
                           f"{low / 1e3:g} kHz")
    if atten(model, upper, stop_edge) >= least:
        return (low + high) / 2, high
    for _ in range(AIM_STEPS):
        middle = (lower + upper) / 2
        if atten(model, middle, stop_edge) >= least:
            lower = middle
        else:
            upper = middle
    limit = min(edge(model, lower, ripple, stop_edge), high)
    return (low + limit) / 2, limit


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


def points(sized):
    """The frequencies in Hz at which the wires and the cells are measured."""
    return [factor * sized["ladder"]["band_edge"] for factor in POINTS]


def hookup(sized, used):
    """The nets of the bias cell's outputs in port order and the (net, load) of every output that feeds nothing, used
    mapping a pin to the net that it feeds; None where the sizing holds no bias cell."""
    if "bias" not in netlist.cells(sized) or "devices" not in sized.get("bias", {}):
        return None
    loads = dict(bias.loads(sized))
    nets, idle = [], []
    for pin in netlist.BIAS_OUTPUTS:
        if pin in used:
            nets.append(used[pin])
        else:
            nets.append(f"{pin.lower()}_idle")
            idle.append((nets[-1], loads[pin.lower()]))
    return nets, idle


def wire_loads(sized, node, i0):
    """The cells that sit on the wires of a node in the filter and that the divider sizer's node bench leaves out:
    the averager, which shares the divider's IT line, and the common-mode amplifier with its tail line. Returns
    the instances, the bias cell's hookup (None without one) and the current sources that stand in for it."""
    attached, used, feeds = [], {netlist.TOP_DIVIDERS[node][1]: "it"}, []
    if "vbdiv" in sized and node in netlist.FAST:
        attached.append(("avg", netlist.AVERAGER, ["np", "nn", "vf", "it", "vdd", "vss"]))
    if "cmfb" in netlist.cells(sized) and "cmfb" in sized:
        attached.append(("cm", "cmfb", ["np", "nn", "hold", "cmsense", "icm", "vdd", "vss"]))
        used[netlist.TOP_AMPLIFIERS[node]] = "icm"
        feeds.append(("icm", sized["cmfb"]["ratio"] * i0))
    nets = hookup(sized, used)
    return attached, nets, ([] if nets else feeds)


def node_figures(sized, corner, i0, folder):
    """Conductance and capacitance of each wire of every filter node at each of points(sized), and the 1 kHz
    conductance, by the divider sizer's node bench at i0 with the bias cell, the averager and the common-mode
    amplifier of the node on its wires, as in the filter."""
    frequencies = points(sized)
    # the node sets of every node come from one operating point of the cell
    point, _ = transconductors.operating_point("gmcell_2out", sized, corner, i0, Path(folder) / "nodeset")

    def one(node):
        place = Path(folder) / node
        ratio = sized["dividers"]["nodes"][node]["ratio"]
        attached, nets, feeds = wire_loads(sized, node, i0)
        sets = divider.nodesets(node, sized, corner, i0, place / "nodeset", point)
        # the averager's output too: without it, the node bench of node L settles on a false state at tt, 1.98 V,
        # -40 C and the high capacitor corner
        if any(cell == netlist.AVERAGER for _, cell, _ in attached):
            sets["vf"] = sized["vcm"]
        load = sized.get("spec", {}).get("load", 0.0) if node == divider.LOADED else 0.0
        figures = divider.node_figures(node, divider.NODE_CELLS[node], sized, corner, i0, ratio, place, sets, load,
                                       frequencies=frequencies, step=POINT_STEP * sized["ladder"]["band_edge"],
                                       attached=attached, feeds=feeds, bias_nets=nets)
        return wire_rows(figures, frequencies, f"the node bench of node {node} at {corner.name}")

    nodes = divider.FILTER_NODES
    return dict(zip(nodes, spice.together(*[functools.partial(one, node) for node in nodes])))


def _printed(figures, key, where, positive=False):
    if key not in figures:
        raise PredictError(f"{where} gives no {key}")
    return _finite(figures[key], f"{key} of {where}", positive=positive)


def _frequency(figures, label, frequency, where):
    printed = _printed(figures, f"at.{label}", where, positive=True)
    if abs(printed / frequency - 1) > SAME_FREQUENCY:
        raise PredictError(f"{where} measured point {label} at {printed:g} Hz, not at {frequency:g} Hz")


def wire_rows(figures, frequencies, where):
    """The 1 kHz conductance and the admittance at every point of each wire, from the node bench's figures."""
    row = {"g_p": _printed(figures, "g_p", where), "g_n": _printed(figures, "g_n", where), "frequencies": frequencies}
    for key in WIRE_FIGURES:
        row[key + "_f"] = []
    for label, frequency in enumerate(frequencies):
        _frequency(figures, label, frequency, where)
        for key in WIRE_FIGURES:
            row[key + "_f"].append(_printed(figures, f"{key}.{label}", where, positive=key.startswith("c")))
    return row


def sources(driven=False):
    """(input node, instance, cell) of the transconductor of every filter node, and of Tin first where driven."""
    found = [(node, *divider.NODES[node][1]) for node in divider.FILTER_NODES]
    return ([(ladder.INPUT, ladder.SOURCE, "gmcell_1out")] if driven else []) + found


def output_pairs(cell):
    return sorted({int(port[3]) for port in netlist.PORTS[cell] if port.startswith("OUT")})


def cell_instances(sized, i0, driven=False):
    """The gmcell_2out whose input is each filter node, with the node's divider across its input pair and its
    outputs held at VCM: (name, cell, nets, divider, divider nets, It, averager nets) and the held wires. Where the
    sizing holds the averager, the cell takes VB from it, as in lpf3, and the divider keeps a VB of its own; the
    averager's tails share the divider's IT line. driven puts the inputs on the nets inp and inn and adds Tin, a
    gmcell_1out with the input divider, which sets its VB as in lpf3."""
    instances, held = [], []
    inputs = ("inp", "inn") if driven else ("hold", "hold")
    for node, name, cell in sources(driven):
        nets = {"VL": inputs[0], "VR": inputs[1], "VB": f"{name}_vb", "VBP": "vbp", "VDD": "vdd", "VSS": "vss"}
        nets.update({port: "vbp" for port in netlist.PORTS[cell] if port.startswith("CM")})
        outputs = [port for port in netlist.PORTS[cell] if port.startswith("OUT")]
        nets.update({port: f"{name}_{port.lower()}" for port in outputs})
        held += [nets[port] for port in outputs]
        if node == ladder.INPUT:
            cell_divider, ratio = divider.INPUT_CELL, sized["dividers"]["input"]["ratio"]
        else:
            cell_divider, ratio = divider.NODE_CELLS[node], sized["dividers"]["nodes"][node]["ratio"]
        averaged = "vbdiv" in sized and node in netlist.FAST
        divider_nets = {"VL": inputs[0], "VR": inputs[1], "VB": f"{name}_vbn" if averaged else f"{name}_vb",
                        "IT": f"{name}_it", "VDD": "vdd", "VSS": "vss"}
        averager_nets = [*inputs, f"{name}_vb", f"{name}_it", "vdd", "vss"] if averaged else []
        instances.append((name, cell, [nets[port] for port in netlist.PORTS[cell]], cell_divider,
                          [divider_nets[port] for port in netlist.PORTS[cell_divider]], ratio * i0, averager_nets))
    return instances, held


def cell_deck(sized, corner, i0, folder, driven=False):
    """The cell bench: its deck, instances and node sets; the bias cell feeds VBP and every IT line where the sizing
    holds one."""
    single, _ = transconductors.operating_point("gmcell_2out", sized, corner, i0, Path(folder) / "nodeset")
    instances, held = cell_instances(sized, i0, driven)
    nodesets = {}
    for name, _, _, _, divider_nets, _, averager_nets in instances:
        nodesets.update({f"x{name}.vs": single["vs"], f"x{name}.x": single["x"], f"{name}_vb": sized["vcm"]})
        # the divider's own VB too: without it, the bench with the bias cell settles on a false state at ss_cold
        if averager_nets:
            nodesets[divider_nets[2]] = sized["vcm"]
    bias_nets = hookup(sized, {netlist.TOP_DIVIDERS[node][1]: f"{name}_it" for node, name, _ in sources(driven)})
    used = dict.fromkeys([entry[1] for entry in instances] + [entry[3] for entry in instances]
                         + ([netlist.AVERAGER] if any(entry[6] for entry in instances) else [])
                         + (["bias"] if bias_nets else []))
    source = sized["devices"]["src"]
    values = dict(corner=corner.name, header=kit.header(corner),
                  netlist="".join(netlist.subckt(cell, sized) for cell in used), vdd=corner.vdd, vcm=sized["vcm"],
                  i0=i0, pmodel=kit.PFET, nmodel=kit.NFET, src_w=source["w"], src_l=source["l"],
                  src_units=source["units"], instances=instances, held=held, nodesets=nodesets, model=kit.NFET,
                  bias_nets=bias_nets[0] if bias_nets else None, bias_loads=bias_nets[1] if bias_nets else [])
    return values, instances


def check_state(figures, sized, corner, i0, instances, cell="gmcell_2out"):
    """Fails where a cell of the bench sits on a false operating point: M3 further than STATE_CURRENT from I0 or
    VB further than STATE_VB from VCM."""
    units = netlist.units(cell, "in", sized["devices"]["in"])
    for name, *_ in instances:
        reference = units * figures[f"{name}.m3.id"]
        vb_error = figures[f"{name}.vb_error"]
        if abs(reference / i0 - 1) > STATE_CURRENT or abs(vb_error) > STATE_VB:
            raise PredictError(f"{name} with its divider settles on a false state at {corner.name}: M3 carries "
                               f"{reference * 1e6:.3f} uA of {i0 * 1e6:.3f} uA, VB is {vb_error * 1e3:+.1f} mV off VCM")


def cells(sized, corner, i0, folder):
    """ID1, K = gm^2 / (4 ID) and Gm = 2 sqrt(ID1 K) of input transistor M1A of every filter node's transconductor,
    run whole with its divider, averager, loads and the bias cell, and their mean."""
    folder = Path(folder)
    values, instances = cell_deck(sized, corner, i0, folder)
    deck = spice.render("cell_div_op.sp", probes=("m1a", "m3"), frequencies=[], pairs=[], **values)
    wanted = [f"{name}.{figure}" for name, *_ in instances
              for figure in ("vb_error", "m1a.id", "m1a.gm", "m3.id")]
    figures = spice.run(deck, folder, wanted=wanted, reuse=True)
    check_state(figures, sized, corner, i0, instances)

    units = netlist.units("gmcell_2out", "in", sized["devices"]["in"])
    rows = {}
    for node, (name, *_) in zip(divider.FILTER_NODES, instances):
        id1 = _finite(units * figures[f"{name}.m1a.id"], f"ID1 of {name} at {corner.name}", positive=True)
        gm1 = _finite(units * figures[f"{name}.m1a.gm"], f"gm of M1A of {name} at {corner.name}", positive=True)
        k = gm1 * gm1 / (4 * id1)
        rows[node] = {"id1": id1, "k": k, "gm": 2 * math.sqrt(id1 * k), "vb_error": figures[f"{name}.vb_error"]}
    count = len(rows)
    return {"gm": sum(row["gm"] for row in rows.values()) / count,
            "k": sum(row["k"] for row in rows.values()) / count,
            "id1": sum(row["id1"] for row in rows.values()) / count,
            "vb_error": max((row["vb_error"] for row in rows.values()), key=abs), "cells": rows}


def transfers(sized, corner, i0, folder):
    """Gm of every output pair of Tin, T1, TL and T3 against frequency, by an .ac run of the cell bench with the
    inputs driven differentially and the outputs held. Each (transconductor, pair) maps to its frequencies,
    points(sized), its complex Gm at LOW in S and the transfer Gm(f) / Gm at LOW at each frequency."""
    folder = Path(folder)
    frequencies = points(sized)
    values, instances = cell_deck(sized, corner, i0, folder, driven=True)
    pairs = [(name, pair, f"{name}_out{pair}p", f"{name}_out{pair}n")
             for name, cell, *_ in instances for pair in output_pairs(cell)]
    labels = [("low", LOW)] + list(enumerate(frequencies))
    deck = spice.render("cell_div_op.sp", probes=("m3",), frequencies=labels, pairs=pairs, **values)
    figures = spice.run(deck, folder)
    where = f"the cell bench at {corner.name}"
    for name, *_ in instances:
        for key in ("vb_error", "m3.id"):
            _printed(figures, f"{name}.{key}", where)
    for name, cell, *_ in instances:
        check_state(figures, sized, corner, i0, [(name,)], cell)

    found = {}
    for name, pair, *_ in pairs:
        measured = []
        for label, frequency in labels:
            _frequency(figures, label, frequency, where)
            measured.append(complex(_printed(figures, f"{name}.pair{pair}.re.{label}", where),
                                    _printed(figures, f"{name}.pair{pair}.im.{label}", where)))
        low = measured[0]
        if not abs(low) > 0:
            raise PredictError(f"output pair {pair} of {name} has no transconductance at {LOW:g} Hz at {corner.name}")
        found[(name, pair)] = {"frequencies": frequencies, "low": low,
                               "transfer": [value / low for value in measured[1:]]}
    return found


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


def curves(measured, gm):
    """The parasitic capacitance and the net conductance (a fraction of gm) of every node over frequency, each the
    mean of its two wires, and the transfer Gm(f) / Gm of every output pair, from the measured figures."""
    parasitics, fractions, transfers = {}, {}, {}
    for node, row in measured["nodes"].items():
        parasitics[node] = curve(row["frequencies"], [(p + n) / 2 for p, n in zip(row["c_p_f"], row["c_n_f"])],
                                 f"the parasitic capacitance of node {node}", positive=True)
        fractions[node] = curve(row["frequencies"], [(p + n) / 2 / gm for p, n in zip(row["g_p_f"], row["g_n_f"])],
                                f"the net conductance of node {node}")
    for (name, pair), row in measured["cells"].items():
        transfers[(name, pair)] = curve(row["frequencies"], [complex(value) for value in row["transfer"]],
                                        f"the transconductance of output pair {pair} of {name}")
    return parasitics, fractions, transfers


def predict(sized, corner, folder, start, evaluate=None, measure=None, limits=None):
    """The I0 of one corner and the figures behind it, from the current start at which the node and cell figures
    are first measured. evaluate(i0) and measure(i0, folder) default to the cell and node benches.

    The model takes the admittance of every node and the transconductance of every output pair over frequency,
    as measured at points(sized) and interpolated between them. The NIC dividers cancel the node conductance well
    at 1 kHz but less and less towards the band edge, and the Gm of a cell turns in phase there, through the
    gate-drain capacitance of its input pair and its M3-M4 loop; both shape the edge. The target with a flat Gm is
    kept beside it. The figures are measured again at the predicted I0 where it lies more than REMEASURE from the
    current that they were measured at.
    """
    folder = Path(folder)
    entry = sized["ladder"]
    ripple, stop_edge = row_definition(entry)
    limits = limits or row_limits(sized)
    measure = measure or (lambda i0, place: dict(zip(("unit", "nodes", "cells"), spice.together(
        lambda: unit_capacitance(sized, corner, place / "unit"),
        lambda: node_figures(sized, corner, i0, place / "nodes"),
        lambda: transfers(sized, corner, i0, place / "transfers")))))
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
        parasitics, fractions, transfer = curves(measured, reference["gm"])
        model = network(entry, measured["unit"], parasitics, fractions, transfer)
        band_edge, limit = aim(model, reference["gm"], limits, ripple, stop_edge)
        goal = target(model, reference["gm"], band_edge, ripple, stop_edge)
        flat = target(network(entry, measured["unit"], parasitics, fractions), reference["gm"], band_edge, ripple,
                      stop_edge)
        found = iterate(cached, goal["gm"], i0)
        row = {"corner": corner.name, "estimate": start, "i0": found["i0"], "iterations": found["iterations"],
               "passes": number, "unit": measured["unit"], "gm_target": goal["gm"], "gm_target_flat": flat["gm"],
               "aim": band_edge, "edge_atten": limit,
               "gm_reference": reference["gm"], "edge_reference": goal["reference_edge"],
               "k": found["figures"]["k"], "id1": found["figures"]["id1"], "vb_error": found["figures"]["vb_error"],
               "measured_at": i0, "nodes": {}, "cells": {}}
        for node, item in measured["nodes"].items():
            row["nodes"][node] = {"frequencies": list(item["frequencies"]),
                                  "parasitic": list(parasitics[node].values),
                                  "conductance": list(fractions[node].values),
                                  "low": (item["g_p"] + item["g_n"]) / 2 / reference["gm"]}
        for (name, pair), item in measured["cells"].items():
            values = np.asarray(item["transfer"], complex)
            row["cells"][f"{name}.{pair}"] = {"frequencies": list(item["frequencies"]), "low": abs(item["low"]),
                                              "magnitude": list(np.abs(values)),
                                              "phase": list(np.degrees(np.unwrap(np.angle(values))))}
        if abs(found["i0"] / i0 - 1) <= REMEASURE:
            return row
        i0 = found["i0"]
    raise PredictError(f"the I0 of {corner.name} moved more than {REMEASURE:.0%} from the current of its node "
                       f"figures in each of {PASSES} passes")


def run(sized, corners, folder, workers=7, known=None, finished=None):
    """The prediction of every corner, in the order given; finished(row), where given, is called with each row as
    soon as its corner is done."""
    folder = Path(folder)
    missing = [key for key in ("corners", "dividers", "ladder", "gm_target") if key not in sized]
    if missing:
        raise PredictError(f"the sizing holds no {', '.join(missing)}")

    def one(corner):
        place = folder / corner.name
        row = predict(sized, corner, place, estimate(sized, corner, place / "estimate", known))
        if finished:
            finished(row)
        return row
    return spice.parallel(one, corners, workers)


def known_currents(sized, corners):
    """The sizer's current of every corner of the sizing, keyed by process, supply, temperature and passives."""
    return {_key(corner): sized["corners"][corner.name]["i0"] for corner in corners if corner.name in sized["corners"]}


def table_corners():
    return [kit.check_passives(kit.Corner(f"{process}_{vdd:.2f}v_{temp:g}c_{cap}", process, vdd, temp, cap, cap))
            for process in kit.PROCESSES for vdd in SUPPLIES for temp in TEMPERATURES for cap in CAPS]


# files

def _text(row):
    return f"{_finite(row['i0'], 'I0 of ' + row['corner'], positive=True):.6e}"


def stored(row):
    """The I0 of a row as i0.csv holds it."""
    return float(_text(row))


def write_csv(rows, path):
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    lines = [HEADER] + [f"{row['corner']},{_text(row)}" for row in rows]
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


def _mhz(frequency):
    return f"{frequency / 1e6:g} MHz"


def report(rows, sized, verb="predict"):
    specification = sized.get("spec", {})
    name = specification.get("name", "NAME")
    entry = sized["ladder"]
    nodes = list(divider.FILTER_NODES)
    frequencies = points(sized)
    edge_point = POINTS.index(1.0)
    lines = ["# Bias-current prediction", "",
             f"This file is generated by `{_command(sized, verb)}`, which writes it to build/{name}/predict.md with "
             f"the currents in build/{name}/i0.csv. It is not edited by hand.", "",
             "At each corner the MIM unit of the ladder "
             f"({entry['unit']['w']:g} x {entry['unit']['l']:g} um) is measured by ngspice, and so are the "
             "admittance of every wire and the transconductance of every output pair at "
             f"{', '.join(_mhz(frequency) for frequency in frequencies)}, at the current estimate. The wires are "
             "measured by the divider sizer's node bench with the bias cell, the averager and the common-mode "
             "amplifier of the node on them, as in the filter. Each transconductor is measured by an .ac run of the "
             "cell bench (its divider, its averager where the filter has one and the bias cell, outputs held at "
             f"VCM), as Gm(f) / Gm({LOW / 1e3:g} kHz). The half-circuit ladder (each node its units of the corner's "
             "unit and its wiring capacitance, its parasitic capacitance and its net conductance as a "
             "fraction of Gm, and every output pair Gm times its own Gm(f) / Gm) is solved by nodal analysis, "
             "with every measured figure interpolated linearly over log frequency between the points and held at "
             "the end values outside them. Its band edge is measured as the band_edge row defines it, "
             f"{row_definition(entry)[0]:g} dB below the gain at {REFERENCE / 1e3:g} kHz. The stop_atten row reads "
             "the attenuation at the fixed stopband edge, so it has less room above the target than the band-edge "
             "row wherever the model's attenuation meets its limit under the greatest edge of that row. The target "
             "(the aim column) therefore lies midway between the least edge of the band-edge row and the lesser of "
             "its greatest edge and the edge at which the model's attenuation meets the stop_atten row, so that "
             "both rows keep equal room under mismatch. The column with a flat "
             "Gm is the target of the same model with no phase on any Gm. "
             "I0 is then iterated until Gm = 2 sqrt(ID1 K) of input transistor M1A, with K = gm^2 / (4 ID), meets "
             "the target, from an operating point of the gmcell_2out of each filter node with its divider, "
             f"averager, bias cell and held outputs (the mean of the three). It stops when I0 moves by less than "
             f"{TOLERANCE:.1%} and fails after {ITERATIONS} iterations.", "",
             "| corner | unit C (fF) | figures at (uA) | attenuation limit at (kHz) | aim (kHz) | Gm target (uS) | "
             "with a flat Gm (uS) | I0 (uA) | K (uA/V2) | ID1 (uA) | VB - VCM (mV) | iterations | passes |",
             "|---|---|---|---|---|---|---|---|---|---|---|---|---|"]
    for row in rows:
        lines.append(f"| {row['corner']} | {row['unit'] * 1e15:.2f} | {row['measured_at'] * 1e6:.3f} | "
                     f"{row['edge_atten'] / 1e3:.1f} | {row['aim'] / 1e3:.1f} | {row['gm_target'] * 1e6:.3f} | "
                     f"{row['gm_target_flat'] * 1e6:.3f} | {row['i0'] * 1e6:.3f} | "
                     f"{row['k'] * 1e6:.2f} | {row['id1'] * 1e6:.3f} | {row['vb_error'] * 1e3:+.2f} | "
                     f"{row['iterations']} | {row['passes']} |")

    heads = " | ".join(_mhz(frequency) for frequency in frequencies)
    columns = 2 + len(frequencies)
    lines += ["", "## Wires", "",
              "The net conductance of each node is the mean of its two wires in % of Gm at the current of the "
              f"figures, first at {LOW / 1e3:g} kHz, where the divider window is judged, and then at each point.", "",
              f"| corner | node | {LOW / 1e3:g} kHz | {heads} |", "|" + "---|" * (columns + 1)]
    for row in rows:
        for node in nodes:
            item = row["nodes"][node]
            lines.append(f"| {row['corner']} | {node} | {100 * item['low']:+.3f} | "
                         + " | ".join(f"{100 * value:+.3f}" for value in item["conductance"]) + " |")
    lines += ["", "The parasitic capacitance of each node, the mean of its two wires, is in pF.", "",
              f"| corner | node | {heads} |", "|" + "---|" * columns]
    for row in rows:
        for node in nodes:
            lines.append(f"| {row['corner']} | {node} | "
                         + " | ".join(f"{value * 1e12:.3f}" for value in row["nodes"][node]["parasitic"]) + " |")
    lines += ["", "## Transconductors", "",
              f"The phase of Gm(f) / Gm({LOW / 1e3:g} kHz) of every output pair is in degrees, a lag negative. The "
              f"last column is its magnitude at {_mhz(frequencies[edge_point])}.", "",
              f"| corner | pair | Gm at {LOW / 1e3:g} kHz (uS) | {heads} | magnitude |", "|" + "---|" * (columns + 2)]
    for row in rows:
        for pair, item in row["cells"].items():
            lines.append(f"| {row['corner']} | {pair} | {item['low'] * 1e6:.3f} | "
                         + " | ".join(f"{value:+.3f}" for value in item["phase"])
                         + f" | {item['magnitude'][edge_point]:.5f} |")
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
