"""Delay and transition tables of a flip-flop's clock and reset arcs, and input pin capacitance.

Delay is measured from the input's to the output's delay threshold, transition between the slew
thresholds, both read from the shipped Liberty header. An input is a straight ramp whose time
between the slew thresholds equals the index value times the slew derate. Each point is one deck;
each DUT in it has its own .meas and a final-state check, and a DUT that ends in the wrong state is
a functional failure of that point, never a value. Every DUT is wired in the port order of the cell's
netlist, and a flip-flop without Q_N is measured by Q's DUTs alone. A scan flip-flop with a set (SCD, SCE
and SET_B) is measured by each group's scan form, its other inputs held where the arc happens.
"""
from dataclasses import dataclass, field, replace
from pathlib import Path
from string import Template
import math

import numpy as np

from . import spice
from .cells import CELLS, CellError, check_storage, internal_nodes, netlist_ports
from .tables import Table, midpoints, midpoint_miss, refine, MAX_PASSES

# final-state check: an output must end beyond this share of the swing
FINAL_SHARE = 0.9
# window search for the pilot: first guess and growth, by count; the threshold corners' pilots ended
# on their third window (320 ns), and a fifth (20 us) leaves room below them
PILOT_FIRST_WINDOW = 5e-9
PILOT_GROWTH = 8.0
PILOT_TRIES = 5
# time after the input edge, in units of the estimated delay plus transition
WINDOW_AFTER = 2.5
# Time step caps. ngspice's own step control lets a 20 ps output edge pass in one or two steps, and
# the 20-80% crossings then come out up to 15% off; a sixth of the fastest expected transition keeps
# every measure within about 0.5% of a converged run (typ_1p20V_25C CLK->Q at 1.57 ns, 2.4 fF).
STEPS_PER_ESTIMATE = 50
STEPS_PER_WINDOW = 250
STEPS_PER_EDGE = 6
# Near threshold a sixth of the edge is tens of ns, and the measured crossings move with the absolute
# step (sg13g2_dfrbp_1 CLK->Q at 0.44 V, -40 C, 5 fF: 6.6 ps between a 1 ns and a 0.05 ns step). At a
# corner where the edge rule allows a step longer than the least candidate, one point is run at each
# candidate cap, and the longest cap whose every measure is within a tenth of the refinement bound of
# the shortest one's is the corner's cap for the delay decks.
STEP_CANDIDATES = (1e-9, 0.2e-9, 0.05e-9)
STEP_AGREE_PCT = 0.2
STEP_AGREE_ABS = 0.1e-12
# the shortest run shows nothing of itself: where it would be chosen, a step half as long is run, this often
STEP_HALVINGS = 3
# the pin's charge is integrated over its own ramp: at tt_0p60V_m40C a step of a seventh of the ramp
# read sg13g2_dfrbp_1 CLK 1.9% low, a hundredth is within 0.02% of a two-hundredth
STEPS_PER_RAMP = 100


class FunctionalFailure(spice.SpiceError):
    """A DUT that did not switch or ended in the wrong state where no table point can list it (pilot,
    step study, history run): the cell fails at that corner, which is a finding, not a broken run."""


@dataclass(frozen=True)
class Thresholds:
    input_rise: float = 0.5
    input_fall: float = 0.5
    output_rise: float = 0.5
    output_fall: float = 0.5
    slew_low: float = 0.2
    slew_high: float = 0.8
    derate: float = 1.0

    def full_swing(self, transition):
        """Ramp time from rail to rail for a table transition index."""
        return transition * self.derate / (self.slew_high - self.slew_low)


@dataclass(frozen=True)
class Side:
    """One side state of a group: deck fields and the .ic presets of its DUTs."""
    label: str
    fields: dict
    # instance, stored q, master, Q node, Q_N node, CLK level, D level; then SCD and SCE levels in a
    # scan form, whose SET_B is high up to the measured edge
    presets: tuple


@dataclass(frozen=True)
class Dut:
    """One DUT of a clock or reset deck: its node per port, and the output it loads and measures.

    A node written ${name} is a field of the side state (the CLK and D levels of the reset deck).
    """
    instance: str
    wiring: dict
    # "Q" or "Q_N", and that output's edge, "rise" or "fall"
    output: str
    edge: str
    timing_type: str

    @property
    def node(self):
        return self.wiring[self.output]


# measure names end in the output's short name: cell_rise_q, rise_transition_qn
MEASURE_SUFFIX = {"Q": "q", "Q_N": "qn"}


@dataclass(frozen=True)
class Group:
    """Arcs measured together in one deck per point and side state."""
    name: str
    deck: str
    related_pin: str
    # (pin, timing_type) -> {table: measure}
    arcs: dict
    finals: dict
    sides: tuple
    # instance -> {port: node}, for decks that wire the cell from its netlist's port order
    wiring: dict = field(default_factory=dict)
    # blocks of Duts, written as one run of instance lines then their loads; empty where the deck
    # holds its DUTs itself
    duts: tuple = ()
    # the input node that every DUT shares and its edge
    trigger: tuple = None
    # the shipped arcs' when condition, None for the unconditioned arcs
    when: str = None

    def measures(self):
        return [name for arc in self.arcs.values() for name in arc.values()]

    def dut_list(self):
        return [dut for block in self.duts for dut in block]


def _dut_group(name, deck, related_pin, trigger, blocks, sides, when=None):
    """A group whose arcs and finals follow from its DUTs: each gives its output's delay (cell_rise or
    cell_fall) and transition, and a final-state check named for its output node."""
    arcs, finals = {}, {}
    for dut in (dut for block in blocks for dut in block):
        suffix, edge = MEASURE_SUFFIX[dut.output], dut.edge
        arcs.setdefault((dut.output, dut.timing_type), {}).update(
            {f"cell_{edge}": f"cell_{edge}_{suffix}", f"{edge}_transition": f"{edge}_transition_{suffix}"})
        finals[f"final_{dut.node}"] = 1 if dut.edge == "rise" else 0
    return Group(name, deck, related_pin, arcs, finals, tuple(sides), duts=blocks, trigger=trigger, when=when)


