import argparse
import re
import shutil
import subprocess
import sys
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from athwartcap import corners
from athwartcap.compression import CompressionError, read_raw

ROOT = Path(__file__).resolve().parent.parent
FOLDER = ROOT / "build" / "tables"
MODEL = "sg13_hv_nmos"
TIMEOUT_S = 600


class TableError(ValueError):
    pass


@dataclass(frozen=True)
class Geometry:
    width_um: float
    length_um: float
    fingers: int
    vgs: tuple                # start, stop, step in volts
    vds: tuple
    vsb: tuple
    params: str = ""          # further instance parameters


# SWEPT DEVICES
# Current per um falls by 0.7 % from 5 um to 5.25 um fingers (tt, VGS = VDS = 1.08 V), so the
# replica of 5.25 um fingers has its own table, and a finger width in between is read from both.
# The leg table is swept on the first driver's leg (13 fingers of 5 um) and read per um for
# every device of 5 um fingers. The kit derives the source and drain areas from ng, so the
# junction capacitance per um differs at other finger counts: the drain side is 0.154 fF/um at
# 13 fingers and 0.144 fF/um at 2, 4 or 26 fingers (-6 %), the source side is 0.194 fF/um at
# 13 and 26 fingers but 0.260 at 4 and 0.339 at 2 (tt, VGS = VDS = 1 V).
#
# The finger table is one leg finger as Magic writes it: ng = 1, pre_layout = 0, and the leg's
# extracted diffusion over its 13 fingers (13.1 um2 and 75.24 um a side, signoff run of a8cb0f7).
# The model's extracted device form reads the legs from it.
FINGER_DIFFUSION = "ad=1.007692p as=1.007692p pd=5.787692u ps=5.787692u"
DEVICES = {
    "leg": Geometry(65.0, 0.45, 13, (0.0, 3.3, 0.02), (0.0, 3.3, 0.05), (0.0, 2.5, 0.1)),
    "finger": Geometry(5.0, 0.45, 1, (0.0, 3.3, 0.02), (0.0, 3.3, 0.05), (0.0, 2.5, 0.1),
                       f"pre_layout=0 {FINGER_DIFFUSION}"),
    "replica": Geometry(10.5, 0.45, 2, (0.0, 3.3, 0.02), (0.0, 3.3, 0.05), (0.0, 0.1, 0.1)),
    "step": Geometry(1.25, 0.45, 1, (0.0, 3.3, 0.02), (0.0, 3.3, 0.05), (0.0, 1.6, 0.1)),
    "switch": Geometry(0.5, 1.5, 1, (0.0, 3.3, 0.05), (0.0, 3.3, 0.05), (0.0, 0.2, 0.1)),
}

# STORED QUANTITIES
# Per um of width, capacitances in F/um, gate resistance in ohm of the swept device as a whole.
# Sign convention of the PSP operating-point variables: cXY = -dQX/dVY for X != Y, without
# the overlap and junction parts, which the model reports as cgsol, cgdol and cjd, cjs. The
# gate-bulk overlap has no variable of its own and is fingers * lp_cgbov.
QUANTITIES = ("id", "gm", "gmb", "gds", "cgs", "cgd", "cgb", "cdb", "csb", "cdd", "cdg",
              "cjd", "cjs", "cbd", "cbs", "cbg", "cdb_channel")
LOGARITHMIC = ("id", "gm", "gmb", "gds")
CAPACITANCES = ("cgs", "cgd", "cgb", "cdb", "csb", "cdd", "cjd", "cjs")
VARIABLES = ("gm", "gmb", "gds", "cgs", "cgsol", "cgd", "cgdol", "cgb", "lp_cgbov", "cbd", "cjd",
             "cbs", "cjs", "cdd", "cdg", "cdb", "cbg", "rg") + tuple(f"lp_{name}" for name in ("rbulk", "rwell", "rjuns", "rjund"))

