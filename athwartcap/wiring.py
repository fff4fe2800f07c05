import csv
import functools
import math
import re
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from athwartcap import backannotation
from athwartcap import design as design_module
from athwartcap import drawn

ROOT = Path(__file__).resolve().parent.parent
TABLE = ROOT / "tests" / "cases" / "backannotation.csv"
STACK_TABLE = ROOT / "tests" / "cases" / "backannotation_stack.csv"
SIDES = backannotation.SIDES

# TERMINALS OF ONE HALF
# cascode_a and cascode_b stand for every leg's cascode net of the group, so an element on them is
# drawn once a leg with the per-leg value. drain is the CG drains' end of the output wiring and out
# the pin, where R_F, R_SH and the port sit. cg_gate is the CG gates' end of the VCA wiring.
TERMINALS = ("gate", "cs_gate", "gate_b", "cascode_a", "cascode_b", "drain", "out", "cg_gate", "vca_star", "vca", "in",
             "vss", "vdd")
PER_LEG = ("cascode_a", "cascode_b")


class WiringError(ValueError):
    pass


@dataclass(frozen=True)
class Part:
    """One lumped element of a half: the table cells it sums, and how it scales with the legs.
    scale is legs_a or legs_b (per leg of the table times the group's legs), legs (per leg times
    every leg, or for R per leg over every leg), per_leg, per_leg_a and per_leg_b (the per-leg
    value, drawn on each leg), fixed (the total), or half (the cells between common nets over
    two, because both halves share them, and the side's own cells). The table's per-leg figures
    are over the legs of the first net's class: group A for the gate, group B for gate B, every
    leg for cascode and output."""
    name: str
    kind: str                           # C or R
    first: str
    second: str
    cells: tuple                        # (net, to_net) pairs of the table, same side or common
    scale: str
    fraction: float = 1.0               # share of the cells' sum
    shared: bool = True                 # R from the equal-share cells, else the shorted ones


# ELEMENTS
# Same-side and common cells only. Cells of the other side are under 1 fF each and are left out,
# as are the R_B end to the CS gates (which R_B's kilo-ohms follow) and the cascode nets' 0.14 ohm.
# The R_BB end to the group B gate (35 ohm) is in series with R_BB and is left out too. The gate
# wiring runs from the C_IN plate, where the signal enters.
# Nets of the other class are mostly resistor bodies and bias nodes, so their share goes to VSS.
GATE_NEAR = 0.5                         # share of the gate's capacitance to VSS before the gate wiring
PARTS = (
    Part("gate_vss", "C", "gate", "vss", (("gate", "vss"), ("gate", "other")), "legs_a", GATE_NEAR),
    Part("cs_gate_vss", "C", "cs_gate", "vss", (("gate", "vss"), ("gate", "other")), "legs_a", 1 - GATE_NEAR),
    Part("gate_vca", "C", "gate", "vca", (("gate", "vca"),), "legs_a"),
    Part("gate_gate_b", "C", "gate", "gate_b", (("gate", "gate_b"),), "legs_a"),
    Part("gate_drain", "C", "gate", "drain", (("gate", "output"),), "legs_a"),
    Part("gate_in", "C", "gate", "in", (("gate", "input"),), "legs_a"),
    Part("gate_cascode", "C", "gate", "cascode_a", (("gate", "cascode"),), "per_leg_a"),
    Part("gate_b_vss", "C", "gate_b", "vss", (("gate_b", "vss"), ("gate_b", "other")), "legs_b"),
    Part("gate_b_vca", "C", "gate_b", "vca", (("gate_b", "vca"),), "legs_b"),
    Part("gate_b_drain", "C", "gate_b", "drain", (("gate_b", "output"),), "legs_b"),
    Part("gate_b_cascode", "C", "gate_b", "cascode_b", (("gate_b", "cascode"),), "per_leg_b"),
    Part("cascode_a_vss", "C", "cascode_a", "vss", (("cascode", "vss"), ("cascode", "other")), "per_leg"),
    Part("cascode_a_drain", "C", "cascode_a", "drain", (("cascode", "output"),), "per_leg"),
    Part("cascode_a_cg_gate", "C", "cascode_a", "cg_gate", (("cascode", "vca"),), "per_leg"),
    Part("cascode_b_vss", "C", "cascode_b", "vss", (("cascode", "vss"), ("cascode", "other")), "per_leg"),
    Part("cascode_b_drain", "C", "cascode_b", "drain", (("cascode", "output"),), "per_leg"),
    Part("cascode_b_cg_gate", "C", "cascode_b", "cg_gate", (("cascode", "vca"),), "per_leg"),
    Part("drain_vss", "C", "drain", "vss", (("output", "vss"), ("output", "other"), ("output", "vdd")), "legs"),
    Part("drain_cg_gate", "C", "drain", "cg_gate", (("output", "vca"),), "legs"),
    Part("in_vss", "C", "in", "vss", (("input", "vss"), ("input", "other")), "fixed"),
    Part("vca_vss", "C", "vca", "vss", (("vca", "vss"), ("vca", "vdd"), ("vca", "other")), "half"),
    Part("drain_out", "R", "drain", "out", (("output:pin", "output:cg_drain"),), "legs"),
    Part("gate_cs_gate", "R", "gate", "cs_gate", (("input:cin_plate", "gate:cs_gate"),), "legs_a"),
    Part("cg_gate_star", "R", "cg_gate", "vca_star", (("vca:cg_gate_p", "vca:cg_gate_n"),), "legs", 0.5, False),
    Part("star_vca", "R", "vca_star", "vca", (("vca:bypass", "vca:star"),), "fixed", 2.0, False),
)


