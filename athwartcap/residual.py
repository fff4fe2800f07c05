import argparse
import csv
import io
import math
import subprocess
import sys
from pathlib import Path

from athwartcap import corners as corners_module
from athwartcap import design as design_module
from athwartcap import files, halfmodel, tables

ROOT = Path(__file__).resolve().parent.parent
RUN = ROOT / "tests" / "fixtures" / "signoff_run"
TABLE = ROOT / "tests" / "cases" / "model_residual.csv"
COMMAND = "python3 -m athwartcap.residual"
CORNERS = ("tt", "ss_hot", "ff_cold")

# FIGURES
# Model figure of each sign-off row, its sense (the side on which the row passes) and the step to
# which an allowance is rounded up.
ROWS = {
    "mu_min_high": ("min", 0.01), "mu_min_low": ("min", 0.01),
    "mu_wide_min_high": ("min", 0.01), "mu_wide_min_low": ("min", 0.01),
    "s21_high_db": ("min", 0.01), "gain_spread_db": ("max", 0.01),
    "idd_high_ma": ("max", 0.1), "idd_ratio": ("max", 0.001),
}
FORMS = {
    "schematic": halfmodel.Variant(),
    "extracted": halfmodel.Variant(form="extracted", wiring=True),
}
COLUMNS = ("form", "row", "corner", "model", "signoff", "residual", "optimistic")


class ResidualError(ValueError):
    pass


# SIGN-OFF FIGURES

def signoff_values(run=RUN, corners=CORNERS):
    """Figures of the layout netlist per (row, corner) from a sign-off run's spec/values.csv."""
    path = Path(run) / "spec" / "values.csv"
    text = files.read_text(path, ResidualError)
    reader = csv.DictReader(io.StringIO(text))
    if reader.fieldnames is None or not {"row", "where", "value", "netlist"} <= set(reader.fieldnames):
        raise ResidualError(f"{path}: no row, where, value and netlist columns")
    found = {}
    for number, entry in enumerate(reader, start=2):
        if entry["row"] not in ROWS or entry["where"] not in corners or entry["netlist"] != "layout":
            continue
        try:
            value = float(entry["value"])
        except (TypeError, ValueError):
            raise ResidualError(f"{path}: line {number}: unparsed value {entry['value']!r}") from None
        if not math.isfinite(value):
            raise ResidualError(f"{path}: line {number}: value {entry['value']!r} is not finite")
        key = (entry["row"], entry["where"])
        if key in found:
            raise ResidualError(f"{path}: line {number}: {key[0]} at {key[1]} is given twice")
        found[key] = value
    missing = [f"{row} at {corner}" for row in ROWS for corner in corners if (row, corner) not in found]
    if missing:
        raise ResidualError(f"{path}: no layout figure for {', '.join(missing)}")
    return found


# RESIDUAL

def optimistic(row, model, signoff):
    """How far the model sits on the passing side of the sign-off figure, zero when it does not."""
    sense, _ = ROWS[row]
    gap = model - signoff if sense == "min" else signoff - model
    return max(gap, 0.0)


def allowance(row, gaps):
    """The largest optimistic gap over the corners, rounded up to the row's step."""
    _, step = ROWS[row]
    gaps = list(gaps)
    if not gaps:
        raise ResidualError(f"no gap of {row} to take an allowance from")
    worst = max(gaps)
    if not math.isfinite(worst) or worst < 0:
        raise ResidualError(f"{row}: gap {worst!r} is not a finite size")
    return math.ceil(round(worst / step, 9)) * step


def residuals(design, signoff, form="extracted", corners=CORNERS, folder=tables.FOLDER):
    """Rows of (form, row, corner, model, signoff, model less signoff, optimistic gap)."""
    if form not in FORMS:
        raise ResidualError(f"form {form!r} is not one of {', '.join(FORMS)}")
    result = []
    for corner in corners:
        figures = halfmodel.design_figures(design, corner, FORMS[form], folder)
        for row in ROWS:
            model = float(figures[row])
            reference = signoff[(row, corner)]
            result.append((form, row, corner, model, reference, model - reference,
                           optimistic(row, model, reference)))
    return result


