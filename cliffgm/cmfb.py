import copy
import math
import statistics
from pathlib import Path

from cliffgm import divider, kit, netlist, pending, sizingfile, spice
from cliffgm import sizing as transconductors

# MD takes the current of the IT pin and each of the two tails sinks TAIL_MULTIPLE times it, from repeated units
DEVICES = {
    "cin": {"type": "nfet", "w": 1.0, "l": 4.0, "units": 2},
    "cdiode": {"type": "pfet", "w": 8.0, "l": 2.0, "units": 4},
    "cfold": {"type": "nfet", "w": 2.0, "l": 4.0, "units": 2},
    "cref": {"type": "nfet", "w": 2.0, "l": 4.0, "units": 2},
    "ctail": {"type": "nfet", "w": 2.0, "l": 4.0, "units": 2},
}
TAIL_MULTIPLE = 1
# MD is set to the IT current that the bias cell delivers by its width alone
WIDTH_RANGE = (1.0, 4.0)
MIRROR_LIMIT = 2.0
VDS_MARGIN = transconductors.VDS_MARGIN
CURRENT_FACTORS = transconductors.CURRENT_FACTORS
PHASE_MARGIN = 60.0
POLE_FACTOR = 3.0
FSTART = 100.0
FSTOP = 1e10
STAGES = ("pair", "mirror", "line")
# devices whose drain is not their own gate
SATURATED = ("MIP", "MRP", "MIN", "MRN", "MTP", "MTN", "MPO", "MFO")
RATIO_GUESSES = (0.1, 0.16)
RATIO_TOLERANCE = 0.5e-3
RATIO_ITERATIONS = 6
SENSE_STEP = 0.2
MISMATCH_SAMPLES = 40
MISMATCH_SEED = 1
TRIM_SIGMAS = 3.0
# the bias output that feeds the IT pin of each node's amplifier
BIAS_PINS = {"1": "ICM1", "L": "ICML", "3": "ICM3"}


ROW_NAMES = ("node", "corner", "device", "neighbour")
ROW_FIGURES = ("factor", "i0", "ipin", "cm_offset", "vb_offset", "phase_margin", "ugf", "dc_gain", "margin",
               "neighbour_margin", "trim_up", "trim_down", "trim_need") + tuple(f"pole_{stage}" for stage in STAGES)


class CmfbError(RuntimeError):
    pass


def with_cmfb(sizing):
    """The sizing with the amplifier's devices; MPC takes the geometry of the trim loads."""
    result = copy.deepcopy(sizing)
    for role, size in DEVICES.items():
        result["devices"].setdefault(role, copy.deepcopy(size))
    result["devices"]["cload"] = copy.deepcopy(result["devices"]["trim"])
    return result


def strength(size):
    return float(size["w"]) * int(size["units"]) / float(size["l"])


def mirror_ratio(sizing):
    """Current of one trim load over that of the gate-line diode MPC."""
    devices = sizing["devices"]
    if (devices["trim"]["l"], devices["trim"]["type"]) != (devices["cload"]["l"], devices["cload"]["type"]):
        raise CmfbError("the gate-line diode and the trim loads differ in length or type, so they do not mirror")
    ratio = strength(devices["trim"]) / strength(devices["cload"])
    if ratio > MIRROR_LIMIT:
        raise CmfbError(f"the trim loads mirror the gate line at {ratio:g}, above {MIRROR_LIMIT:g}")
    return ratio


def tail_multiple(sizing):
    """Current of each tail over that of MD, from their units and widths at one length."""
    devices = sizing["devices"]
    if any(devices["ctail"][key] != devices["cref"][key] for key in ("type", "l")):
        raise CmfbError("MD and the tails differ in length or type, so they do not mirror")
    return strength(devices["ctail"]) / strength(devices["cref"])


def instances(node):
    """The node bench of the divider sizer with the inputs of the node's own transconductor on the wires and the
    trim gates of its drivers on the gate line."""
    found, held = divider.bench(node)
    _, load = divider.NODES[node]
    result = []
    for name, cell, nets in found:
        nets = ["cmt" if net == "cmnode" else net for net in nets]
        if load and name == load[0]:
            ports = netlist.PORTS[cell]
            nets[ports.index("VL")], nets[ports.index("VR")] = "np", "nn"
        result.append((name, cell, nets))
    return result, held


