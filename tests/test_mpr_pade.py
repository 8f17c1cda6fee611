import math
from pathlib import Path
import sys

import numpy as np
import pytest

from belowrail.mpr import awe, pade, transfer
from belowrail.mpr.eliminate import reduce
from belowrail.mpr.spef import Spef

CASES = Path(__file__).parent / "cases"
sys.path.insert(0, str(CASES))
import make_nets  # noqa: E402


def both(spef, nets, driver):
    """MPR and AWE moments from driver, rows in *CONN order, and the pin names."""
    reduced = reduce(spef, nets)
    values = transfer.sources(reduced.pins, driver)
    names = [pin.name for pin in reduced.pins]
    return names, transfer.mpr_moments(reduced, values), awe.moments(spef, nets, values)


def test_one_resistor_has_one_pole():
    names, mpr, reference = both(Spef(CASES / "net_one_resistor.spef"), ["data_in"], "data_in")
    load = names.index("ff_0:D")
    fit, fit_awe = pade.fit(mpr[load]), pade.fit(reference[load])
    tau = 120.0 * 2.1e-15
    assert mpr[load] == pytest.approx([(-tau) ** k for k in range(4)], rel=1e-12, abs=0)
    assert (fit.order, fit.fit_failure) == (1, False)
    assert fit.poles[0] < 0
    assert fit.poles[0] == pytest.approx(-1 / transfer.elmore(mpr)[load], rel=1e-9, abs=0)
    assert fit.poles[0] == pytest.approx(fit_awe.poles[0], rel=1e-9, abs=0)
    assert fit.residues[0] == pytest.approx(1 / tau, rel=1e-9, abs=0)


def test_pin_on_drivers_node_has_no_pole():
    names, mpr, reference = both(Spef(CASES / "net_pin_on_driver.spef"), ["shared"], "drv:X")
    near, far = names.index("ff_near:D"), names.index("ff_far:D")
    for moments in (mpr, reference):
        fit = pade.fit(moments[near])
        assert (fit.order, fit.fit_failure, len(fit.poles)) == (0, False, 0)
    fits = [pade.fit(moments[far]) for moments in (mpr, reference)]
    assert [fit.order for fit in fits] == [2, 2]
    assert np.all(fits[0].poles < 0)
    assert fits[0].poles == pytest.approx(fits[1].poles, rel=1e-9, abs=0)


def near_single(tmp_path, first_capacitance):
    """1 ohm to first_capacitance fF, then 120 ohm to 2.1 fF at ff_0:D; both() from the port."""
    net = make_nets.Net("near")
    net.port("near")
    net.load("ff_0:D")
    net.cap("near:1", first_capacitance)
    net.cap("ff_0:D", 2.1)
    net.res("near", "near:1", 1.0)
    net.res("near:1", "ff_0:D", 120.0)
    path = tmp_path / "near.spef"
    make_nets.write_nets(path, "near", [net], ports=[("near", "I")])
    return both(Spef(path), ["near"], "near")


def test_near_single_pole_net(tmp_path):
    # 1 ohm to 1e-7 fF, then 120 ohm to 2.1 fF: (m0 m2 - m1^2) / m1^2 = -R1 C1 R2 C2 / m1^2, about -4e-10
    names, mpr, reference = near_single(tmp_path, 1e-7)
    load = names.index("ff_0:D")
    m0, m1, m2, _ = mpr[load]
    assert 0 < abs(m0 * m2 - m1 * m1) <= pade.SINGLE * m1 * m1
    fit, fit_awe = pade.fit(mpr[load]), pade.fit(reference[load])
    assert (fit.order, fit_awe.order, fit.fit_failure) == (1, 1, False)
    assert fit.poles[0] < 0
    assert fit.poles[0] == pytest.approx(fit_awe.poles[0], rel=1e-9, abs=0)
    assert fit.poles[0] == pytest.approx(-1 / transfer.elmore(mpr)[load], rel=1e-12, abs=0)


def test_two_section_ladder_poles_by_hand():
    names, mpr, _ = both(Spef(CASES / "net_ladder2.spef"), ["ladder"], "drv:X")
    ladder = make_nets.LADDER
    r1, c1, r2, c2 = ladder["r1"], ladder["c1"] * 1e-15, ladder["r2"], ladder["c2"] * 1e-15
    # s^2 R1 C1 R2 C2 + s (R1 C1 + R1 C2 + R2 C2) + 1 = 0
    exact = np.sort(np.roots([r1 * c1 * r2 * c2, r1 * c1 + r1 * c2 + r2 * c2, 1.0]).real)[::-1]
    fit = pade.fit(mpr[names.index("ff_0:D")])
    assert (fit.order, fit.fit_failure) == (2, False)
    assert fit.poles == pytest.approx(exact, rel=1e-9, abs=0)
    # H(0) = 1 = -sum k / p
    assert -np.sum(fit.residues / fit.poles) == pytest.approx(1.0, rel=1e-9, abs=0)


