import math
import os
import re
import shutil
import subprocess
import sys
import time
import tomllib
from pathlib import Path

import klayout.db as db
import pytest

from katrf import build, kit, klvs, resistor, straps
from katrf.resistor import Resistor, ResistorError
from katrf.straps import SizingError

ROOT = Path(__file__).resolve().parents[1]
CASE = ROOT / "tests" / "cases" / "resistor"
SCHEMATIC = CASE / "resistor.spice"
BENCH = ROOT / "benches" / "resistor.sp"
FIGURE = re.compile(r"^(\w+) = (\S+)$", re.MULTILINE)


def layer(layout, name, datatype=0):
    return layout.layer(kit.LAYERS[name][0], datatype)


def flat(layout, cell, name):
    return db.Region(cell.begin_shapes_rec(layer(layout, name)))


def pcell_instances(layout, top):
    return [item for item in top.each_inst() if layout.cell(item.cell_index).name.startswith(resistor.PCELL)]


def reached_heads(layout, top):
    """For each label, the indices of the PCell heads that its Metal2 reaches through Via1 and Metal1."""
    [instance] = pcell_instances(layout, top)
    device = layout.cell(instance.cell_index)
    boxes = [shape.bbox().transformed(instance.trans) for shape in device.shapes(layer(layout, "Metal1")).each()]
    heads = sorted(boxes, key=lambda box: (box.left, box.bottom))
    metal1 = flat(layout, top, "Metal1").merged()
    vias = flat(layout, top, "Via1")
    metal2 = flat(layout, top, "Metal2").merged()
    pins = db.Region(top.begin_shapes_rec(layer(layout, "Metal2", kit.PIN_DATATYPE)))
    reached = {}
    for shape in top.shapes(layer(layout, "Metal2", kit.TEXT_DATATYPE)).each():
        point = shape.text.trans.disp
        mark = db.Region(db.Box(point.x - 1, point.y - 1, point.x + 1, point.y + 1))
        assert not pins.interacting(mark).is_empty(), shape.text_string
        piece = metal2.interacting(mark)
        joined = metal1.interacting(vias & piece)
        reached[shape.text_string] = [index for index, head in enumerate(heads)
                                      if not (joined & db.Region(head)).is_empty()]
    return reached


@pytest.fixture(scope="module")
def parameters():
    values = tomllib.loads((CASE / "layout.toml").read_text())
    return {key: value for key, value in values.items() if key not in ("cell", "primitive", "ring")}


@pytest.fixture(scope="module")
def built(tmp_path_factory):
    start = time.monotonic()
    path, device = build.build(CASE / "layout.toml", tmp_path_factory.mktemp("gds"))
    seconds = time.monotonic() - start
    layout = db.Layout()
    layout.read(str(path))
    return path, device, layout, seconds


# refused before drawing

@pytest.mark.parametrize("options, words", [
    ({"width": 0.495}, "width 0.495 um is under"),
    ({"width": 2.001}, "off the 5 nm grid"),
    ({"width": "2"}, "not a finite number"),
    ({"width": math.nan}, "not a finite number"),
    ({"length": 0.495}, "length 0.495 um is under"),
    ({"length": 15.207}, "off the 5 nm grid"),
    ({"length": 1000.005}, "over the kit's 1000 um maximum"),
    ({"bends": -1}, "bend count -1 is outside"),
    ({"bends": 101}, "bend count 101 is outside"),
    ({"bends": 1.0}, "not a whole number"),
    ({"bends": True}, "not a whole number"),
    ({"names": ("a", "a")}, "two different names"),
    ({"names": ("a",)}, "two different names"),
    ({"names": ("a", "")}, "two different names"),
    ({"max_strap_width": 0.295}, "at least the 0.3 um head"),
])
def test_bad_parameters(options, words):
    layout = kit.new_layout()
    with pytest.raises(ValueError, match=re.escape(words)):
        Resistor(**dict({"width": 2.0, "length": 10.0, "current": 0.3}, **options)).draw(layout)
    assert layout.cells() == 0


