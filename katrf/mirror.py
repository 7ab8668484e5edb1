"""Ratioed current mirror on the kit's nmosHV and pmosHV PCells."""

import math
import numbers
from dataclasses import dataclass

import klayout.db as db

from . import kit, straps
from .draw import Canvas, boxes, grid_length, snap
from .devices import DEVICES, MIN_GATE_ROW, count, cuts

ARRANGEMENTS = ("interdigitated", "separate")
METAL_SPACE = 0.21
BUS_GAP = 0.3
ROW_GAP = 1.0
MIN_BUS = 0.5
MIN_STRIP = 0.29
MAX_BUS = 8.0
CENTROID_TOLERANCE = 0.01


class MirrorError(ValueError):
    pass


def _whole(name, value, least):
    if isinstance(value, bool) or not isinstance(value, int) or value < least:
        raise MirrorError(f"{name} {value!r} must be a whole number of at least {least}")
    return value


def _finger(name, value):
    try:
        if isinstance(value, bool) or not isinstance(value, numbers.Real):
            raise ValueError(f"finger width {value!r} is not a number")
        return kit.check_finger_width(value)
    except ValueError as error:
        raise MirrorError(str(error).replace("finger width", name, 1)) from None


def _length(name, value):
    try:
        return grid_length(name, value)
    except ValueError as error:
        raise MirrorError(str(error)) from None


