import importlib.util
from pathlib import Path

import klayout.db as db
import pytest

from katrf import kit
from katrf.build import from_script
from katrf.checks import guard_rings
from katrf.checks.guard_rings import InputError, main, run

CASES = Path(__file__).resolve().parent / "cases" / "guard_check"
spec = importlib.util.spec_from_file_location("guard_check_draw", CASES / "draw.py")
draw = importlib.util.module_from_spec(spec)
spec.loader.exec_module(draw)


def check(tmp_path, layout, groups="groups_none.toml", **options):
    path = tmp_path / "case.gds"
    layout.write(str(path))
    _, found = run(path, CASES / groups, **options)
    return found


def test_closed_ring_passes(tmp_path):
    assert check(tmp_path, draw.closed()) == []


def test_ring_with_one_contact_gap_fails(tmp_path):
    found = check(tmp_path, draw.gap())
    assert any(line.startswith("open ptap ring") and "it is open" in line for line in found)
    assert any("nmos at (1.000, 0.500) has no closed ptap ring" in line for line in found)


def test_missing_contact_fails_past_the_gap_limit(tmp_path):
    # one contact out of a row near the kit's spacing leaves about 2 Cnt.b + Cnt.a between contact edges
    layout, gap = draw.missing_contact()
    assert 0.51 < gap < 0.56
    found = check(tmp_path, layout, contact_gap=gap - 0.01)
    assert any("its contacts leave a gap" in line for line in found)
    assert check(tmp_path, layout, contact_gap=gap + 0.01) == []
    assert check(tmp_path, draw.closed(), contact_gap=gap - 0.01) == []


def test_missing_ring_fails(tmp_path):
    found = check(tmp_path, draw.no_ring())
    assert "nmos at (1.000, 0.500) has no closed ptap ring" in found
    assert any("has no closed ptap ring around every device" in line for line in found)


def test_nested_rings_pass(tmp_path):
    assert check(tmp_path, draw.nested(), "groups_nested.toml") == []


def test_nested_rings_without_outer_ring_fail(tmp_path):
    found = check(tmp_path, draw.nested(outer=False), "groups_nested.toml")
    assert len(found) == 1
    assert "has no closed ptap ring around every device and every inner ring" in found[0]


def test_nested_rings_without_one_group_ring_fail(tmp_path):
    found = check(tmp_path, draw.nested(drop="right"), "groups_nested.toml", max_distance=3.0)
    assert "group right at (9.000, 0.500) has no closed ptap ring around its devices alone" in found
    assert any("lies 3.100 um inside its innermost ptap ring" in line for line in found)


def test_small_group_near_outer_ring_without_its_ring_fails(tmp_path):
    # its device lies 1.6 um from the outer ring, within the distance limit, so only the group rule sees it
    assert check(tmp_path, draw.nested(small=True), "groups_small.toml", max_distance=3.0) == []
    found = check(tmp_path, draw.nested(small=True, drop="right"), "groups_small.toml", max_distance=3.0)
    assert found == ["group right at (9.000, 0.500) has no closed ptap ring around its devices alone"]


def test_pmos_in_ntap_ring_passes(tmp_path):
    assert check(tmp_path, draw.pmos()) == []


def test_pmos_in_ptap_ring_only_fails(tmp_path):
    found = check(tmp_path, draw.pmos(ntap=False))
    assert found == ["pmos at (1.000, 0.500) has no closed ntap ring"]


@pytest.mark.parametrize("far_first", [False, True])
@pytest.mark.parametrize("mirrored", [False, True])
def test_unequal_distances_find_the_far_device(tmp_path, far_first, mirrored):
    found = check(tmp_path, draw.unequal(far_first, mirrored), "groups_two.toml", max_distance=3.0)
    where = "(10.000, 5.500)" if mirrored else "(21.000, 5.500)"
    assert len(found) == 1
    assert found[0].startswith(f"nmos at {where} lies 6.000 um inside its innermost ptap ring")


def test_distance_at_and_past_its_limit(tmp_path):
    assert check(tmp_path, draw.at_distance(3.0), max_distance=3.0) == []
    found = check(tmp_path, draw.at_distance(3.005), max_distance=3.0)
    assert len(found) == 1 and "lies 3.005 um inside" in found[0]


def test_default_distance_limit(tmp_path):
    assert check(tmp_path, draw.at_distance(10.0)) == []
    assert len(check(tmp_path, draw.at_distance(10.005))) == 1


