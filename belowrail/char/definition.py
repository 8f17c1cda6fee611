"""Our timing checks against the kit's: table ratios, and the least passing offset under other pass rules."""
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass
import math
import numbers
import os
from pathlib import Path

import numpy as np

from . import checks, criterion, delay, search
from .arcs import check_tables, load_index
from .checks import GROUP, KINDS, LONG_DELAYS, Checker, Point, _label
from .corners import KIT_CORNERS, corner as corner_by_name, shipped_liberty
from .flow import CHECK_CELLS
from .independent import interpolate, table_key
from .liberty import read_conventions
from .pool import Pool
from .provenance import commit
from .thresholds import thresholds_of

# push-out limits of a moving output, and excursion limits of a held one as shares of the supply
LIMITS = (0.05, 0.10, 0.20, 0.40)
# The study's points (t, t) on both pins: the first, second and last of the kit's CONSTRAINT_4x4
# index (0.0186, 0.51636 and 2.5074 ns at typ_1p20V_25C), the fast end, the knee and the slow end
STUDY_POSITIONS = (0, 1, -1)
# the study's 2-D kinds; the pulse widths follow their own rule (doc/check_definition.rst)
STUDY_KINDS = ("setup_rise", "setup_fall", "hold_rise", "hold_fall", "recovery_rise", "removal_rise")
# the product's search agrees with the study's row of its own limit within this
AGREEMENT = 2e-12


class StudyError(search.SearchError):
    """A definition's search could not give a value: no bracket, a garbled outcome, a verdict that is
    not monotone in the offset, or too many steps."""


# ---- the kit's tables against ours

@dataclass(frozen=True)
class Ratio:
    """One table: medians of ours / kit and ours - kit (s) over the kit's grid points; points compared,
    and kit values of zero left out of the ratio's median (counted)."""
    key: tuple
    ratio: float
    difference: float
    points: int
    zero_kit: int


@dataclass(frozen=True)
class Comparison:
    tables: tuple
    only_ours: tuple
    only_kit: tuple


def _kit_points(table):
    if getattr(table, "index_2", None) is None:
        return [(t, t, value) for t, value in zip(table.index_1, table.values)]
    return [(t, c, table.values[i, j]) for i, t in enumerate(table.index_1) for j, c in enumerate(table.index_2)]


def kit_ratios(ours_path, kit_path, cell):
    """Each timing-check table in both files, ours read at the kit's grid points (bilinear in 2-D,
    linear in 1-D, as OpenSTA reads a table) against the kit's value there:

        ratio = median(ours / kit)        over the points where kit != 0
        difference = median(ours - kit)   over every point

    Tables in one file only are named in only_ours and only_kit."""
    ours, kit = check_tables(ours_path, cell), check_tables(kit_path, cell)
    rows = []
    for key in sorted(set(ours) & set(kit), key=str):
        found = [(interpolate(ours[key], t, c), value) for t, c, value in _kit_points(kit[key])]
        ratios = [mine / value for mine, value in found if value != 0]
        rows.append(Ratio(key, float(np.median(ratios)) if ratios else None,
                          float(np.median([mine - value for mine, value in found])), len(found),
                          len(found) - len(ratios)))
    return Comparison(tuple(rows), tuple(sorted(set(ours) - set(kit), key=str)),
                      tuple(sorted(set(kit) - set(ours), key=str)))


# ---- pass rules

@dataclass(frozen=True)
class Definition:
    """A pass rule of one DUT that ended at the right value: push_out (tcq / tcq_long - 1) at most the
    limit, excursion (a held output's largest distance from its rail, a share of the supply) below
    the limit, or settled alone (no limit)."""
    name: str
    measure: str
    limit: float = None

    def __post_init__(self):
        if self.measure not in ("push_out", "excursion", "settled"):
            raise ValueError(f"definition {self.name}: measure {self.measure!r} is not push_out, excursion or settled")
        if (self.limit is None) != (self.measure == "settled"):
            raise ValueError(f"definition {self.name}: a limit goes with push_out or excursion, never with settled")


