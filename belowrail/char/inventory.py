"""Arc inventory of a cell: every timing table that the shipped Liberty lists, named by the deck that
measures it.

No arc is listed in the code. A pin's role comes from the cell's ff group (Liberty Reference Manual, the
ff group: clocked_on, next_state, clear, preset): the clock is clocked_on's pin; next_state is either
one data pin or a scan mux (SE * SD) + (!SE * D), whose select is the scan enable, SD the scan data and
D the data; clear and preset are the active-low pins of those attributes. A timing table then maps by
its timing_type, its `when` and its pins' roles to a delay group of delay.py or a check kind of
checks.py. A timing type, `when` condition or pin role that no deck measures fails with the cell and
the arc named; it is never skipped.
"""
from dataclasses import dataclass
import re

from .arcs import DELAY_TYPES


class InventoryError(ValueError):
    pass


ROLE_NAMES = ("clock", "data", "scan_data", "scan_enable", "clear", "preset")
NAME = re.compile(r"[A-Za-z_]\w*")
# a scan mux as the kit writes next_state: (SE*SD)+(!SE*D), either product first
MUX_TERM = re.compile(r"\(\s*(!?)\s*(\w+)\s*\*\s*(\w+)\s*\)")


@dataclass(frozen=True)
class Roles:
    """Pins of a flip-flop by role; None where the cell has no such pin (a combinational cell has none)."""
    clock: str = None
    data: str = None
    scan_data: str = None
    scan_enable: str = None
    clear: str = None
    preset: str = None

    def of(self, pin):
        """The role of a pin, or None."""
        found = [name for name in ROLE_NAMES if getattr(self, name) == pin]
        return found[0] if found else None


def _one_pin(expression, pins, attribute, where, negated):
    """The pin of an attribute that names one pin, negated (`!PIN`) or not as asked."""
    text = (expression or "").strip()
    match = re.fullmatch(r"(!?)\s*(\w+)", text)
    if not match or bool(match[1]) != negated or match[2] not in pins:
        form = "!PIN" if negated else "PIN"
        raise InventoryError(f"{where}: {attribute} {expression!r} is not {form} of one pin; no deck for it")
    return match[2]


def _next_state(expression, pins, where):
    """(data, scan_data, scan_enable) of next_state: one pin, or the scan mux."""
    text = (expression or "").strip()
    if re.fullmatch(r"\w+", text) and text in pins:
        return text, None, None
    terms = MUX_TERM.findall(text)
    rest = MUX_TERM.sub("", text).replace("+", "").strip()
    if len(terms) == 2 and not rest:
        (neg_a, sel_a, in_a), (neg_b, sel_b, in_b) = terms
        if sel_a == sel_b and {neg_a, neg_b} == {"", "!"} and {sel_a, in_a, in_b} <= set(pins):
            scan_data, data = (in_a, in_b) if not neg_a else (in_b, in_a)
            if len({sel_a, scan_data, data}) == 3:
                return data, scan_data, sel_a
    raise InventoryError(f"{where}: next_state {expression!r} is neither one pin nor a scan mux "
                         "(SE*SD)+(!SE*D); no deck for it")


def roles(info):
    """Roles of a cell's pins from its ff group (arcs.CellInfo); a cell without storage has none."""
    where = info.name
    storage = info.storage
    if storage is None:
        return Roles()
    if storage.kind != "ff":
        raise InventoryError(f"{where}: no deck for a {storage.kind} group")
    pins = set(info.pins)
    clock = _one_pin(storage.get("clocked_on"), pins, "clocked_on", where, negated=False)
    data, scan_data, scan_enable = _next_state(storage.get("next_state"), pins, where)
    clear = _one_pin(storage.get("clear"), pins, "clear", where, True) if storage.get("clear") else None
    preset = _one_pin(storage.get("preset"), pins, "preset", where, True) if storage.get("preset") else None
    return Roles(clock, data, scan_data, scan_enable, clear, preset)