# SUBSTRATE NETWORK
# PSP 103 ties the intrinsic bulk node BP to the middle node BI through rbulk, the junction
# bulk nodes BS and BD to BI through rjuns and rjund, and BI to the bulk terminal through
# rwell. The listed lp_rbulk is nf rbulko, but every branch current is multiplied by mult nf,
# so the resistance the device presents is lp_rbulk / nf, and that is what we store. In the
# kit this gives rbulk = rwell = 0.002 ohm m / finger width at any finger count, and
# rjuns = rjund = 5000 ohm l / w.
NETWORK = ("rbulk", "rwell", "rjuns", "rjund")
FINGER_POWER = {"rbulk": 0, "rwell": 0, "rjuns": -1, "rjund": -1}
NETWORK_TOLERANCE = 1e-6

# GATE RESISTANCE SPLIT
# The kit's rgo term is a whole-device resistance and the rshg term divides by the finger
# count, so a device of n fingers of 5 um has rg = rg_device + rg_finger / n.
SPLIT_FINGERS = (1, 13)

# PASSIVE SIZES
RPPD_SIZES = ((0.5, 0.5), (0.5, 10.0), (0.5, 200.0), (1.0, 11.4), (2.0, 3.23), (4.0, 0.5),
              (4.0, 5.95), (4.0, 200.0))
RPPD_VOLTS = 0.1
CMIM_SIZES = ((1.14, 1.14), (2.6, 2.6), (10.0, 10.0), (36.0, 36.0), (75.0, 75.0), (10.0, 75.0))
CMIM_HZ = 1e6
RPPD_FIT_TOLERANCE = 1e-4
SUBSTRATE_FIT_TOLERANCE = 1e-3
CMIM_FIT_TOLERANCE = 1e-4
WIDTH_GAIN_UM = 0.012         # weff = w + 6 nm in the subcircuit, xw = 6 nm in the model
HEAD_UM = 0.86                # lhead of the subcircuit


def grid(span):
    start, stop, step = span
    count = int(round((stop - start) / step)) + 1
    return start + step * np.arange(count)


def table_keys():
    keys = {"corner"}
    for device in DEVICES:
        keys |= {f"{device}_{name}" for name in ("vgs", "vds", "vsb", "width_um", "length_um", "fingers", "rg")
                 + NETWORK}
        keys |= {f"{device}_{name}" for name in QUANTITIES}
        keys.add(f"{device}_params")
    keys |= {"leg_rg_device", "leg_rg_finger"}
    keys |= {"rppd_w_um", "rppd_l_um", "rppd_ohm", "rppd_substrate_f", "rppd_fit", "rppd_substrate_fit"}
    keys |= {"cmim_w_um", "cmim_l_um", "cmim_f", "cmim_fit"}
    return keys


# DECKS
def header(corner, title):
    return "\n".join([title] + corner.header()) + "\n"


def sweep_deck(corner, name, geometry):
    node = f"@n.x1.n{MODEL}"
    saves = " ".join(f"{node}[{variable}]" for variable in VARIABLES)
    lines = [header(corner, f"* {name} sweep at {corner.name}"),
             "Vd d 0 0", "Vg g 0 0", "Vb b 0 0",
             f"X1 d g 0 b {MODEL} w={geometry.width_um:g}u l={geometry.length_um:g}u ng={geometry.fingers} "
             f"{geometry.params}".rstrip(),
             ".control", "set num_threads=1", "set filetype=binary", f"save v(g) v(d) i(vd) {saves}"]
    vgs, vds = geometry.vgs, geometry.vds
    for index, vsb in enumerate(grid(geometry.vsb)):
        lines += [f"alter vb dc = {-vsb:.6g}",
                  f"dc vg {vgs[0]:g} {vgs[1]:g} {vgs[2]:g} vd {vds[0]:g} {vds[1]:g} {vds[2]:g}",
                  f"write {name}_{index}.raw"]
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n"


def split_deck(corner):
    leg = DEVICES["leg"]
    finger = leg.width_um / leg.fingers
    lines = [header(corner, f"* gate resistance split at {corner.name}"), "Vd d 0 1", "Vg g 0 1"]
    for fingers in SPLIT_FINGERS:
        lines.append(f"X{fingers} d g 0 0 {MODEL} w={finger * fingers:g}u l={leg.length_um:g}u ng={fingers}")
    lines += [".control", "set num_threads=1", "op",
              "echo rg " + " ".join(f"$&@n.x{fingers}.n{MODEL}[rg]" for fingers in SPLIT_FINGERS),
              ".endc", ".end"]
    return "\n".join(lines) + "\n"


