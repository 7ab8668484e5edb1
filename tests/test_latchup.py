import importlib.util
import math
import re
from pathlib import Path

import klayout.db as db
import pytest

from katrf.checks.latchup import derive, findings, main, read

CASES = Path(__file__).resolve().parent / "cases" / "latchup"
spec = importlib.util.spec_from_file_location("latchup_draw", CASES / "draw.py")
draw = importlib.util.module_from_spec(spec)
spec.loader.exec_module(draw)


def check(tmp_path, layout, limit=20.0):
    path = tmp_path / "case.gds"
    layout.write(str(path))
    found, _, _ = findings(*read(path), limit)
    return found


def worst(line):
    return float(re.search(r"lies up to ([0-9.]+) um", line).group(1))


def test_edge_at_the_limit_passes(tmp_path):
    assert check(tmp_path, draw.along(20.0)) == []


def test_edge_one_grid_step_past_the_limit_fails(tmp_path):
    found = check(tmp_path, draw.along(20.005))
    assert len(found) == 1
    assert 20.005 <= worst(found[0]) <= 20.010
    assert "(0.000, 20.000) to (10.000, 20.005)" in found[0]


def test_corner_off_the_axes_just_inside_and_just_past(tmp_path):
    assert math.hypot(12.0, 15.99) < 19.995
    assert check(tmp_path, draw.corner(12.0, 15.99)) == []
    assert math.hypot(12.0, 16.01) > 20.005
    found = check(tmp_path, draw.corner(12.0, 16.01))
    assert len(found) == 1
    assert 20.003 <= worst(found[0]) <= 20.015


def test_wide_shape_near_a_tie_at_one_end_fails_with_the_hand_figure(tmp_path):
    # the kit's deck form, a shape that touches the tie grown by 20 um, passes it
    layout = draw.wide()
    nfet, ties = derive(layout, layout.top_cell())
    assert nfet.not_interacting(ties.sized(20000)).is_empty()

    # hand: the right end lies 60 um along the box and 2 um beyond its left end from the tie
    found = check(tmp_path, layout)
    assert len(found) == 1
    assert 62.0 <= worst(found[0]) <= 62.005
    assert "(18.000, 0.000) to (60.000, 10.000)" in found[0]


@pytest.mark.parametrize("flip", [False, True])
def test_nearest_of_two_ties_decides_in_both_orders(tmp_path, flip):
    found = check(tmp_path, draw.between(21.0, 23.0, flip))
    assert len(found) == 1
    assert 22.0 <= worst(found[0]) <= 22.005
    found = check(tmp_path, draw.between(23.0, 21.0, flip))
    assert 22.0 <= worst(found[0]) <= 22.005


@pytest.mark.parametrize("first, second", [(21.0, 23.0), (23.0, 21.0)])
def test_each_shape_gets_its_own_figure_in_both_orders(tmp_path, first, second):
    found = check(tmp_path, draw.two(first, second))
    assert len(found) == 2
    by_height = {line.split(" to ")[0].split(", ")[-1]: worst(line) for line in found}
    assert first <= by_height["0.000)"] <= first + 0.005
    assert second <= by_height["3.000)"] <= second + 0.005


def test_limit_is_a_parameter(tmp_path):
    assert check(tmp_path, draw.between(21.0, 23.0), limit=22.005) == []
    assert len(check(tmp_path, draw.between(21.0, 23.0), limit=21.995)) == 1


def test_ptap_without_contact_is_no_tie(tmp_path):
    found = check(tmp_path, draw.untied())
    assert found == ["LU.b: N+Activ at (5.000, 0.000) to (6.000, 1.000) has no contacted substrate tie in the layout"]


def test_wells_are_left_out(tmp_path):
    found = check(tmp_path, draw.wells())
    assert len(found) == 1
    assert "(5.000, 0.000) to (6.000, 1.000)" in found[0]
    # hand: the far corner (6, 0) from the tie's corner (0, 40)
    assert math.hypot(6.0, 40.0) <= worst(found[0]) <= math.hypot(6.0, 40.0) + 0.007


def test_command_passes_and_fails(tmp_path, capsys):
    path = tmp_path / "case.gds"
    draw.along(20.0).write(str(path))
    assert main([str(path)]) == 0
    assert "latch-up check passed" in capsys.readouterr().out
    draw.along(20.005).write(str(path))
    assert main([str(path)]) == 1
    assert "latch-up check failed with 1 finding(s)" in capsys.readouterr().out


def test_no_n_diffusion_passes(tmp_path, capsys):
    layout, top, canvas = draw.new()
    draw.tie(canvas, 0.0, 0.0, 1.0, 1.0)
    path = tmp_path / "case.gds"
    layout.write(str(path))
    assert main([str(path)]) == 0
    assert "no N+Activ" in capsys.readouterr().out


def test_missing_empty_garbled_and_ambiguous_inputs_fail(tmp_path, capsys):
    assert main([str(tmp_path / "none.gds")]) == 2
    empty = tmp_path / "empty.gds"
    empty.write_bytes(b"")
    assert main([str(empty)]) == 2
    garbled = tmp_path / "garbled.gds"
    garbled.write_text("this is not a layout\n")
    assert main([str(garbled)]) == 2
    tops = tmp_path / "tops.gds"
    draw.two_tops().write(str(tops))
    assert main([str(tops)]) == 2
    assert main([str(tops), "--top", "nocell"]) == 2
    blank = tmp_path / "blank.gds"
    draw.new()[0].write(str(blank))
    assert main([str(blank)]) == 2
    err = capsys.readouterr().err
    assert err.count("latch-up: ") == 6


@pytest.mark.parametrize("limit", ["0", "-1", "nan", "inf"])
def test_bad_limit_fails(tmp_path, limit):
    path = tmp_path / "case.gds"
    draw.along(20.0).write(str(path))
    assert main([str(path), "--limit", limit]) == 2
