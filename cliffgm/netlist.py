from dataclasses import dataclass
from decimal import Decimal
from pathlib import Path

from cliffgm import sizingfile
from cliffgm.kit import MIM, NFET, PFET

PORTS = {
    "gmcell_1out": ["VL", "VR", "VB", "OUT1P", "OUT1N", "CM1", "VBP", "VDD", "VSS"],
    "gmcell_2out": ["VL", "VR", "VB", "OUT1P", "OUT1N", "OUT2P", "OUT2N", "CM1", "CM2", "VBP", "VDD", "VSS"],
    "nicdiv": ["VL", "VR", "VB", "IT", "VDD", "VSS"],
    "nicdiv1": ["VL", "VR", "VB", "IT", "VDD", "VSS"],
    "actdiv": ["VL", "VR", "VB", "IT", "VDD", "VSS"],
    "cmfb": ["VP", "VN", "VCM", "CM", "IT", "VDD", "VSS"],
    "routpair": ["VL", "VR", "VB", "CMA1", "CMA2", "CMB1", "CMB2", "VBP", "ITNIC", "ITACT", "VBNIC", "VBACT",
                 "OUTA1P", "OUTA1N", "OUTA2P", "OUTA2N", "OUTB1P", "OUTB1N", "OUTB2P", "OUTB2N", "VDD", "VSS"],
    "bias": ["IBIAS", "VBP", "ITIN", "IT1", "ITL", "IT3", "ICM1", "ICML", "ICM3", "VDD", "VSS"],
    "vbdiv": ["VL", "VR", "VB", "IT", "VDD", "VSS"],
    "indiv": ["VL", "VR", "VB", "IT", "VDD", "VSS"],
}
FIXTURES = {
    "routpair": [("XA", "gmcell_2out", ["VL", "VR", "VB", "OUTA1P", "OUTA1N", "OUTA2P", "OUTA2N", "CMA1", "CMA2", "VBP",
                                        "VDD", "VSS"]),
                 ("XNIC", "nicdiv", ["OUTA1P", "OUTA1N", "VBNIC", "ITNIC", "VDD", "VSS"]),
                 ("XB", "gmcell_2out", ["VL", "VR", "VB", "OUTB1P", "OUTB1N", "OUTB2P", "OUTB2N", "CMB1", "CMB2", "VBP",
                                        "VDD", "VSS"]),
                 ("XACT", "actdiv", ["OUTB1P", "OUTB1N", "VBACT", "ITACT", "VDD", "VSS"])],
}
TRANSCONDUCTORS = ("gmcell_1out", "gmcell_2out")
DIVIDERS = ("nicdiv", "nicdiv1", "actdiv")
# node 1 carries three output pairs, so its divider has a transistor of its own
DIVIDER_ROLE = {"nicdiv": "div", "nicdiv1": "div1", "actdiv": "div"}
ROLES = {cell: sizingfile.TRANSCONDUCTOR_ROLES for cell in TRANSCONDUCTORS}
ROLES.update({cell: (DIVIDER_ROLE[cell], "dtail", "dfeed") for cell in DIVIDERS})
# the fast averaging divider that gives VB to the gyrator's transconductors: a plain active divider of short
# transistors whose tails mirror the IT line of the NIC divider on the same node, so it has no diode of its own
AVERAGER = "vbdiv"
ROLES[AVERAGER] = ("vdiv", "vtail", "vfeed")
# the divider of Tin, the same circuit with its own IT diode, sized for the accuracy and matching of its VB
INPUT_DIVIDER = "indiv"
ROLES[INPUT_DIVIDER] = ("idiv", "itail", "ifeed")
# roles whose transistors are drawn as an even number of parallel units
PAIR_ROLES = (*DIVIDER_ROLE.values(), "vdiv", "idiv")
ROLES["cmfb"] = ("cin", "cdiode", "cfold", "cload", "cref", "ctail")
ROLES.update({cell: tuple(dict.fromkeys(role for _, child, _ in FIXTURES[cell] for role in ROLES[child]))
              for cell in FIXTURES})
# the bias cell's NMOS mirror unit, its PMOS unit of the small currents and the VBP diode of the src unit
ROLES["bias"] = ("bn", "bp", "src")
# every sourced output of the bias cell and the device that drives it
BIAS_OUTPUTS = {"ITIN": "MITIN", "IT1": "MIT1", "ITL": "MITL", "IT3": "MIT3", "ICM1": "MICM1", "ICML": "MICML",
                "ICM3": "MICM3"}
