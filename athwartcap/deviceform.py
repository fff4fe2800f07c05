import argparse
import csv
import io
import re
import sys
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from athwartcap import corners, files, tables, variants
from athwartcap import design as design_module

ROOT = Path(__file__).resolve().parent.parent
# The table is of the first driver, so both netlists come from its own build (make first).
SCHEMATIC = ROOT / design_module.FIRST_BUILD / "cascode_driver.spice"
EXTRACTED = ROOT / design_module.FIRST_RUN / "netlists" / "cascode_driver.spice"
BENCH = ROOT / "benches" / "sparam.sp"
TABLE = ROOT / "tests" / "cases" / "device_form_leg.csv"
FOLDER = ROOT / "build" / "deviceform"
COMMAND = "python3 -m athwartcap.deviceform"

CORNER = "tt"
MODEL = tables.MODEL
LEG = tables.DEVICES["leg"]
FINGER_UM = LEG.width_um / LEG.fingers
LEG_GATE = "gp"                         # gate net of the group A legs in both netlists
LEG_DRAIN = "xp1"                       # drain node of the first leg in the schematic
FREQUENCIES = (100e6, 1e9, 2.45e9, 5e9, 10e9)
COMPARED_HZ = (2.45e9, 10e9)
ENTRIES = ("y11", "y12", "y21", "y22")
COLUMNS = ("form", "pre_layout", "hz") + tuple(f"{entry}_{part}" for entry in ENTRIES for part in ("re", "im"))
BIAS = re.compile(r"^# Bias: vgs = (\S+) V, vds = (\S+) V, vsb = 0 V\.$")

# DEVICE FORMS
# fingers: the schematic's one device of 13 fingers. instances: Magic's one instance per finger
# with its own diffusion areas. multiplier: one finger with m = 13 and the per-side totals of the
# extracted areas over 13. wide: a single finger as wide as the leg.
LAYOUTS = ("fingers", "instances", "multiplier", "wide")
FORMS = tuple((layout, pre_layout) for layout in LAYOUTS for pre_layout in (1, 0))


class DeviceFormError(ValueError):
    pass


@dataclass(frozen=True)
class Finger:
    """One extracted finger; pins are drain, gate or ground in the netlist's order."""
    pins: tuple
    ad: float
    pd: float
    as_: float
    ps: float
    w: float
    l: float


@dataclass(frozen=True)
class Figures:
    cgs: float                          # gate to source and bulk at the lowest frequency
    cgd: float
    cdb: float                          # drain to source and bulk
    gm: float
    gds: float
    y11_re_10g: float
    y22_re_10g: float
    rg: float                           # Re(1/Y11) at 10 GHz
    substrate: float                    # Re(Y22) at 10 GHz less gds


# NETLIST READING
SCALE = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "": 1.0}


def number(text, where):
    match = re.fullmatch(r"([-+]?[0-9.]+(?:e[-+]?\d+)?)([fpnum]?)", text.strip().lower())
    if not match:
        raise DeviceFormError(f"{where}: unparsed value {text!r}")
    return float(match.group(1)) * SCALE[match.group(2)]


def base(node):
    """Magic's node name without its position suffix (gp__a_n274_1240t105 is gp)."""
    return node.split("__", 1)[0].lower()


def extracted_leg(path=EXTRACTED, gate=LEG_GATE):
    """The fingers of the first group A leg that Magic wrote, by drain net name."""
    path = Path(path)
    if not path.is_file():
        raise DeviceFormError(f"missing extracted netlist {path} (make first)")
    legs = {}
    for line in files.read_text(path, DeviceFormError).splitlines():
        words = line.split()
        if len(words) < 6 or words[5] != MODEL or not words[0].upper().startswith("X"):
            continue
        drain, node_gate, source, bulk = (base(node) for node in words[1:5])
        if node_gate != gate or bulk != "vss" or (drain == "vss") == (source == "vss"):
            continue
        values = {}
        for word in words[6:]:
            key, _, value = word.partition("=")
            values[key.lower()] = value
        missing = [key for key in ("ad", "pd", "as", "ps", "w", "l", "pre_layout") if key not in values]
        if missing:
            raise DeviceFormError(f"{path}: {words[0]} lacks {', '.join(missing)}")
        if "ng" in values and number(values["ng"], path) != 1:
            raise DeviceFormError(f"{path}: {words[0]} has ng = {values['ng']}, expected one finger per instance")
        net = source if drain == "vss" else drain
        pins = tuple("ground" if node == "vss" else "drain" for node in (drain, source))
        where = f"{path}: {words[0]}"
        legs.setdefault(net, []).append(Finger(
            (pins[0], "gate", pins[1]), number(values["ad"], where), number(values["pd"], where),
            number(values["as"], where), number(values["ps"], where), number(values["w"], where),
            number(values["l"], where)))
    if not legs:
        raise DeviceFormError(f"{path}: no {MODEL} instance with gate {gate} between a net and VSS")
    for net, fingers in sorted(legs.items()):
        if len(fingers) != LEG.fingers:
            raise DeviceFormError(f"{path}: leg {net} has {len(fingers)} fingers, expected {LEG.fingers}")
        for finger in fingers:
            if abs(finger.w * 1e6 - FINGER_UM) > 1e-9 or abs(finger.l * 1e6 - LEG.length_um) > 1e-9:
                raise DeviceFormError(f"{path}: leg {net} has a finger of w = {finger.w:g}, l = {finger.l:g}, "
                                      f"expected {FINGER_UM:g}u by {LEG.length_um:g}u")
    net = sorted(legs)[0]
    return net, legs[net]


