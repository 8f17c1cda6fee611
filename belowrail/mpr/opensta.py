"""OpenSTA's delay and slew of one SPEF net, full and reduced, through belowrail/sta/dcalc.tcl.

The net is placed in a structural Verilog top of its own: the driver instance of its *D cell fed from
one input port that carries `set_input_transition`, each load instance of its *D cell with the SPEF
pin on the net, and every other input pin on a port of its own name. Instance, pin and net names are
the SPEF's, so read_spef annotates the net as written. Its coupling capacitors to other nets are
written grounded, as OpenSTA reads them by default. Per SPEF form OpenSTA gives, in the figure lines
of dcalc.tcl, the cell arc's delay, its table slew at Ceff (report_dcalc's 'Slew =') and the driver
waveform slew that timing propagates, and each wire arc's delay and load slew. Values are in seconds.
The first Liberty file is read whole, the others only for the cells that the earlier ones lack. A
Warning or Error in OpenSTA's log, or a line that is not a figure, is an OpenStaError naming the log.
"""
from dataclasses import dataclass, field
import os
from pathlib import Path
import re
import shutil
import subprocess
import tempfile

from belowrail.char.arcs import LibertyError, cell_spans, read_cell

from . import spef_write
from .spef import Spef
from .transfer import default_driver

SCRIPT = Path(__file__).resolve().parent.parent / "sta" / "dcalc.tcl"
FORMS = ("full", "tree", "rnet")
TOP = "top"
NANOSECOND = 1e-9
TIMEOUT = 300
FIGURE = re.compile(r"(delay|slew|table_slew) (\S+)->(\S+) (rise|fall) (\S+)")
PROBLEM = re.compile(r"\b(Warning|Error)\b")
IDENTIFIER = re.compile(r"[A-Za-z_][A-Za-z0-9_$]*")


class OpenStaError(RuntimeError):
    pass


@dataclass
class Design:
    """The Verilog top of one net, and what dcalc.tcl reports on it (OpenSTA pin names)."""
    net: str
    verilog: str
    port: str                 # input port with the input transition
    driver: str               # driver pin, or the port of a port-driven net
    source: str | None        # driver cell's input pin; None for a port-driven net
    loads: list
    cells: dict               # Liberty cell: the file it comes from


@dataclass
class Result:
    form: str
    spef: Path
    log: Path
    figures: dict = field(default_factory=dict)   # (figure, arc 'from->to', 'rise'|'fall'): s

    def value(self, figure, source, target, edge):
        return self.figures[(figure, f"{source}->{target}", edge)]


def verilog_name(name):
    return name if IDENTIFIER.fullmatch(name) else f"\\{name} "


def tcl_list(items):
    for item in items:
        if any(character in item for character in "{}\\\n"):
            raise ValueError(f"{item!r} cannot be passed as a Tcl list element")
    return " ".join("{" + item + "}" for item in items)


def find_cell(cell, libraries):
    """Pin directions and delay arcs of cell from the first Liberty that has it."""
    for path in libraries:
        try:
            return read_cell(path, cell)
        except LibertyError as error:
            if f"cell {cell} is not in" not in str(error):
                raise
    raise OpenStaError(f"no Liberty cell {cell} in {', '.join(str(path) for path in libraries)}")


