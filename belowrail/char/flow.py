"""Characterise cells at corners and write one Liberty file per corner."""
from dataclasses import dataclass, field
from pathlib import Path
import json

import numpy as np

from . import checks, delay
from .arcs import load_index, read_cell
from .cells import netlist_ports
from .corners import KIT_CORNERS, corner as corner_by_name, factor_cells, shipped_liberty, threshold_corners
from .liberty import CellModel, Table1D, TimingModel, read_conventions, write_library
from .inventory import decks_needed
from .pool import Pool
# report.py, vth.py, mpr/report.py and __main__.py take commit from here
from .provenance import commit  # noqa: F401
from .tables import Table, midpoints
from .thresholds import thresholds_of

REFERENCE_CORNER = "typ_1p20V_25C"
# cells whose timing checks checks.py measures (its cases wire CLK, D and RESET_B of a flip-flop with
# no other input; Q_N, where there is one, is left open)
CHECK_CELLS = ("sg13g2_dfrbp_1", "sg13g2_dfrbpq_2")
DELAY_TEMPLATE = "TIMING_DELAY_7x7ds1"
CAPACITANCE_INDEX = 2


def template_indices(path, name=DELAY_TEMPLATE):
    """index_1 and index_2 of a shipped two-variable lu_table_template, in the file's units."""
    axes = list(checks.template_axes(path, name).values())
    if len(axes) != 2:
        raise ValueError(f"{path}: template {name} has {len(axes)} variables, not two")
    return np.array(axes[0]), np.array(axes[1])


class CharacterisationError(RuntimeError):
    pass


@dataclass
class CornerResult:
    corner: object
    cell: str
    factor: float
    groups: dict = field(default_factory=dict)
    capacitance: dict = field(default_factory=dict)
    omitted: list = field(default_factory=list)
    left_out: list = field(default_factory=list)
    step_study: dict = None
    # checks.CheckResult where the run measured the cell's timing checks
    checks: object = None
    # ngspice runs, DUT-transients and core-seconds of this cell at this corner, and the Liberty values written
    cost: dict = field(default_factory=dict)


def transition_factor(cell, netlist, target, folder, pool):
    """The largest output transition of one cell at the template's last load, at target over typical.

    Kit corners keep the kit's own indices, so their tables can be compared with the kit's.
    """
    if target.name in KIT_CORNERS:
        return 1.0
    transitions, loads = template_indices(shipped_liberty(target))
    largest = {}
    for name in (REFERENCE_CORNER, target.name):
        where = corner_by_name(name)
        shipped = shipped_liberty(where)
        bench = delay.Bench(cell, where, netlist, thresholds_of(read_conventions(shipped)),
                            folder / "factor" / cell / name, pool)
        units = read_conventions(shipped).units
        point = (units.to_si("time", transitions[0]), units.to_si("capacitance", loads[-1]))
        group = delay.GROUPS[delay.CELL_GROUPS[cell][0]]
        results, _ = delay.grown(bench, group, group.sides, [point], "probe")
        by_side, _ = results[0]
        values = next(iter(by_side.values()))
        largest[name] = max(value for measure, value in values.items() if "transition" in measure)
    return largest[target.name] / largest[REFERENCE_CORNER]


def corner_factor(target, netlists, folder, pool, cells=None):
    """The corner's transition index scale: the largest ratio over the fixed cells of the corner file.

    It is a property of the corner, the same whichever cells a run builds, rounded to three digits.
    """
    cells = factor_cells() if cells is None else cells
    missing = [cell for cell in cells if cell not in netlists]
    if missing:
        raise CharacterisationError(f"{target.name}: no netlist of {', '.join(missing)}, which set the corner's "
                                    "transition index scale")
    ratios = {cell: transition_factor(cell, netlists[cell], target, Path(folder), pool) for cell in cells}
    return float(f"{max(ratios.values()):.3g}"), ratios


