import argparse
import csv
import re
import sys
from collections import defaultdict
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np

COMMAND = "python3 -m athwartcap.backannotation"

# Terminal counts of the kit devices Magic writes for this cell. Any other model is an error.
MODELS = {"sg13_hv_nmos": 4, "rppd": 3, "cap_cmim": 2}

# Magic ties every floating net to node 0 through a 1e15 ohm resistor named Rfloat. These keep
# the simulator happy and are no wiring, so they stay out of the subnode groups.
GROUND = "0"
FLOAT_OHM = 1e12

SIDES = ("P", "N")
COMMON = "-"

# Net kinds in table order. gate_b is the group B gate, other is everything not listed.
KINDS = ("gate", "gate_b", "cascode", "output", "input", "vca", "other", "vdd", "vss")
SIDE_ORDER = {"P": 0, "N": 1, COMMON: 2}

NUMBER = re.compile(r"^[+-]?(\d+\.?\d*|\.\d+)([eE][+-]?\d+)?(meg|[tgkmunpf])?$", re.IGNORECASE)
SCALE = {None: 1.0, "t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6,
         "n": 1e-9, "p": 1e-12, "f": 1e-15}


class BackAnnotationError(ValueError):
    pass


@dataclass(frozen=True)
class Device:
    name: str
    model: str
    terminals: tuple
    where: str                          # file and line, for messages


@dataclass(frozen=True)
class Element:
    name: str
    nodes: tuple
    value: float
    where: str


@dataclass
class Cells:
    path: Path
    ports: tuple = ()
    devices: list = field(default_factory=list)
    resistors: list = field(default_factory=list)
    capacitors: list = field(default_factory=list)


def base(node):
    return node.split("__", 1)[0]


def number(text, where):
    match = NUMBER.match(text)
    if not match:
        raise BackAnnotationError(f"{where}: cannot read the value {text!r}")
    suffix = match.group(3)
    return float(text[:len(text) - len(suffix)] if suffix else text) * SCALE[suffix and suffix.lower()]


# READING THE CELLS FILE

def logical_lines(path):
    """Lines with their first line number, continuation lines joined."""
    try:
        text = Path(path).read_text()
    except OSError as error:
        raise BackAnnotationError(f"{path}: cannot read the extracted cells file ({error.strerror})") from error
    lines = []
    for number_, line in enumerate(text.splitlines(), start=1):
        if line.startswith("+"):
            if not lines:
                raise BackAnnotationError(f"{path}:{number_}: continuation line with nothing to continue")
            lines[-1][1].extend(line[1:].split())
        else:
            lines.append((number_, line.split()))
    return lines


def read(path):
    path = Path(path)
    cells = Cells(path)
    subcircuits = 0
    for line_number, tokens in logical_lines(path):
        where = f"{path}:{line_number}"
        if not tokens or tokens[0].startswith("*"):
            continue
        card = tokens[0].lower()
        if card == ".subckt":
            subcircuits += 1
            if subcircuits > 1 or len(tokens) < 2:
                raise BackAnnotationError(f"{where}: expected exactly one .subckt line with a name")
            cells.ports = tuple(tokens[2:])
        elif card in (".ends", ".end"):
            continue
        elif card[0] in "rc":
            if len(tokens) != 4:
                raise BackAnnotationError(f"{where}: expected 'name node node value', got {len(tokens)} fields")
            value = number(tokens[3], where)
            if value < 0 or (card[0] == "r" and value == 0):
                raise BackAnnotationError(f"{where}: value {tokens[3]} is out of range")
            element = Element(tokens[0], (tokens[1], tokens[2]), value, where)
            (cells.resistors if card[0] == "r" else cells.capacitors).append(element)
        elif card[0] == "x":
            cells.devices.append(device(tokens, where))
        else:
            raise BackAnnotationError(f"{where}: cannot read the line starting {tokens[0]!r}")
    if subcircuits != 1:
        raise BackAnnotationError(f"{path}: no .subckt line")
    return cells


