"""Waveform records that a deck writes with wrdata, and their coherent windows.

A deck writes a record with

    linearize
    set wr_singlescale
    set wr_vecnames
    set numdgt=12
    wrdata record.txt v(loadp) v(loadn) ...

so the file holds one header line of names and one row a sample, the scale
(time or frequency) first. A complex vector takes two columns under the same
name, its real and imaginary parts, so a real vector must not be listed twice.
wrdata prints 8 decimals unless numdgt is raised, which is too coarse for
the time step of a record longer than a few hundred nanoseconds.
"""

import math
import numbers
from pathlib import Path

import numpy

STEP_TOLERANCE = 1e-3
MIN_SAMPLES = 3


class RecordError(ValueError):
    """A record that a figure cannot be taken from."""


def read(path):
    """Vectors of a wrdata file by name, the scale under its own name; complex vectors come back complex."""
    try:
        text = Path(path).read_text()
    except OSError as error:
        raise RecordError(f"{path}: cannot read the record ({error.strerror})") from None
    except UnicodeDecodeError:
        raise RecordError(f"{path}: the record is not text") from None
    return parse(text, str(path))


def parse(text, source="record"):
    lines = [line for line in text.splitlines() if line.strip()]
    if not lines:
        raise RecordError(f"{source}: the record is empty")
    header = lines[0].split()
    if any(_is_number(word) for word in header):
        raise RecordError(f"{source}: the first line is not a header of names (set wr_vecnames)")

    rows = []
    for number, line in enumerate(lines[1:], 2):
        words = line.split()
        if len(words) != len(header):
            raise RecordError(f"{source}: line {number} has {len(words)} columns, the header {len(header)}")
        try:
            if any("_" in word for word in words):
                raise ValueError
            rows.append([float(word) for word in words])
        except ValueError:
            raise RecordError(f"{source}: line {number} holds a word that is not a number") from None
    if len(rows) < 2:
        raise RecordError(f"{source}: the record holds {len(rows)} of the two samples it needs at least")
    table = numpy.array(rows)
    if not numpy.all(numpy.isfinite(table)):
        raise RecordError(f"{source}: the record holds a value that is not finite")

    vectors = {}
    column = 0
    while column < len(header):
        name = header[column]
        if column + 1 < len(header) and header[column + 1] == name:
            if name in vectors or (column + 2 < len(header) and header[column + 2] == name):
                raise RecordError(f"{source}: {name} is written more than once")
            vectors[name] = table[:, column] + 1j * table[:, column + 1]
            column += 2
        else:
            if name in vectors:
                raise RecordError(f"{source}: {name} is written twice")
            vectors[name] = table[:, column]
            column += 1
    return vectors


def _is_number(word):
    try:
        float(word)
    except ValueError:
        return False
    return True


def vector(vectors, name, source="record"):
    if name not in vectors:
        raise RecordError(f"{source}: no vector {name} (has {', '.join(sorted(vectors))})")
    return vectors[name]


def window(time, frequency, cycles):
    """Indices of the last whole `cycles` periods of a uniformly sampled record.

    The step must be uniform and divide the period into a whole number of at
    least three samples, and the record must hold the full window, so that an
    FFT over it needs no window function.
    """
    if not (isinstance(frequency, (int, float)) and math.isfinite(frequency) and frequency > 0):
        raise RecordError(f"frequency {frequency!r} must be a positive number")
    if isinstance(cycles, bool) or not isinstance(cycles, numbers.Integral) or cycles < 1:
        raise RecordError(f"cycle count {cycles!r} must be a whole number of at least 1")
    time = numpy.asarray(time, dtype=float)
    if time.ndim != 1 or len(time) < 3:
        raise RecordError("the record needs at least three samples")
    steps = numpy.diff(time)
    step = steps.mean()
    if step <= 0 or numpy.max(numpy.abs(steps - step)) > STEP_TOLERANCE * step:
        raise RecordError("the record is not sampled at a uniform step (linearize it)")

    period = 1 / frequency
    per_period = period / step
    samples = round(per_period)
    if samples < 1 or abs(per_period - samples) > 1e-4 * samples:
        raise RecordError(f"the step {step:.6g} s does not divide the period {period:.6g} s into whole samples")
    # at two samples a period the fundamental falls in the Nyquist bin, where a sine reads 2 A |cos phi|
    if samples < MIN_SAMPLES:
        raise RecordError(f"the record holds {samples} samples a period, at least {MIN_SAMPLES} are needed")
    count = samples * cycles
    if len(time) < count:
        raise RecordError(f"the record holds {len(time)} samples, {cycles} periods need {count}")

    return numpy.arange(len(time) - count, len(time))
