import math
import sys
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from athwartcap import design as design_file

FREQUENCY = 2.45e9
WINDOW = 8 / FREQUENCY                      # periods 13 to 20
LOAD_OHM = 100.0                            # differential
STEADY_TOLERANCE = 0.01                     # of the mean supply current
DRIVE_TOLERANCE_DB = 0.01
LEVELS_FILE = "levels.txt"
STRESS_FILES = {"high": "stress_high.raw", "low": "stress_low.raw"}
BISECTION_LEVELS = 8

# Pins of Xdut in the deck, in the order of the design's ports.
BENCH_NETS = ("inp", "inn", "outp", "outn", "vdd", "0", "ibias", "lowpwr")

STAGE_SMALL, STAGE_BISECT, STAGE_P1 = 0, 1, 2
COLUMNS = ("mode", "stage", "drive_dbm", "vs_v", "cos_vs", "sin_vs", "pin_w", "vdd_v",
           "idd_first_a", "idd_second_a")


class CompressionError(RuntimeError):
    pass


def dbm(watts):
    return 10 * math.log10(watts / 1e-3)


@dataclass(frozen=True)
class Level:
    mode: str
    stage: int
    drive_dbm: float
    vs_v: float
    cos_vs: float
    sin_vs: float
    pin_w: float
    vdd_v: float
    idd_first_a: float
    idd_second_a: float

    @property
    def amplitude_v(self):
        return 2 * math.hypot(self.cos_vs, self.sin_vs) / WINDOW

    @property
    def pout_w(self):
        return self.amplitude_v ** 2 / (2 * LOAD_OHM)

    @property
    def gain_db(self):
        return 20 * math.log10(self.amplitude_v / self.vs_v)

    @property
    def idd_a(self):
        return (self.idd_first_a + self.idd_second_a) / 2

    @property
    def steady(self):
        return abs(self.idd_first_a - self.idd_second_a) <= STEADY_TOLERANCE * abs(self.idd_a)

    def pae_pct(self):
        # PAE = (Pout - Pin) / Pdc. Pout is the fundamental into the 100 ohm differential
        # load, Pin the average RF power that flows into INP and INN, and Pdc the supply
        # voltage times the average current drawn from vdd (IBIAS and the chokes included).
        return 100 * (self.pout_w - self.pin_w) / (self.vdd_v * self.idd_a)


# LEVEL ROWS
def read_levels(path):
    path = Path(path)
    if not path.is_file():
        raise CompressionError(f"level file missing: {path}")
    levels = []
    for number, line in enumerate(path.read_text().splitlines(), start=1):
        words = line.split()
        if not words or words[0].startswith("#"):
            continue
        if len(words) != len(COLUMNS):
            raise CompressionError(f"{path}:{number}: {len(words)} columns, expected {len(COLUMNS)}: {line!r}")
        if words[0] not in ("high", "low"):
            raise CompressionError(f"{path}:{number}: unknown mode {words[0]!r}")
        try:
            values = [float(word) for word in words[1:]]
        except ValueError:
            raise CompressionError(f"{path}:{number}: unparsed number in {line!r}") from None
        if not all(math.isfinite(value) for value in values):
            raise CompressionError(f"{path}:{number}: non-finite value in {line!r}")
        if values[0] not in (STAGE_SMALL, STAGE_BISECT, STAGE_P1):
            raise CompressionError(f"{path}:{number}: unknown stage {words[1]!r}")
        level = Level(words[0], int(values[0]), *values[1:])
        if min(level.vs_v, level.vdd_v, level.idd_first_a, level.idd_second_a, level.amplitude_v) <= 0:
            raise CompressionError(f"{path}:{number}: drive, output, supply voltage and both currents must be positive: {line!r}")
        levels.append(level)

    expected = ([("high", STAGE_SMALL)] + [("high", STAGE_BISECT)] * BISECTION_LEVELS
                + [("high", STAGE_P1), ("low", STAGE_P1)])
    found = [(level.mode, level.stage) for level in levels]
    if found != expected:
        raise CompressionError(f"{path}: levels {found} do not follow the bench's sequence {expected}")
    return levels


