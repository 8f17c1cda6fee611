"""Liberty conventions of the shipped library, and the writer of our measured NLDM library.

NLDM tables as the Liberty reference defines them: index_1 input (or constrained pin) transition,
index_2 output load (or related pin transition). Every number in a cell is ours except area.

Timing checks (setup_rising, hold_rising, recovery_rising, removal_rising, min_pulse_width) are
written as the shipped cell writes them: in the constrained pin's group, with its related_pin,
sdf_edges, when and sdf_cond, the tables it lists, and the variables of the template its tables name
(CONSTRAINT_4x4, mpw_CONSTRAINT_4x4 in the kit). The template's variables fix the table's dimension:
a min_pulse_width table of the kit is 1-D in constrained_pin_transition (Table1D), rise_constraint
its high pulse and fall_constraint its low.

Every written template is named by its variables and the table's shape, variable by variable
(input_transition_7_x_output_load_10, constrained_transition_32), and declared once, with the
shipped variable names, only where a table names it.
"""
from dataclasses import dataclass, field
from pathlib import Path
import math
import re

import numpy as np

from belowrail.char.arcs import (CellInfo, LibertyError, cell_group, declared_templates, plain, read_cell,
                                 read_library_group, template_name, template_variables, timing_groups)
# Table1D lives with Table so that arcs.py can read check tables; callers keep importing it from here
from belowrail.char.tables import Table, Table1D  # noqa: F401
from belowrail.units import LibertyUnits

UNIT_ATTRIBUTES = ("time_unit", "capacitive_load_unit", "voltage_unit", "current_unit",
                   "leakage_power_unit", "pulling_resistance_unit")
THRESHOLD_ATTRIBUTES = (
    "input_threshold_pct_rise", "input_threshold_pct_fall",
    "output_threshold_pct_rise", "output_threshold_pct_fall",
    "slew_lower_threshold_pct_rise", "slew_lower_threshold_pct_fall",
    "slew_upper_threshold_pct_rise", "slew_upper_threshold_pct_fall",
)
DEFAULT_ATTRIBUTES = ("default_fanout_load", "default_max_fanout", "default_cell_leakage_power",
                      "default_leakage_power_density", "default_input_pin_cap", "default_output_pin_cap")
DELAY_TABLES = ("cell_rise", "rise_transition", "cell_fall", "fall_transition")
CONSTRAINT_TABLES = ("rise_constraint", "fall_constraint")
KIT_PREFIX = "sg13g2_stdcell_"
DIGITS = 6


@dataclass(frozen=True)
class Conventions:
    path: Path
    time_unit: str
    capacitive_load_unit: str
    voltage_unit: str
    current_unit: str
    leakage_power_unit: str
    pulling_resistance_unit: str
    delay_model: str
    thresholds: dict[str, float]
    slew_derate_from_library: float
    in_place_swap_mode: str
    defaults: dict[str, float]

    @property
    def units(self):
        return LibertyUnits(time=self.time_unit, capacitance=self.capacitive_load_unit,
                            voltage=self.voltage_unit, current=self.current_unit,
                            leakage_power=self.leakage_power_unit,
                            resistance=self.pulling_resistance_unit)

    def _common(self, *names):
        values = {self.thresholds[name] for name in names}
        if len(values) != 1:
            raise LibertyError(f"{self.path}: {', '.join(names)} differ: {sorted(values)}")
        return values.pop() / 100

    @property
    def delay_threshold(self):
        """Fraction of the supply where delays are measured, common to inputs and outputs."""
        return self._common("input_threshold_pct_rise", "input_threshold_pct_fall",
                            "output_threshold_pct_rise", "output_threshold_pct_fall")

    @property
    def slew_thresholds(self):
        """(lower, upper) fractions of the supply between which transitions are measured."""
        return (self._common("slew_lower_threshold_pct_rise", "slew_lower_threshold_pct_fall"),
                self._common("slew_upper_threshold_pct_rise", "slew_upper_threshold_pct_fall"))

    @property
    def slew_derate(self):
        """Liberty transition = measured threshold-to-threshold time x derate."""
        return self.slew_derate_from_library


def _number(value):
    return float(value) if isinstance(value, (int, float)) else None


