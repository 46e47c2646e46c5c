import argparse
import math
import sys
from pathlib import Path

from cliffgm import flow, kit, label, netlist, sizingfile, spice, write_report
from cliffgm.sizing import GM

CELL = "gmcell_2out"
PAIRS = (1, 2)
WIRES = ("out1p", "out1n", "out2p", "out2n")
FREQUENCY = 1e3
WORKERS = 3
GDS_TOLERANCE = 0.1
GAP_NOTE = 1.0
PROG = "python -m cliffgm.characterise"
EXTRACT = f"signoff extract signoff/lpf3.toml {CELL}"


class CharacteriseError(RuntimeError):
    pass


def _statements(text):
    lines = []
    for line in text.splitlines():
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:]
        else:
            lines.append(line)
    return lines


def _read(path):
    path = Path(path)
    try:
        text = path.read_text()
    except (FileNotFoundError, IsADirectoryError, PermissionError) as error:
        raise CharacteriseError(f"no netlist file {path}") from error
    except UnicodeDecodeError as error:
        raise CharacteriseError(f"{path} is not a text netlist") from error
    if "\x00" in text:
        raise CharacteriseError(f"{path} is not a text netlist")
    return text


def _body(path, text):
    """The statements of the cell's subcircuit, with the port line checked against the schematic's."""
    body = None
    for statement in _statements(text):
        words = statement.split()
        if not words:
            continue
        keyword = words[0].lower()
        if body is None and keyword == ".subckt" and len(words) > 1 and words[1].lower() == CELL:
            ports = [word.upper() for word in words[2:]]
            if ports != netlist.PORTS[CELL]:
                raise CharacteriseError(f"{path}: {CELL} has ports {' '.join(words[2:])}, "
                                        f"not {' '.join(netlist.PORTS[CELL])}")
            body = []
        elif body is not None and keyword == ".ends":
            return body
        elif body is not None:
            body.append(words)
    if body is None:
        raise CharacteriseError(f"{path} defines no subcircuit {CELL}")
    raise CharacteriseError(f"{path}: {CELL} has no .ends")


def load_netlist(path):
    """The netlist file, checked to define the cell with the schematic's port order."""
    _body(path, _read(path))
    return Path(path)


def drains(path):
    """The kit transistors of the cell by the wire that holds their drain, as (instance, model) pairs."""
    found = {wire: [] for wire in WIRES}
    for words in _body(path, _read(path)):
        if not words[0].lower().startswith("x") or len(words) < 6:
            continue
        model = words[5].lower()
        if model in (kit.NFET, kit.PFET) and words[1].lower() in found:
            found[words[1].lower()].append((words[0].lower(), model))
    empty = [wire.upper() for wire, devices in found.items() if not devices]
    if empty:
        raise CharacteriseError(f"{path}: no transistor has its drain on {', '.join(empty)}")
    return found


def bench(netlist_path, sizing, corner, gds=()):
    ports = netlist.PORTS[CELL]
    source = sizing["devices"]["src"]
    return dict(cell=CELL, corner=corner.name, header=kit.header(corner), netlist=Path(netlist_path).resolve(),
                vdd=corner.vdd, vcm=sizing["vcm"], i0=sizing["corners"][corner.name]["i0"],
                ports=" ".join(port.lower() for port in ports),
                outputs=[port.lower() for port in ports if port.startswith("OUT")],
                cmlines=[port.lower() for port in ports if port.startswith("CM")],
                pmodel=kit.PFET, src_w=source["w"], src_l=source["l"], src_units=source["units"],
                pairs=PAIRS, frequency=FREQUENCY, gds=list(gds))


def measure(netlist_path, sizing, corner, folder, gds=()):
    """Gm of each pair, the output conductance of each wire and the gds of the named instances at one corner, in S."""
    deck = spice.render("gm_char.sp", **bench(netlist_path, sizing, corner, gds))
    wanted = [f"gm{pair}" for pair in PAIRS] + [f"g_{wire}" for wire in WIRES] + [f"{name}.gds" for name, _ in gds]
    return spice.run(deck, folder, wanted=wanted)


