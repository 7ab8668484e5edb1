"""Drain voltage of the class-D switches at turn-on, from a transient record.

The figure vds_on_ratio is the greatest drain voltage at any rising crossing of
a gate through the threshold, over the greatest drain voltage of either switch,
both taken over the last whole periods of the record. The sources are at ground
in the bench, so the drain voltage is the drain-source voltage.
"""

import argparse
import math
import sys

import numpy

from katrf.measure import record
from katrf.measure.command import input_path, report
from katrf.measure.record import RecordError

SWITCHES = (("v(outp)", "v(gatep)"), ("v(outn)", "v(gaten)"))


def turn_ons(time, drain, gate, vth, first=0):
    """Time and drain voltage at every rising crossing of vth by the gate, from sample first on.

    Both are interpolated linearly between the two samples that straddle the
    crossing. A gate that reaches vth exactly on a sample crosses at that sample,
    so a crossing on sample first is kept and one before it is not.
    """
    time, drain, gate = (numpy.asarray(values, dtype=float) for values in (time, drain, gate))
    before = numpy.arange(max(first - 1, 0), len(gate) - 1)
    rising = before[(gate[before] < vth) & (gate[before + 1] >= vth)]
    rising = rising[(rising >= first) | (gate[rising + 1] == vth)]

    fraction = (vth - gate[rising]) / (gate[rising + 1] - gate[rising])
    times = time[rising] + fraction * (time[rising + 1] - time[rising])
    voltages = drain[rising] + fraction * (drain[rising + 1] - drain[rising])
    return times, voltages


def real(vectors, name, source):
    values = record.vector(vectors, name, source)
    if numpy.iscomplexobj(values):
        raise RecordError(f"{source}: {name} is complex, not a transient waveform")
    return values


def figures(vectors, vth, frequency, cycles, switches=SWITCHES, source="record"):
    """vds_on_ratio, vds_on_v and vds_peak_v over the last cycles periods at frequency."""
    if not math.isfinite(vth):
        raise RecordError(f"threshold {vth!r} is not a number")
    if not switches:
        raise RecordError("no switch to measure")
    time = real(vectors, "time", source)
    try:
        indices = record.window(time, frequency, cycles)
    except RecordError as error:
        raise RecordError(f"{source}: {error}") from None
    first = indices[0]

    on, peak = [], []
    for drain_name, gate_name in switches:
        drain = real(vectors, drain_name, source)
        gate = real(vectors, gate_name, source)
        _, voltages = turn_ons(time, drain, gate, vth, first)
        if len(voltages) == 0:
            raise RecordError(f"{source}: {gate_name} never rises through {vth:g} V in the last {cycles} periods")
        on.append(voltages.max())
        peak.append(drain[indices].max())

    highest = max(peak)
    if highest <= 0:
        raise RecordError(f"{source}: the peak drain voltage {highest:.6g} V is not positive")
    worst = max(on)
    return {"vds_on_ratio": worst / highest, "vds_on_v": worst, "vds_peak_v": highest}


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m katrf.measure.zvs")
    parser.add_argument("--vth", type=float, required=True, help="gate voltage of a turn-on, in V")
    parser.add_argument("--frequency", type=float, required=True, help="switching frequency, in Hz")
    parser.add_argument("--cycles", type=int, required=True, help="periods at the end of the record to measure")
    parser.add_argument("--record", help="wrdata record, by default zvs.txt in $SIGNOFF_DIR")
    parser.add_argument("--switch", nargs=2, action="append", metavar=("DRAIN", "GATE"),
                        help="drain and gate vectors of one switch, by default both sides of the pair")
    args = parser.parse_args(argv)
    path = input_path(args.record, "zvs.txt", parser)
    return report("zvs", lambda: figures(record.read(path), args.vth, args.frequency, args.cycles,
                                         args.switch or SWITCHES, str(path)))


if __name__ == "__main__":
    sys.exit(main())
