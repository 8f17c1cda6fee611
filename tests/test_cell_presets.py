"""Storage presets of every flip-flop in cells.CELLS, held in ngspice from the extracted netlist.

Each hold DUT starts from FlipFlop.preset(q, master=q) with its inputs where the flop keeps its state:
CLK low with D at q (the open master agrees with the closed slave), or CLK high with D at 1 - q (the
closed master feeds the open slave, so a wrong master preset reaches Q). RESET_B and SET_B are high,
SCE low, SCD at D. Q must end within 10% of the supply of q and never cross mid-supply, and every
storage node must end at the level its sense gives. The window is judged against the cell's own
CLK->Q delay, measured in the same run by two DUTs that clock a 1 and a 0 in from the opposite preset.
"""
from pathlib import Path
from string import Template
import re

import pytest

from belowrail.char import cells, spice
from belowrail.char.corners import corner

DECK = Path(__file__).parent / "cases" / "preset_hold.sp"
CORNERS = ("typ_1p20V_25C", "tt_0p60V_m40C")
# the window after the clock edge of the clock-in DUTs, and a CLK ramp well inside the cells' delay
# there; the test requires the window to hold WINDOW_DELAYS of the slowest measured delay
TIMING = {"typ_1p20V_25C": (4e-9, 40e-12), "tt_0p60V_m40C": (80e-9, 300e-12)}
WINDOW_DELAYS = 10
# share of the supply within which a held node must end
MARGIN = 0.1
HOLDS = [(clock, q) for clock in (0, 1) for q in (0, 1)]


def _netlist(name):
    path = Path(f"build/extracted/{name}.spice").resolve()
    assert path.is_file(), f"the extracted netlist of {name} is missing: `make test` extracts it first"
    return path


def _instance(label, ports, cell, clock, data, q_node, qn_node):
    """One DUT line; SCD follows D and SCE is low, so a scan cell takes D as a plain flop does."""
    wiring = {"CLK": clock, "D": data, "SCD": data, "SCE": "zero", "RESET_B": "one", "SET_B": "one",
              "VDD": "vdd", "VSS": "vss", "Q": q_node, "Q_N": qn_node}
    unknown = [port for port in ports if port not in wiring]
    assert not unknown, f"{cell}: no wiring for port(s) {', '.join(unknown)}"
    return f"x{label} {' '.join(wiring[port] for port in ports)} {cell}"


def _deck(flop, where, netlist):
    ports = cells.netlist_ports(netlist, flop.name)
    has_qn = "Q_N" in ports
    window, ramp = TIMING[where.name]
    t_clock = ramp
    tstop = t_clock + ramp + window
    # the delays only judge the window, so a thousandth of it resolves them well enough
    tstep = window / 1000
    # a find at tstop itself failed at tt_0p60V_m40C, so the end levels are read two steps before
    t_final = tstop - 2 * tstep
    rail = {0: "zero", 1: "one"}
    instances, ic, measures = [], [], []
    for clock, q in HOLDS:
        label = f"c{clock}q{q}"
        data = q if clock == 0 else 1 - q
        instances.append(_instance(label, ports, flop.name, rail[clock], rail[data], f"q_{label}", f"qn_{label}"))
        ic.append(flop.preset(f"x{label}", q, q, f"q_{label}", f"qn_{label}" if has_qn else None))
        measures += [f".meas tran final_{label} find v(q_{label}) at={t_final:.6e}",
                     f".meas tran max_{label} max v(q_{label}) from=0 to={tstop:.6e}",
                     f".meas tran min_{label} min v(q_{label}) from=0 to={tstop:.6e}"]
        for node in list(flop.master) + list(flop.slave):
            measures.append(f".meas tran node_{label}_{node} find v(x{label}.{node}) at={t_final:.6e}")
    for q, edge in ((1, "rise"), (0, "fall")):
        label = f"in{q}"
        instances.append(_instance(label, ports, flop.name, "clk", rail[q], f"q_{label}", f"qn_{label}"))
        # CLK low with D at q: the open master already holds q, the slave the opposite
        ic.append(flop.preset(f"x{label}", 1 - q, q, f"q_{label}", f"qn_{label}" if has_qn else None))
        measures += [f".meas tran tcq_{label} trig v(clk) val={{0.5*vdd}} rise=1 "
                     f"targ v(q_{label}) val={{0.5*vdd}} {edge}=1",
                     f".meas tran final_{label} find v(q_{label}) at={t_final:.6e}"]
    text = Template(DECK.read_text()).substitute(
        cell=flop.name, corner=where.name, header=spice.header(where).rstrip(), netlist=netlist,
        t_clock=f"{t_clock:.6e}", t_clock_end=f"{t_clock + ramp:.6e}", instances="\n".join(instances),
        ic="\n".join(ic), measures="\n".join(measures), tstop=f"{tstop:.6e}", tstep=f"{tstep:.6e}")
    return text, t_clock + ramp / 2, t_final


