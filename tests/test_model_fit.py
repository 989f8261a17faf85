import math
from pathlib import Path

import numpy as np
import pytest

from model import bench, blocks, fit
from model.spice import read_table
from rf.errors import MeasurementError
from rf.phasor import dft_phasor
from rf.sparams import point_index

F0 = 2.44e9
OMEGA = 2 * math.pi * F0


# input network and output impedance

def test_series_rc_known_answer():
    capacitance = 0.43e-12
    r, c = fit.series_rc(43 - 1j / (OMEGA * capacitance), OMEGA)
    assert r == pytest.approx(43, rel=1e-9)
    assert c == pytest.approx(capacitance, rel=1e-9)


@pytest.mark.parametrize("impedance", [43 + 150j, -5 - 150j, complex("nan")])
def test_series_rc_rejects_what_is_not_a_series_rc(impedance):
    with pytest.raises(MeasurementError):
        fit.series_rc(impedance, OMEGA)


def test_output_impedance_picks_capacitor_or_inductor_by_sign():
    r, c, l = fit.output_impedance(16 - 5j, OMEGA)
    assert (r, l) == (16, 0.0) and c == pytest.approx(1 / (OMEGA * 5))
    r, c, l = fit.output_impedance(16 + 5j, OMEGA)
    assert (r, c) == (16, 0.0) and l == pytest.approx(5 / OMEGA)


# transconductance lag

def test_lagged_gain_recovers_a_one_pole_lag():
    gm, tau = 0.039, 24e-12
    value = gm / (1 + 1j * OMEGA * tau)
    assert fit.lagged_gain(value, OMEGA) == pytest.approx((gm, tau), rel=1e-9)


def test_lagged_gain_keeps_a_lead_as_no_lag():
    gm, tau = fit.lagged_gain(0.03 + 0.01j, OMEGA)
    assert tau == 0 and gm == pytest.approx(abs(0.03 + 0.01j))


@pytest.mark.parametrize("value", [-0.03 + 0.001j, 0j])
def test_lagged_gain_rejects_an_inverted_or_zero_gain(value):
    with pytest.raises(MeasurementError):
        fit.lagged_gain(value, OMEGA)


# tank

def tank(frequency, g, c, l):
    omega = 2 * np.pi * frequency
    return g + 1j * omega * c + 1 / (1j * omega * l)


def test_parallel_tank_recovers_g_c_and_l():
    frequency = np.linspace(1e8, 1e10, 991)
    values = fit.parallel_tank(frequency, tank(frequency, 7.7e-3, 0.2e-12, 6.6e-9), F0)
    assert values == pytest.approx((7.7e-3, 0.2e-12, 6.6e-9), rel=1e-3)


def test_parallel_tank_needs_f0_on_the_grid():
    frequency = np.linspace(1e8, 1e10, 990)
    with pytest.raises(MeasurementError, match="not a point"):
        fit.parallel_tank(frequency, tank(frequency, 7.7e-3, 0.2e-12, 6.6e-9), F0)


def test_parallel_tank_rejects_a_negative_conductance():
    frequency = np.linspace(1e8, 1e10, 991)
    with pytest.raises(MeasurementError, match="conductance"):
        fit.parallel_tank(frequency, tank(frequency, -1e-3, 0.2e-12, 6.6e-9), F0)


# low-gain shunt

def test_switched_shunt_known_answer():
    off = 7.0e-3 + 1j * OMEGA * 0.16e-12
    on = off + 23.6e-3 + 1j * OMEGA * 0.68e-12
    g, c = fit.switched_shunt(off, on, OMEGA)
    assert g == pytest.approx(23.6e-3, rel=1e-9)
    assert c == pytest.approx(0.68e-12, rel=1e-9)


def test_switched_shunt_of_a_series_rc():
    resistance, capacitance = 33.0, 4.0e-12
    reactance = 1 / (OMEGA * capacitance)
    g, c = fit.switched_shunt(0j, 1 / (resistance - 1j * reactance), OMEGA)
    assert g == pytest.approx(resistance / (resistance**2 + reactance**2), rel=1e-9)
    assert c == pytest.approx(reactance / (resistance**2 + reactance**2) / OMEGA, rel=1e-9)


def test_switched_shunt_rejects_the_states_swapped():
    off = 7.0e-3 + 1j * OMEGA * 0.16e-12
    on = off + 23.6e-3 + 1j * OMEGA * 0.68e-12
    with pytest.raises(MeasurementError, match="no conductance"):
        fit.switched_shunt(on, off, OMEGA)


