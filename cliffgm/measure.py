import math
import warnings

import numpy as np


class MeasureError(RuntimeError):
    pass


def read_columns(path, columns=2):
    """Numeric columns of an ngspice wrdata file; a missing, short or garbled file fails."""
    try:
        with warnings.catch_warnings():
            warnings.simplefilter("ignore", UserWarning)
            data = np.loadtxt(path, ndmin=2)
    except (OSError, ValueError) as error:
        raise MeasureError(f"no readable waveform {path}: {error}") from error
    if data.shape[1] < columns or data.shape[0] < 2:
        raise MeasureError(f"{path} holds {data.shape[0]} rows of {data.shape[1]} columns, not a waveform")
    if not np.all(np.isfinite(data)):
        raise MeasureError(f"{path} holds a value that is not finite")
    return [data[:, index] for index in range(columns)]


def harmonics(time, values, tone, count=5, periods=1):
    """Amplitudes of the tone and its harmonics 2 to count over the last whole periods of a uniform waveform."""
    time, values = np.asarray(time, float), np.asarray(values, float)
    if len(time) != len(values) or len(time) < 2:
        raise MeasureError("the waveform has no samples or unequal columns")
    steps = np.diff(time)
    step = float(np.median(steps))
    if step <= 0 or np.max(np.abs(steps - step)) > 1e-6 * step:
        raise MeasureError("the waveform is not on a uniform time step")
    samples = int(round(periods / tone / step))
    if abs(samples * step * tone - periods) > 1e-6 * periods:
        raise MeasureError(f"{periods} periods of {tone:g} Hz are not a whole number of {step:g} s steps")
    if samples < 4 * count or samples > len(time):
        raise MeasureError(f"the waveform holds {len(time)} samples, not {samples} for {periods} periods")
    start = len(time) - samples
    window, phase = values[start:], 2 * np.pi * tone * (time[start:] - time[start])
    return [float(abs(2 / samples * np.sum(window * np.exp(-1j * order * phase)))) for order in range(1, count + 1)]


def thd_db(amplitudes):
    """Total harmonic distortion of harmonics 2 and up against the tone, in dB."""
    if len(amplitudes) < 2:
        raise MeasureError("no harmonics to sum")
    if not amplitudes[0] > 0:
        raise MeasureError(f"the tone has no amplitude ({amplitudes[0]:g})")
    distortion = math.sqrt(sum(value * value for value in amplitudes[1:]))
    if distortion == 0:
        raise MeasureError("the harmonics are exactly zero, which no simulation gives")
    return 20 * math.log10(distortion / amplitudes[0])
