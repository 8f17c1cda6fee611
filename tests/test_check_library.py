"""The independent check of a written library's timing checks (independent.check_library), the noise floor
(checks.measure_floor), a corner whose floor does not hold (checks.characterise_checks), their reports
(independent.write_check_report, flow.check_summary, report._check_lines) and the command
(independent.check_command), without ngspice: checks.Checker is replaced by fakes.

The written tables are made-up surfaces v = a + b t + c r + d t r (t the constrained pin's transition, r
the related pin's; a + b t for a pulse width), which bilinear interpolation reproduces exactly, so the
fake's edge is known off the grid without calling independent.interpolate: Q passes where the offset is at
least that surface plus a shift per kind (and per case). The axes are made up, of unequal lengths, so
that an axis taken for the other shows. Times SI, figures in the reports ns and ps.
"""
import itertools
from types import SimpleNamespace
import threading

import numpy as np
import pytest

from belowrail.char import (arcs, checks, corners, criterion, delay, flow, independent, liberty, provenance, report,
                            spice, tables, thresholds)
from belowrail.char.checks import KINDS, CheckResult, TableResult

NS = 1e-9
PS = 1e-12
CELL = "sg13g2_dfrbp_1"
CORNER = corners.corner("tt_0p60V_m40C")
TCQ = 3.1 * NS
DATA = np.array([0.26226, 7.280676, 17.8083, 35.35434]) * NS
CLOCK = np.array([0.3, 1.1, 2.6, 5.0, 9.0, 14.0]) * NS
PULSE = np.array([0.2, 0.9, 3.1, 8.8, 21.0]) * NS
INSIDE, PAST = 9.9 * PS, 10.5 * PS


def _surface(n, one_d):
    a, b, c, d = (0.2 + 0.05 * n) * NS, 0.04 + 0.01 * n, -0.03 + 0.005 * n, (1 + n) * 1e6
    if one_d:
        # a pulse width is never below one full ramp (t / 0.6 at 20-80% slews): these lie well above it
        return lambda t, r: a + (2 + b) * t
    return lambda t, r: a + b * t + c * r + d * t * r


SURFACES = {name: _surface(n, kind.one_d) for n, (name, kind) in enumerate(KINDS.items())}
THRESHOLDS = delay.Thresholds()


def _key(kind):
    return kind.pin, kind.related_pin, kind.timing_type, None, kind.table


def library(drop=None):
    """{(pin, related, timing_type, when, table): Table or Table1D}, as arcs.check_tables reads them."""
    found = {}
    for name, kind in KINDS.items():
        if name == drop:
            continue
        v = SURFACES[name]
        found[_key(kind)] = tables.Table1D(PULSE, [v(t, t) for t in PULSE]) if kind.one_d else \
            tables.Table(DATA, CLOCK, [[v(t, c) for c in CLOCK] for t in DATA])
    return found


def bench():
    return SimpleNamespace(cell=CELL, corner=CORNER, history={})


@pytest.fixture(autouse=True)
def no_ngspice(monkeypatch):
    def refuse(*args, **kwargs):
        raise AssertionError("ngspice was asked to run")
    monkeypatch.setattr(spice, "run", refuse)
    monkeypatch.setattr(delay, "run_history", lambda bench, group, transition, settle: {})


class FakeChecker:
    """checks.Checker of a made-up cell: Q passes an offset at or past surface + shift of its kind and
    case; shifts {kind name or (kind name, case name): s}. pairs and calls keep what was run."""
    shifts = {}

    def __init__(self, bench, load, folder, variant=checks.BASELINE):
        self.bench, self.load, self.folder = bench, load, folder
        self.setting = SimpleNamespace(variant=variant, thresholds=THRESHOLDS)
        self.estimates, self.calls, self.pairs = {}, [], []
        self._lock = threading.Lock()
        type(self).made.append(self)

    def _moving_kind(self, kind):
        return KINDS[kind.reference] if kind.reference else kind

    def estimate(self, kind, ends):
        with self._lock:
            self.estimates.setdefault(self._moving_kind(kind).name, [(end, TCQ, 0.2 * NS) for end in ends])

    def delay_estimate(self, kind, point):
        return 1.5 * TCQ

    def reference(self, kind, point, check_long=False):
        return {case.name: TCQ for case in kind.cases}, 0.2 * NS, 0.03 * NS

    def edge(self, kind, case, point):
        shift = self.shifts.get((kind.name, case.name), self.shifts.get(kind.name, 0.0))
        return SURFACES[kind.name](point.constrained, point.related) + shift

    def outcomes(self, kind, point, offset, name):
        row = []
        for case in kind.cases:
            ok = offset >= self.edge(kind, case, point)
            why = "" if ok else f"tcq {1.3 * TCQ * 1e12:.4g} ps is 30% above {TCQ * 1e12:.4g} ps, limit 10%"
            row.append(criterion.Outcome(f"{kind.name}_{case.name}_{point.label}_{name}", ok, 0.02 if ok else 0.3,
                                         why, True))
        return row

    def offsets_outcomes(self, kind, point, offsets, tag):
        least = checks.least_offset(kind, point, self.setting.thresholds)
        assert least is None or min(offsets) >= least, "an offset below one full ramp was offered"
        with self._lock:
            self.calls.append((kind.name, point, tuple(offsets)))
        return [self.outcomes(kind, point, offset, f"{tag}_{n}") for n, offset in enumerate(offsets)]

    def pair(self, kind, point, value, d, tag):
        """As Checker.pair: the unsafe side not run below the least offset."""
        with self._lock:
            self.pairs.append((kind.name, point, value, d, tag))
        least = checks.least_offset(kind, point, self.setting.thresholds)
        safe = criterion.worst(self.outcomes(kind, point, value + d, f"{tag}_safe"))
        unsafe = None if least is not None and value - d < least else \
            criterion.worst(self.outcomes(kind, point, value - d, f"{tag}_unsafe"))
        sides = 1 if unsafe is None else 2
        return checks.Pair(point, value, d, safe, unsafe, {case.name: TCQ for case in kind.cases},
                           len(self._moving_kind(kind).cases) + sides * len(kind.cases))