def read_conventions(path):
    path = Path(path)
    library = read_library_group(path)

    def text(name):
        value = library.get(name)
        if value is None:
            raise LibertyError(f"{path}: library header has no {name}")
        # complex attribute (1,pf)
        if isinstance(value, list):
            return "(" + ",".join(str(plain(part) or part) for part in value) + ")"
        found = plain(value)
        return found if found is not None else str(value)

    def number(name):
        value = _number(library.get(name))
        if value is None:
            raise LibertyError(f"{path}: library header has no numeric {name}")
        return value

    return Conventions(
        path=path,
        **{name: text(name) for name in UNIT_ATTRIBUTES},
        delay_model=text("delay_model"),
        thresholds={name: number(name) for name in THRESHOLD_ATTRIBUTES},
        slew_derate_from_library=number("slew_derate_from_library"),
        in_place_swap_mode=text("in_place_swap_mode"),
        defaults={name: number(name) for name in DEFAULT_ATTRIBUTES},
    )


@dataclass
class TimingModel:
    """One timing group of a cell: delay tables (Table) or, for a timing check, constraint tables on
    the shipped group's template (Table, or Table1D where that template has one variable)."""
    pin: str
    related_pin: str
    timing_type: str
    tables: dict[str, Table]
    when: str | None = None

    @property
    def key(self):
        return (self.pin, self.related_pin, self.timing_type, self.when)


@dataclass
class CellModel:
    name: str
    capacitance: dict[str, dict[str, float]]
    timing: list[TimingModel] = field(default_factory=list)


def number_text(value):
    if not math.isfinite(value):
        raise LibertyError(f"value {value} is not finite")
    text = f"{value:.{DIGITS}g}"
    return "0" if text == "-0" else text


def quoted(value):
    # Liberty booleans stay bare
    return value if value in ("true", "false") else f'"{value}"'


def group_argument(value):
    return value if re.fullmatch(r"[A-Za-z_][\w]*", value) else f'"{value}"'


def table_family(name):
    if name in DELAY_TABLES:
        return "delay"
    if name in CONSTRAINT_TABLES:
        return "constraint"
    raise LibertyError(f"table {name} is not a delay or constraint table")


DELAY_VARIABLES = ("input_net_transition", "total_output_net_capacitance")
# quantity of each template variable that a table may be indexed by
VARIABLE_KIND = {
    "input_net_transition": "time",
    "constrained_pin_transition": "time",
    "related_pin_transition": "time",
    "total_output_net_capacitance": "capacitance",
    "related_out_total_output_net_capacitance": "capacitance",
}
# whose transition a variable is: the timing group's own pin or its related pin
TRANSITION_OF = {"input_net_transition": "related", "constrained_pin_transition": "pin",
                 "related_pin_transition": "related"}
LOAD_VARIABLE = "total_output_net_capacitance"
# template name part of each variable
VARIABLE_LABEL = {
    "input_net_transition": "input_transition",
    "constrained_pin_transition": "constrained_transition",
    "related_pin_transition": "related_transition",
    "total_output_net_capacitance": "output_load",
    "related_out_total_output_net_capacitance": "related_output_load",
}


def written_template(variables, shape):
    """Template name of a table: each variable's label with its index length, index_1 first."""
    return "_x_".join(f"{VARIABLE_LABEL[variable]}_{length}" for variable, length in zip(variables, shape))


@dataclass
class _Grid:
    """File-unit indices and values of one table, checked; one index per template variable."""
    template: str
    variables: tuple[str, ...]
    indices: tuple[np.ndarray, ...]
    values: np.ndarray

    def ends(self, variable):
        """Last index point of each axis indexed by variable."""
        return [index[-1] for name, index in zip(self.variables, self.indices) if name == variable]

    def starts(self, variable):
        return [index[0] for name, index in zip(self.variables, self.indices) if name == variable]