def for_cell(group, ports):
    """The group as a cell with these ports is measured: a cell with every port of SCAN_PORTS gets the
    group's scan form (SCAN_FORMS) where it has one; a flip-flop without Q_N keeps the group's name
    and its Q DUTs alone, with no Q_N node in their wiring and none in their presets; other groups are
    returned as they are."""
    if group.name in SCAN_FORMS and all(port in ports for port in SCAN_PORTS):
        group = SCAN_FORMS[group.name]
    if not group.duts or "Q_N" in ports:
        return group
    blocks = tuple(tuple(replace(dut, wiring={port: node for port, node in dut.wiring.items() if port != "Q_N"})
                         for dut in block if dut.output != "Q_N") for block in group.duts)
    blocks = tuple(block for block in blocks if block)
    kept = {dut.instance for block in blocks for dut in block}
    sides = [replace(side, presets=tuple(preset[:4] + (None,) + preset[5:] for preset in side.presets
                                         if preset[0] in kept)) for side in group.sides]
    return _dut_group(group.name, group.deck, group.related_pin, group.trigger, blocks, sides, group.when)


def _same_sides(group, sides):
    """group's side states with the labels of sides, in their order."""
    by_label = {side.label: side for side in group.sides}
    return tuple(by_label[side.label] for side in sides)


def _clock_group():
    """CLK rises once: Q rises (xqr) and falls (xqf), Q_N rises (xnr) and falls (xnf), RESET_B high."""
    def dut(instance, q_node, qn_node, data, output, edge):
        wiring = {"Q": q_node, "Q_N": qn_node, "CLK": "clk", "D": data, "RESET_B": "reset_b", "VDD": "vdd",
                  "VSS": "vss"}
        return Dut(instance, wiring, output, edge, "rising_edge")
    blocks = ((dut("xqr", "qr", "qr_n", "one", "Q", "rise"), dut("xqf", "qf", "qf_n", "zero", "Q", "fall")),
              (dut("xnr", "nr_q", "nr", "zero", "Q_N", "rise"), dut("xnf", "nf_q", "nf", "one", "Q_N", "fall")))
    presets = (("xqr", 0, 1, "qr", "qr_n", 0, 1), ("xqf", 1, 0, "qf", "qf_n", 0, 0),
               ("xnr", 1, 0, "nr_q", "nr", 0, 0), ("xnf", 0, 1, "nf_q", "nf", 0, 1))
    return _dut_group("clock", "clock_to_q", "CLK", ("clk", "rise"), blocks, (Side("", {}, presets),))


def _reset_group():
    """RESET_B falls once: Q clears (xq) and Q_N rises (xn) from a stored 1, in every CLK and D state."""
    def dut(instance, q_node, qn_node, output, edge, timing_type):
        wiring = {"Q": q_node, "Q_N": qn_node, "CLK": "${clock}", "D": "${data}", "RESET_B": "reset_b",
                  "VDD": "vdd", "VSS": "vss"}
        return Dut(instance, wiring, output, edge, timing_type)
    blocks = ((dut("xq", "q", "q_n", "Q", "fall", "clear"), dut("xn", "n_q", "n", "Q_N", "rise", "preset")),)
    sides = []
    for clock in (0, 1):
        for data in (0, 1):
            # a closed master (clock high) still holds the 1 it passed to the slave
            master = 1 if clock else data
            presets = (("xq", 1, master, "q", "q_n", clock, data), ("xn", 1, master, "n_q", "n", clock, data))
            fields = {"clock": ("one" if clock else "zero"), "data": ("one" if data else "zero")}
            sides.append(Side(f"c{clock}d{data}", fields, presets))
    return _dut_group("reset", "reset", "RESET_B", ("reset_b", "fall"), blocks, sides)


RAIL = {0: "zero", 1: "one"}
# ports whose presence makes a cell take the scan forms of the groups
SCAN_PORTS = ("SCD", "SCE", "SET_B")


def _scan_clock_group(name, sides, when=None):
    """CLK rises once on the scan flip-flop, RESET_B and SET_B high: the DUTs of _clock_group, with D
    and SCD per side state.

    sides holds (label, SCE level, D level, SCD level), the levels as functions of the value that a
    DUT clocks in. Its master holds the mux output, SCD where SCE is high and D where it is low.
    """
    def dut(instance, q_node, qn_node, new, output, edge):
        wiring = {"Q": q_node, "Q_N": qn_node, "CLK": "clk", "D": f"${{d_in{new}}}", "RESET_B": "reset_b",
                  "SCD": f"${{scd_in{new}}}", "SCE": "${sce}", "SET_B": "one", "VDD": "vdd", "VSS": "vss"}
        return Dut(instance, wiring, output, edge, "rising_edge")
    blocks = ((dut("xqr", "qr", "qr_n", 1, "Q", "rise"), dut("xqf", "qf", "qf_n", 0, "Q", "fall")),
              (dut("xnr", "nr_q", "nr", 0, "Q_N", "rise"), dut("xnf", "nf_q", "nf", 1, "Q_N", "fall")))
    # instance, the value clocked in, Q node, Q_N node
    states = (("xqr", 1, "qr", "qr_n"), ("xqf", 0, "qf", "qf_n"), ("xnr", 0, "nr_q", "nr"), ("xnf", 1, "nf_q", "nf"))
    found = []
    for label, sce, data, scan_data in sides:
        fields = {"sce": RAIL[sce]}
        for new in (0, 1):
            fields.update({f"d_in{new}": RAIL[data(new)], f"scd_in{new}": RAIL[scan_data(new)]})
        presets = tuple((instance, 1 - new, new, q_node, qn_node, 0, data(new), scan_data(new), sce)
                        for instance, new, q_node, qn_node in states)
        found.append(Side(label, fields, presets))
    return _dut_group(name, "clock_to_q", "CLK", ("clk", "rise"), blocks, found, when)


