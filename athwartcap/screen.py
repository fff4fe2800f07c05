import argparse
import csv
import itertools
import math
import sys
import time
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np

from athwartcap import candidate as candidate_module
from athwartcap import corners as corners_module
from athwartcap import design as design_module
from athwartcap import halfmodel, nodal, operating, passives, routh, rst, screenmodel, stability, tables, variants
from athwartcap.candidate import Candidate

ROOT = design_module.ROOT
OUT = ROOT / "build" / "screen"
REPORT = ROOT / "doc" / "sizing_report.rst"
BEGIN = ".. screen table, written by athwartcap screen run --write-report"
END = ".. end of screen table"
TOP = 20
PROGRESS_STEP = 2000                    # candidates between progress lines of a pass

# GRID
# Passive values are targets at tt; candidate.design_of draws them on the kit's grid.
GRID = {
    "fingers": (11, 12, 13, 14, 15),
    "group_b": (1, 2, 3),
    "step_fingers": (0, 1, 2),
    "r_b": (300.0, 450.0, 700.0, 1000.0),
    "r_f": (2e3, 3e3, 5e3, 10e3, 20e3, 40e3),
    "c_f": (2e-12, 4e-12, 6e-12),
    "r_sh": (300.0, 400.0, 600.0, 1000.0),
    "c_in": (3e-12, 5e-12, 7e-12),
}

# DRAWABLE RANGES
# The layout generators draw every value from the least to the greatest of each axis; the
# grid-end designs (athwartcap.gridends) pass DRC and LVS at both ends. GRID stays inside.
DRAWN = {
    "fingers": (11, 15),
    "cg_fingers": (9, 17),
    "group_b": (1, 3),
    "step_fingers": (0, 2),
    "r_b": (300.0, 5000.0),
    "r_f": (2e3, 40e3),
    "r_sh": (300.0, 3000.0),
    "c_f": (2e-12, 6e-12),
    "c_in": (3e-12, 7e-12),
}

SMALL_GRID = {
    "fingers": (12, 13),
    "group_b": (1, 2),
    "step_fingers": (0, 1),
    "r_b": (450.0, 1000.0),
    "r_f": (3e3, 20e3),
    "c_f": (4e-12,),
    "r_sh": (400.0, 1000.0),
    "c_in": (5e-12,),
}

# ROWS THE SCREEN JUDGES
# Model figure of each limits-file figure. The compression rows (ocp1db_high_dbm,
# vstress_max_v, pae_high_pct) need the transient bench and are left to the ngspice confirmation.
FIGURES = {
    "sparam.mu_min_high": "mu_min_high", "sparam.mu_min_low": "mu_min_low",
    "sparam.mu_wide_min_high": "mu_wide_min_high", "sparam.mu_wide_min_low": "mu_wide_min_low",
    "sparam.s21_high_db": "s21_high_db", "sparam.gain_spread_db": "gain_spread_db",
    "sparam.s11_high_db": "s11_high_db", "sparam.s11_low_db": "s11_low_db",
    "sparam.mu_cm_min_high": "mu_cm_min_high", "sparam.mu_cm_min_low": "mu_cm_min_low",
    "supply.idd_high_ma": "idd_high_ma", "supply.idd_ratio": "idd_ratio",
}
GAIN_ROW = "s21_high_db"

# The screen models the legs as the layout's extraction writes them, one-finger devices with
# pre_layout = 0, with the wiring of the back-annotation table.
EXTRACTED = True
RANK_FIGURE = "s21_high_db"

# ALLOWANCES
# How far the model (extracted device form with the back-annotated wiring) sits on the passing side
# of the layout figures, largest over tt, ss_hot and ff_cold and over both signed-off layouts,
# rounded up: the first driver (tests/fixtures/signoff_run, tests/cases/model_residual.csv, python3
# -m athwartcap.residual) and the second layout, whose figures the model predicted before it was
# built (tests/fixtures/signoff_run_second, tests/cases/model_residual_second.csv, python3 -m
# athwartcap.prediction). A row on which the model is pessimistic at every corner of both holds
# none. The supply current of the second layout lies 0.06 to 0.09 mA above the model, the first
# driver's 0.05 to 0.07 mA below it. S21, which the screen ranks by and never rejects on, lies 0.07
# to 0.16 dB above the layouts.
ALLOWANCES = {
    "mu_min_high": 0.06, "mu_min_low": 0.07, "mu_wide_min_high": 0.03, "mu_wide_min_low": 0.03,
    "idd_high_ma": 0.1, "idd_ratio": 0.0, "gain_spread_db": 0.0,
}

