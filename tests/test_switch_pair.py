import time
from pathlib import Path

import klayout.db as db
import pytest

from katrf import kit
from katrf.build import build
from katrf.checks.nets import NetCheck
from katrf.draw import Canvas, lift_labels, snap
from katrf.guard_ring import GuardRing
from katrf.route import place
from katrf.straps import SizingError
from katrf.switch_pair import Currents, SwitchPair, SwitchPairError

CASES = Path(__file__).resolve().parent / "cases"
PORTS = {"outp", "outn", "gatep", "gaten", "vss"}
METALS = [name for name in kit.LAYERS if "Metal" in name]
FINGERS = 48


@pytest.fixture(scope="module")
def built(tmp_path_factory):
    out = tmp_path_factory.mktemp("gds")
    cells = {}
    for name in ("switch_pair", "switch_pair_oneside"):
        start = time.monotonic()
        path, _ = build(CASES / name / "layout.toml", out)
        seconds = time.monotonic() - start
        layout = db.Layout()
        layout.read(str(path))
        cells[name] = (layout, seconds, path)
    return cells


def region(layout, cell, name):
    return db.Region(cell.begin_shapes_rec(layout.layer(*kit.LAYERS[name])))


def gate_ends(layout, cell):
    activ, poly = region(layout, cell, "Activ"), region(layout, cell, "GatPoly")
    contacts = [shape.bbox() for shape in region(layout, cell, "Cont").inside(poly).outside(activ).each()]
    ends = []
    for channel in (poly & activ).each():
        box = channel.bbox()
        over = [cut for cut in contacts if box.left <= cut.left and cut.right <= box.right]
        ends.append((any(cut.bottom >= box.top for cut in over), any(cut.top <= box.bottom for cut in over)))
    return ends


# refused before drawing

@pytest.mark.parametrize("width", [0.29, 0.305])
def test_bad_finger_width(width):
    with pytest.raises(ValueError, match=str(width)):
        SwitchPair(finger_width=width)


@pytest.mark.parametrize("fingers", [23, 1, 0, "24"])
def test_bad_finger_count(fingers):
    with pytest.raises(ValueError, match="finger count"):
        SwitchPair(fingers=fingers)


@pytest.mark.parametrize("options", [{"kind": "cmos"}, {"gate_contacts": "none"}])
def test_bad_options(options):
    with pytest.raises(ValueError):
        SwitchPair(**options)


@pytest.mark.parametrize("options, words", [
    ({"fingers": 16.0}, "fingers 16.0: the finger count must be a whole even number"),
    ({"fingers": True}, "fingers True"),
    ({"kind": "cmos"}, "kind 'cmos'"),
    ({"gate_contacts": "none"}, "gate_contacts 'none'"),
    ({"length": 0.4}, "length 0.4 um is under the kit's 0.45 um"),
    ({"gap": 4.002}, "gap 4.002 um is off the 5 nm grid"),
    ({"bus_width": "4"}, "bus_width '4'"),
    ({"currents": (10.0, 10.0, 1.0)}, "currents (10.0, 10.0, 1.0)"),
    ({"names": ("outp", "outp", "gatep", "gaten", "vss")}, "five distinct nets"),
])
def test_refused_as_a_switch_pair_error(options, words):
    with pytest.raises(SwitchPairError, match=words.replace("(", r"\(").replace(")", r"\)")):
        SwitchPair(**options)


@pytest.mark.parametrize("currents, words", [
    (("5mA", 10.0, 1.0), "currents.drain '5mA' is not a number"),
    ((10.0, -5, 1.0), "currents.source -5 is not an RMS current"),
    ((10.0, 10.0, float("nan")), "currents.gate nan"),
    ((True, 10.0, 1.0), "currents.drain True"),
])
def test_bad_currents(currents, words):
    with pytest.raises(SwitchPairError, match=words):
        Currents(*currents)


