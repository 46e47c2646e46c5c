"""The filter's benches, rendered for signoff's command benches: `python3 -m cliffgm bench NAME`.

signoff sets SIGNOFF_HEADER (models, temperature, seed and supply of the corner or sample), SIGNOFF_NETLIST (lpf3
and its children), SIGNOFF_DIR (the run's own folder), SIGNOFF_CORNER and SIGNOFF_VDD. IBIAS is the predicted I0 of
the corner from build/NAME/i0.csv. Every bench checks the filter's operating point first and fails on a false state.
"""
import math
import re
from pathlib import Path

from cliffgm import acmeasure, linegain, netlist, predict, prototype, settle, spice, thdmeasure, zout

# the operating point is taken as the filter's own where every wire, VB and VF lies this close to VCM. The false
# state that the schematic settles on without node sets puts the wires of nodes 1 and 3 at 0.67 V and those of
# node L at 1.74 V, 350 and 720 mV from VCM at tt, while the mismatch samples at tt move the common mode of a node by
# up to about 56 mV and a divider's VB by up to 65 mV (signoff sim signoff/lpf3.toml ac, 40 samples)
OP_WIRE = 0.15
# sweep points: the passband edge in steps of 5 kHz at a 1 MHz edge, and a sweep per decade over the whole range at
# the stopband's resolution. Every ac analysis of ngspice solves the operating point again, so the stopband and the
# passband below the edge share one sweep. Against 2 kHz and 100 a decade, these steps moved the band edge of the
# extracted filter at tt by under 50 Hz and the other figures by under 1e-4 dB, at a third of the points
EDGE = (0.5, 1.2)
EDGE_STEP = 5e-3
DECADE_POINTS = 25
# ngspice spaces a decade sweep so that it ends on its stop frequency, with the whole count of points that fits. The
# sweep is therefore given a whole count of steps from a point on the stop edge to each end, with this much to spare
# against rounding, so that the gain at the edge is a sample and not interpolated across a step of about 2 dB
WHOLE_STEPS = 1e-6
# the thd bench: 200 mVpp differential at 100 kHz, and two tones of half that amplitude each in the full form
THD_FREQUENCY = 100e3
THD_AMPLITUDE = 0.2
TWO_TONES = (100e3, 120e3)
# time points a period at the most. The first period holds the start of the tone (THD near -40 dB), and the second
# lies within 0.02 dB of the next four at tt, ff_cold, sf_cold and ss_hot and in a mismatch sample (six-period runs),
# so two periods settle and the third is analysed
THD_STEPS = 125
THD_SETTLE = 2
FIGURES = ("gain_error_db", "ripple_db", "band_edge_hz", "stop_atten_db", "idd_ua", "i0_ua")
INSTANCE = "xdut"


class BenchError(RuntimeError):
    pass


def environment(names=zout.SIGNOFF):
    return zout.environment(names, BenchError)


def stored_prototype(sizing):
    try:
        stored = sizing["ladder"]["prototype"]
        return prototype.Prototype(stored["kind"], stored["order"], stored["ripple"], stored["attenuation"],
                                   tuple(stored["shunt"]), tuple(stored["series"]), tuple(stored["bridge"]),
                                   tuple(stored["zeros"]), stored["stop_edge"])
    except (KeyError, TypeError) as error:
        raise BenchError(f"the sizing has no ladder prototype: {error}") from error


def wires(sizing):
    """(label, net) of every wire of the ladder's nodes, of the VB of every divider and of the VF of every averager,
    as the bench probes them."""
    found = [(wire.lower(), f"{INSTANCE}.{wire.lower()}" if wire not in netlist.TOP_PORTS else wire.lower())
             for pair in netlist.WIRES.values() for wire in pair]
    found = [(label, net) for label, net in found if label not in ("inp", "inn")]
    found += [(f"vb{node.lower()}", f"{INSTANCE}.vb{node.lower()}") for node in netlist.TOP_DIVIDERS]
    found += [(f"vf{node.lower()}", f"{INSTANCE}.vf{node.lower()}") for node in netlist.FAST]
    return found


