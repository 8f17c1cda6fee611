"""Constraint search on made-up flip-flops whose push-out has its 10% point in closed form.

Offsets are SI seconds on the search's axis (larger is safer). TYP places the constraint near the
shipped typ_1p20V_25C setup of sg13g2_dfrbp_1 (about 0.1 ns); COLD is the same shape 160 times
slower, the CLK->Q cell_rise ratio of tt_0p44V_m40C in reports/vth.md, where the bracket is 12 to
20 ns wide and plain bisection to 1 ps needs 14 or 15 steps.
"""
import math

import numpy as np
import pytest

from belowrail.char import search
from belowrail.char.search import (BRACKET_FLOOR, BRACKET_GROWTH, BRACKET_SHARE, BRACKET_TRIES,
                                   MAX_STEPS, PUSH_OUT_LIMIT, RESOLUTION, Outcome, SearchError,
                                   bisection_count, find_constraint, half_width)

PS = 1e-12
TYP = 1.0
COLD = 160.0
# predictions as a multiple of the true value, all with the true value inside p +- h (0.8 to 1.33)
WITHIN = (0.85, 0.9, 0.95, 1.0, 1.05, 1.1, 1.2, 1.3)


class Dut:
    """push_out(x) where x >= capture, a failed capture below; every batch kept."""

    def __init__(self, push_out, capture):
        self.push_out, self.capture = push_out, capture
        self.batches = []

    def __call__(self, offsets):
        self.batches.append(list(offsets))
        return [Outcome(True, self.push_out(x)) if x >= self.capture else Outcome(False, None)
                for x in offsets]

    def passes(self, x):
        return x >= self.capture and self.push_out(x) <= PUSH_OUT_LIMIT


def exponential(scale, tau_share):
    """p = exp(-(x - t0) / tau), captured from t0 - 0.3 tau: 10% at t0 + tau ln 10."""
    t0 = 100 * PS * scale
    tau = tau_share * t0
    return Dut(lambda x: math.exp(-(x - t0) / tau), t0 - 0.3 * tau), t0 + tau * math.log(10)


def linear(scale, root=None):
    """p = max(0, 0.1 + (root - x) / (40 ps scale) x 0.1), captured from root - 100 ps scale."""
    root = 200 * PS * scale if root is None else root
    span = 40 * PS * scale
    return Dut(lambda x: max(0.0, 0.1 + 0.1 * (root - x) / span), root - 100 * PS * scale), root


def knee(scale):
    """Metastable knee p = c ln(1 + w / (x - xf)), no capture at or below xf:
    10% at xf + w / (exp(0.1 / c) - 1)."""
    c, w, xf = 0.05, 10 * PS * scale, 150 * PS * scale
    dut = Dut(lambda x: c * math.log1p(w / (x - xf)), math.nextafter(xf, math.inf))
    return dut, xf + w / math.expm1(0.1 / c)


def _check(result, dut, root):
    """Safe, within 1 ps of the true value, verified at both final ends, counts as simulated."""
    low, high = result.final
    assert result.value == high
    assert dut.passes(high) and not dut.passes(low)
    assert high - low <= RESOLUTION
    assert root <= result.value <= root + RESOLUTION
    assert result.calls == len(dut.batches)
    assert result.transients == sum(len(batch) for batch in dut.batches) == len(result.trace)
    assert [x for x, _ in result.trace] == [x for batch in dut.batches for x in batch]


def _counts(model, *args):
    counts, bisections = [], []
    for share in WITHIN:
        dut, root = model(*args)
        result = find_constraint(dut, share * root, "model")
        _check(result, dut, root)
        # the bracket is the predicted one: the prediction was within its half-width
        assert result.bracket == (share * root - half_width(share * root), share * root + half_width(share * root))
        counts.append(result.transients)
        bisections.append(bisection_count(*result.bracket))
    return counts, bisections


@pytest.mark.parametrize("tau_share", [0.2, 0.4, 0.8])
def test_exponential_at_typ_within_8_transients(tau_share):
    counts, bisections = _counts(exponential, TYP, tau_share)
    # measured: 6 to 8 with the two ends; bisection from the same bracket: 7 steps, 9 with the ends
    assert max(counts) <= 8
    assert all(count < 2 + steps for count, steps in zip(counts, bisections))


