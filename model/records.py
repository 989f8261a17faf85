"""doc/records.md and doc/records_*.png are generated here (make records)."""

import argparse
import math
import os
import re
import shlex
import shutil
import sys
import time
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from model import blocks, fit
from model.spice import SimulationError, printed, read_table, run_deck
from rf import iip3 as iip3_post
from rf import testmode
from rf.detector import MIN_STEP
from rf.errors import MeasurementError
from rf.phasor import dft_phasor
from rf.sparams import F0, point_index, s21_db
from rf.textio import parse_number
from rf.touchstone import read_s2p
from sweeps.figures import DPI, SIZE, figure, save
from sweeps.markdown import table
from sweeps.project import (CONFIG, ROOT, SweepError, describe_netlists, load, source_state,
                            state_words)
from sweeps.signoff_sim import call_signoff, read_post_figures

CORNERS = ["tt", "ss_hot", "ss_cold", "ff_cold"]
CALIBRATION_CORNER = "tt"
CORES = 2
MODEL_OUT = Path("build/records/model")
IIP3_OUT = Path("build/records/iip3")
RUNS = Path("build/records/runs")
OSDI = Path("build/model/easel_front.osdi")
RECORD = Path("doc/records.md")
INPUTS = ["bench", "spice", "rf", "model", "tester", "signoff/*.toml", "layout"]

MODEL_COMMAND = ["signoff", "sim", CONFIG, "model", "--corner", ",".join(CORNERS), "-j", str(CORES),
                 "--out", str(MODEL_OUT)]
# the transistors' two-tone bench of each gain
GAINS = ["high", "low"]
IIP3_BENCHES = {"high": "iip3", "low": "iip3_lg"}
SUFFIX = {"high": "", "low": "_lg"}
IIP3_COMMAND = ["signoff", "sim", CONFIG, *IIP3_BENCHES.values(), "--corner", CALIBRATION_CORNER,
                "--samples", "0", "--out", str(IIP3_OUT)]

IIP3_AGREEMENT_DB = 1.0
SOURCE_RESISTANCE = 50.0

# the one-tone fits' top level in each gain, and the tap tone's top level in the detector fit
# In high gain DRN swings 0.37 V at 0.06 V EMF, near the top of the follower's run, so the
# high gain's range ends there and the core's longer run only counts in low gain.
FIT_EMF = {"high": 0.06, "low": max(blocks.TONE_LEVELS)}
TAP_FIT_EMF = max(blocks.TAP_LEVELS)

# one-tone staircase, available power
REFERENCE_DBM = -50.0
ONE_TONE_DBM = {"high": [-40.0, -35.0, -30.0, -27.0, -25.0, -23.0, -22.0, -21.0],
                "low": [-40.0, -35.0, -30.0, -25.0, -20.0, -17.0, -15.0, -13.0, -12.0, -11.0,
                        -10.0, -9.0, -8.0, -7.0]}
BEYOND_DBM = {"high": [-19.5, -18.5, -17.5], "low": [-6.0, -5.0]}
# At 64 points a period the trapezoidal steps alone move the gain by about 0.02 dB.
POINTS_PER_PERIOD = 128
SMALL_SIGNAL_TOLERANCE_DB = 0.05

# two tones, available power of each
TWO_TONE_DBM = {"high": [-45.0, -40.0, -36.0, -33.0, -30.0, -28.0],
                "low": [-45.0, -39.0, -33.0, -30.0, -24.0, -18.0]}
TWO_TONE_BEYOND_DBM = {"high": [-24.0, -22.0], "low": [-11.0]}

# test-mode tone levels, peak EMF
TONE_EMF = [0.2, 0.25, 0.3, 0.35, 0.4, 0.45]

COLOURS = dict(zip(CORNERS, ["tab:blue", "tab:red", "tab:purple", "tab:green"]))
LINEARITY_PLOTS = {gain: [f"records_{name}{SUFFIX[gain]}.png" for name in ("compression", "iip3")]
                   for gain in GAINS}

# low-gain decks from the high gain's
LG_PIN = r"^xlgpin lg pin_low[ \t]*$"
OPTIONS_LINE = r"^\.options reltol=1e-4( klu)?[ \t]*$"
# IM3 sits about 11 dB lower in low gain, where reltol=1e-4 reads the model's intercept up to
# 0.5 dB low at -45 dBm a tone. These are within 0.03 dB of the iip3_lg bench's tolerances.
LOW_GAIN_OPTIONS = ".options reltol=1e-6 vntol=1e-9 klu"

HEADER_PARAMETER = r"^\.param {name}=(\S+)[ \t]*$"
TONE_LINE = r"^\.param test_mode=1 tone_emf=(\S+)[ \t]*$"
TWO_TONE_LINE = r"^(vtone[12] \S+ \S+ dc 0 sin\(0 )(\S+)( \S+\))[ \t]*$"
CONTROL = r"^\.control\s*$.*?^\.endc\s*$"
COUPLER_CARD = r"^(\.model ef_switch easel_front_switch .*\bc_c=)(\S+)"
COUPLER_INSTANCE = r"^xcouple\s+\S+\s+\S+\s+sky130_fd_pr__cap_mim_m3_1\s+w=(\S+)\s+l=(\S+)[ \t]*$"
MIM_PARAMETER = re.compile(r"^\.param sw_cap_mim_(ca|dw) = \{(\S+?)\+corner_factor\*(\S+?)\}",
                           re.M)
KIT_PARAMETERS = "sky130A/libs.tech/combined/continuous/parameters_cap_{corner}.spice"
CAP_CORNERS = ["low", "nom", "high"]


class RecordError(Exception):
    """A run, file or figure that the record cannot do without; the record must fail."""


def relative(path):
    try:
        return str(Path(path).relative_to(ROOT))
    except ValueError:
        return str(path)


# power and levels

def available_dbm(emf, resistance=SOURCE_RESISTANCE):
    """Available power of a source of this peak EMF."""
    if not (math.isfinite(emf) and emf > 0):
        raise RecordError(f"source EMF must be positive, got {emf}")
    return 10 * math.log10(emf**2 / (8 * resistance) / 1e-3)


def source_emf(dbm, resistance=SOURCE_RESISTANCE):
    if not math.isfinite(dbm):
        raise RecordError(f"source power is not finite ({dbm})")
    return math.sqrt(8 * resistance * 1e-3 * 10 ** (dbm / 10))


# reductions

def window_gains(time_points, output, emfs, window, settle, periods):
    """Transducer gain (dB) in each window of a one-tone staircase, 50 ohm at both ports."""
    gains = []
    for index, emf in enumerate(emfs):
        if not emf > 0:
            raise RecordError(f"window {index} has a source EMF of {emf}")
        phasor = dft_phasor(time_points, output, F0, index * window + settle, periods)
        if abs(phasor) == 0:
            raise RecordError(f"window {index} has no output at {F0:.4g} Hz")
        gains.append(20 * math.log10(2 * abs(phasor) / emf))
    return np.array(gains)


