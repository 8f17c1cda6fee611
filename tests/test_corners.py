import re

import pytest

from belowrail.char import corners, delay, flow
from belowrail.char.corners import Corner, CornerError, ThresholdRow, corner_name, derive
from belowrail.char.pool import dut_count

NMOS, PMOS = "sg13_lv_nmos", "sg13_lv_pmos"


def _rows(nmos, pmos, temp=-40, vds=1.2):
    return [ThresholdRow(NMOS, temp, vds, nmos), ThresholdRow(PMOS, temp, vds, -pmos)]


def _supplies(nmos, pmos, temp=-40):
    found = derive(_rows(nmos, pmos, temp), 1.2, temps=(temp,))
    assert all(item.name == corner_name("tt", item.vdd, temp) and item.temp == temp for item in found)
    return [item.vdd for item in found]


def test_real_thresholds_give_the_committed_list():
    found = derive(_rows(0.4296, 0.4323), 1.2, temps=(-40,))
    assert [item.name for item in found] == ["tt_0p90V_m40C", "tt_0p75V_m40C", "tt_0p60V_m40C", "tt_0p52V_m40C",
                                             "tt_0p44V_m40C"]
    assert [item.vdd for item in found] == [0.9, 0.75, 0.6, 0.52, 0.44]
    assert {item.process for item in found} == {"tt"}


@pytest.mark.parametrize("threshold", [0.45, 0.44 + 1e-6])
def test_threshold_on_a_step_of_the_list_adds_no_point(threshold):
    # 0.45 is on a 10 mV step and on the 0.15 V step from 0.60; a microvolt above 0.44 rounds up to it
    assert _supplies(threshold, 0.30) == [0.9, 0.75, 0.6, 0.45]


def test_threshold_on_a_ten_millivolt_step_stays_on_it():
    assert _supplies(0.44, 0.30)[-1] == 0.44
    assert _supplies(0.29, 0.30)[-1] == 0.30


@pytest.mark.parametrize("nmos, pmos", [(0.4323, 0.4296), (0.4296, 0.4323), (0.4401, 0.30), (0.30, 0.4401)])
def test_larger_threshold_of_the_two_devices_sets_the_bottom(nmos, pmos):
    expected = {0.4323: 0.44, 0.4401: 0.45}[max(nmos, pmos)]
    assert _supplies(nmos, pmos)[-1] == expected


@pytest.mark.parametrize("centivolts", range(5, 60))
@pytest.mark.parametrize("below", [0.0, 0.003])
def test_every_threshold_below_the_ci_supply_gives_steps_of_at_most_150_mv(centivolts, below):
    # on each 10 mV step and 3 mV under it, which rounds up to it
    threshold = centivolts / 100 - below
    supplies = [round(vdd * 100) for vdd in _supplies(threshold, threshold / 2)]
    steps = [high - low for high, low in zip(supplies, supplies[1:])]
    assert supplies[0] == 90 and 60 in supplies and supplies[-1] == centivolts
    assert all(0 < step <= 15 for step in steps)
    # equal steps within each segment, to the 10 mV grid
    middle = supplies.index(60)
    for segment in (steps[:middle], steps[middle:]):
        assert max(segment) - min(segment) <= 1


@pytest.mark.parametrize("threshold", [0.60, 0.5900001, 0.62, -0.60])
def test_threshold_at_or_above_the_ci_supply_refused(threshold):
    with pytest.raises(CornerError, match="threshold supply 0.60 V|threshold supply 0.62 V"):
        derive([ThresholdRow(NMOS, -40, 1.2, 0.3), ThresholdRow(PMOS, -40, 1.2, threshold)], 1.2, temps=(-40,))


def test_threshold_just_under_the_ci_supply_passes():
    assert _supplies(0.59, 0.3) == [0.9, 0.75, 0.6, 0.59]


def test_unknown_device_refused():
    rows = _rows(0.43, 0.43) + [ThresholdRow("sg13_hv_nmos", -40, 1.2, 0.6)]
    with pytest.raises(CornerError, match="unknown device 'sg13_hv_nmos'"):
        derive(rows, 1.2, temps=(-40,))


@pytest.mark.parametrize("temp, vds", [(125, 1.2), (-40, 0.05)])
def test_missing_device_at_a_temperature_refused(temp, vds):
    # the pmos row is there, but at another temperature or drain bias
    rows = [ThresholdRow(NMOS, -40, 1.2, 0.43), ThresholdRow(PMOS, temp, vds, -0.43)]
    with pytest.raises(CornerError, match=r"no threshold of sg13_lv_pmos at -40 C and \|V_DS\| = 1.2 V"):
        derive(rows, 1.2, temps=(-40,))