@pytest.mark.parametrize("scale", [TYP, COLD])
def test_linear_within_5_transients(scale):
    counts, bisections = _counts(linear, scale)
    # measured: 4 or 5; the chord's zero is the root once both ends are on the sloped part
    assert max(counts) <= 5
    assert min(bisections) >= (7 if scale == TYP else 14)


@pytest.mark.parametrize("tau_share", [0.2, 0.4, 0.8])
def test_exponential_at_cold_within_11_transients_against_16_for_bisection(tau_share):
    counts, bisections = _counts(exponential, COLD, tau_share)
    # measured: 8 to 11 with the two ends (tau 0.2 t0 is the worst); bisection 14 or 15 steps
    assert max(counts) <= 11
    assert set(bisections) <= {14, 15}
    assert all(count < 2 + steps for count, steps in zip(counts, bisections))


@pytest.mark.xfail(strict=True, reason="the goal of 8 DUT-transients per value is not met by Illinois on "
                   "an exponential push-out over a 25% bracket at tt_0p44V_m40C scale: 9 to 11 measured")
def test_exponential_at_cold_meets_the_goal_of_8():
    counts, _ = _counts(exponential, COLD, 0.2)
    assert max(counts) <= 8


@pytest.mark.parametrize("scale, most, over_bisection", [(TYP, 10, 1), (COLD, 12, -4)])
def test_knee_bisects_while_the_unsafe_end_fails_to_capture(scale, most, over_bisection):
    counts, bisections = _counts(knee, scale)
    # measured 8 to 10 (TYP) and 9 to 12 (COLD): the capture fails 1.7% below the 10% point, so
    # most steps are bisections of a bracket whose unsafe end has no residual, and at TYP the chord
    # on the steep side of the knee takes one step more than bisection would from there
    assert max(counts) <= most
    assert max(count - 2 - steps for count, steps in zip(counts, bisections)) == over_bisection


def _replay(result):
    """Per step after the bracket: (low failed to capture, low, high, offset simulated)."""
    (low, high), steps = result.bracket, []
    offsets = [x for x, _ in result.trace]
    low_failed = not result.trace[offsets.index(low)][1].captured
    for x, outcome in result.trace[max(offsets.index(low), offsets.index(high)) + 1:]:
        steps.append((low_failed, low, high, x))
        if outcome.captured and outcome.push_out <= PUSH_OUT_LIMIT:
            high = x
        else:
            low, low_failed = x, not outcome.captured
    return steps


@pytest.mark.parametrize("scale", [TYP, COLD])
def test_a_failed_capture_is_never_a_secant_end(scale):
    dut, root = knee(scale)
    result = find_constraint(dut, root, "knee")
    _check(result, dut, root)
    steps = _replay(result)
    assert steps[0][0], "the knee's unsafe bracket end should fail to capture"
    bisected = [x == (low + high) / 2 for failed, low, high, x in steps if failed]
    assert bisected and all(bisected)
    # and once the unsafe end has a residual, the chord takes over
    assert any(not failed and x != (low + high) / 2 for failed, low, high, x in steps)


def test_first_chord_of_a_linear_push_out_is_its_root():
    # a 10% bracket keeps both ends on the sloped part, where the chord is the push-out itself
    dut, root = linear(TYP)
    result = find_constraint(dut, root, "linear", share=0.1, floor=1 * PS)
    assert dut.batches[0] == [root - 0.1 * root, root + 0.1 * root]
    assert result.trace[2][0] == pytest.approx(root, rel=1e-9, abs=0)
    _check(result, dut, root)


def test_both_bracket_ends_in_one_call():
    dut, root = exponential(TYP, 0.4)
    result = find_constraint(dut, root, "setup_rising rise s1 c1")
    h = half_width(root)
    assert dut.batches[0] == [root - h, root + h]
    assert all(len(batch) == 1 for batch in dut.batches[1:])
    assert result.calls == result.transients - 1


def test_half_width_share_and_floor():
    crossover = BRACKET_FLOOR / BRACKET_SHARE
    assert half_width(crossover) == BRACKET_FLOOR
    assert half_width(crossover * 1.01) == BRACKET_SHARE * crossover * 1.01
    assert half_width(crossover * 0.99) == BRACKET_FLOOR
    assert half_width(-crossover * 1.01) == BRACKET_SHARE * crossover * 1.01
    assert half_width(0.0) == BRACKET_FLOOR


