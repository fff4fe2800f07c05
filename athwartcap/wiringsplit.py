import argparse
import collections
import inspect
import json
import os
import re
import sys
from pathlib import Path

import klayout.db as db

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "layout"))

import cascode_driver  # noqa: E402
import cells  # noqa: E402
from athwartcap import design as design_module  # noqa: E402
from athwartcap import drawn, wiring  # noqa: E402

COMMAND = "$PYTHON_EXE -m athwartcap.wiringsplit"
HALO_UM = 8.0                           # Magic's sidehalo in the kit's extract section
FRINGE_BAND_UM = 0.5
# A top plate's edge takes 18.0 aF/um to the rim of its own bottom plate. Magic puts 4.084 fF
# between the plates of a lone 57 um cap_cmim, whose top plate is 56.6 um a side.
RIM_FRINGE = 4.08394e3 / (4 * 56.6)
LEGS_Y = (cascode_driver.CS_Y - 4.0, cascode_driver.CS_Y + cascode_driver.CG_STEP + 4.0)


class SplitError(RuntimeError):
    pass


# THE DRAWN LAYOUT
# Every box the generator paints in the top cell is kept with the method that painted it.
METHODS = ("neutralisation", "bias_resistor", "gate_straps", "bus", "channel", "risers", "ports", "mos_pins",
           "resistor_pins", "capacitor_pins", "legs", "row", "build")


def draw(design, devices):
    record = []
    original = cells.box

    def box(cell, name, left, bottom, right, top):
        result = original(cell, name, left, bottom, right, top)
        if cell.name == design["cell"]:
            chain, frame = [], inspect.currentframe().f_back
            for _ in range(8):
                if frame is None:
                    break
                if frame.f_code.co_name in METHODS:
                    chain.append(frame.f_code.co_name)
                frame = frame.f_back
            record.append((name, result, chain))
        return result

    columns = {}
    risers = cascode_driver.Driver.risers

    def kept_risers(self):
        found, x = risers(self)
        columns.update(found)
        return found, x

    cells.box, cascode_driver.box = box, box
    cascode_driver.Driver.risers = kept_risers
    try:
        driver = cascode_driver.Driver(design, str(devices))
        driver.build()
    finally:
        cells.box, cascode_driver.box = original, original
        cascode_driver.Driver.risers = risers
    return driver, record, columns


# NETS
LAYERS = ("diffusion", "poly", "m1", "m2", "m3", "m4", "m5", "tm1")
GDS = {"activ": (1, 0), "poly": (5, 0), "cont": (6, 0), "m1": (8, 0), "v1": (19, 0), "m2": (10, 0), "v2": (29, 0),
       "m3": (30, 0), "v3": (49, 0), "m4": (50, 0), "v4": (66, 0), "m5": (67, 0), "tv1": (125, 0), "tm1": (126, 0),
       "mim": (36, 0)}
STACK = ("m1", "v1", "m2", "v2", "m3", "v3", "m4", "v4", "m5", "tv1", "tm1")


