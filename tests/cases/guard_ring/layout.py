"""Guard-ring test cell: an nmos pair in a double ring and a pmos pair in its well ring, inside a substrate ring."""

from katrf.draw import Canvas, lift_labels, snap
from katrf.guard_ring import GuardRing
from katrf.route import stack
from katrf.switch_pair import Currents, SwitchPair

GAP = 2.0
BRIDGE = 1.0


def pair_group(layout, name, kind, names, ring):
    """A group cell holding a small switch pair and its rings, the innermost ring joined to the pair's tap."""
    pair = SwitchPair(kind=kind, fingers=4, finger_width=2.0, gate_contacts="both", names=names,
                      currents=Currents(2.0, 2.0, 0.5))
    group = layout.create_cell(name)
    canvas = Canvas(layout, group)
    canvas.place(pair.draw(layout, f"{name}_pair"))
    ring.draw(layout, group, group)
    pair.join_ring(layout, group, ring)
    return group, ring


def draw(layout):
    top = layout.create_cell("guard_ring")
    canvas = Canvas(layout, top)
    nmos, nmos_ring = pair_group(layout, "guard_ring_nmos", "nmos", ("dn1", "dn2", "gn1", "gn2", "vss"),
                                 GuardRing(kind="ptap", double=True, names=("vss", "vdd")))
    pmos, pmos_ring = pair_group(layout, "guard_ring_pmos", "pmos", ("dp1", "dp2", "gp1", "gp2", "vdd"),
                                 GuardRing(kind="ntap", names=("vdd",)))

    # the pmos group sits to the right, its ring's lower edge level with the nmos group's outer ring
    nmos_box, pmos_box = nmos_ring.outline, pmos_ring.outline
    x = snap(nmos_box[2] + GAP - pmos_box[0])
    y = snap(nmos_box[1] - pmos_box[1])
    canvas.place(nmos)
    canvas.place(pmos, x, y)

    # the nmos group's n ring and the pmos well ring are both vdd
    width = nmos_ring.width
    low = nmos_box[1]
    canvas.box("Metal1", snap(nmos_box[2] - width), low, snap(pmos_box[0] + x + width), snap(low + width))

    outer = GuardRing(kind="ptap", names=("vss",))
    outer.draw(layout, top, top)

    # the outer ring reaches the nmos group's ptap ring across its ntap half on Metal2
    middle = snap((nmos_box[0] + nmos_box[2]) / 2)
    x0, x1 = middle - BRIDGE / 2, middle + BRIDGE / 2
    inner_low, outer_low = nmos_ring.inner_edges[0][1], outer.inner_edges[0][1]
    bottom = snap(outer_low - outer.width)
    stack(canvas, (x0, snap(inner_low - nmos_ring.width), x1, inner_low), "Metal1", "Metal2")
    stack(canvas, (x0, bottom, x1, outer_low), "Metal1", "Metal2")
    canvas.box("Metal2", x0, bottom, x1, inner_low)

    lift_labels(layout, top)
    return top
