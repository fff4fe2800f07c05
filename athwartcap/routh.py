from dataclasses import dataclass, field

import numpy as np

STABLE = "stable"
UNSTABLE = "unstable"
UNDECIDED = "undecided"

# A first-column entry this small against the larger of the two products it is
# the difference of is taken as zero. Rounding leaves residues near 1e-16 where
# the exact entry is zero, and roots 1e-6 off the axis still give entries near
# 1e-6. The test is against the products and not against the rows, because the
# rows of a stiff polynomial (roots from kilohertz to tens of gigahertz) hold
# entries many decades apart without any cancellation.
ZERO_TOLERANCE = 1e-10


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

    if not np.isfinite(values).all():
        return RouthResult(UNDECIDED, len(values) - 1, None, reason="a coefficient is not finite")

    # LEADING ZEROS
    dropped = 0
    while len(values) and values[-1] == 0.0:
        values = values[:-1]
        dropped += 1
    degree = len(values) - 1
    if degree < 0:
        return RouthResult(UNDECIDED, -1, None, dropped_leading=dropped,
                           reason="the polynomial is empty or zero")
    if degree == 0:
        return RouthResult(STABLE, 0, 0, [float(values[0])], dropped)

    # SCALING
    # s is replaced by k s' with k = (|a0| / |an|)^(1/n), which puts the roots
    # around unit magnitude and keeps the table's entries within range.
    # A positive k moves no root across the axis.
    values = values / values[-1]
    if values[0] != 0.0:
        k = abs(values[0]) ** (1.0 / degree)
        values = values * k ** np.arange(degree + 1)
        values = values / values[-1]

    # TABLE
    descending = values[::-1]
    width = degree // 2 + 1
    upper = np.zeros(width + 1)
    lower = np.zeros(width + 1)
    upper[:len(descending[0::2])] = descending[0::2]
    lower[:len(descending[1::2])] = descending[1::2]
    column = [float(upper[0])]
    scale = abs(lower[0])       # a coefficient is zero only when it is exactly zero
    for _ in range(degree):
        if abs(lower[0]) <= ZERO_TOLERANCE * scale:
            column.append(float(lower[0]))
            return RouthResult(UNDECIDED, degree, None, column, dropped,
                               reason=f"zero in the first column at row {len(column) - 1}")
        column.append(float(lower[0]))
        left, right = lower[0] * upper[1:], upper[0] * lower[1:]
        following = np.zeros(width + 1)
        following[:-1] = (left - right) / lower[0]
        scale = max(abs(left[0]), abs(right[0])) / abs(lower[0])
        upper, lower = lower, following

    changes = int(np.sum(np.diff(np.sign(column)) != 0))
    verdict = STABLE if changes == 0 else UNSTABLE
    return RouthResult(verdict, degree, changes, column, dropped)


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

    def result(self, index):
        """The verdict of one polynomial as routh() gives it, without the first column and reason."""
        rhp = int(self.rhp_roots[index])
        return RouthResult(str(self.verdict[index]), int(self.degree[index]), None if rhp < 0 else rhp,
                           dropped_leading=int(self.dropped_leading[index]))


def routh_many(coefficients):
    """routh() of every row of a (polynomials, n + 1) array of ascending coefficients, with the
    same scaling, table and zero test worked on all rows at once."""
    values = _ascending(coefficients, dimensions=2)
    count, length = values.shape
    verdict = np.full(count, UNDECIDED, dtype=object)
    degree = np.full(count, length - 1)
    rhp = np.full(count, -1)
    dropped = np.zeros(count, dtype=int)
    finite = np.isfinite(values).all(axis=1)
    if length == 0:
        return RouthMany(verdict, degree, rhp, dropped)

    # LEADING ZEROS
    nonzero = values != 0.0
    top = np.where(nonzero.any(axis=1), length - 1 - np.argmax(nonzero[:, ::-1], axis=1), -1)
    dropped[finite] = (length - 1 - top)[finite]
    degree[finite] = top[finite]
    verdict[finite & (top == 0)] = STABLE
    rhp[finite & (top == 0)] = 0
    for order in np.unique(top[finite & (top > 0)]):
        rows = np.flatnonzero(finite & (top == order))
        verdict[rows], rhp[rows] = _table(values[rows, :order + 1])
    return RouthMany(verdict, degree, rhp, dropped)


def _table(values):
    count, degree = len(values), values.shape[1] - 1
    with np.errstate(divide="ignore", invalid="ignore", over="ignore"):

        # SCALING
        values = values / values[:, -1:]
        scaled = values[:, 0] != 0.0
        k = np.abs(np.where(scaled, values[:, 0], 1.0)) ** (1.0 / degree)
        values = np.where(scaled[:, None], values * k[:, None] ** np.arange(degree + 1), values)
        values = np.where(scaled[:, None], values / values[:, -1:], values)

        # TABLE
        descending = values[:, ::-1]
        width = degree // 2 + 1
        upper = np.zeros((count, width + 1))
        lower = np.zeros((count, width + 1))
        upper[:, :len(descending[0, 0::2])] = descending[:, 0::2]
        lower[:, :len(descending[0, 1::2])] = descending[:, 1::2]
        column = [upper[:, 0]]
        scale = np.abs(lower[:, 0])
        zero = np.zeros(count, dtype=bool)
        for _ in range(degree):
            zero |= np.abs(lower[:, 0]) <= ZERO_TOLERANCE * scale
            column.append(lower[:, 0])
            left, right = lower[:, :1] * upper[:, 1:], upper[:, :1] * lower[:, 1:]
            following = np.zeros((count, width + 1))
            following[:, :-1] = (left - right) / lower[:, :1]
            scale = np.maximum(np.abs(left[:, 0]), np.abs(right[:, 0])) / np.abs(lower[:, 0])
            upper, lower = lower, following

    changes = np.sum(np.diff(np.sign(np.stack(column, axis=1)), axis=1) != 0, axis=1)
    verdict = np.where(zero, UNDECIDED, np.where(changes == 0, STABLE, UNSTABLE)).astype(object)
    return verdict, np.where(zero, -1, changes)
