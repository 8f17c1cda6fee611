"""Streaming node elimination after Moments Preserving Reduction of RLC interconnect (section Network
Reduction): eliminating node k with neighbours N(k), ground included, adds y_ik y_jk / Y_kk to each pair
(i, j) of N(k), Y_kk = sum_m y_km, one Gaussian elimination step on the nodal admittance matrix.
"""
from dataclasses import dataclass, field
from functools import lru_cache

import numpy as np

from . import series
from .cluster import GROUND, Cluster
from .spef import SpefError


@dataclass
class Reduced:
    """Terminal matrices Y_-1 .. Y_{M-1} (matrices[0] is order -1), nodal, ground on the diagonal.

    The matrices are over `terminals`; a pin joined to an earlier one by a zero resistor is in
    `shorted` and shares that terminal. `unseen` is the capacitance per net of floating parts, which
    no pin sees (cluster.py)."""
    nets: tuple
    pins: list
    terminals: list
    shorted: dict
    matrices: np.ndarray
    frontier: tuple        # peak live nodes, peak live branches
    eliminated: int
    unseen: dict = field(default_factory=dict)

    def terminal(self, pin):
        """Row of a pin in the matrices."""
        return self.terminals.index(self.shorted.get(pin, pin))

    def matrix(self, order):
        return self.matrices[order - series.LOWEST]


class Frontier:
    """Live branches, each a row of one array, found from both ends: adjacent[i][j] is the row of (i, j).

    Node 0 is ground, never eliminated, so only its neighbours list it. A row holds a series and one
    zero after it, the padding of series.toeplitz."""

    def __init__(self, width):
        self.adjacent = {}
        self.branches = 0
        self.store = np.zeros((0, width + 1))
        self.free = []
        self.peak = (0, 0)

    def row(self, i, j):
        if i == GROUND:
            i, j = j, i
        links = self.adjacent.get(i)
        row = None if links is None else links.get(j)
        if row is None:
            if not self.free:
                size = len(self.store)
                self.store = np.concatenate([self.store, np.zeros((max(size, 16), self.store.shape[1]))])
                self.free = list(range(len(self.store) - 1, size - 1, -1))
            row = self.free.pop()
            self.adjacent.setdefault(i, {})[j] = row
            if j != GROUND:
                self.adjacent.setdefault(j, {})[i] = row
            self.branches += 1
        return row

    def add(self, i, j, order, value):
        # the row first: finding it may grow the store
        row = self.row(i, j)
        self.store[row, order - series.LOWEST] += value

    def add_series(self, first, second, admittances):
        rows = []
        for i, j in zip(first, second):
            links = self.adjacent.get(j if i == GROUND else i)
            row = None if links is None else links.get(i if i == GROUND else j)
            rows.append(self.row(i, j) if row is None else row)
        self.store[rows, :-1] += admittances

    def note(self):
        self.peak = (max(self.peak[0], len(self.adjacent)), max(self.peak[1], self.branches))

    def remove(self, node):
        """Neighbours of node and its padded branch admittances, taken out of the frontier."""
        links = self.adjacent.pop(node, {})
        for other in links:
            if other != GROUND:
                remaining = self.adjacent[other]
                del remaining[node]
                if not remaining:
                    del self.adjacent[other]
        rows = list(links.values())
        padded = self.store[rows]
        self.store[rows] = 0.0
        self.free.extend(rows)
        self.branches -= len(rows)
        return list(links), padded

    def rows(self):
        """{(i, j): series} of the live branches, i < j."""
        return {(min(i, j), max(i, j)): self.store[row, :-1]
                for i, links in self.adjacent.items() for j, row in links.items()}


def _pairs(neighbours):
    """Index arrays and node lists of the pairs i < j of neighbours."""
    first, second = _triangle(len(neighbours))
    return first, second, [neighbours[i] for i in first.tolist()], [neighbours[j] for j in second.tolist()]


