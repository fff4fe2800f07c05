import argparse
import math
import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

from athwartcap import design as design_module
from athwartcap.design import DesignError

ROOT = design_module.ROOT
XSCHEM_FOLDER = ROOT / "xschem"
RCFILE = XSCHEM_FOLDER / "xschemrc"
KIT = "ihp-sg13g2"
VERSION = "v {xschem version=3.4.7 file_version=1.2"

SYMBOLS = {
    "sg13_hv_nmos": "sg13g2_pr/sg13_hv_nmos.sym",
    "rppd": "sg13g2_pr/rppd.sym",
    "cap_cmim": "sg13g2_pr/cap_cmim.sym",
}
DIRECTIONS = {
    "INP": "in", "INN": "in", "IBIAS": "in", "LOWPWR": "in",
    "OUTP": "out", "OUTN": "out",
    "VDD": "inout", "VSS": "inout",
}
PIN_SYMBOLS = {"in": "devices/ipin.sym", "out": "devices/opin.sym", "inout": "devices/iopin.sym"}
COMPARED = ("w", "l", "ng", "b")

# Pin position and stub direction of each kit symbol at rotation 0. The rppd body is
# the instance's body attribute, not a pin.
PINS = {
    "sg13_hv_nmos": [("D", 20, -30, "up"), ("G", -20, 0, "left"), ("S", 20, 30, "down"),
                     ("B", 20, 0, "right")],
    "rppd": [("P", 0, -30, "up"), ("M", 0, 30, "down")],
    "cap_cmim": [("c0", 0, -30, "up"), ("c1", 0, 30, "down")],
}
STUBS = {"up": (0, -30), "down": (0, 30), "left": (-20, 0), "right": (80, 0)}

PITCH = 250
FIRST_X = 400
HALF_HEIGHT = 800


class SchematicError(RuntimeError):
    pass


# SHEET

class Sheet:
    def __init__(self):
        self.lines = []
        self.instances = {}
        self.labels = 0

    def wire(self, x1, y1, x2, y2):
        self.lines.append(f"N {x1} {y1} {x2} {y2} {{}}")

    def text(self, words, x, y, size=0.4):
        self.lines.append(f"T {{{words}}} {x} {y} 0 0 {size} {size} {{}}")

    def label(self, net, x, y, left=False):
        self.labels += 1
        flip = 0 if left else 1
        self.lines.append(f"C {{devices/lab_pin.sym}} {x} {y} 0 {flip} {{name=l{self.labels} lab={net}}}")

    def port(self, net, x, y):
        direction = DIRECTIONS.get(net)
        if direction is None:
            raise SchematicError(f"port {net} has no direction in the schematic generator")
        self.lines.append(f"C {{{PIN_SYMBOLS[direction]}}} {x} {y} 0 0 {{name=p_{net} lab={net}}}")

    def device(self, device, x, y, skip=()):
        """Place a device and label every pin not in skip, by its pin name."""
        if device.model not in SYMBOLS:
            raise SchematicError(f"{device.name}: no xschem symbol for model {device.model}")
        if not device.name.startswith("X"):
            raise SchematicError(f"{device.name}: kit devices are subcircuits and need an X name")
        attributes = [f"name={device.name[1:]}", f"model={device.model}", "spiceprefix=X"]
        attributes += [f"{key}={value}" for key, value in device.params.items()]
        attributes.append("m=1")
        nets = list(device.nets)
        if device.model == "rppd":
            attributes.append(f"body={nets.pop()}")
        pins = PINS[device.model]
        if len(nets) != len(pins):
            raise SchematicError(f"{device.name}: {len(nets)} nets for {len(pins)} pins")
        self.instances[device.name] = f"C {{{SYMBOLS[device.model]}}} {x} {y} 0 0 {{" + "\n".join(attributes) + "\n}"
        for (pin, dx, dy, direction), net in zip(pins, nets):
            if pin in skip:
                continue
            sx, sy = STUBS[direction]
            self.wire(x + dx, y + dy, x + dx + sx, y + dy + sy)
            self.label(net, x + dx + sx, y + dy + sy, left=direction == "left")


def slot(index):
    return FIRST_X + PITCH * index


# HALVES

