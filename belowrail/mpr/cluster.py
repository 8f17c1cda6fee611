"""The nets of one coupled group read as one network: terminals, node numbers, capacitance.

A two-node *CAP to a net outside the group is grounded at this net's node (coupling factor 1, as
OpenSTA does by default). Between nets of the group it is a branch. SPEF lists a coupling capacitor
in the *CAP sections of both its nets, so a node pair listed from both sides is one capacitor, and
the two listings must agree.

A resistor or inductor of value 0 joins its two nodes into one, named after the first terminal in it;
a pin so joined to an earlier pin is a shorted alias of it.

A floating part, nodes that no resistor or inductor joins to a pin of their net, carries no current
when its capacitors end on ground, and is left out with its capacitance counted in `unseen`. A
capacitor from it to any other node, of any net, makes a capacitive divider without a DC path, and
a pin not joined to the other pins of its net has no driver; both are refused with their line.
"""
import numpy as np

from .spef import SpefError, internal_node

GROUND = 0
# mirrored listings agree
MIRROR_RELATIVE = 1e-6


def find_root(parent, name):
    """Root of name in a union-find forest {node: parent}, compressing the path on the way."""
    root = name
    while root in parent:
        root = parent[root]
    while name != root:
        following = parent[name]
        parent[name] = root
        name = following
    return root


