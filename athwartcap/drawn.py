import functools
import math

import numpy as np

from athwartcap.design import CIRCUITS


class DrawnError(ValueError):
    pass


# GENERATOR RULES (um)
# As layout/cascode_driver.py and layout/cells.py draw them. tests/test_wiring.py draws designs with
# the generator and holds this plan to what it draws.
GRID_UM = 0.005
GAP = 2.0
STUB = 1.0
LEG_STUB = 2.0
PIN_SPACE = 0.4                         # from a device's straps to its Metal3 stub
RISER_WIDTH = 2.0
RISER_PITCH = 3.2
RISER_START = 3.0                       # first column right of the widest row
TOWER_SPACE = 0.6
TOWER_WIDTH = 4.0
TOWER_OVERLAP = 2.0                     # least overlap of a tower and a plate
BUSES = {"G": (6.2, 8.2), "GB": (3.6, 5.6)}
GATE_COLUMN = 0.5                       # half width of a leg's gate stub
CN_CROSSING = 2.5
CN_STRAP = 2.1
CAP_TAB = 3.4                           # bottom plate tab right of a cap_cmim
CAP_TAB_WIDTH = 2.4
CAP_TAB_GAP = 1.0
CAP_TAB_HEIGHT = 3.0                    # top plate tab above the plate
CHANNEL_START = 1.0
TRACK_SPACE = 0.8
OUT_SPACE = 3.0
WIDE_NETS = ("OUT", "VDD", "VSS")
ROW_GAP = 2.0                           # above a channel, before the next row

# KIT DEVICES (um), as Magic's ihp-sg13g2 generators draw them
# Finger pitch of an sg13_hv_nmos is its length plus 0.38, and its straps reach 0.1 past the
# outer strips. A cap_cmim's Metal5 plate is 0.6 larger on every side and its TopMetal1 plate
# 0.2 smaller. An rppd's ends sit 0.095 to 0.385 past half its length, inside a body 0.61 past it.
FINGER_EXTRA = 0.38
SPAN_END = 0.2
PLATE_RIM = 0.6
TOP_INSET = 0.2
RESISTOR_END = 0.61
RESISTOR_END_INNER = 0.095
RESISTOR_END_OUTER = 0.385
RESISTOR_REACH = 1.2
RESISTOR_END_INSET = 0.04

# FLOORPLAN HEIGHTS (um) of the first layout's 5 um fingers
# The legs' channel starts 1 um above the CG gates, and its OUT and VCA tracks sit at fixed heights.
# The stack's replicas stand by the legs, so its small row is as tall as its tallest device there.
FINGER_UM = 5.0
LEGS_TOP = 23.225
SMALL_ROW_HEIGHT = 9.055                # replica of 5.25 um fingers, the tallest in the small row
MOS_HEIGHT = 3.805                      # over the finger width, from the row's tap to the gate stub
RESISTOR_HEIGHT = 0.4                   # over the width

# CHANNELS AND COLUMNS
# A gate whose towers miss a plate joins the caps' channel too. A column is drawn for every net with
# a track in more than one channel, VSS first and the rest by name.
CAPS_CHANNEL = ("F", "GB", "VCA", "VSS")
SMALL_CHANNEL = {"divider": ("F", "GB", "IBIAS", "LOWPWR", "LPG", "OUT", "VCA", "VDD", "VSS"),
                 "stack": ("F", "GB", "IBIAS", "LOWPWR", "LPG", "MIRROR", "OUT", "VCA", "VDD", "VSS")}
COLUMNS = {"divider": ("VSS", "FN", "FP", "IBIAS", "LPG", "OUTN", "OUTP", "VCA", "VDD"),
           "stack": ("VSS", "FN", "FP", "IBIAS", "LPG", "MIRROR", "OUTN", "OUTP", "VCA", "VDD")}
# The VCA resistor of the small row by half, and the end of it on VCA. The stack's r_vca stands in
# the P half alone.
VCA_RESISTORS = {"divider": {"P": ("r_top", "second"), "N": ("r_bot", "first")},
                 "stack": {"P": ("r_vca", "second")}}
SHARED = {"divider": {"P": ("r_top", "r_lowpwr_top"), "N": ("r_bot", "r_lowpwr_bot")},
          "stack": {"P": ("r_vca", "r_lowpwr_top"), "N": ("r_lowpwr_bot",)}}
