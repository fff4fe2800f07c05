import math
import shutil
import subprocess
import tomllib
from collections import Counter
from pathlib import Path

import numpy as np
import pytest

from athwartcap import candidate, design, post, variants
from athwartcap.variants import VariantError

ROOT = Path(__file__).resolve().parent.parent
TABLE = ROOT / variants.TABLE
TIMES = ROOT / variants.TIMES
FIXTURE = ROOT / "tests" / "fixtures" / "sparam_tt"
HEADER = ",".join(variants.COLUMNS)


@pytest.fixture(scope="module")
def base():
    return design.load()


def by_name(devices):
    return {device.name: device for device in devices}


def legs_of(base):
    return len(base["legs"]["order"])


# VARIANT NETLISTS

def test_first_is_the_design(base):
    assert variants.variant_devices("first", base) == design.devices(base)


def test_rf_open_drops_only_the_feedback_resistors(base):
    first = by_name(design.devices(base))
    opened = by_name(variants.variant_devices("rf_open", base))
    assert set(first) - set(opened) == {"XRFP", "XRFN"}
    assert set(opened) <= set(first)
    assert all(opened[name] == first[name] for name in opened)
    assert opened["XCFP"].nets == ("FP", "GP")
    assert opened["XCFN"].nets == ("FN", "GN")
    for half in design.HALVES:
        assert [name for name, device in opened.items() if f"F{half}" in device.nets] == [f"XCF{half}"]


def test_cn_off_drops_only_the_neutralisation(base):
    first = by_name(design.devices(base))
    off = by_name(variants.variant_devices("cn_off", base))
    assert set(first) - set(off) == {"XCNP", "XCNN"}
    assert all(off[name] == first[name] for name in off)


def test_cn_cascode_moves_the_neutralisation_to_every_leg(base):
    first = by_name(design.devices(base))
    moved = by_name(variants.variant_devices("cn_cascode", base))
    legs = legs_of(base)
    assert legs == 9
    added = set(moved) - set(first)
    assert set(first) - set(moved) == {"XCNP", "XCNN"}
    assert added == {f"XCN{half}{index}" for half in design.HALVES for index in range(1, legs + 1)}
    assert all(moved[name] == first[name] for name in set(moved) & set(first))
    for half, other in (("P", "N"), ("N", "P")):
        for index in range(1, legs + 1):
            capacitor = moved[f"XCN{half}{index}"]
            assert capacitor.model == "cap_cmim"
            assert capacitor.nets == (f"X{half}{index}", f"G{other}")
            assert capacitor.params == {"w": "3.3u", "l": "3.3u"}
            assert first[f"XMCS{half}{index}"].nets[0] == f"X{half}{index}"
        # nothing but the CG drains and the feedback and shunt resistors stays on the output
        assert sorted(name for name, device in moved.items() if f"OUT{half}" in device.nets) == sorted(
            [f"XMCG{half}{index}" for index in range(1, legs + 1)] + [f"XRF{half}", f"XRSH{half}"])


def test_cn_cascode_takes_the_given_size(base):
    moved = by_name(variants.variant_devices("cn_cascode", base, cn_w_um=2.5, cn_l_um=4))
    assert moved["XCNN7"].params == {"w": "2.5u", "l": "4u"}
    size = variants.neutralisation("cn_cascode", base, 2.5, 4)
    assert (size.place, size.count, size.w_um, size.l_um) == ("cascode", 9, 2.5, 4.0)


@pytest.mark.parametrize("value", [0, -1.0, math.nan, math.inf, "3.3", True])
def test_cn_cascode_refuses_a_bad_size(base, value):
    with pytest.raises(VariantError, match="positive number of um"):
        variants.variant_devices("cn_cascode", base, cn_w_um=value)


def test_neutralisation_of_the_other_variants(base):
    size = base["capacitors"]["c_n"]
    for name in ("first", "rf_open"):
        assert variants.neutralisation(name, base) == variants.Neutralisation(
            "output", 1, size["w_um"], size["l_um"])
    assert variants.neutralisation("cn_off", base) == variants.Neutralisation("none", 0, 0.0, 0.0)


@pytest.mark.parametrize("call", [
    lambda base: variants.variant_devices("nokit", base),
    lambda base: variants.netlist("First", base),
    lambda base: variants.neutralisation("cn_open", base),
    lambda base: variants.config_name("rf"),
])
def test_wrong_variant_name_fails(base, call):
    with pytest.raises(VariantError, match="unknown variant .* the variants are first, rf_open, cn_cascode, cn_off"):
        call(base)


def test_wrong_variant_name_on_the_command_line(capsys):
    with pytest.raises(SystemExit) as stop:
        variants.main(["--variant", "nokit"])
    assert stop.value.code == 2
    assert "invalid choice: 'nokit'" in capsys.readouterr().err


