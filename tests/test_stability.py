from pathlib import Path

import numpy as np
import pytest

from athwartcap import stability

ROOT = Path(__file__).resolve().parent.parent

# Worked by hand, all real:
#   S11 = 0.6, S12 = 0.05, S21 = 3, S22 = 0.4
#   Delta = 0.6 * 0.4 - 0.05 * 3 = 0.09
#   |S12 S21| = 0.15
#   mu  = (1 - 0.36) / (|0.4 - 0.09 * 0.6| + 0.15) = 0.64 / 0.496 = 40/31
#   mu' = (1 - 0.16) / (|0.6 - 0.09 * 0.4| + 0.15) = 0.84 / 0.714 = 20/17
#   K   = (1 - 0.36 - 0.16 + 0.0081) / (2 * 0.15) = 0.4881 / 0.3 = 1.627
#   B1  = 1 + 0.36 - 0.16 - 0.0081 = 1.1919
HAND = np.array([[0.6, 0.05], [3.0, 0.4]])


def random_two_ports(count, seed):
    generator = np.random.default_rng(seed)
    s = generator.normal(size=(count, 2, 2)) + 1j * generator.normal(size=(count, 2, 2))
    s[:, 0, 0] *= 0.95 / np.maximum(np.abs(s[:, 0, 0]), 1.0)
    s[:, 1, 1] *= 0.95 / np.maximum(np.abs(s[:, 1, 1]), 1.0)
    s[:, 0, 1] *= 0.2
    return s


# HAND-WORKED TWO-PORT

def test_hand_worked_figures():
    assert stability.mu(HAND) == pytest.approx(40 / 31, rel=1e-12)
    assert stability.mu_prime(HAND) == pytest.approx(20 / 17, rel=1e-12)
    assert stability.delta(HAND) == pytest.approx(0.09, rel=1e-12)
    assert stability.rollett_k(HAND) == pytest.approx(1.627, rel=1e-12)
    assert stability.b1(HAND) == pytest.approx(1.1919, rel=1e-12)


def test_hand_worked_with_phase_rotation():
    # Rotating the reference plane of both ports leaves every magnitude above alone
    rotation = np.diag(np.exp(1j * np.array([0.7, -1.9])))
    rotated = rotation @ HAND @ rotation
    assert stability.mu(rotated) == pytest.approx(40 / 31, rel=1e-12)
    assert stability.mu_prime(rotated) == pytest.approx(20 / 17, rel=1e-12)


# PORT SWAP AND VECTORISATION

def test_mu_and_mu_prime_swap_with_the_ports():
    s = random_two_ports(200, seed=1)
    swapped = stability.swap_ports(s)
    assert np.allclose(stability.mu(swapped), stability.mu_prime(s), rtol=1e-12)
    assert np.allclose(stability.mu_prime(swapped), stability.mu(s), rtol=1e-12)
    assert not np.allclose(stability.mu(s), stability.mu_prime(s))


def test_mu_equals_distance_to_load_stability_circle():
    s = random_two_ports(200, seed=2)
    s11, s12, s21, s22 = s[:, 0, 0], s[:, 0, 1], s[:, 1, 0], s[:, 1, 1]
    determinant = s11 * s22 - s12 * s21
    scale = np.abs(s22) ** 2 - np.abs(determinant) ** 2
    centre = np.conj(s22 - determinant * np.conj(s11)) / scale
    radius = np.abs(s12 * s21) / np.abs(scale)
    # The origin is stable (|S11| < 1), so the unstable region starts at the circle
    # outside the origin when scale > 0 and beyond it when scale < 0.
    distance = np.where(scale > 0, np.abs(centre) - radius, radius - np.abs(centre))
    assert np.allclose(stability.mu(s), distance, rtol=1e-9, atol=1e-12)


@pytest.mark.parametrize("order", [(0, 1), (1, 0)])
def test_unequal_minima_in_both_orders(order):
    low = np.array([[0.6, 0.05], [3.0, 0.4]])        # mu 40/31
    high = np.array([[0.2, 0.01], [2.0, 0.1]])       # larger mu
    pair = np.stack([low, high])[list(order)]
    values = stability.mu(pair)
    assert values.shape == (2,)
    assert values[order.index(0)] == pytest.approx(40 / 31, rel=1e-12)
    assert values[order.index(1)] > 40 / 31 + 0.1
    assert np.argmin(values) == order.index(0)
    assert values.min() == pytest.approx(40 / 31, rel=1e-12)


# BOTTOM OF THE BAND

@pytest.mark.parametrize("phase", [0.0, 0.3, 1.2, -2.5])
def test_mu_keeps_precision_where_s11_is_nearly_one(phase):
    # With S12 S21 = 0, mu = 1 / |S22| exactly. The textbook form loses about
    # four digits here at some phases of S11.
    s = np.array([[(1 - 1e-12) * np.exp(1j * phase), 0], [0, 0.5]])
    assert stability.mu(s) == pytest.approx(2.0, rel=1e-9)


