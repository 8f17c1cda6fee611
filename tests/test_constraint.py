"""The setup deck and the pure parts around it, no ngspice: where each DUT's D ramp sits for an offset
and a transition, how the cell is wired, which measures each DUT gets, and that a missing or garbled
measure is an error in whichever order the edges come.

Offsets are SI seconds, CLK at its threshold minus D at its threshold (larger is safer). The
transitions are the tt_0p60V_m40C axes' ends (0.0186 and 2.5074 ns times 14.1).
"""
import math
import re

import numpy as np
import pytest

from belowrail.char import constraint, criterion, delay, search, spice
from belowrail.char.constraint import EDGES, Dut, Point, Setting

RISE, FALL = EDGES
VDD = 0.6
PORTS = ("Q", "Q_N", "CLK", "D", "RESET_B", "VDD", "VSS")
NS = 1e-9
TRANSITIONS = (0.26226 * NS, 35.35434 * NS)


def setting(thresholds=delay.Thresholds(), ports=PORTS):
    return Setting("sg13g2_dfrbp_1", "tt_0p60V_m40C", VDD, "* models here", "/extracted/sg13g2_dfrbp_1.spice",
                   tuple(ports), thresholds, 1e-15, lambda name, edge: f".ic v(q_{name})={{{edge.old}*vdd}}")


def _pwl(deck, source):
    """(times, levels in units of vdd) of a pwl source."""
    line = next(line for line in deck.splitlines() if line.split()[:1] == [source])
    body = re.search(r"pwl\((.*)\)", line)[1]
    words = re.findall(r"\{[^}]*\}|\S+", body)
    times = [float(word) for word in words[0::2]]
    return np.array(times), np.array([_level(word) for word in words[1::2]])


def _level(word):
    """A pwl level in units of vdd: 0, {vdd} or {k*vdd}."""
    if not word.startswith("{"):
        return float(word) / VDD
    body = word.strip("{}")
    return 1.0 if body == "vdd" else float(body.split("*")[0])


def _crossing(times, levels, share):
    """Time where a monotone pwl crosses share (of vdd)."""
    if levels[-1] < levels[0]:
        levels = -levels
        share = -share
    return float(np.interp(share, levels, times))


def _ramp(times, levels):
    moving = np.flatnonzero(np.diff(levels))
    assert len(moving) == 1, "one ramp per source"
    return times[moving[0]], times[moving[0] + 1]


OFFSETS = (4.285e-9, -1.5e-9, 0.0, 12.26e-9)


@pytest.mark.parametrize("edge", EDGES, ids=lambda edge: edge.name)
@pytest.mark.parametrize("data_transition", TRANSITIONS)
@pytest.mark.parametrize("clock_transition", TRANSITIONS)
@pytest.mark.parametrize("thresholds", [delay.Thresholds(),
                                        delay.Thresholds(0.4, 0.6, 0.5, 0.5, 0.3, 0.7, 0.5)],
                         ids=["shipped", "skewed"])
def test_each_d_ramp_sits_at_its_offset_before_the_clock(edge, data_transition, clock_transition, thresholds):
    duts = [Dut(f"{edge.name}_d0c0_0_{number}", edge, offset) for number, offset in enumerate(OFFSETS)]
    deck, window = constraint.render(setting(thresholds), duts, Point("d0c0", data_transition, clock_transition),
                                     lead=1e-9, after=20e-9, tstep=35e-12)
    clock = _crossing(*_pwl(deck, "vclk"), thresholds.input_rise)
    assert clock == pytest.approx(window.t_clock, rel=0, abs=1e-15)
    start, end = _ramp(*_pwl(deck, "vclk"))
    assert end - start == pytest.approx(thresholds.full_swing(clock_transition), rel=1e-9)
    level = thresholds.input_rise if edge.new else thresholds.input_fall
    for dut in duts:
        times, levels = _pwl(deck, f"vd_{dut.name}")
        assert (levels[0], levels[-1]) == (edge.old, edge.new)
        assert clock - _crossing(times, levels, level) == pytest.approx(dut.offset, rel=0, abs=1e-15)
        start, end = _ramp(times, levels)
        # the Liberty transition is the slew-threshold time of the ramp times the derate
        assert (end - start) * (thresholds.slew_high - thresholds.slew_low) / thresholds.derate == \
            pytest.approx(data_transition, rel=1e-9)
        assert start >= 1e-9 * (1 - 1e-12)
    # the earliest ramp starts at the lead, not later: no time is spent before anything moves
    starts = [_ramp(*_pwl(deck, f"vd_{dut.name}"))[0] for dut in duts] + [_ramp(*_pwl(deck, "vclk"))[0]]
    assert min(starts) == pytest.approx(1e-9, rel=1e-9)
    assert window.tstop == pytest.approx(window.t_clock + 20e-9, rel=1e-12)
    assert f".tran {window.tstep:.12e} {window.tstop:.12e}" in deck


