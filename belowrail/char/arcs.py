"""Arc inventory of a shipped cell: the timing groups of its pins, read with liberty-parser.

An arc is one Liberty timing group; without timing_type it is combinational, as the reference says.
check_tables reads a cell's timing-check tables back in SI, as the Liberty reference defines them: a
table's own index_n overrides its template's, and the template's variable_n names index_n.
"""
from dataclasses import dataclass, field
from functools import lru_cache
from pathlib import Path
import re

import numpy as np
from liberty.parser import ExceptionWithLineNum, parse_liberty
from liberty.types import EscapedString

from belowrail.char.tables import Table, Table1D
from belowrail.units import LibertyUnits, UnitError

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

CONSTRAINED, RELATED = "constrained_pin_transition", "related_pin_transition"
# variables a check table may be read on, as (index_1, index_2) of the table returned
CHECK_VARIABLES = ((CONSTRAINED,), (CONSTRAINED, RELATED), (RELATED, CONSTRAINED))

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


def cell_group(library, path, cell_name):
    cells = library.get_groups("cell", cell_name)
    if len(cells) != 1:
        raise LibertyError(f"cell {cell_name} is not in {path}")
    return cells[0]


def _pin_name(pin, path, cell_name):
    name = plain(pin.args[0]) if pin.args else None
    if name is None:
        raise LibertyError(f"{path}: {cell_name} has a pin group without a name")
    return name


def timing_groups(cell, path, cell_name):
    """(arc, timing group) of every timing group of the cell's pins, in file order."""
    return [(_arc(_pin_name(pin, path, cell_name), timing, path, cell_name), timing)
            for pin in cell.get_groups("pin") for timing in pin.get_groups("timing")]


def template_name(table):
    """The template a table group names, None where it names none."""
    return (plain(table.args[0]) or str(table.args[0])) if table.args else None


def declared_templates(library, kind="lu_table_template"):
    """{name: group} of the library's templates of one kind."""
    return {template_name(group): group for group in library.get_groups(kind) if group.args}


def template_variables(template):
    """(variable_1, variable_2, variable_3) of a template group, as far as it declares them."""
    values = (template.get(f"variable_{n}") for n in (1, 2, 3))
    return tuple(plain(value) or str(value) for value in values if value is not None)


DELAY_TABLES = ("cell_rise", "rise_transition", "cell_fall", "fall_transition")


def _only(group, name, where):
    """The one value of attribute name in group, None where it is missing."""
    values = group.get_attributes(name)
    if len(values) > 1:
        raise LibertyError(f"{where}: {name} is given {len(values)} times")
    return values[0] if values else None


def _numbers(text, name, where):
    try:
        numbers = [float(number) for number in text.strip('"').split(",")]
    except ValueError:
        raise LibertyError(f"{where}: {name} is not a list of numbers: {text}") from None
    if not all(np.isfinite(numbers)):
        raise LibertyError(f"{where}: {name} holds NaN or infinite entries: {text}")
    return numbers


def _index(group, name, where):
    """One index vector of a table or template group, or None where the group has none."""
    value = _only(group, name, where)
    if value is None:
        return None
    part = value[0] if isinstance(value, list) and len(value) == 1 else value
    text = plain(part) if plain(part) is not None else str(part)
    index = _numbers(text, name, where)
    if any(later <= earlier for earlier, later in zip(index, index[1:])):
        raise LibertyError(f"{where}: {name} is not strictly increasing: {text}")
    return index


def _rows(group, where):
    """Rows of a table's values attribute: one per quoted string, as numbers."""
    value = _only(group, "values", where)
    if value is None:
        raise LibertyError(f"{where}: no values")
    parts = value if isinstance(value, list) else [value]
    return [_numbers(plain(part) if plain(part) is not None else str(part), "values", where) for part in parts]


