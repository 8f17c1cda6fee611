"""The arc inventory (inventory.py): every table of the shipped Liberty named by the deck that measures
it, from the pins' roles in the ff group; a timing type, `when` or pin role without a deck fails with the
cell and arc named. Reads the kit's typ_1p20V_25C Liberty; runs no ngspice."""
from dataclasses import replace

import pytest

from belowrail.char import arcs, checks, corners, delay, flow, inventory
from belowrail.char.arcs import Arc, LibertyGroup
from belowrail.char.inventory import InventoryError, Roles

SHIPPED = corners.shipped_liberty(corners.corner("typ_1p20V_25C"))
DFF_KINDS = sorted(checks.KINDS)
SCAN_KINDS = sorted(DFF_KINDS + ["setup_scd_rise", "setup_scd_fall", "hold_scd_rise", "hold_scd_fall",
                                 "setup_sce_rise", "setup_sce_fall", "hold_sce_rise", "hold_sce_fall",
                                 "recovery_set_rise", "removal_set_rise", "pulse_set_low", "non_seq_setup_rise",
                                 "non_seq_hold_rise"])


def info(cell):
    return arcs.read_cell(SHIPPED, cell)


def decks(found, delays):
    return sorted({deck for key, deck in found.items() if (key[2] in arcs.DELAY_TYPES) == delays})


@pytest.mark.parametrize("cell", ["sg13g2_dfrbp_1", "sg13g2_dfrbpq_2", "sg13g2_sdfbbp_1", "sg13g2_buf_1"])
def test_the_inventory_names_every_shipped_table_and_no_other(cell):
    shipped = info(cell)
    found = inventory.inventory(shipped)
    assert set(found) == {arc.key + (table,) for arc in shipped.arcs for table in arc.tables}
    assert all(found.values())


def test_the_flip_flop_builds_exactly_the_decks_its_shipped_arcs_need():
    found = inventory.inventory(info("sg13g2_dfrbp_1"))
    assert decks(found, True) == sorted(delay.CELL_GROUPS["sg13g2_dfrbp_1"])
    # every check kind is a shipped table, and every shipped table has its kind
    assert decks(found, False) == DFF_KINDS


def test_the_flip_flop_without_q_n_needs_the_same_kinds():
    found = inventory.inventory(info("sg13g2_dfrbpq_2"))
    assert (decks(found, True), decks(found, False)) == (["clock", "reset"], DFF_KINDS)


def test_the_scan_flip_flop_names_its_scan_set_and_non_sequential_decks():
    shipped = info("sg13g2_sdfbbp_1")
    assert inventory.roles(shipped) == Roles("CLK", "D", "SCD", "SCE", "RESET_B", "SET_B")
    found = inventory.inventory(shipped)
    assert decks(found, True) == ["clock", "clock_scan", "reset", "set"]
    assert decks(found, False) == SCAN_KINDS
    assert found[("Q", "CLK", "rising_edge", "SCE", "cell_rise")] == "clock_scan"
    assert found[("Q_N", "SET_B", "clear", None, "cell_fall")] == "set"
    assert found[("SET_B", "RESET_B", "non_seq_setup_rising", None, "rise_constraint")] == "non_seq_setup_rise"


def _with_arc(cell, arc):
    shipped = info(cell)
    return replace(shipped, arcs=shipped.arcs + (arc,))


@pytest.mark.parametrize("arc", [
    Arc("D", "CLK", "made_up_rising", None, None, ("rise_constraint",)),
    Arc("D", "CLK", "skew_rising", None, None, ("rise_constraint",)),
    Arc("Q", "CLK", "falling_edge", "non_unate", None, ("cell_rise",)),
], ids=["made up", "skew", "falling edge"])
def test_a_timing_type_without_a_deck_fails_with_its_name(arc):
    with pytest.raises(InventoryError, match=rf"sg13g2_dfrbp_1: no deck measures {arc.pin} {arc.timing_type} "
                                             rf"{arc.related_pin}"):
        inventory.inventory(_with_arc("sg13g2_dfrbp_1", arc))


@pytest.mark.parametrize("arc", [
    Arc("Q", "CLK", "rising_edge", "non_unate", "!SCE", ("cell_rise",)),
    Arc("D", "CLK", "setup_rising", None, "RESET_B", ("rise_constraint",)),
], ids=["clock arc when !SCE", "setup when RESET_B"])
def test_a_when_condition_without_a_deck_fails(arc):
    with pytest.raises(InventoryError, match=rf"no deck measures {arc.pin} {arc.timing_type} {arc.related_pin} "
                                             rf"when {arc.when}"):
        inventory.inventory(_with_arc("sg13g2_sdfbbp_1", arc))