@pytest.mark.parametrize("where", CORNERS)
@pytest.mark.parametrize("name", sorted(cells.CELLS))
def test_every_preset_holds_its_value(tmp_path, name, where):
    flop = cells.CELLS[name]
    where = corner(where)
    netlist = _netlist(name)
    cells.check_storage(netlist, flop)
    deck, t_edge, t_final = _deck(flop, where, netlist)
    values = spice.run(deck, tmp_path)
    vdd = where.vdd

    delays = [values[f"tcq_in{q}"] for q in (0, 1)]
    assert None not in delays, f"{name} {where.name}: a clock-in DUT did not switch: {delays}"
    for q in (0, 1):
        assert abs(values[f"final_in{q}"] - q * vdd) < MARGIN * vdd
    slowest = max(delays)
    assert t_final - t_edge >= WINDOW_DELAYS * slowest, \
        f"{name} {where.name}: window {t_final - t_edge:.3g} s is under {WINDOW_DELAYS} delays of {slowest:.3g} s"

    for clock, q in HOLDS:
        label = f"c{clock}q{q}"
        final, high, low = (values[f"{kind}_{label}"] for kind in ("final", "max", "min"))
        assert abs(final - q * vdd) < MARGIN * vdd, f"{label}: Q ended at {final:.3g} V"
        if q:
            assert low > vdd / 2, f"{label}: Q fell to {low:.3g} V"
        else:
            assert high < vdd / 2, f"{label}: Q rose to {high:.3g} V"
        for nodes in (flop.master, flop.slave):
            for node, sense in nodes.items():
                level = q if sense else 1 - q
                found = values[f"node_{label}_{node}".lower()]
                assert abs(found - level * vdd) < MARGIN * vdd, f"{label}: {node} ended at {found:.3g} V"


@pytest.mark.parametrize("name", sorted(cells.CELLS))
def test_every_storage_node_is_an_internal_node(name):
    flop = cells.CELLS[name]
    nodes = cells.internal_nodes(_netlist(name), name)
    assert [node for node in list(flop.master) + list(flop.slave) if node not in nodes] == []
    assert not set(flop.master) & set(flop.slave)


@pytest.mark.parametrize("name, node", [("sg13g2_dfrbpq_2", "net6"), ("sg13g2_sdfbbp_1", "dblatchm"),
                                        ("sg13g2_sdfbbp_1", "pre_q")])
def test_a_storage_node_missing_from_the_netlist_is_refused_by_name(tmp_path, name, node):
    text = _netlist(name).read_text()
    assert re.search(rf"\b{node}\b", text)
    broken = tmp_path / f"{name}.spice"
    broken.write_text(re.sub(rf"\b{node}\b", f"{node}x", text))
    with pytest.raises(cells.CellError, match=rf"storage node\(s\) {node} of {name} not in the netlist"):
        cells.check_storage(broken, cells.CELLS[name])


def test_no_q_n_card_without_a_q_n_node():
    card = cells.CELLS["sg13g2_dfrbpq_2"].preset("x1", 1, 0, "q1", None)
    assert card == (".ic v(x1.net5)={1*vdd} v(x1.net2)={0*vdd} v(x1.net1)={0*vdd} v(x1.net4)={0*vdd} "
                    "v(x1.net6)={1*vdd} v(q1)={1*vdd}")


def test_a_q_n_node_keeps_its_card():
    # the card sg13g2_dfrbp_1's decks were built with, byte for byte
    card = cells.CELLS["sg13g2_dfrbp_1"].preset("xqr", 0, 1, "qr", "qr_n")
    assert card == (".ic v(xqr.net5)={0*vdd} v(xqr.net2)={1*vdd} v(xqr.net1)={1*vdd} v(xqr.net4)={1*vdd} "
                    "v(xqr.net6)={0*vdd} v(qr)={0*vdd} v(qr_n)={1*vdd}")
    card = cells.CELLS["sg13g2_sdfbbp_1"].preset("xs", 0, 1, "q", "qn")
    assert card == (".ic v(xs.pre_q)={0*vdd} v(xs.dbblatch2)={1*vdd} v(xs.pre_qb)={1*vdd} "
                    "v(xs.dblatchm)={1*vdd} v(xs.dbbtg)={0*vdd} v(q)={0*vdd} v(qn)={1*vdd}")


@pytest.mark.parametrize("name, node", [("sg13g2_dfrbp_1", "net4"), ("sg13g2_sdfbbp_1", "pre_qb")])
def test_a_storage_node_named_only_in_a_comment_or_another_cell_is_refused(tmp_path, name, node):
    text = _netlist(name).read_text()
    body = re.search(rf"(?ims)^\.subckt\s+{name}\b.*?^\.ends", text)[0]
    renamed = re.sub(rf"\b{node}\b", f"{node}x", body)
    other = f".subckt other_cell a b\nr1 a {node} 1k\nr2 {node} b 1k\n.ends\n"
    for broken_text in (f"* {node}\n{renamed}\n", f"{other}{renamed}\n"):
        broken = tmp_path / f"{name}.spice"
        broken.write_text(broken_text)
        with pytest.raises(cells.CellError, match=rf"storage node\(s\) {node} of {name} not in the netlist"):
            cells.check_storage(broken, cells.CELLS[name])
