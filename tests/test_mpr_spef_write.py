import os
from pathlib import Path
import re
import subprocess

import numpy as np
import pytest

from belowrail.mpr import awe, spef_write, transfer
from belowrail.mpr.cluster import Cluster
from belowrail.mpr.spef import Pin, Spef

CASES = Path(__file__).parent / "cases"
STA = "/usr/local/bin/sta"
LIBERTY = "ihp-sg13g2/libs.ref/sg13g2_stdcell/lib/sg13g2_stdcell_typ_1p20V_25C.lib"

# RC nets that have an exact tree
TREES = ["net_star", "net_h_tree", "net_chain", "net_star_unequal", "net_one_resistor", "net_pin_on_driver",
         "net_stub", "net_ladder2"]
# kept nodes: resistors written
WRITTEN_RESISTORS = {"net_star": 3, "net_h_tree": 15, "net_chain": 1, "net_star_unequal": 5,
                     "net_one_resistor": 1, "net_pin_on_driver": 1, "net_stub": 2, "net_ladder2": 1}
RELATIVE = 1e-9

HEADER = """\
*SPEF "IEEE 1481-1998"
*DESIGN "bad"
*DIVIDER /
*DELIMITER :
*BUS_DELIMITER [ ]
*T_UNIT 1 PS
*C_UNIT 1 FF
*R_UNIT 1 OHM
*L_UNIT 1 HENRY

"""


def elmore(spef, net):
    """Elmore delay (s) of every pin of net by AWE, driver as transfer.default_driver, in *CONN order."""
    pins = spef.pins(net)
    driver = transfer.default_driver(pins, net)
    moments = awe.moments(spef, [net], {driver: 1.0}, count=2)
    return [pin.name for pin in Cluster(spef, [net], merge=False).terminal_pins], -moments[:, 1] / moments[:, 0]


def capacitance(spef, net):
    return sum(element.value for element in spef.elements(net, "CAP"))


def assert_tree(spef, net, shorted):
    """Positive resistors but for 0 ohm links of pins shorted in the source, no loop, positive
    grounded capacitors."""
    parent = {}

    def find(name):
        while name in parent:
            name = parent[name]
        return name

    for element in spef.elements(net, "RES"):
        if element.value == 0:
            assert shorted.get(element.first) == element.second, element
        else:
            assert element.value > 0, element
        one, other = find(element.first), find(element.second)
        assert one != other, f"loop at {element}"
        parent[other] = one
    nodes = {name for element in spef.elements(net, "RES") for name in (element.first, element.second)}
    assert len({find(node) for node in nodes}) == 1
    for element in spef.elements(net, "CAP"):
        assert element.second is None and element.value > 0, element


@pytest.mark.parametrize("case", TREES)
def test_tree_keeps_elmore_and_total_capacitance(tmp_path, case):
    source = Spef(CASES / f"{case}.spef")
    path = tmp_path / f"{case}_tree.spef"
    assert spef_write.write(path, source) == []
    written = Spef(path)
    assert list(written.nets) == list(source.nets)
    for net in source.nets:
        assert_tree(written, net, Cluster(source, [net]).shorted)
        assert sum(1 for element in written.elements(net, "RES") if element.value > 0) == WRITTEN_RESISTORS[case]
        assert written.net(net).total_cap == pytest.approx(source.net(net).total_cap, rel=1e-12, abs=0)
        assert capacitance(written, net) == pytest.approx(capacitance(source, net), rel=1e-12, abs=0)
        pins, reference = elmore(source, net)
        written_pins, delays = elmore(written, net)
        assert written_pins == pins
        scale = np.max(np.abs(reference))
        assert scale > 0
        assert np.max(np.abs(delays - reference)) <= RELATIVE * scale, (pins, reference, delays)


def test_hand_elmore_of_the_ladder(tmp_path):
    # README: R1 (C1 + C2) + R2 C2 = 3.54 ps, one pi section of 420 ohm
    path = tmp_path / "ladder.spef"
    spef_write.write(path, CASES / "net_ladder2.spef")
    written = Spef(path)
    (resistor,) = written.elements("ladder", "RES")
    assert resistor.value == pytest.approx(420.0, rel=1e-12, abs=0)
    capacitors = {element.first: element.value for element in written.elements("ladder", "CAP")}
    # C1 R1 / (R1 + R2) to the load, the rest to the driver
    assert capacitors["ff_0:D"] == pytest.approx((7.0 + 4.0 * 150.0 / 420.0) * 1e-15, rel=1e-12, abs=0)
    assert capacitors["drv:X"] == pytest.approx(4.0 * 270.0 / 420.0 * 1e-15, rel=1e-12, abs=0)
    assert 420.0 * capacitors["ff_0:D"] == pytest.approx(3.54e-12, rel=1e-12, abs=0)


