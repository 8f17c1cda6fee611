from pathlib import Path
import math
import re

import numpy as np
import pytest

from belowrail.char import delay
from belowrail.char.corners import corner, Corner
from belowrail.char.pool import Pool

CASES = Path(__file__).parent / "cases"


def test_pin_capacitance_of_a_plain_capacitor(tmp_path):
    bench = delay.Bench("capacitor_cell", corner("typ_1p20V_25C"), CASES / "capacitor_cell.spice",
                        delay.Thresholds(), tmp_path, Pool(1))
    deck, where = delay.capacitance(bench, "A", ["A", "VDD", "VSS"], 0.174e-9, 1e-9, sides={}, preset=False)
    values = Pool(1).map([("capacitor", deck, where)])[0]
    found = delay.capacitance_values(bench, values, where)
    # charge over swing of 5 fF, tight enough to catch a factor of 2 or a half swing
    assert found["rise_capacitance"] == pytest.approx(5e-15, rel=0.005, abs=0)
    assert found["fall_capacitance"] == pytest.approx(5e-15, rel=0.005, abs=0)


def test_capacitance_step_resolves_the_ramp(tmp_path):
    # a window 60 times the ramp: the window alone would allow about 7 steps over the ramp
    bench = delay.Bench("capacitor_cell", corner("typ_1p20V_25C"), CASES / "capacitor_cell.spice",
                        delay.Thresholds(), tmp_path, Pool(1))
    transition = 0.6e-9
    deck, _ = delay.capacitance(bench, "A", ["A", "VDD", "VSS"], transition, 60e-9, sides={}, preset=False)
    step = float(next(line for line in deck.splitlines() if line.startswith(".tran")).split()[1])
    ramp = delay.Thresholds().full_swing(transition)
    assert step <= ramp / 100 * (1 + 1e-6)
    assert step > ramp / 101


def test_ramp_full_swing_from_the_slew_thresholds():
    # 20-80% in 0.6 ns is a 1 ns rail-to-rail ramp; derate 0.5 halves it
    assert delay.Thresholds().full_swing(0.6e-9) == pytest.approx(1e-9, rel=1e-6, abs=0)
    assert delay.Thresholds(derate=0.5).full_swing(0.6e-9) == pytest.approx(0.5e-9, rel=1e-6, abs=0)


def _by_side(**delays):
    group = delay.GROUPS["reset"]
    result = {}
    for label, (fall, transition) in delays.items():
        result[label] = {"cell_fall_q": fall, "fall_transition_q": transition,
                         "cell_rise_qn": fall, "rise_transition_qn": transition}
    return group, result


def test_slowest_side_state_wins_in_either_order():
    group, by_side = _by_side(c0d0=(1.0, 0.3), c1d0=(1.2, 0.5))
    values = delay.arc_values(group, by_side)[("Q", "clear")]
    assert values == {"cell_fall": 1.2, "fall_transition": 0.5}
    group, by_side = _by_side(c0d0=(1.2, 0.5), c1d0=(1.0, 0.3))
    values = delay.arc_values(group, by_side)[("Q", "clear")]
    assert values == {"cell_fall": 1.2, "fall_transition": 0.5}


def test_delay_and_transition_each_take_their_own_slowest_side():
    group, by_side = _by_side(c0d0=(1.0, 0.6), c1d0=(1.2, 0.5))
    values = delay.arc_values(group, by_side)[("Q", "clear")]
    assert values == {"cell_fall": 1.2, "fall_transition": 0.6}


def test_a_failed_side_state_voids_the_point():
    group, by_side = _by_side(c0d0=(1.0, 0.3), c1d0=(None, None))
    values = delay.arc_values(group, by_side)[("Q", "clear")]
    assert all(math.isnan(value) for value in values.values())


def test_side_states_dropped_only_beyond_the_margin():
    group = delay.GROUPS["reset"]

    def point(**delays):
        return ({label: {"cell_fall_q": value, "fall_transition_q": value / 4, "cell_rise_qn": value,
                         "rise_transition_qn": value / 3} for label, value in delays.items()}, [])
    # c0d0 3.1% short of the slowest everywhere: dropped; c0d1 2.9% short at one point: kept
    results = [point(c0d0=0.969, c0d1=0.971, c1d0=1.0, c1d1=0.5),
               point(c0d0=0.969, c0d1=0.9, c1d0=1.0, c1d1=0.5)]
    kept, dropped = delay.kept_sides(group, results)
    assert [side.label for side in kept] == ["c0d1", "c1d0"]
    assert dropped["c0d0"] == pytest.approx(0.031)