def test_mu_is_finite_at_a_lossless_input_with_transmission():
    s = np.array([[1.0, 1e-9], [1e-9, 0.3]])
    assert stability.mu(s) == 0.0


def test_mu_undefined_point_fails():
    s = np.array([[1.0, 0.0], [0.0, 0.3]])
    with pytest.raises(stability.StabilityError, match="undefined"):
        stability.mu(s)


# DEGENERATE POINTS

def sweep_with_degenerate_points(lossless):
    # Five unilateral points with |S11| = |S22| = 0.5, then ports made lossless at 2 and 4
    s = np.zeros((5, 2, 2), complex)
    s[:, 0, 0] = 0.5 * np.exp(0.4j)
    s[:, 1, 1] = -0.5j
    for index in (2, 4):
        s[index, lossless, lossless] = np.exp(1j * (index - 0.7))
    return s


@pytest.mark.parametrize("figure, lossless, port", [
    (stability.mu, 0, r"\|S11\|"),
    (stability.mu_prime, 1, r"\|S22\|"),
    (stability.rollett_k, 0, r"\|S11\|"),
    (stability.rollett_k, 1, r"\|S22\|"),
], ids=["mu", "mu_prime", "k_s11", "k_s22"])
def test_degenerate_point_fails_with_its_index(figure, lossless, port):
    with pytest.raises(stability.StabilityError, match=port + r" = 1 and S12 S21 = 0 \(first at index \(2,\)\)"):
        figure(sweep_with_degenerate_points(lossless))


@pytest.mark.parametrize("figure, lossless", [(stability.mu, 1), (stability.mu_prime, 0)])
def test_lossless_far_port_is_no_degenerate_point(figure, lossless):
    values = figure(sweep_with_degenerate_points(lossless))
    assert np.allclose(values[[0, 1, 3]], 2.0, rtol=1e-12)
    assert np.allclose(values[[2, 4]], 1.0, rtol=1e-12)


def test_index_names_the_first_point_along_every_leading_axis():
    s = np.zeros((2, 3, 2, 2), complex)
    s[..., 0, 0] = 0.5
    s[..., 1, 1] = 0.5
    s[1, 2, 0, 0] = 1.0
    s[1, 1, 1, 1] = -1.0
    for figure in (stability.mu_prime, stability.rollett_k):
        with pytest.raises(stability.StabilityError, match=r"\|S22\| = 1 .*index \(1, 1\)"):
            figure(s)
    with pytest.raises(stability.StabilityError, match=r"\|S11\| = 1 .*index \(1, 2\)"):
        stability.mu(s)


@pytest.mark.parametrize("s11, s22, expected", [
    (0.5, 0.5, np.inf),
    (1 - 1e-15, 0.5, np.inf),
    (1 + 1e-15, 0.5, -np.inf),
    (1.5, 2.0, np.inf),
])
def test_rollett_k_is_infinite_at_a_unilateral_point_just_off_one(s11, s22, expected):
    s = np.array([[s11, 0.0], [0.7, s22]])
    assert stability.rollett_k(s) == expected


def test_rollett_k_is_finite_with_the_least_transmission():
    s = np.array([[1.0, 1e-150], [1e-8, 0.3]])
    assert np.isfinite(stability.rollett_k(s))


# GARBLED INPUT

@pytest.mark.parametrize("value", [np.nan, np.inf, complex(0, np.nan)])
def test_non_finite_value_fails(value):
    s = random_two_ports(5, seed=3)
    s[3, 1, 0] = value
    for figure in (stability.mu, stability.mu_prime, stability.rollett_k, stability.delta, stability.b1):
        with pytest.raises(stability.StabilityError, match=r"non-finite value \(first at index \(3,\)\)"):
            figure(s)


def test_non_finite_four_port_fails():
    s = np.zeros((3, 4, 4), complex)
    s[2, 0, 3] = np.nan
    with pytest.raises(stability.StabilityError, match="non-finite"):
        stability.mixed_mode(s)


def test_wrong_shape_fails():
    with pytest.raises(stability.StabilityError, match="2-port"):
        stability.mu(np.zeros((5, 3, 3)))
    with pytest.raises(stability.StabilityError, match="4-port"):
        stability.mixed_mode(np.zeros((5, 2, 2)))


# MIXED-MODE CONVERSION

def single_ended(admittance, z0=50.0):
    identity = np.eye(len(admittance))
    return (identity - z0 * admittance) @ np.linalg.inv(identity + z0 * admittance)


def stamp(admittance, a, b, conductance):
    admittance[a, a] += conductance
    admittance[b, b] += conductance
    admittance[a, b] -= conductance
    admittance[b, a] -= conductance


def two_port(admittance, z0):
    identity = np.eye(2)
    return (identity - z0 * admittance) @ np.linalg.inv(identity + z0 * admittance)