CAPS = ("c_in", "c_ac", "c_f", "c_byp")
PLATES = {"G": ("c_in", "c_f"), "GB": ("c_ac",)}


def snap(value):
    return round(value / GRID_UM) * GRID_UM


def span(fingers, length_um):
    """From the left edge of the first strip to the right edge of the last."""
    return fingers * (length_um + FINGER_EXTRA) + SPAN_END


def resistor_footprint(width_um, length_um):
    reach = max(RESISTOR_REACH, width_um - RESISTOR_END_INSET)
    return length_um + 2 * RESISTOR_END + 2 * reach, reach


def channel(nets, start):
    """Bottom of every track of a channel from start, and the channel's top."""
    y = snap(start + CHANNEL_START)
    bottoms = {}
    for net in nets:
        bottoms[net] = y
        y += (2.0 if net in WIDE_NETS else 1.0) + (OUT_SPACE if net == "OUT" else TRACK_SPACE)
    return bottoms, y


# A tower rises from the bus to 2 um inside the plate, whose row starts above the legs' channel.
RISER_UM = channel(("OUT", "VCA"), LEGS_TOP)[1] + 2.0 - BUSES["G"][0]


# ONE HALF

def half_plan(sizes, half):
    """What the generator draws for one half of a design, from the design's sizes (a dict of
    scalars as design_sizes() gives it), in um."""
    fingers, order = sizes["fingers"], sizes["order"]
    width = max(span(fingers, sizes["l_um"]), span(sizes["cg_fingers"], sizes["l_um"]))    # the wider sets the pitch
    footprint_left = -width / 2 - PIN_SPACE - LEG_STUB
    pitch = (width / 2 + PIN_SPACE + LEG_STUB) - footprint_left + GAP

    # LEGS
    centres = [snap((index - 1) * pitch - footprint_left) for index in range(1, len(order) + 1)]
    columns = [(x - width / 2 - TOWER_SPACE, x + width / 2 + TOWER_SPACE, group) for x, group in zip(centres, order)]
    gaps = [(right, left, "GB" if "B" in (first, second) else "G")
            for (_, right, first), (left, _, second) in zip(columns, columns[1:])]
    buses = {net: [min(left for left, _, group in columns if group == letter),
                   max(right for _, right, group in columns if group == letter)]
             for net, letter in (("G", "A"), ("GB", "B")) if letter in order}
    if "G" not in buses:
        raise DrawnError(f"leg order {order} has no group A leg")
    legs_width = len(order) * pitch - GAP

    # R_B sits left of the G bus, C_N right of it, and the other half's bus crosses to its C_N.
    _, reach = resistor_footprint(sizes["r_b_w"], sizes["r_b_l"])
    bias_x = snap(buses["G"][0] - TOWER_SPACE - (sizes["r_b_l"] / 2 + RESISTOR_END + reach))
    buses["G"][0] = min(buses["G"][0], bias_x + sizes["r_b_l"] / 2 + RESISTOR_END_INNER)
    rim = sizes["c_n_w"] + 2 * PLATE_RIM
    cn_x = snap(buses["G"][1] + 2 * RISER_WIDTH + rim / 2 + CN_CROSSING)
    if half == "P":
        strap = cn_x - (rim / 2 + CN_STRAP) - RISER_WIDTH
    else:
        strap = cn_x + rim / 2 + CN_STRAP
    buses["G"][1] = max(buses["G"][1], strap + RISER_WIDTH)
    legs_width = max(legs_width, buses["G"][1])

    # CAPS ROW
    x = 0.0
    plates = {}
    for key in CAPS:
        side = sizes[f"{key}_w"]
        left, right = -(side / 2 + PLATE_RIM), side / 2 + PLATE_RIM + CAP_TAB
        centre = snap(x - left)
        plates[key] = (centre - side / 2 - PLATE_RIM, centre + side / 2 + PLATE_RIM, centre)
        x += right - left + GAP
    caps_width = x - GAP
    caps_height = max(sizes[f"{key}_l"] + 2 * PLATE_RIM for key in CAPS) + CAP_TAB_HEIGHT

    # TOWERS
    towers = {}
    for net, keys in PLATES.items():
        found = []
        if net in buses:
            for left, right, owner in gaps:
                if owner != net:
                    continue
                middle = (left + right) / 2
                left, right = max(left, middle - TOWER_WIDTH / 2), min(right, middle + TOWER_WIDTH / 2)
                for key in keys:
                    plate_left, plate_right, _ = plates[key]
                    low, high = max(left, plate_left), min(right, plate_right)
                    if high - low >= TOWER_OVERLAP:
                        found.append((snap(low), snap(high), key))
                        break
            if found:
                buses[net][0] = min([buses[net][0]] + [low for low, _, _ in found])
                buses[net][1] = max([buses[net][1]] + [high for _, high, _ in found])
        towers[net] = found
    local = bool(towers["G"]) and {key for _, _, key in towers["G"]} == set(PLATES["G"])
    bus_track = {net: not towers[net] for net in PLATES}

    # SMALL ROW
    # The stack's replicas stand left of R_B in the legs' rows, so its small row starts at the step.
    circuit = sizes["circuit"]
    step = sizes["step_fingers"]
    x = 0.0
    devices = []
    if circuit == "divider":
        devices.append(("rep", span(sizes["replica_fingers"], sizes["l_um"]) + 2 * (PIN_SPACE + STUB)))
    if step:
        devices.append(("step", span(step, sizes["l_um"]) + 2 * (PIN_SPACE + STUB)))
        devices.append(("step_switch", span(sizes["switch_fingers"], sizes["l_um"]) + 2 * (PIN_SPACE + STUB)))
    devices.append(("switch", span(1, sizes["switch_l_um"]) + 2 * (PIN_SPACE + STUB)))
    resistors = ("r_bb", "r_f", "r_sh") + SHARED[circuit][half]
    for key in resistors:
        devices.append((key, resistor_footprint(sizes[f"{key}_w"], sizes[f"{key}_l"])[0]))
    starts = {}
    for name, footprint in devices:
        starts[name] = x
        x += footprint + GAP
    small_width = x - GAP

    # The step device's single short finger stays under its switch.
    if circuit == "divider":
        small_height = SMALL_ROW_HEIGHT
    else:
        heights = [sizes["switch_w_um"] + MOS_HEIGHT] + [sizes[f"{key}_w"] + RESISTOR_HEIGHT for key in resistors]
        if step:
            heights.append(FINGER_UM + MOS_HEIGHT)
        small_height = max(heights)
    return dict(width=width, pitch=pitch, centres=centres, buses=buses, towers=towers, local=local,
                bus_track=bus_track, plates=plates, caps_height=caps_height, starts=starts,
                small_height=small_height, widths=(legs_width, caps_width, small_width))