@pytest.mark.parametrize("options", [
    {"width": 0.5}, {"length": 0.5}, {"width": 2.005}, {"length": 15.205}, {"length": 1000.0}, {"bends": 0},
    {"max_strap_width": 0.3},
])
def test_parameters_at_the_limit(options):
    Resistor(**dict({"width": 2.0, "length": 10.0, "current": 0.3}, **options))


@pytest.mark.parametrize("options", [{"width": 2.001}, {"width": "2"}, {"length": 0.1}, {"bends": 1.0},
                                     {"names": ("a", "a")}, {"max_strap_width": 0.1}])
def test_refused_as_a_resistor_error(options):
    with pytest.raises(ResistorError):
        Resistor(**options)


def test_most_bends():
    assert Resistor(width=0.5, length=0.5, bends=100, current=0.3).resistance > 0


@pytest.mark.parametrize("width, rated", [(0.5, 0.3), (1.0, 0.9), (2.0, 1.8)])
def test_rppd_rating(width, rated):
    # rppdG2_ikspec is 0.3 mA for each contact across the head, 1, 3 and 6 of them
    assert Resistor(width=width, length=5.0, current=rated).rating == pytest.approx(rated)
    layout = kit.new_layout()
    with pytest.raises(SizingError, match=f"over the {rated:g} mA"):
        Resistor(width=width, length=5.0, current=rated + 0.001).draw(layout)
    assert layout.cells() == 0


def test_rating_takes_the_lesser(monkeypatch):
    original = resistor.kit_value
    assert resistor.rating(2.0) == pytest.approx(1.8)

    # a body limit of 0.5 mA/um puts it under the 1.8 mA of the heads
    monkeypatch.setattr(resistor, "kit_value", lambda key: 500.0 if key == "rppdG2_ipspec" else original(key))
    assert resistor.rating(2.0) == pytest.approx(1.0)


@pytest.mark.parametrize("current", [-0.1, math.nan, math.inf, "1", None])
def test_bad_current(current):
    with pytest.raises(SizingError, match="net a"):
        Resistor(width=2.0, length=10.0, current=current)


def test_kit_values():
    assert resistor.spice_number("rppdG2_ikspec", "0.30m") == pytest.approx(0.3e-3)
    assert resistor.model_width_offset() == pytest.approx(0.006)
    with pytest.raises(kit.KitError, match="not a number"):
        resistor.spice_number("rppdG2_rspec", "260 ohm")
    with pytest.raises(kit.KitError, match="no value 'rppd_nokit'"):
        resistor.kit_value("rppd_nokit")


def test_model_card_missing_or_garbled(tmp_path, monkeypatch):
    monkeypatch.setattr(kit, "kit_root", lambda name=kit.KIT_NAME: tmp_path)
    with pytest.raises(kit.KitError, match="cannot read the rppd model"):
        resistor.model_width_offset.__wrapped__()
    models = tmp_path / "libs.tech" / "ngspice" / "models"
    models.mkdir(parents=True)
    (models / "resistors_mod.lib").write_text(".model res_rppd r3_cmc\n+rsh=rsh_rppd\n+xw\n")
    with pytest.raises(kit.KitError, match="no xw"):
        resistor.model_width_offset.__wrapped__()


# straps

def test_strap_just_under_and_over():
    # Metal1 carries 88/198 of the current of a Metal1 and Metal2 stack at 1 mA/um, so 1.00 um carries 2.25 mA
    under = Resistor(width=10.0, length=3.0, current=2.25)
    over = Resistor(width=10.0, length=3.0, current=2.26)
    assert under.plan["strap"] == pytest.approx(1.0)
    assert over.plan["strap"] == pytest.approx(1.01)
    share = straps.shares(list(resistor.STRAP_LAYERS))[0]
    assert straps.METALS["Metal1"].capacity(1.0) / share == pytest.approx(2.25)

    layout = kit.new_layout()
    top = under.draw(layout, "under")
    heights = sorted(shape.bbox().height() for shape in top.shapes(layer(layout, "Metal2")).each())
    assert heights == [1000, 1000]
    assert min(under.vias) >= under.plan["vias_needed"] == 6


