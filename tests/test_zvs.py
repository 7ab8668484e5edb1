import re
import subprocess
import sys
from pathlib import Path

import numpy
import pytest

from katrf.measure import record, zvs
from katrf.measure.record import RecordError

ROOT = Path(__file__).resolve().parents[1]
FREQUENCY = 2.4e9
SAMPLES = 200
PERIODS = 9
HEADER = ("time", "v(outp)", "v(gatep)", "v(outn)", "v(gaten)")


def gate(edges, offset):
    # 0.35 V a sample on both ramps, so an offset of 0 puts 0.7 V exactly on the edge sample
    sample = numpy.arange(PERIODS * SAMPLES + 1)
    level = numpy.zeros(len(sample))
    for edge in edges:
        rise = (sample - edge + offset) * 0.35 + 0.7
        fall = (edge + SAMPLES // 2 - sample + offset) * 0.35 + 0.7
        level = numpy.maximum(level, numpy.clip(numpy.minimum(rise, fall), 0, 1.4))
    return level


def drain(edges, turn_on, peak, turn_off=1.5):
    # flat at turn_on around each rising gate edge and at turn_off around each falling one,
    # with a half sine of the given peak from the falling edge to 4 samples before the next rise
    sample = numpy.arange(PERIODS * SAMPLES + 1)
    points = []
    for edge, low in zip(edges, turn_on):
        points += [(edge - 3, 0), (edge - 2, low), (edge + 2, low), (edge + 20, 0),
                   (edge + 80, 0), (edge + 94, turn_off), (edge + 106, turn_off), (edge + 120, 0)]
    places, values = zip(*points)
    level = numpy.interp(sample, places, values)
    for edge, high in zip(edges, peak):
        off = sample - edge - SAMPLES // 2
        inside = (off >= 0) & (off <= 96)
        level[inside] = numpy.maximum(level[inside], high * numpy.sin(numpy.pi * off[inside] / 96))
    return level


def waveforms(on_p=0.2, on_n=0.2, peak_p=3.0, peak_n=3.0, offset=0.5):
    """Nine periods of 200 samples; p turns on at sample 10 of each period and n half a period later.

    A scalar sets every period alike, a list sets each period. The window of
    the last eight periods starts at sample 201, so the first period of each
    switch lies outside it.
    """
    edges_p = [period * SAMPLES + 10 for period in range(PERIODS)]
    edges_n = [edge + SAMPLES // 2 for edge in edges_p]

    def each(value):
        return value if isinstance(value, list) else [value] * PERIODS

    time = numpy.arange(PERIODS * SAMPLES + 1) / (FREQUENCY * SAMPLES)
    return {"time": time,
            "v(outp)": drain(edges_p, each(on_p), each(peak_p)), "v(gatep)": gate(edges_p, offset),
            "v(outn)": drain(edges_n, each(on_n), each(peak_n)), "v(gaten)": gate(edges_n, offset)}


def text(vectors, names=HEADER):
    # laid out as wrdata writes it at its default of 8 digits
    rows = zip(*(vectors[name] for name in names))
    lines = ["".join(f" {name:<15}" for name in names)] + ["".join(f"{value: .8e} " for value in row) for row in rows]
    return "\n".join(lines) + "\n"


def measure(vectors, cycles=8):
    return zvs.figures(record.parse(text(vectors)), 0.7, FREQUENCY, cycles)


def run(path, *options, frequency=FREQUENCY, cycles=8):
    command = [sys.executable, "-m", "katrf.measure.zvs", "--vth", "0.7", "--frequency", repr(frequency),
               "--cycles", str(cycles), "--record", str(path), *options]
    return subprocess.run(command, cwd=ROOT, capture_output=True, text=True, timeout=60)


# crossings

def test_crossing_between_samples_and_on_a_sample():
    # 0.3 to 1.3 V crosses 0.7 V 0.4 of the way, where the drain is 1.0 + 0.4 * 1.0 = 1.4 V;
    # the gate reaches 0.7 V exactly at sample 5, where the drain is 0.25 V
    time = numpy.arange(6) * 1e-12
    gate = [0.0, 0.3, 1.3, 1.4, 0.2, 0.7]
    drain = [3.0, 1.0, 2.0, 0.1, 0.5, 0.25]
    times, voltages = zvs.turn_ons(time, drain, gate, 0.7)
    assert times == pytest.approx([1.4e-12, 5e-12], rel=1e-12)
    assert voltages == pytest.approx([1.4, 0.25], abs=1e-12)


def test_crossing_at_the_first_sample_of_the_window():
    # the rise onto sample 2 is kept, the one between samples 1 and 2 is not
    gate = [0.0, 0.3, 0.7, 1.4, 0.0, 1.4]
    drain = [0.0, 0.0, 0.5, 0.0, 0.0, 0.9]
    assert list(zvs.turn_ons(range(6), drain, gate, 0.7, first=2)[1]) == [0.5, pytest.approx(0.45)]
    assert list(zvs.turn_ons(range(6), drain, [0.0, 0.3, 0.8, 1.4, 0.0, 1.4], 0.7, first=2)[0]) == [4.5]


# ratio of a built waveform

@pytest.mark.parametrize("offset", [0.5, 0])
def test_turn_on_not_turn_off(offset):
    # 0.2 V at the rising gate edge over a 3.0 V peak is 0.0667; the 1.5 V at the falling edge would give 0.5
    figures = measure(waveforms(offset=offset))
    assert figures["vds_on_ratio"] == pytest.approx(0.2 / 3.0, abs=1e-9)
    assert figures["vds_on_v"] == pytest.approx(0.2, abs=1e-9)
    assert figures["vds_peak_v"] == pytest.approx(3.0, abs=1e-9)


def test_post_script_reads_the_run_folder(tmp_path):
    # 0.35 V over 3.0 V is 0.1167
    (tmp_path / "zvs.txt").write_text(text(waveforms(on_p=0.35, on_n=0.35)))
    command = [sys.executable, "-m", "katrf.measure.zvs", "--vth", "0.7", "--frequency", "2.4e9", "--cycles", "8"]
    result = subprocess.run(command, cwd=ROOT, env={"SIGNOFF_DIR": str(tmp_path), "PATH": "/usr/bin:/bin"},
                            capture_output=True, text=True, timeout=60)
    assert result.returncode == 0, result.stderr
    assert result.stdout.splitlines() == ["vds_on_ratio = 0.116667", "vds_on_v = 0.35", "vds_peak_v = 3"]


def test_named_switch(tmp_path):
    # p alone: 0.2 V over 3.0 V is 0.0667, though n turns on at 0.35 V
    path = tmp_path / "zvs.txt"
    path.write_text(text(waveforms(on_p=0.2, on_n=0.35)))
    result = run(path, "--switch", "v(outp)", "v(gatep)")
    assert result.returncode == 0, result.stderr
    assert "vds_on_ratio = 0.0666667\n" in result.stdout


@pytest.mark.parametrize("turn_on, ratio", [(0.3003, 0.1001), (0.2997, 0.0999)])
def test_just_past_the_row(turn_on, ratio):
    # 0.3003 V and 0.2997 V over 3.0 V
    assert measure(waveforms(on_p=turn_on))["vds_on_ratio"] == pytest.approx(ratio, abs=1e-9)


# the greatest of several

@pytest.mark.parametrize("on_p, on_n", [(0.35, 0.2), (0.2, 0.35)])
def test_worse_switch_in_both_orders(on_p, on_n):
    # 0.35 V over 3.0 V is 0.1167 whichever switch it is on
    assert measure(waveforms(on_p=on_p, on_n=on_n))["vds_on_ratio"] == pytest.approx(0.35 / 3.0, abs=1e-9)


@pytest.mark.parametrize("peak_p, peak_n", [(3.0, 2.5), (2.5, 3.0)])
def test_higher_peak_in_both_orders(peak_p, peak_n):
    # the higher peak divides the worse turn-on: 0.35 V over 3.0 V is 0.1167
    figures = measure(waveforms(on_p=0.35, on_n=0.35, peak_p=peak_p, peak_n=peak_n))
    assert figures["vds_peak_v"] == pytest.approx(3.0, abs=1e-9)
    assert figures["vds_on_ratio"] == pytest.approx(0.35 / 3.0, abs=1e-9)


@pytest.mark.parametrize("period", [1, 8])
def test_worse_turn_on_first_and_last(period):
    # periods 1 and 8 hold the first and last turn-on of p in the window; 0.35 V over 3.0 V is 0.1167
    on_p = [0.2] * PERIODS
    on_p[period] = 0.35
    assert measure(waveforms(on_p=on_p))["vds_on_ratio"] == pytest.approx(0.35 / 3.0, abs=1e-9)


def test_period_before_the_window_left_out():
    # the first period turns on at 2.0 V and peaks at 4.0 V, both ahead of the window: 0.2 V over 3.0 V
    on_p, peak_p = [2.0] + [0.2] * (PERIODS - 1), [4.0] + [3.0] * (PERIODS - 1)
    figures = measure(waveforms(on_p=on_p, peak_p=peak_p))
    assert figures["vds_on_ratio"] == pytest.approx(0.2 / 3.0, abs=1e-9)
    assert measure(waveforms(on_p=on_p, peak_p=peak_p), cycles=9)["vds_peak_v"] == pytest.approx(4.0, abs=1e-9)


def test_negative_drain_at_turn_on():
    # a drain 0.1 V under ground at turn-on gives -0.0333
    assert measure(waveforms(on_p=-0.1, on_n=-0.1))["vds_on_ratio"] == pytest.approx(-0.1 / 3.0, abs=1e-9)


# refused records

def fault(name):
    vectors = waveforms()
    good = text(vectors)
    lines = good.splitlines()
    if name == "missing vector":
        return text(vectors, HEADER[:-1])
    if name == "truncated row":
        return "\n".join(lines[:-1] + [" ".join(lines[-1].split()[:-1])]) + "\n"
    if name == "non-numeric word":
        words = lines[500].split()
        lines[500] = " ".join(words[:2] + ["0.7V"] + words[3:])
        return "\n".join(lines) + "\n"
    if name == "non-uniform step":
        vectors["time"] = vectors["time"].copy()
        vectors["time"][900] += 0.1 / (FREQUENCY * SAMPLES)
        return text(vectors)
    if name == "gate held high":
        vectors["v(gatep)"] = numpy.full(len(vectors["time"]), 1.4)
        return text(vectors)
    if name == "gate held low":
        vectors["v(gaten)"] = numpy.zeros(len(vectors["time"]))
        return text(vectors)
    if name == "no peak":
        vectors["v(outp)"] = -vectors["v(outp)"]
        vectors["v(outn)"] = -vectors["v(outn)"]
        return text(vectors)
    return good


@pytest.mark.parametrize("name, options, words", [
    ("missing vector", {}, "no vector v\\(gaten\\)"),
    ("truncated row", {}, "line 1802 has 4 columns, the header 5"),
    ("non-numeric word", {}, "line 501 holds a word that is not a number"),
    ("non-uniform step", {}, "not sampled at a uniform step"),
    ("good", {"frequency": 2.41e9}, "does not divide the period"),
    ("good", {"cycles": 10}, "1801 samples, 10 periods need 2000"),
    ("gate held high", {}, "v\\(gatep\\) never rises through 0.7 V"),
    ("gate held low", {}, "v\\(gaten\\) never rises through 0.7 V"),
    ("no peak", {}, "peak drain voltage .* is not positive"),
])
def test_refused_record(tmp_path, name, options, words):
    path = tmp_path / "zvs.txt"
    path.write_text(fault(name))
    result = run(path, **options)
    assert result.returncode == 1
    assert result.stdout == ""
    assert len(result.stderr.splitlines()) == 1 and "Traceback" not in result.stderr
    assert result.stderr.startswith(f"zvs: {path}: ")
    assert re.search(words, result.stderr), result.stderr


def test_missing_record(tmp_path):
    result = run(tmp_path / "zvs.txt")
    assert result.returncode == 1
    assert result.stderr.splitlines() == [f"zvs: {tmp_path / 'zvs.txt'}: cannot read the record (No such file or directory)"]


def test_refused_in_process():
    with pytest.raises(RecordError, match="never rises"):
        zvs.figures(dict(waveforms(), **{"v(gatep)": numpy.full(PERIODS * SAMPLES + 1, 0.7)}), 0.7, FREQUENCY, 8)
    with pytest.raises(RecordError, match="threshold nan"):
        zvs.figures(waveforms(), float("nan"), FREQUENCY, 8)
    with pytest.raises(RecordError, match="v\\(outp\\) is complex"):
        zvs.figures(dict(waveforms(), **{"v(outp)": waveforms()["v(outp)"] + 0j}), 0.7, FREQUENCY, 8)
