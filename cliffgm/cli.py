import argparse
import json
import sys
from pathlib import Path

from cliffgm import ROOT, divider, layout, netlist, sizing, spec


def build(arguments):
    specification = spec.load(arguments.spec)
    out = Path(arguments.out)
    folder = out / specification.name
    if arguments.sizing:
        try:
            result = json.loads(Path(arguments.sizing).read_text())
        except (OSError, json.JSONDecodeError) as error:
            raise sizing.SizingError(f"no readable sizing {arguments.sizing}: {error}") from error
    else:
        result = sizing.run(folder / "sizing", workers=arguments.jobs)
        sizing.write(result, folder)
        print(sizing.report(result))
    sizing.check(result)
    if "dividers" not in result:
        result = divider.run(result, folder / "divider", workers=arguments.jobs)
        sizing.write(result, folder)
        print(divider.report(result))
    for line in divider.judge(divider.check(result), divider.pending_keys(ROOT / "signoff" / "pending")):
        print(line)
    netlist.write(result, out / "netlist")
    layout.build(result, out / "layout", netlist_dir=out / "netlist")
    print(f"built {specification.name} into {out}")


def main(argv=None):
    parser = argparse.ArgumentParser(prog="cliffgm", description="gm-C gyrator ladder filters on SKY130")
    commands = parser.add_subparsers(dest="command", required=True)
    command = commands.add_parser("build", help="size, write netlists and lay out the cells of a specification")
    command.add_argument("spec")
    command.add_argument("--out", default="build")
    command.add_argument("--sizing", help="a sizing.json to build from instead of sizing anew")
    command.add_argument("--jobs", type=int, default=7)
    command.set_defaults(run=build)
    arguments = parser.parse_args(argv)
    try:
        arguments.run(arguments)
    except (spec.SpecError, sizing.SizingError, divider.DividerError, netlist.NetlistError, layout.LayoutError) as error:
        print(f"cliffgm: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
