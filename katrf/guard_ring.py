"""Closed tap rings of diffusion, implant, contacts and Metal1."""

import math
from dataclasses import dataclass

import klayout.db as db

from . import kit
from .draw import Canvas, cut_positions, snap

KINDS = ("ptap", "ntap")

# shapes that a ring of each kind must clear or enclose; an ntap ring shares the enclosed NWell
DEVICE_LAYERS = ("Activ", "GatPoly", "Cont", "pSD", "Metal1", "ThickGateOx", "Substrate", "MIM", "PolyRes",
                 "SalBlock", "EXTBlock")
CLEARED = {"ptap": DEVICE_LAYERS + ("NWell",), "ntap": DEVICE_LAYERS}


class RingError(ValueError):
    pass


def _number(value, what):
    if isinstance(value, bool):
        raise RingError(f"{what} {value!r} is not a number")
    try:
        number = float(value)
    except (TypeError, ValueError):
        raise RingError(f"{what} {value!r} is not a number") from None
    if not math.isfinite(number):
        raise RingError(f"{what} {value!r} is not a finite number")
    return number


def min_width():
    """Narrowest ring the kit allows: one contact with its diffusion enclosure on both sides."""
    return round(kit.rule("Cnt_a") + 2 * kit.rule("Cnt_c"), 6)


