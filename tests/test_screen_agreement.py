import pytest

from athwartcap import agreement
from athwartcap.agreement import AgreementError

CASES = agreement.read_cases()
MEASURED = agreement.read_screen()
LIMITS = agreement.mu_limits()
NAMES = [candidate.name for _, candidate, _ in CASES]

# Listed misses of the plain verdict, by name and by (corner, name). Without C_N and with a light
# load the mu minimum falls at 2.4 to 2.9 GHz. cn_none_rf_open at tt and cn_none_light at ff_cold
# missed there, by 0.022 and 0.026 of mu, until the legs got the PSP substrate network.
MISSES = {}
CORNER_MISSES = {}
# Listed misses of the gain spread against the screen's allowance, by (corner, name); none is listed.
SPREAD_MISSES = {}
OTHER_CORNERS = [corner for corner in agreement.SCREEN_CORNERS if corner != agreement.SCREEN_CORNER]


@pytest.fixture(scope="module")
def results():
    return {r["name"]: r for r in agreement.screen_compare(CASES, MEASURED, LIMITS)}


def case(name):
    marks = [pytest.mark.xfail(reason=MISSES[name], strict=False)] if name in MISSES else []
    return pytest.param(name, marks=marks, id=name)


# CASE FILE

def test_case_file_is_its_generator_output(tmp_path):
    path = tmp_path / "cases.csv"
    agreement.write_cases(path, "python3 -m athwartcap.agreement --screen --write-cases")
    assert path.read_text() == agreement.CASES.read_text()


def test_case_file_holds_at_least_thirty_candidates():
    assert len(CASES) >= 30
    assert len(set(NAMES)) == len(NAMES)


def test_case_file_holds_both_output_neutralisation_cases():
    by_name = {candidate.name: candidate for _, candidate, _ in CASES}
    for name, farad in (("first_cn60", 60e-15), ("first_cn120", 120e-15)):
        found = by_name[name]
        assert (found.c_n_place, found.c_n_output_f) == ("output", farad)
        assert {axis: getattr(found, axis) for axis in agreement.AXES} == agreement.FIRST


def test_every_case_is_on_the_grid_or_a_study_case():
    for _, candidate, study in CASES:
        assert agreement.on_grid(candidate) == [] or study, candidate.name


def test_every_axis_end_is_in_the_list():
    for axis, values in agreement.GRID.items():
        held = {getattr(candidate, axis) for _, candidate, study in CASES if not study}
        assert {values[0], values[-1]} <= held, axis


def test_case_file_holds_unstable_and_study_cases():
    assert {candidate.c_n_place for _, candidate, _ in CASES} == {"cascode", "output", "none"}
    assert any(candidate.r_f is None for _, candidate, _ in CASES)
    failing = {name for name in NAMES if not agreement.verdict(MEASURED[name], LIMITS).passes}
    assert {"first_cn60", "first_cn120"} <= failing
    assert len(failing) >= 5


# READERS

def write(path, text):
    path.write_text(text)
    return path


def edited(source, old, new):
    text = source.read_text()
    assert old in text
    return text.replace(old, new, 1)


def test_missing_case_file_fails(tmp_path):
    with pytest.raises(AgreementError, match="missing table"):
        agreement.read_cases(tmp_path / "none.csv")


@pytest.mark.parametrize("old, new, phrase", [
    (",c_n_output_f,", ",c_n_output,", "no column c_n_output_f"),
    ("first,first,13,1,1,450,3000", "first,first,13,1,1,45O,3000", "not a number"),
    ("first,first,13,1,1,450,3000", "first,first,13,1,1,450,3k", "not a number"),
    ("first,first,13,1,1,450,3000", "first,first,13.5,1,1,450,3000", "not a whole number"),
    ("first,first,13,1,1,450,3000", "first,firsts,13,1,1,450,3000", "set 'firsts'"),
    ("base,axis,13,1,1,450,3000", "base,axis,13,1,1,450,3500", "off the grid in r_f"),
    ("first_cn60,first,", "first,first,", "listed twice"),
    ("base,axis,13,1,1,450,3000,4e-12,400,5e-12,cascode,0,no",
     "base,axis,13,1,1,450,3000,4e-12,400,5e-12,cascode,0", "does not hold"),
])
def test_garbled_case_file_fails(tmp_path, old, new, phrase):
    path = write(tmp_path / "cases.csv", edited(agreement.CASES, old, new))
    with pytest.raises(AgreementError, match=phrase):
        agreement.read_cases(path)