def netlist(spef, net, libraries, driver=None):
    """Design of net from the Spef, its cells found in libraries (in order); driver as in spef_write."""
    pins = spef.pins(net)
    driver = driver or default_driver(pins, net)
    by_name = {pin.name: pin for pin in pins}
    if driver not in by_name:
        raise OpenStaError(f"{driver} is not a pin of net {net} in {spef.path}")
    instances = {}
    inputs, outputs = [], []
    loads = []
    for pin in pins:
        if pin.kind == "P":
            if pin.name != net:
                # a Verilog port is its own net
                raise OpenStaError(f"port {pin.name} on net {net} in {spef.path}: a port's net must take its name")
            (inputs if pin.name == driver else outputs).append(pin.name)
            if pin.name != driver:
                loads.append(pin.name)
            continue
        instance, _, port = pin.name.rpartition(spef.delimiter)
        if spef.divider in instance:
            raise OpenStaError(f"{pin.name} in {spef.path}: hierarchical instances are not written")
        if pin.cell is None:
            raise OpenStaError(f"{pin.name} in {spef.path} has no *D cell")
        cell, connections = instances.setdefault(instance, (pin.cell, {}))
        if cell != pin.cell:
            raise OpenStaError(f"instance {instance} is {cell} and {pin.cell} in {spef.path}")
        connections[port] = net
        if pin.name != driver:
            loads.append(f"{instance}/{port}")
    if not loads:
        raise OpenStaError(f"net {net} in {spef.path} has no load")

    # port names clear of the SPEF's
    taken = set(spef.nets) | set(instances) | set(spef.ports)
    source = None
    port = driver
    ties = set()
    cells = {}
    for instance, (cell, connections) in instances.items():
        info = find_cell(cell, libraries)
        cells[cell] = info.source
        for name in connections:
            if name not in info.pins:
                raise OpenStaError(f"{cell} has no pin {name} ({instance}{spef.delimiter}{name} in {spef.path})")
        if by_name[driver].kind == "I" and instance == driver.rpartition(spef.delimiter)[0]:
            output = driver.rpartition(spef.delimiter)[2]
            related = [arc.related_pin for arc in info.arcs if arc.pin == output and arc.kind == "delay"
                       and info.direction(arc.related_pin) == "input" and arc.related_pin not in connections]
            if not related:
                raise OpenStaError(f"{cell} has no delay arc to {output} from a free input pin")
            port = f"{instance}_{related[0]}"
            if port in taken:
                raise OpenStaError(f"port {port} would take a name of {spef.path}")
            inputs.append(port)
            connections[related[0]] = port
            source = f"{instance}/{related[0]}"
        for name, attributes in info.pins.items():
            if attributes.get("direction") == "input" and name not in connections:
                tie = f"tie_{name}"
                if tie in taken:
                    raise OpenStaError(f"port {tie} would take a name of {spef.path}")
                connections[name] = tie
                ties.add(tie)
    inputs += sorted(ties)

    ports = inputs + outputs
    lines = [f"// net {net} of {Path(spef.path).name}",
             f"module {TOP} ({', '.join(verilog_name(name) for name in ports)});"]
    lines += [f"  input {verilog_name(name)};" for name in inputs]
    lines += [f"  output {verilog_name(name)};" for name in outputs]
    if net not in ports:
        lines.append(f"  wire {verilog_name(net)};")
    for instance, (cell, connections) in instances.items():
        wiring = ", ".join(f".{name}({verilog_name(wire)})" for name, wire in connections.items())
        lines.append(f"  {cell} {verilog_name(instance)} ({wiring});")
    lines.append("endmodule")
    driver_name = driver if by_name[driver].kind == "P" else driver.replace(spef.delimiter, "/")
    return Design(net, "\n".join(lines) + "\n", port, driver_name, source, loads, cells)


def liberty_files(design, libraries, folder):
    """The first Liberty whole, then of each further one only the design's cells that it alone supplies.

    OpenSTA maps a cell read twice onto the first as a corner cell and warns of every timing group the two
    do not share (Warning 1111), so no cell is read twice."""
    files = [libraries[0]]
    for index, path in enumerate(libraries[1:], 1):
        keep = {cell for cell, source in design.cells.items() if source == path}
        if not keep:
            continue
        text = path.read_text()
        pieces, start = [], 0
        for name, begin, end in cell_spans(text):
            pieces.append(text[start:begin])
            if name in keep:
                pieces.append(text[begin:end])
            start = end
        pieces.append(text[start:])
        cut = Path(folder) / f"{index}_{path.stem}.lib"
        cut.write_text("".join(pieces))
        files.append(cut)
    return files


def parse(text, log):
    """Figures of dcalc.tcl's output: lines 'figure from->to edge value_ns'; anything else is refused."""
    figures = {}
    for number, line in enumerate(text.splitlines(), 1):
        if PROBLEM.search(line):
            raise OpenStaError(f"{log}: OpenSTA: {line.strip()}")
        match = FIGURE.fullmatch(line.strip())
        if not match:
            raise OpenStaError(f"{log}: line {number} is not a figure: {line!r}")
        figure, source, target, edge, value = match.groups()
        key = (figure, f"{source}->{target}", edge)
        if key in figures:
            raise OpenStaError(f"{log}: line {number} repeats {' '.join(key)}")
        try:
            figures[key] = float(value) * NANOSECOND
        except ValueError:
            raise OpenStaError(f"{log}: line {number} has no number: {line!r}") from None
    return figures


def expected(design):
    """Figure keys dcalc.tcl owes for design."""
    arcs = [f"{design.driver}->{load}" for load in design.loads]
    keys = [(figure, arc, edge) for arc in arcs for figure in ("delay", "slew") for edge in ("rise", "fall")]
    if design.source is not None:
        arc = f"{design.source}->{design.driver}"
        keys += [(figure, arc, edge) for figure in ("delay", "slew", "table_slew") for edge in ("rise", "fall")]
    return keys