# MISMATCH ROWS
# A row with samples is judged on the mismatch samples at the first corner (tt) alone. The screen
# holds it at tt with its twin's allowance plus the spread of the extracted samples beyond the
# extracted nominal, in the row's bad sense, rounded up, the larger of the two signed-off layouts
# (tests/fixtures/signoff_run and tests/fixtures/signoff_run_second).
MISMATCH_SPREAD = {"mu_min_high": 0.003, "mu_min_low": 0.003, "gain_spread_db": 0.03, "idd_high_ma": 1.05}
ALLOWANCES.update({f"{name}_mismatch": ALLOWANCES[name] + spread for name, spread in MISMATCH_SPREAD.items()})
VERDICTS = [f"routh_{level}_{kind}_{mode}" for level in ("core", "full") for kind in halfmodel.KINDS
            for mode in halfmodel.MODES]


class ScreenError(ValueError):
    pass


# LIMITS

@dataclass(frozen=True)
class Rule:
    row: corners_module.Row
    figure: str                         # model figure name
    allowance: float
    corners: tuple = ()                 # the corners where the row is judged, every one when empty

    def applies(self, corner):
        return not self.corners or corner in self.corners

    def bound(self):
        """The bound the screen holds, the row's limit moved inward by the allowance."""
        if self.row.minimum is not None:
            return self.row.minimum + self.allowance
        return self.row.maximum - self.allowance

    def worst(self, values):
        """The worst of the per-corner values: least for a min row, greatest for a max row."""
        return min(values) if self.row.minimum is not None else max(values)

    def holds(self, value):
        if not math.isfinite(value):
            return False
        if self.row.minimum is not None and value < self.row.minimum + self.allowance:
            return False
        if self.row.maximum is not None and value > self.row.maximum - self.allowance:
            return False
        return True


def rules(path=corners_module.LIMITS, allowances=ALLOWANCES):
    """(binding rules, stretch rules, rows not screened) from the limits file."""
    binding, stretch, left = [], [], []
    for row in corners_module.rows(path):
        figure = FIGURES.get(row.figure)
        if figure is None:
            left.append(row)
            continue
        if row.minimum is not None and row.maximum is not None:
            raise ScreenError(f"row {row.name} has both min and max, which the screen does not judge")
        allowance = 0.0 if row.stretch else allowances.get(row.name, 0.0)
        where = (corners_module.read(path)[0].name,) if row.samples else ()
        (stretch if row.stretch else binding).append(Rule(row, figure, allowance, where))
    if not any(rule.figure == GAIN_ROW for rule in binding):
        raise ScreenError(f"{path} has no binding row on {GAIN_ROW}, which the ranking needs")
    missing = sorted(set(allowances) - {rule.row.name for rule in binding})
    if missing:
        raise ScreenError(f"allowances for rows that the limits file does not hold as binding: {missing}")
    return binding, stretch, left


# GRID

def grid(axes=GRID):
    names = list(axes)
    result = []
    for index, values in enumerate(itertools.product(*(axes[name] for name in names))):
        settings = dict(zip(names, values))
        result.append(Candidate(name=f"g{index:05d}", **settings))
    return result


# EVALUATION

def evaluate_scalar(candidates, corner, folder=tables.FOLDER, progress=None, binding=None):
    """Model figures of each candidate at one corner, one candidate at a time."""
    result = []
    for count, item in enumerate(candidates, start=1):
        drawn = candidate_module.design_of(item, folder=folder)
        variant = candidate_module.variant_of(item, drawn, folder, EXTRACTED)
        result.append(halfmodel.design_figures(drawn, corner, variant, folder))
        if progress:
            progress(count, len(candidates), screenmodel.PASSES[("point", "sweep")])
    return result


