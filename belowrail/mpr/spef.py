"""Streaming reader of IEEE 1481 SPEF: one *D_NET at a time, values in SI."""
from dataclasses import dataclass, field
import math
import re
from typing import NamedTuple

from belowrail.units import UnitError, spef_scale

SECTIONS = ("CONN", "CAP", "RES", "INDUC")
UNITS = ("T_UNIT", "C_UNIT", "R_UNIT", "L_UNIT")
# IEEE 1481 unit words
UNIT_WORDS = {"T_UNIT": ("NS", "PS"), "C_UNIT": ("PF", "FF"), "R_UNIT": ("OHM", "KOHM"),
              "L_UNIT": ("HENRY", "MH", "UH")}
HEADER_TEXT = ("SPEF", "DESIGN", "DATE", "VENDOR", "PROGRAM", "VERSION", "DESIGN_FLOW")
# IEEE 1481 header order
HEADER_ORDER = HEADER_TEXT + ("DIVIDER", "DELIMITER", "BUS_DELIMITER", "T_UNIT", "C_UNIT", "R_UNIT",
                              "L_UNIT", "NAME_MAP", "POWER_NETS", "GROUND_NETS", "PORTS", "D_NET")
REQUIRED = ("SPEF", "DESIGN", "T_UNIT", "C_UNIT", "R_UNIT", "L_UNIT")
HEADER_LISTS = ("POWER_NETS", "GROUND_NETS")
DIRECTIONS = ("I", "O", "B")
# attribute: values after it
CONN_ATTRIBUTES = {"*C": 2, "*L": 1, "*S": 2, "*D": 1}
INDEX = re.compile(r"\*\d+")
DIGITS = re.compile(r"[0-9]+")
# what may open a comment or a quoted string
MARKS = re.compile(r'["\\]|/[/*]')
# a quoted string, an escaped character, a comment mark, blanks, or a run of other characters
PIECE = re.compile(r'"[^"]*"?|\\.?|//|/\*|/|\s+|[^"\\/\s]+')
# a partial token after which a comment may open: nothing yet, or a number
NUMBER = re.compile(r"|[-+]?(\d+\.?\d*|\.\d+)([eE][-+]?\d+)?")
ELEMENT_UNIT = {"CAP": "C", "RES": "R", "INDUC": "L"}


class SpefError(ValueError):
    pass


def internal_node(node, net, delimiter=":"):
    """True when node is an internal node of net, net<delimiter>digits.

    As OpenSTA reads SPEF, a name NAME<delimiter>SUFFIX is an instance pin first and an internal node
    only when SUFFIX is all digits, so a net and an instance may share a name."""
    head, mark, tail = node.rpartition(delimiter)
    return bool(mark) and head == net and DIGITS.fullmatch(tail) is not None


def uncommented(text, comment=False):
    """(text with its comments blanked, whether a /* comment is still open at its end).

    comment: a /* comment is open where text begins. As in OpenSTA's SPEF scanner, // ends the line and
    /* runs to the next */ over any number of lines. Either opens where a token may begin, after a
    number or a quoted string; inside a name they are part of it, so u1/*3 and a//b stay names."""
    if not comment and not MARKS.search(text):
        return text, False
    kept = []
    # the token read so far
    current = ""
    position = 0
    while position < len(text):
        if comment:
            end = text.find("*/", position)
            if end < 0:
                return "".join(kept), True
            # a comment separates tokens
            kept.append(" ")
            current = ""
            position = end + 2
            comment = False
            continue
        piece = PIECE.match(text, position).group()
        position += len(piece)
        if piece in ("//", "/*") and NUMBER.fullmatch(current):
            if piece == "//":
                break
            comment = True
            continue
        kept.append(piece)
        current = "" if piece[0] == '"' or piece.isspace() else current + piece
    return "".join(kept), comment


@dataclass(frozen=True)
class Pin:
    name: str
    kind: str          # 'I' instance pin, 'P' port
    direction: str     # 'I', 'O' or 'B'
    net: str
    line: int
    cell: str | None = None   # *D of an instance pin

    @property
    def drives(self):
        """An output pin of a cell, or an input port of the design."""
        return (self.kind, self.direction) in (("I", "O"), ("P", "I"))


