import copy
import json
import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from athwartcap import biasstudy, candidate, design, drawn, halfmodel, variants, wiring
from athwartcap.candidate import Candidate
from athwartcap.wiring import WiringError

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"
TABLE = CASES / "backannotation.csv"
PDK_ROOT = os.environ.get("PDK_ROOT", "/opt/pdk")
MAGIC_RC = Path(PDK_ROOT) / "ihp-sg13g2" / "libs.tech" / "magic" / "ihp-sg13g2.magicrc"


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


def test_values_against_the_table_by_hand():
    # The figures are the first layout's, with the divider's VCA
    lumped = {item.name: item.value for item in wiring.elements(wiring.first_layout())}

    # gate to VSS and other, per leg on each side, mean of the sides, times 8 legs of group A,
    # half of it before the gate wiring
    side_p = 22.9500 + 0.6446 + 0.0635
    side_n = 23.1000 + 0.6446 + 0.0635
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


def test_first_layout_keeps_the_table_figures():
    # per leg of the table times the first layout's legs, or over them for R, as the table holds them
    cells = wiring.read()
    counts = {"legs_a": 8, "legs_b": 1, "legs": 9}
    found = {item.name: item.value for item in wiring.elements(wiring.first_layout())}
    for part in wiring.PARTS:
        value = sum(wiring.part_value(cells, part, side) for side in wiring.SIDES) / 2
        if part.scale in counts:
            value = value / counts[part.scale] if part.kind == "R" else value * counts[part.scale]
        assert found[part.name] == pytest.approx(value, rel=1e-12), part.name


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


