"""Output power against drive, the drive margin and the common-mode purity, from the sweep bench's record.

The deck steps the differential source EMF through ascending levels, given in
dB relative to the rated drive, and holds each level for a window of whole
carrier periods. One level is the rated drive itself (0 dB), and levels above it
(the full sweep of make characterise) are measured but do not enter the margin. The record
starts exactly at the start of the first window and holds the load voltages,
the switch drains and the level of each window (v(level_db)) at a step that
divides the period (see katrf.measure.record). Only the last periods of each
window are measured, because the gate bias settles after each step. The level
that the deck wrote in each window must match the command's level list within
0.01 dB, and the record must hold as many windows as the list has levels.

| Figure | Meaning |
|---|---|
| pout_level{k}_dbm | FFT fundamental power into the load at level k, from 0 at the lowest level |
| drive_margin_db | rated level less the level at which the output first comes within 1 dB of its rated value |
| drive_margin_bounded | 1 if the lowest level is already within 1 dB, so the margin is only a lower bound |
| min_rise_db | least rise of the output power from one level to the next, over every level |
| cm_purity_level{k}_dbc | common-mode purity of the drains at level k (see katrf.measure.purity) |
| cm_purity_dbc | greatest cm_purity_level{k}_dbc |

An output counts as within 1 dB when it is no more than 1 dB below the output
at the rated level, so an output above rated counts too. The levels are
scanned upward, and between the first level within 1 dB and the level below
it, the input level is interpolated linearly in dB against output power in dBm.
"""

import argparse
import math
import sys

import numpy

from katrf.measure import record
from katrf.measure.command import input_path, report
from katrf.measure.purity import has_fundamental, purity
from katrf.measure.record import RecordError
from katrf.measure.tran import CARRIER, dbm, fft_power

WITHIN_DB = 1.0
LEVEL_TOLERANCE_DB = 0.01


class SweepError(RecordError):
    pass


def levels_of(text):
    """Drive levels in dB from a comma-separated list, checked against the sweep's rules."""
    try:
        levels = [float(word) for word in text.split(",")]
    except ValueError:
        raise SweepError(f"levels {text!r} are not comma-separated numbers") from None
    if len(levels) < 2:
        raise SweepError(f"a sweep needs at least two levels, not {len(levels)}")
    if not all(math.isfinite(level) for level in levels):
        raise SweepError(f"levels {text!r} hold a value that is not finite")
    if any(high <= low for low, high in zip(levels, levels[1:])):
        raise SweepError(f"levels {text} do not strictly ascend")
    if 0 not in levels:
        raise SweepError(f"levels {text} hold no 0 dB, the rated drive")
    return levels


def windows(vectors, names, levels, window_cycles, record_cycles, frequency=CARRIER):
    """Sample ranges of the measured part of each window, once the recorded levels match the list."""
    if window_cycles < 1:
        raise SweepError(f"a window of {window_cycles} periods is too short")
    if not 1 <= record_cycles <= window_cycles:
        raise SweepError(f"{record_cycles} measured periods must lie from 1 to the window of {window_cycles}")

    time = numpy.real(record.vector(vectors, names["time"]))
    recorded = numpy.real(record.vector(vectors, names["level"]))
    samples = len(record.window(time, frequency, 1))

    # windows are cut from the first sample, because ngspice also writes the sample at tstop
    parts = []
    for index, level in enumerate(levels):
        end = (index + 1) * window_cycles * samples
        if end > len(time):
            raise SweepError(f"the record ends before the window at {level:g} dB is complete")
        part = slice(end - record_cycles * samples, end)
        worst = recorded[part][numpy.argmax(numpy.abs(recorded[part] - level))]
        if abs(worst - level) > LEVEL_TOLERANCE_DB:
            raise SweepError(f"the window at {level:g} dB recorded {worst:g} dB in {names['level']}")
        parts.append(part)

    extra = (len(time) - end) // samples
    if extra >= 1:
        raise SweepError(f"the record runs on for {extra} whole periods past the window at {levels[-1]:g} dB")
    return parts


