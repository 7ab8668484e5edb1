import math
import tomllib
from pathlib import Path

import klayout.db as db
import pytest

from katrf import build, hand, kit, straps
from katrf.mirror import MAX_BUS, MirrorError, RatioedMirror, arrange
from katrf.straps import SizingError

from test_hand import run_ngspice

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
SENSITIVITY = CASES / "mirror_study" / "unit_sensitivity.sp"
CHECKS = tomllib.loads((ROOT / "signoff" / "primitives.toml").read_text())


def row(name):
    [found] = [spec for spec in CHECKS["spec"] if spec["name"] == name]
    return found


def centroid(sequence, name):
    places = [index for index, item in enumerate(sequence) if item == name]
    return sum(places) / len(places)


# arrangement

@pytest.mark.parametrize("counts", [
    [("ref", 1), ("out", 8)], [("ref", 2), ("out", 16)], [("ref", 2), ("out", 2)], [("ref", 1), ("out", 2)],
    [("ref", 3), ("out", 6)], [("ref", 2), ("fixed", 2)] + [(f"leg{index}", 2) for index in range(7)],
])
def test_common_centroid(counts):
    sequence, symmetric = arrange(counts)
    assert symmetric
    assert sequence == sequence[::-1]
    assert sorted(sequence) == sorted(name for name, count in counts for _ in range(count))
    middle = (len(sequence) - 1) / 2
    for name, _ in counts:
        assert centroid(sequence, name) == pytest.approx(middle)


@pytest.mark.parametrize("counts", [[("ref", 1), ("out", 1)], [("ref", 3), ("out", 5)], [("ref", 5), ("out", 3)]])
def test_counts_that_allow_no_common_centroid(counts):
    sequence, symmetric = arrange(counts)
    assert not symmetric
    assert sorted(sequence) == sorted(name for name, count in counts for _ in range(count))


def test_reference_inside_each_half():
    sequence, _ = arrange([("ref", 2), ("out", 16)])
    assert "".join(name[0] for name in sequence) == "oooorooooooooroooo"


@pytest.mark.parametrize("first, second", [("ref", "out"), ("out", "ref")])
def test_unequal_counts_in_both_orders(first, second):
    counts = {first: 2, second: 6}
    sequence, symmetric = arrange(list(counts.items()))
    assert symmetric
    assert sequence.count(first) == 2 and sequence.count(second) == 6
    assert centroid(sequence, first) == pytest.approx(centroid(sequence, second))


# refused before drawing

@pytest.mark.parametrize("options, words", [
    ({"reference": 0}, "reference unit count 0"),
    ({"output": 0}, "output unit count 0"),
    ({"reference": 1.5}, "reference unit count 1.5"),
    ({"output": True}, "output unit count True"),
    ({"legs": 7, "leg_units": 3, "output": 16, "cascode": True}, "need 21 output units, but the output has 16"),
    ({"legs": 2, "cascode": True}, "units per leg 0"),
    ({"legs": -1}, "leg count -1"),
    ({"dummies": -1}, "dummy finger count -1"),
    ({"kind": "nokit"}, "neither nmos nor pmos"),
    ({"arrangement": "scattered"}, "arrangement 'scattered'"),
    ({"cascode": "yes"}, "cascode 'yes'"),
    ({"finger_width": 0.25}, "under the 0.3 um minimum"),
    ({"finger_width": 2.005}, "off the 10 nm grid"),
    ({"cascode_finger_width": 0.25, "cascode": True}, "cascode finger width 0.25 um is under the 0.3 um minimum"),
    ({"cascode_finger_width": 5.003}, "cascode finger width 5.003 um is off the 10 nm grid"),
    ({"cascode_finger_width": "5.0"}, "cascode finger width '5.0' is not a number"),
    ({"cascode_finger_width": True}, "cascode finger width True is not a number"),
    ({"length": 0.4}, "gate length under the kit's 0.45 um"),
    ({"length": 0.4513}, "off the 5 nm grid"),
    ({"names": ("ref", "out", "src")}, "four distinct nets"),
    ({"names": ("ref", "ref", "src", "cas")}, "four distinct nets"),
])
def test_bad_parameters(options, words):
    with pytest.raises(MirrorError, match=words.replace("(", r"\(")):
        RatioedMirror(**options)


