"""Setup of a flip-flop's D against its CLK: the deck, the long-offset reference, the evaluate() of
search.find_constraint, a pilot table at one corner (issue 10, item 5) and the noise floor of one
point (item 4).

The offset is the Liberty setup_rising one,

    x = t(CLK crosses input_threshold_pct_rise) - t(D crosses its input threshold),

so a larger offset is safer, as search.py wants. rise_constraint is D rising, fall_constraint D
falling; index_1 is D's transition and index_2 CLK's, as variable_1 : constrained_pin_transition and
variable_2 : related_pin_transition of the shipped CONSTRAINT_4x4 say (read, not assumed).

Before the clock edge CLK is low, D has stood at the old value for long, and Q holds the old value,
so that Q must move. Every node of the cell starts from delay.run_history of that state (CLK falls,
D stays, the cell settles), not from a bare preset of the storage nodes: at tt_0p60V_m40C a bare
preset moved CLK->Q_N by 5% (delay.run_history), half the 10% push-out that decides a pass.
The clock group's history states hold D at the new value already, so the setup states, D and the
master at the old value, are a group of their own (SETUP) run through the same function.

A DUT passes where criterion.judge passes it: Q ends at the new value and its clock-to-output delay
tcq (CLK at its threshold to the last crossing of Q's) is at most 1 + PUSH_OUT times tcq_long, the
same DUT's delay at a long offset. The long offset of a point is

    L = (D ramp + CLK ramp) / 2 + LONG_DELAYS * tcq_est,

rail-to-rail ramps and tcq_est = ESTIMATE_MARGIN times the estimate's delay at the point's CLK
transition (interpolated between the grid's two ends, each run at a long offset from a bare preset),
about three delays. At the four corners of the grid a second DUT at 2 L must agree with the first
within REFERENCE_AGREE, else L was not long and the pilot stops.

The window of a search deck closes SEARCH_WINDOW * tcq_long + SETTLE_EDGES * (fastest edge) after
the clock: a DUT later than 1 + PUSH_OUT times tcq_long fails whatever it does next, and one up to
SEARCH_WINDOW - 1 late still gives the search's chord a residual.

Time step, delay._fields' rule: tstep = min(tcq / STEPS_PER_ESTIMATE, edge / STEPS_PER_EDGE), tcq the
point's least tcq_long and edge the fastest of D's and CLK's transitions and Q's slew-threshold time
in the point's reference; one step for every deck of a point, so that tcq_long and the searched
delays are timed alike (the reference runs again where its own edges ask for a step more than
STEP_SLACK finer than the corner's estimate gave). No absolute cap: where the edge rule's step is no longer than
delay.STEP_CANDIDATES' least, delay.choose_step sets none.

Prediction of a value (item 3). Scaling a neighbour's value by the measured clock-to-output ratio,
v(p) = v(q) x tcq_long(p) / tcq_long(q), is kept for a corner predicted from another corner, where
the whole table moves with the cell's delay. Within a table it points the wrong way on this arc: setup
falls as the CLK transition grows while tcq_long rises, and the pilot of reports/constraint-pilot.md
(tt_0p60V_m40C) widened 40 of 50 brackets with it, 12.8 DUT-transients per value against the goal
of 8. Within a table the prediction is from the neighbours, unscaled (predict_grid, predict_centre):

    two known neighbours along an axis    v = v_a + (v_b - v_a) (x - x_a) / (x_b - x_a), x the transition
    one known neighbour                   v = v_a
    both axes alike                       the mean of the two axes' values
    centre of a grid cell                 the bilinear value, the mean of its four corners
    no known neighbour                    GUESS_SHARE x tcq_long

An axis with two neighbours is taken before one with one.

Noise floor (item 4): one grid point searched again under VARIANTS, the .option line, the step factor
and the shift of the time origin being fields of the deck (Variant); the product's decks are BASELINE.

Midpoint miss of a table, at the centre of each grid cell: e = bilinear(centre) - searched(centre),
bilinear of the four searched corners being their mean (tables.bilinear).
"""
import argparse
from concurrent.futures import ProcessPoolExecutor
from dataclasses import dataclass, replace
import itertools
import json
import math
import numbers
from pathlib import Path
import re
import resource
import subprocess
import sys

import numpy as np

from . import criterion, delay, search, spice
from .arcs import load_index
from .corners import corner as corner_by_name, shipped_liberty
from .flow import commit, template_indices, thresholds_of
from .liberty import read_conventions
from .pool import Pool
from .tables import bilinear, midpoints

TEMPLATE = "CONSTRAINT_4x4"
# the shipped Liberty whose template gives the axes' shape (issue 10 names it)
TEMPLATE_CORNER = "typ_1p20V_25C"
TIMING_TYPE = "setup_rising"
# the constrained table's load on Q is not stated in the shipped Liberty: the first load index of
# the cell's own delay tables, the lightest load it is ever timed at
LOAD_INDEX = 0
# long offset: several clock-to-output delays past both half ramps, so that the master has settled
LONG_DELAYS = 2
# a delay estimate from two points and a coarse step is taken half again, as delay._estimator does
ESTIMATE_MARGIN = 1.5
# search window: push-outs up to 50% are still timed, and Q has ten of its edges to settle
SEARCH_WINDOW = 1.5
SETTLE_EDGES = 10
# a reference runs again at its own edges' step only where that is more than this share finer
STEP_SLACK = 0.05
# A tenth of a percent of tcq_long moves the 10% push-out limit by a hundredth of itself; between
# L and 2 L a reference must agree that closely, or it is not a long-offset value.
REFERENCE_AGREE = 1e-3
# First point's prediction: half its clock-to-output delay, data having to pass the master latch,
# about half the cell's path from CLK to Q; search.find_constraint widens a wrong guess by count.
GUESS_SHARE = 0.5
# the first edge of a deck comes this share of the delay estimate after time 0, as in delay._fields,
# so the preset state settles before anything moves
LEAD_SHARE = 0.2
LEAD_FLOOR = 10e-12
# the reference's first run and one again at its own edges' step
REFERENCE_RUNS = 2
# Noise floor's point: an inner point of the grid (all four neighbours in the table), and of the two
# inner diagonal points the one with the slower D and CLK ramps, where a tolerance or a step moves a
# threshold crossing furthest in time (the same voltage error over a slower slope)
NOISE_POINT = "d2c2"
# digits of a time in a deck: the search resolves 1 ps, and its offsets sit on times of up to 1e-6 s
TIME_FORMAT = ".12e"


@dataclass(frozen=True)
class Edge:
    """D's edge: its table, the old value of D and Q before the clock and the new one after."""
    name: str
    table: str
    old: int
    new: int


EDGES = (Edge("rise", "rise_constraint", 0, 1), Edge("fall", "fall_constraint", 1, 0))

# the setup states for run_history: (instance, q, master, Q node, Q_N node, CLK, D), D and master at the old value
SETUP = delay.Group("setup", "setup_hold", "CLK", {("D", TIMING_TYPE): {edge.table: edge.name for edge in EDGES}},
                    {}, (delay.Side("", {}, tuple((f"x{edge.name}", edge.old, edge.old, f"q_{edge.name}",
                                                   f"qn_{edge.name}", 0, edge.old) for edge in EDGES)),))


@dataclass(frozen=True)
class Dut:
    name: str
    edge: Edge
    offset: float


@dataclass(frozen=True)
class Variant:
    """A noise-floor variant of every deck of a point (issue 10, item 4): an .option line, a factor on
    the point's time step (the .tran step, which bounds ngspice's largest step), and a shift of the time
    origin, shift_share x the point's CLK ramp added to every source time and to the window."""
    name: str
    options: str = ""
    step_factor: float = 1.0
    shift_share: float = 0.0

    def __post_init__(self):
        if not re.fullmatch(r"[a-z][a-z0-9_]*", self.name):
            raise ValueError(f"variant name {self.name!r} is not a lower-case folder name")
        if self.options and not re.fullmatch(r"\.options?(\s+\w+=[-+.\w]+)+", self.options):
            raise ValueError(f"variant {self.name}: {self.options!r} is not an .option line")
        for what, value, least in (("step factor", self.step_factor, None), ("shift share", self.shift_share, 0.0)):
            if isinstance(value, bool) or not isinstance(value, numbers.Real) or not math.isfinite(value):
                raise ValueError(f"variant {self.name}: {what} {value!r} is not a number")
        if not 0 < self.step_factor <= 1 or self.shift_share < 0:
            raise ValueError(f"variant {self.name}: step factor {self.step_factor!r} must be in (0, 1] and shift "
                             f"share {self.shift_share!r} not negative")


