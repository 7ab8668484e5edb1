"""Build a test cell's GDS from its layout parameters or its layout script."""

import argparse
import dataclasses
import importlib
import importlib.util
import sys
import time
import tomllib
import types
from pathlib import Path

from . import kit
from .guard_ring import GuardRing
from .switch_pair import Currents

PRIMITIVES = {"SwitchPair": "katrf.switch_pair:SwitchPair",
              "CapArray": "katrf.cap_array:CapArray",
              "Resistor": "katrf.resistor:Resistor",
              "RatioedMirror": "katrf.mirror:RatioedMirror",
              "Transistor": "katrf.transistor:Transistor"}


class BuildError(ValueError):
    pass


def primitive_class(name):
    module, _, attribute = PRIMITIVES[name].partition(":")
    return getattr(importlib.import_module(module), attribute)


def checked(kind, table, prefix=""):
    """A table of parameters, refused if it holds a key that the dataclass does not take or lacks one
    without a default. prefix names the table in a message, as 'currents.'.
    """
    taken = [item.name for item in dataclasses.fields(kind)]
    for key, value in table.items():
        if key not in taken:
            raise BuildError(f"{prefix}{key} {value!r} is not a parameter of {kind.__name__}, "
                             f"which takes {', '.join(taken)}")
    for item in dataclasses.fields(kind):
        if item.name not in table and item.default is dataclasses.MISSING \
                and item.default_factory is dataclasses.MISSING:
            raise BuildError(f"{prefix}{item.name} is missing")
    return table


def from_parameters(path, layout):
    try:
        parameters = tomllib.loads(path.read_text())
    except (OSError, tomllib.TOMLDecodeError) as error:
        raise BuildError(str(error)) from None
    cell = parameters.pop("cell", None)
    primitive = parameters.pop("primitive", None)
    rings = parameters.pop("ring", [])
    if primitive is None:
        raise BuildError(f"primitive is missing: give one of {', '.join(PRIMITIVES)}")
    if not isinstance(primitive, str) or primitive not in PRIMITIVES:
        raise BuildError(f"primitive {primitive!r} is not one of {', '.join(PRIMITIVES)}")
    if cell is None:
        raise BuildError("cell is missing: give the name of the top cell")
    if not isinstance(cell, str) or not cell:
        raise BuildError(f"cell {cell!r} is not the name of a cell")
    kind = primitive_class(primitive)
    checked(kind, parameters)
    if primitive == "SwitchPair":
        # the class's own currents are an example, not a size for the user's cell
        if "currents" not in parameters:
            raise BuildError("[currents] is missing: a SwitchPair is sized from the RMS currents of its drain, "
                             "source and gate in mA")
        if not isinstance(parameters["currents"], dict):
            raise BuildError(f"currents {parameters['currents']!r} is not a table [currents] of drain, source "
                             "and gate in mA")
        parameters["currents"] = Currents(**checked(Currents, parameters["currents"], "currents."))
    if isinstance(parameters.get("names"), list):
        parameters["names"] = tuple(parameters["names"])
    if not isinstance(rings, list) or not all(isinstance(ring, dict) for ring in rings):
        raise BuildError(f"ring {rings!r} is not a list of tables [[ring]]")
    rings = [GuardRing(**checked(GuardRing, ring, "ring.")) for ring in rings]
    device = kind(**parameters)
    joined = joined_rings(device, rings)
    top = device.draw(layout, cell)

    # each ring encloses all that is drawn before it
    for index, ring in enumerate(rings):
        ring.draw(layout, top, top)
        if joined and index == 0:
            device.join_ring(layout, top, ring)
    return top, device


def joined_rings(device, rings):
    """Refuse rings that cannot be joined in metal, and tell whether the first is joined to the primitive's tie.

    Taps on separate metal meet only through the substrate or their well, where neither LVS deck
    sees a missing join.
    """
    drawn = set()
    for number, ring in enumerate(rings, 1):
        if ring.kind in drawn:
            where = "the substrate" if ring.kind == "ptap" else "the well"
            raise BuildError(f"ring.kind {ring.kind!r} of ring {number}: a second {ring.kind} ring would meet "
                             f"the first through {where} alone, and only a layout script can join them in metal")
        drawn.add(ring.kind)
        if ring.double:
            drawn.add("ntap" if ring.kind == "ptap" else "ptap")
    if not rings or not callable(getattr(device, "join_ring", None)):
        return False
    try:
        device.check_ring(rings[0], prefix="ring.")
    except ValueError as error:
        raise BuildError(str(error)) from None
    return True


def from_script(path, layout):
    spec = importlib.util.spec_from_file_location(f"layout_{path.parent.name}", path)
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    if not callable(getattr(module, "draw", None)):
        raise BuildError("the script has no draw(layout)")
    top = module.draw(layout)
    return top, module


def build(layout_path, out_dir):
    path = Path(layout_path)
    layout = kit.new_layout()
    if path.suffix == ".py":
        top, device = from_script(path, layout)
    else:
        top, device = from_parameters(path, layout)
    out = Path(out_dir) / f"{top.name}.gds"
    out.parent.mkdir(parents=True, exist_ok=True)
    layout.write(str(out))
    return out, device


def report(device):
    """Figures of a built cell: the primitive's report(), or a layout script's.

    A script that gives no report() of its own reports each primitive that it binds
    to a name at module level, under that name. Primitives that it makes inside
    draw(), or holds in lists and dicts, are left out.
    """
    own = getattr(device, "report", None)
    if callable(own):
        return own()
    if not isinstance(device, types.ModuleType):
        return {}
    return {name: value.report() for name, value in vars(device).items()
            if not isinstance(value, (type, types.ModuleType)) and callable(getattr(value, "report", None))}


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m katrf.build")
    parser.add_argument("layouts", nargs="+", help="layout.toml or layout.py of a test cell")
    parser.add_argument("--out", default="build/gds")
    args = parser.parse_args(argv)
    status = 0
    for layout_path in args.layouts:
        start = time.monotonic()
        try:
            out, device = build(layout_path, args.out)
            figures = report(device)
        except (ValueError, kit.KitError) as error:
            # a refused parameter or kit is one line, without a traceback
            print(f"{layout_path}: {' '.join(str(error).split())}", file=sys.stderr)
            status = 1
            continue
        print(f"{out}: {time.monotonic() - start:.2f} s {figures}")
    return status


if __name__ == "__main__":
    sys.exit(main())
