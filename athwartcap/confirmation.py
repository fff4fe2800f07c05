import argparse
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

from athwartcap import datasheet, files, variants
from athwartcap import design as design_module

ROOT = design_module.ROOT
COMMAND = "python3 -m athwartcap.confirmation"
TABLE = Path("tests/cases/confirmation_form.csv")
SIGNOFF_RUN = ROOT / "tests" / "fixtures" / "signoff_run"
SIGNOFF_COMMIT = "a8cb0f7"

# FORMS
# name: (device form, lumped wiring)
FORMS = {"schematic": ("schematic", False), "extracted": ("extracted", False),
         "extracted_wiring": ("extracted", True)}
CORNERS = variants.CORNERS
BENCHES = (variants.BENCH, variants.SUPPLY_BENCH)
SPARAM_FIGURES = ("s21_high_db", "s21_low_db", "gain_spread_db", "mu_min_high", "mu_min_high_ghz", "mu_min_low",
                  "mu_min_low_ghz", "mu_wide_min_high", "mu_wide_min_high_ghz", "mu_wide_min_low",
                  "mu_wide_min_low_ghz")
SUPPLY_FIGURES = ("idd_high_ma", "idd_low_ma")
FIGURES = SPARAM_FIGURES + SUPPLY_FIGURES
COLUMNS = ("form", "corner") + FIGURES
COMPARED = ("s21_high_db", "s21_low_db", "mu_min_high", "mu_min_low", "mu_wide_min_high", "mu_wide_min_low",
            "idd_high_ma", "idd_low_ma")


class ConfirmationError(ValueError):
    pass


# STUDIES
# Each form and corner has its own study folder, because signoff sim clears the run folder of a
# configuration at every run and the corners run side by side.

def label(form, corner):
    return f"form-{form}-{corner}"


def write_studies(design, forms=tuple(FORMS), corners=CORNERS, root=ROOT):
    configs = {}
    for form in forms:
        device_form, wiring = FORMS[form]
        devices = variants.study_devices(design, form=device_form, wiring=wiring)
        for corner in corners:
            configs[form, corner] = variants.write_study(label(form, corner), design, devices, root)
    return configs


# RUNS

def sparam_figures(run):
    """Figures of one sparam run from its sweep files, checked against what signoff sim printed."""
    modes = {row["mode"]: row for row in variants.run_figures(run)}
    figures = {}
    for mode, row in modes.items():
        figures[f"s21_{mode}_db"] = row["s21_db"]
        figures[f"mu_min_{mode}"] = row["mu_min"]
        figures[f"mu_min_{mode}_ghz"] = row["mu_min_ghz"]
        figures[f"mu_wide_min_{mode}"] = row["mu_wide_min"]
        figures[f"mu_wide_min_{mode}_ghz"] = row["mu_wide_ghz"]
    figures["gain_spread_db"] = figures["s21_high_db"] - figures["s21_low_db"]
    printed = run.printed.get("gain_spread_db")
    if printed is None or not variants.agrees(figures["gain_spread_db"], printed):
        raise ConfirmationError(f"{run.config} at {run.corner}: gain spread {figures['gain_spread_db']:.8g} from "
                                f"the sweep files, {printed} as printed")
    return figures


def one_run(config, corner, bench, root):
    run = variants.simulate(config, corner, root, allow_missed=True, bench=bench)
    figures = sparam_figures(run) if bench == variants.BENCH else variants.supply_figures(run)
    return run, figures


def runs(configs, jobs=4, root=ROOT, log=print):
    """Rows of the table, one per form and corner, after a sparam and a supply run of each."""
    tasks = [(form, corner, bench) for (form, corner) in configs for bench in BENCHES]
    with ThreadPoolExecutor(max_workers=jobs) as pool:
        futures = {task: pool.submit(one_run, configs[task[:2]], task[1], task[2], root) for task in tasks}
        results = {}
        for task, future in futures.items():
            run, figures = future.result()
            log(f"{run.config} {task[2]} {task[1]}: {run.seconds:.2f} s")
            results[task] = figures

    rows = []
    for form, corner in configs:
        figures = {**results[form, corner, variants.BENCH], **results[form, corner, variants.SUPPLY_BENCH]}
        row = {"form": form, "corner": corner}
        for name in FIGURES:
            digits = 11 if name in SUPPLY_FIGURES else 8
            row[name] = f"{figures[name]:.{digits}g}"
        rows.append(row)
    return rows


