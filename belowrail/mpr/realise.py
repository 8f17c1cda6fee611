"""Passive ngspice subcircuit whose terminal admittance matches Y_-1 .. Y_3 of a Reduced exactly.

Inductors between terminals give order -1, resistors order 0 (each in series with an inductor where
series inductance makes the capacitive part indefinite), and capacitors with internal nodes give
orders 1 to 3. A result whose G, C or inductances have an eigenvalue below -TOLERANCE of the largest
is refused. The design document Net reduction, section Exact realisation, derives it.
"""
from dataclasses import dataclass, field
import re

import numpy as np

from . import transfer
from .series import LOWEST

# negative eigenvalue share refused
TOLERANCE = 1e-9
# element share of the largest treated as roundoff
NEGLIGIBLE = 1e-13
# eigenvalue share of -R_2 kept
RANK = 1e-11
# series time constants searched, shares of the net's RC time
SEARCH = (1e-9, 1e4)
BISECTIONS = 60
HIGHEST = 3


class RealiseError(ValueError):
    pass


@dataclass
class Realisation:
    """Elements (kind, first node, second node, value in SI) over `pins` (the SPICE names of the
    Reduced's terminals), internal nodes and ground '0'."""
    terminals: list
    pins: list
    shorted: dict
    elements: list
    internal: list
    series_time: float
    eigenvalues: dict = field(default_factory=dict)   # lowest over largest of G, C, L

    @property
    def negative(self):
        """Count of elements with a negative value."""
        return sum(1 for element in self.elements if element[3] < 0)


def spice_names(terminals):
    """One SPICE node name per terminal: letters, digits and '_', distinct without regard to case."""
    names, seen = [], set()
    for terminal in terminals:
        name = re.sub(r"[^A-Za-z0-9_]", "_", terminal)
        base, number = name, 1
        while name.lower() in seen or name == "0":
            number += 1
            name = f"{base}_{number}"
        seen.add(name.lower())
        names.append(name)
    return names


def laplacian_edges(matrix, what):
    """(i, j, value) of a nodal matrix, j = None for ground; refuses negative elements."""
    count = len(matrix)
    largest = np.abs(matrix).max() if matrix.size else 0.0
    edges = []
    for i in range(count):
        for j in range(i + 1, count):
            value = -matrix[i, j]
            if value < -NEGLIGIBLE * largest:
                raise RealiseError(f"{what}: positive off-diagonal entry {matrix[i, j]:.6g} between terminals "
                                   f"{i + 1} and {j + 1} would need a negative element")
            if value > NEGLIGIBLE * largest:
                edges.append((i, j, value))
        value = matrix[i].sum()
        if value < -NEGLIGIBLE * largest:
            raise RealiseError(f"{what}: row {i + 1} sums to {value:.6g}, a negative element to ground")
        if value > NEGLIGIBLE * largest:
            edges.append((i, None, value))
    return edges


def hankel(admittance):
    """[[Y_1, -Y_2 / t], [-Y_2 / t, Y_3 / t^2]], t = sqrt(|Y_3| / |Y_1|): the Hankel block in one unit."""
    scale = [np.abs(matrix).max() for matrix in admittance]
    time = np.sqrt(scale[3] / scale[1]) if scale[1] and scale[3] else times(admittance)
    return np.block([[admittance[1], -admittance[2] / time], [-admittance[2] / time, admittance[3] / time ** 2]])


def lowest_share(matrix, reference=0.0):
    """Lowest eigenvalue over the largest |eigenvalue| or reference, whichever is larger."""
    values = np.linalg.eigvalsh(matrix)
    largest = max(np.abs(values).max(), reference)
    return 0.0 if largest == 0 else values[0] / largest


def orders(reduced):
    """Y_0 .. Y_3, zero where the reduction kept fewer orders."""
    matrices = reduced.matrices
    count = matrices.shape[1]
    result = []
    for order in range(HIGHEST + 1):
        index = order - LOWEST
        result.append(matrices[index] if index < len(matrices) else np.zeros((count, count)))
    return result