GRID = 0.01
# the source and drain diffusion of every drawn unit reaches this far beyond its gate (Magic's sky130 device
# generator, as extraction reports it); the kit's device subcircuits take zero areas and perimeters unless given
DIFFUSION = 0.29
# the filter top cell, whose children are the cells above; cliffgm.floorplan draws its layout
TOP = "lpf3"
TOP_PORTS = ["INP", "INN", "OUTP", "OUTN", "VCM", "IBIAS", "VDD", "VSS"]
# inner nets of every transconductor that the top cell of the layout labels, so that a bench may set them
PROBED = ("VS", "X")
# the wires of every node of the ladder inside lpf3, the input's the pins INP and INN and node 3's the outputs
WIRES = {"IN": ("INP", "INN"), "1": ("N1P", "N1N"), "L": ("NLP", "NLN"), "3": ("OUTP", "OUTN")}
# the divider cell across each transconductor's input and the bias pin of its tail current
TOP_DIVIDERS = {"IN": (INPUT_DIVIDER, "ITIN"), "1": ("nicdiv1", "IT1"), "L": ("nicdiv", "ITL"), "3": ("nicdiv", "IT3")}
# the nodes of the gyrator, whose transconductors take VB from an averager (net VF of the node) and not from the
# NIC divider: the divider's VB follows the wires' common mode only to 230 to 460 kHz, and above that every cell
# passes the common mode of its input to the nodes it drives, which closes a positive loop through nodes 1, L and 3
FAST = ("1", "L", "3")
# the bias pin of each node's common-mode amplifier
TOP_AMPLIFIERS = {"1": "ICM1", "L": "ICML", "3": "ICM3"}


class NetlistError(ValueError):
    pass


@dataclass(frozen=True)
class Device:
    name: str
    group: str
    kind: str
    drain: str
    gate: str
    source: str
    bulk: str
    w: float
    l: float

    @property
    def model(self):
        return NFET if self.kind == "nfet" else PFET


def junctions(w):
    """Area and perimeter of the drain and of the source of one unit, each a contacted diffusion DIFFUSION long."""
    area = snap(w * DIFFUSION, 1e-4)
    perimeter = snap(2 * (w + DIFFUSION), 1e-4)
    return f"ad={area:g} as={area:g} pd={perimeter:g} ps={perimeter:g}"


def snap(value, grid=GRID):
    """value on the nearest point of a grid, such as GRID for device sizes or Magic's grid for coordinates."""
    digits = max(0, -Decimal(str(grid)).as_tuple().exponent)
    return round(round(value / grid) * grid, digits)


def cells(sizing):
    """The cells that a sizing covers: the transconductors, and the dividers once they are sized."""
    found = sizing.get("devices", {})
    return [cell for cell in PORTS if all(role in found for role in ROLES[cell])]


def _pairs(cell):
    return [1] if cell == "gmcell_1out" else [1, 2]


def _divider(cell):
    """Pair A compares VL with VB and pair B VR with VB; the NIC crosses the input-side drains, actdiv ties them to VDD.

    The replica pair MR copies pair A at balance, so the tail MTR that feeds the PMOS diode MPD works at the VDS of
    the tails MTA and MTB.
    """
    drain_a, drain_b = ("VDD", "VDD") if cell == "actdiv" else ("VR", "VL")
    role = DIVIDER_ROLE[cell]
    return [("MA1", role, drain_a, "VL", "SA", "VSS"),
            ("MA2", role, "VB", "VB", "SA", "VSS"),
            ("MB1", role, drain_b, "VR", "SB", "VSS"),
            ("MB2", role, "VB", "VB", "SB", "VSS"),
            ("MR1", role, "GP", "VB", "SR", "VSS"),
            ("MR2", role, "GP", "VB", "SR", "VSS"),
            ("MTA", "dtail", "SA", "IT", "VSS", "VSS"),
            ("MTB", "dtail", "SB", "IT", "VSS", "VSS"),
            ("MTR", "dtail", "SR", "IT", "VSS", "VSS"),
            ("MTD", "dtail", "IT", "IT", "VSS", "VSS"),
            ("MPF", "dfeed", "VB", "GP", "VDD", "VDD"),
            ("MPD", "dfeed", "GP", "GP", "VDD", "VDD")]


