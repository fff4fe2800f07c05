import argparse
import csv
import math
import os
import re
import subprocess
import sys
import time
import tomllib
from dataclasses import dataclass
from decimal import Decimal, InvalidOperation
from pathlib import Path

import numpy as np

from athwartcap import candidate as candidate_module
from athwartcap import design as design_module
from athwartcap import files, post, stability, tables
from athwartcap import wiring as wiring_module
from athwartcap.design import HALVES, Device, other, um

ROOT = design_module.ROOT
MAIN_CONFIG = Path("signoff/cascode_driver.toml")
MAIN_NETLIST = Path("build/cascode_driver.spice")
# The second simulation is of the first driver, so its reference run reads that driver's own build.
FIRST_NETLIST = design_module.FIRST_BUILD / "cascode_driver.spice"
FIRST_DEFINES = (f"build={design_module.FIRST_BUILD.as_posix()}",)
LIMITS = "signoff/cascode_driver.limits.toml"
VARIANT_FOLDER = Path("build/variants")
TABLE = Path("tests/cases/second_simulation.csv")
TIMES = Path("tests/cases/second_simulation_times.csv")
SUPPLY_TABLE = Path("tests/cases/supply_bench.csv")

VARIANTS = ("first", "rf_open", "cn_cascode", "cn_off")
CORNERS = ("tt", "ss_hot", "ff_cold")
MODES = post.MODES
BENCH = "sparam"
DEFAULT_CN_SIDE_UM = 3.3

TEXT_COLUMNS = ("variant", "corner", "mode", "cn_place")
NUMBER_COLUMNS = ("s21_db", "mu_min", "mu_min_ghz", "mu_wide_min", "mu_wide_ghz", "mu_cm_min", "mu_cm_ghz",
                  "s11_db", "cn_count", "cn_w_um", "cn_l_um")
COLUMNS = ("variant", "corner", "mode", "s21_db", "mu_min", "mu_min_ghz", "mu_wide_min", "mu_wide_ghz",
           "mu_cm_min", "mu_cm_ghz", "s11_db", "cn_place", "cn_count", "cn_w_um", "cn_l_um")
TIME_COLUMNS = ("config", "corner", "wall_s")
SUPPLY_BENCH = "supply"
SUPPLY_FIGURES = ("idd_high_ma", "idd_low_ma", "idd_ratio")
SUPPLY_COLUMNS = ("corner", *SUPPLY_FIGURES)
CN_PLACES = ("output", "cascode", "none")


class VariantError(Exception):
    pass


# VARIANT NETLISTS

@dataclass(frozen=True)
class Neutralisation:
    place: str              # output, cascode or none
    count: int              # capacitors a half
    w_um: float
    l_um: float


def checked_name(name):
    if name not in VARIANTS:
        raise VariantError(f"unknown variant '{name}'; the variants are {', '.join(VARIANTS)}")
    return name


def checked_size(value, what):
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value) or value <= 0:
        raise VariantError(f"{what} must be a positive number of um, got {value!r}")
    return float(value)


def legs(devices, half):
    """Cascode nodes of one half, leg by leg, read from its CS devices in either device form."""
    try:
        return design_module.leg_nodes(devices, half)
    except design_module.DesignError as error:
        raise VariantError(str(error)) from None


PLACE_OF = {"first": ("output", True), "rf_open": ("output", False),
            "cn_cascode": ("cascode", True), "cn_off": ("none", True)}


def study_devices(design, place="output", feedback=True, cn_w_um=DEFAULT_CN_SIDE_UM, cn_l_um=DEFAULT_CN_SIDE_UM,
                  form="schematic", wiring=False):
    """Devices of a study netlist, from design.devices() of the same design in the given device
    form, with C_N at its place (output as drawn, one MIM a leg at the cascode node, or none),
    R_F in or out, and with wiring the lumped wiring of the back-annotation table."""
    if place not in CN_PLACES:
        raise VariantError(f"C_N place {place!r} is not one of {', '.join(CN_PLACES)}")
    try:
        devices = design_module.devices(design, form)
    except design_module.DesignError as error:
        raise VariantError(str(error)) from None
    drop = set() if feedback else {f"XRF{half}" for half in HALVES}
    if place == "none":
        drop |= {f"XCN{half}" for half in HALVES}
    devices = [device for device in devices if device.name not in drop]
    if place == "cascode":
        devices = cascode_neutralisation(devices, cn_w_um, cn_l_um)
    if wiring:
        try:
            devices = wiring_module.wired(devices, design)
        except wiring_module.WiringError as error:
            raise VariantError(f"lumped wiring: {error}") from None
    return devices