def evaluate_fast(candidates, corner, folder=tables.FOLDER, progress=None, binding=None):
    """Model figures of each candidate at one corner from the batched evaluator. mu is swept only
    for candidates whose eight Routh-Hurwitz verdicts are stable and which meet every binding row
    that needs no sweep (the rest are rejected whatever their mu), and is NaN for the others."""
    if binding is None:
        binding, _, _ = rules()

    # The rows whose figures the first pass has already given (all finite) are judged here.
    def survivors(figures):
        keep = screenmodel.stable(figures)
        for rule in binding:
            values = np.asarray(figures[rule.figure], dtype=float)
            if rule.figure != GAIN_ROW and rule.applies(corner) and np.isfinite(values).all():
                keep &= np.array([rule.holds(float(value)) for value in values], dtype=bool)
        return keep
    figures = screenmodel.evaluate(candidates, corner, folder=folder, progress=progress, survivors=survivors,
                                   extracted=EXTRACTED)
    return [screenmodel.row(figures, index) for index in range(len(candidates))]


EVALUATE = evaluate_fast


# RULE

@dataclass
class Judged:
    candidate: Candidate
    figures: dict                       # corner -> model figures
    reasons: list = field(default_factory=list)
    worst: dict = field(default_factory=dict)       # rule name -> (worst value, corner)
    stretch: dict = field(default_factory=dict)     # rule name -> (worst value, corner, holds)
    unswept: list = field(default_factory=list)     # rows not evaluated, once another row misses

    @property
    def survives(self):
        return not self.reasons

    @property
    def rank_value(self):
        return self.worst[RANK_FIGURE][0]


def verdict_of(value):
    return value.verdict if isinstance(value, routh.RouthResult) else str(value)


def judge(item, figures, binding, stretch):
    """Apply the screen's rule to one candidate's figures at every corner."""
    judged = Judged(item, figures)
    corner_names = list(figures)
    for corner in corner_names:
        for name in VERDICTS:
            if name not in figures[corner]:
                raise ScreenError(f"{item.name} at {corner}: no {name}")
            verdict = verdict_of(figures[corner][name])
            if verdict != routh.STABLE:
                judged.reasons.append(f"{name} {verdict} at {corner}")

    # A figure that is not a number fails its row. The batched evaluator leaves mu unswept for a
    # candidate that already misses a row, so those are kept apart from the reasons.
    missing = []
    for rule in binding + stretch:
        places = [corner for corner in corner_names if rule.applies(corner)]
        if not places:
            raise ScreenError(f"{item.name}: row {rule.row.name} is judged at {', '.join(rule.corners)}, "
                              f"which the screen did not run")
        try:
            values = [float(figures[corner][rule.figure]) for corner in places]
        except KeyError:
            raise ScreenError(f"{item.name}: the model gives no {rule.figure}") from None
        finite = [math.isfinite(value) for value in values]
        if all(finite):
            worst = rule.worst(values)
            corner = places[values.index(worst)]
        else:
            worst, corner = float("nan"), places[finite.index(False)]
        if rule.row.stretch:
            judged.stretch[rule.row.name] = (worst, corner, rule.holds(worst))
            continue
        judged.worst[rule.row.name] = (worst, corner)
        if rule.figure == GAIN_ROW:
            continue
        if not all(finite):
            missing.append(f"{rule.row.name} not a number at {corner}")
        elif not rule.holds(worst):
            judged.reasons.append(f"{rule.row.name} {worst:.4g} at {corner} against {rule.bound():.4g}")
    if judged.reasons:
        judged.unswept = missing
    else:
        judged.reasons = missing
    return judged


def rank(judged):
    """Survivors by S21 at 2.45 GHz at their worst corner, largest first; the grid order breaks ties."""
    survivors = [item for item in judged if item.survives]
    return sorted(survivors, key=lambda item: -item.rank_value)


# RUN

def run(candidates, corner_list, evaluate=evaluate_scalar, binding=None, stretch=None,
        folder=tables.FOLDER, log=print):
    if binding is None:
        binding, stretch, _ = rules()
    figures = {index: {} for index in range(len(candidates))}
    for corner in corner_list:
        start = time.perf_counter()
        printed = {}

        def progress(done, total, name):
            step = done // PROGRESS_STEP
            if done == total or step > printed.get(name, 0):
                printed[name] = step
                log(f"screen: {corner}: {name}, {done} of {total} candidates")
        results = evaluate(candidates, corner, folder=folder, progress=progress, binding=binding)
        if len(results) != len(candidates):
            raise ScreenError(f"{corner}: {len(results)} results for {len(candidates)} candidates")
        for index, result in enumerate(results):
            figures[index][corner] = result
        log(f"screen: {corner} done in {time.perf_counter() - start:.1f} s")
    judged = [judge(item, figures[index], binding, stretch) for index, item in enumerate(candidates)]
    ranked = rank(judged)
    log(f"screen: {len(ranked)} of {len(candidates)} candidates survive")
    return judged, ranked