# 1 DB POINT
def search(levels):
    """Replay the bisection and interpolate between the two levels that bracket 1 dB."""
    small = levels[0]
    below = above = None
    for level in levels[1:1 + BISECTION_LEVELS]:
        compression = small.gain_db - level.gain_db
        if compression < 1:
            below = (level, compression)
        else:
            above = (level, compression)
    drives = [level.drive_dbm for level in levels[1:1 + BISECTION_LEVELS]]
    if above is None:
        raise CompressionError(f"no level compressed by 1 dB: the 1 dB point lies above the searched drives (up to {max(drives):.2f} dBm)")
    if below is None:
        raise CompressionError(f"every level compressed by 1 dB or more: the 1 dB point lies below the searched drives (down to {min(drives):.2f} dBm)")

    (low_level, low_compression), (high_level, high_compression) = below, above
    share = (1 - low_compression) / (high_compression - low_compression)
    drive = low_level.drive_dbm + share * (high_level.drive_dbm - low_level.drive_dbm)
    ocp = dbm(low_level.pout_w) + share * (dbm(high_level.pout_w) - dbm(low_level.pout_w))
    return drive, ocp


def check_drive(levels, drive):
    for level in levels:
        if level.stage == STAGE_P1 and abs(level.drive_dbm - drive) > DRIVE_TOLERANCE_DB:
            raise CompressionError(f"the {level.mode} mode 1 dB level ran at {level.drive_dbm:.4f} dBm, "
                                   f"but the levels interpolate {drive:.4f} dBm")


# RAW FILES
def read_raw(path):
    """Vectors of a binary ngspice raw file of a real transient, by lower-case name."""
    path = Path(path)
    if not path.is_file():
        raise CompressionError(f"waveform file missing: {path}")
    data = path.read_bytes()
    marker = data.find(b"Binary:\n")
    if marker < 0:
        raise CompressionError(f"{path}: no binary section")
    header = data[:marker].decode("ascii", "replace").splitlines()
    fields = {}
    names = []
    in_variables = False
    for line in header:
        if in_variables and line.startswith(("\t", " ")):
            parts = line.split()
            if len(parts) < 3:
                raise CompressionError(f"{path}: unparsed variable line {line!r}")
            names.append(parts[1].lower())
            continue
        in_variables = line.startswith("Variables:")
        key, _, value = line.partition(":")
        fields[key.strip()] = value.strip()
    if fields.get("Flags") != "real":
        raise CompressionError(f"{path}: flags {fields.get('Flags')!r}, expected real")
    try:
        count = int(fields["No. Variables"])
        points = int(fields["No. Points"])
    except (KeyError, ValueError):
        raise CompressionError(f"{path}: no variable or point count in the header") from None
    if count != len(names):
        raise CompressionError(f"{path}: header lists {len(names)} variables, expected {count}")
    body = data[marker + len(b"Binary:\n"):]
    if len(body) != 8 * count * points:
        raise CompressionError(f"{path}: {len(body)} bytes of data, expected {8 * count * points}")
    table = np.frombuffer(body, dtype="<f8").reshape(points, count)
    return {name: table[:, index] for index, name in enumerate(names)}


# STRESS
def is_mos(device):
    return device.model.endswith(("nmos", "pmos"))


def bench_nets(design):
    return dict(zip(design["ports"], BENCH_NETS))


def probe(vectors, net, ports, path):
    if net in ports:
        if ports[net] == "0":
            return 0.0
        name = f"v({ports[net]})"
    else:
        name = f"v(xdut.{net.lower()})"
    if name not in vectors:
        raise CompressionError(f"{path}: no probe {name}")
    values = vectors[name]
    if not np.all(np.isfinite(values)):
        raise CompressionError(f"{path}: non-finite value in {name}")
    return values