# the product's decks: ngspice's own tolerances (reltol 1e-3), the edge rule's step, no shift
BASELINE = Variant("baseline")
# Item 4's variants. 0.37 of the CLK ramp is no round share of any step or ramp, so that no edge of a
# shifted deck falls on a time point it fell on before.
SHIFT_SHARE = 0.37
VARIANTS = (BASELINE, Variant("reltol_1e_4", ".option reltol=1e-4"), Variant("reltol_1e_5", ".option reltol=1e-5"),
            Variant("step_half", step_factor=0.5), Variant("shift_0p37", shift_share=SHIFT_SHARE))


@dataclass(frozen=True)
class Setting:
    """What every constraint deck of one cell at one corner shares. preset(dut_name, edge) gives the
    DUT's .ic card; SI throughout."""
    cell: str
    corner: str
    vdd: float
    header: str
    netlist: str
    ports: tuple
    thresholds: delay.Thresholds
    load: float
    preset: object = None
    # only the noise floor's decks are of another variant (noise_floor_point); setting_of gives BASELINE
    variant: Variant = BASELINE


@dataclass(frozen=True)
class Point:
    """One (D transition, CLK transition) point; label names it in decks: d1c2 a grid point, d15c05 the
    centre between D indices 1 and 2 and CLK indices 0 and 1."""
    label: str
    data_transition: float
    clock_transition: float


@dataclass(frozen=True)
class Window:
    t_clock: float
    tstop: float
    tstep: float
    t_final: float


def setting_of(bench, load):
    def preset(name, edge):
        return delay._preset(bench, SETUP, (f"x{name}", edge.old, edge.old, f"q_{name}", f"qn_{name}", 0, edge.old))
    return Setting(bench.cell, bench.corner.name, bench.corner.vdd, bench.header.rstrip(), str(bench.netlist),
                   tuple(bench.ports), bench.thresholds, load, preset)


def threshold_share(thresholds, rising):
    """Share of a rail-to-rail ramp after which the input crosses its delay threshold."""
    return thresholds.input_rise if rising else 1 - thresholds.input_fall


def point_step(tcq, edge_time):
    """tstep = min(tcq / STEPS_PER_ESTIMATE, edge / STEPS_PER_EDGE)."""
    return min(tcq / delay.STEPS_PER_ESTIMATE, edge_time / delay.STEPS_PER_EDGE)


def layout(thresholds, duts, data_ramp, clock_ramp, lead, after, tstep):
    """Times of one deck: the clock's threshold crossing late enough that every ramp starts at least
    lead after time 0, the window closing `after` past it."""
    for name, value in (("data ramp", data_ramp), ("clock ramp", clock_ramp), ("lead", lead), ("window", after),
                        ("step", tstep)):
        if isinstance(value, bool) or not isinstance(value, numbers.Real) or not math.isfinite(value) or value <= 0:
            raise ValueError(f"{name} {value!r} is not a positive time")
    if not duts:
        raise ValueError("a deck needs at least one DUT")
    earliest = [lead + dut.offset + threshold_share(thresholds, dut.edge.new) * data_ramp for dut in duts]
    t_clock = max([lead + thresholds.input_rise * clock_ramp] + earliest)
    tstop = t_clock + after
    return Window(t_clock, tstop, tstep, tstop - 2 * tstep)


def lead_of(delay_estimate):
    return max(LEAD_SHARE * delay_estimate, LEAD_FLOOR)


def _time(value):
    return format(value, TIME_FORMAT)


def _wiring(setting, name):
    nodes = {"CLK": "clk", "D": f"d_{name}", "RESET_B": "reset_b", "VDD": "vdd", "VSS": "vss",
             "Q": f"q_{name}", "Q_N": f"qn_{name}"}
    unknown = [port for port in setting.ports if port not in nodes]
    if unknown:
        raise spice.SpiceError(f"{setting.cell}: port(s) {', '.join(unknown)} have no node in the setup deck")
    return " ".join(nodes[port] for port in setting.ports)


def _dut_lines(setting, dut, window, data_ramp):
    edge = dut.edge
    start = window.t_clock - dut.offset - threshold_share(setting.thresholds, edge.new) * data_ramp
    name = dut.name
    return [f"* {name}: D {edge.name}, offset {dut.offset:{TIME_FORMAT}} s",
            f"vd_{name} d_{name} 0 pwl(0 {{{edge.old}*vdd}} {_time(start)} {{{edge.old}*vdd}} "
            f"{_time(start + data_ramp)} {{{edge.new}*vdd}})",
            f"x{name} {_wiring(setting, name)} {setting.cell}",
            f"cq_{name} q_{name} 0 {setting.load:.6e}"]


def _measure_lines(setting, dut, window, slew):
    limits, name = setting.thresholds, dut.name
    rising = bool(dut.edge.new)
    way = "rise" if rising else "fall"
    level = limits.output_rise if rising else limits.output_fall
    lines = [f".meas tran final_{name} find v(q_{name}) at={_time(window.t_final)}",
             f".meas tran tcq_{name} trig v(clk) val={{{limits.input_rise}*vdd}} rise=1 "
             f"targ v(q_{name}) val={{{level}*vdd}} {way}=last"]
    if slew:
        first, second = (limits.slew_low, limits.slew_high) if rising else (limits.slew_high, limits.slew_low)
        lines.append(f".meas tran slew_{name} trig v(q_{name}) val={{{first}*vdd}} {way}=last "
                     f"targ v(q_{name}) val={{{second}*vdd}} {way}=last")
    return lines


def render(setting, duts, point, lead, after, tstep, slew=False):
    """The setup_hold deck of a list of DUTs at one point, and its Window. slew adds Q's slew-threshold
    time of every DUT (slew_<dut>), for the edge rule of the point's later decks."""
    names = [dut.name for dut in duts]
    if len(set(names)) != len(names):
        raise ValueError(f"DUT names repeat: {names}")
    for name in names:
        if not re.fullmatch(r"[a-z][a-z0-9_]*", name):
            raise ValueError(f"DUT name {name!r} is not a lower-case spice name")
    data_transition, clock_transition = point.data_transition, point.clock_transition
    data_ramp = setting.thresholds.full_swing(data_transition)
    clock_ramp = setting.thresholds.full_swing(clock_transition)
    variant = setting.variant
    shift = variant.shift_share * clock_ramp
    # every time of the deck is lead after time 0 or later, so a longer lead moves them all by shift
    window = layout(setting.thresholds, duts, data_ramp, clock_ramp, lead + shift, after, tstep * variant.step_factor)
    blocks, measures, ic = [], [], []
    for dut in duts:
        blocks += _dut_lines(setting, dut, window, data_ramp)
        measures += _measure_lines(setting, dut, window, slew)
        if setting.preset is not None:
            ic.append(setting.preset(dut.name, dut.edge))
    tables = ", ".join(dict.fromkeys(dut.edge.table for dut in duts))
    limits = setting.thresholds
    deck = spice.render("setup_hold", cell=setting.cell, corner=setting.corner, header=setting.header,
                        netlist=setting.netlist, timing_type=TIMING_TYPE, table=tables,
                        data_transition_ns=f"{data_transition * 1e9:.6g}",
                        clock_transition_ns=f"{clock_transition * 1e9:.6g}", load_ff=f"{setting.load * 1e15:.6g}",
                        input_rise=limits.input_rise, variant=variant.name, time_shift=_time(shift),
                        step_note=f"{variant.step_factor:g} x the edge rule's",
                        options=variant.options or "* .option: ngspice's defaults",
                        t_clock_start=_time(window.t_clock - limits.input_rise * clock_ramp),
                        t_clock_end=_time(window.t_clock + (1 - limits.input_rise) * clock_ramp),
                        duts="\n".join(blocks), ic="\n".join(ic), measures="\n".join(measures),
                        tstep=_time(window.tstep), tstop=_time(window.tstop))
    return deck, window