@dataclass(frozen=True)
class Lumped:
    name: str
    kind: str
    first: str
    second: str
    value: float                        # F or ohm; a per-leg terminal carries it on each leg


_CACHE = {}


def cached(path, reader, what):
    """What reader gives for a file, read again only when the file changes."""
    path = Path(path)
    if not path.is_file():
        raise WiringError(f"missing {what} {path}")
    stamp = path.stat()
    key = (reader.__name__, str(path.resolve()), stamp.st_mtime_ns, stamp.st_size)
    if key not in _CACHE:
        _CACHE[key] = reader(path)
    return _CACHE[key]


def read(path=None):
    """Cells of the back-annotation table: (quantity, side, net, to_side, to_net) -> row."""
    return cached(TABLE if path is None else path, _read, "back-annotation table")


def shift_table(design):
    """The table whose shift rows hold for a design's VSS wiring. The stack's replicas stand by
    the spine, where the first layout had its replica in the far row, so no rule carries the
    replica's source reading from one to the other, and a stack design reads the stack layout's
    own rows."""
    circuit = design_module.cascode_bias(design)
    if circuit not in design_module.CIRCUITS:
        raise WiringError(f"cascode_bias {circuit!r} is not one of {', '.join(design_module.CIRCUITS)}")
    return STACK_TABLE if circuit == "stack" else TABLE


def _read(path):
    try:
        _, rows = backannotation.load(path)
    except (UnicodeDecodeError, ValueError) as error:
        raise WiringError(f"{path}: unreadable back-annotation table: {error}") from None
    cells = {}
    for index, row in enumerate(rows, start=1):
        try:
            key = (row["quantity"], row["side"], row["net"], row["to_side"], row["to_net"])
            values = {name: row[name] for name in ("total", "legs", "per_leg", "unit")}
        except KeyError as error:
            raise WiringError(f"{path}: row {index} lacks column {error}") from None
        if None in key or None in values.values():
            raise WiringError(f"{path}: row {index} is short")
        if None in row:
            raise WiringError(f"{path}: row {index} has more fields than columns")
        if key[0] in UNITS:
            checked_row(path, index, key, values)
        if key in cells:
            raise WiringError(f"{path}: row {index} repeats the cell {'/'.join(key)}")
        cells[key] = values
    if not cells:
        raise WiringError(f"{path}: no rows")
    return cells


# Rows of other quantities are read but not used.
UNITS = {"capacitance": "fF", "resistance": "ohm", "resistance_shared": "ohm", "shift": "ohm"}
SIDE_NAMES = (*SIDES, backannotation.COMMON)