def draw_half(sheet, half, y0, named, legs):
    bias = [f"XRB{half}", f"XMREP{half}", f"XMREPCG{half}", f"XMSTEP{half}", f"XMSTEPSW{half}",
            f"XCAC{half}", f"XRBB{half}", f"XMSW{half}"]
    feedback = [f"XRF{half}", f"XCF{half}", f"XCN{half}"]
    output = [f"XRSH{half}", f"XCBYP{half}"]
    width = max(len(bias) + len(feedback), len(legs) + len(output))
    row = y0 + 140

    sheet.text(f"{half} HALF", 0, y0, 0.6)

    # INPUT
    coupling = named.pop(f"XCIN{half}", None)
    if coupling is None:
        raise SchematicError(f"half {half} has no input capacitor XCIN{half}")
    sheet.port(coupling.nets[0], 40, row - 70)
    sheet.wire(40, row - 70, 200, row - 70)
    sheet.wire(200, row - 70, 200, row - 30)
    sheet.device(coupling, 200, row, skip=("c0",))

    # BIAS AND GROUP B GATE
    for index, name in enumerate(name for name in bias if name in named):
        sheet.device(named.pop(name), slot(index), row)

    # FEEDBACK AND NEUTRALISATION
    for index, name in enumerate(feedback):
        if name in named:
            sheet.device(named.pop(name), slot(width - len(feedback) + index), row)

    # LEGS
    output_y = y0 + 300
    cascode_y = y0 + 370
    source_y = y0 + 490
    rail_y = y0 + 560
    out_net = None
    taps = []
    for index, (cascode, common_source) in enumerate(legs):
        x = slot(index)
        out_net = cascode.nets[0]
        sheet.device(cascode, x, cascode_y, skip=("D", "S"))
        sheet.device(common_source, x, source_y, skip=("D", "S"))
        sheet.wire(x + 20, cascode_y - 30, x + 20, output_y)
        sheet.wire(x + 20, cascode_y + 30, x + 20, cascode_y + 60)
        sheet.wire(x + 20, cascode_y + 60, x + 20, source_y - 30)
        sheet.label(cascode.nets[2], x + 20, cascode_y + 60, left=True)
        sheet.wire(x + 20, source_y + 30, x + 20, rail_y)
        taps.append(x + 20)
        if common_source.nets[0] != cascode.nets[2] or common_source.nets[2] != "VSS":
            raise SchematicError(f"{common_source.name} and {cascode.name} are not one leg on VSS")

    # OUTPUT BUS AND VSS RAIL
    end = slot(width) - 100
    for left, right in zip(taps, taps[1:] + [end]):
        sheet.wire(left, output_y, right, output_y)
    sheet.port(out_net, end, output_y)
    for left, right in zip(taps, taps[1:]):
        sheet.wire(left, rail_y, right, rail_y)
    sheet.label("VSS", taps[0], rail_y, left=True)

    for index, name in enumerate(output):
        if name in named:
            sheet.device(named.pop(name), slot(width - len(output) + index), cascode_y + 60)


def legs_of(named, half):
    """CG and CS of every leg of a half, in leg order."""
    legs = []
    index = 1
    while f"XMCG{half}{index}" in named:
        legs.append((named.pop(f"XMCG{half}{index}"), named.pop(f"XMCS{half}{index}")))
        index += 1
    if not legs:
        raise SchematicError(f"half {half} has no legs")
    return legs


# SCHEMATIC AND SYMBOL

def header(source):
    return (f"{VERSION} Generated by athwartcap.schematic from {source}, do not edit.\n"
            "}\nG {}\nK {}\nV {}\nS {}\nE {}")


def schematic(design, source="design/cascode_driver.json"):
    devices = design_module.devices(design)
    named = {}
    for device in devices:
        if device.name in named:
            raise SchematicError(f"device {device.name} appears twice")
        named[device.name] = device

    sheet = Sheet()
    sheet.text(f"{design['cell']} (generated by athwartcap.schematic from {source})", 0, -120, 0.6)
    for position, half in enumerate(design_module.HALVES):
        draw_half(sheet, half, position * HALF_HEIGHT, named, legs_of(named, half))

    # CASCODE BIAS AND SHARED PORTS
    shared_y = HALF_HEIGHT - 120
    sheet.text("CASCODE BIAS", slot(2) - 100, shared_y - 20, 0.6)
    for index, name in enumerate(name for name in ("XRTOP", "XRBOT", "XRVCA") if name in named):
        sheet.device(named.pop(name), slot(index), shared_y)
    placed = {device.nets[0] for device in devices if device.name.startswith("XCIN")}
    placed |= {net for net in design["ports"] if DIRECTIONS.get(net) == "out"}
    for index, net in enumerate(net for net in design["ports"] if net not in placed):
        sheet.port(net, 40, shared_y - 90 + 50 * index)

    # DEVICES WITHOUT A PLACE
    spare_y = 2 * HALF_HEIGHT + 100
    for index, device in enumerate(named.values()):
        sheet.device(device, slot(index), spare_y)

    # xschem netlists instances in file order, so the design's order is kept. The r3_cmc
    # vmax warnings of the operating point come in every order ("rppd vmax warnings").
    lines = sheet.lines + [sheet.instances[device.name] for device in devices]
    return header(source) + "\n" + "\n".join(lines) + "\n"