def _number(values, name):
    """A measure that must be there and be a finite number; anything else is a broken deck."""
    if name not in values:
        raise spice.SpiceError(f"{name} missing from the measures")
    value = values[name]
    if value is None:
        raise spice.SpiceError(f"{name} failed")
    if isinstance(value, bool) or not isinstance(value, numbers.Real) or not math.isfinite(value):
        raise spice.SpiceError(f"{name}: garbled value {value!r}")
    return float(value)


def outcomes(values, duts, vdd, long_delays):
    """criterion.Outcome of every DUT of a deck; long_delays[edge name] is tcq_long."""
    return [criterion.judge(criterion.measures_of(values, dut.name), dut.edge.new, vdd, long_delays[dut.edge.name])
            for dut in duts]


def for_search(outcome):
    """The search's (captured, push_out): captured means Q took the right value, late or not, so that
    a late capture still gives the chord a residual; the search's pass (push_out <= PUSH_OUT_LIMIT)
    is then the criterion's, which is checked."""
    found = search.Outcome(bool(outcome.settled), outcome.push_out if outcome.settled else None)
    passes = found.captured and found.push_out <= search.PUSH_OUT_LIMIT
    if passes != outcome.captured:
        raise search.SearchError(f"{outcome.dut}: search and criterion disagree on {outcome!r}")
    return found


def reference_names(label, edge):
    return f"{edge.name}_{label}_long", f"{edge.name}_{label}_longer"


def reference_delay(values, name, edge, vdd, where):
    """tcq of a long-offset DUT; a DUT that did not switch there is a functional failure of the point."""
    final = _number(values, f"final_{name}")
    reached = final > delay.FINAL_SHARE * vdd if edge.new else final < (1 - delay.FINAL_SHARE) * vdd
    if not reached:
        raise delay.FunctionalFailure(f"{where}: {name} ended at {final:.4g} V at the long offset, "
                                      f"expected {edge.new * vdd:.4g} V")
    tcq = _number(values, f"tcq_{name}")
    if tcq <= 0:
        raise spice.SpiceError(f"{where}: tcq_{name} {tcq:.6g} s is not positive")
    return tcq


def references(values, label, edges, vdd, where, check_long=False):
    """{edge name: tcq_long} of a point from its L DUTs; with check_long its 2 L DUTs must agree.
    Any missing or garbled measure of any edge is an error, whichever order the edges come in."""
    found = {}
    for edge in edges:
        long, longer = reference_names(label, edge)
        found[edge.name] = reference_delay(values, long, edge, vdd, where)
        if check_long:
            other = reference_delay(values, longer, edge, vdd, where)
            if abs(found[edge.name] - other) > REFERENCE_AGREE * other:
                raise spice.SpiceError(f"{where}: {edge.name} tcq {found[edge.name]:.6g} s at L and {other:.6g} s "
                                       f"at 2 L differ by more than {REFERENCE_AGREE:.2%}: L is not a long offset")
    return found


def fastest_edge(values, names, data_transition, clock_transition, thresholds):
    """The least of D's and CLK's transitions and the slews of Q (slew_<name>, times the derate); a
    missing or garbled slew is an error, whichever edge it belongs to."""
    slews = [_number(values, f"slew_{name}") for name in names]
    for name, slew in zip(names, slews):
        if slew <= 0:
            raise spice.SpiceError(f"slew_{name}: {slew!r} is not a positive time")
    return min([slew * thresholds.derate for slew in slews] + [data_transition, clock_transition])


class Pilot:
    """One cell at one corner: the estimate, the history, each point's reference and its two searches.
    cost[part] = (decks, DUT-transients, core-seconds as the pool counts them, CPU seconds of ngspice)."""

    def __init__(self, bench, load, folder, variant=BASELINE):
        self.bench, self.folder = bench, Path(folder)
        self.setting = replace(setting_of(bench, load), variant=variant)
        self.ends = None
        self.references = {}
        self.cost = {}

    def _map(self, label, deck, folder):
        return self.bench.pool.map([(f"{self.bench.cell} {label}", deck, folder)], title=self.bench.corner.name)[0]

    def _counters(self):
        pool = self.bench.pool
        used = resource.getrusage(resource.RUSAGE_CHILDREN)
        return pool.runs, pool.dut_transients, pool.core_seconds, used.ru_utime + used.ru_stime

    def _charge(self, key, before):
        spent = [after - first for after, first in zip(self._counters(), before)]
        self.cost[key] = tuple(total + part for total, part in zip(self.cost.get(key, (0, 0, 0.0, 0.0)), spent))

    def estimate_delay(self, ends):
        """{label: (largest tcq, least Q slew)} at the grid's two ends, at a long offset from a bare preset
        (before any history), the window growing by count until every DUT switches."""
        before = self._counters()
        window = delay.PILOT_FIRST_WINDOW
        for attempt in range(delay.PILOT_TRIES):
            found, failed = {}, []
            for point in ends:
                long = self.long_offset(point, window)
                duts = [Dut(f"{edge.name}_{point.label}_est", edge, long) for edge in EDGES]
                step = point_step(window, min(point.data_transition, point.clock_transition, window))
                deck, _ = render(self.setting, duts, point, lead_of(window), delay.WINDOW_AFTER * window, step,
                                 slew=True)
                values = self._map(f"estimate {point.label} window {window * 1e9:.3g} ns", deck,
                                   self.folder / "estimate" / f"{point.label}_w{attempt}")
                try:
                    delays = [reference_delay(values, dut.name, dut.edge, self.setting.vdd, "estimate")
                              for dut in duts]
                except delay.FunctionalFailure as failure:
                    failed.append(str(failure))
                    continue
                found[point.label] = (max(delays), min(_number(values, f"slew_{dut.name}") for dut in duts))
            if not failed:
                self._charge("estimate", before)
                self.ends = [(point, *found[point.label]) for point in ends]
                return found
            window *= delay.PILOT_GROWTH
        raise delay.FunctionalFailure(f"{self.bench.cell} setup at {self.bench.corner.name}: a DUT did not switch "
                                      f"within {delay.PILOT_TRIES} windows: {failed[0]}")

    def delay_estimate(self, point):
        """ESTIMATE_MARGIN x the ends' delay interpolated at the point's CLK transition: at a long offset
        D has settled, and only the clock's transition is left to move CLK->Q."""
        (first, tcq_first, _), (last, tcq_last, _) = self.ends
        tcq = np.interp(point.clock_transition, [first.clock_transition, last.clock_transition], [tcq_first, tcq_last])
        return ESTIMATE_MARGIN * float(tcq)

    def long_offset(self, point, delay_estimate):
        ramps = self.setting.thresholds.full_swing(point.data_transition) + \
            self.setting.thresholds.full_swing(point.clock_transition)
        return ramps / 2 + LONG_DELAYS * delay_estimate

    def run_history(self, transition):
        """delay.run_history of the setup states, settling for the long offset of the slowest end."""
        before = self._counters()
        settle = LONG_DELAYS * max(self.delay_estimate(point) for point, _, _ in self.ends)
        self.bench.history[SETUP.name] = delay.run_history(self.bench, SETUP, transition, settle)
        self._charge("history", before)

    def reference(self, point, check_long=False):
        """{edge: tcq_long}, the fastest edge and the step of a point, from one deck of a DUT per edge at
        L (and 2 L with check_long); run again, once, at a finer step where its own edges ask for one."""
        before = self._counters()
        estimate = self.delay_estimate(point)
        slew = min(slew for _, _, slew in self.ends)
        long = self.long_offset(point, estimate)
        offsets = (long, 2 * long) if check_long else (long,)
        duts = [Dut(name, edge, offset) for edge in EDGES
                for name, offset in zip(reference_names(point.label, edge), offsets)]
        step = min(point.data_transition, point.clock_transition, slew) / delay.STEPS_PER_EDGE
        for attempt in range(REFERENCE_RUNS):
            deck, _ = render(self.setting, duts, point, lead_of(estimate), delay.WINDOW_AFTER * estimate, step,
                             slew=True)
            where = self.folder / point.label / f"reference{attempt}"
            values = self._map(f"reference {point.label} step {step * 1e12:.3g} ps", deck, where)
            delays = references(values, point.label, EDGES, self.setting.vdd, where, check_long)
            fastest = fastest_edge(values, [dut.name for dut in duts], point.data_transition,
                                   point.clock_transition, self.setting.thresholds)
            needed = point_step(min(delays.values()), fastest)
            if needed * (1 + STEP_SLACK) >= step:
                break
            step = needed
        else:
            self._charge("reference", before)
            raise spice.SpiceError(f"{where}: after {REFERENCE_RUNS} runs the point's edges still ask for a step of "
                                   f"{needed:.4g} s, finer than the {step:.4g} s run")
        self._charge("reference", before)
        if max(delays.values()) > estimate:
            raise spice.SpiceError(f"{where}: tcq_long {max(delays.values()):.4g} s is above the estimate "
                                   f"{estimate:.4g} s that set L and the window")
        self.references[point.label] = (delays, fastest, step)
        return delays, fastest, step

    def evaluator(self, point, edge, log):
        delays, fastest, step = self.references[point.label]
        tcq = delays[edge.name]
        after = SEARCH_WINDOW * tcq + SETTLE_EDGES * fastest
        calls = itertools.count()

        def evaluate(offsets):
            call = next(calls)
            duts = [Dut(f"{edge.name}_{point.label}_{call}_{number}", edge, offset)
                    for number, offset in enumerate(offsets)]
            deck, _ = render(self.setting, duts, point, lead_of(tcq), after, step)
            values = self._map(f"{edge.table} {point.label} call {call}", deck,
                               self.folder / point.label / f"{edge.name}_{call:02d}")
            found = outcomes(values, duts, self.setting.vdd, delays)
            log.extend(zip(offsets, found))
            return [for_search(outcome) for outcome in found]
        return evaluate

    def search(self, point, edge, predicted):
        """One constraint value, or the SearchError that stopped it, with its trace and cost."""
        before = self._counters()
        log = []
        name = f"{self.bench.cell} D {TIMING_TYPE} CLK {edge.table} {point.label}"
        record = {"point": point.label, "edge": edge.name, "predicted": predicted}
        try:
            found = search.find_constraint(self.evaluator(point, edge, log), predicted, name)
            record.update(value=found.value, calls=found.calls, transients=found.transients,
                          bracket=list(found.bracket), final=list(found.final))
        except search.SearchError as error:
            record.update(value=None, error=str(error), calls=None, transients=len(log))
        after = self._counters()
        record["core_seconds"] = after[2] - before[2]
        record["cpu_seconds"] = after[3] - before[3]
        record["dut_transients"] = after[1] - before[1]
        record["trace"] = [[offset, outcome.captured, outcome.settled, outcome.push_out, outcome.why]
                           for offset, outcome in log]
        self._charge("search", before)
        return record


