import math
import tomllib

import numpy as np
import pytest
from scipy import optimize

import ideal_ladder
from cliffgm import ROOT, acmeasure, ladder, prototype, spec
from cliffgm.acmeasure import AcMeasureError

LIMITS = {row["name"]: row for row in tomllib.loads((ROOT / "signoff" / "lpf3.limits.toml").read_text())["spec"]}
RIPPLE = 0.28
STOP_EDGE = 1.963e6
HALF = 20 * math.log10(0.5)


def lpf3():
    return prototype.from_spec(spec.load(ROOT / "specs" / "lpf3.yaml"))


def within(name, value):
    row = LIMITS[name]
    return row.get("min", -math.inf) <= value <= row.get("max", math.inf)


def synthetic(edge=1e6, bump=0.1, edge_atten=30.0, peak_atten=35.0, offset=HALF, dip=None):
    """A sweep that is linear in dB over log frequency between its samples, 0 dB at 100 kHz before the offset.

    The gain crosses 0.28 dB below the 100 kHz gain at the geometric mean of its two samples around edge, which is
    edge, and peaks bump above it at 500 kHz. dip is (frequency, gain) of one more passband sample.
    """
    points = [(1e3, 0.0), (1e4, 0.0), (1e5, 0.0), (5e5, bump), (edge / 1.001, -0.18), (edge * 1.001, -0.38),
              (1.5e6, -10.0), (STOP_EDGE, -edge_atten), (2.2267e6, -80.0), (3.7e6, -peak_atten), (1e8, -60.0)]
    if dip:
        points.append(dip)
    points.sort()
    frequency, gain = (np.array(column) for column in zip(*points))
    return frequency, gain + offset


# limits of each figure

@pytest.mark.parametrize("step", [-0.01, 0.01])
@pytest.mark.parametrize("sign", [1, -1])
def test_gain_error_just_inside_and_outside(step, sign):
    limit = LIMITS["gain_error"]["max"]
    frequency, gain = synthetic(offset=HALF + sign * (limit + step))
    found = acmeasure.figures(frequency, gain, HALF, RIPPLE, STOP_EDGE)["gain_error_db"]
    assert found == pytest.approx(limit + step, abs=1e-9)
    assert within("gain_error", found) == (step < 0)


@pytest.mark.parametrize("step", [-0.01, 0.01])
def test_ripple_just_inside_and_outside(step):
    limit = LIMITS["ripple"]["max"]
    frequency, gain = synthetic(bump=limit - RIPPLE + step)
    found = acmeasure.figures(frequency, gain, HALF, RIPPLE, STOP_EDGE)["ripple_db"]
    assert found == pytest.approx(limit + step, abs=1e-9)
    assert within("ripple", found) == (step < 0)


@pytest.mark.parametrize("edge, inside", [(949e3, False), (951e3, True), (1049e3, True), (1051e3, False)])
def test_band_edge_just_inside_and_outside(edge, inside):
    assert LIMITS["band_edge"]["min"] == pytest.approx(950e3) and LIMITS["band_edge"]["max"] == pytest.approx(1050e3)
    frequency, gain = synthetic(edge=edge)
    found = acmeasure.figures(frequency, gain, HALF, RIPPLE, STOP_EDGE)["band_edge_hz"]
    assert found == pytest.approx(edge, rel=1e-9)
    assert within("band_edge", found) == inside


@pytest.mark.parametrize("step", [-0.05, 0.05])
def test_stop_atten_just_inside_and_outside(step):
    limit = LIMITS["stop_atten"]["min"]
    frequency, gain = synthetic(edge_atten=limit + step)
    found = acmeasure.figures(frequency, gain, HALF, RIPPLE, STOP_EDGE)["stop_atten_db"]
    assert found == pytest.approx(limit + step, abs=1e-9)
    assert within("stop_atten", found) == (step > 0)


# greatest and least picks, in both orders

@pytest.mark.parametrize("reverse", [False, True])
def test_band_edge_is_the_highest_of_two_crossings(reverse):
    # a dip to 0.4 dB down at 600 kHz crosses the target twice below the edge at 1 MHz
    frequency, gain = synthetic(bump=0.0, dip=(6e5, HALF - 0.4))
    if reverse:
        frequency, gain = frequency[::-1], gain[::-1]
    assert acmeasure.band_edge(frequency, gain, RIPPLE, STOP_EDGE) == pytest.approx(1e6, rel=1e-9)


