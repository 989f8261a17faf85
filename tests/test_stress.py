import numpy as np
import pytest

from conftest import CASES, F0
from rf import MeasurementError
from rf.stress import (DEVICES, read_columns, recovery, terminal_voltages, window_fit,
                       window_gain_db, worst_values)

STEP = 1 / F0 / 16
BURST = (10e-9, 25e-9)
STOP = 65e-9


def grid(stop):
    return np.arange(round(stop / STEP) + 1) * STEP


def constant(time, value):
    return np.full_like(time, value)


def stressed_run(recover_after=20e-9):
    """A run with known answers: DRN swings 0.9 V in the burst, LGS 0.6 V below VSS, the gain is
    20 log10(3) dB with 1 dB less for recover_after past the burst, and RFG and VG2 step."""
    time = grid(STOP)
    start, stop = BURST
    burst = (time >= start) & (time <= stop)
    # no phase offset, so the grid samples every crest and trough
    tone = np.sin(2 * np.pi * F0 * time)
    source = np.where(burst, 0.2, 6.325e-3) * tone
    late = time > stop
    droop = np.where(late & (time < stop + recover_after), 10 ** (-1 / 20), 1.0)
    nets = {net: constant(time, 0.0) for device in DEVICES for net in device[1:] if net != "0"}
    nets.update({
        "time": time,
        "src": source,
        "rfout": 1.5 * droop * source,
        "vdd": constant(time, 1.8),
        "rfin": 0.7 + np.where(late, 2e-3, 0.0),
        "xdut.xcore.mid": constant(time, 0.5),
        "xdut.drn": 1.6 + np.where(burst, 0.9, 0.0) * tone,
        "xdut.vg2": 1.3 - np.where(late, 3e-3, 0.0),
        "xdut.vbn": constant(time, 0.7),
        "xdut.xbuf.src": constant(time, 0.9),
        "xdut.xcore.lgs": np.where(burst, 0.6, 0.0) * tone,
        "xdut.xcore.clamp_body": constant(time, 1.0),
        "tenb": constant(time, 1.0),
    })
    return nets


def write_run(path, nets):
    names = [name for name in nets if name != "time"]
    header = " time " + " ".join(f"v({name})" for name in names)
    data = np.column_stack([nets["time"], *(nets[name] for name in names)])
    np.savetxt(path, data, fmt=" %.12e", delimiter="", header=header, comments="")


# source at the lower channel terminal, whichever way round the device sits
@pytest.mark.parametrize("drain, source", [(1.5, 0.3), (0.3, 1.5)])
def test_terminal_voltages(drain, source):
    time = np.zeros(1)
    columns = {"time": time, "d": time + drain, "s": time + source, "g": time + 1.0}
    found = terminal_voltages(columns, "d", "g", "s", "0")
    expected = {"vds": 1.2, "vgs": 0.7, "vgd": -0.5, "vgs_abs": 0.7, "vgd_abs": 0.5, "vbs": -0.3}
    assert {name: float(value[0]) for name, value in found.items()} == pytest.approx(expected)


def test_a_drain_below_vss_forward_biases_the_body():
    time = np.zeros(1)
    columns = {"time": time, "d": time - 0.4}
    found = terminal_voltages(columns, "d", "0", "0", "0")
    assert float(found["vbs"][0]) == pytest.approx(0.4)
    assert float(found["vgs"][0]) == pytest.approx(0.4)


# the worse device is named whichever comes first in the table
@pytest.mark.parametrize("order", [1, -1])
def test_worst_device_in_both_orders(order):
    time = np.linspace(0, 1e-9, 5)
    columns = {"time": time, "high": np.array([1.0, 2.1, 1.0, 1.0, 1.0]),
               "low": np.array([0.5, 0.5, 0.5, 1.6, 0.5]), "gate": constant(time, 1.0),
               "body": np.array([-0.2, -0.2, -0.7, -0.2, -0.2])}
    devices = (("wide", "high", "gate", "0", "0"), ("narrow", "low", "gate", "0", "body"))
    worst = worst_values(columns, devices[::order])
    found = {figure: (round(value, 9), device, round(at * 1e9, 6))
             for figure, (value, device, at) in worst.items()}
    assert found["vds_max_v"] == (2.1, "wide", 0.25)
    assert found["vgd_abs_max_v"] == (1.1, "wide", 0.25)
    assert found["vgd_max_v"] == (0.5, "narrow", 0.0)
    assert found["vbs_min_v"] == (-0.7, "narrow", 0.5)
    assert found["vbs_max_v"] == (0.0, "wide", 0.0)


def test_window_fit_on_an_uneven_grid():
    time = np.sort(np.random.default_rng(7).uniform(0, 10e-9, 4000))
    time[0], time[-1] = 0, 10e-9
    value = 0.3 + 2e6 * (time - 5e-9) + 0.05 * np.sin(2 * np.pi * F0 * time + 0.4)
    amplitude, level = window_fit({"time": time, "x": value}, "x", 0, 10e-9)
    assert amplitude == pytest.approx(0.05, rel=1e-6)
    assert level == pytest.approx(0.3, abs=1e-9)