def test_missing_ngspice_table_fails(tmp_path):
    with pytest.raises(AgreementError, match="missing table"):
        agreement.read_screen(tmp_path / "none.csv")


@pytest.mark.parametrize("old, new, phrase", [
    (",mu_wide_min,", ",mu_wide,", "no column mu_wide_min"),
    ("first,high,11.723188,1.2490274", "first,high,11.723188,1.249O274", "not a number"),
    ("first,high,11.723188,1.2490274", "first,high,11.723188,nan", "not finite"),
    ("first,high,", "first,mid,", "mode 'mid'"),
    ("first,low,", "first,high,", "listed twice"),
    ("first_cn60,high,", "first_cn60,hi,", "mode 'hi'"),
])
def test_garbled_ngspice_table_fails(tmp_path, old, new, phrase):
    path = write(tmp_path / "ngspice.csv", edited(agreement.SCREEN_TABLE, old, new))
    with pytest.raises(AgreementError, match=phrase):
        agreement.read_screen(path)


def test_ngspice_table_without_a_mode_row_fails(tmp_path):
    lines = agreement.SCREEN_TABLE.read_text().splitlines(keepends=True)
    path = write(tmp_path / "ngspice.csv", "".join(line for line in lines if not line.startswith("base,low,")))
    with pytest.raises(AgreementError, match="base has no low mode row"):
        agreement.read_screen(path)


def test_ngspice_table_must_match_the_case_file():
    measured = dict(MEASURED)
    del measured["base"]
    with pytest.raises(AgreementError, match="lacks base and holds nothing"):
        agreement.screen_compare(CASES, measured, LIMITS)
    measured = dict(MEASURED, nokit=MEASURED["base"])
    with pytest.raises(AgreementError, match="lacks nothing and holds nokit"):
        agreement.screen_compare(CASES, measured, LIMITS)


def test_limits_file_must_hold_every_mu_row(tmp_path):
    with pytest.raises(AgreementError, match="missing limits file"):
        agreement.mu_limits(tmp_path / "none.toml")
    path = write(tmp_path / "limits.toml", '[[spec]]\nname = "mu_min_high"\nfigure = "sparam.mu_min_high"\nmin = 1.05\n')
    with pytest.raises(AgreementError, match="no binding row mu_min_low"):
        agreement.mu_limits(path)


def test_locked_mu_limits():
    assert LIMITS == {("mu_min", "high"): 1.05, ("mu_min", "low"): 1.05,
                      ("mu_wide_min", "high"): 1.0, ("mu_wide_min", "low"): 1.0}


# VERDICTS

def figures(**changes):
    values = {f"{row}_{mode}": 1.5 for row in agreement.MU_ROWS for mode in ("high", "low")}
    values.update(changes)
    return values


KEYS = list(LIMITS)


@pytest.mark.parametrize("row, mode", KEYS)
@pytest.mark.parametrize("step, expected", [(1e-6, True), (0.0, True), (-1e-6, False)])
def test_verdict_at_each_limit(row, mode, step, expected):
    value = LIMITS[(row, mode)] + step
    result = agreement.verdict(figures(**{f"{row}_{mode}": value}), LIMITS)
    assert result.passes is expected
    assert (result.row, result.mode) == (row, mode)
    assert result.margin == pytest.approx(step, abs=1e-12)


@pytest.mark.parametrize("row, mode", KEYS)
@pytest.mark.parametrize("step, expected", [(1e-6, True), (-1e-6, False)])
def test_allowance_verdict_at_its_edge(row, mode, step, expected):
    value = LIMITS[(row, mode)] + agreement.MU_ALLOWANCE[f"{row}_{mode}"] + step
    changed = figures(**{f"{row}_{mode}": value})
    assert agreement.verdict(changed, LIMITS, agreement.MU_ALLOWANCE).passes is expected
    assert agreement.verdict(changed, LIMITS).passes


