import argparse
import os
import random
import re
import statistics
import sys
import time
from dataclasses import dataclass
from pathlib import Path

from athwartcap import corners as corners_module
from athwartcap import design as design_module
from athwartcap import files, halfmodel, operating, passives, rst, screen, screenmodel, tables, variants
from athwartcap.candidate import Candidate, design_of, variant_of
from athwartcap.halfmodel import Variant

ROOT = design_module.ROOT
REPORT = ROOT / "doc" / "sizing_report.rst"
BEGIN = ".. second simulation table, written by athwartcap model compare --write-report"
END = ".. end of second simulation table"

# Bounds of the model against ngspice. 3 dB is half of a factor of 2 in voltage gain or in the
# reflection, and a frequency ratio of 3 keeps a mu minimum within its decade.
S21_BOUND_DB = 3.0
S11_BOUND_DB = 3.0
MU_BOUND = 0.15
FREQUENCY_RATIO = 3.0
# value and frequency keys of each mu minimum: in the band, from 100 kHz, common mode from 100 kHz
MINIMA = (("mu", "ghz"), ("wide", "wide_ghz"), ("cm", "cm_ghz"))


BENCHMARK_CORNER = "tt"


class AgreementError(ValueError):
    pass


def model_variant(row, corner, folder=tables.FOLDER):
    """The model's form of a variant row of the second simulation table."""
    name = row["variant"]
    if name == "first":
        return Variant()
    if name == "rf_open":
        return Variant(feedback=False)
    if name == "cn_off":
        return Variant(placement="cascode", c_n_leg_f=0.0)
    if name == "cn_cascode":
        if row["cn_w_um"] != row["cn_l_um"]:
            leg = passives.capacitance(row["cn_w_um"], row["cn_l_um"], corner, folder)
            return Variant(placement="cascode", c_n_leg_f=leg)
        return Variant(placement="cascode", c_n_leg_um=row["cn_w_um"])
    raise AgreementError(f"no model form for variant {name}")


def compare(rows, design, folder=tables.FOLDER):
    """One comparison per row of the second simulation table, in its order."""
    results, cache = [], {}
    for row in rows:
        key = (row["variant"], row["corner"])
        if key not in cache:
            variant = model_variant(row, row["corner"], folder)
            cache[key] = halfmodel.design_figures(design, row["corner"], variant, folder)
        model = cache[key]
        mode = row["mode"]
        results.append({
            "variant": row["variant"], "corner": row["corner"], "mode": mode,
            "s21_ngspice": row["s21_db"], "s21_model": model[f"s21_{mode}_db"],
            "mu_ngspice": row["mu_min"], "mu_model": model[f"mu_min_{mode}"],
            "ghz_ngspice": row["mu_min_ghz"], "ghz_model": model[f"mu_min_{mode}_hz"] / 1e9,
            "wide_ngspice": row["mu_wide_min"], "wide_model": model[f"mu_wide_min_{mode}"],
            "wide_ghz_ngspice": row["mu_wide_ghz"], "wide_ghz_model": model[f"mu_wide_min_{mode}_hz"] / 1e9,
            "cm_ngspice": row["mu_cm_min"], "cm_model": model[f"mu_cm_min_{mode}"],
            "cm_ghz_ngspice": row["mu_cm_ghz"], "cm_ghz_model": model[f"mu_cm_min_{mode}_hz"] / 1e9,
            "s11_ngspice": row["s11_db"], "s11_model": model[f"s11_{mode}_db"],
        })
    return results


def misses(result):
    """The bounds that one comparison breaks, as words."""
    found = []
    for word, key, bound in (("S21", "s21", S21_BOUND_DB), ("S11", "s11", S11_BOUND_DB)):
        if abs(result[f"{key}_model"] - result[f"{key}_ngspice"]) > bound:
            found.append(word)
    for prefix, frequency in MINIMA:
        if abs(result[f"{prefix}_model"] - result[f"{prefix}_ngspice"]) > MU_BOUND:
            found.append(f"{prefix} minimum")
        ratio = result[f"{frequency}_model"] / result[f"{frequency}_ngspice"]
        if not 1 / FREQUENCY_RATIO <= ratio <= FREQUENCY_RATIO:
            found.append(f"{prefix} frequency")
    return found


