import functools
import math
from pathlib import Path

from cliffgm import kit, measure, netlist, sizingfile, spice

# the design's choice: every transconductor has 32 uS at tt with the nominal MIM capacitance
GM = 32e-6
I0_TYPICAL = 3.2e-6
L_INPUT = 5.0
VDS_MARGIN = 0.05
PHASE_MARGIN = 60.0
ITERATIONS = 8
TOLERANCE = 1e-3
K_AGREEMENT = 0.02

# the predictor may ask up to 10 % more than the equation gives, so every margin holds there too
CURRENT_FACTORS = (1.0, 1.1)
# K over its typical value (80 uA/V2); THD at ff_cold falls fast above about 1.3
K_SCALES = (1.0, 1.05, 1.1, 1.15, 1.2, 1.25, 1.3)
VCM_FINE = [round(1.0 + 0.005 * step, 3) for step in range(61)]
# margins are run at two VCMs and taken as straight lines between them
VCM_REFERENCE = 1.1
VCM_LOWER = 1.0
TAIL_SIZES = [(w, l) for l in (2.0, 3.0, 4.0) for w in (4.0, 6.0, 8.0)]
# only the best few choices of M4 at a K are run in full
TRIES = 4
SCREEN = (6.0, 3.0)
SCREEN_SLACK = 0.015
TAIL_UNITS = 1
# M4 units that gmcell_1out draws as a capacitor at X: gmcell_2out sinks five I0, gmcell_1out three
COMP_UNITS = 2
# wide PMOS loads keep their VDS well above VDSAT at 1.62 V and 125 C, where their output conductance rises fastest
PMOS = {"l": 4.0, "units": 4, "w": 12.0, "fixed": 0.9, "trim": 0.25}
CELLS = ("gmcell_1out", "gmcell_2out")

MIM_UNIT = (10.0, 10.0)
MIM_FREQUENCY = 1e6
THD_SWING = 0.2
THD_TONE = 1e5
THD_STEPS = 400
THD_PERIODS = 3
THD_HARMONICS = 5
# 6 dB under the THD row of the filter, for the three other cells and for mismatch
CELL_THD = -46.0
THD_SEARCH = ("ff_cold", "sf_cold")
THD_REPORT = ("ff_cold", "sf_cold", "ss_hot")
# the search holds the input divider at this ratio with the default divider geometry
SEARCH_INPUT_RATIO = 0.04
UNIT_BIAS = 0.9

# the tables of a sizing file that this sizer writes
CHECK_NAMES = ("cell", "corner", "device")
CHECK_FIGURES = ("factor", "i0", "margin", "phase_margin", "ugf", "loop_dc_gain", "x", "vs", "idd", "tail_current")
THD_FIGURES = ("thd_db", "gm")
SEARCH_FIGURES = ("k_scale", "tail_w", "tail_l", "vcm", "predicted")


class SizingError(RuntimeError):
    pass


def _probes(cell, sizing):
    return [(name, kit.NFET if sizing["devices"][role]["type"] == "nfet" else kit.PFET)
            for name, role, *_ in netlist.logical(cell, sizing)]


def _saturated(cell, sizing):
    """Every transistor of a cell but the capacitor at X, whose drain and source are both on VSS."""
    return [name for name, role, *_ in netlist.logical(cell, sizing) if role != "comp"]


def _source(sizing):
    source = sizing["devices"]["src"]
    return dict(pmodel=kit.PFET, src_w=source["w"], src_l=source["l"], src_units=source["units"])


def _bench(cell, sizing, corner, i0, broken=False):
    ports = netlist.PORTS[cell]
    return dict(cell=cell, corner=corner.name, header=kit.header(corner), vdd=corner.vdd, vcm=sizing["vcm"], i0=i0,
                netlist=netlist.subckt(cell, sizing, broken=broken), ports=" ".join(p.lower() for p in ports),
                outputs=[p.lower() for p in ports if p.startswith("OUT")],
                cmlines=[p.lower() for p in ports if p.startswith("CM")],
                probes=[(name.lower(), model) for name, model in _probes(cell, sizing)], **_source(sizing))


