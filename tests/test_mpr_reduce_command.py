import os
from pathlib import Path
import re

import numpy as np
import pytest

from belowrail.mpr import awe, realise, reduce as command, spef_write
from belowrail.mpr.spef import Spef
from test_mpr_spef_write import opensta

CASES = Path(__file__).parent / "cases"
THREE_NETS = CASES / "net_three_nets.spef"
# drivers of net_three_nets.spef in OpenSTA's names
DRIVERS = {"data_in", "u1/X", "u2/X"}


def run(capsys, *arguments):
    code = command.main([str(argument) for argument in arguments])
    return code, capsys.readouterr().out


@pytest.mark.parametrize("form", ["tree", "rnet"])
def test_written_file_read_by_opensta(tmp_path, capsys, form):
    # a port drives data_in, the cells u1 and u2 (instance pins with *D) drive n1 and n2
    out = tmp_path / f"{form}.spef"
    code, printed = run(capsys, THREE_NETS, "-o", out, "--form", form)
    assert code == 0, printed
    text = out.read_text()
    if form == "tree":
        assert list(Spef(out).nets) == ["data_in", "n1", "n2"]
        # data_in:2 and n1:4 are inner nodes of chains; the other inner nodes branch or couple
        assert f"wrote {out}: 3 of 3 nets as tree *D_NET, at most 7 pi sections a chain: 2 reduced, 1 kept as " \
               "they are (no node dropped), 0 refused" in printed, printed
        assert "  tree *D_NET before and after: 14 -> 12 resistors, 20 -> 17 capacitors, 17 -> 15 nodes" in printed
        assert "//" not in text
    else:
        assert f"wrote {out}: 3 of 3 nets, 2 as *R_NET, 1 as tree *D_NET where an *R_NET lacks the driving cell " \
               "(0 kept as they are), 0 refused" in printed, printed
        comment = "// net data_in is a tree *D_NET: port data_in drives it, and an *R_NET needs the driving cell"
        lines = text.splitlines()
        assert lines[lines.index(comment) + 1].startswith("*D_NET data_in "), text
        assert comment[3:] in printed
        assert "*R_NET n1 " in text and "*R_NET n2 " in text
    commands = ["report_parasitic_annotation -report_unannotated",
                "report_dcalc -from u1/A -to u1/X -digits 5", "report_dcalc -from u2/A -to u2/X -digits 5"]
    before, reports, _ = opensta(tmp_path, THREE_NETS, [out], commands)
    report = reports[out.name]
    for output in (before, report):
        assert not re.search(r"\b(Warning|Error)\b", output), output
    unannotated = report[report.index("unannotated drivers."):report.index("partially")].split()
    assert not DRIVERS & set(unannotated), report
    assert "Found 0 partially unannotated drivers." in report, report
    assert report.count("Delay =") == 4, report


def test_refused_nets_are_named_and_the_rest_written(tmp_path, capsys):
    source = (CASES / "net_star.spef").read_text()
    bad = ("\n*D_NET sense 3\n\n*CONN\n*I drv2:X O *D sg13g2_buf_1\n*I ff_9:D I *D sg13g2_dfrbp_1\n\n*CAP\n"
           "1 drv2:X 1\n2 ff_9:D 2\n\n*RES\n1 drv2:X ff_9:D -140\n*END\n")
    path = tmp_path / "two.spef"
    path.write_text(source + bad)
    line = (source + bad).splitlines().index("1 drv2:X ff_9:D -140") + 1
    out = tmp_path / "out.spef"
    code, printed = run(capsys, path, "-o", out, "--subckt", tmp_path / "out.sp")
    assert code == 1, printed
    refused = [text for text in printed.splitlines() if text.startswith("refused:")]
    assert refused == [f"refused: sense: {path}:{line}: negative value -140"], printed
    assert list(Spef(out).nets) == ["star"]
    assert ".subckt star " in (tmp_path / "out.sp").read_text()
    assert "sense" not in out.read_text()


