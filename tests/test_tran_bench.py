import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

import numpy
import pytest

from katrf.measure import record, tran

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
SETTLE = re.compile(r"^let settle_cycles = \d+$", re.M)

# a bench whose bias network changes gets its record compared with one a time constant later;
# stage.sp: 2 kohm x (6 pF + 1.05 pF of gate) = 14.1 ns, 34 periods at 2.4 GHz;
# the core's tran bench: 2 kohm x (6.1 pF of C5 + 1.4 pF of gate) = 15 ns, 36 periods
BENCHES = [
    pytest.param(CASES / "measure_tran" / "stage.sp", 100, 34, id="stage"),
    pytest.param(ROOT / "benches" / "tran.sp", 110, 36, id="core_tran"),
]

# signoff supplies these to a bench of the core; a run outside it needs them in the deck
CORE_HEADER = """.lib cornerMOShv.lib mos_tt
.lib cornerRES.lib res_typ
.lib cornerCAP.lib cap_typ
.temp 27
.param vdd = 1.0
.options reltol=1e-4
.include inductor_q10.spice
.include cmcd_pa.spice
"""


def simulate(deck, folder, settle_cycles):
    if shutil.which("ngspice") is None:
        pytest.fail("ngspice is not on PATH")
    folder.mkdir(parents=True, exist_ok=True)
    pdk_root = os.environ.get("PDK_ROOT", "/opt/pdk")
    shutil.copy(Path(pdk_root) / "ihp-sg13g2" / "libs.tech" / "ngspice" / ".spiceinit", folder)
    shutil.copy(ROOT / "models" / "inductor_q10.spice", folder)
    text, count = SETTLE.subn(f"let settle_cycles = {settle_cycles}", deck.read_text())
    assert count == 1, f"{deck.name} sets settle_cycles {count} times"
    if "cmcd_pa" in text:
        shutil.copy(ROOT / "cells" / "cmcd_pa.spice", folder)
        title, rest = text.split("\n", 1)
        text = f"{title}\n{CORE_HEADER}{rest}"
    (folder / deck.name).write_text(text)
    environment = dict(os.environ, PDK_ROOT=pdk_root, PDK="ihp-sg13g2", OMP_NUM_THREADS="1")
    result = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, env=environment,
                            capture_output=True, text=True, timeout=600)
    assert result.returncode == 0, result.stdout[-2000:] + result.stderr[-2000:]
    assert "error" not in result.stdout.lower(), result.stdout[-2000:]
    return folder / "record.txt"


def measure(module, *arguments):
    result = subprocess.run([sys.executable, "-m", f"katrf.measure.{module}", *arguments],
                            capture_output=True, text=True)
    figures = dict(re.findall(r"^(\w+) = (\S+)$", result.stdout, re.M))
    return result, {name: float(value) for name, value in figures.items()}


@pytest.fixture(scope="module")
def records(tmp_path_factory):
    folder = tmp_path_factory.mktemp("bench")
    found = {}
    for entry in BENCHES:
        deck, settle_cycles, constant = entry.values
        found[entry.id] = (simulate(deck, folder / f"{entry.id}_early", settle_cycles),
                           simulate(deck, folder / f"{entry.id}_late", settle_cycles + constant))
    return found


@pytest.mark.parametrize("deck, settle_cycles, constant", BENCHES)
def test_record_agrees_with_one_a_time_constant_later(records, request, deck, settle_cycles, constant):
    early, late = records[request.node.callspec.id]
    result, figures = measure("settle", "--record", str(early), str(late))
    assert result.returncode == 0, result.stderr
    assert abs(figures["later_drift_db"]) <= 0.05


def test_tran_post_script_on_the_test_stage(records):
    early, _ = records["stage"]
    result, figures = measure("tran", "--record", str(early))
    assert result.returncode == 0, result.stderr
    # a run of this deck gave 13.19 dBm, 54.8 %, 2.09 V and 2.23 V; the bounds are wide of that but
    # catch a factor of 2 in power or efficiency
    assert 12.0 < figures["pout_dbm"] < 14.5
    assert 45 < figures["drain_eff_pct"] < 65
    assert figures["vds_peak"] < figures["vdg_peak"] < 3.6


def test_fft_and_vi_power_on_one_simulated_record(records):
    # every harmonic's FFT power added up is the mean of v^2 / R, which v times i must equal
    early, _ = records["stage"]
    vectors = record.read(early)
    keep = record.window(vectors["time"], 2.4e9, 32)
    voltage = (vectors["v(loadp)"] - vectors["v(loadn)"])[keep]
    bins = numpy.abs(numpy.fft.rfft(voltage) / len(voltage)) ** 2
    total = (bins[0] + 2 * bins[1:].sum()) / 50
    product = tran.vi_power(voltage, vectors["i(vload)"][keep])
    assert 10 * numpy.log10(product / total) == pytest.approx(0, abs=0.01)
    assert tran.fft_power(voltage, 50, 32) < product


def test_short_record_agrees_with_the_full_one(records):
    # the mc bench keeps 8 periods; on this stage they must give the 32-period power within 0.1 dB
    early, _ = records["stage"]
    _, full = measure("tran", "--record", str(early))
    result, short = measure("mc", "--record", str(early), "--cycles", "8",
                            "--pout-floor-dbm", "7", "--eff-floor-pct", "25")
    assert result.returncode == 0, result.stderr
    assert short["pout_dbm"] == pytest.approx(full["pout_dbm"], abs=0.1)
    assert short["pass"] == 1


def test_zvs_post_script_on_the_test_stage(records):
    # the gates swing about 1.0 V around a 1.0 V bias, so they cross 0.7 V well before the drain reaches 0
    early, _ = records["stage"]
    result, figures = measure("zvs", "--record", str(early), "--vth", "0.7", "--frequency", "2.4e9",
                              "--cycles", "32")
    assert result.returncode == 0, result.stderr
    assert figures["vds_peak_v"] == pytest.approx(measure("tran", "--record", str(early))[1]["vds_peak"], rel=1e-6)
    assert 0 < figures["vds_on_ratio"] < 1
