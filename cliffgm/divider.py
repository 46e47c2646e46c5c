import copy
import functools
from pathlib import Path

import numpy as np

from cliffgm import kit, netlist, pending, sizingfile, spice
from cliffgm import sizing as transconductors

# the search's geometry of every divider transistor, and the tails and feed of every divider
DEVICES = {
    "div": {"type": "nfet", "w": 0.42, "l": 16.0, "units": 2, "stack": 3},
    "div1": {"type": "nfet", "w": 0.42, "l": 12.0, "units": 2, "stack": 3},
    "dtail": {"type": "nfet", "w": 4.0, "l": 4.0, "units": 2},
    # wide and short, so that the PMOS diode leaves the drains of MR1 and MR2 high enough at 1.62 V and cold
    "dfeed": {"type": "pfet", "w": 16.0, "l": 4.0, "units": 2},
    # the input divider: units wide enough to match, long enough for moderate inversion at its It, and a feed wide
    # and short like the averager's, so that its diode leaves the input-side drains high at 1.62 V and cold
    "idiv": {"type": "nfet", "w": 1.2, "l": 7.7, "units": 2, "stack": 6},
    "itail": {"type": "nfet", "w": 4.0, "l": 4.0, "units": 4},
    "ifeed": {"type": "pfet", "w": 12.0, "l": 4.0, "units": 32},
}
# unit lengths and stack counts that a divider transistor may take; a 0.42 x 20 um unit fails at ss_hot
UNIT_LENGTHS = (8.0, 10.0, 12.0, 14.0, 16.0)
STACKS = (1, 2, 3, 4, 5, 6)
PARALLEL = 2
WINDOW = (0.0, 0.01)
# the NIC is set so that the least wire conductance over the corners sits this far above zero, never below it
FLOOR = 0.001
GM_ID_TYPICAL = 10.0
GM_ID_LIMIT = 16.0
# the geometry search aims this far under GM_ID_TYPICAL, because the solved ratio moves gm a little
GM_ID_AIM = 9.7
VB_ERROR = 2e-3
VDS_MARGIN = transconductors.VDS_MARGIN
CURRENT_FACTORS = transconductors.CURRENT_FACTORS
FREQUENCY = 1e3
DRIVE = 0.5
SERVO = 1e7
# a stand-in servo that leaves more than this share of I0 on the wires, or drives its gate off the supplies, is at
# its rail
IMBALANCE = 0.01
RATIO_BRACKET = (0.04, 0.25)
# the plain divider only loads the node with its gates, so its bias barely matters
PLAIN_RATIO = 0.1
RATIO_LIMITS = (0.005, 1.0)
INPUT_RATIOS = (0.016, 0.02, 0.025, 0.032, 0.04, 0.05, 0.063, 0.08, 0.1, 0.125, 0.16, 0.2, 0.25)
INPUT_SWING = 0.1
# the frequency of the THD row's tone; VB must follow the input common mode there, which bounds It from below
TONE = 1e5
FOLLOW = 2 ** -0.5
ITERATIONS = 10
TOLERANCE = 2e-4
STACK_ITERATIONS = 12
IMPEDANCE_AGREEMENT = 0.15
GRID_AGREEMENT = 1e-9
# -4/gm of the stored gm gives the stored hand value to the last bits of a double
HAND_AGREEMENT = 1e-9
# the figures and names of a node's row in the sizing file
NODE_FIGURES = ("node_p", "node_n", "net_p", "net_n", "vb_error", "gm", "id", "gm_id", "it", "margin",
                "margin_high", "imbalance", "servo")
NODE_NAMES = ("device", "device_high")

# driving output pairs of each node: (instance, cell, pair, crossed); the last entry is the cell whose input is the node
NODES = {
    "1": ([("tin", "gmcell_1out", 1, False), ("t1", "gmcell_2out", 1, True), ("tl", "gmcell_2out", 1, True)],
          ("t1", "gmcell_2out")),
    "L": ([("t1", "gmcell_2out", 2, False), ("t3", "gmcell_2out", 2, True)], ("tl", "gmcell_2out")),
    "3": ([("tl", "gmcell_2out", 2, False), ("t3", "gmcell_2out", 1, True)], ("t3", "gmcell_2out")),
    "pair": ([("ta", "gmcell_2out", 1, False)], None),
}
FILTER_NODES = ("1", "L", "3")
NODE_CELLS = {"1": "nicdiv1", "L": "nicdiv", "3": "nicdiv", "pair": "nicdiv"}
INPUT_CELL = netlist.INPUT_DIVIDER
# the node whose wires carry the output load of the specification
LOADED = "3"
NMOS = ("MA1", "MA2", "MB1", "MB2", "MR1", "MR2", "MTA", "MTB", "MTR", "MTD")
PMOS = ("MPF", "MPD")


class DividerError(RuntimeError):
    pass


def with_dividers(sizing):
    result = sizing.to_dict() if hasattr(sizing, "to_dict") else copy.deepcopy(sizing)
    for role, size in DEVICES.items():
        result["devices"].setdefault(role, copy.deepcopy(size))
    return result


def _wires(cell):
    return [port for port in netlist.PORTS[cell] if port.startswith("OUT")]