def test_bisection_count_is_the_least_halving_count():
    assert bisection_count(0.0, 16 * PS) == 4
    assert bisection_count(0.0, 16.001 * PS) == 5
    assert bisection_count(0.0, 15.999 * PS) == 4
    assert bisection_count(0.0, 1 * PS) == 0
    assert bisection_count(0.0, 1.001 * PS) == 1
    assert bisection_count(0.0, 0.5 * PS) == 0
    assert bisection_count(0.0, 2 ** 14 * PS) == 14
    assert bisection_count(0.0, 2 ** 14 * PS * 1.0001) == 15
    assert bisection_count(5e-9, 5e-9 + 2 ** 14 * PS * 0.9999) == 14
    # a 15.4 ns bracket, as at COLD: about 15 for plain bisection
    assert bisection_count(-7.7e-9, 7.7e-9) == 14
    assert bisection_count(-10e-9, 10e-9) == 15


def _linear_at(root):
    return linear(TYP, root)[0]


@pytest.mark.parametrize("past, widenings", [(-0.5 * PS, 0), (0.5 * PS, 1)])
def test_true_value_just_inside_and_just_past_the_safe_end(past, widenings):
    predicted = 200 * PS
    h = half_width(predicted)
    root = predicted + h + past
    dut = _linear_at(root)
    result = find_constraint(dut, predicted, "just past the safe end")
    _check(result, dut, root)
    assert len(dut.batches[0]) == 2
    if widenings:
        # the failed safe end is the new unsafe end; only the new safe end is simulated
        assert result.bracket == (predicted + h, predicted + h * BRACKET_GROWTH)
        assert dut.batches[1] == [predicted + h * BRACKET_GROWTH]
    else:
        assert result.bracket == (predicted - h, predicted + h)


@pytest.mark.parametrize("past, widenings", [(0.5 * PS, 0), (-0.5 * PS, 1)])
def test_true_value_just_inside_and_just_past_the_unsafe_end(past, widenings):
    predicted = 200 * PS
    h = half_width(predicted)
    root = predicted - h + past
    dut = _linear_at(root)
    result = find_constraint(dut, predicted, "just past the unsafe end")
    _check(result, dut, root)
    if widenings:
        assert result.bracket == (predicted - h * BRACKET_GROWTH, predicted - h)
        assert dut.batches[1] == [predicted - h * BRACKET_GROWTH]
    else:
        assert result.bracket == (predicted - h, predicted + h)


@pytest.mark.parametrize("inside", [True, False])
def test_last_widening_verifies_and_one_more_is_refused(inside):
    predicted = 200 * PS
    h = half_width(predicted)
    last = predicted + h * BRACKET_GROWTH ** BRACKET_TRIES
    root = last - 0.5 * PS if inside else last + 0.5 * PS
    dut = _linear_at(root)
    if inside:
        result = find_constraint(dut, predicted, "setup_rising rise s4 c4")
        _check(result, dut, root)
        assert result.bracket == (predicted + h * BRACKET_GROWTH ** (BRACKET_TRIES - 1), last)
    else:
        with pytest.raises(SearchError, match="setup_rising rise s4 c4: no bracket after 3 widenings"):
            find_constraint(dut, predicted, "setup_rising rise s4 c4")
        assert len(dut.batches) == 1 + BRACKET_TRIES


@pytest.mark.parametrize("captured", [True, False])
def test_a_bracket_that_never_verifies_fails_after_the_stated_count(captured):
    # always captures at no push-out (passes everywhere), or never captures (fails everywhere)
    dut = Dut(lambda x: 0.0, -math.inf if captured else math.inf)
    side = "passes at both ends" if captured else "fails at both ends"
    with pytest.raises(SearchError, match=f"hold_rising fall s2 c3: no bracket after {BRACKET_TRIES} "
                                          f"widenings.*{side}"):
        find_constraint(dut, 50 * PS, "hold_rising fall s2 c3")
    assert len(dut.batches) == 1 + BRACKET_TRIES
    assert sum(len(batch) for batch in dut.batches) == 2 + BRACKET_TRIES


