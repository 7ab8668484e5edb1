import math
import os
import re
import shutil
import subprocess
from pathlib import Path

import pytest

from katrf.hand import (common_mode_loop_gain, driver_output_voltage, load_power, load_resistance, mirror_current_ratio,
                        peak_drain_voltage, switching_energy, switching_loss)

CASES = Path(__file__).parent / "cases" / "hand"
MODELS = Path(__file__).parents[1] / "models"

SUPPLY = 1.0
TARGET_POWER = 20e-3
FREQUENCY = 2.4e9
LOAD_IMPEDANCE = 100.0
INPUT_AC = 10e-6


def simulate(deck, folder, parameters=None, includes=()):
    if shutil.which("ngspice") is None:
        pytest.fail("ngspice is not on PATH")
    pdk_root = os.environ.get("PDK_ROOT", "/opt/pdk")
    shutil.copy(Path(pdk_root) / "ihp-sg13g2" / "libs.tech" / "ngspice" / ".spiceinit", folder)
    for include in includes:
        shutil.copy(include, folder)

    text = deck.read_text()
    for name, value in (parameters or {}).items():
        text, count = re.subn(rf"^\.param {name} = \S+$", f".param {name} = {value!r}", text, flags=re.M)
        assert count == 1, f"{deck.name} has no .param {name} line"
    (folder / deck.name).write_text(text)

    environment = dict(os.environ, PDK_ROOT=pdk_root, PDK="ihp-sg13g2", OMP_NUM_THREADS="1")
    result = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, env=environment,
                            capture_output=True, text=True, timeout=300)
    log = result.stdout + result.stderr
    assert result.returncode == 0, log[-3000:]
    assert not re.search(r"^(error|warning: singular)", log, re.M | re.I), log[-3000:]
    return {name: float(value) for name, value in re.findall(r"^(\w+) = (\S+)$", result.stdout, re.M)}


# cmcd output stage

@pytest.fixture(scope="module")
def stage(tmp_path_factory):
    load = load_resistance(SUPPLY, TARGET_POWER)
    return load, simulate(CASES / "cmcd_stage.sp", tmp_path_factory.mktemp("cmcd_stage"), {"rload": load})


def test_peak_drain_voltage_against_the_stage(stage):
    _, figures = stage

    # settled, and switching at zero voltage
    assert figures["peak_late"] == pytest.approx(figures["peak_early"], rel=2e-3)
    assert abs(figures["crossing_offset"]) < 10e-12

    # pi x 1.0 V = 3.142 V
    by_hand = peak_drain_voltage(SUPPLY)
    assert by_hand == pytest.approx(3.1416, rel=1e-4)
    assert figures["peak_late"] == pytest.approx(by_hand, rel=0.05)


def test_load_resistance_against_the_stage(stage):
    load, figures = stage

    # pi^2 x 1.0 V^2 / (2 x 20 mW) = 246.7 ohm differential
    assert load == pytest.approx(246.74, rel=1e-4)
    assert load_power(SUPPLY, load) == pytest.approx(TARGET_POWER)

    # fundamental of the differential load voltage over the last 10 cycles
    error_db = 10 * math.log10(figures["pout_fundamental"] / TARGET_POWER)
    assert abs(error_db) < 1


# nmos mirror, Eq. 2 and its input pole

@pytest.fixture(scope="module")
def mirror(tmp_path_factory):
    parameters = {"zp": LOAD_IMPEDANCE, "input_ac": INPUT_AC}
    return simulate(CASES / "mirror_ac.sp", tmp_path_factory.mktemp("mirror_ac"), parameters)


def test_driver_output_voltage_against_the_mirror(mirror):
    # one vds on both sides, so the 1:8 of the widths is the ratio of the gm
    assert mirror["vds_output"] == pytest.approx(mirror["vds_input"], abs=0.05)

    # 8 x 10 uA x 100 ohm = 8 mV at 100 MHz
    by_hand = driver_output_voltage(8, INPUT_AC, LOAD_IMPEDANCE)
    assert by_hand == pytest.approx(8e-3)
    assert mirror["vout_100m"] == pytest.approx(by_hand, rel=0.10)


def input_node_capacitance(figures):
    # with the output at ac ground its cgd is one more capacitance to ground at the gate node
    return (figures["cgs_input"] + figures["cgb_input"] + figures["cjd_input"]
            + figures["cgs_output"] + figures["cgd_output"] + figures["cgb_output"])


