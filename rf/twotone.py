"""Two-tone intermodulation from a linearized transient window."""

import math
from dataclasses import dataclass

import numpy as np

from rf.errors import MeasurementError
from rf.textio import read_wrdata

STEP_TOLERANCE = 1e-3

# A tone off its bin by 1e-5 cycles leaks under -100 dBc into a bin two away,
# so IM3 products down to -60 dBc still read within 0.1 dB.
CYCLE_TOLERANCE = 1e-5


@dataclass
class Side:
    pout_dbm: float
    im3_dbm: float
    iip3_dbm: float


def read_waveform(path, vector="v(rfout)"):
    data = read_wrdata(path, ["time", vector])
    if len(data) < 3:
        raise MeasurementError(f"{path}: {len(data)} rows, too few for a spectrum")
    return data[:, 0], data[:, 1]


def coherent_window(time, f1, f2):
    """Pick the samples that hold a whole number of periods of both tones.

    ngspice writes both ends of the window, so the last sample normally repeats the
    first one a whole number of periods later and is dropped. A record without the
    closing sample is used whole.
    """
    count = len(time)
    step = (time[-1] - time[0]) / (count - 1)
    if not step > 0 or np.any(np.abs(np.diff(time) - step) > STEP_TOLERANCE * step):
        raise MeasurementError("time grid is not uniform (run linearize before wrdata)")
    if not 1 / step > 4 * f2:
        raise MeasurementError(
            f"sampling rate {1 / step:.4e} Hz is not above 4 f2 = {4 * f2:.4e} Hz"
        )

    for samples in (count - 1, count):
        duration = samples * step
        cycles = np.array([f1, f2]) * duration
        if np.all(np.abs(cycles - np.round(cycles)) <= CYCLE_TOLERANCE):
            beats = round(cycles[1]) - round(cycles[0])
            if beats < 2:
                raise MeasurementError(
                    f"window of {duration:.4e} s holds {beats} period(s) of f2 - f1, need 2"
                )
            return samples, duration
    raise MeasurementError(
        f"window of {(count - 1) * step:.4e} s does not hold a whole number of periods"
        f" of both {f1:.6e} Hz and {f2:.6e} Hz"
    )


def tone_amplitudes(time, voltage, frequencies, f1, f2):
    """Peak amplitudes (V) at the given frequencies from a rectangular-window DFT."""
    samples, duration = coherent_window(time, f1, f2)
    spectrum = np.fft.rfft(voltage[:samples])
    amplitudes = []
    for frequency in frequencies:
        index = round(frequency * duration)
        if not 0 < index < samples / 2:
            raise MeasurementError(f"{frequency:.6e} Hz is outside the spectrum")
        amplitudes.append(2 * abs(spectrum[index]) / samples)
    return amplitudes


def power_dbm(amplitude, rload, what):
    if not amplitude > 0:
        raise MeasurementError(f"{what} has zero amplitude")
    return 10 * math.log10(amplitude**2 / (2 * rload) / 1e-3)


def two_tone_sides(time, voltage, f1, f2, pin_dbm, rload=50.0):
    """Lower side (f1 with 2f1-f2) and upper side (f2 with 2f2-f1)."""
    if not 0 < f1 < f2:
        raise MeasurementError(f"tones must satisfy 0 < f1 < f2, got {f1:g} and {f2:g}")
    if not rload > 0:
        raise MeasurementError(f"load must be positive, got {rload}")

    frequencies = (f1, f2, 2 * f1 - f2, 2 * f2 - f1)
    tone1, tone2, im3_low, im3_high = (
        power_dbm(amplitude, rload, f"{frequency:.6e} Hz")
        for amplitude, frequency in zip(tone_amplitudes(time, voltage, frequencies, f1, f2),
                                        frequencies)
    )
    lower = Side(tone1, im3_low, pin_dbm + (tone1 - im3_low) / 2)
    upper = Side(tone2, im3_high, pin_dbm + (tone2 - im3_high) / 2)
    return lower, upper


def worse_side(time, voltage, f1, f2, pin_dbm, rload=50.0):
    lower, upper = two_tone_sides(time, voltage, f1, f2, pin_dbm, rload)
    return lower if lower.iip3_dbm <= upper.iip3_dbm else upper


def im3_slopes(upper_level, lower_level, upper_pin_dbm, lower_pin_dbm):
    """dB of IM3 a dB of input between two tone levels, lower side and upper side."""
    step = upper_pin_dbm - lower_pin_dbm
    if not step > 0:
        raise MeasurementError(f"the second level ({lower_pin_dbm:g} dBm) must be below the first"
                               f" ({upper_pin_dbm:g} dBm)")
    return tuple((upper.im3_dbm - lower.im3_dbm) / step
                 for upper, lower in zip(upper_level, lower_level))
