from pathlib import Path

import pytest

from cliffgm import ROOT, report, zout
from cliffgm.report import ReportError

FIXTURES = Path(__file__).parent / "fixtures"
CORNERS = ["tt", "ss_cold", "fs_hot"]
RATIOS = {"tt": 4.80997, "ss_cold": 3.6, "fs_hot": 5.75448}


def values_text(ratios=RATIOS, netlist="layout"):
    lines = ["row,where,value,unit,netlist"] + [f"rout_ratio,{corner},{value},,{netlist}" for corner, value in ratios.items()]
    return "\n".join(lines) + "\n"


def log_text(ratio, imbalance=7.3):
    figures = dict(rout_ratio=ratio, rout_nic_mohm=12.6 * ratio, rout_act_mohm=12.6, vb_nic_mv=-0.15,
                   imbalance_nic_na=imbalance, imbalance_act_na=imbalance)
    return "".join(f"{name} = {figures[name]:.6g}\n" for name in zout.FIGURES)


def run_folder(tmp_path, ratios=RATIOS, name="lpf3.sim.zout"):
    run = tmp_path / name
    (run / "spec").mkdir(parents=True)
    (run / "spec" / "values.csv").write_text(values_text(ratios))
    for corner, ratio in ratios.items():
        (run / "spec" / "zout" / corner).mkdir(parents=True)
        (run / "spec" / "zout" / corner / "command.log").write_text(log_text(ratio))
    return run


def test_read_values_of_a_signoff_run():
    path = FIXTURES / "signoff_sim_zout_values.csv"
    corners = ["tt", "ss_cold", "ss_hot", "ff_cold", "ff_hot_lowv", "sf_cold", "fs_hot"]
    ratios, netlist = report.read_values(path, "rout_ratio", corners)
    assert list(ratios) == corners and netlist == "layout"
    assert all(2 < value < 10 for value in ratios.values())


@pytest.mark.parametrize("text, message", [
    ("", "does not begin with the header"),
    (values_text().replace("row,where", "row,corner"), "does not begin with the header"),
    (values_text().replace("4.80997", "4.8O997"), "line 2: '4.8O997' is not a number"),
    (values_text().replace("4.80997", "nan"), "is not finite"),
    (values_text().replace(",,layout", ",layout", 1), "line 2 has 4 fields"),
    (values_text() + "\n", "has 0 fields"),
    (values_text().replace("layout", "nokit", 1), "names the netlist 'nokit'"),
    (values_text() + "rout_ratio,nokit_hot,5.1,,layout\n", "'nokit_hot', which is no corner"),
    (values_text() + "rout_ratio,tt,5.1,,layout\n", "at tt a second time"),
    (values_text({"tt": 4.8, "fs_hot": 5.7}), "gives no rout_ratio at ss_cold"),
    (values_text({"tt": 4.8, "ss_cold": 3.6}) + "rout_ratio,fs_hot,5.7,,schematic\n", "mixes layout and schematic"),
])
def test_read_values_wrong(tmp_path, text, message):
    path = tmp_path / "values.csv"
    path.write_text(text)
    with pytest.raises(ReportError, match=message):
        report.read_values(path, "rout_ratio", CORNERS)


def test_read_values_missing_file(tmp_path):
    with pytest.raises(ReportError, match="no values file"):
        report.read_values(tmp_path / "values.csv", "rout_ratio", CORNERS)


def test_read_values_keeps_other_rows_out(tmp_path):
    path = tmp_path / "values.csv"
    path.write_text(values_text() + "area,tt,41000,um2,layout\n")
    assert report.read_values(path, "rout_ratio", CORNERS)[0] == RATIOS


@pytest.mark.parametrize("change, message", [
    (lambda text: text.replace("vb_nic_mv = -0.15\n", ""), "gives no vb_nic_mv"),
    (lambda text: text + "cliffgm.zout: the servo of the pair with nicdiv leaves +300 nA\n", "line 7 is no figure"),
    (lambda text: text.replace("= 12.6\n", "= 12.6 Mohm\n"), "is no figure"),
])
def test_read_log_wrong(tmp_path, change, message):
    path = tmp_path / "command.log"
    path.write_text(change(log_text(4.8)))
    with pytest.raises(ReportError, match=message):
        report.read_log(path, zout.FIGURES)


