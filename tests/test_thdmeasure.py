import math

import numpy as np
import pytest

from cliffgm import spice, thdmeasure
from cliffgm.thdmeasure import ThdError

FREQUENCY = 100e3
STEPS = 125


def waveform(levels, periods=3, frequency=FREQUENCY, extra=None):
    """Time points of a transient (125 a period, slightly uneven as a simulator's are) and a tone with harmonics of
    the given amplitudes, the fundamental at 50 mV."""
    count = periods * STEPS
    time = (np.arange(count + 1) + 0.2 * np.sin(np.arange(count + 1))) / (STEPS * frequency)
    time[0], time[-1] = 0.0, periods / frequency
    value = 0.05 * np.sin(2 * math.pi * frequency * time)
    for order, level in levels.items():
        value += level * np.sin(2 * math.pi * order * frequency * time + 0.3 * order)
    if extra is not None:
        value += extra(time)
    return time, value


def write(path, time, columns, names):
    lines = ["time " + " ".join(names)]
    lines += [" ".join(f"{number:.10e}" for number in row) for row in zip(time, *columns)]
    path.write_text("\n".join(lines) + "\n")


@pytest.mark.parametrize("target", [-39.9, -40.1])
def test_a_third_harmonic_just_past_the_row_on_either_side(target):
    time, value = waveform({3: 0.05 * 10 ** (target / 20)})
    figures = thdmeasure.single_tone(time, value, FREQUENCY, 2)
    assert figures["thd_db"] == pytest.approx(target, abs=0.01)
    assert (figures["thd_db"] > -40) == (target > -40)


def test_the_harmonics_are_summed_as_powers():
    time, value = waveform({2: 0.05e-3, 3: 0.1e-3, 5: 0.02e-3})
    figures = thdmeasure.single_tone(time, value, FREQUENCY, 2)
    expected = 20 * math.log10(math.sqrt(0.05 ** 2 + 0.1 ** 2 + 0.02 ** 2) * 1e-3 / 0.05)
    assert figures["thd_db"] == pytest.approx(expected, abs=0.01)
    assert figures["hd2_db"] == pytest.approx(20 * math.log10(1e-3), abs=0.01)
    assert figures["hd3_db"] == pytest.approx(20 * math.log10(2e-3), abs=0.01)
    assert figures["fundamental_v"] == pytest.approx(0.05, rel=1e-4)


def test_the_sixth_harmonic_is_left_out():
    time, value = waveform({3: 0.05e-3, 6: 5e-3})
    assert thdmeasure.single_tone(time, value, FREQUENCY, 2)["thd_db"] == pytest.approx(-60, abs=0.01)


def test_a_decaying_start_that_has_not_settled_fails():
    tail = lambda time: 0.02 * np.exp(-time / 8e-6) * np.sin(2 * math.pi * 730e3 * time)
    time, value = waveform({3: 0.05e-3}, extra=tail)
    with pytest.raises(ThdError, match="has not settled after 2 periods"):
        thdmeasure.single_tone(time, value, FREQUENCY, 2)


def test_a_fundamental_still_growing_fails():
    grow = lambda time: 0.0002 * time * FREQUENCY * np.sin(2 * math.pi * FREQUENCY * time)
    time, value = waveform({3: 0.05e-3}, extra=grow)
    with pytest.raises(ThdError, match="fundamental"):
        thdmeasure.single_tone(time, value, FREQUENCY, 2)


def test_a_waveform_short_of_its_window_fails():
    time, value = waveform({3: 0.05e-3}, periods=2)
    with pytest.raises(ThdError, match="does not hold the window"):
        thdmeasure.single_tone(time, value, FREQUENCY, 2)


def test_too_few_time_points_fail():
    time, value = waveform({3: 0.05e-3})
    keep = np.unique(np.r_[np.arange(0, len(time), 4), len(time) - 1])
    with pytest.raises(ThdError, match="fewer than"):
        thdmeasure.single_tone(time[keep], value[keep], FREQUENCY, 2)


def test_no_settling_period_fails():
    time, value = waveform({3: 0.05e-3})
    with pytest.raises(ThdError, match="no period to compare"):
        thdmeasure.single_tone(time, value, FREQUENCY, 0)


def test_no_harmonics_fail():
    time, value = waveform({})
    spectrum = np.zeros(6, complex)
    spectrum[1] = 0.05
    with pytest.raises(ThdError, match="harmonics are all zero"):
        thdmeasure.distortion(spectrum)


@pytest.mark.parametrize("low, high", [(0.2e-3, 0.1e-3), (0.1e-3, 0.2e-3)])
def test_two_tones_give_the_greater_product_over_the_lesser_tone(low, high):
    first, second = 100e3, 120e3
    common = 1 / 20e3
    time = np.linspace(0, 3 * common, 3 * 600 + 1)
    value = (0.025 * np.sin(2 * math.pi * first * time) + 0.02 * np.sin(2 * math.pi * second * time)
             + low * np.sin(2 * math.pi * 80e3 * time) + high * np.sin(2 * math.pi * 140e3 * time))
    assert thdmeasure.two_tone(time, value, first, second, common) == pytest.approx(
        20 * math.log10(0.2e-3 / 0.02), abs=0.01)
    assert thdmeasure.two_tone(time, value, second, first, common) == pytest.approx(
        20 * math.log10(0.2e-3 / 0.02), abs=0.01)