def capacitance(sizing, node, corner):
    """Capacitance drawn on each wire of a node at a corner, whole units of the ladder's MIM unit. A bridging
    capacitor goes to a node that the bench holds, so it loads the wire's common mode as a capacitor to ground."""
    try:
        table = sizing["ladder"]
        unit = table["unit"]["corners"][corner]
        found = [entry["units"] * unit for entry in table["capacitors"] if node in entry["nodes"]]
    except (KeyError, TypeError) as error:
        raise CmfbError(f"the sizing has no drawn capacitance of node {node} at {corner}") from error
    if not found:
        raise CmfbError(f"the ladder draws no capacitor on node {node}")
    return sum(found)


def probes(node, sizing):
    """(label, instance, model) of unit 0 of every device of the amplifier, of the node's divider and of every
    transconductor in the bench; unit 0 sits at the drain of its stack."""
    found = []
    for name, role, *_ in netlist.logical("cmfb", sizing):
        found.append((name.lower(), f"xcm.x{name.lower()}_0", _model(sizing, role)))
    cells = [("div", "xdiv", divider.NODE_CELLS[node])]
    cells += [(name, f"x{name}", cell) for name, cell, _ in instances(node)[0]]
    for label, prefix, cell in cells:
        for name, role, *_ in netlist.logical(cell, sizing):
            if role != "comp":
                found.append((f"{label}.{name.lower()}", f"{prefix}.x{name.lower()}_0", _model(sizing, role)))
    return found


def _model(sizing, role):
    return kit.PFET if sizing["devices"][role]["type"] == "pfet" else kit.NFET


def _cells(node):
    drivers, load = divider.NODES[node]
    return list(dict.fromkeys([cell for _, cell, *_ in drivers] + ([load[1]] if load else [])
                              + [divider.NODE_CELLS[node], "cmfb"]))


def _deck(template, node, sizing, corner, i0, ipin, nodesets, **values):
    found, held = instances(node)
    ratio = sizing["dividers"]["nodes"][node]["ratio"]
    source = sizing["devices"]["src"]
    return spice.render(
        template, node=node, corner=corner.name, header=kit.header(corner),
        netlist="".join(netlist.subckt(cell, sizing) for cell in _cells(node)), vdd=corner.vdd, vcm=sizing["vcm"],
        i0=i0, it=ratio * i0, ipin=ipin, pmodel=kit.PFET, src_w=source["w"], src_l=source["l"],
        src_units=source["units"], instances=found, held=held, divider=divider.NODE_CELLS[node], nodesets=nodesets,
        **values)


def nodesets(node, sizing, corner, i0, folder):
    found = divider.nodesets(node, sizing, corner, i0, folder)
    found.update({"np": sizing["vcm"], "nn": sizing["vcm"]})
    return found


def loop(node, sizing, corner, i0, ipin, folder, sets=None):
    """Operating point, loop gain and the pole of every stage of one node's common-mode loop."""
    folder = Path(folder)
    sets = sets if sets is not None else nodesets(node, sizing, corner, i0, folder / "nodeset")
    deck = _deck("cm_loop.sp", node, sizing, corner, i0, ipin, sets, probes=probes(node, sizing),
                 capacitance=capacitance(sizing, node, corner.name), fstart=FSTART, fstop=FSTOP, stages=STAGES)
    wanted = ["cm_offset", "vb_offset", "cm_line", "ugf", "phase_margin", "dc_gain", "dc_real"]
    wanted += [f"pole_{stage}" for stage in STAGES]
    figures = spice.run(deck, folder, wanted=wanted)
    if figures["dc_real"] <= 0:
        raise CmfbError(f"the common-mode loop of node {node} is positive feedback at {corner.name}")
    return figures


def margins(figures, names):
    found = {}
    for name in names:
        key = name.lower()
        try:
            found[name] = abs(figures[f"{key}.vds"]) - abs(figures[f"{key}.vdsat"])
        except KeyError as error:
            raise CmfbError(f"no operating point of {name}") from error
    return found