def test_inductors_are_shorted_with_a_note(tmp_path):
    path = tmp_path / "lines.spef"
    notes = spef_write.write(path, CASES / "net_coupled_lines_10.spef")
    assert len(notes) == 2 and all("inductors written as shorts" in note for note in notes)
    source, written = Spef(CASES / "net_coupled_lines_10.spef"), Spef(path)
    assert "*INDUC" not in path.read_text()
    for net in source.nets:
        # coupling capacitors stay where they were, listed by the same net
        couplings = [element for element in written.elements(net, "CAP") if element.second is not None]
        assert len(couplings) == (10 if net == "line_a" else 0)
        assert written.net(net).total_cap == pytest.approx(source.net(net).total_cap, rel=1e-12, abs=0)
        # series inductance is not in Elmore delay
        _, reference = elmore(source, net)
        _, delays = elmore(written, net)
        assert np.max(np.abs(delays - reference)) <= RELATIVE * np.max(reference)


def test_mesh_is_refused_by_name(tmp_path):
    # a loop has no exact tree
    with pytest.raises(spef_write.WriteError, match=r"net mesh has a loop of resistors"):
        spef_write.write(tmp_path / "mesh.spef", CASES / "net_mesh.spef")


def bad(tmp_path, cap_lines, res_lines):
    text = HEADER + "*D_NET bad 0\n*CONN\n*I drv:X O\n*I ff:D I\n*CAP\n" + cap_lines + "*RES\n" + res_lines + "*END\n"
    (tmp_path / "bad.spef").write_text(text)
    return Spef(tmp_path / "bad.spef")


def test_two_node_cap_within_a_net_is_refused(tmp_path):
    spef = bad(tmp_path, "1 drv:X 1\n2 bad:1 ff:D 2\n", "1 drv:X bad:1 10\n2 bad:1 ff:D 20\n")
    with pytest.raises(spef_write.WriteError, match=r"bad\.spef:\d+: \*CAP between bad:1 and ff:D, two nodes"):
        spef_write.write(tmp_path / "out.spef", spef)


def test_loop_and_parallel_resistors(tmp_path):
    spef = bad(tmp_path, "1 bad:1 1\n", "1 drv:X bad:1 10\n2 bad:1 bad:2 20\n3 bad:2 ff:D 20\n4 ff:D bad:1 30\n")
    with pytest.raises(spef_write.WriteError, match="net bad has a loop"):
        spef_write.write(tmp_path / "out.spef", spef)
    # two resistors between the same nodes are one conductance, no loop
    spef = bad(tmp_path, "1 ff:D 2\n", "1 drv:X ff:D 30\n2 ff:D drv:X 60\n")
    reduced = spef_write.tree(spef, "bad")
    assert reduced.resistors == [("drv:X", "ff:D", pytest.approx(20.0, rel=1e-12, abs=0))]


def hand_tree(**changes):
    pins = [Pin("drv:X", "I", "O", "hand", 1), Pin("ff:D", "I", "I", "hand", 2)]
    values = dict(capacitors={"hand:1": 1e-15, "ff:D": 2e-15}, couplings=[],
                  resistors=[("drv:X", "hand:1", 10.0), ("hand:1", "ff:D", 20.0)])
    values.update(changes)
    return spef_write.Tree("hand", pins, **values)


