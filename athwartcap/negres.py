import os
import shutil
import subprocess
from dataclasses import dataclass
from functools import lru_cache
from pathlib import Path

import numpy as np
import sympy

from athwartcap import routh

# VALUES OF SECTION 3.1
R_F = 2e3
R_G = 500.0
R_N = 390.0
R_1 = 10e3
R_2 = 10e3
F_T = 300e6
A0 = 100.0

s = sympy.Symbol("s")
rf, rg, ga, ca, gb, cb, gc, cc, wt1, wt2 = sympy.symbols(
    "R_F R_G G_A C_A G_B C_B G_C C_C omega_T1 omega_T2", positive=True)
leak = sympy.Symbol("leak", nonnegative=True)  # 1 / A0; zero is the printed equation's amplifier
PARAMETERS = (rf, rg, ga, ca, gb, cb, gc, cc, wt1, wt2, leak)


def one_pole(omega_t):
    # A0 / (1 + s A0 / omega_T): DC gain 1 / leak, unity-gain frequency omega_T
    return omega_t / (s + leak * omega_t)


@lru_cache(maxsize=1)
def derivation():
    """Nodal equations of Figures 4 and 5; returns (numerator, denominator) of vout / vin."""
    v1, v3, vo, vx, vin = sympy.symbols("v1 v3 vo vx vin")
    y_a = ga + s * ca
    y_b = gb + s * cb
    y_c = gc + s * cc
    equations = [
        # inverting input of the main amplifier, with R_G, R_F and Y_A (the R_N branch)
        (v1 - vin) / rg + (v1 - vo) / rf + (v1 - vx) * y_a,
        # inverting input of the auxiliary amplifier: Y_B to its output, Y_C to ground
        (v3 - vx) * y_b + v3 * y_c,
        vo + one_pole(wt1) * v1,
        vx - one_pole(wt2) * (v1 - v3),
    ]
    solution = sympy.solve(equations, [v1, v3, vo, vx], dict=True)[0]
    numerator, denominator = sympy.fraction(sympy.cancel(sympy.together(solution[vo] / vin)))
    return sympy.expand(numerator), sympy.expand(denominator)


def printed_equation_15():
    """The numerator N' and denominator D' of equation (15), as printed (vout / vin = -N' / D')."""
    a_m = rf / rg
    a_m1 = a_m + 1
    numerator = (a_m * wt1 * wt2 * gb + a_m * wt1 * (wt2 * cb + gb + gc) * s
                 + a_m * wt1 * (cb + cc) * s ** 2)
    a = rf * ca * cc + rf * ca * cb
    b = (a_m1 * cb + a_m1 * cc + rf * ga * cc + rf * ga * cb - rf * ca * cc * wt2
         + rf * ca * gc + rf * ca * gb)
    c = (wt1 * cb + wt1 * cc + a_m1 * wt2 * cb + a_m1 * gb + a_m1 * gc - rf * ga * cc * wt2
         + rf * ga * gc + rf * ga * gb - rf * ca * gc * wt2)
    d = wt1 * wt2 * cb + wt1 * gb + wt1 * gc + a_m1 * wt2 * gb - rf * ga * gc * wt2
    e = wt1 * wt2 * gb
    denominator = a * s ** 4 + b * s ** 3 + c * s ** 2 + d * s + e
    return sympy.expand(numerator), sympy.expand(denominator)


@lru_cache(maxsize=1)
def normalised():
    """The derived N and D, scaled by one factor so that -N / D has the printed numerator at leak = 0.

    Returns (numerator, denominator, factor), where factor is what the raw
    nodal solution carried beyond the printed form.
    """
    numerator, denominator = derivation()
    printed_numerator, _ = printed_equation_15()
    factor = sympy.simplify(-numerator.subs(leak, 0) / printed_numerator)
    if factor.has(s):
        raise RuntimeError(f"the derived numerator is not a constant multiple of the printed one: {factor}")
    return (sympy.expand(sympy.simplify(-numerator / factor)),
            sympy.expand(sympy.simplify(denominator / factor)), factor)


@lru_cache(maxsize=1)
def _coefficient_functions():
    _, denominator, _ = normalised()
    polynomial = sympy.Poly(denominator, s)
    degree = polynomial.degree()
    ascending = [polynomial.coeff_monomial(s ** k) for k in range(degree + 1)]
    return [sympy.lambdify(PARAMETERS, term, "math") for term in ascending]


