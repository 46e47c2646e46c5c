import math
from pathlib import Path

import numpy as np

START_HZ = 1e4
REFERENCE_HZ = 1e5
STOP_HZ = 1e8
# gains of one frequency in two appended sweeps agree to this (dB), far above the digits that wrdata prints
SAME_GAIN = 1e-6
# a sweep end this close to a frequency that a figure needs still covers it, because a dec sweep of ngspice
# accumulates its step and can end a few ulps short of its stop frequency
COVER = 1e-9


class AcMeasureError(RuntimeError):
    pass


def read_sweep(path):
    """(frequency, gain_db) of a file written by ngspice `wrdata PATH gain` after .ac runs, gain being a real vector.

    wrdata writes a real vector of an ac plot as two columns, frequency and value. Sweeps appended to one file with
    `set appendwrite` are merged by merge(). A line that is not exactly two numbers fails, and so does a complex
    vector, which wrdata writes as three columns.
    """
    path = Path(path)
    try:
        text = path.read_text()
    except (OSError, UnicodeDecodeError) as error:
        raise AcMeasureError(f"no readable sweep {path}: {error}") from error
    frequency, gain = [], []
    for number, line in enumerate(text.splitlines(), 1):
        fields = line.split()
        if not fields:
            continue
        if len(fields) != 2:
            raise AcMeasureError(f"{path} line {number} holds {len(fields)} fields, not a frequency and a gain: "
                                 f"{line.strip()!r}")
        try:
            first, second = float(fields[0]), float(fields[1])
        except ValueError:
            raise AcMeasureError(f"{path} line {number} is not numeric: {line.strip()!r}") from None
        frequency.append(first)
        gain.append(second)
    if not frequency:
        raise AcMeasureError(f"{path} holds no sweep")
    try:
        return merge(frequency, gain)
    except AcMeasureError as error:
        raise AcMeasureError(f"{path}: {error}") from None


def merge(frequency, gain_db):
    """The sweep sorted by frequency, a frequency given twice kept once where its gains agree within SAME_GAIN."""
    frequency, gain = _arrays(frequency, gain_db)
    order = np.argsort(frequency, kind="stable")
    frequency, gain = frequency[order], gain[order]
    keep = np.ones(len(frequency), bool)
    for index in np.flatnonzero(np.diff(frequency) == 0):
        if abs(gain[index + 1] - gain[index]) > SAME_GAIN:
            raise AcMeasureError(f"the sweep gives {frequency[index]:.9g} Hz twice with unequal gains "
                                 f"{gain[index]:.9g} and {gain[index + 1]:.9g} dB")
        keep[index + 1] = False
    frequency, gain = frequency[keep], gain[keep]
    if frequency[0] <= 0:
        raise AcMeasureError(f"the sweep holds a frequency of {frequency[0]:g} Hz, not above 0")
    if len(frequency) < 2:
        raise AcMeasureError(f"the sweep holds {len(frequency)} frequency, not two or more")
    if not np.all(np.diff(frequency) > 0):
        raise AcMeasureError("the sweep frequencies do not increase after the merge")
    return frequency, gain


def gain_at(frequency, gain_db, at):
    """The gain at a frequency inside the sweep, linear in dB over log frequency between samples."""
    frequency, gain = merge(frequency, gain_db)
    _positive(at, "the frequency of the gain")
    _cover(frequency, at, at, f"the gain at {at:g} Hz")
    return _interpolate(frequency, gain, at)


def prototype_gain_db(prototype, band_edge_hz, at=REFERENCE_HZ):
    """The gain of the prototype (V_out / V_source, 0.5 in the passband) scaled to a band edge, at a frequency."""
    _positive(band_edge_hz, "the band edge")
    _positive(at, "the frequency of the prototype gain")
    value = float(np.abs(prototype.response(at / band_edge_hz))[0])
    if not math.isfinite(value) or value <= 0:
        raise AcMeasureError(f"the prototype has a gain of {value:g} at {at:g} Hz")
    return 20 * math.log10(value)


def band_edge(frequency, gain_db, ripple_db, stop_edge_hz, reference_hz=REFERENCE_HZ):
    """The highest frequency below the stopband edge at which the gain is ripple_db below the gain at reference_hz.

    The crossing is interpolated linearly in dB over log frequency between the two samples around it. Where the
    sweep is refined to 1 kHz steps near a 1 MHz band edge this is enough. The lpf3 prototype falls about 0.006 dB
    per kHz there, and its curvature over one step moves the interpolated crossing by less than 2 Hz.
    """
    frequency, gain = merge(frequency, gain_db)
    _positive(ripple_db, "the ripple")
    _positive(stop_edge_hz, "the stopband edge")
    _positive(reference_hz, "the reference frequency")
    if not reference_hz < stop_edge_hz:
        raise AcMeasureError(f"the reference {reference_hz:g} Hz is not below the stopband edge {stop_edge_hz:g} Hz")
    _cover(frequency, reference_hz, stop_edge_hz, "the band edge")
    reference = _interpolate(frequency, gain, reference_hz)
    target = reference - ripple_db

    # samples below the stop edge, closed by its interpolated gain
    below = frequency < stop_edge_hz
    edge_gain = _interpolate(frequency, gain, stop_edge_hz)
    points = np.append(frequency[below], stop_edge_hz)
    offset = np.append(gain[below], edge_gain) - target

    for index in reversed(np.flatnonzero(offset[:-1] * offset[1:] <= 0)):
        if offset[index + 1] == 0:
            found = points[index + 1]
        else:
            share = offset[index] / (offset[index] - offset[index + 1])
            found = math.exp(math.log(points[index]) + share * math.log(points[index + 1] / points[index]))
        if found < stop_edge_hz:
            return float(found)
    raise AcMeasureError(f"the gain is nowhere {ripple_db:g} dB below its {reference:.4f} dB at {reference_hz:g} Hz "
                         f"below the stopband edge {stop_edge_hz:g} Hz, where it is {edge_gain:.4f} dB")


