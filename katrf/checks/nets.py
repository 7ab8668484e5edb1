"""Net check of a GDS that follows metal, vias and poly alone, without diffusion, wells or substrate."""

import argparse
import sys
from dataclasses import dataclass, field
from pathlib import Path

import klayout.db as db

from katrf import kit

CONDUCTORS = ("GatPoly", "Metal1", "Metal2", "Metal3", "Metal4", "Metal5", "TopMetal1", "TopMetal2")
CUTS = {"Cont": ("GatPoly", "Metal1"), "Via1": ("Metal1", "Metal2"), "Via2": ("Metal2", "Metal3"),
        "Via3": ("Metal3", "Metal4"), "Via4": ("Metal4", "Metal5"), "TopVia1": ("Metal5", "TopMetal1"),
        "TopVia2": ("TopMetal1", "TopMetal2")}
LABEL_LAYERS = CONDUCTORS[1:]


class InputError(RuntimeError):
    pass


@dataclass
class Label:
    net: str
    layer: str
    x: float
    y: float

    @property
    def where(self):
        return f"{self.layer} ({self.x:.3f}, {self.y:.3f})"


@dataclass
class Piece:
    net: object
    labels: list = field(default_factory=list)
    box: db.DBox = None

    @property
    def where(self):
        box = self.box
        return f"({box.left:.3f}, {box.bottom:.3f}) to ({box.right:.3f}, {box.top:.3f})"


def read(path, top_name=None):
    """The layout and its top cell, flattened, with the top cell's labels only."""
    if not Path(path).is_file():
        raise InputError(f"{path}: no such file")
    layout = db.Layout()
    try:
        layout.read(str(path))
    except RuntimeError as error:
        raise InputError(f"{path}: cannot be read ({str(error).splitlines()[0]})") from None
    if top_name:
        top = layout.cell(top_name)
        if top is None:
            raise InputError(f"{path}: no cell {top_name}")
    else:
        tops = list(layout.each_top_cell())
        if len(tops) != 1:
            raise InputError(f"{path}: {len(tops)} top cells, name one with --top")
        top = layout.cell(tops[0])
    return layout, top


def top_labels(layout, top):
    found = []
    for name in LABEL_LAYERS:
        number, _ = kit.LAYERS[name]
        index = layout.find_layer(number, kit.TEXT_DATATYPE)
        if index is None:
            continue
        for shape in top.shapes(index).each():
            if shape.is_text():
                point = shape.text.trans.disp
                found.append(Label(shape.text.string, name, point.x * layout.dbu, point.y * layout.dbu))
    return found


def flatten(layout, top):
    """Drop every label below the top cell, then flatten it, so that each placement is its own metal."""
    for cell in layout.each_cell():
        if cell.cell_index() == top.cell_index():
            continue
        for index in layout.layer_indexes():
            if layout.get_info(index).datatype == kit.TEXT_DATATYPE:
                cell.shapes(index).clear()
    layout.flatten(top.cell_index(), -1, True)