def test_mirror_current_ratio_against_the_mirror(mirror):
    # about 3.6 at 2.4 GHz against 8 at low frequency, from 1.29 mS, 10.3 mS and 168 fF.
    # with cgs alone (133 fF) the ratio would come out 4.3, 19 % high
    by_hand = mirror_current_ratio(mirror["gm_input"], mirror["gm_output"], FREQUENCY,
                                   input_node_capacitance(mirror))
    assert by_hand < 0.8 * 8
    assert mirror["iout_2g4"] / INPUT_AC == pytest.approx(by_hand, rel=0.10)


def test_mirror_current_ratio_with_the_miller_load(mirror):
    # the output cgd counts 1 + gm2 Zp (about 2.0) times when the drain swings over Zp, 3.2 by hand
    miller = mirror["cgd_output"] * mirror["gm_output"] * LOAD_IMPEDANCE
    by_hand = mirror_current_ratio(mirror["gm_input"], mirror["gm_output"], FREQUENCY,
                                   input_node_capacitance(mirror) + miller)
    simulated = mirror["vout_2g4"] / (INPUT_AC * LOAD_IMPEDANCE)
    assert simulated == pytest.approx(by_hand, rel=0.10)


# switch closing on a charged cap_cmim, Eq. 7

def cmim_capacitance(width_um, length_um):
    # cap_typ corner of cmim_core, 1.5 fF/um^2 of area and 40 aF/um along each side
    return 1.5e-15 * width_um * length_um + 2 * 40e-18 * (width_um + length_um)


@pytest.fixture(scope="module")
def discharges(tmp_path_factory):
    return {volts: simulate(CASES / "switch_energy.sp", tmp_path_factory.mktemp(f"switch_energy_{volts:g}v"),
                            {"precharge": volts})
            for volts in (1.0, 2.0)}


def test_switching_energy_against_a_discharge(discharges):
    # 40 um x 40 um is 2.4 pF of area and 6.4 fF of edge
    capacitance = cmim_capacitance(40, 40)
    assert capacitance == pytest.approx(2.4064e-12, rel=1e-4)

    for volts, figures in discharges.items():
        assert figures["start"] == pytest.approx(volts, rel=1e-3)
        assert abs(figures["final"]) < 1e-3 * volts

        # 1.203 pJ at 1 V and 4.813 pJ at 2 V
        assert figures["dissipated"] == pytest.approx(switching_energy(capacitance, volts), rel=0.10)

    # once a cycle at 2.4 GHz from 1 V, 2.89 mW
    assert switching_loss(capacitance, 1.0, FREQUENCY) == pytest.approx(
        discharges[1.0]["dissipated"] * FREQUENCY, rel=0.10)


def test_switching_energy_goes_with_the_square(discharges):
    # twice the voltage, four times the energy
    assert discharges[2.0]["dissipated"] / discharges[1.0]["dissipated"] == pytest.approx(4, rel=0.05)
    assert switching_energy(1e-12, 2.0) / switching_energy(1e-12, 1.0) == pytest.approx(4)


# testbench inductor

def test_inductor_q10(tmp_path):
    figures = simulate(CASES / "inductor_q10.sp", tmp_path, includes=[MODELS / "inductor_q10.spice"])

    # 2.4 nH at 2.4 GHz is 36.19 ohm, so 3.619 ohm in series and |Z| = 36.37 ohm
    reactance = 2 * math.pi * FREQUENCY * 2.4e-9
    resistance = reactance / 10
    assert figures["quality"] == pytest.approx(10, rel=0.01)
    assert figures["magnitude"] == pytest.approx(math.hypot(resistance, reactance), rel=0.01)
    assert figures["resistance_dc"] == pytest.approx(resistance, rel=0.01)


# common-mode loop gain

def test_common_mode_loop_gain_against_ac(tmp_path):
    gm, cgd, cgs, cdb, cdrv, ldrv = 57.7e-3, 0.245e-12, 0.96e-12, 0.163e-12, 0.16e-12, 2.4e-9
    figures = simulate(CASES / "cm_loop.sp", tmp_path)

    omega = 2 * math.pi * FREQUENCY

    def capacitor(value):
        return 1 / complex(0, omega * value)

    def inductor(value):
        return complex(omega * value / 10, omega * value)

    def parallel(*impedances):
        return 1 / sum(1 / impedance for impedance in impedances)

    drain = parallel(inductor(1.8e-9), capacitor(cdb), capacitor(0.6e-12) + 204)
    driver = parallel(inductor(ldrv), capacitor(cdrv), capacitor(0.6e-12) + 110)
    gate = parallel(capacitor(cgs), 2000, capacitor(6.1e-12) + driver)
    gain = common_mode_loop_gain(gm, cgd, FREQUENCY, drain, gate)

    simulated = complex(figures["loop_real"], figures["loop_imag"])
    assert abs(gain - simulated) < 1e-3 * abs(simulated)