def _scan_async_group(name, deck, related_pin, pin_node, clear_output):
    """One asynchronous pin of the scan flip-flop falls once, in every CLK and D state, SCD at D, SCE low
    and the other asynchronous pin high: Q and Q_N each loaded in their own DUT (xq, xn).

    clear_output is the output driven low: Q for RESET_B (from a stored 1), Q_N for SET_B (from a
    stored 0). A closed master (CLK high) holds the value it passed to the slave.
    """
    q = 1 if clear_output == "Q" else 0
    other = {"RESET_B": "SET_B", "SET_B": "RESET_B"}[related_pin]

    def dut(instance, q_node, qn_node, output):
        edge, timing_type = ("fall", "clear") if output == clear_output else ("rise", "preset")
        wiring = {"Q": q_node, "Q_N": qn_node, "CLK": "${clock}", "D": "${data}", related_pin: pin_node,
                  other: "one", "SCD": "${data}", "SCE": "zero", "VDD": "vdd", "VSS": "vss"}
        return Dut(instance, wiring, output, edge, timing_type)
    blocks = ((dut("xq", "q", "q_n", "Q"), dut("xn", "n_q", "n", "Q_N")),)
    sides = []
    for clock in (0, 1):
        for data in (0, 1):
            master = q if clock else data
            presets = (("xq", q, master, "q", "q_n", clock, data, data, 0),
                       ("xn", q, master, "n_q", "n", clock, data, data, 0))
            sides.append(Side(f"c{clock}d{data}", {"clock": RAIL[clock], "data": RAIL[data]}, presets))
    return _dut_group(name, deck, related_pin, (pin_node, "fall"), blocks, sides)


def _buffer_group(input_pin="A", output_pin="X"):
    arcs = {(output_pin, "combinational"): {"cell_rise": "cell_rise", "rise_transition": "rise_transition",
                                           "cell_fall": "cell_fall", "fall_transition": "fall_transition"}}
    wiring = {way: {input_pin: f"in_{way}", output_pin: f"out_{way}", "VDD": "vdd", "VSS": "vss"} for way in "rf"}
    return Group("buffer", "buffer", input_pin, arcs, {"final_r": 1, "final_f": 0}, (Side("", {}, ()),), wiring)


# The unconditioned CLK arcs of the scan flip-flop are the slower of the data on D (SCE low, SCD at the
# opposite value) and the data on SCD (SCE high, D at the opposite value); the `when "SCE"` arcs keep SCE
# high with the data on SCD, and D at the level that gives the slower output.
SCAN_FORMS = {
    "clock": _scan_clock_group("clock", (("sce0", 0, lambda new: new, lambda new: 1 - new),
                                         ("sce1", 1, lambda new: 1 - new, lambda new: new))),
    "reset": _scan_async_group("reset", "reset", "RESET_B", "reset_b", "Q"),
}
# a flip-flop without Q_N is measured by the same groups, reduced to Q's arcs by for_cell, and a scan
# flip-flop by their scan forms
GROUPS = {"clock": _clock_group(), "reset": _reset_group(), "buffer": _buffer_group(),
          "clock_scan": _scan_clock_group("clock_scan", (("d0", 1, lambda new: 0, lambda new: new),
                                                         ("d1", 1, lambda new: 1, lambda new: new)), when="SCE"),
          "set": _scan_async_group("set", "set", "SET_B", "set_b", "Q_N")}
CELL_GROUPS = {"sg13g2_dfrbp_1": ("clock", "reset"), "sg13g2_dfrbpq_2": ("clock", "reset"),
               "sg13g2_sdfbbp_1": ("clock", "clock_scan", "reset", "set"),
               "sg13g2_buf_1": ("buffer",), "sg13g2_buf_2": ("buffer",), "sg13g2_buf_8": ("buffer",),
               "sg13g2_buf_16": ("buffer",)}

# a side state this far below the slowest in every measure at every pilot point is not simulated further
SIDE_MARGIN = 0.03


@dataclass
class Failure:
    group: str
    side: str
    transition: float
    load: float
    output: str
    final: float
    expected: float

    def __str__(self):
        side = f" side {self.side}" if self.side else ""
        return (f"{self.group}{side} at transition {self.transition * 1e9:.4g} ns, load {self.load * 1e15:.4g} fF: "
                f"{self.output} ended at {self.final:.3g} V, expected {self.expected:.3g} V")


@dataclass
class Bench:
    """What every deck of one cell at one corner shares."""
    cell: str
    corner: object
    netlist: Path
    thresholds: Thresholds
    folder: Path
    pool: object
    # absolute cap on the delay decks' step, chosen by choose_step; None where the edge rule is finer
    max_step: float = None
    step_study: dict = None

    def __post_init__(self):
        self.flop = CELLS.get(self.cell)
        if self.flop:
            check_storage(self.netlist, self.flop)
        self.header = spice.header(self.corner)
        self.history = {}
        self.ports = netlist_ports(self.netlist, self.cell)


def _point_label(transition, load):
    return f"t{transition * 1e9:.5g}n_l{load * 1e15:.5g}f"


