import copy
import json
import os
import subprocess
import sys
from pathlib import Path

import pytest

from athwartcap import design, deviceform, schematic
from athwartcap.design import DesignError

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"
LAYOUT = ROOT / "layout"


def edited(where, value):
    """The committed design with the key at a dotted path set to value, or removed if value is None."""
    result = copy.deepcopy(design.load())
    *sections, key = where.split(".")
    part = result
    for section in sections:
        part = part[section]
    if value is None:
        del part[key]
    else:
        part[key] = value
    return result


def written(tmp_path, data):
    path = tmp_path / "design.json"
    path.write_text(json.dumps(data))
    return path


# LEGAL DESIGNS

def test_committed_design_loads():
    design.check(design.load())


@pytest.mark.parametrize("where, value", [
    ("transistor.finger_um", 1e-9),
    ("resistors.r_f.w_um", 1e-9),
    ("capacitors.c_n.l_um", 1e-9),
    ("group_b_switch.w_um", 1e-9),
    ("bias_current_ua", 1e-9),
    ("bias_current_ua", 700),
    ("legs.fingers", 1),
    ("replica.fingers", 1),
    ("replica.finger_um", None),
    ("replica.step.switch_fingers", 1),
    ("replica.step.fingers", 0),
    ("legs.cg_fingers", 1),
])
def test_least_legal_value_loads(tmp_path, where, value):
    loaded = design.load(written(tmp_path, edited(where, value)))
    assert len(design.devices(loaded)) > 0


def test_step_of_no_fingers_loads_without_its_sizes(tmp_path):
    data = edited("replica.step", {"fingers": 0})
    names = [device.name for device in design.devices(design.load(written(tmp_path, data)))]
    assert not any(name.startswith("XMSTEP") for name in names)


# ILLEGAL VALUES

@pytest.mark.parametrize("where, value, kind", [
    ("transistor.finger_um", -5.0, "positive finite number"),
    ("transistor.l_um", 0.0, "positive finite number"),
    ("resistors.r_f.w_um", -1.0, "positive finite number"),
    ("capacitors.c_n.l_um", 0, "positive finite number"),
    ("group_b_switch.w_um", 0.0, "positive finite number"),
    ("replica.finger_um", 0.0, "positive finite number"),
    ("bias_current_ua", -700, "positive finite number"),
    ("bias_current_ua", 0, "positive finite number"),
    ("bias_current_ua", float("nan"), "positive finite number"),
    ("capacitors.c_in.w_um", float("inf"), "positive finite number"),
    ("bias_current_ua", "700", "positive finite number"),
    ("bias_current_ua", True, "positive finite number"),
    ("legs.fingers", -13, "positive integer"),
    ("legs.fingers", 0, "positive integer"),
    ("legs.fingers", "13", "positive integer"),
    ("legs.fingers", 13.0, "positive integer"),
    ("legs.fingers", True, "positive integer"),
    ("legs.group_b", 0, "positive integer"),
    ("replica.fingers", 0, "positive integer"),
    ("replica.step.fingers", -1, "integer of zero or more"),
    ("replica.step.fingers", False, "integer of zero or more"),
    ("replica.step.switch_fingers", 0, "positive integer"),
    ("legs.cg_fingers", 0, "positive integer"),
    ("legs.cg_fingers", -9, "positive integer"),
    ("legs.cg_fingers", "9", "positive integer"),
    ("legs.cg_fingers", 9.0, "positive integer"),
    ("legs.cg_fingers", False, "positive integer"),
    ("replica.step.finger_um", 0.0, "positive finite number"),
    ("transistor.model", "", "non-empty string"),
    ("ports", [], "non-empty list"),
    ("legs", 13, "object"),
])
def test_illegal_value_fails_naming_its_key(where, value, kind):
    with pytest.raises(DesignError, match=rf"design: {where.replace('.', '[.]')} must be an? {kind}"):
        design.check(edited(where, value))


@pytest.mark.parametrize("where", ["legs.fingers", "resistors.r_f.w_um", "capacitors.c_byp", "replica.step",
                                   "replica.step.fingers", "group_b_switch.l_um", "bias_current_ua"])
def test_missing_key_fails_naming_it(where):
    with pytest.raises(DesignError, match=rf"design has no '{where.replace('.', '[.]')}'"):
        design.check(edited(where, None))


def test_step_sizes_are_read_when_the_step_has_fingers():
    data = edited("replica.step", {"fingers": 1})
    with pytest.raises(DesignError, match=r"has no 'replica[.]step[.]finger_um'"):
        design.check(data)


def test_extra_resistor_is_checked():
    data = edited("resistors.r_spare", {"w_um": 0.5, "l_um": -2.0})
    with pytest.raises(DesignError, match=r"resistors[.]r_spare[.]l_um must be a positive"):
        design.check(data)