def passive_deck(corner):
    """Every rppd driven with RPPD_VOLTS from pin 1, and every cmim at CMIM_HZ."""
    lines = [header(corner, f"* passives at {corner.name}"), f"Vr r 0 dc {RPPD_VOLTS:g}",
             "Vsub sub 0 dc 0 ac 1", "Vc c 0 dc 0 ac 1"]
    for index, (width, length) in enumerate(RPPD_SIZES):
        lines += [f"Vrl{index} rl{index} 0 0",
                  f"XR{index} r rl{index} 0 rppd w={width:g}u l={length:g}u b=0",
                  f"Vra{index} ra{index} 0 0",
                  f"Vrb{index} rb{index} 0 0",
                  f"XS{index} ra{index} rb{index} sub rppd w={width:g}u l={length:g}u b=0"]
    for index, (width, length) in enumerate(CMIM_SIZES):
        lines += [f"Vcl{index} cl{index} 0 0", f"XC{index} c cl{index} cap_cmim w={width:g}u l={length:g}u"]
    omega = f"(2*pi*{CMIM_HZ:g})"
    lines += [".control", "set num_threads=1", "option numdgt=10", "op"]
    lines += [f"let rppd_ohm_{index} = {RPPD_VOLTS:g}/i(vrl{index})" for index in range(len(RPPD_SIZES))]
    lines += [f"print rppd_ohm_{index}" for index in range(len(RPPD_SIZES))]
    lines += [f"ac lin 1 {CMIM_HZ:g} {CMIM_HZ:g}"]
    lines += [f"let rppd_substrate_f_{index} = imag(i(vra{index})+i(vrb{index}))/{omega}"
              for index in range(len(RPPD_SIZES))]
    lines += [f"let cmim_f_{index} = imag(i(vcl{index}))/{omega}" for index in range(len(CMIM_SIZES))]
    lines += [f"print rppd_substrate_f_{index}" for index in range(len(RPPD_SIZES))]
    lines += [f"print cmim_f_{index}" for index in range(len(CMIM_SIZES))]
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n"


# RUNS
def run(folder, deck_name, text):
    ngspice = shutil.which("ngspice")
    if not ngspice:
        raise TableError("ngspice not found on PATH")
    (folder / deck_name).write_text(text)
    try:
        result = subprocess.run([ngspice, "-b", deck_name], cwd=folder, env=corners.environment(),
                                capture_output=True, text=True, timeout=TIMEOUT_S)
    except subprocess.TimeoutExpired:
        raise TableError(f"{folder / deck_name}: ngspice ran past {TIMEOUT_S} s") from None
    log = result.stdout + result.stderr
    (folder / deck_name).with_suffix(".out").write_text(log)
    if result.returncode != 0 or "error" in log.lower():
        raise TableError(f"{folder / deck_name}: ngspice failed:\n{log[-2000:]}")
    return result.stdout


def variable_name(vector):
    if "[" in vector:
        return vector[vector.index("[") + 1:vector.index("]")]
    return vector


def read_sweep(folder, name, geometry):
    vgs, vds, vsb = grid(geometry.vgs), grid(geometry.vds), grid(geometry.vsb)
    shape = (len(vgs), len(vds), len(vsb))
    raw = {variable: np.empty(shape) for variable in VARIABLES + ("id",)}
    for index in range(len(vsb)):
        path = folder / f"{name}_{index}.raw"
        try:
            vectors = read_raw(path)
        except CompressionError as error:
            raise TableError(str(error)) from None
        vectors = {variable_name(key): value for key, value in vectors.items()}
        points = len(vgs) * len(vds)
        if len(vectors["v(g)"]) != points:
            raise TableError(f"{path}: {len(vectors['v(g)'])} points, expected {points}")
        # The first source of a nested dc sweep is the inner loop.
        gate = vectors["v(g)"].reshape(len(vds), len(vgs)).T
        drain = vectors["v(d)"].reshape(len(vds), len(vgs)).T
        if np.abs(gate - vgs[:, None]).max() > 1e-9 or np.abs(drain - vds[None, :]).max() > 1e-9:
            raise TableError(f"{path}: swept voltages are off the grid")
        for variable in VARIABLES:
            raw[variable][:, :, index] = vectors[variable].reshape(len(vds), len(vgs)).T
        raw["id"][:, :, index] = -vectors["i(vd)"].reshape(len(vds), len(vgs)).T
    return vgs, vds, vsb, raw


