"""The scan flip-flop's delay groups (delay.py): each deck holds SCE, SCD, D and SET_B where its arc
happens, the unconditioned CLK arcs are the slower of the data on D and the data on SCD at each point,
the history reaches every state through real edges, and the report names the side state that set each
table. sg13g2_dfrbp_1's and sg13g2_dfrbpq_2's decks are those of commit 5bf2974. No ngspice runs."""
import hashlib
import math
import re

import numpy as np
import pytest

from belowrail.char import delay, flow, report, spice
from belowrail.char.cells import CellError
from belowrail.char.corners import corner
from test_delay import _SettledPool
from test_delay_ports import WITH_QN, WITHOUT_QN, _bench, _instances

SCAN = ["Q", "Q_N", "CLK", "D", "RESET_B", "SCD", "SCE", "SET_B", "VDD", "VSS"]
SCRAMBLED = ["SET_B", "VSS", "D", "Q_N", "SCE", "CLK", "VDD", "SCD", "Q", "RESET_B"]
RAIL = {0: "zero", 1: "one"}
# the value each clock DUT clocks in
CLOCKED_IN = {"xqr": 1, "xqf": 0, "xnr": 0, "xnf": 1}


def _scan_bench(tmp_path, ports=SCAN, pool=None):
    path = tmp_path / "sg13g2_sdfbbp_1.spice"
    path.write_text(f".subckt sg13g2_sdfbbp_1 {' '.join(ports)}\n"
                    "r1 dblatchm dbbtg 1k\nr2 pre_q dbblatch2 1k\nr3 pre_qb net1 1k\n.ends\n")
    return delay.Bench("sg13g2_sdfbbp_1", corner("typ_1p20V_25C"), path, delay.Thresholds(), tmp_path / "run", pool)


def _group(bench, name):
    return delay.for_cell(delay.GROUPS[name], bench.ports)


def _wired(bench, name, side):
    group = _group(bench, name)
    deck = delay.point_deck(bench, group, group.sides[side], 0.1e-9, 5e-15, (1e-9, 0.1e-9))
    return group, deck, _instances(deck, bench.ports)


@pytest.mark.parametrize("ports", [SCAN, SCRAMBLED], ids=["netlist", "scrambled"])
@pytest.mark.parametrize("side, sce, data_on", [(0, 0, "D"), (1, 1, "SCD")])
def test_the_clock_deck_puts_the_data_on_the_selected_input_and_the_opposite_on_the_other(tmp_path, ports, side,
                                                                                           sce, data_on):
    group, deck, found = _wired(_scan_bench(tmp_path, ports), "clock", side)
    assert group.sides[side].label == f"sce{sce}" and group.when is None
    other = "SCD" if data_on == "D" else "D"
    for instance, new in CLOCKED_IN.items():
        wiring = found[instance]
        held = (wiring["CLK"], wiring["SCE"], wiring["RESET_B"], wiring["SET_B"])
        assert held == ("clk", RAIL[sce], "reset_b", "one")
        assert (wiring[data_on], wiring[other]) == (RAIL[new], RAIL[1 - new])
    assert "vreset reset_b 0 {vdd}" in deck and "vone one 0 {vdd}" in deck


@pytest.mark.parametrize("side, data", [(0, 0), (1, 1)])
def test_the_scan_clock_deck_keeps_sce_high_the_data_on_scd_and_d_held(tmp_path, side, data):
    group, _, found = _wired(_scan_bench(tmp_path), "clock_scan", side)
    assert group.sides[side].label == f"d{data}" and group.when == "SCE"
    for instance, new in CLOCKED_IN.items():
        wiring = found[instance]
        assert (wiring["SCE"], wiring["SCD"], wiring["D"], wiring["SET_B"], wiring["RESET_B"]) == \
               ("one", RAIL[new], RAIL[data], "one", "reset_b")


@pytest.mark.parametrize("side", range(4))
@pytest.mark.parametrize("name, moving, held", [("reset", ("RESET_B", "reset_b"), "SET_B"),
                                                ("set", ("SET_B", "set_b"), "RESET_B")])
def test_the_asynchronous_decks_hold_sce_low_scd_at_d_and_the_other_pin_high(tmp_path, side, name, moving, held):
    group, deck, found = _wired(_scan_bench(tmp_path), name, side)
    levels = group.sides[side].fields
    assert set(found) == {"xq", "xn"}
    for wiring in found.values():
        assert (wiring["CLK"], wiring["D"], wiring["SCD"], wiring["SCE"]) == \
               (levels["clock"], levels["data"], levels["data"], "zero")
        assert (wiring[moving[0]], wiring[held]) == (moving[1], "one")
    assert group.trigger == (moving[1], "fall")
    assert re.search(rf"^v\w+ {moving[1]} 0 pwl\(0 {{vdd}} ", deck, re.M)


