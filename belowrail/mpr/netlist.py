"""ngspice subcircuit of a whole net or coupled group, element by element as the SPEF gives it."""
from .cluster import GROUND, Cluster


def node_name(number):
    return "0" if number == GROUND else f"n{number}"


def full_subckt(spef, nets, name):
    """(.subckt text, pin names in port order) of the unreduced network.

    Ground and coupling capacitors follow the same reading as the reduction (a coupling capacitor to
    a net outside the group is grounded), so the two networks differ only by the reduction. A zero
    resistor or inductor becomes a 0 V source, which ngspice takes where R = 0 would be refused. A
    floating part, which would leave ngspice without a DC path, is left out as the reduction leaves it.
    """
    cluster = Cluster(spef, nets, merge=False)
    cluster.incidences()
    ground, couplings = cluster.capacitance()
    pins = [pin.name for pin in cluster.pins]
    ports = [node_name(cluster.ids[cluster.find(pin)]) for pin in pins]
    lines = [f"* full network of {', '.join(nets)} from {spef.path.name if hasattr(spef.path, 'name') else spef.path}",
             f".subckt {name} {' '.join(ports)}"]
    counts = {"r": 0, "l": 0, "v": 0, "c": 0}

    def add(kind, first, second, value):
        counts[kind] += 1
        text = f"{kind}{counts[kind]} {node_name(first)} {node_name(second)}"
        lines.append(f"{text} {value:.12g}" if kind != "v" else f"{text} 0")

    for element in cluster.conductors():
        first, second = cluster.ids[element.first], cluster.ids[element.second]
        if element.value == 0:
            add("v", first, second, 0.0)
        else:
            add("r" if element.kind == "RES" else "l", first, second, element.value)
    for number in range(1, len(cluster.names)):
        if ground[number]:
            add("c", number, GROUND, ground[number])
    for (first, second), value in sorted(couplings.items()):
        add("c", first, second, value)
    lines.append(f".ends {name}")
    return "\n".join(lines) + "\n", pins
