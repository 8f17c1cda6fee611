"""Timing checks of sg13g2_dfrbp_1 (belowrail/char/checks.py) without ngspice: the pin waveforms, the
check deck of every kind, judging its DUTs, the reference and the pair of a point on a fake pool, and the
TimingModels flow writes from the tables (the refinement loop is tests/test_refinement.py).

Times are SI seconds. Offsets follow checks._kinds (larger is safer): setup and recovery put the
constrained edge `offset` before CLK's crossing, hold and removal after it, a pulse width is the time
from the first edge's crossing to the second's. Transitions are the tt_0p60V_m40C axes' ends (the
kit's 0.0186 and 2.5074 ns times 14.1); the full swing of a ramp is transition x derate / (slew_high -
slew_low).
"""
import math
import re
import threading

import numpy as np
import pytest

from belowrail.char import checks, criterion, delay, flow, independent, liberty, search, spice, tables
from belowrail.char.checks import KINDS, Dut, Point, Setting, TableResult
from belowrail.char.pool import dut_count

NS = 1e-9
PS = 1e-12
VDD = 0.6
CELL = "sg13g2_dfrbp_1"
CORNER = "tt_0p60V_m40C"
PORTS = ("CLK", "D", "Q", "Q_N", "RESET_B", "VDD", "VSS")
TRANSITIONS = (0.26226 * NS, 35.35434 * NS)
AXIS = np.array([0.26226, 7.280676, 17.8083, 35.35434]) * NS
SHIPPED = delay.Thresholds()
SKEWED = delay.Thresholds(0.4, 0.6, 0.5, 0.5, 0.3, 0.7, 0.5)
THRESHOLDS = pytest.mark.parametrize("thresholds", [SHIPPED, SKEWED], ids=["shipped", "skewed"])
ONE_D = [name for name, kind in KINDS.items() if kind.one_d]
NODES = {"CLK": "clk", "D": "d", "RESET_B": "rb"}


def test_the_kinds_are_the_shipped_cells_checks():
    assert sorted(KINDS) == sorted(["setup_rise", "setup_fall", "hold_rise", "hold_fall", "recovery_rise",
                                    "removal_rise", "pulse_clk_high", "pulse_clk_low", "pulse_reset_low"])
    assert ONE_D == ["pulse_clk_high", "pulse_clk_low", "pulse_reset_low"]


def test_the_reset_pulse_clears_a_stored_1_in_every_clk_and_d_state():
    cases = KINDS["pulse_reset_low"].cases
    assert sorted((case.level("CLK"), case.level("D")) for case in cases) == [(0, 0), (0, 1), (1, 0), (1, 1)]
    for case in cases:
        # CLK low: the master follows D; CLK high: the master holds the 1 it gave the slave
        master = 1 if case.level("CLK") else case.level("D")
        assert (case.state, case.level("RESET_B"), case.expected, case.moves) == ((1, master), 1, 0, True)


def test_the_history_reaches_every_state_a_check_starts_from():
    held = {preset[1:3] + preset[5:7] for side in checks.GROUP.sides for preset in side.presets}
    wanted = {case.state + (case.level("CLK"), case.level("D")) for kind in KINDS.values() for case in kind.cases
              if case.state is not None}
    assert held == wanted and (1, 1, 1, 1) in held and (1, 0, 0, 0) in held


# ---- pwl: one pin's waveform

def _level_at(points, t):
    times, levels = zip(*points)
    return np.interp(t, times, levels)


def test_a_plain_ramp_holds_its_level_until_it_starts():
    assert checks.pwl(0, [(2e-9, 3.5e-9, 1)]) == [(0.0, 0.0), (2e-9, 0.0), (3.5e-9, 1.0)]
    assert checks.pwl(1, [(2e-9, 3.5e-9, 0)]) == [(0.0, 1.0), (2e-9, 1.0), (3.5e-9, 0.0)]
    assert checks.pwl(1, []) == [(0.0, 1.0)]


def test_two_ramps_apart_make_a_pulse_to_the_rail():
    points = checks.pwl(0, [(2e-9, 3e-9, 1), (7e-9, 9e-9, 0)])
    assert points == [(0.0, 0.0), (2e-9, 0.0), (3e-9, 1.0), (7e-9, 1.0), (9e-9, 0.0)]


def _pulse(initial, lead_ramp, trail_ramp, width, thresholds, anchor=40e-9):
    """(ramps, leading line, trailing line) of a pulse whose first edge crosses its input threshold at
    the anchor and whose second crosses `width` later, as dut_ramps places them."""
    first, second = 1 - initial, initial
    share = lambda rising: thresholds.input_rise if rising else 1 - thresholds.input_fall
    lead_start = anchor - share(first) * lead_ramp
    trail_start = anchor + width - share(second) * trail_ramp
    lead = lambda t: initial + (first - initial) * (t - lead_start) / lead_ramp
    trail = lambda t: first + (second - first) * (t - trail_start) / trail_ramp
    ramps = [(lead_start, lead_start + lead_ramp, first), (trail_start, trail_start + trail_ramp, second)]
    return ramps, lead, trail


# widths as shares of the full ramp: a pulse narrower than one full ramp never reaches the rail
NARROW = [0.999999, 0.9, 0.37, 0.1, 0.0, -0.3]
RAMPS = {"equal": (1.0, 1.0), "slower back": (1.0, 1.6), "faster back": (1.6, 1.0)}


@pytest.mark.parametrize("initial", [0, 1], ids=["high pulse", "low pulse"])
@pytest.mark.parametrize("share", NARROW)
@pytest.mark.parametrize("ramps", list(RAMPS))
@THRESHOLDS
def test_a_ramp_starting_before_the_one_before_ends_is_refused(initial, share, ramps, thresholds):
    lead_ramp, trail_ramp = (factor * thresholds.full_swing(TRANSITIONS[0]) for factor in RAMPS[ramps])
    s_first = thresholds.input_rise if initial == 0 else 1 - thresholds.input_fall
    s_second = 1 - thresholds.input_fall if initial == 0 else thresholds.input_rise
    # the width at which the second ramp starts as the first ends
    touching = (1 - s_first) * lead_ramp + s_second * trail_ramp
    edges, _, _ = _pulse(initial, lead_ramp, trail_ramp, share * touching, thresholds)
    assert edges[1][0] > 0
    with pytest.raises(ValueError, match="never reaches the rail"):
        checks.pwl(initial, edges)


@pytest.mark.parametrize("initial", [0, 1], ids=["high pulse", "low pulse"])
@pytest.mark.parametrize("anchor", [40e-9, 1.234567e-6], ids=["40 ns", "1.23 us"])
def test_a_pulse_exactly_one_full_ramp_wide_reaches_the_rail_where_its_second_ramp_starts(initial, anchor):
    swing = SHIPPED.full_swing(TRANSITIONS[1])
    edges, _, _ = _pulse(initial, swing, swing, swing, SHIPPED, anchor=anchor)
    points = checks.pwl(initial, edges)
    assert [level for _, level in points] == [initial, initial, 1 - initial, 1 - initial, initial]
    assert points[3][0] >= points[2][0]
    assert points[3][0] == pytest.approx(points[2][0], rel=0, abs=1e-9 * swing)


@pytest.mark.parametrize("ramps", [
    [(0.0, 1e-9, 1)], [(-1e-12, 1e-9, 1)], [(1e-9, 1e-9, 1)], [(2e-9, 1e-9, 1)], [(math.nan, 1e-9, 1)],
    [(1e-9, math.inf, 1)], [(1e-9, math.nan, 1)], [(1e-9, 2e-9, 1), (0.0, 2e-9, 0)],
], ids=["at 0", "before 0", "no duration", "ends before it starts", "nan start", "inf end", "nan end",
        "second at 0"])
