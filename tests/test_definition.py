"""Our check tables against the kit's, and the least passing offset under other pass rules
(belowrail/char/definition.py), without ngspice.

Made-up tables are in ps on ns axes. The made-up push-out curve is p(x) = A / (x - X0) for an output
that ended right at x > CAPTURE, so that the least offset at limit l is X0 + A / l exactly; the
held output's excursion falls as e(x) = B / (x - X0) above FLIP and flips below it."""
import math
from pathlib import Path

import numpy as np
import pytest

from belowrail.__main__ import main
from belowrail.char import criterion, definition, spice
from belowrail.char.arcs import LibertyError
from belowrail.char.checks import KINDS, Point
from belowrail.char.corners import KIT_CORNERS
from belowrail.char.definition import Definition, Runs, StudyError, least_passing, verdict
from belowrail.char.liberty import Table1D
from belowrail.char.tables import Table

NS, PS = 1e-9, 1e-12
CELL = "sg13g2_dfrbp_1"
LIBRARY = Path(__file__).parent.parent / "lib/typ_1p20V_25C/sg13g2_belowrail_typ_1p20V_25C.lib"
SETUP = ("D", "CLK", "setup_rising", None, "rise_constraint")
HOLD = ("D", "CLK", "hold_rising", None, "rise_constraint")
PULSE = ("CLK", "CLK", "min_pulse_width", None, "rise_constraint")
X0, A, CAPTURE = 100 * PS, 2 * PS, 102 * PS
B, FLIP = 1 * PS, 104 * PS


# ---- kit_ratios

def compare(monkeypatch, ours, kit):
    files = {"ours.lib": ours, "kit.lib": kit}
    monkeypatch.setattr(definition, "check_tables", lambda path, cell: files[path])
    return definition.kit_ratios("ours.lib", "kit.lib", CELL)


def test_ours_is_read_bilinearly_at_the_kits_points_off_our_grid(monkeypatch):
    # ours at (0.5, 0.5) ns: 0.375 x 1 + 0.375 x 5 + 0.125 x 3 + 0.125 x 11 = 4 ps; at (0.5, 1) ns: 5 ps
    ours = Table([0, 1 * NS], [0, 2 * NS], np.array([[1, 3], [5, 11]]) * PS)
    kit = Table([0.5 * NS], [0.5 * NS, 1 * NS], np.array([[2, 10]]) * PS)
    found = compare(monkeypatch, {SETUP: ours}, {SETUP: kit})
    (row,) = found.tables
    assert row.key == SETUP and row.points == 2 and row.zero_kit == 0
    assert row.ratio == pytest.approx((4 / 2 + 5 / 10) / 2)
    assert row.difference == pytest.approx((2 - 5) / 2 * PS)
    assert found.only_ours == found.only_kit == ()


# ours at 0.25, 0.5, 0.75 ns reads 15, 20, 25 ps; the kit's values give ratios 1, 4, 2 in one order
# and 2, 4, 1 in the other, so the median (2) is last in one and first in the other
@pytest.mark.parametrize("kit_ps, difference_ps", [((15, 5, 12.5), 12.5), ((7.5, 5, 25), 7.5)],
                         ids=["median_last", "median_first"])
def test_a_pulse_width_is_read_linearly_and_the_median_is_the_middle_value(monkeypatch, kit_ps, difference_ps):
    ours = Table1D([0, 1 * NS], np.array([10, 30]) * PS)
    kit = Table1D(np.array([0.25, 0.5, 0.75]) * NS, np.array(kit_ps) * PS)
    (row,) = compare(monkeypatch, {PULSE: ours}, {PULSE: kit}).tables
    assert row.ratio == pytest.approx(2) and row.points == 3
    assert row.difference == pytest.approx(difference_ps * PS)


def test_a_kit_value_of_zero_leaves_the_ratio_and_is_counted(monkeypatch):
    ours = Table1D([0, 1 * NS], np.array([10, 30]) * PS)
    kit = Table1D(np.array([0.25, 0.5, 0.75]) * NS, np.array([0, 10, 5]) * PS)
    (row,) = compare(monkeypatch, {PULSE: ours}, {PULSE: kit}).tables
    assert row.zero_kit == 1 and row.points == 3
    assert row.ratio == pytest.approx((20 / 10 + 25 / 5) / 2)
    assert row.difference == pytest.approx(15 * PS)
    only_zero = Table1D(np.array([0.25]) * NS, np.array([0.0]))
    (row,) = compare(monkeypatch, {PULSE: ours}, {PULSE: only_zero}).tables
    assert row.ratio is None and row.zero_kit == 1


