"""The reader's cases in tests/cases: names shared by a net and an instance, block comments, floating
parts; each read by the reducer, the AWE reference, the tree writer and OpenSTA."""
from pathlib import Path
import re

import numpy as np
import pytest

from belowrail.mpr import awe, netlist, spef_write, transfer
from belowrail.mpr.eliminate import reduce
from belowrail.mpr.spef import Pin, Spef, SpefError, internal_node, uncommented
from test_mpr_spef_write import run_sta

CASES = Path(__file__).parent / "cases"
SHARED = CASES / "reader_net_named_as_instance.spef"
COMMENTS = CASES / "reader_block_comments.spef"
FLOATING = CASES / "reader_floating_parts.spef"


def line_of(path, text):
    return Path(path).read_text().splitlines().index(text) + 1


def opensta(tmp_path, verilog, files, commands):
    """OpenSTA's output per SPEF file read onto the Verilog top."""
    before, reports = run_sta(tmp_path, verilog, files, commands)
    assert not before.strip(), before
    return reports


def wire_capacitance(report):
    """Wire capacitance (pF) of report_net, its first value."""
    return float(re.search(r"Wire capacitance: ([\d.]+)", report).group(1))


# a net and an instance of one name

SHARED_VERILOG = """\
module top (in_a, clk, rst);
  input in_a;
  input clk;
  input rst;
  wire u1;
  sg13g2_buf_1 u1 (.A(in_a), .X(u1));
  sg13g2_dfrbp_1 ff_0 (.D(u1), .CLK(clk), .RESET_B(rst));
endmodule
"""


def test_internal_node_needs_digits():
    assert internal_node("u1:12", "u1")
    assert not internal_node("u1:A", "u1")
    assert not internal_node("u1:1A", "u1")
    assert not internal_node("u1:", "u1")
    assert not internal_node("u2:1", "u1")
    # not an ASCII digit
    assert not internal_node("u1:\u0663", "u1")
    assert internal_node("u1/3", "u1", "/") and not internal_node("u1:3", "u1", "/")


def test_net_and_instance_share_a_name():
    spef = Spef(SHARED)
    # *PORTS through *NAME_MAP
    assert spef.ports == {"in_a": "I"}
    assert [(element.first, element.second) for element in spef.elements("u1", "CAP")][4:] == [
        ("u1:2", "in_a:1"), ("u1:1", "u1:A"), ("u1:2", "u1:A")]
    alone = reduce(spef, ["u1"])
    assert alone.terminals == ["u1:X", "ff_0:D"]
    # every coupling grounded outside the group
    assert alone.matrix(1).sum() == pytest.approx(4.05e-15, rel=1e-12, abs=0)
    group = reduce(spef, ["u1", "in_a"])
    assert group.terminals == ["u1:X", "ff_0:D", "in_a", "u1:A"]
    assert group.matrix(1).sum() == pytest.approx(5.3e-15, rel=1e-12, abs=0)
    values = transfer.sources(group.pins, "u1:X")
    mpr = transfer.mpr_moments(group, values)
    reference = awe.moments(spef, ["u1", "in_a"], values)
    assert np.nanmax(transfer.differences(mpr, reference)) <= 1e-9
    # in_a held at 0: u1:A moves through its couplings to u1:1 and u1:2 only
    assert reference[3, 0] == 0 and reference[3, 1] > 0


def test_net_and_instance_share_a_name_in_the_tree_writer(tmp_path):
    path = tmp_path / "tree.spef"
    assert spef_write.write(path, SHARED) == []
    written = Spef(path)
    assert written.ports == {"in_a": "I"}
    assert [(element.first, element.second) for element in written.elements("u1", "CAP")
            if element.second is not None] == [("u1:2", "in_a:1"), ("u1:1", "u1:A"), ("u1:2", "u1:A")]
    assert "*PORTS\nin_a I\n" in path.read_text()


def test_resistor_to_an_instance_pin_of_the_same_name(tmp_path):
    text = SHARED.read_text().replace("3 *1:2 *3:D 30\n", "3 *1:2 *3:D 30\n4 *1:1 *1:A 10\n")
    path = tmp_path / "shared.spef"
    path.write_text(text)
    with pytest.raises(SpefError, match=rf"^{re.escape(str(path))}:{line_of(path, '4 *1:1 *1:A 10')}: unknown node "
                                        r"u1:A in \*RES of net u1"):
        Spef(path)