def bench(node):
    """Instances of the node bench: the driving pairs on NP and NN, the cell whose input is the node, held wires.

    T1 and T3 each drive the node that is their own input, so one instance can be both a driver and the load. The
    inputs of every cell are held at VCM, so the crossed pair of T1 or T3 is not a termination here, and the node
    keeps only its parasitic conductance. The load takes its VB from the divider, as in the filter.
    """
    drivers, load = NODES[node]
    nets, cells = {}, {}
    for name, cell, *_ in drivers + ([load] if load else []):
        if name in cells and cells[name] != cell:
            raise DividerError(f"node {node} names instance {name} as {cells[name]} and {cell}")
        if name not in cells:
            cells[name] = cell
            nets[name] = {"VL": "hold", "VR": "hold", "VB": "hold", "VBP": "vbp", "VDD": "vdd", "VSS": "vss"}
            nets[name].update({line: "vbp" for line in netlist.PORTS[cell] if line.startswith("CM")})
            nets[name].update({wire: f"{name}_{wire.lower()}" for wire in _wires(cell)})
    for name, cell, pair, crossed in drivers:
        plus, minus = ("nn", "np") if crossed else ("np", "nn")
        nets[name][f"OUT{pair}P"], nets[name][f"OUT{pair}N"] = plus, minus
        nets[name][f"CM{pair}"] = "cmnode"
    if load:
        nets[load[0]]["VB"] = "vbdiv"
    instances = [(name, cell, [nets[name][port] for port in netlist.PORTS[cell]]) for name, cell in cells.items()]
    held = [nets[name][wire] for name, cell in cells.items() for wire in _wires(cell)
            if nets[name][wire] not in ("np", "nn")]
    return instances, held


def _cells(node, divider):
    drivers, load = NODES[node]
    names = [cell for _, cell, *_ in drivers] + ([load[1]] if load else []) + [divider]
    return list(dict.fromkeys(names))


def role(cell):
    return netlist.ROLES[cell][0]


def devices(cell):
    """The transistors of a divider cell, NMOS first, as its margins name them."""
    names = [name for name, *_ in netlist.logical(cell, {})]
    return tuple(name for name in NMOS + PMOS if name in names)


def probes(cell, sizing):
    """(label, instance, model) of every device that the margins need, unit 0 of each, which sits at the drain of its
    stack, and of every unit of the first stack of MA1, from which the gm of the whole transistor is worked out."""
    found = [(name.lower(), f"x{name.lower()}_0", kit.PFET if name in PMOS else kit.NFET) for name in devices(cell)]
    found += [(f"ma1.u{step}", f"xma1_{step}", kit.NFET) for step in range(netlist.stack(sizing["devices"][role(cell)]))]
    return found


def stack_gm(units):
    """gm of a series stack from the small-signal figures of its units, drain first, with drain, source and bulk
    held: the currents of neighbouring units must agree at every inner node."""
    count = len(units)
    if not count:
        raise DividerError("a stack of no units")
    for unit in units:
        for key in ("gm", "gds", "gmbs"):
            if key not in unit or not np.isfinite(unit[key]):
                raise DividerError(f"a unit of the stack has no {key}")
    if count == 1:
        return units[0]["gm"]

    # unit k runs from node k (drain side) to node k + 1; nodes 1 to count - 1 are inner
    # its current is gm (1 - v_{k+1}) + gds (v_k - v_{k+1}) - gmbs v_{k+1} for 1 V on the gate
    matrix = np.zeros((count - 1, count - 1))
    vector = np.zeros(count - 1)
    for node in range(1, count):
        upper, lower = units[node - 1], units[node]
        row = node - 1
        # current of the upper unit into the node minus that of the lower unit out of it is zero
        matrix[row, row] -= upper["gm"] + upper["gds"] + upper["gmbs"]
        vector[row] -= upper["gm"]
        if node - 2 >= 0:
            matrix[row, node - 2] += upper["gds"]
        matrix[row, row] -= lower["gds"]
        vector[row] += lower["gm"]
        if node < count - 1:
            matrix[row, node] += lower["gds"] + lower["gm"] + lower["gmbs"]
    voltages = np.linalg.solve(matrix, vector)
    first = units[0]
    return float(first["gm"] * (1 - voltages[0]) - first["gds"] * voltages[0] - first["gmbs"] * voltages[0])


def transistor_gm(figures, sizing, cell):
    """gm and ID of one whole divider transistor (MA1, every parallel stack) from the probes of its first stack."""
    size = sizing["devices"][role(cell)]
    units = []
    for step in range(netlist.stack(size)):
        try:
            units.append({key: figures[f"ma1.u{step}.{key}"] for key in ("gm", "gds", "gmbs", "id")})
        except KeyError as error:
            raise DividerError(f"no operating point of unit {step} of MA1") from error
    parallel = int(size["units"])
    return parallel * stack_gm(units), parallel * units[0]["id"]


def stack_bench(sizing, cell, corner, current, folder):
    """gm of one whole divider transistor by .ac, diode-biased at VCM with its source fed by current."""
    size = sizing["devices"][role(cell)]
    deck = spice.render("stack.sp", header=kit.header(corner), corner=corner.name, model=kit.NFET, w=size["w"],
                        l=size["l"], units=int(size["units"]), stack=netlist.stack(size), vcm=sizing["vcm"],
                        current=current)
    return spice.run(deck, folder, wanted=("gm", "vs"))