def monotone_faults(trace):
    """Where the trace breaks the search's premise, offsets sorted: a pass below a fail, and the
    largest rise of the push-out with the offset among DUTs that took the right value (s, share)."""
    rows = sorted((offset, captured, settled, push_out) for offset, captured, settled, push_out, _ in trace)
    passes = [offset for offset, captured, _, _ in rows if captured]
    fails = [offset for offset, captured, _, _ in rows if not captured]
    crossed = bool(passes and fails and min(passes) < max(fails))
    settled = [(offset, push_out) for offset, _, ok, push_out in rows if ok and push_out is not None]
    rise = max([(b[1] - a[1], a[0], b[0]) for a, b in zip(settled, settled[1:])], default=None)
    return crossed, rise


def serpentine(rows, columns):
    """Grid order in which every point after the first neighbours the one before it."""
    return [(i, j if i % 2 == 0 else columns - 1 - j) for i in range(rows) for j in range(columns)]


def _grid_label(i, j):
    return f"d{i}c{j}"


def _centre_label(i, j):
    return f"d{i}5c{j}5"


def _on_axis(known, axis, index, at):
    """(count, value) of one axis: the line through the two nearest known neighbours, both on one side
    (extrapolated) or one either side (interpolated), else the one neighbour's value, else (0, None).
    known maps an index on this axis to a value; at is the point's position on the axis."""
    before = [k for k in (index - 1, index - 2) if 0 <= k < len(axis)]
    after = [k for k in (index + 1, index + 2) if 0 <= k < len(axis)]
    runs = []
    for side in (before, after):
        run = []
        for k in side:
            if k not in known:
                break
            run.append(k)
        runs.append(run)
    if runs[0][:1] and runs[1][:1]:
        pair = (runs[0][0], runs[1][0])
    else:
        pair = tuple(max(runs, key=len))
    if len(pair) == 2:
        (a, b) = pair
        x_a, x_b = float(axis[a]), float(axis[b])
        return 2, known[a] + (known[b] - known[a]) * (at - x_a) / (x_b - x_a)
    if len(pair) == 1:
        return 1, known[pair[0]]
    return 0, None


def predict_grid(known, i, j, data_axis, clock_axis):
    """Prediction of grid point (i, j) of one table from its neighbours in the table, or None where no
    neighbour is known. known maps (i, j) to a searched value (s).

    Along each axis (D transition: i; CLK transition: j) the two nearest known neighbours on the
    point's line give the line through them at the point's transition (linear extrapolation, or
    interpolation where they stand either side); one known neighbour gives its value unscaled. The
    axis with two beats the axis with one; where both axes have as many, the prediction is the mean of
    the two, so that neither axis is preferred. Linear in the transition, not the index: the axes are
    not evenly spaced.
    """
    along_d = _on_axis({a: value for (a, b), value in known.items() if b == j}, data_axis, i, float(data_axis[i]))
    along_c = _on_axis({b: value for (a, b), value in known.items() if a == i}, clock_axis, j,
                       float(clock_axis[j]))
    count = max(along_d[0], along_c[0])
    if count == 0:
        return None
    return float(np.mean([value for found, value in (along_d, along_c) if found == count]))


def predict_centre(known, i, j):
    """The bilinear value at the centre of grid cell (i, j): the mean of its known corners (all four
    where all were searched), or None where none is known."""
    corners = [known[(i + a, j + b)] for a in (0, 1) for b in (0, 1) if (i + a, j + b) in known]
    return float(np.mean(corners)) if corners else None


def run_pilot(bench, data_axis, clock_axis, load, folder):
    """Search every grid point in serpentine order and every centre, both edges; the record of it all.

    A point whose reference DUT does not switch is listed with its point; a search that stops with
    SearchError is listed with its message; neither gives a value. A broken deck raises.
    """
    pilot = Pilot(bench, load, folder)
    points = {(i, j): Point(_grid_label(i, j), t, c) for i, t in enumerate(data_axis) for j, c in enumerate(clock_axis)}
    centres = {(i, j): Point(_centre_label(i, j), t, c) for i, t in enumerate(midpoints(data_axis))
               for j, c in enumerate(midpoints(clock_axis))}
    last_i, last_j = len(data_axis) - 1, len(clock_axis) - 1
    ends = [points[(0, 0)], points[(last_i, last_j)]]
    estimate = pilot.estimate_delay(ends)
    pilot.run_history(data_axis[0])
    corners = {(0, 0), (0, last_j), (last_i, 0), (last_i, last_j)}
    record = {"estimate": {label: {"tcq": tcq, "slew": slew} for label, (tcq, slew) in estimate.items()},
              "points": {}, "searches": [], "failures": []}
    values = {edge.name: {} for edge in EDGES}

    def visit(point, predict, check_long=False):
        try:
            delays, fastest, step = pilot.reference(point, check_long)
        except delay.FunctionalFailure as failure:
            record["failures"].append({"point": point.label, "why": str(failure)})
            return
        record["points"][point.label] = {"data_transition": point.data_transition,
                                         "clock_transition": point.clock_transition,
                                         "tcq_long": delays, "fastest_edge": fastest,
                                         "tstep": step, "long_checked": check_long,
                                         "tcq_estimate": pilot.delay_estimate(point)}
        for edge in EDGES:
            found = pilot.search(point, edge, predict(edge, delays[edge.name]))
            found["tcq_long"] = delays[edge.name]
            record["searches"].append(found)
            if found["value"] is not None:
                values[edge.name][point.label] = (found["value"], delays[edge.name])

    known = {edge.name: {} for edge in EDGES}
    for i, j in serpentine(len(data_axis), len(clock_axis)):
        def predict(edge, tcq, i=i, j=j):
            found = predict_grid(known[edge.name], i, j, data_axis, clock_axis)
            return GUESS_SHARE * tcq if found is None else found
        visit(points[(i, j)], predict, (i, j) in corners)
        for edge in EDGES:
            if points[(i, j)].label in values[edge.name]:
                known[edge.name][(i, j)] = values[edge.name][points[(i, j)].label][0]
    for (i, j), centre in centres.items():
        def predict(edge, tcq, i=i, j=j):
            found = predict_centre(known[edge.name], i, j)
            return GUESS_SHARE * tcq if found is None else found
        visit(centre, predict)
    record["cost"] = {key: {"runs": runs, "dut_transients": transients, "core_seconds": seconds, "cpu_seconds": cpu}
                      for key, (runs, transients, seconds, cpu) in pilot.cost.items()}
    record["misses"] = midpoint_misses(data_axis, clock_axis, values)
    return record