@lru_cache(maxsize=64)
def _triangle(count):
    return np.triu_indices(count, 1)


class Elimination:
    """One cluster's streaming reduction; `run` returns its Reduced.

    A node that is no terminal is eliminated as soon as its last resistor or inductor has been read
    (counted in a pre-pass); its ground capacitance, one scalar until then, and its waiting coupling
    capacitors join the frontier only at that moment. Memory is those scalars and the frontier."""

    def __init__(self, spef, nets, moments=series.DEFAULT_MOMENTS, keep=()):
        self.spef = spef
        self.moments = moments
        self.cluster = Cluster(spef, nets, keep=keep)
        self.frontier = Frontier(moments + 1)
        self.eliminated = 0

    def run(self):
        cluster = self.cluster
        terminals = cluster.terminals
        counts = cluster.incidences()
        self.ground, couplings = cluster.capacitance()
        self.waiting = {}
        for (i, j), value in couplings.items():
            self.waiting.setdefault(i, {})[j] = value
            self.waiting.setdefault(j, {})[i] = value
        for element in cluster.conductors():
            first, second = cluster.node(element.first), cluster.node(element.second)
            if first == second:
                continue
            self.frontier.add(first, second, *series.term(element.kind, element.value))
            self.frontier.note()
            for node in (first, second):
                counts[node] -= 1
                if counts[node] == 0 and node > terminals:
                    self.eliminate(node, element.line)
        for node in range(1, terminals + 1):
            self.attach(node)
        self.frontier.note()
        return Reduced(cluster.nets, cluster.pins, [pin.name for pin in cluster.terminal_pins] + cluster.kept,
                       dict(cluster.shorted), self.matrices(terminals), self.frontier.peak, self.eliminated,
                       dict(cluster.unseen))

    def attach(self, node):
        """Node's ground capacitance and waiting coupling capacitors, into the frontier."""
        if self.ground[node]:
            self.frontier.add(GROUND, node, 1, self.ground[node])
            self.ground[node] = 0.0
        for other, value in self.waiting.pop(node, {}).items():
            del self.waiting[other][node]
            self.frontier.add(node, other, 1, value)

    def eliminate(self, node, line):
        self.attach(node)
        self.frontier.note()
        neighbours, padded = self.frontier.remove(node)
        stack = padded[:, :-1]
        try:
            divide = series.divider(stack.sum(axis=0))
        except ValueError:
            name = self.cluster.names[node]
            raise SpefError(f"{self.spef.path}:{line}: node {name} of {', '.join(self.cluster.nets)} is a "
                            "floating island: no resistive or inductive path to a terminal") from None
        if len(neighbours) > 1:
            first, second, first_nodes, second_nodes = _pairs(neighbours)
            # all pairs at once
            products = padded[:, series.toeplitz_index(stack.shape[1])] @ stack.T
            fills = (divide @ products)[first, :, second]
            self.frontier.add_series(first_nodes, second_nodes, fills)
        self.frontier.note()
        self.eliminated += 1

    def matrices(self, terminals):
        nodal = np.zeros((self.moments + 1, terminals, terminals))
        for (i, j), admittance in self.frontier.rows().items():
            if i > terminals or j > terminals:
                name = self.cluster.names[j if j > terminals else i]
                raise SpefError(f"{self.spef.path}: node {name} of {', '.join(self.cluster.nets)} was never "
                                "completed")
            nodal[:, j - 1, j - 1] += admittance
            if i != GROUND:
                nodal[:, i - 1, i - 1] += admittance
                nodal[:, i - 1, j - 1] -= admittance
                nodal[:, j - 1, i - 1] -= admittance
        return nodal


def reduce(spef, nets, moments=series.DEFAULT_MOMENTS, keep=()):
    """Reduced terminal matrices of one net or coupled group (a list of net names).

    keep: internal nodes that stay as terminals after the pins, so that a long line reaches the
    realisation as several short segments, each exact to the kept moments."""
    return Elimination(spef, nets, moments, keep).run()
