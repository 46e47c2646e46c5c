import math

import numpy as np
import pytest

from cliffgm import measure
from cliffgm.measure import MeasureError

TONE = 1e5
STEP = 1 / (TONE * 400)


def wave(amplitudes, periods=3, phases=None, offset=0.0):
    time = np.arange(int(round(periods / TONE / STEP)) + 1) * STEP
    phases = phases or [0.0] * len(amplitudes)
    values = offset + sum(amplitude * np.cos(2 * np.pi * (order + 1) * TONE * time + phase)
                          for order, (amplitude, phase) in enumerate(zip(amplitudes, phases)))
    return time, values


def test_harmonics_of_a_known_wave():
    time, values = wave([1e-6, 1e-8, 3e-9, 0.0, 1e-10], phases=[0.3, 1.0, -2.0, 0.0, 0.5], offset=2e-6)
    found = measure.harmonics(time, values, TONE)
    assert found == pytest.approx([1e-6, 1e-8, 3e-9, 0.0, 1e-10], abs=1e-13)
    assert measure.thd_db(found) == pytest.approx(20 * math.log10(math.sqrt(1e-16 + 9e-18 + 1e-20) / 1e-6), abs=1e-3)


def test_the_harmonic_order_is_not_swapped():
    time, values = wave([1.0, 0.0, 0.1])
    found = measure.harmonics(time, values, TONE)
    assert found[1] == pytest.approx(0.0, abs=1e-9) and found[2] == pytest.approx(0.1, rel=1e-6)


def test_only_the_last_period_counts():
    time, values = wave([1.0, 0.01])
    values[: len(values) // 3] += 0.5 * np.sin(7e5 * time[: len(values) // 3])
    assert measure.harmonics(time, values, TONE)[:2] == pytest.approx([1.0, 0.01], rel=1e-6)


@pytest.mark.parametrize("amplitudes, thd", [([1.0, 0.01], -40.0), ([1.0, 0.0, 0.0, 0.0, 0.0101], -39.914)])
def test_thd_just_at_and_past_a_limit(amplitudes, thd):
    assert measure.thd_db(amplitudes) == pytest.approx(thd, abs=1e-3)


def test_a_non_uniform_step_fails():
    time, values = wave([1.0, 0.01])
    time[5] += STEP / 10
    with pytest.raises(MeasureError, match="uniform"):
        measure.harmonics(time, values, TONE)


def test_a_short_waveform_fails():
    time, values = wave([1.0, 0.01], periods=1)
    with pytest.raises(MeasureError, match="samples"):
        measure.harmonics(time[:200], values[:200], TONE)


def test_a_period_off_the_step_grid_fails():
    time, values = wave([1.0, 0.01])
    with pytest.raises(MeasureError, match="whole number"):
        measure.harmonics(time, values, TONE * 1.0013)


@pytest.mark.parametrize("amplitudes", [[0.0, 0.1], [1.0], [1.0, 0.0, 0.0]])
def test_a_dead_tone_or_no_harmonics_fails(amplitudes):
    with pytest.raises(MeasureError):
        measure.thd_db(amplitudes)


def test_unequal_columns_fail():
    time, values = wave([1.0, 0.01])
    with pytest.raises(MeasureError, match="unequal"):
        measure.harmonics(time, values[:-1], TONE)


@pytest.mark.parametrize("text, message", [("", "waveform"), ("1 2\n", "waveform"), ("0 1\n1 nan\n", "finite"),
                                           ("0 1\n1 x\n", "readable"), ("0\n1\n", "columns")])
def test_a_missing_or_garbled_file_fails(tmp_path, text, message):
    path = tmp_path / "wave.txt"
    path.write_text(text)
    with pytest.raises(MeasureError, match=message):
        measure.read_columns(path)
    with pytest.raises(MeasureError, match="readable"):
        measure.read_columns(tmp_path / "missing.txt")
