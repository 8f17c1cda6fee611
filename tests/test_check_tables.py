"""Timing-check tables of sg13g2_dfrbp_1 read back from a library we wrote (arcs.check_tables).

The written library refines setup_rising to 7x9 and the CLK min_pulse_width to 6 points, so that each
of these tables names a template of its own shape beside the 4x4 and 4-point ones of the other checks.
"""
import re

import numpy as np
import pytest

from belowrail.char.arcs import LibertyError, check_tables
from belowrail.char.liberty import Table1D, write_library
from belowrail.char.tables import Table, bilinear
from test_liberty_constraints import (CELL, CHECKS, CORNER, GENERATOR, NETLIST, NS, SHIPPED, made_up_model,
                                      model_check, six_digits, sta)
from test_liberty import template_faults

# refined axes: constrained pin (D) and related pin (CLK) transitions, both inside every other table's range
DATA_7 = np.array([0.02, 0.11, 0.27, 0.55, 0.9, 1.5, 2.2]) * NS
CLOCK_9 = np.array([0.025, 0.06, 0.14, 0.3, 0.52, 0.8, 1.2, 1.75, 2.45]) * NS
PULSE_6 = np.array([0.03, 0.2, 0.5, 1.0, 1.7, 2.6]) * NS
SEED = 20240611
SETUP_TEMPLATE = "constrained_transition_7_x_related_transition_9"
HOLD_TEMPLATE = "constrained_transition_4_x_related_transition_4"
PULSE_TEMPLATE = "constrained_transition_6"


def refined_model():
    """made_up_model with setup_rising 7x9 and the CLK pulse widths 6-point; entries random to 9 digits."""
    model = made_up_model()
    rng = np.random.default_rng(SEED)
    setup = model_check(model, "D", "CLK", "setup_rising")
    for name in setup.tables:
        setup.tables[name] = Table(DATA_7, CLOCK_9, rng.uniform(-0.3, 0.6, (7, 9)).round(9) * NS)
    pulse = model_check(model, "CLK", "CLK", "min_pulse_width")
    for name in pulse.tables:
        pulse.tables[name] = Table1D(PULSE_6, np.sort(rng.uniform(0.1, 4.0, 6)).round(9) * NS)
    return model


@pytest.fixture(scope="module")
def written(tmp_path_factory):
    path = tmp_path_factory.mktemp("check_tables") / f"{CORNER.library}.lib"
    model = refined_model()
    write_library(path, CORNER, [model], SHIPPED, GENERATOR)
    return path, model


def rounded(values):
    """SI values as the file holds them: six significant digits in ns, back in SI."""
    return six_digits(values, NS) * NS


def assert_written(back, table):
    assert type(back) is type(table)
    assert np.array_equal(back.index_1, rounded(table.index_1))
    if isinstance(table, Table):
        assert np.array_equal(back.index_2, rounded(table.index_2))
    assert np.array_equal(back.values, rounded(table.values))


def test_every_check_table_reads_back_in_si(written):
    path, model = written
    tables = check_tables(path, CELL)
    assert set(tables) == {(pin, related, timing_type, None, name)
                           for (pin, related, timing_type), names in CHECKS.items() for name in names}
    for (pin, related, timing_type, _, name), back in tables.items():
        assert_written(back, model_check(model, pin, related, timing_type).tables[name])


def test_each_shape_of_check_table_has_its_own_template(written):
    path, _ = written
    assert template_faults(path) == []
    text = path.read_text()
    assert re.findall(r"rise_constraint \((\w+)\)", text) == [PULSE_TEMPLATE, HOLD_TEMPLATE, SETUP_TEMPLATE,
                                                            HOLD_TEMPLATE, HOLD_TEMPLATE]
    assert re.findall(r"lu_table_template \((constrained\w+)\)", text) == [
        "constrained_transition_4", HOLD_TEMPLATE, PULSE_TEMPLATE, SETUP_TEMPLATE]


