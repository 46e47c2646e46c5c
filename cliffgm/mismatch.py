import argparse
import ast
import csv
import math
import operator
import re
import sys
import time
from collections import namedtuple
from pathlib import Path

import numpy as np

from cliffgm import acmeasure, bench, bias, flow, kit, netlist, predict, sizingfile, spice, vbdiv
from cliffgm import divider as dividers

PROG = "python3 -m cliffgm.mismatch"
CORNER = "tt"
SAMPLES = 40
SEED = 1
JOBS = 4
# a sample standard deviation needs two samples
MINIMUM_SAMPLES = 2
# the kit divides its threshold mismatch term, and nothing else, by sqrt(mult), so an instance with this mult keeps
# its nominal threshold while its draw is still taken in netlist order
IDEAL = "1e12"
PAIRS = ("MA", "MB", "MR")
MIRRORS = ("MT", "MP")
VARIANTS = ("all", "pairs", "mirrors")
NOMINAL = "nominal"
# the averager that is sampled, with the NIC divider of its node
NODE = "1"
VB_BUDGET = 0.6e-3
THRESHOLD_BUDGET = 0.6e-3
CURRENT_BUDGET = 0.5
GM_BUDGET = 0.8
GAIN_BUDGET = 0.12
LADDER_AGREEMENT = 0.25
HAND_AGREEMENT = 0.30
CONTRIBUTORS = ("input divider VB", "averager VB", "array dVt", "I0 ratio")
# the folder of `signoff run signoff/lpf3.toml`, whose 40 ac samples at tt are those of the extracted lpf3
RUN = "build/signoff/lpf3"
VALUES_HEADER = ["row", "where", "value", "unit", "netlist"]
GAIN_ROW = "gain_error_mc"
EDGE_ROW = "band_edge_mc"
EDGE_NOMINAL = "band_edge"
SAMPLE = re.compile(rf"{CORNER} sample (\d+)")
# the magnitude of a sample's signed gain error, read from its sweep, must give its printed gain_error_db to this
SAME_GAIN = 1e-4
NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"
OPERATORS = {ast.Add: operator.add, ast.Sub: operator.sub, ast.Mult: operator.mul, ast.Div: operator.truediv}

Run = namedtuple("Run", "bench variant seed")


class MismatchError(RuntimeError):
    pass


# study decks

def groups(cell, sizing):
    """The devices of a divider or averager as (pairs, mirrors), by their names."""
    pairs, mirrors = [], []
    for name, *_ in netlist.logical(cell, sizing):
        if name.startswith(PAIRS):
            pairs.append(name)
        elif name.startswith(MIRRORS):
            mirrors.append(name)
        else:
            raise MismatchError(f"{name} of {cell} is neither in a pair ({', '.join(PAIRS)}) nor a tail, feed or "
                                f"replica mirror ({', '.join(MIRRORS)})")
    return pairs, mirrors


def held(cell, sizing, varied=None, name=None):
    """The subcircuit of a cell with mult=IDEAL on every device outside varied (logical names, every device varied
    where None), renamed to name where one is given."""
    text = netlist.subckt(cell, sizing)
    devices = {f"X{device.name}": device.group for device in netlist.devices(cell, sizing)}
    found, lines = set(), []
    for line in text.rstrip("\n").splitlines():
        words = line.split()
        if words and words[0] in devices:
            found.add(words[0])
            if varied is not None and devices[words[0]] not in varied:
                line += f" mult={IDEAL}"
        elif name and words[:2] in ([".subckt", cell], [".ends", cell]):
            line = " ".join([words[0], name] + words[2:])
        lines.append(line)
    if found != set(devices):
        raise MismatchError(f"the netlist of {cell} lacks the instances {', '.join(sorted(set(devices) - found))}")
    return "\n".join(lines) + "\n"


def header(corner, variant, seed):
    return kit.header(corner) if variant == NOMINAL else kit.header(corner, mismatch=True, seed=seed)


def varied(cell, sizing, variant):
    """The devices that draw a threshold offset in a variant, None for every device."""
    pairs, mirrors = groups(cell, sizing)
    found = {"pairs": pairs, "mirrors": mirrors, "all": None, NOMINAL: None}
    if variant not in found:
        raise MismatchError(f"no variant {variant!r}; the variants are {', '.join(found)}")
    return found[variant]


def vb_deck(sizing, corner, cell, it, variant, seed, divider=None):
    """VB of a divider or averager with its wires at VCM from ideal sources and It into its IT line; an averager
    shares the line with its node's NIC divider, which is held free of mismatch."""
    nets = {"VL": "vl", "VR": "vr", "VB": "vb", "IT": "it", "VDD": "vdd", "VSS": "vss"}
    text = held(cell, sizing, varied(cell, sizing, variant))
    divider_nets = []
    if divider:
        text += held(divider, sizing, (), f"{divider}_ideal")
        divider_nets = [dict(nets, VB="vbnic")[port] for port in netlist.PORTS[divider]]
    pairs, _ = groups(cell, sizing)
    thresholds = [(device.name.lower(), f"x{device.name.lower()}", device.model)
                  for device in netlist.devices(cell, sizing) if device.group in pairs]
    return spice.render("mc_vb.sp", cell=cell, corner=corner.name, variant=variant, seed=seed,
                        header=header(corner, variant, seed), netlist=text, vdd=corner.vdd, vcm=sizing["vcm"], it=it,
                        divider=f"{divider}_ideal" if divider else None, divider_nets=divider_nets,
                        nets=[nets[port] for port in netlist.PORTS[cell]], thresholds=thresholds)


def operating_point(sizing, cell):
    for row in sizing["checks"]:
        if row["cell"] == cell and row["corner"] == CORNER and row["factor"] == 1.0:
            return row
    raise MismatchError(f"the sizing has no operating point of {cell} at {CORNER}, 1 I0")


def array_units(cell, sizing):
    """(inputs, references): the units of M1 and M2, and of M3, of a transconductor, lower case."""
    inputs, references = [], []
    for device in netlist.devices(cell, sizing):
        if device.group[:2] in ("M1", "M2"):
            inputs.append(device.name.lower())
        elif device.group == "M3":
            references.append(device.name.lower())
    if not inputs or not references:
        raise MismatchError(f"{cell} has no M1, M2 and M3 units")
    return inputs, references


