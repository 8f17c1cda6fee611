"""The independent check of a written library's timing checks: pass/fail runs off the grid."""
from concurrent.futures import ThreadPoolExecutor
import itertools
from pathlib import Path

import numpy as np

from . import criterion, delay, spice
from .checks import GROUP, KINDS, LONG_DELAYS, Checker, Point, _label
from .tables import bilinear

# points of the independent check: this far through a middle interval and through the last one;
# not the centres the refinement searched, so the fit never saw them
CHECK_FRACTIONS = (0.37, 0.63)


def check_positions(index):
    """Positions on one axis for the check: CHECK_FRACTIONS[0] through its middle interval and
    CHECK_FRACTIONS[1] through its last; off every grid point and every centre."""
    index = np.asarray(index, float)
    if len(index) < 2:
        raise ValueError(f"an axis of {len(index)} point(s) has no interval to check")
    middle = (len(index) - 2) // 2
    last = len(index) - 2
    return [float(index[k] + fraction * (index[k + 1] - index[k]))
            for k, fraction in ((middle, CHECK_FRACTIONS[0]), (last, CHECK_FRACTIONS[1]))]


def interpolate(table, constrained, related):
    """The written table's value at a point, as OpenSTA reads it: bilinear in (constrained, related)
    transition, or linear along a one-variable table."""
    if getattr(table, "index_2", None) is None:
        return float(np.interp(constrained, table.index_1, table.values))
    return float(bilinear(table.index_1, table.index_2, table.values, constrained, related))


def edge_between(failing, passing, passes_at, resolution=criterion.SWEEP_STEP):
    """The least passing offset to within `resolution`, by bisection between an offset that failed and
    one that passed (both already judged); its figure is on the passing side, as the sweep's is."""
    if not failing < passing:
        raise ValueError(f"failing offset {failing!r} is not below passing offset {passing!r}")
    while passing - failing > resolution * (1 + 1e-9):
        middle = (failing + passing) / 2
        if passes_at(middle):
            passing = middle
        else:
            failing = middle
    return passing


def table_key(kind):
    """The key of a kind's table in arcs.check_tables' answer (no when: the shipped cell has none)."""
    return (kind.pin, kind.related_pin, kind.timing_type, None, kind.table)


def check_library(bench, tables, load, folder, jobs=1, kinds=None):
    """The independent check of a written library's tables ({(pin, related, timing_type, when, table):
    Table or Table1D}, SI, as arcs.check_tables reads them): at each check point the interpolated value
    v, v + CHECK_OFFSET must pass and v - CHECK_OFFSET must fail (criterion.independent_check). One row
    per kind and point with v, holds, the sweep's error where it did not, and the runs. Where it holds,
    the edge between the two offsets is found to 1 ps by bisection (edge_between), so that the report
    gives each point's difference from the table, not only its bound."""
    kinds = [KINDS[name] for name in (kinds or KINDS)]
    found = {}
    for kind in kinds:
        key = table_key(kind)
        if key not in tables:
            raise spice.SpiceError(f"{bench.cell}: no {kind.pin} {kind.timing_type} {kind.related_pin} "
                                   f"{kind.table} table in the library to check")
        found[kind.name] = tables[key]
    checker = Checker(bench, load, Path(folder) / "check")
    jobs_list = []
    for kind in kinds:
        table = found[kind.name]
        one_d = getattr(table, "index_2", None) is None
        first, last = table.index_1[0], table.index_1[-1]
        if one_d:
            ends = [Point(_label(first), first, first), Point(_label(last), last, last)]
            points = [Point(_label(t), t, t) for t in check_positions(table.index_1)]
        else:
            ends = [Point(_label(first, table.index_2[0]), first, table.index_2[0]),
                    Point(_label(last, table.index_2[-1]), last, table.index_2[-1])]
            points = [Point(_label(t, c), t, c) for t, c in zip(check_positions(table.index_1),
                                                                 check_positions(table.index_2))]
        checker.estimate(kind, ends)
        jobs_list += [(kind, point, interpolate(table, point.constrained, point.related)) for point in points]
    settle = LONG_DELAYS * max(checker.delay_estimate(kind, point) for kind in kinds
                               for point, _, _ in checker.estimates[checker._moving_kind(kind).name])
    first_transition = min(float(index[0]) for table in found.values()
                           for index in (table.index_1, getattr(table, "index_2", None)) if index is not None)
    bench.history[GROUP.name] = delay.run_history(bench, GROUP, first_transition, settle)

    def one(item):
        kind, point, value = item
        checker.reference(kind, point)
        seen = {}
        calls = itertools.count()
        transients = [0]

        def run(offsets):
            rows = checker.offsets_outcomes(kind, point, offsets, f"c{next(calls):02d}")
            transients[0] += len(offsets) * len(kind.cases)
            for offset, row in zip(offsets, rows):
                seen[offset] = criterion.worst(row)

        safe, unsafe = value + criterion.CHECK_OFFSET, value - criterion.CHECK_OFFSET
        run([safe, unsafe])

        def passes_at(offset):
            if offset not in seen:
                run([offset])
            return seen[offset].captured
        row = {"kind": kind.name, "pin": kind.pin, "related_pin": kind.related_pin, "timing_type": kind.timing_type,
               "table": kind.table, "constrained": point.constrained, "related": point.related,
               "interpolated": value}
        try:
            check = criterion.independent_check(value, passes_at)
            row.update(holds=check.holds, error=check.error, runs=check.runs, why=None)
            row["difference"] = check.error if check.error is not None else \
                edge_between(value - criterion.CHECK_OFFSET, value + criterion.CHECK_OFFSET, passes_at) - value
        except criterion.CheckError as error:
            row.update(holds=False, error=None, runs=None, why=str(error), difference=None)
        row.update(safe=seen[safe].why or "passed", unsafe=seen[unsafe].why or "passed", transients=transients[0])
        return row

    with ThreadPoolExecutor(max_workers=max(1, jobs)) as executor:
        return list(executor.map(one, jobs_list))


