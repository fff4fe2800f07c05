import argparse
import csv
import hashlib
import json
import math
import re
import subprocess
import sys
from pathlib import Path

from athwartcap import corners as corners_module

ROOT = Path(__file__).resolve().parent.parent
LIMITS = ROOT / "signoff" / "cascode_driver.limits.toml"
RUN = ROOT / "build" / "signoff" / "cascode_driver"
DATASHEET = ROOT / "doc" / "cascode_driver.rst"
CONFIG = "signoff/cascode_driver.toml"
BEGIN = ".. results table, written by python3 -m athwartcap.datasheet"
END = ".. end of results table"
FIGURE_LINE = re.compile(r"^([a-z][a-z0-9_]*) = (\S+)\s*$")
LOGS = ("run.log", "post.log")
MATCH = 1e-6  # values.csv and the logs print 8 significant digits

# figures that no row judges, shown after the row they belong to
COMPANIONS = {"s21_high_db": "sparam.s21_low_db", "idd_high_ma": "supply.idd_low_ma"}


class DatasheetError(ValueError):
    pass


# INPUTS

def read_limits(path=LIMITS):
    try:
        limits = corners_module.load(path)
    except corners_module.CornerError as error:
        raise DatasheetError(str(error)) from None
    corners = [corner["name"] for corner in limits.get("corner", [])]
    rows = limits.get("spec", [])
    if not corners or not rows:
        raise DatasheetError(f"{path} holds no corners or no rows")
    return corners, rows


def read_report(run):
    path = Path(run) / "report.json"
    try:
        report = json.loads(path.read_text())
    except FileNotFoundError:
        raise DatasheetError(f"missing report {path}") from None
    except json.JSONDecodeError as error:
        raise DatasheetError(f"{path} is not JSON: {error}") from None
    if not isinstance(report, dict) or "verdict" not in report or "spec" not in report.get("checks", {}):
        raise DatasheetError(f"{path} has no verdict or no spec check")
    return report


def read_values(run):
    path = Path(run) / "spec" / "values.csv"
    try:
        text = path.read_text()
    except FileNotFoundError:
        raise DatasheetError(f"missing table {path}") from None
    lines = list(csv.reader(text.splitlines()))
    if not lines or lines[0][:3] != ["row", "where", "value"]:
        raise DatasheetError(f"{path} does not start with row,where,value")
    values = {}
    for number, line in enumerate(lines[1:], start=2):
        if len(line) != len(lines[0]):
            raise DatasheetError(f"{path} line {number} has {len(line)} fields, expected {len(lines[0])}")
        try:
            value = float(line[2])
        except ValueError:
            raise DatasheetError(f"{path} line {number}: '{line[2]}' is not a number") from None
        if not math.isfinite(value):
            raise DatasheetError(f"{path} line {number}: {line[0]} at {line[1]} is {value}")
        values[(line[0], line[1])] = value
    return values


def read_figures(folder):
    """Every 'name = number' line that a bench run printed."""
    folder = Path(folder)
    if not folder.is_dir():
        raise DatasheetError(f"missing run folder {folder}")
    figures = {}
    for name in LOGS:
        path = folder / name
        if not path.is_file():
            continue
        for number, line in enumerate(path.read_text().splitlines(), start=1):
            match = FIGURE_LINE.match(line)
            if not match:
                continue
            try:
                value = float(match.group(2))
            except ValueError:
                raise DatasheetError(f"{path} line {number}: '{match.group(2)}' is not a number") from None
            if not math.isfinite(value):
                raise DatasheetError(f"{path} line {number}: {match.group(1)} is {value}")
            figures[match.group(1)] = value
    if not figures:
        raise DatasheetError(f"{folder} holds no figures in {' or '.join(LOGS)}")
    return figures


# TABLE

