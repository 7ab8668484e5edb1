"""Layout of the CMCD core, cmcd_pa, from the primitives of katrf."""

import math
from dataclasses import dataclass

import klayout.db as db

from katrf import kit
from katrf.cap_array import CapArray
from katrf.devices import cuts
from katrf.draw import Canvas, cut_array, snap
from katrf.guard_ring import CLEARED, GuardRing
from katrf.mirror import METAL_SPACE, RatioedMirror
from katrf.resistor import Resistor
from katrf.route import RouteError, moved, pin, pins, place, stack
from katrf.switch_pair import Currents, SwitchPair
from katrf.transistor import Transistor

TOP = "cmcd_pa"
RING_GAP = 2.0
RISER = 0.3

# switches: 120 fingers of 5 um each, for 40 mA RMS a switch and 16 mA RMS into each gate
SWITCH = SwitchPair(kind="nmos", fingers=120, finger_width=5.0, gate_contacts="both", bus_width=10.0,
                    max_gate_bus_width=8.0, currents=Currents(40.0, 40.0, 16.0),
                    names=("outp", "outn", "gatep", "gaten", "vss"))

# tank halves on a centre tap, series step-up capacitors outside them
TANK = CapArray(w=20.0, l=20.0, rows=1, columns=1, current=12.0, names=("outp", "ctm", "outn", "ctm"))
SERIES_GAP = 2 * TANK.plan["width"] + TANK.gap + 2 * 4.0
SERIES = CapArray(w=42.0, l=42.0, rows=1, columns=1, current=20.0, gap=snap(SERIES_GAP),
                  names=("outp", "loadp", "outn", "loadn"))
# each bleed resistor's load end is the head nearer its bus once it lies along the top edge
BLEEDS = {"loadp": Resistor(width=1.0, length=78.0, current=0.1, names=("loadp", "vss")),
          "loadn": Resistor(width=1.0, length=78.0, current=0.1, names=("vss", "loadn"))}

DAMPER = CapArray(w=20.0, l=20.0, rows=1, columns=1, current=4.0, names=("drvp", "dmid", "drvn", "dmid"))
DRIVER_DROP = 32.0
INPUT_SPACE = 3.0
INPUT_PLATE_WIDTH = 2.0
CENTRE_GAP = 14.0
RISER_WIDTH = 6.0
RISER_FOOT = 2.0

# gate coupling, 2 by 2 units of 40 um a side
COUPLING = CapArray(w=40.0, l=40.0, rows=2, columns=2, current=16.0, gap=6.0,
                    names=("drvp", "gatep", "drvn", "gaten"))


def driver_mirror(side):
    names = ("g1p", "drvp", "tail", "cas") if side == "p" else ("g1n", "drvn", "tail", "cas")
    return RatioedMirror(kind="nmos", finger_width=10.0, cascode_finger_width=5.0, reference=3, output=24,
                         legs=7, leg_units=3, dummies=1, cascode=True, current=1.0, names=names)


# each half of M5/M6 sits under its driver mirror, sized for 0.44 mA into M5's half
TAIL = RatioedMirror(kind="nmos", finger_width=20.0, reference=1, output=18, dummies=1, current=0.44,
                     names=("g5", "tail", "vss", "unused"))


def ring_around(layout, cell, names=("vss",), kind="ptap"):
    ring = GuardRing(kind=kind, names=names)
    ring.draw(layout, cell, cell)
    return ring


def output_group(layout):
    """The switch pair in its own ring, centred on x = 0."""
    group = layout.create_cell(f"{TOP}_output")
    canvas = Canvas(layout, group)
    pair = SWITCH.draw(layout, f"{TOP}_switch")
    geometry = SWITCH.geometry
    total = 2 * geometry["right"] + SWITCH.gap
    trans = place(canvas, pair, -snap(total / 2), 0)
    ring = ring_around(layout, group)

    # the ring reaches the pair's tie at the middle
    x0, y0, x1, y1 = moved(geometry["tie"], trans)
    canvas.box("Metal1", -0.5, ring.inner_edges[0][1], 0.5, snap(y0 + 0.39))
    return group, trans, ring, total


def draw(layout):
    top = layout.create_cell(TOP)
    canvas = Canvas(layout, top)

    # output stage
    output, pair_trans, pair_ring, total = output_group(layout)
    place(canvas, output)
    geometry = SWITCH.geometry
    drain_top = geometry["drain_bus"][1]

    # tank and series capacitors hang upside down from the drain buses
    arrays = {}
    for array, name in ((TANK, "tank"), (SERIES, "series")):
        cell = array.draw(layout, f"{TOP}_{name}")
        width = 2 * array.plan["width"] + array.gap
        trans = place(canvas, cell, -snap(width / 2), snap(drain_top + array.geometry["top_bus"][1]), mirror_y=True)
        arrays[name] = (array, cell, trans)
    join_bottoms(canvas, *arrays["tank"])

    # coupling capacitors below the pair, gate plates up
    coupling = COUPLING.draw(layout, f"{TOP}_coupling")
    width = 2 * COUPLING.plan["width"] + COUPLING.gap
    y = snap(output.dbbox().bottom - RING_GAP + COUPLING.geometry["bottom_bus"][0])
    coupling_trans = place(canvas, coupling, -snap(width / 2), y, mirror_y=True)
    gate_routes(layout, canvas, pair_trans, coupling, coupling_trans)

    # driver groups below the coupling capacitors, the n side the mirror image of the p side
    below = coupling.dbbox().transformed(coupling_trans).bottom
    drivers = {}
    for side in ("p", "n"):
        group, info = driver_group(layout, side)
        box = group.dbbox()
        y = snap(below - DRIVER_DROP - box.top)
        if side == "p":
            trans = place(canvas, group, snap(-CENTRE_GAP / 2 - box.right), y)
        else:
            trans = place(canvas, group, snap(CENTRE_GAP / 2 + box.right), y, mirror_x=True)
        drivers[side] = (group, info, trans)
    damper, damper_trans = driver_outputs(layout, canvas, drivers, coupling, coupling_trans)
    join_bottoms(canvas, DAMPER, damper, damper_trans)
    centre_joins(canvas, drivers)
    for side in ("p", "n"):
        _, info, trans = drivers[side]
        for net, box in info["sections"].items():
            x0, y0, x1, y1 = moved(box, trans)
            label(canvas, "Metal3", net, (x0 + x1) / 2, (y0 + y1) / 2)
    x0, y0, x1, y1 = moved(drivers["p"][1]["tail_bus"], drivers["p"][2])
    label(canvas, "Metal3", "tail", (x0 + x1) / 2, (y0 + y1) / 2)
    input_array, inputs, inputs_trans, drops = input_capacitors(layout, canvas, drivers)

    # bias and power-control rows below, joined through a band of Metal3 lines
    floor = min(inputs.dbbox().transformed(inputs_trans).bottom,
                *(info[0].dbbox().transformed(info[2]).bottom for info in drivers.values()))
    band = Band(canvas, BAND_NETS, snap(floor - 3.0))
    for net, drop in drops.items():
        band.column(net, drop)
    rows = bottom_rows(layout, canvas, band)
    upper_columns(layout, canvas, band, drivers, inputs, inputs_trans)
    chosen = {}
    for side in ("p", "n"):
        gate_group(layout, canvas, band, side, pair_trans, coupling, coupling_trans, chosen)

    heads = resistors_to_vss(layout, canvas, arrays, damper, damper_trans, drivers)
    logic = logic_fanout(canvas, band)

    # the outer ring, and what ties to it
    ring = GuardRing(kind="ptap", names=("vss",), width=OUTER_RING_WIDTH)
    ring.draw(layout, top, top)
    inner = ring.inner_edges[0]
    for head in heads:
        canvas.box("Metal2", head[0], head[1], head[2], inner[3] + 0.1)
        canvas.box("Metal1", head[0], head[1], head[2], inner[3] + 0.1)
        cuts(canvas, "Via1", *head, array=True)
    straps = tail_returns(layout, canvas, ring, drivers, band)
    for bottom in rows["cap_bottoms"]:
        canvas.box("Metal5", bottom[0], ring.outline[1], bottom[2], bottom[3])
        stack(canvas, (bottom[0], ring.outline[1], bottom[2], inner[1]), "Metal1", "Metal5")
    vss_links(layout, canvas, band, ring, drivers, rows, straps)
    band.finish()

    # the block's edge: every port on TopMetal2, vss on a frame around the ring
    unpin(canvas, "Metal1", "vss")
    ports = rf_ports(canvas, pair_trans, arrays, coupling_trans, input_array, inputs_trans) + \
        supply_port(rows["supply_pad"]) + logic
    edge = Edge(canvas, ring)
    edge.spine(pair_trans)
    for strap in straps:
        edge.pin(("bottom", strap[0], strap[2]))
    for port in ports:
        edge.port(port)
    edge.frame(ports)
    labels(layout, canvas, coupling, coupling_trans)
    return top


