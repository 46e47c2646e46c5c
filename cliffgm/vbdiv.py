"""The averager vbdiv: the fast divider that gives VB to the transconductors T1, TL and T3.

The NIC divider of a node follows the common mode of its wires only up to 230 to 460 kHz, because its long stacks
(kept at a gm/ID of 10 or less at a tail current near I0/20) load VB with about 1.2 pF. Above that pole each
transconductor passes the common mode of its input, against a VB that stands still, to the nodes it drives, and the
common mode of nodes 1, L and 3 has a mode (1, -2, 1) in which that coupling is positive. It grew with a time
constant of about 0.44 us at tt in the common-mode step of the whole filter (doc/reports/cmstep.md). With VB taken
from an ideal average through a single pole, the filter ran away with the pole at 1 MHz and settled with it at
1.5 MHz and above at tt, sf_cold and ff_hot_lowv, so the averager is sized for a pole of at least POLE. The
search asks LAYOUT times POLE of the schematic cells, because the wiring of the drawn cells loads VB: on the
extracted vbdiv, nicdiv and gmcell_2out of a 48-unit tail the pole of nodes L and 3 at ff_cold fell from 3.40 to
2.67 MHz (python3 -m cliffgm.vbdiv), a ratio of 1.27.

The averager is an active divider of 6 um long pairs, against the 56 um stacks of the NIC divider. The input sides
of both pairs feed the PMOS diode MPD, and MPF, of the same size, mirrors their current into VB, so VB settles at
the mean of the wires where the two sides of each pair carry equal currents. A mismatch of the tails then cancels,
and the offset of VB comes from the pairs and from MPF against MPD alone. The feed is wide and short, so that the
diode leaves the input-side drains high at 1.62 V and cold. Its tails have the geometry of the NIC divider's tails
and take their gate from the IT line of that divider, so their current is a whole multiple of It.
"""
import copy
from pathlib import Path

from cliffgm import divider, kit, netlist, pending, sizingfile, spice
from cliffgm import sizing as transconductors

DEVICES = {
    "vdiv": {"type": "nfet", "w": 8.0, "l": 6.0, "units": 2},
    "vfeed": {"type": "pfet", "w": 16.0, "l": 2.0, "units": 32},
}
# the search over the unit count of each tail, in units of the NIC divider's tail unit; above 48 only counts whose
# two tails cut into rows of 12 stacks (64 cuts into rows of 8, which made the cell 66 um taller)
TAIL_UNITS = (8, 12, 16, 20, 24, 28, 32, 40, 48, 60, 72)
POLE = 3e6
# the pole of the schematic cells over that of the extracted ones, with a margin over the 1.27 measured
LAYOUT = 1.3
VB_ERROR = divider.VB_ERROR
VDS_MARGIN = transconductors.VDS_MARGIN
CURRENT_FACTORS = transconductors.CURRENT_FACTORS
# devices whose drain is not their own gate; the input drains sit on VDD
SATURATED = ("MA1", "MB1", "MTA", "MTB", "MPF")
ROW_NAMES = ("node", "corner", "device")
ROW_FIGURES = ("factor", "i0", "it", "pole", "vb_error", "margin", "tail")
PENDING_PREFIX = "plan:vbdiv:"


class VbdivError(RuntimeError):
    pass


def with_averager(sizing, units):
    """The sizing with the averager's devices, each tail of `units` units of the NIC divider's tail."""
    result = copy.deepcopy(sizing)
    for role, size in DEVICES.items():
        result["devices"][role] = copy.deepcopy(size)
    tail = copy.deepcopy(result["devices"]["dtail"])
    tail["units"] = units
    result["devices"]["vtail"] = tail
    return result


def probes(sizing):
    model = {"nfet": kit.NFET, "pfet": kit.PFET}
    devices = netlist.logical(netlist.AVERAGER, sizing)
    return [(name.lower(), f"x{name.lower()}_0", model[sizing["devices"][role]["type"]]) for name, role, *_ in devices]