def test_bad_file_fails_in_load(tmp_path):
    path = written(tmp_path, edited("legs.fingers", -13))
    with pytest.raises(DesignError, match=rf"design file {path}: legs[.]fingers must be a positive integer, not -13"):
        design.load(path)


def test_design_file_that_is_not_text_fails_naming_it(tmp_path):
    path = tmp_path / "design.json"
    path.write_bytes(b'{"cell": "\xe4"}')
    with pytest.raises(DesignError, match=rf"design file {path} is not UTF-8 text: byte 0xe4 at offset 10"):
        design.load(path)


def test_not_an_object_fails(tmp_path):
    path = written(tmp_path, [1, 2])
    with pytest.raises(DesignError, match="the design must be an object"):
        design.load(path)


# COMMAND LINES

def test_schematic_writer_stops_on_a_bad_design(tmp_path, capsys):
    path = written(tmp_path, edited("transistor.finger_um", -5.0))
    assert schematic.main(["--design", str(path), "--folder", str(tmp_path / "xschem")]) == 1
    error = capsys.readouterr().err
    assert error.count("\n") == 1 and "transistor.finger_um must be a positive" in error
    assert not (tmp_path / "xschem").exists()


@pytest.mark.parametrize("script", ["device_list.py", "device_test.py", "cascode_driver.py"])
def test_layout_script_stops_on_a_bad_design(tmp_path, script):
    path = written(tmp_path, edited("legs.fingers", "13"))
    python = sys.executable if script == "device_list.py" else os.environ.get("PYTHON_EXE")
    if not python:
        pytest.fail("PYTHON_EXE is not set; it names the Python with the klayout module")
    options = {"device_list.py": ["--output", str(tmp_path / "devices.tcl")],
               "device_test.py": ["--devices", str(tmp_path), "--gds", str(tmp_path / "test.gds"),
                                  "--spice", str(tmp_path / "test.spice")],
               "cascode_driver.py": ["--devices", str(tmp_path), "--gds", str(tmp_path / "driver.gds")]}[script]
    result = subprocess.run([python, str(LAYOUT / script), "--design", str(path)] + options,
                            capture_output=True, text=True, cwd=ROOT, timeout=300)
    assert result.returncode != 0
    assert result.stderr.count("\n") == 1, result.stderr
    assert 'legs.fingers must be a positive integer, not "13"' in result.stderr
    assert not list(tmp_path.glob("*.gds")) and not (tmp_path / "devices.tcl").exists()


@pytest.mark.parametrize("order, message", [("AAAACAAAA", "holds a letter other than A and B"),
                                            ("AAAABAAAAA", "does not hold the group counts"),
                                            ("AAAABBAAA", "does not hold the group counts")])
def test_leg_order_against_the_group_counts(order, message):
    with pytest.raises(DesignError, match=f"leg order {order} {message}"):
        design.check(edited("legs.order", order))


# DEVICE FORMS

SCHEMATIC_FORM = ROOT / "tests" / "cases" / "schematic_form.spice"
KIT_MOS = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2/libs.tech/ngspice/models/sg13g2_moshv_mod.lib"
MOS_NAMES = ("XMREP", "XMSTEP", "XMSTEPSW", "XMSW", "XMCS", "XMCG")


def size(text):
    return schematic.number(text)


def mos_by_name(devices):
    return {device.name: device for device in devices if device.model == "sg13_hv_nmos"}


def fingers_of(extracted, name):
    found = [device for device in extracted if device.name.rsplit("_", 1)[0] == name]
    assert [device.name for device in found] == [f"{name}_{k}" for k in range(1, len(found) + 1)]
    return found


def kit_sums(width, fingers):
    """as, ad, ps, pd of the kit's sg13_hv_nmos for w and ng when none are given, in m2 and m."""
    z1, z2, wmin = 0.34e-6, 0.38e-6, 0.15e-6
    w = max(width / fingers, wmin)
    ng = fingers
    if ng % 2:
        area = w * (z1 + (ng - 1) / 2 * z2)
        perimeter = 2 * (w * ((ng - 1) / 2 + 1) + z1 + (ng - 1) / 2 * z2)
        return area, area, perimeter, perimeter
    return (w * (2 * z1 + max(0, (ng - 2) / 2) * z2), w * z2 / 2 * ng,
            2 * (w * (2 + max(ng - 2, 0) / 2) + 2 * z1 + max(ng - 2, 0) / 2 * z2), (w + z2) * ng)


