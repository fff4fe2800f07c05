import random
import re
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from athwartcap import agreement, design, negres, plots, screen, screenmodel, tables
from athwartcap.__main__ import main

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"
FIXTURE = ROOT / "tests" / "fixtures" / "sparam_tt"

# touchstone_random.s2p holds random.Random(2450).randbytes(512), touchstone_empty.s2p no bytes,
# touchstone_garbled.s2p a letter O for a zero on its second point, and table_latin1.csv a
# candidate name with the Latin-1 byte 0xe9 on line 3.
RANDOM_SEED = 2450


def one_line(capsys, code, *phrases):
    """The command failed with exit status 1 and exactly one stderr line holding every phrase."""
    err = capsys.readouterr().err
    assert code == 1
    assert "Traceback" not in err
    lines = err.splitlines()
    assert len(lines) == 1 and err.endswith("\n"), err
    for phrase in phrases:
        assert phrase in lines[0]
    return lines[0]


def never(*arguments, **keywords):
    raise AssertionError("the run started")


# STABILITY COMPARE

def test_random_case_file_is_the_seeded_bytes():
    assert (CASES / "touchstone_random.s2p").read_bytes() == random.Random(RANDOM_SEED).randbytes(512)


@pytest.mark.parametrize("name, phrase", [
    ("touchstone_random.s2p", "line 1: byte 0xe4 at column 1 is not ASCII text"),
    ("touchstone_empty.s2p", "is empty"),
    ("touchstone_garbled.s2p", "line 4: 'O.0' is not a number"),
    ("touchstone_absent.s2p", "missing file"),
])
def test_bad_touchstone_file(capsys, name, phrase):
    line = one_line(capsys, main(["stability", "compare", str(CASES / name)]), phrase, str(CASES / name))
    assert line.startswith("stability compare: error: ")


def test_bad_touchstone_file_through_the_console():
    run = subprocess.run([sys.executable, "-m", "athwartcap", "stability", "compare",
                          "tests/cases/touchstone_random.s2p"], cwd=ROOT, capture_output=True, text=True)
    assert run.returncode == 1
    assert run.stderr == ("stability compare: error: tests/cases/touchstone_random.s2p line 1: "
                          "byte 0xe4 at column 1 is not ASCII text\n")


# PLOT SPARAM

def test_plot_of_a_missing_folder(tmp_path, capsys):
    code = main(["plot", "sparam", str(tmp_path / "absent"), "--out", str(tmp_path / "sparam.png")])
    one_line(capsys, code, f"no run folder {tmp_path / 'absent'}")
    assert not (tmp_path / "sparam.png").exists()


def test_plot_of_an_empty_folder(tmp_path, capsys):
    (tmp_path / "run").mkdir()
    code = main(["plot", "sparam", str(tmp_path / "run"), "--out", str(tmp_path / "sparam.png")])
    one_line(capsys, code, "holds no sweep_high.txt or sweep_low.txt", "not a sparam run folder")


def test_plot_into_a_missing_folder_fails_before_reading(tmp_path, capsys, monkeypatch):
    monkeypatch.setattr(plots, "sparam", never)
    out = tmp_path / "absent" / "sparam.png"
    code = main(["plot", "sparam", str(FIXTURE), "--out", str(out)])
    one_line(capsys, code, f"folder {out.parent} of {out} does not exist")
    assert not out.parent.exists()


def test_plot_that_is_not_png_fails_before_reading(tmp_path, capsys, monkeypatch):
    monkeypatch.setattr(plots, "sparam", never)
    code = main(["plot", "sparam", str(FIXTURE), "--out", str(tmp_path / "sparam.txt")])
    one_line(capsys, code, "must end in .png")


def test_plot_of_a_sweep_that_is_not_text(tmp_path, capsys):
    run = tmp_path / "run"
    run.mkdir()
    for name in ("sweep_high.txt", "sweep_low.txt"):
        (run / name).write_bytes((FIXTURE / name).read_bytes())
    lines = (run / "sweep_low.txt").read_bytes().split(b"\n")
    lines[3] = lines[3][:10] + b"\xff" + lines[3][11:]
    (run / "sweep_low.txt").write_bytes(b"\n".join(lines))
    code = main(["plot", "sparam", str(run), "--out", str(tmp_path / "sparam.png")])
    one_line(capsys, code, f"plot sparam: error: {run / 'sweep_low.txt'} line 4: byte 0xff is not UTF-8 text")


