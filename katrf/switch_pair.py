"""Multi-finger RF switch pair on the kit's nmosHV and pmosHV PCells."""

import math
import numbers
from dataclasses import dataclass, field, fields

import klayout.db as db

from . import kit, straps
from .devices import DEVICES, MIN_GATE_ROW, VIA_BETWEEN, count, cuts
from .draw import Canvas, boxes, cut_positions, grid_length, snap

STRIP_LAYERS = ("Metal1", "Metal2", "Metal3")
BUS_LAYERS = ("Metal4", "Metal5", "TopMetal1")
GATE_LAYERS = ("Metal1", "Metal2")
TIE_KINDS = {"nmos": "ptap", "pmos": "ntap"}
STRAP_WIDTH = 1.0


class SwitchPairError(ValueError):
    pass


def _width(name, value):
    if isinstance(value, bool) or not isinstance(value, numbers.Real) or not math.isfinite(value) or value <= 0:
        raise SwitchPairError(f"{name} {value!r} is not a positive width in um")
    return value


@dataclass
class Currents:
    """RMS currents of one device of the pair, in mA."""

    drain: float
    source: float
    gate: float

    def __post_init__(self):
        for item in fields(self):
            value = getattr(self, item.name)
            if isinstance(value, bool) or not isinstance(value, numbers.Real):
                raise SwitchPairError(f"currents.{item.name} {value!r} is not a number of mA")
            if not math.isfinite(value) or value < 0:
                raise SwitchPairError(f"currents.{item.name} {value!r} is not an RMS current of 0 mA or more")