def it_current(sizing, node, corner, factor):
    """The current into the IT line of the node's NIC divider: as the bias cell delivers it where it is sized, else
    the divider's ratio of the corner's I0."""
    i0 = sizing["corners"][corner]["i0"] * factor
    pin = netlist.TOP_DIVIDERS[node][1]
    for row in sizing.get("bias", {}).get("rows", []):
        if row["corner"] == corner and row["factor"] == factor:
            return i0, row["outputs"][pin]["current"]
    return i0, sizing["dividers"]["nodes"][node]["ratio"] * i0


def deck(sizing, node, corner, factor, extracted=None):
    """The averager of a node with the node's NIC divider and the cell that it feeds, its wires driven together; from
    the extracted subcircuits in the folder extracted where it is given, which keep no device for the margins."""
    i0, it = it_current(sizing, node, corner.name, factor)
    point = next((row for row in sizing["checks"] if row["cell"] == "gmcell_2out" and row["corner"] == corner.name
                  and row["factor"] == factor), None)
    if point is None:
        raise VbdivError(f"the sizing has no operating point of gmcell_2out at {corner.name}, {factor:g} I0")
    source = sizing["devices"]["src"]
    cells = ("gmcell_2out", divider.NODE_CELLS[node], netlist.AVERAGER)
    if extracted is None:
        text, found = "".join(netlist.subckt(cell, sizing) for cell in cells), probes(sizing)
    else:
        paths = [Path(extracted) / f"{cell}.spice" for cell in cells]
        missing = [str(path) for path in paths if not path.is_file()]
        if missing:
            raise VbdivError(f"no extracted netlist {', '.join(missing)}")
        text, found = "".join(path.read_text() for path in paths), []
    return spice.render("vb_pole.sp", node=node, corner=corner.name, header=kit.header(corner),
                        netlist=text, vdd=corner.vdd,
                        vcm=sizing["vcm"], i0=i0, it=it, pmodel=kit.PFET, src_w=source["w"], src_l=source["l"],
                        src_units=source["units"], divider=divider.NODE_CELLS[node], vs=point["vs"], x=point["x"],
                        probes=found, prefix="xavg")


def measure(sizing, node, corner, factor, folder):
    """Pole and error of VB, and the VDS margin of every averager device, at one node, corner and current."""
    i0, it = it_current(sizing, node, corner.name, factor)
    figures = spice.run(deck(sizing, node, corner, factor), folder, wanted=("vb_error", "pole", "low"))
    margins = {}
    for name in SATURATED:
        key = name.lower()
        try:
            margins[name] = abs(figures[f"{key}.vds"]) - abs(figures[f"{key}.vdsat"])
        except KeyError as error:
            raise VbdivError(f"no operating point of {name} of the averager at {corner.name}") from error
    device = min(margins, key=margins.get)
    units = netlist.units(netlist.AVERAGER, "vtail", sizing["devices"]["vtail"])
    return {"node": node, "corner": corner.name, "factor": factor, "i0": i0, "it": it, "pole": figures["pole"],
            "vb_error": figures["vb_error"], "margin": margins[device], "device": device,
            "tail": abs(figures["mta.id"]) * units}


def failures(rows, pole=POLE, vb_error=VB_ERROR, margin=VDS_MARGIN):
    """Every figure of the averager outside its limit, as (kind, message)."""
    found = []
    for row in rows:
        where = f"node {row['node']} at {row['corner']}, {row['factor']:g} I0"
        if not row["pole"] >= pole:
            found.append(("pole", f"{where}: VB follows the wires to {row['pole'] / 1e6:.2f} MHz, under "
                                  f"{pole / 1e6:g} MHz"))
        if not abs(row["vb_error"]) <= vb_error:
            found.append(("vb_error", f"{where}: VB is {row['vb_error'] * 1e3:+.2f} mV from the wires' mean, beyond "
                                      f"{vb_error * 1e3:g} mV"))
        if not row["margin"] >= margin:
            found.append(("margin", f"{where}: {row['device']} keeps {row['margin'] * 1e3:.1f} mV of VDS margin"))
    return found