def side_totals(fingers):
    """Area and perimeter summed per side: drain and ground, as (area, perimeter)."""
    totals = {"drain": [0.0, 0.0], "ground": [0.0, 0.0]}
    for finger in fingers:
        totals[finger.pins[0]][0] += finger.ad
        totals[finger.pins[0]][1] += finger.pd
        totals[finger.pins[2]][0] += finger.as_
        totals[finger.pins[2]][1] += finger.ps
    return {side: tuple(value) for side, value in totals.items()}


# DECKS
def devices(layout, pre_layout, fingers, copy):
    """Device lines of one copy of the leg, drain d{copy}, gate g{copy}, source and bulk at ground."""
    nodes = {"drain": f"d{copy}", "gate": f"g{copy}", "ground": "0"}
    finger = f"w={FINGER_UM:g}u l={LEG.length_um:g}u"
    if layout == "fingers":
        return [f"X{copy} d{copy} g{copy} 0 0 {MODEL} w={LEG.width_um:g}u l={LEG.length_um:g}u "
                f"ng={LEG.fingers} pre_layout={pre_layout}"]
    if layout == "instances":
        return [f"X{copy}{index} {nodes[item.pins[0]]} g{copy} {nodes[item.pins[2]]} 0 {MODEL} {finger} "
                f"ad={item.ad:.6g} pd={item.pd:.6g} as={item.as_:.6g} ps={item.ps:.6g} pre_layout={pre_layout}"
                for index, item in enumerate(fingers)]
    totals = side_totals(fingers)
    (ad, pd), (as_, ps) = totals["drain"], totals["ground"]
    if layout == "multiplier":
        count = LEG.fingers
        return [f"X{copy} d{copy} g{copy} 0 0 {MODEL} {finger} ng=1 m={count} ad={ad / count:.6g} "
                f"pd={pd / count:.6g} as={as_ / count:.6g} ps={ps / count:.6g} pre_layout={pre_layout}"]
    if layout == "wide":
        return [f"X{copy} d{copy} g{copy} 0 0 {MODEL} w={LEG.width_um:g}u l={LEG.length_um:g}u ng=1 "
                f"ad={ad:.6g} pd={pd:.6g} as={as_:.6g} ps={ps:.6g} pre_layout={pre_layout}"]
    raise DeviceFormError(f"unknown device form {layout}")


