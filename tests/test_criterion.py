import math

import numpy as np
import pytest

from belowrail.char import criterion, spice
from belowrail.char.criterion import Outcome, judge, worst

VDD = 1.2
LONG = 100e-12
LIMIT = (1 + criterion.PUSH_OUT) * LONG
HIGH = criterion.FINAL_SHARE * VDD
LOW = (1 - criterion.FINAL_SHARE) * VDD
RUNT = criterion.RUNT_SHARE * VDD


def moving(final, tcq, dut="rise_s3_l5"):
    return {f"final_{dut}": final, f"tcq_{dut}": tcq}


def held(final, peak, trough, dut="hold_s3_l5", **extra):
    return {f"final_{dut}": final, f"peak_{dut}": peak, f"trough_{dut}": trough,
            **{f"{kind}_{dut}": value for kind, value in extra.items()}}


# push-out

def test_push_out_just_under_the_limit_passes():
    outcome = judge(moving(1.19, LIMIT * (1 - 1e-9)), 1, VDD, LONG)
    assert outcome.captured is True
    assert outcome.settled is True
    assert outcome.why == ""
    assert outcome.push_out == pytest.approx(LIMIT * (1 - 1e-9) / LONG - 1, rel=1e-12, abs=0)
    assert outcome.push_out < criterion.PUSH_OUT
    assert outcome.dut == "rise_s3_l5"


def test_push_out_at_the_limit_passes_since_the_delay_may_be_at_most_ten_percent_above():
    assert judge(moving(1.19, LIMIT), 1, VDD, LONG).captured is True


def test_push_out_just_past_the_limit_fails():
    outcome = judge(moving(1.19, LIMIT * (1 + 1e-9)), 1, VDD, LONG)
    assert outcome.captured is False
    assert "above" in outcome.why
    assert outcome.push_out == pytest.approx(LIMIT * (1 + 1e-9) / LONG - 1, rel=1e-12, abs=0)
    assert outcome.push_out > criterion.PUSH_OUT
    assert outcome.settled is True


def test_push_out_of_a_falling_output():
    assert judge(moving(0.01, LIMIT * (1 - 1e-9)), 0, VDD, LONG).captured is True
    assert judge(moving(0.01, LIMIT * (1 + 1e-9)), 0, VDD, LONG).captured is False


# final value of a moving output

def test_final_value_just_beyond_the_share_passes_and_just_short_fails():
    assert judge(moving(HIGH * (1 + 1e-9), 50e-12), 1, VDD, LONG).captured is True
    assert judge(moving(HIGH * (1 - 1e-9), 50e-12), 1, VDD, LONG).captured is False
    assert judge(moving(LOW * (1 - 1e-9), 50e-12), 0, VDD, LONG).captured is True
    assert judge(moving(LOW * (1 + 1e-9), 50e-12), 0, VDD, LONG).captured is False


def test_output_that_never_crossed_and_stayed_is_a_capture_failure():
    outcome = judge(moving(0.02, None), 1, VDD, LONG)
    assert outcome.captured is False
    assert outcome.push_out is None
    assert "never crossed" in outcome.why


def test_output_that_crossed_in_time_and_fell_back_fails():
    # crossed well within the push-out, then returned: the value it ends at decides
    outcome = judge(moving(0.3, 80e-12), 1, VDD, LONG)
    assert outcome.captured is False
    assert outcome.settled is False
    assert "crossed" in outcome.why
    assert outcome.push_out == pytest.approx(-0.2, rel=1e-9, abs=0)


def test_no_crossing_although_the_output_ended_right_is_a_deck_error():
    with pytest.raises(spice.SpiceError, match="no crossing"):
        judge(moving(1.19, None), 1, VDD, LONG)
    with pytest.raises(spice.SpiceError, match="no crossing"):
        judge(moving(0.0, None), 0, VDD, LONG)


# missing and garbled measures