def test_the_set_group_presets_q_from_a_stored_0_and_clears_q_n():
    group = delay.GROUPS["set"]
    assert (group.deck, group.related_pin, group.when) == ("set", "SET_B", None)
    assert group.arcs == {("Q", "preset"): {"cell_rise": "cell_rise_q", "rise_transition": "rise_transition_q"},
                          ("Q_N", "clear"): {"cell_fall": "cell_fall_qn", "fall_transition": "fall_transition_qn"}}
    assert group.finals == {"final_q": 1, "final_n": 0}
    for side in group.sides:
        clock, data = int(side.label[1]), int(side.label[3])
        # a closed master (CLK high) holds the 0 it passed
        for preset in side.presets:
            assert preset[1:3] == (0, 0 if clock else data) and preset[5:] == (clock, data, data, 0)


@pytest.mark.parametrize("name", ["clock", "clock_scan", "reset", "set"])
def test_each_scan_preset_names_the_master_its_inputs_give(name):
    group = delay.for_cell(delay.GROUPS[name], SCAN)
    for side in group.sides:
        for _, q, master, _, _, clock, data, scan_data, scan_enable in side.presets:
            assert master == (q if clock else scan_data if scan_enable else data)


def test_the_scan_history_reaches_each_state_through_d_and_scd_edges(tmp_path):
    pool = _SettledPool(1.2)
    bench = _scan_bench(tmp_path, SCRAMBLED, pool)
    group = _group(bench, "clock")
    states = delay.run_history(bench, group, 0.1e-9, 1e-9)
    deck, = pool.decks
    assert set(states) == {delay.history_state(preset) for side in group.sides for preset in side.presets}
    history = _instances(deck, bench.ports)
    for number, (q, _, clock, data, scan_data, scan_enable) in enumerate(sorted(states)):
        wiring = history[f"xh{number}"]
        assert (wiring["D"], wiring["SCD"], wiring["SCE"], wiring["SET_B"]) == (f"d{number}", f"s{number}",
                                                                                 RAIL[scan_enable], "one")
        for node, final in ((f"d{number}", data), (f"s{number}", scan_data)):
            # from the stored value, moved after the clock edge
            edge = rf"^v\w+ {node} 0 pwl\(0 {{{q}\*vdd}} \S+ {{{q}\*vdd}} \S+ {{{final}\*vdd}}\)$"
            assert re.search(edge, deck, re.M)
    bench.history[group.name] = states
    for side in group.sides:
        for preset in side.presets:
            assert f"v({preset[3]})={preset[1] * 1.2:.6g}" in delay._preset(bench, group, preset)


def test_a_cell_lacking_one_scan_port_is_not_given_the_scan_forms(tmp_path):
    ports = [port for port in SCAN if port != "SCE"]
    for name in ("clock", "reset"):
        assert delay.for_cell(delay.GROUPS[name], ports) is delay.GROUPS[name]
    bench = _scan_bench(tmp_path, ports)
    with pytest.raises(CellError, match="port.s. SCD, SET_B of sg13g2_sdfbbp_1 have no node in the clock_to_q deck"):
        _wired(bench, "clock", 0)
    with pytest.raises(CellError, match="sg13g2_sdfbbp_1 has no port SCE, which the set deck needs"):
        _wired(bench, "set", 0)


def test_the_scan_groups_on_a_plain_flip_flop_fail_naming_the_port(tmp_path):
    bench = _bench(tmp_path, "sg13g2_dfrbp_1", WITH_QN)
    for name, deck in (("clock_scan", "clock_to_q"), ("set", "set")):
        named = rf"sg13g2_dfrbp_1 has no port [A-Z_, ]*\bSCE\b[A-Z_, ]*, which the {deck} deck needs"
        with pytest.raises(CellError, match=named):
            delay.point_deck(bench, delay.GROUPS[name], delay.GROUPS[name].sides[0], 0.1e-9, 5e-15, (1e-9, 0.1e-9))


def _clock_point(sce0, sce1):
    """One point's measures, every table of the clock group at sce0 or sce1's value."""
    group = delay.SCAN_FORMS["clock"]
    return {label: {name: value for name in group.measures()} for label, value in (("sce0", sce0), ("sce1", sce1))}


