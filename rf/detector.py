"""Test-mode gain from the envelope detector's steps."""

import math
import tomllib
from pathlib import Path

from rf.errors import MeasurementError
from rf.textio import parse_number, read_lines

READING_NAMES = ("d_in_off", "d_in_on", "d_out_on", "d_out_off")
MIN_STEP = 1e-3


def read_readings(path):
    """Read the four detector window averages (volts) as a dict."""
    readings = {}
    for number, line in enumerate(read_lines(path), start=1):
        if not line.strip() or line.lstrip().startswith("#"):
            continue
        where = f"{path}:{number}"
        words = line.split()
        if len(words) != 2:
            raise MeasurementError(f"{where}: expected 'name value'")
        name, value = words
        if name not in READING_NAMES:
            raise MeasurementError(f"{where}: unknown reading {name!r}")
        if name in readings:
            raise MeasurementError(f"{where}: {name} given twice")
        readings[name] = parse_number(value, where)

    missing = [name for name in READING_NAMES if name not in readings]
    if missing:
        raise MeasurementError(f"{path}: missing {', '.join(missing)}")
    return readings


def detector_steps(readings):
    """Tone-on minus tone-off steps at the tone tap and at the amplifier output, in volts."""
    step_in = readings["d_in_on"] - readings["d_in_off"]
    step_out = readings["d_out_on"] - readings["d_out_off"]
    for name, step in (("input", step_in), ("output", step_out)):
        if not abs(step) >= MIN_STEP:
            raise MeasurementError(
                f"detector {name} step is {step * 1e3:.4f} mV, under {MIN_STEP * 1e3:g} mV"
            )

    # the detector's polarity is free, but both steps must share it
    if (step_in > 0) != (step_out > 0):
        raise MeasurementError(
            f"detector steps have opposite signs (input {step_in * 1e3:.4f} mV,"
            f" output {step_out * 1e3:.4f} mV)"
        )
    return step_in, step_out


def step_ratio_db(step_in, step_out):
    # a squaring detector reads power, so the ratio takes 10 log10
    return 10 * math.log10(step_out / step_in)


def read_calibration(path):
    path = Path(path)
    try:
        with path.open("rb") as handle:
            table = tomllib.load(handle)
    except FileNotFoundError:
        raise MeasurementError(f"{path}: calibration file not found") from None
    except (OSError, tomllib.TOMLDecodeError, UnicodeDecodeError) as error:
        raise MeasurementError(f"{path}: cannot read calibration ({error})") from None

    k_db = table.get("k_db")
    if k_db is None:
        raise MeasurementError(f"{path}: no k_db")
    if isinstance(k_db, bool) or not isinstance(k_db, (int, float)) or not math.isfinite(k_db):
        raise MeasurementError(f"{path}: k_db is not a finite number ({k_db!r})")
    return float(k_db)