@pytest.mark.parametrize("measures", [
    {"tcq_r": 50e-12},                              # final missing
    {"final_r": 1.19},                              # tcq missing where the output moves
    {"final_r": None, "tcq_r": 50e-12},             # final failed
    {},
])
def test_a_missing_measure_fails(measures):
    with pytest.raises(spice.SpiceError):
        judge(measures, 1, VDD, LONG)


@pytest.mark.parametrize("measures", [
    {"final_r": math.nan, "tcq_r": 50e-12},
    {"final_r": 1.19, "tcq_r": math.inf},
    {"final_r": "1.19", "tcq_r": 50e-12},
    {"final_r": True, "tcq_r": 50e-12},
    {"final_r": 1.19, "tcq_r": -1e-15},             # negative delay
    {"final_r": 1.19, "tcq_r": 0.0},                # no flop answers in zero time
    {"final_r": 1.19, "tcq_r": 50e-12, "delay_r": 50e-12},    # not a constraint-deck measure
    {"final_r": 1.19, "tcq_f": 50e-12},             # two DUTs mixed
    {"final_": 1.19, "tcq_": 50e-12},               # no DUT in the name
])
def test_a_garbled_measure_fails(measures):
    with pytest.raises(spice.SpiceError):
        judge(measures, 1, VDD, LONG)


def test_the_least_positive_delay_is_a_delay():
    assert judge(moving(1.19, 1e-15), 1, VDD, LONG).captured is True


@pytest.mark.parametrize("long_delay", [0.0, -1e-12, math.nan, math.inf, None, "1e-10", True])
def test_a_garbled_long_delay_fails(long_delay):
    with pytest.raises(ValueError):
        judge(moving(1.19, 50e-12), 1, VDD, long_delay)


def test_a_long_delay_just_above_zero_is_taken():
    assert judge(moving(1.19, 1e-18), 1, VDD, 1e-18).captured is True
    assert judge(moving(1.19, 1e-17), 1, VDD, 1e-18).captured is False


@pytest.mark.parametrize("level", [2, -1, 0.5, True, None])
def test_an_expected_level_other_than_0_or_1_fails(level):
    with pytest.raises(ValueError):
        judge(moving(1.19, 50e-12), level, VDD, LONG)


@pytest.mark.parametrize("vdd", [0.0, -1.2, math.nan, None])
def test_a_garbled_supply_fails(vdd):
    with pytest.raises(ValueError):
        judge(moving(1.19, 50e-12), 1, vdd, LONG)


def test_numpy_values_are_numbers():
    assert judge(moving(np.float64(1.19), np.float32(50e-12)), 1, VDD, LONG).captured is True


# an output that must not move

def test_held_output_just_under_the_runt_share_passes():
    assert judge(held(0.0, RUNT * (1 - 1e-9), 0.0), 0, VDD, LONG, moves=False).captured is True
    assert judge(held(VDD, VDD, VDD - RUNT * (1 - 1e-9)), 1, VDD, LONG, moves=False).captured is True


def test_held_output_at_or_past_the_runt_share_fails():
    # "stays below": reaching the share is a failure
    for peak in (RUNT, RUNT * (1 + 1e-9)):
        outcome = judge(held(0.0, peak, 0.0), 0, VDD, LONG, moves=False)
        assert outcome.captured is False
        assert "runt" in outcome.why
    outcome = judge(held(VDD, VDD, VDD - RUNT * (1 + 1e-9)), 1, VDD, LONG, moves=False)
    assert outcome.captured is False


def test_a_runt_that_ends_at_the_right_value_fails():
    outcome = judge(held(0.001, 0.7, -0.01), 0, VDD, LONG, moves=False)
    assert outcome.captured is False
    # it ended right, so the search may steer by its excursion
    assert outcome.settled is True
    assert outcome.excursion == pytest.approx(0.7 / VDD)
    assert outcome.push_out is None
    assert "runt" in outcome.why and "ended" in outcome.why
    outcome = judge(held(1.199, 1.21, 0.4), 1, VDD, LONG, moves=False)
    assert outcome.captured is False


