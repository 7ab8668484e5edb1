"""Transistor test cell: an nmos, an nmos diode and a pmos in its well ring, inside a substrate ring."""

from katrf.draw import Canvas, lift_labels, snap
from katrf.guard_ring import GuardRing
from katrf.transistor import Transistor

GAP = 2.0
NMOS = Transistor(kind="nmos", width=4.0, fingers=2, names=("d1", "g1", "s1"))
DIODE = Transistor(kind="nmos", width=10.0, fingers=2, names=("d2", "d2", "s2"))
PMOS = Transistor(kind="pmos", width=4.0, fingers=1, length=1.0, names=("d3", "g3", "vdd"))


def draw(layout):
    top = layout.create_cell("transistor")
    canvas = Canvas(layout, top)
    nmos, diode, pmos = NMOS, DIODE, PMOS

    # the pmos and its well ring, joined at the middle of the source bus
    group = layout.create_cell("transistor_pmos")
    group_canvas = Canvas(layout, group)
    group_canvas.place(pmos.draw(layout, "transistor_p"))
    well = GuardRing(kind="ntap", names=("vdd",))
    well.draw(layout, group, group)
    x0, y0, x1, _ = pmos.geometry["source"]
    middle = snap((x0 + x1) / 2)
    group_canvas.box("Metal1", middle - 0.5, well.inner_edges[0][1], middle + 0.5, snap(y0 + 0.1))

    # in a row, each outline 2 um from the next, the lower edges level
    x = 0.0
    for device, name in ((nmos, "transistor_n"), (diode, "transistor_diode")):
        cell = device.draw(layout, name)
        canvas.place(cell, snap(x - device.geometry["outline"][0]), 0)
        x = snap(x - device.geometry["outline"][0] + device.geometry["outline"][2] + GAP)
    canvas.place(group, snap(x - well.outline[0]), snap(nmos.geometry["outline"][1] - well.outline[1]))

    GuardRing(kind="ptap", names=("vss",)).draw(layout, top, top)
    lift_labels(layout, top)
    return top