def test_offsets_a_picosecond_apart_give_ramps_a_picosecond_apart():
    # the search ends at 1 ps on offsets of tens of ns; the deck must not round that away
    base = 12.26284886551664e-9
    duts = [Dut("rise_d3c3_9_0", RISE, base), Dut("rise_d3c3_9_1", RISE, base + 1e-12)]
    deck, _ = constraint.render(setting(), duts, Point("d3c3", *TRANSITIONS[::-1]), 4e-9, 40e-9, 35e-12)
    first = _crossing(*_pwl(deck, "vd_rise_d3c3_9_0"), 0.5)
    second = _crossing(*_pwl(deck, "vd_rise_d3c3_9_1"), 0.5)
    assert first - second == pytest.approx(1e-12, rel=1e-3)


def test_the_cell_is_wired_in_its_netlists_port_order():
    ports = ("D", "CLK", "VSS", "Q_N", "VDD", "Q", "RESET_B")
    deck, _ = constraint.render(setting(ports=ports), [Dut("fall_d0c0_0_0", FALL, 1e-9)],
                                Point("d0c0", *TRANSITIONS[:1] * 2), 1e-10, 1e-8, 1e-11)
    line = next(line for line in deck.splitlines() if line.startswith("xfall_d0c0_0_0 "))
    assert line.split()[1:] == ["d_fall_d0c0_0_0", "clk", "vss", "qn_fall_d0c0_0_0", "vdd", "q_fall_d0c0_0_0",
                                "reset_b", "sg13g2_dfrbp_1"]
    assert "cq_fall_d0c0_0_0 q_fall_d0c0_0_0 0 1.000000e-15" in deck
    assert ".ic v(q_fall_d0c0_0_0)={1*vdd}" in deck
    with pytest.raises(spice.SpiceError, match="SET_B"):
        constraint.render(setting(ports=PORTS + ("SET_B",)), [Dut("fall_d0c0_0_0", FALL, 1e-9)],
                          Point("d0c0", *TRANSITIONS[:1] * 2), 1e-10, 1e-8, 1e-11)


@pytest.mark.parametrize("slew", [False, True])
def test_every_dut_has_its_own_measures_timing_the_last_crossing_of_q(slew):
    duts = [Dut("rise_d0c0_long", RISE, 5e-9), Dut("fall_d0c0_long", FALL, 5e-9)]
    deck, window = constraint.render(setting(), duts, Point("d0c0", *TRANSITIONS[:1] * 2), 1e-9, 10e-9, 35e-12,
                                     slew=slew)
    names = spice.measure_names(deck)
    expected = [f"{kind}_{dut.name}" for dut in duts for kind in (("final", "tcq", "slew") if slew else ("final", "tcq"))]
    assert names == expected
    rise = next(line for line in deck.splitlines() if line.startswith(".meas tran tcq_rise_d0c0_long "))
    fall = next(line for line in deck.splitlines() if line.startswith(".meas tran tcq_fall_d0c0_long "))
    assert rise.endswith("targ v(q_rise_d0c0_long) val={0.5*vdd} rise=last")
    assert fall.endswith("targ v(q_fall_d0c0_long) val={0.5*vdd} fall=last")
    assert "trig v(clk) val={0.5*vdd} rise=1" in rise
    assert f"find v(q_rise_d0c0_long) at={window.t_final:.12e}" in deck
    assert window.t_clock < window.t_final < window.tstop
    # a deck's DUTs are what the pool counts as DUT-transients
    assert sum(line.startswith("x") for line in deck.splitlines()) == 2


def test_repeated_or_unspiced_dut_names_are_refused():
    point = Point("d0c0", *TRANSITIONS[:1] * 2)
    with pytest.raises(ValueError, match="repeat"):
        constraint.render(setting(), [Dut("rise_a", RISE, 1e-9), Dut("rise_a", RISE, 2e-9)], point, 1e-9, 1e-8, 1e-11)
    with pytest.raises(ValueError, match="spice name"):
        constraint.render(setting(), [Dut("rise-a", RISE, 1e-9)], point, 1e-9, 1e-8, 1e-11)


