import re
from pathlib import Path

import numpy as np
import pytest

from belowrail.mpr.eliminate import reduce
from belowrail.mpr.spef import Spef, SpefError

CASES = Path(__file__).parent / "cases"

GOOD = """\
*SPEF "IEEE 1481-1998"
*DESIGN "sense"
*DATE "Thu Jan  1 00:00:00 1970"
*VENDOR "below-rail"
*PROGRAM "test_mpr_spef"
*VERSION "1.0"
*DESIGN_FLOW "PIN_CAP NONE"
*DIVIDER /
*DELIMITER :
*BUS_DELIMITER [ ]
*T_UNIT 1 PS
*C_UNIT 1 FF
*R_UNIT 1 KOHM
*L_UNIT 1 MH

*NAME_MAP
*1 sense
*2 drv

*PORTS
data_in I *C 0 0

*D_NET *1 7.5
*CONN
*I *2:X O *C 1.5 2.0 *L 0.8 *D sg13g2_buf_1
*I ff_0:D I *D sg13g2_dfrbp_1
*CAP
1 *2:X 1.2
2 *1:1 2.5:2.6:2.7
3 ff_0:D 3.8
*RES
1 *2:X *1:1 0.085
2 *1:1 ff_0:D 0.06
*INDUC
1 *1:1 ff_0:D 2e-9
*END

*D_NET data_in 1.0 *V 2
*CONN
*P data_in I
*I ff_1:D I
*CAP
1 data_in 0.4
2 ff_1:D 0.6
3 ff_1:D sense:1 0.25
*RES
1 data_in ff_1:D 0.12
*END
"""


def write(tmp_path, text, name="net.spef"):
    path = tmp_path / name
    path.write_text(text)
    return path


def line_of(text, fragment):
    return next(number for number, line in enumerate(text.splitlines(), 1) if fragment in line)


def test_header_units_and_names(tmp_path):
    spef = Spef(write(tmp_path, GOOD))
    assert spef.design == "sense"
    # MH milli, KOHM kilo
    assert spef.factor == {"T": 1e-12, "C": 1e-15, "R": 1e3, "L": 1e-3}
    assert list(spef.nets) == ["sense", "data_in"]
    assert spef.ports == {"data_in": "I"}
    assert spef.nets["sense"].total_cap == pytest.approx(7.5e-15, rel=1e-6, abs=0)
    pins = spef.pins("sense")
    assert [(pin.name, pin.kind, pin.direction, pin.drives) for pin in pins] == [
        ("drv:X", "I", "O", True), ("ff_0:D", "I", "I", False)]
    assert [pin.drives for pin in spef.pins("data_in")] == [True, False]


def test_elements_in_si_and_repeatable(tmp_path):
    spef = Spef(write(tmp_path, GOOD))
    capacitors = list(spef.elements("sense", "CAP"))
    assert [(c.first, c.second) for c in capacitors] == [("drv:X", None), ("sense:1", None), ("ff_0:D", None)]
    # triplet: first value
    assert capacitors[1].value == pytest.approx(2.5e-15, rel=1e-6, abs=0)
    resistors = list(spef.elements("sense", "RES"))
    assert [(r.first, r.second, r.value) for r in resistors] == [("drv:X", "sense:1", 85.0), ("sense:1", "ff_0:D", 60.0)]
    assert resistors[0].line == line_of(GOOD, "1 *2:X *1:1 0.085")
    assert [i.value for i in spef.elements("sense", "INDUC")] == [pytest.approx(2e-12, rel=1e-6, abs=0)]
    # second pass, same elements
    assert list(spef.elements("sense", "RES")) == resistors
    # own node first
    coupling = list(spef.elements("data_in", "CAP"))[2]
    assert (coupling.first, coupling.second) == ("ff_1:D", "sense:1")


def test_coupling_grounded_outside_a_group(tmp_path):
    spef = Spef(write(tmp_path, GOOD))
    alone = reduce(spef, ["data_in"])
    # ground capacitance, coupling included
    assert alone.matrix(1).sum() == pytest.approx((0.4 + 0.6 + 0.25) * 1e-15, rel=1e-12, abs=0)
    both = reduce(spef, ["sense", "data_in"])
    assert both.matrix(1).sum() == pytest.approx((1.2 + 2.5 + 3.8 + 0.4 + 0.6) * 1e-15, rel=1e-12, abs=0)


def replace(old, new):
    assert GOOD.count(old) == 1
    return GOOD.replace(old, new)


