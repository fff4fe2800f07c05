import csv
import re
from pathlib import Path

import pytest

from athwartcap import backannotation

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"
SMALL = CASES / "backannotation_small.spice"
TABLE = CASES / "backannotation.csv"
SECOND_TABLE = CASES / "backannotation_second.csv"
# The driver's own table, read from the main sign-off run's extraction
STACK_TABLE = CASES / "backannotation_stack.csv"
TABLES = (TABLE, SECOND_TABLE, STACK_TABLE)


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

def cells_of(table):
    header, _ = backannotation.load(table)
    assert header[0].startswith("Generated by python3 -m athwartcap.backannotation --cells ")
    cells = ROOT / header[0].split("--cells ", 1)[1].split()[0]
    assert cells.is_file(), f"extracted cells file {cells} is missing: run the sign-off first (make test)"
    return cells


@pytest.mark.parametrize("table", TABLES, ids=lambda path: path.stem)
def test_committed_table_is_its_layouts_extraction(table):
    # make test extracts every layout before pytest, so a table that no longer matches the
    # extraction of the layout it names fails here. Magic's figures move in about the fifth digit
    # between runs of the same layout.
    _, rows = backannotation.load(table)
    fresh = {tuple(row[:5]): row for row in rows_of(cells_of(table))}
    recorded = {tuple(row[name] for name in backannotation.COLUMNS[:5]): row for row in rows}
    assert set(recorded) == set(fresh)
    for key, row in recorded.items():
        # A shift row is a few milliohms for the legs' own current, so it is held to 0.1 mohm.
        absolute = 1e-4 if key[0] == "shift" else 2e-3
        assert float(row["total"]) == pytest.approx(float(fresh[key][5]), rel=1e-3, abs=absolute), key
        assert str(row["legs"]) == str(fresh[key][6]), key


def test_second_table_is_another_layouts():
    first = {tuple(row[name] for name in backannotation.COLUMNS[:5]): float(row["total"])
             for row in backannotation.load(TABLE)[1]}
    second = {tuple(row[name] for name in backannotation.COLUMNS[:5]): float(row["total"])
              for row in backannotation.load(SECOND_TABLE)[1]}
    key = ("capacitance", "P", "gate", "-", "vss")
    assert abs(first[key] - second[key]) > 10.0


@pytest.mark.parametrize("table", TABLES, ids=lambda path: path.stem)
def test_committed_table_gate_to_vss_matches_the_second_route(table):
    # The cells file is the one the last sign-off run of this tree extracted (make test runs the
    # sign-off before pytest). The table was written from the run that its first line names, so
    # it must still agree while the layout is unchanged. Magic's wiring repeats to about the 6th
    # digit between runs, which the relative bound of 1e-4 takes in.
    header, rows = backannotation.load(table)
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


# SOURCE SHIFT ON VSS
# The case's VSS wiring, port node VSS: RA to m; R1 from m to the first P source, R2 on to the
# second; R3 and R4 from the port to the N sources in a chain; RR from m to both replica sources,
# RB from the second P source to the replica bulks, RT from the first P source to the step switch
# source and RD from m to the VCA divider. The CS bulks sit on the port node.
SHIFT = CASES / "backannotation_shift.spice"


def shift_case(tmp_path, first, second):
    path = tmp_path / "shift.spice"
    path.write_text(SHIFT.read_text().replace("R1 VSS__m VSS__sp1 3.0", f"R1 VSS__m VSS__sp1 {first}")
                    .replace("R2 VSS__sp1 VSS__sp2 8.0", f"R2 VSS__sp1 VSS__sp2 {second}"))
    return path


def shifted(path):
    return {row[:3]: (row[3], row[4]) for row in backannotation.shifts(backannotation.analyse(backannotation.read(path)))}