def test_a_ramp_not_after_time_0_is_refused(ramps):
    with pytest.raises(ValueError, match="not a ramp after time 0"):
        checks.pwl(0, ramps)


@pytest.mark.parametrize("ramps", [[(None, 1e-9, 1)], [("1e-9", "2e-9", 1)], [(1e-9, 2e-9)], [1e-9]],
                         ids=["None", "text", "two fields", "a number"])
def test_a_garbled_ramp_is_refused(ramps):
    with pytest.raises((ValueError, TypeError)):
        checks.pwl(0, ramps)


@pytest.mark.parametrize("ramps", [[(1e-9, True, 1)], [(1e-9, 2e-9, math.nan)]], ids=["bool end", "nan level"])
def test_a_ramp_with_a_boolean_time_or_a_nan_level_is_refused(ramps):
    with pytest.raises((ValueError, TypeError)):
        checks.pwl(0, ramps)


# ---- the check deck of every kind

def setting(thresholds=SHIPPED, ports=PORTS, variant=checks.BASELINE):
    return Setting(CELL, CORNER, VDD, "* models here", "/extracted/sg13g2_dfrbp_1.spice", tuple(ports),
                   thresholds, 1e-15, lambda name, case: f".ic v(q_{name})={{{1 - case.expected}*vdd}}", variant)


def _pwl(deck, source):
    """(times, levels in units of vdd) of a pwl source."""
    line = next(line for line in deck.splitlines() if line.split()[:1] == [source])
    body = re.search(r"pwl\((.*)\)", line)[1]
    words = re.findall(r"\{[^}]*\}|\S+", body)
    times = [float(word) for word in words[0::2]]
    levels = [float(word.strip("{}").split("*")[0]) for word in words[1::2]]
    assert all(word.endswith("*vdd}") for word in words[1::2])
    return np.array(times), np.array(levels)


def _crossings(times, levels, share):
    """[(time, rising)] where a pwl crosses share (of vdd)."""
    found = []
    for t0, t1, v0, v1 in zip(times, times[1:], levels, levels[1:]):
        if v0 < share <= v1 or v0 > share >= v1:
            found.append((t0 + (share - v0) * (t1 - t0) / (v1 - v0), bool(v1 > v0)))
    return found


def _crossing(deck, pin, name, rising, thresholds):
    share = thresholds.input_rise if rising else thresholds.input_fall
    times, levels = _pwl(deck, f"v{NODES[pin]}_{name}")
    found = [t for t, up in _crossings(times, levels, share) if up == rising]
    assert len(found) == 1, (pin, name, found)
    return found[0]


def _ramp_of(deck, pin, name, rising, thresholds):
    """(start, end) of the segment in which the pin crosses its threshold that way."""
    times, levels = _pwl(deck, f"v{NODES[pin]}_{name}")
    at = _crossing(deck, pin, name, rising, thresholds)
    k = int(np.searchsorted(times, at)) - 1
    return times[k], times[k + 1]


def _duts(kind, offsets, label="p0", tag="s00"):
    return [Dut(f"{kind.name}_{case.name}_{label}_{tag}_{n}", case, offset)
            for n, offset in enumerate(offsets) for case in kind.cases]


def _points(kind):
    if kind.one_d:
        return [Point("p0", t, t) for t in TRANSITIONS]
    return [Point("p0", a, b) for a in TRANSITIONS for b in TRANSITIONS]


def _offsets(kind, point, thresholds):
    if kind.one_d:
        # widths from edges that just touch to ones well apart; narrower ones overlap (below)
        swing = thresholds.full_swing(point.constrained)
        return (swing, 1.37 * swing, 4.0 * swing + 12.26e-9)
    return (4.285e-9, -1.5e-9, 0.0, 12.26e-9)


LEAD, AFTER, STEP = 1e-9, 20e-9, 35e-12


@pytest.mark.parametrize("name", list(KINDS))
@THRESHOLDS
def test_each_edge_crosses_its_threshold_at_its_offset_from_the_anchor(name, thresholds):
    kind = KINDS[name]
    for point in _points(kind):
        duts = _duts(kind, _offsets(kind, point, thresholds))
        deck, tstop, t_final = checks.render(setting(thresholds), kind, duts, point, LEAD, AFTER, STEP)
        anchors, starts, ends = [], [], []
        for dut in duts:
            for pin in checks.PINS:
                times, levels = _pwl(deck, f"v{NODES[pin]}_{dut.name}")
                assert times[0] == 0 and levels[0] == dut.case.level(pin)
                mine = [edge for edge in dut.case.edges if edge.pin == pin]
                assert levels[-1] == (mine[-1].to if mine else dut.case.level(pin))
                if not mine:
                    assert len(times) == 1
                starts += list(times[1:2])
            for edge in dut.case.edges:
                at = _crossing(deck, edge.pin, dut.name, bool(edge.to), thresholds)
                start, end = _ramp_of(deck, edge.pin, dut.name, bool(edge.to), thresholds)
                ends.append(end)
                # the constrained pin's edges ramp at the constrained transition, the related pin's at its own
                transition = point.constrained if edge.pin == kind.pin else point.related
                assert end - start == pytest.approx(thresholds.full_swing(transition), rel=1e-9)
                assert (end - start) * (thresholds.slew_high - thresholds.slew_low) / thresholds.derate == \
                    pytest.approx(transition, rel=1e-9)
                # every case lists its anchor edge first
                if edge.at == "anchor":
                    anchors.append(at)
                    continue
                offset = at - anchors[-1] if edge.at == "after" else anchors[-1] - at
                assert offset == pytest.approx(dut.offset, rel=0, abs=1e-15), (dut.name, edge)
        # one anchor for every DUT of the deck
        assert max(anchors) - min(anchors) < 1e-18
        # the earliest ramp starts at the lead, not later
        assert min(starts) == pytest.approx(LEAD, rel=1e-9)
        assert tstop == pytest.approx(max(ends) + AFTER, rel=1e-12)
        assert t_final == pytest.approx(tstop - 2 * STEP, rel=1e-12)
        assert f".tran {STEP:.12e} {tstop:.12e}" in deck


@pytest.mark.parametrize("name", list(KINDS))
def test_offsets_a_picosecond_apart_give_crossings_a_picosecond_apart(name):
    kind = KINDS[name]
    point = _points(kind)[1]
    base = (1.37 * SHIPPED.full_swing(point.constrained) if kind.one_d else 0.0) + 12.26284886551664e-9
    duts = _duts(kind, (base, base + 1e-12))
    deck, _, _ = checks.render(setting(), kind, duts, point, 4e-9, 40e-9, STEP)
    for case in kind.cases:
        first, second = [dut for dut in duts if dut.case == case]
        for edge in case.edges:
            moved = _crossing(deck, edge.pin, second.name, bool(edge.to), SHIPPED) - \
                _crossing(deck, edge.pin, first.name, bool(edge.to), SHIPPED)
            expected = {"anchor": 0.0, "before": -1e-12, "after": 1e-12}[edge.at]
            assert moved == pytest.approx(expected, rel=1e-3, abs=1e-18)


def _pulse_deck(name, transition, widths, thresholds=SHIPPED):
    kind = KINDS[name]
    point = Point("p0", transition, transition)
    duts = _duts(kind, widths)
    deck, _, _ = checks.render(setting(thresholds), kind, duts, point, 4e-9, 40e-9, STEP)
    return kind, duts, deck