def current_for(sizing, cell, corner, gm, folder):
    """The drain current at which one whole divider transistor has gm, by secant steps on log gm over log ID."""
    current, previous = gm / GM_ID_TYPICAL, None
    for index in range(STACK_ITERATIONS):
        found = stack_bench(sizing, cell, corner, current, Path(folder) / f"{index}")["gm"]
        if not found > 0:
            raise DividerError(f"the divider transistor has gm {found:g} S at {current:g} A")
        if abs(found / gm - 1) < 1e-3:
            return current, found
        slope = 0.8
        if previous and previous[0] != current:
            slope = float(np.log(found / previous[1]) / np.log(current / previous[0]))
            slope = min(max(slope, 0.3), 1.2)
        previous = (current, found)
        current *= (gm / found) ** (1 / slope)
    raise DividerError(f"no drain current gives {gm:g} S in {STACK_ITERATIONS} runs")


def geometries():
    """(unit length, stack) of every candidate, shortest transistor first; of equal lengths, the fewest units."""
    found = {}
    for length in UNIT_LENGTHS:
        for count in STACKS:
            total = length * count
            if total not in found or count < found[total][1]:
                found[total] = (length, count)
    return [found[total] for total in sorted(found)]


def nodesets(node, sizing, corner, i0, folder, point=None):
    """VS and X of every cell instance from an operating point of one cell, VB at VCM; without them the node bench
    can settle on a false state at cold corners. point, the figures of that operating point, is run here unless the
    caller has them already."""
    if point is None:
        point, _ = transconductors.operating_point("gmcell_2out", sizing, corner, i0, folder)
    names = [name for name, *_ in bench(node)[0]]
    found = {f"x{name}.vs": point["vs"] for name in names}
    found.update({f"x{name}.x": point["x"] for name in names})
    found["vbdiv"] = sizing["vcm"]
    return found


def gate_instance(node):
    """A copy of the cell whose input the node is, its input pair on the wires and every output held, so that the
    node bench sees the gates of its input transistors without the cell's own termination."""
    _, load = NODES[node]
    name, cell = f"{load[0]}_gates", load[1]
    nets = {"VL": "np", "VR": "nn", "VB": "hold", "VBP": "vbp", "VDD": "vdd", "VSS": "vss"}
    nets.update({line: "vbp" for line in netlist.PORTS[cell] if line.startswith("CM")})
    nets.update({wire: f"{name}_{wire.lower()}" for wire in _wires(cell)})
    return (name, cell, [nets[port] for port in netlist.PORTS[cell]]), [nets[wire] for wire in _wires(cell)], load[0]


def node_figures(node, divider, sizing, corner, i0, ratio, folder, nodesets=None, load=0.0, band_edge=None,
                 frequencies=(), step=None, attached=(), feeds=(), bias_nets=None):
    """Conductance of each wire of a node in the half circuit, VB - VCM, the stand-in servo and the divider's
    operating point. Where band_edge is given, the capacitance of each wire at that frequency too, and where
    frequencies are given, on a linear grid of step Hz, the conductance and capacitance of each wire at each of
    them as c_p.K, g_p.K and so on for point K, with its frequency as at.K. Either puts the gates of the cell whose
    input the node is on the wires. attached adds (name, cell, nets) instances, such as the other cells on the
    wires in the filter, feeds adds (net, current) sources from VDD, and bias_nets, (output nets, idle loads) of
    the bias cell, puts the bias cell in place of the ideal VBP diode and the It source, with the divider's IT on
    the net it."""
    instances, held = bench(node)
    instances = instances + list(attached)
    nodesets = dict(nodesets or {})
    if band_edge or frequencies:
        gates, outputs, copied = gate_instance(node)
        instances, held = instances + [gates], held + outputs
        for net in ("vs", "x"):
            if f"x{copied}.{net}" in nodesets:
                nodesets[f"x{gates[0]}.{net}"] = nodesets[f"x{copied}.{net}"]
    source = sizing["devices"]["src"]
    deck = spice.render(
        "node_z.sp", node=node, divider=divider, corner=corner.name, header=kit.header(corner),
        netlist="".join(netlist.subckt(cell, sizing)
                        for cell in dict.fromkeys(_cells(node, divider) + [cell for _, cell, _ in attached]
                                                  + (["bias"] if bias_nets else []))),
        vdd=corner.vdd, vcm=sizing["vcm"], i0=i0, it=ratio * i0, pmodel=kit.PFET, src_w=source["w"], src_l=source["l"],
        src_units=source["units"], drive=DRIVE, instances=instances, held=held, prefix="xdiv",
        probes=probes(divider, sizing), frequency=FREQUENCY, servo=SERVO, nodesets=nodesets, load=load,
        band_edge=band_edge or 0.0, grid=grid(frequencies, step) if frequencies else None, feeds=list(feeds),
        nmodel=kit.NFET,
        bias_nets=bias_nets[0] if bias_nets else None, bias_loads=bias_nets[1] if bias_nets else [])
    figures = spice.run(deck, folder)
    for name in ("g_p", "g_n", "vb_error", "imbalance", "servo") + (("c_p", "c_n") if band_edge else ()):
        if name not in figures:
            raise DividerError(f"node {node} at {corner.name} printed no {name}")
    check_servo(figures, i0, corner, node)
    return figures


def grid(frequencies, step):
    """The linear .ac sweep from the first to the last of frequencies in steps of step, and the index of every
    frequency in it; a frequency off the grid fails."""
    frequencies = [float(frequency) for frequency in frequencies]
    if not step or not step > 0 or any(second <= first for first, second in zip(frequencies, frequencies[1:])):
        raise DividerError(f"the frequencies {frequencies} do not rise on a grid of {step!r} Hz")
    indices = [round((frequency - frequencies[0]) / step) for frequency in frequencies]
    for index, frequency in zip(indices, frequencies):
        if abs(frequencies[0] + index * step - frequency) > GRID_AGREEMENT * frequency:
            raise DividerError(f"{frequency:g} Hz lies off the grid of {step:g} Hz from {frequencies[0]:g} Hz")
    return {"start": frequencies[0], "stop": frequencies[0] + indices[-1] * step, "count": indices[-1] + 1,
            "indices": indices}