def test_the_larger_excursion_decides_in_either_direction():
    # over the rail by more than the share, under it by little, and the other way round
    big, small = 0.11 * VDD, 0.01 * VDD
    assert judge(held(0.0, big, -small), 0, VDD, LONG, moves=False).captured is False
    assert judge(held(0.0, small, -big), 0, VDD, LONG, moves=False).captured is False
    assert judge(held(VDD, VDD + big, VDD - small), 1, VDD, LONG, moves=False).captured is False
    assert judge(held(VDD, VDD + small, VDD - big), 1, VDD, LONG, moves=False).captured is False
    under, less = 0.09 * VDD, 0.05 * VDD
    assert judge(held(0.0, under, -less), 0, VDD, LONG, moves=False).captured is True
    assert judge(held(0.0, less, -under), 0, VDD, LONG, moves=False).captured is True


def test_a_held_output_that_flipped_fails():
    outcome = judge(held(1.19, 1.2, 0.0), 0, VDD, LONG, moves=False)
    assert outcome.captured is False
    assert "moved" in outcome.why


@pytest.mark.parametrize("measures", [
    {"final_h": 0.0, "peak_h": 0.01},                         # trough missing
    {"final_h": 0.0, "trough_h": 0.0},                        # peak missing
    {"final_h": 0.0, "peak_h": None, "trough_h": 0.0},        # peak failed
    {"final_h": 0.0, "peak_h": 0.01, "trough_h": None},       # trough failed
    {"final_h": None, "peak_h": 0.01, "trough_h": 0.0},       # final failed
    {"final_h": 0.0, "peak_h": -0.01, "trough_h": 0.01},      # max under min
    {"final_h": 0.05, "peak_h": 0.01, "trough_h": 0.0},       # final above the max
    {"final_h": 0.0, "peak_h": 0.01, "trough_h": 0.0, "tcq_h": 50e-12},  # crossed yet stayed near
])
def test_missing_or_garbled_measures_of_a_held_output_fail(measures):
    with pytest.raises(spice.SpiceError):
        judge(measures, 0, VDD, LONG, moves=False)


def test_a_final_value_just_outside_the_extremes_is_interpolation_and_past_the_slack_a_garbled_deck():
    slack = criterion.EXTREMES_SLACK * VDD
    # the removal DUT that showed it: final 30 uV under the simulated minimum
    assert judge(held(-0.00857711, 0.000729224, -0.00854829), 0, VDD, LONG, moves=False).captured is True
    assert judge(held(-slack * (1 - 1e-6), 0.001, 0.0), 0, VDD, LONG, moves=False).captured is True
    assert judge(held(0.001 + slack * (1 - 1e-6), 0.001, 0.0), 0, VDD, LONG, moves=False).captured is True
    for final in (-slack * (1 + 1e-6), 0.001 + slack * (1 + 1e-6)):
        with pytest.raises(spice.SpiceError, match="outside"):
            judge(held(final, 0.001, 0.0), 0, VDD, LONG, moves=False)


def test_a_held_output_may_carry_a_failed_tcq():
    assert judge(held(0.0, 0.01, 0.0, tcq=None), 0, VDD, LONG, moves=False).captured is True


# measures of one DUT out of a deck, and through the parser

def test_measures_of_one_dut_out_of_a_deck():
    values = {"final_rise_s3_l5": 1.19, "tcq_rise_s3_l5": 50e-12, "final_fall_s3_l5": 0.01,
              "tcq_fall_s3_l5": 120e-12}
    rise = criterion.measures_of(values, "RISE_S3_L5")
    assert rise == {"final_rise_s3_l5": 1.19, "tcq_rise_s3_l5": 50e-12}
    assert judge(rise, 1, VDD, LONG).captured is True
    assert judge(criterion.measures_of(values, "fall_s3_l5"), 0, VDD, LONG).captured is False
    with pytest.raises(spice.SpiceError):
        judge(criterion.measures_of(values, "rise_s4_l5"), 1, VDD, LONG)