def compression_point(power_dbm, gain_db, small_signal_db, drop_db=1.0):
    """Input power at which the gain has fallen drop_db under small_signal_db, interpolated
    between sweep points, or None when the sweep ends first."""
    power = np.asarray(power_dbm, float)
    gain = np.asarray(gain_db, float)
    if power.shape != gain.shape or power.ndim != 1 or len(power) < 2:
        raise RecordError("need two or more input powers with a gain each")
    if not (np.all(np.isfinite(power)) and np.all(np.isfinite(gain))
            and math.isfinite(small_signal_db)):
        raise RecordError("input powers and gains must be finite")
    if np.any(np.diff(power) <= 0):
        raise RecordError("input powers must rise")
    if not drop_db > 0:
        raise RecordError(f"compression must be positive, got {drop_db}")

    fall = small_signal_db - gain
    if fall[0] >= drop_db:
        raise RecordError(f"the gain is already {fall[0]:.3f} dB down at {power[0]:g} dBm")
    beyond = np.nonzero(fall >= drop_db)[0]
    if not len(beyond):
        return None
    index = beyond[0]
    share = (drop_db - fall[index - 1]) / (fall[index] - fall[index - 1])
    return float(power[index - 1] + share * (power[index] - power[index - 1]))


def largest_error(errors):
    """The (name, value) of the error farthest from zero."""
    if not errors:
        raise RecordError("no errors to compare")
    for name, value in errors.items():
        if not math.isfinite(value):
            raise RecordError(f"error of {name} is not finite ({value})")
    return max(errors.items(), key=lambda item: abs(item[1]))


# the kit's MIM spread

def mim_parameters(text, corner_factor, where):
    """Capacitance per area (F/um2) and edge bias (m) of cap_mim_m3_1 in a kit parameter file."""
    found = {}
    for name, base, step in MIM_PARAMETER.findall(text):
        if name in found:
            raise RecordError(f"{where}: sw_cap_mim_{name} given twice")
        found[name] = parse_number(base, where) + corner_factor * parse_number(step, where)
    missing = [f"sw_cap_mim_{name}" for name in ("ca", "dw") if name not in found]
    if missing:
        raise RecordError(f"{where}: no {' or '.join(missing)}")
    return found["ca"], found["dw"]


def mim_capacitance(area_capacitance, edge_bias, width, length):
    """Capacitance of a w x l (um) cap_mim_m3_1 as the kit's subcircuit computes it."""
    capacitance = area_capacitance * (width + edge_bias * 1e6) * (length + edge_bias * 1e6)
    if not (math.isfinite(capacitance) and capacitance > 0):
        raise RecordError(f"MIM capacitance is not positive ({capacitance})")
    return capacitance


# decks

def replace_line(text, pattern, replacement, where, flags=re.M):
    """text with the one match of pattern replaced; none or several must fail."""
    result, count = re.subn(pattern, replacement, text, flags=flags)
    if count != 1:
        raise RecordError(f"{where}: {count} matches of {pattern!r}, expected one")
    return result


def single_match(text, pattern, where):
    found = re.findall(pattern, text, re.M)
    if len(found) != 1:
        raise RecordError(f"{where}: {len(found)} matches of {pattern!r}, expected one")
    return found[0]


def retitle(text, title):
    return f"* {title}\n" + text.split("\n", 1)[1]


@dataclass(frozen=True)
class Corner:
    name: str
    folder: Path
    vdd: float
    corner_factor: float
    model_s21_db: dict
    figures: dict

    def context(self, cards=None):
        """The model bench's context for this corner, with the cards of folder cards if given."""
        return blocks.Context(root=ROOT, folder=cards or self.folder,
                              header=self.folder / "header.spice",
                              netlist=self.folder / "cells.spice", vdd=self.vdd)


def read_corner(name):
    folder = ROOT / MODEL_OUT / "spec" / "model" / name
    for file in ("header.spice", "model_cards.spice", "model/sp.s2p", "model_lg/sp.s2p",
                 "command.log"):
        if not (folder / file).is_file():
            raise RecordError(f"{relative(folder / file)}: not found")
    header = (folder / "header.spice").read_text()
    where = relative(folder / "header.spice")
    vdd = parse_number(single_match(header, HEADER_PARAMETER.format(name="vdd"), where), where)
    factor = parse_number(single_match(header, HEADER_PARAMETER.format(name="corner_factor"),
                                       where), where)
    try:
        figures = read_post_figures(folder / "command.log")
        model_s21 = {gain: s21_db(read_s2p(folder / f"model{SUFFIX[gain]}/sp.s2p"))
                     for gain in GAINS}
    except (SweepError, MeasurementError) as error:
        raise RecordError(str(error)) from None
    for figure in ("s21_err_db", "s21_lg_err_db"):
        if figure not in figures:
            raise RecordError(f"{relative(folder / 'command.log')}: no {figure}")
    return Corner(name, folder, vdd, factor, model_s21, figures)


@dataclass(frozen=True)
class Deck:
    folder: Path
    name: str
    text: str


def run_decks(decks):
    osdi = ROOT / OSDI
    if not osdi.is_file():
        raise RecordError(f"{OSDI}: not found (make model)")
    with ThreadPoolExecutor(CORES) as pool:
        list(pool.map(lambda deck: run_deck(deck.folder, deck.name, deck.text, osdi=osdi), decks))


def iip3_settings(name="iip3"):
    """A two-tone bench's post arguments, from the sign-off configuration."""
    benches = [bench for bench in load(CONFIG).get("bench", []) if bench.get("name") == name]
    if len(benches) != 1 or "post" not in benches[0]:
        raise RecordError(f"{CONFIG}: expected one {name} bench with a post script")
    words = shlex.split(benches[0]["post"])
    if words[:3] != ["python3", "-m", "rf.iip3"]:
        raise RecordError(f"{CONFIG}: the {name} post is not rf.iip3 ({benches[0]['post']})")
    try:
        return iip3_post.build_parser().parse_args(words[3:])
    except SystemExit:
        raise RecordError(f"{CONFIG}: cannot read the {name} post's arguments") from None


def read_level(figures, where):
    """The tone level (dBm) at which rf.iip3 took its IIP3, from the figures it gives with it."""
    missing = [name for name in ("iip3_dbm", "pout_dbm", "im3_dbm") if name not in figures]
    if missing:
        raise RecordError(f"{where}: no {' or '.join(missing)}")
    return figures["iip3_dbm"] - (figures["pout_dbm"] - figures["im3_dbm"]) / 2


def read_iip3(folder, settings, pin_dbm):
    args = iip3_post.build_parser().parse_args([
        str(folder / "twotone.dat"), "--f1", repr(settings.f1), "--f2", repr(settings.f2),
        "--pin-dbm", repr(pin_dbm), "--rload", repr(settings.rload)])
    return dict(iip3_post.measure(args))["iip3_dbm"]


def bench_iip3(folder, settings):
    """The figures of a run in folder, reduced as the bench's own post reduces it."""
    args = argparse.Namespace(**vars(settings))
    args.waveform = str(folder / settings.waveform)
    if settings.lower is not None:
        args.lower = str(folder / settings.lower)
    return dict(iip3_post.measure(args))