def test_summary_counts_written_kept_and_refused_nets(tmp_path, capsys):
    # R2-4: star is written as it is, sense is refused by the reader and mesh by the writer
    source = (CASES / "net_star.spef").read_text()
    mesh = (CASES / "net_mesh.spef").read_text()
    bad = ("\n*D_NET sense 3\n\n*CONN\n*I drv2:X O *D sg13g2_buf_1\n*I ff_9:D I *D sg13g2_dfrbp_1\n\n*CAP\n"
           "1 drv2:X 1\n2 ff_9:D 2\n\n*RES\n1 drv2:X ff_9:D -140\n*END\n")
    path = tmp_path / "three.spef"
    path.write_text(source + bad + mesh[mesh.index("*D_NET"):])
    out, subckt = tmp_path / "out.spef", tmp_path / "out.sp"
    code, printed = run(capsys, path, "-o", out, "--subckt", subckt)
    assert code == 1, printed
    assert f"wrote {out}: 1 of 3 nets as tree *D_NET, at most 7 pi sections a chain: 0 reduced, 1 kept as they are " \
           "(no node dropped), 2 refused" in printed, printed
    assert "  tree *D_NET before and after: 3 -> 3 resistors, 4 -> 4 capacitors, 4 -> 4 nodes" in printed
    assert f"wrote {subckt}: 2 subcircuits, 0 realised, 2 written as the net itself, 1 refused" in printed, printed
    assert re.findall(r"^(refused|failed): (\w+)", printed, re.M) == [("refused", "sense"), ("failed", "mesh")]
    # all written: 0 refused and status 0
    code, printed = run(capsys, CASES / "net_stub.spef", "-o", out)
    assert code == 0
    assert f"wrote {out}: 1 of 1 nets as tree *D_NET, at most 7 pi sections a chain: 1 reduced, 0 kept as they " \
           "are (no node dropped), 0 refused" in printed, printed


def test_net_without_driver_is_named_once(tmp_path, capsys):
    # R2-5: one header, one failure line for the reduction and the writer together
    path = tmp_path / "loads.spef"
    path.write_text((CASES / "reader_floating_parts.spef").read_text().replace("*I *2:X O", "*I *2:X I"))
    out = tmp_path / "out.spef"
    code, printed = run(capsys, path, "-o", out)
    assert code == 1
    lines = printed.splitlines()
    assert [line for line in lines if line.startswith("[")] == [
        "[1/1] sense: 2 terminals, 2 nodes eliminated, frontier peak 3 nodes 4 branches, 1.6 fF of sense on parts "
        "that no pin sees"]
    assert [line for line in lines if "driving pin" in line] == [
        f"failed: sense: net sense has no driving pin; name one with --driver (also not written to {out})"]
    assert f"wrote {out}: 0 of 1 nets" in printed and ", 1 refused" in printed


def test_a_refusal_at_a_line_worded_apart_by_the_writer_is_one_line(tmp_path, capsys):
    # R2-5: the reducer and the tree writer word the floating divider of bad_floating apart, at one line
    out = tmp_path / "out.spef"
    code, printed = run(capsys, CASES / "bad_floating.spef", "-o", out)
    assert code == 1
    failed = [line for line in printed.splitlines() if line.startswith("failed:")]
    assert len(failed) == 1, failed
    assert "bad_floating.spef:36:" in failed[0] and failed[0].endswith(f"(also not written to {out})")


def test_failures_of_other_causes_keep_their_lines():
    failures = command.Failures("a.spef")
    failures.add("x", "x: net x has no driving pin", ValueError("net x has no driving pin"))
    failures.add("x", "x not written to o.spef: a.spef: net x has no driving pin", "a.spef: net x has no driving pin",
                 "not written to o.spef")
    failures.add("x", "x not written to o.sp: its loop", "its loop", "not written to o.sp")
    failures.add("y", "y not written to o.spef: a.spef: net y has no driving pin", "a.spef: net y has no driving pin",
                 "not written to o.spef")
    failures.add(None, "check: a miss")
    failures.add(None, "check: a miss")
    assert failures.lines() == ["x: net x has no driving pin (also not written to o.spef)",
                                "x not written to o.sp: its loop",
                                "y not written to o.spef: a.spef: net y has no driving pin",
                                "check: a miss", "check: a miss"]