def grid_index(label):
    """(i, j) of a grid label d<i>c<j>; anything else is refused."""
    found = re.fullmatch(r"d(\d)c(\d)", label)
    if not found:
        raise ValueError(f"{label!r} is not a grid point label d<i>c<j>")
    return int(found[1]), int(found[2])


def noise_variant(bench, data_axis, clock_axis, load, folder, label, variant):
    """One variant of item 4 at one grid point: the estimate at the grid's two ends, the point's
    reference and both searches, every setup deck of the variant (the history is delay.run_history's
    own deck, the same in every variant); the record, with the cost of its parts."""
    i, j = grid_index(label)
    if not (i < len(data_axis) and j < len(clock_axis)):
        raise ValueError(f"{label} is off the {len(data_axis)} x {len(clock_axis)} grid")
    pilot = Pilot(bench, load, Path(folder) / variant.name, variant)
    ends = [Point(_grid_label(0, 0), data_axis[0], clock_axis[0]),
            Point(_grid_label(len(data_axis) - 1, len(clock_axis) - 1), data_axis[-1], clock_axis[-1])]
    pilot.estimate_delay(ends)
    pilot.run_history(data_axis[0])
    point = Point(label, data_axis[i], clock_axis[j])
    delays, fastest, step = pilot.reference(point)
    # one guess for every variant, no neighbour: the baseline's value would be a better one, but the
    # variants run side by side and a shared rule keeps their searches alike
    searches = [pilot.search(point, edge, GUESS_SHARE * delays[edge.name]) for edge in EDGES]
    return {"variant": variant.name, "options": variant.options, "step_factor": variant.step_factor,
            "shift_share": variant.shift_share,
            "shift": variant.shift_share * bench.thresholds.full_swing(point.clock_transition),
            "point": label, "data_transition": point.data_transition, "clock_transition": point.clock_transition,
            "tcq_long": delays, "fastest_edge": fastest, "tstep": step * variant.step_factor,
            "searches": searches,
            "cost": {key: {"runs": runs, "dut_transients": transients, "core_seconds": seconds, "cpu_seconds": cpu}
                     for key, (runs, transients, seconds, cpu) in pilot.cost.items()}}


def noise_floors(variants):
    """{table: {"values": {variant: value}, "spread", "holds"}} of the variant records of one point;
    a variant whose search failed leaves its table's floor unmeasured (spread None, holds False)."""
    floors = {}
    for edge in EDGES:
        values = {}
        for row in variants:
            found = next(search_ for search_ in row["searches"] if search_["edge"] == edge.name)
            values[row["variant"]] = found["value"]
        if any(value is None for value in values.values()):
            floors[edge.table] = {"values": values, "spread": None, "holds": False}
            continue
        floor = criterion.noise_floor(values.values())
        floors[edge.table] = {"values": values, "spread": floor.spread, "holds": floor.holds}
    return floors


def midpoint_misses(data_axis, clock_axis, values):
    """Per table and centre: bilinear of the four searched corners, the searched centre, miss = bilinear
    - searched (s) and miss / |searched|; a centre with a corner or itself missing is left out."""
    found = {}
    for edge in EDGES:
        table = values[edge.name]
        rows = []
        for i, t in enumerate(midpoints(data_axis)):
            for j, c in enumerate(midpoints(clock_axis)):
                labels = [_grid_label(i + a, j + b) for a in (0, 1) for b in (0, 1)]
                centre = _centre_label(i, j)
                if centre not in table or any(label not in table for label in labels):
                    continue
                grid = np.array([[table[_grid_label(i + a, j + b)][0] for b in (0, 1)] for a in (0, 1)])
                predicted = float(bilinear(data_axis[i:i + 2], clock_axis[j:j + 2], grid, t, c))
                searched = table[centre][0]
                rows.append({"centre": centre, "data_transition": float(t), "clock_transition": float(c),
                             "bilinear": predicted, "searched": searched, "miss": predicted - searched,
                             "share": (predicted - searched) / abs(searched) if searched else math.inf})
        found[edge.table] = rows
    return found


# ---- boundary: the shipped Liberty's template and units, the committed scale, the report

def template_axes(path, name=TEMPLATE):
    """{variable: index} of a shipped lu_table_template, indices in the file's units."""
    text = Path(path).read_text()
    match = re.search(rf"lu_table_template\s*\(\s*{name}\s*\)\s*\{{(.*?)\}}", text, re.S)
    if not match:
        raise ValueError(f"{path}: no lu_table_template {name}")
    variables = [re.search(rf"variable_{n}\s*:\s*(\w+)\s*;", match[1]) for n in (1, 2)]
    if not all(variables):
        raise ValueError(f"{path}: template {name} does not name variable_1 and variable_2")
    index_1, index_2 = template_indices(path, name)
    return {variables[0][1]: index_1, variables[1][1]: index_2}


def committed_scale(report, cell):
    """The corner's transition index scale as the committed characterisation report gives it for a cell."""
    text = Path(report).read_text()
    section = re.search(rf"^## {re.escape(cell)}\s*$(.*?)(?=^## |\Z)", text, re.S | re.M)
    if not section:
        raise ValueError(f"{report}: no section for {cell}")
    found = re.search(r"Transition index scale over the kit's: ([0-9.eE+-]+)\.", section[1])
    if not found:
        raise ValueError(f"{report}: {cell} has no transition index scale")
    return float(found[1])


def uncommitted(paths):
    """Those of paths that differ from HEAD or are not in it, as git says."""
    try:
        done = subprocess.run(["git", "status", "--porcelain", "--", *map(str, paths)], capture_output=True,
                              text=True, check=True)
    except (OSError, subprocess.CalledProcessError):
        return ["(no git)"]
    return [line[3:] for line in done.stdout.splitlines() if line.strip()]


def _ns(value):
    return "" if value is None else f"{value * 1e9:.4f}"


def _grid_table(record, table, data_ns, clock_ns):
    edge = next(edge for edge in EDGES if edge.table == table)
    by_label = {row["point"]: row for row in record["searches"] if row["edge"] == edge.name}
    lines = ["| D transition (ns) \\ CLK transition (ns) | " + " | ".join(f"{c:g}" for c in clock_ns) + " |",
             "|---|" + "---|" * len(clock_ns)]
    for i, t in enumerate(data_ns):
        cells = []
        for j in range(len(clock_ns)):
            row = by_label.get(_grid_label(i, j))
            cells.append("failed" if row is None or row["value"] is None else _ns(row["value"]))
        lines.append(f"| {t:g} | " + " | ".join(cells) + " |")
    return lines


def _shape_lines(searches, near=0.02):
    """What the traces say about the search's premise that the push-out falls with the offset."""
    crossed = [row for row in searches if monotone_faults(row["trace"])[0]]
    rises, close, safest = [], [], {}
    for row in searches:
        settled = sorted((offset, push_out) for offset, _, ok, push_out, _ in row["trace"] if ok and push_out is not None)
        for (_, first), (_, second) in zip(settled, settled[1:]):
            if second > first:
                rises.append(second - first)
                if min(first, second) > near:
                    close.append(f"{row['edge']} {row['point']}")
        if settled:
            safest.setdefault(row["edge"], []).append(max(settled)[1])
    return [f"Shape of the push-out: a pass below a fail in {len(crossed)} traces"
            + (f" ({', '.join(row['edge'] + ' ' + row['point'] for row in crossed)})" if crossed else "")
            + f"; the push-out rises with the offset between neighbouring simulated offsets {len(rises)} times, by at "
            f"most {max(rises, default=0) * 100:.3g}%, "
            + (f"{len(close)} of them where both push-outs are above {near:.0%} ({', '.join(close)})" if close else
               f"never where both push-outs are above {near:.0%}")
            + ". Push-out at the safest offset simulated of each search (short of L): " + "; ".join(f"D {edge} {min(values) * 100:.3g}% to {max(values) * 100:.3g}%"
                                       for edge, values in safest.items()) + ".", ""]


