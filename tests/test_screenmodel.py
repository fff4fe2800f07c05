import dataclasses
import math

import numpy as np
import pytest

from athwartcap import candidate, corners, halfmodel, operating, passives, routh, screenmodel, tables
from athwartcap.candidate import Candidate

RELATIVE = 1e-9

SPREAD = [
    Candidate(13, 1, 1, 450.0, 3000.0, 3.9e-12, 400.0, 4.9e-12, name="first"),
    Candidate(11, 3, 0, 300.0, None, 2.0e-12, 1000.0, 7.0e-12, "output", 60e-15, name="open_output"),
    Candidate(15, 2, 2, 1000.0, 40e3, 6.0e-12, 300.0, 3.0e-12, "none", name="none"),
    Candidate(12, 3, 2, 700.0, None, 5.0e-12, 800.0, 3.5e-12, name="open_cascode"),
    Candidate(14, 1, 0, 350.0, 20e3, 2.5e-12, 600.0, 6.0e-12, "output", 60e-15, name="output"),
    Candidate(11, 2, 1, 900.0, 2000.0, 4.0e-12, 350.0, 5.0e-12, "none", name="none_low_rf"),
]


def scalar_figures(item, corner):
    drawn = candidate.design_of(item)
    return halfmodel.design_figures(drawn, corner, candidate.variant_of(item, drawn))


@pytest.fixture(scope="module", params=["tt", "ss_hot"])
def both(request):
    corner = request.param
    return corner, screenmodel.evaluate(SPREAD, corner), [scalar_figures(item, corner) for item in SPREAD]


# AGAINST THE SCALAR MODEL

def test_names_in_the_scalar_order(both):
    _, fast, slow = both
    assert list(fast) == list(slow[0]) == screenmodel.figure_names()


def test_every_figure_against_the_scalar_model(both):
    corner, fast, slow = both
    for index, expected in enumerate(slow):
        got = screenmodel.row(fast, index)
        for name, value in expected.items():
            where = f"{corner} {SPREAD[index].name} {name}"
            if isinstance(value, routh.RouthResult):
                assert got[name] == value.verdict, where
            elif isinstance(value, int):
                assert got[name] == value, where
            else:
                assert math.isfinite(got[name]), where
                assert abs(got[name] - value) <= RELATIVE * abs(value), (where, got[name], value)


def test_batch_boundaries_change_nothing(monkeypatch):
    whole = screenmodel.evaluate(SPREAD, "tt")
    monkeypatch.setattr(screenmodel, "CHUNK", 1)
    single = screenmodel.evaluate(SPREAD, "tt")
    for name in whole:
        assert list(whole[name]) == list(single[name]), name


def test_survivors_keep_their_figures():
    whole = screenmodel.evaluate(SPREAD, "tt")
    keep = np.array([True, False, False, True, True, False])
    staged = screenmodel.evaluate(SPREAD, "tt", survivors=lambda figures: keep)
    for name in whole:
        for index in range(len(SPREAD)):
            if keep[index] or not name.startswith("mu_"):
                assert staged[name][index] == whole[name][index], (name, index)
            else:
                assert np.isnan(staged[name][index]), (name, index)


def test_survivor_mask_of_the_wrong_length_fails():
    with pytest.raises(screenmodel.ScreenError, match="mask of shape"):
        screenmodel.evaluate(SPREAD[:2], "tt", survivors=lambda figures: np.ones(3, dtype=bool))


def test_stable_survivors_need_every_verdict():
    figures = {"routh_core_dm_high": np.array([routh.STABLE, routh.STABLE, routh.UNDECIDED], dtype=object),
               "routh_full_cm_low": np.array([routh.STABLE, routh.UNSTABLE, routh.STABLE], dtype=object),
               "s21_high_db": np.array([1.0, 2.0, 3.0])}
    assert screenmodel.stable(figures).tolist() == [True, False, False]


def test_progress_reaches_the_total():
    calls = []
    screenmodel.evaluate(SPREAD, "tt", progress=lambda done, total, name: calls.append((done, total, name)))
    assert calls[-1] == (len(SPREAD), len(SPREAD), "all figures")
    assert [done for done, _, _ in calls] == sorted(done for done, _, _ in calls)


def test_progress_names_each_pass():
    calls = []
    keep = np.array([True, False, False, True, True, False])
    screenmodel.evaluate(SPREAD, "tt", survivors=lambda figures: keep,
                         progress=lambda done, total, name: calls.append((done, total, name)))
    first = [call for call in calls if call[2] == "point figures"]
    second = [call for call in calls if call[2] == "mu sweep"]
    assert len(first) + len(second) == len(calls)
    assert calls.index(first[-1]) < calls.index(second[0])
    assert first[-1] == (6, 6, "point figures") and second[-1] == (3, 3, "mu sweep")