def test_allowance_for_every_mu_row():
    with pytest.raises(agreement.AgreementError, match="no allowance for mu_min_low"):
        agreement.verdict(figures(), LIMITS, {"mu_min_high": 0.1})


@pytest.mark.parametrize("first, second", [(1.2, 1.3), (1.3, 1.2)])
def test_worst_mode_in_both_orders(first, second):
    result = agreement.verdict(figures(mu_min_high=first, mu_min_low=second), LIMITS)
    assert result.mode == ("high" if first < second else "low")
    assert result.margin == pytest.approx(min(first, second) - 1.05)


@pytest.mark.parametrize("narrow, wide", [(1.10, 1.04), (1.06, 1.10)])
def test_worst_row_in_both_orders(narrow, wide):
    # margins 0.05 / 0.04 and 0.01 / 0.10
    result = agreement.verdict(figures(mu_min_low=narrow, mu_wide_min_low=wide), LIMITS)
    assert result.row == ("mu_wide_min" if wide - 1.0 < narrow - 1.05 else "mu_min")
    assert result.passes


def test_one_failing_row_fails_whatever_the_others():
    assert not agreement.verdict(figures(mu_wide_min_high=0.99, mu_min_low=3.0), LIMITS).passes


def test_verdict_without_a_figure_fails():
    values = figures()
    del values["mu_wide_min_low"]
    with pytest.raises(AgreementError, match="no figure mu_wide_min_low"):
        agreement.verdict(values, LIMITS)


def gains(values, high=11.0, low=10.0):
    return dict(values, s21_high_db=high, s21_low_db=low)


def test_dangerous_case_is_counted():
    # ngspice fails mu_min_high, the model passes it with the allowance
    passing = 1.05 + agreement.MU_ALLOWANCE["mu_min_high"] + 0.01
    model = gains(figures(mu_min_high=passing))
    measured = gains(figures(mu_min_high=1.04), 11.5, 9.0)
    result = agreement.screen_result("probe", model, measured, LIMITS)
    assert result["dangerous"] and not result["agrees"]
    assert result["s21_high_error"] == pytest.approx(-0.5) and result["s21_low_error"] == pytest.approx(1.0)
    assert result["mu_min_high_error"] == pytest.approx(passing - 1.04)
    figure = agreement.screen_figure([result, agreement.screen_result("same", model, model, LIMITS)])
    assert (figure["agree"], figure["count"], figure["dangerous"], figure["disagree"]) == (1, 2, ["probe"], ["probe"])
    assert figure["s21_max"] == pytest.approx(1.0) and figure["mu_min_max"] == pytest.approx(passing - 1.04)


def test_model_inside_the_allowance_is_not_dangerous():
    model = gains(figures(mu_min_high=1.05 + agreement.MU_ALLOWANCE["mu_min_high"] - 0.01))
    result = agreement.screen_result("probe", model, gains(figures(mu_min_high=1.04)), LIMITS)
    assert not result["dangerous"] and not result["agrees"]


def test_figure_of_no_candidates_fails():
    with pytest.raises(AgreementError, match="no candidates"):
        agreement.screen_figure([])


# MODEL AGAINST NGSPICE

@pytest.mark.parametrize("name", [case(name) for name in NAMES])
def test_plain_verdict_agrees(results, name):
    assert results[name]["agrees"]


@pytest.mark.parametrize("name", NAMES)
def test_allowance_never_passes_what_ngspice_fails(results, name):
    assert not results[name]["dangerous"]


@pytest.mark.parametrize("name", NAMES)
def test_within_the_model_bounds(results, name):
    result = results[name]
    for mode in ("high", "low"):
        assert abs(result[f"s21_{mode}_error"]) <= agreement.S21_BOUND_DB
        for row in agreement.MU_ROWS:
            assert abs(result[f"{row}_{mode}_error"]) <= agreement.MU_BOUND


def test_review_figures_of_the_output_neutralisation(results):
    # 0.49 and 0.05 from the review of the first driver's schematic at tt
    assert results["first_cn60"]["figures"]["mu_min_high"] == pytest.approx(0.49, abs=0.005)
    assert results["first_cn120"]["figures"]["mu_min_high"] == pytest.approx(0.05, abs=0.005)


# COMMAND LINE