def shared_tree(**changes):
    pins = [Pin("u1:X", "I", "O", "u1", 1), Pin("ff_0:D", "I", "I", "u1", 2)]
    values = dict(capacitors={"u1:1": 1e-15, "ff_0:D": 2e-15}, couplings=[("u1:1", "u1:A", 1e-15)],
                  resistors=[("u1:X", "u1:1", 10.0), ("u1:1", "ff_0:D", 20.0)])
    values.update(changes)
    return spef_write.Tree("u1", pins, **values)


def test_check_takes_an_instance_pin_as_another_net():
    spef_write.check(shared_tree())
    with pytest.raises(spef_write.WriteError, match="two nodes of the net"):
        spef_write.check(shared_tree(couplings=[("u1:1", "u1:7", 1e-15)]))
    with pytest.raises(spef_write.WriteError, match="resistor u1:1 u1:A leaves the net"):
        spef_write.check(shared_tree(resistors=[("u1:X", "u1:1", 10.0), ("u1:1", "ff_0:D", 20.0),
                                                ("u1:1", "u1:A", 5.0)]))


def test_opensta_reads_the_shared_name_case_as_written(tmp_path):
    # OpenSTA sees the same pins and, on in_a, the same 3.15 fF
    reports = opensta(tmp_path, SHARED_VERILOG, [SHARED], ["report_net -digits 5 in_a"])
    report = reports[SHARED.name]
    assert wire_capacitance(report) == pytest.approx(0.00315, abs=5e-6)


@pytest.mark.xfail(strict=True, reason="OpenSTA 3.1.0 takes u1:1 as a pin of instance u1 when an instance of "
                                       "that name exists, warns 'pin u1:1 not found' and drops the node")
def test_opensta_reads_the_shared_name_tree_without_warning(tmp_path):
    spef_write.write(tmp_path / "tree.spef", SHARED)
    reports = opensta(tmp_path, SHARED_VERILOG, [tmp_path / "tree.spef"], ["report_net -digits 5 u1"])
    report = reports["tree.spef"]
    assert "Warning" not in report, report
    assert wire_capacitance(report) == pytest.approx(0.00405, abs=5e-6)


# block comments

COMMENTS_VERILOG = """\
module top (in_drv, clk, rst);
  input in_drv;
  input clk;
  input rst;
  wire blk;
  sg13g2_buf_1 drv (.A(in_drv), .X(blk));
  sg13g2_dfrbp_1 ff_0 (.D(blk), .CLK(clk), .RESET_B(rst));
endmodule
"""


@pytest.mark.parametrize("text, comment, expected, still", [
    ("a // b", False, "a ", False),
    ("a /* b */ c", False, "a   c", False),
    ("a /* b", False, "a ", True),
    ("b */ c", True, "  c", False),
    ("b c", True, "", True),
    ("/* u1y *32069 _032068_ */", False, " ", False),
    ('"a//b" c // d', False, '"a//b" c ', False),
    ('*DESIGN "a // b" /* c */', False, '*DESIGN "a // b"  ', False),
    ('"x"// c', False, '"x"', False),
    # an escaped quote opens no string
    ('a\\"b // c', False, 'a\\"b ', False),
    ("3.8// c", False, "3.8", False),
    ("0.06/* c */", False, "0.06 ", False),
    # inside a name: part of it
    ("u1/*3 x", False, "u1/*3 x", False),
    ("a//b", False, "a//b", False),
    ("a\\//b", False, "a\\//b", False)])
def test_uncommented(text, comment, expected, still):
    assert uncommented(text, comment) == (expected, still)


