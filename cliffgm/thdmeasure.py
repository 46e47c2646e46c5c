import math
import re

import numpy as np
from scipy.interpolate import CubicSpline

from cliffgm import spice

# harmonics 2 to 5 make the THD of the row
HARMONICS = 5
# points of the resampled window, a power of two far above the fifth harmonic of one period
POINTS = 1024
# a simulated window needs at least this many time points a period of its lowest frequency
LEAST_POINTS = 50
# the analysed window is taken as settled where it and the window before it differ by at most this much
SETTLED_DB = 0.5
SETTLED_FUNDAMENTAL = 1e-3
FOURIER_THD = re.compile(r"THD:\s*([-+0-9.eE]+)\s*%")


class ThdError(RuntimeError):
    pass


def read_waveform(path, names):
    """(time, {name: values}) of a transient written by ngspice `wrdata` with wr_singlescale and wr_vecnames."""
    return spice.read_wrdata(path, names, ThdError, strict=True)


def coefficients(time, value, base, start, count):
    """Complex amplitudes of the bins 0 to count of one window of length 1 / base from start, bin k lying at
    k base. The waveform is resampled on POINTS points by a cubic spline, so the window holds whole periods of every
    bin and needs no weighting."""
    time, value = np.asarray(time, float), np.asarray(value, float)
    stop = start + 1 / base
    span = stop - start
    if start < time[0] - 1e-6 * span or stop > time[-1] + 1e-6 * span:
        raise ThdError(f"the waveform runs from {time[0]:.4g} to {time[-1]:.4g} s and does not hold the window "
                       f"{start:.4g} to {stop:.4g} s")
    inside = np.count_nonzero((time >= start - 1e-6 * span) & (time <= stop + 1e-6 * span))
    if inside < LEAST_POINTS:
        raise ThdError(f"the window {start:.4g} to {stop:.4g} s holds {inside} time points, fewer than "
                       f"{LEAST_POINTS}")
    if 2 * count >= POINTS:
        raise ThdError(f"bin {count} lies above half the {POINTS} points of the window")
    samples = CubicSpline(time, value)(start + np.arange(POINTS) * span / POINTS)
    spectrum = np.fft.rfft(samples) / POINTS
    spectrum[1:] *= 2
    return spectrum[:count + 1]


def distortion(spectrum, harmonics=HARMONICS):
    """(THD, [HD2 ... HDn]) in dB of the fundamental at bin 1 of spectrum."""
    magnitudes = np.abs(spectrum)
    if len(magnitudes) <= harmonics:
        raise ThdError(f"the spectrum holds {len(magnitudes) - 1} harmonics, not {harmonics}")
    fundamental = magnitudes[1]
    if not fundamental > 0:
        raise ThdError("the fundamental is zero")
    power = float(np.sum(magnitudes[2:harmonics + 1] ** 2))
    if power <= 0:
        raise ThdError("the harmonics are all zero")
    levels = [20 * math.log10(max(level, 1e-300) / fundamental) for level in magnitudes[2:harmonics + 1]]
    return 10 * math.log10(power) - 20 * math.log10(fundamental), levels


def single_tone(time, value, frequency, settle, harmonics=HARMONICS):
    """THD, HD2 and HD3 of the period that follows settle periods of the tone, the fundamental amplitude, and the
    THD change from the period before it. Fails where the two periods differ by more than SETTLED_DB of THD or
    SETTLED_FUNDAMENTAL of the fundamental, since then the waveform has not settled."""
    if settle < 1:
        raise ThdError(f"{settle} settling periods leave no period to compare with")
    analysed = coefficients(time, value, frequency, settle / frequency, harmonics)
    before = coefficients(time, value, frequency, (settle - 1) / frequency, harmonics)
    thd, levels = distortion(analysed, harmonics)
    earlier, _ = distortion(before, harmonics)
    fundamental, previous = abs(analysed[1]), abs(before[1])
    change = thd - earlier
    drift = fundamental / previous - 1
    if not abs(change) <= SETTLED_DB or not abs(drift) <= SETTLED_FUNDAMENTAL:
        raise ThdError(f"the waveform has not settled after {settle} periods: the THD moves by {change:+.3f} dB and "
                       f"the fundamental by {100 * drift:+.4f} % from the period before (at most {SETTLED_DB:g} dB "
                       f"and {100 * SETTLED_FUNDAMENTAL:g} %)")
    return {"thd_db": thd, "hd2_db": levels[0], "hd3_db": levels[1], "fundamental_v": fundamental,
            "settle_change_db": change}


def two_tone(time, value, first, second, settle):
    """IM3 in dB: the greater of the products at 2 f1 - f2 and 2 f2 - f1 over the lesser of the two tones, in the
    common period that follows settle seconds. The common period before it must agree within SETTLED_DB."""
    base = math.gcd(int(round(first)), int(round(second)))
    if base <= 0 or abs(first - round(first)) > 1e-6 or abs(second - round(second)) > 1e-6:
        raise ThdError(f"the tones {first:g} and {second:g} Hz have no common period in whole hertz")
    low, high = sorted((int(round(first)) // base, int(round(second)) // base))
    if low == high or 2 * low - high < 1:
        raise ThdError(f"the tones {first:g} and {second:g} Hz put an IM3 product at or below zero")
    found = []
    for start in (settle - 1 / base, settle):
        if start < 0:
            raise ThdError(f"{settle:g} s of settling leave no common period of {1 / base:g} s to compare with")
        spectrum = np.abs(coefficients(time, value, base, start, 2 * high - low))
        tones = min(spectrum[low], spectrum[high])
        if not tones > 0:
            raise ThdError("a tone is zero")
        found.append(20 * math.log10(max(spectrum[2 * low - high], spectrum[2 * high - low], 1e-300) / tones))
    if not abs(found[1] - found[0]) <= SETTLED_DB:
        raise ThdError(f"the two-tone waveform has not settled after {settle:g} s: IM3 moves by "
                       f"{found[1] - found[0]:+.3f} dB from the common period before")
    return found[1]


def fourier_thd_db(text):
    """THD in dB from the `fourier` output of ngspice in a log; exactly one must be there."""
    found = FOURIER_THD.findall(text)
    if len(found) != 1:
        raise ThdError(f"the log holds {len(found)} THD lines of ngspice's fourier, not one")
    try:
        percent = float(found[0])
    except ValueError:
        raise ThdError(f"ngspice's fourier THD is not a number: {found[0]!r}") from None
    if not percent > 0 or not math.isfinite(percent):
        raise ThdError(f"ngspice's fourier THD is {found[0]} %")
    return 20 * math.log10(percent / 100)
