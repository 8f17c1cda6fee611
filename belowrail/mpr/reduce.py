"""python -m belowrail reduce FILE.spef [--moments M] [--couple NET,NET ...] [--driver PIN] [--awe]
[-o OUT.spef [--form tree|rnet]] [--subckt OUT.sp] [--check ramp|driver|both]"""
import argparse
from dataclasses import dataclass
from pathlib import Path
import re
import sys

import numpy as np

from belowrail.char.corners import CI_CORNERS

from . import awe, pade, transfer
from .check import TREE_SECTIONS
from .eliminate import reduce
from .spef import Spef, SpefError
from .spef_write import SECTION_TIME
from .transfer import RELATIVE


def clusters(spef, groups):
    """Every net of the file once: the named groups as they are named, other nets alone, in file order."""
    grouped = {}
    for group in groups:
        for net in group:
            if net in spef.refused:
                raise SpefError(f"net {net} of --couple is refused: {spef.refused[net]}")
            spef.net(net)
            if net in grouped:
                raise SpefError(f"{spef.path}: net {net} is named in two --couple groups")
            grouped[net] = group
    result = []
    for net in spef.nets:
        if net not in grouped:
            result.append((net,))
        elif grouped[net][0] == net:
            result.append(tuple(grouped[net]))
    return result


def drivers(reduced, driver):
    """Driver pins to compare from: the one named if it is in the cluster, else each net's own."""
    if driver is not None and driver in {pin.name for pin in reduced.pins}:
        return [driver]
    return [transfer.default_driver(reduced.pins, net) for net in reduced.nets]


def parser():
    arguments = argparse.ArgumentParser(prog="belowrail reduce",
                                        description="Moments Preserving Reduction of SPEF nets")
    arguments.add_argument("spef")
    arguments.add_argument("--moments", type=int, default=4, help="orders 0..M-1 kept (default 4)")
    arguments.add_argument("--couple", action="append", default=[], metavar="NET,NET",
                           help="reduce these nets as one cluster; may be repeated")
    arguments.add_argument("--driver", default=None, help="driver pin instead of each net's own")
    arguments.add_argument("--awe", action="store_true", help="compare moments and Elmore delay with AWE")
    arguments.add_argument("-o", "--output", default=None, metavar="OUT.spef",
                           help="write the reduced SPEF of every net that the file holds")
    arguments.add_argument("--form", choices=("tree", "rnet"), default="tree",
                           help="tree *D_NET (default) or *R_NET; in the rnet form a net driven by a port is "
                                "written as a tree")
    arguments.add_argument("--pin-caps", default=None, metavar="LIBERTY",
                           help="rnet form: fold the load pins' capacitance from this Liberty into each pi model "
                                "and Elmore delay, as OpenSTA reads an *R_NET")
    arguments.add_argument("--sections", type=int, default=None,
                           help="pi sections per chain of the tree form at most, as many as keep each section's "
                                f"own R C within {SECTION_TIME * 1e12:g} ps (default that of the check, "
                                f"{TREE_SECTIONS}); --check times this tree")
    arguments.add_argument("--subckt", default=None, metavar="OUT.sp",
                           help="write the exact realisation, one ngspice subcircuit per net or --couple group; "
                                "a net whose realisation is not smaller is written as it is")
    arguments.add_argument("--check", choices=("ramp", "driver", "both"), default=None,
                           help="ngspice: the exact realisation against the full network, 5%% or 2 ps, driven by "
                                "a ramp through 1 kohm, by each net's driver cell at each --corners, or both")
    arguments.add_argument("--corners", default=",".join(CI_CORNERS),
                           help="corners of the driver check (and the first one's library loads the ramp check)")
    arguments.add_argument("--libraries", default="lib",
                           help="folder of <corner>/sg13g2_belowrail_<corner>.lib, whose input pin capacitances "
                                "load the nets")
    arguments.add_argument("--netlists", default="build/extracted", help="folder of the driver's extracted netlist")
    arguments.add_argument("--build", default="build/reduce", help="run folders of --check")
    return arguments