BAD = [
    ("negative value", replace("2 *1:1 ff_0:D 0.06", "2 *1:1 ff_0:D -0.06"), "2 *1:1 ff_0:D -0.06",
     "negative value"),
    ("unknown name map entry", replace("2 *1:1 ff_0:D 0.06", "2 *1:1 *7:D 0.06"), "2 *1:1 *7:D 0.06",
     r"\*7 is not in \*NAME_MAP"),
    ("node of no pin of the net", replace("2 *1:1 ff_0:D 0.06", "2 *1:1 ff_9:D 0.06"), "2 *1:1 ff_9:D 0.06",
     "unknown node ff_9:D"),
    ("resistor to another net", replace("2 *1:1 ff_0:D 0.06", "2 *1:1 other:3 0.06"), "2 *1:1 other:3 0.06",
     "unknown node other:3"),
    ("garbled element", replace("2 *1:1 ff_0:D 0.06", "2 *1:1 ff_0:D"), "2 *1:1 ff_0:D", "is not an element"),
    ("garbled value", replace("2 *1:1 ff_0:D 0.06", "2 *1:1 ff_0:D 0.0.6"), "2 *1:1 ff_0:D 0.0.6", "not a number"),
    ("unknown header line", replace("*VERSION \"1.0\"", "*VERSON \"1.0\""), "*VERSON", "unknown header line"),
    ("reduced net", replace("*D_NET data_in 1.0 *V 2", "*R_NET data_in 1.0"), "*R_NET data_in 1.0",
     r"\*R_NET is not read: the reduction takes distributed nets \(\*D_NET\) only"),
    ("unknown section", replace("*INDUC\n", "*INDUCT\n"), "*INDUCT", r"unknown keyword \*INDUCT"),
    ("section out of order", replace("*RES\n1 data_in", "*RES\n1 data_in ff_1:D 0.12\n*CAP\n1 data_in"),
     "*CAP\n1 data_in ff_1:D", "out of order"),
    ("missing *END", replace("1 *1:1 ff_0:D 2e-9\n*END\n", "1 *1:1 ff_0:D 2e-9\n"), "*D_NET *1 7.5",
     r"has no \*END"),
    ("missing *END at the end of the file", GOOD[:GOOD.rindex("*END")], "*D_NET data_in", r"has no \*END"),
    ("*END with a value", replace("1 *1:1 ff_0:D 2e-9\n*END\n", "1 *1:1 ff_0:D 2e-9\n*END 3\n"), "*END 3",
     r"\*END of \*D_NET sense takes nothing after it"),
    ("missing unit", replace("*R_UNIT 1 KOHM\n", ""), "*L_UNIT", r"\*R_UNIT is due"),
    ("missing last unit", replace("*L_UNIT 1 MH\n", ""), "*NAME_MAP", r"\*L_UNIT is due"),
    ("wrong unit word", replace("*L_UNIT 1 MH", "*L_UNIT 1 NH"), "*L_UNIT", "HENRY, MH, UH"),
    ("missing *CONN", replace("*CONN\n*P data_in I\n*I ff_1:D I\n", ""), "*CAP\n1 data_in",
     r"has no \*CONN section"),
    ("unknown pin attribute", replace("*I ff_0:D I *D", "*I ff_0:D I *Q"), "*I ff_0:D I *Q", "unknown or short"),
    ("pin without direction", replace("*I ff_0:D I *D sg13g2_dfrbp_1", "*I ff_0:D"), "*I ff_0:D",
     "is not '\\*I\\|\\*P name"),
    # R2-2
    ("port given as *I", replace("*P data_in I\n", "*I data_in I\n"), "*I data_in I",
     r"\*I data_in names no instance pin: a \*I entry is instance:pin, and a port goes in \*P$"),
]


@pytest.mark.parametrize("case, text, where, message", BAD, ids=[case[0] for case in BAD])
def test_bad_input_names_file_and_line(tmp_path, case, text, where, message):
    path = write(tmp_path, text)
    number = line_of(text, where.split("\n")[0]) if "\n" not in where else \
        text[:text.index(where)].count("\n") + 1
    with pytest.raises(SpefError, match=message) as error:
        Spef(path)
    assert str(error.value).startswith(f"{path}:{number}: ")


def test_floating_node_with_capacitance_only(tmp_path):
    # to ground only: no current, eliminated, its capacitance seen by no pin
    text = replace("3 ff_0:D 3.8\n", "3 ff_0:D 3.8\n4 *1:5 0.9\n")
    reduced = reduce(Spef(write(tmp_path, text)), ["sense"])
    alone = reduce(Spef(write(tmp_path, GOOD, "good.spef")), ["sense"])
    assert reduced.unseen == {"sense": pytest.approx(0.9e-15, rel=1e-12, abs=0)}
    assert alone.unseen == {"sense": 0.0}
    assert np.array_equal(reduced.matrices, alone.matrices)


