"""Spread of a figure over mismatch samples."""

import math
import statistics
from dataclasses import dataclass

from sweeps.project import SweepError


@dataclass(frozen=True)
class Spread:
    count: int
    least: float
    greatest: float
    mean: float
    sigma: float


def spread(values):
    """Least, greatest, mean and sample standard deviation (n - 1) of two or more finite numbers."""
    numbers = []
    for value in values:
        try:
            number = float(value)
        except (TypeError, ValueError):
            raise SweepError(f"not a number: {value!r}") from None
        if not math.isfinite(number):
            raise SweepError(f"not a finite number: {value!r}")
        numbers.append(number)
    if len(numbers) < 2:
        raise SweepError(f"a spread needs two or more values, got {len(numbers)}")

    return Spread(len(numbers), min(numbers), max(numbers), statistics.fmean(numbers),
                  statistics.stdev(numbers))
