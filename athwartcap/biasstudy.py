import argparse
import copy
import csv
import json
import math
import os
import re
import subprocess
import sys
from pathlib import Path

from athwartcap import corners, files, tables, variants
from athwartcap import design as design_module

ROOT = design_module.ROOT
FOLDER = ROOT / "build" / "bias_study"
BENCH = ROOT / "benches" / "supply.sp"
CORNERS = ("tt", "ss_hot", "ff_cold")
MODES = {"high": 0, "low": 1}

# The divider's resistors are those of the first driver, the stack's joining resistor r_top's size.
DIVIDER = {"r_top": {"w_um": 0.5, "l_um": 10.4}, "r_bot": {"w_um": 0.5, "l_um": 27.9}}
STACK = {"r_vca": {"w_um": 0.5, "l_um": 10.4}}

MODEL_NODE = "nsg13_hv_nmos"
OP_FIGURES = ("idd_ma", "ibias_v", "mirror_v", "vca_v", "gate_v", "gate_b_v", "cascode_v", "cascode_b_v",
              "replica_ua", "legs_ma", "leg_vdss_v", "replica_vdss_v", "ratio")


class BiasStudyError(RuntimeError):
    pass


def variant(design, circuit, replica_fingers=None, bias_ua=None):
    """The design with the cascode bias of circuit, and optionally another replica finger count,
    whose reference current then scales with it unless bias_ua is given."""
    if circuit not in design_module.CIRCUITS:
        raise BiasStudyError(f"bias circuit {circuit!r} is not one of {', '.join(design_module.CIRCUITS)}")
    result = copy.deepcopy(design)
    result["cascode_bias"] = circuit
    resistors = result["resistors"]
    for key in ("r_top", "r_bot", "r_vca"):
        resistors.pop(key, None)
    resistors.update(copy.deepcopy(DIVIDER if circuit == "divider" else STACK))
    if replica_fingers is not None:
        result["bias_current_ua"] = design["bias_current_ua"] * replica_fingers / design["replica"]["fingers"]
        result["replica"]["fingers"] = replica_fingers
    if bias_ua is not None:
        result["bias_current_ua"] = bias_ua
    design_module.check(result, "bias study")
    return result


def drawn_ratio(design):
    """Leg width of one half over the CS replica's width."""
    legs = design["legs"]
    replica = design["replica"]
    width = replica["fingers"] * replica.get("finger_um", design["transistor"]["finger_um"])
    return (legs["group_a"] + legs["group_b"]) * legs["fingers"] * design["transistor"]["finger_um"] / width


def op_deck(design, netlist, corner, mode):
    """The supply bench's circuit at one corner and mode with an operating point that prints
    the bias nodes, the replica's and the legs' currents and their saturation voltages."""
    text = files.read_text(BENCH, BiasStudyError)
    if "\n.control" not in text:
        raise BiasStudyError(f"{BENCH}: no control block")
    circuit = text.split("\n", 1)[1].split("\n.control", 1)[0].replace(".param low=0", f".param low={MODES[mode]}")
    legs = design["legs"]["order"]
    cs = [f"@n.xdut.xmcsp{index}.{MODEL_NODE}" for index in range(1, len(legs) + 1)]
    replica = f"@n.xdut.xmrepp.{MODEL_NODE}"
    first_b = legs.index("B") + 1 if "B" in legs else 1
    mirror = "ibias" if design_module.mirror_node(design) == "IBIAS" else "xdut.mirror"
    lines = [tables.header(corner, f"* bias study op at {corner.name}, {mode} mode").rstrip("\n"),
             f".param vdd={corner.vdd:g}", f".param bias_current={design['bias_current_ua'] * 1e-6:.12g}",
             f".include {netlist}", circuit, ".control", "set num_threads=1", "option numdgt=10", "op",
             "let idd_ma = -i(vdd) * 1000", "let ibias_v = v(ibias)", f"let mirror_v = v({mirror})",
             "let vca_v = v(xdut.vca)", "let gate_v = v(xdut.gp)", "let gate_b_v = v(xdut.gbp)",
             "let cascode_v = v(xdut.xp1)", f"let cascode_b_v = v(xdut.xp{first_b})",
             f"let replica_ua = {replica}[ids] * 1e6",
             "let legs_ma = (" + " + ".join(f"{name}[ids]" for name in cs) + ") * 1000",
             f"let leg_vdss_v = {cs[0]}[vdss]", f"let replica_vdss_v = {replica}[vdss]",
             "let ratio = legs_ma * 1000 / replica_ua"]
    lines += [f"print {name}" for name in OP_FIGURES]
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n"