def cascode_neutralisation(devices, cn_w_um, cn_l_um):
    """The devices with the output C_N of each half replaced by one MIM a leg at its cascode node."""
    width = um(checked_size(cn_w_um, "per-leg C_N width"))
    length = um(checked_size(cn_l_um, "per-leg C_N length"))
    output = {f"XCN{half}": half for half in HALVES}
    result = []
    for device in devices:
        if device.name not in output:
            result.append(device)
            continue
        half = output[device.name]
        for index, cascode in enumerate(legs(devices, half), start=1):
            result.append(Device(f"XCN{half}{index}", "cap_cmim", (cascode, f"G{other(half)}"),
                                 {"w": width, "l": length}))
    return result


def variant_devices(name, design, cn_w_um=DEFAULT_CN_SIDE_UM, cn_l_um=DEFAULT_CN_SIDE_UM):
    """Devices of a variant, from design.devices() of the same design."""
    place, feedback = PLACE_OF[checked_name(name)]
    return study_devices(design, place, feedback, cn_w_um, cn_l_um)


def study_neutralisation(design, place, cn_w_um=DEFAULT_CN_SIDE_UM, cn_l_um=DEFAULT_CN_SIDE_UM):
    if place == "none":
        return Neutralisation("none", 0, 0.0, 0.0)
    if place == "cascode":
        count = len(legs(design_module.devices(design), HALVES[0]))
        return Neutralisation("cascode", count, checked_size(cn_w_um, "per-leg C_N width"),
                              checked_size(cn_l_um, "per-leg C_N length"))
    if place != "output":
        raise VariantError(f"C_N place {place!r} is not one of {', '.join(CN_PLACES)}")
    size = design["capacitors"]["c_n"]
    return Neutralisation("output", 1, float(size["w_um"]), float(size["l_um"]))


def neutralisation(name, design, cn_w_um=DEFAULT_CN_SIDE_UM, cn_l_um=DEFAULT_CN_SIDE_UM):
    return study_neutralisation(design, PLACE_OF[checked_name(name)][0], cn_w_um, cn_l_um)


def study_netlist(label, design, devices):
    lines = [f"* {design['cell']}, study variant {label}, written by athwartcap.variants",
             f".subckt {design['cell']} {' '.join(design['ports'])}"]
    noted = False
    for device in devices:
        if isinstance(device, wiring_module.Element) and not noted:
            lines += ["* LUMPED WIRING", "* Ideal R and C from the back-annotation table for signoff sim on a study. "
                      "They never go into the signed-off block."]
            noted = True
        lines.append(device.spice())
    lines.append(f".ends {design['cell']}")
    return "\n".join(lines) + "\n"


def netlist(name, design, cn_w_um=DEFAULT_CN_SIDE_UM, cn_l_um=DEFAULT_CN_SIDE_UM):
    return study_netlist(name, design, variant_devices(name, design, cn_w_um, cn_l_um))


# CANDIDATES OF THE SIZING GRID
# A candidate's study is named screen-NAME, so its folder and sign-off name cannot meet a variant's.

def study_label(name):
    if not re.fullmatch(r"[a-z0-9][a-z0-9_]*", name or ""):
        raise VariantError(f"candidate name {name!r} must be lower-case letters, digits and underscores")
    return f"screen-{name}"


@dataclass(frozen=True)
class CandidateStudy:
    label: str
    design: dict                # the drawn design
    devices: list
    size: Neutralisation


def form_suffix(form="schematic", wiring=False):
    """Label suffix of a study in another device form or with the lumped wiring, so that its
    folder and sign-off name cannot meet those of the plain study."""
    if form not in design_module.FORMS:
        raise VariantError(f"device form {form!r} is not one of {', '.join(design_module.FORMS)}")
    if form == "schematic" and not wiring:
        return ""
    return f"-{form}" + ("-wiring" if wiring else "")


