from collections import Counter
from itertools import count
from pathlib import Path
import re
import shutil
import subprocess

from liberty.parser import parse_liberty
import numpy as np
import pytest

from belowrail.char.arcs import LibertyError, cell_spans, cut_library, plain, read_cell, read_library_group
from belowrail.char.corners import Corner, all_corners, shipped_liberty
from belowrail.char.liberty import (CellModel, TimingModel, quoted, read_conventions, write_library,
                                    written_template, DELAY_TABLES)
from belowrail.char.tables import Table

LOW = Corner("tt_0p60V_m40C", "tt", 0.6, -40)
SHIPPED = shipped_liberty(LOW)
CELL = "sg13g2_dfrbp_1"
GENERATOR = "belowrail char --corner tt_0p60V_m40C"
TRANSITIONS = np.array([0.01, 0.05, 0.2, 0.8, 2.5]) * 1e-9
LOADS = np.array([0.001, 0.004, 0.015, 0.06, 0.15, 0.4]) * 1e-12


def synthetic_model():
    serial = count(1)

    # every entry distinct, seven digits so that writing rounds them
    def table():
        base = next(serial)
        values = base * 0.1 + np.arange(30).reshape(5, 6) * 0.0012345671 + 0.0000001
        return Table(TRANSITIONS, LOADS, values * 1e-9)

    timing = [
        TimingModel("Q", "CLK", "rising_edge", {name: table() for name in DELAY_TABLES}),
        TimingModel("Q", "RESET_B", "clear", {name: table() for name in ("cell_fall", "fall_transition")}),
        TimingModel("Q_N", "CLK", "rising_edge", {name: table() for name in DELAY_TABLES}),
        TimingModel("Q_N", "RESET_B", "preset", {name: table() for name in ("cell_rise", "rise_transition")}),
    ]
    capacitance = {pin: dict(rise_capacitance=(1.1 + k) * 1e-15, fall_capacitance=(1.3 + k) * 1e-15)
                   for k, pin in enumerate(["CLK", "D", "RESET_B"])}
    return CellModel(CELL, capacitance, timing)


def six_digits(values, unit):
    return np.vectorize(lambda value: float(f"{value / unit:.6g}"))(np.asarray(values))


@pytest.fixture(scope="module")
def written(tmp_path_factory):
    path = tmp_path_factory.mktemp("liberty") / f"{LOW.library}.lib"
    model = synthetic_model()
    omitted = write_library(path, LOW, [model], SHIPPED, GENERATOR)
    return path, model, omitted


def test_conventions():
    conventions = read_conventions(SHIPPED)
    assert conventions.units.factor["time"] == pytest.approx(1e-9, rel=1e-6, abs=0)
    assert conventions.units.factor["capacitance"] == pytest.approx(1e-12, rel=1e-6, abs=0)
    assert conventions.delay_threshold == 0.5
    assert conventions.slew_thresholds == (0.2, 0.8)
    assert conventions.slew_derate == 1


def test_header(written):
    path, _, _ = written
    text = path.read_text()
    assert "sg13g2_stdcell_" not in text
    assert GENERATOR in text.splitlines()[0]
    library = parse_liberty(text)
    assert library.args == [LOW.library]
    assert library["nom_voltage"] == 0.6
    assert library["nom_temperature"] == -40
    assert library["default_operating_conditions"] == LOW.name
    conditions = library.get_group("operating_conditions", LOW.name)
    assert (conditions["voltage"], conditions["temperature"]) == (0.6, -40)
    assert library["default_max_transition"] == 2.5
    assert library["default_max_capacitance"] == 0.4
    assert not library.get_groups("wire_load")


