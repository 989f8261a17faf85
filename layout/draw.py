"""Drawing primitives shared by the leaf scripts: layers, rules, contacts, rings, resistors, MIMs."""

import os
from pathlib import Path

import klayout.db as db

LAYERS = {
    "dnwell": (64, 18), "nwell": (64, 20), "diff": (65, 20), "tap": (65, 44),
    "nsdm": (93, 44), "psdm": (94, 20), "poly": (66, 20), "npc": (95, 20),
    "rpm": (86, 20), "polyres": (66, 13), "licon": (66, 44),
    "li": (67, 20), "li_label": (67, 5), "mcon": (67, 44), "met1": (68, 20), "met1_label": (68, 5),
    "via1": (68, 44), "met2": (69, 20), "met2_label": (69, 5),
    "via2": (69, 44), "met3": (70, 20), "met3_label": (70, 5),
    "via3": (70, 44), "met4": (71, 20), "met4_label": (71, 5), "capm": (89, 44), "lvtn": (125, 44),
}

# rules, um
CONTACT = 0.17          # licon and mcon
LICON_SPACE = 0.17
MCON_SPACE = 0.19
VIA = 0.15
VIA_SPACE = 0.17
VIA_END = 0.085         # met1 and met2 past a via1 on the long sides
VIA2 = 0.2
VIA2_SPACE = 0.2
VIA3 = 0.2
VIA3_SPACE = 0.2
TAP_W = 0.29
DIFF_TO_TAP = 0.27
IMPLANT = 0.125
GATE_EXTENSION = 0.13   # poly past the diffusion
POLY_CONTACT_TO_DIFF = 0.19
RES_W = 0.35
RES_HEAD = 2.08         # contact slot of 2.0 um plus 0.08 of poly past it
BAND_GAP = 0.3          # between met2 bands; met2 wider than 3 um needs 0.28
CAPM_ENCLOSURE = 0.14   # met3 round capm, and capm round via3
WIRE = 0.3              # met1 and met2 routing
MET3_TO_PLATE = 1.2     # other met3 to a MIM's bottom plate
WIDE_W = 5.73           # the widest standard res_high_po
RES_BAR_GAP = 0.5       # poly between the wide bars of a group, which share one rpm
SLOT_W = 0.19           # licon slot of a resistor head, 2.0 um along the bar
SLOT_SPACE = 0.52       # as Magic writes the slots of a wide head
RES_TO_TAP = 0.7        # bar poly to a p-tap ring (psdm.1 between their implants)


def nm(value):
    return int(round(value * 1000))


