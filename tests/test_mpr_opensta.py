"""OpenSTA's delay and slew of full, tree and *R_NET forms of the test nets."""
from dataclasses import replace
import os
from pathlib import Path
import re

import pytest

from belowrail.char.arcs import cell_spans
from belowrail.mpr import opensta, spef_write
from belowrail.mpr.spef import Spef

CASES = Path(__file__).parent / "cases"
LIBERTY = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / \
    "ihp-sg13g2/libs.ref/sg13g2_stdcell/lib/sg13g2_stdcell_typ_1p20V_25C.lib"
NETS = {"net_star": "star", "net_star_unequal": "star_unequal"}
# tree against full SPEF
RELATIVE = 0.05
ABSOLUTE = 2e-12


@pytest.fixture(scope="module")
def results(tmp_path_factory):
    assert LIBERTY.is_file(), LIBERTY
    return {case: opensta.dcalc(CASES / f"{case}.spef", net, LIBERTY, folder=tmp_path_factory.mktemp(case))
            for case, net in NETS.items()}


def keep_cells(path, cells, target):
    """Liberty at path with only the named cells, its library named after target."""
    text = path.read_text().replace("library (sg13g2_stdcell_typ_1p20V_25C)", f"library ({target.stem})", 1)
    assert f"library ({target.stem})" in text
    pieces, start = [], 0
    for name, begin, end in cell_spans(text):
        pieces.append(text[start:begin])
        if name in cells:
            pieces.append(text[begin:end])
        start = end
    target.write_text("".join(pieces + [text[start:]]))
    return target


@pytest.mark.parametrize("case", NETS)
def test_tree_agrees_with_full(results, case):
    full, tree = results[case]["full"].figures, results[case]["tree"].figures
    loads = [pin.name.replace(":", "/") for pin in Spef(CASES / f"{case}.spef").pins(NETS[case])
             if pin.direction == "I"]
    wires = [key for key in full if key[1].split("->")[1] in loads]
    assert len(wires) == 4 * len(loads)
    for key in wires:
        assert abs(tree[key] - full[key]) <= max(RELATIVE * full[key], ABSOLUTE), (key, tree[key], full[key])


@pytest.mark.parametrize("case", NETS)
def test_figures_parse(results, case):
    for form, result in results[case].items():
        assert set(result.figures) == set(results[case]["full"].figures), form
        # an *R_NET that OpenSTA drops gives zero wire delay
        assert all(value >= 0 for value in result.figures.values()), form
        assert result.value("delay", "drv/A", "drv/X", "rise") > 0, form
        assert result.log.is_file()


def test_r_net_fall_slew(results):
    # net_star's pi (12 fF) is above its two D pins' capacitance: OpenSTA 3.1.0 times the rising edge
    # through it and the falling edge at the pins alone
    full, rnet = results["net_star"]["full"], results["net_star"]["rnet"]
    for load in ("ff_0/D", "ff_1/D"):
        assert rnet.value("delay", "drv/X", load, "rise") > 0
        assert rnet.value("delay", "drv/X", load, "fall") == 0
        assert rnet.value("slew", "drv/X", load, "fall") == rnet.value("slew", "drv/A", "drv/X", "fall")
        # 29.4 ps against 75.9 ps (OpenSTA 3.1.0, the kit's typ_1p20V_25C Liberty, 100 ps input)
        assert rnet.value("slew", "drv/X", load, "fall") < 0.5 * full.value("slew", "drv/X", load, "fall")


def rise_pin_capacitance(cell, pin):
    """The upper rise_capacitance_range of cell's pin in LIBERTY, F: OpenSTA's rising max pin load."""
    text = LIBERTY.read_text()
    assert re.search(r"capacitive_load_unit\s*\(1,\s*pf\)", text)
    body = next(text[begin:end] for name, begin, end in cell_spans(text) if name == cell)
    match = re.search(r"pin \(" + re.escape(pin) + r"\) \{[^}]*?rise_capacitance_range \(([^,]+), ([^)]+)\)", body)
    assert match, f"{cell} {pin} has no rise_capacitance_range in {LIBERTY}"
    return float(match.group(2)) * 1e-12


FANOUT = CASES / "net_fanout4.spef"
FANOUT_LOADS = ["u1/A", "u2/A", "u3/A", "u4/A"]


