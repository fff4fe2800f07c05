import functools
from dataclasses import dataclass

import numpy as np
import sympy as sp

from athwartcap import design as design_module
from athwartcap import operating, passives, routh, stability, tables, wiring
from athwartcap.nodal import GROUND, Network, characteristic, s

MODES = ("high", "low")
KINDS = ("dm", "cm")
LEVELS = ("core", "full")
PLACEMENTS = ("output", "cascode")
BIASES = tuple(design_module.CIRCUITS)
PORT_OHM = 50.0
SWEEP_START_HZ = 100e3
SWEEP_STOP_HZ = 10e9
SWEEP_POINTS = 251
GAIN_HZ = 2.45e9
BAND_START_HZ = 0.1e9


class ModelError(ValueError):
    pass


# ELEMENT SYMBOLS
# Conductances and capacitances of one half. The transistor groups are cs_a, cg_a, cs_b, cg_b
# (all legs of a group in parallel). The replica group holds the step device when it is on,
# whose source sits on the step switch, taken here as ground. The CG replica of a stacked
# cascode bias is replica_cg.
DEVICE_FIELDS = ("gm", "gmb", "gds", "cgs", "cgd", "cgb", "cdb", "csb", "cm", "gg")
# The leg groups of the full model also carry the substrate network of the kit's PSP model.
SUBSTRATE_FIELDS = ("cdd", "cjd", "cjs", "cbd", "cbs", "cbg", "cdb_channel", "g_bulk", "g_well", "g_juns", "g_jund")
SUBSTRATE_NODES = ("bulk", "well", "source_junction", "drain_junction")
GROUPS = ("cs_a", "cg_a", "cs_b", "cg_b", "replica")
STACK_GROUPS = ("replica_cg",)
LEG_GROUPS = ("cs_a", "cg_a", "cs_b", "cg_b")
PASSIVES = ("g_port", "c_in", "g_b", "c_rb", "c_ac", "g_bb", "c_rbb", "g_sw", "c_sw",
            "g_f", "c_f", "c_rf", "c_n", "c_na", "c_nb", "g_sh", "c_rsh", "l_feed", "c_block",
            "g_vca", "c_vca", "c_ibias")


def symbol(name):
    return sp.Symbol(name, positive=True)


def device(group):
    return {field: symbol(f"{field}_{group}") for field in DEVICE_FIELDS + SUBSTRATE_FIELDS}


P = {name: symbol(name) for name in PASSIVES}
WIRING = {part.name: symbol(f"w_{part.name}") for part in wiring.PARTS}


@dataclass(frozen=True)
class Structure:
    kind: str = "dm"
    level: str = "full"
    mode: str = "high"
    placement: str = "output"
    feedback: bool = True       # False: R_F open, C_F left hanging from the gate
    wiring: bool = False        # the back-annotated wiring of the extracted layout
    bias: str = "divider"       # cascode bias circuit, design.CIRCUITS; the common mode alone sees it

    def check(self):
        for value, allowed in ((self.kind, KINDS), (self.level, LEVELS), (self.mode, MODES),
                               (self.placement, PLACEMENTS), (self.bias, BIASES)):
            if value not in allowed:
                raise ModelError(f"{value} is not one of {', '.join(allowed)}")


def _mos(network, group, drain, gate, source, gate_resistance=True):
    """A transistor group with bulk at ground. Its gate resistance sits between gate and an
    internal node, which carries the gate capacitances."""
    d = device(group)
    inner = gate
    if gate_resistance:
        inner = f"{group}_gate"
        network.conductance(gate, inner, d["gg"])
    if inner != GROUND:
        network.transconductance(drain, source, inner, source, d["gm"])
        if inner != drain:
            network.transcapacitance(drain, source, inner, source, -d["cm"])
        network.capacitor(inner, GROUND, d["cgb"])
        if inner != source:
            network.capacitor(inner, source, d["cgs"])
        if inner != drain:
            network.capacitor(inner, drain, d["cgd"])
    else:
        network.transconductance(drain, source, GROUND, source, d["gm"])
        network.capacitor(drain, GROUND, d["cgd"])
    if source != GROUND:
        network.transconductance(drain, source, GROUND, source, d["gmb"])
        network.capacitor(source, GROUND, d["csb"] + (d["cgs"] if inner == GROUND else 0))
    network.conductance(drain, source, d["gds"])
    network.capacitor(drain, GROUND, d["cdb"])