def test_two_tones_without_room_before_the_window_fail():
    time = np.linspace(0, 1e-4, 1001)
    value = np.sin(2 * math.pi * 100e3 * time) + np.sin(2 * math.pi * 120e3 * time)
    with pytest.raises(ThdError, match="leave no common period"):
        thdmeasure.two_tone(time, value, 100e3, 120e3, 2e-5)


def test_the_waveform_file_is_read(tmp_path):
    time, value = waveform({3: 0.05e-3})
    write(tmp_path / "thd.txt", time, [value], ["vd"])
    found, vectors = thdmeasure.read_waveform(tmp_path / "thd.txt", ["vd"])
    assert np.allclose(found, time) and np.allclose(vectors["vd"], value)


@pytest.mark.parametrize("damage, match", [
    (lambda text: "", "does not name the columns"),
    (lambda text: text.replace("time vd", "time vc"), "does not name the columns"),
    (lambda text: text.replace("e-", "x-", 1).replace("time vx-", "time vd"), "is garbled"),
    (lambda text: text + "1.0 2.0 3.0\n", "holds 3 values, not 2"),
    (lambda text: "\n".join(text.splitlines()[:2]) + "\n", "holds 1 samples"),
    (lambda text: text + "1.0e-9 0.0\n", "runs backwards"),
    (lambda text: text + text.splitlines()[-1] + "\n", "does not rise"),
    (lambda text: text + "1.0 nan\n", "finite ones"),
])
def test_a_garbled_waveform_fails(tmp_path, damage, match):
    time, value = waveform({3: 0.05e-3})
    path = tmp_path / "thd.txt"
    write(path, time, [value], ["vd"])
    path.write_text(damage(path.read_text()))
    with pytest.raises(ThdError, match=match):
        thdmeasure.read_waveform(path, ["vd"])


def test_a_missing_waveform_fails(tmp_path):
    with pytest.raises(ThdError, match="no readable waveform"):
        thdmeasure.read_waveform(tmp_path / "thd.txt", ["vd"])


def test_the_fourier_line_of_ngspice_is_read():
    text = "Fourier analysis for vd:\n  No. Harmonics: 6, THD: 0.1 %, Gridsize: 200, Interpolation Degree: 1\n"
    assert thdmeasure.fourier_thd_db(text) == pytest.approx(-60)


@pytest.mark.parametrize("text", ["no fourier here", "THD: 0.1 %\nTHD: 0.2 %", "THD: 0 %", "THD: 1.2.3 %"])
def test_a_missing_or_garbled_fourier_line_fails(text):
    with pytest.raises(ThdError):
        thdmeasure.fourier_thd_db(text)


HAND_DECK = """* cubic source of known distortion
vin in 0 sin(0 {amplitude} {frequency})
bout out 0 v = {linear} * v(in) + {cubic} * v(in) * v(in) * v(in)
rout out 0 1k
.control
tran {step} {stop} 0 {step}
let vd = v(out)
set wr_singlescale
set wr_vecnames
wrdata hand.txt vd
set nfreqs=6
fourier {frequency} vd
.endc
.end
"""


def test_a_cubic_source_against_its_closed_form_and_ngspice_fourier(tmp_path):
    amplitude, linear, cubic = 0.05, 0.5, 2.0
    deck = HAND_DECK.format(amplitude=amplitude, frequency=FREQUENCY, linear=linear, cubic=cubic,
                            step=1 / (STEPS * FREQUENCY), stop=3 / FREQUENCY)
    spice.run(deck, tmp_path, name="hand")
    time, vectors = thdmeasure.read_waveform(tmp_path / "hand.txt", ["vd"])
    figures = thdmeasure.single_tone(time, vectors["vd"], FREQUENCY, 2)

    # y = a x + b x^3 with x = A sin wt holds (a A + 3 b A^3 / 4) sin wt - (b A^3 / 4) sin 3wt
    fundamental = linear * amplitude + 0.75 * cubic * amplitude ** 3
    expected = 20 * math.log10(0.25 * cubic * amplitude ** 3 / fundamental)
    assert figures["thd_db"] == pytest.approx(expected, abs=0.2)
    assert figures["hd3_db"] == pytest.approx(expected, abs=0.2)
    assert figures["fundamental_v"] == pytest.approx(fundamental, rel=1e-3)
    assert thdmeasure.fourier_thd_db((tmp_path / "hand.log").read_text()) == pytest.approx(figures["thd_db"],
                                                                                           abs=0.5)