@pytest.fixture(scope="module")
def fanout(tmp_path_factory):
    """OpenSTA on net_fanout4 in its three forms, and on *R_NET files of other pi models."""
    folder = tmp_path_factory.mktemp("fanout4")
    spef = Spef(FANOUT)
    results = opensta.dcalc(FANOUT, "fanout4", LIBERTY, folder=folder)
    design = opensta.netlist(spef, "fanout4", [LIBERTY])
    ours = spef_write.pi_elmore(spef, "fanout4")
    pins = {pin.name: rise_pin_capacitance(pin.cell, pin.name.split(":")[1]) for pin in spef.pins("fanout4")
            if pin.direction == "I"}
    limit = sum(pins.values())
    with_pins = spef_write.pi_elmore(spef, "fanout4", pin_capacitance=pins)
    variants = {"swapped": replace(ours, near=ours.far, far=ours.near),
                "resistance_100": replace(ours, resistance=100 * ours.resistance),
                # C1 + C2 just past the loads' pin capacitance
                "below_pins": replace(ours, near=0.999 * limit - ours.far),
                "above_pins": replace(ours, near=1.001 * limit - ours.far),
                "with_pins": with_pins,
                "with_pins_swapped": replace(with_pins, near=with_pins.far, far=with_pins.near)}
    for name, reduced in variants.items():
        path = folder / f"{name}.spef"
        spef_write.write(path, spef, nets=[reduced], form="rnet")
        results[name] = opensta.run(design, path, [LIBERTY], 100e-12, folder, name)
    results["limit"] = limit
    return results


def test_r_net_fanout4_dropped_on_both_edges(fanout):
    # our pi is of the wire alone, 4 fF against the loads' 9.8 fF: OpenSTA 3.1.0 times both edges at the pins
    full, rnet = fanout["full"], fanout["rnet"]
    assert spef_write.pi_elmore(Spef(FANOUT), "fanout4").total < fanout["limit"]
    for edge in ("rise", "fall"):
        driver_slew = rnet.value("slew", "drv/A", "drv/X", edge)
        for load in FANOUT_LOADS:
            assert full.value("delay", "drv/X", load, edge) > 0
            assert rnet.value("delay", "drv/X", load, edge) == 0
            assert rnet.value("slew", "drv/X", load, edge) == driver_slew
        # 109.9 against 121.2 ps rising, 108.3 against 117.7 ps falling (OpenSTA 3.1.0, the same Liberty)
        assert rnet.value("delay", "drv/A", "drv/X", edge) < 0.95 * full.value("delay", "drv/A", "drv/X", edge)
    # nothing of the pi matters once it is dropped
    for name in ("swapped", "resistance_100", "below_pins"):
        assert fanout[name].figures == rnet.figures, name


def falling(result):
    return {key: value for key, value in result.figures.items() if key[2] == "fall"}


def test_r_net_fanout4_used_just_above_pins_on_rising_edge(fanout):
    rnet, above = fanout["rnet"], fanout["above_pins"]
    assert above.value("delay", "drv/A", "drv/X", "rise") != rnet.value("delay", "drv/A", "drv/X", "rise")
    for load in FANOUT_LOADS:
        assert above.value("delay", "drv/X", load, "rise") > 0
    # the falling edge finds no pi: OpenSTA 3.1.0 stores an *R_NET under the rising edge only
    assert falling(above) == falling(rnet)


def test_r_net_fanout4_with_pin_capacitance_matches_full_rising(fanout):
    # with the pins' capacitance in its moments our pi is OpenSTA's own reduction of the full SPEF
    full, pins, swapped = fanout["full"], fanout["with_pins"], fanout["with_pins_swapped"]
    arc = ("drv/A", "drv/X", "rise")
    for figure in ("delay", "slew", "table_slew"):
        assert pins.value(figure, *arc) == pytest.approx(full.value(figure, *arc), rel=1e-3, abs=0), figure
    for load in FANOUT_LOADS:
        for figure in ("delay", "slew"):
            assert pins.value(figure, "drv/X", load, "rise") == \
                pytest.approx(full.value(figure, "drv/X", load, "rise"), rel=1e-3, abs=0), (figure, load)
    # C2 is the driver's side: swapped, the delay is 0.5% off
    assert abs(swapped.value("delay", *arc) / full.value("delay", *arc) - 1) > 3e-3
    assert falling(pins) == falling(fanout["rnet"])