def _fields(bench, group, side, transition, load, estimate):
    estimate, edge = estimate
    ramp = bench.thresholds.full_swing(transition)
    t_start = max(0.2 * estimate, 10e-12)
    t_end = t_start + ramp
    tstop = t_end + WINDOW_AFTER * estimate
    tstep = min(estimate / STEPS_PER_ESTIMATE, tstop / STEPS_PER_WINDOW, edge / STEPS_PER_EDGE,
                bench.max_step or math.inf)
    limits = bench.thresholds
    fields = dict(header=bench.header.rstrip(), netlist=bench.netlist, cell=bench.cell, corner=bench.corner.name,
                  transition_ns=f"{transition * 1e9:.5g}", load_ff=f"{load * 1e15:.5g}", load=f"{load:.6e}",
                  t_start=f"{t_start:.6e}", t_end=f"{t_end:.6e}", t_settle=f"{t_start / 2:.6e}",
                  tstop=f"{tstop:.6e}", tstep=f"{tstep:.6e}", t_final=f"{tstop - 2 * tstep:.6e}",
                  ic="\n".join(_preset(bench, group, preset) for preset in side.presets),
                  input_rise=limits.input_rise, input_fall=limits.input_fall, output_rise=limits.output_rise,
                  output_fall=limits.output_fall, slew_low=limits.slew_low, slew_high=limits.slew_high)
    fields.update(side.fields)
    for instance, wiring in group.wiring.items():
        fields[f"ports_{instance}"] = " ".join(port_nodes(bench, wiring, group.deck))
    if group.duts:
        fields.update(duts=_dut_lines(bench, group, side, fields["load"]), measures=_measure_lines(group, fields))
    fields.update(pin=next(iter(group.arcs))[0], related_pin=group.related_pin)
    return fields


def port_nodes(bench, wiring, deck, optional=()):
    """A DUT's nodes in the order of its netlist's ports.

    A port of the netlist that the deck does not wire would float, and a port the deck wires that the
    netlist lacks would leave the deck measuring a node nothing drives; both are errors naming the port.
    optional lists ports the deck wires only where the cell has them.
    """
    unwired = [port for port in bench.ports if port not in wiring]
    if unwired:
        raise CellError(f"{bench.netlist}: port(s) {', '.join(unwired)} of {bench.cell} have no node in the "
                        f"{deck} deck")
    lacking = [port for port in wiring if port not in bench.ports and port not in optional]
    if lacking:
        raise CellError(f"{bench.netlist}: {bench.cell} has no port {', '.join(lacking)}, which the {deck} deck needs")
    return [wiring[port] for port in bench.ports]


def _dut_lines(bench, group, side, load):
    """Each block's DUT instances in port order, then the load on each DUT's measured output."""
    blocks = []
    for block in group.duts:
        lines = []
        for dut in block:
            nodes = [Template(node).substitute(side.fields) for node in port_nodes(bench, dut.wiring, group.deck)]
            lines.append(f"{dut.instance} {' '.join(nodes)} {bench.cell}")
        lines += [f"c{dut.instance[1:]} {dut.node} 0 {load}" for dut in block]
        blocks.append("\n".join(lines))
    return "\n\n".join(blocks)


# one .meas per table: delay from the trigger's to the output's threshold, transition between the
# slew thresholds in the output's direction; then the output's level at the end of the window
_DELAY = (".meas tran {name} trig v({trigger}) val={{{trigger_level}*vdd}} {trigger_edge}=1 td={td} "
          "targ v({node}) val={{{level}*vdd}} {edge}=1 td={td}")
_TRANSITION = (".meas tran {name} trig v({node}) val={{{first}*vdd}} {edge}=1 td={td} "
               "targ v({node}) val={{{last}*vdd}} {edge}=1 td={td}")
_FINAL = ".meas tran {name} find v({node}) at={at}"


def _measure_lines(group, fields):
    trigger, trigger_edge = group.trigger
    lines = []
    for dut in group.dut_list():
        suffix, edge = MEASURE_SUFFIX[dut.output], dut.edge
        first, last = ("slew_low", "slew_high") if edge == "rise" else ("slew_high", "slew_low")
        lines.append(_DELAY.format(name=f"cell_{edge}_{suffix}", trigger=trigger,
                                   trigger_level=fields[f"input_{trigger_edge}"], trigger_edge=trigger_edge,
                                   node=dut.node, level=fields[f"output_{edge}"], edge=edge, td=fields["t_settle"]))
        lines.append(_TRANSITION.format(name=f"{edge}_transition_{suffix}", node=dut.node, first=fields[first],
                                        last=fields[last], edge=edge, td=fields["t_settle"]))
    lines += [_FINAL.format(name=f"final_{dut.node}", node=dut.node, at=fields["t_final"]) for dut in group.dut_list()]
    return "\n".join(lines)


def _preset(bench, group, preset):
    """.ic of one DUT: every internal node from the group's history run, or the storage nodes alone before it.

    A cell without Q_N has no Q_N node in any deck, so its DUTs get no Q_N level whatever the preset names.
    """
    instance, q, master, q_node, qn_node = preset[:5]
    if "Q_N" not in bench.ports:
        qn_node = None
    states = bench.history.get(group.name)
    if states is None:
        return bench.flop.preset(instance, q, master, q_node, qn_node)
    levels = states[history_state(preset)]
    cards = [f"v({instance}.{node})={value:.6g}" for node, value in levels.items() if node not in ("Q", "Q_N")]
    cards.append(f"v({q_node})={levels['Q']:.6g}")
    if qn_node is not None:
        cards.append(f"v({qn_node})={levels['Q_N']:.6g}")
    return ".ic " + " ".join(cards)


def history_state(preset):
    """The state a preset names in the history run: (q, master, CLK, D), then SCD and SCE in a scan form."""
    return preset[1:3] + preset[5:]