def _grid(table, name, where, units, template=None, variables=DELAY_VARIABLES):
    """A checked grid on variables: delay tables on ours, a check on those of the shipped template given."""
    table_family(name)
    values = np.asarray(table.values, float)
    index_2 = getattr(table, "index_2", None)
    indices = [np.asarray(table.index_1, float)] + ([] if index_2 is None else [np.asarray(index_2, float)])
    unknown = [variable for variable in variables if variable not in VARIABLE_KIND]
    if unknown:
        raise LibertyError(f"{where} {name}: template {template} variable {unknown[0]} is not a transition or load")
    if len(indices) != len(variables) or values.ndim != len(variables):
        raise LibertyError(f"{where} {name}: a {values.ndim}-D table with {len(indices)} index(es) does not fit "
                           f"{f'template {template}' if template else 'a delay template'} of "
                           f"{len(variables)} variable(s) ({', '.join(variables)})")
    for index in indices:
        if index.ndim != 1 or len(index) < 1:
            raise LibertyError(f"{where} {name}: indices must be non-empty vectors")
    shape = tuple(len(index) for index in indices)
    if values.shape != shape:
        raise LibertyError(f"{where} {name}: values {values.shape} do not fit indices "
                           f"{'x'.join(map(str, shape))}")
    labels = ("index_1", "index_2")[:len(indices)]
    for label, array in (*zip(labels, indices), ("values", values)):
        if not np.all(np.isfinite(array)):
            raise LibertyError(f"{where} {name}: {label} holds NaN or infinite entries")
    for label, index in zip(labels, indices):
        if np.any(np.diff(index) <= 0):
            raise LibertyError(f"{where} {name}: {label} is not strictly increasing")
    return _Grid(written_template(variables, shape), tuple(variables),
                 tuple(units.from_si(VARIABLE_KIND[variable], index) for variable, index in zip(variables, indices)),
                 units.from_si("time", values))


def shipped_templates(path, cell_name):
    """{arc key: {table: template}} of a shipped cell, and {template: variables} of its library."""
    path = Path(path)
    library = read_library_group(path, cell_name)
    variables = {name: template_variables(group) for name, group in declared_templates(library).items()}
    tables = {arc.key: {child.group_name: template_name(child) for child in timing.groups
                        if child.group_name in arc.tables}
              for arc, timing in timing_groups(cell_group(library, path, cell_name), path, cell_name)}
    return tables, variables


def _vector(values):
    return '"' + ", ".join(number_text(value) for value in values) + '"'


def _table_lines(name, grid, indent):
    pad, inner = " " * indent, " " * (indent + 2)
    # a 1-D table is one row, as the shipped file writes it
    rows = [inner + "  " + _vector(row) for row in np.atleast_2d(grid.values)]
    rows = [row + ", \\" for row in rows[:-1]] + [rows[-1] + " \\"]
    return [f"{pad}{name} ({grid.template}) {{",
            *[f"{inner}index_{n} ({_vector(index)});" for n, index in enumerate(grid.indices, 1)],
            f"{inner}values ( \\", *rows, f"{inner});",
            f"{pad}}}"]


def _group_lines(group, indent):
    pad = " " * indent
    args = ", ".join(group_argument(arg) for arg in group.args)
    lines = [f"{pad}{group.kind} ({args}) {{"]
    lines += [f"{pad}  {name} : {quoted(value)};" for name, value in group.attributes]
    for child in group.groups:
        lines += _group_lines(child, indent + 2)
    return lines + [f"{pad}}}"]


@dataclass
class _CellPlan:
    info: CellInfo
    model: CellModel
    timing: dict = field(default_factory=dict)   # arc key -> table name -> grid


def _shipped_template(arc, name, templates, variables, shipped, where):
    template = templates.get(arc.key, {}).get(name)
    if template is None:
        raise LibertyError(f"{where} {arc} {name}: the shipped table names no template in {shipped}")
    if not variables.get(template):
        raise LibertyError(f"{where} {arc} {name}: template {template} is not declared with its variables "
                           f"in {shipped}")
    return template, variables[template]