def series(numerator, denominator, count=4):
    """Moments of (a0 + a1 s) / (1 + b1 s + b2 s^2)."""
    a = list(numerator) + [0.0] * count
    b1, b2 = denominator
    moments = []
    for n in range(count):
        moments.append(a[n] - b1 * (moments[n - 1] if n >= 1 else 0.0) - b2 * (moments[n - 2] if n >= 2 else 0.0))
    return moments


@pytest.mark.parametrize("denominator, trouble", [
    # 1 + s RC + s^2 LC with R = 10 ohm, L = 1 nH, C = 0.1 pF: underdamped
    ((1e-12, 1e-22), "complex"),
    # b2 < 0: one root in the right half plane
    ((1e-12, -1e-24), "unstable"),
])
def test_low_pass_fit_failure_falls_back(denominator, trouble):
    moments = series([1.0], denominator)
    fit = pade.fit(moments)
    assert (fit.order, fit.fit_failure) == (1, True)
    assert trouble in fit.note
    assert fit.poles[0] == pytest.approx(moments[0] / moments[1], rel=1e-12, abs=0)
    assert fit.poles[0] < 0


@pytest.mark.parametrize("denominator, trouble", [((1e-12, 1e-22), "complex"), ((1e-12, -1e-24), "unstable")])
def test_crosstalk_reports_its_poles(denominator, trouble):
    moments = series([0.0, 1e-12], denominator)
    fit = pade.fit(moments)
    assert (fit.order, fit.fit_failure) == (2, False)
    assert "crosstalk" in fit.note and trouble in fit.note
    exact = np.roots([denominator[1], denominator[0], 1.0])
    assert np.sort_complex(fit.poles) == pytest.approx(np.sort_complex(exact), rel=1e-9, abs=0)


def test_coupled_victim_is_crosstalk():
    reduced = reduce(Spef(CASES / "net_coupled_lines_rc_10.spef"), ["line_a", "line_b"])
    mpr = transfer.mpr_moments(reduced, transfer.sources(reduced.pins, "drv_a:X"))
    fits = pade.fit_terminals(mpr)
    victim = fits[[pin.name for pin in reduced.pins].index("ff_b:D")]
    assert victim.order == 2 and not victim.fit_failure
    assert victim.note.startswith("crosstalk")


def test_step_times_of_one_pole_by_hand():
    # one pole at -1/tau: y = 1 - exp(-t / tau), 50% at tau ln 2, 20-80% in tau ln 4
    tau = 3e-12
    model = pade.one_pole(1.0, -tau)
    low, middle, high = pade.step_times(model)
    assert middle == pytest.approx(tau * math.log(2), rel=1e-4, abs=0)
    assert high - low == pytest.approx(tau * math.log(4), rel=1e-4, abs=0)


def test_step_times_refused_without_a_real_pole():
    assert pade.step_times(pade.one_pole(1.0, 0.0)) is None


def test_two_pole_fits_give_back_their_four_moments():
    # m_n = -sum_i k_i / p_i^(n+1) for n = 0..3, to rounding of the terms
    rows = [case_moments("net_ladder2.spef", ["ladder"], "drv:X", "ff_0:D"),
            case_moments("net_coupled_lines_10.spef", ["line_a", "line_b"], "drv_a:X", "ff_a:D"),
            series([1.0, -0.5e-12], (1e-12, 2e-25)), series([0.0, 1e-12], (1e-12, 2e-25)),
            series([0.0, 1e-12], (1e-12, 1e-22)), series([0.0, 1e-12], (1e-12, -1e-24))]
    for moments in rows:
        fit = pade.fit(moments)
        assert fit.order == 2
        for n in range(4):
            terms = -fit.residues / fit.poles ** (n + 1)
            assert abs(np.sum(terms) - moments[n]) <= 1e-13 * np.sum(np.abs(terms))


def response(model, times):
    """Step response of a fit over its final value, each pole's term summed on the time grid."""
    weights = model.residues.real / model.poles.real
    return np.sum(weights[:, None] * (np.exp(np.outer(model.poles.real, times)) - 1), axis=0) / -np.sum(weights)


