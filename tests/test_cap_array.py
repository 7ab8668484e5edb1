import os
import re
import shutil
import subprocess
import time
from pathlib import Path

import klayout.db as db
import pytest

from katrf import kit
from katrf.build import build
from katrf.cap_array import CapArray, CapArrayError
from katrf.straps import SizingError

ROOT = Path(__file__).resolve().parents[1]
CASE = ROOT / "tests" / "cases" / "cap_array"
BENCH = ROOT / "benches" / "cap_array.sp"
NAMES = ("pa", "na", "pb", "nb")
PLATE_LAYERS = ("MIM", "Vmim", "Metal5", "TopVia1", "TopMetal1")


@pytest.fixture(scope="module")
def built(tmp_path_factory):
    start = time.monotonic()
    path, device = build(CASE / "layout.toml", tmp_path_factory.mktemp("gds"))
    seconds = time.monotonic() - start
    layout = db.Layout()
    layout.read(str(path))
    top = layout.top_cell()
    top.flatten(True)
    return layout, top, device, seconds


def region(layout, cell, name, datatype=None):
    return db.Region(cell.begin_shapes_rec(kit.layer(layout, name, datatype)))


def labels(layout, cell):
    found = {}
    for name in ("TopMetal1", "Metal5"):
        for shape in cell.shapes(kit.layer(layout, name, kit.TEXT_DATATYPE)).each():
            found[shape.text_string] = (name, shape.text.trans.disp)
    return found


# refused before drawing

@pytest.mark.parametrize("options, words", [
    ({"w": 1.135, "l": 10.0}, ["width 1.135", "Mim_a"]),
    ({"w": 10.0, "l": 1.135}, ["length 1.135", "Mim_a"]),
    ({"w": 1.14, "l": 1.14}, ["area 1.2996", "Mim_f"]),
    ({"w": 75.0, "l": 75.005}, ["area 5625.38", "Mim_g"]),
    ({"w": 10.002}, ["10.002", "grid"]),
    ({"l": float("nan")}, ["nan", "finite"]),
    ({"w": "10"}, ["'10'", "finite"]),
    ({"rows": 0}, ["row count 0"]),
    ({"rows": -1}, ["row count -1"]),
    ({"columns": 0}, ["column count 0"]),
    ({"columns": 1.5}, ["column count 1.5"]),
    ({"columns": True}, ["column count True"]),
    ({"gap": 1.635}, ["gap", "1.635"]),
    ({"names": ("pa", "na", "pb")}, ["names"]),
    ({"names": ("pa", "na", "pb", "pa")}, ["names"]),
    ({"names": ["pa", "na", "pb", "nb"]}, ["names"]),
])
def test_bad_parameters(options, words):
    layout = kit.new_layout()
    with pytest.raises(ValueError) as error:
        CapArray(**options).draw(layout)
    for word in words:
        assert word in str(error.value)
    assert layout.cells() == 0


@pytest.mark.parametrize("options", [{"rows": 0}, {"w": 10.001}, {"gap": 1.0}, {"w": 1.0},
                                     {"names": ("pa", "na", "pb")}])
def test_refused_as_a_cap_array_error(options):
    with pytest.raises(CapArrayError):
        CapArray(**options)


@pytest.mark.parametrize("options", [
    {"w": 1.14, "l": 1.15, "current": 4.0},
    {"w": 1.15, "l": 1.14, "current": 4.0},
    {"w": 75.0, "l": 75.0, "current": 1.0},
    {"w": 10.005},
    {"rows": 1, "columns": 1, "current": 5.0},
    {"gap": 1.64},
])
def test_parameters_at_limit(options):
    layout = kit.new_layout()
    top = CapArray(**options).draw(layout)
    assert not region(layout, top, "MIM").is_empty()


@pytest.mark.parametrize("current", [-1.0, float("inf"), "20"])
def test_bad_current(current):
    with pytest.raises(SizingError, match="net pa"):
        CapArray(current=current)


def test_bus_narrower_than_the_kit_allows():
    with pytest.raises(SizingError, match="pa.*TopMetal1.*only 1.63 um"):
        CapArray(current=0.0, max_bus_width=1.63)


# strap sizing