# PARTS

def test_operating_point_ignores_the_passives():
    # R_B, R_F, R_SH and the capacitors carry no DC current, so two candidates that differ only in
    # them share one operating point.
    first = candidate.design_of(SPREAD[0])
    other = candidate.design_of(dataclasses.replace(SPREAD[0], r_b=900.0, r_f=30e3, r_sh=350.0, c_f=5e-12,
                                                    c_in=3.2e-12))
    assert screenmodel.operating_key(first) == screenmodel.operating_key(other)
    for mode in halfmodel.MODES:
        assert operating.solve(first, "tt", mode) == operating.solve(other, "tt", mode)


def test_drawn_sizes_are_those_of_the_design_files():
    ohm = np.linspace(300.0, 40e3, 301)
    items = [SPREAD[0]] * len(ohm)
    for width in (1.0, 2.0, 4.0):
        usable = ohm[ohm < 190 * passives.resistance(width, 2.0, "tt") - 190 * passives.resistance(width, 1.0, "tt")]
        lengths = screenmodel.resistor_lengths(usable, width, items, "r_f")
        assert lengths.tolist() == [candidate.resistor_length(value, width) for value in usable]
    farad = np.linspace(60e-15, 7e-12, 301)
    sides = screenmodel.cmim_sides(farad, items, "c_in")
    assert sides.tolist() == [candidate.snap(passives.cmim_side(value, "tt")) for value in farad]


def test_poly_is_numpy_poly():
    # np.convolve orders the complex products differently, so the two agree to rounding only.
    generator = np.random.default_rng(20261224)
    pairs = -10 ** generator.uniform(3, 11, (20, 6)) + 1j * 10 ** generator.uniform(3, 11, (20, 6))
    roots = np.concatenate([pairs, np.conj(pairs), -10 ** generator.uniform(3, 11, (20, 1)) + 0j], axis=1)
    roots = np.take_along_axis(roots, np.argsort(generator.uniform(size=roots.shape), axis=1), axis=1)
    for row, expected in zip(screenmodel.poly(roots), roots):
        assert np.allclose(row, np.real(np.poly(expected))[::-1], rtol=1e-14, atol=0)


def test_band_minimum_unequal_in_both_orders():
    frequency = np.array([1e8, 1e9, 1e10])
    values = np.array([[1.2, 1.1, 1.3], [1.1, 1.2, 1.3], [1.3, 1.2, 1.1], [1.1, 1.3, 1.1]])
    least, where = screenmodel.band_minimum(frequency, values, 1e8, 1e10)
    assert least.tolist() == [1.1, 1.1, 1.1, 1.1]
    assert where.tolist() == [1e9, 1e8, 1e10, 1e8]
    least, where = screenmodel.band_minimum(frequency, values, 1e9, 1e10)
    assert where.tolist() == [1e9, 1e9, 1e10, 1e10]
    with pytest.raises(screenmodel.ScreenError, match="no sweep point"):
        screenmodel.band_minimum(frequency, values, 2e10, 3e10)


# MISSING AND GARBLED INPUT

def test_empty_list_gives_empty_figures():
    figures = screenmodel.evaluate([], "tt")
    assert list(figures) == screenmodel.figure_names()
    assert all(len(values) == 0 for values in figures.values())


def test_missing_table_fails(tmp_path):
    with pytest.raises(tables.TableError, match="table file missing"):
        screenmodel.evaluate(SPREAD[:1], "tt", folder=tmp_path)
    with pytest.raises(tables.TableError, match="table file missing"):
        screenmodel.evaluate([], "tt", folder=tmp_path)


def test_unknown_corner_fails():
    with pytest.raises(corners.CornerError, match="cascode_driver.limits.toml has no corner nokit"):
        screenmodel.evaluate(SPREAD[:1], "nokit")


def test_limits_just_inside_pass():
    screenmodel.check([dataclasses.replace(SPREAD[0], fingers=1, group_b=8, step_fingers=0)], 9)
    screenmodel.check([dataclasses.replace(SPREAD[0], group_b=1)], 9)
    screenmodel.check([dataclasses.replace(SPREAD[0], cg_fingers=SPREAD[0].fingers)], 9)


