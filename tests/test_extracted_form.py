import copy
import dataclasses

import numpy as np
import pytest

from athwartcap import candidate, design, halfmodel, operating, routh, screenmodel, tables
from athwartcap.candidate import Candidate
from athwartcap.halfmodel import Variant
from athwartcap.nodal import monic

FIRST = design.first_driver()
EXTRACTED = Variant(form="extracted", wiring=True)


# DEVICE FORM
def test_extracted_legs_carry_their_fingers_in_parallel():
    book = tables.load("tt")
    finger = book.device("finger")
    leg = operating.parts(FIRST, book, "extracted")["leg"]
    assert leg.rg_ohm == pytest.approx(finger.rg_ohm / 13)
    assert leg.network_ohm["rwell"] == pytest.approx(finger.network_ohm["rwell"] / 13)
    assert leg.width_um == pytest.approx(65.0)


def test_extracted_form_keeps_the_operating_point():
    for mode in halfmodel.MODES:
        schematic = operating.solve(FIRST, "tt", mode)
        extracted = operating.solve(FIRST, "tt", mode, form="extracted")
        assert extracted.idd == pytest.approx(schematic.idd, rel=1e-5)
        assert extracted.voltages["cascode_a"] == pytest.approx(schematic.voltages["cascode_a"], abs=1e-4)


def test_extracted_cgd_is_the_instance_forms():
    # Cgd of one leg in the instance form with pre_layout = 0 at tt (sizing report, Device form)
    point = operating.solve(FIRST, "tt", "high", form="extracted")
    assert point.groups["cs_a"].cgd / 8 == pytest.approx(13.71e-15, rel=0.01)
    schematic = operating.solve(FIRST, "tt", "high")
    assert schematic.groups["cs_a"].cgd / 8 == pytest.approx(17.06e-15, rel=0.01)


def test_unknown_form_fails():
    with pytest.raises(operating.OperatingError, match="nokit"):
        operating.solve(FIRST, "tt", "high", form="nokit")


def test_finger_table_swept_with_other_parameters_fails():
    book = tables.load("tt")
    data = dict(book.data)
    data["finger_params"] = np.array("pre_layout=1")
    with pytest.raises(tables.TableError, match="finger was swept with"):
        tables.Tables("tt", data, book.path).check()


# WIRING IN THE HALF CIRCUIT
def negligible(values):
    result = dict(values)
    for name in halfmodel.WIRING:
        symbol = f"w_{name}"
        part = next(part for part in halfmodel.wiring.PARTS if part.name == name)
        result[symbol] = 1e5 if part.kind == "R" else 1e-24
    return result


@pytest.mark.parametrize("kind", halfmodel.KINDS)
def test_negligible_wiring_is_the_unwired_circuit(kind):
    values, _ = halfmodel.element_values(FIRST, "tt", "high", EXTRACTED)
    frequency = [1e6, 2.45e9, 10e9]
    wired = halfmodel.sparameters(halfmodel.Structure(kind, wiring=True), negligible(values), frequency)
    plain = halfmodel.sparameters(halfmodel.Structure(kind), values, frequency)
    assert np.abs(wired - plain).max() < 2e-5


def test_wiring_costs_gain_at_tt():
    bare = halfmodel.design_figures(FIRST, "tt", Variant(form="extracted"))
    wired = halfmodel.design_figures(FIRST, "tt", EXTRACTED)
    assert 1.0 < bare["s21_high_db"] - wired["s21_high_db"] < 1.8
    assert wired["routh_full_dm_high"].verdict == "stable"


def test_extracted_neutralisation_adds_the_gate_to_cascode_wiring():
    plain, _ = halfmodel.neutralisation(FIRST, "tt")
    extracted, _ = halfmodel.neutralisation(FIRST, "tt", extracted=True)
    point = operating.solve(FIRST, "tt", "high", form="extracted")
    wiring_share = (36.0663 + 5.1428) / 9 * 1e-15
    assert extracted == pytest.approx(point.groups["cs_a"].cgd / 8 + wiring_share, rel=2e-3)
    assert plain == pytest.approx(17.06e-15, rel=0.01)


# BATCHED EVALUATOR
SPREAD = [
    Candidate(13, 1, 1, 450.0, 3000.0, 3.9e-12, 400.0, 4.9e-12, name="first"),
    Candidate(11, 3, 0, 300.0, None, 2.0e-12, 1000.0, 7.0e-12, "output", 60e-15, name="open_output"),
    Candidate(15, 2, 2, 1000.0, 40e3, 6.0e-12, 300.0, 3.0e-12, "none", name="none"),
]


def test_batched_extracted_figures_are_the_scalar_ones():
    batched = screenmodel.evaluate(SPREAD, "ff_cold", extracted=True)
    for index, item in enumerate(SPREAD):
        drawn = candidate.design_of(item)
        scalar = halfmodel.design_figures(drawn, "ff_cold", candidate.variant_of(item, drawn, extracted=True))
        for name in ("s21_high_db", "s21_low_db", "mu_min_high", "mu_wide_min_low", "idd_high_ma"):
            assert batched[name][index] == pytest.approx(scalar[name], rel=1e-9, abs=1e-9), (item.name, name)
        for name in ("routh_full_dm_high", "routh_full_cm_low"):
            assert batched[name][index] == scalar[name].verdict


# POLYNOMIAL OF MANY FAST ROOTS
def test_monic_of_fast_roots_is_scaled_and_keeps_the_count():
    roots = np.concatenate([-np.logspace(9, 14, 26), [2e12 + 3e12j, 2e12 - 3e12j]])
    with np.errstate(over="ignore", invalid="ignore"):
        assert not np.isfinite(np.poly(roots)).all()
    coefficients = monic(roots)
    assert np.isfinite(coefficients).all()
    result = routh.routh(coefficients)
    assert result.verdict == "unstable" and result.rhp_roots == 2


def test_monic_of_slow_roots_is_np_poly():
    roots = np.array([-1.0, -2.0, -3.0 + 1j, -3.0 - 1j])
    assert np.array_equal(monic(roots), np.real(np.poly(roots))[::-1])


def test_batched_poly_scales_only_the_rows_that_overflow():
    fast = np.concatenate([-np.logspace(9, 14, 28)])
    slow = -np.linspace(1.0, 28.0, 28)
    rows = screenmodel.poly(np.stack([fast, slow]).astype(complex))
    assert np.allclose(rows[0], monic(fast), rtol=1e-9)
    assert np.allclose(rows[1], np.real(np.poly(slow))[::-1], rtol=1e-12)