@pytest.mark.parametrize("scale", [TYP, COLD])
def test_prediction_on_the_fail_side(scale):
    dut, root = exponential(scale, 0.4)
    # the neighbouring point scaled the wrong way: half the true value, so both ends fail
    result = find_constraint(dut, 0.5 * root, "model")
    _check(result, dut, root)
    assert len(dut.batches[0]) == 2 and len(dut.batches[1]) == 1


@pytest.mark.parametrize("scale", [TYP, COLD])
def test_prediction_on_the_pass_side(scale):
    dut, root = exponential(scale, 0.4)
    result = find_constraint(dut, 2.0 * root, "model")
    _check(result, dut, root)
    assert result.bracket[1] == 2.0 * root - half_width(2.0 * root)


def test_negative_constraint_and_a_prediction_of_the_wrong_sign():
    # a hold mapped onto the search axis can be negative; the prediction has the wrong sign
    root = -30 * PS
    dut = _linear_at(root)
    result = find_constraint(dut, 10 * PS, "hold_rising rise s1 c1")
    _check(result, dut, root)
    assert dut.batches[0] == [10 * PS - BRACKET_FLOOR, 10 * PS + BRACKET_FLOOR]


@pytest.mark.parametrize("extra", [-1, 1])
def test_wrong_number_of_outcomes_fails(extra):
    dut, root = exponential(TYP, 0.4)

    def evaluate(offsets):
        outcomes = dut(offsets)
        return outcomes[:-1] if extra < 0 else outcomes + outcomes[:1]
    with pytest.raises(SearchError, match=r"setup_rising rise s1 c1: evaluate gave (1|3) outcomes for 2"):
        find_constraint(evaluate, root, "setup_rising rise s1 c1")


@pytest.mark.parametrize("garbled", [(True, math.nan), (True, None), (True, math.inf), (True, -1.0),
                                     (True, "0.05"), (1, 0.05), ("yes", 0.05), (False, 0.05),
                                     (True,), None])
@pytest.mark.parametrize("call", [0, 1])
def test_garbled_outcome_fails(garbled, call):
    dut, root = exponential(TYP, 0.4)

    def evaluate(offsets):
        # the last outcome of the bracket's call, or of the first regula falsi step, is garbled
        outcomes = dut(offsets)
        return outcomes[:-1] + [garbled] if len(dut.batches) == call + 1 else outcomes
    with pytest.raises(SearchError, match="setup_rising rise s2 c1 at offset"):
        find_constraint(evaluate, root, "setup_rising rise s2 c1")
    assert len(dut.batches) == call + 1


def test_push_out_just_above_minus_one_is_a_delay():
    assert search.residual((True, -0.999)) == pytest.approx(-1.099, rel=1e-12, abs=0)
    assert search.residual((np.True_, np.float64(0.25))) == pytest.approx(0.15, rel=1e-12, abs=0)
    assert search.residual((False, None)) == math.inf
    assert search.residual((False, math.nan)) == math.inf
    assert search.residual((False, np.float32("nan"))) == math.inf


def test_missing_inputs_fail():
    dut, root = exponential(TYP, 0.4)
    with pytest.raises(SearchError, match="prediction nan"):
        find_constraint(dut, math.nan, "model")
    with pytest.raises(SearchError, match="not a list of outcomes"):
        find_constraint(lambda offsets: None, root, "model")


def test_pass_below_and_fail_above_at_the_bracket_is_refused():
    # passes at the unsafe end, fails at the safe end
    dut = Dut(lambda x: 0.0 if x < 100 * PS else 1.0, -math.inf)
    with pytest.raises(SearchError, match="model: passes at .* not monotone"):
        find_constraint(dut, 100 * PS, "model")


@pytest.mark.parametrize("scale", [TYP, COLD])
def test_a_residual_flat_at_the_limit_fails_after_the_stated_count(scale):
    # push-out on the criterion within a few float steps of noise over the bracket, no push-out at
    # and above its safe end: the chord hugs the unsafe end and moves half a resolution per step
    rng = np.random.default_rng(7)
    predicted = 100 * PS * scale
    safe = predicted + half_width(predicted)
    ulp = np.spacing(PUSH_OUT_LIMIT)

    batches = []

    def evaluate(offsets):
        batches.append(len(offsets))
        return [Outcome(True, 0.0) if x >= safe else Outcome(True, PUSH_OUT_LIMIT + ulp * rng.integers(1, 5))
                for x in offsets]
    with pytest.raises(SearchError, match=f"recovery_rising rise s3 c2: {MAX_STEPS} regula falsi steps "
                                          r"left the bracket at \["):
        find_constraint(evaluate, predicted, "recovery_rising rise s3 c2")
    assert batches == [2] + [1] * MAX_STEPS


