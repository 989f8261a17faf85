import math

import numpy as np
import pytest

from conftest import figures
from rf import MeasurementError
from rf.repeatability import average_rms, gain_rms_db, read_onoise, sequence_rms, step_rms

# one-sided densities: white noise of S = DENSITY^2, flicker noise of S = H / f
DENSITY = 1e-7
H = 1e-12
GRID = np.geomspace(0.01, 1e7, 181)
# dB of a power ratio per unit of relative change: 10 / ln 10
DB_PER_LN = 4.342945


def white():
    return GRID, np.full_like(GRID, DENSITY)


def flicker():
    return GRID, np.sqrt(H / GRID)


def noise_file(path, frequency, density):
    path.write_text(" frequency         onoise_spectrum  \n" + "".join(
        f" {f:.10e}  {d:.10e} \n" for f, d in zip(frequency, density)
    ))
    return path


def test_white_noise_through_one_average():
    # sigma = sqrt(S / (2 T)); a factor of 2 in the variance is 41 % in sigma
    for average in (1e-4, 1e-3):
        expected = math.sqrt(DENSITY**2 / (2 * average))
        assert average_rms(*white(), average) == pytest.approx(expected, rel=2e-3)


@pytest.mark.parametrize("gap", [0.0, 1e-3, 7.3e-3])
def test_white_noise_step_is_two_readings(gap):
    # two independent readings: sigma = sqrt(S / T), whatever the gap
    assert step_rms(*white(), 20e-3, gap) == pytest.approx(
        math.sqrt(DENSITY**2 / 20e-3), rel=1e-3)


def test_white_noise_mean_of_pairs():
    assert step_rms(*white(), 1e-3, 1e-4, pairs=5) == pytest.approx(
        math.sqrt(DENSITY**2 / (5 * 1e-3)), rel=1e-3)


@pytest.mark.parametrize("average", [1e-3, 20e-3])
def test_flicker_step_of_adjacent_readings(average):
    # two adjacent averages of h/f noise differ by sqrt(4 ln 2 h), whatever T (Allan variance)
    assert step_rms(*flicker(), average, 0.0) == pytest.approx(
        math.sqrt(4 * math.log(2) * H), rel=2e-3)


def test_sign_of_the_step():
    # on less off and off less on are the same noise; on plus off is not a step
    frequency, density = flicker()
    difference = sequence_rms(frequency, density, 1e-3, [0, 1e-3], [-1, 1])
    assert sequence_rms(frequency, density, 1e-3, [0, 1e-3], [1, -1]) == pytest.approx(difference)
    # a sum keeps the flicker noise below 1 / T, and more of it as the spectrum starts lower
    total = sequence_rms(frequency, density, 1e-3, [0, 1e-3], [1, 1])
    assert total > 3 * difference
    wider = np.geomspace(1e-4, 1e7, 221)
    assert sequence_rms(wider, np.sqrt(H / wider), 1e-3, [0, 1e-3], [1, 1]) > 1.1 * total
    assert step_rms(wider, np.sqrt(H / wider), 1e-3, 0.0) == pytest.approx(difference, rel=1e-3)


def test_gain_noise_known_answer():
    # white noise, four readings each with sigma^2 = S / (2T), weights 10 / ln 10 / step:
    # sigma_G = 10 / ln 10 * sqrt(S / T * (1 / step_in^2 + 1 / step_out^2))
    average, step_in, step_out = 1e-3, 4e-3, 2e-3
    expected = DB_PER_LN * math.sqrt(DENSITY**2 / average * (step_in**-2 + step_out**-2))
    assert gain_rms_db(*white(), average, 0.0, step_in, step_out) == pytest.approx(
        expected, rel=1e-3)
    assert gain_rms_db(*white(), average, 0.0, -step_out, -step_in) == pytest.approx(
        expected, rel=1e-3)


def test_gain_weights_follow_the_sequence():
    # G = 10 log10(dD_out / dD_in) with readings tap off, tap on, output on, output off
    frequency, density = flicker()
    average, step_in, step_out = 1e-3, 2e-3, 2e-3
    starts = [0, average, 2 * average, 3 * average]
    weights = [DB_PER_LN * w for w in (1 / step_in, -1 / step_in, 1 / step_out, -1 / step_out)]
    expected = sequence_rms(frequency, density, average, starts, weights)
    assert gain_rms_db(frequency, density, average, 0.0, step_in, step_out) == pytest.approx(
        expected, rel=1e-6)
    # the same sequence, off the even spacing by 1 ns, takes the general sum
    uneven = sequence_rms(frequency, density, average, starts[:3] + [starts[3] + 1e-9], weights)
    assert uneven == pytest.approx(expected, rel=1e-4)
    # the tap step's sign turned over is another figure
    flipped = sequence_rms(frequency, density, average, starts,
                           [-weights[0], -weights[1], weights[2], weights[3]])
    assert abs(flipped / expected - 1) > 0.05


