import copy
import re
from pathlib import Path

import numpy as np
import pytest

from athwartcap import design, halfmodel, variants, wiring
from athwartcap.wiring import WiringError

ROOT = Path(__file__).resolve().parent.parent
TABLE = ROOT / "tests" / "cases" / "backannotation.csv"


@pytest.fixture(scope="module")
def base():
    return design.load()


def added(devices):
    return [device for device in devices if isinstance(device, wiring.Element)]


def garbled(tmp_path, old, new):
    text = TABLE.read_text()
    assert old in text
    path = tmp_path / "backannotation.csv"
    path.write_text(text.replace(old, new, 1))
    return path


# ELEMENT VALUES

def test_every_part_comes_out_positive(base):
    lumped = {item.name: item for item in wiring.elements(base)}
    assert set(lumped) == {part.name for part in wiring.PARTS}
    assert all(item.value > 0 for item in lumped.values())


def test_values_against_the_table_by_hand(base):
    lumped = {item.name: item.value for item in wiring.elements(base)}

    # gate to VSS and other, per leg on each side, mean of the sides, times 8 legs of group A,
    # half of it before the gate wiring
    side_p = 22.9462 + 0.6446 + 0.0635
    side_n = 23.0975 + 0.6446 + 0.0635
    assert lumped["gate_vss"] == pytest.approx((side_p + side_n) / 2 * 8 * 1e-15 / 2, rel=1e-9)
    assert lumped["cs_gate_vss"] == pytest.approx(lumped["gate_vss"], rel=1e-12)

    # VCA: half of the cells between common nets, all of the side's own
    common = 204.93 + 31.1938 + 21.3425
    assert lumped["vca_vss"] == pytest.approx((common / 2 + (5.6198 + 5.5588) / 2) * 1e-15, rel=1e-9)

    # equal-share R per leg times legs, over the design's legs
    assert lumped["drain_out"] == pytest.approx((133.8703 + 93.8563) / 2 / 9, rel=1e-9)
    assert lumped["gate_cs_gate"] == pytest.approx(11.0281 / 8, rel=1e-9)

    # VCA star: half the P to N gate resistance a side, twice the middle to the bypass a half
    assert lumped["cg_gate_star"] == pytest.approx(366.9053 / 9 / 2, rel=1e-9)
    assert lumped["star_vca"] == pytest.approx(2 * 9.5792, rel=1e-9)
    assert lumped["cascode_a_vss"] == pytest.approx((12.1725 + 0.0042) * 1e-15, rel=1e-9)


def test_values_follow_the_legs(base):
    wider = copy.deepcopy(base)
    wider["legs"].update(group_a=10, group_b=2, order="AAAAABBAAAAA")
    mine = {item.name: item.value for item in wiring.elements(base)}
    theirs = {item.name: item.value for item in wiring.elements(wider)}
    assert theirs["gate_vss"] == pytest.approx(mine["gate_vss"] * 10 / 8)
    assert theirs["gate_b_vss"] == pytest.approx(mine["gate_b_vss"] * 2)
    assert theirs["drain_vss"] == pytest.approx(mine["drain_vss"] * 12 / 9)
    assert theirs["drain_out"] == pytest.approx(mine["drain_out"] * 9 / 12)
    assert theirs["cascode_a_vss"] == pytest.approx(mine["cascode_a_vss"])
    assert theirs["vca_vss"] == pytest.approx(mine["vca_vss"])


# ELEMENTS ON THE NETS

@pytest.mark.parametrize("form", design.FORMS)
def test_cg_devices_move_to_their_own_nets(base, form):
    devices = wiring.wired(design.devices(base, form), base)
    for half in design.HALVES:
        cg = [device for device in devices if re.match(rf"XMCG{half}\d", device.name)]
        assert cg
        for device in cg:
            assert device.nets[1] == f"VCAG{half}"
            assert f"OUTD{half}" in (device.nets[0], device.nets[2])
            assert f"OUT{half}" not in device.nets
        others = [device for device in devices if not isinstance(device, wiring.Element)
                  and not device.name.startswith("XMCG")]
        assert not [device.name for device in others if {f"OUTD{half}", f"VCAG{half}"} & set(device.nets)]
    assert [device.name for device in devices if "VCA" in device.nets and device.name.startswith("XM")] == []


