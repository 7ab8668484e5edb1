"""Wires, via stacks and pin look-up for layout scripts that join primitives."""

import klayout.db as db

from . import kit
from .draw import Canvas, cut_array, snap

METALS = ("Metal1", "Metal2", "Metal3", "Metal4", "Metal5", "TopMetal1", "TopMetal2")
VIAS = {"Metal1": "Via1", "Metal2": "Via2", "Metal3": "Via3", "Metal4": "Via4", "Metal5": "TopVia1",
        "TopMetal1": "TopVia2"}


class RouteError(ValueError):
    pass


def layers_between(lowest, highest):
    if lowest not in METALS or highest not in METALS:
        raise RouteError(f"no metal {lowest if lowest not in METALS else highest}")
    low, high = METALS.index(lowest), METALS.index(highest)
    if low > high:
        raise RouteError(f"{lowest} lies above {highest}")
    return METALS[low:high + 1]


def stack(canvas, box, lowest, highest):
    """The box on every metal from lowest to highest, with a full array of cuts between each pair."""
    x0, y0, x1, y1 = (snap(value) for value in box)
    chosen = layers_between(lowest, highest)
    for metal in chosen:
        canvas.box(metal, x0, y0, x1, y1)
    drawn = 0
    for metal in chosen[:-1]:
        size, space, enclosure, _ = kit.cut_rules(VIAS[metal], array=True)
        count = cut_array(canvas, VIAS[metal], x0, y0, x1, y1, size, space, enclosure, enclosure)
        if not count:
            raise RouteError(f"a {VIAS[metal]} does not fit in {x1 - x0:g} x {y1 - y0:g} um at ({x0}, {y0})")
        drawn += count
    return drawn


def wire(canvas, layer, points, width):
    """A path of boxes through points (x, y) in um, each segment horizontal or vertical, square ends."""
    half = width / 2
    for (xa, ya), (xb, yb) in zip(points, points[1:]):
        if xa != xb and ya != yb:
            raise RouteError(f"segment ({xa}, {ya}) to ({xb}, {yb}) is neither horizontal nor vertical")
        canvas.box(layer, snap(min(xa, xb) - half), snap(min(ya, yb) - half),
                   snap(max(xa, xb) + half), snap(max(ya, yb) + half))


def moved(box, trans):
    """A box in um of a placed cell, in the coordinates of the cell that holds the placement."""
    shifted = db.DBox(*box).transformed(trans)
    return (round(shifted.left, 4), round(shifted.bottom, 4), round(shifted.right, 4), round(shifted.top, 4))


def pins(layout, cell, trans=None):
    """Every labelled pin box of a cell, {net: [(layer, box in um), ...]}, moved by trans when given."""
    found = {}
    trans = trans or db.DCplxTrans()
    for name in METALS:
        number, _ = kit.LAYERS[name]
        texts = layout.find_layer(number, kit.TEXT_DATATYPE)
        shapes = layout.find_layer(number, kit.PIN_DATATYPE)
        if texts is None or shapes is None:
            continue
        labels = [(shape.text.string, shape.text.trans.disp) for shape in cell.shapes(texts).each()
                  if shape.is_text()]
        for shape in cell.shapes(shapes).each():
            box = shape.bbox()
            for net, point in labels:
                if box.contains(db.Point(point.x, point.y)):
                    found.setdefault(net, []).append(
                        (name, moved((box.left / 1000, box.bottom / 1000, box.right / 1000, box.top / 1000),
                                     trans)))
    return found


def pin(layout, cell, net, layer=None, trans=None):
    """The one pin box of a net, optionally on one layer; refuses none or several."""
    found = [(name, box) for name, box in pins(layout, cell, trans).get(net, []) if layer in (None, name)]
    if len(found) != 1:
        raise RouteError(f"cell {cell.name} has {len(found)} pins of {net}{' on ' + layer if layer else ''}")
    return found[0][1]


def place(canvas, child, x=0.0, y=0.0, mirror_x=False, mirror_y=False, turn=False):
    """Place a cell; mirror_x flips it about its vertical axis, mirror_y about its horizontal one,
    turn rotates it a quarter anticlockwise."""
    if turn and (mirror_x or mirror_y):
        raise RouteError("a quarter turn takes no mirror here")
    if turn:
        rotation = db.DTrans.R90
    elif mirror_x and mirror_y:
        rotation = db.DTrans.R180
    elif mirror_x:
        rotation = db.DTrans.M90
    elif mirror_y:
        rotation = db.DTrans.M0
    else:
        rotation = db.DTrans.R0
    trans = db.DTrans(rotation, db.DVector(x, y))
    canvas.cell.insert(db.DCellInstArray(child.cell_index(), trans))
    return db.DCplxTrans(trans)


__all__ = ["Canvas", "RouteError", "layers_between", "stack", "wire", "moved", "pins", "pin", "place"]
