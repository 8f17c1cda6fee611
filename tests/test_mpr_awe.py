import re
from pathlib import Path

import numpy as np
import pytest

from belowrail.mpr import awe, reduce as command, transfer
from belowrail.mpr.eliminate import reduce
from belowrail.mpr.spef import Spef, SpefError

CASES = Path(__file__).parent / "cases"

HEADER = """\
*SPEF "IEEE 1481-1998"
*DESIGN "mpr_nets"
*DIVIDER /
*DELIMITER :
*BUS_DELIMITER [ ]
*T_UNIT 1 PS
*C_UNIT 1 FF
*R_UNIT 1 OHM
*L_UNIT 1 HENRY
"""


def d_net(name, pins, capacitors=(), resistors=(), inductors=()):
    """*D_NET text; pins are '*I u1:Y O' lines, elements tuples of nodes and a value in file units."""
    lines = [f"*D_NET {name} {sum(c[-1] for c in capacitors):.6g}", "*CONN", *pins, "*CAP"]
    lines += [f"{number} {' '.join(map(str, c))}" for number, c in enumerate(capacitors, 1)]
    lines += ["*RES"] + [f"{number} {a} {b} {value}" for number, (a, b, value) in enumerate(resistors, 1)]
    if inductors:
        lines += ["*INDUC"] + [f"{number} {a} {b} {value}" for number, (a, b, value) in enumerate(inductors, 1)]
    return "\n".join(lines + ["*END", ""])


def write(tmp_path, *nets, name="nets.spef"):
    path = tmp_path / name
    path.write_text(HEADER + "\n" + "\n".join(nets))
    return Spef(path)


def compare(spef, nets, driver):
    """MPR and AWE moments 0..3 from driver; their differences (terminals, 5), Elmore last."""
    reduced = reduce(spef, nets)
    values = transfer.sources(reduced.pins, driver)
    mpr = transfer.mpr_moments(reduced, values)
    reference = awe.moments(spef, nets, values)
    return reduced, mpr, reference, transfer.differences(mpr, reference)


def line(name, sections, resistance, capacitance, inductance=0.0, driver="drv:X", load="ff:D"):
    """One line of equal sections: R, then L if any, ground C at the section's end node."""
    resistors, inductors, capacitors = [], [], []
    previous = driver
    for section in range(1, sections + 1):
        end = load if section == sections else f"{name}:{2 * section}"
        middle = f"{name}:{2 * section - 1}" if inductance else end
        resistors.append((previous, middle, resistance / sections))
        if inductance:
            inductors.append((middle, end, inductance / sections))
        capacitors.append((end, capacitance / sections))
        previous = end
    return resistors, inductors, capacitors


def coupled_lines(sections, inductance=50e-12, mirrored=True):
    """The paper's two lines (Example section): 200 ohm, 15 fF, 50 pH each, 3 fF between them.

    Each coupling capacitor is listed in both nets' *CAP, or (mirrored=False) in line_a's only."""
    parts = {own: line(f"line_{own}", sections, 200.0, 15.0, inductance, f"drv_{own}:X", f"ff_{own}:D")
             for own in "ab"}
    ends = {own: [node for node, _ in parts[own][2]] for own in "ab"}
    nets = []
    for own, other in (("a", "b"), ("b", "a")):
        resistors, inductors, capacitors = parts[own]
        if mirrored or own == "a":
            capacitors = capacitors + [(mine, theirs, 3.0 / sections) for mine, theirs in zip(ends[own], ends[other])]
        nets.append(d_net(f"line_{own}", [f"*I drv_{own}:X O", f"*I ff_{own}:D I"], capacitors, resistors,
                          inductors))
    return nets


def rlc_line(sections):
    resistors, inductors, capacitors = line("rlc", sections, 200.0, 15.0, 50e-12)
    return d_net("rlc", ["*I drv:X O", "*I ff:D I"], capacitors, resistors, inductors)


