"""DC resistance of one net between its pins and from named points, from its metal and vias alone.

The net's shapes come from the net check's own extraction on Metal1 to TopMetal2 and Via1 to
TopVia2, so poly, contacts, diffusion and the substrate join nothing here. KLayout's resistance
extractor counts the squares of each metal and puts in each via array as one resistor, with the
sheet and per-cut resistances of the default style of the kit's Magic extraction rules. Pins are
the labelled pin boxes of the net in the top cell, as in katrf.measure.ground, and a point is a
box on a named metal.

The extractor places a port at the centre of its box, so a strap between two pins reads its
squares from pin centre to pin centre.
"""

import math
import re
import sys

import klayout.db as db
import klayout.pex as pex

from katrf import kit
from katrf.checks.nets import CUTS, InputError, NetCheck
from katrf.measure import ground
from katrf.measure.ground import GroundError

METALS = ground.PIN_LAYERS
VIAS = {name: layers for name, layers in CUTS.items() if name != "Cont"}
LAYER_IDS = {name: number for number, name in enumerate(METALS + tuple(VIAS))}
MAGIC_NAMES = {**{name: f"metal{number}" for number, name in enumerate(METALS, 1)},
               **{name: f"via{number}" for number, name in enumerate(VIAS, 1)}}
TECH = "libs.tech/magic/ihp-sg13g2-extract.tech"


# the kit's extraction rules

def read_rules(path):
    """Ohm a square of each metal and ohm a cut of each via, {layer: ohm}.

    Magic gives them in milliohms in its extract section as resist (allmN)/metalN and contact viaN.
    The default style is the first variant of the first style line, and a line belongs to it when
    no variants line comes before it or the last one names that variant or *.
    """
    text = ground._text(path, "tech")
    wanted = {magic: name for name, magic in MAGIC_NAMES.items()}
    found, section, style, variant, active = {}, None, None, None, True
    for number, line in enumerate(text.splitlines(), 1):
        words = line.split()
        if not words or words[0].startswith("#"):
            continue
        if section is None:
            section = words[0]
            continue
        if words == ["end"]:
            if section == "extract":
                break
            section = None
            continue
        if section != "extract":
            continue

        if words[0] == "style":
            if style is not None:
                break
            if len(words) < 2:
                raise GroundError(f"{path}:{number}: a style line without a name")
            variants = "".join(words[3:]).split(",") if words[2:3] == ["variants"] else [""]
            style, variant = words[1] + variants[0], variants[0]
            continue
        if style is None:
            continue
        if words[0] == "variants":
            listed = "".join(words[1:]).split(",")
            active = "*" in listed or variant in listed
            continue
        if not active or len(words) < 3:
            continue

        keys = []
        if words[0] == "resist":
            match = re.fullmatch(r"\(?allm(\d)\)?/metal\1", words[1])
            keys = [f"metal{match.group(1)}"] if match else []
        elif words[0] == "contact":
            keys = words[1].split(",")
        for key in keys:
            if key not in wanted:
                continue
            if key in found:
                raise GroundError(f"{path}:{number}: {key} given twice in style {style}")
            try:
                milliohms = float(words[2])
            except ValueError:
                raise GroundError(f"{path}:{number}: {key} of {words[2]!r}, which is not a number") from None
            if not math.isfinite(milliohms) or milliohms <= 0:
                raise GroundError(f"{path}:{number}: {key} of {words[2]}, which is not a resistance")
            found[key] = milliohms / 1000

    if style is None:
        raise GroundError(f"{path}: no style in an extract section")
    missing = [key for key in wanted if key not in found]
    if missing:
        raise GroundError(f"{path}: style {style} gives no resistance for {', '.join(missing)}")
    return {wanted[key]: ohms for key, ohms in found.items()}


def default_tech():
    try:
        return kit.kit_root() / TECH
    except kit.KitError as error:
        raise GroundError(str(error)) from None


def cut_sizes():
    """Side and array space of each via's cut, {layer: (um, um)}."""
    try:
        return {name: kit.cut_rules(name, array=True)[:2] for name in VIAS}
    except kit.KitError as error:
        raise GroundError(str(error)) from None


def stack(rules, cuts):
    tech = pex.RExtractorTech()
    for name in METALS:
        conductor = pex.RExtractorTechConductor()
        conductor.layer = LAYER_IDS[name]
        conductor.resistance = rules[name]
        conductor.algorithm = pex.RExtractorTechConductor.SquareCounting
        tech.add_conductor(conductor)

    # cuts at up to the array space merge into one via of their summed conductance, placed at the
    # block's centre, which keeps the network small but leaves out the spreading under an array, so
    # a frame of large arrays reads a few percent high
    for name, (lower, upper) in VIAS.items():
        size, space = cuts[name]
        via = pex.RExtractorTechVia()
        via.cut_layer = LAYER_IDS[name]
        via.bottom_conductor = LAYER_IDS[lower]
        via.top_conductor = LAYER_IDS[upper]
        via.resistance = rules[name] * size * size
        via.merge_distance = space
        tech.add_via(via)
    return tech


# the net's network

