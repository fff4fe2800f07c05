from pathlib import Path

import pytest

from athwartcap import routh, screen
from athwartcap.candidate import Candidate

BINDING, STRETCH, LEFT = screen.rules()
RULES = {rule.row.name: rule for rule in BINDING + STRETCH}
CORNERS = ("tt", "ss_hot", "ff_cold")
STABLE = routh.RouthResult(routh.STABLE, 4, 0)
ROOT = Path(__file__).resolve().parent.parent


def passing():
    """Model figures that meet every binding and stretch row with room, at one corner."""
    figures = {"mu_min_high": 1.3, "mu_min_low": 1.3, "mu_wide_min_high": 1.3, "mu_wide_min_low": 1.3,
               "s21_high_db": 11.0, "gain_spread_db": 1.0, "s11_high_db": -12.0, "s11_low_db": -12.0,
               "mu_cm_min_high": 1.2, "mu_cm_min_low": 1.2, "idd_high_ma": 40.0, "idd_ratio": 0.55}
    figures.update({name: STABLE for name in screen.VERDICTS})
    return figures


def item(name="c"):
    return Candidate(13, 1, 1, 450.0, 3e3, 4e-12, 400.0, 5e-12, name=name)


def judged(changes=None, corner="ff_cold", name="c"):
    figures = {c: passing() for c in CORNERS}
    figures[corner].update(changes or {})
    return screen.judge(item(name), figures, BINDING, STRETCH)


def test_rows_from_the_limits_file():
    sampled = {"mu_min_high", "mu_min_low", "s21_high_db", "gain_spread_db", "idd_high_ma"}
    assert {rule.row.name for rule in BINDING} == {"mu_min_high", "mu_min_low", "mu_wide_min_high",
                                                    "mu_wide_min_low", "s21_high_db", "gain_spread_db",
                                                    "idd_high_ma", "idd_ratio"} | {f"{name}_mismatch"
                                                                                  for name in sampled}
    assert {rule.row.name for rule in BINDING if rule.corners} == {f"{name}_mismatch" for name in sampled}
    assert all(rule.corners == ("tt",) for rule in BINDING if rule.corners)
    assert {row.name for row in LEFT} == {"ocp1db_high_dbm", "vstress_max_v", "pae_high_pct"}
    assert RULES["mu_min_high"].bound() == pytest.approx(1.05 + 0.06)
    assert RULES["mu_min_low"].bound() == pytest.approx(1.05 + 0.07)
    assert RULES["mu_wide_min_low"].bound() == pytest.approx(1.0 + 0.03)
    assert RULES["idd_high_ma"].bound() == pytest.approx(45.0 - screen.ALLOWANCES["idd_high_ma"])


def test_passing_candidate_survives():
    assert judged().survives


def test_missing_only_stretch_rows_survives():
    result = judged({"s11_high_db": -1.7, "s11_low_db": -1.7, "mu_cm_min_high": 0.9, "idd_ratio": 0.7})
    assert result.survives
    assert not result.stretch["s11_high_db"][2] and not result.stretch["idd_ratio_stretch"][2]
    assert result.stretch["mu_cm_min_high"] == (0.9, "ff_cold", False)


def test_gain_row_never_rejects():
    assert judged({"s21_high_db": 3.0}).survives


ALLOWANCE_CASES = [(name, rule) for name, rule in RULES.items()
                   if not rule.row.stretch and rule.figure != "s21_high_db"]


def judged_at(rule):
    """A corner where the rule is judged, ff_cold unless the rule holds only at some."""
    return rule.corners[0] if rule.corners else "ff_cold"


@pytest.mark.parametrize("name, rule", ALLOWANCE_CASES, ids=[name for name, _ in ALLOWANCE_CASES])
def test_allowance_edges(name, rule):
    step = 1e-6
    inward = 1 if rule.row.minimum is not None else -1
    corner = judged_at(rule)
    inside = judged({rule.figure: rule.bound() + inward * step}, corner)
    past = judged({rule.figure: rule.bound() - inward * step}, corner)
    assert inside.survives, inside.reasons
    assert not past.survives
    assert past.reasons[0].startswith(name)


