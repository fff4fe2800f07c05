import json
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


def load(path=DESIGN_FILE):
    path = Path(path)
    if not path.is_file():
        raise DesignError(f"design file missing: {path}")
    try:
        design = json.loads(path.read_text())
    except json.JSONDecodeError as error:
        raise DesignError(f"design file {path} is not JSON: {error}") from error
    for key in ("cell", "ports", "transistor", "legs", "replica", "group_b_switch",
                "resistors", "capacitors"):
        if key not in design:
            raise DesignError(f"design file {path} has no '{key}'")
    order = design["legs"]["order"]
    if order.count("A") != design["legs"]["group_a"] or order.count("B") != design["legs"]["group_b"]:
        raise DesignError(f"leg order {order} does not hold the group counts")
    if set(order) - {"A", "B"}:
        raise DesignError(f"leg order {order} holds a letter other than A and B")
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
