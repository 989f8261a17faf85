"""Running the model bench's own decks in ngspice and reading what they write."""

import os
import re
import subprocess
from pathlib import Path

from rf.errors import MeasurementError
from rf.textio import parse_number, read_lines, read_wrdata

# the lines of signoff's own .spiceinit that change results
SPICEINIT = [
    "set num_threads=1",
    "set ng_nomodcheck",
    "set norefvalue",
    "set numdgt=10",
    "set ngbehavior=hsa",
]
ERROR = re.compile(r"^\s*(error|fatal)\b|\berror:|no such vector|simulation\(s\) aborted|"
                   r"timestep too small|singular matrix", re.I | re.M)
MINUTES = 10


class SimulationError(Exception):
    pass


def run_deck(folder, name, text, osdi=None):
    """Write NAME.sp in folder, run it, and return its log. Any ngspice error raises."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    init = SPICEINIT + ([f"osdi {osdi}"] if osdi else [])
    # Block runs share a folder and may run side by side, so an equal file is left alone.
    spiceinit = folder / ".spiceinit"
    text_init = "\n".join(init) + "\n"
    if not spiceinit.exists() or spiceinit.read_text() != text_init:
        spiceinit.write_text(text_init)
    deck = folder / f"{name}.sp"
    deck.write_text(text)
    log = folder / f"{name}.log"
    environment = {**os.environ, "SPICE_USERINIT_DIR": str(folder)}
    try:
        result = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, env=environment,
                                capture_output=True, text=True, timeout=MINUTES * 60)
    except subprocess.TimeoutExpired:
        raise SimulationError(f"{deck}: no result in {MINUTES} minutes") from None
    output = result.stdout + result.stderr
    log.write_text(output)
    if result.returncode != 0:
        raise SimulationError(f"{deck}: ngspice exit {result.returncode}, see {log}")
    if match := ERROR.search(output):
        raise SimulationError(f"{deck}: '{match.group(0).strip()}' in {log}")
    return output


def read_table(path, names, complex_values=False):
    """Columns of a wrdata file written with wr_vecnames and wr_singlescale.

    Returns the scale and a dict of the named vectors; complex vectors take two columns.
    """
    scale = read_lines(path)[0].split()[:1]
    width = 2 if complex_values else 1
    data = read_wrdata(path, scale + [name for name in names for _ in range(width)])
    if not len(data):
        raise MeasurementError(f"{path}: no data rows")
    columns = {}
    for index, name in enumerate(names):
        start = 1 + width * index
        columns[name] = data[:, start] + 1j * data[:, start + 1] if complex_values \
            else data[:, start]
    return data[:, 0], columns


def printed(log, name):
    """The value of 'name = number' in an ngspice log; exactly one such line must exist."""
    found = re.findall(rf"^{re.escape(name)} = (\S+)\s*$", log, re.M)
    if len(found) != 1:
        raise MeasurementError(f"{len(found)} lines '{name} = ...' in the log, expected one")
    return parse_number(found[0], name)
