"""Block runs of the model bench: decks of the core, follower, test switch and detector on the
transistors that signoff supplies, and what each run measures."""

import re
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from model import fit
from model.spice import printed, read_table, run_deck
from rf.errors import MeasurementError
from rf.noise import read_inoise
from rf.phasor import dft_phasor
from rf.sparams import F0, point_index

CELLS = ("lna_core", "lna_bias", "sf_buffer", "test_switch", "env_detector")
SWEEP = "lin 991 1e8 1e10"
PERIOD = 1 / F0
SAMPLES_PER_PERIOD = 64

# one-tone levels of the core, peak EMF of the 50 ohm source (-42.0 to -6.5 dBm available)
# The transistors' low gain compresses 1 dB near -12 dBm at tt and the model's near -10 dBm,
# so the core's run goes on to -6.5 dBm to hold the low gain's 1 dB point at every corner.
TONE_LEVELS = [0.005, 0.01, 0.02, 0.03, 0.045, 0.06, 0.08, 0.1, 0.13, 0.16, 0.2, 0.25, 0.3]
# one-tone drive of the follower, peak current into DRN (0.03 to 0.47 V at DRN at tt)
FOLLOWER_DRIVES = [0.25e-3, 0.5e-3, 1e-3, 1.5e-3, 2.25e-3, 3e-3, 3.75e-3]
ONE_TONE_SETTLE = 8e-9
ONE_TONE_PERIODS = 16

# detector levels: tone EMF on the tap, and the 50 ohm source on RFOUT
TAP_LEVELS = [0.1, 0.15, 0.2, 0.25, 0.3, 0.35, 0.4]
OUT_LEVELS = [0.04, 0.08, 0.12, 0.16, 0.2, 0.24, 0.28]
DETECTOR_WINDOW = 100e-9
DETECTOR_SETTLE = 60e-9
DETECTOR_PERIODS = 97

SUFFIX = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "meg": 1e6,
          "g": 1e9}
VALUE = re.compile(r"([+-]?(?:\d+\.?\d*|\.\d+)(?:e[+-]?\d+)?)(meg|[fpnumkg])?", re.I)


def spice_value(text):
    match = VALUE.fullmatch(text.strip())
    if not match:
        raise MeasurementError(f"{text!r} is not a SPICE number")
    return float(match.group(1)) * SUFFIX.get((match.group(2) or "").lower(), 1.0)


@dataclass
class Context:
    root: Path
    folder: Path
    header: Path
    netlist: Path
    vdd: float

    def includes(self, *names):
        lines = [f".include {self.header}", f".include {self.netlist}"]
        for name in names:
            lines.append(f".include {self.root / name}")
        return "\n".join(lines)


def bench_deck(context, name, model):
    """bench/NAME.spice with the cells that signoff supplies, or with the model in their place.

    The transistor deck takes the header and the netlist of this corner; the model deck takes
    the header (models, temperature, vdd), model/easel_front_model.spice and the fitted cards.
    """
    lines = (context.root / "bench" / f"{name}.spice").read_text().splitlines()
    include = re.compile(r"^\.include\s+(\S+)\s*$", re.I)
    body = []
    for line in lines[1:]:
        match = include.match(line.strip())
        if not match:
            body.append(line)
            continue
        target = Path(match.group(1))
        if target.parent == Path("../spice") and target.stem in CELLS:
            continue
        if target == Path("../spice/easel_front.spice"):
            body.append(f".include {context.root / 'model/easel_front_model.spice'}" if model
                        else f".include {context.root / 'spice/easel_front.spice'}")
            if model:
                body.append(f".include {context.folder / 'model_cards.spice'}")
        elif target == Path("../spice/coil.spice"):
            body.append(f".include {context.root / 'spice/coil.spice'}")
        elif target == Path("board.spice"):
            body.append(f".include {context.root / 'bench/board.spice'}")
        else:
            raise MeasurementError(f"bench/{name}.spice: unexpected include {target}")
    head = [lines[0], f".include {context.header}"]
    if not model:
        head.append(f".include {context.netlist}")
    return "\n".join(head + body) + "\n"


