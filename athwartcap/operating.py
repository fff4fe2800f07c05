from dataclasses import dataclass

import numpy as np

from athwartcap import corners, passives, tables, wiring
from athwartcap import design as design_module

MODES = {"high": 0.0, "low": 1.0}       # LOWPWR as a fraction of vdd
GROUPS = ("cs_a", "cg_a", "cs_b", "cg_b", "replica", "step_switch", "switch")
STACK_GROUPS = ("replica_cg",)          # further groups of a stacked cascode bias
SMALL_SIGNAL = ("gm", "gmb", "gds", "cgs", "cgd", "cgb", "cdb", "csb", "cdd", "cdg")
SUBSTRATE = ("cjd", "cjs", "cbd", "cbs", "cbg", "cdb_channel")
NETWORK = tables.NETWORK
ITERATIONS = 40                         # 2 V over 2^40
SCAN_POINTS = 65
SCAN_ROUNDS = 6                         # 2 V over 64^6
IBIAS_MAX_V = 2.0                       # the replica alone draws milliamperes there
FINGER_TOLERANCE = 0.1                  # relative finger width a table may stand in for

SHIFT_ITERATIONS = 40
SHIFT_TOLERANCE_V = 1e-8
DIODE_ROUNDS = 8
DIODE_TOLERANCE_V = 1e-6

# The benches shunt every node to ground with rshunt = 1e12. The step source node in high mode
# is held by picoampere leakage, where that shunt moves it by 20 mV, so the solver carries it.
SHUNT_OHM = 1e12


class OperatingError(ValueError):
    pass


@dataclass(frozen=True)
class Group:
    """Devices of one group in one half, at one bias; small-signal values summed over them."""
    count: int
    width_um: float                     # all devices of the group together
    vgs: float
    vds: float
    vsb: float
    current: float
    gm: float
    gmb: float
    gds: float
    cgs: float
    cgd: float
    cgb: float
    cdb: float
    csb: float
    cdd: float
    cdg: float
    rg: float                           # the group's gates in parallel
    # Substrate network: junction and intrinsic bulk parts of the capacitances, and the
    # network's resistances with the group's devices in parallel. None where not read.
    cjd: float | None = None
    cjs: float | None = None
    cbd: float | None = None
    cbs: float | None = None
    cbg: float | None = None
    cdb_channel: float | None = None
    rbulk: float | None = None
    rwell: float | None = None
    rjuns: float | None = None
    rjund: float | None = None

    @property
    def density(self):
        """Current per um of width (A/um)."""
        return self.current / self.width_um


@dataclass(frozen=True)
class OperatingPoint:
    corner: str
    mode: str
    voltages: dict
    groups: dict
    idd: float                          # -i(vdd) of the supply bench
    lowpwr_current: float               # drawn from the LOWPWR source by the LPG divider

    @property
    def replica_ratio(self):
        """Leg current of one half over the replica current of that half."""
        legs = self.groups["cs_a"].current + self.groups["cs_b"].current
        return legs / self.groups["replica"].current


# DEVICES
class Blend:
    """Per-um values of a finger width between those of two tables, linear in the width."""

    def __init__(self, first, second, weight):
        self.first, self.second, self.weight = first, second, weight
        self.axes = first.axes if weight == 0 else tuple(
            axis if axis[-1] <= other[-1] else other for axis, other in zip(first.axes, second.axes))

    def __call__(self, quantity, vgs, vds, vsb):
        if self.weight == 0:
            return self.first(quantity, vgs, vds, vsb)
        return ((1 - self.weight) * self.first(quantity, vgs, vds, vsb)
                + self.weight * self.second(quantity, vgs, vds, vsb))