def test_netlist_text(base):
    text = variants.netlist("cn_cascode", base)
    lines = text.splitlines()
    assert lines[0].startswith("* cascode_driver, study variant cn_cascode")
    assert lines[1] == ".subckt cascode_driver INP INN OUTP OUTN VDD VSS IBIAS LOWPWR"
    assert lines[-1] == ".ends cascode_driver"
    assert len(lines) == len(variants.variant_devices("cn_cascode", base)) + 3
    assert "XCNP9 XP9 GN cap_cmim w=3.3u l=3.3u" in lines
    assert " m=" not in text


# SIGN-OFF CONFIGURATIONS

def test_config_differs_from_the_main_one_in_name_schematic_and_build_only():
    main = tomllib.loads((ROOT / variants.MAIN_CONFIG).read_text())
    names = set()
    for name in variants.VARIANTS:
        config = tomllib.loads(variants.config_text(name))
        assert config["library"].pop("schematic") == f"build/variants/{name}/{{cell}}.spice"
        assert config["vars"].pop("build") == f"build/variants/{name}"
        names.add(config.pop("name"))
        expected = dict(main, library={key: value for key, value in main["library"].items() if key != "schematic"},
                        vars={key: value for key, value in main["vars"].items() if key != "build"})
        expected.pop("name", None)
        assert config == expected
    assert names == {f"cascode_driver-{name}" for name in variants.VARIANTS}
    assert "cascode_driver" not in names


def test_config_of_an_unnamed_main_run_gets_the_study_name(tmp_path):
    main = (ROOT / variants.MAIN_CONFIG).read_text()
    unnamed = tmp_path / "cascode_driver.toml"
    unnamed.write_text(main.replace('name = "cascode_driver$variant"\n', "", 1))
    assert "$variant" not in unnamed.read_text()
    config = tomllib.loads(variants.study_config_text("rf_open", unnamed))
    assert config["name"] == "cascode_driver-rf_open"
    assert [bench["name"] for bench in config["bench"]] == ["sparam", "compression", "supply"]


def test_write_variant(tmp_path, base):
    config = variants.write_variant("rf_open", base, root=tmp_path)
    assert config == Path("build/variants/rf_open/cascode_driver.toml")
    assert (tmp_path / config).read_text() == variants.config_text("rf_open")
    assert (tmp_path / "build/variants/rf_open/cascode_driver.spice").read_text() == variants.netlist("rf_open", base)


def test_study_takes_its_own_reference_current(tmp_path, base):
    other = dict(base, bias_current_ua=612.5)
    config = variants.write_variant("rf_open", other, root=tmp_path)
    assert tomllib.loads((tmp_path / config).read_text())["spice"]["include"] == ["$build/bias.spice"]
    bias = (tmp_path / "build/variants/rf_open/bias.spice").read_text()
    assert ".param bias_current=612.5u" in bias.splitlines()


def test_config_of_a_main_run_without_a_build_folder_fails(tmp_path):
    main = (ROOT / variants.MAIN_CONFIG).read_text()
    unbuilt = tmp_path / "cascode_driver.toml"
    unbuilt.write_text(main.replace('build = "build"\n', "", 1))
    with pytest.raises(variants.VariantError, match="build variable"):
        variants.study_config_text("rf_open", unbuilt)


def test_signoff_reads_the_config(tmp_path):
    path = tmp_path / "cascode_driver.toml"
    path.write_text(variants.config_text("cn_cascode"))
    result = subprocess.run(["signoff", "validate", str(path)], cwd=ROOT, capture_output=True, text=True)
    assert result.returncode == 0, result.stdout + result.stderr


# PRINTED FIGURES

PRINTED = ("sparam tt: mu_min_high=1.2453, s21_high_db=11.713\n"
           "Not a sign-off. Schematic of cascode_driver; runs in build/signoff/cascode_driver-first.sim.sparam/spec\n")


def test_printed_line():
    printed, folder = variants.parse_printed(PRINTED, "tt")
    assert printed == {"mu_min_high": "1.2453", "s21_high_db": "11.713"}
    assert folder == Path("build/signoff/cascode_driver-first.sim.sparam/spec/sparam/tt")


@pytest.mark.parametrize("stdout, corner, phrase", [
    (PRINTED, "ss_hot", "printed 0 lines"),
    (PRINTED.replace("sparam tt", "sparam tt: x=1\nsparam tt", 1), "tt", "printed 2 lines"),
    (PRINTED.replace(", s21", " s21"), "tt", "not a number"),
    (PRINTED.replace("=11.713", ""), "tt", "unparsed item"),
    (PRINTED.replace("11.713", "11.7l3"), "tt", "not a number"),
    (PRINTED.replace("1.2453", "nan"), "tt", "not finite"),
    (PRINTED.replace("runs in", "ran in"), "tt", "named 0 run folders"),
])
def test_garbled_printout_fails(stdout, corner, phrase):
    with pytest.raises(VariantError, match=phrase):
        variants.parse_printed(stdout, corner)