@pytest.mark.parametrize("bad", [math.nan, math.inf, 0.0, -1e-12, None, True])
def test_a_deck_without_a_positive_window_or_step_is_refused(bad):
    with pytest.raises(ValueError):
        constraint.layout(delay.Thresholds(), [Dut("rise_a", RISE, 1e-9)], 1e-9, 1e-9, 1e-9, 1e-8, bad)
    with pytest.raises(ValueError):
        constraint.layout(delay.Thresholds(), [Dut("rise_a", RISE, 1e-9)], 1e-9, 1e-9, 1e-9, bad, 1e-11)


# judging a search deck

LONG = {"rise": 2.9e-9, "fall": 3.5e-9}


def _values(**per_dut):
    """{final_<dut>, tcq_<dut>} from dut=(final, tcq)."""
    values = {}
    for dut, (final, tcq) in per_dut.items():
        values[f"final_{dut}"], values[f"tcq_{dut}"] = final, tcq
    return values


def test_outcomes_pass_late_and_wrong_value_and_their_search_residuals():
    duts = [Dut("rise_p_0_0", RISE, 5e-9), Dut("rise_p_0_1", RISE, 4e-9), Dut("rise_p_0_2", RISE, 1e-9)]
    values = _values(rise_p_0_0=(0.6, 1.05 * LONG["rise"]), rise_p_0_1=(0.6, 1.2 * LONG["rise"]),
                     rise_p_0_2=(0.0, None))
    passed, late, wrong = constraint.outcomes(values, duts, VDD, LONG)
    assert (passed.captured, late.captured, wrong.captured) == (True, False, False)
    assert search.residual(constraint.for_search(passed)) < 0
    # a late capture keeps its push-out, so the chord has a residual on the unsafe side
    assert constraint.for_search(late) == search.Outcome(True, pytest.approx(0.2))
    assert search.residual(constraint.for_search(late)) == pytest.approx(0.1)
    assert constraint.for_search(wrong) == search.Outcome(False, None)
    assert search.residual(constraint.for_search(wrong)) == math.inf


def test_falling_d_is_judged_against_the_low_rail_and_its_own_reference():
    duts = [Dut("fall_p_0_0", FALL, 5e-9)]
    (outcome,) = constraint.outcomes(_values(fall_p_0_0=(0.0, 1.09 * LONG["fall"])), duts, VDD, LONG)
    assert outcome.captured and outcome.push_out == pytest.approx(0.09)
    (outcome,) = constraint.outcomes(_values(fall_p_0_0=(0.6, None)), duts, VDD, LONG)
    assert not outcome.captured and not outcome.settled


@pytest.mark.parametrize("broken", [
    lambda values: values.pop("tcq_rise_p_0_1"),
    lambda values: values.pop("final_rise_p_0_1"),
    lambda values: values.update(final_rise_p_0_1=None),
    lambda values: values.update(tcq_rise_p_0_1="3.1e-09"),
    lambda values: values.update(final_rise_p_0_1=math.nan),
    lambda values: values.update(tcq_rise_p_0_1=-1e-12),
    # ended right yet never crossed after the clock: a wrong preset, not a pass
    lambda values: values.update(tcq_rise_p_0_1=None),
], ids=["tcq missing", "final missing", "final failed", "tcq text", "final nan", "tcq negative", "no crossing"])
@pytest.mark.parametrize("order", [1, -1], ids=["in order", "reversed"])
def test_a_missing_or_garbled_measure_of_any_dut_fails_the_deck(broken, order):
    duts = [Dut("rise_p_0_0", RISE, 5e-9), Dut("rise_p_0_1", RISE, 4e-9)][::order]
    values = _values(rise_p_0_0=(0.6, 1.01 * LONG["rise"]), rise_p_0_1=(0.6, 1.02 * LONG["rise"]))
    broken(values)
    with pytest.raises(spice.SpiceError):
        constraint.outcomes(values, duts, VDD, LONG)


def test_search_and_criterion_must_agree():
    odd = criterion.Outcome("rise_p_0_0", True, 0.5)
    with pytest.raises(search.SearchError, match="disagree"):
        constraint.for_search(odd)


# the long-offset reference: every edge read, whichever comes first

