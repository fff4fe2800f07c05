import shutil

import numpy as np
import pytest
import sympy

from athwartcap import negres, routh
from athwartcap.negres import SpiceError

OMEGA_T = 2 * np.pi * negres.F_T


# DERIVATION AGAINST EQUATION (15)

s = sympy.Symbol("s")
R_F, R_G, G_A, C_A, G_B, C_B, G_C, C_C, omega_T1, omega_T2 = sympy.symbols(
    "R_F R_G G_A C_A G_B C_B G_C C_C omega_T1 omega_T2", positive=True)


def equation_15():
    """N'(s) and D'(s) of equation (15), transcribed from the paper and kept apart from negres."""
    A_m = R_F / R_G
    A_m1 = A_m + 1
    N = (A_m * omega_T1 * omega_T2 * G_B + A_m * omega_T1 * (omega_T2 * C_B + G_B + G_C) * s
         + A_m * omega_T1 * (C_B + C_C) * s ** 2)
    a = R_F * C_A * C_C + R_F * C_A * C_B
    b = (A_m1 * C_B + A_m1 * C_C + R_F * G_A * C_C + R_F * G_A * C_B - R_F * C_A * C_C * omega_T2
         + R_F * C_A * G_C + R_F * C_A * G_B)
    c = (omega_T1 * C_B + omega_T1 * C_C + A_m1 * omega_T2 * C_B + A_m1 * G_B + A_m1 * G_C
         - R_F * G_A * C_C * omega_T2 + R_F * G_A * G_C + R_F * G_A * G_B - R_F * C_A * G_C * omega_T2)
    d = (omega_T1 * omega_T2 * C_B + omega_T1 * G_B + omega_T1 * G_C + A_m1 * omega_T2 * G_B
         - R_F * G_A * G_C * omega_T2)
    e = omega_T1 * omega_T2 * G_B
    D = a * s ** 4 + b * s ** 3 + c * s ** 2 + d * s + e
    return N, D


def terms(polynomial):
    """Each power of s with the set of its expanded terms."""
    collected = sympy.Poly(sympy.expand(polynomial), s)
    return {power: set(sympy.Add.make_args(sympy.expand(coefficient)))
            for (power,), coefficient in collected.terms()}


def test_derivation_equals_equation_15_term_by_term():
    numerator, denominator = negres.derivation()
    N, D = equation_15()
    assert numerator.free_symbols | denominator.free_symbols == \
        N.free_symbols | D.free_symbols | {negres.leak}

    # vout / vin = -N' / D', and the nodal solution carries R_G in both
    derived_numerator = terms(-numerator.subs(negres.leak, 0) / R_G)
    derived_denominator = terms(denominator.subs(negres.leak, 0) / R_G)
    assert sorted(derived_numerator) == [0, 1, 2]
    assert sorted(derived_denominator) == [0, 1, 2, 3, 4]
    assert derived_numerator == terms(N)
    assert derived_denominator == terms(D)


def test_module_copy_equals_equation_15():
    numerator, denominator = negres.printed_equation_15()
    N, D = equation_15()
    assert terms(numerator) == terms(N)
    assert terms(denominator) == terms(D)


def test_normalised_form_divides_by_r_g():
    numerator, denominator, factor = negres.normalised()
    assert factor == R_G
    N, D = equation_15()
    assert terms(numerator.subs(negres.leak, 0)) == terms(N)
    assert terms(denominator.subs(negres.leak, 0)) == terms(D)


def test_term_comparison_sees_one_changed_sign():
    _, D = equation_15()
    changed = D + 2 * R_F * C_A * C_C * omega_T2 * s ** 3
    assert terms(changed) != terms(D)
    assert sympy.expand(changed - D) != 0


def test_finite_gain_moves_the_denominator():
    _, denominator, _ = negres.normalised()
    assert denominator.has(negres.leak)
    finite = negres.denominator_coefficients(3.3e-12, 3.3e-12, 2.8e-12, 100.0)
    infinite = negres.denominator_coefficients(3.3e-12, 3.3e-12, 2.8e-12, np.inf)
    assert finite[0] > infinite[0]


# VERDICTS

