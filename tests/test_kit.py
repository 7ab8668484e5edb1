import os
import shutil
import subprocess
from pathlib import Path

import pytest

from katrf import kit

ROOT = Path(__file__).resolve().parents[1]

SCRIPT = """\
from katrf import kit

layout = kit.new_layout()
cell = kit.pcell(layout, "nmosHV", w="1u", l="0.45u", ng=1)
box = cell.dbbox()
print("bbox", box.left, box.bottom, box.right, box.top)
"""


def shape_count(layout, cell, name):
    count = 0
    iterator = cell.begin_shapes_rec(kit.layer(layout, name))
    while not iterator.at_end():
        count += 1
        iterator.next()
    return count


# pcells and rules

def test_pcells_load():
    assert kit.load_pcells() is not None
    layout = kit.new_layout()
    cell = kit.pcell(layout, "nmosHV", w="1u", l="0.45u", ng=1)
    assert not cell.bbox().empty()
    for name in ("Activ", "GatPoly", "Cont", "Metal1", "ThickGateOx"):
        assert shape_count(layout, cell, name) > 0, name


def test_unknown_pcell():
    with pytest.raises(kit.KitError, match="nodevice"):
        kit.pcell(kit.new_layout(), "nodevice", w="1u")


def test_rule_from_kit():
    assert kit.rule("M1_b") == pytest.approx(0.18)
    with pytest.raises(kit.KitError, match="nokey"):
        kit.rule("nokey")


# finger width

@pytest.mark.parametrize("width, words", [
    (0.29, "0.29"),
    (0.305, "0.305"),
    ("abc", "'abc'"),
    (None, "None"),
    (float("nan"), "nan"),
    (float("inf"), "inf"),
])
def test_finger_width_refused(width, words):
    with pytest.raises(ValueError) as error:
        kit.check_finger_width(width)
    assert words in str(error.value)


@pytest.mark.parametrize("width", [0.3, 0.31, 5.0])
def test_finger_width_accepted(width):
    assert kit.check_finger_width(width) == width


# kit location

def test_unknown_kit():
    with pytest.raises(kit.KitError, match="nokit"):
        kit.kit_root("nokit")


def test_pdk_root_unset(monkeypatch):
    monkeypatch.delenv("PDK_ROOT", raising=False)
    with pytest.raises(kit.KitError, match="PDK_ROOT"):
        kit.kit_root()
    with pytest.raises(kit.KitError):
        kit.load_rules()


# klayout's own python

def test_pcells_in_klayout(tmp_path):
    program = shutil.which("klayout")
    assert program, "klayout is not on PATH"
    script = tmp_path / "script.py"
    script.write_text(SCRIPT)

    # klayout here does not pass PYTHONPATH to its own interpreter, so the path also goes in KLAYOUT_PYTHONPATH
    env = dict(os.environ, PYTHONPATH=str(ROOT), KLAYOUT_PYTHONPATH=str(ROOT))
    env.pop("KLAYOUT_PATH", None)
    result = subprocess.run([program, "-zz", "-r", str(script)], env=env, cwd=tmp_path,
                            capture_output=True, text=True, timeout=120)
    assert result.returncode == 0, result.stdout + result.stderr

    lines = [line.split() for line in result.stdout.splitlines() if line.startswith("bbox ")]
    assert len(lines) == 1, result.stdout
    left, bottom, right, top = map(float, lines[0][1:])
    layout = kit.new_layout()
    box = kit.pcell(layout, "nmosHV", w="1u", l="0.45u", ng=1).dbbox()
    assert (left, bottom, right, top) == pytest.approx((box.left, box.bottom, box.right, box.top))
    assert top - bottom > 1.0 and right - left > 0.45


def test_cut_rules():
    assert kit.cut_rules("Via1") == (0.19, 0.22, 0.01, 0.05)
    assert kit.cut_rules("Via1", array=True)[1] == 0.29
    assert kit.cut_rules("Cont") == (0.16, 0.18, 0.07, 0.05)
    assert kit.cut_rules("TopVia1")[0] == 0.42
    with pytest.raises(kit.KitError, match="Metal9"):
        kit.cut_rules("Metal9")
