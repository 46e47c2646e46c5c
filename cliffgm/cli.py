import argparse
import sys
from pathlib import Path

from cliffgm import (ROOT, acmeasure, bench, bias, characterise, cmfb, cmstep, divider, floorplan, flow, kit, ladder,
                     layout, linegain, mc, measure, mismatch, netlist, parasitics, predict, prototype, report, ripple,
                     settle, sizing, sizingfile, spec, spice, thdmeasure, vbdiv, write_report, zout)
from cliffgm.checks import rings

ERRORS = (spec.SpecError, kit.KitError, spice.SpiceError, sizing.SizingError, sizingfile.SizingFileError,
          divider.DividerError, netlist.NetlistError, layout.LayoutError, characterise.CharacteriseError,
          zout.ZoutError, rings.RingError, measure.MeasureError, report.ReportError, prototype.PrototypeError,
          ladder.LadderError, cmfb.CmfbError, bias.BiasError, acmeasure.AcMeasureError, cmstep.CmstepError,
          bench.BenchError, vbdiv.VbdivError, predict.PredictError, ripple.RippleError, mismatch.MismatchError,
          thdmeasure.ThdError, mc.McError, settle.SettleError, linegain.LineGainError, floorplan.FloorplanError,
          parasitics.ParasiticsError)


def build(arguments):
    specification = spec.load(arguments.spec)
    flow.build(specification, arguments.spec, limits(specification), arguments.out, arguments.sizing, arguments.jobs)


def bench_command(arguments):
    sized = flow.load(arguments.sizing)
    options = {}
    if arguments.ramp is not None:
        if arguments.name != "startup":
            raise bench.BenchError(f"--ramp is an option of the startup bench, not of {arguments.name}")
        if not arguments.ramp > 0:
            raise bench.BenchError(f"a ramp of {arguments.ramp:g} us is not above 0")
        options["ramp"] = 1e-6 * arguments.ramp
    bench.run(arguments.name, sized, arguments.i0, form=arguments.form, **options)


def limits(specification):
    return spec.check_corners(specification, kit.corners(ROOT / "signoff" / f"{specification.name}.limits.toml"))


def predict_currents(arguments):
    specification = spec.load(arguments.spec)
    corners = limits(specification)
    out = Path(arguments.out)
    folder = out / specification.name
    sized = flow.load(arguments.sizing or folder / "sizing.json", corners).need(
        *sizingfile.TRANSCONDUCTOR, "dividers", "ladder")
    ladder.check(sized, specification)
    rows = predict.run(sized, corners, folder / "predict", workers=arguments.jobs)
    print(f"wrote {predict.write(rows, sized, folder)}")
    if arguments.table:
        rows = predict.run_table(sized, folder / "predict" / "table", workers=arguments.jobs,
                                 known=predict.known_currents(sized, corners))
        write_report(folder / "i0.md", predict.table(rows, sized), len(rows))


def main(argv=None):
    parser = argparse.ArgumentParser(prog="cliffgm", description="gm-C gyrator ladder filters on SKY130")
    commands = parser.add_subparsers(dest="command", required=True)
    command = commands.add_parser("build", help="size, write netlists and lay out the cells of a specification")
    command.add_argument("spec")
    command.add_argument("--out", default="build")
    command.add_argument("--sizing", help="a sizing.json to build from instead of sizing anew")
    command.add_argument("--jobs", type=int, default=7)
    command.set_defaults(run=build)
    command = commands.add_parser("bench", help="run a bench of the filter at the corner and sample that signoff sets")
    command.add_argument("name", choices=sorted(bench.BENCHES))
    command.add_argument("--sizing", default="build/lpf3/sizing.json")
    command.add_argument("--i0", default="build/lpf3/i0.csv", help="the predicted I0 of every corner")
    command.add_argument("--form", default="short", choices=("short", "full"),
                         help="the short form of CI or the full form of the make targets")
    command.add_argument("--ramp", type=float, metavar="US",
                         help="the supply ramp of the startup bench in us, outside signoff (the row's 10 us by default)")
    command.set_defaults(run=bench_command)
    command = commands.add_parser("predict", help="predict the I0 that puts the band edge on target at every corner")
    command.add_argument("spec")
    command.add_argument("--out", default="build")
    command.add_argument("--sizing", help="the sizing.json to predict from, build/NAME/sizing.json by default")
    command.add_argument("--jobs", type=int, default=7)
    command.add_argument("--table", action="store_true",
                         help="also write build/NAME/i0.md over process, supply, temperature and capacitor corner")
    command.set_defaults(run=predict_currents)
    arguments = parser.parse_args(argv)
    try:
        arguments.run(arguments)
    except ERRORS as error:
        # a message can carry the lines of a tool's log, so it is folded onto the one line that the user reads
        message = " ".join(str(error).split()) or type(error).__name__
        print(f"cliffgm: {message}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