def test_a_failed_and_a_missing_measure_of_a_constraint_deck_fail_through_the_parser():
    names = ["final_r", "tcq_r"]
    values = spice.parse("final_r = 1.19e+00\ntcq_r = failed\n", names, "deck")
    with pytest.raises(spice.SpiceError, match="tcq_r failed"):
        judge(values, 1, VDD, LONG)
    with pytest.raises(spice.SpiceError, match="no value printed"):
        spice.parse("final_r = 1.19e+00\n", names, "deck")
    with pytest.raises(spice.SpiceError, match="unparsed"):
        spice.parse("final_r = 1.19e+00\ntcq_r = 5.0e-11s\n", names, "deck")


# worst of edges and side states

def _both_orders(a, b):
    return worst([a, b]), worst([b, a])


def test_worst_takes_the_larger_push_out_in_either_order():
    early, late = Outcome("rise", True, 0.02), Outcome("fall", True, 0.07)
    assert _both_orders(early, late) == (late, late)


def test_worst_takes_the_failing_one_in_either_order():
    passing, failing = Outcome("rise", True, 0.09), Outcome("fall", False, 0.11, "late")
    assert _both_orders(passing, failing) == (failing, failing)
    # a failure with less push-out than a pass still wins
    passing, failing = Outcome("rise", True, 0.09), Outcome("fall", False, -0.2, "fell back")
    assert _both_orders(passing, failing) == (failing, failing)


def test_of_two_failures_the_one_that_never_switched_is_worse_in_either_order():
    late, stuck = Outcome("c0d1", False, 0.3, "late"), Outcome("c1d0", False, None, "never crossed")
    assert _both_orders(late, stuck) == (stuck, stuck)
    later = Outcome("c1d1", False, 0.5, "late")
    assert _both_orders(late, later) == (later, later)


def test_a_wrong_value_is_worse_than_a_late_one_in_either_order():
    # the late capture has the larger push-out, yet the one that fell back is the worse failure
    late, fell = Outcome("c0d1", False, 0.3, "late", settled=True), Outcome("c1d0", False, -0.2, "fell back")
    assert _both_orders(late, fell) == (fell, fell)
    stuck = Outcome("c1d1", False, None, "never crossed")
    assert _both_orders(fell, stuck) == (stuck, stuck)


def test_a_moving_output_outranks_a_held_one_that_passed_in_either_order():
    hold, move = Outcome("hold", True, None), Outcome("rise", True, -0.01)
    assert _both_orders(hold, move) == (move, move)


def test_equal_push_outs_give_the_same_answer_in_either_order():
    a, b = Outcome("c0d0", True, 0.05), Outcome("c1d1", True, 0.05)
    first, second = _both_orders(a, b)
    assert first is second


def test_worst_of_side_states_and_the_offset_verdict():
    sides = [Outcome("c0d0", True, 0.01), Outcome("c0d1", True, 0.08), Outcome("c1d0", True, 0.03)]
    assert worst(sides).dut == "c0d1"
    assert worst(reversed(sides)).dut == "c0d1"
    assert criterion.captured(sides) is True
    assert criterion.captured(sides + [Outcome("c1d1", False, None, "never crossed")]) is False


def test_worst_of_nothing_or_of_something_else_fails():
    with pytest.raises(ValueError):
        worst([])
    with pytest.raises(TypeError):
        worst([Outcome("r", True, 0.0), {"captured": True}])


# error budget

def test_budget_at_the_bound_holds_and_just_past_fails():
    bound = criterion.ERROR_BOUND
    assert criterion.budget(bound, 0, 0) == criterion.Budget(bound, True)
    assert criterion.budget(bound * (1 - 1e-9), 0, 0).holds is True
    assert criterion.budget(bound * (1 + 1e-9), 0, 0).holds is False


