import math

import pytest

from belowrail.char import spice
from belowrail.char.corners import CornerError, check_kit, Corner

GOOD = """
Measurements for Transient Analysis

cell_rise_q         =  1.601000e-10 targ=  2.1e-10 trig=  5.0e-11
final_qr            =  1.200000e+00
"""


def test_parse_reads_every_measure():
    values = spice.parse(GOOD, ["cell_rise_q", "final_qr"], "deck.sp")
    assert values == {"cell_rise_q": pytest.approx(1.601e-10, rel=1e-6, abs=0), "final_qr": pytest.approx(1.2)}


def test_missing_value_fails_with_the_deck():
    with pytest.raises(spice.SpiceError, match="deck.sp.*cell_fall_q"):
        spice.parse(GOOD, ["cell_rise_q", "cell_fall_q"], "deck.sp")


def test_garbled_value_fails_with_the_line():
    garbled = GOOD.replace("1.601000e-10", "1.60#000e-10")
    with pytest.raises(spice.SpiceError, match="line 4"):
        spice.parse(garbled, ["cell_rise_q", "final_qr"], "deck.sp")


def test_failed_measure_is_none_not_a_number():
    text = GOOD + "Error: measure  cell_fall_q  trig : out of interval\ncell_fall_q = failed\n"
    values = spice.parse(text, ["cell_rise_q", "cell_fall_q"], "deck.sp")
    assert values["cell_fall_q"] is None


def test_ngspice_error_fails():
    with pytest.raises(spice.SpiceError, match="Timestep too small"):
        spice.parse(GOOD + "doAnalyses: Timestep too small\n", ["cell_rise_q"], "deck.sp")


def test_measure_names_from_deck():
    deck = ".meas tran cell_rise_q trig v(a) val=0.6 rise=1 targ v(b) val=0.6 rise=1\n.MEAS TRAN Final_Q find v(q) at=1n\n"
    assert spice.measure_names(deck) == ["cell_rise_q", "final_q"]


def test_unfilled_template_field_fails():
    with pytest.raises(spice.SpiceError, match="clock_to_q.sp"):
        spice.render("clock_to_q", cell="sg13g2_dfrbp_1")


def test_wrong_kit_refused():
    with pytest.raises(CornerError, match="nokit"):
        check_kit("nokit")


def test_model_lines_follow_the_corner():
    lines = spice.header(Corner("tt_0p60V_m40C", "tt", 0.6, -40))
    assert "cornerMOSlv.lib mos_tt" in lines
    assert ".temp -40" in lines and ".param vdd=0.6" in lines


def test_ngspice_run_end_to_end(tmp_path):
    deck = "* rc\nv1 a 0 pwl(0 0 1n 1)\nr1 a b 1k\nc1 b 0 1p\n.tran 10p 10n\n" \
           ".meas tran tb when v(b)=0.5 rise=1\n.end\n"
    values = spice.run(deck, tmp_path)
    # a 1 ns ramp and hold into RC = 1 ns: v(b) = 1 - exp(-t/tau) (e - 1) after the ramp, 0.5 V at ln(2 (e - 1)) ns
    assert values["tb"] == pytest.approx(math.log(2 * (math.e - 1)) * 1e-9, rel=2e-3, abs=0)


@pytest.mark.parametrize("printed", ["nan", "-nan", "inf", "-inf", "1e999", "-1.0e+400"])
def test_non_finite_measure_fails_with_the_deck_and_line(printed):
    text = GOOD.replace("1.601000e-10", printed)
    with pytest.raises(spice.SpiceError, match=r"run/deck\.sp: line 4: cell_rise_q is not finite"):
        spice.parse(text, ["cell_rise_q", "final_qr"], "run/deck.sp")
