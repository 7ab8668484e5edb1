import klayout.db as db
import pytest

from katrf import kit
from katrf.draw import Canvas
from katrf.route import RouteError, moved, pin, pins, place, stack, wire


def canvas(name="top"):
    layout = kit.new_layout()
    return Canvas(layout, layout.create_cell(name))


def shapes(target, name):
    return [shape.bbox() for shape in target.cell.shapes(kit.layer(target.layout, name)).each()]


# stack

def test_stack_from_metal2_to_topmetal1():
    target = canvas()
    drawn = stack(target, (0.0, 0.0, 2.0, 2.0), "Metal2", "TopMetal1")
    outline = db.Box(0, 0, 2000, 2000)
    for metal in ("Metal2", "Metal3", "Metal4", "Metal5", "TopMetal1"):
        assert shapes(target, metal) == [outline]
    assert not shapes(target, "Metal1") and not shapes(target, "Via1")
    count = 0
    for via in ("Via2", "Via3", "Via4", "TopVia1"):
        size, _, enclosure, _ = kit.cut_rules(via, array=True)
        cuts = shapes(target, via)
        assert cuts
        inside = outline.enlarged(-kit.to_nm(enclosure), -kit.to_nm(enclosure))
        for cut in cuts:
            assert cut.width() == cut.height() == kit.to_nm(size)
            assert inside.contains(cut.p1) and inside.contains(cut.p2)
        count += len(cuts)
    assert drawn == count


@pytest.mark.parametrize("box, lowest, highest, words", [
    ((0.0, 0.0, 0.2, 0.2), "Metal1", "Metal2", "a Via1 does not fit"),
    ((0.0, 0.0, 2.0, 2.0), "Metal3", "Metal1", "Metal3 lies above Metal1"),
    ((0.0, 0.0, 2.0, 2.0), "Metal1", "Metal9", "no metal Metal9"),
])
def test_stack_refused(box, lowest, highest, words):
    with pytest.raises(RouteError, match=words):
        stack(canvas(), box, lowest, highest)


# wire

def test_wire_turns_a_corner():
    target = canvas()
    wire(target, "Metal3", [(0.0, 0.0), (5.0, 0.0), (5.0, 3.0)], 0.4)
    first, second = shapes(target, "Metal3")
    assert first == db.Box(-200, -200, 5200, 200)
    assert second == db.Box(4800, -200, 5200, 3200)
    assert first.overlaps(second)


def test_wire_refuses_a_diagonal():
    with pytest.raises(RouteError, match="neither horizontal nor vertical"):
        wire(canvas(), "Metal3", [(0.0, 0.0), (1.0, 1.0)], 0.4)


# place

@pytest.mark.parametrize("options, centre", [
    ({}, (11.0, 22.0)),
    ({"mirror_x": True}, (9.0, 22.0)),
    ({"mirror_y": True}, (11.0, 18.0)),
    ({"turn": True}, (8.0, 21.0)),
    ({"mirror_x": True, "mirror_y": True}, (9.0, 18.0)),
])
def test_place(options, centre):
    target = canvas()
    child = Canvas(target.layout, target.layout.create_cell("child"))
    child.pin("Metal2", "p", 0.9, 1.9, 1.1, 2.1)
    trans = place(target, child.cell, 10.0, 20.0, **options)
    expected = (centre[0] - 0.1, centre[1] - 0.1, centre[0] + 0.1, centre[1] + 0.1)
    assert pins(target.layout, child.cell, trans) == {"p": [("Metal2", expected)]}
    drawn = db.Region(target.cell.begin_shapes_rec(kit.layer(target.layout, "Metal2"))).bbox()
    assert drawn == db.Box(*(kit.to_nm(value) for value in expected))


# pins and pin

def two_pins():
    target = canvas("cell")
    target.pin("Metal2", "a", 0.0, 0.0, 1.0, 1.0)
    target.pin("Metal3", "a", 2.0, 0.0, 3.0, 1.0)
    return target


def test_pins_on_two_layers():
    target = two_pins()
    assert pins(target.layout, target.cell) == {
        "a": [("Metal2", (0.0, 0.0, 1.0, 1.0)), ("Metal3", (2.0, 0.0, 3.0, 1.0))]}


def test_pin_by_layer():
    target = two_pins()
    with pytest.raises(RouteError, match="has 2 pins of a"):
        pin(target.layout, target.cell, "a")
    assert pin(target.layout, target.cell, "a", "Metal3") == (2.0, 0.0, 3.0, 1.0)
    with pytest.raises(RouteError, match="has 0 pins of b"):
        pin(target.layout, target.cell, "b")


def test_label_outside_pins_not_reported():
    target = two_pins()
    label = db.Text("b", db.Trans(db.Vector(5000, 5000)))
    target.cell.shapes(kit.layer(target.layout, "Metal2", kit.TEXT_DATATYPE)).insert(label)
    assert set(pins(target.layout, target.cell)) == {"a"}


# moved

def test_moved():
    box = (0.1, 0.2, 1.3, 0.7)
    assert moved(box, db.DCplxTrans(1.0, 0.0, False, 10.00004, -2.0)) == (10.1, -1.8, 11.3, -1.3)
    assert moved(box, db.DCplxTrans(db.DTrans.M90)) == (-1.3, 0.2, -0.1, 0.7)
    assert moved(box, db.DCplxTrans(db.DTrans(db.DTrans.M0, db.DVector(0.0, 1.0)))) == (0.1, 0.3, 1.3, 0.8)


def test_place_refuses_a_turn_with_a_mirror():
    layout = kit.new_layout()
    parent, child = layout.create_cell("parent"), layout.create_cell("child")
    with pytest.raises(RouteError, match="quarter turn"):
        place(Canvas(layout, parent), child, turn=True, mirror_x=True)