def neighbours(node, sizing):
    """Every saturated device of the divider and the transconductors of a node bench, as probe labels."""
    labels = [f"div.{name.lower()}" for name, *_ in netlist.logical(divider.NODE_CELLS[node], sizing)]
    for name, cell, _ in instances(node)[0]:
        labels += [f"{name}.{device.lower()}" for device, role, *_ in netlist.logical(cell, sizing) if role != "comp"]
    return labels


def trim_range(node, sizing, corner, i0, ipin, folder, sets, step=SENSE_STEP):
    """Current the trims can add to and take from each wire held at VCM, against the amplifier at balance."""
    vcm = sizing["vcm"]
    senses = [("low", vcm - step), ("mid", vcm), ("high", vcm + step)]
    deck = _deck("cm_trim.sp", node, sizing, corner, i0, ipin, sets, senses=senses)
    figures = spice.run(deck, folder, wanted=[f"{label}.push_{side}" for label, _ in senses for side in "pn"])
    up = min(figures[f"low.push_{side}"] - figures[f"mid.push_{side}"] for side in "pn")
    down = min(figures[f"mid.push_{side}"] - figures[f"high.push_{side}"] for side in "pn")
    return {"up": up, "down": down}


def load_sigma(sizing, corner, trim_gate, i0, folder, samples=MISMATCH_SAMPLES, seed=MISMATCH_SEED):
    """Relative sigma of the current of one output load (fixed and trim part) from the kit's mismatch models."""
    fixed, trim = sizing["devices"]["fixed"], sizing["devices"]["trim"]
    source = sizing["devices"]["src"]
    deck = spice.render("load_mc.sp", corner=corner.name, header=kit.header(corner, mismatch=True, seed=seed),
                        vdd=corner.vdd, vcm=sizing["vcm"], i0=i0, trim_gate=trim_gate, samples=samples,
                        pmodel=kit.PFET, src_w=source["w"], src_l=source["l"], src_units=source["units"],
                        fixed_units=fixed["units"], fixed_w=fixed["w"], fixed_l=fixed["l"], trim_units=trim["units"],
                        trim_w=trim["w"], trim_l=trim["l"])
    figures = spice.run(deck, folder, wanted=[f"load{copy}" for copy in range(samples)])
    values = [figures[f"load{copy}"] for copy in range(samples)]
    mean = statistics.fmean(values)
    if not mean > 0:
        raise CmfbError(f"the loads carry {mean:g} A on average at {corner.name}")
    return statistics.stdev(values) / mean, mean


def solve_ratio(offset_at, guesses=RATIO_GUESSES, tolerance=RATIO_TOLERANCE, iterations=RATIO_ITERATIONS):
    """The IT ratio of the amplifier that puts the common mode at VCM, by the secant method."""
    points = [(ratio, offset_at(ratio)) for ratio in guesses]
    for _ in range(iterations):
        (r0, o0), (r1, o1) = points[-2], points[-1]
        if o1 == o0:
            raise CmfbError(f"the common-mode offset does not move between ratios {r0:g} and {r1:g}")
        ratio = r1 - o1 * (r1 - r0) / (o1 - o0)
        if not ratio > 0:
            raise CmfbError(f"the common mode asks for a ratio of {ratio:g}")
        points.append((ratio, offset_at(ratio)))
        if abs(points[-1][0] - r1) < tolerance:
            return points[-1][0], points
    raise CmfbError(f"the amplifier ratio did not settle in {iterations} runs")


def choose(sizing, corners, folder):
    """The IT ratio that centres the common mode of node 1 at tt."""
    typical = next((corner for corner in corners if corner.name == "tt"), None)
    if typical is None:
        raise CmfbError("the corners hold no tt")
    i0 = sizing["corners"]["tt"]["i0"]
    sets = nodesets("1", sizing, typical, i0, Path(folder) / "nodeset")
    figures = {}

    def offset_at(ratio):
        place = Path(folder) / f"ratio{ratio:.5f}"
        figures[ratio] = loop("1", sizing, typical, i0, ratio * i0, place, sets)
        return figures[ratio]["cm_offset"]
    ratio, points = solve_ratio(offset_at)
    return ratio, points, figures[ratio]


