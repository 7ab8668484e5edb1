"""Guard-ring geometry check of a GDS against its declared ring groups."""

import argparse
import math
import sys
import tomllib
from dataclasses import dataclass, field
from pathlib import Path

import klayout.db as db

from katrf import kit
from katrf.guard_ring import min_width

MAX_DISTANCE_UM = 10.0
CONTACT_GAP_UM = 0.5
TAPS = ("ptap", "ntap")
RIGHT_TAP = {"nmos": "ptap", "pmos": "ntap", "cap_cmim": "ptap", "rppd": "ptap"}
PASSIVE_LAYERS = {"cap_cmim": "MIM", "rppd": "PolyRes"}
GROUP_KEYS = {"name", "cell", "tap"}
OPTIONAL_GROUP_KEYS = {"outer"}
FILE_KEYS = {"devices", "passives", "group"}


class InputError(RuntimeError):
    pass


@dataclass
class Device:
    kind: str
    polygon: db.Polygon

    @property
    def where(self):
        box = self.polygon.bbox()
        return f"({box.center().x / 1000:.3f}, {box.center().y / 1000:.3f})"


@dataclass
class Ring:
    kind: str
    hull: db.Polygon
    hole: db.Polygon
    devices: list = field(default_factory=list)

    @property
    def where(self):
        box = self.hull.bbox()
        return f"({box.left / 1000:.3f}, {box.bottom / 1000:.3f}) to ({box.right / 1000:.3f}, {box.top / 1000:.3f})"

    def encloses(self, polygon):
        return not db.Region(polygon).inside(db.Region(self.hole)).is_empty()

    def area(self):
        return self.hole.area()


@dataclass
class Group:
    name: str
    cell: str
    tap: str
    outer: str | None = None


def distance_um(inner, outer):
    """Least distance between the edges of two polygons that do not cross, in um."""
    best = math.inf
    for polygon, other in ((inner, outer), (outer, inner)):
        edges = list(other.each_edge())
        for point in polygon.each_point_hull():
            for edge in edges:
                best = min(best, edge.euclidian_distance(point))
    return best / 1000


def holes(polygon):
    return [db.Polygon(list(polygon.each_point_hole(index))) for index in range(polygon.holes())]


def wide_holes(polygon, least):
    """Holes of a polygon around which a band at least least um wide runs all the way."""
    # not an opening: grown back, sides that met only at a corner would meet again.
    # at twice the scale, so that a band of exactly least keeps a sliver and one 1 nm under is gone
    double = db.ICplxTrans(2)
    eroded = db.Region(polygon).transformed(double).sized(1 - kit.to_nm(least))
    around = db.Region()
    for part in eroded.each():
        for hole in holes(part):
            around.insert(hole)
    return [hole for hole in holes(polygon) if not db.Region(hole.transformed(double)).inside(around).is_empty()]


def read_groups(path):
    path = Path(path)
    try:
        data = tomllib.loads(path.read_text())
    except (OSError, UnicodeDecodeError, tomllib.TOMLDecodeError) as error:
        raise InputError(f"cannot read the ring groups {path}: {error}") from None
    unknown = set(data) - FILE_KEYS
    if unknown:
        raise InputError(f"{path}: unknown key(s) {', '.join(sorted(unknown))}")
    counts = []
    for key, what in (("devices", "MOS devices"), ("passives", "cap_cmim and rppd devices")):
        count = data.get(key)
        if isinstance(count, bool) or not isinstance(count, int) or count < 0:
            raise InputError(f"{path}: '{key}' must give the count of {what} in the layout")
        counts.append(count)
    groups = []
    for index, entry in enumerate(data.get("group", []), 1):
        if not isinstance(entry, dict) or not GROUP_KEYS <= set(entry) <= GROUP_KEYS | OPTIONAL_GROUP_KEYS:
            raise InputError(f"{path}: group {index} must give name, cell and tap, and may give outer")
        if entry["tap"] not in TAPS:
            raise InputError(f"{path}: group {entry['name']!r} has tap {entry['tap']!r}, not ptap or ntap")
        outer = entry.get("outer")
        if outer is not None and outer not in TAPS:
            raise InputError(f"{path}: group {entry['name']!r} has outer {outer!r}, not ptap or ntap")
        if outer == entry["tap"]:
            raise InputError(f"{path}: group {entry['name']!r} has outer {outer!r} like its tap; "
                             "the two rings of a double ring are one of each kind")
        groups.append(Group(str(entry["name"]), str(entry["cell"]), entry["tap"], outer))
    return tuple(counts), groups


