from pathlib import Path

import klayout.db as db
import pytest

from katrf import kit
from katrf.build import build
from katrf.checks.guard_rings import Check
from katrf.checks.nets import NetCheck
from katrf.guard_ring import GuardRing, RingError, min_width

CELL = Path(__file__).resolve().parent / "cases" / "guard_ring"


def new():
    layout = db.Layout()
    layout.dbu = 0.001
    return layout, layout.create_cell("top")


def shape_count(layout):
    return sum(cell.shapes(index).size() for cell in layout.each_cell() for index in layout.layer_indexes())


def test_narrowest_ring_is_one_contact_with_its_enclosure():
    assert min_width() == pytest.approx(kit.rule("Cnt_a") + 2 * kit.rule("Cnt_c"))
    assert min_width() == pytest.approx(0.30)


@pytest.mark.parametrize("options, words", [
    (dict(width=0.295), "under the kit's 0.3 um"),
    (dict(width=0.3012), "off the 5 nm grid"),
    (dict(kind="nwell"), "neither ptap nor ntap"),
    (dict(clearance=0.0), "must be positive"),
    (dict(width="wide"), "not a number"),
    (dict(width=float("nan")), "not a finite number"),
    (dict(width=True), "not a number"),
    (dict(names=("vss", "vdd")), "takes 1 net name"),
    (dict(double=True), "takes 2 net name"),
    (dict(double=True, names=("vss", "vdd"), spacing=0.475), "that the well between the rings needs"),
])
def test_bad_parameters_raise(options, words):
    with pytest.raises(RingError, match=words):
        GuardRing(**options)


def test_limits_are_accepted():
    GuardRing(width=0.3)
    GuardRing(double=True, names=("vss", "vdd"), spacing=0.48)


@pytest.mark.parametrize("names", [("",), (5,)])
def test_net_name_must_be_a_word(names):
    with pytest.raises(RingError, match="takes 1 net name"):
        GuardRing(names=names)


@pytest.mark.parametrize("region, words", [
    ((0.0, 0.0, 0.0, 1.0), "is empty"),
    ((2.0, 0.0, 1.0, 1.0), "is empty"),
    ([], "list of cells is empty"),
    (["cell"], "cannot enclose"),
])
def test_empty_region_draws_nothing(region, words):
    layout, top = new()
    before = (layout.cells(), shape_count(layout))
    with pytest.raises(RingError, match=words):
        GuardRing().draw(layout, top, region)
    assert (layout.cells(), shape_count(layout)) == before


def test_cell_without_device_layers_draws_nothing():
    layout, top = new()
    empty = layout.create_cell("empty")
    layout.create_cell("holder").shapes(kit.layer(layout, "TopMetal1")).insert(db.Box(0, 0, 1000, 1000))
    with pytest.raises(RingError, match="hold no device layers"):
        GuardRing().draw(layout, top, [empty])


def transistor(layout, cell, kind="nmos"):
    cell.shapes(kit.layer(layout, "Activ")).insert(db.Box(0, 0, 2000, 1000))
    cell.shapes(kit.layer(layout, "GatPoly")).insert(db.Box(800, -300, 1250, 1300))
    if kind == "pmos":
        cell.shapes(kit.layer(layout, "NWell")).insert(db.Box(-700, -700, 2700, 1700))


def test_ring_around_a_cell_clears_its_shapes_and_is_closed():
    layout, top = new()
    child = layout.create_cell("child")
    transistor(layout, child)
    instance = top.insert(db.CellInstArray(child.cell_index(), db.Trans(db.Vector(5000, 0))))
    ring = GuardRing(clearance=1.0)
    ring.draw(layout, top, [instance])
    assert ring.inner_edges == [(4.0, -1.3, 8.0, 2.3)]
    assert ring.outline == (3.5, -1.8, 8.5, 2.8)
    check = Check(layout, top)
    assert [found.kind for found in check.rings] == ["ptap"]
    assert check.findings([], (1, 0)) == []


def test_implant_covers_the_ring_with_its_enclosure():
    # the kit's pSD.c1 only measures Activ inside pSD, so its DRC passes an implant edge drawn short
    layout, top = new()
    GuardRing().draw(layout, top, (0.0, 0.0, 2.0, 2.0))
    diffusion = db.Region(top.begin_shapes_rec(kit.layer(layout, "Activ")))
    implant = db.Region(top.begin_shapes_rec(kit.layer(layout, "pSD")))
    assert (diffusion.sized(kit.to_nm(kit.rule("pSD_c1"))) - implant).is_empty()