def device(tokens, where):
    parameters = [index for index, token in enumerate(tokens) if "=" in token]
    end = parameters[0] if parameters else len(tokens)
    if any("=" not in token for token in tokens[end:]):
        raise BackAnnotationError(f"{where}: node after the parameters of {tokens[0]}")
    model = tokens[end - 1]
    if model not in MODELS:
        raise BackAnnotationError(f"{where}: unknown model {model!r} on {tokens[0]}")
    terminals = tuple(tokens[1:end - 1])
    if len(terminals) != MODELS[model]:
        raise BackAnnotationError(f"{where}: {model} {tokens[0]} has {len(terminals)} terminals, "
                                  f"expected {MODELS[model]}")
    return Device(tokens[0], model, terminals, where)


# SUBNODE GROUPS

class Groups:
    """Union-find over the wiring resistors."""

    def __init__(self):
        self.parent = {}

    def find(self, node):
        self.parent.setdefault(node, node)
        root = node
        while self.parent[root] != root:
            root = self.parent[root]
        while self.parent[node] != root:
            self.parent[node], node = root, self.parent[node]
        return root

    def union(self, first, second):
        self.parent[self.find(first)] = self.find(second)


def wiring(cells):
    result = []
    for resistor in cells.resistors:
        if GROUND in resistor.nodes:
            if resistor.value < FLOAT_OHM:
                raise BackAnnotationError(f"{resistor.where}: {resistor.name} ties the wiring to node 0 "
                                          f"with {resistor.value:g} ohm")
            continue
        result.append(resistor)
    return result


# NET CLASSES

@dataclass
class Analysis:
    cells: Cells
    groups: Groups
    label: dict                         # group root to (side, kind)
    legs: dict                          # (side, kind) to leg count
    cs: list                            # (side, kind of the gate, device)
    cg: list                            # (side, device)
    wires: list


def channel(device):
    return device.terminals[0], device.terminals[2]


def analyse(cells):
    groups = Groups()
    wires = wiring(cells)
    for resistor in wires:
        groups.union(*resistor.nodes)
    for element in cells.capacitors:
        for node in element.nodes:
            groups.find(node)
    for item in cells.devices:
        for node in item.terminals:
            groups.find(node)

    # Capacitor lines carry no connectivity. A node seen only there belongs to no net we can name.
    wired = {node for resistor in cells.resistors for node in resistor.nodes}
    wired |= {node for item in cells.devices for node in item.terminals}
    for element in cells.capacitors:
        for node in element.nodes:
            if node not in wired and node not in cells.ports:
                raise BackAnnotationError(f"{element.where}: net {node} of {element.name} touches no "
                                          "device and no wiring resistor, so its group is unknown")

    group = groups.find
    ports = port_groups(cells, groups)
    kind, side = {}, {}

    def mark(root, new_kind, new_side, where):
        if kind.get(root, new_kind) != new_kind:
            raise BackAnnotationError(f"{where}: net {root} is both {kind[root]} and {new_kind}")
        if side.get(root, new_side) != new_side:
            raise BackAnnotationError(f"{where}: net {root} of kind {new_kind} touches both sides")
        kind[root], side[root] = new_kind, new_side

    # Ports fix the side: OUTP, INP carry P, OUTN, INN carry N. Supplies and VCA have none.
    for port, root in ports.items():
        if port in ("OUTP", "OUTN"):
            mark(root, "output", port[-1], f"{cells.path}: port {port}")
        elif port in ("INP", "INN"):
            mark(root, "input", port[-1], f"{cells.path}: port {port}")
        elif port in ("VSS", "VDD"):
            mark(root, port.lower(), COMMON, f"{cells.path}: port {port}")
    for port in ("OUTP", "OUTN", "VSS"):
        if port not in ports:
            raise BackAnnotationError(f"{cells.path}: port {port} is missing from the .subckt line or its nets")
    vss = ports["VSS"]

    # The cascode node takes the side of the output its CG fingers drain into, and the gate takes
    # the side of the cascode nodes its CS fingers drain into. Magic swaps drain and source from
    # finger to finger, so either channel terminal may be the drain.
    nmos = [item for item in cells.devices if item.model == "sg13_hv_nmos"]
    cg = []
    for item in nmos:
        ends = [group(node) for node in channel(item)]
        outputs = [root for root in ends if kind.get(root) == "output"]
        if not outputs:
            continue
        if len(outputs) == 2:
            raise BackAnnotationError(f"{item.where}: {item.name} has both channel ends on an output")
        cascode = ends[1] if ends[0] in outputs else ends[0]
        mark(cascode, "cascode", side[outputs[0]], item.where)
        mark(group(item.terminals[1]), "vca", COMMON, item.where)
        cg.append((side[outputs[0]], item))
    cs = []
    for item in nmos:
        ends = [group(node) for node in channel(item)]
        if vss not in ends or not any(kind.get(root) == "cascode" for root in ends):
            continue
        cascode = ends[1] if ends[0] == vss else ends[0]
        mark(group(item.terminals[1]), "gate", side[cascode], item.where)
        cs.append((side[cascode], item))

    # Group A gate is the one the input capacitor drives. Any further CS gate of the side is group B.
    for half in SIDES:
        gates = {group(item.terminals[1]) for this, item in cs if this == half}
        if len(gates) < 2:
            continue
        driven = {root for root in gates if any(
            item.model == "cap_cmim" and {group(node) for node in item.terminals} == {root, ports.get(f"IN{half}")}
            for item in cells.devices)}
        if len(driven) != 1:
            raise BackAnnotationError(f"{cells.path}: side {half} has {len(gates)} CS gate nets and "
                                      f"{len(driven)} of them take the input capacitor, expected one")
        for root in gates - driven:
            kind[root] = "gate_b"
    cs = [(half, kind[group(item.terminals[1])], item) for half, item in cs]

    for root in {group(node) for node in list(groups.parent)}:
        if root not in kind:
            kind[root], side[root] = "other", other_side(root, cells, groups, side, kind)

    label = {root: (side[root], kind[root]) for root in kind}
    legs = leg_counts(cs, cg, group, kind)
    return Analysis(cells, groups, label, legs, cs, cg, wires)


