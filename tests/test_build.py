import importlib.util
import os
import subprocess
import sys
from pathlib import Path

import pytest

from katrf import build, kit
from katrf.cap_array import CapArray
from katrf.checks import nets
from katrf.mirror import RatioedMirror
from katrf.resistor import Resistor
from katrf.transistor import Transistor

ROOT = Path(__file__).resolve().parents[1]

# a small pair, as a user writes it
PAIR = """\
cell = "pair"
primitive = "SwitchPair"
fingers = 4
finger_width = 2.0
{extra}

[currents]
drain = 2.0
source = 2.0
gate = 0.5
"""

RING = """
[[ring]]
kind = "{kind}"
names = {names}
"""

SCRIPT = """\
from katrf.switch_pair import Currents, SwitchPair

PAIR = SwitchPair(fingers=4, finger_width=2.0, currents=Currents(2.0, 2.0, 0.5))
{extra}

def draw(layout):
    return PAIR.draw(layout, "pair")
"""


def write(folder, text, name="layout.toml"):
    path = folder / name
    path.write_text(text)
    return path


def refused(path, capsys):
    """The one line of a refused build, which leaves no GDS."""
    out = path.parent / "gds"
    assert build.main([str(path), "--out", str(out)]) == 1
    printed = capsys.readouterr()
    assert printed.out == ""
    [line] = printed.err.splitlines()
    assert line.startswith(f"{path}: ")
    assert not out.exists()
    return line


# refused parameters

@pytest.mark.parametrize("text, words", [
    (PAIR.replace("fingers = 4", "fingers = 16.0"), ["fingers 16.0", "whole even number"]),
    (PAIR.replace("drain = 2.0", 'drain = "5mA"'), ["currents.drain '5mA'", "not a number"]),
    (PAIR.replace("drain = 2.0", "drain = -5"), ["currents.drain -5", "RMS current of 0 mA or more"]),
    (PAIR.format(extra='kit = "nokit"'), ["kit 'nokit'", "not a parameter of SwitchPair"]),
    (PAIR.split("[currents]")[0], ["[currents] is missing"]),
    (PAIR.replace("drain = 2.0", "drian = 2.0"), ["currents.drian 2.0", "not a parameter of Currents"]),
    (PAIR.replace("gate = 0.5\n", ""), ["currents.gate is missing"]),
    (PAIR.format(extra="currents = 5").split("[currents]")[0], ["currents 5", "not a table"]),
    (PAIR.format(extra="") + '\n[[ring]]\nkidn = "ptap"\n', ["ring.kidn 'ptap'", "not a parameter of GuardRing"]),
    (PAIR.replace('primitive = "SwitchPair"', 'primitive = "Switch"'), ["primitive 'Switch' is not one of"]),
    (PAIR.replace('cell = "pair"', "cell = 5"), ["cell 5"]),
])
def test_refused_parameter(tmp_path, capsys, text, words):
    line = refused(write(tmp_path, text.replace("{extra}", "")), capsys)
    for word in words:
        assert word in line


@pytest.mark.parametrize("rings, words", [
    ([("ntap", '["vss"]')], ["ring.kind 'ntap'", "the innermost ring must be ptap"]),
    ([("ptap", '["vdd"]')], ["ring.names ['vdd']", "on the pair's source net vss"]),
    ([("ptap", '["vss"]'), ("ptap", '["vss"]')], ["ring.kind 'ptap' of ring 2", "through the substrate alone"]),
])
def test_refused_ring(tmp_path, capsys, rings, words):
    text = PAIR.format(extra="") + "".join(RING.format(kind=kind, names=names) for kind, names in rings)
    line = refused(write(tmp_path, text), capsys)
    for word in words:
        assert word in line


def test_refused_in_a_script(tmp_path, capsys):
    line = refused(write(tmp_path, SCRIPT.replace("fingers=4", "fingers=3").format(extra=""), "layout.py"), capsys)
    assert "fingers 3: the finger count must be a whole even number" in line