@pytest.mark.parametrize("arc", [
    Arc("D", "D", "min_pulse_width", None, None, ("rise_constraint",)),
    Arc("RESET_B", "RESET_B", "min_pulse_width", None, None, ("rise_constraint",)),
    Arc("D", "CLK", "recovery_rising", None, None, ("rise_constraint",)),
    Arc("RESET_B", "CLK", "setup_rising", None, None, ("rise_constraint",)),
    Arc("Q", "D", "rising_edge", "non_unate", None, ("cell_rise",)),
], ids=["pulse on D", "high pulse on RESET_B", "recovery of D", "setup of RESET_B", "clock arc from D"])
def test_a_pin_role_without_a_deck_fails(arc):
    with pytest.raises(InventoryError, match="no deck measures"):
        inventory.inventory(_with_arc("sg13g2_dfrbp_1", arc))


def test_an_inverter_is_no_buffer():
    with pytest.raises(InventoryError, match="sg13g2_inv_1: no deck measures Y combinational A cell_rise"):
        inventory.inventory(info("sg13g2_inv_1"))


def _storage(**attributes):
    return LibertyGroup("ff", ("IQ", "IQN"), tuple(attributes.items()))


PINS = {pin: {"direction": "input"} for pin in ("CLK", "D", "SCD", "SCE", "RESET_B", "SET_B")}


@pytest.mark.parametrize("next_state", ["(SCE*SCD)+(!SCE*D)", "(!SCE*D)+(SCE*SCD)", "( SCE * SCD ) + ( !SCE * D )"])
def test_the_scan_mux_is_read_in_either_order(next_state):
    shipped = replace(info("sg13g2_sdfbbp_1"), storage=_storage(clocked_on="CLK", next_state=next_state,
                                                                clear="!RESET_B", preset="!SET_B"))
    assert inventory.roles(shipped) == Roles("CLK", "D", "SCD", "SCE", "RESET_B", "SET_B")


@pytest.mark.parametrize("attributes, named", [
    (dict(clocked_on="CLK", next_state="D&SCD"), "next_state"),
    (dict(clocked_on="CLK", next_state="(SCE*SCD)+(SCE*D)"), "next_state"),
    (dict(clocked_on="CLK", next_state="(SCE*SCD)+(!SCE*SCD)"), "next_state"),
    (dict(clocked_on="!CLK", next_state="D"), "clocked_on"),
    (dict(next_state="D"), "clocked_on"),
    (dict(clocked_on="CLK", next_state="D", clear="RESET_B"), "clear"),
    (dict(clocked_on="CLK", next_state="D", preset="!NOPIN"), "preset"),
], ids=["and", "no negated select", "one input twice", "falling clock", "no clock", "active-high clear",
        "unknown pin"])
def test_an_ff_group_without_a_deck_fails_naming_the_attribute(attributes, named):
    shipped = replace(info("sg13g2_sdfbbp_1"), storage=_storage(**attributes))
    with pytest.raises(InventoryError, match=rf"sg13g2_sdfbbp_1: {named} "):
        inventory.roles(shipped)


def test_a_latch_has_no_deck_yet():
    with pytest.raises(InventoryError, match="sg13g2_dlhq_1: no deck for a latch group"):
        inventory.roles(info("sg13g2_dlhq_1"))


def test_checks_asked_of_a_cell_without_its_kinds_fail_naming_every_table():
    shipped = info("sg13g2_sdfbbp_1")
    with pytest.raises(InventoryError) as raised:
        inventory.decks_needed(shipped, ("clock", "clock_scan", "reset", "set"), checks.KINDS, True)
    text = str(raised.value)
    assert "SCD setup_rising CLK rise_constraint (setup_scd_rise)" in text
    assert "SET_B non_seq_hold_rising RESET_B rise_constraint (non_seq_hold_rise)" in text
    assert "(setup_rise)" not in text and "(pulse_reset_low)" not in text
    # without checks the delay groups alone are asked for
    assert inventory.decks_needed(shipped, ("clock", "clock_scan", "reset", "set"), {}, False)


def test_a_delay_group_not_built_fails_naming_its_arcs():
    with pytest.raises(InventoryError, match=r"sg13g2_sdfbbp_1: no deck built for Q rising_edge CLK when SCE "
                                             r"cell_rise \(clock_scan\)"):
        inventory.decks_needed(info("sg13g2_sdfbbp_1"), ("clock", "reset", "set"), {}, False)


def test_the_run_fails_before_any_deck_for_a_cell_without_its_decks(monkeypatch, tmp_path):
    def refuse(*args, **kwargs):
        raise AssertionError("a bench was built")
    monkeypatch.setattr(delay, "Bench", refuse)
    with pytest.raises(InventoryError, match="sg13g2_sdfbbp_1: no deck built for"):
        flow.characterise("sg13g2_sdfbbp_1", "typ_1p20V_25C", tmp_path / "none.spice", tmp_path, None, 1.0,
                          with_checks=True)


@pytest.mark.parametrize("cell", flow.CHECK_CELLS)
def test_every_cell_with_checks_has_a_deck_for_each_shipped_table(cell):
    found = inventory.decks_needed(info(cell), delay.CELL_GROUPS[cell], checks.KINDS, True)
    assert decks(found, False) == DFF_KINDS and decks(found, True) == sorted(delay.CELL_GROUPS[cell])
