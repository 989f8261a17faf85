"""Post script of the stress benches: device voltages under a strong tone, bias drift, and the
recovery of a weak probe's gain after the tone."""

import argparse
import math
import sys

import numpy as np

from rf.cli import run, run_file
from rf.errors import MeasurementError
from rf.sparams import F0
from rf.textio import parse_number, read_lines

# Every MOS on an RF node: drain, gate, source and body as the deck writes the nets, 0 for VSS.
# The deck's wrdata must hold every net named here.
DEVICES = (
    ("xcore.xm1", "xdut.xcore.mid", "rfin", "xdut.ls", "0"),
    ("xcore.xm2", "xdut.drn", "xdut.vg2", "xdut.xcore.mid", "b2"),
    ("xbuf.xmf", "vdd", "xdut.drn", "xdut.xbuf.src", "0"),
    ("xbuf.xms", "xdut.xbuf.src", "xdut.vbn", "0", "0"),
    ("xcore.xmlg", "xdut.xcore.lgs", "xdut.xcore.lg_gate", "0", "0"),
    ("xcore.xmcrest", "xdut.drn", "xdut.drn", "vdd", "xdut.xcore.clamp_body"),
    ("xcore.xmtrough", "vdd", "vdd", "xdut.drn", "xdut.xcore.clamp_body"),
    ("xsw.xselin", "xdut.det", "selin", "xdut.xsw.tap", "0"),
    ("xsw.xselout", "xdut.det", "selout", "rfout", "0"),
    ("xsw.xseries", "tone", "ten", "xdut.xsw.far", "0"),
    ("xsw.xshunt", "xdut.xsw.far", "tenb", "0", "0"),
)

BIAS_NETS = (("rfg", "rfin"), ("vg2", "xdut.vg2"), ("b2", "b2"))
SOURCE, OUTPUT = "src", "rfout"

WINDOW = 10e-9
WINDOW_DB = 0.5

# figure, quantity, and whether the least value is the worst
EXTREMES = (
    ("vds_max_v", "vds", False),
    ("vgs_max_v", "vgs", False),
    ("vgd_max_v", "vgd", False),
    ("vgs_abs_max_v", "vgs_abs", False),
    ("vgd_abs_max_v", "vgd_abs", False),
    ("vbs_max_v", "vbs", False),
    ("vbs_min_v", "vbs", True),
)


def read_columns(path):
    """An ngspice wrdata file written with wr_vecnames and wr_singlescale, as a dict of columns
    named by net (v(xdut.drn) becomes xdut.drn), with time under "time"."""
    lines = read_lines(path)
    names = lines[0].split()
    if not names or names[0] != "time":
        raise MeasurementError(f"{path}: the first column is not time")
    nets = ["time"]
    for name in names[1:]:
        if not (name.startswith("v(") and name.endswith(")")):
            raise MeasurementError(f"{path}: column {name!r} is not a node voltage")
        nets.append(name[2:-1].lower())
    if len(set(nets)) != len(nets):
        raise MeasurementError(f"{path}: a column is written twice")

    rows = []
    for number, line in enumerate(lines[1:], start=2):
        if not line.strip():
            continue
        values = line.split()
        where = f"{path}:{number}"
        if len(values) != len(nets):
            raise MeasurementError(f"{where}: {len(values)} columns, expected {len(nets)}")
        rows.append([parse_number(value, where) for value in values])
    if len(rows) < 2:
        raise MeasurementError(f"{path}: {len(rows)} rows, too few for a run")

    data = np.array(rows)
    if np.any(np.diff(data[:, 0]) <= 0):
        raise MeasurementError(f"{path}: time does not rise from row to row")
    return {net: data[:, index] for index, net in enumerate(nets)}


def net_voltage(columns, net):
    if net == "0":
        return np.zeros_like(columns["time"])
    if net not in columns:
        raise MeasurementError(f"net {net} is not in the data file")
    return columns[net]


def terminal_voltages(columns, drain, gate, source, body):
    """VDS, VGS, VGD and VBS as the model sees a symmetric nfet: the lower of the two channel
    terminals is the source at each instant."""
    channel = np.stack([net_voltage(columns, drain), net_voltage(columns, source)])
    low, high = channel.min(axis=0), channel.max(axis=0)
    vg, vb = net_voltage(columns, gate), net_voltage(columns, body)
    return {
        "vds": high - low,
        "vgs": vg - low,
        "vgd": vg - high,
        "vgs_abs": np.abs(vg - low),
        "vgd_abs": np.abs(vg - high),
        "vbs": vb - low,
    }


def worst_values(columns, devices=DEVICES):
    """Each figure of EXTREMES over every device and the whole run, with its device and time."""
    time = columns["time"]
    worst = {}
    for name, drain, gate, source, body in devices:
        voltages = terminal_voltages(columns, drain, gate, source, body)
        for figure, quantity, least in EXTREMES:
            values = voltages[quantity]
            index = int(np.argmin(values) if least else np.argmax(values))
            value = float(values[index])
            if figure not in worst or (value < worst[figure][0] if least
                                       else value > worst[figure][0]):
                worst[figure] = (value, name, float(time[index]))
    return worst