def test_plot_of_the_fixture_is_written(tmp_path, capsys):
    out = tmp_path / "sparam.png"
    assert main(["plot", "sparam", str(FIXTURE), "--out", str(out)]) == 0
    assert out.read_bytes()[:8] == b"\x89PNG\r\n\x1a\n"


# ROUTH NEGRES

def test_negres_plot_into_a_missing_folder_fails_before_any_simulation(tmp_path, capsys, monkeypatch):
    monkeypatch.setattr(negres, "simulate", never)
    monkeypatch.setattr(negres, "normalised", never)
    plot = tmp_path / "absent" / "region.png"
    code = main(["routh", "negres", "--folder", str(tmp_path / "runs"), "--plot", str(plot)])
    one_line(capsys, code, f"routh negres: error: folder {plot.parent} of {plot} does not exist")
    assert not plot.parent.exists()
    assert not (tmp_path / "runs").exists()


def test_negres_runs_under_the_repository_build_folder(tmp_path, monkeypatch):
    folders = []
    monkeypatch.setattr(negres, "report", lambda folder, plot: folders.append(folder) or 0)
    monkeypatch.chdir(tmp_path)
    assert main(["routh", "negres"]) == 0
    assert main(["routh", "negres", "--folder", "runs"]) == 0
    assert [Path(folder) for folder in folders] == [design.ROOT / "build" / "negres", Path("runs")]


# MODEL BENCHMARK

@pytest.mark.parametrize("options, phrase", [
    (["--corner", "nokit"], "has no corner nokit, only tt, ss_hot, ff_cold"),
    (["--count", "0"], "the sample count must be a positive whole number, not 0"),
    (["--count", "-5"], "the sample count must be a positive whole number, not -5"),
    (["--seed", "-1"], "the sample seed must be a whole number of 0 or more, not -1"),
])
def test_benchmark_refuses_bad_options_before_the_run(capsys, monkeypatch, options, phrase):
    monkeypatch.setattr(screenmodel, "evaluate", never)
    one_line(capsys, main(["model", "benchmark", *options]), "model benchmark: error: ", phrase)


def test_benchmark_runs_one_candidate_with_seed_zero(capsys, monkeypatch):
    counts = []

    def evaluate(items, corner, folder, survivors=None, timer=None):
        counts.append(len(items))
        timer.update({stage: 0.0 for stage in screenmodel.STAGES})
        return {"mu_min_high": np.ones(len(items))}
    monkeypatch.setattr(screenmodel, "evaluate", evaluate)
    assert main(["model", "benchmark", "--count", "1", "--seed", "0", "--corner", "ff_cold"]) == 0
    assert counts == [1, 1]
    assert capsys.readouterr().out.startswith("1 candidates at ff_cold, seed 0\n")


# MODEL NEUTRALISATION, MODEL COMPARE

def test_neutralisation_before_make_tables(tmp_path, capsys, monkeypatch):
    # an empty folder stands in for build/tables before make tables has run
    load = tables.load
    monkeypatch.setattr(tables, "load", lambda corner, folder=None: load(corner, tmp_path))
    line = one_line(capsys, main(["model", "neutralisation"]), f"{tmp_path / 'tt.npz'}", "make tables")
    assert line == f"model neutralisation: error: table file missing: {tmp_path / 'tt.npz'} (make tables)"


def test_compare_without_its_table(tmp_path, capsys):
    one_line(capsys, main(["model", "compare", "--table", str(tmp_path / "none.csv")]),
             f"missing table {tmp_path / 'none.csv'}")


def test_compare_with_a_table_that_is_not_text(capsys):
    path = CASES / "table_latin1.csv"
    one_line(capsys, main(["model", "compare", "--table", str(path)]),
             f"model compare: error: {path} line 3: byte 0xe9 is not UTF-8 text")


