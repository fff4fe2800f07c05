from fractions import Fraction

import numpy as np
import pytest

from athwartcap import routh
from athwartcap.routh import RouthError

# No numpy warning may reach the user, overflow and NaN included.
pytestmark = pytest.mark.filterwarnings("error")


def from_roots(roots):
    return np.real(np.poly(roots))[::-1]


def exact_first_column(coefficients):
    """First column of the Routh table of the given floats in rational arithmetic, up to the first zero."""
    descending = [Fraction(float(value)) for value in np.trim_zeros(np.asarray(coefficients, dtype=float), "b")[::-1]]
    width = len(descending) // 2 + 1
    upper = descending[0::2] + [Fraction(0)] * (width - len(descending[0::2]))
    lower = descending[1::2] + [Fraction(0)] * (width - len(descending[1::2]))
    column = [upper[0]]
    for _ in range(len(descending) - 1):
        column.append(lower[0])
        if lower[0] == 0:
            break
        upper, lower = lower, [upper[j + 1] - upper[0] * lower[j + 1] / lower[0] for j in range(width - 1)] + [Fraction(0)]
    return column


def exact_count(coefficients):
    column = exact_first_column(coefficients)
    assert column[-1] != 0, "the exact table has a zero"
    return sum((left > 0) != (right > 0) for left, right in zip(column, column[1:]))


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


def test_many_near_the_axis_and_at_the_ends_of_the_range():
    # The last row is an axis pair from a draw on which routh and routh_many, before the
    # rounding bound, gave unstable and stable.
    rows = [DRAWN_AXIS_PAIR, OWN_AXIS_PAIR, [1e200, 1, 1e-200], [1e160, 1e-160, 1e-160],
            [1e-300, 1e300, 1, 1e300], [1, 0, 2.0 ** -1030, 1, 1], [1, 1e200, 1e200, 1],
            [5.8928221425612244e+60, 1.0510321060132381e+54, 1.3723426455999074e+47, 9.464768151357771e+38,
             1.5217530461756e+30, 3.890902483571562e+20, 3934898078.3459325, 1.0]]
    padded = np.zeros((len(rows), 9))
    for index, row in enumerate(rows):
        padded[index, :len(row)] = row
    assert_same_as_routh(padded)
    assert routh.routh_many(padded).verdict.tolist() == [routh.UNDECIDED] * 2 + [routh.STABLE] * 2 + \
        [routh.UNDECIDED] * 2 + [routh.STABLE, routh.UNDECIDED]


def test_many_of_nothing():
    assert len(routh.routh_many(np.zeros((0, 5))).verdict) == 0
    assert routh.routh_many(np.zeros((3, 0))).verdict.tolist() == [routh.UNDECIDED] * 3


@pytest.mark.parametrize("coefficients", [[1.0, 2.0, 3.0], [[["a"]]]])
def test_many_needs_rows(coefficients):
    with pytest.raises(RouthError):
        routh.routh_many(coefficients)


# NEAR THE AXIS
# (s^2 + w^2) times a stable factor of degree 6, from a draw with poles from megahertz to
# gigahertz. Every digit matters: rounded to six digits it is plainly unstable.
DRAWN_AXIS_PAIR = [6.7552660037395112e+26, 1.0028073910580781e+24, 7.7767454894426358e+20,
                   3.2191839223754445e+17, 24848350301038.184, 1132193427.4258406, 40370.3306143769, 1]

# (s^2 + w^2) with w = 2 pi 2.45 GHz, times (s + 2 pi 3 MHz)(s + 2 pi 30 MHz)(s + 2 pi 8 GHz)
# and a pair at 2 pi 200 MHz (-0.3 +- 0.95j), built by np.poly from the roots in this order.
# The exact table of its floats and numpy both give two roots right of the axis, and the
# test before the rounding bound called it stable. With 1 MHz instead of 3 MHz the exact
# table gives none and numpy two, so the rounding of np.poly decides the side.
OWN_AXIS_PAIR = from_roots([2j * np.pi * 2.45e9, -2j * np.pi * 2.45e9, -2 * np.pi * 3e6, -2 * np.pi * 30e6,
                            2 * np.pi * 200e6 * (-0.3 + 0.95j), 2 * np.pi * 200e6 * (-0.3 - 0.95j), -2 * np.pi * 8e9])

