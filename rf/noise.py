"""Noise figure from the inoise_spectrum written by the noise bench."""

import argparse
import math
import sys

import numpy as np

from rf.cli import run, run_file
from rf.errors import MeasurementError
from rf.sparams import F0, point_index
from rf.textio import read_wrdata

BOLTZMANN = 1.380649e-23
T0 = 290.0
HEADER = ["frequency", "inoise_spectrum"]


def read_inoise(path):
    """Return frequency and input-referred noise density (V/sqrt(Hz)) from a wrdata file."""
    data = read_wrdata(path, HEADER)
    if not len(data):
        raise MeasurementError(f"{path}: no data rows")
    return data[:, 0], data[:, 1]


def noise_figure_db(inoise, rs=50.0):
    """NF in dB of an input-referred noise voltage density over a noiseless source at T0."""
    if not (math.isfinite(inoise) and inoise > 0):
        raise MeasurementError(f"inoise must be a positive number, got {inoise}")
    if not rs > 0:
        raise MeasurementError(f"source resistance must be positive, got {rs}")
    return 10 * math.log10(1 + inoise**2 / (4 * BOLTZMANN * T0 * rs))


def nf_at(path, f0=F0, rs=50.0):
    frequency, inoise = read_inoise(path)
    index = point_index(frequency, f0)
    return noise_figure_db(float(inoise[index]), rs)


def build_parser():
    parser = argparse.ArgumentParser(prog="rf.noise", description=__doc__)
    parser.add_argument("noise_file", help="wrdata file, relative to $SIGNOFF_DIR or absolute")
    parser.add_argument("--rs", type=float, default=50.0, help="source resistance in ohm")
    parser.add_argument("--f0", type=float, default=F0, help="frequency in Hz (default 2.44e9)")
    return parser


def measure(args):
    return [("nf_db", nf_at(run_file(args.noise_file), f0=args.f0, rs=args.rs))]


def main(argv=None):
    return run(build_parser(), measure, argv)


if __name__ == "__main__":
    sys.exit(main())