def test_overlap_and_coverage_fail():
    with pytest.raises(MeasurementError, match="overlap"):
        sequence_rms(*white(), 1e-3, [0, 0.5e-3], [-1, 1])
    with pytest.raises(MeasurementError, match="gap"):
        step_rms(*white(), 1e-3, -1e-4)
    with pytest.raises(MeasurementError, match="ends at"):
        step_rms(*white(), 1e-6, 0.0)
    with pytest.raises(MeasurementError, match="starts at"):
        step_rms(*white(), 2.0, 0.0)
    with pytest.raises(MeasurementError, match="non-zero"):
        gain_rms_db(*white(), 1e-3, 0.0, 0.0, 1e-3)


@pytest.mark.parametrize("rows, message", [
    ([(1.0, 1e-7), (0.5, 1e-7)], "do not rise"),
    ([(1.0, 1e-7), (2.0, -1e-7)], "positive"),
    ([(1.0, 1e-7), (2.0, 0.0)], "positive"),
    ([(1.0, 1e-7)], "at least 2"),
])
def test_bad_spectrum_fails(tmp_path, rows, message):
    path = noise_file(tmp_path / "noise.dat", *zip(*rows))
    with pytest.raises(MeasurementError, match=message):
        read_onoise(path)


def test_cli_picks_the_worst_in_both_orders(tmp_path, run_cli):
    noise_file(tmp_path / "quiet.dat", GRID, np.full_like(GRID, DENSITY))
    noise_file(tmp_path / "loud.dat", GRID, np.full_like(GRID, 3 * DENSITY))
    quiet = 1e6 * math.sqrt(DENSITY**2 / 20e-3)

    first = run_cli("repeatability", "quiet.dat", "loud.dat", "--average", "20e-3", "--gap", "0")
    assert first.returncode == 0, first.stderr
    first = figures(first.stdout)
    assert first["step_noise_in_uv"] == pytest.approx(quiet, rel=1e-3)
    assert first["step_noise_out_uv"] == pytest.approx(3 * quiet, rel=1e-3)
    assert first["step_noise_worst_uv"] == first["step_noise_out_uv"]
    assert first["in_nv_1hz"] == pytest.approx(100.0)

    second = run_cli("repeatability", "loud.dat", "quiet.dat", "--average", "20e-3", "--gap", "0")
    assert second.returncode == 0, second.stderr
    second = figures(second.stdout)
    assert second["step_noise_in_uv"] == first["step_noise_out_uv"]
    assert second["step_noise_worst_uv"] == first["step_noise_worst_uv"]


def test_cli_gain_noise(tmp_path, run_cli):
    noise_file(tmp_path / "in.dat", GRID, np.full_like(GRID, DENSITY))
    noise_file(tmp_path / "out.dat", GRID, np.full_like(GRID, DENSITY))
    result = run_cli("repeatability", "in.dat", "out.dat", "--average", "1e-3", "--gap", "0",
                     "--steps-mv", "4", "2")
    assert result.returncode == 0, result.stderr
    expected = DB_PER_LN * math.sqrt(DENSITY**2 / 1e-3 * (4e-3**-2 + 2e-3**-2))
    assert figures(result.stdout)["gain_noise_db"] == pytest.approx(expected, abs=1e-4)


def test_cli_bad_inputs_fail(tmp_path, failing_cli):
    good = noise_file(tmp_path / "good.dat", GRID, np.full_like(GRID, DENSITY))
    failing_cli("repeatability", "missing.dat", good.name, "--average", "1e-3", "--gap", "0")

    text = good.read_text().splitlines()
    (tmp_path / "garbled.dat").write_text("\n".join(text[:5] + [" 1.0e+00  1.0e-07x"] + text[6:]))
    failing_cli("repeatability", good.name, "garbled.dat", "--average", "1e-3", "--gap", "0")

    (tmp_path / "header.dat").write_text("\n".join([" frequency  inoise_spectrum"] + text[1:]))
    failing_cli("repeatability", "header.dat", good.name, "--average", "1e-3", "--gap", "0")

    (tmp_path / "nan.dat").write_text("\n".join(text[:5] + [" 1.0e+00  nan"] + text[6:]))
    failing_cli("repeatability", good.name, "nan.dat", "--average", "1e-3", "--gap", "0")

    (tmp_path / "empty.dat").write_text("")
    failing_cli("repeatability", "empty.dat", good.name, "--average", "1e-3", "--gap", "0")

    noise_file(tmp_path / "short.dat", GRID[:100], np.full(100, DENSITY))
    failing_cli("repeatability", good.name, "short.dat", "--average", "1e-3", "--gap", "0")

    noise_file(tmp_path / "shifted.dat", GRID * 1.001, np.full_like(GRID, DENSITY))
    result = failing_cli("repeatability", good.name, "shifted.dat", "--average", "1e-3",
                         "--gap", "0", "--steps-mv", "4", "2")
    assert "same frequencies" in result.stderr
