import argparse
import math
import sys
from pathlib import Path

import klayout.db as db

# Rule LU.b, section 7.2 (Latch-up) of the kit's KLayout rule table: every part of N+Activ in
# PWell lies within 20 um of a pSD-PWell tie. The kit's deck flags a shape only when no part of it
# comes within reach, so this check measures the farthest part instead.
REACH = 20.0
SIDES = 256                   # vertices on the circle, whose chords fall 1.5 nm inside it at 20 um
STEP = 0.005                  # drawing grid


class LatchupError(RuntimeError):
    pass


# LAYERS
ACTIV, PSD, NSD_BLOCK, NWELL, PWELL_BLOCK, DIGISUB = (1, 0), (14, 0), (7, 21), (31, 0), (46, 21), (60, 0)


def read(path):
    path = Path(path)
    if not path.is_file():
        raise LatchupError(f"layout missing: {path}")
    layout = db.Layout()
    try:
        layout.read(str(path))
    except RuntimeError as error:
        raise LatchupError(f"{path} is not a readable layout: {error}")
    tops = layout.top_cells()
    if len(tops) != 1:
        raise LatchupError(f"{path} holds {len(tops)} top cells, expected one")
    return layout, tops[0]


def regions(layout, top):
    def get(pair):
        index = layout.find_layer(*pair)
        if index is None:
            return db.Region()
        return db.Region(top.begin_shapes_rec(index)).merged()

    # DigiSub changes which substrate counts as PWell; the project draws none, so it is refused.
    if not get(DIGISUB).is_empty():
        raise LatchupError("the layout draws DigiSub, which this check does not handle")
    chip = db.Region(top.bbox())
    pwell = chip - get(PWELL_BLOCK) - get(NWELL)
    activ = get(ACTIV)
    nactiv = (activ - (get(PSD) + get(NSD_BLOCK))) & pwell
    ties = (activ & get(PSD)) & pwell
    return nactiv.merged(), ties.merged()


def grown(ties, radius, dbu):
    """Each tie grown by radius: a Minkowski sum with a polygon inscribed in the circle."""
    reach = radius / dbu
    circle = db.Polygon([db.Point(round(reach * math.cos(2 * math.pi * k / SIDES)),
                                  round(reach * math.sin(2 * math.pi * k / SIDES))) for k in range(SIDES)])
    result = db.Region()
    for polygon in ties.each():
        result.insert(polygon.minkowski_sum(circle, False))
    return result.merged()


def farthest(nactiv, ties, dbu):
    """Least radius, to the grid, at which the grown ties cover every N+Activ, and where the last part lay."""
    whole = nactiv.bbox() + ties.bbox()
    low, high = 0.0, math.hypot(whole.width(), whole.height()) * dbu + 1.0
    if not (nactiv - grown(ties, high, dbu)).is_empty():
        raise LatchupError("the ties never cover the N+Activ")
    place = None
    while high - low > STEP / 2:
        middle = (low + high) / 2
        left = nactiv - grown(ties, middle, dbu)
        if left.is_empty():
            high = middle
        else:
            low = middle
            place = next(left.each()).bbox().center()
    return math.ceil(high / STEP - 1e-6) * STEP, place


def check(path):
    layout, top = read(path)
    dbu = layout.dbu
    nactiv, ties = regions(layout, top)
    if nactiv.is_empty():
        raise LatchupError(f"{path} has no N+Activ in PWell, so nothing was judged")
    name = top.name
    if ties.is_empty():
        return [f"LU.b {name}: no substrate tie; {nactiv.count()} N+Activ parts lie out of reach"], False
    far = nactiv - grown(ties, REACH, dbu)
    distance, place = farthest(nactiv, ties, dbu)
    lines = []
    where = f" at ({place.x * dbu:.3f}, {place.y * dbu:.3f})" if place is not None else ""
    verdict = "fail" if not far.is_empty() else "pass"
    lines.append(f"LU.b {name}: farthest N+Activ part {distance:.3f} um from a substrate tie{where}; "
                 f"limit {REACH:.1f} um: {verdict}")
    for polygon in far.each():
        box = polygon.bbox().to_dtype(dbu)
        lines.append(f"  out of reach: {box.left:.3f} {box.bottom:.3f} {box.right:.3f} {box.top:.3f}")
    return lines, far.is_empty()


def main():
    parser = argparse.ArgumentParser(description="Farthest N+Activ from a substrate tie (rule LU.b).")
    parser.add_argument("gds")
    parser.add_argument("--report", help="written only when the layout passes")
    args = parser.parse_args()
    try:
        lines, passed = check(args.gds)
    except LatchupError as error:
        sys.exit(f"latchup: {error}")
    print("\n".join(lines))
    if not passed:
        sys.exit(1)
    if args.report:
        Path(args.report).write_text("\n".join(lines) + "\n")


if __name__ == "__main__":
    main()