def test_top_bus_width():
    # TopMetal1 carries 15 mA/um and is at least 1.64 um wide, so 1.64 um carries 24.6 mA
    assert CapArray(current=24.6).plan["top_bus"] == pytest.approx(1.64)
    assert CapArray(current=24.61).plan["top_bus"] == pytest.approx(1.65)


def test_bottom_bus_metal5_alone():
    # Metal5 carries 2 mA/um, so 3 um of it alone carries 6 mA
    plan = CapArray(current=6.0, max_bus_width=3.0).plan
    assert plan["bottom_layers"] == ("Metal5",)
    assert plan["bottom_bus"] == pytest.approx(3.0)
    plan = CapArray(current=6.01, max_bus_width=3.0).plan
    assert plan["bottom_layers"] == ("Metal5", "TopMetal1")
    assert plan["bottom_bus"] == pytest.approx(1.64)


def test_bottom_bus_stack_limit():
    # stacked on TopMetal1, Metal5 takes 88 / (88 + 18) of the conductance, its inverse share
    # 106 / 18, so 3 um carries 6 x 106 / 18 = 35.33 mA
    plan = CapArray(current=35.33, max_bus_width=3.0).plan
    assert plan["bottom_bus"] == pytest.approx(3.0)
    with pytest.raises(SizingError, match="net na: 35.34 mA.*Metal5.*only 3 um"):
        CapArray(current=35.34, max_bus_width=3.0)


def test_bottom_plate_limit():
    # the Metal5 sheet of a half, 2 x 10 um units with 1.72 um between and 0.6 um around,
    # is 22.92 um wide and carries 45.84 mA into its bus
    array = CapArray(current=45.84, max_bus_width=6.0)
    assert array.plan["width"] == pytest.approx(22.92)
    with pytest.raises(SizingError, match="net na: 45.85 mA.*Metal5.*only 22.92 um"):
        CapArray(current=45.85, max_bus_width=6.0)


def test_strap_over_a_narrow_plate():
    # a 1.14 um plate is under TM1.a, so the strap over its column is widened about the plate's middle
    layout = kit.new_layout()
    top = CapArray(w=1.14, l=1.15, current=4.0).draw(layout)
    metal = region(layout, top, "TopMetal1").merged()
    assert metal.width_check(kit.to_nm(kit.rule("TM1_a"))).is_empty()


# net names

def test_shared_bottom_net():
    layout = kit.new_layout()
    top = CapArray(names=("outp", "ctm", "outn", "ctm")).draw(layout)
    pins = [(name, shape.text_string, shape.text.trans.disp) for name in ("TopMetal1", "Metal5")
            for shape in top.shapes(kit.layer(layout, name, kit.TEXT_DATATYPE)).each()]
    assert sorted((name, text) for name, text, _ in pins) == [
        ("Metal5", "ctm"), ("Metal5", "ctm"), ("TopMetal1", "outn"), ("TopMetal1", "outp")]
    assert len({point.x for name, _, point in pins if name == "Metal5"}) == 2
    for name, _, point in pins:
        mark = db.Region(db.Box(point.x - 1, point.y - 1, point.x + 1, point.y + 1))
        assert not region(layout, top, name, kit.PIN_DATATYPE).interacting(mark).is_empty()


@pytest.mark.parametrize("names", [
    ("out", "na", "out", "nb"), ("out", "ctm", "out", "ctm"), ("pa", "pa", "pb", "nb"), ("pa", "na", "na", "nb"),
    ("pa", "na", "pb", "pa"),
])
def test_repeated_names_refused(names):
    with pytest.raises(ValueError, match="all different except that the two bottom plates may share one"):
        CapArray(names=names)


def test_bus_vias_counted():
    array = CapArray(current=23.0)
    assert array.plan["bus_vias"] == 17
    assert CapArray(current=6.0, max_bus_width=3.0).plan["bus_vias"] == 0


# test cell

def test_cell_and_ports(built):
    layout, top, device, seconds = built
    assert seconds < 10
    assert top.name == "cap_array"
    found = labels(layout, top)
    assert set(found) == set(NAMES)
    layers = {"pa": "TopMetal1", "na": "Metal5", "pb": "TopMetal1", "nb": "Metal5"}
    for port, (metal, point) in found.items():
        assert metal == layers[port], port
        mark = db.Region(db.Box(point.x - 1, point.y - 1, point.x + 1, point.y + 1))
        assert not region(layout, top, metal).interacting(mark).is_empty(), port
        assert not region(layout, top, metal, kit.PIN_DATATYPE).interacting(mark).is_empty(), port


