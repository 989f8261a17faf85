"""Model bench: block runs at this corner, the parameter fit, and the model against the
transistors on S21, S11 and NF in both gains. Run by signoff as the command of bench `model`."""

import math
import os
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

from model import blocks, fit
from model.spice import SimulationError, run_deck
from rf import sparams
from rf.errors import MeasurementError
from rf.noise import nf_at, noise_figure_db, read_inoise
from rf.sparams import F0, point_index
from rf.touchstone import read_s2p

OSDI = Path("build/model/easel_front.osdi")
OMEGA = 2 * math.pi * F0
NOISE_UNIT = 1e-18
REFERENCE = 100e-6
REFERENCE_RESISTANCE = 1e6


def environment():
    names = ["SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_VDD", "SIGNOFF_CORNER"]
    if missing := [name for name in names if not os.environ.get(name)]:
        raise MeasurementError(f"{', '.join(missing)} not set; run this through signoff")
    root = Path.cwd()
    osdi = root / OSDI
    if not osdi.is_file():
        raise MeasurementError(f"{OSDI} is missing (make model)")
    context = blocks.Context(root=root, folder=Path(os.environ["SIGNOFF_DIR"]),
                             header=Path(os.environ["SIGNOFF_HEADER"]),
                             netlist=Path(os.environ["SIGNOFF_NETLIST"]),
                             vdd=float(os.environ["SIGNOFF_VDD"]))
    return context, osdi


# parameter fit

def fit_core(frequency, core):
    index = point_index(frequency, F0)
    y11, y12, y21, y22 = (core[name][index] for name in ("y11", "y12", "y21", "y22"))
    c_fb = -y12.imag / OMEGA
    if c_fb < 0:
        raise MeasurementError(f"core reverse admittance is not capacitive ({y12:.4g} S)")
    r_in, c_in = fit.series_rc(1 / (y11 + y12), OMEGA)
    to_gate = 1 / (1 + 1j * OMEGA * r_in * c_in)
    gm, tau = fit.lagged_gain((y21 - y12) / to_gate, OMEGA)
    output = y22 + y12
    if output.imag < 0:
        raise MeasurementError(f"core output admittance is not capacitive ({output:.4g} S)")
    g_tank, c_tank, l_tank = fit.parallel_tank(frequency, core["tank"], F0)
    return {"r_in": r_in, "c_in": c_in, "gm": gm, "tau_gm": tau, "c_fb": c_fb,
            "g_out": output.real, "c_out": output.imag / OMEGA,
            "g_tank": g_tank, "c_tank": c_tank, "l_tank": l_tank}


def fit_shunt(frequency, core, lg_frequency, core_lg):
    """The low-gain shunt: what LG high adds to DRN's admittance at 2.44 GHz."""
    if not np.array_equal(frequency, lg_frequency):
        raise MeasurementError("the core's sweeps with LG low and high differ")
    index = point_index(frequency, F0)
    g_lg, c_lg = fit.switched_shunt(core["y22"][index], core_lg["y22"][index], OMEGA)
    return {"g_lg": g_lg, "c_lg": c_lg}


def gate_share(core):
    """Peak on the model's lagged gate node for one volt of peak at RFG."""
    return 1 / (abs(1 + 1j * OMEGA * core["r_in"] * core["c_in"])
                * math.hypot(1, OMEGA * core["tau_gm"]))


def terms(*values):
    """Card parameters of k3, k5 and on, each complex, as the real and quadrature parts."""
    cards = {}
    for order, value in zip(range(3, 2 * len(values) + 3, 2), values):
        cards.update({f"k{order}": value.real, f"k{order}_quadrature": value.imag})
    return cards


def phasors(tone, names, what):
    values = [np.asarray(tone[name], complex) for name in names]
    if any(value.shape != values[0].shape for value in values):
        raise MeasurementError(f"{what}: {', '.join(names)} have different lengths")
    return values


def core_terms(tone, core):
    """The core's odd terms, from its current into the held DRN against the lagged gate's peak."""
    gate, current = phasors(tone, ["gate", "current"], "the core's one-tone run")
    if np.any(np.abs(gate) == 0):
        raise MeasurementError("the core's one-tone run has no tone at RFG")
    # M1's current flattens and then falls again over the core's run, and a fifth-order fit
    # over all of it halves k3, so the core takes a seventh-order term as well.
    return terms(*fit.odd_terms(np.abs(gate) * gate_share(core), current / gate, highest=7))


