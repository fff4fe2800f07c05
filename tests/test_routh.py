import numpy as np
import pytest

from athwartcap import routh
from athwartcap.routh import RouthError


def from_roots(roots):
    return np.real(np.poly(roots))[::-1]


# HAND-WORKED TABLE

def test_hand_worked_cubic():
    # s^3 + 2 s^2 + 3 s + 10: first column 1, 2, (2*3 - 1*10)/2 = -2, 10
    result = routh.routh([10, 3, 2, 1])
    assert result.verdict == routh.UNSTABLE
    assert result.rhp_roots == 2
    # the scaled table keeps the signs of the unscaled one
    assert np.sign(result.first_column).tolist() == [1, 1, -1, 1]


def test_first_order_and_constant():
    assert routh.routh([3, 1]).stable
    assert routh.routh([-3, 1]).rhp_roots == 1
    assert routh.routh([5]).stable


def test_negative_leading_coefficient_is_the_same_polynomial():
    assert routh.routh(-from_roots([-1, -2 + 1j, -2 - 1j])).stable


# AGAINST NUMPY

def random_roots(generator, degree, low, high):
    magnitudes = 10 ** generator.uniform(np.log10(low), np.log10(high), degree)
    roots = []
    while len(roots) < degree:
        magnitude = magnitudes[len(roots)]
        if degree - len(roots) >= 2 and generator.random() < 0.5:
            root = magnitude * np.exp(1j * generator.uniform(0.02, np.pi - 0.02))
            roots += [root, np.conj(root)]
        else:
            roots.append(magnitude * generator.choice([-1.0, 1.0]))
    return np.array(roots)


@pytest.mark.parametrize("low, high", [(0.1, 10.0), (2 * np.pi * 5e3, 2 * np.pi * 80e9)])
def test_right_half_plane_count_against_numpy(low, high):
    generator = np.random.default_rng(20261223)
    for _ in range(400):
        roots = random_roots(generator, int(generator.integers(1, 9)), low, high)
        coefficients = from_roots(roots)
        result = routh.routh(coefficients)
        from_numpy = int(np.sum(np.roots(coefficients[::-1]).real > 0))
        assert result.rhp_roots == from_numpy == int(np.sum(roots.real > 0)), roots


@pytest.mark.parametrize("real, expected", [(-1e-6, 0), (1e-6, 2)])
def test_roots_just_either_side_of_the_axis(real, expected):
    coefficients = from_roots([real + 1j, real - 1j, -1.0, -2.0])
    result = routh.routh(coefficients)
    assert result.rhp_roots == expected
    assert result.stable == (expected == 0)


def test_stiff_pair_just_right_of_the_axis():
    omega = 2 * np.pi * 2.45e9
    coefficients = from_roots([omega * (1e-6 + 1j), omega * (1e-6 - 1j), -2 * np.pi * 5e3, -2 * np.pi * 80e9])
    assert routh.routh(coefficients).rhp_roots == 2


# DEGREE AND UNDECIDED CASES

def test_zero_leading_coefficients_are_dropped_and_reported():
    result = routh.routh([2, 3, 1, 0, 0])
    assert result.stable
    assert result.degree == 2
    assert result.dropped_leading == 2
    assert "2 zero leading" in result.describe()


def test_whole_row_of_zeros_is_undecided():
    # (s + 1)(s^2 + 1): roots on the axis
    result = routh.routh([1, 1, 1, 1])
    assert result.verdict == routh.UNDECIDED
    assert result.rhp_roots is None
    assert not result.stable


def test_single_zero_in_the_first_column_is_undecided():
    # s^4 + s^3 + 2 s^2 + 2 s + 1: row three starts with 1*2 - 1*2 = 0
    result = routh.routh([1, 2, 2, 1, 1])
    assert result.verdict == routh.UNDECIDED
    assert "first column" in result.reason


@pytest.mark.parametrize("entry, verdict", [(2e-10, routh.STABLE), (5e-11, routh.UNDECIDED),
                                            (-5e-11, routh.UNDECIDED), (-2e-10, routh.UNSTABLE)])
def test_zero_tolerance_edges(entry, verdict):
    # s^3 + s^2 + (1 + e) s + 1: the third entry of the first column is e
    assert routh.routh([1, 1 + entry, 1, 1]).verdict == verdict


@pytest.mark.parametrize("coefficients", [[1, np.nan, 1], [1, 2, np.inf], [], [0, 0, 0]])
def test_non_finite_or_empty_is_undecided(coefficients):
    result = routh.routh(coefficients)
    assert result.verdict == routh.UNDECIDED
    assert not result.stable


@pytest.mark.parametrize("coefficients", [["a", 1], [[1, 2], [3, 4]], None])
def test_garbled_coefficients_fail(coefficients):
    with pytest.raises(RouthError):
        routh.routh(coefficients)


# ORIGIN ROOTS

def test_origin_root_is_undecided_until_divided_out():
    coefficients = [0, 2, 3, 1]  # s (s + 1)(s + 2)
    assert routh.routh(coefficients).verdict == routh.UNDECIDED
    reduced = routh.divide_origin_roots(coefficients, 1)
    assert reduced.tolist() == [2, 3, 1]
    assert routh.routh(reduced).stable