def checked_row(path, index, key, values):
    """Names, unit and per-leg figure of a capacitance or resistance row."""
    quantity, side, net, to_side, to_net = key
    where = f"{path}: row {index}"
    if quantity == "capacitance":
        known = (side in SIDE_NAMES and net in backannotation.KINDS
                 and ((to_side in SIDE_NAMES and to_net in backannotation.KINDS) or (to_side, to_net) == ("*", "all")))
    elif quantity == "shift":
        known = side in SIDES and to_side == side and net in backannotation.DRAWN_BY and to_net in backannotation.READINGS
    else:
        known = side in SIDE_NAMES and to_side == side and all(
            re.fullmatch(r"(\w+):\w+", name) and name.split(":")[0] in backannotation.KINDS for name in (net, to_net))
    if not known:
        raise WiringError(f"{where}: unknown {quantity} cell {'/'.join(key)}")
    if values["unit"] != UNITS[quantity]:
        raise WiringError(f"{where}: {quantity} in {values['unit']!r}, expected {UNITS[quantity]}")

    # The table prints four decimals, so per_leg repeats total over or times legs to that rounding.
    # A shift is a difference of two source voltages and may be negative.
    signed = quantity == "shift"
    total = number(values["total"], f"{where} total", signed)
    if values["legs"] == "" and values["per_leg"] == "":
        return
    legs = number(values["legs"], f"{where} legs")
    per_leg = number(values["per_leg"], f"{where} per_leg", signed)
    if legs < 1 or legs != int(legs):
        raise WiringError(f"{where}: legs {values['legs']!r} is not a count")
    expected = total / legs if quantity == "capacitance" else total * legs
    if abs(per_leg - expected) > 1e-4 * (legs + 1):
        raise WiringError(f"{where}: per_leg {values['per_leg']} does not follow from total {values['total']} "
                          f"and {values['legs']} legs")


def number(text, what, signed=False):
    try:
        value = float(text)
    except (TypeError, ValueError):
        raise WiringError(f"{what}: unparsed value {text!r}") from None
    if not math.isfinite(value) or (value < 0 and not signed):
        raise WiringError(f"{what}: value {text!r} is not a finite {'number' if signed else 'size'}")
    return value


def cell_value(cells, quantity, side, net, to_net, field):
    """Sums of the cells from a net of one side, or of the common side, to a net of the same side
    and to the common one: the cell between two common nets apart from the rest. None where the
    table holds none of them."""
    common = backannotation.COMMON
    keys = [(quantity, origin, net, to_side, to_net) for origin in (side, common) for to_side in (side, common)]
    found = {key: number(cells[key][field], f"{'/'.join(key)} {field}") for key in keys if key in cells}
    if not found:
        return None
    shared = sum(value for key, value in found.items() if key[1] == key[3] == common)
    return shared, sum(found.values()) - shared


def part_value(cells, part, side):
    """Sum of a part's cells on one side: per leg, or the total for fixed parts. A half part
    takes half of the cells between common nets, which both halves share, and all of its own
    side's cells."""
    quantity = "capacitance" if part.kind == "C" else "resistance_shared" if part.shared else "resistance"
    field = "total" if part.scale in ("fixed", "half") else "per_leg"
    total = 0.0
    for net, to_net in part.cells:
        found = cell_value(cells, quantity, side, net, to_net, field)
        if found is None:
            raise WiringError(f"the table has no cell {net} to {to_net} for {part.name} on side {side}")
        shared, own = found
        total += ((shared / 2 if part.scale == "half" else shared) + own) * part.fraction
    return total * (1e-15 if part.kind == "C" else 1.0)


# SCALING
# A capacitance part is the table's figure on the first layout. Its plates and gate tracks are
# valued from Magic's coefficients on the design's own sizes. The rest keeps the share of it that
# each drawn quantity carried on the first layout (tests/cases/wiring_split.csv) and scales with
# that quantity. A resistance part adds the sheet resistance of the design's own long tracks to
# what the first layout left over.
SPLIT = ROOT / "tests" / "cases" / "wiring_split.csv"
FIRST_LAYOUT = design_module.FIRST_DRIVER
FIRST_LEGS = {"legs_a": "gate", "legs_b": "gate_b", "legs": "cascode"}   # net class that counts the legs

