import functools
import math
from pathlib import Path

from cliffgm import cmfb, divider, kit, netlist, prototype, sizingfile, spice, vbdiv

# reference paper, section 5: C1, CL2, C3 and C2 in pF
PAPER = {"C1": 61.8, "CL2": 49.4, "C3": 61.8, "C2": 10.3}
# (ratio, numerator, denominator, bound); c2/c1 of the scipy prototype is 0.1765 against the paper's 0.1667
PAPER_RATIOS = (("C1:C3", "C1", "C3", 0.01), ("CL2:C1", "CL2", "C1", 0.01), ("C2:C1", "C2", "C1", 0.07))
# about 330 um of 0.3 um met1 from the cells to the array at 0.089 fF/um (25.78 aF/um2 and 40.57 aF/um an edge
# over the well in the kit's Magic tech file); the routing is not drawn yet, so this is an allowance
WIRING = 30e-15
# the common-mode amplifier's input pairs are measured on the wires with the node, so nothing is added for them
SENSE = 0.0
# the averager and the common-mode amplifier are sized after the ladder, so the wires are measured with them at
# these provisional figures: the averager's tails at the largest count of its search and the amplifier's tail at
# its first guess. The gates on a wire barely follow either current.
PROVISIONAL_TAIL = vbdiv.TAIL_UNITS[-1]
PROVISIONAL_RATIO = cmfb.RATIO_GUESSES[0]
# square unit sides of cap_mim_m3_1 in um, from which the unit is chosen
SIDES = (6.0, 7.0, 8.0, 9.0, 10.0, 11.0, 12.0, 13.0, 14.0, 15.0)
# each bridging capacitor holds at least this many units, so that one unit's edge error weighs at most a quarter
LEAST_BRIDGE_UNITS = 4
UNIT_FREQUENCY = 1e6
INPUT = "IN"
SOURCE = "tin"
# the parasitic capacitance of a wire must lie between these bounds at every corner, in F
PARASITIC_RANGE = (0.05e-12, 1.5e-12)
# the lists, names and figures of the ladder table in the sizing file
PROTOTYPE_LISTS = ("shunt", "series", "bridge", "zeros")
CONNECTION_NAMES = ("transconductor", "cell", "input", "node")
PAPER_FIGURES = ("ladder", "paper", "deviation", "bound")
WIRE_FIGURES = ("c_p", "c_n", "g_p_edge", "g_n_edge")
CAPACITOR_FIGURES = ("c", "target", "drawn", "parasitic", "wiring", "rounding")
CAPACITOR_KINDS = ("node", "bridge")


class LadderError(ValueError):
    pass


def node_names(order):
    """Node of each ladder element in order: "1", "L", "3" for order 3; "1", "L2", "3", "L4", "5", ... above."""
    inductors = order // 2
    return [str(number) if number % 2 else ("L" if inductors == 1 else f"L{number}")
            for number in range(1, order + 1)]


def instance(node):
    return f"t{node.lower()}"


def connections(ladder):
    """The transconductor connection table: every output pair as (transconductor, cell, input, pair, node, sign).

    Tin feeds node 1. The cell of every node drives the node before it with -Gm and the one after it with +Gm, and
    the cells of the first and last nodes drive their own node with -Gm (the terminations) on pair 1.
    """
    nodes = node_names(ladder.order)
    rows = [{"transconductor": SOURCE, "cell": "gmcell_1out", "input": INPUT, "pair": 1, "node": nodes[0], "sign": 1}]
    last = len(nodes) - 1
    for index, node in enumerate(nodes):
        if index == 0:
            outputs = [(node, -1), (nodes[1], 1)]
        elif index == last:
            outputs = [(node, -1), (nodes[index - 1], -1)]
        else:
            outputs = [(nodes[index - 1], -1), (nodes[index + 1], 1)]
        for pair, (target, sign) in enumerate(outputs, 1):
            rows.append({"transconductor": instance(node), "cell": "gmcell_2out", "input": node, "pair": pair,
                         "node": target, "sign": sign})
    return rows


def drivers(rows):
    """The node bench's view of a connection table: (drivers, load) of every node, as in divider.NODES."""
    found = {}
    for row in rows:
        found.setdefault(row["node"], ([], None))[0].append((row["transconductor"], row["cell"], row["pair"],
                                                              row["sign"] < 0))
    loads = {row["input"]: (row["transconductor"], row["cell"]) for row in rows if row["input"] != INPUT}
    return {node: (entries, loads.get(node)) for node, (entries, _) in found.items()}