def _reference_values(label="d0c0", rise=(0.6, 2.9e-9, 2.1e-10), fall=(0.0, 3.5e-9, 2.2e-10), longer=1.0):
    values = {}
    for edge, (final, tcq, slew) in ((RISE, rise), (FALL, fall)):
        for name, scale in zip(constraint.reference_names(label, edge), (1.0, longer)):
            values[f"final_{name}"] = final
            values[f"tcq_{name}"] = None if tcq is None else tcq * scale
            values[f"slew_{name}"] = slew
    return values


@pytest.mark.parametrize("edges", [EDGES, EDGES[::-1]], ids=["rise first", "fall first"])
def test_references_of_both_edges(edges):
    values = _reference_values(longer=1.0005)
    found = constraint.references(values, "d0c0", edges, VDD, "here", check_long=True)
    assert found == {"rise": 2.9e-9, "fall": 3.5e-9}


@pytest.mark.parametrize("edges", [EDGES, EDGES[::-1]], ids=["rise first", "fall first"])
@pytest.mark.parametrize("which", ["rise", "fall"])
@pytest.mark.parametrize("garble", ["missing", "failed", "text", "nan", "negative"])
def test_a_garbled_reference_of_either_edge_fails_in_either_order(edges, which, garble):
    values = _reference_values()
    name = f"tcq_{which}_d0c0_long"
    if garble == "missing":
        del values[name]
    else:
        values[name] = {"failed": None, "text": "2.9e-09", "nan": math.nan, "negative": -2.9e-9}[garble]
    with pytest.raises(spice.SpiceError):
        constraint.references(values, "d0c0", edges, VDD, "here")


@pytest.mark.parametrize("edges", [EDGES, EDGES[::-1]], ids=["rise first", "fall first"])
def test_a_reference_that_does_not_switch_is_a_functional_failure_of_its_point(edges):
    values = _reference_values(fall=(0.6, None, None))
    with pytest.raises(delay.FunctionalFailure, match="fall_d0c0_long"):
        constraint.references(values, "d0c0", edges, VDD, "d0c0")


def test_a_long_offset_that_is_not_long_is_an_error():
    values = _reference_values(longer=1 + 2 * constraint.REFERENCE_AGREE)
    with pytest.raises(spice.SpiceError, match="not a long offset"):
        constraint.references(values, "d0c0", EDGES, VDD, "here", check_long=True)
    # unchecked, the L DUTs alone are read
    assert constraint.references(values, "d0c0", EDGES, VDD, "here")["rise"] == 2.9e-9


NAMES = ["rise_d0c0_long", "fall_d0c0_long"]


@pytest.mark.parametrize("names", [NAMES, NAMES[::-1]], ids=["rise first", "fall first"])
def test_the_fastest_edge_is_the_least_of_inputs_and_outputs_in_either_order(names):
    values = _reference_values()
    assert constraint.fastest_edge(values, names, 2.6e-10, 3e-8, delay.Thresholds()) == 2.1e-10
    assert constraint.fastest_edge(values, names, 2.0e-10, 3e-8, delay.Thresholds()) == 2.0e-10


@pytest.mark.parametrize("names", [NAMES, NAMES[::-1]], ids=["rise first", "fall first"])
@pytest.mark.parametrize("which", [0, 1])
@pytest.mark.parametrize("garble", [None, "0.2n", math.nan, 0.0, "missing"])
def test_a_garbled_slew_of_either_edge_fails_in_either_order(names, which, garble):
    values = _reference_values()
    if garble == "missing":
        del values[f"slew_{NAMES[which]}"]
    else:
        values[f"slew_{NAMES[which]}"] = garble
    # the garbled slew would be neither the least nor the one a min() looks at last
    with pytest.raises(spice.SpiceError):
        constraint.fastest_edge(values, names, 2.6e-10, 3e-8, delay.Thresholds())


def test_the_step_is_the_edge_rule():
    assert constraint.point_step(2.9e-9, 2.1e-10) == pytest.approx(2.1e-10 / delay.STEPS_PER_EDGE)
    assert constraint.point_step(1e-9, 2.1e-10) == pytest.approx(1e-9 / delay.STEPS_PER_ESTIMATE)


# pilot bookkeeping

def test_serpentine_steps_to_a_neighbour_every_time():
    order = constraint.serpentine(4, 4)
    assert sorted(order) == [(i, j) for i in range(4) for j in range(4)]
    assert all(abs(a[0] - b[0]) + abs(a[1] - b[1]) == 1 for a, b in zip(order, order[1:]))