def driver_outputs(layout, canvas, drivers, coupling, coupling_trans):
    """Each cascode output bus up to its coupling capacitor, and the damper between the two."""
    damper = DAMPER.draw(layout, f"{TOP}_damper")
    width = 2 * DAMPER.plan["width"] + DAMPER.gap
    coupling_low = coupling.dbbox().transformed(coupling_trans).bottom
    damper_trans = place(canvas, damper, -snap(width / 2), snap(coupling_low - 3.0 - DAMPER.geometry["top_bus"][1]))
    for side, net in (("p", "drvp"), ("n", "drvn")):
        group, info, trans = drivers[side]
        x0, y0, x1, y1 = moved(info["out_bus"], trans)
        riser_x = snap((x0 + x1) / 2 - RISER_WIDTH / 2)
        # a narrow bus takes Via4 alone, and the TopVia1 sits on Metal5 grown upward to fit its array
        stack(canvas, (riser_x, y0, snap(riser_x + RISER_WIDTH), y1), "Metal4", "Metal5")
        stack(canvas, (riser_x, y0, snap(riser_x + RISER_WIDTH), max(y1, snap(y0 + RISER_FOOT))), "Metal5",
              "TopMetal1")
        plate = pin(layout, coupling, net, "TopMetal1", coupling_trans)
        canvas.box("TopMetal1", riser_x, y0, snap(riser_x + RISER_WIDTH), plate[3])

        # the damper's plate joins the riser on TopMetal1
        bus = pin(layout, damper, net, "TopMetal1", damper_trans)
        reach = (min(riser_x, bus[0]), bus[1], max(snap(riser_x + RISER_WIDTH), bus[2]), bus[3])
        canvas.box("TopMetal1", *reach)
    return damper, damper_trans


def centre_joins(canvas, drivers):
    """Tail and M5's gate across the centre line, on Metal3."""
    _, p_info, p_trans = drivers["p"]
    _, n_info, n_trans = drivers["n"]
    for key in ("tail_bus", "g5_bus"):
        left = moved(p_info[key], p_trans)
        right = moved(n_info[key], n_trans)
        canvas.box("Metal3", left[2] - 0.5, left[1], right[0] + 0.5, left[3])


def input_capacitors(layout, canvas, drivers):
    """Input coupling capacitors beside the driver groups, mirror plates up, each joined to its mirror input."""
    _, p_info, p_trans = drivers["p"]
    _, n_info, n_trans = drivers["n"]
    p_ring = moved(p_info["ring"], p_trans)
    n_ring = moved(n_info["ring"], n_trans)
    width = INPUT_PLATE_WIDTH
    gap = snap(n_ring[2] - p_ring[0] + 2 * INPUT_SPACE)
    array = CapArray(w=63.0, l=63.0, rows=1, columns=1, current=2.0, gap=gap, names=("inp", "g1p", "inn", "g1n"))
    drops = {}
    cell = array.draw(layout, f"{TOP}_input")
    total = 2 * array.plan["width"] + gap
    top_edge = max(p_ring[3], n_ring[3])
    trans = place(canvas, cell, -snap(total / 2), snap(top_edge + array.geometry["bottom_bus"][0]), mirror_y=True)
    for side, net, info, group_trans in (("p", "g1p", p_info, p_trans), ("n", "g1n", n_info, n_trans)):
        bus = pin(layout, cell, net, "Metal5", trans)
        ref = moved(info["ref_bus"], group_trans)
        if side == "p":
            x0 = snap(-total / 2 + array.plan["width"] - width)
            near = ref[0]
        else:
            x0 = snap(total / 2 - array.plan["width"])
            near = ref[2]
        drop = (x0, bus[1], snap(x0 + width), bus[3])
        stack(canvas, drop, "Metal3", "Metal5")
        canvas.box("Metal3", drop[0], ref[1], drop[2], drop[3])
        canvas.box("Metal3", min(drop[0], near), ref[1], max(drop[2], near), ref[3])
        drops[net] = (drop[0], ref[1], drop[2], ref[3])
    return array, cell, trans, drops


def driver_group(layout, side):
    """One driver mirror with its cascodes, the half of M5/M6 under it, in a ring."""
    group = layout.create_cell(f"{TOP}_driver_{side}")
    canvas = Canvas(layout, group)
    mirror = driver_mirror(side)
    mirror_cell = mirror.draw(layout, f"{TOP}_mirror_{side}")
    tail_cell = TAIL.draw(layout, f"{TOP}_tail_{side}")
    tail_geometry = TAIL.geometry

    # tail half centred under the mirror, its output bus joined to the mirror's source bus
    middle = (mirror.geometry["left"] + mirror.geometry["right"]) / 2
    tail_middle = (tail_geometry["left"] + tail_geometry["right"]) / 2
    source_low = mirror.geometry["source_bus"][0]
    tail_top = tail_geometry["top"]
    gap = 3.0
    mirror_trans = place(canvas, mirror_cell)
    tail_trans = place(canvas, tail_cell, snap(middle - tail_middle), snap(source_low - gap - tail_top))
    bus = moved(tail_geometry["buses"]["tail"], tail_trans)
    canvas.box("Metal3", bus[0], bus[1], bus[2], source_low)
    tracks = cascode_taps(layout, canvas, mirror, mirror_cell)

    # the row ends of the tail and of M5's gate run out to the centre side
    right = snap(max(mirror.geometry["right"], bus[2]) + 2.0)
    g5 = moved(tail_geometry["buses"]["g5"], tail_trans)
    tail_bus = (mirror.geometry["right"], mirror.geometry["source_bus"][0], right,
                mirror.geometry["source_bus"][1])
    canvas.box("Metal3", *tail_bus)
    g5_bus = (g5[2], g5[1], right, g5[3])
    canvas.box("Metal3", *g5_bus)
    ring = ring_around(layout, group)
    info = {"out_bus": mirror.geometry["buses"][mirror.names[1]], "tracks": tracks,
            "track_span": (mirror.geometry["left"], mirror.geometry["right"]),
            "tail_bus": tail_bus, "g5_bus": g5_bus, "ref_bus": mirror.geometry["buses"][mirror.names[0]],
            "sections": {schematic_name(section["drain"], side): mirror.geometry["buses"][section["drain"]]
                         for section in mirror.sections},
            "ring": ring.outline, "tail_source": moved((tail_geometry["left"], tail_geometry["source_bus"][0],
                                                        tail_geometry["right"], tail_geometry["source_bus"][1]),
                                                       tail_trans)}
    tie_across(layout, canvas, ring, [(tail_cell, tail_trans), (mirror_cell, mirror_trans)])
    return group, info


TIE_WIDTH = 0.5


