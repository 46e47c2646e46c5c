import json
import re
from pathlib import Path

import pytest

from cliffgm import bias, cmfb, divider, flow, ladder, sizing, sizingfile, vbdiv
from cliffgm.sizingfile import SizingFileError

BUILT = Path(__file__).parent / "cases" / "sizing_lpf3.json"


def test_every_sizer_checks_its_table_in_the_order_of_the_build(monkeypatch):
    called = []
    for sizer in (vbdiv, bias, cmfb, ladder, divider, sizing):
        monkeypatch.setattr(sizer, "validate", lambda data, names, where, sizer=sizer: called.append(sizer.__name__))
    flow.load(BUILT)
    assert called == [f"cliffgm.{name}" for name in ("sizing", "divider", "ladder", "cmfb", "bias", "vbdiv")]


# one garbled table of each sizer, which the schema leaves to that sizer
GARBLED = {
    "sizing": (lambda data: data["thd"].pop(0), "thd has no row at corner ff_cold"),
    "divider": (lambda data: data["dividers"]["impedance"].update(hand=-4.56e6), "hand is -4.56e+06 ohm"),
    "ladder": (lambda data: data["ladder"].update(sense=-1e-15), "ladder sense is negative"),
    "cmfb": (lambda data: data["cmfb"]["rows"].pop(), "has no row of node 3 at fs_hot, 1.1 I0"),
    "bias": (lambda data: data["bias"]["window"].pop("L"), "window holds nodes 1, 3, not 1, L, 3"),
    "vbdiv": (lambda data: data["vbdiv"].pop("units"), "vbdiv has no units"),
}


@pytest.mark.parametrize("sizer", GARBLED)
def test_a_garbled_table_passes_the_schema_and_fails_its_sizer(tmp_path, sizer):
    change, message = GARBLED[sizer]
    data = json.loads(BUILT.read_text())
    change(data)
    path = tmp_path / "sizing.json"
    path.write_text(json.dumps(data))
    assert sizingfile.load(path).source == str(path)
    with pytest.raises(SizingFileError, match=re.escape(message)):
        flow.load(path)
    with pytest.raises(SizingFileError, match=re.escape(message)):
        flow.checked(sizingfile.load(path))


def test_the_report_holds_every_sizer_in_the_order_of_the_build():
    heads = [line for line in flow.report(flow.load(BUILT)).splitlines() if line.startswith("# ")
             or line in ("## Dividers", "## Common-mode amplifiers", "## Bias cell", "## Averagers")]
    assert heads == ["# Transconductor sizing", "## Dividers", "## Common-mode amplifiers", "## Bias cell",
                     "## Averagers"]


def test_the_committed_sizing_meets_the_committed_pending_list():
    """A pending row under a sizer's prefix with nothing failing under it stops the build, as it did in CI."""
    lines = flow.check(BUILT)
    assert lines and all(line.startswith("unmet, listed as plan:") for line in lines)


def test_a_pending_row_under_a_sizer_prefix_that_nothing_fails_stops_the_check(tmp_path):
    pending = tmp_path / "pending"
    pending.write_text(flow.PENDING.read_text() + "plan:vbdiv:extracted_pole  a row that no design check makes\n")
    with pytest.raises(vbdiv.VbdivError, match="holds plan:vbdiv:extracted_pole, but nothing fails under it"):
        flow.check(BUILT, pending)
