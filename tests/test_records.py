import math

import numpy as np
import pytest

from conftest import GRID, ROOT, constant_s, s2p_text
from model import blocks, records
from model.records import RecordError
from rf import iip3 as iip3_post
from rf.errors import MeasurementError

F0 = 2.44e9
KIT_TEXT = """\
* ./parameters_cap_high.spice created from ./parameters.spice
.param sw_fox_cap = {1.0+corner_factor*0.19} + process_mc_factor*MC_PR_SWITCH*AGAUSS(0,0.0475,1)
.param sw_cap_mim_ca = {2e-15+corner_factor*2.3e-16} + process_mc_factor*MC_PR_SWITCH*GAUSS(0,0.027,1)
.param sw_cap_mim_dw = {1.5e-07+corner_factor*9.5e-08} + process_mc_factor*MC_PR_SWITCH*AGAUSS(0,2.4e-08,1)
"""


def context(tmp_path):
    return blocks.Context(root=ROOT, folder=tmp_path, header=tmp_path / "header.spice",
                          netlist=tmp_path / "cells.spice", vdd=1.8)


# levels

def test_available_power_of_the_iip3_bench_tone():
    assert records.available_dbm(0.02) == pytest.approx(-30.0, abs=1e-9)
    assert records.available_dbm(0.06) == pytest.approx(-20.458, abs=1e-3)
    assert records.source_emf(-30.0) == pytest.approx(0.02, rel=1e-9)


@pytest.mark.parametrize("emf", [0.0, -0.02, float("nan")])
def test_available_power_needs_a_positive_emf(emf):
    with pytest.raises(RecordError):
        records.available_dbm(emf)



@pytest.mark.parametrize("gain, edge_dbm", [("high", -20.458), ("low", -6.478)])
def test_tone_levels_rise_through_the_edge_of_each_gain(gain, edge_dbm):
    one_tone, two_tone = records.tone_levels(gain)
    power = [records.available_dbm(emf) for emf in one_tone]
    assert np.all(np.diff(power) > 0) and np.all(np.diff(two_tone) > 0)
    assert power[0] == pytest.approx(records.REFERENCE_DBM)
    assert edge_dbm in [pytest.approx(value, abs=1e-3) for value in power]
    assert edge_dbm - 6.02 in [pytest.approx(value, abs=1e-2) for value in two_tone]
    assert records.iip3_settings().pin_dbm in two_tone


def test_low_gain_fit_edge_is_the_core_run_top():
    assert records.FIT_EMF["low"] == max(blocks.TONE_LEVELS)
    assert records.FIT_EMF["high"] < records.FIT_EMF["low"]

# one-tone staircase