def candidate_study(candidate, base=None, folder=tables.FOLDER, form="schematic", wiring=False):
    """Drawn design, devices and C_N size of a candidate's study netlist. The confirmation study
    of a candidate is written in the extracted form with the lumped wiring."""
    label = study_label(candidate.name) + form_suffix(form, wiring)
    try:
        drawn = candidate_module.design_of(candidate, base, folder)
        # C_N takes the neutralisation condition of the model in the same form as the netlist.
        extracted = form == "extracted" and wiring
        side = (candidate_module.neutralisation_side(drawn, folder, extracted)
                if candidate.c_n_place == "cascode" else DEFAULT_CN_SIDE_UM)
    except ValueError as error:
        raise VariantError(f"candidate {candidate.name}: {error}") from error
    feedback = candidate.r_f is not None
    devices = study_devices(drawn, candidate.c_n_place, feedback, side, side, form, wiring)
    return CandidateStudy(label, drawn, devices, study_neutralisation(drawn, candidate.c_n_place, side, side))


def write_candidate(candidate, base=None, root=ROOT, folder=tables.FOLDER, form="schematic", wiring=False):
    """Netlist and configuration of one candidate; returns the configuration, relative to the
    root, and the study."""
    study = candidate_study(candidate, base, folder, form, wiring)
    return write_study(study.label, study.design, study.devices, root), study


# SIGN-OFF CONFIGURATIONS

def config_name(name):
    return f"cascode_driver-{checked_name(name)}"


def config_text(name, main_config=MAIN_CONFIG):
    """The main configuration with its own name and the variant netlist as its schematic."""
    return study_config_text(checked_name(name), main_config)


def study_config_text(label, main_config=MAIN_CONFIG):
    path = ROOT / main_config
    if not path.is_file():
        raise VariantError(f"main configuration missing: {path}")
    text = path.read_text()
    main = tomllib.loads(text)
    if main.get("include") != LIMITS:
        raise VariantError(f"{main_config} does not include {LIMITS}")

    schematic = f"{(VARIANT_FOLDER / label).as_posix()}/{{cell}}.spice"
    lines = text.splitlines()
    hits = [index for index, line in enumerate(lines) if re.match(r"schematic\s*=", line)]
    if len(hits) != 1:
        raise VariantError(f"{main_config} holds {len(hits)} schematic lines, expected one")
    lines[hits[0]] = f'schematic = "{schematic}"'

    # The benches' reference current comes from bias.spice in the build folder, so a study takes
    # its own folder as the build.
    folder = (VARIANT_FOLDER / label).as_posix()
    builds = [index for index, line in enumerate(lines) if re.match(r"build\s*=", line)]
    if len(builds) != 1 or main.get("vars", {}).get("build") != "build":
        raise VariantError(f"{main_config} holds no single build variable of build")
    lines[builds[0]] = f'build = "{folder}"'

    # The study's name takes the place of the main run's, which lies above the first table.
    name = f'name = "cascode_driver-{label}"'
    tables_start = next((index for index, line in enumerate(lines) if line.startswith("[")), len(lines))
    named = [index for index in range(tables_start) if re.match(r"name\s*=", lines[index])]
    if named:
        lines[named[0]] = name
    else:
        top = next(index for index, line in enumerate(lines) if line.startswith("include"))
        lines.insert(top + 1, name)
    result = "\n".join(lines) + "\n"

    parsed = tomllib.loads(result)
    if (parsed["library"]["schematic"] != schematic or parsed["bench"] != main["bench"]
            or parsed["include"] != LIMITS or parsed["name"] != f"cascode_driver-{label}"
            or parsed["vars"]["build"] != folder):
        raise VariantError(f"the configuration of {label} lost a bench, the include, its name, its schematic "
                           f"or its build folder")
    return result


def write_study(label, design, devices, root=ROOT):
    return write_study_netlist(label, design, study_netlist(label, design, devices), root)


