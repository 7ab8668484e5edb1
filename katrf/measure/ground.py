"""DC resistance of one net between its pins and from named points, from Magic's resistance extraction.

The resistor network and the place of every node come from Magic's extresist
output (the .res.ext file). The netlist that signoff wrote from the same run
tells which of Magic's nodes belong to the net, because it names them
NET__BASEPIECE after Magic's BASE.PIECE. Pins are the labelled pin boxes of the
net in the GDS top cell, and a pin or a point stands for every node inside its
box, joined. Nodes carry no layer, so a box takes the nodes of every layer
under it. katrf.measure.ground_metal gives the same figures from the metal and
vias alone.
"""

import argparse
import math
import re
import sys
from dataclasses import dataclass
from pathlib import Path

import klayout.db as db
import numpy
from scipy.sparse import coo_matrix, csr_matrix
from scipy.sparse.csgraph import connected_components
from scipy.sparse.linalg import spsolve

from katrf import kit
from katrf.checks import nets

PIN_LAYERS = ("Metal1", "Metal2", "Metal3", "Metal4", "Metal5", "TopMetal1", "TopMetal2")
NODE = re.compile(r"(.+?)(?:\.([nt]\d+))?")
QUOTED = r'"([^"]+)"'
NUMBER = r"([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)"
RESEXT_LINES = {
    "scale": re.compile(rf"scale {NUMBER} {NUMBER} {NUMBER}"),
    "killnode": re.compile(rf"killnode {QUOTED}"),
    "rnode": re.compile(rf"rnode {QUOTED} {NUMBER} {NUMBER} {NUMBER} {NUMBER} {NUMBER}"),
    "resist": re.compile(rf"resist {QUOTED} {QUOTED} {NUMBER}"),
    "device": re.compile(r"device \S+ \S+ .*"),
}
TWO_NODES = set("rclvi")
MODEL_LAST = set("xmdqj")
IGNORED_CARDS = {".param", ".option", ".options", ".model", ".temp", ".end", ".ends"}


class GroundError(RuntimeError):
    pass


@dataclass
class Extraction:
    nodes: dict
    resistors: list
    path: str


@dataclass
class Box:
    name: str
    x0: float
    y0: float
    x1: float
    y1: float
    layer: str = None

    def holds(self, x, y, margin=1e-6):
        return self.x0 - margin <= x <= self.x1 + margin and self.y0 - margin <= y <= self.y1 + margin


@dataclass
class Result:
    net: str
    node_count: int
    resistor_count: int
    pins: list
    pairs: list
    points: list


# input files

def _text(path, what):
    path = Path(path)
    if not path.is_file():
        raise GroundError(f"{path}: no such {what} file")
    try:
        return path.read_text()
    except UnicodeDecodeError:
        raise GroundError(f"{path}: not a text file") from None
    except OSError as error:
        raise GroundError(f"{path}: cannot be read ({error.strerror})") from None


def read_resext(path):
    """Nodes {name: (x, y) in um} and resistors [(a, b, ohm)] of a .res.ext file.

    Magic writes resistances so that value x rscale is in milliohms, and
    coordinates so that value x lscale is in centimicrons, as in a .ext file.
    """
    scale, nodes, resistors = None, {}, []
    for number, line in enumerate(_text(path, "res.ext").splitlines(), 1):
        line = " ".join(line.split())
        if not line:
            continue
        keyword = line.split()[0]
        pattern = RESEXT_LINES.get(keyword)
        match = pattern.fullmatch(line) if pattern else None
        if match is None:
            raise GroundError(f"{path}:{number}: unparsed line: {line[:80]}")
        if keyword == "scale":
            if scale is not None or nodes or resistors:
                raise GroundError(f"{path}:{number}: a scale line after the first")
            scale = [float(value) for value in match.groups()]
            if min(scale) <= 0:
                raise GroundError(f"{path}:{number}: a scale that is not positive")
        elif keyword == "rnode":
            if scale is None:
                raise GroundError(f"{path}:{number}: rnode before the scale line")
            name, x, y = match.group(1), float(match.group(4)), float(match.group(5))
            if name in nodes:
                raise GroundError(f"{path}:{number}: node {name} given twice")
            nodes[name] = (x * scale[2] / 100, y * scale[2] / 100)
        elif keyword == "resist":
            if scale is None:
                raise GroundError(f"{path}:{number}: resist before the scale line")
            a, b, value = match.group(1), match.group(2), float(match.group(3))
            ohms = value * scale[0] / 1000
            if not math.isfinite(ohms) or ohms <= 0:
                raise GroundError(f"{path}:{number}: resistor {a} to {b} of {value:g}")
            for name in (a, b):
                if name not in nodes:
                    raise GroundError(f"{path}:{number}: resistor to {name}, which no rnode line gives")
            resistors.append((a, b, ohms))
    if not resistors:
        raise GroundError(f"{path}: no resist line")
    return Extraction(nodes, resistors, str(path))