def unit_capacitance(corner, folder):
    """Capacitance of one MIM unit at a corner, by an .ac run."""
    deck = spice.render("mim.sp", header=kit.header(corner), corner=corner.name, model=kit.MIM, w=MIM_UNIT[0],
                        l=MIM_UNIT[1], frequency=MIM_FREQUENCY)
    value = spice.run(deck, folder, wanted=("c",))["c"]
    if not value > 0:
        raise SizingError(f"the MIM unit has {value:g} F at {corner.name}")
    return value


def gm_targets(corners, folder, workers=7):
    """Gm of every corner: GM scaled by the unit MIM capacitance of the corner over that of tt."""
    typical = next((corner for corner in corners if corner.name == "tt"), None)
    if typical is None:
        raise SizingError("the corners hold no tt, against which the MIM capacitance is scaled")
    values = dict(spice.parallel(lambda corner: (corner.name, unit_capacitance(corner, Path(folder) / corner.name)),
                                 corners, workers))
    return {name: {"c_unit": value, "gm": GM * value / values["tt"]} for name, value in values.items()}


def unit_op(kind, w, l, corner, folder):
    """One operating point of a single unit, which fails where the kit's model aborts for that geometry."""
    model = kit.NFET if kind == "nfet" else kit.PFET
    deck = spice.render("unit_op.sp", header=kit.header(corner), corner=corner.name, model=model, w=w, l=l,
                        vdd=corner.vdd, bias=UNIT_BIAS, pfet=kind == "pfet")
    return spice.run(deck, folder, wanted=("id",), reuse=True)


def geometries(sizing):
    """Every unit geometry that a sizing draws, as (type, w, l)."""
    found = set()
    for size in sizing["devices"].values():
        found.add((size["type"], netlist.snap(float(size["w"])), netlist.snap(float(size["l"]))))
    return sorted(found)


def check_units(units, corners, folder, workers=7):
    """Refuses a unit geometry whose operating point aborts ngspice at any corner."""
    jobs = [(unit, corner) for unit in units for corner in corners]

    def one(job):
        (kind, w, l), corner = job
        try:
            unit_op(kind, w, l, corner, Path(folder) / f"{kind}_{w:g}_{l:g}" / corner.name)
        except spice.SpiceError as error:
            return f"{kind} {w:g}/{l:g} um at {corner.name}: {error}"
        return None

    failures = [failure for failure in spice.parallel(one, jobs, workers) if failure]
    if failures:
        raise SizingError("a unit geometry aborts ngspice: " + "; ".join(failures))
    return units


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
    figures = spice.run(spice.render("cell_op.sp", **values), folder, reuse=True)
    margins = {}
    for name in _saturated(cell, sizing):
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


def cell_thd(sizing, divider_cell, corner, i0, ratio, folder):
    """THD of the output current of gmcell_1out with its divider, driven differentially at THD_SWING and THD_TONE,
    over the last whole period of THD_PERIODS, with the outputs held at VCM."""
    folder = Path(folder)
    step = 1 / (THD_TONE * THD_STEPS)
    deck = spice.render(
        "cell_thd.sp", corner=corner.name, header=kit.header(corner),
        netlist=netlist.subckt("gmcell_1out", sizing) + netlist.subckt(divider_cell, sizing), divider=divider_cell,
        vdd=corner.vdd, vcm=sizing["vcm"], i0=i0, it=ratio * i0, swing=THD_SWING, tone=THD_TONE, step=step,
        stop=THD_PERIODS / THD_TONE, data="iout.txt", **_source(sizing))
    spice.run(deck, folder)
    try:
        time, current = measure.read_columns(folder / "iout.txt")
        amplitudes = measure.harmonics(time, current, THD_TONE, THD_HARMONICS)
        return {"thd_db": measure.thd_db(amplitudes), "gm": amplitudes[0] / (THD_SWING / 2),
                "hd_db": [20 * math.log10(value / amplitudes[0]) for value in amplitudes[1:]]}
    except measure.MeasureError as error:
        raise SizingError(f"THD at {corner.name}: {error}") from error