def _limits(own):
    # the criterion's own limit exactly as judge() holds it: RUNT_SHARE is 1 - 0.9, not 0.1
    return [own if math.isclose(limit, own) else limit for limit in LIMITS]


MOVING = tuple(Definition(f"push-out {limit:.0%}", "push_out", limit) for limit in _limits(criterion.PUSH_OUT)) + (
    Definition("capture only", "settled"),)
HELD = tuple(Definition(f"excursion {limit:.0%}", "excursion", limit) for limit in _limits(criterion.RUNT_SHARE)) + (
    Definition("ends cleared", "settled"),)


def definitions_of(kind):
    """The kind's definitions, the product's own first (criterion.PUSH_OUT or RUNT_SHARE), so that
    the others start from its runs."""
    moves = all(case.moves for case in kind.cases)
    if not moves and any(case.moves for case in kind.cases):
        raise ValueError(f"{kind.name}: moving and held cases in one kind")
    found, own = (MOVING, criterion.PUSH_OUT) if moves else (HELD, criterion.RUNT_SHARE)
    first = [definition for definition in found if definition.limit == own]
    if len(first) != 1:
        raise ValueError(f"{kind.name}: no definition at the criterion's own limit {own:g}")
    return tuple(first) + tuple(definition for definition in found if definition is not first[0])


def product_definition(kind):
    return definitions_of(kind)[0]


def _figure(definition, outcome):
    value = getattr(outcome, definition.measure)
    if value is None or isinstance(value, bool) or not isinstance(value, numbers.Real) or not math.isfinite(value):
        raise StudyError(f"{outcome.dut}: {definition.measure} {value!r} of an output that ended right, "
                         f"under {definition.name}")
    if definition.measure == "push_out" and value <= -1:
        raise StudyError(f"{outcome.dut}: push-out {value!r} is a delay of zero or less")
    return float(value)


def verdict(definition, outcomes):
    """Pass of one offset: every DUT ended at the right value (Outcome.settled) and

        push_out <= limit     (a moving output)
        excursion < limit     (a held output)

    the comparisons of criterion.judge. At the criterion's own limit the verdict must be the
    Outcome's own, an exact tie aside."""
    outcomes = list(outcomes)
    if not outcomes:
        raise StudyError(f"no outcomes to judge under {definition.name}")
    passed = True
    for outcome in outcomes:
        if not isinstance(outcome, criterion.Outcome):
            raise StudyError(f"{outcome!r} is not a criterion.Outcome")
        if not outcome.settled:
            one = False
        elif definition.measure == "settled":
            one = True
        else:
            value = _figure(definition, outcome)
            one = value <= definition.limit if definition.measure == "push_out" else value < definition.limit
            own = criterion.PUSH_OUT if definition.measure == "push_out" else criterion.RUNT_SHARE
            if definition.limit == own and one != outcome.captured and not math.isclose(value, own, rel_tol=1e-9):
                raise StudyError(f"{outcome.dut}: {definition.name} and criterion.judge disagree on {outcome!r}")
        passed = passed and one
    return passed


def residual(definition, outcomes):
    """max(figure - limit) over the DUTs, +inf where one did not end right or the rule has no figure."""
    outcomes = list(outcomes)
    if definition.measure == "settled" or not all(outcome.settled for outcome in outcomes):
        return math.inf
    return max(_figure(definition, outcome) - definition.limit for outcome in outcomes)


