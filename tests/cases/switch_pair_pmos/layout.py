"""The pmos form of switch_pair, with its common source on vdd, in its well ring and a substrate ring."""

from katrf.draw import Canvas, snap
from katrf.guard_ring import GuardRing
from katrf.switch_pair import Currents, SwitchPair

PAIR = SwitchPair(kind="pmos", fingers=24, finger_width=5.0, gate_contacts="both",
                  names=("outp", "outn", "gatep", "gaten", "vdd"), currents=Currents(5.0, 5.0, 2.5))


def draw(layout):
    pair = PAIR
    top = pair.draw(layout, "switch_pair_pmos")
    canvas = Canvas(layout, top)

    well = GuardRing(kind="ntap", names=("vdd",))
    well.draw(layout, top, top)

    # the well ring joins the sources through the pair's own tap
    x0, y0, x1, y1 = pair.geometry["tie"]
    middle = snap((x0 + x1) / 2)
    canvas.box("Metal1", middle - 0.5, well.inner_edges[0][1], middle + 0.5, snap(y0 + 0.39))

    GuardRing(kind="ptap", names=("vss",)).draw(layout, top, top)
    return top