@pytest.mark.parametrize("first, second", [((2.0, 1.0), (1.0, 3.0)), ((1.0, 2.0), (3.0, 1.0))],
                         ids=["SCE low slower first", "SCE high slower first"])
def test_the_unconditioned_clock_arc_is_the_slower_side_state_at_each_point(first, second):
    group = delay.SCAN_FORMS["clock"]
    points = [(1e-10, 1e-15), (1e-10, 2e-15)]
    results = [(_clock_point(*first), []), (_clock_point(*second), [])]
    for (by_side, _), values in zip(results, (first, second)):
        for tables in delay.arc_values(group, by_side).values():
            assert set(tables.values()) == {max(values)}
    counts = delay.side_counts(group, points, results)
    assert set(counts) == {(arc, table) for arc, tables in group.arcs.items() for table in tables}
    assert all(found == {"sce0": 1, "sce1": 1} for found in counts.values())
    slower = ["sce0" if values[0] > values[1] else "sce1" for values in (first, second)]
    assert [delay.slowest_sides(group, by_side)[("Q", "rising_edge")]["cell_rise"] for by_side, _ in results] == slower


def test_a_failed_side_state_sets_no_table_at_that_point():
    group = delay.SCAN_FORMS["clock"]
    failed = _clock_point(1.0, 2.0)
    failed["sce1"]["cell_rise_q"] = None
    counts = delay.side_counts(group, [(1, 1), (1, 2)], [(failed, []), (_clock_point(1.0, 2.0), [])])
    assert counts[(("Q", "rising_edge"), "cell_rise")] == {"sce1": 1}
    assert counts[(("Q", "rising_edge"), "cell_fall")] == {"sce1": 2}
    assert math.isnan(delay.arc_values(group, failed)[("Q", "rising_edge")]["cell_rise"])


def _result(set_by, sides=("sce0", "sce1")):
    index = np.array([1e-10, 2e-10])
    group = delay.GroupResult("clock", index, index * 1e-5, sides=sides, set_by=set_by)
    found = flow.CornerResult(corner("typ_1p20V_25C"), "sg13g2_sdfbbp_1", 1.0, groups={"clock": group})
    return flow.summary(found)["groups"]["clock"]


def test_the_summary_and_report_name_the_state_that_set_each_table():
    rise, fall = (("Q", "rising_edge"), "cell_rise"), (("Q_N", "rising_edge"), "cell_fall")
    group = _result({rise: {"sce0": 3, "sce1": 1}, fall: {"sce0": 1, "sce1": 3}})
    assert group["set_by"] == [{"pin": "Q", "timing_type": "rising_edge", "table": "cell_rise",
                                "points": {"sce0": 3, "sce1": 1}},
                               {"pin": "Q_N", "timing_type": "rising_edge", "table": "cell_fall",
                                "points": {"sce0": 1, "sce1": 3}}]
    assert report.set_by(group) == "Q cell_rise sce0 3/4; Q_N cell_fall sce1 3/4"
    assert report.set_by(_result({rise: {"sce1": 4}, fall: {"sce1": 4}})) == "sce1 at every point"
    assert report.set_by(_result({rise: {"": 4}}, sides=("",))) == "-"
    # one side state kept of two: it set every table
    assert report.set_by(_result({rise: {"sce1": 4}}, sides=("sce1",))) == "sce1 at every point"
    assert report.set_by(_result({rise: {"sce1": 4}, fall: {}})) == "Q cell_rise sce1 4/4; Q_N cell_fall none 0/0"


def test_the_report_table_carries_the_column(tmp_path):
    class Pool:
        runs, core_seconds = 0, 0.0
    index = np.array([1e-10, 2e-10])
    group = delay.GroupResult("clock", index, index * 1e-5, sides=("sce0", "sce1"),
                              set_by={(("Q", "rising_edge"), "cell_rise"): {"sce0": 1, "sce1": 3}})
    found = flow.CornerResult(corner("typ_1p20V_25C"), "sg13g2_sdfbbp_1", 1.0, groups={"clock": group})
    text = report.write(tmp_path, [found], "test", Pool()).read_text()
    assert "| slowest side state (grid points) |" in text
    assert re.search(r"^\| clock \|.*\| sce0, sce1 \| none \| Q cell_rise sce1 3/4 \|$", text, re.M)
    assert "| group | pin | timing_type | table | error (%) |" in text