def test_resolution_and_noise_count_twice():
    assert criterion.budget(0, 5e-12, 0) == criterion.Budget(10e-12, True)
    assert criterion.budget(0, 0, 5e-12) == criterion.Budget(10e-12, True)
    assert criterion.budget(0, 5.001e-12, 0).holds is False
    assert criterion.budget(0, 0, 5.001e-12).holds is False
    result = criterion.budget(3e-12, 1e-12, 2.5e-12)
    assert result.total == pytest.approx(10e-12, rel=1e-12, abs=0)
    assert criterion.budget(3.01e-12, 1e-12, 2.5e-12).holds is False
    assert criterion.budget(2.99e-12, 1e-12, 2.5e-12).holds is True


@pytest.mark.parametrize("terms", [(-1e-12, 0, 0), (0, math.nan, 0), (0, 0, None), (0, 0, math.inf)])
def test_a_garbled_budget_term_fails(terms):
    with pytest.raises(ValueError):
        criterion.budget(*terms)


# independent check

TABLE = 85e-12


class Edge:
    """A criterion that passes from its edge on: the edge itself passes."""

    def __init__(self, edge):
        self.edge = edge
        self.points = []

    def __call__(self, offset):
        self.points.append(offset)
        return offset >= self.edge


def test_check_holds_with_the_edge_exactly_the_offset_to_the_safe_side():
    check = criterion.independent_check(TABLE, Edge(TABLE + 10e-12))
    assert check == criterion.Check(True, None, 2)


def test_check_holds_with_the_edge_just_under_the_offset_either_side():
    assert criterion.independent_check(TABLE, Edge(TABLE + 10e-12 * (1 - 1e-6))).holds is True
    assert criterion.independent_check(TABLE, Edge(TABLE - 10e-12 * (1 - 1e-6))).holds is True


def test_check_fails_with_the_edge_just_past_the_offset_to_the_safe_side():
    passes = Edge(TABLE + 10e-12 * (1 + 1e-6))
    check = criterion.independent_check(TABLE, passes)
    assert check.holds is False
    assert check.error == pytest.approx(11e-12, rel=1e-12, abs=0)
    assert check.runs == 3
    assert passes.points[2] == pytest.approx(TABLE + 11e-12, rel=1e-12, abs=0)


def test_check_fails_with_the_edge_at_or_just_past_the_offset_to_the_unsafe_side():
    # the criterion passes at its edge, so the unsafe point passes; the least passing offset is -10 ps
    for edge in (TABLE - 10e-12, TABLE - 10e-12 * (1 + 1e-6)):
        passes = Edge(edge)
        check = criterion.independent_check(TABLE, passes)
        assert check.holds is False
        assert check.error == pytest.approx(-10e-12, rel=1e-12, abs=0)
        assert check.runs == 3
        assert passes.points[2] == pytest.approx(TABLE - 11e-12, rel=1e-12, abs=0)


def test_edge_10_5_ps_to_the_safe_side():
    check = criterion.independent_check(TABLE, Edge(TABLE + 10.5e-12))
    assert (check.holds, check.runs) == (False, 3)
    assert check.error == pytest.approx(11e-12, rel=1e-12, abs=0)


def test_edge_10_5_ps_to_the_unsafe_side():
    check = criterion.independent_check(TABLE, Edge(TABLE - 10.5e-12))
    assert (check.holds, check.runs) == (False, 3)
    # the least offset on the 1 ps grid that passes
    assert check.error == pytest.approx(-10e-12, rel=1e-12, abs=0)


def test_sweep_walks_in_one_ps_steps_either_way():
    passes = Edge(TABLE + 13.5e-12)
    check = criterion.independent_check(TABLE, passes)
    assert check.error == pytest.approx(14e-12, rel=1e-12, abs=0)
    assert check.runs == 6
    assert np.diff(passes.points[2:]) == pytest.approx([1e-12] * 3, rel=1e-9, abs=0)
    passes = Edge(TABLE - 13.5e-12)
    check = criterion.independent_check(TABLE, passes)
    assert check.error == pytest.approx(-13e-12, rel=1e-12, abs=0)
    assert check.runs == 6
    assert np.diff(passes.points[2:]) == pytest.approx([-1e-12] * 3, rel=1e-9, abs=0)


