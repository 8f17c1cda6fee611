"""Timing checks of a flip-flop by search, refined against the error budget (doc/characterisation.rst)."""
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass, replace
import itertools
import math
import numbers
from pathlib import Path
import re
import threading

import numpy as np

from . import criterion, delay, search, spice
from .search import predict_grid, serpentine
from .tables import bilinear

# long offset: several clock-to-output delays past both half ramps, so that the master has settled
LONG_DELAYS = 2
# a delay estimate from two points and a coarse step is taken half again, as delay._estimator does
ESTIMATE_MARGIN = 1.5
# search window: push-outs up to 50% are still timed, and Q has ten of its edges to settle
SEARCH_WINDOW = 1.5
SETTLE_EDGES = 10
# a reference runs again at its own edges' step only where that is more than this share finer
STEP_SLACK = 0.05
# the reference's first run and one again at its own edges' step
REFERENCE_RUNS = 2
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
# Noise floor's point: an inner point of the grid (all four neighbours in the table), and of the two
# inner diagonal points the one with the slower D and CLK ramps, where a tolerance or a step moves a
# threshold crossing furthest in time (the same voltage error over a slower slope)
NOISE_POINT = "d2c2"
# digits of a time in a deck: the search resolves 1 ps, and its offsets sit on times of up to 1e-6 s
TIME_FORMAT = ".12e"
# a ramp that starts this share of the ramp before it ends is taken as starting at its end (float rounding)
OVERLAP_ROUNDING = 1e-9
# the shipped templates whose axes the checks take
TEMPLATE = "CONSTRAINT_4x4"
PULSE_TEMPLATE = "mpw_CONSTRAINT_4x4"

# A table's cap, in searched values and judged pairs together, from the plan's bound of 20 core-hours
# a release batch. At tt_0p60V_m40C a pair takes 3 DUT-transients, a search about 7, and a
# DUT-transient about a core-second, so an item costs about 4 core-seconds (probes of setup and hold
# there). Six 2-D tables of 2,000 items are about 48,000 core-seconds, which with the corner's delay
# arcs and pulse widths (about 12,000) keeps a batch of that one corner within 72,000. A table that
# would pass the cap is left out with its worst failed verdict.
MAX_JUDGED = 2000
# A new point whose pair failed is searched from the failing side's offset, v + d or v - d, over a
# bracket this many d wide: at tt_0p60V_m40C the first passes' misses ran to about 120 ps, which this
# covers after one widening by search.BRACKET_GROWTH (4 d is 36 ps there, 144 ps after a widening),
# where the search's own share of a value of several ns would start a bracket of ns.
FAILED_WIDTH = 4
# The search's bracket half-width is at least this share of the point's long-offset delay. search.py's
# 25 ps floor suits typ_1p20V_25C, where the delays are 0.2 to 0.6 ns, but at tt_0p60V_m40C hold of D
# falling went from 0.07 ns at (0.26 ns, 0.26 ns) to more than 1.67 ns at (0.26 ns, 7.28 ns), beyond
# three widenings of 25 ps, and the table was left out for a bracket that never verified. A fortieth
# keeps the floor at 25 ps wherever the delay is under 1 ns.
FLOOR_SHARE = 1 / 40


@dataclass(frozen=True)
class Variant:
    """A noise-floor variant of every deck of a point: an .option line, a factor on the point's time
    step (the .tran step, which bounds ngspice's largest step), and a shift of the time origin,
    shift_share x the point's related ramp added to every source time and to the window."""
    name: str
    options: str = ""
    step_factor: float = 1.0
    shift_share: float = 0.0

    def __post_init__(self):
        if not re.fullmatch(r"[a-z][a-z0-9_]*", self.name):
            raise ValueError(f"variant name {self.name!r} is not a lower-case folder name")
        if self.options and not re.fullmatch(r"\.options?(\s+\w+=[-+.\w]+)+", self.options):
            raise ValueError(f"variant {self.name}: {self.options!r} is not an .option line")
        for what, value in (("step factor", self.step_factor), ("shift share", self.shift_share)):
            if isinstance(value, bool) or not isinstance(value, numbers.Real) or not math.isfinite(value):
                raise ValueError(f"variant {self.name}: {what} {value!r} is not a number")
        if not 0 < self.step_factor <= 1 or self.shift_share < 0:
            raise ValueError(f"variant {self.name}: step factor {self.step_factor!r} must be in (0, 1] and shift "
                             f"share {self.shift_share!r} not negative")


# the product's decks: ngspice's own tolerances (reltol 1e-3), the edge rule's step, no shift
BASELINE = Variant("baseline")
# 0.37 of the related ramp is no round share of any step or ramp, so that no edge of a shifted deck
# falls on a time point it fell on before
SHIFT_SHARE = 0.37
VARIANTS = (BASELINE, Variant("reltol_1e_4", ".option reltol=1e-4"), Variant("reltol_1e_5", ".option reltol=1e-5"),
            Variant("step_half", step_factor=0.5), Variant("shift_0p37", shift_share=SHIFT_SHARE))


def grid_index(label):
    """(i, j) of a grid label d<i>c<j>; anything else is refused."""
    found = re.fullmatch(r"d(\d)c(\d)", label)
    if not found:
        raise ValueError(f"{label!r} is not a grid point label d<i>c<j>")
    return int(found[1]), int(found[2])


def threshold_share(thresholds, rising):
    """Share of a rail-to-rail ramp after which the input crosses its delay threshold."""
    return thresholds.input_rise if rising else 1 - thresholds.input_fall


def point_step(tcq, edge_time):
    """tstep = min(tcq / STEPS_PER_ESTIMATE, edge / STEPS_PER_EDGE), the delay decks' rule."""
    return min(tcq / delay.STEPS_PER_ESTIMATE, edge_time / delay.STEPS_PER_EDGE)


def lead_of(delay_estimate):
    return max(LEAD_SHARE * delay_estimate, LEAD_FLOOR)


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


def template_axes(path, name):
    """{variable: index} of a shipped lu_table_template in the file's units, variable_1 first."""
    text = Path(path).read_text()
    match = re.search(rf"lu_table_template\s*\(\s*{re.escape(name)}\s*\)\s*\{{(.*?)\}}", text, re.S)
    if not match:
        raise ValueError(f"{path}: no lu_table_template {name}")
    axes = {}
    for n in (1, 2, 3):
        variable = re.search(rf"variable_{n}\s*:\s*(\w+)\s*;", match[1])
        index = re.search(rf'index_{n}\s*\(\s*"([^"]*)"\s*\)', match[1])
        if variable is None and index is None:
            break
        if variable is None or index is None:
            raise ValueError(f"{path}: template {name} gives " + ("index" if variable is None else "variable")
                             + f"_{n} without the other")
        try:
            axes[variable[1]] = [float(value) for value in index[1].split(",")]
        except ValueError:
            raise ValueError(f"{path}: template {name}: index_{n} is not a list of numbers") from None
    if not axes:
        raise ValueError(f"{path}: template {name} names no variable")
    return axes