def test_missing_table_fails_the_command(tmp_path, capsys):
    assert agreement.screen_main(["--table", str(tmp_path / "none.csv")]) == 1
    assert "screen agreement: error: missing table" in capsys.readouterr().err


def test_missing_times_fail_the_command(tmp_path, capsys, monkeypatch):
    monkeypatch.setattr(agreement, "screen_compare", lambda *arguments, **keywords: [
        agreement.screen_result("probe", gains(figures()), gains(figures()), LIMITS)])
    assert agreement.screen_main(["--times", str(tmp_path / "none.csv")]) == 1
    assert "missing table" in capsys.readouterr().err


def test_dangerous_candidate_fails_the_command(capsys, monkeypatch):
    passing = 1.05 + agreement.MU_ALLOWANCE["mu_min_high"] + 0.01
    dangerous = agreement.screen_result("probe", gains(figures(mu_min_high=passing)),
                                        gains(figures(mu_min_high=1.04)), LIMITS)
    monkeypatch.setattr(agreement, "screen_compare", lambda *arguments, **keywords: [dangerous])
    assert agreement.screen_main([]) == 1
    captured = capsys.readouterr()
    assert "1 candidate(s) pass the allowance verdict and fail in ngspice" in captured.err
    assert "passes where ngspice fails: 1 (probe)" in captured.out


def test_screen_agreement_subcommand(tmp_path, capsys):
    from athwartcap.__main__ import main
    assert main(["screen", "agreement", "--table", str(tmp_path / "none.csv")]) == 1
    assert "missing table" in capsys.readouterr().err


# OTHER CORNERS

@pytest.fixture(scope="module")
def corner_results():
    found = {}
    for corner in OTHER_CORNERS:
        measured = agreement.read_screen(agreement.screen_table_path(corner))
        for result in agreement.screen_compare(CASES, measured, LIMITS, corner=corner):
            found[(corner, result["name"])] = result
    return found


def corner_case(corner, name):
    key = (corner, name)
    marks = [pytest.mark.xfail(reason=CORNER_MISSES[key], strict=False)] if key in CORNER_MISSES else []
    return pytest.param(corner, name, marks=marks, id=f"{corner}-{name}")


@pytest.mark.parametrize("corner, name", [corner_case(corner, name) for corner in OTHER_CORNERS for name in NAMES])
def test_plain_verdict_agrees_at_other_corners(corner_results, corner, name):
    assert corner_results[(corner, name)]["agrees"]


@pytest.mark.parametrize("corner", OTHER_CORNERS)
def test_allowance_never_passes_what_ngspice_fails_at_other_corners(corner_results, corner):
    assert [name for name in NAMES if corner_results[(corner, name)]["dangerous"]] == []


@pytest.mark.parametrize("corner", OTHER_CORNERS)
def test_within_the_model_bounds_at_other_corners(corner_results, corner):
    for name in NAMES:
        result = corner_results[(corner, name)]
        for mode in ("high", "low"):
            assert abs(result[f"s21_{mode}_error"]) <= agreement.S21_BOUND_DB, name
            for row in agreement.MU_ROWS:
                assert abs(result[f"{row}_{mode}_error"]) <= agreement.MU_BOUND, name


def test_corner_tables_are_named_by_corner():
    assert agreement.screen_table_path("tt") == agreement.SCREEN_TABLE
    assert agreement.screen_table_path("ff_cold").name == "screen_agreement_ngspice_ff_cold.csv"
    assert agreement.screen_times_path("ss_hot").name == "screen_agreement_times_ss_hot.csv"


# GAIN SPREAD AGAINST THE SCREEN'S ALLOWANCE

def spread_case(corner, name):
    key = (corner, name)
    marks = [pytest.mark.xfail(reason=SPREAD_MISSES[key], strict=False)] if key in SPREAD_MISSES else []
    return pytest.param(corner, name, marks=marks, id=f"{corner}-{name}")


@pytest.mark.parametrize("corner, name", [spread_case(corner, name) for corner in agreement.SCREEN_CORNERS
                                          for name in NAMES])
def test_gain_spread_within_the_screen_allowance(results, corner_results, corner, name):
    result = results[name] if corner == agreement.SCREEN_CORNER else corner_results[(corner, name)]
    assert agreement.spread_within(result["model"], result["figures"])