def write_study_netlist(label, design, netlist, root=ROOT):
    """A study folder with its netlist, the design's reference current and its configuration;
    returns the configuration, relative to the root."""
    folder = root / VARIANT_FOLDER / label
    folder.mkdir(parents=True, exist_ok=True)
    (folder / f"{design['cell']}.spice").write_text(netlist)
    (folder / "bias.spice").write_text(design_module.bias_text(design, f"study {label}"))
    config = folder / f"{design['cell']}.toml"
    config.write_text(study_config_text(label))
    return config.relative_to(root)


def write_variant(name, design, cn_w_um=DEFAULT_CN_SIDE_UM, cn_l_um=DEFAULT_CN_SIDE_UM, root=ROOT):
    """Netlist and configuration of one variant; returns the configuration, relative to the root."""
    return write_study(checked_name(name), design, variant_devices(name, design, cn_w_um, cn_l_um), root)


# SIGNOFF SIM

@dataclass
class Run:
    config: str
    corner: str
    printed: dict           # name -> the printed word
    folder: Path
    seconds: float
    missed: tuple = ()      # rows reported missed on the schematic


def parse_printed(stdout, corner, bench=BENCH):
    """Figures of the summary line of signoff sim, as printed, and its run folder."""
    prefix = f"{bench} {corner}: "
    lines = [line for line in stdout.splitlines() if line.startswith(prefix)]
    if len(lines) != 1:
        raise VariantError(f"signoff sim printed {len(lines)} lines starting '{prefix}', expected one")
    printed = {}
    for item in lines[0][len(prefix):].split(", "):
        name, equals, word = item.partition("=")
        if not equals or not name or not word:
            raise VariantError(f"unparsed item '{item}' in the line '{lines[0]}'")
        number(word, f"printed figure {name}")
        printed[name] = word

    folders = re.findall(r"runs in (\S+)$", stdout, re.MULTILINE)
    if len(folders) != 1:
        raise VariantError(f"signoff sim named {len(folders)} run folders, expected one")
    return printed, Path(folders[0]) / bench / corner


ROW_LINE = re.compile(r"row (\w+), (met|missed) on the schematic: .* at (\w+)$")


def missed_rows(stdout, stderr, corner, bench=BENCH):
    """Rows that signoff sim reports missed, when every line of its output is one it is known
    to print; None when a line is not."""
    missed = []
    for line in (stdout + stderr).splitlines():
        if line.startswith(f"{bench} {corner}: ") or line.startswith("Not a sign-off. "):
            continue
        match = ROW_LINE.match(line)
        if not match or match.group(3) != corner:
            return None
        if match.group(2) == "missed":
            missed.append(match.group(1))
    return missed


def simulate(config, corner, root=ROOT, allow_missed=False, bench=BENCH, defines=()):
    """One signoff sim run. A row missed on the schematic makes signoff sim exit 1; with
    allow_missed that exit is taken as a run, as long as its output holds nothing else. defines
    set entries of the configuration's [vars] (NAME=VALUE)."""
    command = ["signoff", "sim", str(config), bench, "--schematic", "--corner", corner, "--samples", "0"]
    command += [word for define in defines for word in ("-D", define)]
    environment = dict(os.environ, OMP_NUM_THREADS="1")
    start = time.monotonic()
    try:
        result = subprocess.run(command, cwd=root, capture_output=True, text=True, env=environment)
    except FileNotFoundError as error:
        raise VariantError(f"cannot start signoff: {error}") from error
    seconds = time.monotonic() - start
    missed = missed_rows(result.stdout, result.stderr, corner, bench)
    judged = allow_missed and result.returncode == 1 and missed
    if result.returncode != 0 and not judged:
        tail = "\n".join((result.stdout + result.stderr).splitlines()[-5:])
        raise VariantError(f"{' '.join(command)} exited {result.returncode}:\n{tail}")
    printed, folder = parse_printed(result.stdout, corner, bench)
    folder = root / folder
    if not folder.is_dir():
        raise VariantError(f"run folder {folder} is missing after {' '.join(command)}")
    return Run(str(config), corner, printed, folder, seconds, tuple(missed or ()))


# FIGURES OF A RUN

