"""Device-level helpers shared by the transistor primitives: the kit's MOS PCells and cut rows."""

from . import kit
from .draw import cut_array, cut_positions

# primitive kind: PCell, model, least gate length in um
DEVICES = {"nmos": ("nmosHV", "sg13_hv_nmos", 0.45), "pmos": ("pmosHV", "sg13_hv_pmos", 0.4)}
MIN_GATE_ROW = 0.6
VIA_BETWEEN = {("Metal1", "Metal2"): "Via1", ("Metal2", "Metal3"): "Via2",
               ("Metal3", "Metal4"): "Via3", ("Metal4", "Metal5"): "Via4",
               ("Metal5", "TopMetal1"): "TopVia1"}


def count(name, span, side=False, array=False):
    """Cuts of a layer that fit in a row across a span."""
    size, space, side_enclosure, end_enclosure = kit.cut_rules(name, array)
    return len(cut_positions(0, span, size, space, side_enclosure if side else end_enclosure))


def cuts(canvas, name, x0, y0, x1, y1, side=False, array=False):
    """Fill a box with cuts; a strip (side=True) takes the side enclosure across its width."""
    size, space, side_enclosure, end_enclosure = kit.cut_rules(name, array)
    across = side_enclosure if side else end_enclosure
    return cut_array(canvas, name, x0, y0, x1, y1, size, space, across, end_enclosure)