def test_tables_keep_their_own_indices_beyond_the_template(written):
    path, model = written
    text = path.read_text()
    # the templates state variables only; each table carries its own indices
    assert re.search(rf"lu_table_template \({SETUP_TEMPLATE}\) \{{\s*variable_1 : constrained_pin_transition;\s*"
                     r"variable_2 : related_pin_transition;\s*\}", text)
    assert re.search(rf"lu_table_template \({PULSE_TEMPLATE}\) \{{\s*variable_1 : constrained_pin_transition;\s*\}}",
                     text)
    tables = check_tables(path, CELL)
    setup = tables["D", "CLK", "setup_rising", None, "rise_constraint"]
    assert setup.values.shape == (7, 9)
    assert_written(setup, model_check(model, "D", "CLK", "setup_rising").tables["rise_constraint"])
    pulse = tables["CLK", "CLK", "min_pulse_width", None, "fall_constraint"]
    assert isinstance(pulse, Table1D) and pulse.values.shape == (6,)
    assert_written(pulse, model_check(model, "CLK", "CLK", "min_pulse_width").tables["fall_constraint"])


def edited(tmp_path, written, edit):
    path = tmp_path / "edited.lib"
    path.write_text(edit(written[0].read_text()))
    assert path.read_text() != written[0].read_text()
    return path


def in_table(timing_type, table, edit):
    """An edit of the first `table` group after `timing_type : <timing_type>;`, the rest of the file unchanged."""
    def whole(text):
        start = text.index(f"{table} (", text.index(f"timing_type : {timing_type};"))
        end = text.index("\n        }\n", start)
        return text[:start] + edit(text[start:end]) + text[end:]
    return whole


def with_template_indices(name, lines):
    return lambda text: text.replace(f"  lu_table_template ({name}) {{\n",
                                     f"  lu_table_template ({name}) {{\n" + "".join(f"    {line}\n" for line in lines))


KIT_INDEX = '"0.0186, 0.51636, 1.263, 2.5074"'


def test_a_templates_indices_do_not_override_the_tables_own(tmp_path, written):
    path = edited(tmp_path, written, with_template_indices(
        SETUP_TEMPLATE, [f"index_1 ({KIT_INDEX});", f"index_2 ({KIT_INDEX});"]))
    back = check_tables(path, CELL)["D", "CLK", "setup_rising", None, "rise_constraint"]
    assert_written(back, model_check(written[1], "D", "CLK", "setup_rising").tables["rise_constraint"])


def test_a_table_without_an_index_takes_its_templates(tmp_path, written):
    clock = ", ".join(f"{value:g}" for value in CLOCK_9 / NS)
    edit = in_table("setup_rising", "rise_constraint", lambda table: re.sub(r"\s*index_2 \(.*?\);", "", table))
    path = edited(tmp_path, written, lambda text: with_template_indices(
        SETUP_TEMPLATE, [f'index_2 ("{clock}");'])(edit(text)))
    back = check_tables(path, CELL)["D", "CLK", "setup_rising", None, "rise_constraint"]
    assert_written(back, model_check(written[1], "D", "CLK", "setup_rising").tables["rise_constraint"])


def test_the_templates_variable_order_places_the_axes(tmp_path, written):
    # the same numbers declared related-first: index_1 of the file is then CLK's transition
    head = f"({SETUP_TEMPLATE}) {{\n    variable_1 : "
    path = edited(tmp_path, written, lambda text: text.replace(
        head + "constrained_pin_transition;\n    variable_2 : related_pin_transition;",
        head + "related_pin_transition;\n    variable_2 : constrained_pin_transition;", 1))
    back = check_tables(path, CELL)["D", "CLK", "setup_rising", None, "rise_constraint"]
    table = model_check(written[1], "D", "CLK", "setup_rising").tables["rise_constraint"]
    assert np.array_equal(back.index_1, rounded(table.index_2))
    assert np.array_equal(back.index_2, rounded(table.index_1))
    assert np.array_equal(back.values, rounded(table.values).T)


def test_the_librarys_time_unit_is_used(tmp_path, written):
    path = edited(tmp_path, written, lambda text: text.replace('time_unit : "1ns";', 'time_unit : "1ps";', 1))
    back = check_tables(path, CELL)["CLK", "CLK", "min_pulse_width", None, "rise_constraint"]
    table = model_check(written[1], "CLK", "CLK", "min_pulse_width").tables["rise_constraint"]
    assert np.allclose(back.values, rounded(table.values) / 1000, rtol=1e-12, atol=0)


def test_the_kits_check_tables_read_back():
    tables = check_tables(SHIPPED, CELL)
    assert len(tables) == 9
    setup = tables["D", "CLK", "setup_rising", None, "rise_constraint"]
    assert np.allclose(setup.index_2, np.array([0.0186, 0.51636, 1.263, 2.5074]) * NS, rtol=1e-12, atol=0)
    assert setup.values[0, 3] == pytest.approx(-0.036949 * NS, rel=1e-12)