def resistor_pad(sizes, start, key, end):
    """Left and right edge of the pad on an rppd's first (left) or second (right) end, for an
    rppd whose footprint starts at start."""
    length = sizes[f"{key}_l"]
    _, reach = resistor_footprint(sizes[f"{key}_w"], length)
    if end == "first":
        return start + RESISTOR_END - RESISTOR_END_OUTER, start + RESISTOR_END - RESISTOR_END_INNER + reach
    inner = start + length + RESISTOR_END + RESISTOR_END_INNER + reach
    return inner, inner + RESISTOR_END_OUTER - RESISTOR_END_INNER + reach


# BOTH HALVES

QUANTITIES = (
    "legs", "legs_a", "legs_b", "fingers", "fingers_a", "fingers_b", "leg_fingers", "leg_span", "pitch",
    "bars_a", "bars_b", "bus_a", "bus_b", "crossings_a", "crossings_b", "bus_run", "b_bars_under_a",
    "towers_a", "towers_b", "towers_c_in", "out_tracks", "vca_tracks", "c_in_perimeter", "c_f_perimeter",
    "c_ac_perimeter", "c_in_top", "c_ac_top", "c_byp_top", "gate_track", "gate_bus_track", "gate_b_track",
    "gate_b_bus_track", "gate_link", "out_column", "out_feeder", "out_line", "vca_feeder", "caps_feeder",
    "caps_column")


def overlap(first, second):
    return max(0.0, min(first[1], second[1]) - max(first[0], second[0]))


