import pytest

from cliffgm import mc
from cliffgm.mc import McError

BOUNDS = {"ac.band_edge_hz": (950e3, 1050e3), "thd.thd_db": (None, -40.0), "ac.stop_atten_db": (25.0, None)}


def write_run(root, bench, samples, corner="tt"):
    for number, figures in samples.items():
        folder = root / "spec" / bench / f"{corner}_sample_{number}"
        folder.mkdir(parents=True)
        (folder / "command.log").write_text("".join(f"{name} = {value}\n" for name, value in figures.items()))
    (root / "spec" / bench / corner).mkdir(parents=True, exist_ok=True)


def test_the_samples_of_one_corner_are_read(tmp_path):
    write_run(tmp_path, "thd", {1: {"thd_db": -50}, 2: {"thd_db": -45}})
    write_run(tmp_path, "thd", {1: {"thd_db": -10}}, corner="ff_cold")
    assert mc.samples(tmp_path, "thd", "tt") == {1: {"thd_db": -50.0}, 2: {"thd_db": -45.0}}


@pytest.mark.parametrize("first, second", [(-50.0, -39.99), (-39.99, -50.0)])
def test_a_value_just_past_a_max_row_is_worst_and_outside_in_either_order(first, second):
    line, = mc.summary("thd", {1: {"thd_db": first}, 2: {"thd_db": second}}, BOUNDS)
    worst = 2 if second == -39.99 else 1
    assert line["worst"] == (-39.99, worst) and line["outside"] == 1
    assert line["least"] == (-50.0, 3 - worst) and line["greatest"] == (-39.99, worst)
    assert line["mean"] == pytest.approx(-44.995) and line["sigma"] == pytest.approx(7.0781, rel=1e-4)


@pytest.mark.parametrize("values", [(951e3, 1049.5e3), (1049.5e3, 951e3)])
def test_the_worst_band_edge_has_the_least_room_to_either_limit(values):
    line, = mc.summary("ac", {1: {"band_edge_hz": values[0]}, 2: {"band_edge_hz": values[1]}}, BOUNDS)
    assert line["worst"][0] == 1049.5e3 and line["outside"] == 0


@pytest.mark.parametrize("value, outside", [(24.99, 1), (25.01, 0)])
def test_a_min_row_just_past_and_just_inside(value, outside):
    line, = mc.summary("ac", {1: {"stop_atten_db": value}, 2: {"stop_atten_db": 27.0}}, BOUNDS)
    assert line["worst"] == (value, 1) and line["outside"] == outside


def test_a_figure_of_no_row_has_no_worst():
    line, = mc.summary("thd", {1: {"hd2_db": -60.0}, 2: {"hd2_db": -55.0}}, BOUNDS)
    assert line["worst"] is None and line["outside"] is None


def test_a_sample_without_a_figure_fails(tmp_path):
    write_run(tmp_path, "thd", {1: {"thd_db": -50, "hd2_db": -60}, 2: {"thd_db": -45}})
    with pytest.raises(McError, match="sample 2 of thd printed no hd2_db"):
        mc.samples(tmp_path, "thd", "tt")


@pytest.mark.parametrize("text, match", [("thd_db = -50\ncliffgm: false operating point\n", "not a figure"),
                                         ("thd_db = x\n", "not a number"), ("thd_db = nan\n", "is nan"),
                                         ("", "no figures")])
def test_a_garbled_log_fails(tmp_path, text, match):
    write_run(tmp_path, "thd", {1: {"thd_db": -50}, 2: {"thd_db": -45}})
    (tmp_path / "spec" / "thd" / "tt_sample_2" / "command.log").write_text(text)
    with pytest.raises(McError, match=match):
        mc.samples(tmp_path, "thd", "tt")


def test_a_missing_log_or_run_fails(tmp_path):
    with pytest.raises(McError, match="no runs of bench thd"):
        mc.samples(tmp_path, "thd", "tt")
    write_run(tmp_path, "thd", {1: {"thd_db": -50}, 2: {"thd_db": -45}})
    (tmp_path / "spec" / "thd" / "tt_sample_2" / "command.log").unlink()
    with pytest.raises(McError, match="no readable bench log"):
        mc.samples(tmp_path, "thd", "tt")


def test_one_sample_is_too_few(tmp_path):
    write_run(tmp_path, "thd", {1: {"thd_db": -50}})
    with pytest.raises(McError, match="fewer than two"):
        mc.samples(tmp_path, "thd", "tt")


def test_the_rows_come_from_the_limits_file(tmp_path):
    found = mc.limits(mc.ROOT / "signoff" / "lpf3.limits.toml")
    assert found["thd.thd_db"] == (None, -40) and found["ac.band_edge_hz"] == (950e3, 1050e3)
    (tmp_path / "bad.toml").write_text("[[spec]]\nname = 1\n")
    with pytest.raises(McError):
        mc.limits(tmp_path / "bad.toml")


def test_the_command_writes_the_table(tmp_path, capsys):
    write_run(tmp_path / "run", "thd", {1: {"thd_db": -50, "hd2_db": -70}, 2: {"thd_db": -45, "hd2_db": -60}})
    out = tmp_path / "mc.md"
    assert mc.main(["--run", str(tmp_path / "run"), "--benches", "thd", "--out", str(out)]) == 0
    text = out.read_text()
    assert "| thd.thd_db | 2 | -47.5 |" in text and "-45 (2) | 0 |" in text
    assert "--seed 1`, on the extracted lpf3." in text
    assert mc.main(["--run", str(tmp_path / "run"), "--benches", "thd", "--schematic", "--out", str(out)]) == 0
    assert "--seed 1 --schematic`, on the schematic of lpf3." in out.read_text()
    assert mc.main(["--run", str(tmp_path / "none"), "--benches", "thd", "--out", str(out)]) == 1
    assert "no runs of bench thd" in capsys.readouterr().err