class Nets:
    """The layout's nets by klayout's connectivity, each with its merged shapes per layer."""

    def __init__(self, driver):
        layout, top = driver.layout, driver.top
        self.dbu = layout.dbu
        self.l2n = db.LayoutToNetlist(db.RecursiveShapeIterator(layout, top, []))
        regions = {name: self.l2n.make_layer(layout.layer(*GDS[name]), name) for name in GDS if name != "mim"}
        diffusion = regions["activ"] - regions["poly"]
        self.l2n.register(diffusion, "diffusion")
        regions["diffusion"] = diffusion
        for name in ("poly", "diffusion", "cont") + STACK:
            self.l2n.connect(regions[name])
        self.l2n.connect(regions["poly"], regions["cont"])
        self.l2n.connect(diffusion, regions["cont"])
        self.l2n.connect(regions["cont"], regions["m1"])
        for lower, upper in zip(STACK, STACK[1:]):
            self.l2n.connect(regions[lower], regions[upper])
        self.l2n.extract_netlist()
        self.regions = regions
        circuit = self.l2n.netlist().circuit_by_name(top.name)
        self.shapes = {layer: {} for layer in LAYERS}
        for layer in LAYERS:
            for net in circuit.each_net():
                found = self.l2n.shapes_of_net(net, regions[layer], True)
                if not found.is_empty():
                    self.shapes[layer][net.cluster_id] = found.merged()
        self.union = {layer: db.Region() for layer in LAYERS}
        for layer in LAYERS:
            for region in self.shapes[layer].values():
                self.union[layer] += region
            self.union[layer].merge()
        self.mim = db.Region(top.begin_shapes_rec(layout.layer(*GDS["mim"]))).merged()
        self.active = db.Region(top.begin_shapes_rec(layout.layer(*GDS["activ"]))).merged()
        self.names = {}
        self.name_nets(driver, layout, top)

    def probe(self, layer, x, y):
        net = self.l2n.probe_net(self.regions[layer], db.DPoint(x, y))
        return None if net is None else net.cluster_id

    def name(self, cluster, text):
        if cluster is None:
            raise SplitError(f"no net found for {text}")
        if self.names.get(cluster, text) != text:
            raise SplitError(f"net of {text} is also {self.names[cluster]}")
        self.names[cluster] = text

    def name_nets(self, driver, layout, top):
        """Gates, plates and inputs by their capacitors, cascode nodes by their strap, ports by their label."""
        shared = ("VCA", "VSS")
        for half in driver.halves:
            sign = half.sign
            for name, _, plate, tab in driver.plates[half.name]:
                top_net, bottom_net = (cascode_driver.generic(net, half.name) for net in driver.by_name[name].nets)
                self.name(self.probe("m5", plate.center().x, sign * plate.center().y),
                          bottom_net + ("" if bottom_net in shared else half.name))
                self.name(self.probe("tm1", tab.center().x, sign * (tab.top - 0.2)),
                          top_net + ("" if top_net in shared else half.name))
            for device, x, y in driver.placement:
                if re.fullmatch(rf"XMCS{half.name}\d+", device):
                    self.name(self.probe("m3", x, sign * (cascode_driver.CS_Y + cascode_driver.CG_STEP / 2)),
                              f"X{half.name}{device[5:]}")
        for layer, (number, _) in (("m3", GDS["m3"]), ("m4", GDS["m4"]), ("m5", GDS["m5"])):
            for shape in top.shapes(layout.layer(number, 2)).each():
                if shape.is_text():
                    text = shape.text
                    self.name(self.probe(layer, text.x * self.dbu, text.y * self.dbu), text.string)

    def cluster(self, name):
        found = [cluster for cluster, text in self.names.items() if text == name]
        if len(found) != 1:
            raise SplitError(f"net {name} found {len(found)} times")
        return found[0]

    def kind(self, cluster):
        """Net class as the back-annotation table names it, with the side after a colon."""
        name = self.names.get(cluster)
        if name in ("VSS", "VDD", "VCA"):
            return name.lower()
        match = re.fullmatch(r"(GB|G|X|OUT|IN)([PN])\d*", name or "")
        if not match:
            return "other"
        return {"GB": "gate_b", "G": "gate", "X": "cascode", "OUT": "output", "IN": "input"}[match[1]] + ":" + match[2]


# ESTIMATE
# Each component's capacitance comes from Magic's coefficients. Its area couples to the nearest
# conductor below, else the substrate, and to the nearest above. Its outline fringes onto what lies
# within 0.5 um outside it below, else the substrate, and onto what lies above. Its sidewall couples
# to facing shapes of other nets on its layer within the halo, with no search for a third shape
# between them.

def um(value):
    return int(round(value / 0.001))