def read_netlist_nodes(path):
    """Every node name of a SPICE netlist, from its elements, .subckt ports and .global cards."""
    lines = []
    for number, line in enumerate(_text(path, "netlist").splitlines(), 1):
        if line.startswith("+") and lines:
            lines[-1] = (lines[-1][0], lines[-1][1] + " " + line[1:])
        else:
            lines.append((number, line))

    nodes = set()
    for number, line in lines:
        words = line.split()
        if not words or words[0].startswith("*"):
            continue
        first = words[0].lower()
        plain = [word for word in words if "=" not in word]
        if first in (".subckt", ".global"):
            nodes.update(plain[2:] if first == ".subckt" else plain[1:])
        elif first in IGNORED_CARDS:
            continue
        elif first[0] in TWO_NODES and len(plain) >= 4:
            nodes.update(plain[1:3])
        elif first[0] in MODEL_LAST and len(plain) >= 3:
            nodes.update(plain[1:-1])
        else:
            raise GroundError(f"{path}:{number}: unparsed line: {line[:80]}")
    return nodes


def read_pins(path, net):
    """Labelled pin boxes of the net in the top cell, on any metal, each named by its layer and centre."""
    try:
        layout, top = nets.read(path)
    except nets.InputError as error:
        raise GroundError(str(error)) from None

    found = []
    for name in PIN_LAYERS:
        number, _ = kit.LAYERS[name]
        texts = layout.find_layer(number, kit.TEXT_DATATYPE)
        shapes = layout.find_layer(number, kit.PIN_DATATYPE)
        if texts is None or shapes is None:
            continue
        points = [db.Point(shape.text.trans.disp.x, shape.text.trans.disp.y) for shape in top.shapes(texts).each()
                  if shape.is_text() and shape.text.string == net]
        boxes = {shape.bbox() for shape in top.shapes(shapes).each() if not shape.is_text()}
        for box in sorted(boxes, key=lambda box: (box.left, box.bottom, box.right, box.top)):
            if any(box.contains(point) for point in points):
                unit = box.to_dtype(layout.dbu)
                centre = unit.center()
                found.append(Box(f"{name} ({centre.x:g}, {centre.y:g})", unit.left, unit.bottom, unit.right, unit.top,
                                 name))
    return found


def parse_point(text):
    """NAME=x0,y0,x1,y1 or NAME=LAYER:x0,y0,x1,y1 in um."""
    match = re.fullmatch(r"([\w.-]+)=(?:(\w+):)?(.*)", text)
    values = match.group(3).split(",") if match else []
    try:
        x0, y0, x1, y1 = (float(value) for value in values)
    except ValueError:
        raise GroundError(f"point {text!r} is not NAME=x0,y0,x1,y1 or NAME=LAYER:x0,y0,x1,y1") from None
    if not all(math.isfinite(value) for value in (x0, y0, x1, y1)) or x0 >= x1 or y0 >= y1:
        raise GroundError(f"point {text!r} is not a box with x0 < x1 and y0 < y1")
    return Box(match.group(1), x0, y0, x1, y1, match.group(2))


def parse_limit(text):
    if text is None:
        return None
    try:
        limit = float(text)
    except ValueError:
        raise GroundError(f"--max-point {text!r} is not a number") from None
    if not math.isfinite(limit) or limit < 0:
        raise GroundError(f"--max-point {text!r} is not a resistance")
    return limit


# the net's network