def run_history(bench, group, transition, settle):
    """Node voltages of every DUT state after the clock and data edges that lead up to a measured edge.

    Nodes between two off transistors keep the charge that the last edges left on them, and at low
    supply that charge moves a delay by several percent (tt_0p60V_m40C CLK->Q_N: 2.83 ns from a bare
    preset of the storage nodes, 2.98 ns after a real clock-in). So each state is reached the way a
    circuit reaches it, and its every node seeds the .ic of the point decks. A state ending with CLK
    low starts with CLK high and sees CLK fall, then D move; one ending with CLK high sees CLK rise
    with D at the stored value, then D move. A cell without Q_N has Q alone measured and preset. In a
    scan form SCD starts at the stored value and moves with D, SCE is held at its level throughout (both
    mux inputs agree before the data edge, so the value clocked in is the stored one whatever SCE is),
    and SET_B is high.
    """
    states = sorted({history_state(preset) for side in group.sides for preset in side.presets})
    scan = any(len(state) > 4 for state in states)
    ports = netlist_ports(bench.netlist, bench.cell)
    nodes = internal_nodes(bench.netlist, bench.cell)
    outputs = ["Q", "Q_N"] if "Q_N" in ports else ["Q"]
    ramp = bench.thresholds.full_swing(transition)
    t_clock = max(0.1 * settle, 10e-12)
    t_data = t_clock + ramp + settle
    t_end = t_data + ramp + settle
    tstop = t_end + ramp
    sources = [f"vclkfall clkfall 0 pwl(0 {{vdd}} {t_clock:.6e} {{vdd}} {t_clock + ramp:.6e} 0)",
               f"vclkrise clkrise 0 pwl(0 0 {t_clock:.6e} 0 {t_clock + ramp:.6e} {{vdd}})"]
    if scan:
        sources += ["vone one 0 {vdd}", "vzero zero 0 0"]
    instances, ic, measures = [], [], []
    for number, (q, master, clock, data, *scan_levels) in enumerate(states):
        sources.append(f"vd{number} d{number} 0 pwl(0 {{{q}*vdd}} {t_data:.6e} {{{q}*vdd}} "
                       f"{t_data + ramp:.6e} {{{data}*vdd}})")
        wiring = {"CLK": "clkrise" if clock else "clkfall", "D": f"d{number}", "RESET_B": "reset_b",
                  "VDD": "vdd", "VSS": "vss", "Q": f"q{number}", "Q_N": f"qn{number}"}
        if scan_levels:
            scan_data, scan_enable = scan_levels
            sources.append(f"vs{number} s{number} 0 pwl(0 {{{q}*vdd}} {t_data:.6e} {{{q}*vdd}} "
                           f"{t_data + ramp:.6e} {{{scan_data}*vdd}})")
            wiring.update({"SCD": f"s{number}", "SCE": RAIL[scan_enable], "SET_B": "one"})
        instances.append(f"xh{number} {' '.join(port_nodes(bench, wiring, 'history', ('Q_N',)))} {bench.cell}")
        ic.append(bench.flop.preset(f"xh{number}", q, q, f"q{number}", f"qn{number}" if "Q_N" in outputs else None))
        probes = [(node, f"xh{number}.{node}") for node in nodes] + [(port, wiring[port]) for port in outputs]
        measures += [f".meas tran h{number}_{node.lower()} find v({probe}) at={t_end:.6e}" for node, probe in probes]
    fields = dict(header=bench.header.rstrip(), netlist=bench.netlist, cell=bench.cell, corner=bench.corner.name,
                  sources="\n".join(sources), instances="\n".join(instances), ic="\n".join(ic),
                  measures="\n".join(measures), tstop=f"{tstop:.6e}",
                  tstep=f"{min(settle / STEPS_PER_ESTIMATE, tstop / STEPS_PER_WINDOW):.6e}")
    deck = spice.render("history", **fields)
    folder = bench.folder / group.name / "history"
    values = bench.pool.map([(f"{bench.cell} {group.name} history", deck, folder)], title=bench.corner.name)[0]
    vdd = bench.corner.vdd
    result = {}
    for number, state in enumerate(states):
        levels = {node: values[f"h{number}_{node.lower()}"] for node in nodes + outputs}
        if any(level is None for level in levels.values()):
            raise spice.SpiceError(f"{folder}: a history node was not measured")
        stored = levels["Q"] / vdd
        if abs(stored - state[0]) > 1 - FINAL_SHARE:
            raise FunctionalFailure(f"{folder}: state {state} ended with Q at {levels['Q']:.3g} V")
        result[state] = levels
    return result


def _failures(bench, group, side, transition, load, values, where):
    found = []
    vdd = bench.corner.vdd
    for name, level in group.finals.items():
        final = values[name]
        if final is None:
            raise spice.SpiceError(f"{where}: {name} not measured")
        reached = final > FINAL_SHARE * vdd if level else final < (1 - FINAL_SHARE) * vdd
        if not reached:
            found.append(Failure(group.name, side.label, transition, load, name[len("final_"):], final, level * vdd))
    return found


def point_deck(bench, group, side, transition, load, estimate):
    """The deck of one point in one side state."""
    return spice.render(group.deck, **_fields(bench, group, side, transition, load, estimate))


def run_points(bench, group, sides, points, estimate, tag):
    """Simulate every (transition, load) point in every side state.

    Returns per point ({side label: measures}, [functional failures]). A measure that failed
    although every DUT of its deck switched is an error of the deck, not a failure of the cell.
    """
    runs, keys = [], []
    for transition, load in points:
        for side in sides:
            deck = point_deck(bench, group, side, transition, load, estimate(transition, load))
            label = _point_label(transition, load) + (f"_{side.label}" if side.label else "")
            runs.append((f"{bench.cell} {group.name} {label}", deck, bench.folder / group.name / tag / label))
            keys.append(((transition, load), side))
    results = bench.pool.map(runs, title=bench.corner.name)
    found = {point: ({}, []) for point in points}
    for ((point, side), values), (_, _, folder) in zip(zip(keys, results), runs):
        failures = _failures(bench, group, side, *point, values, folder)
        if not failures:
            broken = [name for name in group.measures() if values[name] is None]
            if broken:
                raise spice.SpiceError(f"{folder}: {broken[0]} failed although every output switched")
        found[point][0][side.label] = values
        found[point][1].extend(failures)
    return [found[point] for point in points]


def arc_values(group, by_side):
    """{(pin, timing_type): {table: value}}, each table the slowest over the side states simulated.

    Delay and transition are each taken at their own slowest side state, so both tables stay
    continuous where the slowest state changes. A point where any side state failed gives NaN.
    """
    result = {}
    for arc, tables in group.arcs.items():
        entry = {}
        for table, measure in tables.items():
            numbers = [values[measure] for values in by_side.values()]
            entry[table] = math.nan if not numbers or None in numbers else max(numbers)
        result[arc] = entry
    return result


