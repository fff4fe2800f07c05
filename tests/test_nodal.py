import numpy as np
import pytest
import sympy as sp

from athwartcap import routh
from athwartcap.nodal import GROUND, Network, NodalError, characteristic, s


def ladder(origin=False):
    """Two RC sections: 1 mS to ground at a, 1 mS from a to b, 1 nF at a, 2 nF at b (or b held only
    by its capacitor to a)."""
    g, c1, c2 = sp.symbols("g c1 c2", positive=True)
    network = Network(["a", "b"])
    network.conductance("a", GROUND, g)
    if origin:
        network.capacitor("a", "b", c2)
    else:
        network.conductance("a", "b", g)
        network.capacitor("b", GROUND, c2)
    network.capacitor("a", GROUND, c1)
    return network


VALUES = {"g": 1e-3, "c1": 1e-9, "c2": 2e-9}


def test_cross_capacitor_stamp():
    c = sp.Symbol("c")
    network = Network(["a", "b"])
    network.cross_capacitor("a", "b", c)
    assert network.c == sp.Matrix([[c, c], [c, c]])
    plain = Network(["a", "b"])
    plain.capacitor("a", "b", c)
    assert plain.c == sp.Matrix([[c, -c], [-c, c]])


def test_ladder_by_hand():
    # det [[2 g + s c1, -g], [-g, g + s c2]] = c1 c2 s^2 + (c1 + 2 c2) g s + g^2
    network = ladder()
    g, c1, c2 = (VALUES[name] for name in ("g", "c1", "c2"))
    exact = np.array([g ** 2, (c1 + 2 * c2) * g, c1 * c2])
    values = {sp.Symbol(name, positive=True): value for name, value in VALUES.items()}
    symbolic = [float(coefficient.subs(values)) for coefficient in network.symbolic_denominator()]
    assert np.allclose(symbolic, exact, rtol=1e-12)
    coefficients, degree, origin, _ = characteristic(network, VALUES)
    assert (degree, origin, network.states()) == (2, 0, 2)
    assert np.allclose(coefficients, exact / exact[-1], rtol=1e-9)


def test_node_held_by_capacitors_gives_an_origin_root():
    network = ladder(origin=True)
    assert network.origin_roots() == 1
    assert network.symbolic_denominator()[0] == 0
    coefficients, degree, origin, roots = characteristic(network, VALUES)
    assert (degree, origin, len(roots)) == (2, 1, 1)
    assert routh.routh(coefficients).stable


def test_inductor_is_a_state():
    l, c, g = sp.symbols("l c g", positive=True)
    network = Network(["a"])
    network.inductor("a", GROUND, l)
    network.capacitor("a", GROUND, c)
    network.conductance("a", GROUND, g)
    assert network.states() == 2
    coefficients, degree, origin, _ = characteristic(network, {"l": 1e-3, "c": 1e-6, "g": 1e-3})
    # s^2 + s g / c + 1 / (l c)
    assert degree == 2 and origin == 0
    assert np.allclose(coefficients, [1e9, 1e3, 1], rtol=1e-9)


def test_solve_divider():
    network = ladder()
    voltages = network.solve(VALUES, [0.0], {"a": 1e-3})
    # 1 mA into 1 k at DC, with b held only by its capacitor
    assert voltages[0, 0] == pytest.approx(1.0, rel=1e-12)
    assert voltages[0, 1] == pytest.approx(1.0, rel=1e-12)


def test_missing_value_fails():
    with pytest.raises(NodalError, match="no value for c2"):
        ladder().matrices({"g": 1e-3, "c1": 1e-9})


def test_non_finite_value_fails():
    with pytest.raises(NodalError, match="non-finite value for g"):
        ladder().matrices({"g": float("nan"), "c1": 1e-9, "c2": 1e-9})


def test_unknown_node_fails():
    with pytest.raises(NodalError, match="unknown node"):
        Network(["a"]).conductance("a", "z", sp.Symbol("g"))


def test_ground_only_element_fails():
    with pytest.raises(NodalError, match="touches no node"):
        Network(["a"]).capacitor(GROUND, GROUND, sp.Symbol("c"))


def test_origin_root_that_is_not_structural_fails():
    network = ladder(origin=True)
    with pytest.raises(NodalError, match="structural"):
        characteristic(network, VALUES, origin=2)
