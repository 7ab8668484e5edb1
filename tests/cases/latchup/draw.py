"""Layouts for the latch-up check's tests, drawn with klayout.db in um."""

import klayout.db as db

from katrf.draw import Canvas


def new(name="case"):
    layout = db.Layout()
    layout.dbu = 0.001
    top = layout.create_cell(name)
    return layout, top, Canvas(layout, top)


def tie(canvas, x0, y0, x1, y1, contact=True, well=False):
    """A ptap box, with one contact at its centre unless told otherwise."""
    canvas.box("Activ", x0, y0, x1, y1)
    canvas.box("pSD", x0 - 0.03, y0 - 0.03, x1 + 0.03, y1 + 0.03)
    if contact:
        x, y = (x0 + x1) / 2, (y0 + y1) / 2
        canvas.box("Cont", x - 0.08, y - 0.08, x + 0.08, y + 0.08)
    if well:
        canvas.box("NWell", x0 - 1.0, y0 - 1.0, x1 + 1.0, y1 + 1.0)


def diffusion(canvas, x0, y0, x1, y1, well=False):
    """An N+ box, in an NWell when told."""
    canvas.box("Activ", x0, y0, x1, y1)
    if well:
        canvas.box("NWell", x0 - 1.0, y0 - 1.0, x1 + 1.0, y1 + 1.0)


def along(top_edge):
    """A tie bar 10 um long and 0.5 um tall, and an N+ box above it whose top edge is at top_edge."""
    layout, top, canvas = new()
    tie(canvas, 0.0, -0.5, 10.0, 0.0)
    diffusion(canvas, 0.0, 5.0, 10.0, top_edge)
    return layout


def corner(x, y):
    """A small tie at the origin, and a small N+ box whose far corner is at x, y."""
    layout, top, canvas = new()
    tie(canvas, -0.5, -0.5, 0.0, 0.0)
    diffusion(canvas, x - 0.5, y - 0.5, x, y)
    return layout


def wide():
    """An N+ box 60 um wide whose left end lies 2 um from a tie."""
    layout, top, canvas = new()
    tie(canvas, -2.5, 0.0, -2.0, 10.0)
    diffusion(canvas, 0.0, 0.0, 60.0, 10.0)
    return layout


def between(first, second, flip=False):
    """A small N+ box with a tie first um to its left and another second um to its right, the left one
    drawn first unless flip."""
    layout, top, canvas = new()
    ties = [(-first - 0.5, 0.0, -first, 1.0), (1.0 + second, 0.0, 1.5 + second, 1.0)]
    for box in reversed(ties) if flip else ties:
        tie(canvas, *box)
    diffusion(canvas, 0.0, 0.0, 1.0, 1.0)
    return layout


def two(first, second):
    """Two N+ boxes 1 um wide whose right edges lie first and second um right of one tie, first drawn first."""
    layout, top, canvas = new()
    tie(canvas, -0.5, 0.0, 0.0, 4.0)
    diffusion(canvas, first - 1.0, 0.0, first, 1.0)
    diffusion(canvas, second - 1.0, 3.0, second, 4.0)
    return layout


def untied():
    """An N+ box 5 um from a ptap that has no contact."""
    layout, top, canvas = new()
    tie(canvas, -0.5, 0.0, 0.0, 1.0, contact=False)
    diffusion(canvas, 5.0, 0.0, 6.0, 1.0)
    return layout


def wells():
    """A tie in an NWell 5 um from an N+ box, whose far corner lies 40.45 um from the other tie, and an N+ tap in an
    NWell 40 um from that tie."""
    layout, top, canvas = new()
    tie(canvas, -0.5, 0.0, 0.0, 1.0, well=True)
    diffusion(canvas, 5.0, 0.0, 6.0, 1.0)
    tie(canvas, -0.5, 40.0, 0.0, 41.0)
    diffusion(canvas, 40.0, 40.0, 41.0, 41.0, well=True)
    return layout


def two_tops():
    layout, top, canvas = new("first")
    tie(canvas, -0.5, 0.0, 0.0, 1.0)
    layout.create_cell("second")
    Canvas(layout, layout.cell("second")).box("Activ", 0.0, 0.0, 1.0, 1.0)
    return layout
