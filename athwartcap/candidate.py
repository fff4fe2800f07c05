import copy
from dataclasses import asdict, dataclass

import numpy as np

from athwartcap import design as design_module
from athwartcap import halfmodel, passives, tables

PLACES = ("cascode", "output", "none")
DRAW_CORNER = "tt"                      # sizes are drawn for their value at tt
GRID_UM = 0.01
RESISTOR_WIDTH_UM = {"r_b": 2.0, "r_f": 1.0, "r_sh": 4.0}


class CandidateError(ValueError):
    pass


@dataclass(frozen=True)
class Candidate:
    """One point of the sizing grid. Passive values are targets at tt, in ohm and farad."""
    fingers: int                        # per leg, CS and CG alike
    group_b: int                        # legs of group B, of the base design's leg count
    step_fingers: int                   # 1.25 um fingers added to the replica in low mode
    r_b: float
    r_f: float | None                   # None: R_F open
    c_f: float
    r_sh: float
    c_in: float
    c_n_place: str = "cascode"          # cascode: each leg from the neutralisation condition
    c_n_output_f: float = 0.0           # C_N from the output, for the output place only
    name: str = ""
    cg_fingers: int | None = None       # per CG leg; None: as many as the CS leg

    def key(self):
        return asdict(self)


def leg_order(count, group_b):
    """Group B legs spread evenly and symmetric about the centre, so both groups see the same gradient."""
    if not 0 < group_b < count:
        raise CandidateError(f"group B must hold 1 to {count - 1} of {count} legs, not {group_b}")
    slots = sorted({round((k + 0.5) * count / group_b - 0.5) for k in range(group_b)})
    if len(slots) != group_b:
        raise CandidateError(f"cannot spread {group_b} group B legs over {count}")
    order = ["B" if k in slots else "A" for k in range(count)]
    return "".join(order)


def snap(value):
    """A size, or an array of sizes, on the drawing grid."""
    snapped = np.round(np.asarray(value, dtype=float) / GRID_UM) * GRID_UM
    return snapped if np.ndim(snapped) else float(snapped)


def resistor_length(ohm, width_um, folder=tables.FOLDER):
    """Length of an rppd of the given width that gives ohm at tt, on the drawing grid. ohm may be
    an array, and a CandidateError then carries the index of the first length off the range."""
    unit = passives.resistance(width_um, 1.0, DRAW_CORNER, folder)
    short = passives.resistance(width_um, 2.0, DRAW_CORNER, folder)
    per_um = short - unit
    length = snap(1.0 + (np.asarray(ohm, dtype=float) - unit) / per_um)
    low, high = passives.RPPD_LENGTH_UM
    bad = np.atleast_1d(~((np.asarray(length) >= low) & (np.asarray(length) <= high)))
    if bad.any():
        first = int(np.flatnonzero(bad)[0])
        error = CandidateError(f"{np.atleast_1d(ohm)[first]:.4g} ohm needs an rppd {width_um:g} um wide and "
                               f"{np.atleast_1d(length)[first]:.4g} um long, outside {low:g} to {high:g} um")
        error.index = first
        raise error
    return length


def device_design(candidate, base=None):
    """The base design with the candidate's legs, group B share and replica step, and the base
    design's passives. A base design's own CG fingers give way to the candidate's."""
    result = copy.deepcopy(base if base is not None else design_module.load())
    legs = result["legs"]
    count = len(legs["order"])
    legs["order"] = leg_order(count, candidate.group_b)
    legs["group_a"], legs["group_b"] = count - candidate.group_b, candidate.group_b
    if candidate.fingers < 1:
        raise CandidateError(f"a leg needs at least one finger, not {candidate.fingers}")
    legs["fingers"] = candidate.fingers
    legs.pop("cg_fingers", None)
    if candidate.cg_fingers is not None:
        if candidate.cg_fingers < 1:
            raise CandidateError(f"a CG leg needs at least one finger, not {candidate.cg_fingers}")
        legs["cg_fingers"] = candidate.cg_fingers
    if candidate.step_fingers < 0:
        raise CandidateError(f"step fingers must not be negative, not {candidate.step_fingers}")
    result["replica"]["step"]["fingers"] = candidate.step_fingers
    return result


def design_of(candidate, base=None, folder=tables.FOLDER):
    """The design dict of a candidate: the base design with the candidate's sizes drawn."""
    if candidate.c_n_place not in PLACES:
        raise CandidateError(f"C_N place {candidate.c_n_place} is not one of {', '.join(PLACES)}")
    result = device_design(candidate, base)

    for key in ("r_b", "r_f", "r_sh"):
        ohm = getattr(candidate, key)
        if ohm is None:
            continue
        width = RESISTOR_WIDTH_UM[key]
        result["resistors"][key] = {"w_um": width, "l_um": resistor_length(ohm, width, folder)}
    for key in ("c_f", "c_in"):
        side = snap(passives.cmim_side(getattr(candidate, key), DRAW_CORNER, folder))
        result["capacitors"][key] = {"w_um": side, "l_um": side}
    if candidate.c_n_place == "output":
        side = snap(passives.cmim_side(candidate.c_n_output_f, DRAW_CORNER, folder))
        result["capacitors"]["c_n"] = {"w_um": side, "l_um": side}
    result["origin"] = f"candidate of the sizing grid {candidate.name}".strip()
    return result


def variant_of(candidate, drawn, folder=tables.FOLDER, extracted=False):
    """The model's variant of a drawn candidate: where C_N sits and how large each share is.
    extracted takes the legs in the extracted device form with the back-annotated wiring."""
    form = dict(form="extracted", wiring=True) if extracted else {}
    feedback = candidate.r_f is not None
    if candidate.c_n_place == "none":
        return halfmodel.Variant(placement="cascode", feedback=feedback, c_n_leg_f=0.0, **form)
    if candidate.c_n_place == "output":
        return halfmodel.Variant(placement="output", feedback=feedback, **form)
    _, side = halfmodel.neutralisation(drawn, DRAW_CORNER, folder, extracted)
    return halfmodel.Variant(placement="cascode", feedback=feedback, c_n_leg_um=side, **form)


def neutralisation_side(drawn, folder=tables.FOLDER, extracted=False):
    """Side of the square per-leg C_N of a drawn candidate, from the neutralisation condition."""
    _, side = halfmodel.neutralisation(drawn, DRAW_CORNER, folder, extracted)
    return side