EXPECTED = {
    ("C_A 3.3 pF, C_B = C_C = 0", 100.0): routh.UNSTABLE,
    ("C_A = C_B = C_C = 0", 100.0): routh.STABLE,
    ("C_A 0.9 x threshold, C_B = C_C = 0", 100.0): routh.STABLE,
    ("C_A 1.1 x threshold, C_B = C_C = 0", 100.0): routh.UNSTABLE,
    ("C_A 3.3 pF, C_B 3.3 pF, C_C 2.8 pF", 100.0): routh.STABLE,
    ("C_A 3.3 pF, C_B = C_C = 0", np.inf): routh.UNSTABLE,
    ("C_A = C_B = C_C = 0", np.inf): routh.STABLE,
    ("C_A 0.9 x threshold, C_B = C_C = 0", np.inf): routh.STABLE,
    ("C_A 1.1 x threshold, C_B = C_C = 0", np.inf): routh.UNSTABLE,
    ("C_A 3.3 pF, C_B 3.3 pF, C_C 2.8 pF", np.inf): routh.UNSTABLE,
}


def test_routh_verdicts_of_section_3():
    found = {(case.name, case.a0): case.verdict().verdict for case in negres.cases()}
    assert found == EXPECTED


def test_degree_drops_without_c_b_and_c_c():
    result = negres.Case("x", 3.3e-12, 0.0, 0.0, 100.0).verdict()
    assert result.dropped_leading == 1
    assert result.degree == 3
    result = negres.Case("x", 0.0, 0.0, 0.0, 100.0).verdict()
    assert result.dropped_leading == 2
    assert result.degree == 2


def test_damping_without_capacitors_by_hand():
    # Equation (15) with C_A = C_B = C_C = 0 is the quadratic c s^2 + d s + e
    g_a, g_b, g_c = 1 / 390, 1 / 10e3, 1 / 10e3
    a_m1 = 2e3 / 500 + 1
    c = a_m1 * (g_b + g_c) + 2e3 * g_a * (g_b + g_c)
    d = OMEGA_T * (g_b + g_c) + a_m1 * OMEGA_T * g_b - 2e3 * g_a * g_c * OMEGA_T
    e = OMEGA_T ** 2 * g_b
    by_hand = d / (2 * np.sqrt(c * e))
    assert by_hand == pytest.approx(0.208, abs=0.001)
    assert negres.Case("x", 0, 0, 0, np.inf).damping() == pytest.approx(by_hand, rel=1e-9)


def test_threshold_of_c_a_by_hand():
    # Cubic b s^3 + c s^2 + d s + e of equation (15) with C_B = C_C = 0 turns
    # unstable where c d = b e, which is linear in C_A.
    g_a, g_b, g_c, r_f = 1 / 390, 1 / 10e3, 1 / 10e3, 2e3
    a_m1 = r_f / 500 + 1
    c0 = a_m1 * (g_b + g_c) + r_f * g_a * (g_b + g_c)
    d = OMEGA_T * (g_b + g_c) + a_m1 * OMEGA_T * g_b - r_f * g_a * g_c * OMEGA_T
    e = OMEGA_T ** 2 * g_b
    by_hand = c0 * d / (r_f * (g_c * OMEGA_T * d + (g_b + g_c) * e))
    assert negres.threshold_c_a(np.inf) == pytest.approx(by_hand, rel=1e-9)
    assert 2.5e-12 < by_hand < 2.7e-12
    assert negres.threshold_c_a(100.0) > by_hand


def test_figure_12_margin():
    assert negres.Case("x", 3.3e-12, 3.3e-12, 2.8e-12, 100.0).damping() == pytest.approx(0.0055, abs=0.0002)
    assert negres.c_c_boundary(3.3e-12, 3.3e-12, 100.0) > 2.8e-12
    assert negres.c_c_boundary(3.3e-12, 3.3e-12, np.inf) < 2.8e-12


def test_least_damping_picks_the_worst_pair_in_either_order():
    weak = [-0.1 + 10j, -0.1 - 10j]
    strong = [-5 + 10j, -5 - 10j]
    for roots in (weak + strong, strong + weak):
        ratio, _ = negres.damping_ratio(np.real(np.poly(roots))[::-1])
        assert ratio == pytest.approx(0.1 / np.hypot(0.1, 10), rel=1e-9)


# STABLE REGION

