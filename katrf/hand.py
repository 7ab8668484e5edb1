"""Hand figures that the design starts from."""

import math


def gate_resistance(sheet_ohm, finger_width_um, length_um, fingers, ends=2, contact_ohm=0.0, contacts_per_end=1):
    """Gate resistance of a multi-finger device, fingers in parallel.

    A finger fed from one end is a distributed RC line of resistance
    R = sheet W / L and shows R / 3; fed from both ends it shows R / 12.
    """
    for name, value in (("sheet resistance", sheet_ohm), ("finger width", finger_width_um),
                        ("length", length_um)):
        if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value) or value <= 0:
            raise ValueError(f"{name} {value!r} must be a positive number")
    if not isinstance(fingers, int) or isinstance(fingers, bool) or fingers < 1:
        raise ValueError(f"finger count {fingers!r} must be a whole number of at least 1")
    if ends not in (1, 2):
        raise ValueError(f"a finger is contacted at 1 or 2 ends, not {ends!r}")
    if contact_ohm < 0 or contacts_per_end < 1:
        raise ValueError("contact resistance must not be negative, and each end needs a contact")
    line = sheet_ohm * finger_width_um / length_um
    per_finger = line / (3 if ends == 1 else 12) + contact_ohm / (contacts_per_end * ends)
    return per_finger / fingers


def finger_current_sigma(gm_id, area_um2, threshold_mv_um, mobility_pct_um, width_pct, length_pct):
    """Sigma in % of one finger's drain current at a fixed gate voltage.

    The threshold and mobility draws scale with one over the root of the
    gate area; width_pct and length_pct are the current's change for one sigma
    of the drawn width and length, which do not scale with area.
    """
    for name, value in (("gm/Id", gm_id), ("gate area", area_um2), ("threshold coefficient", threshold_mv_um),
                        ("mobility coefficient", mobility_pct_um), ("width part", width_pct),
                        ("length part", length_pct)):
        if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
            raise ValueError(f"{name} {value!r} is not a number")
    if gm_id <= 0 or area_um2 <= 0 or threshold_mv_um < 0 or mobility_pct_um < 0:
        raise ValueError("gm/Id and the gate area must be positive and the coefficients not negative")
    root = math.sqrt(area_um2)
    threshold = gm_id * threshold_mv_um / root / 10
    mobility = mobility_pct_um / root
    return math.sqrt(threshold ** 2 + mobility ** 2 + width_pct ** 2 + length_pct ** 2)


def mirror_ratio_sigma(finger_sigma_pct, reference_fingers, output_fingers):
    """Sigma in % of a mirror's current ratio whose fingers draw their mismatch independently."""
    for name, count in (("reference", reference_fingers), ("output", output_fingers)):
        if isinstance(count, bool) or not isinstance(count, int) or count < 1:
            raise ValueError(f"{name} finger count {count!r} must be a whole number of at least 1")
    if isinstance(finger_sigma_pct, bool) or not isinstance(finger_sigma_pct, (int, float)) \
            or not math.isfinite(finger_sigma_pct) or finger_sigma_pct < 0:
        raise ValueError(f"finger sigma {finger_sigma_pct!r} is not a number of at least 0")
    return finger_sigma_pct * math.sqrt(1 / reference_fingers + 1 / output_fingers)


def sample_sigma_bound(samples, z=3.0902):
    """Factor over the true sigma that a sample sigma of this many samples stays under, one-sided.

    It is the root of the chi-square quantile over its degrees of freedom, by the
    Wilson-Hilferty form; z = 3.0902 gives the 99.9 % quantile.
    """
    if isinstance(samples, bool) or not isinstance(samples, int) or samples < 2:
        raise ValueError(f"sample count {samples!r} must be a whole number of at least 2")
    freedom = samples - 1
    spread = 2 / (9 * freedom)
    quantile = freedom * (1 - spread + z * math.sqrt(spread)) ** 3
    return math.sqrt(quantile / freedom)


def _positive(name, value):
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value) or value <= 0:
        raise ValueError(f"{name} {value!r} must be a positive number")
    return float(value)


def peak_drain_voltage(supply):
    """Peak drain-source voltage of a current-mode class-D switch, pi VDD_PA.

    Derived here from the half-sine drain that the reference "Current-Mode Amp
    Powers 2.4 GHz" draws in Fig. 2, which gives the waveform but not this
    formula. A half sine whose average is the supply that the choke holds peaks
    at pi times the supply. The core's drain peaks lower (about 1.9 to 2.1 times
    VDD_PA), because its switches conduct together over the crossover.
    """
    return math.pi * _positive("supply", supply)