AXIS = np.array([0.26226, 7.280676, 17.8083, 35.35434]) * NS


def _tables(surface):
    values = {}
    for edge in EDGES:
        table = {}
        for i, t in enumerate(AXIS):
            for j, c in enumerate(AXIS):
                table[f"d{i}c{j}"] = (surface(t, c), 1.0)
        for i, t in enumerate((AXIS[:-1] + AXIS[1:]) / 2):
            for j, c in enumerate((AXIS[:-1] + AXIS[1:]) / 2):
                table[f"d{i}5c{j}5"] = (surface(t, c), 1.0)
        values[edge.name] = table
    return values


def test_a_bilinear_surface_has_no_midpoint_miss():
    misses = constraint.midpoint_misses(AXIS, AXIS, _tables(lambda t, c: 3e-9 + 0.2 * t - 0.1 * c + 1e7 * t * c))
    for rows in misses.values():
        assert len(rows) == 9
        assert max(abs(row["miss"]) for row in rows) < 1e-18


def test_the_midpoint_miss_of_a_curved_surface_is_bilinear_minus_searched():
    # along D, v = a t^2: the chord's centre lies a (dt / 2)^2 above the curve
    a = 1e7
    misses = constraint.midpoint_misses(AXIS, AXIS, _tables(lambda t, c: 3e-9 + a * t * t))
    for rows in misses.values():
        for row, (i, _) in zip(rows, [(i, j) for i in range(3) for j in range(3)]):
            half = (AXIS[i + 1] - AXIS[i]) / 2
            assert row["miss"] == pytest.approx(a * half * half, rel=1e-9)
            assert row["share"] == pytest.approx(row["miss"] / row["searched"], rel=1e-12)


def test_a_centre_with_a_failed_corner_is_left_out():
    values = _tables(lambda t, c: 3e-9 + 0.1 * t)
    del values["rise"]["d1c1"]
    misses = constraint.midpoint_misses(AXIS, AXIS, values)
    assert {row["centre"] for row in misses["rise_constraint"]} == {"d05c25", "d25c05", "d25c15", "d25c25",
                                                                    "d15c25"}
    assert len(misses["fall_constraint"]) == 9


def test_monotone_faults_find_a_pass_below_a_fail_and_a_rising_push_out():
    trace = [[5e-9, True, True, 0.0, ""], [4e-9, True, True, 0.05, ""], [3e-9, False, True, 0.2, "late"],
             [8e-9, True, True, 0.001, ""], [2e-9, True, True, 0.09, ""]]
    crossed, rise = constraint.monotone_faults(trace)
    assert crossed
    assert rise[0] == pytest.approx(0.11) and (rise[1], rise[2]) == (2e-9, 3e-9)
    crossed, rise = constraint.monotone_faults(trace[:3])
    assert not crossed and rise[0] < 0


# the boundary: the shipped template and the committed scale

TEMPLATE_TEXT = """
  lu_table_template (CONSTRAINT_4x4) {
    variable_1 : constrained_pin_transition;
    variable_2 : related_pin_transition;
    index_1 ("0.0186, 0.51636, 1.263, 2.5074");
    index_2 ("0.0186, 0.51636, 1.263, 2.5075");
  }
"""


def test_template_axes_name_their_variables(tmp_path):
    path = tmp_path / "lib.lib"
    path.write_text(TEMPLATE_TEXT)
    axes = constraint.template_axes(path)
    assert list(axes) == ["constrained_pin_transition", "related_pin_transition"]
    assert axes["related_pin_transition"][-1] == 2.5075
    path.write_text(TEMPLATE_TEXT.replace("    variable_2 : related_pin_transition;\n", ""))
    with pytest.raises(ValueError, match="variable_1 and variable_2"):
        constraint.template_axes(path)


def test_the_scale_is_the_committed_reports_for_the_cell(tmp_path):
    path = tmp_path / "char.md"
    path.write_text("# x\n\n## sg13g2_dfrbp_1\n\nTransition index scale over the kit's: 14.1.\n\n"
                    "## sg13g2_buf_1\n\nTransition index scale over the kit's: 9.5.\n")
    assert constraint.committed_scale(path, "sg13g2_dfrbp_1") == 14.1
    assert constraint.committed_scale(path, "sg13g2_buf_1") == 9.5
    with pytest.raises(ValueError, match="no section"):
        constraint.committed_scale(path, "sg13g2_dfrbp_2")