def test_output_devices_stay_on_the_pin(base):
    devices = {device.name: device for device in wiring.wired(design.devices(base, "extracted"), base)}
    for half in design.HALVES:
        assert devices[f"XRF{half}"].nets[0] == f"OUT{half}"
        assert devices[f"XRSH{half}"].nets[0] == f"OUT{half}"
        assert devices[f"XCN{half}"].nets[0] == f"OUT{half}"


def test_resistors_join_the_new_nets(base):
    elements = {item.name: item for item in added(wiring.wired(design.devices(base, "extracted"), base))}
    for half in design.HALVES:
        assert elements[f"RW{half}_drain_out"].nets == (f"OUTD{half}", f"OUT{half}")
        assert elements[f"RW{half}_cg_gate_star"].nets == (f"VCAG{half}", "VCAS")
        assert elements[f"RW{half}_star_vca"].nets == ("VCAS", "VCA")
        assert elements[f"RW{half}_gate_cs_gate"].nets == (f"G{half}", f"GC{half}")
    assert sorted(name for name in elements if name.startswith("R")) == [
        "RWN_cg_gate_star", "RWN_drain_out", "RWN_gate_cs_gate", "RWN_star_vca", "RWP_cg_gate_star",
        "RWP_drain_out", "RWP_gate_cs_gate", "RWP_star_vca"]


def test_one_capacitor_a_leg_on_the_cascode_nets(base):
    order = base["legs"]["order"]
    elements = added(wiring.wired(design.devices(base, "extracted"), base))
    per_leg = [part for part in wiring.PARTS if {part.first, part.second} & set(wiring.PER_LEG)]
    assert len(per_leg) == 8
    for half in design.HALVES:
        for part in per_leg:
            group = "A" if "cascode_a" in (part.first, part.second) else "B"
            found = [item for item in elements
                     if item.name.startswith(f"CW{half}") and item.name.endswith(f"_{part.name}")]
            legs = [index for index, letter in enumerate(order, start=1) if letter == group]
            assert [item.name for item in found] == [f"CW{half}{index}_{part.name}" for index in legs]
            for index, item in zip(legs, found):
                assert f"X{half}{index}" in item.nets


def test_every_element_lands_on_a_net_of_the_block(base):
    devices = design.devices(base, "extracted")
    nets = {net for device in devices for net in device.nets} | {f"{net}{half}" for net in ("OUTD", "VCAG", "GC")
                                                                  for half in design.HALVES} | {"VCAS"}
    elements = added(wiring.wired(devices, base))
    assert len(elements) == 2 * (len(wiring.PARTS) - 8 + 4 * 8 + 4 * 1)
    for item in elements:
        assert set(item.nets) <= nets, item
        assert item.nets[0] != item.nets[1]
        assert re.fullmatch(r"[RC]W\S+ \S+ \S+ [0-9.e+-]+", item.spice())


def test_wired_study_netlist_says_what_the_elements_are(base):
    text = variants.study_netlist("probe", base, variants.study_devices(base, form="extracted", wiring=True))
    lines = text.splitlines()
    start = lines.index("* LUMPED WIRING")
    assert "never go into the signed-off block" in lines[start + 1]
    assert all(re.match(r"[RC]W", line) for line in lines[start + 2:-1])
    assert lines[-1] == ".ends cascode_driver"
    assert " m=" not in text


def test_net_already_in_use_fails(base):
    devices = design.devices(base, "extracted") + [design.Device("XRX", "rppd", ("OUTDP", "VSS", "VSS"), {})]
    with pytest.raises(WiringError, match="net OUTDP is already in the device list"):
        wiring.wired(devices, base)


def test_device_list_without_cg_fails(base):
    devices = [device for device in design.devices(base, "extracted") if not device.name.startswith("XMCGN")]
    with pytest.raises(WiringError, match="half N has no CG devices"):
        wiring.wired(devices, base)


# THE TABLE
SHIFT_ROW = "shift,P,vss:cs_source,P,vss:replica_over_cs,-0.0812,9,-0.7309,ohm"


