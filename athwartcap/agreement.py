import argparse
import statistics
import sys
import time
from pathlib import Path

from athwartcap import design as design_module
from athwartcap import halfmodel, passives, tables, variants
from athwartcap.halfmodel import Variant

ROOT = design_module.ROOT
REPORT = ROOT / "doc" / "sizing_report.rst"
BEGIN = ".. second simulation table, written by athwartcap model compare --write-report"
END = ".. end of second simulation table"

# Bounds of the model against ngspice. 3 dB is half of a factor of 2 in voltage gain, and a
# frequency ratio of 3 keeps a mu minimum within its decade.
S21_BOUND_DB = 3.0
MU_BOUND = 0.15
FREQUENCY_RATIO = 3.0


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
        })
    return results


def misses(result):
    """The bounds that one comparison breaks, as words."""
    found = []
    if abs(result["s21_model"] - result["s21_ngspice"]) > S21_BOUND_DB:
        found.append("S21")
    for prefix, value in (("mu", "mu"), ("wide", "wide")):
        if abs(result[f"{value}_model"] - result[f"{value}_ngspice"]) > MU_BOUND:
            found.append(f"{prefix} minimum")
        ratio = result[f"{'ghz' if prefix == 'mu' else 'wide_ghz'}_model"] / \
            result[f"{'ghz' if prefix == 'mu' else 'wide_ghz'}_ngspice"]
        if not 1 / FREQUENCY_RATIO <= ratio <= FREQUENCY_RATIO:
            found.append(f"{prefix} frequency")
    return found


def benchmark(design, folder=tables.FOLDER, times_path=variants.ROOT / variants.TIMES, repeats=5):
    """Seconds of one model evaluation (one corner, both modes) and of one ngspice sparam run."""
    halfmodel.design_figures(design, "tt", Variant(), folder)
    seconds = []
    for _ in range(repeats):
        start = time.perf_counter()
        halfmodel.design_figures(design, "tt", Variant(), folder)
        seconds.append(time.perf_counter() - start)
    runs = [row["wall_s"] for row in variants.read_times(times_path)]
    return statistics.median(seconds), statistics.median(runs)


def table(results):
    lines = ["+------------+---------+------+-----------------+-----------------+-------------------+",
             "| Variant    | Corner  | Mode | S21 dB          | mu min          | at GHz            |",
             "|            |         |      | ngspice / model | ngspice / model | ngspice / model   |",
             "+============+=========+======+=================+=================+===================+"]
    for result in results:
        cells = [result["variant"], result["corner"], result["mode"],
                 f"{result['s21_ngspice']:.2f} / {result['s21_model']:.2f}",
                 f"{result['mu_ngspice']:.3f} / {result['mu_model']:.3f}",
                 f"{result['ghz_ngspice']:.2f} / {result['ghz_model']:.2f}"]
        widths = [12, 9, 6, 17, 17, 19]
        lines.append("|" + "|".join(f" {cell:<{width - 1}}" for cell, width in zip(cells, widths)) + "|")
        lines.append("+" + "+".join("-" * width for width in widths) + "+")
    return "\n".join(lines)


def wide_table(results):
    lines = ["+------------+---------+------+------------------------+---------------------+",
             "| Variant    | Corner  | Mode | mu min from 100 kHz    | at MHz              |",
             "|            |         |      | ngspice / model        | ngspice / model     |",
             "+============+=========+======+========================+=====================+"]
    for result in results:
        cells = [result["variant"], result["corner"], result["mode"],
                 f"{result['wide_ngspice']:.4f} / {result['wide_model']:.4f}",
                 f"{result['wide_ghz_ngspice'] * 1e3:.4g} / {result['wide_ghz_model'] * 1e3:.4g}"]
        widths = [12, 9, 6, 24, 21]
        lines.append("|" + "|".join(f" {cell:<{width - 1}}" for cell, width in zip(cells, widths)) + "|")
        lines.append("+" + "+".join("-" * width for width in widths) + "+")
    return "\n".join(lines)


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
    header = ["Variant", "Corner", "Mode", "Half", "Core", "Full", "Degree / states", "Origin roots"]
    widths = [max(len(str(cell)) for cell in column) + 2 for column in zip(header, *rows)]
    rule = "+" + "+".join("-" * width for width in widths) + "+"

    def line(cells):
        return "|" + "|".join(f" {cell:<{width - 1}}" for cell, width in zip(cells, widths)) + "|"
    lines = [rule, line(header), rule.replace("-", "=")]
    for row in rows:
        lines += [line(row), rule]
    return "\n".join(lines)


def replace_block(document, text):
    if document.count(BEGIN) != 1 or document.count(END) != 1:
        raise AgreementError(f"the report must hold exactly one '{BEGIN}' and one '{END}' line")
    head, rest = document.split(BEGIN, 1)
    _, tail = rest.split(END, 1)
    return head + BEGIN + "\n\n" + text + "\n\n" + END + tail


def main(argv=None):
    parser = argparse.ArgumentParser(prog="athwartcap model compare",
                                     description="The half-circuit model against the second simulation table.")
    parser.add_argument("--table", type=Path, default=variants.ROOT / variants.TABLE)
    parser.add_argument("--write-report", action="store_true", help=f"write the tables into {REPORT}")
    options = parser.parse_args(argv)
    try:
        design = design_module.load()
        results = compare(variants.read_results(options.table), design)
        model_seconds, run_seconds = benchmark(design)
    except (AgreementError, variants.VariantError, tables.TableError, design_module.DesignError,
            halfmodel.ModelError) as error:
        print(f"model compare: error: {error}", file=sys.stderr)
        return 1
    text = "\n\n".join([table(results), wide_table(results), verdict_table(verdicts(design))])
    print(text)
    listed = [f"{r['variant']} {r['corner']} {r['mode']}: {', '.join(misses(r))}" for r in results if misses(r)]
    print("\nbeyond the bounds: " + ("; ".join(listed) if listed else "none"))
    print(f"one model evaluation (tt, both modes, differential and common mode, Routh-Hurwitz): "
          f"{model_seconds:.3f} s; one signoff sim sparam run: {run_seconds:.2f} s (median of "
          f"{options.table.name.replace('.csv', '_times.csv')}); ratio {run_seconds / model_seconds:.1f}")
    if options.write_report:
        benchmark_line = (f"One model evaluation took {model_seconds:.3f} s and one ngspice sparam run "
                          f"{run_seconds:.2f} s, a ratio of {run_seconds / model_seconds:.1f}.")
        REPORT.write_text(replace_block(REPORT.read_text(), text + "\n\n" + benchmark_line))
    return 0