class Estimator:
    def __init__(self, nets, magic):
        self.nets, self.magic = nets, magic

    def area(self, region):
        return region.area() * self.nets.dbu ** 2

    def estimate(self, region, layer, own, component=""):
        """aF of one component on one layer by mechanism (area, fringe, side) and by the other
        net's cluster id, or 'substrate'. A top plate lies inside its MIM and over its own bottom
        plate, so it is taken as Magic takes a lone one: its edges to the substrate."""
        nets, magic = self.nets, self.magic
        result = {mechanism: collections.defaultdict(float) for mechanism in ("area", "fringe", "side")}
        if region.is_empty() or layer == "diffusion":
            return result
        if component.startswith("top:"):
            perimeter = region.perimeter() * nets.dbu
            result["fringe"]["substrate"] = perimeter * magic["perimeter"][layer]
            under = [(self.area(region & shapes), cluster) for cluster, shapes in nets.shapes["m5"].items()
                     if cluster != own and shapes.bbox().overlaps(region.bbox())]
            if under:
                result["fringe"][max(under)[1]] += perimeter * RIM_FRINGE
            return result
        index = LAYERS.index(layer)

        # AREA
        down = region.dup()
        if layer == "tm1":
            down -= nets.mim
        if layer == "poly":
            down -= nets.active
        for lower in reversed(LAYERS[:index]):
            self.reach(down, lower, own, magic["overlap"].get((layer, lower), 0.0), result["area"])
            down -= nets.union[lower]
        result["area"]["substrate"] += self.area(down) * magic["area"][layer]
        up = region.dup()
        if layer == "m5":
            up -= nets.mim
        for upper in LAYERS[index + 1:]:
            self.reach(up, upper, own, magic["overlap"].get((upper, layer), 0.0), result["area"])
            up -= nets.union[upper]

        # FRINGE
        outline = region.edges() & nets.shapes[layer][own].edges()
        if layer == "poly":
            outline = outline.outside_part(nets.active)
        if not outline.is_empty():
            band = outline.extended_out(um(FRINGE_BAND_UM)) - nets.shapes[layer][own]
            below = band.dup()
            for lower in reversed(LAYERS[:index]):
                self.reach(below, lower, own, magic["side_overlap"].get((layer, lower), 0.0) / FRINGE_BAND_UM,
                           result["fringe"])
                below -= nets.union[lower]
            result["fringe"]["substrate"] += self.area(below) / FRINGE_BAND_UM * magic["perimeter"][layer]
            above = band.dup()
            for upper in LAYERS[index + 1:]:
                self.reach(above, upper, own, magic["side_overlap"].get((layer, upper), 0.0) / FRINGE_BAND_UM,
                           result["fringe"])
                above -= nets.union[upper]

        # SIDEWALL
        coefficient, offset = magic["sidewall"][layer]
        near = region.bbox().enlarged(um(HALO_UM), um(HALO_UM))
        for cluster, shapes in nets.shapes[layer].items():
            if cluster == own or not shapes.bbox().overlaps(near):
                continue
            for pair in region.separation_check(shapes, um(HALO_UM), False, db.Metrics.Projection).each():
                distance = pair.distance() * nets.dbu
                result["side"][cluster] += pair.first.length() * nets.dbu * coefficient / max(distance + offset, 0.05)
        return result

    def reach(self, region, layer, own, coefficient, into):
        """coefficient times the area of region over each other net's shapes on layer."""
        hit = region & self.nets.union[layer]
        if hit.is_empty():
            return
        for cluster, shapes in self.nets.shapes[layer].items():
            if cluster != own:
                into[cluster] += self.area(hit & shapes) * coefficient


# COMPONENTS
# The method that painted a box names its component. Device cells are split into the legs'
# devices and the small row's, and the capacitor cells give the plates.

def component_of(layer, box, chain):
    method = chain[0] if chain else "other"
    if method == "gate_straps":
        if layer == "m2" and box.width() > drawn.TOWER_WIDTH + 0.5:
            return "bus"
        in_bus = any(abs(abs(box.center().y) - (low + high) / 2) < 1.1 for low, high in drawn.BUSES.values())
        if (layer == "m5" and box.height() > 6.0) or in_bus:
            return "towers"
        return "jumper"
    if method == "risers":
        return "tracks" if layer in ("m2", "m4") and box.width() > box.height() else "columns"
    if method == "channel":
        return "leg_pins" if max(abs(box.bottom), abs(box.top)) < LEGS_Y[1] + 15.0 else "pins"
    if method == "mos_pins" and "legs" in chain:
        return "leg_pins"
    if method == "legs":
        return "bars" if layer == "m1" else "strap"
    return method


ORDER = ("towers", "bus", "bars", "strap", "leg_pins", "tracks", "columns", "jumper", "pins", "capacitor_pins",
         "neutralisation", "resistor_pins", "bias_resistor", "mos_pins", "row", "build", "ports", "other")


def plate_boxes(driver):
    """Metal5 plate of every capacitor of the caps' row, by its key in the design's capacitors."""
    keys = {"XCIN": "c_in", "XCAC": "c_ac", "XCF": "c_f", "XCBYP": "c_byp"}
    result = []
    for half in driver.halves:
        for name, _, plate, _ in driver.plates[half.name]:
            box = half.area(plate.left, plate.bottom, plate.right, plate.top)
            result.append((keys[name[:-1]], db.Box(um(box.left), um(box.bottom), um(box.right), um(box.top))))
    return result


