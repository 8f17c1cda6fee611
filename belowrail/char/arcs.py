"""Arc inventory of a shipped cell: the timing groups of its pins, read with liberty-parser.

An arc is one Liberty timing group; without timing_type it is combinational, as the reference says.
"""
from dataclasses import dataclass, field
from functools import lru_cache
from pathlib import Path
import re

import numpy as np
from liberty.parser import ExceptionWithLineNum, parse_liberty
from liberty.types import EscapedString

DELAY_TYPES = {
    "combinational", "combinational_rise", "combinational_fall",
    "rising_edge", "falling_edge", "preset", "clear",
    "three_state_enable", "three_state_disable",
    "three_state_enable_rise", "three_state_enable_fall",
    "three_state_disable_rise", "three_state_disable_fall",
}
CONSTRAINT_PREFIXES = ("setup_", "hold_", "recovery_", "removal_", "skew_", "non_seq_", "nochange_")
STORAGE_GROUPS = ("ff", "latch", "ff_bank", "latch_bank", "statetable")
TABLE_GROUPS = {
    "cell_rise", "cell_fall", "rise_transition", "fall_transition",
    "rise_constraint", "fall_constraint",
    "ocv_sigma_cell_rise", "ocv_sigma_cell_fall",
    "ocv_sigma_rise_transition", "ocv_sigma_fall_transition",
    "ocv_sigma_rise_constraint", "ocv_sigma_fall_constraint",
}

# braces outside comments and strings
LEXEME = re.compile(r'/\*.*?\*/|"(?:[^"\\]|\\.)*"|[{}]', re.S)
CELL_HEAD = re.compile(r'(?<![\w])cell\s*\(\s*"?([^"\s)]+)"?\s*\)\s*$')


class LibertyError(ValueError):
    pass


@dataclass(frozen=True)
class Arc:
    pin: str
    related_pin: str
    timing_type: str
    timing_sense: str | None
    when: str | None
    tables: tuple[str, ...]
    sdf_edges: str | None = None
    sdf_cond: str | None = None

    @property
    def kind(self):
        if self.timing_type in DELAY_TYPES:
            return "delay"
        if self.timing_type.startswith(CONSTRAINT_PREFIXES):
            return "constraint"
        if self.timing_type == "min_pulse_width":
            return "pulse_width"
        return "other"

    @property
    def key(self):
        return (self.pin, self.related_pin, self.timing_type, self.when)

    def __str__(self):
        text = f"{self.pin} {self.timing_type} {self.related_pin}"
        return f"{text} when {self.when}" if self.when else text


@dataclass(frozen=True)
class LibertyGroup:
    """A non-numeric group (ff, latch, statetable, test_cell) kept to be written back unchanged."""
    kind: str
    args: tuple[str, ...]
    attributes: tuple[tuple[str, str], ...]
    groups: tuple["LibertyGroup", ...] = ()

    def get(self, name, default=None):
        return next((value for key, value in self.attributes if key == name), default)


@dataclass(frozen=True)
class CellInfo:
    name: str
    area: float
    pins: dict[str, dict[str, str]]
    arcs: tuple[Arc, ...]
    storage: LibertyGroup | None
    attributes: dict[str, str] = field(default_factory=dict)
    test_cell: LibertyGroup | None = None
    source: Path | None = None

    def direction(self, pin):
        return self.pins[pin].get("direction")


def delay_arcs(cell):
    return tuple(arc for arc in cell.arcs if arc.kind == "delay")


def constraint_arcs(cell):
    return tuple(arc for arc in cell.arcs if arc.kind == "constraint")


def plain(value):
    """Attribute value as text without quotes; None for numbers and lists."""
    if isinstance(value, EscapedString):
        return value.value
    if isinstance(value, str):
        return value
    return None


def _file_key(path):
    path = Path(path).resolve()
    if not path.is_file():
        raise LibertyError(f"Liberty file {path} does not exist")
    status = path.stat()
    return str(path), status.st_mtime_ns, status.st_size


def _line(text, offset):
    return text.count("\n", 0, offset) + 1