def test_band_edge_of_a_sweep_with_the_edge_written_first():
    frequency, gain = synthetic(bump=0.0, dip=(6e5, HALF - 0.4))
    later = frequency > 7e5
    frequency = np.concatenate((frequency[later], frequency[~later]))
    gain = np.concatenate((gain[later], gain[~later]))
    assert acmeasure.band_edge(frequency, gain, RIPPLE, STOP_EDGE) == pytest.approx(1e6, rel=1e-9)


@pytest.mark.parametrize("rising", [False, True])
def test_ripple_with_its_extremes_at_either_end(rising):
    # ends between samples: 10 kHz is halfway from 1 kHz to 100 kHz in log frequency, 1 MHz from 100 kHz to 10 MHz
    frequency, gain = np.array([1e3, 1e5, 1e7]), np.array([0.0, 1.0, 2.0])
    if not rising:
        gain = -gain
    assert acmeasure.ripple(frequency, gain, 1e6, 1e4) == pytest.approx(1.0, abs=1e-12)


@pytest.mark.parametrize("bump_first", [False, True])
def test_ripple_with_the_peak_and_dip_in_either_order(bump_first):
    frequency = np.array([1e3, 1e4, 2e4, 5e4, 1e5, 1e6, 1e7])
    peak, dip = (0.3, -0.2) if bump_first else (-0.2, 0.3)
    gain = np.array([0.0, 0.0, peak, dip, 0.0, 0.0, 0.0])
    assert acmeasure.ripple(frequency, gain, 1e6) == pytest.approx(0.5, abs=1e-12)


@pytest.mark.parametrize("edge_atten, peak_atten", [(26.0, 29.0), (29.0, 26.0)])
def test_stop_atten_takes_the_higher_of_edge_and_peak(edge_atten, peak_atten):
    frequency, gain = synthetic(edge_atten=edge_atten, peak_atten=peak_atten)
    assert acmeasure.stop_atten(frequency, gain, STOP_EDGE) == pytest.approx(26.0, abs=1e-9)


def test_stop_atten_takes_the_interpolated_edge_and_the_far_end():
    frequency = np.array([1e4, 1e5, 1.9e6, 2e6, 3.7e6, 1e8])
    gain = np.array([0.0, 0.0, -20.0, -40.0, -35.0, -40.0])
    share = math.log(STOP_EDGE / 1.9e6) / math.log(2e6 / 1.9e6)
    assert acmeasure.stop_atten(frequency, gain, STOP_EDGE) == pytest.approx(20 + 20 * share, abs=1e-9)
    # a feedthrough that rises toward 100 MHz, read between samples at 50 MHz
    gain[-1] = -30.0
    assert acmeasure.stop_atten(frequency, gain, STOP_EDGE, stop_hz=5e7) == pytest.approx(
        35 - 5 * math.log(5e7 / 3.7e6) / math.log(1e8 / 3.7e6), abs=1e-9)


# inputs that must fail

def test_no_crossing_below_the_stop_edge_fails():
    # the gain reaches 0.28 dB under its 100 kHz value just above the stop edge
    frequency = np.array([1e3, 1e5, STOP_EDGE / 1.001, STOP_EDGE * 1.001, 1e8])
    gain = np.array([0.0, 0.0, -0.2699, -0.29, -60.0]) + HALF
    with pytest.raises(AcMeasureError, match="nowhere 0.28 dB below"):
        acmeasure.band_edge(frequency, gain, RIPPLE, STOP_EDGE)


FILES = {
    "missing": (None, "no readable sweep"),
    "empty": ("", "holds no sweep"),
    "garbled": (" 1e3 -6.02\n 1e4 -6.o2\n", "line 2 is not numeric"),
    "complex": (" 1e3 -6.02 0.1\n 1e4 -6.02 0.1\n", "line 1 holds 3 fields"),
    "nan": (" 1e3 -6.02\n 1e4 nan\n", "gain of nan at row 2"),
    "inf": (" 1e3 -inf\n 1e4 -6.02\n", "gain of -inf"),
    "repeat": (" 1e3 -6.02\n 1e4 -6.02\n 1e4 -6.03\n", "10000 Hz twice with unequal gains"),
    "zero": (" 0 -6.02\n 1e4 -6.02\n", "frequency of 0 Hz"),
    "one point": (" 1e4 -6.02\n 1e4 -6.02\n", "holds 1 frequency"),
}