def characterise(sizing, corners, folder, workers=7):
    jobs = [(node, corner, factor) for node in netlist.FAST for corner in corners for factor in CURRENT_FACTORS]

    def one(job):
        node, corner, factor = job
        return measure(sizing, node, corner, factor, Path(folder) / node / f"{corner.name}_{factor:g}")
    return spice.parallel(one, jobs, workers)


def run(sizing, folder, corners=None, workers=7):
    """The fewest tail units that meet the pole and the margins at every node, corner and current. The VB error is
    judged apart (check), because more tail current does not lower it: it comes from the VDS of the input-side
    drains, which the diode MPD sets, against that of the VB side, which the search cannot change."""
    folder = Path(folder)
    corners = corners or kit.corners()
    search = []
    for units in TAIL_UNITS:
        sized = with_averager(sizing, units)
        rows = characterise(sized, corners, folder / f"units{units}", workers)
        missed = [entry for entry in failures(rows, pole=POLE * LAYOUT) if entry[0] != "vb_error"]
        search.append({"units": units, "pole": min(row["pole"] for row in rows),
                       "margin": min(row["margin"] for row in rows),
                       "vb_error": max(abs(row["vb_error"]) for row in rows)})
        if not missed:
            sized["vbdiv"] = {"units": units, "rows": rows, "search": search}
            return sized
    raise VbdivError(f"no tail of up to {TAIL_UNITS[-1]} units meets the averager's pole and margins: "
                     + "; ".join(message for _, message in missed[:3]))


def check(sized):
    return [(f"{PENDING_PREFIX}node_{row['node']}:{kind}", message)
            for row in sized["vbdiv"]["rows"] for kind, message in failures([row], pole=POLE * LAYOUT)]


def pending_keys(path):
    return pending.keys(path, PENDING_PREFIX, VbdivError)


def judge(found, keys):
    return pending.judge(found, keys, VbdivError)


def report(sized):
    averager = sized["vbdiv"]
    devices = sized["devices"]
    lines = ["## Averagers", "",
             "T1, TL and T3 take VB from an averager vbdiv on their input node and not from the node's NIC divider, "
             "whose VB follows the wires' common mode only up to 230 to 460 kHz. Above that pole every cell passes "
             "the common mode of its input to the nodes it drives, and the common mode of nodes 1, L and 3 runs "
             "away in the mode (1, -2, 1). The averager is an active divider of pairs far shorter than the NIC "
             "divider's stacks, whose input sides feed the diode MPD that MPF mirrors into VB, so that a mismatch of "
             "its tails cancels. Its VB "
             f"must follow the wires to at least {POLE / 1e6:g} MHz after extraction, which the search asks as "
             f"{POLE * LAYOUT / 1e6:.2g} MHz of the schematic cells ({LAYOUT:g} times), stay within "
             f"{VB_ERROR * 1e3:g} mV of their mean and keep {VDS_MARGIN * 1e3:g} mV of VDS margin in every device, "
             "at every corner at I0 and 10 % above. "
             "Its tails mirror the IT line of the node's NIC divider, each from "
             f"{averager['units']} units of that divider's tail unit, the fewest of the search.", "",
             "| device | role | type | w (um) | l (um) | units |", "|---|---|---|---|---|---|"]
    for name, role, *_ in netlist.logical(netlist.AVERAGER, sized):
        size = devices[role]
        lines.append(f"| {name} | {role} | {size['type']} | {size['w']:g} | {size['l']:g} | "
                     f"{netlist.units(netlist.AVERAGER, role, size)} |")
    lines += ["", "| tail units | slowest pole (MHz) | least margin (mV) | largest VB error (mV) |",
              "|---|---|---|---|"]
    for entry in averager["search"]:
        lines.append(f"| {entry['units']} | {entry['pole'] / 1e6:.2f} | {entry['margin'] * 1e3:.0f} | "
                     f"{entry['vb_error'] * 1e3:.2f} |")
    lines += ["", "| node | corner | I0 factor | It (nA) | tail (nA) | pole (MHz) | VB - mean (mV) | margin (mV) |",
              "|---|---|---|---|---|---|---|---|"]
    for row in averager["rows"]:
        lines.append(f"| {row['node']} | {row['corner']} | {row['factor']:g} | {row['it'] * 1e9:.0f} | "
                     f"{row['tail'] * 1e9:.0f} | {row['pole'] / 1e6:.2f} | {row['vb_error'] * 1e3:+.2f} | "
                     f"{row['margin'] * 1e3:.0f} ({row['device']}) |")
    return "\n".join(lines) + "\n"


