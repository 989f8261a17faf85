"""Running `signoff sim` and reading what it prints."""

import os
import re
import subprocess
import sys
from dataclasses import dataclass, field
from pathlib import Path

from sweeps.project import ROOT, SweepError

NUMBER = r"[+-]?(?:\d+\.?\d*|\.\d+)(?:[eE][+-]?\d+)?"
FIGURE = re.compile(rf"([\w.+-]+)=({NUMBER})")
FIGURE_RANGE = re.compile(rf"([\w.+-]+)=({NUMBER})\.\.({NUMBER})\(sigma ({NUMBER})\)")
ROW = re.compile(r"row ([\w.+-]+), (met|missed|measured|not measured)( on the schematic)?: (.+)")
ROW_VALUE = re.compile(rf"({NUMBER})(?: ([^()]+?))? \(([^()]+)\) at ([^;]+)(?:; (.+))?")
CLOSING = re.compile(r"Not a sign-off\. (.+); runs in (.+)")
POST_LINE = re.compile(rf"([\w.+-]+) = ({NUMBER})")


@dataclass
class Verdict:
    row: str
    status: str
    on_schematic: bool
    printed: str
    value: str = ""
    unit: str = ""
    limits: str = ""
    where: str = ""

    @property
    def text(self):
        """The row's line as signoff printed it, less the leading 'row '."""
        return f"{self.row}, {self.status}{' on the schematic' * self.on_schematic}: {self.printed}"


@dataclass
class SimOutput:
    bench: str
    corner: str
    figures: dict = field(default_factory=dict)
    fault: str = ""
    mismatch: dict = field(default_factory=dict)
    mismatch_fault: str = ""
    verdicts: list = field(default_factory=list)
    schematic_cells: list = field(default_factory=list)
    other_cells: list = field(default_factory=list)
    folder: str = ""


def parse_figures(text, ranges=False):
    """name=value pairs as signoff prints them, or None when the text is not made of them only."""
    figures = {}
    for token in text.split(", "):
        match = FIGURE.fullmatch(token) or (ranges and FIGURE_RANGE.fullmatch(token))
        if not match:
            return None
        figures[match.group(1)] = match.group(2) if match.re is FIGURE else match.groups()[1:]
    return figures


def parse_verdict(line):
    match = ROW.fullmatch(line)
    if not match:
        return None
    name, status, schematic, printed = match.groups()
    verdict = Verdict(name, status, bool(schematic), printed)
    if status == "not measured":
        return verdict

    value = ROW_VALUE.fullmatch(printed)
    if not value:
        raise SweepError(f"row {name}: cannot read value and limit from {printed!r}")
    verdict.value, unit, verdict.limits, verdict.where, _ = value.groups()
    verdict.unit = unit or ""
    return verdict


def parse_sim(stdout, bench, corner):
    """Read the output of one `signoff sim CONFIG BENCH --corner CORNER` call."""
    output = SimOutput(bench, corner)
    nominal = mismatch = closing = None
    for line in stdout.splitlines():
        if not line.strip():
            continue
        # a row with `at` values names them after the corner, e.g. "stress tt vdd=1.89: "
        heading = re.match(rf"{re.escape(bench)} {re.escape(corner)}((?: [\w.]+=[^ :]+)*)"
                           r"( mismatch)?: ", line)
        if heading and heading.group(2):
            if mismatch is not None:
                raise SweepError(f"two mismatch lines for {bench} at {corner}")
            mismatch = line[heading.end():]
        elif heading:
            if nominal is not None:
                raise SweepError(f"two figure lines for {bench} at {corner}")
            nominal = line[heading.end():]
        elif (verdict := parse_verdict(line)) is not None:
            output.verdicts.append(verdict)
        elif (match := CLOSING.fullmatch(line)) and closing is None:
            closing = match
        else:
            raise SweepError(f"unread line from signoff sim {bench} at {corner}: {line!r}")

    if closing is None:
        raise SweepError(f"signoff sim {bench} at {corner} printed no closing line")
    if nominal is None and mismatch is None:
        raise SweepError(f"signoff sim {bench} at {corner} printed no figures")

    netlists, output.folder = closing.groups()
    if netlists.startswith("Schematic of "):
        output.schematic_cells = netlists.removeprefix("Schematic of ").split(", ")
    elif netlists not in ("Configured netlists", "Extracted netlists"):
        raise SweepError(f"unknown netlists in signoff's closing line: {netlists!r}")

    # a figure line that is not all figures is the run's fault, as signoff words it
    if nominal is not None:
        output.figures = parse_figures(nominal) or {}
        output.fault = "" if output.figures else nominal or "an empty figure line"
    if mismatch is not None:
        output.mismatch = parse_figures(mismatch, ranges=True) or {}
        output.mismatch_fault = "" if output.mismatch else mismatch or "an empty figure line"
    return output


def read_post_figures(path):
    """The 'name = number' lines that a post script printed into its log."""
    path = Path(path)
    try:
        lines = path.read_text().splitlines()
    except FileNotFoundError:
        raise SweepError(f"{path}: file not found") from None
    figures = {}
    for number, line in enumerate(lines, start=1):
        if not line.strip():
            continue
        match = POST_LINE.fullmatch(line.strip())
        if not match:
            raise SweepError(f"{path}:{number}: not a 'name = number' line: {line!r}")
        figures[match.group(1)] = float(match.group(2))
    if not figures:
        raise SweepError(f"{path}: no figure")
    return figures


def call_signoff(command):
    """Run a signoff command from the project root; returns the finished process and all that
    it printed. An exit other than 0 (signed off) or 1 (something missed) fails.

    The benches' post scripts call python3 by name, so this interpreter's folder goes first on
    PATH: run from build/venv, they then find scikit-rf as CI's do.
    """
    path = os.pathsep.join([str(Path(sys.executable).parent), os.environ.get("PATH", "")])
    try:
        result = subprocess.run(command, cwd=ROOT, env=dict(os.environ, PATH=path),
                                capture_output=True, text=True)
    except FileNotFoundError:
        raise SweepError("signoff is not on PATH") from None
    said = f"{result.stdout}{result.stderr}".strip()
    if result.returncode not in (0, 1):
        raise SweepError(f"{' '.join(command)} exited {result.returncode}: {said}")
    return result, said


def run_sim(config, bench, corner, out, samples, cores):
    """Run one bench at one corner into its own folder, and read what signoff printed."""
    command = ["signoff", "sim", str(config), bench, "--corner", corner,
               "--samples", str(samples), "-j", str(cores), "--out", str(out)]

    result, said = call_signoff(command)
    if result.stderr.strip():
        raise SweepError(f"{' '.join(command)} wrote to stderr: {said}")
    try:
        output = parse_sim(result.stdout, bench, corner)
    except SweepError as error:
        raise SweepError(f"{error}\n{said}") from None

    failed = bool(output.fault or output.mismatch_fault)
    unmet = any(verdict.status in ("missed", "not measured") for verdict in output.verdicts)
    if result.returncode == 0 and failed or result.returncode == 1 and not (failed or unmet):
        raise SweepError(f"{' '.join(command)} exited {result.returncode}, "
                         f"which its printed figures and rows do not explain: {said}")

    # signoff prints the schematic cells only; the netlists folder names the others
    netlists = ROOT / out / "netlists"
    output.other_cells = sorted(path.name.split(".")[0] for path in netlists.glob("*.spice")
                                if not path.name.endswith(".schematic.spice"))
    if not output.schematic_cells and not output.other_cells:
        raise SweepError(f"{netlists}: no netlist of any cell")
    return output
