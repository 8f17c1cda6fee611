"""Refinement of a check table by pass/fail pairs (checks.characterise_table) on a fake checker.

The fake's searches find a made-up surface's value exactly, and its pairs judge the table's value v at a
point against the surface's edge e there: the safe side passes where v + d >= e and the unsafe side passes
where v - d >= e, as the criterion does for an offset at or past the edge. The surfaces are bilinear-error
surfaces over one cell: a plane, plus A 4u(1-u) along the related axis (CLK, index_2), B 4v(1-v) along the
constrained axis (D, index_1), and C 16 u(1-u) v(1-v), which is zero on the cell's edges. The cell is the
0.60 V one of design review T1 (D 17.81-35.35 ns, CLK 7.28-17.81 ns) and the floor 0.507 ps, as measured at
tt_0p60V_m40C, so d = 8.986 ps and d / 2 = 4.493 ps.
"""
import math
import threading

import numpy as np
import pytest

from belowrail.char import checks, criterion
from belowrail.char.checks import KINDS, Pair, Point

NS, PS = 1e-9, 1e-12
FLOOR = 0.507 * PS
D = criterion.ERROR_BOUND - criterion.NOISE_FACTOR * FLOOR
DATA = np.array([17.81, 35.35]) * NS
CLOCK = np.array([7.28, 17.81]) * NS
TCQ = 7.7 * NS


def _outcome(name, captured, late=0.2):
    """A side that passed, or one that captured `late` past the 10% limit (a share of tcq_long)."""
    if captured:
        return criterion.Outcome(name, True, 0.02)
    return criterion.Outcome(name, False, 0.1 + late, f"tcq {10 + 100 * late:.3g}% above its long-offset value, "
                             "limit 10%", True)


class Fake:
    """search() and pair() of checks.Checker on a surface edge(t, c); least(t) bounds a pulse width."""

    def __init__(self, edge, least=None):
        self.edge, self.least = edge, least
        self.searches, self.pairs, self.widths = [], [], {}
        self._lock = threading.Lock()

    def reference(self, kind, point, check_long=False):
        return {case.name: TCQ for case in kind.cases}, 0.2 * NS, 0.03 * NS

    def search(self, kind, point, predicted, half_width=None):
        with self._lock:
            self.searches.append((point.constrained, point.related))
            self.widths[(point.constrained, point.related)] = (predicted, half_width)
        return {"point": point.label, "value": self.edge(point.constrained, point.related), "transients": 9}

    def pair(self, kind, point, value, d, tag):
        edge = self.edge(point.constrained, point.related)
        with self._lock:
            self.pairs.append((point.constrained, point.related, d))
        unsafe = None
        # a side further from the edge is further past the limit: 1% of tcq_long a picosecond
        late = lambda offset: abs(edge - offset) / PS * 0.01
        if self.least is None or value - d >= self.least(point.constrained):
            unsafe = _outcome("unsafe", value - d >= edge, late(value - d))
        return Pair(point, value, d, _outcome("safe", value + d >= edge, late(value + d)), unsafe, {"d": TCQ}, 3)


def bilinear_error(a=0.0, b=0.0, c=0.0, data=DATA, clock=CLOCK):
    """Plane plus A along CLK, B along D and C at the centre only, over the first cell's extent."""
    def edge(t, r):
        u = (r - clock[0]) / (clock[-1] - clock[0])
        v = (t - data[0]) / (data[-1] - data[0])
        plane = 2.0 * NS + 0.05 * t - 0.08 * r
        return plane + a * 4 * u * (1 - u) + b * 4 * v * (1 - v) + c * 16 * u * (1 - u) * v * (1 - v)
    return edge


def refine(edge, index_1=DATA, index_2=CLOCK, name="setup_rise", cap=checks.MAX_JUDGED, least=None):
    fake = Fake(edge, least)
    return fake, checks.characterise_table(fake, KINDS[name], index_1, index_2, FLOOR, jobs=1, cap=cap)


def first_pass_pairs(fake, d=D):
    return {(t, r) for t, r, at in fake.pairs if at == d}


def test_d_is_the_bound_less_twice_the_floor():
    assert D == pytest.approx(8.986 * PS, abs=1e-18) and D / 2 == pytest.approx(4.493 * PS, abs=1e-18)