def test_a_table_in_one_file_only_is_named(monkeypatch):
    table = Table1D([0, 1 * NS], np.array([10, 30]) * PS)
    grid = Table([0, 1 * NS], [0, 1 * NS], np.ones((2, 2)) * PS)
    found = compare(monkeypatch, {PULSE: table, SETUP: grid}, {PULSE: table, HOLD: grid})
    assert [row.key for row in found.tables] == [PULSE]
    assert found.only_ours == (SETUP,) and found.only_kit == (HOLD,)


def test_a_missing_library_fails(tmp_path):
    with pytest.raises(LibertyError, match="does not exist"):
        definition.kit_ratios(tmp_path / "none.lib", LIBRARY, CELL)


def test_a_garbled_library_fails_naming_it(tmp_path):
    text = LIBRARY.read_text().splitlines(keepends=True)
    garbled = tmp_path / "garbled.lib"
    garbled.write_text("".join(text[:len(text) // 2]))
    with pytest.raises(LibertyError, match=f"{garbled}: line "):
        definition.kit_ratios(LIBRARY, garbled, CELL)


# ---- pass rules

PUSH_10 = Definition("push-out 10%", "push_out", criterion.PUSH_OUT)
HELD_10 = Definition("excursion 10%", "excursion", criterion.RUNT_SHARE)


def moving(push_out, settled=True, limit=criterion.PUSH_OUT):
    """An Outcome as criterion.judge gives it for a moving output."""
    if not settled:
        return criterion.Outcome("d", False, push_out, "ended wrong")
    return criterion.Outcome("d", push_out <= limit, push_out, "", True)


def held(excursion, settled=True):
    if not settled:
        return criterion.Outcome("r", False, None, "flipped", False, excursion)
    return criterion.Outcome("r", excursion < criterion.RUNT_SHARE, None, "", True, excursion)


def test_each_kind_takes_the_products_definition_first():
    assert [item.name for item in definition.definitions_of(KINDS["setup_rise"])] == [
        "push-out 10%", "push-out 5%", "push-out 20%", "push-out 40%", "capture only"]
    assert [item.name for item in definition.definitions_of(KINDS["removal_rise"])] == [
        "excursion 10%", "excursion 5%", "excursion 20%", "excursion 40%", "ends cleared"]
    assert definition.product_definition(KINDS["hold_fall"]).limit == criterion.PUSH_OUT
    assert definition.product_definition(KINDS["removal_rise"]).limit == criterion.RUNT_SHARE


def test_a_push_out_at_the_limit_passes_and_just_past_it_fails():
    limit = Definition("push-out 20%", "push_out", 0.2)
    assert verdict(limit, [moving(0.2)]) and not verdict(limit, [moving(math.nextafter(0.2, 1))])
    assert verdict(PUSH_10, [moving(criterion.PUSH_OUT)])
    assert not verdict(PUSH_10, [moving(math.nextafter(criterion.PUSH_OUT, 1))])


def test_an_excursion_at_the_limit_fails_and_just_below_it_passes():
    limit = Definition("excursion 20%", "excursion", 0.2)
    assert not verdict(limit, [held(0.2)]) and verdict(limit, [held(math.nextafter(0.2, 0))])
    assert not verdict(HELD_10, [held(criterion.RUNT_SHARE)])
    assert verdict(HELD_10, [held(math.nextafter(criterion.RUNT_SHARE, 0))])


def test_an_output_that_ended_wrong_fails_every_definition():
    for rule in definition.MOVING:
        assert not verdict(rule, [moving(0.01, settled=False)])
    for rule in definition.HELD:
        assert not verdict(rule, [held(1.0, settled=False)])
    capture = Definition("capture only", "settled")
    assert verdict(capture, [moving(3.0)]) and not verdict(capture, [moving(3.0), moving(None, settled=False)])


@pytest.mark.parametrize("outcome", [("d", True), criterion.Outcome("d", True, None, "", True),
                                     criterion.Outcome("d", True, math.nan, "", True),
                                     criterion.Outcome("d", True, -1.0, "", True)],
                         ids=["tuple", "no_push_out", "nan", "zero_delay"])
def test_a_garbled_outcome_fails(outcome):
    with pytest.raises(StudyError):
        verdict(PUSH_10, [outcome])


def test_a_verdict_against_judges_at_the_criterions_limit_fails():
    with pytest.raises(StudyError, match="disagree"):
        verdict(PUSH_10, [criterion.Outcome("d", True, 0.15, "", True)])


# ---- least passing offset on made-up curves

def push_out_curve(x):
    return moving(A / (x - X0)) if x > CAPTURE else moving(None, settled=False)


def excursion_curve(x):
    return held(min(B / (x - X0), 1.0)) if x > FLIP else held(1.0, settled=False)


def runs_of(curve, log=None):
    def simulate(offsets, tag):
        if log is not None:
            log.append(list(offsets))
        return [[curve(x)] for x in offsets]
    return Runs(simulate, "made-up")


@pytest.mark.parametrize("limit", definition.LIMITS)
def test_each_push_out_limit_finds_its_offset_on_the_passing_side(limit):
    rule = Definition(f"push-out {limit:.0%}", "push_out", limit)
    found = least_passing(rule, runs_of(push_out_curve), 150 * PS, 25 * PS)
    edge = X0 + A / limit
    assert edge <= found.value <= edge + 1 * PS
    assert found.figure == pytest.approx(A / (found.value - X0))


def test_capture_only_finds_where_the_output_first_ends_right():
    found = least_passing(Definition("capture only", "settled"), runs_of(push_out_curve), 150 * PS, 25 * PS)
    assert CAPTURE < found.value <= CAPTURE + 1 * PS and found.figure is None


@pytest.mark.parametrize("limit", definition.LIMITS)
def test_each_excursion_limit_finds_its_offset(limit):
    rule = Definition(f"excursion {limit:.0%}", "excursion", limit)
    found = least_passing(rule, runs_of(excursion_curve), 150 * PS, 25 * PS)
    edge = max(X0 + B / limit, FLIP)
    assert edge <= found.value <= edge + 1 * PS


def test_the_definitions_of_a_point_share_its_runs():
    log = []
    runs = runs_of(push_out_curve, log)
    values = {rule.name: least_passing(rule, runs, 150 * PS, 25 * PS).value for rule in definition.MOVING}
    shared = sum(len(offsets) for offsets in log)
    assert shared == len(runs.seen)
    # the product's definition again costs no run, and gives the same value
    assert least_passing(PUSH_10, runs, 150 * PS, 25 * PS).value == values["push-out 10%"]
    assert sum(len(offsets) for offsets in log) == shared
    separate = 0
    for rule in definition.MOVING:
        own = runs_of(push_out_curve)
        least_passing(rule, own, 150 * PS, 25 * PS)
        separate += len(own.seen)
    assert shared < separate


def test_a_limit_just_below_every_push_out_run_finds_no_passing_offset():
    plateau = 0.1 + 1e-9

    def curve(x):
        return moving(plateau) if x > CAPTURE else moving(None, settled=False)
    with pytest.raises(StudyError, match="push-out 10%.*every offset run fails"):
        least_passing(PUSH_10, runs_of(curve), 150 * PS, 25 * PS)
    just_past = Definition("push-out just past", "push_out", plateau)
    assert CAPTURE < least_passing(just_past, runs_of(curve), 150 * PS, 25 * PS).value <= CAPTURE + 1 * PS


def test_a_verdict_that_is_not_monotone_in_the_offset_fails():
    def curve(x):
        return moving(0.01) if x < 120 * PS else moving(0.5)
    with pytest.raises(StudyError, match="not monotone"):
        least_passing(PUSH_10, runs_of(curve), 120 * PS, 25 * PS)


def test_a_run_that_returns_the_wrong_count_fails():
    runs = Runs(lambda offsets, tag: [[push_out_curve(offsets[0])]], "made-up")
    with pytest.raises(StudyError, match="1 outcomes for 2 offsets"):
        least_passing(PUSH_10, runs, 150 * PS, 25 * PS)


def test_a_garbled_outcome_from_a_run_fails():
    runs = Runs(lambda offsets, tag: [[(True, 0.05)] for _ in offsets], "made-up")
    with pytest.raises(StudyError, match="not a criterion.Outcome"):
        least_passing(PUSH_10, runs, 150 * PS, 25 * PS)


# ---- the report and the command

def made_up_row(kind, t, kit, values, search):
    rules = definition.definitions_of(KINDS[kind])
    found = {rule.name: definition.Found(rule.name, value, None, 3, None if value is not None else "no bracket",
                                         0.05 if value is not None and rule.limit else None)
             for rule, value in zip(rules, values)}
    return {"cell": CELL, "kind": kind, "point": Point("p", t, t), "kit": kit, "tcq_long": 0.3 * NS,
            "found": found, "study_transients": 30, "search": {"value": search, "transients": 8}}


def test_the_report_says_it_is_generated_and_gives_each_kind_and_the_summary(tmp_path):
    rows = [made_up_row("setup_rise", t, 0.2 * NS, [0.24 * NS, 0.26 * NS, 0.22 * NS, 0.21 * NS, 0.2 * NS],
                        0.2405 * NS) for t in (0.0186 * NS, 2.5074 * NS)]
    rows += [made_up_row("removal_rise", t, -0.2 * NS, [None, -0.25 * NS, -0.25 * NS, -0.25 * NS, -0.25 * NS],
                         -0.25 * NS) for t in (0.0186 * NS, 2.5074 * NS)]
    path = definition.write_report(tmp_path / "report.md", KIT_CORNERS["typ_1p20V_25C"], rows, "made-up command",
                                   {"runs": 5, "dut_transients": 9, "core_seconds": 3.2}, [6, 7], 2, "kit.lib", 1e-15)
    lines = path.read_text().splitlines()
    assert lines[2].startswith("Generated by `made-up command`; do not edit by hand.")
    assert "Cores 6, 7, 2 ngspice processes at once" in lines[2] and "9 DUT-transients" in lines[2]
    setup, removal = [line for line in lines if line.startswith("| 0.0186 |")]
    # columns in the order 5, 10, 20, 40%, capture; the product's (10%) is the one the search meets
    assert "| 0.2600 (1.30) | 0.2400 (1.20) | 0.2200 (1.10) | 0.2100 (1.05) | 0.2000 (1.00) | 5.00 |" in setup
    assert setup.endswith("| 0.2405 | +0.5 | 30, 8 |")
    assert "| failed: no bracket |" in removal and removal.endswith("| -0.2500 | - | 30, 8 |")
    summary = [line for line in lines if line.startswith(f"| {CELL} |")]
    assert summary[0] == f"| {CELL} | setup_rising rise_constraint | +40.0 | 1.20 | +40.0 | 1.20 |"
    assert summary[1] == f"| {CELL} | removal_rising rise_constraint | failed | - | failed | - |"


@pytest.mark.parametrize("search, agrees", [(0.2420 * NS, True), (0.2380 * NS, True),
                                            (0.2420 * NS + 1e-15, False), (0.2380 * NS - 1e-15, False),
                                            (None, False)],
                         ids=["2ps_above", "2ps_below", "past_above", "past_below", "search_failed"])
def test_the_search_agrees_with_the_study_within_2_ps(search, agrees):
    row = made_up_row("setup_rise", 0.0186 * NS, 0.2 * NS, [0.24 * NS, 0.26 * NS, 0.22 * NS, 0.21 * NS, 0.2 * NS],
                      search)
    assert definition.agrees(row) is agrees
    failed = made_up_row("setup_rise", 0.0186 * NS, 0.2 * NS, [None, 0.26 * NS, 0.22 * NS, 0.21 * NS, 0.2 * NS],
                         0.24 * NS)
    assert not definition.agrees(failed)


def test_the_study_refuses_a_corner_without_kit_tables(monkeypatch, capsys, tmp_path):
    def run(deck, folder, *arguments, **options):
        raise AssertionError(f"ngspice started in {folder}")
    monkeypatch.setattr(spice, "run", run)
    assert main(["char", "--definition-study", "--corners", "tt_0p60V_m40C", "--build", str(tmp_path / "build"),
                 "--report", str(tmp_path / "reports"), "--jobs", "1"]) == 2
    line = capsys.readouterr().err.strip()
    assert line.startswith("belowrail char: tt_0p60V_m40C is not a kit corner")
    assert not (tmp_path / "reports").exists()


# ---- the report's lines against the kit

def test_the_report_gives_each_tables_medians_against_the_kit(monkeypatch):
    from belowrail.char import report
    ours = Table([0, 1 * NS], [0, 2 * NS], np.array([[1, 3], [5, 11]]) * PS)
    kit = Table([0.5 * NS], [0.5 * NS, 1 * NS], np.array([[2, 10]]) * PS)
    found = compare(monkeypatch, {SETUP: ours, HOLD: ours}, {SETUP: kit})
    lines = report._kit_lines(found)
    (row,) = [line for line in lines if line.startswith("| D |")]
    assert row == "| D | setup_rising | CLK | rise_constraint | 2 | 1.250 | -1.5 |"
    assert lines[-1] == "Tables in ours only: D CLK hold_rising rise_constraint."
