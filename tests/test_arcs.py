from belowrail.char.arcs import (LibertyError, cell_spans, constraint_arcs, cut_library, delay_arcs, load_index,
                                 read_cell)
from belowrail.char.corners import KIT_CORNERS, shipped_liberty
import pytest

SHIPPED = shipped_liberty(KIT_CORNERS["typ_1p20V_25C"])
DELAY_TABLES = ("cell_rise", "rise_transition", "cell_fall", "fall_transition")


@pytest.fixture(scope="module")
def dfrbp():
    return read_cell(SHIPPED, "sg13g2_dfrbp_1")


def by_key(arcs):
    return {(arc.pin, arc.timing_type, arc.related_pin): arc for arc in arcs}


def test_delay_arcs(dfrbp):
    arcs = by_key(delay_arcs(dfrbp))
    assert set(arcs) == {("Q", "rising_edge", "CLK"), ("Q", "clear", "RESET_B"),
                         ("Q_N", "rising_edge", "CLK"), ("Q_N", "preset", "RESET_B")}
    assert arcs["Q", "rising_edge", "CLK"].tables == DELAY_TABLES
    assert arcs["Q", "rising_edge", "CLK"].timing_sense == "non_unate"
    assert arcs["Q", "clear", "RESET_B"].tables == ("cell_fall", "fall_transition")
    assert arcs["Q_N", "preset", "RESET_B"].tables == ("cell_rise", "rise_transition")


def test_constraint_arcs(dfrbp):
    assert set(by_key(constraint_arcs(dfrbp))) == {
        ("D", "setup_rising", "CLK"), ("D", "hold_rising", "CLK"),
        ("RESET_B", "recovery_rising", "CLK"), ("RESET_B", "removal_rising", "CLK")}
    pulses = [arc for arc in dfrbp.arcs if arc.kind == "pulse_width"]
    assert {(arc.pin, arc.timing_type) for arc in pulses} == {
        ("CLK", "min_pulse_width"), ("RESET_B", "min_pulse_width")}


def test_pins_and_storage(dfrbp):
    assert list(dfrbp.pins) == ["Q", "Q_N", "CLK", "D", "RESET_B"]
    assert dfrbp.pins["CLK"]["clock"] == "true"
    assert dfrbp.pins["Q"]["function"] == "IQ"
    assert dfrbp.storage.kind == "ff"
    assert dfrbp.storage.get("clocked_on") == "CLK"
    assert dfrbp.area > 0


def test_missing_cell_names_file():
    with pytest.raises(LibertyError, match=SHIPPED.name):
        read_cell(SHIPPED, "sg13g2_no_such_cell")


# load index of each cell's own delay tables
@pytest.mark.parametrize("cell, last", [("sg13g2_dfrbp_1", 0.3), ("sg13g2_buf_1", 0.3), ("sg13g2_buf_2", 0.6),
                                        ("sg13g2_buf_8", 2.4), ("sg13g2_buf_16", 4.8)])
def test_load_index_is_the_cells_own(cell, last):
    index = load_index(SHIPPED, cell)
    assert len(index) == 7 and index[0] == 0.001 and index[-1] == last


def buffer_alone(tmp_path, edit):
    """The kit file cut to its header and sg13g2_buf_8, its cell text changed by edit."""
    text = SHIPPED.read_text()
    cut = cut_library(text, cell_spans(text), "sg13g2_buf_8")
    head, cell = cut.split("cell (sg13g2_buf_8)")
    path = tmp_path / "buf_8.lib"
    path.write_text(head + edit("cell (sg13g2_buf_8)" + cell))
    return path


def test_a_table_without_index_2_takes_its_templates(tmp_path):
    own = '          index_2 ("0.001, 0.1872, 0.312, 0.5184, 0.864, 1.44, 2.4");\n'
    path = buffer_alone(tmp_path, lambda cell: cell.replace(own, ""))
    assert list(load_index(path, "sg13g2_buf_8")) == [0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3]


def test_delay_tables_with_different_loads_are_refused(tmp_path):
    path = buffer_alone(tmp_path, lambda cell: cell.replace("0.864, 1.44, 2.4", "0.864, 1.44, 2.5", 1))
    with pytest.raises(LibertyError, match=f"{path}: sg13g2_buf_8 delay tables differ in index_2: "
                                           r"X combinational A cell_rise .*2\.5\], X combinational A rise_transition .*2\.4\]"):
        load_index(path, "sg13g2_buf_8")


def test_a_garbled_load_index_is_refused(tmp_path):
    path = buffer_alone(tmp_path, lambda cell: cell.replace("0.864, 1.44, 2.4", "0.864, 1.44x, 2.4", 1))
    with pytest.raises(LibertyError, match=f"{path}: sg13g2_buf_8 X combinational A cell_rise: index_2 is not a list"):
        load_index(path, "sg13g2_buf_8")


def test_a_load_index_out_of_order_is_refused(tmp_path):
    path = buffer_alone(tmp_path, lambda cell: cell.replace("0.864, 1.44, 2.4", "0.864, 2.4, 1.44", 1))
    with pytest.raises(LibertyError, match=f"{path}: sg13g2_buf_8 X combinational A cell_rise: index_2 is not "
                                           "strictly increasing"):
        load_index(path, "sg13g2_buf_8")


def test_two_arcs_of_one_pin_are_compared_apart(tmp_path):
    # Q has a rising_edge and a clear group with a cell_fall each; the first one's is changed
    text = SHIPPED.read_text()
    cut = cut_library(text, cell_spans(text), "sg13g2_dfrbp_1")
    at = cut.index("cell_fall", cut.index("timing_type : rising_edge"))
    path = tmp_path / "dfrbp_1.lib"
    path.write_text(cut[:at] + cut[at:].replace("0.108, 0.18, 0.3", "0.108, 0.18, 0.35", 1))
    with pytest.raises(LibertyError, match=r"differ in index_2: Q rising_edge CLK cell_rise .*0\.3\], "
                                           r"Q rising_edge CLK cell_fall .*0\.35\]"):
        load_index(path, "sg13g2_dfrbp_1")
