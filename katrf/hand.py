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
        raise ValueError("contact resistance must be positive and each end needs a contact")
    line = sheet_ohm * finger_width_um / length_um
    per_finger = line / (3 if ends == 1 else 12) + contact_ohm / (contacts_per_end * ends)
    return per_finger / fingers