def test_one_line_without_a_traceback(tmp_path):
    path = write(tmp_path, PAIR.replace("fingers = 4", "fingers = 16.0").format(extra=""))
    env = dict(os.environ, PDK=kit.KIT_NAME)
    result = subprocess.run([sys.executable, "-m", "katrf.build", str(path), "--out", str(tmp_path / "gds")],
                            cwd=ROOT, env=env, capture_output=True, text=True)
    assert result.returncode == 1
    assert result.stdout == ""
    assert result.stderr.splitlines() == [f"{path}: fingers 16.0: the finger count must be a whole even number "
                                          "of at least 2"]


# the kit's name

def test_other_kit_refused(tmp_path, capsys, monkeypatch):
    monkeypatch.setenv("PDK", "nokit")
    line = refused(write(tmp_path, PAIR.format(extra="")), capsys)
    assert "PDK 'nokit' is not ihp-sg13g2" in line


def test_pdk_unset(tmp_path, capsys, monkeypatch):
    monkeypatch.delenv("PDK", raising=False)
    path = write(tmp_path, PAIR.format(extra=""))
    assert build.main([str(path), "--out", str(tmp_path / "gds")]) == 0
    assert (tmp_path / "gds" / "pair.gds").exists()
    assert "strip_width_um" in capsys.readouterr().out


# reports

def test_script_reports_its_primitives(tmp_path):
    path = write(tmp_path, SCRIPT.format(extra=""), "layout.py")
    _, module = build.build(path, tmp_path / "gds")
    assert build.report(module) == {"PAIR": module.PAIR.report()}


def test_script_gives_its_own_report(tmp_path):
    path = write(tmp_path, SCRIPT.format(extra="\ndef report():\n    return {'pair': 'own'}\n"), "layout.py")
    _, module = build.build(path, tmp_path / "gds")
    assert build.report(module) == {"pair": "own"}


def test_core_reports_its_primitives():
    spec = importlib.util.spec_from_file_location("layout_core_report", ROOT / "layout" / "cmcd_pa.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    figures = build.report(module)
    assert {"SWITCH", "TANK", "SERIES", "DAMPER", "COUPLING", "TAIL", "TANK_RESISTOR"} <= set(figures)
    assert figures["SWITCH"] == module.SWITCH.report()


# default cell names

@pytest.mark.parametrize("make, name", [
    (lambda: CapArray(), "cap_array"),
    (lambda: Resistor(), "resistor"),
    (lambda: Transistor(), "transistor"),
    (lambda: RatioedMirror(reference=1, output=2, current=0.1), "mirror"),
])
def test_default_names_unique(make, name):
    layout = kit.new_layout()
    device = make()
    cells = [device.draw(layout).name for _ in range(3)]
    assert cells == [name, f"{name}_2", f"{name}_3"]
    assert all("$" not in cell.name for cell in layout.each_cell() if not cell.is_pcell_variant())


# rings joined in metal

@pytest.mark.parametrize("text", [
    PAIR.format(extra="") + RING.format(kind="ptap", names='["vss"]'),
    PAIR.format(extra="") + '\n[[ring]]\nkind = "ptap"\ndouble = true\nnames = ["vss", "vdd"]\n',
    PAIR.format(extra='kind = "pmos"\nnames = ["outp", "outn", "gatep", "gaten", "vdd"]')
    + RING.format(kind="ntap", names='["vdd"]') + RING.format(kind="ptap", names='["vss"]'),
])
def test_pair_in_its_rings_is_one_piece(tmp_path, capsys, text):
    out, _ = build.build(write(tmp_path, text), tmp_path / "gds")
    assert nets.main([str(out)]) == 0
    assert "pair: net check passed" in capsys.readouterr().out


def test_primitive_without_a_tie_keeps_its_ring_apart(tmp_path):
    text = 'cell = "mirror"\nprimitive = "RatioedMirror"\nreference = 1\noutput = 2\n' \
        + RING.format(kind="ptap", names='["vss"]')
    out, mirror = build.build(write(tmp_path, text), tmp_path / "gds")
    assert not hasattr(mirror, "join_ring")
    found, pieces = nets.NetCheck(out).findings()
    assert found == [] and len(pieces["vss"]) == 1