def characterise(sizing, corners, folder, workers=7, currents=None):
    """Every node at every corner at the corner's I0 and 10 % above: loop, poles, margins, trim range."""
    folder = Path(folder)
    ratio = sizing["cmfb"]["ratio"]
    sigma, load = load_sigma(sizing, next(c for c in corners if c.name == "tt"), sizing["cmfb"]["trim_gate"],
                             sizing["corners"]["tt"]["i0"], folder / "mismatch")

    def one(job):
        node, corner, factor = job
        i0 = sizing["corners"][corner.name]["i0"] * factor
        ipin = currents(node, corner.name, factor) if currents else ratio * i0
        place = folder / node / f"{corner.name}_{factor:g}"
        sets = nodesets(node, sizing, corner, i0, place / "nodeset")
        figures = loop(node, sizing, corner, i0, ipin, place / "loop", sets)
        found = margins(figures, SATURATED)
        device = min(found, key=found.get)
        others = margins(figures, neighbours(node, sizing))
        neighbour = min(others, key=others.get)
        trims = trim_range(node, sizing, corner, i0, ipin, place / "trim", sets)
        drivers = len(divider.NODES[node][0])
        # the loads carry their share of the corner's I0, and sigma is taken at tt
        share = load * i0 / sizing["corners"]["tt"]["i0"]
        need = sizing["dividers"]["nodes"][node]["ratio"] * i0 / 2 + TRIM_SIGMAS * math.sqrt(drivers) * sigma * share
        row = {"node": node, "corner": corner.name, "factor": factor, "i0": i0, "ipin": ipin,
               "cm_offset": figures["cm_offset"], "vb_offset": figures["vb_offset"],
               "phase_margin": figures["phase_margin"], "ugf": figures["ugf"], "dc_gain": figures["dc_gain"],
               "margin": found[device], "device": device, "neighbour_margin": others[neighbour],
               "neighbour": neighbour, "trim_up": trims["up"], "trim_down": trims["down"],
               "trim_need": need}
        row.update({f"pole_{stage}": figures[f"pole_{stage}"] for stage in STAGES})
        return row
    jobs = [(node, corner, factor) for node in divider.FILTER_NODES for corner in corners for factor in CURRENT_FACTORS]
    rows = spice.parallel(one, jobs, workers)
    return {"rows": rows, "load_sigma": sigma, "load_current": load}


def failures(result):
    """Every figure of the common-mode loops outside its limit, one line each."""
    found = []
    for row in result["rows"]:
        where = f"node {row['node']} at {row['corner']}, {row['factor']:g} I0"
        if row["phase_margin"] < PHASE_MARGIN:
            found.append(("phase_margin", f"{where}: phase margin {row['phase_margin']:.1f} degrees, under "
                                          f"{PHASE_MARGIN:g}"))
        slowest = min(STAGES, key=lambda stage: row[f"pole_{stage}"])
        if row[f"pole_{slowest}"] < POLE_FACTOR * row["ugf"]:
            found.append(("poles", f"{where}: {slowest} pole at {row[f'pole_{slowest}'] / 1e3:.0f} kHz, under "
                                   f"{POLE_FACTOR:g} times the unity-gain frequency of {row['ugf'] / 1e3:.0f} kHz"))
        if row["margin"] < VDS_MARGIN:
            found.append(("margin", f"{where}: {row['device']} keeps {row['margin'] * 1e3:.1f} mV of VDS margin"))
        if row["neighbour_margin"] < VDS_MARGIN:
            found.append(("neighbour", f"{where}: {row['neighbour']} keeps {row['neighbour_margin'] * 1e3:.1f} mV of "
                                       f"VDS margin at the common mode that the loop settles"))
        if min(row["trim_up"], row["trim_down"]) < row["trim_need"]:
            found.append(("trim", f"{where}: trim range +{row['trim_up'] * 1e9:.0f} / -{row['trim_down'] * 1e9:.0f} "
                                  f"nA against {row['trim_need'] * 1e9:.0f} nA"))
    return found