class Runs:
    """The outcomes of one point by offset, each offset simulated once whichever definition asks for
    it. simulate(offsets, tag) gives one list of Outcomes (one per case) per offset."""

    def __init__(self, simulate, point=""):
        self.simulate, self.point = simulate, point
        self.seen = {}
        self.decks = 0

    def __call__(self, offsets):
        offsets = [float(x) for x in offsets]
        new = [x for x in dict.fromkeys(offsets) if x not in self.seen]
        if new:
            rows = list(self.simulate(new, f"d{self.decks:03d}"))
            self.decks += 1
            if len(rows) != len(new):
                raise StudyError(f"{self.point}: {len(rows)} outcomes for {len(new)} offsets")
            self.seen.update(zip(new, (list(row) for row in rows)))
        return [self.seen[x] for x in offsets]


@dataclass(frozen=True)
class Found:
    """The least passing offset under one definition, to the resolution, on its passing side; the
    bracket it started from, the offsets this definition added to the point's runs, and the rule's
    figure at the value (the largest over the DUTs; None for settled alone). value is None where the
    search stopped, with its error."""
    definition: str
    value: float
    bracket: tuple
    simulated: int
    error: str = None
    figure: float = None


def _known(definition, runs):
    """(largest failing, least passing) offset among the point's runs under the definition."""
    judged = sorted((x, verdict(definition, outcomes)) for x, outcomes in runs.seen.items())
    failing = [x for x, passed in judged if not passed]
    passing = [x for x, passed in judged if passed]
    if failing and passing and max(failing) > min(passing):
        raise StudyError(f"{runs.point}: under {definition.name} {max(failing)!r} fails and {min(passing)!r} "
                         "passes below it: pass/fail is not monotone in the offset")
    return (max(failing) if failing else None), (min(passing) if passing else None)


def least_passing(definition, runs, predicted, half, resolution=search.RESOLUTION, growth=search.BRACKET_GROWTH,
                  tries=search.BRACKET_TRIES + 1, max_steps=search.MAX_STEPS):
    """The least offset that passes under the definition, to `resolution`, larger offsets being safer.

    The bracket is the point's largest failing and least passing offset already run; without either,
    predicted +- half is run, then an end moves half x growth**k past the known side, at most `tries`
    times. Then Illinois regula falsi on residual() as search.find_constraint does it, bisecting while
    the failing end has no figure (it ended wrong, or the rule is settled alone)."""
    if not (resolution > 0 and half > 0 and growth > 1):
        raise StudyError(f"{runs.point}: resolution {resolution!r}, half-width {half!r}, growth {growth!r}")
    before = len(runs.seen)
    low, high = _known(definition, runs)
    if low is None and high is None:
        runs([predicted - half, predicted + half])
        low, high = _known(definition, runs)
    for k in range(1, tries + 1):
        if low is not None and high is not None:
            break
        runs([low + half * growth ** k] if high is None else [high - half * growth ** k])
        low, high = _known(definition, runs)
    if low is None or high is None:
        side = "fails" if high is None else "passes"
        raise StudyError(f"{runs.point}: under {definition.name} every offset run {side} after {tries} widenings "
                         f"by {growth:g} of {half!r} s around {predicted!r} s")
    bracket = (low, high)
    g_low, g_high = residual(definition, runs.seen[low]), residual(definition, runs.seen[high])
    replaced = 0
    steps = 0
    while high - low > resolution:
        if steps == max_steps:
            raise StudyError(f"{runs.point}: under {definition.name} {max_steps} steps left [{low!r}, {high!r}]")
        steps += 1
        bisect = math.isinf(g_low) or math.isinf(g_high)
        if bisect:
            x = (low + high) / 2
        else:
            x = high - g_high * (high - low) / (g_high - g_low)
            x = min(max(x, low + resolution / 2), high - resolution / 2)
        (outcomes,) = runs([x])
        g = residual(definition, outcomes)
        if verdict(definition, outcomes):
            high, g_high = x, g
            if replaced == 1 and not bisect:
                g_low /= 2
            replaced = 1
        else:
            low, g_low = x, g
            if replaced == -1 and not bisect:
                g_high /= 2
            replaced = -1
        if bisect:
            replaced = 0
    figure = None
    if definition.measure != "settled":
        figure = max(_figure(definition, outcome) for outcome in runs.seen[high])
    return Found(definition.name, high, bracket, len(runs.seen) - before, figure=figure)