def reason_counts(judged):
    counts = {}
    for item in judged:
        for reason in item.reasons:
            key = reason.split(" ")[0]
            counts[key] = counts.get(key, 0) + 1
    return dict(sorted(counts.items(), key=lambda entry: -entry[1]))


# GAIN CEILING
CEILING_FINGERS = tuple(range(9, 21))
CEILING_C_IN_F = max(GRID["c_in"])
BIAS_STEPS = 16
BIAS_RANGE_UA = (100.0, 2000.0)
BIAS_GROWTH = 1.25


def lossless_gain(drawn, corner, folder=tables.FOLDER):
    """Differential S21 at 2.45 GHz in high mode with R_B, R_SH and R_F open and C_N at the
    cascode node at its neutralisation value."""
    _, side = halfmodel.neutralisation(drawn, candidate_module.DRAW_CORNER, folder)
    variant = halfmodel.Variant(placement="cascode", feedback=False, c_n_leg_um=side)
    values, point = halfmodel.element_values(drawn, corner, "high", variant, folder)
    values = dict(values, g_b=0.0, g_sh=0.0)
    structure = halfmodel.Structure("dm", "full", "high", "cascode", feedback=False)
    s21 = halfmodel.sparameters(structure, values, [halfmodel.GAIN_HZ])[0, 1, 0]
    return float(halfmodel.db(s21)), point.idd * 1e3


def supply_ma(drawn, corner, folder=tables.FOLDER):
    """High-mode supply current of the extracted model with the VSS source shift, as the screen reads it (mA)."""
    form = "extracted" if EXTRACTED else "schematic"
    return operating.solve(drawn, corner, "high", folder, form, EXTRACTED).idd * 1e3


def supply_limit(path=corners_module.LIMITS):
    """The bound of the supply row that the ceiling holds, its max less its allowance (mA). The
    allowance is the extracted model's, so the ceiling holds the current of that model."""
    row = next((row for row in corners_module.rows(path) if row.name == "idd_high_ma"), None)
    if row is None or row.maximum is None:
        raise ScreenError(f"{path} has no idd_high_ma row with a max, which the gain ceiling needs")
    return row.maximum - ALLOWANCES["idd_high_ma"]


