import argparse
import json
import re
import sys
from pathlib import Path

from cliffgm import netlist

# a wire whose extracted wiring differs from the table's by more than this share of C_half is fed back
FEED_SHARE = 0.02
SUFFIXES = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "meg": 1e6, "g": 1e9}
NUMBER = re.compile(r"^([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)(meg|[fpnumkg])?$", re.IGNORECASE)
GENERATOR = "python3 -m cliffgm.parasitics --feed"


class ParasiticsError(RuntimeError):
    pass


def value_of(text, where):
    found = NUMBER.match(text)
    if not found:
        raise ParasiticsError(f"{where}: {text!r} is not a value")
    return float(found.group(1)) * SUFFIXES.get((found.group(2) or "").lower(), 1.0)


def base(node):
    """The net of a node of the extracted netlist: N1P and n1p__label3xt7 are both n1p."""
    return node.split("__")[0].lower()


def read(path):
    """Coupling capacitance between every two nets of an extracted netlist, as {(net, net): F} with the names in
    order, and the count of resistors on every net."""
    path = Path(path)
    if not path.is_file():
        raise ParasiticsError(f"no extracted netlist {path}")
    couplings, resistors, started = {}, {}, False
    for number, line in enumerate(path.read_text().splitlines(), 1):
        fields = line.split()
        if not fields or fields[0].startswith(("*", "+", ".")):
            started |= bool(fields) and fields[0].lower() == ".subckt"
            continue
        kind = fields[0][0].lower()
        if kind not in "cr":
            continue
        if len(fields) < 4:
            raise ParasiticsError(f"{path}:{number}: {line.strip()!r} has no value")
        first, second = base(fields[1]), base(fields[2])
        value = value_of(fields[3], f"{path}:{number}")
        if kind == "r":
            resistors[first] = resistors.get(first, 0) + 1
        elif first != second:
            key = tuple(sorted((first, second)))
            couplings[key] = couplings.get(key, 0.0) + value
    if not started:
        raise ParasiticsError(f"{path} holds no subcircuit")
    return couplings, resistors


def totals(couplings):
    found = {}
    for (first, second), value in couplings.items():
        found[first] = found.get(first, 0.0) + value
        found[second] = found.get(second, 0.0) + value
    return found


def coupling(couplings, first, second):
    return couplings.get(tuple(sorted((first.lower(), second.lower()))), 0.0)


def wiring(couplings, table):
    """The wiring capacitance of every capacitor of the ladder table, as the half circuit sees it, with the figures
    of each wire. A node's wire counts all its capacitance to other nets once and that to its partner wire twice,
    less what it has to the wire that a bridge joins it to; a bridge counts the capacitance between the wires that
    it joins."""
    total = totals(couplings)
    bridged = {}
    for entry in table:
        if entry["kind"] == "bridge":
            first, second = (netlist.WIRES[node] for node in entry["nodes"])
            for side in (0, 1):
                bridged.setdefault(first[side], []).append(second[side])
                bridged.setdefault(second[side], []).append(first[side])
    found = {}
    for entry in table:
        name = entry["name"]
        if entry["kind"] == "node":
            plus, minus = netlist.WIRES[entry["nodes"][0]]
            wires = {}
            for wire, partner in ((plus, minus), (minus, plus)):
                if wire.lower() not in total:
                    raise ParasiticsError(f"the extracted netlist has no capacitance on {wire}")
                across = coupling(couplings, wire, partner)
                bridge = sum(coupling(couplings, wire, other) for other in bridged.get(wire, []))
                wires[wire] = {"total": total[wire.lower()], "partner": across, "bridge": bridge,
                               "half": total[wire.lower()] + across - bridge}
        else:
            first, second = (netlist.WIRES[node] for node in entry["nodes"])
            wires = {f"{first[side]}-{second[side]}": {"half": coupling(couplings, first[side], second[side])}
                     for side in (0, 1)}
        halves = [figures["half"] for figures in wires.values()]
        found[name] = {"wires": wires, "half": sum(halves) / len(halves)}
    return found


def compare(table, extracted, share=FEED_SHARE):
    """Rows of estimate against extracted for every capacitor; feed is set where they differ by more than share of
    C_half."""
    rows = []
    for entry in table:
        if entry["name"] not in extracted:
            raise ParasiticsError(f"no extracted wiring for {entry['name']}")
        figure = extracted[entry["name"]]["half"]
        difference = figure - entry["wiring"]
        rows.append({"name": entry["name"], "c_half": entry["target"], "estimate": entry["wiring"],
                     "extracted": figure, "difference": difference, "share": difference / entry["target"],
                     "feed": abs(difference) > share * entry["target"]})
    return rows