def widened(row):
    """Whether the search had to widen the bracket p0 +- h around its prediction p0."""
    half = search.half_width(row["predicted"])
    return not np.allclose(row["bracket"], [row["predicted"] - half, row["predicted"] + half], rtol=0, atol=1e-15)


def transient_summary(searches):
    """DUT-transients per value of the searches that gave one: mean, least, most, the means over grid
    points and centres, the count widened and the count of values."""
    done = [row for row in searches if row["value"] is not None]
    if not done:
        raise ValueError("no search gave a value")
    counts = np.array([row["transients"] for row in done], float)
    grid = np.array([re.fullmatch(r"d\dc\d", row["point"]) is not None for row in done])
    return {"mean": counts.mean(), "least": int(counts.min()), "most": int(counts.max()),
            "grid": counts[grid].mean() if grid.any() else math.nan,
            "centres": counts[~grid].mean() if (~grid).any() else math.nan,
            "widened": sum(widened(row) for row in done), "values": len(done)}


def _floor_of(noise, corner):
    """{table: measured spread} of a corner's noise record, None per table where not measured."""
    for found in noise:
        if found["run"]["corner"] == corner:
            return {table: floor["spread"] for table, floor in found["floors"].items()}
    return {}


def _comparison_lines(record, before):
    """DUT-transients per value of this pilot against an earlier one, and how far its values moved."""
    new, old = transient_summary(record["searches"]), transient_summary(before["searches"])
    run, earlier = record["run"], before["run"]
    lines = ["## Prediction rule against the scaled rule", "",
             "| prediction | run | commit | DUT-transients per value: mean | least | most | grid points | centres | "
             "brackets widened |", "|---|---|---|---|---|---|---|---|---|"]
    for name, row, where in (("neighbours in the table (this pilot)", new, run),
                             ("neighbour x tcq_long ratio (earlier pilot)", old, earlier)):
        lines.append(f"| {name} | `{where['command']}` | {where['commit']} | {row['mean']:.2f} | {row['least']} | "
                     f"{row['most']} | {row['grid']:.2f} | {row['centres']:.2f} | {row['widened']} of "
                     f"{row['values']} |")
    before_values = {(row["edge"], row["point"]): row["value"] for row in before["searches"]}
    moved, largest = [], {}
    for row in record["searches"]:
        earlier_value = before_values.get((row["edge"], row["point"]))
        if row["value"] is None or earlier_value is None:
            continue
        change = row["value"] - earlier_value
        table = next(edge.table for edge in EDGES if edge.name == row["edge"])
        if abs(change) > abs(largest.get(table, (0.0, ""))[0]) or table not in largest:
            largest[table] = (change, row["point"])
        if abs(change) > search.RESOLUTION:
            moved.append(f"{table} {row['point']} {change * 1e12:+.3f} ps")
    lines += ["", "Goal of issue 10: at most 8 DUT-transients per value (about 15 for plain bisection). Values "
                  "against the earlier pilot, this minus that: "
              + "; ".join(f"{table} at most {abs(change) * 1e12:.3f} ps ({point})"
                          for table, (change, point) in largest.items())
              + (f"; moved by more than the {search.RESOLUTION * 1e12:g} ps resolution: " + "; ".join(moved)
                 if moved else f"; none moved by more than the {search.RESOLUTION * 1e12:g} ps resolution") + ".",
              ""]
    return lines


def _noise_lines(noise):
    lines = ["## Noise floor (issue 10, item 4)", "",
             "At one grid point per corner the whole procedure runs again under each variant: the estimate at the "
             "grid's two ends, the point's long-offset reference and both searches, every setup deck of the variant "
             "(the history is delay.run_history's own deck, the same in all). Prediction in every variant "
             f"{GUESS_SHARE:g} x tcq_long, so the searches start alike. Baseline: ngspice's own tolerances (reltol "
             "1e-3), the edge rule's step. The step is the `.tran` step, which bounds ngspice's largest step; a variant's step is its factor times the "
             "edge rule's step as its own estimate and reference give it, so the halved step is half of its own "
             "rule's, which may differ from the baseline's by the Q slew its decks measured. The "
             f"shifted origin adds {SHIFT_SHARE:g} x the CLK ramp to every source time and to the window. Floor = "
             f"spread (max - min) of the five values, criterion.noise_floor, bound {criterion.NOISE_BOUND * 1e12:g} "
             "ps.", ""]
    for found in noise:
        run = found["run"]
        first = found["variants"][0]
        lines += [f"### {run['corner']}, point {found['point']} (D {first['data_transition'] * 1e9:.5g} ns, CLK "
                  f"{first['clock_transition'] * 1e9:.5g} ns)", "",
                  f"Generated by `{run['command']}` at commit {run['commit']}"
                  + (f" (uncommitted then: {', '.join(run['uncommitted'])})" if run["uncommitted"] else "")
                  + f"; axes the shipped `{TEMPLATE}` times {run['scale']:g} ({run['scale_report']}), Q loaded by "
                  f"{run['load_pf'] * 1e3:g} fF. No mismatch models, so no seed.", "",
                  "| variant | deck change | step (ps) | tcq_long D rise (ns) | tcq_long D fall (ns) | "
                  "rise_constraint (ns) | fall_constraint (ns) | final brackets (ps wide) | DUT-transients | "
                  "core-seconds | CPU seconds |", "|---|---|---|---|---|---|---|---|---|---|---|"]
        for row in found["variants"]:
            change = row["options"] or (f"step x {row['step_factor']:g}" if row["step_factor"] != 1 else
                                        f"origin +{row['shift'] * 1e9:.4g} ns" if row["shift_share"] else "none")
            by_edge = {item["edge"]: item for item in row["searches"]}
            widths = ", ".join("-" if by_edge[edge.name]["value"] is None else
                               f"{(by_edge[edge.name]['final'][1] - by_edge[edge.name]['final'][0]) * 1e12:.2f}"
                               for edge in EDGES)
            spent = {key: sum(part[key] for part in row["cost"].values())
                     for key in ("dut_transients", "core_seconds", "cpu_seconds")}
            lines.append(f"| {row['variant']} | {change} | {row['tstep'] * 1e12:.3f} | "
                         f"{_ns(row['tcq_long']['rise'])} | {_ns(row['tcq_long']['fall'])} | "
                         + " | ".join("failed" if by_edge[edge.name]["value"] is None else
                                      f"{by_edge[edge.name]['value'] * 1e9:.6f}" for edge in EDGES)
                         + f" | {widths} | {spent['dut_transients']} | {spent['core_seconds']:.0f} | "
                         f"{spent['cpu_seconds']:.0f} |")
        lines.append("")
        verdicts = []
        for table, floor in found["floors"].items():
            if floor["spread"] is None:
                verdicts.append(f"{table}: not measured (a variant's search failed), so the corner's checks are "
                                "left out")
            else:
                verdicts.append(f"{table} spread {floor['spread'] * 1e12:.3f} ps, "
                                + ("under" if floor["holds"] else "not under")
                                + f" {criterion.NOISE_BOUND * 1e12:g} ps")
        keep = all(floor["holds"] for floor in found["floors"].values())
        lines += ["Noise floor at " + run["corner"] + ": " + "; ".join(verdicts) + ". "
                  + ("The corner's checks stay." if keep else
                     "The corner's checks are left out, listed with this floor.")
                  + " Each value is the passing end of a final bracket under 1 ps wide; the variants' searches "
                  "start from one prediction and run along nearly the same offsets, so their ends differ by where "
                  "the push-out's edge moved, not by where a 1 ps bracket happened to fall.", ""]
    return lines


