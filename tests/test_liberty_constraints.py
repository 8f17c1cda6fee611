"""Timing checks of sg13g2_dfrbp_1 written as the shipped cell writes them."""
from itertools import count
import re
import shutil
import subprocess

from liberty.parser import parse_liberty
import numpy as np
import pytest

from belowrail.char.arcs import LibertyError, cell_spans, cut_library, plain
from belowrail.char.corners import KIT_CORNERS, shipped_liberty
from belowrail.char.liberty import CellModel, Table1D, TimingModel, write_library, DELAY_TABLES
from belowrail.char.tables import Table
from test_liberty import template_faults

CORNER = KIT_CORNERS["typ_1p20V_25C"]
SHIPPED = shipped_liberty(CORNER)
CELL = "sg13g2_dfrbp_1"
GENERATOR = "belowrail char --corner typ_1p20V_25C"
NS, PF = 1e-9, 1e-12
TRANSITIONS = np.array([0.015, 0.07, 0.3, 1.1, 2.7]) * NS
LOADS = np.array([0.002, 0.01, 0.05, 0.12, 0.35]) * PF
# constrained pin's transition (index_1) and related pin's (index_2), unlike each other and the kit's
DATA = np.array([0.02, 0.35, 1.05, 2.2]) * NS
CLOCK = np.array([0.025, 0.4, 1.2, 2.45]) * NS
# one point in common with CLOCK, so that OpenSTA reads both at one CLK transition without interpolating
PULSE = np.array([0.03, 0.5, 1.2, 2.6]) * NS
# (pin, related pin, timing type): tables, as the shipped cell lists them
CHECKS = {
    ("D", "CLK", "setup_rising"): ("rise_constraint", "fall_constraint"),
    ("D", "CLK", "hold_rising"): ("rise_constraint", "fall_constraint"),
    ("RESET_B", "CLK", "recovery_rising"): ("rise_constraint",),
    ("RESET_B", "CLK", "removal_rising"): ("rise_constraint",),
    ("CLK", "CLK", "min_pulse_width"): ("rise_constraint", "fall_constraint"),
    ("RESET_B", "RESET_B", "min_pulse_width"): ("fall_constraint",),
}


def made_up_model():
    """dfrbp_1 with every entry of every table distinct, seven digits so that writing rounds them."""
    serial = count(1)

    def entries(shape, sign=1):
        base = next(serial)
        return sign * (base * 0.1 + np.arange(np.prod(shape)).reshape(shape) * 0.0012345671 + 0.0000001) * NS

    def delay():
        return Table(TRANSITIONS, LOADS, entries((5, 5)))

    def check(timing_type):
        if timing_type == "min_pulse_width":
            return Table1D(PULSE, entries((4,)))
        # setup of this flop is negative at short transitions in many kits; any sign is legal
        return Table(DATA, CLOCK, entries((4, 4), -1 if timing_type == "setup_rising" else 1))

    timing = [
        TimingModel("Q", "CLK", "rising_edge", {name: delay() for name in DELAY_TABLES}),
        TimingModel("Q", "RESET_B", "clear", {name: delay() for name in ("cell_fall", "fall_transition")}),
        TimingModel("Q_N", "CLK", "rising_edge", {name: delay() for name in DELAY_TABLES}),
        TimingModel("Q_N", "RESET_B", "preset", {name: delay() for name in ("cell_rise", "rise_transition")}),
    ]
    timing += [TimingModel(pin, related, timing_type, {name: check(timing_type) for name in tables})
               for (pin, related, timing_type), tables in CHECKS.items()]
    capacitance = {pin: dict(rise_capacitance=(1.7 + k) * 1e-15, fall_capacitance=(1.9 + k) * 1e-15)
                   for k, pin in enumerate(["CLK", "D", "RESET_B"])}
    return CellModel(CELL, capacitance, timing)


def model_check(model, pin, related, timing_type):
    return next(timing for timing in model.timing
                if (timing.pin, timing.related_pin, timing.timing_type) == (pin, related, timing_type))


def six_digits(values, unit):
    return np.vectorize(lambda value: float(f"{value / unit:.6g}"))(np.asarray(values))


@pytest.fixture(scope="module")
def written(tmp_path_factory):
    path = tmp_path_factory.mktemp("constraints") / f"{CORNER.library}.lib"
    model = made_up_model()
    omitted = write_library(path, CORNER, [model], SHIPPED, GENERATOR)
    return path, model, omitted