def top_nodesets(sizing):
    """Every wire, VB and VF at VCM. These are nets of the top cell, which the extracted filter keeps by their labels,
    and they alone bring the operating point to the filter's own state at every corner."""
    return {net: sizing["vcm"] for _, net in wires(sizing)}


def inner_nodesets(sizing, corner, netlist_path):
    """VS and X of every transconductor from the sizer's operating point of its cell at the corner, named as the
    netlist holds them: a path into the instance in the schematic, the top cell's label in the flat extracted netlist.

    They select no state (the wires do) but save the operating point its gmin stepping, which took about 2,500
    iterations at tt on the extracted filter."""
    path = Path(netlist_path)
    try:
        text = path.read_text().lower()
    except OSError as error:
        raise BenchError(f"can't read the netlist {path}: {error}") from error
    flat = not re.search(r"^\s*\.subckt\s+(" + "|".join(netlist.TRANSCONDUCTORS) + r")\b", text, re.MULTILINE)
    points = {row["cell"]: row for row in sizing["checks"] if row["corner"] == corner and row["factor"] == 1.0}
    found = {}
    for name, cell, _ in netlist.top_instances(sizing):
        if cell not in netlist.TRANSCONDUCTORS:
            continue
        if cell not in points:
            raise BenchError(f"the sizing has no operating point of {cell} at {corner} for the node sets")
        for net in netlist.PROBED:
            label = netlist.flat_name(name, net)
            if flat and not re.search(r"(?<![\w.])" + re.escape(label) + r"(?![a-z0-9])", text):
                raise BenchError(f"the extracted netlist {path} has no net {label}, which the top cell labels")
            place = f"{INSTANCE}.{label}" if flat else f"{INSTANCE}.{name.lower()}.{net.lower()}"
            found[place] = points[cell][net.lower()]
    return found


def nodesets(sizing, corner, netlist_path):
    return {**top_nodesets(sizing), **inner_nodesets(sizing, corner, netlist_path)}


def check_wires(figures, sizing, wire=OP_WIRE, prefix="op"):
    """Fails on a false operating point seen on the top cell's nets alone: a wire, VB or VF further than wire from
    VCM. Returns the worst deviation."""
    vcm = sizing["vcm"]
    failures, worst = [], 0.0
    for label, _ in wires(sizing):
        value = figures.get(f"{prefix}.{label}")
        if value is None:
            raise BenchError(f"the bench printed no operating point of {label}")
        worst = max(worst, abs(value - vcm))
        if not abs(value - vcm) <= wire:
            failures.append(f"{label} at {value:.4f} V, {1e3 * (value - vcm):+.1f} mV from VCM")
    if failures:
        raise BenchError(f"false operating point (wires within {1e3 * wire:g} mV of VCM are wanted): "
                         + "; ".join(failures))
    return worst


def sweep_values(sizing, specification):
    """The two sweeps of the ac bench, scaled by the band edge and stop edge of the specification."""
    edge = specification["band_edge"]
    stop = stored_prototype(sizing).stop_edge * edge
    below = math.ceil(DECADE_POINTS * math.log10(stop / acmeasure.START_HZ))
    above = math.ceil(DECADE_POINTS * math.log10(acmeasure.STOP_HZ / stop))
    points = int(round((EDGE[1] - EDGE[0]) / EDGE_STEP)) + 1
    return dict(edge_points=points, edge_start=f"{EDGE[0] * edge:.6g}", edge_stop=f"{EDGE[1] * edge:.6g}",
                decade_points=DECADE_POINTS, start=f"{stop / 10 ** (below / DECADE_POINTS):.9g}",
                stop=f"{stop * 10 ** ((above + WHOLE_STEPS) / DECADE_POINTS):.9g}")