def run(design, spef_path, libraries, transition, folder, name, sta="sta"):
    """Result of dcalc.tcl on design with one SPEF file, libraries read in order; the log is folder/name.log."""
    folder = Path(folder)
    verilog = folder / f"{design.net}.v"
    if not verilog.exists() or verilog.read_text() != design.verilog:
        verilog.write_text(design.verilog)
    log = folder / f"{name}.log"
    environment = dict(os.environ,
                       DCALC_LIBERTY=tcl_list([str(path) for path in libraries]),
                       DCALC_VERILOG=str(verilog), DCALC_TOP=TOP, DCALC_SPEF=str(spef_path),
                       DCALC_PORT=design.port, DCALC_TRANSITION=f"{transition / NANOSECOND:.9g}",
                       DCALC_DRIVER=design.driver, DCALC_FROM=design.source or "",
                       DCALC_LOADS=tcl_list(design.loads), DCALC_CELLS=tcl_list(list(design.cells)))
    executable = shutil.which(sta)
    if executable is None:
        raise OpenStaError(f"OpenSTA ({sta}) is not on PATH")
    try:
        done = subprocess.run([executable, "-no_init", "-no_splash", "-exit", str(SCRIPT)], env=environment,
                              capture_output=True, text=True, timeout=TIMEOUT, cwd=folder)
    except subprocess.TimeoutExpired:
        log.write_text(f"timed out after {TIMEOUT} s\n")
        raise OpenStaError(f"{log}: OpenSTA timed out after {TIMEOUT} s") from None
    log.write_text(done.stdout + done.stderr)
    for line in (done.stdout + done.stderr).splitlines():
        if PROBLEM.search(line):
            raise OpenStaError(f"{log}: OpenSTA: {line.strip()}")
    if done.returncode != 0:
        raise OpenStaError(f"{log}: OpenSTA exited with {done.returncode}")
    figures = parse(done.stdout, log)
    missing = [" ".join(key) for key in expected(design) if key not in figures]
    if missing:
        more = f" and {len(missing) - 1} more" if len(missing) > 1 else ""
        raise OpenStaError(f"{log}: no figure {missing[0]}{more}")
    return Result(name, Path(spef_path), log, figures)


def single_net(spef, net, path):
    """The header and one *D_NET of spef, so read_spef meets no net outside the design.

    A coupling capacitor to another net is written grounded at this net's node, the value OpenSTA
    gives it by default; the other net is not in the design, and naming it is Warning 1650. A coupling
    whose far node is missing from *NAME_MAP is written grounded too, as OpenSTA reads it after
    Warning 1645."""
    record = spef.net(net)
    with open(spef.path, "rb") as handle:
        lines = handle.read().decode("utf-8", "replace").splitlines(keepends=True)
    pins = {pin.name for pin in spef.pins(net)}
    for element in spef.elements(net, "CAP"):
        foreign = element.second is not None and not spef.owner(element.second, net, pins)
        if foreign or element.line in spef.warnings:
            index = lines[element.line - 1].split()[0]
            lines[element.line - 1] = f"{index} {element.first} {element.value / spef.factor['C']:.12g}\n"
    header = lines[:min(item.line for item in spef.nets.values()) - 1]
    Path(path).write_text("".join(header + lines[record.line - 1:record.end_line]))


def grounded(tree):
    """The Tree with its coupling capacitors to other nets grounded at its own nodes, as in single_net."""
    for node, _, value in tree.couplings:
        tree.capacitors[node] = tree.capacitors.get(node, 0.0) + value
    tree.couplings = []
    return tree


def dcalc(path, net, liberty, extra=(), transition=100e-12, forms=None, folder=None, driver=None, sections=1,
          sta="sta"):
    """{form: Result} of OpenSTA on net of the SPEF at path, timed with liberty then the extra Liberty files.

    forms: of FORMS, default every form the net has (an *R_NET needs a driving cell); transition: the
    input port's, s; folder: where the netlist, SPEF forms and logs go (default a new temporary folder,
    kept for the logs); driver and sections as in spef_write.write."""
    # OpenSTA runs in folder
    path = Path(path).resolve()
    spef = Spef(path)
    libraries = [Path(item).resolve() for item in (liberty, *extra)]
    for library in libraries:
        if not library.is_file():
            raise OpenStaError(f"Liberty file {library} does not exist")
    design = netlist(spef, net, libraries, driver)
    if forms is None:
        forms = FORMS if design.source is not None else ("full", "tree")
    for form in forms:
        if form not in FORMS:
            raise ValueError(f"form {form!r} is not one of {', '.join(FORMS)}")
    folder = Path(folder).resolve() if folder is not None else Path(tempfile.mkdtemp(prefix="belowrail-opensta-"))
    folder.mkdir(parents=True, exist_ok=True)
    drivers = {net: driver} if driver else None
    files = liberty_files(design, libraries, folder)
    results = {}
    for form in forms:
        written = folder / f"{form}.spef"
        if form == "full":
            # reading the net's *CAP first fills spef.warnings
            if len(spef.nets) == 1 and not any(element.line in spef.warnings
                                               for element in spef.elements(net, "CAP")):
                written = path
            else:
                single_net(spef, net, written)
        elif form == "tree":
            item = grounded(spef_write.tree(spef, net, driver, sections=sections))
            spef_write.write(written, spef, nets=[item], form=form, sections=sections)
        else:
            spef_write.write(written, spef, nets=[net], form=form, drivers=drivers, sections=sections)
        results[form] = run(design, written, files, transition, folder, form, sta)
    return results