def read_layout(path, top_name=None):
    path = Path(path)
    if not path.is_file():
        raise InputError(f"no layout {path}")
    if path.stat().st_size == 0:
        raise InputError(f"layout {path} is empty")
    layout = db.Layout()
    try:
        layout.read(str(path))
    except RuntimeError as error:
        raise InputError(f"cannot read layout {path}: {error}") from None
    tops = list(layout.top_cells())
    if top_name is not None:
        top = layout.cell(top_name)
        if top is None:
            raise InputError(f"{path} has no cell {top_name}")
    elif len(tops) == 1:
        top = tops[0]
    elif not tops:
        raise InputError(f"{path} has no top cell")
    else:
        raise InputError(f"{path} has {len(tops)} top cells ({', '.join(cell.name for cell in tops)}); name one")
    return layout, top


class Check:
    def __init__(self, layout, top, contact_gap=CONTACT_GAP_UM):
        self.layout = layout
        self.top = top
        activ = self._region(top, "Activ")
        poly = self._region(top, "GatPoly")
        nwell = self._region(top, "NWell")
        psd = self._region(top, "pSD")
        metal1 = self._region(top, "Metal1")
        contacts = self._region(top, "Cont")
        self.gates = activ & poly

        # devices are diffusion islands crossed by poly
        self.devices = []
        for polygon in activ.interacting(self.gates).each():
            gates = self.gates & db.Region(polygon)
            kind = "pmos" if (gates - nwell).is_empty() else "nmos"
            self.devices.append(Device(kind, polygon))
        self.mos = list(self.devices)

        # passives are MIM plates and rppd bodies, which need a ring but no distance to it
        for kind, name in PASSIVE_LAYERS.items():
            for polygon in self._region(top, name).each():
                self.devices.append(Device(kind, polygon))

        # rings are closed chains of contacts on tap diffusion under Metal1, of the least width all round
        taps = activ.not_interacting(self.gates)
        grow = kit.to_nm(contact_gap / 2)
        self.least = min_width()
        self.rings = []
        self.open = []
        for kind, tap in (("ptap", (taps & psd) - nwell), ("ntap", (taps & nwell) - psd)):
            conductor = tap & metal1
            chain = contacts.inside(conductor).sized(grow) & conductor
            for polygon in conductor.each():
                # a loop of contacts and a band of the least width run around the same hole of the tap
                wide = db.Region(wide_holes(polygon, self.least))
                found = []
                for chained in chain.interacting(db.Region(polygon)).each():
                    hull = db.Polygon(list(chained.each_point_hull()))
                    found += [Ring(kind, hull, hole) for hole in holes(chained)
                              if not wide.inside(db.Region(hole)).is_empty()]
                self.rings += found
                reason = self._open_reason(polygon, found, wide)
                if reason:
                    self.open.append((kind, polygon, reason))
        for ring in self.rings:
            ring.devices = [device for device in self.devices if ring.encloses(device.polygon)]

    def _region(self, cell, name):
        index = self.layout.find_layer(*kit.LAYERS[name])
        if index is None:
            return db.Region()
        return db.Region(cell.begin_shapes_rec(index)).merged()

    def _open_reason(self, polygon, rings, wide):
        """Why a tap shape that surrounds a device forms no closed ring, or None."""
        if polygon.holes():
            if rings:
                return None
            if not wide.is_empty():
                return "its contacts leave a gap"
            return f"it is narrower than {self.least:.2f} um somewhere along it, or its sides meet only at a corner"
        hull = db.Region(polygon.bbox())
        if any(not db.Region(device.polygon).inside(hull).is_empty() for device in self.devices):
            return "it is open"
        return None

    def innermost(self, device, kind=None):
        around = [ring for ring in self.rings if device in ring.devices and (kind is None or ring.kind == kind)]
        return min(around, key=Ring.area, default=None)

    def group_devices(self, group):
        """Devices and drawn diffusion of every placement of a group's cell."""
        cell = self.layout.cell(group.cell)
        if cell is None:
            return None
        found = []
        for instance in self._instances(cell):
            diffusion = self._cell_region(cell, "Activ", instance)
            marks = self._cell_region(cell, "GatPoly", instance) & diffusion
            for name in PASSIVE_LAYERS.values():
                marks += self._cell_region(cell, name, instance)
            found.append(([device for device in self.devices
                           if not (marks & db.Region(device.polygon)).is_empty()], diffusion))
        return found

    def _cell_region(self, cell, name, trans):
        index = self.layout.find_layer(*kit.LAYERS[name])
        if index is None:
            return db.Region()
        return db.Region(cell.begin_shapes_rec(index)).transformed(trans)

    def _instances(self, cell):
        """Transformations of every placement of a cell in the top cell."""
        if cell.cell_index() == self.top.cell_index():
            return [db.ICplxTrans()]
        placements = []
        iterator = self.top.begin_instances_rec()
        while not iterator.at_end():
            if iterator.inst_cell().cell_index() == cell.cell_index():
                placements.append(iterator.trans() * iterator.inst_trans())
            iterator.next()
        return placements

    def findings(self, groups, counts, max_distance=MAX_DISTANCE_UM):
        """Findings against the declared groups and the declared (MOS, passive) device counts."""
        found = []
        mos, passives = counts
        if len(self.mos) != mos:
            found.append(f"the layout holds {len(self.mos)} MOS devices, and the ring groups declare {mos}")
        if len(self.devices) - len(self.mos) != passives:
            found.append(f"the layout holds {len(self.devices) - len(self.mos)} cap_cmim and rppd devices, "
                         f"and the ring groups declare {passives}")
        for kind, polygon, reason in self.open:
            box = polygon.bbox()
            found.append(f"open {kind} ring at ({box.left / 1000:.3f}, {box.bottom / 1000:.3f}) to "
                         f"({box.right / 1000:.3f}, {box.top / 1000:.3f}): {reason}")

        # every device in a ring of its own tap, near enough
        for device in self.devices:
            tap = RIGHT_TAP[device.kind]
            ring = self.innermost(device, tap)
            if ring is None:
                found.append(f"{device.kind} at {device.where} has no closed {tap} ring")
                continue
            if device.kind not in ("nmos", "pmos"):
                continue
            distance = distance_um(device.polygon, ring.hole)
            if distance > max_distance + 1e-9:
                found.append(f"{device.kind} at {device.where} lies {distance:.3f} um inside its innermost "
                             f"{tap} ring at {ring.where}, more than {max_distance:g} um")

        # every declared group in a ring of its own
        for group in groups:
            placements = self.group_devices(group)
            if placements is None or not placements:
                found.append(f"group {group.name}: the layout has no placement of cell {group.cell}")
                continue
            for members, diffusion in placements:
                if not members:
                    found.append(f"group {group.name}: a placement of cell {group.cell} holds no device")
                    continue
                alone = [ring for ring in self.rings if all(device in ring.devices for device in members)
                         and all(device in members for device in ring.devices)]
                own = [ring for ring in alone if ring.kind == group.tap]
                if not own:
                    found.append(f"group {group.name} at {members[0].where} has no closed {group.tap} ring "
                                 "around its devices alone")
                outer = [ring for ring in alone if ring.kind == group.outer]
                if group.outer and not outer:
                    found.append(f"group {group.name} at {members[0].where} has no closed {group.outer} ring "
                                 f"around its {group.tap} ring and its devices alone")
                elif own and outer and not any(ring.encloses(inner.hull) for ring in outer for inner in own):
                    found.append(f"group {group.name} at {members[0].where} has no closed {group.tap} ring "
                                 f"inside its {group.outer} ring")

                # a double ring drawn in the group's cell is declared in full
                drawn = [ring for ring in alone
                         if not (diffusion & (db.Region(ring.hull) - db.Region(ring.hole))).is_empty()]
                declared = 2 if group.outer else 1
                if len(drawn) > declared:
                    found.append(f"group {group.name} at {members[0].where}: its cell draws {len(drawn)} closed "
                                 f"rings around its devices alone, and the ring groups declare {declared}")

        # one ptap ring around everything
        if self.devices or self.rings:
            outer = [ring for ring in self.rings if ring.kind == "ptap"
                     and len(ring.devices) == len(self.devices)
                     and all(other is ring or ring.encloses(other.hull) for other in self.rings)]
            if not outer:
                box = self.top.bbox()
                found.append(f"top cell {self.top.name} at ({box.left / 1000:.3f}, {box.bottom / 1000:.3f}) to "
                             f"({box.right / 1000:.3f}, {box.top / 1000:.3f}) has no closed ptap ring around "
                             "every device and every inner ring")
        return found