def window_fit(columns, net, start, stop):
    """Least-squares fit of a tone at F0 on a line over start to stop. Returns the tone's peak
    amplitude and the line's value at the window's middle."""
    time = columns["time"]
    inside = (time >= start) & (time <= stop)
    if np.count_nonzero(inside) < 16:
        raise MeasurementError(f"fewer than 16 samples from {start:.4g} to {stop:.4g} s")
    times = time[inside]
    if times[0] - start > 0.1 / F0 or stop - times[-1] > 0.1 / F0 or \
            np.max(np.diff(times)) > 0.125 / F0:
        raise MeasurementError(f"the run does not sample {start:.4g} to {stop:.4g} s finely"
                               " enough for a tone fit")
    middle = (start + stop) / 2
    phase = 2 * math.pi * F0 * times
    basis = np.column_stack([np.ones_like(times), times - middle, np.cos(phase), np.sin(phase)])
    coefficients, *_ = np.linalg.lstsq(basis, net_voltage(columns, net)[inside], rcond=None)
    return float(math.hypot(coefficients[2], coefficients[3])), float(coefficients[0])


def window_gain_db(columns, start, stop=None):
    """The probe's gain as S21 reads it into the 50 ohm load: twice RFOUT's amplitude over the
    source's EMF."""
    stop = start + WINDOW if stop is None else stop
    drive, _ = window_fit(columns, SOURCE, start, stop)
    if drive == 0:
        raise MeasurementError(f"no tone at the source from {start:.4g} s")
    output, _ = window_fit(columns, OUTPUT, start, stop)
    return 20 * math.log10(2 * output / drive) if output > 0 else -math.inf


def check_source(columns, burst_start, burst_stop):
    """The probe's EMF must be the same before and after the burst, and the burst far above it,
    or the deck's timing and the arguments disagree."""
    probe, _ = window_fit(columns, SOURCE, burst_start - WINDOW, burst_start)
    after, _ = window_fit(columns, SOURCE, burst_stop, burst_stop + WINDOW)
    burst, _ = window_fit(columns, SOURCE, burst_start + 0.2 * WINDOW, burst_start + 1.2 * WINDOW)
    if probe == 0 or abs(after / probe - 1) > 0.01:
        raise MeasurementError(f"probe of {probe:.4g} V before the burst and {after:.4g} V after")
    if burst < 10 * probe:
        raise MeasurementError(f"the source reads {burst:.4g} V in the burst, not 10 times the"
                               f" probe's {probe:.4g} V")


def recovery(columns, burst_stop, target_db):
    """Time from burst_stop until the gain of every later WINDOW stays within WINDOW_DB of
    target_db, or None when the last window of the run is still outside."""
    count = int(math.floor((columns["time"][-1] - burst_stop) / WINDOW + 1e-6))
    if count < 1:
        raise MeasurementError("the run ends before a window after the burst")
    starts = burst_stop + WINDOW * np.arange(count)
    gains = np.array([window_gain_db(columns, start) for start in starts])
    outside = np.flatnonzero(np.abs(gains - target_db) > WINDOW_DB)
    if outside.size == 0:
        return 0.0
    if outside[-1] == count - 1:
        return None
    return float(starts[outside[-1]] + WINDOW - burst_stop)


def drifts_mv(columns, burst_start):
    """Each bias net's level over the run's last WINDOW less its level over the WINDOW before the
    burst, in mV; the fit's line takes out the probe's ripple."""
    end = columns["time"][-1]
    drifts = []
    for name, net in BIAS_NETS:
        _, before = window_fit(columns, net, burst_start - WINDOW, burst_start)
        _, after = window_fit(columns, net, end - WINDOW, end)
        drifts.append((f"{name}_drift_mv", 1e3 * (after - before)))
    return drifts


def build_parser():
    parser = argparse.ArgumentParser(prog="rf.stress", description=__doc__)
    parser.add_argument("data", help="wrdata of the run: time, the source, RFOUT and every"
                        " device net, relative to $SIGNOFF_DIR or absolute")
    parser.add_argument("--burst", type=float, nargs=2, required=True, metavar=("START", "STOP"),
                        help="start of the strong tone's rising edge and end of its falling"
                        " edge, s")
    parser.add_argument("--recovery", action="store_true",
                        help="also measure the probe's recovery after the burst")
    return parser


def measure(args, notes):
    burst_start, burst_stop = args.burst
    if not WINDOW <= burst_start < burst_stop:
        raise MeasurementError(f"burst from {burst_start:.4g} to {burst_stop:.4g} s leaves no"
                               " window before it")
    columns = read_columns(run_file(args.data))
    needed = {SOURCE, OUTPUT, *(net for _, net in BIAS_NETS),
              *(net for device in DEVICES for net in device[1:])} - {"0"}
    missing = sorted(needed - set(columns))
    if missing:
        raise MeasurementError(f"nets not in the data file: {', '.join(missing)}")
    check_source(columns, burst_start, burst_stop)

    worst = worst_values(columns)
    figures = [(figure, worst[figure][0]) for figure, _, _ in EXTREMES]
    for figure, _, _ in EXTREMES:
        value, device, at = worst[figure]
        notes.append(f"{figure} from {device} at {at * 1e9:.3f} ns ({value:.4f} V)")

    figures += drifts_mv(columns, burst_start)
    before = window_gain_db(columns, burst_start - WINDOW, burst_start)
    figures.append(("gain_before_db", before))

    if args.recovery:
        recover = recovery(columns, burst_stop, before)
        if recover is None:
            notes.append(f"recover_ns not measured: the probe's gain is more than {WINDOW_DB} dB"
                         " from its gain before the burst in the run's last window")
        else:
            figures.append(("recover_ns", recover * 1e9))
    return figures


def main(argv=None):
    notes = []
    status = run(build_parser(), lambda args: measure(args, notes), argv)
    if status == 0:
        for line in notes:
            print(line)
    return status


if __name__ == "__main__":
    sys.exit(main())