# Default extraction style of $PDK_ROOT/ihp-sg13g2/libs.tech/magic/ihp-sg13g2-extract.tech, in aF/um2
# and aF/um to the substrate, and mohm a square.
METAL2 = (18.180, 34.798)
METAL4 = (8.948, 29.083)
METAL5 = (7.136, 27.527)
SHEET_MOHM = 88                         # Metal2 to Metal5
GATE_TRACK_UM = 1.0
BUS_UM = 2.0
OUT_TRACK_UM = 2.0
VCA_TRACK_UM = 1.0
COLUMN_UM = drawn.RISER_WIDTH


MAGIC_TECH = Path("ihp-sg13g2") / "libs.tech" / "magic" / "ihp-sg13g2-extract.tech"
MAGIC_STYLE = "()"                      # the default extraction style, which the sign-off uses
MAGIC_TYPES = {"allpoly": "poly", "allm1": "m1", "allm2": "m2", "allm3": "m3", "allm4": "m4", "allm5": "m5",
               "allm6": "tm1", "alldiffhvnonfet": "diffusion", "pwell": "substrate"}


def magic_coefficients(path):
    """Coefficients of the default style of Magic's extract section by layer: area and perimeter
    to the substrate, overlap, sidewall and side overlap (aF/um2, aF/um), and sheet resistance
    (mohm a square)."""
    result = {"area": {}, "perimeter": {}, "overlap": {}, "sidewall": {}, "side_overlap": {}, "sheet": {}}
    try:
        lines = Path(path).read_text().splitlines()
    except OSError as error:
        raise WiringError(f"cannot read Magic's tech file {path}: {error.strerror}") from None
    styles = ()
    for number_, line in enumerate(lines, start=1):
        words = line.split()
        if not words or words[0].startswith("#"):
            continue
        if words[0] == "variants":
            styles = tuple(words[1].split(","))
            continue
        if MAGIC_STYLE not in styles and "*" not in styles:
            continue
        try:
            if words[0] == "resist" and words[1].startswith("(allm"):
                layer = MAGIC_TYPES.get(words[1].split(")")[0][1:])
                if layer:
                    result["sheet"][layer] = float(words[2])
                continue
            if styles != (MAGIC_STYLE,):
                continue
            types = [MAGIC_TYPES.get(word.split(",")[0]) for word in words[1:]]
            if words[0] == "defaultareacap" and types[0]:
                result["area"][types[0]] = float(words[3])
            elif words[0] == "defaultperimeter" and types[0]:
                result["perimeter"][types[0]] = float(words[3])
            elif words[0] == "defaultoverlap" and types[0] and types[2] and types[2] != "substrate":
                result["overlap"][(types[0], types[2])] = float(words[5])
            elif words[0] == "defaultsidewall" and types[0]:
                result["sidewall"][types[0]] = (float(words[3]), float(words[4]))
            elif words[0] == "defaultsideoverlap" and types[0] and types[2] and types[2] != "substrate":
                result["side_overlap"][(types[0], types[2])] = float(words[5])
        except (IndexError, ValueError):
            raise WiringError(f"{path}:{number_}: cannot read {line.strip()!r}") from None
    if not result["area"]:
        raise WiringError(f"{path}: no default coefficients of style {MAGIC_STYLE}")
    return result


def plate(width, length):
    """Metal5 (bottom) plate of a cap_cmim to the substrate, F."""
    side_w, side_l = width + 2 * drawn.PLATE_RIM, length + 2 * drawn.PLATE_RIM
    return (side_w * side_l * METAL5[0] + 2 * (side_w + side_l) * METAL5[1]) * 1e-18


def track(length, width, metal):
    return length * (width * metal[0] + 2 * metal[1]) * 1e-18


def ohm(length, width):
    return SHEET_MOHM * 1e-3 * length / width


def _gate(sizes, q):
    return (plate(sizes["c_in_w"], sizes["c_in_l"]) + plate(sizes["c_f_w"], sizes["c_f_l"])
            + plate(sizes["c_n_w"], sizes["c_n_l"])
            + track(q["gate_track"], GATE_TRACK_UM, METAL4) + track(q["gate_bus_track"], BUS_UM, METAL2))


