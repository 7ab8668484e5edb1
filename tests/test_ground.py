import klayout.db as db
import pytest

from katrf import kit
from katrf.measure import ground

PIN_A = ("Metal1", (-1, -1, 1, 1))
PIN_B = ("TopMetal1", (29, -2, 31, 2))

# Magic's units are 5 nm here (scale 1000 1 0.5), so 6000 is 30 um
LADDER = {
    "nodes": {"label0x": (0, 0), "label0x.n1": (2000, 0), "label0x.n2": (4000, 0),
              "label0x.n3": (6000, -400), "label0x.n4": (6000, 100), "label1x": (2000, 0), "label1x.n0": (2000, 0)},
    "resistors": [("label0x", "label0x.n1", 1.0), ("label0x.n1", "label0x.n2", 2.0), ("label0x.n1", "label0x.n2", 3.0),
                  ("label0x.n2", "label0x.n3", 0.5), ("label0x.n2", "label0x.n4", 0.5), ("label1x", "label1x.n0", 5.0)],
}


def write_resext(path, nodes, resistors, scale="1000 1 0.5", extra=()):
    lines = [f"scale {scale}", 'killnode "label0x#"']
    lines += [f'rnode "{name}" 0 1.5 {x:g} {y:g} 0' for name, (x, y) in nodes.items()]
    lines += [f'resist "{a}" "{b}" {ohms:g}' for a, b, ohms in resistors]
    lines += ['device msubckt sg13_hv_nmos 10 10 11 11  "label0x.n3" "label1x.n0" 180 0 "label0x.n4" 1000 0']
    path.write_text("\n".join(lines + list(extra)) + "\n")
    return path


def write_netlist(path, nodes, extra=()):
    vss = [name for name in nodes if name.startswith("label0x.")]
    lines = ["* blk, extracted by Magic", ".subckt blk sig", "+ vss"]
    lines += [f"Rw{number} vss vss__{name.replace('.', '')} 1m" for number, name in enumerate(vss)]
    lines += ["Rw9 sig sig__label1xn0 5", "X0 sig__label1xn0 sig vss vss sg13_hv_nmos w=1u l=0.45u",
              "Cw0 sig vss 1.5f", *extra, ".ends blk"]
    path.write_text("\n".join(lines) + "\n")
    return path


def write_gds(path, pins):
    layout = db.Layout()
    layout.dbu = 0.001
    top = layout.create_cell("blk")
    for layer, (x0, y0, x1, y1) in pins:
        number, _ = kit.LAYERS[layer]
        top.shapes(layout.layer(number, kit.PIN_DATATYPE)).insert(db.DBox(x0, y0, x1, y1))
        top.shapes(layout.layer(number, kit.TEXT_DATATYPE)).insert(db.DText("vss", (x0 + x1) / 2, (y0 + y1) / 2))
    layout.write(str(path))
    return path


def inputs(folder, network=LADDER, pins=(PIN_A, PIN_B), **options):
    return {"netlist": write_netlist(folder / "blk.spice", network["nodes"]),
            "resext": write_resext(folder / "flat.res.ext", network["nodes"], network["resistors"], **options),
            "gds": write_gds(folder / "blk.gds", pins)}


def run(paths, *more, net="vss"):
    return ground.main(["--netlist", str(paths["netlist"]), "--resext", str(paths["resext"]),
                        "--gds", str(paths["gds"]), "--net", net, *more])


def chain(near, far):
    # pin A at x = 0, the point at 10 um, pin B at 30 um
    return {"nodes": {"label0x": (0, 0), "label0x.n1": (2000, 0), "label0x.n2": (6000, 0)},
            "resistors": [("label0x", "label0x.n1", near), ("label0x.n1", "label0x.n2", far)]}


# series and parallel

def test_ladder_to_the_digit(tmp_path, capsys):
    # 1 + 2 || 3 + 0.5 || 0.5 = 2.45 ohm, the last two joined by pin B
    assert run(inputs(tmp_path)) == 0
    rows = [line.split() for line in capsys.readouterr().out.splitlines()]
    assert ["Metal1", "(0,", "0)", "TopMetal1", "(30,", "0)", "2.45"] in rows


def test_scale_sets_units(tmp_path):
    # 10 nm and milliohms
    nodes = {name: (x / 2, y / 2) for name, (x, y) in LADDER["nodes"].items()}
    resistors = [(a, b, ohms * 1000) for a, b, ohms in LADDER["resistors"]]
    paths = inputs(tmp_path, {"nodes": nodes, "resistors": resistors}, scale="1 1 1")
    result = ground.measure(paths["netlist"], paths["resext"], paths["gds"], "vss")
    assert result.pairs[0][2] == pytest.approx(2.45, rel=1e-12)


@pytest.mark.parametrize("y, ohms", [(-400, 2.45), (-401, 2.7)])
def test_node_on_the_box_edge_belongs(tmp_path, y, ohms):
    nodes = dict(LADDER["nodes"], **{"label0x.n3": (6000, y)})
    paths = inputs(tmp_path, {"nodes": nodes, "resistors": LADDER["resistors"]})
    result = ground.measure(paths["netlist"], paths["resext"], paths["gds"], "vss")
    assert result.pairs[0][2] == pytest.approx(ohms, rel=1e-12)


