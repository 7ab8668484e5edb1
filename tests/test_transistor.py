import klayout.db as db
import pytest

from katrf import kit
from katrf.straps import SizingError
from katrf.transistor import Transistor, TransistorError


def drawn(**options):
    layout = kit.new_layout()
    device = Transistor(**options)
    cell = device.draw(layout, "transistor")
    return layout, cell, device


def region(layout, cell, name):
    return db.Region(cell.begin_shapes_rec(kit.layer(layout, name))).merged()


def box(values):
    return db.Box(*(kit.to_nm(value) for value in values))


# refused before drawing

@pytest.mark.parametrize("options, words", [
    ({"kind": "nokit"}, "kind 'nokit' is neither nmos nor pmos"),
    ({"fingers": 0}, "fingers 0 must be a whole number"),
    ({"width": 2.0, "fingers": 2.0}, "fingers 2.0 must be a whole number"),
    ({"fingers": True}, "fingers True must be a whole number"),
    ({"width": 0.29}, "width 0.29 um over 1 fingers: finger width 0.29 um is under the 0.3 um minimum"),
    ({"width": 216.0, "fingers": 22}, "width 216.0 um over 22 fingers: finger width 9.818181818 um is off the"),
    ({"width": -1.0}, "width -1.0 is not a positive width"),
    ({"length": 0.44}, "length 0.44 um is under the kit's 0.45 um for nmosHV"),
    ({"kind": "pmos", "length": 0.395}, "length 0.395 um is under the kit's 0.4 um for pmosHV"),
    ({"length": 0.452}, "length 0.452 um is off the 5 nm grid"),
    ({"names": ("d", "g")}, "names ('d', 'g') must be three nets"),
    ({"names": ("d", "", "s")}, "names ('d', '', 's') must be three nets"),
    ({"names": ("d", "g", "d")}, "names ('d', 'g', 'd') give the drain and the source the same net"),
    ({"current": 0}, "current 0 is not a positive RMS current"),
    ({"current": float("nan")}, "current nan is not a positive RMS current"),
    ({"current": True}, "current True is not a positive RMS current"),
])
def test_refused(options, words):
    with pytest.raises(TransistorError, match=words.replace("(", r"\(").replace(")", r"\)")):
        Transistor(**options)


def test_limits_that_pass():
    assert Transistor(width=0.3, current=0.1).finger_width == 0.3
    assert Transistor(length=0.45).length == 0.45
    assert Transistor(kind="pmos").length == 0.4


def test_current_past_the_strip_room():
    # a 0.83 um pitch less 0.21 um of space leaves 0.62 um, and 0.7 mA needs 0.7 um of Metal1
    with pytest.raises(SizingError, match="0.7 mA RMS needs 0.7 um of Metal1"):
        Transistor(current=0.7)


def test_current_past_the_contacts():
    with pytest.raises(SizingError, match="needs 2 cuts of Cont"):
        Transistor(kind="pmos", width=0.5, length=10.0, current=0.5)


# drawing

@pytest.mark.parametrize("kind", ["nmos", "pmos"])
def test_pins_on_metal(kind):
    layout, cell, device = drawn(kind=kind, width=4.0, fingers=2, names=("out", "in", "rail"))
    texts = {}
    for shape in cell.shapes(kit.layer(layout, "Metal2", kit.TEXT_DATATYPE)).each():
        texts[shape.text.string] = shape.text.position()
    assert set(texts) == {"out", "in", "rail"}
    pins = region(layout, cell, "Metal2").merged()
    for role, net in zip(("drain", "gate", "source"), ("out", "in", "rail")):
        assert device.geometry["layers"][role] == "Metal2"
        assert box(device.geometry[role]).contains(texts[net])
        assert not pins.interacting(db.Region(box(device.geometry[role]))).is_empty()
    outline = box(device.geometry["outline"])
    assert outline == cell.bbox()


@pytest.mark.parametrize("names, joined", [(("d", "d", "s"), True), (("d", "g", "s"), False)])
def test_diode_joins_gate_and_drain(names, joined):
    layout, cell, device = drawn(width=10.0, fingers=2, names=names)
    drain = region(layout, cell, "Metal2").interacting(db.Region(box(device.geometry["drain"])))
    gate = region(layout, cell, "Metal1").interacting(db.Region(box(device.geometry["gate"])))
    joints = region(layout, cell, "Via1") & drain & gate
    assert joints.is_empty() is not joined


@pytest.mark.parametrize("kind", ["nmos", "pmos"])
def test_well(kind):
    layout, cell, _ = drawn(kind=kind, width=4.0, fingers=2)
    well = db.Region(cell.shapes(kit.layer(layout, "NWell")))
    activ = region(layout, cell, "Activ")
    if kind == "pmos":
        assert (activ - well).is_empty()
    else:
        assert region(layout, cell, "NWell").is_empty()


@pytest.mark.parametrize("kind, width, fingers, length", [("nmos", 1.0, 1, None), ("pmos", 250.0, 25, 1.0)])
def test_finger_counts(kind, width, fingers, length):
    layout, cell, device = drawn(kind=kind, width=width, fingers=fingers, length=length)
    [pcell] = [child for child in layout.each_cell() if child.is_pcell_variant()]
    assert int(pcell.pcell_parameters_by_name()["ng"]) == fingers

    # one drain strip for every two fingers rises over the gate row, beside the gate pad
    _, y0, x1, y1 = device.geometry["gate"]
    band = db.Region(db.Box(kit.to_nm(x1), kit.to_nm(y0), cell.bbox().right, kit.to_nm(y1)))
    assert (region(layout, cell, "Metal2") & band).count() == (fingers + 1) // 2
    assert device.report()["finger_width_um"] == pytest.approx(width / fingers)
