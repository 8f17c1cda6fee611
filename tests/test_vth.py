import math
import re

import pytest

from belowrail.char import spice, vth
from belowrail.char.corners import read_corner_file

TARGET = vth.criterion_current()
# subthreshold slope of the made-up sweeps
SLOPE = 0.08


def _sweep(sign, vth_at, points=1201):
    """A made-up full sweep from 0 to 1.2 V away from 0 in 1 mV steps, sign x I_D = TARGET x 10^((|V_GS| - vth_at) / SLOPE)."""
    gate = [sign * k / 1000 for k in range(points)]
    current = [sign * TARGET * 10 ** ((k / 1000 - vth_at) / SLOPE) for k in range(points)]
    return gate, current


def _by_hand(gate, current, k, sign):
    """Log-linear interpolation between points k - 1 and k, as the method states it."""
    low, high = sign * current[k - 1], sign * current[k]
    share = (math.log(TARGET) - math.log(low)) / (math.log(high) - math.log(low))
    return gate[k - 1] + share * (gate[k] - gate[k - 1])


@pytest.mark.parametrize("sign", [1, -1])
def test_crossing_just_past_a_point_is_the_log_linear_interpolation(sign):
    # crossed 10 uV past the point at 430 mV
    gate, current = _sweep(sign, 0.43001)
    found = vth.crossing(gate, current, TARGET, sign)
    assert found == pytest.approx(_by_hand(gate, current, 431, sign), rel=1e-12, abs=0)
    assert 0.430 < sign * found < 0.430 + 11e-6
    # an exponential is a straight line in log I_D, so the interpolation is exact
    assert sign * found == pytest.approx(0.43001, rel=1e-9, abs=0)


@pytest.mark.parametrize("sign", [1, -1])
def test_target_reached_exactly_at_a_point(sign):
    gate, current = _sweep(sign, 0.43)
    current[430] = sign * TARGET
    assert vth.crossing(gate, current, TARGET, sign) == pytest.approx(gate[430], rel=1e-12, abs=0)


@pytest.mark.parametrize("extra, refused", [(1e-8, True), (-1e-8, False)])
def test_step_wider_than_one_millivolt_refused(extra, refused):
    # one step of 1.00001 mV is refused; one of 0.99999 mV is a sweep like any other
    gate, current = _sweep(1, 0.43)
    gate = gate[:200] + [value + extra for value in gate[200:]]
    if refused:
        with pytest.raises(vth.ThresholdError, match="sweep step .* at point 201 .*at most 1 mV"):
            vth.crossing(gate, current, TARGET, 1)
    else:
        assert 0.42 < vth.crossing(gate, current, TARGET, 1) < 0.44


def test_sweep_running_towards_zero_refused():
    gate, current = _sweep(-1, 0.43)
    with pytest.raises(vth.ThresholdError, match="sweep step"):
        vth.crossing(gate, current, TARGET, 1)


@pytest.mark.parametrize("sign", [1, -1])
def test_sweep_that_never_reaches_the_target_refused(sign):
    # the last point, at 1.2 V, is 1% short of the target
    gate, current = _sweep(sign, 1.2 + SLOPE * math.log10(1.01))
    with pytest.raises(vth.ThresholdError, match="never reaches"):
        vth.crossing(gate, current, TARGET, sign)
    current[-1] = sign * TARGET
    assert vth.crossing(gate, current, TARGET, sign) == pytest.approx(gate[-1], rel=1e-12, abs=0)


@pytest.mark.parametrize("sign", [1, -1])
@pytest.mark.parametrize("first, refused", [(1.0, True), (1.001, True), (0.999, False)])
def test_first_point_at_or_above_the_target_refused(sign, first, refused):
    gate, current = _sweep(sign, 0.43)
    current[0] = sign * TARGET * first
    if refused:
        with pytest.raises(vth.ThresholdError, match="first point already exceeds"):
            vth.crossing(gate, current, TARGET, sign)
    else:
        # the first point is just under the target, the second far above it: crossed within the first step
        current[1] = sign * TARGET * 2
        assert 0 < sign * vth.crossing(gate, current, TARGET, sign) < 0.001