def measured(vectors, names, levels, window_cycles, record_cycles, frequency=CARRIER, load_ohm=50.0):
    """Fundamental output power in dBm and common-mode purity in dBc of each window."""
    parts = windows(vectors, names, levels, window_cycles, record_cycles, frequency)

    def get(name):
        return numpy.real(record.vector(vectors, name))

    load = get(names["load"][0]) - get(names["load"][1])
    outp, outn = (get(name) for name in names["drains"])

    outputs, purities = [], []
    for level, part in zip(levels, parts):
        if not has_fundamental(load[part], record_cycles):
            raise SweepError(f"the window at {level:g} dB has no fundamental at the load")
        outputs.append(dbm(fft_power(load[part], load_ohm, record_cycles)))
        purities.append(purity(load[part], outp[part], outn[part], record_cycles)[0])
    return outputs, purities


def drive_margin(levels, outputs):
    """Drive margin in dB, and whether the lowest level was already within 1 dB."""
    rated = levels.index(0)
    target = outputs[rated] - WITHIN_DB
    first = next(index for index, output in enumerate(outputs[:rated + 1]) if output >= target)
    if first == 0:
        return -levels[0], True

    low, high = levels[first - 1], levels[first]
    below, above = outputs[first - 1], outputs[first]
    crossing = low + (target - below) / (above - below) * (high - low)
    return -crossing, False


def least_rise(outputs):
    return min(high - low for low, high in zip(outputs, outputs[1:]))


def figures(vectors, names, levels, window_cycles, record_cycles, frequency=CARRIER, load_ohm=50.0):
    outputs, purities = measured(vectors, names, levels, window_cycles, record_cycles, frequency, load_ohm)
    margin, bounded = drive_margin(levels, outputs)
    results = {f"pout_level{index}_dbm": output for index, output in enumerate(outputs)}
    results["drive_margin_db"] = margin
    results["drive_margin_bounded"] = int(bounded)
    results["min_rise_db"] = least_rise(outputs)
    results.update({f"cm_purity_level{index}_dbc": value for index, value in enumerate(purities)})
    results["cm_purity_dbc"] = max(purities)
    return results


def main(argv=None):
    arguments = argparse.ArgumentParser(prog="python3 -m katrf.measure.sweep")
    arguments.add_argument("--record", help="wrdata record, by default sweep.txt in $SIGNOFF_DIR")
    # argparse takes a list such as -8,-6,0 for an option, so it must be joined on: --levels-db=-8,-6,0
    arguments.add_argument("--levels-db", required=True, help="drive levels in dB, ascending, one of them 0")
    arguments.add_argument("--window-cycles", type=int, required=True, help="periods at each level")
    arguments.add_argument("--record-cycles", type=int, required=True, help="last periods of a window measured")
    arguments.add_argument("--frequency", type=float, default=CARRIER, help="carrier in Hz")
    arguments.add_argument("--load-ohm", type=float, default=50.0, help="differential load")
    arguments.add_argument("--load", nargs=2, default=["v(loadp)", "v(loadn)"], metavar=("P", "N"))
    arguments.add_argument("--drains", nargs=2, default=["v(outp)", "v(outn)"], metavar=("P", "N"))
    arguments.add_argument("--level", default="v(level_db)", help="level of each window as the deck wrote it, in dB")
    arguments.add_argument("--time", default="time")
    args = arguments.parse_args(argv)
    path = input_path(args.record, "sweep.txt", arguments)

    def measure():
        levels = levels_of(args.levels_db)
        names = {"time": args.time, "load": args.load, "drains": args.drains, "level": args.level}
        return figures(record.read(path), names, levels, args.window_cycles, args.record_cycles,
                       args.frequency, args.load_ohm)

    return report("sweep", measure, path)


if __name__ == "__main__":
    sys.exit(main())