def row(sizing, corner, figures):
    values = sizing["corners"][corner.name]
    target = 2 * math.sqrt(values["i0"] * values["k"])
    result = {"corner": corner.name, "i0": values["i0"], "k": values["k"], "target": target}
    for pair in PAIRS:
        gm = figures[f"gm{pair}"]
        if gm <= 0:
            raise CharacteriseError(f"Gm of pair {pair} is {gm:g} S at {corner.name}, so OUT{pair}P and "
                                    f"OUT{pair}N are swapped or the pair is dead")
        result[f"gm{pair}"] = gm
        result[f"error{pair}"] = 100 * (gm / target - 1)
    for wire in WIRES:
        g = figures[f"g_{wire}"]
        if g <= 0:
            raise CharacteriseError(f"output conductance of {wire.upper()} is {g:g} S at {corner.name}, "
                                    f"so the wire is driven, not loaded")
        result[f"g_{wire}"] = g
        result[f"share_{wire}"] = 100 * g / result[f"gm{wire[3]}"]
    return result


def gds_sums(figures, devices):
    """The sum of the gds of the transistors on each wire, in S."""
    sums = {}
    for wire in WIRES:
        try:
            sums[wire] = sum(figures[f"{name}.gds"] for name, _ in devices[wire])
        except KeyError as error:
            raise CharacteriseError(f"no gds of {error.args[0]} on {wire.upper()}") from error
    return sums


def cross_check(entry, sums, tolerance=GDS_TOLERANCE):
    """Adds the gds sum of each wire to a row, failing where it and the .ac figure differ by more than tolerance."""
    failures = []
    for wire in WIRES:
        total = sums[wire]
        if not total > 0:
            raise CharacteriseError(f"the gds of {wire.upper()} sum to {total:g} S at {entry['corner']}")
        difference = entry[f"g_{wire}"] / total - 1
        entry[f"gds_{wire}"] = total
        entry[f"difference_{wire}"] = 100 * difference
        if abs(difference) > tolerance:
            failures.append(f"{wire.upper()} {entry[f'g_{wire}']:g} S by .ac against {total:g} S of gds")
    if failures:
        raise CharacteriseError(f"at {entry['corner']}: " + "; ".join(failures))
    return entry


def largest(rows, key):
    """The row with the largest magnitude of key; ties keep the first."""
    if not rows:
        raise CharacteriseError("no rows to judge")
    return max(rows, key=lambda entry: abs(entry[key]))


def gaps(extracted, schematic):
    """Extracted Gm against schematic Gm of each pair at each corner, in %."""
    schematic = {entry["corner"]: entry for entry in schematic}
    found = []
    for entry in extracted:
        if entry["corner"] not in schematic:
            raise CharacteriseError(f"no schematic figures at {entry['corner']}")
        for pair in PAIRS:
            reference = schematic[entry["corner"]][f"gm{pair}"]
            found.append({"corner": entry["corner"], "pair": pair, "extracted": entry[f"gm{pair}"],
                          "schematic": reference, "gap": 100 * (entry[f"gm{pair}"] / reference - 1)})
    return found


def characterise(netlist_path, sizing, corners, folder, workers=WORKERS, schematic=None):
    """Rows of the netlist at every corner, and of the schematic with its gds sums where one is given."""
    folder = Path(folder)
    devices = drains(schematic) if schematic else None

    def one(job):
        kind, path, corner = job
        try:
            if kind == "schematic":
                probes = [probe for wire in WIRES for probe in devices[wire]]
                figures = measure(path, sizing, corner, folder / kind / corner.name, probes)
                return cross_check(row(sizing, corner, figures), gds_sums(figures, devices))
            return row(sizing, corner, measure(path, sizing, corner, folder / kind / corner.name))
        except (spice.SpiceError, kit.KitError, CharacteriseError) as error:
            return error

    jobs = [("netlist", netlist_path, corner) for corner in corners]
    if schematic:
        jobs += [("schematic", schematic, corner) for corner in corners]
    results = spice.parallel(one, jobs, workers)
    failures = [f"{kind} at {corner.name}: {result}"
                for (kind, _, corner), result in zip(jobs, results) if isinstance(result, Exception)]
    if failures:
        raise CharacteriseError("; ".join(failures))
    return results[:len(corners)], results[len(corners):] or None