HELD_CASES = [(name, rule) for name, rule in ALLOWANCE_CASES if rule.allowance > 0]


@pytest.mark.parametrize("name, rule", HELD_CASES, ids=[name for name, _ in HELD_CASES])
def test_limit_without_allowance_is_rejected(name, rule):
    # a figure exactly on the limit is still inside the allowance, so it is rejected
    limit = rule.row.minimum if rule.row.minimum is not None else rule.row.maximum
    assert rule.allowance == screen.ALLOWANCES[name] > 0
    result = judged({rule.figure: limit}, judged_at(rule))
    assert not result.survives and any(reason.startswith(f"{name} ") for reason in result.reasons)


BARE_BINDING, BARE_STRETCH, _ = screen.rules(allowances={})
BARE = {rule.row.name: rule for rule in BARE_BINDING}


@pytest.mark.parametrize("name", [name for name, _ in ALLOWANCE_CASES])
def test_row_with_zero_allowance_is_held_at_its_limit(name):
    # With no allowance the row's own limit is the bound, so the limit passes and a step past it fails.
    rule = BARE[name]
    assert rule.allowance == 0.0
    limit = rule.row.minimum if rule.row.minimum is not None else rule.row.maximum
    past = limit - 1e-6 if rule.row.minimum is not None else limit + 1e-6
    corner = rule.corners[0] if rule.corners else "ss_hot"
    figures = {c: passing() for c in CORNERS}
    assert screen.judge(item(), figures, BARE_BINDING, BARE_STRETCH).survives
    figures[corner][rule.figure] = limit
    assert screen.judge(item(), figures, BARE_BINDING, BARE_STRETCH).survives
    figures[corner][rule.figure] = past
    result = screen.judge(item(), figures, BARE_BINDING, BARE_STRETCH)
    # the row without samples and its mismatch twin at tt both miss
    assert not result.survives and f"{name} {past:.4g} at {corner} against {limit:.4g}" in result.reasons


# MISMATCH ROWS

@pytest.mark.parametrize("name", sorted(screen.MISMATCH_SPREAD))
def test_mismatch_row_is_judged_at_tt_alone(name):
    rule, twin = RULES[f"{name}_mismatch"], RULES[name]
    inward = 1 if rule.row.minimum is not None else -1
    # between the two bounds: the twin holds it, the mismatch row only at tt
    between = (rule.bound() + twin.bound()) / 2
    assert inward * (rule.bound() - twin.bound()) > 0
    assert judged({rule.figure: between}, "ff_cold").survives
    result = judged({rule.figure: between}, "tt")
    assert not result.survives and result.reasons == [f"{rule.row.name} {between:.4g} at tt against "
                                                      f"{rule.bound():.4g}"]
    assert result.worst[rule.row.name] == (between, "tt")


def test_mismatch_allowances_add_the_sample_spread():
    for name, spread in screen.MISMATCH_SPREAD.items():
        assert screen.ALLOWANCES[f"{name}_mismatch"] == pytest.approx(screen.ALLOWANCES[name] + spread)
    assert "s21_high_db_mismatch" not in screen.ALLOWANCES


def test_screen_without_the_sample_corner_fails():
    figures = {c: passing() for c in ("ss_hot", "ff_cold")}
    with pytest.raises(screen.ScreenError, match="row mu_min_high_mismatch is judged at tt, which the screen did not run"):
        screen.judge(item(), figures, BINDING, STRETCH)


def test_garbled_samples_count_fails(tmp_path):
    path = tmp_path / "limits.toml"
    path.write_text("[[corner]]\nname = 'tt'\nprocess = 'tt'\nvdd = 3.3\ntemp = 27\nres = 'typ'\ncap = 'typ'\n"
                    "[[spec]]\nname = 's21_high_db'\nfigure = 'sparam.s21_high_db'\nmin = 12.0\nsamples = 'ten'\n")
    with pytest.raises(screen.corners_module.CornerError, match="s21_high_db has a samples count"):
        screen.rules(path, allowances={})