def parse_op(stdout, path, names=OP_FIGURES):
    """Every 'name = value' line of the names, each exactly once."""
    found = {}
    for line in stdout.splitlines():
        name, equals, word = line.strip().partition(" = ")
        if equals and name in names:
            if name in found:
                raise BiasStudyError(f"{path}: {name} printed twice")
            try:
                found[name] = float(word)
            except ValueError:
                raise BiasStudyError(f"{path}: unparsed line {line!r}") from None
    missing = [name for name in names if name not in found]
    if missing:
        raise BiasStudyError(f"{path}: no {', '.join(missing)} in the output")
    return found


def write_netlist(label, design, folder=FOLDER):
    work = Path(folder) / label
    work.mkdir(parents=True, exist_ok=True)
    path = work / f"{design['cell']}.spice"
    path.write_text(f"* {design['cell']}, bias study {label}, written by athwartcap.biasstudy\n"
                    + design_module.subcircuit(design))
    return path


def operating_points(label, design, corner_names=CORNERS, folder=FOLDER, deck=op_deck,
                     parse=lambda stdout, path: parse_op(stdout, path)):
    """One ngspice operating point a corner and mode, in a run folder of its own."""
    netlist = write_netlist(label, design, folder)
    rows = []
    for name in corner_names:
        corner = corners.find(name)
        for mode in MODES:
            work = corners.prepare(Path(folder) / label / f"{name}_{mode}")
            try:
                stdout = tables.run(work, "op.sp", deck(design, netlist.resolve(), corner, mode))
            except tables.TableError as error:
                raise BiasStudyError(str(error)) from None
            rows.append({"corner": name, "mode": mode, **parse(stdout, work / "op.sp")})
    return rows


# REFERENCE CURRENT
# The supply row is held at every corner and at tt on every mismatch sample, each with its corner's
# allowance. The reference current is swept on a fixed list in one signoff sim run.
IDD_LIMIT_MA = 45.0


def supply_margin(figures, allowances, limit=IDD_LIMIT_MA):
    """Least room under the supply row and where it is, from the schematic figures (mA) by corner
    and the tt samples (key "tt samples", a list), each with its corner's allowance (mA) added."""
    if not isinstance(figures, dict) or not isinstance(allowances, dict):
        raise BiasStudyError("supply figures and allowances must be tables by corner")
    worst = None
    for corner in CORNERS:
        if corner not in figures:
            raise BiasStudyError(f"no supply bench figure at {corner}")
        if corner not in allowances:
            raise BiasStudyError(f"no supply allowance at {corner}")
        values = [(corner, figures[corner])]
        if corner == "tt":
            samples = figures.get("tt samples")
            if not samples:
                raise BiasStudyError("no supply bench figures of the tt mismatch samples")
            values += [(f"tt sample {index}", value) for index, value in enumerate(samples, start=1)]
        for where, value in values:
            if not isinstance(value, (int, float)) or value != value or not 0 < value < 1e3:
                raise BiasStudyError(f"supply figure at {where} is not a current in mA: {value!r}")
            room = limit - (value + allowances[corner])
            if worst is None or room < worst[0]:
                worst = (room, where)
    return worst


def parse_values(path, samples):
    """Supply figures by reference current from the values file of a signoff sim sweep:
    {current_ua: {corner: idd, "tt samples": [...]}}."""
    if not Path(path).is_file():
        raise BiasStudyError(f"missing values file {path}")
    pattern = re.compile(r"(\w+) bias_current=([0-9.]+)u(?: sample (\d+))?")
    table = {}
    with open(path, newline="") as handle:
        for row in csv.DictReader(handle):
            if row.get("row") not in ("idd_high_ma", "idd_high_ma_mismatch"):
                continue
            match = pattern.fullmatch(row.get("where") or "")
            if not match:
                raise BiasStudyError(f"{path}: unparsed place {row.get('where')!r} of {row['row']}")
            corner, current, sample = match.group(1), float(match.group(2)), match.group(3)
            try:
                value = float(row["value"])
            except (TypeError, ValueError):
                raise BiasStudyError(f"{path}: {row['row']} at {row['where']} is not a number") from None
            entry = table.setdefault(current, {})
            if sample is None:
                entry[corner] = value
            elif corner == "tt":
                entry.setdefault("samples", {})[int(sample)] = value
    for current, entry in table.items():
        found = entry.pop("samples", {})
        if sorted(found) != list(range(1, samples + 1)):
            raise BiasStudyError(f"{path}: {len(found)} of {samples} tt samples at {current:g} uA")
        entry["tt samples"] = [found[index] for index in sorted(found)]
    if not table:
        raise BiasStudyError(f"{path}: no supply figures")
    return table