def test_gap_between_the_blocks():
    # 1 um of tab, 1 um of space and a 1.45 um source stack, with 1 um to spare
    options = dict(reference=2, output=16, legs=7, leg_units=2, cascode=True, current=0.5625, arrangement="separate")
    assert RatioedMirror(gap=4.45, **options).gap == 4.45
    with pytest.raises(MirrorError, match="gap between the blocks 4.44 um is under the 4.45 um"):
        RatioedMirror(gap=4.44, **options)
    assert RatioedMirror(gap=1.0, **dict(options, arrangement="interdigitated")).gap == 1.0


def test_legs_at_the_output_count():
    mirror = RatioedMirror(output=14, legs=7, leg_units=2, cascode=True)
    assert [section["device"] for section in mirror.sections] == [f"leg{index}" for index in range(7)]


def test_current_past_the_strip_limit():
    # a strip has 0.83 um of pitch less 0.21 um of space; 1.25 mA a unit needs 0.63 um of Metal2 at 2 mA/um
    with pytest.raises(SizingError, match="net ref: 1.25 mA RMS needs 0.63 um of Metal2"):
        RatioedMirror(reference=2, output=2, current=2.5)


def test_current_at_the_strip_limit():
    mirror = RatioedMirror(reference=2, output=2, current=2.48)
    assert mirror.plan["strip"] == pytest.approx(0.62)


@pytest.mark.parametrize("current, bus", [(0.8, 0.5), (0.82, 0.7)])
def test_buses_grow_for_their_vias(current, bus):
    # one Via2 of 0.4 mA fits where a 0.29 um strip meets a 0.5 um bus; 0.41 mA a unit needs a second row
    mirror = RatioedMirror(reference=2, output=2, current=current)
    assert mirror.plan["strip"] == pytest.approx(0.29)
    assert mirror.plan["drains"] == {"ref": pytest.approx(bus), "out": pytest.approx(bus)}


def test_test_cell_sizes():
    mirror = RatioedMirror(reference=2, output=16, legs=7, leg_units=2, cascode=True, current=0.5625)
    assert set(mirror.plan["drains"].values()) == {0.5}
    assert (mirror.plan["source"], mirror.plan["output"]) == (pytest.approx(1.45), pytest.approx(1.13))


def test_leg_buses_carry_their_own_current():
    # 2 mA into two reference units is 1 mA a unit, so a leg of four units drains 4 mA
    mirror = RatioedMirror(reference=2, output=8, legs=2, leg_units=4, cascode=True, current=2.0)
    for net in ("out_leg0", "out_leg1"):
        assert mirror.plan["currents"][net] == pytest.approx(4.0)
        assert mirror.plan["drains"][net] >= straps.single_width(net, 4.0, "Metal3", MAX_BUS)


def test_gate_contacts_keep_the_poly_enclosure():
    # a 0.6 um gate takes two contacts across with the metal end enclosure, but only one with Cnt.d
    layout = kit.new_layout()
    top = RatioedMirror(reference=2, output=2, length=0.6).draw(layout, "mirror")
    poly = db.Region(top.begin_shapes_rec(kit.layer(layout, "GatPoly"))).merged()
    contacts = db.Region(top.begin_shapes_rec(kit.layer(layout, "Cont"))).overlapping(poly)
    assert contacts.count() > 0
    assert poly.enclosing_check(contacts, kit.to_nm(kit.rule("Cnt_d"))).is_empty()


def finger_widths(mirror):
    """Finger width by the PCell parameters and by the Activ of each device, keyed by finger count."""
    layout = kit.new_layout()
    mirror.draw(layout, "mirror")
    widths = {}
    for cell in layout.each_cell():
        if cell.is_pcell_variant():
            parameters = cell.pcell_parameters_by_name()
            fingers = int(parameters["ng"])
            activ = cell.dbbox_per_layer(kit.layer(layout, "Activ"))
            widths[fingers] = (round(float(parameters["w"].rstrip("u")) / fingers, 3), round(activ.height(), 3))
    return widths


def test_cascode_finger_width():
    # 2 reference and 4 output units with a dummy at each end are 14 fingers, the cascodes 8
    mirror = RatioedMirror(reference=2, output=4, legs=1, leg_units=2, cascode=True, cascode_finger_width=2.5)
    assert finger_widths(mirror) == {14: (5.0, 5.0), 8: (2.5, 2.5)}