def tie_across(layout, canvas, ring, rows):
    """A ptap bar on vss across the inside of a ring, between two rows of devices given as (cell, placement)
    from the bottom up, in the middle of the tallest band between their diffusions that clears their shapes
    by the ring's clearance. Its Metal1 reaches the ring's sides. Without it, the middle of the tail's and
    the mirror's N+ diffusion lies more than the kit's 20 um (LU.b) from a substrate tie."""
    x0, _, x1, _ = ring.inner_edges[0]
    blocked = db.Region()
    diffusion = []
    for cell, trans in rows:
        itrans = trans.to_itrans(layout.dbu)
        for name in CLEARED["ptap"]:
            blocked += db.Region(cell.begin_shapes_rec(kit.layer(layout, name))).transformed(itrans)
        diffusion.append(db.Region(cell.begin_shapes_rec(kit.layer(layout, "Activ"))).transformed(itrans).bbox())
    low, high = diffusion[0].top, diffusion[1].bottom
    if high <= low:
        raise RouteError("the rows to tie across overlap in height")
    clear = kit.to_nm(ring.clearance)
    across = db.Box(kit.to_nm(x0) + clear, low, kit.to_nm(x1) - clear, high)

    # the heights that some shape takes anywhere across, and the free bands between them
    taken = sorted((box.bottom, box.top) for box in (polygon.bbox() for polygon in
                                                     (blocked.sized(clear) & db.Region(across)).each()))
    bands, start = [], low
    for bottom, top in taken + [(high, high)]:
        if bottom > start:
            bands.append((start, bottom))
        start = max(start, top)
    if not bands or max(top - bottom for bottom, top in bands) < kit.to_nm(TIE_WIDTH):
        raise RouteError(f"no band of {TIE_WIDTH} um across the ring between the rows for a substrate tie")
    bottom, top = max(bands, key=lambda band: band[1] - band[0])
    centre = (bottom + top) / 2000
    y0, y1 = snap(centre - TIE_WIDTH / 2), snap(centre + TIE_WIDTH / 2)
    left, right = snap(x0 + ring.clearance), snap(x1 - ring.clearance)
    canvas.box("Activ", left, y0, right, y1)
    implant = kit.rule("pSD_c1")
    canvas.box("pSD", left - implant, y0 - implant, right + implant, y1 + implant)
    enclosure = kit.rule("Cnt_c")
    cut_array(canvas, "Cont", left, y0, right, y1, kit.rule("Cnt_a"), kit.rule("Cnt_b"), enclosure, enclosure)
    canvas.box("Metal1", snap(x0 - ring.width), y0, snap(x1 + ring.width), y1)


def schematic_name(net, side):
    """The schematic's name of a mirror section's drain, drvp_leg0 as legp0 and drvp_fixed as fixp."""
    section = net.split("_", 1)[1]
    return f"fix{side}" if section == "fixed" else f"leg{side}{section[3:]}"


CASCODE_GATES = ["cas"] + [f"cas{index}" for index in range(7)]
TRACK_PITCH = 1.0
TRACK_WIDTH = 0.4


def free_spans(region, x0, x1, y0, y1, width):
    """Stretches of x from x0 to x1 where a band from y0 to y1 holds none of region, at least width wide."""
    band = db.Region(db.Box(kit.to_nm(x0), kit.to_nm(y0), kit.to_nm(x1), kit.to_nm(y1)))
    spans = []
    for polygon in (band - region.sized(kit.to_nm(METAL_SPACE))).each():
        box = polygon.bbox()
        if box.bottom <= kit.to_nm(y0) and box.top >= kit.to_nm(y1) and box.width() >= kit.to_nm(width):
            spans.append((box.left / 1000, box.right / 1000))
    return spans


def cascode_taps(layout, canvas, mirror, mirror_cell):
    """Metal2 from each cascode gate row up over the output bus to its own Metal3 track."""
    metal2 = db.Region(mirror_cell.begin_shapes_rec(kit.layer(layout, "Metal2")))
    top = mirror.geometry["top"]
    left, right = mirror.geometry["left"], mirror.geometry["right"]
    tracks = {}
    for index, net in enumerate(CASCODE_GATES):
        y = snap(top + 1.0 + index * TRACK_PITCH)
        tracks[net] = y
        canvas.box("Metal3", left, y, right, snap(y + TRACK_WIDTH))
    for net, (x0, y0, x1, y1) in mirror.geometry["cascode_gates"].items():
        spans = free_spans(metal2, x0, x1, y0, tracks[net] + TRACK_WIDTH, RISER)
        if not spans:
            raise RouteError(f"no room for a riser over the gate row of {net}")
        middle = (x0 + x1) / 2
        start, stop = min(spans, key=lambda span: abs((span[0] + span[1]) / 2 - middle))
        centre = snap((start + stop) / 2)
        riser = (snap(centre - RISER / 2), y0, snap(centre + RISER / 2), snap(tracks[net] + TRACK_WIDTH))
        canvas.box("Metal2", *riser)
        cuts(canvas, "Via1", riser[0], y0, riser[2], y1, side=True)
        cuts(canvas, "Via2", riser[0], tracks[net], riser[2], riser[3], side=True)
    return tracks


def gate_routes(layout, canvas, pair_trans, coupling, coupling_trans):
    """TopMetal1 from each coupling capacitor's gate plate up the pair's outer side into its gate link."""
    geometry = SWITCH.geometry
    link = SWITCH.plan["gate_link"]
    left = geometry["left"]
    low, high = geometry["bottom_bus"][0], geometry["top_bus"][1]
    for net, side in (("gatep", -1), ("gaten", 1)):
        x0, y0, x1, y1 = moved((left, low, left + link, high), pair_trans)
        if side > 0:
            x0, x1 = -x1, -x0
        inner = (snap(x0 + 0.5), snap(y0 + 0.8), snap(x1 - 2.0), snap(y1 - 0.8)) if side < 0 else \
            (snap(x0 + 2.0), snap(y0 + 0.8), snap(x1 - 0.5), snap(y1 - 0.8))
        stack(canvas, inner, "Metal2", "TopMetal1")
        bus = pin(layout, coupling, net, "Metal5", coupling_trans)
        strap = (inner[0], bus[1], snap(inner[0] + 4.0), inner[3]) if side < 0 else \
            (snap(inner[2] - 4.0), bus[1], inner[2], inner[3])
        canvas.box("TopMetal1", *strap)
        reach = (strap[0], bus[1], bus[0], bus[3]) if side < 0 else (bus[2], bus[1], strap[2], bus[3])
        canvas.box("TopMetal1", *reach)


ROW_SPACE = 3.0
# nets that carry a mirror's reference current between groups, and the device current that takes them wide
WIDE = {"g1p": 0.8, "g1n": 0.8, "g5": 0.8}
WIDE_CURRENT = 0.5


def wire_width(net, default=None):
    return WIDE.get(net, TRACK_WIDTH if default is None else default)
TRACK_REACH = 8.0
CHANNEL_PITCH = 1.0
STUB = 0.3
RAIL = 1.5


def device_row(layout, name, devices, rail, ring_kind):
    """A row of Transistors on a common source rail, in its own ring, with a routing channel above.

    devices is a list of Transistors. Every net gets a Metal3 track in the channel, reached
    from each pin by a Metal2 stub, and the rail from its left end. Returns the group cell,
    {net: track box}, the ring and the rail's box, in the group's coordinates.
    """
    group = layout.create_cell(f"{TOP}_{name}")
    canvas = Canvas(layout, group)
    x = 0.0
    placed = []
    for index, device in enumerate(devices):
        cell = device.draw(layout, f"{TOP}_{name}_{index}")
        outline = device.geometry["outline"]
        trans = place(canvas, cell, snap(x - outline[0]), 0.0)
        geometry = {role: moved(device.geometry[role], trans) for role in ("drain", "source", "gate", "outline")}
        placed.append((device, geometry))
        x = snap(geometry["outline"][2] + ROW_SPACE)

    # the rail below every source bus, joined to the sources on it
    low = min(geometry["source"][1] for _, geometry in placed)
    rail_box = (snap(placed[0][1]["outline"][0] - 2.0), snap(low - 1.0 - RAIL), placed[-1][1]["outline"][2],
                snap(low - 1.0))
    for metal in ("Metal1", "Metal2"):
        canvas.box(metal, *rail_box)
    cuts(canvas, "Via1", *rail_box, array=True)
    for device, geometry in placed:
        if device.names[2] == rail:
            source = geometry["source"]
            canvas.box("Metal2", source[0], rail_box[3], source[2], source[1])

    ring = GuardRing(kind=ring_kind, names=(rail,))
    ring.draw(layout, group, group)
    inner = ring.inner_edges[0]
    middle = snap((rail_box[0] + rail_box[2]) / 2)
    canvas.box("Metal1", middle - 1.0, inner[1], middle + 1.0, rail_box[1])

    # stubs and tracks
    top = max(geometry["outline"][3] for _, geometry in placed)
    base = snap(max(top, ring.outline[3]) + 1.0)
    stubs = {rail: [(snap(rail_box[0] + 0.5), rail_box[1], STUB)]}
    for device, geometry in placed:
        drain, gate, source = device.names
        x0, y0, x1, y1 = geometry["drain"]
        width = wire_width(drain) if device.current >= WIDE_CURRENT else STUB
        stubs.setdefault(drain, []).append((snap((x0 + x1) / 2), y1 - STUB, width))
        x0, y0, x1, y1 = geometry["gate"]
        stubs.setdefault(gate, []).append((snap((x0 + x1) / 2), y0, STUB))
        if source != rail:
            x0, y0, x1, y1 = geometry["source"]
            column = snap(x1 + 0.6)
            canvas.box("Metal2", x1 - 0.3, y0, snap(column + STUB / 2), y1)
            stubs.setdefault(source, []).append((column, y0, STUB))
    tracks = {}
    left_end = snap(ring.outline[0] - 1.0)
    right_end = snap(ring.outline[2] + 1.0)
    y = base
    for net in sorted(stubs, key=lambda net: min(x for x, _, _ in stubs[net])):
        width = wire_width(net)
        xs = [x for x, _, _ in stubs[net]]
        start = max(left_end, min(min(xs) - STUB, max(xs) - TRACK_REACH))
        stop = min(right_end, max(max(xs) + STUB, min(xs) + TRACK_REACH))
        track = (snap(start), y, snap(stop), snap(y + width))
        canvas.box("Metal3", *track)
        tracks[net] = track
        for column, bottom, stub in stubs[net]:
            riser = (snap(column - stub / 2), bottom, snap(column + stub / 2), track[3])
            canvas.box("Metal2", *riser)
            cuts(canvas, "Via2", riser[0], track[1], riser[2], track[3], side=True)
        y = snap(y + width + CHANNEL_PITCH - TRACK_WIDTH)
    return group, tracks, ring, rail_box


