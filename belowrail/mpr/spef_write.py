"""SPEF writer of reduced nets (IEEE 1481): a tree *D_NET per net, or the standard's reduced *R_NET.

The tree form keeps each pin's Elmore delay and the net's total capacitance exact. The *R_NET form
carries the pi model of the driving-point admittance and the Elmore delay of each load. Inductors are
written as shorts, since OpenSTA reads no *INDUC. The design document Net reduction derives both forms.
"""
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np
import scipy.sparse
import scipy.sparse.linalg

from . import transfer
from .cluster import find_root
from .spef import Spef, SpefError, internal_node, uncommented

# a pi section's own R C, at most: one pi in place of a lone RC chain moved OpenSTA's delays and slews by
# at most 0.27 R C of each section (1 to 8 sections, 50 ohm to 5 kohm, 10 fF to 2 pF, sg13g2_buf_1 and
# sg13g2_buf_16 at typ_1p20V_25C), so 0.3 ps here against the check's 2 ps
SECTION_TIME = 1e-12
# file units
UNITS = (("T_UNIT", "PS"), ("C_UNIT", "FF"), ("R_UNIT", "OHM"), ("L_UNIT", "HENRY"))
TIME = 1e-12
CAPACITANCE = 1e-15
# IEEE 1481 header order, before the units
HEADER = ("*SPEF", "*DESIGN", "*DATE", "*VENDOR", "*PROGRAM", "*VERSION", "*DESIGN_FLOW", "*DIVIDER",
          "*DELIMITER", "*BUS_DELIMITER")
DEFAULTS = {"*SPEF": '*SPEF "IEEE 1481-1998"', "*DESIGN": '*DESIGN "reduced"', "*DATE": '*DATE ""',
            "*VENDOR": '*VENDOR "below-rail"',
            "*PROGRAM": '*PROGRAM "belowrail spef_write"', "*VERSION": '*VERSION "1.0"',
            "*DESIGN_FLOW": '*DESIGN_FLOW "PIN_CAP NONE"', "*DIVIDER": "*DIVIDER /", "*DELIMITER": "*DELIMITER :",
            "*BUS_DELIMITER": "*BUS_DELIMITER [ ]"}
HEADER_END = ("*NAME_MAP", "*PORTS", "*POWER_NETS", "*GROUND_NETS", "*D_NET", "*R_NET", "*D_PNET", "*R_PNET")


class WriteError(SpefError):
    pass


def number(value):
    return f"{value:.12g}"


@dataclass
class Tree:
    """A *D_NET to write: resistors (ohm), grounded capacitors {node: F}, coupling capacitors to other
    nets' nodes (F), and pins shorted to another node of the net, written as 0 ohm links."""
    net: str
    pins: list
    capacitors: dict = field(default_factory=dict)
    couplings: list = field(default_factory=list)
    resistors: list = field(default_factory=list)
    shorts: list = field(default_factory=list)
    attributes: dict = field(default_factory=dict)
    notes: list = field(default_factory=list)

    @property
    def total(self):
        return sum(self.capacitors.values()) + sum(value for _, _, value in self.couplings)

    @property
    def size(self):
        """(*RES entries, *CAP entries, nodes of the net) as written."""
        nodes = {pin.name for pin in self.pins} | set(self.capacitors)
        for first, second, _ in self.resistors + [(pin, node, 0.0) for pin, node in self.shorts]:
            nodes.update((first, second))
        nodes.update(first for first, _, _ in self.couplings)
        return len(self.resistors) + len(self.shorts), len(self.capacitors) + len(self.couplings), len(nodes)


@dataclass
class PiElmore:
    """An *R_NET to write: pi model (F, ohm, F) at the driver, Elmore delay (s) per load."""
    net: str
    driver: str
    cell: str
    near: float
    resistance: float
    far: float
    loads: list
    total: float
    notes: list = field(default_factory=list)