def test_a_centre_that_holds_does_not_hide_an_edge_that_misses():
    # design review T1: the centre sees 15 - 12 = 3 ps and holds; each axis' edges see 15 and 12 ps
    fake, result = refine(bilinear_error(a=15 * PS, b=-12 * PS))
    centre = ((DATA[0] + DATA[1]) / 2, (CLOCK[0] + CLOCK[1]) / 2)
    rows = {(row["constrained"], row["related"]): row for row in result.judged}
    assert rows[centre]["verdict"] == "holds"
    # on a D grid line, mid-interval along CLK: +15 ps, the edge later than the table
    assert rows[(DATA[0], centre[1])]["verdict"] == "safe side fails"
    # on a CLK grid line, mid-interval along D: -12 ps, the edge earlier
    assert rows[(centre[0], CLOCK[0])]["verdict"] == "unsafe side passes"
    assert result.left_out is None
    # a quarter of each miss after one split of each axis: 3.75 and 3 ps
    assert len(result.index_1) == 3 and len(result.index_2) == 3 and result.passes == 1


def test_a_new_point_is_searched_on_the_side_its_pair_names():
    fake, result = refine(bilinear_error(a=15 * PS, b=-12 * PS))
    t, c = (DATA[0] + DATA[1]) / 2, (CLOCK[0] + CLOCK[1]) / 2
    plane = bilinear_error()
    # the centre held: within d of the bilinear value there, the plane's
    predicted, half = fake.widths[(t, c)]
    assert predicted == pytest.approx(plane(t, c), rel=1e-12) and half == D
    # the edges failed: from the failing side's offset, FAILED_WIDTH x d wide, on that side
    width = checks.FAILED_WIDTH * D
    for point in ((t, CLOCK[0]), (t, CLOCK[1])):
        # -12 ps along D: the unsafe side passed, the edge is earlier
        assert fake.widths[point] == (pytest.approx(plane(*point) - D - width, rel=1e-12), width)
    for point in ((DATA[0], c), (DATA[1], c)):
        # +15 ps along CLK: the safe side failed, the edge is later
        assert fake.widths[point] == (pytest.approx(plane(*point) + D + width, rel=1e-12), width)
    # the first pass, from neighbours
    assert all(fake.widths[(a, b)][1] is None for a in DATA for b in CLOCK)


@pytest.mark.parametrize("swap", [False, True], ids=["D misses more", "CLK misses more"])
def test_a_centre_failing_with_its_edges_holding_splits_the_axis_whose_edge_fails_at_half_d(swap):
    # design review T2: 4.35 ps along CLK and 5.03 ps along D, 9.38 ps at the centre
    clock_term, data_term = (5.03 * PS, 4.35 * PS) if swap else (4.35 * PS, 5.03 * PS)
    fake, result = refine(bilinear_error(a=clock_term, b=data_term))
    assert {(t, r) for t, r, d in fake.pairs if d == D / 2} == {
        ((DATA[0] + DATA[1]) / 2, CLOCK[0]), ((DATA[0] + DATA[1]) / 2, CLOCK[1]),
        (DATA[0], (CLOCK[0] + CLOCK[1]) / 2), (DATA[1], (CLOCK[0] + CLOCK[1]) / 2)}
    if swap:
        assert len(result.index_1) == 2 and len(result.index_2) == 3
    else:
        assert len(result.index_1) == 3 and len(result.index_2) == 2
    assert result.left_out is None and result.passes == 1


def test_a_centre_failing_with_every_edge_holding_at_half_d_splits_both_axes():
    # 4 ps on each axis and 2 ps that only the centre sees: 10 ps at the centre
    fake, result = refine(bilinear_error(a=4 * PS, b=4 * PS, c=2 * PS))
    assert len(result.index_1) == 3 and len(result.index_2) == 3 and result.left_out is None


