"""Post script of the twin sp bench: S21 of the floating case against the grounded case."""

import argparse
import sys

from rf import sparams
from rf.cli import run, run_file
from rf.sp import add_network_options
from rf.touchstone import read_s2p


def build_parser():
    parser = argparse.ArgumentParser(prog="rf.twin", description=__doc__)
    parser.add_argument("float_s2p", help="Touchstone file of the floating case")
    parser.add_argument("ground_s2p", help="Touchstone file of the grounded case")
    add_network_options(parser)
    return parser


def measure(args):
    ports = tuple(args.ports)
    floating = sparams.s21_db(read_s2p(run_file(args.float_s2p), ports=ports), f0=args.f0)
    grounded = sparams.s21_db(read_s2p(run_file(args.ground_s2p), ports=ports), f0=args.f0)
    return [
        ("s21_float_db", floating),
        ("s21_ground_db", grounded),
        ("delta_db", floating - grounded),
    ]


def main(argv=None):
    return run(build_parser(), measure, argv)


if __name__ == "__main__":
    sys.exit(main())