def template_faults(path):
    """Where a written library breaks the template rule (R2-15): a table whose index lengths or variables
    are not those its template's name says, a template declared twice, two templates of one shape and
    variables, a template no table names."""
    text = Path(path).read_text()
    library = parse_liberty(text)
    declared, faults = {}, []
    for group in library.get_groups("lu_table_template"):
        name = plain(group.args[0])
        if name in declared:
            faults.append(f"{name} is declared twice")
        declared[name] = tuple(group[f"variable_{n}"] for n in (1, 2, 3) if group[f"variable_{n}"] is not None)
    # the shape a name says: the number after each variable's label
    named = {name: tuple(int(length) for length in re.findall(r"_(\d+)(?=_x_|$)", name)) for name in declared}
    used = set()
    for cell in library.get_groups("cell"):
        for pin in cell.get_groups("pin"):
            for timing in pin.get_groups("timing"):
                for table in timing.groups:
                    name = plain(table.args[0])
                    used.add(name)
                    shape = tuple(len(table.get_array(f"index_{n}")[0]) for n in (1, 2)
                                  if table[f"index_{n}"] is not None)
                    where = f"{plain(cell.args[0])} {plain(pin.args[0])} {table.group_name} ({name})"
                    if name not in declared:
                        faults.append(f"{where}: template not declared")
                    elif named[name] != shape or written_template(declared[name], shape) != name:
                        faults.append(f"{where}: a {shape} table on {declared[name]}")
    pairs = Counter((declared[name], named[name]) for name in declared)
    faults += [f"two templates of {variables} {shape}" for (variables, shape), number in pairs.items() if number > 1]
    faults += [f"{name} is named by no table" for name in sorted(set(declared) - used)]
    return faults


def test_templates_say_the_tables_variables_and_shape(written):
    path, _, _ = written
    assert template_faults(path) == []
    library = parse_liberty(path.read_text())
    assert [plain(group.args[0]) for group in library.get_groups("lu_table_template")] == [
        "input_transition_5_x_output_load_6"]


def test_default_input_pin_cap_is_the_shipped_headers(written):
    path, _, _ = written
    shipped = parse_liberty(shipped_header())["default_input_pin_cap"]
    assert shipped is not None
    assert parse_liberty(path.read_text())["default_input_pin_cap"] == shipped


def test_values_read_back(written):
    path, model, _ = written
    cell = parse_liberty(path.read_text()).get_group("cell", CELL)
    for timing in model.timing:
        group = next(group for group in cell.get_group("pin", timing.pin).get_groups("timing")
                     if plain(group["related_pin"]) == timing.related_pin
                     and group["timing_type"] == timing.timing_type)
        assert {table.group_name for table in group.groups} == set(timing.tables)
        for name, table in timing.tables.items():
            back = group.get_group(name)
            assert np.array_equal(back.get_array("values"), six_digits(table.values, 1e-9))
            assert np.array_equal(back.get_array("index_1")[0], six_digits(table.index_1, 1e-9))
            assert np.array_equal(back.get_array("index_2")[0], six_digits(table.index_2, 1e-12))
    for pin, measured in model.capacitance.items():
        group = cell.get_group("pin", pin)
        for name, value in measured.items():
            assert group[name] == float(f"{value / 1e-12:.6g}")
        assert group["max_transition"] == 2.5


def test_omitted_names_constraints(written):
    _, _, omitted = written
    assert f"{CELL} D setup_rising CLK" in omitted
    assert f"{CELL} D hold_rising CLK" in omitted
    assert f"{CELL} RESET_B recovery_rising CLK" in omitted
    assert f"{CELL} RESET_B removal_rising CLK" in omitted
    assert f"{CELL} CLK min_pulse_width CLK" in omitted
    assert not [line for line in omitted if " rising_edge " in line]


def test_nan_raises(tmp_path):
    model = synthetic_model()
    model.timing[0].tables["cell_rise"].values[2, 3] = np.nan
    with pytest.raises(LibertyError, match="NaN"):
        write_library(tmp_path / "nan.lib", LOW, [model], SHIPPED, GENERATOR)


def test_shape_raises(tmp_path):
    model = synthetic_model()
    model.timing[1].tables["cell_fall"].values = np.ones((5, 5)) * 1e-10
    with pytest.raises(LibertyError, match="do not fit"):
        write_library(tmp_path / "shape.lib", LOW, [model], SHIPPED, GENERATOR)


def test_missing_capacitance_raises(tmp_path):
    model = synthetic_model()
    del model.capacitance["D"]
    with pytest.raises(LibertyError, match="pin D"):
        write_library(tmp_path / "capacitance.lib", LOW, [model], SHIPPED, GENERATOR)


def run_tool(name, arguments):
    binary = shutil.which(name)
    assert binary, f"{name} is not on PATH"
    return subprocess.run([binary, *arguments], capture_output=True, text=True, timeout=120)


def test_opensta_reads(written, tmp_path):
    path, _, _ = written
    script = tmp_path / "read.tcl"
    script.write_text(f"read_liberty {path}\n"
                      f"puts \"cells [llength [get_lib_cells {LOW.library}/*]]\"\n")
    result = run_tool("sta", ["-no_init", "-no_splash", "-exit", str(script)])
    output = result.stdout + result.stderr
    assert result.returncode == 0, output
    assert "cells 1" in output
    assert "Warning" not in output and "Error" not in output, output