def differential_mu(s):
    try:
        return stability.mu(stability.mixed_mode(s)[0])
    except stability.StabilityError as error:
        raise VariantError(str(error)) from error


def common_mu(s):
    try:
        return stability.mu(stability.mixed_mode(s)[1])
    except stability.StabilityError as error:
        raise VariantError(str(error)) from error


def mu_minima(frequency, mu):
    """(least mu, its Hz) over 0.1 to 10 GHz and over 100 kHz to 10 GHz, edges included."""
    frequency = np.asarray(frequency, float)
    mu = np.asarray(mu, float)
    if not (frequency[0] <= post.SWEEP_START_HZ * (1 + post.EDGE_TOLERANCE)
            and frequency[-1] >= post.SWEEP_STOP_HZ * (1 - post.EDGE_TOLERANCE)):
        raise VariantError(f"the sweep spans {frequency[0]:.6g} to {frequency[-1]:.6g} Hz, "
                           f"expected {post.SWEEP_START_HZ:g} to {post.SWEEP_STOP_HZ:g} Hz")
    try:
        narrow = post.band_minimum(frequency, mu, post.BAND_START_HZ, post.SWEEP_STOP_HZ)
        wide = post.band_minimum(frequency, mu, post.SWEEP_START_HZ, post.SWEEP_STOP_HZ)
    except post.PostError as error:
        raise VariantError(str(error)) from error
    return narrow, wide


def differential_point_db(s):
    """Differential S21 and S11 in dB of a single-point run."""
    try:
        sdd = stability.mixed_mode(s)[0]
    except stability.StabilityError as error:
        raise VariantError(str(error)) from error
    if len(sdd) != 1 or sdd[0, 1, 0] == 0 or sdd[0, 0, 0] == 0:
        raise VariantError("expected one point with a differential S21 and S11 other than zero")
    return post.db(sdd[0, 1, 0]), post.db(sdd[0, 0, 0])


def agrees(value, word):
    """True where value rounds to the printed word in its last printed digit."""
    unit = 10.0 ** Decimal(word).as_tuple().exponent
    return abs(value - float(word)) <= 0.5 * unit * (1 + 1e-9)


def run_figures(run):
    """Rows of one run, a mode each, checked against what signoff sim printed."""
    rows = []
    for mode in MODES:
        try:
            frequency, s = post.read_wrdata(run.folder / f"sweep_{mode}.txt")
            point_frequency, point = post.read_wrdata(run.folder / f"point_{mode}.txt")
        except post.PostError as error:
            raise VariantError(str(error)) from error
        if len(point_frequency) != 1 or point_frequency[0] != post.POINT_HZ:
            raise VariantError(f"{run.folder}/point_{mode}.txt is not the single point {post.POINT_HZ:g} Hz")
        (mu_min, mu_min_hz), (mu_wide, mu_wide_hz) = mu_minima(frequency, differential_mu(s))
        _, (mu_cm, mu_cm_hz) = mu_minima(frequency, common_mu(s))
        s21_db, s11_db = differential_point_db(point)
        row = {"mode": mode, "s21_db": s21_db,
               "mu_min": mu_min, "mu_min_ghz": mu_min_hz / 1e9,
               "mu_wide_min": mu_wide, "mu_wide_ghz": mu_wide_hz / 1e9,
               "mu_cm_min": mu_cm, "mu_cm_ghz": mu_cm_hz / 1e9, "s11_db": s11_db}

        printed = {"s21_db": f"s21_{mode}_db", "mu_min": f"mu_min_{mode}", "mu_min_ghz": f"mu_min_{mode}_ghz",
                   "mu_wide_min": f"mu_wide_min_{mode}", "mu_wide_ghz": f"mu_wide_min_{mode}_ghz",
                   "mu_cm_min": f"mu_cm_min_{mode}", "mu_cm_ghz": f"mu_cm_min_{mode}_ghz",
                   "s11_db": f"s11_{mode}_db"}
        for column, name in printed.items():
            if name not in run.printed:
                raise VariantError(f"signoff sim of {run.config} at {run.corner} printed no {name}")
            if not agrees(row[column], run.printed[name]):
                raise VariantError(f"{run.config} at {run.corner}: {name} is {row[column]:.8g} from the "
                                   f"sweep files but {run.printed[name]} as printed")
        rows.append(row)
    return rows