def timing_group(cell, pin, related, timing_type):
    groups = [group for group in cell.get_group("pin", pin).get_groups("timing")
              if plain(group["related_pin"]) == related and group["timing_type"] == timing_type]
    assert len(groups) == 1, (pin, related, timing_type)
    return groups[0]


def shipped_cell():
    text = SHIPPED.read_text()
    return parse_liberty(cut_library(text, cell_spans(text), CELL))


def variables_of(library):
    """{template: (variable_1, ...)} of a library's lu_table_templates."""
    return {plain(group.args[0]): tuple(group[f"variable_{n}"] for n in (1, 2) if group[f"variable_{n}"] is not None)
            for group in library.get_groups("lu_table_template")}


def test_groups_sit_where_the_shipped_cell_puts_them(written):
    path, _, _ = written
    ours, kit = parse_liberty(path.read_text()), shipped_cell()
    our_variables, kit_variables = variables_of(ours), variables_of(kit)
    for (pin, related, timing_type), tables in CHECKS.items():
        mine = timing_group(ours.get_group("cell", CELL), pin, related, timing_type)
        theirs = timing_group(kit.get_group("cell", CELL), pin, related, timing_type)
        assert [table.group_name for table in mine.groups] == list(tables)
        assert [table.group_name for table in theirs.groups] == list(tables)
        # same attributes, template variables and table dimensions; numbers are ours
        assert ({attribute.name: str(attribute.value) for attribute in mine.attributes}
                == {attribute.name: str(attribute.value) for attribute in theirs.attributes})
        for name in tables:
            assert (our_variables[plain(mine.get_group(name).args[0])]
                    == kit_variables[plain(theirs.get_group(name).args[0])])
            assert ([attribute.name for attribute in mine.get_group(name).attributes]
                    == [attribute.name for attribute in theirs.get_group(name).attributes])


def test_templates_are_declared_once_with_the_shipped_variables(written):
    path, _, _ = written
    assert template_faults(path) == []
    assert variables_of(parse_liberty(path.read_text())) == {
        "constrained_transition_4": ("constrained_pin_transition",),
        "constrained_transition_4_x_related_transition_4": ("constrained_pin_transition", "related_pin_transition"),
        "input_transition_5_x_output_load_5": ("input_net_transition", "total_output_net_capacitance"),
    }


def test_values_read_back_in_the_files_units(written):
    path, model, _ = written
    cell = parse_liberty(path.read_text()).get_group("cell", CELL)
    for (pin, related, timing_type), tables in CHECKS.items():
        group = timing_group(cell, pin, related, timing_type)
        for name, table in model_check(model, pin, related, timing_type).tables.items():
            back = group.get_group(name)
            assert np.array_equal(back.get_array("index_1")[0], six_digits(table.index_1, NS))
            if isinstance(table, Table1D):
                assert back["index_2"] is None
                assert np.array_equal(back.get_array("values")[0], six_digits(table.values, NS))
            else:
                assert np.array_equal(back.get_array("index_2")[0], six_digits(table.index_2, NS))
                assert np.array_equal(back.get_array("values"), six_digits(table.values, NS))
    setup = timing_group(cell, "D", "CLK", "setup_rising").get_group("rise_constraint").get_array("values")
    assert np.all(setup < 0)


def test_each_input_pin_is_limited_by_its_own_check_tables(written):
    path, _, _ = written
    cell = parse_liberty(path.read_text()).get_group("cell", CELL)
    # D: setup and hold index_1; CLK: the least of its delay, constraint index_2 and pulse width ends
    assert cell.get_group("pin", "D")["max_transition"] == 2.2
    assert cell.get_group("pin", "CLK")["max_transition"] == 2.45
    assert cell.get_group("pin", "RESET_B")["max_transition"] == 2.2


def with_ends(model, related_end=None, pulse_end=None, setup_end=None, hold_end=None):
    """model with the last point of some check axes moved; each table gets its own index arrays."""
    for timing in model.timing:
        for table in timing.tables.values():
            table.index_1 = table.index_1.copy()
            if timing.related_pin == "CLK" and timing.pin != "CLK" and related_end is not None:
                table.index_2 = np.append(table.index_2[:-1], related_end * NS)
            if timing.timing_type == "min_pulse_width" and timing.pin == "CLK" and pulse_end is not None:
                table.index_1[-1] = pulse_end * NS
            if timing.timing_type == "setup_rising" and setup_end is not None:
                table.index_1[-1] = setup_end * NS
            if timing.timing_type == "hold_rising" and hold_end is not None:
                table.index_1[-1] = hold_end * NS
    return model