def per_um(raw, geometry):
    width = geometry.width_um
    gate_bulk_overlap = geometry.fingers * raw["lp_cgbov"]
    values = {
        "id": raw["id"], "gm": raw["gm"], "gmb": raw["gmb"], "gds": raw["gds"],
        "cgs": raw["cgs"] + raw["cgsol"],
        "cgd": raw["cgd"] + raw["cgdol"],
        "cgb": raw["cgb"] + gate_bulk_overlap,
        "cdb": raw["cbd"] + raw["cjd"],
        "csb": raw["cbs"] + raw["cjs"],
        "cdd": raw["cdd"] + raw["cgdol"] + raw["cjd"],
        "cdg": raw["cdg"] + raw["cgdol"],
        "cjd": raw["cjd"],
        "cjs": raw["cjs"],
        "cbd": raw["cbd"],
        "cbs": raw["cbs"],
        "cbg": raw["cbg"] + gate_bulk_overlap,
        "cdb_channel": raw["cdb"],
    }
    values = {key: value / width for key, value in values.items()}
    # The kit's gate resistance depends on geometry and temperature only.
    if np.ptp(raw["rg"]) > 1e-6 * raw["rg"].max():
        raise TableError(f"gate resistance of the swept device varies with bias: {raw['rg'].min():g} "
                         f"to {raw['rg'].max():g} ohm")
    values["rg"] = np.array(raw["rg"].flat[0])
    for name in NETWORK:
        resistance = raw[f"lp_{name}"]
        if np.ptp(resistance) > 1e-6 * resistance.max():
            raise TableError(f"{name} of the swept device varies with bias")
        values[name] = np.array(resistance.flat[0] / geometry.fingers)
    return values


def parse_block(stdout, label, count, path):
    found = {}
    for line in stdout.splitlines():
        match = re.match(rf"^{label}_(\d+)\s*=\s*(\S+)\s*$", line.strip())
        if match:
            try:
                found[int(match.group(1))] = float(match.group(2))
            except ValueError:
                raise TableError(f"{path}: unparsed line {line!r}") from None
    if sorted(found) != list(range(count)):
        raise TableError(f"{path}: {label} holds {len(found)} of {count} values")
    return np.array([found[index] for index in range(count)])


def fit_rppd(width, length, ohm):
    """R = a l / (w + WIDTH_GAIN_UM) + b / w: sheet part on the drawn width plus the kit's
    two 6 nm offsets, end part on the drawn width."""
    matrix = np.column_stack([length / (width + WIDTH_GAIN_UM), 1 / width])
    solution, *_ = np.linalg.lstsq(matrix, ohm, rcond=None)
    return solution


def rppd_model(fit, width, length):
    return fit[0] * length / (width + WIDTH_GAIN_UM) + fit[1] / width


def fit_substrate(width, length, farad):
    """C = ca w (l + HEAD_UM) + cp (l + HEAD_UM + w), both ends together."""
    reach = length + HEAD_UM
    matrix = np.column_stack([width * reach, reach + width])
    solution, *_ = np.linalg.lstsq(matrix, farad, rcond=None)
    return solution


def substrate_model(fit, width, length):
    reach = length + HEAD_UM
    return fit[0] * width * reach + fit[1] * (reach + width)


def fit_cmim(width, length, farad):
    matrix = np.column_stack([width * length, 2 * (width + length)])
    solution, *_ = np.linalg.lstsq(matrix, farad, rcond=None)
    return solution