def slowest_sides(group, by_side):
    """{(pin, timing_type): {table: label}}: the side state whose measure arc_values takes at a point, the
    first in side order on a tie, None where a side state failed."""
    result = {}
    for arc, tables in group.arcs.items():
        entry = {}
        for table, measure in tables.items():
            numbers = {label: values[measure] for label, values in by_side.items()}
            entry[table] = None if not numbers or None in numbers.values() else max(numbers, key=numbers.get)
        result[arc] = entry
    return result


def side_counts(group, points, results):
    """{(arc, table): {label: points}}: how many of the points each side state set each table at; a point
    where a side state failed counts for none. results holds ({label: measures}, failures) per point."""
    counts = {(arc, table): {} for arc, tables in group.arcs.items() for table in tables}
    for point, (by_side, _) in zip(points, results):
        for arc, tables in slowest_sides(group, by_side).items():
            for table, label in tables.items():
                if label is not None:
                    counts[(arc, table)][label] = counts[(arc, table)].get(label, 0) + 1
    return counts


def kept_sides(group, pilot_results, margin=SIDE_MARGIN):
    """Side states within margin of the slowest, for some measure at some pilot point, with the least shortfall of the rest."""
    if len(group.sides) == 1:
        return group.sides, {}
    keep, closest = set(), {}
    for by_side, _ in pilot_results:
        for measure in group.measures():
            numbers = {label: values[measure] for label, values in by_side.items()}
            top = max(numbers.values())
            for label, number in numbers.items():
                shortfall = (top - number) / top
                closest[label] = min(closest.get(label, 1.0), shortfall)
                if shortfall <= margin:
                    keep.add(label)
    dropped = {label: value for label, value in closest.items() if label not in keep}
    return tuple(side for side in group.sides if side.label in keep), dropped


def grown(bench, group, sides, points, tag):
    """Run points with a window that grows by count until every DUT switches; (results, window).

    The group is taken as the bench's cell is measured (for_cell), so its results hold that cell's arcs.
    """
    group = for_cell(group, bench.ports)
    sides = _same_sides(group, sides)
    window = PILOT_FIRST_WINDOW
    for attempt in range(PILOT_TRIES):
        # before any measure the window is also the edge scale
        results = run_points(bench, group, sides, points, lambda t, l, w=window: (w, w), f"{tag}{attempt}")
        if not any(failures for _, failures in results):
            return results, window
        window *= PILOT_GROWTH
    failures = [str(failure) for _, found in results for failure in found]
    raise FunctionalFailure(f"{bench.cell} {group.name} at {bench.corner.name}: a DUT did not switch within "
                           f"{PILOT_TRIES} windows up to {window / PILOT_GROWTH * 1e9:.3g} ns: {failures[0]}")


def pilot(bench, group, transitions, loads):
    """Every side state at the four corners of the grid.

    Returns the window estimator, the side states kept and the dropped ones with their least shortfall.
    """
    points = [(t, l) for t in (transitions[0], transitions[-1]) for l in (loads[0], loads[-1])]
    results, _ = grown(bench, group, group.sides, points, "pilot")
    window, edge = {}, {}
    for point, (by_side, _) in zip(points, results):
        window[point] = max(values[name] for values in by_side.values() for name in group.measures())
        edge[point] = min(values[name] for values in by_side.values() for name in group.measures()
                          if "transition" in name)
    sides, dropped = kept_sides(group, results)
    return _estimator(transitions, loads, window, edge), sides, dropped


def _estimator(transitions, loads, window, edge):
    """(window scale, fastest edge) at a point, bilinear over the pilot's four corners."""
    t_low, t_high, l_low, l_high = transitions[0], transitions[-1], loads[0], loads[-1]
    corners = [[(t_low, l_low), (t_low, l_high)], [(t_high, l_low), (t_high, l_high)]]
    window_table = Table([t_low, t_high], [l_low, l_high], [[window[p] for p in row] for row in corners])
    edge_table = Table([t_low, t_high], [l_low, l_high], [[edge[p] for p in row] for row in corners])
    least_window = min(window.values())
    least_edge = min(edge.values())

    def estimate(transition, load):
        # half again the slowest measure keeps the whole output edge inside the window
        return (1.5 * max(window_table(transition, load), least_window),
                max(edge_table(transition, load), least_edge))
    return estimate


@dataclass
class GroupResult:
    group: str
    index_1: np.ndarray
    index_2: np.ndarray
    tables: dict = field(default_factory=dict)
    failures: list = field(default_factory=list)
    misses: list = field(default_factory=list)
    passes: int = 0
    worst_midpoint: dict = field(default_factory=dict)
    sides: tuple = ()
    dropped_sides: dict = field(default_factory=dict)
    # (arc, table) -> {side label: grid points of the final grid where that side state set the value}
    set_by: dict = field(default_factory=dict)


def edge_rule_step(bench, group, sides, point, estimate):
    """The step that the window and edge rules give at a point, with no absolute cap."""
    fields = _fields(bench, group, sides[0], *point, estimate(*point))
    return min(float(fields["tstep"]), estimate(*point)[1] / STEPS_PER_EDGE)


def agree(value, reference, pct=STEP_AGREE_PCT, absolute=STEP_AGREE_ABS):
    """True where value is within pct or absolute (the larger) of reference."""
    return abs(value - reference) <= max(pct / 100 * abs(reference), absolute)


