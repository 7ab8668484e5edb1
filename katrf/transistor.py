"""A single nmosHV or pmosHV device with strapped source, drain and gate, for the small devices of the core."""

import math
import numbers
from dataclasses import dataclass

from . import kit, straps
from .draw import Canvas, boxes, grid_length, snap
from .devices import DEVICES, MIN_GATE_ROW, count, cuts

METAL_SPACE = 0.21
BUS_GAP = 0.5
PAD_GAP = 0.3
PAD = 0.6
MIN_BUS = 0.5
MIN_STRIP = 0.29
MAX_BUS = 4.0
PIN_LAYER = "Metal2"


class TransistorError(ValueError):
    pass


@dataclass
class Transistor:
    kind: str = "nmos"
    width: float = 1.0
    fingers: int = 1
    length: float | None = None
    current: float = 0.5
    names: tuple = ("d", "g", "s")

    def __post_init__(self):
        if self.kind not in DEVICES:
            raise TransistorError(f"kind {self.kind!r} is neither nmos nor pmos")
        self.pcell_name, self.model, least = DEVICES[self.kind]

        if isinstance(self.fingers, bool) or not isinstance(self.fingers, int) or self.fingers < 1:
            raise TransistorError(f"fingers {self.fingers!r} must be a whole number of at least 1")
        if isinstance(self.width, bool) or not isinstance(self.width, numbers.Real) \
                or not math.isfinite(self.width) or self.width <= 0:
            raise TransistorError(f"width {self.width!r} is not a positive width in um")
        try:
            self.finger_width = kit.check_finger_width(round(self.width / self.fingers, 9))
        except ValueError as error:
            raise TransistorError(f"width {self.width} um over {self.fingers} fingers: {error}") from None

        length = least if self.length is None else self.length
        try:
            self.length = grid_length("length", length)
        except ValueError as error:
            raise TransistorError(str(error)) from None
        if self.length < least - 1e-9:
            raise TransistorError(f"length {self.length} um is under the kit's {least} um for {self.pcell_name}")

        if isinstance(self.current, bool) or not isinstance(self.current, numbers.Real) \
                or not math.isfinite(self.current) or self.current <= 0:
            raise TransistorError(f"current {self.current!r} is not a positive RMS current in mA")
        if not isinstance(self.names, (tuple, list)) or len(self.names) != 3 \
                or not all(isinstance(name, str) and name for name in self.names):
            raise TransistorError(f"names {self.names!r} must be three nets: drain, gate and source")
        self.names = tuple(self.names)
        if self.names[0] == self.names[2]:
            raise TransistorError(f"names {self.names!r} give the drain and the source the same net")
        self.diode = self.names[0] == self.names[1]
        self.plan = self._size()

    # sizing
    def _size(self):
        drain, _, source = self.names
        wf = self.finger_width
        pitch, contacts = self._pitch()

        # an inner strip serves the fingers on both sides of it
        share = self.current * min(2, self.fingers) / self.fingers
        room = pitch - max(kit.rule("M1_b"), METAL_SPACE)
        strip = straps.stack_width(drain, share, ["Metal1", "Metal2"], room, min_width_um=MIN_STRIP)
        strip = max(strip, straps.single_width(drain, share, "Metal2", room),
                    straps.single_width(source, share, "Metal1", room))

        # a strip grows until the Via1 it needs along its finger fit
        needed = straps.cut_count(drain, share, "Via1")
        while count("Via1", strip, side=True) * count("Via1", wf) < needed and snap(strip + 0.05) <= room:
            strip = snap(strip + 0.05)
        straps.cut_count(drain, share, "Via1", room=count("Via1", strip, side=True) * count("Via1", wf))
        straps.cut_count(source, share, "Cont", room=contacts)

        source_bus = straps.stack_width(source, self.current, ["Metal1", "Metal2"], MAX_BUS, min_width_um=MIN_BUS)
        drain_bus = max(straps.single_width(drain, self.current, "Metal2", MAX_BUS), MIN_BUS)
        span = pitch * self.fingers + strip
        straps.cut_count(source, self.current, "Via1",
                         room=count("Via1", span, array=True) * count("Via1", source_bus, array=True))
        return {"pitch": pitch, "strip": snap(strip), "source": snap(source_bus), "drain": snap(drain_bus),
                "gate": MIN_GATE_ROW, "strip_current": share}

    def _pitch(self):
        """Finger pitch, and the contacts on one diffusion strip of a finger."""
        layout = kit.new_layout()
        device = kit.pcell(layout, self.pcell_name, w=f"{self.finger_width * 2:.3f}u", l=f"{self.length}u", ng=2)
        strips = sorted(boxes(layout, device, "Metal1"), key=lambda box: box.left)
        first = strips[0]
        contacts = [box for box in boxes(layout, device, "Cont") if first.left <= box.left and box.right <= first.right]
        return (strips[1].left - strips[0].left) / 1000, len(contacts)

    # drawing
    def draw(self, layout, name=None):
        if name is None:
            name = kit.unused_cell_name(layout, "transistor")
        cell = layout.create_cell(name)
        canvas = Canvas(layout, cell)
        plan = self.plan
        wf = self.finger_width
        device = kit.pcell(layout, self.pcell_name, w=f"{wf * self.fingers:.3f}u", l=f"{self.length}u",
                           ng=self.fingers)
        canvas.place(device)
        strips = sorted(boxes(layout, device, "Metal1"), key=lambda box: box.left)
        polys = sorted(boxes(layout, device, "GatPoly"), key=lambda box: box.left)
        centres = [(box.left + box.right) / 2000 for box in strips]

        half = plan["strip"] / 2
        left = snap(centres[0] - half)
        right = snap(centres[-1] + half)
        gate_row = (snap(wf + METAL_SPACE), snap(wf + METAL_SPACE + plan["gate"]))
        source_bus = (snap(-METAL_SPACE - plan["source"]), -METAL_SPACE)
        drain_bus = (snap(gate_row[1] + BUS_GAP), snap(gate_row[1] + BUS_GAP + plan["drain"]))
        pad = (snap(left - PAD_GAP - PAD), gate_row[0], snap(left - PAD_GAP), gate_row[1])

        # gate row above the channel, run out to the left to its pad
        poly_end = kit.rule("Cnt_d")
        for poly in polys:
            x0, x1 = poly.left / 1000, poly.right / 1000
            canvas.box("GatPoly", x0, wf, x1, gate_row[1] + poly_end)
            cuts(canvas, "Cont", x0, gate_row[0], x1, gate_row[1], side=True)
        canvas.box("Metal1", pad[0], gate_row[0], right, gate_row[1])
        canvas.box("Metal2", *pad)
        cuts(canvas, "Via1", *pad, array=True)

        # source bus below the channel on Metal1 and Metal2
        for metal in ("Metal1", "Metal2"):
            canvas.box(metal, left, source_bus[0], right, source_bus[1])
        cuts(canvas, "Via1", left, source_bus[0], right, source_bus[1], array=True)

        # even strips to the source bus, odd strips up over the gate row to the drain bus
        for index, centre in enumerate(centres):
            x0, x1 = snap(centre - half), snap(centre + half)
            if index % 2 == 0:
                canvas.box("Metal1", x0, source_bus[1] - 0.1, x1, wf)
                continue
            canvas.box("Metal1", x0, 0, x1, wf)
            canvas.box("Metal2", x0, 0, x1, drain_bus[1])
            cuts(canvas, "Via1", x0, 0, x1, wf, side=True)
            if self.diode:
                cuts(canvas, "Via1", x0, gate_row[0], x1, gate_row[1], side=True)
        canvas.box("Metal2", left, drain_bus[0], right, drain_bus[1])

        if self.kind == "pmos":
            reach = kit.rule("NW_c") + 0.31
            canvas.box("NWell", snap(left - reach), snap(source_bus[0] - reach), snap(right + reach),
                       snap(wf + reach))

        # pins on Metal2, where a router reaches each net
        places = {"drain": (left, drain_bus[0], right, drain_bus[1]),
                  "source": (left, source_bus[0], right, source_bus[1]),
                  "gate": pad}
        for role, net in zip(("drain", "gate", "source"), self.names):
            canvas.pin(PIN_LAYER, net, *places[role])
        outline = cell.bbox()
        self.geometry = dict(places, layers={role: PIN_LAYER for role in places},
                             outline=(outline.left / 1000, outline.bottom / 1000, outline.right / 1000,
                                      outline.top / 1000))
        return cell

    def report(self):
        plan = self.plan
        return {"finger_width_um": self.finger_width, "strip_um": plan["strip"], "source_bus_um": plan["source"],
                "drain_bus_um": plan["drain"], "strip_current_ma": round(plan["strip_current"], 4)}