def test_floating_node_coupled_to_the_net(tmp_path):
    # a capacitive divider without a DC path
    text = replace("3 ff_0:D 3.8\n", "3 ff_0:D 3.8\n4 *1:5 0.9\n5 *1:5 *1:1 0.3\n")
    path = write(tmp_path, text)
    with pytest.raises(SpefError, match=r"node sense:5 has no resistive or inductive path to a pin of its net, "
                                        r"and a capacitor joins it to sense:1: a capacitive divider") as error:
        reduce(Spef(path), ["sense"])
    assert str(error.value).startswith(f"{path}:{line_of(text, '5 *1:5 *1:1 0.3')}: ")


def test_floating_resistive_island(tmp_path):
    # to ground only: eliminated with its resistor
    text = replace("3 ff_0:D 3.8\n", "3 ff_0:D 3.8\n4 *1:5 0.9\n5 *1:6 0.4\n").replace(
        "2 *1:1 ff_0:D 0.06\n", "2 *1:1 ff_0:D 0.06\n3 *1:5 *1:6 0.2\n")
    reduced = reduce(Spef(write(tmp_path, text)), ["sense"])
    alone = reduce(Spef(write(tmp_path, GOOD, "good.spef")), ["sense"])
    assert reduced.unseen == {"sense": pytest.approx(1.3e-15, rel=1e-12, abs=0)}
    assert reduced.eliminated == alone.eliminated
    assert np.array_equal(reduced.matrices, alone.matrices)


@pytest.mark.parametrize("coupling", ["*1:6 *1:1 0.3", "*1:1 *1:6 0.3", "*1:6 data_in:1 0.3"])
def test_floating_resistive_island_coupled(tmp_path, coupling):
    # coupled to its own net from either side, or to another net outside the group
    text = replace("3 ff_0:D 3.8\n", f"3 ff_0:D 3.8\n4 *1:5 0.9\n5 {coupling}\n").replace(
        "2 *1:1 ff_0:D 0.06\n", "2 *1:1 ff_0:D 0.06\n3 *1:5 *1:6 0.2\n")
    path = write(tmp_path, text)
    other = "data_in:1" if "data_in" in coupling else "sense:1"
    message = rf"node sense:6 has no resistive .* joins it to {other}: a capacitive"
    with pytest.raises(SpefError, match=message) as error:
        reduce(Spef(path), ["sense"])
    assert str(error.value).startswith(f"{path}:{line_of(text, coupling)}: ")


def test_pin_without_a_resistive_path(tmp_path):
    text = replace("*I ff_0:D I *D sg13g2_dfrbp_1\n", "*I ff_0:D I *D sg13g2_dfrbp_1\n*I ff_5:D I\n").replace(
        "3 ff_0:D 3.8\n", "3 ff_0:D 3.8\n4 ff_5:D 0.9\n")
    path = write(tmp_path, text)
    with pytest.raises(SpefError, match=r"pin ff_5:D of net sense has no resistive or inductive path to drv:X") \
            as error:
        reduce(Spef(path), ["sense"])
    assert str(error.value).startswith(f"{path}:{line_of(text, '*I ff_5:D I')}: ")


# lines named in tests/cases/README.md
PROJECT_BAD = {"bad_negative.spef": 38, "bad_floating.spef": 36, "bad_unknown_node.spef": 40,
               "bad_garbled.spef": 38, "bad_missing_end.spef": 24, "bad_missing_unit.spef": 16}


@pytest.mark.parametrize("name, number", sorted(PROJECT_BAD.items()))
def test_project_bad_cases(name, number):
    path = CASES / name
    with pytest.raises(SpefError) as error:
        spef = Spef(path)
        for net in spef.nets:
            reduce(spef, [net])
    assert re.match(rf"{re.escape(str(path))}:{number}: ", str(error.value)), str(error.value)


def test_spef_unit_words():
    from belowrail.units import spef_scale
    assert spef_scale("1", "MH") == pytest.approx(1e-3, rel=1e-6, abs=0)
    assert spef_scale("1", "HENRY") == 1.0
    assert spef_scale("1", "uh") == pytest.approx(1e-6, rel=1e-6, abs=0)
    assert spef_scale("10", "PS") == pytest.approx(1e-11, rel=1e-6, abs=0)
    assert spef_scale("1", "KOHM") == pytest.approx(1e3, rel=1e-6, abs=0)