# SCHEMATIC ALLOWANCES
# The runs here are of schematic netlists, against the model in the schematic's device form. The
# supply and gain spread allowances are the largest difference between that model and ngspice,
# rounded up (idd_high_ma 0.004 mA and idd_ratio 6.3e-5 in tests/cases/supply_bench.csv,
# gain_spread_db 0.0045 dB on the study variants and the agreement candidates at three corners).
# The mu allowances are the first driver's loss of mu from its schematic to its sign-off run at
# 5b0b411, largest over the corners and rounded up (mu_min 0.110, 0.094 and 0.140 in high mode,
# the wide rows 0.016 to 0.027), which the screen held before it took the extracted form.
SCHEMATIC_ALLOWANCES = {
    "mu_min_high": 0.14, "mu_min_low": 0.14, "mu_wide_min_high": 0.03, "mu_wide_min_low": 0.03,
    "idd_high_ma": 0.01, "idd_ratio": 1e-4, "gain_spread_db": 0.02,
}

# SUPPLY CURRENT AND GAIN SPREAD
SUPPLY_ALLOWED = ("idd_high_ma", "idd_ratio")


def supply_model(design, corner, folder=tables.FOLDER):
    high, low = (operating.solve(design, corner, mode, folder) for mode in halfmodel.MODES)
    return {"idd_high_ma": high.idd * 1e3, "idd_low_ma": low.idd * 1e3, "idd_ratio": low.idd / high.idd}


def supply_misses(model, bench, allowances=SCHEMATIC_ALLOWANCES):
    """The supply figures on which the model is further from the bench than the allowance."""
    return [name for name in SUPPLY_ALLOWED if not abs(model[name] - bench[name]) <= allowances[name]]


def spread_error(model, ngspice):
    """|model - ngspice| of the gain spread, from S21 in both modes (s21_high_db, s21_low_db)."""
    return abs(abs(model["s21_high_db"] - model["s21_low_db"]) - abs(ngspice["s21_high_db"] - ngspice["s21_low_db"]))


def spread_within(model, ngspice, allowances=SCHEMATIC_ALLOWANCES):
    return spread_error(model, ngspice) <= allowances["gain_spread_db"]


def benchmark(design, folder=tables.FOLDER, repeats=5, root=ROOT, simulate=variants.simulate):
    """Seconds of one model evaluation of the first driver at tt (both modes, the median of the
    repeats after one warm-up) and of one signoff sim sparam run of it, timed in the same run."""
    halfmodel.design_figures(design, BENCHMARK_CORNER, Variant(), folder)
    seconds = []
    for _ in range(repeats):
        start = time.perf_counter()
        halfmodel.design_figures(design, BENCHMARK_CORNER, Variant(), folder)
        seconds.append(time.perf_counter() - start)
    run = simulate(variants.MAIN_CONFIG, BENCHMARK_CORNER, root, defines=variants.FIRST_DEFINES)
    return statistics.median(seconds), run.seconds


def core_count():
    return len(os.sched_getaffinity(0))


def benchmark_line(model_seconds, run_seconds, cores, source):
    if not (model_seconds > 0 and run_seconds > 0):
        raise AgreementError(f"benchmark times must be positive, got {model_seconds!r} and {run_seconds!r}")
    where = "one core" if cores == 1 else f"{cores} cores"
    return (f"On commit {short_commit(source)}, on {where}, one model evaluation of the first driver at "
            f"{BENCHMARK_CORNER} took {model_seconds:.3f} s and one ``signoff sim`` sparam run of it, timed "
            f"in the same run, {run_seconds:.2f} s, a ratio of {run_seconds / model_seconds:.1f}.")


def short_commit(source):
    """A bare commit hash cut to 7 digits; a hash with a note is left whole."""
    return source[:7] if re.fullmatch(r"[0-9a-f]{40}", source) else source


def source_line(source, table_path, table_source):
    path = Path(table_path).resolve()
    shown = path.relative_to(ROOT) if path.is_relative_to(ROOT) else path
    return (f"The model columns, the Routh-Hurwitz table and the benchmark were written by "
            f"``athwartcap model compare --write-report`` on commit {short_commit(source)}. The ngspice columns "
            f"come from ``{shown}``, generated on commit {short_commit(table_source)}.")