def with_tail(sizing, w, l):
    """M4 of w and l, and the capacitor of gmcell_1out drawn as M4's units, so that X of every cell carries the gate
    capacitance of five I0 worth of M4, and the M3-M4 loop of gmcell_1out is no faster than that of gmcell_2out."""
    sizing["devices"]["tail"].update(w=w, l=l)
    sizing["devices"]["comp"] = {"type": "nfet", "w": w, "l": l, "units": COMP_UNITS * TAIL_UNITS}
    return sizing


def base_sizing(vcm, w_in, units_in=2, tail=(4.0, 4.0)):
    pmos = PMOS
    return with_tail({
        "vcm": vcm,
        "devices": {
            "in": {"type": "nfet", "w": netlist.snap(w_in / units_in), "l": L_INPUT, "units": units_in},
            "tail": {"type": "nfet", "w": 4.0, "l": 4.0, "units": TAIL_UNITS},
            "src": {"type": "pfet", "w": pmos["w"], "l": pmos["l"], "units": pmos["units"]},
            "fixed": {"type": "pfet", "w": netlist.snap(pmos["w"] * pmos["fixed"]), "l": pmos["l"], "units": pmos["units"]},
            "trim": {"type": "pfet", "w": netlist.snap(pmos["w"] * pmos["trim"]), "l": pmos["l"], "units": pmos["units"]},
        },
    }, *tail)


def _jobs(corners):
    return [(corner, factor) for corner in corners for factor in CURRENT_FACTORS]


def margins_over(cell, sizing, corners, currents, folder, workers):
    """(margins, corner, factor) of a cell at every corner and current factor."""
    def one(job):
        corner, factor = job
        _, margins = operating_point(cell, sizing, corner, currents[corner.name] * factor,
                                     Path(folder) / f"{corner.name}_{factor:g}")
        return margins, corner.name, factor
    return spice.parallel(one, _jobs(corners), workers)


def predicted(reference, lower, vcm):
    """The least margin at vcm, each device's margin taken as a straight line through its two runs."""
    span = VCM_REFERENCE - VCM_LOWER
    found = []
    for (margins, corner, factor), (others, _, _) in zip(reference, lower):
        for device, margin in margins.items():
            slope = (margin - others[device]) / span
            found.append(margin + slope * (vcm - VCM_REFERENCE))
    return min(found)


def candidates(reference, lower):
    """VCM of the fine grid with its predicted least margin, best first."""
    found = [(predicted(reference, lower, value), value) for value in VCM_FINE]
    return sorted(found, key=lambda entry: (-entry[0], entry[1]))


def least(runs):
    margin, device, corner, factor = min((margin, device, corner, factor) for margins, corner, factor in runs
                                         for device, margin in margins.items())
    return {"margin": margin, "device": device, "corner": corner, "factor": factor}


def loops_over(cell, sizing, corners, currents, folder, workers):
    def one(job):
        corner, factor = job
        loop = loop_gain(cell, sizing, corner, currents[corner.name] * factor, Path(folder) / f"{corner.name}_{factor:g}")
        return loop["phase_margin"], corner.name, factor
    return spice.parallel(one, _jobs(corners), workers)


def search_thd(provisional, corners, currents, folder, workers):
    """THD of gmcell_1out with nicdiv at the corners of THD_SEARCH, provisional being the sizing with a divider."""
    named = {corner.name: corner for corner in corners}

    def one(name):
        return name, cell_thd(provisional, "nicdiv", named[name], currents[name], SEARCH_INPUT_RATIO,
                              Path(folder) / name)["thd_db"]
    return dict(spice.parallel(one, [name for name in THD_SEARCH if name in named], workers))