def test_step_cap_just_under_and_just_past():
    dut, root = exponential(TYP, 0.4)
    steps = find_constraint(dut, root, "model").transients - 2
    dut, _ = exponential(TYP, 0.4)
    _check(find_constraint(dut, root, "model", max_steps=steps), dut, root)
    with pytest.raises(SearchError, match=f"model: {steps - 1} regula falsi steps"):
        find_constraint(exponential(TYP, 0.4)[0], root, "model", max_steps=steps - 1)


# ---- prediction within a table: linear along an axis from two neighbours, one neighbour unscaled,
# the mean where both axes give as much

NS = 1e-9
AXIS = np.array([0.26226, 7.280676, 17.8083, 35.35434]) * NS


def test_serpentine_steps_to_a_neighbour_every_time():
    order = search.serpentine(4, 4)
    assert sorted(order) == [(i, j) for i in range(4) for j in range(4)]
    assert all(abs(a[0] - b[0]) + abs(a[1] - b[1]) == 1 for a, b in zip(order, order[1:]))


def _plane(i, j):
    """A constraint linear in both transitions, as the setup at tt_0p60V_m40C nearly is."""
    return 4e-9 + 0.6 * AXIS[i] - 0.4 * AXIS[j]


def test_a_point_with_no_known_neighbour_has_no_prediction():
    assert search.predict_grid({}, 0, 0, AXIS, AXIS) is None
    # a known point that is no neighbour (a diagonal, or two away past a gap) does not count
    assert search.predict_grid({(1, 1): 1e-9, (0, 2): 2e-9, (2, 0): 3e-9}, 0, 0, AXIS, AXIS) is None


@pytest.mark.parametrize("neighbour", [(0, 1), (2, 1), (1, 0), (1, 2)])
def test_one_known_neighbour_on_either_side_of_either_axis_gives_its_value_unscaled(neighbour):
    assert search.predict_grid({neighbour: -2.6848e-9}, 1, 1, AXIS, AXIS) == -2.6848e-9


@pytest.mark.parametrize("side", [-1, 1], ids=["before", "after"])
@pytest.mark.parametrize("axis", ["index_1", "index_2"])
def test_two_known_neighbours_on_one_side_extrapolate_linearly_in_the_transition(side, axis):
    # from (0, 1) onwards or (3, 2) backwards, on the unevenly spaced axis
    index = 2 if side == -1 else 1
    places = [index + side, index + 2 * side]
    cells = [(k, 1) if axis == "index_1" else (1, k) for k in places]
    target = (index, 1) if axis == "index_1" else (1, index)
    known = {cell: _plane(*cell) for cell in cells}
    assert search.predict_grid(known, *target, AXIS, AXIS) == pytest.approx(_plane(*target), rel=1e-12)


def test_neighbours_either_side_interpolate():
    known = {(1, 0): _plane(1, 0), (1, 2): _plane(1, 2)}
    assert search.predict_grid(known, 1, 1, AXIS, AXIS) == pytest.approx(_plane(1, 1), rel=1e-12)


@pytest.mark.parametrize("two_along", ["index_1", "index_2"])
def test_the_axis_with_two_neighbours_beats_the_axis_with_one_in_either_order(two_along):
    # the axis with one neighbour carries a value far off, which must not be used
    if two_along == "index_1":
        known = {(0, 2): _plane(0, 2), (1, 2): _plane(1, 2), (2, 3): 99e-9}
    else:
        known = {(2, 0): _plane(2, 0), (2, 1): _plane(2, 1), (1, 2): 99e-9}
    assert search.predict_grid(known, 2, 2, AXIS, AXIS) == pytest.approx(_plane(2, 2), rel=1e-12)