def _leg(network, group, drain, gate, source):
    """A leg group of the full model. Its gate resistance leads to an internal gate node, and its
    bulk terminal at ground feeds the intrinsic bulk node and the junction bulk nodes through the
    substrate network: rbulk from the intrinsic bulk node to the well node, rjuns and rjund from
    the junction bulk nodes, and rwell from the well node to ground."""
    d = device(group)
    inner = f"{group}_gate"
    bulk, well, source_junction, drain_junction = (f"{group}_{node}" for node in SUBSTRATE_NODES)
    network.conductance(gate, inner, d["gg"])
    network.transconductance(drain, source, inner, source, d["gm"])
    network.transconductance(drain, source, bulk, source, d["gmb"])
    network.conductance(drain, source, d["gds"])

    # CHARGE OF THE GATE, DRAIN AND INTRINSIC BULK, AGAINST THE SOURCE
    # Each entry is dQ(row)/dV(column) with the overlaps on the same nodes. The source row
    # follows from charge conservation.
    charge = {(inner, inner): d["cgs"] + d["cgd"] + d["cgb"], (inner, drain): -d["cgd"], (inner, bulk): -d["cgb"],
              (drain, inner): -(d["cm"] + d["cgd"]), (drain, drain): d["cdd"] - d["cjd"],
              (drain, bulk): -d["cdb_channel"],
              (bulk, inner): -d["cbg"], (bulk, drain): -d["cbd"], (bulk, bulk): d["cbg"] + d["cbd"] + d["cbs"]}
    for (row, column), value in charge.items():
        network.transcapacitance(row, source, column, source, value)

    # JUNCTIONS AND SUBSTRATE NETWORK
    network.capacitor(drain, drain_junction, d["cjd"])
    network.capacitor(source, source_junction, d["cjs"])
    network.conductance(bulk, well, d["g_bulk"])
    network.conductance(source_junction, well, d["g_juns"])
    network.conductance(drain_junction, well, d["g_jund"])
    network.conductance(well, GROUND, d["g_well"])


WIRING_NODES = {"gate": "gate", "cs_gate": "cs_gate", "gate_b": "gate_b", "cascode_a": "cascode_a", "cascode_b": "cascode_b",
                "drain": "drain", "out": "out", "cg_gate": "cg_gate", "in": "in", "vss": GROUND, "vdd": GROUND}


def _wiring(network, vca):
    """Lumped wiring of wiring.PARTS, each leg group's per-leg elements taken together."""
    # In the differential half circuit the middle of the VCA star is a virtual ground.
    nodes = dict(WIRING_NODES, vca=vca, vca_star=GROUND if vca == GROUND else "vca_star")
    for part in wiring.PARTS:
        first, second = nodes[part.first], nodes[part.second]
        if first == second:
            continue
        if part.kind == "R":
            network.conductance(first, second, WIRING[part.name])
        else:
            network.capacitor(first, second, WIRING[part.name])


def wiring_values(design, path=None):
    """Values of the wiring symbols of one half: conductances for R, group totals for the
    per-leg C."""
    legs = design["legs"]
    counts = {"cascode_a": legs["group_a"], "cascode_b": legs["group_b"]}
    values = {}
    for element in wiring.elements(design, path):
        if element.kind == "R":
            values[f"w_{element.name}"] = 1.0 / element.value
            continue
        count = next((counts[end] for end in (element.first, element.second) if end in counts), 1)
        values[f"w_{element.name}"] = element.value * count
    return values


def substrate_nodes():
    return [f"{group}_{node}" for group in LEG_GROUPS for node in SUBSTRATE_NODES]


