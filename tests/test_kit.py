import os
import shutil
import subprocess
import sys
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


def test_other_kit_refused(monkeypatch):
    monkeypatch.setenv("PDK", "nokit")
    with pytest.raises(kit.KitError, match="PDK 'nokit' is not ihp-sg13g2"):
        kit.new_layout()
    with pytest.raises(kit.KitError, match="nokit"):
        kit.kit_root()


@pytest.mark.parametrize("pdk", [None, "", kit.KIT_NAME])
def test_pdk_unset_or_this_kit(monkeypatch, pdk):
    if pdk is None:
        monkeypatch.delenv("PDK", raising=False)
    else:
        monkeypatch.setenv("PDK", pdk)
    assert kit.new_layout().technology_name == kit.TECHNOLOGY
    assert kit.kit_root().name == kit.KIT_NAME


def test_unused_cell_name():
    layout = kit.new_layout()
    assert kit.unused_cell_name(layout, "pair") == "pair"
    layout.create_cell("pair")
    layout.create_cell("pair_2")
    assert kit.unused_cell_name(layout, "pair") == "pair_3"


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


# side by side

SIDE_BY_SIDE = ["switch_pair", "switch_pair_oneside", "switch_pair_pmos", "switch_pair_core", "guard_ring",
                "cap_array", "resistor", "mirror_nmos"]
ROUNDS = 3

TEMP_SCRIPT = """\
import tempfile
from katrf import kit

tempfile.tempdir = None
before = tempfile.gettempdir()
kit.load_pcells()
print("temp", before, tempfile.gettempdir())
"""


def layout_file(cell):
    [path] = (ROOT / "tests" / "cases" / cell).glob("layout.*")
    return path


def test_kit_import_keeps_the_callers_temp_folder(tmp_path):
    shared = tmp_path / "shared"
    shared.mkdir()
    env = dict(os.environ, TMPDIR=str(shared))
    result = subprocess.run([sys.executable, "-c", TEMP_SCRIPT], cwd=ROOT, env=env, capture_output=True, text=True)
    assert result.returncode == 0, result.stderr
    [line] = [line.split() for line in result.stdout.splitlines() if line.startswith("temp ")]
    assert line[1:] == [str(shared), str(shared)]
    assert list(shared.iterdir()) == []


def test_eight_builds_side_by_side(tmp_path):
    # one shared temp folder, as signoff's fault copies and make -j have it
    shared = tmp_path / "shared"
    shared.mkdir()
    env = dict(os.environ, TMPDIR=str(shared))
    for round_number in range(ROUNDS):
        out = tmp_path / f"round{round_number}"
        processes = [subprocess.Popen([sys.executable, "-m", "katrf.build", str(layout_file(cell)), "--out", str(out)],
                                      cwd=ROOT, env=env, stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True)
                     for cell in SIDE_BY_SIDE]
        outputs = [process.communicate()[0] for process in processes]
        failed = [f"{cell}: {output}" for cell, process, output in zip(SIDE_BY_SIDE, processes, outputs)
                  if process.returncode != 0]
        assert failed == [], f"round {round_number}"
        assert sorted(path.stem for path in out.glob("*.gds")) == sorted(SIDE_BY_SIDE)
        assert list(shared.iterdir()) == [], f"round {round_number} left files in the temp folder"


def test_make_gds_in_parallel(tmp_path):
    program = shutil.which("make")
    assert program, "make is not on PATH"

    # a copy of the sources, so that the repository's own build folder is left alone
    copy = tmp_path / "copy"
    copy.mkdir()
    shutil.copy(ROOT / "Makefile", copy)
    shutil.copytree(ROOT / "katrf", copy / "katrf", ignore=shutil.ignore_patterns("__pycache__"))
    shutil.copytree(ROOT / "tests" / "cases", copy / "tests" / "cases")
    shutil.copytree(ROOT / "layout", copy / "layout")
    shared = tmp_path / "shared"
    shared.mkdir()
    env = dict(os.environ, TMPDIR=str(shared))
    result = subprocess.run([program, "-j8", "gds", f"PYTHON={sys.executable}"], cwd=copy, env=env,
                            capture_output=True, text=True)
    assert result.returncode == 0, result.stdout + result.stderr
    made = sorted(path.stem for path in (copy / "build" / "gds").glob("*.gds"))
    cells = [path.parent.name for path in (copy / "tests" / "cases").glob("*/layout.*")]
    assert made == sorted(cells + [path.stem for path in (copy / "layout").glob("*.py")])
    assert list(shared.iterdir()) == []
