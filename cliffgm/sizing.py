from pathlib import Path

from cliffgm import kit, netlist, spice

GM = 32e-6
I0_TYPICAL = 3.2e-6
L_INPUT = 5.0
VDS_MARGIN = 0.05
VDS_GUARD = 0.01
PHASE_MARGIN = 60.0
ITERATIONS = 8
TOLERANCE = 1e-3
K_AGREEMENT = 0.02


class SizingError(RuntimeError):
    pass


def _probes(cell, sizing):
    return [(name, kit.NFET if sizing["devices"][role]["type"] == "nfet" else kit.PFET)
            for name, role, *_ in netlist.logical(cell, sizing)]


def _bench(cell, sizing, corner, i0, broken=False):
    ports = netlist.PORTS[cell]
    source = sizing["devices"]["src"]
    return dict(cell=cell, corner=corner.name, header=kit.header(corner), vdd=corner.vdd, vcm=sizing["vcm"], i0=i0,
                netlist=netlist.subckt(cell, sizing, broken=broken), ports=" ".join(p.lower() for p in ports),
                outputs=[p.lower() for p in ports if p.startswith("OUT")],
                cmlines=[p.lower() for p in ports if p.startswith("CM")],
                pmodel=kit.PFET, src_w=source["w"], src_l=source["l"], src_units=source["units"],
                probes=[(name.lower(), model) for name, model in _probes(cell, sizing)])


def k_at(corner, w, l, i0, vcm, folder, units=1):
    """K of a transistor of units parallel units of width w, because narrow units have a lower K than one wide one."""
    deck = spice.render("k.sp", header=kit.header(corner), vcm=vcm, i0=i0, model=kit.NFET, w=w, l=l, units=units)
    figures = spice.run(deck, folder, wanted=("k", "gm", "id", "vs"))
    if figures["k"] <= 0:
        raise SizingError(f"K is not positive at {corner.name}")
    return figures


def k_slope(corner, w, l, i0, vcm, vs, folder, units=1):
    deck = spice.render("k_slope.sp", header=kit.header(corner), vcm=vcm, i0=i0, model=kit.NFET, w=w, l=l, vs=vs,
                        units=units)
    return spice.run(deck, folder, wanted=("k_slope",))["k_slope"]


def i0_at(corner, w, l, vcm, folder, gm=GM, units=1):
    """The I0 that gives gm at a corner, from I0 = Gm^2 / (4 K) with K taken at that I0."""
    i0 = I0_TYPICAL
    for _ in range(ITERATIONS):
        k = k_at(corner, w, l, i0, vcm, folder, units=units)["k"]
        new = gm * gm / (4 * k)
        if abs(new - i0) < TOLERANCE * i0:
            return new, k
        i0 = new
    raise SizingError(f"I0 at {corner.name} did not settle in {ITERATIONS} iterations")


def input_width(corner, l, vcm, units, folder, gm=GM, i0=I0_TYPICAL):
    """The total width of an input transistor of units parallel units whose K at I0 gives gm."""
    target = gm * gm / (4 * i0)
    w = 4.0
    for _ in range(ITERATIONS):
        k = k_at(corner, w / units, l, i0, vcm, folder, units=units)["k"]
        if abs(k - target) < TOLERANCE * target:
            break
        w *= target / k
    else:
        raise SizingError(f"input width did not settle in {ITERATIONS} iterations")
    return netlist.snap(w / units) * units


def operating_point(cell, sizing, corner, i0, folder):
    values = _bench(cell, sizing, corner, i0)
    figures = spice.run(spice.render("cell_op.sp", **values), folder)
    margins = {}
    for name, _ in _probes(cell, sizing):
        key = name.lower()
        try:
            margins[name] = abs(figures[f"{key}.vds"]) - abs(figures[f"{key}.vdsat"])
        except KeyError as error:
            raise SizingError(f"no operating point of {name} at {corner.name}") from error
    return figures, margins


def loop_gain(cell, sizing, corner, i0, folder):
    values = _bench(cell, sizing, corner, i0, broken=True)
    deck = spice.render("loop.sp", forward="xg", back="x", fstart=1e3, fstop=1e10, **values)
    figures = spice.run(deck, folder, wanted=("phase_margin", "ugf", "dc_gain", "dc_real"))
    if figures["dc_real"] <= 0:
        raise SizingError(f"the M3-M4 loop of {cell} is positive feedback at {corner.name}")
    return figures