def test_origin_roots_that_are_not_there_fail():
    with pytest.raises(RouthError, match="structural"):
        routh.divide_origin_roots([0, 2, 3, 1], 2)
    with pytest.raises(RouthError, match="structural"):
        routh.divide_origin_roots([1e-30, 2, 3, 1], 1)
    with pytest.raises(RouthError):
        routh.divide_origin_roots([0], 1)
    with pytest.raises(RouthError):
        routh.divide_origin_roots([0, 1], -1)


# CONDITIONS (14a) TO (14c)

def test_printed_conditions_pass_an_unstable_quartic():
    # (s - 0.1)(s + 1)^3 = s^4 + 2.9 s^3 + 2.7 s^2 + 0.7 s - 0.1
    coefficients = [-0.1, 0.7, 2.7, 2.9, 1.0]
    assert np.allclose(coefficients, from_roots([0.1, -1, -1, -1]))
    assert all(routh.paper_conditions(coefficients))
    result = routh.routh(coefficients)
    assert result.verdict == routh.UNSTABLE
    assert result.rhp_roots == 1


def test_printed_conditions_agree_on_a_positive_stable_quartic():
    coefficients = from_roots([-1, -2, -0.5 + 3j, -0.5 - 3j])
    assert all(routh.paper_conditions(coefficients))
    assert routh.routh(coefficients).stable


# MANY POLYNOMIALS AT ONCE

def assert_same_as_routh(rows):
    many = routh.routh_many(rows)
    for index, coefficients in enumerate(rows):
        alone = routh.routh(coefficients)
        got = many.result(index)
        assert (got.verdict, got.degree, got.rhp_roots, got.dropped_leading) == \
            (alone.verdict, alone.degree, alone.rhp_roots, alone.dropped_leading), coefficients


@pytest.mark.parametrize("low, high", [(0.1, 10.0), (2 * np.pi * 5e3, 2 * np.pi * 80e9)])
def test_many_against_routh_on_random_polynomials(low, high):
    generator = np.random.default_rng(20261224)
    for degree in (1, 2, 4, 7, 13, 15):
        rows = np.array([from_roots(random_roots(generator, degree, low, high)) for _ in range(150)])
        assert_same_as_routh(rows)


@pytest.mark.parametrize("entry", [0.5e-10, 2e-10])
def test_many_at_the_zero_tolerance_edge(entry):
    # s^4 + s^3 + (1 + entry) s^2 + s + 1: the s^2 row starts with entry against products of 1,
    # and above the tolerance the s row is 1 - 1 / entry, so two roots lie right of the axis.
    # The unequal products are given in both orders by swapping the s^3 and s coefficients.
    rows = np.array([[1.0, 1.0, 1.0 + entry, 1.0, 1.0],
                     [1.0, 1.0 + 3 * entry, 1.0 + entry, 1.0, 1.0],
                     [1.0, 1.0, 1.0 + entry, 1.0 + 3 * entry, 1.0]])
    assert_same_as_routh(rows)
    assert routh.routh_many(rows[:1]).verdict[0] == (routh.UNDECIDED if entry < 1e-10 else routh.UNSTABLE)


def test_many_with_zeros_non_finite_and_leading_zeros():
    rows = np.array([[1.0, 1.0, 1.0, 1.0, 1.0],          # zero in the first column at row 2
                     [1.0, 0.0, 1.0, 0.0, 1.0],          # s^3 row of zeros
                     [1.0, 3.0, 3.0, 1.0, 0.0],          # one leading zero
                     [6.0, 5.0, 1.0, 0.0, 0.0],          # two
                     [5.0, 0.0, 0.0, 0.0, 0.0],          # a constant
                     [0.0, 0.0, 0.0, 0.0, 0.0],          # zero
                     [0.0, 2.0, 3.0, 1.0, 0.0],          # a root at the origin
                     [1.0, np.nan, 1.0, 1.0, 1.0],
                     [1.0, 2.0, np.inf, 1.0, 1.0],
                     [-2.0, -3.0, -1.0, 0.0, 0.0],       # negative leading coefficient
                     [10.0, 3.0, 2.0, 1.0, 0.0]])        # the hand-worked cubic
    assert_same_as_routh(rows)
    many = routh.routh_many(rows)
    assert list(many.verdict[[0, 1, 5, 6, 7, 8]]) == [routh.UNDECIDED] * 6
    assert many.rhp_roots[-1] == 2


def test_many_of_nothing():
    assert len(routh.routh_many(np.zeros((0, 5))).verdict) == 0
    assert routh.routh_many(np.zeros((3, 0))).verdict.tolist() == [routh.UNDECIDED] * 3


@pytest.mark.parametrize("coefficients", [[1.0, 2.0, 3.0], [[["a"]]]])
def test_many_needs_rows(coefficients):
    with pytest.raises(RouthError):
        routh.routh_many(coefficients)