def test_shift_rows_may_be_negative():
    cells = wiring.read()
    row = cells[("shift", "P", "vss:cs_source", "P", "vss:replica_over_cs")]
    assert (row["total"], row["legs"], row["per_leg"], row["unit"]) == ("-0.0812", "9", "-0.7309", "ohm")
    assert len([key for key in cells if key[0] == "shift"]) == 36


def test_missing_table_fails(base, tmp_path):
    with pytest.raises(WiringError, match="missing back-annotation table"):
        wiring.elements(base, tmp_path / "backannotation.csv")


@pytest.mark.parametrize("old, new, message", [
    ("capacitance,P,gate,-,vss,183.5700,8,22.9462,fF", "capacitance,P,gate,-,vss,183.5700,8,22.94x2,fF",
     "unparsed value"),
    ("capacitance,P,gate,-,vss,183.5700,8,22.9462,fF", "capacitance,P,gate,-,vss,183.5700,8,32.9462,fF",
     "does not follow from total"),
    ("capacitance,P,gate,-,vss,183.5700,8,22.9462,fF", "capacitance,P,gate,-,vss,183.5700,8,22.9462,pF",
     "expected fF"),
    ("capacitance,P,gate,-,vss,183.5700,8,22.9462,fF", "capacitance,P,gate,-,vss,183.5700,8,22.9462",
     "is short"),
    ("capacitance,P,gate,-,vss,183.5700,8,22.9462,fF", "capacitance,P,gate,-,vss,183.5700,8,22.9462,fF,1",
     "more fields"),
    ("capacitance,P,gate,-,vss,183.5700,8,22.9462,fF", "capacitance,P,gates,-,vss,183.5700,8,22.9462,fF",
     "unknown capacitance cell"),
    ("capacitance,P,gate,-,vss,183.5700,8,22.9462,fF", "capacitance,P,gate,-,vdd,183.5700,8,22.9462,fF",
     "no cell gate to vss for gate_vss on side P"),
    ("resistance,N,output:pin,N,output:cg_drain,9.0473,9,81.4256,ohm",
     "resistance,N,output:pin,P,output:cg_drain,9.0473,9,81.4256,ohm", "unknown resistance cell"),
    ("resistance,N,output:pin,N,output:cg_drain,9.0473,9,81.4256,ohm",
     "resistance,N,output:pin,N,output:cg_drain,-9.0473,9,81.4256,ohm", "not a finite size"),
    ("capacitance,N,gate_b,-,vss,44.9500,1,44.9500,fF", "capacitance,N,gate_b,-,vss,nan,1,nan,fF",
     "not a finite size"),
    ("quantity,side,net", "quantity,sides,net", "lacks column 'side'"),
    (SHIFT_ROW, SHIFT_ROW.replace("-0.7309", "-0.8309"), "does not follow from total"),
    (SHIFT_ROW, SHIFT_ROW.replace("-0.0812", "-0.08x2"), "unparsed value"),
    (SHIFT_ROW, SHIFT_ROW.replace("-0.0812,9,-0.7309", "nan,9,nan"), "not a finite number"),
    (SHIFT_ROW, SHIFT_ROW.replace("ohm", "fF"), "shift in 'fF', expected ohm"),
    (SHIFT_ROW, SHIFT_ROW.replace("vss:replica_over_cs", "vss:replica_over_gate"), "unknown shift cell"),
    (SHIFT_ROW, SHIFT_ROW.replace("P,vss:cs_source,P", "P,vss:cs_source,N"), "unknown shift cell"),
    (SHIFT_ROW, SHIFT_ROW.replace("shift,P,vss:cs_source,P", "shift,-,vss:cs_source,-"), "unknown shift cell"),
    (SHIFT_ROW, SHIFT_ROW.replace("vss:cs_source", "vss:cs_drain"), "unknown shift cell"),
    ("capacitance,P,gate,P,gate_b,9.7028,8,1.2128,fF", "capacitance,P,gate,P,gate_b,9.7028,8,1.2128,fF\n"
     "capacitance,P,gate,P,gate_b,9.7028,8,1.2128,fF", "repeats the cell"),
])
def test_garbled_table_fails(base, tmp_path, old, new, message):
    with pytest.raises(WiringError, match=message):
        wiring.elements(base, garbled(tmp_path, old, new))