SMALL_AXIS = np.array([0.0, 2.8e-12, 3.3e-12, 10e-12])
CODES = {routh.STABLE: 1, routh.UNSTABLE: 0, routh.UNDECIDED: -1}


@pytest.mark.parametrize("a0", [100.0, np.inf])
@pytest.mark.parametrize("c_a", [0.0, 3.3e-12])
def test_region_equals_routh_at_every_point(c_a, a0):
    grid, printed, quartic = negres.region(c_a, a0, SMALL_AXIS)
    assert grid.shape == printed.shape == quartic.shape == (4, 4)
    for i, c_b in enumerate(SMALL_AXIS):
        for j, c_c in enumerate(SMALL_AXIS):
            coefficients = negres.denominator_coefficients(c_a, c_b, c_c, a0)
            assert grid[i, j] == CODES[routh.routh(coefficients).verdict], (c_b, c_c)
            assert quartic[i, j] == (coefficients[4] != 0.0)
            assert printed[i, j] == (quartic[i, j] and all(routh.paper_conditions(coefficients)))


def test_region_at_known_points():
    for a0 in (100.0, np.inf):
        assert negres.region(0.0, a0, SMALL_AXIS)[0][0, 0] == 1
        assert negres.region(3.3e-12, a0, SMALL_AXIS)[0][0, 0] == 0

    # Figure 12 at C_B 3.3 pF (row 2), C_C 2.8 pF (column 1), and swapped
    finite = negres.region(3.3e-12, 100.0, SMALL_AXIS)[0]
    infinite = negres.region(3.3e-12, np.inf, SMALL_AXIS)[0]
    assert (finite[2, 1], infinite[2, 1]) == (1, 0)
    assert (finite[1, 2], infinite[1, 2]) == (0, 0)


def test_printed_conditions_on_the_region_slices():
    for a0 in (100.0, np.inf):
        assert negres.printed_conditions_check(a0) == (40804, 30600, 0)


def test_printed_conditions_check_counts_a_disagreement(monkeypatch):
    axis = np.linspace(0.0, 10e-12, 6)
    grid, _, quartic = negres.region(3.3e-12, 100.0, axis)
    unstable = int(np.sum(quartic & (grid == 0)))
    assert unstable > 0
    monkeypatch.setattr(routh, "paper_conditions", lambda coefficients: (True, True, True))
    assert negres.printed_conditions_check(100.0, (3.3e-12,), axis) == (36, 35, unstable)


def test_plot_region_writes_a_png(tmp_path):
    path = tmp_path / "region.png"
    negres.plot_region(path, axis=np.linspace(0.0, 10e-12, 11))
    assert path.stat().st_size > 0
    assert path.read_bytes()[:8] == b"\x89PNG\r\n\x1a\n"


# NGSPICE

def test_ngspice_agrees_with_every_case(tmp_path):
    for index, case in enumerate(negres.cases()):
        spice = negres.simulate(case, tmp_path / f"case{index}")
        expected = EXPECTED[(case.name, case.a0)]
        assert spice.pole_verdict == expected, case
        assert spice.step_verdict == expected, case


def test_ngspice_poles_equal_the_model_roots(tmp_path):
    case = negres.Case("figure 12", 3.3e-12, 3.3e-12, 2.8e-12, 100.0)
    spice = negres.simulate(case, tmp_path)
    _, roots = negres.damping_ratio(case.coefficients())
    assert len(spice.poles) == len(roots) == 4
    for root in roots:
        assert np.min(np.abs(spice.poles - root)) < 1e-3 * abs(root)


@pytest.mark.parametrize("a0, peak, settled", [(100.0, 0.596, 0.015e-3), (np.inf, 0.627, 0.102e-3)])
def test_step_without_capacitors(tmp_path, a0, peak, settled):
    spice = negres.simulate(negres.Case("x", 0.0, 0.0, 0.0, a0), tmp_path)
    assert spice.peak == pytest.approx(peak, abs=0.0005)
    assert spice.settled_swing == pytest.approx(settled, abs=0.0005e-3)