def _plan_cell(model, shipped, units, omitted):
    info = read_cell(shipped, model.name)
    where = model.name
    shipped_arcs = {arc.key: arc for arc in info.arcs}
    templates, variables = shipped_templates(shipped, model.name)
    plan = _CellPlan(info, model)
    for timing in model.timing:
        if timing.key not in shipped_arcs:
            raise LibertyError(f"{where}: no shipped timing group {timing.pin} {timing.timing_type} "
                               f"{timing.related_pin} when {timing.when} in {shipped}")
        if timing.key in plan.timing:
            raise LibertyError(f"{where}: two models for {shipped_arcs[timing.key]}")
        arc = shipped_arcs[timing.key]
        if arc.kind not in ("delay", "constraint", "pulse_width"):
            raise LibertyError(f"{where} {arc}: {arc.kind} tables are not written yet")
        if set(timing.tables) != set(arc.tables):
            raise LibertyError(f"{where} {arc}: model tables {sorted(timing.tables)} differ from "
                               f"the shipped {sorted(arc.tables)}")
        grids = {}
        for name in arc.tables:
            # a check takes the variables of the shipped cell's template
            template = () if arc.kind == "delay" else _shipped_template(arc, name, templates, variables,
                                                                          shipped, where)
            grids[name] = _grid(timing.tables[name], name, f"{where} {arc}", units, *template)
        plan.timing[timing.key] = grids
    omitted += [f"{model.name} {arc}" for arc in info.arcs if arc.key not in plan.timing]
    # measured input capacitance
    inputs = [pin for pin, attributes in info.pins.items()
              if attributes.get("direction") in ("input", "inout")]
    extra = set(model.capacitance) - set(inputs)
    if extra:
        raise LibertyError(f"{where}: capacitance given for {sorted(extra)}, not input pins of the cell")
    for pin in inputs:
        measured = model.capacitance.get(pin, {})
        for name in ("rise_capacitance", "fall_capacitance"):
            value = measured.get(name)
            if value is None or not math.isfinite(value):
                raise LibertyError(f"{where} pin {pin}: {name} is not measured ({value})")
    return plan


def _grids(plan, pin=None):
    for key, grids in plan.timing.items():
        if pin is None or key[0] == pin:
            yield from grids.values()


def _transition_ends(plan, pin=None):
    """Last transition index of each table indexed by pin's transition (every table where pin is None).

    The template's variables say whose transition an axis is: input_net_transition and
    related_pin_transition the related pin's, constrained_pin_transition the group's own pin's.
    """
    ends = []
    for (arc_pin, related, _, _), grids in plan.timing.items():
        owner = {"pin": arc_pin, "related": related}
        for grid in grids.values():
            for variable, whose in TRANSITION_OF.items():
                if pin in (None, owner[whose]):
                    ends += grid.ends(variable)
    return ends


def _pin_limits(plan):
    """{pin: {attribute: value}}: max_transition of inputs, max_ and min_capacitance of outputs.

    Each limit is the range that every one of the pin's tables covers, so a legal value is never
    extrapolated. An input with no table of its own (a data pin whose constraints are not written)
    takes the range of the whole cell.
    """
    limits = {}
    cell_ends = _transition_ends(plan)
    for pin, attributes in plan.info.pins.items():
        direction = attributes.get("direction")
        found = {}
        if direction in ("input", "inout"):
            ends = _transition_ends(plan, pin) or cell_ends
            if ends:
                found["max_transition"] = min(ends)
        grids = list(_grids(plan, pin))
        ends = [end for grid in grids for end in grid.ends(LOAD_VARIABLE)]
        starts = [start for grid in grids for start in grid.starts(LOAD_VARIABLE)]
        if direction in ("output", "inout") and ends:
            found["max_capacitance"] = min(ends)
            found["min_capacitance"] = max(starts)
        limits[pin] = found
    return limits


def _cell_lines(plan, units):
    info, model = plan.info, plan.model
    lines = [f"  cell ({info.name}) {{", f"    area : {number_text(info.area)};"]
    lines += [f"    {name} : {quoted(value)};" for name, value in info.attributes.items()]
    limits = _pin_limits(plan)
    for pin, attributes in info.pins.items():
        lines.append(f"    pin ({pin}) {{")
        lines += [f"      {name} : {quoted(value)};" for name, value in attributes.items()]
        direction = attributes.get("direction")
        # receiver side
        if direction in ("input", "inout"):
            rise = units.from_si("capacitance", model.capacitance[pin]["rise_capacitance"])
            fall = units.from_si("capacitance", model.capacitance[pin]["fall_capacitance"])
            lines += [f"      capacitance : {number_text((rise + fall) / 2)};",
                      f"      rise_capacitance : {number_text(rise)};",
                      f"      fall_capacitance : {number_text(fall)};"]
        # limits, from the characterised indices
        lines += [f"      {name} : {number_text(value)};" for name, value in limits[pin].items()]
        for arc in info.arcs:
            if arc.pin != pin or arc.key not in plan.timing:
                continue
            lines += ["      timing () {", f'        related_pin : "{arc.related_pin}";']
            for name in ("timing_sense", "timing_type", "sdf_edges"):
                if getattr(arc, name):
                    lines.append(f"        {name} : {getattr(arc, name)};")
            for name in ("when", "sdf_cond"):
                if getattr(arc, name):
                    lines.append(f'        {name} : "{getattr(arc, name)}";')
            for name in arc.tables:
                lines += _table_lines(name, plan.timing[arc.key][name], 8)
            lines.append("      }")
        lines.append("    }")
    for group in (info.storage, info.test_cell):
        if group is not None:
            lines += _group_lines(group, 4)
    return lines + ["  }"]