# SUPPLY BENCH

def supply_figures(run):
    """idd_high_ma, idd_low_ma and idd_ratio of one supply run, at the digits of its ngspice log,
    checked against what signoff sim printed."""
    path = run.folder / "run.log"
    if not path.is_file():
        raise VariantError(f"missing log {path}")
    text = path.read_text()
    figures = {}
    for name in SUPPLY_FIGURES:
        words = re.findall(rf"^{name} = (\S+)$", text, re.MULTILINE)
        if len(words) != 1:
            raise VariantError(f"{path} holds {len(words)} lines '{name} = ...', expected one")
        figures[name] = number(words[0], f"{path}: {name}")
        if name not in run.printed:
            raise VariantError(f"signoff sim of {run.config} at {run.corner} printed no {name}")
        if not agrees(figures[name], run.printed[name]):
            raise VariantError(f"{run.config} at {run.corner}: {name} is {figures[name]:.11g} in the log "
                               f"but {run.printed[name]} as printed")
    return figures


def supply_runs(corners=CORNERS, root=ROOT, log=print):
    """Rows of the supply table, one signoff sim supply run of the first driver a corner."""
    if not (root / MAIN_NETLIST).is_file():
        raise VariantError(f"{MAIN_NETLIST} is missing; make netlist writes it")
    rows = []
    for corner in corners:
        run = simulate(MAIN_CONFIG, corner, root, bench=SUPPLY_BENCH)
        figures = supply_figures(run)
        log(f"{MAIN_CONFIG} {SUPPLY_BENCH} {corner}: " + ", ".join(f"{name} {value:.11g}"
                                                                 for name, value in figures.items()))
        rows.append({"corner": corner, **{name: f"{value:.11g}" for name, value in figures.items()}})
    return rows


def read_supply(path=ROOT / SUPPLY_TABLE, corners=CORNERS):
    """Supply bench figures of the first driver by corner; every corner exactly once."""
    rows = read_table(path, ("corner",), SUPPLY_FIGURES)
    result = {}
    for row in rows:
        corner = row.pop("corner")
        if corner not in corners:
            raise VariantError(f"{path}: corner '{corner}' is not one of {', '.join(corners)}")
        if corner in result:
            raise VariantError(f"{path}: corner {corner} is listed twice")
        result[corner] = row
    missing = [corner for corner in corners if corner not in result]
    if missing:
        raise VariantError(f"{path} has no row for {', '.join(missing)}")
    return result


# RESULT TABLES

def number(word, what):
    try:
        value = float(Decimal(word.strip()))
    except (InvalidOperation, ValueError, AttributeError):
        raise VariantError(f"{what} is not a number: {word!r}") from None
    if not math.isfinite(value):
        raise VariantError(f"{what} is not finite: {word!r}")
    return value


def format_row(row):
    return {column: (row[column] if column in TEXT_COLUMNS else f"{row[column]:.8g}") for column in COLUMNS}


def write_table(path, rows, columns, comments):
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    with path.open("w", newline="") as handle:
        for comment in comments:
            handle.write(f"# {comment}\n")
        writer = csv.DictWriter(handle, fieldnames=columns, lineterminator="\n")
        writer.writeheader()
        writer.writerows(rows)


def read_table(path, text_columns=TEXT_COLUMNS, number_columns=NUMBER_COLUMNS):
    """Rows of a result table, numbers as floats; leading # lines are comments."""
    path = Path(path)
    if not path.is_file():
        raise VariantError(f"missing table {path}")
    lines = files.read_text(path, VariantError).splitlines()
    start = 0
    while start < len(lines) and lines[start].startswith("#"):
        start += 1
    reader = csv.DictReader(lines[start:])
    if reader.fieldnames is None:
        raise VariantError(f"{path} has no column names")
    missing = [column for column in (*text_columns, *number_columns) if column not in reader.fieldnames]
    if missing:
        raise VariantError(f"{path} has no column {', '.join(missing)}")
    rows = []
    for line, record in enumerate(reader, start=start + 2):
        if None in record or None in record.values():
            raise VariantError(f"{path} line {line} does not hold {len(reader.fieldnames)} fields")
        row = {column: record[column] for column in text_columns}
        for column in number_columns:
            row[column] = number(record[column], f"{path} line {line} column {column}")
        rows.append(row)
    if not rows:
        raise VariantError(f"{path} holds no rows")
    return rows