def follower_terms(tone):
    """The follower's odd terms, from its output over the drive into DRN against DRN's peak.

    The output is taken over the drive and not over DRN, because the model's follower has a
    linear gate and the bending of DRN by its gate current has to go into its transfer.
    """
    drive, drain, output = phasors(tone, ["drive", "drain", "output"],
                                   "the follower's one-tone run")
    if np.any(np.abs(drive) == 0):
        raise MeasurementError("the follower's one-tone run has no drive at DRN")
    return terms(*fit.odd_terms(np.abs(drain), output / drive))


def fit_follower(frequency, follower, load):
    index = point_index(frequency, F0)
    y11, y12, y21, y22 = (follower[name][index] for name in ("y11", "y12", "y21", "y22"))
    r_out, c_out, l_out = fit.output_impedance(1 / y22, OMEGA)
    loaded = y11 - y12 * y21 / (y22 + load)
    return {"gain": abs(y21 / y22), "r_out": r_out, "c_out": c_out or 1.0, "l_out": l_out,
            "g_in": loaded.real, "c_in": loaded.imag / OMEGA}


def fit_switch(switch):
    r_shunt, c_c = fit.series_rc(1 / switch["normal_rfg"], OMEGA)
    series = -switch["test_transfer"]
    r_series, _ = fit.series_rc(1 / series, OMEGA)
    tap = switch["test_tone"] + switch["test_transfer"]
    values = {"c_c": c_c, "g_series": 1 / r_series, "g_shunt": 1 / r_shunt,
              "c_tone": tap.imag / OMEGA,
              "c_out_normal": switch["normal_rfout"].imag / OMEGA,
              "c_out_test": switch["test_rfout"].imag / OMEGA}
    for name in ("c_tone", "c_out_normal", "c_out_test"):
        if values[name] < 0:
            raise MeasurementError(f"switch {name} is negative ({values[name]:.4g} F)")
    return values


def fit_detector(steps):
    shares = {}
    for side in ("tap", "out"):
        ratio = steps[side]["det"] / steps[side]["drive"]
        shares[side] = float(np.median(ratio))
        if np.ptp(ratio) > 0.05 * shares[side]:
            raise MeasurementError(f"DET over its drive on the {side} side spreads "
                                   f"{ratio.min():.4f} to {ratio.max():.4f}")
    peak = np.concatenate([steps["tap"]["det"], steps["out"]["det"]])
    step = np.concatenate([steps["tap"]["steps"], steps["out"]["steps"]])
    order = np.argsort(peak)
    step1, step2, step3 = fit.detector_curve(peak[order], step[order])
    curve = peak[order]**2 * (step1 + peak[order]**2 * (step2 + peak[order]**2 * step3))
    error_db = float(np.max(np.abs(10 * np.log10(curve / step[order]))))
    return {"h_tap": shares["tap"], "h_out": shares["out"], "step1": step1, "step2": step2,
            "step3": step3}, error_db


def cards(corner, core, follower, switch, detector, extra):
    def card(name, kind, values):
        text = " ".join(f"{key}={value:.8g}" for key, value in values.items())
        return f".model {name} {kind} {text}"

    return "\n".join([
        f"* Generated by the model bench (model/bench.py) from the block runs at {corner}.",
        card("ef_core", "easel_front_core", core),
        card("ef_follower", "easel_front_follower", follower),
        card("ef_switch", "easel_front_switch", switch),
        card("ef_detector", "easel_front_detector", detector),
        ".param " + " ".join(f"{key}={value:.8g}" for key, value in extra.items()),
    ]) + "\n"


# model and transistor runs

def model_core_inoise(context, osdi, core_cards, folder):
    deck = f"""* model core between its coils, input-referred noise
.include {context.header}
.include {context.root / "spice/coil.spice"}
.include {context.root / "bench/board.spice"}
{core_cards}
vdd vdd 0 {{vdd}}
vsrc src 0 dc 0 ac 1
rsource src p1 50 noisy=0
xin p1 rfg board_input
ncore rfg drn 0 vdd 0 ef_core
cfollow drn 0 0.2p
.control
noise v(drn) vsrc lin 1 {F0:.6e} {F0:.6e}
setplot noise1
set wr_vecnames
wrdata noise.dat inoise_spectrum
.endc
.end
"""
    run_deck(folder, "core_noise", deck, osdi=osdi)
    frequency, inoise = read_inoise(folder / "noise.dat")
    return float(inoise[point_index(frequency, F0)])


def whole(context, osdi, model, low_gain=False):
    sp, noise = ("sp_lg", "noise_lg") if low_gain else ("sp", "noise")
    folder = context.folder / (("model" if model else "transistors") + ("_lg" if low_gain else ""))
    run_deck(folder, sp, blocks.bench_deck(context, sp, model), osdi=osdi if model else None)
    run_deck(folder, noise, blocks.bench_deck(context, noise, model),
             osdi=osdi if model else None)
    network = read_s2p(folder / "sp.s2p")
    s11_db, _ = sparams.worst_s11_db(network)
    return sparams.s21_db(network), s11_db, nf_at(folder / "noise.dat")