def build(structure):
    """The half circuit as a nodal network, with ports at nodes "in" and "out"."""
    structure.check()
    dm = structure.kind == "dm"
    full = structure.level == "full"
    stack = not dm and structure.bias == "stack"

    nodes = ["gate", "cascode_a", "out", "feedback"]
    if full:
        nodes = ["in", "gate", "cs_a_gate", "cg_a_gate", "gate_b", "cs_b_gate", "cg_b_gate",
                 "cascode_a", "cascode_b", "out", "feedback", "port_out"] + substrate_nodes()
        if not dm:
            nodes += ["ibias", "vca"] + (["mirror"] if stack else [])
        if structure.wiring:
            nodes += ["drain", "cg_gate", "cs_gate"] + ([] if dm else ["vca_star"])
    network = Network(nodes)

    # ROUTINGS OF SHARED NODES
    # In the differential half circuit IBIAS, MIRROR and VCA are virtual grounds.
    bias = GROUND if dm else "mirror" if stack else "ibias"
    vca = GROUND if dm else "vca"

    # CORE: GATE, CASCODE NODE, OUTPUT, FEEDBACK NODE
    if not full:
        network.conductance("gate", GROUND, P["g_port"])
        network.conductance("out", GROUND, P["g_port"])
        d = device("cs_a")
        network.transconductance("cascode_a", GROUND, "gate", GROUND, d["gm"])
        network.transcapacitance("cascode_a", GROUND, "gate", GROUND, -d["cm"])
        network.conductance("cascode_a", GROUND, d["gds"])
        network.capacitor("gate", GROUND, d["cgs"] + d["cgb"])
        network.capacitor("gate", "cascode_a", d["cgd"])
        network.capacitor("cascode_a", GROUND, d["cdb"])
        c = device("cg_a")
        network.transconductance("out", "cascode_a", GROUND, "cascode_a", c["gm"] + c["gmb"])
        network.conductance("out", "cascode_a", c["gds"])
        network.capacitor("cascode_a", GROUND, c["cgs"] + c["csb"])
        network.capacitor("out", GROUND, c["cgd"] + c["cdb"])
        if structure.feedback:
            network.conductance("out", "feedback", P["g_f"])
        network.capacitor("feedback", "gate", P["c_f"])
        return network

    # INPUT AND BIAS
    network.conductance("in", GROUND, P["g_port"])
    network.capacitor("in", "gate", P["c_in"])
    network.conductance("gate", bias, P["g_b"])
    network.capacitor("gate", GROUND, P["c_rb"])

    # GROUP B GATE
    network.capacitor("gate", "gate_b", P["c_ac"])
    network.conductance("gate_b", bias, P["g_bb"])
    network.capacitor("gate_b", GROUND, P["c_rbb"] + P["c_sw"])
    network.conductance("gate_b", GROUND, P["g_sw"])

    # LEGS
    # With the wiring the CG drains sit at the far end of the output wiring and the CG gates at
    # the far end of the VCA wiring.
    drain, cg_gate, cs_gate = ("drain", "cg_gate", "cs_gate") if structure.wiring else ("out", vca, "gate")
    _leg(network, "cs_a", "cascode_a", cs_gate, GROUND)
    _leg(network, "cs_b", "cascode_b", "gate_b", GROUND)
    _leg(network, "cg_a", drain, cg_gate, "cascode_a")
    _leg(network, "cg_b", drain, cg_gate, "cascode_b")
    if structure.wiring:
        _wiring(network, vca)

    # FEEDBACK, NEUTRALISATION, SHUNT
    if structure.feedback:
        network.conductance("out", "feedback", P["g_f"])
    network.capacitor("out", GROUND, P["c_rf"] + P["c_rsh"])
    network.capacitor("feedback", GROUND, P["c_rf"])
    network.capacitor("feedback", "gate", P["c_f"])
    couple = network.cross_capacitor if dm else network.capacitor
    if structure.placement == "output":
        couple("out", "gate", P["c_n"])
    else:
        couple("cascode_a", "gate", P["c_na"])
        couple("cascode_b", "gate", P["c_nb"])
    network.conductance("out", GROUND, P["g_sh"])

    # OUTPUT BIAS TEE AND PORT
    network.inductor("out", GROUND, P["l_feed"])
    network.capacitor("out", "port_out", P["c_block"])
    network.conductance("port_out", GROUND, P["g_port"])

    # COMMON-MODE BIAS NODES
    # Each half holds one replica and one VCA bypass, and half of the
    # VCA divider's conductance, since both halves share these nodes.
    if stack:
        # The CS replica is a diode on MIRROR and the CG replica a diode from IBIAS onto it;
        # each half holds half of r_vca's conductance from IBIAS to VCA.
        network.capacitor("mirror", GROUND, P["c_rb"] + P["c_rbb"])
        _mos(network, "replica", "mirror", "mirror", GROUND, gate_resistance=False)
        _mos(network, "replica_cg", "ibias", "ibias", "mirror", gate_resistance=False)
        network.conductance("ibias", "vca", P["g_vca"])
        network.capacitor("ibias", GROUND, P["c_ibias"])
        network.capacitor("vca", GROUND, P["c_vca"])
    elif not dm:
        network.capacitor("ibias", GROUND, P["c_rb"] + P["c_rbb"])
        _mos(network, "replica", "ibias", "ibias", GROUND, gate_resistance=False)
        network.conductance("vca", GROUND, P["g_vca"])
        network.capacitor("vca", GROUND, P["c_vca"])
    return network