class Graph:
    """One net's resistive graph; zero resistors and inductors join their nodes into one group.

    A group is named after its first pin in *CONN order, else after its first node with a coupling
    capacitor (the name the other net's *CAP uses), else after its first node in the file. A floating
    part, nodes that no resistor or inductor joins to a pin, is left out when its capacitors end on
    ground (no pin sees them, `unseen` F) and refused when a capacitor joins it to another node, as
    cluster.py reads it."""

    def __init__(self, spef, net, coupled=frozenset()):
        self.spef = spef
        self.net = net
        self.pins = spef.pins(net)
        pin_names = {pin.name for pin in self.pins}
        self.parent = {}
        self.order = {}
        for pin in self.pins:
            self._see(pin.name)
        self.resistors = []
        self.inductors = 0
        shorts = []
        for element in spef.elements(net, "RES"):
            self._see(element.first)
            self._see(element.second)
            if element.value > 0:
                self.resistors.append(element)
            else:
                shorts.append(element)
        for element in spef.elements(net, "INDUC"):
            self._see(element.first)
            self._see(element.second)
            # shorted: the RC part
            shorts.append(element)
            self.inductors += 1
        self.ground = {}
        self.couplings = []
        # two-node *CAP inside the net
        inside = []
        # coupling node: line
        lines = {}
        for element in spef.elements(net, "CAP"):
            self._see(element.first)
            if element.second is None:
                self.ground[element.first] = self.ground.get(element.first, 0.0) + element.value
            elif spef.owner(element.second, net, pin_names):
                inside.append(element)
            elif element.value > 0:
                self.couplings.append((element.first, element.second, element.value))
                lines.setdefault((element.first, element.second), element.line)
        self.unseen = self._floating(pin_names, shorts, inside, lines, coupled)
        for element in inside:
            raise WriteError(f"{spef.path}:{element.line}: *CAP between {element.first} and "
                             f"{element.second}, two nodes of net {net}: a tree *D_NET holds grounded "
                             "capacitors only")
        self.coupled = {node for node in self.order if node in coupled}
        self.coupled.update(first for first, _, _ in self.couplings)
        self.rank = {name: (0 if name in pin_names else 1 if name in self.coupled else 2, place)
                     for name, place in self.order.items()}
        for element in shorts:
            self._join(element.first, element.second)
        self._number()

    def _see(self, name):
        self.order.setdefault(name, len(self.order))

    def _floating(self, pin_names, shorts, inside, lines, coupled):
        """Takes the floating parts out of the graph; returns their capacitance (F).

        shorts and inside are lists this method filters in place."""
        part = {}
        for element in self.resistors + shorts:
            one, other = find_root(part, element.first), find_root(part, element.second)
            if one != other:
                part[other] = one
        driven = {find_root(part, name) for name in pin_names}
        floating = {name for name in self.order if find_root(part, name) not in driven}
        if not floating:
            return 0.0
        unseen = sum(self.ground.pop(name, 0.0) for name in floating)
        for element in list(inside):
            if element.first in floating or element.second in floating:
                if element.value > 0 and find_root(part, element.first) != find_root(part, element.second):
                    self._divider(element.line, element.first, element.second, floating)
                unseen += element.value
                inside.remove(element)
        for (first, second), line in lines.items():
            if first in floating:
                self._divider(line, first, second, floating)
        # listed by another net's *CAP only
        for name in (name for name in floating if name in coupled):
            for other in self.spef.nets:
                listed = None if other == self.net else next(
                    (element for element in self.spef.elements(other, "CAP")
                     if element.value > 0 and name in (element.first, element.second)), None)
                if listed is not None:
                    self._divider(listed.line, name, listed.first if listed.second == name else listed.second,
                                  floating)
        for name in floating:
            del self.order[name]
        self.resistors = [element for element in self.resistors if element.first not in floating]
        self.inductors -= sum(1 for element in shorts if element.kind == "INDUC" and element.first in floating)
        shorts[:] = [element for element in shorts if element.first not in floating]
        return unseen

    def _divider(self, line, node, other, floating):
        if node not in floating:
            node, other = other, node
        raise WriteError(f"{self.spef.path}:{line}: node {node} has no resistive or inductive path to a pin "
                         f"of net {self.net}, and a capacitor joins it to {other}: a capacitive divider "
                         "without a DC path")

    def find(self, name):
        return find_root(self.parent, name)

    def _join(self, one, other):
        one, other = self.find(one), self.find(other)
        if one != other:
            if self.rank[other] < self.rank[one]:
                one, other = other, one
            self.parent[other] = one

    def _number(self):
        """Groups 0..n-1 in order of their names; conductance per group pair; capacitance per group."""
        self.names = sorted((name for name in self.order if self.find(name) == name), key=self.order.get)
        self.ids = {name: index for index, name in enumerate(self.names)}
        self.conductance = {}
        for element in self.resistors:
            i, j = self.group(element.first), self.group(element.second)
            # in parallel with a short: no current
            if i != j:
                key = (min(i, j), max(i, j))
                # parallel resistors: one exact conductance
                self.conductance[key] = self.conductance.get(key, 0.0) + 1.0 / element.value
        self.neighbours = [[] for _ in self.names]
        for i, j in self.conductance:
            self.neighbours[i].append(j)
            self.neighbours[j].append(i)
        self.capacitance = np.zeros(len(self.names))
        for node, value in self.ground.items():
            self.capacitance[self.group(node)] += value
        # couplings grounded, as OpenSTA does by default
        self.load = self.capacitance.copy()
        for node, _, value in self.couplings:
            self.load[self.group(node)] += value

    def group(self, name):
        return self.ids[self.find(name)]

    def driver(self, name=None):
        if name is None:
            try:
                name = transfer.default_driver(self.pins, self.net)
            except ValueError as error:
                raise WriteError(f"{self.spef.path}: {error}") from None
        if name not in {pin.name for pin in self.pins}:
            raise WriteError(f"{self.spef.path}: driver {name} is no pin of net {self.net}")
        return name

    def notes(self):
        notes = []
        if self.inductors:
            notes.append(f"net {self.net}: {self.inductors} inductors written as shorts, the RC part only "
                         "(OpenSTA reads no *INDUC)")
        if self.unseen:
            notes.append(f"net {self.net}: {number(self.unseen / CAPACITANCE)} fF on nodes without a resistive "
                         "path to a pin left out, since no pin sees it")
        return notes

    def reach(self, root):
        """Breadth-first order and parent of every group from root; refuses an unreached group."""
        parent = [-1] * len(self.names)
        seen = [False] * len(self.names)
        seen[root] = True
        order = [root]
        for node in order:
            for other in self.neighbours[node]:
                if not seen[other]:
                    seen[other] = True
                    parent[other] = node
                    order.append(other)
        if len(order) < len(self.names):
            lost = next(self.names[node] for node in range(len(self.names)) if not seen[node])
            # floating parts are gone: a pin
            line = next((f":{pin.line}" for pin in self.pins if self.find(pin.name) == lost), "")
            raise WriteError(f"{self.spef.path}{line}: pin {lost} of net {self.net} has no resistive path to the "
                             f"driver {self.names[root]}")
        return order, parent

    def resistance(self, i, j):
        return 1.0 / self.conductance[(min(i, j), max(i, j))]


