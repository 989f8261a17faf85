import math
import tomllib

import pytest

from sweeps.crossings import CROSSINGS, choose_benches, corner_entries
from sweeps.mismatch import check_against_summary, read_samples
from sweeps.project import SweepError, describe_netlists
from sweeps.safe_input import emf_volts, largest_safe, within_range
from sweeps.signoff_sim import parse_sim, read_post_figures
from sweeps.stats import spread

CLOSING = ("Not a sign-off. Schematic of lna_core, sf_buffer, test_switch, env_detector; "
           "runs in build/crossings/runs/sp/ss_hot/spec")

SP_OUTPUT = f"""\
sp ss_hot: s21_db=16.874, s11_db=-15.316, mu_min=1.1572, mu_min_ghz=0.1
row s21, met on the schematic: 16.8742 dB (at least 10) at ss_hot
row s11, missed on the schematic: -5.3161 dB (at most -6) at ss_hot
row mu, met on the schematic: 1.1572 (at least 1) at ss_hot
{CLOSING}
"""


# signoff sim output

def test_figures_and_rows():
    output = parse_sim(SP_OUTPUT, "sp", "ss_hot")
    assert output.fault == ""
    assert output.figures == {"s21_db": "16.874", "s11_db": "-15.316", "mu_min": "1.1572",
                              "mu_min_ghz": "0.1"}
    s21, s11, mu = output.verdicts
    assert (s21.row, s21.status, s21.value, s21.unit) == ("s21", "met", "16.8742", "dB")
    assert s21.limits == "at least 10"
    assert (s11.status, s11.value, s11.limits) == ("missed", "-5.3161", "at most -6")
    assert (mu.value, mu.unit, mu.where) == ("1.1572", "", "ss_hot")
    assert s11.text == "s11, missed on the schematic: -5.3161 dB (at most -6) at ss_hot"
    assert output.schematic_cells == ["lna_core", "sf_buffer", "test_switch", "env_detector"]


def test_figure_line_with_at_values():
    stdout = ("stress_lg tt vdd=1.89: vds_max_v=1.4025, vbs_max_v=0.1743\n"
              "row stress_lg_vds, met: 1.4025 V (at most 1.95) at tt vdd=1.89\n"
              f"{CLOSING}\n")
    output = parse_sim(stdout, "stress_lg", "tt")
    assert output.figures == {"vds_max_v": "1.4025", "vbs_max_v": "0.1743"}
    assert output.verdicts[0].where == "tt vdd=1.89"
    with pytest.raises(SweepError):
        parse_sim(stdout.replace("stress_lg tt", "stress_lg tt2", 1), "stress_lg", "tt")


def test_failed_run_is_kept_as_printed():
    stdout = (f"sp ss_hot: ngspice exited 1: singular matrix; see build/x/run.log\n"
              f"row s21, not measured: the sp run at ss_hot failed\n{CLOSING}\n")
    output = parse_sim(stdout, "sp", "ss_hot")
    assert output.figures == {}
    assert output.fault == "ngspice exited 1: singular matrix; see build/x/run.log"
    assert output.verdicts[0].status == "not measured"


def test_figure_that_is_not_a_number_fails_the_run():
    output = parse_sim(SP_OUTPUT.replace("s11_db=-15.316", "s11_db=none"), "sp", "ss_hot")
    assert output.figures == {}
    assert "s11_db=none" in output.fault


def test_mismatch_line():
    stdout = ("testmode tt: gain_err_db=0, s21_db=17.683\n"
              "testmode tt mismatch: gain_err_db=-0.03..0.0301(sigma 0.0155), "
              "s21_db=16.883..18.051(sigma 0.315)\n"
              f"{CLOSING}\n")
    output = parse_sim(stdout, "testmode", "tt")
    assert output.figures == {"gain_err_db": "0", "s21_db": "17.683"}
    assert output.mismatch["gain_err_db"] == ("-0.03", "0.0301", "0.0155")
    assert output.mismatch_fault == ""


