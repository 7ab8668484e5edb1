"""Ratio and leg steps of a ratioed mirror, from the currents its bench prints.

The deck prints, for each mirror on the bench (a side, such as 'a'), the
reference current as SIDE_ref_ua and the output current at each leg code as
SIDE_codeN_ua. Code 0 is the fixed part alone and the last code has every leg on.
"""

import argparse
import math
import re
import sys

from katrf.measure.command import input_path, report
from katrf.measure.record import RecordError

LINE = re.compile(r"^\s*([A-Za-z_]\w*)\s*=\s*(\S+)\s*$")


class MeasureError(RecordError):
    pass


def printed(text):
    """Every 'name = number' line of a run log; a name printed twice must hold one value."""
    found = {}
    for number, line in enumerate(text.splitlines(), 1):
        match = LINE.match(line)
        if not match:
            continue
        name, word = match.groups()
        try:
            value = float(word)
        except ValueError:
            raise MeasureError(f"line {number}: {name} = {word!r} is not a number") from None
        if name in found and found[name] != value:
            raise MeasureError(f"line {number}: {name} printed twice, as {found[name]} and {value}")
        found[name] = value
    return found


def current(values, name):
    if name not in values:
        raise MeasureError(f"the run printed no {name}")
    value = values[name]
    if not math.isfinite(value):
        raise MeasureError(f"{name} = {value} is not a finite current")
    return value


def ratio(reference, output, nominal):
    """Output over reference current, and its error against the nominal ratio in %."""
    if not (math.isfinite(nominal) and nominal > 0):
        raise MeasureError(f"nominal ratio {nominal!r} must be a positive number")
    if reference <= 0:
        raise MeasureError(f"reference current {reference} is not positive")
    value = output / reference
    return value, 100 * (value / nominal - 1)


def steps(currents):
    """Current added by each leg, and the spread and the least of the steps over their mean, in %."""
    if len(currents) < 2:
        raise MeasureError("leg steps need the currents of at least two codes")
    added = [high - low for low, high in zip(currents, currents[1:])]
    mean = sum(added) / len(added)
    if mean <= 0:
        raise MeasureError(f"the mean leg step {mean} is not positive")
    return added, 100 * (max(added) - min(added)) / mean, 100 * min(added) / mean


def figures(values, side, nominal, codes):
    reference = current(values, f"{side}_ref_ua")
    outputs = [current(values, f"{side}_code{code}_ua") for code in range(codes)]
    value, error = ratio(reference, outputs[-1], nominal)
    result = {f"{side}_ratio": value, f"{side}_ratio_error_pct": error, f"{side}_ratio_error_abs_pct": abs(error)}
    if codes > 1:
        _, spread, least = steps(outputs)
        result[f"{side}_step_spread_pct"] = spread
        result[f"{side}_step_least_pct"] = least
    return result


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m katrf.measure.mirror")
    parser.add_argument("--nominal", type=float, required=True, help="drawn ratio with every leg on")
    parser.add_argument("--codes", type=int, default=1, help="leg codes printed, 1 for a mirror without legs")
    parser.add_argument("--side", action="append", required=True, help="prefix of one mirror's currents")
    parser.add_argument("--log", help="run log, by default run.log in $SIGNOFF_DIR")
    args = parser.parse_args(argv)
    if args.codes < 1:
        parser.error("--codes must be at least 1")
    path = input_path(args.log, "run.log", parser, "--log")

    def measure():
        values = printed(path.read_text())
        results = {}
        for side in args.side:
            results.update(figures(values, side, args.nominal, args.codes))
        return results

    return report("mirror", measure, path)


if __name__ == "__main__":
    sys.exit(main())