def write_report(path, record, rewritten=None, noise=(), before=None):
    run = record["run"]
    data_ns, clock_ns = run["data_axis_ns"], run["clock_axis_ns"]
    cost = record["cost"]
    total = {key: sum(part[key] for part in cost.values())
             for key in ("runs", "dut_transients", "core_seconds", "cpu_seconds")}
    searches = record["searches"]
    done = [row for row in searches if row["value"] is not None]
    estimate = ", ".join(f"{label} {values['tcq'] * 1e9:.4g} ns" for label, values in record["estimate"].items())
    floors = _floor_of(noise, run["corner"])
    lines = [
        f"# Setup pilot: {run['cell']} D {TIMING_TYPE} CLK at {run['corner']}", "",
        f"Generated by `{run['command']}` at commit {run['commit']}"
        + (f" (uncommitted then: {', '.join(run['uncommitted'])})" if run["uncommitted"] else "")
        + (f"; this text written again from its record by `{rewritten}`" if rewritten else "")
        + "; do not edit by hand. No mismatch models, so no seed. "
        f"Runs: {total['runs']} ngspice decks, {total['dut_transients']} DUT-transients, "
        f"{total['core_seconds']:.0f} core-seconds, one ngspice process at a time."
        + ("".join(f" Noise floor at {found['run']['corner']}: `{found['run']['command']}` at commit "
                   f"{found['run']['commit']}." for found in noise))
        + (f" Compared with the pilot `{before['run']['command']}` at commit {before['run']['commit']}."
           if before else ""), "",
        f"Axes: the shipped `{TEMPLATE}` of {run['template_liberty']} (index_1 = {run['variable_1']}, D; "
        f"index_2 = {run['variable_2']}, CLK) times the corner's transition index scale {run['scale']:g} of "
        f"{run['scale_report']}. Q loaded by {run['load_pf'] * 1e3:g} fF, the cell's first load index (the shipped "
        "tables do not say what load their constraints were measured with), Q_N open, RESET_B high. "
        f"Thresholds from {run['conventions']}: {run['thresholds']}.", "",
        "Method: offset = CLK at its threshold minus D at its threshold, larger is safer. Before the clock CLK is "
        "low, D has stood at the old value and Q holds it; every node is preset from a history run of that state "
        "(delay.run_history: CLK falls, D stays, the cell settles), since a bare preset of the storage nodes moved a "
        "low-supply delay by several percent. A DUT passes where Q ends at the new value and CLK->Q (last crossing) "
        f"is at most {criterion.PUSH_OUT:.0%} above tcq_long, the same DUT's delay at the long offset "
        f"L = (D ramp + CLK ramp)/2 + {LONG_DELAYS} x tcq_est, tcq_est being {ESTIMATE_MARGIN:g} x the delay "
        f"estimated at the grid's two ends ({estimate}) interpolated in CLK transition; at the grid's four corners a "
        f"second DUT at 2 L agreed within {REFERENCE_AGREE:.1%}. A search deck's window closes "
        f"{SEARCH_WINDOW:g} x tcq_long + {SETTLE_EDGES} Q slews after the clock. Search: search.find_constraint, resolution "
        f"{search.RESOLUTION * 1e12:g} ps, the value is the passing end. Prediction (grid points in serpentine "
        f"order, then the centres): the first grid point {GUESS_SHARE:g} x tcq_long; each next grid point from its "
        "neighbours in the table, linear in the transition through the two nearest known neighbours along an "
        "axis, else one neighbour's value unscaled, the axis with two before the axis with one and the mean where "
        "both axes have as many (predict_grid); each centre the bilinear value, the mean, of its four corners "
        "unscaled (predict_centre). Time step: the delay decks' edge rule, "
        f"1/{delay.STEPS_PER_EDGE} of the fastest of D's and CLK's transitions and Q's slew in the point's "
        "reference, one step for every deck of a point; no absolute cap (the rule's step is below the least "
        "candidate cap of delay.choose_step everywhere). Core-seconds are the pool's count, each ngspice run's "
        "wall time; the CPU seconds of ngspice (getrusage of the children) are given beside them, since a shared "
        "core makes the two differ.", ""]
    for table in ("rise_constraint", "fall_constraint"):
        edge = next(edge for edge in EDGES if edge.table == table)
        lines += [f"## {table} (D {edge.name}), ns", ""]
        lines += _grid_table(record, table, data_ns, clock_ns)
        lines += ["", f"Centres of {table}: bilinear of the four grid values against the searched value "
                      f"(miss = bilinear - searched; bound of issue 10: miss + 2 x resolution + 2 x noise floor <= "
                      f"{criterion.ERROR_BOUND * 1e12:g} ps).", "",
                  "| centre | D (ns) | CLK (ns) | searched (ns) | bilinear (ns) | miss (ps) | miss (%) |",
                  "|---|---|---|---|---|---|---|"]
        rows = record["misses"][table]
        for row in rows:
            lines.append(f"| {row['centre']} | {row['data_transition'] * 1e9:.5g} | "
                         f"{row['clock_transition'] * 1e9:.5g} | {_ns(row['searched'])} | {_ns(row['bilinear'])} | "
                         f"{row['miss'] * 1e12:.1f} | {row['share'] * 100:.2f} |")
        if rows:
            worst = max(rows, key=lambda row: abs(row["miss"]))
            relative = max(rows, key=lambda row: abs(row["share"]))
            # an unmeasured noise floor is taken as nought, the budget at its most lenient, and said so
            floor = floors.get(table)
            holding = sum(criterion.budget(abs(row["miss"]), search.RESOLUTION, floor or 0.0).holds for row in rows)
            lines += ["", f"Worst midpoint miss of {table}: {worst['miss'] * 1e12:.1f} ps "
                          f"({worst['share'] * 100:.2f}%) at {worst['centre']}, the largest share "
                          f"{relative['share'] * 100:.2f}% ({relative['miss'] * 1e12:.1f} ps) at {relative['centre']}; "
                          f"centres compared: {len(rows)} of 9; "
                          f"the error budget holds at {holding} of them with the noise floor "
                          + (f"measured at {run['corner']} ({floor * 1e12:.3f} ps, below)." if floor is not None
                             else "not measured, taken as nought."), ""]
        else:
            lines += ["", f"No centre of {table} could be compared.", ""]
    lines += ["## Long-offset references", "",
              "| point | D (ns) | CLK (ns) | tcq_long D rise (ns) | tcq_long D fall (ns) | tcq_est (ns) | "
              "fastest edge (ns) | step (ps) | 2 L checked |", "|---|---|---|---|---|---|---|---|---|"]
    for label, point in record["points"].items():
        lines.append(f"| {label} | {point['data_transition'] * 1e9:.5g} | {point['clock_transition'] * 1e9:.5g} | "
                     f"{_ns(point['tcq_long']['rise'])} | {_ns(point['tcq_long']['fall'])} | "
                     f"{_ns(point['tcq_estimate'])} | {_ns(point['fastest_edge'])} | {point['tstep'] * 1e12:.2f} | "
                     f"{'yes' if point['long_checked'] else 'no'} |")
    lines += ["", "## Cost per constraint value", "",
              "| table | point | tcq_long (ns) | predicted (ns) | value (ns) | evaluate calls | DUT-transients | "
              "core-seconds | pass below a fail | largest push-out rise with offset |",
              "|---|---|---|---|---|---|---|---|---|---|"]
    for row in searches:
        crossed, rise = monotone_faults(row["trace"])
        table = next(edge.table for edge in EDGES if edge.name == row["edge"])
        rise_text = "none" if rise is None or rise[0] <= 0 else \
            f"{rise[0] * 100:.3g}% ({rise[1] * 1e9:.4f} to {rise[2] * 1e9:.4f} ns)"
        lines.append(f"| {table} | {row['point']} | {row['tcq_long'] * 1e9:.4f} | {_ns(row['predicted'])} | "
                     f"{_ns(row['value']) or 'failed'} | {row['calls'] if row['calls'] is not None else '-'} | "
                     f"{row['transients']} | {row['core_seconds']:.1f} | {'yes' if crossed else 'no'} | {rise_text} |")
    if done:
        summary = transient_summary(searches)
        lines += ["", f"DUT-transients per value: mean {summary['mean']:.2f}, least {summary['least']}, most "
                      f"{summary['most']} over {summary['values']} values (grid points {summary['grid']:.2f}, centres "
                      f"{summary['centres']:.2f}; the goal of issue 10 is 8). The bracket around the prediction had "
                      f"to be widened for {summary['widened']} of {summary['values']} values.", ""]
        lines += _shape_lines(done)
    lines += ["| part | decks | DUT-transients | core-seconds | CPU seconds of ngspice |", "|---|---|---|---|---|"]
    for key, part in list(cost.items()) + [("total", total)]:
        lines.append(f"| {key} | {part['runs']} | {part['dut_transients']} | {part['core_seconds']:.0f} | "
                     f"{part['cpu_seconds']:.0f} |")
    failed = [row for row in searches if row["value"] is None]
    lines += ["", "Functional failures: " + ("; ".join(f"{item['point']}: {item['why']}" for item in record["failures"])
                                         or "none") + ".",
              "Searches that failed: " + ("; ".join(f"{row['point']} {row['edge']}: {row['error']}" for row in failed)
                                        or "none") + ".",
              "Not run: hold_rising, the other side states (RESET_B low, Q_N loaded), "
              + ("" if noise else "noise variants (item 4), ")
              + "the independent check (item 6), any refinement of the axes, the pilot at other corners and loads"
              + (", the noise floor at other points and corners than those below" if noise else "") + ".", ""]
    if before:
        lines += _comparison_lines(record, before)
    if noise:
        lines += _noise_lines(noise)
    Path(path).parent.mkdir(parents=True, exist_ok=True)
    Path(path).write_text("\n".join(lines))
    return Path(path)