class Sheet:
    def __init__(self, name):
        self.layout = db.Layout()
        self.layout.dbu = 0.001
        self.cell = self.layout.create_cell(name)
        self.index = {layer: self.layout.layer(*pair) for layer, pair in LAYERS.items()}

    def box(self, layer, x1, y1, x2, y2):
        box = db.Box(nm(min(x1, x2)), nm(min(y1, y2)), nm(max(x1, x2)), nm(max(y1, y2)))
        self.cell.shapes(self.index[layer]).insert(box)

    def region(self, layer, region):
        self.cell.shapes(self.index[layer]).insert(region)

    def label(self, layer, text, x, y):
        self.cell.shapes(self.index[layer + "_label"]).insert(db.Text(text, nm(x), nm(y)))

    def cuts(self, layer, x1, y1, x2, y2, size, space):
        """As many square cuts as fit in the box, centred on the 5 nm grid. Returns the count."""
        placed = []
        for low, high in ((x1, x2), (y1, y2)):
            length, pitch = nm(high - low), nm(size + space)
            count = (length + nm(space)) // pitch
            if count < 1:
                raise ValueError(f"no room for a {layer} cut in {x1, y1, x2, y2}")
            used = count * pitch - nm(space)
            placed.append([nm(low) + (length - used) // 2 // 5 * 5 + i * pitch for i in range(count)])
        for x in placed[0]:
            for y in placed[1]:
                self.cell.shapes(self.index[layer]).insert(db.Box(x, y, x + nm(size), y + nm(size)))
        return len(placed[0]) * len(placed[1])

    def mcons(self, x1, y1, x2, y2):
        return self.cuts("mcon", x1, y1, x2, y2, CONTACT, MCON_SPACE)

    def vias(self, x1, y1, x2, y2):
        return self.cuts("via1", x1, y1, x2, y2, VIA, VIA_SPACE)

    def vias2(self, x1, y1, x2, y2):
        return self.cuts("via2", x1, y1, x2, y2, VIA2, VIA2_SPACE)

    def vias3(self, x1, y1, x2, y2):
        return self.cuts("via3", x1, y1, x2, y2, VIA3, VIA3_SPACE)

    def tie(self, x, y, width=0.4, height=0.4):
        """One mcon on li at (x, y) under a met1 patch."""
        self.box("mcon", x - CONTACT / 2, y - CONTACT / 2, x + CONTACT / 2, y + CONTACT / 2)
        self.box("met1", x - width / 2, y - height / 2, x + width / 2, y + height / 2)

    def save(self, path):
        os.makedirs(os.path.dirname(path), exist_ok=True)
        self.layout.write(path)


def read_cell(gds_path, top, error):
    """The layout and its top cell from a GDS file, raising error when either is missing."""
    path = Path(gds_path)
    if not path.is_file():
        raise error(f"{path}: layout not found (run make layout)")
    layout = db.Layout()
    layout.read(str(path))
    cell = layout.cell(top)
    if cell is None:
        raise error(f"{path}: no top cell {top}")
    return layout, cell


def ring(sheet, x1, y1, x2, y2, kind):
    """Contacted tap ring of width TAP_W around the inner box."""
    implant = "psdm" if kind == "p" else "nsdm"
    outer = db.Box(nm(x1 - TAP_W), nm(y1 - TAP_W), nm(x2 + TAP_W), nm(y2 + TAP_W))
    inner = db.Box(nm(x1), nm(y1), nm(x2), nm(y2))
    band = db.Region(outer) - db.Region(inner)
    sheet.region("tap", band)
    sheet.region("li", band)
    sheet.region(implant, db.Region(outer.enlarged(nm(IMPLANT))) - db.Region(inner.enlarged(-nm(IMPLANT))))
    margin = (TAP_W - CONTACT) / 2
    # Keep licons out of the corners, where the cuts of two sides would meet.
    sheet.cuts("licon", x1 + 0.2, y1 - TAP_W + margin, x2 - 0.2, y1 - margin, CONTACT, LICON_SPACE)
    sheet.cuts("licon", x1 + 0.2, y2 + margin, x2 - 0.2, y2 + TAP_W - margin, CONTACT, LICON_SPACE)
    sheet.cuts("licon", x1 - TAP_W + margin, y1 + 0.2, x1 - margin, y2 - 0.2, CONTACT, LICON_SPACE)
    sheet.cuts("licon", x2 + margin, y1 + 0.2, x2 + TAP_W - margin, y2 - 0.2, CONTACT, LICON_SPACE)


def strip(sheet, x, y1, y2, width):
    """Licons, li, mcons and met1 over one source or drain strip."""
    centre = x + width / 2
    sheet.cuts("licon", centre - CONTACT / 2, y1 + 0.06, centre + CONTACT / 2, y2 - 0.06, CONTACT, LICON_SPACE)
    sheet.box("li", centre - CONTACT / 2, y1 - 0.02, centre + CONTACT / 2, y2 + 0.02)
    sheet.mcons(centre - CONTACT / 2, y1 + 0.06, centre + CONTACT / 2, y2 - 0.06)
    sheet.box("met1", centre - 0.13, y1, centre + 0.13, y2)


def strip_vias(sheet, x, y1, y2, band_low, band_high, width):
    """Via1s from a strip's met1 to a met2 band where the two overlap."""
    centre = x + width / 2
    low, high = max(y1, band_low) + VIA_END, min(y2, band_high) - VIA_END
    sheet.vias(centre - VIA / 2, low, centre + VIA / 2, high)


def via_stack(sheet, x, y, low="met1", high="met4"):
    """One cut of each via from low to high metal, centred on (x, y), with pads that meet every enclosure."""
    order = ["met1", "met2", "met3", "met4"]
    cuts = {"met1": ("via1", VIA), "met2": ("via2", VIA2), "met3": ("via3", VIA3)}
    pads = {"met1": 0.2, "met2": 0.2, "met3": 0.25, "met4": 0.25}
    levels = order[order.index(low):order.index(high) + 1]
    for metal in levels:
        half = pads[metal]
        sheet.box(metal, x - half, y - half, x + half, y + half)
    for metal in levels[:-1]:
        layer, size = cuts[metal]
        sheet.box(layer, x - size / 2, y - size / 2, x + size / 2, y + size / 2)


def row(sheet, x0, y0, fingers, width, length, strip_width, kind="n"):
    """One diffusion of vertical fingers with every strip contacted and the gates left open.

    Each gate's poly runs GATE_EXTENSION past both diffusion edges, where gate_bar can join it.
    Returns the strips' left edges, the gates' centres and the diffusion's box."""
    pitch = strip_width + length
    span = (fingers + 1) * strip_width + fingers * length
    strips = [x0 + i * pitch for i in range(fingers + 1)]
    gates = [x + strip_width + length / 2 for x in strips[:-1]]
    sheet.box("diff", x0, y0, x0 + span, y0 + width)
    for gate in gates:
        sheet.box("poly", gate - length / 2, y0 - GATE_EXTENSION, gate + length / 2, y0 + width + GATE_EXTENSION)
    implant = "nsdm" if kind == "n" else "psdm"
    sheet.box(implant, x0 - IMPLANT, y0 - IMPLANT, x0 + span + IMPLANT, y0 + width + IMPLANT)
    for x in strips:
        strip(sheet, x, y0, y0 + width, strip_width)
    return {"strips": strips, "gates": gates, "box": (x0, y0, x0 + span, y0 + width)}


def bar_height(contact_rows=1):
    """Height of a gate bar's contact box with the given rows of licons and mcons."""
    return CONTACT + (CONTACT + MCON_SPACE) * (contact_rows - 1)


def bar_reach(contact_rows=1, clearance=POLY_CONTACT_TO_DIFF):
    """How far a gate bar's poly, npc, li and met1 reach past the diffusion edge."""
    return clearance + bar_height(contact_rows) + 0.1


def gate_bar(sheet, gates, y, below=False, contact_rows=1, clearance=POLY_CONTACT_TO_DIFF):
    """Contacted poly bar beyond the diffusion edge y, joining the gates.

    The bar holds as many licons and mcons as fit along it, in contact_rows rows, clearance past
    the diffusion. Returns its met1 bus and the counts of licons and mcons."""
    first, last = gates[0], gates[-1]
    height = bar_height(contact_rows)
    sign = -1 if below else 1

    def put(layer, x1, near, x2, far):
        sheet.box(layer, x1, y + sign * near, x2, y + sign * far)

    # Poly contacts sit 0.19 off n-diffusion (licon.14), and Magic wants 0.235 off p-diffusion
    # (licon.9 with psdm.5a). The poly keeps 0.08 round them (licon.8a) and meets the gates.
    contact_near, contact_far = clearance, clearance + height
    put("poly", first - 0.135, min(contact_near - 0.08, GATE_EXTENSION - 0.02), last + 0.135, contact_far + 0.08)
    put("npc", first - 0.185, contact_near - 0.1, last + 0.185, contact_far + 0.1)
    put("li", first - 0.165, contact_near, last + 0.165, contact_far)
    low, high = sorted((y + sign * contact_near, y + sign * contact_far))
    licons = sheet.cuts("licon", first - 0.085, low, last + 0.085, high, CONTACT, LICON_SPACE)
    mcons = sheet.mcons(first - 0.085, low, last + 0.085, high)
    bus = (first - 0.145, low - 0.03, last + 0.145, high + 0.03)
    sheet.box("met1", *bus)
    return bus, licons, mcons


# Finger pairs: each gate is contacted at both ends. The bar between the rows of a pair feeds two
# fingers a poly line, so it holds two rows of contacts and both ends of a finger see the same share.
INNER_CONTACT_ROWS = 2
BAR_GAP = 2 * POLY_CONTACT_TO_DIFF + bar_height(INNER_CONTACT_ROWS)
OUTER_CLEAR = 0.6       # diffusion to a tap ring past an outer gate bar (li.3, poly licon to psdm)
PAIR_GAP = 2 * bar_reach() + 0.3


def finger_pairs(sheet, x0, y0, fingers, rows, width, length, strip_width, inner_source):
    """Rows of fingers in pairs around a shared gate bar, with sources at both ends of a row.

    Every gate line is also contacted past the outer edge of each row, so each finger is fed
    from both ends. The inner halves of a pair and its gate bar lie under one met2 band, and
    the outer halves of neighbouring rows share a band. inner_source puts the sources on the
    inner bands. Keep OUTER_CLEAR between the diffusion and a tap ring above or below."""
    if rows % 2:
        raise ValueError("rows come in pairs")
    half = width / 2

    pair_height = 2 * width + BAR_GAP
    row_y = []
    for pair in range(rows // 2):
        low = y0 + pair * (pair_height + PAIR_GAP)
        row_y += [low, low + width + BAR_GAP]
    top = row_y[-1] + width

    # diffusion, gates and strips
    for y in row_y:
        drawn = row(sheet, x0, y, fingers, width, length, strip_width)
    strips, gates = drawn["strips"], drawn["gates"]
    span = drawn["box"][2] - x0
    inner_strips = [x for i, x in enumerate(strips) if (i % 2 == 0) == inner_source]
    outer_strips = [x for i, x in enumerate(strips) if (i % 2 == 0) != inner_source]

    # gate bars, outer ends and between the rows of each pair
    buses = []
    for pair in range(rows // 2):
        low, high = row_y[2 * pair], row_y[2 * pair + 1]
        for bar in (gate_bar(sheet, gates, low, below=True),
                    gate_bar(sheet, gates, low + width, contact_rows=INNER_CONTACT_ROWS),
                    gate_bar(sheet, gates, high + width)):
            buses.append(bar[0])

    # met2 bands
    inner_bands, outer_bands = [], []
    for pair in range(rows // 2):
        low, high = row_y[2 * pair], row_y[2 * pair + 1]
        inner_bands.append((low + half + BAND_GAP / 2, high + half - BAND_GAP / 2))
    outer_bands.append((y0, y0 + half - BAND_GAP / 2))
    for pair in range(1, rows // 2):
        outer_bands.append((row_y[2 * pair - 1] + half + BAND_GAP / 2, row_y[2 * pair] + half - BAND_GAP / 2))
    outer_bands.append((row_y[-1] + half + BAND_GAP / 2, top))
    for y in row_y:
        for low, high in inner_bands:
            for x in inner_strips:
                if low < y + width and high > y:
                    strip_vias(sheet, x, y, y + width, low, high, strip_width)
        for low, high in outer_bands:
            for x in outer_strips:
                if low < y + width and high > y:
                    strip_vias(sheet, x, y, y + width, low, high, strip_width)

    return {"x0": x0, "x1": x0 + span, "y0": y0, "y1": top, "inner": inner_bands, "outer": outer_bands,
            "buses": buses}


def resistor(sheet, x, y, length, vertical):
    """Straight res_high_po from the middle of its first end at (x, y). Returns the met1 of both heads."""
    total = length + 2 * RES_HEAD
    half = RES_W / 2

    def put(layer, s1, t1, s2, t2):
        if vertical:
            sheet.box(layer, x + t1, y + s1, x + t2, y + s2)
        else:
            sheet.box(layer, x + s1, y + t1, x + s2, y + t2)

    put("poly", 0, -half, total, half)
    put("polyres", RES_HEAD, -half, RES_HEAD + length, half)
    put("npc", -0.095, -half - 0.095, total + 0.095, half + 0.095)
    put("psdm", -0.11, -half - 0.11, total + 0.11, half + 0.11)
    rpm = max(0.635, half + 0.2)
    put("rpm", -0.2, -rpm, total + 0.2, rpm)
    heads = []
    for start in (0, total - RES_HEAD):
        slot = (start + 0.08, start + RES_HEAD) if start == 0 else (start, start + RES_HEAD - 0.08)
        put("licon", slot[0], -0.095, slot[1], 0.095)
        put("li", slot[0] - 0.08, -half, slot[1] + 0.08, half)
        put("met1", slot[0] - 0.05, -0.2, slot[1] + 0.05, 0.2)
        cut_low, cut_high = slot[0] + 0.01, slot[1] - 0.01
        if vertical:
            sheet.mcons(x - CONTACT / 2, y + cut_low, x + CONTACT / 2, y + cut_high)
            heads.append((x - 0.2, y + slot[0] - 0.05, x + 0.2, y + slot[1] + 0.05))
        else:
            sheet.mcons(x + cut_low, y - CONTACT / 2, x + cut_high, y + CONTACT / 2)
            heads.append((x + slot[0] - 0.05, y - 0.2, x + slot[1] + 0.05, y + 0.2))
    return heads


def wide_bars(sheet, x, y, count, length, vertical):
    """count res_high_po bars WIDE_W wide side by side from (x, y), in one rpm, npc and psdm.

    Each head holds a row of licon slots under li and mcons. Returns the met1 over the first
    end and over the second, each one box across every bar."""
    pitch = WIDE_W + RES_BAR_GAP
    span = count * WIDE_W + (count - 1) * RES_BAR_GAP
    total = length + 2 * RES_HEAD

    def place(s1, t1, s2, t2):
        if vertical:
            return (x + t1, y + s1, x + t2, y + s2)
        return (x + s1, y + t1, x + s2, y + t2)

    def put(layer, *corners):
        sheet.box(layer, *place(*corners))

    put("npc", -0.095, -0.095, total + 0.095, span + 0.095)
    put("psdm", -0.11, -0.11, total + 0.11, span + 0.11)
    put("rpm", -0.2, -0.2, total + 0.2, span + 0.2)
    slots = int(round((WIDE_W - 0.16 + SLOT_SPACE) * 1000)) // int(round((SLOT_W + SLOT_SPACE) * 1000))
    margin = (WIDE_W - slots * SLOT_W - (slots - 1) * SLOT_SPACE) / 2
    ends = [(0.08, RES_HEAD), (total - RES_HEAD, total - 0.08)]
    for bar in range(count):
        low = bar * pitch
        put("poly", 0, low, total, low + WIDE_W)
        put("polyres", RES_HEAD, low, RES_HEAD + length, low + WIDE_W)
        for start, end in ends:
            put("li", start - 0.08, low, end + 0.08, low + WIDE_W)
            for slot in range(slots):
                edge = low + margin + slot * (SLOT_W + SLOT_SPACE)
                put("licon", start, edge, end, edge + SLOT_W)
            sheet.mcons(*place(start + 0.01, low + 0.1, end - 0.01, low + WIDE_W - 0.1))
    heads = []
    for start, end in ends:
        head = place(start - 0.05, 0, end + 0.05, span)
        sheet.box("met1", *head)
        heads.append(head)
    return heads


def mim(sheet, x, y, width, length):
    """cap_mim_m3_1 of width by length um with its lower left corner at (x, y).

    The top plate is met4 over the capm, joined by as many via3s as fit. The bottom plate is
    met3 reaching CAPM_ENCLOSURE past the capm; the caller extends it and lands its via2s
    outside the capm. Returns the met4, met3 and capm boxes."""
    capm = (x, y, x + width, y + length)
    sheet.box("capm", *capm)
    edge = CAPM_ENCLOSURE
    sheet.vias3(x + edge, y + edge, x + width - edge, y + length - edge)
    top = (x + edge - 0.065, y + edge - 0.065, x + width - edge + 0.065, y + length - edge + 0.065)
    sheet.box("met4", *top)
    bottom = (x - edge, y - edge, x + width + edge, y + length + edge)
    sheet.box("met3", *bottom)
    return {"top": top, "bottom": bottom, "capm": capm}


def hwire(sheet, layer, x1, x2, y, width=WIRE):
    sheet.box(layer, min(x1, x2) - width / 2, y - width / 2, max(x1, x2) + width / 2, y + width / 2)


def vwire(sheet, layer, x, y1, y2, width=WIRE):
    sheet.box(layer, x - width / 2, min(y1, y2) - width / 2, x + width / 2, max(y1, y2) + width / 2)
