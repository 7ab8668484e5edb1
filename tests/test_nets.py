import importlib.util
import random
from pathlib import Path

import pytest

from katrf.checks.nets import InputError, NetCheck, main

CASES = Path(__file__).resolve().parent / "cases" / "nets"
spec = importlib.util.spec_from_file_location("nets_draw", CASES / "draw.py")
draw = importlib.util.module_from_spec(spec)
spec.loader.exec_module(draw)

SUBSTRATE = "the taps of the substrate lie on 2 pieces of metal, joined only through it:"


def check(tmp_path, layout, top=None):
    path = tmp_path / "case.gds"
    layout.write(str(path))
    found, _ = NetCheck(path, top).findings()
    return found


def run(tmp_path, layout, capsys, *options):
    path = tmp_path / "case.gds"
    layout.write(str(path))
    status = main([str(path), *options])
    return status, capsys.readouterr()


# one net in two pieces

def test_net_split_by_a_missing_via_fails(tmp_path):
    assert check(tmp_path, draw.split(via=False)) == [
        "net out is in 2 pieces of metal:",
        "  piece 1 at (0.000, 0.000) to (4.000, 0.500), labelled at Metal1 (0.250, 0.250)",
        "  piece 2 at (3.500, 0.000) to (8.000, 0.500), labelled at Metal2 (7.750, 0.250)"]


def test_net_joined_by_its_via_passes(tmp_path):
    assert check(tmp_path, draw.split()) == []


def test_top_metals_joined_by_top_via2_are_one_piece(tmp_path):
    assert check(tmp_path, draw.top_metals()) == []
    assert check(tmp_path, draw.top_metals(via=False)) == [
        "net rf is in 2 pieces of metal:",
        "  piece 1 at (0.000, 0.000) to (5.000, 2.000), labelled at TopMetal1 (1.000, 1.000)",
        "  piece 2 at (4.000, 0.000) to (10.000, 2.000), labelled at TopMetal2 (9.000, 1.000)"]


# labels off metal

def test_label_on_no_metal_fails(tmp_path):
    assert check(tmp_path, draw.stray()) == ["label lost on Metal1 (2.000, 3.000) lies on no metal"]


def test_label_on_metal2_over_metal1_alone_fails(tmp_path):
    assert check(tmp_path, draw.stray("Metal2")) == ["label lost on Metal2 (2.000, 0.250) lies on no metal"]


# taps joined through the substrate or a well

@pytest.mark.parametrize("names", [("vss", "vss"), ("vss", "gnd"), ("vss", None)])
def test_two_ptap_pieces_apart_in_metal_fail(tmp_path, names):
    found = check(tmp_path, draw.taps(names))
    first, second = (name or "no label" for name in names)
    assert found[-3:] == [SUBSTRATE,
                          f"  piece 1 ({first}) at (0.100, 0.100) to (0.900, 0.900)",
                          f"  piece 2 ({second}) at (5.100, 0.100) to (5.900, 0.900)"]
    assert len(found) == (6 if names == ("vss", "vss") else 3)


@pytest.mark.parametrize("names", [("vss", "vss"), ("vss", None)])
def test_two_ptap_pieces_joined_in_metal1_pass(tmp_path, names):
    assert check(tmp_path, draw.taps(names, joined=True)) == []


def test_two_ntap_pieces_in_one_well_apart_in_metal_fail(tmp_path):
    found = check(tmp_path, draw.taps(("vdd", "vdd"), kind="ntap", wells=1))
    assert found[-3:] == [
        "the taps of the NWell at (-0.500, -0.500) to (6.500, 1.500) lie on 2 pieces of metal, joined only through it:",
        "  piece 1 (vdd) at (0.100, 0.100) to (0.900, 0.900)",
        "  piece 2 (vdd) at (5.100, 0.100) to (5.900, 0.900)"]
    assert check(tmp_path, draw.taps(("vdd", "vdd"), kind="ntap", wells=1, joined=True)) == []


def test_ntap_pieces_in_separate_wells_pass(tmp_path):
    assert check(tmp_path, draw.taps(("vdd", "vddx"), kind="ntap", wells=2)) == []


def test_contacts_on_source_and_drain_diffusion_are_not_taps(tmp_path):
    assert check(tmp_path, draw.not_taps()) == []


# poly

def test_pads_joined_through_poly_and_contacts_are_one_piece(tmp_path):
    assert check(tmp_path, draw.poly()) == []


