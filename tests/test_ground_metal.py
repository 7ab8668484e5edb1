import klayout.db as db
import pytest

from katrf import kit
from katrf.draw import Canvas, nm
from katrf.measure import ground, ground_metal

# the typical corner of the kit's Magic rules, ohm a square and ohm a cut
SHEET = {"Metal1": 0.110, "Metal2": 0.088, "TopMetal1": 0.018, "TopMetal2": 0.011}
CUT = {"Via1": 9.0, "TopVia2": 1.1}


def new():
    layout = db.Layout()
    layout.dbu = 0.001
    top = layout.create_cell("blk")
    return layout, Canvas(layout, top)


def bare_pin(canvas, layer, name, x0, y0, x1, y1):
    """A pin box and its label with no metal drawn under them."""
    canvas.cell.shapes(kit.layer(canvas.layout, layer, kit.PIN_DATATYPE)).insert(
        db.Box(nm(x0), nm(y0), nm(x1), nm(y1)))
    canvas.cell.shapes(kit.layer(canvas.layout, layer, kit.TEXT_DATATYPE)).insert(
        db.Text(name, db.Trans(db.Vector(nm((x0 + x1) / 2), nm((y0 + y1) / 2)))))


def strap(layer="Metal1", width=1.0, length=50.0, reverse=False):
    """A straight strap along x with a square vss pin at each end."""
    layout, canvas = new()
    canvas.box(layer, 0, 0, length, width)
    pins = [(0, 0, width, width), (length - width, 0, length, width)]
    for box in pins[::-1] if reverse else pins:
        canvas.pin(layer, "vss", *box)
    return layout


def stepped(lower, upper, cut, width):
    """A lower strap from x = 0 to 20 and an upper one from 18 to 40, joined by 2 x 2 cuts about (19, width / 2)."""
    layout, canvas = new()
    canvas.box(lower, 0, 0, 20, width)
    canvas.box(upper, 18, 0, 40, width)
    canvas.pin(lower, "vss", 0, 0, width, width)
    canvas.pin(upper, "vss", 40 - width, 0, 40, width)
    size, space, _, _ = kit.cut_rules(cut, array=True)
    pitch = size + space
    for x in (19 - pitch / 2, 19 + pitch / 2):
        for y in (width / 2 - pitch / 2, width / 2 + pitch / 2):
            canvas.box(cut, x - size / 2, y - size / 2, x + size / 2, y + size / 2)
    return layout


def write(tmp_path, layout):
    path = tmp_path / "blk.gds"
    layout.write(str(path))
    return path


def measure(tmp_path, layout, points=()):
    return ground_metal.measure(write(tmp_path, layout), "vss", [ground.parse_point(text) for text in points])


def refusal(capsys, *argv):
    assert ground_metal.main([str(word) for word in argv]) == 2
    captured = capsys.readouterr()
    assert captured.out == ""
    errors = captured.err.splitlines()
    assert len(errors) == 1 and errors[0].startswith("ground: ")
    return errors[0]


# against the hand figure

@pytest.mark.parametrize("layer, width, length", [("Metal1", 1.0, 50.0), ("TopMetal2", 4.0, 200.0)])
def test_strap_reads_sheet_times_squares(tmp_path, layer, width, length):
    # pin centre to pin centre, 49 squares
    result = measure(tmp_path, strap(layer, width, length))
    assert result.pairs[0][2] == pytest.approx(SHEET[layer] * (length - width) / width, rel=0.01)


@pytest.mark.parametrize("lower, upper, cut, width", [("Metal1", "Metal2", "Via1", 1.0),
                                                      ("TopMetal1", "TopMetal2", "TopVia2", 4.0)])
def test_via_array_adds_its_cuts_in_parallel(tmp_path, lower, upper, cut, width):
    # lower strap from the pin centre to the array centre, four cuts, upper strap on to its pin centre
    hand = SHEET[lower] * (19 - width / 2) / width + CUT[cut] / 4 + SHEET[upper] * (40 - width / 2 - 19) / width
    result = measure(tmp_path, stepped(lower, upper, cut, width))
    assert result.pairs[0][2] == pytest.approx(hand, rel=0.01)


def test_reads_the_default_style_of_the_kit():
    rules = ground_metal.read_rules(ground_metal.default_tech())
    assert rules == pytest.approx({"Metal1": 0.110, "Metal2": 0.088, "Metal3": 0.088, "Metal4": 0.088,
                                   "Metal5": 0.088, "TopMetal1": 0.018, "TopMetal2": 0.011, "Via1": 9.0,
                                   "Via2": 9.0, "Via3": 9.0, "Via4": 9.0, "TopVia1": 2.2, "TopVia2": 1.1})


# points

@pytest.mark.parametrize("x, expected", [(10, "Metal1 (0.5, 0.5)"), (20, "Metal1 (29.5, 0.5)")])
@pytest.mark.parametrize("reverse", [False, True])
def test_point_takes_the_nearer_pin(tmp_path, x, expected, reverse):
    result = measure(tmp_path, strap(length=30.0, reverse=reverse), [f"tap=Metal1:{x - 0.5},0,{x + 0.5},1"])
    assert result.points == [("tap", expected, pytest.approx(SHEET["Metal1"] * 9.5, rel=0.01))]