@pytest.mark.parametrize("factor, splits", [(1 - 1e-6, False), (1 + 1e-6, True)], ids=["just under d", "just past d"])
@pytest.mark.parametrize("axis", ["CLK", "D"])
def test_an_edge_miss_just_under_d_holds_and_just_past_splits_its_axis(factor, splits, axis):
    term = D * factor
    fake, result = refine(bilinear_error(a=term) if axis == "CLK" else bilinear_error(b=term))
    along = result.index_2 if axis == "CLK" else result.index_1
    other = result.index_1 if axis == "CLK" else result.index_2
    assert len(along) == (3 if splits else 2) and len(other) == 2


def test_a_bend_along_one_axis_gains_points_on_that_axis_in_the_bend_only():
    clock = np.array([0.26226, 7.280676, 17.8083, 35.35434]) * NS
    data = np.array([0.26226, 7.280676, 17.8083, 35.35434]) * NS
    bend, width, height = 5.0 * NS, 0.8 * NS, 200 * PS

    def edge(t, r):
        return 1.0 * NS + 0.03 * t + height * math.tanh((r - bend) / width)
    fake, result = refine(edge, data, clock)
    assert result.left_out is None
    assert np.array_equal(result.index_1, data)
    # insertion along CLK alone, by the same edge rule: a midpoint whose chord misses by more than d
    expected = list(clock)
    while True:
        split = [k for k in range(len(expected) - 1)
                 if abs((edge(0.0, expected[k]) + edge(0.0, expected[k + 1])) / 2
                        - edge(0.0, (expected[k] + expected[k + 1]) / 2)) > D]
        if not split:
            break
        expected = sorted(expected + [(expected[k] + expected[k + 1]) / 2 for k in split])
    assert np.allclose(result.index_2, expected, rtol=0, atol=1e-18)
    added = [r for r in result.index_2 if not np.isclose(r, clock, rtol=0, atol=1e-18).any()]
    assert len(added) == len(expected) - len(clock) == 6
    # every new point within the interval of the shipped axis that holds the bend
    assert all(clock[0] < r < clock[1] for r in added)


def _needed_for(edge):
    fake, result = refine(edge)
    assert result.left_out is None
    return result.searched + result.pairs


def _needed():
    return _needed_for(bilinear_error(a=15 * PS, b=-12 * PS))


def test_a_table_within_its_cap_is_written():
    needed = _needed()
    _, result = refine(bilinear_error(a=15 * PS, b=-12 * PS), cap=needed)
    assert result.left_out is None and result.values is not None


def test_a_table_one_past_its_cap_is_left_out_naming_its_worst_verdict():
    needed = _needed()
    _, result = refine(bilinear_error(a=15 * PS, b=-12 * PS), cap=needed - 1)
    assert result.left_out.startswith(f"cap of {needed - 1} searched values and pairs reached with ")
    assert "worst verdict: safe side fails at (" in result.left_out
    assert result.worst.startswith("safe side fails at (")


def test_a_contradiction_leaves_the_table_out_at_once():
    class Both(Fake):
        def pair(self, kind, point, value, d, tag):
            return Pair(point, value, d, _outcome("safe", False), _outcome("unsafe", True), {"d": TCQ}, 3)
    fake = Both(bilinear_error())
    result = checks.characterise_table(fake, KINDS["hold_rise"], DATA, CLOCK, FLOOR)
    assert result.left_out.startswith("not monotone in the offset: both wrong at (")
    assert len(fake.searches) == 4


def test_a_plane_is_written_after_one_round_of_pairs():
    fake, result = refine(bilinear_error())
    assert result.passes == 0 and result.left_out is None
    # one centre and four edges
    assert result.pairs == 5 and result.searched == 4
    assert result.transients == 4 * 9 + 5 * 3


def test_a_one_variable_table_judges_its_interval_midpoints():
    axis = np.array([0.26226, 7.280676, 17.8083, 35.35434]) * NS

    def edge(t, r):
        return 0.5 * NS + 1e7 * t * t
    fake, result = refine(edge, axis, None, name="pulse_clk_high")
    assert result.index_2 is None and result.left_out is None
    assert all(r == t for t, r, _ in fake.pairs)
    assert {row["where"] for row in result.judged} == {"edge 1"}
    assert len(result.index_1) > len(axis)


