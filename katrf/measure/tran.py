"""Output power, efficiency, gain and stress figures of the tran bench, from its waveform record.

The deck settles the stage, records exactly the last whole periods of the
carrier at a fixed step and writes them with wrdata (see katrf.measure.record).
The record must hold the vectors below; their names are options of the command.

| Vector | Default name | Use |
|---|---|---|
| load voltage | v(loadp), v(loadn) | FFT power, harmonics, steady-state check |
| load current | i(vload) | v times i power, from a 0 V source in series with the load, positive from loadp to loadn |
| output-stage supply | v(vdd_pa), i(vpa) | drain efficiency |
| driver supply | v(vdd_drv), i(vdrv) | PAE |
| source EMF | v(emfp), v(emfn) | available power of the 50 ohm source |
| switch drains and gates | v(outp), v(gatep), v(outn), v(gaten) | peak drain-source and drain-gate voltage |

Supply power is the mean of -v i, because ngspice gives a source's current
flowing into its positive terminal. Power gain and PAE take the available
power of the source, E^2 / (8 Rs) for a differential EMF of amplitude E
behind a differential resistance Rs.
"""

import argparse
import math
import sys

import numpy

from katrf.measure import record
from katrf.measure.command import input_path, report
from katrf.measure.record import RecordError

CARRIER = 2.4e9
SETTLE_TOLERANCE_DB = 0.05
NONHARMONIC_LIMIT = 0.01


def spectrum(signal, cycles):
    """Amplitude of each harmonic of a coherent record, index 1 the fundamental."""
    signal = numpy.asarray(signal, dtype=float)
    if len(signal) % cycles:
        raise RecordError(f"{len(signal)} samples do not hold {cycles} whole periods")
    bins = numpy.fft.rfft(signal) / len(signal)
    harmonics = numpy.abs(bins[::cycles]) * 2
    harmonics[0] /= 2
    return harmonics


def nonharmonic_share(signal, cycles):
    """Share of the AC power of a record that lies between the carrier's harmonics."""
    bins = numpy.abs(numpy.fft.rfft(numpy.asarray(signal, dtype=float))) ** 2
    bins[0] = 0
    total = bins.sum()
    if total == 0:
        raise RecordError("the record has no AC content")
    harmonic = bins[::cycles].sum()
    return (total - harmonic) / total


def fft_power(voltage, resistance, cycles):
    """Power in W of the fundamental of a coherent voltage record across a resistance."""
    if not (resistance > 0 and math.isfinite(resistance)):
        raise RecordError(f"resistance {resistance!r} must be a positive number")
    amplitude = spectrum(voltage, cycles)[1]
    return amplitude ** 2 / (2 * resistance)


def vi_power(voltage, current):
    """Time average of v times i over the record, in W."""
    return float(numpy.mean(numpy.asarray(voltage) * numpy.asarray(current)))


def dbm(power):
    if not power > 0:
        raise RecordError(f"power {power!r} W has no value in dBm")
    return 10 * math.log10(power / 1e-3)


def harmonic_dbc(voltage, cycles, order=2):
    amplitudes = spectrum(voltage, cycles)
    if len(amplitudes) <= order:
        raise RecordError(f"the record is too coarse for harmonic {order}")
    if amplitudes[1] == 0 or amplitudes[order] == 0:
        raise RecordError(f"the fundamental or harmonic {order} is exactly zero")
    return 20 * math.log10(amplitudes[order] / amplitudes[1])


def supply_power(voltage, current):
    """Power delivered by a voltage source, from its voltage and its ngspice branch current."""
    return -vi_power(voltage, current)


def available_power(emf, resistance, cycles):
    """Available power of a source of EMF record emf behind a resistance, |E1|^2 / (8 R).

    That is a quarter of what the EMF alone would put into the resistance.
    """
    return fft_power(emf, resistance, cycles) / 4