@pytest.mark.parametrize("scale, code", [(0.999, 1), (1.001, 0)])
def test_max_point(tmp_path, capsys, scale, code):
    path = write(tmp_path, strap(length=30.0))
    measured = ground_metal.measure(path, "vss", [ground.parse_point("tap=Metal1:9.5,0,10.5,1")]).points[0][2]
    status = ground_metal.main(["--gds", str(path), "--net", "vss", "--point", "tap=Metal1:9.5,0,10.5,1",
                                "--max-point", f"{measured * scale:.9g}"])
    assert status == code
    assert len(capsys.readouterr().err.splitlines()) == code


# refusals

def test_refuses_a_net_in_two_pieces(tmp_path, capsys):
    layout, canvas = new()
    for x in (0, 20):
        canvas.box("Metal1", x, 0, x + 10, 1)
        canvas.pin("Metal1", "vss", x, 0, x + 1, 1)
    assert "net vss is in 2 pieces of metal" in refusal(capsys, "--gds", write(tmp_path, layout), "--net", "vss")


def test_refuses_pins_joined_through_poly_alone(tmp_path, capsys):
    layout, canvas = new()
    for x in (0, 12):
        canvas.box("Metal1", x, 0, x + 10, 1)
        canvas.pin("Metal1", "vss", x, 0, x + 1, 1)
    canvas.box("GatPoly", 9, 0.2, 13, 0.8)
    for x in (9.42, 12.42):
        canvas.box("Cont", x, 0.42, x + 0.16, 0.58)
    message = refusal(capsys, "--gds", write(tmp_path, layout), "--net", "vss")
    assert "no resistive path in vss between Metal1 (0.5, 0.5) and Metal1 (12.5, 0.5)" in message


def test_refuses_a_pin_on_no_metal(tmp_path, capsys):
    layout = strap(length=30.0)
    bare_pin(Canvas(layout, layout.top_cell()), "Metal3", "vss", 10, 3, 11, 4)
    message = refusal(capsys, "--gds", write(tmp_path, layout), "--net", "vss")
    assert "pin Metal3 (10.5, 3.5) at (10, 3) to (11, 4) lies on no Metal3" in message


def test_refuses_a_cut_off_the_kit_size(tmp_path, capsys):
    layout = stepped("Metal1", "Metal2", "Via1", 1.0)
    Canvas(layout, layout.top_cell()).box("Via1", 18.2, 0.3, 18.6, 0.7)
    assert "1 Via1 cuts of vss are not 0.19 um squares" in refusal(capsys, "--gds", write(tmp_path, layout),
                                                                   "--net", "vss")


@pytest.mark.parametrize("point, words", [("tap=9.5,0,10.5,1", "names no layer"),
                                          ("tap=Via1:9.5,0,10.5,1", "not a metal"),
                                          ("tap=Metal1:9.5,5,10.5,6", "lies on no Metal1"),
                                          ("tap=Metal2:9.5,0,10.5,1", "lies on Metal2 that metal and vias do not "
                                                                      "join to vss")])
def test_refuses_a_point_off_the_net(tmp_path, capsys, point, words):
    layout = strap(length=30.0)
    canvas = Canvas(layout, layout.top_cell())
    canvas.box("Metal2", 5, 0, 15, 1)
    canvas.pin("Metal2", "sig", 5, 0, 6, 1)
    path = write(tmp_path, layout)
    assert words in refusal(capsys, "--gds", path, "--net", "vss", "--point", point)


# the tech file

def tech_copy(tmp_path, change):
    path = tmp_path / "extract.tech"
    path.write_text(change(ground_metal.default_tech().read_text()))
    return path


@pytest.mark.parametrize("change, words", [
    (lambda text: text.replace(" contact via6           1100\n", ""), "gives no resistance for via6"),
    (lambda text: text.replace("resist (allm1)/metal1           110", "resist (allm1)/metal1 1l0"), "not a number"),
    (lambda text: text.replace(" contact via3           9000\n", " contact via3 0\n", 1), "not a resistance"),
    (lambda text: text.replace("extract\n", "drc\n", 1), "no style in an extract section"),
])
def test_refuses_a_garbled_tech_file(tmp_path, capsys, change, words):
    tech = tech_copy(tmp_path, change)
    path = write(tmp_path, strap())
    assert words in refusal(capsys, "--gds", path, "--net", "vss", "--tech", tech)


def test_refuses_a_missing_or_binary_tech_file(tmp_path, capsys):
    path = write(tmp_path, strap())
    assert "no such tech file" in refusal(capsys, "--gds", path, "--net", "vss", "--tech", tmp_path / "none.tech")
    binary = tmp_path / "binary.tech"
    binary.write_bytes(b"\xff\xfe\x00garbled\x80")
    assert "not a text file" in refusal(capsys, "--gds", path, "--net", "vss", "--tech", binary)