def ac(env, sizing, i0, folder):
    """Runs the ac bench; returns the printed figures and the worst wire deviation of its operating point."""
    specification = sizing["spec"]
    folder = Path(folder)
    data = "ac.txt"
    deck = spice.render("ac.sp", corner=env["SIGNOFF_CORNER"], header=env["SIGNOFF_HEADER"],
                        netlist=env["SIGNOFF_NETLIST"], vdd=float(env["SIGNOFF_VDD"]), vcm=sizing["vcm"], i0=i0,
                        load=specification["load"],
                        nodesets=nodesets(sizing, env["SIGNOFF_CORNER"], env["SIGNOFF_NETLIST"]),
                        wires=wires(sizing), data=data,
                        **sweep_values(sizing, specification))
    # ngspice appends to the sweep file, so a file of an earlier run in the folder is removed first
    (folder / data).unlink(missing_ok=True)
    found = spice.run(deck, folder, wanted=("op.idd",), name="ac")
    # the state is judged on the top cell's nets alone. The current of M3 of each transconductor is no longer
    # checked, since no inner device keeps its name in the extracted netlist, and the false states found without
    # node sets move these wires by 350 mV or more
    worst_wire = check_wires(found, sizing)
    frequency, gain = acmeasure.read_sweep(folder / data)
    ladder = stored_prototype(sizing)
    edge = specification["band_edge"]
    figures = acmeasure.figures(frequency, gain, acmeasure.prototype_gain_db(ladder, edge),
                                ladder.ripple, ladder.stop_edge * edge)
    figures["idd_ua"] = 1e6 * (found["op.idd"] + i0)
    figures["i0_ua"] = 1e6 * i0
    figures["op_wire_mv"] = 1e3 * worst_wire
    return figures


def transient(env, sizing, i0, folder, kind, sources, start, stop, fourier=False):
    """One transient of the thd bench from the checked operating point; returns the printed figures and the time
    and differential output of the run."""
    specification = sizing["spec"]
    corner = env["SIGNOFF_CORNER"]
    folder = Path(folder)
    waveform = f"{kind}.txt"
    step = 1 / (THD_STEPS * max(frequency for frequency, _ in sources))
    tones = " and ".join(f"{1e3 * amplitude:g} mVpp at {frequency / 1e3:g} kHz" for frequency, amplitude in sources)
    deck = spice.render("thd.sp", kind=kind, corner=corner, header=env["SIGNOFF_HEADER"],
                        netlist=env["SIGNOFF_NETLIST"], vdd=float(env["SIGNOFF_VDD"]), vcm=sizing["vcm"], i0=i0,
                        load=specification["load"], tones=tones, sources=sources,
                        nodesets=nodesets(sizing, env["SIGNOFF_CORNER"], env["SIGNOFF_NETLIST"]),
                        wires=wires(sizing), step=step, stop=stop, window=(start, stop), waveform=waveform,
                        fourier=fourier, harmonics=thdmeasure.HARMONICS)
    (folder / waveform).unlink(missing_ok=True)
    found = spice.run(deck, folder, name=kind)
    worst = check_wires(found, sizing)
    check_wires(found, sizing, prefix="mean")
    time, vectors = thdmeasure.read_waveform(folder / waveform, ["vd"])
    return found, worst, time, vectors["vd"]


def thd(env, sizing, i0, folder, form="short"):
    """THD, HD2 and HD3 of one settled period of the tone, and in the full form the IM3 of two tones."""
    folder = Path(folder)
    sources = [(THD_FREQUENCY, THD_AMPLITUDE)]
    _, worst, time, value = transient(env, sizing, i0, folder, "thd", sources, THD_SETTLE / THD_FREQUENCY,
                                      (THD_SETTLE + 1) / THD_FREQUENCY, fourier=True)
    figures = thdmeasure.single_tone(time, value, THD_FREQUENCY, THD_SETTLE)
    figures["fourier_thd_db"] = thdmeasure.fourier_thd_db((folder / "thd.log").read_text())
    figures["fundamental_mv"] = 1e3 * figures.pop("fundamental_v")
    if form == "full":
        sources = [(frequency, THD_AMPLITUDE / 2) for frequency in TWO_TONES]
        common = 1 / math.gcd(*(int(frequency) for frequency in TWO_TONES))
        start = (THD_SETTLE - 1) / THD_FREQUENCY + common
        _, _, time, value = transient(env, sizing, i0, folder, "im3", sources, start, start + common)
        figures["im3_db"] = thdmeasure.two_tone(time, value, *TWO_TONES, start)
    figures["i0_ua"] = 1e6 * i0
    figures["op_wire_mv"] = 1e3 * worst
    return figures