@pytest.mark.parametrize("name", ONE_D)
@THRESHOLDS
def test_the_least_pulse_width_is_one_full_ramp_from_threshold_to_threshold(name, thresholds):
    kind = KINDS[name]
    point = Point("p0", TRANSITIONS[1], TRANSITIONS[1])
    ramp = thresholds.full_swing(TRANSITIONS[1])
    first, second = kind.cases[0].edges
    share = lambda edge: thresholds.input_rise if edge.to else 1 - thresholds.input_fall
    least = checks.least_offset(kind, point, thresholds)
    assert least == pytest.approx((1 - share(first)) * ramp + share(second) * ramp, rel=1e-12)
    if thresholds == SHIPPED:
        assert least == pytest.approx(ramp, rel=1e-12)
    assert all(checks.least_offset(other, point, thresholds) is None for other in KINDS.values() if not other.one_d)


@pytest.mark.parametrize("name", ONE_D)
@pytest.mark.parametrize("transition", TRANSITIONS, ids=["short edges", "long edges"])
@THRESHOLDS
def test_a_pulse_just_under_its_full_ramp_is_refused_in_the_deck(name, transition, thresholds):
    least = checks.least_offset(KINDS[name], Point("p0", transition, transition), thresholds)
    with pytest.raises(ValueError, match="below its full ramp"):
        _pulse_deck(name, transition, (least * (1 - 1e-6),), thresholds)


@pytest.mark.parametrize("name", ONE_D)
@pytest.mark.parametrize("transition", TRANSITIONS, ids=["short edges", "long edges"])
@THRESHOLDS
def test_pulses_at_their_full_ramp_and_1_ps_wider_cross_at_their_widths_and_reach_the_rail(name, transition,
                                                                                          thresholds):
    least = checks.least_offset(KINDS[name], Point("p0", transition, transition), thresholds)
    kind, duts, deck = _pulse_deck(name, transition, (least, least + 1e-12), thresholds)
    pin = kind.pin
    found = []
    for dut in duts:
        first, second = dut.case.edges
        found.append(_crossing(deck, pin, dut.name, bool(second.to), thresholds) -
                     _crossing(deck, pin, dut.name, bool(first.to), thresholds))
        assert found[-1] == pytest.approx(dut.offset, rel=0, abs=1e-15)
        _, levels = _pwl(deck, f"v{NODES[pin]}_{dut.name}")
        assert set(levels) == {0.0, 1.0}
    for case_index in range(len(kind.cases)):
        assert found[len(kind.cases) + case_index] - found[case_index] == pytest.approx(1e-12, rel=1e-3)


def _meas(deck, name):
    return next(line for line in deck.splitlines() if line.startswith(f".meas tran {name} "))


@pytest.mark.parametrize("name", list(KINDS))
@THRESHOLDS
def test_moving_duts_are_timed_from_their_trigger_and_held_ones_watched_for_runts(name, thresholds):
    kind = KINDS[name]
    point = _points(kind)[1]
    duts = _duts(kind, _offsets(kind, point, thresholds)[:2])
    deck, tstop, t_final = checks.render(setting(thresholds), kind, duts, point, LEAD, AFTER, STEP)
    names = spice.measure_names(deck)
    wanted = ("final", "tcq") if kind.name != "removal_rise" else ("final", "peak", "trough")
    assert names == [f"{measure}_{dut.name}" for dut in duts for measure in wanted]
    for dut in duts:
        case = dut.case
        assert case.moves == (kind.name != "removal_rise")
        assert _meas(deck, f"final_{dut.name}").endswith(f"find v(q_{dut.name}) at={t_final:.12e}")
        if not case.moves:
            for measure, function in (("peak", "max"), ("trough", "min")):
                line = _meas(deck, f"{measure}_{dut.name}")
                found = re.fullmatch(rf"\.meas tran {measure}_{dut.name} {function} v\(q_{dut.name}\) "
                                     r"from=(\S+) to=(\S+)", line)
                # watched from before anything moves to the end of the window
                assert 0 < float(found[1]) < LEAD and float(found[2]) == pytest.approx(tstop, rel=1e-12)
            continue
        pin, rises = case.trigger
        share = thresholds.input_rise if rises else thresholds.input_fall
        way = "rise" if case.expected else "fall"
        level = thresholds.output_rise if case.expected else thresholds.output_fall
        line = _meas(deck, f"tcq_{dut.name}")
        assert line == (f".meas tran tcq_{dut.name} trig v({NODES[pin]}_{dut.name}) val={{{share}*vdd}} "
                        f"{'rise' if rises else 'fall'}=1 targ v(q_{dut.name}) val={{{level}*vdd}} {way}=last")
        # the first crossing that way of the trigger pin is the trigger edge, at its place
        edge = next(edge for edge in case.edges if edge.pin == pin and bool(edge.to) == rises)
        anchor = _crossing(deck, case.edges[0].pin, dut.name, bool(case.edges[0].to), thresholds)
        times, levels = _pwl(deck, f"v{NODES[pin]}_{dut.name}")
        first = next(t for t, up in _crossings(times, levels, share) if up == rises)
        assert first == pytest.approx(edge.crossing(anchor, dut.offset), rel=0, abs=1e-15)


def test_the_trigger_of_each_kind_is_the_edge_q_answers():
    triggers = {name: {case.trigger for case in kind.cases} for name, kind in KINDS.items()}
    assert triggers == {**{name: {("CLK", True)} for name in KINDS}, "pulse_reset_low": {("RESET_B", False)}}
    # a CLK low pulse is answered by its second edge, the rise; the others by their anchor
    assert [edge.at for edge in KINDS["pulse_clk_low"].cases[0].edges if edge.pin == "CLK" and edge.to] == ["after"]


@pytest.mark.parametrize("ports", [PORTS, PORTS[::-1], ("D", "CLK", "VSS", "Q_N", "VDD", "Q", "RESET_B")],
                         ids=["netlist", "reversed", "shuffled"])
def test_the_cell_is_wired_in_its_netlists_port_order(ports):
    kind = KINDS["recovery_rise"]
    duts = _duts(kind, (1e-9, 2e-9))
    deck, _, _ = checks.render(setting(ports=ports), kind, duts, Point("p0", *TRANSITIONS), LEAD, AFTER, STEP)
    for dut in duts:
        line = next(line for line in deck.splitlines() if line.startswith(f"x{dut.name} "))
        nodes = {"CLK": f"clk_{dut.name}", "D": f"d_{dut.name}", "RESET_B": f"rb_{dut.name}", "Q": f"q_{dut.name}",
                 "Q_N": f"qn_{dut.name}", "VDD": "vdd", "VSS": "vss"}
        assert line.split() == [f"x{dut.name}"] + [nodes[port] for port in ports] + [CELL]
        assert f"cq_{dut.name} q_{dut.name} 0 1.000000e-15" in deck
        assert f".ic v(q_{dut.name})={{0*vdd}}" in deck
    assert deck.count("\n.ic ") == len(duts)


def test_a_port_without_a_node_is_refused_by_name():
    kind = KINDS["setup_rise"]
    with pytest.raises(spice.SpiceError, match="SET_B"):
        checks.render(setting(ports=PORTS + ("SET_B",)), kind, _duts(kind, (1e-9,)), Point("p0", *TRANSITIONS),
                      LEAD, AFTER, STEP)


def test_repeated_or_no_duts_are_refused():
    kind = KINDS["pulse_clk_high"]
    point = Point("p0", TRANSITIONS[0], TRANSITIONS[0])
    duts = _duts(kind, (1e-9,))
    with pytest.raises(ValueError, match="repeated"):
        checks.render(setting(), kind, duts + duts[:1], point, LEAD, AFTER, STEP)
    with pytest.raises(ValueError):
        checks.render(setting(), kind, [], point, LEAD, AFTER, STEP)