# ---- the study at the kit's points

def study_points(shipped, units):
    """Points (t, t) at STUDY_POSITIONS of the shipped constraint template's index, SI."""
    axes = checks.template_axes(shipped, checks.TEMPLATE)
    constrained, related = axes["constrained_pin_transition"], axes["related_pin_transition"]
    if constrained != related:
        raise ValueError(f"{shipped}: {checks.TEMPLATE} indexes its two pins differently")
    points = []
    for position in STUDY_POSITIONS:
        t = float(units.to_si("time", constrained[position]))
        points.append(Point(_label(t, t), t, t))
    return points


def study_point(checker, kind, point):
    """Every definition's least passing offset at one point from one cache of runs, and the product's
    own search (Checker.search) there from its own runs, both against the same long-offset reference."""
    delays = checker.reference(kind, point, check_long=True)[0]
    predicted = checks.GUESS_SHARE * max(delays.values())
    half = search.half_width(predicted, floor=checks.bracket_floor(delays))
    name = f"{checker.bench.cell} {kind.name} {point.label}"
    runs = Runs(lambda offsets, tag: checker.offsets_outcomes(kind, point, offsets, tag), name)
    found = {}
    for definition in definitions_of(kind):
        before = len(runs.seen)
        try:
            found[definition.name] = least_passing(definition, runs, predicted, half)
        except StudyError as error:
            found[definition.name] = Found(definition.name, None, None, len(runs.seen) - before, str(error))
    return {"found": found, "tcq_long": max(delays.values()), "study_transients": len(runs.seen) * len(kind.cases),
            "study_decks": runs.decks}


def study(bench, load, folder, kit_tables, jobs=1):
    """The study of one cell at a kit corner: rows per kind and point, prepared as
    checks.characterise_checks prepares its checker (estimates at the grid ends, then the history)."""
    shipped = shipped_liberty(bench.corner)
    units = read_conventions(shipped).units
    data_axis, clock_axis, pulse_axis = checks.corner_axes(shipped, shipped, 1.0, units)
    kinds = [KINDS[name] for name in STUDY_KINDS]
    checker = Checker(bench, load, Path(folder) / "checks")
    ends = [Point(_label(data_axis[0], clock_axis[0]), data_axis[0], clock_axis[0]),
            Point(_label(data_axis[-1], clock_axis[-1]), data_axis[-1], clock_axis[-1])]
    for kind in kinds:
        checker.estimate(kind, ends)
    settle = LONG_DELAYS * max(checker.delay_estimate(kind, point) for kind in kinds
                               for point, _, _ in checker.estimates[checker._moving_kind(kind).name])
    bench.history[GROUP.name] = delay.run_history(bench, GROUP, min(data_axis[0], clock_axis[0], pulse_axis[0]),
                                                  settle)
    points = study_points(shipped, units)
    # the kinds with a reference of their own first, so that removal finds recovery's
    items = [(kind, point) for kind in sorted(kinds, key=lambda kind: kind.reference is not None) for point in points]

    def one(item):
        kind, point = item
        key = table_key(kind)
        if key not in kit_tables:
            raise StudyError(f"{shipped}: no {kind.pin} {kind.timing_type} {kind.related_pin} {kind.table} table")
        return dict(study_point(checker, kind, point), kind=kind.name, point=point,
                    kit=interpolate(kit_tables[key], point.constrained, point.related))

    def product(item):
        kind, point = item
        delays = checker.reference(kind, point, check_long=True)[0]
        return checker.search(kind, point, checks.GUESS_SHARE * max(delays.values()))

    # the study's rows and the product's searches side by side, each point's from their own runs
    with ThreadPoolExecutor(max_workers=max(1, 2 * jobs)) as executor:
        studied, searched = executor.map(one, items), executor.map(product, items)
        rows, searched = list(studied), list(searched)
    for row, record in zip(rows, searched):
        row["search"] = record
    return rows


