"""The project's configuration as the sweeps read it."""

import subprocess
import tomllib
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
CONFIG = "signoff/easel_front.toml"
INPUTS = ["bench", "spice", "rf", "signoff/*.toml", "tester", "layout"]


class SweepError(Exception):
    """A run, a file or a line that the sweep cannot read; the sweep must fail."""


def read_toml(path):
    path = ROOT / path
    try:
        return tomllib.loads(path.read_text())
    except FileNotFoundError:
        raise SweepError(f"{path}: file not found") from None
    except tomllib.TOMLDecodeError as error:
        raise SweepError(f"{path}: {error}") from None


def load(path=CONFIG):
    """The configuration with its included files added in, as signoff adds them up."""
    settings = read_toml(path)
    includes = settings.pop("include", [])
    for name in [includes] if isinstance(includes, str) else includes:
        for key, value in load(name).items():
            own = settings.get(key)
            if isinstance(own, list) and isinstance(value, list):
                settings[key] = value + own
            elif isinstance(own, dict) and isinstance(value, dict):
                settings[key] = value | own
            else:
                settings.setdefault(key, value)
    return settings


def rows_of(settings, bench):
    return [row for row in settings.get("spec", []) if row.get("figure", "").split(".")[0] == bench]


def describe_netlists(settings, other_cells):
    """Words for the netlists of a run, given the cells that it did not take as schematics."""
    if not other_cells:
        return "schematic"
    library = settings.get("library", {})
    own = {entry.get("name"): entry for entry in settings.get("cell", [])}
    words = []
    for cell in other_cells:
        keys = library | own.get(cell, {})
        if keys.get("extracted"):
            words.append(f"{cell} extracted layout ({keys['extracted'].replace('{cell}', cell)})")
        elif keys.get("layout"):
            words.append(f"{cell} extracted layout")
        else:
            words.append(f"{cell} configured netlist")
    if set(library.get("cells", [])) <= set(other_cells):
        return ", ".join(words)
    return ", ".join(words) + ", schematic for the rest"


def source_state(inputs=INPUTS):
    """Words naming the commit that a record's runs were made from, and the inputs changed since."""
    try:
        head = subprocess.run(["git", "rev-parse", "--short", "HEAD"], cwd=ROOT,
                              capture_output=True, text=True, check=True).stdout.strip()
        status = subprocess.run(["git", "status", "--porcelain", "--untracked-files=all", "--",
                                 *inputs], cwd=ROOT, capture_output=True, text=True,
                                check=True).stdout
    except (OSError, subprocess.CalledProcessError) as error:
        raise SweepError(f"cannot read the commit of {ROOT}: {error}") from None

    changed = sorted(line[3:] for line in status.splitlines() if line.strip())
    if not changed:
        return f"commit {head}, with no change to {', '.join(inputs)}"
    return f"commit {head} with these files changed or added: {', '.join(changed)}"


def state_words(start, end):
    """A sentence naming the sources of a record's runs, or saying that they moved meanwhile."""
    if start == end:
        return f"The runs were made from {start}."
    return (f"The sources changed while the runs were made: they started from {start}, and ended "
            f"at {end}. Such a record must be made again.")
