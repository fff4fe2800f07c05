import json
import math
import resource
import time
from dataclasses import dataclass

import numpy as np
import sympy as sp

from athwartcap import candidate as candidate_module
from athwartcap import corners, halfmodel, nodal, operating, passives, routh, stability, tables
from athwartcap import design as design_module
from athwartcap.halfmodel import GAIN_HZ, MODES, PORT_OHM, Structure

CHUNK = 32                              # candidates per batch; the cm pencil of 32 is 124 MB
OPERATING_KEYS = ("transistor", "legs", "replica", "group_b_switch", "bias_current_ua")
OPERATING_RESISTORS = ("r_lowpwr_top", "r_lowpwr_bot", "r_bb")     # and those of the cascode bias
STAGES = ("operating", "elements", "sweeps", "denominators", "routh")
PASSES = {("point", "sweep"): "all figures", ("point",): "point figures", ("sweep",): "mu sweep"}


class ScreenError(ValueError):
    pass


# FIGURE NAMES
# In the order halfmodel.design_figures returns them.
def figure_names():
    names = []
    for mode in MODES:
        names += [f"s21_{mode}_db", f"s11_{mode}_db", f"mu_min_{mode}", f"mu_min_{mode}_hz",
                  f"mu_wide_min_{mode}", f"mu_wide_min_{mode}_hz", f"mu_prime_min_{mode}",
                  f"mu_cm_min_{mode}", f"mu_cm_min_{mode}_hz"]
        for kind in halfmodel.KINDS:
            names += [f"routh_core_{kind}_{mode}", f"routh_full_{kind}_{mode}", f"degree_{kind}_{mode}",
                      f"states_{kind}_{mode}", f"origin_{kind}_{mode}", f"origin_core_{kind}_{mode}"]
    return names + ["gain_spread_db", "idd_high_ma", "idd_low_ma", "idd_ratio"]


def empty_figures(count):
    result = {}
    for name in figure_names():
        if name.startswith("routh_"):
            result[name] = np.empty(count, dtype=object)
        elif name.split("_")[0] in ("degree", "states", "origin"):
            result[name] = np.zeros(count, dtype=int)
        else:
            result[name] = np.full(count, np.nan)
    return result


def row(figures, index):
    """The figures of one candidate as a dict, as halfmodel.design_figures gives them."""
    return {name: (values[index].item() if isinstance(values[index], np.generic) else values[index])
            for name, values in figures.items()}


# CANDIDATE CHECKS
def _label(index, item):
    return f"candidate {index}" + (f" ({item.name})" if getattr(item, "name", "") else "")


def check(candidates, count):
    """Every candidate a Candidate with whole device numbers and finite positive passives."""
    for index, item in enumerate(candidates):
        label = _label(index, item)
        if not isinstance(item, candidate_module.Candidate):
            raise ScreenError(f"{label} is a {type(item).__name__}, not a Candidate")
        for field, low, high in (("fingers", 1, None), ("group_b", 1, count - 1), ("step_fingers", 0, None)):
            value = getattr(item, field)
            if isinstance(value, bool) or not isinstance(value, (int, np.integer)):
                raise ScreenError(f"{label}: {field} must be a whole number, not {value!r}")
            if value < low or (high is not None and value > high):
                limit = f"{low} to {high}" if high is not None else f"at least {low}"
                raise ScreenError(f"{label}: {field} must be {limit}, not {value}")
        # The device keys leave CG fingers out, so a candidate with its own would be modelled wrongly.
        if item.cg_fingers is not None and item.cg_fingers != item.fingers:
            raise ScreenError(f"{label}: the screen draws CG legs as wide as CS legs, not {item.cg_fingers!r} "
                              f"CG fingers to {item.fingers} CS fingers")
        for field in ("r_b", "r_f", "c_f", "r_sh", "c_in"):
            value = getattr(item, field)
            if field == "r_f" and value is None:
                continue
            if not _positive(value):
                raise ScreenError(f"{label}: {field} must be a finite positive number, not {value!r}")
        if item.c_n_place not in candidate_module.PLACES:
            raise ScreenError(f"{label}: C_N place {item.c_n_place!r} is not one of "
                              f"{', '.join(candidate_module.PLACES)}")
        if item.c_n_place == "output" and not _positive(item.c_n_output_f):
            raise ScreenError(f"{label}: C_N at the output must be a finite positive capacitance, "
                              f"not {item.c_n_output_f!r}")


