import numpy as np

from athwartcap import tables

# DRAWABLE RANGES
RPPD_WIDTH_UM = (0.5, 4.0)
RPPD_LENGTH_UM = (0.5, 200.0)
CMIM_SIDE_UM = (1.14, 75.0)
CMIM_SHARE_UM2 = 1.30         # least area of a per-leg C_N share; the 1.14 um side gives 1.2996 um2
CMIM_SERIES_OHM = 0.055       # R1 of the kit's cap_cmim subcircuit


class PassiveError(ValueError):
    pass


def inside(label, value, bounds):
    value = np.asarray(value, dtype=float)
    low, high = bounds
    if not np.all(np.isfinite(value)) or np.any(value < low * (1 - 1e-9)) or np.any(value > high * (1 + 1e-9)):
        raise PassiveError(f"{label} {value} um is outside {low:g} to {high:g} um")
    return value


def scalar(value):
    return value if np.ndim(value) else float(value)


def resistance(w_um, l_um, corner, folder=tables.FOLDER):
    """rppd body and end resistance (ohm) at the corner's temperature and res section, 0.1 V across."""
    width = inside("rppd width", w_um, RPPD_WIDTH_UM)
    length = inside("rppd length", l_um, RPPD_LENGTH_UM)
    data = tables.load(corner, folder).data
    return scalar(tables.rppd_model(data["rppd_fit"], width, length))


def substrate_capacitance(w_um, l_um, corner, folder=tables.FOLDER):
    """rppd capacitance to its substrate terminal (F), both ends together; the kit puts half at each end."""
    width = inside("rppd width", w_um, RPPD_WIDTH_UM)
    length = inside("rppd length", l_um, RPPD_LENGTH_UM)
    data = tables.load(corner, folder).data
    return scalar(tables.substrate_model(data["rppd_substrate_fit"], width, length))


def capacitance(w_um, l_um, corner, folder=tables.FOLDER):
    """cap_cmim capacitance (F) at the corner's temperature and cap section."""
    width = inside("cmim width", w_um, CMIM_SIDE_UM)
    length = inside("cmim length", l_um, CMIM_SIDE_UM)
    area, perimeter = tables.load(corner, folder).data["cmim_fit"]
    return scalar(area * width * length + perimeter * 2 * (width + length))


def cmim_side(capacitance_f, corner, folder=tables.FOLDER):
    """Side (um) of the square cap_cmim of the wanted capacitance at the corner."""
    area, perimeter = tables.load(corner, folder).data["cmim_fit"]
    wanted = np.asarray(capacitance_f, dtype=float)
    if not np.all(np.isfinite(wanted)) or np.any(wanted <= 0):
        raise PassiveError(f"wanted capacitance {wanted} F is not positive")

    # area s^2 + 4 perimeter s - C = 0
    side = (-4 * perimeter + np.sqrt((4 * perimeter) ** 2 + 4 * area * wanted)) / (2 * area)
    low, high = CMIM_SIDE_UM
    if np.any(side < low * (1 - 1e-9)) or np.any(side > high * (1 + 1e-9)):
        smallest = area * low ** 2 + 4 * perimeter * low
        largest = area * high ** 2 + 4 * perimeter * high
        raise PassiveError(f"{wanted} F needs a side of {side} um, outside {low:g} to {high:g} um "
                           f"({smallest:.3g} to {largest:.3g} F at {getattr(corner, 'name', corner)})")
    return scalar(side)


def divider(top, bottom, volts, corner, folder=tables.FOLDER):
    """Output voltage and current of an unloaded rppd divider, each part a dict with w_um and l_um."""
    upper = resistance(top["w_um"], top["l_um"], corner, folder)
    lower = resistance(bottom["w_um"], bottom["l_um"], corner, folder)
    return volts * lower / (upper + lower), volts / (upper + lower)