# SCREEN AGREEMENT

def option_words(text):
    return sorted(set(re.findall(r"--[a-z][a-z-]*", text.split("options:")[0])))


def test_agreement_usage_lists_the_options_of_its_help(capsys):
    with pytest.raises(SystemExit) as stop:
        main(["screen", "agreement", "--help"])
    assert stop.value.code == 0
    ours = capsys.readouterr().out
    with pytest.raises(SystemExit):
        agreement.screen_main(["--help"])
    theirs = capsys.readouterr().out
    assert option_words(ours) == option_words(theirs)
    assert option_words(ours) == ["--cases", "--corner", "--run", "--table", "--times", "--write-cases"]
    for word in option_words(ours):
        assert word in ours.split("options:")[1]


def test_agreement_writes_its_cases(tmp_path, capsys):
    path = tmp_path / "cases.csv"
    assert main(["screen", "agreement", "--write-cases", "--cases", str(path)]) == 0
    assert [row[1] for row in agreement.read_cases(path)] == [row[1] for row in agreement.screen_cases()]


def test_agreement_cases_into_a_missing_folder(tmp_path, capsys, monkeypatch):
    monkeypatch.setattr(agreement, "write_cases", never)
    path = tmp_path / "absent" / "cases.csv"
    one_line(capsys, main(["screen", "agreement", "--write-cases", "--cases", str(path)]),
             f"screen agreement: error: folder {path.parent} of {path} does not exist")


@pytest.mark.parametrize("option", ["--table", "--times"])
def test_agreement_run_into_a_missing_folder_fails_before_any_simulation(tmp_path, capsys, monkeypatch, option):
    monkeypatch.setattr(agreement, "screen_runs", never)
    monkeypatch.setattr(agreement.variants, "simulate", never)
    path = tmp_path / "absent" / "figures.csv"
    one_line(capsys, main(["screen", "agreement", "--run", option, str(path)]),
             f"folder {path.parent} of {path} does not exist")


def test_agreement_without_its_case_file(tmp_path, capsys):
    one_line(capsys, main(["screen", "agreement", "--cases", str(tmp_path / "none.csv")]),
             f"screen agreement: error: missing table {tmp_path / 'none.csv'}")


def test_agreement_with_a_case_file_that_is_not_text(capsys):
    path = CASES / "table_latin1.csv"
    one_line(capsys, main(["screen", "agreement", "--cases", str(path)]), f"{path} line 3: byte 0xe9")


def test_agreement_at_an_unknown_corner(capsys):
    with pytest.raises(SystemExit) as stop:
        main(["screen", "agreement", "--corner", "nokit"])
    assert stop.value.code == 2
    err = capsys.readouterr().err
    assert "Traceback" not in err
    assert "invalid choice: 'nokit'" in err.splitlines()[-1]


# SCREEN RUN

def test_screen_output_that_is_a_file_fails_before_the_run(tmp_path, capsys, monkeypatch):
    monkeypatch.setattr(screen, "run", never)
    out = tmp_path / "ranked"
    out.write_text("")
    one_line(capsys, main(["screen", "run", "--grid", "small", "--out", str(out)]),
             f"screen: error: --out {out} is a file, not a folder")


def test_screen_output_folder_is_made_before_the_run(tmp_path, capsys, monkeypatch):
    def stop(*arguments, **keywords):
        raise screen.ScreenError("stopped")
    monkeypatch.setattr(screen, "run", stop)
    out = tmp_path / "new" / "screen"
    one_line(capsys, main(["screen", "run", "--grid", "small", "--out", str(out)]), "screen: error: stopped")
    assert out.is_dir()


# ERRORS THAT ARE BUGS

def test_a_bug_keeps_its_traceback(monkeypatch):
    def broken(*arguments, **keywords):
        raise TypeError("unsupported operand")
    monkeypatch.setattr(screenmodel, "report", broken)
    with pytest.raises(TypeError, match="unsupported operand"):
        main(["model", "benchmark"])
