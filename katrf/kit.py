"""Access to the IHP SG13G2 kit: SG13_dev PCells, layers and design rules."""

import json
import math
import os
import shutil
import sys
import tempfile
from pathlib import Path

import klayout.db as db

KIT_NAME = "ihp-sg13g2"
TECHNOLOGY = "sg13g2"
LIBRARY = "SG13_dev"
GRID_NM = 5
FINGER_GRID_NM = 10
FINGER_MIN_UM = 0.3

# gds layer and datatype
LAYERS = {
    "Activ": (1, 0),
    "GatPoly": (5, 0),
    "Cont": (6, 0),
    "pSD": (14, 0),
    "Metal1": (8, 0),
    "Via1": (19, 0),
    "Metal2": (10, 0),
    "Via2": (29, 0),
    "Metal3": (30, 0),
    "Via3": (49, 0),
    "Metal4": (50, 0),
    "Via4": (66, 0),
    "Metal5": (67, 0),
    "TopVia1": (125, 0),
    "TopMetal1": (126, 0),
    "TopVia2": (133, 0),
    "TopMetal2": (134, 0),
    "NWell": (31, 0),
    "ThickGateOx": (44, 0),
    "SalBlock": (28, 0),
    "MIM": (36, 0),
    "Substrate": (40, 0),
    "EXTBlock": (111, 0),
    "PolyRes": (128, 0),
    "Vmim": (129, 0),
}
PIN_DATATYPE = 2
TEXT_DATATYPE = 25


class KitError(RuntimeError):
    pass


def check_pdk():
    """Refuse a PDK in the environment that names a kit other than this one."""
    pdk = os.environ.get("PDK")
    if pdk and pdk != KIT_NAME:
        raise KitError(f"PDK {pdk!r} is not {KIT_NAME}, the one kit that katrf draws for")


def kit_root(name=KIT_NAME):
    check_pdk()
    pdk_root = os.environ.get("PDK_ROOT")
    if not pdk_root:
        raise KitError("PDK_ROOT is not set")
    root = Path(pdk_root) / name
    if not (root / "libs.tech" / "klayout").is_dir():
        raise KitError(f"no kit '{name}' under {pdk_root}")
    return root


def klayout_tech(name=KIT_NAME):
    return kit_root(name) / "libs.tech" / "klayout"


def load_rules(name=KIT_NAME):
    path = klayout_tech(name) / "python" / "sg13g2_pycell_lib" / "sg13g2_tech.json"
    try:
        params = json.loads(path.read_text())["techParams"]
    except (OSError, ValueError, KeyError) as error:
        raise KitError(f"cannot read design rules from {path}: {error}") from None
    return params


_rules = None


def rule(key):
    """One design rule of the kit, in um."""
    global _rules
    if _rules is None:
        _rules = load_rules()
    try:
        value = _rules[key]
    except KeyError:
        raise KitError(f"the kit gives no rule '{key}'") from None
    if not isinstance(value, (int, float)):
        raise KitError(f"rule '{key}' is not a number: {value!r}")
    return float(value)


def load_pcells(name=KIT_NAME):
    """Register the SG13_dev library in this process and return it."""
    check_pdk()
    library = db.Library.library_by_name(LIBRARY)
    if library is not None:
        return library
    tech = klayout_tech(name)
    for folder in (tech / "python", tech / "python" / "pycell4klayout-api" / "source" / "python"):
        if str(folder) not in sys.path:
            sys.path.insert(0, str(folder))

    # the kit's library imports pya, which the klayout module only gives in this form
    import pya  # noqa: F401

    # the kit writes each preprocessed module to the temp folder under a fixed name and deletes it after
    # the import, so processes side by side delete each other's files; its import gets a folder of its own
    caller = tempfile.tempdir
    private = tempfile.mkdtemp(prefix="katrf-kit-")
    tempfile.tempdir = private
    try:
        import sg13g2_pycell_lib  # noqa: F401
    finally:
        tempfile.tempdir = caller
        shutil.rmtree(private)

    library = db.Library.library_by_name(LIBRARY)
    if library is None:
        raise KitError(f"the kit did not register the {LIBRARY} library")
    return library


def new_layout():
    load_pcells()
    layout = db.Layout()
    layout.technology_name = TECHNOLOGY
    layout.dbu = 0.001
    return layout


def unused_cell_name(layout, name):
    """name, or else name_2, name_3 and on, the first that no cell of the layout has.

    klayout would give a second cell of one name a suffix that holds a '$'.
    """
    found, number = name, 1
    while layout.cell(found) is not None:
        number += 1
        found = f"{name}_{number}"
    return found


def to_nm(value_um):
    return int(round(value_um * 1000))


def check_finger_width(width_um):
    """Refuse finger widths that the kit's PCells draw broken."""
    try:
        if isinstance(width_um, bool):
            raise TypeError
        width = float(width_um)
    except (TypeError, ValueError):
        raise ValueError(f"finger width {width_um!r} is not a number") from None
    if not math.isfinite(width):
        raise ValueError(f"finger width {width_um!r} is not a finite number")
    nm = width * 1000
    if width < FINGER_MIN_UM - 1e-9:
        raise ValueError(f"finger width {width} um is under the {FINGER_MIN_UM} um minimum")
    if abs(nm - round(nm / FINGER_GRID_NM) * FINGER_GRID_NM) > 1e-6:
        raise ValueError(f"finger width {width} um is off the {FINGER_GRID_NM} nm grid")
    return width


def pcell(layout, name, **params):
    """A variant of a SG13_dev PCell; parameters are given as the kit's strings (such as '2u')."""
    load_pcells()
    cell = layout.create_cell(name, LIBRARY, {key: str(value) for key, value in params.items()})
    if cell is None:
        raise KitError(f"the kit has no PCell '{name}'")
    return cell


def layer(layout, name, datatype=None):
    number, default = LAYERS[name]
    return layout.layer(number, default if datatype is None else datatype)


def cut_rules(name, array=False):
    """Size, space, side enclosure and end enclosure of a cut layer, in um.

    The end enclosure is the larger one that a metal line ending over the cut needs.
    A two-dimensional array takes the wider space of large via arrays.
    """
    if name == "Cont":
        return rule("Cnt_a"), rule("Cnt_b"), rule("Cnt_d"), rule("M1_c1")
    if name == "Via1":
        return rule("V1_a"), rule("V1_b1" if array else "V1_b"), rule("V1_c"), rule("V1_c1")
    if name in ("Via2", "Via3", "Via4"):
        return rule("Vn_a"), rule("Vn_b1" if array else "Vn_b"), rule("Vn_c"), rule("Vn_c1")
    if name == "TopVia1":
        return rule("TV1_a"), rule("TV1_b"), rule("TV1_d"), rule("TV1_d")
    if name == "TopVia2":
        enclosure = max(rule("TV2_c"), rule("TV2_d"))
        return rule("TV2_a"), rule("TV2_b"), enclosure, enclosure
    raise KitError(f"no cut rules for layer '{name}'")
