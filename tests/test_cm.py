import functools
import io
import math
import os
import subprocess
import sys
from pathlib import Path

import numpy
import pytest

from katrf.measure import cm, record
from katrf.measure.record import RecordError

ROOT = Path(__file__).resolve().parents[1]
RING = 2.3e9
STEP = 2e-12
KICK = 1e-9

# |sin| of the ring peaks every 1 / (2 f) = 0.2174 ns after the kick; the first peak in the early
# window (1.5 to 2.5 ns) is the 7.5th at 1.6304 ns, the first in the late window (18 to 20 ns) the
# 83.5th at 18.1522 ns, so the damped sine gives exp(-76 / (2 f tau)) whatever its amplitude
EARLY_PEAK = 7.5 / (2 * RING)
LATE_PEAK = 83.5 / (2 * RING)


def tau_of(ratio):
    return (LATE_PEAK - EARLY_PEAK) / math.log(1 / ratio)


@functools.lru_cache(maxsize=None)
def kick(tau=4e-9, amplitude=0.01, level=0.0, end=21.2e-9):
    # a 0.3 V differential carrier rides on both drains and must cancel in the common mode
    time = numpy.arange(round(end / STEP) + 1) * STEP
    after = numpy.clip(time - KICK, 0, None)
    ring = amplitude * numpy.exp(-after / tau) * numpy.sin(2 * numpy.pi * RING * after)
    differential = 0.3 * numpy.sin(2 * numpy.pi * 2.4e9 * time)
    text = io.StringIO()
    numpy.savetxt(text, numpy.column_stack([time, level + ring + differential, level + ring - differential]),
                  fmt="%.12e", header="time v(outp) v(outn)", comments="")
    return text.getvalue()


def impedance(least=20.0, at=10, points=21):
    frequency = numpy.geomspace(0.5e9, 10e9, points)
    resistance = 30 + 20 * numpy.linspace(-1, 1, points) ** 2
    resistance[at] = least
    reactance = 2 * numpy.pi * frequency * 1e-9 - 1 / (2 * numpy.pi * frequency * 2e-12)
    rows = zip(frequency, resistance, reactance)
    return "frequency v(outp) v(outp)\n" + "".join(f"{f:.12e} {r:.12e} {x:.12e}\n" for f, r, x in rows)


def folder(path, kicks=None, impedances=None):
    kicks = kicks or {}
    impedances = impedances or {}
    for run in cm.KICK_RUNS:
        (path / f"cm_kick_{run}.txt").write_text(kicks.get(run, kick()))
    for run in cm.IMPEDANCE_RUNS:
        (path / f"cm_impedance_{run}.txt").write_text(impedances.get(run, impedance()))
    return path


def run(path, *options):
    return subprocess.run([sys.executable, "-m", "katrf.measure.cm", *options], cwd=ROOT, capture_output=True,
                          text=True, timeout=60, env=dict(os.environ, SIGNOFF_DIR=str(path)))


# decay

def test_decay_by_hand(tmp_path):
    # tau = 4 ns: exp(-(18.1522 - 1.6304) / 4) = 0.01607
    expected = math.exp(-(LATE_PEAK - EARLY_PEAK) / 4e-9)
    found = cm.figures(folder(tmp_path))
    for run in cm.KICK_RUNS:
        assert found[f"cm_decay_{run}"] == pytest.approx(expected, rel=0.02)
    assert found["cm_decay"] == pytest.approx(expected, rel=0.02)
    assert found["cm_decay"] != pytest.approx(2 * expected, rel=0.02)
    assert found["cm_decay"] != pytest.approx(expected / 2, rel=0.02)
    assert found["cm_decay"] != pytest.approx(1 / expected, rel=0.02)


@pytest.mark.parametrize("ratio", [0.0098, 0.0102])
def test_decay_just_past_the_row(tmp_path, ratio):
    decay = cm.figures(folder(tmp_path, kicks={run: kick(tau_of(ratio)) for run in cm.KICK_RUNS}))["cm_decay"]
    assert decay == pytest.approx(ratio, rel=2e-3)
    assert (decay <= 0.01) == (ratio < 0.01)


@pytest.mark.parametrize("worst", [cm.KICK_RUNS[0], cm.KICK_RUNS[-1]])
def test_worst_decay_first_and_last(tmp_path, worst):
    kicks = {run: kick(tau_of(0.008 if run == worst else 0.005)) for run in cm.KICK_RUNS}
    found = cm.figures(folder(tmp_path, kicks=kicks))
    assert found["cm_decay"] == pytest.approx(0.008, rel=2e-3)
    assert found[f"cm_decay_{worst}"] == found["cm_decay"]


def test_rest_level_left_out():
    # the same ring around 0 V and around the 1.2 V the drains rest at
    source = record.parse(kick())
    lifted = record.parse(kick(level=1.2))
    windows = KICK, [1.5e-9, 2.5e-9], [18e-9, 20e-9]
    assert cm.decay(lifted, *windows) == pytest.approx(cm.decay(source, *windows), rel=1e-6)