def test_step_verdict_growing_and_decaying():
    time = np.linspace(0, 1.1e-6, 11001)
    ring = np.sin(2 * np.pi * 100e6 * time)
    assert negres.step_verdict(time, 0.4 + ring * np.exp(-time / 0.3e-6))[0] == routh.STABLE
    assert negres.step_verdict(time, 0.4 + ring * np.exp(time / 0.3e-6))[0] == routh.UNSTABLE


def test_step_verdict_bad_input_fails():
    time = np.linspace(0, 0.5e-6, 1000)
    with pytest.raises(SpiceError, match="ends before"):
        negres.step_verdict(time, np.zeros_like(time))
    time = np.linspace(0, 1.1e-6, 11001)
    with pytest.raises(SpiceError, match="not finite"):
        negres.step_verdict(time, np.full_like(time, np.nan))


def test_flat_step_response_fails():
    time = np.linspace(0, 1.1e-6, 11001)
    with pytest.raises(SpiceError, match="flat"):
        negres.step_verdict(time, np.full_like(time, 0.4))


@pytest.mark.parametrize("early, late, verdict", [(1e-9, 0.0, routh.STABLE), (0.0, 1e-9, routh.UNSTABLE)])
def test_step_verdict_just_off_flat(early, late, verdict):
    time = np.linspace(0, 1.1e-6, 11001)
    voltage = np.full_like(time, 0.4)
    voltage[np.argmin(np.abs(time - 0.25e-6))] += early
    voltage[np.argmin(np.abs(time - 1.0e-6))] += late
    assert negres.step_verdict(time, voltage) == (verdict, pytest.approx(early, abs=1e-15),
                                                  pytest.approx(late, abs=1e-15))


def test_pole_lines_garbled_or_missing_fail():
    with pytest.raises(SpiceError, match="unparsed"):
        negres._poles("pole(1) = -1.0e6,abc\n")
    with pytest.raises(SpiceError, match="no poles"):
        negres._poles("zero(1) = -1.0e6,0\n")


def test_missing_ngspice_fails(tmp_path):
    case = negres.Case("x", 0, 0, 0, 100.0)
    with pytest.raises(SpiceError, match="not installed"):
        negres.simulate(case, tmp_path, ngspice=str(tmp_path / "missing-ngspice"))


def test_ngspice_is_on_the_path():
    assert shutil.which("ngspice"), "ngspice is needed for the second simulation"


def case_rows(printed):
    """(case, model, Routh, .pz, step) of every row of the case table."""
    lines = printed.splitlines()
    first = next(index for index, line in enumerate(lines) if line.startswith("---")) + 1
    rows = []
    for line in lines[first:]:
        if not line.strip():
            break
        name, model, verdicts = line[:38].strip(), line[39:53].strip(), line[54:].split()
        rows.append((name, model, verdicts[0].rstrip(","), verdicts[-2], verdicts[-1]))
    return rows


def test_command_prints_every_case(tmp_path, capsys):
    from athwartcap.__main__ import main
    assert main(["routh", "negres", "--folder", str(tmp_path)]) == 0
    printed = capsys.readouterr().out
    models = {100.0: "A0 = 100", np.inf: "equation (15)"}
    expected = [(name, models[a0], verdict, verdict, verdict) for (name, a0), verdict in EXPECTED.items()]
    assert case_rows(printed) == expected
    assert len(case_rows(printed)) == 10
    assert "DISAGREE" not in printed
    for model in models.values():
        assert printed.count(f"step of C_A = C_B = C_C = 0, {model}: peak ") == 1
        assert printed.count(f"threshold of C_A with C_B = C_C = 0, {model}: ") == 1
        assert printed.count(f"greatest stable C_C with C_A = C_B = 3.3 pF, {model}: ") == 1
        assert printed.count(f"(14a) to (14c) alone against the full Routh test, {model}: 0 "
                             f"disagreement(s) on 30600 points of a true quartic, of 40804 ") == 1


def test_case_rows_miss_a_dropped_case(tmp_path, capsys, monkeypatch):
    from athwartcap.__main__ import main
    every = negres.cases()
    monkeypatch.setattr(negres, "cases", lambda: every[:-1])
    assert main(["routh", "negres", "--folder", str(tmp_path)]) == 0
    rows = case_rows(capsys.readouterr().out)
    assert len(rows) == 9
    assert rows[-1][:2] == ("C_A 1.1 x threshold, C_B = C_C = 0", "equation (15)")
