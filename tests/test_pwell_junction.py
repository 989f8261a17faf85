import re

import pytest

from layout.pwell_junction import (
    JunctionError,
    body_supply_capacitance,
    drop_overlap,
    parse_value,
    tub_geometry,
)
from conftest import ROOT

GDS = ROOT / "build/gds/lna_core.gds"
MAGIC = ROOT / "build/extracted/magic/lna_core.spice"
OWN = ROOT / "build/extracted/lna_core.own.spice"
DIODE_HOLDERS = ["spice/easel_front.spice"]

NETLIST = """\
.subckt lna_core RFG LS DRN VG2 B2 IREF VBN IDET LG VDD VSS
C0 B2 VDD 20f
C1 VDD B2 30f
C2 B2 VSS 5f
.ends
"""


# value parsing

@pytest.mark.parametrize("token, farads", [
    ("36.1f", 36.1e-15), ("1.2e-14", 1.2e-14), ("3p", 3e-12), ("0.5fF", 0.5e-15), ("2e-3u", 2e-9),
])
def test_values(token, farads):
    assert parse_value(token, "case") == pytest.approx(farads, rel=1e-12)


@pytest.mark.parametrize("token", ["", "f", "1.2.3f", "12x", "nan"])
def test_garbled_values_fail(token):
    with pytest.raises(JunctionError):
        parse_value(token, "case")


# overlap removal

def test_body_capacitance_sums_both_orders():
    assert body_supply_capacitance(NETLIST) == pytest.approx(50e-15)


def test_drop_takes_exactly_the_overlap():
    # 300 um2 at 0.12 fF/um2 is 36 fF: C0 goes whole, C1 keeps 14 fF
    result = drop_overlap(NETLIST, 300.0)
    assert body_supply_capacitance(result) == pytest.approx(14e-15)
    assert re.search(r"^C1 VDD B2 1.4e-14$", result, re.M)
    assert "C2 B2 VSS 5f" in result
    assert not re.search(r"^C0 ", result, re.M)


def test_drop_fails_when_extraction_lacks_the_overlap():
    with pytest.raises(JunctionError, match="less than"):
        drop_overlap(NETLIST, 1000.0)


def test_drop_fails_without_body_capacitor():
    with pytest.raises(JunctionError, match="no capacitor"):
        drop_overlap(NETLIST.replace("B2 VDD", "B2 VSS").replace("VDD B2", "VSS B2"), 100.0)


def test_drop_fails_on_garbled_capacitor():
    with pytest.raises(JunctionError):
        drop_overlap(NETLIST.replace("30f", "3Of"), 100.0)


# drawn geometry