def times(admittance):
    """RC time of the net: largest |Y_1| over largest |Y_0|, or sqrt(|Y_3| / |Y_1|) without Y_0."""
    scale = [np.abs(matrix).max() for matrix in admittance]
    if scale[0] and scale[1]:
        return scale[1] / scale[0]
    if scale[1] and scale[3]:
        return np.sqrt(scale[3] / scale[1])
    return 1e-12


def remainder(admittance, tau):
    """R_1, R_2, R_3 left after the series branches of time constant tau."""
    conductance = admittance[0]
    return [admittance[k] - (-tau) ** k * conductance for k in (1, 2, 3)]


def feasible(admittance, tau):
    """R_1 and -R_2 positive semidefinite within TOLERANCE of the net's own scale."""
    first, second, _ = remainder(admittance, tau)
    reference = np.abs(admittance[1]).max()
    return (lowest_share(first, reference) >= -TOLERANCE
            and lowest_share(-second, reference * times(admittance)) >= -TOLERANCE)


def series_time(admittance):
    """0 when Y_1 and -Y_2 are positive semidefinite, else twice the least tau that makes R_1 and -R_2
    so (both grow with tau, since Y_0 is)."""
    if feasible(admittance, 0.0):
        return 0.0
    highest = SEARCH[1] * times(admittance)
    if not np.abs(admittance[0]).max() or not feasible(admittance, highest):
        first, second, _ = remainder(admittance, highest)
        raise RealiseError("no series inductance makes the capacitive remainder passive: at tau = "
                           f"{highest:.3g} s the lowest eigenvalue shares of R_1 and -R_2 are "
                           f"{lowest_share(first):.3g} and {lowest_share(-second):.3g}")
    low, high = SEARCH[0] * times(admittance), highest
    if feasible(admittance, low):
        return 2 * low
    for _ in range(BISECTIONS):
        middle = np.sqrt(low * high)
        if feasible(admittance, middle):
            high = middle
        else:
            low = middle
    return 2 * high


def capacitive(second, third):
    """W (T x r) and Lambda (r) with -R_2 = W W^T, R_3 = W diag(Lambda) W^T."""
    values, vectors = np.linalg.eigh(-second)
    largest = np.abs(values).max() if values.size else 0.0
    kept = values > RANK * largest if largest else np.zeros(len(values), bool)
    root = np.sqrt(values[kept])
    basis = vectors[:, kept]
    projected = (basis.T @ third @ basis) / np.outer(root, root)
    constants, rotation = np.linalg.eigh((projected + projected.T) / 2)
    vectors = basis * root @ rotation
    # sign of a column is free: most coupling capacitors positive
    vectors *= np.where(vectors.sum(axis=0) > 0, -1.0, 1.0)
    return vectors, constants


def node_times(first, vectors, constants, conductance):
    """theta_j = E_j / d: Lambda where all are positive and C stays positive semidefinite, else the larger
    of Lambda_j and twice the least common theta that keeps R_1 - W theta^-1 W^T so."""
    if not len(constants):
        return constants
    if constants.min() > 0:
        coupling = vectors * np.sqrt(conductance)
        block = np.block([[first, coupling], [coupling.T, np.diag(constants * conductance)]])
        if lowest_share(block) >= -TOLERANCE:
            return constants
    values, basis = np.linalg.eigh(first)
    kept = values > RANK * values.max()
    projected = basis[:, kept].T @ vectors
    outside = vectors - basis[:, kept] @ projected
    if np.abs(outside).max() > RANK * np.abs(vectors).max():
        raise RealiseError("the capacitive remainder couples to a direction that R_1 does not hold")
    least = np.linalg.eigvalsh((projected.T / values[kept]) @ projected).max()
    return np.maximum(constants, 2 * least)


