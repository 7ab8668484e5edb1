"""Output power against drive, and the drive margin, from the sweep bench's record.

The deck steps the differential source EMF through ascending levels, given in
dB relative to the rated drive, and holds each level for a window of whole
carrier periods. One level is the rated drive itself (0 dB), and levels above it
(the full sweep of make characterise) are measured but do not enter the margin. The record
starts exactly at the start of the first window and holds the load voltages at
a step that divides the period (see katrf.measure.record). Only the last
periods of each window are measured, because the stage settles after each step.

| Figure | Meaning |
|---|---|
| pout_level{k}_dbm | FFT fundamental power into the load at level k, from 0 at the lowest level |
| drive_margin_db | rated level less the level at which the output first comes within 1 dB of its rated value |
| drive_margin_bounded | 1 if the lowest level is already within 1 dB, so the margin is only a lower bound |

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
from katrf.measure.record import RecordError
from katrf.measure.tran import CARRIER, dbm, fft_power, spectrum

WITHIN_DB = 1.0
NOISE_FLOOR = 1e-9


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


def outputs_dbm(vectors, names, levels, window_cycles, record_cycles, frequency=CARRIER, load_ohm=50.0):
    """Fundamental output power of each window, in dBm."""
    if window_cycles < 1:
        raise SweepError(f"a window of {window_cycles} periods is too short")
    if not 1 <= record_cycles <= window_cycles:
        raise SweepError(f"{record_cycles} measured periods must lie from 1 to the window of {window_cycles}")

    def get(name):
        return numpy.real(record.vector(vectors, name))

    time = get(names["time"])
    load = get(names["load"][0]) - get(names["load"][1])

    # windows are cut from the first sample, because ngspice also writes the sample at tstop
    periods = len(levels) * window_cycles
    samples = len(record.window(time, frequency, periods)) // periods

    outputs = []
    for index, level in enumerate(levels):
        end = (index + 1) * window_cycles * samples
        part = load[end - record_cycles * samples:end]

        # rounding leaves a trace in the bin even of a window without a carrier, so compare with the peak
        if not spectrum(part, record_cycles)[1] > NOISE_FLOOR * numpy.max(numpy.abs(part)):
            raise SweepError(f"the window at {level:g} dB has no fundamental at the load")
        outputs.append(dbm(fft_power(part, load_ohm, record_cycles)))
    return outputs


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


def figures(vectors, names, levels, window_cycles, record_cycles, frequency=CARRIER, load_ohm=50.0):
    outputs = outputs_dbm(vectors, names, levels, window_cycles, record_cycles, frequency, load_ohm)
    margin, bounded = drive_margin(levels, outputs)
    results = {f"pout_level{index}_dbm": output for index, output in enumerate(outputs)}
    results["drive_margin_db"] = margin
    results["drive_margin_bounded"] = int(bounded)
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
    arguments.add_argument("--time", default="time")
    args = arguments.parse_args(argv)
    path = input_path(args.record, "sweep.txt", arguments)

    def measure():
        levels = levels_of(args.levels_db)
        names = {"time": args.time, "load": args.load}
        return figures(record.read(path), names, levels, args.window_cycles, args.record_cycles,
                       args.frequency, args.load_ohm)

    return report("sweep", measure, path)


if __name__ == "__main__":
    sys.exit(main())
