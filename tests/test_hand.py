import os
import re
import shutil
import subprocess
from pathlib import Path

import pytest

from katrf.hand import gate_resistance

CASE = Path(__file__).parent / "cases" / "switch_study" / "psp_ngcon.sp"


def test_gate_resistance_by_hand():
    # 7 ohm/sq x 5 um / 0.45 um = 77.78 ohm a finger, over 24 fingers
    assert gate_resistance(7, 5, 0.45, 24, ends=2) == pytest.approx(77.78 / 12 / 24, rel=1e-3)
    assert gate_resistance(7, 5, 0.45, 24, ends=1) == pytest.approx(77.78 / 3 / 24, rel=1e-3)
    # two contacts of 15 ohm at each of two ends add 15 / 4 a finger
    assert gate_resistance(7, 5, 0.45, 24, 2, 15, 2) == pytest.approx((77.78 / 12 + 3.75) / 24, rel=1e-3)


def test_gate_resistance_single_finger():
    # one finger of 77.78 ohm, fed from both ends and from one
    assert gate_resistance(7, 5, 0.45, 1, ends=2) == pytest.approx(77.78 / 12, rel=1e-3)
    assert gate_resistance(7, 5, 0.45, 1, ends=1) == pytest.approx(77.78 / 3, rel=1e-3)
    with pytest.raises(ValueError, match="finger count 0"):
        gate_resistance(7, 5, 0.45, 0)


@pytest.mark.parametrize("arguments", [
    (0, 5, 0.45, 24), (7, -5, 0.45, 24), (7, 5, float("nan"), 24), (7, 5, 0.45, 0),
    (7, 5, 0.45, 2.5), ("7", 5, 0.45, 24), (7, 5, 0.45, 24, 3), (7, 5, 0.45, True),
])
def test_gate_resistance_refuses(arguments):
    with pytest.raises(ValueError):
        gate_resistance(*arguments)


def run_ngspice(deck, folder):
    if shutil.which("ngspice") is None:
        pytest.fail("ngspice is not on PATH")
    pdk_root = os.environ.get("PDK_ROOT", "/opt/pdk")
    shutil.copy(Path(pdk_root) / "ihp-sg13g2" / "libs.tech" / "ngspice" / ".spiceinit", folder)
    shutil.copy(deck, folder)
    environment = dict(os.environ, PDK_ROOT=pdk_root, PDK="ihp-sg13g2", OMP_NUM_THREADS="1")
    result = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, env=environment,
                            capture_output=True, text=True, timeout=300)
    figures = dict(re.findall(r"^(\w+) = (\S+)$", result.stdout, re.M))
    assert result.returncode == 0, result.stdout[-2000:] + result.stderr[-2000:]
    return {name: float(value) for name, value in figures.items()}


def test_gate_resistance_against_the_model(tmp_path):
    # the model's own gate sheet resistance (rshg = 20 ohm/sq); its fixed part rgo is the same in both
    figures = run_ngspice(CASE, tmp_path)
    simulated = figures["rg_one_ohm"] - figures["rg_two_ohm"]
    by_hand = gate_resistance(20, 5, 0.45, 24, ends=1) - gate_resistance(20, 5, 0.45, 24, ends=2)
    assert by_hand == pytest.approx(2.315, rel=1e-3)
    assert simulated == pytest.approx(by_hand, rel=0.05)
