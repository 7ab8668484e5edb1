"""Least rise of output power from one power-control code to the next.

The ctrl bench prints the output power at each code as PREFIX N SUFFIX, for
example pout_code0_dbm to pout_code7_dbm. A falling step gives a negative
figure and an equal step gives 0.
"""

import argparse
import math
import sys

from katrf.measure.command import input_path, report
from katrf.measure.mirror import MeasureError, printed
from katrf.measure.record import RecordError


class StepError(RecordError):
    pass


def least_step(powers):
    """Least rise from one code to the next, and the code it rises from (the first such code on a tie)."""
    powers = list(powers)
    if len(powers) < 2:
        raise StepError(f"a step needs the powers of at least two codes, not {len(powers)}")
    for code, power in enumerate(powers):
        if not math.isfinite(power):
            raise StepError(f"the power at code {code} is {power}, not a finite number")
    rises = [high - low for low, high in zip(powers, powers[1:])]
    least = min(rises)
    return least, rises.index(least)


def powers(text, prefix, suffix, codes):
    if isinstance(codes, bool) or not isinstance(codes, int) or codes < 2:
        raise StepError(f"--codes {codes} must be a whole number of at least 2")
    try:
        values = printed(text)
    except MeasureError as error:
        raise StepError(str(error)) from None
    found = []
    for code in range(codes):
        name = f"{prefix}{code}{suffix}"
        if name not in values:
            raise StepError(f"the run printed no {name}")
        found.append(values[name])
    return found


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m katrf.measure.steps")
    parser.add_argument("--prefix", required=True, help="name of a power ahead of its code")
    parser.add_argument("--suffix", default="", help="name of a power after its code")
    parser.add_argument("--codes", type=int, required=True, help="codes printed, from 0")
    parser.add_argument("--log", help="run log, by default run.log in $SIGNOFF_DIR")
    args = parser.parse_args(argv)
    path = input_path(args.log, "run.log", parser, "--log")

    def measure():
        step, code = least_step(powers(path.read_text(), args.prefix, args.suffix, args.codes))
        return {"min_step_db": step, "min_step_code": code}

    return report("steps", measure, path)


if __name__ == "__main__":
    sys.exit(main())