def two_tone_deck(context, settings, tone_dbm):
    text = blocks.bench_deck(context, "iip3", model=True)
    found = re.findall(TWO_TONE_LINE, text, re.M)
    if len(found) != 2:
        raise RecordError(f"bench/iip3.spice: {len(found)} tone sources, expected two")
    bench_dbm = available_dbm(blocks.spice_value(found[0][1]))
    if abs(bench_dbm - settings.pin_dbm) > 0.01:
        raise RecordError(f"bench/iip3.spice: tones of {bench_dbm:.2f} dBm, its post says "
                          f"{settings.pin_dbm:g} dBm")
    emf = source_emf(tone_dbm)
    text = re.sub(TWO_TONE_LINE, lambda match: f"{match.group(1)}{emf:.6e}{match.group(3)}",
                  text, flags=re.M)
    return retitle(text, f"easel-front model, two tones of {tone_dbm:g} dBm each")


def one_tone_deck(context, emfs):
    """bench/iip3.spice with one tone at F0 in a staircase of levels, written by wrdata."""
    window = blocks.ONE_TONE_SETTLE + blocks.ONE_TONE_PERIODS / F0
    step = 1 / (F0 * POINTS_PER_PERIOD)
    points = ["0 0"]
    for index, emf in enumerate(emfs):
        points.append(f"{index * window + 0.1e-9:.6e} {emf:.6e}")
        points.append(f"{(index + 1) * window:.6e} {emf:.6e}")
    text = blocks.bench_deck(context, "iip3", model=True)
    where = "bench/iip3.spice"
    text = replace_line(text, r"^vtone1 src mid .*?$",
                        f"venv env 0 pwl({' '.join(points)})\n"
                        f"btone src 0 v = v(env) * sin(6.283185307e0 * {F0:.6e} * time)", where)
    text = replace_line(text, r"^vtone2 mid 0 .*?$\n", "", where)
    text = replace_line(text, CONTROL, f""".control
tran {step:.6e} {window * len(emfs):.6e} 0 {step:.6e}
linearize v(rfout)
let out = v(rfout)
set wr_vecnames
set wr_singlescale
wrdata tone.dat out
.endc""", where, flags=re.M | re.S)
    return retitle(text, "easel-front model, one tone at 2.44 GHz, stepped levels"), window


def low_gain_deck(text, where):
    """A model deck of the high gain with LG driven high and the low gain's tolerances."""
    text = replace_line(text, LG_PIN, "xlgpin lg vdd pin_high", where)
    return replace_line(text, OPTIONS_LINE, LOW_GAIN_OPTIONS, where)


def linearity_decks(corner, gain, settings, one_tone_emf, two_tone_dbm):
    """The one-tone staircase and the two-tone decks of a corner in one gain, with the
    staircase's window."""
    def in_gain(text):
        return low_gain_deck(text, "bench/iip3.spice") if gain == "low" else text

    context = corner.context()
    folder = ROOT / RUNS / corner.name
    text, window = one_tone_deck(context, one_tone_emf)
    decks = [Deck(folder / f"one_tone{SUFFIX[gain]}", "one_tone", in_gain(text))]
    decks += [Deck(folder / f"two_tone{SUFFIX[gain]}_{dbm:g}", "iip3",
                   in_gain(two_tone_deck(context, settings, dbm))) for dbm in two_tone_dbm]
    return decks, window


def testmode_deck(context, tone_emf):
    text = blocks.bench_deck(context, "testmode", model=True)
    text = replace_line(text, TONE_LINE, f".param test_mode=1 tone_emf={tone_emf:g}",
                        "bench/testmode.spice")
    return retitle(text, f"easel-front model, production test with a {tone_emf:g} V tone")


def bench_tone_emf(root=ROOT):
    text = (root / "bench/testmode.spice").read_text()
    return parse_number(single_match(text, TONE_LINE, "bench/testmode.spice"),
                        "bench/testmode.spice")


def coupler_cards(corner, capacitance, fitted, folder):
    """The corner's cards with c_c scaled to capacitance, written into folder."""
    path = corner.folder / "model_cards.spice"
    text = path.read_text()
    value = parse_number(single_match(text, COUPLER_CARD, relative(path))[1], relative(path))
    if abs(value - fitted) > 1e-6 * fitted:
        raise RecordError(f"{relative(path)}: c_c is {value:g}, not {fitted:g}")
    text = replace_line(text, COUPLER_CARD, rf"\g<1>{capacitance:.8g}", relative(path))
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "model_cards.spice").write_text(text)
    return folder


# test-mode readings

def reduce_testmode(folder, calibration=None):
    """rf.testmode's figures for a run folder, or k_db alone without a calibration."""
    words = [str(folder / "readings.txt"), str(folder / "testmode.s2p")]
    words += ["--calibration", str(calibration)] if calibration else ["--calibrate"]
    return dict(testmode.measure(testmode.build_parser().parse_args(words)))


def equivalent_source_dbm(folder):
    """The available source power at RFIN that gives the run's RFOUT peak in normal mode."""
    log = (folder / "testmode.log").read_text()
    peak = printed(log, "rfout_peak_v")
    network = read_s2p(folder / "testmode.s2p")
    gain = abs(network.s[point_index(network.f, F0), 1, 0])
    return available_dbm(2 * peak / gain)


# signoff runs

def run_signoff(command, out):
    """Run one signoff sim call into a fresh out folder and keep what it printed beside it."""
    shutil.rmtree(ROOT / out, ignore_errors=True)
    started = time.monotonic()
    result, said = call_signoff(command)
    print(f"records: {' '.join(command)} ({time.monotonic() - started:.0f} s)\n{said}")
    (ROOT / f"{out}.txt").write_text(result.stdout)


def verdicts(out):
    path = ROOT / f"{out}.txt"
    if not path.is_file():
        raise RecordError(f"{relative(path)}: not found (run without --reuse)")
    rows = [line.removeprefix("row ") for line in path.read_text().splitlines()
            if line.startswith("row ")]
    if not rows:
        raise RecordError(f"{relative(path)}: no row verdict")
    return rows


def netlist_words(out):
    folder = ROOT / out / "netlists"
    cells = sorted(path.name.split(".")[0] for path in folder.glob("*.spice")
                   if not path.name.endswith(".schematic.spice"))
    if not cells and not list(folder.glob("*.spice")):
        raise RecordError(f"{relative(folder)}: no netlist of any cell")
    return describe_netlists(load(CONFIG), cells)


def spec_limits(name):
    rows = [row for row in load(CONFIG).get("spec", []) if row.get("name") == name]
    if len(rows) != 1 or "min" not in rows[0] or "max" not in rows[0]:
        raise RecordError(f"{CONFIG}: expected one row {name} with min and max")
    return rows[0]["min"], rows[0]["max"]


# plots

def shade_beyond(axes, edge, label):
    low, high = axes.get_xlim()
    axes.axvspan(edge, high, color="0.9", zorder=0, label=label)
    axes.set_xlim(low, high)


