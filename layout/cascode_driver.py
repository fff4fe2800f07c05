import argparse
import sys
from dataclasses import dataclass
from pathlib import Path

import klayout.db as db

sys.path.insert(0, str(Path(__file__).resolve().parent))

import cells  # noqa: E402
from cells import box, snap, design_module, device_list, label, stack, via_array  # noqa: E402

GLOBAL_NETS = ("VDD", "VSS", "IBIAS", "MIRROR", "LOWPWR", "LPG", "VCA")
# Shared resistors of the small row: the divider pairs have one resistor in each half, and the
# stack's r_vca stands in the P half.
SHARED = {"P": ("XRTOP", "XRVCA", "XRLTOP"), "N": ("XRBOT", "XRLBOT")}
WIDE_NETS = ("VSS", "VDD", "OUT")

# FLOORPLAN (um, P half; the N half is its mirror image about y = 0)
SPINE = 3.0                   # VSS spine half height
TAP = 2.5                     # substrate tap diffusion half height under the spine, for LU.b
BUSES = {"G": (6.2, 8.2), "GB": (3.6, 5.6)}   # group B is the shorter bus, so it lies by the spine
CS_Y = 11.7
CG_STEP = 7.4
GAP = 2.0                     # between footprints in a row
STUB = 1.0                    # generic pin width
LEG_STUB = 2.0                # cascode drain to OUT
RISER_WIDTH = 2.0
RISER_PITCH = 3.2
TOWER_SPACE = 0.6             # from a tower to the source straps (M3.f)
TOWER_WIDTH = 4.0
OUT_SPACE = 3.0               # above the OUT track, to keep it off its neighbour


@dataclass
class Pin:
    net: str                  # half-generic name
    left: float
    right: float
    start: float              # where the Metal3 stub begins


class Half:
    """Draws one half in P coordinates; the N half mirrors every shape and instance about y = 0."""

    def __init__(self, top, name):
        self.top = top
        self.name = name
        self.sign = 1 if name == "P" else -1

    def net(self, generic):
        if generic in GLOBAL_NETS:
            return generic
        if generic == "GX":
            return "G" + ("N" if self.name == "P" else "P")
        return generic + self.name

    def paint(self, layer, left, bottom, right, top):
        return box(self.top, layer, left, self.sign * bottom, right, self.sign * top)

    def area(self, left, bottom, right, top):
        bottom, top = sorted((self.sign * bottom, self.sign * top))
        return db.DBox(left, bottom, right, top)

    def stack(self, bottom_metal, top_metal, area):
        stack(self.top, bottom_metal, top_metal, self.area(area.left, area.bottom, area.right, area.top))

    def vias(self, via, area):
        via_array(self.top, via, self.area(area.left, area.bottom, area.right, area.top))

    def place(self, cell, trans):
        if self.sign < 0:
            trans = db.DTrans(db.DTrans.M0) * trans
        self.top.insert(db.DCellInstArray(cell.cell_index(), trans))


def generic(net, half):
    if net in GLOBAL_NETS:
        return net
    if net == "G" + ("N" if half == "P" else "P"):
        return "GX"
    if net.endswith(half):
        return net[:-1]
    raise cells.LayoutError(f"net {net} belongs to neither half {half} nor the shared nets")


# DEVICE WIRING

def mos_pins(half, mos, x, y, nets, stub=STUB, wire_source=True):
    """Drain stub left of the fingers, source stub right of them, gate stub over the middle."""
    drain, gate, source = nets
    reach, left, right = mos.reach, mos.left, mos.right
    pins = []
    low, high = mos.drain_band
    half.paint("m3", x + left - 0.4 - stub, y + low, x + left, y + high)
    pins.append(Pin(drain, x + left - 0.4 - stub, x + left - 0.4, y + low))
    if wire_source:
        low, high = mos.source_band
        half.paint("m3", x + right, y + low, x + right + 0.4 + stub, y + high)
        pins.append(Pin(source, x + right + 0.4, x + right + 0.4 + stub, y + low))
    bar = mos.gate_top
    column = db.DBox(x - 0.5, y + bar.top + 0.3, x + 0.5, y + bar.top + 1.3)
    half.paint("m1", column.left, y + bar.bottom, column.right, column.top)
    half.paint("m2", column.left, y + mos.gate2_top.bottom, column.right, column.top)
    half.stack("m1", "m3", column)
    pins.append(Pin(gate, column.left, column.right, column.top))
    return pins