class Cluster:
    """Node 0 is ground, nodes 1..T the terminals: the *CONN pins of all nets, in file order, but for
    pins shorted to an earlier one, then the kept nodes. With merge=False a zero resistor stays an
    element and every pin is a terminal of its own."""

    def __init__(self, spef, nets, merge=True, keep=()):
        self.spef = spef
        self.nets = tuple(nets)
        if len(set(self.nets)) != len(self.nets):
            raise SpefError(f"{spef.path}: net named twice in one group: {', '.join(self.nets)}")
        self.pins = [pin for net in self.nets for pin in spef.pins(net)]
        order = {}
        for pin in self.pins:
            if pin.name in order:
                raise SpefError(f"{spef.path}:{pin.line}: pin {pin.name} is listed twice in {', '.join(self.nets)}")
            order[pin.name] = len(order)
        self.parent = {}
        if merge:
            self._shorts(order)
        self.ids = {}
        self.names = [None]
        self.shorted = {}
        self.terminal_pins = []
        for pin in self.pins:
            root = self.find(pin.name)
            if root == pin.name:
                self.terminal_pins.append(pin)
                self.node(pin.name)
            else:
                self.shorted[pin.name] = root
        self.pin_net = {pin.name: pin.net for pin in self.pins}
        # floating node: its part, F per net no pin sees
        self.floating = {}
        self.unseen = {net: 0.0 for net in self.nets}
        # internal nodes kept as terminals, in the order given
        self.kept = []
        for name in keep:
            root = self.find(name)
            if root not in self.ids:
                self.node(root)
                self.kept.append(root)

    def _shorts(self, order):
        """Union of the nodes of zero resistors and inductors; a set's root is its first pin."""
        for net in self.nets:
            if not self.spef.net(net).shorts:
                continue
            for section in ("RES", "INDUC"):
                for element in self.spef.elements(net, section):
                    if element.value == 0:
                        one, other = self.find(element.first), self.find(element.second)
                        if order.get(other, len(order)) < order.get(one, len(order)):
                            one, other = other, one
                        if one != other:
                            self.parent[other] = one

    def find(self, name):
        return find_root(self.parent, name)

    @property
    def terminals(self):
        return len(self.terminal_pins) + len(self.kept)

    def node(self, name):
        name = self.find(name)
        number = self.ids.get(name)
        if number is None:
            number = self.ids[name] = len(self.names)
            self.names.append(name)
        return number

    def net_of(self, name):
        """The group's net that a node belongs to, or None: a pin by its *CONN line, an internal node
        net<delimiter>digits by its name."""
        if name in self.pin_net:
            return self.pin_net[name]
        head = name.rpartition(self.spef.delimiter)[0]
        return head if head in self.nets and internal_node(name, head, self.spef.delimiter) else None

    def incidences(self):
        """Resistive and inductive incidences of each node (the pre-pass); numbers every such node
        but those of floating parts, which it takes out of the numbering."""
        counts = [0] * len(self.names)
        # part of each node, joined by resistors and inductors
        part = {}
        for net in self.nets:
            for section in ("RES", "INDUC"):
                for element in self.spef.elements(net, section):
                    first, second = self.node(element.first), self.node(element.second)
                    counts.extend([0] * (len(self.names) - len(counts)))
                    # shorted elements
                    if first != second:
                        counts[first] += 1
                        counts[second] += 1
                        one, other = find_root(part, first), find_root(part, second)
                        if one != other:
                            part[max(one, other)] = min(one, other)
        return self._parts(part, counts)

    def _parts(self, part, counts):
        """Refuses a terminal apart from its net's first terminal; numbers the nodes again without the
        floating parts; returns their counts."""
        first = {}
        for number in range(1, self.terminals + 1):
            name = self.names[number]
            net = self.net_of(name)
            root = find_root(part, number)
            if net not in first:
                first[net] = (root, name)
            elif root != first[net][0]:
                pin = next((pin for pin in self.pins if self.find(pin.name) == name), None)
                where = f"{self.spef.path}:{pin.line}" if pin else self.spef.path
                raise SpefError(f"{where}: {'pin' if pin else 'node'} {name} of net {net} has no resistive or "
                                f"inductive path to {first[net][1]}")
        driven = {root for root, _ in first.values()}
        names, kept = [None], [0]
        for number in range(1, len(self.names)):
            root = find_root(part, number)
            if root in driven:
                names.append(self.names[number])
                kept.append(counts[number])
            else:
                self.floating[self.names[number]] = root
        self.names = names
        self.ids = {name: number for number, name in enumerate(names) if number}
        return kept

    def capacitance(self):
        """Ground capacitance per node (F) and coupling capacitors {(i, j): F} inside the group.

        Call after `incidences`. A capacitor at a floating part, or at a node that no resistor or
        inductor reaches, adds to `unseen` when it ends on ground or in the same part, and is refused
        with its line when it ends on any other node."""
        ground = np.zeros(len(self.names))
        # (i, j): ({net: F}, line)
        listed = {}
        for net in self.nets:
            for element in self.spef.elements(net, "CAP"):
                owner = None if element.second is None else self.net_of(element.second)
                first = self.ids.get(self.find(element.first))
                second = None if owner is None else self.ids.get(self.find(element.second))
                if first is None or (owner is not None and second is None):
                    self._unseen(net, element)
                    continue
                if owner is None:
                    ground[first] += element.value
                    continue
                if first == second:
                    continue
                sides, _ = listed.setdefault((min(first, second), max(first, second)), ({}, element.line))
                sides[net] = sides.get(net, 0.0) + element.value
        couplings = {}
        for pair, (sides, line) in listed.items():
            values = list(sides.values())
            if max(values) - min(values) > MIRROR_RELATIVE * max(values):
                names = " and ".join(self.names[number] for number in pair)
                listing = ", ".join(f"{value:.6g} F by {net}" for net, value in sides.items())
                raise SpefError(f"{self.spef.path}:{line}: coupling capacitance between {names} is listed "
                                f"differently by its nets: {listing}")
            couplings[pair] = values[0]
        return ground, couplings

    def _unseen(self, net, element):
        """A capacitor at a floating part: no pin sees it, unless it couples the part to another node,
        of any net."""
        first, second = self.find(element.first), None if element.second is None else self.find(element.second)
        part = self.floating.get(first, first)
        # a 0 F entry couples nothing
        if second is not None and element.value > 0 and self.floating.get(second, second) != part:
            node, other = (first, second) if first in self.floating or first not in self.ids else (second, first)
            raise SpefError(f"{self.spef.path}:{element.line}: node {node} has no resistive or inductive path "
                            f"to a pin of its net, and a capacitor joins it to {other}: a capacitive divider "
                            "without a DC path")
        self.unseen[net] += element.value

    def conductors(self):
        """Resistors and inductors of all nets, one from each net's *RES and *INDUC cursor in turn.

        Read in step, corresponding sections of coupled lines are completed together; read one net
        after the other, every node of the unread line would stay live and gain fill-in."""
        cursors = [self.spef.elements(net, section) for net in self.nets for section in ("RES", "INDUC")]
        while cursors:
            for cursor in list(cursors):
                element = next(cursor, None)
                if element is None:
                    cursors.remove(cursor)
                # floating parts left out
                elif self.find(element.first) in self.ids:
                    yield element
