"""Where the passband ripple of lpf3 departs from the prototype's 0.28 dB: a study in the predictor's ladder model.

At each corner the model is taken step by step from the prototype to the measured cells, every step measured by
the rows' own definitions (cliffgm.acmeasure) at the Gm that the full model puts on the band edge:

1. the prototype itself, scaled to the band edge;
2. the drawn capacitors (units times the corner's MIM unit, the wiring allowance) and the parasitic capacitance of
   every node over frequency, with no conductance and a Gm without phase;
3. with the net conductance of every node over frequency;
4. with the transconductance of every output pair over frequency (its excess phase).

The transistor-level figures come from the ac bench (`signoff sim signoff/lpf3.toml ac`), whose values.csv the
study reads. `python3 -m cliffgm.ripple` writes build/lpf3/ripple.md; doc/reports/ripple.md is a copy of it.
"""
import argparse
import csv
import sys
from pathlib import Path

import numpy as np

from cliffgm import acmeasure, flow, kit, predict, sizingfile, spice
from cliffgm import prototype as prototypes

CORNERS = ("tt", "ff_cold", "ss_hot")
STEPS = ("prototype", "drawn capacitors", "with node conductance", "with excess phase")
FIGURES = ("ripple_db", "band_edge_hz", "stop_atten_db", "gain_error_db")
# the sweep of every model: coarse over the whole range, refined through the passband and over the stopband
SWEEPS = ((1e3, 1e8, 1001), (0.5e6, 1.2e6, 701), (1.9e6, 1e8, 2001))


class RippleError(RuntimeError):
    pass


def frequencies(band_edge):
    scale = band_edge / 1e6
    coarse = np.geomspace(SWEEPS[0][0], SWEEPS[0][1], SWEEPS[0][2])
    fine = np.linspace(SWEEPS[1][0] * scale, SWEEPS[1][1] * scale, SWEEPS[1][2])
    stop = np.geomspace(SWEEPS[2][0] * scale, SWEEPS[2][1], SWEEPS[2][2])
    return np.union1d(np.union1d(coarse, fine), np.union1d(stop, [predict.REFERENCE]))


def figures_of(sweep, gains, entry):
    ripple, stop_edge = predict.row_definition(entry)
    stored = entry["prototype"]
    ladder = prototypes.Prototype(stored["kind"], stored["order"], stored["ripple"], stored["attenuation"],
                                  tuple(stored["shunt"]), tuple(stored["series"]), tuple(stored["bridge"]),
                                  tuple(stored["zeros"]), stored["stop_edge"])
    reference = acmeasure.prototype_gain_db(ladder, entry["band_edge"])
    return acmeasure.figures(list(sweep), list(gains), reference, ripple, stop_edge)


def prototype_gains(entry, sweep):
    stored = entry["prototype"]
    ladder = prototypes.Prototype(stored["kind"], stored["order"], stored["ripple"], stored["attenuation"],
                                  tuple(stored["shunt"]), tuple(stored["series"]), tuple(stored["bridge"]),
                                  tuple(stored["zeros"]), stored["stop_edge"])
    return 20 * np.log10(np.abs(ladder.response(np.asarray(sweep) / entry["band_edge"])))


def steps(entry, measured, gm):
    """The figures of every step of the study at one corner, each at the Gm of the full model."""
    sweep = frequencies(entry["band_edge"])
    parasitics, fractions, transfers = predict.curves(measured, gm)
    zero = {node: 0.0 for node in fractions}
    models = {"drawn capacitors": predict.network(entry, measured["unit"], parasitics, zero),
              "with node conductance": predict.network(entry, measured["unit"], parasitics, fractions),
              "with excess phase": predict.network(entry, measured["unit"], parasitics, fractions, transfers)}
    ripple, stop_edge = predict.row_definition(entry)
    full = predict.target(models["with excess phase"], gm, entry["band_edge"], ripple, stop_edge)["gm"]
    found = {"prototype": figures_of(sweep, prototype_gains(entry, sweep), entry)}
    for name, model in models.items():
        found[name] = figures_of(sweep, predict.gain(model, full, sweep), entry)
    return found


