"""Reference moments in the manner of Asymptotic Waveform Evaluation: the whole network in modified nodal
form (G + sC) x = b, x the node voltages, inductor currents and source currents; G is factored once and

    G m_0 = b,    G m_k = -C m_{k-1}.

An inductor from a to b with current i adds the rows v_a - v_b - sL i = 0, a resistor of 0 ohm the row
v_a - v_b = 0, and a pin held at value V the row v_p = V. This module holds the full network on purpose:
it is the independent reference for MPR. It reads the SPEF through the same Cluster, so a floating part
(no resistor or inductor to a pin), whose G rows would be empty, is left out here as well.
"""
import numpy as np
import scipy.sparse
import scipy.sparse.linalg

from .cluster import GROUND, Cluster


def moments(spef, nets, values, count=4):
    """Transfer moments 0..count-1 at every terminal of a net or coupled group, array (terminals, count).

    values: {pin name: source value}; every other terminal is open."""
    cluster = Cluster(spef, nets, merge=False)
    cluster.incidences()
    ground, couplings = cluster.capacitance()
    nodes = len(cluster.names) - 1
    rows, columns, conductance = [], [], []
    capacitance = {}

    def stamp(target, i, j, value):
        # node n is unknown n - 1
        for a, b, sign in ((i, i, 1), (j, j, 1), (i, j, -1), (j, i, -1)):
            if a != GROUND and b != GROUND:
                target(a - 1, b - 1, sign * value)

    def add_g(a, b, value):
        rows.append(a)
        columns.append(b)
        conductance.append(value)

    def add_c(a, b, value):
        capacitance[(a, b)] = capacitance.get((a, b), 0.0) + value

    unknown = nodes
    for element in cluster.conductors():
        i, j = cluster.ids[element.first], cluster.ids[element.second]
        if element.kind == "RES" and element.value > 0:
            stamp(add_g, i, j, 1.0 / element.value)
        else:
            for node, sign in ((i, 1.0), (j, -1.0)):
                if node != GROUND:
                    add_g(node - 1, unknown, sign)
                    add_g(unknown, node - 1, sign)
            if element.value:
                add_c(unknown, unknown, -element.value)
            unknown += 1
    for node in range(1, nodes + 1):
        if ground[node]:
            add_c(node - 1, node - 1, ground[node])
    for (i, j), value in couplings.items():
        stamp(add_c, i, j, value)
    right = []
    for name, value in values.items():
        node = cluster.ids[name] - 1
        add_g(node, unknown, 1.0)
        add_g(unknown, node, 1.0)
        right.append((unknown, value))
        unknown += 1

    size = unknown
    g = scipy.sparse.csc_matrix((conductance, (rows, columns)), shape=(size, size))
    keys = list(capacitance)
    c = scipy.sparse.csr_matrix(([capacitance[key] for key in keys],
                                 ([key[0] for key in keys], [key[1] for key in keys])), shape=(size, size))
    try:
        factor = scipy.sparse.linalg.splu(g)
    except RuntimeError as error:
        raise ValueError(f"G of {', '.join(cluster.nets)} is singular ({error}): a floating island or a "
                         "terminal without a resistive path to a driven pin") from None
    b = np.zeros(size)
    for row, value in right:
        b[row] = value
    result = np.zeros((cluster.terminals, count))
    solution = factor.solve(b)
    for k in range(count):
        if k:
            solution = factor.solve(-(c @ solution))
        result[:, k] = solution[:cluster.terminals]
    return result
