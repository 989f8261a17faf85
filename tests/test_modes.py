import numpy as np
import pytest

from conftest import figures
from rf import MeasurementError
from rf.modes import edges, lg_settling, period_gains_db, settle_time, wake_time

F0 = 2.44e9
STEP = 1 / F0 / 16


def grid(stop):
    return np.arange(round(stop / STEP) + 1) * STEP


def tone(time, envelope):
    return envelope * np.sin(2 * np.pi * F0 * time + 0.3)


def write(path, columns, names):
    header = " time " + " ".join(names)
    rows = "".join(" " + " ".join(f"{value:.12e}" for value in row) + "\n"
                   for row in np.column_stack(columns))
    path.write_text(header + "\n" + rows)


# gain of the output over the source EMF, both ways round
@pytest.mark.parametrize("ratio, expected", [(0.5, -6.0206), (2.0, 6.0206)])
def test_period_gain(ratio, expected):
    time = grid(20e-9)
    source = tone(time, 0.01)
    _, gains = period_gains_db(time, source, ratio * source, 2e-9, 18e-9)
    assert gains == pytest.approx(expected, abs=1e-3)


def test_period_gain_needs_a_tone():
    time = grid(20e-9)
    with pytest.raises(MeasurementError, match="no tone"):
        period_gains_db(time, 0 * time, tone(time, 1), 2e-9, 18e-9)


# a gain that rises to its target and one that falls to it
@pytest.mark.parametrize("gains, expected", [
    ([0.0, 5.0, 9.0, 9.6, 10.1, 9.9, 10.0], 3.0),
    ([20.0, 12.0, 10.4, 10.4, 9.7, 10.2, 10.0], 2.0),
])
def test_settle_time(gains, expected):
    ends = np.arange(1, len(gains) + 1, dtype=float)
    assert settle_time(ends, np.array(gains), 0.0, 10.0) == pytest.approx(expected)


def test_settle_time_zero_when_never_outside():
    assert settle_time(np.arange(1.0, 4.0), np.array([10.2, 9.9, 10.1]), 0.0, 10.0) == 0.0


def test_unsettled_run_fails():
    with pytest.raises(MeasurementError, match="still more"):
        settle_time(np.arange(1.0, 4.0), np.array([10.0, 10.0, 9.0]), 0.0, 10.0)


def test_wake_time_of_an_exponential():
    # 20 log10(1 - exp(-x)) = -0.5 dB at x = 2.8837, so the gain is in after 2.8837 tau
    tau, wake_at = 20e-9, 10e-9
    time = grid(200e-9)
    source = tone(time, 0.01)
    rise = np.where(time > wake_at, 1 - np.exp(-(time - wake_at) / tau), 0.0)
    columns = {"v(src)": source, "v(rfout)": 3 * source * rise}
    found = wake_time(time, columns, wake_at, 20 * np.log10(3))
    assert found == pytest.approx(2.8837 * tau, abs=1 / F0)


def test_edges_both_ways():
    time = np.linspace(0, 10, 11)
    level = np.array([0, 0, 1.8, 1.8, 1.8, 0, 0, 0, 1.8, 1.8, 1.8])
    found = edges(time, level)
    assert [(round(at, 3), rising) for at, rising in found] == [
        (1.5, True), (4.5, False), (7.5, True)]


def test_a_pin_that_never_moves_fails():
    with pytest.raises(MeasurementError, match="never moves"):
        edges(np.linspace(0, 1, 5), np.zeros(5))


def lg_run(up_tau, down_tau, stop=90e-9, up=10e-9, down=50e-9):
    """High gain 10, low gain 2, each reached exponentially after its LG edge."""
    time = grid(stop)
    source = tone(time, 0.01)
    gain = np.full_like(time, 10.0)
    after_up = (time >= up) & (time < down)
    gain[after_up] = 2 + 8 * np.exp(-(time[after_up] - up) / up_tau)
    after_down = time >= down
    start = gain[after_up][-1]
    gain[after_down] = 10 + (start - 10) * np.exp(-(time[after_down] - down) / down_tau)
    level = np.where(after_up, 1.8, 0.0)
    return time, {"v(src)": source, "v(rfout)": gain * source, "v(lg)": level}


# one slow edge each way, so that the worse edge is told apart from the other
@pytest.mark.parametrize("up_tau, down_tau", [(2e-9, 0.2e-9), (0.2e-9, 2e-9)])
def test_lg_settling(up_tau, down_tau):
    time, columns = lg_run(up_tau, down_tau)
    (_, rising_up, up, low), (_, rising_down, down, high) = lg_settling(time, columns, 10e-9)
    assert (rising_up, rising_down) == (True, False)
    assert low == pytest.approx(20 * np.log10(2), abs=0.01)
    assert high == pytest.approx(20, abs=0.01)
    # 2 + 8 e^(-x) within 0.5 dB of 2 at x = ln(8 / 0.1220) = 4.183
    expected_up = 4.183 * up_tau
    # 10 - 8 e^(-x) within 0.5 dB of 10 at x = ln(8 / 0.5594) = 2.660
    expected_down = 2.660 * down_tau
    assert up == pytest.approx(expected_up, abs=1 / F0)
    assert down == pytest.approx(expected_down, abs=1 / F0)


def test_lg_edges_out_of_order_fail():
    time, columns = lg_run(1e-9, 1e-9)
    columns["v(lg)"] = 1.8 - columns["v(lg)"]
    with pytest.raises(MeasurementError, match="rise once and fall once"):
        lg_settling(time, columns, 10e-9)


def test_cli(tmp_path, run_cli):
    time = grid(40e-9)
    source = tone(time, 0.01)
    write(tmp_path / "settled.dat", [time, source, 3 * source], ["v(src)", "v(rfout)"])
    rise = np.where(time > 10e-9, 1 - np.exp(-(time - 10e-9) / 2e-9), 0.0)
    write(tmp_path / "wake.dat", [time, source, 3 * source * rise], ["v(src)", "v(rfout)"])
    time, columns = lg_run(1e-9, 1e-9)
    write(tmp_path / "lg.dat", [time, columns["v(src)"], columns["v(rfout)"], columns["v(lg)"]],
          ["v(src)", "v(rfout)", "v(lg)"])
    result = run_cli("modes", "settled.dat", "wake.dat", "lg.dat", "--wake-at", 10e-9)
    assert result.returncode == 0, result.stderr
    found = figures(result.stdout)
    assert found["settled_gain_db"] == pytest.approx(9.5424, abs=1e-3)
    assert found["wake_us"] == pytest.approx(2.8837 * 2e-3, abs=1e-3 / 2.44)
    assert found["lg_gain_db"] == pytest.approx(6.0206, abs=0.01)
    assert found["lg_settle_ns"] == pytest.approx(4.183, abs=1 / 2.44)


def test_garbled_file_fails(tmp_path, failing_cli):
    (tmp_path / "settled.dat").write_text(" time v(src) v(rfout)\n 0.0 1.0\n")
    for name in ("wake.dat", "lg.dat"):
        (tmp_path / name).write_text("")
    failing_cli("modes", "settled.dat", "wake.dat", "lg.dat", "--wake-at", 10e-9)


def test_missing_file_fails(failing_cli):
    failing_cli("modes", "settled.dat", "wake.dat", "lg.dat", "--wake-at", 10e-9)
