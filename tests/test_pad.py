import subprocess

from conftest import CASES, figures


def test_pad_gain_and_noise_figure(tmp_path, run_cli):
    deck = CASES / "pad_3db.spice"
    spice = subprocess.run(["ngspice", "-b", str(deck)], cwd=tmp_path,
                           capture_output=True, text=True, timeout=60)
    assert spice.returncode == 0, spice.stdout + spice.stderr

    sp = run_cli("sp", "sp.s2p")
    assert sp.returncode == 0, sp.stderr
    assert list(figures(sp.stdout)) == ["s21_db", "s11_db", "mu_min", "mu_min_ghz"]
    assert abs(figures(sp.stdout)["s21_db"] - (-3.0103)) < 0.05

    noise = run_cli("noise", tmp_path / "noise.txt")
    assert noise.returncode == 0, noise.stderr
    assert abs(figures(noise.stdout)["nf_db"] - 3.0103) < 0.05