def test_block_comments_are_read_as_blanks():
    spef = Spef(COMMENTS)
    assert spef.design == "block_comments"
    assert spef.name_map == {"*1": "blk", "*3": "drv"}
    assert list(spef.nets) == ["blk"]
    assert [(pin.name, pin.cell, pin.line) for pin in spef.pins("blk")] == [
        ("drv:X", "sg13g2_buf_1", line_of(COMMENTS, "*I *3:X O *D sg13g2_buf_1 /* *L 9 */")),
        ("ff_0:D", "sg13g2_dfrbp_1", line_of(COMMENTS, "*I ff_0:D I *D sg13g2_dfrbp_1 /* a load,"))]
    # the *CAP section opens inside a comment
    assert [(element.first, element.value, element.line) for element in spef.elements("blk", "CAP")] == [
        ("drv:X", pytest.approx(0.7e-15, rel=1e-6, abs=0), line_of(COMMENTS, "1 *3:X 0.7")),
        ("blk:1", pytest.approx(2.4e-15, rel=1e-6, abs=0), line_of(COMMENTS, "2 *1:1 /* inside a line */ 2.4")),
        ("ff_0:D", pytest.approx(2.1e-15, rel=1e-6, abs=0), line_of(COMMENTS, "3 ff_0:D 2.1 /* last */"))]
    assert [(element.first, element.second, element.value) for element in spef.elements("blk", "RES")] == [
        ("drv:X", "blk:1", 75.0), ("blk:1", "ff_0:D", 125.0)]
    assert reduce(spef, ["blk"]).matrix(1).sum() == pytest.approx(5.2e-15, rel=1e-12, abs=0)


def test_writer_reads_the_source_through_the_comments(tmp_path):
    spef = Spef(COMMENTS)
    assert spef_write.conn_attributes(spef, spef.pins("blk")) == {"drv:X": "*D sg13g2_buf_1",
                                                                  "ff_0:D": "*D sg13g2_dfrbp_1"}
    header = spef_write.header_lines(spef)
    assert header[:8] == ['*SPEF "IEEE 1481-1998"', '*DESIGN "block_comments"', '*DATE "Thu Jan  1 00:00:00 1970"',
                          '*VENDOR "below-rail"', '*PROGRAM "belowrail spef_write"', '*VERSION "1.0"',
                          '*DESIGN_FLOW "PIN_CAP NONE"', '"NAME_SCOPE LOCAL"']
    path = tmp_path / "tree.spef"
    spef_write.write(path, spef)
    assert "/*" not in path.read_text() and "NOT_THIS" not in path.read_text()
    assert Spef(path).nets["blk"].total_cap == pytest.approx(5.2e-15, rel=1e-12, abs=0)


def test_opensta_reads_the_comments_case(tmp_path):
    spef_write.write(tmp_path / "tree.spef", COMMENTS)
    reports = opensta(tmp_path, COMMENTS_VERILOG, [COMMENTS, tmp_path / "tree.spef"],
                      ["report_net -digits 5 blk", "report_parasitic_annotation"])
    assert set(reports) == {COMMENTS.name, "tree.spef"}
    for name, report in reports.items():
        assert "Warning" not in report and "Error" not in report, (name, report)
        # 0.7 + 2.4 + 2.1 fF: nothing inside a comment
        assert wire_capacitance(report) == pytest.approx(0.0052, abs=5e-6), (name, report)


@pytest.mark.parametrize("keep_going", [False, True])
def test_unterminated_comment(tmp_path, keep_going):
    text = COMMENTS.read_text().replace("2 *1:1 ff_0:D 125\n", "2 *1:1 ff_0:D 125 /* open\n")
    path = tmp_path / "open.spef"
    path.write_text(text)
    number = line_of(path, "2 *1:1 ff_0:D 125 /* open")
    with pytest.raises(SpefError, match=rf"^{re.escape(str(path))}:{number}: /\* comment has no \*/"):
        Spef(path, keep_going=keep_going)


# floating parts

FLOATING_VERILOG = COMMENTS_VERILOG.replace("blk", "sense")


