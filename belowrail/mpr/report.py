"""reports/reduction.md: every test net reduced and checked, one row per net and corner."""
import argparse
from pathlib import Path
import sys

import numpy as np

from belowrail.char.corners import CI_CORNERS, corner
from belowrail.char.flow import commit

from . import awe, check, pade, transfer
from .eliminate import reduce
from .realise import realise
from .reduce import clusters
from .spef import Spef

CASES = [("net_star", ()), ("net_h_tree", ()), ("net_chain", ()), ("net_star_unequal", ()), ("net_mesh", ()),
         ("net_one_resistor", ()), ("net_pin_on_driver", ()), ("net_stub", ()), ("net_ladder2", ()),
         ("net_fanout4", ()), ("net_three_nets", ()),
         ("net_coupled_lines_rc_10", (("line_a", "line_b"),)), ("net_coupled_lines_10", (("line_a", "line_b"),))]


def worst(rows, keep):
    chosen = [row for row in rows if keep(row)]
    if not chosen:
        return "-"
    row = max(chosen, key=lambda row: row.relative)
    return f"{row.relative * 100:.2f}% ({row.error * 1e12:.2f} ps)"


def elements(spef, nets):
    return sum(spef.net(net).sections[name].count for net in nets for name in spef.net(net).sections)


def case_rows(path, couple, corners, libraries, netlists, folder):
    """Table rows of one SPEF file: structure, AWE, Pade order, realisation, then per corner the checks."""
    spef = Spef(path)
    lines = []
    for nets in clusters(spef, [tuple(group) for group in couple]):
        reduced = reduce(spef, nets)
        realised = realise(reduced)
        gap, orders = 0.0, set()
        for net in nets:
            driver = transfer.default_driver(reduced.pins, net)
            values = transfer.sources(reduced.pins, driver)
            mpr = transfer.mpr_moments(reduced, values)
            gap = max(gap, float(np.nanmax(transfer.differences(mpr, awe.moments(spef, nets, values)))))
            orders.update(fit.order for fit in pade.fit_terminals(mpr))
        structure = (f"| {path.stem} | {'+'.join(nets)} | {len(reduced.pins)} | {elements(spef, nets)} | "
                     f"{reduced.frontier[0]}, {reduced.frontier[1]} | {gap:.1e} | "
                     f"{', '.join(str(order) for order in sorted(orders))} | {realised.negative} |")
        for name in corners:
            library = Path(libraries) / name / f"sg13g2_belowrail_{name}.lib"
            found = check.check_driver(spef, [nets], library.read_text(), folder, corner(name), netlists)
            timed = []
            if len(nets) == 1 and all(pin.kind == "I" for pin in spef.pins(nets[0]) if pin.drives):
                timed = check.check_opensta(path, nets, library, corner(name), found, folder)
            lines.append(structure + f" {name} | {worst(found, lambda row: row.quantity == 'delay')} | "
                         f"{worst(found, lambda row: row.quantity == 'slew')} | "
                         f"{worst(timed, lambda row: 'tree vs full' in row.cluster)} | "
                         f"{worst(timed, lambda row: 'full vs ngspice' in row.cluster)} | "
                         f"{worst(timed, lambda row: 'rnet vs ngspice' in row.cluster)} |")
    return lines


def inductance_effect(cases, corners, libraries, netlists, folder):
    """Far-end delay and slew of line_a in ngspice, the RLC lines against the same lines without L."""
    lines = []
    for name in corners:
        library = (Path(libraries) / name / f"sg13g2_belowrail_{name}.lib").read_text()
        figures = {}
        for case in ("net_coupled_lines_10", "net_coupled_lines_rc_10"):
            spef = Spef(Path(cases) / f"{case}.spef")
            rows = check.check_driver(spef, [("line_a", "line_b")], library, folder, corner(name), netlists)
            figures[case] = {row.quantity: row.full for row in rows
                             if row.driver == "drv_a:X" and row.pin == "ff_a:D"}
        rlc, rc = figures["net_coupled_lines_10"], figures["net_coupled_lines_rc_10"]
        lines.append(f"| {name} | {rlc['delay'] * 1e12:.2f} | {rc['delay'] * 1e12:.2f} | "
                     f"{(rlc['delay'] / rc['delay'] - 1) * 100:+.2f}% | {rlc['slew'] * 1e12:.2f} | "
                     f"{rc['slew'] * 1e12:.2f} | {(rlc['slew'] / rc['slew'] - 1) * 100:+.2f}% |")
    return lines


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m belowrail.mpr.report")
    parser.add_argument("--out", default="reports/reduction.md")
    parser.add_argument("--cases", default="tests/cases")
    parser.add_argument("--corners", default=",".join(CI_CORNERS))
    parser.add_argument("--libraries", default="lib")
    parser.add_argument("--netlists", default="build/extracted")
    parser.add_argument("--build", default="build/reduction-report")
    arguments = parser.parse_args(argv)
    corners = arguments.corners.split(",")
    command = "python -m belowrail.mpr.report " + " ".join(sys.argv[1:] if argv is None else argv)
    rows = []
    for case, couple in CASES:
        rows += case_rows(Path(arguments.cases) / f"{case}.spef", couple, corners, arguments.libraries,
                          arguments.netlists, Path(arguments.build))
        print(f"reduced {case}", flush=True)
    effect = inductance_effect(arguments.cases, corners, arguments.libraries, arguments.netlists,
                               Path(arguments.build))
    text = [
        "# Reduction of the test nets",
        "",
        f"Generated by `{command.strip()}` at commit {commit()}, from the libraries in `{arguments.libraries}/` "
        "and the extracted driver cells; do not edit by hand.",
        "",
        "Each net (or coupled group) is reduced by Moments Preserving Reduction with four moments, realised "
        "as the exact passive subcircuit and simulated in ngspice against the full network, both driven by "
        "the net's own driver cell (sg13g2_buf_1 for a port) and loaded by our pin capacitances. Errors are "
        "the worst over the pins of the driven net, 50% delay from the driver's input and 20-80% slew; the "
        "bound is 5% or 2 ps. OpenSTA times nets driven by a cell: the tree SPEF against the full SPEF is "
        "the reduction's error, and the full and `*R_NET` forms are compared with ngspice on the full net. "
        "The `*R_NET` column is the rising edge of the standard's wire-only pi: OpenSTA 3.1.0 drops a pi "
        "whose C1 + C2 is below the load pins' capacitance, and keeps none for the falling edge. "
        "The ramp drive through 1 kohm is not in this table (see `signoff/pending`).",
        "",
        "| case | nets | pins | elements | frontier peak (nodes, branches) | MPR against AWE | Pade orders |"
        " negative elements | corner | ngspice delay | ngspice slew | OpenSTA tree vs full |"
        " OpenSTA full vs ngspice | OpenSTA *R_NET vs ngspice |",
        "|---|---|---|---|---|---|---|---|---|---|---|---|---|---|",
        *rows,
        "",
        "## Inductance on the paper's lines",
        "",
        "line_a's far end (ff_a:D) driven from drv_a:X in ngspice on the full network, the lines of 10 "
        "sections with 50 pH each against the same lines without inductance (ps).",
        "",
        "| corner | delay RLC | delay RC | change | slew RLC | slew RC | change |",
        "|---|---|---|---|---|---|---|",
        *effect,
        "",
    ]
    Path(arguments.out).write_text("\n".join(text))
    print(f"wrote {arguments.out}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