@pytest.mark.parametrize("changes, message", [
    ({"fingers": -1}, "fingers must be at least 1"),
    ({"fingers": 0}, "fingers must be at least 1"),
    ({"fingers": 12.5}, "fingers must be a whole number"),
    ({"group_b": 0}, "group_b must be 1 to 8"),
    ({"group_b": 9}, "group_b must be 1 to 8"),
    ({"step_fingers": -1}, "step_fingers must be at least 0"),
    ({"r_b": float("nan")}, "r_b must be a finite positive number"),
    ({"r_sh": -400.0}, "r_sh must be a finite positive number"),
    ({"c_in": float("inf")}, "c_in must be a finite positive number"),
    ({"r_f": "3k"}, "r_f must be a finite positive number"),
    ({"c_n_place": "nokit"}, "C_N place 'nokit'"),
    ({"c_n_place": "output", "c_n_output_f": 0.0}, "C_N at the output"),
    ({"cg_fingers": 17}, "the screen draws CG legs as wide as CS legs, not 17 CG fingers to 13"),
    ({"cg_fingers": 9}, "the screen draws CG legs as wide as CS legs, not 9 CG fingers to 13"),
])
def test_garbled_candidate_fails(changes, message):
    items = [SPREAD[0], dataclasses.replace(SPREAD[0], name="garbled", **changes)]
    with pytest.raises(screenmodel.ScreenError, match=f"candidate 1 \\(garbled\\): {message}"):
        screenmodel.evaluate(items, "tt")


def test_undrawable_size_fails():
    items = [dataclasses.replace(SPREAD[0], r_f=1e6, name="long")]
    with pytest.raises(screenmodel.ScreenError, match=r"candidate 0 \(long\): r_f of 1e\+06 ohm"):
        screenmodel.evaluate(items, "tt")
    items = [dataclasses.replace(SPREAD[0], c_in=20e-12, name="wide")]
    with pytest.raises(screenmodel.ScreenError, match=r"candidate 0 \(wide\): c_in"):
        screenmodel.evaluate(items, "tt")


def test_operating_point_failure_names_the_device_key(monkeypatch):
    def fail(design, corner, mode, folder=tables.FOLDER, form="schematic", wired=False):
        raise operating.OperatingError("IBIAS node: no solution")
    monkeypatch.setattr(screenmodel, "_POINTS", {})
    monkeypatch.setattr(operating, "solve", fail)
    with pytest.raises(screenmodel.ScreenError, match="13 fingers, 1 group B legs, 1 step fingers: IBIAS node"):
        screenmodel.evaluate(SPREAD[:1], "tt")


def test_share_under_the_area_floor_fails_in_both_evaluators(monkeypatch):
    # Today's shares are about 11 um2, so a floor of 12 um2 puts them under it.
    monkeypatch.setattr(passives, "CMIM_SHARE_UM2", 12.0)
    with pytest.raises(screenmodel.ScreenError, match=r"13 fingers, 1 group B legs, 1 step fingers: C_N per leg .* "
                                                      r"under the 12\.00 um2"):
        screenmodel.evaluate(SPREAD[:1], "tt")
    drawn = candidate.design_of(SPREAD[0])
    with pytest.raises(halfmodel.ModelError, match=r"under the 12\.00 um2"):
        candidate.variant_of(SPREAD[0], drawn)


def test_candidate_without_c_n_draws_no_share(monkeypatch):
    monkeypatch.setattr(passives, "CMIM_SHARE_UM2", 12.0)
    figures = screenmodel.evaluate([SPREAD[2]], "tt")
    assert math.isfinite(figures["s21_high_db"][0])


def test_not_a_candidate_fails():
    with pytest.raises(screenmodel.ScreenError, match="candidate 0 is a dict"):
        screenmodel.evaluate([{"fingers": 13}], "tt")


# STACKED CASCODE BIAS
def test_stack_base_against_the_scalar_model():
    from athwartcap import biasstudy, design
    first = design.first_driver()
    base = biasstudy.variant(first, "stack")
    items = SPREAD[:2]
    fast = screenmodel.evaluate(items, "tt", base=base)
    for index, item in enumerate(items):
        drawn = candidate.design_of(item, base)
        assert drawn["cascode_bias"] == "stack"
        expected = halfmodel.design_figures(drawn, "tt", candidate.variant_of(item, drawn))
        got = screenmodel.row(fast, index)
        for name, value in expected.items():
            if isinstance(value, routh.RouthResult):
                assert got[name] == value.verdict, name
            elif isinstance(value, int):
                assert got[name] == value, name
            else:
                assert abs(got[name] - value) <= RELATIVE * abs(value), (name, got[name], value)
    divider = screenmodel.evaluate(items, "tt", base=first)
    assert fast["states_cm_high"][0] == divider["states_cm_high"][0] + 1
    assert fast["mu_cm_min_high"][0] != divider["mu_cm_min_high"][0]


def test_operating_key_names_the_bias():
    from athwartcap import biasstudy, design
    first = design.first_driver()
    stack = biasstudy.variant(first, "stack")
    assert screenmodel.operating_key(stack) != screenmodel.operating_key(first)
    assert '"r_vca"' in screenmodel.operating_key(stack) and '"r_top"' not in screenmodel.operating_key(stack)