def settle_drift_db(voltage, cycles):
    """Fundamental power of the record's second half over its first, in dB."""
    if cycles % 2:
        raise RecordError(f"a record of {cycles} periods has no two equal halves")
    half = len(voltage) // 2
    first = spectrum(voltage[:half], cycles // 2)[1]
    second = spectrum(voltage[half:], cycles // 2)[1]
    if first == 0 or second == 0:
        raise RecordError("one half of the record has no fundamental")
    return 20 * math.log10(second / first)


def peak(records):
    """Greatest value over several records, and the index of the record that holds it."""
    if not records:
        raise RecordError("no record to take a peak of")
    peaks = [float(numpy.max(values)) for values in records]
    worst = max(range(len(peaks)), key=peaks.__getitem__)
    return peaks[worst], worst


def efficiency_pct(output, supply):
    if not supply > 0:
        raise RecordError(f"supply power {supply!r} W is not positive")
    return 100 * output / supply


def figures(vectors, names, frequency=CARRIER, cycles=32, load_ohm=50.0, source_ohm=50.0):
    """Every figure of the tran bench from one record; names maps each role to its vector name(s)."""
    def get(name):
        return numpy.real(record.vector(vectors, name))

    time = get(names["time"])
    keep = record.window(time, frequency, cycles)

    def part(name):
        return get(name)[keep]

    load = part(names["load"][0]) - part(names["load"][1])
    load_current = part(names["load_current"])
    emf = part(names["source"][0]) - part(names["source"][1])
    pa = supply_power(part(names["pa_supply"][0]), part(names["pa_supply"][1]))
    driver = supply_power(part(names["driver_supply"][0]), part(names["driver_supply"][1]))

    share = nonharmonic_share(load, cycles)
    if share > NONHARMONIC_LIMIT:
        raise RecordError(f"{100 * share:.3g} % of the load power lies between the harmonics of "
                          f"{frequency:.6g} Hz, so the record is not coherent with the carrier or not settled")
    drift = settle_drift_db(load, cycles)
    if abs(drift) > SETTLE_TOLERANCE_DB:
        raise RecordError(f"the halves of the record differ by {drift:+.4f} dB in power, "
                          f"more than {SETTLE_TOLERANCE_DB} dB, so the stage has not settled")

    output = fft_power(load, load_ohm, cycles)
    product = vi_power(load, load_current)
    if not product > 0:
        raise RecordError(f"the v times i power at the load is {product:.6g} W, not positive")
    source = available_power(emf, source_ohm, cycles)
    if not source > 0:
        raise RecordError("the source record has no fundamental")

    # sources are at vss, so the drain voltage is vds
    vds, _ = peak([part(drain) for drain, _ in names["switches"]])
    vdg, _ = peak([part(drain) - part(gate) for drain, gate in names["switches"]])

    return {
        "pout_dbm": dbm(output),
        "pout_vi_dbm": dbm(product),
        "pout_fft_vs_vi_db": abs(dbm(output) - dbm(product)),
        "drain_eff_pct": efficiency_pct(output, pa),
        "gain_db": 10 * math.log10(output / source),
        "pae_pct": efficiency_pct(output - source, pa + driver),
        "h2_dbc": harmonic_dbc(load, cycles, 2),
        "vds_peak": vds,
        "vdg_peak": vdg,
        "settle_drift_db": drift,
        "pin_avail_dbm": dbm(source),
        "pa_supply_mw": 1e3 * pa,
        "drv_supply_mw": 1e3 * driver,
    }


def parser(program):
    arguments = argparse.ArgumentParser(prog=program)
    arguments.add_argument("--record", help="wrdata record, by default record.txt in $SIGNOFF_DIR")
    arguments.add_argument("--frequency", type=float, default=CARRIER, help="carrier in Hz")
    arguments.add_argument("--cycles", type=int, default=32, help="whole periods in the record")
    arguments.add_argument("--load-ohm", type=float, default=50.0, help="differential load")
    arguments.add_argument("--source-ohm", type=float, default=50.0, help="differential source resistance")
    arguments.add_argument("--time", default="time")
    arguments.add_argument("--load", nargs=2, default=["v(loadp)", "v(loadn)"], metavar=("P", "N"))
    arguments.add_argument("--load-current", default="i(vload)")
    arguments.add_argument("--pa-supply", nargs=2, default=["v(vdd_pa)", "i(vpa)"], metavar=("V", "I"))
    arguments.add_argument("--driver-supply", nargs=2, default=["v(vdd_drv)", "i(vdrv)"], metavar=("V", "I"))
    arguments.add_argument("--source", nargs=2, default=["v(emfp)", "v(emfn)"], metavar=("P", "N"))
    arguments.add_argument("--switch", nargs=2, action="append", metavar=("DRAIN", "GATE"),
                           help="a switch's drain and gate, once each; by default outp/gatep and outn/gaten")
    return arguments


def names_of(args):
    return {
        "time": args.time,
        "load": args.load,
        "load_current": args.load_current,
        "pa_supply": args.pa_supply,
        "driver_supply": args.driver_supply,
        "source": args.source,
        "switches": args.switch or [["v(outp)", "v(gatep)"], ["v(outn)", "v(gaten)"]],
    }


def main(argv=None):
    arguments = parser("python3 -m katrf.measure.tran")
    args = arguments.parse_args(argv)
    path = input_path(args.record, "record.txt", arguments)
    return report("tran", lambda: figures(record.read(path), names_of(args), args.frequency, args.cycles,
                                          args.load_ohm, args.source_ohm), path)


if __name__ == "__main__":
    sys.exit(main())
