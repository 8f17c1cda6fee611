"""Reduced against full network in ngspice: 50% delay and 20-80% slew at every pin of the driven net.

Both networks get the same drive (a ramp through a Thevenin resistance, or a real driver cell at a
corner) and the same pin capacitances, read from the Liberty being timed.
"""
from dataclasses import dataclass
from pathlib import Path
from string import Template
import re

from belowrail.char import spice
from belowrail.mpr import transfer
from belowrail.mpr.netlist import full_subckt
from belowrail.mpr.spef import Spef

DECK = Path(__file__).parent / "decks" / "ramp.sp"
BOUND_PCT = 5.0
BOUND_ABS = 2e-12
RAMP_VDD = 1.2
RAMP_RESISTANCE = 1e3
RAMP_TRANSITION = 20e-12


class CheckError(RuntimeError):
    pass


@dataclass
class Row:
    cluster: str
    driver: str
    pin: str
    quantity: str
    full: float
    reduced: float
    gates: bool = True

    @property
    def error(self):
        return abs(self.reduced - self.full)

    @property
    def relative(self):
        return self.error / abs(self.full)

    @property
    def missed(self):
        return self.error > max(BOUND_PCT / 100 * abs(self.full), BOUND_ABS)


def pin_capacitance(liberty_text, cell, pin, rising=False):
    """The capacitance of cell/pin in a Liberty text, F; raises when absent.

    rising: the load of a rising edge at max as OpenSTA takes it, the upper rise_capacitance_range or
    else rise_capacitance, before the pin's capacitance."""
    cell_match = re.search(rf"cell\s*\(\s*{re.escape(cell)}\s*\)\s*\{{(.*?)\n  \}}", liberty_text, re.S)
    if not cell_match:
        raise CheckError(f"cell {cell} is not in the Liberty given for pin loads")
    pin_match = re.search(rf"pin\s*\(\s*{re.escape(pin)}\s*\)\s*\{{(.*?)\n    \}}", cell_match[1], re.S)
    value = None
    if pin_match and rising:
        value = (re.search(r"\brise_capacitance_range\s*\(\s*[0-9.eE+-]+\s*,\s*([0-9.eE+-]+)\s*\)", pin_match[1])
                 or re.search(r"\brise_capacitance\s*:\s*([0-9.eE+-]+)", pin_match[1]))
    value = value or pin_match and re.search(r"\bcapacitance\s*:\s*([0-9.eE+-]+)", pin_match[1])
    if not value:
        raise CheckError(f"pin {cell}/{pin} has no capacitance in the Liberty given for pin loads")
    return float(value[1]) * 1e-12


def loads_of(spef, pins, liberty_text, rising=False):
    """{pin name: F} for every load pin (*I with direction I), from its *D cell; rising as pin_capacitance."""
    found = {}
    for pin in pins:
        if pin.kind == "I" and pin.direction == "I":
            cell = pin.cell
            if cell is None:
                raise CheckError(f"{spef.path}: load pin {pin.name} names no cell (*D)")
            found[pin.name] = pin_capacitance(liberty_text, cell, pin.name.split(":")[-1], rising)
    return found


def _deck(title, header, networks, subckt, pins, nodes, drive, held, loads, vdd, stop):
    """Deck text and {pin: measure number}: 50% delay from v(in) and 20-80% slew at every pin not held."""
    measures, names = [], {}
    for number, pin in enumerate(pins):
        if pin in held:
            continue
        node = nodes[pin]
        names[pin] = number
        measures += [
            f".meas tran delay{number} trig v(in) val={vdd / 2} rise=1 targ v({node}) val={vdd / 2} rise=1",
            f".meas tran slew{number} trig v({node}) val={0.2 * vdd} rise=1 targ v({node}) val={0.8 * vdd} rise=1"]
    fields = dict(title=title, header=header, networks=networks, vdd=vdd, drive="\n".join(drive),
                  ports=" ".join(nodes[pin] for pin in pins), subckt=subckt,
                  loads="\n".join(f"cload{number} {nodes[pin]} 0 {value:.6e}"
                                  for number, (pin, value) in enumerate(loads.items())),
                  tstep=f"{stop / 4000:.6e}", tstop=f"{stop:.6e}", measures="\n".join(measures))
    return Template(DECK.read_text()).substitute(**fields), names


