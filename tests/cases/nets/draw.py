"""Layouts for the net check's tests, drawn with klayout.db in um."""

import klayout.db as db

from katrf import kit
from katrf.draw import Canvas, nm

CUT = 0.16


def new(name="case"):
    layout = db.Layout()
    layout.dbu = 0.001
    top = layout.create_cell(name)
    return layout, top, Canvas(layout, top)


def label(canvas, layer, name, x, y):
    """A text label alone, on the layer's text datatype as Canvas.pin draws it, with no shape under it."""
    text = db.Text(name, db.Trans(db.Vector(nm(x), nm(y))))
    canvas.cell.shapes(kit.layer(canvas.layout, layer, kit.TEXT_DATATYPE)).insert(text)


def cut(canvas, layer, x, y, size=CUT):
    canvas.box(layer, x, y, x + size, y + size)


def draw_parts(canvas, name, parts):
    for layer, box, (x, y) in parts:
        canvas.box(layer, *box)
        label(canvas, layer, name, x, y)


def split(via=True, right_first=False):
    """Net out as a Metal1 bar and a Metal2 bar that overlap between x = 3.5 and 4, joined there by one Via1."""
    layout, top, canvas = new()
    parts = [("Metal1", (0, 0, 4.0, 0.5), (0.25, 0.25)), ("Metal2", (3.5, 0, 8.0, 0.5), (7.75, 0.25))]
    draw_parts(canvas, "out", reversed(parts) if right_first else parts)
    if via:
        cut(canvas, "Via1", 3.67, 0.17, 0.19)
    return layout


def stray(layer="Metal1"):
    """A labelled Metal1 bar, and a second label over empty ground, or on Metal2 over the bar."""
    layout, top, canvas = new()
    canvas.box("Metal1", 0, 0, 4.0, 0.5)
    label(canvas, "Metal1", "in", 0.25, 0.25)
    if layer == "Metal1":
        label(canvas, "Metal1", "lost", 2.0, 3.0)
    else:
        label(canvas, layer, "lost", 2.0, 0.25)
    return layout


def tap(canvas, x, y, kind="ptap", name=None):
    """A 1 um square of tap diffusion at x, y with two contacts and its own Metal1 cover."""
    canvas.box("Activ", x, y, x + 1.0, y + 1.0)
    if kind == "ptap":
        canvas.box("pSD", x - 0.1, y - 0.1, x + 1.1, y + 1.1)
    cut(canvas, "Cont", x + 0.2, y + 0.42)
    cut(canvas, "Cont", x + 0.64, y + 0.42)
    canvas.box("Metal1", x + 0.1, y + 0.1, x + 0.9, y + 0.9)
    if name:
        label(canvas, "Metal1", name, x + 0.5, y + 0.5)


def taps(names=("vss", "vss"), joined=False, right_first=False, kind="ptap", wells=0):
    """Two taps 5 um apart, joined by a Metal1 bar or not, in no well, in one well or each in its own."""
    layout, top, canvas = new()
    places = [(0.0, names[0]), (5.0, names[1])]
    for x, name in (reversed(places) if right_first else places):
        tap(canvas, x, 0.0, kind, name)
    if wells == 1:
        canvas.box("NWell", -0.5, -0.5, 6.5, 1.5)
    elif wells == 2:
        canvas.box("NWell", -0.5, -0.5, 1.5, 1.5)
        canvas.box("NWell", 4.5, -0.5, 6.5, 1.5)
    if joined:
        canvas.box("Metal1", 0.5, 0.3, 5.5, 0.7)
    return layout


def not_taps():
    """Two Metal1 pieces on nSD diffusion outside every well and two on pSD diffusion in one well."""
    layout, top, canvas = new()
    for x, name in ((0.0, "source"), (5.0, "drain")):
        tap(canvas, x, 0.0, "ntap", name)
    for x, name in ((0.0, "up"), (5.0, "down")):
        tap(canvas, x, 5.0, "ptap", name)
    canvas.box("NWell", -0.5, 4.5, 6.5, 6.5)
    return layout


def poly(body=False):
    """Two Metal1 pads joined by a GatPoly bar through a contact at each end, with or without PolyRes over it."""
    layout, top, canvas = new()
    for x in (0.0, 5.0):
        canvas.box("Metal1", x, 0, x + 1.0, 1.0)
        label(canvas, "Metal1", "in", x + 0.5, 0.8)
        cut(canvas, "Cont", x + 0.42, 0.42)
    canvas.box("GatPoly", 0.2, 0.3, 5.8, 0.7)
    if body:
        canvas.box("PolyRes", 1.5, 0, 4.5, 1.0)
    return layout


def placed(labels=("a", "a"), joined=False):
    """One Metal1 bar in a subcell placed twice, 5 um apart, with a top label on each placement."""
    layout, top, canvas = new()
    bar = layout.create_cell("bar")
    Canvas(layout, bar).box("Metal1", 0, 0, 2.0, 0.5)
    canvas.place(bar, 0, 0)
    canvas.place(bar, 5.0, 0)
    for x, name in zip((1.0, 6.0), labels):
        if name:
            label(canvas, "Metal1", name, x, 0.25)
    if joined:
        canvas.box("Metal1", 1.0, 0, 6.0, 0.5)
    return layout


def inner_labels(top_label=True):
    """A subcell with its own labels, two on separate Metal1 bars and one on no metal."""
    layout, top, canvas = new()
    inner = layout.create_cell("inner")
    cell = Canvas(layout, inner)
    for x in (0.0, 5.0):
        cell.box("Metal1", x, 0, x + 2.0, 0.5)
        label(cell, "Metal1", "b", x + 1.0, 0.25)
    label(cell, "Metal2", "c", 3.0, 3.0)
    canvas.place(inner)
    if top_label:
        label(canvas, "Metal1", "a", 1.0, 0.25)
    return layout


def top_metals(via=True):
    """A TopMetal1 bar and a TopMetal2 bar that overlap between x = 4 and 5, joined there by one TopVia2."""
    layout, top, canvas = new()
    canvas.box("TopMetal1", 0, 0, 5.0, 2.0)
    canvas.box("TopMetal2", 4.0, 0, 10.0, 2.0)
    label(canvas, "TopMetal1", "rf", 1.0, 1.0)
    label(canvas, "TopMetal2", "rf", 9.0, 1.0)
    if via:
        cut(canvas, "TopVia2", 4.05, 0.55, 0.9)
    return layout


def stacked(metal2_first=False):
    """A Metal1 bar and a shorter Metal2 bar over it from the same corner, with no via, each labelled x."""
    layout, top, canvas = new()
    parts = [("Metal1", (0, 0, 4.0, 0.5), (3.5, 0.25)), ("Metal2", (0, 0, 2.0, 0.5), (0.5, 0.25))]
    draw_parts(canvas, "x", reversed(parts) if metal2_first else parts)
    return layout
