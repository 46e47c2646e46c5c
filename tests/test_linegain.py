from pathlib import Path

import pytest

from cliffgm import bench, kit, linegain
from cliffgm.bench import BenchError
from cliffgm.linegain import LineGainError
from signoff_env import SIZED, signoff_env


def test_the_supplies_are_the_range_of_the_specification_and_its_middle():
    assert linegain.supplies(SIZED["spec"]) == pytest.approx((1.62, 1.80, 1.98))
    assert [linegain.name(supply) for supply in (1.62, 1.8, 1.98)] == ["gain_1v62_db", "gain_1v80_db", "gain_1v98_db"]


@pytest.mark.parametrize("specification", [{}, {"supply": [1.98, 1.62]}, {"supply": [1.62]}, {"supply": ["x", 2]},
                                           {"supply": [0, 1.8]}])
def test_a_specification_without_a_rising_supply_range_fails(specification):
    with pytest.raises(LineGainError, match="supply range"):
        linegain.supplies(specification)


@pytest.mark.parametrize("rising", [True, False])
def test_the_gain_shift_is_the_greatest_less_the_least_gain_in_either_order(rising):
    values = [-6.10, -6.08, -6.03] if rising else [-6.03, -6.08, -6.10]
    gains = linegain.gains({f"gain{index}": value for index, value in enumerate(values)}, (1.62, 1.8, 1.98))
    assert gains[1.62] == values[0] and gains[1.98] == values[2]
    assert linegain.shift(gains) == pytest.approx(0.07)


def test_a_gain_that_peaks_at_the_middle_supply_counts():
    assert linegain.shift({1.62: -6.10, 1.8: -6.00, 1.98: -6.05}) == pytest.approx(0.10)


@pytest.mark.parametrize("figures, message", [
    ({"gain0": -6.1, "gain2": -6.0}, "no gain at 1.8 V"),
    ({"gain0": -6.1, "gain1": float("nan"), "gain2": -6.0}, "gain at 1.8 V is nan"),
])
def test_a_missing_or_false_gain_fails(figures, message):
    with pytest.raises(LineGainError, match=message):
        linegain.gains(figures, (1.62, 1.8, 1.98))
    with pytest.raises(LineGainError, match="not two or more"):
        linegain.shift({1.62: -6.1})


def line_bench(folder, corner):
    try:
        return bench.line(signoff_env(folder, kit.corner(corner)), SIZED, SIZED["corners"][corner]["i0"],
                          Path(folder) / "run")
    except BenchError as error:
        return error


def test_the_line_bench_at_sf_cold(tmp_path):
    found = line_bench(tmp_path, "sf_cold")
    assert not isinstance(found, Exception), found
    gains = [found[linegain.name(supply)] for supply in (1.62, 1.8, 1.98)]
    # the passband gain of the ladder is about half, -6.02 dB
    assert all(-6.3 < gain < -5.9 for gain in gains)
    assert found["gain_shift_db"] == pytest.approx(max(gains) - min(gains)) and found["op_wire_mv"] < 150


def test_the_line_bench_at_tt(tmp_path):
    """At tt and 1.62 V the node sets on the wires alone led the operating point into the false state; with VS and X
    of the transconductors set too it is the filter's own."""
    found = line_bench(tmp_path, "tt")
    assert not isinstance(found, Exception), found
    assert found["gain_shift_db"] < 0.1 and found["op_wire_mv"] < 150
