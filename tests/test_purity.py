import os
import subprocess
import sys

import numpy
import pytest

from katrf.measure import purity
from katrf.measure.record import RecordError

PERIOD = 1 / 2.4e9
HEADER = ["time", "v(loadp)", "v(loadn)", "v(outp)", "v(outn)"]


def stage(common, load=2.0, cycles=32, samples=64, before=8, start_common=None):
    """Vectors of a start-up record; common maps a line's frequency in carriers to its size in dBc of the load.

    The first periods carry start_common in place of common, and only the last cycles periods count.
    """
    time = numpy.arange((before + cycles) * samples) * PERIOD / samples
    phase = 2 * numpy.pi * time / PERIOD
    differential = load * numpy.sin(phase)

    def mode(lines):
        return sum(load * 10 ** (dbc / 20) * numpy.sin(line * phase + 0.7) for line, dbc in lines.items())

    settled = time >= before * PERIOD
    offset = numpy.where(settled, mode(common), mode(start_common if start_common is not None else common))
    return {
        "time": time,
        "v(loadp)": differential / 2,
        "v(loadn)": -differential / 2,
        "v(outp)": 1.0 + differential / 2 + offset,
        "v(outn)": 1.0 - differential / 2 + offset,
    }


def measured(vectors, cycles=32, samples=64):
    keep = slice(-cycles * samples, None)
    return purity.purity(vectors["v(loadp)"][keep] - vectors["v(loadn)"][keep],
                         vectors["v(outp)"][keep], vectors["v(outn)"][keep], cycles)


def text(vectors):
    rows = [" ".join(HEADER)]
    for index in range(len(vectors["time"])):
        rows.append(" ".join(f"{vectors[name][index]:.12e}" for name in HEADER))
    return "\n".join(rows) + "\n"


def run(folder, content, *options):
    if content is not None:
        (folder / "startup.txt").write_text(content)
    return subprocess.run([sys.executable, "-m", "katrf.measure.purity", "--cycles", "32", *options],
                          capture_output=True, text=True, env=dict(os.environ, SIGNOFF_DIR=str(folder)))


# lines by hand

def test_line_at_the_carrier():
    # 1 % of the differential fundamental is -40 dBc
    dbc, line = measured(stage({1: -40}))
    assert dbc == pytest.approx(-40, abs=0.05)
    assert line == 1


@pytest.mark.parametrize("frequency", [0.25, 1.5, 2.03125, 3])
def test_line_off_the_harmonics_and_at_an_odd_one(frequency):
    # 2.03125 carriers is one bin above the second harmonic of a 32-period record
    dbc, line = measured(stage({frequency: -35}))
    assert dbc == pytest.approx(-35, abs=1e-6)
    assert line == frequency


def test_even_harmonics_are_left_out():
    # a second harmonic as large as the fundamental and a fourth at -10 dBc are what a symmetric stage makes
    dbc, line = measured(stage({2: 0, 4: -10, 1: -40}))
    assert dbc == pytest.approx(-40, abs=1e-6)
    assert line == 1


def test_only_the_last_periods_count():
    dbc, line = measured(stage({1: -40}, start_common={1: -10, 0.5: -5}))
    assert dbc == pytest.approx(-40, abs=1e-6)
    assert line == 1


@pytest.mark.parametrize("size, above", [(-39.9, True), (-40.1, False)])
def test_just_past_the_limit(size, above):
    dbc, _ = measured(stage({1: size}))
    assert dbc == pytest.approx(size, abs=1e-6)
    assert (dbc > -40) is above


@pytest.mark.parametrize("common, dbc, line", [
    ({1: -30, 3: -45}, -30, 1),
    ({1: -45, 3: -30}, -30, 3),
    ({0.5: -32, 1.5: -48}, -32, 0.5),
    ({0.5: -48, 1.5: -32}, -32, 1.5),
])
def test_largest_line_in_either_order(common, dbc, line):
    found, at = measured(stage(common))
    assert found == pytest.approx(dbc, abs=1e-6)
    assert at == line


def test_no_fundamental_at_the_load():
    vectors = stage({1: -40})
    with pytest.raises(RecordError, match="no fundamental at the load"):
        purity.purity(numpy.zeros(2048), vectors["v(outp)"][-2048:], vectors["v(outn)"][-2048:], 32)


# command

def test_command_reads_the_run_folder(tmp_path):
    result = run(tmp_path, text(stage({1.5: -42, 2: -3})))
    assert result.returncode == 0, result.stderr
    found = dict(line.split(" = ") for line in result.stdout.splitlines())
    assert list(found) == ["cm_purity_dbc", "cm_purity_line"]
    assert float(found["cm_purity_dbc"]) == pytest.approx(-42, abs=1e-4)
    assert float(found["cm_purity_line"]) == 1.5


def test_command_takes_a_named_record(tmp_path):
    (tmp_path / "other.txt").write_text(text(stage({1: -40})))
    result = run(tmp_path, None, "--record", str(tmp_path / "other.txt"))
    assert result.returncode == 0, result.stderr
    assert result.stdout.splitlines()[0].startswith("cm_purity_dbc = -40")


def damaged(damage):
    vectors = stage({1: -40})
    if damage == "silent":
        vectors["v(loadp)"] = numpy.zeros_like(vectors["time"])
        vectors["v(loadn)"] = numpy.zeros_like(vectors["time"])
    if damage == "harmonic":
        second = numpy.sin(4 * numpy.pi * vectors["time"] / PERIOD)
        vectors["v(loadp)"], vectors["v(loadn)"] = second, -second
    rows = text(vectors).splitlines()
    if damage == "short":
        rows = rows[:31 * 64]
    if damage == "word":
        rows[100] = " ".join(["1.0e-9x", *rows[100].split()[1:]])
    if damage == "vector":
        rows = [" ".join(row.split()[:4]) for row in rows]
    return "\n".join(rows) + "\n"


@pytest.mark.parametrize("damage, words", [
    ("missing", "No such file"),
    ("word", "not a number"),
    ("short", "32 periods need 2048"),
    ("vector", "no vector v(outn)"),
    ("silent", "no fundamental at the load"),
    ("harmonic", "no fundamental at the load"),
])
def test_refused(tmp_path, damage, words):
    result = run(tmp_path, None if damage == "missing" else damaged(damage))
    assert result.returncode == 1
    assert result.stdout == ""
    assert len(result.stderr.splitlines()) == 1 and "Traceback" not in result.stderr
    assert result.stderr.startswith(f"purity: {tmp_path / 'startup.txt'}: ")
    assert words in result.stderr