# suffix of a setup or hold kind by the constrained pin's role, and of a recovery or removal kind by
# the asynchronous pin's
CAPTURE_SUFFIX = {"data": "", "scan_data": "_scd", "scan_enable": "_sce"}
ASYNC_SUFFIX = {"clear": "", "preset": "_set"}
TABLE_EDGE = {"rise_constraint": "rise", "fall_constraint": "fall"}
PULSES = {("clock", "rise_constraint"): "pulse_clk_high", ("clock", "fall_constraint"): "pulse_clk_low",
          ("clear", "fall_constraint"): "pulse_reset_low", ("preset", "fall_constraint"): "pulse_set_low"}


def delay_deck(arc, cell_roles, info):
    """The delay group that measures a delay arc."""
    related = cell_roles.of(arc.related_pin)
    if arc.timing_type == "rising_edge" and related == "clock":
        if arc.when is None:
            return "clock"
        if cell_roles.scan_enable and arc.when.strip() == cell_roles.scan_enable:
            return "clock_scan"
    elif arc.timing_type in ("clear", "preset") and related in ("clear", "preset") and arc.when is None:
        return "reset" if related == "clear" else "set"
    elif arc.timing_type == "combinational" and arc.timing_sense == "positive_unate" and info.storage is None \
            and arc.when is None:
        # the buffer deck drives a rising input for the rising output
        inputs = [pin for pin, attributes in info.pins.items() if attributes.get("direction") == "input"]
        if len(inputs) == 1:
            return "buffer"
    return None


def check_kind(arc, table, cell_roles):
    """The check kind (checks.py) that measures one table of a timing check or pulse width."""
    if arc.when is not None:
        return None
    role, related = cell_roles.of(arc.pin), cell_roles.of(arc.related_pin)
    edge = TABLE_EDGE.get(table)
    timing_type = arc.timing_type
    if timing_type in ("setup_rising", "hold_rising") and related == "clock" and role in CAPTURE_SUFFIX and edge:
        return f"{timing_type[:-7]}{CAPTURE_SUFFIX[role]}_{edge}"
    if timing_type in ("recovery_rising", "removal_rising") and related == "clock" and role in ASYNC_SUFFIX \
            and edge == "rise":
        return f"{timing_type[:-7]}{ASYNC_SUFFIX[role]}_rise"
    if timing_type == "min_pulse_width" and arc.related_pin == arc.pin:
        return PULSES.get((role, table))
    if timing_type in ("non_seq_setup_rising", "non_seq_hold_rising") and role == "preset" \
            and related == "clear" and edge == "rise":
        return f"{timing_type[:-7]}_rise"
    return None


def inventory(info):
    """{(pin, related_pin, timing_type, when, table): deck} of every table the shipped cell lists: a
    delay group's name for a delay arc, a check kind's name for a check. A table that no deck measures
    fails with the cell and the arc named."""
    cell_roles = roles(info)
    found, unknown = {}, []
    for arc in info.arcs:
        for table in arc.tables:
            if arc.timing_type in DELAY_TYPES:
                deck = delay_deck(arc, cell_roles, info)
            elif arc.kind in ("constraint", "pulse_width"):
                deck = check_kind(arc, table, cell_roles)
            else:
                deck = None
            if deck is None:
                unknown.append(f"{arc} {table}")
            found[arc.key + (table,)] = deck
    if unknown:
        raise InventoryError(f"{info.name}: no deck measures " + "; ".join(unknown))
    return found


def decks_needed(info, groups, kinds, with_checks):
    """The inventory's delay groups and, with_checks, check kinds; any that this project does not build
    for the cell (groups and kinds it does) fail with the cell and the arcs named."""
    found = inventory(info)
    missing = []
    for key, deck in found.items():
        pin, related, timing_type, when, table = key
        is_delay = timing_type in DELAY_TYPES
        if is_delay and deck not in groups or not is_delay and with_checks and deck not in kinds:
            when_text = f" when {when}" if when else ""
            missing.append(f"{pin} {timing_type} {related}{when_text} {table} ({deck})")
    if missing:
        raise InventoryError(f"{info.name}: no deck built for " + "; ".join(missing))
    return found