def measure():
    context, osdi = environment()
    corner = os.environ["SIGNOFF_CORNER"]
    loads = blocks.wire_loads(context.root)

    # block runs on the transistors
    op = blocks.core_op(context)
    frequency, core_y = blocks.core_y(context, op)
    lg_frequency, core_lg = blocks.core_y(context, op, low_gain=True)
    follower_frequency, follower_y, i_follower = blocks.follower_y(context, op)
    # The two long transients run beside the short runs, which halves the bench's time.
    with ThreadPoolExecutor(max_workers=2) as pool:
        tone_run = pool.submit(blocks.core_one_tone, context, op)
        steps_run = pool.submit(blocks.detector_steps, context, op, loads)
        switch_y = blocks.switch_y(context, op, loads)
        core_inoise = blocks.core_noise(context)
        core_tone, steps = tone_run.result(), steps_run.result()

    # linear parts
    switch = fit_switch(switch_y)
    load = 1 / 50 + 1j * OMEGA * (loads["RFOUT"] + switch["c_out_normal"])
    core = fit_core(frequency, core_y)
    core.update(fit_shunt(frequency, core_y, lg_frequency, core_lg))
    follower = fit_follower(follower_frequency, follower_y, load)
    detector, detector_error_db = fit_detector(steps)

    # odd-order terms, each block on its own
    follower_tone = blocks.follower_one_tone(context, op, core, loads)
    core.update(core_terms(core_tone, core))
    follower.update(follower_terms(follower_tone))

    # input-referred noise
    reference = REFERENCE + (context.vdd - op["v_iref"]) / REFERENCE_RESISTANCE
    extra = {"cw_rfin": loads["RFIN"], "cw_drn": loads["DRN"], "cw_out": loads["RFOUT"],
             "i_supply": op["i_core"] - reference + i_follower,
             "r_iref": op["v_iref"] / reference}
    noise = {}
    for name, density in (("without", 0.0), ("with", NOISE_UNIT)):
        text = cards(corner, {**core, "en2": density}, follower, switch, detector, extra)
        noise[name] = model_core_inoise(context, osdi, text, context.folder / f"fit/{name}")
    core["en2"] = fit.noise_source(core_inoise, noise["without"], noise["with"], NOISE_UNIT)
    (context.folder / "model_cards.spice").write_text(
        cards(corner, core, follower, switch, detector, extra))

    # the model and the transistors, whole
    s21, s11, nf = whole(context, osdi, model=False)
    model_s21, model_s11, model_nf = whole(context, osdi, model=True)
    s21_lg, s11_lg, nf_lg = whole(context, osdi, model=False, low_gain=True)
    model_s21_lg, model_s11_lg, model_nf_lg = whole(context, osdi, model=True, low_gain=True)

    return [
        ("s21_err_db", model_s21 - s21),
        ("model_s21_db", model_s21),
        ("s21_db", s21),
        ("model_s11_db", model_s11),
        ("s11_db", s11),
        ("model_nf_db", model_nf),
        ("nf_db", nf),
        ("s21_lg_err_db", model_s21_lg - s21_lg),
        ("model_s21_lg_db", model_s21_lg),
        ("s21_lg_db", s21_lg),
        ("model_s11_lg_db", model_s11_lg),
        ("s11_lg_db", s11_lg),
        ("model_nf_lg_db", model_nf_lg),
        ("nf_lg_db", nf_lg),
        ("core_nf_db", noise_figure_db(core_inoise)),
        ("gm_ms", core["gm"] * 1e3),
        ("g_lg_ms", core["g_lg"] * 1e3),
        ("c_lg_ff", core["c_lg"] * 1e15),
        ("core_k3", core["k3"]),
        ("core_k3_quadrature", core["k3_quadrature"]),
        ("follower_k3", follower["k3"]),
        ("follower_k3_quadrature", follower["k3_quadrature"]),
        ("core_k5", core["k5"]),
        ("core_k5_quadrature", core["k5_quadrature"]),
        ("core_k7", core["k7"]),
        ("core_k7_quadrature", core["k7_quadrature"]),
        ("follower_k5", follower["k5"]),
        ("follower_k5_quadrature", follower["k5_quadrature"]),
        ("detector_fit_err_db", detector_error_db),
    ]


def main():
    try:
        figures = measure()
        for name, value in figures:
            if not math.isfinite(value):
                raise MeasurementError(f"{name} is not finite ({value})")
    except (MeasurementError, SimulationError) as error:
        print(f"model bench: error: {error}", file=sys.stderr)
        return 2
    for name, value in figures:
        print(f"{name} = {value:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
