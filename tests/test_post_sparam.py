import math
import os
import shutil
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from athwartcap import design, post, stability, touchstone

ROOT = Path(__file__).resolve().parent.parent
FIXTURE = ROOT / "tests" / "fixtures" / "sparam_tt"
BALUN_DECK = ROOT / "tests" / "benches" / "s21_balun.sp"
FILES = ("sweep_high.txt", "sweep_low.txt", "point_high.txt", "point_low.txt")
NAMES = [f"{figure}_{mode}{unit}" for mode in ("high", "low")
         for figure in ("mu_min", "mu_wide_min", "mu_cm_min") for unit in ("", "_ghz")]
NAMES += [f"{figure}_{mode}_db" for mode in ("high", "low") for figure in ("s21", "s11")]
NAMES += ["gain_spread_db"]

BASE_MU = 2.0
DIP_MU = 1.1


# SYNTHETIC RUN FOLDERS

def grid(first=0, last=250):
    """Points of `sp dec 50 100k 10G`, index 0 at 100 kHz, 150 at 0.1 GHz, 250 at 10 GHz."""
    return 10.0 ** (5 + np.arange(first, last + 1) / 50)


def single_ended(sdd, scc):
    mixed = np.zeros(sdd.shape[:-2] + (4, 4), complex)
    mixed[..., :2, :2] = sdd
    mixed[..., 2:, 2:] = scc
    return stability.MIXED.T @ mixed @ stability.MIXED


def two_port(mu, gain, match=0.0):
    # With S11 = S22 = 0, mu = 1 / |S12 S21|
    mu = np.atleast_1d(np.asarray(mu, float))
    s = np.zeros((len(mu), 2, 2), complex)
    s[:, 0, 0] = s[:, 1, 1] = match
    s[:, 1, 0] = gain
    s[:, 0, 1] = 1 / (mu * gain)
    return s


def write_wrdata(path, frequency, s):
    names = ["frequency"] + [name for name in post.s_names() for _ in range(2)]
    lines = ["".join(f" {name:<19}" for name in names)]
    for value, matrix in zip(frequency, s):
        words = [value]
        for element in matrix.reshape(-1):
            words += [element.real, element.imag]
        lines.append("".join(f" {word: .12e}" for word in words))
    Path(path).write_text("\n".join(lines) + "\n")


def write_sweep(path, frequency, dd, cc):
    write_wrdata(path, frequency, single_ended(two_port(dd, 3.0), two_port(cc, 0.5)))


def write_point(path, gain_db, match_db=-6.0, frequency=2.45e9, count=1):
    gain = 10 ** (gain_db / 20) * np.exp(-1.2j)
    match = 10 ** (match_db / 20) * np.exp(0.4j)
    sdd = two_port([3.0] * count, gain, match)
    scc = two_port([3.0] * count, 0.5)
    write_wrdata(path, [frequency + index * 1e6 for index in range(count)], single_ended(sdd, scc))