@pytest.mark.parametrize("name", FILES)
def test_a_bad_sweep_file_fails(name, tmp_path):
    text, message = FILES[name]
    path = tmp_path / "gain.txt"
    if text is not None:
        path.write_text(text)
    with pytest.raises(AcMeasureError, match=message):
        acmeasure.read_sweep(path)


def test_appended_sweeps_are_merged(tmp_path):
    path = tmp_path / "gain.txt"
    path.write_text(" 1e3 -6.0\n 1e4 -6.1\n 1e5 -6.2\n 3e4 -6.15\n 1e4 -6.1\n")
    frequency, gain = acmeasure.read_sweep(path)
    assert list(frequency) == [1e3, 1e4, 3e4, 1e5] and list(gain) == [-6.0, -6.1, -6.15, -6.2]


def test_a_sweep_short_of_100_mhz_fails():
    frequency, gain = synthetic()
    with pytest.raises(AcMeasureError, match="short of 10000 to 1e"):
        acmeasure.figures(frequency[:-1], gain[:-1], HALF, RIPPLE, STOP_EDGE)


@pytest.mark.parametrize("call, message", [
    (lambda f, g: acmeasure.gain_at(f, g, 2e8), "short of 2e"),
    (lambda f, g: acmeasure.ripple(f, g, 1e6, 500.0), "short of 500 "),
    (lambda f, g: acmeasure.band_edge(f[3:], g[3:], RIPPLE, STOP_EDGE), "short of 100000 "),
    (lambda f, g: acmeasure.stop_atten(f, g, STOP_EDGE, stop_hz=2e8), "short of 100000 to 2e"),
    (lambda f, g: acmeasure.merge(f, g[:-1]), "frequencies against"),
    (lambda f, g: acmeasure.merge(["1e3", "x"], [0.0, 0.0]), "not numeric"),
    (lambda f, g: acmeasure.merge([], []), "is empty"),
    (lambda f, g: acmeasure.band_edge(f, g, math.nan, STOP_EDGE), "ripple is nan"),
    (lambda f, g: acmeasure.figures(f, g, math.nan, RIPPLE, STOP_EDGE), "prototype gain is nan"),
])
def test_a_figure_outside_its_sweep_or_inputs_fails(call, message):
    frequency, gain = synthetic()
    with pytest.raises(AcMeasureError, match=message):
        call(frequency, gain)


def test_prototype_gain_at_100_khz():
    ladder_ = lpf3()
    assert acmeasure.prototype_gain_db(ladder_, 1e6) == pytest.approx(
        20 * math.log10(abs(ladder_.response(0.1)[0])), abs=1e-12)
    assert acmeasure.prototype_gain_db(ladder_, 1e6, at=10.0) == pytest.approx(HALF, abs=1e-6)
    with pytest.raises(AcMeasureError, match="band edge is 0"):
        acmeasure.prototype_gain_db(ladder_, 0)


# the second simulation: the ideal gm-C ladder in ngspice

def hand_figures(ladder_, band_edge=1e6):
    """The rows of the exact prototype at a band edge, by root finding on its response."""
    def gain(hz):
        return 20 * math.log10(abs(ladder_.response(hz / band_edge)[0]))
    reference = gain(1e5)
    edge = optimize.brentq(lambda hz: gain(hz) - reference + RIPPLE, 0.95 * band_edge, 1.2 * band_edge, xtol=1e-3)
    # the equiripple passband peaks at 0.5, and the stopband at 28 dB under it
    return {"gain_error_db": 0.0, "ripple_db": HALF - gain(edge), "band_edge_hz": edge,
            "stop_atten_db": reference - HALF + ladder_.attenuation}


def ladder_sweeps(band_edge, stop_edge):
    near_edge = f"lin 301 {0.8 * band_edge} {1.1 * band_edge}"
    near_stop = f"lin 121 {stop_edge - 0.06 * band_edge} {stop_edge + 0.06 * band_edge}"
    return ["dec 100 1e3 1e8", near_edge, near_stop]


@pytest.fixture(scope="module")
def nominal(tmp_path_factory):
    ladder_ = lpf3()
    stop_edge = ladder_.stop_edge * 1e6
    path = ideal_ladder.run(ladder_, ladder.connections(ladder_), tmp_path_factory.mktemp("nominal"),
                            ladder_sweeps(1e6, stop_edge))
    frequency, gain = acmeasure.read_sweep(path)
    found = acmeasure.figures(frequency, gain, acmeasure.prototype_gain_db(ladder_, 1e6), RIPPLE, stop_edge)
    return ladder_, frequency, gain, found