# prediction within a table (issue 10, item 3): linear along an axis from two neighbours, one neighbour
# unscaled, the mean where both axes give as much, the bilinear value at a centre

def _plane(i, j):
    """A constraint linear in both transitions, as the pilot's setup nearly is."""
    return 4e-9 + 0.6 * AXIS[i] - 0.4 * AXIS[j]


def test_a_point_with_no_known_neighbour_has_no_prediction():
    assert constraint.predict_grid({}, 0, 0, AXIS, AXIS) is None
    # a known point that is no neighbour (a diagonal, or two away past a gap) does not count
    assert constraint.predict_grid({(1, 1): 1e-9, (0, 2): 2e-9, (2, 0): 3e-9}, 0, 0, AXIS, AXIS) is None
    assert constraint.predict_centre({}, 1, 1) is None


@pytest.mark.parametrize("neighbour", [(0, 1), (2, 1), (1, 0), (1, 2)])
def test_one_known_neighbour_on_either_side_of_either_axis_gives_its_value_unscaled(neighbour):
    assert constraint.predict_grid({neighbour: -2.6848e-9}, 1, 1, AXIS, AXIS) == -2.6848e-9


@pytest.mark.parametrize("side", [-1, 1], ids=["before", "after"])
@pytest.mark.parametrize("axis", ["D", "CLK"])
def test_two_known_neighbours_on_one_side_extrapolate_linearly_in_the_transition(side, axis):
    # from (0, 1) onwards or (3, 2) backwards, on the unevenly spaced axis
    index = 2 if side == -1 else 1
    places = [index + side, index + 2 * side]
    cells = [(k, 1) if axis == "D" else (1, k) for k in places]
    target = (index, 1) if axis == "D" else (1, index)
    known = {cell: _plane(*cell) for cell in cells}
    assert constraint.predict_grid(known, *target, AXIS, AXIS) == pytest.approx(_plane(*target), rel=1e-12)


def test_neighbours_either_side_interpolate():
    known = {(1, 0): _plane(1, 0), (1, 2): _plane(1, 2)}
    assert constraint.predict_grid(known, 1, 1, AXIS, AXIS) == pytest.approx(_plane(1, 1), rel=1e-12)


@pytest.mark.parametrize("two_along", ["D", "CLK"])
def test_the_axis_with_two_neighbours_beats_the_axis_with_one_in_either_order(two_along):
    # the axis with one neighbour carries a value far off, which must not be used
    if two_along == "D":
        known = {(0, 2): _plane(0, 2), (1, 2): _plane(1, 2), (2, 3): 99e-9}
    else:
        known = {(2, 0): _plane(2, 0), (2, 1): _plane(2, 1), (1, 2): 99e-9}
    assert constraint.predict_grid(known, 2, 2, AXIS, AXIS) == pytest.approx(_plane(2, 2), rel=1e-12)


def test_both_axes_with_as_many_neighbours_give_their_mean_whichever_is_which():
    two = {(0, 2): 1e-9, (1, 2): 2e-9, (2, 0): 5e-9, (2, 1): 6e-9}
    along_d = 2e-9 + 1e-9 * (AXIS[2] - AXIS[1]) / (AXIS[1] - AXIS[0])
    along_c = 6e-9 + 1e-9 * (AXIS[2] - AXIS[1]) / (AXIS[1] - AXIS[0])
    assert constraint.predict_grid(two, 2, 2, AXIS, AXIS) == pytest.approx((along_d + along_c) / 2, rel=1e-12)
    # the same table transposed: the axes swap roles and the prediction stays
    transposed = {(b, a): value for (a, b), value in two.items()}
    assert constraint.predict_grid(transposed, 2, 2, AXIS, AXIS) == pytest.approx((along_d + along_c) / 2,
                                                                                   rel=1e-12)
    one = {(0, 1): 1e-9, (1, 0): 3e-9}
    assert constraint.predict_grid(one, 1, 1, AXIS, AXIS) == pytest.approx(2e-9, rel=1e-12)
    assert constraint.predict_grid({(1, 0): 3e-9, (0, 1): 1e-9}, 1, 1, AXIS, AXIS) == pytest.approx(2e-9, rel=1e-12)