def table(results):
    rows = [[r["variant"], r["corner"], r["mode"], f"{r['s21_ngspice']:.2f} / {r['s21_model']:.2f}",
             f"{r['mu_ngspice']:.3f} / {r['mu_model']:.3f}", f"{r['ghz_ngspice']:.2f} / {r['ghz_model']:.2f}"]
            for r in results]
    return rst.grid_table([["Variant", "Corner", "Mode", "S21 dB", "mu min", "at GHz"],
                           ["", "", "", "ngspice / model", "ngspice / model", "ngspice / model"]], rows)


def wide_table(results):
    rows = [[r["variant"], r["corner"], r["mode"], f"{r['wide_ngspice']:.4f} / {r['wide_model']:.4f}",
             f"{r['wide_ghz_ngspice'] * 1e3:.4g} / {r['wide_ghz_model'] * 1e3:.4g}"] for r in results]
    return rst.grid_table([["Variant", "Corner", "Mode", "mu min from 100 kHz", "at MHz"],
                           ["", "", "", "ngspice / model", "ngspice / model"]], rows)


def common_table(results):
    rows = [[r["variant"], r["corner"], r["mode"], f"{r['cm_ngspice']:.4f} / {r['cm_model']:.4f}",
             f"{r['cm_ghz_ngspice'] * 1e3:.4g} / {r['cm_ghz_model'] * 1e3:.4g}",
             f"{r['s11_ngspice']:.3f} / {r['s11_model']:.3f}"] for r in results]
    return rst.grid_table([["Variant", "Corner", "Mode", "mu_cm min from 100 kHz", "at MHz", "S11 dB"],
                           ["", "", "", "ngspice / model", "ngspice / model", "ngspice / model"]], rows)


def verdicts(design, folder=tables.FOLDER):
    """Routh-Hurwitz verdicts of the first driver and of R_F open at every corner, both modes."""
    rows = []
    for corner in variants.CORNERS:
        for name, variant in (("first", Variant()), ("rf_open", Variant(feedback=False))):
            figures = halfmodel.design_figures(design, corner, variant, folder)
            for mode in halfmodel.MODES:
                for kind in halfmodel.KINDS:
                    rows.append([name, corner, mode, kind,
                                 figures[f"routh_core_{kind}_{mode}"].verdict,
                                 figures[f"routh_full_{kind}_{mode}"].verdict,
                                 f"{figures[f'degree_{kind}_{mode}']} / {figures[f'states_{kind}_{mode}']}",
                                 str(figures[f"origin_{kind}_{mode}"])])
    return rows


def verdict_table(rows):
    return rst.grid_table(["Variant", "Corner", "Mode", "Half", "Core", "Full", "Degree / states", "Origin roots"], rows)


def replace_block(document, text):
    try:
        return rst.replace_block(document, text, BEGIN, END)
    except rst.BlockError as error:
        raise AgreementError(str(error)) from None


def main(argv=None, report=REPORT, simulate=variants.simulate):
    parser = argparse.ArgumentParser(prog="athwartcap model compare",
                                     description="The half-circuit model against the second simulation table.")
    parser.add_argument("--table", type=Path, default=variants.ROOT / variants.TABLE)
    parser.add_argument("--write-report", action="store_true", help=f"write the tables into {report}")
    options = parser.parse_args(argv)
    try:
        # The block names HEAD, so it is written only from a tree that HEAD holds.
        source = variants.commit(ROOT, (REPORT.relative_to(ROOT),), clean=options.write_report)
        table_source = variants.table_commit(options.table)
        design = design_module.first_driver()
        results = compare(variants.read_results(options.table), design)
        routh_rows = verdicts(design)
        model_seconds, run_seconds = benchmark(design, simulate=simulate)
        timing = benchmark_line(model_seconds, run_seconds, core_count(), source)
    except (AgreementError, *screen.ERRORS) as error:
        print(f"model compare: error: {error}", file=sys.stderr)
        return 1
    text = "\n\n".join([source_line(source, options.table, table_source), table(results), wide_table(results),
                        common_table(results), verdict_table(routh_rows), timing])
    print(text)
    listed = [f"{r['variant']} {r['corner']} {r['mode']}: {', '.join(misses(r))}" for r in results if misses(r)]
    print("\nbeyond the bounds: " + ("; ".join(listed) if listed else "none"))
    if options.write_report:
        report.write_text(replace_block(report.read_text(), text))
    return 0


