import math
from pathlib import Path

import numpy as np
import pytest

from cliffgm import settle, spice
from cliffgm.settle import SettleError

CASES = Path(__file__).parent / "cases"
RAMP, STOP, COUNT = 10e-6, 160e-6, 3001
FINAL = 1.02
NETS = ["xdut.n1p", "outp"]


def outputs(common, differential=lambda t: 0 * t):
    """OUTP and OUTN about FINAL, their common mode and difference deviating by common(t) and differential(t)."""
    moments = np.linspace(0, STOP, COUNT)
    middle, split = FINAL + common(moments), differential(moments) / 2
    return moments, middle + split, middle - split


def times(common, differential=lambda t: 0 * t):
    moments, outp, outn = outputs(common, differential)
    return settle.times(moments, outp, outn, FINAL, FINAL, RAMP)


def decay(size, tau=5e-6):
    return lambda t: size * np.exp(-t / tau)


def until(moment, size):
    return lambda t: np.where(t < moment, size, 0.0)


def ends(size):
    return lambda t: np.where(t < 50e-6, 0.3, size)


# the tolerances, just inside and just outside at the end of the run

@pytest.mark.parametrize("sign", [1, -1])
@pytest.mark.parametrize("step, passes", [(-1e-4, True), (1e-4, False)])
def test_a_common_mode_just_past_its_tolerance_at_the_end(sign, step, passes):
    common = ends(sign * (settle.COMMON_MODE + step))
    if passes:
        assert times(common)["common"] == pytest.approx(50e-6 - RAMP, rel=1e-2)
    else:
        with pytest.raises(SettleError, match="did not settle: the common mode ends"):
            times(common)


@pytest.mark.parametrize("sign", [1, -1])
@pytest.mark.parametrize("step, passes", [(-1e-5, True), (1e-5, False)])
def test_a_differential_output_just_past_its_tolerance_at_the_end(sign, step, passes):
    differential = ends(sign * (settle.DIFFERENTIAL + step))
    if passes:
        assert times(lambda t: 0 * t, differential)["differential"] == pytest.approx(50e-6 - RAMP, rel=1e-2)
    else:
        with pytest.raises(SettleError, match="did not settle: the differential output ends"):
            times(lambda t: 0 * t, differential)


def test_the_tolerances_are_those_of_the_row():
    assert (settle.COMMON_MODE, settle.DIFFERENTIAL, settle.END_WIRE) == (0.02, 0.005, 0.02)


@pytest.mark.parametrize("size, inside", [(0.0199, True), (0.0201, False)])
def test_a_common_mode_that_crosses_just_past_its_tolerance_counts(size, inside):
    found = times(until(80e-6, size))
    assert found["settle"] == (0.0 if inside else pytest.approx(80e-6 - RAMP, rel=1e-2))


@pytest.mark.parametrize("size, inside", [(0.00499, True), (0.00501, False)])
def test_a_differential_output_that_crosses_just_past_its_tolerance_counts(size, inside):
    found = times(lambda t: 0 * t, until(80e-6, size))
    assert found["settle"] == (0.0 if inside else pytest.approx(80e-6 - RAMP, rel=1e-2))


# the later of the two, and the last excursion of one

@pytest.mark.parametrize("common_first", [True, False])
def test_the_settling_time_is_the_later_of_common_mode_and_differential(common_first):
    early, late = until(30e-6, 0.1), until(70e-6, 0.1)
    found = times(early, late) if common_first else times(late, early)
    assert found["settle"] == pytest.approx(70e-6 - RAMP, rel=1e-2)
    assert found["common" if common_first else "differential"] == pytest.approx(30e-6 - RAMP, rel=2e-2)


@pytest.mark.parametrize("large_first", [True, False])
def test_the_last_excursion_counts_whatever_its_size(large_first):
    first, second = (0.3, 0.03) if large_first else (0.03, 0.3)
    common = lambda t: np.where(t < 30e-6, first, np.where((t > 60e-6) & (t < 90e-6), second, 0.0))
    assert times(common)["settle"] == pytest.approx(90e-6 - RAMP, rel=1e-2)