@pytest.mark.parametrize("sign", [1, -1])
@pytest.mark.parametrize("point, refused", [(601, True), (1200, True), (600, False)])
def test_wrong_sign_in_the_upper_half_refused(sign, point, refused):
    # the upper half is |V_GS| above 0.6 V; the point at 0.6 V itself is not in it
    gate, current = _sweep(sign, 0.43)
    current[point] = -sign * 1e-6
    if refused:
        with pytest.raises(vth.ThresholdError, match=rf"wrong sign at V_GS = {sign * point / 1000:g} V"):
            vth.crossing(gate, current, TARGET, sign)
    else:
        assert sign * vth.crossing(gate, current, TARGET, sign) == pytest.approx(0.43, rel=1e-9, abs=0)


@pytest.mark.parametrize("sign", [1, -1])
def test_zero_current_in_the_upper_half_is_the_wrong_sign(sign):
    gate, current = _sweep(sign, 0.43)
    current[900] = 0.0
    with pytest.raises(vth.ThresholdError, match="wrong sign"):
        vth.crossing(gate, current, TARGET, sign)


def test_sign_other_than_one_refused():
    gate, current = _sweep(1, 0.43)
    with pytest.raises(vth.ThresholdError, match="sign must be 1 or -1"):
        vth.crossing(gate, current, TARGET, 0)


# --- read_sweep

GOOD_SWEEP = " v-sweep           id\n 0.0000000000e+00  9.6873049946e-13\n 1.0000000000e-03  9.8115751153e-13\n"


def test_read_sweep_reads_the_wrdata_columns(tmp_path):
    path = tmp_path / "sweep.txt"
    path.write_text(GOOD_SWEEP)
    gate, current = vth.read_sweep(path)
    assert gate == [0.0, 1e-3]
    assert current == [9.6873049946e-13, 9.8115751153e-13]


def test_read_sweep_missing_file(tmp_path):
    path = tmp_path / "sweep.txt"
    with pytest.raises(vth.ThresholdError, match=re.escape(f"{path}: sweep data missing")):
        vth.read_sweep(path)


@pytest.mark.parametrize("text, line, what", [
    (" v-sweep           i(vd)\n 0.0  1e-12\n 1e-3  2e-12\n", 1, "no header line naming id"),
    ("", 1, "no header line naming id"),
    (GOOD_SWEEP + " 2.0000000000e-03\n", 4, "expected two columns"),
    (GOOD_SWEEP + " 2.0000000000e-03  1.0e-12  3.0\n", 4, "expected two columns"),
    (GOOD_SWEEP.replace("9.8115751153e-13", "9.81157#1153e-13"), 3, "unparsed number"),
    (GOOD_SWEEP.replace("9.6873049946e-13", "nan"), 2, "not finite"),
    (GOOD_SWEEP + " 2.0000000000e-03  -inf\n", 4, "not finite"),
    (GOOD_SWEEP.replace("1.0000000000e-03", "1e999"), 3, "not finite"),
])
def test_read_sweep_garbled_line_names_file_and_line(tmp_path, text, line, what):
    path = tmp_path / "sweep.txt"
    path.write_text(text)
    with pytest.raises(vth.ThresholdError, match=re.escape(f"{path}:{line}: {what}")):
        vth.read_sweep(path)


def test_read_sweep_of_one_point_refused(tmp_path):
    path = tmp_path / "sweep.txt"
    path.write_text(GOOD_SWEEP.splitlines()[0] + "\n" + GOOD_SWEEP.splitlines()[1] + "\n")
    with pytest.raises(vth.ThresholdError, match="fewer than two sweep points"):
        vth.read_sweep(path)


# --- operating point

def _committed_threshold(device, temp, vds=1.2):
    thresholds, _, _, _ = read_corner_file()
    found = [row.vth for row in thresholds if row.device == device and row.temp == temp and row.vds == vds]
    assert len(found) == 1, f"corners.toml holds {len(found)} thresholds of {device} at {temp} C, {vds} V"
    return found[0]


@pytest.mark.parametrize("device, temp", [("sg13_lv_nmos", -40), ("sg13_lv_pmos", 125)])
def test_committed_threshold_gives_the_criterion_current(tmp_path, device, temp):
    vgs = _committed_threshold(device, temp)
    current = vth.operating_current(device, temp, 1.2, vgs, tmp_path)
    error = vth.check_operating_point(device, current)
    assert error < 0.01
    assert current * vth.DEVICES[device] > 0