def sweep(config, currents, samples=10, schematic=True, defines=(), cores=1):
    """Supply bench at every corner and the tt samples for each reference current (uA): one
    signoff sim run of the tt samples and one of the other corners, since signoff sim would run
    the samples at every corner it is given."""
    table = {}
    for corner_list, count in (("tt", samples), (",".join(CORNERS[1:]), 0)):
        command = ["signoff", "sim", str(config), "supply", "-j", str(cores), "--corner", corner_list,
                   "--samples", str(count), "--at", "bias_current=" + ",".join(f"{current:g}u" for current in currents)]
        command += ["--schematic"] if schematic else []
        for define in defines:
            command += ["-D", define]
        result = subprocess.run(command, cwd=ROOT, capture_output=True, text=True,
                                env=dict(os.environ, OMP_NUM_THREADS="1"))
        folders = re.findall(r"runs in (\S+)$", result.stdout, re.MULTILINE)
        if result.returncode not in (0, 1) or len(folders) != 1:
            raise BiasStudyError(f"{' '.join(command)} exited {result.returncode}:\n"
                                 f"{(result.stdout + result.stderr)[-1000:]}")
        part = parse_values(ROOT / folders[0] / "values.csv", count)
        for current, figures in part.items():
            entry = table.setdefault(current, {})
            if count == 0:
                figures.pop("tt samples")
            entry.update(figures)
    incomplete = [current for current in currents if float(f"{current:g}") not in table
                  or any(corner not in table[float(f"{current:g}")] for corner in CORNERS)
                  or not table[float(f"{current:g}")].get("tt samples")]
    if incomplete:
        raise BiasStudyError(f"no full set of supply figures at {', '.join(f'{value:g}' for value in incomplete)} uA")
    return table


def sample_figures(config, samples):
    """idd_high_ma of every tt mismatch sample of a study at its own reference current."""
    command = ["signoff", "sim", str(config), "supply", "--schematic", "--corner", "tt", "--samples", str(samples)]
    result = subprocess.run(command, cwd=ROOT, capture_output=True, text=True,
                            env=dict(os.environ, OMP_NUM_THREADS="1"))
    if result.returncode not in (0, 1):
        raise BiasStudyError(f"{' '.join(command)} exited {result.returncode}:\n{result.stderr[-1000:]}")
    folders = re.findall(r"runs in (\S+)$", result.stdout, re.MULTILINE)
    if len(folders) != 1:
        raise BiasStudyError(f"{' '.join(command)} named {len(folders)} run folders")
    values = ROOT / folders[0] / "values.csv"
    found = {}
    with open(values, newline="") as handle:
        for row in csv.DictReader(handle):
            match = re.fullmatch(r"tt sample (\d+)", row.get("where", ""))
            if row.get("row") == "idd_high_ma_mismatch" and match:
                found[int(match.group(1))] = float(row["value"])
    if sorted(found) != list(range(1, samples + 1)):
        raise BiasStudyError(f"{values} holds {len(found)} of {samples} tt samples of idd_high_ma")
    return [found[index] for index in sorted(found)]


def largest_bias(table, allowances, limit=IDD_LIMIT_MA):
    """Largest swept reference current that holds the supply row with its allowances, with every
    smaller one holding too, and its least room and where."""
    if not table:
        raise BiasStudyError("no swept reference currents")
    chosen = None
    for current in sorted(table):
        room, where = supply_margin(table[current], allowances, limit)
        if room < 0:
            break
        chosen = (current, room, where)
    if chosen is None:
        low = min(table)
        raise BiasStudyError(f"the least swept current, {low:g} uA, already misses the supply row at "
                             f"{supply_margin(table[low], allowances, limit)[1]}")
    if chosen[0] == max(table):
        raise BiasStudyError(f"the greatest swept current, {chosen[0]:g} uA, still holds the supply row; sweep higher")
    return chosen