# resistance

@pytest.mark.parametrize("least", [-0.05, 0.05])
def test_resistance_just_past_the_row(tmp_path, least):
    found = cm.figures(folder(tmp_path, impedances={cm.IMPEDANCE_RUNS[1]: impedance(least)}))
    assert found["cm_resistance_ohm"] == pytest.approx(least, abs=1e-9)
    assert (found["cm_resistance_ohm"] >= 0) == (least > 0)


@pytest.mark.parametrize("least", [cm.IMPEDANCE_RUNS[0], cm.IMPEDANCE_RUNS[-1]])
def test_least_resistance_first_and_last_run(tmp_path, least):
    found = cm.figures(folder(tmp_path, impedances={least: impedance(12.0)}))
    assert found["cm_resistance_ohm"] == pytest.approx(12.0, abs=1e-9)
    assert found[f"cm_resistance_{least}_ohm"] == found["cm_resistance_ohm"]


@pytest.mark.parametrize("at, ghz", [(0, 0.5), (-1, 10.0)])
def test_least_at_first_and_last_point(at, ghz):
    ohm, hertz = cm.resistance(record.parse(impedance(12.0, at)))
    assert ohm == pytest.approx(12.0, abs=1e-9)
    assert hertz / 1e9 == pytest.approx(ghz, rel=1e-9)


# command

def test_post_script_reads_the_run_folder(tmp_path):
    # 20 ohm at point 10 of 21 from 0.5 to 10 GHz, 20 ** 0.5 times 0.5 GHz = 2.23607 GHz
    result = run(folder(tmp_path))
    assert result.returncode == 0, result.stderr
    found = dict(line.split(" = ") for line in result.stdout.splitlines())
    names = [f"cm_decay_{run}" for run in cm.KICK_RUNS] + ["cm_decay"]
    names += [f"cm_resistance_{run}_{unit}" for run in cm.IMPEDANCE_RUNS for unit in ("ohm", "ghz")]
    assert list(found) == names + ["cm_resistance_ohm"]
    assert float(found["cm_decay"]) == pytest.approx(math.exp(-(LATE_PEAK - EARLY_PEAK) / 4e-9), rel=0.02)
    assert found["cm_resistance_ohm"] == "20"
    assert found["cm_resistance_code7_nominal_ghz"] == "2.23607"


def test_folder_option(tmp_path):
    folder(tmp_path)
    result = run(tmp_path / "elsewhere", "--folder", str(tmp_path))
    assert result.returncode == 0, result.stderr


def damaged(path, damage):
    target = path / f"cm_kick_{cm.KICK_RUNS[3]}.txt"
    if damage == "missing":
        target.unlink()
    if damage == "garbled":
        lines = kick().splitlines()
        lines[400] = lines[400].replace("e", "V", 1)
        target.write_text("\n".join(lines) + "\n")
    if damage == "short":
        target.write_text(kick(end=20.5e-9))
    if damage == "no kick":
        target.write_text(kick(amplitude=0.0))
    if damage == "uneven":
        lines = kick().splitlines()
        time, rest = lines[400].split(" ", 1)
        lines[400] = f"{float(time) + STEP / 10:.12e} {rest}"
        target.write_text("\n".join(lines) + "\n")
    if damage == "no outn":
        target.write_text("\n".join(line.rsplit(" ", 1)[0] for line in kick().splitlines()) + "\n")
    if damage == "real impedance":
        target = path / f"cm_impedance_{cm.IMPEDANCE_RUNS[2]}.txt"
        lines = ["frequency v(outp)"] + [line.rsplit(" ", 1)[0] for line in impedance().splitlines()[1:]]
        target.write_text("\n".join(lines) + "\n")
    return target


@pytest.mark.parametrize("damage, words", [
    ("missing", "cannot read the record"),
    ("garbled", "not a number"),
    ("short", "before the late window closes at 21 ns"),
    ("no kick", "no kick is seen"),
    ("uneven", "uniform step"),
    ("no outn", "no vector v(outn)"),
    ("real impedance", "v(outp) is written as one column"),
])
def test_refused(tmp_path, damage, words):
    target = damaged(folder(tmp_path), damage)
    result = run(tmp_path)
    assert result.returncode == 1
    assert result.stdout == ""
    assert len(result.stderr.splitlines()) == 1 and "Traceback" not in result.stderr
    assert result.stderr.startswith(f"cm: {target}: ")
    assert words in result.stderr, result.stderr


def test_refused_windows(tmp_path):
    with pytest.raises(RecordError, match="must follow the kick in that order"):
        cm.figures(folder(tmp_path), early_ns=(18.0, 20.0), late_ns=(1.5, 2.5))
    with pytest.raises(RecordError, match="starts at 0 ns, after the rest window opens at -0.3 ns"):
        cm.decay(record.parse(kick()), 0.2e-9, [1.5e-9, 2.5e-9], [18e-9, 20e-9])
