import copy
import math
from fractions import Fraction
from pathlib import Path

from cliffgm import divider, kit, netlist, pending, sizingfile, spice
from cliffgm import sizing as transconductors

# long units for matching; both carry a fraction of a microampere at the smallest I0
DEVICES = {
    "bn": {"type": "nfet", "w": 2.0, "l": 8.0, "units": 1},
    "bp": {"type": "pfet", "w": 2.0, "l": 8.0, "units": 1},
}
# the tail ratio of the common-mode amplifiers until the sizing holds its own
CMFB_RATIO = 0.25
# the load of a common-mode tail pin: the diode MD of cmfb, or one like the divider's MTD before cmfb is sized
CMFB_LOAD = "cref"
CMFB_STAND_IN = "dtail"
VDS_MARGIN = transconductors.VDS_MARGIN
CURRENT_FACTORS = transconductors.CURRENT_FACTORS

# the reference MNR and the VBP sink MNV have equal units; MNL feeds the diode MPL of the divider tails
REFERENCE_UNITS = (2, 4, 6, 8)
DIODE_UNITS = tuple(range(2, 17, 2))
STACK_LIMIT = 12
# a common-mode tail is drawn from short stacks, because a stack's share of current drifts over the corners and the
# common mode of a node moves about 0.7 V for every unit of I0 in its amplifier's tail; the amplifier's own mirror
# takes up the error of the count at tt
CMFB_STACK_LIMIT = 3
OUTPUT_UNITS = 24
CORRECTIONS = 4

# a node divider delivers no more than its ratio, because more It over-cancels the node while less only raises its
# net conductance inside the window; the input divider delivers no less, because its ratio is the least that keeps
# VB following the input
DOWN, UP, NEAREST = "down", "up", "nearest"
DIVIDER_OUTPUTS = {"ITIN": ("input", UP), "IT1": ("1", DOWN), "ITL": ("L", DOWN), "IT3": ("3", DOWN)}
CMFB_OUTPUTS = ("ICM1", "ICML", "ICM3")
PINS = ("VBP",) + tuple(netlist.BIAS_OUTPUTS)
DEVICE_NAMES = tuple(name for name, *_ in netlist.logical("bias", {}))
WINDOW = divider.WINDOW
# the stored error is delivered / wanted - 1 in %, to the last bits of a double
ERROR_AGREEMENT = 1e-6
# the figures of the bias table in the sizing file
OUTPUT_FIGURES = ("wanted", "count_ratio", "factor")
ROW_FIGURES = ("factor", "i0", "margin")
PIN_FIGURES = ("current", "ratio", "error")
WINDOW_FIGURES = ("it", "ratio", "net_p", "net_n", "vb_error")


class BiasError(RuntimeError):
    pass


def wanted(sizing):
    """The ratio to I0 that every output of the bias cell must deliver, VBP taken as 1."""
    dividers = sizing["dividers"]
    found = {"VBP": 1.0}
    for pin, (node, _) in DIVIDER_OUTPUTS.items():
        found[pin] = float(dividers["input"]["ratio"] if node == "input" else dividers["nodes"][node]["ratio"])
    cmfb = sizing.get("cmfb", {})
    ratio = float(cmfb["ratio"]) if "ratio" in cmfb else CMFB_RATIO
    for pin in CMFB_OUTPUTS:
        found[pin] = ratio
    for pin, ratio in found.items():
        if not (math.isfinite(ratio) and ratio > 0):
            raise BiasError(f"the wanted ratio of {pin} is {ratio!r}, not a positive number")
    return found


