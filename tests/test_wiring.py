import copy
from pathlib import Path

import numpy as np
import pytest

from athwartcap import design, halfmodel, wiring

ROOT = Path(__file__).resolve().parent.parent
TABLE = ROOT / "tests" / "cases" / "backannotation.csv"
FIRST = design.load()


def cells(side, net, to_side, to_net):
    for line in TABLE.read_text().splitlines():
        words = line.split(",")
        if words[:5] == ["capacitance", side, net, to_side, to_net]:
            return float(words[5])
    raise KeyError((side, net, to_side, to_net))


def by_name(elements):
    return {element.name: element for element in elements}


# HAND SUMS FROM THE TABLE
def test_gate_to_vss_is_split_across_the_gate_resistance():
    # the mean of both sides of gate to VSS and to other nets, half on each end
    total = sum(cells(side, "gate", "-", "vss") + cells(side, "gate", side, "other") + cells(side, "gate", "-", "other")
                for side in ("P", "N")) / 2 * 1e-15
    found = by_name(wiring.elements(FIRST))
    assert found["gate_vss"].value == pytest.approx(total / 2, rel=1e-9)
    assert found["cs_gate_vss"].value == pytest.approx(total / 2, rel=1e-9)


def test_cascode_elements_are_per_leg():
    found = by_name(wiring.elements(FIRST))
    assert found["cascode_a_drain"].value == pytest.approx(cells("P", "cascode", "P", "output") / 9 * 1e-15, rel=1e-4)
    assert found["cascode_a_drain"].value == found["cascode_b_drain"].value


def test_output_resistance_is_the_mean_of_the_sides_over_the_legs():
    per_leg = (133.8703 + 93.8563) / 2
    assert by_name(wiring.elements(FIRST))["drain_out"].value == pytest.approx(per_leg / 9, rel=1e-5)


def test_elements_scale_with_the_legs():
    more = copy.deepcopy(FIRST)
    more["legs"]["group_a"], more["legs"]["group_b"] = 6, 3
    first, other = by_name(wiring.elements(FIRST)), by_name(wiring.elements(more))
    assert other["gate_vss"].value == pytest.approx(first["gate_vss"].value * 6 / 8)
    assert other["gate_b_vss"].value == pytest.approx(first["gate_b_vss"].value * 3)
    assert other["drain_vss"].value == pytest.approx(first["drain_vss"].value)
    assert other["cascode_a_vss"].value == first["cascode_a_vss"].value
    assert other["in_vss"].value == first["in_vss"].value


def test_elements_take_arrays_of_legs():
    many = copy.deepcopy(FIRST)
    many["legs"]["group_a"], many["legs"]["group_b"] = np.array([8, 7]), np.array([1, 2])
    found = by_name(wiring.elements(many))
    assert found["gate_b_vss"].value[1] == pytest.approx(2 * found["gate_b_vss"].value[0])


def test_every_terminal_is_known():
    for part in wiring.PARTS:
        assert {part.first, part.second} <= set(wiring.TERMINALS)
        assert set(halfmodel.WIRING_NODES) | {"vca"} >= {part.first, part.second}


# FAILURES
def test_missing_table_fails(tmp_path):
    with pytest.raises(wiring.WiringError, match="missing back-annotation table"):
        wiring.elements(FIRST, tmp_path / "none.csv")


def write(tmp_path, text):
    path = tmp_path / "table.csv"
    path.write_text(text)
    return path


def test_garbled_value_fails(tmp_path):
    text = TABLE.read_text().replace("capacitance,P,gate,-,vss,183.5700", "capacitance,P,gate,-,vss,18x3.57", 1)
    with pytest.raises(wiring.WiringError, match="unparsed value"):
        wiring.elements(FIRST, write(tmp_path, text))


def test_negative_value_fails(tmp_path):
    text = TABLE.read_text().replace("capacitance,P,gate,-,vss,183.5700,8,22.9462", "capacitance,P,gate,-,vss,183.5700,8,-22.9462", 1)
    with pytest.raises(wiring.WiringError, match="not a finite size"):
        wiring.elements(FIRST, write(tmp_path, text))


def test_missing_cell_fails(tmp_path):
    lines = [line for line in TABLE.read_text().splitlines() if "output:pin" not in line]
    with pytest.raises(wiring.WiringError, match="no cell for drain_out"):
        wiring.elements(FIRST, write(tmp_path, "\n".join(lines) + "\n"))


def test_short_row_fails(tmp_path):
    with pytest.raises(wiring.WiringError, match="short"):
        wiring.elements(FIRST, write(tmp_path, TABLE.read_text() + "capacitance,P,gate\n"))


def test_table_without_rows_fails(tmp_path):
    header = "\n".join(TABLE.read_text().splitlines()[:4]) + "\n"
    with pytest.raises(wiring.WiringError, match="no rows"):
        wiring.elements(FIRST, write(tmp_path, header))


def test_bytes_that_are_not_text_fail(tmp_path):
    path = tmp_path / "table.csv"
    path.write_bytes(TABLE.read_bytes() + b"\xff\n")
    with pytest.raises(wiring.WiringError, match="unreadable"):
        wiring.elements(FIRST, path)