@pytest.mark.parametrize("bad", [0.0, -1e-12, math.nan, math.inf, None, True, "1e-9"])
@pytest.mark.parametrize("which", ["lead", "after", "tstep"])
def test_a_deck_without_a_positive_lead_window_or_step_is_refused(bad, which):
    kind = KINDS["hold_fall"]
    times = dict(lead=LEAD, after=AFTER, tstep=STEP)
    times[which] = bad
    with pytest.raises(ValueError):
        checks.render(setting(), kind, _duts(kind, (1e-9,)), Point("p0", *TRANSITIONS), **times)


def test_the_noise_variants_shift_every_edge_and_scale_the_step():
    kind = KINDS["setup_fall"]
    point = Point("p0", *TRANSITIONS)
    duts = _duts(kind, (4.285e-9, -1.5e-9))
    base, base_stop, base_final = checks.render(setting(), kind, duts, point, LEAD, AFTER, STEP)
    shifted = checks.Variant("shift_0p37", shift_share=0.37)
    moved, moved_stop, moved_final = checks.render(setting(variant=shifted), kind, duts, point, LEAD, AFTER, STEP)
    shift = 0.37 * SHIPPED.full_swing(point.related)
    for dut in duts:
        for pin in ("CLK", "D"):
            before, after = _pwl(base, f"v{NODES[pin]}_{dut.name}")[0], _pwl(moved, f"v{NODES[pin]}_{dut.name}")[0]
            assert before[0] == after[0] == 0
            assert after[1:] - before[1:] == pytest.approx(np.full(len(before) - 1, shift), rel=0, abs=1e-21)
    assert (moved_stop - base_stop, moved_final - base_final) == (pytest.approx(shift, rel=1e-9),) * 2
    halved = checks.Variant("step_half", step_factor=0.5)
    deck, stop, final = checks.render(setting(variant=halved), kind, duts, point, LEAD, AFTER, STEP)
    assert stop == base_stop and final == pytest.approx(base_stop - STEP, rel=1e-12)
    assert f".tran {STEP / 2:.12e} {stop:.12e}" in deck


@pytest.mark.parametrize("reltol", ["1e-4", "1e-5"])
def test_the_options_line_is_in_the_variant_deck_only(reltol):
    kind = KINDS["setup_rise"]
    duts, point = _duts(kind, (4.285e-9,)), Point("p0", *TRANSITIONS)
    deck, _, _ = checks.render(setting(variant=checks.Variant("tight", f".option reltol={reltol}")), kind, duts,
                               point, LEAD, AFTER, STEP)
    assert f"\n.option reltol={reltol}\n" in deck
    base, _, _ = checks.render(setting(), kind, duts, point, LEAD, AFTER, STEP)
    assert ".option reltol" not in base and ".options" not in base


def test_the_products_decks_are_the_baseline_and_the_floor_runs_four_variants_beside_it():
    assert checks.Setting.__dataclass_fields__["variant"].default is checks.BASELINE
    assert checks.BASELINE == checks.Variant("baseline", "", 1.0, 0.0)
    assert [variant.name for variant in checks.VARIANTS] == ["baseline", "reltol_1e_4", "reltol_1e_5",
                                                             "step_half", "shift_0p37"]


@pytest.mark.parametrize("fields", [dict(step_factor=1 + 1e-12), dict(step_factor=0.0), dict(step_factor=math.nan),
                                    dict(step_factor=True), dict(shift_share=-1e-12), dict(shift_share=math.inf),
                                    dict(options="reltol=1e-4"), dict(options=".option"),
                                    dict(options=".option reltol=1e-4\n.tran 1 2")])
def test_a_variant_past_its_limits_or_garbled_is_refused(fields):
    with pytest.raises(ValueError):
        checks.Variant("bad", **fields)


def test_variants_at_their_limits_are_taken():
    checks.Variant("edge", ".options reltol=1e-5 abstol=1e-15", step_factor=1.0, shift_share=0.0)
    checks.Variant("fine", step_factor=1e-3)


@pytest.mark.parametrize("label", ["d2c2x", "c2d2", "d12c1", "", "d05c05"])
def test_a_garbled_noise_point_is_refused(label):
    with pytest.raises(ValueError):
        checks.grid_index(label)


def test_the_noise_point_is_an_inner_grid_point():
    assert checks.grid_index(checks.NOISE_POINT) == (2, 2)


def test_the_step_is_the_edge_rule():
    assert checks.point_step(2.9e-9, 2.1e-10) == pytest.approx(2.1e-10 / delay.STEPS_PER_EDGE)
    assert checks.point_step(1e-9, 2.1e-10) == pytest.approx(1e-9 / delay.STEPS_PER_ESTIMATE)


def test_the_least_positive_times_are_taken():
    kind = KINDS["hold_fall"]
    checks.render(setting(), kind, _duts(kind, (1e-9,)), Point("p0", *TRANSITIONS), 1e-18, 1e-18, 1e-18)


# ---- judging the DUTs of a check deck

# unequal long delays a case, the RESET_B pulse's four CLK and D states among them
LONG = {"qr": 2.9e-9, "qf": 3.4e-9, "r": 3.1e-9, "d": 2.7e-9, "c0d1": 1.8e-9, "c0d0": 1.9e-9, "c1d0": 2.2e-9,
        "c1d1": 2.3e-9}
LIMIT = 1 + criterion.PUSH_OUT


def _values(duts, push=0.02, runt=0.01):
    """Measures of a deck whose every DUT passes: the right final value, tcq (1 + push) x its long delay,
    a held output within runt x vdd of its rail."""
    values = {}
    for dut in duts:
        name, case = dut.name.lower(), dut.case
        values[f"final_{name}"] = case.expected * VDD
        if case.moves:
            values[f"tcq_{name}"] = (1 + push) * LONG[case.name]
        else:
            rail = case.expected * VDD
            values[f"peak_{name}"], values[f"trough_{name}"] = rail + runt * VDD, rail - 0.2 * runt * VDD
    return values


JUDGED = ["pulse_clk_high", "removal_rise", "setup_fall", "pulse_reset_low"]


@pytest.mark.parametrize("name", JUDGED)
def test_every_dut_is_judged_in_deck_order_against_its_own_long_delay(name):
    kind = KINDS[name]
    duts = _duts(kind, (3e-9, 5e-9))
    for order in (duts, duts[::-1]):
        outcomes = checks.judge_duts(_values(duts), order, VDD, LONG)
        assert [outcome.dut for outcome in outcomes] == [dut.name.lower() for dut in order]
        assert all(outcome.captured for outcome in outcomes)
        for outcome, dut in zip(outcomes, order):
            assert outcome.push_out == (pytest.approx(0.02, rel=1e-9) if dut.case.moves else None)


@pytest.mark.parametrize("late", [case.name for case in KINDS["pulse_reset_low"].cases])
def test_a_failure_among_several_cases_names_its_clk_and_d_levels(late):
    kind = KINDS["pulse_reset_low"]
    duts = _duts(kind, (3e-9,))
    values = _values(duts)
    dut = next(dut for dut in duts if dut.case.name == late)
    values[f"tcq_{dut.name.lower()}"] = 1.3 * LONG[late]
    outcomes = checks.judge_duts(values, duts, VDD, LONG)
    failed = [outcome for outcome in outcomes if not outcome.captured]
    levels = f"CLK {'high' if late[1] == '1' else 'low'}, D {'high' if late[3] == '1' else 'low'}: "
    assert [outcome.dut for outcome in failed] == [dut.name.lower()] and failed[0].why.startswith(levels)
    assert all(outcome.why == "" for outcome in outcomes if outcome.captured)