def test_worst_corner_in_both_orders():
    figures = {c: passing() for c in CORNERS}
    figures["tt"]["mu_min_high"], figures["ff_cold"]["mu_min_high"] = 1.20, 1.25
    first = screen.judge(item(), figures, BINDING, STRETCH)
    figures["tt"]["mu_min_high"], figures["ff_cold"]["mu_min_high"] = 1.25, 1.20
    second = screen.judge(item(), figures, BINDING, STRETCH)
    assert first.worst["mu_min_high"] == (1.20, "tt")
    assert second.worst["mu_min_high"] == (1.20, "ff_cold")
    figures["tt"]["idd_high_ma"], figures["ss_hot"]["idd_high_ma"] = 44.0, 43.0
    assert screen.judge(item(), figures, BINDING, STRETCH).worst["idd_high_ma"] == (44.0, "tt")
    figures["tt"]["idd_high_ma"], figures["ss_hot"]["idd_high_ma"] = 43.0, 44.0
    assert screen.judge(item(), figures, BINDING, STRETCH).worst["idd_high_ma"] == (44.0, "ss_hot")


def test_ranking_by_worst_corner_gain_in_both_orders():
    low = judged({"s21_high_db": 10.0}, name="low")
    high = judged({"s21_high_db": 10.5}, name="high")
    assert [j.candidate.name for j in screen.rank([low, high])] == ["high", "low"]
    assert [j.candidate.name for j in screen.rank([high, low])] == ["high", "low"]


def test_ranking_uses_the_worst_corner():
    # 12 dB at tt but 9 dB at ss_hot ranks below 10 dB everywhere
    figures = {c: passing() for c in CORNERS}
    figures["tt"]["s21_high_db"], figures["ss_hot"]["s21_high_db"] = 12.0, 9.0
    uneven = screen.judge(item("uneven"), figures, BINDING, STRETCH)
    even = judged({"s21_high_db": 10.0}, name="even")
    for order in ([uneven, even], [even, uneven]):
        assert [j.candidate.name for j in screen.rank(order)] == ["even", "uneven"]


def test_rejected_candidates_are_not_ranked():
    result = screen.rank([judged({"mu_min_low": 1.0}, name="bad"), judged(name="good")])
    assert [j.candidate.name for j in result] == ["good"]


@pytest.mark.parametrize("verdict", [routh.UNDECIDED, routh.UNSTABLE])
def test_routh_other_than_stable_rejects(verdict):
    result = judged({"routh_full_dm_low": routh.RouthResult(verdict, 13, None)})
    assert not result.survives
    assert result.reasons[0] == f"routh_full_dm_low {verdict} at ff_cold"


def test_non_finite_figure_rejects():
    result = judged({"mu_wide_min_low": float("nan")})
    assert not result.survives
    assert result.worst["mu_wide_min_low"][1] == "ff_cold"


def test_missing_figure_fails():
    figures = {c: passing() for c in CORNERS}
    del figures["ss_hot"]["idd_ratio"]
    with pytest.raises(screen.ScreenError, match="idd_ratio"):
        screen.judge(item(), figures, BINDING, STRETCH)


def test_missing_verdict_fails():
    figures = {c: passing() for c in CORNERS}
    del figures["tt"]["routh_core_cm_high"]
    with pytest.raises(screen.ScreenError, match="routh_core_cm_high"):
        screen.judge(item(), figures, BINDING, STRETCH)


def test_garbled_limits_file_fails(tmp_path):
    path = tmp_path / "limits.toml"
    path.write_text("[[spec]]\nname = 'mu_min_high'\nfigure = 'sparam.mu_min_high'\nmin = \n")
    with pytest.raises(screen.corners_module.CornerError, match=r"limits\.toml: Invalid value \(at line 4"):
        screen.rules(path)