POLES = (2 * np.pi * 1e6, 2 * np.pi * 10e9)


def stable_roots(generator, degree, low, high):
    roots = []
    while len(roots) < degree:
        magnitude = 10 ** generator.uniform(np.log10(low), np.log10(high))
        if degree - len(roots) >= 2 and generator.random() < 0.5:
            root = magnitude * np.exp(1j * generator.uniform(np.pi / 2 + 0.02, np.pi - 0.02))
            roots += [root, np.conj(root)]
        else:
            roots.append(-magnitude)
    return np.array(roots)


def axis_pair_draw(seed, count=300):
    """(s^2 + w^2) times a stable factor of degree 5 and 6 in turn, as rows of nine coefficients."""
    generator = np.random.default_rng(seed)
    rows = np.zeros((count, 9))
    for index in range(count):
        omega = 10 ** generator.uniform(*np.log10(POLES))
        roots = np.concatenate([[1j * omega, -1j * omega], stable_roots(generator, 5 + index % 2, *POLES)])
        rows[index, :len(roots) + 1] = from_roots(roots)
    return rows


def stable_draw(seed, count=300):
    """Stable polynomials of degree 7 and 8 in turn with poles over the same range."""
    generator = np.random.default_rng(seed)
    rows = np.zeros((count, 9))
    for index in range(count):
        rows[index, :8 + index % 2] = from_roots(stable_roots(generator, 7 + index % 2, *POLES))
    return rows


def verdict_counts(rows):
    verdicts = [routh.routh(row).verdict for row in rows]
    return {verdict: verdicts.count(verdict) for verdict in (routh.STABLE, routh.UNSTABLE, routh.UNDECIDED)}


@pytest.mark.parametrize("coefficients", [DRAWN_AXIS_PAIR, OWN_AXIS_PAIR], ids=["drawn", "own"])
def test_axis_pair_is_never_stable(coefficients):
    assert exact_count(coefficients) == 2
    assert int(np.sum(np.roots(coefficients[::-1]).real > 0)) == 2
    result = routh.routh(coefficients)
    assert result.verdict in (routh.UNDECIDED, routh.UNSTABLE)
    if result.verdict == routh.UNSTABLE:
        assert result.rhp_roots == 2


def test_drawn_axis_pair_rounded_is_unstable():
    rounded = [float(f"{value:.6g}") for value in DRAWN_AXIS_PAIR]
    result = routh.routh(rounded)
    assert result.verdict == routh.UNSTABLE
    assert result.rhp_roots == exact_count(rounded) == 2


def test_drawn_axis_pair_is_undecided_by_the_rounding_bound():
    result = routh.routh(DRAWN_AXIS_PAIR)
    assert result.verdict == routh.UNDECIDED
    assert "rounding error bound" in result.reason


def test_rounding_bound_edge(monkeypatch):
    # Row 6 of the drawn case passes the zero test and fails only on its bound, so the
    # verdict turns at ERROR_SAFETY = |entry| / bound.
    *_, column, bound, stop = routh._table(np.array([DRAWN_AXIS_PAIR]))
    assert stop[0] == 7
    ratio = abs(column[0, 6]) / bound[0, 6]
    monkeypatch.setattr(routh, "ERROR_SAFETY", ratio * (1 + 1e-9))
    assert "row 6" in routh.routh(DRAWN_AXIS_PAIR).reason
    monkeypatch.setattr(routh, "ERROR_SAFETY", ratio * (1 - 1e-9))
    assert "row 6" not in routh.routh(DRAWN_AXIS_PAIR).reason


def test_axis_pair_draw_is_never_stable():
    # On this seed the test before the rounding bound gave 59 stable, 48 unstable and 193
    # undecided. Now all 300 are undecided.
    rows = axis_pair_draw(20261225)
    counts = verdict_counts(rows)
    assert counts[routh.STABLE] == 0
    assert counts[routh.UNDECIDED] == 300
    for row in rows:
        result = routh.routh(row)
        if result.verdict != routh.UNDECIDED:
            assert result.rhp_roots == exact_count(row)
    assert_same_as_routh(rows)