def wire_loads(root):
    """The wire-load estimates of the top level, by net, from spice/easel_front.spice."""
    loads = {}
    pattern = re.compile(r"^(cw_\w+)\s+(\w+)\s+VSS\s+(\S+)\s*$", re.I)
    for line in (root / "spice/easel_front.spice").read_text().splitlines():
        if match := pattern.match(line.strip()):
            loads[match.group(2).upper()] = spice_value(match.group(3))
    missing = [net for net in ("RFIN", "DRN", "RFOUT", "DET") if net not in loads]
    if missing:
        raise MeasurementError(f"spice/easel_front.spice: no wire load on {', '.join(missing)}")
    return loads


def _staircase(levels, window, ramp=0.1e-9):
    points = ["0 0"]
    for index, level in enumerate(levels):
        start = index * window
        points.append(f"{start + ramp:.6e} {level:.6e}")
        points.append(f"{start + window:.6e} {level:.6e}")
    return " ".join(points)


def _window_phasors(time, columns, names, levels, window, settle, periods, offset=0.0):
    phasors = {name: [] for name in names}
    for index in range(len(levels)):
        start = offset + index * window + settle
        for name in names:
            phasors[name].append(dft_phasor(time, columns[name], F0, start, periods))
    return {name: np.array(values) for name, values in phasors.items()}


def _two_port_sweeps(name, drive1, drive2, sense1, sense2, extra=""):
    """Control lines of a Y-matrix run: port 1 driven, then port 2, each current sensed."""
    return f"""set wr_vecnames
set wr_singlescale
ac {SWEEP}
let y11 = i({sense1})
let y21 = i({sense2})
wrdata {name}_y1.dat y11 y21
alter {drive1} acmag=0
alter {drive2} acmag=1
ac {SWEEP}
let y12 = i({sense1})
let y22 = i({sense2})
{extra}"""


def _read_two_port(folder, name, extra=()):
    frequency, first = read_table(folder / f"{name}_y1.dat", ["y11", "y21"], complex_values=True)
    second_frequency, second = read_table(folder / f"{name}_y2.dat", ["y12", "y22", *extra],
                                          complex_values=True)
    if not np.array_equal(frequency, second_frequency):
        raise MeasurementError(f"{name}: the two sweeps differ")
    return frequency, {**first, **second}


# core between its coils

def core_op(context):
    deck = f"""* lna_core operating point between its coils
{context.includes("spice/coil.spice", "spice/easel_front.spice", "bench/board.spice")}
vdd vdd 0 {{vdd}}
xref iref vdd reference
vsrc src 0 dc 0
rsource src p1 50
xin p1 rfg board_input
xpass ls drn b2 vdd 0 core_passives
xenpin en vdd pin_high
xbias en vg2 vbn vdd 0 lna_bias
xcfollow drn 0 sky130_fd_pr__cap_mim_m3_1 w=9.8 l=9.8
xcore rfg ls drn vg2 b2 iref vbn 0 lg vdd 0 lna_core
xlgpin lg pin_low
.control
op
let supply = -i(vdd)
echo "v_rfg = $&v(rfg)"
echo "v_drn = $&v(drn)"
echo "v_vbn = $&v(vbn)"
echo "v_iref = $&v(iref)"
echo "i_core = $&supply"
.endc
.end
"""
    log = run_deck(context.folder / "blocks", "core_op", deck)
    return {name: printed(log, name) for name in ("v_rfg", "v_drn", "v_vbn", "v_iref", "i_core")}


def core_y(context, op, low_gain=False):
    """Y matrix of the core (RFG, DRN) with its passives, and the tank's admittance at DRN.

    The tank branch holds Ld alone, because Rt and the low-gain shunt are inside lna_core and
    so in its y22. With low_gain, LG is driven high and the shunt is switched in.
    """
    name = "core_lg" if low_gain else "core"
    sweeps = _two_port_sweeps(name, "vg", "vd", "vsense_g", "vsense_d",
                              f"let tank = i(vsense_t)\nwrdata {name}_y2.dat y12 y22 tank")
    pin = "xlgpin lg vdd pin_high" if low_gain else "xlgpin lg pin_low"
    gain = "low" if low_gain else "high"
    deck = f"""* lna_core two-port between its coils, and its load tank, {gain} gain
{context.includes("spice/coil.spice", "spice/easel_front.spice", "bench/board.spice")}
vdd vdd 0 {{vdd}}
xref iref vdd reference
vg g 0 dc {op["v_rfg"]:.10g} ac 1
vd d 0 dc {op["v_drn"]:.10g} ac 0
vsense_g g rfg 0
vsense_d d drn 0
vsense_t d drn_tank 0
xpass ls drn_tank b2 vdd 0 core_passives
xenpin en vdd pin_high
xbias en vg2 vbn vdd 0 lna_bias
xcore rfg ls drn vg2 b2 iref vbn 0 lg vdd 0 lna_core
{pin}
.control
{sweeps}
.endc
.end
"""
    folder = context.folder / "blocks"
    run_deck(folder, f"{name}_y", deck)
    return _read_two_port(folder, name, extra=["tank"])