def load_resistance(supply, power):
    """Differential load in ohm that takes power (W) from a stage on supply (V).

    Derived from the same half sine: the differential drain voltage is then a
    sine of amplitude pi VDD_PA, so R = pi^2 VDD_PA^2 / (2 Pout). The reference
    gives no load formula.
    """
    return (math.pi * _positive("supply", supply)) ** 2 / (2 * _positive("output power", power))


def load_power(supply, resistance):
    """Output power in W of the stage into a differential load, the inverse of load_resistance."""
    return (math.pi * _positive("supply", supply)) ** 2 / (2 * _positive("load resistance", resistance))


def driver_output_voltage(width_ratio, input_current, impedance):
    """Driver output voltage of Eq. 2 of "Current-Mode Amp Powers 2.4 GHz", v_out = (W2/W1) i_in Z_p.

    The impedance may be complex. The equation holds where the mirror's input
    node is resistive, which at 2.4 GHz it is not (see mirror_current_ratio).
    """
    _positive("width ratio W2/W1", width_ratio)
    _positive("input current", input_current)
    if isinstance(impedance, bool) or not isinstance(impedance, (int, float, complex)) \
            or not math.isfinite(abs(impedance)) or impedance == 0:
        raise ValueError(f"load impedance {impedance!r} must be a finite, non-zero number")
    return width_ratio * input_current * impedance


def mirror_current_ratio(gm_input, gm_output, frequency, input_capacitance, bias_resistance=math.inf):
    """Small-signal current ratio of a mirror with the pole of its input node.

    The input current divides between the diode's gm1, the bias resistor R1 and
    the capacitance of the input node, so the ratio is
    gm2 / |gm1 + 1/R1 + j w C|. C is the whole node: Cgs of both devices with
    their overlap, the gate-bulk terms and the output device's Cgd, which counts
    (1 + gm2 Z_p) times when the output swings across Z_p. Cgs1 + Cgs2 alone
    put the ratio 19 % high at 2.4 GHz in tests/test_hand_simulation.py. At low
    frequency with no R1 the ratio is gm2 / gm1, which is W2/W1 for devices at
    one current density.
    """
    _positive("input device gm", gm_input)
    _positive("output device gm", gm_output)
    _positive("frequency", frequency)
    if isinstance(input_capacitance, bool) or not isinstance(input_capacitance, (int, float)) \
            or not math.isfinite(input_capacitance) or input_capacitance < 0:
        raise ValueError(f"input capacitance {input_capacitance!r} must be a number of at least 0")
    if not (isinstance(bias_resistance, (int, float)) and not isinstance(bias_resistance, bool)
            and bias_resistance > 0 and not math.isnan(bias_resistance)):
        raise ValueError(f"bias resistance {bias_resistance!r} must be a positive number or infinite")
    admittance = complex(gm_input + 1 / bias_resistance, 2 * math.pi * frequency * input_capacitance)
    return gm_output / abs(admittance)


def switching_energy(capacitance, voltage):
    """Energy lost when a switch closes on its charged drain capacitance, Eq. 7 of
    "Current-Mode Amp Powers 2.4 GHz", E = 1/2 C v^2."""
    _positive("capacitance", capacitance)
    if isinstance(voltage, bool) or not isinstance(voltage, (int, float)) or not math.isfinite(voltage):
        raise ValueError(f"voltage {voltage!r} is not a number")
    return capacitance * voltage ** 2 / 2


def switching_loss(capacitance, voltage, frequency):
    """Power lost by one switch that closes once a period on v across C, 1/2 C v^2 f (Eq. 7)."""
    return switching_energy(capacitance, voltage) * _positive("frequency", frequency)


def common_mode_loop_gain(gm, gate_drain_capacitance, frequency, drain_impedance, gate_impedance):
    """Loop gain of the output stage's common mode around the switches' Cgd, at one frequency.

    Both switches move together, so the pair acts as one device: the gate
    voltage drives gm into the drain's network Z_d, which Cgd and the gate's own
    network Z_g load, and the drain returns a part of its voltage to the gate
    through Cgd. Both impedances leave out Cgd and are taken per switch, so
    T = -gm Z_d Z_g / (Z_d + Z_g + 1 / (j w Cgd)). The stage starts to oscillate
    where T is real and above 1.
    """
    _positive("gm", gm)
    _positive("gate-drain capacitance", gate_drain_capacitance)
    omega = 2 * math.pi * _positive("frequency", frequency)
    for name, value in (("drain impedance", drain_impedance), ("gate impedance", gate_impedance)):
        if isinstance(value, bool) or not isinstance(value, (int, float, complex)) or not math.isfinite(abs(value)):
            raise ValueError(f"{name} {value!r} must be a finite number")
    coupling = 1 / complex(0, omega * gate_drain_capacitance)
    return -gm * drain_impedance * gate_impedance / (drain_impedance + gate_impedance + coupling)