def test_limits_without_the_gain_row_fail(tmp_path):
    path = tmp_path / "limits.toml"
    path.write_text("[[spec]]\nname = 'mu_min_high'\nfigure = 'sparam.mu_min_high'\nmin = 1.05\n")
    with pytest.raises(screen.ScreenError, match="s21_high_db"):
        screen.rules(path, allowances={"mu_min_high": 0.11})


def test_allowance_for_an_unknown_row_fails():
    with pytest.raises(screen.ScreenError, match="nokit"):
        screen.rules(allowances={**screen.ALLOWANCES, "nokit": 1.0})


@pytest.mark.parametrize("evaluate", [screen.evaluate_scalar, screen.EVALUATE], ids=["scalar", "batched"])
def test_missing_lookup_table_fails(tmp_path, evaluate):
    with pytest.raises(screen.tables.TableError, match="table file missing"):
        screen.run([item()], ["tt"], evaluate=evaluate, folder=tmp_path, log=lambda text: None)


@pytest.mark.parametrize("error", screen.ERRORS, ids=[error.__name__ for error in screen.ERRORS])
def test_main_reports_an_error_on_one_line(monkeypatch, capsys, error):
    def fail(*arguments, **keywords):
        raise error("no table\nfor nokit")
    monkeypatch.setattr(screen, "rules", fail)
    assert screen.main(["--grid", "small"]) == 1
    assert capsys.readouterr().err == "screen: error: no table for nokit\n"


def test_main_reports_a_failed_operating_point(monkeypatch, capsys, tmp_path):
    def fail(design, corner, mode, folder=screen.tables.FOLDER, form="schematic", wired=False):
        raise screen.operating.OperatingError("IBIAS node: no solution")
    monkeypatch.setattr(screen.screenmodel, "_POINTS", {})
    monkeypatch.setattr(screen.operating, "solve", fail)
    assert screen.main(["--grid", "small", "--out", str(tmp_path)]) == 1
    err = capsys.readouterr().err
    assert err == "screen: error: 12 fingers, 1 group B legs, 0 step fingers: IBIAS node: no solution\n"
    assert not list(tmp_path.iterdir())


def test_grid_counts_and_names():
    candidates = screen.grid(screen.SMALL_GRID)
    assert len(candidates) == 2 ** 6
    assert len({c.name for c in candidates}) == len(candidates)
    assert len(screen.grid()) == 5 * 3 * 3 * 4 * 6 * 3 * 4 * 3 == 38880


@pytest.mark.parametrize("first_meets", [True, False])
def test_stretch_table_reads_the_best_survivor(first_meets):
    meets, misses = {"s11_high_db": -11.0}, {"s11_high_db": -5.0}
    best = judged({"s21_high_db": 10.5, **(meets if first_meets else misses)}, name="best")
    other = judged({"s21_high_db": 10.0, **(misses if first_meets else meets)}, name="other")
    for order in ([best, other], [other, best]):
        ranked = screen.rank(order)
        table = screen.stretch_table(ranked, STRETCH)
        line = next(line for line in table.splitlines() if line.startswith("| s11_high_db "))
        cells = [cell.strip() for cell in line.strip("|").split("|")]
        expected = "-11.000 (ff_cold)" if first_meets else "-5.000 (ff_cold)"
        assert cells == ["s11_high_db", "max -10", expected, "1 of 2"]
        assert all(item.survives for item in ranked)


def test_stretch_table_without_survivors():
    table = screen.stretch_table([], STRETCH)
    for rule in STRETCH:
        assert f"| {rule.row.name} " in table
    assert table.count("| none ") == len(STRETCH) and table.count("0 of 0") == len(STRETCH)


def test_report_block_must_be_there_once():
    with pytest.raises(screen.ScreenError):
        screen.replace_block("nothing", "table")


# WITH THE MODEL

