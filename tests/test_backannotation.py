import csv
from pathlib import Path

import pytest

from athwartcap import backannotation

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"
SMALL = CASES / "backannotation_small.spice"
TABLE = CASES / "backannotation.csv"


def rows_of(path):
    return backannotation.table(backannotation.analyse(backannotation.read(path)))


def cell(rows, quantity, side, net, to_side, to_net):
    found = [row for row in rows if row[:5] == (quantity, side, net, to_side, to_net)]
    assert len(found) == 1, found
    return float(found[0][5])


def variant(tmp_path, old, new):
    text = SMALL.read_text()
    assert old in text
    path = tmp_path / "cells.spice"
    path.write_text(text.replace(old, new, 1))
    return path


# SECOND ROUTE
# Gate to VSS capacitance by net names alone, with no wiring groups and none of the module's
# classification. CG fingers are those with a channel end named OUT<side>, the cascode names are
# their other ends, CS fingers join a cascode name to VSS, and the group A gate is the CS gate name
# that shares a cap_cmim with IN<side>. Then every C line joining that name to VSS is summed.

def gate_to_vss_by_names(path, side):
    lines = [line.split() for line in Path(path).read_text().splitlines()]
    name = lambda node: node.split("__")[0]
    mos = [tokens[1:5] for tokens in lines if tokens and tokens[0][0] == "X" and "sg13_hv_nmos" in tokens]
    caps = [tokens[1:3] for tokens in lines if tokens and tokens[0][0] == "X" and "cap_cmim" in tokens]
    cascodes = set()
    for drain, gate, source, bulk in mos:
        if name(drain) == f"OUT{side}":
            cascodes.add(name(source))
        if name(source) == f"OUT{side}":
            cascodes.add(name(drain))
    gates = {name(gate) for drain, gate, source, bulk in mos
             if {name(drain), name(source)} & cascodes and "VSS" in {name(drain), name(source)}}
    driven = {name(plate) for pair in caps if f"IN{side}" in map(name, pair) for plate in pair} & gates
    assert len(driven) == 1, driven
    gate = driven.pop()
    farads = 0.0
    for tokens in lines:
        if tokens and tokens[0][0] == "C" and sorted(map(name, tokens[1:3])) == sorted(["VSS", gate]):
            farads += backannotation.number(tokens[3], "second route")
    return farads * 1e15


# CAPACITANCE CELLS

def test_capacitor_between_two_named_groups_lands_in_its_cell():
    rows = rows_of(SMALL)
    assert cell(rows, "capacitance", "N", "gate", "P", "output") == pytest.approx(0.3, abs=1e-6)
    assert not [row for row in rows if row[:5] == ("capacitance", "P", "output", "N", "gate")]


def test_both_orders_of_a_pair_land_in_one_cell():
    rows = rows_of(SMALL)
    assert cell(rows, "capacitance", "P", "cascode", "P", "output") == pytest.approx(1.1, abs=1e-6)
    assert cell(rows, "capacitance", "P", "gate", "-", "vss") == pytest.approx(4.5, abs=1e-6)
    assert cell(rows, "capacitance", "N", "gate", "-", "vss") == pytest.approx(2.0, abs=1e-6)


def test_small_case_gate_to_vss_matches_the_second_route():
    rows = rows_of(SMALL)
    for side in ("P", "N"):
        assert cell(rows, "capacitance", side, "gate", "-", "vss") == pytest.approx(
            gate_to_vss_by_names(SMALL, side), abs=1e-6)


# WIRING RESISTANCE

def test_two_parallel_resistors_in_series_with_a_third():
    # 2 ohm from the input plate, then 6 and 3 ohm in parallel to the CS gate: 2 + 2 = 4 ohm
    rows = rows_of(SMALL)
    assert cell(rows, "resistance", "P", "input:cin_plate", "P", "gate:cs_gate") == pytest.approx(4.0, abs=1e-9)
    assert cell(rows, "resistance", "P", "gate:rb_end", "P", "gate:cs_gate") == pytest.approx(7.0, abs=1e-9)


def test_unequal_pin_resistances_keep_their_sides():
    rows = rows_of(SMALL)
    assert cell(rows, "resistance", "P", "output:pin", "P", "output:cg_drain") == pytest.approx(7.0, abs=1e-9)
    assert cell(rows, "resistance", "N", "output:pin", "N", "output:cg_drain") == pytest.approx(8.0, abs=1e-9)
    assert cell(rows, "resistance", "P", "vca:bypass", "P", "vca:cg_gate") == pytest.approx(10.0, abs=1e-9)
    assert cell(rows, "resistance", "N", "vca:bypass", "N", "vca:cg_gate") == pytest.approx(20.0, abs=1e-9)


# FAILURES

def test_net_in_capacitor_lines_only_fails(tmp_path):
    path = variant(tmp_path, "Cw7 ", "Cw8 mystery__a_1_1t0 VSS 1f\nCw7 ")
    with pytest.raises(backannotation.BackAnnotationError, match=rf"{path}:\d+: .*mystery"):
        rows_of(path)


def test_missing_bypass_capacitor_fails(tmp_path):
    path = variant(tmp_path, "X8 vca__a_30_30t0 VSS__label6xt3 cap_cmim l=57u w=57u\n", "")
    with pytest.raises(backannotation.BackAnnotationError, match=rf"{path}: VCA from the bypass to all CG gates: no start"):
        rows_of(path)