def test_mixed_mode_references_of_a_resistor_network():
    # Series 30 ohm from each input to its output and 200 ohm across the input pair.
    # Differential: 60 ohm in series, 200 ohm shunt at port 1, 100 ohm reference.
    # Common mode: 15 ohm in series, nothing shunt, 25 ohm reference.
    series, across = 30.0, 200.0
    admittance = np.zeros((4, 4))
    stamp(admittance, 0, 2, 1 / series)
    stamp(admittance, 1, 3, 1 / series)
    stamp(admittance, 0, 1, 1 / across)
    sdd, scc, sdc, scd = stability.mixed_mode(single_ended(admittance))

    differential = np.array([[1 / (2 * series) + 1 / across, -1 / (2 * series)],
                             [-1 / (2 * series), 1 / (2 * series)]])
    common = np.array([[2 / series, -2 / series], [-2 / series, 2 / series]])
    assert np.allclose(sdd, two_port(differential, 100.0), atol=1e-12)
    assert np.allclose(scc, two_port(common, 25.0), atol=1e-12)
    assert np.allclose(sdc, 0, atol=1e-12)
    assert np.allclose(scd, 0, atol=1e-12)


def test_mode_conversion_of_an_unbalanced_network():
    admittance = np.zeros((4, 4))
    stamp(admittance, 0, 2, 1 / 30.0)
    stamp(admittance, 1, 3, 1 / 30.0)
    admittance[0, 0] += 1 / 80.0
    sdd, scc, sdc, scd = stability.mixed_mode(single_ended(admittance))
    assert np.abs(sdc).max() > 0.01
    assert np.allclose(sdc, scd.T, atol=1e-12)


@pytest.mark.parametrize("crossed, sign", [(False, 1), (True, -1)])
def test_differential_sense_of_a_through(crossed, sign):
    s = np.zeros((4, 4))
    pairs = [(0, 3), (1, 2)] if crossed else [(0, 2), (1, 3)]
    for a, b in pairs:
        s[a, b] = s[b, a] = 1
    sdd, scc, sdc, scd = stability.mixed_mode(s)
    assert np.allclose(sdd, [[0, sign], [sign, 0]])
    assert np.allclose(scc, [[0, 1], [1, 0]])


def test_mixed_mode_is_vectorised():
    generator = np.random.default_rng(4)
    s = generator.normal(size=(7, 4, 4)) + 1j * generator.normal(size=(7, 4, 4))
    sdd, scc, sdc, scd = stability.mixed_mode(s)
    for index in (0, 6):
        single = stability.mixed_mode(s[index])
        for whole, one in zip((sdd, scc, sdc, scd), single):
            assert np.allclose(whole[index], one)


def test_mode_conversion_worked_by_hand():
    # Reflections a and b at INP and INN, and transmission t from INN to OUTP only
    # (non-reciprocal), so Sdc and Scd differ in sign and a swap of the two shows.
    # With the pairs (INP, INN) and (OUTP, OUTN):
    #   Sdd11 = Scc11 = (a + b) / 2, Sdc11 = Scd11 = (a - b) / 2
    #   Sdd21 = -t / 2, Scc21 = t / 2, Sdc21 = t / 2, Scd21 = -t / 2
    a, b, t = 0.3, -0.1j, 0.8
    s = np.zeros((4, 4), complex)
    s[0, 0], s[1, 1], s[2, 1] = a, b, t
    sdd, scc, sdc, scd = stability.mixed_mode(s)
    assert np.allclose(sdd, [[(a + b) / 2, 0], [-t / 2, 0]], atol=1e-15)
    assert np.allclose(scc, [[(a + b) / 2, 0], [t / 2, 0]], atol=1e-15)
    assert np.allclose(sdc, [[(a - b) / 2, 0], [t / 2, 0]], atol=1e-15)
    assert np.allclose(scd, [[(a - b) / 2, 0], [-t / 2, 0]], atol=1e-15)


def test_mu_of_the_driver_at_100_khz_against_fifty_digits():
    # The driver's differential 2-port at its first point has |S11| within 1e-6 of one and
    # S12 S21 near 3e-9. mpmath gives the textbook form at fifty digits as the reference.
    import mpmath

    from athwartcap import touchstone

    frequency, s, _ = touchstone.read(ROOT / "tests" / "cases" / "stability_driver_tt_high.s4p")
    sdd = stability.mixed_mode(s)[0][0]
    assert frequency[0] == pytest.approx(1e5)
    assert 1 - abs(sdd[0, 0]) < 1e-6
    mpmath.mp.dps = 50
    s11, s12, s21, s22 = (mpmath.mpc(complex(value)) for value in (sdd[0, 0], sdd[0, 1], sdd[1, 0], sdd[1, 1]))
    determinant = s11 * s22 - s12 * s21
    reference = (1 - abs(s11) ** 2) / (abs(s22 - determinant * mpmath.conj(s11)) + abs(s12 * s21))
    assert stability.mu(sdd) == pytest.approx(float(reference), rel=1e-12)