def test_floating_parts_left_out_by_every_reading(tmp_path):
    spef = Spef(FLOATING)
    text = FLOATING.read_text()
    for line in ("5 *1:3 0.8\n", "6 *1:4 0.3\n", "7 *1:5 0.5\n", "4 *1:4 *1:5 45\n"):
        assert text.count(line) == 1
        text = text.replace(line, "")
    (tmp_path / "plain.spef").write_text(text)
    plain = Spef(tmp_path / "plain.spef")
    reduced = reduce(spef, ["sense"])
    assert reduced.unseen == {"sense": pytest.approx(1.6e-15, rel=1e-12, abs=0)}
    assert reduced.terminals == ["drv:X", "ff_0:D"]
    assert np.array_equal(reduced.matrices, reduce(plain, ["sense"]).matrices)
    values = transfer.sources(reduced.pins, "drv:X")
    reference = awe.moments(spef, ["sense"], values)
    assert np.nanmax(transfer.differences(transfer.mpr_moments(reduced, values), reference)) <= 1e-9
    # the full ngspice network: nodes n1 .. n4, the floating ones gone
    text, pins = netlist.full_subckt(spef, ["sense"], "full")
    assert pins == ["drv:X", "ff_0:D"]
    assert sorted(set(re.findall(r"\bn\d+\b", text))) == ["n1", "n2", "n3", "n4"]
    assert len(re.findall(r"^r\d+ ", text, re.M)) == 3 and len(re.findall(r"^c\d+ ", text, re.M)) == 4
    # the tree writer: the same tree as the net without them, and a note
    notes = spef_write.write(tmp_path / "tree.spef", spef)
    assert notes == ["net sense: 1.6 fF on nodes without a resistive path to a pin left out, since no pin sees it"]
    written = Spef(tmp_path / "tree.spef")
    assert written.nets["sense"].total_cap == pytest.approx(8.6e-15, rel=1e-12, abs=0)
    assert [(element.first, element.second, element.value) for element in written.elements("sense", "RES")] == [
        ("drv:X", "ff_0:D", pytest.approx(285.0, rel=1e-6, abs=0))]
    spef_write.write(tmp_path / "plain_tree.spef", plain)
    assert (tmp_path / "tree.spef").read_text() == (tmp_path / "plain_tree.spef").read_text()


def test_opensta_drops_floating_parts_as_well(tmp_path):
    reports = opensta(tmp_path, FLOATING_VERILOG, [FLOATING], ["report_net -digits 5 sense"])
    report = reports[FLOATING.name]
    assert "Warning" not in report, report
    # 10.2 fF in the file, 8.6 fF on the nodes that reach a pin
    assert wire_capacitance(report) == pytest.approx(0.0086, abs=5e-6), report


@pytest.mark.parametrize("old, new, node, other", [
    ("5 *1:3 0.8\n", "5 *1:3 0.8\n8 *1:3 *1:2 0.4\n", "sense:3", "sense:2"),
    ("7 *1:5 0.5\n", "7 *1:5 0.5\n8 *1:1 *1:5 0.4\n", "sense:5", "sense:1"),
    ("7 *1:5 0.5\n", "7 *1:5 0.5\n8 *1:5 other:4 0.4\n", "sense:5", "other:4"),
    ("7 *1:5 0.5\n", "7 *1:5 0.5\n8 *1:3 *1:4 0.4\n", "sense:3", "sense:4")],
    ids=["to the net", "from the net", "to another net", "between two parts"])
def test_capacitive_divider_refused_by_every_reading(tmp_path, old, new, node, other):
    text = FLOATING.read_text()
    assert text.count(old) == 1
    path = tmp_path / "divider.spef"
    path.write_text(text.replace(old, new))
    spef = Spef(path)
    number = line_of(path, new.splitlines()[-1])
    message = rf"^{re.escape(str(path))}:{number}: node {node} has no resistive or inductive path to a pin .*, " \
              rf"and a capacitor joins it to {other}: a capacitive divider without a DC path"
    for reading in (lambda: reduce(spef, ["sense"]), lambda: awe.moments(spef, ["sense"], {"drv:X": 1.0}),
                    lambda: netlist.full_subckt(spef, ["sense"], "full"),
                    lambda: spef_write.write(tmp_path / "out.spef", spef)):
        with pytest.raises(SpefError, match=message):
            reading()


def test_zero_coupling_at_a_floating_part(tmp_path):
    # 0 F couples nothing
    path = tmp_path / "zero.spef"
    path.write_text(FLOATING.read_text().replace("5 *1:3 0.8\n", "5 *1:3 0.8\n8 *1:3 *1:2 0\n"))
    spef = Spef(path)
    assert reduce(spef, ["sense"]).unseen == {"sense": pytest.approx(1.6e-15, rel=1e-12, abs=0)}
    assert spef_write.write(tmp_path / "out.spef", spef)