def _averager(cell=AVERAGER):
    """Pairs A and B as in actdiv, but the input-side drains feed the PMOS diode MPD, which MPF of the same size
    mirrors into VB. VB settles where the VB sides of both pairs take the current of their input sides, so a
    mismatch of the tails cancels and only the offsets of the pairs and of MPF against MPD move VB. The averager's
    tails take their gate from the IT line of the NIC divider on the same node; the input divider indiv has the
    diode MTD of its own IT line."""
    pair, tail, feed = ROLES[cell]
    rows = [("MA1", pair, "GP", "VL", "SA", "VSS"),
            ("MA2", pair, "VB", "VB", "SA", "VSS"),
            ("MB1", pair, "GP", "VR", "SB", "VSS"),
            ("MB2", pair, "VB", "VB", "SB", "VSS"),
            ("MTA", tail, "SA", "IT", "VSS", "VSS"),
            ("MTB", tail, "SB", "IT", "VSS", "VSS")]
    if cell == INPUT_DIVIDER:
        rows.append(("MTD", tail, "IT", "IT", "VSS", "VSS"))
    return rows + [("MPF", feed, "VB", "GP", "VDD", "VDD"),
                   ("MPD", feed, "GP", "GP", "VDD", "VDD")]


def _cmfb():
    """Two pairs compare the wires VP and VN with VCM. The VCM sides feed a wide PMOS diode, whose current is folded
    through an NMOS mirror into the diode MPC of the gate line CM, so the VCM-side drains sit a low-density VSG under
    VDD and not the VSG of the trim loads. MPC has the geometry of a trim load, so every trim on the line mirrors it.
    """
    return [("MD", "cref", "IT", "IT", "VSS", "VSS"),
            ("MTP", "ctail", "SP", "IT", "VSS", "VSS"),
            ("MTN", "ctail", "SN", "IT", "VSS", "VSS"),
            ("MIP", "cin", "D1", "VP", "SP", "VSS"),
            ("MRP", "cin", "D2", "VCM", "SP", "VSS"),
            ("MIN", "cin", "D1", "VN", "SN", "VSS"),
            ("MRN", "cin", "D2", "VCM", "SN", "VSS"),
            ("MPA", "cdiode", "D1", "D1", "VDD", "VDD"),
            ("MPB", "cdiode", "D2", "D2", "VDD", "VDD"),
            ("MPO", "cdiode", "D3", "D2", "VDD", "VDD"),
            ("MFD", "cfold", "D3", "D3", "VSS", "VSS"),
            ("MFO", "cfold", "CM", "D3", "VSS", "VSS"),
            ("MPC", "cload", "CM", "CM", "VDD", "VDD")]


def _bias():
    """MNR takes I0 on IBIAS; MNV sinks I0 from the VBP diode MPV, and MNL a share of I0 from the diode MPL, whose
    gate line VPL drives the divider tails and the common-mode tails."""
    rows = [("MNR", "bn", "IBIAS", "IBIAS", "VSS", "VSS"),
            ("MNV", "bn", "VBP", "IBIAS", "VSS", "VSS"),
            ("MNL", "bn", "VPL", "IBIAS", "VSS", "VSS"),
            ("MPV", "src", "VBP", "VBP", "VDD", "VDD"),
            ("MPL", "bp", "VPL", "VPL", "VDD", "VDD")]
    rows += [(device, "bp", pin, "VPL", "VDD", "VDD") for pin, device in BIAS_OUTPUTS.items()]
    return rows


def logical(cell, sizing):
    """The transistors of a cell as the sizer sees them: (name, role, drain, gate, source, bulk)."""
    if cell not in PORTS:
        raise NetlistError(f"unknown cell {cell}")
    if cell in DIVIDERS:
        return _divider(cell)
    if cell in (AVERAGER, INPUT_DIVIDER):
        return _averager(cell)
    if cell == "cmfb":
        return _cmfb()
    if cell == "bias":
        return _bias()
    pairs = _pairs(cell)
    rows = []
    for pair in pairs:
        suffix = "" if len(pairs) == 1 else "AB"[pair - 1]
        rows.append((f"M1{suffix}", "in", f"OUT{pair}N", "VL", "VS", "VSS"))
        rows.append((f"M2{suffix}", "in", f"OUT{pair}P", "VR", "VS", "VSS"))
    rows.append(("M3", "in", "X", "VB", "VS", "VSS"))
    rows.append(("M4", "tail", "VS", "X", "VSS", "VSS"))
    rows.append(("MS", "src", "X", "VBP", "VDD", "VDD"))
    for pair in pairs:
        for side in "PN":
            rows.append((f"MF{pair}{side}", "fixed", f"OUT{pair}{side}", "VBP", "VDD", "VDD"))
            rows.append((f"MT{pair}{side}", "trim", f"OUT{pair}{side}", f"CM{pair}", "VDD", "VDD"))
    if cell == "gmcell_1out" and "comp" in sizing["devices"]:
        rows.append(("MC", "comp", "VSS", "X", "VSS", "VSS"))
    return rows


