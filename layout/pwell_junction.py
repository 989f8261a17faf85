"""M2's p-well to deep n-well junction: its drawn size, and the extracted netlist without it."""

import re
from pathlib import Path

# Magic's "defaultoverlap pwell well dnwell dwell 120" in sky130A.tech, aF/um2
OVERLAP_F_PER_UM2 = 0.12e-15

# GDS layers
DNWELL = (64, 18)
NWELL = (64, 20)
# from a tap up to met1, with the labels on li and met1
CONDUCTORS = [(65, 44), (66, 44), (67, 20), (67, 44), (68, 20)]
LABELS = {(67, 5): (67, 20), (68, 5): (68, 20)}

BODY = "B2"
SUPPLY = "VDD"

SUFFIX = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "a": 1e-18}
VALUE = re.compile(r"([+-]?(?:\d+\.?\d*|\.\d+)(?:[eE][+-]?\d+)?)([a-zA-Z]*)")


class JunctionError(Exception):
    pass


def tub_geometry(gds_path, top="lna_core", body=BODY):
    """Area (um2) and perimeter (um) of the p-well inside a deep n-well whose tap is on the body net.

    The core has a second tub (the clamps'), whose overlap Magic's netlist keeps, so the tub is
    found by its tap's net and not taken as every p-well over deep n-well."""
    import klayout.db as db

    from layout.draw import read_cell

    path = Path(gds_path)
    layout, cell = read_cell(path, top, JunctionError)

    def region(layer):
        index = layout.find_layer(*layer)
        if index is None:
            return db.Region()
        return db.Region(cell.begin_shapes_rec(index)).merged()

    tubs = region(DNWELL) - region(NWELL)
    if tubs.is_empty():
        raise JunctionError(f"{path}: no p-well inside a deep n-well")

    l2n = db.LayoutToNetlist(db.RecursiveShapeIterator(layout, cell, []))

    def layer(pair):
        index = layout.find_layer(*pair)
        return l2n.make_layer(layout.layer(*pair) if index is None else index, f"layer_{pair[0]}_{pair[1]}")

    conductors = {pair: layer(pair) for pair in CONDUCTORS}
    chain = list(conductors.values())
    for lower, upper in zip(chain, chain[1:]):
        l2n.connect(lower)
        l2n.connect(lower, upper)
    l2n.connect(chain[-1])
    for label, carrier in LABELS.items():
        index = layout.find_layer(*label)
        if index is not None:
            l2n.connect(conductors[carrier], l2n.make_text_layer(index, f"label_{label[0]}"))
    l2n.extract_netlist()
    net = l2n.netlist().circuit_by_name(top).net_by_name(body)
    if net is None:
        raise JunctionError(f"{path}: no net labelled {body}")
    taps = l2n.shapes_of_net(net, conductors[CONDUCTORS[0]], True)
    tub = tubs.interacting(taps)
    if tub.count() != 1:
        raise JunctionError(f"{path}: {tub.count()} p-wells over deep n-well hold a tap of {body}, not one")
    unit = layout.dbu
    return tub.area() * unit * unit, tub.perimeter() * unit


def parse_value(token, where):
    match = VALUE.fullmatch(token)
    if not match:
        raise JunctionError(f"{where}: garbled value {token!r}")
    number, suffix = match.groups()
    suffix = suffix.lower()
    if suffix.startswith("meg"):
        scale = 1e6
    elif suffix == "":
        scale = 1.0
    elif suffix[0] in SUFFIX:
        scale = SUFFIX[suffix[0]]
    else:
        raise JunctionError(f"{where}: unknown unit in {token!r}")
    return float(number) * scale


def is_pair(nodes, first, second):
    return {node.upper() for node in nodes} == {first.upper(), second.upper()}


def body_supply_capacitance(text, where="netlist", required=True):
    """Sum of the capacitors between B2 and VDD in a flat netlist, in farads."""
    total = 0.0
    found = False
    for number, line in enumerate(text.splitlines(), start=1):
        words = line.split()
        if not words or not words[0][0] in "cC":
            continue
        if len(words) < 4:
            raise JunctionError(f"{where}:{number}: capacitor line too short")
        if is_pair(words[1:3], BODY, SUPPLY):
            total += parse_value(words[3], f"{where}:{number}")
            found = True
    if required and not found:
        raise JunctionError(f"{where}: no capacitor between {BODY} and {SUPPLY}")
    return total


def drop_overlap(text, area_um2, where="netlist"):
    """The netlist with the p-well over deep n-well overlap taken from its B2 to VDD capacitors.

    The kit's pw2dn diode at the level above carries the whole junction, so the overlap
    must not stay here too. Capacitors are lowered in their order until the overlap is gone.
    """
    overlap = area_um2 * OVERLAP_F_PER_UM2
    if not overlap > 0:
        raise JunctionError(f"overlap must be positive, got {overlap}")
    available = body_supply_capacitance(text, where)
    if available < 0.95 * overlap:
        raise JunctionError(
            f"{where}: {available * 1e15:.2f} fF between {BODY} and {SUPPLY}, less than the"
            f" {overlap * 1e15:.2f} fF overlap of the drawing"
        )

    remaining = overlap
    lines = []
    for number, line in enumerate(text.splitlines(), start=1):
        words = line.split()
        if remaining > 0 and words and words[0][0] in "cC" and is_pair(words[1:3], BODY, SUPPLY):
            value = parse_value(words[3], f"{where}:{number}")
            taken = min(value, remaining)
            remaining -= taken
            if value - taken <= 0:
                line = f"* {words[0]} {BODY} {SUPPLY} dropped: p-well over deep n-well overlap"
            else:
                line = " ".join([words[0], words[1], words[2], f"{value - taken:.6g}"] + words[4:])
        lines.append(line)
    return "\n".join(lines) + "\n"
