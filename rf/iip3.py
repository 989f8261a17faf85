"""Post script of the two-tone bench: IIP3 on the worse side."""

import argparse
import sys

from rf.cli import run, run_file
from rf.twotone import read_waveform, worse_side


def build_parser():
    parser = argparse.ArgumentParser(prog="rf.iip3", description=__doc__)
    parser.add_argument("waveform", help="wrdata file, relative to $SIGNOFF_DIR or absolute")
    parser.add_argument("--f1", type=float, required=True, help="lower tone in Hz")
    parser.add_argument("--f2", type=float, required=True, help="upper tone in Hz")
    parser.add_argument("--pin-dbm", type=float, required=True, help="input power per tone")
    parser.add_argument("--rload", type=float, default=50.0, help="load resistance in ohm")
    return parser


def measure(args):
    time, voltage = read_waveform(run_file(args.waveform))
    side = worse_side(time, voltage, args.f1, args.f2, args.pin_dbm, args.rload)
    return [
        ("pout_dbm", side.pout_dbm),
        ("im3_dbm", side.im3_dbm),
        ("iip3_dbm", side.iip3_dbm),
    ]


def main(argv=None):
    return run(build_parser(), measure, argv)


if __name__ == "__main__":
    sys.exit(main())