def test_default_names_unique():
    layout = kit.new_layout()
    first, second = (SwitchPair(fingers=4, finger_width=2.0, currents=Currents(2.0, 2.0, current)).draw(layout)
                     for current in (0.5, 0.25))
    assert (first.name, second.name) == ("switch_pair", "switch_pair_2")
    assert all("$" not in cell.name for cell in layout.each_cell() if not cell.is_pcell_variant())


@pytest.mark.parametrize("currents, net", [
    (Currents(1000.0, 10.0, 1.0), "outp"),
    (Currents(10.0, 1000.0, 1.0), "vss"),
    (Currents(10.0, 10.0, 100.0), "gatep"),
])
def test_current_too_large(currents, net):
    layout = kit.new_layout()
    with pytest.raises(SizingError, match=net):
        SwitchPair(currents=currents).draw(layout)
    assert layout.cells() == 0


def test_strip_current_limit():
    # 0.83 um pitch less 0.21 um space leaves 0.62 um, and the Metal3 riser alone carries
    # 2 mA/um, so 12 drain strips carry at most 12 x 0.62 x 2 = 14.88 mA
    assert SwitchPair(currents=Currents(14.88, 10.0, 1.0)).plan["strip"] == pytest.approx(0.62)
    with pytest.raises(SizingError, match="outp: 1.24083 mA.*Metal3"):
        SwitchPair(currents=Currents(14.89, 10.0, 1.0))


# test cells

@pytest.mark.parametrize("name", ["switch_pair", "switch_pair_oneside"])
def test_cell_and_ports(built, name):
    layout, seconds, _ = built[name]
    assert seconds < 10
    assert [cell.name for cell in layout.top_cells()] == [name]
    top = layout.cell(name)

    labels = {}
    for metal in METALS:
        number, _ = kit.LAYERS[metal]
        for shape in top.shapes(layout.layer(number, kit.TEXT_DATATYPE)).each():
            labels[shape.text_string] = (metal, shape.text.trans.disp)
    assert set(labels) == PORTS
    for port, (metal, point) in labels.items():
        mark = db.Region(db.Box(point.x - 1, point.y - 1, point.x + 1, point.y + 1))
        assert not region(layout, top, metal).interacting(mark).is_empty(), port


def test_gate_contacts_both_ends(built):
    layout, _, _ = built["switch_pair"]
    ends = gate_ends(layout, layout.cell("switch_pair"))
    assert len(ends) == FINGERS
    assert all(above and below for above, below in ends)


def test_gate_contacts_one_end(built):
    layout, _, _ = built["switch_pair_oneside"]
    ends = gate_ends(layout, layout.cell("switch_pair_oneside"))
    assert len(ends) == FINGERS
    assert all(above and not below for above, below in ends)


def test_drain_riser_width(built):
    # 10 mA over 12 drain strips is 0.833 mA on Metal3 alone, past 0.6 mA, so 0.833 / 2 = 0.42 um
    layout, _, _ = built["switch_pair"]
    top = layout.cell("switch_pair")
    activ = region(layout, top, "Activ")
    risers = region(layout, top, "Metal3") - activ - region(layout, top, "Metal4")
    channel_top = max(shape.bbox().top for shape in (activ & region(layout, top, "GatPoly")).each())
    widths = [shape.bbox().width() for shape in risers.each() if shape.bbox().bottom >= channel_top]
    assert len(widths) == 24
    assert min(widths) >= 420


def test_pmos_pair():
    pair = SwitchPair(kind="pmos")
    layout = kit.new_layout()
    top = pair.draw(layout, "pmos_pair")
    assert not top.bbox().empty()
    assert not region(layout, top, "NWell").is_empty()
    assert len(gate_ends(layout, top)) == FINGERS


# a ring joined to the tie

def small_pair(kind="nmos", names=("outp", "outn", "gatep", "gaten", "vss")):
    return SwitchPair(kind=kind, fingers=4, finger_width=2.0, currents=Currents(2.0, 2.0, 0.5), names=names)