# ELEMENT VALUES
BIAS_TEE_H = 1e-3                       # the sparam bench's feed inductor
BIAS_TEE_F = 1e-6                       # and its blocking capacitor


@dataclass(frozen=True)
class Variant:
    placement: str = "output"           # where C_N is fed from
    feedback: bool = True               # False: R_F open
    c_n_leg_f: float | None = None      # per-leg C_N at the cascode node; None: the design's C_N
    c_n_leg_um: float | None = None     # or the side of a square per-leg cap_cmim, valued at the corner
    form: str = "schematic"             # device form of the legs, operating.FORMS
    wiring: bool = False                # the back-annotated wiring of wiring.TABLE
    source_shift: bool = True           # with the wiring in the extracted form, the VSS source shift


def element_values(design, corner, mode, variant=Variant(), folder=tables.FOLDER):
    """Values of every element symbol for one half, from the design, the tables and the
    operating point at the corner and mode."""
    wired = variant.form == "extracted" and variant.wiring and variant.source_shift
    point = operating.solve(design, corner, mode, folder, variant.form, wired)
    values = device_values(point)
    values.update(passive_values(design, corner, variant.placement, leg_capacitance(design, corner, variant, folder),
                                 folder))
    if variant.wiring:
        values.update(wiring_values(design))
    return values, point


def group_values(group, data):
    """Values of one transistor group's symbols; a leg group must carry its substrate network."""
    values = {f"{field}_{group}": getattr(data, field) for field in DEVICE_FIELDS[:-2]}
    # Cdg above Cgd is the delay of the channel charge, which the reciprocal
    # capacitors alone miss.
    values[f"cm_{group}"] = data.cdg - data.cgd
    values[f"gg_{group}"] = 1.0 / data.rg
    substrate = {"cdd": data.cdd, "cjd": data.cjd, "cjs": data.cjs, "cbd": data.cbd, "cbs": data.cbs,
                 "cbg": data.cbg, "cdb_channel": data.cdb_channel}
    for field, resistance in (("g_bulk", data.rbulk), ("g_well", data.rwell), ("g_juns", data.rjuns),
                              ("g_jund", data.rjund)):
        substrate[field] = None if resistance is None else 1.0 / resistance
    missing = [field for field, value in substrate.items() if value is None]
    if missing and group in LEG_GROUPS:
        raise ModelError(f"group {group} carries no {', '.join(missing)}")
    values.update({f"{field}_{group}": value for field, value in substrate.items() if value is not None})
    return values


def device_values(point):
    """Values of the transistor group symbols and of the group B switch at an operating point."""
    values = {}
    for group in GROUPS + tuple(name for name in STACK_GROUPS if name in point.groups):
        values.update(group_values(group, point.groups[group]))
    switch = point.groups["switch"]
    values.update(g_sw=switch.gds, c_sw=switch.cgd + switch.cdb)
    return values


