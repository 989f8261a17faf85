"""Complex amplitude of one tone in a linearized transient."""

import math

import numpy as np

from rf.errors import MeasurementError


def dft_phasor(time, value, frequency, start, periods):
    """Complex peak amplitude at frequency over whole periods from start, on a uniform grid
    that holds a whole number of samples a period."""
    time = np.asarray(time, float)
    value = np.asarray(value, float)
    if time.shape != value.shape or len(time) < 2:
        raise MeasurementError("time and value must be equal, non-trivial vectors")
    step = np.diff(time)
    mean_step = step.mean()
    if np.any(step <= 0) or np.ptp(step) > 1e-4 * mean_step:
        raise MeasurementError("time grid is not uniform (linearize the vectors)")
    per_period = 1 / (frequency * mean_step)
    if abs(per_period - round(per_period)) > 1e-3 or round(per_period) < 16:
        raise MeasurementError(f"{per_period:.4f} samples a period, not a whole number of 16 "
                               "or more")
    first = int(np.searchsorted(time, start - 1e-3 * mean_step))
    count = int(round(per_period)) * periods
    if first + count > len(time):
        raise MeasurementError(f"{periods} periods from {start:.4g} s run past the end")
    window = slice(first, first + count)
    phase = np.exp(-2j * math.pi * frequency * time[window])
    return 2 * np.mean(value[window] * phase)
