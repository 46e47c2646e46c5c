import itertools
from dataclasses import dataclass

import numpy as np
from numpy.polynomial import polynomial as poly
from scipy import optimize, signal, special

KINDS = ("butterworth", "chebyshev", "elliptic")
ORDERS = (2, 7)
# a remainder of a division that should be exact, relative to the largest coefficient
EXACT = 1e-7
# the source and load conductance left at the end of the expansion must be 1 to this share
TERMINATION = 1e-6


class PrototypeError(ValueError):
    pass


@dataclass(frozen=True)
class Prototype:
    """A doubly and equally terminated LC ladder (R = 1, band edge 1 rad/s) with a shunt capacitor first.

    shunt holds c1, c3, ..., series l2, l4, ..., and bridge the capacitor across each series inductor (0.0 where the
    ladder is all-pole). zeros are the transmission zeros in rad/s, in the order of the series branches.
    """
    kind: str
    order: int
    ripple: float | None
    attenuation: float | None
    shunt: tuple
    series: tuple
    bridge: tuple
    zeros: tuple
    stop_edge: float | None

    def elements(self):
        """(name, value) of every element in ladder order: c1, l2 and c2, c3, ..."""
        found = []
        for index in range(self.order):
            number = index + 1
            if index % 2 == 0:
                found.append((f"c{number}", self.shunt[index // 2]))
            else:
                found.append((f"l{number}", self.series[index // 2]))
                found.append((f"c{number}", self.bridge[index // 2]))
        return found

    def response(self, w):
        return response(self, w)


def response(prototype, w):
    """V_out / V_source of the ladder between a source and a load of 1 ohm, by its ABCD chain (0.5 in the passband)."""
    w = np.atleast_1d(np.asarray(w, float))
    s = 1j * w
    one, zero = np.ones_like(s), np.zeros_like(s)
    a, b, c, d = one, one, zero, one
    for index in range(prototype.order):
        if index % 2 == 0:
            admittance = s * prototype.shunt[index // 2]
            a, b, c, d = a + b * admittance, b, c + d * admittance, d
        else:
            inductance, bridge = prototype.series[index // 2], prototype.bridge[index // 2]
            impedance = 1 / (1 / (s * inductance) + s * bridge)
            a, b, c, d = a, a * impedance + b, c, c * impedance + d
    return 1 / (a + b)


def _check(kind, order, ripple, attenuation):
    if kind not in KINDS:
        raise PrototypeError(f"type: {kind!r} is not one of {', '.join(KINDS)}")
    if isinstance(order, bool) or not isinstance(order, int):
        raise PrototypeError(f"order: {order!r} is not a whole number")
    if not ORDERS[0] <= order <= ORDERS[1]:
        raise PrototypeError(f"order: {order} is outside {ORDERS[0]} to {ORDERS[1]}")
    if kind != "butterworth" and order % 2 == 0:
        raise PrototypeError(f"order: an even {kind} ladder of order {order} cannot be equally terminated, "
                             "take an odd order")
    if kind == "butterworth":
        if ripple is not None or attenuation is not None:
            raise PrototypeError("ripple: a butterworth ladder takes no ripple or attenuation")
        return
    if ripple is None or not np.isfinite(ripple) or ripple <= 0:
        raise PrototypeError(f"ripple: {ripple!r} dB is not above 0 dB")
    if kind == "elliptic":
        if attenuation is None or not np.isfinite(attenuation) or attenuation <= ripple:
            raise PrototypeError(f"attenuation: {attenuation!r} dB is not above the ripple of {ripple!r} dB")
    elif attenuation is not None:
        raise PrototypeError("attenuation: a chebyshev ladder takes no attenuation")


def analog(kind, order, ripple=None, attenuation=None):
    """(zeros, poles, gain) of scipy's normalized lowpass, its passband maximum at 1."""
    _check(kind, order, ripple, attenuation)
    if kind == "butterworth":
        return signal.buttap(order)
    if kind == "chebyshev":
        return signal.cheb1ap(order, ripple)
    return signal.ellipap(order, ripple, attenuation)


def stop_edge(order, ripple, attenuation):
    """The stopband edge of an elliptic lowpass, 1 / k, from the degree equation
    order = K(k) K'(k1) / (K'(k) K(k1)) with k1 = eps / sqrt(10^(attenuation/10) - 1)."""
    _check("elliptic", order, ripple, attenuation)
    k1 = np.sqrt((10 ** (ripple / 10) - 1) / (10 ** (attenuation / 10) - 1))

    def degree(k):
        return (special.ellipk(k * k) * special.ellipk(1 - k1 * k1)
                / (special.ellipk(1 - k * k) * special.ellipk(k1 * k1)) - order)
    return float(1 / optimize.brentq(degree, 1e-12, 1 - 1e-12, xtol=1e-15, rtol=1e-14))


def _real(coefficients):
    return np.real_if_close(np.asarray(coefficients), tol=1e6).real


def _trim(coefficients):
    coefficients = np.asarray(coefficients, float)
    scale = np.max(np.abs(coefficients)) if coefficients.size else 0.0
    keep = len(coefficients)
    while keep > 1 and abs(coefficients[keep - 1]) <= EXACT * scale:
        keep -= 1
    return coefficients[:keep]


def _divide(numerator, factor, what):
    quotient, remainder = poly.polydiv(numerator, factor)
    scale = np.max(np.abs(numerator))
    if np.max(np.abs(remainder)) > EXACT * scale:
        raise PrototypeError(f"order: the expansion left a remainder in {what}, the ladder is not realizable")
    return _trim(quotient)


def _evaluate(coefficients, s):
    return poly.polyval(s, coefficients)


def _positive(value, name):
    if not np.isfinite(value) or value <= 0:
        raise PrototypeError(f"order: the expansion gives {name} = {value:g}, the ladder is not realizable")
    return float(value)


def synthesize(kind, order, ripple=None, attenuation=None):
    """The ladder of scipy's lowpass, expanded from its input admittance Y = (D + F) / (D - F), where S21 = N / D and
    F(s) F(-s) = D(s) D(-s) - N(s) N(-s) (Belevitch), F monic."""
    zeros, poles, gain = analog(kind, order, ripple, attenuation)
    denominator = _real(poly.polyfromroots(poles))
    numerator = _real(gain * poly.polyfromroots(zeros)) if len(zeros) else np.array([float(gain)])
    characteristic = _characteristic(denominator, numerator, order)
    admittance = (poly.polyadd(denominator, characteristic), _trim(poly.polysub(denominator, characteristic)))
    finite = sorted(float(abs(zero.imag)) for zero in zeros if zero.imag > 0)
    for placed in _placements(finite, order):
        try:
            return _expand(kind, order, ripple, attenuation, admittance, placed)
        except PrototypeError:
            continue
    raise PrototypeError(f"order: no order of the transmission zeros of the {kind} ladder of order {order} "
                         "gives positive elements")


def _mirror(coefficients):
    return coefficients * (-1.0) ** np.arange(len(coefficients))


def _characteristic(denominator, numerator, order):
    """F, the monic square root of (-1)^n F(s) F(-s).

    Every reflection zero of these lowpass types lies on the jw axis, so F is even or odd and F(-s) = (-1)^n F(s).
    The root is taken from the highest coefficient down, and the lower half of the square must then agree.
    """
    product = poly.polysub(poly.polymul(denominator, _mirror(denominator)), poly.polymul(numerator, _mirror(numerator)))
    square = np.zeros(2 * order + 1)
    square[:len(product)] = (-1.0) ** order * product[:2 * order + 1]
    square /= square[-1]
    root = np.zeros(order + 1)
    root[order] = 1.0
    for power in range(order - 1, -1, -1):
        known = sum(root[i] * root[order + power - i] for i in range(power + 1, order + 1) if order + power - i > power)
        root[power] = (square[order + power] - known) / 2
    check = poly.polymul(root, root)
    if np.max(np.abs(check - square)) > EXACT * np.max(np.abs(square)):
        raise PrototypeError(f"order: the characteristic function of order {order} has reflection zeros off the jw "
                             "axis")
    return root * denominator[-1]


def _placements(finite, order):
    """Orders of the finite zeros over the series branches, the lowest zero in the middle branch first."""
    if not finite:
        return [[]]
    branches = (order - 1) // 2
    if len(finite) != branches:
        raise PrototypeError(f"order: {len(finite)} finite zeros for {branches} series branches")
    centre = (branches - 1) // 2
    slots = sorted(range(branches), key=lambda slot: (abs(slot - centre), slot))
    first = [None] * branches
    for zero, slot in zip(finite, slots):
        first[slot] = zero
    others = [list(each) for each in itertools.permutations(finite) if list(each) != first]
    return [first] + others


def _expand(kind, order, ripple, attenuation, admittance, zeros):
    """The elements from the admittance looking into c1, a shunt capacitor, then a series branch, and so on."""
    numerator, denominator = admittance
    shunt, series, bridge = [], [], []
    index = 0
    while index < order:
        number = index + 1
        branch = index // 2
        if index % 2 == 0 and branch < len(zeros):
            # partial removal of the shunt capacitor leaves an admittance that vanishes at the zero
            zero = zeros[branch]
            s = 1j * zero
            capacitance = _positive((_evaluate(numerator, s) / _evaluate(denominator, s) / s).real, f"c{number}")
            resonance = np.array([zero * zero, 0.0, 1.0])
            rest = poly.polysub(numerator, poly.polymul([0.0, capacitance], denominator))
            quotient = _divide(rest, resonance, f"c{number}")

            # the impedance denominator / (resonance quotient) has its pole pair there: a series parallel LC
            residue = _positive((_evaluate(denominator, s) / (2 * s * _evaluate(quotient, s))).real,
                                f"the branch of l{number + 1}")
            rest = poly.polysub(denominator, poly.polymul([0.0, 2 * residue], quotient))
            remainder = _divide(rest, resonance, f"l{number + 1}")
            shunt.append(capacitance)
            bridge.append(float(1 / (2 * residue)))
            series.append(float(2 * residue / (zero * zero)))
            numerator, denominator = quotient, remainder
            index += 2
            continue

        # full removal of the pole at infinity, then the rest is inverted
        value, numerator = _pole_at_infinity(numerator, denominator, f"{'c' if index % 2 == 0 else 'l'}{number}")
        if index % 2 == 0:
            shunt.append(value)
        else:
            series.append(value)
            bridge.append(0.0)
        numerator, denominator = denominator, numerator
        index += 1

    # the load conductance (odd order) or resistance (even order) is left, and both must be 1
    numerator, denominator = _trim(numerator), _trim(denominator)
    if len(numerator) != 1 or len(denominator) != 1:
        raise PrototypeError(f"order: the expansion of order {order} leaves a remainder of degree "
                             f"{len(numerator) - 1} over {len(denominator) - 1}")
    load = numerator[0] / denominator[0]
    if abs(load - 1) > TERMINATION:
        raise PrototypeError(f"order: the expansion ends on a termination of {load:.6g}, not 1")

    edge = stop_edge(order, ripple, attenuation) if kind == "elliptic" else None
    return Prototype(kind, order, ripple, attenuation, tuple(shunt), tuple(series), tuple(bridge),
                     tuple(float(zero) for zero in zeros), edge)


def _pole_at_infinity(numerator, denominator, name):
    """The element s x of a full removal of the pole at infinity, and the numerator of the rest."""
    numerator, denominator = _trim(numerator), _trim(denominator)
    if len(numerator) != len(denominator) + 1:
        raise PrototypeError(f"order: no pole at infinity for {name}, the ladder is not realizable")
    value = _positive(numerator[-1] / denominator[-1], name)
    rest = _trim(poly.polysub(numerator, poly.polymul([0.0, value], denominator)))
    return value, rest[:len(denominator)] if len(rest) > len(denominator) else rest


def from_spec(specification):
    return synthesize(specification.type, specification.order, specification.ripple, specification.attenuation)


def record(prototype):
    return {"kind": prototype.kind, "order": prototype.order, "ripple": prototype.ripple,
            "attenuation": prototype.attenuation, "shunt": list(prototype.shunt), "series": list(prototype.series),
            "bridge": list(prototype.bridge), "zeros": list(prototype.zeros), "stop_edge": prototype.stop_edge}