def ramp_deck(title, networks, subckt, pins, driver, quiet, loads, window):
    """Deck: the driver pin through RAMP_RESISTANCE from a ramp, quiet drivers through the same to ground."""
    nodes = {pin: f"p{number}" for number, pin in enumerate(pins)}
    start = RAMP_TRANSITION
    full = RAMP_TRANSITION / 0.6
    drive = [f"vin in 0 pwl(0 0 {start:.6e} 0 {start + full:.6e} {RAMP_VDD})",
             f"rdrive in {nodes[driver]} {RAMP_RESISTANCE:g}"]
    drive += [f"rquiet{number} {nodes[pin]} 0 {RAMP_RESISTANCE:g}" for number, pin in enumerate(quiet)]
    return _deck(title, "", networks, subckt, pins, nodes, drive, set(quiet), loads, RAMP_VDD,
                 start + full + window)


# segments of every chain in the exact subcircuit: with the pins alone kept, the four-moment subcircuit
# missed net_chain's driver node by 6 to 10% behind a strong driver
SEGMENTS = 8
# pi sections per chain in the tree SPEF, at most: one keeps Elmore delay but not y2 and y3. The fewest
# with which OpenSTA's tree of net_chain holds 5% or 2 ps against its full SPEF at typ_1p20V_25C and
# tt_0p60V_m40C: 6 missed the driver slew at typ by 5.94%, 7 holds it at 4.33%
TREE_SECTIONS = 7


def kept_nodes(spef, nets, coupled=None):
    """Branch nodes and chain cut points of each net's tree form, kept as terminals of the exact subcircuit.

    coupled: spef_write.coupled_nodes of the file, when the caller has read it once for many nets."""
    from belowrail.mpr import spef_write
    kept = []
    for net in nets:
        try:
            # the resistors alone are read, so no *CONN attributes
            tree = spef_write.tree(spef, net, coupled=coupled, sections=SEGMENTS, attributes={}, section_time=0)
        except spef_write.WriteError:
            # a resistive loop has no tree form; the net is reduced to its pins alone
            continue
        pins = {pin.name for pin in spef.pins(net)}
        present = {node for element in spef.elements(net, "RES") for node in (element.first, element.second)}
        for first, second, _ in tree.resistors:
            for node in (first, second):
                if node not in pins and node in present and node not in kept:
                    kept.append(node)
    return kept


def realised_subckt(spef, nets, name, coupled=None, generator="python -m belowrail reduce"):
    """The exact realisation with a port for every pin, in *CONN order; a pin shorted to a terminal joins
    it by a 0 V source. coupled as in kept_nodes."""
    from belowrail.mpr import realise
    from belowrail.mpr.eliminate import reduce
    reduced = reduce(spef, nets, keep=kept_nodes(spef, nets, coupled))
    realisation = realise.realise(reduced)
    pins = [pin.name for pin in reduced.pins]
    return realise.subcircuit(realisation, name, generator, pins), realisation


@dataclass
class Networks:
    """Both networks of one net or group, and what every drive of it shares."""
    name: str
    full: str
    reduced_text: str
    pins: list
    reduced: object
    records: list
    loads: dict


def networks(spef, nets, liberty_text, realise):
    """Full and realised subcircuits, pins in one order, the reduction for moments, and the pin loads."""
    from belowrail.mpr.eliminate import reduce
    full_text, pins = full_subckt(spef, nets, "full")
    reduced_text, _ = realise(spef, nets, "reduced")
    records = [pin for net in nets for pin in spef.pins(net)]
    return Networks("+".join(nets), full_text, reduced_text, pins, reduce(spef, nets), records,
                    loads_of(spef, records, liberty_text))


