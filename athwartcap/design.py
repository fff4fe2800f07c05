import json
import math
import re
from dataclasses import dataclass
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
DESIGN_FILE = ROOT / "design" / "cascode_driver.json"
# The hand-sized first driver, with the divider bias, and its own build by make first. Records made
# from it while it was the design file are evaluated against this file.
FIRST_DRIVER = ROOT / "tests" / "cases" / "first_layout.json"
FIRST_BUILD = Path("build/first")
FIRST_RUN = Path("build/signoff/cascode_driver-first")
HALVES = ("P", "N")
FORMS = ("schematic", "extracted")

# KIT DIFFUSION PATTERN
# Defaults of the subcircuit sg13_hv_nmos in ihp-sg13g2/libs.tech/ngspice/models/sg13g2_moshv_mod.lib,
# which derives as, ad, ps and pd from them when none are given. With W = max(w / ng, wmin), an
# end strip gives its finger W z1 and 2 (W + z1), and an inner strip gives each of the two fingers
# beside it W z2 / 2 and W + z2. Summed per side these are the kit's own figures, for ng = 13
# as = ad = W (z1 + 6 z2) and ps = pd = 2 (7 W + z1 + 6 z2), 13.1 um2 and 75.24 um at W = 5 um.
END_STRIP_UM = 0.34                     # z1
INNER_STRIP_UM = 0.38                   # z2
LEAST_FINGER_UM = 0.15                  # wmin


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
RESISTORS = ("r_b", "r_bb", "r_f", "r_sh", "r_lowpwr_top", "r_lowpwr_bot")
# CASCODE BIAS
# divider: VCA from r_top and r_bot across the supply, and the replica a diode on IBIAS.
# stack: a CG replica on the CS replica, both diodes, so that IBIAS sits at the legs' VCA and the
# CS replica's drain at the legs' cascode node; r_vca joins IBIAS to VCA.
CIRCUITS = {"divider": ("r_top", "r_bot"), "stack": ("r_vca",)}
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
    if "cg_fingers" in design["legs"]:
        _check(design["legs"]["cg_fingers"], positive_count, "legs.cg_fingers", source)
    circuit = design.get("cascode_bias", "divider")
    if circuit not in CIRCUITS:
        raise DesignError(f"{source}: cascode_bias {json.dumps(circuit, default=repr)[:40]} is not one of "
                          f"{', '.join(CIRCUITS)}")
    for key in CIRCUITS[circuit]:
        if key not in design["resistors"]:
            raise DesignError(f"{source} has no 'resistors.{key}', which the {circuit} bias draws")

    # A step of no fingers is absent, so its sizes are not read
    if design["replica"]["step"]["fingers"]:
        _check(design["replica"]["step"], STEP_SIZES, "replica.step", source)

    order = design["legs"]["order"]
    if set(order) - {"A", "B"}:
        raise DesignError(f"{source}: leg order {order} holds a letter other than A and B")
    if order.count("A") != design["legs"]["group_a"] or order.count("B") != design["legs"]["group_b"]:
        raise DesignError(f"{source}: leg order {order} does not hold the group counts")


def cascode_bias(design):
    """The circuit that sets VCA and the replica's drain; a design without the key has the divider."""
    return design.get("cascode_bias", "divider")


def mirror_node(design):
    """Net of the CS replica's gate and drain, from which R_B and R_BB feed the legs' gates."""
    return "IBIAS" if cascode_bias(design) == "divider" else "MIRROR"


def cg_fingers(design):
    """Fingers of a CG device; a design without legs.cg_fingers has CG and CS alike."""
    legs = design["legs"]
    return legs.get("cg_fingers", legs["fingers"])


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


def first_driver():
    return load(FIRST_DRIVER)


def um(value):
    return f"{value:g}u"


def other(half):
    return "N" if half == "P" else "P"


