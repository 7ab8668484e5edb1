"""Build a test cell's GDS from its layout parameters or its layout script."""

import argparse
import importlib
import importlib.util
import sys
import time
import tomllib
from pathlib import Path

from . import kit
from .guard_ring import GuardRing
from .switch_pair import Currents

PRIMITIVES = {"SwitchPair": "katrf.switch_pair:SwitchPair",
              "CapArray": "katrf.cap_array:CapArray",
              "Resistor": "katrf.resistor:Resistor",
              "RatioedMirror": "katrf.mirror:RatioedMirror",
              "Transistor": "katrf.transistor:Transistor"}


def primitive_class(name):
    module, _, attribute = PRIMITIVES[name].partition(":")
    return getattr(importlib.import_module(module), attribute)


def from_parameters(path, layout):
    try:
        parameters = tomllib.loads(path.read_text())
    except (OSError, tomllib.TOMLDecodeError) as error:
        raise SystemExit(f"{path}: {error}") from None
    cell = parameters.pop("cell", None)
    primitive = parameters.pop("primitive", None)
    rings = parameters.pop("ring", [])
    if not cell or primitive not in PRIMITIVES:
        raise SystemExit(f"{path}: needs 'cell' and a 'primitive' of {sorted(PRIMITIVES)}")
    if "currents" in parameters:
        parameters["currents"] = Currents(**parameters["currents"])
    if "names" in parameters:
        parameters["names"] = tuple(parameters["names"])
    device = primitive_class(primitive)(**parameters)
    top = device.draw(layout, cell)

    # each ring encloses all that is drawn before it
    for ring in rings:
        GuardRing(**ring).draw(layout, top, top)
    return top, device


def from_script(path, layout):
    spec = importlib.util.spec_from_file_location(f"layout_{path.parent.name}", path)
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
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


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m katrf.build")
    parser.add_argument("layouts", nargs="+", help="layout.toml or layout.py of a test cell")
    parser.add_argument("--out", default="build/gds")
    args = parser.parse_args(argv)
    for layout_path in args.layouts:
        start = time.monotonic()
        out, device = build(layout_path, args.out)
        report = getattr(device, "report", lambda: {})()
        print(f"{out}: {time.monotonic() - start:.2f} s {report}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