# COMPARISON
COMPARISON = ROOT / "tests" / "cases" / "bias_comparison.csv"
COMPARISON_COLUMNS = ("circuit", "corner", "mode", "drawn", "ratio", "idd_ma", "bias_ma", "ibias_v", "mirror_v",
                      "vca_v", "cascode_v", "headroom_v", "idd_sample_min_ma", "idd_sample_max_ma",
                      "idd_sample_sigma_ma", "vstress_max_v", "ocp1db_high_dbm")
COMPRESSION_FIGURES = ("vstress_max_v", "ocp1db_high_dbm")


def compression_figures(label, design, corner):
    """vstress_max_v and ocp1db_high_dbm of the compression bench on the schematic, read from
    the post-processor's log of the run."""
    config = variants.write_study_netlist(f"bias-{label}-{corner}", design, design_module.subcircuit(design))
    command = ["signoff", "sim", str(config), "compression", "--schematic", "--corner", corner, "--samples", "0"]
    result = subprocess.run(command, cwd=ROOT, capture_output=True, text=True,
                            env=dict(os.environ, OMP_NUM_THREADS="1"))
    folders = re.findall(r"runs in (\S+)$", result.stdout, re.MULTILINE)
    if result.returncode not in (0, 1) or len(folders) != 1:
        raise BiasStudyError(f"{' '.join(command)} exited {result.returncode}:\n{(result.stdout + result.stderr)[-1000:]}")
    log = ROOT / folders[0] / "compression" / corner / "post.log"
    text = files.read_text(log, BiasStudyError)
    figures = {}
    for name in COMPRESSION_FIGURES:
        words = re.findall(rf"^{name} = (\S+)$", text, re.MULTILINE)
        if len(words) != 1:
            raise BiasStudyError(f"{log} holds {len(words)} lines '{name} = ...', expected one")
        figures[name] = float(words[0])
    return figures


def comparison(base, circuits=("divider", "stack"), samples=10, workers=1, log=print):
    """Rows of the comparison: operating points at every corner and mode, the spread of the
    supply current over the tt samples, and the compression bench at every corner."""
    from concurrent.futures import ThreadPoolExecutor
    designs = {circuit: variant(base, circuit) for circuit in circuits}
    with ThreadPoolExecutor(max_workers=workers) as pool:
        points = {circuit: pool.submit(operating_points, circuit, designs[circuit]) for circuit in circuits}
        spread = {circuit: pool.submit(sample_figures, variants.write_study_netlist(
            f"bias-{circuit}", designs[circuit], design_module.subcircuit(designs[circuit])), samples)
            for circuit in circuits}
        stress = {(circuit, corner): pool.submit(compression_figures, circuit, designs[circuit], corner)
                  for circuit in circuits for corner in CORNERS}
        rows = []
        for circuit in circuits:
            values = spread[circuit].result()
            mean = sum(values) / len(values)
            sigma = (sum((value - mean) ** 2 for value in values) / (len(values) - 1)) ** 0.5
            for point in points[circuit].result():
                row = {"circuit": circuit, "drawn": drawn_ratio(designs[circuit]), **point,
                       "bias_ma": point["idd_ma"] - 2 * point["legs_ma"],
                       "headroom_v": point["cascode_v"] - point["leg_vdss_v"]}
                tt_high = point["corner"] == "tt" and point["mode"] == "high"
                row.update({"idd_sample_min_ma": min(values) if tt_high else "",
                            "idd_sample_max_ma": max(values) if tt_high else "",
                            "idd_sample_sigma_ma": sigma if tt_high else ""})
                if point["mode"] == "high":
                    row.update(stress[(circuit, point["corner"])].result())
                else:
                    row.update(dict.fromkeys(COMPRESSION_FIGURES, ""))
                rows.append(row)
                log(f"{circuit} {point['corner']} {point['mode']}: idd {point['idd_ma']:.3f} mA, ratio {point['ratio']:.3f}")
    return rows