def test_pin_capacitance_of_no_pin_fails():
    spef = Spef(FANOUT)
    with pytest.raises(spef_write.WriteError, match=r"net_fanout4.spef: pin capacitance given for u9:A, which "
                                                    r"is no pin of net fanout4"):
        spef_write.pi_elmore(spef, "fanout4", pin_capacitance={"u9:A": 2e-15})
    for value in (-1e-18, float("nan"), float("inf")):
        with pytest.raises(spef_write.WriteError, match=r"pin capacitance of u1:A on net fanout4 is"):
            spef_write.pi_elmore(spef, "fanout4", pin_capacitance={"u1:A": value})
    # 0 F is a pin without capacitance
    assert spef_write.pi_elmore(spef, "fanout4", pin_capacitance={"u1:A": 0.0}) == \
        spef_write.pi_elmore(spef, "fanout4")


def test_port_driven_net_has_wire_arcs_only(tmp_path):
    results = opensta.dcalc(CASES / "net_one_resistor.spef", "data_in", LIBERTY, folder=tmp_path)
    assert set(results) == {"full", "tree"}
    for result in results.values():
        assert {key[1] for key in result.figures} == {"data_in->ff_0/D"}


def test_liberty_without_the_driver_cell(tmp_path):
    flops = keep_cells(LIBERTY, {"sg13g2_dfrbp_1"}, tmp_path / "flops.lib")
    with pytest.raises(opensta.OpenStaError, match="no Liberty cell sg13g2_buf_1 in .*flops.lib"):
        opensta.dcalc(CASES / "net_star.spef", "star", flops, folder=tmp_path)
    # OpenSTA's own refusal, past the Python check
    spef = Spef(CASES / "net_star.spef")
    design = opensta.netlist(spef, "star", [LIBERTY])
    with pytest.raises(opensta.OpenStaError, match=r"full.log: OpenSTA: Error.*no Liberty cell sg13g2_buf_1"):
        opensta.run(design, spef.path, [flops], 100e-12, tmp_path, "full")


def test_extra_liberty_gives_only_missing_cells(tmp_path, results):
    flops = keep_cells(LIBERTY, {"sg13g2_dfrbp_1"}, tmp_path / "flops.lib")
    split = opensta.dcalc(CASES / "net_star.spef", "star", flops, extra=[LIBERTY], forms=["full"],
                          folder=tmp_path / "split")
    (cut,) = (tmp_path / "split").glob("*.lib")
    assert [name for name, _, _ in cell_spans(cut.read_text())] == ["sg13g2_buf_1"]
    assert split["full"].figures == pytest.approx(results["net_star"]["full"].figures, rel=1e-9, abs=0)


def test_unparsed_line_fails(tmp_path):
    with pytest.raises(opensta.OpenStaError, match="x.log: line 2 is not a figure"):
        opensta.parse("delay drv/A->drv/X rise 0.1\nCeff 0.012\n", "x.log")
    # the same through run, from a stand-in for sta
    sta = tmp_path / "sta"
    sta.write_text("#!/bin/sh\necho 'delay drv/A->drv/X rise 0.1'\necho 'Ceff 0.012'\n")
    sta.chmod(0o755)
    design = opensta.netlist(Spef(CASES / "net_star.spef"), "star", [LIBERTY])
    with pytest.raises(opensta.OpenStaError, match="full.log: line 2 is not a figure"):
        opensta.run(design, CASES / "net_star.spef", [LIBERTY], 100e-12, tmp_path, "full", sta=str(sta))


def test_warning_fails_with_the_log(tmp_path):
    # the whole file: line_a's coupling capacitors and line_b's *D_NET name line_b, which the design lacks
    spef = Spef(CASES / "net_coupled_lines_rc_10.spef")
    design = opensta.netlist(spef, "line_a", [LIBERTY])
    with pytest.raises(opensta.OpenStaError, match=r"full.log: OpenSTA: Warning .*net line_b not found"):
        opensta.run(design, spef.path, [LIBERTY], 100e-12, tmp_path, "full")


def test_unmapped_coupling_is_timed_grounded_without_warning(tmp_path):
    # the full form is written with the two unmapped couplings grounded, so OpenSTA gives no Warning 1645
    case = CASES / "reader_unmapped_coupling.spef"
    results = opensta.dcalc(case, "sense", LIBERTY, forms=["full", "tree"], folder=tmp_path)
    written = (tmp_path / "full.spef").read_text()
    caps = written[written.index("*CAP"):written.index("*RES")].splitlines()
    assert "5 sense:2 0.6" in caps and "6 sense:1 0.4" in caps
    assert not any("*3208" in line for line in caps)
    full, tree = results["full"].figures, results["tree"].figures
    assert set(full) == set(tree)
    for key in full:
        assert abs(tree[key] - full[key]) <= max(RELATIVE * full[key], ABSOLUTE), (key, tree[key], full[key])