def test_net_the_writer_refuses_fails_the_command(tmp_path, capsys):
    out = tmp_path / "mesh.spef"
    code, printed = run(capsys, CASES / "net_mesh.spef", "-o", out)
    assert code == 1
    assert re.search(r"^failed: mesh not written to \S+: .*net mesh has a loop of resistors", printed, re.M), printed
    assert "*D_NET" not in out.read_text()


@pytest.mark.parametrize("values, expected", [
    ([(3e-13, "a from drv_a:X"), (1e-15, "b from drv_b:X")], (3e-13, "a from drv_a:X")),
    ([(1e-15, "b from drv_b:X"), (3e-13, "a from drv_a:X")], (3e-13, "a from drv_a:X")),
    ([(2e-14, "a"), (float("nan"), "b"), (5e-14, "c")], "b"),
    ([(0.0, "a"), (0.0, "b")], (0.0, "a")),
    ([], None),
])
def test_worst_difference_pick(values, expected):
    found = command.worst(values)
    if isinstance(expected, str):
        assert found[1] == expected
    else:
        assert found == expected


def test_worst_difference_reported(capsys):
    # two nets of one file, the larger difference printed whichever net it falls on
    code, printed = run(capsys, THREE_NETS, "--awe")
    assert code == 0
    gaps = {}
    for block in re.split(r"^\[\d/3\] ", printed, flags=re.M)[1:]:
        net = block.split(":")[0]
        # the differences of every moment and of Elmore delay
        values = [line.split()[-1] for line in block.splitlines() if re.match(r"  \S+ +(m\d|elmore s) ", line)]
        gaps[net] = max(float(value) for value in values if value != "-")
    assert len(gaps) == 3
    net = max(gaps, key=gaps.get)
    match = re.search(r"^worst MPR-AWE difference (\S+) \((\S+) from", printed, re.M)
    assert match and match.group(2) == net, printed


def moments_at_ports(text, spef, nets):
    """Transfer moments of the subcircuit at its ports (pins in *CONN order) and AWE's, from each net's driver."""
    pins = [pin for net in nets for pin in spef.pins(net)]
    ports = realise.parse(text)[0]
    assert len(ports) == len(pins)
    for net in nets:
        driver = next(index for index, pin in enumerate(pins) if pin.drives and pin.net == net)
        voltages, _ = realise.moments(text, {ports[driver]: 1.0})
        yield voltages, awe.moments(spef, nets, {pins[driver].name: 1.0}, 4)


@pytest.mark.parametrize("case, net, sizes", [("net_stub", "stub", (10, 11)), ("net_h_tree", "clk_tree", (31, 31)),
                                              ("net_mesh", "mesh", (24, 12))])
def test_subckt_is_the_smaller_of_realisation_and_net(tmp_path, capsys, case, net, sizes):
    # elements of the realisation and of the net: the stub's dangling branch is lumped, the H-tree's nine
    # pins and seven branch nodes are all kept, and the mesh's loop leaves its three pins alone kept,
    # with dense terminal matrices
    realised = sizes[0] < sizes[1]
    out = tmp_path / "out.sp"
    code, printed = run(capsys, CASES / f"{case}.spef", "--subckt", out)
    assert code == 0, printed
    text = out.read_text()
    assert f"1 subcircuits, {int(realised)} realised, {int(not realised)} written as the net itself" in printed
    if realised:
        assert "Moments Preserving Reduction, orders -1 to 3 exact" in text
        assert len([line for line in text.splitlines() if line[:1] and line[0] in "RCLV"]) == sizes[0]
    else:
        assert f"as it is: {net}: its realisation has {sizes[0]} elements and the net {sizes[1]}" in printed
        assert len([line for line in text.splitlines() if line[:1] and line[0] in "rclv"]) == sizes[1]
    spef = Spef(CASES / f"{case}.spef")
    for voltages, reference in moments_at_ports(text, spef, [net]):
        assert np.max(np.abs(voltages - reference) / np.abs(reference).max(axis=0)) <= 1e-9