@pytest.mark.parametrize("value, word, expected", [
    (11.7129, "11.713", True),
    (11.7125, "11.713", True),
    (11.71249, "11.713", False),
    (11.7135, "11.713", True),
    (11.71351, "11.713", False),
    (0.0069183097, "0.0069183", True),
])
def test_agrees_to_the_last_printed_digit(value, word, expected):
    assert variants.agrees(value, word) is expected


def test_run_figures_against_the_printout(tmp_path, capsys):
    folder = Path(shutil.copytree(FIXTURE, tmp_path / "run"))
    printed = {name: f"{value:.5g}" for name, value in post.sparam(folder)}
    run = variants.Run("fixture", "tt", printed, folder, 1.0)
    rows = variants.run_figures(run)
    assert [row["mode"] for row in rows] == list(post.MODES)
    for row in rows:
        mode = row["mode"]
        assert variants.agrees(row["mu_min"], printed[f"mu_min_{mode}"])
        assert variants.agrees(row["s21_db"], printed[f"s21_{mode}_db"])
        assert variants.agrees(row["mu_cm_min"], printed[f"mu_cm_min_{mode}"])
        assert variants.agrees(row["mu_cm_ghz"], printed[f"mu_cm_min_{mode}_ghz"])
        assert variants.agrees(row["s11_db"], printed[f"s11_{mode}_db"])
        assert row["mu_cm_min"] != row["mu_wide_min"]

    for name in ("mu_wide_min_low", "mu_cm_min_high", "mu_cm_min_low_ghz", "s11_high_db"):
        word = printed[name]
        printed[name] = f"{float(word) * (1 + 1e-3):.5g}"
        with pytest.raises(VariantError, match=f"{name} is .* as printed"):
            variants.run_figures(run)
        del printed[name]
        with pytest.raises(VariantError, match=f"printed no {name}"):
            variants.run_figures(run)
        printed[name] = word


def test_point_with_a_zero_reflection_fails():
    point = np.zeros((1, 4, 4), complex)
    point[0, 2, 0], point[0, 3, 1] = 1.0, 1.0
    with pytest.raises(VariantError, match="S21 and S11 other than zero"):
        variants.differential_point_db(point)
    point[0, 0, 0], point[0, 1, 1] = 0.5, 0.5
    s21_db, s11_db = variants.differential_point_db(point)
    assert s21_db == pytest.approx(0.0, abs=1e-12) and s11_db == pytest.approx(post.db(0.5))


def test_run_figures_without_a_sweep_fails(tmp_path):
    folder = Path(shutil.copytree(FIXTURE, tmp_path / "run"))
    (folder / "sweep_high.txt").unlink()
    with pytest.raises(VariantError, match="missing file"):
        variants.run_figures(variants.Run("fixture", "tt", {}, folder, 1.0))


# MU MINIMA

def grid(first=0, last=250):
    """Points of `sp dec 50 100k 10G`, index 0 at 100 kHz, 150 at 0.1 GHz, 250 at 10 GHz."""
    return 10.0 ** (5 + np.arange(first, last + 1) / 50)


def dips(frequency, *points):
    mu = np.full(len(frequency), 2.0)
    for index, value in points:
        mu[index] = value
    return mu


@pytest.mark.parametrize("first, second", [(1.1, 1.2), (1.2, 1.1)])
def test_unequal_minima_in_band_in_both_orders(first, second):
    frequency = grid()
    (least, where), (wide, wide_where) = variants.mu_minima(frequency, dips(frequency, (180, first), (220, second)))
    expected = 180 if first < second else 220
    assert least == wide == min(first, second)
    assert where == wide_where == frequency[expected]


@pytest.mark.parametrize("low, high", [(1.1, 1.2), (1.2, 1.1)])
def test_unequal_minima_across_the_band_start_in_both_orders(low, high):
    frequency = grid()
    (least, where), (wide, wide_where) = variants.mu_minima(frequency, dips(frequency, (40, low), (200, high)))
    assert (least, where) == (high, frequency[200])
    assert wide == min(low, high)
    assert wide_where == frequency[40 if low < high else 200]


def test_minimum_at_the_band_start_is_inside():
    frequency = grid()
    (least, where), _ = variants.mu_minima(frequency, dips(frequency, (150, 1.1)))
    assert (least, where) == (1.1, frequency[150])
    assert where == pytest.approx(0.1e9)


