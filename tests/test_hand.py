import math
import os
import re
import shutil
import subprocess
from pathlib import Path

import pytest

from katrf import hand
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


# output stage

def test_peak_drain_voltage_by_hand():
    # pi x 1.1 V
    assert hand.peak_drain_voltage(1.1) == pytest.approx(3.4558, abs=1e-4)


def test_load_for_the_output_target():
    # pi^2 x 1.0^2 / (2 x 20 mW) = 246.74 ohm, and 100 ohm takes 49.35 mW
    assert hand.load_resistance(1.0, 0.020) == pytest.approx(246.740, abs=1e-3)
    assert hand.load_power(1.0, 100) == pytest.approx(0.049348, rel=1e-4)
    assert hand.load_power(1.0, hand.load_resistance(1.0, 0.020)) == pytest.approx(0.020, rel=1e-12)
    # twice the supply needs four times the load for the same power
    assert hand.load_resistance(2.0, 0.020) == pytest.approx(4 * hand.load_resistance(1.0, 0.020))


# driver

def test_driver_gain_of_eq_2():
    # 8 x 0.1 mA x 425 ohm = 0.34 V, and the phase of a complex Z_p is kept
    assert hand.driver_output_voltage(8, 1e-4, 425) == pytest.approx(0.34, rel=1e-12)
    assert hand.driver_output_voltage(8, 1e-4, 300 + 300j) == pytest.approx(0.24 + 0.24j, rel=1e-12)


def test_mirror_ratio_with_the_input_pole():
    # the failing case of the design review: gm2 = 20 mS, gm1 = 2.5 mS, R1 = 2.1 kohm (3.0 mS in all)
    # and 0.24 pF (3.62 mS at 2.4 GHz) give 20 / |3.0 + j 3.62| = 4.27, where Eq. 2 says 8
    assert hand.mirror_current_ratio(2.5e-3, 20e-3, 2.4e9, 0.24e-12, 2.1e3) == pytest.approx(4.268, abs=2e-3)
    # with no bias resistor and no capacitance it is gm2 / gm1
    assert hand.mirror_current_ratio(2.5e-3, 20e-3, 1e6, 0.0) == pytest.approx(8.0, rel=1e-12)
    # the pole lowers the ratio as the frequency rises
    low = hand.mirror_current_ratio(2.5e-3, 20e-3, 1e8, 0.24e-12, 2.1e3)
    high = hand.mirror_current_ratio(2.5e-3, 20e-3, 2.4e9, 0.24e-12, 2.1e3)
    assert low > high


# switching loss

def test_switching_loss_of_eq_7():
    # 1/2 x 1 pF x (2 V)^2 = 2 pJ, 4.8 mW at 2.4 GHz
    assert hand.switching_energy(1e-12, 2.0) == pytest.approx(2e-12, rel=1e-12)
    assert hand.switching_loss(1e-12, 2.0, 2.4e9) == pytest.approx(4.8e-3, rel=1e-12)
    assert hand.switching_energy(1e-12, -2.0) == hand.switching_energy(1e-12, 2.0)


@pytest.mark.parametrize("call", [
    lambda: hand.peak_drain_voltage(0), lambda: hand.peak_drain_voltage(-1.0),
    lambda: hand.peak_drain_voltage(float("nan")), lambda: hand.peak_drain_voltage("1.0"),
    lambda: hand.load_resistance(1.0, 0), lambda: hand.load_resistance(True, 0.02),
    lambda: hand.load_power(1.0, -50),
    lambda: hand.driver_output_voltage(0, 1e-4, 425), lambda: hand.driver_output_voltage(8, 1e-4, 0),
    lambda: hand.driver_output_voltage(8, -1e-4, 425), lambda: hand.driver_output_voltage(8, 1e-4, "425"),
    lambda: hand.mirror_current_ratio(0, 20e-3, 2.4e9, 0.24e-12),
    lambda: hand.mirror_current_ratio(2.5e-3, 20e-3, 2.4e9, -1e-15),
    lambda: hand.mirror_current_ratio(2.5e-3, 20e-3, 2.4e9, 0.24e-12, 0),
    lambda: hand.mirror_current_ratio(2.5e-3, 20e-3, 0, 0.24e-12),
    lambda: hand.switching_energy(0, 2.0), lambda: hand.switching_energy(1e-12, float("inf")),
    lambda: hand.switching_loss(1e-12, 2.0, -2.4e9),
    lambda: hand.common_mode_loop_gain(0, 0.25e-12, 2.4e9, 30j, 100),
    lambda: hand.common_mode_loop_gain(0.06, 0.25e-12, 2.4e9, complex('nan'), 100),
    lambda: hand.common_mode_loop_gain(0.06, 0.25e-12, 2.4e9, 30j, '100'),
])
def test_hand_figures_refuse_bad_values(call):
    with pytest.raises(ValueError):
        call()


def test_common_mode_loop_gain_by_hand():
    # 1/(j w Cgd) is -j 100 ohm; with Z_g = 100 ohm and Z_d = j 50 ohm,
    # T = -0.05 x j50 x 100 / (j50 + 100 - j100) = -j250 / (100 - j50) = 1 - j2
    frequency = 2.4e9
    cgd = 1 / (2 * math.pi * frequency * 100)
    gain = hand.common_mode_loop_gain(0.05, cgd, frequency, 50j, 100)
    assert gain.real == pytest.approx(1.0, rel=1e-9)
    assert gain.imag == pytest.approx(-2.0, rel=1e-9)

    # swapping the two networks leaves T as it is, and doubling gm doubles it
    assert hand.common_mode_loop_gain(0.05, cgd, frequency, 100, 50j) == pytest.approx(gain, rel=1e-12)
    assert hand.common_mode_loop_gain(0.1, cgd, frequency, 50j, 100) == pytest.approx(2 * gain, rel=1e-12)