def fake(monkeypatch, base=FakeChecker, **attributes):
    made = []
    found = type("Fake", (base,), {"made": made, **attributes})
    monkeypatch.setattr(checks, "Checker", found)
    monkeypatch.setattr(independent, "Checker", found)
    return made


def check(monkeypatch, shifts, found=None, jobs=1, edge=False, base=FakeChecker, **attributes):
    made = fake(monkeypatch, base, shifts=shifts, **attributes)
    rows = independent.check_library(bench(), library() if found is None else found, 1e-15, "/nowhere", jobs,
                                     edge=edge)
    return rows, made


def _by_kind(rows):
    found = {}
    for row in rows:
        found.setdefault(row["kind"], []).append(row)
    return found


def _pair_transients(kind):
    moving = KINDS[kind.reference] if kind.reference else kind
    return len(moving.cases) + 2 * len(kind.cases)


# ---- check_library

@pytest.mark.parametrize("sign", [1, -1], ids=["safe first", "unsafe first"])
def test_in_ci_edges_within_10_ps_of_the_table_hold_with_one_pair_a_point_and_no_other_deck(monkeypatch, sign):
    shifts = {name: sign * (-1) ** n * INSIDE for n, name in enumerate(KINDS)}
    rows, made = check(monkeypatch, shifts, jobs=3)
    assert len(made) == 1 and len(rows) == 3 * len(KINDS)
    assert [row["kind"] for row in rows] == [name for name in KINDS for _ in range(3)]
    for row in rows:
        kind = KINDS[row["kind"]]
        truth = SURFACES[kind.name](row["constrained"], row["related"])
        assert row["interpolated"] == pytest.approx(truth, rel=0, abs=1e-18)
        assert (row["holds"], row["verdict"], row["error"], row["runs"], row["why"]) == (True, "holds", None, 2, None)
        assert row["safe"] == "passed" and "above" in row["unsafe"]
        assert row["difference"] is None and row["transients"] == _pair_transients(kind)
    # exactly one pair per point, at the interpolated value and CHECK_OFFSET, and no search, sweep or bisection
    assert made[0].calls == []
    pairs = sorted(made[0].pairs, key=lambda pair: (list(KINDS).index(pair[0]), made[0].pairs.index(pair)))
    assert len(pairs) == len(rows)
    for row, (name, point, value, d, _) in zip(rows, pairs):
        assert (name, point.constrained, point.related, value, d) == \
            (row["kind"], row["constrained"], row["related"], row["interpolated"], criterion.CHECK_OFFSET)


@pytest.mark.parametrize("sign", [1, -1], ids=["safe first", "unsafe first"])
def test_the_release_check_finds_the_edge_of_a_point_that_held_within_1_ps_on_its_passing_side(monkeypatch, sign):
    shifts = {name: sign * (-1) ** n * INSIDE for n, name in enumerate(KINDS)}
    rows, made = check(monkeypatch, shifts, jobs=3, edge=True)
    assert len(rows) == 3 * len(KINDS) and len(made[0].pairs) == len(rows)
    for row in rows:
        kind = KINDS[row["kind"]]
        assert (row["holds"], row["verdict"], row["error"], row["why"]) == (True, "holds", None, None)
        # then five bisections from 20 ps to within 1 ps, the edge on its passing side
        assert row["runs"] == 2 + 5
        assert row["transients"] == _pair_transients(kind) + 5 * len(kind.cases)
        assert shifts[kind.name] <= row["difference"] <= shifts[kind.name] + criterion.SWEEP_STEP
    # the pair's own offsets are never run again
    assert len(made[0].calls) == 5 * len(rows)
    for row in rows:
        for name, point, (offset,) in made[0].calls:
            if (name, point.constrained, point.related) == (row["kind"], row["constrained"], row["related"]):
                assert abs(offset - row["interpolated"]) < criterion.CHECK_OFFSET


@pytest.mark.parametrize("early, late", [("setup_rise", "setup_fall"), ("setup_fall", "setup_rise"),
                                         ("recovery_rise", "pulse_reset_low"), ("pulse_reset_low", "recovery_rise")])
def test_in_ci_edges_10p5_ps_either_side_do_not_hold_and_name_the_side(monkeypatch, early, late):
    rows, made = check(monkeypatch, {early: PAST, late: -PAST})
    found = _by_kind(rows)
    for row in found[early]:
        assert (row["holds"], row["verdict"], row["runs"], row["error"], row["difference"]) == \
            (False, "safe side fails", 2, None, None)
        assert "above" in row["safe"] and "above" in row["unsafe"]
    for row in found[late]:
        assert (row["holds"], row["verdict"], row["runs"], row["error"], row["difference"]) == \
            (False, "unsafe side passes", 2, None, None)
        assert row["safe"] == row["unsafe"] == "passed"
    assert all(row["holds"] for name, mine in found.items() if name not in (early, late) for row in mine)
    assert made[0].calls == []


@pytest.mark.parametrize("early, late", [("setup_rise", "setup_fall"), ("setup_fall", "setup_rise"),
                                         ("recovery_rise", "pulse_reset_low"), ("pulse_reset_low", "recovery_rise")])
def test_the_release_check_sweeps_edges_10p5_ps_either_side_to_the_error(monkeypatch, early, late):
    # the edge 10.5 ps to the safe side: +10 ps fails, the sweep's first pass is at +11 ps; 10.5 ps to the
    # unsafe side: -10 ps passes, -11 ps fails, and the least passing offset is -10 ps
    rows, _ = check(monkeypatch, {early: PAST, late: -PAST}, edge=True)
    found = _by_kind(rows)
    for row in found[early]:
        assert (row["holds"], row["verdict"], row["runs"], row["why"]) == (False, "safe side fails", 3, None)
        assert row["error"] == row["difference"] == pytest.approx(11 * PS, rel=0, abs=1e-16)
        assert "above" in row["safe"] and "above" in row["unsafe"]
    for row in found[late]:
        assert (row["holds"], row["verdict"], row["runs"], row["why"]) == (False, "unsafe side passes", 3, None)
        assert row["error"] == row["difference"] == pytest.approx(-10 * PS, rel=0, abs=1e-16)
        assert row["safe"] == row["unsafe"] == "passed"
    assert all(row["holds"] for name, mine in found.items() if name not in (early, late) for row in mine)


