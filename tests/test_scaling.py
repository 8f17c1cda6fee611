"""Supply scaling: the table and its ratios, failed corners, the missing netlist; simulations stood in for."""
from pathlib import Path
import math

import pytest

from belowrail.char import delay, scaling, spice
from belowrail.char.corners import KIT_CORNERS, Corner
from belowrail.char.pool import Pool

TYP = KIT_CORNERS["typ_1p20V_25C"]
COLD = Corner("tt_0p44V_m40C", "tt", 0.44, -40)
HOT = Corner("tt_0p30V_125C", "tt", 0.30, 125)
RAMP = delay.Thresholds().full_swing(scaling.TRANSITION)


def _row(corner, rise, fall, cap=None, step=None):
    return scaling.Scaling(corner, RAMP, rise, fall, cap, step)


def _table(lines):
    """Data rows of the section's table, by corner name, as lists of cells."""
    rows = [line.strip("|").split("|") for line in lines if line.startswith("| ") and not line.startswith("| corner")]
    return {cells[0].strip(): [cell.strip() for cell in cells[1:]] for cells in rows}


def test_ratio_is_each_delay_over_typical():
    rows = [_row(TYP, 0.4e-9, 0.5e-9), _row(COLD, 20e-9, 10e-9, 0.2e-9)]
    found = scaling.ratios(rows)
    assert list(found["cell_rise"]) == [pytest.approx(1.0, abs=0), pytest.approx(50.0, rel=1e-12, abs=0)]
    assert list(found["cell_fall"]) == [pytest.approx(1.0, abs=0), pytest.approx(20.0, rel=1e-12, abs=0)]


def test_table_rows_in_the_liberty_units():
    rows = [_row(TYP, 0.4e-9, 0.5e-9, None, 0.0123e-9), _row(COLD, 20e-9, 10e-9, 0.2e-9, 0.2e-9)]
    lines = scaling.report_lines(rows, "python -m belowrail vth", "abc1234", "build/char/vth/supply_scaling.png")
    table = _table(lines)
    assert table["typ_1p20V_25C"] == ["1.20", "25", "1.667", "0.4000", "0.5000", "1.00", "1.00", "edge rule", "0.0123"]
    assert table["tt_0p44V_m40C"] == ["0.44", "-40", "1.667", "20.0000", "10.0000", "50.00", "20.00", "0.2", "0.2"]
    assert any("`python -m belowrail vth` at commit abc1234" in line for line in lines)
    assert any("transition 1 ns and load 0.005 pF" in line for line in lines)
    assert lines[-1] == "Functional failures: none."


def test_a_failed_corner_is_listed_with_its_point_not_given_a_value():
    failure = ("at transition 1 ns, load 0.005 pF: clock at transition 1 ns, load 5 fF: qr ended at 0.01 V, "
               "expected 0.3 V")
    rows = [_row(TYP, 0.4e-9, 0.5e-9), scaling.Scaling(HOT, RAMP, failure=failure)]
    lines = scaling.report_lines(rows, "python -m belowrail vth", "abc1234", "supply_scaling.png")
    assert _table(lines)["tt_0p30V_125C"][3:7] == ["functional failure", "functional failure", "-", "-"]
    assert lines[-1] == f"Functional failures: tt_0p30V_125C: {failure}."
    assert math.isnan(scaling.ratios(rows)["cell_rise"][1])


def test_a_failure_with_a_value_or_a_value_missing_is_an_error():
    with pytest.raises(scaling.ScalingError, match="tt_0p30V_125C: a functional failure carries no value"):
        scaling.Scaling(HOT, RAMP, 1e-9, math.nan, failure="qr ended at 0 V")
    with pytest.raises(scaling.ScalingError, match="tt_0p30V_125C: .* not positive delays"):
        scaling.Scaling(HOT, RAMP, 1e-9, math.nan)
    with pytest.raises(scaling.ScalingError, match="not positive delays"):
        scaling.Scaling(HOT, RAMP)