def read_results(path=ROOT / TABLE):
    rows = read_table(path)
    for row in rows:
        for column, allowed in (("variant", VARIANTS), ("corner", CORNERS), ("mode", MODES),
                                ("cn_place", CN_PLACES)):
            if row[column] not in allowed:
                raise VariantError(f"{path}: {column} '{row[column]}' is not one of {', '.join(allowed)}")
    return rows


def read_times(path=ROOT / TIMES):
    return read_table(path, ("config", "corner"), ("wall_s",))


def commit(root=ROOT, outputs=(), clean=False):
    """HEAD, with a note when tracked files other than the outputs differ from it; with clean,
    such a difference is an error."""
    try:
        head = subprocess.run(["git", "rev-parse", "HEAD"], cwd=root, capture_output=True, text=True, check=True)
        status = subprocess.run(["git", "status", "--porcelain", "--untracked-files=no"], cwd=root,
                                capture_output=True, text=True, check=True)
    except (OSError, subprocess.CalledProcessError) as error:
        raise VariantError(f"cannot read the git commit: {error}") from error
    changed = [line[3:] for line in status.stdout.splitlines() if line[3:] not in {str(path) for path in outputs}]
    if changed and clean:
        raise VariantError(f"uncommitted changes to {', '.join(changed)}, so HEAD does not name the run")
    note = f" with uncommitted changes to {', '.join(changed)}" if changed else ""
    return head.stdout.strip() + note


COMMIT_LINE = re.compile(r"^# Generated by .* on commit ([0-9a-f]{7,40}), do not edit\.$")


def table_commit(path):
    """The commit that a generated table names in its first line, refused when it names none or
    one with uncommitted changes."""
    path = Path(path)
    if not path.is_file():
        raise VariantError(f"missing table {path}")
    first = files.read_text(path, VariantError).split("\n", 1)[0]
    match = COMMIT_LINE.match(first)
    if not match:
        raise VariantError(f"{path} does not name the clean commit it was generated on: {first!r}")
    return match.group(1)


# SECOND SIMULATION

def compare_first(first, reference):
    """Differences between the first variant and the xschem netlist at one corner, as text lines."""
    lines = []
    for name in sorted(set(first.printed) | set(reference.printed)):
        mine, theirs = first.printed.get(name), reference.printed.get(name)
        if mine != theirs:
            lines.append(f"{first.corner} {name}: first {mine}, xschem netlist {theirs}")
    return lines


def compare_rows(first, reference):
    """(row, text) for every figure of the sweep files that differs at 8 digits."""
    differences = []
    for mine, theirs in zip(first, reference, strict=True):
        for column, value in mine.items():
            if column != "mode" and f"{value:.8g}" != f"{theirs[column]:.8g}":
                differences.append((mine, f"{column} first {value:.8g}, xschem netlist {theirs[column]:.8g}"))
    return differences