def test_missing_file_is_a_spef_error(tmp_path):
    path = tmp_path / "missing.spef"
    with pytest.raises(SpefError, match=rf"^{re.escape(str(path))}: cannot be read: No such file"):
        Spef(path)


@pytest.mark.parametrize("text, message", [
    ("", "the file is empty"),
    ("\n  \n\t\n", "the file is empty: its 3 lines are blank or comments"),
    ("// header lost\n\n/* and\nthe nets */\n", "the file is empty: its 4 lines are blank or comments")],
    ids=["empty", "blank", "comments"])
def test_empty_file_is_named_empty(tmp_path, capsys, text, message):
    # R2-3
    from belowrail.mpr import reduce as command
    path = write(tmp_path, text)
    with pytest.raises(SpefError, match=rf"^{re.escape(str(path))}: {message}$"):
        Spef(path, keep_going=True)
    assert command.main([str(path)]) == 2
    assert capsys.readouterr().err == f"reduce: {path}: {message}\n"


def test_header_without_nets_is_not_empty(tmp_path):
    # the header alone holds no net, and no *D_NET is due after it
    spef = Spef(write(tmp_path, GOOD[:GOOD.index("*D_NET")]))
    assert spef.nets == {}
    with pytest.raises(SpefError, match=r"\*D_NET where \*L_UNIT is due"):
        Spef(write(tmp_path, GOOD[:GOOD.index("*L_UNIT")] + "*D_NET *1 7.5\n*CONN\n*P x I\n*END\n", "cut.spef"))


def test_reduce_command_names_a_missing_file(tmp_path, capsys):
    from belowrail.mpr import reduce as command
    path = tmp_path / "missing.spef"
    assert command.main([str(path)]) != 0
    captured = capsys.readouterr()
    assert captured.out == ""
    assert captured.err == f"reduce: {path}: cannot be read: No such file or directory\n"


# three nets: sense, data_in, then a third
THIRD = """
*D_NET last 0.5
*CONN
*P last O
*I ff_2:Q O *D sg13g2_dfrbp_1
*CAP
1 last 0.5
*RES
1 ff_2:Q last 0.03
*END
"""


def keep_going_case(tmp_path, old, new):
    text = replace(old, new) + THIRD
    return text, write(tmp_path, text)


def test_keep_going_refuses_one_net_and_reads_the_rest(tmp_path):
    text, path = keep_going_case(tmp_path, "2 *1:1 ff_0:D 0.06", "2 *1:1 ff_0:D -0.06")
    number = line_of(text, "2 *1:1 ff_0:D -0.06")
    with pytest.raises(SpefError, match=rf"^{re.escape(str(path))}:{number}: negative value"):
        Spef(path)
    spef = Spef(path, keep_going=True)
    assert list(spef.nets) == ["data_in", "last"]
    assert spef.refused == {"sense": f"{path}:{number}: negative value -0.06"}
    # the nets after it are read as usual
    assert [(pin.name, pin.line) for pin in spef.pins("last")] == [
        ("last", line_of(text, "*P last O")), ("ff_2:Q", line_of(text, "*I ff_2:Q O"))]
    assert [(r.first, r.second, r.value) for r in spef.elements("last", "RES")] == [("ff_2:Q", "last", 30.0)]
    assert reduce(spef, ["data_in"]).matrix(1).sum() == pytest.approx(1.25e-15, rel=1e-12, abs=0)


def test_keep_going_by_default_off(tmp_path):
    _, path = keep_going_case(tmp_path, "*CAP\n1 data_in 0.4", "*CAP\n1 data_in")
    with pytest.raises(SpefError, match="is not an element"):
        Spef(path)
    spef = Spef(path, keep_going=True)
    assert list(spef.nets) == ["sense", "last"]
    assert list(spef.refused) == ["data_in"]


def test_keep_going_garbled_d_net_line(tmp_path):
    text, path = keep_going_case(tmp_path, "*D_NET *1 7.5", "*D_NET *1 7.5x")
    spef = Spef(path, keep_going=True)
    assert list(spef.nets) == ["data_in", "last"]
    assert spef.refused == {"sense": f"{path}:{line_of(text, '*D_NET *1 7.5x')}: '7.5x' is not a number"}


def test_keep_going_unmapped_d_net_name(tmp_path):
    text, path = keep_going_case(tmp_path, "*D_NET *1 7.5", "*D_NET *8 7.5")
    spef = Spef(path, keep_going=True)
    assert list(spef.nets) == ["data_in", "last"]
    assert spef.refused == {"*8": f"{path}:{line_of(text, '*D_NET *8')}: *8 is not in *NAME_MAP"}