def allowances(rows, form="extracted"):
    """Allowance of every row from the residual rows of one form."""
    gaps = {}
    for entry in rows:
        if entry[0] == form:
            gaps.setdefault(entry[1], []).append(entry[6])
    missing = [row for row in ROWS if row not in gaps]
    if missing:
        raise ResidualError(f"the residual of form {form} lacks {', '.join(missing)}")
    return {row: allowance(row, values) for row, values in gaps.items()}


def uncovered(rows, held, form="extracted"):
    """Rows whose optimistic gap at some corner exceeds the allowance the screen holds."""
    result = []
    for entry in rows:
        if entry[0] != form:
            continue
        if entry[1] not in held:
            raise ResidualError(f"the screen holds no allowance for {entry[1]}")
        if entry[6] > held[entry[1]] + 1e-12:
            result.append((entry[1], entry[2], entry[6], held[entry[1]]))
    return result


# TABLE

def write(path, rows, source, command=None, run="tests/fixtures/signoff_run"):
    command = command or f"{COMMAND} --write {path}"
    lines = [f"# Generated by {command} on commit {source}, do not edit.",
             f"# Model figures against the layout figures of {run}; optimistic is how far",
             "# the model sits on the passing side of the sign-off figure."]
    buffer = io.StringIO()
    writer = csv.writer(buffer, lineterminator="\n")
    writer.writerow(COLUMNS)
    for entry in rows:
        writer.writerow([entry[0], entry[1], entry[2]] + [f"{value:.8g}" for value in entry[3:]])
    Path(path).write_text("\n".join(lines) + "\n" + buffer.getvalue())


def read(path=TABLE):
    text = files.read_text(path, ResidualError)
    body = [line for line in text.splitlines() if not line.startswith("#")]
    reader = csv.DictReader(body)
    if reader.fieldnames is None or tuple(reader.fieldnames) != COLUMNS:
        raise ResidualError(f"{path}: columns are {reader.fieldnames}, expected {', '.join(COLUMNS)}")
    rows = []
    for number, entry in enumerate(reader, start=2):
        try:
            values = [float(entry[name]) for name in COLUMNS[3:]]
        except (TypeError, ValueError):
            raise ResidualError(f"{path}: row {number - 1} holds an unparsed value") from None
        if entry["row"] not in ROWS or entry["form"] not in FORMS or not all(map(math.isfinite, values)):
            raise ResidualError(f"{path}: row {number - 1} names an unknown row or form, or a value is not finite")
        rows.append((entry["form"], entry["row"], entry["corner"], *values))
    if not rows:
        raise ResidualError(f"{path}: no rows")
    return rows


def report(rows):
    lines = []
    for form in FORMS:
        for row in ROWS:
            found = [entry for entry in rows if entry[0] == form and entry[1] == row]
            if not found:
                continue
            cells = ", ".join(f"{entry[2]} {entry[3]:.4g} against {entry[4]:.4g} ({entry[5]:+.3g})" for entry in found)
            lines.append(f"{form} {row}: {cells}")
    held = allowances(rows)
    lines.append("allowances: " + ", ".join(f"{row} {value:g}" for row, value in held.items()))
    return "\n".join(lines)


def main(argv=None):
    parser = argparse.ArgumentParser(prog=COMMAND, description="Residual of the half-circuit model against "
                                     "the layout figures of a sign-off run, at three corners.")
    parser.add_argument("--run", default=str(RUN), help="sign-off run folder holding spec/values.csv")
    parser.add_argument("--design", default=str(design_module.FIRST_DRIVER),
                        help="design file of the layout of the run (default the first driver, the fixture's)")
    parser.add_argument("--write", help="residual table to write")
    options = parser.parse_args(argv)
    try:
        signoff = signoff_values(options.run)
        design = design_module.load(options.design)
        rows = [entry for form in FORMS for entry in residuals(design, signoff, form)]
        print(report(rows))
        if options.write:
            source = subprocess.run(["git", "rev-parse", "--short", "HEAD"], cwd=ROOT, capture_output=True,
                                    text=True).stdout.strip() or "unknown"
            write(options.write, rows, source)
    except (ResidualError, corners_module.CornerError, tables.TableError, halfmodel.ModelError,
            design_module.DesignError) as error:
        print(f"residual: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