def test_minimum_just_below_the_band_start_is_outside():
    frequency = grid()
    (least, where), (wide, wide_where) = variants.mu_minima(frequency, dips(frequency, (149, 1.1)))
    assert (least, where) == (2.0, frequency[150])
    assert (wide, wide_where) == (1.1, frequency[149])


def test_minimum_at_the_sweep_stop_is_inside():
    frequency = grid()
    (least, where), (wide, wide_where) = variants.mu_minima(frequency, dips(frequency, (250, 1.1)))
    assert (least, where) == (wide, wide_where) == (1.1, frequency[250])


def test_minimum_just_past_the_sweep_stop_is_outside():
    frequency = grid(0, 251)
    (least, where), (wide, wide_where) = variants.mu_minima(frequency, dips(frequency, (251, 1.1)))
    assert least == wide == 2.0
    assert where == frequency[150] and wide_where == frequency[0]


def test_minimum_at_the_sweep_start_is_inside_and_below_it_outside():
    frequency = grid(-1, 250)
    _, wide = variants.mu_minima(frequency, dips(frequency, (1, 1.1)))
    assert wide == (1.1, frequency[1])
    _, wide = variants.mu_minima(frequency, dips(frequency, (0, 1.1)))
    assert wide == (2.0, frequency[1])


@pytest.mark.parametrize("first, last", [(1, 250), (0, 249)])
def test_short_sweep_fails(first, last):
    frequency = grid(first, last)
    with pytest.raises(VariantError, match="the sweep spans"):
        variants.mu_minima(frequency, dips(frequency))


# FIRST AGAINST THE XSCHEM NETLIST

def test_compare_first():
    first = variants.Run("a", "tt", {"mu_min_high": "1.2453", "s21_high_db": "11.713"}, Path("."), 1.0)
    same = variants.Run("b", "tt", dict(first.printed), Path("."), 1.0)
    assert variants.compare_first(first, same) == []
    other = variants.Run("b", "tt", {"mu_min_high": "1.2454"}, Path("."), 1.0)
    assert variants.compare_first(first, other) == [
        "tt mu_min_high: first 1.2453, xschem netlist 1.2454",
        "tt s21_high_db: first 11.713, xschem netlist None"]

    row = {"mode": "high", "s21_db": 11.712903, "mu_min": 1.2452659}
    assert variants.compare_rows([row], [dict(row)]) == []
    assert [text for _, text in variants.compare_rows([row], [dict(row, mu_min=1.24526591)])] == []
    assert [text for _, text in variants.compare_rows([row], [dict(row, mu_min=1.2452669)])] == [
        "mu_min first 1.2452659, xschem netlist 1.2452669"]


# RESULT TABLE

def write(path, lines):
    path.write_text("\n".join(lines) + "\n")
    return path


ROW = ("first,tt,high,11.712903,1.2452659,4.3651583,1.1254278,0.0069183097,0.93454,0.0066069345,-1.8716,"
       "output,1,2.6,2.6")


def test_reader_reads_a_good_table(tmp_path):
    rows = variants.read_results(write(tmp_path / "t.csv", ["# a comment", HEADER, ROW]))
    assert rows == [{"variant": "first", "corner": "tt", "mode": "high", "cn_place": "output",
                     "s21_db": 11.712903, "mu_min": 1.2452659, "mu_min_ghz": 4.3651583,
                     "mu_wide_min": 1.1254278, "mu_wide_ghz": 0.0069183097,
                     "mu_cm_min": 0.93454, "mu_cm_ghz": 0.0066069345, "s11_db": -1.8716,
                     "cn_count": 1.0, "cn_w_um": 2.6, "cn_l_um": 2.6}]


def test_reader_fails_on_a_missing_file(tmp_path):
    with pytest.raises(VariantError, match="missing table"):
        variants.read_results(tmp_path / "none.csv")


@pytest.mark.parametrize("column", (*variants.TEXT_COLUMNS, *variants.NUMBER_COLUMNS))
def test_reader_fails_on_a_missing_column(tmp_path, column):
    index = variants.COLUMNS.index(column)
    header = [name for name in variants.COLUMNS if name != column]
    row = ROW.split(",")
    del row[index]
    with pytest.raises(VariantError, match=f"has no column {column}"):
        variants.read_results(write(tmp_path / "t.csv", [",".join(header), ",".join(row)]))


@pytest.mark.parametrize("old, new", [("11.712903", "11.71.2903"), ("4.3651583", ""), ("1.2452659", "nan"),
                                      ("0.0069183097", "6.9e-3 GHz"), ("1.1254278", "inf"), ("0.93454", "0.93.454"),
                                      ("-1.8716", "-1.87 dB"), ("0.0066069345", "nan")])