@pytest.mark.parametrize("second", [0.43, 0.44])
def test_duplicated_row_refused(second):
    rows = _rows(0.43, 0.43) + [ThresholdRow(NMOS, -40, 1.2, second)]
    with pytest.raises(CornerError, match="two thresholds of sg13_lv_nmos at -40 C"):
        derive(rows, 1.2, temps=(-40,))


def test_default_temperatures_each_need_both_devices():
    with pytest.raises(CornerError, match="no threshold of sg13_lv_nmos, sg13_lv_pmos at 125 C"):
        derive(_rows(0.43, 0.43), 1.2)


# --- the corner file

def _corner_text(**replace):
    """A small corner file; replace maps a line's key = value text to its replacement."""
    text = "\n".join([
        "corner_vds = 1.2", 'factor_cells = ["sg13g2_buf_1"]', "",
        "[[threshold]]", 'device = "sg13_lv_nmos"', "temp = -40.0", "vds = 1.2", "vth = 0.4296", "",
        "[[threshold]]", 'device = "sg13_lv_pmos"', "temp = -40.0", "vds = 1.2", "vth = -0.4323", "",
        "[[corner]]", 'name = "tt_0p60V_m40C"', 'process = "tt"', "vdd = 0.6", "temp = -40.0", ""])
    for old, new in replace.items():
        assert old in text
        text = text.replace(old, new)
    return text


def test_corner_file_read(tmp_path):
    path = tmp_path / "corners.toml"
    path.write_text(_corner_text())
    thresholds, found, vds, cells = corners.read_corner_file(path)
    assert thresholds == [ThresholdRow(NMOS, -40.0, 1.2, 0.4296), ThresholdRow(PMOS, -40.0, 1.2, -0.4323)]
    assert found == [Corner("tt_0p60V_m40C", "tt", 0.6, -40.0)]
    assert vds == 1.2 and cells == ("sg13g2_buf_1",)


def test_corner_file_missing(tmp_path):
    path = tmp_path / "corners.toml"
    with pytest.raises(CornerError, match=re.escape(f"{path}: corner file missing")):
        corners.read_corner_file(path)


@pytest.mark.parametrize("old, new, what", [
    ("corner_vds = 1.2", "corner_vds = = 1.2", "Invalid"),
    ("corner_vds = 1.2", "corner_vds = 1.2\nseed = 1", "unknown key 'seed'"),
    ('factor_cells = ["sg13g2_buf_1"]', "", "key 'factor_cells' missing"),
    ("vth = -0.4323", "", "key 'vth' missing"),
    ('process = "tt"', "", "key 'process' missing"),
    ("vdd = 0.6", "vdd = 0.55", "corner 'tt_0p60V_m40C' does not match"),
    ("vdd = 0.6\ntemp = -40.0", "vdd = 0.6\ntemp = 125.0", "corner 'tt_0p60V_m40C' does not match"),
    ('process = "tt"', 'process = "ss"', "corner 'tt_0p60V_m40C' does not match"),
])
def test_corner_file_fault_names_the_file(tmp_path, old, new, what):
    path = tmp_path / "corners.toml"
    path.write_text(_corner_text(**{old: new}))
    with pytest.raises(CornerError, match=re.escape(f"{path}: ") + ".*" + re.escape(what)):
        corners.read_corner_file(path)


@pytest.mark.parametrize("vdd", ["0.601", "0.604"])
def test_corner_supply_off_its_name_by_a_millivolt_refused(tmp_path, vdd):
    path = tmp_path / "corners.toml"
    path.write_text(_corner_text(**{"vdd = 0.6": f"vdd = {vdd}"}))
    with pytest.raises(CornerError, match="does not match"):
        corners.read_corner_file(path)


def test_corner_file_value_not_a_number_names_the_file(tmp_path):
    path = tmp_path / "corners.toml"
    path.write_text(_corner_text(**{"vth = 0.4296": 'vth = "high"'}))
    with pytest.raises(CornerError, match=re.escape(f"{path}: ")):
        corners.read_corner_file(path)


def test_committed_corner_file_re_derives_to_its_own_list():
    thresholds, found, vds, _ = corners.read_corner_file()
    assert derive(thresholds, vds) == found


def test_committed_corner_file_holds_the_ci_corner():
    _, found, _, _ = corners.read_corner_file()
    assert corners.CI_CORNERS[1] == "tt_0p60V_m40C"
    assert Corner("tt_0p60V_m40C", "tt", 0.6, -40) in found
    assert set(corners.CI_CORNERS) <= set(corners.all_corners())