def choose_step(bench, group, sides, point, estimate):
    """Set bench.max_step from a convergence run at one point; the study goes to bench.step_study.

    Where the edge rule already gives a step no longer than the least candidate, no run is made and no
    cap is set. Otherwise the point is run once per candidate cap, and the longest cap whose every
    measure of every side state agrees with the shortest run's (and every cap between them too) is
    chosen. The shortest run is the reference and shows nothing of itself, so where no longer cap
    agrees with it the step is halved and run again, at most STEP_HALVINGS times; a study that ends
    with no agreeing pair is an error. A candidate whose DUTs fail is a functional failure.
    """
    free = edge_rule_step(bench, group, sides, point, estimate)
    study = {"group": group.name, "transition": point[0], "load": point[1], "edge_rule_step": free, "runs": []}
    bench.step_study = study
    if free <= min(STEP_CANDIDATES):
        bench.max_step = None
        return None
    results = []

    def run(cap):
        bench.max_step = cap
        before = (bench.pool.runs, bench.pool.core_seconds)
        (by_side, failures), = run_points(bench, group, sides, [point], estimate, f"step{cap * 1e12:.0f}ps")
        if failures:
            raise FunctionalFailure(f"{bench.cell} {group.name} at {bench.corner.name}: step study at cap "
                                    f"{cap * 1e9:g} ns: {failures[0]}")
        seconds = (bench.pool.core_seconds - before[1]) / max(bench.pool.runs - before[0], 1)
        results.append((cap, by_side, seconds))

    for cap in sorted(STEP_CANDIDATES, reverse=True):
        run(cap)
    for halving in range(STEP_HALVINGS + 1):
        reference = results[-1][1]
        study["runs"] = []
        for cap, by_side, seconds in results:
            worst = max(abs(values[name] - reference[label][name]) for label, values in by_side.items()
                        for name in group.measures())
            agreed = all(agree(values[name], reference[label][name]) for label, values in by_side.items()
                         for name in group.measures())
            study["runs"].append({"cap": cap, "seconds": seconds, "worst_difference": worst, "agrees": agreed})
        chosen = pick_step(study["runs"])
        if chosen > results[-1][0]:
            bench.max_step = study["chosen"] = chosen
            return chosen
        if halving < STEP_HALVINGS:
            run(results[-1][0] / 2)
    raise spice.SpiceError(f"{bench.cell} {group.name} at {bench.corner.name}: the step study found no two "
                           f"caps that agree down to {results[-1][0] * 1e12:.3g} ps at {_point_label(*point)}")


def pick_step(runs):
    """The longest cap such that it and every shorter cap agree with the shortest; runs hold cap and agrees.

    The shortest itself is returned where the next longer one does not agree."""
    ordered = sorted(runs, key=lambda run: run["cap"])
    chosen = ordered[0]["cap"]
    for run in ordered[1:]:
        if not run["agrees"]:
            break
        chosen = run["cap"]
    return chosen


def characterise_group(bench, group, transitions, loads):
    """Grid, every midpoint and refinement of one group, at most MAX_PASSES times; the tables are the
    arcs of the group as the bench's cell is measured (for_cell)."""
    group = for_cell(group, bench.ports)
    estimate, sides, dropped = pilot(bench, group, transitions, loads)
    if any(side.presets for side in group.sides):
        settle = max(estimate(t, l)[0] for t in (transitions[0], transitions[-1]) for l in (loads[0], loads[-1]))
        bench.history[group.name] = run_history(bench, group, transitions[0], settle)
    if bench.step_study is None:
        choose_step(bench, group, sides, (transitions[0], loads[0]), estimate)
    cache = {}

    def measure(points, tag):
        todo = [point for point in dict.fromkeys(points) if point not in cache]
        for point, result in zip(todo, run_points(bench, group, sides, todo, estimate, tag)):
            cache[point] = result

    index_1, index_2 = np.array(transitions, float), np.array(loads, float)
    result = GroupResult(group.name, index_1, index_2, sides=tuple(side.label for side in sides),
                         dropped_sides=dropped)
    for attempt in range(MAX_PASSES + 1):
        measure([(t, l) for t in index_1 for l in index_2], f"grid{attempt}")
        centres = [(t, l) for t in midpoints(index_1) for l in midpoints(index_2)]
        measure(centres, f"mid{attempt}")
        grid = _tables(group, index_1, index_2, cache)
        misses, worst = _misses(group, grid, index_1, index_2, cache)
        result.passes, result.worst_midpoint, result.misses = attempt, worst, misses
        if not misses or attempt == MAX_PASSES:
            break
        refine_1, refine_2 = _axes_to_refine(group, grid, index_1, index_2, misses, measure, cache, attempt)
        index_1, index_2 = refine(index_1, refine_1), refine(index_2, refine_2)
    result.index_1, result.index_2 = index_1, index_2
    result.tables = grid
    grid_points = [(t, l) for t in index_1 for l in index_2]
    result.set_by = side_counts(group, grid_points, [cache[point] for point in grid_points])
    used = grid_points + centres
    result.failures = [failure for point in used for failure in cache[point][1]]
    return result


def _misses(group, grid, index_1, index_2, cache):
    """Centres where bilinear interpolation misses, as (arc, table, i, j, predicted, simulated), and the worst error."""
    misses, worst = [], {}
    for arc, tables in grid.items():
        for name, table in tables.items():
            if np.isnan(table.values).any():
                continue
            for i, t in enumerate(midpoints(index_1)):
                for j, l in enumerate(midpoints(index_2)):
                    simulated = arc_values(group, cache[(t, l)][0])[arc][name]
                    if math.isnan(simulated):
                        continue
                    predicted = table(t, l)
                    relative = abs(predicted - simulated) / abs(simulated)
                    if (arc, name) not in worst or relative > worst[(arc, name)][0]:
                        worst[(arc, name)] = (relative, abs(predicted - simulated), t, l)
                    if midpoint_miss(predicted, simulated):
                        misses.append((arc, name, i, j, predicted, simulated))
    return misses, worst