def values(c_a, c_b, c_c, a0=A0):
    """Numeric parameters in the order of PARAMETERS; a0 = inf is the printed equation's amplifier."""
    omega_t = 2 * np.pi * F_T
    return (R_F, R_G, 1 / R_N, c_a, 1 / R_1, c_b, 1 / R_2, c_c, omega_t, omega_t,
            0.0 if np.isinf(a0) else 1.0 / a0)


def denominator_coefficients(c_a, c_b, c_c, a0=A0):
    """Ascending coefficients [a0, ..., a4] of the closed-loop denominator."""
    point = values(c_a, c_b, c_c, a0)
    return [float(function(*point)) for function in _coefficient_functions()]


def damping_ratio(coefficients):
    """Least damping ratio -Re(p) / |p| over the roots; negative where a root is in the right half-plane."""
    trimmed = np.trim_zeros(np.asarray(coefficients, dtype=float), "b")
    roots = np.roots(trimmed[::-1])
    if len(roots) == 0:
        raise ValueError("a constant has no roots")
    return float(np.min(-roots.real / np.abs(roots))), roots


@dataclass
class Case:
    name: str
    c_a: float
    c_b: float
    c_c: float
    a0: float

    def coefficients(self):
        return denominator_coefficients(self.c_a, self.c_b, self.c_c, self.a0)

    def verdict(self):
        return routh.routh(self.coefficients())

    def damping(self):
        return damping_ratio(self.coefficients())[0]


def _edge(verdict_at, upper, steps):
    """Bisect 0..upper for the value where verdict_at turns from stable to unstable."""
    if not verdict_at(0.0).stable:
        raise ValueError("already unstable at zero")
    if verdict_at(upper).verdict != routh.UNSTABLE:
        raise ValueError(f"not unstable at {upper:g} F")
    low, high = 0.0, upper
    for _ in range(steps):
        middle = 0.5 * (low + high)
        if verdict_at(middle).stable:
            low = middle
        else:
            high = middle
    return 0.5 * (low + high)


def threshold_c_a(a0, upper=10e-12, steps=60):
    """Least C_A (with C_B = C_C = 0) at which the Routh test turns unstable."""
    return _edge(lambda c_a: Case("C_A", c_a, 0.0, 0.0, a0).verdict(), upper, steps)


# CASES OF SECTION 3
PRINTED = np.inf
SPICE_STAND_IN_A0 = 1e6  # ngspice needs a finite gain; 1e6 stands in for the printed equation's


def cases():
    """The cases of section 3 in both amplifier models, with the C_A threshold bracketed at +-10 %."""
    listed = []
    for a0 in (A0, PRINTED):
        threshold = threshold_c_a(a0)
        listed += [
            Case("C_A 3.3 pF, C_B = C_C = 0", 3.3e-12, 0.0, 0.0, a0),
            Case("C_A = C_B = C_C = 0", 0.0, 0.0, 0.0, a0),
            Case("C_A 0.9 x threshold, C_B = C_C = 0", 0.9 * threshold, 0.0, 0.0, a0),
            Case("C_A 1.1 x threshold, C_B = C_C = 0", 1.1 * threshold, 0.0, 0.0, a0),
            Case("C_A 3.3 pF, C_B 3.3 pF, C_C 2.8 pF", 3.3e-12, 3.3e-12, 2.8e-12, a0),
        ]
    return listed


def c_c_boundary(c_a, c_b, a0, upper=20e-12, steps=60):
    """Greatest C_C that is stable for the given C_A and C_B."""
    return _edge(lambda c_c: Case("C_C", c_a, c_b, c_c, a0).verdict(), upper, steps)


# SECOND SIMULATION
DECK = Path(__file__).resolve().parent.parent / "benches" / "studies" / "negres.sp"
EARLY = (0.15e-6, 0.35e-6)
LATE = (0.9e-6, 1.1e-6)
SETTLED = (0.2e-6, 1.1e-6)  # from 0.1 us after the step to the end of the run


class SpiceError(RuntimeError):
    pass


@dataclass
class SpiceResult:
    poles: np.ndarray
    pole_verdict: str
    step_verdict: str
    early_swing: float
    late_swing: float
    peak: float
    settled_swing: float