def plot_fit_range(axes, curves, key, edge_dbm):
    """Each corner's curve: solid up to the one-tone fit's edge, dashed and hollow beyond."""
    for corner, curve in curves.items():
        inside = curve["power"] <= edge_dbm + 1e-9
        axes.plot(curve["power"][inside], curve[key][inside], "o-", markersize=3,
                  color=COLOURS[corner], label=corner)
        last = np.nonzero(inside)[0][-1]
        axes.plot(curve["power"][last:], curve[key][last:], "o--", markersize=3,
                  color=COLOURS[corner], fillstyle="none")


def plot_compression(compression, edge_dbm, gain="high"):
    fig, axes = figure(f"Gain compression against input power in {gain} gain, model at each "
                       "corner (make records)", fontsize=10)
    plot_fit_range(axes, compression, "compression", edge_dbm)
    axes.axhline(-1, color="k", linestyle=":", linewidth=1, label="1 dB compression")
    axes.set_ylim(-4, 0.2)
    shade_beyond(axes, edge_dbm, "beyond the one-tone fit, extrapolated")
    axes.set_xlabel("Available input power (dBm)")
    axes.set_ylabel("Gain less small-signal gain (dB)")
    axes.legend(fontsize=8, loc="lower left")
    save(fig, LINEARITY_PLOTS[gain][0], "records")


def plot_iip3(curves, edge_dbm, check, gain="high"):
    fig, axes = figure(f"IIP3 (worse side) against tone power in {gain} gain, model at each "
                       "corner (make records)", fontsize=10)
    plot_fit_range(axes, curves, "iip3", edge_dbm)
    axes.plot([check["transistors_dbm"]], [check["transistors"]], "kx", markersize=8,
              label=f"transistors, {check['bench']} bench at {CALIBRATION_CORNER}")
    shade_beyond(axes, edge_dbm, "beyond the one-tone fit, extrapolated")
    axes.set_xlabel("Available power of each tone (dBm)")
    axes.set_ylabel("IIP3 (dBm)")
    axes.legend(fontsize=8, loc="lower left")
    save(fig, LINEARITY_PLOTS[gain][1], "records")


def plot_test_level(errors, calibration_emf, limits):
    fig, axes = figure("Test error against tone level, model at each corner, calibrated at "
                       f"{CALIBRATION_CORNER} (make records)", fontsize=10)
    for corner, values in errors.items():
        levels = np.array(list(values))
        error = np.array(list(values.values()))
        inside = levels <= TAP_FIT_EMF + 1e-9
        axes.plot(levels[inside], error[inside], "o-", markersize=4, color=COLOURS[corner],
                  label=corner)
        last = np.nonzero(inside)[0][-1]
        axes.plot(levels[last:], error[last:], "o--", markersize=4, color=COLOURS[corner],
                  fillstyle="none")
    for edge in limits:
        axes.axhline(edge, color="k", linestyle=":", linewidth=1)
    axes.axvline(calibration_emf, color="0.5", linewidth=1, label="calibration level")
    shade_beyond(axes, TAP_FIT_EMF, "tap tone beyond the detector fit")
    axes.set_ylim(limits[0] - 0.5, limits[1] + 0.5)
    axes.set_xlabel("Tone level (V peak EMF), test_gain limits dotted")
    axes.set_ylabel("Test gain less S21 (dB)")
    axes.legend(fontsize=8, loc="lower left", ncol=2)
    save(fig, "records_test_level.png", "records")


def plot_test_coupler(points):
    fig, axes = figure(f"Test error against the coupler, model at {CALIBRATION_CORNER} "
                       "(make records)", fontsize=10)
    capacitance = [point["capacitance"] * 1e15 for point in points]
    axes.plot(capacitance, [point["error"] for point in points], "o-",
              color=COLOURS[CALIBRATION_CORNER])
    for point, value in zip(points, capacitance):
        if point["cap_corner"]:
            axes.axvline(value, color="0.5", linestyle=":", linewidth=1)
            axes.text(value, 0.03, f" cap_{point['cap_corner']}", fontsize=8, ha="left",
                      va="bottom", transform=axes.get_xaxis_transform())
    axes.set_xlabel("Coupler Cc (fF), kit cap corners dotted")
    axes.set_ylabel("Test gain less S21 (dB)")
    save(fig, "records_test_coupler.png", "records")


# sweeps

def tone_levels(gain="high"):
    """One-tone EMFs (reference first), and the two-tone powers, with the fit's edges."""
    one_tone = [source_emf(REFERENCE_DBM)] + [source_emf(dbm) for dbm in ONE_TONE_DBM[gain]] \
        + [FIT_EMF[gain]] + [source_emf(dbm) for dbm in BEYOND_DBM[gain]]
    two_tone = TWO_TONE_DBM[gain] + [available_dbm(FIT_EMF[gain] / 2)] \
        + TWO_TONE_BEYOND_DBM[gain]
    return one_tone, two_tone


def kit_spread(corner_factor):
    """The coupler's capacitance at each cap corner of the kit, with the parameters behind it."""
    pdk = os.environ.get("PDK_ROOT")
    if not pdk:
        raise RecordError("PDK_ROOT is not set, so the kit's MIM spread cannot be read")
    text = (ROOT / "spice/test_switch.spice").read_text()
    width, length = (blocks.spice_value(value) for value in
                     single_match(text, COUPLER_INSTANCE, "spice/test_switch.spice"))
    capacitance, parameters = {}, {}
    for cap_corner in CAP_CORNERS:
        where = f"$PDK_ROOT/{KIT_PARAMETERS.format(corner=cap_corner)}"
        path = Path(pdk) / KIT_PARAMETERS.format(corner=cap_corner)
        if not path.is_file():
            raise RecordError(f"{where}: not found")
        parameters[cap_corner] = mim_parameters(path.read_text(), corner_factor, where)
        capacitance[cap_corner] = mim_capacitance(*parameters[cap_corner], width, length)
    return {"width": width, "length": length, "capacitance": capacitance,
            "parameters": parameters}


def fitted_coupler(corner):
    path = corner.folder / "model_cards.spice"
    return parse_number(single_match(path.read_text(), COUPLER_CARD, relative(path))[1],
                        relative(path))


def coupler_steps(kit):
    capacitance = kit["capacitance"]
    low, high = capacitance["low"] / capacitance["nom"], capacitance["high"] / capacitance["nom"]
    return [("low", low), ("", (low + 1) / 2), ("nom", 1.0), ("", (high + 1) / 2), ("high", high)]


def transistors_iip3(bench):
    """The figures that a two-tone bench's post printed in the records' own run at tt."""
    path = ROOT / IIP3_OUT / "spec" / bench / CALIBRATION_CORNER / "post.log"
    try:
        figures = read_post_figures(path)
    except SweepError as error:
        raise RecordError(f"{error}, so bench {bench} gave no IIP3 for the model to agree "
                          "with") from None
    if "iip3_dbm" not in figures:
        raise RecordError(f"{relative(path)}: no iip3_dbm, so bench {bench} gave no IIP3 for "
                          "the model to agree with")
    return figures