@pytest.mark.parametrize("name", ["switch_pair", "switch_pair_oneside"])
def test_built_pair_and_ring_are_one_piece_of_vss(built, name):
    _, _, path = built[name]
    found, pieces = NetCheck(path).findings()
    assert found == []
    assert len(pieces["vss"]) == 1


def test_ring_joined_at_the_middle_of_the_tie():
    pair = small_pair()
    layout = kit.new_layout()
    top = pair.draw(layout, "pair")
    ring = GuardRing(names=("vss",))
    ring.draw(layout, top, top)
    x0, y0, x1, _ = pair.geometry["tie"]
    middle = snap((x0 + x1) / 2)
    strap = pair.join_ring(layout, top, ring)
    assert strap == pytest.approx((middle - 0.5, ring.inner_edges[0][1], middle + 0.5, y0 + 0.39))

    # the ring, the strap and the tie are one shape of Metal1
    metal = region(layout, top, "Metal1").merged()
    joined = metal.interacting(db.Region(db.Box(*(kit.to_nm(value) for value in strap))))
    assert joined.count() == 1
    assert joined.bbox() == db.Box(*(kit.to_nm(value) for value in ring.outline))


def test_ring_joined_to_a_placed_and_mirrored_pair(tmp_path):
    pair = small_pair()
    layout = kit.new_layout()
    group = layout.create_cell("group")
    trans = place(Canvas(layout, group), pair.draw(layout, "group_pair"), 10.0, 20.0, mirror_y=True)
    ring = GuardRing(names=("vss",))
    ring.draw(layout, group, group)
    strap = pair.join_ring(layout, group, ring, trans)

    # mirrored about its horizontal axis, the tie faces the ring's upper side
    assert strap[3] == ring.inner_edges[0][3]
    lift_labels(layout, group)
    path = tmp_path / "group.gds"
    layout.write(str(path))
    found, pieces = NetCheck(path).findings()
    assert found == []
    assert len(pieces["vss"]) == 1


def test_pmos_pair_joins_its_well_ring():
    pair = small_pair("pmos", ("outp", "outn", "gatep", "gaten", "vdd"))
    layout = kit.new_layout()
    top = pair.draw(layout, "pair")
    well = GuardRing(kind="ntap", names=("vdd",))
    well.draw(layout, top, top)
    assert pair.tie_kind == "ntap"
    assert pair.join_ring(layout, top, well)[1] == well.inner_edges[0][1]


@pytest.mark.parametrize("ring, words", [
    (GuardRing(kind="ntap", names=("vss",)), "ring kind 'ntap': the innermost ring must be ptap"),
    (GuardRing(names=("vdd",)), r"ring names \['vdd'\]: .* on the pair's source net vss"),
])
def test_ring_that_cannot_be_joined_is_refused(ring, words):
    pair = small_pair()
    with pytest.raises(SwitchPairError, match=words):
        pair.check_ring(ring)
    layout = kit.new_layout()
    top = pair.draw(layout, "pair")
    ring.draw(layout, top, top)
    with pytest.raises(SwitchPairError, match=words):
        pair.join_ring(layout, top, ring)


def test_join_refused_before_drawing():
    pair = small_pair()
    layout = kit.new_layout()
    ring = GuardRing(names=("vss",))
    with pytest.raises(SwitchPairError, match="pair is not drawn yet"):
        pair.join_ring(layout, layout.create_cell("top"), ring)
    top = pair.draw(layout, "pair")
    with pytest.raises(SwitchPairError, match="ring is not drawn yet"):
        pair.join_ring(layout, top, ring)


def test_join_refused_for_a_ring_elsewhere():
    pair = small_pair()
    layout = kit.new_layout()
    top = pair.draw(layout, "pair")
    ring = GuardRing(names=("vss",))
    ring.draw(layout, top, (100.0, 0.0, 110.0, 10.0))
    metal = region(layout, top, "Metal1").count()
    with pytest.raises(SwitchPairError, match="does not enclose the pair's tie"):
        pair.join_ring(layout, top, ring)
    assert region(layout, top, "Metal1").count() == metal
