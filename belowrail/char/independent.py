"""The independent check of a written library's timing checks: pass/fail pairs at three points a table."""
from concurrent.futures import ThreadPoolExecutor
import itertools
from pathlib import Path

import numpy as np

from . import criterion, delay, spice
from .checks import GROUP, KINDS, LONG_DELAYS, Checker, Point, _label, least_offset
from .tables import bilinear

# points of the independent check: this far through a middle interval and through the last one;
# not the centres the refinement searched, so the fit never saw them
CHECK_FRACTIONS = (0.37, 0.63)
# The third point (design review T1) is an edge midpoint that a refinement judged at the smaller
# d = 10 ps - 2 x floor: on index_1's middle grid line, halfway through a middle interval of index_2.
# A one-variable table's is halfway through its first interval, the narrowest pulses.
MIDPOINT = 0.5
WHERE = ("off grid", "last interval", "grid line")
WHERE_1D = ("off grid", "last interval", "first interval")
# the pair's verdicts as the report and the command name them
VERDICT_TEXT = {"holds": "holds", "safe side fails": "safe side fails", "unsafe side passes": "unsafe side passes",
                "both wrong": "not monotone"}
NOT_RUN = "not run (below one full ramp)"
NO_VERDICT = "no verdict"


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


def check_points(table):
    """[(where, Point)] of a table, three points (design review T1): off the grid in both axes, in the
    last interval of both, and on the grid line index_1[(n - 1) // 2] at the centre of interval
    (m - 2) // 2 of index_2 (n, m the axes' lengths). A one-variable table's third point is the centre
    of its first interval."""
    index_1 = np.asarray(table.index_1, float)
    middle, last = check_positions(index_1)
    if getattr(table, "index_2", None) is None:
        first = float(index_1[0] + MIDPOINT * (index_1[1] - index_1[0]))
        return [(where, Point(_label(t), t, t)) for where, t in zip(WHERE_1D, (middle, last, first))]
    index_2 = np.asarray(table.index_2, float)
    related_middle, related_last = check_positions(index_2)
    line = float(index_1[(len(index_1) - 1) // 2])
    k = (len(index_2) - 2) // 2
    centre = float(index_2[k] + MIDPOINT * (index_2[k + 1] - index_2[k]))
    return [(where, Point(_label(t, c), t, c))
            for where, t, c in zip(WHERE, (middle, last, line), (related_middle, related_last, centre))]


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


def check_library(bench, tables, load, folder, jobs=1, kinds=None, edge=False):
    """The independent check of a written library's tables ({(pin, related, timing_type, when, table):
    Table or Table1D}, SI, as arcs.check_tables reads them) at each table's three check_points. At each
    point one Checker.pair judges the interpolated value v: v + CHECK_OFFSET must pass and
    v - CHECK_OFFSET must fail, and the point holds where the pair holds (design review T4). Where
    v - CHECK_OFFSET lies below the kind's least offset the unsafe side is not run, and the point holds
    where the safe side passes.

    With edge (the release check) the edge is then found to 1 ps on its passing side, never below the
    least offset: by edge_between where the pair held, by criterion.independent_check's sweep where it
    did not, its first two verdicts the pair's. One row per kind and point."""
    kinds = [KINDS[name] for name in (kinds or KINDS)]
    found = {}
    for kind in kinds:
        key = table_key(kind)
        if key not in tables:
            raise spice.SpiceError(f"{bench.cell}: no {kind.pin} {kind.timing_type} {kind.related_pin} "
                                   f"{kind.table} table in the library to check")
        found[kind.name] = tables[key]
    points = {kind.name: check_points(found[kind.name]) for kind in kinds}
    checker = Checker(bench, load, Path(folder) / "check")
    items = []
    for kind in kinds:
        table = found[kind.name]
        first, last = table.index_1[0], table.index_1[-1]
        if getattr(table, "index_2", None) is None:
            ends = [Point(_label(first), first, first), Point(_label(last), last, last)]
        else:
            ends = [Point(_label(first, table.index_2[0]), first, table.index_2[0]),
                    Point(_label(last, table.index_2[-1]), last, table.index_2[-1])]
        checker.estimate(kind, ends)
        items += [(kind, where, point, interpolate(table, point.constrained, point.related))
                  for where, point in points[kind.name]]
    settle = LONG_DELAYS * max(checker.delay_estimate(kind, point) for kind in kinds
                               for point, _, _ in checker.estimates[checker._moving_kind(kind).name])
    first_transition = min(float(index[0]) for table in found.values()
                           for index in (table.index_1, getattr(table, "index_2", None)) if index is not None)
    bench.history[GROUP.name] = delay.run_history(bench, GROUP, first_transition, settle)

    def one(item):
        kind, where, point, value = item
        d = criterion.CHECK_OFFSET
        row = {"kind": kind.name, "pin": kind.pin, "related_pin": kind.related_pin, "timing_type": kind.timing_type,
               "table": kind.table, "where": where, "constrained": point.constrained, "related": point.related,
               "interpolated": value, "error": None, "difference": None, "why": None}
        try:
            pair = checker.pair(kind, point, value, d, "pair")
        except (spice.SpiceError, ValueError) as error:
            # a deck that gave no verdict is a miss, and the other points still run
            row.update(verdict=NO_VERDICT, holds=False, safe="-", unsafe="-", runs=None, transients=None,
                       why=f"pair: {' '.join(str(error).split())}")
            return row
        row.update(verdict=VERDICT_TEXT[pair.verdict], holds=pair.holds, safe=_side(pair.safe),
                   unsafe=_side(pair.unsafe), runs=1 if pair.unsafe is None else 2, transients=pair.transients)
        if not edge:
            return row
        try:
            row.update(_edge(checker, kind, point, pair, row))
        except (spice.SpiceError, ValueError) as error:
            row.update(holds=False, why=f"edge search: {' '.join(str(error).split())}")
        return row

    with ThreadPoolExecutor(max_workers=max(1, jobs)) as executor:
        return list(executor.map(one, items))


def _side(outcome):
    if outcome is None:
        return NOT_RUN
    return "passed" if outcome.captured else outcome.why


def _edge(checker, kind, point, pair, row):
    """{runs, transients, error, difference, why} of the 1 ps edge search after a pair. Below the
    least offset no offset is offered to the criterion: it counts as failing there, and the edge is the
    least offset where that passes."""
    value, d = pair.value, pair.d
    least = least_offset(kind, point, checker.setting.thresholds)
    seen = {value + d: pair.safe.captured}
    if pair.unsafe is not None:
        seen[value - d] = pair.unsafe.captured
    calls = itertools.count()
    found = {"runs": row["runs"], "transients": row["transients"]}

    def passes_at(offset):
        if least is not None and offset < least:
            return False
        if offset not in seen:
            outcomes = checker.offsets_outcomes(kind, point, [offset], f"c{next(calls):02d}")[0]
            found["runs"] += 1
            found["transients"] += len(kind.cases)
            seen[offset] = criterion.worst(outcomes).captured
        return seen[offset]

    if pair.holds:
        if pair.unsafe is not None:
            edge = edge_between(value - d, value + d, passes_at)
        elif passes_at(least):
            edge = least
        else:
            edge = edge_between(least, value + d, passes_at)
        return dict(found, difference=edge - value)
    try:
        check = criterion.independent_check(value, passes_at)
    except criterion.CheckError as error:
        return dict(found, why=str(error))
    edge = value + check.error
    # a sweep down stopped by the least offset, not by a failing run: the edge may be the least offset itself
    if least is not None and edge - criterion.SWEEP_STEP < least < edge and passes_at(least):
        edge = least
    return dict(found, error=edge - value, difference=edge - value)


def write_check_report(path, corner, rows, generator, cost, absent=(), edge=False):
    """Markdown of one corner's independent check: the mode, one row per kind and point, then the
    verdict per arc type."""
    offset = f"{criterion.CHECK_OFFSET * 1e12:g} ps"
    if edge:
        mode = (f"Mode: pair and edge search (the release check). After the pair the edge is found to "
                f"{criterion.SWEEP_STEP * 1e12:g} ps on its passing side, by bisection between the two offsets "
                f"where the pair held and by a sweep in {criterion.SWEEP_STEP * 1e12:g} ps steps where it did not. "
                "The sweep takes its first two verdicts from the pair, and its error is the least passing offset "
                "minus the interpolated value.")
    else:
        mode = ("Mode: pair only (the CI check, design review T4). The edge is not searched, so the report gives "
                "no error or edge - table figure.")
    lines = [f"# Independent check of the timing checks at {corner.name}", "",
             f"Generated by `{generator}`; do not edit by hand. Corner: process {corner.process}, {corner.vdd:g} V, "
             f"{corner.temp:g} C. Runs: {cost['runs']} ngspice decks, {cost['dut_transients']} DUT-transients, "
             f"{cost['core_seconds']:.0f} core-seconds.", "",
             f"At each point one deck judges the written table's interpolated value by a pair, against the "
             f"reference DUT at the long offset in the same deck. The value moved {offset} to the safe side must "
             f"pass and moved {offset} to the unsafe side must fail, by criterion.judge (the search's criterion). "
             "Where the unsafe side lies below one full ramp (a pulse width at its least) it is not run, and the "
             "point holds where the safe side passes. A pair whose two sides are both wrong is not monotone.", "",
             mode, "",
             "Each table has three points (design review T1). The off-grid point lies "
             f"{CHECK_FRACTIONS[0]:g} of the way through a middle interval of each axis and the last-interval "
             f"point {CHECK_FRACTIONS[1]:g} through the last interval of each, where the refinement never searched. "
             "The grid-line point lies on the middle grid line of the constrained transition, halfway through a "
             "middle interval of the related one, an edge midpoint that the refinement judged at "
             f"{offset} less twice the noise floor. A pulse-width table's third point lies halfway through its "
             "first interval.", "",
             f"| cell | timing_type | pin | table | point | constrained (ns) | related (ns) | interpolated (ns) | "
             f"+{offset} | -{offset} | verdict | holds | error (ps) | runs | edge - table (ps) |",
             "|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|"]
    for row in rows:
        error = "" if row["error"] is None else f"{row['error'] * 1e12:.0f}"
        lines.append(f"| {row.get('cell', '')} | {row['timing_type']} | {row['pin']} | {row['table']} | "
                     f"{row['where']} | {row['constrained'] * 1e9:.5g} | {row['related'] * 1e9:.5g} | "
                     f"{row['interpolated'] * 1e9:.5f} | {row['safe']} | {row['unsafe']} | {row['verdict']} | "
                     f"{'yes' if row['holds'] else 'NO'} | {error or (row['why'] or '')} | "
                     f"{row['runs'] if row['runs'] is not None else '-'} | {_ps(row.get('difference'))} |")
    lines += ["", "| arc type | points | held | not held, by verdict | worst error where it did not hold (ps) | "
                  "largest edge - table (ps) |",
              "|---|---|---|---|---|---|"]
    for timing_type in dict.fromkeys(row["timing_type"] for row in rows):
        mine = [row for row in rows if row["timing_type"] == timing_type]
        missed = [row for row in mine if not row["holds"]]
        # in one order whatever the rows' order; a pair that held misses only where its edge search failed
        named = [*VERDICT_TEXT.values(), NO_VERDICT]
        counted = ", ".join(f"{'edge search failed' if verdict == 'holds' else verdict} {count}" for verdict in named
                            if (count := sum(row["verdict"] == verdict for row in missed))) or "none"
        if edge:
            misses = [abs(row["error"]) for row in missed if row["error"] is not None]
            lost = sum(1 for row in missed if row["error"] is None)
            worst = [f"{max(misses) * 1e12:.0f}"] if misses else []
            # a point whose edge was not found is named beside the worst error, never hidden behind it
            worst += [f"no edge found at {lost} point(s)"] if lost else []
            worst = "; ".join(worst) or "none missed"
            differences = [row["difference"] for row in mine if row.get("difference") is not None]
            largest = _ps(max(differences, key=abs)) if differences else "-"
        else:
            worst = largest = "-"
        lines.append(f"| {timing_type} | {len(mine)} | {len(mine) - len(missed)} | {counted} | {worst} | {largest} |")
    lines += ["", "Not in the library, left out when it was built (each stands in signoff/pending with its error): "
              + ("; ".join(absent) or "none") + ".", ""]
    Path(path).parent.mkdir(parents=True, exist_ok=True)
    Path(path).write_text("\n".join(lines))
    return Path(path)


def _ps(value):
    # whole picoseconds; an edge a rounding below the table reads +0, not -0
    return "-" if value is None else f"{round(value * 1e12) + 0:+d}"


def check_command(cells, corner_names, libraries, netlists, build, report_folder, jobs=None, edge=False):
    """python -m belowrail char --check-constraints [--edge]: the independent check of every written
    check table of the cells at the corners, from libraries/<corner>/*.lib, one report per corner; the
    pair only, or with edge the pair and the edge search; status 1 where a point does not hold, and
    {corner: every point of every cell held}."""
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
                                                                   pool.jobs, present, edge=edge)]
        cost = dict(zip(("runs", "dut_transients", "core_seconds"),
                        (after - first for after, first in zip((pool.runs, pool.dut_transients, pool.core_seconds),
                                                               before))))
        generator = (f"python -m belowrail char --check-constraints{' --edge' if edge else ''} --cells "
                     f"{','.join(cells)} --corners {name} --libraries {libraries}` at commit `{commit()}` on "
                     f"`{files[0].name}")
        path = write_check_report(Path(report_folder) / f"constraint-check-{name}.md", target, rows, generator, cost,
                                  absent, edge)
        print(f"wrote {path}")
        for row in rows:
            if not row["holds"]:
                status = 1
                found = [row["verdict"]]
                if row["runs"] is not None:
                    found += [f"safe side {row['safe']}", f"unsafe side {row['unsafe']}"]
                if row["why"]:
                    found.append(row["why"])
                elif row["error"] is not None:
                    found.append(f"edge {row['error'] * 1e12:+.0f} ps from the table")
                print(f"MISS {name} {row['cell']} {row['pin']} {row['timing_type']} {row['table']} {row['where']} "
                      f"at ({row['constrained'] * 1e9:.5g}, {row['related'] * 1e9:.5g}) ns: {'; '.join(found)}")
        held[name] = all(row["holds"] for row in rows)
    return status, held