def test_subckt_ports_follow_the_pins(tmp_path, capsys):
    # ff_near:D is shorted to the driver: its port joins it by a 0 V source
    out = tmp_path / "out.sp"
    code, _ = run(capsys, CASES / "net_pin_on_driver.spef", "--subckt", out)
    assert code == 0
    text = out.read_text()
    ports = re.search(r"^\.subckt shared (.*)$", text, re.M).group(1).split()
    assert ports == ["drv_X", "ff_near_D", "ff_far_D"]
    assert re.search(r"^V1 ff_near_D drv_X 0$", text, re.M), text


def test_couple_with_a_refused_net(tmp_path, capsys):
    source = (CASES / "net_star.spef").read_text()
    path = tmp_path / "two.spef"
    path.write_text(source + "\n*D_NET sense 3\n\n*CONN\n*I drv2:X O\n\n*RES\n1 drv2:X sense:1 x\n*END\n")
    code = command.main([str(path), "--couple", "star,sense"])
    assert code == 2
    assert "net sense of --couple is refused" in capsys.readouterr().err


def test_sections_must_be_positive(capsys):
    assert command.main([str(THREE_NETS), "-o", "/dev/null", "--sections", "0"]) == 2
    assert "--sections must be 1 or more" in capsys.readouterr().err


def test_rnet_file_of_a_port_driven_net(tmp_path):
    notes = spef_write.write(tmp_path / "port.spef", CASES / "net_one_resistor.spef", form="rnet")
    assert notes == ["net data_in is a tree *D_NET: port data_in drives it, and an *R_NET needs the driving cell"]
    assert list(Spef(tmp_path / "port.spef").nets) == ["data_in"]


def test_opensta_check_of_a_net_coupled_to_another(tmp_path):
    # n1 couples 1.2 fF to n2:1, which the one-net design of n1 does not hold: both written forms
    # ground it at n1:2, where OpenSTA puts it by default, so OpenSTA reads them without Warning 1650
    from belowrail.mpr import opensta
    library = Path(__file__).parent.parent / "lib/typ_1p20V_25C/sg13g2_belowrail_typ_1p20V_25C.lib"
    results = opensta.dcalc(THREE_NETS, "n1", library, forms=("full", "tree"), folder=tmp_path, sections=8)
    full = (tmp_path / "full.spef").read_text()
    assert "n2:1" not in full and "\n9 n1:2 1.2\n" in full
    assert "n2:1" not in (tmp_path / "tree.spef").read_text()
    arc = ("delay", "u1/A", "u1/X", "rise")
    assert results["tree"].value(*arc) == pytest.approx(results["full"].value(*arc), rel=1e-3, abs=0)


def test_opensta_grounds_couplings_by_default(tmp_path):
    # what single_net and grounded() rely on: the whole design times the same with each coupling line
    # grounded at the node of the net that lists it
    text = THREE_NETS.read_text()
    grounded = text.replace("9 n1:2 n2:1 1.2\n", "9 n1:2 1.2\n").replace("5 n2:2 data_in:1 0.3\n", "5 n2:2 0.3\n")
    assert grounded.count("\n") == text.count("\n") and grounded != text
    (tmp_path / "grounded.spef").write_text(grounded)
    commands = ["report_dcalc -from u1/A -to u1/X -digits 6", "report_dcalc -from u2/A -to u2/X -digits 6",
                "report_net -digits 6 n1", "report_net -digits 6 n2"]
    _, reports, _ = opensta(tmp_path, THREE_NETS, [THREE_NETS, tmp_path / "grounded.spef"], commands)
    figures = {name: re.findall(r"(?:Delay = |Ceff=|capacitance: )([\d.-]+)", report) for name, report in reports.items()}
    assert len(figures[THREE_NETS.name]) >= 12, reports
    assert figures[THREE_NETS.name] == figures["grounded.spef"]