def port_groups(cells, groups):
    result = {}
    for port in cells.ports:
        roots = {groups.find(node) for node in groups.parent if base(node) == port}
        if len(roots) > 1:
            raise BackAnnotationError(f"{cells.path}: port {port} is split over {len(roots)} nets "
                                      "with no wiring between them")
        if roots:
            result[port] = roots.pop()
    return result


def other_side(root, cells, groups, side, kind):
    """Side of a leftover net, from the sided nets it meets through a device (bulk left out)."""
    seen = set()
    for item in cells.devices:
        ends = item.terminals[:3] if item.model == "sg13_hv_nmos" else item.terminals[:2]
        roots = {groups.find(node) for node in ends}
        if root in roots:
            seen |= {side[other] for other in roots if other != root and side.get(other, COMMON) != COMMON}
    return seen.pop() if len(seen) == 1 else COMMON


def leg_counts(cs, cg, group, kind):
    """Legs of a net class: the count of distinct cascode nets its fingers reach."""
    reach = defaultdict(set)
    for half, gate_kind, item in cs:
        reach[(half, gate_kind)] |= {group(node) for node in channel(item)}
    for half, item in cg:
        reach[(half, "output")] |= {group(node) for node in channel(item)}
        reach[(half, "cascode")] |= {group(node) for node in channel(item)}
    return {key: sum(1 for root in roots if kind[root] == "cascode") for key, roots in reach.items()}


# CAPACITANCE BETWEEN NET CLASSES

def order(label):
    side, kind = label
    return KINDS.index(kind), SIDE_ORDER[side]


def pair(first, second):
    return tuple(sorted((first, second), key=order))


def capacitance(analysis):
    """Farads of wiring capacitance per unordered pair of (side, kind) labels."""
    label = analysis.label
    group = analysis.groups.find
    result = defaultdict(float)
    for element in analysis.cells.capacitors:
        first, second = (label[group(node)] for node in element.nodes)
        result[pair(first, second)] += element.value
    return dict(result)


# WIRING RESISTANCE

def _net(analysis, sources, sinks, what):
    """The one net that holds both terminal sets."""
    group = analysis.groups.find
    if not sources or not sinks:
        missing = "start" if not sources else "end"
        raise BackAnnotationError(f"{analysis.cells.path}: {what}: no {missing} terminal found")
    roots = {group(node) for node in sources | sinks}
    if len(roots) != 1:
        raise BackAnnotationError(f"{analysis.cells.path}: {what}: the terminals sit on {len(roots)} nets with no "
                                  "wiring between them")
    return roots.pop()