def test_keep_going_missing_end_before_the_next_net(tmp_path):
    text, path = keep_going_case(tmp_path, "1 *1:1 ff_0:D 2e-9\n*END\n", "1 *1:1 ff_0:D 2e-9\n")
    spef = Spef(path, keep_going=True)
    assert list(spef.nets) == ["data_in", "last"]
    assert spef.refused == {"sense": f"{path}:{line_of(text, '*D_NET *1')}: *D_NET sense has no *END (next "
                                     f"*D_NET at line {line_of(text, '*D_NET data_in')})"}


def test_keep_going_missing_end_at_the_end_of_the_file(tmp_path):
    text = GOOD + THIRD[:THIRD.rindex("*END")]
    path = write(tmp_path, text)
    spef = Spef(path, keep_going=True)
    assert list(spef.nets) == ["sense", "data_in"]
    assert spef.refused == {"last": f"{path}:{line_of(text, '*D_NET last')}: *D_NET last has no *END (the "
                                    f"file ends at line {len(text.splitlines())})"}


def test_keep_going_net_given_twice(tmp_path):
    text = GOOD + THIRD + THIRD
    path = write(tmp_path, text)
    spef = Spef(path, keep_going=True)
    assert list(spef.nets) == ["sense", "data_in"]
    second = text.splitlines().index("*D_NET last 0.5", line_of(text, "*D_NET last")) + 1
    assert spef.refused == {"last": f"{path}:{second}: net last appears twice"}
    with pytest.raises(SpefError, match="no \\*D_NET last"):
        spef.net("last")


def test_keep_going_refused_net_given_again(tmp_path):
    text = GOOD + THIRD.replace("1 last 0.5", "1 last -0.5") + THIRD
    path = write(tmp_path, text)
    spef = Spef(path, keep_going=True)
    assert list(spef.nets) == ["sense", "data_in"]
    second = text.splitlines().index("*D_NET last 0.5", line_of(text, "*D_NET last")) + 1
    assert spef.refused == {"last": f"{path}:{line_of(text, '1 last -0.5')}: negative value -0.5; "
                                    f"{path}:{second}: net last appears twice"}


@pytest.mark.parametrize("old, new, where", [
    ("*VERSION \"1.0\"", "*VERSON \"1.0\"", "*VERSON"),
    ("*R_UNIT 1 KOHM\n", "", "*L_UNIT"),
    ("*1 sense\n", "*1 sense\nsense2\n", "sense2"),
    ("*CAP\n1 data_in 0.4", "*CAP\n1 data_in 0.4\n*END\n*END", "*END\n*END")])
def test_keep_going_still_raises_outside_a_net(tmp_path, old, new, where):
    text, path = keep_going_case(tmp_path, old, new)
    number = text[:text.index(where)].count("\n") + 1 + where.count("\n")
    with pytest.raises(SpefError) as error:
        Spef(path, keep_going=True)
    assert str(error.value).startswith(f"{path}:{number}: ")


def test_keep_going_bad_net_without_end(tmp_path):
    text, path = keep_going_case(tmp_path, "2 *1:1 ff_0:D 0.06\n*INDUC\n1 *1:1 ff_0:D 2e-9\n*END\n",
                                 "2 *1:1 ff_0:D x\n*INDUC\n1 *1:1 ff_0:D 2e-9\n")
    spef = Spef(path, keep_going=True)
    assert list(spef.nets) == ["data_in", "last"]
    assert spef.refused == {"sense": f"{path}:{line_of(text, '2 *1:1 ff_0:D x')}: 'x' is not a number"}


def test_keep_going_resumes_after_the_end(tmp_path):
    # a stray *END after a refused net is read again as the file's own
    text, path = keep_going_case(tmp_path, "1 *1:1 ff_0:D 2e-9\n*END\n", "1 *1:1 ff_0:D -2e-9\n*END\n*END\n")
    with pytest.raises(SpefError, match=rf"^{re.escape(str(path))}:{line_of(text, '2e-9') + 2}: \*END outside"):
        Spef(path, keep_going=True)


def test_port_through_the_name_map(tmp_path):
    text = replace("*2 drv\n", "*2 drv\n*9 data_in\n").replace("data_in I *C 0 0", "*9 I *C 0 0")
    assert Spef(write(tmp_path, text)).ports == {"data_in": "I"}
    with pytest.raises(SpefError, match=r"\*8 is not in \*NAME_MAP"):
        Spef(write(tmp_path, text.replace("*9 I *C 0 0", "*8 I *C 0 0"), "unmapped.spef"))