class NetCheck:
    def __init__(self, path, top_name=None):
        self.layout, self.top = read(path, top_name)
        self.labels = top_labels(self.layout, self.top)
        if not self.labels:
            raise InputError(f"{path}: the top cell {self.top.name} has no label on metal")
        flatten(self.layout, self.top)
        self._extract()

    def _region(self, name):
        number, datatype = kit.LAYERS[name]
        return self.l2n.make_polygon_layer(self.layout.layer(number, datatype), name)

    def _extract(self):
        layout, top = self.layout, self.top
        self.l2n = l2n = db.LayoutToNetlist(db.RecursiveShapeIterator(layout, top, []))
        raw = {name: self._region(name) for name in CONDUCTORS + tuple(CUTS) + ("Activ", "pSD", "NWell", "PolyRes")}

        # a resistor body is a device, not a wire
        poly = raw["GatPoly"] - raw["PolyRes"]
        l2n.register(poly, "poly_wire")
        self.conductors = dict(raw)
        self.conductors["GatPoly"] = poly
        for name in CONDUCTORS:
            l2n.connect(self.conductors[name])
        for cut, (lower, upper) in CUTS.items():
            l2n.connect(raw[cut])
            l2n.connect(raw[cut], self.conductors[lower])
            l2n.connect(raw[cut], self.conductors[upper])

        # contacts on tap diffusion, which both LVS decks join through the substrate or the well
        tap = raw["Cont"] & raw["Activ"]
        self.ptap = (tap & raw["pSD"]) - raw["NWell"]
        self.ntap = (tap & raw["NWell"]) - raw["pSD"]
        l2n.register(self.ptap, "ptap_cut")
        l2n.register(self.ntap, "ntap_cut")
        for region in (self.ptap, self.ntap):
            l2n.connect(region)
            l2n.connect(region, self.conductors["Metal1"])
        l2n.extract_netlist()
        self.wells = [polygon for polygon in
                      db.Region(top.begin_shapes_rec(layout.layer(*kit.LAYERS["NWell"]))).merged().each()]

    def piece_box(self, net):
        box = db.Box()
        for region in self.conductors.values():
            if region in (self.conductors[name] for name in CUTS):
                continue
            box += self.l2n.shapes_of_net(net, region, True).bbox()
        return box.to_dtype(self.layout.dbu)

    def pieces(self):
        """{net name: [Piece, ...]} of every labelled net, and the labels that lie on no metal."""
        by_name, stray = {}, []
        for label in self.labels:
            net = self.l2n.probe_net(self.conductors[label.layer], db.DPoint(label.x, label.y))
            if net is None:
                stray.append(label)
                continue
            found = by_name.setdefault(label.net, {})
            piece = found.setdefault(net.cluster_id, Piece(net))
            piece.labels.append(label)
        result = {}
        for name, found in by_name.items():
            result[name] = list(found.values())
            for piece in result[name]:
                piece.box = self.piece_box(piece.net)
        return result, stray

    def tied(self):
        """Pieces of metal on substrate taps, and on the taps of each well, [(what, [net, ...]), ...]."""
        circuit = self.l2n.netlist().circuit_by_name(self.top.name)
        substrate, wells = [], {}
        for net in circuit.each_net():
            if not self.l2n.shapes_of_net(net, self.ptap, True).is_empty():
                substrate.append(net)
            cuts = self.l2n.shapes_of_net(net, self.ntap, True)
            if cuts.is_empty():
                continue
            for index, well in enumerate(self.wells):
                if not cuts.inside(db.Region(well)).is_empty():
                    wells.setdefault(index, []).append(net)
        groups = [("the substrate", substrate)]
        for index, nets in sorted(wells.items()):
            box = self.wells[index].bbox().to_dtype(self.layout.dbu)
            groups.append((f"the NWell at ({box.left:.3f}, {box.bottom:.3f}) to ({box.right:.3f}, {box.top:.3f})",
                           nets))
        return groups

    def findings(self):
        found = []
        pieces, stray = self.pieces()
        for label in stray:
            found.append(f"label {label.net} on {label.where} lies on no metal")
        for name in sorted(pieces):
            if len(pieces[name]) > 1:
                found.append(f"net {name} is in {len(pieces[name])} pieces of metal:")
                for number, piece in enumerate(sorted(pieces[name], key=lambda piece: (piece.box.left,
                                                                                        piece.box.bottom)), 1):
                    where = ", ".join(label.where for label in piece.labels)
                    found.append(f"  piece {number} at {piece.where}, labelled at {where}")
        shared = {}
        for name, group in pieces.items():
            for piece in group:
                shared.setdefault(piece.net.cluster_id, []).append((name, piece))
        for cluster in sorted(shared, key=lambda key: (shared[key][0][1].box.left, shared[key][0][1].box.bottom)):
            if len(shared[cluster]) > 1:
                named = sorted(shared[cluster], key=lambda item: item[0])
                found.append(f"nets {', '.join(name for name, _ in named)} lie on one piece of metal at "
                             f"{named[0][1].where}")
        names = {piece.net.cluster_id: name for name, group in pieces.items() for piece in group}
        for what, nets in self.tied():
            if len(nets) > 1:
                found.append(f"the taps of {what} lie on {len(nets)} pieces of metal, joined only through it:")
                ordered = sorted(((self.piece_box(net), net) for net in nets), key=lambda item: (item[0].left,
                                                                                               item[0].bottom))
                for number, (box, net) in enumerate(ordered, 1):
                    name = names.get(net.cluster_id, "no label")
                    found.append(f"  piece {number} ({name}) at ({box.left:.3f}, {box.bottom:.3f}) to "
                                 f"({box.right:.3f}, {box.top:.3f})")
        return found, pieces


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m katrf.checks.nets")
    parser.add_argument("gds")
    parser.add_argument("--top", help="top cell, when the file holds several")
    args = parser.parse_args(argv)
    try:
        check = NetCheck(args.gds, args.top)
        found, pieces = check.findings()
    except InputError as error:
        print(f"nets: {error}", file=sys.stderr)
        return 2
    name = check.top.name
    for line in found:
        print(f"{name}: {line}")
    if found:
        print(f"{name}: net check failed with {sum(not line.startswith('  ') for line in found)} finding(s)")
        return 1
    print(f"{name}: net check passed, {len(pieces)} labelled nets each in one piece of metal, "
          "substrate and well taps each on one piece")
    return 0


if __name__ == "__main__":
    sys.exit(main())