def bias_deck(corner, netlist=SCHEMATIC, bench=BENCH):
    """The sparam bench's circuit with an operating point in place of its control block."""
    text = files.read_text(bench, DeviceFormError)
    if "\n.control" not in text:
        raise DeviceFormError(f"{bench}: no control block")
    circuit = text.split("\n", 1)[1].split("\n.control", 1)[0]
    bias = Path(netlist).resolve().parent / "bias.spice"
    if not bias.is_file():
        raise DeviceFormError(f"no reference current {bias} beside the netlist: run make first")
    lines = [tables.header(corner, f"* leg bias at {corner.name}").rstrip("\n"), f".param vdd={corner.vdd:g}",
             f".include {bias}", f".include {Path(netlist).resolve()}", circuit, ".control", "set num_threads=1", "option numdgt=10",
             "op", f"let vgs_0 = v(xdut.{LEG_GATE})", f"let vds_0 = v(xdut.{LEG_DRAIN})", "print vgs_0",
             "print vds_0", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def y_deck(corner, layout, pre_layout, fingers, vgs, vds):
    """Copy a is driven at the gate and copy b at the drain, so each copy gives one column of Y."""
    lines = [tables.header(corner, f"* leg Y-parameters, {layout}, pre_layout {pre_layout}, at {corner.name}"),
             f"Vga ga 0 dc {vgs:.9g} ac 1", f"Vda da 0 dc {vds:.9g} ac 0",
             f"Vgb gb 0 dc {vgs:.9g} ac 0", f"Vdb db 0 dc {vds:.9g} ac 1"]
    lines += devices(layout, pre_layout, fingers, "a") + devices(layout, pre_layout, fingers, "b")
    lines += [".control", "set num_threads=1", "option numdgt=12"]
    currents = {"y11": "i(vga)", "y21": "i(vda)", "y12": "i(vgb)", "y22": "i(vdb)"}
    for index, hz in enumerate(FREQUENCIES):
        lines.append(f"ac lin 1 {hz:g} {hz:g}")
        for entry in ENTRIES:
            for part in ("real", "imag"):
                name = f"{entry}_{part[:2]}_{index}"
                lines += [f"let {name} = -{part}({currents[entry]})", f"print {name}"]
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n"


# RUNS
def parse(stdout, label, count, path):
    try:
        return tables.parse_block(stdout, label, count, path)
    except tables.TableError as error:
        raise DeviceFormError(str(error)) from None


def run(folder, deck_name, text):
    try:
        return tables.run(corners.prepare(folder), deck_name, text)
    except (tables.TableError, corners.CornerError) as error:
        raise DeviceFormError(str(error)) from None


def bias(corner, folder=FOLDER, netlist=SCHEMATIC):
    if not Path(netlist).is_file():
        raise DeviceFormError(f"missing schematic netlist {netlist} (make first)")
    work = Path(folder) / "bias"
    stdout = run(work, "bias.sp", bias_deck(corner, netlist))
    return float(parse(stdout, "vgs", 1, work / "bias.sp")[0]), float(parse(stdout, "vds", 1, work / "bias.sp")[0])


def measure(corner, fingers, vgs, vds, folder=FOLDER, forms=FORMS):
    rows = []
    for layout, pre_layout in forms:
        work = Path(folder) / f"{layout}_{pre_layout}"
        stdout = run(work, "y.sp", y_deck(corner, layout, pre_layout, fingers, vgs, vds))
        values = {f"{entry}_{part}": parse(stdout, f"{entry}_{part}", len(FREQUENCIES), work / "y.sp")
                  for entry in ENTRIES for part in ("re", "im")}
        for index, hz in enumerate(FREQUENCIES):
            row = {"form": layout, "pre_layout": pre_layout, "hz": hz}
            row.update({key: float(value[index]) for key, value in values.items()})
            rows.append(row)
    return rows


# TABLE
def write(path, rows, vgs, vds, source, extracted):
    buffer = io.StringIO()
    buffer.write(f"# Generated by {COMMAND} on commit {source}, do not edit.\n")
    buffer.write(f"# One group A leg ({LEG.fingers} fingers of {FINGER_UM:g} um, L {LEG.length_um:g} um) of "
                 f"cascode_driver at {CORNER}, source and bulk at ground, Y in siemens.\n")
    buffer.write(f"# Bias: vgs = {vgs:.6f} V, vds = {vds:.6f} V, vsb = 0 V.\n")
    buffer.write(f"# Bias from an operating point of the sparam bench on the schematic netlist, leg "
                 f"{LEG_DRAIN.upper()}; finger areas from the Magic extraction, leg {extracted}.\n")
    writer = csv.DictWriter(buffer, fieldnames=COLUMNS, lineterminator="\n")
    writer.writeheader()
    for row in rows:
        writer.writerow({key: (f"{value:.10e}" if isinstance(value, float) and key != "hz" else
                               f"{value:g}" if key == "hz" else value) for key, value in row.items()})
    Path(path).write_text(buffer.getvalue())


def read(path=TABLE):
    """Rows of the committed table and its bias, checked for every form and frequency."""
    path = Path(path)
    if not path.is_file():
        raise DeviceFormError(f"missing table {path} ({COMMAND})")
    text = files.read_text(path, DeviceFormError)
    lines = text.splitlines()
    comments = [line for line in lines if line.startswith("#")]
    if not comments or not variants.COMMIT_LINE.match(comments[0]):
        raise DeviceFormError(f"{path} does not name the commit it was generated on")
    matches = [BIAS.match(line) for line in comments if BIAS.match(line)]
    if len(matches) != 1:
        raise DeviceFormError(f"{path}: no bias line")
    try:
        vgs, vds = (float(value) for value in matches[0].groups())
    except ValueError:
        raise DeviceFormError(f"{path}: unparsed bias line") from None
    reader = csv.DictReader(line for line in lines if not line.startswith("#"))
    if tuple(reader.fieldnames or ()) != COLUMNS:
        raise DeviceFormError(f"{path}: columns {reader.fieldnames}, expected {list(COLUMNS)}")
    rows = []
    for index, raw in enumerate(reader, start=1):
        if None in raw or any(value is None or value == "" for value in raw.values()):
            raise DeviceFormError(f"{path}: row {index} has a missing or extra field")
        try:
            row = {"form": raw["form"], "pre_layout": int(raw["pre_layout"]), "hz": float(raw["hz"])}
            row.update({key: float(raw[key]) for key in COLUMNS[3:]})
        except ValueError:
            raise DeviceFormError(f"{path}: row {index} is not numeric where it must be") from None
        if not all(np.isfinite(row[key]) for key in COLUMNS[2:]):
            raise DeviceFormError(f"{path}: row {index} holds a non-finite value")
        rows.append(row)
    found = sorted((row["form"], row["pre_layout"], row["hz"]) for row in rows)
    expected = sorted((layout, pre_layout, hz) for layout, pre_layout in FORMS for hz in FREQUENCIES)
    if found != expected:
        raise DeviceFormError(f"{path}: rows do not hold every form at every frequency exactly once")
    return rows, vgs, vds


# FIGURES
def matrix(rows, layout, pre_layout, hz):
    for row in rows:
        if row["form"] == layout and row["pre_layout"] == pre_layout and row["hz"] == hz:
            return {entry: complex(row[f"{entry}_re"], row[f"{entry}_im"]) for entry in ENTRIES}
    raise DeviceFormError(f"no row for {layout}, pre_layout {pre_layout} at {hz:g} Hz")


def figures(rows, layout, pre_layout):
    low, high = min(FREQUENCIES), max(FREQUENCIES)
    y, top = matrix(rows, layout, pre_layout, low), matrix(rows, layout, pre_layout, high)
    omega = 2 * np.pi * low
    cgd = -y["y12"].imag / omega
    return Figures(cgs=y["y11"].imag / omega - cgd, cgd=cgd, cdb=y["y22"].imag / omega - cgd,
                   gm=y["y21"].real, gds=y["y22"].real, y11_re_10g=top["y11"].real, y22_re_10g=top["y22"].real,
                   rg=(1 / top["y11"]).real, substrate=top["y22"].real - y["y22"].real)


def differences(rows, layout, reference, pre_layout, hz):
    """Relative difference of each Y entry of a form from a reference form at one frequency."""
    mine, theirs = matrix(rows, layout, pre_layout, hz), matrix(rows, reference, pre_layout, hz)
    return {entry: abs(mine[entry] - theirs[entry]) / abs(theirs[entry]) for entry in ENTRIES}


def worst(differences_by_entry):
    """The entry with the greatest relative difference, and that difference."""
    entry = max(differences_by_entry, key=differences_by_entry.get)
    return entry, differences_by_entry[entry]


def report(rows):
    lines = ["form pre_layout cgs_fF cgd_fF cdb_fF gm_mS gds_mS re_y11_10g_mS re_y22_10g_mS rg_ohm substrate_mS"]
    for layout, pre_layout in FORMS:
        item = figures(rows, layout, pre_layout)
        lines.append(f"{layout} {pre_layout} {item.cgs * 1e15:.2f} {item.cgd * 1e15:.2f} {item.cdb * 1e15:.2f} "
                     f"{item.gm * 1e3:.3f} {item.gds * 1e3:.4f} {item.y11_re_10g * 1e3:.3f} "
                     f"{item.y22_re_10g * 1e3:.3f} {item.rg:.2f} {item.substrate * 1e3:.3f}")
    lines.append("form pre_layout hz worst_entry relative_difference (against instances)")
    for layout, pre_layout in FORMS:
        if layout == "instances":
            continue
        for hz in COMPARED_HZ:
            entry, value = worst(differences(rows, layout, "instances", pre_layout, hz))
            lines.append(f"{layout} {pre_layout} {hz:g} {entry} {value:.2e}")
    return lines


def main(argv=None):
    parser = argparse.ArgumentParser(prog=COMMAND)
    parser.add_argument("--folder", default=str(FOLDER))
    parser.add_argument("--table", default=str(TABLE))
    parser.add_argument("--report", action="store_true", help="print the figures of the committed table only")
    arguments = parser.parse_args(argv)
    try:
        if not arguments.report:
            table = Path(arguments.table).resolve()
            outputs = [table.relative_to(ROOT)] if table.is_relative_to(ROOT) else []
            try:
                source = variants.commit(ROOT, outputs=outputs, clean=True)
            except variants.VariantError as error:
                raise DeviceFormError(str(error)) from None
            corner = corners.find(CORNER)
            net, fingers = extracted_leg()
            vgs, vds = bias(corner, arguments.folder)
            rows = measure(corner, fingers, vgs, vds, arguments.folder)
            write(table, rows, vgs, vds, source, net)
        rows, _, _ = read(arguments.table)
        print("\n".join(report(rows)))
    except (DeviceFormError, corners.CornerError) as error:
        print(f"deviceform: error: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