def source_size(spef, net):
    """(*RES entries, *CAP entries, nodes of the net) as the source lists them; an inductor is no resistor."""
    pins = {pin.name for pin in spef.pins(net)}
    nodes = set(pins)
    resistors = capacitors = 0
    for element in spef.elements(net, "RES"):
        resistors += 1
        nodes.update((element.first, element.second))
    for element in spef.elements(net, "INDUC"):
        nodes.update((element.first, element.second))
    for element in spef.elements(net, "CAP"):
        capacitors += 1
        nodes.update(node for node in (element.first, element.second)
                     if node is not None and spef.owner(node, net, pins))
    return resistors, capacitors, len(nodes)


def coupled_nodes(spef, nets=None):
    """Both nodes of every two-node *CAP above 0 F of the nets (default all): the nodes a tree keeps.

    A 0 F entry couples nothing, and routed extractions hold many of them."""
    nodes = set()
    for net in spef.nets if nets is None else nets:
        for element in spef.elements(net, "CAP"):
            if element.second is not None and element.value > 0:
                nodes.update((element.first, element.second))
    return nodes


def conn_attributes(spef, pins):
    """{pin: attribute text} from the *CONN lines: *D and *C as they are, *L in FF, *S in PS."""
    wanted = {pin.line: pin.name for pin in pins}
    found = {}
    comment = False
    with open(spef.path, encoding="utf-8", errors="replace") as handle:
        for line, text in enumerate(handle, 1):
            text, comment = uncommented(text, comment)
            if line in wanted:
                found[wanted[line]] = _attributes(spef, text.split()[3:])
                if len(found) == len(wanted):
                    break
    return found