TERMINALS = ("drain", "gate", "source")


def terminal_admittance(data, frequency, substrate=True):
    """Admittance matrix of one transistor group (operating.Group) with its bulk at ground, rows
    and columns in TERMINALS order, shape (points, 3, 3). substrate=False gives the stamps of the
    core and the replica, with the bulk capacitances to ground."""
    inner = ["leg_gate"] + ([f"leg_{node}" for node in SUBSTRATE_NODES] if substrate else [])
    net = Network(list(TERMINALS) + inner)
    (_leg if substrate else _mos)(net, "leg", *TERMINALS)
    values = group_values("leg", data)
    if substrate:
        missing = [field for field in SUBSTRATE_FIELDS if f"{field}_leg" not in values]
        if missing:
            raise ModelError(f"the group carries no {', '.join(missing)}")
    g, c = net.matrices(values)
    omega = 2 * np.pi * np.atleast_1d(np.asarray(frequency, dtype=float))
    y = g[None] + 1j * omega[:, None, None] * c[None]
    outer, rest = slice(0, len(TERMINALS)), slice(len(TERMINALS), None)
    return y[:, outer, outer] - y[:, outer, rest] @ np.linalg.solve(y[:, rest, rest], y[:, rest, outer])


def leg_capacitance(design, corner, variant, folder=tables.FOLDER):
    """Per-leg C_N at the cascode node, or None with C_N at the output."""
    if variant.placement == "output":
        return None
    if variant.c_n_leg_um is not None:
        return passives.capacitance(variant.c_n_leg_um, variant.c_n_leg_um, corner, folder)
    if variant.c_n_leg_f is not None:
        return variant.c_n_leg_f
    c_n = design["capacitors"]["c_n"]
    legs = design["legs"]
    return passives.capacitance(c_n["w_um"], c_n["l_um"], corner, folder) / (legs["group_a"] + legs["group_b"])


def passive_values(design, corner, placement, leg=None, folder=tables.FOLDER):
    """Values of the passive symbols of one half. The sizes in the design and leg may be numpy
    arrays over candidates, which gives arrays of values."""
    resistors, capacitors = design["resistors"], design["capacitors"]

    def resistance(key):
        return passives.resistance(resistors[key]["w_um"], resistors[key]["l_um"], corner, folder)

    def substrate(key):
        return passives.substrate_capacitance(resistors[key]["w_um"], resistors[key]["l_um"], corner, folder)

    def capacitance(key):
        return passives.capacitance(capacitors[key]["w_um"], capacitors[key]["l_um"], corner, folder)

    legs = design["legs"]
    c_n = {"c_n": 0.0, "c_na": 0.0, "c_nb": 0.0}

    # CASCODE BIAS
    # The kit puts half of an rppd's substrate capacitance at each end, and each half circuit
    # holds half of a shared resistor.
    circuit = design_module.cascode_bias(design)
    if circuit == "stack":
        if "r_vca" not in resistors:
            raise ModelError("the stack cascode bias has no resistors.r_vca")
        bias = dict(g_vca=0.5 / resistance("r_vca"), c_vca=capacitance("c_byp") + substrate("r_vca") / 4,
                    c_ibias=substrate("r_vca") / 4)
    else:
        bias = dict(g_vca=(1.0 / resistance("r_top") + 1.0 / resistance("r_bot")) / 2,
                    c_vca=capacitance("c_byp") + (substrate("r_top") + substrate("r_bot")) / 4)
    if placement == "output":
        c_n["c_n"] = capacitance("c_n")
    else:
        c_n["c_na"], c_n["c_nb"] = leg * legs["group_a"], leg * legs["group_b"]
    return dict(
        g_port=1.0 / PORT_OHM,
        c_in=capacitance("c_in"),
        g_b=1.0 / resistance("r_b"), c_rb=substrate("r_b") / 2,
        c_ac=capacitance("c_ac"),
        g_bb=1.0 / resistance("r_bb"), c_rbb=substrate("r_bb") / 2,
        g_f=1.0 / resistance("r_f"), c_f=capacitance("c_f"), c_rf=substrate("r_f") / 2,
        g_sh=1.0 / resistance("r_sh"), c_rsh=substrate("r_sh") / 2,
        l_feed=BIAS_TEE_H, c_block=BIAS_TEE_F,
        **bias, **c_n)