def size(folder, corners, targets, workers=7, *, provisional):
    """K, M4 and VCM together: the least K whose best M4 and VCM keep every margin at every corner at the corner's
    current and 10 % above it, with the loop margin met and the THD of one cell within CELL_THD. provisional(sizing)
    adds the divider that the THD bench needs, which the divider sizer sizes only later.

    The margins of each M4 are run at two VCMs, the VCM of the fine grid with the best predicted least margin is
    taken, and the best few M4 are then run in full with their loops and THD. Of equal margins the lower VCM wins,
    because the output conductance of the PMOS loads at 1.62 V and 125 C falls with every mV of VDD - VCM.
    """
    folder = Path(folder)
    typical = next(c for c in corners if c.name == "tt")
    units_in = 2
    tried = []
    for scale in K_SCALES:
        w_in = input_width(typical, L_INPUT, VCM_REFERENCE, units_in, folder / f"k{scale:g}" / "width",
                           i0=I0_TYPICAL / scale)

        def current(corner):
            return corner.name, i0_at(corner, w_in / units_in, L_INPUT, VCM_REFERENCE,
                                      folder / f"k{scale:g}" / "i0" / corner.name, gm=targets[corner.name]["gm"],
                                      units=units_in)[0]
        currents = dict(spice.parallel(current, corners, workers))

        def ranking(w, l):
            runs = spice.together(*[functools.partial(
                margins_over, "gmcell_2out", base_sizing(vcm, w_in, units_in, (w, l)), corners, currents,
                folder / f"k{scale:g}" / f"tail{w:g}_{l:g}" / f"line{vcm:g}", workers)
                for vcm in (VCM_REFERENCE, VCM_LOWER)])
            best, vcm = candidates(*runs)[0]
            return best, vcm, w, l

        # the margin of the best VCM barely depends on M4, so one M4 tells whether a K can reach the limit
        ranked = [ranking(*SCREEN)]
        if ranked[0][0] < VDS_MARGIN - SCREEN_SLACK:
            best, vcm, w, l = ranked[0]
            tried.append({"k_scale": scale, "tail_w": w, "tail_l": l, "vcm": vcm, "predicted": best,
                          "skipped": "this K was screened out"})
        else:
            ranked += spice.together(*[functools.partial(ranking, w, l) for w, l in TAIL_SIZES if (w, l) != SCREEN])
        ranked.sort(key=lambda entry: (-entry[0], entry[1]))
        if ranked[0][0] < VDS_MARGIN and len(ranked) > 1:
            best, vcm, w, l = ranked[0]
            tried.append({"k_scale": scale, "tail_w": w, "tail_l": l, "vcm": vcm, "predicted": best,
                          "skipped": "no M4 at this K is predicted to reach the limit"})
        for best, vcm, w, l in ranked[:TRIES]:
            if best < VDS_MARGIN:
                break
            sizing = base_sizing(vcm, w_in, units_in, (w, l))
            place = folder / f"k{scale:g}" / f"tail{w:g}_{l:g}" / f"vcm{vcm:g}"
            worst = least(margins_over("gmcell_2out", sizing, corners, currents, place / "op", workers))
            entry = {"k_scale": scale, "tail_w": w, "tail_l": l, "vcm": vcm, "predicted": best, "margin": worst["margin"],
                     "device": worst["device"], "corner": worst["corner"], "factor": worst["factor"]}
            tried.append(entry)
            if worst["margin"] < VDS_MARGIN:
                continue
            phase = min(min(runs) for runs in spice.together(*[functools.partial(
                loops_over, cell, sizing, corners, currents, place / "loop" / cell, workers) for cell in CELLS]))
            entry["phase_margin"] = phase[0]
            if phase[0] < PHASE_MARGIN:
                continue
            thd = search_thd(provisional(sizing), corners, currents, place / "thd", workers)
            entry["thd_db"] = thd
            if max(thd.values()) > CELL_THD:
                continue
            return sizing, scale, tried
    best = max(tried, key=lambda entry: entry.get("margin", entry["predicted"])) if tried else None
    raise SizingError(f"no K, M4 and VCM keep {VDS_MARGIN * 1e3:.0f} mV of VDS margin, {PHASE_MARGIN:g} degrees "
                      f"and {CELL_THD:g} dB of cell THD at every corner (best tried {best})")