def test_reader_fails_on_a_garbled_number(tmp_path, old, new):
    with pytest.raises(VariantError, match="line 3 column .* not (a number|finite)"):
        variants.read_results(write(tmp_path / "t.csv", ["# c", HEADER, ROW.replace(old, new, 1)]))


@pytest.mark.parametrize("row, phrase", [
    (ROW + ",1", "does not hold 15 fields"),
    (ROW.rsplit(",", 1)[0], "does not hold 15 fields"),
    (ROW.replace("first", "nokit"), "variant 'nokit'"),
    (ROW.replace(",tt,", ",slow,"), "corner 'slow'"),
    (ROW.replace(",high,", ",mid,"), "mode 'mid'"),
])
def test_reader_fails_on_a_bad_row(tmp_path, row, phrase):
    with pytest.raises(VariantError, match=phrase):
        variants.read_results(write(tmp_path / "t.csv", [HEADER, row]))


def test_reader_fails_on_an_empty_table(tmp_path):
    with pytest.raises(VariantError, match="holds no rows"):
        variants.read_results(write(tmp_path / "t.csv", ["# c", HEADER]))
    with pytest.raises(VariantError, match="no column names"):
        variants.read_results(write(tmp_path / "u.csv", ["# c"]))


# COMMITTED RESULTS

def test_committed_table_is_generated_and_complete():
    first = TABLE.read_text().splitlines()[0]
    assert first.startswith("# Generated by python3 -m athwartcap.variants --write tests/cases/second_simulation.csv")
    assert " on commit " in first and "do not edit" in first
    rows = variants.read_results(TABLE)
    keys = Counter((row["variant"], row["corner"], row["mode"]) for row in rows)
    assert set(keys) == {(name, corner, mode) for name in variants.VARIANTS
                         for corner in variants.CORNERS for mode in variants.MODES}
    assert set(keys.values()) == {1}
    for row in rows:
        assert post.BAND_START_HZ / 1e9 <= row["mu_min_ghz"] <= post.SWEEP_STOP_HZ / 1e9
        assert post.SWEEP_START_HZ / 1e9 <= row["mu_wide_ghz"] <= post.SWEEP_STOP_HZ / 1e9
        assert row["mu_wide_min"] <= row["mu_min"]
        assert post.SWEEP_START_HZ / 1e9 <= row["mu_cm_ghz"] <= post.SWEEP_STOP_HZ / 1e9
        assert row["s11_db"] < 0


def test_committed_table_holds_the_sizes_of_its_variants(base):
    for row in variants.read_results(TABLE):
        size = variants.neutralisation(row["variant"], base, row["cn_w_um"], row["cn_l_um"]) \
            if row["variant"] == "cn_cascode" else variants.neutralisation(row["variant"], base)
        assert (row["cn_place"], row["cn_count"], row["cn_w_um"], row["cn_l_um"]) == (
            size.place, size.count, size.w_um, size.l_um)


def figures(variant, corner="tt", mode="high"):
    return next(row for row in variants.read_results(TABLE)
                if (row["variant"], row["corner"], row["mode"]) == (variant, corner, mode))


@pytest.mark.parametrize("variant, s21_db, mu_min, mu_min_ghz", [
    ("first", 11.71, 1.245, 4.4),
    ("rf_open", 12.02, 1.108, 3.2),
])
def test_committed_table_against_the_review(variant, s21_db, mu_min, mu_min_ghz):
    row = figures(variant)
    assert round(row["s21_db"], 2) == s21_db
    assert round(row["mu_min"], 3) == mu_min
    assert round(row["mu_min_ghz"], 1) == mu_min_ghz


def test_committed_times():
    first = TIMES.read_text().splitlines()[0]
    assert first.startswith("# Generated by python3 -m athwartcap.variants --write tests/cases/second_simulation.csv")
    rows = variants.read_times(TIMES)
    configs = Counter(row["config"] for row in rows)
    assert set(configs) == {str(variants.MAIN_CONFIG)} | {
        f"build/variants/{name}/cascode_driver.toml" for name in variants.VARIANTS}
    assert set(configs.values()) == {len(variants.CORNERS)}
    assert all(row["wall_s"] > 0 for row in rows)


# CANDIDATE STUDIES

def grid_candidate(**changes):
    axes = dict(fingers=13, group_b=1, step_fingers=1, r_b=450.0, r_f=3e3, c_f=4e-12, r_sh=400.0, c_in=5e-12,
                name="probe")
    return candidate.Candidate(**dict(axes, **changes))


def test_named_variants_are_study_devices(base):
    for name, (place, feedback) in variants.PLACE_OF.items():
        assert variants.variant_devices(name, base) == variants.study_devices(base, place, feedback)