def _attributes(spef, tokens):
    kept = []
    position = 0
    while position < len(tokens):
        key = tokens[position]
        if key in ("*D", "*C"):
            count = 1 if key == "*D" else 2
            kept += tokens[position:position + 1 + count]
            position += 1 + count
        elif key == "*L":
            kept += [key, number(float(tokens[position + 1]) * spef.factor["C"] / CAPACITANCE)]
            position += 2
        elif key == "*S":
            slews = tokens[position + 1:position + 3]
            kept += [key] + [number(float(value) * spef.factor["T"] / TIME) for value in slews]
            position += 3
            # thresholds are fractions
            while position < len(tokens) and not tokens[position].startswith("*"):
                kept.append(tokens[position])
                position += 1
        else:
            position += 1
    return " ".join(kept)


def tree(spef, net, driver=None, coupled=None, sections=1, attributes=None, section_time=SECTION_TIME):
    """The exact-Elmore tree of one net: kept nodes, at most `sections` pi sections per chain, stubs lumped.

    One pi section keeps Y_0, Elmore delay and total capacitance but not y2, y3 of a long chain, which
    OpenSTA's effective capacitance reads; more sections, cut at equal resistance, come closer. A chain
    of resistance R and capacitance C on its inner nodes gets n = ceil(sqrt(R C / section_time))
    sections, at most `sections`, so that each section's own R C is at most section_time; a
    section_time of 0 cuts every chain into `sections`.
    coupled and attributes: coupled_nodes and conn_attributes of the file, read once for many nets; a pin
    missing from attributes is written without any."""
    graph = Graph(spef, net, coupled_nodes(spef) if coupled is None else coupled)
    driver = graph.driver(driver)
    root = graph.group(driver)
    order, parent = graph.reach(root)
    for node in order:
        for other in graph.neighbours[node]:
            if other != parent[node] and parent[other] != node:
                raise WriteError(f"{spef.path}: net {net} has a loop of resistors (through {graph.names[node]} "
                                 f"and {graph.names[other]}): no tree *D_NET holds it exactly, and OpenSTA "
                                 "would drop a resistor of it")
    kept = np.array([len(links) >= 3 for links in graph.neighbours])
    kept[root] = True
    for pin in graph.pins:
        kept[graph.group(pin.name)] = True
    for node in graph.coupled:
        kept[graph.group(node)] = True
    # leaves first; a cut point below lies on a path to a kept node, so it moves no stub
    capacitance = graph.capacitance.copy()
    below = kept.copy()
    for node in reversed(order[1:]):
        if below[node]:
            below[parent[node]] = True
        else:
            # dangling stub
            capacitance[parent[node]] += capacitance[node]
            capacitance[node] = 0.0
    for path, steps in _chains(order, parent, kept.copy(), graph):
        if len(path) < 3:
            continue
        # to each inner node, and the whole chain
        distance = np.cumsum(steps)
        count = sections
        if section_time:
            time = distance[-1] * capacitance[path[1:-1]].sum()
            count = min(sections, max(1, int(np.ceil(np.sqrt(time / section_time)))))
        for cut in range(1, count):
            inner = int(np.argmin(np.abs(distance[:-1] - cut * distance[-1] / count)))
            kept[path[1 + inner]] = True
    written = {}
    resistors = []
    for path, steps in _chains(order, parent, kept, graph):
        top, node = path[0], path[-1]
        total = sum(steps)
        far = 0.0
        distance = 0.0
        for inner, step in zip(path[1:-1], steps):
            distance += step
            far += capacitance[inner] * distance / total
            written[top] = written.get(top, 0.0) + capacitance[inner]
        written[top] = written.get(top, 0.0) - far
        written[node] = written.get(node, 0.0) + far
        resistors.append((graph.names[top], graph.names[node], total))
    for node in order:
        if kept[node]:
            written[node] = written.get(node, 0.0) + capacitance[node]
    capacitors = {graph.names[node]: written[node] for node in order if kept[node] and written[node] > 0}
    couplings = [(graph.names[graph.group(first)], second, value) for first, second, value in graph.couplings]
    shorts = [(pin.name, graph.find(pin.name)) for pin in graph.pins if graph.find(pin.name) != pin.name]
    if attributes is None:
        attributes = conn_attributes(spef, graph.pins)
    return Tree(net, graph.pins, capacitors, couplings, resistors, shorts,
                {pin.name: attributes.get(pin.name, "") for pin in graph.pins}, graph.notes())