def test_strap_holds_the_vias_of_its_current():
    # 0.9 mA needs three Via1, so two rows over the head's two columns: 2 x 0.19 + 0.29 + 2 x 0.05 um
    device = Resistor(width=1.0, length=3.0, current=0.9)
    assert device.plan["strap"] == pytest.approx(0.77)
    device.draw(kit.new_layout())
    assert min(device.vias) >= device.plan["vias_needed"] == 3


def test_strap_over_allowed_width():
    assert Resistor(width=10.0, length=3.0, current=2.25, max_strap_width=1.0).plan["strap"] == pytest.approx(1.0)
    layout = kit.new_layout()
    with pytest.raises(SizingError, match=r"net a: 2.251 mA RMS needs 1.01 um of Metal1.*only 1 um"):
        Resistor(width=10.0, length=3.0, current=2.251, max_strap_width=1.0).draw(layout)
    assert layout.cells() == 0


# test cell

def test_cell_terminals(built):
    path, device, layout, seconds = built
    assert seconds < 10
    assert [cell.name for cell in layout.top_cells()] == ["resistor"]
    assert reached_heads(layout, layout.cell("resistor")) == {"a": [0], "b": [1]}
    assert min(device.vias) >= device.plan["vias_needed"] == 3


@pytest.mark.parametrize("bends", [1, 2, 3])
def test_bent_terminals(bends):
    layout = kit.new_layout()
    top = Resistor(width=1.0, length=3.0, bends=bends, current=0.9, names=("bias", "gate")).draw(layout, "bent")
    assert reached_heads(layout, top) == {"bias": [0], "gate": [1]}


def test_side_by_side_pins_keep_the_wide_metal_space():
    layout = kit.new_layout()
    top = Resistor(width=1.0, length=3.0, bends=1, current=0.9).draw(layout, "bent")
    pins = flat(layout, top, "Metal2")
    assert pins.count() == 2
    assert pins.space_check(kit.to_nm(kit.rule("Mn_e"))).is_empty()
    assert pins.space_check(kit.to_nm(kit.rule("Mn_e") + 0.01)).count() == 1


def test_design_value_in_bench(parameters):
    value = round(Resistor(**parameters).resistance, 3)
    literals = re.findall(r"abs\(resistance - ([\d.]+)\) / ([\d.]+)", BENCH.read_text())
    assert literals == [(f"{value}", f"{value}")]


@pytest.mark.parametrize("width, length, bends", [(1.0, 5.0, 0), (1.0, 5.0, 1), (1.0, 3.0, 2), (2.0, 7.0, 3)])
def test_label_value(width, length, bends):
    layout = kit.new_layout()
    device = Resistor(width=width, length=length, bends=bends, current=0.3)
    top = device.draw(layout)
    [instance] = pcell_instances(layout, top)
    texts = [shape.text_string for shape in layout.cell(instance.cell_index).each_shape(layout.layer(63, 0))]
    [label] = [text for text in texts if text.startswith("rppd r=")]
    assert float(label.split("=")[1]) == pytest.approx(device.label, abs=0.001)

    # the model's own xw puts the simulated value under the label by about 12 nm over 6 nm of width
    assert device.resistance < device.label


# simulation

