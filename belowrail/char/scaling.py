"""Supply scaling of sg13g2_dfrbp_1: CLK->Q cell_rise and cell_fall of Q at one transition and load.

At typ_1p20V_25C and at every low-supply corner, the clock_to_q deck is run at one point, input
transition 1 ns and load 5 fF. The transition is a Liberty index value: the clock ramp is
index x slew_derate / (slew_upper - slew_lower) of the corner's nearest shipped Liberty, as in the
tables. The point is run the way characterise_group runs a grid point: a pilot whose window grows
until every DUT switches, the history run that seeds every node, the step study, then the point.
Each corner is given as ratio = delay(corner) / delay(typ_1p20V_25C), cell_rise and cell_fall apart.
"""
from dataclasses import dataclass
from pathlib import Path
import math

import numpy as np

from . import delay, spice
from .corners import KIT_CORNERS, shipped_liberty
from .flow import REFERENCE_CORNER, thresholds_of
from .liberty import read_conventions
from .pool import Pool
from belowrail.units import LibertyUnits

CELL = "sg13g2_dfrbp_1"
GROUP = "clock"
ARC = ("Q", "rising_edge")
TABLES = ("cell_rise", "cell_fall")
TRANSITION = 1e-9
LOAD = 5e-15
NETLISTS = Path("build/extracted")
# the report's units are the shipped Liberty's
UNITS = LibertyUnits()
# delay.pilot's margin over the slowest measure, which keeps the whole output edge inside the window
WINDOW_MARGIN = 1.5



class ScalingError(RuntimeError):
    pass


@dataclass(frozen=True)
class Scaling:
    """One corner's CLK->Q at the point, in SI, or the functional failure that stands instead."""
    corner: object
    ramp: float
    cell_rise: float = math.nan
    cell_fall: float = math.nan
    # the step cap that choose_step set, None where the edge rule is finer, and the point deck's step
    max_step: float = None
    step: float = None
    failure: str = ""

    def __post_init__(self):
        values = np.array([self.cell_rise, self.cell_fall], float)
        if self.failure and not np.isnan(values).all():
            raise ScalingError(f"{self.corner.name}: a functional failure carries no value")
        if not self.failure and not (np.isfinite(values).all() and (values > 0).all()):
            raise ScalingError(f"{self.corner.name}: cell_rise {self.cell_rise:g} s, cell_fall {self.cell_fall:g} s "
                               "are not positive delays")


def netlist(folder=NETLISTS, cell=CELL):
    path = (Path(folder) / f"{cell}.spice").resolve()
    if not path.is_file():
        raise ScalingError(f"{path}: extracted netlist of {cell} is missing; `make extract` writes it")
    return path


def not_switched(error):
    """The message of a delay.FunctionalFailure (a DUT that did not switch in the pilot, the step study or
    the history run), or None for any other error, which is a failed run."""
    return str(error) if isinstance(error, delay.FunctionalFailure) else None


def window_and_edge(group, by_side):
    """Slowest measure and fastest transition of one pilot point over its side states, as delay.pilot takes them."""
    window = max(values[name] for values in by_side.values() for name in group.measures())
    edge = min(values[name] for values in by_side.values() for name in group.measures() if "transition" in name)
    return window, edge


def estimator(window, edge):
    """(window scale, fastest edge) of a single pilot point, wherever it is asked."""
    return lambda transition, load: (WINDOW_MARGIN * window, edge)


def measure_corner(target, netlist_path, folder, pool, point=(TRANSITION, LOAD)):
    """CLK->Q of Q at one corner and point; a DUT that does not switch gives a Scaling with its failure."""
    group = delay.GROUPS[GROUP]
    bench = delay.Bench(CELL, target, netlist_path, thresholds_of(read_conventions(shipped_liberty(target))),
                        Path(folder) / target.name, pool)
    ramp = bench.thresholds.full_swing(point[0])
    try:
        results, _ = delay.grown(bench, group, group.sides, [point], "pilot")
        estimate = estimator(*window_and_edge(group, results[0][0]))
        bench.history[group.name] = delay.run_history(bench, group, point[0], estimate(*point)[0])
        free = delay.edge_rule_step(bench, group, group.sides, point, estimate)
        delay.choose_step(bench, group, group.sides, point, estimate)
    except spice.SpiceError as error:
        failure = not_switched(error)
        if failure is None:
            raise
        # the history message names its folder only, so the point goes in front of every message
        return Scaling(target, ramp, max_step=bench.max_step, failure=f"{_point(point)}: {failure}")
    (by_side, failures), = delay.run_points(bench, group, group.sides, [point], estimate, "point")
    if failures:
        return Scaling(target, ramp, max_step=bench.max_step,
                       failure=f"{_point(point)}: " + "; ".join(str(item) for item in failures))
    values = delay.arc_values(group, by_side)[ARC]
    step = min(free, bench.max_step or math.inf)
    return Scaling(target, ramp, values["cell_rise"], values["cell_fall"], bench.max_step, step)