@dataclass(frozen=True)
class Edge:
    """One input edge of a DUT: pin, level after it, and its crossing: the anchor T, T - x or T + x."""
    pin: str
    to: int
    at: str

    def crossing(self, anchor, offset):
        return anchor + {"anchor": 0.0, "before": -offset, "after": offset}[self.at]


@dataclass(frozen=True)
class Case:
    """One DUT of a table. levels: (CLK, D, RESET_B) before any edge; state: (q, master) before any
    edge, from the history where RESET_B is high; expected: Q's level at the end; moves: Q is timed
    (else held); trigger: (pin, rising) of the edge that Q is timed from."""
    name: str
    levels: tuple
    state: tuple
    edges: tuple
    expected: int
    moves: bool
    trigger: tuple

    def level(self, pin):
        return dict(zip(("CLK", "D", "RESET_B"), self.levels))[pin]

    @property
    def levels_text(self):
        """'CLK high, D low': the clock and data levels the DUT starts from."""
        return ", ".join(f"{pin} {'high' if self.level(pin) else 'low'}" for pin in ("CLK", "D"))


@dataclass(frozen=True)
class Kind:
    """One table of one timing group: pin, related pin, timing_type, table name, its cases. reference:
    the kind whose long-offset delay scales a held case's window (removal: recovery)."""
    name: str
    pin: str
    related_pin: str
    timing_type: str
    table: str
    cases: tuple
    reference: str = None

    @property
    def one_d(self):
        return self.timing_type == "min_pulse_width"

    def transition_of(self, edge, constrained, related):
        return constrained if edge.pin == self.pin else related


def _clk_rise():
    return Edge("CLK", 1, "anchor")


def _kinds():
    """Every table of the cell's checks. Its offset x, larger being safer, runs between the threshold
    crossings of two edges:

        setup_rising      x = t(CLK rises) - t(D moves)          Q takes D's new value
        hold_rising       x = t(D moves back) - t(CLK rises)     Q keeps D's value before the move
        recovery_rising   x = t(CLK rises) - t(RESET_B rises)    Q takes D (1) at the clock
        removal_rising    x = t(RESET_B rises) - t(CLK rises)    Q stays cleared (0), a held output
        min_pulse_width   x = width of a CLK high or low pulse, or of a RESET_B low pulse
    """
    kinds = []
    for table, old, new in (("rise_constraint", 0, 1), ("fall_constraint", 1, 0)):
        kinds.append(Kind(f"setup_{table[:4]}", "D", "CLK", "setup_rising", table, (
            Case("d", (0, old, 1), (old, old), (_clk_rise(), Edge("D", new, "before")), new, True, ("CLK", True)),)))
    for table, old, new in (("rise_constraint", 0, 1), ("fall_constraint", 1, 0)):
        # D moves from old to new after the clock; Q must take old, so it starts at new
        kinds.append(Kind(f"hold_{table[:4]}", "D", "CLK", "hold_rising", table, (
            Case("d", (0, old, 1), (new, old), (_clk_rise(), Edge("D", new, "after")), old, True, ("CLK", True)),)))
    kinds.append(Kind("recovery_rise", "RESET_B", "CLK", "recovery_rising", "rise_constraint", (
        Case("r", (0, 1, 0), None, (_clk_rise(), Edge("RESET_B", 1, "before")), 1, True, ("CLK", True)),)))
    kinds.append(Kind("removal_rise", "RESET_B", "CLK", "removal_rising", "rise_constraint", (
        Case("r", (0, 1, 0), None, (_clk_rise(), Edge("RESET_B", 1, "after")), 0, False, ("CLK", True)),),
        reference="recovery_rise"))
    # CLK high pulse: the master holds D already, Q the other value; the slave must take it
    kinds.append(Kind("pulse_clk_high", "CLK", "CLK", "min_pulse_width", "rise_constraint", tuple(
        Case(f"q{way}", (0, new, 1), (1 - new, new), (Edge("CLK", 1, "anchor"), Edge("CLK", 0, "after")), new,
             True, ("CLK", True)) for way, new in (("r", 1), ("f", 0)))))
    # CLK low pulse: the slave shows the old value; the master must take D before CLK rises again
    kinds.append(Kind("pulse_clk_low", "CLK", "CLK", "min_pulse_width", "fall_constraint", tuple(
        Case(f"q{way}", (1, new, 1), (1 - new, 1 - new), (Edge("CLK", 0, "anchor"), Edge("CLK", 1, "after")), new,
             True, ("CLK", True)) for way, new in (("r", 1), ("f", 0)))))
    # RESET_B low pulse: Q stored at 1 in every CLK and D state, since STA applies the one written width
    # whatever the clock does. With CLK low the master follows D and only the slave must clear; with CLK
    # high the master holds the 1 and must clear as well. The table is the widest state's width.
    kinds.append(Kind("pulse_reset_low", "RESET_B", "RESET_B", "min_pulse_width", "fall_constraint", tuple(
        Case(f"c{clock}d{data}", (clock, data, 1), (1, 1 if clock else data),
             (Edge("RESET_B", 0, "anchor"), Edge("RESET_B", 1, "after")), 0, True, ("RESET_B", False))
        for clock, data in ((0, 1), (0, 0), (1, 0), (1, 1)))))
    return {kind.name: kind for kind in kinds}


KINDS = _kinds()
PINS = ("CLK", "D", "RESET_B")


def history_group():
    """One delay.Group whose presets list every history state of the checks, for delay.run_history."""
    states = sorted({case.state + (case.level("CLK"), case.level("D")) for kind in KINDS.values()
                     for case in kind.cases if case.state is not None})
    presets = tuple((f"xs{n}", q, master, f"qs{n}", f"qns{n}", clock, data)
                    for n, (q, master, clock, data) in enumerate(states))
    return delay.Group("checks", "check", "CLK", {}, {}, (delay.Side("", {}, presets),))


GROUP = history_group()


@dataclass(frozen=True)
class Point:
    """A point of a table: constrained and related pin transitions (s); label names it in decks."""
    label: str
    constrained: float
    related: float


@dataclass(frozen=True)
class Dut:
    name: str
    case: Case
    offset: float


def pwl(initial, ramps):
    """PWL points (t, level) of one pin: the initial level, then each ramp (start, end, level after) in the
    order given, each from the level the one before reached. A ramp may not start before the one before
    it ended: a pulse narrower than its edges is a triangle that never reaches the rail, not a pulse of
    its transition. A start within OVERLAP_ROUNDING of that ramp's length before its end is the rounding
    of a pulse exactly one full ramp wide, and starts at that end."""
    if isinstance(initial, bool) or initial not in (0, 1):
        raise ValueError(f"initial level {initial!r} is not 0 or 1")
    points = [(0.0, float(initial))]
    for ramp in ramps:
        try:
            start, end, level = ramp
        except (TypeError, ValueError):
            raise ValueError(f"ramp {ramp!r} is not (start, end, level)") from None
        for value in (start, end):
            if isinstance(value, bool) or not isinstance(value, (int, float)):
                raise ValueError(f"ramp {ramp!r}: {value!r} is not a time")
            if not math.isfinite(value):
                raise ValueError(f"ramp {start!r} .. {end!r} is not a ramp after time 0")
        if isinstance(level, bool) or level not in (0, 1):
            raise ValueError(f"ramp {ramp!r}: level {level!r} is not 0 or 1")
        if not end > start > 0:
            raise ValueError(f"ramp {start!r} .. {end!r} is not a ramp after time 0")
        last_t, last_v = points[-1]
        if start < last_t:
            length = last_t - points[-2][0] if len(points) > 1 else 0.0
            if last_t - start > OVERLAP_ROUNDING * length:
                raise ValueError(f"ramp {start!r} .. {end!r} starts before the ramp before it ends at {last_t!r}: "
                                 "a pulse narrower than its full ramp never reaches the rail")
            start = last_t
        points += [(float(start), last_v), (float(end), float(level))]
    return points


