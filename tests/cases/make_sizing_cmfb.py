"""Writes sizing_cmfb.json from sizing_lpf3.json: the sizing as the build hands it to cliffgm.cmfb.run, without the
results and devices of cmfb, the bias cell and the averager, with the amplifier added and its ratio chosen by
cliffgm.cmfb.run at tt. Run from the repository as `python tests/cases/make_sizing_cmfb.py FOLDER`, FOLDER taking
the ngspice runs."""
import json
import sys
from pathlib import Path

from cliffgm import cmfb, flow, netlist

CASES = Path(__file__).parent
LATER = ("cmfb", "bias", netlist.AVERAGER)


def before_cmfb(sized):
    result = {key: value for key, value in sized.items() if key not in LATER}
    kept = {role for cell, roles in netlist.ROLES.items() if cell not in LATER for role in roles}
    roles = {role for cell in LATER for role in netlist.ROLES[cell]} - kept
    result["devices"] = {role: size for role, size in sized["devices"].items() if role not in roles}
    return result


def main(folder):
    sized = json.loads((CASES / "sizing_lpf3.json").read_text())
    result = cmfb.run(before_cmfb(sized), Path(folder))
    text = json.dumps(flow.checked(result).to_dict(), indent=1, sort_keys=True) + "\n"
    (CASES / "sizing_cmfb.json").write_text(text)


if __name__ == "__main__":
    main(sys.argv[1])