def write_check_report(path, corner, rows, generator, cost, absent=()):
    """Markdown of one corner's independent check: one row per kind and point, then the verdict per arc type."""
    lines = [f"# Independent check of the timing checks at {corner.name}", "",
             f"Generated by `{generator}`; do not edit by hand. Corner: process {corner.process}, {corner.vdd:g} V, "
             f"{corner.temp:g} C. Runs: {cost['runs']} ngspice decks, {cost['dut_transients']} DUT-transients, "
             f"{cost['core_seconds']:.0f} core-seconds.", "",
             f"At each point the written table's interpolated value moved {criterion.CHECK_OFFSET * 1e12:g} ps to the "
             f"safe side must pass and {criterion.CHECK_OFFSET * 1e12:g} ps to the unsafe side must fail, by "
             "criterion.judge (the search's criterion); where either does not, a sweep in "
             f"{criterion.SWEEP_STEP * 1e12:g} ps steps finds the edge and the error is the least passing offset "
             "minus the interpolated value. Points: "
             f"{CHECK_FRACTIONS[0]:g} of the way through a middle interval and {CHECK_FRACTIONS[1]:g} through the "
             "last interval of each axis, never a grid point or a centre that the refinement searched.", "",
             "| cell | timing_type | pin | table | constrained (ns) | related (ns) | interpolated (ns) | +10 ps | "
             "-10 ps | holds | error (ps) | runs | edge - table (ps) |",
             "|---|---|---|---|---|---|---|---|---|---|---|---|---|"]
    for row in rows:
        error = "" if row["error"] is None else f"{row['error'] * 1e12:.0f}"
        lines.append(f"| {row.get('cell', '')} | {row['timing_type']} | {row['pin']} | {row['table']} | "
                     f"{row['constrained'] * 1e9:.5g} | "
                     f"{row['related'] * 1e9:.5g} | {row['interpolated'] * 1e9:.5f} | {row['safe']} | "
                     f"{row['unsafe']} | {'yes' if row['holds'] else 'NO'} | {error or (row['why'] or '')} | "
                     f"{row['runs'] if row['runs'] is not None else '-'} | {_ps(row.get('difference'))} |")
    lines += ["", "The edge is found to 1 ps on its passing side: by bisection between the two offsets where the "
                  "check held, by the sweep where it did not.", "",
              "| arc type | points | held | worst error where it did not hold (ps) | largest edge - table (ps) |",
              "|---|---|---|---|---|"]
    for timing_type in dict.fromkeys(row["timing_type"] for row in rows):
        mine = [row for row in rows if row["timing_type"] == timing_type]
        misses = [abs(row["error"]) for row in mine if row["error"] is not None]
        lost = sum(1 for row in mine if not row["holds"] and row["error"] is None)
        worst = [f"{max(misses) * 1e12:.0f}"] if misses else []
        # a point whose edge was not found is named beside the worst error, never hidden behind it
        worst += [f"no edge found at {lost} point(s)"] if lost else []
        differences = [row["difference"] for row in mine if row.get("difference") is not None]
        largest = _ps(max(differences, key=abs)) if differences else "-"
        lines.append(f"| {timing_type} | {len(mine)} | {sum(row['holds'] for row in mine)} | "
                     f"{'; '.join(worst) or 'none missed'} | {largest} |")
    lines += ["", "Not in the library, left out when it was built (each stands in signoff/pending with its error): "
              + ("; ".join(absent) or "none") + ".", ""]
    Path(path).parent.mkdir(parents=True, exist_ok=True)
    Path(path).write_text("\n".join(lines))
    return Path(path)