def components(nets, record, cluster, plates):
    painted = collections.defaultdict(lambda: collections.defaultdict(db.Region))
    for layer, box, chain in record:
        if layer not in LAYERS or nets.probe(layer, box.center().x, box.center().y) != cluster:
            continue
        painted[component_of(layer, box, chain)][layer].insert(db.Box(um(box.left), um(box.bottom), um(box.right),
                                                                      um(box.top)))
    legs = db.Region(db.Box(um(-10), um(LEGS_Y[0]), um(1000), um(LEGS_Y[1])))
    legs += db.Region(db.Box(um(-10), um(-LEGS_Y[1]), um(1000), um(-LEGS_Y[0])))
    result = []
    for layer in LAYERS:
        net = nets.shapes[layer].get(cluster)
        if net is None:
            continue
        taken = db.Region()
        for name in ORDER:
            if name in painted and not painted[name][layer].is_empty():
                piece = (painted[name][layer].merged() & net) - taken
                taken += piece
                result.append((name, layer, piece))
        rest = net - taken
        if layer in ("m5", "tm1"):
            for key, box in plates:
                piece = rest & db.Region(box)
                rest -= piece
                result.append((f"{'top' if layer == 'tm1' else 'plate'}:{key}", layer, piece))
            result.append((f"{'top' if layer == 'tm1' else 'plate'}:c_n", layer, rest))
        else:
            result.append(("device", layer, rest & legs))
            result.append(("small_device", layer, rest - legs))
    return [(name, layer, region) for name, layer, region in result if not region.is_empty()]


# PARTS
# The nets each part sums, what it reaches (substrate counts as vss), and how each component of
# the first layout maps onto a drawn quantity of athwartcap.drawn. None leaves a component to
# the part's absolute terms (plates and gate tracks, valued from the coefficients in the rule).
VSS = ("vss", "other")
NETS = {"gate": "G", "gate_b": "GB", "cascode_a": "X", "cascode_b": "X", "drain": "OUT", "in": "IN", "vca": "VCA"}
REACH = {
    "gate_vss": ("gate", VSS), "cs_gate_vss": ("gate", VSS), "gate_vca": ("gate", ("vca",)),
    "gate_gate_b": ("gate", ("gate_b",)), "gate_drain": ("gate", ("output",)), "gate_in": ("gate", ("input",)),
    "gate_cascode": ("gate", ("cascode",)), "gate_b_vss": ("gate_b", VSS), "gate_b_vca": ("gate_b", ("vca",)),
    "gate_b_drain": ("gate_b", ("output",)), "gate_b_cascode": ("gate_b", ("cascode",)),
    "cascode_a_vss": ("cascode_a", VSS), "cascode_a_drain": ("cascode_a", ("output",)),
    "cascode_a_cg_gate": ("cascode_a", ("vca",)), "cascode_b_vss": ("cascode_b", VSS),
    "cascode_b_drain": ("cascode_b", ("output",)), "cascode_b_cg_gate": ("cascode_b", ("vca",)),
    "drain_vss": ("drain", VSS + ("vdd",)), "drain_cg_gate": ("drain", ("vca",)), "in_vss": ("in", VSS),
    "vca_vss": ("vca", VSS + ("vdd",)),
}
FOLLOWS = {
    "G": {"device": "fingers_a", "bars": "bars_a", "bus": "bus_a", "towers": "towers_a", "tracks": None},
    "GB": {"device": "fingers_b", "bars": "bars_b", "bus": "bus_b", "towers": "towers_b", "tracks": None},
    "X": {"device": "leg_fingers", "strap": "leg_span"},
    "OUT": {"device": "fingers", "leg_pins": "legs", "tracks": "out_tracks"},
    "IN": {},
    "VCA": {"device": "fingers", "leg_pins": "legs", "tracks": "vca_tracks"},
}
PER_LEG = {"fingers_a": "leg_fingers", "fingers_b": "leg_fingers", "bars_a": "leg_span", "bars_b": "leg_span",
           "bus_a": "pitch", "bus_b": "pitch", "crossings_a": "leg_span", "crossings_b": "leg_span"}