def test_yosys_reads(written):
    path, _, _ = written
    result = run_tool("yosys", ["-q", "-p", f"read_liberty -lib {path}"])
    output = result.stdout + result.stderr
    assert result.returncode == 0, output
    assert "warning" not in output.lower() and "error" not in output.lower(), output


# limits from each pin's own tables
BUFFER = "sg13g2_buf_8"


def _tables(names, transitions, loads, level):
    values = level + np.add.outer(np.arange(len(transitions)), np.arange(len(loads))) * 1e-11
    return {name: Table(transitions, loads, values) for name in names}


def buffer_model(transitions, loads):
    timing = [TimingModel("X", "A", "combinational", _tables(DELAY_TABLES, transitions, loads, 1e-10))]
    return CellModel(BUFFER, {"A": dict(rise_capacitance=9e-15, fall_capacitance=9.4e-15)}, timing)


def flop_model(clock, reset, q_loads, q_n_loads):
    """dfrbp model with its own transition index per related pin and load index per output."""
    model = synthetic_model()
    for timing in model.timing:
        transitions = clock if timing.related_pin == "CLK" else reset
        loads = q_loads if timing.pin == "Q" else q_n_loads
        timing.tables = _tables(timing.tables, transitions, loads, 2e-10)
    return model


def pin_limits(path, cell_name):
    cell = parse_liberty(path.read_text()).get_group("cell", cell_name)
    found = {}
    for pin in cell.get_groups("pin"):
        for name in ("max_transition", "max_capacitance", "min_capacitance"):
            if pin[name] is not None:
                found[plain(pin.args[0]), name] = pin[name]
    return found


NS, PF = 1e-9, 1e-12
SHORT = np.array([0.01, 0.1, 1.2]) * NS
LONG = np.array([0.01, 0.1, 0.8, 2.5]) * NS
SMALL = np.array([0.001, 0.05, 0.4]) * PF
LARGE = np.array([0.002, 0.3, 1.6]) * PF


@pytest.mark.parametrize("flop_first", [True, False])
def test_each_cell_gets_its_own_limits_and_the_default_is_the_least(tmp_path, flop_first):
    flop = flop_model(LONG, LONG, SMALL, SMALL)
    buffer = buffer_model(SHORT, LARGE)
    path = tmp_path / "two.lib"
    write_library(path, LOW, [flop, buffer] if flop_first else [buffer, flop], SHIPPED, GENERATOR)
    flop_limits, buffer_limits = pin_limits(path, CELL), pin_limits(path, BUFFER)
    assert buffer_limits == {("X", "max_capacitance"): 1.6, ("X", "min_capacitance"): 0.002,
                             ("A", "max_transition"): 1.2}
    assert flop_limits["Q", "max_capacitance"] == flop_limits["Q_N", "max_capacitance"] == 0.4
    assert flop_limits["CLK", "max_transition"] == 2.5
    library = parse_liberty(path.read_text())
    assert library["default_max_capacitance"] == 0.4
    assert library["default_max_transition"] == 1.2


def test_one_template_per_shape_of_delay_table(tmp_path):
    # flop 4x3, buffer 3x3: two shapes of the one pair of variables
    path = tmp_path / "shapes.lib"
    write_library(path, LOW, [flop_model(LONG, LONG, SMALL, SMALL), buffer_model(SHORT, LARGE)], SHIPPED,
                  GENERATOR)
    assert template_faults(path) == []
    templates = parse_liberty(path.read_text()).get_groups("lu_table_template")
    assert [plain(group.args[0]) for group in templates] == ["input_transition_3_x_output_load_3",
                                                             "input_transition_4_x_output_load_3"]


ROOT = Path(__file__).parent.parent
COMMITTED = sorted(ROOT.glob("lib/**/*.lib"))


@pytest.mark.parametrize("path", COMMITTED, ids=lambda path: str(path.relative_to(ROOT)))
def test_committed_libraries_keep_the_template_rule(path):
    library = parse_liberty(path.read_text())
    corner = all_corners()[library.args[0].removeprefix("sg13g2_belowrail_")]
    shipped = read_library_group(shipped_liberty(corner))["default_input_pin_cap"]
    assert shipped is not None
    assert library["default_input_pin_cap"] == shipped
    assert template_faults(path) == []


