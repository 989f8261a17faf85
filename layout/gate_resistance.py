"""Gate resistance of the drawn fingers, from the GDS, added to an extracted netlist.

Magic's resistance extraction does not see the poly along a gate finger, so each finger of a
named gate net gets a resistor in series with its gate: the distributed poly (W / (3 L) squares
contacted at one end, W / (12 L) at both), and its share of the licons and mcons that join the
gate poly to metal. The contacts of a gate poly are taken in parallel for all its fingers, which
is exact when every finger end sees the same share of them.
"""

import re
from dataclasses import dataclass
from pathlib import Path

# GDS layers
POLY = (66, 20)
RPM = (86, 20)
DIFF = (65, 20)
LICON = (66, 44)
LI = (67, 20)
MCON = (67, 44)
MET1 = (68, 20)
VIA1 = (68, 44)
MET2 = (69, 20)
LABELS = [(67, 5), (68, 5), (69, 5)]

# How far past a finger's end a licon still counts as contacting that end, um
END_REACH = 0.6


class GateError(Exception):
    pass


@dataclass(frozen=True)
class Sheet:
    """Sheet and contact resistances, ohm: poly a square, one licon on poly, one mcon."""
    poly: float
    licon: float
    mcon: float


# The kit's r+c cards at res high, which our slow corners use. One netlist serves every corner,
# so the slow values are taken and the figure is pessimistic at tt and ff.
SLOW = Sheet(poly=53.52, licon=213.88, mcon=18.61)
TYPICAL = Sheet(poly=48.2, licon=145.28, mcon=9.3)


@dataclass(frozen=True)
class Gate:
    """The drawn fingers of one gate net and the contacts that feed them."""
    net: str
    fingers: int
    width: float
    length: float
    ends: int
    licons: int
    mcons: int


def finger_resistance(gate, sheet=SLOW):
    """Series resistance of one finger's gate, ohm."""
    if gate.ends not in (1, 2):
        raise GateError(f"{gate.net}: a finger has 1 or 2 contacted ends, not {gate.ends}")
    if min(gate.fingers, gate.licons, gate.mcons) < 1:
        raise GateError(f"{gate.net}: no fingers or no contacts")
    squares = gate.width / gate.length / (3 if gate.ends == 1 else 12)
    contacts = (sheet.licon / gate.licons + sheet.mcon / gate.mcons) * gate.fingers
    return sheet.poly * squares + contacts


def drawn_gates(gds_path, nets, top):
    """Gate geometry of each named net in the drawing."""
    import klayout.db as db

    from layout.draw import read_cell

    path = Path(gds_path)
    layout, cell = read_cell(path, top, GateError)
    l2n = db.LayoutToNetlist(db.RecursiveShapeIterator(layout, cell, []))

    def layer(pair, name):
        index = layout.find_layer(*pair)
        if index is None:
            index = layout.layer(*pair)
        return l2n.make_layer(index, name)

    # Resistor bodies and heads lie under rpm, and are no gate poly.
    gate_poly = layer(POLY, "poly") - layer(RPM, "rpm")
    l2n.register(gate_poly, "gate_poly")
    diff = layer(DIFF, "diff")
    conductors = [gate_poly, layer(LICON, "licon"), layer(LI, "li"), layer(MCON, "mcon"),
                  layer(MET1, "met1"), layer(VIA1, "via1"), layer(MET2, "met2")]
    licon, mcon = conductors[1], conductors[3]
    for lower, upper in zip(conductors, conductors[1:]):
        l2n.connect(lower)
        l2n.connect(lower, upper)
    l2n.connect(conductors[-1])
    for label, conductor in zip(LABELS, conductors[2::2]):
        index = layout.find_layer(*label)
        if index is not None:
            text = l2n.make_text_layer(index, f"label_{label[0]}")
            l2n.connect(conductor, text)
    l2n.extract_netlist()
    circuit = l2n.netlist().circuit_by_name(top)

    gates = {}
    for name in nets:
        net = circuit.net_by_name(name)
        if net is None:
            raise GateError(f"{path}: no net labelled {name}")
        poly = l2n.shapes_of_net(net, gate_poly, True)
        gates[name] = _gate(name, poly, poly & diff, l2n.shapes_of_net(net, licon, True).interacting(poly),
                            l2n.shapes_of_net(net, mcon, True).interacting(poly), layout.dbu)
    return gates