def check_bench(rows):
    """Fails where the node bench of the divider sizer disagrees with the connection table for a node of both."""
    generated = drivers(rows)
    problems = []
    for node in divider.FILTER_NODES:
        if node not in generated:
            problems.append(f"the ladder has no node {node}")
            continue
        entries, load = generated[node]
        bench_entries, bench_load = divider.NODES[node]
        if sorted(entries) != sorted(bench_entries) or load != bench_load:
            problems.append(f"node {node} is driven by {sorted(entries)} into {load} in the ladder, but by "
                            f"{sorted(bench_entries)} into {bench_load} on the node bench")
    if problems:
        raise LadderError("; ".join(problems))
    return generated


def capacitors(ladder, gm, band_edge):
    """The capacitors of the half circuit before the parasitic correction, C = c Gm / wp, each drawn once a wire."""
    scale = gm / (2 * math.pi * band_edge)
    nodes = node_names(ladder.order)
    found = []
    for index, node in enumerate(nodes):
        number = index + 1
        if index % 2 == 0:
            value = ladder.shunt[index // 2]
            found.append({"name": f"C{number}", "kind": "node", "nodes": [node], "c": value, "target": value * scale})
        else:
            value = ladder.series[index // 2]
            found.append({"name": f"CL{number}", "kind": "node", "nodes": [node], "c": value,
                          "target": value * scale})
    for index, value in enumerate(ladder.bridge):
        if value > 0:
            number = 2 * index + 2
            ends = [nodes[number - 2], nodes[number]]
            found.append({"name": f"C{number}", "kind": "bridge", "nodes": ends, "c": value,
                          "target": value * scale})
    return found


def paper_ratios(ladder):
    """Rows comparing the capacitor ratios of a third-order ladder with those of the reference paper."""
    if ladder.order != 3:
        raise LadderError(f"order: the reference paper's filter is of order 3, not {ladder.order}")
    ours = {"C1": ladder.shunt[0], "CL2": ladder.series[0], "C3": ladder.shunt[1], "C2": ladder.bridge[0]}
    rows = []
    for name, top, bottom, bound in PAPER_RATIOS:
        value, paper = ours[top] / ours[bottom], PAPER[top] / PAPER[bottom]
        rows.append({"ratio": name, "ladder": value, "paper": paper, "deviation": value / paper - 1, "bound": bound})
    return rows


def check_paper(rows):
    failures = [f"{row['ratio']} is {row['ladder']:.4f} against the paper's {row['paper']:.4f} "
                f"({100 * row['deviation']:+.2f} %, bound {100 * row['bound']:g} %)"
                for row in rows if not abs(row["deviation"]) <= row["bound"]]
    if failures:
        raise LadderError("; ".join(failures))
    return rows


def unit_capacitance(corner, side, folder):
    deck = spice.render("mim.sp", header=kit.header(corner), corner=corner.name, model=kit.MIM, w=side, l=side,
                        frequency=UNIT_FREQUENCY)
    value = spice.run(deck, folder, wanted=("c",), reuse=True)["c"]
    if not value > 0:
        raise LadderError(f"the {side:g} um MIM unit has {value:g} F at {corner.name}")
    return value


def round_units(drawn, unit):
    """Whole units of a drawn value, at least one, and the rounding error of the drawn value."""
    if not drawn > 0:
        raise LadderError(f"a capacitor of {drawn * 1e12:.4f} pF is left to draw after the parasitics")
    count = max(1, round(drawn / unit))
    return count, count * unit / drawn - 1


def counts(table, unit):
    """Units of every capacitor for a unit of capacitance unit, as {name: (units, rounding error)}. Every shunt node
    (C1 and C3) takes the count of the mean of their drawn values, and its rounding error is against that mean."""
    shunts = [entry for entry in table if entry["kind"] == "node" and not entry["name"].startswith("CL")]
    shared = sum(entry["drawn"] for entry in shunts) / len(shunts)
    shared_count, shared_error = round_units(shared, unit)
    found = {}
    for entry in table:
        found[entry["name"]] = (shared_count, shared_error) if entry in shunts else round_units(entry["drawn"], unit)
    return found


def choose_unit(ladder, gm, band_edge, parasitic, values, scales, wiring=None):
    """The side whose capacitor table has the least worst error of total capacitance over every capacitor and
    corner, of the sides that give each bridging capacitor at least LEAST_BRIDGE_UNITS units; of equal errors the
    larger side. values maps side to corner to the unit's capacitance, scales corner to Gm over that at tt."""
    rows = []
    for side, units in values.items():
        table = design(ladder, gm, band_edge, parasitic, units, scales, wiring=wiring)
        worst = max(abs(error) for entry in table for error in entry["error"].values())
        rounding = max(abs(entry["rounding"]) for entry in table)
        bridge = min((entry["units"] for entry in table if entry["kind"] == "bridge"), default=None)
        rows.append({"side": side, "c_unit": units["tt"], "worst_error": worst, "worst_rounding": rounding,
                     "bridge_units": bridge or 0, "allowed": bridge is None or bridge >= LEAST_BRIDGE_UNITS})
    allowed = [row for row in rows if row["allowed"]]
    if not allowed:
        raise LadderError(f"no unit side of {', '.join(f'{side:g}' for side in values)} um gives each bridging "
                          f"capacitor {LEAST_BRIDGE_UNITS} units")
    best = min(allowed, key=lambda row: (row["worst_error"], -row["side"]))
    return best["side"], rows


def wire_cells(sizing):
    """The sizing with the averager and the common-mode amplifier that sit on every wire of the filter, as sized
    where the sizing holds them and provisional otherwise, and loads(node) for the divider sizer's node sweep."""
    found = sizing if "vbdiv" in sizing else vbdiv.with_averager(sizing, PROVISIONAL_TAIL)
    found = found if "cmfb" in found else cmfb.with_cmfb(found)
    ratio = found["cmfb"]["ratio"] if "cmfb" in found else PROVISIONAL_RATIO

    def loads(node):
        def of(i0):
            attached = [("cm", "cmfb", ["np", "nn", "hold", "cmsense", "icm", "vdd", "vss"])]
            if node in netlist.FAST:
                attached.append(("avg", netlist.AVERAGER, ["np", "nn", "vf", "it", "vdd", "vss"]))
            return attached, [("icm", ratio * i0)], {"vf": found["vcm"]}
        return of
    return found, loads


def parasitics(sizing, corners, band_edge, folder, workers):
    """Capacitance and conductance of each wire of every filter node at the band edge, at every corner, with the
    averager and the common-mode amplifier of the node on the wires."""
    currents = {name: values["i0"] for name, values in sizing["corners"].items()}
    loaded, loads = wire_cells(sizing)

    def one(node):
        ratio = sizing["dividers"]["nodes"][node]["ratio"]
        runs = divider.sweep(node, divider.NODE_CELLS[node], loaded, corners, currents, ratio,
                             Path(folder) / node, workers, band_edge=band_edge, loads=loads(node))
        return {corner: {key: figures[key] for key in ("c_p", "c_n", "g_p_edge", "g_n_edge")}
                for corner, figures in runs.items()}

    nodes = divider.FILTER_NODES
    return dict(zip(nodes, spice.together(*[functools.partial(one, node) for node in nodes])))


def check_parasitics(table):
    low, high = PARASITIC_RANGE
    failures = [f"wire {wire.upper()} of node {node} has {row[f'c_{wire}'] * 1e12:.4f} pF at {corner}"
                for node, rows in table.items() for corner, row in rows.items() for wire in ("p", "n")
                if not low <= row[f"c_{wire}"] <= high]
    if failures:
        raise LadderError(f"parasitic capacitance outside {low * 1e12:g} to {high * 1e12:g} pF: "
                          + "; ".join(failures))
    return table


def wire_parasitic(rows, corner):
    """The parasitic capacitance of a node at a corner, the mean of its two wires."""
    return (rows[corner]["c_p"] + rows[corner]["c_n"]) / 2


def design(ladder, gm, band_edge, parasitic, units, scales, typical="tt", wiring=None):
    """The capacitor table: the drawn value of every capacitor at tt, its units, rounding and errors over corners.

    parasitic maps node to corner to wire figures, units corner to the unit's capacitance, and scales corner to the
    Gm of the sizing over that at tt. wiring maps a capacitor to the wiring capacitance read from an extracted
    layout; the others take the allowance (a node capacitor) or none (a bridge).
    """
    wiring = wiring or {}
    table = capacitors(ladder, gm, band_edge)
    for entry in table:
        if entry["kind"] == "node":
            entry["parasitic"] = wire_parasitic(parasitic[entry["nodes"][0]], typical)
            entry["wiring"] = wiring.get(entry["name"], WIRING + SENSE)
        else:
            entry["parasitic"] = 0.0
            entry["wiring"] = wiring.get(entry["name"], 0.0)
        entry["drawn"] = entry["target"] - entry["parasitic"] - entry["wiring"]
    found = counts(table, units[typical])
    for entry in table:
        entry["units"], entry["rounding"] = found[entry["name"]]
    return corner_errors(table, parasitic, units, scales)


def corner_errors(table, parasitic, units, scales):
    """The error of the total capacitance of every capacitor at every corner against c Gm / wp of that corner, with
    Gm as the sizing sets it there."""
    for entry in table:
        errors = {}
        for corner, unit in units.items():
            total = entry["units"] * unit + entry["wiring"]
            if entry["kind"] == "node":
                total += wire_parasitic(parasitic[entry["nodes"][0]], corner)
            errors[corner] = total / (entry["target"] * scales[corner]) - 1
        entry["error"] = errors
    return table


def scales_of(sizing):
    corners = sizing["corners"]
    return {name: corners[name]["gm"] / corners["tt"]["gm"] for name in corners}


def run(sizing, specification, folder, corners=None, workers=7, wiring=None):
    """The ladder of the specification, its mapping onto the cells, the parasitics and the capacitor units; wiring
    holds the wiring capacitance of the capacitors that an extracted layout fed back."""
    folder = Path(folder)
    corners = corners or kit.corners()
    ladder = prototype.from_spec(specification)
    if ladder.order != 3:
        raise LadderError(f"order: the cells and dividers are built for order 3, not {ladder.order}")
    rows = connections(ladder)
    check_bench(rows)
    gm, band_edge = sizing["gm_target"], specification.band_edge
    typical = next((corner for corner in corners if corner.name == "tt"), None)
    if typical is None:
        raise LadderError("the corners hold no tt, from which the capacitors are drawn")

    jobs = [(side, corner) for side in SIDES for corner in corners]
    found, measured = spice.together(
        lambda: parasitics(sizing, corners, band_edge, folder / "parasitics", workers),
        lambda: spice.parallel(lambda job: unit_capacitance(job[1], job[0], folder / "unit" / f"{job[0]:g}" /
                                                            job[1].name), jobs, workers))
    found = check_parasitics(found)
    values = {side: {} for side in SIDES}
    for (side, corner), value in zip(jobs, measured):
        values[side][corner.name] = value
    scales = scales_of(sizing)
    side, candidates = choose_unit(ladder, gm, band_edge, found, values, scales, wiring)
    table = design(ladder, gm, band_edge, found, values[side], scales, wiring=wiring)
    result = dict(sizing)
    result["ladder"] = {
        "prototype": prototype.record(ladder),
        "gm": gm,
        "band_edge": band_edge,
        "nodes": node_names(ladder.order),
        "connections": rows,
        "paper": check_paper(paper_ratios(ladder)),
        "wiring": WIRING,
        "sense": SENSE,
        "parasitics": found,
        "unit": {"w": side, "l": side, "corners": values[side], "candidates": candidates},
        "capacitors": table,
    }
    return result


def check(sized, specification):
    """Fails where the stored ladder is not that of the specification, or its tables disagree with the bench."""
    entry = sized["ladder"]
    ladder = prototype.from_spec(specification)
    stored = entry["prototype"]
    expected = prototype.record(ladder)
    for key in ("kind", "order"):
        if stored[key] != expected[key]:
            raise LadderError(f"{key}: the sizing's ladder is {stored[key]!r}, the specification's {expected[key]!r}")
    for key in ("shunt", "series", "bridge", "zeros"):
        if len(stored[key]) != len(expected[key]) or any(
                not math.isclose(a, b, rel_tol=1e-6, abs_tol=1e-12) for a, b in zip(stored[key], expected[key])):
            raise LadderError(f"order: the sizing's {key} elements {list(stored[key])} are not the specification's "
                              f"{expected[key]}")
    if not math.isclose(entry["band_edge"], specification.band_edge, rel_tol=1e-9):
        raise LadderError(f"band_edge: the sizing's ladder is drawn for {entry['band_edge']:g} Hz")
    rows = [dict(row) for row in entry["connections"]]
    if rows != connections(ladder):
        raise LadderError("the sizing's connection table is not the one of its prototype")
    check_bench(rows)
    check_paper([dict(row) for row in entry["paper"]])
    check_parasitics({node: {corner: dict(row) for corner, row in rows.items()}
                      for node, rows in entry["parasitics"].items()})
    return entry


def drawn_response(entry, frequencies):
    """The prototype's response and that of its elements scaled by the total capacitance at tt, in dB."""
    stored = entry["prototype"]
    ladder = prototype.Prototype(stored["kind"], stored["order"], stored["ripple"], stored["attenuation"],
                                 tuple(stored["shunt"]), tuple(stored["series"]), tuple(stored["bridge"]),
                                 tuple(stored["zeros"]), stored["stop_edge"])
    factors = {row["name"]: 1 + row["error"]["tt"] for row in entry["capacitors"]}
    shunt = tuple(value * factors[f"C{2 * index + 1}"] for index, value in enumerate(ladder.shunt))
    series = tuple(value * factors[f"CL{2 * index + 2}"]
                   for index, value in enumerate(ladder.series))
    bridge = tuple(value * factors.get(f"C{2 * index + 2}", 1.0) for index, value in enumerate(ladder.bridge))
    drawn = prototype.Prototype(ladder.kind, ladder.order, ladder.ripple, ladder.attenuation, shunt, series, bridge,
                                ladder.zeros, ladder.stop_edge)
    return [20 * math.log10(abs(value)) for value in ladder.response(frequencies)], \
        [20 * math.log10(abs(value)) for value in drawn.response(frequencies)]


def _wire_split(table):
    return max(abs(row["c_p"] - row["c_n"]) for rows in table.values() for row in rows.values())


def _spread(rows, corners):
    values = {corner: wire_parasitic(rows, corner) for corner in corners}
    low, high = min(values, key=values.get), max(values, key=values.get)
    return values, (low, values[low]), (high, values[high])


def report(sized):
    entry = sized["ladder"]
    stored = entry["prototype"]
    specification = sized.get("spec", {})
    path, name = specification.get("path", "SPEC"), specification.get("name", "NAME")
    command = f"python -m cliffgm build {path}"
    order = [corner.name for corner in kit.corners()]
    corners = sorted(entry["unit"]["corners"], key=lambda corner: order.index(corner) if corner in order else 99)
    shape = (f"{stored['ripple']:g} dB ripple" + (f", {stored['attenuation']:g} dB attenuation"
                                                  if stored["attenuation"] is not None else "")
             if stored["ripple"] is not None else "maximally flat")
    lines = ["# Ladder and capacitors", "",
             f"This file is generated by `{command}`, which writes it to build/{name}/ladder.md. It is not edited "
             "by hand.", "",
             "## Prototype", "",
             f"The ladder is the {stored['kind']} lowpass of order {stored['order']} ({shape}) of scipy.signal, "
             "doubly and equally terminated (R = 1, band edge 1 rad/s), synthesized by cliffgm.prototype from the "
             "input admittance of the ladder with a shunt capacitor first. Every finite transmission zero is removed "
             "as a series parallel-LC branch after a partial removal of the shunt capacitor before it.", "",
             "| element | value |", "|---|---|"]
    number = 0
    for index in range(stored["order"]):
        number = index + 1
        if index % 2 == 0:
            lines.append(f"| c{number} | {stored['shunt'][index // 2]:.4f} |")
        else:
            lines.append(f"| l{number} | {stored['series'][index // 2]:.4f} |")
            if stored["bridge"][index // 2] > 0:
                lines.append(f"| c{number} | {stored['bridge'][index // 2]:.4f} |")
    if stored["zeros"]:
        lines += ["", f"The transmission zeros lie at {', '.join(f'{zero:.4f}' for zero in stored['zeros'])} times "
                  "the band edge."]
    if stored["stop_edge"] is not None:
        lines += [f"The stopband edge, from the degree equation of the elliptic modulus, lies at "
                  f"{stored['stop_edge']:.5f} times the band edge."]
    lines += ["", "## Reference paper", "",
              "The capacitor ratios of the reference paper (An NIC Voltage Divider for a Linear Transconductor, "
              "section 5: C1 = 61.8, CL2 = 49.4, C3 = 61.8 and C2 = 10.3 pF) are compared with those of the "
              "prototype. "
              + " ".join(f"{row['ratio']} of the prototype is {row['ladder']:.4f} against the paper's "
                         f"{row['paper']:.4f} ({100 * row['deviation']:+.2f} %, held within {100 * row['bound']:g} %)."
                         for row in entry["paper"]), "",
              "| ratio | prototype | paper | deviation (%) | bound (%) |", "|---|---|---|---|---|"]
    for row in entry["paper"]:
        lines.append(f"| {row['ratio']} | {row['ladder']:.4f} | {row['paper']:.4f} | {100 * row['deviation']:+.2f} | "
                     f"{100 * row['bound']:g} |")
    lines += ["", "## Connection table", "",
              "Each node is a pair of wires (P and N). A negative sign is a crossed output pair. The cell of every "
              "node drives the node before it with -Gm and the node after it with +Gm, and the cells of the first "
              f"and last nodes terminate their own node with -Gm on pair 1. Gm is {entry['gm'] * 1e6:g} uS at tt.", "",
              "| transconductor | cell | input node | output pair | output node | sign |", "|---|---|---|---|---|---|"]
    for row in entry["connections"]:
        lines.append(f"| {row['transconductor']} | {row['cell']} | {row['input']} | {row['pair']} | {row['node']} | "
                     f"{'+' if row['sign'] > 0 else '-'}Gm |")

    lines += ["", "## Parasitic capacitance", "",
              "The parasitic capacitance of each wire is measured by the node bench of the divider sizer "
              "(cliffgm/templates/node_z.sp) with an .ac point at the band edge "
              f"({entry['band_edge'] / 1e6:g} MHz), as the imaginary part of the half-circuit admittance over omega. "
              "The bench holds the driving output pairs with their loads, the node's NIC divider at its sized "
              "It / I0, a copy of the cell whose input the node is with its input pair on the wires and its outputs "
              "held, the node's common-mode amplifier and, on nodes 1, L and 3, its averager, and on node "
              f"{divider.LOADED} the output load of the specification. The averager and the amplifier are sized "
              f"after the ladder, so the bench takes the averager's tails at {PROVISIONAL_TAIL} units and the "
              f"amplifier's tails at {PROVISIONAL_RATIO:g} I0. Each corner runs at its own I0. The "
              "conductance at the band edge is that of the same run. The two wires of a node differ by at most "
              f"{_wire_split(entry['parasitics']) * 1e15:.3f} fF, and the table gives their mean.", "",
              "| node | " + " | ".join(corners) + " | spread (pF) |", "|---" * (len(corners) + 2) + "|"]
    for node in [node for node in entry["nodes"] if node in entry["parasitics"]]:
        rows = entry["parasitics"][node]
        values, low, high = _spread(rows, corners)
        lines.append(f"| {node} | " + " | ".join(f"{values[corner] * 1e12:.3f}" for corner in corners)
                     + f" | {(high[1] - low[1]) * 1e12:.3f} ({low[0]} to {high[0]}) |")
    lines += ["", "The conductance of each wire at the band edge, in % of Gm at tt, is as follows.", "",
              "| node | " + " | ".join(corners) + " |", "|---" * (len(corners) + 1) + "|"]
    for node in [node for node in entry["nodes"] if node in entry["parasitics"]]:
        rows = entry["parasitics"][node]
        lines.append(f"| {node} | "
                     + " | ".join(f"{100 * (rows[corner]['g_p_edge'] + rows[corner]['g_n_edge']) / 2 / entry['gm']:.2f}"
                                  for corner in corners) + " |")
    fed = [row["name"] for row in entry["capacitors"] if not math.isclose(
        row["wiring"], entry["wiring"] + entry["sense"] if row["kind"] == "node" else 0.0, rel_tol=1e-9, abs_tol=1e-18)]
    lines += ["", f"A wiring allowance of {entry['wiring'] * 1e15:g} fF a wire is added to the measured value (about "
              "330 um of 0.3 um met1 at 0.089 fF/um, from the area and edge capacitance over the well in the kit's "
              "Magic tech file), and a sense term of "
              f"{entry['sense'] * 1e15:g} fF for the common-mode amplifier, which senses VB of the divider and not "
              "a wire."]
    if fed:
        lines += ["", f"The wiring of {', '.join(fed)} is instead the figure read from the extracted lpf3 "
                  "(views/lpf3/wiring.json, written by `python3 -m cliffgm.parasitics`), which differed from the "
                  "allowance by more than 2 % of C_half. It is fed back once into the unit counts."]

    unit = entry["unit"]
    lines += ["", "## Capacitors", "",
              f"Every node capacitor is two MIM capacitors of C_half = c Gm / wp, one from each wire to VSS, less "
              "the parasitic capacitance at tt and the wiring. Each bridging capacitor is "
              "two capacitors of c Gm / wp, one from wire P to wire P and one from wire N to wire N, less its wiring. "
              "The shunt "
              "capacitors C1 and C3 take one count, from the mean of their drawn values.", "",
              f"The unit is a {unit['w']:g} x {unit['l']:g} um cap_mim_m3_1 of {unit['corners']['tt'] * 1e15:.2f} fF "
              f"at tt. Of the square sides {', '.join(f'{side:g}' for side in SIDES)} um, each run at every corner, "
              f"it is the side whose table has the least worst error of total capacitance over every capacitor and "
              f"corner, of those that give each bridging capacitor at least {LEAST_BRIDGE_UNITS} units. The error "
              "is against c Gm / wp with the Gm that the sizing sets at the corner.", "",
              "| capacitor | connection | c | C_half (pF) | parasitic at tt (pF) | wiring (pF) | drawn (pF) | units "
              "| rounding (%) | total at tt (%) |", "|---|---|---|---|---|---|---|---|---|---|"]
    for row in entry["capacitors"]:
        where = (f"{row['nodes'][0]}P and {row['nodes'][0]}N to VSS" if row["kind"] == "node"
                 else f"{row['nodes'][0]}P to {row['nodes'][1]}P, {row['nodes'][0]}N to {row['nodes'][1]}N")
        lines.append(f"| {row['name']} | {where} | {row['c']:.4f} | {row['target'] * 1e12:.3f} | "
                     f"{row['parasitic'] * 1e12:.3f} | {row['wiring'] * 1e12:.3f} | {row['drawn'] * 1e12:.3f} | "
                     f"{row['units']} | "
                     f"{100 * row['rounding']:+.2f} | {100 * row['error']['tt']:+.2f} |")
    total = sum(2 * row["units"] for row in entry["capacitors"])
    lines += ["", f"The capacitors hold {total} units. The error of total capacitance at every corner, against "
              "c Gm / wp with the corner's Gm, is as follows.", "",
              "| capacitor | " + " | ".join(corners) + " |", "|---" * (len(corners) + 1) + "|"]
    for row in entry["capacitors"]:
        lines.append(f"| {row['name']} | " + " | ".join(f"{100 * row['error'][corner]:+.2f}" for corner in corners)
                     + " |")
    ratios = sized["corners"]
    lines += ["", "The sizing scales Gm by a 10 x 10 um unit. The corner ratio C(corner)/C(tt) of the two units "
              "differs as follows.", "",
              "| corner | chosen unit | 10 x 10 um unit | difference (%) |", "|---|---|---|---|"]
    for corner in corners:
        mine = unit["corners"][corner] / unit["corners"]["tt"]
        sized_ratio = ratios[corner]["c_unit"] / ratios["tt"]["c_unit"]
        lines.append(f"| {corner} | {mine:.4f} | {sized_ratio:.4f} | {100 * (mine / sized_ratio - 1):+.2f} |")
    lines += ["", "| side (um) | unit at tt (fF) | worst rounding (%) | worst error over corners (%) | "
              "bridging units |", "|---|---|---|---|---|"]
    for row in unit["candidates"]:
        lines.append(f"| {row['side']:g} | {row['c_unit'] * 1e15:.2f} | {100 * row['worst_rounding']:.2f} | "
                     f"{100 * row['worst_error']:.2f} | {row['bridge_units']}"
                     f"{'' if row['allowed'] else ', too few'} |")
    frequencies = [10 ** (-2 + 3 * step / 199) for step in range(200)]
    ideal, drawn = drawn_response(entry, frequencies)
    passband = max(abs(a - b) for a, b, w in zip(ideal, drawn, frequencies) if w <= 1)
    lines += ["", "The prototype with every capacitance scaled by its total error at tt departs from the prototype by "
              f"at most {passband:.3f} dB up to the band edge, at 200 log-spaced frequencies from 0.01 to 10 times "
              "it."]
    if stored["stop_edge"] is not None:
        stopband = [w for w in frequencies if w >= stored["stop_edge"]]
        ideal, drawn = drawn_response(entry, [stored["stop_edge"]] + stopband)
        reference = drawn_response(entry, [1e-3])
        lines[-1] += (" From the stopband edge up, its least attenuation below the low-frequency gain is "
                      f"{reference[1][0] - max(drawn):.2f} dB, against {reference[0][0] - max(ideal):.2f} dB of "
                      "the prototype.")
    lines.append("")
    return "\n".join(lines)


def write(sized, folder):
    path = Path(folder) / "ladder.md"
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(report(sized))
    return path


def validate(data, names, where):
    """Fails on a garbled ladder table: its prototype, connections, paper ratios, parasitics, MIM unit and
    capacitors, each with a row at exactly the corners of names where it has rows at corners."""
    if "ladder" not in data:
        return
    here = f"{where}: ladder"
    ladder = sizingfile.mapping(data["ladder"], here)
    place = f"{here} prototype"
    stored = sizingfile.mapping(sizingfile.item(ladder, "prototype", here), place)
    sizingfile.named(sizingfile.item(stored, "kind", place), f"{place} kind")
    sizingfile.whole(sizingfile.item(stored, "order", place), f"{place} order")
    for key in PROTOTYPE_LISTS:
        values = sizingfile.item(stored, key, place)
        if not isinstance(values, (list, tuple)):
            raise sizingfile.SizingFileError(f"{place} {key} is not a list")
        for index, value in enumerate(values, 1):
            sizingfile.finite(value, f"{place} {key} {index}", positive=key != "bridge")
    for key in ("gm", "band_edge"):
        sizingfile.finite(sizingfile.item(ladder, key, here), f"{here} {key}", positive=True)
    for key in ("wiring", "sense"):
        if sizingfile.finite(sizingfile.item(ladder, key, here), f"{here} {key}") < 0:
            raise sizingfile.SizingFileError(f"{here} {key} is negative")
    nodes = sizingfile.item(ladder, "nodes", here)
    if not isinstance(nodes, (list, tuple)) or not nodes:
        raise sizingfile.SizingFileError(f"{here} nodes is not a list of names")
    for node in nodes:
        sizingfile.named(node, f"{here} node")

    for index, row in enumerate(sizingfile.row_list(sizingfile.item(ladder, "connections", here),
                                                    f"{here} connections"), 1):
        place = f"{here} connections row {index}"
        for key in CONNECTION_NAMES:
            sizingfile.named(sizingfile.item(row, key, place), f"{place} {key}")
        sizingfile.whole(sizingfile.item(row, "pair", place), f"{place} pair")
        if sizingfile.item(row, "sign", place) not in (1, -1) or isinstance(row["sign"], bool):
            raise sizingfile.SizingFileError(f"{place} sign is {row['sign']!r}, not 1 or -1")
    for index, row in enumerate(sizingfile.row_list(sizingfile.item(ladder, "paper", here), f"{here} paper"), 1):
        place = f"{here} paper row {index}"
        sizingfile.named(sizingfile.item(row, "ratio", place), f"{place} ratio")
        sizingfile.numbers(row, PAPER_FIGURES, place)

    place = f"{here} parasitics"
    parasitics = sizingfile.mapping(sizingfile.item(ladder, "parasitics", here), place)
    for node, rows in parasitics.items():
        rows = sizingfile.mapping(rows, f"{place} node {node}")
        sizingfile.corner_set(rows, names, f"{place} node {node}")
        for corner, row in rows.items():
            sizingfile.numbers(sizingfile.mapping(row, f"{place} node {node} at {corner}"), WIRE_FIGURES,
                               f"{place} node {node} at {corner}")

    place = f"{here} unit"
    unit = sizingfile.mapping(sizingfile.item(ladder, "unit", here), place)
    for key in ("w", "l"):
        sizingfile.finite(sizingfile.item(unit, key, place), f"{place} {key}", positive=True)
    values = sizingfile.mapping(sizingfile.item(unit, "corners", place), f"{place} corners")
    sizingfile.corner_set(values, names, f"{place} corners")
    for corner, value in values.items():
        sizingfile.finite(value, f"{place} at {corner}", positive=True)

    for index, row in enumerate(sizingfile.row_list(sizingfile.item(ladder, "capacitors", here),
                                                    f"{here} capacitors"), 1):
        place = f"{here} capacitors row {index}"
        name = sizingfile.named(sizingfile.item(row, "name", place), f"{place} name")
        place = f"{place} ({name})"
        if sizingfile.item(row, "kind", place) not in CAPACITOR_KINDS:
            raise sizingfile.SizingFileError(f"{place} kind is {row['kind']!r}, not one of "
                                             f"{', '.join(CAPACITOR_KINDS)}")
        ends = sizingfile.item(row, "nodes", place)
        if not isinstance(ends, (list, tuple)) or any(end not in nodes for end in ends) or not ends:
            raise sizingfile.SizingFileError(f"{place} nodes {ends!r} are not nodes of the ladder")
        if row["kind"] == "node" and ends[0] not in parasitics:
            raise sizingfile.SizingFileError(f"{place} sits on node {ends[0]}, which has no parasitics")
        sizingfile.numbers(row, CAPACITOR_FIGURES, place)
        for key in ("c", "target", "drawn"):
            sizingfile.finite(row[key], f"{place} {key}", positive=True)
        sizingfile.whole(sizingfile.item(row, "units", place), f"{place} units")
        errors = sizingfile.mapping(sizingfile.item(row, "error", place), f"{place} error")
        sizingfile.corner_set(errors, names, f"{place} error")
        for corner, value in errors.items():
            sizingfile.finite(value, f"{place} error at {corner}")