VCM_GRID = [round(1.0 + 0.025 * step, 3) for step in range(13)]
TAIL_LENGTHS = (4.0, 6.0, 8.0)
TAIL_WIDTHS = (3.0, 4.0, 5.0, 6.0, 8.0)
TAIL_UNITS = 1
# wide PMOS loads keep their VDS well above VDSAT at 1.62 V and 125 C, where their output conductance rises fastest
PMOS = {"l": 4.0, "units": 4, "w": 12.0, "fixed": 0.9, "trim": 0.25}
CELLS = ("gmcell_1out", "gmcell_2out")



def base_sizing(vcm, w_in, units_in=2):
    pmos = PMOS
    return {
        "vcm": vcm,
        "devices": {
            "in": {"type": "nfet", "w": netlist.snap(w_in / units_in), "l": L_INPUT, "units": units_in},
            "tail": {"type": "nfet", "w": 4.0, "l": 4.0, "units": TAIL_UNITS},
            "src": {"type": "pfet", "w": pmos["w"], "l": pmos["l"], "units": pmos["units"]},
            "fixed": {"type": "pfet", "w": netlist.snap(pmos["w"] * pmos["fixed"]), "l": pmos["l"], "units": pmos["units"]},
            "trim": {"type": "pfet", "w": netlist.snap(pmos["w"] * pmos["trim"]), "l": pmos["l"], "units": pmos["units"]},
        },
    }


def worst_margin(cell, sizing, corners, currents, folder, workers):
    def one(corner):
        _, margins = operating_point(cell, sizing, corner, currents[corner.name], Path(folder) / corner.name)
        name = min(margins, key=margins.get)
        return margins[name], corner.name, name
    return min(spice.parallel(one, corners, workers))


def size(folder, corners=None, workers=7):
    """Input width at tt, then the lowest VCM whose best M4 keeps the VDS margin and its guard with the loop margin met.

    VCM is held as low as the NMOS margins allow, because the output conductance of the PMOS loads at 1.62 V and 125 C
    falls with every mV of VDD - VCM, and its spread over the corners is what the NIC divider cannot cancel.
    """
    folder = Path(folder)
    corners = corners or kit.corners()
    typical = next(c for c in corners if c.name == "tt")
    units_in = 2
    w_in = input_width(typical, L_INPUT, 1.1, units_in, folder / "width")
    w_in = netlist.snap(w_in / units_in) * units_in

    best = None
    for vcm in VCM_GRID:
        pairs = spice.parallel(lambda c: (c.name, i0_at(c, w_in / units_in, L_INPUT, vcm, folder / "i0" / c.name, units=units_in)),
                     corners, workers)
        currents = {name: value[0] for name, value in pairs}
        chosen = None
        for l in TAIL_LENGTHS:
            for w in TAIL_WIDTHS:
                sizing = base_sizing(vcm, w_in, units_in)
                sizing["devices"]["tail"].update(w=w, l=l)
                margin = worst_margin("gmcell_2out", sizing, corners, currents, folder / "op", workers)
                if chosen is None or margin[0] > chosen[0][0]:
                    loops = spice.parallel(lambda c: loop_gain("gmcell_2out", sizing, c, currents[c.name], folder / "loop" / c.name),
                                 corners, workers)
                    if min(loop["phase_margin"] for loop in loops) >= PHASE_MARGIN:
                        chosen = (margin, sizing, currents)
        if chosen is None:
            continue
        chosen = (min(worst_margin(cell, chosen[1], corners, currents, folder / "op", workers) for cell in CELLS),) \
            + chosen[1:]
        if best is None or chosen[0][0] > best[0][0]:
            best = chosen
        if chosen[0][0] >= VDS_MARGIN + VDS_GUARD:
            return chosen
    raise SizingError(f"no VCM and M4 keep {(VDS_MARGIN + VDS_GUARD) * 1e3:.0f} mV of VDS margin at every corner "
                      f"(best {best[0] if best else None})")


def characterise(sizing, currents, folder, corners=None, workers=7):
    """Worst VDS margin and loop margin of each cell at every corner, at that corner's I0."""
    folder = Path(folder)
    corners = corners or kit.corners()

    def one(job):
        cell, corner = job
        i0 = currents[corner.name]
        figures, margins = operating_point(cell, sizing, corner, i0, folder / "op" / cell / corner.name)
        loop = loop_gain(cell, sizing, corner, i0, folder / "loop" / cell / corner.name)
        device = min(margins, key=margins.get)
        return {"cell": cell, "corner": corner.name, "i0": i0, "margin": margins[device], "device": device,
                "phase_margin": loop["phase_margin"], "ugf": loop["ugf"], "loop_dc_gain": loop["dc_gain"],
                "x": figures["x"], "vs": figures["vs"], "idd": figures["idd"]}
    return spice.parallel(one, [(cell, corner) for cell in CELLS for corner in corners], workers)


def worst(rows, key):
    """The row with the least value of key; ties keep the first."""
    if not rows:
        raise SizingError("no rows to judge")
    return min(rows, key=lambda row: row[key])