def write_comparison(path, rows, design_path, commit):
    with open(path, "w", newline="") as handle:
        handle.write(f"# Generated by python3 -m athwartcap.biasstudy --compare {Path(path).relative_to(ROOT)} "
                     f"--design {design_path} on commit {commit}, do not edit.\n"
                     "# Operating points of the supply bench's circuit on the schematic; idd samples over the 10 tt "
                     "mismatch samples; compression bench on the schematic in high mode.\n")
        writer = csv.DictWriter(handle, fieldnames=COMPARISON_COLUMNS, lineterminator="\n")
        writer.writeheader()
        for row in rows:
            writer.writerow({key: row[key] if isinstance(row[key], str) else f"{row[key]:.6g}"
                             for key in COMPARISON_COLUMNS})


def read_comparison(path=COMPARISON):
    """Rows of the comparison, numbers as floats and empty cells as None."""
    if not Path(path).is_file():
        raise BiasStudyError(f"missing comparison {path}")
    text = files.read_text(path, BiasStudyError)
    lines = [line for line in text.splitlines() if not line.startswith("#")]
    reader = csv.DictReader(lines)
    if tuple(reader.fieldnames or ()) != COMPARISON_COLUMNS:
        raise BiasStudyError(f"{path}: columns {reader.fieldnames} are not {COMPARISON_COLUMNS}")
    rows = []
    for number, row in enumerate(reader, start=2):
        if None in row or None in row.values():
            raise BiasStudyError(f"{path}: row {number} has {len(row)} cells")
        parsed = {}
        for key, word in row.items():
            if key in ("circuit", "corner", "mode"):
                parsed[key] = word
            elif word == "":
                parsed[key] = None
            else:
                try:
                    parsed[key] = float(word)
                except ValueError:
                    raise BiasStudyError(f"{path}: row {number}, {key} is not a number: {word!r}") from None
        rows.append(parsed)
    if not rows:
        raise BiasStudyError(f"{path}: no rows")
    return rows


# REPLICA SIZE
# The reference current scales with the replica's fingers, so the mirror ratio holds; the step
# keeps its size, which moves low mode and leaves high mode as it is.
TRADE = ROOT / "tests" / "cases" / "replica_trade.csv"
TRADE_COLUMNS = ("replica_fingers", "bias_ua", "idd_ma", "idd_sample_min_ma", "idd_sample_max_ma",
                 "idd_sample_sigma_ma", "worst_over_nominal_ma")
TRADE_FINGERS = (1, 2, 3, 4)


def replica_trade(base, circuit="stack", fingers=TRADE_FINGERS, samples=10, workers=1):
    from concurrent.futures import ThreadPoolExecutor

    def one(count):
        design = variant(base, circuit, replica_fingers=count)
        config = variants.write_study_netlist(f"bias-{circuit}-replica{count}", design, design_module.subcircuit(design))
        nominal = variants.supply_figures(variants.simulate(config, "tt", bench="supply", allow_missed=True))["idd_high_ma"]
        values = sample_figures(config, samples)
        mean = sum(values) / len(values)
        sigma = (sum((value - mean) ** 2 for value in values) / (len(values) - 1)) ** 0.5
        return {"replica_fingers": count, "bias_ua": design["bias_current_ua"], "idd_ma": nominal,
                "idd_sample_min_ma": min(values), "idd_sample_max_ma": max(values), "idd_sample_sigma_ma": sigma,
                "worst_over_nominal_ma": max(values) - nominal}

    with ThreadPoolExecutor(max_workers=workers) as pool:
        return list(pool.map(one, fingers))


def write_trade(path, rows, design_path, commit, circuit="stack"):
    with open(path, "w", newline="") as handle:
        handle.write(f"# Generated by python3 -m athwartcap.biasstudy --trade {Path(path).relative_to(ROOT)} "
                     f"--design {design_path} on commit {commit}, do not edit.\n"
                     f"# The {circuit} bias on the schematic at tt, high mode: supply current of the nominal run and of "
                     "the 10 mismatch samples against the replica's fingers.\n")
        writer = csv.DictWriter(handle, fieldnames=TRADE_COLUMNS, lineterminator="\n")
        writer.writeheader()
        for row in rows:
            writer.writerow({key: f"{row[key]:.6g}" for key in TRADE_COLUMNS})