def mos_footprint(mos, stub=STUB):
    return mos.left - 0.4 - stub, mos.right + 0.4 + stub


def resistor_pins(half, resistor, x, y, nets):
    """The rppd lies along x; its ends get Metal1 to Metal3 pads reaching outward."""
    turn = db.DTrans(db.DTrans.R90)
    end_a = turn * resistor.end_a
    end_b = turn * resistor.end_b
    reach = resistor_reach(resistor)
    first, second = sorted((end_a, end_b), key=lambda end: end.left)
    shift = db.DVector(x, y)

    # The kit's wide resistors carry their own Via1 over the contacts, so the pad's vias
    # stay on the part that reaches outward.
    pads = (db.DBox(first.left - reach, first.bottom, first.right, first.top),
            db.DBox(second.left, second.bottom, second.right + reach, second.top))
    cuts = (db.DBox(first.left - reach, first.bottom, first.left - 0.3, first.top),
            db.DBox(second.right + 0.3, second.bottom, second.right + reach, second.top))
    ends = (nets[0], nets[1]) if first == end_a else (nets[1], nets[0])
    pins = []
    for pad, cut, net in zip(pads, cuts, ends):
        pad, cut = pad.moved(shift), cut.moved(shift)
        for metal in ("m1", "m2", "m3"):
            half.paint(metal, pad.left, pad.bottom, pad.right, pad.top)
        half.vias("v1", cut)
        half.vias("v2", cut)
        pins.append(Pin(net, pad.left, pad.right, pad.bottom))
    return pins, turn, reach


def resistor_reach(resistor):
    return max(1.2, (db.DTrans(db.DTrans.R90) * resistor.end_a).height())


def resistor_footprint(resistor):
    turned = db.DTrans(db.DTrans.R90) * resistor.bbox
    reach = resistor_reach(resistor)
    return turned.left - reach, turned.right + reach, turned.bottom, turned.top


def capacitor_pins(half, capacitor, x, y, nets):
    """Top plate up through a TopMetal1 tab above the cap, bottom plate through a Metal5 tab on its right."""
    plate, rim = capacitor.top, capacitor.bottom
    tab = db.DBox(plate.left, rim.top + 0.6, plate.left + 2.4, rim.top + 3.0).moved(db.DVector(x, y))
    half.paint("tm1", tab.left, y + plate.top - 0.5, tab.right, tab.top)
    half.stack("m3", "tm1", tab)
    side = db.DBox(rim.right + 1.0, rim.top - 2.4, rim.right + 3.4, rim.top).moved(db.DVector(x, y))
    half.paint("m5", x + rim.right - 0.5, side.bottom, side.right, side.top)
    half.stack("m3", "m5", side)
    return [Pin(nets[0], tab.left, tab.right, tab.top), Pin(nets[1], side.left, side.right, side.bottom)], tab


# BUILD