def core_noise(context):
    """Input-referred noise density at 2.44 GHz of bench/core_noise.spice."""
    text = bench_deck(context, "core_noise", model=False)
    folder = context.folder / "blocks/core_noise"
    run_deck(folder, "core_noise", text)
    frequency, inoise = read_inoise(folder / "noise.dat")
    return float(inoise[point_index(frequency, F0)])


def core_one_tone(context, op):
    """Fundamentals at RFG and of the current into DRN at each source level, with the core
    between its coils and DRN held at its operating point.

    Holding DRN keeps the follower's distortion, and its bending of DRN, out of the core's
    terms. In low gain DRN swings about a quarter as far as in high gain, so there the held
    DRN is close to the real one.
    """
    window = ONE_TONE_SETTLE + ONE_TONE_PERIODS * PERIOD
    step = PERIOD / SAMPLES_PER_PERIOD
    stop = window * len(TONE_LEVELS)
    deck = f"""* lna_core one-tone sweep, DRN held
{context.includes("spice/coil.spice", "spice/easel_front.spice", "bench/board.spice")}
vdd vdd 0 {{vdd}}
xref iref vdd reference
venv env 0 pwl({_staircase(TONE_LEVELS, window)})
bsrc emf 0 v = v(env) * sin(6.283185307e0 * {F0:.6e} * time)
rsource emf p1 50
xin p1 rfg board_input
vd d 0 dc {op["v_drn"]:.10g}
vsense_d d drn 0
xpass ls d b2 vdd 0 core_passives
xenpin en vdd pin_high
xbias en vg2 vbn vdd 0 lna_bias
xcore rfg ls drn vg2 b2 iref vbn 0 lg vdd 0 lna_core
xlgpin lg pin_low
.options reltol=1e-4 klu
.control
save v(rfg) i(vsense_d)
tran {step:.6e} {stop:.6e} 0 {step:.6e}
linearize v(rfg) i(vsense_d)
let gate = v(rfg)
let current = i(vsense_d)
set wr_vecnames
set wr_singlescale
wrdata core_tone.dat gate current
.endc
.end
"""
    folder = context.folder / "blocks"
    run_deck(folder, "core_tone", deck)
    time, columns = read_table(folder / "core_tone.dat", ["gate", "current"])
    return _window_phasors(time, columns, ["gate", "current"], TONE_LEVELS, window,
                           ONE_TONE_SETTLE, ONE_TONE_PERIODS)


# follower into 50 ohm

def follower_y(context, op):
    sweeps = _two_port_sweeps("follower", "vi", "vo", "vsense_i", "vsense_o",
                              "wrdata follower_y2.dat y12 y22")
    deck = f"""* sf_buffer two-port, gate biased as the core's drain
{context.includes()}
vdd vdd 0 {{vdd}}
vbn vbn 0 dc {op["v_vbn"]:.10g}
vi i 0 dc {op["v_drn"]:.10g} ac 1
vo o 0 dc 0 ac 0
vsense_i i in 0
vsense_o o out 0
xbuf in out vbn vdd 0 sf_buffer
.control
op
let supply = -i(vdd)
echo "i_follower = $&supply"
{sweeps}
.endc
.end
"""
    folder = context.folder / "blocks"
    log = run_deck(folder, "follower_y", deck)
    frequency, matrix = _read_two_port(folder, "follower")
    return frequency, matrix, printed(log, "i_follower")