def nmos(width, fingers, names, length=None, current=0.1):
    return Transistor(kind="nmos", width=width, fingers=fingers, length=length, current=current, names=names)


def pmos(width, fingers, names, length=0.45, current=0.1):
    return Transistor(kind="pmos", width=width, fingers=fingers, length=length, current=current, names=names)


# the outputs to g1p and g1n flank the reference diode, the row placed with the diode on the centre line
REFERENCE_PMOS = [
    pmos(250.0, 25, ("g5", "vp", "vdd_drv"), length=1.0, current=1.0),
    pmos(2.0, 1, ("pdb", "pd", "vdd_drv")),
    pmos(4.0, 1, ("refc", "pd", "vdd_drv")),
    pmos(243.0, 27, ("g1p", "vp", "vdd_drv"), length=1.0, current=1.0),
    pmos(74.0, 10, ("vp", "vp", "vdd_drv"), length=1.0, current=0.3),
    pmos(243.0, 27, ("g1n", "vp", "vdd_drv"), length=1.0, current=1.0),
    pmos(74.0, 10, ("vn", "vp", "vdd_drv"), length=1.0, current=0.3),
    pmos(0.5, 1, ("start", "pd", "vdd_drv"), length=10.0, current=0.05),
    pmos(46.0, 5, ("bias", "vp", "vdd_drv"), length=1.0, current=0.2),
    pmos(20.0, 2, ("vp", "pdb", "vdd_drv")),
]
REFERENCE_DIODE = 4

# the power-down pulls of g1p and g1n sit at the outer ends of row B, one in each half, mirrored
REFERENCE_NMOS = [
    nmos(4.0, 1, ("g1p", "pd", "vss")),
    nmos(54.0, 5, ("vn", "vn", "vss"), length=1.0, current=0.3),
    nmos(216.0, 24, ("vp", "vn", "rs"), length=1.0, current=0.3),
    nmos(2.0, 1, ("start", "vn", "vss")),
    nmos(2.0, 1, ("vp", "start", "vss")),
    nmos(1.0, 1, ("vn", "pd", "vss")),
    nmos(1.0, 1, ("start", "pd", "vss")),
    nmos(1.0, 1, ("pdb", "pd", "vss")),
    nmos(1.0, 1, ("g5", "pd", "vss")),
    nmos(6.0, 1, ("stack", "stack", "vss")),
    nmos(6.0, 1, ("vcas", "vcas", "stack")),
    nmos(1.0, 1, ("vcas", "pd", "vss")),
    nmos(10.0, 2, ("bias", "bias", "vss"), current=0.2),
    nmos(2.0, 1, ("bias", "pd", "vss")),
]

LEG_PMOS = [device for index in range(7) for device in (
    pmos(2.0, 1, (f"enb{index}", f"en{index}", "vdd_drv")),
    pmos(4.0, 1, (f"cas{index}", f"enb{index}", "vcas")))]

LEG_NMOS = [device for index in range(7) for device in (
    nmos(1.0, 1, (f"enb{index}", f"en{index}", "vss")),
    nmos(1.0, 1, (f"cas{index}", f"enb{index}", "vss")))] + [nmos(4.0, 1, ("g1n", "pd", "vss"))]


BAND_PITCH = 0.8
COLUMN_SPACE = 0.5
BAND_NETS = ["vss", "vdd_drv", "pd", "pdb", "start", "vp", "vn", "rs", "g1p", "g1n", "g5", "bias", "refc", "vcas"] + \
    [f"{prefix}{index}" for index in range(7) for prefix in ("en", "enb", "cas")]


class Band:
    """Metal3 lines of the nets that join the groups, reached by Metal4 columns."""

    def __init__(self, canvas, nets, top):
        self.canvas = canvas
        self.top = top
        self.lines = {}
        y = top
        for net in nets:
            y = snap(y - (BAND_PITCH - TRACK_WIDTH) - wire_width(net))
            self.lines[net] = y
        self.bottom = snap(y - BAND_PITCH)
        self.columns = []
        self.reach = {}

    def _free(self, x, half, y0, y1):
        return all(abs(cx - x) >= half + other + COLUMN_SPACE - 1e-9 or cy0 > y1 + 0.5 or y0 > cy1 + 0.5
                   for cx, other, cy0, cy1 in self.columns)

    def block(self, box):
        """Keep every column off a box that holds Metal4 of another net."""
        x0, y0, x1, y1 = box
        self.columns.append(((x0 + x1) / 2, (x1 - x0) / 2, y0, y1))

    def free_over(self, x0, x1, y0, y1):
        return all(cx + other < x0 - COLUMN_SPACE or cx - other > x1 + COLUMN_SPACE or cy0 > y1 + 0.5
                   or y0 > cy1 + 0.5 for cx, other, cy0, cy1 in self.columns)

    def column(self, net, shape, prefer=None, layer="Metal3"):
        """A Metal4 column from a Metal3 shape (x0, y0, x1, y1) to the net's line, at a free x in the shape.

        A shape on Metal4 (the top of a via stack) takes the column with no cut of its own."""
        x0, y0, x1, y1 = shape
        line = self.lines[net]
        width = wire_width(net)
        half = wire_width(net, STUB) / 2
        low, high = min(y0, line), max(y1, line + width)
        start, stop = snap(x0 + half + 0.15), snap(x1 - half - 0.15)
        candidates = [snap(start + step * 0.05) for step in range(int(round((stop - start) / 0.05)) + 1)]
        target = (x0 + x1) / 2 if prefer is None else prefer
        candidates.sort(key=lambda x: abs(x - target))
        for x in candidates:
            if self._free(x, half, low, high):
                break
        else:
            raise RouteError(f"no free column for {net} over {shape}")
        self.columns.append((x, half, low, high))
        self.canvas.box("Metal4", snap(x - half), low, snap(x + half), high)
        if layer == "Metal3":
            cuts(self.canvas, "Via3", snap(x - half), y0, snap(x + half), y1, side=True)
        cuts(self.canvas, "Via3", snap(x - half), line, snap(x + half), snap(line + width), side=True)
        self.reach.setdefault(net, []).append(x)
        return x

    def finish(self):
        for net, xs in self.reach.items():
            line = self.lines[net]
            if len(xs) < 2:
                raise RouteError(f"band line {net} reaches only one column")
            width = wire_width(net)
            box = (snap(min(xs) - 0.5), line, snap(max(xs) + 0.5), snap(line + width))
            self.canvas.box("Metal3", *box)
            middle = snap((box[0] + box[2]) / 2)
            if net not in SUPPLIES:
                label(self.canvas, "Metal3", net, middle, line + width / 2)


