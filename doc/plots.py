"""Generator of the datasheet's plots (make plots): every doc/*.png but layout.png is its output."""

import argparse
import os
import re
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np
from matplotlib.figure import Figure

from doc.results import CORNERS, EXTRACTED, limit, mismatch_samples, simulate
from rf.errors import MeasurementError
from rf.noise import noise_figure_db, read_inoise
from rf.sparams import BAND, F0, mu_factor, point_index
from rf.touchstone import read_s2p
from sweeps import mismatch
from sweeps.project import ROOT, SweepError
from sweeps.figures import DPI, SIZE, figure, save
from sweeps.signoff_sim import read_post_figures

SOURCE = "lna_core extracted, other blocks schematic"
SWEEP = Path("build/plots/nf_sweep")
NOISE_POINTS = 91
NOISE_SPAN = (2.0e9, 2.9e9)
NOISE_LINE = re.compile(r"^noise (\S+) (\S+) lin 1 (\S+) (\S+)$", re.M)
INCLUDE = re.compile(r"^\.include (?!/)(\S+)$", re.M)
COLOURS = dict(zip(CORNERS, ["tab:blue", "tab:red", "tab:purple", "tab:green"]))


def run_folder(bench, corner):
    folder = ROOT / EXTRACTED.out / "spec" / bench / corner
    if not folder.is_dir():
        raise SweepError(f"{folder}: run folder not found")
    return folder


def post_figure(bench, corner, name):
    folder = run_folder(bench, corner)
    figures = read_post_figures(folder / "post.log")
    if name not in figures:
        raise SweepError(f"{folder}/post.log: no {name}")
    return figures[name]


def network(bench, corner):
    try:
        return read_s2p(run_folder(bench, corner) / "sp.s2p")
    except MeasurementError as error:
        raise SweepError(str(error)) from None


# NF sweep

def noise_sweep(corner):
    """Rerun the noise bench's deck at one corner over NOISE_SPAN, and return frequency and NF."""
    folder = run_folder("noise", corner)
    try:
        deck = (folder / "run.sp").read_text()
    except FileNotFoundError:
        raise SweepError(f"{folder}/run.sp: file not found") from None
    if len(NOISE_LINE.findall(deck)) != 1:
        raise SweepError(f"{folder}/run.sp: expected one single-point noise line")
    low, high = NOISE_SPAN
    deck = NOISE_LINE.sub(rf"noise \1 \2 lin {NOISE_POINTS} {low:g} {high:g}", deck)
    deck = INCLUDE.sub(lambda match: f".include {folder / match.group(1)}", deck)

    here = ROOT / SWEEP / corner
    here.mkdir(parents=True, exist_ok=True)
    (here / "run.sp").write_text(deck)
    (here / "noise.dat").unlink(missing_ok=True)

    # signoff's .spiceinit sets the kit's compatibility mode, so the rerun must read it too.
    environment = {"SPICE_USERINIT_DIR": str(ROOT / EXTRACTED.out / "spice")}
    with (here / "run.log").open("w") as log:
        result = subprocess.run(["ngspice", "-b", "run.sp"], cwd=here, stdout=log,
                                stderr=subprocess.STDOUT, env=os.environ | environment)
    if result.returncode != 0:
        raise SweepError(f"ngspice exited {result.returncode} on {here}/run.sp, see run.log")

    try:
        frequency, inoise = read_inoise(here / "noise.dat")
        if len(frequency) != NOISE_POINTS:
            raise SweepError(f"{here}/noise.dat: {len(frequency)} points, "
                             f"expected {NOISE_POINTS}")
        nf = np.array([noise_figure_db(float(value)) for value in inoise])
        at_f0 = nf[point_index(frequency, F0)]
    except MeasurementError as error:
        raise SweepError(str(error)) from None

    bench = post_figure("noise", corner, "nf_db")
    if abs(at_f0 - bench) > 0.01:
        raise SweepError(f"{here}: NF at 2.44 GHz is {at_f0:.4f} dB, "
                         f"the noise bench printed {bench:.4f} dB")
    return frequency, nf


# figures

def band(axes):
    axes.axvspan(BAND[0] / 1e9, BAND[1] / 1e9, color="0.85", zorder=0)