def test_corner_file_round_trips(tmp_path):
    thresholds = [ThresholdRow(device, float(temp), vds, sign * (0.3 + temp / 1000 + vds / 10 + 0.000123))
                  for device, sign in ((NMOS, 1), (PMOS, -1)) for temp in (-40, 25, 125) for vds in (1.2, 0.05)]
    thresholds = [ThresholdRow(row.device, row.temp, row.vds, round(row.vth, 6)) for row in thresholds]
    listed = derive(thresholds, 1.2)
    path = corners.write_corner_file(tmp_path / "corners.toml", thresholds, listed, 1.2,
                                     ("sg13g2_buf_1", "sg13g2_dfrbp_1"), 'python -m belowrail vth "quoted"', "abc1234")
    assert corners.read_corner_file(path) == (thresholds, listed, 1.2, ("sg13g2_buf_1", "sg13g2_dfrbp_1"))


# --- the corner run's step choice, cost unit and transition factor

@pytest.mark.parametrize("reference, value, agrees", [
    # 0.2% of 1 ns is 2 ps, above the 0.1 ps floor
    (1e-9, 1e-9 * 1.00199, True), (1e-9, 1e-9 * 1.00201, False),
    (1e-9, 1e-9 * 0.99801, True), (1e-9, 1e-9 * 0.99799, False),
    # 0.2% of 10 ps is 0.02 ps, below the 0.1 ps floor
    (10e-12, 10e-12 + 0.099e-12, True), (10e-12, 10e-12 + 0.101e-12, False),
    (10e-12, 10e-12 - 0.099e-12, True), (10e-12, 10e-12 - 0.101e-12, False),
    (-1e-9, -1e-9 * 1.00199, True), (-1e-9, -1e-9 * 1.00201, False),
])
def test_agree_just_inside_and_past_both_bounds(reference, value, agrees):
    assert delay.agree(value, reference) is agrees


def _runs(*pairs):
    return [{"cap": cap, "agrees": agrees} for cap, agrees in pairs]


@pytest.mark.parametrize("runs, chosen", [
    (_runs((0.05e-9, True), (0.2e-9, True), (1e-9, True)), 1e-9),
    (_runs((0.05e-9, True), (0.2e-9, True), (1e-9, False)), 0.2e-9),
    (_runs((0.05e-9, True), (0.2e-9, False), (1e-9, False)), 0.05e-9),
    # the longest cap agrees but the middle one does not: the shorter must win
    (_runs((0.05e-9, True), (0.2e-9, False), (1e-9, True)), 0.05e-9),
])
@pytest.mark.parametrize("longest_first", [False, True])
def test_pick_step_takes_the_longest_cap_agreeing_with_every_shorter_one(runs, chosen, longest_first):
    given = list(reversed(runs)) if longest_first else runs
    assert delay.pick_step(given) == chosen


def test_dut_count_counts_instance_lines():
    deck = "\n".join(["* xnot an instance", "xdut1 a b vdd vss sg13g2_buf_1", "Xdut2 a c vdd vss sg13g2_buf_1",
                      "  xdut3 a d vdd vss sg13g2_buf_1", "+ xcontinued", ".subckt xwrap a", "vdd vdd 0 1.2",
                      "rx a b 1k", "xlast a e vdd vss sg13g2_buf_1", ""])
    assert dut_count(deck) == 4
    assert dut_count("* no instances\n.end\n") == 0


@pytest.mark.parametrize("cells, missing", [(["sg13g2_buf_2"], ["sg13g2_buf_2"]),
                                            (["sg13g2_buf_8", "sg13g2_buf_2"], ["sg13g2_buf_8", "sg13g2_buf_2"])])
def test_corner_factor_names_the_cell_without_a_netlist(tmp_path, cells, missing):
    target = corners.corner("tt_0p60V_m40C")
    with pytest.raises(flow.CharacterisationError, match=rf"tt_0p60V_m40C: no netlist of {', '.join(missing)},"):
        flow.corner_factor(target, {}, tmp_path, None, cells=cells)


def test_corner_factor_names_only_the_missing_cell(tmp_path):
    target = corners.corner("tt_0p60V_m40C")
    with pytest.raises(flow.CharacterisationError, match=r"no netlist of sg13g2_buf_8, which") as raised:
        flow.corner_factor(target, {"sg13g2_buf_2": tmp_path / "sg13g2_buf_2.spice"}, tmp_path, None,
                           cells=["sg13g2_buf_2", "sg13g2_buf_8"])
    assert "sg13g2_buf_2" not in str(raised.value)