def test_a_failure_of_a_one_case_table_is_not_prefixed():
    kind = KINDS["setup_rise"]
    duts = _duts(kind, (3e-9,))
    values = _values(duts)
    values[f"tcq_{duts[0].name.lower()}"] = 1.3 * LONG["d"]
    assert checks.judge_duts(values, duts, VDD, LONG)[0].why.startswith("tcq ")


def _break(measure, value="missing"):
    def apply(values, name):
        key = f"{measure}_{name}"
        if value == "missing":
            values.pop(key)
        else:
            values[key] = value
    return apply


BROKEN = {
    "final missing": ("any", _break("final")),
    "final failed": ("any", _break("final", None)),
    "final nan": ("any", _break("final", math.nan)),
    "final text": ("any", _break("final", "0.6")),
    "tcq missing": ("moving", _break("tcq")),
    "tcq text": ("moving", _break("tcq", "3.1e-09")),
    "tcq negative": ("moving", _break("tcq", -1e-12)),
    "tcq inf": ("moving", _break("tcq", math.inf)),
    # ended right yet never crossed after its trigger: a wrong preset, not a pass
    "tcq failed": ("moving", _break("tcq", None)),
    "peak missing": ("held", _break("peak")),
    "trough failed": ("held", _break("trough", None)),
    "trough text": ("held", _break("trough", "0")),
    # a held output that stayed yet crossed: the measure timed some other edge
    "tcq on a held output": ("held", _break("tcq", 3e-9)),
}


@pytest.mark.parametrize("broken", BROKEN)
@pytest.mark.parametrize("position", [0, -1], ids=["first dut", "last dut"])
def test_a_missing_or_garbled_measure_of_any_dut_fails_the_deck(broken, position):
    which, apply = BROKEN[broken]
    names = {"any": JUDGED, "moving": ["pulse_clk_high", "setup_fall", "pulse_reset_low"], "held": ["removal_rise"]}
    for name in names[which]:
        kind = KINDS[name]
        duts = _duts(kind, (3e-9, 5e-9))
        for order in (duts, duts[::-1]):
            values = _values(duts)
            apply(values, order[position].name.lower())
            with pytest.raises(spice.SpiceError):
                checks.judge_duts(values, order, VDD, LONG)


def test_a_runt_on_the_held_removal_output_that_ends_at_0_fails():
    kind = KINDS["removal_rise"]
    duts = _duts(kind, (3e-9, 5e-9))
    for order in (duts, duts[::-1]):
        values = _values(duts)
        values[f"peak_{duts[1].name.lower()}"] = criterion.RUNT_SHARE * VDD * (1 + 1e-9)
        outcomes = {outcome.dut: outcome for outcome in checks.judge_duts(values, order, VDD, LONG)}
        runt = outcomes[duts[1].name.lower()]
        assert values[f"final_{duts[1].name.lower()}"] == 0.0
        assert (runt.captured, runt.settled) == (False, True) and "runt" in runt.why
        assert outcomes[duts[0].name.lower()].captured
        assert criterion.worst(outcomes.values()) is runt


def _at_the_limit(name, factor):
    """Outcomes of a deck with one DUT `factor` times its limit: the runt share for removal, the push-out
    for the others."""
    kind = KINDS[name]
    duts = _duts(kind, (3e-9,))
    values = _values(duts)
    dut = duts[0]
    if dut.case.moves:
        values[f"tcq_{dut.name.lower()}"] = LIMIT * LONG[dut.case.name] * factor
    else:
        values[f"peak_{dut.name.lower()}"] = criterion.RUNT_SHARE * VDD * factor
    return checks.judge_duts(values, duts, VDD, LONG)[0]


@pytest.mark.parametrize("name", ["removal_rise", "pulse_clk_high", "hold_rise", "pulse_reset_low"])
@pytest.mark.parametrize("factor", [1 - 1e-9, 1 + 1e-9], ids=["just under", "just past"])
def test_steer_agrees_with_judge_either_side_of_the_limit(name, factor):
    outcome = _at_the_limit(name, factor)
    assert outcome.captured == (factor < 1)
    settled, push_out = criterion.steer(outcome)
    assert settled
    assert (push_out <= criterion.PUSH_OUT) == outcome.captured
    assert (search.residual((settled, push_out)) <= 0) == outcome.captured


@pytest.mark.parametrize("name", ["removal_rise", "pulse_clk_high"])
def test_steer_agrees_with_judge_on_the_limit(name):
    outcome = _at_the_limit(name, 1.0)
    settled, push_out = criterion.steer(outcome)
    assert (push_out <= criterion.PUSH_OUT) == outcome.captured


AXIS_2 = np.array([0.3, 1.1, 2.6, 5.0, 9.0]) * NS


# ---- the independent check's points and the written table's value there

@pytest.mark.parametrize("n", [2, 3, 4, 5, 7, 13])
def test_check_positions_are_off_the_grid_and_its_centres_in_a_middle_and_the_last_interval(n):
    index = np.geomspace(0.26226, 35.35434, n) * NS
    middle, last = independent.check_positions(index)
    centres = (index[:-1] + index[1:]) / 2
    for position in (middle, last):
        assert np.min(np.abs(index - position)) > 0.1 * np.min(np.diff(index))
        assert np.min(np.abs(centres - position)) > 0.1 * np.min(np.diff(index))
    k = (n - 2) // 2
    assert index[k] < middle < index[k + 1]
    assert 0 < k < n - 2 or n <= 3
    assert index[-2] < last < index[-1]
    assert middle == pytest.approx(index[k] + independent.CHECK_FRACTIONS[0] * (index[k + 1] - index[k]), rel=1e-12)
    assert last == pytest.approx(index[-2] + independent.CHECK_FRACTIONS[1] * (index[-1] - index[-2]), rel=1e-12)


@pytest.mark.parametrize("index", [[], [1e-9]], ids=["none", "one"])
def test_an_axis_of_fewer_than_two_points_is_refused(index):
    with pytest.raises(ValueError, match="no interval"):
        independent.check_positions(index)


def _bilinear_by_hand(x1, x2, y1, y2, corners, t, c):
    (v11, v12), (v21, v22) = corners
    a, b = (t - x1) / (x2 - x1), (c - y1) / (y2 - y1)
    return (1 - a) * (1 - b) * v11 + (1 - a) * b * v12 + a * (1 - b) * v21 + a * b * v22


TABLE = tables.Table(AXIS, AXIS_2, np.array([[0.11, -0.05, 0.27, 0.40, 0.93],
                                             [0.61, 0.29, 0.08, -0.13, 1.7],
                                             [1.42, 0.77, 0.52, 0.31, 2.9],
                                             [2.64, 1.96, 1.15, 0.86, 3.3]]) * NS)


def test_the_written_table_is_interpolated_bilinearly_off_the_grid():
    (t_mid, t_last), (c_mid, c_last) = independent.check_positions(AXIS), independent.check_positions(AXIS_2)
    for t, c, (i, j) in ((t_mid, c_mid, (1, 1)), (t_last, c_last, (2, 3)), (t_mid, c_last, (1, 3)),
                         (t_last, c_mid, (2, 1))):
        corners = TABLE.values[i:i + 2, j:j + 2]
        assert len({float(v) for v in corners.ravel()}) == 4
        expected = _bilinear_by_hand(AXIS[i], AXIS[i + 1], AXIS_2[j], AXIS_2[j + 1], corners, t, c)
        assert independent.interpolate(TABLE, t, c) == pytest.approx(expected, rel=1e-12)
        # off the grid: none of its four neighbours' values
        assert np.min(np.abs(corners - expected)) > 1e-12