def ceiling(corner_list, fingers=CEILING_FINGERS, limit_ma=None, folder=tables.FOLDER, log=print,
            limits=corners_module.LIMITS):
    """Per corner, the best lossless S21 over leg widths, with the bias current of each width set
    so that the supply row (less its allowance) holds at the worst corner."""
    if not fingers:
        raise ScreenError("ceiling: no leg widths to try")
    if limit_ma is None:
        limit_ma = supply_limit(limits)
    base = design_module.load()
    best = {corner: None for corner in corner_list}
    for count in fingers:
        item = Candidate(count, 1, base["replica"]["step"]["fingers"], 450.0, None, 4e-12, 400.0, CEILING_C_IN_F,
                         name=f"ceiling{count}")
        drawn = candidate_module.design_of(item, base, folder)

        def worst_ma(bias_ua):
            drawn["bias_current_ua"] = bias_ua
            return max(supply_ma(drawn, corner, folder) for corner in corner_list)

        # BIAS FOR THE SUPPLY ROW
        # The supply current rises with the bias current, so the largest bias that keeps
        # every corner under the limit is found by bisection. A width that misses at the
        # lowest bias is left out, and one that still holds at the highest would be capped
        # by the search range rather than by the supply, so it fails.
        # The bracket grows in steps of a quarter from the bottom, because far above the
        # supply row the stack's reference node runs past VDD and off the device tables.
        low, top = BIAS_RANGE_UA
        lowest = worst_ma(low)
        if lowest > limit_ma:
            log(f"ceiling: {count} fingers draw {lowest:.2f} mA at {low:.0f} uA, over {limit_ma:g} mA, left out")
            continue
        high = low
        while True:
            if high >= top:
                raise ScreenError(f"ceiling: {count} fingers hold idd_high_ma under {limit_ma:g} mA up to {top:.0f} uA, "
                                  "the top of the bias search")
            high = min(high * BIAS_GROWTH, top)
            if worst_ma(high) > limit_ma:
                break
            low = high
        for _ in range(BIAS_STEPS):
            middle = 0.5 * (low + high)
            low, high = (middle, high) if worst_ma(middle) <= limit_ma else (low, middle)
        drawn["bias_current_ua"] = low

        for corner in corner_list:
            gain, _ = lossless_gain(drawn, corner, folder)
            idd = supply_ma(drawn, corner, folder)
            log(f"ceiling: {corner} {count} fingers, bias {low:.0f} uA, {idd:.2f} mA, {gain:.2f} dB")
            if best[corner] is None or gain > best[corner]["s21_db"]:
                best[corner] = {"s21_db": gain, "fingers": count, "width_um": count * 5.0 * len(drawn["legs"]["order"]),
                                "bias_ua": low, "idd_ma": idd}
    if any(entry is None for entry in best.values()):
        raise ScreenError(f"ceiling: no leg width of {fingers[0]} to {fingers[-1]} fingers keeps idd_high_ma under "
                          f"{limit_ma:g} mA at {BIAS_RANGE_UA[0]:.0f} uA or more")
    return best


# OUTPUT

AXES = ("fingers", "group_b", "step_fingers", "r_b", "r_f", "c_f", "r_sh", "c_in", "c_n_place")


def write_csv(path, ranked, binding, stretch):
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    columns = ["rank", "name", *AXES]
    columns += [f"{rule.row.name}{suffix}" for rule in binding for suffix in ("", "_corner")]
    columns += [f"{rule.row.name}{suffix}" for rule in stretch for suffix in ("", "_corner", "_holds")]
    with path.open("w", newline="") as handle:
        writer = csv.writer(handle)
        writer.writerow(columns)
        for place, item in enumerate(ranked, start=1):
            row = [place, item.candidate.name] + [getattr(item.candidate, axis) for axis in AXES]
            for rule in binding:
                value, corner = item.worst[rule.row.name]
                row += [f"{value:.6g}", corner]
            for rule in stretch:
                value, corner, holds = item.stretch[rule.row.name]
                row += [f"{value:.6g}", corner, "yes" if holds else "no"]
            writer.writerow(row)
    return path


def value_text(value, unit):
    if value is None:
        return "open"
    return f"{value / unit:g}"


def top_table(ranked, count=TOP):
    header = ["Rank", "Fingers", "B legs", "Step", "R_B ohm", "R_F kohm", "C_F pF", "R_SH ohm", "C_IN pF",
              "S21 dB (corner)", "mu min", "mu wide", "Spread dB", "Idd mA", "Ratio"]
    rows = []
    for place, item in enumerate(ranked[:count], start=1):
        c = item.candidate
        gain, corner = item.worst["s21_high_db"]
        rows.append([str(place), str(c.fingers), str(c.group_b), str(c.step_fingers), value_text(c.r_b, 1),
                     value_text(c.r_f, 1e3), value_text(c.c_f, 1e-12), value_text(c.r_sh, 1),
                     value_text(c.c_in, 1e-12), f"{gain:.2f} ({corner})",
                     f"{min(item.worst['mu_min_high'][0], item.worst['mu_min_low'][0]):.3f}",
                     f"{min(item.worst['mu_wide_min_high'][0], item.worst['mu_wide_min_low'][0]):.3f}",
                     f"{item.worst['gain_spread_db'][0]:.2f}", f"{item.worst['idd_high_ma'][0]:.2f}",
                     f"{item.worst['idd_ratio'][0]:.3f}"])
    return rst.grid_table(header, rows)