ABSOLUTE_PLATES = (("G", "c_in"), ("G", "c_f"), ("G", "c_n"), ("GB", "c_ac"))
TOP_PLATES = (("G", "c_ac"), ("IN", "c_in"), ("VCA", "c_byp"))
PLATE_FOLLOWS = {"G": {"input": "c_in_perimeter", "gate_b": "c_ac_perimeter", "other": "c_f_perimeter"},
                 "GB": {"gate": "c_ac_perimeter"}}


def follows(net, component, mechanism, reached, substrate, per_leg):
    """The drawn quantity that a component's capacitance to a net class follows."""
    kind, _, cap = component.partition(":")
    if kind == "plate":
        if reached in VSS and mechanism != "side" and (net, cap) in ABSOLUTE_PLATES:
            return None
        return PLATE_FOLLOWS.get(net, {}).get(reached, "fixed")
    if kind == "top":
        return f"{cap}_top" if (net, cap) in TOP_PLATES else "fixed"
    name = FOLLOWS[net].get(component, "fixed")
    if component == "bus" and net in ("G", "GB"):
        group = "a" if net == "G" else "b"
        if reached == "vss" and mechanism == "area" and not substrate:
            name = f"crossings_{group}"
        elif reached in ("gate", "gate_b"):
            name = "b_bars_under_a" if mechanism == "area" else "bus_run"
    if name is None:
        return None
    return PER_LEG.get(name, name if name.startswith(("leg_", "pitch")) else "fixed") if per_leg else name


def split(driver, nets, record, magic):
    order = driver.design["legs"]["order"]
    legs = {"gate": order.count("A"), "gate_b": order.count("B")}
    """Estimate in fF of every part's wiring on each quantity it follows, the mean of both sides."""
    estimator = Estimator(nets, magic)
    plates = plate_boxes(driver)
    per_leg_parts = {part.name for part in wiring.PARTS if part.scale.startswith("per_leg")}
    found = collections.defaultdict(lambda: collections.defaultdict(float))
    for terminal, net in NETS.items():
        parts = [name for name, (first, _) in REACH.items() if first == terminal]
        if net == "VCA":
            owners = [("VCA", None, 0.5)]
        elif net == "X":
            group = terminal[-1].upper()
            names = [f"X{half}{index}" for half in "PN" for index, letter in enumerate(order, start=1)
                     if letter == group]
            owners = [(name, name[1], 1.0 / len(names)) for name in names]
        else:
            owners = [(net + half, half, 0.5) for half in "PN"]
        for owner, side, weight in owners:
            cluster = nets.cluster(owner)
            for component, layer, region in components(nets, record, cluster, plates):
                for mechanism, values in estimator.estimate(region, layer, cluster, component).items():
                    for other, value in values.items():
                        reached = "vss" if other == "substrate" else nets.kind(other)
                        reached, _, other_side = reached.partition(":")
                        if other_side and side and other_side != side:
                            continue
                        for part in parts:
                            if reached not in REACH[part][1]:
                                continue
                            key = follows(net, component, mechanism, reached, other == "substrate",
                                          part in per_leg_parts)
                            if key is None:
                                continue
                            share = weight / legs[terminal] if part in per_leg_parts and net in ("G", "GB") else weight
                            found[part][key] += share * value / 1000.0
    return found



# MEASURED QUANTITIES
# What the plan of athwartcap.drawn predicts, read from the drawn layout instead.