def symbol(design, source="design/cascode_driver.json"):
    ports = list(design["ports"])
    for port in ports:
        if port not in DIRECTIONS:
            raise SchematicError(f"port {port} has no direction in the schematic generator")
    sides = {
        "left": [port for port in ports if DIRECTIONS[port] == "in"],
        "right": [port for port in ports if DIRECTIONS[port] == "out"],
        "top": [port for port in ports if port == "VDD"],
        "bottom": [port for port in ports if DIRECTIONS[port] == "inout" and port != "VDD"],
    }
    rows = max(len(sides["left"]), len(sides["right"]))
    half_height = 20 * rows + 20
    lines = [
        f"{VERSION} Generated by athwartcap.schematic from {source}, do not edit.\n}}",
        "G {}",
        "K {type=subcircuit",
        'format="@name @pinlist @symname"',
        'template="name=x1"',
        "}",
        "V {}", "S {}", "E {}",
        f"B 4 -100 {-half_height} 100 {half_height} {{fill=false}}",
        f"T {{@symname}} -90 {-half_height - 30} 0 0 0.3 0.3 {{}}",
        f"T {{@name}} -90 {half_height + 10} 0 0 0.3 0.3 {{}}",
    ]

    # Pin order is the order of the B lines, which xschem also uses for the .subckt line.
    places = {}
    for index, port in enumerate(sides["left"]):
        places[port] = (-120, -half_height + 40 + 40 * index, -100, "left")
    for index, port in enumerate(sides["right"]):
        places[port] = (120, -half_height + 40 + 40 * index, 100, "right")
    for index, port in enumerate(sides["top"]):
        places[port] = (-20 + 40 * index, -half_height - 20, -half_height, "top")
    for index, port in enumerate(sides["bottom"]):
        places[port] = (-20 + 40 * index, half_height + 20, half_height, "bottom")
    for number, port in enumerate(ports, start=1):
        x, y, edge, side = places[port]
        if side in ("left", "right"):
            lines.append(f"L 4 {x} {y} {edge} {y} {{}}")
            inside = x + 25 if side == "left" else x - 25
            lines.append(f"T {{{port}}} {inside} {y - 6} 0 {0 if side == 'left' else 1} 0.2 0.2 {{}}")
        else:
            lines.append(f"L 4 {x} {y} {x} {edge} {{}}")
            inside = edge + 5 if side == "top" else edge - 17
            lines.append(f"T {{{port}}} {x + 3} {inside} 0 0 0.2 0.2 {{}}")
        lines.append(f"B 5 {x - 2.5} {y - 2.5} {x + 2.5} {y + 2.5} "
                     f"{{name={port} dir={DIRECTIONS[port]} sim_pinnumber={number}}}")
    return "\n".join(lines) + "\n"


def write(design, folder=XSCHEM_FOLDER, source="design/cascode_driver.json"):
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    cell = design["cell"]
    paths = (folder / f"{cell}.sch", folder / f"{cell}.sym")
    paths[0].write_text(schematic(design, source))
    paths[1].write_text(symbol(design, source))
    return paths


# NETLIST

def netlist(schematic_path, folder, name=None, rcfile=RCFILE):
    """Write the SPICE netlist of a schematic with xschem in batch mode and return its path."""
    schematic_path = Path(schematic_path).resolve()
    if not schematic_path.is_file():
        raise SchematicError(f"schematic missing: {schematic_path}")
    if shutil.which("xschem") is None:
        raise SchematicError("xschem not found on PATH")
    folder = Path(folder).resolve()
    folder.mkdir(parents=True, exist_ok=True)
    name = name or schematic_path.stem + ".spice"
    target = folder / name
    target.unlink(missing_ok=True)

    # xschem exits 1 without a netlist when HOME has no .xschem folder.
    (Path.home() / ".xschem").mkdir(exist_ok=True)
    environment = dict(os.environ, PDK=KIT, PDK_ROOT=os.environ.get("PDK_ROOT", "/opt/pdk"))
    command = ["xschem", "-n", "-s", "-q", "-x", "--rcfile", str(Path(rcfile).resolve()),
               "--tcl", "set undo_type memory", "-o", str(folder), "-N", name, str(schematic_path)]
    result = subprocess.run(command, capture_output=True, text=True, env=environment,
                            cwd=schematic_path.parent, timeout=120)
    if result.returncode != 0 or not target.is_file():
        raise SchematicError(f"xschem wrote no netlist (exit {result.returncode}): "
                             f"{result.stderr.strip()[-2000:]}")
    return target


