from dataclasses import dataclass, field

import numpy as np

STABLE = "stable"
UNSTABLE = "unstable"
UNDECIDED = "undecided"

# A first-column entry this small against the larger of the two products it is
# the difference of is taken as zero, even where its rounding error bound below is
# smaller, so roots this close to the axis stay undecided. Roots 1e-6 off the axis
# still give entries near 1e-6. The test is against the products and not
# against the rows, because the rows of a stiff polynomial (roots from kilohertz
# to tens of gigahertz) hold entries many decades apart without any cancellation.
ZERO_TOLERANCE = 1e-10

# ROUNDING ERROR BOUND
# Near the axis the float table is not good to 1e-10. For (s^2 + w^2) times a stable factor
# of degree 5 or 6, the entry that is zero in exact arithmetic came out as large as 0.08 of
# its neighbours. Every entry therefore carries a bound E on its absolute error. The scaling
# and the row normalisation multiply by powers of two, so the first two rows are exact. An
# entry z = u - u0 l / l0 of a later row, worked out as (l0 u - u0 l) / l0, takes the bounds
# of the four entries it is made of through its first derivatives, and a rounding of at most
# eps = 2^-53 in each product, the difference and the quotient:
#   E(z) = E(u) + GROWTH (|u0 / l0| E(l) + |l / l0| (E(u0) + |u0 / l0| E(l0))
#                         + eps (|l0 u| + |u0 l| + |l0 u - u0 l|) / |l0| + eps |z|)
# with the smallest subnormal added for every step that can underflow. A first-column entry
# is decided only when it is ERROR_SAFETY times clear of E. Once l0 and u0 are decided, the
# second-order terms left out add at most 1/16 and the division by the rounded l0 at most a
# factor 16/15. GROWTH = 8/7 takes in both, so E stays a bound at any degree. It grows with
# the degree and with every cancellation on the way down.
UNIT_ROUNDOFF = np.finfo(float).eps / 2
UNDERFLOW = np.finfo(float).smallest_subnormal
ERROR_SAFETY = 16.0
GROWTH = 8.0 / 7.0


class RouthError(ValueError):
    pass


@dataclass
class RouthResult:
    verdict: str
    degree: int
    rhp_roots: int | None
    first_column: list = field(default_factory=list)
    dropped_leading: int = 0
    reason: str = ""

    @property
    def stable(self):
        return self.verdict == STABLE

    def describe(self):
        text = self.verdict
        if self.rhp_roots is not None:
            text += f", {self.rhp_roots} right-half-plane root(s)"
        if self.dropped_leading:
            text += f", {self.dropped_leading} zero leading coefficient(s) dropped"
        if self.reason:
            text += f" ({self.reason})"
        return text


def _ascending(coefficients, dimensions=1):
    try:
        values = np.asarray(coefficients, dtype=float)
    except (TypeError, ValueError) as error:
        raise RouthError(f"coefficients are not numbers: {error}") from None
    if values.ndim != dimensions:
        shape = "one list" if dimensions == 1 else "a 2-D array of rows"
        raise RouthError(f"coefficients must be {shape}, got shape {values.shape}")
    return values


def routh(coefficients):
    """Routh-Hurwitz test of a0 + a1 s + ... + an s^n, given as [a0, a1, ..., an]."""
    values = _ascending(coefficients)
    many, columns = _many(values[None, :], columns=True)
    result = many.result(0)
    result.first_column = columns[0]
    return result


def divide_origin_roots(coefficients, count):
    """Divide s^count out of a polynomial whose lowest count coefficients are exactly zero.

    The caller states the count from the circuit's structure (nodes that touch
    only capacitors), so a root at the origin that the structure does not
    explain is still seen by routh() and stays undecided.
    """
    values = _ascending(coefficients)
    if count < 0:
        raise RouthError(f"the count of origin roots must not be negative, got {count}")
    if len(values) <= count:
        raise RouthError(f"a polynomial of {len(values)} coefficients has no {count} origin roots to divide out")
    low = values[:count]
    if np.any(low != 0.0):
        raise RouthError(f"expected {count} structural root(s) at the origin, but the lowest "
                         f"coefficients are {low.tolist()}")
    return values[count:]