def follower_one_tone(context, op, core, loads):
    """Fundamentals of the drive, DRN and the output at each drive level, with sf_buffer
    alone into 50 ohm, driven by a current into DRN that sees the tank's impedance.

    The load at DRN is the core's passives, the core's fitted output admittance and DRN's
    wire load, returned to a rail at DRN's operating point so that the follower keeps its
    bias. The follower's gate current is nonlinear too, and the tank turns it into distortion
    at DRN.
    """
    window = ONE_TONE_SETTLE + ONE_TONE_PERIODS * PERIOD
    step = PERIOD / SAMPLES_PER_PERIOD
    stop = window * len(FOLLOWER_DRIVES)
    deck = f"""* sf_buffer one-tone sweep, driven at DRN through the tank
{context.includes("spice/coil.spice", "spice/easel_front.spice")}
vdd vdd 0 {{vdd}}
vrail rail 0 dc {op["v_drn"]:.10g}
vbn vbn 0 dc {op["v_vbn"]:.10g}
venv env 0 pwl({_staircase(FOLLOWER_DRIVES, window)})
bdrive 0 feed i = v(env) * sin(6.283185307e0 * {F0:.6e} * time)
vsense feed drn 0
xpass 0 drn 0 rail 0 core_passives
rcore drn rail {1 / core["g_out"]:.8g}
ccore drn 0 {core["c_out"]:.8g}
cw_drn drn 0 {loads["DRN"]:.6e}
xbuf drn out vbn vdd 0 sf_buffer
rload out 0 50
.options reltol=1e-4 klu
.control
save v(drn) v(out) i(vsense)
tran {step:.6e} {stop:.6e} 0 {step:.6e}
linearize v(drn) v(out) i(vsense)
let drive = i(vsense)
let drain = v(drn)
let output = v(out)
set wr_vecnames
set wr_singlescale
wrdata follower_tone.dat drive drain output
.endc
.end
"""
    folder = context.folder / "blocks"
    run_deck(folder, "follower_tone", deck)
    time, columns = read_table(folder / "follower_tone.dat", ["drive", "drain", "output"])
    return _window_phasors(time, columns, ["drive", "drain", "output"], FOLLOWER_DRIVES,
                           window, ONE_TONE_SETTLE, ONE_TONE_PERIODS)


# test switch and detector

def _test_path(context, loads):
    return f"""{context.includes("bench/board.spice")}
vdd vdd 0 {{vdd}}
xref iref vdd reference
* IDET leg, a copy of the core's MDET on a diode of the same size
xmirror iref iref 0 0 sky130_fd_pr__nfet_01v8 w=8.4 l=0.15 nf=2
+ ad=2.352 as=1.176 pd=17.92 ps=8.96
xleg idet iref 0 0 sky130_fd_pr__nfet_01v8 w=8.4 l=0.15 nf=2
+ ad=1.176 as=1.176 pd=8.96 ps=8.96
rten ten_drive ten 1k
rtenb tenb_drive tenb 1k
rselin selin_drive selin 1k
rselout selout_drive selout 1k
rmeter vdetp vdetn 10meg
cw_det det 0 {loads["DET"]:.6e}
xswitch tone rfg rfout det ten tenb selin selout vdd 0 test_switch
xdetector det idet ten vdetp vdetn vdd 0 env_detector"""


def switch_y(context, op, loads):
    """Admittances of the test switch at RFG, TEST_TONE and RFOUT in both modes."""
    vdd = context.vdd
    deck = f"""* test_switch admittances, normal mode then test mode
{_test_path(context, loads)}
vten ten_drive 0 dc 0
vtenb tenb_drive 0 dc {vdd}
vselin selin_drive 0 dc 0
vselout selout_drive 0 dc 0
vg g 0 dc {op["v_rfg"]:.10g} ac 1
vt t 0 dc 0 ac 0
vo o 0 dc 0 ac 0
vsense_g g rfg 0
vsense_t t tone 0
vsense_o o rfout 0
.control
set wr_vecnames
set wr_singlescale
ac {SWEEP}
let rfg = i(vsense_g)
wrdata switch_normal_rfg.dat rfg
alter vg acmag=0
alter vo acmag=1
ac {SWEEP}
let rfout = i(vsense_o)
wrdata switch_normal_rfout.dat rfout
alter vten dc={vdd}
alter vtenb dc=0
alter vselout dc={vdd}
ac {SWEEP}
let rfout = i(vsense_o)
wrdata switch_test_rfout.dat rfout
alter vselout dc=0
alter vselin dc={vdd}
alter vo acmag=0
alter vt acmag=1
ac {SWEEP}
let tone = i(vsense_t)
let rfg = i(vsense_g)
wrdata switch_test_tone.dat tone rfg
.endc
.end
"""
    folder = context.folder / "blocks"
    run_deck(folder, "switch_y", deck)
    frequency, normal_rfg = read_table(folder / "switch_normal_rfg.dat", ["rfg"], True)
    _, normal_rfout = read_table(folder / "switch_normal_rfout.dat", ["rfout"], True)
    _, test_rfout = read_table(folder / "switch_test_rfout.dat", ["rfout"], True)
    _, test_tone = read_table(folder / "switch_test_tone.dat", ["tone", "rfg"], True)
    index = point_index(frequency, F0)
    return {
        "normal_rfg": normal_rfg["rfg"][index],
        "normal_rfout": normal_rfout["rfout"][index],
        "test_rfout": test_rfout["rfout"][index],
        "test_tone": test_tone["tone"][index],
        "test_transfer": test_tone["rfg"][index],
    }