SCALE = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9,
         "p": 1e-12, "f": 1e-15}
NUMBER = re.compile(r"^([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)(meg|[tgkmunpf])?[a-z]*$")


def number(text):
    match = NUMBER.match(str(text).strip().lower())
    if not match:
        raise SchematicError(f"not a SPICE number: {text}")
    return float(match.group(1)) * SCALE.get(match.group(2), 1.0)


def parse(text):
    """Cell, ports and instances of a one-subcircuit SPICE netlist."""
    lines = []
    for raw in text.splitlines():
        line = raw.strip()
        if not line or line.startswith("*"):
            continue
        if line.startswith("+"):
            if not lines:
                raise SchematicError(f"continuation with nothing before it: {raw}")
            lines[-1] += " " + line[1:]
        else:
            lines.append(line)

    cell, ports, instances, ended = None, None, {}, False
    for line in lines:
        words = line.split()
        keyword = words[0].lower()
        if keyword == ".subckt":
            if cell is not None:
                raise SchematicError(f"second .subckt in netlist: {line}")
            cell, ports = words[1], words[2:]
        elif keyword == ".ends":
            ended = True
        elif keyword == ".end":
            continue
        elif keyword.startswith("x") and cell is not None and not ended:
            positional = [word for word in words[1:] if "=" not in word]
            if len(positional) < 2:
                raise SchematicError(f"instance without nets or model: {line}")
            params = {}
            for word in words[1:]:
                if "=" in word:
                    key, _, value = word.partition("=")
                    params[key.lower()] = value
            if words[0] in instances:
                raise SchematicError(f"instance {words[0]} appears twice")
            instances[words[0]] = (positional[-1], tuple(positional[:-1]), params)
        else:
            raise SchematicError(f"unparsed netlist line: {line}")
    if cell is None or not ended:
        raise SchematicError("netlist holds no complete .subckt")
    return cell, ports, instances


def compare(text, design):
    """Every difference between a netlist and the design's devices, as readable lines."""
    cell, ports, instances = parse(text)
    differences = []
    if cell != design["cell"]:
        differences.append(f"cell {cell}, design {design['cell']}")
    if ports != list(design["ports"]):
        differences.append(f"ports {' '.join(ports)}, design {' '.join(design['ports'])}")
    expected = {device.name: device for device in design_module.devices(design)}
    for name in sorted(set(instances) - set(expected)):
        differences.append(f"{name}: in the netlist, not in the design")
    for name, device in expected.items():
        if name not in instances:
            differences.append(f"{name}: in the design, not in the netlist")
            continue
        model, nets, params = instances[name]
        if model != device.model:
            differences.append(f"{name}: kind {model}, design {device.model}")
        if nets != tuple(device.nets):
            differences.append(f"{name}: nets {' '.join(nets)}, design {' '.join(device.nets)}")
        for key in COMPARED:
            if key not in device.params:
                continue
            if key not in params:
                differences.append(f"{name}: no {key}, design {device.params[key]}")
            elif not math.isclose(number(params[key]), number(device.params[key]), rel_tol=1e-9):
                differences.append(f"{name}: {key}={params[key]}, design {device.params[key]}")
        if "m" in params and number(params["m"]) != 1:
            differences.append(f"{name}: m={params['m']} multiplies the device")
    return differences


# COMMAND LINE

def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m athwartcap.schematic")
    parser.add_argument("--design", default=str(design_module.DESIGN_FILE))
    parser.add_argument("--folder", default=str(XSCHEM_FOLDER))
    parser.add_argument("--check", metavar="NETLIST",
                        help="compare a netlist with the design instead of writing the schematic")
    options = parser.parse_args(argv)
    try:
        design = design_module.load(options.design)
        if options.check:
            differences = compare(Path(options.check).read_text(), design)
            for line in differences:
                print(line)
            return 1 if differences else 0
        source = os.path.relpath(Path(options.design).resolve(), ROOT)
        for path in write(design, options.folder, source):
            print(path)
    except (DesignError, SchematicError, OSError) as error:
        print(f"schematic: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