LOGIC = ["pd"] + [f"en{index}" for index in range(7)]
# the supplies are labelled only at their pins on the edge, never on a band line
SUPPLIES = {"vdd_drv", "vss"}


def label(canvas, layer, net, x, y):
    """A net's name on its metal in the top cell, where a bench may probe it."""
    canvas.cell.shapes(kit.layer(canvas.layout, layer, kit.TEXT_DATATYPE)).insert(
        db.Text(net, db.Trans(db.Vector(kit.to_nm(x), kit.to_nm(y)))))


def bottom_rows(layout, canvas, band):
    """The reference, power-down and leg-switch rows, each joined to the band by its channel tracks."""
    placed = {}
    y = snap(band.bottom - 2.0)

    # row A: the reference's pmos, its diode on the centre line
    group, tracks, ring, rail = device_row(layout, "reference_p", REFERENCE_PMOS, "vdd_drv", "ntap")
    box = group.dbbox()
    widths = [device.geometry["outline"][2] - device.geometry["outline"][0] for device in REFERENCE_PMOS]
    diode = sum(width + ROW_SPACE for width in widths[:REFERENCE_DIODE]) + widths[REFERENCE_DIODE] / 2
    trans = place(canvas, group, snap(-diode), snap(y - box.top))
    placed["reference_p"] = (group, tracks, trans)

    # vdd_drv reaches the reference's rail, which feeds every mirror of the bias, on TopMetal1
    x0, y0, x1, y1 = moved(rail, trans)
    middle = snap((x0 + x1) / 2)
    pad = (snap(middle - SUPPLY_PAD / 2), y0, snap(middle + SUPPLY_PAD / 2), y1)
    stack(canvas, pad, "Metal2", "TopMetal1")
    top_pad = (pad[0], snap((y0 + y1) / 2 - 1.0), pad[2], snap((y0 + y1) / 2 + 1.0))
    canvas.box("TopMetal1", *top_pad)
    placed["supply_pad"] = top_pad
    band.block(pad)
    y = snap(y - box.height() - ROW_GAP_Y)

    # row B: the reference's nmos and the leg inverters' nmos side by side
    left, left_tracks, _, _ = device_row(layout, "reference_n", REFERENCE_NMOS, "vss", "ptap")
    right, right_tracks, _, _ = device_row(layout, "legs_n", LEG_NMOS, "vss", "ptap")
    lbox, rbox = left.dbbox(), right.dbbox()
    width = lbox.width() + GROUP_SPACE + rbox.width()
    x = -width / 2
    placed["reference_n"] = (left, left_tracks, place(canvas, left, snap(x - lbox.left), snap(y - lbox.top)))
    x += lbox.width() + GROUP_SPACE
    placed["legs_n"] = (right, right_tracks, place(canvas, right, snap(x - rbox.left), snap(y - rbox.top)))
    y = snap(y - max(lbox.height(), rbox.height()) - ROW_GAP_Y)

    # row C: the leg inverters' pmos and the passives of the bias
    group, tracks, _, _ = device_row(layout, "legs_p", LEG_PMOS, "vdd_drv", "ntap")
    box = group.dbbox()
    trans = place(canvas, group, snap(x - box.left), snap(y - box.top))
    placed["legs_p"] = (group, tracks, trans)
    placed["cap_bottoms"] = bias_passives(layout, canvas, band, snap(x - GROUP_SPACE), y)

    for name, entry in placed.items():
        if name in ("cap_bottoms", "supply_pad"):
            continue
        group, tracks, trans = entry
        for net, track in tracks.items():
            if net in band.lines:
                band.column(net, moved(track, trans))
            elif net != "vss":
                x0, y0, x1, y1 = moved(track, trans)
                label(canvas, "Metal3", net, (x0 + x1) / 2, (y0 + y1) / 2)
    return placed


ROW_GAP_Y = 3.0
# narrow, so that the columns from the rows below find room on either side of it
SUPPLY_PAD = 4.0
GROUP_SPACE = 4.0
RESISTOR_SOURCE = Resistor(width=2.0, length=3.6, current=0.3, names=("rs", "vss"))
RESISTOR_CASCODE = Resistor(width=2.0, length=5.0, current=0.1, names=("refc", "vcas"))
BIAS_CAPACITORS = CapArray(w=30.0, l=30.0, rows=1, columns=1, current=1.0, names=("vcas", "vss", "bias", "vss"))


def landing(canvas, pin_box):
    """A Metal2 pin carried up to a Metal3 pad above it, for a band column."""
    x0, y0, x1, y1 = pin_box
    stack(canvas, pin_box, "Metal2", "Metal3")
    pad = (snap(x0 - 3.0), y0, snap(x1 + 3.0), snap(max(y1, y0 + 0.6)))
    canvas.box("Metal3", *pad)
    return pad


def bias_passives(layout, canvas, band, right_edge, top):
    """rs and the cascode bias resistor, and the bias decoupling capacitors, left of the leg row."""
    x = right_edge
    for resistor, name in ((RESISTOR_SOURCE, "rs"), (RESISTOR_CASCODE, "cascode")):
        cell = resistor.draw(layout, f"{TOP}_resistor_{name}")
        box = cell.dbbox()
        trans = place(canvas, cell, snap(x - box.right), snap(top - box.top))
        x = snap(x - box.width() - 10.0)
        # each column keeps to the pad's right end, clear of the centre where the cascode gate columns drop
        for net in resistor.names:
            pad = landing(canvas, pin(layout, cell, net, "Metal2", trans))
            if net in band.lines:
                band.column(net, pad, prefer=pad[2])
    caps = BIAS_CAPACITORS.draw(layout, f"{TOP}_bias_capacitors")
    box = caps.dbbox()
    trans = place(canvas, caps, snap(x - box.right), snap(top - box.top))
    for net in ("vcas", "bias"):
        plate = pin(layout, caps, net, "TopMetal1", trans)
        middle = (plate[0] + plate[2]) / 2
        pad = (snap(middle - 5.0), snap(plate[3] + 1.0), snap(middle + 5.0), snap(plate[3] + 3.0))
        canvas.box("TopMetal1", pad[0], plate[1], pad[2], pad[3])
        stack(canvas, pad, "Metal4", "TopMetal1")
        band.column(net, pad, layer="Metal4")
    join_bottoms(canvas, BIAS_CAPACITORS, caps, trans)
    return [box for _, box in pins(layout, caps, trans)["vss"]]


def upper_columns(layout, canvas, band, drivers, inputs, inputs_trans):
    """Columns from the band up to the cascode gate tracks, M5's gate and the mirror inputs."""
    _, p_info, p_trans = drivers["p"]
    _, n_info, n_trans = drivers["n"]

    # cascode gate tracks meet across the centre line, and columns drop from there
    for net, y in p_info["tracks"].items():
        left = moved((p_info["track_span"][1] - 1.0, y, p_info["track_span"][1], y + TRACK_WIDTH), p_trans)
        right = moved((n_info["track_span"][1] - 1.0, y, n_info["track_span"][1], y + TRACK_WIDTH), n_trans)
        span = (left[0], left[1], right[2], left[3])
        canvas.box("Metal3", *span)
        band.column("vcas" if net == "cas" else net, (snap(-CENTRE_GAP / 2 + 1.0), span[1],
                                                       snap(CENTRE_GAP / 2 - 1.0), span[3]))
    g5 = moved(p_info["g5_bus"], p_trans)
    band.column("g5", (snap(-CENTRE_GAP / 2 + 1.0), g5[1], snap(CENTRE_GAP / 2 - 1.0), g5[3]))


OUTER_RING_WIDTH = 2.0
TAIL_STRAP = 6.0
TAIL_COLUMN = 80.0
TANK_RESISTOR = Resistor(width=4.0, length=1.3, current=1.0, names=("ctm", "vss"))
DAMPER_RESISTOR = Resistor(width=6.0, length=1.0, current=1.0, names=("vss", "dmid"))