def _chains(order, parent, kept, graph):
    """(path from the kept node above to a kept node, resistances along it) of every kept node."""
    for node in order[1:]:
        if kept[node]:
            chain = [node]
            while not kept[parent[chain[-1]]]:
                chain.append(parent[chain[-1]])
            path = [parent[chain[-1]]] + chain[::-1]
            yield path, [graph.resistance(first, second) for first, second in zip(path, path[1:])]


def admittance_moments(graph, driver, orders=3):
    """y_1 .. y_orders of the driving-point admittance (F, F s, F s^2) and the transfer moments.

    KCL at an open node i: (G m_k)_i + C_i m_{k-1,i} = 0 with m_0 = 1 everywhere and m_k = 0 at the
    driver for k >= 1; all current ends in the capacitors, so y_k = sum_j C_j m_{k-1,j}."""
    size = len(graph.names)
    root = graph.group(driver)
    graph.reach(root)
    rows, columns, values = [], [], []
    for (i, j), conductance in graph.conductance.items():
        rows += [i, j, i, j]
        columns += [i, j, j, i]
        values += [conductance, conductance, -conductance, -conductance]
    laplacian = scipy.sparse.csc_matrix((values, (rows, columns)), shape=(size, size))
    free = np.array([node for node in range(size) if node != root], int)
    moments = [np.ones(size)]
    if len(free):
        factor = scipy.sparse.linalg.splu(laplacian[free][:, free].tocsc())
    for _ in range(1, orders):
        moment = np.zeros(size)
        if len(free):
            moment[free] = factor.solve(-(graph.load * moments[-1])[free])
        moments.append(moment)
    admittance = [float(graph.load @ moment) for moment in moments]
    return admittance, moments


def pi_model(y1, y2, y3):
    """(C_near, R, C_far) of the driving-point moments y1, y2, y3 (O'Brien and Savarino's pi model).

    C_near + C_far / (1 + s R C_far) has y1 = C_near + C_far, y2 = -R C_far^2, y3 = R^2 C_far^3, so
    C_far = y2^2 / y3, R = -y3^2 / y2^3 and C_near = y1 - C_far. A load without resistance is all C_near."""
    if y2 == 0.0 or y3 == 0.0:
        return y1, 0.0, 0.0
    far = y2 * y2 / y3
    return y1 - far, -y3 * y3 / y2 ** 3, far


def pi_elmore(spef, net, driver=None, pin_capacitance=None):
    """The *R_NET of one net: pi model at the driver, Elmore delay of every other pin.

    pin_capacitance: {pin: F} added at those pins of the net before the moments are taken; without it
    the pi model and the Elmore delays are of the wire alone. OpenSTA 3.1.0 takes an *R_NET's pi model
    to hold the load pins' capacitance, and drops one whose C1 + C2 is below it."""
    graph = Graph(spef, net)
    driver = graph.driver(driver)
    pin = next(pin for pin in graph.pins if pin.name == driver)
    if pin.kind != "I" or pin.cell is None:
        raise WriteError(f"{spef.path}: *R_NET of net {net} needs the driving cell, and driver {driver} has "
                         "no *D cell in *CONN")
    names = {other.name for other in graph.pins}
    for name, value in (pin_capacitance or {}).items():
        if name not in names:
            raise WriteError(f"{spef.path}: pin capacitance given for {name}, which is no pin of net {net}")
        if not (np.isfinite(value) and value >= 0.0):
            raise WriteError(f"{spef.path}: pin capacitance of {name} on net {net} is {value!r} F, not a "
                             "finite value of at least 0")
        graph.load[graph.group(name)] += value
    # the header's total is what the *R_NET holds, folded pins included
    total = float(graph.load.sum())
    (y1, y2, y3), moments = admittance_moments(graph, driver)
    near, resistance, far = pi_model(y1, y2, y3)
    loads = [(other.name, max(0.0, -moments[1][graph.group(other.name)])) for other in graph.pins
             if other.name != driver]
    return PiElmore(net, driver, pin.cell, near, resistance, far, loads, total, graph.notes())