def characterise(cell, corner_name, netlist, folder, pool, factor, with_checks=False):
    target = corner_by_name(corner_name)
    shipped = shipped_liberty(target)
    conventions = read_conventions(shipped)
    units = conventions.units
    folder = Path(folder) / corner_name / cell
    # transitions from the template, loads from the cell's own tables: a larger drive has a wider range
    kit_transitions, _ = template_indices(shipped)
    kit_loads = load_index(shipped, cell)
    transitions = units.to_si("time", kit_transitions * factor)
    loads = units.to_si("capacitance", kit_loads)
    # every shipped table named by its deck before any run: one that no built deck measures fails here
    decks_needed(read_cell(shipped, cell), delay.CELL_GROUPS.get(cell, ()),
                 checks.KINDS if cell in CHECK_CELLS else {}, with_checks)
    bench = delay.Bench(cell, target, netlist, thresholds_of(conventions), folder, pool)
    if target.name not in [item.name for item in threshold_corners()]:
        # The step study runs at the threshold corners only. At tt_0p60V_m40C it caps the delay decks
        # at 12.5 ps, where the edge rule leaves a transition 3% off, at 5.9 times the rule's cost
        # there (about 57 min of CI on two cores), so this corner keeps the rule and the miss stands
        # open (design review R2-12).
        bench.step_study = {"skipped": "the step study runs at the threshold corners only; this corner keeps the "
                                       "edge rule (design review R2-12)"}
    result = CornerResult(target, cell, factor)
    for name in delay.CELL_GROUPS[cell]:
        result.groups[name] = delay.characterise_group(bench, delay.GROUPS[name], transitions, loads)
    result.step_study = bench.step_study

    first = next(iter(result.groups.values()))
    delays = next(iter(first.tables.values()))["cell_rise"]
    window = 3 * float(np.nanmax(delays.values[:, 0]))
    ports = netlist_ports(netlist, cell)
    runs = []
    for pin in delay.CAPACITANCE_STATES[cell]:
        deck, where = delay.capacitance(bench, pin, ports, transitions[CAPACITANCE_INDEX], window)
        runs.append((f"{cell} capacitance {pin}", deck, where))
    for (label, _, where), values in zip(runs, pool.map(runs, title=corner_name)):
        pin = label.split()[-1]
        result.capacitance[pin] = delay.capacitance_values(bench, values, where)
    if with_checks and cell in CHECK_CELLS:
        # the checks' axes are the shipped templates' times the same corner scale; Q carries the
        # cell's first load index, the least it is ever timed at (the kit does not say what load its
        # checks were measured with)
        template = shipped_liberty(corner_by_name(REFERENCE_CORNER))
        data_axis, clock_axis, pulse_axis = checks.corner_axes(shipped, template, factor, units)
        result.checks = checks.characterise_checks(bench, data_axis, clock_axis, pulse_axis, loads[0],
                                                   folder, jobs=pool.jobs)
    return result


def check_models(result):
    """TimingModels of the cell's timing checks; a group with a table left out is left out whole, since
    the shipped group lists both its tables (the reason goes to result.left_out)."""
    if result.checks is None:
        return []
    groups = {}
    for kind in checks.KINDS.values():
        groups.setdefault((kind.pin, kind.related_pin, kind.timing_type), []).append(kind)
    models = []
    for (pin, related, timing_type), kinds in groups.items():
        found = [(kind, result.checks.tables.get(kind.name)) for kind in kinds]
        bad = [(kind, table) for kind, table in found if table is None or table.left_out]
        if bad:
            for kind, table in bad:
                reason = dict(result.checks.left_out).get(kind.name) or (table.left_out if table else "not measured")
                result.left_out.append(f"{result.cell} {pin} {timing_type} {related} {kind.table}: {reason}")
            continue
        tables = {}
        for kind, table in found:
            tables[kind.table] = Table1D(table.index_1, table.values[:, 0]) if kind.one_d else \
                Table(table.index_1, table.index_2, table.values)
        models.append(TimingModel(pin, related, timing_type, tables))
    return models