def _axes_to_refine(group, grid, index_1, index_2, misses, measure, cache, attempt):
    """Intervals to split, found from the edge midpoints beside each missed centre.

    The edge midpoint on the transition axis shows that axis' curvature alone, and likewise for load;
    where neither edge misses the error is the twist term and both intervals are split.
    """
    cells = sorted({(i, j) for _, _, i, j, _, _ in misses})
    mid_1, mid_2 = midpoints(index_1), midpoints(index_2)
    edges = [(mid_1[i], index_2[j]) for i, j in cells] + [(index_1[i], mid_2[j]) for i, j in cells]
    measure(edges, f"edge{attempt}")
    refine_1, refine_2 = set(), set()
    for i, j in cells:
        along_1 = along_2 = False
        for arc, name, *_ in [miss for miss in misses if miss[2:4] == (i, j)]:
            table = grid[arc][name]
            for point, axis in (((mid_1[i], index_2[j]), 1), ((index_1[i], mid_2[j]), 2)):
                simulated = arc_values(group, cache[point][0])[arc][name]
                if not math.isnan(simulated) and midpoint_miss(table(*point), simulated):
                    along_1 |= axis == 1
                    along_2 |= axis == 2
        if along_1 or not along_2:
            refine_1.add(i)
        if along_2 or not along_1:
            refine_2.add(j)
    return refine_1, refine_2


def _tables(group, index_1, index_2, cache):
    tables = {}
    for arc, names in group.arcs.items():
        tables[arc] = {}
        for name in names:
            values = np.array([[arc_values(group, cache[(t, l)][0])[arc][name] for l in index_2]
                               for t in index_1])
            tables[arc][name] = Table(index_1, index_2, values)
    return tables


# input pin capacitance: the other inputs and the stored state, chosen so that no output moves
CAPACITANCE_STATES = {
    # D and SCD each with the mux selecting it and CLK low, so the open master follows it as dfrbp's D;
    # SET_B starts low (asserted) with a stored 1 that D and SCD at 1 agree with
    "sg13g2_sdfbbp_1": {"CLK": ({"D": 0, "SCD": 0, "SCE": 0, "RESET_B": 1, "SET_B": 1}, 0, 0),
                        "D": ({"CLK": 0, "SCD": 0, "SCE": 0, "RESET_B": 1, "SET_B": 1}, 0, 0),
                        "SCD": ({"CLK": 0, "D": 0, "SCE": 1, "RESET_B": 1, "SET_B": 1}, 0, 0),
                        "SCE": ({"CLK": 0, "D": 0, "SCD": 0, "RESET_B": 1, "SET_B": 1}, 0, 0),
                        "RESET_B": ({"CLK": 0, "D": 0, "SCD": 0, "SCE": 0, "SET_B": 1}, 0, 0),
                        "SET_B": ({"CLK": 0, "D": 1, "SCD": 1, "SCE": 0, "RESET_B": 1}, 1, 1)},
    "sg13g2_dfrbp_1": {"CLK": ({"D": 0, "RESET_B": 1}, 0, 0),
                       "D": ({"CLK": 0, "RESET_B": 1}, 0, 0),
                       "RESET_B": ({"CLK": 0, "D": 0}, 0, 0)},
    "sg13g2_dfrbpq_2": {"CLK": ({"D": 0, "RESET_B": 1}, 0, 0),
                        "D": ({"CLK": 0, "RESET_B": 1}, 0, 0),
                        "RESET_B": ({"CLK": 0, "D": 0}, 0, 0)},
    "sg13g2_buf_1": {"A": ({}, 0, 0)},
    "sg13g2_buf_2": {"A": ({}, 0, 0)},
    "sg13g2_buf_8": {"A": ({}, 0, 0)},
    "sg13g2_buf_16": {"A": ({}, 0, 0)},
}


def capacitance(bench, pin, ports, transition, window, sides=None, preset=True):
    """Rise and fall capacitance of one input pin, charge delivered by its source over the swing."""
    if sides is None:
        sides, q, master = CAPACITANCE_STATES[bench.cell][pin]
    else:
        q = master = 0
    nodes = []
    for port in ports:
        if port == pin:
            nodes.append("pin")
        elif port in ("VDD", "VSS"):
            nodes.append(port.lower())
        elif port in sides:
            nodes.append("one" if sides[port] else "zero")
        else:
            nodes.append(f"out_{port.lower()}")
    instance = f"xdut {' '.join(nodes)} {bench.cell}"
    ramp = bench.thresholds.full_swing(transition)
    t_rise = max(0.1 * window, 10e-12)
    t_fall = t_rise + ramp + window
    tstop = t_fall + ramp + window
    tstep = min(window / STEPS_PER_ESTIMATE, tstop / STEPS_PER_WINDOW, ramp / STEPS_PER_RAMP)
    ic = ""
    if preset and bench.flop:
        ic = bench.flop.preset("xdut", q, master, "out_q", "out_q_n" if "Q_N" in ports else None)
    fields = dict(header=bench.header.rstrip(), netlist=bench.netlist, cell=bench.cell, corner=bench.corner.name,
                  pin=pin, transition_ns=f"{transition * 1e9:.5g}", instance=instance, ic=ic,
                  t_rise=f"{t_rise:.6e}", t_rise_end=f"{t_rise + ramp:.6e}", t_fall=f"{t_fall:.6e}",
                  t_fall_end=f"{t_fall + ramp:.6e}", tstop=f"{tstop:.6e}", tstep=f"{tstep:.6e}",
                  t_final=f"{tstop - 2 * tstep:.6e}")
    deck = spice.render("capacitance", **fields)
    return deck, bench.folder / "capacitance" / pin


def capacitance_values(bench, values, where):
    vdd = bench.corner.vdd
    for name in ("swing_rise", "swing_fall", "charge_rise", "charge_fall"):
        if values[name] is None:
            raise spice.SpiceError(f"{where}: {name} failed")
    if abs(values["swing_rise"] - vdd) > 0.01 * vdd or abs(values["swing_fall"]) > 0.01 * vdd:
        raise spice.SpiceError(f"{where}: pin did not swing rail to rail")
    return {"rise_capacitance": abs(values["charge_rise"]) / vdd,
            "fall_capacitance": abs(values["charge_fall"]) / vdd}