def make_run(folder, frequency=None, dips=(), gains=(11.0, 8.5)):
    """dips: (mode, kind, frequency in Hz, mu), kind "dd" or "cc", at an existing grid point."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    frequency = grid() if frequency is None else np.asarray(frequency, float)
    for mode, gain in zip(post.MODES, gains):
        values = {"dd": np.full(len(frequency), BASE_MU), "cc": np.full(len(frequency), BASE_MU)}
        for dip_mode, kind, where, value in dips:
            if dip_mode == mode:
                index = int(np.argmin(np.abs(frequency - where)))
                assert abs(frequency[index] / where - 1) < 1e-12, f"no grid point at {where} Hz"
                values[kind][index] = value
        write_sweep(folder / f"sweep_{mode}.txt", frequency, values["dd"], values["cc"])
        write_point(folder / f"point_{mode}.txt", gain)
    return folder


def run_post(folder, capsys):
    code = post.main(["sparam", str(folder)])
    captured = capsys.readouterr()
    figures = {}
    for line in captured.out.splitlines():
        name, value = line.split(" = ")
        figures[name] = float(value)
    return code, figures, captured.err


def figures_of(folder, capsys):
    code, figures, error = run_post(folder, capsys)
    assert code == 0, error
    assert list(figures) == NAMES
    return figures


def fails_with(folder, capsys, *phrases):
    code, figures, error = run_post(folder, capsys)
    assert code == 1
    assert figures == {}
    assert error.startswith("sparam post: error: ")
    for phrase in phrases:
        assert phrase in error, error


# REAL RUN

def test_real_run_fixture(tmp_path, capsys):
    # a copy, because the post writes its Touchstone files into the run folder
    folder = Path(shutil.copytree(FIXTURE, tmp_path / "run"))
    figures = figures_of(folder, capsys)
    assert all(math.isfinite(value) for value in figures.values())
    for mode in post.MODES:
        row = np.loadtxt(FIXTURE / f"point_{mode}.txt", skiprows=1)
        s = (row[1::2] + 1j * row[2::2]).reshape(4, 4)
        # Differential S21 and S11 written out from the port definitions
        s21 = (s[2, 0] - s[2, 1] - s[3, 0] + s[3, 1]) / 2
        s11 = (s[0, 0] - s[0, 1] - s[1, 0] + s[1, 1]) / 2
        assert figures[f"s21_{mode}_db"] == pytest.approx(20 * math.log10(abs(s21)), abs=1e-5)
        assert figures[f"s11_{mode}_db"] == pytest.approx(20 * math.log10(abs(s11)), abs=1e-5)
    assert figures["gain_spread_db"] == pytest.approx(abs(figures["s21_high_db"] - figures["s21_low_db"]), abs=2e-5)


def test_touchstone_files_in_the_run_folder(tmp_path, capsys):
    folder = Path(shutil.copytree(FIXTURE, tmp_path / "run"))
    figures_of(folder, capsys)
    for mode in post.MODES:
        frequency, s = post.read_wrdata(folder / f"sweep_{mode}.txt")
        written_frequency, written, z0 = touchstone.read(folder / f"sweep_{mode}.s4p")
        assert z0 == 50.0
        assert np.array_equal(written_frequency, frequency)
        assert np.allclose(written, s, rtol=1e-11, atol=1e-15)


def test_command_as_signoff_runs_it(tmp_path):
    folder = make_run(tmp_path / "run")
    environment = dict(os.environ, SIGNOFF_DIR=str(folder))
    result = subprocess.run([sys.executable, "-m", "athwartcap.post", "sparam"], cwd=ROOT,
                            env=environment, capture_output=True, text=True, timeout=60)
    assert result.returncode == 0, result.stderr
    assert [line.split(" = ")[0] for line in result.stdout.splitlines()] == NAMES


# BAND EDGES

GHZ = 1e9
# (kind, dip frequency, extra grid points, expected mu_min, mu_wide_min, mu_cm_min)
EDGE_CASES = {
    "dd at 0.1 GHz": ("dd", grid()[150], (0, 250), DIP_MU, DIP_MU, BASE_MU),
    "dd just below 0.1 GHz": ("dd", grid()[149], (0, 250), BASE_MU, DIP_MU, BASE_MU),
    "dd just above 0.1 GHz": ("dd", grid()[151], (0, 250), DIP_MU, DIP_MU, BASE_MU),
    "dd at 10 GHz": ("dd", grid()[250], (0, 250), DIP_MU, DIP_MU, BASE_MU),
    "dd just below 10 GHz": ("dd", grid()[249], (0, 250), DIP_MU, DIP_MU, BASE_MU),
    "dd just above 10 GHz": ("dd", grid(0, 251)[251], (0, 251), BASE_MU, BASE_MU, BASE_MU),
    "dd at 100 kHz": ("dd", grid()[0], (0, 250), BASE_MU, DIP_MU, BASE_MU),
    "dd just below 100 kHz": ("dd", grid(-1, 250)[0], (-1, 250), BASE_MU, BASE_MU, BASE_MU),
    "dd just above 100 kHz": ("dd", grid()[1], (0, 250), BASE_MU, DIP_MU, BASE_MU),
    "cc at 100 kHz": ("cc", grid()[0], (0, 250), BASE_MU, BASE_MU, DIP_MU),
    "cc just below 100 kHz": ("cc", grid(-1, 250)[0], (-1, 250), BASE_MU, BASE_MU, BASE_MU),
    "cc at 10 GHz": ("cc", grid()[250], (0, 250), BASE_MU, BASE_MU, DIP_MU),
    "cc just above 10 GHz": ("cc", grid(0, 251)[251], (0, 251), BASE_MU, BASE_MU, BASE_MU),
}


@pytest.mark.parametrize("mode", post.MODES)
@pytest.mark.parametrize("case", list(EDGE_CASES))
def test_dip_at_band_edges(tmp_path, capsys, mode, case):
    kind, where, (first, last), mu_min, mu_wide, mu_cm = EDGE_CASES[case]
    folder = make_run(tmp_path, grid(first, last), dips=[(mode, kind, where, DIP_MU)])
    figures = figures_of(folder, capsys)
    assert figures[f"mu_min_{mode}"] == pytest.approx(mu_min)
    assert figures[f"mu_wide_min_{mode}"] == pytest.approx(mu_wide)
    assert figures[f"mu_cm_min_{mode}"] == pytest.approx(mu_cm)
    other = "low" if mode == "high" else "high"
    for name in ("mu_min", "mu_wide_min", "mu_cm_min"):
        assert figures[f"{name}_{other}"] == pytest.approx(BASE_MU)
    for name, value in (("mu_min", mu_min), ("mu_wide_min", mu_wide), ("mu_cm_min", mu_cm)):
        if value == DIP_MU:
            assert figures[f"{name}_{mode}_ghz"] == pytest.approx(where / GHZ, rel=1e-5)


@pytest.mark.parametrize("index, scale, inside", [
    (150, 1 - 2e-9, False), (150, 1 - 0.5e-9, True),
    (250, 1 + 2e-9, False), (250, 1 + 0.5e-9, True),
])
def test_edge_tolerance(tmp_path, capsys, index, scale, inside):
    frequency = grid(0, 251) if index == 250 else grid()
    frequency[index] *= scale
    folder = make_run(tmp_path, frequency, dips=[("high", "dd", frequency[index], DIP_MU)])
    figures = figures_of(folder, capsys)
    assert figures["mu_min_high"] == pytest.approx(DIP_MU if inside else BASE_MU)


# UNEQUAL MINIMA

@pytest.mark.parametrize("first, second", [(1.1, 1.2), (1.2, 1.1)])
def test_unequal_minima_in_one_sweep(tmp_path, capsys, first, second):
    points = grid()
    dips = [("high", "dd", points[175], first), ("high", "dd", points[225], second),
            ("low", "cc", points[25], first), ("low", "cc", points[200], second)]
    figures = figures_of(make_run(tmp_path, dips=dips), capsys)
    assert figures["mu_min_high"] == pytest.approx(1.1)
    assert figures["mu_min_high_ghz"] == pytest.approx((points[175] if first < second else points[225]) / GHZ)
    assert figures["mu_cm_min_low"] == pytest.approx(1.1)
    assert figures["mu_cm_min_low_ghz"] == pytest.approx((points[25] if first < second else points[200]) / GHZ)


@pytest.mark.parametrize("high, low", [(1.1, 1.3), (1.3, 1.1)])
def test_unequal_minima_across_modes(tmp_path, capsys, high, low):
    where = grid()[180]
    dips = [("high", kind, where, high) for kind in ("dd", "cc")]
    dips += [("low", kind, where, low) for kind in ("dd", "cc")]
    figures = figures_of(make_run(tmp_path, dips=dips), capsys)
    for name in ("mu_min", "mu_wide_min", "mu_cm_min"):
        assert figures[f"{name}_high"] == pytest.approx(high)
        assert figures[f"{name}_low"] == pytest.approx(low)


@pytest.mark.parametrize("high, low", [(11.0, 8.5), (8.5, 11.0)])
def test_gain_spread_in_both_orders(tmp_path, capsys, high, low):
    figures = figures_of(make_run(tmp_path, gains=(high, low)), capsys)
    assert figures["s21_high_db"] == pytest.approx(high, abs=1e-5)
    assert figures["s21_low_db"] == pytest.approx(low, abs=1e-5)
    assert figures["gain_spread_db"] == pytest.approx(2.5, abs=1e-5)
    assert figures["s11_high_db"] == pytest.approx(-6.0, abs=1e-5)


# SWEEP SPAN AND POINT FREQUENCY

@pytest.mark.parametrize("index, scale, passes", [
    (0, 1 + 2e-9, False), (0, 1 + 0.5e-9, True),
    (-1, 1 - 2e-9, False), (-1, 1 - 0.5e-9, True),
])
def test_sweep_span_limits(tmp_path, capsys, index, scale, passes):
    frequency = grid()
    frequency[index] *= scale
    folder = make_run(tmp_path, frequency)
    if passes:
        figures_of(folder, capsys)
    else:
        fails_with(folder, capsys, "sweep_high.txt spans", "expected 100000 to 1e+10 Hz")


@pytest.mark.parametrize("first, last", [(1, 250), (0, 249), (50, 200)])
def test_short_sweep_fails(tmp_path, capsys, first, last):
    fails_with(make_run(tmp_path, grid(first, last)), capsys, "spans")


@pytest.mark.parametrize("frequency", [2.45e9 + 0.1, 2.45e9 - 0.1, 2.4e9])
def test_point_off_frequency_fails(tmp_path, capsys, frequency):
    folder = make_run(tmp_path)
    write_point(folder / "point_low.txt", 9.0, frequency=frequency)
    fails_with(folder, capsys, "point_low.txt holds the frequencies", "expected the single point 2450000000 Hz")


def test_point_with_two_rows_fails(tmp_path, capsys):
    folder = make_run(tmp_path)
    write_point(folder / "point_high.txt", 9.0, count=2)
    fails_with(folder, capsys, "point_high.txt holds the frequencies")


# MISSING AND GARBLED FILES

@pytest.mark.parametrize("name", FILES)
def test_missing_file_fails(tmp_path, capsys, name):
    folder = make_run(tmp_path)
    (folder / name).unlink()
    fails_with(folder, capsys, "missing file", name)


def test_missing_folder_fails(tmp_path, capsys):
    fails_with(tmp_path / "nothing", capsys, "missing file")


@pytest.mark.parametrize("name", FILES)
def test_file_cut_inside_a_row_fails(tmp_path, capsys, name):
    folder = make_run(tmp_path)
    text = (folder / name).read_text()
    (folder / name).write_text(text[:-150])
    fails_with(folder, capsys, "is truncated", name)


@pytest.mark.parametrize("name", FILES)
def test_row_with_missing_columns_fails(tmp_path, capsys, name):
    folder = make_run(tmp_path)
    text = (folder / name).read_text()
    (folder / name).write_text(text[:-150] + "\n")
    fails_with(folder, capsys, name, "columns, expected 33")


def test_sweep_cut_between_rows_fails(tmp_path, capsys):
    folder = make_run(tmp_path)
    lines = (folder / "sweep_low.txt").read_text().splitlines(keepends=True)
    (folder / "sweep_low.txt").write_text("".join(lines[:120]))
    fails_with(folder, capsys, "sweep_low.txt spans")


@pytest.mark.parametrize("name", FILES)
def test_header_only_fails(tmp_path, capsys, name):
    folder = make_run(tmp_path)
    header = (folder / name).read_text().splitlines()[0]
    (folder / name).write_text(header + "\n")
    fails_with(folder, capsys, name, "no data rows")


def test_empty_file_fails(tmp_path, capsys):
    folder = make_run(tmp_path)
    (folder / "point_high.txt").write_text("")
    fails_with(folder, capsys, "point_high.txt is empty")


def test_three_port_file_fails(tmp_path, capsys):
    folder = make_run(tmp_path)
    names = ["frequency"] + [name for name in post.s_names(3) for _ in range(2)]
    row = [2.45e9] + [0.1] * 18
    (folder / "point_high.txt").write_text(" ".join(names) + "\n" + " ".join(f"{v:.12e}" for v in row) + "\n")
    fails_with(folder, capsys, "point_high.txt line 1", "(19 columns)", "(33 columns)")


def test_row_with_an_extra_column_fails(tmp_path, capsys):
    folder = make_run(tmp_path)
    lines = (folder / "sweep_high.txt").read_text().splitlines()
    lines[10] += "  1.000000000000e-01"
    (folder / "sweep_high.txt").write_text("\n".join(lines) + "\n")
    fails_with(folder, capsys, "sweep_high.txt line 11 has 34 columns, expected 33")


@pytest.mark.parametrize("name, line", [("sweep_high.txt", 2), ("sweep_low.txt", 252), ("point_low.txt", 2)])
@pytest.mark.parametrize("word", ["nan", "-nan", "inf", "-inf"])
def test_non_finite_value_fails(tmp_path, capsys, name, line, word):
    folder = make_run(tmp_path)
    lines = (folder / name).read_text().splitlines()
    words = lines[line - 1].split()
    words[7] = word
    lines[line - 1] = " ".join(words)
    (folder / name).write_text("\n".join(lines) + "\n")
    fails_with(folder, capsys, f"{name} line {line} holds a non-finite value ({word}, column 8, S_1_4)")


def test_unparsed_value_fails(tmp_path, capsys):
    folder = make_run(tmp_path)
    lines = (folder / "sweep_low.txt").read_text().splitlines()
    lines[5] = lines[5].replace("e-0", "x-0", 1)
    (folder / "sweep_low.txt").write_text("\n".join(lines) + "\n")
    fails_with(folder, capsys, "sweep_low.txt line 6 holds a value that is not a number")


def test_falling_frequency_fails(tmp_path, capsys):
    frequency = grid()
    frequency[[100, 101]] = frequency[[101, 100]]
    fails_with(make_run(tmp_path, frequency), capsys, "sweep_high.txt frequencies do not rise")


def test_zero_differential_gain_fails(tmp_path, capsys):
    folder = make_run(tmp_path)
    write_wrdata(folder / "point_high.txt", [2.45e9], np.zeros((1, 4, 4)))
    fails_with(folder, capsys, "point_high.txt", "exactly zero")


# COMMAND LINE

def test_no_folder_fails(monkeypatch, capsys):
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    assert post.main(["sparam"]) == 1
    assert "SIGNOFF_DIR is not set" in capsys.readouterr().err


def test_unknown_bench_fails(capsys):
    assert post.main(["nosuch"]) == 2
    assert "usage" in capsys.readouterr().err


# SECOND SIMULATION OF DIFFERENTIAL S21

def spice_environment():
    return dict(os.environ, PDK="ihp-sg13g2", PDK_ROOT=os.environ.get("PDK_ROOT", "/opt/pdk"),
                OMP_NUM_THREADS="1")


def run_ngspice(folder, deck):
    assert shutil.which("ngspice"), "ngspice is not on PATH"
    environment = spice_environment()
    init = Path(environment["PDK_ROOT"]) / "ihp-sg13g2" / "libs.tech" / "ngspice" / ".spiceinit"
    assert init.is_file(), f"kit .spiceinit missing: {init}"
    shutil.copy(init, folder / ".spiceinit")
    (folder / "cells.spice").write_text(design.subcircuit(design.load()))
    result = subprocess.run(["ngspice", "-b", deck], cwd=folder, env=environment,
                            capture_output=True, text=True, timeout=120)
    log = result.stdout + result.stderr
    (folder / "ngspice.log").write_text(log)
    assert result.returncode == 0, f"ngspice failed on {deck}, see {folder / 'ngspice.log'}"
    assert "error" not in log.lower().replace("error(s)", ""), f"ngspice reported an error, see {folder / 'ngspice.log'}"


def sparam_deck():
    # The same models as the balun deck, in place of the header that signoff writes
    body = (ROOT / "benches" / "sparam.sp").read_text().splitlines()[1:]
    header = ["* sparam bench at tt for the balun comparison",
              ".lib cornerMOShv.lib mos_tt", ".lib cornerRES.lib res_typ", ".lib cornerCAP.lib cap_typ",
              ".include cells.spice", ".temp 27", ".param vdd=3.3",
              *design.bias_text(design.load()).splitlines()]
    return "\n".join(header + body) + "\n"


def test_balun_s21_agrees_with_post(tmp_path, capsys):
    bench = tmp_path / "sparam"
    bench.mkdir()
    (bench / "run.sp").write_text(sparam_deck())
    run_ngspice(bench, "run.sp")
    figures = figures_of(bench, capsys)

    balun = tmp_path / "balun"
    balun.mkdir()
    shutil.copy(BALUN_DECK, balun / "s21_balun.sp")
    (balun / "bias.spice").write_text(design.bias_text(design.load()))
    run_ngspice(balun, "s21_balun.sp")

    for mode in post.MODES:
        row = np.loadtxt(balun / f"balun_{mode}.txt", skiprows=1, ndmin=2)
        assert row.shape == (1, 3), f"balun_{mode}.txt holds {row.shape}"
        assert row[0, 0] == 2.45e9
        # Matched 100 ohm references on both sides, source EMF 1 V
        s21_balun = 2 * complex(row[0, 1], row[0, 2])
        assert figures[f"s21_{mode}_db"] == pytest.approx(20 * math.log10(abs(s21_balun)), abs=0.05)

        frequency, s = post.read_wrdata(bench / f"point_{mode}.txt")
        s21_bench = stability.mixed_mode(s)[0][0, 1, 0]
        assert abs(s21_bench - s21_balun) < 0.006 * abs(s21_balun), (mode, s21_bench, s21_balun)