class MetalNetwork:
    """The resistors of one net's metal and vias, and the nodes of each port, [(kind, Box), ...]."""

    def __init__(self, gds, net, rules, cuts, ports):
        try:
            check = NetCheck(gds)
            pieces, _ = check.pieces()
        except InputError as error:
            raise GroundError(str(error)) from None
        found = pieces.get(net, [])
        if not found:
            raise GroundError(f"{gds}: no label of net {net} lies on metal")
        if len(found) > 1:
            where = ", ".join(piece.where for piece in sorted(found, key=lambda piece: (piece.box.left,
                                                                                        piece.box.bottom)))
            raise GroundError(f"{gds}: net {net} is in {len(found)} pieces of metal, at {where}")
        dbu = check.layout.dbu
        geometry = {LAYER_IDS[name]: check.l2n.shapes_of_net(found[0].net, check.conductors[name], True)
                    for name in LAYER_IDS}

        # the per-cut figure holds for a cut of the kit's size alone
        for name, (size, _) in cuts.items():
            merged = geometry[LAYER_IDS[name]].merged()
            odd = merged.non_squares() + merged.squares().with_bbox_width(round(size / dbu), True)
            if not odd.is_empty():
                first = next(odd.each()).bbox().to_dtype(dbu)
                raise GroundError(f"{gds}: {odd.count()} {name} cuts of {net} are not {size:g} um squares, the first "
                                  f"at ({first.left:g}, {first.bottom:g}) to ({first.right:g}, {first.top:g})")

        # each port is its box clipped to the net's metal, in convex parts as the extractor wants them
        polygons, owners = {}, {}
        for number, (kind, box) in enumerate(ports):
            layer = LAYER_IDS[box.layer]
            window = db.Region(db.DBox(box.x0, box.y0, box.x1, box.y1).to_itype(dbu))
            area = geometry[layer] & window
            if area.is_empty():
                where = f"{kind} {box.name} at ({box.x0:g}, {box.y0:g}) to ({box.x1:g}, {box.y1:g})"
                if (check.conductors[box.layer] & window).is_empty():
                    raise GroundError(f"{where} lies on no {box.layer}")
                raise GroundError(f"{where} lies on {box.layer} that metal and vias do not join to {net}")
            for polygon in area.each_merged():
                for part in polygon.decompose_convex():
                    listed = polygons.setdefault(layer, [])
                    owners[(layer, len(listed))] = number
                    listed.append(db.Polygon(part))

        try:
            extracted = pex.RNetExtractor(dbu).extract(stack(rules, cuts), geometry, {}, polygons)
        except RuntimeError as error:
            raise GroundError(f"{gds}: the resistance extraction failed ({str(error).splitlines()[0]})") from None

        # a short joins its two nodes into one
        nodes = list(extracted.each_node())
        index = {node.object_id(): number for number, node in enumerate(nodes)}
        parent = list(range(len(nodes)))

        def root(number):
            while parent[number] != number:
                parent[number] = parent[parent[number]]
                number = parent[number]
            return number

        resistors = []
        for element in extracted.each_element():
            a, b, ohms = index[element.a().object_id()], index[element.b().object_id()], element.resistance()
            if not math.isfinite(ohms) or ohms < 0:
                raise GroundError(f"{gds}: the extraction gave a resistor of {ohms!r} ohm")
            if ohms == 0:
                parent[root(a)] = root(b)
            else:
                resistors.append((a, b, ohms))
        groups = {}
        group = [groups.setdefault(root(number), len(groups)) for number in range(len(nodes))]

        self.node_count = len(groups)
        self.resistor_count = len(resistors)
        self.laplacian = ground.laplacian(len(groups), [group[a] for a, _, _ in resistors],
                                          [group[b] for _, b, _ in resistors],
                                          [1 / ohms for _, _, ohms in resistors])
        self.ports = [set() for _ in ports]
        for number, node in enumerate(nodes):
            if node.type() == pex.RNode.PolygonPort:
                self.ports[owners[(node.layer(), node.port_index())]].add(group[number])
        for (kind, box), port in zip(ports, self.ports):
            if not port:
                raise GroundError(f"{kind} {box.name} on {box.layer} has no node in the extracted network")

    def resistance(self, source, sink):
        return ground.resistance(self.laplacian, source, sink)


# measurement

def measure(gds, net, points=(), tech=None):
    for point in points:
        if point.layer is None:
            raise GroundError(f"point {point.name} names no layer, as NAME=LAYER:x0,y0,x1,y1")
        if point.layer not in METALS:
            raise GroundError(f"point {point.name} is on {point.layer}, which is not a metal of "
                              f"{METALS[0]} to {METALS[-1]}")
    rules = read_rules(tech if tech is not None else default_tech())
    cuts = cut_sizes()
    pins = ground.read_pins(gds, net)
    ground.check_ports(gds, net, pins, points)

    ports = [("pin", pin) for pin in pins] + [("point", point) for point in points]
    network = MetalNetwork(gds, net, rules, cuts, ports)
    pin_nodes, point_nodes = network.ports[:len(pins)], network.ports[len(pins):]
    pairs, nearest = ground.compare(network.resistance, net, pins, points, pin_nodes, point_nodes)
    return ground.Result(net, network.node_count, network.resistor_count, pins, pairs, nearest)


def main(argv=None):
    parser = ground.Parser(prog="python3 -m katrf.measure.ground_metal")
    parser.add_argument("--gds", required=True, help="the layout, whose top cell holds the pins")
    parser.add_argument("--net", required=True)
    parser.add_argument("--point", action="append", default=[], metavar="NAME=LAYER:x0,y0,x1,y1",
                        help="a box in um on one metal, measured to its nearest pin")
    parser.add_argument("--max-point", help="greatest resistance of a point to its nearest pin, in ohm")
    parser.add_argument("--tech", help="Magic's extraction rules, by default the kit's own")
    try:
        args = parser.parse_args(argv)
        limit = ground.parse_limit(args.max_point)
        points = [ground.parse_point(text) for text in args.point]
        result = measure(args.gds, args.net, points, args.tech)
    except GroundError as error:
        print(f"ground: {error}", file=sys.stderr)
        return 2
    return ground.report(result, limit)


if __name__ == "__main__":
    sys.exit(main())