def test_subckt_file_runs_in_ngspice(tmp_path, capsys):
    # every subcircuit of the file instantiated, its first port driven at 1 V and the others leaking
    # to ground: at DC every port of a net sits at 1 V
    import subprocess
    out = tmp_path / "nets.sp"
    code, _ = run(capsys, THREE_NETS, "--subckt", out)
    assert code == 0
    subckts = re.findall(r"^\.subckt (\S+) (.*)$", out.read_text(), re.M)
    assert [name for name, _ in subckts] == ["data_in", "n1", "n2"]
    deck = [f"* {out.name}", f".include {out}"]
    for number, (name, ports) in enumerate(subckts):
        nodes = [f"x{number}_{index}" for index in range(len(ports.split()))]
        deck += [f"v{number} {nodes[0]} 0 1"] + [f"r{number}_{index} {node} 0 1e9" for index, node in
                                                 enumerate(nodes[1:], 1)]
        deck.append(f"x{number} {' '.join(nodes)} {name}")
    deck += [".control", "op", "print all", ".endc", ".end"]
    (tmp_path / "deck.sp").write_text("\n".join(deck) + "\n")
    done = subprocess.run(["ngspice", "-b", "deck.sp"], cwd=tmp_path, capture_output=True, text=True, timeout=60)
    output = done.stdout + done.stderr
    assert done.returncode == 0, output
    assert not re.search(r"^\s*error", output, re.M | re.I), output
    voltages = dict(re.findall(r"^(x\d_\d+) = ([\d.e+-]+)$", output, re.M))
    assert len(voltages) == 3 + 4 + 2, output
    assert all(float(value) == pytest.approx(1.0, rel=1e-6, abs=0) for value in voltages.values()), voltages


FANOUT = CASES / "net_fanout4.spef"
KIT_LIBERTY = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / \
    "ihp-sg13g2/libs.ref/sg13g2_stdcell/lib/sg13g2_stdcell_typ_1p20V_25C.lib"


def pi_values(text, net):
    lines = text.splitlines()
    start = lines.index(next(line for line in lines if line.startswith(f"*R_NET {net} ")))
    words = next(line for line in lines[start:] if line.startswith("*C2_R1_C1")).split()
    return [float(word) for word in words[1:]]


def test_pin_caps_fold_the_loads_into_the_r_net(tmp_path, capsys):
    from belowrail.mpr import check, opensta
    plain, folded = tmp_path / "plain.spef", tmp_path / "folded.spef"
    assert run(capsys, FANOUT, "-o", plain, "--form", "rnet")[0] == 0
    code, printed = run(capsys, FANOUT, "-o", folded, "--form", "rnet", "--pin-caps", KIT_LIBERTY)
    assert code == 0, printed
    assert f"load pin capacitance from {KIT_LIBERTY} in every *R_NET" in printed
    text = folded.read_text()
    assert "// net fanout4: pi model and Elmore delays include the load pins' capacitance" in text
    spef = Spef(FANOUT)
    pins = check.loads_of(spef, spef.pins("fanout4"), KIT_LIBERTY.read_text(), rising=True)
    assert len(pins) == 4
    near, _, far = pi_values(text, "fanout4")
    plain_near, _, plain_far = pi_values(plain.read_text(), "fanout4")
    assert (near + far) - (plain_near + plain_far) == pytest.approx(sum(pins.values()) * 1e15, rel=1e-9, abs=0)
    # OpenSTA 3.1.0 keeps the folded pi on the rising edge and drops the wire-only one
    design = opensta.netlist(spef, "fanout4", [KIT_LIBERTY])
    results = {name: opensta.run(design, path, [KIT_LIBERTY], 100e-12, tmp_path, name)
               for name, path in (("full", FANOUT), ("plain", plain), ("folded", folded))}
    arc = ("delay", "drv/A", "drv/X", "rise")
    assert results["folded"].value(*arc) == pytest.approx(results["full"].value(*arc), rel=1e-3, abs=0)
    assert results["plain"].value(*arc) < 0.95 * results["full"].value(*arc)
    assert results["folded"].value("delay", "drv/X", "u1/A", "rise") > 0
    assert results["plain"].value("delay", "drv/X", "u1/A", "rise") == 0


def r_net_total(text, net):
    return float(next(line for line in text.splitlines() if line.startswith(f"*R_NET {net} ")).split()[2])