def cell_spans(text):
    """(name, start, end) of every library-level cell group, by brace matching."""
    spans, opened, cell_start, cell_name = [], [], None, None
    for lexeme in LEXEME.finditer(text):
        brace = lexeme.group()
        if brace == "{":
            if len(opened) == 1:
                head = CELL_HEAD.search(text, max(0, lexeme.start() - 400), lexeme.start())
                if head:
                    cell_start, cell_name = head.start(), head.group(1)
            opened.append(lexeme.start())
        elif brace == "}":
            if not opened:
                raise LibertyError(f"line {_line(text, lexeme.start())}: unbalanced '}}'")
            opened.pop()
            if len(opened) == 1 and cell_start is not None:
                spans.append((cell_name, cell_start, lexeme.end()))
                cell_start = None
    if opened:
        raise LibertyError(f"line {_line(text, opened[-1])}: '{{' is never closed")
    return spans


def cut_library(text, spans, keep_cell=None):
    """Library text with every cell group removed except keep_cell."""
    return "".join(text[start:end] for start, end, _ in _kept_pieces(text, spans, keep_cell))


def _kept_pieces(text, spans, keep_cell):
    """(start, end, offset in the cut text) of each piece of text that cut_library keeps."""
    pieces, start, length = [], 0, 0
    for name, cell_start, cell_end in spans:
        end = cell_end if name == keep_cell else cell_start
        pieces.append((start, end, length))
        length += end - start
        start = cell_end
    pieces.append((start, len(text), length))
    return pieces


def _file_line(text, spans, keep_cell, cut_line):
    """Line of the whole text that holds line cut_line of the cut text, both counted from 1."""
    cut = cut_library(text, spans, keep_cell)
    offset = 0
    for _ in range(cut_line - 1):
        found = cut.find("\n", offset)
        if found < 0:
            break
        offset = found + 1
    for start, end, at in _kept_pieces(text, spans, keep_cell):
        if at <= offset < at + (end - start) or end == len(text):
            return _line(text, start + offset - at)


@lru_cache(maxsize=8)
def _scan(file_key):
    data = Path(file_key[0]).read_bytes()
    try:
        text = data.decode()
    except UnicodeDecodeError as error:
        line = data.count(b"\n", 0, error.start) + 1
        raise LibertyError(f"{file_key[0]}: line {line}: byte {data[error.start]:#04x} is not UTF-8 text") from None
    try:
        return text, tuple(cell_spans(text))
    except LibertyError as error:
        raise LibertyError(f"{file_key[0]}: {error}") from error


# liberty-parser needs 2.6 s for the whole 1.7 MB kit file, 0.2 s for header and one cell
@lru_cache(maxsize=256)
def _parse_cut(file_key, cell_name):
    path = Path(file_key[0])
    text, spans = _scan(file_key)
    if cell_name is not None and cell_name not in {span[0] for span in spans}:
        raise LibertyError(f"cell {cell_name} is not in {path}")
    try:
        return parse_liberty(cut_library(text, spans, cell_name))
    except ExceptionWithLineNum as error:
        # the parser counts lines from 0 in the cut text
        line = _file_line(text, spans, cell_name, error.line_num + 1)
        raise LibertyError(f"{path}: line {line}: liberty-parser fails: {error.e!r}") from error
    except Exception as error:
        raise LibertyError(f"{path}: liberty-parser fails: {error}") from error


def read_library_group(path, cell_name=None):
    """The library group of path with its header and at most the one cell; cached per (file, cell)."""
    return _parse_cut(_file_key(path), cell_name)


def _group(group):
    attributes = []
    for attribute in group.attributes:
        value = plain(attribute.value)
        if value is None:
            value = str(attribute.value)
        attributes.append((attribute.name, value))
    args = tuple(plain(arg) if plain(arg) is not None else str(arg) for arg in group.args)
    return LibertyGroup(group.group_name, args, tuple(attributes),
                        tuple(_group(child) for child in group.groups))


def _text_attributes(group):
    found = {}
    for attribute in group.attributes:
        value = plain(attribute.value)
        if value is not None:
            found[attribute.name] = value
    return found


