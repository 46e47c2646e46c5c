import argparse
import os
import sys
from pathlib import Path

from cliffgm import divider, flow, kit, sizingfile, spice

FREQUENCY = 1e3
FIGURES = ("rout_ratio", "rout_nic_mohm", "rout_act_mohm", "vb_nic_mv", "imbalance_nic_na", "imbalance_act_na")
SERVOS = {"imbalance_nic_na": "nicdiv", "imbalance_act_na": "actdiv"}
# the servos move the trim gates 60 to 90 mV above VBP at every corner, while VBP comes within 0.40 V of VSS
# (sf_cold) and 0.93 V of VDD (fs_hot); a gate held more than this far from VBP is taken as a servo at its rail
TRIM_SWING = 0.2


class ZoutError(RuntimeError):
    pass


# what signoff sets for a command bench, which every command bench of the project reads
SIGNOFF = ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR", "SIGNOFF_CORNER", "SIGNOFF_VDD")


def environment(names=SIGNOFF, error=ZoutError):
    missing = [name for name in names if not os.environ.get(name)]
    if missing:
        raise error(f"signoff did not set {', '.join(missing)}")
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


def imbalance_limit(servo=divider.SERVO):
    """The DC current in nA that moves a servo's trim gate TRIM_SWING away from VBP."""
    return 1e9 * TRIM_SWING / servo


def check_servos(figures, limit=None):
    """Fails where a stand-in servo leaves more DC current on its pair's wires than limit, in nA."""
    limit = imbalance_limit() if limit is None else limit
    failures = []
    for name, cell in SERVOS.items():
        if name not in figures:
            raise ZoutError(f"the bench printed no {name}")
        if not abs(figures[name]) <= limit:
            failures.append(f"the servo of the pair with {cell} leaves {figures[name]:+.4g} nA on its wires, "
                            f"beyond {limit:g} nA, so its trim gate is at a rail")
    if failures:
        raise ZoutError("; ".join(failures))
    return figures


def bias_deck(env, sizing):
    bias = values(sizing, env["SIGNOFF_CORNER"])
    return spice.render("vbp.sp", corner=env["SIGNOFF_CORNER"], header=env["SIGNOFF_HEADER"],
                        vdd=float(env["SIGNOFF_VDD"]), pmodel=kit.PFET, i0=bias["i0"], src_w=bias["src_w"],
                        src_l=bias["src_l"], src_units=bias["src_units"])


def deck(env, sizing, vbp):
    return spice.render("zout.sp", corner=env["SIGNOFF_CORNER"], header=env["SIGNOFF_HEADER"],
                        netlist=env["SIGNOFF_NETLIST"], vdd=float(env["SIGNOFF_VDD"]), pmodel=kit.PFET,
                        frequency=FREQUENCY, servo=divider.SERVO, vbp=vbp, **values(sizing, env["SIGNOFF_CORNER"]))


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m cliffgm.zout",
                                     description="output resistance of the routpair fixture, as a signoff command bench")
    parser.add_argument("--sizing", default="build/lpf3/sizing.json")
    arguments = parser.parse_args(argv)
    try:
        env = environment()
        sizing = flow.load(arguments.sizing).need("corners", "dividers")
        folder = Path(env["SIGNOFF_DIR"])
        vbp = spice.run(bias_deck(env, sizing), folder / "vbp", wanted=("vbp",))["vbp"]
        figures = spice.run(deck(env, sizing, vbp), folder / "zout", wanted=FIGURES)
    except (ZoutError, spice.SpiceError, kit.KitError, sizingfile.SizingFileError) as error:
        print(f"cliffgm.zout: {error}", file=sys.stderr)
        return 1
    for name in FIGURES:
        print(f"{name} = {figures[name]:.6g}")
    try:
        check_servos(figures)
    except ZoutError as error:
        print(f"cliffgm.zout: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