def check(reduced, delimiter=":"):
    """Refuses what a tree *D_NET must not hold: a loop, a non-positive element, a two-node *CAP inside
    the net, a node without a resistive path to the rest."""
    net = reduced.net
    pins = {pin.name for pin in reduced.pins}

    def own(node):
        return node in pins or internal_node(node, net, delimiter)

    parent = {}

    def find(name):
        while name in parent:
            name = parent[name]
        return name

    nodes = set(pins)
    for first, second, value in reduced.resistors:
        if not value > 0:
            raise WriteError(f"net {net}: resistor {first} {second} of {value!r} ohm is not positive")
    for first, second, value in reduced.resistors + [(pin, node, 0.0) for pin, node in reduced.shorts]:
        if not (own(first) and own(second)):
            raise WriteError(f"net {net}: resistor {first} {second} leaves the net")
        nodes.update((first, second))
        one, other = find(first), find(second)
        if one == other:
            raise WriteError(f"net {net}: resistor {first} {second} closes a loop; a tree *D_NET holds none")
        parent[other] = one
    for node, value in reduced.capacitors.items():
        if not value > 0:
            raise WriteError(f"net {net}: capacitor at {node} of {value!r} F is not positive")
        nodes.add(node)
    for first, second, value in reduced.couplings:
        if own(second):
            raise WriteError(f"net {net}: *CAP between {first} and {second}, two nodes of the net")
        if not value > 0:
            raise WriteError(f"net {net}: coupling capacitor {first} {second} of {value!r} F is not positive")
        nodes.add(first)
    roots = {find(node) for node in nodes}
    if len(roots) > 1:
        raise WriteError(f"net {net}: its nodes form {len(roots)} parts without a resistor between them")


def d_net_lines(reduced):
    yield f"*D_NET {reduced.net} {number(reduced.total / CAPACITANCE)}"
    yield ""
    yield "*CONN"
    for pin in reduced.pins:
        attributes = reduced.attributes.get(pin.name, "")
        yield f"*{pin.kind} {pin.name} {pin.direction}" + (f" {attributes}" if attributes else "")
    capacitors = [f"{node} {number(value / CAPACITANCE)}" for node, value in reduced.capacitors.items()]
    capacitors += [f"{first} {second} {number(value / CAPACITANCE)}" for first, second, value in reduced.couplings]
    if capacitors:
        yield ""
        yield "*CAP"
        yield from (f"{index} {text}" for index, text in enumerate(capacitors, 1))
    resistors = [(pin, node, 0.0) for pin, node in reduced.shorts] + list(reduced.resistors)
    if resistors:
        yield ""
        yield "*RES"
        yield from (f"{index} {first} {second} {number(value)}"
                    for index, (first, second, value) in enumerate(resistors, 1))
    yield "*END"


def r_net_lines(reduced):
    """*R_NET lines of a PiElmore. *C2_R1_C1 gives C_near (the driver's side) first, as OpenSTA reads it
    and as its own reduction of a *D_NET orders it. OpenSTA 3.1.0 reads only the *RC Elmore delay of a
    load, not its *Q and *K."""
    yield f"*R_NET {reduced.net} {number(reduced.total / CAPACITANCE)}"
    yield f"*DRIVER {reduced.driver}"
    yield f"*CELL {reduced.cell}"
    yield (f"*C2_R1_C1 {number(reduced.near / CAPACITANCE)} {number(reduced.resistance)} "
           f"{number(reduced.far / CAPACITANCE)}")
    yield "*LOADS"
    for pin, elmore in reduced.loads:
        delay = elmore / TIME
        # one pole at -1/elmore
        poles = f" *Q 1 {number(-1.0 / delay)} *K 1 {number(1.0 / delay)}" if delay > 0 else ""
        yield f"*RC {pin} {number(delay)}{poles}"
    yield "*END"