@pytest.mark.parametrize("off, on", [(7e-3, complex("nan")), (complex("inf"), 30e-3)])
def test_switched_shunt_rejects_a_garbled_admittance(off, on):
    with pytest.raises(MeasurementError, match="not finite"):
        fit.switched_shunt(off, on, OMEGA)


def core_sweep(frequency, y22):
    return {"y22": np.full(len(frequency), y22, complex)}


def test_fit_shunt_reads_the_point_at_f0():
    frequency = np.linspace(1e8, 1e10, 991)
    off = core_sweep(frequency, 7e-3 + 2e-3j)
    on = core_sweep(frequency, 7e-3 + 2e-3j)
    on["y22"][point_index(frequency, F0)] += 23.6e-3 + 1j * OMEGA * 0.68e-12
    values = bench.fit_shunt(frequency, off, frequency, on)
    assert values == pytest.approx({"g_lg": 23.6e-3, "c_lg": 0.68e-12}, rel=1e-9)


def test_fit_shunt_needs_the_same_sweep():
    frequency = np.linspace(1e8, 1e10, 991)
    with pytest.raises(MeasurementError, match="differ"):
        bench.fit_shunt(frequency, core_sweep(frequency, 7e-3), frequency[:-1],
                        core_sweep(frequency[:-1], 30e-3))


def test_fit_shunt_needs_f0_on_the_grid():
    frequency = np.linspace(1e8, 1e10, 990)
    with pytest.raises(MeasurementError, match="no grid point"):
        bench.fit_shunt(frequency, core_sweep(frequency, 7e-3), frequency,
                        core_sweep(frequency, 30e-3))


# third- and fifth-order terms

def fundamental_gain(amplitude, k3, k5=0.0, g=0.8):
    return g * (1 + 0.75 * k3 * amplitude**2 + 0.625 * k5 * amplitude**4)


def test_odd_terms_recover_k3_and_k5_with_their_signs():
    amplitude = np.linspace(0.02, 0.3, 6)
    k3, k5 = fit.odd_terms(amplitude, fundamental_gain(amplitude, -0.7 + 0.2j, k5=0.4))
    assert k3 == pytest.approx(-0.7 + 0.2j, rel=1e-6)
    assert k5 == pytest.approx(0.4, rel=1e-6)
    k3, _ = fit.odd_terms(amplitude, fundamental_gain(amplitude, 0.7))
    assert k3 == pytest.approx(0.7, rel=1e-6)


def test_odd_terms_recover_a_seventh_order_term():
    amplitude = np.linspace(0.02, 0.4, 9)
    gain = fundamental_gain(amplitude, -2.0 - 2.5j, k5=30.0) \
        + 0.8 * 35 / 64 * (-200 + 100j) * amplitude**6
    k3, k5, k7 = fit.odd_terms(amplitude, gain, highest=7)
    assert k3 == pytest.approx(-2.0 - 2.5j, rel=1e-6)
    assert k5 == pytest.approx(30.0, rel=1e-6)
    assert k7 == pytest.approx(-200 + 100j, rel=1e-6)


@pytest.mark.parametrize("levels, highest", [(4, 7), (3, 5), (6, 4), (6, 9)])
def test_odd_terms_reject_too_few_levels_or_an_even_order(levels, highest):
    amplitude = np.linspace(0.02, 0.3, levels)
    with pytest.raises(MeasurementError):
        fit.odd_terms(amplitude, fundamental_gain(amplitude, -0.7), highest=highest)


def test_odd_terms_need_rising_levels():
    amplitude = np.linspace(0.3, 0.02, 6)
    with pytest.raises(MeasurementError, match="rise"):
        fit.odd_terms(amplitude, fundamental_gain(amplitude, -0.7))


def test_odd_terms_reject_a_garbled_gain():
    amplitude = np.linspace(0.02, 0.3, 6)
    gain = fundamental_gain(amplitude, -0.7).astype(complex)
    gain[2] = np.nan
    with pytest.raises(MeasurementError):
        fit.odd_terms(amplitude, gain)



CORE = {"r_in": 48.5, "c_in": 0.44e-12, "tau_gm": 27e-12}