def command(netlist_label, sizing_label, out_label, schematic_label=None):
    words = [PROG, "--netlist", netlist_label]
    if schematic_label:
        words += ["--schematic", schematic_label]
    return " ".join(words + ["--sizing", sizing_label, "--out", out_label])


def report(rows, vcm, netlist_label, sizing_label, out_label, schematic_rows=None, schematic_label=None):
    lines = [f"# {CELL} transconductance and output conductance", "",
             f"This file is generated by `{command(netlist_label, sizing_label, out_label, schematic_label)}`, "
             f"run from the project root after `{EXTRACT}`, which writes {netlist_label} from the layout. "
             "It is not edited by hand.", "",
             "## Bench", "",
             f"The cell is biased as in the sizing benches. VL, VR and VB are held at VCM ({vcm:g} V), and every "
             "output wire is held at VCM by a voltage source. VBP comes from a diode-connected replica of the I0 "
             "source fed with the I0 of the corner, and CM1 and CM2 are tied to VBP. I0 and K of one input "
             f"transistor at each corner are taken from {sizing_label}, where I0 is the current that the equation "
             f"I0 = Gm^2 / (4 K) gives for the Gm of the corner ({GM * 1e6:g} uS times the MIM unit capacitance of "
             "the corner over that of tt). The reference is 2 sqrt(I0 K).", "",
             f"Gm is measured by an .ac run at {FREQUENCY / 1e3:g} kHz with 1 V between VL and VR. It is the current "
             "that leaves the cell at OUTxP minus the current that leaves it at OUTxN, divided by VL - VR. M1 has its "
             "drain on OUTxN, so a rise of VL draws more current from OUTxN and leaves more of the load current to "
             "flow out at OUTxP. Gm is therefore positive for the intended sense, and a negative figure "
             "(OUTxP and OUTxN swapped) fails the run. The output conductance of a wire is the real part of the "
             "current drawn into the cell per volt on that wire, with the inputs and the other wires held.", "",
             "## Transconductance", "",
             "| corner | I0 (uA) | K (uA/V2) | 2 sqrt(I0 K) (uS) | Gm1 (uS) | error 1 (%) | Gm2 (uS) | error 2 (%) |",
             "|---|---|---|---|---|---|---|---|"]
    for entry in rows:
        lines.append(f"| {entry['corner']} | {entry['i0'] * 1e6:.3f} | {entry['k'] * 1e6:.2f} | "
                     f"{entry['target'] * 1e6:.3f} | {entry['gm1'] * 1e6:.3f} | {entry['error1']:+.2f} | "
                     f"{entry['gm2'] * 1e6:.3f} | {entry['error2']:+.2f} |")
    lines += ["", "## Output conductance", "",
              "Each percentage is of the measured Gm of the pair that the wire belongs to.", "",
              "| corner | OUT1P (uS) | OUT1P (% of Gm1) | OUT1N (uS) | OUT1N (% of Gm1) "
              "| OUT2P (uS) | OUT2P (% of Gm2) | OUT2N (uS) | OUT2N (% of Gm2) |",
              "|---|---|---|---|---|---|---|---|---|"]
    for entry in rows:
        cells = [f"{entry[f'g_{wire}'] * 1e6:.4f} | {entry[f'share_{wire}']:.3f}" for wire in WIRES]
        lines.append(f"| {entry['corner']} | " + " | ".join(cells) + " |")

    if schematic_rows:
        found = gaps(rows, schematic_rows)
        lines += ["", "## Extracted against schematic", "",
                  f"The same bench was run on the schematic netlist {schematic_label}. The gap is the extracted Gm "
                  "over the schematic Gm, less one.", "",
                  "| corner | Gm1 schematic (uS) | Gm1 extracted (uS) | gap 1 (%) "
                  "| Gm2 schematic (uS) | Gm2 extracted (uS) | gap 2 (%) |",
                  "|---|---|---|---|---|---|---|"]
        for index in range(0, len(found), len(PAIRS)):
            cells = [f"{gap['schematic'] * 1e6:.3f} | {gap['extracted'] * 1e6:.3f} | {gap['gap']:+.3f}"
                     for gap in found[index:index + len(PAIRS)]]
            lines.append(f"| {found[index]['corner']} | " + " | ".join(cells) + " |")
        worst_gap = largest(found, "gap")
        verdict = "under" if abs(worst_gap["gap"]) < GAP_NOTE else "not under"
        lines += ["", f"The largest gap is {worst_gap['gap']:+.3f} % (pair {worst_gap['pair']} at "
                      f"{worst_gap['corner']}), which is {verdict} {GAP_NOTE:g} %."]

        lines += ["", "## Output conductance against device gds", "",
                  "In the schematic run an operating point gives the gds of every transistor whose drain is on a "
                  "wire (its input transistors and its fixed and trim loads), and their sum is compared with the "
                  f".ac figure of that wire. The run fails where the two differ by more than "
                  f"{GDS_TOLERANCE * 100:g} %. The extracted netlist is not checked this way, because its "
                  "drains are not on the wire nets.", "",
                  "| corner | OUT1P .ac (uS) | OUT1P gds (uS) | OUT1N .ac (uS) | OUT1N gds (uS) "
                  "| OUT2P .ac (uS) | OUT2P gds (uS) | OUT2N .ac (uS) | OUT2N gds (uS) | largest difference (%) |",
                  "|---|---|---|---|---|---|---|---|---|---|"]
        differences = []
        for entry in schematic_rows:
            cells = [f"{entry[f'g_{wire}'] * 1e6:.4f} | {entry[f'gds_{wire}'] * 1e6:.4f}" for wire in WIRES]
            spread = [dict(entry, wire=wire, difference=entry[f"difference_{wire}"]) for wire in WIRES]
            worst = largest(spread, "difference")
            differences.append(worst)
            lines.append(f"| {entry['corner']} | " + " | ".join(cells) + f" | {worst['difference']:+.2f} |")
        worst_difference = largest(differences, "difference")
        lines += ["", f"The largest difference is {worst_difference['difference']:+.2f} % "
                      f"({worst_difference['wire'].upper()} at {worst_difference['corner']})."]

    errors = [dict(entry, pair=pair, error=entry[f"error{pair}"]) for entry in rows for pair in PAIRS]
    worst_error = largest(errors, "error")
    outputs = [dict(entry, wire=wire, g=entry[f"g_{wire}"], share=entry[f"share_{wire}"])
               for entry in rows for wire in WIRES]
    worst_output = largest(outputs, "share")
    lines += ["", "## Worst cases", "",
              f"The largest Gm error is {worst_error['error']:+.2f} % (pair {worst_error['pair']} "
              f"at {worst_error['corner']}).",
              f"The largest output conductance is {worst_output['share']:.3f} % of Gm, or "
              f"{worst_output['g'] * 1e6:.4f} uS ({worst_output['wire'].upper()} at {worst_output['corner']}).", ""]
    return "\n".join(lines)