def characterise(sizing, currents, folder, corners=None, workers=7):
    """Worst VDS margin and loop margin of each cell at every corner, at that corner's I0 and 10 % above it."""
    folder = Path(folder)
    corners = corners or kit.corners()

    def one(job):
        cell, corner, factor = job
        i0 = currents[corner.name] * factor
        place = f"{corner.name}_{factor:g}"
        figures, margins = operating_point(cell, sizing, corner, i0, folder / "op" / cell / place)
        loop = loop_gain(cell, sizing, corner, i0, folder / "loop" / cell / place)
        device = min(margins, key=margins.get)
        return {"cell": cell, "corner": corner.name, "factor": factor, "i0": i0, "margin": margins[device],
                "device": device, "phase_margin": loop["phase_margin"], "ugf": loop["ugf"],
                "loop_dc_gain": loop["dc_gain"], "x": figures["x"], "vs": figures["vs"], "idd": figures["idd"],
                "tail_current": figures["m4.id"] * netlist.units(cell, "tail", sizing["devices"]["tail"])}
    jobs = [(cell, corner, factor) for cell in CELLS for corner in corners for factor in CURRENT_FACTORS]
    return spice.parallel(one, jobs, workers)


def worst(rows, key):
    """The row with the least value of key; ties keep the first."""
    if not rows:
        raise SizingError("no rows to judge")
    return min(rows, key=lambda row: row[key])


def run(folder, corners=None, workers=7, *, provisional):
    folder = Path(folder)
    corners = corners or kit.corners()
    targets = gm_targets(corners, folder / "mim", workers)
    sizing, scale, tried = size(folder / "search", corners, targets, workers, provisional=provisional)
    typical = next(c for c in corners if c.name == "tt")
    unit, units = sizing["devices"]["in"]["w"], sizing["devices"]["in"]["units"]

    def current(corner):
        return corner.name, i0_at(corner, unit, L_INPUT, sizing["vcm"], folder / "i0" / corner.name,
                                  gm=targets[corner.name]["gm"], units=units)[0]
    currents = dict(spice.parallel(current, corners, workers))
    k = {c.name: k_at(c, unit, L_INPUT, currents[c.name], sizing["vcm"], folder / "k" / c.name, units=units)
         for c in corners}
    slope = k_slope(typical, unit, L_INPUT, currents["tt"], sizing["vcm"], k["tt"]["vs"], folder / "k_slope",
                    units=units)
    rows = characterise(sizing, currents, folder / "check", corners, workers)
    result = dict(sizing)
    result["gm_target"] = GM
    result["k_scale"] = scale
    result["search"] = tried
    result["corners"] = {c.name: {"i0": currents[c.name], "k": k[c.name]["k"], "vgs": sizing["vcm"] - k[c.name]["vs"],
                                  "gm": targets[c.name]["gm"], "c_unit": targets[c.name]["c_unit"],
                                  "vov": 2 * currents[c.name] / targets[c.name]["gm"]}
                         for c in corners}
    result["k_slope_tt"] = slope
    result["checks"] = rows
    return result


def finish(result, folder, corners=None, workers=7):
    """THD of Tin with its sized divider at the report corners, and the supply current of the transconductors and
    divider tails at the largest I0, once the dividers are sized."""
    folder = Path(folder)
    corners = {corner.name: corner for corner in corners or kit.corners()}
    entry = result["dividers"]["input"]

    def one(name):
        figures = cell_thd(result, entry["cell"], corners[name], result["corners"][name]["i0"], entry["ratio"],
                           folder / "thd" / name)
        return {"corner": name, **figures}
    result["thd"] = spice.parallel(one, [name for name in THD_REPORT if name in corners], workers)
    result["supply"] = supply(result)
    return result


