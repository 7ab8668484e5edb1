"""Mirrored halves of unit MIM capacitors on the kit's cmim PCell."""

import math
import numbers
import re
from dataclasses import dataclass

from . import kit, straps
from .draw import Canvas, cut_array, cut_positions, grid_length, snap

PLATE_GRID = 0.01
PIN_LENGTH = 2.0
SCALES = {"": 1.0, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15}


class CapArrayError(ValueError):
    pass


def grid_up(value, grid=PLATE_GRID):
    return round(math.ceil(value / grid - 1e-6) * grid, 6)


def count(name, value):
    if isinstance(value, bool) or not isinstance(value, int) or value < 1:
        raise CapArrayError(f"{name} {value!r} must be a whole number of at least 1")
    return value


def kit_value(key):
    """A PCell parameter of the kit written with a SPICE scale, such as '1.5m', in SI units."""
    text = str(kit.load_rules().get(key, ""))
    found = re.fullmatch(r"([0-9.]+(?:e[+-]?[0-9]+)?)([munpf]?)", text, re.IGNORECASE)
    if not found:
        raise kit.KitError(f"the kit gives no number for '{key}': {text!r}")
    return float(found.group(1)) * SCALES[found.group(2).lower()]


def cuts_in(span, name="TopVia1"):
    size, space, enclosure, _ = kit.cut_rules(name, array=True)
    return len(cut_positions(0, span, size, space, enclosure))