def run(sizing, folder, corners=None, workers=7):
    folder = Path(folder)
    corners = corners or kit.corners()
    sized = with_cmfb(sizing)
    mirror_ratio(sized)
    if tail_multiple(sized) != TAIL_MULTIPLE:
        raise CmfbError(f"the tails must sink {TAIL_MULTIPLE} times the current of MD while the ratio is searched")
    ratio, points, figures = choose(sized, corners, folder / "ratio")
    sized["cmfb"] = {"ratio": ratio, "trim_gate": figures["cm_line"], "search_width": sized["devices"]["cref"]["w"],
                     "search": [{"ratio": r, "cm_offset": o} for r, o in points]}
    return sized


def delivered(sizing):
    """The IT current of each node's amplifier that the bias cell delivers, by node, corner and current factor."""
    table = {}
    for row in sizing["bias"]["rows"]:
        for node, pin in BIAS_PINS.items():
            table[(node, row["corner"], row["factor"])] = row["outputs"][pin]["current"]

    def current(node, corner, factor):
        try:
            return table[(node, corner, factor)]
        except KeyError as error:
            raise CmfbError(f"the bias cell has no current of {BIAS_PINS.get(node, node)} at {corner}, "
                            f"{factor:g} I0") from error
    return current


def fit(sizing):
    """The sizing with the width of MD scaled by the IT current that the bias cell delivers at tt over the one that
    the ratio search asked for, so that each tail sinks the current of the search; the units and length stay."""
    result = copy.deepcopy(sizing)
    ratio = result["cmfb"]["ratio"]
    rows = [row for row in result["bias"]["rows"] if row["corner"] == "tt" and row["factor"] == CURRENT_FACTORS[0]]
    if len(rows) != 1:
        raise CmfbError("the bias table has no single row at tt and the corner's I0")
    pin = rows[0]["outputs"][BIAS_PINS["1"]]["ratio"]
    width = netlist.snap(result["cmfb"]["search_width"] * pin / ratio)
    if not width >= WIDTH_RANGE[0] or width > WIDTH_RANGE[1]:
        raise CmfbError(f"MD would be {width:g} um wide for {pin:.4f} I0 on its IT pin, outside "
                        f"{WIDTH_RANGE[0]:g} to {WIDTH_RANGE[1]:g} um")
    result["devices"]["cref"]["w"] = width
    result["cmfb"]["delivered"] = pin
    return result


def check(sized):
    """Every miss of the common-mode loops as (pending key, message)."""
    found = []
    for row in sized["cmfb"]["rows"]:
        for kind, message in failures({"rows": [row]}):
            found.append((f"plan:cmfb:node_{row['node']}:{kind}", message))
    return found


def pending_keys(path):
    return pending.keys(path, "plan:cmfb:", CmfbError)


def judge(failures, keys):
    """Fails on a miss that the pending list does not hold, and on a pending cmfb row under which nothing fails."""
    return pending.judge(failures, keys, CmfbError)