def report(pins, mpr, reference, count):
    """Table of one driver, a row per pin and quantity; returns the worst relative difference."""
    print(f"  {'terminal':<24} {'quantity':<10} {'MPR':>14} {'AWE':>14} {'difference':>11}")
    gaps = transfer.differences(mpr, reference)
    zero = transfer.quiet(reference)
    delays = (transfer.elmore(mpr, zero), transfer.elmore(reference, zero))
    for index, terminal in enumerate(pins):
        for k in range(count):
            unit = "" if k == 0 else " s" if k == 1 else f" s^{k}"
            print(f"  {terminal:<24} {'m' + str(k) + unit:<10} {mpr[index, k]:>14.6e} "
                  f"{reference[index, k]:>14.6e} {gaps[index, k]:>11.2e}")
        if zero[index]:
            print(f"  {terminal:<24} {'elmore s':<10} {'m0 = 0':>14} {'m0 = 0':>14} {'-':>11}")
        else:
            print(f"  {terminal:<24} {'elmore s':<10} {delays[0][index]:>14.6e} {delays[1][index]:>14.6e} "
                  f"{gaps[index, -1]:>11.2e}")
            # the two-pole step response shows what Elmore alone hides: a wrong m2 moves the slew
            if count >= 4:
                fits = [pade.fit(rows[index]) for rows in (mpr, reference)]
                times = [pade.step_times(model) for model in fits]
                if None not in times:
                    slews = [found[2] - found[0] for found in times]
                    orders = "/".join(str(model.order) for model in fits)
                    print(f"  {terminal:<24} {'slew s':<10} {slews[0]:>14.6e} {slews[1]:>14.6e} "
                          f"{abs(slews[0] - slews[1]) / slews[1]:>11.2e}  (Pade step 20-80%, poles {orders})")
    return float(np.nanmax(gaps))


def worst(differences):
    """The (difference, label) with the largest difference, the first of equals; NaN, a comparison that
    could not be made, counts as largest. None when there are none."""
    return max(differences, key=lambda item: np.inf if np.isnan(item[0]) else item[0], default=None)


class Failures:
    """The command's failure lines, one per net and cause: a later step that fails for a cause already
    named is added to that line."""

    def __init__(self, path):
        self.path = path
        # [net, cause, text, later steps]
        self.items = []

    def add(self, net, text, cause=None, step=None):
        # the writer's reasons begin with the file; a cause at a line is known by its line, since the
        # reducer and the writer word the same refusal apart
        cause = None if cause is None else str(cause).removeprefix(f"{self.path}: ")
        if cause is not None and (line := re.match(r"\S+:\d+:", cause)):
            cause = line[0]
        for item in self.items:
            if cause is not None and item[:2] == [net, cause]:
                item[3].append(step)
                return
        self.items.append([net, cause, text, []])

    def lines(self):
        return [text + (f" (also {', '.join(steps)})" if steps else "") for _, _, text, steps in self.items]


@dataclass
class Subcircuit:
    """One subcircuit of the --subckt file: the realisation, or the net as it is and why."""
    name: str
    text: str
    realised: bool
    reason: str = ""


def subcircuit(spef, nets, name, coupled=None, generator="python -m belowrail reduce"):
    """The exact realisation of a net or group with a port per pin, or the net itself where the
    realisation has no fewer elements or cannot be made passive.

    Both have the same ports in the same order. The net as it is keeps every moment, and grounds a
    coupling capacitor to a net outside the group, as the reduction does."""
    from .check import realised_subckt
    from .netlist import full_subckt
    from .realise import RealiseError
    full, pins = full_subckt(spef, nets, name)
    size = sum(1 for line in full.splitlines() if line[:1] and line[0] in "rlvc")
    try:
        text, realisation = realised_subckt(spef, nets, name, coupled, generator)
    except RealiseError as error:
        reason = f"its realisation is not passive ({error})"
    else:
        realised = len(realisation.elements) + len(realisation.shorted)
        if realised < size:
            return Subcircuit(name, text, True)
        reason = f"its realisation has {realised} elements and the net {size}"
    body = full.splitlines()
    start = next(index for index, line in enumerate(body) if line.startswith(".subckt"))
    ports = body[start].split()[2:]
    lines = body[:start] + [f"* {name}: the net as it is, since {reason}", f"* generated by {generator}"]
    lines += [f"* port {port} = {pin}" for port, pin in zip(ports, pins)] + body[start:]
    return Subcircuit(name, "\n".join(lines) + "\n", False, reason)