def test_candidate_at_the_cascode_node(base):
    study = variants.candidate_study(grid_candidate(fingers=15, group_b=3))
    side = candidate.neutralisation_side(study.design)
    moved = by_name(study.devices)
    assert study.label == "screen-probe"
    assert study.design["legs"]["fingers"] == 15 and study.design["legs"]["order"].count("B") == 3
    assert "XCNP" not in moved and "XCNN" not in moved
    for half, other in (("P", "N"), ("N", "P")):
        for index in range(1, legs_of(base) + 1):
            assert moved[f"XCN{half}{index}"].nets == (f"X{half}{index}", f"G{other}")
            assert moved[f"XCN{half}{index}"].params == {"w": design.um(side), "l": design.um(side)}
    assert study.size == variants.Neutralisation("cascode", legs_of(base), side, side)
    assert moved["XMCSP1"].params["ng"] == 15


def test_candidate_at_the_output_takes_its_drawn_size():
    study = variants.candidate_study(grid_candidate(c_n_place="output", c_n_output_f=60e-15))
    size = study.design["capacitors"]["c_n"]
    moved = by_name(study.devices)
    assert moved["XCNP"].nets == ("OUTP", "GN") and moved["XCNN"].nets == ("OUTN", "GP")
    assert moved["XCNP"].params == {"w": design.um(size["w_um"]), "l": design.um(size["l_um"])}
    assert size["w_um"] > 6
    assert not [name for name in moved if name.startswith("XCNP") and name != "XCNP"]
    assert study.size.place == "output"


def test_candidate_without_neutralisation_or_feedback():
    study = variants.candidate_study(grid_candidate(c_n_place="none", r_f=None))
    names = set(by_name(study.devices))
    assert not {name for name in names if name.startswith("XCN") or name.startswith("XRF")}
    assert {"XCFP", "XCFN", "XRSHP", "XRSHN"} <= names
    assert study.size == variants.Neutralisation("none", 0, 0.0, 0.0)


@pytest.mark.parametrize("name", ["", "Probe", "a-b", "a b", "_a"])
def test_candidate_name_must_suit_a_folder(name):
    with pytest.raises(VariantError, match="candidate name"):
        variants.study_label(name)


def test_candidate_carries_its_cg_fingers_into_the_design(base):
    drawn = candidate.design_of(grid_candidate(cg_fingers=9), base)
    assert drawn["legs"]["fingers"] == 13 and drawn["legs"]["cg_fingers"] == 9
    names = by_name(design.devices(drawn))
    assert names["XMCGN9"].params["ng"] == 9 and names["XMCSN9"].params["ng"] == 13


def test_candidate_without_cg_fingers_has_cg_legs_like_its_cs_legs(base):
    wide = candidate.design_of(grid_candidate(cg_fingers=17), base)
    drawn = candidate.design_of(grid_candidate(fingers=11), wide)
    assert "cg_fingers" not in drawn["legs"] and design.cg_fingers(drawn) == 11


def test_candidate_of_no_cg_fingers_fails(base):
    with pytest.raises(candidate.CandidateError, match="a CG leg needs at least one finger, not 0"):
        candidate.design_of(grid_candidate(cg_fingers=0), base)


def test_candidate_off_the_drawable_range_fails():
    with pytest.raises(VariantError, match="candidate probe"):
        variants.candidate_study(grid_candidate(r_f=1e9))


def test_write_candidate(tmp_path):
    config, study = variants.write_candidate(grid_candidate(r_f=None), root=tmp_path)
    assert config == Path("build/variants/screen-probe/cascode_driver.toml")
    parsed = tomllib.loads((tmp_path / config).read_text())
    assert parsed["name"] == "cascode_driver-screen-probe"
    assert parsed["library"]["schematic"] == "build/variants/screen-probe/{cell}.spice"
    text = (tmp_path / "build/variants/screen-probe/cascode_driver.spice").read_text()
    assert text.startswith("* cascode_driver, study variant screen-probe")
    assert "XRFP" not in text and " m=" not in text


# ROWS MISSED ON THE SCHEMATIC

MISSED = ("sparam tt: mu_min_high=0.48855, s21_high_db=12.152\n"
          "row mu_wide_min_high, missed on the schematic: 0.4885519 (at least 1) at tt\n"
          "row mu_wide_min_low, met on the schematic: 1.1 (at least 1) at tt\n"
          "Not a sign-off. Schematic of cascode_driver; runs in build/signoff/x.sim.sparam/spec\n")


def test_missed_rows():
    assert variants.missed_rows(MISSED, "", "tt") == ["mu_wide_min_high"]
    assert variants.missed_rows(MISSED.replace("missed", "met"), "", "tt") == []