def _ps(value):
    return "-" if value is None else f"{value * 1e12:+.0f}"


def check_command(cells, corner_names, libraries, netlists, build, report_folder, jobs=None):
    """python -m belowrail char --check-constraints: the independent check of every written check
    table of the cells at the corners, from libraries/<corner>/*.lib, one report per corner; status 1
    where a point does not hold, and {corner: every point of every cell held}."""
    from .arcs import check_tables, load_index
    from .corners import corner as corner_by_name, shipped_liberty
    from .liberty import read_conventions
    from .pool import Pool
    from .provenance import commit
    from .thresholds import thresholds_of
    pool = Pool(jobs)
    held = {}
    status = 0
    for name in corner_names:
        target = corner_by_name(name)
        files = sorted(Path(libraries, name).glob("*.lib"))
        if len(files) != 1:
            raise spice.SpiceError(f"{Path(libraries, name)}: {len(files)} Liberty files, expected one")
        conventions = read_conventions(shipped_liberty(target))
        before = (pool.runs, pool.dut_transients, pool.core_seconds)
        rows, absent = [], []
        for cell in cells:
            tables = check_tables(files[0], cell)
            present = [kind.name for kind in KINDS.values() if table_key(kind) in tables]
            # a table left out when the library was built stands in signoff/pending with its error; the
            # report names it, and a library with no check table of the cell at all is an error
            absent += [f"{cell} {kind.pin} {kind.timing_type} {kind.related_pin} {kind.table}"
                       for kind in KINDS.values() if kind.name not in present]
            if not present:
                raise spice.SpiceError(f"{files[0]}: {cell} has no timing-check table to check")
            netlist = Path(netlists, f"{cell}.spice").resolve()
            bench = delay.Bench(cell, target, netlist, thresholds_of(conventions), Path(build) / name / cell, pool)
            load = conventions.units.to_si("capacitance", load_index(shipped_liberty(target), cell)[0])
            rows += [dict(row, cell=cell) for row in check_library(bench, tables, load, Path(build) / name / cell,
                                                                   pool.jobs, present)]
        cost = dict(zip(("runs", "dut_transients", "core_seconds"),
                        (after - first for after, first in zip((pool.runs, pool.dut_transients, pool.core_seconds),
                                                               before))))
        generator = (f"python -m belowrail char --check-constraints --cells {','.join(cells)} --corners {name} "
                     f"--libraries {libraries}` at commit `{commit()}` on `{files[0].name}")
        path = write_check_report(Path(report_folder) / f"constraint-check-{name}.md", target, rows, generator, cost,
                                  absent)
        print(f"wrote {path}")
        for row in rows:
            if not row["holds"]:
                status = 1
                error = row["why"] or f"edge {row['error'] * 1e12:+.0f} ps from the table"
                print(f"MISS {name} {row['cell']} {row['pin']} {row['timing_type']} {row['table']} at "
                      f"({row['constrained'] * 1e9:.5g}, {row['related'] * 1e9:.5g}) ns: {error}")
        held[name] = all(row["holds"] for row in rows)
    return status, held