@dataclass
class GuardRing:
    kind: str = "ptap"
    width: float = 0.5
    clearance: float = 1.0
    double: bool = False
    spacing: float = 1.0
    well: bool = True
    names: tuple = ("vss",)

    def __post_init__(self):
        if self.kind not in KINDS:
            raise RingError(f"ring kind {self.kind!r} is neither ptap nor ntap")
        self.width = _number(self.width, "ring width")
        self.clearance = _number(self.clearance, "ring clearance")
        self.spacing = _number(self.spacing, "ring spacing")
        narrowest = min_width()
        if self.width < narrowest - 1e-9:
            raise RingError(f"ring width {self.width} um is under the kit's {narrowest} um "
                            "(Cnt.a and twice Cnt.c)")
        for what, value in (("ring width", self.width), ("ring clearance", self.clearance),
                            ("ring spacing", self.spacing)):
            if abs(value - snap(value)) > 1e-9:
                raise RingError(f"{what} {value} um is off the 5 nm grid")
        if self.clearance <= 0:
            raise RingError(f"ring clearance {self.clearance} um must be positive")
        self.names = tuple(self.names)
        wanted = 2 if self.double else 1
        if len(self.names) != wanted or not all(isinstance(name, str) and name for name in self.names):
            raise RingError(f"a {'double' if self.double else 'single'} ring takes {wanted} net name(s), "
                            f"not {self.names!r}")
        if self.double:
            # the ntap ring's well reaches NW.e past its diffusion, and the ptap ring keeps NW.f from it
            well_space = kit.rule("NW_f") + kit.rule("NW_e")
            if self.spacing < well_space - 1e-9:
                raise RingError(f"ring spacing {self.spacing} um is under the {well_space} um "
                                "that the well between the rings needs")

    def draw(self, layout, cell, enclose):
        """Draw the ring, or both rings, in cell around a box in um or a list of instances and cells."""
        inner = self._enclosed(layout, cell, enclose)
        rings = [(self.kind, self.names[0], self.well)]
        if self.double:
            rings.append(("ntap" if self.kind == "ptap" else "ptap", self.names[1], False))
        # a second ring in the same cell gets a numbered name, because klayout's own suffix holds a '$'
        name, number = f"{cell.name}_ring", 1
        while layout.cell(name) is not None:
            number += 1
            name = f"{cell.name}_ring{number}"
        ring_cell = layout.create_cell(name)
        canvas = Canvas(layout, ring_cell)
        self._terminals = Canvas(layout, cell)
        x0, y0, x1, y1 = (snap(inner[0] - self.clearance), snap(inner[1] - self.clearance),
                          snap(inner[2] + self.clearance), snap(inner[3] + self.clearance))
        drawn = []
        self.inner_edges = []
        for index, (kind, net, well) in enumerate(rings):
            if index:
                reach = self.width + self.spacing
                x0, y0, x1, y1 = x0 - reach, y0 - reach, x1 + reach, y1 + reach
            self._ring(canvas, kind, net, well, snap(x0), snap(y0), snap(x1), snap(y1))
            self.inner_edges.append((snap(x0), snap(y0), snap(x1), snap(y1)))
            drawn.append((snap(x0 - self.width), snap(y0 - self.width), snap(x1 + self.width),
                          snap(y1 + self.width)))
        cell.insert(db.CellInstArray(ring_cell.cell_index(), db.Trans()))
        self.outline = drawn[-1]
        return ring_cell

    def _enclosed(self, layout, cell, enclose):
        if isinstance(enclose, (tuple, list)) and len(enclose) == 4 and all(
                isinstance(value, (int, float)) and not isinstance(value, bool) for value in enclose):
            x0, y0, x1, y1 = (float(value) for value in enclose)
            if not (x1 > x0 and y1 > y0):
                raise RingError(f"region {tuple(enclose)} is empty")
            return x0, y0, x1, y1
        items = list(enclose) if isinstance(enclose, (list, tuple)) else [enclose]
        if not items:
            raise RingError("nothing to enclose: the list of cells is empty")
        box = db.Box()
        for item in items:
            if isinstance(item, db.Instance):
                child, trans = item.cell, item.cplx_trans
            elif isinstance(item, db.Cell):
                child, trans = item, db.ICplxTrans()
            else:
                raise RingError(f"cannot enclose {item!r}: give a box in um, instances or cells")
            for name in CLEARED[self.kind]:
                box += child.bbox(kit.layer(layout, name)).transformed(trans)
        if box.empty() or box.width() == 0 or box.height() == 0:
            raise RingError(f"nothing to enclose in {cell.name}: the cells hold no device layers")
        return box.left / 1000, box.bottom / 1000, box.right / 1000, box.top / 1000

    def _ring(self, canvas, kind, name, well, x0, y0, x1, y1):
        """A ring whose inner edge is the box x0, y0, x1, y1."""
        width = self.width
        outer = (snap(x0 - width), snap(y0 - width), snap(x1 + width), snap(y1 + width))
        sides = [(outer[0], outer[1], outer[2], y0), (outer[0], y1, outer[2], outer[3]),
                 (outer[0], y0, x0, y1), (x1, y0, outer[2], y1)]
        for side in sides:
            canvas.box("Activ", *side)
            canvas.box("Metal1", *side)
        if kind == "ptap":
            implant = kit.rule("pSD_c1")
            canvas.box("pSD", outer[0] - implant, outer[1] - implant, outer[2] + implant, y0 + implant)
            canvas.box("pSD", outer[0] - implant, y1 - implant, outer[2] + implant, outer[3] + implant)
            canvas.box("pSD", outer[0] - implant, y0, x0 + implant, y1)
            canvas.box("pSD", x1 - implant, y0, outer[2] + implant, y1)
        else:
            enclosure = kit.rule("NW_e")
            if well:
                canvas.box("NWell", outer[0] - enclosure, outer[1] - enclosure, outer[2] + enclosure,
                           outer[3] + enclosure)
            else:
                canvas.box("NWell", outer[0] - enclosure, outer[1] - enclosure, outer[2] + enclosure,
                           y0 + enclosure)
                canvas.box("NWell", outer[0] - enclosure, y1 - enclosure, outer[2] + enclosure,
                           outer[3] + enclosure)
                canvas.box("NWell", outer[0] - enclosure, y0, x0 + enclosure, y1)
                canvas.box("NWell", x1 - enclosure, y0, outer[2] + enclosure, y1)
        self._contacts(canvas, outer)

        # terminal at the middle of the lower side, in the enclosing cell where its ports are read
        middle = snap((outer[0] + outer[2]) / 2)
        self._terminals.pin("Metal1", name, snap(middle - 0.5), outer[1], snap(middle + 0.5), y0)

    def _contacts(self, canvas, outer):
        """One evenly spaced row of contacts along the centre line of every side."""
        size, space = kit.rule("Cnt_a"), kit.rule("Cnt_b")
        half = size / 2
        offset = self.width / 2
        left, bottom = outer[0] + offset, outer[1] + offset
        right, top = outer[2] - offset, outer[3] - offset
        centres = set()
        for y in (bottom, top):
            for x in self._row(left, right, size + space):
                centres.add((x, snap(y)))
        for x in (left, right):
            for y in self._row(bottom, top, size + space):
                centres.add((snap(x), y))
        for x, y in sorted(centres):
            canvas.box("Cont", snap(x - half), snap(y - half), snap(x + half), snap(y + half))
        self.contact_count = len(centres)

    @staticmethod
    def _row(start, stop, pitch):
        """Cut centres from start to stop, both included, as evenly spaced as the grid allows."""
        length = stop - start

        # one grid step of margin keeps every rounded pitch at or above the kit's
        count = int(math.floor(length / (pitch + 0.005) + 1e-9)) + 1
        if count < 2:
            return [snap(start)]
        return [snap(start + index * length / (count - 1)) for index in range(count)]