def test_cascode_finger_width_defaults_to_the_mirror_finger():
    mirror = RatioedMirror(finger_width=4.0, reference=2, output=4, legs=1, leg_units=2, cascode=True)
    assert mirror.cascode_finger_width == 4.0
    assert finger_widths(mirror) == {14: (4.0, 4.0), 8: (4.0, 4.0)}


def test_cascode_finger_holds_the_unit_vias():
    # 0.41 mA a unit needs two Via1 along a 0.29 um strip; a 0.6 um finger holds one row, a 1 um finger two
    options = dict(reference=2, output=4, legs=1, leg_units=2, current=0.82)
    assert RatioedMirror(cascode=True, cascode_finger_width=1.0, **options).plan["strip"] == pytest.approx(0.29)
    with pytest.raises(SizingError, match="0.41 mA RMS needs 2 cuts of Via1"):
        RatioedMirror(cascode=True, cascode_finger_width=0.6, **options)
    RatioedMirror(cascode=False, cascode_finger_width=0.6, **options)


def test_driver_mirror_of_the_core():
    # 19.8 mA on the source bus puts 2/7 on its Metal1, and 17.6 mA on the output bus half on Metal4
    mirror = RatioedMirror(finger_width=10.0, cascode_finger_width=5.0, reference=3, output=24, legs=7, leg_units=3,
                           cascode=True, current=2.2, names=("g1p", "drvp", "tail", "cas"))
    assert (mirror.plan["source"], mirror.plan["output"]) == (pytest.approx(5.66), pytest.approx(4.4))
    assert finger_widths(mirror) == {56: (10.0, 10.0), 48: (5.0, 5.0)}
    figures = mirror.report()
    assert not figures["common_centroid"]
    assert figures["centroid_offset_um"]["output"] == pytest.approx(0, abs=1e-3)


def test_nothing_drawn_when_refused():
    layout = kit.new_layout()
    cells = layout.cells()
    with pytest.raises(MirrorError):
        RatioedMirror(reference=0).draw(layout, "mirror")
    assert layout.cells() == cells


# drawn test cells

@pytest.fixture(scope="module")
def drawn(tmp_path_factory):
    folder = tmp_path_factory.mktemp("gds")
    cells = {}
    for name in ("mirror_nmos", "mirror_nmos_separate", "mirror_pmos"):
        case = CASES / name
        source = case / "layout.toml" if (case / "layout.toml").exists() else case / "layout.py"
        path, device = build.build(source, folder)
        layout = db.Layout()
        layout.read(str(path))
        cells[name] = (layout, layout.top_cell(), device)
    return cells


def gate_polys(layout, top):
    region = db.Region(top.begin_shapes_rec(layout.layer(*kit.LAYERS["GatPoly"])))
    channel = region & db.Region(top.begin_shapes_rec(layout.layer(*kit.LAYERS["Activ"])))
    return list(channel.merged().each())


@pytest.mark.parametrize("name, fingers", [("mirror_nmos", 38 + 32), ("mirror_pmos", 10)])
def test_every_finger_in_one_orientation(drawn, name, fingers):
    layout, top, _ = drawn[name]
    channels = gate_polys(layout, top)
    assert len(channels) == fingers
    assert all(channel.bbox().height() > channel.bbox().width() for channel in channels)


def test_separate_reference_turned(drawn):
    layout, top, _ = drawn["mirror_nmos_separate"]
    channels = gate_polys(layout, top)
    turned = [channel for channel in channels if channel.bbox().width() > channel.bbox().height()]
    assert len(channels) == 6 + 34 + 32
    assert len(turned) == 6


@pytest.mark.parametrize("name, ports", [
    ("mirror_nmos", {"ref", "out", "src", "cas", "vss"} | {f"cas{index}" for index in range(7)}),
    ("mirror_nmos_separate", {"ref", "out", "src", "cas", "vss"} | {f"cas{index}" for index in range(7)}),
    ("mirror_pmos", {"ref", "out", "vdd", "vss"}),
])
def test_ports_match_the_schematic(drawn, name, ports):
    layout, top, _ = drawn[name]
    labels = set()
    for index in layout.layer_indexes():
        if layout.get_info(index).datatype == kit.TEXT_DATATYPE:
            labels |= {shape.text_string for shape in top.shapes(index).each() if shape.is_text()}
    assert labels == ports
    header = next(line for line in (CASES / name / f"{name}.spice").read_text().splitlines()
                  if line.startswith(".subckt"))
    assert set(header.split()[2:]) == ports