def second_simulation(cn_w_um, cn_l_um, variants=VARIANTS, corners=CORNERS, root=ROOT, log=print):
    """Rows of the result table and of the times table, after every run."""
    design = design_module.first_driver()
    if not (root / FIRST_NETLIST).is_file():
        raise VariantError(f"{FIRST_NETLIST} is missing; make first writes it")
    configs = {name: write_variant(name, design, cn_w_um, cn_l_um, root) for name in variants}

    rows, times, differences = [], [], []
    for corner in corners:
        reference = None
        if "first" in variants:
            reference = simulate(MAIN_CONFIG, corner, root, defines=FIRST_DEFINES)
            times.append({"config": str(MAIN_CONFIG), "corner": corner, "wall_s": f"{reference.seconds:.2f}"})
            log(f"{MAIN_CONFIG} {corner}: {reference.seconds:.2f} s")
            reference_rows = run_figures(reference)
        for name in variants:
            run = simulate(configs[name], corner, root)
            times.append({"config": str(configs[name]), "corner": corner, "wall_s": f"{run.seconds:.2f}"})
            log(f"{configs[name]} {corner}: {run.seconds:.2f} s")
            size = neutralisation(name, design, cn_w_um, cn_l_um)
            figures = run_figures(run)
            for row in figures:
                rows.append(format_row({"variant": name, "corner": corner, **row, "cn_place": size.place,
                                        "cn_count": size.count, "cn_w_um": size.w_um, "cn_l_um": size.l_um}))
            if name == "first":
                differences += compare_first(run, reference)
                differences += [f"{corner} {mode['mode']}: {line}" for mode, line in
                                compare_rows(figures, reference_rows)]
    return rows, times, differences


# COMMAND LINE

def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    parser = argparse.ArgumentParser(prog="python3 -m athwartcap.variants",
                                     description="Variant netlists of the first driver and their sparam runs.")
    parser.add_argument("--write", metavar="CSV", type=Path,
                        help="run signoff sim for every variant and corner and write the figures here")
    parser.add_argument("--times", metavar="CSV", type=Path, default=TIMES,
                        help=f"wall time of every run (default {TIMES})")
    parser.add_argument("--supply", metavar="CSV", type=Path,
                        help="run the supply bench on the first driver at every corner and write its figures here")
    parser.add_argument("--cn-side-um", type=float, default=DEFAULT_CN_SIDE_UM,
                        help="side of the square per-leg C_N of cn_cascode")
    parser.add_argument("--cn-w-um", type=float, help="per-leg C_N width, in place of the side")
    parser.add_argument("--cn-l-um", type=float, help="per-leg C_N length, in place of the side")
    parser.add_argument("--variant", action="append", choices=VARIANTS, help="only these variants")
    parser.add_argument("--corner", action="append", choices=CORNERS, help="only these corners")
    options = parser.parse_args(argv)
    cn_w_um = options.cn_side_um if options.cn_w_um is None else options.cn_w_um
    cn_l_um = options.cn_side_um if options.cn_l_um is None else options.cn_l_um
    variants = tuple(options.variant or VARIANTS)
    corners = tuple(options.corner or CORNERS)

    command = " ".join(["python3 -m athwartcap.variants", *argv])
    if options.supply is not None:
        if options.write is not None or options.variant:
            parser.error("--supply runs the first driver alone; give it without --write or --variant")
        try:
            rows = supply_runs(corners)
            source = commit(ROOT, (options.supply,))
        except VariantError as error:
            print(f"variants: error: {error}", file=sys.stderr)
            return 1
        write_table(options.supply, rows, SUPPLY_COLUMNS, [
            f"Generated by {command} on commit {source}, do not edit.",
            f"signoff sim {MAIN_CONFIG} {SUPPLY_BENCH} --schematic --corner CORNER --samples 0, "
            "figures at the digits of the ngspice log."])
        print(f"wrote {options.supply}")
        return 0

    try:
        if options.write is None:
            design = design_module.first_driver()
            for name in variants:
                print(write_variant(name, design, cn_w_um, cn_l_um))
            return 0
        rows, times, differences = second_simulation(cn_w_um, cn_l_um, variants, corners)
        source = commit(ROOT, (options.write, options.times))
    except (VariantError, design_module.DesignError) as error:
        print(f"variants: error: {error}", file=sys.stderr)
        return 1

    comments = [f"Generated by {command} on commit {source}, do not edit.",
                "signoff sim CONFIG sparam --schematic --corner CORNER --samples 0 on each variant netlist."]
    write_table(options.write, rows, COLUMNS, comments)
    write_table(options.times, times, TIME_COLUMNS,
                [f"Generated by {command} on commit {source}, do not edit.",
                 "Wall seconds of each signoff sim run, one ngspice thread."])
    print(f"wrote {options.write} and {options.times}")
    if differences:
        print("variants: error: the first variant and the xschem netlist disagree:", file=sys.stderr)
        for line in differences:
            print(f"  {line}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