def units(cell, role, size):
    """Parallel units of a device. M4 sinks every I0 of the cell, so its count is the number of I0 times its units."""
    count = int(size["units"])
    if role in PAIR_ROLES and (count < 2 or count % 2):
        raise NetlistError(f"a divider transistor needs an even number of units, at least two, not {count}")
    if role == "tail":
        count *= 1 + 2 * len(_pairs(cell))
    return count


def stack(size):
    """Series units of each parallel unit, 1 for a plain transistor."""
    value = size.get("stack", 1)
    try:
        count = int(value)
    except (TypeError, ValueError) as error:
        raise NetlistError(f"stack {value!r} is not a whole number") from error
    if isinstance(value, bool) or count != value:
        raise NetlistError(f"stack {value!r} is not a whole number")
    if count < 1:
        raise NetlistError(f"a stack needs at least one unit, not {count}")
    return count


def unit_counts(cell, name, role, sizing):
    """(parallel, series) units of one device; the bias cell gives each device its own."""
    if cell != "bias":
        size = sizing["devices"][role]
        return units(cell, role, size), stack(size)
    try:
        entry = sizing["bias"]["devices"][name]
        parallel, series = int(entry["parallel"]), stack({"stack": entry["stack"]})
    except (KeyError, TypeError, ValueError) as error:
        raise NetlistError(f"the sizing gives no parallel and stack units of {name} of the bias cell") from error
    if parallel < 1:
        raise NetlistError(f"{name} of the bias cell has {parallel} parallel units")
    return parallel, series


def devices(cell, sizing):
    """Every drawn transistor of a cell, one entry a unit."""
    found = []
    for name, role, drain, gate, source, bulk in logical(cell, sizing):
        try:
            size = sizing["devices"][role]
            kind = size["type"]
            w, l, count = float(size["w"]), float(size["l"]), int(size["units"])
        except (KeyError, TypeError, ValueError) as error:
            raise NetlistError(f"the sizing gives no type, w, l and units of device {role} for {cell}") from error
        if kind not in ("nfet", "pfet"):
            raise NetlistError(f"device {role} has unknown type {kind}")
        if not (w > 0 and l > 0 and count >= 1):
            raise NetlistError(f"device {role} has w {w:g}, l {l:g} and {count} units; each must be positive")
        parallel_units, series = unit_counts(cell, name, role, sizing)
        for parallel in range(parallel_units):
            # unit 0 of each stack sits at the drain, so it is the one that saturates
            nets = [drain] + [f"{name}_{parallel}_{step}" for step in range(1, series)] + [source]
            for step in range(series):
                found.append(Device(f"{name}_{parallel * series + step}", name, kind, nets[step], gate,
                                    nets[step + 1], bulk, snap(size["w"]), snap(size["l"])))
    return found


def instances(cell):
    """The subcircuit instances of a fixture: (name, cell, nets in port order)."""
    if cell not in FIXTURES:
        raise NetlistError(f"{cell} is no fixture")
    for name, child, nets in FIXTURES[cell]:
        if len(nets) != len(PORTS[child]):
            raise NetlistError(f"{name} of {cell} connects {len(nets)} nets to the {len(PORTS[child])} ports of {child}")
    return FIXTURES[cell]


