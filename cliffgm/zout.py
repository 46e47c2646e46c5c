import argparse
import os
import sys
from pathlib import Path

from cliffgm import divider, kit, sizingfile, spice

FREQUENCY = 1e3
FIGURES = ("rout_ratio", "rout_nic_mohm", "rout_act_mohm", "vb_nic_mv")


class ZoutError(RuntimeError):
    pass


def environment(names=("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR", "SIGNOFF_CORNER", "SIGNOFF_VDD")):
    missing = [name for name in names if not os.environ.get(name)]
    if missing:
        raise ZoutError(f"signoff did not set {', '.join(missing)}")
    return {name: os.environ[name] for name in names}


def values(sizing, corner):
    """Bias of the fixture at one corner: VCM, the I0 source, I0 and the It of the divider sized for one pair."""
    try:
        source = sizing["devices"]["src"]
        i0 = sizing["corners"][corner]["i0"]
        ratio = sizing["dividers"]["nodes"]["pair"]["ratio"]
        vcm = sizing["vcm"]
    except (KeyError, TypeError) as error:
        raise ZoutError(f"the sizing gives no {error} for corner {corner}") from error
    return dict(vcm=vcm, i0=i0, it=ratio * i0, src_w=source["w"], src_l=source["l"], src_units=source["units"])


def deck(env, sizing):
    return spice.render("zout.sp", corner=env["SIGNOFF_CORNER"], header=env["SIGNOFF_HEADER"],
                        netlist=env["SIGNOFF_NETLIST"], vdd=float(env["SIGNOFF_VDD"]), pmodel=kit.PFET,
                        frequency=FREQUENCY, servo=divider.SERVO, **values(sizing, env["SIGNOFF_CORNER"]))


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m cliffgm.zout",
                                     description="output resistance of the routpair fixture, as a signoff command bench")
    parser.add_argument("--sizing", default="build/lpf3/sizing.json")
    arguments = parser.parse_args(argv)
    try:
        env = environment()
        sizing = sizingfile.load(arguments.sizing).need("corners", "dividers")
        figures = spice.run(deck(env, sizing), Path(env["SIGNOFF_DIR"]) / "zout", wanted=FIGURES)
    except (ZoutError, spice.SpiceError, kit.KitError, sizingfile.SizingFileError) as error:
        print(f"cliffgm.zout: {error}", file=sys.stderr)
        return 1
    for name in FIGURES:
        print(f"{name} = {figures[name]:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