def nodal(elements, nodes, kind):
    """Nodal matrix of one element kind over nodes (a {name: index}); 'L' gives diag of inductances."""
    if kind == "L":
        return np.diag([value for element, _, _, value in elements if element == "L"])
    matrix = np.zeros((len(nodes), len(nodes)))
    for element, first, second, value in elements:
        if element != kind:
            continue
        value = 1.0 / value if kind == "R" else value
        i, j = nodes.get(first), nodes.get(second)
        for a, b, sign in ((i, i, 1), (j, j, 1), (i, j, -1), (j, i, -1)):
            if a is not None and b is not None:
                matrix[a, b] += sign * value
    return matrix


def capacitors(matrix, names):
    """Capacitor elements of a nodal capacitance matrix; roundoff entries are left out."""
    largest = np.abs(matrix).max()
    result = []
    for i in range(len(names)):
        for j in range(i + 1, len(names)):
            if abs(matrix[i, j]) > NEGLIGIBLE * largest:
                result.append(("C", names[i], names[j], -matrix[i, j]))
        value = matrix[i].sum()
        if abs(value) > NEGLIGIBLE * largest:
            result.append(("C", names[i], "0", value))
    return result


def realise(reduced):
    """Realisation of a Reduced; RealiseError when it cannot be passive."""
    pins = spice_names(reduced.terminals)
    admittance = orders(reduced)
    inverse = reduced.matrices[-1 - LOWEST]
    elements = []
    internal = []
    for i, j, value in laplacian_edges(inverse, "Y_-1"):
        elements.append(("L", pins[i], "0" if j is None else pins[j], 1.0 / value))
    tau = series_time(admittance)
    for i, j, value in laplacian_edges(admittance[0], "Y_0"):
        far = "0" if j is None else pins[j]
        if tau:
            middle = f"_m{len(internal) + 1}"
            internal.append(middle)
            elements.append(("R", pins[i], middle, 1.0 / value))
            elements.append(("L", middle, far, tau / value))
        else:
            elements.append(("R", pins[i], far, 1.0 / value))

    first, second, third = remainder(admittance, tau)
    vectors, constants = capacitive(second, third)
    check_factors(admittance, second, third, vectors, constants)
    conductance = np.abs(np.diag(admittance[0])).max() or 1e-3
    thetas = node_times(first, vectors, constants, conductance)
    nodes = [f"_q{k + 1}" for k in range(len(constants))]
    count = len(pins)
    capacitance = np.zeros((count + len(nodes),) * 2)
    capacitance[:count, :count] = first
    capacitance[:count, count:] = vectors * np.sqrt(conductance)
    capacitance[count:, :count] = capacitance[:count, count:].T
    capacitance[count:, count:] = np.diag(thetas * conductance)
    elements += capacitors(capacitance, pins + nodes)
    internal += nodes
    for node, theta, constant in zip(nodes, thetas, constants):
        if theta > constant:
            # Lambda = E / d - l d below what C allows
            middle = f"_m{len(internal) + 1}"
            internal.append(middle)
            elements.append(("R", node, middle, 1.0 / conductance))
            elements.append(("L", middle, "0", (theta - constant) / conductance))
        else:
            elements.append(("R", node, "0", 1.0 / conductance))

    realisation = Realisation(list(reduced.terminals), pins, dict(reduced.shorted), elements, internal, tau)
    check_passive(realisation)
    return realisation


def check_factors(admittance, second, third, vectors, constants):
    """-R_2 = W W^T and R_3 = W Lambda W^T within RANK of |Y_2| and |Y_3|; refuses otherwise: a part of
    R_3 outside the range of -R_2 has no element here."""
    for order, target, model in ((2, -second, vectors @ vectors.T),
                                 (3, third, (vectors * constants) @ vectors.T)):
        scale = max(np.abs(admittance[order]).max(), np.abs(target).max())
        gap = np.abs(model - target).max()
        if gap > RANK * 10 * scale:
            raise RealiseError(f"order {order} of the capacitive remainder is matched only to {gap / scale:.3g} "
                               "of its largest entry")


