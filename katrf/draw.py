"""Boxes, via arrays and labels in um on a klayout.db cell."""

import math
import numbers

import klayout.db as db

from . import kit


def nm(value):
    return kit.to_nm(value)


def snap(value, grid=0.005):
    return round(round(value / grid) * grid, 6)


class Canvas:
    def __init__(self, layout, cell):
        self.layout = layout
        self.cell = cell

    def box(self, layer, x0, y0, x1, y1):
        if x1 - x0 <= 0 or y1 - y0 <= 0:
            raise ValueError(f"empty {layer} box {x0},{y0} {x1},{y1}")
        shape = db.Box(nm(x0), nm(y0), nm(x1), nm(y1))
        self.cell.shapes(kit.layer(self.layout, layer)).insert(shape)
        return shape

    def pin(self, layer, name, x0, y0, x1, y1):
        self.box(layer, x0, y0, x1, y1)
        self.cell.shapes(kit.layer(self.layout, layer, kit.PIN_DATATYPE)).insert(
            db.Box(nm(x0), nm(y0), nm(x1), nm(y1)))
        text = db.Text(name, db.Trans(db.Vector(nm((x0 + x1) / 2), nm((y0 + y1) / 2))))
        self.cell.shapes(kit.layer(self.layout, layer, kit.TEXT_DATATYPE)).insert(text)

    def place(self, child, x=0.0, y=0.0, mirror=False):
        trans = db.Trans(db.Trans.M90 if mirror else db.Trans.R0, db.Vector(nm(x), nm(y)))
        self.cell.insert(db.CellInstArray(child.cell_index(), trans))


def boxes(layout, cell, name):
    """Bounding boxes of every shape of a layer in a cell and below it, in the cell's coordinates."""
    found = []
    iterator = cell.begin_shapes_rec(kit.layer(layout, name))
    while not iterator.at_end():
        found.append(iterator.shape().bbox().transformed(iterator.trans()))
        iterator.next()
    return found


def grid_length(name, value):
    """A length in um that must be a finite number on the 5 nm grid."""
    if isinstance(value, bool) or not isinstance(value, numbers.Real) or not math.isfinite(value):
        raise ValueError(f"{name} {value!r} is not a finite length in um")
    nm = value * 1000
    if abs(nm - round(nm / kit.GRID_NM) * kit.GRID_NM) > 1e-6:
        raise ValueError(f"{name} {value} um is off the {kit.GRID_NM} nm grid")
    return float(value)


def lift_labels(layout, top):
    """Copy every pin shape and label of the cells below into the top cell, where LVS reads ports.

    A placed primitive keeps its port labels in its own cell: call this last in a
    layout script's draw(), once every primitive is placed, when the top cell's
    ports are those of its primitives.
    """
    for index in layout.layer_indexes():
        info = layout.get_info(index)
        if info.datatype not in (kit.PIN_DATATYPE, kit.TEXT_DATATYPE):
            continue
        iterator = top.begin_shapes_rec(index)
        iterator.min_depth = 1
        lifted = []
        while not iterator.at_end():
            lifted.append(iterator.shape().polygon.transformed(iterator.trans()) if iterator.shape().is_box()
                          else iterator.shape().text.transformed(iterator.trans()))
            iterator.next()
        for shape in lifted:
            top.shapes(index).insert(shape)


def cut_positions(start, stop, size, space, enclosure):
    """Centres of as many cuts as fit in a row from start to stop."""
    room = stop - start - 2 * enclosure
    if room < size - 1e-9:
        return []
    count = int(math.floor((room + space) / (size + space) + 1e-9))
    span = count * size + (count - 1) * space
    first = start + (stop - start - span) / 2 + size / 2

    # every centre steps from one snapped first centre in whole nm, because rounding each centre on its own
    # splits a half-grid tie both ways and leaves some spaces a grid step under the pitch
    first_nm = math.floor(first * 1000 / kit.GRID_NM + 0.5 - 1e-6) * kit.GRID_NM
    pitch_nm = round((size + space) * 1000)
    return [round((first_nm + index * pitch_nm) / 1000, 6) for index in range(count)]


def cut_array(canvas, layer, x0, y0, x1, y1, size, space, enclosure_x, enclosure_y):
    """Fill a rectangle with a grid of square cuts; returns how many were drawn."""
    columns = cut_positions(x0, x1, size, space, enclosure_x)
    rows = cut_positions(y0, y1, size, space, enclosure_y)
    half = size / 2
    for x in columns:
        for y in rows:
            canvas.box(layer, snap(x - half), snap(y - half), snap(x + half), snap(y + half))
    return len(columns) * len(rows)
