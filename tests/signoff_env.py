import tomllib
from pathlib import Path

from cliffgm import ROOT, kit, netlist, sizingfile

SIZED = sizingfile.load(Path(__file__).parent / "cases" / "sizing_lpf3.json")
OPTIONS = tomllib.loads((ROOT / "signoff" / "lpf3.toml").read_text())["spice"]["options"]


def signoff_env(folder, corner):
    """The variables that signoff sets for a command bench on the schematic of lpf3 at a corner."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    # the simulator options of signoff's header, KLU among them, which halves the time of a transient of lpf3
    (folder / "header.spice").write_text(kit.header(corner) + f".option {OPTIONS}\n")
    (folder / "lpf3.spice").write_text(netlist.top(SIZED))
    return dict(SIGNOFF_HEADER=str(folder / "header.spice"), SIGNOFF_NETLIST=str(folder / "lpf3.spice"),
                SIGNOFF_CORNER=corner.name, SIGNOFF_VDD=str(corner.vdd))
