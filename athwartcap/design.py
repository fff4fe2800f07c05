import json
import math
from dataclasses import dataclass
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
DESIGN_FILE = ROOT / "design" / "cascode_driver.json"
HALVES = ("P", "N")


class DesignError(ValueError):
    pass


@dataclass(frozen=True)
class Device:
    name: str
    model: str
    nets: tuple
    params: dict

    def spice(self):
        words = " ".join(f"{key}={value}" for key, value in self.params.items())
        return f"{self.name} {' '.join(self.nets)} {self.model} {words}"


# SCHEMA
def positive_count(value):
    return type(value) is int and value > 0


def count_or_zero(value):
    return type(value) is int and value >= 0


def positive_size(value):
    return type(value) in (int, float) and math.isfinite(value) and value > 0


def text(value):
    return isinstance(value, str) and value != ""


KINDS = {
    positive_count: "a positive integer",
    count_or_zero: "an integer of zero or more",
    positive_size: "a positive finite number",
    text: "a non-empty string",
}
SIZE = {"w_um": positive_size, "l_um": positive_size}
RESISTORS = ("r_b", "r_bb", "r_f", "r_sh", "r_top", "r_bot", "r_lowpwr_top", "r_lowpwr_bot")
CAPACITORS = ("c_in", "c_ac", "c_f", "c_n", "c_byp")
STEP_SIZES = {"finger_um": positive_size, "switch_fingers": positive_count}
SCHEMA = {
    "cell": text,
    "ports": [text],
    "transistor": {"model": text, "l_um": positive_size, "finger_um": positive_size},
    "legs": {"fingers": positive_count, "group_a": positive_count, "group_b": positive_count, "order": text},
    "replica": {"fingers": positive_count, "step": {"fingers": count_or_zero}},
    "group_b_switch": SIZE,
    "bias_current_ua": positive_size,
    "resistors": {key: SIZE for key in RESISTORS},
    "capacitors": {key: SIZE for key in CAPACITORS},
}


def _kind_error(source, where, kind, value):
    shown = json.dumps(value, default=repr)
    shown = shown if len(shown) <= 60 else shown[:57] + "..."
    return DesignError(f"{source}: {where or 'the design'} must be {kind}, not {shown}")


def _check(value, schema, where, source):
    if isinstance(schema, list):
        if not isinstance(value, list) or not value:
            raise _kind_error(source, where, "a non-empty list", value)
        for index, item in enumerate(value):
            _check(item, schema[0], f"{where}[{index}]", source)
    elif isinstance(schema, dict):
        if not isinstance(value, dict):
            raise _kind_error(source, where, "an object", value)
        for key, part in schema.items():
            inner = f"{where}.{key}" if where else key
            if key not in value:
                raise DesignError(f"{source} has no '{inner}'")
            _check(value[key], part, inner, source)
    elif not schema(value):
        raise _kind_error(source, where, KINDS[schema], value)


def check(design, source="design"):
    """Raise DesignError unless every key that the tools read is present and of its kind."""
    _check(design, SCHEMA, "", source)
    for section in ("resistors", "capacitors"):
        for key, size in design[section].items():
            _check(size, SIZE, f"{section}.{key}", source)
    if "finger_um" in design["replica"]:
        _check(design["replica"]["finger_um"], positive_size, "replica.finger_um", source)

    # A step of no fingers is absent, so its sizes are not read
    if design["replica"]["step"]["fingers"]:
        _check(design["replica"]["step"], STEP_SIZES, "replica.step", source)

    order = design["legs"]["order"]
    if set(order) - {"A", "B"}:
        raise DesignError(f"{source}: leg order {order} holds a letter other than A and B")
    if order.count("A") != design["legs"]["group_a"] or order.count("B") != design["legs"]["group_b"]:
        raise DesignError(f"{source}: leg order {order} does not hold the group counts")


def load(path=DESIGN_FILE):
    path = Path(path)
    if not path.is_file():
        raise DesignError(f"design file missing: {path}")
    try:
        design = json.loads(path.read_text())
    except UnicodeDecodeError as error:
        raise DesignError(f"design file {path} is not UTF-8 text: byte {error.object[error.start]:#04x} "
                          f"at offset {error.start}") from None
    except json.JSONDecodeError as error:
        raise DesignError(f"design file {path} is not JSON: {error}") from error
    check(design, f"design file {path}")
    return design


