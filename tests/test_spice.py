import pytest

from cliffgm.spice import SpiceError, errors, parse, run

LOG = """
Note: Compatibility modes selected: hs a

Circuit: divider

Doing analysis at TEMP = 27.000000 and TNOM = 27.000000

No. of Data Rows : 1
vmid = 0.6
v(mid) = 6.0000000000e-01
gm                  =  3.200000e-05 from=  0.000000e+00 to=  1.000000e-03
gain_error_db = -1.5E-2
Note: Simulation executed from .control section
"""

DIVIDER = """resistor divider
v1 in 0 dc 1.8
r1 in mid 2k
r2 mid 0 1k
c1 mid 0 1n
.control
op
let vmid = v(mid)
echo "vmid = $&vmid"
tran 1u 20u
meas tran vend find v(mid) at=19u
.endc
.end
"""


def test_parse():
    figures = parse(LOG, wanted=("vmid", "gm", "gain_error_db"))
    assert figures == {"vmid": 0.6, "gm": 3.2e-5, "gain_error_db": -0.015}


@pytest.mark.parametrize("text", ["gm = 1\n", "gm =\nidd = 75\n", "", "GM = 1\nidd = 75\n"])
def test_missing_figure(text):
    with pytest.raises(SpiceError, match="gm|idd"):
        parse(text, wanted=("gm", "idd"))


@pytest.mark.parametrize("value", ["nan", "3.2u?", "inf", "1e999", "-", "3.2.1", "0x10"])
def test_garbled_figure(value):
    with pytest.raises(SpiceError, match="gm"):
        parse(f"idd = 75\ngm = {value}\n", wanted=("idd",))


@pytest.mark.parametrize("line", [
    "Error: unknown subckt: x1 in 0 nosuchcell",
    "    Simulation interrupted due to error!",
    " meas tran tcross when v(mid)=5 failed!",
    "Error: measure  tcross  when(WHEN) : out of interval",
    "Warning: singular matrix:  check node mid",
    "doAnalyses: TRAN:  Timestep too small; time = 1e-09, timestep = 1e-21: trouble with node mid",
    "Fatal error: cannot open file",
])
def test_errors_found(line):
    assert errors(LOG + line + "\n") == [line.strip()]


def test_clean_log_has_no_errors():
    assert errors(LOG) == []


def test_run_divider(tmp_path):
    figures = run(DIVIDER, tmp_path, wanted=("vmid", "vend"))
    assert figures["vmid"] == pytest.approx(0.6, rel=1e-9)
    assert figures["vend"] == pytest.approx(0.6, rel=1e-6)
    assert "set num_threads=1" in (tmp_path / ".spiceinit").read_text().splitlines()
    assert "vmid = " in (tmp_path / "run.log").read_text()


def test_run_unknown_subcircuit(tmp_path):
    deck = DIVIDER.replace("r2 mid 0 1k", "x2 mid 0 nosuchcell")
    with pytest.raises(SpiceError, match="unknown subckt"):
        run(deck, tmp_path, wanted=("vmid",))
    assert (tmp_path / "run.log").is_file()


def test_run_failed_measurement(tmp_path):
    deck = DIVIDER.replace("at=19u", "at=19u\nmeas tran tcross when v(mid)=5")
    with pytest.raises(SpiceError, match="failed"):
        run(deck, tmp_path, wanted=("vmid", "vend"))


def test_run_without_wanted_figure(tmp_path):
    with pytest.raises(SpiceError, match="idd"):
        run(DIVIDER, tmp_path, wanted=("vmid", "idd"))


RECOVERED_LOG = """Note: Starting dynamic gmin stepping
Warning: Dynamic gmin stepping failed
Note: Starting true gmin stepping
Warning: True gmin stepping failed
Note: Starting source stepping
Note: Source stepping completed
vb_error = 4.9E-05
"""


def test_gmin_stepping_recovered_by_source_stepping():
    assert errors(RECOVERED_LOG) == []


def test_gmin_stepping_without_recovery_fails():
    text = RECOVERED_LOG.replace("Note: Source stepping completed\n", "Warning: source stepping failed\n")
    assert len(errors(text)) == 3


def test_recovery_before_a_second_failure_does_not_hide_it():
    text = RECOVERED_LOG + "Warning: Dynamic gmin stepping failed\n"
    assert errors(text) == ["Warning: Dynamic gmin stepping failed"]


def test_dynamic_gmin_recovered_by_true_gmin_stepping():
    text = """Note: Starting dynamic gmin stepping
Warning: Dynamic gmin stepping failed
Note: Starting true gmin stepping
Note: True gmin stepping completed
"""
    assert errors(text) == []