def run(folder, corners=None, workers=7):
    folder = Path(folder)
    corners = corners or kit.corners()
    margin, sizing, currents = size(folder / "search", corners, workers)
    typical = next(c for c in corners if c.name == "tt")
    unit, units = sizing["devices"]["in"]["w"], sizing["devices"]["in"]["units"]
    k = {c.name: k_at(c, unit, L_INPUT, currents[c.name], sizing["vcm"], folder / "k" / c.name, units=units)
         for c in corners}
    slope = k_slope(typical, unit, L_INPUT, currents["tt"], sizing["vcm"], k["tt"]["vs"], folder / "k_slope",
                    units=units)
    rows = characterise(sizing, currents, folder / "check", corners, workers)
    result = dict(sizing)
    result["gm_target"] = GM
    result["corners"] = {c.name: {"i0": currents[c.name], "k": k[c.name]["k"], "vgs": sizing["vcm"] - k[c.name]["vs"]}
                         for c in corners}
    result["k_slope_tt"] = slope
    result["checks"] = rows
    return result


def report(result):
    lines = ["# Transconductor sizing", "",
             "This file is generated by `python -m cliffgm build specs/lpf3.yaml`, which writes it to "
             "build/lpf3/sizing.md. It is not edited by hand.", "",
             f"VCM is {result['vcm']:g} V. Each corner is run at the I0 that I0 = Gm^2 / (4 K) gives for "
             f"{result['gm_target'] * 1e6:g} uS there, with K of one input transistor drawn as its units. The VDS margin is "
             "|VDS| - |VDSAT| of the worst transistor of the cell, and the loop is the M3-M4 loop, broken at the gate "
             "of M4 by double injection.", "",
             "| role | type | w (um) | l (um) | units |", "|---|---|---|---|---|"]
    for role, size in sorted(result["devices"].items()):
        lines.append(f"| {role} | {size['type']} | {size['w']:g} | {size['l']:g} | {size['units']} |")
    lines += ["", "| cell | corner | I0 (uA) | K (uA/V2) | worst VDS margin (mV) | device | loop phase margin (deg) | loop UGF (MHz) |",
             "|---|---|---|---|---|---|---|---|"]
    for row in result["checks"]:
        corner = result["corners"][row["corner"]]
        lines.append(f"| {row['cell']} | {row['corner']} | {row['i0'] * 1e6:.3f} | {corner['k'] * 1e6:.1f} | "
                     f"{row['margin'] * 1e3:.0f} | {row['device']} | {row['phase_margin']:.1f} | {row['ugf'] / 1e6:.2f} |")
    margin = worst(result["checks"], "margin")
    phase = worst(result["checks"], "phase_margin")
    lines += ["", f"Worst VDS margin: {margin['margin'] * 1e3:.0f} mV ({margin['device']} of {margin['cell']} at {margin['corner']}).",
              f"Worst loop phase margin: {phase['phase_margin']:.1f} degrees ({phase['cell']} at {phase['corner']}).",
              f"K at tt: {result['corners']['tt']['k'] * 1e6:.2f} uA/V2 from gm^2/(4 ID), "
              f"{result['k_slope_tt'] * 1e6:.2f} uA/V2 from the slope of sqrt(ID) over VGS.", ""]
    return "\n".join(lines)


def check(result):
    """Fails unless every corner keeps the VDS and loop margins, the two K figures agree and the input is long enough."""
    try:
        rows, k, slope, length = (result["checks"], result["corners"]["tt"]["k"], result["k_slope_tt"],
                                  result["devices"]["in"]["l"])
    except (KeyError, TypeError) as error:
        raise SizingError(f"the sizing holds no {error} to check") from error
    margin = worst(rows, "margin")
    phase = worst(rows, "phase_margin")
    failures = []
    if length < L_INPUT:
        failures.append(f"the input transistors are {length:g} um long, under {L_INPUT:g} um")
    if margin["margin"] < VDS_MARGIN:
        failures.append(f"VDS margin {margin['margin'] * 1e3:.1f} mV of {margin['device']} in {margin['cell']} at {margin['corner']}")
    if phase["phase_margin"] < PHASE_MARGIN:
        failures.append(f"loop phase margin {phase['phase_margin']:.1f} degrees of {phase['cell']} at {phase['corner']}")
    if abs(slope / k - 1) > K_AGREEMENT:
        failures.append(f"K at tt is {k * 1e6:.2f} uA/V2 from gm^2/(4 ID) but {slope * 1e6:.2f} uA/V2 "
                        f"from the slope of sqrt(ID)")
    if failures:
        raise SizingError("; ".join(failures))
    return margin, phase