def _solve(analysis, laplacian, keep, current, what):
    try:
        return np.linalg.solve(laplacian[np.ix_(keep, keep)], current)
    except np.linalg.LinAlgError as error:
        raise BackAnnotationError(f"{analysis.cells.path}: {what}: the wiring network is singular") from error


def effective(analysis, sources, sinks, what):
    """Ohms between the sources shorted together and the sinks shorted together, through the wiring."""
    root = _net(analysis, sources, sinks, what)
    if sources & sinks:
        return 0.0
    laplacian, _ = _laplacian(analysis, root, sources, sinks)

    # Node 1 (the sinks) is the reference, so its row and column go. One ampere into node 0.
    keep = [position for position in range(laplacian.shape[0]) if position != 1]
    current = np.zeros(len(keep))
    current[0] = 1.0
    return float(_solve(analysis, laplacian, keep, current, what)[0])


def equal_share(analysis, sources, sinks, what):
    """Ohms from the sources shorted together to the sinks when every sink draws the same share of
    one ampere, the power-equivalent series resistance of many equal loads fed through the wiring.
    With N sinks and transfer resistances R_ij to the grounded sources this is sum R_ij / N^2. It is
    at least the shorted-sinks figure of effective(), since the shares cannot redistribute."""
    root = _net(analysis, sources, sinks, what)
    sinks = sinks - sources
    if not sinks:
        return 0.0
    laplacian, index = _laplacian(analysis, root, sources, set(), separate=sinks)

    # Node 0 (the sources) is the reference.
    keep = list(range(1, laplacian.shape[0]))
    current = np.zeros(len(keep))
    for node in sinks:
        current[index[node] - 1] = 1.0 / len(sinks)
    return float(_solve(analysis, laplacian, keep, current, what) @ current)


def _laplacian(analysis, root, sources, sinks, separate=()):
    """Laplacian of one net's wiring with the sources as node 0, the sinks shorted as node 1 and
    every node of separate on its own."""
    group = analysis.groups.find
    index = {node: 0 for node in sources} | {node: 1 for node in sinks}
    for node in sorted(separate):
        index.setdefault(node, len(set(index.values())))
    conductance = []
    for resistor in analysis.wires:
        first, second = resistor.nodes
        if group(first) != root or first == second:
            continue
        for node in resistor.nodes:
            index.setdefault(node, len(set(index.values())))
        conductance.append((index[first], index[second], 1.0 / resistor.value))
    size = max(index.values()) + 1
    laplacian = np.zeros((size, size))
    for first, second, value in conductance:
        if first == second:
            continue
        laplacian[first, first] += value
        laplacian[second, second] += value
        laplacian[first, second] -= value
        laplacian[second, first] -= value
    return laplacian, index