def main(argv=None):
    parser = argparse.ArgumentParser(prog=PROG, description=f"Gm and output conductance of {CELL} at every corner")
    parser.add_argument("--netlist", required=True, help="netlist of the cell, extracted or schematic")
    parser.add_argument("--schematic", help="schematic netlist to compare with and to check against device gds")
    parser.add_argument("--sizing", required=True, help="sizing.json with I0 and K at every corner")
    parser.add_argument("--out", required=True, help="markdown report to write")
    parser.add_argument("--work", default="build/characterise", help="folder of the ngspice runs")
    parser.add_argument("--jobs", type=int, default=WORKERS, choices=range(1, WORKERS + 1),
                        metavar=f"1-{WORKERS}")
    arguments = parser.parse_args(argv)
    try:
        corners = kit.corners()
        netlist_path = load_netlist(arguments.netlist)
        schematic = load_netlist(arguments.schematic) if arguments.schematic else None
        sizing = flow.load(arguments.sizing, corners).need("corners")
        rows, schematic_rows = characterise(netlist_path, sizing, corners, arguments.work, arguments.jobs, schematic)
        text = report(rows, sizing["vcm"], label(arguments.netlist), label(arguments.sizing), label(arguments.out),
                      schematic_rows, label(arguments.schematic) if schematic else None)
    except (CharacteriseError, kit.KitError, sizingfile.SizingFileError) as error:
        print(f"cliffgm.characterise: {error}", file=sys.stderr)
        return 1
    write_report(arguments.out, text, len(rows))
    return 0


if __name__ == "__main__":
    sys.exit(main())