@pytest.mark.parametrize("changes, message", [
    (dict(resistors=[("drv:X", "hand:1", 10.0), ("hand:1", "ff:D", 20.0), ("ff:D", "drv:X", 5.0)]), "closes a loop"),
    (dict(resistors=[("drv:X", "hand:1", 10.0), ("hand:1", "ff:D", -20.0)]), "not positive"),
    (dict(resistors=[("drv:X", "hand:1", 0.0), ("hand:1", "ff:D", 20.0)]), "not positive"),
    (dict(capacitors={"hand:1": 0.0}), "not positive"),
    (dict(capacitors={"hand:1": -1e-15}), "not positive"),
    (dict(couplings=[("hand:1", "other:3", -1e-15)]), "not positive"),
    (dict(couplings=[("hand:1", "ff:D", 1e-15)]), "two nodes of the net"),
    (dict(couplings=[("hand:1", "hand:7", 1e-15)]), "two nodes of the net"),
    (dict(resistors=[("drv:X", "hand:1", 10.0)]), "2 parts"),
])
def test_writer_refuses(tmp_path, changes, message):
    with pytest.raises(spef_write.WriteError, match=message):
        spef_write.write(tmp_path / "out.spef", CASES / "net_star.spef", [hand_tree(**changes)])
    assert not (tmp_path / "out.spef").exists()


def test_pi_model_of_one_resistor_by_hand():
    # y(s) = s 1.4 fF + s 2.1 fF / (1 + s 120 ohm 2.1 fF)
    near, resistance, far = 1.4e-15, 120.0, 2.1e-15
    y1, y2, y3 = near + far, -resistance * far ** 2, resistance ** 2 * far ** 3
    graph = spef_write.Graph(Spef(CASES / "net_one_resistor.spef"), "data_in")
    (m1, m2, m3), _ = spef_write.admittance_moments(graph, "data_in")
    assert (m1, m2, m3) == pytest.approx((y1, y2, y3), rel=1e-12, abs=0)
    assert spef_write.pi_model(y1, y2, y3) == pytest.approx((near, resistance, far), rel=1e-12, abs=0)


def test_r_net_values(tmp_path):
    for case in ["net_star_unequal", "net_mesh", "net_pin_on_driver"]:
        source = Spef(CASES / f"{case}.spef")
        (net,) = source.nets
        reduced = spef_write.pi_elmore(source, net)
        assert reduced.total == pytest.approx(capacitance(source, net), rel=1e-12, abs=0)
        assert reduced.near > 0 and reduced.resistance > 0 and reduced.far > 0
        pins, reference = elmore(source, net)
        delays = dict(reduced.loads)
        for pin, delay in zip(pins, reference):
            if pin != reduced.driver:
                assert delays[pin] == pytest.approx(delay, rel=RELATIVE, abs=RELATIVE * max(reference))
    path = tmp_path / "star.spef"
    spef_write.write(path, CASES / "net_star.spef", form="rnet")
    lines = path.read_text().splitlines()
    assert lines[lines.index("*R_NET star 12") + 1:] == [
        "*DRIVER drv:X", "*CELL sg13g2_buf_1", lines[lines.index("*CELL sg13g2_buf_1") + 1], "*LOADS",
        "*RC ff_0:D 13 *Q 1 -0.0769230769231 *K 1 0.0769230769231",
        "*RC ff_1:D 13 *Q 1 -0.0769230769231 *K 1 0.0769230769231", "*END"]
    with pytest.raises(spef_write.WriteError, match="needs the driving cell"):
        spef_write.pi_elmore(Spef(CASES / "net_one_resistor.spef"), "data_in")


def test_r_net_file_writes_a_port_driven_net_as_a_tree(tmp_path):
    # the *R_NET names the driving cell; a port has none
    path = tmp_path / "port.spef"
    notes = spef_write.write(path, CASES / "net_one_resistor.spef", form="rnet")
    comment = "net data_in is a tree *D_NET: port data_in drives it, and an *R_NET needs the driving cell"
    assert notes == [comment]
    lines = path.read_text().splitlines()
    assert lines[lines.index(f"// {comment}") + 1] == "*D_NET data_in 3.5"
    # the same *D_NET as the tree form's
    spef_write.write(tmp_path / "tree.spef", CASES / "net_one_resistor.spef")
    tree = (tmp_path / "tree.spef").read_text()
    assert path.read_text().split(f"// {comment}\n")[1] == tree[tree.index("*D_NET"):]


def test_refused_nets_are_left_out(tmp_path):
    path = tmp_path / "mesh.spef"
    with pytest.raises(spef_write.WriteError, match="loop"):
        spef_write.write(path, CASES / "net_mesh.spef")
    refused = {}
    assert spef_write.write(path, CASES / "net_mesh.spef", refused=refused) == []
    assert list(refused) == ["mesh"] and "net mesh has a loop of resistors" in refused["mesh"]
    assert "*D_NET" not in path.read_text()