def test_no_reference_or_a_failed_reference_is_an_error():
    with pytest.raises(scaling.ScalingError, match="0 rows of the reference corner typ_1p20V_25C"):
        scaling.report_lines([_row(COLD, 20e-9, 10e-9)], "python -m belowrail vth", "abc1234", "p.png")
    rows = [scaling.Scaling(TYP, RAMP, failure="qr ended at 0 V"), _row(COLD, 20e-9, 10e-9)]
    with pytest.raises(scaling.ScalingError, match="reference corner typ_1p20V_25C failed"):
        scaling.ratios(rows)


def test_missing_netlist_names_make_extract(tmp_path):
    with pytest.raises(scaling.ScalingError, match=r"sg13g2_dfrbp_1.spice: .* missing; `make extract` writes it"):
        scaling.netlist(tmp_path)


def test_plot_is_written(tmp_path):
    rows = [_row(TYP, 0.4e-9, 0.5e-9), _row(COLD, 20e-9, 10e-9), _row(Corner("tt_0p60V_m40C", "tt", 0.6, -40),
                                                                        3e-9, 2e-9),
            scaling.Scaling(HOT, RAMP, failure="qr ended at 0 V")]
    path = scaling.plot(rows, tmp_path / "vth" / "supply_scaling.png")
    assert path.read_bytes()[:8] == b"\x89PNG\r\n\x1a\n"


def _netlist():
    path = Path("build/extracted/sg13g2_dfrbp_1.spice").resolve()
    assert path.is_file(), "the extracted netlist is missing: `make test` extracts it first"
    return path


def _fake_runs(failing):
    """run_points stand-in: every measure 100 ns, slow enough for a step study; qr fails in runs tagged failing."""
    def run_points(bench, group, sides, points, estimate, tag):
        found = []
        for t, l in points:
            failures = []
            if tag.startswith(failing):
                failures.append(delay.Failure(group.name, "", t, l, "qr", 0.01, bench.corner.vdd))
            found.append(({"": {name: 100e-9 for name in group.measures()}}, failures))
        return found
    return run_points


@pytest.mark.parametrize("failing, says", [("pilot", "a DUT did not switch within 5 windows"),
                                           ("step", "step study at cap 1 ns"),
                                           ("point", "clock at transition 1 ns, load 5 fF: qr ended at 0.01 V")])
def test_a_dut_that_does_not_switch_gives_a_listed_failure(monkeypatch, tmp_path, failing, says):
    monkeypatch.setattr(delay, "run_points", _fake_runs(failing))
    # no history: the decks fall back to the bare preset, which the stand-in never reads
    monkeypatch.setattr(delay, "run_history", lambda *arguments: None)
    row = scaling.measure_corner(COLD, _netlist(), tmp_path, Pool(1))
    assert math.isnan(row.cell_rise) and math.isnan(row.cell_fall)
    assert row.failure.startswith("at transition 1 ns, load 0.005 pF: ")
    assert says in row.failure


def test_every_dut_switching_gives_the_values_and_the_cap(monkeypatch, tmp_path):
    monkeypatch.setattr(delay, "run_points", _fake_runs("none"))
    monkeypatch.setattr(delay, "run_history", lambda *arguments: None)
    row = scaling.measure_corner(COLD, _netlist(), tmp_path, Pool(1))
    assert (row.cell_rise, row.cell_fall, row.failure) == (100e-9, 100e-9, "")
    # every candidate agrees with the shortest, so the longest is the cap, and the cap is the point's step
    assert row.max_step == max(delay.STEP_CANDIDATES)
    assert row.step == max(delay.STEP_CANDIDATES)


def test_a_failed_run_is_an_error_not_a_failure(monkeypatch, tmp_path):
    def run_points(*arguments):
        raise spice.SpiceError("deck.sp: ngspice error: timestep too small")
    monkeypatch.setattr(delay, "run_points", run_points)
    with pytest.raises(spice.SpiceError, match="timestep too small"):
        scaling.measure_corner(COLD, _netlist(), tmp_path, Pool(1))