def test_pin_caps_r_net_total_is_what_the_net_holds(tmp_path, capsys):
    # R2-6: the header's total is the pi's C1 + C2, the folded pins included
    from belowrail.mpr import check
    plain, folded = tmp_path / "plain.spef", tmp_path / "folded.spef"
    assert run(capsys, FANOUT, "-o", plain, "--form", "rnet")[0] == 0
    assert run(capsys, FANOUT, "-o", folded, "--form", "rnet", "--pin-caps", KIT_LIBERTY)[0] == 0
    spef = Spef(FANOUT)
    pins = sum(check.loads_of(spef, spef.pins("fanout4"), KIT_LIBERTY.read_text(), rising=True).values()) * 1e15
    for path, expected in ((plain, 4.0), (folded, 4.0 + pins)):
        text = path.read_text()
        assert r_net_total(text, "fanout4") == pytest.approx(expected, rel=1e-9, abs=0), text
        assert r_net_total(text, "fanout4") == pytest.approx(sum(pi_values(text, "fanout4")[::2]), rel=1e-9, abs=0)


def test_r_net_form_warns_of_opensta_once(tmp_path, capsys):
    # R2-7: one warning line naming the pending row and its measured error, wherever an *R_NET is written
    row = next(line for line in (Path(__file__).parent.parent / "signoff/pending").read_text().splitlines()
               if line.startswith("belowrail:miss:rnet-opensta "))
    for figure in ("109.9", "121.2", "108.3", "117.7"):
        assert f"{figure} " in row and f"{figure} " in command.RNET_WARNING
    out = tmp_path / "out.spef"
    for arguments in ((THREE_NETS, "--form", "rnet"), (FANOUT, "--form", "rnet", "--pin-caps", KIT_LIBERTY)):
        code, printed = run(capsys, *arguments, "-o", out)
        assert code == 0
        assert [line for line in printed.splitlines() if "warning" in line.lower()] == [
            f"warning: {command.RNET_WARNING}"], printed
        assert "belowrail:miss:rnet-opensta" in command.RNET_WARNING
    # no *R_NET written: a tree file, or an rnet file of a port-driven net
    for arguments in ((THREE_NETS,), (CASES / "net_one_resistor.spef", "--form", "rnet")):
        code, printed = run(capsys, *arguments, "-o", out)
        assert code == 0 and "warning" not in printed.lower(), printed
        assert not re.search(r"^\*R_NET", out.read_text(), re.M)


def test_pin_caps_needs_the_rnet_form_and_a_file(tmp_path, capsys):
    out = tmp_path / "out.spef"
    assert command.main([str(FANOUT), "-o", str(out), "--pin-caps", str(KIT_LIBERTY)]) == 2
    assert "--pin-caps goes with -o and --form rnet" in capsys.readouterr().err
    assert command.main([str(FANOUT), "-o", str(out), "--form", "rnet", "--pin-caps", str(tmp_path / "x.lib")]) == 2
    assert f"Liberty file {tmp_path / 'x.lib'} does not exist" in capsys.readouterr().err


def test_pin_caps_without_the_load_cell_refuses_the_net(tmp_path, capsys):
    library = tmp_path / "no_buffers.lib"
    library.write_text(KIT_LIBERTY.read_text().replace("cell (sg13g2_buf_1)", "cell (sg13g2_buf_1_renamed)"))
    out = tmp_path / "out.spef"
    code, printed = run(capsys, FANOUT, "-o", out, "--form", "rnet", "--pin-caps", library)
    assert code == 1
    assert re.search(r"failed: fanout4 not written to .*out.spef: .*no_buffers.lib: cell sg13g2_buf_1 is not in",
                     printed), printed
    assert "*R_NET fanout4" not in out.read_text()


def test_capacitance_no_pin_sees_is_printed(capsys):
    # reader_floating_parts: 0.8 fF on *1:3 and 0.8 fF on the resistive part *1:4-*1:5 reach no pin
    code, printed = run(capsys, CASES / "reader_floating_parts.spef", "--awe")
    assert code == 0, printed
    assert ", 1.6 fF of sense on parts that no pin sees" in printed, printed
    code, printed = run(capsys, CASES / "net_star.spef", "--awe")
    assert "no pin sees" not in printed