def dense_step_times(model, levels=(0.2, 0.5, 0.8), points=1001, rounds=4):
    """The first grid point at or above each level over 40 slowest time constants, the grid laid again
    over the interval before it `rounds` times (to 4e-11 time constants), linear in the last interval."""
    found = []
    for level in levels:
        low, high = 0.0, 40 / np.min(np.abs(model.poles.real))
        for _ in range(rounds):
            times = np.linspace(low, high, points)
            values = response(model, times)
            index = int(np.argmax(values >= level))
            assert index > 0 and values[index] >= level
            low, high = times[index - 1], times[index]
        before, after = response(model, np.array([low, high]))
        found.append(low + (level - before) / (after - before) * (high - low))
    return found


def mpr_at(found, pin):
    """The MPR moments at pin of a both() result."""
    names, mpr, _ = found
    return mpr[names.index(pin)]


def case_moments(case, nets, driver, pin):
    return mpr_at(both(Spef(CASES / case), nets, driver), pin)


STEP_FITS = {
    "one pole": lambda tmp_path: pade.fit(case_moments("net_one_resistor.spef", ["data_in"], "data_in", "ff_0:D")),
    "two poles": lambda tmp_path: pade.fit(case_moments("net_ladder2.spef", ["ladder"], "drv:X", "ff_0:D")),
    "rlc aggressor": lambda tmp_path: pade.fit(case_moments("net_coupled_lines_10.spef", ["line_a", "line_b"],
                                                           "drv_a:X", "ff_a:D")),
    # (m0 m2 - m1^2) / m1^2 about -4e-10: one pole by the rule
    "near single pole": lambda tmp_path: pade.fit(mpr_at(near_single(tmp_path, 1e-7), "ff_0:D")),
    # about -4e-7: two poles, the fast one with a small residue
    "near single pole, two kept": lambda tmp_path: pade.fit(mpr_at(near_single(tmp_path, 1e-4), "ff_0:D")),
    # a victim with a small DC part: the response peaks at 760 times its final value
    "crosstalk": lambda tmp_path: pade.fit(series([1e-3, 1e-12], (1e-12, 2e-25)), crosstalk=True),
    "overshoot": lambda tmp_path: pade.fit(series([1.0, 3e-12], (1e-12, 2e-25))),
    # a zero in the right half plane: the response first dips below 0
    "dip": lambda tmp_path: pade.fit(series([1.0, -0.5e-12], (1e-12, 2e-25))),
}


@pytest.mark.parametrize("case", STEP_FITS)
def test_step_times_equal_a_dense_evaluation(case, tmp_path):
    # the earlier 40,001-point grid was off by 4.5e-8 (dip) to 1.7e-3 (crosstalk) on these
    model = STEP_FITS[case](tmp_path)
    expected_order = 1 if case in ("one pole", "near single pole") else 2
    assert model.order == expected_order and not np.iscomplexobj(model.poles)
    found = pade.step_times(model)
    assert found == pytest.approx(dense_step_times(model), rel=1e-11, abs=0)
    assert found[0] < found[1] < found[2]


def test_step_times_of_crosstalk_without_a_final_value():
    # m0 = 0: real poles (y_final is rounding noise) and complex ones, as at the victim of the coupled lines
    assert pade.step_times(pade.fit(series([0.0, 1e-12], (1e-12, 2e-25)))) is None
    victim = pade.fit(case_moments("net_coupled_lines_10.spef", ["line_a", "line_b"], "drv_a:X", "ff_b:D"))
    assert victim.note.startswith("crosstalk") and victim.order == 2
    assert pade.step_times(victim) is None


def test_step_times_refused_with_an_unstable_pole():
    # a crosstalk fit keeps its unstable pole; this one has a final value
    unstable = pade.fit(series([1e-3, 1e-12], (1e-12, -1e-24)), crosstalk=True)
    assert unstable.order == 2 and np.any(unstable.poles > 0)
    assert pade.step_times(unstable) is None
    assert pade.step_times(pade.one_pole(1.0, 1e-12)) is None


@pytest.mark.parametrize("levels", [(0.0, 0.5), (0.2, 1.0), (-0.1,)])
def test_step_levels_outside_zero_to_one_fail(levels):
    with pytest.raises(ValueError, match="between 0 and 1"):
        pade.step_times(pade.one_pole(1.0, -1e-12), levels)