def test_a_coarse_grid_fails():
    time = np.linspace(0, 10e-9, 100)
    with pytest.raises(MeasurementError, match="finely"):
        window_fit({"time": time, "x": time}, "x", 0, 10e-9)


# S21's convention: an output of half the EMF is 0 dB
@pytest.mark.parametrize("ratio, expected", [(0.5, 0.0), (1.5, 9.5424), (0.05, -20.0)])
def test_window_gain(ratio, expected):
    time = grid(12e-9)
    source = np.sin(2 * np.pi * F0 * time)
    columns = {"time": time, "src": source, "rfout": ratio * source}
    assert window_gain_db(columns, 1e-9) == pytest.approx(expected, abs=1e-4)


@pytest.mark.parametrize("recover_after", [0.0, 20e-9, 30e-9])
def test_recovery(recover_after):
    nets = stressed_run(recover_after)
    assert recovery(nets, BURST[1], 9.5424) == pytest.approx(recover_after, abs=1e-12)


def test_a_gain_that_leaves_again_counts_to_its_last_exit():
    nets = stressed_run(0.0)
    later = (nets["time"] > 45e-9) & (nets["time"] < 55e-9)
    nets["rfout"] = np.where(later, 0.5, 1.0) * nets["rfout"]
    assert recovery(nets, BURST[1], 9.5424) == pytest.approx(30e-9)


def test_no_recovery_by_the_end():
    assert recovery(stressed_run(STOP), BURST[1], 9.5424) is None


def cli_args(path, *more):
    return (path, "--burst", *BURST, *more)


def test_cli_figures(run_cli, tmp_path):
    write_run(tmp_path / "stress.dat", stressed_run())
    result = run_cli("stress", *cli_args("stress.dat", "--recovery"))
    assert result.returncode == 0, result.stderr
    lines = result.stdout.splitlines()
    figures = dict(line.split(" = ") for line in lines if " = " in line)
    expected = {"vds_max_v": 2.0, "vgs_max_v": 1.6, "vgd_max_v": 1.0, "vgs_abs_max_v": 1.6,
                "vgd_abs_max_v": 1.2, "vbs_max_v": 0.6, "vbs_min_v": -0.9,
                "rfg_drift_mv": 2.0, "vg2_drift_mv": -3.0, "b2_drift_mv": 0.0,
                "gain_before_db": 9.5424, "recover_ns": 20.0}
    assert {name: float(value) for name, value in figures.items()} == pytest.approx(
        expected, abs=2e-3)
    notes = [line for line in lines if " = " not in line]
    assert "vds_max_v from xcore.xm2 at" in notes[0]
    assert any(line.startswith("vgd_abs_max_v from xcore.xm2") for line in notes)
    assert any(line.startswith("vbs_max_v from xcore.xmlg") for line in notes)
    assert any(line.startswith("vbs_min_v from xbuf.xmf") for line in notes)


def test_cli_without_recovery(run_cli, tmp_path):
    write_run(tmp_path / "stress.dat", stressed_run())
    result = run_cli("stress", *cli_args("stress.dat"))
    assert result.returncode == 0, result.stderr
    assert "recover_ns" not in result.stdout


def test_cli_unrecovered_run_leaves_the_figure_out(run_cli, tmp_path):
    write_run(tmp_path / "stress.dat", stressed_run(STOP))
    result = run_cli("stress", *cli_args("stress.dat", "--recovery"))
    assert result.returncode == 0, result.stderr
    assert "recover_ns = " not in result.stdout
    assert "recover_ns not measured" in result.stdout


def test_cli_burst_not_where_the_arguments_say(failing_cli, tmp_path):
    write_run(tmp_path / "stress.dat", stressed_run())
    failing_cli("stress", "stress.dat", "--burst", 30e-9, 40e-9)


@pytest.mark.parametrize("case, message", [
    ("stress_garbled.dat", "garbled number"),
    ("stress_missing_net.dat", "xdut.drn"),
])
def test_cli_bad_inputs(failing_cli, case, message):
    assert message in failing_cli("stress", *cli_args(CASES / case)).stderr


def test_cli_missing_or_empty_file(failing_cli, tmp_path):
    assert "not found" in failing_cli("stress", *cli_args("none.dat")).stderr
    (tmp_path / "empty.dat").write_text("")
    assert "empty" in failing_cli("stress", *cli_args("empty.dat")).stderr


def test_read_columns_names_nets(tmp_path):
    path = tmp_path / "run.dat"
    path.write_text(" time v(XDUT.DRN)\n 0 1.5\n 1e-12 1.6\n")
    columns = read_columns(path)
    assert list(columns) == ["time", "xdut.drn"]
    path.write_text(" time i(vdd)\n 0 1.5\n 1e-12 1.6\n")
    with pytest.raises(MeasurementError, match="not a node voltage"):
        read_columns(path)