def test_a_dut_below_function_is_a_listed_failure_not_a_value(tmp_path):
    # at 0.12 V the flip-flop cannot switch within the window: every output is a functional failure
    weak = Corner("tt_0p12V_25C", "tt", 0.12, 25)
    bench = delay.Bench("sg13g2_dfrbp_1", weak, _netlist(), delay.Thresholds(), tmp_path, Pool(1))
    group = delay.GROUPS["clock"]
    results = delay.run_points(bench, group, group.sides, [(20e-12, 1e-15)], lambda t, l: (2e-9, 2e-9), "weak")
    by_side, failures = results[0]
    assert failures, "a DUT that cannot switch must be recorded"
    assert {failure.output for failure in failures} >= {"qr", "nf"}
    assert all(math.isnan(value) for value in delay.arc_values(group, by_side)[("Q", "rising_edge")].values())


def _netlist():
    path = Path("build/extracted/sg13g2_dfrbp_1.spice").resolve()
    assert path.is_file(), "the extracted netlist is missing: `make test` extracts it first"
    return path


class _SettledPool:
    """A history run with no ngspice: outputs stay at their .ic rails, inner nodes at a quarter of the supply."""

    def __init__(self, vdd):
        self.vdd = vdd
        self.decks = []

    def map(self, runs, title=""):
        found = []
        for _, deck, _ in runs:
            self.decks.append(deck)
            stored = {number: float(level) for number, level in re.findall(r"v\(q(\d+)\)=\{(\d)\*vdd\}", deck)}
            values = {}
            for name in delay.spice.measure_names(deck):
                number, node = re.fullmatch(r"h(\d+)_(\w+)", name).groups()
                q = stored[number]
                values[name] = {"q": q, "q_n": 1 - q}.get(node, 0.25) * self.vdd
            found.append(values)
        return found


@pytest.mark.parametrize("name", ["clock", "reset"])
def test_history_levels_hold_both_outputs_at_opposite_rails(tmp_path, name):
    # R2-10: the .ic of every DUT takes Q and Q_N from the history run, so both must be measured
    where = corner("typ_1p20V_25C")
    pool = _SettledPool(where.vdd)
    bench = delay.Bench("sg13g2_dfrbp_1", where, _netlist(), delay.Thresholds(), tmp_path, pool)
    group = delay.GROUPS[name]
    states = delay.run_history(bench, group, 0.1e-9, 1e-9)
    assert len(pool.decks) == 1
    assert set(states) == {preset[1:3] + preset[5:7] for side in group.sides for preset in side.presets}
    for (q, *_), levels in states.items():
        assert levels["Q"] == pytest.approx(q * where.vdd) and levels["Q_N"] == pytest.approx((1 - q) * where.vdd)

    bench.history[group.name] = states
    for side in group.sides:
        for preset in side.presets:
            instance, q, _, q_node, qn_node, *_ = preset
            card = delay._preset(bench, group, preset)
            levels = dict(item.split("=") for item in card.split()[1:])
            assert float(levels[f"v({q_node})"]) == pytest.approx(q * where.vdd)
            assert float(levels[f"v({qn_node})"]) == pytest.approx((1 - q) * where.vdd)
            assert f"v({instance}.q)" not in levels and f"v({instance}.q_n)" not in levels


def _fake_runs(surface):
    """run_points stand-in: every clock measure follows surface(t, l) in seconds, every DUT switches."""
    group = delay.GROUPS["clock"]

    def run_points(bench, group_, sides, points, estimate, tag):
        found = []
        for t, l in points:
            value = surface(t, l)
            values = {name: value for name in group.measures()}
            found.append(({"": values}, []))
        return found
    return run_points


