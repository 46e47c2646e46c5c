import copy
from pathlib import Path

from cliffgm import kit, netlist, spice

# divider transistors at the longest length whose VB-node capacitance stays near that of M3, in moderate inversion
DEVICES = {
    "div": {"type": "nfet", "w": 0.42, "l": 16.0, "units": 2},
    "dtail": {"type": "nfet", "w": 0.84, "l": 8.0, "units": 2},
    "dfeed": {"type": "pfet", "w": 4.0, "l": 8.0, "units": 2},
}
WINDOW = (0.0, 0.01)
# the NIC is set so that the least net conductance over the corners sits this far above zero, never below it
FLOOR = 0.001
VB_ERROR = 2e-3
VDS_MARGIN = 0.05
FREQUENCY = 1e3
DRIVE = 0.5
SERVO = 1e7
RATIO_BRACKET = (0.04, 0.25)
# the plain divider only loads the node with its gates, so its bias barely matters
PLAIN_RATIO = 0.1
RATIO_LIMITS = (0.005, 1.0)
INPUT_RATIOS = (0.2, 0.1, 0.05, 0.025, 0.0125, 0.00625, 0.003125)
INPUT_SWING = 0.1
# the frequency of the THD row's tone; VB must follow the input common mode there, which bounds It from below
TONE = 1e5
FOLLOW = 2 ** -0.5
ITERATIONS = 10
TOLERANCE = 2e-4
IMPEDANCE_AGREEMENT = 0.15

# driving output pairs of each node: (instance, cell, pair, crossed); the last entry is the cell whose input is the node
NODES = {
    "1": ([("tin", "gmcell_1out", 1, False), ("t1", "gmcell_2out", 1, True), ("tl", "gmcell_2out", 1, True)],
          ("t1", "gmcell_2out")),
    "L": ([("t1", "gmcell_2out", 2, False), ("t3", "gmcell_2out", 2, True)], ("tl", "gmcell_2out")),
    "3": ([("tl", "gmcell_2out", 2, False), ("t3", "gmcell_2out", 1, True)], ("t3", "gmcell_2out")),
    "pair": ([("ta", "gmcell_2out", 1, False)], None),
}
FILTER_NODES = ("1", "L", "3")


class DividerError(RuntimeError):
    pass


def with_dividers(sizing):
    result = copy.deepcopy(sizing)
    result["devices"].update(copy.deepcopy(DEVICES))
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


def node_figures(node, divider, sizing, corner, i0, ratio, folder):
    """Conductance of each wire of a node in the half circuit, VB - VCM and the divider's operating point."""
    instances, held = bench(node)
    source = sizing["devices"]["src"]
    deck = spice.render(
        "node_z.sp", node=node, divider=divider, corner=corner.name, header=kit.header(corner),
        netlist="".join(netlist.subckt(cell, sizing) for cell in _cells(node, divider)), vdd=corner.vdd,
        vcm=sizing["vcm"], i0=i0, it=ratio * i0, pmodel=kit.PFET, nmodel=kit.NFET, src_w=source["w"],
        src_l=source["l"], src_units=source["units"], drive=DRIVE, instances=instances, held=held,
        probes=["ma1", "ma2", "mta", "mtr", "mr1"], pprobes=["mpf", "mpd"], frequency=FREQUENCY, servo=SERVO)
    figures = spice.run(deck, folder)
    for name in ("g_p", "g_n", "vb_error", "ma1.gm", "ma1.id"):
        if name not in figures:
            raise DividerError(f"node {node} at {corner.name} printed no {name}")
    return figures


def margins(figures):
    """VDS margins of the divider. MR is left out: at 1.62 V and cold the PMOS diode puts its drain below saturation,
    where it still holds the drain of MTR near the VDS of the tails, and VB is judged on its own."""
    found = {}
    for device in ("ma1", "ma2", "mta", "mtr", "mpf", "mpd"):
        try:
            found[device.upper()] = abs(figures[f"{device}.vds"]) - abs(figures[f"{device}.vdsat"])
        except KeyError as error:
            raise DividerError(f"no operating point of {device.upper()}") from error
    return found


def net_percent(figures, gm):
    """The larger wire conductance of the node in % of Gm."""
    return 100 * max(figures["g_p"], figures["g_n"]) / gm



def sweep(node, divider, sizing, corners, currents, ratio, folder, workers):
    def one(corner):
        return corner.name, node_figures(node, divider, sizing, corner, currents[corner.name], ratio,
                                         Path(folder) / f"{divider}_{ratio:.5f}" / corner.name)
    return dict(spice.parallel(one, corners, workers))


def lowest(nets):
    """How far the least net conductance over the corners sits above the floor, in % of Gm."""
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