def detector_steps(context, op, loads):
    """Detector step against the peak at DET, from the tone tap and from RFOUT."""
    vdd = context.vdd
    levels = len(TAP_LEVELS)
    if len(OUT_LEVELS) != levels:
        raise MeasurementError("tap and output sweeps must have as many levels")
    # Two windows with the tone off begin each side, and the second is the baseline: the
    # first still carries the select switch's step.
    half = (levels + 2) * DETECTOR_WINDOW
    step = PERIOD / SAMPLES_PER_PERIOD
    tap = _staircase([0.0, 0.0] + TAP_LEVELS, DETECTOR_WINDOW)
    out_points = ["0 0"]
    for index, level in enumerate([0.0, 0.0] + OUT_LEVELS):
        start = half + index * DETECTOR_WINDOW
        out_points.append(f"{start + 0.1e-9:.6e} {level:.6e}")
        out_points.append(f"{start + DETECTOR_WINDOW:.6e} {level:.6e}")
    deck = f"""* test_switch and env_detector: detector step against level
{_test_path(context, loads)}
venv env 0 pwl({tap} {half + 0.1e-9:.6e} 0)
xtone tone env tester_tone
vlevel level 0 pwl({" ".join(out_points)})
xfollow rfout level tester_tone
rport rfout 0 50
* amplifier input as the coupler sees it, held at its bias
rbias rfg gbias 40k
vgbias gbias 0 {op["v_rfg"]:.10g}
cgate rfg 0 300f
xlg rfg port coil l=8.4n q=30
rsource port 0 50
vten ten_drive 0 dc {vdd}
vtenb tenb_drive 0 dc 0
vselin selin_drive 0 pwl(0 {vdd} {half:.6e} {vdd} {half + 0.2e-9:.6e} 0)
vselout selout_drive 0 pwl(0 0 {half + 0.3e-9:.6e} 0 {half + 0.5e-9:.6e} {vdd})
.include {context.root / "spice/coil.spice"}
* A step is a few mV on a node near 0.3 V, which the default vntol would bias.
.options reltol=1e-4 vntol=1e-8 klu
.control
save v(vdetp) v(vdetn) v(det) v(tone) v(rfout)
tran {step:.6e} {2 * half:.6e} 0 {step:.6e}
linearize v(vdetp) v(vdetn) v(det) v(tone) v(rfout)
let reading = v(vdetp) - v(vdetn)
let det = v(det)
let tone = v(tone)
let rfout = v(rfout)
set wr_vecnames
set wr_singlescale
wrdata detector.dat reading det tone rfout
.endc
.end
"""
    folder = context.folder / "blocks"
    run_deck(folder, "detector", deck)
    time, columns = read_table(folder / "detector.dat", ["reading", "det", "tone", "rfout"])

    results = {}
    for side, source, offset in (("tap", "tone", 0.0), ("out", "rfout", half)):
        readings, det, drive = [], [], []
        for index in range(1, levels + 2):
            start = offset + index * DETECTOR_WINDOW + DETECTOR_SETTLE
            stop = start + DETECTOR_PERIODS * PERIOD
            window = (time >= start) & (time < stop)
            readings.append(float(np.mean(columns["reading"][window])))
            if index > 1:
                det.append(abs(dft_phasor(time, columns["det"], F0, start,
                                              DETECTOR_PERIODS)))
                drive.append(abs(dft_phasor(time, columns[source], F0, start,
                                                DETECTOR_PERIODS)))
        steps = np.array(readings[1:]) - readings[0]
        results[side] = {"steps": steps, "det": np.array(det), "drive": np.array(drive)}
    return results
