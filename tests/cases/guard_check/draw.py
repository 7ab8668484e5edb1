"""Layouts for the guard-ring check's tests, drawn with klayout.db and the GuardRing primitive."""

import klayout.db as db

from katrf import kit
from katrf.draw import Canvas
from katrf.guard_ring import GuardRing

PITCH = 0.34


def device(canvas, x, y, kind="nmos"):
    """A one-finger transistor whose diffusion is 2 um by 1 um with its lower left corner at x, y."""
    canvas.box("Activ", x, y, x + 2.0, y + 1.0)
    canvas.box("GatPoly", x + 0.8, y - 0.3, x + 1.25, y + 1.3)
    if kind == "pmos":
        canvas.box("pSD", x - 0.2, y - 0.2, x + 2.2, y + 1.2)
        canvas.box("NWell", x - 0.7, y - 0.7, x + 2.7, y + 1.7)
    return (x, y, x + 2.0, y + 1.0)


def new(name="case"):
    layout = db.Layout()
    layout.dbu = 0.001
    top = layout.create_cell(name)
    return layout, top, Canvas(layout, top)


def ring(layout, cell, region, kind="ptap", clearance=1.0, **options):
    return GuardRing(kind=kind, clearance=clearance, names=("vss",) if kind == "ptap" else ("vdd",),
                     **options).draw(layout, cell, region)


def erase(layout, cell, box, layers=("Activ", "Metal1", "Cont", "pSD"), whole=()):
    """Cut a box out of every shape of the given layers, and take out the shapes of whole that it touches."""
    cell.flatten(True)
    cut = db.Region(db.Box(*(kit.to_nm(value) for value in box)))
    for name in layers + tuple(whole):
        index = kit.layer(layout, name)
        shapes = db.Region(cell.shapes(index))
        cell.shapes(index).clear()
        cell.shapes(index).insert(shapes.not_interacting(cut) if name in whole else shapes - cut)


def closed():
    layout, top, canvas = new()
    ring(layout, top, device(canvas, 0, 0))
    return layout


def gap():
    """The ring cut across its right side over one contact pitch."""
    layout, top, canvas = new()
    ring(layout, top, device(canvas, 0, 0), width=0.5)
    erase(layout, top, (2.9, 0.33, 3.7, 0.33 + PITCH))
    return layout


def missing_contact():
    """Diffusion and metal closed, one contact of the right side taken out; gives the gap it leaves."""
    layout, top, canvas = new()
    ring(layout, top, device(canvas, 0, 0), width=0.5)
    top.flatten(True)
    contacts = kit.layer(layout, "Cont")
    right = max(shape.bbox().right for shape in top.shapes(contacts).each())
    column = sorted((shape for shape in top.shapes(contacts).each() if shape.bbox().right == right),
                    key=lambda shape: shape.bbox().bottom)
    middle = len(column) // 2
    gap = column[middle + 1].bbox().bottom - column[middle - 1].bbox().top
    top.shapes(contacts).erase(column[middle])
    return layout, gap / 1000


def no_ring():
    layout, top, canvas = new()
    device(canvas, 0, 0)
    return layout


def nested(outer=True, drop=None, small=False):
    """Two groups, each a subcell with its own ptap ring, inside an outer ptap ring.

    With small=True the right group is one device whose nearest outer ring edge lies 1.6 um away, so
    that it stays within the distance limit once its own ring is gone.
    """
    layout, top, canvas = new()
    groups = []
    for name in ("left", "right"):
        cell = layout.create_cell(f"group_{name}")
        group = Canvas(layout, cell)
        region = device(group, 0, 0)
        if not (small and name == "right"):
            device(group, 0, 2.0)
            region = (0, 0, 2.0, 3.0)
        if drop != name:
            ring(layout, cell, region, clearance=0.6)
        groups.append(cell)
    canvas.place(groups[0], 0, 0)
    canvas.place(groups[1], 8.0, 0)
    if outer:
        ring(layout, top, (-1.1, -1.1, 11.1, 4.1), clearance=0.5 if small else 2.0)
    return layout


def pmos(ntap=True):
    """A PMOS in an ntap ring inside an outer ptap ring, or in the ptap ring alone."""
    layout, top, canvas = new()
    device(canvas, 0, 0, "pmos")
    well = (-0.7, -0.7, 2.7, 1.7)
    if ntap:
        ring(layout, top, well, kind="ntap", clearance=0.4)
        ring(layout, top, (-1.6, -1.6, 3.6, 2.6), clearance=0.6)
    else:
        ring(layout, top, well, clearance=0.6)
    return layout


def unequal(far_first=False, mirrored=False):
    """Two devices in one ring, one 1 um from its inner edge and one 6 um from it."""
    layout, top, canvas = new()
    near, far = (0.0, 0.0), (20.0, 5.0)
    if mirrored:
        near, far = (30.0, 0.0), (9.0, 5.0)
    for x, y in ((far, near) if far_first else (near, far)):
        device(canvas, x, y)
    ring(layout, top, (-0.5, -0.5, 32.5, 11.5), clearance=0.5)
    return layout