def test_both_axes_with_as_many_neighbours_give_their_mean_whichever_is_which():
    two = {(0, 2): 1e-9, (1, 2): 2e-9, (2, 0): 5e-9, (2, 1): 6e-9}
    along_1 = 2e-9 + 1e-9 * (AXIS[2] - AXIS[1]) / (AXIS[1] - AXIS[0])
    along_2 = 6e-9 + 1e-9 * (AXIS[2] - AXIS[1]) / (AXIS[1] - AXIS[0])
    assert search.predict_grid(two, 2, 2, AXIS, AXIS) == pytest.approx((along_1 + along_2) / 2, rel=1e-12)
    # the same table transposed: the axes swap roles and the prediction stays
    transposed = {(b, a): value for (a, b), value in two.items()}
    assert search.predict_grid(transposed, 2, 2, AXIS, AXIS) == pytest.approx((along_1 + along_2) / 2, rel=1e-12)
    one = {(0, 1): 1e-9, (1, 0): 3e-9}
    assert search.predict_grid(one, 1, 1, AXIS, AXIS) == pytest.approx(2e-9, rel=1e-12)
    assert search.predict_grid({(1, 0): 3e-9, (0, 1): 1e-9}, 1, 1, AXIS, AXIS) == pytest.approx(2e-9, rel=1e-12)


def test_neighbours_either_side_come_before_two_on_one_side_and_a_gap_stops_a_line():
    # (0, 0) and (2, 0) either side of (1, 0) interpolate, whether or not (3, 0) is known too
    known = {(0, 0): 1e-9, (2, 0): 5e-9}
    assert search.predict_grid(known, 1, 0, AXIS, AXIS) == pytest.approx(
        1e-9 + 4e-9 * (AXIS[1] - AXIS[0]) / (AXIS[2] - AXIS[0]), rel=1e-12)
    assert search.predict_grid({(3, 0): 9e-9, (2, 0): 5e-9, (0, 0): 1e-9}, 1, 0, AXIS, AXIS) == \
        pytest.approx(1e-9 + 4e-9 * (AXIS[1] - AXIS[0]) / (AXIS[2] - AXIS[0]), rel=1e-12)
    # (2, 1) unknown: (3, 1) beyond it does not pair with (1, 1)
    assert search.predict_grid({(3, 1): 9e-9, (1, 1): 5e-9}, 0, 1, AXIS, AXIS) == 5e-9


def test_a_plane_is_predicted_exactly_wherever_an_axis_has_two_neighbours_in_serpentine_order():
    known, exact = {}, 0
    for i, j in search.serpentine(4, 4):
        found = search.predict_grid(known, i, j, AXIS, AXIS)
        if (i, j) == (0, 0):
            assert found is None
        elif found == pytest.approx(_plane(i, j), rel=1e-12):
            exact += 1
        known[(i, j)] = _plane(i, j)
    # (0, 1) and (1, 3) have one neighbour; (1, 2) has one on each axis; every other point has two on an axis
    assert exact == 16 - 4



# ---- a least offset: a pulse width never below one full ramp

LEAST = 850 * PS


def _offsets(dut):
    return [offset for batch in dut.batches for offset in batch]


@pytest.mark.parametrize("root", [LEAST - 1 * PS, LEAST], ids=["edge just under", "edge at the least"])
@pytest.mark.parametrize("predicted", [LEAST - 300 * PS, LEAST + 60 * PS], ids=["predicted under", "predicted over"])
def test_an_edge_at_or_under_the_least_offset_gives_the_least_offset(root, predicted):
    dut = _linear_at(root)
    result = find_constraint(dut, predicted, "pulse", least=LEAST)
    assert result.value == LEAST
    assert min(_offsets(dut)) == LEAST


@pytest.mark.parametrize("above", [0.4 * PS, 5 * PS, 120 * PS])
def test_an_edge_just_over_the_least_offset_is_searched_without_going_under_it(above):
    root = LEAST + above
    dut = _linear_at(root)
    result = find_constraint(dut, LEAST - 100 * PS, "pulse", least=LEAST)
    _check(result, dut, root)
    assert min(_offsets(dut)) >= LEAST


def test_without_a_least_offset_the_search_goes_under_it():
    dut = _linear_at(LEAST - 1 * PS)
    result = find_constraint(dut, LEAST - 300 * PS, "no least")
    assert result.value < LEAST and min(_offsets(dut)) < LEAST


@pytest.mark.parametrize("least", [math.nan, math.inf])
def test_a_garbled_least_offset_fails(least):
    with pytest.raises(SearchError, match="least offset"):
        find_constraint(_linear_at(LEAST), LEAST, "pulse", least=least)