# SCREEN AGREEMENT
# The screen's verdicts on a fixed list of candidates against signoff sim at every corner.

CASES = ROOT / "tests" / "cases" / "screen_agreement.csv"
SCREEN_TABLE = ROOT / "tests" / "cases" / "screen_agreement_ngspice.csv"
SCREEN_TIMES = ROOT / "tests" / "cases" / "screen_agreement_times.csv"
SCREEN_CORNER = "tt"
SCREEN_CORNERS = variants.CORNERS


def screen_table_path(corner):
    """The ngspice figures of the candidates at a corner; tt keeps the first file's name."""
    if corner == SCREEN_CORNER:
        return SCREEN_TABLE
    return SCREEN_TABLE.with_name(f"screen_agreement_ngspice_{corner}.csv")


def screen_times_path(corner):
    if corner == SCREEN_CORNER:
        return SCREEN_TIMES
    return SCREEN_TIMES.with_name(f"screen_agreement_times_{corner}.csv")
# mu allowances for extraction of the schematic-form runs, by figure
MU_ALLOWANCE = {name: value for name, value in SCHEMATIC_ALLOWANCES.items() if name.startswith("mu_")}
MU_ROWS = ("mu_min", "mu_wide_min")
CASE_SEED = 10
SPREAD_COUNT = 12

GRID = screen.GRID
AXES = tuple(GRID)
CASE_COLUMNS = ("name", "set", *AXES, "c_n_place", "c_n_output_f", "study")
CASE_SETS = ("first", "axis", "spread", "edge")
SCREEN_TEXT = ("name", "mode", "cn_place")
SCREEN_NUMBERS = ("s21_db", "mu_min", "mu_min_ghz", "mu_wide_min", "mu_wide_ghz", "cn_count", "cn_w_um", "cn_l_um")
SCREEN_COLUMNS = (*SCREEN_TEXT[:2], *SCREEN_NUMBERS[:5], SCREEN_TEXT[2], *SCREEN_NUMBERS[5:])
FIRST = dict(fingers=13, group_b=1, step_fingers=1, r_b=450.0, r_f=3e3, c_f=4e-12, r_sh=400.0, c_in=5e-12)


def on_grid(candidate):
    """Axes of a candidate that are off the screen's grid, by name."""
    off = [axis for axis in AXES if getattr(candidate, axis) not in GRID[axis]]
    if candidate.c_n_place != "cascode":
        off.append("c_n_place")
    return off


def short(axis, value):
    if axis in ("c_f", "c_in"):
        return f"{value * 1e12:g}p"
    return f"{value / 1e3:g}k" if value >= 1e3 else f"{value:g}"


def screen_cases(seed=CASE_SEED, spread=SPREAD_COUNT):
    """(set, candidate, study reason) of the fixed list, in order."""
    cases = []

    def add(kind, name, study="", **changes):
        place = changes.pop("c_n_place", "cascode")
        output = changes.pop("c_n_output_f", 0.0)
        axes = dict(FIRST, **changes)
        cases.append((kind, Candidate(**axes, c_n_place=place, c_n_output_f=output, name=name), study))

    # FIRST DRIVER AND ITS C_N
    add("first", "first", "first driver C_N at the output", c_n_place="output", c_n_output_f=10.5e-15)
    add("first", "first_cn60", "60 fF C_N at the output", c_n_place="output", c_n_output_f=60e-15)
    add("first", "first_cn120", "120 fF C_N at the output", c_n_place="output", c_n_output_f=120e-15)
    add("first", "first_cn_none", "no C_N", c_n_place="none")
    add("first", "first_rf_open", "R_F open with C_N at the output", c_n_place="output",
        c_n_output_f=10.5e-15, r_f=None)

    # EXTREMES OF EACH AXIS
    add("axis", "base")
    for axis, values in GRID.items():
        for value in (values[0], values[-1]):
            if value != FIRST[axis]:
                add("axis", f"{axis}_{short(axis, value)}", **{axis: value})
    add("axis", "all_low", **{axis: values[0] for axis, values in GRID.items()})
    add("axis", "all_high", **{axis: values[-1] for axis, values in GRID.items()})

    # FIXED-SEED SPREAD
    generator = random.Random(seed)
    for index in range(1, spread + 1):
        add("spread", f"spread_{index:02d}", **{axis: generator.choice(values) for axis, values in GRID.items()})

    # NEAR OR BELOW THE MU LIMITS
    light = dict(fingers=15, r_sh=1000.0, r_f=40e3)
    add("edge", "light_load", **light)
    add("edge", "light_load_low_step", **light, step_fingers=0, group_b=3)
    add("edge", "rf_open", "R_F open", r_f=None)
    add("edge", "rf_open_light", "R_F open", **dict(light, r_f=None))
    add("edge", "cn_none_light", "no C_N", **light, c_n_place="none")
    add("edge", "cn_none_rf_open", "no C_N and R_F open", **dict(light, r_f=None), c_n_place="none")
    add("edge", "cn30_light", "30 fF C_N at the output", **light, c_n_place="output", c_n_output_f=30e-15)
    add("edge", "cn60_heavy", "60 fF C_N at the output", r_sh=300.0, r_f=2e3, c_n_place="output",
        c_n_output_f=60e-15)
    return cases