def test_schematic_form_is_unchanged():
    data = design.first_driver()
    lines = SCHEMATIC_FORM.read_text().splitlines(keepends=True)
    assert lines[0].startswith("* Written by athwartcap.design.subcircuit")
    assert design.subcircuit(data) == "".join(lines[1:])
    assert design.devices(data) == design.devices(data, "schematic")


def test_unknown_device_form_fails():
    with pytest.raises(DesignError, match="device form 'nokit'"):
        design.devices(design.load(), "nokit")


def test_kit_strip_widths_are_the_kit_defaults():
    assert KIT_MOS.is_file(), f"kit model library {KIT_MOS} is missing"
    text = KIT_MOS.read_text()
    start = text.index(".subckt sg13_hv_nmos ")
    defaults = text[start:].split("\n", 2)[1]
    values = dict(word.split("=", 1) for word in defaults.lstrip("+").split())
    assert size(values["z1"]) == pytest.approx(design.END_STRIP_UM * 1e-6, rel=1e-12)
    assert size(values["z2"]) == pytest.approx(design.INNER_STRIP_UM * 1e-6, rel=1e-12)
    assert size(values["wmin"]) == pytest.approx(design.LEAST_FINGER_UM * 1e-6, rel=1e-12)
    assert "as='max(w/ng,wmin)*(z1+((ng-1)/2)*z2)'" in text


# Fingers of every MOS device of a half pair, by hand: 9 legs of 13 CS and 13 CG fingers, the
# replica's 2, the step's 1 and its switch's 4 and the group B switch's 1, per half. The stack adds
# a CG replica of 2 fingers per half.
@pytest.mark.parametrize("path, total", [(design.DESIGN_FILE, None), (design.FIRST_DRIVER, 484),
                                         (CASES / "stack_driver.json", 488)],
                         ids=["design_file", "first_driver", "stack_case"])
def test_both_forms_hold_every_finger_of_the_design(path, total):
    data = design.load(path)
    mos, legs, replica = data["transistor"], data["legs"], data["replica"]
    step, switch = replica["step"], data["group_b_switch"]
    schematic_mos = mos_by_name(design.devices(data))
    extracted = design.devices(data, "extracted")

    # name: (fingers, finger width, length), from the design file
    expected = {}
    for half in design.HALVES:
        expected[f"XMREP{half}"] = (replica["fingers"], replica["finger_um"], mos["l_um"])
        if design.cascode_bias(data) == "stack":
            expected[f"XMREPCG{half}"] = (replica["fingers"], replica["finger_um"], mos["l_um"])
        expected[f"XMSTEP{half}"] = (step["fingers"], step["finger_um"], mos["l_um"])
        expected[f"XMSTEPSW{half}"] = (step["switch_fingers"], mos["finger_um"], mos["l_um"])
        expected[f"XMSW{half}"] = (1, switch["w_um"], switch["l_um"])
        for index in range(1, len(legs["order"]) + 1):
            for kind in ("XMCS", "XMCG"):
                expected[f"{kind}{half}{index}"] = (legs["fingers"] if kind == "XMCS" else design.cg_fingers(data),
                                                    mos["finger_um"], mos["l_um"])
    assert set(schematic_mos) == set(expected)

    for name, (fingers, width, length) in expected.items():
        device = schematic_mos[name]
        assert device.params["ng"] == fingers
        assert size(device.params["w"]) == pytest.approx(fingers * width * 1e-6)
        assert size(device.params["l"]) == pytest.approx(length * 1e-6)
        assert set(device.params) == {"w", "l", "ng"}
        for finger in fingers_of(extracted, name):
            assert size(finger.params["w"]) == pytest.approx(width * 1e-6)
            assert size(finger.params["l"]) == pytest.approx(length * 1e-6)
            assert finger.nets[1] == device.nets[1] and finger.nets[3] == "VSS"
            assert {finger.nets[0], finger.nets[2]} == {device.nets[0], device.nets[2]}

    leg_instances = [device for device in extracted if device.name.startswith(("XMCS", "XMCG"))]
    assert len(leg_instances) == len(legs["order"]) * (legs["fingers"] + design.cg_fingers(data)) * 2
    assert len(mos_by_name(extracted)) == sum(fingers for fingers, _, _ in expected.values())
    if total is not None:
        assert len(mos_by_name(extracted)) == total
    passives = [device for device in extracted if device.model != "sg13_hv_nmos"]
    assert passives == [device for device in design.devices(data) if device.model != "sg13_hv_nmos"]


def test_cg_fingers_of_null_fail_naming_the_key(tmp_path):
    data = edited("legs.cg_fingers", 9)
    data["legs"]["cg_fingers"] = None
    with pytest.raises(DesignError, match=r"legs[.]cg_fingers must be a positive integer, not null"):
        design.load(written(tmp_path, data))