MIM_GRID_UM = 0.01


def neutralisation(design, corner="tt", folder=tables.FOLDER, extracted=False):
    """C_N of one leg at the cascode node, equal to the gate-drain capacitance of its CS device
    at the corner in high mode, and the side of the square cap_cmim that gives it. extracted
    takes the extracted device form and adds the wiring's gate to cascode capacitance of a leg."""
    point = operating.solve(design, corner, "high", folder, "extracted" if extracted else "schematic", extracted)
    return neutralisation_of(point, design, corner, folder, extracted)


def neutralisation_of(point, design, corner="tt", folder=tables.FOLDER, extracted=False):
    """neutralisation() from an operating point already solved at the corner in high mode."""
    legs = design["legs"]["group_a"] + design["legs"]["group_b"]
    leg = (point.groups["cs_a"].cgd + point.groups["cs_b"].cgd) / legs
    if extracted:
        wired = {item.name: item.value for item in wiring.leg_elements(design)}
        leg = leg + (wired["gate_cascode"] * design["legs"]["group_a"]
                     + wired["gate_b_cascode"] * design["legs"]["group_b"]) / legs
    side = round(passives.cmim_side(leg, corner, folder) / MIM_GRID_UM) * MIM_GRID_UM
    if side * side < passives.CMIM_SHARE_UM2 * (1 - 1e-9):
        raise ModelError(f"C_N per leg of {leg * 1e15:.4g} fF is a cap_cmim of {side:.2f} um ({side * side:.4f} um2), "
                         f"under the {passives.CMIM_SHARE_UM2:.2f} um2 that each share needs")
    return leg, side


def design_figures(design, corner, variant=Variant(), folder=tables.FOLDER):
    """Model figures of a design at one corner, both modes."""
    by_mode, points = {}, {}
    for mode in MODES:
        by_mode[mode], points[mode] = element_values(design, corner, mode, variant, folder)
    result = figures(by_mode, variant.placement, variant.feedback, variant.wiring, design_module.cascode_bias(design))
    result["idd_high_ma"] = points["high"].idd * 1e3
    result["idd_low_ma"] = points["low"].idd * 1e3
    result["idd_ratio"] = points["low"].idd / points["high"].idd
    return result


# EVALUATION

@functools.lru_cache(maxsize=None)
def network(structure):
    return build(structure)


def ports(structure):
    return ("gate", "out") if structure.level == "core" else ("in", "port_out")


def sparameters(structure, values, frequency):
    """2-port S of the half circuit with PORT_OHM at both ports, shape (points, 2, 2).
    In the differential half circuit this is Sdd with a 100 ohm differential reference, and in
    the common-mode half circuit Scc with a 25 ohm reference."""
    net = network(structure)
    source = 2.0 / PORT_OHM      # 2 V behind the port resistance, so the incident wave is 1
    result = np.empty((len(np.atleast_1d(frequency)), 2, 2), dtype=complex)
    for column, port in enumerate(ports(structure)):
        voltages = net.solve(values, np.atleast_1d(frequency), {port: source})
        for row, other in enumerate(ports(structure)):
            result[:, row, column] = voltages[:, net.index[other]] - (1.0 if row == column else 0.0)
    return result


def sweep_frequencies():
    """The sparam bench's grid, .sp dec 50 100k 10G."""
    return SWEEP_START_HZ * 10.0 ** (np.arange(SWEEP_POINTS) / 50.0)


def band_minimum(frequency, values, start, stop):
    inside = (frequency >= start * (1 - 1e-9)) & (frequency <= stop * (1 + 1e-9))
    if not inside.any():
        raise ModelError(f"no sweep point between {start:g} and {stop:g} Hz")
    where = np.flatnonzero(inside)[np.argmin(values[inside])]
    return float(values[where]), float(frequency[where])


def db(value):
    return 20.0 * np.log10(np.abs(value))