def _arc(pin_name, timing, path, cell_name):
    attributes = _text_attributes(timing)
    if "related_pin" not in attributes:
        raise LibertyError(f"{path}: {cell_name} pin {pin_name} has a timing group without related_pin")
    return Arc(
        pin=pin_name,
        related_pin=attributes["related_pin"],
        timing_type=attributes.get("timing_type", "combinational"),
        timing_sense=attributes.get("timing_sense"),
        when=attributes.get("when"),
        tables=tuple(child.group_name for child in timing.groups if child.group_name in TABLE_GROUPS),
        sdf_edges=attributes.get("sdf_edges"),
        sdf_cond=attributes.get("sdf_cond"),
    )


DELAY_TABLES = ("cell_rise", "rise_transition", "cell_fall", "fall_transition")


def _index(group, name, where):
    """One index vector of a table or template group, or None where the group has none."""
    value = group.get(name)
    if value is None:
        return None
    part = value[0] if isinstance(value, list) and len(value) == 1 else value
    text = plain(part) if plain(part) is not None else str(part)
    try:
        index = [float(number) for number in text.strip('"').split(",")]
    except ValueError:
        raise LibertyError(f"{where}: {name} is not a list of numbers: {text}") from None
    if any(later <= earlier for earlier, later in zip(index, index[1:])):
        raise LibertyError(f"{where}: {name} is not strictly increasing: {text}")
    return index


def load_index(path, cell_name):
    """Output load index (index_2) of a cell's delay tables, in the file's units.

    A table without its own index_2 takes its template's, as the Liberty reference says. Every delay
    table of the cell must give the same index, since one deck loads all its outputs alike.
    """
    path = Path(path)
    library = read_library_group(path, cell_name)
    templates = {plain(group.args[0]) or str(group.args[0]): group
                 for group in library.get_groups("lu_table_template") if group.args}
    cells = library.get_groups("cell", cell_name)
    if len(cells) != 1:
        raise LibertyError(f"cell {cell_name} is not in {path}")
    found = {}
    for pin in cells[0].get_groups("pin"):
        for timing in pin.get_groups("timing"):
            arc = _arc(plain(pin.args[0]), timing, path, cell_name)
            for table in timing.groups:
                if table.group_name not in DELAY_TABLES:
                    continue
                label = f"{arc} {table.group_name}"
                index = _index(table, "index_2", f"{path}: {cell_name} {label}")
                if index is None:
                    template = (plain(table.args[0]) or str(table.args[0])) if table.args else None
                    if template not in templates:
                        raise LibertyError(f"{path}: {cell_name} {label} has no index_2 and no template")
                    index = _index(templates[template], "index_2", f"{path}: template {template}")
                    if index is None:
                        raise LibertyError(f"{path}: {cell_name} {label}: neither the table nor "
                                           f"template {template} has index_2")
                found[label] = tuple(index)
    if not found:
        raise LibertyError(f"{path}: {cell_name} has no delay table")
    (first, index), *rest = found.items()
    for label, other in rest:
        if other != index:
            raise LibertyError(f"{path}: {cell_name} delay tables differ in index_2: {first} {list(index)}, "
                               f"{label} {list(other)}")
    return np.array(index)


def read_cell(path, cell_name):
    path = Path(path)
    library = read_library_group(path, cell_name)
    cells = library.get_groups("cell", cell_name)
    if len(cells) != 1:
        raise LibertyError(f"cell {cell_name} is not in {path}")
    cell = cells[0]
    area = cell.get("area")
    if not isinstance(area, (int, float)):
        raise LibertyError(f"{path}: {cell_name} has no numeric area")
    pins, arcs = {}, []
    for pin in cell.get_groups("pin"):
        pin_name = plain(pin.args[0]) if pin.args else None
        if pin_name is None:
            raise LibertyError(f"{path}: {cell_name} has a pin group without a name")
        pins[pin_name] = _text_attributes(pin)
        arcs.extend(_arc(pin_name, timing, path, cell_name) for timing in pin.get_groups("timing"))
    storage = [group for group in cell.groups if group.group_name in STORAGE_GROUPS]
    if len(storage) > 1:
        raise LibertyError(f"{path}: {cell_name} has {len(storage)} storage groups; one is supported")
    test_cells = cell.get_groups("test_cell")
    return CellInfo(
        name=cell_name,
        area=float(area),
        pins=pins,
        arcs=tuple(arcs),
        storage=_group(storage[0]) if storage else None,
        attributes=_text_attributes(cell),
        test_cell=_group(test_cells[0]) if test_cells else None,
        source=path,
    )