def subckt(cell, sizing, broken=False):
    """The cell's subcircuit; broken cuts the gate of M4 from X for a loop-gain run, with X and XG as ports."""
    if cell not in PORTS:
        raise NetlistError(f"unknown cell {cell}")
    if cell in FIXTURES:
        children = dict.fromkeys(child for _, child, _ in instances(cell))
        lines = [subckt(child, sizing).rstrip("\n") for child in children]
        lines.append(f".subckt {cell} {' '.join(PORTS[cell])}")
        lines += [f"{name} {' '.join(nets)} {child}" for name, child, nets in instances(cell)]
        lines.append(f".ends {cell}")
        return "\n".join(lines) + "\n"
    name, ports = (f"{cell}_loop", PORTS[cell] + ["X", "XG"]) if broken else (cell, PORTS[cell])
    lines = [f".subckt {name} {' '.join(ports)}"]
    for device in devices(cell, sizing):
        gate = "XG" if broken and device.group == "M4" else device.gate
        lines.append(f"X{device.name} {device.drain} {gate} {device.source} {device.bulk} {device.model} "
                     f"w={device.w:g} l={device.l:g} nf=1 {junctions(device.w)}")
    lines.append(f".ends {name}")
    return "\n".join(lines) + "\n"


def _tag(node):
    return node.upper()


def top_instances(sizing):
    """The instances of lpf3 as (name, cell, nets in port order), from the ladder's connection table.

    Every transconductor takes its input from the wires of its input node, VB from its own divider and the gate line
    of the trim loads of each output pair from the common-mode amplifier of the node that the pair drives. A pair
    of sign -1 is crossed. The bias cell feeds VBP to every transconductor and the tail currents of the dividers
    and amplifiers.
    """
    try:
        rows = sizing["ladder"]["connections"]
        nodes = list(sizing["ladder"]["nodes"])
    except (KeyError, TypeError) as error:
        raise NetlistError("the sizing has no ladder connections and nodes, so lpf3 can't be written") from error
    if sorted(nodes) != sorted(TOP_AMPLIFIERS) or any(node not in WIRES for node in nodes):
        raise NetlistError(f"lpf3 is drawn for the nodes {', '.join(TOP_AMPLIFIERS)}, not {', '.join(nodes)}")
    found, cells_of = {}, {}
    for row in rows:
        name, cell, source, node = row["transconductor"], row["cell"], row["input"], row["node"]
        if cell not in TRANSCONDUCTORS or source not in WIRES or node not in TOP_AMPLIFIERS:
            raise NetlistError(f"connection {row} names a cell or node that lpf3 does not hold")
        if cells_of.setdefault(name, (cell, source)) != (cell, source):
            raise NetlistError(f"transconductor {name} appears as {cells_of[name]} and {(cell, source)}")
        vb = f"VF{_tag(source)}" if source in FAST else f"VB{_tag(source)}"
        nets = found.setdefault(name, {"VL": WIRES[source][0], "VR": WIRES[source][1], "VB": vb,
                                       "VBP": "VBP", "VDD": "VDD", "VSS": "VSS"})
        pair = int(row["pair"])
        if f"OUT{pair}P" in nets or f"OUT{pair}P" not in PORTS[cell]:
            raise NetlistError(f"output pair {pair} of {name} is connected twice or does not exist")
        plus, minus = WIRES[node] if row["sign"] > 0 else WIRES[node][::-1]
        nets.update({f"OUT{pair}P": plus, f"OUT{pair}N": minus, f"CM{pair}": f"CM{_tag(node)}"})
    instances = []
    for name, nets in found.items():
        cell = cells_of[name][0]
        missing = [port for port in PORTS[cell] if port not in nets]
        if missing:
            raise NetlistError(f"{name} has no connection on {', '.join(missing)}")
        instances.append((f"X{name.upper()}", cell, [nets[port] for port in PORTS[cell]]))
    sources = {source for cell, source in cells_of.values()}
    if sources != set(TOP_DIVIDERS):
        raise NetlistError(f"the transconductors take their inputs from {sorted(sources)}, not from "
                           f"{sorted(TOP_DIVIDERS)}")
    for source, (cell, pin) in TOP_DIVIDERS.items():
        instances.append((f"XD{_tag(source).upper()}", cell,
                          [*WIRES[source], f"VB{_tag(source)}", pin, "VDD", "VSS"]))
    for node in FAST:
        instances.append((f"XVF{_tag(node)}", AVERAGER, [*WIRES[node], f"VF{_tag(node)}", TOP_DIVIDERS[node][1], "VDD",
                                                        "VSS"]))
    for node, pin in TOP_AMPLIFIERS.items():
        instances.append((f"XCM{_tag(node).upper()}", "cmfb",
                          [*WIRES[node], "VCM", f"CM{_tag(node)}", pin, "VDD", "VSS"]))
    # the bias cell's pins carry the names of the nets that they feed
    instances.append(("XBIAS", "bias", list(PORTS["bias"])))
    return instances