class Network:
    """The resistors of one net, on the netlist's node names."""

    def __init__(self, extraction, netlist_nodes, net, netlist_path="netlist"):
        if net not in netlist_nodes and not any(node.startswith(net + "__") for node in netlist_nodes):
            raise GroundError(f"{netlist_path}: no net {net}")
        self.net = net

        # a piece of a base is NET__BASEPIECE in the netlist, and the bare base is NET
        owner = {}
        for node in netlist_nodes:
            other, separator, rest = node.partition("__")
            if separator:
                owner[rest] = other
        rests = {}
        for name in extraction.nodes:
            base, piece = NODE.fullmatch(name).groups()
            rests[name] = (base, base.rstrip("#") + piece if piece else None)
        bases = {base for base, rest in rests.values() if rest is not None and owner.get(rest) == net}
        if not bases:
            raise GroundError(f"{extraction.path}: no node of net {net} from {netlist_path}")
        known = {rest for base, rest in rests.values() if base in bases}
        missing = sorted(rest for rest, other in owner.items() if other == net and rest not in known)
        if missing:
            raise GroundError(f"{netlist_path}: node {net}__{missing[0]} and {len(missing) - 1} more are not in "
                              f"{extraction.path}, which must come from the same extraction")

        words = {name: f"{net}__{rest}" if rest else net for name, (base, rest) in rests.items() if base in bases}
        self.names = sorted(set(words.values()))
        index = {word: number for number, word in enumerate(self.names)}
        self.places = [(index[word], *extraction.nodes[name]) for name, word in words.items()]

        rows, columns, conductances = [], [], []
        for a, b, ohms in extraction.resistors:
            inside = (a in words, b in words)
            if inside == (False, False):
                continue
            if inside != (True, True):
                raise GroundError(f"{extraction.path}: resistor {a} to {b} joins net {net} to another")
            rows.append(index[words[a]])
            columns.append(index[words[b]])
            conductances.append(1 / ohms)
        self.resistor_count = len(conductances)
        self.laplacian = laplacian(len(self.names), rows, columns, conductances)

    def inside(self, box):
        return sorted({number for number, x, y in self.places if box.holds(x, y)})

    def resistance(self, source, sink):
        return resistance(self.laplacian, source, sink)


def laplacian(size, rows, columns, conductances):
    """The conductance matrix of resistors between nodes rows[k] and columns[k]."""
    rows, columns = numpy.asarray(rows, dtype=int), numpy.asarray(columns, dtype=int)
    conductances = numpy.asarray(conductances, dtype=float)
    across = coo_matrix((numpy.concatenate([-conductances, -conductances]),
                         (numpy.concatenate([rows, columns]), numpy.concatenate([columns, rows]))),
                        shape=(size, size))
    diagonal = numpy.bincount(rows, conductances, size) + numpy.bincount(columns, conductances, size)
    return (across + coo_matrix((diagonal, (numpy.arange(size), numpy.arange(size))), shape=(size, size))).tocsr()


def resistance(matrix, source, sink):
    """Ohms from the joined source nodes to the joined sink nodes, or None with no resistive path."""
    source, sink = set(source), set(sink)
    if not source or not sink:
        raise GroundError("a group of no node")
    if source & sink:
        return 0.0

    # join each group into one node, the sink last
    size = matrix.shape[0]
    kept = [number for number in range(size) if number not in source and number not in sink]
    target = numpy.empty(size, dtype=int)
    target[kept] = numpy.arange(len(kept))
    target[list(source)] = len(kept)
    target[list(sink)] = len(kept) + 1
    joined = len(kept) + 2
    projection = csr_matrix((numpy.ones(size), (target, numpy.arange(size))), shape=(joined, size))
    reduced = (projection @ matrix @ projection.T).tocsr()

    _, component = connected_components(reduced, directed=False)
    if component[joined - 2] != component[joined - 1]:
        return None
    members = numpy.flatnonzero(component == component[joined - 1])[:-1]
    reduced = reduced[members][:, members].tocsc()
    current = numpy.zeros(len(members))
    current[-1] = 1.0
    voltage = spsolve(reduced, current)
    ohms = float(voltage[-1])
    if not math.isfinite(ohms) or ohms <= 0:
        raise GroundError(f"the solve gave {ohms!r} ohm")
    return ohms


# measurement

def check_ports(gds, net, pins, points):
    if len(pins) < 2:
        raise GroundError(f"{gds}: net {net} has {len(pins)} pin{'' if len(pins) == 1 else 's'}, two are needed")
    names = [point.name for point in points]
    if len(set(names)) != len(names):
        raise GroundError("two points of one name")