def write_subcircuits(path, spef, work, generator):
    """Writes one subcircuit per cluster to path; returns the Subcircuits and {cluster: reason} of those
    that failed."""
    from .spef_write import coupled_nodes
    from .realise import spice_names
    coupled = coupled_nodes(spef)
    names = spice_names(["_".join(nets) for nets in work])
    written, failed = [], {}
    for nets, name in zip(work, names):
        try:
            written.append(subcircuit(spef, nets, name, coupled, generator))
        except (SpefError, ValueError) as error:
            failed["+".join(nets)] = str(error)
    head = [f"* nets of {spef.path}, one subcircuit per net or coupled group, a port per pin in *CONN order",
            "* each the exact realisation of Moments Preserving Reduction (orders -1 to 3), or the net as it is",
            "* where the realisation has no fewer elements", f"* generated by {generator}"]
    Path(path).write_text("\n".join(head) + "\n\n" + "\n".join(item.text for item in written))
    return written, failed


# signoff/pending belowrail:miss:rnet-opensta, with its measured error
RNET_WARNING = ("OpenSTA 3.1.0 keeps an *R_NET for the rising edge at max only (belowrail:miss:rnet-opensta in "
                "signoff/pending): the wire-only pi of net_fanout4 is timed at its pins, 109.9 against 121.2 ps "
                "rising and 108.3 against 117.7 ps falling with the full SPEF (kit typ_1p20V_25C, 100 ps input), "
                "and with --pin-caps the falling edge and every min figure still see the pins alone")


def write_spef(path, spef, form, driver, sections, liberty=None):
    """Writes the reduced SPEF of every net; returns the summary lines and {net: reason} of nets left out.

    liberty: a Liberty file whose input pin capacitances the rnet form folds into its pi models. The
    summary counts the nets written, those kept as they are (no node dropped) and those refused, by the
    reader or here, and the elements of the tree *D_NET before and after."""
    from . import check, spef_write
    drivers = {}
    if driver:
        drivers = {net: driver for net in spef.nets if driver in {pin.name for pin in spef.pins(net)}}
    refused = {}
    folded = None
    if liberty:
        text = Path(liberty).read_text()
        folded = {}
        for net in spef.nets:
            if form == "rnet" and not spef_write.tree_reason(spef, net, drivers.get(net)):
                try:
                    folded[net] = check.loads_of(spef, spef.pins(net), text, rising=True)
                except check.CheckError as error:
                    refused[net] = f"{liberty}: {error}"
    written = {}
    notes = spef_write.write(path, spef, nets=[net for net in spef.nets if net not in refused], form=form,
                             drivers=drivers, sections=sections, refused=refused, pin_capacitance=folded,
                             written=written)
    trees = {net: item for net, item in written.items() if isinstance(item, spef_write.Tree)}
    before = {net: spef_write.source_size(spef, net) for net in trees}
    kept = sum(1 for net, item in trees.items() if item.size[2] == before[net][2])
    total = len(spef.nets) + len(spef.refused)
    left_out = len(refused) + len(spef.refused)
    if form == "tree":
        shown = (f"{len(written)} of {total} nets as tree *D_NET, at most {sections} pi sections a chain: "
                 f"{len(written) - kept} reduced, {kept} kept as they are (no node dropped), {left_out} refused")
    else:
        shown = (f"{len(written)} of {total} nets, {len(written) - len(trees)} as *R_NET, {len(trees)} as tree "
                 f"*D_NET where an *R_NET lacks the driving cell ({kept} kept as they are), {left_out} refused")
        if liberty:
            shown += f", load pin capacitance from {liberty} in every *R_NET"
    summary = [f"wrote {path}: {shown}"]
    if trees:
        sizes = [[sum(size[k] for size in sizes) for k in range(3)]
                 for sizes in (before.values(), [item.size for item in trees.values()])]
        summary.append(f"  tree *D_NET before and after: {sizes[0][0]} -> {sizes[1][0]} resistors, "
                       f"{sizes[0][1]} -> {sizes[1][1]} capacitors, {sizes[0][2]} -> {sizes[1][2]} nodes")
    if len(trees) < len(written):
        summary.append(f"warning: {RNET_WARNING}")
    summary += [f"  note: {note}" for note in notes]
    return summary, refused