def array_deck(sizing, corner, cell, i0, variant, seed):
    """The thresholds of every M1, M2 and M3 unit of a transconductor at the sizer's operating point, its inputs and
    VB at VCM, its outputs held there and VBP from an ideal diode."""
    point = operating_point(sizing, cell)
    nets = {"VL": "in", "VR": "in", "VB": "in", "VBP": "vbp", "VDD": "vdd", "VSS": "vss"}
    nets.update({port: "vbp" for port in netlist.PORTS[cell] if port.startswith("CM")})
    nets.update({port: port.lower() for port in netlist.PORTS[cell] if port.startswith("OUT")})
    inputs, references = array_units(cell, sizing)
    source = sizing["devices"]["src"]
    return spice.render("mc_array.sp", cell=cell, corner=corner.name, seed=seed,
                        header=header(corner, variant, seed), netlist=netlist.subckt(cell, sizing), vdd=corner.vdd,
                        vcm=sizing["vcm"], i0=i0, pmodel=kit.PFET, model=kit.NFET, src_w=source["w"],
                        src_l=source["l"], src_units=int(source["units"]), ideal=IDEAL,
                        nets=[nets[port] for port in netlist.PORTS[cell]],
                        held=[port.lower() for port in netlist.PORTS[cell] if port.startswith("OUT")],
                        vs=point["vs"], x=point["x"], units=[(unit, f"x{unit}") for unit in inputs + references])


def source_copy(cell, sizing):
    """The units of the I0 source MS of a transconductor as a subcircuit of its own, ports X, VBP and VDD."""
    names = {f"X{device.name}" for device in netlist.devices(cell, sizing) if device.group == "MS"}
    lines = [line for line in netlist.subckt(cell, sizing).splitlines() if line.split()[:1] and
             line.split()[0] in names]
    if len(lines) != len(names) or not lines:
        raise MismatchError(f"the netlist of {cell} does not list the units of MS")
    return "\n".join([f".subckt ms_{cell} X VBP VDD", *lines, f".ends ms_{cell}"]) + "\n"


def transconductors(sizing):
    """(name, cell, input node) of every transconductor, in the order of the connection rows."""
    found = {}
    for row in sizing["ladder"]["connections"]:
        found.setdefault(row["transconductor"], (row["cell"], row["input"]))
    return [(name, cell, source) for name, (cell, source) in found.items()]


def bias_deck(sizing, corner, i0, variant, seed):
    """The bias cell with an ideal I0 into IBIAS, its sourced outputs into ideal load diodes and VBP on a copy of the
    MS units of every transconductor, each drain at the X of its cell."""
    cells = dict.fromkeys(cell for _, cell, _ in transconductors(sizing))
    text = netlist.subckt("bias", sizing) + "".join(source_copy(cell, sizing) for cell in cells)
    outputs = {pin: f"{pin.lower()}_s" for pin in netlist.BIAS_OUTPUTS}
    nets = [outputs.get(port, port.lower()) for port in netlist.PORTS["bias"]]
    sources = [(name, cell, operating_point(sizing, cell)["x"]) for name, cell, _ in transconductors(sizing)]
    return spice.render("mc_bias.sp", corner=corner.name, seed=seed, header=header(corner, variant, seed),
                        netlist=text, vdd=corner.vdd, i0=i0, nets=nets, loads=bias.loads(sizing), nmodel=kit.NFET,
                        ideal=IDEAL, sources=sources)


# runs

def checked(figures, wanted, where):
    """The wanted figures of a run; a missing or non-finite one fails."""
    found = {}
    for name in wanted:
        if name not in figures:
            raise MismatchError(f"{where} printed no {name}")
        value = figures[name]
        if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
            raise MismatchError(f"{where} gives {name} = {value!r}, not a finite number")
        found[name] = float(value)
    return found


def read_log(text, wanted, where):
    """The wanted figures of the text of an ngspice log."""
    try:
        figures = spice.parse(text)
    except spice.SpiceError as error:
        raise MismatchError(f"{where}: {error}") from error
    return checked(figures, wanted, where)


def simulate(deck, folder, wanted, where):
    try:
        figures = spice.run(deck, folder, name="run")
    except spice.SpiceError as error:
        raise MismatchError(f"{where}: {error}") from error
    return checked(figures, wanted, where)


class Study:
    """The benches of one study: the cells, currents and seeds of every run."""

    def __init__(self, sizing, corner, i0, samples, seed):
        if isinstance(samples, bool) or not isinstance(samples, int) or samples < MINIMUM_SAMPLES:
            raise MismatchError(f"{samples!r} samples are too few; a sigma needs at least {MINIMUM_SAMPLES}")
        self.sizing, self.corner, self.i0, self.samples, self.seed = sizing, corner, i0, samples, seed
        self.input_cell = netlist.TOP_DIVIDERS["IN"][0]
        self.input_it = sizing["dividers"]["input"]["ratio"] * i0
        self.averager_it = vbdiv.it_current(sizing, NODE, CORNER, 1.0)[1]
        self.nic = dividers.NODE_CELLS[NODE]
        self.cells = transconductors(sizing)
        self.array_cells = list(dict.fromkeys(cell for _, cell, _ in self.cells))
        # each transconductor of a cell, and each one fed by an averager, takes a block of seeds of its own
        self.averaged = [name for name, _, source in self.cells if source in netlist.FAST]
        self.fed = [name for name, _, source in self.cells if source not in netlist.FAST]
        if len(self.fed) != 1:
            raise MismatchError(f"{', '.join(self.fed) or 'no transconductor'} takes VB from the input divider, "
                                "where exactly one is wanted")

    def seeds(self, count=1):
        return list(range(self.seed, self.seed + count * self.samples))

    def block(self, names, name):
        start = self.seed + names.index(name) * self.samples
        return list(range(start, start + self.samples))

    def array_names(self, cell):
        return [name for name, each, _ in self.cells if each == cell]

    def runs(self):
        found = [Run("divider", NOMINAL, None), Run("averager", NOMINAL, None), Run("bias", NOMINAL, None)]
        found += [Run("divider", variant, seed) for variant in VARIANTS for seed in self.seeds()]
        found += [Run("averager", variant, seed) for variant in VARIANTS
                  for seed in self.seeds(len(self.averaged))]
        for cell in self.array_cells:
            found.append(Run(cell, NOMINAL, None))
            found += [Run(cell, "all", seed) for seed in self.seeds(len(self.array_names(cell)))]
        found += [Run("bias", "all", seed) for seed in self.seeds()]
        return found

    def deck(self, run):
        sizing, corner = self.sizing, self.corner
        if run.bench == "divider":
            return vb_deck(sizing, corner, self.input_cell, self.input_it, run.variant, run.seed)
        if run.bench == "averager":
            return vb_deck(sizing, corner, netlist.AVERAGER, self.averager_it, run.variant, run.seed, self.nic)
        if run.bench == "bias":
            return bias_deck(sizing, corner, self.i0, run.variant, run.seed)
        return array_deck(sizing, corner, run.bench, self.i0, run.variant, run.seed)

    def wanted(self, run):
        if run.bench in ("divider", "averager"):
            cell = self.input_cell if run.bench == "divider" else netlist.AVERAGER
            pairs, _ = groups(cell, self.sizing)
            return ["vb_error"] + [f"{device.name.lower()}.vth" for device in netlist.devices(cell, self.sizing)
                                   if device.group in pairs]
        if run.bench == "bias":
            return ([f"{name}.current" for name, _, _ in self.cells]
                    + [f"{pin.lower()}.current" for pin in netlist.BIAS_OUTPUTS])
        inputs, references = array_units(run.bench, self.sizing)
        return [f"{unit}.vth" for unit in inputs + references]

    def run(self, folder, workers):
        folder = Path(folder)

        def one(run):
            place = folder / run.bench / (run.variant if run.seed is None else f"{run.variant}_{run.seed}")
            where = f"the {run.bench} run ({run.variant}{'' if run.seed is None else f', seed {run.seed}'})"
            return run, simulate(self.deck(run), place, self.wanted(run), where)
        return dict(spice.parallel(one, self.runs(), workers))