def _positive(value):
    if isinstance(value, bool) or not isinstance(value, (int, float, np.integer, np.floating)):
        return False
    return math.isfinite(value) and value > 0


# DRAWN SIZES
# The sizes of candidate.design_of, for arrays of values, so the drawn sizes are exactly those
# of the design files.
def resistor_lengths(ohm, width_um, candidates, field, folder=tables.FOLDER):
    try:
        return candidate_module.resistor_length(ohm, width_um, folder)
    except candidate_module.CandidateError as error:
        index = error.index
        raise ScreenError(f"{_label(index, candidates[index])}: {field} of {error}") from None


def cmim_sides(farad, candidates, field, folder=tables.FOLDER):
    wanted = np.asarray(farad, dtype=float)
    try:
        return candidate_module.snap(passives.cmim_side(wanted, candidate_module.DRAW_CORNER, folder))
    except passives.PassiveError:
        for index, value in enumerate(wanted):
            try:
                passives.cmim_side(value, candidate_module.DRAW_CORNER, folder)
            except passives.PassiveError as error:
                raise ScreenError(f"{_label(index, candidates[index])}: {field} of {error}") from None
        raise


# OPERATING POINTS
# operating.solve reads only the parts of a design in OPERATING_KEYS, its cascode bias and
# operating_resistors, so one point serves every candidate with the same fingers, group B legs
# and step fingers.
_POINTS = {}


def operating_resistors(design):
    return OPERATING_RESISTORS + design_module.CIRCUITS[design_module.cascode_bias(design)]


def operating_key(design):
    parts = {key: design[key] for key in OPERATING_KEYS}
    parts["cascode_bias"] = design_module.cascode_bias(design)
    parts["resistors"] = {key: design["resistors"][key] for key in operating_resistors(design)}
    return json.dumps(parts, sort_keys=True)


def operating_point(design, corner, mode, folder=tables.FOLDER, form="schematic", wired=False):
    book = tables.load(corner, folder)
    key = (id(book), str(book.path), getattr(corner, "name", corner), mode, operating_key(design), form, wired)
    if key not in _POINTS:
        _POINTS[key] = operating.solve(design, corner, mode, folder, form, wired)
    return _POINTS[key]


@dataclass
class DeviceSet:
    """Operating points and C_N per leg of every device key met, as arrays over the keys."""
    index: np.ndarray                   # key of each candidate
    values: dict                        # mode -> symbol -> (keys,) array
    idd: dict                           # mode -> (keys,)
    c_n_side_um: np.ndarray             # per-leg C_N side from the neutralisation condition, NaN if unused


def device_set(candidates, corner, base, folder=tables.FOLDER, extracted=False):
    keys, index = {}, np.empty(len(candidates), dtype=int)
    shared = set()
    for position, item in enumerate(candidates):
        index[position] = keys.setdefault((item.fingers, item.group_b, item.step_fingers), len(keys))
        if item.c_n_place == "cascode":
            shared.add(index[position])
    values = {mode: {} for mode in MODES}
    idd = {mode: np.empty(len(keys)) for mode in MODES}
    sides = np.full(len(keys), np.nan)
    for (fingers, group_b, step), number in keys.items():
        try:
            _device_key(candidate_module.Candidate(fingers, group_b, step, 1.0, None, 1.0, 1.0, 1.0), number,
                        corner, base, values, idd, sides, number in shared, folder, extracted)
        except (operating.OperatingError, tables.TableError, passives.PassiveError,
                candidate_module.CandidateError, halfmodel.ModelError) as error:
            raise ScreenError(f"{fingers} fingers, {group_b} group B legs, {step} step fingers: {error}") from None
    return DeviceSet(index, values, idd, sides)


def _device_key(item, number, corner, base, values, idd, sides, share, folder, extracted):
    drawn = _device_design(item, base)
    form = "extracted" if extracted else "schematic"
    for mode in MODES:
        point = operating_point(drawn, corner, mode, folder, form, extracted)
        for name, value in halfmodel.device_values(point).items():
            values[mode].setdefault(name, np.empty(len(sides)))[number] = value
        idd[mode][number] = point.idd

    # A key without a candidate at the cascode place draws no share, so its area is not checked.
    if share:
        draw = operating_point(drawn, candidate_module.DRAW_CORNER, "high", folder, form, extracted)
        sides[number] = halfmodel.neutralisation_of(draw, drawn, candidate_module.DRAW_CORNER, folder,
                                                    extracted)[1]