def measure(netlist, resext, gds, net, points=()):
    layered = [point.name for point in points if point.layer]
    if layered:
        raise GroundError(f"point {layered[0]} names a layer, which Magic's nodes do not carry")
    extraction = read_resext(resext)
    network = Network(extraction, read_netlist_nodes(netlist), net, str(netlist))
    pins = read_pins(gds, net)
    check_ports(gds, net, pins, points)

    pin_nodes, point_nodes = [], []
    for kind, boxes, found in (("pin", pins, pin_nodes), ("point", points, point_nodes)):
        for box in boxes:
            found.append(network.inside(box))
            if not found[-1]:
                raise GroundError(f"{kind} {box.name} at ({box.x0:g}, {box.y0:g}) to ({box.x1:g}, {box.y1:g}) "
                                  f"holds no node of {net}")
    pairs, nearest = compare(network.resistance, net, pins, points, pin_nodes, point_nodes)
    return Result(net, len(network.names), network.resistor_count, pins, pairs, nearest)


def compare(resistance, net, pins, points, pin_nodes, point_nodes):
    """Every two pins, and each point to its nearest pin, refusing any pair without a path."""
    pairs, open_pairs = [], []
    for first in range(len(pins)):
        for second in range(first + 1, len(pins)):
            ohms = resistance(pin_nodes[first], pin_nodes[second])
            (open_pairs if ohms is None else pairs).append((pins[first].name, pins[second].name, ohms))

    nearest = []
    for point, nodes in zip(points, point_nodes):
        found = [(resistance(nodes, pin_nodes[number]), pin.name) for number, pin in enumerate(pins)]
        open_pairs += [(point.name, name, None) for ohms, name in found if ohms is None]
        reached = [(ohms, name) for ohms, name in found if ohms is not None]
        if reached:
            ohms, name = min(reached, key=lambda item: item[0])
            nearest.append((point.name, name, ohms))

    if open_pairs:
        first, second, _ = open_pairs[0]
        count = len(open_pairs) - 1
        more = f" and {count} more pair{'s' if count > 1 else ''}" if count else ""
        raise GroundError(f"no resistive path in {net} between {first} and {second}{more}")
    return pairs, nearest


def table(result):
    width = max(len(name) for name in [pin.name for pin in result.pins] + [name for name, *_ in result.points] +
                ["nearest pin"])
    lines = [f"net {result.net}: {len(result.pins)} pins, {result.node_count} nodes, {result.resistor_count} resistors",
             "",
             f"{'pin':<{width}}  {'pin':<{width}}  ohm"]
    lines += [f"{first:<{width}}  {second:<{width}}  {ohms:.6g}" for first, second, ohms in result.pairs]
    if result.points:
        lines += ["", f"{'point':<{width}}  {'nearest pin':<{width}}  ohm"]
        lines += [f"{point:<{width}}  {pin:<{width}}  {ohms:.6g}" for point, pin, ohms in result.points]
    return "\n".join(lines)


def report(result, limit):
    """The table on stdout, a line on stderr for each point over the limit, and the exit status."""
    print(table(result))
    over = [(point, pin, ohms) for point, pin, ohms in result.points if limit is not None and ohms > limit]
    for point, pin, ohms in over:
        print(f"ground: point {point} is {ohms:.6g} ohm from {pin}, over {limit:g} ohm", file=sys.stderr)
    return 1 if over else 0



class Parser(argparse.ArgumentParser):
    def error(self, message):
        raise GroundError(message)


def main(argv=None):
    parser = Parser(prog="python3 -m katrf.measure.ground")
    parser.add_argument("--netlist", required=True, help="signoff's extracted netlist with resistance")
    parser.add_argument("--resext", required=True, help="Magic's .res.ext of the same run")
    parser.add_argument("--gds", required=True, help="the layout, whose top cell holds the pins")
    parser.add_argument("--net", required=True)
    parser.add_argument("--point", action="append", default=[], metavar="NAME=x0,y0,x1,y1",
                        help="a box in um whose nodes are measured to their nearest pin")
    parser.add_argument("--max-point", help="greatest resistance of a point to its nearest pin, in ohm")
    try:
        args = parser.parse_args(argv)
        limit = parse_limit(args.max_point)
        points = [parse_point(text) for text in args.point]
        result = measure(args.netlist, args.resext, args.gds, args.net, points)
    except GroundError as error:
        print(f"ground: {error}", file=sys.stderr)
        return 2
    return report(result, limit)


if __name__ == "__main__":
    sys.exit(main())