@functools.lru_cache(maxsize=65536)
def _quantities(items):
    sizes = dict(items)
    plans = {half: half_plan(sizes, half) for half in ("P", "N")}
    edge = max(max(plan["widths"]) for plan in plans.values())
    order, fingers, circuit = sizes["order"], sizes["fingers"], sizes["circuit"]
    legs_a, legs_b = order.count("A"), order.count("B")

    # COLUMNS
    # A gate whose bus has no tower runs it as a track, and it takes a column in each half.
    tracked = [net for net in PLATES if plans["P"]["bus_track"][net]]
    names = ("VSS",) + tuple(sorted(COLUMNS[circuit][1:] + tuple(net + half for net in tracked for half in ("N", "P"))))
    column = {name: edge + RISER_START + index * RISER_PITCH for index, name in enumerate(names)}

    # CHANNELS
    legs_channel, caps_base = channel(("OUT", "VCA"), LEGS_TOP)
    gate_channel = not plans["P"]["local"]
    caps_nets = tuple(sorted(CAPS_CHANNEL + (("G",) if gate_channel else ())))
    result = {half: {} for half in plans}
    for half, plan in plans.items():
        caps_channel, caps_top = channel(caps_nets, caps_base + plan["caps_height"])
        small_channel, _ = channel(SMALL_CHANNEL[circuit], caps_top + ROW_GAP + plan["small_height"])
        width, pitch, centres = plan["width"], plan["pitch"], plan["centres"]
        source_width, cascode_width = span(fingers, sizes["l_um"]), span(sizes["cg_fingers"], sizes["l_um"])
        bar = source_width - 2 * 0.3
        a_range, b_range = plan["buses"]["G"], plan["buses"].get("GB", (0.0, 0.0))
        straps = [(x - source_width / 2, x + source_width / 2) for x in centres]
        bars = [(x - bar / 2, x + bar / 2) for x in centres]
        q = result[half]
        q.update(legs=len(order), legs_a=legs_a, legs_b=legs_b, fingers=len(order) * fingers,
                 fingers_a=legs_a * fingers, fingers_b=legs_b * fingers, leg_fingers=fingers, leg_span=width,
                 pitch=pitch, bars_a=legs_a * bar, bars_b=legs_b * bar)
        q["towers_a"] = sum(high - low for low, high, _ in plan["towers"]["G"])
        q["towers_b"] = sum(high - low for low, high, _ in plan["towers"]["GB"])
        q["towers_c_in"] = sum(high - low for low, high, key in plan["towers"]["G"] if key == "c_in")
        q["bus_a"] = 0.0 if plan["bus_track"]["G"] else a_range[1] - a_range[0]
        q["bus_b"] = b_range[1] - b_range[0] if plan["towers"]["GB"] else 0.0
        q["crossings_a"] = 0.0 if plan["bus_track"]["G"] else sum(overlap(strap, a_range) for strap in straps)
        q["crossings_b"] = sum(overlap(strap, b_range) for strap in straps) if plan["towers"]["GB"] else 0.0
        q["bus_run"] = overlap(a_range, b_range) if q["bus_a"] and q["bus_b"] else 0.0
        q["b_bars_under_a"] = sum(overlap(item, a_range) for item, group in zip(bars, order) if group == "B") \
            if q["bus_a"] else 0.0
        for key in ("c_in", "c_f", "c_ac"):
            q[f"{key}_perimeter"] = 2 * (sizes[f"{key}_w"] + sizes[f"{key}_l"]) + 8 * PLATE_RIM
        for key in ("c_in", "c_ac", "c_byp"):
            q[f"{key}_top"] = 2 * (sizes[f"{key}_w"] + sizes[f"{key}_l"]) - 8 * TOP_INSET

        # Tracks run from their first pin to their column. The legs' OUT track starts at the first
        # CG's drain stub, the VCA track at its gate stub.
        out_column, vca_column = column[f"OUT{half}"], column["VCA"]
        starts = plan["starts"]
        out_legs = centres[0] - cascode_width / 2 - PIN_SPACE - LEG_STUB
        out_small = resistor_pad(sizes, starts["r_f"], "r_f", "first")[0]
        q["out_tracks"] = (out_column + RISER_WIDTH - out_legs) + (out_column + RISER_WIDTH - out_small)
        vca_legs = centres[0] - GATE_COLUMN
        _, _, byp_centre = plan["plates"]["c_byp"]
        vca_caps = byp_centre - (sizes["c_byp_w"] / 2 - TOP_INSET)
        pins = [vca_legs, vca_caps]
        if half in VCA_RESISTORS[circuit]:
            key, end = VCA_RESISTORS[circuit][half]
            pins.append(resistor_pad(sizes, starts[key], key, end)[0])
        q["vca_tracks"] = sum(vca_column + RISER_WIDTH - left for left in pins)

        # A gate that misses a plate runs a track from C_IN's tab along the caps' channel; a bus
        # without a tower runs as a track to its column.
        gate_tab = plan["plates"]["c_in"][1] + CAP_TAB_GAP
        if gate_channel and not plan["bus_track"]["G"]:
            q["gate_track"] = edge + 1.0 - gate_tab
        elif gate_channel:
            q["gate_track"] = column[f"G{half}"] + RISER_WIDTH - gate_tab
        else:
            q["gate_track"] = 0.0
        q["gate_bus_track"] = column[f"G{half}"] + RISER_WIDTH if plan["bus_track"]["G"] else 0.0
        q["gate_link"] = 0.0
        if not q["towers_c_in"]:
            q["gate_link"] = plan["plates"]["c_f"][1] - plan["plates"]["c_in"][1]

        # Group B reaches R_BB and its switch through the caps' and the small row's channels. With
        # towers it joins them by a column at C_AC's tab; without, its bus runs as a track too and
        # every piece goes on to a column right of the rows.
        tab_left = plan["plates"]["c_ac"][1] + CAP_TAB_GAP
        small_left = starts["switch"]
        small_right = resistor_pad(sizes, starts["r_bb"], "r_bb", "second")[1]
        if plan["bus_track"]["GB"]:
            end = column[f"GB{half}"] + RISER_WIDTH
            q["gate_b_track"] = (end - tab_left) + (end - small_left)
            q["gate_b_bus_track"] = end
        else:
            q["gate_b_track"] = CAP_TAB_WIDTH + max(small_right, tab_left + CAP_TAB_WIDTH) - small_left
            q["gate_b_bus_track"] = 0.0

        # Paths of the wiring resistance. The OUT pin is the top of its column, which in the P
        # half stands in the small row's channel and in the N half in the legs' channel.
        last = centres[-1]
        stub_right = last - cascode_width / 2 - PIN_SPACE
        out_pin = small_channel["OUT"] if half == "P" else legs_channel["OUT"]
        q["out_column"] = out_pin - legs_channel["OUT"]
        q["out_feeder"] = out_column - stub_right
        q["out_line"] = (centres[-1] - centres[0]) / 3
        q["vca_feeder"] = vca_column - (last + GATE_COLUMN)
        q["caps_feeder"] = vca_column - (vca_caps + CAP_TAB_WIDTH)
        q["caps_column"] = caps_channel["VCA"] - legs_channel["VCA"]
    return {name: (result["P"][name] + result["N"][name]) / 2 for name in QUANTITIES}