def test_hand_elmore_of_two_section_ladder(tmp_path):
    r1, c1, r2, c2 = 150.0, 4.0e-15, 270.0, 7.0e-15
    spef = write(tmp_path, d_net("ladder", ["*I drv:X O", "*I ff:D I"], [("ladder:1", 4.0), ("ff:D", 7.0)],
                                 [("drv:X", "ladder:1", 150), ("ladder:1", "ff:D", 270)]))
    _, mpr, reference, _ = compare(spef, ["ladder"], "drv:X")
    hand = r1 * (c1 + c2) + r2 * c2
    assert hand == pytest.approx(3.54e-12, rel=1e-6, abs=0)
    assert transfer.elmore(mpr)[1] == pytest.approx(hand, rel=1e-12, abs=0)
    assert transfer.elmore(reference)[1] == pytest.approx(hand, rel=1e-12, abs=0)


NETS = {
    "three-pin star": [d_net("star", ["*I drv:X O", "*I ff_0:D I", "*I ff_1:D I"],
                             [("drv:X", 0.6), ("star:1", 2.3), ("ff_0:D", 1.7), ("ff_1:D", 3.1)],
                             [("drv:X", "star:1", 110), ("star:1", "ff_0:D", 270), ("star:1", "ff_1:D", 430)])],
    "chain with a dangling stub": [d_net(
        "stub", ["*I drv:X O", "*I ff:D I"],
        [("drv:X", 0.9), ("stub:1", 1.3), ("stub:2", 2.2), ("ff:D", 1.6), ("stub:3", 0.7), ("stub:4", 2.9)],
        [("drv:X", "stub:1", 60), ("stub:1", "stub:2", 140), ("stub:2", "ff:D", 80),
         ("stub:1", "stub:3", 95), ("stub:3", "stub:4", 170)])],
    "mesh with a loop": [d_net(
        "mesh", ["*I drv:X O", "*I ff_0:D I", "*I ff_1:D I"],
        [("drv:X", 0.5), ("mesh:1", 1.1), ("mesh:2", 2.4), ("mesh:3", 1.8), ("ff_0:D", 3.3), ("ff_1:D", 2.7)],
        [("drv:X", "mesh:1", 40), ("mesh:1", "mesh:2", 120), ("mesh:2", "ff_0:D", 90),
         ("mesh:1", "mesh:3", 210), ("mesh:3", "ff_1:D", 55), ("mesh:2", "mesh:3", 300)])],
    "one resistor": [d_net("data_in", ["*P data_in I", "*I ff:D I"], [("data_in", 1.4), ("ff:D", 2.1)],
                           [("data_in", "ff:D", 120)])],
    # ff_near:D through 0 ohm
    "pins on the driver's node": [d_net(
        "shared", ["*I drv:X O", "*I ff_near:D I", "*I ff_bare:D I", "*I ff_far:D I"],
        [("drv:X", 1.1), ("ff_near:D", 0.7), ("shared:1", 2.0), ("ff_far:D", 2.6)],
        [("drv:X", "ff_near:D", 0), ("drv:X", "ff_bare:D", 35), ("drv:X", "shared:1", 150),
         ("shared:1", "ff_far:D", 220)])],
    "R-L-C line": [rlc_line(7)],
    "coupled RLC lines": coupled_lines(8),
    "coupled RC lines, listed once": coupled_lines(6, inductance=0.0, mirrored=False),
}


@pytest.mark.parametrize("case", list(NETS))
def test_mpr_matches_awe(tmp_path, case):
    spef = write(tmp_path, *NETS[case])
    nets = list(spef.nets)
    for pins in [spef.pins(net) for net in nets]:
        driver = transfer.default_driver(pins, pins[0].net)
        reduced, mpr, reference, gaps = compare(spef, nets, driver)
        assert np.nanmax(gaps) <= transfer.RELATIVE, (case, driver, gaps)
        assert mpr.shape == (len(reduced.pins), 4)