def agreement(bench, transistors, model):
    """The model's IIP3 against the transistors', each from its bench's figures."""
    difference = model["iip3_dbm"] - transistors["iip3_dbm"]
    return {"bench": bench, "transistors": transistors["iip3_dbm"],
            "transistors_dbm": read_level(transistors, f"bench {bench}, transistors"),
            "model": model["iip3_dbm"], "model_dbm": read_level(model, f"bench {bench}, model"),
            "difference": difference, "passed": abs(difference) <= IIP3_AGREEMENT_DB}


def reduce_compression(corner, emfs, window, gain="high"):
    folder = ROOT / RUNS / corner.name / f"one_tone{SUFFIX[gain]}"
    time_points, columns = read_table(folder / "tone.dat", ["out"])
    gains = window_gains(time_points, columns["out"], emfs, window, blocks.ONE_TONE_SETTLE,
                         blocks.ONE_TONE_PERIODS)
    small = gains[0]
    if abs(small - corner.model_s21_db[gain]) > SMALL_SIGNAL_TOLERANCE_DB:
        raise RecordError(f"{relative(folder)}: gain at {REFERENCE_DBM:g} dBm is {small:.3f} dB, "
                          f"the model's S21 {corner.model_s21_db[gain]:.3f} dB")
    power = np.array([available_dbm(emf) for emf in emfs[1:]])
    inside = power <= available_dbm(FIT_EMF[gain]) + 1e-9
    return {"power": power, "compression": gains[1:] - small, "small": small,
            "point": compression_point(power[inside], gains[1:][inside], small)}


# record

def paragraph(*parts):
    return " ".join(part for part in parts if part)


def model_words(netlists, corner="each corner"):
    return (f"the model with the cards that the model bench fitted at {corner} from its block "
            f"runs, {netlists}")


def intro(records):
    edges = {gain: available_dbm(FIT_EMF[gain]) for gain in GAINS}
    top = max(abs(drive) for drive in blocks.FOLLOWER_DRIVES) * 1e3
    return "\n\n".join([
        "Generated by `make records` (python -m model.records) from the runs named below. "
        "Do not edit by hand.",
        "# Model records",
        paragraph(
            "easel-front has a Verilog-A model (model/easel_front.va, composed as the subcircuit",
            "easel_front in model/easel_front_model.spice) that runs a bench in a few seconds.",
            f"The model bench (`python3 -m model.bench`, bench `model` of {CONFIG}) fits its",
            "cards at each corner from block runs on the transistors. We use those cards here",
            "to sweep what the transistor benches check at one point only, which is gain",
            "compression and IIP3 against input power in both gains, and the test error",
            "against the tone level and the coupler's capacitance. Every figure below is from",
            "the model, except the transistors' IIP3 in the first check."),
        paragraph(
            "The core carries its own third-, fifth- and seventh-order terms and the follower",
            "its own third- and fifth-order ones. The core's are fitted to a one-tone run of",
            "the core alone with DRN held, up to",
            f"{FIT_EMF['low']:g} V peak EMF from 50 ohm ({edges['low']:.1f} dBm available). The",
            "follower's are fitted to a run of sf_buffer alone, driven into DRN through the",
            f"tank's impedance up to {top:g} mA peak (about 0.47 V at DRN at tt). The high",
            f"gain swings DRN 0.37 V at {FIT_EMF['high']:g} V EMF, so the fit's range ends at",
            f"{edges['high']:.1f} dBm in high gain and at {edges['low']:.1f} dBm in low gain,",
            "where DRN swings about a quarter as far for the same input. Above that level the",
            "polynomial is an extrapolation, so the tables stop there and the plots show the",
            "points beyond it",
            "dashed, over a shaded band. Two tones of equal EMF reach twice one tone's peak, so",
            f"for IIP3 the range ends 6 dB lower, at {available_dbm(FIT_EMF['high'] / 2):.1f} and",
            f"{available_dbm(FIT_EMF['low'] / 2):.1f} dBm a tone. The low-gain figures count",
            "only once the low-gain check below has passed."),
    ])


def runs_section(records):
    lines = [
        ["model bench, four corners", f"`{' '.join(MODEL_COMMAND)}`", records["model_netlists"],
         "<br>".join(records["model_rows"])],
        [f"{' and '.join(IIP3_BENCHES.values())} benches, {CALIBRATION_CORNER}",
         f"`{' '.join(IIP3_COMMAND)}`", records["iip3_netlists"],
         "<br>".join(records["iip3_rows"])],
        ["model decks", "`make records`", "the model, with each corner's cards from the model "
         "bench run", f"none, decks in {RUNS}"],
    ]
    errors = {gain: ", ".join(f"{name} {corner.figures[f's21{SUFFIX[gain]}_err_db']:+.4f} dB"
                              for name, corner in records["corners"].items())
              for gain in GAINS}
    fresh = ("The two signoff runs were reused as they were (--reuse)." if records["reuse"]
             else "The two signoff runs were made afresh for this record.")
    return "\n\n".join([
        "## Runs",
        table(["Run", "Command", "Netlists", "Verdicts printed by signoff"], lines),
        paragraph(
            "The model decks are bench/iip3.spice, bench/iip3_lg.spice and bench/testmode.spice",
            "as model.blocks.bench_deck turns them into model decks, edited as each section",
            f"says, and run through model.spice.run_deck with {OSDI}, one ngspice thread each.",
            fresh, records["state"]),
        paragraph(
            "The model bench's own check of the model's S21 against the transistors' gave",
            f"{errors['high']} in high gain, and {errors['low']} in low gain."),
    ])


def check_section(records):
    checks, settings = records["checks"], records["settings"]["high"]
    lines = [[gain, check["bench"], f"{check['transistors']:.2f} ({check['transistors_dbm']:.0f})",
              f"{check['model']:.2f} ({check['model_dbm']:.0f})", f"{check['difference']:+.2f}",
              "passed" if check["passed"] else "failed"] for gain, check in checks.items()]
    failed = [gain for gain, check in checks.items() if not check["passed"]]
    verdict = ("Both checks passed." if not failed else
               f"The check in {' and '.join(failed)} gain failed, so the linearity records of "
               f"{'that gain are' if len(failed) == 1 else 'both gains are'} left out of this "
               "record.")
    return "\n\n".join([
        f"## IIP3 check at {CALIBRATION_CORNER}",
        paragraph(
            "Before the linearity records of a gain count, the model's IIP3 in that gain must",
            f"agree with the transistors' within {IIP3_AGREEMENT_DB:g} dB. The model's figure is",
            "the transistors' bench as it is (bench/iip3.spice in high gain, bench/iip3_lg.spice",
            f"in low gain, tones at {settings.f1 / 1e9:g} and {settings.f2 / 1e9:g} GHz), run",
            f"with the {CALIBRATION_CORNER} cards and reduced by rf.iip3 with that bench's post",
            f"arguments from {CONFIG}. Each figure is given with the tone level at which rf.iip3",
            "took it, in brackets.",
            f"The transistors' figures are from `{' '.join(IIP3_COMMAND)}`."),
        table(["Gain", "Bench", "Transistors (dBm, at dBm a tone)",
               "Model (dBm, at dBm a tone)", "Model less transistors (dB)", "Check"], lines),
        verdict,
    ])