def test_pads_joined_only_through_an_rppd_body_are_two_pieces(tmp_path):
    assert check(tmp_path, draw.poly(body=True)) == [
        "net in is in 2 pieces of metal:",
        "  piece 1 at (0.000, 0.000) to (1.500, 1.000), labelled at Metal1 (0.500, 0.800)",
        "  piece 2 at (4.500, 0.000) to (6.000, 1.000), labelled at Metal1 (5.500, 0.800)"]


# hierarchy

def test_one_subcell_placed_twice_is_two_pieces(tmp_path):
    assert check(tmp_path, draw.placed()) == [
        "net a is in 2 pieces of metal:",
        "  piece 1 at (0.000, 0.000) to (2.000, 0.500), labelled at Metal1 (1.000, 0.250)",
        "  piece 2 at (5.000, 0.000) to (7.000, 0.500), labelled at Metal1 (6.000, 0.250)"]


def test_placements_joined_in_the_top_cell_are_one_piece(tmp_path):
    assert check(tmp_path, draw.placed(joined=True)) == []
    assert check(tmp_path, draw.placed(("a", "b"))) == []


def test_labels_inside_a_subcell_are_not_read(tmp_path):
    assert check(tmp_path, draw.inner_labels()) == []
    path = tmp_path / "inner.gds"
    draw.inner_labels(top_label=False).write(str(path))
    with pytest.raises(InputError, match="the top cell case has no label on metal"):
        NetCheck(path)


# order of the report

@pytest.mark.parametrize("drawing, options", [(draw.split, {"via": False}), (draw.taps, {}),
                                              (draw.taps, {"names": ("vss", "gnd")}), (draw.stacked, {})])
def test_report_does_not_depend_on_the_drawing_order(tmp_path, capsys, drawing, options):
    order = "metal2_first" if drawing is draw.stacked else "right_first"
    first = run(tmp_path, drawing(**options), capsys)
    second = run(tmp_path, drawing(**options, **{order: True}), capsys)
    assert first[0] == 1
    assert first == second


# inputs the check cannot use

def two_tops():
    layout = draw.split()
    layout.create_cell("other")
    return layout


@pytest.mark.parametrize("case", ["missing", "garbled", "two tops", "missing top", "no labels"])
def test_unusable_input_exits_2_with_one_line(tmp_path, capsys, case):
    path = tmp_path / "case.gds"
    options = []
    if case == "garbled":
        path.write_bytes(random.Random(1).randbytes(4096))
    elif case == "two tops":
        two_tops().write(str(path))
    elif case == "missing top":
        draw.split().write(str(path))
        options = ["--top", "nowhere"]
    elif case == "no labels":
        layout, top, canvas = draw.new()
        canvas.box("Metal1", 0, 0, 4.0, 0.5)
        layout.write(str(path))
    assert main([str(path), *options]) == 2
    out, err = capsys.readouterr()
    assert out == ""
    assert len(err.splitlines()) == 1 and err.startswith(f"nets: {path}: ")
    with pytest.raises(InputError):
        NetCheck(path, *options[1:])


def test_top_named_among_two_tops_is_checked(tmp_path):
    assert check(tmp_path, two_tops(), "case") == []


# command line

def test_command_exit_codes(tmp_path, capsys):
    status, printed = run(tmp_path, draw.split(), capsys)
    assert status == 0
    assert printed.out == ("case: net check passed, 1 labelled nets each in one piece of metal, "
                           "substrate and well taps each on one piece\n")

    status, printed = run(tmp_path, draw.taps(), capsys)
    assert status == 1
    lines = printed.out.splitlines()
    assert lines[0] == "case: net vss is in 2 pieces of metal:"
    assert f"case: {SUBSTRATE}" in lines
    assert lines[-1] == "case: net check failed with 2 finding(s)"
    assert printed.err == ""

    status, printed = run(tmp_path, draw.split(), capsys, "--top", "nowhere")
    assert status == 2
    assert printed.err.strip().endswith("case.gds: no cell nowhere")


def test_two_names_on_one_piece_fail(tmp_path):
    layout, top, canvas = draw.new()
    canvas.box("Metal1", 0, 0, 4.0, 0.5)
    draw.label(canvas, "Metal1", "out", 0.25, 0.25)
    draw.label(canvas, "Metal1", "vss", 3.75, 0.25)
    found = check(tmp_path, layout)
    assert found == ["nets out, vss lie on one piece of metal at (0.000, 0.000) to (4.000, 0.500)"]


def test_one_name_twice_on_one_piece_passes(tmp_path):
    layout, top, canvas = draw.new()
    canvas.box("Metal1", 0, 0, 4.0, 0.5)
    draw.label(canvas, "Metal1", "out", 0.25, 0.25)
    draw.label(canvas, "Metal1", "out", 3.75, 0.25)
    assert check(tmp_path, layout) == []