def strip(index, fingers, finger_um):
    """Area (um2) and perimeter (um) of diffusion strip index of a device, 0 to fingers, as the
    share of one finger beside it."""
    width = max(finger_um, LEAST_FINGER_UM)
    if index in (0, fingers):
        return width * END_STRIP_UM, 2 * (width + END_STRIP_UM)
    return width * INNER_STRIP_UM / 2, width + INNER_STRIP_UM


def finger_instances(name, model, nets, fingers, finger_um, length_um):
    """One instance a finger in the kit's pattern. Even strips are source and odd strips drain,
    so an odd count has an end strip on each side and an even count both on the source, as the
    kit's own sums have it. Finger k spans strips k and k + 1 and is written from strip k + 1,
    so every other finger is turned round, as Magic writes them."""
    drain, gate, source, bulk = nets
    result = []
    for k in range(fingers):
        first, second = k + 1, k
        net = {index: source if index % 2 == 0 else drain for index in (first, second)}
        (ad, pd), (as_, ps) = strip(first, fingers, finger_um), strip(second, fingers, finger_um)
        result.append(Device(f"{name}_{k + 1}", model, (net[first], gate, net[second], bulk),
                             {"w": um(finger_um), "l": um(length_um), "ng": 1, "ad": f"{ad:.6g}p",
                              "pd": f"{pd:.6g}u", "as": f"{as_:.6g}p", "ps": f"{ps:.6g}u", "pre_layout": 0}))
    return result


def devices(design, form="schematic"):
    """Every device of the block, in a fixed order, with its nets and kit parameters. The
    schematic form writes a MOS device of several fingers as one instance with ng, the
    extracted form as one instance a finger with its own diffusion and pre_layout = 0, as the
    sign-off extraction writes it."""
    if form not in FORMS:
        raise DesignError(f"device form {form!r} is not one of {', '.join(FORMS)}")
    mos = design["transistor"]
    finger = mos["finger_um"]

    def nmos(name, drain, gate, source, fingers, finger_width=finger, length=mos["l_um"]):
        nets = (drain, gate, source, "VSS")
        if form == "extracted":
            return finger_instances(name, mos["model"], nets, fingers, finger_width, length)
        return [Device(name, mos["model"], nets, {"w": um(finger_width * fingers), "l": um(length), "ng": fingers})]

    def rppd(name, a, b, key):
        size = design["resistors"][key]
        return Device(name, "rppd", (a, b, "VSS"), {"w": um(size["w_um"]), "l": um(size["l_um"]), "b": 0})

    def cmim(name, top, bottom, key):
        size = design["capacitors"][key]
        return Device(name, "cap_cmim", (top, bottom), {"w": um(size["w_um"]), "l": um(size["l_um"])})

    legs = design["legs"]
    replica = design["replica"]
    mirror = mirror_node(design)
    result = []
    for half in HALVES:
        gate, gate_b, out = f"G{half}", f"GB{half}", f"OUT{half}"

        # INPUT AND BIAS
        result.append(cmim(f"XCIN{half}", f"IN{half}", gate, "c_in"))
        result.append(rppd(f"XRB{half}", mirror, gate, "r_b"))
        result += nmos(f"XMREP{half}", mirror, mirror, "VSS", replica["fingers"], replica.get("finger_um", finger))
        if mirror != "IBIAS":
            result += nmos(f"XMREPCG{half}", "IBIAS", "IBIAS", mirror, replica["fingers"],
                           replica.get("finger_um", finger))
        step = replica["step"]
        if step["fingers"]:
            result += nmos(f"XMSTEP{half}", mirror, mirror, f"S{half}", step["fingers"], step["finger_um"])
            result += nmos(f"XMSTEPSW{half}", f"S{half}", "LPG", "VSS", step["switch_fingers"])

        # GROUP B GATE
        result.append(cmim(f"XCAC{half}", gate, gate_b, "c_ac"))
        result.append(rppd(f"XRBB{half}", mirror, gate_b, "r_bb"))
        switch = design["group_b_switch"]
        result += nmos(f"XMSW{half}", gate_b, "LPG", "VSS", 1, switch["w_um"], switch["l_um"])

        # LEGS
        for index, group in enumerate(legs["order"], start=1):
            cascode = f"X{half}{index}"
            cs_gate = gate if group == "A" else gate_b
            result += nmos(f"XMCS{half}{index}", cascode, cs_gate, "VSS", legs["fingers"])
            result += nmos(f"XMCG{half}{index}", out, "VCA", cascode, cg_fingers(design))

        # FEEDBACK, NEUTRALISATION, SHUNT
        result.append(rppd(f"XRF{half}", out, f"F{half}", "r_f"))
        result.append(cmim(f"XCF{half}", f"F{half}", gate, "c_f"))
        result.append(cmim(f"XCN{half}", out, f"G{other(half)}", "c_n"))
        result.append(rppd(f"XRSH{half}", out, "VDD", "r_sh"))
        result.append(cmim(f"XCBYP{half}", "VCA", "VSS", "c_byp"))

    # CASCODE BIAS
    if mirror == "IBIAS":
        result.append(rppd("XRTOP", "VDD", "VCA", "r_top"))
        result.append(rppd("XRBOT", "VCA", "VSS", "r_bot"))
    else:
        result.append(rppd("XRVCA", "IBIAS", "VCA", "r_vca"))

    # SWITCH GATE DIVIDER
    # The switches see LOWPWR through a divider. At the full 3.3 V the group B switch would
    # hold 3.6 V from gate to drain in low mode, because its drain swings below ground.
    result.append(rppd("XRLTOP", "LOWPWR", "LPG", "r_lowpwr_top"))
    result.append(rppd("XRLBOT", "LPG", "VSS", "r_lowpwr_bot"))
    return result


