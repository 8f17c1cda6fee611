"""Per-cell facts the decks need: the extracted netlist and the storage nodes preset by .ic.

Node names are the ones in the kit layout's extraction (signoff extract); a storage node that
is missing from the netlist is an error, since the preset would silently do nothing.
"""
from dataclasses import dataclass
from pathlib import Path
import re


class CellError(ValueError):
    pass


@dataclass(frozen=True)
class FlipFlop:
    name: str
    # node -> True where it carries the stored value, False where it carries its complement
    master: dict
    slave: dict

    def preset(self, instance, q, master, q_node, qn_node):
        """.ic card that stores q in the slave and master in the master latch of one instance.

        qn_node None writes no Q_N level, for a cell without that port.
        """
        levels = {f"{instance}.{node}": (q if sense else 1 - q) for node, sense in self.slave.items()}
        levels.update({f"{instance}.{node}": (master if sense else 1 - master) for node, sense in self.master.items()})
        levels[q_node] = q
        if qn_node is not None:
            levels[qn_node] = 1 - q
        return ".ic " + " ".join(f"v({node})={{{level}*vdd}}" for node, level in levels.items())


# Each set was read from the netlist's transistors and confirmed by a clock-in of 1 then 0 with real
# edges at typ_1p20V_25C and tt_0p60V_m40C (scratch decks, not kept); tests/test_cell_presets.py
# holds each preset and clocks the opposite value in.
CELLS = {
    # at typ_1p20V_25C, after the 1 is clocked in net4 and net5 at 1.200 V, net6,
    # net2 and net1 at 0.000 V; after the 0 the reverse; with CLK low net4 follows D, net5 holds
    "sg13g2_dfrbp_1": FlipFlop("sg13g2_dfrbp_1", master={"net4": True, "net6": False},
                               slave={"net5": True, "net2": False, "net1": False}),
    # the same latches as sg13g2_dfrbp_1 under the same names, net1 driving the stronger Q and no Q_N;
    # at tt_0p60V_m40C, after the 1 net4 and net5 at 0.600 V, net6, net2 and net1
    # at 0.000 V; after the 0 the reverse (typ_1p20V_25C: the same at 1.200 V)
    "sg13g2_dfrbpq_2": FlipFlop("sg13g2_dfrbpq_2", master={"net4": True, "net6": False},
                                slave={"net5": True, "net2": False, "net1": False}),
    # the mux output db feeds the master's transmission gate to dbbtg; dblatchm (NOR of dbbtg and the
    # inverted RESET_B, pulled high by SET_B low) closes the master, the clocked inverter to dbblatch2
    # and pre_q (the same gate on dbblatch2) the slave, pre_qb drives Q and pre_q drives Q_N;
    # at tt_0p60V_m40C, after the 1 dblatchm and pre_q at 0.600 V, dbbtg,
    # dbblatch2 and pre_qb at 0.000 V; after the 0 the reverse (typ_1p20V_25C: the same at 1.200 V,
    # and through SCD with SCE high)
    "sg13g2_sdfbbp_1": FlipFlop("sg13g2_sdfbbp_1", master={"dblatchm": True, "dbbtg": False},
                                slave={"pre_q": True, "dbblatch2": False, "pre_qb": False}),
}


def cell(name):
    if name not in CELLS:
        raise CellError(f"no deck description for cell {name}; known: {', '.join(sorted(CELLS))}")
    return CELLS[name]


def netlist_ports(path, name):
    """Port order of .subckt NAME in an extracted netlist, after checking the file holds it."""
    path = Path(path)
    if not path.is_file():
        raise CellError(f"{path}: extracted netlist is missing; run signoff extract first")
    text = path.read_text()
    match = re.search(rf"(?im)^\.subckt\s+{re.escape(name)}\s+(.*)$", text)
    if not match:
        raise CellError(f"{path}: no .subckt {name}")
    return match[1].split()


def internal_nodes(path, name):
    """Nodes of .subckt NAME that are not ports, in the order they first appear."""
    path = Path(path)
    ports = set(netlist_ports(path, name))
    text = Path(path).read_text()
    body = re.search(rf"(?ims)^\.subckt\s+{re.escape(name)}\b.*?$(.*?)^\.ends", text)
    if not body:
        raise CellError(f"{path}: .subckt {name} has no .ends")
    found = {}
    for line in body[1].splitlines():
        words = line.split()
        if not words or words[0][0] in "*.+":
            continue
        kind = words[0][0].upper()
        nodes = words[1:5] if kind in "XM" else words[1:3] if kind in "CR" else []
        for node in nodes:
            if "=" not in node and node not in ports:
                found.setdefault(node, None)
    return list(found)


def check_storage(path, flop):
    """Every storage node of the flop is an internal node of its .subckt: a name found only in a comment
    or in another cell would let the preset do nothing."""
    nodes = set(internal_nodes(path, flop.name))
    missing = [node for node in list(flop.master) + list(flop.slave) if node not in nodes]
    if missing:
        raise CellError(f"{path}: storage node(s) {', '.join(missing)} of {flop.name} not in the netlist")