def join_bottoms(canvas, array, cell, trans):
    """Both halves' bottom buses of an array whose halves share their bottom net, joined across the gap."""
    width = array.plan["width"]
    y0, y1 = array.geometry["bottom_bus"]
    for layer in array.plan["bottom_layers"]:
        box = moved((width - 1.0, y0, width + array.gap + 1.0, y1), trans)
        canvas.box(layer, *box)


def jumper(canvas, x, lower, upper):
    """A Metal4 column at x from a Metal3 shape up to the Metal4 of a via stack, with Via3 in the first."""
    half = STUB / 2
    canvas.box("Metal4", snap(x - half), lower[1], snap(x + half), upper[3])
    cuts(canvas, "Via3", snap(x - half), lower[1], snap(x + half), lower[3], side=True)


def ring_pad(canvas, ring, x, side="bottom"):
    """A Metal3 pad on one side of a ring's Metal1, 4 um long, joined by Via1 and Via2."""
    outer, inner = ring.outline, ring.inner_edges[0]
    y0, y1 = (outer[1], inner[1]) if side == "bottom" else (inner[3], outer[3])
    box = (snap(x - 2.0), y0, snap(x + 2.0), y1)
    stack(canvas, box, "Metal1", "Metal3")
    return box


def gate_group(layout, canvas, band, side, pair_trans, coupling, coupling_trans, chosen):
    """The gate's power-down pull and its bias resistor, beside the coupling capacitor, the n side the
    mirror image of the p side."""
    net = "gatep" if side == "p" else "gaten"
    mirrored = side == "n"
    device = Transistor(kind="nmos", width=10.0, fingers=2, current=0.5, names=(net, "pd", "vss"))
    group, tracks, ring, _ = device_row(layout, f"pull_{side}", [device], "vss", "ptap")
    box = group.dbbox()
    array_box = coupling.dbbox().transformed(coupling_trans)
    if mirrored:
        x = snap(array_box.right + 3.0 + box.right)
    else:
        x = snap(array_box.left - 3.0 - box.right)
    y = snap(array_box.top - 12.0 - box.top)
    trans = place(canvas, group, x, y, mirror_x=mirrored)

    def column(name, shape):
        prefer = -chosen[name] if mirrored else None
        found = band.column(name, shape, prefer=prefer)
        chosen[name] = found

    column("pd", moved(tracks["pd"], trans))
    column("vss", moved(tracks["vss"], trans))

    # the gate net reaches the pull's track from the TopMetal1 that feeds the pair's gate
    hub_y = snap(array_box.top - 6.0)
    gate_track = moved(tracks[net], trans)
    hub = (gate_track[0], hub_y, gate_track[2], snap(hub_y + 2.0))
    stack(canvas, hub, "Metal4", "TopMetal1")
    canvas.box("TopMetal1", hub[0], hub[1], hub[2], array_box.top)
    jumper(canvas, snap(gate_track[2] - 0.5) if mirrored else snap(gate_track[0] + 0.5), gate_track, hub)

    # the bias resistor under the pull, gate end up
    resistor = Resistor(width=2.0, length=10.3, current=1.0, names=("bias", net))
    cell = resistor.draw(layout, f"{TOP}_bias_resistor_{side}")
    rbox = cell.dbbox()
    group_box = group.dbbox().transformed(trans)
    middle = (group_box.left + group_box.right) / 2
    rx = snap(middle + (rbox.left + rbox.right) / 2) if mirrored else snap(middle - (rbox.left + rbox.right) / 2)
    rtrans = place(canvas, cell, rx, snap(group_box.bottom - 3.0 - rbox.top), mirror_x=mirrored)
    upper = landing(canvas, pin(layout, cell, net, "Metal2", rtrans))
    lower = landing(canvas, pin(layout, cell, "bias", "Metal2", rtrans))
    jumper(canvas, snap(upper[0] + 0.5) if mirrored else snap(upper[2] - 0.5), upper, hub)
    column("bias", lower)
    return group


def vss_links(layout, canvas, band, ring, drivers, rows, straps):
    """Every group ring on vss joins the band's vss line, and so the outer ring."""
    for side in ("p", "n"):
        group, info, trans = drivers[side]
        outline = moved(info["ring"], trans)
        x = snap((outline[0] + outline[2]) / 2)
        pad = ring_pad_box(canvas, outline, x)
        band.column("vss", pad)
    for name in ("reference_n", "legs_n"):
        group, tracks, trans = rows[name]
        band.column("vss", moved(tracks["vss"], trans))
    # the outer ring's bottom side, at the first place left of the middle that no column crosses
    outer, inner = ring.outline, ring.inner_edges[0]
    for x in (snap(-step * 5.0) for step in range(40)):
        clear = all(x + 3.0 < strap[0] or x - 3.0 > strap[2] for strap in straps)
        if clear and band.free_over(x - 1.7, x + 1.7, outer[1], band.lines["vss"] + TRACK_WIDTH):
            band.column("vss", ring_pad(canvas, ring, x, "bottom"))
            break
    else:
        raise RouteError("no free column from the outer ring's bottom side to the band")


def ring_pad_box(canvas, outline, x):
    """A Metal3 pad on the bottom side of a ring of the default width whose outline is given."""
    box = (snap(x - 2.0), outline[1], snap(x + 2.0), snap(outline[1] + 0.5))
    stack(canvas, box, "Metal1", "Metal3")
    return box


def resistors_to_vss(layout, canvas, arrays, damper, damper_trans, drivers):
    """The tank's centre tap, the bleed resistors and the damper's centre, each through its resistor to vss.

    Returns the vss heads that the outer ring's top side must reach."""
    to_ring = []

    # tank centre tap: resistor above the tank, vss end up to the outer ring
    tank, tank_cell, tank_trans = arrays["tank"]
    bus = moved((0, tank.geometry["bottom_bus"][0], 2 * tank.plan["width"] + tank.gap,
                 tank.geometry["bottom_bus"][1]), tank_trans)
    cell = TANK_RESISTOR.draw(layout, f"{TOP}_tank_resistor")
    rbox = cell.dbbox()
    trans = place(canvas, cell, snap(-(rbox.left + rbox.right) / 2), snap(bus[3] + 2.0 - rbox.bottom))
    heads = pins(layout, cell, trans)
    low = heads["ctm"][0][1]
    high = heads["vss"][0][1]
    stack(canvas, low, "Metal2", "Metal5")
    canvas.box("Metal5", low[0], bus[1], low[2], low[3])
    to_ring.append(high)

    # bleed resistors lie along the top, each from its load bus end to the ring
    series, series_cell, series_trans = arrays["series"]
    for net, resistor in BLEEDS.items():
        load = pin(layout, series_cell, net, "Metal5", series_trans)
        cell = resistor.draw(layout, f"{TOP}_bleed_{net}")
        rbox = cell.dbbox()
        y = snap(load[3] + 6.0)

        # a quarter turn lays the body from x - top to x - bottom
        x = snap(load[2] + rbox.bottom) if net == "loadp" else snap(load[0] + rbox.top)
        trans = place(canvas, cell, x, y, turn=True)
        near = pin(layout, cell, net, "Metal2", trans)
        stack(canvas, near, "Metal2", "Metal5")
        canvas.box("Metal5", near[0], load[1], near[2], near[3])
        to_ring.append(pin(layout, cell, "vss", "Metal2", trans))

    # damper centre: resistor under the damper, vss end to both driver rings
    width = 2 * DAMPER.plan["width"] + DAMPER.gap
    bus = moved((0, DAMPER.geometry["bottom_bus"][0], width, DAMPER.geometry["bottom_bus"][1]), damper_trans)
    cell = DAMPER_RESISTOR.draw(layout, f"{TOP}_damper_resistor")
    rbox = cell.dbbox()
    trans = place(canvas, cell, snap(-(rbox.left + rbox.right) / 2), snap(bus[1] - 2.0 - rbox.top))
    heads = pins(layout, cell, trans)
    high = heads["dmid"][0][1]
    low = heads["vss"][0][1]
    stack(canvas, high, "Metal2", "Metal5")
    canvas.box("Metal5", high[0], high[1], high[2], bus[3])
    left = moved(drivers["p"][1]["ring"], drivers["p"][2])
    right = moved(drivers["n"][1]["ring"], drivers["n"][2])
    canvas.box("Metal1", low[0], left[3] - 0.5, low[2], low[3])
    canvas.box("Metal1", left[2] - 0.5, left[3] - 0.5, right[0] + 0.5, left[3])
    cuts(canvas, "Via1", low[0], low[1], low[2], low[3], array=True)
    return to_ring