def check_servo(figures, i0, corner, node):
    """Fails where the stand-in servo is at its rail: its gate off the supplies, or the wires' DC current left."""
    if not 0 <= figures["servo"] <= corner.vdd or abs(figures["imbalance"]) > IMBALANCE * i0:
        raise DividerError(f"the stand-in servo of node {node} is at its rail at {corner.name}: gate at "
                           f"{figures['servo']:.3f} V, {figures['imbalance'] * 1e9:+.2f} nA left on the wires")
    return figures


def margins(figures, names=NMOS + PMOS):
    """VDS margin of every device of the divider, each at the drain end of its stack."""
    found = {}
    for device in names:
        try:
            found[device] = abs(figures[f"{device.lower()}.vds"]) - abs(figures[f"{device.lower()}.vdsat"])
        except KeyError as error:
            raise DividerError(f"no operating point of {device}") from error
    return found


def wire_percent(figures, gm):
    """The conductance of each wire of the node in % of Gm, P first."""
    return 100 * figures["g_p"] / gm, 100 * figures["g_n"] / gm


def sweep(node, divider, sizing, corners, currents, ratio, folder, workers, factor=1.0, band_edge=None,
          loads=None):
    """The node figures of every corner; loads(i0), where given, returns the (attached instances, feeds, node sets)
    of the other cells on the wires."""
    def one(corner):
        place = Path(folder) / f"{divider}_{ratio:.5f}_{factor:g}" / corner.name
        i0 = currents[corner.name] * factor
        sets = nodesets(node, sizing, corner, i0, place / "nodeset")
        attached, feeds, more = loads(i0) if loads else ((), (), {})
        sets.update(more)
        return corner.name, node_figures(node, divider, sizing, corner, i0, ratio, place, sets,
                                         sizing.get("spec", {}).get("load", 0.0) if node == LOADED else 0.0,
                                         band_edge, attached=attached, feeds=feeds)
    return dict(spice.parallel(one, corners, workers))


def lowest(nets):
    """How far the least wire conductance over the corners sits above the floor, in % of Gm."""
    if not nets:
        raise DividerError("no corners to judge")
    return min(nets) - 100 * FLOOR


def solve(evaluate, bracket=RATIO_BRACKET, iterations=ITERATIONS, tolerance=100 * TOLERANCE):
    """The ratio It / I0 at which evaluate(ratio) crosses zero, by regula falsi (Illinois) inside a widening bracket.

    evaluate falls as the ratio grows, because a stronger NIC takes more conductance off the node.
    """
    low, high = bracket
    f_low, f_high = evaluate(low), evaluate(high)
    calls = 2
    while f_low < 0 and calls < iterations and low / 2 >= RATIO_LIMITS[0]:
        low, f_low, calls = low / 2, evaluate(low / 2), calls + 1
    while f_high > 0 and calls < iterations and high * 2 <= RATIO_LIMITS[1]:
        high, f_high, calls = high * 2, evaluate(high * 2), calls + 1
    if f_low < 0 or f_high > 0:
        raise DividerError(f"no It / I0 between {low:g} and {high:g} brings the least net conductance to the floor "
                           f"(off by {f_low:+.3f} and {f_high:+.3f} % of Gm)")
    side = 0
    while calls < iterations:
        ratio = (low * f_high - high * f_low) / (f_high - f_low)
        value = evaluate(ratio)
        calls += 1
        if abs(value) < tolerance:
            return ratio
        if value > 0:
            low, f_low = ratio, value
            if side == 1:
                f_high /= 2
            side = 1
        else:
            high, f_high = ratio, value
            if side == -1:
                f_low /= 2
            side = -1
    raise DividerError(f"It / I0 did not settle in {iterations} runs (bracket {low:.4f} to {high:.4f})")


def corner_row(figures, sizing, cell, corner, currents, ratio, gm):
    """The report row of one corner: wires in % of Gm, VB, gm/ID of one whole transistor, It and the margins."""
    transistor, current = transistor_gm(figures, sizing, cell)
    found = margins(figures)
    device = min(found, key=found.get)
    net_p, net_n = wire_percent(figures, gm)
    return {"net_p": net_p, "net_n": net_n, "vb_error": figures["vb_error"], "gm": transistor, "id": current,
            "gm_id": transistor / current, "it": ratio * currents[corner], "margin": found[device], "device": device,
            "imbalance": figures["imbalance"], "servo": figures["servo"]}