@pytest.mark.parametrize("stdout, stderr", [
    (MISSED, "Error: ngspice stopped\n"),
    (MISSED.replace("at tt\nrow", "at ss_hot\nrow", 1), ""),
    (MISSED + "note: something else\n", ""),
])
def test_missed_rows_with_any_other_line(stdout, stderr):
    assert variants.missed_rows(stdout, stderr, "tt") is None


# COMMIT OF A RUN

def git(folder, *arguments):
    subprocess.run(["git", *arguments], cwd=folder, check=True, capture_output=True)


def test_commit_of_a_clean_and_a_changed_tree(tmp_path):
    git(tmp_path, "init", "-q")
    for name in ("model.py", "table.csv"):
        (tmp_path / name).write_text("one\n")
    git(tmp_path, "add", ".")
    git(tmp_path, "-c", "user.name=t", "-c", "user.email=t@t", "commit", "-q", "-m", "one")
    head = subprocess.run(["git", "rev-parse", "HEAD"], cwd=tmp_path, capture_output=True, text=True).stdout.strip()
    assert variants.commit(tmp_path, clean=True) == head

    (tmp_path / "table.csv").write_text("two\n")
    assert variants.commit(tmp_path, ("table.csv",), clean=True) == head
    (tmp_path / "model.py").write_text("two\n")
    assert variants.commit(tmp_path, ("table.csv",)) == f"{head} with uncommitted changes to model.py"
    with pytest.raises(VariantError, match="uncommitted changes to model.py, so HEAD does not name the run"):
        variants.commit(tmp_path, ("table.csv",), clean=True)


# SUPPLY BENCH

SUPPLY_LOG = ("Note: Starting dynamic gmin stepping\nidd_high_ma = 4.0389798850e+01\n"
              "No. of Data Rows : 1\nidd_low_ma = 3.0808338982e+01\nidd_ratio = 7.6277525166e-01\n")
SUPPLY_PRINTED = {"idd_high_ma": "40.39", "idd_low_ma": "30.808", "idd_ratio": "0.76278"}


def supply_run(tmp_path, log=SUPPLY_LOG, printed=SUPPLY_PRINTED):
    (tmp_path / "run.log").write_text(log)
    return variants.Run("signoff/cascode_driver.toml", "tt", dict(printed), tmp_path, 1.0)


def test_supply_figures_at_the_digits_of_the_log(tmp_path):
    assert variants.supply_figures(supply_run(tmp_path)) == {
        "idd_high_ma": 40.38979885, "idd_low_ma": 30.808338982, "idd_ratio": 0.76277525166}


@pytest.mark.parametrize("log, printed, phrase", [
    (SUPPLY_LOG.replace("idd_low_ma = ", "idd_low = "), SUPPLY_PRINTED, "0 lines 'idd_low_ma = ...'"),
    (SUPPLY_LOG + "idd_ratio = 0.7\n", SUPPLY_PRINTED, "2 lines 'idd_ratio = ...'"),
    (SUPPLY_LOG.replace("4.0389798850e+01", "4.03897g8850e+01"), SUPPLY_PRINTED, "not a number"),
    (SUPPLY_LOG.replace("7.6277525166e-01", "nan"), SUPPLY_PRINTED, "not finite"),
    (SUPPLY_LOG, dict(SUPPLY_PRINTED, idd_high_ma="40.40"), "idd_high_ma is 40.38979885 in the log but 40.40"),
    (SUPPLY_LOG, {"idd_high_ma": "40.39", "idd_low_ma": "30.808"}, "printed no idd_ratio"),
])
def test_garbled_supply_run_fails(tmp_path, log, printed, phrase):
    with pytest.raises(VariantError, match=phrase):
        variants.supply_figures(supply_run(tmp_path, log, printed))


def test_supply_run_without_a_log_fails(tmp_path):
    with pytest.raises(VariantError, match="missing log"):
        variants.supply_figures(variants.Run("c", "tt", dict(SUPPLY_PRINTED), tmp_path, 1.0))


SUPPLY_HEADER = ",".join(variants.SUPPLY_COLUMNS)
SUPPLY_ROWS = ["tt,40.38979885,30.808338982,0.76277525166", "ss_hot,39.42,30.128,0.76429",
               "ff_cold,41.684,31.557,0.75705"]


def test_supply_reader(tmp_path):
    found = variants.read_supply(write(tmp_path / "s.csv", ["# c", SUPPLY_HEADER, *SUPPLY_ROWS]))
    assert list(found) == ["tt", "ss_hot", "ff_cold"]
    assert found["tt"] == {"idd_high_ma": 40.38979885, "idd_low_ma": 30.808338982, "idd_ratio": 0.76277525166}


