from pathlib import Path

import pytest

from belowrail.mpr import check
from belowrail.mpr.reduce import clusters
from belowrail.mpr.spef import Spef

ROOT = Path(__file__).parent.parent
CASES = ROOT / "tests" / "cases"
LIBERTY = (ROOT / "lib/typ_1p20V_25C/sg13g2_belowrail_typ_1p20V_25C.lib").read_text()


def rows_of(case, tmp_path, couple=()):
    spef = Spef(CASES / f"{case}.spef")
    return check.check_ramp(spef, clusters(spef, [tuple(group) for group in couple]), LIBERTY, tmp_path)


@pytest.mark.parametrize("case, couple", [("net_star_unequal", ()), ("net_pin_on_driver", ()),
                                          ("net_coupled_lines_rc_10", (("line_a", "line_b"),))])
def test_reduced_matches_full_in_ngspice(tmp_path, case, couple):
    rows = rows_of(case, tmp_path, couple)
    assert rows and not [row for row in rows if row.missed]


def test_long_chain_driver_node(tmp_path):
    # with the pins alone kept, four moments missed the driver node of this 5 kohm, 2 pF line by 10%
    # behind 1 kohm; the chain now reaches the realisation as eight segments
    rows = rows_of("net_chain", tmp_path)
    assert not [row for row in rows if row.missed]


@pytest.mark.parametrize("full, reduced, missed", [
    (100e-12, 105.01e-12, True), (100e-12, 104.99e-12, False),
    (100e-12, 94.99e-12, True), (100e-12, 95.01e-12, False), (20e-12, 21.99e-12, False), (20e-12, 22.01e-12, True),
    (20e-12, 18.01e-12, False), (20e-12, 17.99e-12, True)])
def test_bound_is_5_percent_or_2_ps(full, reduced, missed):
    assert check.Row("net", "drv", "pin", "delay", full, reduced).missed is missed


def test_zero_coupling_keeps_no_terminal(tmp_path):
    # y's chain of 40 equal resistors is cut into 8 at equal resistance, at y:5, y:10 .. y:35; the 0 F
    # line 'x y:3 0' adds no terminal, and x's chain of two is cut at x:1
    spef = Spef(CASES / "net_zero_coupling.spef")
    assert check.kept_nodes(spef, ["x", "y"]) == ["x:1"] + [f"y:{index}" for index in range(5, 40, 5)]
    text = (CASES / "net_zero_coupling.spef").read_text()
    (tmp_path / "half.spef").write_text(text.replace("x y:3 0\n", "x y:3 0.5\n"))
    assert "y:3" in check.kept_nodes(Spef(tmp_path / "half.spef"), ["y"])


def test_pin_without_capacitance_fails():
    with pytest.raises(check.CheckError, match="sg13g2_nand2_1"):
        check.pin_capacitance(LIBERTY, "sg13g2_nand2_1", "A")
    with pytest.raises(check.CheckError, match="Q"):
        check.pin_capacitance(LIBERTY, "sg13g2_dfrbp_1", "Q")


def test_load_from_our_library():
    assert check.pin_capacitance(LIBERTY, "sg13g2_dfrbp_1", "D") == pytest.approx(2.055e-15, rel=0.01, abs=0)


def test_driver_cell_and_opensta_on_the_star(tmp_path):
    from belowrail.char.corners import corner
    spef = Spef(CASES / "net_star.spef")
    netlists = ROOT / "build/extracted"
    assert (netlists / "sg13g2_buf_1.spice").is_file(), "the driver's netlist is missing: `make test` extracts it"
    library = ROOT / "lib/typ_1p20V_25C/sg13g2_belowrail_typ_1p20V_25C.lib"
    rows = check.check_driver(spef, clusters(spef, []), LIBERTY, tmp_path, corner("typ_1p20V_25C"), netlists)
    assert rows and not [row for row in rows if row.missed]
    timed = check.check_opensta(CASES / "net_star.spef", ["star"], library, corner("typ_1p20V_25C"), rows,
                                tmp_path)
    gating = [row for row in timed if row.gates]
    assert gating and all("tree vs full" in row.cluster for row in gating)
    assert not [row for row in gating if row.missed]
    # OpenSTA's own delay to the loads stays near ngspice; its slews are reported, not gated
    delays = [row for row in timed if "full vs ngspice" in row.cluster and row.quantity == "delay"]
    assert delays and max(row.relative for row in delays) < 0.05


def test_opensta_check_needs_a_driver_cell(tmp_path):
    from belowrail.char.corners import corner
    library = ROOT / "lib/typ_1p20V_25C/sg13g2_belowrail_typ_1p20V_25C.lib"
    with pytest.raises(check.CheckError, match="port data_in"):
        check.check_opensta(CASES / "net_one_resistor.spef", ["data_in"], library, corner("typ_1p20V_25C"), [],
                            tmp_path)


def test_driver_transition_is_the_third_index():
    assert check.driver_transition(LIBERTY, "sg13g2_buf_1") == pytest.approx(0.0966e-9, rel=1e-6, abs=0)
    with pytest.raises(check.CheckError, match="sg13g2_nand2_1"):
        check.driver_transition(LIBERTY, "sg13g2_nand2_1")


def pin_text(attributes):
    body = "".join(f"      {line}\n" for line in attributes)
    return f"library (x) {{\n  cell (c) {{\n    pin (A) {{\n{body}    }}\n  }}\n}}\n"


@pytest.mark.parametrize("attributes, rising", [
    (["capacitance : 0.002;", "rise_capacitance : 0.003;", "rise_capacitance_range (0.001, 0.004);"], 4e-15),
    (["rise_capacitance_range (0.001, 0.004);", "rise_capacitance : 0.003;", "capacitance : 0.002;"], 4e-15),
    (["capacitance : 0.002;", "rise_capacitance : 0.003;"], 3e-15),
    (["capacitance : 0.002;"], 2e-15)])
def test_rising_pin_load_as_opensta_takes_it(attributes, rising):
    text = pin_text(attributes)
    assert check.pin_capacitance(text, "c", "A") == pytest.approx(2e-15, rel=1e-12, abs=0)
    assert check.pin_capacitance(text, "c", "A", rising=True) == pytest.approx(rising, rel=1e-12, abs=0)


@pytest.mark.xfail(strict=True, reason="found by a probe: behind sg13g2_buf_16 at typ_1p20V_25C with a 96.6 ps input "
                   "the realised net_chain misses at the driver node (delay 5.31%, slew 8.12%), while the check's own "
                   "135.3 ps input gives 3.93% and 174 ps 0.00%; 16 segments instead of 8 give 4.75% and 7.63%")
def test_long_chain_driver_node_at_a_faster_input(tmp_path, monkeypatch):
    from belowrail.char.corners import corner
    netlists = ROOT / "build/extracted"
    assert (netlists / "sg13g2_buf_16.spice").is_file(), "the driver's netlist is missing: `make test` extracts it"
    monkeypatch.setattr(check, "driver_transition", lambda text, cell: 96.6e-12)
    spef = Spef(CASES / "net_chain.spef")
    rows = check.check_driver(spef, clusters(spef, []), LIBERTY, tmp_path, corner("typ_1p20V_25C"), netlists)
    assert rows and not [row for row in rows if row.missed]