def test_zero_coupling_keeps_no_node(tmp_path):
    # x's only coupling line is 'x y:3 0': y:3 is an inner node of y's chain and stays one
    source = Spef(CASES / "net_zero_coupling.spef")
    assert spef_write.coupled_nodes(source) == set()
    reduced = spef_write.tree(source, "y")
    assert [(first, second) for first, second, _ in reduced.resistors] == [("drv:X", "ff_1:D")]
    assert reduced.couplings == []
    path = tmp_path / "zero.spef"
    spef_write.write(path, source)
    written = Spef(path)
    assert sum(1 for _ in written.elements("y", "RES")) == 1
    assert not [element for element in written.elements("x", "CAP") if element.second is not None]
    # a coupling above 0 F keeps its node
    text = (CASES / "net_zero_coupling.spef").read_text().replace("x y:3 0\n", "x y:3 0.5\n")
    (tmp_path / "half.spef").write_text(text)
    half = Spef(tmp_path / "half.spef")
    assert spef_write.coupled_nodes(half) == {"x", "y:3"}
    assert [(first, second) for first, second, _ in spef_write.tree(half, "y").resistors] == [
        ("drv:X", "y:3"), ("y:3", "ff_1:D")]


# OpenSTA

def verilog(spef, top):
    """Structural Verilog of the SPEF's instances (*D cells) and nets; buffer inputs and flip-flop clocks
    become ports."""
    ports, instances = [], {}
    for net in spef.nets:
        pins = spef.pins(net)
        attributes = spef_write.conn_attributes(spef, pins)
        for pin in pins:
            if pin.kind == "P":
                ports.append(pin.name)
                continue
            instance, _, port = pin.name.rpartition(spef.delimiter)
            words = attributes[pin.name].split()
            cell = words[words.index("*D") + 1]
            instances.setdefault(instance, (cell, {}))[1][port] = net
    for instance, (cell, connections) in instances.items():
        if cell.startswith("sg13g2_buf") and "A" not in connections:
            connections["A"] = f"in_{instance}"
            ports.append(f"in_{instance}")
        if cell.startswith("sg13g2_dfrbp") and "CLK" not in connections:
            connections["CLK"] = "clk"
    ports.append("clk")
    lines = [f"module {top} ({', '.join(ports)});"] + [f"  input {port};" for port in ports]
    lines += [f"  wire {net};" for net in spef.nets if net not in ports]
    for instance, (cell, connections) in instances.items():
        wiring = ", ".join(f".{port}({net})" for port, net in connections.items())
        lines.append(f"  {cell} {instance} ({wiring});")
    return "\n".join(lines + ["endmodule", ""]), instances


def run_sta(tmp_path, text, spef_files, commands, top="top"):
    """OpenSTA's output before the first SPEF file and after each, read onto the Verilog text with the
    kit's typ Liberty; commands run after each file."""
    assert os.access(STA, os.X_OK), f"{STA} is missing"
    library = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / LIBERTY
    assert library.exists(), library
    (tmp_path / "top.v").write_text(text)
    script = [f"read_liberty {library}", f"read_verilog {tmp_path / 'top.v'}", f"link_design {top}"]
    for path in spef_files:
        script += [f'puts "=== {Path(path).name}"', f"read_spef {path}"] + commands
    (tmp_path / "script.tcl").write_text("\n".join(script) + "\n")
    run = subprocess.run([STA, "-no_init", "-no_splash", "-exit", str(tmp_path / "script.tcl")],
                         capture_output=True, text=True, timeout=120)
    output = run.stdout + run.stderr
    assert run.returncode == 0, output
    parts = re.split(r"^=== (\S+)\n", output, flags=re.M)
    return parts[0], dict(zip(parts[1::2], parts[2::2]))


def opensta(tmp_path, source, spef_files, commands):
    """OpenSTA's output for each SPEF file read onto the design of source; commands run after each."""
    text, instances = verilog(Spef(source), "top")
    before, reports = run_sta(tmp_path, text, spef_files, commands)
    return before, reports, instances


def arc(instances):
    """-from/-to of one arc: a driving buffer's A to X, else a flip-flop's CLK to Q."""
    for instance, (cell, _) in instances.items():
        if cell.startswith("sg13g2_buf"):
            return f"-from {instance}/A -to {instance}/X"
    instance = next(iter(instances))
    return f"-from {instance}/CLK -to {instance}/Q"


