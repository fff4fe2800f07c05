import pytest

from athwartcap import agreement, design, variants

TABLE = variants.read_results()

# Listed misses of the model against this table. The six cn_off rows missed the frequency bound
# (model minimum at 10 GHz, ngspice at 0.1 GHz) until the legs got the PSP substrate network.
MISSES = set()


@pytest.fixture(scope="module")
def results():
    return {(r["variant"], r["corner"], r["mode"]): r for r in agreement.compare(TABLE, design.load())}


def case(key):
    marks = [pytest.mark.xfail(reason="listed miss: mu minimum at the other band edge", strict=False)] \
        if key in MISSES else []
    return pytest.param(key, marks=marks, id="-".join(key))


KEYS = [(row["variant"], row["corner"], row["mode"]) for row in TABLE]


def test_table_holds_every_variant_corner_and_mode():
    assert len(KEYS) == len(set(KEYS)) == len(variants.VARIANTS) * len(variants.CORNERS) * len(variants.MODES)


@pytest.mark.parametrize("key", [case(key) for key in KEYS])
def test_model_within_bounds(results, key):
    assert agreement.misses(results[key]) == []


def test_gain_agrees_closely(results):
    # far inside the 3 dB bound: the largest difference on the table is under 0.1 dB
    worst = max(abs(r["s21_model"] - r["s21_ngspice"]) for r in results.values())
    assert worst < 0.1


def test_common_mode_and_reflection_agree_closely(results):
    # far inside the bounds: the largest differences on the table are 0.009 dB and 0.002
    assert max(abs(r["s11_model"] - r["s11_ngspice"]) for r in results.values()) < 0.05
    assert max(abs(r["cm_model"] - r["cm_ngspice"]) for r in results.values()) < 0.01


def test_rf_open_lowers_mu_in_both(results):
    for corner in variants.CORNERS:
        first, open_ = results[("first", corner, "high")], results[("rf_open", corner, "high")]
        assert open_["mu_model"] < first["mu_model"] and open_["mu_ngspice"] < first["mu_ngspice"]
        assert open_["s21_model"] > first["s21_model"] and open_["s21_ngspice"] > first["s21_ngspice"]


# THE BOUNDS THEMSELVES

def base():
    return {"s21_ngspice": 11.0, "s21_model": 11.0, "mu_ngspice": 1.2, "mu_model": 1.2, "ghz_ngspice": 4.0,
            "ghz_model": 4.0, "wide_ngspice": 1.1, "wide_model": 1.1, "wide_ghz_ngspice": 0.007,
            "wide_ghz_model": 0.007, "cm_ngspice": 0.93, "cm_model": 0.93, "cm_ghz_ngspice": 0.0066,
            "cm_ghz_model": 0.0066, "s11_ngspice": -1.9, "s11_model": -1.9}


@pytest.mark.parametrize("field, value, expected", [
    ("s21_model", 11.0 + 2.99, []), ("s21_model", 11.0 + 3.01, ["S21"]),
    ("s21_model", 11.0 - 3.01, ["S21"]), ("s21_model", 11.0 - 6.02, ["S21"]),
    ("mu_model", 1.2 + 0.149, []), ("mu_model", 1.2 - 0.151, ["mu minimum"]),
    ("wide_model", 1.1 + 0.151, ["wide minimum"]),
    ("ghz_model", 4.0 * 2.99, []), ("ghz_model", 4.0 * 3.01, ["mu frequency"]),
    ("ghz_model", 4.0 / 3.01, ["mu frequency"]), ("ghz_model", 40.0, ["mu frequency"]),
    ("wide_ghz_model", 0.007 / 3.01, ["wide frequency"]),
    ("s11_model", -1.9 + 2.99, []), ("s11_model", -1.9 - 2.99, []), ("s11_model", -1.9 + 3.01, ["S11"]),
    ("s11_model", -1.9 - 3.01, ["S11"]), ("s11_model", -1.9 - 6.02, ["S11"]),
    ("cm_model", 0.93 + 0.149, []), ("cm_model", 0.93 - 0.149, []), ("cm_model", 0.93 + 0.151, ["cm minimum"]),
    ("cm_model", 0.93 - 0.151, ["cm minimum"]), ("cm_model", 0.93 / 2, ["cm minimum"]),
    ("cm_ghz_model", 0.0066 * 2.99, []), ("cm_ghz_model", 0.0066 / 2.99, []),
    ("cm_ghz_model", 0.0066 * 3.01, ["cm frequency"]), ("cm_ghz_model", 0.0066 / 3.01, ["cm frequency"]),
    ("cm_ghz_model", 0.066, ["cm frequency"]),
])
def test_misses_at_each_bound(field, value, expected):
    result = base()
    result[field] = value
    assert agreement.misses(result) == expected


def test_unknown_variant_has_no_model_form():
    with pytest.raises(agreement.AgreementError, match="nokit"):
        agreement.model_variant({"variant": "nokit"}, "tt")


def test_report_block_must_be_there_once():
    with pytest.raises(agreement.AgreementError):
        agreement.replace_block("no markers here", "table")
    text = agreement.replace_block(f"head\n{agreement.BEGIN}\nold\n{agreement.END}\ntail", "new")
    assert "new" in text and "old" not in text