# transconductors of the filter, and its dividers with the node whose ratio each takes
FILTER_CELLS = {"gmcell_1out": 1, "gmcell_2out": 3}
FILTER_DIVIDERS = ("1", "L", "3", "input")
# tails MTA, MTB and MTR, and the reference diode MTD that the bias cell feeds
TAILS_PER_DIVIDER = 4
# the bias cell and the common-mode amplifiers, sized after the supply table, counted in I0 as the budget allows them
ALLOWANCE = 4.5


def supply(result):
    """Supply current at the corner of the largest I0, at that I0 and 10 % above it."""
    rows = result["checks"]
    largest = max(result["corners"], key=lambda name: result["corners"][name]["i0"])
    found = []
    for factor in CURRENT_FACTORS:
        tails = {row["cell"]: row["tail_current"] for row in rows
                 if row["corner"] == largest and row["factor"] == factor}
        missing = [cell for cell in FILTER_CELLS if cell not in tails]
        if missing:
            raise SizingError(f"no tail current of {', '.join(missing)} at {largest}, {factor:g} I0")
        i0 = result["corners"][largest]["i0"] * factor
        transconductors = sum(count * tails[cell] for cell, count in FILTER_CELLS.items())
        dividers = result["dividers"]
        ratios = [dividers["nodes"][node]["ratio"] if node in dividers["nodes"] else dividers[node]["ratio"]
                  for node in FILTER_DIVIDERS]
        tail_current = TAILS_PER_DIVIDER * sum(ratios) * i0
        found.append({"corner": largest, "factor": factor, "i0": i0, "transconductors": transconductors,
                      "dividers": tail_current, "allowance": ALLOWANCE * i0,
                      "total": transconductors + tail_current + ALLOWANCE * i0})
    return found


