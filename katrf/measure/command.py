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
    """Print each figure that compute returns as 'name = number' and return 0, or one error line and 1.

    The line names the file once: a RecordError that begins with the path is
    printed as it is, and an OSError gives the file it could not read.
    """
    try:
        results = compute()
    except OSError as error:
        print(f"{program}: cannot read {error.filename or path} ({error.strerror or error})", file=sys.stderr)
        return 1
    except RecordError as error:
        message = str(error)
        if path is not None and not message.startswith(f"{path}:"):
            message = f"{path}: {message}"
        print(f"{program}: {message}", file=sys.stderr)
        return 1
    for name, value in results.items():
        print(f"{name} = {value:.6g}")
    return 0