def _gate_path(q):
    """From C_IN's plate to the G bus: its own towers, else C_F's by way of the caps' channel, else
    the channel and the bus's own track when no plate has a tower."""
    own, towers = np.asarray(q["towers_c_in"], dtype=float), np.asarray(q["towers_a"], dtype=float)
    risers = ohm(drawn.RISER_UM, np.where(own > 0, own, np.where(towers > 0, towers, 1.0)))
    tracks = ohm(q["gate_track"], GATE_TRACK_UM) + ohm(q["gate_bus_track"], BUS_UM)
    return np.where(towers > 0, risers + ohm(q["gate_link"], GATE_TRACK_UM), tracks)


# ABSOLUTE TERMS
# Capacitance in F and resistance in ohm of the parts that the coefficients value directly. The
# plate of C_IN or C_F that faces away from the gate is on the gate's node at 2.45 GHz as well.
# C_IN's is in_vss, which follows its perimeter, and C_F's lies on the feedback node, which
# carries no wiring part.
ABSOLUTE = {
    "gate_vss": _gate,
    "cs_gate_vss": _gate,
    "gate_b_vss": lambda s, q: (plate(s["c_ac_w"], s["c_ac_l"]) + track(q["gate_b_track"], GATE_TRACK_UM, METAL4)
                                + track(q["gate_b_bus_track"], BUS_UM, METAL2)),
    "drain_out": lambda s, q: (ohm(q["out_column"], COLUMN_UM) + ohm(q["out_feeder"], OUT_TRACK_UM)
                               + ohm(q["out_line"], OUT_TRACK_UM)),
    "gate_cs_gate": lambda s, q: _gate_path(q),
    "cg_gate_star": lambda s, q: ohm(q["vca_feeder"], VCA_TRACK_UM),
    "star_vca": lambda s, q: ohm(q["caps_feeder"], VCA_TRACK_UM) + ohm(q["caps_column"], COLUMN_UM),
}


@dataclass(frozen=True)
class Share:
    part: str
    follows: str                        # a quantity of athwartcap.drawn, or fixed
    first: float                        # the quantity on the first layout
    estimate: float                     # fF on the first layout, from Magic's coefficients


def read_split(path=None):
    """Rows of the split table by part."""
    return cached(SPLIT if path is None else path, _read_split, "wiring split")


def _read_split(path):
    try:
        lines = [line for line in path.read_text().splitlines() if line and not line.startswith("#")]
    except UnicodeDecodeError as error:
        raise WiringError(f"{path}: unreadable wiring split: {error}") from None
    rows = list(csv.DictReader(lines))
    capacitances = {part.name for part in PARTS if part.kind == "C"}
    result = {}
    for index, row in enumerate(rows, start=1):
        where = f"{path}: row {index}"
        if None in row or None in row.values() or set(row) != {"part", "follows", "first", "estimate", "unit"}:
            raise WiringError(f"{where} does not hold part, follows, first, estimate and unit")
        if row["part"] not in capacitances:
            raise WiringError(f"{where}: {row['part']!r} is no capacitance part")
        if row["follows"] != "fixed" and row["follows"] not in drawn.QUANTITIES:
            raise WiringError(f"{where}: {row['part']} follows {row['follows']!r}, which the plan does not draw")
        if row["unit"] != "fF":
            raise WiringError(f"{where}: estimate in {row['unit']!r}, expected fF")
        share = Share(row["part"], row["follows"], number(row["first"], f"{where} first"),
                      number(row["estimate"], f"{where} estimate"))
        if share.first <= 0:
            raise WiringError(f"{where}: {share.part} follows {share.follows}, which is {share.first:g} on the first layout")
        if any(item.follows == share.follows for item in result.get(share.part, [])):
            raise WiringError(f"{where} repeats {share.part} on {share.follows}")
        result.setdefault(share.part, []).append(share)
    missing = sorted(capacitances - set(result))
    if missing:
        raise WiringError(f"{path}: no split of {', '.join(missing)}")
    for part, shares in result.items():
        if sum(share.estimate for share in shares) <= 0:
            raise WiringError(f"{path}: the split of {part} sums to nothing")
    return result


def first_layout():
    """The design of the layout the table was read from."""
    return design_module.first_driver()