def report(result):
    specification = result.get("spec", {})
    path, name = specification.get("path", "SPEC"), specification.get("name", "NAME")
    lines = ["# Transconductor sizing", "",
             f"This file is generated by `python -m cliffgm build {path}`, which writes it to build/{name}/sizing.md. "
             "It is not edited by hand.", "",
             f"VCM is {result['vcm']:g} V. The Gm of every corner is {result['gm_target'] * 1e6:g} uS times the "
             "capacitance of a 10 x 10 um MIM unit at that corner over that at tt, and I0 = Gm^2 / (4 K) there, with "
             f"K of one input transistor drawn as its units. K is {result['k_scale']:g} times its typical value of "
             f"{GM * GM / (4 * I0_TYPICAL) * 1e6:g} uA/V2. Every cell is run at the corner's I0 and at "
             f"{CURRENT_FACTORS[-1]:g} times it. The VDS margin is |VDS| - |VDSAT| of the worst transistor of the "
             "cell, and the loop is the M3-M4 loop, broken at the gate of M4 by double injection.", "",
             "| role | type | w (um) | l (um) | units | stack |", "|---|---|---|---|---|---|"]
    for role, size in sorted(result["devices"].items()):
        lines.append(f"| {role} | {size['type']} | {size['w']:g} | {size['l']:g} | {size['units']} | "
                     f"{size.get('stack', 1)} |")
    lines += ["", "| corner | MIM unit (fF) | Gm (uS) | I0 (uA) | K (uA/V2) | overdrive 2 I0 / Gm (mV) |",
              "|---|---|---|---|---|---|"]
    # a sizing read from its file holds its corners in the order of the names, so the limits file orders them
    order = list(getattr(result, "names", [])) or list(result["corners"])
    names = [name for name in order if name in result["corners"]] + [name for name in result["corners"]
                                                                       if name not in order]
    for name in names:
        corner = result["corners"][name]
        lines.append(f"| {name} | {corner['c_unit'] * 1e15:.1f} | {corner['gm'] * 1e6:.2f} | {corner['i0'] * 1e6:.3f} | "
                     f"{corner['k'] * 1e6:.1f} | {corner['vov'] * 1e3:.0f} |")
    lines += ["", "| cell | corner | I0 (uA) | worst VDS margin (mV) | device | loop phase margin (deg) "
              "| loop UGF (MHz) |", "|---|---|---|---|---|---|---|"]
    for row in result["checks"]:
        lines.append(f"| {row['cell']} | {row['corner']}{' +10 %' if row['factor'] > 1 else ''} | "
                     f"{row['i0'] * 1e6:.3f} | {row['margin'] * 1e3:.0f} | {row['device']} | "
                     f"{row['phase_margin']:.1f} | {row['ugf'] / 1e6:.2f} |")
    margin = worst(result["checks"], "margin")
    phase = worst(result["checks"], "phase_margin")
    lines += ["", f"Worst VDS margin: {margin['margin'] * 1e3:.0f} mV ({margin['device']} of {margin['cell']} at "
                  f"{margin['corner']}, {margin['factor']:g} I0).",
              f"Worst loop phase margin: {phase['phase_margin']:.1f} degrees ({phase['cell']} at {phase['corner']}, "
              f"{phase['factor']:g} I0).",
              f"K at tt: {result['corners']['tt']['k'] * 1e6:.2f} uA/V2 from gm^2/(4 ID), "
              f"{result['k_slope_tt'] * 1e6:.2f} uA/V2 from the slope of sqrt(ID) over VGS.", ""]
    lines += ["## Search", "",
              "Each line is a choice of K, M4 and VCM in the order tried, with the least margin that two runs of VCM "
              "predict for it and the figures of its full run. The "
              "search takes the first that keeps every margin, the loop margin and the cell THD, with the input divider "
              f"held at It / I0 = {SEARCH_INPUT_RATIO:g} and the search's divider geometry.", "",
              "| K scale | M4 w/l (um) | VCM (V) | predicted least margin (mV) | worst VDS margin (mV) | where "
              "| loop phase margin (deg) | cell THD (dB) |", "|---|---|---|---|---|---|---|---|"]
    for entry in result.get("search", []):
        phase = f"{entry['phase_margin']:.1f}" if "phase_margin" in entry else "not run"
        thd = ", ".join(f"{value:.1f} ({name})" for name, value in entry["thd_db"].items()) if "thd_db" in entry \
            else "not run"
        if "margin" in entry:
            measured = (f"{entry['margin'] * 1e3:.0f} | {entry['device']} at {entry['corner']}, "
                        f"{entry['factor']:g} I0")
        else:
            measured = f"not run | {entry['skipped']}"
        lines.append(f"| {entry['k_scale']:g} | {entry['tail_w']:g}/{entry['tail_l']:g} | {entry['vcm']:g} | "
                     f"{entry['predicted'] * 1e3:.0f} | {measured} | {phase} | {thd} |")
    if "thd" in result:
        lines += ["", "## Distortion", "",
                  f"gmcell_1out with its sized input divider, {THD_SWING * 1e3:g} mVpp differential at "
                  f"{THD_TONE / 1e3:g} kHz, outputs held at VCM, harmonics 2 to {THD_HARMONICS} of the output "
                  f"current over the last of {THD_PERIODS} periods. The bound of the sizer is {CELL_THD:g} dB at "
                  f"{' and '.join(THD_SEARCH)}.", "",
                  "| corner | THD (dB) | HD2 (dB) | HD3 (dB) | Gm at the tone (uS) |", "|---|---|---|---|---|"]
        for row in result["thd"]:
            lines.append(f"| {row['corner']} | {row['thd_db']:.1f} | {row['hd_db'][0]:.1f} | {row['hd_db'][1]:.1f} | "
                         f"{row['gm'] * 1e6:.2f} |")
    if "supply" in result:
        budget = result.get("spec", {}).get("current_budget")
        lines += ["", "## Supply current", "",
                  "The transconductors are one gmcell_1out and three gmcell_2out, each counted by the current of its "
                  "M4, which sinks every branch. Each of the four dividers of the filter draws four times its It (three "
                  f"tails and the reference diode). The bias cell and the common-mode amplifiers are sized after this "
                  f"table, so {ALLOWANCE:g} I0 is allowed for them here, and their unit counts are in their own sections."
                  + (f" The current budget of the specification is {budget * 1e6:g} uA." if budget else ""), "",
                  "| corner | I0 (uA) | transconductors (uA) | divider tails (uA) | allowance (uA) | total (uA) |",
                  "|---|---|---|---|---|---|"]
        for row in result["supply"]:
            lines.append(f"| {row['corner']}, {row['factor']:g} I0 | {row['i0'] * 1e6:.3f} | "
                         f"{row['transconductors'] * 1e6:.1f} | {row['dividers'] * 1e6:.2f} | "
                         f"{row['allowance'] * 1e6:.1f} | {row['total'] * 1e6:.1f} |")
    lines.append("")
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
    for row in result.get("thd", []):
        if row["corner"] in THD_SEARCH and row["thd_db"] > CELL_THD:
            failures.append(f"cell THD {row['thd_db']:.1f} dB at {row['corner']}, above {CELL_THD:g} dB")
    if abs(slope / k - 1) > K_AGREEMENT:
        failures.append(f"K at tt is {k * 1e6:.2f} uA/V2 from gm^2/(4 ID) but {slope * 1e6:.2f} uA/V2 "
                        f"from the slope of sqrt(ID)")
    if failures:
        raise SizingError("; ".join(failures))
    return margin, phase