@pytest.mark.parametrize("device", ["sg13_lv_nmos", "sg13_lv_pmos"])
@pytest.mark.parametrize("share", [1.0099, 0.9901, 1.0])
def test_operating_point_just_under_one_percent_passes(device, share):
    error = vth.check_operating_point(device, vth.DEVICES[device] * TARGET * share)
    assert error == pytest.approx(abs(share - 1), rel=1e-9, abs=0)


@pytest.mark.parametrize("device", ["sg13_lv_nmos", "sg13_lv_pmos"])
@pytest.mark.parametrize("share", [1.0101, 0.9899])
def test_operating_point_just_past_one_percent_fails(device, share):
    with pytest.raises(vth.ThresholdError, match=rf"{device} drain current .* over 1%"):
        vth.check_operating_point(device, vth.DEVICES[device] * TARGET * share, where="op/deck.sp")


@pytest.mark.parametrize("device", ["sg13_lv_nmos", "sg13_lv_pmos"])
@pytest.mark.parametrize("share", [1.0, 0.0])
def test_operating_point_of_the_wrong_sign_fails(device, share):
    # the criterion magnitude with the other device's sign, and no current at all
    with pytest.raises(vth.ThresholdError, match=rf"op/deck.sp: {device} drain current .* has the wrong sign"):
        vth.check_operating_point(device, -vth.DEVICES[device] * TARGET * share, where="op/deck.sp")


# --- a swapped device, with ngspice

def _swapped_sweep(folder, model, sign, drain_sign=None, temp=25):
    """Sweep the model with the biasing vth.sweep gives a device of sign (drain_sign, if given, for the drain)."""
    drain_sign = sign if drain_sign is None else drain_sign
    deck = spice.render("vth_sweep", header=vth._header(temp).rstrip(), device=model, vds="1.2", temp=f"{temp:g}",
                        w=f"{vth.WIDTH:g}", l=f"{vth.LENGTH:g}", drain=f"{drain_sign * 1.2:g}",
                        gate_end=f"{sign * vth.GATE_END:g}", gate_step=f"{sign * vth.GATE_STEP:g}", data="sweep.txt")
    spice.run(deck, folder)
    return vth.read_sweep(folder / "sweep.txt")


@pytest.fixture(scope="module")
def swapped(tmp_path_factory):
    """Each model swept with the other device's biasing: {model: (gate, current, the biasing's sign)}."""
    found = {}
    for model, other in (("sg13_lv_nmos", "sg13_lv_pmos"), ("sg13_lv_pmos", "sg13_lv_nmos")):
        sign = vth.DEVICES[other]
        gate, current = _swapped_sweep(tmp_path_factory.mktemp(model), model, sign)
        found[model] = (gate, current, sign)
    return found


@pytest.mark.parametrize("model", ["sg13_lv_nmos", "sg13_lv_pmos"])
def test_swapped_device_refused(swapped, model):
    gate, current, sign = swapped[model]
    # with the model's own sign the gate runs the wrong way
    with pytest.raises(vth.ThresholdError, match="sweep step"):
        vth.crossing(gate, current, TARGET, -sign)
    # with the biasing's sign: the drain junction is forward biased, far above the criterion from V_GS = 0
    assert sign * current[0] > 1000 * TARGET
    with pytest.raises(vth.ThresholdError, match="first point already exceeds"):
        vth.crossing(gate, current, TARGET, sign)


@pytest.mark.parametrize("model", ["sg13_lv_nmos", "sg13_lv_pmos"])
def test_swapped_device_refusal_names_the_device(swapped, model):
    gate, current, sign = swapped[model]
    with pytest.raises(vth.ThresholdError, match="not the ones named"):
        vth.crossing(gate, current, TARGET, sign)


def test_drain_bias_of_the_wrong_sign_refused_as_wrong_sign(tmp_path):
    # nmos with the gate swept up but the drain at -1.2 V: drain and source exchange, the current leaves the drain
    gate, current = _swapped_sweep(tmp_path, "sg13_lv_nmos", 1, drain_sign=-1)
    with pytest.raises(vth.ThresholdError, match="wrong sign .* not the ones named"):
        vth.crossing(gate, current, TARGET, 1)