def dut_ramps(kind, case, point, offset, anchor, thresholds):
    """{pin: (initial level, [(start, end, level after)])} of one DUT, its edges crossing their
    thresholds at the anchor, anchor - offset or anchor + offset."""
    found = {pin: (case.level(pin), []) for pin in PINS}
    for edge in case.edges:
        transition = kind.transition_of(edge, point.constrained, point.related)
        ramp = thresholds.full_swing(transition)
        start = edge.crossing(anchor, offset) - threshold_share(thresholds, bool(edge.to)) * ramp
        found[edge.pin][1].append((start, start + ramp, edge.to))
    return found


def least_offset(kind, point, thresholds):
    """The least offset a DUT of the kind may take at the point: for a pulse width, the width at which
    the first ramp has reached its rail as the second leaves it, (1 - s1) R + s2 R with R the full ramp
    of the constrained transition and s the share of each ramp before its threshold (R at 50%). A
    narrower pulse is a triangle that never reaches the supply, not a pulse of that transition. None
    for the other kinds, whose offsets may take any sign."""
    if not kind.one_d:
        return None
    first, second = kind.cases[0].edges
    ramp = thresholds.full_swing(point.constrained)
    return (1 - threshold_share(thresholds, bool(first.to))) * ramp + threshold_share(thresholds, bool(second.to)) * ramp


def trigger_time(kind, case, point, offset, anchor, thresholds):
    """Threshold crossing of the edge that Q is timed from."""
    pin, rising = case.trigger
    edge = next(edge for edge in case.edges if edge.pin == pin and bool(edge.to) == rising)
    return edge.crossing(anchor, offset)


@dataclass(frozen=True)
class Setting:
    """What every check deck of one cell at one corner shares (SI)."""
    cell: str
    corner: str
    vdd: float
    header: str
    netlist: str
    ports: tuple
    thresholds: delay.Thresholds
    load: float
    preset: object
    variant: object = BASELINE


def setting_of(bench, load):
    def preset(name, case):
        # Q_N is left open; a cell without Q_N has no node to preset there
        q_node, qn_node = f"q_{name}", (f"qn_{name}" if "Q_N" in bench.ports else None)
        if case.state is None:
            # RESET_B low clears both latches; the deck's lead lets the other nodes follow the clear
            return bench.flop.preset(f"x{name}", 0, 0, q_node, qn_node)
        q, master = case.state
        return delay._preset(bench, GROUP, (f"x{name}", q, master, q_node, qn_node, case.level("CLK"),
                                            case.level("D")))
    return Setting(bench.cell, bench.corner.name, bench.corner.vdd, bench.header.rstrip(), str(bench.netlist),
                   tuple(bench.ports), bench.thresholds, load, preset)


def _time(value):
    return format(value, TIME_FORMAT)


def _level(value):
    return f"{{{value:g}*vdd}}"


def _wiring(setting, name):
    nodes = {"CLK": f"clk_{name}", "D": f"d_{name}", "RESET_B": f"rb_{name}", "VDD": "vdd", "VSS": "vss",
             "Q": f"q_{name}", "Q_N": f"qn_{name}"}
    unknown = [port for port in setting.ports if port not in nodes]
    if unknown:
        raise spice.SpiceError(f"{setting.cell}: port(s) {', '.join(unknown)} have no node in the check deck")
    return " ".join(nodes[port] for port in setting.ports)


def render(setting, kind, duts, point, lead, after, tstep, slew=False):
    """The check deck of a list of DUTs of one kind at one point: (deck, tstop, t_final).

    The anchor is placed so that the earliest ramp of any DUT starts `lead` after time 0 (plus the
    variant's shift); the window closes `after` past the latest ramp end or trigger of any DUT."""
    names = [dut.name for dut in duts]
    if not duts or len(set(names)) != len(names):
        raise ValueError(f"DUT names empty or repeated: {names}")
    for name, value in (("lead", lead), ("window", after), ("step", tstep)):
        if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value) or value <= 0:
            raise ValueError(f"{name} {value!r} is not a positive time")
    limits = setting.thresholds
    least = least_offset(kind, point, limits)
    narrow = [dut for dut in duts if least is not None and dut.offset < least * (1 - OVERLAP_ROUNDING)]
    if narrow:
        raise ValueError(f"{narrow[0].name}: a pulse {narrow[0].offset:.6g} s wide is below its full ramp, "
                         f"{least:.6g} s at {point.constrained:.6g} s transition: it never reaches the rail")
    variant = setting.variant
    shift = variant.shift_share * limits.full_swing(point.related)
    tstep = tstep * variant.step_factor
    earliest = min(start for dut in duts for _, ramps in dut_ramps(kind, dut.case, point, dut.offset, 0.0,
                                                                      limits).values() for start, _, _ in ramps)
    anchor = lead + shift - earliest
    latest = max([end for dut in duts for _, ramps in dut_ramps(kind, dut.case, point, dut.offset, anchor,
                                                                  limits).values() for _, end, _ in ramps]
                 + [trigger_time(kind, dut.case, point, dut.offset, anchor, limits) for dut in duts])
    tstop = latest + after
    t_final = tstop - 2 * tstep
    blocks, measures, ic = [], [], []
    for dut in duts:
        name, case = dut.name, dut.case
        ramps = dut_ramps(kind, case, point, dut.offset, anchor, limits)
        blocks.append(f"* {name}: {kind.timing_type} {kind.table} case {case.name}, offset "
                      f"{dut.offset:{TIME_FORMAT}} s")
        for pin, node in (("CLK", "clk"), ("D", "d"), ("RESET_B", "rb")):
            initial, edges = ramps[pin]
            points = pwl(initial, edges)
            text = " ".join(f"{_time(t)} {_level(v)}" for t, v in points)
            blocks.append(f"v{node}_{name} {node}_{name} 0 pwl({text})")
        blocks += [f"x{name} {_wiring(setting, name)} {setting.cell}", f"cq_{name} q_{name} 0 {setting.load:.6e}"]
        measures.append(f".meas tran final_{name} find v(q_{name}) at={_time(t_final)}")
        rising = bool(case.expected)
        way = "rise" if rising else "fall"
        if case.moves:
            pin, trigger_rises = case.trigger
            node = {"CLK": "clk", "D": "d", "RESET_B": "rb"}[pin]
            share = limits.input_rise if trigger_rises else limits.input_fall
            level = limits.output_rise if rising else limits.output_fall
            measures.append(f".meas tran tcq_{name} trig v({node}_{name}) val={{{share}*vdd}} "
                            f"{'rise' if trigger_rises else 'fall'}=1 targ v(q_{name}) val={{{level}*vdd}} {way}=last")
            if slew:
                first, second = (limits.slew_low, limits.slew_high) if rising else (limits.slew_high, limits.slew_low)
                measures.append(f".meas tran slew_{name} trig v(q_{name}) val={{{first}*vdd}} {way}=last "
                                f"targ v(q_{name}) val={{{second}*vdd}} {way}=last")
        else:
            settled = _time((lead + shift) / 2)
            # to the end of the run: the time points either side of t_final are then both inside, and
            # final (interpolated between them) lies between the extremes
            measures += [f".meas tran peak_{name} max v(q_{name}) from={settled} to={_time(tstop)}",
                         f".meas tran trough_{name} min v(q_{name}) from={settled} to={_time(tstop)}"]
        ic.append(setting.preset(name, case))
    deck = spice.render("check", cell=setting.cell, corner=setting.corner, header=setting.header,
                        netlist=setting.netlist, pin=kind.pin, related_pin=kind.related_pin,
                        timing_type=kind.timing_type, table=kind.table,
                        constrained_ns=f"{point.constrained * 1e9:.6g}", related_ns=f"{point.related * 1e9:.6g}",
                        load_ff=f"{setting.load * 1e15:.6g}", variant=variant.name, time_shift=_time(shift),
                        step_note=f"{variant.step_factor:g} x the edge rule's",
                        options=variant.options or "* .option: ngspice's defaults",
                        duts="\n".join(blocks), ic="\n".join(ic), measures="\n".join(measures),
                        tstep=_time(tstep), tstop=_time(tstop))
    return deck, tstop, t_final