@dataclass
class SwitchPair:
    kind: str = "nmos"
    fingers: int = 24
    finger_width: float = 5.0
    length: float | None = None
    currents: Currents = field(default_factory=lambda: Currents(10.0, 10.0, 1.0))
    gate_contacts: str = "both"
    gap: float = 4.0
    bus_width: float = 4.0
    max_strip_width: float | None = None
    max_gate_bus_width: float = 2.0
    names: tuple = ("outp", "outn", "gatep", "gaten", "vss")

    def __post_init__(self):
        if self.kind not in DEVICES:
            raise SwitchPairError(f"kind {self.kind!r} is neither nmos nor pmos")
        self.pcell_name, self.model, default_length = DEVICES[self.kind]
        if self.length is None:
            self.length = default_length
        try:
            grid_length("length", self.length)
            grid_length("gap", self.gap)
            kit.check_finger_width(self.finger_width)
        except ValueError as error:
            raise SwitchPairError(str(error)) from None
        if self.length < default_length - 1e-9:
            raise SwitchPairError(f"length {self.length} um is under the kit's {default_length} um "
                                  f"for {self.pcell_name}")
        if self.gap < 0:
            raise SwitchPairError(f"gap {self.gap} um is negative")
        if isinstance(self.fingers, bool) or not isinstance(self.fingers, int) or self.fingers < 2 \
                or self.fingers % 2:
            raise SwitchPairError(f"fingers {self.fingers!r}: the finger count must be a whole even number "
                                  "of at least 2")
        if self.gate_contacts not in ("both", "one"):
            raise SwitchPairError(f"gate_contacts {self.gate_contacts!r} must be 'both' or 'one'")
        if not isinstance(self.currents, Currents):
            raise SwitchPairError(f"currents {self.currents!r} must be the Currents of drain, source and gate")
        _width("bus_width", self.bus_width)
        _width("max_gate_bus_width", self.max_gate_bus_width)
        if self.max_strip_width is not None:
            _width("max_strip_width", self.max_strip_width)
        if not isinstance(self.names, (tuple, list)) or len(self.names) != 5 \
                or not all(isinstance(name, str) and name for name in self.names) or len(set(self.names)) != 5:
            raise SwitchPairError(f"names {self.names!r} must be five distinct nets: the two drains, the two "
                                  "gates and the source")
        self.names = tuple(self.names)
        self.plan = self._size()

    # sizing
    def _size(self):
        pitch = self._pitch()
        room = self.max_strip_width or (pitch - kit.rule("Mn_b"))
        strips = self.fingers // 2
        strip_currents = {self.names[0]: self.currents.drain / strips,
                          self.names[4]: self.currents.source / strips}
        strip = straps.shared_width(strip_currents, list(STRIP_LAYERS), room, min_width_um=0.29)
        strip_net, strip_current = straps.largest(strip_currents)

        # past the channel the riser to its bus is Metal3 alone
        riser = straps.single_width(strip_net, strip_current, STRIP_LAYERS[-1], room)
        strip = max(strip, riser)
        per_strip = count("Via1", self.finger_width)
        vias = {}
        for lower, upper in zip(STRIP_LAYERS, STRIP_LAYERS[1:]):
            cut = VIA_BETWEEN[(lower, upper)]
            vias[cut] = straps.cut_count(strip_net, strip_current, cut, room=per_strip)
        contacts = len(cut_positions(0, self.finger_width, kit.rule("Cnt_a"), kit.rule("Cnt_b"), kit.rule("Cnt_c")))
        straps.cut_count(strip_net, strip_current, "Cont", room=contacts)
        drain_bus = straps.stack_width(self.names[0], self.currents.drain, list(BUS_LAYERS), self.bus_width,
                                       min_width_um=kit.rule("TM1_a"))
        source_bus = straps.stack_width(self.names[4], 2 * self.currents.source, list(BUS_LAYERS),
                                        self.bus_width, min_width_um=kit.rule("TM1_a"))
        # cuts into the buses, counted as they are drawn
        riser_vias = count("Via3", strip, side=True) * count("Via3", min(drain_bus, source_bus))
        vias["Via3"] = straps.cut_count(strip_net, strip_current, "Via3", room=riser_vias)
        length = pitch * self.fingers
        for cut in ("Via4", "TopVia1"):
            drain_room = count(cut, length, array=True) * count(cut, drain_bus, array=True)
            source_room = count(cut, 2 * length, array=True) * count(cut, source_bus, array=True)
            vias[cut] = max(straps.cut_count(self.names[0], self.currents.drain, cut, room=drain_room),
                            straps.cut_count(self.names[4], 2 * self.currents.source, cut, room=source_room))

        # the pin feeds one row, so every row and link is sized for the whole gate current
        gate_share = self.currents.gate
        gate_bus = straps.stack_width(self.names[2], gate_share, list(GATE_LAYERS), self.max_gate_bus_width,
                                      min_width_um=MIN_GATE_ROW)
        gate_link = straps.single_width(self.names[2], gate_share, "Metal2", self.max_gate_bus_width)
        gate_link = max(gate_link, MIN_GATE_ROW)
        rows = count("Via1", gate_bus, array=True)
        columns = count("Via1", length, array=True)
        vias["gate Via1"] = straps.cut_count(self.names[2], gate_share, "Via1", room=rows * columns)
        return {"pitch": pitch, "strip": strip, "strip_current": strip_current, "vias": vias,
                "drain_bus": drain_bus, "source_bus": source_bus, "gate_bus": gate_bus,
                "gate_link": gate_link,
                "gate_share": gate_share}

    def _pitch(self):
        layout = kit.new_layout()
        device = kit.pcell(layout, self.pcell_name, w=f"{self.finger_width * 2:.3f}u", l=f"{self.length}u", ng=2)
        strips = sorted(box.left for box in boxes(layout, device, "Metal1"))
        return (strips[1] - strips[0]) / 1000

    # drawing
    def draw(self, layout, name=None):
        if name is None:
            name = kit.unused_cell_name(layout, "switch_pair")
        top = layout.create_cell(name)
        canvas = Canvas(layout, top)
        half = layout.create_cell(f"{name}_half")
        device = kit.pcell(layout, self.pcell_name, w=f"{self.finger_width * self.fingers:.3f}u",
                           l=f"{self.length}u", ng=self.fingers)
        width = self._draw_half(layout, half, device)
        canvas.place(half, 0, 0)
        canvas.place(half, 2 * width + self.gap, 0, mirror=True)
        self._draw_shared(canvas, width)
        return top

    def _draw_half(self, layout, cell, device):
        canvas = Canvas(layout, cell)
        canvas.place(device)
        plan = self.plan
        wf = self.finger_width
        metal_space = max(kit.rule("M1_b"), kit.rule("Mn_b"))
        strips = sorted(boxes(layout, device, "Metal1"), key=lambda box: box.left)
        polys = sorted(boxes(layout, device, "GatPoly"), key=lambda box: box.left)
        active = boxes(layout, device, "Activ")
        left = min(box.left for box in active) / 1000
        right = max(box.right for box in active) / 1000

        # gate contact rows above and below the channel
        bus = plan["gate_bus"]
        top_bus = (wf + metal_space, wf + metal_space + bus)
        bottom_bus = (-metal_space - bus, -metal_space)
        sides = [top_bus] if self.gate_contacts == "one" else [top_bus, bottom_bus]
        for y0, y1 in sides:
            for poly in polys:
                x0, x1 = poly.left / 1000, poly.right / 1000
                poly_end = kit.rule("Cnt_d")
                canvas.box("GatPoly", x0, y0 - poly_end if y0 < 0 else wf, x1, y1 + poly_end if y0 > 0 else 0)
                cuts(canvas, "Cont", x0, y0, x1, y1, side=True)
        strip = plan["strip"]
        link = plan["gate_link"]
        first = (strips[0].left + strips[0].right) / 2000 - strip / 2
        last = (strips[-1].left + strips[-1].right) / 2000 + strip / 2
        gate_left = snap(first - 0.3 - link)
        gate_right = snap(last + 0.3 + link)
        for y0, y1 in sides:
            for metal in GATE_LAYERS:
                canvas.box(metal, gate_left, y0, gate_right, y1)
            cuts(canvas, "Via1", gate_left, y0, gate_right, y1, array=True)
        if self.gate_contacts == "both":
            for x0 in (gate_left, gate_right - link):
                canvas.box("Metal2", x0, bottom_bus[0], x0 + link, top_bus[1])

        # source and drain strips
        bus_gap = 1.0
        drain_bus = (top_bus[1] + bus_gap, top_bus[1] + bus_gap + plan["drain_bus"])
        low = bottom_bus[0] if self.gate_contacts == "both" else -metal_space - bus
        source_bus = (low - bus_gap - plan["source_bus"], low - bus_gap)
        source_strips = []
        for index, box in enumerate(strips):
            centre = (box.left + box.right) / 2000
            x0, x1 = snap(centre - strip / 2), snap(centre + strip / 2)
            canvas.box("Metal1", x0, 0, x1, wf)
            canvas.box("Metal2", x0, 0, x1, wf)
            cuts(canvas, "Via1", x0, 0, x1, wf, side=True)
            cuts(canvas, "Via2", x0, 0, x1, wf, side=True)
            if index % 2:
                canvas.box("Metal3", x0, 0, x1, drain_bus[1])
                cuts(canvas, "Via3", x0, drain_bus[0], x1, drain_bus[1], side=True)
            else:
                source_strips.append((x0, x1))
                canvas.box("Metal3", x0, source_bus[0], x1, wf)
                cuts(canvas, "Via3", x0, source_bus[0], x1, source_bus[1], side=True)

        # buses on Metal4, Metal5 and TopMetal1
        bus_left = snap(min(box.left for box in strips) / 1000 - 0.5)
        bus_right = snap(max(box.right for box in strips) / 1000 + 0.5)
        self._bus(canvas, bus_left, drain_bus[0], bus_right, drain_bus[1])
        self.geometry = {"left": gate_left, "right": gate_right, "bus_left": bus_left, "bus_right": bus_right,
                         "drain_bus": drain_bus, "source_bus": source_bus, "top_bus": top_bus,
                         "bottom_bus": bottom_bus, "active": (left, right),
                         "source_strips": source_strips}
        return gate_right

    def _bus(self, canvas, x0, y0, x1, y1):
        for metal in BUS_LAYERS:
            canvas.box(metal, x0, y0, x1, y1)
        cuts(canvas, "Via4", x0, y0, x1, y1, array=True)
        cuts(canvas, "TopVia1", x0, y0, x1, y1, array=True)

    def _draw_shared(self, canvas, width):
        geometry = self.geometry
        total = 2 * width + self.gap
        drain = geometry["drain_bus"]
        source = geometry["source_bus"]
        top = geometry["top_bus"]

        # common source bus and substrate tie across the pair
        self._bus(canvas, geometry["bus_left"], source[0], total - geometry["bus_left"], source[1])
        self._tie(canvas, total)
        canvas.pin("TopMetal1", self.names[4], total / 2 - 0.8, source[0], total / 2 + 0.8, source[1])

        # drain ports at the middle of each bus, where the core's tank joins it
        middle = (geometry["bus_left"] + geometry["bus_right"]) / 2
        canvas.pin("TopMetal1", self.names[0], middle - 0.82, drain[0], middle + 0.82, drain[1])
        canvas.pin("TopMetal1", self.names[1], total - middle - 0.82, drain[0], total - middle + 0.82, drain[1])
        link = self.plan["gate_link"]
        canvas.pin("Metal2", self.names[2], geometry["left"], top[0], geometry["left"] + link, top[1])
        canvas.pin("Metal2", self.names[3], total - geometry["left"] - link, top[0], total - geometry["left"], top[1])

    def _tie(self, canvas, total):
        geometry = self.geometry
        source = geometry["source_bus"]
        length = snap(total - 2 * geometry["bus_left"])
        tie = kit.pcell(canvas.layout, "ptap1" if self.kind == "nmos" else "ntap1", w=f"{length:.3f}u", l="0.78u")
        y0 = snap((source[0] + source[1]) / 2 - 0.39)
        canvas.place(tie, geometry["bus_left"], y0)
        geometry["tie"] = (geometry["bus_left"], y0, snap(geometry["bus_left"] + length), snap(y0 + 0.78))

        # one well from the tap over both devices
        if self.kind == "pmos":
            well = kit.rule("NW_c") + 0.31
            canvas.box("NWell", geometry["bus_left"] - well, y0 - well, total - geometry["bus_left"] + well,
                       self.finger_width + 0.62)
        for x0, x1 in geometry["source_strips"]:
            for mirrored in (False, True):
                left, right = (total - x1, total - x0) if mirrored else (x0, x1)
                canvas.box("Metal1", left, y0 + 0.12, right, y0 + 0.66)
                canvas.box("Metal2", left, y0 + 0.12, right, y0 + 0.66)
                cuts(canvas, "Via1", left, y0 + 0.12, right, y0 + 0.66, side=True)
                cuts(canvas, "Via2", left, y0 + 0.12, right, y0 + 0.66, side=True)

    # joining a ring
    @property
    def tie_kind(self):
        return TIE_KINDS[self.kind]

    def check_ring(self, ring, prefix="ring "):
        """Refuse a ring that cannot be joined to the tie: another kind of tap, or another net."""
        if ring.kind != self.tie_kind:
            raise SwitchPairError(f"{prefix}kind {ring.kind!r}: the innermost ring must be {self.tie_kind}, "
                                  f"the kind of the {self.kind} pair's tie")
        if ring.names[0] != self.names[4]:
            raise SwitchPairError(f"{prefix}names {list(ring.names)!r}: the innermost ring must be on the "
                                  f"pair's source net {self.names[4]}, to which the tie is joined")

    def join_ring(self, layout, cell, ring, trans=None):
        """Join the innermost ring of a GuardRing drawn in cell around the pair to the pair's tie.

        trans places the pair's cell in cell, as katrf.route.place returns it. The join is a
        1 um Metal1 strap from the middle of the tie to the ring's nearest inner edge, and its
        box in um is returned.
        """
        self.check_ring(ring)
        if "tie" not in getattr(self, "geometry", {}):
            raise SwitchPairError("the pair is not drawn yet, so it has no tie to join")
        if not getattr(ring, "inner_edges", None):
            raise SwitchPairError("the ring is not drawn yet, so it has no edge to join")
        tie = db.DBox(*self.geometry["tie"]).transformed(trans or db.DCplxTrans())
        x0, y0, x1, y1 = ring.inner_edges[0]
        if not tie.inside(db.DBox(x0, y0, x1, y1)):
            raise SwitchPairError(f"the ring's inner edge ({x0}, {y0}) to ({x1}, {y1}) does not enclose the "
                                  f"pair's tie at ({tie.left:.3f}, {tie.bottom:.3f}) to "
                                  f"({tie.right:.3f}, {tie.top:.3f})")

        # the tie lies along the pair's outer edge, so the nearest side of the ring faces it
        half = STRAP_WIDTH / 2
        middle = tie.center()
        gaps = {"bottom": tie.bottom - y0, "top": y1 - tie.top, "left": tie.left - x0, "right": x1 - tie.right}
        if tie.width() >= tie.height():
            side = min(("bottom", "top"), key=gaps.get)
            x = snap(middle.x)
            strap = (snap(x - half), y0, snap(x + half), snap(middle.y)) if side == "bottom" else \
                (snap(x - half), snap(middle.y), snap(x + half), y1)
        else:
            side = min(("left", "right"), key=gaps.get)
            y = snap(middle.y)
            strap = (x0, snap(y - half), snap(middle.x), snap(y + half)) if side == "left" else \
                (snap(middle.x), snap(y - half), x1, snap(y + half))
        Canvas(layout, cell).box("Metal1", *strap)
        return strap

    def report(self):
        plan = self.plan
        return {"strip_width_um": plan["strip"], "strip_current_ma": round(plan["strip_current"], 4),
                "drain_bus_um": plan["drain_bus"], "source_bus_um": plan["source_bus"],
                "gate_bus_um": plan["gate_bus"], "vias_needed": plan["vias"]}
