import os
import subprocess
import sys

import numpy
import pytest

PERIOD = 1 / 2.4e9
LEVELS = [-8, -6, -4, -2, 0]
OPTIONS = ["--levels-db=-8,-6,-4,-2,0", "--window-cycles", "4", "--record-cycles", "2"]


def volts(dbm):
    """Differential amplitude that puts dbm into 50 ohm."""
    return 10 ** ((dbm - 10) / 20)


def lines(amplitudes, levels=LEVELS, window=4, measured=2, samples=32, common=None, recorded=None):
    """Record lines of a sweep, each window 1.7 times louder until its measured periods.

    common gives the drains' common-mode line at the carrier in each window, in dBc of the load, beside a
    second harmonic as large as the load that a symmetric stage makes; recorded gives the levels the deck wrote.
    """
    common = [-50.0] * len(amplitudes) if common is None else common
    recorded = levels if recorded is None else recorded
    time = numpy.arange(len(amplitudes) * window * samples + 1) * PERIOD / samples
    periods = numpy.arange(len(time)) // samples
    index = numpy.minimum(periods // window, len(amplitudes) - 1)
    amplitude = numpy.array(amplitudes, dtype=float)[index]
    amplitude = numpy.where(periods % window < window - measured, 1.7 * amplitude, amplitude)
    phase = 2 * numpy.pi * time / PERIOD
    load = amplitude * numpy.sin(phase)
    mode = amplitude * (10 ** (numpy.array(common)[index] / 20) * numpy.sin(phase + 0.4) + numpy.cos(2 * phase))
    level = numpy.array(recorded, dtype=float)[numpy.minimum(index, len(recorded) - 1)]
    rows = zip(time, load / 2, -load / 2, 1.0 + load / 2 + mode, 1.0 - load / 2 + mode, level)
    return ["time v(loadp) v(loadn) v(outp) v(outn) v(level_db)",
            *(" ".join(f"{value:.12e}" for value in row) for row in rows)]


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
    record = lines([volts(20 - drop) for drop in (3, below, 0.5, 0)], levels=[-6, -4, -2, 0])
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
    record = lines([1.0, 2.0, 2.5, 2.9, 3.0, 4.0], levels=[-8, -6, -4, -2, 0, 2])
    found = figures(tmp_path, record, "--levels-db=-8,-6,-4,-2,0,2")
    assert found["pout_level5_dbm"] == pytest.approx(22.0412, abs=1e-4)
    assert found["drive_margin_db"] == pytest.approx(3.09457, abs=1e-4)


def test_lowest_level_already_within(tmp_path):
    found = figures(tmp_path, lines([2.9, 2.95, 3.0, 3.0, 3.0]))
    assert found["drive_margin_db"] == 8
    assert found["drive_margin_bounded"] == 1


@pytest.mark.parametrize("rise", [-0.01, 0.01])
def test_least_rise_just_past_the_row(tmp_path, rise):
    # the row holds the least rise above 0 dB; -4 to -2 dB rises by 0.01 dB or falls by as much
    found = figures(tmp_path, lines([volts(output) for output in (14, 16, 18, 18 + rise, 19)]))
    assert found["min_rise_db"] == pytest.approx(rise, abs=1e-6)
    assert (found["min_rise_db"] > 0) is (rise > 0)


@pytest.mark.parametrize("outputs", [(14, 14.3, 16, 18, 19, 20), (14, 16, 18, 19, 20, 20.3)])
def test_least_rise_first_and_last(tmp_path, outputs):
    # 0.3 dB from -8 to -6 dB, or from 0 to 2 dB, above the rated drive
    record = lines([volts(output) for output in outputs], levels=[-8, -6, -4, -2, 0, 2])
    found = figures(tmp_path, record, "--levels-db=-8,-6,-4,-2,0,2")
    assert found["min_rise_db"] == pytest.approx(0.3, abs=1e-6)


@pytest.mark.parametrize("common, worst", [
    ([-30, -45, -50, -55, -60], 0),
    ([-60, -55, -50, -45, -30], 4),
])
def test_worst_purity_first_and_last(tmp_path, common, worst):
    # the second harmonic in the common mode is as large as the load and is left out
    found = figures(tmp_path, lines([1.0, 2.0, 2.5, 2.9, 3.0], common=common))
    assert [found[f"cm_purity_level{level}_dbc"] for level in range(5)] == pytest.approx(common, abs=1e-4)
    assert found["cm_purity_dbc"] == pytest.approx(-30, abs=1e-4)
    assert found["cm_purity_dbc"] == found[f"cm_purity_level{worst}_dbc"]


def test_recorded_level_within_its_tolerance(tmp_path):
    found = figures(tmp_path, lines([1.0, 2.0, 2.5, 2.9, 3.0], recorded=[-8, -6, -4.009, -2, 0]))
    assert found["drive_margin_db"] == pytest.approx(3.09457, abs=1e-4)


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
    if damage == "level":
        return lines([1.0, 2.0, 2.5, 2.9, 3.0], recorded=[-8, -6, -4.011, -2, 0])
    if damage == "fewer":
        return lines([2.0, 2.5, 2.9, 3.0], levels=[-6, -4, -2, 0])
    if damage == "more":
        return lines([1.0, 2.0, 2.5, 2.9, 3.0, 3.1], levels=[-8, -6, -4, -2, 0, 2])
    if damage == "unlevelled":
        record = [" ".join(row.split()[:-1]) for row in record]
    if damage == "infinite":
        words = record[200].split()
        record[200] = " ".join([*words[:2], "inf", *words[3:]])
    return record


@pytest.mark.parametrize("damage, options, words", [
    ("none", ["--levels-db=-8,-4,-6,-2,0"], "do not strictly ascend"),
    ("none", ["--levels-db=-8,-6,-6,-2,0"], "do not strictly ascend"),
    ("none", ["--levels-db=-8,-6,-4,-2,1"], "no 0 dB"),
    ("none", ["--levels-db=0"], "at least two levels"),
    ("none", ["--levels-db=-8,-6,-4,-2,x"], "not comma-separated numbers"),
    ("none", ["--record-cycles", "5"], "from 1 to the window of 4"),
    ("none", ["--record-cycles", "0"], "from 1 to the window of 4"),
    ("short", [], "ends before the window at 0 dB is complete"),
    ("uneven", [], "uniform step"),
    ("none", ["--frequency", "2.3e9"], "whole samples"),
    ("silent", [], "window at -4 dB has no fundamental"),
    ("missing", [], "No such file"),
    ("empty", [], "empty"),
    ("word", [], "not a number"),
    ("columns", [], "columns"),
    ("infinite", [], "not finite"),
    ("none", ["--levels-db=-8,-6,-5,-2,0"], "window at -5 dB recorded -4 dB in v(level_db)"),
    ("none", ["--levels-db=-10,-6,-4,-2,0"], "window at -10 dB recorded -8 dB"),
    ("level", [], "window at -4 dB recorded -4.011 dB"),
    ("fewer", [], "window at -8 dB recorded -6 dB"),
    ("fewer", ["--levels-db=-6,-4,-2,0,2"], "ends before the window at 2 dB is complete"),
    ("more", [], "runs on for 4 whole periods past the window at 0 dB"),
    ("none", ["--window-cycles", "3"], "window at -4 dB recorded -6 dB"),
    ("unlevelled", [], "no vector v(level_db)"),
])
def test_refused(tmp_path, damage, options, words):
    result = run(tmp_path, None if damage == "missing" else damaged(damage), *options)
    assert result.returncode == 1
    assert result.stdout == ""
    assert len(result.stderr.splitlines()) == 1
    assert result.stderr.startswith(f"sweep: {tmp_path / 'sweep.txt'}: ")
    assert words in result.stderr
