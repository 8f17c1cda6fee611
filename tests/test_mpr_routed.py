"""The routed excerpt of tests/fixtures/routed: reduction, both SPEF forms and the subcircuits of real OpenRCX nets."""
import os
from pathlib import Path
import re

import pytest

from belowrail.mpr import reduce as command, spef_write
from belowrail.mpr.spef import Spef
from test_mpr_spef_write import run_sta

ROUTED = Path(__file__).parent / "fixtures" / "routed"
EXCERPT = ROUTED / "count8_excerpt.spef"
KIT_LIBERTY = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / \
    "ihp-sg13g2/libs.ref/sg13g2_stdcell/lib/sg13g2_stdcell_typ_1p20V_25C.lib"


def run(capsys, *arguments):
    code = command.main([str(argument) for argument in arguments])
    return code, capsys.readouterr().out


def opensta(tmp_path, spef):
    before, reports = run_sta(tmp_path, (ROUTED / "count8_excerpt.v").read_text(), [spef],
                              ["report_parasitic_annotation"], top="count8")
    return before + reports[spef.name]


def test_every_net_agrees_with_awe(capsys):
    code, printed = run(capsys, EXCERPT, "--awe")
    assert code == 0, printed
    assert printed.count("nodes eliminated") == 13
    worst = float(re.search(r"worst MPR-AWE difference (\S+)", printed).group(1))
    assert worst <= 1e-9


@pytest.mark.parametrize("form", ["tree", "rnet", "rnet-pins"])
def test_written_forms_read_by_opensta(tmp_path, capsys, form):
    out = tmp_path / f"{form}.spef"
    extra = ["--pin-caps", KIT_LIBERTY] if form == "rnet-pins" else []
    code, printed = run(capsys, EXCERPT, "-o", out, "--form", form.split("-")[0], *extra)
    assert code == 0, printed
    written = re.findall(r"^\*[DR]_NET (\S+) ", out.read_text(), re.M)
    assert sorted(written) == sorted(Spef(EXCERPT).nets)
    report = opensta(tmp_path, out)
    assert not re.search(r"\b(Warning|Error)\b", report), report
    assert "Found 0 partially unannotated drivers." in report, report


def test_zero_coupling_keeps_no_node():
    # clk: three internal nodes in a chain, and coupling entries of 0 F only
    spef = Spef(EXCERPT)
    zero = {node for element in spef.elements("clk", "CAP") if element.second is not None and element.value == 0
            for node in (element.first,)}
    assert zero - {pin.name for pin in spef.pins("clk")}
    written = spef_write.tree(spef, "clk")
    nodes = {node for first, second, _ in written.resistors for node in (first, second)}
    assert nodes == {pin.name for pin in spef.pins("clk")}


def test_subcircuits_are_no_larger_than_their_nets(tmp_path, capsys):
    out = tmp_path / "nets.sp"
    code, printed = run(capsys, EXCERPT, "--subckt", out)
    assert code == 0, printed
    found = re.search(r"(\d+) subcircuits, (\d+) realised, (\d+) written as the net itself", printed)
    assert found and int(found.group(1)) == 13 and int(found.group(2)) + int(found.group(3)) == 13, printed
    assert out.read_text().count(".subckt ") >= 13