def ripple(frequency, gain_db, edge_hz, start_hz=START_HZ):
    """Peak-to-peak gain from start_hz to edge_hz, both ends included with their interpolated gains.

    The passband maximum of the order-3 elliptic ladder lies near 0.88 of the band edge and is taken from the
    samples, so the sweep must be dense there too.
    """
    frequency, gain = merge(frequency, gain_db)
    _positive(start_hz, "the ripple start")
    _positive(edge_hz, "the band edge")
    if not start_hz < edge_hz:
        raise AcMeasureError(f"the band edge {edge_hz:g} Hz is not above the ripple start {start_hz:g} Hz")
    _cover(frequency, start_hz, edge_hz, "the ripple")
    inside = gain[(frequency > start_hz) & (frequency < edge_hz)]
    values = np.concatenate(([_interpolate(frequency, gain, start_hz)], inside,
                             [_interpolate(frequency, gain, edge_hz)]))
    return float(np.max(values) - np.min(values))


def stop_atten(frequency, gain_db, stop_edge_hz, reference_hz=REFERENCE_HZ, stop_hz=STOP_HZ):
    """The gain at reference_hz less the greatest gain from the stopband edge to stop_hz, ends included.

    The order-3 elliptic response is equally low at the stopband edge and at its peak above the transmission zero,
    so the greatest gain is taken over the whole range.
    """
    frequency, gain = merge(frequency, gain_db)
    _positive(stop_edge_hz, "the stopband edge")
    _positive(reference_hz, "the reference frequency")
    _positive(stop_hz, "the end of the stopband")
    if not reference_hz < stop_edge_hz < stop_hz:
        raise AcMeasureError(f"the reference {reference_hz:g} Hz, stopband edge {stop_edge_hz:g} Hz and end "
                             f"{stop_hz:g} Hz do not rise in that order")
    _cover(frequency, reference_hz, stop_hz, "the stopband attenuation")
    inside = gain[(frequency > stop_edge_hz) & (frequency < stop_hz)]
    values = np.concatenate(([_interpolate(frequency, gain, stop_edge_hz)], inside,
                             [_interpolate(frequency, gain, stop_hz)]))
    return float(_interpolate(frequency, gain, reference_hz) - np.max(values))


def figures(frequency, gain_db, prototype_db, ripple_db, stop_edge_hz, reference_hz=REFERENCE_HZ):
    """The ac rows of the filter: gain_error_db against the prototype gain prototype_db at reference_hz, the
    peak-to-peak ripple_db up to the measured band_edge_hz, which is found ripple_db (the specified ripple) below
    the gain at reference_hz, and stop_atten_db from stop_edge_hz to 100 MHz."""
    frequency, gain = merge(frequency, gain_db)
    _cover(frequency, START_HZ, STOP_HZ, "the ac figures")
    if not math.isfinite(prototype_db):
        raise AcMeasureError(f"the prototype gain is {prototype_db}")
    edge = band_edge(frequency, gain, ripple_db, stop_edge_hz, reference_hz)
    return {"gain_error_db": abs(_interpolate(frequency, gain, reference_hz) - prototype_db),
            "ripple_db": ripple(frequency, gain, edge),
            "band_edge_hz": edge,
            "stop_atten_db": stop_atten(frequency, gain, stop_edge_hz, reference_hz)}


def _arrays(frequency, gain_db):
    try:
        frequency = np.asarray(frequency, dtype=float)
        gain = np.asarray(gain_db, dtype=float)
    except (TypeError, ValueError) as error:
        raise AcMeasureError(f"the sweep is not numeric: {error}") from None
    if frequency.ndim != 1 or gain.ndim != 1 or len(frequency) != len(gain):
        raise AcMeasureError(f"the sweep has {frequency.shape} frequencies against {gain.shape} gains")
    if len(frequency) == 0:
        raise AcMeasureError("the sweep is empty")
    for values, name in ((frequency, "frequency"), (gain, "gain")):
        bad = np.flatnonzero(~np.isfinite(values))
        if len(bad):
            raise AcMeasureError(f"the sweep holds a {name} of {values[bad[0]]} at row {bad[0] + 1}")
    return frequency, gain


def _positive(value, name):
    try:
        number = float(value)
    except (TypeError, ValueError):
        raise AcMeasureError(f"{name} is {value!r}, not a number") from None
    if not math.isfinite(number) or number <= 0:
        raise AcMeasureError(f"{name} is {value!r}, not above 0")


def _cover(frequency, low, high, what):
    if low < frequency[0] * (1 - COVER) or high > frequency[-1] * (1 + COVER):
        raise AcMeasureError(f"the sweep runs from {frequency[0]:.6g} to {frequency[-1]:.6g} Hz, short of "
                             f"{low:.6g} to {high:.6g} Hz for {what}")


def _interpolate(frequency, gain, at):
    place = np.log(np.clip(at, frequency[0], frequency[-1]))
    return float(np.interp(place, np.log(frequency), gain))