@pytest.mark.parametrize("r1, r2", [(3.0, 8.0), (8.0, 3.0)])
def test_source_shift_by_hand(tmp_path, r1, r2):
    rows = shifted(shift_case(tmp_path, r1, r2))
    ra, rr, r3, r4 = 0.5, 5.0, 2.0, 6.0
    expected = {
        # Half an ampere at each CS source of each side: m sits at RA, the P sources at RA + R1 and
        # RA + R1 + R2 / 2, the N sources at R3 and R3 + R4 / 2, and the replica and its bulk, which
        # draw nothing, at m and at the second P source.
        ("vss:cs_source", "vss:replica_over_cs"): (-(r1 + r2 / 4), ra - (r3 + r4 / 4)),
        ("vss:cs_source", "vss:replica_over_bulk"): (-(r1 + r2 / 2),) * 2,
        ("vss:cs_source", "vss:cs_over_bulk"): (ra + r1 + r2 / 4, r3 + r4 / 4),
        # Two amperes into the replica sources through RR and RA
        ("vss:replica_source", "vss:replica_over_cs"): (2 * rr, 2 * (rr + ra)),
        ("vss:replica_source", "vss:replica_over_bulk"): (2 * rr,) * 2,
        ("vss:replica_source", "vss:cs_over_bulk"): (2 * ra, 0.0),
        # Two amperes into the step switch source through RT, R1 and RA
        ("vss:step_switch_source", "vss:replica_over_cs"): (-2 * r1, 2 * ra),
        ("vss:step_switch_source", "vss:replica_over_bulk"): (-2 * r1,) * 2,
        ("vss:step_switch_source", "vss:cs_over_bulk"): (2 * (r1 + ra), 0.0),
        # One ampere into the divider end through RD and RA
        ("vss:vca_divider", "vss:replica_over_cs"): (0.0, ra),
        ("vss:vca_divider", "vss:replica_over_bulk"): (0.0, 0.0),
        ("vss:vca_divider", "vss:cs_over_bulk"): (ra, 0.0),
    }
    assert len(rows) == 2 * len(expected)
    for (drawn, reading), sides in expected.items():
        for side, ohms in zip(("P", "N"), sides):
            value, legs = rows[(side, drawn, reading)]
            assert value == pytest.approx(ohms, abs=1e-9), (side, drawn, reading)
            assert legs == (2 if drawn == "vss:cs_source" else 0)


def test_source_shift_rows_in_the_table():
    # The shift case has no bypass capacitor or input plates for the other rows, so the table is
    # written from the small case, where the replica shares the R_B ends' VSS node.
    rows = [row for row in rows_of(SMALL) if row[0] == "shift"]
    assert {row[2] for row in rows} == {"vss:cs_source", "vss:replica_source"}
    assert {row[4] for row in rows} == set(backannotation.READINGS)
    cs = [row for row in rows if row[2] == "vss:cs_source"]
    assert all(float(row[7]) == pytest.approx(float(row[5]) * int(row[6]), abs=1e-4) for row in cs)
    # One leg a side, 0.5 ohm from each CS source and from the replica to the port
    legs = {row[1]: float(row[5]) for row in cs if row[4] == "vss:replica_over_cs"}
    assert legs == {"P": pytest.approx(-0.5), "N": pytest.approx(-0.5)}


def test_missing_port_node_fails(tmp_path):
    # Every node named VSS becomes a subnode, so the net keeps its port but loses the port node.
    title, subckt, body = SHIFT.read_text().split("\n", 2)
    path = tmp_path / "no_port.spice"
    path.write_text("\n".join([title, subckt, re.sub(r"(?<=\s)VSS(?=\s|$)", "VSS__pin", body, flags=re.MULTILINE)]))
    with pytest.raises(backannotation.BackAnnotationError, match="no port node VSS"):
        shifted(path)


def test_missing_replica_fails(tmp_path):
    path = tmp_path / "no_replica.spice"
    path.write_text("".join(line for line in SHIFT.read_text().splitlines(keepends=True)
                            if not line.startswith("XREP")))
    with pytest.raises(backannotation.BackAnnotationError, match="no replica finger"):
        shifted(path)


def test_unknown_resistor_to_vss_fails(tmp_path):
    path = tmp_path / "unknown.spice"
    path.write_text(SHIFT.read_text().replace("XRBOT vca VSS__d", "XRBOT gp VSS__d"))
    with pytest.raises(backannotation.BackAnnotationError, match="XRBOT joins VSS to a net"):
        shifted(path)


# CELLS WITH ONE NET'S WIRING

def devices_of(text):
    lines = [line.split() for line in text.splitlines() if line and not line.startswith("*")]
    assert not [tokens for tokens in lines if tokens[0][0] in "Cc"]
    return {tokens[0]: tokens for tokens in lines if tokens[0][0] == "X"}, \
        {tokens[0] for tokens in lines if tokens[0][0] in "Rr"}