@pytest.mark.parametrize("case", TREES + ["net_mesh"])
def test_opensta_reads_tree_and_r_net(tmp_path, case):
    source = CASES / f"{case}.spef"
    files = []
    if case != "net_mesh":
        spef_write.write(tmp_path / "tree.spef", source)
        files.append(tmp_path / "tree.spef")
    # net_one_resistor's port-driven net is written as a tree in the rnet form
    spef_write.write(tmp_path / "rnet.spef", source, form="rnet")
    files.append(tmp_path / "rnet.spef")
    spef = Spef(source)
    _, instances = verilog(spef, "top")
    drivers = [transfer.default_driver(spef.pins(net), net).replace(spef.delimiter, "/") for net in spef.nets]
    before, reports, _ = opensta(tmp_path, source, files, [f"report_dcalc {arc(instances)} -digits 5",
                                                           "report_parasitic_annotation -report_unannotated"])
    assert "Warning" not in before and "Error" not in before, before
    assert set(reports) == {path.name for path in files}
    for name, report in reports.items():
        assert "Warning" not in report and "Error" not in report, (name, report)
        assert "Delay =" in report, (name, report)
        # the SPEF's nets annotated; the flip-flops' outputs and the ports are not in it
        unannotated = report[report.index("unannotated drivers."):].splitlines()
        assert not set(drivers) & {line.strip() for line in unannotated}, (name, report)
        assert "Found 0 partially unannotated drivers." in report, (name, report)


def load_slews(report, pins):
    """{pin: (rise, fall)} of report_slews lines 'pin ^ min:max v min:max' (max values, ns)."""
    result = {}
    for pin in pins:
        match = re.search(rf"^{re.escape(pin)} \^ [\d.]+:([\d.]+) v [\d.]+:([\d.]+)", report, re.M)
        assert match, report
        result[pin] = (float(match.group(1)), float(match.group(2)))
    return result


DELTA = """\
*D_NET star 12

*CONN
*I drv:X O *D sg13g2_buf_1
*I ff_0:D I *D sg13g2_dfrbp_1
*I ff_1:D I *D sg13g2_dfrbp_1

*CAP
1 drv:X 3.33333333333
2 ff_0:D 4.33333333333
3 ff_1:D 4.33333333333

*RES
1 drv:X ff_0:D 3000
2 drv:X ff_1:D 3000
3 ff_0:D ff_1:D 3000
*END
"""


def test_star_load_slew_in_opensta(tmp_path):
    source = CASES / "net_star.spef"
    spef_write.write(tmp_path / "tree.spef", source)
    spef_write.write(tmp_path / "rnet.spef", source, form="rnet")
    # eliminating star:1: 1 kohm star to 3 kohm delta, its 4 fF shared by the three pins
    text = source.read_text()
    (tmp_path / "delta.spef").write_text(text[:text.index("*D_NET")] + DELTA)
    files = [source, tmp_path / "tree.spef", tmp_path / "rnet.spef", tmp_path / "delta.spef"]
    pins = ["ff_0/D", "ff_1/D"]
    commands = ["report_dcalc -from drv/A -to drv/X -digits 5"] + [f"report_slews -digits 5 {pin}" for pin in pins]
    _, reports, _ = opensta(tmp_path, source, files, commands)
    slews = {name: load_slews(report, pins) for name, report in reports.items()}
    full = slews["net_star.spef"]
    for pin in pins:
        assert slews["tree.spef"][pin] == pytest.approx(full[pin], rel=0.05, abs=0), slews
    # OpenSTA 3.1.0 keeps an *R_NET under the rising edge only: the falling edge sees the D pins alone
    assert slews["rnet.spef"]["ff_0/D"][1] < 0.5 * full["ff_0/D"][1], slews
    # the delta is no tree: OpenSTA drops a resistor of its loop
    assert all(abs(slews["delta.spef"][pin][0] / full[pin][0] - 1) > 0.05 for pin in pins), slews


@pytest.mark.parametrize("case", ["net_chain", "net_stub", "net_star_unequal"])
def test_sections_keep_elmore(tmp_path, case):
    source = Spef(CASES / f"{case}.spef")
    (net,) = source.nets
    _, reference = elmore(source, net)
    for sections in (2, 8):
        path = tmp_path / f"{sections}.spef"
        spef_write.write(path, source, sections=sections)
        written = Spef(path)
        assert_tree(written, net, {})
        _, delays = elmore(written, net)
        assert np.max(np.abs(delays - reference)) <= RELATIVE * np.max(reference)
        assert capacitance(written, net) == pytest.approx(capacitance(source, net), rel=1e-12, abs=0)
    if case == "net_chain":
        assert sum(1 for _ in Spef(tmp_path / "8.spef").elements(net, "RES")) == 8