def test_ideal_ladder_sweep_is_merged(nominal):
    _, frequency, _, _ = nominal
    # 501 + 301 + 121 samples, 1 MHz in both the dec and the first lin sweep
    assert len(frequency) == 922 and frequency[0] == 1e3 and frequency[-1] == 1e8


def test_ideal_ladder_against_the_hand_figures(nominal):
    ladder_, _, _, found = nominal
    hand = hand_figures(ladder_)
    assert set(found) == set(hand)
    assert found["band_edge_hz"] == pytest.approx(hand["band_edge_hz"], abs=5.0)
    assert found["ripple_db"] == pytest.approx(hand["ripple_db"], abs=1e-4)
    assert found["stop_atten_db"] == pytest.approx(hand["stop_atten_db"], abs=1e-4)
    assert found["gain_error_db"] < 1e-4


def test_ideal_ladder_stop_atten_and_gain_error(nominal):
    _, _, _, found = nominal
    assert found["stop_atten_db"] == pytest.approx(28.0, abs=0.1)
    assert found["gain_error_db"] < 0.01


@pytest.mark.xfail(strict=True, reason="the rows measure from the gain at 100 kHz, 0.022 dB under the passband "
                                       "maximum, so the exact prototype has its edge 0.38 % above 1 MHz")
def test_ideal_ladder_band_edge_within_0_2_percent_of_1_mhz(nominal):
    assert nominal[3]["band_edge_hz"] == pytest.approx(1e6, rel=2e-3)


@pytest.mark.xfail(strict=True, reason="the ripple runs from the passband maximum down to 0.28 dB under the 100 kHz "
                                       "gain, which is 0.022 dB under that maximum, so the exact prototype gives "
                                       "0.302 dB")
def test_ideal_ladder_ripple_within_0_01_db_of_0_28(nominal):
    assert nominal[3]["ripple_db"] == pytest.approx(0.28, abs=0.01)


def test_ideal_ladder_against_scipy_on_the_same_frequencies(nominal):
    ladder_, frequency, gain, found = nominal
    exact = 20 * np.log10(np.abs(ladder_.response(frequency / 1e6)))
    scipy_found = acmeasure.figures(frequency, exact, acmeasure.prototype_gain_db(ladder_, 1e6), RIPPLE,
                                    ladder_.stop_edge * 1e6)
    assert scipy_found["gain_error_db"] == pytest.approx(0.0, abs=1e-12)
    assert found["band_edge_hz"] == pytest.approx(scipy_found["band_edge_hz"], abs=1.0)
    for name in ("gain_error_db", "ripple_db", "stop_atten_db"):
        assert found[name] == pytest.approx(scipy_found[name], abs=1e-4)


def test_ideal_ladder_with_a_swapped_edge(nominal):
    ladder_, frequency, gain, found = nominal
    band_edge, stop_edge = 1e6, ladder_.stop_edge * 1e6
    with pytest.raises(AcMeasureError, match="nowhere"):
        acmeasure.band_edge(frequency, gain, RIPPLE, band_edge)
    assert found["stop_atten_db"] - acmeasure.stop_atten(frequency, gain, band_edge) > 27
    assert acmeasure.ripple(frequency, gain, stop_edge) - found["ripple_db"] > 27


def test_ideal_ladder_with_every_gm_doubled(tmp_path):
    ladder_ = lpf3()
    stop_edge = ladder_.stop_edge * 1e6
    path = ideal_ladder.run(ladder_, ladder.connections(ladder_), tmp_path, ladder_sweeps(2e6, 2 * stop_edge),
                            gm=2 * ideal_ladder.GM, capacitor_gm=ideal_ladder.GM)
    frequency, gain = acmeasure.read_sweep(path)
    # with the stop edge of the specification the band edge lies above it, so no figure is given
    with pytest.raises(AcMeasureError, match="nowhere"):
        acmeasure.figures(frequency, gain, acmeasure.prototype_gain_db(ladder_, 1e6), RIPPLE, stop_edge)
    found = acmeasure.band_edge(frequency, gain, RIPPLE, 2 * stop_edge)
    assert found == pytest.approx(hand_figures(ladder_, 2e6)["band_edge_hz"], abs=5.0)
    assert not within("band_edge", found)