def tail_returns(layout, canvas, ring, drivers, band):
    """TopMetal1 from each tail half's source bus down past the band and out beside the bias capacitors,
    to the outer ring's bottom side, where the block's vss meets it."""
    inner = ring.inner_edges[0]
    drawn = []
    for side, sign in (("p", -1), ("n", 1)):
        group, info, trans = drivers[side]
        bus = moved(info["tail_source"], trans)
        middle = (bus[0] + bus[2]) / 2
        half = TAIL_STRAP / 2
        jog_top = snap(band.top - 0.5)
        column = snap(sign * TAIL_COLUMN)
        stack(canvas, (snap(middle - half), bus[1], snap(middle + half), bus[3]), "Metal3", "TopMetal1")
        canvas.box("TopMetal1", snap(middle - half), snap(jog_top - TAIL_STRAP), snap(middle + half), bus[3])
        canvas.box("TopMetal1", min(snap(middle - half), snap(column - half)), snap(jog_top - TAIL_STRAP),
                   max(snap(middle + half), snap(column + half)), jog_top)
        strap = (snap(column - half), ring.outline[1], snap(column + half), jog_top)
        canvas.box("TopMetal1", *strap)
        stack(canvas, (strap[0], ring.outline[1], strap[2], inner[1]), "Metal1", "TopMetal1")
        drawn.append(strap)
    return drawn


def labels(layout, canvas, coupling, coupling_trans):
    """The switch gates, which benches probe, on metal in the top cell; every other port is on the edge."""
    for net in ("gatep", "gaten"):
        canvas.pin("Metal5", net, *pin(layout, coupling, net, "Metal5", coupling_trans))


# block edge
FRAME = 6.0
SPINE = 16.0
EDGE_SPACE = 2.0
GROUND_PIN = 6.0
TIE = 3.0
TIE_PITCH = 15.0
TILE = 12.0
TILE_GAP = 0.1
TILE_CUTS = 4.0
LANDING = 10.0
RF_WIDTH = {"loadp": 10.0, "loadn": 10.0, "outp": 6.0, "outn": 6.0, "drvp": 6.0, "drvn": 6.0, "inp": 6.0,
            "inn": 6.0}
SUPPLY_WIDTH = 4.0
LOGIC_WIDTH = 2.0
LOGIC_PITCH = 4.5
LOGIC_FIRST = -117.5
LOGIC_CORRIDOR = -125.0
LOGIC_JOG = -320.0


@dataclass
class Port:
    """A port's TopMetal2 strap from its landing inside the block out to one side of the edge."""

    net: str
    side: str
    low: float
    high: float
    reach: float
    landing: tuple = None
    ground: bool = True


def mirrored(box):
    return (-box[2], box[1], -box[0], box[3])


def unpin(canvas, layer, net):
    """Remove a net's pin boxes and labels on one layer of the top cell."""
    texts = canvas.cell.shapes(kit.layer(canvas.layout, layer, kit.TEXT_DATATYPE))
    boxes = canvas.cell.shapes(kit.layer(canvas.layout, layer, kit.PIN_DATATYPE))
    for shape in list(texts.each()):
        if shape.is_text() and shape.text_string == net:
            point = shape.text.trans.disp
            for box in list(boxes.each()):
                if box.bbox().contains(point):
                    boxes.erase(box)
            texts.erase(shape)


def rf_ports(canvas, pair_trans, arrays, coupling_trans, input_array, inputs_trans):
    """The RF ports' landings, each on its own bus near the block's side, the n side mirrored."""
    geometry = SWITCH.geometry
    found = []

    # switch drain, at the outer end of its bus
    bus = moved((geometry["bus_left"], geometry["drain_bus"][0], geometry["bus_right"], geometry["drain_bus"][1]),
                pair_trans)
    landing = (bus[0], bus[1], snap(bus[0] + LANDING), bus[3])
    found.append(Port("outp", "left", bus[1], snap(bus[1] + RF_WIDTH["outp"]), landing[2], landing))

    # load, from the middle of the series capacitor's bottom bus up to the top side
    series, _, series_trans = arrays["series"]
    width = series.plan["width"]
    bus = moved((0, series.geometry["bottom_bus"][0], width, series.geometry["bottom_bus"][1]), series_trans)
    middle = snap((bus[0] + bus[2]) / 2)
    half = RF_WIDTH["loadp"] / 2
    landing = (snap(middle - half), bus[1], snap(middle + half), snap(bus[3] + 2.5))
    found.append(Port("loadp", "top", landing[0], landing[2], bus[1], landing))

    # driver output and input, at the outer end of the capacitor's top plate bus
    for net, array, trans in (("drvp", COUPLING, coupling_trans), ("inp", input_array, inputs_trans)):
        columns, strap = array.geometry["columns"], array.plan["strap"]
        bus = moved((columns[0] + strap[0], array.geometry["top_bus"][0], columns[-1] + strap[1],
                     array.geometry["top_bus"][1]), trans)
        landing = (bus[0], snap(bus[1] - 2.5), snap(bus[0] + LANDING), bus[3])
        found.append(Port(net, "left", landing[1], snap(landing[1] + RF_WIDTH[net]), landing[2], landing))

    for port in list(found):
        net = port.net[:-1] + "n"
        if port.side == "left":
            found.append(Port(net, "right", port.low, port.high, -port.reach, mirrored(port.landing)))
        else:
            found.append(Port(net, port.side, -port.high, -port.low, port.reach, mirrored(port.landing)))
    return found


def supply_port(pad):
    """vdd_drv from the reference row's pad down to the bottom side."""
    middle = snap((pad[0] + pad[2]) / 2)
    half = SUPPLY_WIDTH / 2
    return [Port("vdd_drv", "bottom", snap(middle - half), snap(middle + half), pad[3], pad)]


def logic_fanout(canvas, band):
    """pd and en0 to en6 from their band lines down a corridor at the left side to pads along the bottom.

    Returns their ports, whose landings are stacked from Metal4 to TopMetal2."""
    ports = []
    for index, net in enumerate(LOGIC):
        column = snap(LOGIC_CORRIDOR + index * (STUB + COLUMN_SPACE))
        jog = snap(LOGIC_JOG - index * (TRACK_WIDTH + COLUMN_SPACE + 0.1))
        pad_x = snap(LOGIC_FIRST + index * LOGIC_PITCH)
        landing = (snap(pad_x - LOGIC_WIDTH / 2), snap(LOGIC_JOG - 26.0), snap(pad_x + LOGIC_WIDTH / 2),
                   snap(LOGIC_JOG - 23.5))

        # corridor column to the jog, Metal3 across, Metal4 down to the landing
        shape = (snap(column - 0.5), jog, snap(column + 0.5), snap(jog + TRACK_WIDTH))
        x = band.column(net, shape, prefer=column)
        canvas.box("Metal3", snap(x - STUB / 2), jog, snap(pad_x + STUB / 2), snap(jog + TRACK_WIDTH))
        down = (snap(pad_x - STUB / 2), landing[1], snap(pad_x + STUB / 2), snap(jog + TRACK_WIDTH))
        canvas.box("Metal4", *down)
        cuts(canvas, "Via3", down[0], jog, down[2], snap(jog + TRACK_WIDTH), side=True)
        band.block(down)
        stack(canvas, landing, "Metal4", "TopMetal2")
        ports.append(Port(net, "bottom", landing[0], landing[2], landing[3], ground=False))
    return ports