class _Bench:
    cell = "sg13g2_dfrbp_1"
    corner = corner("typ_1p20V_25C")
    ports = ["Q", "Q_N", "CLK", "D", "RESET_B", "VDD", "VSS"]

    def __init__(self):
        self.history = {}
        # a study already made: these tests fake run_points, so no step study is run
        self.step_study = {}
        self.max_step = None


TRANSITIONS = np.array([0.02, 0.1, 0.2, 0.5]) * 1e-9
LOADS = np.array([1, 20, 60, 300]) * 1e-15


def test_bilinear_surface_needs_no_refinement(monkeypatch):
    monkeypatch.setattr(delay, "run_history", lambda *arguments: {})
    monkeypatch.setattr(delay, "run_points", _fake_runs(lambda t, l: 1e-10 + 0.5 * t + 3e3 * l + 1e13 * t * l))
    result = delay.characterise_group(_Bench(), delay.GROUPS["clock"], TRANSITIONS, LOADS)
    assert result.passes == 0 and not result.misses
    assert list(result.index_1) == list(TRANSITIONS) and list(result.index_2) == list(LOADS)


def test_load_curvature_refines_the_load_axis_only(monkeypatch):
    # a bend in the first load interval only: 30 ps of extra delay that dies out over 5 fF
    surface = lambda t, l: 1e-10 + 0.5 * t + 3e3 * l + 30e-12 * np.exp(-l / 5e-15)
    monkeypatch.setattr(delay, "run_history", lambda *arguments: {})
    monkeypatch.setattr(delay, "run_points", _fake_runs(surface))
    result = delay.characterise_group(_Bench(), delay.GROUPS["clock"], TRANSITIONS, LOADS)
    assert list(result.index_1) == list(TRANSITIONS)
    assert len(result.index_2) > len(LOADS) and result.index_2[1] < LOADS[1]
    assert not result.misses


def test_unresolved_curvature_is_left_out_and_listed(monkeypatch):
    from belowrail.char import flow
    # a step in load that no bilinear grid of 4 refinements resolves
    surface = lambda t, l: 1e-10 + 0.5 * t + (200e-12 if l > 37e-15 else 0.0)
    monkeypatch.setattr(delay, "run_history", lambda *arguments: {})
    monkeypatch.setattr(delay, "run_points", _fake_runs(surface))
    group = delay.characterise_group(_Bench(), delay.GROUPS["clock"], TRANSITIONS, LOADS)
    assert group.passes == 4 and group.misses
    result = flow.CornerResult(corner("typ_1p20V_25C"), "sg13g2_dfrbp_1", 1.0, groups={"clock": group})
    model = flow.cell_model(result)
    assert model.timing == []
    assert any("Q rising_edge CLK" in item and "miss" in item for item in result.left_out)


@pytest.mark.parametrize("first, second", [(0.035, 0.032), (0.032, 0.035)])
def test_dropped_side_state_keeps_its_least_shortfall(first, second):
    group = delay.GROUPS["reset"]

    def point(short):
        values = {"c0d0": 1.0 - short, "c0d1": 1.0, "c1d0": 1.0, "c1d1": 1.0}
        return ({label: {"cell_fall_q": value, "fall_transition_q": value, "cell_rise_qn": value,
                         "rise_transition_qn": value} for label, value in values.items()}, [])
    kept, dropped = delay.kept_sides(group, [point(first), point(second)])
    assert [side.label for side in kept] == ["c0d1", "c1d0", "c1d1"]
    assert dropped == {"c0d0": pytest.approx(0.032)}


def _cache_with_bumps(bumps):
    """Clock-group cache on a bilinear surface, plus bumps {(i, j): relative error} at centre (i, j)."""
    group = delay.GROUPS["clock"]
    surface = lambda t, l: 1e-10 + 0.5 * t + 3e3 * l
    centres_1, centres_2 = (TRANSITIONS[:-1] + TRANSITIONS[1:]) / 2, (LOADS[:-1] + LOADS[1:]) / 2
    cache = {}
    for t in TRANSITIONS:
        for l in LOADS:
            cache[(t, l)] = ({"": {name: surface(t, l) for name in group.measures()}}, [])
    for i, t in enumerate(centres_1):
        for j, l in enumerate(centres_2):
            # simulated = predicted / (1 + bump), so the relative error is the bump
            value = surface(t, l) / (1 + bumps.get((i, j), 0.0))
            cache[(t, l)] = ({"": {name: value for name in group.measures()}}, [])
    return group, cache, centres_1, centres_2


