import cmath
from pathlib import Path

import pytest

from cliffgm import ripple, sizingfile
from cliffgm.ripple import RippleError

CASES = Path(__file__).parent / "cases"
SIZED = sizingfile.load(CASES / "sizing_lpf3.json")
GM = 32e-6
POINTS = [1e5, 5e5, 1e6, 2e6]


def measured(conductance=0.0, phase=0.0):
    """Flat node and cell figures: each node's parasitic from the capacitor table, a conductance as a fraction of
    GM and one phase (radians) on every output pair."""
    entry = SIZED["ladder"]
    nodes = {}
    for row in entry["capacitors"]:
        if row["kind"] == "node":
            c = row["parasitic"]
            g = conductance * GM
            nodes[row["nodes"][0]] = {"frequencies": POINTS, "c_p_f": [c] * 4, "c_n_f": [c] * 4,
                                      "g_p_f": [g] * 4, "g_n_f": [g] * 4, "g_p": g, "g_n": g}
    turn = cmath.exp(-1j * phase)
    cells = {(row["transconductor"], row["pair"]): {"frequencies": POINTS, "transfer": [turn] * 4, "low": GM}
             for row in entry["connections"]}
    return {"unit": entry["unit"]["corners"]["tt"], "nodes": nodes, "cells": cells}


def test_a_model_without_conductance_or_phase_keeps_the_prototype_ripple():
    found = ripple.steps(SIZED["ladder"], measured(), GM)
    assert found["prototype"]["ripple_db"] == pytest.approx(0.3019, abs=1e-3)
    # the drawn capacitors and the model with nothing else added are the same model
    assert found["drawn capacitors"] == found["with node conductance"] == found["with excess phase"]
    assert found["with excess phase"]["band_edge_hz"] == pytest.approx(SIZED["ladder"]["band_edge"], rel=1e-4)
    assert found["drawn capacitors"]["ripple_db"] == pytest.approx(0.302, abs=0.01)


def test_conductance_and_phase_pull_the_edge_in_opposite_directions():
    edge = SIZED["ladder"]["band_edge"]
    lossy = ripple.steps(SIZED["ladder"], measured(conductance=0.01), GM)
    # the full model puts its edge on target; taking the loss away lifts the edge at that Gm
    assert lossy["with node conductance"] == lossy["with excess phase"]
    assert lossy["drawn capacitors"]["band_edge_hz"] > 1.01 * edge
    lagging = ripple.steps(SIZED["ladder"], measured(phase=0.01), GM)
    # a lag lifts the edge, so the full model needs less Gm and the model without the lag lands low
    assert lagging["drawn capacitors"]["band_edge_hz"] < 0.97 * edge
    # and it raises the ripple, the excess phase of a gm-C ladder
    assert lagging["with excess phase"]["ripple_db"] > lagging["drawn capacitors"]["ripple_db"] + 0.1
    leading = ripple.steps(SIZED["ladder"], measured(phase=-0.01), GM)
    assert leading["drawn capacitors"]["band_edge_hz"] > 1.03 * edge


def write_values(path, rows):
    path.write_text("row,where,value,unit,netlist\n" + "".join(f"{row},{where},{value},x,schematic\n"
                                                               for row, where, value in rows))


def test_the_bench_figures_are_read_and_a_missing_corner_or_file_fails(tmp_path):
    rows = [(row, corner, 1.0) for corner in ripple.CORNERS for row in ("ripple", "band_edge", "stop_atten",
                                                                        "gain_error")]
    write_values(tmp_path / "values.csv", rows)
    assert ripple.bench_figures(tmp_path / "values.csv")["ss_hot"]["stop_atten_db"] == 1.0
    write_values(tmp_path / "values.csv", [row for row in rows if row[1] != "ff_cold" or row[0] != "ripple"])
    with pytest.raises(RippleError, match="ff_cold"):
        ripple.bench_figures(tmp_path / "values.csv")
    with pytest.raises(RippleError, match="run `signoff sim"):
        ripple.bench_figures(tmp_path / "none.csv")


@pytest.mark.parametrize("value, message", [("abc", "not a number"), ("nan", "is nan"), ("", "not a number")])
def test_a_garbled_bench_figure_fails(tmp_path, value, message):
    rows = [(row, corner, 1.0) for corner in ripple.CORNERS for row in ("ripple", "band_edge", "stop_atten",
                                                                        "gain_error")]
    rows[0] = (rows[0][0], rows[0][1], value)
    write_values(tmp_path / "values.csv", rows)
    with pytest.raises(RippleError, match=message):
        ripple.bench_figures(tmp_path / "values.csv")