def run_bench(tmp_path):
    ngspice = shutil.which("ngspice")
    if ngspice is None:
        pytest.fail("ngspice is not on PATH, and the resistor bench needs it")
    models = kit.kit_root() / "libs.tech" / "ngspice"
    init = (models / ".spiceinit").read_text()
    (tmp_path / ".spiceinit").write_text(init + "\nset num_threads=1\n")
    title, _, rest = BENCH.read_text().partition("\n")
    deck = tmp_path / "resistor_tt.sp"
    deck.write_text(f"{title}\n.lib cornerRES.lib res_typ\n.include {SCHEMATIC}\n{rest}")
    env = dict(os.environ, PDK=kit.KIT_NAME)
    result = subprocess.run([ngspice, "-b", str(deck)], cwd=tmp_path, capture_output=True, text=True,
                            env=env, timeout=120)
    assert result.returncode == 0, result.stdout + result.stderr
    figures = {name: float(value) for name, value in FIGURE.findall(result.stdout)}
    assert set(figures) == {"resistance_ohm", "error_pct", "rf_real_ohm", "rf_imag_ohm"}, result.stdout
    return figures


def test_bench_against_hand(tmp_path):
    figures = run_bench(tmp_path)

    # res_typ sheet 260 ohm, 6 nm in the subcircuit's weff and 6 nm of the card's xw, 35e-6 ohm m at each end
    hand = 260 * 15.205 / (2.0 + 0.006 + 0.006) + 2 * 35e-6 / 2e-6
    assert figures["resistance_ohm"] == pytest.approx(hand, rel=0.002)
    assert figures["error_pct"] == pytest.approx(100 * abs(figures["resistance_ohm"] - 1999.861) / 1999.861,
                                                 abs=1e-3)
    assert 0 < figures["rf_real_ohm"] < figures["resistance_ohm"]


def test_missing_ngspice_fails(tmp_path, monkeypatch):
    monkeypatch.setenv("PATH", str(tmp_path))
    with pytest.raises(pytest.fail.Exception, match="ngspice is not on PATH"):
        run_bench(tmp_path)


# KLayout LVS

def klvs_command(gds, schematic, run_dir, cell="resistor"):
    return subprocess.run([sys.executable, "-m", "katrf.klvs", cell, str(gds), str(schematic), str(run_dir)],
                          cwd=ROOT, capture_output=True, text=True, timeout=900)


def test_klvs_passes(built, tmp_path):
    result = klvs_command(built[0], SCHEMATIC, tmp_path / "run")
    assert result.returncode == 0, result.stderr
    assert klvs.MATCH in (tmp_path / "run" / "resistor.log").read_text()


def test_klvs_changed_length_fails(built, tmp_path):
    text = SCHEMATIC.read_text()
    assert text.count("l=15.205u") == 1
    schematic = tmp_path / "resistor.spice"
    schematic.write_text(text.replace("l=15.205u", "l=10u"))
    result = klvs_command(built[0], schematic, tmp_path / "run")
    assert result.returncode != 0
    assert klvs.MISMATCH in (tmp_path / "run" / "resistor.log").read_text()


@pytest.mark.xfail(reason="listed miss katrf:resistor-bent-klvs: the kit's KLayout deck reads a bent rppd "
                          "longer than its PCell's l", strict=False)
def test_klvs_bent_resistor(tmp_path):
    layout = kit.new_layout()
    resistor.Resistor(width=2.0, length=7.0, bends=1, current=1.0).draw(layout, "resistor_bent")
    gds = tmp_path / "resistor_bent.gds"
    layout.write(str(gds))
    result = klvs_command(gds, CASE.parent / "resistor_bent" / "resistor_bent.spice", tmp_path / "run",
                          cell="resistor_bent")
    assert result.returncode == 0, result.stderr


@pytest.mark.xfail(reason="listed miss katrf:resistor-bent-klvs: the kit's KLayout deck reads the one-bend "
                          "test cell's rppd as l = 4u against the PCell's 3u", strict=False)
def test_klvs_one_bend_cell(tmp_path):
    case = CASE.parent / "resistor_one_bend"
    gds, _ = build.build(case / "layout.toml", tmp_path / "gds")
    result = klvs_command(gds, case / "resistor_one_bend.spice", tmp_path / "run", cell="resistor_one_bend")
    assert result.returncode == 0, result.stderr