def check_passive(realisation):
    """Lowest eigenvalue shares of G, C and L into realisation.eigenvalues; RealiseError if negative."""
    names = realisation.pins + realisation.internal
    nodes = {name: index for index, name in enumerate(names)}
    for kind, what in (("R", "G"), ("C", "C"), ("L", "L")):
        matrix = nodal(realisation.elements, nodes, kind)
        share = lowest_share(matrix) if matrix.size else 0.0
        realisation.eigenvalues[what] = share
        if share < -TOLERANCE:
            raise RealiseError(f"{what} of the realised network has a negative eigenvalue, {share:.3g} of its "
                               "largest")


def subcircuit(realisation, name, generator, pins=None):
    """ngspice .subckt text; generator names the command or function that wrote it.

    The ports are the terminals, or with pins (names in port order) one port per pin: a terminal that
    is no pin is then an internal node, and a shorted pin joins its terminal by a 0 V source, which
    `parse` refuses."""
    lines = [f"* {name}: Moments Preserving Reduction, orders -1 to {HIGHEST} exact",
             f"* generated by {generator}",
             f"* series time constant {realisation.series_time:.6g} s, {realisation.negative} negative elements"]
    node = dict(zip(realisation.terminals, realisation.pins))
    joins = []
    if pins is None:
        ports = list(realisation.pins)
        for pin, terminal in zip(realisation.pins, realisation.terminals):
            lines.append(f"* pin {pin} = {terminal}")
    else:
        shorted = [pin for pin in pins if pin in realisation.shorted]
        taken = realisation.pins + realisation.internal
        # distinct from every node of the realisation
        extra = dict(zip(shorted, spice_names(taken + shorted)[len(taken):]))
        ports = [extra.get(pin) or node[pin] for pin in pins]
        joins = [(extra[pin], node[realisation.shorted[pin]]) for pin in shorted]
        for port, pin in zip(ports, pins):
            lines.append(f"* port {port} = {pin}")
    for pin, terminal in realisation.shorted.items():
        lines.append(f"* {pin} shorted to {terminal}")
    lines.append(f".subckt {name} {' '.join(ports)}")
    counts = {}
    for kind, first, second, value in realisation.elements:
        counts[kind] = counts.get(kind, 0) + 1
        lines.append(f"{kind}{counts[kind]} {first} {second} {value:.15g}")
    for number, (port, terminal) in enumerate(joins, 1):
        lines.append(f"V{number} {port} {terminal} 0")
    lines.append(f".ends {name}")
    return "\n".join(lines) + "\n"


def parse(text):
    """(pins, elements) of one .subckt text of R, C and L; a source or another element is refused."""
    pins, elements = None, []
    for line in text.splitlines():
        words = line.split()
        if not words or words[0].startswith("*"):
            continue
        head = words[0].lower()
        if head == ".subckt":
            pins = words[2:]
        elif head[0] in "rcl":
            elements.append((head[0].upper(), words[1], words[2], float(words[3])))
        elif head != ".ends":
            raise ValueError(f"{words[0]}: only R, C and L elements are read")
    if pins is None:
        raise ValueError("no .subckt line")
    return pins, elements


