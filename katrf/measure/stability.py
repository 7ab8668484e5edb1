"""Stability factors K and B1f of a differential two-port, from the S-parameters its bench writes.

The bench writes every S_i_j of its sp analysis with wrdata (set wr_vecnames
and wr_singlescale). Its single-ended ports 1 and 2 are the positive and
negative input, ports 3 and 4 the positive and negative output, and all four
have the same reference impedance z0. The four-port is turned into its
differential-mode two-port (reference 2 z0) by the generalized mixed-mode
transform of scikit-rf, and K and B1f are taken at every point of the band as
in "A 2.4 GHz Fully-Integrated CMOS Class-AB Power Amplifier", section III.B:

    K = (1 - |S11|^2 - |S22|^2 + |Delta|^2) / (2 |S12 S21|)    (Eq. 2)
    B1f = 1 + |S11|^2 - |S22|^2 - |Delta|^2                      (Eq. 3)
    Delta = S11 S22 - S21 S12                                    (Eq. 4)

The two-port is unconditionally stable when K > 1 and B1f > 0. The record must
cover 1 to 20 GHz, and points outside that band are left out.
"""

import argparse
import math
import numbers
import sys

import numpy
import skrf

from katrf.measure.command import input_path, report
from katrf.measure.record import RecordError, read, vector

PORTS = 4
PAIRS = ((1, 2), (3, 4))
SCALE = "frequency"
BAND = (1e9, 20e9)
BAND_TOLERANCE = 1e-6
Z0 = 50.0


class StabilityError(RecordError):
    """An S-parameter record that K and B1f cannot be taken from."""


def scattering(vectors, source="record"):
    """Frequencies in Hz and the single-ended S matrices (points x 4 x 4) of a record."""
    frequency = numpy.real(numpy.asarray(vector(vectors, SCALE, source)))
    if frequency.ndim != 1 or len(frequency) < 2:
        raise StabilityError(f"{source}: the {SCALE} scale needs at least two points")
    if frequency[0] < 0 or numpy.any(numpy.diff(frequency) <= 0):
        raise StabilityError(f"{source}: the {SCALE} scale is negative or not increasing")

    s = numpy.empty((len(frequency), PORTS, PORTS), dtype=complex)
    for row in range(PORTS):
        for column in range(PORTS):
            name = f"S_{row + 1}_{column + 1}"
            values = numpy.asarray(vector(vectors, name, source))
            if not numpy.iscomplexobj(values):
                raise StabilityError(f"{source}: {name} is written as one column, not as real and imaginary parts")
            if values.shape != frequency.shape:
                raise StabilityError(f"{source}: {name} has {values.size} points, the scale {len(frequency)}")
            if not numpy.all(numpy.isfinite(values)):
                raise StabilityError(f"{source}: {name} holds a value that is not finite")
            s[:, row, column] = values
    return frequency, s


def two_port(vectors, z0=Z0, source="record"):
    """Differential-mode two-port (reference 2 z0) of the four-port in a record's S_i_j vectors."""
    if isinstance(z0, bool) or not isinstance(z0, numbers.Real) or not (math.isfinite(z0) and z0 > 0):
        raise StabilityError(f"reference impedance {z0!r} must be a positive number of ohms")
    frequency, s = scattering(vectors, source)

    # se2gmm pairs adjacent ports, (0, 1) then (2, 3), and takes the first of
    # each pair as the positive side, so the bench ports are put in that order
    order = [port - 1 for pair in PAIRS for port in pair]
    s = s[:, order, :][:, :, order]
    network = skrf.Network(frequency=skrf.Frequency.from_f(frequency, unit="hz"), s=s, z0=z0)
    network.se2gmm(p=len(PAIRS))

    return skrf.Network(frequency=network.frequency, s=network.s[:, :2, :2], z0=network.z0[:, :2],
                        name="differential")


def _parts(s):
    s = numpy.asarray(s, dtype=complex)
    if s.ndim < 2 or s.shape[-2:] != (2, 2):
        raise StabilityError(f"S matrices of shape {s.shape} are not 2 x 2")
    s11, s12, s21, s22 = s[..., 0, 0], s[..., 0, 1], s[..., 1, 0], s[..., 1, 1]
    delta = s11 * s22 - s21 * s12
    return s11, s12, s21, s22, delta


def rollett_k(s):
    """Rollett K (Eq. 2) of each 2 x 2 S matrix; undefined, and refused, where S12 S21 = 0."""
    s11, s12, s21, s22, delta = _parts(s)
    loop = numpy.abs(s12 * s21)
    if numpy.any(loop == 0):
        raise StabilityError("K is undefined where |S12 S21| = 0 (a unilateral two-port)")
    return (1 - numpy.abs(s11) ** 2 - numpy.abs(s22) ** 2 + numpy.abs(delta) ** 2) / (2 * loop)


def b1f(s):
    """B1f (Eq. 3) of each 2 x 2 S matrix."""
    s11, _, _, s22, delta = _parts(s)
    return 1 + numpy.abs(s11) ** 2 - numpy.abs(s22) ** 2 - numpy.abs(delta) ** 2


def figures(network, band=BAND, source="record"):
    """Least K and B1f over the band, and the frequency of each in GHz."""
    low, high = band
    frequency = network.f
    if frequency[0] > low * (1 + BAND_TOLERANCE) or frequency[-1] < high * (1 - BAND_TOLERANCE):
        raise StabilityError(f"{source}: the record spans {frequency[0] / 1e9:.6g} to {frequency[-1] / 1e9:.6g} GHz, "
                             f"not {low / 1e9:.6g} to {high / 1e9:.6g} GHz")
    inside = (frequency >= low * (1 - BAND_TOLERANCE)) & (frequency <= high * (1 + BAND_TOLERANCE))
    if not numpy.any(inside):
        raise StabilityError(f"{source}: no point of the record lies from {low / 1e9:.6g} to {high / 1e9:.6g} GHz")
    frequency = frequency[inside]
    s = network.s[inside]

    loop = numpy.abs(s[:, 0, 1] * s[:, 1, 0])
    if numpy.any(loop == 0):
        where = frequency[numpy.argmax(loop == 0)]
        raise StabilityError(f"{source}: |S12 S21| = 0 at {where / 1e9:.6g} GHz, so K is undefined")
    k = rollett_k(s)
    factor = b1f(s)

    least_k = int(numpy.argmin(k))
    least_b1f = int(numpy.argmin(factor))
    return {
        "k_min": float(k[least_k]),
        "k_min_freq_ghz": float(frequency[least_k] / 1e9),
        "b1f_min": float(factor[least_b1f]),
        "b1f_min_freq_ghz": float(frequency[least_b1f] / 1e9),
    }


def measure(path, z0=Z0):
    """Figures of the record at path; a record that cannot be trusted raises RecordError."""
    return figures(two_port(read(path), z0, str(path)), source=str(path))


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m katrf.measure.stability")
    parser.add_argument("--record", help="S-parameter record, by default sp.txt in $SIGNOFF_DIR")
    parser.add_argument("--z0", type=float, default=Z0, help="reference impedance of every single-ended port, in ohms")
    args = parser.parse_args(argv)
    if not (math.isfinite(args.z0) and args.z0 > 0):
        parser.error("--z0 must be a positive number of ohms")
    path = input_path(args.record, "sp.txt", parser)
    return report("stability", lambda: measure(path, args.z0))


if __name__ == "__main__":
    sys.exit(main())
