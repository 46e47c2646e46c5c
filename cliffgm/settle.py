import math
from pathlib import Path

import numpy as np

from cliffgm import ROOT, kit, netlist, spice

# tolerances of the startup row about the final values
COMMON_MODE = 0.02
DIFFERENTIAL = 0.005
# every wire of nodes 1, L and 3, and every VB and VF, must end this close to the operating point, so that a filter
# that powers up into a false state fails even where its outputs happen to lie near VCM. The VB of a NIC divider can
# stay near 0.1 V for over a millisecond after the wires have settled within a few millivolts.
END_WIRE = 0.02
# the supply ramp of the row
RAMP = 10e-6
# the run lasts the ramp and this many times the row's greatest settling time, so that a settle just over the row is
# measured and not cut off
ROOM = 1.1
# the largest time step. At 500 ns a filter started at VCM at tt latched where at 200 ns it powers up, so the
# step is kept
MAX_STEP = 200e-9
ROW = "startup"
WAVEFORM = "startup.txt"


class SettleError(RuntimeError):
    pass


def judged():
    """The labels of both wires of nodes 1, L and 3."""
    return [wire.lower() for node in netlist.FAST for wire in netlist.WIRES[node]]


def row_max(name=ROW, unit="us", path=None, top=netlist.TOP):
    """The max of a row of signoff/TOP.limits.toml, in its unit, which must be unit."""
    path = Path(path or ROOT / "signoff" / f"{top}.limits.toml")
    try:
        rows = kit.rows(path)
        value, given = float(rows[name]["max"]), rows[name].get("unit")
    except (kit.KitError, KeyError, TypeError, ValueError) as error:
        raise SettleError(f"{path} gives no max of the row {name}: {error}") from error
    if given != unit:
        raise SettleError(f"{path} gives the row {name} in {given}, not in {unit}")
    if not math.isfinite(value) or value <= 0:
        raise SettleError(f"{path} gives the row {name} a max of {value}, not a positive number")
    return value


def run_length(ramp, limit, room=ROOM):
    if not ramp > 0 or not limit > 0:
        raise SettleError(f"a ramp of {ramp:g} s and a row of {limit:g} s give no run")
    return ramp + room * limit


def read_waveform(path, nets):
    """Time and one column a net from an ngspice wrdata file with a single time scale and vector names."""
    time, columns = spice.read_wrdata(path, [f"v({net})" for net in nets], SettleError, strict=True)
    return time, {net: columns[f"v({net})"] for net in nets}


def last_exit(moments, deviation, tolerance):
    """The time at which deviation last comes back within tolerance, interpolated between samples; the first sample's
    time where it is never outside, and None where it is still outside at the last sample."""
    outside = np.flatnonzero(np.abs(deviation) > tolerance)
    if not len(outside):
        return float(moments[0])
    index = outside[-1]
    if index == len(deviation) - 1:
        return None
    edge = math.copysign(tolerance, deviation[index])
    fraction = (deviation[index] - edge) / (deviation[index] - deviation[index + 1])
    return float(moments[index] + fraction * (moments[index + 1] - moments[index]))


def times(moments, outp, outn, final_outp, final_outn, start, common=COMMON_MODE, differential=DIFFERENTIAL):
    """Times from start until the output common mode is within common and the differential output within
    differential of their final values for good, each and the later of both (0 where that is before start). Fails
    where either is still outside at the end of the run."""
    moments, outp, outn = (np.asarray(values, float) for values in (moments, outp, outn))
    if not len(moments) == len(outp) == len(outn):
        raise SettleError("the waveform has unequal columns")
    if not moments[0] <= start < moments[-1]:
        raise SettleError(f"the waveform from {moments[0]:g} to {moments[-1]:g} s does not hold the end of the "
                           f"ramp at {start:g} s and a stretch after it")
    deviations = {"common mode": (outp + outn) / 2 - (final_outp + final_outn) / 2,
                  "differential output": (outp - outn) - (final_outp - final_outn)}
    tolerances = {"common mode": common, "differential output": differential}
    found = {}
    for name, deviation in deviations.items():
        moment = last_exit(moments, deviation, tolerances[name])
        if moment is None:
            raise SettleError(f"the run did not settle: the {name} ends {1e3 * deviation[-1]:+.2f} mV from its final "
                               f"value at {1e6 * moments[-1]:g} us, against {1e3 * tolerances[name]:g} mV")
        found[name] = max(moment - start, 0.0)
    return {"settle": max(found.values()), "common": found["common mode"],
            "differential": found["differential output"]}


def end_deviation(waves, finals, labels):
    """(label, deviation) of the net whose last sample lies furthest from its final value."""
    worst = None
    for label in labels:
        if label not in waves or label not in finals:
            raise SettleError(f"no waveform or final value of {label}")
        deviation = float(waves[label][-1] - finals[label])
        if worst is None or abs(deviation) > abs(worst[1]):
            worst = (label, deviation)
    if worst is None:
        raise SettleError("no net to judge at the end of the run")
    return worst


def check_end(waves, finals, labels, tolerance=END_WIRE):
    """Fails where a net ends further than tolerance from its final value; returns the worst deviation."""
    _, worst = end_deviation(waves, finals, labels)
    # the furthest first, because a log line can be cut short
    deviations = sorted(((float(waves[label][-1] - finals[label]), label) for label in labels),
                        key=lambda pair: -abs(pair[0]))
    far = [f"{label} at {waves[label][-1]:.4f} V, {1e3 * deviation:+.1f} mV"
           for deviation, label in deviations if not abs(deviation) <= tolerance]
    if far:
        raise SettleError(f"the filter does not power up into its operating point (every wire, VB and VF within "
                          f"{1e3 * tolerance:g} mV of it at the end of the run is wanted): " + "; ".join(far))
    return abs(worst)