def staircase(emfs, gain_db, window, periods=4):
    step = 1 / (F0 * 64)
    time = np.arange(0, window * len(emfs) + step / 2, step)
    index = np.minimum((time // window).astype(int), len(emfs) - 1)
    amplitude = np.array(emfs)[index] * 10 ** (np.array(gain_db)[index] / 20) / 2
    return time, amplitude * np.sin(2 * np.pi * F0 * time + 0.3)


def test_window_gains_read_each_step():
    emfs, gains = [0.01, 0.02, 0.04], [17.5, 17.0, 15.2]
    window = 1e-9 + 4 / F0
    time, output = staircase(emfs, gains, window)
    read = records.window_gains(time, output, emfs, window, settle=1e-9, periods=4)
    assert read == pytest.approx(gains, abs=1e-6)


def test_window_gains_reject_a_silent_output():
    window = 1e-9 + 4 / F0
    time, _ = staircase([0.01, 0.02], [17.5, 17.5], window)
    with pytest.raises(RecordError):
        records.window_gains(time, np.zeros_like(time), [0.01, 0.02], window, 1e-9, 4)


def test_window_gains_reject_a_record_too_short():
    window = 1e-9 + 4 / F0
    time, output = staircase([0.01], [17.5], window)
    with pytest.raises(MeasurementError):
        records.window_gains(time, output, [0.01, 0.02], window, 1e-9, 4)


# compression point

POWER = np.arange(-40.0, -14.0, 1.5)


def compressed(power, drop_at=-20.0):
    """Gain of 20 dB that is down by 10^((P - drop_at)/10) dB, 1 dB exactly at drop_at."""
    return 20.0 - 10 ** ((power - drop_at) / 10)


@pytest.mark.parametrize("drop_db, expected", [(1.0, -20.0), (3.0, -20.0 + 10 * math.log10(3))])
def test_compression_point_known_answer(drop_db, expected):
    point = records.compression_point(POWER, compressed(POWER), 20.0, drop_db)
    assert point == pytest.approx(expected, abs=0.1)


def test_compression_point_ignores_expansion():
    expanding = 40.0 - compressed(POWER)
    assert records.compression_point(POWER, expanding, 20.0) is None


def test_compression_point_not_reached():
    inside = POWER < -22
    assert records.compression_point(POWER[inside], compressed(POWER[inside]), 20.0) is None


@pytest.mark.parametrize("power, gain, small", [
    (POWER[:-1], compressed(POWER), 20.0),
    (POWER[::-1], compressed(POWER[::-1]), 20.0),
    (POWER, np.where(POWER > -30, np.nan, compressed(POWER)), 20.0),
    (POWER, compressed(POWER), 22.0),
    (POWER[:1], compressed(POWER[:1]), 20.0),
])
def test_compression_point_rejects_garbled_sweeps(power, gain, small):
    with pytest.raises(RecordError):
        records.compression_point(power, gain, small)


# largest error

@pytest.mark.parametrize("errors", [
    {"ss_hot": 1.2, "ff_cold": -1.3},
    {"ff_cold": -1.3, "ss_hot": 1.2},
])
def test_largest_error_in_either_order(errors):
    assert records.largest_error(errors) == ("ff_cold", -1.3)


def test_largest_error_keeps_a_positive_sign():
    assert records.largest_error({"tt": -0.1, "ss_cold": 1.15}) == ("ss_cold", 1.15)


@pytest.mark.parametrize("errors", [{}, {"tt": float("nan"), "ss_hot": 1.0}])
def test_largest_error_rejects_missing_values(errors):
    with pytest.raises(RecordError):
        records.largest_error(errors)


# kit spread

def test_mim_parameters_at_the_high_corner():
    area, edge = records.mim_parameters(KIT_TEXT, 1.0, "kit")
    assert area == pytest.approx(2.23e-15, rel=1e-12)
    assert edge == pytest.approx(2.45e-7, rel=1e-12)


def test_mim_capacitance_of_the_coupler():
    assert records.mim_capacitance(2e-15, 1.5e-7, 4.3, 4.3) == pytest.approx(39.605e-15,
                                                                             rel=1e-9)


@pytest.mark.parametrize("text", [
    KIT_TEXT.replace("sw_cap_mim_dw", "sw_cap_mim_xx"),
    KIT_TEXT + KIT_TEXT.splitlines()[2] + "\n",
    "",
])
def test_mim_parameters_reject_missing_or_repeated_lines(text):
    with pytest.raises(RecordError):
        records.mim_parameters(text, 1.0, "kit")


def test_mim_parameters_reject_a_garbled_number():
    with pytest.raises(MeasurementError):
        records.mim_parameters(KIT_TEXT.replace("2.3e-16", "2.3x-16"), 1.0, "kit")


# decks

def test_replace_line_needs_exactly_one_match():
    assert records.replace_line("a 1\nb 2\n", r"^b .*$", "b 3", "deck") == "a 1\nb 3\n"
    for text in ("a 1\n", "b 1\nb 2\n"):
        with pytest.raises(RecordError):
            records.replace_line(text, r"^b .*$", "b 3", "deck")


def test_testmode_deck_sets_the_tone(tmp_path):
    text = records.testmode_deck(context(tmp_path), 0.45)
    assert ".param test_mode=1 tone_emf=0.45\n" in text
    assert "tone_emf=0.35" not in text
    assert records.bench_tone_emf() == 0.35


def test_two_tone_deck_sets_both_tones(tmp_path):
    settings = iip3_post.build_parser().parse_args(
        ["twotone.dat", "--f1", "2.435e9", "--f2", "2.445e9", "--pin-dbm", "-30"])
    text = records.two_tone_deck(context(tmp_path), settings, -36.0)
    amplitude = f"{records.source_emf(-36.0):.6e}"
    assert text.count(f"sin(0 {amplitude} ") == 2
    assert "sin(0 20m " not in text


def test_two_tone_deck_rejects_a_post_at_another_level(tmp_path):
    settings = iip3_post.build_parser().parse_args(
        ["twotone.dat", "--f1", "2.435e9", "--f2", "2.445e9", "--pin-dbm", "-20"])
    with pytest.raises(RecordError):
        records.two_tone_deck(context(tmp_path), settings, -36.0)


def test_one_tone_deck_has_one_source_and_one_table(tmp_path):
    text, window = records.one_tone_deck(context(tmp_path), [0.01, 0.02])
    assert "vtone" not in text and text.count("btone src 0 ") == 1
    assert text.count("wrdata tone.dat out") == 1 and text.count(".control") == 1
    assert window == pytest.approx(blocks.ONE_TONE_SETTLE + blocks.ONE_TONE_PERIODS / F0)


def corner_with_cards(tmp_path, c_c="3.9598424e-14"):
    folder = tmp_path / "corner"
    folder.mkdir()
    (folder / "model_cards.spice").write_text(
        ".model ef_core easel_front_core c_in=4.27e-13 c_fb=7.06e-15\n"
        f".model ef_switch easel_front_switch c_c={c_c} g_series=0.0065 c_tone=1.43e-13\n")
    return records.Corner("tt", folder, 1.8, 1.0, {"high": 17.5, "low": 6.2}, {})


def test_coupler_cards_scale_c_c_only(tmp_path):
    corner = corner_with_cards(tmp_path)
    assert records.fitted_coupler(corner) == pytest.approx(3.9598424e-14)
    folder = records.coupler_cards(corner, 4.6e-14, 3.9598424e-14, tmp_path / "high")
    text = (folder / "model_cards.spice").read_text()
    assert " c_c=4.6e-14 g_series=0.0065 c_tone=1.43e-13" in text
    assert "c_in=4.27e-13 c_fb=7.06e-15" in text


def test_coupler_cards_reject_another_fit(tmp_path):
    with pytest.raises(RecordError):
        records.coupler_cards(corner_with_cards(tmp_path), 4.6e-14, 4.0e-14, tmp_path / "high")


# test-mode runs

def test_equivalent_source_from_the_output_peak(tmp_path):
    s = constant_s(len(GRID), s11=0.1, s21=10, s12=0.01, s22=0.3)
    (tmp_path / "testmode.s2p").write_text(s2p_text(GRID, s))
    (tmp_path / "testmode.log").write_text("rfout_peak_v = 0.1\n")
    # 0.1 V at RFOUT over a voltage gain of 10 into 50 ohm is 20 mV of EMF, -30 dBm
    assert records.equivalent_source_dbm(tmp_path) == pytest.approx(-30.0, abs=1e-6)


def test_equivalent_source_needs_the_peak(tmp_path):
    s = constant_s(len(GRID), s11=0.1, s21=10, s12=0.01, s22=0.3)
    (tmp_path / "testmode.s2p").write_text(s2p_text(GRID, s))
    (tmp_path / "testmode.log").write_text("rfout_peak_v = \n")
    with pytest.raises(MeasurementError):
        records.equivalent_source_dbm(tmp_path)


# runs

def test_missing_model_run_names_the_file(tmp_path, monkeypatch):
    monkeypatch.setattr(records, "ROOT", tmp_path)
    with pytest.raises(RecordError, match="build/records/model/spec/model/tt/header.spice"):
        records.read_corner("tt")


def test_corner_header_without_vdd_fails(tmp_path, monkeypatch):
    monkeypatch.setattr(records, "ROOT", tmp_path)
    folder = tmp_path / records.MODEL_OUT / "spec/model/tt"
    (folder / "model").mkdir(parents=True)
    (folder / "model_lg").mkdir()
    for name in ("header.spice", "model_cards.spice", "model/sp.s2p", "model_lg/sp.s2p",
                 "command.log"):
        (folder / name).write_text(".param corner_factor=1\n")
    with pytest.raises(RecordError, match="vdd"):
        records.read_corner("tt")


def test_corner_without_the_low_gain_run_names_it(tmp_path, monkeypatch):
    monkeypatch.setattr(records, "ROOT", tmp_path)
    folder = tmp_path / records.MODEL_OUT / "spec/model/tt"
    (folder / "model").mkdir(parents=True)
    for name in ("header.spice", "model_cards.spice", "model/sp.s2p", "command.log"):
        (folder / name).write_text(".param corner_factor=1\n")
    with pytest.raises(RecordError, match="model_lg/sp.s2p: not found"):
        records.read_corner("tt")


# low gain

def test_low_gain_deck_drives_lg_high_with_tighter_tolerances(tmp_path):
    settings = records.iip3_settings()
    text = records.low_gain_deck(records.two_tone_deck(context(tmp_path), settings, -36.0),
                                 "bench/iip3.spice")
    assert text.count("\nxlgpin lg vdd pin_high\n") == 1 and "pin_low\nxdut" not in text
    assert text.count(f"\n{records.LOW_GAIN_OPTIONS}\n") == 1 and "reltol=1e-4" not in text


def test_low_gain_deck_needs_the_lg_pin():
    with pytest.raises(RecordError, match="xlgpin"):
        records.low_gain_deck("* deck\n.options reltol=1e-4\nxlgpin lg vdd pin_high\n", "deck")


@pytest.mark.parametrize("gain, pin, folders", [
    ("high", "xlgpin lg pin_low", ["one_tone", "two_tone_-36"]),
    ("low", "xlgpin lg vdd pin_high", ["one_tone_lg", "two_tone_lg_-36"]),
])
def test_linearity_decks_of_each_gain(tmp_path, gain, pin, folders):
    corner = corner_with_cards(tmp_path)
    decks, _ = records.linearity_decks(corner, gain, records.iip3_settings(), [0.01, 0.02],
                                       [-36.0])
    assert [deck.folder.name for deck in decks] == folders
    assert all(deck.text.count(f"\n{pin}\n") == 1 for deck in decks)


def test_low_gain_bench_has_a_second_level():
    settings = records.iip3_settings("iip3_lg")
    assert settings.lower is not None and settings.lower_pin_dbm < settings.pin_dbm


def test_read_level_of_the_iip3_bench():
    figures = {"pout_dbm": -12.857, "im3_dbm": -49.34, "iip3_dbm": -11.759}
    assert records.read_level(figures, "iip3") == pytest.approx(-30.0, abs=1e-3)
    del figures["im3_dbm"]
    with pytest.raises(RecordError, match="no im3_dbm"):
        records.read_level(figures, "iip3")


def two_tone_file(path, amplitudes, step=50e-12):
    time = np.linspace(10e-9, 210e-9, round(200e-9 / step) + 1)
    voltage = sum(amplitude * np.cos(2 * np.pi * frequency * time + phase) for amplitude,
                  frequency, phase in zip(amplitudes, (2.435e9, 2.445e9, 2.425e9, 2.455e9),
                                          (0.1, 0.7, 1.3, 2.9)))
    path.write_text(" time            v(rfout)       \n"
                    + "".join(f" {t:.8e}  {v:.8e} \n" for t, v in zip(time, voltage)))


def test_bench_iip3_reads_both_levels_in_the_run_folder(tmp_path):
    # -10 dBm of tone and -43.98 dBm of IM3 at -30 dBm in, and 3 to 1 below: -13.01 dBm
    two_tone_file(tmp_path / "upper.dat", (0.1, 0.1, 2e-3, 2e-3))
    two_tone_file(tmp_path / "lower.dat", (0.05, 0.05, 2.5e-4, 2.5e-4))
    settings = iip3_post.build_parser().parse_args(
        ["upper.dat", "--f1", "2.435e9", "--f2", "2.445e9", "--pin-dbm", "-30",
         "--lower", "lower.dat", "--lower-pin-dbm", "-36.0206"])
    figures = records.bench_iip3(tmp_path, settings)
    assert figures["iip3_dbm"] == pytest.approx(-13.010, abs=0.01)
    assert records.read_level(figures, "deck") in (pytest.approx(-30, abs=0.01),
                                                   pytest.approx(-36.02, abs=0.01))


def test_bench_iip3_needs_the_lower_run(tmp_path):
    two_tone_file(tmp_path / "upper.dat", (0.1, 0.1, 2e-3, 2e-3))
    settings = iip3_post.build_parser().parse_args(
        ["upper.dat", "--f1", "2.435e9", "--f2", "2.445e9", "--pin-dbm", "-30",
         "--lower", "lower.dat", "--lower-pin-dbm", "-36.0206"])
    with pytest.raises(MeasurementError, match="lower.dat"):
        records.bench_iip3(tmp_path, settings)


def figures_at(iip3_dbm, pin_dbm=-33.0):
    return {"pout_dbm": pin_dbm + 6, "im3_dbm": pin_dbm + 6 - 2 * (iip3_dbm - pin_dbm),
            "iip3_dbm": iip3_dbm}


@pytest.mark.parametrize("model, passed", [(-2.1, True), (-0.3, True), (-2.3, False),
                                           (0.0, False)])
def test_agreement_within_one_db_either_way(model, passed):
    check = records.agreement("iip3_lg", figures_at(-1.2), figures_at(model, -39.0))
    assert check["difference"] == pytest.approx(model + 1.2)
    assert check["passed"] is passed
    assert check["transistors_dbm"] == pytest.approx(-33.0)
    assert check["model_dbm"] == pytest.approx(-39.0)


def test_missing_low_gain_iip3_fails(tmp_path, monkeypatch):
    monkeypatch.setattr(records, "ROOT", tmp_path)
    with pytest.raises(RecordError, match="iip3_lg/tt/post.log: file not found, so bench "
                                          "iip3_lg gave no IIP3"):
        records.transistors_iip3("iip3_lg")


@pytest.mark.parametrize("text", ["pout_dbm = -33.1\n", "iip3_dbm = \n", ""])
def test_garbled_low_gain_iip3_fails(tmp_path, monkeypatch, text):
    monkeypatch.setattr(records, "ROOT", tmp_path)
    path = tmp_path / records.IIP3_OUT / "spec/iip3_lg/tt/post.log"
    path.parent.mkdir(parents=True)
    path.write_text(text)
    with pytest.raises(RecordError, match="iip3_lg"):
        records.transistors_iip3("iip3_lg")


def test_verdicts_need_the_saved_output(tmp_path, monkeypatch):
    monkeypatch.setattr(records, "ROOT", tmp_path)
    with pytest.raises(RecordError, match="not found"):
        records.verdicts(records.MODEL_OUT)
    (tmp_path / f"{records.MODEL_OUT}.txt").parent.mkdir(parents=True)
    (tmp_path / f"{records.MODEL_OUT}.txt").write_text("model tt: s21_err_db=-0.1383\n")
    with pytest.raises(RecordError, match="no row"):
        records.verdicts(records.MODEL_OUT)