def report(sized):
    amplifier = sized["cmfb"]
    devices = sized["devices"]
    lines = ["## Common-mode amplifiers", "",
             "Each node has one cmfb. Two pairs compare the wires with VCM, and the current of their VCM sides is "
             "folded into the gate-line diode MPC, which has the geometry of a trim load, so every trim load on the "
             f"node mirrors it at {mirror_ratio(sized):g}. Each of the two tails must sink {amplifier['ratio']:.4f} "
             "I0, the current that puts the common mode of node 1 on VCM at tt. The bias cell delivers "
             f"{amplifier['delivered']:.4f} I0 into the IT pin at tt, so MD is drawn {devices['cref']['w']:g} um wide "
             f"against {devices['ctail']['w']:g} um of each tail unit. The sense is on the wires and not on VB of "
             "the node's divider, because the VB node of the long divider stacks is slow: with both pairs on VB, "
             "node L keeps 38.8 degrees at fs_hot (`pytest -s tests/test_cmfb.py -k sense_on_vb`).",
             "", "| device | role | type | w (um) | l (um) | units |", "|---|---|---|---|---|---|"]
    for name, role, *_ in netlist.logical("cmfb", sized):
        size = devices[role]
        lines.append(f"| {name} | {role} | {size['type']} | {size['w']:g} | {size['l']:g} | "
                     f"{netlist.units('cmfb', role, size)} |")
    lines += ["", "The loop of each node is broken at its gate line by double injection, in a bench that holds the "
              "node's transconductors, divider and amplifier with the drawn node capacitors, the other nodes held at "
              "VCM. The poles are the 3 dB frequencies of the pair (wires to D2), the fold mirror (D2 to D3) and the "
              f"gate line (D3 to CM) in the closed loop, each of which must lie above {POLE_FACTOR:g} times the "
              f"unity-gain frequency. The phase margin must be at least {PHASE_MARGIN:g} degrees, every amplifier "
              f"device other than a diode and every device of the node's cells must keep {VDS_MARGIN * 1e3:g} mV of "
              "VDS margin at the common mode where the loop settles, and the trim range in both directions must "
              f"cover It / 2 of the node's divider plus {TRIM_SIGMAS:g} sigma of the loads on a wire. The sigma of "
              f"one load (fixed and trim part) is {100 * amplifier['load_sigma']:.2f} % of its "
              f"{amplifier['load_current'] * 1e6:.2f} uA, from {MISMATCH_SAMPLES} copies at tt with the kit's "
              f"mismatch models (seed {MISMATCH_SEED}), and scales with the square root of the number of loads.", "",
              "| node | corner | I0 factor | CM - VCM (mV) | phase margin (deg) | UGF (kHz) | DC gain | slowest pole (kHz) "
              "| amplifier margin (mV) | node margin (mV) | trim up / down (nA) | needed (nA) |",
              "|---|---|---|---|---|---|---|---|---|---|---|---|"]
    for row in amplifier["rows"]:
        slowest = min(STAGES, key=lambda stage: row[f"pole_{stage}"])
        lines.append(f"| {row['node']} | {row['corner']} | {row['factor']:g} | {row['cm_offset'] * 1e3:+.1f} | "
                     f"{row['phase_margin']:.1f} | {row['ugf'] / 1e3:.0f} | {row['dc_gain']:.1f} | "
                     f"{row[f'pole_{slowest}'] / 1e3:.0f} ({slowest}) | {row['margin'] * 1e3:.0f} ({row['device']}) | "
                     f"{row['neighbour_margin'] * 1e3:.0f} ({row['neighbour']}) | "
                     f"{row['trim_up'] * 1e9:.0f} / {row['trim_down'] * 1e9:.0f} | {row['trim_need'] * 1e9:.0f} |")
    return "\n".join(lines) + "\n"


def validate(data, names, where):
    """Fails on a garbled cmfb table, or on one whose devices the sizing does not hold; its rows, once it has them,
    must cover every filter node, corner and current factor."""
    if "cmfb" not in data:
        return
    here = f"{where}: cmfb"
    table = sizingfile.mapping(data["cmfb"], here)
    for role in netlist.ROLES["cmfb"]:
        if role not in data["devices"]:
            raise sizingfile.SizingFileError(f"{where} holds cmfb but sizes no {role} device")
    sizingfile.finite(sizingfile.item(table, "ratio", here), f"{here} ratio", positive=True)
    sizingfile.finite(sizingfile.item(table, "trim_gate", here), f"{here} trim_gate", positive=True)
    sizingfile.finite(sizingfile.item(table, "search_width", here), f"{here} search_width", positive=True)
    if "rows" not in table:
        return
    for key in ("load_sigma", "load_current", "delivered"):
        sizingfile.finite(sizingfile.item(table, key, here), f"{here} {key}", positive=True)
    rows = table["rows"]
    if not isinstance(rows, (list, tuple)):
        raise sizingfile.SizingFileError(f"{here} rows is not a list of rows")
    sizingfile.node_rows(rows, here, ROW_NAMES, ROW_FIGURES, divider.FILTER_NODES, names, CURRENT_FACTORS)
