"""What every post script shares: where its input lies and how it reports."""

import os
import sys
from pathlib import Path

from katrf.measure.record import RecordError


def input_path(given, default, parser, option="--record"):
    """The file named on the command line, or the default name in the run folder $SIGNOFF_DIR."""
    if given:
        return Path(given)
    if os.environ.get("SIGNOFF_DIR"):
        return Path(os.environ["SIGNOFF_DIR"]) / default
    parser.error(f"no {option} and no SIGNOFF_DIR")


def report(program, compute, path=None):
    """Print each figure that compute returns as 'name = number' and return 0, or one error line and 1."""
    try:
        results = compute()
    except (OSError, RecordError) as error:
        where = f"{path}: " if path is not None else ""
        print(f"{program}: {where}{error}", file=sys.stderr)
        return 1
    for name, value in results.items():
        print(f"{name} = {value:.6g}")
    return 0
