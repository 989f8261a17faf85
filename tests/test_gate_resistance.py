import re

import pytest

from layout.draw import Sheet as Drawing, gate_bar, row
from layout.gate_resistance import (
    SLOW,
    TYPICAL,
    Gate,
    GateError,
    Sheet,
    add_gate_resistance,
    drawn_gates,
    finger_resistance,
)
from conftest import ROOT

OWN = ROOT / "build/extracted/lna_core.own.spice"


# the formula

def test_known_finger():
    gate = Gate("G", fingers=2, width=4.2, length=0.15, ends=2, licons=4, mcons=2)
    # 10 x 28 / 12 squares of poly, then (100 / 4 + 10 / 2) ohm shared by two fingers
    assert finger_resistance(gate, Sheet(poly=10, licon=100, mcon=10)) == pytest.approx(23.3333 + 60, abs=1e-3)


def test_one_end_has_four_times_the_poly():
    poly_only = Sheet(poly=48.2, licon=0, mcon=0)
    one = Gate("G", fingers=1, width=4.2, length=0.15, ends=1, licons=1, mcons=1)
    both = Gate("G", fingers=1, width=4.2, length=0.15, ends=2, licons=1, mcons=1)
    assert finger_resistance(one, poly_only) == pytest.approx(4 * finger_resistance(both, poly_only))
    assert finger_resistance(one, poly_only) == pytest.approx(48.2 * 28 / 3)


def test_core_drawn_with_one_end_at_typical():
    # 72 fingers, one licon and one mcon for the two fingers of a stripe: about 760 ohm a finger
    gate = Gate("RFG", fingers=72, width=4.2, length=0.15, ends=1, licons=36, mcons=36)
    assert finger_resistance(gate, TYPICAL) == pytest.approx(759.03, abs=0.01)
    assert finger_resistance(gate, SLOW) == pytest.approx(964.5, abs=0.01)


def test_bad_geometry_fails():
    with pytest.raises(GateError):
        finger_resistance(Gate("G", 2, 4.2, 0.15, 3, 4, 4))
    with pytest.raises(GateError):
        finger_resistance(Gate("G", 2, 4.2, 0.15, 2, 0, 4))


# the drawing

def draw_fingers(path, both_ends):
    sheet = Drawing("probe")
    drawn = row(sheet, 0.0, 0.0, 4, 2.0, 0.15, 0.28)
    bars = [gate_bar(sheet, drawn["gates"], 2.0)]
    if both_ends:
        bars.append(gate_bar(sheet, drawn["gates"], 0.0, below=True))
    bus = bars[0][0]
    sheet.label("met1", "G", (bus[0] + bus[2]) / 2, (bus[1] + bus[3]) / 2)
    if both_ends:
        low = bars[1][0]
        sheet.box("met1", bus[0] - 1.0, low[1], bus[0] - 0.6, bus[3])
        for bar in (bus, low):
            sheet.box("met1", bus[0] - 1.0, bar[1], bar[0] + 0.1, bar[3])
    sheet.save(str(path))
    return sum(bar[1] for bar in bars), sum(bar[2] for bar in bars)


@pytest.mark.parametrize("both_ends", [False, True])
def test_drawn_gate(tmp_path, both_ends):
    gds = tmp_path / "probe.gds"
    licons, mcons = draw_fingers(gds, both_ends)
    gate = drawn_gates(gds, ["G"], "probe")["G"]
    assert gate == Gate("G", fingers=4, width=2.0, length=0.15, ends=2 if both_ends else 1,
                        licons=licons, mcons=mcons)


def test_drawn_gate_fails_on_unknown_net(tmp_path):
    gds = tmp_path / "probe.gds"
    draw_fingers(gds, True)
    with pytest.raises(GateError, match="no net labelled"):
        drawn_gates(gds, ["RFG"], "probe")


def test_drawn_gate_fails_without_layout(tmp_path):
    with pytest.raises(GateError, match="not found"):
        drawn_gates(tmp_path / "missing.gds", ["G"], "probe")


# the netlist

GATES = {"RFG": Gate("RFG", fingers=2, width=4.2, length=0.15, ends=2, licons=4, mcons=4)}
NETLIST = """\
.subckt probe RFG LS MID VDD VSS
X0 MID RFG LS VSS sky130_fd_pr__nfet_01v8 ad=0.588 pd=4.48 as=0.588 ps=4.48 w=4.2 l=0.15
X1 MID RFG LS VSS sky130_fd_pr__nfet_01v8 ad=0.588 pd=4.48 as=0.588 ps=4.48
+ w=4.2 l=0.15
X2 RFG VSS VSS sky130_fd_pr__res_high_po w=0.35 l=42
X3 VDD MID VSS VSS sky130_fd_pr__nfet_01v8 w=4.2 l=0.15
C0 RFG VSS 3f
.ends
"""


def test_every_finger_gets_its_resistor():
    text = add_gate_resistance(NETLIST, GATES)
    value = finger_resistance(GATES["RFG"])
    resistors = re.findall(r"^Rgate\S* RFG (RFG_gate\d) (\S+)$", text, re.M)
    assert [name for name, _ in resistors] == ["RFG_gate1", "RFG_gate2"]
    assert all(float(ohms) == pytest.approx(value, abs=1e-3) for _, ohms in resistors)
    assert "X0 MID RFG_gate1 LS VSS" in text and "X1 MID RFG_gate2 LS VSS" in text
    assert "X2 RFG VSS VSS sky130_fd_pr__res_high_po" in text
    assert "X3 VDD MID VSS VSS" in text


@pytest.mark.parametrize("garble", [
    ("w=4.2 l=0.15\nX2", "l=0.15\nX2"),                       # a finger without w
    ("X0 MID RFG LS VSS sky130", "X0 MID RFG LS sky130"),     # a node missing
    ("w=4.2 l=0.15\nX2", "w=4.2x l=0.15\nX2"),                # a garbled width
    ("w=4.2 l=0.15\nX2", "w=2.1 l=0.15\nX2"),                 # not the drawn finger
    ("X1 MID RFG LS VSS", "X1 MID RFB LS VSS"),               # a finger on another net
])
def test_garbled_netlist_fails(garble):
    with pytest.raises(GateError):
        add_gate_resistance(NETLIST.replace(*garble), GATES)


# the built core

def test_core_gate_resistance_within_five_ohm():
    text = OWN.read_text()
    for net in ("RFG", "VG2"):
        values = [float(value) for value in re.findall(rf"^Rgate_{net}_\d+ {net} \S+ (\S+)$", text, re.M)]
        assert len(values) == 72, f"{net}: {len(values)} gate resistors"
        assert 1 / sum(1 / value for value in values) <= 5.0