def test_neighbours_either_side_come_before_two_on_one_side_and_a_gap_stops_a_line():
    # (0, 0) and (2, 0) either side of (1, 0) interpolate, whether or not (3, 0) is known too
    known = {(0, 0): 1e-9, (2, 0): 5e-9}
    assert constraint.predict_grid(known, 1, 0, AXIS, AXIS) == pytest.approx(
        1e-9 + 4e-9 * (AXIS[1] - AXIS[0]) / (AXIS[2] - AXIS[0]), rel=1e-12)
    assert constraint.predict_grid({(3, 0): 9e-9, (2, 0): 5e-9, (0, 0): 1e-9}, 1, 0, AXIS, AXIS) == \
        pytest.approx(1e-9 + 4e-9 * (AXIS[1] - AXIS[0]) / (AXIS[2] - AXIS[0]), rel=1e-12)
    # (2, 1) unknown: (3, 1) beyond it does not pair with (1, 1)
    assert constraint.predict_grid({(3, 1): 9e-9, (1, 1): 5e-9}, 0, 1, AXIS, AXIS) == 5e-9


def test_a_plane_is_predicted_exactly_wherever_an_axis_has_two_neighbours_in_serpentine_order():
    known, exact = {}, 0
    for i, j in constraint.serpentine(4, 4):
        found = constraint.predict_grid(known, i, j, AXIS, AXIS)
        if (i, j) == (0, 0):
            assert found is None
        elif found == pytest.approx(_plane(i, j), rel=1e-12):
            exact += 1
        known[(i, j)] = _plane(i, j)
    # (0, 1) and (1, 3) have one neighbour; (1, 2) has one on each axis; every other point has two on an axis
    assert exact == 16 - 4


def test_a_centre_takes_the_bilinear_value_of_its_corners():
    surface = lambda t, c: 3e-9 + 0.2 * t - 0.1 * c + 1e7 * t * c
    known = {(i, j): surface(AXIS[i], AXIS[j]) for i in range(4) for j in range(4)}
    for i in range(3):
        for j in range(3):
            grid = np.array([[known[(i + a, j + b)] for b in (0, 1)] for a in (0, 1)])
            centre = constraint.bilinear(AXIS[i:i + 2], AXIS[j:j + 2], grid, (AXIS[i] + AXIS[i + 1]) / 2,
                                         (AXIS[j] + AXIS[j + 1]) / 2)
            assert constraint.predict_centre(known, i, j) == pytest.approx(float(centre), rel=1e-12)
    del known[(1, 1)]
    assert constraint.predict_centre(known, 0, 0) == pytest.approx(
        np.mean([known[(0, 0)], known[(0, 1)], known[(1, 0)]]), rel=1e-12)


# noise-floor variants (item 4): deck fields only, the product's path never sees them

SHIFTED = constraint.Variant("shift_0p37", shift_share=0.37)
HALVED = constraint.Variant("step_half", step_factor=0.5)


def _deck(variant, duts=None):
    from dataclasses import replace
    duts = duts or [Dut("rise_d2c2_0_0", RISE, 4e-9), Dut("rise_d2c2_0_1", RISE, -2e-9)]
    return constraint.render(replace(setting(), variant=variant), duts, Point("d2c2", *TRANSITIONS), 1e-9, 20e-9,
                             35e-12)


def _source_times(deck):
    return {line.split()[0]: _pwl(deck, line.split()[0])[0] for line in deck.splitlines()
            if re.match(r"v\w+ \w+ 0 pwl\(", line)}


def test_the_shift_moves_every_source_time_and_the_window_by_the_same_amount():
    base, base_window = _deck(constraint.BASELINE)
    moved, moved_window = _deck(SHIFTED)
    shift = 0.37 * delay.Thresholds().full_swing(TRANSITIONS[1])
    before, after = _source_times(base), _source_times(moved)
    assert set(before) == set(after) == {"vclk", "vd_rise_d2c2_0_0", "vd_rise_d2c2_0_1"}
    for source in before:
        # a pwl starts at time 0 in both; every later corner moves by the shift
        assert before[source][0] == after[source][0] == 0
        assert after[source][1:] - before[source][1:] == pytest.approx(np.full(len(before[source]) - 1, shift),
                                                                       rel=0, abs=1e-21)
    assert moved_window.tstop - base_window.tstop == pytest.approx(shift, rel=0, abs=1e-21)
    assert moved_window.t_final - base_window.t_final == pytest.approx(shift, rel=0, abs=1e-21)
    assert moved_window.tstep == base_window.tstep
    assert f"at={moved_window.t_final:.12e}" in moved
    assert f"time origin shifted by {shift:.12e} s" in moved
    assert "time origin shifted by 0.000000000000e+00 s" in base