def fraction(target, rounding, limit=OUTPUT_UNITS, stacks=STACK_LIMIT):
    """(parallel, stack) of an output whose ratio parallel / stack to its unit current is the greatest not above
    target (down), the least not below it (up) or the nearest, ties to the lower (nearest). parallel is even, so that
    the output has a common centroid; of equal ratios the fewest units win.
    """
    if not (math.isfinite(target) and target > 0):
        raise BiasError(f"a unit-count ratio of {target!r} cannot be drawn")
    if rounding not in (DOWN, UP, NEAREST):
        raise BiasError(f"unknown rounding {rounding!r}")
    goal = Fraction(target)
    best = None
    for stack in range(1, stacks + 1):
        for parallel in range(2, limit // stack + 1, 2):
            ratio = Fraction(parallel, stack)
            if (rounding == DOWN and ratio > goal) or (rounding == UP and ratio < goal):
                continue
            key = (abs(ratio - goal), ratio, parallel * stack)
            if best is None or key < best[0]:
                best = (key, parallel, stack)
    if best is None:
        raise BiasError(f"no output of at most {limit} units rounds {target:g} {rounding}")
    return best[1], best[2]


def choose(sizing, targets=None):
    """Unit counts of every device: the reference, VBP and low-line units and the output of every pin, with the
    least worst ratio error over the outputs, then the fewest units. targets replaces the wanted ratios."""
    ratios = targets or wanted(sizing)
    source_units = int(sizing["devices"]["src"]["units"])
    best = None
    for reference in REFERENCE_UNITS:
        for low in range(1, reference + 1):
            for diode in DIODE_UNITS:
                base = Fraction(low, reference * diode)
                outputs = {}
                for pin, (_, rounding) in DIVIDER_OUTPUTS.items():
                    try:
                        outputs[pin] = fraction(float(ratios[pin] / base), rounding)
                    except BiasError:
                        break
                else:
                    errors = [abs(float(Fraction(*outputs[pin]) * base) / ratios[pin] - 1) for pin in outputs]
                    units = 2 * reference + low + diode + sum(p * s for p, s in outputs.values())
                    key = (max(errors), units, reference, low, diode)
                    if best is None or key < best[0]:
                        best = (key, reference, low, diode, outputs)
    if best is None:
        raise BiasError("no unit counts draw the divider tails")
    _, reference, low, diode, outputs = best
    for pin in CMFB_OUTPUTS:
        outputs[pin] = fraction(float(ratios[pin] / Fraction(low, reference * diode)), NEAREST, stacks=stack_limit(pin))
    devices = {"MNR": (reference, 1), "MNV": (reference, 1), "MNL": (low, 1), "MPV": (source_units, 1),
               "MPL": (diode, 1)}
    devices.update({netlist.BIAS_OUTPUTS[pin]: counts for pin, counts in outputs.items()})
    return {name: {"parallel": parallel, "stack": stack} for name, (parallel, stack) in devices.items()}


def count_ratio(devices, pin):
    """The ratio of an output to I0 that its unit counts give."""
    def share(name):
        return Fraction(devices[name]["parallel"], devices[name]["stack"])
    if pin == "VBP":
        return float(share("MNV") / share("MNR"))
    output = share(netlist.BIAS_OUTPUTS[pin])
    return float(share("MNL") / share("MNR") * output / share("MPL"))


def with_bias(sizing, devices=None, targets=None):
    """A copy of a sizing with the bias units and the unit counts of every device of the cell."""
    result = sizing.to_dict() if hasattr(sizing, "to_dict") else copy.deepcopy(sizing)
    for role, size in DEVICES.items():
        result["devices"].setdefault(role, copy.deepcopy(size))
    result.setdefault("bias", {})["devices"] = devices or choose(result, targets)
    return result


def factors(sizing, typical, folder):
    """The delivered over the unit-count ratio of every sourced output at tt."""
    i0 = sizing["corners"][typical.name]["i0"]
    currents, _ = operating_point(sizing, typical, i0, x_voltage(sizing, typical.name, CURRENT_FACTORS[0]), folder)
    return {pin: currents[pin] / i0 / count_ratio(sizing["bias"]["devices"], pin) for pin in netlist.BIAS_OUTPUTS}


def pick(side, target, runs):
    """The (parallel, stack) of runs, a table of counts to their delivered ratio at tt, nearest to target on the side
    of its rounding; the nearest of all where none lies on that side. Ties keep the fewer units."""
    if not runs:
        raise BiasError("no counts were run")
    allowed = {counts: ratio for counts, ratio in runs.items()
               if side == NEAREST or (side == DOWN and ratio <= target) or (side == UP and ratio >= target)}
    pool = allowed or runs
    return min(pool, key=lambda counts: (abs(pool[counts] - target), counts[0] * counts[1], counts))


def corrected(sizing, corners, folder):
    """The sizing with the unit counts of every output chosen on the ratio that the units deliver at tt.

    The reference, VBP and low-line units come from the unit-count search. Each output is then rounded again against
    its wanted ratio over the systematic factor of its last run (delivered over unit-count ratio), because a series
    stack of the kit's units carries several % less or more than its share, depending on the stack length and the
    inversion level. Of every count run, the one nearest its wanted ratio at tt on the side of its rounding is kept.
    """
    typical = next((corner for corner in corners if corner.name == "tt"), None)
    if typical is None:
        raise BiasError("the corners hold no tt, at which the mirrors' systematic factors are taken")
    current = with_bias(sizing)
    ratios = wanted(current)
    devices = current["bias"]["devices"]
    runs = {pin: {} for pin in netlist.BIAS_OUTPUTS}
    for step in range(CORRECTIONS):
        found = factors(current, typical, Path(folder) / f"{step}")
        devices = copy.deepcopy(current["bias"]["devices"])
        for pin, factor in found.items():
            name = netlist.BIAS_OUTPUTS[pin]
            counts = (devices[name]["parallel"], devices[name]["stack"])
            base = count_ratio(devices, pin) * counts[1] / counts[0]
            runs[pin][counts] = factor * count_ratio(devices, pin)
            parallel, stack = fraction(ratios[pin] / (factor * base), rounding(pin), stacks=stack_limit(pin))
            devices[name] = {"parallel": parallel, "stack": stack}
        if devices == current["bias"]["devices"]:
            break
        current = with_bias(sizing, devices=devices)
    for pin in netlist.BIAS_OUTPUTS:
        parallel, stack = pick(rounding(pin), ratios[pin], runs[pin])
        devices[netlist.BIAS_OUTPUTS[pin]] = {"parallel": parallel, "stack": stack}
    current = with_bias(sizing, devices=devices)
    return current, factors(current, typical, Path(folder) / "final")


def loads(sizing):
    """(pin, geometry) of the NMOS diode that loads every sourced output, lower case."""
    found = []
    for pin in netlist.BIAS_OUTPUTS:
        role = "dtail"
        if pin == "ITIN" and netlist.ROLES[netlist.INPUT_DIVIDER][1] in sizing["devices"]:
            role = netlist.ROLES[netlist.INPUT_DIVIDER][1]
        if pin in CMFB_OUTPUTS:
            role = CMFB_LOAD if CMFB_LOAD in sizing["devices"] else CMFB_STAND_IN
        size = sizing["devices"][role]
        found.append((pin.lower(), {"units": int(size["units"]), "w": size["w"], "l": size["l"]}))
    return found


def probes():
    found = []
    for name, role, *_ in netlist.logical("bias", {}):
        model = kit.NFET if role == "bn" else kit.PFET
        found.append((name.lower(), f"x{name.lower()}_0", model))
    return found


def x_voltage(sizing, corner, factor):
    """X of gmcell_2out at a corner and current factor, where the drain of MS sits in the filter."""
    for row in sizing["checks"]:
        if row["cell"] == "gmcell_2out" and row["corner"] == corner and row["factor"] == factor:
            return row["x"]
    raise BiasError(f"the sizing has no check row of gmcell_2out at {corner}, {factor:g} I0")


def operating_point(sizing, corner, i0, x, folder):
    """Delivered current and pin voltage of every output, VBP as the current of a stand-in MS, and the operating
    point of unit 0 of every device, which sits at the drain of its stack."""
    source = sizing["devices"]["src"]
    deck = spice.render("bias_op.sp", corner=corner.name, header=kit.header(corner),
                        netlist=netlist.subckt("bias", sizing), vdd=corner.vdd, i0=i0, loads=loads(sizing),
                        nmodel=kit.NFET, pmodel=kit.PFET, src_w=source["w"], src_l=source["l"],
                        src_units=int(source["units"]), x=x, prefix="xbias", probes=probes())
    figures = spice.run(deck, folder, reuse=True)
    return read(figures, corner.name)


def read(figures, corner):
    """Currents of every pin and the VDS margin of every device from the printed figures; a missing or
    non-positive current fails."""
    currents, margins = {}, {}
    for pin in PINS:
        key = f"{pin.lower()}.current"
        if key not in figures:
            raise BiasError(f"the bias bench printed no {key} at {corner}")
        if not figures[key] > 0:
            raise BiasError(f"{pin} delivers {figures[key]:g} A at {corner}, not a current into its load")
        currents[pin] = figures[key]
    for name in DEVICE_NAMES:
        try:
            margins[name] = abs(figures[f"{name.lower()}.vds"]) - abs(figures[f"{name.lower()}.vdsat"])
        except KeyError as error:
            raise BiasError(f"the bias bench printed no operating point of {name} at {corner}") from error
    return currents, margins


def row(corner, factor, i0, currents, margins, ratios):
    device = min(margins, key=margins.get)
    outputs = {}
    for pin in PINS:
        ratio = currents[pin] / i0
        outputs[pin] = {"current": currents[pin], "ratio": ratio, "error": 100 * (ratio / ratios[pin] - 1)}
    return {"corner": corner, "factor": factor, "i0": i0, "margin": margins[device], "device": device,
            "margins": margins, "outputs": outputs}


def window(sizing, rows, corners, folder, workers):
    """The net conductance of every wire of nodes 1, L and 3 with the It that the bias cell delivers at each
    corner's I0, by the divider sizer's node run."""
    named = {corner.name: corner for corner in corners}
    delivered = {(entry["corner"], entry["factor"]): entry for entry in rows}
    pins = {node: pin for pin, (node, _) in DIVIDER_OUTPUTS.items()}
    jobs = [(node, name) for node in divider.FILTER_NODES for name in named]

    def one(job):
        node, name = job
        entry = delivered[(name, CURRENT_FACTORS[0])]
        i0 = entry["i0"]
        ratio = entry["outputs"][pins[node]]["ratio"]
        place = Path(folder) / node / name
        sets = divider.nodesets(node, sizing, named[name], i0, place / "nodeset")
        load = sizing.get("spec", {}).get("load", 0.0) if node == divider.LOADED else 0.0
        figures = divider.node_figures(node, divider.NODE_CELLS[node], sizing, named[name], i0, ratio, place, sets,
                                       load)
        net_p, net_n = divider.wire_percent(figures, sizing["corners"][name]["gm"])
        return node, name, {"it": ratio * i0, "ratio": ratio, "net_p": net_p, "net_n": net_n,
                            "vb_error": figures["vb_error"]}

    found = {node: {} for node in divider.FILTER_NODES}
    for node, name, entry in spice.parallel(one, jobs, workers):
        found[node][name] = entry
    return found


def run(sizing, folder, corners=None, workers=7):
    """Unit counts, the operating point of the loaded cell at every corner's I0 and 1.1 times it, and the node
    window with the delivered It; returns the sizing with its bias table."""
    folder = Path(folder)
    corners = corners or kit.corners()
    sized, systematic = corrected(sizing, corners, folder / "choice")
    ratios = wanted(sized)
    jobs = [(corner, factor) for corner in corners for factor in CURRENT_FACTORS]

    def one(job):
        corner, factor = job
        i0 = sized["corners"][corner.name]["i0"] * factor
        currents, margins = operating_point(sized, corner, i0, x_voltage(sized, corner.name, factor),
                                            folder / "op" / f"{corner.name}_{factor:g}")
        return row(corner.name, factor, i0, currents, margins, ratios)

    rows = spice.parallel(one, jobs, workers)
    devices = sized["bias"]["devices"]
    sized["bias"]["outputs"] = {pin: {"wanted": ratios[pin], "count_ratio": count_ratio(devices, pin),
                                      "factor": systematic.get(pin, 1.0), "rounding": rounding(pin)} for pin in PINS}
    sized["bias"]["rows"] = rows
    sized["bias"]["window"] = window(sized, rows, corners, folder / "window", workers)
    return sized


def stack_limit(pin):
    return CMFB_STACK_LIMIT if pin in CMFB_OUTPUTS else STACK_LIMIT


def rounding(pin):
    if pin in DIVIDER_OUTPUTS:
        return DIVIDER_OUTPUTS[pin][1]
    return NEAREST if pin in CMFB_OUTPUTS else "exact"


def check(sized):
    """Every miss of the bias cell as (pending key, message): the VDS margin of every device at every corner and
    current factor, and the window of every wire of nodes 1, L and 3 with the delivered It."""
    bias = sized["bias"]
    failures = []
    for entry in bias["rows"]:
        if entry["margin"] < VDS_MARGIN:
            failures.append(("plan:bias:margin", f"{entry['device']} of the bias cell has {entry['margin'] * 1e3:.1f} mV "
                             f"of VDS margin at {entry['corner']}, {entry['factor']:g} I0"))
    for node, rows in bias["window"].items():
        key = f"plan:bias:node_{node}:window"
        found = [(corner, wire, row[f"net_{wire}"]) for corner, row in rows.items() for wire in ("p", "n")]
        if not found:
            raise BiasError(f"the bias table holds no window of node {node}")
        low, high = min(found, key=lambda item: item[2]), max(found, key=lambda item: item[2])
        if low[2] < 100 * WINDOW[0]:
            failures.append((key, f"wire {low[1].upper()} of node {node} is over-cancelled at {low[0]} with the "
                             f"delivered It ({low[2]:+.3f} % of Gm)"))
        if high[2] > 100 * WINDOW[1]:
            failures.append((key, f"wire {high[1].upper()} of node {node} keeps {high[2]:+.3f} % of Gm at {high[0]} "
                             f"with the delivered It, above {100 * WINDOW[1]:g} %"))
    return failures


def pending_keys(path):
    return pending.keys(path, "plan:bias:", BiasError)


def judge(failures, keys):
    """Fails on a miss that the pending list does not hold, and on a pending bias row under which nothing fails."""
    return pending.judge(failures, keys, BiasError)


def report(sized):
    bias = sized["bias"]
    devices = bias["devices"]
    order = [corner.name for corner in kit.corners()]
    rows = sorted(bias["rows"], key=lambda entry: (order.index(entry["corner"]) if entry["corner"] in order
                                                    else len(order), entry["factor"]))
    lines = ["## Bias cell", "",
             f"The cell sinks I0 in the NMOS diode MNR at IBIAS. MNV mirrors it into the PMOS diode MPV of the src unit, "
             "whose gate line VBP biases every I0 source and fixed load. MNL mirrors a share of I0 into the PMOS diode "
             "MPL, whose gate line VPL biases the divider tails ITIN, IT1, ITL and IT3 and the common-mode tails "
             "ICM1, ICML and ICM3. Every device is drawn from repeated units, each output as parallel stacks of series "
             "units, so that a small ratio needs no narrow device. The counts are first rounded on the unit-count ratio "
             "and then again on the ratio over the systematic factor (delivered over unit-count ratio at tt) of the "
             f"last choice, at most {CORRECTIONS} times. Of every choice run, a node divider keeps the one whose "
             "ratio delivered at tt is the greatest not above its sized ratio, the input divider the least not below "
             "it, and a common-mode tail the nearest, because more It over-cancels a node while the input divider's "
             "ratio is the least that keeps VB following the input.", "",
             "| device | unit | parallel | stack |", "|---|---|---|---|"]
    roles = {name: role for name, role, *_ in netlist.logical("bias", sized)}
    for name in DEVICE_NAMES:
        size = sized["devices"][roles[name]]
        lines.append(f"| {name} | {size['type']} {size['w']:g}/{size['l']:g} | {devices[name]['parallel']} | "
                     f"{devices[name]['stack']} |")
    lines += ["", "Each divider output is run into an NMOS diode of the geometry of the divider's MTD, each common-mode "
              f"tail into the diode MD of cmfb (one of {CMFB_STAND_IN} where cmfb is not sized), and VBP into a stand-in MS of the src unit with "
              "its drain held at X of gmcell_2out. The error is the delivered ratio over the wanted one, less 1.", "",
              "| output | wanted | units | unit-count ratio | " + " | ".join(
                  f"{entry['corner']}{' +10 %' if entry['factor'] > 1 else ''}" for entry in rows) + " |",
              "|---|---|---|---|" + "---|" * len(rows)]
    for pin in PINS:
        output = bias["outputs"][pin]
        name = "MNV" if pin == "VBP" else netlist.BIAS_OUTPUTS[pin]
        errors = " | ".join(f"{entry['outputs'][pin]['ratio']:.4f} ({entry['outputs'][pin]['error']:+.2f} %)"
                            for entry in rows)
        lines.append(f"| {pin} | {output['wanted']:.4f} | {devices[name]['parallel']} x {devices[name]['stack']} | "
                     f"{output['count_ratio']:.4f} | {errors} |")
    lines += ["", f"The factor column is the delivered over the unit-count ratio at tt of the kept counts. Every device "
              f"must keep {VDS_MARGIN * 1e3:g} mV of VDS margin at the drain unit of its stack.", "",
              "| output | factor at tt |", "|---|---|"]
    lines += [f"| {pin} | {bias['outputs'][pin]['factor']:.4f} |" for pin in netlist.BIAS_OUTPUTS]
    lines += ["", "| corner | I0 (uA) | least VDS margin (mV) | device |", "|---|---|---|---|"]
    for entry in rows:
        lines.append(f"| {entry['corner']}{' +10 %' if entry['factor'] > 1 else ''} | {entry['i0'] * 1e6:.3f} | "
                     f"{entry['margin'] * 1e3:.0f} | {entry['device']} |")
    lines += ["", f"The net conductance of every wire of nodes 1, L and 3 is measured again by the divider sizer's "
              f"node run with the It that the bias cell delivers at each corner's I0. Its window is "
              f"{100 * WINDOW[0]:g} to {100 * WINDOW[1]:g} % of Gm.", "",
              "| node | corner | It (nA) | It / I0 | net P, N (% of Gm) | VB - VCM (mV) |", "|---|---|---|---|---|---|"]
    for node in divider.FILTER_NODES:
        entries = bias["window"][node]
        for corner in sorted(entries, key=lambda name: order.index(name) if name in order else len(order)):
            entry = entries[corner]
            lines.append(f"| {node} | {corner} | {entry['it'] * 1e9:.1f} | {entry['ratio']:.4f} | "
                         f"{entry['net_p']:+.3f}, {entry['net_n']:+.3f} | {entry['vb_error'] * 1e3:+.3f} |")
    lines.append("")
    return "\n".join(lines)


def validate(data, names, where):
    """Fails on a garbled bias table, on one without the dividers that it feeds or whose devices the sizing does
    not hold, and on delivered ratios and errors that disagree with their currents."""
    if "bias" not in data:
        return
    if "dividers" not in data:
        raise sizingfile.SizingFileError(f"{where} holds a bias table but no dividers")
    here = f"{where}: bias"
    table = sizingfile.mapping(data["bias"], here)
    for role in netlist.ROLES["bias"]:
        if role not in data["devices"]:
            raise sizingfile.SizingFileError(f"{where} holds a bias table but sizes no {role} device")
    devices = sizingfile.mapping(sizingfile.item(table, "devices", here), f"{here} devices")
    for name in DEVICE_NAMES:
        entry = sizingfile.mapping(sizingfile.item(devices, name, f"{here} devices"), f"{here} device {name}")
        for key in ("parallel", "stack"):
            sizingfile.whole(sizingfile.item(entry, key, f"{here} device {name}"), f"{here} device {name} {key}")

    outputs = sizingfile.mapping(sizingfile.item(table, "outputs", here), f"{here} outputs")
    for pin in PINS:
        place = f"{here} output {pin}"
        entry = sizingfile.mapping(sizingfile.item(outputs, pin, f"{here} outputs"), place)
        sizingfile.numbers(entry, OUTPUT_FIGURES, place)
        for key in OUTPUT_FIGURES:
            sizingfile.finite(entry[key], f"{place} {key}", positive=True)
        sizingfile.named(sizingfile.item(entry, "rounding", place), f"{place} rounding")

    rows = sizingfile.item(table, "rows", here)
    if not isinstance(rows, (list, tuple)):
        raise sizingfile.SizingFileError(f"{here} rows is not a list of rows")
    seen = set()
    for index, row in enumerate(rows, 1):
        place = f"{here} row {index}"
        row = sizingfile.mapping(row, place)
        corner = sizingfile.named(sizingfile.item(row, "corner", place), f"{place} corner")
        sizingfile.named(sizingfile.item(row, "device", place), f"{place} device")
        sizingfile.numbers(row, ROW_FIGURES, place)
        place = f"{place} ({corner}, {row['factor']:g} I0)"
        margins = sizingfile.mapping(sizingfile.item(row, "margins", place), f"{place} margins")
        for name in DEVICE_NAMES:
            sizingfile.finite(sizingfile.item(margins, name, f"{place} margins"), f"{place} margin of {name}")
        delivered = sizingfile.mapping(sizingfile.item(row, "outputs", place), f"{place} outputs")
        for pin in PINS:
            entry = sizingfile.mapping(sizingfile.item(delivered, pin, f"{place} outputs"), f"{place} {pin}")
            sizingfile.numbers(entry, PIN_FIGURES, f"{place} {pin}")
            for key in ("current", "ratio"):
                sizingfile.finite(entry[key], f"{place} {pin} {key}", positive=True)
            ratio = entry["current"] / row["i0"]
            error = 100 * (entry["ratio"] / outputs[pin]["wanted"] - 1)
            if abs(entry["ratio"] / ratio - 1) > ERROR_AGREEMENT or abs(entry["error"] - error) > ERROR_AGREEMENT:
                raise sizingfile.SizingFileError(f"{place} {pin} ratio {entry['ratio']:.6g} and error "
                                                 f"{entry['error']:.6g} % disagree with its current, I0 and wanted "
                                                 "ratio")
        if (corner, row["factor"]) in seen:
            raise sizingfile.SizingFileError(f"{place} repeats an earlier row")
        seen.add((corner, row["factor"]))
    found = {corner for corner, _ in seen}
    missing = [f"{corner} at {factor:g} I0" for corner in names for factor in CURRENT_FACTORS
               if (corner, factor) not in seen]
    extra = sorted(found - set(names)) if names else []
    if missing or extra:
        raise sizingfile.SizingFileError(f"{here} rows miss {', '.join(missing) or 'nothing'} and hold corners "
                                         f"{', '.join(extra) or 'none'} beyond the limits file")

    window = sizingfile.mapping(sizingfile.item(table, "window", here), f"{here} window")
    if sorted(window) != sorted(divider.FILTER_NODES):
        raise sizingfile.SizingFileError(f"{here} window holds nodes {', '.join(window) or 'none'}, not "
                                         f"{', '.join(divider.FILTER_NODES)}")
    for node, entries in window.items():
        place = f"{here} window of node {node}"
        entries = sizingfile.mapping(entries, place)
        sizingfile.covers(entries, names, place)
        for corner, entry in entries.items():
            sizingfile.numbers(sizingfile.mapping(entry, f"{place} at {corner}"), WINDOW_FIGURES,
                               f"{place} at {corner}")