@pytest.mark.parametrize("stdout", [
    "",
    SP_OUTPUT.replace(CLOSING + "\n", ""),
    SP_OUTPUT + "Traceback (most recent call last):\n",
    SP_OUTPUT.replace("sp ss_hot:", "sp ss_cold:"),
    SP_OUTPUT.replace("16.8742 dB (at least 10)", "16.8742 dB at least 10"),
    SP_OUTPUT.replace("Schematic of", "Netlists of"),
    CLOSING + "\n",
])
def test_garbled_output_fails(stdout):
    with pytest.raises(SweepError):
        parse_sim(stdout, "sp", "ss_hot")


# post logs

def test_post_figures(tmp_path):
    path = tmp_path / "post.log"
    path.write_text("s21_db = 17.9010\ngain_err_db = -0.0225\n")
    assert read_post_figures(path) == {"s21_db": 17.901, "gain_err_db": -0.0225}


@pytest.mark.parametrize("text", [
    "",
    "s21_db = 17.9\nrf.testmode: error: no file\n",
    "s21_db 17.9\n",
    "s21_db = nan\n",
])
def test_garbled_post_log_fails(tmp_path, text):
    path = tmp_path / "post.log"
    path.write_text(text)
    with pytest.raises(SweepError):
        read_post_figures(path)


def test_missing_post_log_fails(tmp_path):
    with pytest.raises(SweepError, match="not found"):
        read_post_figures(tmp_path / "post.log")


# spread

@pytest.mark.parametrize("values", [[-1, -2, -6], [-6, -2, -1]])
def test_spread_known_answer(values):
    result = spread(values)
    assert (result.count, result.least, result.greatest) == (3, -6, -1)
    assert result.mean == pytest.approx(-3)
    assert result.sigma == pytest.approx(math.sqrt(7))


def test_spread_of_strings():
    result = spread(["17.5", "18.5"])
    assert result.mean == pytest.approx(18.0)
    assert result.sigma == pytest.approx(math.sqrt(0.5))


@pytest.mark.parametrize("values", [[], [1.0], [1.0, "x"], [1.0, math.nan], [1.0, None]])
def test_bad_spread_fails(values):
    with pytest.raises(SweepError):
        spread(values)


# crossings

def test_bench_choice():
    settings = {
        "bench": [{"name": "sp"}, {"name": "twin"}, {"name": "sp_testmode"},
                  {"name": "model", "command": "x", "no_corners": "reads block runs"}],
        "spec": [{"name": "s21", "figure": "sp.s21_db", "min": 10},
                 {"name": "twin_gain", "figure": "twin.delta_db", "min": 1, "stretch": True},
                 {"name": "model_s21", "figure": "model.s21_err_db", "max": 0.5}],
    }
    chosen, left_out = choose_benches(settings)
    assert chosen == ["sp", "sp_testmode"]
    assert set(left_out) == {"twin", "model"}


def test_corner_entries():
    corners = tomllib.loads(corner_entries(CROSSINGS))["corner"]
    assert [corner["name"] for corner in corners] == [crossing.name for crossing in CROSSINGS]
    fast_hot = corners[1]
    assert (fast_hot["process"], fast_hot["vdd"], fast_hot["temp"]) == ("ff", 1.71, 85)
    assert fast_hot["res"] == fast_hot["cap"] == "high"
    assert corners[0]["temp"] == -40


def test_netlist_words():
    settings = {"library": {"cells": ["lna_core", "sf_buffer"]},
                "cell": [{"name": "lna_core", "layout": "a.gds", "extracted": "b/{cell}.spice"},
                         {"name": "sf_buffer", "netlist": "c.spice"}]}
    assert describe_netlists(settings, []) == "schematic"
    assert (describe_netlists(settings, ["lna_core"])
            == "lna_core extracted layout (b/lna_core.spice), schematic for the rest")
    assert (describe_netlists(settings, ["sf_buffer"])
            == "sf_buffer configured netlist, schematic for the rest")
    assert (describe_netlists(settings, ["sf_buffer", "lna_core"])
            == "sf_buffer configured netlist, lna_core extracted layout (b/lna_core.spice)")


