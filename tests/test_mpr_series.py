import numpy as np
import pytest

from belowrail.mpr import series


def test_element_series():
    assert series.element("RES", 250.0).tolist() == [0, 1 / 250.0, 0, 0, 0]
    assert series.element("CAP", 3e-15).tolist() == [0, 0, 3e-15, 0, 0]
    assert series.element("INDUC", 5e-12).tolist() == [1 / 5e-12, 0, 0, 0, 0]


def test_product_by_hand():
    # (1/s + 2 + 3s)(4 + 5s + 6s^2) = 4/s + 13 + 28s + 27s^2 + 18s^3, kept to s^2 (M = 3)
    a = np.array([1.0, 2.0, 3.0, 0.0])
    b = np.array([0.0, 4.0, 5.0, 6.0])
    assert series.product(a, b).tolist() == [0.0, 4.0, 13.0, 28.0, 27.0]
    # (1/s + 2)(1/s + 3) = 1/s^2 + 5/s + 6
    assert series.product([1.0, 2.0, 0.0, 0.0], [1.0, 3.0, 0.0, 0.0]).tolist() == [1.0, 5.0, 6.0, 0.0, 0.0]


def test_product_of_stacks():
    a = np.array([[0.0, 1.0, 2.0, 0.0], [0.0, 0.0, 1.0, 1.0]])
    b = np.array([0.0, 3.0, 1.0, 0.0])
    assert series.product(a, b).tolist() == [[0.0, 0.0, 3.0, 7.0, 2.0], [0.0, 0.0, 0.0, 3.0, 4.0]]


def test_quotient_by_hand():
    # (2 + s)^2 / (2 + s) = 2 + s
    assert series.quotient([0.0, 4.0, 4.0, 1.0], [0.0, 2.0, 1.0, 0.0]) == pytest.approx([0.0, 2.0, 1.0, 0.0])
    # 1 / (1 + s) = 1 - s + s^2 - ...
    assert series.quotient([0.0, 1.0, 0.0, 0.0], [0.0, 1.0, 1.0, 0.0]).tolist() == [0.0, 1.0, -1.0, 1.0]
    # (3/s + 5 + 2s) / (1/s + 1) = 3 + 2s, numerator over orders -2..2
    assert series.quotient([0.0, 3.0, 5.0, 2.0, 0.0], [1.0, 1.0, 0.0, 0.0]) == pytest.approx([0.0, 3.0, 2.0, 0.0])
    # (1/s^2) / (1/s + 2) = 1/s - 2 + 4s - 8s^2
    assert series.quotient([1.0, 0.0, 0.0, 0.0, 0.0], [1.0, 2.0, 0.0, 0.0]).tolist() == [1.0, -2.0, 4.0, -8.0]


def test_quotient_refuses_divisor_without_path():
    with pytest.raises(ValueError, match="lowest order is 1"):
        series.quotient([0.0, 1.0, 0.0, 0.0], [0.0, 0.0, 3e-15, 0.0])
    with pytest.raises(ValueError, match="lowest order is None"):
        series.quotient([0.0, 1.0, 0.0, 0.0], [0.0, 0.0, 0.0, 0.0])
    with pytest.raises(ValueError, match="order -2 or -1"):
        series.quotient([0.0, 1.0, 0.0, 0.0, 0.0], [0.0, 2.0, 1.0, 0.0])


@pytest.mark.parametrize("inductive", [True, False])
def test_star_term_exact_to_kept_order(inductive):
    """a b / (a + b + c) at M = 4 equals the same term computed with M = 9, orders -1..3."""
    rng = np.random.default_rng(7)
    wide = rng.uniform(0.5, 2.0, (3, 10))
    if not inductive:
        wide[:, 0] = 0.0
    short = wide[:, :5]
    divisor_wide, divisor_short = wide.sum(axis=0), short.sum(axis=0)
    exact = series.quotient(series.product(wide[0], wide[1]), divisor_wide)[:5]
    kept = series.quotient(series.product(short[0], short[1]), divisor_short)
    assert kept == pytest.approx(exact, rel=1e-12, abs=0)
    # the one-matrix form used in elimination: D T_a b
    padded = np.append(short[0], 0.0)
    matrix = series.divider(divisor_short) @ padded[series.toeplitz_index(5)]
    assert matrix @ short[1] == pytest.approx(exact, rel=1e-12, abs=0)


def test_lowest_order():
    assert series.lowest_order([0.0, 0.0, 2.0, 0.0]) == 1
    assert series.lowest_order([3.0, 0.0, 0.0, 0.0]) == -1
    assert series.lowest_order([0.0, 0.0, 0.0, 0.0]) is None