def linearity_summary(records):
    level = records["settings"]["high"].pin_dbm
    gains = [gain for gain in GAINS if gain in records["linearity"]]
    lines = []
    for name in CORNERS:
        line = [name]
        for gain in gains:
            point = records["linearity"][gain]["compression"][name]["point"]
            line.append(f"{point:.1f}" if point is not None
                        else f"above {available_dbm(FIT_EMF[gain]):.1f}")
        for gain in gains:
            curve = records["linearity"][gain]["iip3_curves"][name]
            line.append(f"{curve['iip3'][list(curve['power']).index(level)]:.2f}")
        lines.append(line)
    left_out = [gain for gain in GAINS if gain not in records["linearity"]]
    note = (f" The {left_out[0]} gain is left out, because its IIP3 check failed."
            if left_out else "")
    return "\n\n".join([
        "## Linearity in both gains",
        paragraph(
            "The table sums up the two sections below it for each gain whose IIP3 check",
            f"passed, with the input 1 dB compression point and the IIP3 at {level:g} dBm a",
            f"tone (the iip3 bench's level).{note}"),
        table(["Corner"] + [f"Input P1dB, {gain} gain (dBm)" for gain in gains]
              + [f"IIP3, {gain} gain (dBm)" for gain in gains], lines),
    ])


def low_gain_words(gain):
    if gain == "high":
        return ""
    return ("In low gain the deck drives LG high, and its tolerances are tightened to "
            f"`{LOW_GAIN_OPTIONS}`, because the products there sit about 11 dB lower.")


def compression_section(records, gain="high"):
    compression = records["linearity"][gain]["compression"]
    edge = available_dbm(FIT_EMF[gain])
    power = compression[CORNERS[0]]["power"]
    lines = [[f"{value:.1f}"] + [f"{-compression[name]['compression'][index]:.3f}"
                                 for name in CORNERS]
             for index, value in enumerate(power) if value <= edge + 1e-9]
    lines.append(["small-signal gain (dB)"]
                 + [f"{compression[name]['small']:.2f}" for name in CORNERS])
    lines.append(["input at 1 dB compression (dBm)"] + [
        f"{compression[name]['point']:.1f}" if compression[name]["point"] is not None
        else f"above {edge:.1f}, beyond the fit" for name in CORNERS])
    return "\n\n".join([
        "## Gain compression" + (" in low gain" if gain == "low" else ""),
        paragraph(
            "One tone at 2.44 GHz steps through the levels below in a single transient of",
            "bench/iip3.spice, with its two tone sources replaced by one.",
            low_gain_words(gain),
            f"The gain in each step is read from {blocks.ONE_TONE_PERIODS} whole periods after",
            f"{blocks.ONE_TONE_SETTLE * 1e9:g} ns of settling, as the model bench's one-tone fit",
            f"reads them. The small-signal gain is the gain of a first step at {REFERENCE_DBM:g}",
            "dBm, which must agree with the model's S21 in the same gain from the model bench's",
            f"sp run within {SMALL_SIGNAL_TOLERANCE_DB:g} dB. The table gives the gain",
            "compression (the small-signal gain less the gain) from",
            f"{model_words(records['model_netlists'])}.",
            f"It was made by `make records` from the cards of `{' '.join(MODEL_COMMAND)}`."),
        table(["Available input power (dBm)"] + [f"{name} (dB)" for name in CORNERS], lines),
        paragraph(
            "The 1 dB point is interpolated between the steps inside the fit's range. A corner",
            f"whose compression stays under 1 dB up to {edge:.1f} dBm has its point beyond the",
            "fit, and the dashed part of the plot is no estimate of it."),
        f"![Gain compression in {gain} gain]({LINEARITY_PLOTS[gain][0]})",
    ])


def iip3_section(records, gain="high"):
    curves = records["linearity"][gain]["iip3_curves"]
    check = records["checks"][gain]
    edge = available_dbm(FIT_EMF[gain] / 2)
    power = curves[CORNERS[0]]["power"]
    lines = [[f"{value:.1f}"] + [f"{curves[name]['iip3'][index]:.2f}" for name in CORNERS]
             for index, value in enumerate(power) if value <= edge + 1e-9]
    rows = {"high": "The iip3 row is a stretch row that binds at tt only.",
            "low": "The iip3_lg row binds at tt only."}
    return "\n\n".join([
        "## IIP3 against input power" + (" in low gain" if gain == "low" else ""),
        paragraph(
            "bench/iip3.spice is run with both tones set to each level and reduced by rf.iip3",
            f"(the worse of the two sides), from {model_words(records['model_netlists'])}.",
            low_gain_words(gain),
            f"It was made by `make records` from the cards of `{' '.join(MODEL_COMMAND)}`.",
            f"The plot marks the transistors' figure from the {check['bench']} bench at",
            f"{check['transistors_dbm']:.0f} dBm a tone. {rows[gain]}"),
        table(["Power of each tone (dBm)"] + [f"{name} (dBm)" for name in CORNERS], lines),
        paragraph(
            "At the lowest levels the IIP3 tends to the intercept of the third-order terms",
            "alone, and it falls as the fifth-order products start to count."),
        f"![IIP3 against tone power in {gain} gain]({LINEARITY_PLOTS[gain][1]})",
    ])