# figures

def worst(values):
    """The index of the value of the greatest magnitude; of equal magnitudes the first."""
    if not len(values):
        raise MismatchError("no values to pick the worst of")
    best = 0
    for index, value in enumerate(values):
        if abs(value) > abs(values[best]):
            best = index
    return best


def summary(values, seeds, where):
    """Mean, sample standard deviation and the worst sample of a figure over its samples."""
    values = list(values)
    if len(values) != len(seeds):
        raise MismatchError(f"{where} has {len(values)} values for {len(seeds)} seeds")
    if len(values) < MINIMUM_SAMPLES:
        raise MismatchError(f"{where} has {len(values)} samples; a sigma needs at least {MINIMUM_SAMPLES}")
    for seed, value in zip(seeds, values):
        if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
            raise MismatchError(f"{where} is {value!r} at seed {seed}, not a finite number")
    array = np.asarray(values, float)
    index = worst(values)
    return {"mean": float(array.mean()), "sigma": float(array.std(ddof=1)), "worst": float(values[index]),
            "seed": seeds[index], "count": len(values), "values": [float(value) for value in values],
            "seeds": list(seeds)}


def threshold_offset(figures, nominal, inputs, references):
    """The threshold shift of the M3 units against that of the M1 and M2 units, each a mean over its units."""
    def shift(units):
        return sum(figures[f"{unit}.vth"] - nominal[f"{unit}.vth"] for unit in units) / len(units)
    return shift(references) - shift(inputs)


def gm_error(vb, threshold, current, vov):
    """The relative Gm error of a cell from its VB error against its wires' mean, the threshold of M3 against M1 and
    M2 and the I0 ratio (each as a fraction)."""
    return (threshold - vb) / vov + current / 2


def figures(study, results):
    """Every figure of the study per sample, keyed by name, with the nominal ones."""
    sizing = study.sizing
    found, nominal = {}, {}
    for bench in ("divider", "averager"):
        nominal[bench] = results[Run(bench, NOMINAL, None)]["vb_error"]
        count = 1 if bench == "divider" else len(study.averaged)
        for variant in VARIANTS:
            found[(bench, variant)] = [results[Run(bench, variant, seed)]["vb_error"]
                                       for seed in study.seeds(count)]
    for cell in study.array_cells:
        inputs, references = array_units(cell, sizing)
        reference = results[Run(cell, NOMINAL, None)]
        found[(cell, "dvt")] = [threshold_offset(results[Run(cell, "all", seed)], reference, inputs, references)
                                for seed in study.seeds(len(study.array_names(cell)))]
    base = results[Run("bias", NOMINAL, None)]
    for name, _, _ in study.cells:
        nominal[("current", name)] = base[f"{name}.current"] / study.i0 - 1
        found[("current", name)] = [results[Run("bias", "all", seed)][f"{name}.current"] / study.i0 - 1
                                    for seed in study.seeds()]
    for pin in netlist.BIAS_OUTPUTS:
        key = f"{pin.lower()}.current"
        if not base[key] > 0:
            raise MismatchError(f"{pin} of the bias cell delivers {base[key]:g} A without mismatch")
        found[("output", pin)] = [results[Run("bias", "all", seed)][key] / base[key] - 1 for seed in study.seeds()]
    return found, nominal


def errors(study, found, nominal, vov):
    """The relative Gm error of every transconductor in every sample, in total and from each contributor alone. The
    VB errors and I0 ratios enter less their values without mismatch, which the nominal model already holds."""
    samples = []
    for index in range(study.samples):
        sample = {}
        for name, cell, source in study.cells:
            if name in study.fed:
                vb = found[("divider", "all")][index] - nominal["divider"]
                kind = "input divider VB"
            else:
                seeds = study.block(study.averaged, name)
                vb = found[("averager", "all")][seeds[index] - study.seed] - nominal["averager"]
                kind = "averager VB"
            seeds = study.block(study.array_names(cell), name)
            threshold = found[(cell, "dvt")][seeds[index] - study.seed]
            current = found[("current", name)][index] - nominal[("current", name)]
            parts = {contributor: 0.0 for contributor in CONTRIBUTORS}
            parts[kind] = gm_error(vb, 0.0, 0.0, vov)
            parts["array dVt"] = gm_error(0.0, threshold, 0.0, vov)
            parts["I0 ratio"] = gm_error(0.0, 0.0, current, vov)
            sample[name] = {"total": gm_error(vb, threshold, current, vov), **parts}
        samples.append(sample)
    return samples


# ladder