def _device_design(item, base):
    """design_of without the passives, which the operating point does not read."""
    drawn = candidate_module.device_design(item, base)
    drawn["resistors"] = {key: drawn["resistors"][key] for key in operating_resistors(drawn)}
    drawn["capacitors"] = {}
    return drawn


# NUMERIC STAMPS
@dataclass
class Stamps:
    symbols: list
    size: int
    g: list                             # (row, column, function of the symbol vector)
    c: list


_STAMPS = {}


def stamps(structure):
    if structure not in _STAMPS:
        net = halfmodel.network(structure)
        symbols = sorted(net.symbols, key=str)
        g, c = net.mna()

        def entries(matrix):
            return [(i, j, sp.lambdify([symbols], matrix[i, j], "numpy"))
                    for i in range(matrix.rows) for j in range(matrix.cols) if matrix[i, j] != 0]
        _STAMPS[structure] = Stamps([symbol.name for symbol in symbols], g.rows, entries(g), entries(c))
    return _STAMPS[structure]


def matrices(structure, values, count):
    """G_m and C_m of a structure for count candidates, each (count, n, n)."""
    table = stamps(structure)
    vector = [np.broadcast_to(np.asarray(values[name], dtype=float), (count,)) for name in table.symbols]
    result = []
    for entries in (table.g, table.c):
        matrix = np.zeros((count, table.size, table.size))
        for i, j, function in entries:
            matrix[:, i, j] = function(vector)
        result.append(matrix)
    return result


# SWEEPS
def sparameters(structure, g, c, frequency):
    """2-port S of count candidates, (count, points, 2, 2), as halfmodel.sparameters."""
    net = halfmodel.network(structure)
    ports = halfmodel.ports(structure)
    omega = 2 * np.pi * np.asarray(frequency, dtype=float)
    # g + j omega c as halfmodel forms it gives exactly these real and imaginary parts.
    pencil = np.empty((len(g), len(omega)) + g.shape[1:], dtype=complex)
    pencil.real = g[:, None, :, :]
    np.multiply(omega[None, :, None, None], c[:, None, :, :], out=pencil.imag)
    rhs = np.zeros((1, 1, g.shape[1], 2), dtype=complex)
    for column, port in enumerate(ports):
        rhs[0, 0, net.index[port], column] = 2.0 / PORT_OHM
    voltages = np.linalg.solve(pencil, rhs)
    del pencil
    result = np.empty(voltages.shape[:2] + (2, 2), dtype=complex)
    for row, other in enumerate(ports):
        result[:, :, row, :] = voltages[:, :, net.index[other], :]
        result[:, :, row, row] -= 1.0
    return result


def band_minimum(frequency, values, start, stop):
    inside = (frequency >= start * (1 - 1e-9)) & (frequency <= stop * (1 + 1e-9))
    if not inside.any():
        raise ScreenError(f"no sweep point between {start:g} and {stop:g} Hz")
    columns = np.flatnonzero(inside)
    where = columns[np.argmin(values[:, columns], axis=1)]
    return values[np.arange(len(values)), where], frequency[where]