def header_lines(spef):
    """The source's header, its units replaced by PS, FF, OHM and HENRY, its names written in full."""
    found = {}
    with open(spef.path, encoding="utf-8", errors="replace") as handle:
        current = None
        comment = False
        for text in handle:
            content, comment = uncommented(text, comment)
            content = content.strip()
            tokens = content.split()
            if not tokens:
                continue
            if tokens[0] in HEADER_END:
                break
            # *DESIGN_FLOW strings may run on
            if tokens[0] in HEADER or (current == "*DESIGN_FLOW" and tokens[0].startswith('"')):
                current = current if tokens[0].startswith('"') else tokens[0]
                # quoted text as it is
                found.setdefault(current, []).append(content)
            else:
                current = None
    found["*PROGRAM"] = [DEFAULTS["*PROGRAM"]]
    lines = [line for keyword in HEADER for line in found.get(keyword, [DEFAULTS[keyword]])]
    lines += [f"*{keyword} 1 {word}" for keyword, word in UNITS]
    if spef.ports:
        lines += ["", "*PORTS"] + [f"{port} {direction}" for port, direction in spef.ports.items()]
    return lines


def tree_reason(spef, net, driver=None):
    """Why net has no *R_NET and is written as a tree *D_NET: its driver is a port or names no cell;
    None where an *R_NET can be tried."""
    pins = {pin.name: pin for pin in spef.pins(net)}
    try:
        driver = driver or transfer.default_driver(list(pins.values()), net)
    except ValueError:
        return None
    pin = pins.get(driver)
    if pin is None:
        return None
    if pin.kind == "P":
        return f"port {driver} drives it"
    if pin.cell is None:
        return f"its driver {driver} names no cell (*D)"
    return None


def write(path, source, nets=None, form="tree", drivers=None, sections=1, refused=None, pin_capacitance=None,
          written=None):
    """Writes a whole SPEF file of reduced nets; returns the notes (nets whose inductors were shorted,
    nets of an *R_NET file written as trees).

    source: the Spef (or its path) the nets come from, and the header's; nets: names of its nets
    (default all) or Tree and PiElmore objects; form: 'tree' (*D_NET) or 'rnet' (*R_NET); drivers:
    {net: driver pin} where a net's own driving pin is not the one; sections: pi sections per chain
    of the tree form. In the rnet form a net driven by a port, or by a pin that names no cell, is
    written as a tree *D_NET after a comment line that says why. refused: a dict that takes
    {net: reason} of each net that cannot be written, which is left out; without it the first such
    net raises. pin_capacitance: {net: {pin: F}} folded into the *R_NET pi models and Elmore delays,
    as pi_elmore does; a comment line says so. written: a dict that takes {net: Tree or PiElmore} of
    each net written."""
    if form not in ("tree", "rnet"):
        raise ValueError(f"form {form!r} is neither 'tree' nor 'rnet'")
    spef = source if isinstance(source, Spef) else Spef(source)
    drivers = drivers or {}
    names = list(spef.nets) if nets is None else list(nets)
    # read once for the whole file
    coupled = attributes = None
    lines = header_lines(spef)
    notes = []
    for item in names:
        name = item if isinstance(item, str) else item.net
        comment = reason = None
        try:
            if isinstance(item, str):
                driver = drivers.get(item)
                reason = tree_reason(spef, item, driver) if form == "rnet" else None
                if form == "tree" or reason:
                    if coupled is None:
                        coupled = coupled_nodes(spef)
                        attributes = conn_attributes(spef, [pin for net in names if isinstance(net, str)
                                                            for pin in spef.pins(net)])
                    item = tree(spef, item, driver, coupled, sections, attributes)
                else:
                    folded = (pin_capacitance or {}).get(item)
                    item = pi_elmore(spef, item, driver, folded)
                    if folded:
                        comment = f"net {name}: pi model and Elmore delays include the load pins' capacitance"
                if reason:
                    comment = f"net {name} is a tree *D_NET: {reason}, and an *R_NET needs the driving cell"
            if isinstance(item, Tree):
                check(item, spef.delimiter)
                text = list(d_net_lines(item))
            else:
                text = list(r_net_lines(item))
        except SpefError as error:
            if refused is None:
                raise
            refused[name] = str(error)
            continue
        notes += item.notes
        if written is not None:
            written[name] = item
        lines.append("")
        if comment:
            if reason:
                notes.append(comment)
            lines.append(f"// {comment}")
        lines.extend(text)
    Path(path).write_text("\n".join(lines) + "\n")
    return notes
