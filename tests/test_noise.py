import math

import pytest

from conftest import figures
from rf import MeasurementError
from rf.noise import nf_at, noise_figure_db

# 4 k T0 Rs at 290 K and 50 ohm: inoise equal to the source's own noise doubles it
SOURCE_NOISE = math.sqrt(4 * 1.380649e-23 * 290 * 50)


def noise_file(path, rows):
    path.write_text(" frequency       inoise_spectrum\n" + "".join(
        f" {frequency}  {value} \n" for frequency, value in rows
    ))
    return path


def test_known_noise_figure(tmp_path):
    assert SOURCE_NOISE == pytest.approx(8.9487e-10, rel=1e-4)
    path = noise_file(tmp_path / "noise.txt", [("2.44000000e+09", f"{SOURCE_NOISE:.8e}")])
    assert nf_at(path) == pytest.approx(3.0103, abs=1e-3)


def test_factor_of_two_moves_far():
    assert noise_figure_db(2 * SOURCE_NOISE) == pytest.approx(6.9897, abs=1e-3)
    assert noise_figure_db(SOURCE_NOISE, rs=100) == pytest.approx(1.7609, abs=1e-3)


@pytest.mark.parametrize("rows, message", [
    ([("2.44000000e+09", "nan")], "non-finite"),
    ([("2.44000000e+09", "0.0")], "positive"),
    ([("2.44000000e+09", "-1e-9")], "positive"),
    ([("2.45000000e+09", "1e-9")], "no grid point"),
    ([], "no data rows"),
])
def test_bad_values_fail(tmp_path, rows, message):
    path = noise_file(tmp_path / "noise.txt", rows)
    with pytest.raises(MeasurementError, match=message):
        nf_at(path)


def test_missing_value_and_header_fail(tmp_path):
    path = tmp_path / "noise.txt"
    path.write_text(" frequency       inoise_spectrum\n 2.44000000e+09\n")
    with pytest.raises(MeasurementError, match="columns"):
        nf_at(path)
    path.write_text(" frequency       onoise_spectrum\n 2.44000000e+09  1e-9\n")
    with pytest.raises(MeasurementError, match="header"):
        nf_at(path)


def test_cli(tmp_path, run_cli, failing_cli):
    noise_file(tmp_path / "good.txt", [("2.44000000e+09", f"{SOURCE_NOISE:.8e}")])
    result = run_cli("noise", "good.txt", "--rs", "50")
    assert result.returncode == 0, result.stderr
    assert figures(result.stdout) == {"nf_db": 3.0103}

    noise_file(tmp_path / "nan.txt", [("2.44000000e+09", "nan")])
    failing_cli("noise", "nan.txt")