# SWEEP TABLE
SWEEP_COLUMNS = ("bias_ua", "tt", "ss_hot", "ff_cold", "tt_sample_max", "room_ma", "where")


def write_sweep(path, table, allowances, command, commit):
    with open(path, "w", newline="") as handle:
        handle.write(f"# Generated by {command} on commit {commit}, do not edit.\n"
                     "# idd_high_ma in mA on the extracted netlist at each reference current; room is the least room "
                     "under 45 mA with the allowances " + ", ".join(f"{corner} {value:g} mA" for corner, value in allowances.items())
                     + ".\n")
        writer = csv.writer(handle, lineterminator="\n")
        writer.writerow(SWEEP_COLUMNS)
        for current in sorted(table):
            figures = table[current]
            room, where = supply_margin(figures, allowances)
            writer.writerow([f"{current:g}", *(f"{figures[corner]:.6g}" for corner in CORNERS),
                             f"{max(figures['tt samples']):.6g}", f"{room:.4g}", where])


# STACK CASES
# The solver's test holds it to these operating points of the stack, and the supply model to
# the stack's supply bench figures.
STACK_POINTS = ROOT / "tests" / "cases" / "stack_operating_points.csv"
STACK_SUPPLY = ROOT / "tests" / "cases" / "stack_supply_bench.csv"
STACK_SPARAM = ROOT / "tests" / "cases" / "stack_sparam.csv"
SPARAM_FIGURES = ("s21_db", "s11_db", "mu_min", "mu_min_ghz", "mu_wide_min", "mu_wide_ghz", "mu_cm_min", "mu_cm_ghz")
SPARAM_COLUMNS = ("circuit", "corner", "mode") + SPARAM_FIGURES
STACK_FIGURES = ("idd_ma", "ibias_v", "mirror_v", "vca_v", "gate_b_v", "cascode_v", "cascode_b_v", "step_source_v",
                 "replica_ua", "replica_cg_ua", "step_ua", "legs_ma")
STACK_COLUMNS = ("corner", "mode") + STACK_FIGURES
STACK_PROBES = [("replica_cg_ua", f"@n.xdut.xmrepcgp.{MODEL_NODE}[ids] * 1e6"), ("step_source_v", "v(xdut.sp)"),
                ("step_ua", f"@n.xdut.xmstepp.{MODEL_NODE}[ids] * 1e6")]


def stack_deck(design, netlist, corner, mode):
    """op_deck of a stack design with the CG replica's and the step's current and the step source."""
    if design_module.cascode_bias(design) != "stack" or not design["replica"]["step"]["fingers"]:
        raise BiasStudyError("the stack cases need a stack design with a step device")
    deck = op_deck(design, netlist, corner, mode)
    lines = [f"let {name} = {expression}" for name, expression in STACK_PROBES]
    lines += [f"print {name}" for name, _ in STACK_PROBES]
    return deck.replace("\n.endc\n", "\n" + "\n".join(lines) + "\n.endc\n", 1)


def stack_points(design, corner_names=CORNERS, folder=FOLDER, label="stack_cases"):
    def parse(stdout, path):
        found = parse_op(stdout, path)
        found.update(parse_probes(stdout, path))
        return {key: found[key] for key in STACK_FIGURES}
    return operating_points(label, design, corner_names, folder, stack_deck, parse)


def parse_probes(stdout, path):
    return parse_op(stdout, path, [name for name, _ in STACK_PROBES])


def stack_supply(design, corner_names=CORNERS, log=print):
    config = variants.write_study_netlist("bias-stack-cases", design, design_module.subcircuit(design))
    rows = []
    for name in corner_names:
        figures = variants.supply_figures(variants.simulate(config, name, bench="supply", allow_missed=True))
        log(f"stack supply {name}: {figures}")
        rows.append({"corner": name, **{key: f"{value:.11g}" for key, value in figures.items()}})
    return config, rows


def sparam_rows(base, corner_names=CORNERS, log=print):
    """The sparam bench of the first driver with each cascode bias, from the sweep files."""
    rows = []
    for circuit in design_module.CIRCUITS:
        design = variant(base, circuit)
        config = variants.write_study_netlist(f"bias-{circuit}-sparam", design, design_module.subcircuit(design))
        for name in corner_names:
            for row in variants.run_figures(variants.simulate(config, name, allow_missed=True)):
                rows.append({"circuit": circuit, "corner": name, **row})
                log(f"{circuit} sparam {name} {row['mode']}: s21 {row['s21_db']:.4f} dB, mu {row['mu_min']:.4f}")
    return rows