VERDICTS = {(True, True): "holds", (False, True): "safe side fails", (True, False): "unsafe side passes",
            (False, False): "both wrong"}


@dataclass(frozen=True)
class Pair:
    """A table value judged by a pair: the worst Outcome over the cases at value + d (safe) and at
    value - d (unsafe; None where not run, below the least offset), and the reference delays."""
    point: Point
    value: float
    d: float
    safe: criterion.Outcome
    unsafe: criterion.Outcome
    delays: dict
    transients: int

    @property
    def verdict(self):
        """holds: the safe side passed and the unsafe side failed; safe side fails: the edge is more than
        d later than the value; unsafe side passes: more than d earlier; both wrong: not monotone."""
        return VERDICTS[(self.safe.captured, self.unsafe is None or not self.unsafe.captured)]

    @property
    def holds(self):
        return self.verdict == "holds"


def judge_duts(values, duts, vdd, long_delays):
    """criterion.Outcome of every DUT; long_delays[case name] is its tcq_long. Where the DUTs are of
    more than one case, a failure's text starts with its case's CLK and D levels."""
    outcomes = [criterion.judge(criterion.measures_of(values, dut.name), dut.case.expected, vdd,
                                long_delays[dut.case.name], dut.case.moves) for dut in duts]
    if len({dut.case.name for dut in duts}) > 1:
        outcomes = [replace(outcome, why=f"{dut.case.levels_text}: {outcome.why}") if outcome.why else outcome
                    for outcome, dut in zip(outcomes, duts)]
    return outcomes


def _within_estimate(delays, estimate, where):
    if max(delays.values()) > estimate:
        raise spice.SpiceError(f"{where}: tcq_long {max(delays.values()):.4g} s is above the estimate "
                               f"{estimate:.4g} s that set L and the window")


def long_offset(thresholds, point, estimate):
    """L = (constrained ramp + related ramp) / 2 + LONG_DELAYS x estimate."""
    return (thresholds.full_swing(point.constrained) + thresholds.full_swing(point.related)) / 2 \
        + LONG_DELAYS * estimate