def flat_name(instance, net):
    """The name of an inner net in the flat extracted netlist, as signoff writes it and the top cell labels it."""
    return f"{instance}_{net}".lower()


def top_capacitors(sizing):
    """The MIM units of lpf3 as (name, top plate, bottom plate): each node capacitor drawn once from each wire to
    VSS, the bridge once from each wire of its first node to the same wire of its second. The top plate is on the
    wire, so the bottom plate's larger parasitic sits on VSS or, for a bridge, on the wire of the later node."""
    try:
        table = sizing["ladder"]["capacitors"]
        unit = sizing["ladder"]["unit"]
        w, l = float(unit["w"]), float(unit["l"])
    except (KeyError, TypeError, ValueError) as error:
        raise NetlistError("the sizing has no capacitor table and MIM unit, so lpf3 can't be written") from error
    found = []
    for entry in table:
        count, nodes = int(entry["units"]), list(entry["nodes"])
        if count < 1 or any(node not in WIRES for node in nodes):
            raise NetlistError(f"capacitor {entry['name']} has {count} units on nodes {nodes}")
        if entry["kind"] == "node" and len(nodes) == 1:
            ends = [(WIRES[nodes[0]][side], "VSS") for side in (0, 1)]
        elif entry["kind"] == "bridge" and len(nodes) == 2:
            ends = [(WIRES[nodes[0]][side], WIRES[nodes[1]][side]) for side in (0, 1)]
        else:
            raise NetlistError(f"capacitor {entry['name']} is a {entry['kind']} on {len(nodes)} nodes")
        for (top, bottom), side in zip(ends, "PN"):
            found += [(f"X{entry['name']}{side}_{index}", top, bottom) for index in range(count)]
    return found, snap(w), snap(l)


def top(sizing):
    """lpf3: the subcircuits of its children, then the top cell with its instances and MIM units."""
    instances = top_instances(sizing)
    children = dict.fromkeys(cell for _, cell, _ in instances)
    lines = [subckt(child, sizing).rstrip("\n") for child in children]
    lines.append(f".subckt {TOP} {' '.join(TOP_PORTS)}")
    lines += [f"{name} {' '.join(nets)} {cell}" for name, cell, nets in instances]
    units, w, l = top_capacitors(sizing)
    lines += [f"{name} {first} {second} {MIM} w={w:g} l={l:g}" for name, first, second in units]
    lines.append(f".ends {TOP}")
    return "\n".join(lines) + "\n"


def has_top(sizing):
    return all(key in sizing for key in ("ladder", "cmfb", "bias")) and set(cells(sizing)) >= {"nicdiv", INPUT_DIVIDER, "cmfb",
                                                                                               "bias", AVERAGER}


def write(sizing, folder, names=None):
    """The netlist of every cell that the sizing covers, or of names; lpf3 too once the sizing holds its parts."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    names = list(names or cells(sizing) + ([TOP] if has_top(sizing) else []))
    paths = []
    for cell in names:
        path = folder / f"{cell}.spice"
        text = top(sizing) if cell == TOP else subckt(cell, sizing)
        path.write_text(f"* {cell}, written by cliffgm.netlist from the sizing\n" + text)
        paths.append(path)
    return paths


def main(argv=None):
    """Writes the netlists of a stored sizing, as a fault's build does after a patch to this module."""
    import argparse
    import sys

    parser = argparse.ArgumentParser(prog="python3 -m cliffgm.netlist", description=main.__doc__)
    parser.add_argument("--sizing", default="build/lpf3/sizing.json")
    parser.add_argument("--out", default="build/netlist")
    parser.add_argument("cells", nargs="*", help="the cells to write; all that the sizing covers where none is named")
    arguments = parser.parse_args(argv)
    try:
        paths = write(sizingfile.load(arguments.sizing), arguments.out, arguments.cells or None)
    except (NetlistError, sizingfile.SizingFileError) as error:
        print(f"cliffgm.netlist: {error}", file=sys.stderr)
        return 1
    for path in paths:
        print(f"wrote {path}")
    return 0


if __name__ == "__main__":
    raise SystemExit(main())