def test_chain_driver_delay_in_opensta(tmp_path):
    # one pi section keeps Elmore delay, not y2 and y3: OpenSTA's effective capacitance sees the difference
    source = CASES / "net_chain.spef"
    for sections in (1, 8):
        spef_write.write(tmp_path / f"tree{sections}.spef", source, sections=sections)
    _, reports, _ = opensta(tmp_path, source, [source, tmp_path / "tree1.spef", tmp_path / "tree8.spef"],
                            ["report_dcalc -from drv/A -to drv/X -digits 5"])
    delay = {name: float(re.search(r"^Delay = (\S+)", report, re.M).group(1)) for name, report in reports.items()}
    full = delay["net_chain.spef"]
    assert delay["tree8.spef"] == pytest.approx(full, rel=0.05, abs=0), delay
    assert delay["tree1.spef"] > 1.5 * full, delay


# sections a chain by its own R C (R2-9)

def chain_net(path, inner, resistance, capacitance):
    """One net from drv:X to ff_0:D through `inner` equal resistors' worth of inner nodes: resistance (ohm)
    split over inner + 1 equal resistors, capacitance (fF) over the inner nodes."""
    names = ["drv:X"] + [f"line:{index}" for index in range(1, inner + 1)] + ["ff_0:D"]
    lines = [HEADER + f"*D_NET line {capacitance:.12g}", "*CONN", "*I drv:X O *D sg13g2_buf_1",
             "*I ff_0:D I *D sg13g2_dfrbp_1", "*CAP"]
    lines += [f"{index} line:{index} {capacitance / inner:.12g}" for index in range(1, inner + 1)]
    lines += ["*RES"] + [f"{index} {first} {second} {resistance / (inner + 1):.12g}"
                         for index, (first, second) in enumerate(zip(names, names[1:]), 1)]
    Path(path).write_text("\n".join(lines + ["*END", ""]))
    return Spef(path)


@pytest.mark.parametrize("time, count", [(0.99, 1), (1.01, 2), (3.96, 2), (4.04, 3), (1e4, 7)])
def test_sections_a_chain_by_its_own_time(tmp_path, time, count):
    # 100 ohm and time / 100 ohm of capacitance: the fewest sections whose own R C is at most 1 ps, at most 7
    spef = chain_net(tmp_path / "line.spef", 99, 100.0, time * 1e-12 / 100.0 * 1e15)
    written = spef_write.tree(spef, "line", sections=7)
    assert len(written.resistors) == count
    assert spef_write.SECTION_TIME == 1e-12
    # cut at equal resistance, to the nearest node of 1 ohm steps
    assert [value for _, _, value in written.resistors] == pytest.approx([100.0 / count] * count, rel=0, abs=1.0)
    # every chain cut alike where no time is given, as the exact subcircuit's segments are
    assert len(spef_write.tree(spef, "line", sections=7, section_time=0).resistors) == 7


def test_routed_chain_keeps_no_inner_node(tmp_path, capsys):
    # clk of the count8 excerpt: port clk to clkbuf_0_clk:A through three inner nodes, 180 ohm and 5.4 fF on
    # them (0.98 ps), so one pi section; the default kept all four resistors
    from belowrail.mpr import reduce as command
    excerpt = Path(__file__).parent / "fixtures" / "routed" / "count8_excerpt.spef"
    spef = Spef(excerpt)
    written = spef_write.tree(spef, "clk", sections=7)
    assert [(first, second) for first, second, _ in written.resistors] == [("clk", "clkbuf_0_clk:A")]
    out = tmp_path / "tree.spef"
    assert command.main([str(excerpt), "-o", str(out)]) == 0
    printed = capsys.readouterr().out
    assert f"wrote {out}: 13 of 13 nets as tree *D_NET, at most 7 pi sections a chain: 4 reduced, 9 kept as they " \
           "are (no node dropped), 0 refused" in printed, printed
    assert "  tree *D_NET before and after: 60 -> 54 resistors, 243 -> 96 capacitors, 73 -> 67 nodes" in printed