def test_a_node_inside_before_the_end_of_the_ramp_settles_at_once():
    assert times(until(5e-6, 0.5))["settle"] == 0.0
    assert times(lambda t: 0 * t)["settle"] == 0.0


def test_the_crossing_is_interpolated_between_samples():
    moments = np.array([0.0, 10e-6, 20e-6, 30e-6])
    assert settle.last_exit(moments, np.array([0.5, 0.1, 0.0, 0.0]), 0.02) == pytest.approx(10e-6 + 0.8e-5)
    assert settle.last_exit(moments, np.array([0.0, 0.0, 0.0, 0.0]), 0.02) == 0.0
    assert settle.last_exit(moments, np.array([0.0, 0.0, 0.0, -0.03]), 0.02) is None


def test_a_waveform_that_never_settles_fails():
    with pytest.raises(SettleError, match="did not settle"):
        times(lambda t: 0.4 + 0 * t)
    with pytest.raises(SettleError, match="did not settle"):
        times(lambda t: 0.05 * np.cos(2 * math.pi * t / 10e-6))


def test_a_ringing_that_passes_through_its_final_value_at_the_last_sample_is_past_the_row():
    found = times(lambda t: 0.05 * np.sin(2 * math.pi * t / 10e-6))
    assert found["settle"] > 1e-6 * settle.row_max()


def test_a_waveform_that_ends_before_the_ramp_does_fails():
    moments = np.linspace(0, 8e-6, 10)
    with pytest.raises(SettleError, match="does not hold the end of the ramp"):
        settle.times(moments, moments * 0 + FINAL, moments * 0 + FINAL, FINAL, FINAL, RAMP)


def test_the_hand_case_of_a_first_order_charge(tmp_path):
    """OUTP charges through an RC from 0 V to FINAL while OUTN sits at FINAL: the common mode is FINAL / 2 exp(-t/tau)
    and the difference FINAL exp(-t/tau) away from their final values, so they come within their tolerances at
    tau ln(FINAL / 2 / 20 mV) and tau ln(FINAL / 5 mV), 32.4 and 53.2 us for tau = 10 us."""
    tau, start = 10e-6, 5e-6
    deck = spice.render((CASES / "startup_rc.sp").read_text(), final=FINAL, tau=tau, resistance=1e6, stop=100e-6,
                        maxstep=100e-9, waveform=settle.WAVEFORM)
    spice.run(deck, tmp_path)
    moments, waves = settle.read_waveform(tmp_path / settle.WAVEFORM, ["outp", "outn"])
    found = settle.times(moments, waves["outp"], waves["outn"], FINAL, FINAL, start)
    common = tau * math.log(FINAL / 2 / settle.COMMON_MODE) - start
    differential = tau * math.log(FINAL / settle.DIFFERENTIAL) - start
    assert common == pytest.approx(27.4e-6, abs=0.1e-6) and differential == pytest.approx(48.2e-6, abs=0.1e-6)
    assert found["common"] == pytest.approx(common, rel=2e-3)
    assert found["differential"] == pytest.approx(differential, rel=2e-3)
    assert found["settle"] == found["differential"]


# the end of the run

LABELS = ["n1p", "n1n", "nlp", "nln", "outp", "outn", "vb1", "vfl"]


def ending(**changes):
    waves = {label: np.array([0.0, 0.5, FINAL]) for label in LABELS}
    for label, value in changes.items():
        waves[label][-1] = value
    return waves, {label: FINAL for label in LABELS}


def test_the_judged_wires_are_those_of_nodes_1_l_and_3():
    assert settle.judged() == ["n1p", "n1n", "nlp", "nln", "outp", "outn"]


@pytest.mark.parametrize("label", ["nln", "vb1"])
@pytest.mark.parametrize("sign", [1, -1])
@pytest.mark.parametrize("step, passes", [(-1e-4, True), (1e-4, False)])
def test_a_net_just_past_its_end_tolerance(label, sign, step, passes):
    waves, finals = ending(**{label: FINAL + sign * (settle.END_WIRE + step)})
    if passes:
        assert settle.check_end(waves, finals, LABELS) == pytest.approx(settle.END_WIRE + step)
    else:
        with pytest.raises(SettleError, match=f"does not power up into its operating point.*{label}"):
            settle.check_end(waves, finals, LABELS)