@dataclass
class Verdicts:
    core: routh.RouthResult
    full: routh.RouthResult
    degree: int
    states: int
    origin: int
    core_origin: int                    # roots at the origin divided out of the core denominator


def core_of(structure):
    return Structure(kind=structure.kind, level="core", mode=structure.mode,
                     placement=structure.placement, feedback=structure.feedback)


def stability_verdicts(structure, values):
    """Routh-Hurwitz on the core denominator (symbolic, fourth order) and on the full one."""
    core = core_of(structure)
    core_coefficients = core_denominator(core)(values)
    full_network = network(structure)
    coefficients, degree, origin, _ = characteristic(full_network, values)
    return Verdicts(routh.routh(core_coefficients), routh.routh(coefficients), degree,
                    full_network.states(), origin, core_origin_roots(structure))


@functools.lru_cache(maxsize=None)
def _core_symbolic(structure):
    net = network(structure)
    coefficients = net.symbolic_denominator()
    origin = 0
    while coefficients and coefficients[0] == 0:
        coefficients = coefficients[1:]
        origin += 1
    if origin != net.origin_roots():
        raise ModelError(f"core denominator of {structure} has {origin} zero low-order coefficient(s), but the "
                         f"structure forces {net.origin_roots()} root(s) at the origin")
    symbols = sorted(net.symbols, key=str)
    return symbols, [sp.lambdify([symbols], coefficient, "numpy") for coefficient in coefficients], origin


def core_origin_roots(structure):
    """Roots at the origin divided out of the core denominator that belongs with a structure."""
    return _core_symbolic(core_of(structure))[2]


def core_denominator(structure):
    symbols, functions, _ = _core_symbolic(structure)

    def evaluate(values):
        vector = [float(values[symbol.name]) for symbol in symbols]
        return [float(function(vector)) for function in functions]
    return evaluate


def figures(values_by_mode, placement="output", feedback=True, wired=False, bias="divider"):
    """Model figures of both modes, named as the sparam bench prints them; bias is the design's
    cascode bias circuit."""
    result = {}
    frequency = sweep_frequencies()
    for mode in MODES:
        values = values_by_mode[mode]
        dm = Structure("dm", "full", mode, placement, feedback, wired)
        cm = Structure("cm", "full", mode, placement, feedback, wired, bias)
        sdd = sparameters(dm, values, frequency)
        scc = sparameters(cm, values, frequency)
        point = sparameters(dm, values, [GAIN_HZ])[0]
        mu_dd = stability.mu(sdd)
        result[f"s21_{mode}_db"] = float(db(point[1, 0]))
        result[f"s11_{mode}_db"] = float(db(point[0, 0]))
        result[f"mu_min_{mode}"], result[f"mu_min_{mode}_hz"] = band_minimum(
            frequency, mu_dd, BAND_START_HZ, SWEEP_STOP_HZ)
        result[f"mu_wide_min_{mode}"], result[f"mu_wide_min_{mode}_hz"] = band_minimum(
            frequency, mu_dd, SWEEP_START_HZ, SWEEP_STOP_HZ)
        result[f"mu_prime_min_{mode}"], _ = band_minimum(
            frequency, stability.mu_prime(sdd), SWEEP_START_HZ, SWEEP_STOP_HZ)
        result[f"mu_cm_min_{mode}"], result[f"mu_cm_min_{mode}_hz"] = band_minimum(
            frequency, stability.mu(scc), SWEEP_START_HZ, SWEEP_STOP_HZ)
        for kind, structure in (("dm", dm), ("cm", cm)):
            verdicts = stability_verdicts(structure, values)
            result[f"routh_core_{kind}_{mode}"] = verdicts.core
            result[f"routh_full_{kind}_{mode}"] = verdicts.full
            result[f"degree_{kind}_{mode}"] = verdicts.degree
            result[f"states_{kind}_{mode}"] = verdicts.states
            result[f"origin_{kind}_{mode}"] = verdicts.origin
            result[f"origin_core_{kind}_{mode}"] = verdicts.core_origin
    result["gain_spread_db"] = abs(result["s21_high_db"] - result["s21_low_db"])
    return result