def resistances(analysis):
    """Rows of (side, from, to, ohms, legs) per side."""
    group = analysis.groups.find
    label = analysis.label
    devices = analysis.cells.devices

    def kind_of(node):
        return label[group(node)][1]

    def plates(model, kinds, keep):
        """Terminals of kind keep on devices of model whose two ends have the given kinds."""
        found = set()
        for item in devices:
            if item.model != model:
                continue
            ends = item.terminals[:2]
            if sorted(label[group(node)] for node in ends) == sorted(kinds):
                found |= {node for node in ends if label[group(node)] == keep}
        return found

    rows, shares = [], []
    vca = (COMMON, "vca")
    bypass = plates("cap_cmim", [vca, (COMMON, "vss")], vca)

    # VCA AS A STAR
    # The CG gates of both halves hang on the one VCA net. Seen from the gates, the net is a star:
    # a resistance a from each side's gates to a middle node and b from there to the bypass
    # plates, with a = R(P gates to N gates) / 2 and b = R(bypass to all gates) - a / 2.
    gates = {half: {item.terminals[1] for this, item in analysis.cg if this == half} for half in SIDES}
    between = effective(analysis, gates[SIDES[0]], gates[SIDES[1]], "VCA from the P to the N CG gates")
    to_all = effective(analysis, bypass, gates[SIDES[0]] | gates[SIDES[1]], "VCA from the bypass to all CG gates")
    legs = analysis.legs.get((SIDES[0], "cascode"), 0)
    rows.append((COMMON, "vca:cg_gate_p", "vca:cg_gate_n", between, legs))
    rows.append((COMMON, "vca:bypass", "vca:star", to_all - between / 4, 0))
    for half in SIDES:
        gate, gate_b, output = (half, "gate"), (half, "gate_b"), (half, "output")
        cg_gates = {item.terminals[1] for this, item in analysis.cg if this == half}
        cs_gates = {kind: {item.terminals[1] for this, gate_kind, item in analysis.cs
                           if this == half and gate_kind == kind} for kind in ("gate", "gate_b")}
        cg_drains = {node for this, item in analysis.cg if this == half
                     for node in channel(item) if kind_of(node) == "output"}
        pin = {node for node in analysis.groups.parent if node == f"OUT{half}"}

        # Both bypass capacitors sit on the one VCA net and the extraction does not say which half
        # each belongs to, so their plates are shorted together for both halves.
        queries = [
            ("vca:bypass", "vca:cg_gate", bypass, cg_gates, "cascode"),
            ("input:cin_plate", "gate:cs_gate", plates("cap_cmim", [(half, "input"), gate], gate),
             cs_gates["gate"], "gate"),
            ("gate:rb_end", "gate:cs_gate", plates("rppd", [gate, (COMMON, "other")], gate),
             cs_gates["gate"], "gate"),
            ("output:pin", "output:cg_drain", pin, cg_drains, "output"),
        ]
        if cs_gates["gate_b"]:
            queries.append(("gate_b:rbb_end", "gate_b:cs_gate",
                            plates("rppd", [gate_b, (COMMON, "other")], gate_b), cs_gates["gate_b"], "gate_b"))
        for start, end, sources, sinks, leg_kind in queries:
            what = f"side {half} from {start} to {end}"
            rows.append((half, start, end, effective(analysis, sources, sinks, what),
                         analysis.legs.get((half, leg_kind), 0)))
            shares.append((half, start, end, equal_share(analysis, sources, sinks, what),
                           analysis.legs.get((half, leg_kind), 0)))

        # Each cascode net on its own, CS drains to CG sources, then the legs in parallel.
        legs = []
        for root in {group(node) for this, item in analysis.cg if this == half for node in channel(item)}:
            if label[root][1] != "cascode":
                continue
            drains = {node for this, kind, item in analysis.cs if this == half
                      for node in channel(item) if group(node) == root}
            sources = {node for this, item in analysis.cg if this == half
                       for node in channel(item) if group(node) == root}
            legs.append(effective(analysis, drains, sources, f"side {half} cascode net {root}"))
        if not legs:
            raise BackAnnotationError(f"{analysis.cells.path}: side {half} has no cascode net")
        total = 0.0 if 0.0 in legs else 1.0 / sum(1.0 / value for value in legs)
        rows.append((half, "cascode:cs_drain", "cascode:cg_source", total, len(legs)))
    return rows, shares


# SOURCE SHIFT ON VSS
# The replica sets the legs' gate voltage against its own source. Where VSS wiring carries current
# between the replica's source and the legs' sources, the two sit apart, and the legs see the
# difference on their gate-source voltage. The bulk terminals sit on the same wiring, so the
# replica and the legs also see a source-bulk voltage. Every terminal is solved against the port
# node, where the bench's ground meets the pin, because the currents of both halves share the wiring.

PORT_NODE = "VSS"
# Terminal sets that draw current, with the current they are read per: one ampere in each half
# (split evenly over the set's fingers of that half or of both), or one ampere of the one divider.
DRAWN_BY = {"vss:cs_source": ("cs", "half"), "vss:replica_source": ("replica", "half"),
            "vss:step_switch_source": ("step_switch", "half"), "vss:switch_source": ("switch", "half"),
            "vss:vca_divider": ("vca_divider", "block"), "vss:lowpwr_divider": ("lowpwr_divider", "block")}
