"""The pmos form of switch_pair, with its common source on vdd, in its well ring and a substrate ring."""

from katrf.guard_ring import GuardRing
from katrf.switch_pair import Currents, SwitchPair

PAIR = SwitchPair(kind="pmos", fingers=24, finger_width=5.0, gate_contacts="both",
                  names=("outp", "outn", "gatep", "gaten", "vdd"), currents=Currents(5.0, 5.0, 2.5))


def draw(layout):
    pair = PAIR
    top = pair.draw(layout, "switch_pair_pmos")

    # the well ring joins the sources through the pair's own tap
    well = GuardRing(kind="ntap", names=("vdd",))
    well.draw(layout, top, top)
    pair.join_ring(layout, top, well)

    GuardRing(kind="ptap", names=("vss",)).draw(layout, top, top)
    return top