class Checker:
    """One cell at one corner and noise variant: each kind's delay estimate, each point's references and
    the searches; the bench's pool counts the runs."""

    def __init__(self, bench, load, folder, variant=BASELINE):
        self.bench, self.folder = bench, Path(folder)
        self.setting = replace(setting_of(bench, load), variant=variant)
        self.estimates = {}
        self.references = {}
        # tables search side by side, and removal needs recovery's references: one run of each
        self._locks = {}
        self._guard = threading.Lock()

    def _lock(self, key):
        with self._guard:
            return self._locks.setdefault(key, threading.Lock())

    def _run(self, label, deck, folder):
        return self.bench.pool.map([(f"{self.bench.cell} {label}", deck, folder)], title=self.bench.corner.name)[0]

    def _moving_kind(self, kind):
        return KINDS[kind.reference] if kind.reference else kind

    def estimate(self, kind, ends):
        """[(point, largest delay of the kind's cases, least slew of Q)] at the grid's two ends, each DUT at
        a long offset from the presets the bench holds then (bare ones before the history has run), the
        window growing by count until every DUT switches."""
        kind = self._moving_kind(kind)
        if kind.name in self.estimates:
            return self.estimates[kind.name]
        window = delay.PILOT_FIRST_WINDOW
        failed = []
        for attempt in range(delay.PILOT_TRIES):
            found, failed = [], []
            for point in ends:
                long = long_offset(self.setting.thresholds, point, window)
                duts = [Dut(f"{kind.name}_{case.name}_{point.label}_est", case, long) for case in kind.cases]
                step = point_step(window, min(point.constrained, point.related, window))
                deck, _, _ = render(self.setting, kind, duts, point, lead_of(window), delay.WINDOW_AFTER * window,
                                    step, slew=True)
                values = self._run(f"{kind.name} estimate {point.label}", deck,
                                   self.folder / kind.name / "estimate" / f"{point.label}_w{attempt}")
                try:
                    delays = [self._reference_delay(values, dut, "estimate") for dut in duts]
                except delay.FunctionalFailure as failure:
                    failed.append(str(failure))
                    continue
                found.append((point, max(delays), min(_number(values, f"slew_{dut.name}") for dut in duts)))
            if not failed:
                self.estimates[kind.name] = found
                return found
            window *= delay.PILOT_GROWTH
        raise delay.FunctionalFailure(f"{self.bench.cell} {kind.name} at {self.bench.corner.name}: a DUT did not "
                                      f"switch within {delay.PILOT_TRIES} windows: {failed[0]}")

    def delay_estimate(self, kind, point):
        """ESTIMATE_MARGIN x the ends' delay, interpolated in the related pin's transition (the
        constrained pin's for a pulse width, whose edges are both the pin's)."""
        (first, tcq_first, _), (last, tcq_last, _) = self.estimates[self._moving_kind(kind).name]
        axis = (lambda p: p.constrained) if kind.one_d else (lambda p: p.related)
        if axis(first) == axis(last):
            return ESTIMATE_MARGIN * max(tcq_first, tcq_last)
        tcq = np.interp(axis(point), [axis(first), axis(last)], [tcq_first, tcq_last])
        return ESTIMATE_MARGIN * float(max(tcq, min(tcq_first, tcq_last)))

    def _reference_delay(self, values, dut, where):
        vdd = self.setting.vdd
        final = _number(values, f"final_{dut.name}")
        expected = dut.case.expected
        reached = final > delay.FINAL_SHARE * vdd if expected else final < (1 - delay.FINAL_SHARE) * vdd
        if not reached:
            raise delay.FunctionalFailure(f"{where}: {dut.name} ended at {final:.4g} V at the long offset, "
                                          f"expected {expected * vdd:.4g} V")
        tcq = _number(values, f"tcq_{dut.name}")
        if tcq <= 0:
            raise spice.SpiceError(f"{where}: tcq_{dut.name} {tcq:.6g} s is not positive")
        return tcq

    def reference(self, kind, point, check_long=False):
        """({case: tcq_long}, fastest edge, step) of a point: one deck of the moving kind's cases at L
        (and 2 L, which must agree within REFERENCE_AGREE, with check_long), run again once at a finer
        step where its own edges ask for one. A held kind takes its reference kind's."""
        moving = self._moving_kind(kind)
        key = (moving.name, point.label)
        with self._lock(key):
            found = self.references.get(key) or self._new_reference(moving, point, check_long)
            self.references[key] = found
        if moving is kind:
            return found
        delays, fastest, step = found
        # a held case has no delay of its own: its window follows the moving kind's slowest case
        return {case.name: max(delays.values()) for case in kind.cases}, fastest, step

    def _new_reference(self, moving, point, check_long):
        estimate = self.delay_estimate(moving, point)
        slew = min(slew for _, _, slew in self.estimates[moving.name])
        long = long_offset(self.setting.thresholds, point, estimate)
        offsets = (long, 2 * long) if check_long else (long,)
        duts = [Dut(f"{moving.name}_{case.name}_{point.label}_l{n}", case, offset)
                for case in moving.cases for n, offset in enumerate(offsets)]
        step = min(point.constrained, point.related, slew) / delay.STEPS_PER_EDGE
        for attempt in range(REFERENCE_RUNS):
            deck, _, _ = render(self.setting, moving, duts, point, lead_of(estimate),
                                delay.WINDOW_AFTER * estimate, step, slew=True)
            where = self.folder / moving.name / point.label / f"reference{attempt}"
            values = self._run(f"{moving.name} reference {point.label}", deck, where)
            delays = {}
            for case in moving.cases:
                first, *rest = [dut for dut in duts if dut.case == case]
                delays[case.name] = self._reference_delay(values, first, where)
                for other in rest:
                    longer = self._reference_delay(values, other, where)
                    if abs(longer - delays[case.name]) > REFERENCE_AGREE * longer:
                        raise spice.SpiceError(f"{where}: {case.name} tcq {delays[case.name]:.6g} s at L and "
                                               f"{longer:.6g} s at 2 L differ by more than "
                                               f"{REFERENCE_AGREE:.2%}: L is not a long offset")
            fastest, needed = self._own_step(values, duts, point, delays, where)
            if needed * (1 + STEP_SLACK) >= step:
                break
            step = needed
        else:
            raise spice.SpiceError(f"{where}: after {REFERENCE_RUNS} runs the point's edges still ask for a "
                                   f"step of {needed:.4g} s, finer than the {step:.4g} s run")
        _within_estimate(delays, estimate, where)
        return delays, fastest, step

    def _own_step(self, values, duts, point, delays, where):
        """(fastest edge, the step it asks for) of a deck's long-offset DUTs: their slews of Q derated,
        and the point's two transitions."""
        fastest = min([_number(values, f"slew_{dut.name}") * self.setting.thresholds.derate for dut in duts]
                      + [point.constrained, point.related])
        if fastest <= 0:
            raise spice.SpiceError(f"{where}: a slew of Q is not a positive time")
        return fastest, point_step(min(delays.values()), fastest)

    def offsets_outcomes(self, kind, point, offsets, tag):
        """criterion outcomes of every case at each offset, one deck for all: [[Outcome per case]]."""
        delays, fastest, step = self.reference(kind, point)
        after = SEARCH_WINDOW * max(delays.values()) + SETTLE_EDGES * fastest
        duts = [Dut(f"{kind.name}_{case.name}_{point.label}_{tag}_{n}", case, offset)
                for n, offset in enumerate(offsets) for case in kind.cases]
        deck, _, _ = render(self.setting, kind, duts, point, lead_of(max(delays.values())), after, step)
        values = self._run(f"{kind.table} {kind.timing_type} {point.label} {tag}", deck,
                           self.folder / kind.name / point.label / tag)
        found = judge_duts(values, duts, self.setting.vdd, delays)
        width = len(kind.cases)
        return [found[n * width:(n + 1) * width] for n in range(len(offsets))]

    def pair(self, kind, point, value, d, tag):
        """Pair of one table value, in one deck: the moving kind's cases at the long offset L (the
        reference), the kind's cases at value + d (the safe side, must pass) and at value - d (the
        unsafe side, must fail), judged by criterion.judge against the reference's delays in the same
        deck. The unsafe side is not run where it lies below the kind's least offset (a pulse that
        would not reach the rail): no value there can be below it. The deck runs again once at a finer
        step where its reference's own edges ask for one, as a reference does."""
        moving = self._moving_kind(kind)
        estimate = self.delay_estimate(moving, point)
        long = long_offset(self.setting.thresholds, point, estimate)
        least = least_offset(kind, point, self.setting.thresholds)
        sides = [("safe", value + d)]
        if least is None or value - d >= least:
            sides.append(("unsafe", value - d))
        references = [Dut(f"{moving.name}_{case.name}_{point.label}_{tag}_l", case, long) for case in moving.cases]
        judged = [Dut(f"{kind.name}_{case.name}_{point.label}_{tag}_{side}", case, offset)
                  for side, offset in sides for case in kind.cases]
        duts = references + judged
        slews = [slew for _, _, slew in self.estimates[moving.name]]
        # the finer step of the two ends, and the window of the slower: the point's own slew lies between
        step = min(point.constrained, point.related, min(slews)) / delay.STEPS_PER_EDGE
        after = SEARCH_WINDOW * estimate + SETTLE_EDGES * min(point.constrained, point.related, max(slews))
        transients = 0
        for attempt in range(REFERENCE_RUNS):
            deck, _, _ = render(self.setting, kind, duts, point, lead_of(estimate), after, step, slew=True)
            where = self.folder / kind.name / point.label / f"{tag}_{attempt}"
            values = self._run(f"{kind.table} {kind.timing_type} {point.label} pair {tag}", deck, where)
            transients += len(duts)
            delays = {dut.case.name: self._reference_delay(values, dut, where) for dut in references}
            _, needed = self._own_step(values, references, point, delays, where)
            if needed * (1 + STEP_SLACK) >= step:
                break
            step = needed
        else:
            raise spice.SpiceError(f"{where}: after {REFERENCE_RUNS} runs the pair's reference still asks for a "
                                   f"step of {needed:.4g} s, finer than the {step:.4g} s run")
        _within_estimate(delays, estimate, where)
        if moving is not kind:
            # a held case has no delay of its own: its window follows the moving kind's slowest case
            delays = {case.name: max(delays.values()) for case in kind.cases}
        found = judge_duts(values, judged, self.setting.vdd, delays)
        width = len(kind.cases)
        outcomes = [criterion.worst(found[n * width:(n + 1) * width]) for n in range(len(sides))]
        return Pair(point, value, d, outcomes[0], outcomes[1] if len(sides) > 1 else None, delays, transients)

    def search(self, kind, point, predicted, half_width=None):
        """One table value: {value, trace, transients, ...}, value None with the error where the search
        stopped. half_width, where given, is taken as it is (a pair held d either side of the
        prediction there); else the bracket is the search's share of the prediction, at least
        bracket_floor."""
        delays = self.reference(kind, point)[0]
        floor = bracket_floor(delays)
        calls = itertools.count()
        log = []

        def evaluate(offsets):
            tag = f"s{next(calls):02d}"
            rows = self.offsets_outcomes(kind, point, offsets, tag)
            log.extend((offset, criterion.worst(row)) for offset, row in zip(offsets, rows))
            return [criterion.steer(criterion.worst(row)) for row in rows]

        name = f"{self.bench.cell} {kind.pin} {kind.timing_type} {kind.related_pin} {kind.table} {point.label}"
        record = {"point": point.label, "kind": kind.name, "predicted": predicted}
        least = least_offset(kind, point, self.setting.thresholds)
        try:
            if half_width is None:
                found = search.find_constraint(evaluate, predicted, name, floor=floor, least=least)
            else:
                found = search.find_constraint(evaluate, predicted, name, share=0.0, floor=half_width, least=least)
            record.update(value=found.value, calls=found.calls, transients=found.transients * len(kind.cases))
        except search.SearchError as error:
            record.update(value=None, error=str(error), calls=None, transients=len(log) * len(kind.cases))
        record["trace"] = [[offset, outcome.captured, outcome.why] for offset, outcome in log]
        return record