def model(sized, corner, i0, folder, workers):
    """The predictor's ladder model of a corner at i0 and the Gm of its cells there."""
    folder = Path(folder)
    parts = {"unit": lambda: predict.unit_capacitance(sized, corner, folder / "unit"),
             "nodes": lambda: predict.node_figures(sized, corner, i0, folder / "nodes"),
             "cells": lambda: predict.transfers(sized, corner, i0, folder / "transfers"),
             "gm": lambda: predict.cells(sized, corner, i0, folder / "gm")["gm"]}
    measured = dict(zip(parts, spice.parallel(lambda part: parts[part](), list(parts), workers)))
    parasitics, fractions, transfers = predict.curves(measured, measured["gm"])
    return predict.network(sized["ladder"], measured["unit"], parasitics, fractions, transfers), measured["gm"]


def ladder(network, gm, entry, samples):
    """The gain at the reference frequency (dB) and the band edge (as a fraction) of every sample, each relative to
    the nominal model; samples are mappings of transconductor to relative Gm error."""
    ripple, stop_edge = predict.row_definition(entry)
    at = [predict.REFERENCE]
    gain = float(predict.gain(network, gm, at)[0])
    edge = predict.edge(network, gm, ripple, stop_edge)
    gains, edges = [], []
    for sample in samples:
        scaled = predict.scaled(network, entry, sample)
        gains.append(float(predict.gain(scaled, gm, at)[0]) - gain)
        edges.append(predict.edge(scaled, gm, ripple, stop_edge) / edge - 1)
    return {"gain": gain, "edge": edge, "gains": gains, "edges": edges}


def ladder_runs(network, gm, entry, samples):
    """The ladder with every contributor, then with each alone."""
    found = {}
    for contributor in ("total",) + CONTRIBUTORS:
        found[contributor] = ladder(network, gm, entry, [{name: parts[contributor] for name, parts in sample.items()}
                                                         for sample in samples])
    return found


# transistor level

def _number(text, where):
    try:
        value = float(text)
    except (TypeError, ValueError):
        raise MismatchError(f"{where}: {text!r} is not a number") from None
    if not math.isfinite(value):
        raise MismatchError(f"{where}: {text!r} is not finite")
    return value


def read_values(path):
    """The rows of a signoff values.csv as {(row, where): (value, netlist)}."""
    path = Path(path)
    try:
        lines = path.read_text().splitlines()
    except (OSError, UnicodeDecodeError) as error:
        raise MismatchError(f"no readable values file {path}: {getattr(error, 'strerror', None) or error}") from error
    if not lines or next(csv.reader(lines[:1])) != VALUES_HEADER:
        raise MismatchError(f"{path} does not begin with the header {','.join(VALUES_HEADER)}")
    found = {}
    for number, fields in enumerate(csv.reader(lines[1:]), start=2):
        if len(fields) != len(VALUES_HEADER):
            raise MismatchError(f"{path} line {number} has {len(fields)} fields, not {len(VALUES_HEADER)}")
        row, where, value, _, used = fields
        if (row, where) in found:
            raise MismatchError(f"{path} line {number} repeats {row} at {where}")
        found[(row, where)] = (_number(value, f"{path} line {number}"), used)
    return found


def signed_gain(sweep, prototype_db):
    try:
        frequency, gain = acmeasure.read_sweep(sweep)
        return acmeasure.gain_at(frequency, gain, predict.REFERENCE) - prototype_db
    except acmeasure.AcMeasureError as error:
        raise MismatchError(str(error)) from error


def transistor_level(run, sizing):
    """The signed gain error (dB) and band edge (Hz) of every mismatch sample at tt of the ac bench in a signoff run
    folder, with the band edge without mismatch. The values file gives gain_error_db as a magnitude only, so the sign
    is taken from the sample's own sweep, whose magnitude must give the printed figure."""
    run = Path(run)
    if not run.is_dir():
        raise MismatchError(f"no run folder {run}: run `signoff run signoff/lpf3.toml` first, or give the --out "
                            "folder of `signoff sim signoff/lpf3.toml ac --corner tt --samples 40`")
    values = read_values(run / "spec" / "values.csv")
    samples = {}
    for (row, where), (value, used) in values.items():
        match = SAMPLE.fullmatch(where)
        if row in (GAIN_ROW, EDGE_ROW) and match:
            samples.setdefault(int(match[1]), {})[row] = (value, used)
    if (EDGE_NOMINAL, CORNER) not in values:
        raise MismatchError(f"{run} gives no {EDGE_NOMINAL} at {CORNER}")
    numbers = sorted(samples)
    if numbers != list(range(1, len(numbers) + 1)):
        raise MismatchError(f"{run} gives the samples {numbers[:5]}..., not 1 to {len(numbers)}")
    if len(numbers) < MINIMUM_SAMPLES:
        raise MismatchError(f"{run} holds {len(numbers)} mismatch samples at {CORNER}; a sigma needs at least "
                            f"{MINIMUM_SAMPLES}")
    prototype_db = acmeasure.prototype_gain_db(bench.stored_prototype(sizing), sizing["spec"]["band_edge"])
    gains, edges, used = [], [], set()
    for number in numbers:
        figures = samples[number]
        missing = [row for row in (GAIN_ROW, EDGE_ROW) if row not in figures]
        if missing:
            raise MismatchError(f"{run} gives no {', '.join(missing)} of {CORNER} sample {number}")
        sweep = run / "spec" / "ac" / f"{CORNER}_sample_{number}" / "ac" / "ac.txt"
        signed = signed_gain(sweep, prototype_db)
        printed = figures[GAIN_ROW][0]
        if abs(abs(signed) - printed) > SAME_GAIN:
            raise MismatchError(f"the sweep of sample {number} gives a gain error of {signed:+.6f} dB, against the "
                                f"{printed:g} dB of the values file")
        gains.append(signed)
        edges.append(figures[EDGE_ROW][0])
        used |= {figures[GAIN_ROW][1], figures[EDGE_ROW][1]}
    return {"run": run, "gains": gains, "edges": edges, "edge": values[(EDGE_NOMINAL, CORNER)][0],
            "seeds": numbers, "netlist": ", ".join(sorted(used))}


def agreement(value, reference, tolerance, what):
    """(ratio, met) of a figure against a reference figure."""
    if not (math.isfinite(value) and math.isfinite(reference) and reference > 0):
        raise MismatchError(f"{what}: {value!r} against {reference!r} can't be compared")
    ratio = value / reference
    return ratio, abs(ratio - 1) <= tolerance


# hand value