def load(path):
    """The wiring of the capacitors that a feedback file holds, {name: F}; no file gives none."""
    path = Path(path)
    if not path.exists():
        return {}
    try:
        stored = json.loads(path.read_text())
        found = {str(name): float(value) for name, value in stored["wiring"].items()}
    except (OSError, ValueError, KeyError, TypeError, AttributeError) as error:
        raise ParasiticsError(f"{path} is not a wiring feedback file: {error}") from error
    if any(not (0.0 <= value < 1e-11) for value in found.values()):
        raise ParasiticsError(f"{path} holds a wiring figure outside 0 to 10 pF")
    return found


def feedback(rows, source):
    return {"generator": f"{GENERATOR}, from {source}",
            "wiring": {row["name"]: row["extracted"] for row in rows if row["feed"]}}


def report(rows, extracted, resistors, source, fed):
    lines = ["# Wiring capacitance of lpf3", "",
             f"Generated by `python3 -m cliffgm.parasitics` from {source}.", "",
             "The wiring capacitance of every capacitor is read from the C elements of the extracted netlist. "
             "Device capacitance is left out, because the transistor and MIM models carry it in the schematic too. "
             "A wire of a node counts its capacitance to every other net once and that to its partner wire twice, "
             "as the differential half circuit sees it, less its capacitance to the wire that a bridge joins it to. "
             "That coupling counts toward the bridge instead. The estimate is the wiring that the sizing's "
             f"capacitor table drew the units for. A capacitor whose figures differ by more than "
             f"{100 * FEED_SHARE:g} % of C_half is fed back into the unit counts once, through "
             "views/lpf3/wiring.json.", "",
             "| capacitor | C_half (pF) | estimate (fF) | extracted (fF) | difference (fF) | of C_half (%) | over "
             f"{100 * FEED_SHARE:g} % |", "|---|---|---|---|---|---|---|"]
    for row in rows:
        lines.append(f"| {row['name']} | {row['c_half'] * 1e12:.3f} | {row['estimate'] * 1e15:.1f} | "
                     f"{row['extracted'] * 1e15:.1f} | {row['difference'] * 1e15:+.1f} | {100 * row['share']:+.2f} | "
                     f"{'yes' if row['feed'] else 'no'} |")
    lines += ["", "The wires of each capacitor are as follows (fF). Total is all capacitance of the wire to other "
              "nets, partner that to the other wire of its node, bridge that to the wire of the node a bridge "
              "joins, and half the figure of the half circuit.", "",
              "| capacitor | wire | total | partner | bridge | half |", "|---|---|---|---|---|---|"]
    for name, entry in extracted.items():
        for wire, figures in entry["wires"].items():
            cells = [f"{figures[key] * 1e15:.1f}" if key in figures else "" for key in ("total", "partner", "bridge",
                                                                                       "half")]
            lines.append(f"| {name} | {wire} | " + " | ".join(cells) + " |")
    count = sum(resistors.values())
    lines += ["", "## Extraction size", "",
              f"The extracted lpf3 holds {count} resistors, {resistors.get('vss', 0)} of them on VSS and "
              f"{resistors.get('vdd', 0)} on VDD.", ""]
    if fed:
        lines += [f"Fed back: {', '.join(sorted(fed))}, by views/lpf3/wiring.json.", ""]
    return "\n".join(lines)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m cliffgm.parasitics",
                                     description="wiring capacitance of the extracted lpf3 against the capacitor table")
    parser.add_argument("--sizing", default="build/lpf3/sizing.json")
    parser.add_argument("--extracted", default="build/extracted/lpf3.spice")
    parser.add_argument("--source", default="`signoff extract signoff/lpf3.toml lpf3`")
    parser.add_argument("--out", default="build/lpf3/parasitics.md")
    parser.add_argument("--feed", help="write this feedback file; it is written once and never overwritten")
    args = parser.parse_args(argv)
    try:
        sizing = json.loads(Path(args.sizing).read_text())
        table = sizing["ladder"]["capacitors"]
        couplings, resistors = read(args.extracted)
        extracted = wiring(couplings, table)
        rows = compare(table, extracted)
        fed = {}
        if args.feed:
            target = Path(args.feed)
            if target.exists():
                raise ParasiticsError(f"{target} exists: the wiring is fed back once")
            stored = feedback(rows, args.source)
            fed = stored["wiring"]
            target.write_text(json.dumps(stored, indent=1) + "\n")
        Path(args.out).parent.mkdir(parents=True, exist_ok=True)
        Path(args.out).write_text(report(rows, extracted, resistors, args.source, fed))
    except (OSError, ValueError, KeyError, TypeError, ParasiticsError) as error:
        print(f"parasitics: {error}", file=sys.stderr)
        return 1
    for row in rows:
        print(f"{row['name']}: estimate {row['estimate'] * 1e15:.1f} fF, extracted {row['extracted'] * 1e15:.1f} fF, "
              f"{100 * row['share']:+.2f} % of C_half{' (over)' if row['feed'] else ''}")
    print(f"resistors {sum(resistors.values())} (VSS {resistors.get('vss', 0)}, VDD {resistors.get('vdd', 0)})")
    return 0


if __name__ == "__main__":
    sys.exit(main())
