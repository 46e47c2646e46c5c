import argparse
import sys
from pathlib import Path

from cliffgm import (ROOT, acmeasure, bench, bias, characterise, cmfb, cmstep, divider, kit, ladder, layout,
                     linegain, measure, mismatch, netlist, predict, prototype, report, ripple, settle, sizing,
                     sizingfile, spec, spice, vbdiv, write_report, zout)
from cliffgm.checks import rings

ERRORS = (spec.SpecError, kit.KitError, spice.SpiceError, sizing.SizingError, sizingfile.SizingFileError,
          divider.DividerError, netlist.NetlistError, layout.LayoutError, characterise.CharacteriseError,
          zout.ZoutError, rings.RingError, measure.MeasureError, report.ReportError, prototype.PrototypeError,
          ladder.LadderError, cmfb.CmfbError, bias.BiasError, acmeasure.AcMeasureError, cmstep.CmstepError,
          bench.BenchError, vbdiv.VbdivError, predict.PredictError, ripple.RippleError, mismatch.MismatchError,
          settle.SettleError, linegain.LineGainError)


def build(arguments):
    specification = spec.load(arguments.spec)
    corners = limits(specification)
    out = Path(arguments.out)
    folder = out / specification.name
    if arguments.sizing:
        sized = sizingfile.load(arguments.sizing, corners).need(*sizingfile.TRANSCONDUCTOR)
    else:
        result = sizing.run(folder / "sizing", corners, workers=arguments.jobs)
        result["spec"] = spec.record(specification, arguments.spec)
        sized = sizingfile.Sizing(result, corners=corners)
        print(sizing.report(sized))
    sizingfile.write(sized, folder)
    sizing.check(sized)
    if "dividers" not in sized:
        result = divider.run(sized.to_dict(), folder / "divider", corners, workers=arguments.jobs)
        result = sizing.finish(result, folder / "finish", corners, workers=arguments.jobs)
        sized = sizingfile.Sizing(result, corners=corners)
        sizingfile.write(sized, folder)
        print(divider.report(sized))
    for line in sizingfile.check(sized):
        print(line)
    if "ladder" not in sized:
        result = ladder.run(sized.to_dict(), specification, folder / "ladder", corners, workers=arguments.jobs)
        sized = sizingfile.Sizing(result, corners=corners)
        sizingfile.write(sized, folder)
    ladder.check(sized, specification)
    print(f"wrote {ladder.write(sized, folder)}")
    if "cmfb" not in sized:
        result = cmfb.run(sized.to_dict(), folder / "cmfb", corners, workers=arguments.jobs)
        sized = sizingfile.Sizing(result, corners=corners)
    if "bias" not in sized:
        sized = sizingfile.Sizing(bias.run(sized, folder / "bias", corners, workers=arguments.jobs), corners=corners)
        sizingfile.write(sized, folder)
        print(bias.report(sized))
        for line in bias.judge(bias.check(sized), bias.pending_keys(sizingfile.PENDING)):
            print(line)
    if "rows" not in sized["cmfb"]:
        result = cmfb.fit(sized.to_dict())
        result["cmfb"].update(cmfb.characterise(result, corners, folder / "cmfb" / "check", workers=arguments.jobs,
                                                currents=cmfb.delivered(result)))
        sized = sizingfile.Sizing(result, corners=corners)
        sizingfile.write(sized, folder)
        print(cmfb.report(sized))
    if "vbdiv" not in sized:
        sized = sizingfile.Sizing(vbdiv.run(sized.to_dict(), folder / "vbdiv", corners, workers=arguments.jobs),
                                  corners=corners)
        sizingfile.write(sized, folder)
        print(vbdiv.report(sized))
    for line in sizingfile.check(sized):
        print(line)
    rows = predict.run(sized, corners, folder / "predict", workers=arguments.jobs)
    print(f"wrote {predict.write(rows, sized, folder, verb='build')}")
    sizing.check_units(sizing.geometries(sized), corners, folder / "units", workers=arguments.jobs)
    netlist.write(sized, out / "netlist")
    layout.build(sized, out / "layout", netlist_dir=out / "netlist")
    for line in cmstep.build(sized, corners, out / "netlist" / f"{netlist.TOP}.spice", folder / "i0.csv",
                             folder / "cmstep", folder / "cmstep.md", workers=arguments.jobs):
        print(line)
    print(f"built {specification.name} into {out}")


def bench_command(arguments):
    sized = sizingfile.load(arguments.sizing)
    options = {}
    if arguments.ramp is not None:
        if arguments.name != "startup":
            raise bench.BenchError(f"--ramp is an option of the startup bench, not of {arguments.name}")
        if not arguments.ramp > 0:
            raise bench.BenchError(f"a ramp of {arguments.ramp:g} us is not above 0")
        options["ramp"] = 1e-6 * arguments.ramp
    bench.run(arguments.name, sized, arguments.i0, **options)


def limits(specification):
    return spec.check_corners(specification, kit.corners(ROOT / "signoff" / f"{specification.name}.limits.toml"))


def predict_currents(arguments):
    specification = spec.load(arguments.spec)
    corners = limits(specification)
    out = Path(arguments.out)
    folder = out / specification.name
    sized = sizingfile.load(arguments.sizing or folder / "sizing.json", corners).need(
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
