"""Agreement of a tran record with one taken a bias time constant later.

The in-run check compares the two halves of one record, only half a record
apart, so it sees little of a drift as slow as the gate-bias network. A bench
is therefore run twice, the second time settled one bias time constant
longer, and the two records must give the same output power within 0.05 dB.
"""

import sys

from katrf.measure import record, tran
from katrf.measure.record import RecordError

TOLERANCE_DB = 0.05


def later_drift_db(early, late):
    """Output power of the later record over the earlier one, in dB, from their tran figures."""
    for name, figures in (("earlier", early), ("later", late)):
        if "pout_dbm" not in figures:
            raise RecordError(f"the {name} record has no pout_dbm")
    return late["pout_dbm"] - early["pout_dbm"]


def main(argv=None):
    arguments = tran.parser("python3 -m katrf.measure.settle")
    arguments.add_argument("later", help="record of the run settled one bias time constant longer")
    arguments.add_argument("--tolerance-db", type=float, default=TOLERANCE_DB)
    args = arguments.parse_args(argv)
    if args.record is None:
        arguments.error("--record names the earlier record")
    try:
        early = tran.figures(record.read(args.record), tran.names_of(args), args.frequency, args.cycles,
                             args.load_ohm, args.source_ohm)
        late = tran.figures(record.read(args.later), tran.names_of(args), args.frequency, args.cycles,
                            args.load_ohm, args.source_ohm)
        drift = later_drift_db(early, late)
    except RecordError as error:
        print(f"settle: {error}", file=sys.stderr)
        return 1
    print(f"later_drift_db = {drift:.6g}")
    if abs(drift) > args.tolerance_db:
        print(f"settle: the later record differs by {drift:+.4f} dB, more than {args.tolerance_db} dB",
              file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