def cell_model(result):
    """The CellModel to write; an arc with a functional failure or a refinement miss is left out."""
    timing = []
    for group in result.groups.values():
        for arc, tables in group.tables.items():
            pin, timing_type = arc
            related = delay.GROUPS[group.group].related_pin
            # the clock_scan group's arcs are the shipped `when "SCE"` ones; the writer takes when and
            # sdf_cond from the shipped arc that the key matches
            when = delay.GROUPS[group.group].when
            related_text = f"{related} when {when}" if when else related
            failures = [failure for failure in group.failures if arc in group_arcs_of_output(group, failure.output)]
            missed = [miss for miss in group.misses if miss[0] == arc]
            if failures:
                result.left_out.append(f"{result.cell} {pin} {timing_type} {related_text}: functional failure, "
                                       f"{len(failures)} point(s), first {failures[0]}")
                continue
            if missed:
                table, _, _, predicted, simulated = max(missed, key=lambda miss: abs(miss[4] / miss[5] - 1))[1:]
                result.left_out.append(f"{result.cell} {pin} {timing_type} {related_text}: interpolation misses after "
                                       f"{group.passes} refinements at {len(missed)} midpoint(s), worst {table} "
                                       f"{abs(predicted / simulated - 1) * 100:.2f}% "
                                       f"({abs(predicted - simulated) * 1e12:.2f} ps)")
                continue
            timing.append(TimingModel(pin, related, timing_type, dict(tables), when))
    return CellModel(result.cell, result.capacitance, timing + check_models(result))


def group_arcs_of_output(group, output):
    """Arcs touched by a failed DUT output; an unknown output touches every arc of the group."""
    name = output.lower()
    arcs = list(group.tables)
    if name.startswith("q") and not name.startswith("qn"):
        return [arc for arc in arcs if arc[0] == "Q"] or arcs
    if name.startswith("n"):
        return [arc for arc in arcs if arc[0] == "Q_N"] or arcs
    return arcs


def summary(result):
    """Plain data for build/char/<corner>/<cell>.json and the report."""
    groups = {}
    for name, group in result.groups.items():
        groups[name] = {
            "index_1_ns": list(np.round(group.index_1 * 1e9, 6)),
            "index_2_pf": list(np.round(group.index_2 * 1e12, 6)),
            "passes": group.passes,
            "sides": list(group.sides),
            "dropped_sides": {label: round(value * 100, 2) for label, value in group.dropped_sides.items()},
            # per table, the grid points of the final grid at which each side state was the slowest
            "set_by": [{"pin": arc[0], "timing_type": arc[1], "table": table, "points": dict(points)}
                       for (arc, table), points in group.set_by.items()],
            "worst_midpoint": [{"pin": arc[0], "timing_type": arc[1], "table": table, "error_pct": round(rel * 100, 3),
                                "error_ps": round(absolute * 1e12, 3), "transition_ns": round(t * 1e9, 5),
                                "load_pf": round(l * 1e12, 6)}
                               for (arc, table), (rel, absolute, t, l) in sorted(group.worst_midpoint.items())],
            "failures": [str(failure) for failure in group.failures],
            "misses": [{"pin": arc[0], "timing_type": arc[1], "table": table,
                        "transition_ns": round(float(midpoints(group.index_1)[i]) * 1e9, 5),
                        "load_pf": round(float(midpoints(group.index_2)[j]) * 1e12, 6),
                        "predicted_ns": round(predicted * 1e9, 6), "simulated_ns": round(simulated * 1e9, 6)}
                       for arc, table, i, j, predicted, simulated in group.misses],
        }
    return {"cell": result.cell, "corner": result.corner.name, "transition_factor": result.factor,
            "capacitance_pf": {pin: {kind: round(value * 1e12, 8) for kind, value in values.items()}
                               for pin, values in result.capacitance.items()},
            "groups": groups, "omitted": result.omitted, "left_out": result.left_out,
            "step_study": result.step_study, "cost": result.cost, "checks": check_summary(result.checks)}


