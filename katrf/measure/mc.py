"""Pass figure of one Monte Carlo sample: 1 when the sample keeps both floors of the row, else 0.

The floors are the row's own (its at table sets pout_floor_dbm and
eff_floor_pct), given as options or, in a signoff run, read from
SIGNOFF_POUT_FLOOR_DBM and SIGNOFF_EFF_FLOOR_PCT. The figures come from the
sample's tran record, so a record that the tran measurement refuses fails the
sample's run rather than counting as a failing sample.
"""

import math
import os
import sys

from katrf.measure import record, tran
from katrf.measure.command import report, input_path
from katrf.measure.record import RecordError

FLOORS = {"pout_floor_dbm": "SIGNOFF_POUT_FLOOR_DBM", "eff_floor_pct": "SIGNOFF_EFF_FLOOR_PCT"}


def passes(pout_dbm, drain_eff_pct, pout_floor_dbm, eff_floor_pct):
    for name, value in (("output power", pout_dbm), ("drain efficiency", drain_eff_pct),
                        ("output power floor", pout_floor_dbm), ("efficiency floor", eff_floor_pct)):
        if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
            raise RecordError(f"{name} {value!r} is not a number")
    return int(pout_dbm >= pout_floor_dbm and drain_eff_pct >= eff_floor_pct)


def floor(value, name):
    if value is None:
        variable = FLOORS[name]
        if variable not in os.environ:
            raise RecordError(f"no --{name.replace('_', '-')} and no {variable}")
        value = os.environ[variable]
    try:
        return float(value)
    except ValueError:
        raise RecordError(f"{name} {value!r} is not a number") from None


def main(argv=None):
    arguments = tran.parser("python3 -m katrf.measure.mc")
    arguments.set_defaults(cycles=8)
    arguments.add_argument("--pout-floor-dbm")
    arguments.add_argument("--eff-floor-pct")
    args = arguments.parse_args(argv)
    path = input_path(args.record, "record.txt", arguments)

    def measure():
        pout_floor = floor(args.pout_floor_dbm, "pout_floor_dbm")
        eff_floor = floor(args.eff_floor_pct, "eff_floor_pct")
        results = tran.figures(record.read(path), tran.names_of(args), args.frequency, args.cycles,
                               args.load_ohm, args.source_ohm)
        sample = passes(results["pout_dbm"], results["drain_eff_pct"], pout_floor, eff_floor)
        return {"pass": sample, "pout_dbm": results["pout_dbm"], "drain_eff_pct": results["drain_eff_pct"]}

    return report("mc", measure, path)


if __name__ == "__main__":
    sys.exit(main())