def test_the_halved_step_is_half_and_nothing_else_moves():
    base, base_window = _deck(constraint.BASELINE)
    halved, halved_window = _deck(HALVED)
    assert halved_window.tstep == base_window.tstep / 2
    assert f".tran {halved_window.tstep:.12e} {halved_window.tstop:.12e}" in halved
    assert halved_window.tstop == base_window.tstop
    for source, times in _source_times(base).items():
        assert np.array_equal(_source_times(halved)[source], times)


@pytest.mark.parametrize("reltol", ["1e-4", "1e-5"])
def test_the_options_line_is_in_the_variant_deck_only(reltol):
    deck, _ = _deck(constraint.Variant("tight", f".option reltol={reltol}"))
    assert f"\n.option reltol={reltol}\n" in deck
    base, _ = _deck(constraint.BASELINE)
    assert ".option reltol" not in base and ".options" not in base


def test_the_products_setting_is_the_baseline():
    bench = type("Bench", (), dict(cell="sg13g2_dfrbp_1", corner=type("C", (), dict(name="tt", vdd=0.6))(),
                                   header="* h", netlist="/n.spice", ports=PORTS, thresholds=delay.Thresholds()))()
    assert constraint.setting_of(bench, 1e-15).variant is constraint.BASELINE
    assert constraint.BASELINE == constraint.Variant("baseline", "", 1.0, 0.0)
    assert [variant.name for variant in constraint.VARIANTS] == ["baseline", "reltol_1e_4", "reltol_1e_5",
                                                                 "step_half", "shift_0p37"]


@pytest.mark.parametrize("fields", [dict(step_factor=1 + 1e-12), dict(step_factor=0.0), dict(step_factor=math.nan),
                                    dict(step_factor=True), dict(shift_share=-1e-12), dict(shift_share=math.inf),
                                    dict(options="reltol=1e-4"), dict(options=".option"),
                                    dict(options=".option reltol=1e-4\n.tran 1 2")])
def test_a_variant_past_its_limits_or_garbled_is_refused(fields):
    with pytest.raises(ValueError):
        constraint.Variant("bad", **fields)


def test_variants_at_their_limits_are_taken():
    constraint.Variant("edge", ".options reltol=1e-5 abstol=1e-15", step_factor=1.0, shift_share=0.0)
    constraint.Variant("fine", step_factor=1e-3)


def _noise_rows(rise, fall):
    return [{"variant": name, "searches": [{"edge": "rise", "value": r}, {"edge": "fall", "value": f}]}
            for name, r, f in zip(("baseline", "reltol_1e_4", "step_half"), rise, fall)]


def test_the_noise_floor_is_the_spread_over_variants_in_either_order():
    rise, fall = (7.8768e-9, 7.8768e-9 + 1.999e-12, 7.8770e-9), (3.8543e-9, 3.8543e-9 + 2.001e-12, 3.8543e-9)
    for order in (slice(None), slice(None, None, -1)):
        rows = _noise_rows(rise, fall)[order]
        floors = constraint.noise_floors(rows)
        assert floors["rise_constraint"]["spread"] == pytest.approx(1.999e-12, rel=1e-6)
        assert floors["rise_constraint"]["holds"]
        # just past the 2 ps bound: the corner's checks are left out
        assert floors["fall_constraint"]["spread"] == pytest.approx(2.001e-12, rel=1e-6)
        assert not floors["fall_constraint"]["holds"]


def test_a_failed_variant_leaves_its_tables_floor_unmeasured():
    floors = constraint.noise_floors(_noise_rows((1e-9, None, 1e-9), (1e-9, 1e-9, 1e-9)))
    assert floors["rise_constraint"] == {"values": {"baseline": 1e-9, "reltol_1e_4": None, "step_half": 1e-9},
                                         "spread": None, "holds": False}
    assert floors["fall_constraint"]["spread"] == 0.0


@pytest.mark.parametrize("label", ["d2c2x", "c2d2", "d12c1", "", "d05c05"])
def test_a_garbled_noise_point_is_refused(label):
    with pytest.raises(ValueError):
        constraint.grid_index(label)