@pytest.mark.parametrize("related_end, pulse_end", [(2.3, 2.5), (2.5, 2.3)])
def test_clk_is_limited_by_the_least_end_of_its_check_axes(tmp_path, related_end, pulse_end):
    path = tmp_path / "clk.lib"
    write_library(path, CORNER, [with_ends(made_up_model(), related_end, pulse_end)], SHIPPED, GENERATOR)
    cell = parse_liberty(path.read_text()).get_group("cell", CELL)
    assert cell.get_group("pin", "CLK")["max_transition"] == 2.3


@pytest.mark.parametrize("setup_end, hold_end", [(2.15, 2.25), (2.25, 2.15)])
def test_d_is_limited_by_the_least_end_of_setup_and_hold(tmp_path, setup_end, hold_end):
    path = tmp_path / "d.lib"
    write_library(path, CORNER, [with_ends(made_up_model(), setup_end=setup_end, hold_end=hold_end)], SHIPPED,
                  GENERATOR)
    cell = parse_liberty(path.read_text()).get_group("cell", CELL)
    assert cell.get_group("pin", "D")["max_transition"] == 2.15


def test_omitted_list_no_longer_names_the_written_groups(written):
    _, _, omitted = written
    assert omitted == []


def test_a_check_left_out_stays_on_the_omitted_list(tmp_path):
    model = made_up_model()
    model.timing = [timing for timing in model.timing if timing.timing_type != "removal_rising"]
    omitted = write_library(tmp_path / "no_removal.lib", CORNER, [model], SHIPPED, GENERATOR)
    assert omitted == [f"{CELL} RESET_B removal_rising CLK"]


def run_tool(name, arguments):
    binary = shutil.which(name)
    assert binary, f"{name} is not on PATH"
    return subprocess.run([binary, *arguments], capture_output=True, text=True, timeout=120)


def sta(tmp_path, commands):
    script = tmp_path / "checks.tcl"
    script.write_text("\n".join(commands) + "\n")
    result = run_tool("sta", ["-no_init", "-no_splash", "-exit", str(script)])
    output = result.stdout + result.stderr
    assert result.returncode == 0, output
    assert "Warning" not in output and "Error" not in output, output
    return output


def timing_arcs(report):
    return report[report.index("Timing arcs"):]


def test_opensta_lists_the_shipped_cells_check_arcs(written, tmp_path):
    path, _, _ = written
    ours = sta(tmp_path, [f"read_liberty {path}", f"report_lib_cell {CORNER.library}/{CELL}"])
    kit = sta(tmp_path, [f"read_liberty {SHIPPED}", f"report_lib_cell {SHIPPED.stem}/{CELL}"])
    assert timing_arcs(ours) == timing_arcs(kit)
    for role in ("setup", "hold", "recovery", "removal", "width"):
        assert f"\n  {role}\n" in timing_arcs(ours)


NETLIST = """module top (clk, d, rst, q);
  input clk, d, rst;
  output q;
  sg13g2_dfrbp_1 u (.CLK(clk), .D(d), .RESET_B(rst), .Q(q), .Q_N());
endmodule
"""
# grid points OpenSTA is asked at: D and RESET_B transition (index_1), CLK transition (index_2, pulse index_1)
D_AT, RESET_AT, CLK_AT, PULSE_AT = 1, 2, 2, 2
# report_checks options, the check and table it reports, and the sign of the number it prints:
# a setup or recovery time is subtracted from the required time, a hold or removal time added
QUERIES = (
    ("-path_delay max -rise_to u/D", ("D", "CLK", "setup_rising"), "rise_constraint", -1),
    ("-path_delay max -fall_to u/D", ("D", "CLK", "setup_rising"), "fall_constraint", -1),
    ("-path_delay min -rise_to u/D", ("D", "CLK", "hold_rising"), "rise_constraint", 1),
    ("-path_delay min -fall_to u/D", ("D", "CLK", "hold_rising"), "fall_constraint", 1),
    ("-path_delay max -rise_to u/RESET_B", ("RESET_B", "CLK", "recovery_rising"), "rise_constraint", -1),
    ("-path_delay min -rise_to u/RESET_B", ("RESET_B", "CLK", "removal_rising"), "rise_constraint", 1),
)
# clock waveforms whose shorter pulse is the high one, then the low one
PULSES = (("{0 3}", "high", "rise_constraint"), ("{0 7}", "low", "fall_constraint"))