@functools.lru_cache(maxsize=None)
def _first():
    design = first_layout()
    return drawn.design_sizes(design), drawn.quantities(design), design["legs"]


def elements(design, path=None, split=None, names=None):
    """Lumped wiring elements of one half for a design, the mean of both sides of the table,
    scaled to what the design draws. Sizes may be arrays over candidates. names picks parts;
    parts of one leg read only the legs' fingers and length."""
    cells = read(path)
    shares = read_split(split)
    parts = [part for part in PARTS if names is None or part.name in names]
    missing = [part.name for part in parts if part.kind == "C" and part.name not in shares]
    if missing:
        raise WiringError(f"no split of {', '.join(missing)} in {SPLIT if split is None else split}")
    try:
        if all(part.scale.startswith("per_leg") for part in parts):
            sizes, q = {}, drawn.leg_quantities(design)
        else:
            sizes, q = drawn.design_sizes(design), drawn.quantities(design)
        first_sizes, first_q, first_legs = _first()
    except drawn.DrawnError as error:
        raise WiringError(str(error)) from None
    counts = {"legs_a": first_legs["group_a"], "legs_b": first_legs["group_b"],
              "legs": first_legs["group_a"] + first_legs["group_b"]}
    checked_legs(cells, counts)
    result = []
    for part in parts:
        table = sum(part_value(cells, part, side) for side in SIDES) / len(SIDES)
        absolute = ABSOLUTE.get(part.name)
        if part.kind == "C":
            if part.scale in counts:
                table = table * counts[part.scale]
            first = part.fraction * absolute(first_sizes, first_q) if absolute else 0.0
            rest = table - first
            if rest < 0:
                raise WiringError(f"{part.name}: the table holds {table * 1e15:.4g} fF, less than the "
                                  f"{first * 1e15:.4g} fF its plates and tracks give on the first layout")
            items = shares[part.name]
            total = sum(item.estimate for item in items)
            scaled = sum(item.estimate / total * (1.0 if item.follows == "fixed" else q[item.follows] / item.first)
                         for item in items)
            value = (part.fraction * absolute(sizes, q) if absolute else 0.0) + rest * scaled
        else:
            if part.scale in counts:
                table = table / counts[part.scale]
            first = absolute(first_sizes, first_q) if absolute else 0.0
            rest = table - first
            if rest < 0:
                raise WiringError(f"{part.name}: the table holds {table:.4g} ohm, less than the {first:.4g} ohm "
                                  "of its tracks on the first layout")
            remainder = counts[part.scale] / q[part.scale] if part.scale in counts else 1.0
            value = (absolute(sizes, q) if absolute else 0.0) + rest * remainder
        if not np.all(np.asarray(value) > 0):
            raise WiringError(f"{part.name} comes out at {np.min(value):g}")
        result.append(Lumped(part.name, part.kind, part.first, part.second,
                             float(value) if np.ndim(value) == 0 else value))
    return result


def leg_elements(design, path=None, split=None):
    """The elements drawn once a leg, from the legs' fingers and length alone."""
    return elements(design, path, split, [part.name for part in PARTS if part.scale.startswith("per_leg")])


def checked_legs(cells, counts):
    """The table's leg counts must be the first layout's."""
    for scale, net in FIRST_LEGS.items():
        found = {number(row["legs"], f"{'/'.join(key)} legs") for key, row in cells.items()
                 if key[0] == "capacitance" and key[2] == net and row["legs"] != ""}
        if found != {counts[scale]}:
            raise WiringError(f"the table's {net} cells count {sorted(found)} legs, the first layout "
                              f"{counts[scale]}; the table is of another layout")


# LUMPED WIRING ON A DEVICE LIST
# The elements are ideal R and C lines for the confirmation netlists that signoff sim runs on a
# study. They stand in for the extraction's wiring and never go into the signed-off block.

@dataclass(frozen=True)
class Element:
    name: str
    nets: tuple
    value: float                        # F or ohm

    def spice(self):
        return f"{self.name} {' '.join(self.nets)} {self.value:.6g}"