def test_centroids(drawn):
    mirror = drawn["mirror_nmos"][2]
    offsets = mirror.centroid_offsets()
    assert set(offsets) == {"fixed", "output"} | {f"leg{index}" for index in range(7)}
    assert all(value == pytest.approx(0, abs=1e-3) for value in offsets.values())
    separate = drawn["mirror_nmos_separate"][2].centroid_offsets()
    assert separate["output"] > 20
    assert separate["leg6"] > separate["leg0"] > separate["fixed"]


def test_report_follows_the_drawn_centroids(drawn):
    parameters = tomllib.loads((CASES / "mirror_nmos_separate" / "layout.toml").read_text())
    for key in ("cell", "primitive", "ring"):
        parameters.pop(key)
    mirror = RatioedMirror(**dict(parameters, names=tuple(parameters["names"])))

    # before draw from the arrangement, after it from the offsets
    assert mirror.report()["common_centroid"]
    mirror.draw(kit.new_layout())
    figures = mirror.report()
    assert min(figures["centroid_offset_um"].values()) > 11
    assert not figures["common_centroid"]
    assert not drawn["mirror_nmos_separate"][2].report()["common_centroid"]
    assert drawn["mirror_nmos"][2].report()["common_centroid"]


# the hand bound of the spread rows

def test_finger_sigma_by_hand():
    # 7 mV um over 1.5 um is 4.667 mV; times 4.4 /V is 2.053 %; the others add in quadrature
    expected = math.sqrt(2.0533 ** 2 + (0.5 / 1.5) ** 2 + 0.05 ** 2 + 1.5 ** 2)
    assert hand.finger_current_sigma(4.4, 2.25, 7, 0.5, 0.05, 1.5) == pytest.approx(expected, rel=1e-3)


def test_ratio_sigma_at_one_finger():
    assert hand.mirror_ratio_sigma(2.0, 1, 1) == pytest.approx(2 * math.sqrt(2))
    with pytest.raises(ValueError):
        hand.mirror_ratio_sigma(2.0, 0, 1)
    with pytest.raises(ValueError):
        hand.mirror_ratio_sigma(2.0, 1, 0)


def test_sample_bound_against_the_chi_square_table():
    # chi-square quantiles at 99.9 % and 0.1 %: 58.301 and 10.986 for 29 degrees of freedom, 27.877 for 9
    assert hand.sample_sigma_bound(30) == pytest.approx(math.sqrt(58.301 / 29), rel=2e-3)
    assert hand.sample_sigma_bound(30, z=-3.0902) == pytest.approx(math.sqrt(10.986 / 29), rel=5e-3)
    assert hand.sample_sigma_bound(10) == pytest.approx(math.sqrt(27.877 / 9), rel=5e-3)
    with pytest.raises(ValueError):
        hand.sample_sigma_bound(1)


def test_spread_rows_follow_the_kit_model(tmp_path):
    figures = run_ngspice(SENSITIVITY, tmp_path)
    high, low = hand.sample_sigma_bound(30), hand.sample_sigma_bound(30, z=-3.0902)

    # the kit's mismatch: 7 and 4.5 mV um of threshold, 0.5 and 0.4 % um of mobility, 3 nm of w and l
    nmos = hand.finger_current_sigma(figures["gm_id_nmos"], 5 * 0.45, 7, 0.5, figures["w3nm_nmos_pct"],
                                     abs(figures["l3nm_nmos_pct"]))
    pmos = hand.finger_current_sigma(figures["gm_id_pmos"], 5 * 0.4, 4.5, 0.4, figures["w3nm_pmos_pct"],
                                     abs(figures["l3nm_pmos_pct"]))
    nmos = hand.mirror_ratio_sigma(nmos, 4, 32)
    pmos = hand.mirror_ratio_sigma(pmos, 4, 4)
    assert nmos == pytest.approx(1.38, abs=0.005) and pmos == pytest.approx(1.02, abs=0.005)
    for name, sigma in (("mirror_ratio_spread", nmos), ("mirror_separate_ratio_spread", nmos),
                        ("mirror_pmos_ratio_spread", pmos)):
        assert (row(name)["min"], row(name)["max"]) == (round(sigma * low, 2), round(sigma * high, 2))