def size_node(node, sizing, corners, currents, folder, workers, full=True):
    """It / I0 of the NIC of one node, set so that the least wire conductance over the corners is FLOOR of Gm, with
    the plain divider's figures and the margins at 10 % more current beside it unless full is false."""
    cell = NODE_CELLS[node]
    gm = {corner.name: sizing["corners"][corner.name]["gm"] for corner in corners}
    folder = Path(folder) / node
    found = {}

    def evaluate(ratio):
        found[ratio] = sweep(node, cell, sizing, corners, currents, ratio, folder, workers)
        return lowest([value for name, figures in found[ratio].items() for value in wire_percent(figures, gm[name])])

    ratio = solve(evaluate)
    if not full:
        return {"ratio": ratio, "cell": cell,
                "corners": {name: dict(zip(("gm", "id"), transistor_gm(figures, sizing, cell)))
                            for name, figures in found[ratio].items()}}
    plain, high = spice.together(
        lambda: sweep(node, "actdiv", sizing, corners, currents, PLAIN_RATIO, folder, workers),
        lambda: sweep(node, cell, sizing, corners, currents, ratio, folder, workers, factor=CURRENT_FACTORS[-1]))
    rows = {}
    for corner in corners:
        name = corner.name
        row = corner_row(found[ratio][name], sizing, cell, name, currents, ratio, gm[name])
        row["node_p"], row["node_n"] = wire_percent(plain[name], gm[name])
        high_margins = margins(high[name])
        row["device_high"] = min(high_margins, key=high_margins.get)
        row["margin_high"] = high_margins[row["device_high"]]
        rows[name] = row
    return {"ratio": ratio, "cell": cell, "corners": rows}


def input_figures(sizing, corner, i0, ratio, swing, folder, cell=INPUT_CELL, text=None):
    """VB against the mean of VL and VR for the divider of Tin, loaded by Tin, at a differential DC input, the share
    of a common-mode input on VL and VR that VB follows at the tone frequency, and the divider's operating point.
    text replaces the divider's subcircuit where given."""
    source = sizing["devices"]["src"]
    deck = spice.render(
        "div_vb.sp", corner=corner.name, header=kit.header(corner),
        netlist=(text or netlist.subckt(cell, sizing)) + netlist.subckt("gmcell_1out", sizing), vdd=corner.vdd,
        vcm=sizing["vcm"], i0=i0, it=ratio * i0, swing=swing, pmodel=kit.PFET, src_w=source["w"], src_l=source["l"],
        src_units=source["units"], tone=TONE, divider=cell, prefix="xdiv", probes=probes(cell, sizing))
    return spice.run(deck, folder, wanted=("vb_error", "vb_follow"))


def size_input(sizing, corners, currents, folder, workers, cell=INPUT_CELL):
    """The smallest It / I0 of the grid (which runs from small to large) that keeps VB within VB_ERROR of the input
    mean at every corner and swing, lets VB follow the input common mode to within 3 dB at the tone frequency, holds
    the divider transistors at GM_ID_TYPICAL at tt and GM_ID_LIMIT everywhere at balance, and keeps every VDS
    margin at every swing and at 10 % more current.

    The DC error alone keeps falling as It falls, so the common-mode bandwidth of the VB node, loaded by the gates
    of M3, and the inversion of the divider transistors bound It from below.
    """
    seen = []
    for ratio in INPUT_RATIOS:
        jobs = [(corner, swing, factor) for corner in corners for swing in (-INPUT_SWING, 0.0, INPUT_SWING)
                for factor in CURRENT_FACTORS if swing == 0.0 or factor == 1.0]

        def one(job):
            corner, swing, factor = job
            figures = input_figures(sizing, corner, currents[corner.name] * factor, ratio, swing,
                                    Path(folder) / f"{ratio:.5f}" / f"{corner.name}_{swing:+.2f}_{factor:g}", cell)
            found = margins(figures, devices(cell))
            device = min(found, key=found.get)
            transistor, current = transistor_gm(figures, sizing, cell)
            return {"corner": corner.name, "swing": swing, "factor": factor, "vb_error": figures["vb_error"],
                    "vb_follow": figures["vb_follow"], "margin": found[device], "device": device,
                    "gm_id": transistor / current}
        runs = spice.parallel(one, jobs, workers)
        worst = max(runs, key=lambda entry: abs(entry["vb_error"]))
        slowest = min(runs, key=lambda entry: entry["vb_follow"])
        tight = min(runs, key=lambda entry: entry["margin"])
        balanced = [entry for entry in runs if entry["swing"] == 0.0 and entry["factor"] == 1.0]
        weakest = max(balanced, key=lambda entry: entry["gm_id"])
        typical = next((entry for entry in balanced if entry["corner"] == "tt"), weakest)
        seen.append(f"{ratio:g}: {worst['vb_error'] * 1e3:+.2f} mV at {worst['corner']}, follows "
                    f"{slowest['vb_follow']:.3f} at {slowest['corner']}, gm/ID {typical['gm_id']:.1f} at tt, "
                    f"{tight['margin'] * 1e3:.0f} mV of {tight['device']} at {tight['corner']}")
        if (abs(worst["vb_error"]) > VB_ERROR or slowest["vb_follow"] < FOLLOW or tight["margin"] < VDS_MARGIN
                or typical["gm_id"] > GM_ID_TYPICAL or weakest["gm_id"] > GM_ID_LIMIT):
            continue
        pick = ("corner", "swing", "factor")
        return {"ratio": ratio, "cell": cell,
                "worst": {**{key: worst[key] for key in pick}, "vb_error": worst["vb_error"]},
                "slowest": {**{key: slowest[key] for key in pick}, "vb_follow": slowest["vb_follow"]},
                "tight": {**{key: tight[key] for key in pick}, "margin": tight["margin"], "device": tight["device"]},
                "gm_id_tt": typical["gm_id"],
                "weakest": {**{key: weakest[key] for key in pick}, "gm_id": weakest["gm_id"]}}
    raise DividerError(f"the divider of Tin keeps VB within {VB_ERROR * 1e3:g} mV and {FOLLOW:.3f} of the input "
                       f"common mode, gm/ID and the VDS margins at no It / I0 ({'; '.join(seen)})")