def _header_lines(corner, conventions, plans, generator):
    if "*/" in generator:
        raise LibertyError(f"generator {generator!r} would end the header comment")
    grids = [grid for plan in plans for grid in _grids(plan)]
    limits = [values for plan in plans for values in _pin_limits(plan).values()]
    transitions = [values["max_transition"] for values in limits if "max_transition" in values]
    loads = [values["max_capacitance"] for values in limits if "max_capacitance" in values]
    if not transitions or not loads:
        raise LibertyError(f"{corner.library}: no delay table to write")
    c = conventions
    lines = [
        f"/* Generated by `{generator}` for corner {corner.name}.",
        "   Do not edit by hand; rerun the generator instead. */",
        "",
        f"library ({corner.library}) {{",
        f"  delay_model : {c.delay_model};",
        f"  time_unit : {quoted(c.time_unit)};",
        f"  capacitive_load_unit {c.capacitive_load_unit};",
        f"  voltage_unit : {quoted(c.voltage_unit)};",
        f"  current_unit : {quoted(c.current_unit)};",
        f"  leakage_power_unit : {quoted(c.leakage_power_unit)};",
        f"  pulling_resistance_unit : {quoted(c.pulling_resistance_unit)};",
    ]
    lines += [f"  {name} : {number_text(value)};" for name, value in c.thresholds.items()]
    lines += [f"  slew_derate_from_library : {number_text(c.slew_derate_from_library)};",
              f"  in_place_swap_mode : {c.in_place_swap_mode};"]
    lines += [f"  {name} : {number_text(value)};" for name, value in c.defaults.items()]
    # corner-owned; a default limit is the least of the pins' own, so it never allows more than a cell does
    lines += [
        f"  default_max_transition : {number_text(min(transitions))};",
        f"  default_max_capacitance : {number_text(min(loads))};",
        "  nom_process : 1;",
        f"  nom_voltage : {number_text(corner.vdd)};",
        f"  nom_temperature : {number_text(corner.temp)};",
        f"  operating_conditions ({corner.name}) {{",
        "    process : 1;",
        f"    temperature : {number_text(corner.temp)};",
        f"    voltage : {number_text(corner.vdd)};",
        "  }",
        f"  default_operating_conditions : {corner.name};",
    ]
    # each template once; the tables carry their own indices, so a template states only its variables
    templates = {grid.template: grid.variables for grid in grids}
    for template, variables in sorted(templates.items()):
        lines += [f"  lu_table_template ({template}) {{",
                  *[f"    variable_{n} : {variable};" for n, variable in enumerate(variables, 1)],
                  "  }"]
    return lines


def write_library(path, corner, cells, shipped, generator):
    """Write one Liberty library of measured cells; return the shipped timing groups left out."""
    shipped = Path(shipped)
    conventions = read_conventions(shipped)
    units = conventions.units
    if not cells:
        raise LibertyError(f"{corner.library}: no cell to write")
    names = [cell.name for cell in cells]
    if len(set(names)) != len(names):
        raise LibertyError(f"{corner.library}: a cell is given twice in {names}")
    omitted = []
    plans = [_plan_cell(cell, shipped, units, omitted) for cell in cells]
    lines = _header_lines(corner, conventions, plans, generator)
    for plan in plans:
        lines += _cell_lines(plan, units)
    lines.append("}")
    text = "\n".join(lines) + "\n"
    if KIT_PREFIX in text:
        raise LibertyError(f"{corner.library}: a kit name {KIT_PREFIX}* would be written")
    Path(path).write_text(text)
    return omitted