def test_read_log_missing(tmp_path):
    with pytest.raises(ReportError, match="no command log"):
        report.read_log(tmp_path / "command.log", zout.FIGURES)


def test_least_in_both_orders():
    assert report.least({"tt": 4.8, "ss_cold": 3.6}) == ("ss_cold", 3.6)
    assert report.least({"ss_cold": 3.6, "tt": 4.8}) == ("ss_cold", 3.6)
    assert report.least({"tt": 3.6, "ss_cold": 3.6}) == ("tt", 3.6)
    with pytest.raises(ReportError, match="no corners"):
        report.least({})


def test_log_and_values_must_agree(tmp_path):
    run = run_folder(tmp_path)
    (run / "spec" / "zout" / "fs_hot" / "command.log").write_text(log_text(5.8))
    with pytest.raises(ReportError, match="fs_hot/command.log gives rout_ratio = 5.8, values.csv 5.75448"):
        report.routpair_figures(run, CORNERS)


@pytest.mark.parametrize("name, netlist, command", [
    ("lpf3", "layout", "signoff run signoff/lpf3.toml"),
    ("lpf3.sim.zout", "layout", "signoff sim signoff/lpf3.toml zout"),
    ("lpf3.sim.zout+ac", "schematic", "signoff sim signoff/lpf3.toml zout ac --schematic"),
])
def test_made_by(name, netlist, command):
    assert report.made_by(Path("build/signoff") / name, netlist) == command


def test_made_by_an_unknown_folder():
    with pytest.raises(ReportError, match="not a run folder"):
        report.made_by(Path("build/signoff/lpf3.extract.routpair"), "layout")


@pytest.mark.parametrize("ratios, verdict, least", [
    ({"tt": 4.8, "ss_cold": 3.6, "fs_hot": 5.0}, "is met at fs_hot only", "3.60 (ss_cold)"),
    ({"tt": 3.6, "ss_cold": 4.8, "fs_hot": 4.99}, "is met at no corner", "3.60 (tt)"),
    ({"tt": 5.2, "ss_cold": 6.0, "fs_hot": 5.1}, "is met at every corner", "5.10 (fs_hot)"),
])
def test_routpair_verdict(ratios, verdict, least):
    rows = {corner: dict(zip(zout.FIGURES, (ratio, 60.0, 12.6, -0.15, 7.3, 7.5))) for corner, ratio in ratios.items()}
    text = report.routpair(rows, "layout", 5, "run", "make reports", "signoff run signoff/lpf3.toml")
    assert f"at least 5 and {verdict}. The least ratio is {least}." in text


def test_main_writes_the_report(tmp_path, monkeypatch, capsys):
    run = run_folder(tmp_path, {"tt": 4.80997, "ss_cold": 3.6, "ss_hot": 3.25, "ff_cold": 4.03, "ff_hot_lowv": 3.19,
                                "sf_cold": 3.35, "fs_hot": 5.75448})
    monkeypatch.chdir(tmp_path)
    assert report.main(["routpair", "--run", str(run), "--out", "routpair.md"]) == 0
    text = (tmp_path / "routpair.md").read_text()
    assert "generated by `python3 -m cliffgm.report routpair --run lpf3.sim.zout --out routpair.md`" in text
    assert "figures of `signoff sim signoff/lpf3.toml zout`" in text and "| ff_hot_lowv | 12.60 |" in text
    assert "is met at fs_hot only. The least ratio is 3.19 (ff_hot_lowv)." in text
    assert str(ROOT) not in text and str(tmp_path) not in text


def test_main_fails_on_a_missing_corner(tmp_path, capsys):
    run = run_folder(tmp_path)
    assert report.main(["routpair", "--run", str(run), "--out", str(tmp_path / "routpair.md")]) == 1
    assert "gives no rout_ratio at ss_hot, ff_cold, ff_hot_lowv, sf_cold" in capsys.readouterr().err
    assert not (tmp_path / "routpair.md").exists()
