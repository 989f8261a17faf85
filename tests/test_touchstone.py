import numpy as np
import pytest

from conftest import F0, GRID, amplifier_s, constant_s, figures, s2p_text
from rf import MeasurementError, sparams
from rf.touchstone import read_s2p


@pytest.fixture
def asymmetric(tmp_path):
    s = constant_s(len(GRID), s11=0.1, s21=10, s12=0.01, s22=0.5)
    good = tmp_path / "asym.s2p"
    good.write_text(s2p_text(GRID, s))
    swapped = tmp_path / "swapped.s2p"
    swapped.write_text(s2p_text(GRID, s, ports=("RFOUT", "RFIN")))
    return good, swapped


def test_asymmetric_two_port(asymmetric):
    network = read_s2p(asymmetric[0])
    assert sparams.s21_db(network) == pytest.approx(20.0, abs=1e-6)
    assert sparams.worst_s11_db(network)[0] == pytest.approx(-20.0, abs=1e-6)

    # D = 0.1*0.5 - 0.01*10 = -0.05, |S22 - D S11*| = 0.505, |S12 S21| = 0.1,
    # mu = (1 - 0.01) / 0.605 = 1.63636
    assert sparams.mu_min(network)[0] == pytest.approx(1.63636, abs=1e-4)


def test_swapped_ports_fail(asymmetric):
    with pytest.raises(MeasurementError, match="ports are RFOUT RFIN"):
        read_s2p(asymmetric[1])


def test_cli_output(asymmetric, run_cli):
    result = run_cli("sp", asymmetric[0].name)
    assert result.returncode == 0, result.stderr
    assert result.stdout == (
        "s21_db = 20.0000\ns11_db = -20.0000\nmu_min = 1.6364\nmu_min_ghz = 0.1000\n"
    )


def amplifier_lines():
    return s2p_text(GRID, amplifier_s(GRID)).splitlines(keepends=True)


def cut_at_6ghz(lines):
    return [line for line in lines if not line.startswith(" ") or float(line.split()[0]) <= 6e9]


def garble(lines):
    lines[100] = lines[100].replace("e-01", "e-0x", 1)
    return lines


def drop_line(start):
    return lambda lines: [line for line in lines if not line.startswith(start)]


def drop_column(lines):
    lines[50] = " ".join(lines[50].split()[:-1]) + "\n"
    return lines


def put_nan(lines):
    words = lines[60].split()
    words[3] = "nan"
    lines[60] = " " + "  ".join(words) + "\n"
    return lines


FAULTS = {
    "cut_at_6ghz": cut_at_6ghz,
    "garbled_number": garble,
    "no_first_line": lambda lines: lines[1:],
    "no_ports_line": drop_line("! ports"),
    "no_sweep_line": drop_line("! sweep"),
    "no_option_line": drop_line("#"),
    "wrong_column_count": drop_column,
    "nan_value": put_nan,
    "empty": lambda lines: [],
}


@pytest.mark.parametrize("fault", FAULTS)
def test_bad_files_fail(tmp_path, fault):
    path = tmp_path / "bad.s2p"
    path.write_text("".join(FAULTS[fault](amplifier_lines())))
    with pytest.raises(MeasurementError):
        read_s2p(path)


@pytest.mark.parametrize("fault", ["cut_at_6ghz", "garbled_number", "no_ports_line", "empty"])
def test_bad_files_fail_through_cli(tmp_path, failing_cli, fault):
    (tmp_path / "bad.s2p").write_text("".join(FAULTS[fault](amplifier_lines())))
    failing_cli("sp", "bad.s2p")


def test_missing_file_fails(tmp_path, failing_cli):
    with pytest.raises(MeasurementError, match="not found"):
        read_s2p(tmp_path / "absent.s2p")
    failing_cli("sp", "absent.s2p")


def test_good_amplifier_reads(tmp_path):
    path = tmp_path / "amp.s2p"
    path.write_text("".join(amplifier_lines()))
    network = read_s2p(path)
    expected = 20 * np.log10(10 / abs(1 + 1j * F0 / 5e9))
    assert sparams.s21_db(network) == pytest.approx(expected, abs=1e-4)