# TABLE

def read(path=ROOT / TABLE):
    """Rows of the committed table by (form, corner), every form at every corner exactly once."""
    variants.table_commit(path)
    rows = variants.read_table(path, ("form", "corner"), FIGURES)
    result = {}
    for row in rows:
        key = (row.pop("form"), row.pop("corner"))
        if key[0] not in FORMS or key[1] not in CORNERS:
            raise ConfirmationError(f"{path}: unknown form or corner {key[0]}, {key[1]}")
        if key in result:
            raise ConfirmationError(f"{path}: {key[0]} at {key[1]} is listed twice")
        result[key] = row
    missing = [f"{form} at {corner}" for form in FORMS for corner in CORNERS if (form, corner) not in result]
    if missing:
        raise ConfirmationError(f"{path} has no row for {', '.join(missing)}")
    return result


def signoff_figures(corner, run=SIGNOFF_RUN):
    """Figures that the sign-off run of the fixture printed at one corner."""
    figures = {}
    for bench in BENCHES:
        try:
            figures.update(datasheet.read_figures(Path(run) / "spec" / bench / corner))
        except datasheet.DatasheetError as error:
            raise ConfirmationError(str(error)) from None
    missing = [name for name in COMPARED if name not in figures]
    if missing:
        raise ConfirmationError(f"the sign-off run at {corner} printed no {', '.join(missing)}")
    return figures


def report(rows, form="extracted_wiring"):
    """Lines of the gap between one form and the sign-off run, figure by figure and corner."""
    lines = [f"{form} less the sign-off run of {SIGNOFF_COMMIT} (layout netlist)",
             "corner " + " ".join(COMPARED)]
    for corner in CORNERS:
        signoff = signoff_figures(corner)
        gaps = [rows[form, corner][name] - signoff[name] for name in COMPARED]
        lines.append(f"{corner} " + " ".join(f"{gap:+.4f}" for gap in gaps))
    return lines


# COMMAND LINE

def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    parser = argparse.ArgumentParser(prog=COMMAND, description="The first driver in the schematic form, the "
                                     "extracted device form and the extracted form with the lumped wiring, "
                                     "through signoff sim sparam and supply.")
    parser.add_argument("--write", metavar="CSV", type=Path, help="run every form and corner and write the table")
    parser.add_argument("--jobs", type=int, default=4, help="signoff sim runs side by side")
    parser.add_argument("--table", type=Path, default=ROOT / TABLE, help="table that --report reads")
    parser.add_argument("--report", action="store_true", help="print the gap of each form to the sign-off run")
    options = parser.parse_args(argv)
    if options.jobs < 1:
        parser.error("--jobs must be at least 1")
    command = " ".join([COMMAND, *argv])
    try:
        if options.write is not None:
            files.check_output(options.write, ConfirmationError)
            source = variants.commit(ROOT, (options.write,), clean=True)
            design = design_module.first_driver()
            rows = runs(write_studies(design), options.jobs)
            variants.write_table(options.write, rows, COLUMNS, [
                f"Generated by {command} on commit {source}, do not edit.",
                "signoff sim CONFIG sparam and supply --schematic --corner CORNER --samples 0 on the first driver "
                "(tests/cases/first_layout.json) in each form.",
                "schematic is devices() as drawn, extracted one instance a finger with pre_layout = 0, and "
                "extracted_wiring adds the lumped wiring of tests/cases/backannotation.csv."])
            print(f"wrote {options.write}")
        if options.report:
            rows = read(options.table)
            for form in FORMS:
                print("\n".join(report(rows, form)))
    except (ConfirmationError, variants.VariantError, design_module.DesignError) as error:
        print(f"confirmation: error: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