def _spread(counts, length):
    """Slots of a row of the given length, each device's units spread evenly over it."""
    wanted = []
    for order, (name, count) in enumerate(counts):
        wanted += [((index + 0.5) * length / count, order, name) for index in range(count)]
    wanted.sort()

    # devices that want the same place are set out from the middle of that run of slots
    slots = [None] * length
    start = 0
    while start < len(wanted):
        end = start
        while end < len(wanted) and abs(wanted[end][0] - wanted[start][0]) < 1e-9:
            end += 1
        run = list(range(start, end))
        middle = (len(run) - 1) // 2
        order = [middle]
        for step in range(1, len(run)):
            order.append(middle + (step + 1) // 2 if step % 2 else middle - step // 2)
        for (_, _, name), place in zip(wanted[start:end], order):
            slots[run[place]] = name
        start = end
    return slots


def arrange(counts):
    """Units of several devices in one row, and whether every device's centroid is the row's middle.

    counts is a list of (device, units). The row is mirror symmetric when no
    device has an odd count, or when one has and the total is odd, that device
    taking the middle slot. Otherwise the units are only spread evenly.
    """
    total = sum(count for _, count in counts)
    odd = [name for name, count in counts if count % 2]
    if len(odd) <= total % 2:
        half = _spread([(name, count // 2) for name, count in counts if count // 2], total // 2)
        return half + odd + half[::-1], True
    return _spread(counts, total), False


def centroid(positions):
    return sum(positions) / len(positions)


@dataclass
class RatioedMirror:
    kind: str = "nmos"
    finger_width: float = 5.0
    length: float | None = None
    reference: int = 2
    output: int = 16
    legs: int = 0
    leg_units: int = 0
    dummies: int = 1
    cascode: bool = False
    cascode_length: float | None = None
    cascode_finger_width: float | None = None
    current: float = 0.5
    arrangement: str = "interdigitated"
    gap: float = 5.0
    names: tuple = ("ref", "out", "src", "cas")

    def __post_init__(self):
        if self.kind not in DEVICES:
            raise MirrorError(f"device kind {self.kind!r} is neither nmos nor pmos")
        self.pcell_name, self.model, default_length = DEVICES[self.kind]
        self.length = _length("gate length", default_length if self.length is None else self.length)
        self.cascode_length = _length("cascode gate length",
                                      self.length if self.cascode_length is None else self.cascode_length)
        if self.length < default_length - 1e-9 or self.cascode_length < default_length - 1e-9:
            raise MirrorError(f"gate length under the kit's {default_length} um for {self.pcell_name}")
        self.finger_width = _finger("finger width", self.finger_width)
        self.cascode_finger_width = _finger("cascode finger width", self.finger_width
                                            if self.cascode_finger_width is None else self.cascode_finger_width)
        _whole("reference unit count", self.reference, 1)
        _whole("output unit count", self.output, 1)
        _whole("leg count", self.legs, 0)
        _whole("dummy finger count", self.dummies, 0)
        _whole("units per leg", self.leg_units, 1 if self.legs else 0)
        if self.legs * self.leg_units > self.output:
            raise MirrorError(f"{self.legs} legs of {self.leg_units} units need {self.legs * self.leg_units} "
                              f"output units, but the output has {self.output}")
        if not isinstance(self.cascode, bool):
            raise MirrorError(f"cascode {self.cascode!r} must be true or false")
        if self.arrangement not in ARRANGEMENTS:
            raise MirrorError(f"arrangement {self.arrangement!r} must be one of {', '.join(ARRANGEMENTS)}")
        self.gap = _length("gap between the blocks", self.gap)
        self.names = tuple(self.names)
        if len(self.names) != 4 or not all(isinstance(name, str) and name for name in self.names) \
                or len(set(self.names)) != 4:
            raise MirrorError(f"names {self.names!r} must be four distinct nets: reference, output, source "
                              "and cascode gate")
        self.sections = self._sections()
        self.plan = self._size()

        # the gate tab, the source's run-out and its via stack lie in the gap, with a micron to spare
        least = snap(3.0 + self.plan["source"])
        if self.arrangement == "separate" and self.gap < least - 1e-9:
            raise MirrorError(f"gap between the blocks {self.gap} um is under the {least} um that the links need")

    # nets and sizing
    def _sections(self):
        """Output sections in order: the fixed part, then each leg; device name, units, drain net, gate net."""
        ref, out, _, cas = self.names
        fixed = self.output - self.legs * self.leg_units
        parts = ([("fixed", fixed)] if fixed else []) + [(f"leg{index}", self.leg_units)
                                                         for index in range(self.legs)]
        sections = []
        for name, units in parts:
            suffix = "" if name == "fixed" else name[3:]
            if self.cascode:
                sections.append({"device": name, "units": units, "drain": f"{out}_{name}",
                                 "gate": f"{cas}{suffix}"})
            else:
                sections.append({"device": name, "units": units, "drain": f"{out}{suffix}", "gate": None})
        return sections

    @property
    def ratio(self):
        return self.output / self.reference

    def unit_current(self):
        return self.current / self.reference

    def _size(self):
        unit = self.unit_current()
        ref, out, src, _ = self.names

        # every strip carries one unit, and must leave metal space to the next strip
        pitch = min(self._pitch(self.finger_width, self.length),
                    self._pitch(self.cascode_finger_width, self.cascode_length))
        room = pitch - max(kit.rule("M1_b"), METAL_SPACE)
        strip = straps.stack_width(ref, unit, ["Metal1", "Metal2"], room, min_width_um=MIN_STRIP)
        strip = max(strip, straps.single_width(ref, unit, "Metal2", room))
        if self.cascode:
            strip = max(strip, straps.single_width(out, unit, "Metal4", room))
        currents = {ref: self.current}
        for section in self.sections:
            currents[section["drain"]] = unit * section["units"]
        drains = {net: straps.single_width(net, current, "Metal3", MAX_BUS) for net, current in currents.items()}
        total = self.current * (1 + self.ratio)
        source = straps.stack_width(src, total, ["Metal1", "Metal2", "Metal3"], MAX_BUS, min_width_um=MIN_BUS)
        output = straps.stack_width(out, self.current * self.ratio, ["Metal3", "Metal4"], MAX_BUS,
                                    min_width_um=MIN_BUS)
        if out in drains:
            drains[out] = output
            currents[out] = self.current * self.ratio
        drains = {net: max(width, MIN_BUS) for net, width in drains.items()}

        # a bus grows until the cuts that one strip needs into it fit: Via2 from drains, Via3 from cascodes
        widths = dict(drains, **{out: output})
        for cut in ("Via2", "Via3") if self.cascode else ("Via2",):
            columns = count(cut, strip, side=True)
            needed = straps.cut_count(ref, unit, cut)
            for net, width in widths.items():
                if cut == "Via3" and net == out:
                    continue
                while count(cut, width) * columns < needed and width < MAX_BUS:
                    width = snap(width + 0.05)
                widths[net] = width
        output = widths.pop(out)
        drains = {net: widths.get(net, output) for net in drains}
        narrowest = min(drains.values())

        # cuts of one strip: Via1 along its finger, Via2 and Via3 where it meets the narrowest bus
        straps.cut_count(ref, unit, "Via1", room=count("Via1", strip, side=True) * count("Via1", self.finger_width))
        straps.cut_count(ref, unit, "Via2", room=count("Via2", strip, side=True) * count("Via2", narrowest))
        if self.cascode:
            straps.cut_count(out, unit, "Via3", room=count("Via3", strip, side=True) * count("Via3", narrowest))

            # cascode sources climb to Metal4 along their own fingers
            for cut in ("Via1", "Via2", "Via3"):
                straps.cut_count(out, unit, cut,
                                 room=count(cut, strip, side=True) * count(cut, self.cascode_finger_width))
        return {"strip": snap(strip), "drains": drains, "currents": currents, "source": snap(source),
                "output": snap(output), "gate": MIN_GATE_ROW}

    def _pitch(self, width, length):
        layout = kit.new_layout()
        device = kit.pcell(layout, self.pcell_name, w=f"{width * 2:.3f}u", l=f"{length}u", ng=2)
        strips = sorted(box.left for box in boxes(layout, device, "Metal1"))
        return (strips[1] - strips[0]) / 1000

    # placement
    def rows(self):
        """Unit order of each row, as device names, and whether the row is common centroid."""
        counts = [("ref", self.reference)] + [(section["device"], section["units"]) for section in self.sections]
        if self.arrangement == "interdigitated":
            return [arrange(counts)]
        outputs = [name for name, units in counts[1:] for _ in range(units)]
        return [(["ref"] * self.reference, True), (outputs, True)]

    # drawing
    def draw(self, layout, name=None):
        if name is None:
            name = kit.unused_cell_name(layout, "mirror")
        top = layout.create_cell(name)
        canvas = Canvas(layout, top)
        self.centres = {}
        if self.arrangement == "interdigitated":
            sequence, _ = self.rows()[0]
            row = layout.create_cell(f"{name}_row")
            geometry = self._draw_row(layout, row, sequence, diode=True, cascode=self.cascode)
            canvas.place(row)
            self.geometry = geometry
            self._collect(geometry, db.Trans())
            self._pins(canvas, geometry, geometry, db.Trans(), db.Trans())
        else:
            (refs, _), (outputs, _) = self.rows()
            ref_row = layout.create_cell(f"{name}_ref")
            out_row = layout.create_cell(f"{name}_out")
            ref_geometry = self._draw_row(layout, ref_row, refs, diode=True, cascode=False)
            out_geometry = self._draw_row(layout, out_row, outputs, diode=False, cascode=self.cascode)
            ref_trans = self._place_reference(ref_geometry, out_geometry)
            top.insert(db.CellInstArray(out_row.cell_index(), db.Trans()))
            top.insert(db.CellInstArray(ref_row.cell_index(), ref_trans))
            self._collect(ref_geometry, ref_trans)
            self._collect(out_geometry, db.Trans())
            self.geometry = out_geometry
            self._join(canvas, ref_geometry, ref_trans, out_geometry)
            self._pins(canvas, ref_geometry, out_geometry, ref_trans, db.Trans())
        return top

    def _draw_row(self, layout, cell, sequence, diode, cascode):
        canvas = Canvas(layout, cell)
        plan = self.plan
        wf = self.finger_width
        fingers = 2 * len(sequence) + 2 * self.dummies
        device = kit.pcell(layout, self.pcell_name, w=f"{wf * fingers:.3f}u", l=f"{self.length}u", ng=fingers)
        canvas.place(device)
        strips = sorted(boxes(layout, device, "Metal1"), key=lambda box: box.left)
        polys = sorted(boxes(layout, device, "GatPoly"), key=lambda box: box.left)
        centres = [(box.left + box.right) / 2000 for box in strips]
        ref = self.names[0]
        nets = {"ref": ref}
        nets.update({section["device"]: section["drain"] for section in self.sections})

        # drain strip of each unit; every other strip and the dummies' belong to the source
        drains = {self.dummies + 2 * index + 1: nets[device_name] for index, device_name in enumerate(sequence)}
        units = {device_name: [] for device_name in nets}
        for index, device_name in enumerate(sequence):
            units[device_name].append(centres[self.dummies + 2 * index + 1])
        active = range(self.dummies, fingers - self.dummies)
        dummy = [index for index in range(fingers) if index not in active]

        half = plan["strip"] / 2
        left = snap(centres[0] - half)
        right = snap(centres[-1] + half)
        gate_row = (snap(wf + METAL_SPACE), snap(wf + METAL_SPACE + plan["gate"]))
        source_bus = (snap(-METAL_SPACE - plan["source"]), -METAL_SPACE)

        # drain buses above the gate row, the reference's lowest
        order = [ref] + [section["drain"] for section in self.sections]
        order = [net for net in order if net in drains.values()]
        buses = {}
        y = snap(gate_row[1] + ROW_GAP)
        for net in order:
            width = plan["drains"][net]
            buses[net] = (y, snap(y + width))
            y = snap(y + width + BUS_GAP)
        top_of_buses = snap(y - BUS_GAP)

        # gate rows: active fingers above, dummies below on the source bus
        poly_end = kit.rule("Cnt_d")
        for index in active:
            x0, x1 = polys[index].left / 1000, polys[index].right / 1000
            canvas.box("GatPoly", x0, wf, x1, gate_row[1] + poly_end)
            cuts(canvas, "Cont", x0, gate_row[0], x1, gate_row[1], side=True)
        gate_left = polys[active[0]].left / 1000
        gate_right = polys[active[-1]].right / 1000
        canvas.box("Metal1", gate_left, gate_row[0], gate_right, gate_row[1])
        for index in dummy:
            x0, x1 = polys[index].left / 1000, polys[index].right / 1000
            canvas.box("GatPoly", x0, source_bus[0] - poly_end, x1, 0)
            cuts(canvas, "Cont", x0, source_bus[0], x1, source_bus[1], side=True)

        # source bus below the row, stacked on Metal1 to Metal3
        for metal in ("Metal1", "Metal2", "Metal3"):
            canvas.box(metal, left, source_bus[0], right, source_bus[1])
        cuts(canvas, "Via1", left, source_bus[0], right, source_bus[1], array=True)
        cuts(canvas, "Via2", left, source_bus[0], right, source_bus[1], array=True)

        # strips over the diffusion
        for index, centre in enumerate(centres):
            x0, x1 = snap(centre - half), snap(centre + half)
            if index not in drains:
                canvas.box("Metal1", x0, source_bus[1] - 0.1, x1, wf)
                continue
            net = drains[index]
            canvas.box("Metal1", x0, 0, x1, wf)
            canvas.box("Metal2", x0, 0, x1, buses[net][1])
            cuts(canvas, "Via1", x0, 0, x1, wf, side=True)
            cuts(canvas, "Via2", x0, buses[net][0], x1, buses[net][1], side=True)
            if net == ref and diode:
                cuts(canvas, "Via1", x0, gate_row[0], x1, gate_row[1], side=True)
        for net, (y0, y1) in buses.items():
            canvas.box("Metal3", left, y0, right, y1)
            if net == self.names[1]:
                canvas.box("Metal4", left, y0, right, y1)
                cuts(canvas, "Via3", left, y0, right, y1, array=True)
        geometry = {"left": left, "right": right, "gate_row": gate_row, "gate_span": (gate_left, gate_right),
                    "source_bus": source_bus, "buses": {net: (left, y0, right, y1) for net, (y0, y1) in buses.items()},
                    "units": units, "cascode_gates": {}, "top": top_of_buses}
        if self.kind == "pmos":
            self._well(canvas, left, source_bus[0], right, wf)
        if cascode:
            self._draw_cascodes(layout, canvas, geometry, sequence, buses, top_of_buses)
        return geometry

    def _draw_cascodes(self, layout, canvas, geometry, sequence, buses, bottom):
        """One row of cascodes, a section each, sharing drain strips; sources drop on Metal4 to their buses."""
        plan = self.plan
        wf = self.cascode_finger_width
        present = [section for section in self.sections if section["device"] in sequence]
        fingers = 2 * sum(section["units"] for section in present)
        device = kit.pcell(layout, self.pcell_name, w=f"{wf * fingers:.3f}u", l=f"{self.cascode_length}u",
                           ng=fingers)
        strips = sorted(boxes(layout, device, "Metal1"), key=lambda box: box.left)
        width = (strips[-1].right - strips[0].left) / 1000

        # centred over the mirror row, above its buses with room for the Metal3 of the source strips
        x = snap((geometry["left"] + geometry["right"]) / 2 - width / 2 - strips[0].left / 1000)
        y = snap(bottom + ROW_GAP + 0.5)
        canvas.place(device, x, y)
        strips = [box.moved(db.Vector(kit.to_nm(x), kit.to_nm(y))) for box in strips]
        polys = sorted((box.moved(db.Vector(kit.to_nm(x), kit.to_nm(y)))
                        for box in boxes(layout, device, "GatPoly")), key=lambda box: box.left)
        centres = [(box.left + box.right) / 2000 for box in strips]
        half = plan["strip"] / 2
        gate_row = (snap(y + wf + METAL_SPACE), snap(y + wf + METAL_SPACE + plan["gate"]))
        out_bus = (snap(gate_row[1] + ROW_GAP), snap(gate_row[1] + ROW_GAP + plan["output"]))

        # section of every source strip, and each section's gates
        owner = {}
        first = 0
        poly_end = kit.rule("Cnt_d")
        for section in present:
            count = 2 * section["units"]
            for index in range(first + 1, first + count, 2):
                owner[index] = section["drain"]
            gates = polys[first:first + count]
            for poly in gates:
                x0, x1 = poly.left / 1000, poly.right / 1000
                canvas.box("GatPoly", x0, y + wf, x1, gate_row[1] + poly_end)
                cuts(canvas, "Cont", x0, gate_row[0], x1, gate_row[1], side=True)
            span = (gates[0].left / 1000, gates[-1].right / 1000)
            canvas.box("Metal1", span[0], gate_row[0], span[1], gate_row[1])
            geometry["cascode_gates"][section["gate"]] = (span[0], gate_row[0], span[1], gate_row[1])
            first += count

        for index, centre in enumerate(centres):
            x0, x1 = snap(centre - half), snap(centre + half)
            canvas.box("Metal1", x0, y, x1, y + wf)
            cuts(canvas, "Via1", x0, y, x1, y + wf, side=True)
            if index in owner:
                bus = buses[owner[index]]
                for metal in ("Metal2", "Metal3"):
                    canvas.box(metal, x0, y, x1, y + wf)
                cuts(canvas, "Via2", x0, y, x1, y + wf, side=True)
                cuts(canvas, "Via3", x0, y, x1, y + wf, side=True)
                canvas.box("Metal4", x0, bus[0], x1, y + wf)
                cuts(canvas, "Via3", x0, bus[0], x1, bus[1], side=True)
            else:
                canvas.box("Metal2", x0, y, x1, out_bus[1])
                cuts(canvas, "Via2", x0, out_bus[0], x1, out_bus[1], side=True)
        left, right = geometry["left"], geometry["right"]
        canvas.box("Metal3", left, out_bus[0], right, out_bus[1])
        canvas.box("Metal4", left, out_bus[0], right, out_bus[1])
        cuts(canvas, "Via3", left, out_bus[0], right, out_bus[1], array=True)
        geometry["buses"][self.names[1]] = (left, out_bus[0], right, out_bus[1])
        geometry["top"] = out_bus[1]
        if self.kind == "pmos":
            self._well(canvas, centres[0] - half, y, centres[-1] + half, y + wf)

    def _well(self, canvas, x0, y0, x1, y1):
        well = kit.rule("NW_c") + 0.31
        canvas.box("NWell", snap(x0 - well), snap(y0 - well), snap(x1 + well), snap(y1 + well))

    def _place_reference(self, ref_geometry, out_geometry):
        """The reference row turned a quarter, to the left of the output row with its foot at the row's."""
        turn = db.Trans(db.Trans.R90, db.Vector(0, 0))
        outline = db.Box(kit.to_nm(ref_geometry["left"]), kit.to_nm(ref_geometry["source_bus"][0]),
                         kit.to_nm(ref_geometry["right"]), kit.to_nm(ref_geometry["top"]))
        turned = outline.transformed(turn)
        dx = kit.to_nm(out_geometry["left"] - self.gap) - turned.right
        dy = kit.to_nm(out_geometry["source_bus"][0]) - turned.bottom
        return db.Trans(db.Trans.R90, db.Vector(dx, dy))

    def _join(self, canvas, ref_geometry, ref_trans, out_geometry):
        """Gate on Metal5 and source on Metal4 from the output row's left end to the turned reference row."""
        def turned(box):
            moved = db.Box(*(kit.to_nm(value) for value in box)).transformed(ref_trans)
            return moved.left / 1000, moved.bottom / 1000, moved.right / 1000, moved.top / 1000

        left = out_geometry["left"]
        g0, g1 = out_geometry["gate_row"]
        s0, s1 = out_geometry["source_bus"]
        square = snap(g1 - g0)

        # gate: a tab off the gate row, up to Metal5, over to the reference bus and down its length
        tab = snap(left - 1.0)
        canvas.box("Metal1", tab, g0, out_geometry["gate_span"][0], g1)
        self._stack(canvas, tab, g0, snap(tab + square), g1, "Metal1", "Metal5")
        bx0, by0, bx1, by1 = turned(ref_geometry["buses"][self.names[0]])
        landing = snap(by1 - 1.0)
        canvas.box("Metal5", bx0, g0, snap(tab + square), g1)
        canvas.box("Metal5", bx0, landing, bx1, g1)
        self._stack(canvas, bx0, landing, bx1, by1, "Metal3", "Metal5")

        # source: the bus runs out to the left, then Metal4 across to the reference's source bus
        start = snap(tab - 1.0 - (s1 - s0))
        for metal in ("Metal1", "Metal2", "Metal3"):
            canvas.box(metal, start, s0, left, s1)
        self._stack(canvas, start, s0, snap(start + s1 - s0), s1, "Metal3", "Metal4")
        rx0, ry0, rx1, ry1 = turned((ref_geometry["left"], ref_geometry["source_bus"][0], ref_geometry["right"],
                                     ref_geometry["source_bus"][1]))
        canvas.box("Metal4", rx0, s0, snap(start + s1 - s0), s1)
        self._stack(canvas, rx0, s0, rx1, s1, "Metal3", "Metal4")

    def _stack(self, canvas, x0, y0, x1, y1, lowest, highest):
        metals = ["Metal1", "Metal2", "Metal3", "Metal4", "Metal5"]
        vias = {"Metal1": "Via1", "Metal2": "Via2", "Metal3": "Via3", "Metal4": "Via4"}
        chosen = metals[metals.index(lowest):metals.index(highest) + 1]
        for metal in chosen:
            canvas.box(metal, x0, y0, x1, y1)
        for metal in chosen[:-1]:
            cuts(canvas, vias[metal], x0, y0, x1, y1, array=True)

    def _collect(self, geometry, trans):
        for device_name, positions in geometry["units"].items():
            moved = [trans.to_dtype(0.001) * db.DPoint(x, self.finger_width / 2) for x in positions]
            self.centres.setdefault(device_name, []).extend((point.x, point.y) for point in moved)

    def _pins(self, canvas, ref_geometry, out_geometry, ref_trans, out_trans):
        ref, out, src, _ = self.names

        def place(layer, name, box, trans):
            moved = db.Box(*(kit.to_nm(value) for value in box)).transformed(trans)
            middle = moved.center()
            size = min(moved.width(), moved.height(), 1000) // 2
            canvas.pin(layer, name, (middle.x - size) / 1000, (middle.y - size) / 1000,
                       (middle.x + size) / 1000, (middle.y + size) / 1000)

        place("Metal3", ref, ref_geometry["buses"][ref], ref_trans)
        if self.cascode:
            place("Metal3", out, out_geometry["buses"][out], out_trans)
        for section in self.sections:
            if section["gate"]:
                place("Metal1", section["gate"], out_geometry["cascode_gates"][section["gate"]], out_trans)
            else:
                place("Metal3", section["drain"], out_geometry["buses"][section["drain"]], out_trans)
        source = (out_geometry["left"], out_geometry["source_bus"][0], out_geometry["right"],
                  out_geometry["source_bus"][1])
        place("Metal2", src, source, out_trans)

    # figures
    def centroid_offsets(self):
        """Distance in um from the reference's centroid to each output section's, after draw()."""
        ref = self.centres["ref"]
        rx, ry = centroid([x for x, _ in ref]), centroid([y for _, y in ref])
        offsets = {}
        for device_name, points in self.centres.items():
            if device_name == "ref" or not points:
                continue
            outputs = [point for point in points]
            offsets[device_name] = round(math.hypot(centroid([x for x, _ in outputs]) - rx,
                                                    centroid([y for _, y in outputs]) - ry), 3)
        everything = [point for name, points in self.centres.items() if name != "ref" for point in points]
        offsets["output"] = round(math.hypot(centroid([x for x, _ in everything]) - rx,
                                             centroid([y for _, y in everything]) - ry), 3)
        return offsets

    def report(self):
        """Figures of the mirror; once drawn, common_centroid follows the drawn centroid offsets."""
        rows = ["".join("R" if name == "ref" else ("F" if name == "fixed" else name[3:]) for name in sequence)
                for sequence, _ in self.rows()]
        figures = {"rows": rows, "common_centroid": all(symmetric for _, symmetric in self.rows()),
                   "strip_um": self.plan["strip"], "source_bus_um": self.plan["source"],
                   "output_bus_um": self.plan["output"]}
        if getattr(self, "centres", None):
            offsets = self.centroid_offsets()
            figures["common_centroid"] = all(offset < CENTROID_TOLERANCE for offset in offsets.values())
            figures["centroid_offset_um"] = offsets
        return figures