def test_opensta_times_the_checks_from_the_written_tables(written, tmp_path):
    path, model, _ = written
    (tmp_path / "top.v").write_text(NETLIST)
    clock = CLOCK[CLK_AT] / NS
    assert PULSE[PULSE_AT] / NS == clock
    commands = [f"read_liberty {path}", f"read_verilog {tmp_path / 'top.v'}", "link_design top",
                "create_clock -name c -period 10 [get_ports clk]",
                # the checks at the register take the ideal clock's transition, pulse widths the port's
                f"set_clock_transition {clock:g} [get_clocks c]",
                f"set_input_transition {clock:g} [get_ports clk]",
                f"set_input_transition {DATA[D_AT] / NS:g} [get_ports d]",
                f"set_input_transition {DATA[RESET_AT] / NS:g} [get_ports rst]",
                "set_input_delay 0 -clock c [get_ports {d rst}]"]
    commands += [f"report_checks {options} -digits 6" for options, _, _, _ in QUERIES]
    for waveform, _, _ in PULSES:
        commands += [f"create_clock -name c -period 10 -waveform {waveform} [get_ports clk]",
                     "report_check_types -min_pulse_width -verbose -digits 6"]
    output = sta(tmp_path, commands)
    checks = re.findall(r"^\s*(-?[\d.]+)\s+-?[\d.]+\s+library (setup|hold|recovery|removal) time", output, re.M)
    assert [role for _, role in checks] == ["setup", "setup", "hold", "hold", "recovery", "removal"]
    for (number, _), (_, key, table, sign) in zip(checks, QUERIES):
        row = D_AT if key[0] == "D" else RESET_AT
        written_value = six_digits(model_check(model, *key).tables[table].values, NS)[row, CLK_AT]
        assert float(number) == round(sign * written_value, 6), (key, table)
    pulses = re.findall(r"^\s*([\d.]+)\s+required pulse width \((high|low)\)", output, re.M)
    assert [side for _, side in pulses] == [side for _, side, _ in PULSES]
    for (number, _), (_, _, table) in zip(pulses, PULSES):
        written_value = six_digits(model_check(model, "CLK", "CLK", "min_pulse_width").tables[table].values, NS)
        assert float(number) == round(written_value[PULSE_AT], 6), table


def test_yosys_reads(written):
    path, _, _ = written
    result = run_tool("yosys", ["-q", "-p", f"read_liberty -lib {path}"])
    output = result.stdout + result.stderr
    assert result.returncode == 0, output
    assert "warning" not in output.lower() and "error" not in output.lower(), output


# refusals: the file is not written, and the message names the cell and the group
def refused(tmp_path, model, match):
    path = tmp_path / "refused.lib"
    with pytest.raises(LibertyError, match=match):
        write_library(path, CORNER, [model], SHIPPED, GENERATOR)
    assert not path.exists()


@pytest.mark.parametrize("axis", ["index_1", "index_2"])
def test_a_check_axis_out_of_order_is_refused(tmp_path, axis):
    model = made_up_model()
    table = model_check(model, "D", "CLK", "hold_rising").tables["fall_constraint"]
    index = getattr(table, axis).copy()
    index[[1, 2]] = index[[2, 1]]
    setattr(table, axis, index)
    refused(tmp_path, model, f"{CELL} D hold_rising CLK fall_constraint: {axis} is not strictly increasing")


def test_a_check_axis_with_a_repeated_point_is_refused(tmp_path):
    # just past the limit: two equal points
    model = made_up_model()
    table = model_check(model, "CLK", "CLK", "min_pulse_width").tables["rise_constraint"]
    table.index_1 = np.array([PULSE[0], PULSE[1], PULSE[1], PULSE[3]])
    refused(tmp_path, model, f"{CELL} CLK min_pulse_width CLK rise_constraint: index_1 is not strictly increasing")


def test_a_two_variable_table_on_the_one_variable_pulse_template_is_refused(tmp_path):
    model = made_up_model()
    model_check(model, "RESET_B", "RESET_B", "min_pulse_width").tables["fall_constraint"] = Table(
        PULSE, CLOCK[:1], np.arange(4.0).reshape(4, 1) * NS)
    refused(tmp_path, model, f"{CELL} RESET_B min_pulse_width RESET_B fall_constraint: a 2-D table .* does not "
                             r"fit template mpw_CONSTRAINT_4x4 of 1 variable\(s\) \(constrained_pin_transition\)")