def leg_nodes(devices, half):
    """Cascode node of every leg of a half, in leg order, read from its CS device or, in the
    extracted form, from the fingers of that device (XMCSP1_1 ... XMCSP1_13)."""
    pattern = re.compile(rf"XMCS{half}(\d+)(?:_\d+)?$")
    found = {}
    for device in devices:
        if match := pattern.match(device.name):
            found.setdefault(int(match.group(1)), set()).update({device.nets[0], device.nets[2]} - {"VSS"})
    if not found:
        raise DesignError(f"the design has no CS devices XMCS{half}1 ... in half {half}")
    for index, nodes in sorted(found.items()):
        if len(nodes) != 1:
            ends = ", ".join(sorted(nodes)) or "VSS only"
            raise DesignError(f"leg {index} of half {half} has CS channel ends {ends}, expected one cascode node and VSS")
    return [found[index].pop() for index in sorted(found)]


BIAS_PARAMETER = "bias_current"


def bias_text(design, source="the design file"):
    """The benches' reference current, a .param line read with the netlist."""
    return (f"* Generated by python3 -m athwartcap.design --bias from {source}, do not edit.\n"
            f".param {BIAS_PARAMETER}={design['bias_current_ua']:.12g}u\n")


def subcircuit(design, form="schematic"):
    lines = [f".subckt {design['cell']} {' '.join(design['ports'])}"]
    lines += [device.spice() for device in devices(design, form)]
    lines.append(f".ends {design['cell']}")
    return "\n".join(lines) + "\n"


def main(argv=None):
    import argparse
    import sys
    parser = argparse.ArgumentParser(prog="python3 -m athwartcap.design",
                                     description="Write the benches' reference current of a design.")
    parser.add_argument("--bias", required=True, help="design file")
    parser.add_argument("--output", required=True, help="parameter file to write")
    options = parser.parse_args(argv)
    try:
        text = bias_text(load(options.bias), options.bias)
    except DesignError as error:
        print(f"design: {error}", file=sys.stderr)
        return 1
    Path(options.output).parent.mkdir(parents=True, exist_ok=True)
    Path(options.output).write_text(text)
    return 0


if __name__ == "__main__":
    raise SystemExit(main())