class Element(NamedTuple):
    kind: str          # 'CAP', 'RES' or 'INDUC'
    line: int
    first: str
    second: str | None  # None for a grounded capacitor
    value: float       # F, ohm or H


@dataclass
class Section:
    offset: int
    line: int
    count: int = 0
    comment: bool = False   # a /* comment open at offset


@dataclass
class Net:
    name: str
    total_cap: float
    line: int
    sections: dict = field(default_factory=dict)
    end_line: int = 0
    shorts: int = 0    # zero resistors and inductors


class Spef:
    """Header, name map, ports and net index of one SPEF file.

    The index holds each *D_NET's section offsets, never its elements: every line is checked once on
    opening, and a section is read again from its offset, with a file cursor of its own, on demand.

    With keep_going, an error inside a *D_NET leaves that net out of `nets`, records it in `refused`
    {net: 'path:line: message'} and reading resumes after its *END; header errors still raise."""

    def __init__(self, path, keep_going=False):
        self.path = str(path)
        self.keep_going = keep_going
        self.refused = {}
        # {line: 'path:line: message'} of entries read as OpenSTA reads them
        self.warnings = {}
        self.design = None
        self.standard = None
        self.divider = "/"
        self.delimiter = ":"
        self.bus_delimiter = "[]"
        self.factor = {}
        self.name_map = {}
        self.ports = {}
        self.nets = {}
        self._seen = set()
        self._index()

    def error(self, line, message):
        return SpefError(f"{self.path}:{line}: {message}")

    # names

    def resolve(self, token, line):
        """Full name of a node or pin token, *NAME_MAP indices replaced."""
        if token.startswith("*"):
            head, mark, tail = token.partition(self.delimiter)
            if not INDEX.fullmatch(head):
                raise self.error(line, f"name {token!r} is neither a name nor a *NAME_MAP index")
            if head not in self.name_map:
                raise self.error(line, f"{head} is not in *NAME_MAP")
            return self.name_map[head] + mark + tail
        return token

    def owner(self, node, net, pins):
        """True when node belongs to net: one of its *CONN pins or an internal node net<delimiter>digits."""
        return node in pins or internal_node(node, net, self.delimiter)

    # values

    def number(self, token, line):
        try:
            number = float(token)
        except ValueError:
            raise self.error(line, f"{token!r} is not a number") from None
        if not math.isfinite(number):
            raise self.error(line, f"{token!r} is not a finite number")
        return number

    def value(self, token, line, unit):
        """A non-negative number times the header's unit ('T', 'C', 'R' or 'L'), in SI.

        A triplet min:typ:max gives its first value, as OpenSTA reads it."""
        number = self.number(token.split(":", 1)[0] if token.count(":") == 2 else token, line)
        if number < 0:
            raise self.error(line, f"negative value {token}")
        return number * self.factor[unit]

    # reading

    def _lines(self, handle, line, comment=False):
        """(line number, offset, tokens, whether a /* comment is open after it) of each line with
        content, comments removed; comment: a /* comment is open where the handle stands."""
        opened = None
        while True:
            offset = handle.tell()
            raw = handle.readline()
            if not raw:
                if comment:
                    raise self.error(opened or line, "/* comment has no */ before the end of the file")
                return
            line += 1
            if not comment:
                opened = line
            text, comment = uncommented(raw.decode("utf-8", "replace"), comment)
            tokens = text.split()
            if tokens:
                yield line, offset, tokens, comment

    def _open(self):
        try:
            return open(self.path, "rb")
        except OSError as error:
            raise SpefError(f"{self.path}: cannot be read: {error.strerror or error}") from None

    def _refuse(self, name, error):
        """Records a net's error; raises it when reading strictly."""
        if not self.keep_going:
            raise error
        message = str(error)
        self.refused[name] = f"{self.refused[name]}; {message}" if name in self.refused else message
        # a name given twice is refused as a whole
        self.nets.pop(name, None)

    def _net_name(self, tokens, line):
        """Name of the net on a *D_NET line that could not be read, as far as it can be told."""
        if len(tokens) < 2:
            return f"*D_NET at line {line}"
        try:
            return self.resolve(tokens[1], line)
        except SpefError:
            return tokens[1]

    def _index(self):
        with self._open() as handle:
            last = 0
            net = None
            section = None
            pins = set()
            header_list = None
            # a refused net's lines, up to its *END
            skipping = False
            for line, offset, tokens, comment in self._lines(handle, 0):
                last = line
                keyword = tokens[0]
                if skipping:
                    if keyword == "*END" and len(tokens) == 1:
                        skipping = False
                    if keyword != "*D_NET":
                        continue
                    skipping = False
                if header_list is not None:
                    # header list entries
                    if not keyword.startswith("*") or INDEX.fullmatch(keyword):
                        header_list(tokens, line)
                        continue
                    header_list = None
                if keyword == "*D_NET":
                    if net is not None:
                        self._refuse(net.name, self.error(net.line, f"*D_NET {net.name} has no *END (next "
                                                                    f"*D_NET at line {line})"))
                        net = None
                    self._due("D_NET", line)
                    try:
                        net = self._net(tokens, line)
                    except SpefError as error:
                        self._refuse(self._net_name(tokens, line), error)
                        skipping = True
                        continue
                    section, pins = None, set()
                    continue
                if net is None:
                    if keyword == "*END":
                        raise self.error(line, "*END outside a *D_NET")
                    header_list = self._header(tokens, line)
                    continue
                try:
                    section, pins = self._net_line(net, section, pins, tokens, line, comment, handle)
                except SpefError as error:
                    self._refuse(net.name, error)
                    net = None
                    skipping = True
                    continue
                if keyword == "*END":
                    self.nets[net.name] = net
                    net = None
            if net is not None:
                self._refuse(net.name, self.error(net.line, f"*D_NET {net.name} has no *END (the file ends "
                                                            f"at line {last})"))
            if not self._seen:
                raise self._empty(handle)
            self._due("D_NET", last)

    def _empty(self, handle):
        """The error of a file with no SPEF line: empty, or blank lines and comments only."""
        size = handle.tell()
        handle.seek(0)
        lines = sum(1 for _ in handle)
        if size == 0:
            return SpefError(f"{self.path}: the file is empty")
        return SpefError(f"{self.path}: the file is empty: its {lines} lines are blank or comments")

    def _net_line(self, net, section, pins, tokens, line, comment, handle):
        """Checks one line inside a *D_NET; returns the section and the *CONN pin names so far."""
        keyword = tokens[0]
        if keyword == "*END":
            if len(tokens) != 1:
                raise self.error(line, f"*END of *D_NET {net.name} takes nothing after it")
            if "CONN" not in net.sections:
                raise self.error(line, f"*D_NET {net.name} has no *CONN section")
            net.end_line = line
        elif keyword.startswith("*") and keyword[1:] in SECTIONS and len(tokens) == 1:
            name = keyword[1:]
            if any(SECTIONS.index(other) >= SECTIONS.index(name) for other in net.sections):
                raise self.error(line, f"{keyword} out of order or twice in *D_NET {net.name}")
            if name != "CONN" and "CONN" not in net.sections:
                raise self.error(line, f"{keyword} before *CONN: *D_NET {net.name} has no *CONN section")
            section = name
            net.sections[name] = Section(handle.tell(), line, comment=comment)
        elif keyword.startswith("*") and not (section == "CONN" and keyword in ("*I", "*P", "*N")):
            raise self.error(line, f"unknown keyword {keyword} in *D_NET {net.name}")
        elif section is None:
            raise self.error(line, f"{' '.join(tokens)!r} is not a section of a *D_NET")
        elif section == "CONN":
            pin = self._conn(tokens, line, net.name)
            if pin is not None:
                pins.add(pin.name)
            net.sections[section].count += 1
        else:
            element = self._element(section, tokens, line, net.name, pins)
            net.sections[section].count += 1
            if element.value == 0 and section != "CAP":
                net.shorts += 1
        return section, pins

    def _due(self, keyword, line):
        """Refuses a header keyword given twice, or coming where a required one is due."""
        if keyword in self._seen and keyword != "D_NET":
            raise self.error(line, f"*{keyword} is given twice")
        position = HEADER_ORDER.index(keyword)
        missing = [name for name in REQUIRED if HEADER_ORDER.index(name) < position and name not in self._seen]
        if missing:
            raise self.error(line, f"*{keyword} where *{missing[0]} is due: the header has no "
                                   f"{', '.join('*' + name for name in missing)}")
        self._seen.add(keyword)

    def _header(self, tokens, line):
        """Reads one header line; returns the parser of the list that follows, if any."""
        keyword = tokens[0]
        name = keyword[1:] if keyword.startswith("*") else None
        if name in HEADER_ORDER:
            self._due(name, line)
        if name in HEADER_TEXT or name in HEADER_LISTS:
            if len(tokens) < 2:
                raise self.error(line, f"{keyword} has no value")
            if name == "DESIGN":
                self.design = tokens[1].strip('"')
            elif name == "SPEF":
                self.standard = tokens[1].strip('"')
            elif name == "DESIGN_FLOW":
                return self._design_flow_entry
        elif name in ("DIVIDER", "DELIMITER"):
            if len(tokens) != 2 or len(tokens[1]) != 1:
                raise self.error(line, f"{keyword} takes one character")
            setattr(self, name.lower(), tokens[1])
        elif name == "BUS_DELIMITER":
            if len(tokens) not in (2, 3):
                raise self.error(line, "*BUS_DELIMITER takes one or two characters")
            self.bus_delimiter = "".join(tokens[1:])
        elif name in UNITS:
            if len(tokens) != 3 or tokens[2].upper() not in UNIT_WORDS[name]:
                raise self.error(line, f"{keyword} takes a number and one of {', '.join(UNIT_WORDS[name])}")
            try:
                factor = spef_scale(tokens[1], tokens[2])
            except UnitError as error:
                raise self.error(line, str(error)) from None
            if not factor > 0:
                raise self.error(line, f"{keyword} is not positive")
            self.factor[name[0]] = factor
        elif name == "NAME_MAP" and len(tokens) == 1:
            return self._name_map_entry
        elif name == "PORTS" and len(tokens) == 1:
            return self._port_entry
        elif name in ("R_NET", "D_PNET", "R_PNET"):
            raise self.error(line, f"{keyword} is not read: the reduction takes distributed nets (*D_NET) only")
        else:
            raise self.error(line, f"unknown header line {' '.join(tokens)!r}")
        return None

    def _design_flow_entry(self, tokens, line):
        if not tokens[0].startswith('"'):
            raise self.error(line, f"*DESIGN_FLOW entry {' '.join(tokens)!r} is not a quoted string")

    def _name_map_entry(self, tokens, line):
        if len(tokens) != 2 or not INDEX.fullmatch(tokens[0]):
            raise self.error(line, f"*NAME_MAP entry {' '.join(tokens)!r} is not '*INDEX name'")
        if tokens[0] in self.name_map:
            raise self.error(line, f"{tokens[0]} is mapped twice")
        self.name_map[tokens[0]] = tokens[1]

    def _port_entry(self, tokens, line):
        if len(tokens) < 2 or tokens[1] not in DIRECTIONS:
            raise self.error(line, f"*PORTS entry {' '.join(tokens)!r} is not 'port I|O|B ...'")
        self._attributes(tokens[2:], line)
        self.ports[self.resolve(tokens[0], line)] = tokens[1]

    def _attributes(self, tokens, line):
        """Checks *C, *L, *S, *D attributes of a *CONN line; returns the *D cell or None."""
        cell = None
        position = 0
        while position < len(tokens):
            key = tokens[position]
            count = CONN_ATTRIBUTES.get(key)
            values = tokens[position + 1:position + 1 + (count or 0)]
            if count is None or len(values) != count:
                raise self.error(line, f"unknown or short attribute {' '.join(tokens[position:])!r}")
            if key != "*D":
                for value in values:
                    self.number(value, line)
            else:
                cell = values[0]
            position += 1 + count
            # optional *S thresholds
            while key == "*S" and position < len(tokens) and not tokens[position].startswith("*"):
                self.number(tokens[position], line)
                position += 1
        return cell

    def _net(self, tokens, line):
        if len(tokens) not in (3, 5) or (len(tokens) == 5 and tokens[3] != "*V"):
            raise self.error(line, "*D_NET takes a net, its total capacitance and an optional *V confidence")
        name = self.resolve(tokens[1], line)
        if name in self.nets or name in self.refused:
            raise self.error(line, f"net {name} appears twice")
        return Net(name, self.value(tokens[2], line, "C"), line)

    def _conn(self, tokens, line, net):
        kind = tokens[0]
        if kind == "*N":
            if len(tokens) < 2:
                raise self.error(line, "*N takes a node name")
            self._attributes(tokens[2:], line)
            return None
        if kind not in ("*I", "*P") or len(tokens) < 3 or tokens[2] not in DIRECTIONS:
            raise self.error(line, f"*CONN line {' '.join(tokens)!r} is not '*I|*P name I|O|B ...'")
        cell = self._attributes(tokens[3:], line)
        name = self.resolve(tokens[1], line)
        if kind == "*I" and self.delimiter not in name:
            raise self.error(line, f"*I {name} names no instance pin: a *I entry is instance{self.delimiter}pin, "
                                   "and a port goes in *P")
        return Pin(name, kind[1], tokens[2], net, line, cell)

    def _element(self, section, tokens, line, net, pins):
        """Parsed element line; with pins given, each node is checked to belong to net.

        A coupling capacitor whose other node is a *NAME_MAP index that the map lacks is read grounded
        at the net's node, with a warning, as OpenSTA 3.1.0 reads it (Warning 1645)."""
        if not tokens[0].isdigit():
            raise self.error(line, f"{' '.join(tokens)!r} is not an element 'id node [node] value'")
        if section == "CAP" and len(tokens) == 3:
            first, second = self.resolve(tokens[1], line), None
        elif section == "CAP" and len(tokens) == 4 and pins is not None:
            first, second = self._coupling(tokens, line, net, pins)
        elif len(tokens) == 4:
            first, second = self.resolve(tokens[1], line), self.resolve(tokens[2], line)
        else:
            raise self.error(line, f"{' '.join(tokens)!r} is not an element 'id node node value'")
        value = self.value(tokens[-1], line, ELEMENT_UNIT[section])
        if pins is not None:
            first_in = self.owner(first, net, pins)
            second_in = second is None or self.owner(second, net, pins)
            if section == "CAP":
                if not first_in and second_in and second is not None:
                    first, second = second, first
                elif not first_in:
                    raise self.error(line, f"capacitor touches no node of net {net}: unknown node {first}")
            elif not (first_in and second_in):
                unknown = first if not first_in else second
                raise self.error(line, f"unknown node {unknown} in *{section} of net {net}")
            if first == second:
                raise self.error(line, f"element from {first} to itself")
        return Element(section, line, first, second, value)

    def _coupling(self, tokens, line, net, pins):
        """The two nodes of a two-node *CAP; an unmapped index on the far side gives (node, None)."""
        heads = [token.partition(self.delimiter)[0] for token in tokens[1:3]]
        unmapped = [INDEX.fullmatch(head) is not None and head not in self.name_map for head in heads]
        if not any(unmapped):
            return self.resolve(tokens[1], line), self.resolve(tokens[2], line)
        far = unmapped.index(True)
        known = None if all(unmapped) else self.resolve(tokens[2 - far], line)
        if known is None or not self.owner(known, net, pins):
            raise self.error(line, f"{heads[far]} is not in *NAME_MAP")
        self.warnings.setdefault(line, f"{self.path}:{line}: coupling capacitor from {known} to {tokens[1 + far]}: "
                                       f"{heads[far]} is not in *NAME_MAP, so it is read grounded at {known}, as "
                                       "OpenSTA reads it")
        return known, None

    # on demand

    def net(self, name):
        if name not in self.nets:
            raise SpefError(f"{self.path}: no *D_NET {name}")
        return self.nets[name]

    def pins(self, name):
        """The *CONN pins of a net, in file order."""
        net = self.net(name)
        return [pin for pin in self._section(net, "CONN", lambda tokens, line: self._conn(tokens, line, name))
                if pin is not None]

    def elements(self, name, section):
        """Elements of one section of a net, read from the file with a cursor of their own."""
        net = self.net(name)
        pins = {pin.name for pin in self.pins(name)} if section == "CAP" else None
        return self._section(net, section, lambda tokens, line: self._element(section, tokens, line, name, pins))

    def _section(self, net, section, parse):
        place = net.sections.get(section)
        if place is None or place.count == 0:
            return
        with self._open() as handle:
            handle.seek(place.offset)
            remaining = place.count
            for line, _, tokens, _ in self._lines(handle, place.line, place.comment):
                yield parse(tokens, line)
                remaining -= 1
                if remaining == 0:
                    return