def level_section(records):
    errors, steps, sources = records["errors"], records["steps"], records["sources"]
    lines = []
    for emf in TONE_EMF:
        label = f"{emf:g}" + (" (tap beyond the detector fit)" if emf > TAP_FIT_EMF + 1e-9 else "")
        lines.append([label] + [f"{errors[name][emf]:+.2f}" for name in CORNERS]
                     + [f"{max(sources[name][emf] for name in CORNERS):.1f}"])
    lowest = TONE_EMF[0]
    least = min(CORNERS, key=lambda name: steps[name][lowest])
    least_level = lowest * math.sqrt(MIN_STEP * 1e3 / steps[least][lowest])
    (worst_corner, worst_emf), worst = records["worst"]
    highest = max(value for levels in sources.values() for value in levels.values())
    reach = "inside" if highest <= available_dbm(FIT_EMF["high"]) + 1e-9 else "beyond"
    low, high = records["limits"]
    return "\n\n".join([
        "## Test error against tone level",
        paragraph(
            "bench/testmode.spice is run with `tone_emf` set to each level, and the readings",
            "are reduced by rf.testmode as the testmode bench reduces them. The one-point",
            f"calibration is taken from the model itself, at {CALIBRATION_CORNER} with the",
            f"bench's {records['calibration_emf']:g} V tone, and gives K = {records['k_db']:.4f}",
            f"dB. tester/calibration.toml holds {records['tester_k']:.4f} dB from the",
            f"transistors. The model's own K takes out the model's offset at {CALIBRATION_CORNER},",
            "so the table shows how the error moves with level and corner. The table is from",
            f"{model_words(records['model_netlists'])}, made by `make records` from the cards",
            f"of `{' '.join(MODEL_COMMAND)}`."),
        table(["Tone (V peak EMF)"] + [f"{name} (dB)" for name in CORNERS]
              + ["Amplifier input, highest corner (dBm available)"], lines),
        paragraph(
            "The last column is the source power at RFIN that would give the same RFOUT peak",
            f"in normal mode. It reaches {highest:.1f} dBm, which is {reach} the amplifier's",
            f"one-tone fit in high gain ({available_dbm(FIT_EMF['high']):.1f} dBm). The",
            "detector curve was fitted",
            f"with tap tones up to {TAP_FIT_EMF:g} V, and a larger tone reads the curve beyond",
            "that range. The",
            f"largest error is {worst:+.2f} dB at {worst_corner} with a {worst_emf:g} V tone,",
            f"against the test_gain row's limits of {low:g} to {high:g} dB. The sweep starts at",
            f"{lowest:g} V because the output step falls as the square of the tone, and at",
            f"{least} it would pass under the {MIN_STEP * 1e3:g} mV that rf/detector.py takes as",
            f"the least step near {least_level:.2f} V."),
        "![Test error against tone level](records_test_level.png)",
    ])


def coupler_section(records):
    kit = records["kit"]
    capacitance, parameters = kit["capacitance"], kit["parameters"]
    kit_lines = [[f"cap_{name}", f"{parameters[name][0] * 1e15:.3f}",
                  f"{parameters[name][1] * 1e6:.3f}", f"{capacitance[name] * 1e15:.2f}",
                  f"{(capacitance[name] / capacitance['nom'] - 1) * 100:+.1f}"]
                 for name in CAP_CORNERS]
    lines = [[f"cap_{point['cap_corner']}" if point["cap_corner"] else "between",
              f"{point['capacitance'] * 1e15:.2f}", f"{(point['ratio'] - 1) * 100:+.1f}",
              f"{point['error']:+.2f}"] for point in records["coupler"]]
    return "\n\n".join([
        "## Test error against coupler capacitance",
        paragraph(
            "The kit sets the spread of sky130_fd_pr__cap_mim_m3_1 in",
            f"$PDK_ROOT/{KIT_PARAMETERS.format(corner='low')} and",
            f"$PDK_ROOT/{KIT_PARAMETERS.format(corner='high')} (nominal in",
            "parameters_cap_nom.spice), through the capacitance per area sw_cap_mim_ca and the",
            "edge bias sw_cap_mim_dw. They are taken here with corner_factor at",
            f"{records['corner_factor']:g}, as the corner headers set it. For the coupler's",
            f"{kit['width']:g} x {kit['length']:g} um plate (spice/test_switch.spice) they give",
            "the following."),
        table(["Cap corner", "sw_cap_mim_ca (fF/um2)", "sw_cap_mim_dw (um)", "Cc (fF)",
               "From nominal (%)"], kit_lines),
        paragraph(
            f"The c_c of the ef_switch card (fitted {records['fitted'] * 1e15:.2f} fF at",
            f"{CALIBRATION_CORNER}) is scaled by the kit's ratio to nominal, and the test error is",
            f"read with the {records['calibration_emf']:g} V tone and the model's K from",
            f"{CALIBRATION_CORNER}. Both legs of the tone tap are MIMs built from one unit, so",
            "their ratio holds over the cap corner and h_tap is kept. The tap's load c_tone is",
            "kept too, since it loads both readings alike. The table is from",
            f"{model_words(records['model_netlists'], CALIBRATION_CORNER)}, made by `make",
            f"records` from the cards of `{' '.join(MODEL_COMMAND)}`. Only Cc moves here, while",
            "a real cap corner moves every MIM of the part together."),
        table(["Point", "Cc (fF)", "From nominal (%)", "Test error (dB)"], lines),
        "![Test error against coupler capacitance](records_test_coupler.png)",
    ])


def read_networks():
    """The model's and the transistors' sp.s2p that the model bench wrote at each corner."""
    networks = {}
    for name in CORNERS:
        folder = ROOT / MODEL_OUT / "spec" / "model" / name
        networks[name] = {side: read_s2p(folder / side / "sp.s2p")
                          for side in ("model", "transistors", "model_lg", "transistors_lg")}
    return networks


def plot_model_against_transistors(networks):
    from matplotlib.figure import Figure

    fig = Figure(figsize=SIZE, dpi=DPI)
    gain, match = fig.subplots(2, 1, sharex=True)
    gain.set_title("S21 and S11, model (dashed) against transistors (solid), model bench "
                   "(make records)", fontsize=10)
    for name, sides in networks.items():
        for side, style in (("transistors", "-"), ("model", "--")):
            network = sides[side]
            shown = (network.f >= 0.5e9) & (network.f <= 5e9)
            frequency = network.f[shown] / 1e9
            gain.plot(frequency, 20 * np.log10(np.abs(network.s[shown, 1, 0])), style,
                      color=COLOURS[name], label=name if side == "transistors" else None)
            match.plot(frequency, 20 * np.log10(np.abs(network.s[shown, 0, 0])), style,
                       color=COLOURS[name])
    for axes, label in ((gain, "S21 (dB)"), (match, "S11 (dB)")):
        axes.axvspan(2.40, 2.48, color="0.85")
        axes.grid(True, alpha=0.3)
        axes.set_ylabel(label)
    gain.legend(fontsize=8, ncol=4, loc="lower center")
    match.set_xlabel("Frequency (GHz), 2.40 to 2.48 GHz shaded")
    save(fig, "records_model.png", "records")


def model_section(records):
    rows = []
    for name in CORNERS:
        sides = records["networks"][name]
        row = [name]
        for suffix in SUFFIX.values():
            model, transistors = (s21_db(sides[side + suffix]) for side in ("model", "transistors"))
            row += [f"{transistors:.2f}", f"{model:.2f}", f"{model - transistors:+.2f}"]
        rows.append(row)
    return "\n".join([
        "## Model against the transistors",
        "",
        "The model bench runs bench/sp.spice on the transistors and on the model at each corner. "
        "The plot shows both from 0.5 to 5 GHz, as the model bench wrote them in "
        f"{relative(ROOT / MODEL_OUT)}. The model's networks are fitted at 2.44 GHz. Its S11 dips "
        "1.3 to 1.6 dB deeper at the input resonance, and its S21 falls faster above 3.5 GHz, to "
        "about 1.8 dB under the transistors at 5 GHz. The table also gives S21 in low gain, "
        "from bench/sp_lg.spice on both.",
        "",
        table(["Corner"] + [f"{label}, {gain} gain (dB)" for gain in GAINS for label in
                            ("Transistors S21", "Model S21", "Model less transistors")], rows),
        "",
        "![Model against transistors](records_model.png)",
    ])