def test_drawn_units(built):
    layout, top, device, _ = built
    units = list(region(layout, top, "MIM").each())
    assert len(units) == 8
    assert {(unit.bbox().width(), unit.bbox().height()) for unit in units} == {(10000, 10000)}
    assert device.capacitance_ff() == pytest.approx(606.4)


def test_drawn_top_bus(built):
    layout, top, device, _ = built
    bus = device.geometry["top_bus"]
    box = top.bbox()
    above = db.Region(db.Box(box.left, kit.to_nm(bus[0]), box.right, box.top))
    heights = [polygon.bbox().height() for polygon in (region(layout, top, "TopMetal1").merged() & above).each()]
    assert heights == [1640, 1640]
    assert 15 * 1.64 >= device.current


def test_halves_mirrored(built):
    layout, top, device, _ = built
    centre = kit.to_nm(device.plan["width"] + device.gap / 2)
    box = top.bbox()
    left = db.Region(db.Box(box.left, box.bottom, centre, box.top))
    right = db.Region(db.Box(centre, box.bottom, box.right, box.top))
    mirror = db.Trans(db.Trans.M90, db.Vector(2 * centre, 0))
    line = db.Region(db.Box(centre - 1, box.bottom, centre + 1, box.top))
    compared = 0
    plates = {kit.layer(layout, name) for name in PLATE_LAYERS} | {
        kit.layer(layout, name, kit.PIN_DATATYPE) for name in ("TopMetal1", "Metal5")}
    for index in layout.layer_indexes():
        if layout.get_info(index).datatype == kit.TEXT_DATATYPE:
            continue
        shapes = db.Region(top.begin_shapes_rec(index))
        if shapes.is_empty():
            continue

        # the substrate ring runs round both halves, so only the plate layers are split at the centre
        assert (shapes.transformed(mirror) ^ shapes).is_empty(), layout.get_info(index)
        if index not in plates:
            continue
        assert shapes.interacting(line).is_empty(), layout.get_info(index)
        half_a, half_b = shapes & left, shapes & right
        assert not half_a.is_empty(), layout.get_info(index)
        assert (half_a.transformed(mirror) ^ half_b).is_empty(), layout.get_info(index)
        compared += 1
    assert compared == 7

    found = labels(layout, top)
    for name_a, name_b in (("pa", "pb"), ("na", "nb")):
        metal_a, point_a = found[name_a]
        metal_b, point_b = found[name_b]
        assert metal_a == metal_b
        assert (point_b.x, point_b.y) == (2 * centre - point_a.x, point_a.y)


def test_plates_reach_terminals(built):
    layout, top, _, _ = built
    l2n = db.LayoutToNetlist(db.RecursiveShapeIterator(layout, top, []))
    layers = {name: l2n.make_polygon_layer(kit.layer(layout, name), name) for name in PLATE_LAYERS}
    for name in ("TopMetal1", "Metal5"):
        text = l2n.make_text_layer(kit.layer(layout, name, kit.TEXT_DATATYPE), f"{name}_text")
        l2n.connect(layers[name])
        l2n.connect(layers[name], text)
    l2n.connect(layers["MIM"])
    l2n.connect(layers["MIM"], layers["Vmim"])
    l2n.connect(layers["Vmim"], layers["TopMetal1"])
    l2n.connect(layers["TopMetal1"], layers["TopVia1"])
    l2n.connect(layers["TopVia1"], layers["Metal5"])
    l2n.extract_netlist()

    centre = top.dbbox().center().x
    plates = {}
    for unit in region(layout, top, "MIM").each():
        middle = unit.bbox().center().to_dtype(layout.dbu)
        plates[(middle.x, middle.y)] = (l2n.probe_net(layers["MIM"], middle).expanded_name(),
                                        l2n.probe_net(layers["Metal5"], middle).expanded_name())
    assert len(plates) == 8
    for (x, _), nets in plates.items():
        assert nets == (NAMES[:2] if x < centre else NAMES[2:]), (x, nets)