def startup(env, sizing, i0, folder, ramp=settle.RAMP):
    """Powers lpf3 up from a zero state with VDD, IBIAS, VCM and the inputs ramped together; returns the settling
    time of the outputs after the ramp against the operating point at full supply, and the worst end deviation of
    the wires of nodes 1, L and 3 and of the VB and VF nets."""
    folder = Path(folder)
    stop = settle.run_length(ramp, 1e-6 * settle.row_max(top=sizing["spec"]["name"]))
    probes = wires(sizing)
    deck = spice.render("startup.sp", corner=env["SIGNOFF_CORNER"], header=env["SIGNOFF_HEADER"],
                        netlist=env["SIGNOFF_NETLIST"], vdd=float(env["SIGNOFF_VDD"]), vcm=sizing["vcm"], i0=i0,
                        load=sizing["spec"]["load"], ramp=ramp, stop=stop, maxstep=settle.MAX_STEP,
                        nodesets=nodesets(sizing, env["SIGNOFF_CORNER"], env["SIGNOFF_NETLIST"]), wires=probes,
                        waveform=settle.WAVEFORM)
    (folder / settle.WAVEFORM).unlink(missing_ok=True)
    found = spice.run(deck, folder, name="startup")
    worst_wire = check_wires(found, sizing)
    moments, waves = settle.read_waveform(folder / settle.WAVEFORM, [net for _, net in probes])
    waves = {label: waves[net] for label, net in probes}
    finals = {label: found[f"op.{label}"] for label, _ in probes}
    biases = [label for label, _ in probes if label not in settle.judged()]
    settle.check_end(waves, finals, settle.judged() + biases)
    times = settle.times(moments, waves["outp"], waves["outn"], finals["outp"], finals["outn"], ramp)
    return {"settle_us": 1e6 * times["settle"], "settle_cm_us": 1e6 * times["common"],
            "settle_diff_us": 1e6 * times["differential"],
            "end_wire_mv": 1e3 * abs(settle.end_deviation(waves, finals, settle.judged())[1]),
            "end_bias_mv": 1e3 * abs(settle.end_deviation(waves, finals, biases)[1]), "op_wire_mv": 1e3 * worst_wire}


def line(env, sizing, i0, folder):
    """The 100 kHz gain at the least, middle and greatest VDD of the specification with IBIAS held at I0."""
    supplies = linegain.supplies(sizing["spec"])
    found_wires = wires(sizing)
    deck = spice.render("line.sp", corner=env["SIGNOFF_CORNER"], header=env["SIGNOFF_HEADER"],
                        netlist=env["SIGNOFF_NETLIST"], supplies=supplies, vcm=sizing["vcm"], i0=i0,
                        load=sizing["spec"]["load"], frequency=linegain.FREQUENCY,
                        nodesets=nodesets(sizing, env["SIGNOFF_CORNER"], env["SIGNOFF_NETLIST"]),
                        wires=found_wires)
    found = spice.run(deck, folder, name="line")
    worst_wire = max(check_wires(found, sizing, prefix=f"op{index}") for index in range(len(supplies)))
    gains = linegain.gains(found, supplies)
    figures = {"gain_shift_db": linegain.shift(gains)}
    figures.update({linegain.name(supply): gain for supply, gain in gains.items()})
    figures["op_wire_mv"] = 1e3 * worst_wire
    return figures


BENCHES = {"ac": ac, "thd": thd, "startup": startup, "line": line}
FORMS = {"thd": ("short", "full")}


def run(name, sizing, i0_path, form="short", **options):
    """One bench at the corner and sample that signoff set; prints every figure as "name = value"."""
    if name not in BENCHES:
        raise BenchError(f"no bench {name}; the benches are {', '.join(BENCHES)}")
    if form not in FORMS.get(name, ("short",)):
        raise BenchError(f"the {name} bench has no {form} form")
    env = environment()
    i0 = predict.read_i0(i0_path, env["SIGNOFF_CORNER"])
    folder = Path(env["SIGNOFF_DIR"]) / name
    if name in FORMS:
        options["form"] = form
    figures = BENCHES[name](env, sizing, i0, folder, **options)
    for key, value in figures.items():
        if not math.isfinite(value):
            raise BenchError(f"{key} is {value}")
        print(f"{key} = {value:.6g}")
    return figures