def _prepare(cell, corner_name, netlists):
    """Axes (SI), load, thresholds and the run's description of one cell at one corner, from the shipped
    Liberty's template and the corner's committed scale; the boundary where ns and pF become SI."""
    target = corner_by_name(corner_name)
    conventions = read_conventions(shipped_liberty(target))
    units = conventions.units
    template_path = shipped_liberty(corner_by_name(TEMPLATE_CORNER))
    axes = template_axes(template_path)
    if set(axes) != {"constrained_pin_transition", "related_pin_transition"}:
        raise ValueError(f"{template_path}: {TEMPLATE} is indexed by {', '.join(axes)}")
    report_path = Path("reports") / f"char-{corner_name}.md"
    scale = committed_scale(report_path, cell)
    data_axis = units.to_si("time", axes["constrained_pin_transition"] * scale)
    clock_axis = units.to_si("time", axes["related_pin_transition"] * scale)
    load = units.to_si("capacitance", load_index(template_path, cell)[LOAD_INDEX])
    thresholds = thresholds_of(conventions)
    names = list(axes)
    own = [Path(__file__), spice.DECKS / "setup_hold.sp"]
    run = {"commit": commit(), "uncommitted": uncommitted(own), "cell": cell, "corner": corner_name,
           "template_liberty": template_path.name, "variable_1": names[0], "variable_2": names[1], "scale": scale,
           "scale_report": str(report_path), "data_axis_ns": list(units.from_si("time", data_axis)),
           "clock_axis_ns": list(units.from_si("time", clock_axis)), "load_pf": units.from_si("capacitance", load),
           "conventions": Path(conventions.path).name,
           "thresholds": (f"delay {thresholds.input_rise:.0%}, slew {thresholds.slew_low:.0%}-"
                          f"{thresholds.slew_high:.0%}, derate {thresholds.derate:g}")}
    return target, thresholds, data_axis, clock_axis, load, Path(netlists, f"{cell}.spice").resolve(), run


def _noise_job(job):
    """One variant in a worker process of its own, so that its CPU seconds (getrusage of the children)
    are its own."""
    cell, corner_name, netlists, folder, label, variant = job
    target, thresholds, data_axis, clock_axis, load, netlist, _ = _prepare(cell, corner_name, netlists)
    bench = delay.Bench(cell, target, netlist, thresholds, Path(folder) / variant.name, Pool(1))
    return noise_variant(bench, data_axis, clock_axis, load, folder, label, variant)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m belowrail.char.constraint")
    parser.add_argument("--pilot", action="store_true", help="search the grid and its centres of one corner")
    parser.add_argument("--noise", action="store_true", help="item 4's variants at one grid point of one corner")
    parser.add_argument("--point", default=NOISE_POINT, help="grid point of --noise")
    parser.add_argument("--jobs", type=int, default=1, help="variants of --noise run side by side")
    parser.add_argument("--cell", default="sg13g2_dfrbp_1")
    parser.add_argument("--corner", default="tt_0p60V_m40C")
    parser.add_argument("--netlists", default="build/extracted")
    parser.add_argument("--build", default="build/char/constraint")
    parser.add_argument("--report", default="reports/constraint-pilot.md")
    parser.add_argument("--from-record", default="", help="write the report again from a pilot.json, no runs")
    parser.add_argument("--noise-record", action="append", default=[], help="a noise.json for --from-record")
    parser.add_argument("--before", default="", help="an earlier pilot.json to compare with, for --from-record")
    arguments = parser.parse_args(argv)
    if arguments.from_record:
        record = json.loads(Path(arguments.from_record).read_text())
        noise = [json.loads(Path(path).read_text()) for path in arguments.noise_record]
        before = json.loads(Path(arguments.before).read_text()) if arguments.before else None
        rewritten = ("python -m belowrail.char.constraint --from-record " + arguments.from_record
                     + "".join(f" --noise-record {path}" for path in arguments.noise_record)
                     + (f" --before {arguments.before}" if arguments.before else "")
                     + f" --report {arguments.report}` at commit `{commit()}")
        print(f"wrote {write_report(arguments.report, record, rewritten, noise, before)}")
        return 0
    if arguments.pilot == arguments.noise:
        parser.error("one of --pilot, --noise or --from-record")
    if arguments.jobs < 1:
        parser.error(f"--jobs {arguments.jobs} is not a count of processes")
    target, thresholds, data_axis, clock_axis, load, netlist, run = _prepare(arguments.cell, arguments.corner,
                                                                             arguments.netlists)
    folder = Path(arguments.build).resolve() / arguments.corner / arguments.cell
    if arguments.noise:
        grid_index(arguments.point)
        run["command"] = (f"python -m belowrail.char.constraint --noise --cell {arguments.cell} --corner "
                          f"{arguments.corner} --point {arguments.point} --jobs {arguments.jobs}")
        jobs = [(arguments.cell, arguments.corner, arguments.netlists, str(folder / "noise" / arguments.point),
                 arguments.point, variant) for variant in VARIANTS]
        with ProcessPoolExecutor(max_workers=arguments.jobs) as executor:
            variants = list(executor.map(_noise_job, jobs))
        record = {"run": run, "point": arguments.point, "variants": variants, "floors": noise_floors(variants)}
        path = folder / "noise" / arguments.point / "noise.json"
        path.parent.mkdir(parents=True, exist_ok=True)
        path.write_text(json.dumps(record, indent=1) + "\n")
        print(f"wrote {path}")
        for table, floor in record["floors"].items():
            spread = "not measured" if floor["spread"] is None else f"{floor['spread'] * 1e12:.3f} ps"
            print(f"{arguments.corner} {arguments.point} {table}: spread {spread}, "
                  f"{'under' if floor['holds'] else 'not under'} {criterion.NOISE_BOUND * 1e12:g} ps")
        return 0 if all(floor["spread"] is not None for floor in record["floors"].values()) else 1
    # every evaluate() is one deck and waits for it, so the pool never has more than one to run
    bench = delay.Bench(arguments.cell, target, netlist, thresholds, folder, Pool(1))
    run["command"] = (f"python -m belowrail.char.constraint --pilot --cell {arguments.cell} --corner "
                      f"{arguments.corner} --report {arguments.report}")
    record = run_pilot(bench, data_axis, clock_axis, load, folder)
    record["run"] = run
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "pilot.json").write_text(json.dumps(record, indent=1) + "\n")
    print(f"wrote {folder / 'pilot.json'}")
    print(f"wrote {write_report(arguments.report, record)}")
    failed = record["failures"] or [row for row in record["searches"] if row["value"] is None]
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
