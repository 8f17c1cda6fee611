"""Poles and residues of a driver-to-terminal transfer from its moments (design review R8).

H(s) = m0 + m1 s + m2 s^2 + m3 s^3 is fitted by (a0 + a1 s) / (1 + b1 s + b2 s^2) with

    [[m0, m1], [m1, m2]] [b2, b1]^T = -[m2, m3]^T,

the poles are the roots of 1 + b1 s + b2 s^2, and the residues k_i of H = sum k_i / (s - p_i) solve
m_n = -sum_i k_i / p_i^(n+1) for n = 0, 1. When m0 m2 - m1^2 is within SINGLE of m1^2, the moments
are those of one pole (m_n = m0 (-tau)^n gives exactly zero): the order drops to one pole p = m0 / m1
= -1 / Elmore delay with k = -m0 p, or to none when m1 = 0 (a pin on the driver's node).

A low-pass transfer (m0 != 0) whose two poles are complex or not in the left half plane falls back to
its one pole and is marked as a fit failure. A crosstalk transfer (m0 = 0) has no one-pole form; its
two poles are reported as they are, complex or unstable ones named so in the note.
"""
from dataclasses import dataclass
import math

import numpy as np

from .transfer import RELATIVE, quiet

# single-pole test, share of m1^2
SINGLE = 1e-9


@dataclass
class Fit:
    order: int
    poles: np.ndarray        # 1/s, complex where the fit gave complex poles
    residues: np.ndarray     # 1/s, as H = sum k / (s - p)
    fit_failure: bool
    note: str


def one_pole(m0, m1, failure=False, note="one pole"):
    """p = m0 / m1 = -1 / Elmore delay, k = -m0 p; no pole when m1 = 0."""
    if m1 == 0:
        return Fit(0, np.zeros(0), np.zeros(0), failure, "m1 = 0, no pole")
    pole = m0 / m1
    return Fit(1, np.array([pole]), np.array([-m0 * pole]), failure, note)


def two_poles(m0, m1, m2, m3):
    """Poles and residues of the [1/2] Pade approximant; ValueError where it has no two simple poles.

    Both 2 x 2 systems by Cramer's rule, the roots of b2 s^2 + b1 s + 1 as q / b2 and 1 / q with
    q = -(b1 + sign(b1) sqrt(b1^2 - 4 b2)) / 2, which loses no digits to cancellation. Real poles come
    slowest first, complex ones as a conjugate pair."""
    determinant = m0 * m2 - m1 * m1
    if determinant == 0:
        raise ValueError("the moment matrix is singular")
    b2 = (m1 * m3 - m2 * m2) / determinant
    b1 = (m1 * m2 - m0 * m3) / determinant
    if b2 == 0:
        raise ValueError("b2 = 0: the denominator has one root")
    discriminant = b1 * b1 - 4 * b2
    if discriminant == 0:
        raise ValueError("a double pole")
    if discriminant > 0:
        q = -(b1 + math.copysign(math.sqrt(discriminant), b1)) / 2
        poles = sorted((q / b2, 1 / q), reverse=True)
        if poles[0] == poles[1]:
            raise ValueError("a double pole")
    else:
        root = 1j * math.sqrt(-discriminant)
        poles = [(-b1 + root) / (2 * b2), (-b1 - root) / (2 * b2)]

    # -sum_i k_i / p_i^(n+1) = m_n, n = 0, 1, in u_i = 1 / p_i
    first, second = 1 / poles[0], 1 / poles[1]
    residues = [(m0 * second - m1) / (first * (first - second)), (m0 * first - m1) / (second * (second - first))]
    return np.array(poles), np.array(residues)


