"""Post script of the sp bench: gain, input match and stability."""

import argparse
import sys

from rf import sparams
from rf.cli import run, run_file
from rf.touchstone import DEFAULT_PORTS, read_s2p


def add_network_options(parser):
    parser.add_argument("--ports", nargs=2, metavar=("IN", "OUT"), default=list(DEFAULT_PORTS),
                        help="port names expected in the '! ports' line (default RFIN RFOUT)")
    parser.add_argument("--f0", type=float, default=sparams.F0,
                        help="gain frequency in Hz (default 2.44e9)")


def build_parser():
    parser = argparse.ArgumentParser(prog="rf.sp", description=__doc__)
    parser.add_argument("s2p", help="Touchstone file, relative to $SIGNOFF_DIR or absolute")
    add_network_options(parser)
    parser.add_argument("--band", nargs=2, type=float, metavar=("LO", "HI"),
                        default=list(sparams.BAND), help="S11 band in Hz (default 2.40e9 2.48e9)")
    parser.add_argument("--span", nargs=2, type=float, metavar=("LO", "HI"),
                        default=list(sparams.SPAN), help="mu span in Hz (default 1e8 1e10)")
    parser.add_argument("--s21-band", nargs=2, type=float, metavar=("LO", "HI"),
                        help="also print the least S21 over this band in Hz, as s21_min_db")
    return parser


def measure(args):
    network = read_s2p(run_file(args.s2p), ports=tuple(args.ports))
    s11_db, _ = sparams.worst_s11_db(network, band=tuple(args.band))
    mu, mu_frequency = sparams.mu_min(network, span=tuple(args.span))
    figures = [
        ("s21_db", sparams.s21_db(network, f0=args.f0)),
        ("s11_db", s11_db),
        ("mu_min", mu),
        ("mu_min_ghz", mu_frequency / 1e9),
    ]
    if args.s21_band is not None:
        s21_min, s21_frequency = sparams.least_s21_db(network, band=tuple(args.s21_band))
        figures += [("s21_min_db", s21_min), ("s21_min_ghz", s21_frequency / 1e9)]
    return figures


def main(argv=None):
    return run(build_parser(), measure, argv)


if __name__ == "__main__":
    sys.exit(main())