def write_cases(path, command):
    rows = []
    for kind, candidate, study in screen_cases():
        row = {"name": candidate.name, "set": kind, "c_n_place": candidate.c_n_place,
               "c_n_output_f": f"{candidate.c_n_output_f:g}", "study": study or "no"}
        for axis in AXES:
            value = getattr(candidate, axis)
            row[axis] = "open" if value is None else f"{value:g}"
        rows.append(row)
    comments = [f"Generated by {command}, do not edit.",
                "The first driver with C_N at the output (10.5, 60 and 120 fF), none and R_F open; the base "
                "candidate and each axis at both grid ends; all axes low and all high;",
                f"{SPREAD_COUNT} candidates drawn with random.Random({CASE_SEED}) from the grid; candidates "
                "expected near or below the mu limits (R_SH 1000 ohm with R_F 40 kohm, R_F open, no C_N).",
                "Ohm and farad. A study case names why it is off the grid."]
    variants.write_table(path, rows, CASE_COLUMNS, comments)


def read_cases(path=CASES):
    """(set, candidate, study reason) of the case file, in order."""
    text = ("name", "set", "r_f", "c_n_place", "study")
    numbers = tuple(column for column in CASE_COLUMNS if column not in text)
    try:
        rows = variants.read_table(path, text, numbers)
    except variants.VariantError as error:
        raise AgreementError(str(error)) from error
    cases, names = [], set()
    for row in rows:
        name = row["name"]
        if name in names:
            raise AgreementError(f"{path}: candidate {name} is listed twice")
        names.add(name)
        if row["set"] not in CASE_SETS:
            raise AgreementError(f"{path}: set '{row['set']}' of {name} is not one of {', '.join(CASE_SETS)}")
        try:
            r_f = None if row["r_f"] == "open" else variants.number(row["r_f"], f"{path}: r_f of {name}")
        except variants.VariantError as error:
            raise AgreementError(str(error)) from error
        integers = {}
        for axis in ("fingers", "group_b", "step_fingers"):
            if row[axis] != int(row[axis]):
                raise AgreementError(f"{path}: {axis} of {name} is not a whole number: {row[axis]:g}")
            integers[axis] = int(row[axis])
        candidate = Candidate(**integers, r_b=row["r_b"], r_f=r_f, c_f=row["c_f"], r_sh=row["r_sh"],
                              c_in=row["c_in"], c_n_place=row["c_n_place"], c_n_output_f=row["c_n_output_f"],
                              name=name)
        study = "" if row["study"] == "no" else row["study"]
        off = on_grid(candidate)
        if off and not study:
            raise AgreementError(f"{path}: {name} is off the grid in {', '.join(off)} and is not a study case")
        cases.append((row["set"], candidate, study))
    return cases


def mu_limits(path=ROOT / variants.LIMITS):
    """Lower limit of every mu row, by (row, mode), from the locked limits file."""
    try:
        rows = {row.name: row for row in corners_module.rows(path)}
    except corners_module.CornerError as error:
        raise AgreementError(str(error)) from None
    limits = {}
    for row in MU_ROWS:
        for mode in halfmodel.MODES:
            found = rows.get(f"{row}_{mode}")
            if found is None or found.minimum is None or found.stretch:
                raise AgreementError(f"{path} holds no binding row {row}_{mode} with a min")
            limits[(row, mode)] = found.minimum
    return limits