def fit(moments, crosstalk=None):
    """Fit of one transfer from its moments m0..m3; crosstalk defaults to m0 == 0."""
    m0, m1, m2, m3 = (float(value) for value in moments[:4])
    crosstalk = m0 == 0 if crosstalk is None else crosstalk
    if m1 == 0 or abs(m0 * m2 - m1 * m1) <= SINGLE * m1 * m1:
        if crosstalk:
            return Fit(0, np.zeros(0), np.zeros(0), False, "crosstalk; moments of no pole")
        return one_pole(m0, m1)
    try:
        poles, residues = two_poles(m0, m1, m2, m3)
    except ValueError as error:
        if crosstalk:
            return Fit(0, np.zeros(0), np.zeros(0), False, f"crosstalk; {error}")
        return one_pole(m0, m1, True, f"two-pole fit failed ({error}); one pole")
    complex_poles = np.iscomplexobj(poles)
    unstable = bool(np.any(poles.real >= 0))
    trouble = ", ".join(word for word, flag in (("complex", complex_poles), ("unstable", unstable)) if flag)
    if crosstalk:
        return Fit(2, poles, residues, False, "crosstalk" + (f"; {trouble} poles" if trouble else ""))
    if trouble:
        return one_pole(m0, m1, True, f"two-pole fit gave {trouble} poles; one pole")
    return Fit(2, poles, residues, False, "two poles")


def fit_terminals(moments):
    """Fit per row of a (terminals, 4) moment array; m0 = 0 within transfer.RELATIVE is crosstalk."""
    zero = quiet(moments)
    return [fit(row, bool(flag)) for row, flag in zip(moments, zero)]


def step_times(model, levels=(0.2, 0.5, 0.8)):
    """Times at which the fitted step response first reaches each share 0 < L < 1 of its final value,

        y(t) = 1 - sum_i c_i exp(p_i t),   c_i = -(k_i / p_i) / y_final,   y_final = -sum_i k_i / p_i;

    None for a fit without poles, with complex ones, with a pole not in the left half plane (no final
    value), or with y_final zero within transfer.RELATIVE of sum_i |k_i / p_i| (crosstalk, where the
    shares c_i would be rounding noise). A fit failure that fell back to one pole still has that pole's
    response.

    One pole: t = ln(1 - L) / p. Two poles p_1 > p_2: y' has at most one zero, where
    exp((p_1 - p_2) t) = -c_2 p_2 / (c_1 p_1), so y passes each L < 1 once, before its peak or after its
    dip, and no later than ln((|c_1| + |c_2|) / (1 - L)) / -p_1. Newton steps kept inside that bracket
    find the crossing to rounding.
    """
    if not all(0 < level < 1 for level in levels):
        raise ValueError(f"step levels {levels} are not all between 0 and 1")
    if model.order == 0 or np.iscomplexobj(model.poles):
        return None
    # one or two poles and three levels: scalars, where numpy's per-call cost would outweigh the sums
    poles = [float(pole) for pole in model.poles]
    weights = [float(residue) / pole for residue, pole in zip(model.residues, poles)]
    final = -sum(weights)
    if abs(final) <= RELATIVE * sum(abs(weight) for weight in weights) or max(poles) >= 0:
        return None
    if len(poles) == 1:
        return [math.log1p(-level) / poles[0] for level in levels]
    # two_poles gives two distinct poles
    (slow, c_slow), (fast, c_fast) = sorted(zip(poles, (-weight / final for weight in weights)), reverse=True)

    # the one extremum
    rising = -(c_slow * slow + c_fast * fast) > 0
    ratio = -c_fast * fast / (c_slow * slow) if c_slow else 0.0
    turn = math.log(ratio) / (slow - fast) if ratio > 1 else 0.0
    found = []
    for level in levels:
        bound = math.log((abs(c_slow) + abs(c_fast)) / (1 - level)) / -slow
        low, high = (0.0, min(turn, bound)) if rising and turn else (turn, bound)
        found.append(crossing(slow, c_slow, fast, c_fast, level, low, high))
    return found


def crossing(slow, c_slow, fast, c_fast, level, low, high):
    """The t in [low, high] where 1 - c_slow exp(slow t) - c_fast exp(fast t) rises through level."""
    # the slow pole alone, a close start on RC nets
    time = math.log((1 - level) / c_slow) / slow if c_slow > 0 else 0.5 * (low + high)
    if not low < time < high:
        time = 0.5 * (low + high)
    for _ in range(200):
        first, second = math.exp(slow * time), math.exp(fast * time)
        above = 1 - level - c_slow * first - c_fast * second
        if above == 0:
            return time
        if above < 0:
            low = time
        else:
            high = time
        slope = -c_slow * slow * first - c_fast * fast * second
        step = time - above / slope if slope > 0 else low
        if not low < step < high:
            step = 0.5 * (low + high)
        if step in (low, high) or abs(step - time) <= 1e-15 * step:
            return step
        time = step
    return time