def test_stable_draw_stays_decided():
    # None of the 300 came out undecided on this seed. At most 1 % may.
    rows = stable_draw(20261226)
    counts = verdict_counts(rows)
    assert counts[routh.UNSTABLE] == 0
    assert counts[routh.UNDECIDED] <= 3
    assert counts[routh.STABLE] + counts[routh.UNDECIDED] == 300
    assert_same_as_routh(rows)


@pytest.mark.parametrize("draw", [axis_pair_draw, stable_draw])
def test_rounding_bound_holds_against_an_exact_table(draw):
    # The float table differs from the exact one of the same floats by a power of two per
    # row, from the scaling and the row normalisation. Every entry down to the first
    # undecided one must lie within its bound of the exact entry brought to that scale.
    for row in draw(20261227, count=60):
        coefficients = np.trim_zeros(row, "b")
        *_, column, bound, stop = routh._table(coefficients[None, :])
        exact = exact_first_column(coefficients)
        for entry, error, value in zip(column[0, :stop[0] - 1], bound[0, :stop[0] - 1], exact):
            factor = Fraction(2) ** round(np.log2(abs(entry / float(value))))
            assert abs(Fraction(float(entry)) - factor * value) <= Fraction(float(error))


# RANGE OF FLOATING POINT

@pytest.mark.parametrize("coefficients", [[1e200, 1, 1e-200], [1e160, 1e-160, 1e-160]])
def test_extreme_ranges_are_stable(coefficients):
    result = routh.routh(coefficients)
    assert result.verdict == routh.STABLE
    assert result.rhp_roots == 0
    assert_same_as_routh(np.array([coefficients]))


@pytest.mark.parametrize("coefficients, expected", [([1, 1e200, 1e200, 1], 0), ([1e200, 1, 1, 1e200], 2)])
def test_rows_decades_apart_in_both_orders(coefficients, expected):
    # Without the row normalisation 1e200 * 1e200 overflows.
    result = routh.routh(coefficients)
    assert result.rhp_roots == exact_count(coefficients) == expected


@pytest.mark.parametrize("coefficients", [[1e-300, 1e300, 1, 1e300], [1e300, 1e-300, 1, 1e-300]])
def test_scaling_out_of_range_is_undecided(coefficients):
    # s is scaled by about 2^-664 and 2^664, which takes the s coefficient past the largest
    # float in the first case and below the smallest in the second.
    result = routh.routh(coefficients)
    assert result.verdict == routh.UNDECIDED
    assert result.rhp_roots is None
    assert "floating-point range" in result.reason
    assert_same_as_routh(np.array([coefficients]))


def test_table_overflow_is_undecided():
    # s^4 + s^3 + 2^-1030 s^2 + 1: the s row is 0 - 1 / 2^-1031, past the largest float
    coefficients = [1, 0, 2.0 ** -1030, 1, 1]
    result = routh.routh(coefficients)
    assert result.verdict == routh.UNDECIDED
    assert "overflows at row 3" in result.reason
    assert_same_as_routh(np.array([coefficients]))


def test_wide_coefficients_against_an_exact_table():
    generator = np.random.default_rng(20261228)
    for _ in range(200):
        degree = int(generator.integers(2, 7))
        coefficients = 10 ** generator.uniform(-150, 150, degree + 1)
        result = routh.routh(coefficients)
        if result.verdict != routh.UNDECIDED:
            assert result.rhp_roots == exact_count(coefficients), coefficients.tolist()


@pytest.mark.parametrize("degree", [20, 27])
def test_stiff_stable_draw_of_high_degree_stays_decided(degree):
    # The full common-mode denominators of the half circuit are of degree 27. A bound built
    # from the products instead of the derivatives made all of them undecided. None of the
    # 100 came out undecided on this seed. At most 1 % may.
    generator = np.random.default_rng(20261229 + degree)
    verdicts = [routh.routh(from_roots(stable_roots(generator, degree, 2 * np.pi * 5e3, 2 * np.pi * 80e9))).verdict
                for _ in range(100)]
    assert routh.UNSTABLE not in verdicts
    assert verdicts.count(routh.UNDECIDED) <= 1