# the rule's own faults, each one edit of a library that keeps it
TEMPLATE_FAULTS = {
    "a table of another shape": (
        lambda text: text.replace("cell_rise (input_transition_4_x_output_load_3)",
                                  "cell_rise (input_transition_3_x_output_load_3)", 1),
        r"sg13g2_dfrbp_1 Q cell_rise \(input_transition_3_x_output_load_3\): a \(4, 3\) table"),
    "variables in the other order": (
        lambda text: text.replace("  lu_table_template (input_transition_3_x_output_load_3) {\n"
                                  "    variable_1 : input_net_transition;\n"
                                  "    variable_2 : total_output_net_capacitance;",
                                  "  lu_table_template (input_transition_3_x_output_load_3) {\n"
                                  "    variable_1 : total_output_net_capacitance;\n"
                                  "    variable_2 : input_net_transition;", 1),
        r"sg13g2_buf_8 X cell_rise \(input_transition_3_x_output_load_3\): a \(3, 3\) table on "
        r"\('total_output_net_capacitance', 'input_net_transition'\)"),
    "a template twice": (
        lambda text: text.replace("  lu_table_template (input_transition_3_x_output_load_3) {",
                                  "  lu_table_template (input_transition_3_x_output_load_3) {\n  }\n"
                                  "  lu_table_template (input_transition_3_x_output_load_3) {", 1),
        "input_transition_3_x_output_load_3 is declared twice"),
    "two templates of one shape": (
        lambda text: text.replace("  lu_table_template (input_transition_3_x_output_load_3) {",
                                  "  lu_table_template (transition_3_x_load_3) {\n"
                                  "    variable_1 : input_net_transition;\n"
                                  "    variable_2 : total_output_net_capacitance;\n  }\n"
                                  "  lu_table_template (input_transition_3_x_output_load_3) {", 1),
        r"two templates of \('input_net_transition', 'total_output_net_capacitance'\) \(3, 3\)"),
    "a template no table names": (
        lambda text: text.replace("  lu_table_template (input_transition_3_x_output_load_3) {",
                                  "  lu_table_template (input_transition_2_x_output_load_2) {\n"
                                  "    variable_1 : input_net_transition;\n"
                                  "    variable_2 : total_output_net_capacitance;\n  }\n"
                                  "  lu_table_template (input_transition_3_x_output_load_3) {", 1),
        "input_transition_2_x_output_load_2 is named by no table"),
}


@pytest.mark.parametrize("fault", TEMPLATE_FAULTS)
def test_the_template_rule_finds_each_fault(tmp_path, fault):
    edit, message = TEMPLATE_FAULTS[fault]
    path = tmp_path / "shapes.lib"
    write_library(path, LOW, [flop_model(LONG, LONG, SMALL, SMALL), buffer_model(SHORT, LARGE)], SHIPPED,
                  GENERATOR)
    text = path.read_text()
    path.write_text(edit(text))
    assert path.read_text() != text
    faults = template_faults(path)
    assert any(re.search(message, found) for found in faults), faults


@pytest.mark.parametrize("q_loads, q_n_loads", [(SMALL, LARGE), (LARGE, SMALL)])
def test_each_output_pin_gets_the_last_load_of_its_own_tables(tmp_path, q_loads, q_n_loads):
    path = tmp_path / "outputs.lib"
    write_library(path, LOW, [flop_model(LONG, LONG, q_loads, q_n_loads)], SHIPPED, GENERATOR)
    limits = pin_limits(path, CELL)
    for pin, loads in (("Q", q_loads), ("Q_N", q_n_loads)):
        assert limits[pin, "max_capacitance"] == pytest.approx(loads[-1] / PF, rel=1e-6, abs=0)
        assert limits[pin, "min_capacitance"] == pytest.approx(loads[0] / PF, rel=1e-6, abs=0)


@pytest.mark.parametrize("clock, reset", [(SHORT, LONG), (LONG, SHORT)])
def test_each_input_pin_gets_the_last_transition_of_its_own_tables(tmp_path, clock, reset):
    path = tmp_path / "inputs.lib"
    write_library(path, LOW, [flop_model(clock, reset, SMALL, SMALL)], SHIPPED, GENERATOR)
    limits = pin_limits(path, CELL)
    assert limits["CLK", "max_transition"] == pytest.approx(clock[-1] / NS, rel=1e-6, abs=0)
    assert limits["RESET_B", "max_transition"] == pytest.approx(reset[-1] / NS, rel=1e-6, abs=0)
    # D has no table written yet: the range every table of the cell covers
    assert limits["D", "max_transition"] == 1.2


