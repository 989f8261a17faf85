"""Reader for the two-port Touchstone files written by the sp benches."""

import numpy as np
import skrf

from rf.errors import MeasurementError
from rf.textio import parse_number, read_lines

FIRST_LINE = "!2-port S-parameter file"
DEFAULT_PORTS = ("RFIN", "RFOUT")

# ngspice prints frequencies with 7 significant digits
GRID_TOLERANCE = 1e-6


def read_s2p(path, ports=DEFAULT_PORTS, z0=50.0):
    """Read a wrs2p file with its ports and sweep comments and return an skrf.Network."""
    lines = read_lines(path)
    if lines[0].strip() != FIRST_LINE:
        raise MeasurementError(f"{path}: first line is not {FIRST_LINE!r}")

    port_lines = []
    sweep_lines = []
    option_line = None
    rows = []
    for number, line in enumerate(lines, start=1):
        where = f"{path}:{number}"
        text = line.strip()
        if not text:
            continue

        if text.startswith("!"):
            if option_line is None:
                words = text[1:].split()
                if words and words[0].lower() == "ports":
                    port_lines.append((where, words))
                elif words and words[0].lower() == "sweep":
                    sweep_lines.append((where, words))
            continue

        if text.startswith("#"):
            if option_line is not None:
                raise MeasurementError(f"{where}: second option line")
            option_line = (where, text[1:].split())
            continue

        if option_line is None:
            raise MeasurementError(f"{where}: data before the option line")
        values = text.split("!", 1)[0].split()
        if len(values) != 9:
            raise MeasurementError(f"{where}: {len(values)} columns, expected 9")
        rows.append([parse_number(value, where) for value in values])

    if not port_lines:
        raise MeasurementError(f"{path}: no '! ports' line before the option line")
    if not sweep_lines:
        raise MeasurementError(f"{path}: no '! sweep' line before the option line")
    if option_line is None:
        raise MeasurementError(f"{path}: no option line '# Hz S RI R {z0:g}'")
    if len(port_lines) > 1 or len(sweep_lines) > 1:
        raise MeasurementError(f"{path}: more than one '! ports' or '! sweep' line")
    check_ports(*port_lines[0], ports)
    count, start, stop = parse_sweep(*sweep_lines[0])
    check_options(*option_line, z0)
    if not rows:
        raise MeasurementError(f"{path}: no data rows")

    data = np.array(rows)
    frequency = data[:, 0]
    check_grid(path, frequency, count, start, stop)

    # Touchstone v1 two-port column order is S11 S21 S12 S22
    s = np.empty((len(data), 2, 2), dtype=complex)
    s[:, 0, 0] = data[:, 1] + 1j * data[:, 2]
    s[:, 1, 0] = data[:, 3] + 1j * data[:, 4]
    s[:, 0, 1] = data[:, 5] + 1j * data[:, 6]
    s[:, 1, 1] = data[:, 7] + 1j * data[:, 8]
    grid = skrf.Frequency.from_f(frequency, unit="hz")
    return skrf.Network(frequency=grid, s=s, z0=z0, name=str(path))


def check_ports(where, words, ports):
    if len(words) != 5 or words[1] != "1" or words[3] != "2":
        raise MeasurementError(f"{where}: ports line must read '! ports 1 NAME 2 NAME'")

    # node names are case-insensitive in SPICE
    found = (words[2], words[4])
    if tuple(name.lower() for name in found) != tuple(name.lower() for name in ports):
        raise MeasurementError(
            f"{where}: ports are {found[0]} {found[1]}, expected {ports[0]} {ports[1]}"
        )


def parse_sweep(where, words):
    if len(words) != 5 or words[1].lower() != "lin":
        raise MeasurementError(f"{where}: sweep line must read '! sweep lin COUNT START STOP'")
    if not words[2].isdigit() or int(words[2]) < 2:
        raise MeasurementError(f"{where}: bad sweep point count {words[2]!r}")
    start = parse_number(words[3], where)
    stop = parse_number(words[4], where)
    if not 0 < start < stop:
        raise MeasurementError(f"{where}: sweep must rise from a positive start")
    return int(words[2]), start, stop


def check_options(where, words, z0):
    expected = ["HZ", "S", "RI", "R"]
    if len(words) != 5 or [word.upper() for word in words[:4]] != expected:
        raise MeasurementError(f"{where}: option line must read '# Hz S RI R {z0:g}'")
    if parse_number(words[4], where) != z0:
        raise MeasurementError(f"{where}: reference impedance {words[4]}, expected {z0:g} ohm")


def check_grid(path, frequency, count, start, stop):
    if len(frequency) != count:
        raise MeasurementError(
            f"{path}: {len(frequency)} points, the sweep declares {count}"
            f" (last point {frequency[-1]:.6e} Hz, sweep ends at {stop:.6e} Hz)"
        )

    expected = start + (stop - start) * np.arange(count) / (count - 1)
    error = np.abs(frequency - expected)
    bad = np.flatnonzero(error > GRID_TOLERANCE * expected)
    if bad.size:
        index = bad[0]
        raise MeasurementError(
            f"{path}: point {index + 1} at {frequency[index]:.6e} Hz,"
            f" the linear sweep puts it at {expected[index]:.6e} Hz"
        )