def test_a_pulse_table_at_its_full_ramp_is_judged_on_its_safe_side_alone():
    axis = np.array([0.26226, 7.280676, 17.8083, 35.35434]) * NS
    ramp = lambda t: t / 0.6
    fake, result = refine(lambda t, r: ramp(t), axis, None, name="pulse_clk_low", least=ramp)
    assert result.left_out is None and result.passes == 0
    assert all(row["unsafe"] == "not run" for row in result.judged)


# ---- the worst failed verdict, whatever the order

def _pair(verdict, size, at=1.0):
    point = Point("p", at * NS, at * NS)
    if verdict == "safe side fails":
        safe, unsafe = criterion.Outcome("s", False, size, "late", True), _outcome("u", False)
    elif verdict == "unsafe side passes":
        safe, unsafe = _outcome("s", True), criterion.Outcome("u", True, size)
    else:
        safe, unsafe = _outcome("s", True), _outcome("u", False)
    return Pair(point, 1 * NS, D, safe, unsafe, {"d": TCQ}, 3)


@pytest.mark.parametrize("order", [1, -1], ids=["in order", "reversed"])
def test_the_worst_verdict_is_the_furthest_late_safe_side_in_either_order(order):
    pairs = [_pair("safe side fails", 0.25, 1.0), _pair("safe side fails", 0.40, 2.0),
             _pair("unsafe side passes", 0.01, 3.0), _pair("holds", 0.0, 4.0)][::order]
    assert checks.worst_pair(pairs) is pairs[1 if order == 1 else 2]


@pytest.mark.parametrize("order", [1, -1], ids=["in order", "reversed"])
def test_of_unsafe_sides_that_passed_the_one_furthest_under_the_limit_is_worst(order):
    pairs = [_pair("unsafe side passes", 0.08, 1.0), _pair("unsafe side passes", 0.02, 2.0)][::order]
    assert checks.worst_pair(pairs).unsafe.push_out == 0.02


def test_no_failed_pair_has_no_worst():
    assert checks.worst_pair([_pair("holds", 0.0)]) is None and checks.worst_pair([]) is None


# ---- the table's summary and its report line

def test_the_report_gives_each_tables_grid_counts_and_cost_per_written_value():
    from belowrail.char import flow, report
    _, held = refine(bilinear_error(a=15 * PS, b=-12 * PS))
    _, lost = refine(bilinear_error(a=15 * PS, b=-12 * PS), cap=10)
    found = checks.CheckResult({"point": "d2c2", "tables": {"rise_constraint": FLOOR}, "values": {}, "floor": FLOOR,
                                "holds": True}, {"setup_rise": held, "hold_rise": lost}, [("hold_rise", lost.left_out)])
    summary = flow.check_summary(found)
    assert summary["tables"]["setup_rise"]["written"] == 9 and summary["tables"]["hold_rise"]["written"] == 0
    assert summary["tables"]["setup_rise"]["pairs"] == held.pairs and held.pairs > 5
    lines = [line for line in report._check_lines(summary) if line.startswith("| D |")]
    cells = {line.split(" | ")[1]: [cell.strip(" |") for cell in line.split(" | ")] for line in lines}
    assert cells["setup_rising"][5:9] == ["1", str(held.searched), str(held.pairs), str(held.transients)]
    assert cells["setup_rising"][9] == f"{held.transients / 9:.2f}" and cells["setup_rising"][10] == "no"
    assert cells["hold_rising"][9] == "-" and cells["hold_rising"][10].startswith("cap of 10 searched values")


def test_a_table_left_out_names_the_worst_verdict_of_its_last_round_not_an_earlier_one():
    # the first round's worst (+40 ps along CLK) lies on a line that its split turns into grid points;
    # the last round's misses are a quarter of it
    needed = _needed_for(bilinear_error(a=40 * PS, b=-3 * PS))
    fake, result = refine(bilinear_error(a=40 * PS, b=-3 * PS), cap=needed - 1)
    assert result.left_out is not None and result.worst.startswith("safe side fails at (")
    middle = (CLOCK[0] + CLOCK[1]) / 2
    quarters = [f"{(CLOCK[0] + middle) / 2 * 1e9:.5g} ns)", f"{(middle + CLOCK[1]) / 2 * 1e9:.5g} ns)"]
    assert any(quarter in result.worst for quarter in quarters), result.worst