def check_summary(found):
    """Plain data of a checks.CheckResult: the floor, and per table its axes, values, pairs and cost."""
    if found is None:
        return None
    tables = {}
    for name, table in found.tables.items():
        kind = checks.KINDS[name]
        values = [record for record in table.searches if record["value"] is not None]
        tables[name] = {
            "pin": kind.pin, "related_pin": kind.related_pin, "timing_type": kind.timing_type, "table": kind.table,
            "index_1_ns": [round(float(v) * 1e9, 6) for v in table.index_1],
            "index_2_ns": None if table.index_2 is None else [round(float(v) * 1e9, 6) for v in table.index_2],
            "values_ns": None if table.values is None else np.round(table.values * 1e9, 6).tolist(),
            "passes": table.passes, "worst": table.worst,
            "judged": [{key: (round(value * (1e12 if key == "d" else 1e9), 6) if isinstance(value, float) else value)
                        for key, value in row.items()} for row in (table.judged or [])],
            "left_out": table.left_out, "searched": table.searched, "values_found": len(values), "pairs": table.pairs,
            "written": 0 if table.values is None or table.left_out else int(table.values.size),
            "dut_transients": table.transients}
    floor = dict(found.floor)
    return {"floor": floor, "tables": tables, "left_out": found.left_out}


def values_written(model):
    """Numbers a CellModel puts in the Liberty file: table entries and pin capacitances."""
    tables = sum(table.values.size for timing in model.timing for table in timing.tables.values())
    return tables + sum(len(values) for values in model.capacitance.values())


def _counters(pool):
    return {"runs": pool.runs, "dut_transients": pool.dut_transients, "core_seconds": pool.core_seconds}


def run(cells, corner_names, netlists, out, build, jobs=None, generator="", with_checks=False):
    pool = Pool(jobs)
    written = []
    for corner_name in corner_names:
        target = corner_by_name(corner_name)
        models, summaries = [], []
        before = _counters(pool)
        factor, _ = corner_factor(target, netlists, build, pool)
        factor_cost = {key: value - before[key] for key, value in _counters(pool).items()}
        for cell in cells:
            before = _counters(pool)
            result = characterise(cell, corner_name, netlists[cell], build, pool, factor, with_checks)
            models.append(cell_model(result))
            result.cost = {key: value - before[key] for key, value in _counters(pool).items()}
            result.cost["values"] = values_written(models[-1])
            result.cost["factor"] = factor_cost
            summaries.append(result)
        path = Path(out) / corner_name / f"{target.library}.lib"
        path.parent.mkdir(parents=True, exist_ok=True)
        for result in summaries:
            record = Path(build) / corner_name / f"{result.cell}.json"
            record.parent.mkdir(parents=True, exist_ok=True)
            record.write_text(json.dumps(summary(result), indent=1) + "\n")
        if not any(model.timing for model in models):
            # a corner without one good arc is a finding: its library is not written and the run fails
            path.unlink(missing_ok=True)
            raise CharacterisationError(f"{corner_name}: every arc was left out: "
                                        + "; ".join(item for result in summaries for item in result.left_out))
        omitted = write_library(path, target, models, shipped_liberty(target), generator)
        for result in summaries:
            result.omitted = [item for item in omitted if item.startswith(result.cell + " ")]
            record = Path(build) / corner_name / f"{result.cell}.json"
            record.write_text(json.dumps(summary(result), indent=1) + "\n")
        written.append((path, summaries))
    print(f"ngspice runs: {pool.runs}, DUT-transients: {pool.dut_transients}, core-seconds: {pool.core_seconds:.0f}",
          flush=True)
    return written, pool