@dataclass
class CapArray:
    w: float = 10.0
    l: float = 10.0
    rows: int = 2
    columns: int = 2
    current: float = 20.0
    gap: float = 2.0
    max_bus_width: float = 4.0
    names: tuple = ("pa", "na", "pb", "nb")

    def __post_init__(self):
        try:
            self.w = grid_length("unit width", self.w)
            self.l = grid_length("unit length", self.l)
            self.gap = grid_length("gap between the halves", self.gap)
        except ValueError as error:
            raise CapArrayError(str(error)) from None
        self.rows = count("row count", self.rows)
        self.columns = count("column count", self.columns)
        self._check_unit()
        if not isinstance(self.names, tuple) or len(self.names) != 4 \
                or not all(isinstance(name, str) and name for name in self.names) \
                or len(set(self.names)) != (3 if self.names[1] == self.names[3] else 4):
            raise CapArrayError(f"names {self.names!r} must be four net names, all different except that the "
                                "two bottom plates may share one")
        least_gap = max(kit.rule("TM1_b"), kit.rule("Mn_f"))
        if self.gap < least_gap - 1e-9:
            raise CapArrayError(f"gap between the halves {self.gap} um is under {least_gap} um")
        self.plan = self._size()

    def _check_unit(self):
        least = kit.rule("Mim_a")
        for name, value in (("width", self.w), ("length", self.l)):
            if value < least - 1e-9:
                raise CapArrayError(f"unit {name} {value} um is under the kit's {least} um (Mim_a)")
        area = self.w * self.l
        if area < kit.rule("Mim_f") - 1e-9:
            raise CapArrayError(f"unit area {area:g} um2 is under the kit's {kit.rule('Mim_f')} um2 (Mim_f)")
        if area > kit.rule("Mim_g") + 1e-9:
            raise CapArrayError(f"unit area {area:g} um2 is over the kit's {kit.rule('Mim_g')} um2 (Mim_g)")

    # sizing
    def _size(self):
        top, bottom = self.names[0], self.names[1]
        plate = self._plate()
        least = kit.rule("TM1_a")
        top_bus = straps.stack_width(top, self.current, ["TopMetal1"], self.max_bus_width, min_width_um=least)

        # a strap over each column of plates, widened where the plate is under the kit's least width
        centre = self.w / 2
        strap = (min(plate[0], snap(centre - least / 2)), max(plate[2], snap(centre + least / 2)))
        overhang = max(-strap[0], strap[1] - self.w)
        gap_x = grid_up(max(kit.rule("Mim_b"), kit.rule("TM1_b") + 2 * overhang, kit.rule("Mim_e") + overhang))
        gap_y = grid_up(kit.rule("Mim_b"))

        # the bottom plates are one Metal5 sheet, which carries the whole current into its bus
        enclosure = kit.rule("Mim_c")
        width = snap(2 * enclosure + self.columns * self.w + (self.columns - 1) * gap_x)
        straps.single_width(bottom, self.current, "Metal5", width)
        bottom_layers = ("Metal5",)
        try:
            bottom_bus = straps.single_width(bottom, self.current, "Metal5", self.max_bus_width)
        except straps.SizingError:
            bottom_layers = ("Metal5", "TopMetal1")
        bus_vias = 0
        if len(bottom_layers) > 1:
            bottom_bus = straps.stack_width(bottom, self.current, list(bottom_layers), self.max_bus_width,
                                            min_width_um=least)
            bus_vias = straps.cut_count(bottom, self.current, "TopVia1",
                                        room=cuts_in(width) * cuts_in(bottom_bus))
        return {"plate": plate, "strap": strap, "gap_x": gap_x, "gap_y": gap_y, "enclosure": enclosure,
                "width": width, "top_bus": top_bus, "bottom_bus": bottom_bus, "bottom_layers": bottom_layers,
                "bus_vias": bus_vias}

    def _plate(self):
        layout = kit.new_layout()
        unit = kit.pcell(layout, "cmim", w=f"{self.w:.3f}u", l=f"{self.l:.3f}u")
        plate = unit.dbbox_per_layer(kit.layer(layout, "TopMetal1"))
        if plate.empty() or unit.bbox_per_layer(kit.layer(layout, "Vmim")).empty():
            raise kit.KitError(f"the kit's cmim PCell drew no top plate or vias for {self.w} x {self.l} um")
        return plate.left, plate.bottom, plate.right, plate.top

    def capacitance_ff(self):
        """Nominal capacitance of a half in fF, from the kit's cmim_caspec and cmim_cpspec."""
        area = kit_value("cmim_caspec") * 1e3
        perimeter = kit_value("cmim_cpspec") * 1e9
        unit = area * self.w * self.l + perimeter * 2 * (self.w + self.l)
        return self.rows * self.columns * unit

    # drawing
    def draw(self, layout, name=None):
        if name is None:
            name = kit.unused_cell_name(layout, "cap_array")
        top = layout.create_cell(name)
        half = layout.create_cell(f"{name}_half")
        unit = kit.pcell(layout, "cmim", w=f"{self.w:.3f}u", l=f"{self.l:.3f}u")
        self._draw_half(layout, half, unit)

        canvas = Canvas(layout, top)
        width = self.plan["width"]
        total = snap(2 * width + self.gap)
        canvas.place(half, 0, 0)
        canvas.place(half, total, 0, mirror=True)

        # pins at the middle of each bus, mirrored for half B
        middle = width / 2
        pin = min(PIN_LENGTH, width)
        top_bus, bottom_bus = self.geometry["top_bus"], self.geometry["bottom_bus"]
        for offset, (top_name, bottom_name) in ((0.0, self.names[:2]), (total - width, self.names[2:])):
            x0 = snap(offset + middle - pin / 2)
            canvas.pin("TopMetal1", top_name, x0, top_bus[0], snap(x0 + pin), top_bus[1])
            canvas.pin("Metal5", bottom_name, x0, bottom_bus[0], snap(x0 + pin), bottom_bus[1])
        return top

    def _draw_half(self, layout, cell, unit):
        canvas = Canvas(layout, cell)
        plan = self.plan
        enclosure, gap_x, gap_y = plan["enclosure"], plan["gap_x"], plan["gap_y"]
        width = plan["width"]
        plate = plan["plate"]
        strap = plan["strap"]
        array_top = snap(self.rows * self.l + (self.rows - 1) * gap_y)

        # units, with the bottom row's plates at y = 0
        columns = [snap(enclosure + index * (self.w + gap_x)) for index in range(self.columns)]
        for x in columns:
            for row in range(self.rows):
                canvas.place(unit, x, snap(row * (self.l + gap_y)))

        # top plates: a strap over each column into the bus above
        top_bus = (snap(array_top + kit.rule("Mim_e")), snap(array_top + kit.rule("Mim_e") + plan["top_bus"]))
        for x in columns:
            canvas.box("TopMetal1", snap(x + strap[0]), plate[1], snap(x + strap[1]), top_bus[1])
        canvas.box("TopMetal1", snap(columns[0] + strap[0]), top_bus[0], snap(columns[-1] + strap[1]), top_bus[1])

        # bottom plates: one Metal5 sheet down to the bus below
        if "TopMetal1" in plan["bottom_layers"]:
            bus_top = snap(min(plate[1] - kit.rule("TM1_b"), -kit.rule("Mim_e")))
        else:
            bus_top = -enclosure
        bottom_bus = (snap(bus_top - plan["bottom_bus"]), bus_top)
        canvas.box("Metal5", 0, bottom_bus[0], width, snap(array_top + enclosure))
        if "TopMetal1" in plan["bottom_layers"]:
            canvas.box("TopMetal1", 0, bottom_bus[0], width, bottom_bus[1])
            size, space, enclosure_cut, _ = kit.cut_rules("TopVia1", array=True)
            cut_array(canvas, "TopVia1", 0, bottom_bus[0], width, bottom_bus[1], size, space,
                      enclosure_cut, enclosure_cut)
        self.geometry = {"columns": columns, "top_bus": top_bus, "bottom_bus": bottom_bus,
                         "array_top": array_top}

    def report(self):
        plan = self.plan
        return {"half_pf": round(self.capacitance_ff() / 1000, 4), "current_ma": self.current,
                "gap_x_um": plan["gap_x"], "top_bus_um": plan["top_bus"], "bottom_bus_um": plan["bottom_bus"],
                "bottom_layers": "+".join(plan["bottom_layers"]), "bus_vias_needed": plan["bus_vias"]}