def _poles(text):
    poles = []
    for line in text.splitlines():
        if line.startswith("pole("):
            try:
                real, imaginary = line.split("=", 1)[1].split(",")
                poles.append(complex(float(real), float(imaginary)))
            except ValueError:
                raise SpiceError(f"unparsed pole line: {line!r}") from None
    if not poles:
        raise SpiceError("ngspice printed no poles")
    return np.array(poles)


def _swing(time, voltage, window):
    inside = (time >= window[0]) & (time <= window[1])
    if inside.sum() < 10:
        raise SpiceError(f"the step response has fewer than 10 points in {window}")
    return float(voltage[inside].max() - voltage[inside].min())


def step_verdict(time, voltage):
    """Stable where the ringing late in the step response is smaller than early on."""
    if time.size == 0 or time[-1] < LATE[1] * 0.999:
        raise SpiceError(f"the step response ends before {LATE[1]:g} s")
    early = _swing(time, voltage, EARLY)
    late = _swing(time, voltage, LATE)
    if not (np.isfinite(early) and np.isfinite(late)):
        raise SpiceError("the step response is not finite")
    if early == late == 0.0:
        raise SpiceError(f"the step response is flat in both {EARLY} and {LATE} s and decides nothing")
    return (routh.STABLE if late < early else routh.UNSTABLE), early, late