def test_the_scan_arcs_are_written_with_their_when():
    index = np.array([1e-10, 2e-10])
    tables = {name: flow.Table(index, index * 1e-5, np.ones((2, 2)) * 1e-10)
              for name in ("cell_rise", "rise_transition", "cell_fall", "fall_transition")}
    groups = {name: delay.GroupResult(name, index, index * 1e-5, {("Q", "rising_edge"): tables})
              for name in ("clock", "clock_scan")}
    found = flow.CornerResult(corner("typ_1p20V_25C"), "sg13g2_sdfbbp_1", 1.0, groups=groups)
    model = flow.cell_model(found)
    assert [(timing.key) for timing in model.timing] == [("Q", "CLK", "rising_edge", None),
                                                         ("Q", "CLK", "rising_edge", "SCE")]


def test_the_scan_flip_flop_has_its_groups_and_every_input_a_held_state():
    assert delay.CELL_GROUPS["sg13g2_sdfbbp_1"] == ("clock", "clock_scan", "reset", "set")
    states = delay.CAPACITANCE_STATES["sg13g2_sdfbbp_1"]
    inputs = {"CLK", "D", "RESET_B", "SCD", "SCE", "SET_B"}
    assert set(states) == inputs
    for pin, (levels, q, master) in states.items():
        assert set(levels) == inputs - {pin}
        assert all(levels[name] == 1 for name in ("RESET_B", "SET_B") if name != pin)
        # the swing starts low: an asynchronous pin starts asserted, with the stored value it forces
        if pin in ("RESET_B", "SET_B"):
            assert (q, master) == ((0, 0) if pin == "RESET_B" else (1, 1))
            mux = levels["SCD"] if levels["SCE"] else levels["D"]
            assert mux == q


def test_the_capacitance_deck_of_the_scan_flop_leaves_no_input_open(tmp_path):
    bench = _scan_bench(tmp_path)
    for pin in delay.CAPACITANCE_STATES["sg13g2_sdfbbp_1"]:
        deck, _ = delay.capacitance(bench, pin, bench.ports, 0.1e-9, 1e-9)
        wiring = _instances(deck, bench.ports)["xdut"]
        assert wiring[pin] == "pin"
        assert {port for port, node in wiring.items() if node.startswith("out_")} == {"Q", "Q_N"}


# sha256 of every deck the two plain flip-flops render (clock, reset in each side state, bare and after
# their history run, the history decks, capacitance per pin), rendered at commit 5bf2974 with the
# header "* models" and the netlist path replaced by NETLIST
PLAIN_DECKS = {"sg13g2_dfrbp_1": "1c38735077390b9582547f491b0ab2d7378a98dc3175790da15e9bbadded52e3",
               "sg13g2_dfrbpq_2": "ad864b943399376cf1bed959f11a0c364d16556eb79a17904ed5d2ba4152c6c4"}


@pytest.mark.parametrize("cell, ports", [("sg13g2_dfrbp_1", WITH_QN), ("sg13g2_dfrbpq_2", WITHOUT_QN)])
def test_the_plain_flip_flops_decks_are_unchanged(tmp_path, cell, ports):
    pool = _SettledPool(1.2)
    bench = _bench(tmp_path, cell, ports, pool)
    bench.header = "* models"
    decks = {}

    def keep(key, text):
        decks[key] = text.replace(str(bench.netlist), "NETLIST")
    for name in ("clock", "reset"):
        group = delay.for_cell(delay.GROUPS[name], bench.ports)
        for side in group.sides:
            keep(f"{cell}/{name}/{side.label}/bare",
                 delay.point_deck(bench, group, side, 0.1e-9, 5e-15, (1e-9, 0.1e-9)))
        bench.history[name] = delay.run_history(bench, group, 0.1e-9, 1e-9)
        keep(f"{cell}/{name}/history", pool.decks[-1])
        for side in group.sides:
            keep(f"{cell}/{name}/{side.label}/history",
                 delay.point_deck(bench, group, side, 0.1e-9, 5e-15, (1e-9, 0.1e-9)))
    for pin in delay.CAPACITANCE_STATES[cell]:
        keep(f"{cell}/capacitance/{pin}", delay.capacitance(bench, pin, bench.ports, 0.1e-9, 1e-9)[0])
    digest = hashlib.sha256()
    for key in sorted(decks):
        digest.update(key.encode())
        digest.update(decks[key].encode())
    assert digest.hexdigest() == PLAIN_DECKS[cell]
    assert not [measure for text in decks.values() for measure in spice.measure_names(text) if "scd" in measure]