@pytest.mark.parametrize("bias", ["divider", "stack"])
def test_every_element_lands_on_a_net_of_the_block(base, bias):
    base = base if bias == "divider" else design.load(CASES / "stack_driver.json")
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
    ("capacitance,P,gate,-,vss,183.6000,8,22.9500,fF", "capacitance,P,gate,-,vss,183.6000,8,22.95x0,fF",
     "unparsed value"),
    ("capacitance,P,gate,-,vss,183.6000,8,22.9500,fF", "capacitance,P,gate,-,vss,183.6000,8,32.9500,fF",
     "does not follow from total"),
    ("capacitance,P,gate,-,vss,183.6000,8,22.9500,fF", "capacitance,P,gate,-,vss,183.6000,8,22.9500,pF",
     "expected fF"),
    ("capacitance,P,gate,-,vss,183.6000,8,22.9500,fF", "capacitance,P,gate,-,vss,183.6000,8,22.9500",
     "is short"),
    ("capacitance,P,gate,-,vss,183.6000,8,22.9500,fF", "capacitance,P,gate,-,vss,183.6000,8,22.9500,fF,1",
     "more fields"),
    ("capacitance,P,gate,-,vss,183.6000,8,22.9500,fF", "capacitance,P,gates,-,vss,183.6000,8,22.9500,fF",
     "unknown capacitance cell"),
    ("capacitance,P,gate,-,vss,183.6000,8,22.9500,fF", "capacitance,P,gate,-,vdd,183.6000,8,22.9500,fF",
     "no cell gate to vss for gate_vss on side P"),
    ("resistance,N,output:pin,N,output:cg_drain,9.0473,9,81.4256,ohm",
     "resistance,N,output:pin,P,output:cg_drain,9.0473,9,81.4256,ohm", "unknown resistance cell"),
    ("resistance,N,output:pin,N,output:cg_drain,9.0473,9,81.4256,ohm",
     "resistance,N,output:pin,N,output:cg_drain,-9.0473,9,81.4256,ohm", "not a finite size"),
    ("capacitance,N,gate_b,-,vss,44.9640,1,44.9640,fF", "capacitance,N,gate_b,-,vss,nan,1,nan,fF",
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


def test_element_on_a_terminal_without_a_net_fails(base, monkeypatch, tmp_path):
    extra = wiring.Part("floating_vss", "C", "floating", "vss", (("gate", "vss"),), "legs_a")
    monkeypatch.setattr(wiring, "PARTS", wiring.PARTS + (extra,))
    split = tmp_path / "split.csv"
    split.write_text(wiring.SPLIT.read_text() + "floating_vss,fixed,1,1.0,fF\n")
    monkeypatch.setattr(wiring, "SPLIT", split)
    with pytest.raises(WiringError, match="floating_vss: terminal floating has no net"):
        wiring.wired(design.devices(base, "extracted"), base)


# ELEMENTS OF THE MODEL
FIRST = wiring.first_layout()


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
    assert found["cascode_a_drain"].value == pytest.approx(found["cascode_b_drain"].value, rel=1e-12)


def test_output_resistance_is_the_mean_of_the_sides_over_the_legs():
    per_leg = (133.8703 + 93.8563) / 2
    assert by_name(wiring.elements(FIRST))["drain_out"].value == pytest.approx(per_leg / 9, rel=1e-5)


def test_elements_take_arrays_of_sizes():
    many = copy.deepcopy(FIRST)
    many["legs"].update(group_a=np.array([8, 7]), group_b=np.array([1, 2]), fingers=np.array([13, 15]),
                        order=np.array(["AAAABAAAA", "AABAAABAA"], dtype=object))
    many["capacitors"]["c_in"] = {"w_um": np.array([57.0, 65.0]), "l_um": np.array([57.0, 65.0])}
    found = by_name(wiring.elements(many))
    for index in range(2):
        one = copy.deepcopy(FIRST)
        one["legs"].update(group_a=[8, 7][index], group_b=[1, 2][index], fingers=[13, 15][index],
                           order=["AAAABAAAA", "AABAAABAA"][index])
        one["capacitors"]["c_in"] = {"w_um": [57.0, 65.0][index], "l_um": [57.0, 65.0][index]}
        for item in wiring.elements(one):
            assert found[item.name].value[index] == pytest.approx(item.value, rel=1e-12), item.name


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
    text = TABLE.read_text().replace("capacitance,P,gate,-,vss,183.6000", "capacitance,P,gate,-,vss,18x3.60", 1)
    with pytest.raises(wiring.WiringError, match="unparsed value"):
        wiring.elements(FIRST, write_table(tmp_path, text))


def test_negative_value_fails(tmp_path):
    text = TABLE.read_text().replace("capacitance,P,gate,-,vss,183.6000,8,22.9500", "capacitance,P,gate,-,vss,183.6000,8,-22.9500", 1)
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


# SCALING
# Gate to VSS and other nets, one half before the gate wiring, by hand from the table, Magic's
# coefficients and the split of the first layout (tests/cases/wiring_split.csv).
GATE_TABLE_FF = 0.5 * 8 * ((22.9500 + 0.6446 + 0.0635) + (23.1000 + 0.6446 + 0.0635)) / 2
GATE_SPLIT_FF = {"bars_a": (83.12, 21.6486), "bus_a": (166.985, 17.8150), "c_ac_top": (142.4, 5.3233),
                 "c_f_perimeter": (208.8, 0.2053), "crossings_a": (98.91, 13.2984), "fingers_a": (104, 38.2914),
                 "fixed": (1, 7.9701), "towers_a": (20, 14.1859)}


def metal5_plate_ff(side):
    # 0.6 um rim round the MIM; 7.136 aF/um2 and 27.527 aF/um to the substrate
    plate = side + 1.2
    return (plate * plate * 7.136 + 4 * plate * 27.527) / 1000


def gate_vss_ff(plates_ff, drawn_now):
    first = 0.5 * (metal5_plate_ff(57) + metal5_plate_ff(51) + metal5_plate_ff(2.6))
    total = sum(estimate for _, estimate in GATE_SPLIT_FF.values())
    scaled = sum(estimate * drawn_now.get(name, first_value) / first_value
                 for name, (first_value, estimate) in GATE_SPLIT_FF.items()) / total
    return 0.5 * plates_ff + (GATE_TABLE_FF - first) * scaled


def sized(fingers, c_in, c_f):
    result = copy.deepcopy(FIRST)
    result["legs"]["fingers"] = fingers
    result["capacitors"]["c_in"] = {"w_um": c_in, "l_um": c_in}
    result["capacitors"]["c_f"] = {"w_um": c_f, "l_um": c_f}
    return result


def test_metal5_plate_is_magics_lone_figure():
    # Magic's extraction of a lone 57 um cap_cmim (Back-annotation of the extracted cells, Scaling)
    # puts 30.5796 fF on it
    assert wiring.plate(57.0, 57.0) * 1e15 == pytest.approx(30.5796, abs=1e-4)
    assert metal5_plate_ff(57) == pytest.approx(30.5796, abs=1e-4)


def test_gate_of_more_fingers_and_larger_plates_by_hand():
    # 15 fingers: 12.65 um span, 12.05 um gate bar, 19.45 um pitch. The bus runs from R_B's pad at
    # -1.275 um to 175.65 um (P) or 185.65 um (N); every source strap crosses it. Six towers of the
    # gaps of legs 1-3 and 6-8 fit C_IN (0 to 66.2 um) and C_F (114.2 to 172.4 um), the first on C_F
    # only 3.5 um wide.
    drawn_now = {"bars_a": 8 * 12.05, "bus_a": (176.925 + 186.925) / 2, "c_f_perimeter": 4 * 57 + 4.8,
                 "crossings_a": 9 * 12.65, "fingers_a": 8 * 15, "towers_a": 3 * 4 + 3.5 + 2 * 4}
    plates = metal5_plate_ff(65) + metal5_plate_ff(57) + metal5_plate_ff(2.6)
    found = by_name(wiring.elements(sized(15, 65.0, 57.0)))
    assert found["gate_vss"].value * 1e15 == pytest.approx(gate_vss_ff(plates, drawn_now), rel=1e-5)
    assert found["gate_vss"].value * 1e15 == pytest.approx(110.312, abs=1e-3)


def test_gate_of_fewer_fingers_and_smaller_plates_by_hand():
    # 11 fingers: 9.33 um span, 16.13 um pitch. The third gap's tower meets C_IN (0 to 46.2 um) over
    # 0.81 um only and is not drawn; the sixth meets C_F (94.2 to 135.4 um) over 3.58 um.
    drawn_now = {"bars_a": 8 * 8.73, "bus_a": (147.045 + 157.045) / 2, "c_f_perimeter": 4 * 40 + 4.8,
                 "crossings_a": 9 * 9.33, "fingers_a": 8 * 11, "towers_a": 2 * 4 + 3.58 + 2 * 4}
    plates = metal5_plate_ff(45) + metal5_plate_ff(40) + metal5_plate_ff(2.6)
    found = by_name(wiring.elements(sized(11, 45.0, 40.0)))
    assert found["gate_vss"].value * 1e15 == pytest.approx(gate_vss_ff(plates, drawn_now), rel=1e-5)
    assert found["gate_vss"].value * 1e15 == pytest.approx(78.053, abs=1e-3)


def test_gate_that_misses_a_plate_carries_its_caps_channel_track():
    # 3 of 9 legs in group B leave the gate one tower, under C_IN; it reaches C_F by a 1 um Metal4
    # track from C_IN's tab to the right edge, valued at 8.948 aF/um2 and 2 x 29.083 aF/um
    item = copy.deepcopy(FIRST)
    item["legs"].update(group_a=6, group_b=3, order="ABAABAABA")
    quantities = drawn.quantities(item)
    assert quantities["towers_a"] == pytest.approx(4.0)
    track_ff = quantities["gate_track"] * (8.948 + 2 * 29.083) / 1000
    assert quantities["gate_track"] > 200
    plates = 0.5 * (metal5_plate_ff(57) + metal5_plate_ff(51) + metal5_plate_ff(2.6))
    rest = GATE_TABLE_FF - plates
    total = sum(estimate for _, estimate in GATE_SPLIT_FF.values())
    scaled = sum(estimate * quantities[name] / first if name != "fixed" else estimate
                 for name, (first, estimate) in GATE_SPLIT_FF.items()) / total
    expected = plates + 0.5 * track_ff + rest * scaled
    assert by_name(wiring.elements(item))["gate_vss"].value * 1e15 == pytest.approx(expected, rel=1e-9)


def test_vca_resistance_follows_its_feeder_by_hand():
    # The CG gates reach the VCA column over a 1 um Metal4 track, 88 mohm a square. A longer R_F
    # widens the small row and moves the column right by as much as R_F grows.
    longer = copy.deepcopy(FIRST)
    longer["resistors"]["r_f"]["l_um"] = 11.4 + 100.0
    first, other = by_name(wiring.elements(FIRST)), by_name(wiring.elements(longer))
    assert other["cg_gate_star"].value - first["cg_gate_star"].value == pytest.approx(0.088 * 100.0, rel=1e-9)
    assert other["star_vca"].value - first["star_vca"].value == pytest.approx(0.088 * 100.0, rel=1e-9)
    assert other["drain_out"].value - first["drain_out"].value == pytest.approx(0.044 * 100.0, rel=1e-9)


def test_cascode_follows_the_fingers():
    # the CG's strips follow the fingers, the Metal3 strap the span of 12.65 um against 10.99 um
    first, other = by_name(wiring.elements(FIRST)), by_name(wiring.elements(sized(15, 57.0, 51.0)))
    ratio = (10.1547 * 15 / 13 + 1.1206 * 12.65 / 10.99) / (10.1547 + 1.1206)
    assert other["cascode_a_drain"].value == pytest.approx(first["cascode_a_drain"].value * ratio, rel=1e-5)
    assert other["cascode_a_drain"].value == pytest.approx(11.0658e-15 * ratio, rel=1e-5)


def test_design_without_a_size_the_rule_reads_fails():
    item = copy.deepcopy(FIRST)
    del item["capacitors"]["c_f"]["w_um"]
    with pytest.raises(WiringError, match="the design has no capacitors.c_f.w_um"):
        wiring.elements(item)


def test_design_of_an_unknown_cascode_bias_fails():
    item = copy.deepcopy(FIRST)
    item["cascode_bias"] = "ladder"
    with pytest.raises(WiringError, match="cascode_bias 'ladder' is not one of divider, stack"):
        wiring.elements(item)
    with pytest.raises(WiringError, match="cascode_bias 'ladder'"):
        wiring.shift_table(item)


def test_stack_design_without_r_vca_fails():
    item = design.load(CASES / "stack_driver.json")
    del item["resistors"]["r_vca"]
    with pytest.raises(WiringError, match="the design has no resistors.r_vca.w_um"):
        wiring.elements(item)


def test_stack_design_does_not_read_the_divider():
    item = design.load(CASES / "stack_driver.json")
    item["resistors"]["r_bot"] = {"w_um": 0.5, "l_um": 500.0}
    assert by_name(wiring.elements(item))["vca_vss"].value == \
        by_name(wiring.elements(design.load(CASES / "stack_driver.json")))["vca_vss"].value


def test_a_legs_plan_follows_the_wider_device():
    # 17 CG fingers over 15 CS fingers: the CG's span of 14.31 um sets the pitch and the strap
    item = sized(15, 57.0, 51.0)
    item["legs"]["cg_fingers"] = 17
    legs = drawn.leg_quantities(item)
    assert legs["leg_span"] == pytest.approx(17 * 0.83 + 0.2)
    assert legs["pitch"] == pytest.approx(17 * 0.83 + 0.2 + 2 * (0.4 + 2.0) + 2.0)
    assert drawn.quantities(item)["leg_span"] == pytest.approx(legs["leg_span"])
    item["legs"]["cg_fingers"] = 2.5
    with pytest.raises(WiringError, match="legs.cg_fingers 2.5 is not a count"):
        wiring.elements(item)


# THE STACK
# The stack draws the first driver's sizes with its replicas left of R_B and r_vca in place of the
# divider, and its own extraction is tests/cases/backannotation_stack.csv. Its elements come from
# the first layout's table and the rule alone.
STACK = design.load(CASES / "stack_driver.json")
STACK_TABLE = CASES / "backannotation_stack.csv"
STACK_BOUND = {"C": 0.04, "R": 0.001}     # worst on 30f34ab: drain_vss 3.0 % low, vca_vss 2.2 % high


def table_element(cells, part, item):
    """A part summed from a table as elements() sums the first one, on the design's legs."""
    legs = {"legs_a": item["legs"]["group_a"], "legs_b": item["legs"]["group_b"]}
    legs["legs"] = legs["legs_a"] + legs["legs_b"]
    value = sum(wiring.part_value(cells, part, side) for side in wiring.SIDES) / len(wiring.SIDES)
    if part.scale in legs:
        value = value * legs[part.scale] if part.kind == "C" else value / legs[part.scale]
    return value


@pytest.mark.parametrize("part", wiring.PARTS, ids=[part.name for part in wiring.PARTS])
def test_stack_elements_against_the_stack_table(part):
    element = by_name(wiring.elements(STACK))[part.name]
    found = table_element(wiring.read(STACK_TABLE), part, STACK)
    assert element.value == pytest.approx(found, rel=STACK_BOUND[part.kind])


def test_stack_legs_are_the_first_drivers():
    names = [part.name for part in wiring.PARTS if part.scale.startswith("per_leg")]
    assert {item.name: item.value for item in wiring.elements(STACK, names=names)} == \
        {item.name: item.value for item in wiring.elements(FIRST, names=names)}


def test_stack_moves_the_columns_by_hand():
    # Without the replica (4.66 um and the gap) and r_bot (31.52 um and the gap) the N half's small
    # row ends 40.18 um further left, and MIRROR's column stands 3.2 um before the OUT and VCA
    # columns. The VCA feeders, 1 um of Metal4, lose 36.98 um at 88 mohm a square. So does the 2 um
    # OUT feeder, while the P half's OUT pin rises by MIRROR's track (1.8 um) less the 0.25 um
    # that the step switch's fingers stand under the replica's, up a 2 um column.
    first, stack = by_name(wiring.elements(FIRST)), by_name(wiring.elements(STACK))
    moved = (1.86 + 2.8 + 2.0) + (27.9 + 2 * 0.61 + 2 * 1.2 + 2.0) - 3.2
    assert moved == pytest.approx(36.98)
    for name in ("cg_gate_star", "star_vca"):
        assert first[name].value - stack[name].value == pytest.approx(0.088 * moved, rel=1e-9)
    risen = (1.8 - 0.25) / 2
    assert first["drain_out"].value - stack["drain_out"].value == \
        pytest.approx(0.044 * moved - 0.044 * risen, rel=1e-9)
    assert stack["cg_gate_star"].value == pytest.approx(308.3298 / 2 / 9, rel=1e-4)


def test_shift_rows_of_a_stack_are_its_own():
    assert wiring.shift_table(FIRST) == wiring.TABLE
    assert wiring.shift_table(STACK) == STACK_TABLE
    cells = wiring.read(wiring.shift_table(STACK))
    row = cells[("shift", "P", "vss:replica_source", "P", "vss:replica_over_cs")]
    assert float(row["total"]) == pytest.approx(4.9398)
    assert ("shift", "P", "vss:vca_divider", "P", "vss:replica_over_cs") not in cells


def test_design_of_another_finger_width_fails():
    item = copy.deepcopy(FIRST)
    item["transistor"]["finger_um"] = 4.0
    with pytest.raises(WiringError, match="is not the 5 um of the first layout"):
        wiring.elements(item)


def test_leg_order_unlike_the_counts_fails():
    item = copy.deepcopy(FIRST)
    item["legs"].update(group_a=6, group_b=3)
    with pytest.raises(WiringError, match="does not hold 6 A and 3 B legs"):
        wiring.elements(item)


def test_part_that_would_go_negative_fails(tmp_path):
    # 5 fF a leg to VSS is 20 fF a half before the gate wiring, under the 28.1 fF of the plates
    text = TABLE.read_text()
    for side, old in (("P", "183.6000,8,22.9500"), ("N", "184.8000,8,23.1000")):
        text = text.replace(f"capacitance,{side},gate,-,vss,{old}", f"capacitance,{side},gate,-,vss,40.0000,8,5.0000")
    with pytest.raises(WiringError, match="gate_vss: the table holds 22.83 fF, less than the 28.15 fF"):
        wiring.elements(sized(13, 40.0, 40.0), write_table(tmp_path, text))


def test_resistance_under_its_tracks_fails(tmp_path):
    text = TABLE.read_text().replace("resistance,-,vca:bypass,-,vca:star,9.5792", "resistance,-,vca:bypass,-,vca:star,5.0000")
    with pytest.raises(WiringError, match="star_vca: the table holds 10 ohm, less than the 16.79 ohm"):
        wiring.elements(FIRST, write_table(tmp_path, text))


def test_table_of_another_layout_fails(tmp_path):
    text = TABLE.read_text().replace("capacitance,P,gate,-,vss,183.6000,8,22.9500",
                                     "capacitance,P,gate,-,vss,183.6000,7,26.2286")
    with pytest.raises(WiringError, match="the table is of another layout"):
        wiring.elements(FIRST, write_table(tmp_path, text))


# THE SPLIT
def split_with(tmp_path, old, new):
    text = wiring.SPLIT.read_text()
    assert old in text
    path = tmp_path / "split.csv"
    path.write_text(text.replace(old, new, 1))
    return path


@pytest.mark.parametrize("old, new, message", [
    ("gate_vss,towers_a,20,14.1859,fF", "gate_vss,towers_a,20,14.18x9,fF", "unparsed value"),
    ("gate_vss,towers_a,20,14.1859,fF", "gate_vss,towers_a,20,-14.1859,fF", "not a finite size"),
    ("gate_vss,towers_a,20,14.1859,fF", "gate_vss,towers_a,0,14.1859,fF", "which is 0 on the first layout"),
    ("gate_vss,towers_a,20,14.1859,fF", "gate_vss,towers,20,14.1859,fF", "which the plan does not draw"),
    ("gate_vss,towers_a,20,14.1859,fF", "gate_vsss,towers_a,20,14.1859,fF", "is no capacitance part"),
    ("gate_vss,towers_a,20,14.1859,fF", "drain_out,towers_a,20,14.1859,fF", "is no capacitance part"),
    ("gate_vss,towers_a,20,14.1859,fF", "gate_vss,towers_a,20,14.1859,pF", "expected fF"),
    ("gate_vss,towers_a,20,14.1859,fF", "gate_vss,towers_a,20,14.1859", "does not hold part"),
    ("gate_vss,towers_a,20,14.1859,fF", "gate_vss,towers_a,20,14.1859,fF\ngate_vss,towers_a,20,1.0,fF", "repeats"),
    ("in_vss,c_in_top,226.4,8.4635,fF\nin_vss,fixed,1,1.2515,fF\n", "", "no split of in_vss"),
    ("in_vss,c_in_top,226.4,8.4635,fF\nin_vss,fixed,1,1.2515,fF", "in_vss,fixed,1,0.0000,fF", "sums to nothing"),
])
def test_garbled_split_fails(tmp_path, old, new, message):
    with pytest.raises(WiringError, match=message):
        wiring.elements(FIRST, split=split_with(tmp_path, old, new))


def test_missing_split_fails(tmp_path):
    with pytest.raises(WiringError, match="missing wiring split"):
        wiring.elements(FIRST, split=tmp_path / "none.csv")


def test_split_of_other_bytes_fails(tmp_path):
    path = tmp_path / "split.csv"
    path.write_bytes(wiring.SPLIT.read_bytes() + b"gate_vss,\xff\n")
    with pytest.raises(WiringError, match="unreadable wiring split"):
        wiring.elements(FIRST, split=path)


def test_coefficients_are_the_kits(tmp_path):
    magic = wiring.magic_coefficients(Path(PDK_ROOT) / wiring.MAGIC_TECH)
    for metal, (area, perimeter) in (("m2", wiring.METAL2), ("m4", wiring.METAL4), ("m5", wiring.METAL5)):
        assert (magic["area"][metal], magic["perimeter"][metal]) == (area, perimeter)
        assert magic["sheet"][metal] == wiring.SHEET_MOHM
    garbled = tmp_path / "extract.tech"
    garbled.write_text("variants ()\n defaultareacap allm5 metal5 x\n")
    with pytest.raises(WiringError, match="cannot read"):
        wiring.magic_coefficients(garbled)
    with pytest.raises(WiringError, match="cannot read Magic's tech file"):
        wiring.magic_coefficients(tmp_path / "none.tech")


# THE PLAN AGAINST THE GENERATOR
# Each design is drawn by layout/cascode_driver.py and the quantities measured on it are held to
# athwartcap.drawn's plan.
PLANNED = {
    "first": None,
    "wide_group_b": Candidate(15, 3, 1, 1000.0, 40e3, 6e-12, 1000.0, 7e-12),
    "second_layout": Candidate(15, 3, 2, 1000.0, 40e3, 6e-12, 1000.0, 7e-12),
    "no_step": Candidate(11, 1, 0, 300.0, 2e3, 2e-12, 300.0, 3e-12),
    "c_in_missed": Candidate(11, 3, 1, 450.0, 5e3, 6e-12, 400.0, 3e-12),
    "group_b_missed": Candidate(12, 2, 1, 450.0, 3e3, 2e-12, 400.0, 3e-12),
    "greatest_end": ("divider", CASES / "grid_ends" / "greatest.json"),
    "stack_driver": ("stack", CASES / "stack_driver.json"),
    "stack_second_layout": ("stack", CASES / "second_layout.json"),
    "stack_least_end": ("stack", CASES / "grid_ends" / "least.json"),
}


def planned_design(name):
    item = PLANNED[name]
    if item is None:
        return wiring.first_layout()
    if isinstance(item, Candidate):
        return candidate.design_of(item)
    circuit, path = item
    loaded = design.load(path)
    return loaded if design.cascode_bias(loaded) == circuit else biasstudy.variant(loaded, circuit)


def tool_python():
    python = os.environ.get("PYTHON_EXE")
    if not python:
        pytest.fail("PYTHON_EXE is not set; it names the Python with the klayout module")
    if shutil.which("magic") is None:
        pytest.fail("magic not found on PATH")
    return python


def device_layouts(design_path, folder):
    listing = folder / "devices.tcl"
    run = dict(capture_output=True, text=True, cwd=ROOT, timeout=600)
    result = subprocess.run([sys.executable, str(ROOT / "layout" / "device_list.py"), "--design", str(design_path),
                             "--output", str(listing)], **run)
    assert result.returncode == 0, result.stderr
    result = subprocess.run(["magic", "-dnull", "-noconsole", "-rcfile", str(MAGIC_RC), str(ROOT / "layout" / "devices.tcl")],
                            env={**os.environ, "DEVICE_LIST": str(listing), "DEVICE_DIR": str(folder)},
                            stdin=subprocess.DEVNULL, **run)
    assert "failed" not in result.stderr + result.stdout, result.stdout
    result = subprocess.run([tool_python(), str(ROOT / "layout" / "devices_fix.py"), str(folder)], **run)
    assert result.returncode == 0, result.stderr


@pytest.mark.parametrize("name", list(PLANNED))
def test_plan_is_what_the_generator_draws(name, tmp_path):
    python = tool_python()
    design_path = tmp_path / "design.json"
    chosen = planned_design(name)
    design_path.write_text(json.dumps(chosen))
    device_layouts(design_path, tmp_path)
    result = subprocess.run([python, "-m", "athwartcap.wiringsplit", "--design", str(design_path), "--devices",
                             str(tmp_path), "--measure"], capture_output=True, text=True, cwd=ROOT, timeout=600)
    assert result.returncode == 0, result.stderr
    found = json.loads(result.stdout)
    assert len(found["measured"]) >= 15
    for key, value in found["measured"].items():
        assert found["planned"][key] == pytest.approx(value, abs=1e-6), key


def test_split_is_what_the_tool_writes(tmp_path):
    python = tool_python()
    device_layouts(wiring.FIRST_LAYOUT, tmp_path)
    output = tmp_path / "split.csv"
    result = subprocess.run([python, "-m", "athwartcap.wiringsplit", "--devices", str(tmp_path), "--write", str(output)],
                            capture_output=True, text=True, cwd=ROOT, timeout=1200,
                            env={**os.environ, "PDK_ROOT": PDK_ROOT})
    assert result.returncode == 0, result.stderr
    rows = [line for line in output.read_text().splitlines() if not line.startswith("#")]
    assert rows == [line for line in wiring.SPLIT.read_text().splitlines() if not line.startswith("#")]