class BodyRaised:
    """Per-um values of a table swept near VSB = 0 only, carried to a higher VSB by a second
    table swept over VSB. The second table gives the gate voltage at VSB = 0 that draws its own
    current at VSB (the threshold shift), at which the first table's current, gm and gds are read.
    gmb is the second table's, scaled as the current, and the capacitances take the second
    table's change from VSB = 0."""
    SHIFTED = ("id", "gm", "gds")

    def __init__(self, near, body):
        self.near, self.body = near, body
        self.axes = (near.axes[0], near.axes[1], body.axes[2])

    def unshifted(self, vgs, vds, vsb):
        """Gate voltage at VSB = 0 of the second table's current at vgs, vds and vsb; zero where
        that current lies below the table's VGS = 0."""
        vgs, vds, vsb = (np.asarray(value, dtype=float) for value in np.broadcast_arrays(vgs, vds, vsb))
        target = self.body("id", vgs, vds, vsb)
        zero = np.zeros_like(vgs)
        low, high = zero.copy(), vgs.copy()
        for _ in range(ITERATIONS):
            middle = 0.5 * (low + high)
            above = self.body("id", middle, vds, zero) > target
            high = np.where(above, middle, high)
            low = np.where(above, low, middle)
        return np.where(self.body("id", zero, vds, zero) >= target, zero, 0.5 * (low + high))

    def diode_gate(self, current, vsb, label):
        """VGS of a diode (VDS = VGS) that carries current per um at vsb. The VDS of the first
        table's read follows the gate from the second round, and eight rounds settle it to
        microvolts."""
        gate = IBIAS_MAX_V / 2
        for _ in range(DIODE_ROUNDS):
            unshifted = float(bisect(lambda value: self.near("id", value, gate, 0.0) - current, 0.0, IBIAS_MAX_V,
                                     label))
            previous, gate = gate, float(bisect(lambda value: self.body("id", value, value, vsb)
                                                - self.body("id", unshifted, value, 0.0), unshifted, IBIAS_MAX_V,
                                                label))
        if abs(gate - previous) > DIODE_TOLERANCE_V:
            raise OperatingError(f"{label}: the gate moves {abs(gate - previous) * 1e6:.3g} uV in round {DIODE_ROUNDS}")
        return gate

    def __call__(self, quantity, vgs, vds, vsb):
        zero = 0.0 * np.asarray(vsb, dtype=float)
        if quantity in self.SHIFTED + ("gmb",):
            gate = self.unshifted(vgs, vds, vsb)
            if quantity in self.SHIFTED:
                return self.near(quantity, gate, vds, zero)
            scale = self.near("id", gate, vds, zero) / np.maximum(self.body("id", gate, vds, zero), 1e-30)
            return self.body("gmb", vgs, vds, vsb) * scale
        return self.near(quantity, vgs, vds, zero) + self.body(quantity, vgs, vds, vsb) - self.body(quantity, vgs, vds, zero)


class Part:
    """A device family read from one table, with its width and finger count."""

    def __init__(self, table, width_um, fingers, rg_ohm, network_ohm):
        self.table = table
        self.width_um = width_um
        self.fingers = fingers
        self.rg_ohm = rg_ohm
        self.network_ohm = network_ohm

    def current(self, vgs, vds, vsb):
        return self.table("id", vgs, vds, vsb) * self.width_um

    def group(self, count, vgs, vds, vsb):
        values = {name: float(self.table(name, vgs, vds, vsb)) * self.width_um * count
                  for name in SMALL_SIGNAL + SUBSTRATE}
        values.update({name: self.network_ohm[name] / count for name in NETWORK})
        return Group(count=count, width_um=self.width_um * count, vgs=float(vgs), vds=float(vds),
                     vsb=float(vsb), current=float(self.current(vgs, vds, vsb)) * count,
                     rg=self.rg_ohm / count, **values)


def combine(first, second):
    """Two groups on the same nodes: values add, gates in parallel."""
    values = {name: getattr(first, name) + getattr(second, name) for name in SMALL_SIGNAL + ("current",)}
    for name in SUBSTRATE:
        parts = (getattr(first, name), getattr(second, name))
        values[name] = None if None in parts else sum(parts)
    for name in NETWORK:
        parts = (getattr(first, name), getattr(second, name))
        values[name] = None if None in parts else 1 / (1 / parts[0] + 1 / parts[1])
    return Group(count=first.count + second.count, width_um=first.width_um + second.width_um,
                 vgs=first.vgs, vds=first.vds, vsb=first.vsb,
                 rg=1 / (1 / first.rg + 1 / second.rg), **values)


FORMS = ("schematic", "extracted")