def test_ceiling_is_above_the_first_driver():
    best = screen.ceiling(["tt"], fingers=(13,), log=lambda text: None)["tt"]
    # the first driver's model S21 at tt is 11.73 dB with its losses ("Sizing report", The screen)
    assert best["s21_db"] > 11.73
    assert best["idd_ma"] <= 45.0 - screen.ALLOWANCES["idd_high_ma"]
    assert best["fingers"] == 13


@pytest.fixture
def first_base(monkeypatch):
    """The screen's base is the first driver, with the divider bias and the first layout's shift."""
    from athwartcap import design as design_module
    load = design_module.load
    monkeypatch.setattr(design_module, "load", lambda path=design_module.FIRST_DRIVER: load(path))


@pytest.mark.parametrize("fingers", [(9, 20), (20, 9)])
def test_ceiling_leaves_out_a_width_over_the_supply_row(fingers, first_base):
    # In the extracted model of the first driver with the source shift, 20 fingers draw 10.48 mA
    # at tt with the least bias of the search and 9 fingers 4.88 mA
    lines = []
    best = screen.ceiling(["tt"], fingers=fingers, limit_ma=7.0, log=lines.append)["tt"]
    assert best["fingers"] == 9 and best["idd_ma"] <= 7.0
    assert "ceiling: 20 fingers draw 10.48 mA at 100 uA, over 7 mA, left out" in lines


def test_ceiling_without_a_width_under_the_supply_row_fails():
    with pytest.raises(screen.ScreenError, match="no leg width of 12 to 13 fingers keeps idd_high_ma under 1 mA"):
        screen.ceiling(["tt"], fingers=(12, 13), limit_ma=1.0, log=lambda text: None)


def test_ceiling_capped_by_the_bias_search_fails():
    with pytest.raises(screen.ScreenError, match="13 fingers hold idd_high_ma under 1000 mA up to 2000 uA"):
        screen.ceiling(["tt"], fingers=(13,), limit_ma=1000.0, log=lambda text: None)


def test_ceiling_without_the_supply_row_fails(tmp_path):
    path = tmp_path / "limits.toml"
    path.write_text("[[spec]]\nname = 's21_high_db'\nfigure = 'sparam.s21_high_db'\nmin = 12.0\n")
    with pytest.raises(screen.ScreenError, match="has no idd_high_ma row with a max"):
        screen.ceiling(["tt"], fingers=(13,), limits=path, log=lambda text: None)


def test_output_neutralisation_of_120_ff_is_rejected():
    first = Candidate(13, 1, 1, 450.0, 3e3, 4e-12, 400.0, 4.9e-12, "output", 10.6e-15, name="first")
    heavy = Candidate(13, 1, 1, 450.0, 3e3, 4e-12, 400.0, 4.9e-12, "output", 120e-15, name="heavy")
    judged, _ = screen.run([first, heavy], ["tt"], log=lambda text: None)
    assert any(reason.startswith("mu_min") for reason in judged[1].reasons)
    assert judged[1].worst["mu_min_high"][0] < 1.0 < judged[0].worst["mu_min_high"][0]


# a screen at one corner other than tt, without the rows held at tt alone
AWAY_FROM_TT = dict(binding=[rule for rule in BINDING if not rule.corners], stretch=STRETCH)


def test_batched_and_scalar_evaluators_judge_alike():
    axes = dict(screen.SMALL_GRID, fingers=(13,), group_b=(1,), step_fingers=(1,), r_b=(450.0,))
    candidates = screen.grid(axes)[:4]
    quiet = dict(log=lambda text: None)
    fast, _ = screen.run(candidates, ["ff_cold"], evaluate=screen.evaluate_fast, **AWAY_FROM_TT, **quiet)
    slow, _ = screen.run(candidates, ["ff_cold"], evaluate=screen.evaluate_scalar, **AWAY_FROM_TT, **quiet)
    for one, other in zip(fast, slow):
        assert one.reasons == other.reasons
        for name, (value, corner) in one.worst.items():
            assert value == pytest.approx(other.worst[name][0], rel=1e-9) and corner == other.worst[name][1]