class Results:
    def __init__(self, run, limits=LIMITS):
        self.run = Path(run)
        self.report = read_report(run)
        self.values = read_values(run)
        self.corners, self.rows = read_limits(limits)
        self._folders = {}

    def figure(self, figure, where):
        bench, name = figure.split(".", 1)
        key = (bench, where)
        if key not in self._folders:
            self._folders[key] = read_figures(self.run / "spec" / bench / where.replace(" ", "_"))
        figures = self._folders[key]
        if name not in figures:
            raise DatasheetError(f"{bench} at {where} printed no {name}")
        return figures[name]

    def samples(self, row):
        count = row.get("samples", 0)
        return [f"{self.corners[0]} sample {index}" for index in range(1, count + 1)]

    def check_row(self, row):
        """values.csv must hold the row at every sample, or every corner of an unsampled row,
        each value must be what its bench printed, and the report's worst must be the worst of
        them."""
        name = row["name"]
        places = self.samples(row) or self.corners
        if not any((name, where) in self.values for where in places):
            raise DatasheetError(f"row {name} is missing from values.csv")
        missing = [where for where in places if (name, where) not in self.values]
        if missing:
            raise DatasheetError(f"row {name} is missing from values.csv at {', '.join(missing)}")
        found = [self.values[(name, where)] for where in places]
        for where, value in zip(places, found):
            printed = self.figure(row["figure"], where)
            if not close(printed, value):
                raise DatasheetError(f"row {name} at {where}: values.csv holds {value}, "
                                     f"the bench printed {printed}")
        worst = min(found) if "min" in row else max(found)
        reported = self.report.get("figures", {}).get(f"spec.{name}")
        if not isinstance(reported, (int, float)) or not close(reported, worst):
            raise DatasheetError(f"row {name}: the report's worst is {reported}, values.csv gives {worst}")

    def line(self, figure, row=None):
        """Cells of the corner columns and of the sample column. A row with samples is judged on
        its samples alone, so its corner cells stay empty."""
        if row is not None and row.get("samples"):
            sampled = [self.figure(figure, where) for where in self.samples(row)]
            return [""] * len(self.corners), f"{min(sampled):.3f} to {max(sampled):.3f}"
        return [f"{self.figure(figure, corner):.3f}" for corner in self.corners], ""


def close(first, second):
    return abs(first - second) <= MATCH * max(abs(second), 1e-12)


def limit_text(row):
    unit = f" {row['unit']}" if row.get("unit") else ""
    parts = []
    if "min" in row:
        parts.append(f"at least {row['min']:g}{unit}")
    if "max" in row:
        parts.append(f"at most {row['max']:g}{unit}")
    text = ", ".join(parts)
    return text + " (stretch)" if row.get("stretch") else text


def table(results, commit):
    sample_count = max(row.get("samples", 0) for row in results.rows)
    header = ["Figure", "Limit"] + results.corners + ([f"{results.corners[0]}, {sample_count} samples"]
                                                      if sample_count else [])
    body = []
    for row in results.rows:
        results.check_row(row)
        cells, spread = results.line(row["figure"], row)
        body.append([row["name"], limit_text(row)] + cells + ([spread] if sample_count else []))
        companion = COMPANIONS.get(row["name"])
        if companion:
            cells, _ = results.line(companion)
            body.append([companion.split(".", 1)[1], ""] + cells + ([""] if sample_count else []))

    lines = [BEGIN,
             "",
             f"Written by ``python3 -m athwartcap.datasheet`` from ``signoff run {CONFIG}`` at "
             f"commit {commit} (verdict {results.report['verdict']}).",
             "",
             ".. list-table::",
             "   :header-rows: 1",
             ""]
    for cells in [header] + body:
        lines.append(f"   * - {cells[0]}")
        lines += [f"     - {cell}".rstrip() for cell in cells[1:]]
    lines += ["", END]
    return "\n".join(lines) + "\n"


def replace_table(document, text):
    start = document.find(BEGIN)
    end = document.find(END)
    if start < 0 or end < start:
        raise DatasheetError(f"the datasheet has no block from '{BEGIN}' to '{END}'")
    return document[:start] + text + document[end + len(END) + 1:]


def git(project, *arguments):
    try:
        done = subprocess.run(["git", *arguments], cwd=project, capture_output=True, text=True, check=True)
    except (subprocess.CalledProcessError, FileNotFoundError):
        raise DatasheetError(f"git {' '.join(arguments)} failed in {project}; give --commit") from None
    return done.stdout.strip()


def run_commit(run):
    """HEAD of the run's project, when its tree outside doc/ is clean and every input that the
    report hashed is unchanged."""
    project = Path(run).resolve().parents[2]
    if git(project, "status", "--porcelain", "--untracked-files=no", "--", ".", ":(exclude)doc"):
        raise DatasheetError(f"{project} has uncommitted changes, so HEAD does not name the run; give --commit")
    for name, digest in read_report(run).get("inputs", {}).items():
        path = project / name
        if not path.is_file():
            raise DatasheetError(f"input {name} of the run is missing from {project}; give --commit")
        if hashlib.sha256(path.read_bytes()).hexdigest() != digest:
            raise DatasheetError(f"input {name} changed since the run; give --commit")
    return git(project, "rev-parse", "--short", "HEAD")


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m athwartcap.datasheet")
    parser.add_argument("--run", default=str(RUN), help="the sign-off run folder")
    parser.add_argument("--commit", help="commit of the run (default: HEAD of the run's project)")
    parser.add_argument("--datasheet", default=str(DATASHEET))
    parser.add_argument("--print", action="store_true", help="print the table, write nothing")
    arguments = parser.parse_args(argv)
    try:
        commit = arguments.commit or run_commit(arguments.run)
        text = table(Results(arguments.run), commit)
        if arguments.print:
            print(text, end="")
            return 0
        path = Path(arguments.datasheet)
        path.write_text(replace_table(path.read_text(), text))
    except DatasheetError as error:
        print(f"datasheet: error: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
