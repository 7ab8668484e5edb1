"""Poly resistor on the kit's rppd PCell with strapped terminals."""

import functools
import math
import numbers
import re
from dataclasses import dataclass

import klayout.db as db

from . import draw, kit, straps
from .draw import Canvas, cut_array, cut_positions, snap

PCELL = "rppd"
STRAP_LAYERS = ("Metal1", "Metal2")
SUFFIXES = {"m": 1e-3, "u": 1e-6, "n": 1e-9, "k": 1e3}
SPICE_NUMBER = re.compile(r"([+-]?(?:\d+\.?\d*|\.\d+)(?:e[+-]?\d+)?)([munk]?)", re.IGNORECASE)


class ResistorError(ValueError):
    pass


def spice_number(key, text):
    found = SPICE_NUMBER.fullmatch(str(text).strip())
    if not found:
        raise kit.KitError(f"kit value {key} = {text!r} is not a number")
    number, suffix = found.groups()
    return float(number) * SUFFIXES.get(suffix.lower(), 1.0)


@functools.lru_cache(maxsize=None)
def kit_value(key):
    """A value of the kit's rppd table in SI units (ohm per square, ohm m, m, A)."""
    rules = kit.load_rules()
    if key not in rules:
        raise kit.KitError(f"the kit gives no value '{key}'")
    return spice_number(key, rules[key])


@functools.lru_cache(maxsize=None)
def model_width_offset():
    """Width offset xw (um) of the res_rppd card that the rppd subcircuit instantiates.

    The r3_cmc model adds it to the width the subcircuit passes, which already holds
    rppdG2_lwd, so the electrical width is w plus both.
    """
    path = kit.kit_root() / "libs.tech" / "ngspice" / "models" / "resistors_mod.lib"
    try:
        text = path.read_text()
    except OSError as error:
        raise kit.KitError(f"cannot read the rppd model from {path}: {error}") from None
    card = re.search(r"^\.model\s+res_rppd\s+r3_cmc\s*\n((?:\+.*\n)+)", text, re.MULTILINE | re.IGNORECASE)
    found = card and re.search(r"^\+\s*xw\s*=\s*(\S+)", card.group(1), re.MULTILINE | re.IGNORECASE)
    if not found:
        raise kit.KitError(f"{path} has no xw in the res_rppd model")
    return spice_number("xw", found.group(1))


def _length(name, value, least_key, most_key):
    if isinstance(value, bool) or not isinstance(value, numbers.Real) or not math.isfinite(value):
        raise ResistorError(f"rppd {name} {value!r} is not a finite number of um")
    least, most = kit_value(least_key) * 1e6, kit_value(most_key) * 1e6
    if value < least - 1e-9:
        raise ResistorError(f"rppd {name} {value} um is under the kit's {least:g} um minimum ({least_key})")
    if value > most + 1e-9:
        raise ResistorError(f"rppd {name} {value} um is over the kit's {most:g} um maximum ({most_key})")
    try:
        return draw.grid_length(f"rppd {name}", value)
    except ValueError as error:
        raise ResistorError(str(error)) from None


def nominal_resistance(width, length, bends, space):
    """Resistance in ohm of the kit's rppd model at tt and its nominal temperature.

    Sizes are in um. The body is the sheet resistance times the squares of the
    bent length, and each end adds rppd_rzspec over the drawn width.
    """
    sheet = kit_value("rppdG2_rspec")
    kappa = kit_value("rppd_kappa")
    end = kit_value("rppd_rzspec") * 1e6
    subcircuit_width = width + kit_value("rppdG2_lwd") * 1e6
    body_length = (bends + 1) * length + (2 / kappa * subcircuit_width + space) * bends
    return sheet * body_length / (subcircuit_width + model_width_offset()) + 2 * end / width


def label_resistance(width, length, bends, space):
    """What the PCell writes in its label, which leaves the model's xw out."""
    sheet = kit_value("rppdG2_rspec")
    kappa = kit_value("rppd_kappa")
    end = kit_value("rppd_rzspec") * 1e6
    effective = width + kit_value("rppdG2_lwd") * 1e6
    return (length / effective * (bends + 1) * sheet + (2 / kappa * effective + space) * bends / effective * sheet
            + 2 / width * end)


def rating(width):
    """Current the kit allows in an rppd of this width, in mA.

    The PCell's Imax counts the body limit alone (rppdG2_ipspec per width), but the
    contacts across the head (rppdG2_ikspec each) allow less, so the lesser binds.
    """
    pitch = kit.rule("Cnt_a") + kit.rule("Cnt_b")
    contacts = max(1, math.floor((width - 2 * kit.rule("Cnt_d") + kit.rule("Cnt_b") + 1e-9) / pitch))
    body = kit_value("rppdG2_ipspec") * width * 1e-6
    heads = kit_value("rppdG2_ikspec") * contacts
    return 1000 * min(body, heads)


