import numpy as np
import pytest
import skrf

from conftest import GRID, constant_s, s2p_text
from rf import MeasurementError, sparams


def network(s, frequency=GRID):
    return skrf.Network(frequency=skrf.Frequency.from_f(frequency, unit="hz"), s=s, z0=50)


def at(frequency):
    return int(np.argmin(np.abs(GRID - frequency)))


@pytest.mark.parametrize("worst, other", [(2.40e9, 2.48e9), (2.48e9, 2.40e9)])
def test_worst_s11_in_band(worst, other):
    s = constant_s(len(GRID), s11=0.1, s21=10, s12=0.01, s22=0.1)
    s[at(worst), 0, 0] = 0.2
    s[at(other), 0, 0] = 0.15

    # larger values just outside the band must be ignored
    s[at(2.39e9), 0, 0] = 0.3
    s[at(2.49e9), 0, 0] = 0.3

    value, frequency = sparams.worst_s11_db(network(s))
    assert value == pytest.approx(-13.9794, abs=1e-3)
    assert frequency == worst


@pytest.mark.parametrize("worst, other", [(3e9, 7e9), (7e9, 3e9)])
def test_mu_min_location(worst, other):
    # with S22 = 0, mu = (1 - |S11|^2) / (0.2 |S11| + 0.2) for S21 = 2, S12 = 0.1
    s = constant_s(len(GRID), s11=0.1, s21=2, s12=0.1, s22=0)
    s[at(worst), 0, 0] = 0.6
    s[at(other), 0, 0] = -0.5
    mu, frequency = sparams.mu_min(network(s))
    assert mu == pytest.approx(2.0, abs=1e-9)
    assert frequency == worst


def test_mu_of_unstable_two_port():
    # |S11| = 1.2: the numerator goes negative
    s = constant_s(1, s11=1.2, s21=2, s12=0.1, s22=0)
    assert sparams.mu_factor(s)[0] == pytest.approx((1 - 1.44) / 0.44)


def test_span_not_covered_fails():
    frequency = GRID[GRID <= 6e9]
    s = constant_s(len(frequency), s11=0.1, s21=2, s12=0.1, s22=0)
    with pytest.raises(MeasurementError, match="does not span"):
        sparams.mu_min(network(s, frequency))


def test_f0_off_grid_fails():
    frequency = np.linspace(1e8, 1e10, 100)
    s = constant_s(len(frequency), s11=0.1, s21=2, s12=0.1, s22=0)
    with pytest.raises(MeasurementError, match="no grid point"):
        sparams.s21_db(network(s, frequency))


def test_band_with_one_point_fails():
    frequency = np.linspace(1e8, 1e10, 100)
    s = constant_s(len(frequency), s11=0.1, s21=2, s12=0.1, s22=0)
    with pytest.raises(MeasurementError, match="holds 1 grid points"):
        sparams.worst_s11_db(network(s, frequency))


@pytest.mark.parametrize("least, other", [(2.40e9, 2.48e9), (2.48e9, 2.40e9)])
def test_least_s21_in_band(least, other):
    s = constant_s(len(GRID), s11=0.1, s21=10, s12=0.01, s22=0.1)
    s[at(least), 1, 0] = -5
    s[at(other), 1, 0] = 7j

    # smaller values just outside the band must be ignored
    s[at(2.39e9), 1, 0] = 1
    s[at(2.49e9), 1, 0] = 1

    value, frequency = sparams.least_s21_db(network(s))
    assert value == pytest.approx(13.9794, abs=1e-3)
    assert frequency == least


def test_least_s21_band_with_one_point_fails():
    frequency = np.linspace(1e8, 1e10, 100)
    s = constant_s(len(frequency), s11=0.1, s21=2, s12=0.1, s22=0)
    with pytest.raises(MeasurementError, match="holds 1 grid points"):
        sparams.least_s21_db(network(s, frequency))


def test_least_s21_through_cli(tmp_path, run_cli):
    s = constant_s(len(GRID), s11=0.1, s21=10, s12=0.01, s22=0.5)
    s[at(2.42e9), 1, 0] = 4
    (tmp_path / "package.s2p").write_text(s2p_text(GRID, s))
    result = run_cli("sp", "package.s2p", "--s21-band", 2.40e9, 2.48e9)
    assert result.returncode == 0, result.stderr
    assert result.stdout == (
        "s21_db = 20.0000\ns11_db = -20.0000\nmu_min = 1.6364\nmu_min_ghz = 0.1000\n"
        "s21_min_db = 12.0412\ns21_min_ghz = 2.4200\n"
    )


@pytest.mark.parametrize("band", [("2.48e9", "2.40e9"), ("2.44e9", "2.44e9"), ("2.40e9", "2.4x9")])
def test_least_s21_bad_band_fails(tmp_path, failing_cli, band):
    s = constant_s(len(GRID), s11=0.1, s21=10, s12=0.01, s22=0.5)
    (tmp_path / "package.s2p").write_text(s2p_text(GRID, s))
    failing_cli("sp", "package.s2p", "--s21-band", *band)


def test_least_s21_garbled_file_fails(tmp_path, failing_cli):
    s = constant_s(len(GRID), s11=0.1, s21=10, s12=0.01, s22=0.5)
    lines = s2p_text(GRID, s).splitlines(keepends=True)
    lines[40] = lines[40].replace("e+01", "e+0x", 1)
    (tmp_path / "package.s2p").write_text("".join(lines))
    failing_cli("sp", "package.s2p", "--s21-band", 2.40e9, 2.48e9)