def impedance(sizing, corner, i0, ratio, folder, cell="nicdiv1", text=None):
    """The divider's differential impedance by .ac, against -4/gm of one whole divider transistor. text replaces the
    divider's subcircuit where given."""
    deck = spice.render("div_z.sp", divider=cell, corner=corner.name, header=kit.header(corner),
                        netlist=text or netlist.subckt(cell, sizing), vdd=corner.vdd, vcm=sizing["vcm"], it=ratio * i0,
                        frequency=FREQUENCY, prefix="xdiv", probes=probes(cell, sizing))
    figures = spice.run(deck, folder, wanted=("z",))
    gm, _ = transistor_gm(figures, sizing, cell)
    return {"z": figures["z"], "gm": gm, "hand": -4 / gm, "ratio": ratio, "cell": cell}


def check_impedance(result):
    z, hand = result["z"], result["hand"]
    if z == 0 or (z > 0) != (hand > 0):
        raise DividerError(f"the divider impedance is {z:.4g} ohm, of the wrong sign against {hand:.4g} ohm")
    if abs(z / hand - 1) > IMPEDANCE_AGREEMENT:
        raise DividerError(f"the divider impedance is {z:.4g} ohm against -4/gm = {hand:.4g} ohm")
    return result


def check_input(entry):
    """Fails unless the divider of Tin keeps VB within VB_ERROR of the input mean and follows its common mode."""
    worst, slowest = entry["worst"], entry["slowest"]
    failures = []
    if abs(worst["vb_error"]) > VB_ERROR:
        failures.append(f"VB of the divider of Tin is {worst['vb_error'] * 1e3:+.2f} mV off the input mean at "
                        f"{worst['corner']} (VL - VR = {worst['swing']:+g} V), beyond {VB_ERROR * 1e3:g} mV")
    if slowest["vb_follow"] < FOLLOW:
        failures.append(f"VB of the divider of Tin follows {slowest['vb_follow']:.3f} of the input common mode at "
                        f"{TONE / 1e3:g} kHz at {slowest['corner']}, under {FOLLOW:.3f}")
    if entry["gm_id_tt"] > GM_ID_TYPICAL:
        failures.append(f"the divider of Tin runs at gm/ID {entry['gm_id_tt']:.1f} at tt, above {GM_ID_TYPICAL:g}")
    if entry["weakest"]["gm_id"] > GM_ID_LIMIT:
        failures.append(f"the divider of Tin runs at gm/ID {entry['weakest']['gm_id']:.1f} at "
                        f"{entry['weakest']['corner']}, above {GM_ID_LIMIT:g}")
    if entry["tight"]["margin"] < VDS_MARGIN:
        failures.append(f"{entry['tight']['device']} of the divider of Tin has {entry['tight']['margin'] * 1e3:.1f} mV "
                        f"of VDS margin at {entry['tight']['corner']}")
    if failures:
        raise DividerError("; ".join(failures))
    return entry


def choose(node_role, nodes, sizing, corners, currents, folder, workers):
    """The shortest divider transistor whose gm/ID at tt, at the gm that its nodes need there, is under GM_ID_AIM.

    The needed gm comes from a ratio solved with the search's geometry, and the candidates are judged by a bench of
    the transistor alone, so that only the chosen geometry is sized in full.
    """
    typical = next(corner for corner in corners if corner.name == "tt")
    cell = next(NODE_CELLS[node] for node in nodes)
    needed = 0.0
    for node in nodes:
        entry = size_node(node, sizing, corners, currents, Path(folder) / "probe", workers, full=False)
        needed = max(needed, entry["corners"]["tt"]["gm"])
    tried = []
    for length, count in geometries():
        trial = copy.deepcopy(sizing)
        trial["devices"][node_role].update(l=length, stack=count, units=PARALLEL)
        try:
            transconductors.check_units([("nfet", trial["devices"][node_role]["w"], length)], corners,
                                        Path(folder) / "units", workers)
        except transconductors.SizingError as error:
            tried.append({"l": length, "stack": count, "refused": str(error)})
            continue
        current, _ = current_for(trial, cell, typical, needed, Path(folder) / f"l{length:g}_s{count}")
        tried.append({"l": length, "stack": count, "gm_id": needed / current})
        if needed / current <= GM_ID_AIM:
            return trial["devices"][node_role], {"gm": needed, "tried": tried}
    raise DividerError(f"no divider transistor of the candidates reaches gm/ID {GM_ID_AIM:g} at {needed:g} S at tt")


def run(sizing, folder, corners=None, workers=7):
    folder = Path(folder)
    corners = corners or kit.corners()
    sized = with_dividers(sizing)
    currents = {name: values["i0"] for name, values in sized["corners"].items()}
    roles = (("div", ("L", "3")), ("div1", ("1",)))

    # the benches of one role hold no device of the other, so the two are chosen side by side
    chosen = spice.together(*[functools.partial(choose, node_role, nodes, copy.deepcopy(sized), corners, currents,
                                                folder / "geometry" / node_role, workers)
                              for node_role, nodes in roles])
    geometry = {}
    for (node_role, _), (size, record) in zip(roles, chosen):
        sized["devices"][node_role] = size
        geometry[node_role] = record

    *found, entry = spice.together(
        *[functools.partial(size_node, node, sized, corners, currents, folder / "nodes", workers) for node in NODES],
        functools.partial(size_input, sized, corners, currents, folder / "input", workers))
    nodes = dict(zip(NODES, found))
    typical = next(corner for corner in corners if corner.name == "tt")
    sized["dividers"] = {
        "geometry": geometry,
        "nodes": nodes,
        "input": entry,
        "impedance": check_impedance(impedance(sized, typical, currents["tt"], nodes["1"]["ratio"],
                                               folder / "impedance")),
    }
    return sized