# Each reading is the mean of one terminal set less the mean of another.
READINGS = {"vss:replica_over_cs": ("replica", "cs"), "vss:replica_over_bulk": ("replica", "replica_bulk"),
            "vss:cs_over_bulk": ("cs", "cs_bulk")}


def mirror_net(analysis, nmos, ibias, vss):
    """Net of the replica's gate: IBIAS under the divider, or under the stack the one net that the
    CG replica, a diode on IBIAS, joins to IBIAS."""
    group = analysis.groups.find
    diodes = [item for item in nmos if group(item.terminals[1]) == ibias
              and ibias in {group(node) for node in channel(item)}]
    others = {group(node) for item in diodes for node in channel(item)} - {ibias}
    if not diodes or vss in others:
        return ibias
    if len(others) != 1:
        raise BackAnnotationError(f"{analysis.cells.path}: the diodes on IBIAS reach {len(others)} nets and "
                                  "none reaches VSS, so the replica's gate net is unknown")
    return others.pop()


def vss_terminals(analysis):
    """Terminals on the VSS net by set, a terminal a finger: the sources and bulks of the CS fingers
    of each side and of the replica fingers, the sources of the step switch and group B switch
    fingers, and the VSS ends of the VCA and LOWPWR dividers. The replica is a finger with its gate
    and one channel end on the mirror node and the other on VSS. A step device has its gate and one
    end on the mirror node and the other on a node that a step switch joins to VSS. The LOWPWR
    divider ends on the gate net of the switches. The stack draws no VCA divider, so its set is
    empty there and shifts() writes no row for it, as for a design without a step."""
    path = analysis.cells.path
    group = analysis.groups.find
    ports = port_groups(analysis.cells, analysis.groups)
    if "IBIAS" not in ports:
        raise BackAnnotationError(f"{path}: port IBIAS is missing from the .subckt line or its nets")
    vss, ibias = ports["VSS"], ports["IBIAS"]

    def ends(item):
        return {group(node) for node in channel(item)}

    def source(item):
        found = [node for node in channel(item) if group(node) == vss]
        if len(found) != 1:
            raise BackAnnotationError(f"{item.where}: {item.name} has {len(found)} channel ends on VSS, expected one")
        return found[0]

    def bulk(item):
        if group(item.terminals[3]) != vss:
            raise BackAnnotationError(f"{item.where}: the bulk of {item.name} is not on VSS")
        return item.terminals[3]

    nmos = [item for item in analysis.cells.devices if item.model == "sg13_hv_nmos"]
    mirror = mirror_net(analysis, nmos, ibias, vss)
    biased = [item for item in nmos if group(item.terminals[1]) == mirror and mirror in ends(item)]
    replica = [item for item in biased if vss in ends(item)]
    steps = {root for item in biased if item not in replica for root in ends(item)} - {mirror, vss}
    step_switches = [item for item in nmos if ends(item) & steps and vss in ends(item)]
    gates_b = {root for root, (_, kind) in analysis.label.items() if kind == "gate_b"}
    switches = [item for item in nmos if ends(item) & gates_b and vss in ends(item)]
    if not replica:
        raise BackAnnotationError(f"{path}: no replica finger (gate and one channel end on the mirror node, "
                                  "the other on VSS)")
    result = {"replica": [source(item) for item in replica], "replica_bulk": [bulk(item) for item in replica],
              "step_switch": [source(item) for item in step_switches], "switch": [source(item) for item in switches]}
    for half in SIDES:
        fingers = [item for this, _, item in analysis.cs if this == half]
        if not fingers:
            raise BackAnnotationError(f"{path}: side {half} has no CS finger on VSS")
        result[("cs", half)] = [source(item) for item in fingers]
        result[("cs_bulk", half)] = [bulk(item) for item in fingers]

    # Dividers to VSS
    lowpwr = {group(item.terminals[1]) for item in step_switches + switches}
    result["vca_divider"], result["lowpwr_divider"] = [], []
    for item in analysis.cells.devices:
        if item.model != "rppd" or vss not in {group(node) for node in item.terminals[:2]}:
            continue
        other = [group(node) for node in item.terminals[:2] if group(node) != vss]
        kind = "vca_divider" if other and analysis.label[other[0]][1] == "vca" else \
            "lowpwr_divider" if other and other[0] in lowpwr else None
        if kind is None:
            raise BackAnnotationError(f"{item.where}: {item.name} joins VSS to a net that is neither VCA nor the "
                                      "switches' gate, so its current is unknown")
        result[kind] += [node for node in item.terminals[:2] if group(node) == vss]
    return result