def bracket_floor(delays):
    """Least half-width of a point's bracket: max(search.BRACKET_FLOOR, FLOOR_SHARE x its slowest
    long-offset delay)."""
    values = list(delays.values())
    if not values or any(isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value)
                         or value <= 0 for value in values):
        raise ValueError(f"long-offset delays {delays!r} are not positive times")
    return max(search.BRACKET_FLOOR, FLOOR_SHARE * max(values))


def _refined(index, intervals):
    index = list(np.asarray(index, float))
    added = sorted({(index[k] + index[k + 1]) / 2 for k in intervals})
    return np.array(sorted(index + added))


@dataclass
class TableResult:
    """One table after refinement. judged: one row per pair; worst: the worst failed verdict of the
    last pass where the table is left out; searched and pairs: counts toward MAX_JUDGED."""
    kind: str
    index_1: np.ndarray
    index_2: np.ndarray
    values: np.ndarray
    passes: int = 0
    judged: list = None
    worst: str = None
    left_out: str = None
    searches: list = None
    transients: int = 0
    pairs: int = 0

    @property
    def searched(self):
        return len(self.searches or [])


def _label(*transitions):
    return "p" + "_".join(f"{t * 1e12:.6g}".replace(".", "p").replace("-", "m") for t in transitions)


@dataclass(frozen=True)
class Item:
    """A point judged by a pair: a cell's centre, or the midpoint of an edge along axis 1 or 2; cell is
    (a, b), the intervals it lies in (an edge along axis 1 lies on grid line b of axis 2)."""
    where: str
    cell: tuple
    constrained: float
    related: float


def judged_items(index_1, index_2):
    """Every centre and edge midpoint of a grid, each edge once (two cells share it); of a
    one-variable table (index_2 None), the midpoint of every interval, an edge along axis 1."""
    if index_2 is None:
        return [Item("edge 1", (a, 0), (index_1[a] + index_1[a + 1]) / 2, None) for a in range(len(index_1) - 1)]
    items = []
    for a in range(len(index_1) - 1):
        for b in range(len(index_2) - 1):
            items.append(Item("centre", (a, b), (index_1[a] + index_1[a + 1]) / 2, (index_2[b] + index_2[b + 1]) / 2))
    for a in range(len(index_1) - 1):
        for b in range(len(index_2)):
            items.append(Item("edge 1", (a, b), (index_1[a] + index_1[a + 1]) / 2, index_2[b]))
    for a in range(len(index_1)):
        for b in range(len(index_2) - 1):
            items.append(Item("edge 2", (a, b), index_1[a], (index_2[b] + index_2[b + 1]) / 2))
    return items


def _badness(pair):
    """Order of failed verdicts, the worst last: a contradiction, then a safe side that failed by its
    push-out (one that never captured above any), then an unsafe side that passed by its margin under
    the limit; position settles ties, so order never matters."""
    rank = {"holds": 0, "unsafe side passes": 1, "safe side fails": 2, "both wrong": 3}[pair.verdict]
    if pair.verdict == "safe side fails":
        side = pair.safe
        size = math.inf if not side.settled else _share_of(side)
    elif pair.verdict == "unsafe side passes":
        size = criterion.PUSH_OUT - _share_of(pair.unsafe)
    else:
        size = 0.0
    return rank, size, pair.point.constrained, pair.point.related


def _share_of(outcome):
    """The push-out of a moving output, or a held output's excursion on the push-out's scale."""
    return criterion.steer(outcome)[1]


def worst_pair(pairs):
    """The worst failed Pair of a list, the same whatever the order; None where every pair holds."""
    failed = [pair for pair in pairs if not pair.holds]
    return max(failed, key=_badness) if failed else None


def describe(pair, one_d=False):
    """One line of a Pair: where, the table's value and d, the verdict and the side that set it."""
    side = pair.safe if pair.verdict == "safe side fails" else pair.unsafe
    why = "" if side is None or pair.verdict in ("holds", "both wrong") else f": {side.why or 'passed'}"
    where = f"{pair.point.constrained * 1e9:.5g} ns" + ("" if one_d else f", {pair.point.related * 1e9:.5g} ns")
    return f"{pair.verdict} at ({where}), table {pair.value * 1e9:.5g} ns, d {pair.d * 1e12:.2f} ps{why}"