@pytest.mark.parametrize("bumps, worst", [({(0, 1): 0.03, (2, 0): 0.05}, (2, 0)),
                                          ({(0, 1): 0.05, (2, 0): 0.03}, (0, 1))])
def test_worst_midpoint_is_the_largest_error_in_either_order(bumps, worst):
    group, cache, centres_1, centres_2 = _cache_with_bumps(bumps)
    grid = delay._tables(group, TRANSITIONS, LOADS, cache)
    misses, found = delay._misses(group, grid, TRANSITIONS, LOADS, cache)
    for (arc, table), (relative, absolute, t, l) in found.items():
        assert relative == pytest.approx(0.05)
        assert (t, l) == (centres_1[worst[0]], centres_2[worst[1]])
    assert {miss[2:4] for miss in misses} == set(bumps)


class _Corner:
    name = "typ_1p20V_25C"
    vdd = 1.2


class _SwingBench:
    corner = _Corner()


def _swing(rise, fall):
    return {"swing_rise": rise, "swing_fall": fall, "charge_rise": 6e-15, "charge_fall": -6e-15}


@pytest.mark.parametrize("rise, fall", [(1.2 * 0.9901, 0.0), (1.2 * 1.0099, 0.0), (1.2, 1.2 * 0.0099),
                                        (1.2, -1.2 * 0.0099)])
def test_swing_just_inside_one_percent_passes(rise, fall):
    found = delay.capacitance_values(_SwingBench(), _swing(rise, fall), "deck.sp")
    assert found["rise_capacitance"] == pytest.approx(5e-15, rel=1e-6, abs=0)


@pytest.mark.parametrize("rise, fall", [(1.2 * 0.9899, 0.0), (1.2 * 1.0101, 0.0), (1.2, 1.2 * 0.0101),
                                        (1.2, -1.2 * 0.0101)])
def test_swing_just_past_one_percent_fails(rise, fall):
    with pytest.raises(delay.spice.SpiceError, match="deck.sp: pin did not swing rail to rail"):
        delay.capacitance_values(_SwingBench(), _swing(rise, fall), "deck.sp")


class _DeckBench:
    header = "* models"
    netlist = "cell.spice"
    cell = "sg13g2_buf_1"
    corner = _Corner()
    thresholds = delay.Thresholds()
    ports = ["A", "VDD", "VSS", "X"]
    max_step = None


@pytest.mark.parametrize("cap, binds", [(None, False), (1e-9, False), (0.2e-9, False), (0.05e-9, True),
                                        (0.01e-9, True)])
def test_step_cap_applies_only_where_shorter_than_the_edge_rule(cap, binds):
    # a 100 ns delay and a 0.4 ns edge give an edge-rule step of 66.7 ps; a cap binds only below it
    bench = _DeckBench()
    bench.max_step = cap
    group = delay.GROUPS["buffer"]
    fields = delay._fields(bench, group, group.sides[0], 50e-9, 5e-15, (100e-9, 0.4e-9))
    free = min(100e-9 / delay.STEPS_PER_ESTIMATE, 0.4e-9 / delay.STEPS_PER_EDGE,
               float(fields["tstop"]) / delay.STEPS_PER_WINDOW)
    assert float(fields["tstep"]) == pytest.approx(cap if binds else free, rel=1e-5, abs=0)


def test_deck_stops_a_window_after_the_ramp_ends():
    # a ramp much longer than the window: stopping a window after its start would cut the output edge
    estimate = 0.2e-9
    transition = 1.2e-9
    group = delay.GROUPS["buffer"]
    fields = delay._fields(_DeckBench(), group, group.sides[0], transition, 5e-15, (estimate, 0.05e-9))
    t_start, t_end, tstop = (float(fields[name]) for name in ("t_start", "t_end", "tstop"))
    assert t_end - t_start == pytest.approx(delay.Thresholds().full_swing(transition), rel=1e-5, abs=0)
    assert tstop == pytest.approx(t_end + delay.WINDOW_AFTER * estimate, rel=1e-5, abs=0)
    assert float(fields["t_final"]) > t_end