def paper_conditions(coefficients):
    """Conditions (14a) to (14c) as printed, for a quartic [a0, a1, a2, a3, a4]."""
    a0, a1, a2, a3, a4 = _ascending(coefficients)
    return (a3 > 0,
            a3 * a2 > a4 * a1,
            a3 * a2 * a1 > a4 * a1 ** 2 + a3 ** 2 * a0)


# MANY POLYNOMIALS
@dataclass
class RouthMany:
    verdict: np.ndarray                 # verdict strings
    degree: np.ndarray                  # after the leading zeros are dropped
    rhp_roots: np.ndarray               # -1 where undecided
    dropped_leading: np.ndarray
    reason: np.ndarray                  # why undecided, empty otherwise

    def result(self, index):
        """The verdict of one polynomial as routh() gives it, without the first column."""
        rhp = int(self.rhp_roots[index])
        return RouthResult(str(self.verdict[index]), int(self.degree[index]), None if rhp < 0 else rhp,
                           dropped_leading=int(self.dropped_leading[index]), reason=str(self.reason[index]))


def routh_many(coefficients):
    """routh() of every row of a (polynomials, n + 1) array of ascending coefficients, with the
    same scaling, table and zero tests worked on all rows at once."""
    return _many(_ascending(coefficients, dimensions=2))[0]


def _many(values, columns=False):
    count, length = values.shape
    verdict = np.full(count, UNDECIDED, dtype=object)
    degree = np.full(count, length - 1)
    rhp = np.full(count, -1)
    dropped = np.zeros(count, dtype=int)
    reason = np.full(count, "the polynomial is empty or zero", dtype=object)
    column = [[] for _ in range(count)]
    finite = np.isfinite(values).all(axis=1)
    reason[~finite] = "a coefficient is not finite"
    if length == 0:
        return RouthMany(verdict, degree, rhp, dropped, reason), column

    # LEADING ZEROS
    nonzero = values != 0.0
    top = np.where(nonzero.any(axis=1), length - 1 - np.argmax(nonzero[:, ::-1], axis=1), -1)
    dropped[finite] = (length - 1 - top)[finite]
    degree[finite] = top[finite]
    constant = np.flatnonzero(finite & (top == 0))
    verdict[constant], rhp[constant], reason[constant] = STABLE, 0, ""
    for row in constant:
        column[row] = [float(values[row, 0])]

    for order in np.unique(top[finite & (top > 0)]):
        rows = np.flatnonzero(finite & (top == order))
        verdict[rows], rhp[rows], reason[rows], table, _, stop = _table(values[rows, :order + 1])
        if columns:
            for row, entries, end in zip(rows, table, stop):
                column[row] = entries[:end].tolist()
    return RouthMany(verdict, degree, rhp, dropped, reason), column


def _normalised(row, error):
    # Divide a row by a power of two near its largest entry. A positive factor on a row leaves
    # the signs of the rest of the table alone. Entries pushed below the normal range lose at
    # most the smallest subnormal, which goes into their bounds.
    exponent = np.frexp(np.max(np.abs(row), axis=1, keepdims=True))[1]
    return np.ldexp(row, -exponent), np.ldexp(error, -exponent) + UNDERFLOW * (row != 0.0), exponent