# points

@pytest.mark.parametrize("near, far, expected", [(1.0, 2.0, "Metal2 (0, 0)"), (2.0, 1.0, "Metal2 (30, 0)")])
@pytest.mark.parametrize("order", [1, -1])
def test_point_takes_the_nearer_pin(tmp_path, near, far, expected, order):
    pins = [("Metal2", (-1, -1, 1, 1)), ("Metal2", (29, -1, 31, 1))][::order]
    paths = inputs(tmp_path, chain(near, far), pins)
    result = ground.measure(paths["netlist"], paths["resext"], paths["gds"], "vss",
                            [ground.parse_point("tap=9,-1,11,1")])
    assert result.points == [("tap", expected, pytest.approx(1.0, rel=1e-12))]


@pytest.mark.parametrize("limit, code", [("0.999", 1), ("1.001", 0)])
def test_max_point(tmp_path, capsys, limit, code):
    assert run(inputs(tmp_path, chain(1.0, 2.0)), "--point", "tap=9,-1,11,1", "--max-point", limit) == code
    errors = capsys.readouterr().err.splitlines()
    assert len(errors) == code


# refusals

def refusal(tmp_path, capsys, change=None, *more, net="vss", pins=(PIN_A, PIN_B), network=LADDER):
    paths = inputs(tmp_path, network, pins)
    if change:
        change(paths)
    assert run(paths, *more, net=net) == 2
    captured = capsys.readouterr()
    assert captured.out == ""
    errors = captured.err.splitlines()
    assert len(errors) == 1 and errors[0].startswith("ground: ")
    return errors[0]


def append(key, text):
    return lambda paths: paths[key].write_text(paths[key].read_text() + text + "\n")


@pytest.mark.parametrize("key", ["netlist", "resext", "gds"])
def test_refuses_a_missing_file(tmp_path, capsys, key):
    assert "no such" in refusal(tmp_path, capsys, lambda paths: paths[key].unlink())


@pytest.mark.parametrize("key, text, words", [
    ("resext", 'resist "label0x" "label0x.n1" one', "unparsed line"),
    ("resext", 'resist "label0x" "label0x.n1', "unparsed line"),
    ("resext", "fet nmos 1 2 3", "unparsed line"),
    ("resext", 'resist "label0x" "label0x.n9" 1', "no rnode line"),
    ("resext", 'resist "label0x" "label0x.n1" 0', "resistor label0x to label0x.n1"),
    ("netlist", "K1 L1 L2 0.5", "unparsed line"),
    ("netlist", ".include other.spice", "unparsed line"),
    ("netlist", "Rw8 vss vss__label0xn7 1m", "same extraction"),
])
def test_refuses_a_garbled_line(tmp_path, capsys, key, text, words):
    assert words in refusal(tmp_path, capsys, append(key, text))


@pytest.mark.parametrize("key", ["netlist", "resext", "gds"])
def test_refuses_a_garbled_file(tmp_path, capsys, key):
    assert str(tmp_path) in refusal(tmp_path, capsys, lambda paths: paths[key].write_bytes(b"\xff\xfe\x00garbled\x80"))


def test_refuses_a_resext_without_scale(tmp_path, capsys):
    def drop(paths):
        paths["resext"].write_text("".join(paths["resext"].read_text().splitlines(True)[1:]))
    assert "before the scale line" in refusal(tmp_path, capsys, drop)


def test_refuses_a_net_not_in_the_netlist(tmp_path, capsys):
    assert "no net vdd" in refusal(tmp_path, capsys, net="vdd")


def test_refuses_a_pin_without_node(tmp_path, capsys):
    message = refusal(tmp_path, capsys, pins=(PIN_A, PIN_B, ("Metal3", (99, 99, 101, 101))))
    assert "pin Metal3 (100, 100)" in message and "holds no node" in message


def test_refuses_a_point_without_node(tmp_path, capsys):
    assert "point far" in refusal(tmp_path, capsys, None, "--point", "far=90,90,91,91")


@pytest.mark.parametrize("text", ["tap", "tap=1,2,3", "tap=1,1,0,2", "tap=a,b,c,d"])
def test_refuses_a_garbled_point(tmp_path, capsys, text):
    assert "point" in refusal(tmp_path, capsys, None, "--point", text)


def test_refuses_a_point_on_a_layer(tmp_path, capsys):
    assert "names a layer" in refusal(tmp_path, capsys, None, "--point", "tap=Metal1:9,-1,11,1")


def test_refuses_a_garbled_limit(tmp_path, capsys):
    assert "--max-point" in refusal(tmp_path, capsys, None, "--max-point", "abc")


def test_refuses_pins_without_a_path(tmp_path, capsys):
    cut = {"nodes": LADDER["nodes"], "resistors": [item for item in LADDER["resistors"] if item[2] not in (2.0, 3.0)]}
    message = refusal(tmp_path, capsys, network=cut)
    assert "no resistive path in vss between Metal1 (0, 0) and TopMetal1 (30, 0)" in message


def test_refuses_a_single_pin(tmp_path, capsys):
    assert "1 pin," in refusal(tmp_path, capsys, pins=(PIN_A,))