def stress(vectors, devices, ports, mode, path):
    """Largest |VGS|, |VGD| and |VDS| of each MOS device. The resistors and capacitors are
    left out, because the voltage across their bodies is no gate-oxide figure."""
    results = []
    for device in devices:
        if not is_mos(device):
            continue
        drain, gate, source = (probe(vectors, net, ports, path) for net in device.nets[:3])
        for kind, difference in (("vgs", gate - source), ("vgd", gate - drain), ("vds", drain - source)):
            results.append((float(np.max(np.abs(difference))), kind, device.name, mode))
    if not results:
        raise CompressionError("the design holds no MOS device to judge")
    return results


# FIGURES
def figures(folder, devices, ports):
    folder = Path(folder)
    levels = read_levels(folder / LEVELS_FILE)
    drive, ocp = search(levels)
    check_drive(levels, drive)
    small = levels[0]
    p1_high = levels[1 + BISECTION_LEVELS]
    p1_low = levels[2 + BISECTION_LEVELS]
    if not p1_high.steady:
        raise CompressionError(f"supply current unsteady at the high mode 1 dB level: {1e3 * p1_high.idd_first_a:.4f} mA "
                               f"then {1e3 * p1_high.idd_second_a:.4f} mA, tolerance {100 * STEADY_TOLERANCE:g} %")

    results = []
    for mode, name in STRESS_FILES.items():
        path = folder / name
        results += stress(read_raw(path), devices, ports, mode, path)
    worst = max(results)
    by_kind = {kind: max(value for value, what, _, _ in results if what == kind) for kind in ("vgs", "vgd", "vds")}

    values = {
        "ocp1db_high_dbm": ocp,
        "pae_high_pct": p1_high.pae_pct(),
        "vstress_max_v": worst[0],
        "icp1db_high_dbm": drive,
        "gain_small_high_db": small.gain_db,
        "compression_p1_high_db": small.gain_db - p1_high.gain_db,
        "pout_p1_high_dbm": dbm(p1_high.pout_w),
        "pin_p1_high_dbm": dbm(p1_high.pin_w),
        "idd_small_high_ma": 1e3 * small.idd_a,
        "idd_p1_high_ma": 1e3 * p1_high.idd_a,
        "idd_p1_low_ma": 1e3 * p1_low.idd_a,
        "pout_p1_low_dbm": dbm(p1_low.pout_w),
        "vgs_max_v": by_kind["vgs"],
        "vgd_max_v": by_kind["vgd"],
        "vds_max_v": by_kind["vds"],
        "unsteady_levels": sum(not level.steady for level in levels),
    }
    for name, value in values.items():
        if not math.isfinite(value):
            raise CompressionError(f"{name} came out as {value}")
    return values, worst


def netlist_devices(path, cell, ports):
    """MOS devices of the cell as simulated. An extracted netlist splits devices by finger and
    names its inner nets itself, so the design file's nets do not reach its probes."""
    text = Path(path).read_text()
    lines = []
    for line in text.splitlines():
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:]
        else:
            lines.append(line)
    devices = []
    inside = False
    for line in lines:
        words = line.split()
        if not words:
            continue
        keyword = words[0].lower()
        if keyword == ".subckt" and len(words) > 1 and words[1] == cell:
            if words[2:] != list(ports):
                raise CompressionError(f"{path}: {cell} has ports {' '.join(words[2:])}, expected {' '.join(ports)}")
            inside = True
        elif keyword == ".ends" and inside:
            if not devices:
                raise CompressionError(f"{path}: {cell} holds no MOS device")
            return devices
        elif inside and keyword.startswith("x") and len(words) >= 6 and words[5].endswith(("nmos", "pmos")):
            devices.append(design_file.Device(words[0], words[5], tuple(words[1:5]), {}))
    raise CompressionError(f"{path}: no complete subcircuit {cell}")


def post(folder):
    design = design_file.load()
    # signoff leaves the simulated cells in the run folder; own runs fall back to the design.
    cells = Path(folder) / "cells.spice"
    if cells.is_file():
        devices = netlist_devices(cells, design["cell"], design["ports"])
    else:
        devices = design_file.devices(design)
    values, worst = figures(folder, devices, bench_nets(design))
    print(f"note: largest stress is {worst[1].upper()} of {worst[2]} in {worst[3]} mode", file=sys.stderr)
    return list(values.items())
