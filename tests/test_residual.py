import math
from pathlib import Path

import pytest

from athwartcap import corners, design, residual, screen

ROOT = Path(__file__).resolve().parent.parent
VALUES = ROOT / "tests" / "fixtures" / "signoff_run" / "spec" / "values.csv"
SECOND = ROOT / "tests" / "cases" / "model_residual_second.csv"


# SENSE AND ROUNDING
def test_senses_follow_the_limits_file():
    rows = {row.name: row for row in corners.rows()}
    for name, (sense, _) in residual.ROWS.items():
        assert (rows[name].minimum is not None) == (sense == "min"), name


@pytest.mark.parametrize("row, model, signoff, gap", [
    ("mu_min_high", 1.20, 1.10, 0.10), ("mu_min_high", 1.10, 1.20, 0.0),
    ("idd_high_ma", 40.0, 42.0, 2.0), ("idd_high_ma", 42.0, 40.0, 0.0),
])
def test_optimistic_gap_by_sense(row, model, signoff, gap):
    assert residual.optimistic(row, model, signoff) == pytest.approx(gap)


@pytest.mark.parametrize("gaps, expected", [
    ([0.0, 0.0, 0.0], 0.0), ([0.01, 0.0], 0.01), ([0.0101, 0.0], 0.02), ([0.0, 0.0101], 0.02),
    ([0.0099, 0.0021], 0.01),
])
def test_allowance_is_the_largest_gap_rounded_up(gaps, expected):
    assert residual.allowance("mu_min_low", gaps) == pytest.approx(expected)


def test_allowance_of_a_current_rounds_to_a_tenth():
    assert residual.allowance("idd_high_ma", [2.04, 1.43]) == pytest.approx(2.1)
    assert residual.allowance("idd_high_ma", [1.43, 2.0]) == pytest.approx(2.0)


@pytest.mark.parametrize("gaps", [[], [float("nan")], [-0.1]])
def test_allowance_of_nothing_or_a_bad_gap_fails(gaps):
    with pytest.raises(residual.ResidualError):
        residual.allowance("mu_min_low", gaps)


def entry(row, corner, gap, form="extracted"):
    return (form, row, corner, 1.0, 1.0, 0.0, gap)


@pytest.mark.parametrize("gap, covered", [(0.0299, True), (0.03, True), (0.0301, False)])
def test_uncovered_just_past_the_allowance(gap, covered):
    rows = [entry("mu_min_low", "tt", 0.0), entry("mu_min_low", "ff_cold", gap)]
    found = residual.uncovered(rows, {"mu_min_low": 0.03})
    assert (found == []) is covered
    if not covered:
        assert found[0][:2] == ("mu_min_low", "ff_cold")


def test_uncovered_without_an_allowance_fails():
    with pytest.raises(residual.ResidualError, match="no allowance"):
        residual.uncovered([entry("mu_min_low", "tt", 0.0)], {})


# THE SCREEN'S ALLOWANCES
def test_screen_allowances_are_those_of_both_committed_residuals():
    rows = residual.read() + residual.read(SECOND)
    held = {name: screen.ALLOWANCES[name] for name in residual.ROWS if name in screen.ALLOWANCES}
    derived = residual.allowances(rows)
    assert {name: derived[name] for name in held} == pytest.approx(held)
    assert residual.uncovered(rows, {**derived, **held}) == []


def test_committed_residual_is_the_model_now_at_tt():
    signoff = residual.signoff_values()
    now = {entry[1]: entry for entry in residual.residuals(design.first_driver(), signoff, "extracted", ("tt",))}
    for entry in residual.read():
        if entry[0] == "extracted" and entry[2] == "tt":
            assert now[entry[1]][3] == pytest.approx(entry[3], rel=1e-5), entry[1]
            assert now[entry[1]][4] == pytest.approx(entry[4], rel=1e-6), entry[1]


SUPPLY_BOUND_MA = 0.3


@pytest.mark.parametrize("corner", residual.CORNERS)
def test_model_supply_current_is_the_layouts(corner):
    # The extracted model with the VSS source shift against the sign-off run of the first layout
    found = [entry for entry in residual.read() if entry[:3] == ("extracted", "idd_high_ma", corner)]
    assert len(found) == 1
    assert abs(found[0][5]) <= SUPPLY_BOUND_MA


# S21 within 0.1 dB of the sign-off, the bound the model must hold on a layout whose table it
# was not read from. With the legs' current right, the first layout's own residual misses it at
# ff_cold.
S21_BOUND_DB = 0.1


@pytest.mark.parametrize("corner", [
    "tt", "ss_hot",
    pytest.param("ff_cold", marks=pytest.mark.xfail(
        strict=True, reason="the extracted model reads S21 0.110 dB above the sign-off at ff_cold")),
])
def test_model_s21_is_the_layouts(corner):
    found = [entry for entry in residual.read() if entry[:3] == ("extracted", "s21_high_db", corner)]
    assert len(found) == 1
    assert abs(found[0][5]) <= S21_BOUND_DB


def test_signoff_values_read_the_layout_rows():
    values = residual.signoff_values()
    assert values[("s21_high_db", "ss_hot")] == pytest.approx(9.3873684)
    assert values[("idd_high_ma", "ff_cold")] == pytest.approx(43.723344783)


# FAILURES
def run_folder(tmp_path, text):
    (tmp_path / "spec").mkdir()
    (tmp_path / "spec" / "values.csv").write_text(text)
    return tmp_path


def test_missing_values_file_fails(tmp_path):
    with pytest.raises((residual.ResidualError, FileNotFoundError)):
        residual.signoff_values(tmp_path)


def test_garbled_value_fails(tmp_path):
    text = VALUES.read_text().replace("s21_high_db,tt,10.912123", "s21_high_db,tt,10.9x12123", 1)
    with pytest.raises(residual.ResidualError, match="unparsed value"):
        residual.signoff_values(run_folder(tmp_path, text))


def test_missing_row_fails(tmp_path):
    text = "\n".join(line for line in VALUES.read_text().splitlines() if not line.startswith("idd_ratio,tt,"))
    with pytest.raises(residual.ResidualError, match="idd_ratio at tt"):
        residual.signoff_values(run_folder(tmp_path, text))


def test_row_given_twice_fails(tmp_path):
    text = VALUES.read_text() + "mu_min_high,tt,1.2,,layout\n"
    with pytest.raises(residual.ResidualError, match="given twice"):
        residual.signoff_values(run_folder(tmp_path, text))


def test_garbled_residual_table_fails(tmp_path):
    path = tmp_path / "residual.csv"
    path.write_text(residual.TABLE.read_text().replace("extracted,mu_min_high,tt,", "extracted,mu_min_high,tt,x", 1))
    with pytest.raises(residual.ResidualError, match="unparsed value"):
        residual.read(path)


def test_unknown_form_fails():
    with pytest.raises(residual.ResidualError, match="nokit"):
        residual.residuals(design.first_driver(), {}, "nokit")


def test_second_residual_carries_an_allowance_the_first_does_not():
    first = residual.allowances(residual.read())
    both = residual.allowances(residual.read() + residual.read(SECOND))
    assert first["idd_high_ma"] == 0.0 and both["idd_high_ma"] == pytest.approx(0.1)