def size_node(node, sizing, corners, currents, folder, workers):
    """It / I0 of the NIC of one node, set so that the least net conductance over the corners is FLOOR of Gm."""
    gm = sizing["gm_target"]
    plain = sweep(node, "actdiv", sizing, corners, currents, PLAIN_RATIO, Path(folder) / node, workers)
    found = {}

    def evaluate(ratio):
        found[ratio] = sweep(node, "nicdiv", sizing, corners, currents, ratio, Path(folder) / node, workers)
        return lowest([net_percent(figures, gm) for figures in found[ratio].values()])

    ratio = solve(evaluate)
    rows = {}
    for corner in corners:
        figures = found[ratio][corner.name]
        unit = figures["ma1.gm"]
        rows[corner.name] = {
            "node": 100 * max(plain[corner.name]["g_p"], plain[corner.name]["g_n"]) / gm,
            "net": net_percent(figures, gm), "vb_error": figures["vb_error"],
            "gm_id": unit / figures["ma1.id"], "it": ratio * currents[corner.name],
            "margin": min(margins(figures).values()), "device": min(margins(figures), key=margins(figures).get)}
    return {"ratio": ratio, "corners": rows}


def input_figures(sizing, corner, i0, ratio, swing, folder):
    """VB against the mean of VL and VR for the divider of Tin, loaded by Tin, at a differential DC input, and the
    share of a common-mode input on VL and VR that VB follows at the tone frequency."""
    source = sizing["devices"]["src"]
    deck = spice.render(
        "div_vb.sp", corner=corner.name, header=kit.header(corner),
        netlist=netlist.subckt("nicdiv", sizing) + netlist.subckt("gmcell_1out", sizing), vdd=corner.vdd,
        vcm=sizing["vcm"], i0=i0, it=ratio * i0, swing=swing, pmodel=kit.PFET, src_w=source["w"], src_l=source["l"],
        src_units=source["units"], tone=TONE)
    return spice.run(deck, folder, wanted=("vb_error", "vb_follow"))


def size_input(sizing, corners, currents, folder, workers):
    """The smallest It / I0 of the grid (which runs from large to small) that keeps VB within VB_ERROR of the input mean at every corner and swing, and
    lets VB follow the input common mode to within 3 dB at the tone frequency.

    The DC error alone keeps falling as It falls, so the common-mode bandwidth of the VB node, loaded by the gates
    of M3, is what bounds It from below.
    """
    best, seen = None, []
    for ratio in INPUT_RATIOS:
        jobs = [(corner, swing) for corner in corners for swing in (-INPUT_SWING, 0.0, INPUT_SWING)]

        def one(job):
            corner, swing = job
            figures = input_figures(sizing, corner, currents[corner.name], ratio, swing,
                                    Path(folder) / f"{ratio:.5f}" / f"{corner.name}_{swing:+.2f}")
            return corner.name, swing, figures["vb_error"], figures["vb_follow"]
        runs = spice.parallel(one, jobs, workers)
        worst = max(runs, key=lambda entry: abs(entry[2]))
        slowest = min(runs, key=lambda entry: entry[3])
        seen.append(f"{ratio:g}: {worst[2] * 1e3:+.2f} mV at {worst[0]}, {slowest[3]:.3f} at {slowest[0]}")
        if abs(worst[2]) > VB_ERROR or slowest[3] < FOLLOW:
            continue
        best = {"ratio": ratio, "worst": {"corner": worst[0], "swing": worst[1], "vb_error": worst[2]},
                "slowest": {"corner": slowest[0], "swing": slowest[1], "vb_follow": slowest[3]}}
    if best is None:
        raise DividerError(f"the divider of Tin keeps VB within {VB_ERROR * 1e3:g} mV and {FOLLOW:.3f} of the input "
                           f"common mode at no It / I0 ({'; '.join(seen)})")
    return best


def impedance(sizing, corner, i0, ratio, folder):
    """The divider's differential impedance by .ac, against -4/gm of one divider transistor."""
    deck = spice.render("div_z.sp", divider="nicdiv", corner=corner.name, header=kit.header(corner),
                        netlist=netlist.subckt("nicdiv", sizing), vdd=corner.vdd, vcm=sizing["vcm"], it=ratio * i0,
                        nmodel=kit.NFET, frequency=FREQUENCY)
    figures = spice.run(deck, folder, wanted=("z", "gm_unit"))
    gm = figures["gm_unit"] * sizing["devices"]["div"]["units"]
    return {"z": figures["z"], "gm": gm, "hand": -4 / gm, "ratio": ratio}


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
    if failures:
        raise DividerError("; ".join(failures))
    return entry