def load_index(path, cell_name):
    """Output load index (index_2) of a cell's delay tables, in the file's units.

    A table without its own index_2 takes its template's, as the Liberty reference says. Every delay
    table of the cell must give the same index, since one deck loads all its outputs alike.
    """
    path = Path(path)
    library = read_library_group(path, cell_name)
    declared = declared_templates(library)
    found = {}
    for arc, timing in timing_groups(cell_group(library, path, cell_name), path, cell_name):
        for table in timing.groups:
            if table.group_name not in DELAY_TABLES:
                continue
            label = f"{arc} {table.group_name}"
            index = _index(table, "index_2", f"{path}: {cell_name} {label}")
            if index is None:
                template = template_name(table)
                if template not in declared:
                    raise LibertyError(f"{path}: {cell_name} {label} has no index_2 and no template")
                index = _index(declared[template], "index_2", f"{path}: template {template}")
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
    cell = cell_group(library, path, cell_name)
    area = cell.get("area")
    if not isinstance(area, (int, float)):
        raise LibertyError(f"{path}: {cell_name} has no numeric area")
    pins = {_pin_name(pin, path, cell_name): _text_attributes(pin) for pin in cell.get_groups("pin")}
    arcs = [arc for arc, _ in timing_groups(cell, path, cell_name)]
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


def _time_units(library, path):
    value = _only(library, "time_unit", f"{path}: library header")
    text = plain(value) if value is not None else None
    if text is None:
        raise LibertyError(f"{path}: library header has no time_unit")
    try:
        return LibertyUnits(time=text)
    except UnitError as error:
        raise LibertyError(f"{path}: time_unit: {error}") from None


def _check_table(table, where, declared, units):
    """One check table in SI: Table on (constrained, related) transition, or Table1D on the constrained."""
    name = template_name(table)
    # ocv_sigma_* tables name an ocv_table_template, the others an lu_table_template
    kind = "ocv_table_template" if table.group_name.startswith("ocv_") else "lu_table_template"
    template = declared[kind].get(name)
    if template is None:
        raise LibertyError(f"{where}: template {name} is not declared as an {kind}")
    variables = template_variables(template)
    if variables not in CHECK_VARIABLES:
        raise LibertyError(f"{where}: template {name} has variables ({', '.join(variables)}); a check table "
                           f"is read on {CONSTRAINED} and {RELATED}, or on {CONSTRAINED} alone")
    indices = []
    for n in range(1, len(variables) + 1):
        label = f"index_{n}"
        index = _index(table, label, where)
        if index is None:
            index = _index(template, label, f"{where}: template {name}")
        if index is None:
            raise LibertyError(f"{where}: neither the table nor template {name} has {label}")
        indices.append(np.array(index))
    for n in range(len(variables) + 1, 4):
        if _only(table, f"index_{n}", where) is not None:
            raise LibertyError(f"{where}: index_{n} does not fit template {name} of {len(variables)} variable(s)")
    rows = _rows(table, where)
    shape = tuple(len(index) for index in indices)
    # a 1-D table is one row, as the Liberty reference writes it
    fits = ([len(row) for row in rows] == [shape[0]] if len(shape) == 1
            else [len(row) for row in rows] == [shape[1]] * shape[0])
    if not fits:
        raise LibertyError(f"{where}: values of {len(rows)} row(s) of {sorted({len(row) for row in rows})} "
                           f"number(s) do not fit indices {'x'.join(map(str, shape))}")
    indices = [units.to_si("time", index) for index in indices]
    values = units.to_si("time", np.array(rows))
    if len(shape) == 1:
        return Table1D(indices[0], values[0])
    if variables == (RELATED, CONSTRAINED):
        return Table(indices[1], indices[0], values.T)
    return Table(indices[0], indices[1], values)


def check_tables(path, cell_name):
    """{(pin, related_pin, timing_type, when, table name): table} of every timing check of a cell, in SI.

    A check (setup_, hold_, recovery_, removal_, ..., min_pulse_width) table is a Table with index_1
    the constrained pin's transition and index_2 the related pin's, whichever order its template
    declares them in, or a Table1D on the constrained pin's transition; times are converted from the
    library's time_unit. Where a table gives no index_n, its template's index_n stands in.
    """
    path = Path(path)
    library = read_library_group(path, cell_name)
    cell = cell_group(library, path, cell_name)
    units = _time_units(library, path)
    declared = {kind: declared_templates(library, kind) for kind in ("lu_table_template", "ocv_table_template")}
    found = {}
    for arc, timing in timing_groups(cell, path, cell_name):
        if arc.kind not in ("constraint", "pulse_width"):
            continue
        where = f"{path}: {cell_name} {arc}"
        if not arc.tables:
            raise LibertyError(f"{where}: the timing check has no table")
        for table in timing.groups:
            if table.group_name not in arc.tables:
                continue
            key = (*arc.key, table.group_name)
            if key in found:
                raise LibertyError(f"{where}: {table.group_name} is given twice")
            found[key] = _check_table(table, f"{where} {table.group_name}", declared, units)
    return found