# DENOMINATORS
def characteristic(structure, g, c, labels):
    """nodal.characteristic over candidates: a list of (members, coefficients of each member)
    with one entry per pattern of reactive unknowns, and the degree of each candidate."""
    net = halfmodel.network(structure)
    origin = net.origin_roots()
    count = len(g)
    reactive = (np.abs(c).sum(axis=1) + np.abs(c).sum(axis=2)) > 0
    coefficients, degrees = [], np.zeros(count, dtype=int)
    patterns, groups = np.unique(reactive, axis=0, return_inverse=True)
    for number, pattern in enumerate(patterns):
        members = np.flatnonzero(groups.ravel() == number)
        keep, drop = np.flatnonzero(pattern), np.flatnonzero(~pattern)
        gm, cm = g[members], c[members]
        g_kk = gm[:, keep][:, :, keep]
        if len(drop):
            g_dd = gm[:, drop][:, :, drop]
            singular = np.abs(np.linalg.det(g_dd)) == 0
            if singular.any():
                raise ScreenError(f"{labels[members[np.flatnonzero(singular)[0]]]}: the resistive part of the "
                                  "network is singular")
            g_kk = g_kk - gm[:, keep][:, :, drop] @ np.linalg.solve(g_dd, gm[:, drop][:, :, keep])
        c_kk = cm[:, keep][:, :, keep]
        condition = np.linalg.cond(c_kk)
        if (condition > 1e14).any():
            raise ScreenError(f"{labels[members[np.flatnonzero(condition > 1e14)[0]]]}: the capacitance matrix "
                              "is singular after the resistive nodes are eliminated")
        state = -np.linalg.solve(c_kk, g_kk)
        roots = np.linalg.eigvals(state).astype(complex)
        degree = roots.shape[1]
        if origin:
            order = np.argsort(np.abs(roots), axis=1)
            roots = np.take_along_axis(roots, order, axis=1)
            smallest, roots = roots[:, :origin], roots[:, origin:]
            bound = 1e-9 * np.linalg.norm(state, axis=(1, 2))
            if roots.shape[1]:
                bound = np.minimum(bound, 1e-6 * np.abs(roots).min(axis=1))
            wrong = np.abs(smallest).max(axis=1) > bound
            if smallest.shape[1] < origin or wrong.any():
                where = int(np.flatnonzero(wrong)[0]) if wrong.any() else 0
                raise ScreenError(f"{labels[members[where]]}: expected {origin} structural root(s) at the "
                                  f"origin, but the smallest roots are {smallest[where]}")
        coefficients.append((members, poly(roots)))
        degrees[members] = degree
    return coefficients, degrees


def poly(roots):
    """Real parts of np.poly of each row of roots, ascending. The products are ordered as written
    here, so the result agrees with np.poly to rounding only. A row whose product overflows is
    given in s / 2^k as nodal.monic gives it."""
    result = _products(roots)
    for row in np.flatnonzero(~np.isfinite(result).all(axis=1) & np.isfinite(roots).all(axis=1)):
        result[row] = nodal.monic(roots[row])
    return result


def _products(roots):
    count, order = roots.shape
    result = np.zeros((count, order + 1), dtype=complex)
    result[:, 0] = 1.0
    with np.errstate(over="ignore", invalid="ignore"):
        for k in range(order):
            result[:, 1:k + 2] = result[:, 1:k + 2] + result[:, :k + 1] * (-roots[:, k:k + 1])
    return np.real(result)[:, ::-1]


def core_coefficients(structure, values, count):
    symbols, functions, _ = halfmodel._core_symbolic(halfmodel.core_of(structure))
    vector = [np.broadcast_to(np.asarray(values[symbol.name], dtype=float), (count,)) for symbol in symbols]
    return np.stack([np.broadcast_to(np.asarray(function(vector), dtype=float), (count,))
                     for function in functions], axis=1)


# EVALUATION
def evaluate(candidates, corner, folder=tables.FOLDER, progress=None, base=None, survivors=None, timer=None,
             extracted=False):
    """halfmodel.design_figures of every candidate at one corner, as arrays over the candidates
    in a dict by figure name, with the Routh verdicts as strings.

    With survivors (a function of the figures that returns a mask over the candidates), the
    2.45 GHz point, the denominators and the supply currents come first, and only the candidates
    it keeps are swept. The mu figures of the others are NaN. progress(done, total, name) is
    called after each batch of each pass, with the pass named as in PASSES. timer, a dict,
    collects seconds by stage. extracted takes the legs in the extracted device form with the
    back-annotated wiring (candidate.variant_of)."""
    candidates = list(candidates)
    clock = timer if timer is not None else {}
    for stage in STAGES:
        clock.setdefault(stage, 0.0)
    corner = corner if isinstance(corner, corners.Corner) else corners.find(corner)
    tables.load(corner, folder)
    tables.load(candidate_module.DRAW_CORNER, folder)
    base = base if base is not None else design_module.load()
    check(candidates, len(base["legs"]["order"]))
    result = empty_figures(len(candidates))
    if not candidates:
        return result
    labels = [_label(index, item) for index, item in enumerate(candidates)]

    # DRAWN SIZES AND OPERATING POINTS
    started = time.perf_counter()
    sizes = drawn_sizes(candidates, base, folder)
    clock["elements"] += time.perf_counter() - started
    started = time.perf_counter()
    devices = device_set(candidates, corner, base, folder, extracted)
    clock["operating"] += time.perf_counter() - started
    for mode in MODES:
        result[f"idd_{mode}_ma"] = devices.idd[mode][devices.index] * 1e3
    result["idd_ratio"] = devices.idd["low"][devices.index] / devices.idd["high"][devices.index]
    context = Context(candidates, corner, base, sizes, devices, labels, result, clock, folder, extracted)

    everyone = np.arange(len(candidates))
    if survivors is None:
        _passes(context, everyone, ("point", "sweep"), progress)
    else:
        _passes(context, everyone, ("point",), progress)
        result["gain_spread_db"] = np.abs(result["s21_high_db"] - result["s21_low_db"])
        keep = np.asarray(survivors(result), dtype=bool)
        if keep.shape != everyone.shape:
            raise ScreenError(f"survivors gave a mask of shape {keep.shape} for {len(candidates)} candidates")
        _passes(context, everyone[keep], ("sweep",), progress)
    result["gain_spread_db"] = np.abs(result["s21_high_db"] - result["s21_low_db"])
    return {name: result[name] for name in figure_names()}