@pytest.mark.parametrize("clock_loads, reset_loads", [(SMALL, LARGE), (LARGE, SMALL)])
def test_a_pin_with_two_load_ranges_gets_the_one_all_its_tables_cover(tmp_path, clock_loads, reset_loads):
    model = flop_model(LONG, LONG, SMALL, SMALL)
    for timing in model.timing:
        loads = clock_loads if timing.related_pin == "CLK" else reset_loads
        timing.tables = _tables(timing.tables, LONG, loads, 2e-10)
    path = tmp_path / "arcs.lib"
    write_library(path, LOW, [model], SHIPPED, GENERATOR)
    limits = pin_limits(path, CELL)
    assert limits["Q", "max_capacitance"] == 0.4
    assert limits["Q", "min_capacitance"] == 0.002


def test_liberty_booleans_stay_bare():
    assert quoted("true") == "true"
    assert quoted("false") == "false"
    assert quoted("IQ") == '"IQ"'


# unreadable shipped Liberty: the header of the kit file with one fault each
def shipped_header():
    text = SHIPPED.read_text()
    return cut_library(text, cell_spans(text))


def line_of(text, needle):
    return next(number for number, line in enumerate(text.splitlines(), 1) if needle in line)


def test_missing_liberty_file_is_named(tmp_path):
    path = tmp_path / "absent.lib"
    with pytest.raises(LibertyError, match=f"{path} does not exist"):
        read_conventions(path)


@pytest.mark.parametrize("name", ["slew_derate_from_library", "input_threshold_pct_rise", "default_input_pin_cap"])
def test_header_without_a_needed_attribute_is_refused(tmp_path, name):
    text = shipped_header()
    lines = [line for line in text.splitlines(keepends=True) if not line.strip().startswith(name + " ")]
    assert len(lines) == len(text.splitlines()) - 1
    path = tmp_path / f"no_{name}.lib"
    path.write_text("".join(lines))
    with pytest.raises(LibertyError, match=f"{path}: library header has no numeric {name}"):
        read_conventions(path)


@pytest.mark.parametrize("needle, garbled", [('time_unit : "1ns";', 'time_unit "1ns";'),
                                             ("in_place_swap_mode :", "in_place_swap_mode @@ :")])
def test_garbled_header_names_file_and_line(tmp_path, needle, garbled):
    text = shipped_header()
    assert text.count(needle) == 1
    path = tmp_path / "garbled.lib"
    path.write_text(text.replace(needle, garbled))
    with pytest.raises(LibertyError, match=f"{path}: line {line_of(text, needle)}: liberty-parser fails"):
        read_conventions(path)


def test_garbled_cell_names_the_line_of_the_whole_file(tmp_path):
    # the parser sees the header and one cell; the line must still be the file's
    lines = SHIPPED.read_text().splitlines(keepends=True)
    start = line_of("".join(lines), "cell (sg13g2_buf_8)")
    number = next(number for number in range(start, len(lines)) if 'direction : "output"' in lines[number - 1])
    lines[number - 1] = lines[number - 1].replace(" : ", " ")
    path = tmp_path / "garbled_cell.lib"
    path.write_text("".join(lines))
    with pytest.raises(LibertyError, match=f"{path}: line {number}: liberty-parser fails"):
        read_cell(path, "sg13g2_buf_8")


def test_unclosed_library_group_names_its_line(tmp_path):
    text = shipped_header()
    path = tmp_path / "truncated.lib"
    path.write_text(text[:text.rindex("}")])
    with pytest.raises(LibertyError, match=rf"{path}: line {line_of(text, 'library (')}: '{{' is never closed"):
        read_conventions(path)


def test_a_byte_that_is_not_text_names_file_and_line(tmp_path):
    text = shipped_header()
    needle = "in_place_swap_mode : match_footprint;"
    data = text.encode().replace(needle.encode(), b"in_place_swap_mode : \xff\xfe;")
    path = tmp_path / "bytes.lib"
    path.write_bytes(data)
    with pytest.raises(LibertyError, match=f"{path}: line {line_of(text, needle)}: byte 0xff is not UTF-8 text"):
        read_conventions(path)