def check_fit(label, measured, fitted, tolerance):
    error = np.abs(fitted / measured - 1).max()
    if error > tolerance:
        raise TableError(f"{label} fit is off by {error:.2e}, more than {tolerance:g}")


def build(corner_name, folder=FOLDER):
    corner = corners.find(corner_name)
    folder = Path(folder)
    work = corners.prepare(folder / f"run_{corner.name}")
    data = {"corner": np.array(corner.name)}

    for name, geometry in DEVICES.items():
        run(work, f"{name}.sp", sweep_deck(corner, name, geometry))
        vgs, vds, vsb, raw = read_sweep(work, name, geometry)
        data.update({f"{name}_vgs": vgs, f"{name}_vds": vds, f"{name}_vsb": vsb,
                     f"{name}_width_um": np.array(geometry.width_um),
                     f"{name}_length_um": np.array(geometry.length_um),
                     f"{name}_fingers": np.array(geometry.fingers),
                     f"{name}_params": np.array(geometry.params)})
        for key, value in per_um(raw, geometry).items():
            data[f"{name}_{key}"] = value

    stdout = run(work, "split.sp", split_deck(corner))
    line = next((line for line in stdout.splitlines() if line.startswith("rg ")), None)
    if line is None:
        raise TableError(f"{work / 'split.sp'}: no gate resistance line")
    single, many = (float(word) for word in line.split()[1:])
    finger = (single - many) / (1 - 1 / SPLIT_FINGERS[1])
    data["leg_rg_finger"] = np.array(finger)
    data["leg_rg_device"] = np.array(single - finger)

    stdout = run(work, "passives.sp", passive_deck(corner))
    path = work / "passives.sp"
    rppd = np.array(RPPD_SIZES)
    cmim = np.array(CMIM_SIZES)
    ohm = parse_block(stdout, "rppd_ohm", len(RPPD_SIZES), path)
    substrate = parse_block(stdout, "rppd_substrate_f", len(RPPD_SIZES), path)
    farad = parse_block(stdout, "cmim_f", len(CMIM_SIZES), path)
    data.update({"rppd_w_um": rppd[:, 0], "rppd_l_um": rppd[:, 1], "rppd_ohm": ohm,
                 "rppd_substrate_f": substrate, "cmim_w_um": cmim[:, 0], "cmim_l_um": cmim[:, 1],
                 "cmim_f": farad})
    data["rppd_fit"] = fit_rppd(rppd[:, 0], rppd[:, 1], ohm)
    data["rppd_substrate_fit"] = fit_substrate(rppd[:, 0], rppd[:, 1], substrate)
    data["cmim_fit"] = fit_cmim(cmim[:, 0], cmim[:, 1], farad)

    tables = Tables(corner.name, data, folder / f"{corner.name}.npz")
    tables.check()
    folder.mkdir(parents=True, exist_ok=True)
    target = folder / f"{corner.name}.npz"
    partial = folder / f"{corner.name}.partial.npz"
    np.savez_compressed(partial, **data)
    partial.replace(target)
    return target


def network_resistance(data, name, fingers, finger_um, length_um):
    """A substrate network resistance of a device, scaled from the leg's by the kit's form."""
    leg = DEVICES["leg"]
    resistance = float(data[f"leg_{name}"]) * (fingers / leg.fingers) ** FINGER_POWER[name]
    resistance *= (leg.width_um / leg.fingers) / finger_um
    if FINGER_POWER[name] != 0:
        resistance *= length_um / leg.length_um
    return resistance


