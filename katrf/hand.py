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