class _StudyBench:
    cell = "sg13g2_dfrbp_1"
    corner = corner("tt_0p60V_m40C")

    def __init__(self):
        self.max_step = None
        self.step_study = None
        self.pool = type("P", (), {"runs": 0, "core_seconds": 0.0})()


@pytest.mark.parametrize("slope, chosen, runs", [(5e-3, 0.2e-9, 3), (0.05, 0.05e-9, 4)])
def test_step_study_halves_until_a_longer_cap_agrees(monkeypatch, slope, chosen, runs):
    # every measure is 1 ns plus slope x step, so caps agree where slope x their difference is within 2 ps
    group = delay.GROUPS["clock"]
    made = []

    def run_points(bench, group, sides, points, estimate, tag):
        made.append(bench.max_step)
        return [({"": {name: 1e-9 + slope * bench.max_step for name in group.measures()}}, [])]

    monkeypatch.setattr(delay, "run_points", run_points)
    monkeypatch.setattr(delay, "edge_rule_step", lambda *arguments: 1e-9)
    bench = _StudyBench()
    assert delay.choose_step(bench, group, group.sides, (1e-9, 1e-15), None) == pytest.approx(chosen, rel=1e-9, abs=0)
    assert bench.max_step == pytest.approx(chosen, rel=1e-9, abs=0)
    assert len(made) == runs


def test_step_study_that_never_agrees_fails(monkeypatch):
    group = delay.GROUPS["clock"]
    made = []

    def run_points(bench, group, sides, points, estimate, tag):
        made.append(bench.max_step)
        return [({"": {name: 1e-9 + 1.0 * bench.max_step for name in group.measures()}}, [])]

    monkeypatch.setattr(delay, "run_points", run_points)
    monkeypatch.setattr(delay, "edge_rule_step", lambda *arguments: 1e-9)
    with pytest.raises(delay.spice.SpiceError, match="no two caps that agree down to 6.25 ps"):
        delay.choose_step(_StudyBench(), group, group.sides, (1e-9, 1e-15), None)
    assert len(made) == len(delay.STEP_CANDIDATES) + delay.STEP_HALVINGS


class _PortBench:
    """What the clock and reset decks read of a bench, for sg13g2_dfrbp_1's port order."""
    header = "* models"
    netlist = "sg13g2_dfrbp_1.spice"
    cell = "sg13g2_dfrbp_1"
    corner = _Corner()
    thresholds = delay.Thresholds()
    ports = ["Q", "Q_N", "CLK", "D", "RESET_B", "VDD", "VSS"]
    max_step = None
    flop = delay.CELLS["sg13g2_dfrbp_1"]
    history = {}


def _deck_lines(name, side=0):
    group = delay.GROUPS[name]
    deck = delay.point_deck(_PortBench(), group, group.sides[side], 0.1e-9, 5e-15, (1e-9, 0.1e-9))
    loaded = {line.split()[1] for line in deck.splitlines() if re.match(r"c\w*\s", line, re.I)}
    wired = {line.split()[0]: line.split()[1:3] for line in deck.splitlines() if re.match(r"x\w*\s", line, re.I)}
    return loaded, wired


def test_clock_deck_loads_only_the_measured_output():
    # a load on the other output shortens the measured delay by up to 2.6% (design review R2-11), so
    # the tables are the open case, the longest delay, and a change of that changes every clock table
    loaded, wired = _deck_lines("clock")
    assert loaded == {"qr", "qf", "nr", "nf"}
    assert wired == {"xqr": ["qr", "qr_n"], "xqf": ["qf", "qf_n"], "xnr": ["nr_q", "nr"], "xnf": ["nf_q", "nf"]}


@pytest.mark.parametrize("side", range(4))
def test_reset_deck_loads_only_the_measured_output(side):
    # the other output open, as in the clock deck: 2.4 fF there moved Q's clear edge 3.9% at 0.6 V (R2-13)
    loaded, wired = _deck_lines("reset", side)
    assert loaded == {"q", "n"}
    assert wired == {"xq": ["q", "q_n"], "xn": ["n_q", "n"]}