def parts(design, book, form="schematic"):
    """Device families of a design. In the extracted form each leg is its fingers as separate
    one-finger devices with pre_layout = 0, as Magic writes them, read from the finger table, so
    the leg carries the gate, bulk and well resistances of its fingers in parallel."""
    if form not in FORMS:
        raise OperatingError(f"device form {form!r} is not one of {', '.join(FORMS)}")
    mos = design["transistor"]
    leg = book.device("leg")
    step = book.device("step")
    switch = book.device("switch")
    finger = mos["finger_um"]
    leg_finger = leg.width_um / leg.fingers

    def close(label, drawn, swept):
        if abs(drawn / swept - 1) > FINGER_TOLERANCE:
            raise OperatingError(f"{label} of {drawn:g} um is too far from the table's {swept:g} um")

    if abs(mos["l_um"] - leg.length_um) > 1e-9:
        raise OperatingError(f"the tables are swept at L = {leg.length_um:g} um, the design draws {mos['l_um']:g} um")
    close("leg finger width", finger, leg_finger)
    data = book.data

    wide = book.device("replica")
    wide_finger = wide.width_um / wide.fingers

    def leg_part(fingers, finger_width, raised=False):
        close("finger width", finger_width, leg_finger)
        weight = (finger_width - leg_finger) / (wide_finger - leg_finger)
        device = float(data["leg_rg_device"])
        per_finger = ((1 - weight) * float(data["leg_rg_finger"])
                      + weight * (wide.rg_ohm - device) * wide.fingers)
        rg = device + per_finger / fingers
        network = {name: tables.network_resistance(data, name, fingers, finger_width, leg.length_um)
                   for name in tables.NETWORK}
        table = Blend(leg, wide, weight)
        if raised and weight != 0:
            table = BodyRaised(table, leg)
        return Part(table, finger_width * fingers, fingers, rg, network)

    def finger_part(fingers):
        single = book.device("finger")
        close("leg finger width", finger, single.width_um)
        network = {name: single.network_ohm[name] / fingers for name in tables.NETWORK}
        return Part(single, finger * fingers, fingers, single.rg_ohm / fingers, network)

    replica = design["replica"]
    settings = replica["step"]
    legs = design["legs"]

    # The half circuit takes one part for both devices of a leg.
    if legs.get("cg_fingers", legs["fingers"]) != legs["fingers"]:
        raise OperatingError(f"the model draws CG legs as wide as CS legs, and this design has "
                             f"{legs['cg_fingers']} CG fingers to {legs['fingers']} CS fingers")
    result = {
        "leg": leg_part(legs["fingers"], finger) if form == "schematic" else finger_part(legs["fingers"]),
        "replica": leg_part(replica["fingers"], replica.get("finger_um", finger)),
        "step_switch": leg_part(settings["switch_fingers"], finger) if settings["fingers"] else None,
        "step": None,
        "replica_cg": None,
    }
    # The replica table is swept to VSB = 0.1 V, and the CG replica sits on the CS replica's
    # drain, so its body effect is read from the leg table.
    if design_module.cascode_bias(design) == "stack":
        result["replica_cg"] = leg_part(replica["fingers"], replica.get("finger_um", finger), raised=True)
    if settings["fingers"]:
        close("step finger width", settings["finger_um"], step.width_um / step.fingers)
        finger_um = settings["finger_um"]
        network = {name: tables.network_resistance(data, name, settings["fingers"], finger_um, step.length_um)
                   for name in tables.NETWORK}
        result["step"] = Part(step, finger_um * settings["fingers"], settings["fingers"], step.rg_ohm, network)
    drawn = design["group_b_switch"]
    if abs(drawn["w_um"] - switch.width_um) > 1e-9 or abs(drawn["l_um"] - switch.length_um) > 1e-9:
        raise OperatingError(f"the switch table is swept at w = {switch.width_um:g} um, l = {switch.length_um:g} um, "
                             f"the design draws w = {drawn['w_um']:g} um, l = {drawn['l_um']:g} um")
    result["switch"] = Part(switch, switch.width_um, 1, switch.rg_ohm, switch.network_ohm)
    return result


# SOLVER
def bisect(function, low, high, label):
    """Roots of an elementwise function that rises from low to high (arrays or scalars)."""
    low, high = np.broadcast_arrays(np.asarray(low, dtype=float), np.asarray(high, dtype=float))
    low, high = low.copy(), high.copy()
    at_low, at_high = function(low), function(high)
    failed = (at_low > 0) | (at_high < 0)
    if np.any(failed):
        index = np.flatnonzero(np.ravel(failed))[0]
        raise OperatingError(f"{label}: no solution between {np.ravel(low)[index]:.4g} and "
                             f"{np.ravel(high)[index]:.4g} V (balance {np.ravel(at_low)[index]:.3g} and "
                             f"{np.ravel(at_high)[index]:.3g} A)")
    for _ in range(ITERATIONS):
        middle = 0.5 * (low + high)
        above = function(middle) > 0
        high = np.where(above, middle, high)
        low = np.where(above, low, middle)
    return 0.5 * (low + high)