def shifts(analysis):
    """Rows of (side, terminals drawn, reading, ohms, legs): each reading per ampere drawn by one
    terminal set. A set read per half draws one ampere in each half, both halves alike, split
    evenly over its fingers; the CS fingers split each side's ampere among themselves. A divider
    draws one ampere."""
    path = analysis.cells.path
    group = analysis.groups.find
    vss = port_groups(analysis.cells, analysis.groups)["VSS"]
    if PORT_NODE not in analysis.groups.parent or group(PORT_NODE) != vss:
        raise BackAnnotationError(f"{path}: the VSS net has no port node {PORT_NODE}, the reference of the source shift")
    terminals = vss_terminals(analysis)
    nodes = {node for found in terminals.values() for node in found} - {PORT_NODE}
    laplacian, index = _laplacian(analysis, vss, {PORT_NODE}, set(), separate=nodes)

    # The port node is the reference
    drawn = {"vss:cs_source": [(terminals[("cs", half)], 1.0) for half in SIDES]}
    for name, (key, unit) in DRAWN_BY.items():
        if key != "cs":
            drawn[name] = [(terminals[key], len(SIDES) if unit == "half" else 1.0)]
    names = [name for name in DRAWN_BY if drawn[name][0][0]]
    current = np.zeros((laplacian.shape[0], len(names)))
    for column, name in enumerate(names):
        for found, amperes in drawn[name]:
            for node in found:
                current[index[node], column] += amperes / len(found)
    volts = np.zeros_like(current)
    if laplacian.shape[0] > 1:
        volts[1:] = _solve(analysis, laplacian, list(range(1, laplacian.shape[0])), current[1:], "VSS source shift")

    def mean(key):
        return volts[[index[node] for node in terminals[key]]].mean(axis=0)

    rows = []
    for half in SIDES:
        sets = {"replica": "replica", "replica_bulk": "replica_bulk", "cs": ("cs", half), "cs_bulk": ("cs_bulk", half)}
        for reading, (first, second) in READINGS.items():
            rise = mean(sets[first]) - mean(sets[second])
            for column, name in enumerate(names):
                legs = analysis.legs.get((half, "cascode"), 0) if name == "vss:cs_source" else 0
                rows.append((half, name, reading, float(rise[column]), legs))
    return rows


# CELLS WITH ONE NET'S WIRING

def kept_wiring(path, keep=("VSS",)):
    """Text of the cells file with its wiring C lines dropped and its wiring R lines shorted, but
    those of the port nets in keep. A shorted net takes the name of its port, or of its root node,
    on every device terminal. The Rfloat lines stay, on the shorted names."""
    cells = read(path)
    analysis = analyse(cells)
    group = analysis.groups.find
    ports = port_groups(cells, analysis.groups)
    missing = [port for port in keep if port not in ports]
    if missing:
        raise BackAnnotationError(f"{cells.path}: no net of port {', '.join(missing)} to keep")
    kept = {ports[port] for port in keep}
    names = {root: port for port, root in ports.items()}

    def name(node):
        if node == GROUND or group(node) in kept:
            return node
        root = group(node)
        return names.get(root, root)

    lines = [f"* {cells.path.name} with the wiring of {', '.join(keep) or 'no net'} alone, "
             f"written by {COMMAND.split()[-1]}.kept_wiring"]
    for _, tokens in logical_lines(path):
        if not tokens or tokens[0].startswith("*") or tokens[0].lower() in (".subckt", ".ends", ".end"):
            lines.append(" ".join(tokens))
            continue
        card = tokens[0][0].lower()
        if card == "c":
            continue
        if card == "r":
            first, second = tokens[1:3]
            if GROUND in (first, second) or group(first) in kept:
                lines.append(" ".join([tokens[0], name(first), name(second), tokens[3]]))
            continue
        end = next((index for index, token in enumerate(tokens) if "=" in token), len(tokens))
        lines.append(" ".join([tokens[0], *map(name, tokens[1:end - 1]), *tokens[end - 1:]]))
    return "\n".join(lines) + "\n"