def _gate(name, poly, channels, licons, mcons, unit):
    import klayout.db as db

    if channels.is_empty():
        raise GateError(f"net {name}: no gate over diffusion")
    sizes, ends = set(), set()
    fingers = 0
    reach = int(round(END_REACH / unit))
    for channel in channels.each_merged():
        box = channel.bbox()
        if not channel.is_box():
            raise GateError(f"net {name}: a channel that is not a rectangle at {box}")
        if box.height() < box.width():
            raise GateError(f"net {name}: a horizontal finger at {box}; fingers are drawn vertical")
        fingers += 1
        sizes.add((round(box.height() * unit, 4), round(box.width() * unit, 4)))
        contacted = 0
        for low, high in ((box.top, box.top + reach), (box.bottom - reach, box.bottom)):
            window = db.Region(db.Box(box.left - reach // 2, low, box.right + reach // 2, high))
            if not (licons & window).is_empty():
                contacted += 1
        ends.add(contacted)
    if len(sizes) != 1 or len(ends) != 1:
        raise GateError(f"net {name}: fingers differ in size {sorted(sizes)} or in contacted ends {sorted(ends)}")
    (width, length), = sizes
    (count,) = ends
    if count == 0:
        raise GateError(f"net {name}: fingers with no contact near either end")
    return Gate(name, fingers, width, length, count, licons.count(), mcons.count())


NUMBER = re.compile(r"([+-]?(?:\d+\.?\d*|\.\d+)(?:[eE][+-]?\d+)?)")


def _parameter(words, key, where):
    for word in words:
        if word.lower().startswith(key + "="):
            value = word.split("=", 1)[1]
            if not NUMBER.fullmatch(value):
                raise GateError(f"{where}: garbled {key} in {word!r}")
            return float(value)
    raise GateError(f"{where}: MOS without {key}=")


def add_gate_resistance(text, gates, sheet=SLOW, where="netlist"):
    """The netlist with a resistor in series with the gate of every finger on the gates' nets."""
    values = {name.upper(): finger_resistance(gate, sheet) for name, gate in gates.items()}
    found = {name: 0 for name in values}
    lines = []
    for number, line in enumerate(_joined(text), start=1):
        words = line.split()
        if not words or words[0][0] not in "xXmM":
            lines.append(line)
            continue
        settings = next((index for index, word in enumerate(words) if "=" in word), len(words))
        if settings < 2 or "fet" not in words[settings - 1].lower():
            lines.append(line)
            continue
        if settings != 6:
            raise GateError(f"{where}:{number}: a MOS needs four nodes and a model: {line!r}")
        gate_net = words[2].upper()
        if gate_net not in values:
            lines.append(line)
            continue
        gate = gates[next(name for name in gates if name.upper() == gate_net)]
        width, length = _parameter(words, "w", f"{where}:{number}"), _parameter(words, "l", f"{where}:{number}")
        if abs(width / gate.width - 1) > 0.01 or abs(length / gate.length - 1) > 0.01:
            raise GateError(f"{where}:{number}: w={width} l={length} on {words[2]}, drawn"
                            f" {gate.width} by {gate.length}")
        found[gate_net] += 1
        inner = f"{words[2]}_gate{found[gate_net]}"
        lines.append(" ".join([words[0], words[1], inner] + words[3:]))
        lines.append(f"Rgate_{words[2]}_{found[gate_net]} {words[2]} {inner} {values[gate_net]:.4f}")
    for name, gate in gates.items():
        if found[name.upper()] != gate.fingers:
            raise GateError(f"{where}: {found[name.upper()]} devices on {name}, {gate.fingers} fingers drawn")
    return "\n".join(lines) + "\n"


def _joined(text):
    """Lines with SPICE continuations joined."""
    lines = []
    for line in text.splitlines():
        if line.startswith("+"):
            if not lines:
                raise GateError("netlist starts with a continuation line")
            lines[-1] += " " + line[1:].strip()
        else:
            lines.append(line)
    return lines