def worst(rows, key, largest=True):
    """(corner, value) with the greatest (or least) value of key over a node's corners; ties keep the first."""
    if not rows:
        raise DividerError("no rows to judge")
    pick = max if largest else min
    name = pick(rows, key=lambda corner: rows[corner][key])
    return name, rows[name][key]


def wires(rows):
    """(corner, wire, value) of the least and of the greatest wire conductance over the corners."""
    if not rows:
        raise DividerError("no rows to judge")
    found = [(corner, wire, row[f"net_{wire}"]) for corner, row in rows.items() for wire in ("p", "n")]
    return min(found, key=lambda entry: entry[2]), max(found, key=lambda entry: entry[2])


def check(sized):
    """Every miss of the dividers as (pending key, message): the window of each wire of the filter nodes, and of
    every node VB, gm/ID and the VDS margin at the corner's current and 10 % above it."""
    failures = []
    for node, entry in sized["dividers"]["nodes"].items():
        rows = entry["corners"]
        key = f"plan:divider:node_{node}"
        if node in FILTER_NODES:
            low, high = wires(rows)
            if low[2] < 100 * WINDOW[0]:
                failures.append((f"{key}:window", f"wire {low[1].upper()} of node {node} is over-cancelled at "
                                 f"{low[0]} ({low[2]:+.3f} % of Gm)"))
            if high[2] > 100 * WINDOW[1]:
                failures.append((f"{key}:window", f"wire {high[1].upper()} of node {node} keeps {high[2]:+.3f} % of "
                                 f"Gm at {high[0]}, above {100 * WINDOW[1]:g} %"))

        if "tt" in rows and rows["tt"]["gm_id"] > GM_ID_TYPICAL:
            failures.append((f"{key}:gm_id", f"the divider transistors of node {node} run at gm/ID "
                             f"{rows['tt']['gm_id']:.1f} at tt, above {GM_ID_TYPICAL:g}"))
        weakest = worst(rows, "gm_id")
        if weakest[1] > GM_ID_LIMIT:
            failures.append((f"{key}:gm_id", f"the divider transistors of node {node} run at gm/ID "
                             f"{weakest[1]:.1f} at {weakest[0]}, above {GM_ID_LIMIT:g}"))
        error = max(rows, key=lambda corner: abs(rows[corner]["vb_error"]))
        if abs(rows[error]["vb_error"]) > VB_ERROR:
            failures.append((f"{key}:vb", f"VB of node {node} is {rows[error]['vb_error'] * 1e3:+.2f} mV off VCM at {error}"))
        for figure, device, share in (("margin", "device", ""), ("margin_high", "device_high", " at 1.1 I0")):
            margin = worst(rows, figure, largest=False)
            if margin[1] < VDS_MARGIN:
                failures.append((f"{key}:margin", f"{rows[margin[0]][device]} of the divider of node {node} has "
                                 f"{margin[1] * 1e3:.1f} mV of VDS margin at {margin[0]}{share}"))
    return failures


def pending_keys(path):
    return pending.keys(path, "plan:divider:", DividerError)


def judge(failures, keys):
    """Fails on a miss that the pending list does not hold, and on a pending divider row under which nothing fails."""
    return pending.judge(failures, keys, DividerError)