def test_the_three_check_points_of_a_table_lie_off_the_grid_in_the_last_intervals_and_on_a_grid_line():
    found = dict(independent.check_points(TABLE))
    assert list(found) == ["off grid", "last interval", "grid line"]
    fraction, last = independent.CHECK_FRACTIONS
    # (cell of the point, its share through each axis' interval)
    for where, (i, j), (a, b) in (("off grid", (1, 1), (fraction, fraction)), ("last interval", (2, 3), (last, last)),
                                  ("grid line", (1, 1), (0.0, 0.5))):
        point = found[where]
        assert point.constrained == pytest.approx(AXIS[i] + a * (AXIS[i + 1] - AXIS[i]), rel=1e-12)
        assert point.related == pytest.approx(AXIS_2[j] + b * (AXIS_2[j + 1] - AXIS_2[j]), rel=1e-12)
        corners = TABLE.values[i:i + 2, j:j + 2]
        assert len({float(v) for v in corners.ravel()}) == 4
        expected = _bilinear_by_hand(AXIS[i], AXIS[i + 1], AXIS_2[j], AXIS_2[j + 1], corners, point.constrained,
                                     point.related)
        assert independent.interpolate(TABLE, point.constrained, point.related) == pytest.approx(expected, rel=1e-12)
    for where in ("off grid", "last interval"):
        assert np.min(np.abs(AXIS - found[where].constrained)) > 0.1 * np.min(np.diff(AXIS))
        assert np.min(np.abs(AXIS_2 - found[where].related)) > 0.1 * np.min(np.diff(AXIS_2))
    # exactly on index_1's middle line: the value is the line's, halfway between its two grid values
    line = found["grid line"]
    assert line.constrained == AXIS[1] and line.related == (AXIS_2[1] + AXIS_2[2]) / 2
    assert independent.interpolate(TABLE, line.constrained, line.related) == \
        pytest.approx((TABLE.values[1, 1] + TABLE.values[1, 2]) / 2, rel=1e-12)


@pytest.mark.parametrize("table_type", [tables.Table1D, liberty.Table1D], ids=["tables", "liberty"])
def test_the_three_check_points_of_a_pulse_width_table(table_type):
    table = table_type(AXIS, np.array([0.31, 0.52, 0.50, 1.84]) * NS)
    found = dict(independent.check_points(table))
    assert list(found) == ["off grid", "last interval", "first interval"]
    fraction, last = independent.CHECK_FRACTIONS
    for where, k, share in (("off grid", 1, fraction), ("last interval", 2, last), ("first interval", 0, 0.5)):
        point = found[where]
        assert point.constrained == point.related
        assert point.constrained == pytest.approx(AXIS[k] + share * (AXIS[k + 1] - AXIS[k]), rel=1e-12)
        assert independent.interpolate(table, point.constrained, point.related) == \
            pytest.approx(table.values[k] + share * (table.values[k + 1] - table.values[k]), rel=1e-12)


@pytest.mark.parametrize("table_type", [tables.Table1D, liberty.Table1D], ids=["tables", "liberty"])
def test_a_one_variable_table_is_interpolated_linearly(table_type):
    table = table_type(AXIS, np.array([0.31, 0.52, 0.50, 1.84]) * NS)
    for t, k in zip(independent.check_positions(AXIS), (1, 2)):
        share = (t - AXIS[k]) / (AXIS[k + 1] - AXIS[k])
        expected = table.values[k] + share * (table.values[k + 1] - table.values[k])
        # the related transition plays no part
        assert independent.interpolate(table, t, 99 * NS) == pytest.approx(expected, rel=1e-12)


# ---- the long-offset reference of a point (checks.Checker.reference), on a fake pool

class _Flop:
    def preset(self, instance, q, master, q_node, qn_node):
        return f".ic v({q_node})={{{q}*vdd}}"


class _Pool:
    """Answers each deck from answer(run number, DUT names); keeps the decks."""

    def __init__(self, answer):
        self.answer, self.decks = answer, []

    def map(self, runs, title=""):
        found = []
        for _, deck, _ in runs:
            self.decks.append(deck)
            names = re.findall(r"^\.meas tran final_(\w+) ", deck, re.M)
            found.append(self.answer(len(self.decks) - 1, names))
        return found


REFERENCE_POINT = Point("p0", 1 * NS, 1 * NS)
# estimate 1.5 x 2 ns; the estimate's slew of Q 0.3 ns, so the first step is 0.3 ns / 6 = 50 ps
ESTIMATED_TCQ, ESTIMATED_SLEW = 2 * NS, 0.3 * NS
LONG_TCQ = 2.8 * NS


def _measures(names, tcq=LONG_TCQ, slew=ESTIMATED_SLEW, longer=1.0, final=None, kind=None):
    values = {}
    for name in names:
        case = next(case for case in kind.cases if f"_{case.name}_" in name)
        later = name.endswith("_l1")
        values[f"final_{name}"] = (case.expected * VDD) if final is None else final
        values[f"tcq_{name}"] = tcq * (longer if later else 1.0)
        values[f"slew_{name}"] = slew
    return values


def _reference(kind_name, answer, check_long=False):
    kind = KINDS[kind_name]
    pool = _Pool(lambda run, names: answer(run, names, kind))
    bench = type("Bench", (), dict(cell=CELL, corner=type("Corner", (), dict(name=CORNER, vdd=VDD))(),
                                   header="* models", netlist="/n.spice", ports=PORTS, thresholds=SHIPPED,
                                   pool=pool, flop=_Flop(), history={}))()
    checker = checks.Checker(bench, 1e-15, "/nowhere")
    checker.estimates[kind.name] = [(REFERENCE_POINT, ESTIMATED_TCQ, ESTIMATED_SLEW),
                                    (REFERENCE_POINT, ESTIMATED_TCQ, ESTIMATED_SLEW)]
    return checker.reference(kind, REFERENCE_POINT, check_long), pool


@pytest.mark.parametrize("kind_name", ["setup_rise", "pulse_clk_high"])
def test_a_reference_gives_each_cases_delay_the_fastest_edge_and_one_step(kind_name):
    (delays, fastest, step), pool = _reference(kind_name, lambda run, names, kind: _measures(names, kind=kind))
    assert delays == {case.name: LONG_TCQ for case in KINDS[kind_name].cases}
    assert fastest == ESTIMATED_SLEW and step == pytest.approx(ESTIMATED_SLEW / delay.STEPS_PER_EDGE)
    assert len(pool.decks) == 1


@pytest.mark.parametrize("share, agrees", [(0.999e-3, True), (1.002e-3, False)])
def test_two_l_must_agree_with_l_within_a_tenth_of_a_percent(share, agrees):
    def answer(run, names, kind):
        return _measures(names, longer=1 + share, kind=kind)
    if agrees:
        assert _reference("setup_fall", answer, check_long=True)[0][0] == {"d": LONG_TCQ}
    else:
        with pytest.raises(spice.SpiceError, match="L is not a long offset"):
            _reference("setup_fall", answer, check_long=True)


@pytest.mark.parametrize("first", ["qr", "qf"])
def test_a_case_that_does_not_switch_at_the_long_offset_is_a_functional_failure(first):
    def answer(run, names, kind):
        values = _measures(names, kind=kind)
        name = next(name for name in names if f"_{first}_" in name)
        values[f"final_{name}"] = 0.5 * VDD
        return values
    with pytest.raises(delay.FunctionalFailure, match="at the long offset"):
        _reference("pulse_clk_high", answer)


@pytest.mark.parametrize("case", ["qr", "qf"])
@pytest.mark.parametrize("measure, value", [("tcq", None), ("tcq", "missing"), ("tcq", -1e-12), ("slew", None),
                                            ("slew", math.nan), ("slew", "missing"), ("final", "text")])