def stable(figures):
    """Survivors with every Routh verdict stable."""
    names = [name for name in figures if name.startswith("routh_")]
    return np.logical_and.reduce([figures[name] == routh.STABLE for name in names])


@dataclass
class Context:
    candidates: list
    corner: corners.Corner
    base: dict
    sizes: dict
    devices: DeviceSet
    labels: list
    result: dict
    clock: dict
    folder: object
    extracted: bool = False


def _passes(context, chosen, parts, progress):
    """Batches of one structure each over the chosen candidates."""
    placement = np.array(["output" if context.candidates[k].c_n_place == "output" else "cascode" for k in chosen])
    feedback = np.array([context.candidates[k].r_f is not None for k in chosen], dtype=bool)
    done = 0
    for where in ("output", "cascode"):
        for closed in (True, False):
            members = chosen[(placement == where) & (feedback == closed)] if len(chosen) else chosen
            for start in range(0, len(members), CHUNK):
                batch = members[start:start + CHUNK]
                _evaluate_batch(context, batch, where, closed, parts)
                done += len(batch)
                if progress is not None:
                    progress(done, len(chosen), PASSES[parts])


def drawn_sizes(candidates, base, folder=tables.FOLDER):
    widths = candidate_module.RESISTOR_WIDTH_UM
    sizes = {}
    for key in ("r_b", "r_sh"):
        ohm = np.array([getattr(item, key) for item in candidates], dtype=float)
        sizes[key] = (widths[key], resistor_lengths(ohm, widths[key], candidates, key, folder))
    open_feedback = np.array([item.r_f is None for item in candidates])
    ohm = np.array([item.r_f if item.r_f is not None else np.nan for item in candidates], dtype=float)
    lengths = np.full(len(candidates), float(base["resistors"]["r_f"]["l_um"]))
    width = np.full(len(candidates), float(base["resistors"]["r_f"]["w_um"]))
    if (~open_feedback).any():
        closed = np.flatnonzero(~open_feedback)
        lengths[closed] = resistor_lengths(ohm[closed], widths["r_f"], [candidates[k] for k in closed], "r_f",
                                           folder)
        width[closed] = widths["r_f"]
    sizes["r_f"] = (width, lengths)
    for key in ("c_f", "c_in"):
        sizes[key] = cmim_sides(np.array([getattr(item, key) for item in candidates], dtype=float),
                                candidates, key, folder)
    output = np.array([item.c_n_place == "output" for item in candidates])
    side = np.full(len(candidates), float(base["capacitors"]["c_n"]["w_um"]))
    if output.any():
        chosen = np.flatnonzero(output)
        side[chosen] = cmim_sides(np.array([candidates[k].c_n_output_f for k in chosen]),
                                  [candidates[k] for k in chosen], "c_n", folder)
    sizes["c_n"] = side
    sizes["group_b"] = np.array([item.group_b for item in candidates], dtype=float)
    sizes["fingers"] = np.array([item.fingers for item in candidates], dtype=float)
    sizes["step_fingers"] = np.array([item.step_fingers for item in candidates], dtype=float)
    count = len(base["legs"]["order"])
    sizes["order"] = np.array([candidate_module.leg_order(count, item.group_b) for item in candidates], dtype=object)
    sizes["none"] = np.array([item.c_n_place == "none" for item in candidates])
    return sizes