def run(sizing, folder, corners=None, workers=7):
    folder = Path(folder)
    corners = corners or kit.corners()
    sized = with_dividers(sizing)
    currents = {name: values["i0"] for name, values in sized["corners"].items()}
    nodes = {node: size_node(node, sized, corners, currents, folder / "nodes", workers) for node in NODES}
    typical = next(corner for corner in corners if corner.name == "tt")
    sized["dividers"] = {
        "nodes": nodes,
        "input": size_input(sized, corners, currents, folder / "input", workers),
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


def check(sized):
    """Every miss of the dividers as (pending key, message): the window of the filter nodes, VB and the VDS margin."""
    failures = []
    for node, entry in sized["dividers"]["nodes"].items():
        rows = entry["corners"]
        key = f"plan:divider:node_{node}"
        if node in FILTER_NODES:
            low, high = worst(rows, "net", largest=False), worst(rows, "net")
            if low[1] < 100 * WINDOW[0]:
                failures.append((f"{key}:window", f"node {node} is over-cancelled at {low[0]} ({low[1]:+.3f} % of Gm)"))
            if high[1] > 100 * WINDOW[1]:
                failures.append((f"{key}:window", f"node {node} keeps {high[1]:+.3f} % of Gm at {high[0]}, above "
                                 f"{100 * WINDOW[1]:g} %"))
        error = max(rows, key=lambda corner: abs(rows[corner]["vb_error"]))
        if abs(rows[error]["vb_error"]) > VB_ERROR:
            failures.append((f"{key}:vb", f"VB of node {node} is {rows[error]['vb_error'] * 1e3:+.2f} mV off VCM at {error}"))
        margin = worst(rows, "margin", largest=False)
        if margin[1] < VDS_MARGIN:
            failures.append((f"{key}:margin", f"{rows[margin[0]]['device']} of the divider of node {node} has "
                             f"{margin[1] * 1e3:.1f} mV of VDS margin at {margin[0]}"))
    return failures


def pending_keys(path):
    """Keys of the project's own divider rows in the pending list."""
    try:
        lines = Path(path).read_text().splitlines()
    except FileNotFoundError as error:
        raise DividerError(f"no pending list {path}") from error
    return {line.split()[0] for line in lines if line.startswith("plan:divider:")}


def judge(failures, keys):
    """Fails on a miss that the pending list does not hold, and on a pending divider row under which nothing fails."""
    missed = {key for key, _ in failures}
    problems = [f"{message} (not in signoff/pending as {key})" for key, message in failures if key not in keys]
    problems += [f"signoff/pending holds {key}, but nothing fails under it" for key in sorted(keys - missed)]
    if problems:
        raise DividerError("; ".join(problems))
    return [f"unmet, listed as {key}: {message}" for key, message in failures]


def report(sized):
    dividers = sized["dividers"]
    lines = ["## Dividers", "",
             "Each node is measured in the half circuit with its driving output pairs, the cell whose input it is, "
             "and a divider across its wires, by an .ac run at 1 kHz with the wires driven in opposite phase. "
             "The node column is with the plain active divider, the net column with the NIC divider at the "
             f"ratio It / I0 of the node. The window of the net conductance is {100 * WINDOW[0]:g} to "
             f"{100 * WINDOW[1]:g} % of Gm, and VB must stay within {VB_ERROR * 1e3:g} mV of VCM.", "",
             "| node | It / I0 | corner | It (nA) | node (% of Gm) | net (% of Gm) | VB - VCM (mV) | gm/ID (1/V) "
             "| worst VDS margin (mV) |", "|---|---|---|---|---|---|---|---|---|"]
    order = [corner.name for corner in kit.corners()]
    for node in sorted(dividers["nodes"], key=lambda name: list(NODES).index(name) if name in NODES else len(NODES)):
        entry = dividers["nodes"][node]
        for corner in sorted(entry["corners"], key=lambda name: order.index(name) if name in order else len(order)):
            row = entry["corners"][corner]
            lines.append(f"| {node} | {entry['ratio']:.4f} | {corner} | {row['it'] * 1e9:.1f} | {row['node']:.3f} | "
                         f"{row['net']:+.3f} | {row['vb_error'] * 1e3:+.3f} | {row['gm_id']:.1f} | "
                         f"{row['margin'] * 1e3:.0f} ({row['device']}) |")
    entry = dividers["input"]
    impedance_row = dividers["impedance"]
    lines += ["", f"The divider of Tin runs at It / I0 = {entry['ratio']:g}, the smallest ratio of "
              f"{', '.join(f'{ratio:g}' for ratio in INPUT_RATIOS)} that keeps VB within {VB_ERROR * 1e3:g} mV of the "
              f"mean of VL and VR at every corner with VL - VR of 0 and +-{INPUT_SWING:g} V, and lets VB follow the "
              f"input common mode within 3 dB at {TONE / 1e3:g} kHz, the frequency of the THD tone. Its worst error is "
              f"{entry['worst']['vb_error'] * 1e3:+.3f} mV ({entry['worst']['corner']}, VL - VR = "
              f"{entry['worst']['swing']:+g} V). VB follows {entry['slowest']['vb_follow']:.3f} of a common-mode "
              f"input at {TONE / 1e3:g} kHz at the slowest corner ({entry['slowest']['corner']}), against at least "
              f"{FOLLOW:.3f}.", "",
              f"At tt and the ratio of node 1 the .ac impedance of the NIC divider between VL and VR is "
              f"{impedance_row['z'] / 1e6:.3f} Mohm, against -4/gm = {impedance_row['hand'] / 1e6:.3f} Mohm for one "
              f"divider transistor of gm = {impedance_row['gm'] * 1e6:.3f} uS.", ""]
    return "\n".join(lines)