def test_a_missing_or_garbled_reference_measure_of_either_case_fails(case, measure, value):
    def answer(run, names, kind):
        values = _measures(names, kind=kind)
        key = f"{measure}_" + next(name for name in names if f"_{case}_" in name)
        if value == "missing":
            del values[key]
        else:
            values[key] = value
        return values
    with pytest.raises(spice.SpiceError):
        _reference("pulse_clk_high", answer)


# needed step = slew / 6 against the 50 ps run: 5% finer or less keeps the run, more runs it again
@pytest.mark.parametrize("slew, runs", [(0.2862 * NS, 1), (0.2850 * NS, 2)])
def test_the_reference_runs_again_only_where_its_edges_ask_for_a_step_more_than_5_percent_finer(slew, runs):
    (_, _, step), pool = _reference("setup_rise", lambda run, names, kind: _measures(names, slew=slew, kind=kind))
    assert len(pool.decks) == runs
    first = ESTIMATED_SLEW / delay.STEPS_PER_EDGE
    assert step == pytest.approx(first if runs == 1 else slew / delay.STEPS_PER_EDGE)
    assert f".tran {step:.12e} " in pool.decks[-1]


def test_a_reference_whose_edges_still_ask_for_a_finer_step_fails():
    def answer(run, names, kind):
        return _measures(names, slew=(0.2 if run == 0 else 0.1) * NS, kind=kind)
    with pytest.raises(spice.SpiceError, match="still ask for a step"):
        _reference("setup_rise", answer)


@pytest.mark.parametrize("factor", [1.0, 1.001])
def test_a_long_delay_above_the_estimate_that_set_l_fails(factor):
    estimate = checks.ESTIMATE_MARGIN * ESTIMATED_TCQ

    def answer(run, names, kind):
        return _measures(names, tcq=estimate * factor, kind=kind)
    if factor == 1.0:
        assert _reference("setup_rise", answer)[0][0] == {"d": estimate}
    else:
        with pytest.raises(spice.SpiceError, match="above the estimate"):
            _reference("setup_rise", answer)


# ---- the pair of a table value (checks.Checker.pair), on a fake pool

def _pair(kind_name, answer, value=1.5 * NS, d=8.986 * PS, point=REFERENCE_POINT):
    kind = KINDS[kind_name]
    pool = _Pool(lambda run, names: answer(run, names, kind))
    bench = type("Bench", (), dict(cell=CELL, corner=type("Corner", (), dict(name=CORNER, vdd=VDD))(),
                                   header="* models", netlist="/n.spice", ports=PORTS, thresholds=SHIPPED,
                                   pool=pool, flop=_Flop(), history={}))()
    checker = checks.Checker(bench, 1e-15, "/nowhere")
    moving = checker._moving_kind(kind)
    checker.estimates[moving.name] = [(point, ESTIMATED_TCQ, ESTIMATED_SLEW), (point, ESTIMATED_TCQ, ESTIMATED_SLEW)]
    return checker.pair(kind, point, value, d, "j0000"), pool


def _sides(safe, unsafe):
    """An answer whose reference DUTs switch at LONG_TCQ and whose safe and unsafe DUTs pass or fail."""
    def answer(run, names, kind):
        values = {}
        for name in names:
            side = name.rsplit("_", 1)[1]
            passes = {"l": True, "safe": safe, "unsafe": unsafe}[side]
            owner = max((key for key in KINDS if name.startswith(key + "_")), key=len)
            case = next(case for case in KINDS[owner].cases if name.startswith(f"{owner}_{case.name}_"))
            level = case.expected if passes else 1 - case.expected
            values[f"final_{name}"] = level * VDD
            if case.moves:
                values[f"tcq_{name}"] = (LONG_TCQ if side == "l" else 1.04 * LONG_TCQ) if passes else None
                values[f"slew_{name}"] = ESTIMATED_SLEW
            else:
                values[f"peak_{name}"] = values[f"final_{name}"] if passes else VDD
                values[f"trough_{name}"] = 0.0
        return values
    return answer


OUTCOMES = [(True, False, "holds"), (False, False, "safe side fails"), (True, True, "unsafe side passes"),
            (False, True, "both wrong")]


@pytest.mark.parametrize("safe, unsafe, verdict", OUTCOMES, ids=[verdict for _, _, verdict in OUTCOMES])
@pytest.mark.parametrize("kind_name", ["setup_rise", "removal_rise", "pulse_clk_low"])
def test_a_pair_gives_each_of_its_four_verdicts_from_one_deck(safe, unsafe, verdict, kind_name):
    found, pool = _pair(kind_name, _sides(safe, unsafe), value=4 * NS)
    kind = KINDS[kind_name]
    assert found.verdict == verdict and found.holds == (verdict == "holds")
    assert found.safe.captured == safe and found.unsafe.captured == unsafe
    assert len(pool.decks) == 1
    moving = KINDS[kind.reference] if kind.reference else kind
    assert found.transients == len(moving.cases) + 2 * len(kind.cases) == dut_count(pool.decks[0])
    assert set(found.delays.values()) == {LONG_TCQ}
    # the sides sit d either side of the value
    offsets = [float(x) for x in re.findall(r"offset (\S+) s", pool.decks[0])]
    assert offsets.count(4 * NS + 8.986 * PS) == len(kind.cases)
    assert offsets.count(4 * NS - 8.986 * PS) == len(kind.cases)


def test_a_pulse_value_at_its_full_ramp_runs_no_unsafe_side():
    point = Point("p0", TRANSITIONS[1], TRANSITIONS[1])
    least = checks.least_offset(KINDS["pulse_clk_high"], point, SHIPPED)
    found, pool = _pair("pulse_clk_high", _sides(True, False), value=least, point=point)
    assert found.unsafe is None and found.verdict == "holds"
    assert "_unsafe" not in pool.decks[0]
    found, _ = _pair("pulse_clk_high", _sides(False, False), value=least, point=point)
    assert found.verdict == "safe side fails"


@pytest.mark.parametrize("side", ["l", "safe", "unsafe"])
@pytest.mark.parametrize("measure, value", [("tcq", "missing"), ("final", "missing"), ("final", "text"),
                                            ("final", math.nan), ("slew", -1e-12)])
def test_a_pair_deck_with_a_missing_or_garbled_measure_fails(side, measure, value):
    base = _sides(True, False)

    def answer(run, names, kind):
        values = base(run, names, kind)
        key = f"{measure}_" + next(name for name in names if name.endswith(f"_{side}"))
        if value == "missing":
            values.pop(key, None)
        else:
            values[key] = value
        return values
    if measure == "slew" and side != "l":
        # only the reference's slew sets the step; the judged sides are timed, not slewed
        found, _ = _pair("setup_fall", answer)
        assert found.holds
        return
    with pytest.raises(spice.SpiceError):
        _pair("setup_fall", answer)


# ---- flow.check_models: a timing group is written whole or left out whole

class _Result:
    def __init__(self, tables_by_kind, left_out=()):
        self.cell = CELL
        self.left_out = []
        self.checks = checks.CheckResult({"floor": 0.4 * PS, "holds": True}, tables_by_kind, list(left_out))


def _table(name, offset=0.0, left_out=None):
    kind = KINDS[name]
    if kind.one_d:
        values = (np.array([0.31, 0.52, 0.50, 1.84]) + offset)[:, None] * NS
        return TableResult(name, AXIS, None, values, left_out=left_out)
    values = TABLE.values + offset * NS
    return TableResult(name, AXIS, AXIS_2, values, left_out=left_out)


