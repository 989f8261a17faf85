"""Post script of the modes bench: the wake-up time and the gain settling after LG edges."""

import argparse
import sys

import numpy as np

from rf.cli import run, run_file
from rf.errors import MeasurementError
from rf.phasor import dft_phasor
from rf.sparams import F0
from rf.textio import read_wrdata

PERIOD = 1 / F0
WINDOW_DB = 0.5


def read_run(path, columns=("v(src)", "v(rfout)")):
    data = read_wrdata(path, ["time", *columns])
    if len(data) < 2:
        raise MeasurementError(f"{path}: {len(data)} rows, too few for a tone")
    return data[:, 0], {name: data[:, index + 1] for index, name in enumerate(columns)}


def period_gains_db(time, source, output, start, stop):
    """Gain of the tone in each whole period from start to stop: the output's amplitude over
    the source's EMF, in dB. Returns the periods' end times and their gains."""
    count = int(np.floor((stop - start) / PERIOD + 1e-6))
    if count < 1:
        raise MeasurementError(f"no whole period between {start:.4g} and {stop:.4g} s")
    ends, gains = [], []
    for index in range(count):
        begin = start + index * PERIOD
        drive = abs(dft_phasor(time, source, F0, begin, 1))
        if drive == 0:
            raise MeasurementError(f"no tone at the source at {begin:.4g} s")
        ends.append(begin + PERIOD)
        gains.append(20 * np.log10(abs(dft_phasor(time, output, F0, begin, 1)) / drive))
    return np.array(ends), np.array(gains)


def settle_time(ends, gains, start, target_db, window_db=WINDOW_DB):
    """Time from start until the gain stays within window_db of target_db: the end of the
    last period outside it, or zero when none is. Fails when the last period is outside."""
    outside = np.flatnonzero(np.abs(gains - target_db) > window_db)
    if outside.size == 0:
        return 0.0
    last = outside[-1]
    if last == len(gains) - 1:
        raise MeasurementError(
            f"gain {gains[-1]:.2f} dB at the end of the run ({ends[-1]:.4g} s) is still more"
            f" than {window_db} dB from {target_db:.2f} dB")
    return ends[last] - start


def edges(time, level):
    """Times where a control pin crosses half its swing, and whether each rises."""
    low, high = float(np.min(level)), float(np.max(level))
    if high - low <= 0:
        raise MeasurementError("the control pin never moves")
    above = level > (low + high) / 2
    found = []
    for index in np.flatnonzero(above[1:] != above[:-1]):
        fraction = ((low + high) / 2 - level[index]) / (level[index + 1] - level[index])
        found.append((time[index] + fraction * (time[index + 1] - time[index]),
                      bool(above[index + 1])))
    return found


def settled_gain_db(time, columns, skip):
    _, gains = period_gains_db(time, columns["v(src)"], columns["v(rfout)"], skip, time[-1])
    return float(np.mean(gains))


def wake_time(time, columns, wake_at, target_db):
    ends, gains = period_gains_db(time, columns["v(src)"], columns["v(rfout)"], wake_at,
                                  time[-1])
    return settle_time(ends, gains, wake_at, target_db)


def lg_settling(time, columns, hold):
    """Settling after each LG edge, each to the gain of the last `hold` seconds before the
    next edge or the end. Returns (edge time, rising, settle time, settled gain) per edge."""
    found = edges(time, columns["v(lg)"])
    if len(found) != 2 or not found[0][1] or found[1][1]:
        raise MeasurementError(f"expected LG to rise once and fall once, found {len(found)}"
                               " edges")
    results = []
    stops = [found[1][0], time[-1]]
    for (at, rising), stop in zip(found, stops):
        ends, gains = period_gains_db(time, columns["v(src)"], columns["v(rfout)"], at, stop)
        tail = ends > stop - hold
        if np.count_nonzero(tail) < 4:
            raise MeasurementError(f"fewer than four periods in the last {hold:.3g} s before"
                                   f" {stop:.4g} s")
        target = float(np.mean(gains[tail]))
        results.append((at, rising, settle_time(ends, gains, at, target), target))
    return results


def build_parser():
    parser = argparse.ArgumentParser(prog="rf.modes", description=__doc__)
    parser.add_argument("settled", help="wrdata of the enabled run: time, v(src), v(rfout)")
    parser.add_argument("wake", help="wrdata of the run from power-down: time, v(src), v(rfout)")
    parser.add_argument("lg", help="wrdata of the LG run: time, v(src), v(rfout), v(lg)")
    parser.add_argument("--wake-at", type=float, required=True,
                        help="start of the edge of EN and the reference, s")
    parser.add_argument("--skip", type=float, default=10e-9,
                        help="start of the settled run's window, s")
    parser.add_argument("--hold", type=float, default=10e-9,
                        help="window before each next LG edge that sets the settled gain, s")
    return parser


def measure(args):
    time, columns = read_run(run_file(args.settled))
    settled = settled_gain_db(time, columns, args.skip)
    time, columns = read_run(run_file(args.wake))
    wake = wake_time(time, columns, args.wake_at, settled)
    time, columns = read_run(run_file(args.lg), ("v(src)", "v(rfout)", "v(lg)"))
    (_, _, up, low_gain), (_, _, down, high_gain) = lg_settling(time, columns, args.hold)
    return [
        ("settled_gain_db", settled),
        ("wake_us", wake * 1e6),
        ("lg_gain_db", low_gain),
        ("hg_gain_db", high_gain),
        ("lg_up_settle_ns", up * 1e9),
        ("lg_down_settle_ns", down * 1e9),
        ("lg_settle_ns", max(up, down) * 1e9),
    ]


def main(argv=None):
    return run(build_parser(), measure, argv)


if __name__ == "__main__":
    sys.exit(main())
