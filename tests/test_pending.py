from pathlib import Path

import pytest

from belowrail import pending

ROOT = Path(__file__).parent.parent


def test_committed_list_reads_and_holds_no_accuracy_gate():
    rows = pending.read(ROOT / "signoff/pending")
    assert rows, "the brief is not all built, so the list cannot be empty"
    assert pending.accuracy_rows(rows) == []


def test_accuracy_rows_are_found(tmp_path):
    path = tmp_path / "pending"
    path.write_text("ci:arcs:sg13g2_dfrbp_1/tt_0p60V_m40C  slew 6% off\n"
                    "ci:reference  median 11%\n"
                    "belowrail:gate:sigma-a-b  18%\n"
                    "ci:liberty:sg13g2_dfrbp_1/tt_0p60V_m40C/present  left out: CLK->Q misses\n"
                    "belowrail:unbuilt:mpr-core  the elimination is not written yet\n")
    found = [key for key, _ in pending.accuracy_rows(pending.read(path))]
    assert found == ["ci:arcs:sg13g2_dfrbp_1/tt_0p60V_m40C", "ci:reference", "belowrail:gate:sigma-a-b"]


def test_garbled_row_fails_with_its_line(tmp_path):
    path = tmp_path / "pending"
    path.write_text("# comment\nbelowrail:unbuilt:mpr-core  the elimination is not written yet\nno key here\n")
    with pytest.raises(pending.PendingError, match="pending:3"):
        pending.read(path)


def test_missing_list_fails(tmp_path):
    with pytest.raises(pending.PendingError, match="missing"):
        pending.read(tmp_path / "pending")