def _batch_design(batch, base, sizes, count):
    resistors = dict(base["resistors"])
    for key in ("r_b", "r_sh"):
        width, lengths = sizes[key]
        resistors[key] = {"w_um": width, "l_um": lengths[batch]}
    width, lengths = sizes["r_f"]
    resistors["r_f"] = {"w_um": width[batch], "l_um": lengths[batch]}
    capacitors = dict(base["capacitors"])
    for key in ("c_f", "c_in", "c_n"):
        capacitors[key] = {"w_um": sizes[key][batch], "l_um": sizes[key][batch]}
    group_b = sizes["group_b"][batch]
    replica = dict(base["replica"], step=dict(base["replica"]["step"], fingers=sizes["step_fingers"][batch]))
    return {"resistors": resistors, "capacitors": capacitors, "transistor": base["transistor"], "replica": replica,
            "group_b_switch": base["group_b_switch"], "cascode_bias": design_module.cascode_bias(base),
            "legs": {"group_a": count - group_b, "group_b": group_b, "fingers": sizes["fingers"][batch],
                     "order": sizes["order"][batch]}}


def _batch_values(context, batch, placement, mode):
    devices, sizes, corner = context.devices, context.sizes, context.corner
    keys = devices.index[batch]
    values = {name: array[keys] for name, array in devices.values[mode].items()}
    leg = None
    if placement == "cascode":
        side = devices.c_n_side_um[keys]
        drawn_share = ~sizes["none"][batch]
        leg = np.zeros(len(batch))
        if drawn_share.any():
            leg[drawn_share] = passives.capacitance(side[drawn_share], side[drawn_share], corner, context.folder)
    drawn = _batch_design(batch, context.base, sizes, len(context.base["legs"]["order"]))
    values.update(halfmodel.passive_values(drawn, corner, placement, leg, context.folder))
    if context.extracted:
        values.update(halfmodel.wiring_values(drawn))
    return values


def _evaluate_batch(context, batch, placement, closed, parts):
    result, clock, size = context.result, context.clock, len(batch)
    names = [context.labels[k] for k in batch]
    frequency = halfmodel.sweep_frequencies()
    grid = {("point", "sweep"): np.append(frequency, GAIN_HZ), ("point",): np.array([GAIN_HZ]),
            ("sweep",): frequency}[parts]
    for mode in MODES:
        started = time.perf_counter()
        values = _batch_values(context, batch, placement, mode)
        clock["elements"] += time.perf_counter() - started

        for kind in halfmodel.KINDS:
            structure = Structure(kind, "full", mode, placement, closed, context.extracted,
                                  design_module.cascode_bias(context.base))
            started = time.perf_counter()
            g, c = matrices(structure, values, size)
            finite = np.isfinite(g).all(axis=(1, 2)) & np.isfinite(c).all(axis=(1, 2))
            if not finite.all():
                raise ScreenError(f"{names[int(np.flatnonzero(~finite)[0])]}: non-finite element value")
            clock["elements"] += time.perf_counter() - started

            # SWEEPS AND THE 2.45 GHZ POINT
            started = time.perf_counter()
            if kind == "dm" or "sweep" in parts:
                s = sparameters(structure, g, c, grid if kind == "dm" else frequency)
                bad = ~np.isfinite(s).all(axis=(1, 2, 3))
                if bad.any():
                    raise ScreenError(f"{names[int(np.flatnonzero(bad)[0])]}: S-parameters hold a non-finite value")
                if kind == "dm" and "point" in parts:
                    point, s = s[:, -1], s[:, :-1]
                    result[f"s21_{mode}_db"][batch] = halfmodel.db(point[:, 1, 0])
                    result[f"s11_{mode}_db"][batch] = halfmodel.db(point[:, 0, 0])
                if "sweep" in parts:
                    _sweep_figures(result, batch, kind, mode, frequency, s)
                del s
            clock["sweeps"] += time.perf_counter() - started
            if "point" not in parts:
                continue

            # DENOMINATORS
            started = time.perf_counter()
            full, degree = characteristic(structure, g, c, names)
            core = core_coefficients(structure, values, size)
            clock["denominators"] += time.perf_counter() - started
            started = time.perf_counter()
            net = halfmodel.network(structure)
            result[f"routh_core_{kind}_{mode}"][batch] = routh.routh_many(core).verdict
            for members, coefficients in full:
                result[f"routh_full_{kind}_{mode}"][batch[members]] = routh.routh_many(coefficients).verdict
            result[f"degree_{kind}_{mode}"][batch] = degree
            result[f"states_{kind}_{mode}"][batch] = net.states()
            result[f"origin_{kind}_{mode}"][batch] = net.origin_roots()
            result[f"origin_core_{kind}_{mode}"][batch] = halfmodel.core_origin_roots(structure)
            clock["routh"] += time.perf_counter() - started