def plot_sparameters():
    fig = Figure(figsize=SIZE, dpi=DPI)
    gain, match = fig.subplots(2, 1, sharex=True)
    gain.set_title(f"S21 and S11, sp bench, {SOURCE}", fontsize=11)
    for corner in CORNERS:
        data = network("sp", corner)
        keep = (data.f >= 0.5e9) & (data.f <= 5e9)
        ghz = data.f[keep] / 1e9
        gain.plot(ghz, data.s_db[keep, 1, 0], color=COLOURS[corner], label=corner)
        match.plot(ghz, data.s_db[keep, 0, 0], color=COLOURS[corner], label=corner)
    gain.axhline(limit("s21", "min"), color="k", linestyle=":", linewidth=1, label="S21 limit")
    match.axhline(limit("s11", "max"), color="k", linestyle=":", linewidth=1, label="S11 limit")
    for axes, label in ((gain, "S21 (dB)"), (match, "S11 (dB)")):
        band(axes)
        axes.set_ylabel(label)
        axes.grid(True, alpha=0.3)
    gain.legend(fontsize=8, ncol=5, loc="lower center")
    match.set_xlabel("Frequency (GHz), 2.40 to 2.48 GHz shaded")
    save(fig, "sparameters.png", "plots")


def plot_noise_figure():
    with ThreadPoolExecutor(2) as pool:
        sweeps = dict(zip(CORNERS, pool.map(noise_sweep, CORNERS)))
    fig, axes = figure(f"NF, noise bench swept {NOISE_SPAN[0] / 1e9:g} to "
                       f"{NOISE_SPAN[1] / 1e9:g} GHz, {SOURCE}")
    for corner, (frequency, nf) in sweeps.items():
        axes.plot(frequency / 1e9, nf, color=COLOURS[corner], label=corner)
    axes.axhline(limit("nf", "max"), color="k", linestyle=":", linewidth=1,
                 label="limit at 2.44 GHz")
    band(axes)
    axes.set_ylim(0, 5)
    axes.set_xlabel("Frequency (GHz), 2.40 to 2.48 GHz shaded")
    axes.set_ylabel("NF (dB)")
    axes.legend(fontsize=8, ncol=5, loc="upper center")
    save(fig, "noise_figure.png", "plots")


def plot_stability():
    fig, axes = figure(f"mu, sp and sp_testmode benches, {SOURCE}")
    for corner in CORNERS:
        for bench, style, mode in (("sp", "-", "normal"), ("sp_testmode", "--", "test")):
            data = network(bench, corner)
            mu = mu_factor(data.s)
            if not np.all(np.isfinite(mu)):
                raise SweepError(f"{run_folder(bench, corner)}/sp.s2p: mu is not finite")
            axes.plot(data.f / 1e9, mu, style, color=COLOURS[corner],
                      label=f"{corner}, {mode} mode")
    axes.axhline(limit("mu", "min"), color="k", linestyle=":", linewidth=1, label="limit")
    axes.set_xscale("log")
    axes.set_xlim(0.1, 10)
    axes.set_xlabel("Frequency (GHz)")
    axes.set_ylabel("mu")
    axes.legend(fontsize=8, ncol=3)
    save(fig, "stability.png", "plots")


def plot_test_error():
    corners = [post_figure("testmode", corner, "gain_err_db") for corner in CORNERS]
    seeds, errors = zip(*mismatch_samples(EXTRACTED))

    fig = Figure(figsize=SIZE, dpi=DPI)
    left, right = fig.subplots(1, 2, gridspec_kw={"width_ratios": [1, 1.4]})
    fig.suptitle(f"Test gain less S21 after calibration, testmode bench, {SOURCE}", fontsize=11)

    labels = [f"{corner}\n(calibrated)" if corner == mismatch.CORNER else corner
              for corner in CORNERS]
    bars = left.bar(labels, corners, color=[COLOURS[corner] for corner in CORNERS])
    left.bar_label(bars, fmt="%+.2f", padding=3, fontsize=8)
    left.set_title("Corners, no mismatch", fontsize=10)
    low, high = limit("test_gain", "min"), limit("test_gain", "max")
    left.set_ylim(low - 0.5, high + 0.5)
    for edge in (low, high):
        left.axhline(edge, color="k", linestyle=":", linewidth=1)
    left.set_ylabel("Test error (dB), limits dotted")

    right.plot(seeds, errors, "o", color=COLOURS["tt"], markersize=4)
    right.set_title(f"{len(errors)} mismatch samples at {mismatch.CORNER} (make mismatch)",
                    fontsize=10)
    right.set_xlabel(f"Seed (errors from {min(errors):+.3f} to {max(errors):+.3f} dB)")
    right.set_ylabel("Test error (dB)")
    for axes in (left, right):
        axes.grid(True, alpha=0.3)
    save(fig, "test_error.png", "plots")


def main():
    parser = argparse.ArgumentParser(prog="doc.plots", description=__doc__)
    parser.add_argument("--reuse", action="store_true",
                        help="plot the extracted run's folder as it is, without running it")
    args = parser.parse_args()
    if not args.reuse:
        simulate(EXTRACTED)

    plot_sparameters()
    plot_noise_figure()
    plot_stability()
    plot_test_error()
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except SweepError as error:
        sys.exit(f"plots: {error}")