def test_kept_wiring_shorts_every_other_net():
    devices, resistors = devices_of(backannotation.kept_wiring(SMALL))
    assert resistors == {"Rw10", "Rw11", "Rw12", "Rw13", "Rfloat0"}

    # Ports take their own names, every other net one of its nodes, and VSS keeps its subnodes.
    assert devices["X1"][1] == "OUTP" and devices["X4"][1] == "INP"
    assert devices["X1"][2] == devices["X3"][2] == devices["X8"][1]
    assert devices["X1"][2].startswith("vca__a_30_30")
    assert devices["X0"][2] == devices["X4"][2] == devices["X6"][2] != devices["X5"][2]
    assert devices["X0"][1] == devices["X1"][3]
    assert devices["X0"][3:5] == ["VSS__label6xt0", "VSS__label6xt0"]
    assert devices["X6"][1] == "IBIAS" and devices["X6"][3:] == ["VSS__label6xt2", "rppd", "l=3.23u", "w=2u",
                                                                "postsim=1"]


def test_kept_wiring_of_no_net_keeps_only_the_float_ties():
    devices, resistors = devices_of(backannotation.kept_wiring(SMALL, ()))
    assert resistors == {"Rfloat0"}
    assert devices["X0"][3:5] == ["VSS", "VSS"] and devices["X8"][2] == "VSS"


def test_kept_wiring_of_a_missing_port_fails():
    with pytest.raises(backannotation.BackAnnotationError, match="no net of port LOWPWR"):
        backannotation.kept_wiring(SMALL, ("LOWPWR",))


# STACK
# The shift case with the stacked bias: the replicas' gates and the step on the mirror node, a CG
# replica on each side from IBIAS to it, and r_vca from IBIAS to VCA in place of the divider.
STACK_EDITS = (("XREPP IBIAS IBIAS VSS__r", "XREPP mirror mirror VSS__r"),
               ("XREPN VSS__r IBIAS IBIAS", "XREPN VSS__r mirror mirror"),
               ("XSTEP IBIAS IBIAS sp", "XSTEP mirror mirror sp"),
               ("XRTOP VDD vca VSS rppd", "XRVCA IBIAS vca VSS rppd"),
               ("XRBOT vca VSS__d VSS rppd l=27.9u w=0.5u\n",
                "XREPCGP IBIAS IBIAS mirror VSS sg13_hv_nmos w=5.25u l=0.45u pre_layout=0\n"
                "XREPCGN mirror IBIAS IBIAS VSS sg13_hv_nmos w=5.25u l=0.45u pre_layout=0\n"))


def stack_case(tmp_path, edits=STACK_EDITS):
    text = SHIFT.read_text()
    for old, new in edits:
        assert old in text, old
        text = text.replace(old, new)
    path = tmp_path / "stack.spice"
    path.write_text(text)
    return path


def test_stack_shift_rows_are_the_dividers_less_the_vca_divider(tmp_path):
    divider = shifted(SHIFT)
    stack = shifted(stack_case(tmp_path))
    assert set(stack) == {key for key in divider if key[1] != "vss:vca_divider"}
    for key, (ohms, legs) in stack.items():
        assert ohms == pytest.approx(divider[key][0], abs=1e-9), key
        assert legs == divider[key][1]


def test_stack_replica_read_from_its_own_source(tmp_path):
    # RR is the replicas' own path to m, so the replica reading follows it alone.
    path = stack_case(tmp_path, STACK_EDITS + (("RR VSS__m VSS__r 5.0", "RR VSS__m VSS__r 1.5"),))
    value, _ = shifted(path)[("P", "vss:replica_source", "vss:replica_over_cs")]
    assert value == pytest.approx(2 * 1.5, abs=1e-9)


def test_stack_with_two_nets_under_the_ibias_diodes_fails(tmp_path):
    extra = ("XREPCGN mirror IBIAS IBIAS", "XREPCGN other IBIAS IBIAS")
    with pytest.raises(backannotation.BackAnnotationError, match="reach 2 nets and none reaches VSS"):
        shifted(stack_case(tmp_path, STACK_EDITS + (extra,)))


def test_stack_without_the_cs_replica_fails(tmp_path):
    path = stack_case(tmp_path)
    path.write_text("".join(line for line in path.read_text().splitlines(keepends=True)
                            if not line.startswith("XREPP") and not line.startswith("XREPN")))
    with pytest.raises(backannotation.BackAnnotationError, match="no replica finger"):
        shifted(path)
