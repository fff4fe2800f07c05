"""Cascode bias circuits compared on the schematic: operating points from ngspice at every corner
and mode, and the supply and compression benches through signoff sim."""
import argparse
import copy
import csv
import json
import math
import sys
from pathlib import Path

from athwartcap import corners, files, tables, variants
from athwartcap import design as design_module

ROOT = design_module.ROOT
FOLDER = ROOT / "build" / "bias_study"
BENCH = ROOT / "benches" / "supply.sp"
CORNERS = ("tt", "ss_hot", "ff_cold")
MODES = {"high": 0, "low": 1}
RATIO_TABLE = ROOT / "tests" / "cases" / "mirror_ratio.csv"

# The divider's resistors are those of the first driver, the stack's joining resistor r_top's size.
DIVIDER = {"r_top": {"w_um": 0.5, "l_um": 10.4}, "r_bot": {"w_um": 0.5, "l_um": 27.9}}
STACK = {"r_vca": {"w_um": 0.5, "l_um": 10.4}}

MODEL_NODE = "nsg13_hv_nmos"
OP_FIGURES = ("idd_ma", "ibias_v", "mirror_v", "vca_v", "gate_v", "gate_b_v", "cascode_v", "cascode_b_v",
              "replica_ua", "legs_ma", "leg_vdss_v", "replica_vdss_v", "ratio")
RATIO_COLUMNS = ("circuit", "corner", "mode", "drawn", "ratio", "cascode_v", "mirror_v", "vca_v")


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


def parse_op(stdout, path):
    found = {}
    for line in stdout.splitlines():
        name, equals, word = line.strip().partition(" = ")
        if equals and name in OP_FIGURES:
            if name in found:
                raise BiasStudyError(f"{path}: {name} printed twice")
            try:
                found[name] = float(word)
            except ValueError:
                raise BiasStudyError(f"{path}: unparsed line {line!r}") from None
    missing = [name for name in OP_FIGURES if name not in found]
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


def operating_points(label, design, corner_names=CORNERS, folder=FOLDER):
    netlist = write_netlist(label, design, folder)
    rows = []
    for name in corner_names:
        corner = corners.find(name)
        for mode in MODES:
            work = corners.prepare(Path(folder) / label / f"{name}_{mode}")
            try:
                stdout = tables.run(work, "op.sp", op_deck(design, netlist.resolve(), corner, mode))
            except tables.TableError as error:
                raise BiasStudyError(str(error)) from None
            rows.append({"corner": name, "mode": mode, **parse_op(stdout, work / "op.sp")})
    return rows


def bench_runs(label, design, corner_names=CORNERS, samples=10, compression=("ff_cold",), log=print):
    """Supply bench at every corner, the supply bench's mismatch samples at tt, and the
    compression bench at the corners named, through signoff sim on a study folder."""
    config = variants.write_study_netlist(f"bias-{label}", design, design_module.subcircuit(design))
    result = {}
    for name in corner_names:
        run = variants.simulate(config, name, bench="supply", allow_missed=True)
        result[("supply", name)] = variants.supply_figures(run)
        log(f"{label} supply {name}: {result[('supply', name)]}")
    for name in compression:
        run = variants.simulate(config, name, bench="compression", allow_missed=True)
        result[("compression", name)] = {key: float(word) for key, word in run.printed.items()}
        log(f"{label} compression {name}: {result[('compression', name)]}")
    return config, result


def write_ratio(path, rows):
    with open(path, "w", newline="") as handle:
        handle.write("# Generated by python3 -m athwartcap.biasstudy --ratio, do not edit. Leg current of one half\n"
                     "# over the CS replica's current, from ngspice operating points of the supply bench's circuit\n"
                     "# on the schematic.\n")
        writer = csv.DictWriter(handle, fieldnames=RATIO_COLUMNS, lineterminator="\n")
        writer.writeheader()
        for row in rows:
            writer.writerow({key: row[key] if isinstance(row[key], str) else f"{row[key]:.6g}" for key in RATIO_COLUMNS})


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
    netlist = write_netlist(label, design, folder)
    rows = []
    for name in corner_names:
        corner = corners.find(name)
        for mode in MODES:
            work = corners.prepare(Path(folder) / label / f"{name}_{mode}")
            try:
                stdout = tables.run(work, "op.sp", stack_deck(design, netlist.resolve(), corner, mode))
            except tables.TableError as error:
                raise BiasStudyError(str(error)) from None
            found = parse_op(stdout, work / "op.sp")
            found.update(parse_probes(stdout, work / "op.sp"))
            rows.append({"corner": name, "mode": mode, **{key: found[key] for key in STACK_FIGURES}})
    return rows


def parse_probes(stdout, path):
    names = [name for name, _ in STACK_PROBES]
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
    parser = argparse.ArgumentParser(prog="python3 -m athwartcap.biasstudy", description=__doc__)
    parser.add_argument("--design", default=str(design_module.DESIGN_FILE))
    parser.add_argument("--circuit", choices=sorted(design_module.CIRCUITS), action="append")
    parser.add_argument("--replica-fingers", type=int)
    parser.add_argument("--bias-ua", type=float)
    parser.add_argument("--benches", action="store_true", help="also the supply and compression benches")
    parser.add_argument("--samples", type=int, default=10)
    parser.add_argument("--label", default="")
    parser.add_argument("--write", action="store_true",
                        help="write the stack's operating point and supply bench cases under tests/cases")
    options = parser.parse_args(argv)
    base = design_module.load(options.design)
    if options.write:
        argv = sys.argv[1:] if argv is None else argv
        try:
            write_stack_cases(base, " ".join(["python3 -m athwartcap.biasstudy", *argv]))
        except (BiasStudyError, variants.VariantError) as error:
            print(f"biasstudy: error: {error}", file=sys.stderr)
            return 1
        return 0
    for circuit in options.circuit or sorted(design_module.CIRCUITS):
        design = variant(base, circuit, options.replica_fingers, options.bias_ua)
        label = circuit + options.label
        for row in operating_points(label, design):
            print(json.dumps({"circuit": circuit, "drawn": round(drawn_ratio(design), 4), **row}))
        if options.benches:
            bench_runs(label, design, samples=options.samples)
    return 0


if __name__ == "__main__":
    sys.exit(main())