def test_missing_file_fails(tmp_path):
    path = tmp_path / "absent.spice"
    with pytest.raises(backannotation.BackAnnotationError, match=rf"{path}: cannot read"):
        backannotation.read(path)


def test_garbled_value_fails_with_file_and_line(tmp_path):
    path = variant(tmp_path, "Cw6 net_9_9_1_1 VSS 0.2f", "C12 a b 1.2xf")
    line = path.read_text().splitlines().index("C12 a b 1.2xf") + 1
    with pytest.raises(backannotation.BackAnnotationError, match=rf"{path}:{line}: cannot read the value '1.2xf'"):
        backannotation.read(path)


def test_unknown_line_fails(tmp_path):
    path = variant(tmp_path, "Rfloat0 ", "L1 VSS gp__a_20_20t0 1n\nRfloat0 ")
    with pytest.raises(backannotation.BackAnnotationError, match=rf"{path}:\d+: cannot read the line starting 'L1'"):
        backannotation.read(path)


def test_low_resistor_to_ground_fails(tmp_path):
    path = variant(tmp_path, "Rfloat0 net_9_9_1_1 0 1e15", "Rfloat0 net_9_9_1_1 0 1e3")
    with pytest.raises(backannotation.BackAnnotationError, match=rf"{path}:\d+: Rfloat0 ties"):
        rows_of(path)


# COMMITTED TABLE

def test_committed_table_gate_to_vss_matches_the_second_route():
    # The cells file is the one the last sign-off run of this tree extracted (make test runs the
    # sign-off before pytest). The table was written from the run that its first line names, so
    # it must still agree while the layout is unchanged. Magic's wiring repeats to about the 6th
    # digit between runs, which the relative bound of 1e-4 takes in.
    header, rows = backannotation.load(TABLE)
    assert header[0].startswith("Generated by python3 -m athwartcap.backannotation --cells ")
    cells = ROOT / header[0].split("--cells ", 1)[1].split()[0]
    assert cells.is_file(), f"extracted cells file {cells} is missing: run the sign-off first (make test)"
    recorded = {row["side"]: float(row["total"]) for row in rows
                if row["quantity"] == "capacitance" and row["net"] == "gate" and row["to_net"] == "vss"}
    assert set(recorded) == {"P", "N"}
    fresh = rows_of(cells)
    for side in ("P", "N"):
        second = gate_to_vss_by_names(cells, side)
        assert cell(fresh, "capacitance", side, "gate", "-", "vss") == pytest.approx(second, abs=1e-3)
        assert recorded[side] == pytest.approx(second, rel=1e-4)

    # The two sides differ by far more than the tolerance, so swapped sides would show.
    assert abs(recorded["P"] - recorded["N"]) > 0.5


# EQUAL SHARES
class Chain:
    """Source s, then R1 to node a and R2 on to node b, all one net."""

    def __init__(self, first, second):
        parent = {node: "s" for node in ("s", "a", "b")}
        self.groups = type("Groups", (), {"find": staticmethod(lambda node: parent[node])})()
        self.cells = type("Cells", (), {"path": "chain"})()
        self.wires = [backannotation.Element("R1", ("s", "a"), first, "chain"),
                      backannotation.Element("R2", ("a", "b"), second, "chain")]


@pytest.mark.parametrize("first, second", [(3.0, 8.0), (8.0, 3.0)])
def test_equal_shares_by_hand(first, second):
    # half an ampere leaves at a and at b: the power-equivalent resistance is R1 + R2 / 4
    chain = Chain(first, second)
    shared = backannotation.equal_share(chain, {"s"}, {"a", "b"}, "chain")
    assert shared == pytest.approx(first + second / 4)
    assert backannotation.effective(chain, {"s"}, {"a", "b"}, "chain") == pytest.approx(first)


def test_equal_share_to_one_sink_is_the_path():
    assert backannotation.equal_share(Chain(3.0, 8.0), {"s"}, {"b"}, "chain") == pytest.approx(11.0)


def test_equal_share_without_sinks_fails():
    with pytest.raises(backannotation.BackAnnotationError, match="no end terminal"):
        backannotation.equal_share(Chain(3.0, 8.0), {"s"}, set(), "chain")


def test_committed_table_holds_equal_shares_above_the_shorted_figures():
    rows = list(csv.reader(line for line in TABLE.read_text().splitlines() if not line.startswith("#")))[1:]
    shorted = {tuple(row[1:5]): float(row[5]) for row in rows if row[0] == "resistance"}
    shared = {tuple(row[1:5]): float(row[5]) for row in rows if row[0] == "resistance_shared"}
    assert shared and set(shared) <= set(shorted)
    for key, value in shared.items():
        assert value >= shorted[key] - 1e-4, key


def test_committed_vca_star_reproduces_the_side_figure():
    # a + b of the star is the bypass to one side's CG gates, measured on its own
    rows = list(csv.reader(line for line in TABLE.read_text().splitlines() if not line.startswith("#")))[1:]
    cell = {tuple(row[:5]): float(row[5]) for row in rows}
    between = cell[("resistance", "-", "vca:cg_gate_p", "-", "vca:cg_gate_n")]
    middle = cell[("resistance", "-", "vca:bypass", "-", "vca:star")]
    side = cell[("resistance", "P", "vca:bypass", "P", "vca:cg_gate")]
    assert between / 2 + middle == pytest.approx(side, rel=0.01)