# validation of the stored tables

def _checks(data, names, where):
    rows = data["checks"]
    if not isinstance(rows, (list, tuple)):
        raise sizingfile.SizingFileError(f"{where}: checks is not a list of rows")
    seen = set()
    for index, row in enumerate(rows, 1):
        here = f"{where}: checks row {index}"
        row = sizingfile.mapping(row, here)
        for key in CHECK_NAMES:
            sizingfile.named(sizingfile.item(row, key, here), f"{here} {key}")
        cell, corner = row["cell"], row["corner"]
        here = f"{here} ({cell} at {corner})"
        if cell not in CELLS:
            raise sizingfile.SizingFileError(f"{here} names no cell of {', '.join(CELLS)}")
        sizingfile.numbers(row, CHECK_FIGURES, here)
        if (cell, corner, row["factor"]) in seen:
            raise sizingfile.SizingFileError(f"{here} repeats an earlier row")
        seen.add((cell, corner, row["factor"]))
    missing = [f"{cell} at {corner}, {factor:g} I0" for cell in CELLS for corner in names
               for factor in CURRENT_FACTORS if (cell, corner, factor) not in seen]
    if missing:
        raise sizingfile.SizingFileError(f"{where}: checks have no row of {', '.join(missing)}")


def _search(data, where):
    rows = data["search"]
    if not isinstance(rows, (list, tuple)):
        raise sizingfile.SizingFileError(f"{where}: search is not a list of rows")
    for index, row in enumerate(rows, 1):
        here = f"{where}: search row {index}"
        row = sizingfile.mapping(row, here)
        sizingfile.numbers(row, SEARCH_FIGURES, here)
        if "margin" in row:
            sizingfile.finite(row["margin"], f"{here} margin")
            for key in ("device", "corner"):
                sizingfile.named(sizingfile.item(row, key, here), f"{here} {key}")
        else:
            sizingfile.named(sizingfile.item(row, "skipped", here), f"{here} skipped")


def _thd(data, where):
    rows = data["thd"]
    if not isinstance(rows, (list, tuple)) or not rows:
        raise sizingfile.SizingFileError(f"{where}: thd is not a list of rows")
    for index, row in enumerate(rows, 1):
        here = f"{where}: thd row {index}"
        row = sizingfile.mapping(row, here)
        sizingfile.named(sizingfile.item(row, "corner", here), f"{here} corner")
        sizingfile.numbers(row, THD_FIGURES, here)
    found = {row["corner"] for row in rows}
    missing = [name for name in THD_SEARCH if name not in found]
    if missing:
        raise sizingfile.SizingFileError(f"{where}: thd has no row at corner {', '.join(missing)}")


def validate(data, names, where):
    """Fails on a garbled checks, thd or search table wherever the sizing holds one."""
    if "checks" in data:
        _checks(data, names, where)
    if "thd" in data:
        _thd(data, where)
    if "search" in data:
        _search(data, where)