# mismatch samples

def write_run(folder, seed, gain_err_db, s21_db=17.5):
    folder.mkdir(parents=True)
    folder.joinpath("post.log").write_text(f"gain_test_db = {s21_db + gain_err_db:.4f}\n"
                                           f"s21_db = {s21_db:.4f}\n"
                                           f"gain_err_db = {gain_err_db:.4f}\n")
    folder.joinpath("run.sp").write_text(f"* run at tt\n.option seed={seed} \n.temp 27\n")


def test_samples_in_order(tmp_path):
    for number, error in [(1, 0.02), (2, -0.01), (10, 0.03)] + [(n, 0.0) for n in range(3, 10)]:
        write_run(tmp_path / f"tt_sample_{number}", number, error)
    samples = read_samples(tmp_path, 10)
    assert [number for number, _, _ in samples] == list(range(1, 11))
    assert samples[1][1]["gain_err_db"] == -0.01
    assert samples[9][2] == 10
    others = {"s21_db": ("17.5", "17.5", "0"), "gain_test_db": ("17.49", "17.53", "0.01")}
    check_against_summary(samples, {"gain_err_db": ("-0.01", "0.03", "0.01"), **others})
    with pytest.raises(SweepError, match="gain_err_db"):
        check_against_summary(samples, {"gain_err_db": ("-0.03", "0.01", "0.01"), **others})


def test_missing_sample_fails(tmp_path):
    write_run(tmp_path / "tt_sample_1", 1, 0.0)
    write_run(tmp_path / "tt_sample_3", 3, 0.0)
    with pytest.raises(SweepError, match="sample folders"):
        read_samples(tmp_path, 3)


def test_sample_without_seed_fails(tmp_path):
    write_run(tmp_path / "tt_sample_1", 1, 0.0)
    write_run(tmp_path / "tt_sample_2", 2, 0.0)
    (tmp_path / "tt_sample_2" / "run.sp").write_text("* run at tt\n")
    with pytest.raises(SweepError, match="seed"):
        read_samples(tmp_path, 2)


# largest safe input

def test_emf_of_minus_10_dbm_is_200_mv():
    assert emf_volts(-10) == pytest.approx(0.2, rel=1e-9)
    assert emf_volts(-16) == pytest.approx(0.1002, rel=1e-3)


def test_range_names_each_broken_figure():
    inside = {"vds_max_v": "1.9", "vgs_abs_max_v": "1.2", "vgd_abs_max_v": "1.5",
              "vbs_max_v": "0.29", "vbs_min_v": "-1.9"}
    assert within_range(inside) == []
    outside = inside | {"vds_max_v": "2.1", "vbs_min_v": "-2.0"}
    assert within_range(outside) == ["vds_max_v 2.100 V", "vbs_min_v -2.000 V"]
    assert within_range(inside | {"vbs_max_v": "0.31"}) == ["vbs_max_v 0.310 V"]


def test_range_fails_on_a_missing_figure():
    with pytest.raises(SweepError):
        within_range({"vds_max_v": "1.0"})


def test_largest_safe_stops_at_the_first_broken_level():
    levels = [-20, -16, -12, -8]
    assert largest_safe(levels, {-20: [], -16: [], -12: ["vds"], -8: []}) == -16
    assert largest_safe(levels, {-20: [], -16: ["vds"], -12: [], -8: []}) == -20
    assert largest_safe(levels, {-20: ["vbs"], -16: [], -12: [], -8: []}) is None
    assert largest_safe(levels, {level: [] for level in levels}) == -8