# LOOKUP
class Device:
    """One swept geometry; lookups return per-um values, rg_ohm is the swept device's."""

    def __init__(self, name, data, path):
        self.name = name
        self.path = path
        self.axes = tuple(data[f"{name}_{axis}"] for axis in ("vgs", "vds", "vsb"))
        self.width_um = float(data[f"{name}_width_um"])
        self.length_um = float(data[f"{name}_length_um"])
        self.fingers = int(data[f"{name}_fingers"])
        self.rg_ohm = float(data[f"{name}_rg"])
        self.network_ohm = {key: float(data[f"{name}_{key}"]) for key in NETWORK}
        self.values = {key: data[f"{name}_{key}"] for key in QUANTITIES}

    def weights(self, vgs, vds, vsb):
        indices, fractions = [], []
        for axis_name, axis, value in zip(("vgs", "vds", "vsb"), self.axes, (vgs, vds, vsb)):
            value = np.asarray(value, dtype=float)
            if not np.all(np.isfinite(value)):
                raise TableError(f"{self.name} table: {axis_name} is not finite")
            low, high = axis[0], axis[-1]
            tolerance = 1e-9 * max(1.0, abs(high - low))
            outside = (value < low - tolerance) | (value > high + tolerance)
            if np.any(outside):
                bad = value[outside].flat[0]
                raise TableError(f"{self.name} table: {axis_name} = {bad:.4g} V is off the grid "
                                 f"{low:g} to {high:g} V ({self.path})")
            value = np.clip(value, low, high)
            index = np.clip(np.searchsorted(axis, value, side="right") - 1, 0, len(axis) - 2)
            fraction = (value - axis[index]) / (axis[index + 1] - axis[index])
            indices.append(index)
            fractions.append(fraction)
        return indices, fractions

    def __call__(self, quantity, vgs, vds, vsb):
        if quantity not in self.values:
            raise TableError(f"{self.name} table has no quantity {quantity}")
        table = self.values[quantity]
        (i, j, k), (u, v, w) = self.weights(vgs, vds, vsb)
        corners, factors = [], []
        for di, fu in ((0, 1 - u), (1, u)):
            for dj, fv in ((0, 1 - v), (1, v)):
                for dk, fw in ((0, 1 - w), (1, w)):
                    corners.append(table[i + di, j + dj, k + dk])
                    factors.append(fu * fv * fw)
        linear = sum(factor * value for factor, value in zip(factors, corners))
        if quantity not in LOGARITHMIC:
            return linear

        # Below and near threshold the current and its derivatives are exponential in VGS and
        # VSB, where a trilinear step of 25 mV was 3 % off, so they are interpolated in log where
        # all eight corners are positive.
        positive = np.logical_and.reduce([value > 0 for value in corners])
        logs = [np.log(np.where(positive, value, 1.0)) for value in corners]
        logarithmic = np.exp(sum(factor * value for factor, value in zip(factors, logs)))
        return np.where(positive, logarithmic, linear)