@dataclass(frozen=True)
class Verdict:
    passes: bool
    margin: float               # of the worst row, after the allowance
    row: str
    mode: str


def verdict(figures, limits, allowance=0.0):
    """Pass when every mu row in both modes reaches its limit plus the allowance. figures are
    named as the sparam bench prints them (mu_min_high, ...)."""
    worst = None
    for (row, mode), limit in limits.items():
        name = f"{row}_{mode}"
        if name not in figures:
            raise AgreementError(f"no figure {name}")
        margin = figures[name] - limit - allowance_of(allowance, name)
        if worst is None or margin < worst.margin:
            worst = Verdict(margin >= 0, margin, row, mode)
    if worst is None:
        raise AgreementError("no mu limits to judge")
    return Verdict(all(figures[f"{row}_{mode}"] >= limit + allowance_of(allowance, f"{row}_{mode}")
                       for (row, mode), limit in limits.items()),
                   worst.margin, worst.row, worst.mode)


def allowance_of(allowance, name):
    """An allowance given as one figure for every row, or by figure name."""
    if isinstance(allowance, dict):
        if name not in allowance:
            raise AgreementError(f"no allowance for {name}")
        return allowance[name]
    return allowance


def read_screen(path=SCREEN_TABLE):
    """ngspice figures of every candidate, by name, named as the sparam bench prints them."""
    try:
        rows = variants.read_table(path, SCREEN_TEXT, SCREEN_NUMBERS)
    except variants.VariantError as error:
        raise AgreementError(str(error)) from error
    result = {}
    for row in rows:
        if row["mode"] not in halfmodel.MODES:
            raise AgreementError(f"{path}: mode '{row['mode']}' of {row['name']} is not one of "
                                 f"{', '.join(halfmodel.MODES)}")
        figures = result.setdefault(row["name"], {"cn_place": row["cn_place"]})
        if f"s21_{row['mode']}_db" in figures:
            raise AgreementError(f"{path}: {row['name']} {row['mode']} is listed twice")
        mode = row["mode"]
        figures.update({f"s21_{mode}_db": row["s21_db"], f"mu_min_{mode}": row["mu_min"],
                        f"mu_min_{mode}_ghz": row["mu_min_ghz"], f"mu_wide_min_{mode}": row["mu_wide_min"],
                        f"mu_wide_min_{mode}_ghz": row["mu_wide_ghz"]})
    for name, figures in result.items():
        missing = [mode for mode in halfmodel.MODES if f"s21_{mode}_db" not in figures]
        if missing:
            raise AgreementError(f"{path}: {name} has no {' or '.join(missing)} mode row")
    return result


def allowance_words(allowance=None):
    allowance = MU_ALLOWANCE if allowance is None else allowance
    if isinstance(allowance, dict):
        return ", ".join(f"{name} +{value:g}" for name, value in allowance.items())
    return f"+{allowance:g}"


def screen_result(name, model, ngspice, limits, allowance=MU_ALLOWANCE):
    """Verdicts and differences of one candidate, model against ngspice."""
    result = {"name": name, "ngspice": verdict(ngspice, limits), "plain": verdict(model, limits),
              "allowance": verdict(model, limits, allowance)}
    for mode in halfmodel.MODES:
        result[f"s21_{mode}_error"] = model[f"s21_{mode}_db"] - ngspice[f"s21_{mode}_db"]
        for row in MU_ROWS:
            result[f"{row}_{mode}_error"] = model[f"{row}_{mode}"] - ngspice[f"{row}_{mode}"]
    result["agrees"] = result["plain"].passes == result["ngspice"].passes
    result["dangerous"] = result["allowance"].passes and not result["ngspice"].passes
    result["model"], result["figures"] = model, ngspice
    return result