def simulate(case, folder, ngspice="ngspice"):
    """Run the deck for one case in its own folder; a missing tool or output raises."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    shutil.copy(DECK, folder / "negres.sp")
    a0 = SPICE_STAND_IN_A0 if np.isinf(case.a0) else case.a0
    (folder / "case.param").write_text(
        f".param ca={case.c_a:.6e} cb={case.c_b:.6e} cc={case.c_c:.6e} a0={a0:.6e}\n")
    (folder / "step.txt").unlink(missing_ok=True)
    try:
        run = subprocess.run([ngspice, "-b", "negres.sp"], cwd=folder, capture_output=True,
                             text=True, timeout=120, env={**os.environ, "OMP_NUM_THREADS": "1"})
    except FileNotFoundError:
        raise SpiceError(f"{ngspice} is not installed") from None
    (folder / "ngspice.out").write_text(run.stdout + run.stderr)
    if run.returncode != 0:
        raise SpiceError(f"ngspice exited with {run.returncode} in {folder}")
    poles = _poles(run.stdout)
    if not (folder / "step.txt").exists():
        raise SpiceError(f"ngspice wrote no step response in {folder}")
    try:
        data = np.loadtxt(folder / "step.txt", ndmin=2)
    except ValueError as error:
        raise SpiceError(f"unparsed step response in {folder}: {error}") from None
    if data.shape[1] < 2:
        raise SpiceError(f"the step response in {folder} has {data.shape[1]} column(s)")
    time, voltage = data[:, 0], data[:, 1]
    verdict, early, late = step_verdict(time, voltage)
    pole_verdict = routh.STABLE if np.all(poles.real < 0) else routh.UNSTABLE
    return SpiceResult(poles, pole_verdict, verdict, early, late, float(voltage.max()),
                       _swing(time, voltage, SETTLED))


# STABLE REGION
SLICES_C_A = (0.0, 2.2e-12, 3.3e-12, 6.6e-12)
AXIS = np.linspace(0.0, 10e-12, 101)


def region(c_a, a0, axis=AXIS):
    """Routh verdicts on a C_B (rows) by C_C (columns) grid: 1 stable, 0 unstable, -1 undecided.

    Also returns the verdict of the printed conditions (14a) to (14c) alone,
    and a mask of the points where the denominator is a true quartic, the only
    place where those conditions apply.
    """
    shape = (len(axis), len(axis))
    # Plain floats go through the math lambdas at under half the time of numpy scalars.
    values = [float(value) for value in axis]
    coefficients = np.array([denominator_coefficients(c_a, c_b, c_c, a0) for c_b in values for c_c in values])
    verdict = routh.routh_many(coefficients).verdict.reshape(shape)
    grid = np.where(verdict == routh.STABLE, 1, np.where(verdict == routh.UNSTABLE, 0, -1))
    quartic = (coefficients[:, 4] != 0.0).reshape(shape)
    printed = np.array([bool(true_quartic) and all(routh.paper_conditions(row))
                        for row, true_quartic in zip(coefficients, quartic.flat)]).reshape(shape)
    return grid, printed, quartic


def printed_conditions_check(a0, slices=SLICES_C_A, axis=AXIS):
    """(points, points of a true quartic, those of them where (14a) to (14c) alone disagree
    with the full Routh test) over the region slices."""
    points = quartics = disagreements = 0
    for c_a in slices:
        grid, printed, quartic = region(c_a, a0, axis)
        points += grid.size
        quartics += int(quartic.sum())
        disagreements += int(np.sum(quartic & (printed != (grid == 1))))
    return points, quartics, disagreements


def plot_region(path, axis=AXIS):
    import matplotlib
    matplotlib.use("Agg")
    from matplotlib import pyplot

    figure, axes = pyplot.subplots(2, 2, figsize=(9, 8), sharex=True, sharey=True)
    picofarad = axis * 1e12
    for panel, c_a in zip(axes.flat, SLICES_C_A):
        finite, _, _ = region(c_a, A0, axis)
        infinite, _, _ = region(c_a, PRINTED, axis)
        panel.contourf(picofarad, picofarad, finite.T, levels=[-1.5, -0.5, 0.5, 1.5],
                      colors=["0.5", "white", "#9ecae1"])
        panel.contour(picofarad, picofarad, infinite.T, levels=[0.5], colors="#d62728")
        if c_a == 3.3e-12:
            panel.plot([3.3], [2.8], "kx")
            panel.annotate("Figure 12", (3.3, 2.8), textcoords="offset points", xytext=(6, 6))
        panel.set_title(f"C_A = {c_a * 1e12:.1f} pF")
    for panel in axes[1]:
        panel.set_xlabel("C_B (pF)")
    for panel in axes[:, 0]:
        panel.set_ylabel("C_C (pF)")
    figure.suptitle("Stable region (blue) with A0 = 100; red line: boundary of equation (15)")
    figure.tight_layout()
    figure.savefig(path, dpi=90, metadata={"Software": "athwartcap routh negres --plot"})
    pyplot.close(figure)


# REPORT
def _model(a0):
    return "equation (15)" if np.isinf(a0) else f"A0 = {a0:g}"


def report(folder, plot=None, out=print):
    """Print the reproduction; returns the count of cases where ngspice and the Routh test disagree."""
    _, _, factor = normalised()
    out(f"derived denominator = {factor} x printed D' of equation (15) at infinite A0")
    out("")
    header = f"{'case':38s} {'model':14s} {'Routh':24s} {'damping':>8s} {'ngspice .pz':12s} {'ngspice step':12s}"
    out(header)
    out("-" * len(header))
    disagreements = 0
    steps = []
    for index, case in enumerate(cases()):
        result = case.verdict()
        spice = simulate(case, Path(folder) / f"case{index}")
        if case.c_a == case.c_b == case.c_c == 0.0:
            steps.append((case, spice))
        agree = spice.pole_verdict == result.verdict == spice.step_verdict
        disagreements += not agree
        routh_text = result.verdict + (f", {result.rhp_roots} RHP" if result.rhp_roots else "")
        out(f"{case.name:38s} {_model(case.a0):14s} {routh_text:24s} {case.damping():8.4f} "
            f"{spice.pole_verdict:12s} {spice.step_verdict:12s}" + ("" if agree else "  DISAGREE"))
    out("")
    for case, spice in steps:
        out(f"step of {case.name}, {_model(case.a0)}: peak {spice.peak:.3f} V, "
            f"swing after {SETTLED[0] * 1e6:g} us {spice.settled_swing * 1e3:.3f} mV")
    for a0 in (A0, PRINTED):
        out(f"threshold of C_A with C_B = C_C = 0, {_model(a0)}: {threshold_c_a(a0) * 1e12:.3f} pF")
    for a0 in (A0, PRINTED):
        boundary = c_c_boundary(3.3e-12, 3.3e-12, a0)
        out(f"greatest stable C_C with C_A = C_B = 3.3 pF, {_model(a0)}: {boundary * 1e12:.3f} pF")
    out(f"ngspice stands in {SPICE_STAND_IN_A0:g} for the infinite gain of equation (15)")
    for a0 in (A0, PRINTED):
        points, quartics, mismatched = printed_conditions_check(a0)
        out(f"(14a) to (14c) alone against the full Routh test, {_model(a0)}: {mismatched} "
            f"disagreement(s) on {quartics} points of a true quartic, of {points} in the region slices")
    if plot:
        plot_region(plot)
        out(f"region plot written to {plot}")
    return disagreements
