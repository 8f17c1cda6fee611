"""The clock, reset and history decks wire each DUT in the port order of the cell's netlist, and a
flip-flop without Q_N gets Q's DUTs, measures and finals alone (delay.py). The netlists are written here
with the storage nodes of cells.CELLS; no ngspice runs."""
import re

import pytest

from belowrail.char import delay, spice
from belowrail.char.cells import CellError
from belowrail.char.corners import corner
from test_delay import _SettledPool

WITH_QN = ["Q", "Q_N", "CLK", "D", "RESET_B", "VDD", "VSS"]
WITHOUT_QN = ["Q", "CLK", "D", "RESET_B", "VDD", "VSS"]
COMMON = {"RESET_B": "reset_b", "VDD": "vdd", "VSS": "vss"}
CLOCK = {"xqr": {"Q": "qr", "Q_N": "qr_n", "CLK": "clk", "D": "one"},
         "xqf": {"Q": "qf", "Q_N": "qf_n", "CLK": "clk", "D": "zero"},
         "xnr": {"Q": "nr_q", "Q_N": "nr", "CLK": "clk", "D": "zero"},
         "xnf": {"Q": "nf_q", "Q_N": "nf", "CLK": "clk", "D": "one"}}
RESET = {"xq": {"Q": "q", "Q_N": "q_n"}, "xn": {"Q": "n_q", "Q_N": "n"}}
# every node a Q_N DUT or a Q_N port of the two decks would use
QN_NODES = {"qr_n", "qf_n", "nr", "nf", "nr_q", "nf_q", "q_n", "n", "n_q"}


def _bench(tmp_path, cell, ports, pool=None):
    """A Bench on a netlist with these ports, in this order, and the storage nodes of the cell."""
    path = tmp_path / f"{cell}.spice"
    path.write_text(f"* ports {' '.join(ports)}\n.subckt {cell} {' '.join(ports)}\n"
                    "r1 net1 net2 1k\nr2 net4 net5 1k\nr3 net6 net1 1k\n.ends\n")
    return delay.Bench(cell, corner("typ_1p20V_25C"), path, delay.Thresholds(), tmp_path / "run", pool)


def _deck(bench, name, side=0):
    group = delay.for_cell(delay.GROUPS[name], bench.ports)
    return delay.point_deck(bench, group, group.sides[side], 0.1e-9, 5e-15, (1e-9, 0.1e-9))


def _instances(deck, ports):
    """{instance: {port: node}} of every subcircuit line, read in the given port order."""
    found = {}
    for line in deck.splitlines():
        if re.match(r"x\w*\s", line, re.I):
            words = line.split()
            assert len(words) == len(ports) + 2, line
            found[words[0]] = dict(zip(ports, words[1:-1]))
    return found


def _nodes(deck):
    """Every node a deck's instances, loads, .ic and .meas cards name (inner nodes as instance.node)."""
    nodes = set()
    for line in deck.splitlines():
        if re.match(r"[xc]\w*\s", line, re.I):
            nodes.update(line.split()[1:-1])
        elif line.startswith((".ic", ".meas")):
            nodes.update(re.findall(r"v\(([^)]+)\)", line))
    return nodes


def test_the_clock_deck_of_a_cell_without_q_n_has_no_q_n_dut_node_or_measure(tmp_path):
    bench = _bench(tmp_path, "sg13g2_dfrbpq_2", WITHOUT_QN)
    deck = _deck(bench, "clock")
    assert _instances(deck, bench.ports) == {"xqr": {"Q": "qr", "CLK": "clk", "D": "one", **COMMON},
                                             "xqf": {"Q": "qf", "CLK": "clk", "D": "zero", **COMMON}}
    assert spice.measure_names(deck) == ["cell_rise_q", "rise_transition_q", "cell_fall_q", "fall_transition_q",
                                         "final_qr", "final_qf"]
    assert not _nodes(deck) & QN_NODES


@pytest.mark.parametrize("side", range(4))
def test_the_reset_deck_of_a_cell_without_q_n_has_no_q_n_dut_node_or_measure(tmp_path, side):
    bench = _bench(tmp_path, "sg13g2_dfrbpq_2", WITHOUT_QN)
    deck = _deck(bench, "reset", side)
    levels = delay.GROUPS["reset"].sides[side].fields
    assert _instances(deck, bench.ports) == {"xq": {"Q": "q", "CLK": levels["clock"], "D": levels["data"], **COMMON}}
    assert spice.measure_names(deck) == ["cell_fall_q", "fall_transition_q", "final_q"]
    assert not _nodes(deck) & QN_NODES