def read_cases(path, columns, keys, text=("circuit", "corner", "mode")):
    """Rows of a generated case file by their key columns, every key once and every figure a
    finite number."""
    path = Path(path)
    if not path.is_file():
        raise BiasStudyError(f"missing case file {path}")
    lines = files.read_text(path, BiasStudyError).splitlines()
    if not lines or not lines[0].startswith("# Generated by python3 -m athwartcap.biasstudy --write on commit "):
        raise BiasStudyError(f"{path} does not begin with the line of its generator")
    body = [line for line in lines if not line.startswith("#")]
    reader = csv.DictReader(body)
    if tuple(reader.fieldnames or ()) != tuple(columns):
        raise BiasStudyError(f"{path}: columns {', '.join(reader.fieldnames or ())} are not {', '.join(columns)}")
    result = {}
    for number, row in enumerate(reader, start=2):
        if None in row or None in row.values():
            raise BiasStudyError(f"{path}: row {number} does not hold {len(columns)} fields")
        key = tuple(row[name] for name in keys)
        if key in result:
            raise BiasStudyError(f"{path}: {' '.join(key)} is listed twice")
        values = {}
        for name in columns:
            if name in text:
                continue
            try:
                values[name] = float(row[name])
            except ValueError:
                raise BiasStudyError(f"{path}: {name} of {' '.join(key)} is not a number: {row[name]!r}") from None
            if not math.isfinite(values[name]):
                raise BiasStudyError(f"{path}: {name} of {' '.join(key)} is not finite")
        result[key] = values
    if not result:
        raise BiasStudyError(f"{path} holds no rows")
    return result


def read_stack_points(path=STACK_POINTS):
    """The stack's operating points by (corner, mode), every corner in both modes."""
    result = read_cases(path, STACK_COLUMNS, ("corner", "mode"))
    missing = [f"{corner} {mode}" for corner in CORNERS for mode in MODES if (corner, mode) not in result]
    if missing:
        raise BiasStudyError(f"{path} has no row for {', '.join(missing)}")
    return result


def read_sparam(path=STACK_SPARAM):
    """The sparam figures by (circuit, corner, mode), every circuit and corner in both modes."""
    result = read_cases(path, SPARAM_COLUMNS, ("circuit", "corner", "mode"))
    missing = [" ".join(key) for key in ((circuit, corner, mode) for circuit in design_module.CIRCUITS
                                         for corner in CORNERS for mode in MODES) if key not in result]
    if missing:
        raise BiasStudyError(f"{path} has no row for {', '.join(missing)}")
    return result