@pytest.mark.parametrize("name", list(KINDS))
def test_a_library_missing_one_table_fails_naming_it(monkeypatch, name):
    kind = KINDS[name]
    made = fake(monkeypatch)
    with pytest.raises(spice.SpiceError, match=f"no {kind.pin} {kind.timing_type} {kind.related_pin} {kind.table} "
                                                "table"):
        independent.check_library(bench(), library(drop=name), 1e-15, "/nowhere")
    assert made == []


@pytest.mark.parametrize("name", ["hold_fall", "pulse_clk_low"])
def test_a_table_of_one_point_fails(monkeypatch, name):
    found = library()
    kind = KINDS[name]
    found[_key(kind)] = tables.Table1D(PULSE[:1], [0.4 * NS]) if kind.one_d else \
        tables.Table(DATA, CLOCK[:1], np.full((len(DATA), 1), 0.4 * NS))
    made = fake(monkeypatch)
    with pytest.raises(ValueError, match="no interval"):
        independent.check_library(bench(), found, 1e-15, "/nowhere")
    assert made == []


def _inside(axis, x):
    k = int(np.searchsorted(axis, x)) - 1
    assert 0 <= k < len(axis) - 1 and axis[k] < x < axis[k + 1], (axis, x)
    share = (x - axis[k]) / (axis[k + 1] - axis[k])
    # off the grid and off every centre the refinement searched
    assert min(share, 1 - share) > 0.05 and abs(share - 0.5) > 0.05
    return k