def test_pins_on_the_drivers_node(tmp_path):
    spef = write(tmp_path, *NETS["pins on the driver's node"])
    reduced, mpr, reference, _ = compare(spef, ["shared"], "drv:X")
    assert reduced.shorted == {"ff_near:D": "drv:X"}
    names = [pin.name for pin in reduced.pins]
    near, bare = names.index("ff_near:D"), names.index("ff_bare:D")
    assert mpr[near].tolist() == [1.0, 0.0, 0.0, 0.0]
    assert mpr[bare].tolist() == [1.0, 0.0, 0.0, 0.0]
    assert abs(reference[bare, 1]) <= 1e-9 * np.abs(reference[:, 1]).max()


def test_victim_far_end_has_zero_m0(tmp_path):
    spef = write(tmp_path, *coupled_lines(8))
    reduced, mpr, reference, gaps = compare(spef, ["line_a", "line_b"], "drv_a:X")
    victim = [pin.name for pin in reduced.pins].index("ff_b:D")
    assert transfer.quiet(reference)[victim] and mpr[victim, 0] == 0.0
    # crosstalk rises first
    assert mpr[victim, 1] > 0 and reference[victim, 1] == pytest.approx(mpr[victim, 1], rel=1e-9, abs=0)
    assert np.isnan(gaps[victim, -1])


@pytest.mark.parametrize("mirrored", [True, False])
def test_coupling_capacitance_counted_once(tmp_path, mirrored):
    spef = write(tmp_path, *coupled_lines(6, mirrored=mirrored))
    reduced = reduce(spef, ["line_a", "line_b"])
    order_1 = reduced.matrix(1)
    a, b = ([index for index, pin in enumerate(reduced.pins) if pin.net == net] for net in ("line_a", "line_b"))
    # lines at 1 and 0 V at DC: order 1 of the current between them is the coupling capacitance
    assert -order_1[np.ix_(a, b)].sum() == pytest.approx(3e-15, rel=1e-12, abs=0)
    assert order_1.sum() == pytest.approx(30e-15, rel=1e-12, abs=0)
    # alone: listed coupling grounded
    assert reduce(spef, ["line_a"]).matrix(1).sum() == pytest.approx(18e-15, rel=1e-12, abs=0)
    assert reduce(spef, ["line_b"]).matrix(1).sum() == pytest.approx(18e-15 if mirrored else 15e-15, rel=1e-12, abs=0)


def test_differences_just_past_the_limit():
    reference = np.array([[1.0, 0.0, 0.0, 0.0],
                          [1.0, -2e-12, 5e-24, -1e-35],
                          [0.0, 4e-13, -1e-24, 3e-36],
                          [1.0, -8e-12, 6e-23, -4e-34]])
    for share, passes in ((0.99e-9, True), (1.01e-9, False)):
        for row, column in ((1, 1), (3, 2), (1, 4)):
            mpr = reference.copy()
            if column == 4:
                # Elmore through m1
                mpr[row, 1] *= 1 + share
            else:
                mpr[row, column] *= 1 + share
            gap = transfer.differences(mpr, reference)[row, column]
            assert (gap <= transfer.RELATIVE) == passes, (row, column, share, gap)
        # victim against largest |m1|
        mpr = reference.copy()
        mpr[2, 1] += share * 8e-12
        assert (np.nanmax(transfer.differences(mpr, reference)) <= transfer.RELATIVE) == passes


@pytest.mark.parametrize("largest_first", [True, False])
def test_victim_scale_is_the_largest_m1_in_either_order(largest_first):
    rows = [[1.0, -8e-12, 0.0, 0.0], [1.0, -2e-12, 0.0, 0.0], [0.0, 4e-13, 0.0, 0.0]]
    reference = np.array(rows if largest_first else [rows[1], rows[0], rows[2]])
    mpr = reference.copy()
    mpr[2, 1] += 4e-21
    assert transfer.differences(mpr, reference)[2, 1] == pytest.approx(4e-21 / 8e-12, rel=1e-6, abs=0)


def peak(tmp_path, text, nets):
    path = tmp_path / "big.spef"
    path.write_text(text)
    return reduce(Spef(path), nets).frontier


