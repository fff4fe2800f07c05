import sys
from pathlib import Path

import klayout.db as db

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(Path(__file__).resolve().parent))

from athwartcap import design as design_module  # noqa: E402
import device_list  # noqa: E402

# LAYERS
LAYERS = {
    "activ": (1, 0), "psd": (14, 0), "cont": (6, 0), "extblock": (111, 0),
    "m1": (8, 0), "v1": (19, 0), "m2": (10, 0), "v2": (29, 0), "m3": (30, 0),
    "v3": (49, 0), "m4": (50, 0), "v4": (66, 0), "m5": (67, 0), "tv1": (125, 0),
    "tm1": (126, 0), "boundary": (189, 0),
}
METALS = ("m1", "m2", "m3", "m4", "m5", "tm1")
VIAS = {"m1": "v1", "m2": "v2", "m3": "v3", "m4": "v4", "m5": "tv1"}

# RULES (um)
VIA_SIZE = {"v1": 0.19, "v2": 0.19, "v3": 0.19, "v4": 0.19, "tv1": 0.42}
VIA_SPACE = {"v1": 0.29, "v2": 0.29, "v3": 0.29, "v4": 0.29, "tv1": 0.42}
VIA_ENCLOSURE = {"v1": 0.06, "v2": 0.06, "v3": 0.06, "v4": 0.06, "tv1": 0.42}
METAL_SPACE = {"m1": 0.18, "m2": 0.21, "m3": 0.21, "m4": 0.21, "m5": 0.21, "tm1": 1.64}
METAL_WIDTH = {"m1": 0.16, "m2": 0.2, "m3": 0.2, "m4": 0.2, "m5": 0.2, "tm1": 1.64}
WIDE_GAP = 0.6                # drain to source bar where the bars join wide Metal3 (M3.f)
NARROW_GAP = 0.24             # drain to source bar of short fingers, bars over 0.39 um (M3.e)
STRAP_HEIGHT = 0.35           # least bar over a finger's half, for one Via2 row


class LayoutError(RuntimeError):
    pass


def layer(layout, name, purpose=None):
    number, datatype = LAYERS[name]
    return layout.layer(number, datatype if purpose is None else purpose)


def snap(value):
    """Onto the kit's 5 nm drawing grid."""
    return round(value / 0.005) * 0.005


def box(cell, name, left, bottom, right, top):
    left, bottom, right, top = (snap(value) for value in (left, bottom, right, top))
    left, right = sorted((left, right))
    bottom, top = sorted((bottom, top))
    cell.shapes(layer(cell.layout(), name)).insert(db.DBox(left, bottom, right, top))
    return db.DBox(left, bottom, right, top)