def run(gds, groups_path, top=None, max_distance=MAX_DISTANCE_UM, contact_gap=CONTACT_GAP_UM):
    expected, groups = read_groups(groups_path)
    layout, cell = read_layout(gds, top)
    check = Check(layout, cell, contact_gap)
    return check, check.findings(groups, expected, max_distance)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m katrf.checks.guard_rings")
    parser.add_argument("gds")
    parser.add_argument("--groups", required=True, help="ring groups of the layout, kept apart from its drawing")
    parser.add_argument("--top", help="top cell, when the file holds several")
    parser.add_argument("--max-distance", type=float, default=MAX_DISTANCE_UM,
                        help="farthest a device may lie inside its innermost ring, um")
    parser.add_argument("--contact-gap", type=float, default=CONTACT_GAP_UM,
                        help="widest gap between the contacts of a closed ring, um")
    args = parser.parse_args(argv)
    try:
        check, found = run(args.gds, args.groups, args.top, args.max_distance, args.contact_gap)
    except InputError as error:
        print(f"guard rings: {error}", file=sys.stderr)
        return 2
    name = check.top.name
    for line in found:
        print(f"{name}: {line}")
    if found:
        print(f"{name}: guard-ring check failed with {len(found)} finding(s)")
        return 1
    print(f"{name}: guard-ring check passed, {len(check.mos)} MOS and {len(check.devices) - len(check.mos)} "
          f"passive devices in {len(check.rings)} closed rings")
    return 0


if __name__ == "__main__":
    sys.exit(main())