def draw_tub(layout, top, x, width, height, ring, label):
    """A deep n-well at x with an n-well ring ring nm wide, and a labelled p-tap in the middle."""
    import klayout.db as db

    dnwell, nwell = layout.layer(64, 18), layout.layer(64, 20)
    top.shapes(dnwell).insert(db.Box(x, 0, x + width, height))
    outer = db.Region(db.Box(x - 500, -500, x + width + 500, height + 500))
    if ring is not None:
        outer -= db.Region(db.Box(x + ring, ring, x + width - ring, height - ring))
    top.shapes(nwell).insert(outer)
    if label is not None:
        middle = (x + width // 2, height // 2)
        for pair, half in (((65, 44), 400), ((66, 44), 85), ((67, 20), 300), ((67, 44), 85), ((68, 20), 300)):
            top.shapes(layout.layer(*pair)).insert(
                db.Box(middle[0] - half, middle[1] - half, middle[0] + half, middle[1] + half))
        top.shapes(layout.layer(68, 5)).insert(db.Text(label, *middle))


def write_tub(path, ring, tubs=((0, "B2"),)):
    import klayout.db as db

    layout = db.Layout()
    layout.dbu = 0.001
    top = layout.create_cell("lna_core")
    sizes = {0: (10000, 20000), 1: (6000, 8000)}
    for index, (size, label) in enumerate(tubs):
        width, height = sizes[size]
        draw_tub(layout, top, index * 30000, width, height, ring, label)
    layout.write(str(path))


def test_tub_geometry(tmp_path):
    gds = tmp_path / "tub.gds"
    write_tub(gds, ring=1000)
    area, perimeter = tub_geometry(gds)
    assert area == pytest.approx(8 * 18)
    assert perimeter == pytest.approx(2 * (8 + 18))


@pytest.mark.parametrize("tubs, area", [
    (((0, "B2"), (1, "CLAMP")), 8 * 18),
    (((1, "CLAMP"), (0, "B2")), 8 * 18),
    (((0, "CLAMP"), (1, "B2")), 4 * 6),
    (((1, "B2"), (0, "CLAMP")), 4 * 6),
])
def test_tub_geometry_takes_the_body_tub(tmp_path, tubs, area):
    gds = tmp_path / "tubs.gds"
    write_tub(gds, ring=1000, tubs=tubs)
    assert tub_geometry(gds)[0] == pytest.approx(area)


def test_tub_geometry_fails_without_gds(tmp_path):
    with pytest.raises(JunctionError, match="not found"):
        tub_geometry(tmp_path / "missing.gds")


def test_tub_geometry_fails_without_tub(tmp_path):
    gds = tmp_path / "tub.gds"
    write_tub(gds, ring=None)
    with pytest.raises(JunctionError, match="no p-well"):
        tub_geometry(gds)


def test_tub_geometry_fails_without_body_label(tmp_path):
    gds = tmp_path / "tub.gds"
    write_tub(gds, ring=1000, tubs=((0, "CLAMP"),))
    with pytest.raises(JunctionError, match="no net labelled B2"):
        tub_geometry(gds)


def test_tub_geometry_fails_when_no_tub_holds_the_body(tmp_path):
    gds = tmp_path / "tub.gds"
    write_tub(gds, ring=1000, tubs=((0, None), (1, "B2")))
    # the labelled tap sits in the second tub, so remove that tub's wells
    import klayout.db as db

    layout = db.Layout()
    layout.read(str(gds))
    top = layout.top_cell()
    for pair in ((64, 18), (64, 20)):
        shapes = top.shapes(layout.layer(*pair))
        for shape in list(shapes.each()):
            if shape.bbox().left >= 29000:
                shapes.erase(shape)
    layout.write(str(gds))
    with pytest.raises(JunctionError, match="0 p-wells"):
        tub_geometry(gds)


# the built core

def diode_sizes(path):
    text = (ROOT / path).read_text()
    found = re.findall(
        r"^x\S+\s+(\S+)\s+(\S+)\s+sky130_fd_pr__model__parasitic__diode_pw2dn\s+"
        r"area=([\d.]+)\s+perim=([\d.]+)", text, re.M | re.I)
    assert len(found) == 1, f"{path}: expected one pw2dn diode, found {len(found)}"
    anode, cathode, area, perimeter = found[0]
    assert (anode.upper(), cathode.upper()) == ("B2", "VDD"), f"{path}: diode not from B2 to VDD"
    return float(area), float(perimeter)


def junction_faults(magic_text, own_text, diodes, area, perimeter):
    faults = []
    magic = body_supply_capacitance(magic_text)
    own = body_supply_capacitance(own_text, required=False)
    overlap = area * 0.12e-15
    if magic < 0.95 * overlap:
        faults.append("Magic's extraction no longer carries the overlap")
    if own > magic - 0.95 * overlap:
        faults.append("B2 carries both the extracted overlap and the diode")
    for holder, (diode_area, diode_perimeter) in diodes.items():
        if abs(diode_area / area - 1) > 0.05 or abs(diode_perimeter / perimeter - 1) > 0.05:
            faults.append(f"{holder}: diode {diode_area} um2, {diode_perimeter} um against the drawing")
    return faults


def test_junction_faults_catch_double_count_and_size():
    own = drop_overlap(NETLIST, 300.0)
    assert junction_faults(NETLIST, own, {"a": (300, 70)}, 300.0, 70.0) == []
    assert len(junction_faults(NETLIST, NETLIST, {"a": (300, 70)}, 300.0, 70.0)) == 1
    assert len(junction_faults(NETLIST, own, {"a": (318, 70)}, 300.0, 70.0)) == 1
    assert len(junction_faults(NETLIST, own, {"a": (300, 66)}, 300.0, 70.0)) == 1


def test_body_junction_counted_once():
    area, perimeter = tub_geometry(GDS)
    diodes = {holder: diode_sizes(holder) for holder in DIODE_HOLDERS}
    assert junction_faults(MAGIC.read_text(), OWN.read_text(), diodes, area, perimeter) == []