def test_table_of_other_bytes_fails(base, tmp_path):
    path = tmp_path / "backannotation.csv"
    path.write_bytes(TABLE.read_bytes().replace(b"capacitance,P,gate,-,vss", b"capacit\xe4nce,P,gate,-,vss"))
    with pytest.raises(WiringError, match="unreadable back-annotation table"):
        wiring.elements(base, path)


def test_table_of_no_rows_fails(base, tmp_path):
    path = tmp_path / "backannotation.csv"
    path.write_text("\n".join(TABLE.read_text().splitlines()[:4]) + "\n")
    with pytest.raises(WiringError, match="no rows"):
        wiring.elements(base, path)


def test_rows_of_another_quantity_are_left_alone(base, tmp_path):
    path = garbled(tmp_path, "resistance,P,vca:bypass", "resistance_loop,P,vca:bypass,P,vca:cg_gate,32.0386,9,"
                   "288.3473,ohm\nresistance,P,vca:bypass")
    assert wiring.elements(base, path) == wiring.elements(base)


def test_study_with_a_garbled_table_fails_as_a_variant_error(base, tmp_path, monkeypatch):
    monkeypatch.setattr(wiring, "TABLE", tmp_path / "backannotation.csv")
    with pytest.raises(variants.VariantError, match="lumped wiring: missing back-annotation table"):
        variants.study_devices(base, form="extracted", wiring=True)


def test_element_on_a_terminal_without_a_net_fails(base, monkeypatch):
    extra = wiring.Part("floating_vss", "C", "floating", "vss", (("gate", "vss"),), "legs_a")
    monkeypatch.setattr(wiring, "PARTS", wiring.PARTS + (extra,))
    with pytest.raises(WiringError, match="floating_vss: terminal floating has no net"):
        wiring.wired(design.devices(base, "extracted"), base)


# ELEMENTS OF THE MODEL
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
        assert set(halfmodel.WIRING_NODES) | {"vca", "vca_star"} >= {part.first, part.second}


# FAILURES
def test_missing_table_of_elements_fails(tmp_path):
    with pytest.raises(wiring.WiringError, match="missing back-annotation table"):
        wiring.elements(FIRST, tmp_path / "none.csv")


def write_table(tmp_path, text):
    path = tmp_path / "table.csv"
    path.write_text(text)
    return path


def test_garbled_value_fails(tmp_path):
    text = TABLE.read_text().replace("capacitance,P,gate,-,vss,183.5700", "capacitance,P,gate,-,vss,18x3.57", 1)
    with pytest.raises(wiring.WiringError, match="unparsed value"):
        wiring.elements(FIRST, write_table(tmp_path, text))


def test_negative_value_fails(tmp_path):
    text = TABLE.read_text().replace("capacitance,P,gate,-,vss,183.5700,8,22.9462", "capacitance,P,gate,-,vss,183.5700,8,-22.9462", 1)
    with pytest.raises(wiring.WiringError, match="not a finite size"):
        wiring.elements(FIRST, write_table(tmp_path, text))


def test_missing_cell_fails(tmp_path):
    lines = [line for line in TABLE.read_text().splitlines() if "output:pin" not in line]
    with pytest.raises(wiring.WiringError, match="no cell output:pin to output:cg_drain for drain_out"):
        wiring.elements(FIRST, write_table(tmp_path, "\n".join(lines) + "\n"))


def test_short_row_fails(tmp_path):
    with pytest.raises(wiring.WiringError, match="short"):
        wiring.elements(FIRST, write_table(tmp_path, TABLE.read_text() + "capacitance,P,gate\n"))


def test_table_without_rows_fails(tmp_path):
    header = "\n".join(TABLE.read_text().splitlines()[:4]) + "\n"
    with pytest.raises(wiring.WiringError, match="no rows"):
        wiring.elements(FIRST, write_table(tmp_path, header))


def test_bytes_that_are_not_text_fail(tmp_path):
    path = tmp_path / "table.csv"
    path.write_bytes(TABLE.read_bytes() + b"\xff\n")
    with pytest.raises(wiring.WiringError, match="unreadable"):
        wiring.elements(FIRST, path)