def test_ring_terminal_is_labelled_in_the_enclosing_cell():
    layout, top = new()
    transistor(layout, top)
    GuardRing(names=("vss",)).draw(layout, top, top)
    texts = [shape.text.string for shape in top.shapes(kit.layer(layout, "Metal1", kit.TEXT_DATATYPE)).each()]
    pins = top.shapes(kit.layer(layout, "Metal1", kit.PIN_DATATYPE)).size()
    assert texts == ["vss"] and pins == 1


def test_ntap_ring_puts_its_well_over_the_region():
    layout, top = new()
    transistor(layout, top, "pmos")
    ring = GuardRing(kind="ntap", names=("vdd",))
    ring.draw(layout, top, top)
    well = db.Region(top.begin_shapes_rec(kit.layer(layout, "NWell"))).merged()
    assert well.count() == 1 and well.bbox() == db.Box(*(kit.to_nm(value) for value in ring.outline)).enlarged(240)
    assert Check(layout, top).findings([], (1, 0)) == ["top cell top at (-1.740, -2.040) to (3.740, 3.040) has no "
                                                 "closed ptap ring around every device and every inner ring"]


def test_double_ring_has_an_outer_ring_of_the_other_kind():
    layout, top = new()
    transistor(layout, top)
    ring = GuardRing(double=True, names=("vss", "vdd"))
    ring.draw(layout, top, top)
    check = Check(layout, top)
    assert sorted(found.kind for found in check.rings) == ["ntap", "ptap"]
    inner = [found for found in check.rings if found.kind == "ptap"][0]
    outer = [found for found in check.rings if found.kind == "ntap"][0]
    assert outer.encloses(inner.hull)

    # the outer ring's well is a band, so the nmos is not in a well
    well = db.Region(top.begin_shapes_rec(kit.layer(layout, "NWell"))).merged()
    assert well.count() == 1 and well.each().__next__().holes() == 1
    assert check.devices[0].kind == "nmos"


def test_contacts_keep_the_kit_spacing():
    layout, top = new()
    transistor(layout, top)
    GuardRing(width=0.5, clearance=0.73).draw(layout, top, top)
    contacts = db.Region(top.begin_shapes_rec(kit.layer(layout, "Cont")))
    space = kit.to_nm(kit.rule("Cnt_b"))
    assert contacts.space_check(space).is_empty()
    assert contacts.space_check(space + kit.to_nm(0.05)).count() > 0
    size = kit.to_nm(kit.rule("Cnt_a"))
    assert all(box.width() == size and box.height() == size for box in (shape.bbox() for shape in contacts.each()))


def test_contacts_keep_the_kit_spacing_on_a_crowded_side():
    # 3.39 um from corner contact to corner contact is just under ten pitches of 0.34 um,
    # so this side is where the pitch margin decides between ten and eleven cuts
    layout, top = new()
    ring = GuardRing(width=0.5, clearance=0.445)
    ring.draw(layout, top, (0.0, 0.0, 2.0, 2.0))
    contacts = db.Region(top.begin_shapes_rec(kit.layer(layout, "Cont")))
    assert contacts.space_check(kit.to_nm(kit.rule("Cnt_b"))).is_empty()
    assert ring.contact_count == 36


def test_test_cell_joins_its_vss_rings_in_metal_apart_from_vdd(tmp_path):
    path, _ = build(CELL / "layout.py", tmp_path)

    # the check keeps the extracted nets that the pieces refer to
    check = NetCheck(path)
    found, pieces = check.findings()
    assert found == []
    assert len(pieces["vss"]) == 1 and len(pieces["vdd"]) == 1
    assert pieces["vss"][0].net.cluster_id != pieces["vdd"][0].net.cluster_id

    # the bridge crosses the nmos group's ntap half on Metal2, with Via1 on the two ptap rings alone
    layout = db.Layout()
    layout.read(str(path))
    top = layout.top_cell()
    bridge = db.Region(top.begin_shapes_rec(kit.layer(layout, "Metal2"))).merged()
    vias = db.Region(top.begin_shapes_rec(kit.layer(layout, "Via1")))
    low = db.Region(top.begin_shapes_rec(kit.layer(layout, "Metal1"))).bbox().bottom
    crossing = [polygon for polygon in bridge.each() if polygon.bbox().bottom == low]
    assert len(crossing) == 1
    ends = vias.interacting(db.Region(crossing[0]))
    assert ends.count() == 4
    assert len({box.bottom for box in (shape.bbox() for shape in ends.each())}) == 2