def kit_files(corner):
    """The model files that the mismatch section of a corner includes, by name."""
    found = {}
    for line in kit.models(corner, mismatch=True).splitlines():
        if line.startswith(".include "):
            path = Path(line.split(None, 1)[1])
            found[path.name] = path
    for name in ("models_global.spice", "models_fet.spice"):
        if name not in found:
            raise MismatchError(f"the kit's mismatch section of {corner.name} includes no {name}")
    return found


def evaluate(expression, names):
    """An arithmetic expression of the model files over names."""
    def value(node):
        if isinstance(node, ast.Expression):
            return value(node.body)
        if isinstance(node, ast.Constant) and isinstance(node.value, (int, float)):
            return float(node.value)
        if isinstance(node, ast.Name) and node.id in names:
            return float(names[node.id])
        if isinstance(node, ast.BinOp) and type(node.op) in OPERATORS:
            return OPERATORS[type(node.op)](value(node.left), value(node.right))
        if isinstance(node, ast.UnaryOp) and isinstance(node.op, ast.USub):
            return -value(node.operand)
        raise MismatchError(f"{expression!r} is not an expression of {', '.join(names)}")
    try:
        return value(ast.parse(expression, mode="eval"))
    except SyntaxError as error:
        raise MismatchError(f"{expression!r} is not an expression: {error}") from error


def pelgrom(corner, model=kit.NFET):
    """(A, G, text of G) of the kit's threshold mismatch of a device, sigma = A G(w, l) / sqrt(w l mult) with w and
    l in um of one unit: A from models_global.spice times the section's mismatch_factor, and G the geometry factor
    that the device's delvto applies to its swx_vth."""
    files = kit_files(corner)
    section = kit.models(corner, mismatch=True)
    factor = re.search(rf"^\.param mismatch_factor\s*=\s*({NUMBER})\s*$", section, re.M)
    if not factor:
        raise MismatchError(f"the mismatch section of {corner.name} sets no mismatch_factor")
    text = files["models_global.spice"].read_text()
    match = re.search(rf"^\+\s*sw_mm_vth0_{model}\s*=\s*({NUMBER})", text, re.M)
    if not match:
        raise MismatchError(f"{files['models_global.spice']} sets no sw_mm_vth0_{model}")
    coefficient = float(match[1]) * float(factor[1])
    text = files["models_fet.spice"].read_text()
    block = re.search(rf"^\.subckt\s+{model}\s.*?^\.ends {model}\b", text, re.M | re.S)
    if not block:
        raise MismatchError(f"{files['models_fet.spice']} has no subcircuit {model}")
    term = (rf"sw_mm_vth0_{model}\*mismatch_factor\*MC_MM_SWITCH\*AGAUSS\(0,1\.0,1\)/sqrt\(l\*w\*mult\)")
    swx = re.search(r"^\+\s*swx_vth\s*=\s*\{(.*)\}\s*$", block[0], re.M)
    delvto = re.search(r"^\+\s*delvto\s*=\s*\{swx_vth\*(.*)\}\s*$", block[0], re.M)
    if not (swx and re.search(term, swx[1]) and delvto):
        raise MismatchError(f"the threshold mismatch of {model} is not of the form sw_mm_vth0 AGAUSS / "
                            "sqrt(l w mult) in swx_vth, times a geometry factor in delvto")
    geometry = delvto[1].strip()

    def scale(w, l):
        return evaluate(geometry, {"w": w, "l": l})
    return coefficient, scale, geometry


def device_sigma(sizing, cell, role, coefficient, scale):
    """The threshold sigma of one device of parallel and series units, each unit's area added."""
    size = sizing["devices"][role]
    w, l = netlist.snap(size["w"]), netlist.snap(size["l"])
    count = netlist.units(cell, role, size) * netlist.stack(size)
    return coefficient * scale(w, l) / math.sqrt(w * l * count)


def vb_coefficients(sizing):
    """The VB error of the averager against its wires' mean per threshold offset of each pair device, for the circuit
    as drawn. Pairs A and B with the diode sides on VB and a feed MPF from the diode MPD, the input drains on VDD and
    a replica pair MR1, MR2 feeding MPD: d = (dA2 - dA1 + dB2 - dB1) / 2 + dR1 - dR2. The same without a replica,
    MA1 and MB1 feeding MPD: d = (dA2 - dA1 + dB2 - dB1) / 2."""
    rows = {name: (drain, gate) for name, _, drain, gate, *_ in netlist.logical(netlist.AVERAGER, sizing)}
    diode = rows.get("MPD", (None, None))[0]
    feed = rows.get("MPF")
    drawn = (diode and rows["MPD"] == (diode, diode) and feed == ("VB", diode)
             and rows.get("MA2") == ("VB", "VB") and rows.get("MB2") == ("VB", "VB")
             and rows.get("MA1", (None, None))[1] == "VL" and rows.get("MB1", (None, None))[1] == "VR")
    half = {"MA1": -0.5, "MA2": 0.5, "MB1": -0.5, "MB2": 0.5}
    if drawn and rows["MA1"][0] == rows["MB1"][0] == "VDD" and rows.get("MR1") == ("VDD", "VB") \
            and rows.get("MR2") == (diode, "VB"):
        return {**half, "MR1": 1.0, "MR2": -1.0}
    if drawn and rows["MA1"][0] == rows["MB1"][0] == diode and "MR1" not in rows and "MR2" not in rows:
        return half
    raise MismatchError("the averager as drawn has no hand formula of its VB error: "
                        + "; ".join(f"{name} {drain}/{gate}" for name, (drain, gate) in rows.items()))


def hand(sizing, corner):
    """The sigma of the averager's VB from its pairs alone, by Pelgrom with the kit's coefficient and geometry."""
    coefficient, scale, geometry = pelgrom(corner)
    roles = {name: role for name, role, *_ in netlist.logical(netlist.AVERAGER, sizing)}
    coefficients = vb_coefficients(sizing)
    sigmas = {name: device_sigma(sizing, netlist.AVERAGER, roles[name], coefficient, scale) for name in coefficients}
    total = math.sqrt(sum((coefficients[name] * sigmas[name]) ** 2 for name in coefficients))
    role = roles["MA1"]
    size = sizing["devices"][role]
    return {"coefficient": coefficient, "geometry": geometry, "role": role, "w": size["w"], "l": size["l"],
            "units": netlist.units(netlist.AVERAGER, role, size) * netlist.stack(size),
            "scale": scale(netlist.snap(size["w"]), netlist.snap(size["l"])), "device": sigmas["MA1"],
            "factor": total / sigmas["MA1"], "sigma": total, "coefficients": coefficients}