def refine(function, low, high, label):
    """Root of a rising function, by successive scans of SCAN_POINTS, for a costly function of arrays."""
    for _ in range(SCAN_ROUNDS):
        trial = np.linspace(low, high, SCAN_POINTS)
        balance = function(trial)
        if balance[0] > 0 or balance[-1] < 0:
            raise OperatingError(f"{label}: no solution between {low:.4g} and {high:.4g} V "
                                 f"(balance {balance[0]:.3g} and {balance[-1]:.3g} A)")
        index = min(int(np.searchsorted(balance > 0, True)), SCAN_POINTS - 1)
        low, high = trial[max(index - 1, 0)], trial[index]
    return 0.5 * (low + high)


def step_source(device, switch, ibias, lpg):
    """Node S between the step device and its switch."""
    def balance(source):
        return (switch.current(lpg, source, 0.0) + source / SHUNT_OHM
                - device.current(ibias - source, ibias - source, source))

    return bisect(balance, 0.0, np.minimum(ibias, device.table.axes[2][-1]), "step source node")


def gate_b(switch, r_bb, ibias, lpg):
    """Node GB, fed from IBIAS through R_BB and pulled down by its switch."""
    return bisect(lambda node: switch.current(lpg, node, 0.0) + node / SHUNT_OHM - (ibias - node) / r_bb,
                  0.0, ibias, "node GB")


def cascode(leg, gate, vca, vdd, bulk=0.0):
    """Node X of a leg, where the CS drain current meets the CG current; bulk is the CS source
    over the bulk."""
    top = min(vca, float(leg.table.axes[2][-1]) - bulk)
    return bisect(lambda node: leg.current(gate, node, bulk) + node / SHUNT_OHM
                  - leg.current(vca - node, vdd - node, node + bulk), 0.0, top, "cascode node")


# SOURCE SHIFT
# The table's shift rows give three readings on the VSS wiring per ampere drawn into it: the
# replica's source over the legs' sources, and the replica's and the legs' sources over their own
# bulks. The legs, the replica, the step switch and the group B switch are read per ampere in each
# half, the VCA and LOWPWR dividers per ampere of the divider. A stacked cascode bias has no VCA
# divider.
SHIFT_DRAWN = {"legs": "vss:cs_source", "replica": "vss:replica_source", "step": "vss:step_switch_source",
               "switch": "vss:switch_source", "divider": "vss:vca_divider", "lowpwr": "vss:lowpwr_divider"}
SHIFT_READINGS = {"gate": "vss:replica_over_cs", "replica_bulk": "vss:replica_over_bulk",
                  "cs_bulk": "vss:cs_over_bulk"}


def source_shift_ohm(design, path=None):
    """Ohms of each reading per ampere drawn by each set, the mean of both sides, as
    {reading: {drawn: ohm}}. The legs' figure is the table's per leg over the
    design's legs, so a reading per ampere of one leg's current stays as read. Without a path
    the table of the design's cascode bias is read."""
    try:
        cells = wiring.read(wiring.shift_table(design) if path is None else path)
    except wiring.WiringError as error:
        raise OperatingError(str(error)) from None
    legs = design["legs"]["group_a"] + design["legs"]["group_b"]
    result = {}
    for reading, to_net in SHIFT_READINGS.items():
        result[reading] = {}
        for name, drawn in SHIFT_DRAWN.items():
            found = [cells.get(("shift", side, drawn, side, to_net)) for side in wiring.SIDES]
            if None in found:
                if name == "step" and not design["replica"]["step"]["fingers"]:
                    result[reading][name] = 0.0
                    continue
                # A stack layout draws no VCA divider, and its current is zero in any case.
                if name == "divider" and design_module.cascode_bias(design) == "stack" and found == [None, None]:
                    result[reading][name] = 0.0
                    continue
                raise OperatingError(f"the back-annotation table has no shift row {drawn} to {to_net} on both sides")
            field = "per_leg" if name == "legs" else "total"
            values = [float(row[field]) for row in found]
            result[reading][name] = sum(values) / len(values) / (legs if name == "legs" else 1)
    return result


# The tables start at VSB = 0. A source a fraction of a millivolt below its bulk is read there,
# which moves the current far less than the model's own error; further below, the solve fails.
BULK_FLOOR_V = 1e-3