def test_unswept_mu_is_kept_apart_from_the_reasons():
    # a candidate that misses gain_spread_db has no mu sweep; its NaN mu is not a reason
    result = judged({"gain_spread_db": 2.0, "mu_min_high": float("nan")})
    assert [reason.split(" ")[0] for reason in result.reasons] == ["gain_spread_db"]
    assert result.unswept == ["mu_min_high not a number at ff_cold"]
    alone = judged({"mu_min_high": float("nan")})
    assert alone.reasons == ["mu_min_high not a number at ff_cold"] and not alone.survives


def test_fast_evaluator_skips_the_sweep_only_for_rejected_candidates(first_base):
    spread = Candidate(14, 3, 2, 1000.0, 40e3, 2e-12, 400.0, 7e-12, name="spread")
    good = Candidate(14, 1, 1, 1000.0, 40e3, 2e-12, 400.0, 7e-12, name="good")
    rows = screen.evaluate_fast([spread, good], "ss_hot")
    assert rows[0]["gain_spread_db"] > 1.5 and rows[0]["mu_min_high"] != rows[0]["mu_min_high"]
    assert rows[1]["mu_min_high"] > 1.0


def test_progress_lines_name_the_pass(first_base):
    spread = Candidate(14, 3, 2, 1000.0, 40e3, 2e-12, 400.0, 7e-12, name="spread")
    good = Candidate(14, 1, 1, 1000.0, 40e3, 2e-12, 400.0, 7e-12, name="good")
    lines = []
    screen.run([spread, good], ["ss_hot"], evaluate=screen.evaluate_fast, log=lines.append, **AWAY_FROM_TT)
    assert lines[:2] == ["screen: ss_hot: point figures, 2 of 2 candidates", "screen: ss_hot: mu sweep, 1 of 1 candidates"]


def test_mismatch_spread_covers_the_signed_off_samples():
    # values.csv of a sign-off fixture holds each row at the corners and its twin at the samples
    largest = {}
    for run in ("signoff_run", "signoff_run_second"):
        values = {}
        for line in (ROOT / "tests" / "fixtures" / run / "spec" / "values.csv").read_text().splitlines()[1:]:
            row, where, value = line.split(",")[:3]
            values.setdefault(row, {})[where] = float(value)
        for name, spread in screen.MISMATCH_SPREAD.items():
            samples = [value for where, value in values[f"{name}_mismatch"].items() if where.startswith("tt sample")]
            nominal = values[name]["tt"]
            assert len(samples) == 10
            beyond = nominal - min(samples) if RULES[name].row.minimum is not None else max(samples) - nominal
            assert 0 <= beyond <= spread, (run, name, beyond, spread)
            largest[name] = max(largest.get(name, 0.0), beyond)
    for name, spread in screen.MISMATCH_SPREAD.items():
        assert spread < largest[name] + 0.01 * max(1.0, abs(largest[name])), (name, largest[name], spread)


def source_shift_of_the_base():
    from athwartcap import candidate, operating, screenmodel
    first = Candidate(13, 1, 1, 450.0, 3e3, 4e-12, 400.0, 5e-12, name="first")
    drawn = candidate.design_of(first)
    batched = screenmodel.evaluate([first], "tt", extracted=True)["idd_high_ma"][0]
    shifted = operating.solve(drawn, "tt", "high", form="extracted", wired=True).idd * 1e3
    plain = operating.solve(drawn, "tt", "high", form="extracted").idd * 1e3
    assert batched == pytest.approx(shifted, rel=1e-12)
    assert screen.supply_ma(drawn, "tt") == pytest.approx(shifted, rel=1e-12)
    return batched - plain


def test_screen_sees_the_source_shift(first_base):
    # the first layout's replica sits 14 ohm from the port in the far row
    assert source_shift_of_the_base() > 1.0


def test_screen_sees_the_stack_layouts_small_shift():
    # the stack's CS replica drops onto the spine beside the port, and the legs' own current
    # lifts their sources a little above it
    assert -1.0 < source_shift_of_the_base() < 0.0