def device_shifts(figures, nominal, sizing, cell):
    """The threshold shift of every logical device of the pairs, the mean over its units."""
    units = {}
    for device in netlist.devices(cell, sizing):
        key = f"{device.name.lower()}.vth"
        if key in figures:
            units.setdefault(device.group, []).append(figures[key] - nominal[key])
    return {name: sum(values) / len(values) for name, values in units.items()}


def hand_samples(sizing, results, seeds):
    """The VB error of the averager by the hand formula from the thresholds of each pairs-only run, against the one
    simulated, both less the nominal VB error."""
    coefficients = vb_coefficients(sizing)
    nominal = results[Run("averager", NOMINAL, None)]
    found = []
    for seed in seeds:
        figures = results[Run("averager", "pairs", seed)]
        shifts = device_shifts(figures, nominal, sizing, netlist.AVERAGER)
        missing = [name for name in coefficients if name not in shifts]
        if missing:
            raise MismatchError(f"the averager run of seed {seed} gives no threshold of {', '.join(missing)}")
        found.append((sum(coefficients[name] * shifts[name] for name in coefficients),
                      figures["vb_error"] - nominal["vb_error"]))
    return found


# budget

def budget_lines(study, summaries, gm, gain):
    """(figure, sigma, limit, unit) of every line of the plan's budget."""
    lines = [(f"VB of the input divider ({study.input_cell})", 1e3 * summaries[("divider", "all")]["sigma"],
              1e3 * VB_BUDGET, "mV"),
             (f"VB of each averager ({netlist.AVERAGER} of node {NODE})",
              1e3 * summaries[("averager", "all")]["sigma"], 1e3 * VB_BUDGET, "mV")]
    lines += [(f"dVt of the {cell} array", 1e3 * summaries[(cell, "dvt")]["sigma"], 1e3 * THRESHOLD_BUDGET, "mV")
              for cell in study.array_cells]
    lines += [(f"I0 ratio of {name}", 100 * summaries[("current", name)]["sigma"], CURRENT_BUDGET, "%")
              for name, _, _ in study.cells]
    lines += [(f"Gm of {name}", 100 * gm[name]["sigma"], GM_BUDGET, "%") for name, _, _ in study.cells]
    lines.append(("gain at 100 kHz", gain, GAIN_BUDGET, "dB"))
    return lines


def met(value, limit):
    return value <= limit


def verdict(passed):
    return "met" if passed else "missed"


# report

def _mv(value):
    return f"{1e3 * value:+.3f}"