# DESIGN SIZES
# Every size the plan reads, by its path in the design dict, and the resistors of each cascode bias.
SIZES = {
    "fingers": ("legs", "fingers"), "cg_fingers": ("legs", "cg_fingers"), "order": ("legs", "order"),
    "group_a": ("legs", "group_a"), "group_b": ("legs", "group_b"), "l_um": ("transistor", "l_um"),
    "finger_um": ("transistor", "finger_um"),
    "replica_fingers": ("replica", "fingers"), "step_fingers": ("replica", "step", "fingers"),
    "switch_fingers": ("replica", "step", "switch_fingers"), "switch_l_um": ("group_b_switch", "l_um"),
    "switch_w_um": ("group_b_switch", "w_um"),
    **{f"{key}_{edge}": ("capacitors", key, f"{edge}_um") for key in CAPS + ("c_n",) for edge in ("w", "l")},
    **{f"{key}_{edge}": ("resistors", key, f"{edge}_um")
       for key in ("r_b", "r_bb", "r_f", "r_sh", "r_lowpwr_top", "r_lowpwr_bot") for edge in ("w", "l")},
}
BIAS_SIZES = {circuit: {f"{key}_{edge}": ("resistors", key, f"{edge}_um") for key in keys for edge in ("w", "l")}
              for circuit, keys in CIRCUITS.items()}


