import math
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from athwartcap import backannotation

ROOT = Path(__file__).resolve().parent.parent
TABLE = ROOT / "tests" / "cases" / "backannotation.csv"
SIDES = backannotation.SIDES

# TERMINALS OF ONE HALF
# cascode_a and cascode_b stand for every leg's cascode net of the group, so an element on them is
# drawn once a leg with the per-leg value. drain is the CG drains' end of the output wiring and out
# the pin, where R_F, R_SH and the port sit. cg_gate is the CG gates' end of the VCA wiring.
TERMINALS = ("gate", "cs_gate", "gate_b", "cascode_a", "cascode_b", "drain", "out", "cg_gate", "vca", "in",
             "vss", "vdd")
PER_LEG = ("cascode_a", "cascode_b")


class WiringError(ValueError):
    pass


@dataclass(frozen=True)
class Part:
    """One lumped element of a half: the table cells it sums, and how it scales with the legs.
    scale is legs_a or legs_b (per leg of the table times the group's legs), legs (per leg times
    every leg, or for R per leg over every leg), per_leg, per_leg_a and per_leg_b (the per-leg
    value, drawn on each leg), fixed (the total), or half (the total over two, for a common net
    that both halves share). The table's per-leg figures are over the legs of the first net's
    class: group A for the gate, group B for gate B, every leg for cascode and output."""
    name: str
    kind: str                           # C or R
    first: str
    second: str
    cells: tuple                        # (net, to_net) pairs of the table, same side or common
    scale: str
    fraction: float = 1.0               # share of the cells' sum


# ELEMENTS
# Same-side and common cells only. Cells of the other side are under 1 fF each and are left out,
# as are the series resistances under 4 ohm (C_IN plate and R_B end to the CS gates, CS drain to
# CG source). The R_BB end to the group B gate (35 ohm) is in series with R_BB and is left out too.
# Nets of the other class are mostly resistor bodies and bias nodes, so their share goes to VSS.
GATE_NEAR = 0.5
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
    Part("cg_gate_vca", "R", "cg_gate", "vca", (("vca:bypass", "vca:cg_gate"),), "legs"),
)


@dataclass(frozen=True)
class Lumped:
    name: str
    kind: str
    first: str
    second: str
    value: float                        # F or ohm; a per-leg terminal carries it on each leg


_CACHE = {}


def read(path=TABLE):
    """Cells of the back-annotation table: (quantity, side, net, to_side, to_net) -> row."""
    path = Path(path)
    if not path.is_file():
        raise WiringError(f"missing back-annotation table {path}")
    stamp = path.stat()
    key = (str(path.resolve()), stamp.st_mtime_ns, stamp.st_size)
    if key not in _CACHE:
        _CACHE[key] = _read(path)
    return _CACHE[key]


def _read(path):
    try:
        _, rows = backannotation.load(path)
    except (UnicodeDecodeError, ValueError) as error:
        raise WiringError(f"{path}: unreadable back-annotation table: {error}") from None
    cells = {}
    for number, row in enumerate(rows, start=1):
        try:
            key = (row["quantity"], row["side"], row["net"], row["to_side"], row["to_net"])
            values = {name: row[name] for name in ("total", "legs", "per_leg", "unit")}
        except KeyError as error:
            raise WiringError(f"{path}: row {number} lacks column {error}") from None
        if None in key or None in values.values():
            raise WiringError(f"{path}: row {number} is short")
        number_of(values["total"], f"{path}: row {number} total")
        for name in ("legs", "per_leg"):
            if values[name] != "":
                number_of(values[name], f"{path}: row {number} {name}")
        cells[key] = values
    if not cells:
        raise WiringError(f"{path}: no rows")
    return cells


def number_of(text, what):
    try:
        value = float(text)
    except (TypeError, ValueError):
        raise WiringError(f"{what}: unparsed value {text!r}") from None
    if not math.isfinite(value) or value < 0:
        raise WiringError(f"{what}: value {text!r} is not a finite size")
    return value


def cell_value(cells, quantity, side, net, to_net, field):
    """Sum of the cells from a net of one side, or of the common side, to a net of the same side
    and to the common one; None where the table holds neither."""
    common = backannotation.COMMON
    keys = [(quantity, origin, net, to_side, to_net) for origin in (side, common) for to_side in (side, common)]
    found = [number_of(cells[key][field], f"{'/'.join(key)} {field}") for key in keys if key in cells]
    return sum(found) if found else None


def part_value(cells, part, side):
    """Sum of a part's cells on one side: per leg, or the total for fixed and half parts."""
    quantity = "capacitance" if part.kind == "C" else "resistance_shared"
    field = "total" if part.scale in ("fixed", "half") else "per_leg"
    found = [cell_value(cells, quantity, side, net, to_net, field) for net, to_net in part.cells]
    if all(value is None for value in found):
        raise WiringError(f"the table has no cell for {part.name} on side {side}")
    total = sum(value for value in found if value is not None) * part.fraction
    return total * (1e-15 if part.kind == "C" else 1.0)


def elements(design, path=TABLE):
    """Lumped wiring elements of one half for a design, the mean of both sides of the table,
    scaled to the design's legs."""
    cells = read(path)
    legs = design["legs"]
    counts = {"legs_a": legs["group_a"], "legs_b": legs["group_b"], "legs": legs["group_a"] + legs["group_b"]}
    result = []
    for part in PARTS:
        value = sum(part_value(cells, part, side) for side in SIDES) / len(SIDES)
        if part.kind == "R":
            value /= counts[part.scale]
        elif part.scale in counts:
            value *= counts[part.scale]
        elif part.scale == "half":
            value /= 2
        if not np.all(np.asarray(value) > 0):
            raise WiringError(f"{part.name} comes out at {np.min(value):g}")
        result.append(Lumped(part.name, part.kind, part.first, part.second, value))
    return result
