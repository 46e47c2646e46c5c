import os
import re
import tomllib
from dataclasses import dataclass
from pathlib import Path

from cliffgm import ROOT

PROCESSES = ("tt", "ss", "ff", "sf", "fs")
PASSIVES = ("typ", "low", "high")
NFET = "sky130_fd_pr__nfet_01v8"
PFET = "sky130_fd_pr__pfet_01v8"
MIM = "sky130_fd_pr__cap_mim_m3_1"


class KitError(RuntimeError):
    pass


@dataclass(frozen=True)
class Corner:
    name: str
    process: str
    vdd: float
    temp: float
    res: str = "typ"
    cap: str = "typ"


def pdk_root():
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise KitError("PDK_ROOT is not set")
    kit = Path(root, "sky130A")
    if not kit.is_dir():
        raise KitError(f"no sky130A kit under {root}")
    return kit


def check_passives(corner):
    """The combined library holds the typical res and cap corner and the four high and low pairs, and nothing else."""
    if (corner.res == "typ") != (corner.cap == "typ"):
        raise KitError(f"corner {corner.name} pairs res {corner.res} with cap {corner.cap}, which the kit's combined "
                       f"library does not hold")
    return corner


def corners(limits=None):
    """The corners of a locked limits file, in its order."""
    path = Path(limits or ROOT / "signoff" / "lpf3.limits.toml")
    try:
        table = tomllib.loads(path.read_text())
    except FileNotFoundError as error:
        raise KitError(f"no limits file {path}") from error
    except tomllib.TOMLDecodeError as error:
        raise KitError(f"{path} is not TOML: {error}") from error
    found = []
    for entry in table.get("corner", []):
        try:
            corner = Corner(entry["name"], entry["process"], float(entry["vdd"]), float(entry["temp"]),
                            entry.get("res", "typ"), entry.get("cap", "typ"))
        except KeyError as error:
            raise KitError(f"{path}: a corner has no {error.args[0]}") from error
        if corner.process not in PROCESSES or corner.res not in PASSIVES or corner.cap not in PASSIVES:
            raise KitError(f"{path}: corner {corner.name} names an unknown process or passive corner")
        found.append(check_passives(corner))
    if not found:
        raise KitError(f"{path} has no corners")
    return found


def rows(limits=None):
    """The [[spec]] rows of a limits file by name."""
    path = Path(limits or ROOT / "signoff" / "lpf3.limits.toml")
    try:
        table = tomllib.loads(path.read_text())
    except (OSError, UnicodeDecodeError) as error:
        raise KitError(f"no readable limits file {path}: {getattr(error, 'strerror', None) or error}") from error
    except tomllib.TOMLDecodeError as error:
        raise KitError(f"{path} is not TOML: {error}") from error
    entries = table.get("spec", [])
    if not isinstance(entries, list) or not all(isinstance(entry, dict) and "name" in entry for entry in entries):
        raise KitError(f"{path} has a [[spec]] row without a name")
    return {entry["name"]: entry for entry in entries}


def corner(name, limits=None):
    for each in corners(limits):
        if each.name == name:
            return each
    raise KitError(f"no corner {name}")


def _section(path, name):
    text = path.read_text()
    match = re.search(rf"^\.lib {name}[ \t]*$(.*?)^\.endl", text, re.S | re.M)
    if not match:
        raise KitError(f"{path} has no section {name}")
    for line in match[1].splitlines():
        words = [word.strip("\"'") for word in line.split()]
        if line.startswith(".lib "):
            yield from _section(path.parent / words[1], words[2])
        elif line.startswith(".include "):
            yield f".include {path.parent / words[1]}"
        elif line.startswith("."):
            yield line


def models(corner, mismatch=False):
    """Model cards for a corner from the combined library, with its res and cap corner swapped in."""
    check_passives(corner)
    library = pdk_root() / "libs.tech" / "combined" / "sky130.lib.spice"
    text = "\n".join(_section(library, corner.process + ("_mm" if mismatch else "")))
    if corner.res != "typ" or corner.cap != "typ":
        text = text.replace("res_nom", f"res_{corner.res}").replace("cap_nom", f"cap_{corner.cap}")
        text = text.replace("res_typical__cap_typical", f"res_{corner.res}__cap_{corner.cap}")
    for line in text.splitlines():
        if line.startswith(".include ") and not Path(line.split(None, 1)[1]).is_file():
            raise KitError(f"corner {corner.name} includes {line.split(None, 1)[1]}, which the kit does not hold")
    return text


def header(corner, mismatch=False, seed=1):
    return "\n".join([models(corner, mismatch), f".option seed={seed}", f".temp {corner.temp:g}",
                      f".param vdd={corner.vdd:g}"]) + "\n"
