"""Truncated admittance series y(s) = sum_{k=-1}^{M-1} y_k s^k on the last axis, index 0 holding order -1."""
from functools import lru_cache

import numpy as np

LOWEST = -1
DEFAULT_MOMENTS = 4


def zero(moments=DEFAULT_MOMENTS):
    return np.zeros(moments + 1)


def term(kind, value):
    """(order, coefficient) of one SPEF element: a resistor is y_0 = 1/R, a capacitor y_1 = C, an
    uncoupled inductor y_-1 = 1/L; 'RES' (ohm), 'CAP' (F) or 'INDUC' (H), in SI."""
    if kind == "RES":
        return 0, 1.0 / value
    if kind == "CAP":
        return 1, value
    if kind == "INDUC":
        return -1, 1.0 / value
    raise ValueError(f"no series for element kind {kind!r}")


def element(kind, value, moments=DEFAULT_MOMENTS):
    """Series of one SPEF element."""
    series = zero(moments)
    order, coefficient = term(kind, value)
    series[order - LOWEST] = coefficient
    return series


def coefficient(series, order):
    return np.asarray(series)[..., order - LOWEST]


def lowest_order(series):
    """Lowest order with a nonzero coefficient, or None for the zero series."""
    for index, value in enumerate(series if isinstance(series, list) else np.asarray(series).tolist()):
        if value:
            return index + LOWEST
    return None


def total(terms):
    """Sum of a stack of series along the first axis."""
    return np.sum(np.asarray(terms, float), axis=0)


def toeplitz(a):
    """Matrix T (orders -2..M-1 by -1..M-1) with T @ b = a * b, for a stack of series a."""
    a = np.asarray(a, float)
    width = a.shape[-1]
    padded = np.concatenate([a, np.zeros(a.shape[:-1] + (1,))], axis=-1)
    return padded[..., toeplitz_index(width)]


@lru_cache(maxsize=None)
def toeplitz_index(width):
    """Index that turns a series with one zero appended into its `toeplitz` matrix."""
    # T[n, k] = a[n - k]; an index out of range takes the appended zero
    rows = np.arange(width + 1)[:, None] - np.arange(width)[None, :]
    return np.where((rows >= 0) & (rows < width), rows, width)


def product(a, b):
    """a * b over orders -2..M-1 (M + 2 numbers, index 0 is order -2), on the last axis.

    c_n = sum_{p+q=n} a_p b_q with p, q >= -1. An order p >= M, which is not kept, enters c_n only as
    a_p b_{-1} or a_{-1} b_p with n >= M - 1, so c is exact for orders -2..M-2, and at M-1 as well
    when neither factor has an order -1 term."""
    return np.einsum("...nk,...k->...n", toeplitz(a), np.asarray(b, float))


def divider(divisor):
    """Matrix D (orders -1..M-1 by -2..M-1) with D @ c = c / divisor, for one divisor of lowest order
    -1 or 0; ValueError otherwise.

    With divisor = s^d e(s), e_0 != 0, and r = 1/e by r_0 = 1/e_0, r_j = -sum_{m=1}^{j} e_m r_{j-m} / e_0,
    the quotient is q_n = sum_j r_j c_{n+d-j}."""
    coefficients = np.asarray(divisor, float).tolist()
    width = len(coefficients)
    lowest = lowest_order(coefficients)
    if lowest is None or lowest > 0:
        raise ValueError(f"divisor's lowest order is {lowest}: no resistive or inductive path, "
                         "the quotient would lose orders")
    shifted = coefficients[lowest - LOWEST:]
    inverse = [1.0 / shifted[0]]
    # r_j beyond the divisor's kept orders would need its order M; they meet only c_-2 and c_-1,
    # which are zero whenever the lowest order is 0 (see quotient)
    for j in range(1, len(shifted)):
        inverse.append(-sum(shifted[m] * inverse[j - m] for m in range(1, j + 1)) / shifted[0])
    inverse.append(0.0)
    return np.array(inverse)[_divider_index(width, lowest)]


@lru_cache(maxsize=None)
def _divider_index(width, lowest):
    # D[q, c] = r[q - c + 1 + lowest]
    kept = width - 1 - lowest
    index = np.arange(width)[:, None] - np.arange(width + 1)[None, :] + 1 + lowest
    return np.where((index >= 0) & (index < kept), index, kept)


def quotient(numerator, divisor):
    """numerator / divisor over orders -1..M-1.

    The numerator holds orders -2..M-1 (as `product` returns) or -1..M-1; the divisor -1..M-1 with
    lowest order -1 or 0. A divisor of higher lowest order, or a numerator with terms of order -2 or
    -1 over a divisor of lowest order 0, raises ValueError.

    Eliminating node k adds y_ik y_jk / Y_kk to the branch (i, j), after Moments Preserving Reduction
    of RLC interconnect (sections Network Reduction and Coupled Inductors). With d the divisor's lowest
    order, q_n = (c_{n+d} - sum_{m>d} Y_m q_{n+d-m}) / Y_d: order n of the quotient needs order n + d of
    the numerator and orders up to n of the divisor. The orders -1..M-1 thus need the numerator's
    -2..M-2 when d = -1, which `product` always has exact, and -1..M-1 when d = 0. In that case no
    branch at k has an order -1 term: those are 1/L of uncoupled inductors and, from earlier steps,
    a_-1 b_-1 / Y_-1 of such numbers, all positive, so none cancel in Y_kk and d = 0 means all are
    zero. Then c has no order -1 or -2 term and is exact up to M-1, and q starts at order 0, so the sum
    never reaches Y_M. By induction every stored coefficient is that of the exact Schur complement,
    and the reduced terminal matrices carry the first M + 1 orders of the full network's admittances.
    A divisor of lowest order 1 (a node joined by capacitors only) is never divided by: such a node is
    left out before elimination or refused as a capacitive divider (cluster.py), and `divider` refuses
    it. Inductors coupled through an inverse inductance matrix give order -1 terms of either sign, and
    the d = 0 argument then no longer holds; this function checks what it can."""
    divisor = np.asarray(divisor, float)
    width = divisor.shape[-1]
    numerator = np.asarray(numerator, float)
    if numerator.shape[-1] == width:
        numerator = np.concatenate([np.zeros(numerator.shape[:-1] + (1,)), numerator], axis=-1)
    if numerator.shape[-1] != width + 1:
        raise ValueError(f"numerator of {numerator.shape[-1]} orders against a divisor of {width}")
    matrix = divider(divisor)
    if lowest_order(divisor) == 0 and np.any(numerator[..., :2]):
        raise ValueError("numerator of order -2 or -1 over a divisor of order 0: the quotient would have "
                         "an order -2 term, or its order M-1 would need the divisor's order M")
    return numerator @ matrix.T