def check_ramp(spef, groups, liberty_text, folder, realise=realised_subckt):
    """Rows of full against reduced at every switching pin, for every driver of every group.

    realise(spef, nets, name) gives the reduced network's .subckt text, with the pins in the same
    order, and anything else it reports.
    """
    rows = []
    for nets in groups:
        both = networks(spef, nets, liberty_text, realise)
        name, full_text, reduced_text, pins = both.name, both.full, both.reduced_text, both.pins
        reduced, pin_records, loads = both.reduced, both.records, both.loads
        for driver in [pin.name for pin in transfer.driving_pins(pin_records)]:
            values = transfer.sources(pin_records, driver)
            quiet = [pin for pin, value in values.items() if value == 0.0]
            moments = transfer.mpr_moments(reduced, values)
            delays = transfer.elmore(moments)
            switching = [pin for pin, m in zip(pins, moments[:, 0]) if abs(m) > 0.5 and pin not in quiet]
            total = sum(loads.values()) + float(reduced.matrix(1).sum())
            window = 10 * (max(abs(d) for d in delays if d == d) + RAMP_RESISTANCE * abs(total)) + 200e-12
            results = {}
            for label, text, subckt in (("full", full_text, "full"), ("reduced", reduced_text, "reduced")):
                deck, names = ramp_deck(f"{name} from {driver}, {label} network", text, subckt, pins, driver,
                                        quiet, loads, window)
                where = Path(folder) / re.sub(r"\W", "_", f"{name}_{driver}_{label}")
                results[label] = (spice.run(deck, where), names)
            for pin in switching:
                number = results["full"][1][pin]
                for quantity in ("delay", "slew"):
                    full_value = results["full"][0][f"{quantity}{number}"]
                    reduced_value = results["reduced"][0][f"{quantity}{number}"]
                    if full_value is None or reduced_value is None:
                        raise CheckError(f"{where}: {quantity} at {pin} was not measured")
                    rows.append(Row(name, driver, pin, quantity, full_value, reduced_value))
    return rows


# real drivers: each net's own *D cell from the kit layout, extracted as signoff simulates it;
# a net that a port drives gets DRIVER_CELL
DRIVER_CELL = "sg13g2_buf_1"
DRIVER_TRIES = 3
DRIVER_GROWTH = 4.0


def driver_cell(pin):
    return pin.cell if pin.kind == "I" and pin.cell else DRIVER_CELL


def driver_transition(liberty_text, cell):
    """Third transition index of the cell's first table: 96.6 ps at typ_1p20V_25C, scaled at a low corner."""
    body = re.search(rf"cell\s*\(\s*{re.escape(cell)}\s*\)(.*?)\n  \}}", liberty_text, re.S)
    index = body and re.search(r'index_1\s*\(\s*"([^"]*)"', body[1])
    if not index:
        raise CheckError(f"no {cell} table in the Liberty given for the driver check")
    values = [float(value) for value in index[1].split(",")]
    return values[min(2, len(values) - 1)] * 1e-9


def driver_deck(title, networks, subckt, pins, driver, quiet, loads, header, transition, vdd, window):
    """Deck: each driving pin's cell, the driver's input a ramp and every quiet driver's input low.

    driver and quiet are (pin name, cell) pairs."""
    nodes = {pin: f"p{number}" for number, pin in enumerate(pins)}
    full = transition / 0.6
    start = max(transition, 10e-12)
    drive = [f"vin in 0 pwl(0 0 {start:.6e} 0 {start + full:.6e} {vdd})",
             f"xdriver {nodes[driver[0]]} in vdd 0 {driver[1]}"]
    drive += [f"xquiet{number} {nodes[pin]} 0 vdd 0 {cell}" for number, (pin, cell) in enumerate(quiet)]
    return _deck(title, header, networks, subckt, pins, nodes, drive, {pin for pin, _ in quiet}, loads, vdd,
                 start + full + window)