def study_command(cells, corner_names, netlists, build, report_folder, jobs, generator):
    """python -m belowrail char --definition-study: the study of each cell at each kit corner, one report
    per corner; status 1 where the product's search and the study's own row differ by more than
    AGREEMENT or the search failed."""
    pool = Pool(jobs)
    status = 0
    for name in corner_names:
        if name not in KIT_CORNERS:
            raise StudyError(f"{name} is not a kit corner ({', '.join(KIT_CORNERS)}): the kit has no tables there")
        target = corner_by_name(name)
        shipped = shipped_liberty(target)
        conventions = read_conventions(shipped)
        rows, loads = [], set()
        for cell in cells:
            if cell not in CHECK_CELLS:
                raise StudyError(f"{cell}: the checks are built for {', '.join(CHECK_CELLS)} only")
            netlist = Path(netlists, f"{cell}.spice").resolve()
            if not netlist.is_file():
                raise OSError(f"netlist missing: {netlist} (make extract writes it)")
            folder = Path(build) / name / cell
            bench = delay.Bench(cell, target, netlist, thresholds_of(conventions), folder, pool)
            load = conventions.units.to_si("capacitance", load_index(shipped, cell)[0])
            loads.add(load)
            rows += [dict(row, cell=cell) for row in study(bench, load, folder, check_tables(shipped, cell), pool.jobs)]
        cost = {"runs": pool.runs, "dut_transients": pool.dut_transients, "core_seconds": pool.core_seconds}
        path = write_report(Path(report_folder) / f"check-definition-{name}.md", target, rows,
                            f"{generator}` at commit `{commit()}", cost, sorted(os.sched_getaffinity(0)), pool.jobs,
                            Path(shipped).name, min(loads))
        print(f"wrote {path}")
        for row in rows:
            for found in row["found"].values():
                if found.value is None:
                    status = 1
                    print(f"FAILED {name} {row['cell']} {row['kind']} {row['point'].label} {found.definition}: "
                          f"{found.error}")
            if not agrees(row):
                status = 1
                print(f"DISAGREE {name} {row['cell']} {row['kind']} {row['point'].label}: search "
                      f"{row['search'].get('error') or _ns(row['search']['value']) + ' ns'}, study "
                      f"{_ns(own_value(row))} ns")
    return status


def own_value(row):
    """The study's value at the product's own definition, or None where that search stopped."""
    return row["found"][product_definition(KINDS[row["kind"]]).name].value


def agrees(row):
    """The product's search and the study's row of the product's definition within AGREEMENT."""
    value, own = row["search"]["value"], own_value(row)
    return value is not None and own is not None and abs(value - own) <= AGREEMENT


# ---- report

def _ns(value):
    return "-" if value is None else f"{value * 1e9:.4f}"


def _over(value, kit):
    return "-" if value is None or kit == 0 else f"{value / kit:.2f}"


def _percent(share):
    return "-" if share is None else f"{share * 100:.2f}"


def _cell(found, kit):
    if found.value is None:
        return f"failed: {found.error}"
    return f"{_ns(found.value)} ({_over(found.value, kit)})"


