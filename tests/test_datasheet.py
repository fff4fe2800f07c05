import hashlib
import json
import shutil
import subprocess
from pathlib import Path

import pytest

from athwartcap import datasheet
from athwartcap.datasheet import DatasheetError

ROOT = Path(__file__).resolve().parent.parent
FIXTURE = ROOT / "tests" / "fixtures" / "signoff_run"
DRIVER_RUN = ROOT / "tests" / "fixtures" / "signoff_run_driver"


def copy(tmp_path):
    return Path(shutil.copytree(FIXTURE, tmp_path / "run"))


def rows_of(text):
    """Figure name -> its cells, from the generated list-table."""
    rows, current = {}, None
    for line in text.splitlines():
        if line.startswith("   * - "):
            current = line[7:]
            rows[current] = []
        elif line.startswith("     -") and current is not None:
            rows[current].append(line[7:])
    return rows


# REAL RUN

def test_real_run_against_its_own_table():
    text = datasheet.table(datasheet.Results(FIXTURE), "a8cb0f7")
    rows = rows_of(text)
    # spec/table.md of the run, read by hand: mu_min_high_mismatch worst 1.1323 at tt sample 8,
    # greatest 1.1353; s21_high_db_mismatch 10.861 to 10.998; idd_high_ma_mismatch 41.447 to 43.124
    assert rows["mu_min_high_mismatch"] == ["at least 1.05", "", "", "", "1.132 to 1.135"]
    assert rows["s21_high_db_mismatch"][-1] == "10.861 to 10.998"
    assert rows["idd_high_ma_mismatch"][-1] == "41.447 to 43.124"
    # the rows without samples at every corner: tt, ss_hot, ff_cold, and no sample cell
    assert rows["mu_min_high"] == ["at least 1.05", "1.135", "1.185", "1.081", ""]
    assert rows["s21_high_db"][1:] == ["10.912", "9.387", "12.520", ""]
    assert rows["idd_high_ma"][1:4] == ["42.078", "40.846", "43.723"]
    assert rows["mu_wide_min_high"][1:4] == ["1.105", "1.156", "1.052"]
    assert rows["ocp1db_high_dbm"][0] == "at least 8 dBm"
    assert rows["s11_high_db"][0] == "at most -10 dB (stretch)"
    assert rows["s21_low_db"][1:4] == ["9.578", "8.071", "11.177"]
    assert "at commit a8cb0f7 (verdict OPEN)" in text


def test_replaces_only_the_marked_block(tmp_path):
    document = f"Title\n=====\n\nbefore\n\n{datasheet.BEGIN}\nstale text\n{datasheet.END}\n\nafter\n"
    path = tmp_path / "sheet.rst"
    path.write_text(document)
    assert datasheet.main(["--run", str(FIXTURE), "--commit", "a8cb0f7", "--datasheet", str(path)]) == 0
    written = path.read_text()
    assert written.startswith("Title\n=====\n\nbefore\n\n" + datasheet.BEGIN)
    assert written.endswith(datasheet.END + "\n\nafter\n")
    assert "stale text" not in written
    assert "1.132 to 1.135" in written


def test_committed_datasheet_holds_the_driver_run_table():
    text = datasheet.table(datasheet.Results(DRIVER_RUN), "adc6fad")
    assert text in (ROOT / "doc" / "cascode_driver.rst").read_text()


# SAMPLES IN BOTH ORDERS

