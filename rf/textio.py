"""Reading helpers shared by the bench file readers."""

import math
import re
from pathlib import Path

import numpy as np

from rf.errors import MeasurementError

NUMBER = re.compile(r"[+-]?(\d+\.?\d*|\.\d+)([eE][+-]?\d+)?")
NON_FINITE = {"nan", "-nan", "+nan", "inf", "-inf", "+inf", "infinity", "-infinity", "+infinity"}


def read_lines(path):
    path = Path(path)
    try:
        text = path.read_text(encoding="ascii")
    except FileNotFoundError:
        raise MeasurementError(f"{path}: file not found") from None
    except UnicodeDecodeError:
        raise MeasurementError(f"{path}: not a text file") from None
    except OSError as error:
        raise MeasurementError(f"{path}: cannot read ({error.strerror})") from None
    if not text.strip():
        raise MeasurementError(f"{path}: file is empty")
    return text.splitlines()


def read_wrdata(path, header):
    """Rows of an ngspice wrdata file written with wr_vecnames, as an array."""
    lines = read_lines(path)
    if lines[0].split() != header:
        raise MeasurementError(f"{path}: header is not '{' '.join(header)}'")

    rows = []
    for number, line in enumerate(lines[1:], start=2):
        if not line.strip():
            continue
        where = f"{path}:{number}"
        values = line.split()
        if len(values) != len(header):
            raise MeasurementError(f"{where}: {len(values)} columns, expected {len(header)}")
        rows.append([parse_number(value, where) for value in values])
    return np.array(rows).reshape(-1, len(header))


def parse_number(token, where):
    # float() alone would accept nan, inf and 1_000
    if NUMBER.fullmatch(token):
        return float(token)
    if token.lower() in NON_FINITE:
        raise MeasurementError(f"{where}: non-finite value {token!r}")
    raise MeasurementError(f"{where}: garbled number {token!r}")


def require_finite(value, what):
    if not math.isfinite(value):
        raise MeasurementError(f"{what} is not finite ({value})")
    return value