def test_the_three_check_points_of_every_table_are_the_ones_the_pairs_judge(monkeypatch):
    rows, made = check(monkeypatch, {})
    points = {}
    for name, point, _, _, _ in made[0].pairs:
        points.setdefault(name, []).append((point.constrained, point.related))
    assert set(points) == set(KINDS)
    for name, found in points.items():
        kind = KINDS[name]
        mine = {row["where"]: (row["constrained"], row["related"]) for row in rows if row["kind"] == name}
        assert sorted(found) == sorted(mine.values()) and len(set(found)) == 3
        if kind.one_d:
            assert set(mine) == {"off grid", "last interval", "first interval"}
            assert all(t == r for t, r in found)
            assert _inside(PULSE, mine["off grid"][0]) == (len(PULSE) - 2) // 2
            assert _inside(PULSE, mine["last interval"][0]) == len(PULSE) - 2
            assert mine["first interval"][0] == (PULSE[0] + PULSE[1]) / 2
            continue
        assert set(mine) == {"off grid", "last interval", "grid line"}
        assert (_inside(DATA, mine["off grid"][0]), _inside(CLOCK, mine["off grid"][1])) == \
            ((len(DATA) - 2) // 2, (len(CLOCK) - 2) // 2)
        assert (_inside(DATA, mine["last interval"][0]), _inside(CLOCK, mine["last interval"][1])) == \
            (len(DATA) - 2, len(CLOCK) - 2)
        # on index_1's middle grid line exactly, halfway through a middle interval of index_2
        k = (len(CLOCK) - 2) // 2
        assert mine["grid line"] == (DATA[(len(DATA) - 1) // 2], (CLOCK[k] + CLOCK[k + 1]) / 2)


# every ordered pair of unequal cases of a table of more than one case: CLK pulses rising and falling,
# the RESET_B pulse in its four CLK and D states
CASE_PAIRS = [(name, first.name, second.name) for name, kind in KINDS.items() if len(kind.cases) > 1
              for first, second in itertools.permutations(kind.cases, 2)]


@pytest.mark.parametrize("name, late, early", CASE_PAIRS)
def test_a_table_of_several_cases_fails_where_one_case_fails(monkeypatch, name, late, early):
    shifts = {(name, late): PAST, (name, early): -INSIDE}
    for row in _by_kind(check(monkeypatch, shifts)[0])[name]:
        assert (row["holds"], row["verdict"]) == (False, "safe side fails")
    for row in _by_kind(check(monkeypatch, shifts, edge=True)[0])[name]:
        assert row["holds"] is False and row["error"] == pytest.approx(11 * PS, rel=0, abs=1e-16)


@pytest.mark.parametrize("name, slow, fast", CASE_PAIRS)
def test_a_table_of_several_cases_is_its_largest_case(monkeypatch, name, slow, fast):
    # the faster case alone passes at -10 ps; the slower does not, so the table holds
    rows, _ = check(monkeypatch, {(name, slow): -INSIDE, (name, fast): -PAST})
    assert all(row["holds"] and row["runs"] == 2 for row in _by_kind(rows)[name])


# ---- the pair's four verdicts, a garbled pair

def _outcome(captured):
    return criterion.Outcome("made_up", captured, 0.02 if captured else 0.3,
                             "" if captured else "tcq 4030 ps is 30% above 3100 ps, limit 10%", True)


class VerdictChecker(FakeChecker):
    """Every pair gives sides = (safe passes, unsafe passes); offsets off the pair's are refused."""
    sides = (True, False)

    def pair(self, kind, point, value, d, tag):
        with self._lock:
            self.pairs.append((kind.name, point, value, d, tag))
        safe, unsafe = self.sides
        return checks.Pair(point, value, d, _outcome(safe), _outcome(unsafe), {}, 3)


VERDICTS = [((True, False), "holds", True), ((False, False), "safe side fails", False),
            ((True, True), "unsafe side passes", False), ((False, True), "not monotone", False)]


@pytest.mark.parametrize("sides, verdict, holds", VERDICTS, ids=[verdict for _, verdict, _ in VERDICTS])
def test_each_verdict_of_the_pair_gives_its_row_and_status(monkeypatch, tmp_path, capsys, sides, verdict, holds):
    made = fake(monkeypatch, VerdictChecker, sides=sides)
    status, held, path = _command(monkeypatch, tmp_path, [CELL], {CELL: holds}, rows=None)
    assert (status, held) == (0 if holds else 1, {CORNER.name: holds})
    assert made[0].calls == [] and len(made[0].pairs) == 3 * len(KINDS)
    points = _points(path.read_text())
    assert len(points) == 3 * len(KINDS)
    for cells in points:
        assert cells[9:11] == [verdict, "yes" if holds else "NO"]
        assert cells[7] == ("passed" if sides[0] else "tcq 4030 ps is 30% above 3100 ps, limit 10%")
        assert cells[8] == ("passed" if sides[1] else "tcq 4030 ps is 30% above 3100 ps, limit 10%")
        assert cells[11:] == ["", "2", "-"]
    misses = [line for line in capsys.readouterr().out.splitlines() if line.startswith("MISS ")]
    assert len(misses) == (0 if holds else 3 * len(KINDS))
    assert all(f": {verdict}; safe side " in line for line in misses)


def test_the_release_check_runs_nothing_more_where_the_pair_is_not_monotone(monkeypatch):
    rows, made = check(monkeypatch, {}, edge=True, base=VerdictChecker, sides=(False, True))
    assert made[0].calls == [] and len(rows) == 3 * len(KINDS)
    for row in rows:
        assert (row["holds"], row["verdict"], row["error"], row["difference"]) == (False, "not monotone", None, None)
        assert "not monotonic in offset" in row["why"]


class GarbledChecker(FakeChecker):
    """The pairs of one kind raise error; the rest are the made-up cell's."""
    garbled, error = "hold_rise", spice.SpiceError("pair.log: line 412: garbled measure tcq_hold_rise_d")

    def pair(self, kind, point, value, d, tag):
        if kind.name == self.garbled:
            raise self.error
        return super().pair(kind, point, value, d, tag)


GARBLED = [spice.SpiceError("pair.log: line 412: garbled measure tcq_hold_rise_d"),
           delay.FunctionalFailure("pair_0: hold_rise_d ended at 0.61 V at the long offset, expected 0 V"),
           ValueError("ramp 1e-09 .. 2e-09 starts before the ramp before it ends")]


@pytest.mark.parametrize("error", GARBLED, ids=["garbled", "no switch", "refused deck"])
@pytest.mark.parametrize("garbled", ["hold_rise", "pulse_clk_high"])
@pytest.mark.parametrize("edge", [False, True], ids=["ci", "release"])
def test_a_pair_that_gave_no_verdict_is_a_miss_and_the_rest_still_run(monkeypatch, error, garbled, edge):
    rows, made = check(monkeypatch, {}, edge=edge, base=GarbledChecker, garbled=garbled, error=error)
    assert len(rows) == 3 * len(KINDS)
    for row in rows:
        if row["kind"] == garbled:
            assert (row["holds"], row["verdict"], row["runs"], row["difference"]) == (False, "no verdict", None, None)
            assert row["why"] == f"pair: {error}"
        else:
            assert row["holds"] is True
    assert not any(name == garbled for name, _, _ in made[0].calls)


class BrokenSweepChecker(FakeChecker):
    def offsets_outcomes(self, kind, point, offsets, tag):
        raise spice.SpiceError(f"{tag}.log: line 9: garbled measure final_{kind.name}")


def test_an_edge_search_that_gave_no_verdict_is_a_miss(monkeypatch):
    rows, _ = check(monkeypatch, {}, edge=True, base=BrokenSweepChecker)
    for row in rows:
        assert (row["holds"], row["verdict"], row["difference"]) == (False, "holds", None)
        assert row["why"] == f"edge search: c00.log: line 9: garbled measure final_{row['kind']}"


def test_a_pair_that_raises_another_error_stops_the_check(monkeypatch):
    with pytest.raises(RuntimeError, match="no pool"):
        check(monkeypatch, {}, base=GarbledChecker, error=RuntimeError("no pool"))


# ---- a pulse width at its least offset, one full ramp

def _at_least(constrained):
    return checks.least_offset(KINDS["pulse_clk_high"], checks.Point("p", constrained, constrained), THRESHOLDS)


class RampChecker(FakeChecker):
    """The pulse widths' edges lie at the least offset + shift."""

    def edge(self, kind, case, point):
        if not kind.one_d:
            return super().edge(kind, case, point)
        return checks.least_offset(kind, point, self.setting.thresholds) + self.shifts.get(kind.name, 0.0)


def _ramp_library():
    """Every pulse-width table at one full ramp."""
    found = library()
    for name, kind in KINDS.items():
        if kind.one_d:
            found[_key(kind)] = tables.Table1D(PULSE, [_at_least(t) for t in PULSE])
    return found


@pytest.mark.parametrize("edge", [False, True], ids=["ci", "release"])
@pytest.mark.parametrize("shift, holds", [(-5 * PS, True), (4.5 * PS, True), (9.9 * PS, True), (10.5 * PS, False)])
def test_a_pulse_width_at_one_full_ramp_holds_where_its_safe_side_passes(monkeypatch, edge, shift, holds):
    shifts = {name: shift for name, kind in KINDS.items() if kind.one_d}
    rows, made = check(monkeypatch, shifts, found=_ramp_library(), edge=edge, base=RampChecker)
    for row in rows:
        kind = KINDS[row["kind"]]
        if not kind.one_d:
            assert row["holds"] is True
            continue
        least = _at_least(row["constrained"])
        assert row["interpolated"] == pytest.approx(least, rel=1e-12)
        assert row["unsafe"] == "not run (below one full ramp)" and row["holds"] is holds
        assert row["verdict"] == ("holds" if holds else "safe side fails")
        if not edge:
            assert row["runs"] == 1 and row["difference"] is None
            continue
        # the edge is never below one full ramp: the least offset where the cell would pass narrower
        edge_found = row["interpolated"] + row["difference"]
        assert edge_found >= least
        if shift < 0:
            assert edge_found == least
        else:
            assert least + shift <= edge_found <= least + shift + criterion.SWEEP_STEP * (1 + 1e-6)
    # no offset below the least was offered (FakeChecker.offsets_outcomes asserts it)
    assert all(min(offsets) >= _at_least(point.constrained) for name, point, offsets in made[0].calls
               if KINDS[name].one_d)


# the table 15.4 ps above the ramp: the sweep's last pass is 0.4 ps above it, off the step grid
SWEEPS_DOWN = [(15.4 * PS, -5 * PS, 0.0), (15.4 * PS, -13 * PS, 0.0), (15.5 * PS, 0.3 * PS, 0.5 * PS)]


@pytest.mark.parametrize("above, shift, edge", SWEEPS_DOWN, ids=["passes 5 ps below", "passes 13 ps below",
                                                                 "fails at the ramp"])
def test_a_sweep_down_to_one_full_ramp_stops_there(monkeypatch, above, shift, edge):
    # the table `above` one full ramp and the cell's edge at the ramp + shift: -10 ps passes, and the sweep
    # walks down to the least offset and no further; the edge is the least offset where the cell passes
    # there, else the sweep's last pass above it
    over = [name for name, kind in KINDS.items() if kind.one_d]
    found = library()
    for name in over:
        found[_key(KINDS[name])] = tables.Table1D(PULSE, [_at_least(t) + above for t in PULSE])
    rows, made = check(monkeypatch, {name: shift for name in over}, found=found, edge=True, base=RampChecker)
    for row in rows:
        if row["kind"] not in over:
            continue
        least = _at_least(row["constrained"])
        assert (row["holds"], row["verdict"], row["why"]) == (False, "unsafe side passes", None)
        assert row["interpolated"] + row["error"] == pytest.approx(least + edge, rel=0, abs=1e-18)
        assert row["error"] == row["difference"] == pytest.approx(edge - above, rel=0, abs=1e-16)
    assert all(min(offsets) >= _at_least(point.constrained) for name, point, offsets in made[0].calls
               if KINDS[name].one_d)


# ---- measure_floor

class FloorChecker(FakeChecker):
    """Each variant's search of each setup table finds values[(variant, table)]."""
    values = {}

    def search(self, kind, point, predicted, half_width=None):
        with self._lock:
            self.calls.append((kind.name, point, predicted))
        return {"point": point.label, "kind": kind.name, "transients": 6,
                "value": self.values[(self.setting.variant.name, kind.table)]}


SHARES = (0.3, 0.0, 1.0, 0.55, 0.8)
VARIANTS = [variant.name for variant in checks.VARIANTS]


def floor_of(monkeypatch, spreads, bases=None, failed=None):
    bases = bases or {table: 0.0 for table in spreads}
    values = {(variant, table): bases[table] + spread * share
              for table, spread in spreads.items() for variant, share in zip(VARIANTS, SHARES)}
    if failed:
        values[failed] = None
    made = fake(monkeypatch, FloorChecker, values=values)
    found = checks.measure_floor(bench(), DATA, CLOCK, 1e-15, "/nowhere", 2)
    return found, made


@pytest.mark.parametrize("rise, fall", [(1.3 * PS, 0.4 * PS), (0.4 * PS, 1.3 * PS)])
def test_the_floor_is_the_larger_spread_of_the_two_setup_tables(monkeypatch, rise, fall):
    found, made = floor_of(monkeypatch, {"rise_constraint": rise, "fall_constraint": fall},
                           {"rise_constraint": 0.41 * NS, "fall_constraint": -0.12 * NS})
    assert found["tables"] == {"rise_constraint": pytest.approx(rise, rel=1e-9),
                               "fall_constraint": pytest.approx(fall, rel=1e-9)}
    assert found["floor"] == pytest.approx(1.3 * PS, rel=1e-9) and found["holds"] is True
    assert found["point"] == checks.NOISE_POINT
    # one checker per noise variant, each searching both tables once at d2c2
    assert [checker.setting.variant.name for checker in made] == VARIANTS
    for checker in made:
        assert sorted(name for name, _, _ in checker.calls) == ["setup_fall", "setup_rise"]
        assert {(point.constrained, point.related) for _, point, _ in checker.calls} == {(DATA[2], CLOCK[2])}


@pytest.mark.parametrize("factor, holds", [(1 - 1e-9, True), (1.0, False), (1 + 1e-9, False)],
                         ids=["just under", "at", "past"])
@pytest.mark.parametrize("table", ["rise_constraint", "fall_constraint"])
def test_the_floor_holds_only_under_the_bound(monkeypatch, factor, holds, table):
    # values from 0: the spread is then exact in binary, and at the bound is the bound itself
    other = "fall_constraint" if table == "rise_constraint" else "rise_constraint"
    found, _ = floor_of(monkeypatch, {table: criterion.NOISE_BOUND * factor, other: 0.5 * criterion.NOISE_BOUND})
    assert found["floor"] == criterion.NOISE_BOUND * factor
    assert found["holds"] is holds


@pytest.mark.parametrize("variant", [VARIANTS[0], VARIANTS[-1]])
@pytest.mark.parametrize("table", ["rise_constraint", "fall_constraint"])
def test_a_failed_variant_search_leaves_the_floor_unmeasured(monkeypatch, variant, table):
    found, _ = floor_of(monkeypatch, {"rise_constraint": 0.4 * PS, "fall_constraint": 0.6 * PS},
                        failed=(variant, table))
    assert found["floor"] is None and found["holds"] is False
    assert found["tables"][table] is None and found["values"][table][variant] is None
    other = "fall_constraint" if table == "rise_constraint" else "rise_constraint"
    assert found["tables"][other] is not None


# ---- characterise_checks with a floor that does not hold

def _refuse(*args, **kwargs):
    raise AssertionError("a table was searched although the floor does not hold")


@pytest.mark.parametrize("value, text", [(2.3 * PS, "2.300 ps"), (criterion.NOISE_BOUND, "2.000 ps"),
                                         (None, "not measured")], ids=["past", "at", "unmeasured"])
@pytest.mark.parametrize("kinds", [None, ["hold_rise", "pulse_clk_low"]], ids=["all", "two"])
def test_a_floor_that_does_not_hold_leaves_every_table_out_unsearched(monkeypatch, value, text, kinds):
    for name in ("Checker", "measure_floor", "characterise_table"):
        monkeypatch.setattr(checks, name, _refuse)
    monkeypatch.setattr(delay, "run_history", _refuse)
    floor = {"point": "d2c2", "tables": {}, "values": {}, "floor": value, "holds": False}
    result = checks.characterise_checks(bench(), DATA, CLOCK, PULSE, 1e-15, "/nowhere", kinds=kinds, floor=floor)
    assert result.floor is floor and result.tables == {}
    assert [name for name, _ in result.left_out] == (kinds or list(KINDS))
    for _, reason in result.left_out:
        assert reason == f"noise floor {text} at d2c2, bound 2 ps"


# ---- write_check_report

def _row(name, constrained, related, holds, error=None, why=None, verdict=None, where="off grid", difference=None):
    kind = KINDS[name]
    if verdict is None:
        verdict = "holds" if holds else "safe side fails" if error is None or error > 0 else "unsafe side passes"
    return {"kind": name, "pin": kind.pin, "related_pin": kind.related_pin, "timing_type": kind.timing_type,
            "table": kind.table, "where": where, "constrained": constrained, "related": related,
            "interpolated": 0.512345 * NS, "verdict": verdict, "holds": holds, "error": error,
            "runs": None if why else (2 if holds else 3), "why": why,
            "safe": "passed", "unsafe": "passed" if error is not None and error < 0 else "tcq too late",
            "transients": 4, "difference": error if difference is None else difference}


COST = {"runs": 31, "dut_transients": 52, "core_seconds": 140.2}


def _cells(line):
    return [cell.strip() for cell in line.strip().strip("|").split("|")]


def _points(text):
    """The cells of every point row after the cell's name."""
    return [_cells(line)[1:] for line in text.splitlines() if line.startswith("| ") and len(_cells(line)) == 15][1:]


def _written(tmp_path, rows, edge=True):
    path = independent.write_check_report(tmp_path / "reports" / "check.md", CORNER, rows, "python -m belowrail char "
                                          "--check-constraints", COST, edge=edge)
    lines = path.read_text().splitlines()
    verdicts = {_cells(line)[0]: _cells(line)[:6] for line in lines if line.startswith("| ") and len(_cells(line)) == 6}
    return path.read_text(), _points(path.read_text()), verdicts


@pytest.mark.parametrize("first, second", [(11 * PS, -13 * PS), (-13 * PS, 11 * PS)])
def test_the_release_report_names_every_row_says_no_and_the_worst_error_per_arc_type(tmp_path, first, second):
    rows = [_row("setup_rise", 7.9 * NS, 1.6 * NS, False, first), _row("setup_fall", 30.4 * NS, 11.6 * NS, True,
                                                                       difference=4 * PS, where="last interval"),
            _row("setup_fall", 11.7 * NS, 2.2 * NS, False, second, where="grid line"),
            _row("hold_rise", 7.9 * NS, 1.6 * NS, True, difference=-6 * PS),
            _row("recovery_rise", 7.9 * NS, 1.6 * NS, False, why="no edge within 50 ps up", verdict="not monotone"),
            _row("pulse_clk_high", 1.8 * NS, 1.8 * NS, True, difference=3 * PS, where="first interval"),
            _row("pulse_reset_low", 13.0 * NS, 13.0 * NS, True, difference=-2 * PS),
            _row("removal_rise", 7.9 * NS, 1.6 * NS, False, why="edge search: c00.log: line 9: garbled",
                 verdict="holds")]
    text, points, verdicts = _written(tmp_path, rows)
    assert CORNER.name in text and "--check-constraints" in text and "31 ngspice decks" in text
    assert "Mode: pair and edge search" in text and "three points" in text
    assert len(points) == len(rows)
    for row, cells in zip(rows, points):
        assert cells[:4] == [row["timing_type"], row["pin"], row["table"], row["where"]]
        assert float(cells[4]) == pytest.approx(row["constrained"] / NS, rel=1e-4)
        assert float(cells[5]) == pytest.approx(row["related"] / NS, rel=1e-4)
        assert cells[9:11] == [row["verdict"], "yes" if row["holds"] else "NO"]
        if row["error"] is not None:
            assert float(cells[11]) == round(row["error"] / PS)
        elif row["why"]:
            assert cells[11] == row["why"] and cells[12] == "-"
    assert verdicts["setup_rising"][1:] == ["3", "1", "safe side fails 1, unsafe side passes 1", "13", "-13"]
    assert verdicts["hold_rising"][1:] == ["1", "1", "none", "none missed", "-6"]
    assert verdicts["recovery_rising"][1:] == ["1", "0", "not monotone 1", "no edge found at 1 point(s)", "-"]
    assert verdicts["min_pulse_width"][1:] == ["2", "2", "none", "none missed", "+3"]
    assert verdicts["removal_rising"][1:] == ["1", "0", "edge search failed 1", "no edge found at 1 point(s)", "-"]


def test_the_ci_report_says_pair_only_and_gives_no_edge(tmp_path):
    rows = [_row("setup_rise", 7.9 * NS, 1.6 * NS, True), _row("setup_rise", 1.9 * NS, 0.6 * NS, False),
            _row("hold_rise", 7.9 * NS, 1.6 * NS, False, verdict="not monotone"),
            _row("removal_rise", 7.9 * NS, 1.6 * NS, False, why="pair: pair.log: line 3: garbled",
                 verdict="no verdict")]
    text, points, verdicts = _written(tmp_path, rows, edge=False)
    assert "Mode: pair only" in text and "pair and edge search" not in text
    assert [cells[9:11] for cells in points] == [["holds", "yes"], ["safe side fails", "NO"],
                                                 ["not monotone", "NO"], ["no verdict", "NO"]]
    assert points[3][11] == "pair: pair.log: line 3: garbled"
    assert verdicts["setup_rising"][1:] == ["2", "1", "safe side fails 1", "-", "-"]
    assert verdicts["hold_rising"][1:] == ["1", "0", "not monotone 1", "-", "-"]
    assert verdicts["removal_rising"][1:] == ["1", "0", "no verdict 1", "-", "-"]


# ---- flow.check_summary and report._check_lines

def _floor(value, holds):
    return {"point": "d2c2", "tables": {"rise_constraint": value, "fall_constraint": None if value is None else
                                        0.5 * value}, "values": {}, "floor": value, "holds": holds}


def _table(name, left_out=None):
    kind = KINDS[name]
    values = np.full((len(PULSE), 1) if kind.one_d else (len(DATA), len(CLOCK)), 0.4 * NS)
    searches = [{"point": "p1", "value": 0.4 * NS}, {"point": "p2", "value": None if left_out else 0.5 * NS}]
    judged = [{"where": "edge 1", "constrained": 1.1 * NS, "related": None, "interpolated": 0.41 * NS,
               "d": 8.99 * PS, "verdict": "safe side fails" if left_out else "holds", "safe": "passed",
               "unsafe": "never crossed"}]
    return TableResult(name, PULSE if kind.one_d else DATA, None if kind.one_d else CLOCK, values, 1, judged,
                       "safe side fails at (1.1 ns)" if left_out else None, left_out, searches, 24, 3)


def test_the_check_section_names_every_table_and_the_reason_one_was_left_out():
    reason = "cap of 600 searched values and pairs reached with 13 x 6 points; worst verdict: safe side fails"
    made = {"setup_rise": _table("setup_rise"), "hold_fall": _table("hold_fall", reason),
            "pulse_clk_low": _table("pulse_clk_low")}
    found = flow.check_summary(CheckResult(_floor(0.7 * PS, True), made, [("hold_fall", reason)]))
    lines = report._check_lines(found)
    text = "\n".join(lines)
    assert "0.700 ps, under the bound." in text and "not under the bound" not in text
    assert "rise_constraint 0.700 ps, fall_constraint 0.350 ps" in text
    rows = {tuple(_cells(line)[:3]): _cells(line) for line in lines if line.startswith("| ") and
            len(_cells(line)) == 11}
    for name in made:
        kind = KINDS[name]
        cells = rows[(kind.pin, kind.timing_type, kind.table)]
        assert cells[-1] == (reason if name == "hold_fall" else "no")
        assert cells[4] == ("-" if kind.one_d else ", ".join(f"{v / NS:g}" for v in CLOCK))
        # searched values, pairs, DUT-transients, per written value
        written = len(PULSE) if kind.one_d else len(DATA) * len(CLOCK)
        assert cells[6:10] == ["2", "3", "24", "-" if name == "hold_fall" else f"{24 / written:.2f}"]


@pytest.mark.parametrize("value, text", [(criterion.NOISE_BOUND, "2.000 ps"), (None, "not measured")])
def test_a_floor_that_does_not_hold_says_so_and_lists_no_table(value, text):
    reason = f"noise floor {text} at d2c2, bound 2 ps"
    found = flow.check_summary(CheckResult(_floor(value, False), {}, [(name, reason) for name in KINDS]))
    lines = report._check_lines(found)
    floor_line = next(line for line in lines if line.startswith("Noise floor"))
    assert floor_line.endswith(f"the corner's floor {text}, not under the bound: every check is left out.")
    assert not any(line.startswith("| ") for line in lines)
    assert found["left_out"] == [(name, reason) for name in KINDS]


# ---- check_command

def _command(monkeypatch, tmp_path, cells, holds, files=(f"{CORNER.library}.lib",), absent=(), rows="made up",
             edge=False):
    """check_command on made-up libraries: every reader faked, check_library giving one row per cell, or
    with rows None the real check_library on library()'s tables and the fake checker the caller set."""
    libraries = tmp_path / "lib"
    (libraries / CORNER.name).mkdir(parents=True)
    for name in files:
        (libraries / CORNER.name / name).write_text("library (made_up) { }\n")
    conventions = SimpleNamespace(units=SimpleNamespace(to_si=lambda quantity, value: value * 1e-12))
    monkeypatch.setattr(corners, "shipped_liberty", lambda target, kit=corners.KIT: tmp_path / "shipped.lib")
    monkeypatch.setattr(liberty, "read_conventions", lambda path: conventions)
    monkeypatch.setattr(thresholds, "thresholds_of", lambda found: delay.Thresholds())
    made_up = library()
    monkeypatch.setattr(arcs, "check_tables", lambda path, cell: {
        independent.table_key(kind): cell if rows else made_up[independent.table_key(kind)]
        for kind in KINDS.values() if kind.name not in absent})
    monkeypatch.setattr(arcs, "load_index", lambda path, cell: [0.002, 0.01])
    monkeypatch.setattr(delay, "Bench", lambda cell, *rest: SimpleNamespace(cell=cell, history={}))
    monkeypatch.setattr(provenance, "commit", lambda: "c0ffee1")

    def made_up_rows(bench, found, load, folder, jobs, kinds, edge=False):
        assert set(found.values()) == {bench.cell}
        assert kinds == [name for name in KINDS if name not in absent]
        assert edge is expected_edge
        error = None if holds[bench.cell] else 11 * PS
        return [_row("setup_rise", 7.9 * NS, 1.6 * NS, holds[bench.cell], error)]
    expected_edge = edge
    if rows:
        monkeypatch.setattr(independent, "check_library", made_up_rows)
    status, held = independent.check_command(cells, [CORNER.name], libraries, tmp_path / "netlists", tmp_path / "build",
                                             tmp_path / "reports", jobs=1, edge=edge)
    return status, held, tmp_path / "reports" / f"constraint-check-{CORNER.name}.md"


@pytest.mark.parametrize("files", [(), (f"{CORNER.library}.lib", "sg13g2_belowrail_old.lib")], ids=["none", "two"])
def test_a_corner_without_exactly_one_library_fails(monkeypatch, tmp_path, files):
    with pytest.raises(spice.SpiceError, match=f"{len(files)} Liberty files, expected one"):
        _command(monkeypatch, tmp_path, [CELL], {CELL: True}, files)
    assert not (tmp_path / "reports").exists()


def test_a_corner_without_a_library_folder_fails(monkeypatch, tmp_path):
    monkeypatch.setattr(independent, "check_library", _refuse)
    with pytest.raises(spice.SpiceError, match="0 Liberty files, expected one"):
        independent.check_command([CELL], [CORNER.name], tmp_path / "lib", tmp_path / "netlists", tmp_path / "build",
                             tmp_path / "reports", jobs=1)


@pytest.mark.parametrize("holds", [True, False])
def test_one_library_is_checked_and_reported(monkeypatch, tmp_path, holds):
    status, held, path = _command(monkeypatch, tmp_path, [CELL], {CELL: holds})
    assert (status, held) == (0 if holds else 1, {CORNER.name: holds})
    assert ("| NO |" in path.read_text()) is not holds


SECOND = "sg13g2_dfrbp_2"


@pytest.mark.parametrize("order", [
    pytest.param((SECOND, CELL), id="missing cell last"),
    pytest.param((CELL, SECOND), id="missing cell first"),
])
def test_a_corner_holds_only_where_every_cell_holds(monkeypatch, tmp_path, order):
    status, held, _ = _command(monkeypatch, tmp_path, list(order), {CELL: False, SECOND: True})
    assert (status, held) == (1, {CORNER.name: False})


def test_the_report_keeps_every_cell(monkeypatch, tmp_path):
    _, _, path = _command(monkeypatch, tmp_path, [CELL, SECOND], {CELL: False, SECOND: True})
    text = path.read_text()
    assert CELL in text and SECOND in text


def test_the_report_names_the_commit(monkeypatch, tmp_path):
    _, _, path = _command(monkeypatch, tmp_path, [CELL], {CELL: True})
    assert "c0ffee1" in path.read_text()


@pytest.mark.parametrize("edge", [False, True], ids=["ci", "release"])
def test_the_command_runs_and_names_the_mode_it_was_given(monkeypatch, tmp_path, edge):
    _, _, path = _command(monkeypatch, tmp_path, [CELL], {CELL: True}, edge=edge)
    text = path.read_text()
    assert ("char --check-constraints --edge --cells" in text) is edge
    assert ("Mode: pair and edge search" in text) is edge and ("Mode: pair only" in text) is not edge


@pytest.mark.parametrize("edge", [False, True], ids=["ci", "release"])
def test_a_garbled_pair_fails_the_command_and_the_report_keeps_every_point(monkeypatch, tmp_path, capsys, edge):
    fake(monkeypatch, GarbledChecker, garbled="recovery_rise")
    status, held, path = _command(monkeypatch, tmp_path, [CELL], {CELL: False}, rows=None, edge=edge)
    assert (status, held) == (1, {CORNER.name: False})
    points = _points(path.read_text())
    assert len(points) == 3 * len(KINDS)
    assert [cells[9:11] for cells in points if cells[0] == "recovery_rising"] == [["no verdict", "NO"]] * 3
    assert all(cells[10] == "yes" for cells in points if cells[0] != "recovery_rising")
    misses = [line for line in capsys.readouterr().out.splitlines() if line.startswith("MISS ")]
    assert len(misses) == 3
    assert all("recovery_rising" in line and "no verdict; pair: pair.log: line 412: garbled" in line for line in misses)


# ---- edge_between: the edge of a point that held, to 1 ps

@pytest.mark.parametrize("edge", [-9.95e-12, -3.3e-12, 0.0, 4.5e-12, 9.95e-12])
def test_the_edge_between_the_two_offsets_is_found_on_its_passing_side_within_1_ps(edge):
    calls = []

    def passes_at(offset):
        calls.append(offset)
        return offset >= edge
    found = independent.edge_between(-criterion.CHECK_OFFSET, criterion.CHECK_OFFSET, passes_at)
    assert edge <= found <= edge + criterion.SWEEP_STEP
    assert len(calls) == 5


@pytest.mark.parametrize("failing, passing", [(1e-11, -1e-11), (0.0, 0.0)])
def test_an_edge_between_offsets_in_the_wrong_order_is_refused(failing, passing):
    with pytest.raises(ValueError):
        independent.edge_between(failing, passing, lambda offset: True)


def test_a_table_left_out_is_named_in_the_report_and_the_rest_are_checked(monkeypatch, tmp_path):
    absent = ("setup_rise", "pulse_clk_low")
    status, held, path = _command(monkeypatch, tmp_path, [CELL], {CELL: True}, absent=absent)
    assert (status, held) == (0, {CORNER.name: True})
    text = path.read_text()
    for name in absent:
        kind = KINDS[name]
        assert f"{CELL} {kind.pin} {kind.timing_type} {kind.related_pin} {kind.table}" in text.split("Not in the library")[1]


def test_a_library_with_no_check_table_of_the_cell_fails(monkeypatch, tmp_path):
    with pytest.raises(spice.SpiceError, match="no timing-check table"):
        _command(monkeypatch, tmp_path, [CELL], {CELL: True}, absent=tuple(KINDS))


@pytest.mark.parametrize("value, text", [(None, "-"), (-1e-25, "+0"), (0.0, "+0"), (-0.6e-12, "-1"), (2.4e-12, "+2")])
def test_edge_minus_table_reads_in_whole_picoseconds_with_no_minus_zero(value, text):
    assert independent._ps(value) == text