def measured(driver, record, columns):
    result = {}
    for half in driver.halves:
        name, sign = half.name, half.sign
        q = {}
        risers = [(box, abs(min(abs(box.bottom), abs(box.top)))) for layer, box, chain in record
                  if layer == "m5" and chain and chain[0] == "gate_straps" and box.height() > 6.0
                  and sign * box.center().y > 0]
        for net, key in (("G", "towers_a"), ("GB", "towers_b")):
            q[key] = sum(box.width() for box, low in risers if abs(low - drawn.BUSES[net][0]) < 1e-6)
        buses = driver.buses[name]
        q["bus_a"] = buses["G"][1] - buses["G"][0] if q["towers_a"] else 0.0
        q["bus_b"] = buses["GB"][1] - buses["GB"][0] if q["towers_b"] else 0.0
        tracks = driver.tracks

        def length(net, layers=("m4",)):
            pieces = tracks.get(net, [])
            column = columns.get(net)
            total = 0.0
            for layer, area, left in pieces:
                if layer not in layers:
                    continue
                if len(pieces) < 2:
                    total += driver.right_edge + 1.0 - left
                elif column.left < area.right:
                    total += max(area.right, column.right) - min(left, column.left)
                else:
                    total += column.right - left
            return total

        q["out_tracks"] = length(f"OUT{name}")
        q["vca_tracks"] = length("VCA") / 2
        q["gate_track"] = length(f"G{name}")
        q["gate_bus_track"] = length(f"G{name}", ("m2",))
        q["gate_b_track"] = length(f"GB{name}")
        q["gate_b_bus_track"] = length(f"GB{name}", ("m2",))
        legs = [x for device, x, _ in driver.placement if re.fullmatch(rf"XMCG{name}\d+", device)]
        mos = driver.cell(f"XMCG{name}1")
        out_pieces = sorted(abs(area.bottom) for _, area, _ in tracks[f"OUT{name}"])
        vca_pieces = sorted(abs(area.bottom) for _, area, _ in tracks["VCA"] if sign * area.center().y > 0)
        column = columns[f"OUT{name}"]
        pin = abs(column.top) - 2.0 if sign > 0 else out_pieces[0]
        q["out_column"] = pin - out_pieces[0]
        q["out_feeder"] = column.left - (max(legs) + mos.left - drawn.PIN_SPACE)
        q["vca_feeder"] = columns["VCA"].left - (max(legs) + drawn.GATE_COLUMN)
        byp = next(tab for device, _, _, tab in driver.plates[name] if device == f"XCBYP{name}")
        q["caps_feeder"] = columns["VCA"].left - byp.right
        q["caps_column"] = vca_pieces[1] - vca_pieces[0]
        result[name] = q
    return {key: (result["P"][key] + result["N"][key]) / 2 for key in result["P"]}


# OUTPUT

def write(path, rows, commit):
    lines = [f"# Generated by {COMMAND} --write {path} from the layout of commit {commit}, do not edit.",
             "# Each part's wiring capacitance on the first layout, estimated from Magic's coefficients, split by",
             "# the drawn quantity it follows; first is that quantity on the first layout, in um or a count.",
             "part,follows,first,estimate,unit"]
    for part, follows_name, first, value in rows:
        lines.append(f"{part},{follows_name},{first:.6g},{value:.4f},fF")
    Path(path).write_text("\n".join(lines) + "\n")


def main():
    parser = argparse.ArgumentParser(description="Split the first layout's wiring by what each part follows.")
    parser.add_argument("--design", default=None, help="design file (default: the first layout's sizes)")
    parser.add_argument("--devices", required=True, help="folder of the device layouts")
    parser.add_argument("--pdk-root", default=None)
    parser.add_argument("--measure", action="store_true", help="print the drawn quantities and the plan's as JSON")
    parser.add_argument("--write", help="CSV of the split")
    parser.add_argument("--commit", default="unknown")
    args = parser.parse_args()
    try:
        design = design_module.load(args.design) if args.design else wiring.first_layout()
        driver, record, columns = draw(design, args.devices)
        if args.measure:
            planned, found = drawn.quantities(design), measured(driver, record, columns)
            print(json.dumps({"measured": found, "planned": {key: planned[key] for key in found}}))
            return
        pdk = Path(args.pdk_root or os.environ.get("PDK_ROOT", "/opt/pdk"))
        magic = wiring.magic_coefficients(pdk / wiring.MAGIC_TECH)
        if any(layer not in magic[kind] for kind in ("area", "perimeter", "sidewall") for layer in LAYERS[1:]):
            raise SplitError(f"{pdk / wiring.MAGIC_TECH}: a layer lacks a default coefficient")
        nets = Nets(driver)
        found = split(driver, nets, record, magic)
        first = drawn.quantities(design)
        rows = []
        for part in wiring.PARTS:
            if part.kind != "C":
                continue
            for name, value in sorted(found.get(part.name, {}).items()):
                if value <= 0.0005:
                    continue
                rows.append((part.name, name, 1.0 if name == "fixed" else first[name], value))
        if args.write:
            write(args.write, rows, args.commit)
        for row in rows:
            print(",".join(str(item) for item in row))
    except (SplitError, wiring.WiringError, design_module.DesignError, drawn.DrawnError, cells.LayoutError) as error:
        sys.exit(f"wiringsplit: {error}")


if __name__ == "__main__":
    main()