def _sweep_figures(result, batch, kind, mode, frequency, s):
    low, high = halfmodel.SWEEP_START_HZ, halfmodel.SWEEP_STOP_HZ
    if kind == "dm":
        mu = stability.mu(s)
        for figure, start in (("mu_min", halfmodel.BAND_START_HZ), ("mu_wide_min", low)):
            result[f"{figure}_{mode}"][batch], result[f"{figure}_{mode}_hz"][batch] = band_minimum(
                frequency, mu, start, high)
        result[f"mu_prime_min_{mode}"][batch] = band_minimum(frequency, stability.mu_prime(s), low, high)[0]
    else:
        result[f"mu_cm_min_{mode}"][batch], result[f"mu_cm_min_{mode}_hz"][batch] = band_minimum(
            frequency, stability.mu(s), low, high)


# BENCHMARK
SAMPLE_SEED = 20261224
OPEN_FEEDBACK_SHARE = 0.125


def sample(count, seed=SAMPLE_SEED):
    """Random points of the sizing grid's ranges, with C_N at the cascode node."""
    draw = np.random.default_rng(seed)
    result = []
    for number in range(count):
        fingers, group_b, step = (int(draw.integers(11, 16)), int(draw.integers(1, 4)), int(draw.integers(0, 3)))
        r_b, c_f, r_sh, c_in = (draw.uniform(300, 1000), draw.uniform(2e-12, 6e-12), draw.uniform(300, 1000),
                                draw.uniform(3e-12, 7e-12))
        r_f = None if draw.uniform() < OPEN_FEEDBACK_SHARE else float(np.exp(draw.uniform(np.log(2e3), np.log(40e3))))
        result.append(candidate_module.Candidate(fingers, group_b, step, float(r_b), r_f, float(c_f), float(r_sh),
                                                 float(c_in), name=f"sample{number}"))
    return result


def benchmark(count, corner="tt", seed=SAMPLE_SEED, survivors=None, folder=tables.FOLDER):
    """Seconds by stage for a sample, first with empty operating point caches and then again."""
    if isinstance(count, bool) or not isinstance(count, (int, np.integer)) or count < 1:
        raise ScreenError(f"the sample count must be a positive whole number, not {count!r}")
    if isinstance(seed, bool) or not isinstance(seed, (int, np.integer)) or seed < 0:
        raise ScreenError(f"the sample seed must be a whole number of 0 or more, not {seed!r}")
    corner = corner if isinstance(corner, corners.Corner) else corners.find(corner)
    _POINTS.clear()
    items = sample(count, seed)
    runs = []
    for _ in range(2):
        clock = {}
        started = time.perf_counter()
        figures = evaluate(items, corner, folder, survivors=survivors, timer=clock)
        clock["total"] = time.perf_counter() - started
        clock["swept"] = int(np.isfinite(figures["mu_min_high"]).sum())
        runs.append(clock)
    return runs


def report(count, corner="tt", seed=SAMPLE_SEED, stable_first=False, folder=tables.FOLDER):
    runs = benchmark(count, corner, seed, stable if stable_first else None, folder)
    lines = [f"{count} candidates at {corner}, seed {seed}" + (", stable ones swept" if stable_first else "")]
    for label, clock in zip(("first run", "second run"), runs):
        split = ", ".join(f"{stage} {clock[stage]:.2f} s" for stage in STAGES)
        lines.append(f"{label}: {clock['total']:.2f} s, {count / clock['total']:.0f} candidates/s, "
                     f"{clock['swept']} swept ({split})")
    lines.append(f"peak resident memory {resource.getrusage(resource.RUSAGE_SELF).ru_maxrss / 1024:.0f} MB")
    return "\n".join(lines)