def test_device_count_must_match_the_declaration(tmp_path):
    found = check(tmp_path, draw.closed(), "groups_two.toml")
    assert found == ["the layout holds 1 MOS devices, and the ring groups declare 2"]


def test_declared_group_missing_from_layout_fails(tmp_path):
    found = check(tmp_path, draw.closed(), "groups_missing_cell.toml")
    assert found == ["group amplifier: the layout has no placement of cell amplifier_core"]


def test_passives_need_a_ring(tmp_path):
    assert check(tmp_path, draw.passives(), "groups_passives.toml") == []
    found = check(tmp_path, draw.passives(ring=False), "groups_passives.toml")
    assert "cap_cmim at (2.500, 2.500) has no closed ptap ring" in found
    assert "rppd at (10.500, 2.500) has no closed ptap ring" in found


def test_passives_are_counted(tmp_path):
    found = check(tmp_path, draw.passives(), "groups_none.toml")
    assert found == [
        "the layout holds 0 MOS devices, and the ring groups declare 1",
        "the layout holds 2 cap_cmim and rppd devices, and the ring groups declare 0"]


def test_passive_group_without_its_ring_fails(tmp_path):
    # a resistor far from every transistor is found by the group rule alone, since passives have no distance rule
    assert check(tmp_path, draw.mixed(), "groups_mixed.toml") == []
    found = check(tmp_path, draw.mixed(drop=True), "groups_mixed.toml")
    assert found == ["group bias at (22.500, 3.000) has no closed ptap ring around its devices alone"]


WIDTH_FINDING = "it is narrower than 0.30 um somewhere along it, or its sides meet only at a corner"


def test_ring_of_four_bars_touching_at_their_corners_fails(tmp_path):
    # merged, the four bars make one polygon with a hole, and so did their contacts' chain
    found = check(tmp_path, draw.corners(0.0))
    assert found[0] == f"open ptap ring at (-1.500, -1.500) to (3.500, 2.500): {WIDTH_FINDING}"
    assert "nmos at (1.000, 0.500) has no closed ptap ring" in found


def test_corner_joint_at_and_past_the_least_width(tmp_path):
    assert check(tmp_path, draw.corners(0.30)) == []
    found = check(tmp_path, draw.corners(0.295))
    assert any(line.startswith("open ptap ring") and WIDTH_FINDING in line for line in found)


def test_ring_with_one_side_narrowed_under_the_least_width_fails(tmp_path):
    found = check(tmp_path, draw.narrowed(0.2))
    assert found[0] == f"open ptap ring at (-1.500, -1.500) to (3.500, 2.500): {WIDTH_FINDING}"
    assert "nmos at (1.000, 0.500) has no closed ptap ring" in found


def test_narrowed_side_at_and_past_the_least_width(tmp_path):
    assert check(tmp_path, draw.narrowed(0.30)) == []
    found = check(tmp_path, draw.narrowed(0.295))
    assert any(line.startswith("open ptap ring") and WIDTH_FINDING in line for line in found)


def test_ring_drawn_at_the_least_width_passes(tmp_path):
    layout, top, canvas = draw.new()
    draw.ring(layout, top, draw.device(canvas, 0, 0), width=0.3)
    assert check(tmp_path, layout) == []


def test_double_ring_declared_in_full_passes(tmp_path):
    assert check(tmp_path, draw.double(), "groups_double.toml") == []


def test_double_ring_without_its_ntap_half_fails(tmp_path):
    found = check(tmp_path, draw.double("none"), "groups_double.toml")
    assert found == ["group nmos at (1.000, 0.500) has no closed ntap ring around its ptap ring and its devices alone"]


@pytest.mark.parametrize("outer", ["bars", "corners"])
def test_double_ring_with_its_ntap_half_cut_into_four_bars_fails(tmp_path, outer):
    found = check(tmp_path, draw.double(outer), "groups_double.toml")
    assert found[-1] == ("group nmos at (1.000, 0.500) has no closed ntap ring around its ptap ring and its "
                         "devices alone")
    if outer == "corners":
        assert found[0] == f"open ntap ring at (-2.600, -2.600) to (4.600, 3.600): {WIDTH_FINDING}"
    else:
        assert len(found) == 1


def test_double_ring_with_its_ptap_half_open_fails(tmp_path):
    # the outer ptap ring holds the group's device alone, so only the ntap ring tells it from the group's own
    found = check(tmp_path, draw.double(inner="cut"), "groups_double.toml")
    assert found == ["open ptap ring at (-1.100, -1.100) to (3.100, 2.100): it is open",
                     "group nmos at (1.000, 0.500) has no closed ptap ring inside its ntap ring"]