def test_the_groups_of_a_cell_without_q_n_hold_q_arcs_alone():
    clock = delay.for_cell(delay.GROUPS["clock"], WITHOUT_QN)
    reset = delay.for_cell(delay.GROUPS["reset"], WITHOUT_QN)
    assert (clock.name, reset.name) == ("clock", "reset")
    assert clock.arcs == {("Q", "rising_edge"): {"cell_rise": "cell_rise_q", "rise_transition": "rise_transition_q",
                                                 "cell_fall": "cell_fall_q", "fall_transition": "fall_transition_q"}}
    assert clock.finals == {"final_qr": 1, "final_qf": 0}
    assert reset.arcs == {("Q", "clear"): {"cell_fall": "cell_fall_q", "fall_transition": "fall_transition_q"}}
    assert reset.finals == {"final_q": 0}
    assert [side.label for side in reset.sides] == ["c0d0", "c0d1", "c1d0", "c1d1"]
    assert all(preset[0] == "xq" and preset[4] is None for side in reset.sides for preset in side.presets)
    # a cell with Q_N keeps the whole group, with the measure names its tables have always had
    assert delay.for_cell(delay.GROUPS["clock"], WITH_QN) is delay.GROUPS["clock"]
    assert delay.GROUPS["clock"].arcs == {
        ("Q", "rising_edge"): {"cell_rise": "cell_rise_q", "rise_transition": "rise_transition_q",
                               "cell_fall": "cell_fall_q", "fall_transition": "fall_transition_q"},
        ("Q_N", "rising_edge"): {"cell_rise": "cell_rise_qn", "rise_transition": "rise_transition_qn",
                                 "cell_fall": "cell_fall_qn", "fall_transition": "fall_transition_qn"}}
    assert delay.GROUPS["clock"].finals == {"final_qr": 1, "final_qf": 0, "final_nr": 1, "final_nf": 0}
    assert delay.GROUPS["reset"].arcs == {
        ("Q", "clear"): {"cell_fall": "cell_fall_q", "fall_transition": "fall_transition_q"},
        ("Q_N", "preset"): {"cell_rise": "cell_rise_qn", "rise_transition": "rise_transition_qn"}}
    assert delay.GROUPS["reset"].finals == {"final_q": 0, "final_n": 1}


@pytest.mark.parametrize("cell, ports", [
    ("sg13g2_dfrbp_1", ["VSS", "D", "Q_N", "RESET_B", "Q", "VDD", "CLK"]),
    ("sg13g2_dfrbp_1", ["CLK", "VDD", "Q", "RESET_B", "Q_N", "D", "VSS"]),
    ("sg13g2_dfrbpq_2", ["VDD", "RESET_B", "D", "CLK", "VSS", "Q"]),
    ("sg13g2_dfrbpq_2", ["CLK", "Q", "VSS", "D", "VDD", "RESET_B"])])
def test_dut_lines_follow_the_netlists_port_order(tmp_path, cell, ports):
    bench = _bench(tmp_path, cell, ports)

    def expected(table, extra):
        return {name: {port: node for port, node in dict(wiring, **extra, **COMMON).items() if port in ports}
                for name, wiring in table.items() if "Q_N" in ports or not name.startswith("xn")}
    assert _instances(_deck(bench, "clock"), ports) == expected(CLOCK, {})
    for number, side in enumerate(delay.GROUPS["reset"].sides):
        levels = {"CLK": side.fields["clock"], "D": side.fields["data"]}
        assert _instances(_deck(bench, "reset", number), ports) == expected(RESET, levels)


@pytest.mark.parametrize("name", ["clock", "reset"])
def test_the_history_of_a_cell_without_q_n_measures_no_q_n(tmp_path, name):
    ports = ["D", "VSS", "Q", "RESET_B", "CLK", "VDD"]
    pool = _SettledPool(1.2)
    bench = _bench(tmp_path, "sg13g2_dfrbpq_2", ports, pool)
    group = delay.for_cell(delay.GROUPS[name], bench.ports)
    states = delay.run_history(bench, group, 0.1e-9, 1e-9)
    deck, = pool.decks
    assert not [measure for measure in spice.measure_names(deck) if measure.endswith("_q_n")]
    assert not [node for node in _nodes(deck) if re.fullmatch(r"qn\d+", node)]
    history = _instances(deck, ports)
    assert history and all(set(wiring) == set(ports) for wiring in history.values())
    for number, wiring in enumerate(history[f"xh{n}"] for n in range(len(history))):
        assert (wiring["Q"], wiring["D"], wiring["RESET_B"]) == (f"q{number}", f"d{number}", "reset_b")
        assert wiring["CLK"] in ("clkrise", "clkfall")
    assert all("Q_N" not in levels for levels in states.values())

    bench.history[group.name] = states
    for side in group.sides:
        for preset in side.presets:
            card = delay._preset(bench, group, preset)
            assert not _nodes(card) & QN_NODES and f"v({preset[3]})=" in card, card
    # the presets of the whole group name a Q_N node; a cell without Q_N gets no card for it
    for side in delay.GROUPS[name].sides:
        for preset in side.presets:
            card = delay._preset(bench, group, preset)
            assert f"v({preset[4]})=" not in card and f"v({preset[3]})=" in card, card