def _table(values):
    """Verdicts, right-half-plane counts (-1 where undecided), reasons, the first column of the
    scaled table, the error bounds of its entries and, per polynomial, the length of the first
    column up to the entry that was undecided."""
    count, degree = len(values), values.shape[1] - 1
    reason = np.full(count, "", dtype=object)
    decided = np.ones(count, dtype=bool)
    stop = np.full(count, degree + 1)

    def undecide(mask, row, text):
        mask = mask & decided
        for index in np.flatnonzero(mask) if mask.any() else ():
            reason[index], stop[index], decided[index] = text(index), row + 1, False

    with np.errstate(divide="ignore", invalid="ignore", over="ignore", under="ignore"):

        # SCALING
        # s is replaced by 2^m s' with 2^m near (|a0| / |an|)^(1/n), which puts the roots around
        # unit magnitude, and every coefficient is divided by a power of two near an. Both steps
        # only change exponents, so they are exact, and m comes from the binary exponents to
        # avoid overflow on the way. A positive factor on s moves no root across the axis.
        exponent = np.frexp(values)[1]
        m = np.where(values[:, 0] != 0.0, np.floor((exponent[:, 0] - exponent[:, -1]) / degree + 0.5), 0.0)
        shift = (np.arange(degree + 1) - degree) * m[:, None].astype(int) - exponent[:, -1:]
        values = np.sign(values[:, -1:]) * values
        scaled = np.ldexp(values, shift)
        undecide(np.any(np.ldexp(scaled, -shift) != values, axis=1), -1,
                 lambda index: f"scaling s by 2^{m[index]:.0f} leaves the floating-point range")

        # TABLE
        descending = scaled[:, ::-1]
        width = degree // 2 + 1
        upper = np.zeros((count, width + 1))
        lower = np.zeros((count, width + 1))
        upper[:, :len(descending[0, 0::2])] = descending[:, 0::2]
        lower[:, :len(descending[0, 1::2])] = descending[:, 1::2]
        upper, upper_error, _ = _normalised(upper, np.zeros_like(upper))
        lower, lower_error, _ = _normalised(lower, np.zeros_like(lower))
        column = np.zeros((count, degree + 1))
        bound = np.zeros((count, degree + 1))
        column[:, 0], bound[:, 0] = upper[:, 0], upper_error[:, 0]
        scale = np.abs(lower[:, 0])
        for row in range(1, degree + 1):
            head, head_error = lower[:, 0], lower_error[:, 0]
            column[:, row], bound[:, row] = head, head_error
            undecide(~(np.isfinite(lower).all(axis=1) & np.isfinite(lower_error).all(axis=1)), row,
                     lambda index: f"the table overflows at row {row}")
            undecide(np.abs(head) <= ZERO_TOLERANCE * scale, row,
                     lambda index: f"zero in the first column at row {row}")
            undecide(np.abs(head) <= ERROR_SAFETY * head_error, row,
                     lambda index: f"first column at row {row} is {head[index]:.3g}, not clear of "
                                   f"its rounding error bound {head_error[index]:.3g}")
            if row == degree:
                break

            # NEXT ROW AND ITS ERROR BOUND
            l0, u0 = lower[:, :1], upper[:, :1]
            l0_error, u0_error = lower_error[:, :1], upper_error[:, :1]
            left, right = l0 * upper[:, 1:], u0 * lower[:, 1:]
            difference = left - right
            following = np.zeros((count, width + 1))
            following[:, :-1] = difference / l0
            error = np.zeros((count, width + 1))
            ratio = np.abs(u0 / l0)
            error[:, :-1] = upper_error[:, 1:] + GROWTH * (
                ratio * lower_error[:, 1:] + np.abs(lower[:, 1:] / l0) * (u0_error + ratio * l0_error)
                + (UNIT_ROUNDOFF * (np.abs(left) + np.abs(right) + np.abs(difference)) + 3 * UNDERFLOW) / np.abs(l0)
                + UNIT_ROUNDOFF * np.abs(following[:, :-1]) + UNDERFLOW)
            scale = np.maximum(np.abs(left[:, 0]), np.abs(right[:, 0])) / np.abs(l0[:, 0])
            following, error, exponent = _normalised(following, error)
            scale = np.ldexp(scale, -exponent[:, 0])
            upper, upper_error, lower, lower_error = lower, lower_error, following, error

    changes = np.sum(np.diff(np.sign(column), axis=1) != 0, axis=1)
    verdict = np.where(decided, np.where(changes == 0, STABLE, UNSTABLE), UNDECIDED).astype(object)
    return verdict, np.where(decided, changes, -1), reason, column, bound, stop