@pytest.mark.parametrize("first, second", [(1.1, 1.3), (1.3, 1.1)])
def test_sample_range_in_both_orders(tmp_path, first, second):
    run = copy(tmp_path)
    for index, value in ((1, first), (2, second)):
        log = run / "spec" / "sparam" / f"tt_sample_{index}" / "post.log"
        log.write_text(log.read_text().replace(
            next(line for line in log.read_text().splitlines() if line.startswith("mu_min_high =")),
            f"mu_min_high = {value}"))
        values = run / "spec" / "values.csv"
        lines = values.read_text().splitlines()
        lines = [f"mu_min_high_mismatch,tt sample {index},{value},,layout"
                 if line.startswith(f"mu_min_high_mismatch,tt sample {index},") else line for line in lines]
        values.write_text("\n".join(lines) + "\n")
    report = json.loads((run / "report.json").read_text())
    report["figures"]["spec.mu_min_high_mismatch"] = min(first, second)
    (run / "report.json").write_text(json.dumps(report))
    rows = rows_of(datasheet.table(datasheet.Results(run), "x"))
    assert rows["mu_min_high_mismatch"][-1] == "1.100 to 1.300"


# BAD INPUT

def test_missing_report_fails(tmp_path):
    run = copy(tmp_path)
    (run / "report.json").unlink()
    with pytest.raises(DatasheetError, match="missing report"):
        datasheet.Results(run)


def test_garbled_report_fails(tmp_path):
    run = copy(tmp_path)
    (run / "report.json").write_text('{"verdict": "OPEN", "checks": ')
    with pytest.raises(DatasheetError, match="not JSON"):
        datasheet.Results(run)
    (run / "report.json").write_text(json.dumps({"verdict": "OPEN", "checks": {}}))
    with pytest.raises(DatasheetError, match="no spec check"):
        datasheet.Results(run)


def test_row_missing_from_the_report_fails(tmp_path):
    run = copy(tmp_path)
    values = run / "spec" / "values.csv"
    values.write_text("".join(line + "\n" for line in values.read_text().splitlines()
                              if not line.startswith("vstress_max_v,")))
    with pytest.raises(DatasheetError, match="row vstress_max_v is missing"):
        datasheet.table(datasheet.Results(run), "x")


def drop_lines(path, prefix):
    path.write_text("".join(line + "\n" for line in path.read_text().splitlines()
                            if not line.startswith(prefix)))


def test_row_missing_at_one_corner_fails(tmp_path):
    run = copy(tmp_path)
    drop_lines(run / "spec" / "values.csv", "vstress_max_v,ss_hot,")
    with pytest.raises(DatasheetError, match="row vstress_max_v is missing from values.csv at ss_hot"):
        datasheet.table(datasheet.Results(run), "x")


def test_row_missing_at_one_sample_fails(tmp_path):
    run = copy(tmp_path)
    drop_lines(run / "spec" / "values.csv", "mu_min_high_mismatch,tt sample 3,")
    with pytest.raises(DatasheetError, match="row mu_min_high_mismatch is missing from values.csv at tt sample 3"):
        datasheet.table(datasheet.Results(run), "x")


@pytest.mark.parametrize("name, figure", [("mu_min_high", 1.14), ("idd_high_ma", 43.0)])
def test_report_worst_against_values_fails(tmp_path, name, figure):
    # mu_min_high is a least (1.0812914 at ff_cold in the run), idd_high_ma a greatest (43.72334)
    run = copy(tmp_path)
    report = json.loads((run / "report.json").read_text())
    report["figures"][f"spec.{name}"] = figure
    (run / "report.json").write_text(json.dumps(report))
    with pytest.raises(DatasheetError, match=f"row {name}: the report's worst is {figure}"):
        datasheet.table(datasheet.Results(run), "x")


def test_missing_corner_fails(tmp_path):
    run = copy(tmp_path)
    shutil.rmtree(run / "spec" / "compression" / "ss_hot")
    with pytest.raises(DatasheetError, match="missing run folder .*compression/ss_hot"):
        datasheet.table(datasheet.Results(run), "x")


def test_figure_missing_from_a_log_fails(tmp_path):
    run = copy(tmp_path)
    log = run / "spec" / "supply" / "ff_cold" / "run.log"
    log.write_text("".join(line + "\n" for line in log.read_text().splitlines()
                           if not line.startswith("idd_low_ma")))
    with pytest.raises(DatasheetError, match="supply at ff_cold printed no idd_low_ma"):
        datasheet.table(datasheet.Results(run), "x")


