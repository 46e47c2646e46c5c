import math

import numpy as np
import pytest
from scipy import signal

from cliffgm import ROOT, prototype, spec


def butterworth_g(order):
    return [2 * math.sin((2 * k - 1) * math.pi / (2 * order)) for k in range(1, order + 1)]


def chebyshev_g(order, ripple):
    beta = math.log(1 / math.tanh(ripple / 17.37))
    gamma = math.sinh(beta / (2 * order))
    a = [math.sin((2 * k - 1) * math.pi / (2 * order)) for k in range(1, order + 1)]
    b = [gamma ** 2 + math.sin(k * math.pi / order) ** 2 for k in range(1, order + 1)]
    g = [2 * a[0] / gamma]
    for k in range(2, order + 1):
        g.append(4 * a[k - 2] * a[k - 1] / (b[k - 2] * g[-1]))
    return g


def ladder_g(ladder):
    return [value for name, value in ladder.elements() if name[0] == "l" or int(name[1:]) % 2 == 1]


@pytest.mark.parametrize("order", [2, 3, 4, 5, 6, 7])
def test_butterworth_against_the_closed_form(order):
    ladder = prototype.synthesize("butterworth", order)
    assert ladder_g(ladder) == pytest.approx(butterworth_g(order), rel=1e-9)
    assert ladder.bridge == (0.0,) * (order // 2)
    assert ladder.stop_edge is None


@pytest.mark.parametrize("order, ripple", [(3, 0.5), (5, 0.1), (7, 1.0), (3, 0.28)])
def test_chebyshev_against_the_recursion(order, ripple):
    ladder = prototype.synthesize("chebyshev", order, ripple)
    # 17.37 of the tables stands for 40 / ln 10 = 17.3718, which moves g by about 1e-5
    assert ladder_g(ladder) == pytest.approx(chebyshev_g(order, ripple), rel=2e-4)


@pytest.mark.parametrize("order", [3, 5, 7])
def test_elliptic_response_against_scipy(order):
    ladder = prototype.synthesize("elliptic", order, 0.28, 28)
    zeros, poles, gain = signal.ellipap(order, 0.28, 28)
    w = np.logspace(-2, 1, 200)
    _, reference = signal.freqs_zpk(zeros, poles, gain, w)
    found = ladder.response(w)
    assert np.max(np.abs(20 * np.log10(np.abs(found) / (0.5 * np.abs(reference))))) < 1e-6
    assert sorted(ladder.zeros) == pytest.approx(sorted(zeros.imag[zeros.imag > 0]), rel=1e-9)
    assert all(value > 0 for _, value in ladder.elements())


def test_response_of_a_changed_element_differs():
    ladder = prototype.synthesize("elliptic", 3, 0.28, 28)
    changed = prototype.Prototype(**{**ladder.__dict__, "bridge": (ladder.bridge[0] * 1.01,)})
    w = np.logspace(-2, 1, 200)
    assert np.max(np.abs(20 * np.log10(np.abs(changed.response(w) / ladder.response(w))))) > 0.05


def test_passband_gain_is_half():
    for ladder in (prototype.synthesize("butterworth", 4), prototype.synthesize("elliptic", 5, 0.28, 28)):
        assert abs(ladder.response(1e-4)[0]) == pytest.approx(0.5, rel=1e-6)


def test_band_edge_is_scipys_passband_edge():
    elliptic = prototype.synthesize("elliptic", 3, 0.28, 28)
    assert 20 * math.log10(abs(elliptic.response(1.0)[0]) / 0.5) == pytest.approx(-0.28, abs=1e-6)
    butterworth = prototype.synthesize("butterworth", 3)
    assert 20 * math.log10(abs(butterworth.response(1.0)[0]) / 0.5) == pytest.approx(-3.0103, abs=1e-4)


def test_lpf3_elements():
    ladder = prototype.from_spec(spec.load(ROOT / "specs" / "lpf3.yaml"))
    assert (ladder.kind, ladder.order) == ("elliptic", 3)
    assert ladder.shunt == pytest.approx((1.1967, 1.1967), abs=5e-5)
    assert ladder.series == pytest.approx((0.9550,), abs=5e-5)
    assert ladder.bridge == pytest.approx((0.2112,), abs=5e-5)
    assert ladder.zeros == pytest.approx((2.2267,), abs=5e-5)
    # the degree equation gives 1.96319, which is 1.963 to four digits
    assert ladder.stop_edge == pytest.approx(1.963, abs=5e-4)


@pytest.mark.parametrize("order", [3, 5, 7])
def test_stop_edge_is_where_the_gain_reaches_the_attenuation(order):
    ripple, attenuation = 0.28, 28
    edge = prototype.stop_edge(order, ripple, attenuation)
    zeros, poles, gain = signal.ellipap(order, ripple, attenuation)
    w = np.linspace(1.0, edge * 1.5, 200001)
    _, response = signal.freqs_zpk(zeros, poles, gain, w)
    first = w[np.argmax(20 * np.log10(np.abs(response)) <= -attenuation)]
    assert first == pytest.approx(edge, rel=1e-4)


@pytest.mark.parametrize("kind, order, ripple, attenuation, key", [
    ("elliptic", 4, 0.28, 28, "order"),
    ("chebyshev", 4, 0.5, None, "order"),
    ("butterworth", 1, None, None, "order"),
    ("butterworth", 8, None, None, "order"),
    ("elliptic", 1, 0.28, 28, "order"),
    ("elliptic", 9, 0.28, 28, "order"),
    ("chebyshev", 3, 0.0, None, "ripple"),
    ("elliptic", 3, 0.0, 28, "ripple"),
    ("elliptic", 3, 0.28, 0.2, "attenuation"),
    ("elliptic", 3, 0.28, 0.28, "attenuation"),
    ("elliptic", 3, 0.28, None, "attenuation"),
    ("butterworth", 3, 0.28, None, "ripple"),
    ("nokind", 3, None, None, "type"),
])
def test_refused_inputs_name_the_key(kind, order, ripple, attenuation, key):
    with pytest.raises(prototype.PrototypeError, match=rf"^{key}:"):
        prototype.synthesize(kind, order, ripple, attenuation)


def test_prototype_error_is_a_value_error():
    assert issubclass(prototype.PrototypeError, ValueError)


def test_from_spec_of_a_spec_object():
    specification = spec.load(ROOT / "tests" / "cases" / "spec" / "butterworth.yaml")
    ladder = prototype.from_spec(specification)
    assert ladder.order == specification.order
    assert ladder_g(ladder) == pytest.approx(butterworth_g(specification.order), rel=1e-9)