def sections(arguments):
    """Pi sections a chain of the tree form, at most: --sections, else the check's default."""
    return TREE_SECTIONS if arguments.sections is None else arguments.sections


def library_of(arguments, corner_name):
    return Path(arguments.libraries) / corner_name / f"sg13g2_belowrail_{corner_name}.lib"


def ngspice_check(spef, work, arguments):
    """Runs the ramp and/or driver checks of check.py and prints their rows; returns the misses as failure lines."""
    from belowrail.char.corners import corner
    from . import check
    rows = []
    corners = [name for name in arguments.corners.split(",") if name]
    folder = Path(arguments.build) / Path(arguments.spef).stem
    try:
        if arguments.check in ("ramp", "both"):
            liberty = library_of(arguments, corners[0]).read_text()
            rows += check.check_ramp(spef, work, liberty, folder / "ramp")
        if arguments.check in ("driver", "both"):
            for name in corners:
                library = library_of(arguments, name)
                liberty = library.read_text()
                found = check.check_driver(spef, work, liberty, folder / "driver", corner(name), arguments.netlists)
                rows += found
                for nets in work:
                    drivers = [pin for net in nets for pin in spef.pins(net) if pin.drives]
                    # OpenSTA times one net at a time, from a driver cell
                    if len(nets) == 1 and all(pin.kind == "I" for pin in drivers):
                        reference = [row for row in found if row.driver in {pin.name for pin in drivers}]
                        rows += check.check_opensta(arguments.spef, nets, library, corner(name), reference,
                                                    folder / "opensta", sections(arguments))
    except (OSError, ValueError, RuntimeError) as error:
        return [f"ngspice check: {error}"]
    print(f"  {'cluster':<44} {'driver':<12} {'pin':<12} {'quantity':<8} {'reference s':>12} {'model s':>12} {'error':>9}")
    for row in rows:
        print(f"  {row.cluster:<44} {row.driver:<12} {row.pin:<12} {row.quantity:<8} {row.full:>12.5e} "
              f"{row.reduced:>12.5e} {row.relative * 100:>8.3f}%"
              + ("  miss" if row.missed and row.gates else "  (reported, gates nothing)" if not row.gates else ""))
    return [f"{row.cluster} from {row.driver}: {row.quantity} at {row.pin} off by {row.relative * 100:.2f}% "
            f"({row.error * 1e12:.2f} ps), bound 5% or 2 ps" for row in rows if row.missed and row.gates]