def terminal_nets(half, design):
    """Net of every terminal of one half; cascode_a and cascode_b are left to the legs."""
    return {"gate": f"G{half}", "cs_gate": f"GC{half}", "gate_b": f"GB{half}", "drain": f"OUTD{half}", "out": f"OUT{half}",
            "cg_gate": f"VCAG{half}", "vca_star": "VCAS", "vca": "VCA", "in": f"IN{half}", "vss": "VSS", "vdd": "VDD"}


def wired(devices, design, path=None):
    """The devices with the lumped wiring of wiring.elements(design) added to both halves. The
    CG drains of a half move to OUTD<half>, joined to OUT<half> by drain_out, the CG gates to
    VCAG<half>, joined to the middle node VCAS of the VCA star by cg_gate_star (VCAS joins VCA
    through star_vca, drawn once a half at twice the star's resistance), and the group A CS gates to GC<half>, joined to
    G<half> by gate_cs_gate. An element on cascode_a or cascode_b is drawn once
    on every leg of that group, on X<half><index>."""
    lumped = elements(design, path)
    used = {net for device in devices for net in device.nets}
    order = design["legs"]["order"]
    result = list(devices)
    added = []
    for half in design_module.HALVES:
        nets = terminal_nets(half, design)
        for new in (nets["drain"], nets["cg_gate"], nets["vca_star"]):
            if new in used:
                raise WiringError(f"net {new} is already in the device list")
        for name in ("gate", "gate_b", "out", "vca", "in", "vss", "vdd"):
            if nets[name] not in used:
                raise WiringError(f"terminal {name} of half {half}: no device on net {nets[name]}")

        # CG drains and gates
        pattern = re.compile(rf"XMCG{half}\d+(?:_\d+)?$")
        moved = 0
        for position, device in enumerate(result):
            if not pattern.match(device.name):
                continue
            drain, gate, source, bulk = device.nets
            if gate != "VCA" or nets["out"] not in (drain, source):
                raise WiringError(f"{device.name} has nets {' '.join(device.nets)}, expected gate VCA and a "
                                  f"channel end on {nets['out']}")
            swap = {nets["out"]: nets["drain"]}
            result[position] = design_module.Device(
                device.name, device.model, (swap.get(drain, drain), nets["cg_gate"], swap.get(source, source), bulk),
                device.params)
            moved += 1
        if not moved:
            raise WiringError(f"half {half} has no CG devices XMCG{half}1 ...")

        # Group A CS gates
        if nets["cs_gate"] in used:
            raise WiringError(f"net {nets['cs_gate']} is already in the device list")
        pattern = re.compile(rf"XMCS{half}\d+(?:_\d+)?$")
        moved = 0
        for position, device in enumerate(result):
            if pattern.match(device.name) and device.nets[1] == nets["gate"]:
                drain, gate, source, bulk = device.nets
                result[position] = design_module.Device(device.name, device.model,
                                                        (drain, nets["cs_gate"], source, bulk), device.params)
                moved += 1
        if not moved:
            raise WiringError(f"half {half} has no CS device on {nets['gate']}")

        # Cascode nodes by group
        try:
            cascodes = design_module.leg_nodes(result, half)
        except design_module.DesignError as error:
            raise WiringError(str(error)) from None
        if len(cascodes) != len(order):
            raise WiringError(f"half {half} has {len(cascodes)} legs, the design's order {order} has {len(order)}")
        groups = {"cascode_a": [], "cascode_b": []}
        for index, (group, node) in enumerate(zip(order, cascodes), start=1):
            groups[f"cascode_{group.lower()}"].append((index, node))

        for item in lumped:
            ends = [item.first, item.second]
            unknown = [end for end in ends if end not in nets and end not in PER_LEG]
            if unknown:
                raise WiringError(f"{item.name}: terminal {unknown[0]} has no net in a study netlist")
            per_leg = [end for end in ends if end in PER_LEG]
            if len(per_leg) > 1:
                raise WiringError(f"{item.name} joins two per-leg terminals")
            if not per_leg:
                added.append(Element(f"{item.kind}W{half}_{item.name}", tuple(nets[end] for end in ends), item.value))
                continue
            for index, node in groups[per_leg[0]]:
                named = {**nets, per_leg[0]: node}
                added.append(Element(f"{item.kind}W{half}{index}_{item.name}", tuple(named[end] for end in ends),
                                     item.value))
    return result + added
