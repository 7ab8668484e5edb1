"""A 2:5 nmos mirror and a small switch pair, each in its own ptap ring, inside an outer ptap ring."""

from katrf.draw import Canvas, lift_labels, snap
from katrf.guard_ring import GuardRing
from katrf.mirror import RatioedMirror
from katrf.switch_pair import Currents, SwitchPair

GAP = 2.0

# at module level, so that python -m katrf.build prints their reports
MIRROR = RatioedMirror(kind="nmos", finger_width=4.0, reference=2, output=5, current=0.4,
                       names=("ref", "out", "vss", "cas"))
PAIR = SwitchPair(kind="nmos", fingers=4, finger_width=2.0, currents=Currents(2.0, 2.0, 0.5),
                  names=("outp", "outn", "gatep", "gaten", "vss"))


def mirror_group(layout, name):
    mirror = MIRROR
    group = layout.create_cell(name)
    canvas = Canvas(layout, group)
    canvas.place(mirror.draw(layout, f"{name}_core"))
    ring = GuardRing(kind="ptap", names=("vss",))
    ring.draw(layout, group, group)

    # ring to source bus at the middle of the row
    bus = mirror.geometry["source_bus"]
    middle = snap((mirror.geometry["left"] + mirror.geometry["right"]) / 2)
    canvas.box("Metal1", middle - 0.5, ring.inner_edges[0][1], middle + 0.5, snap(bus[0] + 0.1))
    return group, ring


def pair_group(layout, name):
    pair = PAIR
    group = layout.create_cell(name)
    canvas = Canvas(layout, group)
    canvas.place(pair.draw(layout, f"{name}_core"))
    ring = GuardRing(kind="ptap", names=("vss",))
    ring.draw(layout, group, group)
    pair.join_ring(layout, group, ring)
    return group, ring


def draw(layout):
    top = layout.create_cell("pair_mirror")
    canvas = Canvas(layout, top)
    mirror, mirror_ring = mirror_group(layout, "pair_mirror_mirror")
    pair, pair_ring = pair_group(layout, "pair_mirror_pair")

    # pair to the right of the mirror, the lower edges of the rings level
    left, right = mirror_ring.outline, pair_ring.outline
    dx, dy = snap(left[2] + GAP - right[0]), snap(left[1] - right[1])
    canvas.place(mirror)
    canvas.place(pair, dx, dy)
    outer = GuardRing(kind="ptap", names=("vss",))
    outer.draw(layout, top, top)

    # each group's ring to the outer ring at the middle of its lower side
    low = outer.inner_edges[0][1]
    for x0, y0, x1 in ((left[0], left[1], left[2]), (right[0] + dx, right[1] + dy, right[2] + dx)):
        middle = snap((x0 + x1) / 2)
        canvas.box("Metal1", middle - 0.5, low, middle + 0.5, y0)

    lift_labels(layout, top)
    return top