def moments(text, values, count=4, exclude=()):
    """Moments 0..count-1 at every pin of a subcircuit by modified nodal analysis, (pins, count), and the
    sources' currents into the network, (sources, count).

    values: {pin: source value}; every other pin is open. With G and C of the network, an inductor's
    row v_a - v_b - sL i = 0 and a source's v_p = V: G m_0 = b, G m_k = -C m_{k-1}. Elements whose index
    is in exclude are left out."""
    pins, elements = parse(text)
    elements = [element for index, element in enumerate(elements) if index not in exclude]
    names = list(pins)
    for _, first, second, _ in elements:
        for node in (first, second):
            if node != "0" and node not in names:
                names.append(node)
    size = len(names) + sum(1 for element in elements if element[0] == "L") + len(values)
    g = np.zeros((size, size))
    c = np.zeros((size, size))
    index = {name: number for number, name in enumerate(names)}
    extra = len(names)

    def stamp(target, i, j, value):
        for a, b, sign in ((i, i, 1), (j, j, 1), (i, j, -1), (j, i, -1)):
            if a is not None and b is not None:
                target[a, b] += sign * value

    for kind, first, second, value in elements:
        i, j = index.get(first), index.get(second)
        if kind == "R":
            stamp(g, i, j, 1.0 / value)
        elif kind == "C":
            stamp(c, i, j, value)
        else:
            for node, sign in ((i, 1.0), (j, -1.0)):
                if node is not None:
                    g[node, extra] += sign
                    g[extra, node] += sign
            c[extra, extra] -= value
            extra += 1
    b = np.zeros(size)
    sources = extra
    for pin, value in values.items():
        node = index[pin]
        g[node, extra] = g[extra, node] = 1.0
        b[extra] = value
        extra += 1
    voltages = np.zeros((len(pins), count))
    # the source row's unknown is the current out of the network
    currents = np.zeros((len(values), count))
    solution = np.linalg.solve(g, b)
    for k in range(count):
        if k:
            solution = np.linalg.solve(g, -(c @ solution))
        voltages[:, k] = solution[:len(pins)]
        currents[:, k] = -solution[sources:]
    return voltages, currents


def admittance(text, count=4):
    """Terminal admittance Y_-1 .. Y_{count-1} of a subcircuit, (count + 1, pins, pins).

    Inductors between pins or from a pin to ground give order -1 alone and are stamped directly; the
    rest, every node of it with a resistive path, is solved with all pins driven."""
    pins, elements = parse(text)
    position = {pin: number for number, pin in enumerate(pins)}
    result = np.zeros((count + 1, len(pins), len(pins)))
    direct = set()
    for number, (kind, first, second, value) in enumerate(elements):
        if kind == "L" and first in position and (second in position or second == "0"):
            direct.add(number)
            i, j = position[first], position.get(second)
            result[0, i, i] += 1.0 / value
            if j is not None:
                result[0, j, j] += 1.0 / value
                result[0, i, j] -= 1.0 / value
                result[0, j, i] -= 1.0 / value
    for column, pin in enumerate(pins):
        _, currents = moments(text, {other: float(other == pin) for other in pins}, count, direct)
        result[1:, :, column] = currents.T
    return result


def worst_difference(reduced, text):
    """Largest relative difference of the subcircuit from MPR over orders up to min(M, 4) - 1.

    Terminal admittance, order by order, relative to the largest |entry| of MPR's matrix of that order;
    and transfer moments from every net's driver where MPR has them, where m0 = 0 relative to the
    largest |m| (design review R11)."""
    pins, _ = parse(text)
    count = min(reduced.matrices.shape[0] - 1, HIGHEST + 1)
    realised = admittance(text, count)
    worst = 0.0
    for index in range(count + 1):
        target = reduced.matrices[index]
        scale = np.abs(target).max()
        gap = np.abs(realised[index] - target).max()
        worst = max(worst, gap / scale if scale else gap)
    for net in reduced.nets:
        try:
            driver = transfer.default_driver(reduced.pins, net)
            values = transfer.sources(reduced.pins, driver)
            mpr = transfer.mpr_moments(reduced, values, count)
        except ValueError:
            continue
        driven = {pins[reduced.terminal(pin)]: value for pin, value in values.items()}
        voltages, _ = moments(text, driven, count)
        order = [reduced.terminal(pin.name) for pin in reduced.pins]
        gaps = transfer.differences(voltages[order], mpr)[:, :count]
        worst = max(worst, float(np.nanmax(gaps)))
    return worst
