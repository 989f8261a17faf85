"""Post script of the test-mode bench: detector gain against the sp gain."""

import argparse
import sys
from pathlib import Path

from rf import sparams
from rf.cli import run, run_file
from rf.detector import detector_steps, read_calibration, read_readings, step_ratio_db
from rf.sp import add_network_options
from rf.touchstone import read_s2p


def build_parser():
    parser = argparse.ArgumentParser(prog="rf.testmode", description=__doc__)
    parser.add_argument("readings", help="detector readings, relative to $SIGNOFF_DIR or absolute")
    parser.add_argument("s2p", help="Touchstone file, relative to $SIGNOFF_DIR or absolute")
    mode = parser.add_mutually_exclusive_group(required=True)
    mode.add_argument("--calibration", metavar="FILE",
                      help="TOML file with k_db, relative to the working directory or absolute")
    mode.add_argument("--calibrate", action="store_true",
                      help="print only k_db = s21_db - detector ratio")
    add_network_options(parser)
    return parser


def measure(args):
    step_in, step_out = detector_steps(read_readings(run_file(args.readings)))
    ratio_db = step_ratio_db(step_in, step_out)
    s21_db = sparams.s21_db(read_s2p(run_file(args.s2p), ports=tuple(args.ports)), f0=args.f0)
    if args.calibrate:
        return [("k_db", s21_db - ratio_db)]

    gain_test_db = ratio_db + read_calibration(Path(args.calibration))
    return [
        ("d_in_mv", step_in * 1e3),
        ("d_out_mv", step_out * 1e3),
        ("gain_test_db", gain_test_db),
        ("s21_db", s21_db),
        ("gain_err_db", gain_test_db - s21_db),
    ]


def main(argv=None):
    return run(build_parser(), measure, argv)


if __name__ == "__main__":
    sys.exit(main())