def core_tone(k3, k5=0.0, k7=0.0):
    """Gate and drain-current phasors of a core whose lagged gate sees the share of RFG."""
    gate = np.linspace(0.007, 0.45, 10) * np.exp(0.4j)
    lagged = np.abs(gate) * bench.gate_share(CORE)
    law = fundamental_gain(lagged, k3, k5, g=1.0) + 35 / 64 * k7 * lagged**6
    return {"gate": gate, "current": -0.035j * gate * law}


def test_core_terms_known_answer_on_the_lagged_gate():
    values = bench.core_terms(core_tone(-1.7 - 1.6j, k5=16.0, k7=-80.0), CORE)
    assert values["k3"] == pytest.approx(-1.7, rel=1e-6)
    assert values["k3_quadrature"] == pytest.approx(-1.6, rel=1e-6)
    assert values["k5"] == pytest.approx(16.0, rel=1e-6)
    assert values["k5_quadrature"] == pytest.approx(0.0, abs=1e-5)
    assert values["k7"] == pytest.approx(-80.0, rel=1e-6)


def test_core_terms_reject_a_silent_gate():
    tone = core_tone(-1.7)
    tone["gate"][3] = 0
    with pytest.raises(MeasurementError, match="no tone at RFG"):
        bench.core_terms(tone, CORE)


def test_core_terms_reject_a_garbled_current():
    tone = core_tone(-1.7)
    tone["current"] = tone["current"][:-1]
    with pytest.raises(MeasurementError):
        bench.core_terms(tone, CORE)


def follower_tone(k3, k5=0.0):
    """Drive, DRN and output phasors of a follower behind a tank of 125 ohm at -75 degrees."""
    drive = -1j * np.array([0.25e-3, 0.5e-3, 1e-3, 1.5e-3, 2.25e-3, 3e-3, 3.75e-3])
    drain = 125 * np.exp(-1.31j) * drive
    output = 0.62 * drain * fundamental_gain(np.abs(drain), k3, k5, g=1.0)
    return {"drive": drive, "drain": drain, "output": output}


def test_follower_terms_known_answer_over_the_drive():
    values = bench.follower_terms(follower_tone(-0.92 - 0.31j, k5=-1.7))
    assert values["k3"] == pytest.approx(-0.92, rel=1e-6)
    assert values["k3_quadrature"] == pytest.approx(-0.31, rel=1e-6)
    assert values["k5"] == pytest.approx(-1.7, rel=1e-6)
    assert "k7" not in values


def test_follower_terms_take_the_output_over_the_drive():
    tone = follower_tone(-0.92)
    # DRN bending with a linear output must come out as the follower's own compression
    tone["drain"] = tone["drain"] * fundamental_gain(np.abs(tone["drain"]), 0.5, g=1.0)
    tone["output"] = 0.62 * 125 * np.exp(-1.31j) * tone["drive"]
    assert bench.follower_terms(tone)["k3"] == pytest.approx(0.0, abs=1e-9)


def test_follower_terms_reject_a_missing_drive():
    tone = follower_tone(-0.92)
    tone["drive"][0] = 0
    with pytest.raises(MeasurementError, match="no drive"):
        bench.follower_terms(tone)


def test_follower_terms_reject_a_falling_drain():
    tone = follower_tone(-0.92)
    tone["drain"] = tone["drain"][::-1]
    with pytest.raises(MeasurementError, match="rise"):
        bench.follower_terms(tone)

# detector curve

def test_detector_curve_recovers_its_coefficients():
    peak = np.linspace(0.02, 0.16, 8)
    square = peak**2
    step = square * (0.35 + square * (0.9 + square * -20))
    assert fit.detector_curve(peak, step) == pytest.approx((0.35, 0.9, -20), rel=1e-6)


def test_detector_curve_rejects_a_negative_step():
    peak = np.linspace(0.02, 0.16, 8)
    step = 0.35 * peak**2
    step[0] = -step[0]
    with pytest.raises(MeasurementError):
        fit.detector_curve(peak, step)


# input-referred noise

def test_noise_source_solves_the_share_of_the_source():
    share, unit, without = 0.97, 1e-18, 3.4e-10
    en2 = 1.46e-19
    target = math.sqrt(without**2 + share * en2)
    with_unit = math.sqrt(without**2 + share * unit)
    assert fit.noise_source(target, without, with_unit, unit) == pytest.approx(en2, rel=1e-9)


def test_noise_source_fails_when_the_model_is_already_noisier():
    with pytest.raises(MeasurementError, match="noisier"):
        fit.noise_source(3e-10, 3.4e-10, 1e-9, 1e-18)


# fundamental by DFT