def characterise_table(checker, kind, index_1, index_2, floor, jobs=1, cap=MAX_JUDGED):
    """A table of one kind, refined by pass/fail pairs; index_2 is None for a one-variable table.

    The first pass searches every grid point in serpentine order, each predicted from its known
    neighbours (search.predict_grid), the first at GUESS_SHARE x tcq_long. Each pass then judges every
    centre and every edge midpoint by a pair (Checker.pair) at d = ERROR_BOUND - NOISE_FACTOR x floor:
    the bilinear value moved d to the safe side must pass and d to the unsafe side must fail. To second
    order the bilinear error in a cell is A 4u(1-u) + B 4v(1-v), so an edge sees A or B and the centre
    A + B, which cancel where the axes curve in opposite senses; judging both covers the cell's largest
    error. Where an edge fails, its axis gets a point in that interval. Where a centre fails and its
    four edges hold at d, they are judged again at d / 2: each axis with an edge failing there gets a
    point, both axes where none fails. New points are searched, predicted by the table's bilinear
    value v: within v +- d where the pair there held, else from v +- d on the side its verdict
    names, FAILED_WIDTH x d wide; the pass repeats until every pair holds. A table whose searched
    values and pairs would pass `cap` is left out with the worst failed verdict of its last round at d;
    a contradiction (both sides wrong) or a failed search leaves it out at once."""
    one_d = index_2 is None
    index_1 = np.asarray(index_1, float)
    index_2 = np.array([0.0]) if one_d else np.asarray(index_2, float)
    d = criterion.ERROR_BOUND - criterion.NOISE_FACTOR * floor
    known, records, verdicts, rows, latest = {}, [], {}, [], {}

    def point_of(t, c):
        return Point(_label(t) if one_d else _label(t, c), t, t if one_d else c)

    corners = {(index_1[a], index_2[b]) for a in (0, -1) for b in (0, -1)}

    def run(t, c, predicted, half=None):
        point = point_of(t, c)
        # at the grid's four corners a second DUT at 2 L shows that L is long
        checker.reference(kind, point, check_long=(t, c) in corners)
        if predicted is None:
            delays = checker.reference(kind, point)[0]
            predicted = GUESS_SHARE * max(delays.values())
        record = checker.search(kind, point, predicted, half)
        record.update(constrained=float(t), related=None if one_d else float(c))
        return record

    def table_of(i1, i2):
        return np.array([[known[(t, c)] for c in i2] for t in i1])

    def result(values, passes, worst=None, left_out=None, grid=None):
        i1, i2 = grid or (index_1, index_2)
        return TableResult(kind.name, np.asarray(i1), None if one_d else np.asarray(i2), values, passes, rows, worst,
                           left_out, records, sum(record["transients"] for record in records)
                           + sum(pair.transients for pair in verdicts.values()), len(verdicts))

    def over(more, passes, values, grid=None):
        """The table left out where `more` items would pass the cap."""
        if len(records) + len(verdicts) + more <= cap:
            return None
        # the last round's verdicts: an earlier round's failure may lie on a line since split
        worst = worst_pair(latest.values())
        shape = f"{len(index_1)}" + ("" if one_d else f" x {len(index_2)}")
        text = describe(worst, one_d) if worst else "no pair judged"
        reason = (f"cap of {cap} searched values and pairs reached with {shape} points, {len(records)} values and "
                  f"{len(verdicts)} pairs; worst verdict: {text}")
        return result(values, passes, text, reason, grid)

    def key_of(item, share, values):
        value = _table_value(values, index_1, index_2, item.constrained, index_2[0] if one_d else item.related, one_d)
        return item.constrained, item.related, value, share

    def fresh(items, share, values):
        return sum(1 for item in dict.fromkeys(items) if key_of(item, share, values) not in verdicts)

    def judge(items, share, values):
        """Pairs of the items at share x d, each run once: {item: Pair}."""
        todo = []
        for item in dict.fromkeys(items):
            key = key_of(item, share, values)
            if key not in verdicts:
                todo.append((key, item, f"j{len(verdicts) + len(todo):04d}"))

        def one(entry):
            key, item, tag = entry
            return checker.pair(kind, point_of(item.constrained, item.related), key[2], share * d, tag)
        for (key, item, _), pair in zip(todo, _parallel_map(one, todo, jobs)):
            verdicts[key] = pair
            rows.append({"where": item.where, "constrained": float(item.constrained),
                         "related": None if one_d else float(item.related), "interpolated": pair.value,
                         "d": pair.d, "verdict": pair.verdict, "safe": pair.safe.why or "passed",
                         "unsafe": "not run" if pair.unsafe is None else (pair.unsafe.why or "passed")})
        found = {item: verdicts[key_of(item, share, values)] for item in items}
        if share == 1.0:
            latest.clear()
            latest.update(found)
        return found

    # first pass over the grid, in serpentine order so that each point has a searched neighbour
    for i, j in serpentine(len(index_1), len(index_2)):
        t, c = index_1[i], index_2[j]
        grid = {(a, b): known[(index_1[a], index_2[b])] for a in range(len(index_1)) for b in range(len(index_2))
                if (index_1[a], index_2[b]) in known}
        record = run(t, c, predict_grid(grid, i, j, index_1, index_2))
        records.append(record)
        if record["value"] is None:
            return result(None, 0, left_out=f"search failed at {record['point']}: {record['error']}")
        known[(t, c)] = record["value"]
    passes = 0
    while True:
        values = table_of(index_1, index_2)
        items = judged_items(index_1, None if one_d else index_2)
        stop = over(fresh(items, 1.0, values), passes, values)
        if stop:
            return stop
        found = judge(items, 1.0, values)
        contradiction = [pair for pair in found.values() if pair.verdict == "both wrong"]
        if contradiction:
            worst = worst_pair(contradiction)
            text = describe(worst, one_d)
            return result(values, passes, text, f"not monotone in the offset: {text}")
        split_1 = {item.cell[0] for item, pair in found.items() if item.where == "edge 1" and not pair.holds}
        split_2 = {item.cell[1] for item, pair in found.items() if item.where == "edge 2" and not pair.holds}
        # centres that fail with their four edges holding: their edges again at d / 2
        lonely = []
        for item, pair in found.items():
            if item.where != "centre" or pair.holds:
                continue
            edges = _edges_of(item, index_1, index_2)
            if all(found[edge].holds for edge in edges):
                lonely.append((item, edges))
        if lonely:
            halves = [edge for _, edges in lonely for edge in edges]
            stop = over(fresh(halves, 0.5, values), passes, values)
            if stop:
                return stop
            again = judge(halves, 0.5, values)
            for item, edges in lonely:
                failing = {edge.where for edge in edges if not again[edge].holds} or {"edge 1", "edge 2"}
                if "edge 1" in failing:
                    split_1.add(item.cell[0])
                if "edge 2" in failing:
                    split_2.add(item.cell[1])
        if not split_1 and not split_2:
            return result(values, passes)
        new_1 = _refined(index_1, split_1)
        new_2 = index_2 if one_d else _refined(index_2, split_2)
        todo = [(t, c) for t in new_1 for c in new_2 if (t, c) not in known]
        stop = over(len(todo), passes, values)
        if stop:
            return stop

        def new_point(tc):
            # every new point was judged, and its pair says on which side of d the edge lies
            key = key_of(Item("", (0, 0), tc[0], None if one_d else tc[1]), 1.0, values)
            pair = verdicts.get(key)
            value = key[2]
            if pair is not None and pair.holds:
                return run(*tc, value, d)
            side = {"safe side fails": 1, "unsafe side passes": -1}.get(pair.verdict if pair else None)
            if side is None:
                return run(*tc, value)
            width = FAILED_WIDTH * d
            return run(*tc, value + side * (d + width), width)
        made = _parallel_map(new_point, todo, jobs)
        records += made
        for record, (t, c) in zip(made, todo):
            if record["value"] is None:
                return result(None, passes, left_out=f"search failed at {record['point']}: {record['error']}",
                              grid=(new_1, new_2))
            known[(t, c)] = record["value"]
        index_1, index_2 = new_1, new_2
        passes += 1