def at_distance(distance):
    """One device whose nearest ring edge lies exactly the given distance away."""
    layout, top, canvas = new()
    ring(layout, top, device(canvas, 0, 0), clearance=distance)
    return layout


def passives(ring=True):
    """A MIM plate and an rppd body side by side, in one ptap ring or in none."""
    layout, top, canvas = new()
    canvas.box("MIM", 0, 0, 5.0, 5.0)
    canvas.box("PolyRes", 10.0, 0, 11.0, 5.0)
    if ring:
        draw_ring = GuardRing(kind="ptap", names=("vss",))
        draw_ring.draw(layout, top, (0, 0, 11.0, 5.0))
    return layout


def mixed(drop=False):
    """A transistor group and a resistor group, each in its own ring, inside an outer ring."""
    layout, top, canvas = new()
    switch = layout.create_cell("group_switch")
    device(Canvas(layout, switch), 0, 0)
    ring(layout, switch, (0, 0, 2.0, 1.0), clearance=0.6)
    bias = layout.create_cell("group_bias")
    Canvas(layout, bias).box("PolyRes", 0, 0, 1.0, 6.0)
    if not drop:
        ring(layout, bias, (0, 0, 1.0, 6.0), clearance=0.6)
    canvas.place(switch, 0, 0)
    canvas.place(bias, 22.0, 0)
    ring(layout, top, (-1.1, -1.1, 24.1, 7.1), clearance=1.0)
    return layout


def corners(joint=0.0):
    """A 0.5 um ring whose sides share joint um of edge at each corner; at 0 they touch only at the corners.

    The corner squares lose their contacts, and each keeps a strip of joint um along the left or right side.
    """
    layout, top, canvas = new()
    guard = GuardRing(kind="ptap", names=("vss",))
    guard.draw(layout, top, device(canvas, 0, 0))
    x0, y0, x1, y1 = guard.inner_edges[0]
    left, bottom, right, up = guard.outline
    for corner in ((left, bottom, x0, y0), (x1, bottom, right, y0), (left, y1, x0, up), (x1, y1, right, up)):
        erase(layout, top, corner, layers=(), whole=("Cont",))
    for cut in ((left, bottom, x0, y0 - joint), (x1, bottom, right, y0 - joint),
                (left, y1 + joint, x0, up), (x1, y1 + joint, right, up)):
        erase(layout, top, cut, layers=("Activ", "Metal1"))
    return layout


def narrowed(width):
    """A 0.5 um ring whose right side narrows to width over 1 um, cut from both edges to keep its contacts."""
    layout, top, canvas = new()
    guard = GuardRing(kind="ptap", names=("vss",))
    guard.draw(layout, top, device(canvas, 0, 0))
    inner, outer = guard.inner_edges[0][2], guard.outline[2]
    cut = kit.to_nm(guard.width - width)
    inside = cut // 2 // 5 * 5
    erase(layout, top, (inner, 0.0, inner + inside / 1000, 1.0), layers=("Activ", "Metal1"))
    erase(layout, top, (outer - (cut - inside) / 1000, 0.0, outer, 1.0), layers=("Activ", "Metal1"))
    return layout


def double(outer="ring", inner="ring"):
    """The nmos group of the guard_ring cell: one device in a ptap ring and an ntap ring around it, in a subcell
    inside an outer ptap ring.

    outer is "ring", "none" for the ptap ring alone, "bars" for the ntap ring cut into four bars apart at its
    corners, or "corners" for four bars that touch at their corners; inner "cut" cuts the ptap ring's lower side.
    """
    layout, top, canvas = new()
    cell = layout.create_cell("group_nmos")
    names = ("vss",) if outer == "none" else ("vss", "vdd")
    guard = GuardRing(kind="ptap", double=outer != "none", names=names, clearance=0.6)
    guard.draw(layout, cell, device(Canvas(layout, cell), 0, 0))
    if outer in ("bars", "corners"):
        x0, y0, x1, y1 = guard.inner_edges[1]
        left, bottom, right, up = guard.outline
        apart = 0.2 if outer == "bars" else 0.0
        for corner in ((left, bottom, x0 + apart, y0 + apart), (x1 - apart, bottom, right, y0 + apart),
                       (left, y1 - apart, x0 + apart, up), (x1 - apart, y1 - apart, right, up)):
            erase(layout, cell, corner, layers=("Activ", "Metal1"), whole=("Cont",))
    if inner == "cut":
        x0, y0, x1, y1 = guard.inner_edges[0]
        erase(layout, cell, (0.9, y0 - guard.width, 1.2, y0), layers=("Activ", "Metal1", "pSD"), whole=("Cont",))
    canvas.place(cell)
    left, bottom, right, up = guard.outline
    ring(layout, top, (left, bottom, right, up))
    return layout