def main(argv=None):
    arguments = parser().parse_args(sys.argv[1:] if argv is None else argv)
    if arguments.moments < 2:
        print("reduce: --moments must be 2 or more (Elmore delay needs orders 0 and 1)", file=sys.stderr)
        return 2
    if arguments.pin_caps and (arguments.form != "rnet" or not arguments.output):
        print("reduce: --pin-caps goes with -o and --form rnet", file=sys.stderr)
        return 2
    if arguments.pin_caps and not Path(arguments.pin_caps).is_file():
        print(f"reduce: Liberty file {arguments.pin_caps} does not exist", file=sys.stderr)
        return 2
    if arguments.sections is not None and arguments.sections < 1:
        print("reduce: --sections must be 1 or more", file=sys.stderr)
        return 2
    try:
        # a net with an error is left out and named at the end
        spef = Spef(arguments.spef, keep_going=True)
        groups = [tuple(net for net in text.split(",") if net) for text in arguments.couple]
        work = clusters(spef, groups)
    except (SpefError, OSError) as error:
        print(f"reduce: {error}", file=sys.stderr)
        return 2
    if arguments.driver and not any(arguments.driver in {pin.name for net in nets for pin in spef.pins(net)}
                                     for nets in work):
        print(f"reduce: driver {arguments.driver} is no pin of {arguments.spef}", file=sys.stderr)
        return 2
    for message in spef.warnings.values():
        print(f"warning: {message}")
    failed = Failures(spef.path)
    differences = []
    for number, nets in enumerate(work, 1):
        name = "+".join(nets)
        try:
            reduced = reduce(spef, nets, arguments.moments)
        except (SpefError, ValueError) as error:
            # named once, with the steps that fail for the same cause, at the end
            print(f"[{number}/{len(work)}] {name}: failed, named below")
            failed.add(name, f"{name}: {error}", error)
            continue
        shorted = "".join(f", {pin} shorted to {terminal}" for pin, terminal in reduced.shorted.items())
        unseen = "".join(f", {value * 1e15:.4g} fF of {net} on parts that no pin sees"
                         for net, value in reduced.unseen.items() if value)
        print(f"[{number}/{len(work)}] {name}: {len(reduced.terminals)} terminals{shorted}, {reduced.eliminated} "
              f"nodes eliminated, frontier peak {reduced.frontier[0]} nodes {reduced.frontier[1]} branches" + unseen)
        try:
            for driver in drivers(reduced, arguments.driver):
                values = transfer.sources(reduced.pins, driver)
                mpr = transfer.mpr_moments(reduced, values)
                held = [pin for pin in values if pin != driver]
                print(f"  driver {driver}" + (f", held at 0: {', '.join(held)}" if held else ""))
                if arguments.awe:
                    reference = awe.moments(spef, nets, values, arguments.moments)
                    gap = report([pin.name for pin in reduced.pins], mpr, reference, arguments.moments)
                    differences.append((gap, f"{name} from {driver}"))
                    if not gap <= RELATIVE:
                        failed.add(name, f"{name} from {driver}: MPR and AWE differ by {gap:.2e} relative")
                else:
                    delay = transfer.elmore(mpr)
                    for terminal, value in zip([pin.name for pin in reduced.pins], delay):
                        shown = "m0 = 0" if np.isnan(value) else f"{value:.6e} s"
                        print(f"  {terminal:<24} elmore {shown}")
        except (SpefError, ValueError) as error:
            failed.add(name, f"{name}: {error}", error)
    found = worst(differences)
    if found is not None:
        print(f"worst MPR-AWE difference {found[0]:.2e} ({found[1]}), limit {RELATIVE:.0e}")
    generator = f"python -m belowrail reduce {arguments.spef}"
    if arguments.output:
        summary, left_out = write_spef(arguments.output, spef, arguments.form, arguments.driver, sections(arguments),
                                       arguments.pin_caps)
        print("\n".join(summary))
        for net, reason in left_out.items():
            failed.add(net, f"{net} not written to {arguments.output}: {reason}", reason,
                       f"not written to {arguments.output}")
    if arguments.subckt:
        written, left_out = write_subcircuits(arguments.subckt, spef, work, generator)
        kept = [item for item in written if not item.realised]
        print(f"wrote {arguments.subckt}: {len(written)} subcircuits, {len(written) - len(kept)} realised, "
              f"{len(kept)} written as the net itself, {len(left_out) + len(spef.refused)} refused")
        for item in kept:
            print(f"  as it is: {item.name}: {item.reason}")
        for name, reason in left_out.items():
            failed.add(name, f"{name} not written to {arguments.subckt}: {reason}", reason,
                       f"not written to {arguments.subckt}")
    if arguments.check:
        for line in ngspice_check(spef, work, arguments):
            failed.add(None, line)
    for net, message in spef.refused.items():
        print(f"refused: {net}: {message}")
    for line in failed.lines():
        print(f"failed: {line}")
    return 1 if failed.items or spef.refused else 0


if __name__ == "__main__":
    sys.exit(main())