def sampled(periods, per_period=64, amplitude=0.1, phase=0.7):
    time = np.arange(periods * per_period) / (per_period * F0)
    return time, amplitude * np.cos(2 * np.pi * F0 * time + phase) + 0.05


def test_dft_phasor_gives_peak_and_phase():
    time, value = sampled(40)
    phasor = dft_phasor(time, value, F0, 10 / F0, 16)
    assert abs(phasor) == pytest.approx(0.1, rel=1e-9)
    assert np.angle(phasor) == pytest.approx(0.7, abs=1e-9)


def test_dft_phasor_rejects_a_grid_of_partial_periods():
    time = np.arange(40 * 50) / (50.5 * F0)
    value = np.cos(2 * np.pi * F0 * time)
    with pytest.raises(MeasurementError, match="samples a period"):
        dft_phasor(time, value, F0, 0, 16)


def test_dft_phasor_rejects_a_window_past_the_end():
    time, value = sampled(20)
    with pytest.raises(MeasurementError, match="past the end"):
        dft_phasor(time, value, F0, 10 / F0, 16)


# readers of the bench's own files

def test_read_table_reads_complex_columns(tmp_path):
    path = tmp_path / "y.dat"
    path.write_text(" frequency y11 y11\n 1.0e9 2.0e-3 -4.0e-3\n 2.0e9 1.0e-3 5.0e-3\n")
    frequency, columns = read_table(path, ["y11"], complex_values=True)
    assert list(frequency) == [1e9, 2e9]
    assert list(columns["y11"]) == [2e-3 - 4e-3j, 1e-3 + 5e-3j]


@pytest.mark.parametrize("text", [
    " frequency y12 y12\n 1.0e9 2.0e-3 -4.0e-3\n",
    " frequency y11 y11\n 1.0e9 2.0e-3\n",
    " frequency y11 y11\n 1.0e9 2.0e-3 -4,0e-3\n",
    " frequency y11 y11\n",
])
def test_read_table_rejects_garbled_files(tmp_path, text):
    path = tmp_path / "y.dat"
    path.write_text(text)
    with pytest.raises(MeasurementError):
        read_table(path, ["y11"], complex_values=True)


def test_read_table_rejects_a_missing_file(tmp_path):
    with pytest.raises(MeasurementError, match="not found"):
        read_table(tmp_path / "none.dat", ["y11"])


@pytest.mark.parametrize("text, value", [("30f", 30e-15), ("1meg", 1e6), ("2.5K", 2.5e3),
                                         ("1e-12", 1e-12)])
def test_spice_value(text, value):
    assert blocks.spice_value(text) == pytest.approx(value)


def test_spice_value_rejects_a_garbled_number():
    with pytest.raises(MeasurementError):
        blocks.spice_value("30 fF")


def test_wire_loads_need_every_net(tmp_path):
    (tmp_path / "spice").mkdir()
    (tmp_path / "spice/easel_front.spice").write_text(
        "cw_rfin RFIN VSS 30f\ncw_drn DRN VSS 25f\ncw_out RFOUT VSS 30f\n")
    with pytest.raises(MeasurementError, match="DET"):
        blocks.wire_loads(tmp_path)


def context(tmp_path):
    return blocks.Context(root=tmp_path, folder=tmp_path / "run", header=Path("/h.spice"),
                          netlist=Path("/cells.spice"), vdd=1.8)


def test_bench_deck_swaps_the_cells_for_the_model(tmp_path):
    (tmp_path / "bench").mkdir()
    (tmp_path / "bench/x.spice").write_text(
        "* title\n.include ../spice/lna_core.spice\n.include ../spice/easel_front.spice\n"
        ".include board.spice\nr1 a 0 50\n")
    transistors = blocks.bench_deck(context(tmp_path), "x", model=False)
    model = blocks.bench_deck(context(tmp_path), "x", model=True)
    assert "lna_core.spice" not in transistors and "/cells.spice" in transistors
    assert str(tmp_path / "spice/easel_front.spice") in transistors
    assert "/cells.spice" not in model and "easel_front_model.spice" in model
    assert "model_cards.spice" in model and model.splitlines()[0] == "* title"


def test_bench_deck_rejects_an_unknown_include(tmp_path):
    (tmp_path / "bench").mkdir()
    (tmp_path / "bench/x.spice").write_text("* title\n.include other.spice\n")
    with pytest.raises(MeasurementError, match="unexpected include"):
        blocks.bench_deck(context(tmp_path), "x", model=False)