GROUPS = {("D", "CLK", "setup_rising"): ("setup_rise", "setup_fall"),
          ("D", "CLK", "hold_rising"): ("hold_rise", "hold_fall"),
          ("RESET_B", "CLK", "recovery_rising"): ("recovery_rise",),
          ("RESET_B", "CLK", "removal_rising"): ("removal_rise",),
          ("CLK", "CLK", "min_pulse_width"): ("pulse_clk_high", "pulse_clk_low"),
          ("RESET_B", "RESET_B", "min_pulse_width"): ("pulse_reset_low",)}


def test_groups_whose_tables_are_all_good_are_written_whole():
    made = {name: _table(name, offset=0.01 * n) for n, name in enumerate(KINDS)}
    result = _Result(made)
    models = flow.check_models(result)
    assert result.left_out == []
    assert {model.key for model in models} == {(*key, None) for key in GROUPS}
    for model in models:
        names = GROUPS[(model.pin, model.related_pin, model.timing_type)]
        assert sorted(model.tables) == sorted(KINDS[name].table for name in names)
        for name in names:
            table = model.tables[KINDS[name].table]
            if KINDS[name].one_d:
                assert type(table) is liberty.Table1D and table.values.shape == (4,)
                assert np.array_equal(table.values, made[name].values[:, 0])
            else:
                assert type(table) is tables.Table
                assert np.array_equal(table.index_2, AXIS_2) and np.array_equal(table.values, made[name].values)
            assert np.array_equal(table.index_1, AXIS)


@pytest.mark.parametrize("group", [key for key, names in GROUPS.items() if len(names) == 2])
@pytest.mark.parametrize("bad", [0, 1], ids=["first bad", "second bad"])
def test_a_group_with_one_table_left_out_is_left_out_whole_with_its_reason(group, bad):
    names = GROUPS[group]
    reason = "error budget 19.0 ps > 10 ps at (3.7715 ns, 0.70091 ns), miss 15.0 ps"
    made = {name: _table(name) for name in KINDS}
    made[names[bad]] = _table(names[bad], left_out=reason)
    result = _Result(made, [(names[bad], reason)])
    models = flow.check_models(result)
    assert group not in {(model.pin, model.related_pin, model.timing_type) for model in models}
    assert len(models) == len(GROUPS) - 1
    pin, related, timing_type = group
    assert result.left_out == [f"{CELL} {pin} {timing_type} {related} {KINDS[names[bad]].table}: {reason}"]


def test_a_corner_whose_noise_floor_does_not_hold_writes_no_check():
    reason = "noise floor 2.300 ps at d2c2, bound 2 ps"
    result = _Result({}, [(name, reason) for name in KINDS])
    assert flow.check_models(result) == []
    assert len(result.left_out) == len(KINDS)
    assert all(line.endswith(f": {reason}") for line in result.left_out)


# ---- the bracket's floor

def test_the_bracket_floor_is_the_searchs_until_a_fortieth_of_the_delay_passes_it():
    under = search.BRACKET_FLOOR / checks.FLOOR_SHARE * (1 - 1e-9)
    assert checks.bracket_floor({"d": under}) == search.BRACKET_FLOOR
    past = search.BRACKET_FLOOR / checks.FLOOR_SHARE * (1 + 1e-9)
    assert checks.bracket_floor({"d": past}) == pytest.approx(checks.FLOOR_SHARE * past, rel=1e-12)
    # tt_0p60V_m40C: hold of D falling at (0.26 ns, 7.28 ns) had tcq_long of about 8 ns; three
    # widenings by 4 of 25 ps reached 1.6 ns, of the scaled floor 12.8 ns
    assert checks.bracket_floor({"d": 8e-9}) * search.BRACKET_GROWTH ** search.BRACKET_TRIES > 10e-9


def test_the_bracket_floor_follows_the_slower_case_in_either_order():
    assert checks.bracket_floor({"qr": 4e-9, "qf": 8e-9}) == checks.bracket_floor({"qf": 8e-9, "qr": 4e-9}) \
        == pytest.approx(8e-9 * checks.FLOOR_SHARE)


@pytest.mark.parametrize("delays", [{}, {"d": 0.0}, {"d": -1e-9}, {"d": math.nan}, {"d": None}, {"d": True}])
def test_a_garbled_delay_gives_no_floor(delays):
    with pytest.raises(ValueError):
        checks.bracket_floor(delays)


# ---- the shipped templates' axes

TEMPLATES = """
  lu_table_template (CONSTRAINT_4x4) {
    variable_1 : constrained_pin_transition;
    variable_2 : related_pin_transition;
    index_1 ("0.0186, 0.51636, 1.263, 2.5074");
    index_2 ("0.0186, 0.51636, 1.263, 2.5075");
  }
  lu_table_template (mpw_CONSTRAINT_4x4) {
    variable_1 : constrained_pin_transition;
    index_1 ("0.0186, 0.51636, 1.263, 2.5076");
  }
"""


class _Units:
    def to_si(self, quantity, values):
        assert quantity == "time"
        return np.asarray(values) * NS


def test_template_axes_name_their_variables_in_order(tmp_path):
    path = tmp_path / "lib.lib"
    path.write_text(TEMPLATES)
    axes = checks.template_axes(path, "CONSTRAINT_4x4")
    assert list(axes) == ["constrained_pin_transition", "related_pin_transition"]
    assert axes["related_pin_transition"][-1] == 2.5075
    assert checks.template_axes(path, "mpw_CONSTRAINT_4x4") == {"constrained_pin_transition":
                                                                [0.0186, 0.51636, 1.263, 2.5076]}


def test_the_corner_axes_are_the_templates_times_the_scale(tmp_path):
    path = tmp_path / "lib.lib"
    path.write_text(TEMPLATES)
    constrained, related, pulse = checks.corner_axes(None, path, 14.1, _Units())
    assert constrained[-1] == pytest.approx(2.5074 * 14.1 * NS, rel=1e-12)
    assert related[-1] == pytest.approx(2.5075 * 14.1 * NS, rel=1e-12)
    assert pulse[-1] == pytest.approx(2.5076 * 14.1 * NS, rel=1e-12)


@pytest.mark.parametrize("edit, message", [
    (lambda text: text.replace("    variable_2 : related_pin_transition;\n", ""), "index_2 without the other"),
    (lambda text: text.replace('    index_2 ("0.0186, 0.51636, 1.263, 2.5075");\n', ""), "variable_2 without"),
    (lambda text: text.replace("2.5075", "2.5O75"), "index_2 is not a list of numbers"),
    (lambda text: text.replace("(CONSTRAINT_4x4)", "(CONSTRAINT_3x3)"), "no lu_table_template CONSTRAINT_4x4"),
    (lambda text: text.replace("variable_1 : constrained_pin_transition;\n    variable_2 : related_pin_transition;",
                               "variable_1 : related_pin_transition;\n    variable_2 : constrained_pin_transition;"),
     "indexed by related_pin_transition, constrained_pin_transition"),
    (lambda text: text.replace('index_1 ("0.0186, 0.51636, 1.263, 2.5076");',
                               'index_1 ("0.0186, 0.51636, 1.263, 2.5076");\n    variable_2 : total_output_net_capacitance;'
                               '\n    index_2 ("1, 2");'), "mpw_CONSTRAINT_4x4 is not one variable"),
], ids=["no variable_2", "no index_2", "garbled index", "no template", "swapped variables", "two-variable pulse"])
def test_a_template_missing_or_garbled_fails_naming_it(tmp_path, edit, message):
    path = tmp_path / "lib.lib"
    path.write_text(edit(TEMPLATES))
    with pytest.raises(ValueError, match=message):
        checks.corner_axes(None, path, 1.0, _Units())