SETUP_RISE = ("setup_rising", "rise_constraint")
PULSE_RISE = ("min_pulse_width", "rise_constraint")


def drop_last_row(table):
    return re.sub(r', \\\n\s*"[^"]*" \\\n(\s*\);)', r' \\\n\1', table)


# each fault and what the message says after the file, the cell and the check
FAULTS = {
    "no values": (SETUP_RISE, lambda table: re.sub(r"\s*values \(.*?\);", "", table, flags=re.S),
                  "D setup_rising CLK rise_constraint: no values"),
    "a row short": (SETUP_RISE, lambda table: re.sub(r', [^,"]+" \\\n(\s*\);)', r'" \\\n\1', table),
                    r"values of 7 row\(s\) of \[8, 9\] number\(s\) do not fit indices 7x9"),
    "a row missing": (SETUP_RISE, drop_last_row, r"values of 6 row\(s\) of \[9\] number\(s\) do not fit indices 7x9"),
    "1-D values short": (PULSE_RISE, lambda table: re.sub(r', [^,"]+" \\\n(\s*\);)', r'" \\\n\1', table),
                         r"CLK min_pulse_width CLK rise_constraint: values of 1 row\(s\) of \[5\] number\(s\) do not "
                         "fit indices 6"),
    "a non-number": (SETUP_RISE, lambda table: re.sub(r'(values \( \\\n\s*")[^,]+', r"\g<1>0.1x", table),
                     "values is not a list of numbers: 0.1x"),
    "a NaN": (SETUP_RISE, lambda table: re.sub(r'(values \( \\\n\s*")[^,]+', r"\1nan", table),
              "values holds NaN or infinite entries"),
    "an index that is not numbers": (SETUP_RISE, lambda table: table.replace("index_1 (\"0.02,", "index_1 (\"0.02;", 1),
                                     "index_1 is not a list of numbers"),
    "an index out of order": (SETUP_RISE, lambda table: table.replace("0.11, 0.27", "0.27, 0.11", 1),
                              "index_1 is not strictly increasing"),
    "no index_2 anywhere": (SETUP_RISE, lambda table: re.sub(r"\s*index_2 \(.*?\);", "", table),
                            f"neither the table nor template {SETUP_TEMPLATE} has index_2"),
    "index_2 on the 1-D template": (PULSE_RISE, lambda table: table.replace(
        "values (", f"index_2 ({KIT_INDEX});\n          values (", 1),
        rf"index_2 does not fit template {PULSE_TEMPLATE} of 1 variable\(s\)"),
    "index_1 twice": (SETUP_RISE, lambda table: table.replace("values (", "index_1 (\"1, 2\");\n values (", 1),
                      "index_1 is given 2 times"),
}


@pytest.mark.parametrize("fault", FAULTS)
def test_a_garbled_table_is_refused_naming_the_file(tmp_path, written, fault):
    (timing_type, table), edit, message = FAULTS[fault]
    path = edited(tmp_path, written, in_table(timing_type, table, edit))
    with pytest.raises(LibertyError, match=f"^{re.escape(str(path))}: {CELL} .*{message}"):
        check_tables(path, CELL)


# faults outside the cell
LIBRARY_FAULTS = {
    "template not declared": (lambda text: re.sub(rf"  lu_table_template \({HOLD_TEMPLATE}\) \{{.*?\}}\n", "", text,
                                                  count=1, flags=re.S),
                              f"{CELL} D hold_rising CLK rise_constraint: template {HOLD_TEMPLATE} is not declared"),
    "a variable that is not a transition": (
        lambda text: text.replace("variable_2 : related_pin_transition;",
                                  "variable_2 : total_output_net_capacitance;", 1),
        rf"template {HOLD_TEMPLATE} has variables \(constrained_pin_transition, total_output_net_capacitance\)"),
    "a 1-D template on the related pin": (
        lambda text: text.replace(f"({PULSE_TEMPLATE}) {{\n    variable_1 : constrained_pin_transition",
                                  f"({PULSE_TEMPLATE}) {{\n    variable_1 : related_pin_transition", 1),
        rf"template {PULSE_TEMPLATE} has variables \(related_pin_transition\)"),
    "no time_unit": (lambda text: text.replace('  time_unit : "1ns";\n', "", 1), "library header has no time_unit"),
    "a time_unit that is no unit": (lambda text: text.replace('time_unit : "1ns";', 'time_unit : "1nz";', 1),
                                    "time_unit: unit '1nz'"),
}