def test_coupling_listed_by_another_net_only(tmp_path):
    other = ("\n*D_NET other 0.4\n*CONN\n*P other I\n*I ff_1:D I *D sg13g2_dfrbp_1\n*CAP\n1 other:1 *1:3 0.4\n"
             "*RES\n1 other other:1 10\n2 other:1 ff_1:D 10\n*END\n")
    path = tmp_path / "other.spef"
    path.write_text(FLOATING.read_text() + other)
    spef = Spef(path)
    number = line_of(path, "1 other:1 *1:3 0.4")
    with pytest.raises(SpefError, match=rf"^{re.escape(str(path))}:{number}: node sense:3 .* joins it to other:1"):
        reduce(spef, ["sense", "other"])
    with pytest.raises(SpefError, match=rf"^{re.escape(str(path))}:{number}: node sense:3 .* joins it to other:1"):
        spef_write.write(tmp_path / "out.spef", spef)


def test_pin_without_a_resistive_path_in_every_reading(tmp_path):
    text = FLOATING.read_text().replace("*I *3:D I *D sg13g2_dfrbp_1\n",
                                        "*I *3:D I *D sg13g2_dfrbp_1\n*I ff_5:D I *D sg13g2_dfrbp_1\n")
    path = tmp_path / "pin.spef"
    path.write_text(text.replace("7 *1:5 0.5\n", "7 *1:5 0.5\n8 ff_5:D 0.6\n"))
    spef = Spef(path)
    where = rf"^{re.escape(str(path))}:{line_of(path, '*I ff_5:D I *D sg13g2_dfrbp_1')}: pin ff_5:D of net sense "
    for reading in (lambda: reduce(spef, ["sense"]), lambda: awe.moments(spef, ["sense"], {"drv:X": 1.0}),
                    lambda: netlist.full_subckt(spef, ["sense"], "full")):
        with pytest.raises(SpefError, match=where + "has no resistive or inductive path to drv:X"):
            reading()
    with pytest.raises(spef_write.WriteError, match=where + "has no resistive path to the driver drv:X"):
        spef_write.write(tmp_path / "out.spef", spef)


def test_floating_part_with_a_short(tmp_path):
    # a 0 ohm resistor and an inductor inside the island
    text = FLOATING.read_text().replace("7 *1:5 0.5\n", "7 *1:5 0.5\n8 *1:6 0.2\n9 *1:7 0.1\n").replace(
        "4 *1:4 *1:5 45\n", "4 *1:4 *1:5 45\n5 *1:5 *1:6 0\n*INDUC\n1 *1:6 *1:7 2e-9\n")
    path = tmp_path / "short.spef"
    path.write_text(text)
    spef = Spef(path)
    assert reduce(spef, ["sense"]).unseen == {"sense": pytest.approx(1.9e-15, rel=1e-12, abs=0)}
    notes = spef_write.write(tmp_path / "tree.spef", spef)
    # the inductor is left out with its island, not written as a short
    assert notes == ["net sense: 1.9 fF on nodes without a resistive path to a pin left out, since no pin sees it"]
    spef_write.write(tmp_path / "floating.spef", FLOATING)
    assert (tmp_path / "tree.spef").read_text() == (tmp_path / "floating.spef").read_text()


# a coupling to a node that the name map lacks (R2-1)

UNMAPPED = CASES / "reader_unmapped_coupling.spef"
UNMAPPED_VERILOG = FLOATING_VERILOG


def test_unmapped_coupling_is_grounded_with_a_warning():
    spef = Spef(UNMAPPED)
    far, first = line_of(UNMAPPED, "5 *1:2 *32082:5 0.6"), line_of(UNMAPPED, "6 *32083 *1:1 0.4")
    assert spef.warnings == {
        far: f"{UNMAPPED}:{far}: coupling capacitor from sense:2 to *32082:5: *32082 is not in *NAME_MAP, so it "
             "is read grounded at sense:2, as OpenSTA reads it",
        first: f"{UNMAPPED}:{first}: coupling capacitor from sense:1 to *32083: *32083 is not in *NAME_MAP, so it "
               "is read grounded at sense:1, as OpenSTA reads it"}
    assert [(element.first, element.second, element.line) for element in spef.elements("sense", "CAP")][4:] == [
        ("sense:2", None, far), ("sense:1", None, first)]
    # 8.6 fF on the nodes and 1.0 fF of the two couplings
    assert reduce(spef, ["sense"]).matrix(1).sum() == pytest.approx(9.6e-15, rel=1e-12, abs=0)
    # read again on demand: no second warning
    list(spef.elements("sense", "CAP"))
    assert len(spef.warnings) == 2