def test_a_negative_table_value_is_checked_the_same_way():
    hold = -35e-12
    assert criterion.independent_check(hold, Edge(hold + 9e-12)).holds is True
    check = criterion.independent_check(hold, Edge(hold - 12.5e-12))
    assert check.error == pytest.approx(-12e-12, rel=1e-12, abs=0)


def test_the_sweep_finds_an_edge_at_its_last_step_and_fails_loudly_one_step_on():
    reach = (10 + criterion.SWEEP_STEPS) * 1e-12
    check = criterion.independent_check(TABLE, Edge(TABLE + reach - 0.5e-12))
    assert check.error == pytest.approx(reach, rel=1e-12, abs=0)
    assert check.runs == 2 + criterion.SWEEP_STEPS
    with pytest.raises(criterion.CheckError, match="no edge"):
        criterion.independent_check(TABLE, Edge(TABLE + reach + 0.5e-12))
    check = criterion.independent_check(TABLE, Edge(TABLE - reach + 0.5e-12))
    assert check.error == pytest.approx(-(reach - 1e-12), rel=1e-12, abs=0)
    with pytest.raises(criterion.CheckError, match="no edge"):
        criterion.independent_check(TABLE, Edge(TABLE - reach - 0.5e-12))


def test_an_edge_far_away_fails_loudly():
    with pytest.raises(criterion.CheckError, match="no edge"):
        criterion.independent_check(TABLE, Edge(TABLE + 1e-9))
    with pytest.raises(criterion.CheckError, match="no edge"):
        criterion.independent_check(TABLE, lambda offset: True)


def test_a_criterion_failing_on_the_safe_side_and_passing_on_the_unsafe_side_fails_loudly():
    with pytest.raises(criterion.CheckError, match="not monotonic"):
        criterion.independent_check(TABLE, lambda offset: offset < TABLE)


@pytest.mark.parametrize("verdict", [None, 1, "pass", 0.0])
def test_a_criterion_that_gave_no_verdict_fails(verdict):
    with pytest.raises(criterion.CheckError):
        criterion.independent_check(TABLE, lambda offset: verdict)


def test_a_numpy_verdict_is_a_verdict():
    assert criterion.independent_check(TABLE, lambda offset: np.bool_(offset >= TABLE)).holds is True


@pytest.mark.parametrize("value", [math.nan, None, math.inf])
def test_a_garbled_table_value_fails(value):
    with pytest.raises(ValueError):
        criterion.independent_check(value, Edge(TABLE))


# noise floor

def test_noise_spread_just_under_holds_in_either_order():
    under = 2e-12 * (1 - 1e-9)
    for values in ([0.0, under], [under, 0.0]):
        floor = criterion.noise_floor(values)
        assert floor.holds is True
        assert floor.spread == pytest.approx(under, rel=1e-12, abs=0)


def test_noise_spread_at_or_past_the_bound_fails_in_either_order():
    for spread in (2e-12, 2e-12 * (1 + 1e-9)):
        for values in ([0.0, spread], [spread, 0.0]):
            floor = criterion.noise_floor(values)
            assert floor.holds is False
            assert floor.spread == spread


def test_noise_spread_of_four_variants():
    floor = criterion.noise_floor([100.0e-12, 101.2e-12, 100.4e-12, 99.9e-12])
    assert floor.spread == pytest.approx(1.3e-12, rel=1e-6, abs=0)
    assert floor.holds is True
    assert criterion.noise_floor([100.0e-12, 102.1e-12, 100.4e-12, 99.9e-12]).holds is False


@pytest.mark.parametrize("values", [[100e-12, None, 101e-12], [100e-12, math.nan], [100e-12], []])
def test_a_missing_noise_variant_fails(values):
    with pytest.raises(ValueError):
        criterion.noise_floor(values)