# TABLE

COLUMNS = ("quantity", "side", "net", "to_side", "to_net", "total", "legs", "per_leg", "unit")


def table(analysis):
    """Rows of the table. Per leg is the capacitance over the legs, or the resistance times the legs."""
    rows = []
    farads = capacitance(analysis)
    for (first, second), value in sorted(farads.items(), key=lambda item: (order(item[0][0]), order(item[0][1]))):
        legs = analysis.legs.get(first, 0)
        femto = value * 1e15
        rows.append(("capacitance", first[0], first[1], second[0], second[1], f"{femto:.4f}",
                     legs or "", f"{femto / legs:.4f}" if legs else "", "fF"))

    # Every pair that touches a class, each pair once
    totals = defaultdict(float)
    for (first, second), value in farads.items():
        totals[first] += value
        if second != first:
            totals[second] += value
    for label in sorted(totals, key=order):
        legs = analysis.legs.get(label, 0)
        femto = totals[label] * 1e15
        rows.append(("capacitance", label[0], label[1], "*", "all", f"{femto:.4f}",
                     legs or "", f"{femto / legs:.4f}" if legs else "", "fF"))

    shorted, shared = resistances(analysis)
    for quantity, found in (("resistance", shorted), ("resistance_shared", shared)):
        for half, start, end, ohms, legs in found:
            rows.append((quantity, half, start, half, end, f"{ohms:.4f}", legs or "",
                         f"{ohms * legs:.4f}" if legs else "", "ohm"))
    for half, drawn, reading, ohms, legs in shifts(analysis):
        rows.append(("shift", half, drawn, half, reading, f"{ohms:.4f}", legs or "",
                     f"{ohms * legs:.4f}" if legs else "", "ohm"))
    return rows


def write(path, rows, header):
    with open(path, "w", newline="") as handle:
        for line in header:
            handle.write(f"# {line}\n")
        writer = csv.writer(handle, lineterminator="\n")
        writer.writerow(COLUMNS)
        writer.writerows(rows)


def load(path):
    """Header lines and rows of a written table."""
    lines = Path(path).read_text().splitlines()
    header = [line[2:] for line in lines if line.startswith("# ")]
    body = [line for line in lines if not line.startswith("#")]
    return header, list(csv.DictReader(body))


def main(argv=None):
    parser = argparse.ArgumentParser(prog=COMMAND, description="Wiring parasitics of the extracted cells "
                                     "per net class and side.")
    parser.add_argument("--cells", required=True, help="extracted cells file written by the sign-off")
    parser.add_argument("--write", help="table to write; the table goes to the terminal without it")
    parser.add_argument("--run", help="commit of the sign-off run that wrote the cells file")
    parser.add_argument("--layout", help="commit whose layout that run drew, where it is older than the run")
    arguments = parser.parse_args(argv)
    if arguments.write and not arguments.run:
        parser.error("--write needs --run, the commit of the sign-off run")
    try:
        rows = table(analyse(read(arguments.cells)))
    except BackAnnotationError as error:
        print(f"backannotation: {error}", file=sys.stderr)
        return 1
    if arguments.write:
        layout = f" --layout {arguments.layout}" if arguments.layout else ""
        command = f"{COMMAND} --cells {arguments.cells} --run {arguments.run}{layout} --write {arguments.write}"
        header = [f"Generated by {command} from the sign-off run of commit {arguments.run}, do not edit."]
        if arguments.layout:
            header.append(f"The layout of that run is the layout of commit {arguments.layout}.")
        write(arguments.write, rows, header + [
            "Wiring C lines summed per pair of net classes, and wiring R between terminal sets, per side.",
            "per_leg is the capacitance over the legs, or the resistance times the legs.",
            "A shift row is the rise of one set of VSS terminals over another (to_net) per ampere drawn by the",
            "terminals of its net, in each half alike or at the one divider, against the VSS port node.",
        ])
    else:
        writer = csv.writer(sys.stdout, lineterminator="\n")
        writer.writerow(COLUMNS)
        writer.writerows(rows)
    return 0


if __name__ == "__main__":
    sys.exit(main())