def stretch_table(ranked, stretch):
    """Each stretch row against the survivors: the best-ranked one's worst value and how many meet it."""
    rows = []
    for rule in stretch:
        name = rule.row.name
        limit = f"min {rule.row.minimum:g}" if rule.row.minimum is not None else f"max {rule.row.maximum:g}"
        if ranked:
            value, corner, _ = ranked[0].stretch[name]
            first = f"{value:.3f} ({corner})"
        else:
            first = "none"
        meeting = sum(1 for item in ranked if item.stretch[name][2])
        rows.append([name, limit, first, f"{meeting} of {len(ranked)}"])
    return rst.grid_table(["Stretch row", "Limit", "Rank 1 worst (corner)", "Survivors that meet it"], rows)


def replace_block(document, text):
    try:
        return rst.replace_block(document, text, BEGIN, END)
    except rst.BlockError as error:
        raise ScreenError(str(error)) from None


# COMMAND LINE

def ceiling_table(best, ranked):
    rows = [[corner, f"{entry['s21_db']:.2f}", f"{entry['fingers']} ({entry['width_um']:g} um)",
             f"{entry['bias_ua']:.0f}", f"{ranked[0].figures[corner]['s21_high_db']:.2f}" if ranked else "none"]
            for corner, entry in best.items()]
    return rst.grid_table(["Corner", "Ceiling S21 dB", "Leg fingers", "Bias uA", "Best survivor S21 dB"], rows)


# Errors of the screen and of every module it runs, each reported on one line.
ERRORS = (ScreenError, screenmodel.ScreenError, corners_module.CornerError, tables.TableError,
          candidate_module.CandidateError, halfmodel.ModelError, passives.PassiveError, operating.OperatingError,
          routh.RouthError, nodal.NodalError, stability.StabilityError, design_module.DesignError,
          variants.VariantError, OSError)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="athwartcap screen run", description="The analytic screen of the sizing grid.")
    parser.add_argument("--grid", choices=("full", "small"), default="full")
    parser.add_argument("--out", type=Path, default=OUT)
    parser.add_argument("--ceiling", action="store_true", help="also the gain ceiling per corner")
    parser.add_argument("--write-report", action="store_true", help=f"write the tables into {REPORT}")
    options = parser.parse_args(argv)
    try:
        return run_command(options, argv)
    except ERRORS as error:
        text = " ".join(str(error).split())
        print(f"screen: error: {text}", file=sys.stderr)
        return 1


def run_command(options, argv):
    binding, stretch, left = rules()
    corner_list = [corner.name for corner in corners_module.read()]
    candidates = grid(GRID if options.grid == "full" else SMALL_GRID)
    print(f"screen: {len(candidates)} candidates, corners {', '.join(corner_list)}")
    print("screen: rows left to the ngspice confirmation: " + ", ".join(row.name for row in left))

    # The ranked table is written last, so its folder is made here to fail before the run.
    if options.out.exists() and not options.out.is_dir():
        raise ScreenError(f"--out {options.out} is a file, not a folder")
    options.out.mkdir(parents=True, exist_ok=True)
    start = time.perf_counter()
    judged, ranked = run(candidates, corner_list, evaluate=EVALUATE, binding=binding, stretch=stretch)
    seconds = time.perf_counter() - start
    best = ceiling(corner_list) if options.ceiling else None
    path = write_csv(options.out / f"ranked_{options.grid}.csv", ranked, binding, stretch)
    counts = reason_counts(judged)
    speed = len(candidates) / seconds
    command = "athwartcap screen run " + " ".join(argv if argv is not None else sys.argv[1:])
    lines = [f"Written by ``{command.strip()}`` on commit {variants.commit(ROOT)}.",
             f"The {options.grid} grid holds {len(candidates)} candidates. {len(ranked)} survive the rule at "
             f"every corner. Rejections by row (a candidate can miss several, and its mu is not swept at a "
             f"corner where it misses a row that needs no sweep): "
             + ", ".join(f"{name} {count}" for name, count in counts.items()) + ".",
             f"The screen took {seconds:.1f} s for the three corners, {speed:.1f} candidates a second."]
    text = "\n".join(lines) + "\n\n" + top_table(ranked) + "\n\n" + stretch_table(ranked, stretch)
    if best is not None:
        text += "\n\n" + ceiling_table(best, ranked)
    print(text)
    print(f"screen: ranked table {path}")
    if options.write_report:
        REPORT.write_text(replace_block(REPORT.read_text(), text))
    return 0