def test_a_one_variable_table_on_the_two_variable_template_is_refused(tmp_path):
    model = made_up_model()
    model_check(model, "RESET_B", "CLK", "recovery_rising").tables["rise_constraint"] = Table1D(
        DATA, np.arange(4.0) * NS)
    refused(tmp_path, model, f"{CELL} RESET_B recovery_rising CLK rise_constraint: a 1-D table .* does not fit "
                             "template CONSTRAINT_4x4 of 2 variable")


def test_pulse_values_that_do_not_fit_the_index_are_refused(tmp_path):
    model = made_up_model()
    model_check(model, "CLK", "CLK", "min_pulse_width").tables["fall_constraint"] = Table1D(
        PULSE, np.arange(5.0) * NS)
    refused(tmp_path, model, rf"{CELL} CLK min_pulse_width CLK fall_constraint: values \(5,\) do not fit indices 4")


@pytest.mark.parametrize("pin, related, timing_type", [
    ("D", "CLK", "setup_falling"),        # a check the flop does not have
    ("RESET_B", "CLK", "hold_rising"),    # a check of another pin
    ("Q", "Q", "min_pulse_width"),        # a pulse width on an output
])
def test_a_timing_type_the_shipped_cell_does_not_list_is_refused(tmp_path, pin, related, timing_type):
    model = made_up_model()
    model.timing.append(TimingModel(pin, related, timing_type,
                                    {"rise_constraint": Table(DATA, CLOCK, np.ones((4, 4)) * NS)}))
    refused(tmp_path, model, f"{CELL}: no shipped timing group {pin} {timing_type} {related}")


@pytest.mark.parametrize("pin, related, timing_type, tables", [
    ("D", "CLK", "setup_rising", ("rise_constraint",)),                       # fall_constraint missing
    ("RESET_B", "RESET_B", "min_pulse_width", ("rise_constraint", "fall_constraint")),  # a high pulse too
])
def test_tables_other_than_the_shipped_groups_are_refused(tmp_path, pin, related, timing_type, tables):
    model = made_up_model()
    check = model_check(model, pin, related, timing_type)
    table = next(iter(check.tables.values()))
    check.tables = {name: table for name in tables}
    refused(tmp_path, model, f"{CELL} {pin} {timing_type} {related}: model tables .* differ from the shipped")


def test_a_nan_in_a_check_table_is_refused(tmp_path):
    model = made_up_model()
    model_check(model, "D", "CLK", "setup_rising").tables["rise_constraint"].values[3, 0] = np.nan
    refused(tmp_path, model, f"{CELL} D setup_rising CLK rise_constraint: values holds NaN")


def test_a_check_twice_is_refused(tmp_path):
    model = made_up_model()
    model.timing.append(model_check(model, "D", "CLK", "hold_rising"))
    refused(tmp_path, model, f"{CELL}: two models for D hold_rising CLK")


# garbled shipped Liberty: the kit file cut to its header and the flop, one fault each
def shipped_with(tmp_path, edit):
    text = SHIPPED.read_text()
    path = tmp_path / "kit.lib"
    path.write_text(edit(cut_library(text, cell_spans(text), CELL)))
    return path


def test_a_shipped_template_not_declared_is_refused(tmp_path):
    path = shipped_with(tmp_path, lambda text: re.sub(r"lu_table_template \(mpw_CONSTRAINT_4x4\) \{.*?\}\n", "",
                                                      text, count=1, flags=re.S))
    with pytest.raises(LibertyError, match=f"{CELL} CLK min_pulse_width CLK rise_constraint: template "
                                           f"mpw_CONSTRAINT_4x4 is not declared with its variables in {path}"):
        write_library(tmp_path / "out.lib", CORNER, [made_up_model()], path, GENERATOR)


def test_a_shipped_template_variable_we_cannot_place_is_refused(tmp_path):
    path = shipped_with(tmp_path, lambda text: text.replace(
        "variable_2 : related_pin_transition;", "variable_2 : related_pin_voltage;", 1))
    with pytest.raises(LibertyError, match=f"{CELL} D setup_rising CLK rise_constraint: template CONSTRAINT_4x4 "
                                           "variable related_pin_voltage is not a transition or load"):
        write_library(tmp_path / "out.lib", CORNER, [made_up_model()], path, GENERATOR)