def write_report(path, corner, rows, generator, cost, cores, jobs, kit_file, load):
    """Markdown of the study: the run, one table per cell and kind, and the product's offset from the kit."""
    groups = list(dict.fromkeys((row["cell"], row["kind"]) for row in rows))
    lines = [f"# Check definitions against the kit at {corner.name}", "",
             f"Generated by `{generator}`; do not edit by hand. Corner: process {corner.process}, {corner.vdd:g} V, "
             f"{corner.temp:g} C. Cores {', '.join(str(core) for core in cores)}, {jobs} ngspice processes at once. "
             f"Runs: {cost['runs']} ngspice decks, {cost['dut_transients']} DUT-transients, "
             f"{cost['core_seconds']:.0f} core-seconds.", "",
             "At each point (D and CLK, or RESET_B and CLK, both at transition t, a grid point of the kit's "
             f"{checks.TEMPLATE}) every definition's least passing offset is found to "
             f"{search.RESOLUTION * 1e12:g} ps on its passing side by regula falsi on the raw push-out or "
             "excursion of checks.Checker's outcomes, one cache of runs per point, against the point's "
             "long-offset reference (tcq_long). A moving output passes where it ends at the right value and its "
             "push-out tcq / tcq_long - 1 is at most the limit, or, capture only, where it ends right. Removal's "
             "held output passes where it ends cleared and its largest distance from 0 V stays below the limit "
             "as a share of the supply, or, ends cleared, where it ends at 0 V. The product's own definition is "
             f"push-out {criterion.PUSH_OUT:.0%} and excursion {criterion.RUNT_SHARE:.0%}. The column search is "
             "Checker.search at the same point from its own runs. Each cell gives our value in ns and, in "
             f"brackets, ours over the kit's. The kit's values are its tables in `{kit_file}` at the point. Q "
             f"carries {load * 1e15:g} fF, the cell's first load index.", ""]
    for cell, kind_name in groups:
        kind = KINDS[kind_name]
        mine = [row for row in rows if (row["cell"], row["kind"]) == (cell, kind_name)]
        names = [definition.name for definition in (MOVING if all(case.moves for case in kind.cases) else HELD)]
        own = product_definition(kind).name
        lines += [f"## {cell} {kind.pin} {kind.timing_type} {kind.related_pin} {kind.table}", "",
                  "| t (ns) | tcq_long (ns) | kit (ns) | " + " | ".join(names) + f" | {own}: figure at the value (%) "
                  "| search (ns) | search - study (ps) | DUT-transients study, search |",
                  "|---" * (len(names) + 7) + "|"]
        for row in mine:
            kit = row["kit"]
            cells = [_cell(row["found"][name], kit) for name in names]
            record = row["search"]
            value, studied = record["value"], own_value(row)
            if value is None:
                agreement = "search failed: " + record["error"]
            else:
                agreement = "-" if studied is None else f"{(value - studied) * 1e12:+.1f}"
            figure = _percent(row["found"][own].figure)
            lines.append(f"| {row['point'].constrained * 1e9:.5g} | {row['tcq_long'] * 1e9:.4f} | {_ns(kit)} | "
                         + " | ".join(cells) + f" | {figure} | {_ns(value)} | {agreement} | "
                         f"{row['study_transients']}, {record['transients']} |")
        lines.append("")
    points = list(dict.fromkeys(row["point"].constrained for row in rows))
    lines += ["## The product's definition against the kit", "",
              "Ours at the product's definition (the study's row at push-out "
              f"{criterion.PUSH_OUT:.0%}, excursion {criterion.RUNT_SHARE:.0%} for removal) minus the kit's, and "
              "ours over the kit's, at each point.", "",
              "| cell | check | " + " | ".join(f"t = {t * 1e9:.5g} ns: ours - kit (ps) | ours / kit" for t in points)
              + " |", "|---" * (2 + 2 * len(points)) + "|"]
    for cell, kind_name in groups:
        kind = KINDS[kind_name]
        cells = []
        for t in points:
            row = next(row for row in rows if (row["cell"], row["kind"]) == (cell, kind_name)
                       and row["point"].constrained == t)
            value = own_value(row)
            cells += ["failed" if value is None else f"{(value - row['kit']) * 1e12:+.1f}", _over(value, row["kit"])]
        lines.append(f"| {cell} | {kind.timing_type} {kind.table} | " + " | ".join(cells) + " |")
    lines.append("")
    Path(path).parent.mkdir(parents=True, exist_ok=True)
    Path(path).write_text("\n".join(lines))
    return Path(path)