def screen_compare(cases, measured, limits, allowance=MU_ALLOWANCE, base=None, folder=tables.FOLDER,
                   corner=SCREEN_CORNER):
    names = [candidate.name for _, candidate, _ in cases]
    extra = sorted(set(measured) - set(names))
    missing = [name for name in names if name not in measured]
    if missing or extra:
        raise AgreementError(f"the ngspice table lacks {', '.join(missing) or 'nothing'} and holds "
                             f"{', '.join(extra) or 'nothing'} beyond the case file")
    for _, candidate, _ in cases:
        place = measured[candidate.name]["cn_place"]
        if place != candidate.c_n_place:
            raise AgreementError(f"{candidate.name} ran with C_N place {place}, the case file says "
                                 f"{candidate.c_n_place}")

    # The batched evaluator gives the scalar model's figures (tests/test_screenmodel.py). The
    # ngspice tables were run on candidates of the first driver, so that is the default base.
    base = design_module.first_driver() if base is None else base
    candidates = [candidate for _, candidate, _ in cases]
    figures = screenmodel.evaluate(candidates, corner, folder=folder, base=base)
    return [screen_result(candidate.name, screenmodel.row(figures, index), measured[candidate.name], limits,
                          allowance) for index, candidate in enumerate(candidates)]


def screen_figure(results):
    """Agreement of the plain verdict, the dangerous count and the error distributions."""
    if not results:
        raise AgreementError("no candidates to compare")
    figure = {"count": len(results), "agree": sum(r["agrees"] for r in results),
              "dangerous": [r["name"] for r in results if r["dangerous"]],
              "disagree": [r["name"] for r in results if not r["agrees"]]}
    figure["fraction"] = figure["agree"] / figure["count"]
    for quantity in ("s21", *MU_ROWS):
        key = "s21_{mode}_error" if quantity == "s21" else f"{quantity}_{{mode}}_error"
        errors = [r[key.format(mode=mode)] for r in results for mode in halfmodel.MODES]
        figure[f"{quantity}_low"], figure[f"{quantity}_high"] = min(errors), max(errors)
        sizes = [abs(error) for error in errors]
        figure[f"{quantity}_max"], figure[f"{quantity}_median"] = max(sizes), statistics.median(sizes)
    return figure


def word(verdict):
    return "pass" if verdict.passes else "fail"


def screen_table(results):
    header = ["Candidate", "S21 high dB", "S21 low dB", "worst row of ngspice", "mu ngspice / model",
              "ngspice", "model", "model with allowance"]
    rows = []
    for r in results:
        measured, model = r["ngspice"], r["plain"]
        name = f"{measured.row}_{measured.mode}"
        rows.append([r["name"],
                     f"{r['figures']['s21_high_db']:.2f} / {r['model']['s21_high_db']:.2f}",
                     f"{r['figures']['s21_low_db']:.2f} / {r['model']['s21_low_db']:.2f}",
                     name, f"{r['figures'][name]:.3f} / {r['model'][name]:.3f}",
                     word(measured), word(model), word(r["allowance"])])
    return rst.grid_table(header, rows)


def figure_lines(figure, limits, corner=SCREEN_CORNER):
    rows = ", ".join(f"{row}_{mode} >= {limit:g}" for (row, mode), limit in limits.items())
    lines = [f"verdicts on {rows}, at {corner}, model against signoff sim",
             f"plain verdict agrees on {figure['agree']} of {figure['count']} candidates ({figure['fraction']:.1%})",
             f"allowance verdict ({allowance_words()}) passes where ngspice fails: {len(figure['dangerous'])}"
             + (f" ({', '.join(figure['dangerous'])})" if figure["dangerous"] else ""),
             "plain verdict disagrees: " + (", ".join(figure["disagree"]) or "none")]
    for quantity, unit in (("s21", " dB"), ("mu_min", ""), ("mu_wide_min", "")):
        lines.append(f"|model - ngspice| {quantity}: max {figure[f'{quantity}_max']:.4f}{unit}, "
                     f"median {figure[f'{quantity}_median']:.4f}{unit}, signed {figure[f'{quantity}_low']:+.4f} "
                     f"to {figure[f'{quantity}_high']:+.4f}{unit} (both modes)")
    return lines


