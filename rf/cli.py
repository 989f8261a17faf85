"""Common command-line handling for the post scripts."""

import math
import os
import sys
from pathlib import Path

from rf.errors import MeasurementError


def run_file(name):
    """Resolve a bench output name against the run folder."""
    path = Path(name)
    if path.is_absolute():
        return path
    run_dir = os.environ.get("SIGNOFF_DIR")
    if not run_dir:
        raise MeasurementError(f"{name}: relative path but SIGNOFF_DIR is not set")
    return Path(run_dir) / path


def run(parser, measure, argv=None):
    """Parse arguments, measure, and print figures only if every one of them is good."""
    args = parser.parse_args(argv)
    try:
        figures = measure(args)
        for name, value in figures:
            if not math.isfinite(value):
                raise MeasurementError(f"{name} is not finite ({value})")
    except MeasurementError as error:
        print(f"{parser.prog}: error: {error}", file=sys.stderr)
        return 2

    for name, value in figures:
        print(f"{name} = {value:.4f}")
    return 0
