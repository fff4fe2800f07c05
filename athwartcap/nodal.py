import random

import numpy as np
import sympy as sp

s = sp.Symbol("s")
GROUND = "0"
RANK_SEED = 20261223


class NodalError(ValueError):
    pass


class Network:
    """Nodal equations (G + s C + sum of inductor stamps / (s L)) v = i of a linear network."""

    def __init__(self, nodes):
        if len(set(nodes)) != len(nodes) or GROUND in nodes:
            raise NodalError(f"nodes must be distinct and exclude ground: {nodes}")
        self.nodes = list(nodes)
        self.index = {node: k for k, node in enumerate(self.nodes)}
        size = len(self.nodes)
        self.g = sp.zeros(size, size)
        self.c = sp.zeros(size, size)
        self.inductors = []
        self.symbols = set()
        self._numeric = None
        self._structure = {}

    def _where(self, node):
        if node == GROUND:
            return None
        if node not in self.index:
            raise NodalError(f"unknown node {node}")
        return self.index[node]

    def _two_terminal(self, matrix, a, b, value, sign=1):
        self._numeric, self._structure = None, {}
        self.symbols |= sp.sympify(value).free_symbols
        i, j = self._where(a), self._where(b)
        if i is None and j is None:
            raise NodalError(f"element from {a} to {b} touches no node")
        if i is not None:
            matrix[i, i] += value
        if j is not None:
            matrix[j, j] += value
        if i is not None and j is not None:
            matrix[i, j] -= sign * value
            matrix[j, i] -= sign * value

    # ELEMENTS

    def conductance(self, a, b, value):
        self._two_terminal(self.g, a, b, value)

    def capacitor(self, a, b, value):
        self._two_terminal(self.c, a, b, value)

    def cross_capacitor(self, a, b, value):
        """A capacitor from node a to the mirror of node b, as a differential half circuit sees a
        capacitor cross-coupled from one half to the other (the mirror node is at -v(b))."""
        if GROUND in (a, b):
            raise NodalError("a cross-coupled capacitor needs two nodes")
        self._two_terminal(self.c, a, b, value, sign=-1)

    def inductor(self, a, b, value):
        self._numeric, self._structure = None, {}
        self.symbols |= sp.sympify(value).free_symbols
        self.inductors.append((self._where(a), self._where(b), value))

    def transconductance(self, out_plus, out_minus, control_plus, control_minus, value):
        """Current value * v(control_plus, control_minus) from out_plus through the source to out_minus."""
        self._numeric, self._structure = None, {}
        self.symbols |= sp.sympify(value).free_symbols
        for out, out_sign in ((out_plus, 1), (out_minus, -1)):
            row = self._where(out)
            if row is None:
                continue
            for control, control_sign in ((control_plus, 1), (control_minus, -1)):
                column = self._where(control)
                if column is not None:
                    self.g[row, column] += out_sign * control_sign * value

    def transcapacitance(self, out_plus, out_minus, control_plus, control_minus, value):
        """Current s * value * v(control_plus, control_minus) from out_plus to out_minus: the
        non-reciprocal part of a transistor's charge model."""
        saved, self.g = self.g, self.c
        try:
            self.transconductance(out_plus, out_minus, control_plus, control_minus, value)
        finally:
            self.c, self.g = self.g, saved

    # MODIFIED NODAL MATRICES
    # Each inductor adds its current as an unknown, so G_m + s C_m is a matrix pencil.

    def mna(self):
        size = len(self.nodes)
        total = size + len(self.inductors)
        g = sp.zeros(total, total)
        c = sp.zeros(total, total)
        g[:size, :size] = self.g
        c[:size, :size] = self.c
        for k, (i, j, value) in enumerate(self.inductors):
            row = size + k
            for node, sign in ((i, 1), (j, -1)):
                if node is not None:
                    g[node, row] += sign
                    g[row, node] += sign
            c[row, row] = -value
        return g, c

    def admittance(self):
        y = self.g + s * self.c
        for i, j, value in self.inductors:
            for a, b, sign in ((i, i, 1), (j, j, 1), (i, j, -1), (j, i, -1)):
                if a is not None and b is not None:
                    y[a, b] += sign / (s * value)
        return y

    # STRUCTURE

    def _generic_rank(self, matrix):
        """Rank at random positive rational values of the symbols, which is the generic rank
        with probability one."""
        draw = random.Random(RANK_SEED)
        values = {symbol: sp.Rational(draw.randint(1, 10 ** 6), draw.randint(1, 10 ** 6))
                  for symbol in self.symbols}
        # Matrix.rank on rationals took minutes on the full model's reactive part, so the rank
        # is taken in the rational domain instead.
        exact = sp.polys.matrices.DomainMatrix.from_Matrix(matrix.subs(values))
        return exact.convert_to(sp.QQ).rank()

    def states(self):
        """Independent reactive states: the generic rank of the reactive part of the pencil."""
        if "states" not in self._structure:
            self._structure["states"] = self._generic_rank(self.mna()[1])
        return self._structure["states"]

    def origin_roots(self):
        """Roots at the origin that the structure forces: the generic rank deficiency of G_m,
        which nodes touching only capacitors (or loops of inductors) cause."""
        if "origin" not in self._structure:
            g, _ = self.mna()
            self._structure["origin"] = g.shape[0] - self._generic_rank(g)
        return self._structure["origin"]

    def symbolic_denominator(self):
        """det(G_m + s C_m) as ascending coefficients in s, each a polynomial in the symbols.
        Only for small networks, since the expansion grows quickly with the node count."""
        g, c = self.mna()
        symbols = sorted(self.symbols, key=str)
        ring = sp.ZZ[tuple([s] + symbols)]
        matrix = sp.polys.matrices.DomainMatrix.from_Matrix(g + s * c).convert_to(ring)
        polynomial = sp.Poly(ring.to_sympy(matrix.det()), s)
        return polynomial.all_coeffs()[::-1]

    # NUMERIC FORMS

    def numeric(self):
        if self._numeric is None:
            symbols = sorted(self.symbols, key=str)
            g, c = self.mna()
            self._numeric = (symbols, sp.lambdify([symbols], g, "numpy"),
                             sp.lambdify([symbols], c, "numpy"))
        return self._numeric

    def matrices(self, values):
        symbols, g, c = self.numeric()
        try:
            vector = [float(values[symbol.name]) for symbol in symbols]
        except KeyError as error:
            raise NodalError(f"no value for {error.args[0]}") from None
        if not np.isfinite(vector).all():
            bad = [symbol.name for symbol, value in zip(symbols, vector) if not np.isfinite(value)]
            raise NodalError(f"non-finite value for {', '.join(bad)}")
        return np.array(g(vector), dtype=float), np.array(c(vector), dtype=float)

    def solve(self, values, frequency, currents):
        """Node voltages for injected node currents (dict node -> complex) at each frequency."""
        g, c = self.matrices(values)
        omega = 2 * np.pi * np.asarray(frequency, dtype=float)
        pencil = g[None, :, :] + 1j * omega[:, None, None] * c[None, :, :]
        rhs = np.zeros((len(omega), g.shape[0]), dtype=complex)
        for node, current in currents.items():
            rhs[:, self.index[node]] = current
        return np.linalg.solve(pencil, rhs[..., None])[..., 0]