def um(value):
    return f"{value:g}u"


def other(half):
    return "N" if half == "P" else "P"


def devices(design):
    """Every device of the block, in a fixed order, with its nets and kit parameters."""
    mos = design["transistor"]
    finger = mos["finger_um"]

    def nmos(name, drain, gate, source, fingers, finger_width=finger, length=mos["l_um"]):
        return Device(name, mos["model"], (drain, gate, source, "VSS"),
                      {"w": um(finger_width * fingers), "l": um(length), "ng": fingers})

    def rppd(name, a, b, key):
        size = design["resistors"][key]
        return Device(name, "rppd", (a, b, "VSS"), {"w": um(size["w_um"]), "l": um(size["l_um"]), "b": 0})

    def cmim(name, top, bottom, key):
        size = design["capacitors"][key]
        return Device(name, "cap_cmim", (top, bottom), {"w": um(size["w_um"]), "l": um(size["l_um"])})

    legs = design["legs"]
    replica = design["replica"]
    result = []
    for half in HALVES:
        gate, gate_b, out = f"G{half}", f"GB{half}", f"OUT{half}"

        # INPUT AND BIAS
        result.append(cmim(f"XCIN{half}", f"IN{half}", gate, "c_in"))
        result.append(rppd(f"XRB{half}", "IBIAS", gate, "r_b"))
        result.append(nmos(f"XMREP{half}", "IBIAS", "IBIAS", "VSS", replica["fingers"],
                           replica.get("finger_um", finger)))
        step = replica["step"]
        if step["fingers"]:
            result.append(nmos(f"XMSTEP{half}", "IBIAS", "IBIAS", f"S{half}", step["fingers"], step["finger_um"]))
            result.append(nmos(f"XMSTEPSW{half}", f"S{half}", "LPG", "VSS", step["switch_fingers"]))

        # GROUP B GATE
        result.append(cmim(f"XCAC{half}", gate, gate_b, "c_ac"))
        result.append(rppd(f"XRBB{half}", "IBIAS", gate_b, "r_bb"))
        switch = design["group_b_switch"]
        result.append(nmos(f"XMSW{half}", gate_b, "LPG", "VSS", 1, switch["w_um"], switch["l_um"]))

        # LEGS
        for index, group in enumerate(legs["order"], start=1):
            cascode = f"X{half}{index}"
            cs_gate = gate if group == "A" else gate_b
            result.append(nmos(f"XMCS{half}{index}", cascode, cs_gate, "VSS", legs["fingers"]))
            result.append(nmos(f"XMCG{half}{index}", out, "VCA", cascode, legs["fingers"]))

        # FEEDBACK, NEUTRALISATION, SHUNT
        result.append(rppd(f"XRF{half}", out, f"F{half}", "r_f"))
        result.append(cmim(f"XCF{half}", f"F{half}", gate, "c_f"))
        result.append(cmim(f"XCN{half}", out, f"G{other(half)}", "c_n"))
        result.append(rppd(f"XRSH{half}", out, "VDD", "r_sh"))
        result.append(cmim(f"XCBYP{half}", "VCA", "VSS", "c_byp"))

    # CASCODE BIAS
    result.append(rppd("XRTOP", "VDD", "VCA", "r_top"))
    result.append(rppd("XRBOT", "VCA", "VSS", "r_bot"))

    # SWITCH GATE DIVIDER
    # The switches see LOWPWR through a divider. At the full 3.3 V the group B switch would
    # hold 3.6 V from gate to drain in low mode, because its drain swings below ground.
    result.append(rppd("XRLTOP", "LOWPWR", "LPG", "r_lowpwr_top"))
    result.append(rppd("XRLBOT", "LPG", "VSS", "r_lowpwr_bot"))
    return result


def subcircuit(design):
    lines = [f".subckt {design['cell']} {' '.join(design['ports'])}"]
    lines += [device.spice() for device in devices(design)]
    lines.append(f".ends {design['cell']}")
    return "\n".join(lines) + "\n"
