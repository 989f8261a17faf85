"""Post script of the two-tone benches: IIP3 on the worse side, and the IM3 slope on each side
between two tone levels when a second run is given."""

import argparse
import sys

from rf.cli import run, run_file
from rf.errors import MeasurementError
from rf.twotone import im3_slopes, read_waveform, two_tone_sides, worse_side


def build_parser():
    parser = argparse.ArgumentParser(prog="rf.iip3", description=__doc__)
    parser.add_argument("waveform", help="wrdata file, relative to $SIGNOFF_DIR or absolute")
    parser.add_argument("--f1", type=float, required=True, help="lower tone in Hz")
    parser.add_argument("--f2", type=float, required=True, help="upper tone in Hz")
    parser.add_argument("--pin-dbm", type=float, required=True, help="input power per tone")
    parser.add_argument("--rload", type=float, default=50.0, help="load resistance in ohm")
    parser.add_argument("--lower", help="wrdata file of a run at a lower tone level")
    parser.add_argument("--lower-pin-dbm", type=float, help="input power per tone of that run")
    return parser


def measure(args):
    time, voltage = read_waveform(run_file(args.waveform))
    if args.lower is None:
        if args.lower_pin_dbm is not None:
            raise MeasurementError("--lower-pin-dbm needs --lower")
        side = worse_side(time, voltage, args.f1, args.f2, args.pin_dbm, args.rload)
        return [
            ("pout_dbm", side.pout_dbm),
            ("im3_dbm", side.im3_dbm),
            ("iip3_dbm", side.iip3_dbm),
        ]

    # The intercept is the worse of both levels and both sides, and the slope rows judge whether
    # IM3 rose 3 dB a dB between them.
    if args.lower_pin_dbm is None:
        raise MeasurementError("--lower needs --lower-pin-dbm")
    upper_level = two_tone_sides(time, voltage, args.f1, args.f2, args.pin_dbm, args.rload)
    lower_time, lower_voltage = read_waveform(run_file(args.lower))
    lower_level = two_tone_sides(lower_time, lower_voltage, args.f1, args.f2,
                                 args.lower_pin_dbm, args.rload)
    slopes = im3_slopes(upper_level, lower_level, args.pin_dbm, args.lower_pin_dbm)
    side = min((*upper_level, *lower_level), key=lambda item: item.iip3_dbm)
    return [
        ("pout_dbm", side.pout_dbm),
        ("im3_dbm", side.im3_dbm),
        ("iip3_dbm", side.iip3_dbm),
        ("im3_slope_low", slopes[0]),
        ("im3_slope_high", slopes[1]),
        ("im3_slope_error", max(abs(slope - 3) for slope in slopes)),
    ]


def main(argv=None):
    return run(build_parser(), measure, argv)


if __name__ == "__main__":
    sys.exit(main())