class Driver:
    def __init__(self, design, directory):
        self.design = design
        self.devices = design_module.devices(design)
        self.by_name = {device.name: device for device in self.devices}
        self.layout = db.Layout()
        self.layout.dbu = 0.001
        self.top = self.layout.create_cell(design["cell"])
        # The legs' end strips follow the kit's pattern, which the extracted device form assumes:
        # an even count has both on the source.
        legs = {device_list.cell_name(device) for device in self.devices if device.name.startswith(("XMCS", "XMCG"))}
        self.wrapped = cells.device_cells(self.layout, directory, self.devices, legs)
        self.halves = [Half(self.top, name) for name in design_module.HALVES]
        self.tracks = {}          # real net: list of (bottom, top, left) in true coordinates
        self.right_edge = 0.0
        self.placement = []       # (device name, x, y) of every placed device
        self.port_boxes = {}
        self.gaps = {}            # half: (left, right, bus net) of every gap between legs
        self.buses = {}           # half: bus net: [left, right]
        self.plates = {}          # half: (name, generic nets, Metal5 plate, top plate tab) of every capacitor
        self.bias_pins = {}       # half: bias pin of R_B, joined to the small row's channel
        self.replica_pins = {}    # half: IBIAS pin of a replica drawn by the legs
        self.spine_left = -2.0

    def cell(self, name):
        return self.wrapped[device_list.cell_name(self.by_name[name])]

    def record(self, half, name, x, y):
        self.placement.append((name, x, half.sign * y))

    # LEGS

    def legs(self, half):
        order = self.design["legs"]["order"]
        source = self.cell(f"XMCS{half.name}1")
        cascode = self.cell(f"XMCG{half.name}1")

        # CS and CG are centred on the leg's column, and the wider sets the pitch.
        footprints = (mos_footprint(source, LEG_STUB), mos_footprint(cascode, LEG_STUB))
        left, right = min(low for low, _ in footprints), max(high for _, high in footprints)
        inner, outer = min(source.left, cascode.left), max(source.right, cascode.right)
        pitch = right - left + GAP
        cg_y = CS_Y + CG_STEP
        pins = []
        columns = []
        for index, group in enumerate(order, start=1):
            x = snap((index - 1) * pitch - left)
            cs, cg = f"XMCS{half.name}{index}", f"XMCG{half.name}{index}"
            for name, first, y in ((cs, f"XMCS{half.name}1", CS_Y), (cg, f"XMCG{half.name}1", cg_y)):
                if device_list.cell_name(self.by_name[name]) != device_list.cell_name(self.by_name[first]):
                    raise cells.LayoutError(f"{name} differs in size from {first}; the legs need equal devices")
                half.place(self.cell(name).cell, db.DTrans(x, y))
                self.record(half, name, x, y)

            # source to spine, cascode node, gate to its bus
            half.paint("m3", x + source.left, SPINE - 0.5, x + source.right, CS_Y + source.source_band[1])
            half.paint("m3", x + inner, CS_Y + source.drain_band[0], x + outer, cg_y + cascode.source_band[1])
            bar = source.gate_bottom
            bottom, top = BUSES["G" if group == "A" else "GB"]
            half.paint("m1", x + bar.left, bottom, x + bar.right, CS_Y + bar.top)
            half.vias("v1", db.DBox(x + bar.left, bottom, x + bar.right, top))

            pins += mos_pins(half, cascode, x, cg_y, ("OUT", "VCA", None), LEG_STUB, wire_source=False)
            columns.append((x + inner - TOWER_SPACE, x + outer + TOWER_SPACE, group))
        width = len(order) * pitch - GAP

        # A gap between two legs can carry a tower from a gate bus up to Metal5; it belongs to
        # group B when it borders a group B leg.
        gaps = []
        for (_, right, first), (left, _, second) in zip(columns, columns[1:]):
            gaps.append((right, left, "GB" if "B" in (first, second) else "G"))
        self.gaps[half.name] = gaps
        self.buses[half.name] = {net: [min(left for left, _, group in columns if group == letter),
                                       max(right for _, right, group in columns if group == letter)]
                                 for net, letter in (("G", "A"), ("GB", "B")) if letter in order}
        if "G" in self.buses[half.name]:
            self.bias_resistor(half, f"XRB{half.name}")
            if design_module.cascode_bias(self.design) == "stack":
                self.replica(half, cg_y)
            pins.append(self.neutralisation(half, f"XCN{half.name}"))
            width = max(width, self.buses[half.name]["G"][1])
        return pins, width, cg_y + cascode.gate_top.top + 1.3

    def neutralisation(self, half, name):
        """C_N sits right of the legs by the spine, and the other half's bus crosses the spine to its bottom plate.

        The two Metal5 crossings lie on either side of the capacitors, so here alone the halves differ."""
        wrapped = self.cell(name)
        nets = [generic(net, half.name) for net in self.by_name[name].nets]
        if nets != ["OUT", "GX"]:
            raise cells.LayoutError(f"{name} must join OUT to the other half's gate")
        plate, rim = wrapped.top, wrapped.bottom
        bus = self.buses[half.name]["G"]
        low, high = BUSES["G"]
        cx = snap(bus[1] + 2 * RISER_WIDTH + rim.width() / 2 + 2.5)
        cy = CS_Y
        half.place(wrapped.cell, db.DTrans(cx, cy))
        self.record(half, name, cx, cy)
        tab = db.DBox(plate.left, rim.top + 0.6, plate.left + 2.4, rim.top + 3.0).moved(db.DVector(cx, cy))
        half.paint("tm1", tab.left, cy + plate.top - 0.5, tab.right, tab.top)
        half.stack("m3", "tm1", tab)

        # crossing from this half's bus to the other half's C_N
        side = -1 if half.name == "P" else 1
        strap = cx + side * (rim.width() / 2 + 2.1) + (-RISER_WIDTH if side < 0 else 0)
        bus[1] = max(bus[1], strap + RISER_WIDTH)
        half.stack("m2", "m5", db.DBox(strap, low, strap + RISER_WIDTH, high))
        half.paint("m5", strap, high, strap + RISER_WIDTH, -(cy + 1.0))
        half.paint("m5", min(strap, cx), -(cy - 1.0), max(strap + RISER_WIDTH, cx), -(cy + 1.0))
        return Pin("OUT", tab.left, tab.right, tab.top)

    def bias_resistor(self, half, name):
        """R_B lies on the group A bus left of the first leg; its bias end rises on Metal3 at the left edge."""
        wrapped = self.cell(name)
        nets = [generic(net, half.name) for net in self.by_name[name].nets]
        left, right, bottom, top = resistor_footprint(wrapped)
        bus = self.buses[half.name]["G"]
        low, high = BUSES["G"]
        cx = snap(bus[0] - TOWER_SPACE - right)
        cy = snap((low + high) / 2)
        pins, turn, _ = resistor_pins(half, wrapped, cx, cy, nets[:2])
        mirror = design_module.mirror_node(self.design)
        if [pin.net for pin in sorted(pins, key=lambda pin: pin.left)] != [mirror, "G"]:
            raise cells.LayoutError(f"{name} must have its {mirror} end on the left")
        half.place(wrapped.cell, db.DTrans(cx, cy) * turn)
        self.record(half, name, cx, cy)
        outer, inner = sorted(pins, key=lambda pin: pin.left)
        bus[0] = min(bus[0], inner.left)
        self.bias_pins[half.name] = Pin(mirror, outer.left, outer.left + RISER_WIDTH, outer.start)

    def replica(self, half, cg_y):
        """The stack's replicas stand left of R_B as a leg of their own, so that the CS replica's
        source drops onto the spine beside the port and no current of the small row lifts it.

        The shared strap of MIRROR joins R_B's riser on the right, and an IBIAS riser on the left
        takes the CG replica's drain and gate up to the small row's channel."""
        source, cascode = f"XMREP{half.name}", f"XMREPCG{half.name}"
        wrapped = self.cell(source)
        if device_list.cell_name(self.by_name[cascode]) != device_list.cell_name(self.by_name[source]):
            raise cells.LayoutError(f"{cascode} differs in size from {source}; the replicas need equal devices")
        mirror = self.bias_pins[half.name]
        x = snap(mirror.left - GAP - wrapped.right)
        for name, y in ((source, CS_Y), (cascode, cg_y)):
            half.place(wrapped.cell, db.DTrans(x, y))
            self.record(half, name, x, y)

        # source to spine, MIRROR strap with the CS gate and R_B's riser
        half.paint("m3", x + wrapped.left, SPINE - 0.5, x + wrapped.right, CS_Y + wrapped.source_band[1])
        strap = db.DBox(x + wrapped.left, CS_Y + wrapped.drain_band[0], x + wrapped.right, cg_y + wrapped.source_band[1])
        half.paint("m3", strap.left, strap.bottom, mirror.right, strap.top)
        bar = wrapped.gate2_top
        half.vias("v2", db.DBox(x + bar.left, CS_Y + bar.bottom, x + bar.right, CS_Y + bar.top))
        self.spine_left = min(self.spine_left, strap.left - 1.0)

        # CG replica's drain and gate to the IBIAS riser
        pins = mos_pins(half, wrapped, x, cg_y, ("IBIAS", "IBIAS", None), wire_source=False)
        stub, gate = pins
        riser = Pin("IBIAS", stub.left - RISER_WIDTH, stub.left, stub.start)
        half.paint("m3", riser.left, gate.start - 1.0, gate.right, gate.start)
        self.replica_pins[half.name] = riser

    def gate_straps(self, half):
        """Each gate bus rises in the gaps below a capacitor plate of its own net and joins it on Metal5.

        Returns the gate nets that need no channel track."""
        local = set()
        for net, span in self.buses[half.name].items():
            bottom, top = BUSES[net]
            plates = [plate for _, nets, plate, _ in self.plates[half.name] if nets[1] == net]
            towers = []
            for left, right, owner in self.gaps[half.name]:
                if owner != net:
                    continue
                middle = (left + right) / 2
                left, right = max(left, middle - TOWER_WIDTH / 2), min(right, middle + TOWER_WIDTH / 2)
                for plate in plates:
                    low, high = max(left, plate.left), min(right, plate.right)
                    if high - low >= 2.0:
                        towers.append((snap(low), snap(high), plate))
                        break
            if not towers:
                self.bus(half, net, bottom, top)
                continue
            span[0] = min([span[0]] + [low for low, _, _ in towers])
            span[1] = max([span[1]] + [high for _, high, _ in towers])
            half.paint("m2", span[0], bottom, span[1], top)
            for low, high, plate in towers:
                half.stack("m2", "m5", db.DBox(low, bottom, high, top))
                half.paint("m5", low, bottom, high, plate.bottom + 2.0)
            reached = {id(plate) for _, _, plate in towers}
            # Group B still reaches R_BB and its switch in the small row through the channels.
            if net == "G" and half.name in self.bias_pins and all(id(plate) in reached for plate in plates):
                local.add(net)

        # A capacitor whose top plate is on G takes a Metal5 jumper from its tab to the plate
        # on its left, when that plate is on G too.
        placed = self.plates[half.name]
        for (_, left_nets, left_plate, _), (name, nets, plate, tab) in zip(placed, placed[1:]):
            if nets[0] != "G":
                continue
            if left_nets[1] != "G" or "G" not in local or tab.bottom < left_plate.bottom + 1.0 \
                    or tab.top > left_plate.top - 1.0:
                local.discard("G")
                continue
            half.paint("m5", left_plate.right - 1.0, tab.bottom, tab.right, tab.top)
        return local

    def bus(self, half, net, bottom, top):
        self.tracks.setdefault(half.net(net), []).append(("m2", half.area(0, bottom, 0, top), 0.0))

    # GENERIC ROWS

    def row(self, half, names, base):
        x = 0.0
        pins = []
        row_top = base
        for name in names:
            device = self.by_name[name]
            nets = [generic(net, half.name) for net in device.nets]
            wrapped = self.cell(name)
            if device.model == "rppd":
                left, right, bottom, top = resistor_footprint(wrapped)
                cx, cy = snap(x - left), snap(base - bottom)
                new, turn, _ = resistor_pins(half, wrapped, cx, cy, nets[:2])
                half.place(wrapped.cell, db.DTrans(cx, cy) * turn)
                extent = top + cy
            elif device.model == "cap_cmim":
                left, right = wrapped.bbox.left, wrapped.bottom.right + 3.4
                cx, cy = snap(x - left), snap(base - wrapped.bbox.bottom)
                new, tab = capacitor_pins(half, wrapped, cx, cy, nets)
                plate = wrapped.bottom.moved(db.DVector(cx, cy))
                self.plates.setdefault(half.name, []).append((name, nets, plate, tab))
                half.place(wrapped.cell, db.DTrans(cx, cy))
                extent = tab.top
                if self.single(nets[0]):
                    self.port_boxes[half.net(nets[0])] = half.area(tab.left, tab.bottom, tab.right, tab.top)
            else:
                left, right = mos_footprint(wrapped)
                cx, cy = snap(x - left), snap(base - wrapped.bbox.bottom + 1.6)
                new = mos_pins(half, wrapped, cx, cy, (nets[0], nets[1], nets[2]))
                half.place(wrapped.cell, db.DTrans(cx, cy))
                tap = db.DBox(cx + wrapped.left, base, cx + wrapped.right, base + 0.6)
                cells.ptap(self.top, half.area(tap.left, tap.bottom, tap.right, tap.top))
                extent = cy + wrapped.gate_top.top + 1.3
            self.record(half, name, cx, cy)
            pins += new
            row_top = max(row_top, extent)
            x += right - left + GAP
        return pins, x - GAP, row_top

    def channel(self, half, pins, base, order):
        """One Metal4 track per net above a row; every pin rises on Metal3 to its net's track."""
        y = snap(base + 1.0)
        spans = {}
        for net in order:
            width = 2.0 if net in WIDE_NETS else 1.0
            spans[net] = (y, y + width)
            y += width + (OUT_SPACE if net == "OUT" else 0.8)
        for pin in pins:
            bottom, top = spans[pin.net]
            half.paint("m3", pin.left, pin.start, pin.right, top)
            half.vias("v3", db.DBox(pin.left, bottom, pin.right, top))
        for net, (bottom, top) in spans.items():
            # A net served by a single half (LOWPWR) leaves its slot empty in the other half.
            if not any(pin.net == net for pin in pins):
                continue
            left = min(pin.left for pin in pins if pin.net == net)
            right = max(pin.right for pin in pins if pin.net == net)
            self.tracks.setdefault(half.net(net), []).append(("m4", half.area(left, bottom, right, top), left))
        return y

    # RISERS

    def risers(self):
        x = self.right_edge + 3.0
        columns = {}
        for net in sorted(self.tracks, key=lambda net: (net != "VSS", net)):
            pieces = self.tracks[net]
            if len(pieces) < 2:
                layer_name, area, left = pieces[0]
                columns[net] = box(self.top, layer_name, left, area.bottom, self.right_edge + 1.0, area.top)
                continue
            # A group B gate joins its own half's channels in place, above the bias pin of its capacitor.
            nearby = net in (self.halves[0].net("GB"), self.halves[1].net("GB")) and len(pieces) == 2 \
                and all(layer_name == "m4" for layer_name, _, _ in pieces)
            if nearby:
                lower = min(pieces, key=lambda piece: abs(piece[1].center().y))
                column_left, column_right = lower[1].right - RISER_WIDTH, lower[1].right
            else:
                column_left, column_right = x, x + RISER_WIDTH
            low = min(area.bottom for _, area, _ in pieces)
            high = max(area.top for _, area, _ in pieces)
            box(self.top, "m5", column_left, low, column_right, high)
            for layer_name, area, left in pieces:
                end = max(area.right, column_right) if nearby else column_right
                box(self.top, layer_name, min(left, column_left), area.bottom, end, area.top)
                joint = db.DBox(column_left, area.bottom, column_right, area.top)
                stack(self.top, layer_name, "m5", joint)
            columns[net] = db.DBox(column_left, low, column_right, high)
            if not nearby:
                x += RISER_PITCH
        return columns, x

    def build(self):
        ordered = {}
        rows = {}
        for half in self.halves:
            h = half.name
            legs_pins, legs_width, legs_top = self.legs(half)
            caps = [f"XCIN{h}", f"XCAC{h}", f"XCF{h}", f"XCBYP{h}"]
            if "G" not in self.buses[h]:
                caps.append(f"XCN{h}")
            # A replica step of no fingers has neither the step device nor its switch.
            small = [f"XMREP{h}", f"XMREPCG{h}", f"XMSTEP{h}", f"XMSTEPSW{h}", f"XMSW{h}",
                     f"XRB{h}", f"XRBB{h}", f"XRF{h}", f"XRSH{h}"]
            if h in self.bias_pins:
                small.remove(f"XRB{h}")
            if h in self.replica_pins:
                small = [name for name in small if not name.startswith("XMREP")]
            small += SHARED[h]
            small = [name for name in small if name in self.by_name]
            rows[h] = (legs_pins, legs_width, legs_top, caps, small)
            ordered.setdefault(0, set()).update(pin.net for pin in legs_pins)

        # Every channel holds the same tracks in both halves, so the halves stay mirror images.
        for half in self.halves:
            legs_pins, legs_width, legs_top, caps, small = rows[half.name]
            base = self.channel(half, legs_pins, legs_top, sorted(ordered[0]))
            widths = [legs_width]
            for index, names in enumerate((caps, small), start=1):
                nets = set()
                for other in self.halves:
                    other_rows = rows[other.name]
                    for name in other_rows[3 + index - 1]:
                        device = self.by_name[name]
                        count = 3 if device.model.endswith("nmos") else 2
                        nets |= {generic(net, other.name) for net in device.nets[:count]}
                nets = {net for net in nets if not self.single(net)}
                pins, width, row_top = self.row(half, names, base)
                if index == 1:
                    nets -= self.gate_straps(half)
                pins = [pin for pin in pins if pin.net in nets]
                if index == 2:
                    risers = [found[half.name] for found in (self.bias_pins, self.replica_pins) if half.name in found]
                    pins += risers
                    nets |= {pin.net for pin in risers}
                base = self.channel(half, pins, row_top, sorted(nets)) + 2.0
                widths.append(width)
            self.right_edge = max(self.right_edge, max(widths))

        # SPINE
        spine = db.DBox(self.spine_left, -SPINE, self.right_edge + 1.0, SPINE)
        # The tap's diffusion spans TAP, and its contacts and Metal1 only the middle 2 um. Metal1 over the
        # whole tap lowers the spine's resistance, under which the legs' sources sit above the replica's,
        # and so raises the legs' current, over the supply limit in one mismatch sample.
        contacted = db.DBox(spine.left, -1.0, spine.right, 1.0)
        cells.ptap(self.top, db.DBox(spine.left, -TAP, spine.right, TAP), contacted)
        stack(self.top, "m1", "m2", contacted)
        stack(self.top, "m2", "m4", spine)
        self.tracks.setdefault("VSS", []).append(("m4", spine, -2.0))

        columns, right = self.risers()
        self.ports(columns)

        # Every device of the design is placed once.
        placed = [name for name, _, _ in self.placement]
        missing = sorted(set(self.by_name) - set(placed))
        twice = sorted({name for name in placed if placed.count(name) > 1})
        if missing or twice:
            raise cells.LayoutError(f"devices not placed: {', '.join(missing) or 'none'}; "
                                    f"placed twice: {', '.join(twice) or 'none'}")
        extent = self.top.dbbox()
        box(self.top, "boundary", min(-3.0, extent.left - 1.0), extent.bottom - 1.0, right + 1.0, extent.top + 1.0)
        return self.layout

    def single(self, net):
        """A net that only one pin of the half touches: the input, labelled where it lies."""
        return net == "IN"

    def ports(self, columns):
        for port in self.design["ports"]:
            if port in self.port_boxes:
                label(self.top, "m3", port, self.port_boxes[port])
                continue
            if port not in columns:
                raise cells.LayoutError(f"port {port} has no wire in the layout")
            area = columns[port]
            layer_name = "m5" if area.width() <= RISER_WIDTH + 0.01 else "m4"
            if port == "VSS":
                layer_name = "m4"
                area = db.DBox(-2.0, -SPINE, 4.0, SPINE)
            label(self.top, layer_name, port, db.DBox(area.left, area.top - 2.0, area.right, area.top)
                  if layer_name == "m5" else area)


def main():
    parser = argparse.ArgumentParser(description="Place and wire the cascode driver.")
    parser.add_argument("--design", default=str(design_module.DESIGN_FILE))
    parser.add_argument("--devices", required=True)
    parser.add_argument("--gds", required=True)
    args = parser.parse_args()
    try:
        design = design_module.load(args.design)
        layout = Driver(design, args.devices).build()
    except (design_module.DesignError, cells.LayoutError, KeyError) as error:
        sys.exit(f"cascode_driver: {error}")
    Path(args.gds).parent.mkdir(parents=True, exist_ok=True)
    layout.write(args.gds)


if __name__ == "__main__":
    main()