def reading_value(name, value):
    """A reading of the source shift as the solver takes it: the gate reading as it is, a
    source-over-bulk reading no lower than zero."""
    if name == "gate":
        return value
    if value < -BULK_FLOOR_V:
        raise OperatingError(f"the source shift puts a source {-value * 1e3:.3g} mV below its bulk ({name}), "
                             f"under the tables' VSB of zero")
    return max(value, 0.0)


def settle(following, start):
    """Fixed point of a map from the readings to the readings, limited by count."""
    rise = dict(start)
    for _ in range(SHIFT_ITERATIONS):
        after = following(rise)
        if max(abs(after[name] - rise[name]) for name in rise) < SHIFT_TOLERANCE_V:
            return after
        rise = after
    raise OperatingError(f"the source shift does not settle in {SHIFT_ITERATIONS} steps ("
                         + ", ".join(f"{name} {rise[name] * 1e3:.4g} then {after[name] * 1e3:.4g} mV"
                                     for name in rise) + ")")


def replica_gate(replica, current, bulk):
    """Gate of the diode-connected replica against its source at its current and source-bulk voltage."""
    return float(bisect(lambda gate: replica.current(gate, gate, bulk) - current, 0.0, IBIAS_MAX_V, "replica gate"))


def solve(design, corner, mode, folder=tables.FOLDER, form="schematic", wired=False):
    """Operating point of the block in the supply bench, from the tables alone. wired, in the
    extracted form only, takes the source shift of the back-annotation table's VSS wiring into the
    legs' gate and source-bulk voltages and the replicas' source-bulk voltages."""
    if mode not in MODES:
        raise OperatingError(f"mode {mode!r} is neither high nor low")
    if wired and form != "extracted":
        raise OperatingError("the VSS source shift belongs to the extracted form")
    corner = corner if isinstance(corner, corners.Corner) else corners.find(corner)
    circuit = design_module.cascode_bias(design)
    resistors = design["resistors"]
    if circuit not in design_module.CIRCUITS:
        raise OperatingError(f"cascode bias {circuit} is not one of {', '.join(design_module.CIRCUITS)}")
    missing = [key for key in design_module.CIRCUITS[circuit] if key not in resistors]
    if missing:
        raise OperatingError(f"the {circuit} cascode bias needs resistors {', '.join(missing)}")
    book = tables.load(corner, folder)
    devices = parts(design, book, form)
    vdd = corner.vdd
    lowpwr = MODES[mode] * vdd

    # DIVIDERS
    # The stack's r_vca carries no DC current, so VCA is the IBIAS node.
    if circuit == "divider":
        vca, divider_current = passives.divider(resistors["r_top"], resistors["r_bot"], vdd, corner, folder)
    else:
        vca, divider_current = None, 0.0
    lpg, lowpwr_current = passives.divider(resistors["r_lowpwr_top"], resistors["r_lowpwr_bot"], lowpwr,
                                           corner, folder)
    r_bb = passives.resistance(resistors["r_bb"]["w_um"], resistors["r_bb"]["l_um"], corner, folder)

    # MIRROR NODE
    # IBIAS itself in the divider, the CS replica's drain below the CG replica in the stack.
    bias = design["bias_current_ua"] * 1e-6
    step, step_switch, switch = devices["step"], devices["step_switch"], devices["switch"]

    def drawn(mirror):
        half = devices["replica"].current(mirror, mirror, 0.0)
        if step is not None:
            source = step_source(step, step_switch, mirror, lpg)
            half = half + step.current(mirror - source, mirror - source, source)
        node = gate_b(switch, r_bb, mirror, lpg)
        return 2 * (half + (mirror - node) / r_bb)

    mirror = float(refine(lambda node: drawn(node) - bias, 0.0, IBIAS_MAX_V, "IBIAS node"
                          if circuit == "divider" else "MIRROR node"))
    source = float(step_source(step, step_switch, mirror, lpg)) if step is not None else 0.0
    node_b = float(gate_b(switch, r_bb, mirror, lpg))

    # STACKED CG REPLICA
    # Each half's CG replica carries half the reference current, since nothing else draws
    # from IBIAS; its source-bulk voltage is the CS replica's gate over the bulk.
    stacked = devices["replica_cg"]

    def cg_replica_gate(gate, bulk):
        if isinstance(stacked.table, BodyRaised):
            return stacked.table.diode_gate(bias / 2 / stacked.width_um, gate + bulk, "CG replica gate")
        return float(bisect(lambda vgs: stacked.current(vgs, vgs, gate + bulk) - bias / 2, 0.0, IBIAS_MAX_V,
                            "CG replica gate"))

    if stacked is not None:
        vca = mirror + cg_replica_gate(mirror, 0.0)
    ibias = mirror if circuit == "divider" else vca

    # SOURCE SHIFT
    # The mirror node's currents are held as solved with every source on the port. The replica's
    # gate then rises by its body effect, and the legs' gates by that and the source shift. In
    # the stack VCA rides on the replica's gate.
    leg = devices["leg"]
    count_a, count_b = design["legs"]["group_a"], design["legs"]["group_b"]
    rise = dict.fromkeys(SHIFT_READINGS, 0.0)
    replica_current = float(devices["replica"].current(mirror, mirror, 0.0))

    def lifted(rise):
        replica_bias = replica_gate(devices["replica"], replica_current, rise["replica_bulk"])
        lift = replica_bias - mirror + rise["gate"]
        if stacked is None:
            return lift, vca
        return lift, mirror + lift + cg_replica_gate(replica_bias, rise["replica_bulk"])

    if wired:
        ohm = source_shift_ohm(design)
        others = {"replica": replica_current,
                  "step": float(step.current(mirror - source, mirror - source, source)) if step is not None else 0.0,
                  "switch": float(switch.current(lpg, node_b, 0.0)), "divider": float(divider_current),
                  "lowpwr": float(lowpwr_current)}

        # Both groups' cascode nodes in one bisection
        gates, counts = np.array([mirror, node_b]), np.array([count_a, count_b])

        def following(rise):
            lift, gate_cg = lifted(rise)
            bulk = rise["cs_bulk"]
            legs = counts @ leg.current(gates + lift, cascode(leg, gates + lift, gate_cg, vdd, bulk), bulk)
            drawn = {"legs": float(legs), **others}
            return {reading: reading_value(reading, sum(ohm[reading][name] * drawn[name] for name in drawn))
                    for reading in rise}
        rise = settle(following, rise)
        replica_bias = replica_gate(devices["replica"], replica_current, rise["replica_bulk"])
        lift, vca = lifted(rise)
    else:
        replica_bias, lift = mirror, 0.0
    bulk = rise["cs_bulk"]

    # LEGS
    x_a = float(cascode(leg, mirror + lift, vca, vdd, bulk))
    x_b = float(cascode(leg, node_b + lift, vca, vdd, bulk))
    groups = {
        "cs_a": leg.group(count_a, mirror + lift, x_a, bulk),
        "cg_a": leg.group(count_a, vca - x_a, vdd - x_a, x_a + bulk),
        "cs_b": leg.group(count_b, node_b + lift, x_b, bulk),
        "cg_b": leg.group(count_b, vca - x_b, vdd - x_b, x_b + bulk),
        "switch": switch.group(1, lpg, node_b, 0.0),
    }
    # The step device joins the replica group only while its switch is on; in high mode its
    # picoampere current and 2 fF are left out.
    replica = devices["replica"].group(1, replica_bias, replica_bias, rise["replica_bulk"])
    if step is not None:
        if mode == "low":
            replica = combine(replica, step.group(1, mirror - source, mirror - source, source))
        groups["step_switch"] = step_switch.group(1, lpg, source, 0.0)
    groups["replica"] = replica
    if stacked is not None:
        vgs = vca - mirror - lift
        groups["replica_cg"] = stacked.group(1, vgs, vgs, replica_bias + rise["replica_bulk"])

    voltages = {"vdd": vdd, "lowpwr": lowpwr, "ibias": ibias, "mirror": mirror, "gate": mirror, "gate_b": node_b,
                "cascode_a": x_a, "cascode_b": x_b, "vca": vca, "lpg": lpg, "step_source": source,
                "out": vdd, "source_shift": rise["gate"], "replica_bulk": rise["replica_bulk"],
                "cs_bulk": bulk, "replica_gate": replica_bias}
    idd = 2 * (groups["cg_a"].current + groups["cg_b"].current) + bias + divider_current
    return OperatingPoint(corner=corner.name, mode=mode, voltages=voltages, groups=groups, idd=float(idd),
                          lowpwr_current=float(lowpwr_current))


def idd_ratio(design, corner, folder=tables.FOLDER, form="schematic", wired=False):
    """Supply current of low mode over that of high mode."""
    return (solve(design, corner, "low", folder, form, wired).idd
            / solve(design, corner, "high", folder, form, wired).idd)