@pytest.mark.parametrize("lines, phrase", [
    ([SUPPLY_HEADER, *SUPPLY_ROWS[:2]], "no row for ff_cold"),
    ([SUPPLY_HEADER, *SUPPLY_ROWS, SUPPLY_ROWS[0]], "corner tt is listed twice"),
    ([SUPPLY_HEADER, *SUPPLY_ROWS, "fs,1,1,1"], "corner 'fs'"),
    ([SUPPLY_HEADER.replace("idd_ratio", "ratio"), *SUPPLY_ROWS], "no column idd_ratio"),
    ([SUPPLY_HEADER, SUPPLY_ROWS[0].replace("30.808", "30,808"), *SUPPLY_ROWS[1:]], "does not hold 4 fields"),
    ([SUPPLY_HEADER, SUPPLY_ROWS[0].replace("40.38979885", "40.39 mA"), *SUPPLY_ROWS[1:]], "not a number"),
    ([SUPPLY_HEADER], "holds no rows"),
])
def test_garbled_supply_table_fails(tmp_path, lines, phrase):
    with pytest.raises(VariantError, match=phrase):
        variants.read_supply(write(tmp_path / "s.csv", lines))


def test_missing_supply_table_fails(tmp_path):
    with pytest.raises(VariantError, match="missing table"):
        variants.read_supply(tmp_path / "none.csv")


def test_supply_on_the_command_line_runs_the_first_driver_alone(capsys):
    with pytest.raises(SystemExit) as stop:
        variants.main(["--supply", "s.csv", "--variant", "rf_open"])
    assert stop.value.code == 2
    assert "--supply runs the first driver alone" in capsys.readouterr().err


# DEVICE FORMS OF A STUDY

def test_study_devices_default_to_the_schematic_form(base):
    assert variants.study_devices(base) == variants.study_devices(base, form="schematic", wiring=False)
    assert not [device for device in variants.study_devices(base) if "_" in device.name]


def test_candidate_confirmation_study_is_extracted_and_wired():
    plain = variants.candidate_study(grid_candidate(fingers=15, group_b=3))
    study = variants.candidate_study(grid_candidate(fingers=15, group_b=3), form="extracted", wiring=True)
    assert study.label == "screen-probe-extracted-wiring"
    assert study.design == plain.design
    # C_N of the extracted study takes the extracted model's neutralisation condition
    assert study.size.w_um == candidate.neutralisation_side(plain.design, extracted=True) != plain.size.w_um
    moved = by_name(study.devices)
    assert [name for name in moved if name.startswith("XMCSP1_")] == [f"XMCSP1_{k}" for k in range(1, 16)]
    assert moved["XMCSP1_1"].params["ng"] == 1 and moved["XMCSP1_1"].params["pre_layout"] == 0
    assert moved["XMCGP1_1"].nets[1] == "VCAGP"
    assert "RWP_drain_out" in moved and "CWP1_cascode_a_vss" in moved
    for half, other in (("P", "N"), ("N", "P")):
        assert moved[f"XCN{half}1"].nets == (f"X{half}1", f"G{other}")
    assert variants.legs(study.devices, "N") == variants.legs(plain.devices, "N")


@pytest.mark.parametrize("form, wiring, suffix", [("schematic", False, ""), ("extracted", False, "-extracted"),
                                                  ("extracted", True, "-extracted-wiring"),
                                                  ("schematic", True, "-schematic-wiring")])
def test_form_suffix(form, wiring, suffix):
    assert variants.form_suffix(form, wiring) == suffix


def test_unknown_form_fails(base):
    with pytest.raises(VariantError, match="device form 'nokit'"):
        variants.form_suffix("nokit")
    with pytest.raises(VariantError, match="device form 'nokit'"):
        variants.study_devices(base, form="nokit")


# SIGNOFF SIM COMMAND
def test_defines_reach_the_command_line(tmp_path, monkeypatch):
    called = []
    (tmp_path / "build/signoff/cascode_driver-first.sim.sparam/spec/sparam/tt").mkdir(parents=True)

    def run(command, **kwargs):
        called.append(command)
        return subprocess.CompletedProcess(command, 0, PRINTED, "")

    monkeypatch.setattr(variants.subprocess, "run", run)
    variants.simulate(variants.MAIN_CONFIG, "tt", tmp_path, defines=variants.FIRST_DEFINES)
    variants.simulate(variants.MAIN_CONFIG, "tt", tmp_path)
    assert called[0][-2:] == ["-D", "build=build/first"]
    assert "-D" not in called[1]


def test_second_simulation_without_the_first_build_fails(tmp_path):
    with pytest.raises(VariantError, match="build/first/cascode_driver.spice is missing; make first writes it"):
        variants.second_simulation(3.3, 3.3, root=tmp_path)