def screen_runs(cases, root=ROOT, log=print, corner=SCREEN_CORNER):
    """Rows of the ngspice table and of the times table, one signoff sim run a candidate."""
    if not (root / variants.FIRST_NETLIST).is_file():
        raise AgreementError(f"{variants.FIRST_NETLIST} is missing; make first writes it")
    rows, times = [], []
    base = design_module.first_driver()
    for _, candidate, _ in cases:
        config, study = variants.write_candidate(candidate, base, root=root)
        run = variants.simulate(config, corner, root, allow_missed=True)
        times.append({"config": str(config), "corner": corner, "wall_s": f"{run.seconds:.2f}",
                      "missed": " ".join(run.missed)})
        log(f"{config} {corner}: {run.seconds:.2f} s")
        for figures in variants.run_figures(run):
            row = {**figures, "name": candidate.name, "cn_place": study.size.place, "cn_count": study.size.count,
                   "cn_w_um": study.size.w_um, "cn_l_um": study.size.l_um}
            rows.append({column: (f"{row[column]:.8g}" if column in SCREEN_NUMBERS else row[column])
                         for column in SCREEN_COLUMNS})
    return rows, times


def screen_main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    parser = argparse.ArgumentParser(prog="athwartcap screen agreement",
                                     description="The screen's mu verdicts against signoff sim on a fixed "
                                                 "list of candidates.")
    parser.add_argument("--cases", type=Path, default=CASES)
    parser.add_argument("--corner", choices=SCREEN_CORNERS, default=SCREEN_CORNER)
    parser.add_argument("--table", type=Path, help="ngspice figures of every candidate (default by corner)")
    parser.add_argument("--times", type=Path, help="wall times of the runs (default by corner)")
    parser.add_argument("--write-cases", action="store_true", help="write the case file and stop")
    parser.add_argument("--run", action="store_true",
                        help="run signoff sim on every candidate and write the table and the times first")
    options = parser.parse_args(argv)
    corner = options.corner
    options.table = options.table or screen_table_path(corner)
    options.times = options.times or screen_times_path(corner)
    command = " ".join(["python3 -m athwartcap.agreement --screen", *argv])
    outputs = [options.cases] if options.write_cases else [options.table, options.times] if options.run else []
    try:
        for path in outputs:
            files.check_output(path, AgreementError)
        if options.write_cases:
            write_cases(options.cases, command)
            print(f"wrote {options.cases}")
            return 0
        cases = read_cases(options.cases)
        limits = mu_limits()
        if options.run:
            start = time.monotonic()
            rows, times = screen_runs(cases, corner=corner)
            total = time.monotonic() - start
            source = variants.commit(ROOT, (options.table, options.times))
            variants.write_table(options.table, rows, SCREEN_COLUMNS, [
                f"Generated by {command} on commit {source}, do not edit.",
                f"signoff sim CONFIG sparam --schematic --corner {corner} --samples 0 on the study "
                f"netlist of each candidate of {options.cases.name}."])
            variants.write_table(options.times, times, (*variants.TIME_COLUMNS, "missed"), [
                f"Generated by {command} on commit {source}, do not edit.",
                f"Wall seconds of each signoff sim run, one ngspice thread, and the rows it reported "
                f"missed on the schematic; {total:.1f} s for all {len(cases)} with the netlists written."])
            print(f"wrote {options.table} and {options.times}")
        start = time.monotonic()
        results = screen_compare(cases, read_screen(options.table), limits, corner=corner)
        model_seconds = time.monotonic() - start
        figure = screen_figure(results)
    except (AgreementError, *screen.ERRORS) as error:
        print(f"screen agreement: error: {error}", file=sys.stderr)
        return 1
    print(screen_table(results))
    print()
    print("\n".join(figure_lines(figure, limits, corner)))
    try:
        runs = [row["wall_s"] for row in variants.read_times(options.times)]
    except variants.VariantError as error:
        print(f"screen agreement: error: {error}", file=sys.stderr)
        return 1
    print(f"signoff sim: {sum(runs):.1f} s over {len(runs)} runs (median {statistics.median(runs):.2f} s); "
          f"model: {model_seconds:.1f} s for {len(results)} candidates")

    # The allowance exists to keep such candidates out, so one of them fails the command.
    if figure["dangerous"]:
        print(f"screen agreement: error: {len(figure['dangerous'])} candidate(s) pass the allowance verdict "
              f"and fail in ngspice", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    arguments = sys.argv[1:]
    if arguments[:1] == ["--screen"]:
        sys.exit(screen_main(arguments[1:]))
    sys.exit(main(arguments))