def run(corners, netlist_path, folder, jobs=None):
    """typ_1p20V_25C and then every corner given, one after another through one Pool; (rows, pool)."""
    pool = Pool(jobs)
    targets = [KIT_CORNERS[REFERENCE_CORNER]] + [item for item in corners if item.name != REFERENCE_CORNER]
    rows = [measure_corner(target, netlist_path, folder, pool) for target in targets]
    return rows, pool


def ratios(rows, reference=REFERENCE_CORNER):
    """{table: array of delay / reference delay over rows}; NaN where a row failed. The reference must have values."""
    found = [row for row in rows if row.corner.name == reference]
    if len(found) != 1:
        raise ScalingError(f"{len(found)} rows of the reference corner {reference}, expected one")
    if found[0].failure:
        raise ScalingError(f"the reference corner {reference} failed: {found[0].failure}")
    return {table: np.array([getattr(row, table) for row in rows]) / getattr(found[0], table) for table in TABLES}


def _ns(seconds):
    return UNITS.from_si("time", seconds)


def _point(point):
    return f"at transition {_ns(point[0]):g} ns, load {UNITS.from_si('capacitance', point[1]):g} pF"


def report_lines(rows, command, commit, plot, pool=None):
    """The Markdown section: method, one row per corner, the functional failures by corner and point."""
    scale = ratios(rows)
    lines = ["", f"## Supply scaling of {CELL}", "",
             f"Generated by `{command}` at commit {commit}, from the corner list above; no mismatch models, so no "
             "seed. " + (f"Runs: {pool.runs} ngspice decks, {pool.core_seconds:.0f} core-seconds." if pool else ""),
             "",
             f"CLK->Q of Q (clock_to_q deck, the slowest side state), at input transition {_ns(TRANSITION):g} ns and "
             f"load {UNITS.from_si('capacitance', LOAD):g} pF at every corner. The transition is a Liberty index "
             "value; the clock ramp is derived from it by the thresholds of the corner's nearest shipped Liberty. "
             "Per corner: a pilot whose window grows until every DUT switches, the history run with that window, "
             "the step study at the point (step cap: the absolute cap chosen, edge rule where the rule's own step "
             "is no longer than the least candidate; step: the point deck's, the lesser of the rule's and the cap), "
             f"then the point. Ratio: the corner's delay over {REFERENCE_CORNER}'s.", "",
             f"Plot: {plot} (delay against supply, log scale, one line per temperature; not committed).", "",
             "| corner | supply (V) | temperature (C) | ramp (ns) | cell_rise (ns) | cell_fall (ns) | "
             "cell_rise / typ | cell_fall / typ | step cap (ns) | step (ns) |",
             "|---|---|---|---|---|---|---|---|---|---|"]
    for number, row in enumerate(rows):
        cap = "edge rule" if row.max_step is None else f"{_ns(row.max_step):g}"
        step = "-" if row.step is None else f"{_ns(row.step):.3g}"
        if row.failure:
            values = "functional failure | functional failure | - | -"
        else:
            values = (f"{_ns(row.cell_rise):.4f} | {_ns(row.cell_fall):.4f} | {scale['cell_rise'][number]:.2f} | "
                      f"{scale['cell_fall'][number]:.2f}")
        lines.append(f"| {row.corner.name} | {row.corner.vdd:.2f} | {row.corner.temp:g} | {_ns(row.ramp):.4g} | "
                     f"{values} | {cap} | {step} |")
    failed = [f"{row.corner.name}: {row.failure}" for row in rows if row.failure]
    lines += ["", "Functional failures: " + ("; ".join(failed) if failed else "none") + "."]
    return lines


def plot(rows, path):
    """Delay against supply, log delay axis, cell_rise and cell_fall side by side, one line per temperature."""
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    figure, axes = plt.subplots(1, 2, sharey=True, figsize=(9, 4))
    reference = [row for row in rows if row.corner.name == REFERENCE_CORNER and not row.failure]
    temps = sorted({row.corner.temp for row in rows if row.corner.name != REFERENCE_CORNER})
    for axis, table in zip(axes, TABLES):
        for temp in temps:
            found = sorted((row.corner.vdd, _ns(getattr(row, table))) for row in rows
                           if row.corner.temp == temp and row.corner.name != REFERENCE_CORNER and not row.failure)
            if found:
                supply, value = np.array(found).T
                axis.plot(supply, value, marker="o", label=f"{temp:g} C")
        for row in reference:
            axis.plot([row.corner.vdd], [_ns(getattr(row, table))], marker="s", linestyle="none", color="black",
                      label=f"{row.corner.name}")
        axis.set_yscale("log")
        axis.set_xlabel("supply (V)")
        axis.set_title(f"{CELL} CLK->Q {table}")
        axis.grid(True, which="both", alpha=0.3)
    axes[0].set_ylabel(f"delay (ns), transition {_ns(TRANSITION):g} ns, load {UNITS.from_si('capacitance', LOAD):g} pF")
    axes[0].legend()
    figure.tight_layout()
    figure.savefig(path, dpi=120)
    plt.close(figure)
    return path
