import numpy as np
import pytest

from conftest import figures
from rf import MeasurementError
from rf.twotone import read_waveform, two_tone_sides, worse_side

F1, F2 = 2.435e9, 2.445e9


def waveform(amplitudes, start=10e-9, stop=210e-9, step=50e-12, f1=F1, f2=F2):
    """Tones at f1, f2, 2f1-f2 and 2f2-f1 on a closed grid, as linearize writes it."""
    time = np.linspace(start, stop, round((stop - start) / step) + 1)
    phases = np.random.default_rng(7).uniform(0, 2 * np.pi, 4)
    voltage = 0.01 + sum(
        amplitude * np.cos(2 * np.pi * frequency * time + phase)
        for amplitude, frequency, phase in zip(amplitudes, (f1, f2, 2 * f1 - f2, 2 * f2 - f1), phases)
    )
    return time, voltage


def write_wrdata(path, time, voltage, header=" time            v(rfout)       "):
    path.write_text(header + "\n" + "".join(f" {t:.8e}  {v:.8e} \n" for t, v in zip(time, voltage)))
    return path


# 0.1 V is -10 dBm, 0.08 V is -11.9382 dBm, 2 mV is -43.9794 dBm and 1 mV is -50 dBm in 50 ohm
@pytest.mark.parametrize("im3_low, im3_high, expected", [
    (2e-3, 1e-3, (-10.0, -43.9794, -13.0103)),
    (1e-3, 2e-3, (-11.9382, -43.9794, -13.9794)),
])
def test_worse_side(tmp_path, im3_low, im3_high, expected):
    path = write_wrdata(tmp_path / "tt.txt", *waveform((0.1, 0.08, im3_low, im3_high)))
    side = worse_side(*read_waveform(path), F1, F2, pin_dbm=-30)
    assert (side.pout_dbm, side.im3_dbm, side.iip3_dbm) == pytest.approx(expected, abs=0.01)


def test_tone_reads_true_on_open_window():
    time, voltage = waveform((0.1, 0.08, 1e-3, 1e-3))
    lower, upper = two_tone_sides(time[:-1], voltage[:-1], F1, F2, pin_dbm=-30)
    assert lower.pout_dbm == pytest.approx(-10.0, abs=0.01)
    assert upper.im3_dbm == pytest.approx(-50.0, abs=0.01)
    assert lower.iip3_dbm == pytest.approx(-10.0, abs=0.01)


def test_cli(tmp_path, run_cli):
    write_wrdata(tmp_path / "tt.txt", *waveform((0.1, 0.08, 2e-3, 1e-3)))
    result = run_cli("iip3", "tt.txt", "--f1", F1, "--f2", F2, "--pin-dbm", -30)
    assert result.returncode == 0, result.stderr
    assert figures(result.stdout) == pytest.approx(
        {"pout_dbm": -10.0, "im3_dbm": -43.9794, "iip3_dbm": -13.0103}, abs=2e-3
    )


def uneven(time):
    time = time.copy()
    time[100] += 10e-12
    return time


@pytest.mark.parametrize("make, message", [
    (lambda: waveform((0.1, 0.1, 1e-3, 1e-3), stop=205e-9), "whole number"),
    (lambda: waveform((0.1, 0.1, 1e-3, 1e-3), step=125e-12), "sampling rate"),
    (lambda: (lambda t, v: (uneven(t), v))(*waveform((0.1, 0.1, 1e-3, 1e-3))), "uniform"),
])
def test_bad_windows_fail(make, message):
    with pytest.raises(MeasurementError, match=message):
        two_tone_sides(*make(), F1, F2, pin_dbm=-30)


def test_one_beat_period_fails():
    # 2.44 and 2.45 GHz are both whole in 100 ns, which is one period of f2 - f1
    time, voltage = waveform((0.1, 0.1, 1e-3, 1e-3), stop=110e-9, f1=2.44e9, f2=2.45e9)
    with pytest.raises(MeasurementError, match="holds 1 period"):
        two_tone_sides(time, voltage, 2.44e9, 2.45e9, pin_dbm=-30)


def test_bad_header_fails(tmp_path, failing_cli):
    write_wrdata(tmp_path / "tt.txt", *waveform((0.1, 0.1, 1e-3, 1e-3)), header="time v(out)")
    with pytest.raises(MeasurementError, match="header"):
        read_waveform(tmp_path / "tt.txt")
    failing_cli("iip3", "tt.txt", "--f1", F1, "--f2", F2, "--pin-dbm", -30)


# 6.0206 dB between the levels: the tones halve, and IM3 falls by 8 (3 to 1) or 16 (4 to 1)
def two_levels(tmp_path, lower_im3):
    write_wrdata(tmp_path / "upper.txt", *waveform((0.1, 0.1, 2e-3, 2e-3)))
    write_wrdata(tmp_path / "lower.txt", *waveform((0.05, 0.05, *lower_im3)))
    return ("iip3", "upper.txt", "--f1", F1, "--f2", F2, "--pin-dbm", -30,
            "--lower", "lower.txt", "--lower-pin-dbm", -36.0206)


def test_two_levels_at_three_to_one(tmp_path, run_cli):
    result = run_cli(*two_levels(tmp_path, (2.5e-4, 2.5e-4)))
    assert result.returncode == 0, result.stderr
    found = figures(result.stdout)
    # -16.0206 dBm of tone and -62.0412 dBm of IM3 at -36.0206 dBm in: IIP3 -13.0103 dBm
    assert found["iip3_dbm"] == pytest.approx(-13.0103, abs=2e-3)
    assert found["im3_slope_low"] == pytest.approx(3.0, abs=1e-3)
    assert found["im3_slope_high"] == pytest.approx(3.0, abs=1e-3)
    assert found["im3_slope_error"] == pytest.approx(0.0, abs=1e-3)


# one side at 4 to 1, each way round: the slope error reads 1 whichever side it is
@pytest.mark.parametrize("lower_im3, slopes", [
    ((1.25e-4, 2.5e-4), (4.0, 3.0)),
    ((2.5e-4, 1.25e-4), (3.0, 4.0)),
])
def test_two_levels_off_the_slope(tmp_path, run_cli, lower_im3, slopes):
    result = run_cli(*two_levels(tmp_path, lower_im3))
    assert result.returncode == 0, result.stderr
    found = figures(result.stdout)
    assert (found["im3_slope_low"], found["im3_slope_high"]) == pytest.approx(slopes, abs=1e-3)
    assert found["im3_slope_error"] == pytest.approx(1.0, abs=1e-3)
    # the side that fell 4 to 1 reads a higher intercept at the lower level, so the worse
    # intercept stays that of the other side
    assert found["iip3_dbm"] == pytest.approx(-13.0103, abs=2e-3)


def test_lower_level_needs_its_power(tmp_path, failing_cli):
    arguments = two_levels(tmp_path, (2.5e-4, 2.5e-4))
    failing_cli(*arguments[:-2])


def test_lower_level_above_the_first_fails(tmp_path, failing_cli):
    arguments = list(two_levels(tmp_path, (2.5e-4, 2.5e-4)))
    arguments[-1] = -24
    failing_cli(*arguments)