def characteristic(network, values, origin=None):
    """Ascending coefficients of det(G_m + s C_m) up to a constant factor, built from the
    pencil's finite eigenvalues after the nodes without any capacitance are eliminated. The
    structural roots at the origin are checked against the other roots and left out of the
    polynomial. Returns (coefficients, degree, origin count, remaining roots)."""
    g, c = network.matrices(values)
    if origin is None:
        origin = network.origin_roots()

    # ELIMINATE RESISTIVE UNKNOWNS
    reactive = np.abs(c).sum(axis=0) + np.abs(c).sum(axis=1) > 0
    keep, drop = np.flatnonzero(reactive), np.flatnonzero(~reactive)
    g_kk = g[np.ix_(keep, keep)]
    if len(drop):
        g_dd = g[np.ix_(drop, drop)]
        try:
            g_kk = g_kk - g[np.ix_(keep, drop)] @ np.linalg.solve(g_dd, g[np.ix_(drop, keep)])
        except np.linalg.LinAlgError:
            raise NodalError("the resistive part of the network is singular") from None
    c_kk = c[np.ix_(keep, keep)]
    if np.linalg.cond(c_kk) > 1e14:
        raise NodalError("the capacitance matrix is singular after the resistive nodes are "
                         "eliminated (a loop of capacitors alone, or a node held only by sources)")

    # EIGENVALUES
    # A root at the origin comes out of the eigenvalue solver near eps times the norm of the
    # state matrix. It must also lie far below every other root.
    state = -np.linalg.solve(c_kk, g_kk)
    roots = np.linalg.eigvals(state)
    degree = len(roots)
    if origin:
        order = np.argsort(np.abs(roots))
        smallest, rest = roots[order[:origin]], roots[order[origin:]]
        bound = 1e-9 * np.linalg.norm(state)
        if len(rest):
            bound = min(bound, 1e-6 * np.abs(rest).min())
        if len(smallest) < origin or np.abs(smallest).max() > bound:
            raise NodalError(f"expected {origin} structural root(s) at the origin, but the smallest "
                             f"roots are {smallest} against a bound of {bound:.3g}")
        roots = rest
    return monic(roots), degree, origin, roots


def monic(roots):
    """Ascending real coefficients of the monic polynomial with these roots. Where the product
    overflows (degree near 30 with poles near 1e13 rad/s) they are the coefficients in s / 2^k,
    with 2^k near the geometric mean of the root magnitudes. Scaling s by a positive constant moves
    no root across the imaginary axis, so the Routh count is the same."""
    with np.errstate(over="ignore", invalid="ignore"):
        coefficients = np.real(np.atleast_1d(np.poly(roots)))[::-1]
    if np.all(np.isfinite(coefficients)) or not np.all(np.isfinite(roots)):
        return coefficients
    magnitude = np.abs(roots[roots != 0])
    scale = 2.0 ** np.round(np.mean(np.log2(magnitude))) if len(magnitude) else 1.0
    return np.real(np.atleast_1d(np.poly(roots / scale)))[::-1]