def report(context):
    study, summaries, nominal = context["study"], context["summaries"], context["nominal"]
    hand_value, level, ladder_found = context["hand"], context["level"], context["ladder"]
    gm, command = context["gm"], context["command"]
    total = ladder_found["total"]
    gain_sigma = float(np.std(total["gains"], ddof=1))
    edge_sigma = 100 * float(np.std(total["edges"], ddof=1))
    n = study.samples
    lines = ["# Device Monte Carlo of the cells", "",
             f"This file is generated by `{command}` (cliffgm/mismatch.py), which writes it to {context['out']}. It is "
             "not edited by hand. doc/reports/mismatch.md is a copy made by `make mismatch`.", "",
             f"The cells of lpf3 are run at {CORNER} with the kit's mismatch models (section {CORNER}_mm), each "
             f"sample at a fixed seed, and without them at the same bias for the nominal figures. The kit varies "
             "only the threshold of each device, with a sigma of A / sqrt(w l mult) inside its device subcircuits. "
             "An instance that must stay ideal in a study deck gets mult=" + IDEAL + " appended, which removes its "
             "mismatch term and changes nothing else. The draws are taken per instance in netlist order, so one seed "
             "gives the same draws to a device whether its neighbours are held or not.", "",
             "| bench | circuit | samples (seeds) |", "|---|---|---|",
             f"| input divider | {study.input_cell} with VL = VR = VCM from ideal sources and an ideal It of "
             f"{study.input_it * 1e9:.1f} nA (the sized ratio times the I0 of i0.csv) | {n} "
             f"({study.seed} to {study.seed + n - 1}) |",
             f"| averager | {netlist.AVERAGER} of node {NODE} with the node's NIC divider {study.nic} on the same "
             f"wires and IT line, held free of mismatch, It = {study.averager_it * 1e9:.1f} nA | "
             f"{n * len(study.averaged)} ({study.seed} to {study.seed + n * len(study.averaged) - 1}) |"]
    for cell in study.array_cells:
        count = n * len(study.array_names(cell))
        lines.append(f"| {cell} array | {cell} with VB = VL = VR = VCM, outputs held at VCM, VBP from an ideal "
                     f"diode of src units at I0, VS and X set from the sizer's operating point | {count} "
                     f"({study.seed} to {study.seed + count - 1}) |")
    lines += [f"| bias cell | bias with an ideal I0 of {study.i0 * 1e6:.4f} uA into IBIAS, its outputs into ideal "
              "load diodes, and VBP on a copy of the MS units of each of "
              f"{', '.join(name for name, _, _ in study.cells)}, drain held at the sizer's X of its cell | {n} "
              f"({study.seed} to {study.seed + n - 1}) |", "",
              "The VB error of a divider or averager is V(VB) - VCM. It is run three times a seed: with every "
              "device varied, with the pairs alone (MA, MB, MR) and with the tails, feed and replica mirrors alone "
              "(MT, MP). The dVt of an array is the threshold shift of M3 against the mean shift of every unit of "
              "M1 and M2, each shift taken from the operating point against the run without mismatch. The I0 ratio "
              "of a cell is I(MS) / I0 - 1, and each IT and ICM output is given against its current without "
              f"mismatch. The worst sample is the one of the largest magnitude. The study took "
              f"{context['runs']} ngspice runs and {context['seconds']:.0f} s on {context['jobs']} workers.", "",
              "## Contributors", "",
              "| figure | without mismatch | mean | sigma | worst (seed) | samples |", "|---|---|---|---|---|---|"]
    for bench, title in (("divider", f"input divider {study.input_cell}"), ("averager", "averager")):
        for variant in VARIANTS:
            entry = summaries[(bench, variant)]
            lines.append(f"| {title} VB, {'all devices' if variant == 'all' else variant + ' only'} (mV) | "
                         f"{_mv(nominal[bench])} | {_mv(entry['mean'])} | {1e3 * entry['sigma']:.3f} | "
                         f"{_mv(entry['worst'])} ({entry['seed']}) | {entry['count']} |")
    for cell in study.array_cells:
        entry = summaries[(cell, "dvt")]
        lines.append(f"| {cell} array dVt (mV) | 0 | {_mv(entry['mean'])} | {1e3 * entry['sigma']:.3f} | "
                     f"{_mv(entry['worst'])} ({entry['seed']}) | {entry['count']} |")
    for name, _, _ in study.cells:
        entry = summaries[("current", name)]
        lines.append(f"| I0 ratio of {name} (%) | {100 * nominal[('current', name)]:+.3f} | "
                     f"{100 * entry['mean']:+.3f} | {100 * entry['sigma']:.3f} | {100 * entry['worst']:+.3f} "
                     f"({entry['seed']}) | {entry['count']} |")
    for pin in netlist.BIAS_OUTPUTS:
        entry = summaries[("output", pin)]
        lines.append(f"| {pin} against its nominal (%) | 0 | {100 * entry['mean']:+.3f} | {100 * entry['sigma']:.3f} "
                     f"| {100 * entry['worst']:+.3f} ({entry['seed']}) | {entry['count']} |")

    vov = study.sizing["corners"][CORNER]["vov"]
    lines += ["", "## Gm of each cell", "",
              "A VB error d of the divider or averager that feeds a cell lowers the overdrive of its input pair, and a "
              "threshold of M3 above that of M1 and M2 raises it, because the loop of M3 and M4 holds M3 at I0. The "
              f"relative Gm error of a sample is therefore (dVt - d) / Vov + (I0 ratio) / 2, with Vov = "
              f"{vov * 1e3:.1f} mV at {CORNER}. d and the I0 ratio enter less their values without mismatch, which "
              f"the predictor's nominal model already holds. Sample k (1 to {n}) takes seed {study.seed} + k - 1 of "
              "the input divider, the gmcell_1out array and the bias cell, which feeds all four cells. T1, TL and "
              f"T3 take the seeds {study.seed} + k - 1, {study.seed + n} + k - 1 and {study.seed + 2 * n} + k - 1 of "
              "the averager and of the gmcell_2out array, so no two cells share a draw.", "",
              "| cell | VB from | sigma of d / Vov (%) | sigma of dVt / Vov (%) | sigma of I0 ratio / 2 (%) | "
              "sigma of Gm (%) | worst Gm (%, sample) |", "|---|---|---|---|---|---|---|"]
    for name, _, source in study.cells:
        entry = gm[name]
        kind = "input divider VB" if name in study.fed else "averager VB"
        lines.append(f"| {name} | {'input divider' if name in study.fed else 'averager'} | "
                     f"{100 * entry['parts'][kind]:.3f} | {100 * entry['parts']['array dVt']:.3f} | "
                     f"{100 * entry['parts']['I0 ratio']:.3f} | {100 * entry['sigma']:.3f} | "
                     f"{100 * entry['worst']:+.3f} ({entry['seed'] - study.seed + 1}) |")

    lines += ["", "## Ladder", "",
              f"The predictor's model of the ladder is built once at {CORNER} at the I0 of i0.csv "
              f"({study.i0 * 1e6:.4f} uA), from the MIM unit, the admittance of every node and the transconductance "
              "of every output pair over frequency measured by ngspice, at the Gm of its cells there "
              f"({context['gm_model'] * 1e6:.3f} uS). Its gain at {predict.REFERENCE / 1e3:g} kHz is "
              f"{total['gain']:.4f} dB and its band edge {total['edge'] / 1e3:.1f} kHz. Each sample multiplies every "
              "output pair of a transconductor by 1 plus that cell's Gm error. The gain and edge are given against "
              "the nominal model, and the share of a contributor is its variance of the gain over the variance "
              f"with every contributor. Over {n} samples the shares need not add up to 100 %.", "",
              "| contributors | sigma of gain (dB) | share of gain variance | worst gain (dB, sample) | "
              "sigma of edge (%) | worst edge (%, sample) |", "|---|---|---|---|---|---|"]
    for contributor in ("total",) + CONTRIBUTORS:
        entry = ladder_found[contributor]
        sigma = float(np.std(entry["gains"], ddof=1))
        share = sigma ** 2 / gain_sigma ** 2 if gain_sigma > 0 else math.nan
        gain_index, edge_index = worst(entry["gains"]), worst(entry["edges"])
        lines.append(f"| {'all' if contributor == 'total' else contributor + ' alone'} | {sigma:.4f} | "
                     f"{100 * share:.0f} % | {entry['gains'][gain_index]:+.4f} ({gain_index + 1}) | "
                     f"{100 * float(np.std(entry['edges'], ddof=1)):.3f} | "
                     f"{100 * entry['edges'][edge_index]:+.3f} ({edge_index + 1}) |")

    level_gain = float(np.std(level["gains"], ddof=1))
    level_edge = 100 * float(np.std(level["edges"], ddof=1)) / level["edge"]
    gain_ratio, gain_agrees = agreement(gain_sigma, level_gain, LADDER_AGREEMENT, "the gain sigma")
    edge_ratio, edge_agrees = agreement(edge_sigma, level_edge, LADDER_AGREEMENT, "the edge sigma")
    lines += ["", "## Transistor level", "",
              f"The ac bench's mismatch samples of the lpf3 netlist ({level['netlist']}) are read from "
              f"{level['run']}, {len(level['gains'])} samples at {CORNER}. Its gain_error_db is a magnitude, so the "
              f"signed gain at {predict.REFERENCE / 1e3:g} kHz less the prototype's is read from the sweep in each "
              "sample's folder, and its magnitude must give the printed figure. Its band edge is taken against the "
              f"bench's band edge without mismatch ({level['edge'] / 1e3:.1f} kHz). The draws of the bench are not "
              "those of the cell runs, so only the sigmas are compared. They must agree within "
              f"{100 * LADDER_AGREEMENT:g} %.", "",
              "| figure | ladder model | transistor level | ratio | within 25 % |", "|---|---|---|---|---|",
              f"| sigma of gain (dB) | {gain_sigma:.4f} | {level_gain:.4f} | {gain_ratio:.2f} | "
              f"{'agrees' if gain_agrees else 'does not agree'} |",
              f"| sigma of band edge (%) | {edge_sigma:.3f} | {level_edge:.3f} | {edge_ratio:.2f} | "
              f"{'agrees' if edge_agrees else 'does not agree'} |"]

    simulated = summaries[("averager", "pairs")]["sigma"]
    hand_ratio, hand_agrees = agreement(hand_value["sigma"], simulated, HAND_AGREEMENT, "the hand sigma")
    residual = math.sqrt(sum((hand_d - simulated_d) ** 2 for hand_d, simulated_d in context["hand_samples"])
                         / len(context["hand_samples"]))
    terms = " + ".join(f"{value:+g} d{name}" for name, value in hand_value["coefficients"].items())
    lines += ["", "## Hand value", "",
              f"The kit gives one nfet_01v8 unit a threshold sigma of A G(w, l) / sqrt(w l), with A = "
              f"{hand_value['coefficient'] * 1e3:.3f} mV um (sw_mm_vth0 of models_global.spice) and G = "
              f"{hand_value['geometry']} from the delvto of its subcircuit, w and l in um. A pair device of the "
              f"averager ({hand_value['role']}) is {hand_value['units']} units of {hand_value['w']:g} x "
              f"{hand_value['l']:g} um, so G = {hand_value['scale']:.4f} and its sigma is "
              f"{hand_value['device'] * 1e3:.3f} mV. For the averager as drawn, VB - mean = {terms}, each d the "
              f"threshold offset of a device, so the pairs alone give {hand_value['factor']:.3f} times the sigma of "
              f"one device, {hand_value['sigma'] * 1e3:.3f} mV. Applied to the thresholds that each pairs-only run "
              f"reports, the formula gives the simulated VB to {residual * 1e3:.3f} mV rms.", "",
              "| figure | hand | simulated, pairs only | ratio | within 30 % |", "|---|---|---|---|---|",
              f"| sigma of the averager's VB (mV) | {hand_value['sigma'] * 1e3:.3f} | {simulated * 1e3:.3f} | "
              f"{hand_ratio:.2f} | {'agrees' if hand_agrees else 'does not agree'} |"]

    lines += ["", "## Budget", "",
              "Every line is the sigma of its figure against the plan's budget.", "",
              "| figure | sigma | budget | status |", "|---|---|---|---|"]
    for name, value, limit, unit in context["budget"]:
        lines.append(f"| {name} | {value:.3f} {unit} | {limit:g} {unit} | {verdict(met(value, limit))} |")
    lines.append("")
    return "\n".join(lines)


