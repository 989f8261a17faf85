import pytest

from conftest import GRID, constant_s, figures, s2p_text
from rf import MeasurementError
from rf.detector import detector_steps, read_calibration, read_readings, step_ratio_db


def readings(step_in, step_out):
    return {"d_in_off": 0.200, "d_in_on": 0.200 + step_in,
            "d_out_on": 0.300 + step_out, "d_out_off": 0.300}


@pytest.mark.parametrize("sign", [1, -1])
def test_known_ratio(sign):
    step_in, step_out = detector_steps(readings(sign * 1e-3, sign * 4e-3))
    assert step_ratio_db(step_in, step_out) == pytest.approx(6.0206, abs=1e-4)


def test_swap_flips_sign():
    forward = step_ratio_db(*detector_steps(readings(1e-3, 4e-3)))
    backward = step_ratio_db(*detector_steps(readings(4e-3, 1e-3)))
    assert backward == pytest.approx(-forward)
    assert backward == pytest.approx(-6.0206, abs=1e-4)


@pytest.mark.parametrize("step_in, step_out, message", [
    (1e-3, -4e-3, "opposite signs"),
    (-2e-3, 4e-3, "opposite signs"),
    (0.9e-3, 4e-3, "input step"),
    (2e-3, -0.5e-3, "output step"),
])
def test_bad_steps_fail(step_in, step_out, message):
    with pytest.raises(MeasurementError, match=message):
        detector_steps(readings(step_in, step_out))


def test_readings_file(tmp_path):
    path = tmp_path / "readings.txt"
    path.write_text("d_in_off 0.2\nd_in_on 0.201\nd_out_on 0.304\nd_out_off 0.3\n")
    assert read_readings(path)["d_out_on"] == 0.304
    path.write_text("d_in_off 0.2\nd_in_on 0.201\nd_out_on 0.304\n")
    with pytest.raises(MeasurementError, match="missing d_out_off"):
        read_readings(path)
    path.write_text("d_in_off 0.2\nd_in_on 0.201\nd_out_on 0.304\nd_out_off 0.3\nd_in_on 0.2\n")
    with pytest.raises(MeasurementError, match="twice"):
        read_readings(path)


@pytest.mark.parametrize("text", ["", "k = 1.0\n", "k_db = \n", "k_db = 'one'\n", "k_db = nan\n"])
def test_bad_calibration_fails(tmp_path, text):
    path = tmp_path / "cal.toml"
    path.write_text(text)
    with pytest.raises(MeasurementError):
        read_calibration(path)


def test_calibrate_then_measure(tmp_path, run_cli, failing_cli):
    s = constant_s(len(GRID), s11=0.1, s21=10, s12=0.01, s22=0.5)
    (tmp_path / "sp.s2p").write_text(s2p_text(GRID, s))
    (tmp_path / "readings.txt").write_text(
        "d_in_off 0.2\nd_in_on 0.201\nd_out_on 0.304\nd_out_off 0.3\n"
    )

    # K = 20 - 6.0206 dB
    calibrate = run_cli("testmode", "readings.txt", "sp.s2p", "--calibrate")
    assert calibrate.returncode == 0, calibrate.stderr
    assert calibrate.stdout == "k_db = 13.9794\n"

    calibration = tmp_path / "cal.toml"
    calibration.write_text(calibrate.stdout)
    result = run_cli("testmode", "readings.txt", "sp.s2p", "--calibration", calibration)
    assert result.returncode == 0, result.stderr
    assert figures(result.stdout) == {
        "d_in_mv": 1.0, "d_out_mv": 4.0, "gain_test_db": 20.0, "s21_db": 20.0, "gain_err_db": 0.0,
    }

    calibration.write_text("k_db = [\n")
    failing_cli("testmode", "readings.txt", "sp.s2p", "--calibration", calibration)
