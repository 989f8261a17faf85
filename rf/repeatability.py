"""Noise of the tester's detector steps and test gain, from the detector's output noise.

A reading averages over T (sinc^2(f T)), and a weighted sum of readings starting at t_k adds
|sum_k w_k exp(-j 2 pi f t_k)|^2, a high-pass for a step. The test gain's weights are
10 / ln(10) times +-1/dD_in and +-1/dD_out, which keeps the two steps' correlation.
"""

import argparse
import math
import sys

import numpy as np

from rf.cli import run, run_file
from rf.errors import MeasurementError
from rf.textio import read_wrdata

HEADER = ["frequency", "onoise_spectrum"]
# dB of a power ratio per unit of its natural log
DB_PER_LN = 10 / math.log(10)

# The integral runs on a linear grid that resolves the filter's ripple, from the first
# point of the spectrum up to TOP_CYCLES / T or the last point, whichever is lower.
GRID_PER_CYCLE = 32
TOP_CYCLES = 1e4
MAX_GRID = 50_000_000
MAX_WORK = 2e9
CHUNK = 1_000_000

# A sum whose weights cancel must have a spectrum from below LOW_COVER / (its span) to above
# HIGH_COVER / T. What lies outside adds under 0.1 % of the variance of flicker noise below,
# and about 0.2 % of white noise above. One that does not cancel passes everything below
# 1 / T, so its spectrum must start below LOW_COVER_AVERAGE / T, which leaves out 0.2 % of
# white noise; under flicker noise its figure grows without bound as the spectrum starts lower.
LOW_COVER = 0.01
LOW_COVER_AVERAGE = 0.001
HIGH_COVER = 100.0
CANCEL_TOLERANCE = 1e-9


def read_onoise(path):
    """Frequency (Hz) and output noise density (V/sqrt(Hz)) from a wrdata file."""
    data = read_wrdata(path, HEADER)
    frequency, density = data[:, 0], data[:, 1]
    check_spectrum(frequency, density, path)
    return frequency, density


def check_spectrum(frequency, density, what):
    if len(frequency) != len(density) or len(frequency) < 2:
        raise MeasurementError(f"{what}: need at least 2 points of frequency and density")
    if not np.all(np.isfinite(frequency)) or not np.all(np.isfinite(density)):
        raise MeasurementError(f"{what}: frequency or density is not finite")
    if not frequency[0] > 0:
        raise MeasurementError(f"{what}: frequencies must be positive, first is {frequency[0]:g}")
    if not np.all(np.diff(frequency) > 0):
        raise MeasurementError(f"{what}: frequencies do not rise")
    if not np.all(density > 0):
        raise MeasurementError(f"{what}: noise density must be positive everywhere")


def density_at(frequency, density, target):
    """Noise density at target (Hz), interpolated on log scales inside the spectrum."""
    if not frequency[0] <= target <= frequency[-1]:
        raise MeasurementError(
            f"{target:g} Hz is outside the spectrum ({frequency[0]:g} to {frequency[-1]:g} Hz)"
        )
    return float(np.exp(np.interp(math.log(target), np.log(frequency), np.log(density))))


def sequence_rms(frequency, density, average_s, starts, weights):
    """Rms noise (V, or the weights' unit per volt) of sum_k weights[k] * reading_k, each
    reading averaged over average_s seconds from starts[k]."""
    check_spectrum(frequency, density, "spectrum")
    if not (math.isfinite(average_s) and average_s > 0):
        raise MeasurementError(f"averaging time must be positive, got {average_s}")
    starts = np.asarray(starts, dtype=float)
    weights = np.asarray(weights, dtype=float)
    if len(starts) == 0 or starts.shape != weights.shape:
        raise MeasurementError("need one weight for each reading, and at least one reading")
    if not (np.all(np.isfinite(starts)) and np.all(np.isfinite(weights))):
        raise MeasurementError("reading starts and weights must be finite")
    if np.any(np.diff(starts) < average_s * (1 - 1e-12)):
        raise MeasurementError(f"readings overlap or are out of order (average {average_s} s)")

    span = starts[-1] - starts[0]
    if abs(weights.sum()) <= CANCEL_TOLERANCE * np.abs(weights).sum() and span > 0:
        longest, cover = span, LOW_COVER
    else:
        longest, cover = average_s, LOW_COVER_AVERAGE
    if frequency[0] * longest > cover:
        raise MeasurementError(
            f"spectrum starts at {frequency[0]:g} Hz, above {cover:g} / {longest:g} s"
        )
    if frequency[-1] * average_s < HIGH_COVER:
        raise MeasurementError(
            f"spectrum ends at {frequency[-1]:g} Hz, under {HIGH_COVER:g} / {average_s:g} s"
        )

    step = 1.0 / (GRID_PER_CYCLE * (span + average_s))
    top = min(frequency[-1], TOP_CYCLES / average_s)
    count = int(math.ceil((top - frequency[0]) / step)) + 1
    if count > MAX_GRID:
        raise MeasurementError(f"integration grid of {count} points, over {MAX_GRID}")

    if count * len(starts) > MAX_WORK:
        raise MeasurementError(
            f"{count} grid points for {len(starts)} readings, over {MAX_WORK:g} in all"
        )

    log_f, log_s = np.log(frequency), 2 * np.log(density)
    offsets = starts - starts[0]
    total = 0.0
    for first in range(0, count, CHUNK):
        # one shared point between chunks, so the trapezoids join
        index = np.arange(first, min(first + CHUNK + 1, count))
        f = np.minimum(frequency[0] + index * step, top)
        s = np.exp(np.interp(np.log(f), log_f, log_s))
        phasor = np.zeros(len(f), dtype=complex)
        for offset, weight in zip(offsets, weights):
            phasor += weight * np.exp(-2j * np.pi * f * offset)
        kernel = np.sinc(f * average_s) ** 2 * np.abs(phasor) ** 2
        total += float(np.trapezoid(s * kernel, f))
    return math.sqrt(total)