def test_the_history_of_a_cell_with_q_n_still_measures_it(tmp_path):
    pool = _SettledPool(1.2)
    bench = _bench(tmp_path, "sg13g2_dfrbp_1", ["VSS", "Q_N", "CLK", "D", "RESET_B", "VDD", "Q"], pool)
    states = delay.run_history(bench, delay.GROUPS["clock"], 0.1e-9, 1e-9)
    assert all(levels["Q_N"] == pytest.approx((1 - q) * 1.2) for (q, *_), levels in states.items())
    assert all(wiring["Q_N"] == f"qn{n}" for n, wiring in enumerate(_instances(pool.decks[0], bench.ports).values()))


@pytest.mark.parametrize("cell, ports, lacking", [
    ("sg13g2_dfrbp_1", ["Q", "Q_N", "CLK", "D", "VDD", "VSS"], "RESET_B"),
    ("sg13g2_dfrbp_1", ["Q", "Q_N", "D", "RESET_B", "VDD", "VSS"], "CLK"),
    ("sg13g2_dfrbpq_2", ["CLK", "D", "RESET_B", "VDD", "VSS"], "Q")])
def test_a_netlist_without_a_port_the_decks_need_fails_naming_it(tmp_path, cell, ports, lacking):
    bench = _bench(tmp_path, cell, ports, _SettledPool(1.2))
    for name in ("clock", "reset"):
        with pytest.raises(CellError, match=rf"{cell} has no port {lacking}, which the {name}\w* deck needs"):
            _deck(bench, name)
    with pytest.raises(CellError, match=rf"{cell} has no port {lacking}, which the history deck needs"):
        delay.run_history(bench, delay.GROUPS["clock"], 0.1e-9, 1e-9)


def test_the_whole_group_on_a_cell_without_q_n_fails_naming_q_n(tmp_path):
    # for_cell is the way a cell without Q_N is measured; the whole group does not quietly lose a DUT
    bench = _bench(tmp_path, "sg13g2_dfrbpq_2", WITHOUT_QN)
    group = delay.GROUPS["clock"]
    with pytest.raises(CellError, match="sg13g2_dfrbpq_2 has no port Q_N, which the clock_to_q deck needs"):
        delay.point_deck(bench, group, group.sides[0], 0.1e-9, 5e-15, (1e-9, 0.1e-9))


def test_a_netlist_port_that_no_deck_wires_fails_naming_it(tmp_path):
    bench = _bench(tmp_path, "sg13g2_dfrbp_1", WITH_QN[:4] + ["SET_B"] + WITH_QN[4:], _SettledPool(1.2))
    with pytest.raises(CellError, match="port.s. SET_B of sg13g2_dfrbp_1 have no node in the clock_to_q deck"):
        _deck(bench, "clock")
    with pytest.raises(CellError, match="port.s. SET_B of sg13g2_dfrbp_1 have no node in the history deck"):
        delay.run_history(bench, delay.GROUPS["reset"], 0.1e-9, 1e-9)


def test_the_capacitance_deck_of_a_cell_without_q_n_presets_no_q_n(tmp_path):
    bench = _bench(tmp_path, "sg13g2_dfrbpq_2", WITHOUT_QN)
    for pin in delay.CAPACITANCE_STATES["sg13g2_dfrbpq_2"]:
        deck, _ = delay.capacitance(bench, pin, bench.ports, 0.1e-9, 1e-9)
        assert "out_q_n" not in deck and "v(out_q)={0*vdd}" in deck


@pytest.mark.parametrize("ports", [["A", "X", "VDD", "VSS"], ["VSS", "X", "VDD", "A"]], ids=["netlist", "shuffled"])
def test_the_buffer_deck_wires_its_dut_in_the_netlists_port_order(tmp_path, ports):
    bench = _bench(tmp_path, "sg13g2_buf_1", ports)
    deck = _deck(bench, "buffer")
    found = _instances(deck, ports)
    assert found["xr"] == {"A": "in_r", "X": "out_r", "VDD": "vdd", "VSS": "vss"}
    assert found["xf"] == {"A": "in_f", "X": "out_f", "VDD": "vdd", "VSS": "vss"}


@pytest.mark.parametrize("ports, named", [(["A", "X", "VDD", "VSS", "TE"], "TE"), (["X", "VDD", "VSS"], "A")],
                         ids=["a port the deck does not wire", "a port the netlist lacks"])
def test_a_buffer_port_the_deck_cannot_wire_fails_naming_it(tmp_path, ports, named):
    bench = _bench(tmp_path, "sg13g2_buf_1", ports)
    with pytest.raises(CellError, match=rf"\b{named}\b"):
        _deck(bench, "buffer")
