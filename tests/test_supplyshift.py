from pathlib import Path

import pytest

from athwartcap import backannotation, design, residual, supplyshift, variants

ROOT = Path(__file__).resolve().parent.parent
TABLE = ROOT / supplyshift.TABLE
SMALL = ROOT / "tests" / "cases" / "backannotation_small.spice"

# Bounds of the second simulation: the model against signoff sim on the same cells, per corner
HIGH_BOUND_MA = 0.05
LOW_BOUND_MA = 0.1


@pytest.fixture(scope="module")
def rows():
    return supplyshift.read(TABLE)


# THE RECORDED RUNS

def test_table_names_its_run():
    first = TABLE.read_text().split("\n", 1)[0]
    assert variants.COMMIT_LINE.match(first), first
    assert "--run be65def " in first


@pytest.mark.parametrize("corner", residual.CORNERS)
@pytest.mark.parametrize("netlist", supplyshift.NETLISTS)
def test_model_repeats_ngspice_on_the_same_wiring(rows, netlist, corner):
    # vss_only against the model with the source shift, no_wiring against the model without it
    row = rows[(netlist, corner)]
    assert row["model_idd_high_ma"] == pytest.approx(row["idd_high_ma"], abs=HIGH_BOUND_MA)
    assert row["model_idd_low_ma"] == pytest.approx(row["idd_low_ma"], abs=LOW_BOUND_MA)


@pytest.mark.parametrize("corner", residual.CORNERS)
def test_vss_wiring_alone_gives_the_rise(rows, corner):
    layout = residual.signoff_values()[("idd_high_ma", corner)]
    plain, vss = rows[("no_wiring", corner)]["idd_high_ma"], rows[("vss_only", corner)]["idd_high_ma"]
    assert (vss - plain) / (layout - plain) == pytest.approx(1.0, abs=0.1)


def test_model_columns_are_the_model_now(rows):
    first = design.first_driver()
    for (netlist, corner), row in rows.items():
        if corner != "tt":
            continue
        now = supplyshift.model(first, corner, supplyshift.NETLISTS[netlist][1])
        for name, value in now.items():
            assert row[name] == pytest.approx(value, rel=1e-6), (netlist, name)


# NETLISTS

def test_netlists_keep_the_vss_wiring_or_none(tmp_path):
    configs = supplyshift.write_netlists(SMALL, tmp_path)
    assert set(configs) == set(supplyshift.NETLISTS)
    vss = (tmp_path / configs["vss_only"]).with_suffix(".spice").read_text()
    plain = (tmp_path / configs["no_wiring"]).with_suffix(".spice").read_text()
    assert vss == backannotation.kept_wiring(SMALL, ("VSS",))
    assert plain == backannotation.kept_wiring(SMALL, ())
    assert "Rw10 VSS VSS__label6xt0 0.5" in vss and "Rw10" not in plain
    assert 'schematic = "build/variants/supply-vss-only/{cell}.spice"' in (tmp_path / configs["vss_only"]).read_text()
    bias = (tmp_path / configs["vss_only"]).parent / "bias.spice"
    assert ".param bias_current=700u" in bias.read_text().splitlines()


# FAILURES

def garbled(tmp_path, old, new):
    text = TABLE.read_text()
    assert old in text
    path = tmp_path / "supply_shift.csv"
    path.write_text(text.replace(old, new, 1))
    return path


@pytest.mark.parametrize("old, new, message", [
    ("vss_only,tt,42.", "vss_only,tt,4x2.", "unparsed figure"),
    ("vss_only,tt,", "vss_wide,tt,", "unknown netlist"),
    ("no_wiring,ss_hot,", "no_wiring,tt,", "repeats no_wiring at tt"),
    ("netlist,corner,", "netlists,corner,", "columns are"),
])
def test_garbled_table_fails(tmp_path, old, new, message):
    with pytest.raises(supplyshift.ShiftError, match=message):
        supplyshift.read(garbled(tmp_path, old, new))


def test_table_without_a_netlist_fails(tmp_path):
    path = tmp_path / "supply_shift.csv"
    path.write_text("".join(line for line in TABLE.read_text().splitlines(keepends=True)
                            if not line.startswith("no_wiring,")))
    with pytest.raises(supplyshift.ShiftError, match="no row for no_wiring"):
        supplyshift.read(path)


def test_missing_table_fails(tmp_path):
    with pytest.raises(FileNotFoundError):
        supplyshift.read(tmp_path / "none.csv")


def test_missing_cells_file_fails(tmp_path, capsys):
    assert supplyshift.main(["--cells", str(tmp_path / "none.spice"), "--run", "be65def"]) == 1
    assert "cannot read the extracted cells file" in capsys.readouterr().err