# bench on the schematic

def kit_models():
    return kit.kit_root() / "libs.tech" / "ngspice" / "models"


def coefficients():
    """Area and perimeter terms of cap_cmim at cap_typ, read from the kit's model files."""
    models = kit_models()
    corner = (models / "cornerCAP.lib").read_text()
    typical = re.search(r"^\.LIB cap_typ\n(.*?)^\.ENDL", corner, re.M | re.S).group(1)
    area = float(re.search(r"cap_carea\s*=\s*([0-9.Ee+-]+)", typical).group(1))
    model = re.search(r"^\.model cmim_core C \((.*)\)", (models / "capacitors_mod.lib").read_text(), re.M).group(1)
    perimeter = float(re.search(r"CJSW=([0-9.Ee+-]+)", model).group(1))
    return area, perimeter


def run_bench(folder, schematic):
    assert shutil.which("ngspice"), "ngspice is not on PATH"
    title, _, body = BENCH.read_text().partition("\n")
    deck = folder / "bench.sp"
    deck.write_text(f"{title}\n.lib {kit_models() / 'cornerCAP.lib'} cap_typ\n{schematic}\n{body}")
    result = subprocess.run(["ngspice", "-b", str(deck)], cwd=folder, capture_output=True, text=True,
                            timeout=120, env=dict(os.environ, OMP_NUM_THREADS="1"))
    figures = {name: float(number) for name, number in
               re.findall(r"^(\w+) = ([-+0-9.eE]+)\s*$", result.stdout, re.M)}
    return result, figures


def halves(size_a, size_b):
    lines = ["* unequal halves", ".subckt cap_array pa na pb nb vss"]
    for index in range(8):
        w, l = size_a if index < 4 else size_b
        nodes = "pa na" if index < 4 else "pb nb"
        lines.append(f"XC{index + 1} {nodes} cap_cmim w={w}u l={l}u")
    return "\n".join(lines + [".ends cap_array"])


def test_bench_against_hand(tmp_path):
    area, perimeter = coefficients()
    hand_pf = 4 * (area * 10 * 10 + perimeter * 2 * (10 + 10)) * 1e12
    result, figures = run_bench(tmp_path, (CASE / "cap_array.spice").read_text())
    assert result.returncode == 0, result.stdout + result.stderr
    assert figures["cap_a_pf"] == pytest.approx(hand_pf, rel=0.005)
    assert figures["cap_b_pf"] == pytest.approx(hand_pf, rel=0.005)
    assert abs(figures["cap_error_pct"]) < 0.01
    assert figures["cap_match_pct"] < 1e-6

    # 55 mohm in series with each unit, four in parallel
    assert figures["q_min"] == pytest.approx(1 / (2 * 3.14159265 * 2.4e9 * 0.055 / 4 * hand_pf * 1e-12), rel=0.01)


@pytest.mark.parametrize("size_a, size_b", [((10, 10), (10, 5)), ((10, 5), (10, 10))])
def test_bench_worst_of_unequal_halves(tmp_path, size_a, size_b):
    area, perimeter = coefficients()
    unit = {size: (area * size[0] * size[1] + perimeter * 2 * (size[0] + size[1])) * 4e12
            for size in (size_a, size_b)}
    small = min(unit.values())
    large = max(unit.values())
    result, figures = run_bench(tmp_path, halves(size_a, size_b))
    assert result.returncode == 0, result.stdout + result.stderr
    assert figures["cap_error_pct"] == pytest.approx(100 * (0.6064 - small) / 0.6064, rel=0.01)
    assert figures["cap_match_pct"] == pytest.approx(100 * (large - small) / ((large + small) / 2), rel=0.01)
    assert figures["q_min"] == pytest.approx(min(figures["q_a"], figures["q_b"]))
    assert figures["q_a"] != pytest.approx(figures["q_b"], rel=0.1)


def test_bench_without_cell_fails(tmp_path):
    result, figures = run_bench(tmp_path, "* no cell here")
    assert "cap_error_pct" not in figures
    assert result.returncode != 0
    assert "unknown subckt" in result.stdout + result.stderr