def average_rms(frequency, density, average_s):
    """Rms noise (V) of one reading; meant for a spectrum that is white below 1 / average_s."""
    return sequence_rms(frequency, density, average_s, [0.0], [1.0])


def step_schedule(average_s, gap_s, pairs=1, first=-1):
    """Starts and weights of the mean of `pairs` alternating steps, readings gap_s apart.

    first = -1 starts with the tone off (off, on, off, on, ...), first = +1 with it on.
    """
    if not (isinstance(pairs, int) and pairs >= 1):
        raise MeasurementError(f"pairs must be a whole number from 1, got {pairs}")
    if not (math.isfinite(gap_s) and gap_s >= 0):
        raise MeasurementError(f"gap must be zero or positive, got {gap_s}")
    spacing = average_s + gap_s
    starts = [k * spacing for k in range(2 * pairs)]
    weights = [first * (-1) ** k / pairs for k in range(2 * pairs)]
    return starts, weights


def step_rms(frequency, density, average_s, gap_s, pairs=1):
    """Rms noise (V) of a step: the mean of `pairs` tone-on less tone-off reading pairs."""
    starts, weights = step_schedule(average_s, gap_s, pairs)
    return sequence_rms(frequency, density, average_s, starts, weights)


def gain_rms_db(frequency, density, average_s, gap_s, step_in, step_out, pairs=1):
    """Rms noise (dB) of the test gain from the tester sequence: the tap readings starting
    with the tone off, then the output readings starting with it on, as in the testmode
    bench. step_in and step_out are the detector steps in volts."""
    for name, step in (("input", step_in), ("output", step_out)):
        if not (math.isfinite(step) and step != 0):
            raise MeasurementError(f"detector {name} step must be a non-zero number, got {step}")
    starts_in, weights_in = step_schedule(average_s, gap_s, pairs, first=-1)
    starts_out, weights_out = step_schedule(average_s, gap_s, pairs, first=+1)
    offset = starts_in[-1] + average_s + gap_s
    starts = starts_in + [offset + start for start in starts_out]
    weights = ([-DB_PER_LN * w / step_in for w in weights_in]
               + [DB_PER_LN * w / step_out for w in weights_out])
    return sequence_rms(frequency, density, average_s, starts, weights)


def worst(values):
    """Name and value of the largest of (name, value) pairs."""
    if not values:
        raise MeasurementError("nothing to choose the worst from")
    return max(values, key=lambda pair: pair[1])


def build_parser():
    parser = argparse.ArgumentParser(prog="rf.repeatability", description=__doc__,
                                     formatter_class=argparse.RawDescriptionHelpFormatter)
    parser.add_argument("noise_in", help="wrdata of onoise_spectrum with SEL_IN, "
                        "relative to $SIGNOFF_DIR or absolute")
    parser.add_argument("noise_out", help="the same with SEL_OUT, on the same frequencies")
    parser.add_argument("--average", type=float, required=True,
                        help="meter averaging time of one reading, in seconds")
    parser.add_argument("--gap", type=float, required=True,
                        help="wait from the end of one reading to the start of the next, in s")
    parser.add_argument("--pairs", type=int, default=1,
                        help="tone-off and tone-on reading pairs averaged for each step")
    parser.add_argument("--steps-mv", type=float, nargs=2, metavar=("IN", "OUT"),
                        help="detector steps dD_in and dD_out in mV; adds gain_noise_db")
    return parser


def measure(args):
    spectra, figures, steps = {}, [], []
    for select, name in (("in", args.noise_in), ("out", args.noise_out)):
        frequency, density = read_onoise(run_file(name))
        spectra[select] = (frequency, density)
        sigma_uv = 1e6 * step_rms(frequency, density, args.average, args.gap, args.pairs)
        steps.append((select, sigma_uv))
        figures += [
            (f"{select}_nv_1hz", 1e9 * density_at(frequency, density, 1.0)),
            (f"{select}_nv_100khz", 1e9 * density_at(frequency, density, 1e5)),
            (f"step_noise_{select}_uv", sigma_uv),
        ]
    figures.append(("step_noise_worst_uv", worst(steps)[1]))

    if args.steps_mv:
        (f_in, d_in), (f_out, d_out) = spectra["in"], spectra["out"]
        if not np.array_equal(f_in, f_out):
            raise MeasurementError("the two spectra are not on the same frequencies")
        # one spectrum for the whole sequence: the larger of the two at each frequency
        step_in, step_out = (1e-3 * value for value in args.steps_mv)
        figures.append(("gain_noise_db", gain_rms_db(
            f_in, np.maximum(d_in, d_out), args.average, args.gap, step_in, step_out,
            args.pairs)))
    return figures


def main(argv=None):
    return run(build_parser(), measure, argv)


if __name__ == "__main__":
    sys.exit(main())