@pytest.mark.parametrize("old, new, index", [
    ("5 *1:2 *32082:5 0.6\n", "5 *32081:2 *32082:5 0.6\n", r"\*32081"),
    ("5 *1:2 *32082:5 0.6\n", "5 other:2 *32082:5 0.6\n", r"\*32082"),
    ("3 *1:2 *3:D 60\n", "3 *1:2 *3:D 60\n4 *1:2 *32082:5 10\n", r"\*32082")],
    ids=["both sides unmapped", "other side in no net of the file", "a resistor"])
def test_unmapped_name_still_refused_where_no_node_of_the_net_holds_it(tmp_path, old, new, index):
    text = UNMAPPED.read_text()
    assert text.count(old) == 1
    path = tmp_path / "unmapped.spef"
    path.write_text(text.replace(old, new))
    number = line_of(path, new.splitlines()[-1])
    with pytest.raises(SpefError, match=rf"^{re.escape(str(path))}:{number}: {index} is not in \*NAME_MAP"):
        Spef(path)


def test_reduce_command_warns_and_writes_the_grounded_coupling(tmp_path, capsys):
    from belowrail.mpr import reduce as command
    out = tmp_path / "tree.spef"
    code = command.main([str(UNMAPPED), "--awe", "-o", str(out)])
    printed = capsys.readouterr().out
    assert code == 0, printed
    warnings = [line for line in printed.splitlines() if line.startswith("warning:")]
    assert warnings == [f"warning: {message}" for message in Spef(UNMAPPED).warnings.values()]
    assert Spef(out).nets["sense"].total_cap == pytest.approx(9.6e-15, rel=1e-12, abs=0)
    assert "32082" not in out.read_text()


def test_opensta_grounds_the_unmapped_coupling_as_we_read_it(tmp_path):
    # OpenSTA 3.1.0 warns (1645 'no name map entry') and adds each coupling to the net's own node: 9.6 fF of
    # wire, as the file with both couplings written to ground, and 8.6 fF with both left out
    text = UNMAPPED.read_text()
    grounded = text.replace("5 *1:2 *32082:5 0.6", "5 *1:2 0.6").replace("6 *32083 *1:1 0.4", "6 *1:1 0.4")
    dropped = text.replace("5 *1:2 *32082:5 0.6\n", "").replace("6 *32083 *1:1 0.4\n", "")
    (tmp_path / "grounded.spef").write_text(grounded)
    (tmp_path / "dropped.spef").write_text(dropped)
    spef_write.write(tmp_path / "tree.spef", UNMAPPED)
    files = [UNMAPPED, tmp_path / "grounded.spef", tmp_path / "dropped.spef", tmp_path / "tree.spef"]
    reports = opensta(tmp_path, UNMAPPED_VERILOG, files, ["report_net -digits 5 sense",
                                                          "report_dcalc -from drv/A -to drv/X -digits 5"])
    assert re.findall(r"Warning 1645: \S+ line \d+, no name map entry for (\d+)\.", reports[UNMAPPED.name]) == [
        "32082", "32083"], reports[UNMAPPED.name]
    for name in ("grounded.spef", "tree.spef"):
        assert "Warning" not in reports[name], reports[name]
    delays = {name: re.findall(r"^Delay = (\S+)", report, re.M) for name, report in reports.items()}
    assert delays[UNMAPPED.name] == delays["grounded.spef"] != delays["dropped.spef"], delays
    assert wire_capacitance(reports[UNMAPPED.name]) == pytest.approx(0.0096, abs=5e-6)
    assert wire_capacitance(reports["tree.spef"]) == pytest.approx(0.0096, abs=5e-6)
    assert wire_capacitance(reports["dropped.spef"]) == pytest.approx(0.0086, abs=5e-6)