def write_stack_cases(base, command, points=STACK_POINTS, supply=STACK_SUPPLY, sparam=STACK_SPARAM, log=print):
    design = variant(base, "stack")
    rows = stack_points(design)
    config, supply_rows = stack_supply(design, log=log)
    sweeps = sparam_rows(base, log=log)
    try:
        source = variants.commit(ROOT, tuple(path.relative_to(ROOT) for path in (points, supply, sparam)))
    except variants.VariantError as error:
        raise BiasStudyError(str(error)) from None
    with open(points, "w", newline="") as handle:
        handle.write(f"# Generated by {command} on commit {source}, do not edit.\n"
                     "# ngspice operating points of the supply bench's circuit on the schematic of the first driver\n"
                     "# with the stacked cascode bias (biasstudy.variant), P half.\n")
        writer = csv.DictWriter(handle, fieldnames=STACK_COLUMNS, lineterminator="\n")
        writer.writeheader()
        for row in rows:
            writer.writerow({key: row[key] if isinstance(row[key], str) else f"{row[key]:.10g}" for key in STACK_COLUMNS})
    variants.write_table(supply, supply_rows, variants.SUPPLY_COLUMNS, [
        f"Generated by {command} on commit {source}, do not edit.",
        f"signoff sim {config} {variants.SUPPLY_BENCH} --schematic --corner CORNER --samples 0 on the first driver "
        "with the stacked cascode bias, figures at the digits of the ngspice log."])
    variants.write_table(sparam, [{key: row[key] if key in ("circuit", "corner", "mode") else f"{row[key]:.8g}"
                                   for key in SPARAM_COLUMNS} for row in sweeps], SPARAM_COLUMNS, [
        f"Generated by {command} on commit {source}, do not edit.",
        "signoff sim build/variants/bias-CIRCUIT-sparam/cascode_driver.toml sparam --schematic --corner CORNER "
        "--samples 0 on the first driver with each cascode bias (biasstudy.variant), figures from the sweep files."])
    log(f"wrote {points}, {supply} and {sparam}")


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m athwartcap.biasstudy", description="Cascode bias circuits on the schematic, and the reference current on the extracted netlist.")
    # The stack cases under tests/cases are of the first driver with the stacked bias.
    parser.add_argument("--design", default=str(design_module.FIRST_DRIVER.relative_to(ROOT)))
    parser.add_argument("--circuit", choices=sorted(design_module.CIRCUITS), action="append")
    parser.add_argument("--replica-fingers", type=int)
    parser.add_argument("--bias-ua", type=float)
    parser.add_argument("--samples", type=int, default=10)
    parser.add_argument("--label", default="")
    parser.add_argument("--compare", metavar="CSV", help="write the comparison of both circuits")
    parser.add_argument("--trade", metavar="CSV", help="write the replica size trade of the stack")
    parser.add_argument("--workers", type=int, default=1)
    parser.add_argument("--sweep", metavar="CSV", help="sweep the reference current on the extracted netlist")
    parser.add_argument("--currents", help="first:last:step in uA, for --sweep")
    parser.add_argument("--allowance", action="append", default=[], metavar="CORNER=MA")
    parser.add_argument("-D", dest="defines", action="append", default=[], metavar="NAME=VALUE")
    parser.add_argument("--cores", type=int, default=1)
    parser.add_argument("--write", action="store_true",
                        help="write the stack's operating point and supply bench cases under tests/cases")
    options = parser.parse_args(argv)
    base = design_module.load(ROOT / options.design)
    if options.write:
        argv = sys.argv[1:] if argv is None else argv
        try:
            write_stack_cases(base, " ".join(["python3 -m athwartcap.biasstudy", *argv]))
        except (BiasStudyError, variants.VariantError) as error:
            print(f"biasstudy: error: {error}", file=sys.stderr)
            return 1
        return 0
    if options.sweep:
        commit = variants.commit(ROOT, outputs=(options.sweep,), clean=True)
        first, last, step = (float(word) for word in options.currents.split(":"))
        currents = [first + step * index for index in range(int(round((last - first) / step)) + 1)]
        allowances = dict.fromkeys(CORNERS, 0.0)
        for item in options.allowance:
            corner, _, value = item.partition("=")
            if corner not in allowances:
                parser.error(f"--allowance {item}: no corner {corner}")
            allowances[corner] = float(value)
        table = sweep(variants.MAIN_CONFIG, currents, options.samples, schematic=False, defines=options.defines,
                      cores=options.cores)
        command = "python3 -m athwartcap.biasstudy " + " ".join(argv if argv is not None else sys.argv[1:])
        write_sweep(ROOT / options.sweep, table, allowances, command, commit)
        current, room, where = largest_bias(table, allowances)
        print(f"largest reference current {current:g} uA, {room:.3f} mA under the row at {where}")
        return 0
    if options.trade:
        commit = variants.commit(ROOT, outputs=(options.trade,), clean=True)
        rows = replica_trade(base, samples=options.samples, workers=options.workers)
        write_trade(ROOT / options.trade, rows, options.design, commit)
        return 0
    if options.compare:
        commit = variants.commit(ROOT, outputs=(options.compare,), clean=True)
        rows = comparison(base, samples=options.samples, workers=options.workers)
        write_comparison(ROOT / options.compare, rows, options.design, commit)
        return 0
    for circuit in options.circuit or sorted(design_module.CIRCUITS):
        design = variant(base, circuit, options.replica_fingers, options.bias_ua)
        label = circuit + options.label
        for row in operating_points(label, design):
            print(json.dumps({"circuit": circuit, "drawn": round(drawn_ratio(design), 4), **row}))
    return 0


if __name__ == "__main__":
    sys.exit(main())