@pytest.mark.parametrize("first, second", [("n1p", "outn"), ("outn", "n1p")])
def test_the_worst_end_deviation_in_either_order(first, second):
    waves, finals = ending(**{first: FINAL + 0.004, second: FINAL - 0.009})
    assert settle.end_deviation(waves, finals, LABELS) == (second, pytest.approx(-0.009))
    assert settle.check_end(waves, finals, LABELS) == pytest.approx(0.009)


def test_a_missing_net_at_the_end_fails():
    waves, finals = ending()
    del waves["nlp"]
    with pytest.raises(SettleError, match="no waveform or final value of nlp"):
        settle.check_end(waves, finals, LABELS)
    with pytest.raises(SettleError, match="no net to judge"):
        settle.end_deviation(waves, finals, [])


# the waveform file

def write(path, rows, header=None):
    header = header if header is not None else "time " + " ".join(f"v({net})" for net in NETS)
    path.write_text("\n".join([header] + rows) + "\n")
    return path


GOOD = ["0 0 0", "1e-6 0.5 0.4", "2e-6 1.0 1.02"]


def test_a_waveform_is_read_by_net(tmp_path):
    moments, waves = settle.read_waveform(write(tmp_path / "w.txt", GOOD), NETS)
    assert list(moments) == [0, 1e-6, 2e-6] and list(waves["outp"]) == [0, 0.4, 1.02]


@pytest.mark.parametrize("rows, header, message", [
    (GOOD[:2], None, "holds 2 samples"),
    ([], None, "holds 0 samples"),
    (GOOD[:1] + ["1e-6 0.5 garbled"] + GOOD[2:], None, "line 3 is garbled"),
    (GOOD[:1] + ["1e-6 0.5"] + GOOD[2:], None, "line 3 holds 2 values"),
    (GOOD[:1] + ["1e-6 0.5 nan"] + GOOD[2:], None, "line 3 holds 3 values, not 3 finite ones"),
    (GOOD[:1] + ["0 0.5 0.5"] + GOOD[2:], None, "does not rise"),
    (GOOD, "time v(outp) v(xdut.n1p)", "does not name the columns"),
    (GOOD, "", "does not name the columns"),
])
def test_a_short_or_garbled_waveform_fails(tmp_path, rows, header, message):
    with pytest.raises(SettleError, match=message):
        settle.read_waveform(write(tmp_path / "w.txt", rows, header), NETS)


def test_a_missing_waveform_fails(tmp_path):
    with pytest.raises(SettleError, match="no readable waveform"):
        settle.read_waveform(tmp_path / "missing.txt", NETS)


# the run length from the row

def test_the_run_is_the_ramp_and_the_row_with_a_tenth_to_spare():
    assert settle.row_max() == 100
    assert settle.run_length(settle.RAMP, 100e-6) == pytest.approx(120e-6)
    with pytest.raises(SettleError, match="give no run"):
        settle.run_length(0, 100e-6)


@pytest.mark.parametrize("text, message", [
    ('[[spec]]\nname = "startup"\nunit = "us"\n', "no max of the row startup"),
    ('[[spec]]\nname = "ripple"\nmax = 1\nunit = "us"\n', "no max of the row startup"),
    ('[[spec]]\nname = "startup"\nmax = 100\nunit = "ms"\n', "in ms, not in us"),
    ('[[spec]]\nname = "startup"\nmax = -1\nunit = "us"\n', "not a positive number"),
    ('[[spec]\nname = "startup"\n', "no max of the row startup"),
])
def test_a_limits_file_without_the_row_fails(tmp_path, text, message):
    path = tmp_path / "lpf3.limits.toml"
    path.write_text(text)
    with pytest.raises(SettleError, match=message):
        settle.row_max(path=path)
    with pytest.raises(SettleError, match="no max"):
        settle.row_max(path=tmp_path / "missing.toml")