def report(sized):
    dividers = sized["dividers"]
    lines = ["## Dividers", "",
             "Each node is measured in the half circuit with its driving output pairs, the cell whose input it is, "
             "and a divider across its wires, by an .ac run at 1 kHz with the wires driven in opposite phase. "
             "The node columns are with the plain active divider, the net columns with the NIC divider at the "
             f"ratio It / I0 of the node. The window of the net conductance of each wire is {100 * WINDOW[0]:g} to "
             f"{100 * WINDOW[1]:g} % of Gm, VB must stay within {VB_ERROR * 1e3:g} mV of VCM, and gm/ID of one whole "
             f"divider transistor must be at most {GM_ID_TYPICAL:g} at tt and {GM_ID_LIMIT:g} at every corner. The "
             "margins are at the corner's I0 and at 1.1 times it.", "",
             "| divider transistor | w (um) | l (um) | stack | parallel stacks | nodes |", "|---|---|---|---|---|---|"]
    for node_role in ("div1", "div", role(INPUT_CELL)):
        if node_role in sized["devices"]:
            size = sized["devices"][node_role]
            users = [node for node, cell in NODE_CELLS.items() if role(cell) == node_role]
            if node_role == role(INPUT_CELL):
                users.append("input")
            lines.append(f"| {node_role} | {size['w']:g} | {size['l']:g} | {size.get('stack', 1)} | {size['units']} | "
                         f"{', '.join(users)} |")
    lines += ["", "| node | It / I0 | corner | It (nA) | node P, N (% of Gm) | net P, N (% of Gm) | VB - VCM (mV) "
              "| gm/ID (1/V) | worst VDS margin (mV) | at 1.1 I0 (mV) |", "|---|---|---|---|---|---|---|---|---|---|"]
    order = [corner.name for corner in kit.corners()]
    for node in sorted(dividers["nodes"], key=lambda name: list(NODES).index(name) if name in NODES else len(NODES)):
        entry = dividers["nodes"][node]
        for corner in sorted(entry["corners"], key=lambda name: order.index(name) if name in order else len(order)):
            row = entry["corners"][corner]
            lines.append(f"| {node} | {entry['ratio']:.4f} | {corner} | {row['it'] * 1e9:.1f} | "
                         f"{row['node_p']:.3f}, {row['node_n']:.3f} | {row['net_p']:+.3f}, {row['net_n']:+.3f} | "
                         f"{row['vb_error'] * 1e3:+.3f} | {row['gm_id']:.1f} | {row['margin'] * 1e3:.0f} "
                         f"({row['device']}) | {row['margin_high'] * 1e3:.0f} ({row['device_high']}) |")
    entry = dividers["input"]
    impedance_row = dividers["impedance"]
    lines += ["", f"The divider of Tin runs at It / I0 = {entry['ratio']:g}, the smallest ratio of "
              f"{', '.join(f'{ratio:g}' for ratio in INPUT_RATIOS)} that keeps VB within {VB_ERROR * 1e3:g} mV of the "
              f"mean of VL and VR at every corner with VL - VR of 0 and +-{INPUT_SWING:g} V, lets VB follow the "
              f"input common mode within 3 dB at {TONE / 1e3:g} kHz, the frequency of the THD tone, and holds gm/ID "
              "and the VDS margins. Its worst error is "
              f"{entry['worst']['vb_error'] * 1e3:+.3f} mV ({entry['worst']['corner']}, VL - VR = "
              f"{entry['worst']['swing']:+g} V). VB follows {entry['slowest']['vb_follow']:.3f} of a common-mode "
              f"input at {TONE / 1e3:g} kHz at the slowest corner ({entry['slowest']['corner']}), against at least "
              f"{FOLLOW:.3f}. gm/ID is {entry['gm_id_tt']:.1f} at tt and at most {entry['weakest']['gm_id']:.1f} "
              f"({entry['weakest']['corner']}), and the least VDS margin is {entry['tight']['margin'] * 1e3:.0f} mV "
              f"({entry['tight']['device']} at {entry['tight']['corner']}, {entry['tight']['factor']:g} I0).", "",
              f"At tt and the ratio of node 1 the .ac impedance of the NIC divider between VL and VR is "
              f"{impedance_row['z'] / 1e6:.3f} Mohm, against -4/gm = {impedance_row['hand'] / 1e6:.3f} Mohm for one "
              f"divider transistor of gm = {impedance_row['gm'] * 1e6:.3f} uS.", ""]
    return "\n".join(lines)


def validate(data, names, where):
    """Fails on a garbled dividers table, or on one whose devices the sizing does not hold."""
    if "dividers" not in data:
        return
    here = f"{where}: dividers"
    dividers = sizingfile.mapping(data["dividers"], here)
    for cell in (*netlist.DIVIDERS, netlist.INPUT_DIVIDER):
        for role in netlist.ROLES[cell]:
            if role not in data["devices"]:
                raise sizingfile.SizingFileError(f"{where} holds dividers but sizes no {role} device")

    nodes = sizingfile.mapping(sizingfile.item(dividers, "nodes", here), f"{here} nodes")
    unknown = [node for node in nodes if node not in NODES]
    missing = [node for node in NODES if node not in nodes]
    if unknown or missing:
        raise sizingfile.SizingFileError(f"{here} nodes are {', '.join(nodes) or 'none'}, not {', '.join(NODES)}")
    for node, entry in nodes.items():
        place = f"{here} node {node}"
        entry = sizingfile.mapping(entry, place)
        sizingfile.finite(sizingfile.item(entry, "ratio", place), f"{place} ratio", positive=True)
        rows = sizingfile.mapping(sizingfile.item(entry, "corners", place), f"{place} corners")
        sizingfile.covers(rows, names, place)
        for corner, row in rows.items():
            row = sizingfile.mapping(row, f"{place} at {corner}")
            sizingfile.numbers(row, NODE_FIGURES, f"{place} at {corner}")
            for key in NODE_NAMES:
                sizingfile.named(sizingfile.item(row, key, f"{place} at {corner}"), f"{place} at {corner} {key}")

    place = f"{here} input"
    entry = sizingfile.mapping(sizingfile.item(dividers, "input", here), place)
    sizingfile.finite(sizingfile.item(entry, "ratio", place), f"{place} ratio", positive=True)
    sizingfile.finite(sizingfile.item(entry, "gm_id_tt", place), f"{place} gm_id_tt", positive=True)
    for key, figure in (("worst", "vb_error"), ("slowest", "vb_follow"), ("tight", "margin"), ("weakest", "gm_id")):
        pick = sizingfile.mapping(sizingfile.item(entry, key, place), f"{place} {key}")
        corner = sizingfile.named(sizingfile.item(pick, "corner", f"{place} {key}"), f"{place} {key} corner")
        if corner not in names:
            raise sizingfile.SizingFileError(f"{place} {key} names corner {corner}, which the limits file does not "
                                             "hold")
        sizingfile.numbers(pick, ("swing", figure), f"{place} {key}")

    place = f"{here} impedance"
    entry = sizingfile.mapping(sizingfile.item(dividers, "impedance", here), place)
    sizingfile.numbers(entry, ("z", "gm", "hand", "ratio"), place)
    hand = -4 / entry["gm"]
    if abs(entry["hand"] / hand - 1) > HAND_AGREEMENT:
        raise sizingfile.SizingFileError(f"{place} hand is {entry['hand']:.6g} ohm, but -4/gm is {hand:.6g} ohm")
