"""Build a test cell's GDS from its layout parameters."""

import argparse
import sys
import time
import tomllib
from pathlib import Path

from . import kit
from .switch_pair import Currents, SwitchPair

PRIMITIVES = {"SwitchPair": SwitchPair}


def build(parameters_path, out_dir):
    path = Path(parameters_path)
    try:
        parameters = tomllib.loads(path.read_text())
    except (OSError, tomllib.TOMLDecodeError) as error:
        raise SystemExit(f"{path}: {error}") from None
    cell = parameters.pop("cell", None)
    primitive = parameters.pop("primitive", None)
    if not cell or primitive not in PRIMITIVES:
        raise SystemExit(f"{path}: needs 'cell' and a 'primitive' of {sorted(PRIMITIVES)}")
    if "currents" in parameters:
        parameters["currents"] = Currents(**parameters["currents"])
    if "names" in parameters:
        parameters["names"] = tuple(parameters["names"])
    device = PRIMITIVES[primitive](**parameters)
    layout = kit.new_layout()
    device.draw(layout, cell)
    out = Path(out_dir) / f"{cell}.gds"
    out.parent.mkdir(parents=True, exist_ok=True)
    layout.write(str(out))
    return out, device


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m katrf.build")
    parser.add_argument("parameters", nargs="+", help="layout.toml of a test cell")
    parser.add_argument("--out", default="build/gds")
    args = parser.parse_args(argv)
    for parameters in args.parameters:
        start = time.monotonic()
        out, device = build(parameters, args.out)
        report = getattr(device, "report", lambda: {})()
        print(f"{out}: {time.monotonic() - start:.2f} s {report}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