def test_double_ring_declared_as_a_single_ring_fails(tmp_path):
    found = check(tmp_path, draw.double(), "groups_double_single.toml")
    assert found == ["group nmos at (1.000, 0.500): its cell draws 2 closed rings around its devices alone, "
                     "and the ring groups declare 1"]


def test_group_declared_without_outer_ring_still_passes(tmp_path):
    assert check(tmp_path, draw.double("none"), "groups_double_single.toml") == []
    assert check(tmp_path, draw.nested(), "groups_nested.toml") == []


def test_guard_ring_cell_declares_both_halves_of_its_double_ring(tmp_path):
    cell = CASES.parent / "guard_ring"
    layout = kit.new_layout()
    from_script(cell / "layout.py", layout)
    path = tmp_path / "guard_ring.gds"
    layout.write(str(path))
    _, groups = guard_rings.read_groups(cell / "rings.toml")
    assert [(group.name, group.tap, group.outer) for group in groups] == [("nmos", "ptap", "ntap"),
                                                                          ("pmos", "ntap", None)]
    assert run(path, cell / "rings.toml")[1] == []


@pytest.mark.parametrize("groups, words", [
    ("groups_outer_bad.toml", "has outer 'nwell', not ptap or ntap"),
    ("groups_outer_same.toml", "has outer 'ptap' like its tap"),
    ("groups_outer_list.toml", "has outer \\['ntap'\\], not ptap or ntap"),
    ("groups_outer_misspelt.toml", "must give name, cell and tap, and may give outer"),
])
def test_outer_ring_declaration_is_refused_when_wrong(groups, words):
    with pytest.raises(InputError, match=words):
        guard_rings.read_groups(CASES / groups)


def test_ring_distance_of_two_polygons():
    inner = db.Polygon(db.Box(0, 0, 1000, 1000))
    outer = db.Polygon(db.Box(-2000, -1500, 4000, 3000))
    assert guard_rings.distance_um(inner, outer) == pytest.approx(1.5)
    assert guard_rings.distance_um(outer, inner) == pytest.approx(1.5)


@pytest.mark.parametrize("content", [None, b"", b"\x00\x06\x00\x02garbled" * 8])
def test_unreadable_layout_fails(tmp_path, content):
    path = tmp_path / "broken.gds"
    if content is not None:
        path.write_bytes(content)
    with pytest.raises(InputError):
        run(path, CASES / "groups_none.toml")
    assert main([str(path), "--groups", str(CASES / "groups_none.toml")]) == 2


def test_layout_without_top_cell_fails(tmp_path):
    path = tmp_path / "nothing.gds"
    layout = db.Layout()
    layout.write(str(path))
    with pytest.raises(InputError, match="no top cell"):
        run(path, CASES / "groups_none.toml")


def test_layout_with_two_top_cells_needs_a_name(tmp_path):
    layout = draw.closed()
    layout.create_cell("stray")
    path = tmp_path / "two.gds"
    layout.write(str(path))
    with pytest.raises(InputError, match="2 top cells"):
        run(path, CASES / "groups_none.toml")
    _, found = run(path, CASES / "groups_none.toml", top="case")
    assert found == []


@pytest.mark.parametrize("groups", ["groups_bad_tap.toml", "groups_unknown_key.toml", "groups_no_count.toml",
                                    "groups_no_passives.toml",
                                    "groups_garbled.toml", "groups_absent.toml", "groups_outer_bad.toml",
                                    "groups_outer_same.toml", "groups_outer_list.toml",
                                    "groups_outer_misspelt.toml"])
def test_unreadable_groups_fail(tmp_path, groups):
    path = tmp_path / "case.gds"
    draw.closed().write(str(path))
    with pytest.raises(InputError):
        run(path, CASES / groups)
    assert main([str(path), "--groups", str(CASES / groups)]) == 2


def test_command_reports_each_finding_with_its_place(tmp_path, capsys):
    path = tmp_path / "case.gds"
    draw.gap().write(str(path))
    assert main([str(path), "--groups", str(CASES / "groups_none.toml")]) == 1
    out = capsys.readouterr().out
    assert "case: open ptap ring at (" in out
    assert "guard-ring check failed with" in out
    draw.closed().write(str(path))
    assert main([str(path), "--groups", str(CASES / "groups_none.toml")]) == 0
    assert "guard-ring check passed, 1 MOS and 0 passive devices in 1 closed rings" in capsys.readouterr().out