def check_driver(spef, groups, liberty_text, folder, corner, netlists, realise=realised_subckt):
    """As check_ramp, with each net's driver cell at a corner; the window grows by count until every edge lands.

    netlists: folder of the extracted CELL.spice files. The driver's input transition is the third
    index of its own table at this corner."""
    rows = []
    for nets in groups:
        both = networks(spef, nets, liberty_text, realise)
        name, full_text, reduced_text, pins = both.name, both.full, both.reduced_text, both.pins
        reduced, pin_records, loads = both.reduced, both.records, both.loads
        cells = {pin.name: driver_cell(pin) for pin in transfer.driving_pins(pin_records)}
        header = spice.header(corner) + "".join(
            f".include {(Path(netlists) / f'{cell}.spice').resolve()}\n" for cell in sorted(set(cells.values())))
        for driver, cell in cells.items():
            transition = driver_transition(liberty_text, cell)
            values = transfer.sources(pin_records, driver)
            quiet = [(pin, cells[pin]) for pin, value in values.items() if value == 0.0]
            moments = transfer.mpr_moments(reduced, values)
            switching = [pin for pin, m in zip(pins, moments[:, 0])
                         if abs(m) > 0.5 and pin not in {held for held, _ in quiet}]
            delays = [d for d in transfer.elmore(moments) if d == d]
            window = 20 * (max(delays) + 5e3 * float(reduced.matrix(1).sum()) + transition) + 1e-9
            results = {}
            for label, text, subckt in (("full", full_text, "full"), ("reduced", reduced_text, "reduced")):
                where = Path(folder) / re.sub(r"\W", "_", f"{corner.name}_{name}_{driver}_{label}")
                for attempt in range(DRIVER_TRIES):
                    deck, names = driver_deck(f"{name} from {driver} by {cell} at {corner.name}, {label}",
                                              text, subckt, pins, (driver, cell), quiet, loads, header,
                                              transition, corner.vdd, window * DRIVER_GROWTH ** attempt)
                    found = spice.run(deck, where)
                    if all(found[f"{quantity}{names[pin]}"] is not None
                           for pin in switching for quantity in ("delay", "slew")):
                        break
                else:
                    raise CheckError(f"{where}: an edge did not land within {DRIVER_TRIES} windows")
                results[label] = (found, names)
            for pin in switching:
                number = results["full"][1][pin]
                for quantity in ("delay", "slew"):
                    rows.append(Row(f"{name} ({corner.name})", driver, pin, quantity,
                                    results["full"][0][f"{quantity}{number}"],
                                    results["reduced"][0][f"{quantity}{number}"]))
    return rows


def check_opensta(spef_path, nets, liberty_path, corner, reference, folder, sections=TREE_SECTIONS):
    """Rows of OpenSTA on the full, tree (at most `sections` pi sections a chain) and *R_NET SPEF, with the
    same driver and input transition as ngspice.

    reference: the check_driver rows of this net and corner; their `full` values are ngspice on the full
    net. OpenSTA's delay to a pin is the driver's cell arc plus the wire arc. The tree against the full
    SPEF, both in OpenSTA, is the reduction's own error and gates; OpenSTA against ngspice holds
    OpenSTA's delay calculation and the driver's table as well, and is reported beside it. OpenSTA 3.1.0
    keeps an *R_NET under the rising edge at max only and takes its pi to hold the load pins'
    capacitance, so the falling edge, and both edges where the pi's C1 + C2 is below the pins'
    capacitance, see the pins alone with zero wire delay.
    """
    from belowrail.mpr import opensta, spef_write
    rows = []
    spef = Spef(spef_path)
    for net in nets:
        pins = spef.pins(net)
        driver = next(pin for pin in pins if pin.drives)
        if driver.kind != "I":
            raise CheckError(f"{spef_path}: net {net} is driven by port {driver.name}; the OpenSTA check needs "
                             "a driver cell")
        forms = opensta.FORMS
        try:
            spef_write.tree(spef, net)
        except spef_write.WriteError:
            # a resistive loop has no exact tree; the writer refuses it, and OpenSTA times the other forms
            forms = tuple(form for form in forms if form != "tree")
        transition = driver_transition(Path(liberty_path).read_text(), driver.cell)
        results = opensta.dcalc(spef_path, net, liberty_path, transition=transition, forms=forms,
                                sections=sections,
                                folder=Path(folder) / re.sub(r"\W", "_", f"{corner.name}_{net}"))
        instance = driver.name.split(":")[0]
        cell_pins = (f"{instance}/A", f"{instance}/X")

        def figure(result, row):
            if row.pin == driver.name:
                return result.value(row.quantity, *cell_pins, "rise")
            wire = (f"{instance}/X", row.pin.replace(":", "/"))
            if row.quantity == "delay":
                return result.value("delay", *cell_pins, "rise") + result.value("delay", *wire, "rise")
            return result.value("slew", *wire, "rise")

        for row in [row for row in reference if row.driver == driver.name]:
            full = figure(results["full"], row)
            label = f"{net} ({corner.name}) OpenSTA"
            if "tree" in results:
                rows.append(Row(f"{label} tree vs full", driver.name, row.pin, row.quantity, full,
                                figure(results["tree"], row)))
            rows.append(Row(f"{label} full vs ngspice", driver.name, row.pin, row.quantity, row.full, full, False))
            if "rnet" in results:
                rows.append(Row(f"{label} rnet vs ngspice", driver.name, row.pin, row.quantity, row.full,
                                figure(results["rnet"], row), False))
    return rows
