import argparse
import csv
import math
import re
import sys
import tomllib
from pathlib import Path

from cliffgm import ROOT, kit, label, write_report, zout

PROG = "python3 -m cliffgm.report"
HEADER = ["row", "where", "value", "unit", "netlist"]
NETLISTS = ("layout", "schematic")
LINE = re.compile(r"([A-Za-z_]\w*) = ([-+]?(\d+\.?\d*|\.\d+)([eE][-+]?\d+)?)")
RUN_FOLDER = re.compile(r"([\w-]+?)(\.sim\.([\w+-]+))?")
ROUT_ROW = "rout_ratio"


class ReportError(RuntimeError):
    pass


def _text(path, what):
    path = Path(path)
    try:
        return path.read_text()
    except (FileNotFoundError, IsADirectoryError) as error:
        raise ReportError(f"no {what} {path}") from error
    except UnicodeDecodeError as error:
        raise ReportError(f"{path} is not text") from error


def _number(text, where):
    try:
        value = float(text)
    except ValueError as error:
        raise ReportError(f"{where}: {text!r} is not a number") from error
    if not math.isfinite(value):
        raise ReportError(f"{where}: {text!r} is not finite")
    return value


def read_values(path, row, corners):
    """The value of one row at each corner from a signoff values.csv, and the netlist that it was measured on."""
    lines = _text(path, "values file").splitlines()
    if not lines or next(csv.reader(lines[:1])) != HEADER:
        raise ReportError(f"{path} does not begin with the header {','.join(HEADER)}")
    found = {}
    for number, fields in enumerate(csv.reader(lines[1:]), start=2):
        where = f"{path} line {number}"
        if len(fields) != len(HEADER):
            raise ReportError(f"{where} has {len(fields)} fields, not {len(HEADER)}: {lines[number - 1]!r}")
        name, corner, value, _, netlist = fields
        value = _number(value, where)
        if netlist not in NETLISTS:
            raise ReportError(f"{where} names the netlist {netlist!r}, not one of {', '.join(NETLISTS)}")
        if name != row:
            continue
        if corner not in corners:
            raise ReportError(f"{where} gives {row} at {corner!r}, which is no corner of the limits file")
        if corner in found:
            raise ReportError(f"{where} gives {row} at {corner} a second time")
        found[corner] = (value, netlist)
    missing = [corner for corner in corners if corner not in found]
    if missing:
        raise ReportError(f"{path} gives no {row} at {', '.join(missing)}")
    netlists = {netlist for _, netlist in found.values()}
    if len(netlists) > 1:
        raise ReportError(f"{path} mixes {' and '.join(sorted(netlists))} netlists for {row}")
    return {corner: found[corner][0] for corner in corners}, netlists.pop()


def read_log(path, wanted):
    """The figures that a bench command printed, one "name = number" a line; any other line fails."""
    figures = {}
    for number, line in enumerate(_text(path, "command log").splitlines(), start=1):
        if not line.strip():
            continue
        match = LINE.fullmatch(line.strip())
        if not match:
            raise ReportError(f"{path} line {number} is no figure: {line.strip()!r}")
        figures[match[1]] = _number(match[2], f"{path} line {number}")
    missing = [name for name in wanted if name not in figures]
    if missing:
        raise ReportError(f"{path} gives no {', '.join(missing)}")
    return figures


def least(values):
    """(corner, value) with the least value; ties keep the first."""
    if not values:
        raise ReportError("no corners to judge")
    corner = min(values, key=values.get)
    return corner, values[corner]


def row_limits(limits, name):
    """The min and max of a [[spec]] row of a limits file, None where it sets none."""
    try:
        table = tomllib.loads(_text(limits, "limits file"))
    except tomllib.TOMLDecodeError as error:
        raise ReportError(f"{limits} is not TOML: {error}") from error
    for entry in table.get("spec", []):
        if entry.get("name") == name:
            return entry.get("min"), entry.get("max")
    raise ReportError(f"{limits} has no row {name}")


def made_by(run, netlist):
    """The signoff command that leaves its figures in a run folder of the default name."""
    match = RUN_FOLDER.fullmatch(Path(run).resolve().name)
    if not match:
        raise ReportError(f"{run} is not a run folder of signoff's own name (NAME or NAME.sim.BENCH)")
    config = f"signoff/{match[1]}.toml"
    if not match[3]:
        return f"signoff run {config}"
    return f"signoff sim {config} {' '.join(match[3].split('+'))}" + " --schematic" * (netlist == "schematic")