def test_frontier_peak_independent_of_sections(tmp_path):
    chain, lines = {}, {}
    for sections in (10, 100, 1000, 10000):
        resistors, _, capacitors = line("chain", sections, 5000.0, 2000.0)
        text = HEADER + d_net("chain", ["*I drv:X O", "*I ff:D I"], capacitors, resistors)
        chain[sections] = peak(tmp_path, text, ["chain"])
        lines[sections] = peak(tmp_path, HEADER + "\n".join(coupled_lines(sections, mirrored=False)),
                               ["line_a", "line_b"])
    assert len(set(chain.values())) == 1, chain
    assert len(set(lines.values())) == 1, lines
    assert chain[10] == (3, 4)


def test_command_compares_coupled_lines(tmp_path, capsys):
    spef = write(tmp_path, *coupled_lines(5))
    assert command.main([spef.path, "--couple", "line_a,line_b", "--awe"]) == 0
    out = capsys.readouterr().out
    assert "frontier peak" in out and "m0 = 0" in out
    assert re.search(r"worst MPR-AWE difference \S+ .*limit 1e-09", out)


@pytest.mark.parametrize("share, status", [(0.5e-9, 0), (2e-9, 1)])
def test_command_fails_past_the_limit(tmp_path, monkeypatch, capsys, share, status):
    spef = write(tmp_path, *NETS["three-pin star"])
    exact = transfer.mpr_moments
    monkeypatch.setattr(transfer, "mpr_moments", lambda *arguments: exact(*arguments) * (1 + share))
    assert command.main([spef.path, "--awe"]) == status


def test_command_needs_one_driver(tmp_path, capsys):
    spef = write(tmp_path, d_net("loads", ["*I ff_0:D I", "*I ff_1:D I"], [("ff_0:D", 1.0), ("ff_1:D", 1.0)],
                                 [("ff_0:D", "ff_1:D", 50)]),
                 d_net("two", ["*I drv_0:X O", "*I drv_1:X O"], [("drv_0:X", 1.0)], [("drv_0:X", "drv_1:X", 50)]))
    assert command.main([spef.path, "--awe"]) == 1
    out = capsys.readouterr().out
    assert "net loads has no driving pin" in out and "net two has 2 driving pins" in out
    assert command.main([spef.path, "--awe", "--driver", "ff_0:D"]) == 1


def test_command_reports_capacitive_divider(tmp_path, capsys):
    spef = write(tmp_path, d_net("island", ["*I drv:X O", "*I ff:D I"],
                                 [("drv:X", 1.0), ("island:1", 2.0), ("island:2", 0.5), ("island:2", "island:1", 0.3),
                                  ("ff:D", 1.5)],
                                 [("drv:X", "island:1", 80), ("island:1", "ff:D", 45)]))
    assert command.main([spef.path]) == 1
    number = Path(spef.path).read_text().splitlines().index("4 island:2 island:1 0.3") + 1
    assert (f"{spef.path}:{number}: node island:2 has no resistive or inductive path to a pin of its net, and a "
            "capacitor joins it to island:1") in capsys.readouterr().out


ISLAND_PINS = ["*I drv:X O", "*I ff:D I"]
ISLAND_CAPACITORS = [("drv:X", 1.0), ("island:1", 2.0), ("island:2", 0.5), ("ff:D", 1.5)]


@pytest.mark.parametrize("resistors", [[("drv:X", "ff:D", 80), ("island:1", "island:2", 45)],
                                       [("drv:X", "ff:D", 80), ("island:1", "island:2", 45),
                                        ("island:2", "island:3", 0)],
                                       [("drv:X", "ff:D", 80)]],
                         ids=["resistive island", "island with a short", "capacitor-only nodes"])