def write_record(records):
    sections = [intro(records), runs_section(records), check_section(records),
                model_section(records)]
    if records["linearity"]:
        sections.append(linearity_summary(records))
    for gain in records["linearity"]:
        sections += [compression_section(records, gain), iip3_section(records, gain)]
    sections += [level_section(records), coupler_section(records)]
    (ROOT / RECORD).write_text("\n\n".join(sections) + "\n")
    print(f"records: wrote {RECORD}")


# main

def main():
    parser = argparse.ArgumentParser(prog="model.records", description=__doc__)
    parser.add_argument("--reuse", action="store_true",
                        help="take the model and iip3 bench runs in build/records as they are")
    args = parser.parse_args()
    started = source_state(INPUTS)

    # signoff runs
    if not args.reuse:
        run_signoff(MODEL_COMMAND, MODEL_OUT)
        run_signoff(IIP3_COMMAND, IIP3_OUT)
    corners = {name: read_corner(name) for name in CORNERS}
    calibration = corners[CALIBRATION_CORNER]
    settings = {gain: iip3_settings(bench) for gain, bench in IIP3_BENCHES.items()}
    transistors = {gain: transistors_iip3(bench) for gain, bench in IIP3_BENCHES.items()}
    records = {"reuse": args.reuse, "corners": corners, "settings": settings,
               "model_rows": verdicts(MODEL_OUT), "iip3_rows": verdicts(IIP3_OUT),
               "model_netlists": netlist_words(MODEL_OUT),
               "iip3_netlists": netlist_words(IIP3_OUT), "limits": spec_limits("test_gain"),
               "tester_k": testmode.read_calibration(ROOT / "tester/calibration.toml"),
               "calibration_emf": bench_tone_emf(), "corner_factor": calibration.corner_factor}
    if records["calibration_emf"] not in TONE_EMF:
        raise RecordError(f"bench/testmode.spice: its {records['calibration_emf']:g} V tone is "
                          "not one of the levels")
    shutil.rmtree(ROOT / RUNS, ignore_errors=True)

    # IIP3 check in each gain, the transistors' bench as it is
    checks = [Deck(ROOT / RUNS / CALIBRATION_CORNER / bench, bench,
                   blocks.bench_deck(calibration.context(), bench, True))
              for bench in IIP3_BENCHES.values()]
    run_decks(checks)
    records["checks"] = {gain: agreement(deck.name, transistors[gain],
                                         bench_iip3(deck.folder, settings[gain]))
                         for gain, deck in zip(GAINS, checks)}
    passed = [gain for gain in GAINS if records["checks"][gain]["passed"]]

    # model decks
    levels = {gain: tone_levels(gain) for gain in GAINS}
    decks, window = [], None
    for name, corner in corners.items():
        for gain in passed:
            linearity, window = linearity_decks(corner, gain, settings["high"], *levels[gain])
            decks += linearity
        decks += [Deck(ROOT / RUNS / name / f"testmode_{emf:g}", "testmode",
                       testmode_deck(corner.context(), emf)) for emf in TONE_EMF]

    # coupler over the kit's cap corners
    records["kit"] = kit_spread(calibration.corner_factor)
    records["fitted"] = fitted = fitted_coupler(calibration)
    records["coupler"] = []
    for index, (cap_corner, ratio) in enumerate(coupler_steps(records["kit"])):
        folder = ROOT / RUNS / CALIBRATION_CORNER / f"coupler_{index}"
        cards = coupler_cards(calibration, fitted * ratio, fitted, folder)
        records["coupler"].append({"cap_corner": cap_corner, "ratio": ratio,
                                   "capacitance": fitted * ratio, "folder": folder})
        decks.append(Deck(folder, "testmode",
                          testmode_deck(calibration.context(cards), records["calibration_emf"])))

    began = time.monotonic()
    run_decks(decks)
    print(f"records: {len(decks) + len(checks)} model decks ({time.monotonic() - began:.0f} s)")

    # calibration and test error
    emf = records["calibration_emf"]
    calibration_run = ROOT / RUNS / CALIBRATION_CORNER / f"testmode_{emf:g}"
    records["k_db"] = reduce_testmode(calibration_run)["k_db"]
    calibration_file = ROOT / RUNS / "calibration.toml"
    calibration_file.write_text(f"# from the model at {CALIBRATION_CORNER} with the {emf:g} V tone "
                                f"(make records)\nk_db = {records['k_db']:.6f}\n")
    for key in ("errors", "steps", "sources"):
        records[key] = {name: {} for name in CORNERS}
    for name in CORNERS:
        for emf in TONE_EMF:
            folder = ROOT / RUNS / name / f"testmode_{emf:g}"
            figures = reduce_testmode(folder, calibration_file)
            records["errors"][name][emf] = figures["gain_err_db"]
            records["steps"][name][emf] = figures["d_out_mv"]
            records["sources"][name][emf] = equivalent_source_dbm(folder)
    for point in records["coupler"]:
        point["error"] = reduce_testmode(point["folder"], calibration_file)["gain_err_db"]
    records["worst"] = largest_error({(name, emf): records["errors"][name][emf]
                                      for name in CORNERS for emf in TONE_EMF})

    # linearity in each gain whose check passed
    records["linearity"] = {}
    for gain in GAINS:
        if gain not in passed:
            for name in LINEARITY_PLOTS[gain]:
                (ROOT / "doc" / name).unlink(missing_ok=True)
            continue
        one_tone_emf, two_tone_dbm = levels[gain]
        compression = {name: reduce_compression(corner, one_tone_emf, window, gain)
                       for name, corner in corners.items()}
        curves = {name: {"power": np.array(two_tone_dbm), "iip3": np.array([
            read_iip3(ROOT / RUNS / name / f"two_tone{SUFFIX[gain]}_{dbm:g}", settings["high"],
                      dbm) for dbm in two_tone_dbm])} for name in CORNERS}
        records["linearity"][gain] = {"compression": compression, "iip3_curves": curves}
        plot_compression(compression, available_dbm(FIT_EMF[gain]), gain)
        plot_iip3(curves, available_dbm(FIT_EMF[gain] / 2), records["checks"][gain], gain)
    records["networks"] = read_networks()
    plot_model_against_transistors(records["networks"])
    plot_test_level(records["errors"], records["calibration_emf"], records["limits"])
    plot_test_coupler(records["coupler"])

    records["state"] = state_words(started, source_state(INPUTS))
    write_record(records)
    failed = [f"in {gain} gain the model's IIP3 ({check['model']:.2f} dBm) is "
              f"{check['difference']:+.2f} dB from the {check['bench']} bench's "
              f"({check['transistors']:.2f} dBm)"
              for gain, check in records["checks"].items() if not check["passed"]]
    if failed:
        raise RecordError(f"{', and '.join(failed)}, beyond {IIP3_AGREEMENT_DB:g} dB, so {RECORD} "
                          "leaves out the linearity of that gain and says so")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (RecordError, MeasurementError, SimulationError, SweepError) as error:
        sys.exit(f"records: error: {error}")
