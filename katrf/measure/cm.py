"""Common-mode stability of the output stage, from the kick and impedance runs of the cm bench.

A kick run drives a short common-mode current pulse into both drains and
records them, so the ring of their mean can be compared early and late after
the kick. An impedance run drives 1 A of AC current into both drains together,
so v(outp) is the common-mode impedance of one drain in ohms.

| Figure | Meaning |
|---|---|
| cm_decay_{run} | greatest ring in the late window over the greatest in the early window |
| cm_decay | greatest of the kick runs |
| cm_resistance_{run}_ohm | least real part of the impedance over the record |
| cm_resistance_{run}_ghz | frequency of that least, in GHz |
| cm_resistance_ohm | least of the impedance runs |

The ring is the mean of v(outp) and v(outn) less its mean over the 0.5 ns
before the kick starts. The windows are counted from the start of the kick.
"""

import argparse
import itertools
import math
import sys
from pathlib import Path

import numpy

from katrf.measure import record
from katrf.measure.command import input_path, report
from katrf.measure.record import RecordError

SIZES = ("1ma", "10ua")
CODES = (7, 0)
SUPPLIES = ("nominal", "high")
KICK_RUNS = tuple(f"{size}_code{code}_{supply}" for size, code, supply in itertools.product(SIZES, CODES, SUPPLIES))
IMPEDANCE_RUNS = tuple(f"code{code}_{supply}" for code, supply in itertools.product(CODES, SUPPLIES))

KICK_START_NS = 1.0
REST_NS = 0.5
EARLY_NS = (1.5, 2.5)
LATE_NS = (18.0, 20.0)
KICK_FLOOR = 1e-12


def real(vectors, name, source):
    values = record.vector(vectors, name, source)
    if numpy.iscomplexobj(values):
        raise RecordError(f"{source}: {name} is complex, not a transient waveform")
    return values


def decay(vectors, kick_start, early, late, source="record"):
    """Late envelope of the common-mode ring over its early envelope; times in s, windows from the kick."""
    time = real(vectors, "time", source)
    common = (real(vectors, "v(outp)", source) + real(vectors, "v(outn)", source)) / 2

    steps = numpy.diff(time)
    step = steps.mean()
    if step <= 0 or numpy.max(numpy.abs(steps - step)) > record.STEP_TOLERANCE * step:
        raise RecordError(f"{source}: the record is not sampled at a uniform step (linearize it)")
    slack = record.STEP_TOLERANCE * step

    # record span
    rest_start = kick_start - REST_NS * 1e-9
    end = kick_start + late[1]
    if time[0] > rest_start + slack:
        raise RecordError(f"{source}: the record starts at {time[0] * 1e9:.6g} ns, "
                          f"after the rest window opens at {rest_start * 1e9:.6g} ns")
    if time[-1] < end - slack:
        raise RecordError(f"{source}: the record ends at {time[-1] * 1e9:.6g} ns, "
                          f"before the late window closes at {end * 1e9:.6g} ns")

    def part(name, start, stop):
        keep = (time >= start - slack) & (time <= stop + slack)
        if not keep.any():
            raise RecordError(f"{source}: no sample lies in the {name} window")
        return common[keep]

    rest = part("rest", rest_start, kick_start).mean()
    first = numpy.abs(part("early", kick_start + early[0], kick_start + early[1]) - rest).max()
    last = numpy.abs(part("late", kick_start + late[0], kick_start + late[1]) - rest).max()
    if first < KICK_FLOOR:
        raise RecordError(f"{source}: the early ring peaks at {first:.3g} V, so no kick is seen")
    return last / first


def resistance(vectors, source="record"):
    """Least real part of the impedance v(outp) and the frequency in Hz where it lies."""
    frequency = numpy.real(record.vector(vectors, "frequency", source))
    impedance = record.vector(vectors, "v(outp)", source)
    if not numpy.iscomplexobj(impedance):
        raise RecordError(f"{source}: v(outp) is written as one column, not as real and imaginary parts")
    if len(frequency) < 2:
        raise RecordError(f"{source}: the record holds {len(frequency)} points, the least needs two")
    if frequency[0] <= 0 or numpy.any(numpy.diff(frequency) <= 0):
        raise RecordError(f"{source}: the frequency scale is not positive and increasing")
    least = int(numpy.argmin(impedance.real))
    return float(impedance.real[least]), float(frequency[least])


def figures(folder, kick_start_ns=KICK_START_NS, early_ns=EARLY_NS, late_ns=LATE_NS):
    """Every figure of the cm bench from the records in folder."""
    if not all(math.isfinite(value) for value in (kick_start_ns, *early_ns, *late_ns)):
        raise RecordError("the kick start and the windows must be numbers of ns")
    if not 0 <= early_ns[0] < early_ns[1] <= late_ns[0] < late_ns[1]:
        raise RecordError(f"the early window {early_ns[0]:g} to {early_ns[1]:g} ns and the late window "
                          f"{late_ns[0]:g} to {late_ns[1]:g} ns must follow the kick in that order")
    folder = Path(folder)
    kick_start = kick_start_ns * 1e-9
    early = [value * 1e-9 for value in early_ns]
    late = [value * 1e-9 for value in late_ns]

    results = {}
    for run in KICK_RUNS:
        path = folder / f"cm_kick_{run}.txt"
        results[f"cm_decay_{run}"] = decay(record.read(path), kick_start, early, late, str(path))
    results["cm_decay"] = max(results.values())

    least = []
    for run in IMPEDANCE_RUNS:
        path = folder / f"cm_impedance_{run}.txt"
        ohm, hertz = resistance(record.read(path), str(path))
        results[f"cm_resistance_{run}_ohm"] = ohm
        results[f"cm_resistance_{run}_ghz"] = hertz / 1e9
        least.append(ohm)
    results["cm_resistance_ohm"] = min(least)
    return results


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m katrf.measure.cm")
    parser.add_argument("--folder", help="folder of the records, by default $SIGNOFF_DIR")
    parser.add_argument("--kick-start-ns", type=float, default=KICK_START_NS, help="start of the kick pulse")
    parser.add_argument("--early-ns", type=float, nargs=2, default=list(EARLY_NS), metavar=("START", "STOP"),
                        help="early window, after the kick starts")
    parser.add_argument("--late-ns", type=float, nargs=2, default=list(LATE_NS), metavar=("START", "STOP"),
                        help="late window, after the kick starts")
    args = parser.parse_args(argv)
    folder = input_path(args.folder, ".", parser, "--folder")
    return report("cm", lambda: figures(folder, args.kick_start_ns, args.early_ns, args.late_ns))


if __name__ == "__main__":
    sys.exit(main())