@pytest.mark.parametrize("cg_fingers", [9, 17])
def test_cg_legs_take_their_own_fingers_in_both_forms(cg_fingers):
    data = edited("legs.cg_fingers", cg_fingers)
    width = data["transistor"]["finger_um"]
    schematic_mos = mos_by_name(design.devices(data))
    extracted = design.devices(data, "extracted")
    for half in design.HALVES:
        for index in range(1, len(data["legs"]["order"]) + 1):
            cg, cs = schematic_mos[f"XMCG{half}{index}"], schematic_mos[f"XMCS{half}{index}"]
            assert cg.params["ng"] == cg_fingers and size(cg.params["w"]) == pytest.approx(cg_fingers * width * 1e-6)
            assert cs.params["ng"] == 13 and size(cs.params["w"]) == pytest.approx(13 * width * 1e-6)
            assert len(fingers_of(extracted, cg.name)) == cg_fingers
            assert len(fingers_of(extracted, cs.name)) == 13
            assert {device.nets[0] for device in fingers_of(extracted, cg.name)} | {
                device.nets[2] for device in fingers_of(extracted, cg.name)} == {f"OUT{half}", f"X{half}{index}"}


def test_absent_cg_fingers_are_the_cs_fingers():
    data = design.load()
    assert "cg_fingers" not in data["legs"]
    assert design.cg_fingers(data) == data["legs"]["fingers"]
    assert design.devices(edited("legs.cg_fingers", data["legs"]["fingers"])) == design.devices(data)


def test_extracted_form_is_one_finger_an_instance_after_layout():
    for device in mos_by_name(design.devices(design.load(), "extracted")).values():
        assert device.params["ng"] == 1 and device.params["pre_layout"] == 0
        assert set(device.params) == {"w", "l", "ng", "ad", "pd", "as", "ps", "pre_layout"}
        assert " m=" not in device.spice()


def test_finger_areas_sum_per_side_to_the_kit_figures():
    data = design.load()
    extracted = design.devices(data, "extracted")
    for name, device in mos_by_name(design.devices(data)).items():
        drain, source = device.nets[0], device.nets[2]
        totals = {drain: [0.0, 0.0], source: [0.0, 0.0]}
        for finger in fingers_of(extracted, name):
            for net, area, perimeter in ((finger.nets[0], "ad", "pd"), (finger.nets[2], "as", "ps")):
                totals[net][0] += size(finger.params[area])
                totals[net][1] += size(finger.params[perimeter])
        kit_as, kit_ad, kit_ps, kit_pd = kit_sums(size(device.params["w"]), device.params["ng"])
        assert totals[source] == pytest.approx([kit_as, kit_ps], rel=1e-6), name
        assert totals[drain] == pytest.approx([kit_ad, kit_pd], rel=1e-6), name


def test_leg_sums_are_the_reported_figures():
    extracted = design.devices(design.load(), "extracted")
    area = sum(size(finger.params["ad"]) for finger in fingers_of(extracted, "XMCSP1") if finger.nets[0] == "XP1")
    area += sum(size(finger.params["as"]) for finger in fingers_of(extracted, "XMCSP1") if finger.nets[2] == "XP1")
    assert area == pytest.approx(13.1e-12)


def test_leg_fingers_repeat_the_extracted_leg():
    net, fingers = deviceform.extracted_leg()
    extracted = fingers_of(design.devices(design.first_driver(), "extracted"), "XMCSP1")

    def strips(ad, pd, as_, ps):
        return tuple(sorted(((round(ad * 1e12, 6), round(pd * 1e6, 6)), (round(as_ * 1e12, 6), round(ps * 1e6, 6)))))

    mine = sorted(strips(*(size(finger.params[key]) for key in ("ad", "pd", "as", "ps"))) for finger in extracted)
    theirs = sorted(strips(finger.ad, finger.pd, finger.as_, finger.ps) for finger in fingers)
    assert mine == theirs
    assert [finger.nets[0] for finger in extracted[:2]] == ["XP1", "VSS"]


def test_legs_read_in_both_forms():
    data = design.load()
    for half in design.HALVES:
        nodes = [f"X{half}{index}" for index in range(1, len(data["legs"]["order"]) + 1)]
        assert design.leg_nodes(design.devices(data), half) == nodes
        assert design.leg_nodes(design.devices(data, "extracted"), half) == nodes


def test_leg_with_two_cascode_nodes_fails():
    devices = design.devices(design.load(), "extracted")
    broken = [design.Device(device.name, device.model, ("XQ", *device.nets[1:]), device.params)
              if device.name == "XMCSP2_1" else device for device in devices]
    with pytest.raises(DesignError, match="leg 2 of half P has CS channel ends XP2, XQ"):
        design.leg_nodes(broken, "P")