class Edge:
    """The frame of vss on TopMetal1 and TopMetal2 over the outer ring and out to the block's edge, the
    ports' straps across it, and the pins."""

    def __init__(self, canvas, ring):
        self.canvas = canvas
        self.ring = ring
        self.outline = ring.outline
        self.inner = ring.inner_edges[0]
        x0, y0, x1, y1 = self.outline
        self.edge = (snap(x0 - FRAME), snap(y0 - FRAME), snap(x1 + FRAME), snap(y1 + FRAME))
        self.pins = []

    def spine(self, pair_trans):
        """TopMetal2 from the middle of the switch pair's source bus up to the top side, and from each end of
        the bus out to its side, so that the pair's ground is the nearest pin's."""
        geometry = SWITCH.geometry
        low, high = geometry["source_bus"]
        bus = moved((geometry["bus_left"], low, geometry["bus_right"], high), pair_trans)
        drain = moved((geometry["bus_left"], *geometry["drain_bus"][:1], geometry["bus_right"],
                       geometry["drain_bus"][1]), pair_trans)

        # the bus doubled on TopMetal2 from end to end, the spine's landing apart from its cuts
        half = SPINE / 2
        self.canvas.box("TopMetal2", bus[0], bus[1], -bus[0], bus[3])
        for box in ((bus[0], bus[1], snap(-half - TILE_GAP), bus[3]), (snap(half + TILE_GAP), bus[1], -bus[0], bus[3])):
            stack(self.canvas, box, "TopMetal1", "TopMetal2")

        # the spine lands on TopMetal1 grown up between the switches, short of the drain buses
        stack(self.canvas, (-half, bus[1], half, snap(drain[1] - kit.rule("TM1_b"))), "TopMetal1", "TopMetal2")
        self.canvas.box("TopMetal2", -half, bus[1], half, self.edge[3])
        self.pin(("top", -half, half))
        for side in ("left", "right"):
            reach = (self.edge[0], bus[1], bus[0], bus[3]) if side == "left" else (-bus[0], bus[1], self.edge[2],
                                                                                  bus[3])
            self.canvas.box("TopMetal2", *reach)
            self.pin((side, bus[1], bus[3]))

    def port(self, port):
        if port.landing is not None and port.ground:
            stack(self.canvas, port.landing, "TopMetal1", "TopMetal2")
        x0, y0, x1, y1 = self.edge
        strap = {"left": (x0, port.low, port.reach, port.high), "right": (port.reach, port.low, x1, port.high),
                 "top": (port.low, port.reach, port.high, y1), "bottom": (port.low, y0, port.high, port.reach)}
        box = strap[port.side]
        self.canvas.box("TopMetal2", *box)
        self.canvas.pin("TopMetal2", port.net, *self.at_edge(port.side, port.low, port.high))

    def at_edge(self, side, low, high):
        """A pin box of the frame's depth on one side, from low to high along it."""
        x0, y0, x1, y1 = self.edge
        return {"left": (x0, low, snap(x0 + FRAME), high), "right": (snap(x1 - FRAME), low, x1, high),
                "top": (low, snap(y1 - FRAME), high, y1), "bottom": (low, y0, high, snap(y0 + FRAME))}[side]

    def pin(self, place):
        self.pins.append(place)

    def frame(self, ports):
        canvas = self.canvas
        ex0, ey0, ex1, ey1 = self.edge
        ix0, iy0, ix1, iy1 = self.inner
        sides = {"left": (ex0, ey0, ix0, ey1), "right": (ix1, ey0, ex1, ey1), "bottom": (ix0, ey0, ix1, iy0),
                 "top": (ix0, iy1, ix1, ey1)}
        for box in sides.values():
            canvas.box("TopMetal1", *box)

        # TopMetal2 everywhere but across the ports, tied to TopMetal1 wherever it lies
        gaps = {side: [] for side in sides}
        for port in ports:
            gaps[port.side].append((snap(port.low - EDGE_SPACE), snap(port.high + EDGE_SPACE)))
        # vss pins beside every port that needs its ground, the spine's first
        for port in ports:
            if port.ground:
                self.pin((port.side, snap(port.low - EDGE_SPACE - GROUND_PIN), snap(port.low - EDGE_SPACE)))
                self.pin((port.side, snap(port.high + EDGE_SPACE), snap(port.high + EDGE_SPACE + GROUND_PIN)))
        drawn = []
        for side, low, high in self.pins:
            if any(side == other and low < top and high > bottom for other, bottom, top in drawn):
                continue
            drawn.append((side, low, high))
            canvas.pin("TopMetal2", "vss", *self.across(sides[side], side, low, high))

        # TopMetal2 everywhere but across the ports, on TopVia2 arrays in tiles that break at every pin, so
        # that Magic's resistance network has a node inside each pin
        for side, box in sides.items():
            along = (box[1], box[3]) if side in ("left", "right") else (box[0], box[2])
            breaks = sorted({value for other, low, high in drawn if other == side for value in (low, high)})
            for start, stop in self.free(along, gaps[side]):
                piece = self.across(box, side, start, stop)
                if min(piece[2] - piece[0], piece[3] - piece[1]) < 2 * kit.rule("TM2_a"):
                    continue
                canvas.box("TopMetal2", *piece)
                for low, high in self.tiles(start, stop, breaks):
                    middle = (low + high) / 2
                    low, high = max(low, snap(middle - TILE_CUTS / 2)), min(high, snap(middle + TILE_CUTS / 2))
                    cuts(canvas, "TopVia2", *self.across(box, side, low, high), array=True)
        self.ties([(side, low, high) for side, low, high in drawn])

    @staticmethod
    def across(box, side, low, high):
        """The part of a side's box from low to high along the side, across its whole depth."""
        return (box[0], low, box[2], high) if side in ("left", "right") else (low, box[1], high, box[3])

    @staticmethod
    def tiles(start, stop, breaks):
        """Stretches from start to stop cut at every break and at least every TILE, a small gap apart, so
        that the cut arrays of two tiles keep their space."""
        points = [start] + [value for value in breaks if start < value < stop] + [stop]
        found = []
        for low, high in zip(points, points[1:]):
            count = max(1, math.ceil((high - low) / TILE - 1e-9))
            step = (high - low) / count
            for index in range(count):
                found.append((snap(low + index * step + TILE_GAP / 2), snap(low + (index + 1) * step - TILE_GAP / 2)))
        return [(low, high) for low, high in found if high - low > 2 * TILE_GAP]

    @staticmethod
    def free(along, gaps):
        start, stop = along
        pieces = []
        for low, high in sorted(gaps):
            if low > start:
                pieces.append((start, low))
            start = max(start, high)
        if start < stop:
            pieces.append((start, stop))
        return pieces

    def ties(self, pins):
        """Stacks from the ring's Metal1 to the frame's TopMetal1, one under each vss pin and the rest at a
        pitch, each clear of every via already on the ring."""
        canvas = self.canvas
        layout = canvas.layout
        taken = db.Region()
        for name in ("Via1", "Via2", "Via3", "Via4", "TopVia1", "Metal2", "Metal3", "Metal4", "Metal5"):
            taken += db.Region(canvas.cell.begin_shapes_rec(kit.layer(layout, name)))
        taken = taken.sized(kit.to_nm(1.0))
        ox0, oy0, ox1, oy1 = self.outline
        ix0, iy0, ix1, iy1 = self.inner
        across = {"left": (ox0, ix0), "right": (ix1, ox1), "bottom": (oy0, iy0), "top": (iy1, oy1)}

        def box(side, middle):
            low, high = snap(middle - TIE / 2), snap(middle + TIE / 2)
            start, stop = across[side]
            return (start, low, stop, high) if side in ("left", "right") else (low, start, high, stop)

        # a tie under each pin gives Magic's resistance network a node inside it
        wanted = []
        for side, low, high in pins:
            middle = (low + high) / 2
            offsets = [step * 0.5 for step in range(int((high - low - TIE) / 0.5) + 1)]
            wanted.append([box(side, snap(middle + sign * offset)) for offset in offsets for sign in (1, -1)])
        for side, (start, stop) in (("bottom", (ix0, ix1)), ("top", (ix0, ix1)), ("left", (iy0, iy1)),
                                    ("right", (iy0, iy1))):
            count = int((stop - start) // TIE_PITCH)
            wanted += [[box(side, snap(start + (index + 0.5) * TIE_PITCH))] for index in range(count)]
        for choices in wanted:
            for choice in choices:
                probe = db.Region(db.Box(*(kit.to_nm(value) for value in choice)))
                if probe.interacting(taken).is_empty():
                    stack(canvas, choice, "Metal1", "TopMetal1")
                    taken += probe.sized(kit.to_nm(1.0))
                    break