def design_sizes(design):
    """The sizes of SIZES and of the design's cascode bias, each a scalar or an array over
    candidates, and the bias circuit as circuit. A step of no fingers may leave out its switch,
    which is then not drawn."""
    circuit = design.get("cascode_bias", "divider") if isinstance(design, dict) else "divider"
    if not isinstance(circuit, str) or circuit not in CIRCUITS:
        raise DrawnError(f"cascode_bias {circuit!r} is not one of {', '.join(CIRCUITS)}, whose rows the "
                         "wiring's rule holds")
    result = {"circuit": circuit}
    for name, path in {**SIZES, **BIAS_SIZES[circuit]}.items():
        if name == "cg_fingers" and "cg_fingers" not in design.get("legs", {}):
            result[name] = result["fingers"]
            continue
        if name == "switch_fingers" and "switch_fingers" not in design.get("replica", {}).get("step", {}) \
                and not np.any(np.asarray(result.get("step_fingers", 1))):
            result[name] = 0
            continue
        value = design
        for key in path:
            if not isinstance(value, dict) or key not in value:
                raise DrawnError(f"the design has no {'.'.join(path)}, which the wiring's rule reads")
            value = value[key]
        result[name] = value
    if np.any(np.asarray(result["finger_um"]) != FINGER_UM):
        raise DrawnError(f"transistor.finger_um {result['finger_um']} is not the {FINGER_UM:g} um of the first "
                         "layout, whose row heights the rule holds")
    return result


LEG_QUANTITIES = ("leg_fingers", "leg_span", "pitch")


def leg_quantities(design):
    """The quantities of one leg, which read only the legs' fingers (CS and CG) and length."""
    sizes = {}
    for name in ("fingers", "l_um", "finger_um"):
        value = design
        for key in SIZES[name]:
            if not isinstance(value, dict) or key not in value:
                raise DrawnError(f"the design has no {'.'.join(SIZES[name])}, which the wiring's rule reads")
            value = value[key]
        sizes[name] = np.asarray(value, dtype=float)
    if np.any(sizes["finger_um"] != FINGER_UM):
        raise DrawnError(f"transistor.finger_um {sizes['finger_um']} is not the {FINGER_UM:g} um of the first "
                         "layout, whose row heights the rule holds")
    sizes["cg_fingers"] = np.asarray(design["legs"].get("cg_fingers", sizes["fingers"]), dtype=float)
    width = np.maximum(span(sizes["fingers"], sizes["l_um"]), span(sizes["cg_fingers"], sizes["l_um"]))
    result = {"leg_fingers": sizes["fingers"], "leg_span": width,
              "pitch": (width / 2 + PIN_SPACE + LEG_STUB) - (-width / 2 - PIN_SPACE - LEG_STUB) + GAP}
    return {name: value if np.ndim(value) else float(value) for name, value in result.items()}


def quantities(design):
    """QUANTITIES of a design, the mean of both halves, as floats, or as arrays where the design
    holds arrays of sizes over candidates."""
    sizes = design_sizes(design)
    names = list(sizes)
    arrays = np.broadcast_arrays(*[np.asarray(sizes[name], dtype=object) for name in names])
    shape = arrays[0].shape
    flat = [array.reshape(-1) for array in arrays]
    rows = []
    for index in range(flat[0].size):
        items = tuple((name, scalar(name, column[index])) for name, column in zip(names, flat))
        check_order(dict(items))
        rows.append(_quantities(items))
    if not shape:
        return rows[0]
    return {name: np.array([row[name] for row in rows]).reshape(shape) for name in QUANTITIES}


def scalar(name, value):
    if name == "circuit":
        return value
    if name == "order":
        if not isinstance(value, str):
            raise DrawnError(f"legs.order {value!r} is not a string of A and B")
        return value
    path = ".".join({**SIZES, **BIAS_SIZES["divider"], **BIAS_SIZES["stack"]}[name])
    try:
        number = float(value)
    except (TypeError, ValueError):
        raise DrawnError(f"{path} {value!r} is not a number") from None
    if not math.isfinite(number) or number < 0:
        raise DrawnError(f"{path} {value!r} is not a size")
    return number


def check_order(sizes):
    order = sizes["order"]
    if set(order) - {"A", "B"}:
        raise DrawnError(f"leg order {order} holds a letter other than A and B")
    if order.count("A") != sizes["group_a"] or order.count("B") != sizes["group_b"]:
        raise DrawnError(f"leg order {order} does not hold {sizes['group_a']:g} A and {sizes['group_b']:g} B legs")
    for name in ("fingers", "cg_fingers"):
        if sizes[name] < 1 or sizes[name] != int(sizes[name]):
            raise DrawnError(f"legs.{name} {sizes[name]:g} is not a count")
