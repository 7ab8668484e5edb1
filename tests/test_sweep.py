import os
import subprocess
import sys

import numpy
import pytest

PERIOD = 1 / 2.4e9
OPTIONS = ["--levels-db=-8,-6,-4,-2,0", "--window-cycles", "4", "--record-cycles", "2"]


def volts(dbm):
    """Differential amplitude that puts dbm into 50 ohm."""
    return 10 ** ((dbm - 10) / 20)


def lines(amplitudes, window=4, measured=2, samples=32):
    """Record lines of a sweep, each window 1.7 times louder until its measured periods."""
    time = numpy.arange(len(amplitudes) * window * samples + 1) * PERIOD / samples
    periods = numpy.arange(len(time)) // samples
    amplitude = numpy.array(amplitudes, dtype=float)[numpy.minimum(periods // window, len(amplitudes) - 1)]
    amplitude = numpy.where(periods % window < window - measured, 1.7 * amplitude, amplitude)
    load = amplitude * numpy.sin(2 * numpy.pi * time / PERIOD)
    rows = zip(time, load / 2, -load / 2)
    return ["time v(loadp) v(loadn)", *(" ".join(f"{value:.12e}" for value in row) for row in rows)]


def run(folder, record, *options):
    if record is not None:
        (folder / "sweep.txt").write_text("\n".join(record) + "\n")
    return subprocess.run([sys.executable, "-m", "katrf.measure.sweep", *OPTIONS, *options],
                          capture_output=True, text=True, env=dict(os.environ, SIGNOFF_DIR=str(folder)))


def figures(folder, record, *options):
    result = run(folder, record, *options)
    assert result.returncode == 0, result.stderr
    return {name: float(value) for name, value in (line.split(" = ") for line in result.stdout.splitlines())}


def test_margin_by_hand(tmp_path):
    # 1.0, 2.0, 2.5, 2.9 and 3.0 V into 50 ohm give 10, 16.021, 17.959, 19.248 and 19.542 dBm;
    # -2 dB is the first level above 18.542 dBm, so the crossing lies at
    # -4 + 2 (18.542 - 17.959) / (19.248 - 17.959) = -3.0946 dB and the margin is 3.0946 dB
    found = figures(tmp_path, lines([1.0, 2.0, 2.5, 2.9, 3.0]))
    assert [found[f"pout_level{level}_dbm"] for level in range(5)] == pytest.approx(
        [10.0, 16.0206, 17.9588, 19.2480, 19.5424], abs=1e-4)
    assert found["drive_margin_db"] == pytest.approx(3.09457, abs=1e-4)
    assert found["drive_margin_bounded"] == 0


@pytest.mark.parametrize("below, margin", [(0.99, 4.00995), (1.01, 3.96078)])
def test_just_past_the_limit(tmp_path, below, margin):
    # rated less 3, less 0.99 or 1.01, less 0.5 dB and rated: -4 dB is within for 0.99 dB, giving
    # -6 + 2 * 2 / 2.01, and only -2 dB for 1.01 dB, giving -4 + 2 * 0.01 / 0.51
    record = lines([volts(20 - drop) for drop in (3, below, 0.5, 0)])
    found = figures(tmp_path, record, "--levels-db=-6,-4,-2,0")
    assert found["drive_margin_db"] == pytest.approx(margin, abs=1e-4)
    assert found["drive_margin_bounded"] == 0


@pytest.mark.parametrize("outputs, margin", [
    ([15, 19.3, 18, 19.5, 20], 6.13953),
    ([15, 19.5, 18, 19.3, 20], 6.22222),
])
def test_first_level_within_after_a_dip(tmp_path, outputs, margin):
    # -6 dB comes within 1 dB, -4 dB dips out again; the crossing is -8 + 2 (19 - 15) / (P - 15)
    found = figures(tmp_path, lines([volts(output) for output in outputs]))
    assert found["drive_margin_db"] == pytest.approx(margin, abs=1e-4)


def test_levels_above_the_rated_drive(tmp_path):
    # the same powers as the hand case with 2 dB more drive after the rated level; the margin still
    # takes 19.542 dBm at 0 dB as the rated output, though the last level gives more
    found = figures(tmp_path, lines([1.0, 2.0, 2.5, 2.9, 3.0, 4.0]), "--levels-db=-8,-6,-4,-2,0,2")
    assert found["pout_level5_dbm"] == pytest.approx(22.0412, abs=1e-4)
    assert found["drive_margin_db"] == pytest.approx(3.09457, abs=1e-4)


def test_lowest_level_already_within(tmp_path):
    found = figures(tmp_path, lines([2.9, 2.95, 3.0, 3.0, 3.0]))
    assert found["drive_margin_db"] == 8
    assert found["drive_margin_bounded"] == 1


def damaged(damage):
    record = lines([1.0, 2.0, 2.5, 2.9, 3.0])
    if damage == "short":
        return record[:-40]
    if damage == "uneven":
        time, rest = record[300].split(" ", 1)
        record[300] = f"{float(time) + PERIOD / 64:.12e} {rest}"
    if damage == "silent":
        return lines([1.0, 2.0, 0.0, 2.9, 3.0])
    if damage == "empty":
        return []
    if damage == "word":
        record[200] = " ".join(["1.0x", *record[200].split()[1:]])
    if damage == "columns":
        record[200] += " 0.0"
    if damage == "infinite":
        record[200] = " ".join([*record[200].split()[:2], "inf"])
    return record


@pytest.mark.parametrize("damage, options, words", [
    ("none", ["--levels-db=-8,-4,-6,-2,0"], "do not strictly ascend"),
    ("none", ["--levels-db=-8,-6,-6,-2,0"], "do not strictly ascend"),
    ("none", ["--levels-db=-8,-6,-4,-2,1"], "no 0 dB"),
    ("none", ["--levels-db=0"], "at least two levels"),
    ("none", ["--levels-db=-8,-6,-4,-2,x"], "not comma-separated numbers"),
    ("none", ["--record-cycles", "5"], "from 1 to the window of 4"),
    ("none", ["--record-cycles", "0"], "from 1 to the window of 4"),
    ("short", [], "20 periods need 640"),
    ("uneven", [], "uniform step"),
    ("none", ["--frequency", "2.3e9"], "whole samples"),
    ("silent", [], "window at -4 dB has no fundamental"),
    ("missing", [], "No such file"),
    ("empty", [], "empty"),
    ("word", [], "not a number"),
    ("columns", [], "columns"),
    ("infinite", [], "not finite"),
])
def test_refused(tmp_path, damage, options, words):
    result = run(tmp_path, None if damage == "missing" else damaged(damage), *options)
    assert result.returncode == 1
    assert result.stdout == ""
    assert len(result.stderr.splitlines()) == 1
    assert result.stderr.startswith(f"sweep: {tmp_path / 'sweep.txt'}: ")
    assert words in result.stderr