def via_array(cell, via, area):
    """Fill area with cuts of one via layer, centred, at the array pitch."""
    size, space, enclosure = VIA_SIZE[via], VIA_SPACE[via], VIA_ENCLOSURE[via]
    width = area.width() - 2 * enclosure
    height = area.height() - 2 * enclosure
    grid = 0.005
    # One grid step of slack is kept, so that snapping the array's corner once cannot eat
    # into the enclosure. Snapping each cut alone let neighbours land 0.005 um too close.
    columns = int((width + space - grid) // (size + space))
    rows = int((height + space - grid) // (size + space))
    if columns < 1 or rows < 1:
        raise LayoutError(f"no room for {via} in {area}")
    pitch = size + space
    left = round((area.center().x - (columns * pitch - space) / 2) / grid) * grid
    bottom = round((area.center().y - (rows * pitch - space) / 2) / grid) * grid
    for column in range(columns):
        for row in range(rows):
            x = round((left + column * pitch) / grid) * grid
            y = round((bottom + row * pitch) / grid) * grid
            box(cell, via, x, y, x + size, y + size)


def stack(cell, bottom, top, area):
    """Metal on every level from bottom to top over area, joined by via arrays."""
    first, last = METALS.index(bottom), METALS.index(top)
    for index in range(first, last + 1):
        metal = METALS[index]
        box(cell, metal, area.left, area.bottom, area.right, area.top)
        if index < last:
            via_array(cell, VIAS[metal], area)


def label(cell, metal, text, area):
    """A port: pin shape and text on the metal's pin purpose, over drawn metal."""
    layout = cell.layout()
    number, _ = LAYERS[metal]
    cell.shapes(layout.layer(number, 2)).insert(area)
    cell.shapes(layout.layer(number, 2)).insert(db.DText(text, db.DTrans(area.center().x, area.center().y)))


def shapes(cell, name, purpose=None):
    """Merged shapes of a layer in a cell and below, as boxes in um."""
    region = db.Region(cell.begin_shapes_rec(layer(cell.layout(), name, purpose))).merged()
    return [polygon.bbox().to_dtype(cell.layout().dbu) for polygon in region.each()]


def extent(cell, name):
    region = db.Region(cell.begin_shapes_rec(layer(cell.layout(), name)))
    return region.bbox().to_dtype(cell.layout().dbu)


# SUBSTRATE TAP

def ptap(cell, area, contacted=None):
    """Substrate contact row: Activ in pSD over area, with contacts and Metal1 over contacted (default area)."""
    box(cell, "psd", area.left - 0.1, area.bottom - 0.1, area.right + 0.1, area.top + 0.1)
    box(cell, "activ", area.left, area.bottom, area.right, area.top)
    area = area if contacted is None else contacted
    box(cell, "m1", area.left, area.bottom, area.right, area.top)
    size, space, enclosure = 0.16, 0.2, 0.08
    columns = int((area.width() - 2 * enclosure + space - 0.005) // (size + space))
    rows = int((area.height() - 2 * enclosure + space - 0.005) // (size + space))
    if columns < 1 or rows < 1:
        raise LayoutError(f"substrate tap {area} is too small")
    pitch = size + space
    left = round((area.center().x - (columns * pitch - space) / 2) / 0.005) * 0.005
    bottom = round((area.center().y - (rows * pitch - space) / 2) / 0.005) * 0.005
    for column in range(columns):
        for row in range(rows):
            x = round((left + column * pitch) / 0.005) * 0.005
            y = round((bottom + row * pitch) / 0.005) * 0.005
            box(cell, "cont", x, y, x + size, y + size)


# DEVICES

def read_device(layout, directory, name):
    """Copy a device GDS into layout and return its top cell."""
    path = Path(directory) / f"{name}.gds"
    if not path.is_file():
        raise LayoutError(f"device layout missing: {path}")
    source = db.Layout()
    source.read(str(path))
    tops = source.top_cells()
    if len(tops) != 1:
        raise LayoutError(f"{path} holds {len(tops)} top cells, expected one")
    target = layout.create_cell(name + "_device")
    target.copy_tree(tops[0])
    return target


class Mos:
    """An nmos with its fingers strapped: drain bar and source bar on Metal3, gate bars on Metal1.

    The drain bar lies over the upper half of the fingers and the source bar over the lower half.
    The gate bars join the poly contacts above (top) and below (bottom) the fingers. The first
    strip is a drain, unless source_ends puts an even count's end strips on the source."""

    def __init__(self, layout, device, name, source_ends=False):
        self.cell = layout.create_cell(name)
        self.cell.insert(db.DCellInstArray(device.cell_index(), db.DTrans()))
        active = extent(device, "activ")
        strips = sorted((shape for shape in shapes(device, "m2") if abs(shape.center().y) < active.top),
                        key=lambda shape: shape.left)
        pads = [shape for shape in shapes(device, "m1") if abs(shape.center().y) > active.top]
        if len(strips) < 2 or not pads:
            raise LayoutError(f"{device.name}: unexpected transistor layout")
        reach = strips[0].top
        left, right = strips[0].left, strips[-1].right

        # Bars over fingers too short for a via row beside the wide gap are under 0.6 um tall,
        # so they never form wide metal and the smaller gap is enough.
        gap = WIDE_GAP if reach - WIDE_GAP / 2 >= STRAP_HEIGHT else NARROW_GAP

        # A single finger is strapped over its whole width, drain on the left strip and
        # source on the right one; several fingers share bars over the two halves.
        if len(strips) == 2:
            self.drain_band = (strips[0].bottom, reach)
            self.source_band = (strips[1].bottom, strips[1].top)
            self.via_column(strips[0])
            self.via_column(strips[1])
            box(self.cell, "m2", strips[0].left - 0.5, strips[0].bottom, strips[0].right, strips[0].top)
            box(self.cell, "m2", strips[1].left, strips[1].bottom, strips[1].right + 0.5, strips[1].top)
            self.drain = box(self.cell, "m3", strips[0].left, strips[0].bottom, strips[0].right, reach)
            self.source = box(self.cell, "m3", strips[1].left, strips[1].bottom, strips[1].right, strips[1].top)
        else:
            if reach - gap / 2 < STRAP_HEIGHT:
                raise LayoutError(f"{device.name}: fingers too short to strap in halves")
            self.drain_band = (gap / 2, reach)
            self.source_band = (-reach, -gap / 2)
            first_drain = 1 if source_ends and len(strips) % 2 == 1 else 0
            for index, strip in enumerate(strips):
                if index % 2 == first_drain:
                    area = db.DBox(strip.left, gap / 2, strip.right, strip.top)
                else:
                    area = db.DBox(strip.left, strip.bottom, strip.right, -gap / 2)
                self.via_column(area)
            self.drain = box(self.cell, "m3", left, gap / 2, right, reach)
            self.source = box(self.cell, "m3", left, -reach, right, -gap / 2)

        upper = [pad for pad in pads if pad.center().y > 0]
        lower = [pad for pad in pads if pad.center().y < 0]
        self.gate_top = box(self.cell, "m1", min(p.left for p in upper), min(p.bottom for p in upper),
                            max(p.right for p in upper), max(p.top for p in upper))
        self.gate_bottom = box(self.cell, "m1", min(p.left for p in lower), min(p.bottom for p in lower),
                               max(p.right for p in lower), max(p.top for p in lower))

        # The kit's gate pads on Metal2 are under the minimum area, so a Metal2 bar joins them,
        # kept a space away from the finger straps.
        pads2 = [shape for shape in shapes(device, "m2") if abs(shape.center().y) > active.top]
        for sign in (1, -1):
            row = [pad for pad in pads2 if pad.center().y * sign > 0]
            inner = reach + METAL_SPACE["m2"]
            outer = max(abs(pad.top) if sign > 0 else abs(pad.bottom) for pad in row)
            left_pad, right_pad = min(p.left for p in row), max(p.right for p in row)
            height = max(0.4, 0.16 / (right_pad - left_pad))
            bar = box(self.cell, "m2", left_pad, sign * inner, right_pad, sign * max(outer, inner + height))
            if sign > 0:
                self.gate2_top = bar
        self.reach = reach
        self.left, self.right = left, right
        self.bbox = self.cell.dbbox()

    def via_column(self, area):
        size, space = VIA_SIZE["v2"], 0.22
        bottom = area.bottom + 0.06
        top = area.top - 0.06
        rows = int((top - bottom + space - 0.005) // (size + space))
        x = round((area.center().x - size / 2) / 0.005) * 0.005
        start = round((area.center().y - (rows * (size + space) - space) / 2) / 0.005) * 0.005
        for row in range(rows):
            y = round((start + row * (size + space)) / 0.005) * 0.005
            box(self.cell, "v2", x, y, x + size, y + size)


class Resistor:
    """An rppd; its ends (Metal1) are end_a (upper, first terminal) and end_b (lower)."""

    def __init__(self, device):
        self.cell = device
        ends = sorted(shapes(device, "m1"), key=lambda shape: shape.center().y)
        if len(ends) != 2:
            raise LayoutError(f"{device.name}: expected two resistor ends, found {len(ends)}")
        self.end_b, self.end_a = ends
        self.bbox = device.dbbox()


class Capacitor:
    """A cap_cmim; top plate on TopMetal1 (first terminal), bottom plate on Metal5."""

    def __init__(self, device):
        self.cell = device
        self.top = extent(device, "tm1")
        self.bottom = extent(device, "m5")
        self.bbox = device.dbbox()


def device_cells(layout, directory, devices, source_ends=()):
    """One wrapped cell per distinct device, keyed by the device list's cell name. The cells
    named in source_ends take the kit's strip pattern for an even finger count."""
    wrapped = {}
    for name, (kind, *_rest) in device_list.distinct(devices).items():
        device = read_device(layout, directory, name)
        if kind == "nmos":
            wrapped[name] = Mos(layout, device, name, name in source_ends)
        elif kind == "rppd":
            wrapped[name] = Resistor(device)
        else:
            wrapped[name] = Capacitor(device)
    return wrapped
