"""Latch-up check of a GDS: every part of the N+ diffusion in the p-well near a contacted substrate tie."""

import argparse
import math
import sys

import klayout.db as db

from katrf import kit
from katrf.checks.nets import InputError
from katrf.checks.nets import read as read_layout

# layers that the kit's deck reads for LU.b and that katrf.kit does not name
NSD_BLOCK = (7, 21)
PWELL_BLOCK = (46, 21)

# a tie's reach is a polygon of this many sides with its corners on the circle of the limit, rounded to
# the nm, so that it is exact along the axes and within 2 nm of the circle in every other direction
SIDES = 256

# the worst distance is bisected to this step, in nm
STEP_NM = 5


def read(path, top_name=None):
    """The layout and its top cell, which must hold shapes."""
    layout, top = read_layout(path, top_name)
    if top.bbox().empty():
        raise InputError(f"{path}: cell {top.name} holds no shapes")
    return layout, top


def region(layout, top, number, datatype):
    index = layout.find_layer(number, datatype)
    if index is None:
        return db.Region()
    return db.Region(top.begin_shapes_rec(index)).merged()


def derive(layout, top):
    """N+ diffusion in the p-well and contacted ptap, as the kit's deck derives them."""
    layer = {name: region(layout, top, *kit.LAYERS[name]) for name in ("Activ", "pSD", "NWell", "Cont")}
    pwell = db.Region(top.bbox()) - layer["NWell"] - region(layout, top, *PWELL_BLOCK)
    nactiv = layer["Activ"] - (layer["pSD"] + region(layout, top, *NSD_BLOCK))
    ptap = (layer["Activ"] & layer["pSD"]) & pwell
    ties = ptap.interacting(layer["Cont"])
    return (nactiv & pwell).merged(), ties.merged()


def reach(ties, distance_nm):
    """Every point within distance_nm of a tie."""
    if ties.is_empty():
        return db.Region()
    circle = db.Polygon.ellipse(db.Box(-distance_nm, -distance_nm, distance_nm, distance_nm), SIDES)
    return ties.minkowski_sum(circle).merged()


def worst_distance_nm(polygon, ties, limit_nm):
    """Least distance within which every part of polygon has a tie, to STEP_NM above, or None without ties."""
    if ties.is_empty():
        return None
    part = db.Region(polygon)

    # no part lies farther from a tie than the diagonal of the box around the shape and the ties
    around = polygon.bbox() + ties.bbox()
    low, high = limit_nm, math.ceil(math.hypot(around.width(), around.height())) + STEP_NM
    if not (part - reach(ties & db.Region(polygon.bbox().enlarged(high, high)), high)).is_empty():
        raise InputError(f"N+Activ at {polygon.bbox()} is not covered at the bounding diagonal")
    while high - low > STEP_NM:
        middle = (low + high) // 2

        # only the ties within middle of the shape's box can reach it within middle
        near = ties & db.Region(polygon.bbox().enlarged(middle + STEP_NM, middle + STEP_NM))
        if (part - reach(near, middle)).is_empty():
            high = middle
        else:
            low = middle
    return high


def findings(layout, top, limit_um):
    """(findings, count of N+ shapes, count of ties) for one layout."""
    if not math.isfinite(limit_um) or limit_um <= 0:
        raise InputError(f"limit {limit_um} um is not a positive distance")
    nfet, ties = derive(layout, top)
    limit_nm = kit.to_nm(limit_um)
    beyond = nfet - reach(ties, limit_nm)
    found = []
    for polygon in nfet.each():
        outside = beyond & db.Region(polygon)
        if outside.is_empty():
            continue
        box = outside.bbox()
        where = f"({box.left / 1000:.3f}, {box.bottom / 1000:.3f}) to ({box.right / 1000:.3f}, {box.top / 1000:.3f})"
        worst = worst_distance_nm(polygon, ties, limit_nm)
        if worst is None:
            found.append(f"LU.b: N+Activ at {where} has no contacted substrate tie in the layout")
        else:
            found.append(f"LU.b: N+Activ at {where} lies up to {worst / 1000:.3f} um from a contacted substrate "
                         f"tie, more than {limit_um:g} um")
    return found, nfet.count(), ties.count()


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m katrf.checks.latchup")
    parser.add_argument("gds")
    parser.add_argument("--top", help="top cell, when the file holds several")
    parser.add_argument("--limit", type=float, help="farthest any part of N+Activ may lie from a tie, um "
                        "(default: the kit's LU.b)")
    args = parser.parse_args(argv)
    try:
        limit = kit.rule("LU_b") if args.limit is None else args.limit
        layout, top = read(args.gds, args.top)
        found, shapes, ties = findings(layout, top, limit)
    except (InputError, kit.KitError) as error:
        print(f"latch-up: {error}", file=sys.stderr)
        return 2
    for line in found:
        print(f"{top.name}: {line}")
    if found:
        print(f"{top.name}: latch-up check failed with {len(found)} finding(s)")
        return 1
    if shapes:
        print(f"{top.name}: latch-up check passed, every part of {shapes} N+Activ shapes within {limit:g} um "
              f"of {ties} contacted substrate ties")
    else:
        print(f"{top.name}: latch-up check passed, no N+Activ in the p-well")
    return 0


if __name__ == "__main__":
    sys.exit(main())
