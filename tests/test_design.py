import copy
import json
import os
import subprocess
import sys
from pathlib import Path

import pytest

from athwartcap import design, schematic
from athwartcap.design import DesignError

ROOT = Path(__file__).resolve().parent.parent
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