def validate(data, names, where):
    """Fails on a garbled vbdiv table, or on one whose devices the sizing does not hold; its rows must cover every
    node of FAST, corner and current factor."""
    if "vbdiv" not in data:
        return
    here = f"{where}: vbdiv"
    table = sizingfile.mapping(data["vbdiv"], here)
    for role in netlist.ROLES[netlist.AVERAGER]:
        if role not in data["devices"]:
            raise sizingfile.SizingFileError(f"{where} holds vbdiv but sizes no {role} device")
    sizingfile.whole(sizingfile.item(table, "units", here), f"{here} units")
    for index, entry in enumerate(sizingfile.row_list(sizingfile.item(table, "search", here), f"{here} search"), 1):
        entry = sizingfile.mapping(entry, f"{here} search {index}")
        sizingfile.whole(sizingfile.item(entry, "units", f"{here} search {index}"), f"{here} search {index} units")
        sizingfile.numbers(entry, ("pole", "margin", "vb_error"), f"{here} search {index}")
    sizingfile.node_rows(sizingfile.row_list(sizingfile.item(table, "rows", here), f"{here} rows"), here, ROW_NAMES,
                         ROW_FIGURES, netlist.FAST, names, CURRENT_FACTORS)


def extracted_poles(sizing, corners, extracted, folder, workers=7):
    """The pole and error of VB of every averager at every corner, at I0, from the extracted cells."""
    jobs = [(node, corner) for node in netlist.FAST for corner in corners]

    def one(job):
        node, corner = job
        figures = spice.run(deck(sizing, node, corner, 1.0, extracted), Path(folder) / node / corner.name,
                            wanted=("vb_error", "pole", "low"))
        return {"node": node, "corner": corner.name, "pole": figures["pole"], "vb_error": figures["vb_error"]}
    return spice.parallel(one, jobs, workers)


def main(argv=None):
    import argparse
    import sys

    parser = argparse.ArgumentParser(prog="python3 -m cliffgm.vbdiv",
                                     description="the VB pole of every averager on the extracted cells")
    parser.add_argument("--sizing", default="build/lpf3/sizing.json")
    parser.add_argument("--extracted", default="build/extracted")
    parser.add_argument("--out", default="build/lpf3/vbpole")
    parser.add_argument("--jobs", type=int, default=4)
    arguments = parser.parse_args(argv)
    try:
        sized = sizingfile.load(arguments.sizing)
        rows = extracted_poles(sized, kit.corners(), arguments.extracted, arguments.out, arguments.jobs)
    except (VbdivError, kit.KitError, spice.SpiceError, sizingfile.SizingFileError) as error:
        print(f"cliffgm.vbdiv: {error}", file=sys.stderr)
        return 1
    for row in rows:
        print(f"node {row['node']} at {row['corner']}: pole {row['pole'] / 1e6:.2f} MHz, "
              f"VB {1e3 * row['vb_error']:+.2f} mV")
    short = [row for row in rows if not row["pole"] >= POLE]
    for row in short:
        print(f"node {row['node']} at {row['corner']}: VB follows the wires to {row['pole'] / 1e6:.2f} MHz, under "
              f"{POLE / 1e6:g} MHz", file=sys.stderr)
    return 1 if short else 0


if __name__ == "__main__":
    raise SystemExit(main())