class Tables:
    def __init__(self, corner, data, path):
        self.corner = corner
        self.path = Path(path)
        self.data = data

    def check(self):
        path, data = self.path, self.data
        expected = table_keys()
        missing, extra = sorted(expected - set(data)), sorted(set(data) - expected)
        if missing or extra:
            raise TableError(f"{path}: keys missing {missing}, unexpected {extra}")
        if str(data["corner"]) != self.corner:
            raise TableError(f"{path}: holds corner {data['corner']}, expected {self.corner}")
        texts = {"corner"} | {f"{device}_params" for device in DEVICES}
        for key in sorted(expected - texts):
            value = np.asarray(data[key])
            if value.dtype.kind not in "fiu" or not np.all(np.isfinite(value)):
                raise TableError(f"{path}: {key} holds non-finite or non-numeric values")
        scalars = ["leg_rg_device", "leg_rg_finger"] + [f"{device}_{name}" for device in DEVICES
                                                         for name in ("width_um", "length_um", "fingers", "rg")
                                                         + NETWORK]
        for key in scalars:
            if np.shape(data[key]) != ():
                raise TableError(f"{path}: {key} has shape {np.shape(data[key])}, expected a scalar")
        for key in ("rppd_fit", "rppd_substrate_fit", "cmim_fit"):
            if np.shape(data[key]) != (2,):
                raise TableError(f"{path}: {key} has shape {np.shape(data[key])}, expected (2,)")
        for device, geometry in DEVICES.items():
            drawn = (float(data[f"{device}_width_um"]), float(data[f"{device}_length_um"]),
                     int(data[f"{device}_fingers"]))
            if str(data[f"{device}_params"]) != geometry.params:
                raise TableError(f"{path}: {device} was swept with {str(data[f'{device}_params'])!r}, expected "
                                 f"{geometry.params!r}")
            if drawn != (geometry.width_um, geometry.length_um, geometry.fingers):
                raise TableError(f"{path}: {device} was swept at w, l, ng = {drawn}, expected "
                                 f"{(geometry.width_um, geometry.length_um, geometry.fingers)}")
            shape = tuple(len(grid(span)) for span in (geometry.vgs, geometry.vds, geometry.vsb))
            for axis, span in zip(("vgs", "vds", "vsb"), (geometry.vgs, geometry.vds, geometry.vsb)):
                if data[f"{device}_{axis}"].shape != (len(grid(span)),) or \
                        np.abs(data[f"{device}_{axis}"] - grid(span)).max() > 1e-9:
                    raise TableError(f"{path}: {device}_{axis} is not the grid {span}")
            for key in QUANTITIES:
                if data[f"{device}_{key}"].shape != shape:
                    raise TableError(f"{path}: {device}_{key} has shape {data[f'{device}_{key}'].shape}, "
                                     f"expected {shape}")
            for key in CAPACITANCES:
                if data[f"{device}_{key}"].min() < -1e-21:
                    raise TableError(f"{path}: {device}_{key} is negative somewhere")
        for key, size in (("rppd", len(RPPD_SIZES)), ("cmim", len(CMIM_SIZES))):
            for name in [name for name in expected if name.startswith(key) and not name.endswith("fit")]:
                if data[name].shape != (size,):
                    raise TableError(f"{path}: {name} has shape {data[name].shape}, expected ({size},)")
        check_fit("rppd", data["rppd_ohm"], rppd_model(data["rppd_fit"], data["rppd_w_um"], data["rppd_l_um"]),
                  RPPD_FIT_TOLERANCE)
        check_fit("rppd substrate", data["rppd_substrate_f"],
                  substrate_model(data["rppd_substrate_fit"], data["rppd_w_um"], data["rppd_l_um"]),
                  SUBSTRATE_FIT_TOLERANCE)
        for name in NETWORK:
            for device in DEVICES:
                law = network_resistance(data, name, int(data[f"{device}_fingers"]),
                                         float(data[f"{device}_width_um"]) / float(data[f"{device}_fingers"]),
                                         float(data[f"{device}_length_um"]))
                stored = float(data[f"{device}_{name}"])
                if not stored > 0 or abs(law / stored - 1) > NETWORK_TOLERANCE:
                    raise TableError(f"{path}: {device}_{name} is {stored:g} ohm, the kit's scaling from the leg "
                                     f"gives {law:g} ohm")
        area, perimeter = data["cmim_fit"]
        check_fit("cmim", data["cmim_f"], area * data["cmim_w_um"] * data["cmim_l_um"]
                  + perimeter * 2 * (data["cmim_w_um"] + data["cmim_l_um"]), CMIM_FIT_TOLERANCE)

    def device(self, name):
        if name not in DEVICES:
            raise TableError(f"no device table {name}")
        return Device(name, self.data, self.path)


_CACHE = {}


def load(corner, folder=FOLDER):
    """The tables of a corner (name or Corner), checked; read once per file version."""
    name = getattr(corner, "name", corner)
    path = Path(folder) / f"{name}.npz"
    if not path.is_file():
        raise TableError(f"table file missing: {path} (make tables)")
    stamp = path.stat()
    key = (str(path.resolve()), name, stamp.st_mtime_ns, stamp.st_size)
    if key not in _CACHE:
        _CACHE[key] = read(name, path)
    return _CACHE[key]


def read(name, path):
    try:
        with np.load(path, allow_pickle=False) as archive:
            data = {key: archive[key] for key in archive.files}
    except Exception as error:
        raise TableError(f"{path} is not a readable table file: {error}") from None
    tables = Tables(name, data, path)
    tables.check()
    return tables


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m athwartcap.tables")
    parser.add_argument("--corner", required=True)
    parser.add_argument("--folder", default=str(FOLDER))
    options = parser.parse_args(argv)
    try:
        target = build(options.corner, options.folder)
    except (TableError, corners.CornerError) as error:
        print(f"tables: {error}", file=sys.stderr)
        return 1
    print(f"tables: wrote {target}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