def test_log_and_values_disagreeing_fails(tmp_path):
    run = copy(tmp_path)
    values = run / "spec" / "values.csv"
    values.write_text(values.read_text().replace("ocp1db_high_dbm,ss_hot,12.943769", "ocp1db_high_dbm,ss_hot,12.9"))
    with pytest.raises(DatasheetError, match="ocp1db_high_dbm at ss_hot"):
        datasheet.table(datasheet.Results(run), "x")


@pytest.mark.parametrize("text, phrase", [("row,where\n", "does not start"),
                                          ("row,where,value,unit,netlist\nmu_min_high,tt,abc,,layout\n", "not a number"),
                                          ("row,where,value,unit,netlist\nmu_min_high,tt\n", "fields"),
                                          ("row,where,value,unit,netlist\nmu_min_high,tt,nan,,layout\n", "is nan")])
def test_garbled_values_fail(tmp_path, text, phrase):
    run = copy(tmp_path)
    (run / "spec" / "values.csv").write_text(text)
    with pytest.raises(DatasheetError, match=phrase):
        datasheet.Results(run)


def test_garbled_figure_in_a_log_fails(tmp_path):
    run = copy(tmp_path)
    log = run / "spec" / "sparam" / "tt" / "post.log"
    log.write_text(log.read_text().replace("s21_high_db = ", "s21_high_db = x"))
    with pytest.raises(DatasheetError, match="not a number"):
        datasheet.table(datasheet.Results(run), "x")


def test_datasheet_without_markers_fails(tmp_path, capsys):
    path = tmp_path / "sheet.rst"
    path.write_text("no block here\n")
    assert datasheet.main(["--run", str(FIXTURE), "--commit", "x", "--datasheet", str(path)]) == 1
    assert "no block" in capsys.readouterr().err


# COMMIT OF THE RUN

def project_with_run(tmp_path):
    project = tmp_path / "project"
    run = project / "build" / "signoff" / "cascode_driver"
    run.mkdir(parents=True)
    (project / "benches").mkdir()
    (project / "benches" / "sparam.sp").write_text("deck\n")
    (project / "build" / "cascode_driver.spice").write_text("netlist\n")
    (project / ".gitignore").write_text("build/\n")
    inputs = {name: hashlib.sha256((project / name).read_bytes()).hexdigest()
              for name in ("benches/sparam.sp", "build/cascode_driver.spice")}
    (run / "report.json").write_text(json.dumps({"verdict": "OPEN", "checks": {"spec": {}}, "inputs": inputs}))
    for command in (["init", "-q"], ["add", "."], ["-c", "user.name=x", "-c", "user.email=x@x", "commit", "-q", "-m", "x"]):
        subprocess.run(["git", *command], cwd=project, check=True)
    return project, run


def test_run_commit_is_head_of_a_clean_project(tmp_path):
    project, run = project_with_run(tmp_path)
    head = subprocess.run(["git", "rev-parse", "--short", "HEAD"], cwd=project, check=True,
                          capture_output=True, text=True).stdout.strip()
    assert datasheet.run_commit(run) == head


def test_run_commit_of_a_changed_tree_fails(tmp_path):
    project, run = project_with_run(tmp_path)
    (project / "benches" / "sparam.sp").write_text("another deck\n")
    with pytest.raises(DatasheetError, match="uncommitted changes"):
        datasheet.run_commit(run)


def test_run_commit_with_a_changed_input_fails(tmp_path):
    project, run = project_with_run(tmp_path)
    (project / "build" / "cascode_driver.spice").write_text("another netlist\n")
    with pytest.raises(DatasheetError, match="build/cascode_driver.spice changed since the run"):
        datasheet.run_commit(run)
    (project / "build" / "cascode_driver.spice").unlink()
    with pytest.raises(DatasheetError, match="build/cascode_driver.spice of the run is missing"):
        datasheet.run_commit(run)