@pytest.mark.parametrize("fault", LIBRARY_FAULTS)
def test_a_garbled_library_is_refused_naming_the_file(tmp_path, written, fault):
    edit, message = LIBRARY_FAULTS[fault]
    path = edited(tmp_path, written, edit)
    with pytest.raises(LibertyError, match=f"^{re.escape(str(path))}: .*{message}"):
        check_tables(path, CELL)


def test_a_syntax_error_names_file_and_line(tmp_path, written):
    path = edited(tmp_path, written, in_table(*SETUP_RISE, lambda table: table.replace("index_2 (", "index_2 ((", 1)))
    line = next(number for number, text in enumerate(path.read_text().splitlines(), 1) if "index_2 ((" in text)
    with pytest.raises(LibertyError, match=f"^{re.escape(str(path))}: line {line}: liberty-parser fails"):
        check_tables(path, CELL)


def test_a_cell_not_in_the_file_is_named(written):
    path, _ = written
    with pytest.raises(LibertyError, match=f"cell sg13g2_dfrbp_2 is not in {re.escape(str(path))}"):
        check_tables(path, "sg13g2_dfrbp_2")


# OpenSTA at points off the refined grids: (D, CLK) transitions in ns, off-grid in both axes, then in
# the last interval of both axes; CLK port transitions for the pulse widths likewise
SETUP_AT = ((0.4, 0.95), (1.9, 2.1))
PULSE_AT = (1.35, 2.2)
PULSES = (("{0 3}", "rise_constraint"), ("{0 7}", "fall_constraint"))


def test_opensta_interpolates_the_refined_tables_off_the_grid(written, tmp_path):
    path, model = written
    setup = model_check(model, "D", "CLK", "setup_rising").tables
    pulse = model_check(model, "CLK", "CLK", "min_pulse_width").tables
    (tmp_path / "top.v").write_text(NETLIST)
    commands = [f"read_liberty {path}", f"read_verilog {tmp_path / 'top.v'}", "link_design top",
                "create_clock -name c -period 10 [get_ports clk]",
                "set_input_delay 0 -clock c [get_ports {d rst}]"]
    expected = []
    for d, clk in SETUP_AT:
        commands += [f"set_clock_transition {clk} [get_clocks c]", f"set_input_transition {d} [get_ports d]",
                     "report_checks -path_delay max -rise_to u/D -digits 6",
                     "report_checks -path_delay max -fall_to u/D -digits 6"]
        for name in ("rise_constraint", "fall_constraint"):
            table = setup[name]
            file_values = rounded(table.values) / NS
            value = bilinear(rounded(table.index_1) / NS, rounded(table.index_2) / NS, file_values, d, clk)
            # a point off the grid: the value is none of the four neighbours'
            i, j = np.searchsorted(table.index_1 / NS, d), np.searchsorted(table.index_2 / NS, clk)
            assert np.min(np.abs(file_values[i - 1:i + 1, j - 1:j + 1] - value)) > 1e-3
            # a setup time is subtracted from the required time
            expected.append(-value)
    for at in PULSE_AT:
        commands.append(f"set_input_transition {at} [get_ports clk]")
        for waveform, name in PULSES:
            commands += [f"create_clock -name c -period 10 -waveform {waveform} [get_ports clk]",
                         "report_check_types -min_pulse_width -verbose -digits 6"]
            expected.append(np.interp(at, rounded(pulse[name].index_1) / NS, rounded(pulse[name].values) / NS))
    output = sta(tmp_path, commands)
    setups = [float(number) for number in
              re.findall(r"^\s*(-?[\d.]+)\s+-?[\d.]+\s+library setup time", output, re.M)]
    pulses = [float(number) for number in re.findall(r"^\s*([\d.]+)\s+required pulse width", output, re.M)]
    assert len(setups) == 2 * len(SETUP_AT) and len(pulses) == len(PULSES) * len(PULSE_AT), output
    # OpenSTA keeps tables in single precision and prints six decimals
    assert np.allclose(setups + pulses, expected, rtol=0, atol=1e-6), (setups + pulses, expected)