@dataclass
class Resistor:
    width: float = 2.0
    length: float = 10.0
    bends: int = 0
    current: float = 1.0
    max_strap_width: float = 2.0
    names: tuple = ("a", "b")

    def __post_init__(self):
        self.width = _length("width", self.width, "rppd_minW", "rppd_maxW")
        self.length = _length("length", self.length, "rppd_minL", "rppd_maxL")
        if isinstance(self.bends, bool) or not isinstance(self.bends, numbers.Integral):
            raise ResistorError(f"rppd bend count {self.bends!r} is not a whole number")
        least, most = int(kit_value("rppd_minB")), int(kit_value("rppd_maxB"))
        if not least <= self.bends <= most:
            raise ResistorError(f"rppd bend count {self.bends} is outside the kit's {least} to {most}")
        if (not isinstance(self.names, tuple) or len(self.names) != 2
                or not all(isinstance(name, str) and name for name in self.names)
                or self.names[0] == self.names[1]):
            raise ResistorError(f"terminal names {self.names!r} must be two different names")
        self.space = kit_value("rppd_defPS") * 1e6
        self.rating = rating(self.width)
        straps._current(self.names[0], self.current)
        if self.current > self.rating + 1e-9:
            raise straps.SizingError(
                f"net {self.names[0]}: {self.current:g} mA RMS is over the {self.rating:g} mA that the kit "
                f"rates an rppd {self.width:g} um wide for (rppdG2_ikspec, rppdG2_ipspec)")
        self.resistance = nominal_resistance(self.width, self.length, self.bends, self.space)
        self.label = label_resistance(self.width, self.length, self.bends, self.space)
        self.plan = self._size()

    def pcell(self, layout):
        return kit.pcell(layout, PCELL, w=f"{self.width:.3f}u", l=f"{self.length:.3f}u", b=self.bends,
                         ps=f"{self.space:.3f}u")

    def heads(self, layout, device):
        """The PCell's two Metal1 heads, first terminal first, and the side each strap leaves by."""
        boxes = draw.boxes(layout, device, "Metal1")
        body = db.Region(device.begin_shapes_rec(kit.layer(layout, "PolyRes"))).bbox()
        if len(boxes) != 2:
            raise kit.KitError(f"the {PCELL} PCell drew {len(boxes)} Metal1 heads, not 2")
        boxes.sort(key=lambda box: (box.left, box.bottom))
        return [(box, -1 if box.top <= body.bottom else 1) for box in boxes]

    # sizing
    def _size(self):
        layout = kit.new_layout()
        heads = self.heads(layout, self.pcell(layout))
        height = heads[0][0].height() / 1000
        net = self.names[0]
        if isinstance(self.max_strap_width, bool) or not isinstance(self.max_strap_width, numbers.Real) \
                or not height - 1e-9 <= self.max_strap_width < math.inf:
            raise ResistorError(f"maximum strap width {self.max_strap_width!r} um is not a width of at "
                                f"least the {height:g} um head")

        # heads side by side (odd bends) keep the wide-metal space between their Metal2
        spans = [[box.left / 1000, box.right / 1000] for box, _ in heads]
        if heads[0][1] == heads[1][1]:
            gap = spans[1][0] - spans[0][1]
            inset = max(0.0, math.ceil((kit.rule("Mn_e") - gap) / 2 * 200 - 1e-6) / 200)
            spans[0][1] = snap(spans[0][1] - inset)
            spans[1][0] = snap(spans[1][0] + inset)

        # the strap runs across the head, as wide as its current, its rows of Via1 and the least area need
        size, space, _, end = kit.cut_rules("Via1", array=True)
        columns = min(len(cut_positions(x0, x1, size, space, end)) for x0, x1 in spans)
        needed = straps.cut_count(net, self.current, "Via1")
        rows = math.ceil(needed / columns)
        vias_width = math.ceil((rows * size + (rows - 1) * space + 2 * end) * 100 - 1e-6) / 100
        narrowest = min(x1 - x0 for x0, x1 in spans)
        area_width = math.ceil(max(kit.rule("M1_d"), kit.rule("Mn_d")) / narrowest * 100 - 1e-6) / 100
        width = straps.stack_width(net, self.current, list(STRAP_LAYERS), self.max_strap_width,
                                   min_width_um=max(height, vias_width, area_width))
        return {"strap": width, "spans": spans, "vias_needed": needed}

    # drawing
    def draw(self, layout, name=None):
        if name is None:
            name = kit.unused_cell_name(layout, "resistor")
        top = layout.create_cell(name)
        canvas = Canvas(layout, top)
        device = self.pcell(layout)
        canvas.place(device)
        size, space, _, end = kit.cut_rules("Via1", array=True)
        strap = self.plan["strap"]
        self.vias = []
        for net, (box, side), (x0, x1) in zip(self.names, self.heads(layout, device), self.plan["spans"]):
            inner = (box.top if side < 0 else box.bottom) / 1000
            y0, y1 = sorted((inner, snap(inner + side * strap)))
            canvas.box("Metal1", box.left / 1000, y0, box.right / 1000, y1)
            self.vias.append(cut_array(canvas, "Via1", x0, y0, x1, y1, size, space, end, end))
            canvas.pin("Metal2", net, x0, y0, x1, y1)
        return top

    def report(self):
        report = {"resistance_ohm": round(self.resistance, 3), "label_ohm": round(self.label, 3),
                  "rating_ma": round(self.rating, 4), "strap_um": self.plan["strap"],
                  "vias_needed": self.plan["vias_needed"]}
        if hasattr(self, "vias"):
            report["vias_drawn"] = self.vias
        return report