def _edges_of(item, index_1, index_2):
    """The four edge Items around a centre Item of cell (a, b)."""
    a, b = item.cell
    t, c = item.constrained, item.related
    return [Item("edge 1", (a, b), t, index_2[b]), Item("edge 1", (a, b + 1), t, index_2[b + 1]),
            Item("edge 2", (a, b), index_1[a], c), Item("edge 2", (a + 1, b), index_1[a + 1], c)]


def _table_value(values, index_1, index_2, t, c, one_d):
    """The table's own value at (t, c): linear along a one-variable table, else bilinear."""
    if one_d:
        return float(np.interp(t, index_1, values[:, 0]))
    return float(bilinear(index_1, index_2, values, t, c))


def _parallel_map(function, items, jobs):
    if not items:
        return []
    with ThreadPoolExecutor(max_workers=max(1, jobs)) as executor:
        return list(executor.map(function, items))


# ---- one cell at one corner: noise floor, estimates, history, every table

@dataclass
class CheckResult:
    """Every table of one cell at one corner, the noise floor and the cost."""
    floor: dict
    tables: dict
    left_out: list
    cost: dict = None


def corner_axes(shipped, template_corner_liberty, factor, units):
    """(constrained, related) axes of the 2-D checks and the axis of the pulse widths, SI: the shipped
    templates' indices times the corner's transition scale."""
    axes = template_axes(template_corner_liberty, TEMPLATE)
    if list(axes) != ["constrained_pin_transition", "related_pin_transition"]:
        raise ValueError(f"{template_corner_liberty}: {TEMPLATE} is indexed by {', '.join(axes)}")
    pulse = template_axes(template_corner_liberty, PULSE_TEMPLATE)
    if list(pulse) != ["constrained_pin_transition"]:
        raise ValueError(f"{template_corner_liberty}: template {PULSE_TEMPLATE} is not one variable, "
                         "constrained_pin_transition, with its index")
    to_si = lambda values: np.asarray(units.to_si("time", np.asarray(values, float) * factor), float)
    return (to_si(axes["constrained_pin_transition"]), to_si(axes["related_pin_transition"]),
            to_si(pulse["constrained_pin_transition"]))


def measure_floor(bench, data_axis, clock_axis, load, folder, jobs, point_label=NOISE_POINT):
    """The setup tables searched again at one grid point under VARIANTS (reltol 1e-4 and 1e-5, the step
    halved, the time origin shifted): floor = max over the tables of (max - min) over the variants.
    {point, tables: {table: spread}, values, floor, holds: floor < NOISE_BOUND}; a variant whose
    search failed leaves the floor unmeasured (None), which does not hold."""
    i, j = grid_index(point_label)
    point = Point(point_label, float(data_axis[i]), float(clock_axis[j]))
    ends = [Point(_label(data_axis[0], clock_axis[0]), data_axis[0], clock_axis[0]),
            Point(_label(data_axis[-1], clock_axis[-1]), data_axis[-1], clock_axis[-1])]
    kinds = [KINDS["setup_rise"], KINDS["setup_fall"]]
    checkers = [Checker(bench, load, Path(folder) / "noise" / variant.name, variant) for variant in VARIANTS]

    def prepare(checker):
        for kind in kinds:
            checker.estimate(kind, ends)
    with ThreadPoolExecutor(max_workers=max(1, jobs)) as executor:
        list(executor.map(prepare, checkers))
    settle = LONG_DELAYS * max(checkers[0].delay_estimate(kind, end) for kind in kinds for end in ends)
    bench.history[GROUP.name] = delay.run_history(bench, GROUP, min(data_axis[0], clock_axis[0]), settle)

    def one(item):
        checker, kind = item
        delays = checker.reference(kind, point)[0]
        return checker.search(kind, point, GUESS_SHARE * max(delays.values()))
    items = [(checker, kind) for checker in checkers for kind in kinds]
    with ThreadPoolExecutor(max_workers=max(1, jobs)) as executor:
        records = list(executor.map(one, items))
    values = {kind.table: {} for kind in kinds}
    for (checker, kind), record in zip(items, records):
        values[kind.table][checker.setting.variant.name] = record["value"]
    tables = {}
    for table, found in values.items():
        tables[table] = None if any(value is None for value in found.values()) else \
            criterion.noise_floor(found.values()).spread
    floor = None if any(spread is None for spread in tables.values()) else max(tables.values())
    return {"point": point_label, "tables": tables, "values": values, "floor": floor,
            "holds": floor is not None and floor < criterion.NOISE_BOUND,
            "transients": sum(record["transients"] for record in records)}


def characterise_checks(bench, data_axis, clock_axis, pulse_axis, load, folder, jobs=1, kinds=None, floor=None):
    """Every table of the cell's checks at one corner. The noise floor is measured first (or given);
    where it is not under criterion.NOISE_BOUND no table is searched and all are left out."""
    kinds = [KINDS[name] for name in (kinds or KINDS)]
    folder = Path(folder)
    if floor is None:
        floor = measure_floor(bench, data_axis, clock_axis, load, folder, jobs)
    if not floor["holds"]:
        measured = "not measured" if floor["floor"] is None else f"{floor['floor'] * 1e12:.3f} ps"
        reason = f"noise floor {measured} at {floor['point']}, bound {criterion.NOISE_BOUND * 1e12:g} ps"
        return CheckResult(floor, {}, [(kind.name, reason) for kind in kinds])
    checker = Checker(bench, load, folder / "checks")
    for kind in kinds:
        if kind.one_d:
            ends = [Point(_label(pulse_axis[0]), pulse_axis[0], pulse_axis[0]),
                    Point(_label(pulse_axis[-1]), pulse_axis[-1], pulse_axis[-1])]
        else:
            ends = [Point(_label(data_axis[0], clock_axis[0]), data_axis[0], clock_axis[0]),
                    Point(_label(data_axis[-1], clock_axis[-1]), data_axis[-1], clock_axis[-1])]
        checker.estimate(kind, ends)
    settle = LONG_DELAYS * max(checker.delay_estimate(kind, point) for kind in kinds
                               for point, _, _ in checker.estimates[checker._moving_kind(kind).name])
    bench.history[GROUP.name] = delay.run_history(bench, GROUP, min(data_axis[0], clock_axis[0], pulse_axis[0]),
                                                  settle)
    # the kinds with a reference of their own first, so that a held kind finds its reference's points
    ordered = sorted(kinds, key=lambda kind: kind.reference is not None)

    def table(kind):
        if kind.one_d:
            return characterise_table(checker, kind, pulse_axis, None, floor["floor"], jobs)
        return characterise_table(checker, kind, data_axis, clock_axis, floor["floor"], jobs)

    with ThreadPoolExecutor(max_workers=len(ordered)) as executor:
        results = dict(zip([kind.name for kind in ordered], executor.map(table, ordered)))
    left_out = [(name, result.left_out) for name, result in results.items() if result.left_out]
    return CheckResult(floor, results, left_out)
