import re
from pathlib import Path

import pytest

from athwartcap import design

ROOT = Path(__file__).resolve().parent.parent
BENCHES = sorted((ROOT / "benches").glob("*.sp"))


def bias_current_ua(text):
    found = re.findall(r"^Ibias\s+vdd\s+ibias\s+([0-9.]+)u\s*$", text, flags=re.MULTILINE | re.IGNORECASE)
    if len(found) != 1:
        raise ValueError(f"expected one 'Ibias vdd ibias <n>u' line, found {len(found)}")
    return float(found[0])


def test_every_bench_is_found():
    assert {path.stem for path in BENCHES} >= {"sparam", "compression", "supply"}


@pytest.mark.parametrize("path", BENCHES, ids=lambda path: path.stem)
def test_bench_bias_current_equals_design(path):
    assert bias_current_ua(path.read_text()) == design.load()["bias_current_ua"]


def test_bias_current_reader_refuses_missing_line():
    with pytest.raises(ValueError, match="found 0"):
        bias_current_ua("title\nVdd vdd 0 3.3\n")


def test_bias_current_reader_refuses_two_lines():
    with pytest.raises(ValueError, match="found 2"):
        bias_current_ua("Ibias vdd ibias 700u\nIbias vdd ibias 350u\n")


def test_bias_current_reader_sees_other_value():
    assert bias_current_ua("Ibias vdd ibias 701u\n") != 700