def test_floating_parts_left_out_by_both(tmp_path, resistors):
    # to ground only: no current, the same moments as without the island
    spef = write(tmp_path, d_net("island", ISLAND_PINS, ISLAND_CAPACITORS, resistors))
    plain = write(tmp_path, d_net("island", ISLAND_PINS, [ISLAND_CAPACITORS[0], ISLAND_CAPACITORS[3]],
                                  resistors[:1]), name="plain.spef")
    reduced, mpr, reference, differences = compare(spef, ["island"], "drv:X")
    assert reduced.unseen == {"island": pytest.approx(2.5e-15, rel=1e-12, abs=0)}
    assert np.max(np.abs(differences)) <= 1e-12
    assert np.array_equal(reduced.matrices, reduce(plain, ["island"]).matrices)
    assert np.array_equal(reference, awe.moments(plain, ["island"], {"drv:X": 1.0}))


def test_capacitive_divider_refused_by_both(tmp_path):
    capacitors = ISLAND_CAPACITORS + [("island:2", "drv:X", 0.2)]
    spef = write(tmp_path, d_net("island", ISLAND_PINS, capacitors,
                                 [("drv:X", "ff:D", 80), ("island:1", "island:2", 45)]))
    number = Path(spef.path).read_text().splitlines().index("5 island:2 drv:X 0.2") + 1
    message = rf"^{re.escape(spef.path)}:{number}: node island:2 has no resistive .* joins it to drv:X"
    with pytest.raises(SpefError, match=message):
        reduce(spef, ["island"])
    with pytest.raises(SpefError, match=message):
        awe.moments(spef, ["island"], {"drv:X": 1.0})


def test_pin_without_path_refused_by_both(tmp_path):
    spef = write(tmp_path, d_net("split", ["*I drv:X O", "*I ff_0:D I", "*I ff_1:D I"],
                                 [("split:1", 2.0), ("ff_0:D", 1.0), ("ff_1:D", 1.5)],
                                 [("drv:X", "split:1", 100), ("split:1", "ff_0:D", 50)]))
    number = Path(spef.path).read_text().splitlines().index("*I ff_1:D I") + 1
    message = rf"^{re.escape(spef.path)}:{number}: pin ff_1:D of net split has no resistive or inductive path to drv:X"
    with pytest.raises(SpefError, match=message):
        reduce(spef, ["split"])
    with pytest.raises(SpefError, match=message):
        awe.moments(spef, ["split"], {"drv:X": 1.0})


def test_line_without_driver_has_no_moments(tmp_path):
    nets = coupled_lines(4)
    nets[1] = nets[1].replace("*I drv_b:X O", "*I drv_b:X I")
    spef = write(tmp_path, *nets)
    reduced = reduce(spef, ["line_a", "line_b"])
    values = transfer.sources(reduced.pins, "drv_a:X")
    assert values == {"drv_a:X": 1.0}
    with pytest.raises(ValueError, match="Y_0 over the open terminals .* is singular"):
        transfer.mpr_moments(reduced, values)
    with pytest.raises(ValueError, match="singular"):
        awe.moments(spef, ["line_a", "line_b"], values)


def test_pins_joined_by_inductors_alone_refused(tmp_path):
    spef = write(tmp_path, d_net("fork", ["*I drv:X O", "*I ff_0:D I", "*I ff_1:D I"],
                                 [("fork:1", 2.0), ("ff_0:D", 1.0), ("ff_1:D", 1.5)],
                                 [("drv:X", "fork:1", 100)],
                                 [("fork:1", "ff_0:D", 3e-12), ("fork:1", "ff_1:D", 4e-12)]))
    reduced = reduce(spef, ["fork"])
    with pytest.raises(ValueError, match="through inductors alone"):
        transfer.mpr_moments(reduced, {"drv:X": 1.0})


def test_project_nets(capsys):
    """Every net of tests/cases, MPR against AWE through the command."""
    paths = sorted(CASES.glob("net_*.spef"))
    assert paths
    for path in paths:
        couple = ["--couple", "line_a,line_b"] if "coupled" in path.name else []
        assert command.main([str(path), "--awe", *couple]) == 0, capsys.readouterr().out