def routpair_figures(run, corners):
    """rout_ratio of every corner from values.csv, and the other zout figures from the command log of each corner."""
    run = Path(run)
    ratios, netlist = read_values(run / "spec" / "values.csv", ROUT_ROW, corners)
    rows = {}
    for corner in corners:
        path = run / "spec" / "zout" / corner / "command.log"
        figures = read_log(path, zout.FIGURES)
        if not math.isclose(figures[ROUT_ROW], ratios[corner], rel_tol=1e-5):
            raise ReportError(f"{path} gives {ROUT_ROW} = {figures[ROUT_ROW]:g}, values.csv {ratios[corner]:g}")
        rows[corner] = figures
    return rows, netlist


def routpair(rows, netlist, minimum, run_label, command, source):
    kind = "extracted routpair (\"rc\" parasitics)" if netlist == "layout" else "schematic of routpair"
    lines = ["# Output resistance of gmcell_2out with the NIC divider", "",
             f"This file is generated by `{command}` from the figures of `{source}`, which left them in {run_label}. "
             "It is not edited by hand.", "",
             "The fixture routpair holds two copies of gmcell_2out. Output pair 1 of copy A is loaded by a nicdiv and "
             "that of copy B by an actdiv, both biased at the It / I0 that the divider sizer sets for one output pair "
             "alone (node `pair` in doc/reports/sizing.md). The zout bench (cliffgm/zout.py, template "
             "cliffgm/templates/zout.sp) holds VL, VR and VB at VCM, drives each measured pair in opposite phase at "
             "1 kHz, and servos the trim gates of each measured pair so that its wires carry no DC current into the "
             "bench sources, as the common-mode feedback will. The "
             "output resistance of a pair is 2/g, where g is the real part of the current per volt drawn by one "
             "wire. rout_ratio is the resistance with nicdiv over the resistance with actdiv.", "",
             f"The bench fails a corner where a servo leaves more than {zout.imbalance_limit():g} nA on its wires, "
             f"which moves its trim gate {zout.TRIM_SWING * 1e3:g} mV from VBP.", "",
             "## Figures", "",
             f"The bench was run on the {kind} at every corner. rout_ratio is read from "
             f"{run_label}/spec/values.csv and the other figures from {run_label}/spec/zout/CORNER/command.log.", "",
             "| corner | Rout with actdiv (Mohm) | Rout with nicdiv (Mohm) | rout_ratio | VB - VCM of the nicdiv (mV) "
             "| servo imbalance, nicdiv (nA) | servo imbalance, actdiv (nA) |", "|---|---|---|---|---|---|---|"]
    for corner, figures in rows.items():
        lines.append(f"| {corner} | {figures['rout_act_mohm']:.2f} | {figures['rout_nic_mohm']:.2f} | "
                     f"{figures['rout_ratio']:.2f} | {figures['vb_nic_mv']:+.2f} | {figures['imbalance_nic_na']:+.2f} "
                     f"| {figures['imbalance_act_na']:+.2f} |")
    corner, value = least({name: figures["rout_ratio"] for name, figures in rows.items()})
    met = [name for name, figures in rows.items() if figures["rout_ratio"] >= minimum]
    if not met:
        verdict = "is met at no corner"
    elif len(met) == len(rows):
        verdict = "is met at every corner"
    else:
        verdict = f"is met at {', '.join(met)} only"
    lines += ["", f"The stretch row rout_ratio asks for at least {minimum:g} and {verdict}. The least ratio is "
              f"{value:.2f} ({corner}).", "",
              "The ratio of the schematic at tt is compared with the divider sizer's node bench, with both dividers "
              "at the fixture's own It / I0, by tests/test_zout.py::test_ratio_agrees_with_the_divider_node_bench, "
              "which holds the two within 5 %.", ""]
    return "\n".join(lines)


def main(argv=None):
    parser = argparse.ArgumentParser(prog=PROG, description="reports written from the figures of a signoff run")
    parser.add_argument("report", choices=["routpair"])
    parser.add_argument("--run", default="build/signoff/lpf3", help="the signoff run folder")
    parser.add_argument("--limits", default=str(ROOT / "signoff" / "lpf3.limits.toml"))
    parser.add_argument("--out", default="doc/reports/routpair.md")
    arguments = parser.parse_args(argv)
    try:
        corners = [corner.name for corner in kit.corners(arguments.limits)]
        minimum, _ = row_limits(arguments.limits, ROUT_ROW)
        if minimum is None:
            raise ReportError(f"{arguments.limits} sets no min for {ROUT_ROW}")
        rows, netlist = routpair_figures(arguments.run, corners)
        command = f"{PROG} routpair --run {label(arguments.run)} --out {label(arguments.out)}"
        text = routpair(rows, netlist, minimum, label(arguments.run), command, made_by(arguments.run, netlist))
    except (ReportError, kit.KitError) as error:
        print(f"cliffgm.report: {error}", file=sys.stderr)
        return 1
    write_report(arguments.out, text, len(rows))
    return 0


if __name__ == "__main__":
    sys.exit(main())