def study(sized, corner, i0, folder):
    """Measures the node and cell figures of a corner at its predicted I0 and runs the steps."""
    folder = Path(folder)
    measured = {"unit": predict.unit_capacitance(sized, corner, folder / "unit"),
                "nodes": predict.node_figures(sized, corner, i0, folder / "nodes"),
                "cells": predict.transfers(sized, corner, i0, folder / "transfers")}
    gm = predict.cells(sized, corner, i0, folder / "cells")["gm"]
    return steps(sized["ladder"], measured, gm)


def bench_figures(path):
    """The schematic figures of the ac bench at every corner from a signoff run's values.csv."""
    path = Path(path)
    if not path.is_file():
        raise RippleError(f"no {path}: run `signoff sim signoff/lpf3.toml ac` first")
    found = {}
    with path.open(newline="") as handle:
        for row in csv.DictReader(handle):
            name = {"ripple": "ripple_db", "band_edge": "band_edge_hz", "stop_atten": "stop_atten_db",
                    "gain_error": "gain_error_db"}.get(row.get("row"))
            if name and row.get("where") in CORNERS:
                try:
                    value = float(row["value"])
                except (TypeError, ValueError) as error:
                    raise RippleError(f"{path}: {row.get('row')} at {row['where']} is {row.get('value')!r}, not a "
                                      "number") from error
                if not np.isfinite(value):
                    raise RippleError(f"{path}: {row.get('row')} at {row['where']} is {value}")
                found.setdefault(row["where"], {})[name] = value
    missing = [corner for corner in CORNERS if set(found.get(corner, {})) != set(FIGURES)]
    if missing:
        raise RippleError(f"{path} lacks figures of the ac bench at {', '.join(missing)}")
    return found


def report(results, bench, values_path):
    lines = ["# Passband ripple of lpf3 against the prototype", "",
             "This file is generated by `python3 -m cliffgm.ripple` (cliffgm/ripple.py) from build/lpf3/sizing.json, "
             "build/lpf3/i0.csv and the ac bench's figures in "
             f"{values_path}. It is not edited by hand.", "",
             "Each step is measured as the rows of signoff/lpf3.limits.toml define the figures, at the Gm that the "
             "full model (the last step) puts on the band edge, so the steps differ only by what they add. The "
             "transistor-level line is the ac bench of the lpf3 schematic at the predicted I0.", ""]
    for corner, found in results.items():
        lines += [f"## {corner}", "", "| step | ripple (dB) | band edge (kHz) | stop attenuation (dB) | "
                  "gain error (dB) |", "|---|---|---|---|---|"]
        for name in STEPS:
            row = found[name]
            lines.append(f"| {name} | {row['ripple_db']:.4f} | {row['band_edge_hz'] / 1e3:.1f} | "
                         f"{row['stop_atten_db']:.2f} | {row['gain_error_db']:.4f} |")
        row = bench[corner]
        lines.append(f"| transistor level (ac bench) | {row['ripple_db']:.4f} | {row['band_edge_hz'] / 1e3:.1f} | "
                     f"{row['stop_atten_db']:.2f} | {row['gain_error_db']:.4f} |")
        lines.append("")
    return "\n".join(lines)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m cliffgm.ripple", description=__doc__.splitlines()[0])
    parser.add_argument("--sizing", default="build/lpf3/sizing.json")
    parser.add_argument("--i0", default="build/lpf3/i0.csv")
    parser.add_argument("--values", default="build/signoff/lpf3.sim.ac/spec/values.csv")
    parser.add_argument("--out", default="build/lpf3/ripple.md")
    parser.add_argument("--jobs", type=int, default=3)
    arguments = parser.parse_args(argv)
    try:
        sized = flow.load(arguments.sizing)
        bench = bench_figures(arguments.values)
        corners = [kit.corner(name) for name in CORNERS]
        folder = Path(arguments.out).parent / "ripple"

        def one(corner):
            return corner.name, study(sized, corner, predict.read_i0(arguments.i0, corner.name), folder / corner.name)
        results = dict(spice.parallel(one, corners, arguments.jobs))
        results = {name: results[name] for name in CORNERS}
        Path(arguments.out).write_text(report(results, bench, arguments.values) + "\n")
    except (RippleError, predict.PredictError, spice.SpiceError, sizingfile.SizingFileError, kit.KitError,
            acmeasure.AcMeasureError) as error:
        print(f"cliffgm.ripple: {error}", file=sys.stderr)
        return 1
    print(f"wrote {arguments.out}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
