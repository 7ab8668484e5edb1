"""A 1:1 pmos mirror with its sources on vdd, in its well ring and a substrate ring."""

from katrf.draw import Canvas, snap
from katrf.guard_ring import GuardRing
from katrf.mirror import RatioedMirror

MIRROR = RatioedMirror(kind="pmos", finger_width=5.0, reference=2, output=2, dummies=1, current=0.5,
                       names=("ref", "out", "vdd", "cas"))


def draw(layout):
    mirror = MIRROR
    top = mirror.draw(layout, "mirror_pmos")
    canvas = Canvas(layout, top)

    well = GuardRing(kind="ntap", names=("vdd",))
    well.draw(layout, top, top)

    # the well ring reaches the source bus at the middle of the row
    bus = mirror.geometry["source_bus"]
    middle = snap((mirror.geometry["left"] + mirror.geometry["right"]) / 2)
    canvas.box("Metal1", middle - 0.5, well.inner_edges[0][1], middle + 0.5, snap(bus[0] + 0.1))

    GuardRing(kind="ptap", names=("vss",)).draw(layout, top, top)
    return top