# command

def command(arguments):
    return (f"{PROG} --sizing {arguments.sizing} --i0 {arguments.i0} --samples {arguments.samples} "
            f"--seed {arguments.seed} --run {arguments.run} --out {arguments.out}")


def gm_summaries(study, samples):
    found = {}
    for name, _, _ in study.cells:
        totals = [sample[name]["total"] for sample in samples]
        entry = summary(totals, study.seeds(), f"the Gm error of {name}")
        entry["parts"] = {contributor: float(np.std([sample[name][contributor] for sample in samples], ddof=1))
                          for contributor in CONTRIBUTORS}
        found[name] = entry
    return found


def study_figures(study, results):
    found, nominal = figures(study, results)
    summaries = {}
    for key, values in found.items():
        bench = key[0]
        count = (len(study.averaged) if bench == "averager"
                 else len(study.array_names(bench)) if bench in study.array_cells else 1)
        summaries[key] = summary(values, study.seeds(count), " ".join(key))
    return found, nominal, summaries


def main(argv=None):
    parser = argparse.ArgumentParser(prog=PROG, description="the device Monte Carlo of the cells of lpf3, fed into "
                                                            "the predictor's ladder model")
    parser.add_argument("--sizing", default="build/lpf3/sizing.json")
    parser.add_argument("--i0", default="build/lpf3/i0.csv")
    parser.add_argument("--samples", type=int, default=SAMPLES)
    parser.add_argument("--seed", type=int, default=SEED)
    parser.add_argument("--jobs", type=int, default=JOBS)
    parser.add_argument("--run", default=RUN, help="the signoff run folder with the ac bench's mismatch samples")
    parser.add_argument("--out", default="build/lpf3/mismatch.md")
    arguments = parser.parse_args(argv)
    start = time.monotonic()
    try:
        if arguments.jobs < 1:
            raise MismatchError(f"--jobs {arguments.jobs} runs nothing")
        sized = flow.load(arguments.sizing)
        level = transistor_level(arguments.run, sized)
        corner = kit.corner(CORNER)
        i0 = predict.read_i0(arguments.i0, CORNER)
        study = Study(sized, corner, i0, arguments.samples, arguments.seed)
        folder = Path(arguments.out).parent / "mismatch"
        results = study.run(folder, arguments.jobs)
        found, nominal, summaries = study_figures(study, results)
        vov = sized["corners"][CORNER]["vov"]
        samples = errors(study, found, nominal, vov)
        gm = gm_summaries(study, samples)
        network, gm_model = model(sized, corner, i0, folder / "model", arguments.jobs)
        ladder_found = ladder_runs(network, gm_model, sized["ladder"], samples)
        gain_sigma = float(np.std(ladder_found["total"]["gains"], ddof=1))
        context = {"study": study, "summaries": summaries, "nominal": nominal, "gm": gm, "ladder": ladder_found,
                   "gm_model": gm_model, "level": level, "hand": hand(sized, corner),
                   "hand_samples": hand_samples(sized, results, study.seeds(len(study.averaged))),
                   "budget": budget_lines(study, summaries, gm, gain_sigma), "command": command(arguments),
                   "out": arguments.out, "runs": len(results), "jobs": arguments.jobs,
                   "seconds": time.monotonic() - start}
        text = report(context)
    except (MismatchError, predict.PredictError, spice.SpiceError, sizingfile.SizingFileError, kit.KitError,
            netlist.NetlistError, acmeasure.AcMeasureError, dividers.DividerError) as error:
        print(f"cliffgm.mismatch: {' '.join(str(error).split())}", file=sys.stderr)
        return 1
    out = Path(arguments.out)
    out.parent.mkdir(parents=True, exist_ok=True)
    out.write_text(text)
    for name, value, limit, unit in context["budget"]:
        print(f"{verdict(met(value, limit))}: sigma of {name} {value:.3f} {unit}, budget {limit:g} {unit}")
    print(f"wrote {out}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
