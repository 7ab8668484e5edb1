"""Common-mode purity of the switch drains against the differential output.

A symmetric stage puts only even harmonics of the carrier into the common mode
of its drains, so those lines and DC are left out. Every other line, at the
carrier, at an odd harmonic or between harmonics, comes from an asymmetry or a
common-mode oscillation.
"""

import argparse
import math
import sys

import numpy

from katrf.measure import record
from katrf.measure.command import input_path, report
from katrf.measure.record import RecordError
from katrf.measure.tran import CARRIER, spectrum

NOISE_FLOOR = 1e-9


def has_fundamental(signal, cycles):
    # rounding leaves a trace in the bin even of a record without a carrier, so compare with the peak
    return spectrum(signal, cycles)[1] > NOISE_FLOOR * numpy.max(numpy.abs(signal))


def purity(load, outp, outn, cycles):
    """Largest common-mode line off the even harmonics in dBc of the load fundamental, and its frequency in carriers."""
    load = numpy.asarray(load, dtype=float)
    common = (numpy.asarray(outp, dtype=float) + numpy.asarray(outn, dtype=float)) / 2
    if len(common) != len(load):
        raise RecordError(f"the drains hold {len(common)} samples, the load {len(load)}")
    if not has_fundamental(load, cycles):
        raise RecordError("the record has no fundamental at the load")
    fundamental = spectrum(load, cycles)[1]

    # one-sided amplitudes, with DC and the Nyquist bin taken once
    amplitudes = 2 * numpy.abs(numpy.fft.rfft(common)) / len(common)
    amplitudes[0] /= 2
    if len(common) % 2 == 0:
        amplitudes[-1] /= 2

    lines = numpy.arange(len(amplitudes))
    odd = lines[lines % (2 * cycles) != 0]
    if len(odd) == 0 or amplitudes[odd].max() == 0:
        raise RecordError("the common mode holds no line off its even harmonics")
    largest = odd[numpy.argmax(amplitudes[odd])]
    return 20 * math.log10(amplitudes[largest] / fundamental), float(largest / cycles)


def figures(vectors, names, frequency=CARRIER, cycles=32):
    def get(name):
        return numpy.real(record.vector(vectors, name))

    keep = record.window(get(names["time"]), frequency, cycles)

    def part(name):
        return get(name)[keep]

    load = part(names["load"][0]) - part(names["load"][1])
    dbc, line = purity(load, part(names["drains"][0]), part(names["drains"][1]), cycles)
    return {"cm_purity_dbc": dbc, "cm_purity_line": line}


def main(argv=None):
    arguments = argparse.ArgumentParser(prog="python3 -m katrf.measure.purity")
    arguments.add_argument("--record", help="wrdata record, by default startup.txt in $SIGNOFF_DIR")
    arguments.add_argument("--cycles", type=int, required=True, help="last whole periods of the record measured")
    arguments.add_argument("--frequency", type=float, default=CARRIER, help="carrier in Hz")
    arguments.add_argument("--time", default="time")
    arguments.add_argument("--load", nargs=2, default=["v(loadp)", "v(loadn)"], metavar=("P", "N"))
    arguments.add_argument("--drains", nargs=2, default=["v(outp)", "v(outn)"], metavar=("P", "N"))
    args = arguments.parse_args(argv)
    path = input_path(args.record, "startup.txt", arguments)

    names = {"time": args.time, "load": args.load, "drains": args.drains}
    return report("purity", lambda: figures(record.read(path), names, args.frequency, args.cycles), path)


if __name__ == "__main__":
    sys.exit(main())
