"""lna_core drawn layer by layer; writes build/gds/lna_core.gds."""

import os

import klayout.db as db

# sizes
FINGER_W = 4.2          # um, every MOS finger
FINGERS_PER_ROW = 36    # M1 and M2
ROWS = 2                # M1 and M2, in pairs that share a gate bar
GATE_L = 0.15
STRIP_W = 0.28          # source and drain strips of M1 and M2
RES_W = 0.35
RB_L = 3.3
RFEED_L = 42.0
RFILT_L = 9.8

OUTPUT = os.path.join(os.path.dirname(os.path.abspath(__file__)), "..", "build", "gds", "lna_core.gds")

LAYERS = {
    "dnwell": (64, 18), "nwell": (64, 20), "diff": (65, 20), "tap": (65, 44),
    "nsdm": (93, 44), "psdm": (94, 20), "poly": (66, 20), "npc": (95, 20),
    "rpm": (86, 20), "polyres": (66, 13), "licon": (66, 44),
    "li": (67, 20), "mcon": (67, 44), "met1": (68, 20), "met1_label": (68, 5),
    "via1": (68, 44), "met2": (69, 20), "met2_label": (69, 5),
}

# rules, um
CONTACT = 0.17          # licon and mcon
LICON_SPACE = 0.17
MCON_SPACE = 0.19
VIA = 0.15
VIA_SPACE = 0.17
VIA_END = 0.085         # met1 and met2 past a via1 on the long sides
TAP_W = 0.29
DIFF_TO_TAP = 0.27
IMPLANT = 0.125
BAR_GAP = 0.55          # diffusion to diffusion across a gate bar
PAIR_GAP = 0.5          # diffusion to diffusion between two pairs of rows
BAND_GAP = 0.3          # met2 wider than 3 um needs 0.28
NWELL_IN = 1.03         # n-well ring inside and outside the deep n-well edge
NWELL_OUT = 0.4
PTAP_TO_NWELL = 0.13
RES_HEAD = 2.08         # contact slot of 2.0 um plus 0.08 of poly past it


def nm(value):
    return int(round(value * 1000))


class Sheet:
    def __init__(self):
        self.layout = db.Layout()
        self.layout.dbu = 0.001
        self.cell = self.layout.create_cell("lna_core")
        self.index = {name: self.layout.layer(*pair) for name, pair in LAYERS.items()}

    def box(self, layer, x1, y1, x2, y2):
        box = db.Box(nm(min(x1, x2)), nm(min(y1, y2)), nm(max(x1, x2)), nm(max(y1, y2)))
        self.cell.shapes(self.index[layer]).insert(box)

    def region(self, layer, region):
        self.cell.shapes(self.index[layer]).insert(region)

    def label(self, layer, text, x, y):
        self.cell.shapes(self.index[layer + "_label"]).insert(db.Text(text, nm(x), nm(y)))

    def cuts(self, layer, x1, y1, x2, y2, size, space):
        """As many square cuts as fit in the box, centred on the 5 nm grid."""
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

    def mcons(self, x1, y1, x2, y2):
        self.cuts("mcon", x1, y1, x2, y2, CONTACT, MCON_SPACE)

    def vias(self, x1, y1, x2, y2):
        self.cuts("via1", x1, y1, x2, y2, VIA, VIA_SPACE)

    def tie(self, x, y, width=0.4, height=0.4):
        """One mcon on li at (x, y) under a met1 patch."""
        self.box("mcon", x - CONTACT / 2, y - CONTACT / 2, x + CONTACT / 2, y + CONTACT / 2)
        self.box("met1", x - width / 2, y - height / 2, x + width / 2, y + height / 2)

    def save(self, path):
        os.makedirs(os.path.dirname(path), exist_ok=True)
        self.layout.write(path)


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


def strip(sheet, x, y1, y2, width=STRIP_W):
    """Licons, li, mcons and met1 over one source or drain strip."""
    centre = x + width / 2
    sheet.cuts("licon", centre - CONTACT / 2, y1 + 0.06, centre + CONTACT / 2, y2 - 0.06, CONTACT, LICON_SPACE)
    sheet.box("li", centre - CONTACT / 2, y1 - 0.02, centre + CONTACT / 2, y2 + 0.02)
    sheet.mcons(centre - CONTACT / 2, y1 + 0.06, centre + CONTACT / 2, y2 - 0.06)
    sheet.box("met1", centre - 0.13, y1, centre + 0.13, y2)


def strip_vias(sheet, x, y1, y2, band_low, band_high, width=STRIP_W):
    """Via1s from a strip's met1 to a met2 band where the two overlap."""
    centre = x + width / 2
    low, high = max(y1, band_low) + VIA_END, min(y2, band_high) - VIA_END
    sheet.vias(centre - VIA / 2, low, centre + VIA / 2, high)


def gate_bar(sheet, gates, y):
    """Contacted poly bar above the diffusion edge y, joining the gates. Returns its met1 bus."""
    first, last = gates[0], gates[-1]
    # Poly contacts sit 0.19 off the diffusion (licon.14) with 0.08 of poly around them (licon.8a).
    sheet.box("poly", first - 0.135, y + 0.11, last + 0.135, y + 0.44)
    for gate in gates:
        sheet.box("licon", gate - 0.085, y + 0.19, gate + 0.085, y + 0.36)
        sheet.box("mcon", gate - 0.085, y + 0.19, gate + 0.085, y + 0.36)
    sheet.box("npc", first - 0.185, y + 0.09, last + 0.185, y + 0.46)
    sheet.box("li", first - 0.165, y + 0.19, last + 0.165, y + 0.36)
    bus = (first - 0.145, y + 0.16, last + 0.145, y + 0.39)
    sheet.box("met1", *bus)
    return bus


def finger_rows(sheet, x0, y0, fingers, rows, inner_source):
    """Rows of fingers in pairs around a shared gate bar, with sources at both ends of a row.

    The inner halves of a pair and its gate bar lie under one met2 band, and the outer halves of
    neighbouring rows share a band. inner_source puts the sources on the inner bands."""
    if rows % 2:
        raise ValueError("rows come in pairs")
    pitch = STRIP_W + GATE_L
    span = (fingers + 1) * STRIP_W + fingers * GATE_L
    strips = [x0 + i * pitch for i in range(fingers + 1)]
    gates = [x + STRIP_W + GATE_L / 2 for x in strips[:-1]]
    inner_strips = [x for i, x in enumerate(strips) if (i % 2 == 0) == inner_source]
    outer_strips = [x for i, x in enumerate(strips) if (i % 2 == 0) != inner_source]
    half = FINGER_W / 2

    pair_height = 2 * FINGER_W + BAR_GAP
    row_y = []
    for pair in range(rows // 2):
        low = y0 + pair * (pair_height + PAIR_GAP)
        row_y += [low, low + FINGER_W + BAR_GAP]
    top = row_y[-1] + FINGER_W

    # diffusion, gates and implant
    for y in row_y:
        sheet.box("diff", x0, y, x0 + span, y + FINGER_W)
    for pair in range(rows // 2):
        low, high = row_y[2 * pair], row_y[2 * pair + 1]
        for gate in gates:
            sheet.box("poly", gate - GATE_L / 2, low - 0.13, gate + GATE_L / 2, high + FINGER_W + 0.13)
    sheet.box("nsdm", x0 - IMPLANT, y0 - IMPLANT, x0 + span + IMPLANT, top + IMPLANT)

    # contacts and strips
    for y in row_y:
        for x in strips:
            strip(sheet, x, y, y + FINGER_W)
    buses = [gate_bar(sheet, gates, row_y[2 * pair] + FINGER_W) for pair in range(rows // 2)]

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
                if low < y + FINGER_W and high > y:
                    strip_vias(sheet, x, y, y + FINGER_W, low, high)
        for low, high in outer_bands:
            for x in outer_strips:
                if low < y + FINGER_W and high > y:
                    strip_vias(sheet, x, y, y + FINGER_W, low, high)

    return {"x0": x0, "x1": x0 + span, "y0": y0, "y1": top, "inner": inner_bands, "outer": outer_bands, "buses": buses}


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


def mirror(sheet, x0, y0):
    """MB and MDET as A B B A, strips IREF VSS IDET VSS IREF, with a dummy at each end.

    A dummy on the same diffusion would put a device between IREF and VSS that LVS keeps, so
    each dummy has a diffusion of its own with every terminal on VSS."""
    pitch = STRIP_W + GATE_L
    dummy_span = 2 * STRIP_W + GATE_L
    fingers = 4
    main_x = x0 + dummy_span + DIFF_TO_TAP
    main_span = (fingers + 1) * STRIP_W + fingers * GATE_L
    right_x = main_x + main_span + DIFF_TO_TAP
    top = y0 + FINGER_W

    strips = [main_x + i * pitch for i in range(fingers + 1)]
    gates = [x + STRIP_W + GATE_L / 2 for x in strips[:-1]]
    a_gates, b_gates = [gates[0], gates[3]], gates[1:3]
    dummies = [(x0, x0 + STRIP_W + GATE_L / 2), (right_x, right_x + STRIP_W + GATE_L / 2)]

    for x, span in ((x0, dummy_span), (main_x, main_span), (right_x, dummy_span)):
        sheet.box("diff", x, y0, x + span, top)
    sheet.box("nsdm", x0 - IMPLANT, y0 - IMPLANT, right_x + dummy_span + IMPLANT, top + IMPLANT)

    # A gates and dummies contacted below
    low_pads = a_gates + [gate for _, gate in dummies]
    for gate in low_pads:
        sheet.box("poly", gate - GATE_L / 2, y0 - 0.11, gate + GATE_L / 2, top + 0.13)
        sheet.box("poly", gate - 0.135, y0 - 0.44, gate + 0.135, y0 - 0.11)
        sheet.box("licon", gate - 0.085, y0 - 0.36, gate + 0.085, y0 - 0.19)
    sheet.box("npc", dummies[0][1] - 0.185, y0 - 0.46, dummies[1][1] + 0.185, y0 - 0.09)

    # B gates under a shared bar above
    for gate in b_gates:
        sheet.box("poly", gate - GATE_L / 2, y0 - 0.13, gate + GATE_L / 2, top + 0.11)
    bus = gate_bar(sheet, b_gates, top)

    # strips, with IREF and the dummies tied to their gates in li
    for x in strips:
        strip(sheet, x, y0, top)
    for x, _ in dummies:
        strip(sheet, x, y0, top)
        strip(sheet, x + STRIP_W + GATE_L, y0, top)
        sheet.box("li", x + STRIP_W / 2 - 0.085, y0 - 0.36, x + dummy_span - STRIP_W / 2 + 0.085, y0 - 0.19)
        sheet.box("li", x + STRIP_W / 2 - 0.085, y0 - 0.36, x + STRIP_W / 2 + 0.085, y0)
        sheet.box("li", x + dummy_span - STRIP_W / 2 - 0.085, y0 - 0.36, x + dummy_span - STRIP_W / 2 + 0.085, y0)
    first, last = strips[0] + STRIP_W / 2, strips[-1] + STRIP_W / 2
    sheet.box("li", first - 0.085, y0 - 0.36, last + 0.085, y0 - 0.19)
    sheet.box("li", first - 0.085, y0 - 0.36, first + 0.085, y0)
    sheet.box("li", last - 0.085, y0 - 0.36, last + 0.085, y0)

    # met2 bands, IREF lowest
    third = (FINGER_W - 2 * 0.15) / 3
    bands = {"IREF": (y0, y0 + third), "VSS": (y0 + third + 0.15, y0 + 2 * third + 0.15),
             "IDET": (y0 + 2 * third + 0.3, top)}
    nets = ["IREF", "VSS", "IDET", "VSS", "IREF"]
    for x, net in zip(strips, nets):
        strip_vias(sheet, x, y0, top, *bands[net])
    for x, _ in dummies:
        for dummy_strip in (x, x + STRIP_W + GATE_L):
            strip_vias(sheet, dummy_strip, y0, top, *bands["VSS"])

    return {"x0": x0, "x1": right_x + dummy_span, "y0": y0, "y1": top, "bands": bands, "bus": bus, "strips": strips}


def draw():
    sheet = Sheet()
    res_len = 2 * RES_HEAD

    # M1 in the substrate, sources on the inner bands
    m1 = finger_rows(sheet, 0.0, 0.0, FINGERS_PER_ROW, ROWS, inner_source=True)
    m1_ring = (m1["x0"] - DIFF_TO_TAP, m1["y0"] - DIFF_TO_TAP, m1["x1"] + DIFF_TO_TAP, m1["y1"] + DIFF_TO_TAP)
    ring(sheet, *m1_ring, "p")

    # M2 tub, as small as the well rules allow
    nwell_low = m1_ring[3] + TAP_W + PTAP_TO_NWELL
    dnwell_low = nwell_low + NWELL_OUT
    pwell_low = dnwell_low + NWELL_IN
    b2_ring_low = pwell_low + PTAP_TO_NWELL + TAP_W
    m2_y0 = b2_ring_low + DIFF_TO_TAP
    m2 = finger_rows(sheet, 0.0, m2_y0, FINGERS_PER_ROW, ROWS, inner_source=False)
    b2_ring = (m2["x0"] - DIFF_TO_TAP, m2["y0"] - DIFF_TO_TAP, m2["x1"] + DIFF_TO_TAP, m2["y1"] + DIFF_TO_TAP)
    ring(sheet, *b2_ring, "p")
    pwell = (b2_ring[0] - TAP_W - PTAP_TO_NWELL, b2_ring[1] - TAP_W - PTAP_TO_NWELL,
             b2_ring[2] + TAP_W + PTAP_TO_NWELL, b2_ring[3] + TAP_W + PTAP_TO_NWELL)
    dnwell = (pwell[0] - NWELL_IN, pwell[1] - NWELL_IN, pwell[2] + NWELL_IN, pwell[3] + NWELL_IN)
    sheet.box("dnwell", *dnwell)
    nwell_outer = db.Box(*(nm(v) for v in (dnwell[0] - NWELL_OUT, dnwell[1] - NWELL_OUT, dnwell[2] + NWELL_OUT, dnwell[3] + NWELL_OUT)))
    sheet.region("nwell", db.Region(nwell_outer) - db.Region(db.Box(*(nm(v) for v in pwell))))
    ntap_margin = (NWELL_IN + NWELL_OUT - TAP_W) / 2
    ntap_ring = (pwell[0] - ntap_margin, pwell[1] - ntap_margin, pwell[2] + ntap_margin, pwell[3] + ntap_margin)
    ring(sheet, *ntap_ring, "n")

    # MID strap and trunk
    trunk = (m1_ring[2] + TAP_W + 0.3, m1["y0"], m1_ring[2] + TAP_W + 3.3, m2["y1"])
    sheet.box("met2", *trunk)
    for low, high in m1["outer"] + m2["outer"]:
        sheet.box("met2", m1["x0"], low, trunk[2], high)
    sheet.box("met2", m1["x0"], m1["outer"][-1][0], trunk[2], m2["outer"][0][1])

    # LS and DRN out to the left
    left = dnwell[0] - NWELL_OUT - 0.5
    for device, net in ((m1, "LS"), (m2, "DRN")):
        for low, high in device["inner"]:
            sheet.box("met2", left, low, device["x1"], high)
        sheet.box("met2", left, device["inner"][0][0], left + 1.0, device["inner"][-1][1])
        low, high = device["inner"][0]
        sheet.label("met2", net, left + 0.3, (low + high) / 2)

    # VG2 out to the left
    for bus in m2["buses"]:
        sheet.box("met1", left, bus[1], bus[0] + 0.1, bus[3])
    sheet.box("met1", left, m2["buses"][0][1], left + 0.4, m2["buses"][-1][3])
    sheet.label("met1", "VG2", left + 0.2, (m2["buses"][0][1] + m2["buses"][0][3]) / 2)

    # well and ring ties
    sheet.tie((ntap_ring[0] + ntap_ring[2]) / 2, ntap_ring[3] + TAP_W / 2, width=1.0)
    sheet.label("met1", "VDD", (ntap_ring[0] + ntap_ring[2]) / 2, ntap_ring[3] + TAP_W / 2)
    vss_tie = ((m1_ring[0] + m1_ring[2]) / 2, m1_ring[1] - TAP_W / 2)
    sheet.tie(*vss_tie, width=1.0)
    sheet.label("met1", "VSS", *vss_tie)

    # gate feed along the bottom
    rfeed_y = m1_ring[1] - TAP_W - 1.8
    rfeed_x = left + 0.2
    rfeed = resistor(sheet, rfeed_x, rfeed_y, RFEED_L, vertical=False)

    # RFG down to the gate feed
    rfg_x = m1_ring[0] - TAP_W - 0.9
    for bus in m1["buses"]:
        sheet.box("met1", rfg_x, bus[1], bus[0] + 0.1, bus[3])
    sheet.box("met1", rfg_x, rfeed[0][1], rfg_x + 0.3, m1["buses"][-1][3])
    sheet.label("met1", "RFG", rfg_x + 0.15, rfeed_y + 1.0)

    # mirror pair beside M1
    mirror_x = trunk[2] + 0.4 + TAP_W + DIFF_TO_TAP
    pair = mirror(sheet, mirror_x, m1["y0"])
    pair_ring = (pair["x0"] - DIFF_TO_TAP, pair["y0"] - 0.6, pair["x1"] + DIFF_TO_TAP, pair["y1"] + 0.73)
    ring(sheet, *pair_ring, "p")
    low, high = pair["bands"]["VSS"]
    sheet.box("met2", pair_ring[0] - TAP_W, low, pair["x1"], high)
    sheet.box("met1", pair_ring[0] - TAP_W, low, pair_ring[0], high)
    sheet.vias(pair_ring[0] - TAP_W + 0.07, low + VIA_END, pair_ring[0] - 0.07, high - VIA_END)
    sheet.mcons(pair_ring[0] - TAP_W + 0.06, low + 0.06, pair_ring[0] - 0.06, high - 0.06)

    # VSS between the two rings
    sheet.box("mcon", m1_ring[2] - 0.2, m1_ring[1] - TAP_W + 0.06, m1_ring[2] - 0.03, m1_ring[1] - 0.06)
    sheet.box("mcon", pair_ring[0] - TAP_W + 0.06, m1_ring[1] - 0.2, pair_ring[0] - 0.06, m1_ring[1] - 0.03)
    sheet.box("met1", m1_ring[2] - 0.26, m1_ring[1] - TAP_W, pair_ring[0], m1_ring[1])

    # bias filter, VBN end over that of the gate feed
    rfilt_x = rfeed[1][2] + 0.05 - (RFILT_L + res_len)
    rfilt_y = rfeed_y + 2.3
    rfilt = resistor(sheet, rfilt_x, rfilt_y, RFILT_L, vertical=False)

    # IREF to the filter
    low, high = pair["bands"]["IREF"]
    land = (rfilt[0][0] + 0.3, rfilt[0][1], rfilt[0][0] + 0.8, high)
    sheet.box("met2", pair["strips"][0], low, land[2], high)
    sheet.box("met1", *land)
    sheet.vias(land[0] + 0.055, low + VIA_END, land[2] - 0.055, high - VIA_END)
    sheet.label("met2", "IREF", pair_ring[2] + 1.0, (low + high) / 2)

    # IDET out past the ring
    low, high = pair["bands"]["IDET"]
    sheet.box("met2", pair["strips"][2], low, pair_ring[2] + 1.5, high)
    sheet.label("met2", "IDET", pair_ring[2] + 1.0, (low + high) / 2)

    # VBN to both resistors
    bus = pair["bus"]
    drop = (rfilt[1][2] - 1.0, rfeed[1][1], rfilt[1][2] - 0.6, bus[3])
    sheet.box("met1", bus[0], bus[1], drop[2], bus[3])
    sheet.box("met1", *drop)
    sheet.label("met1", "VBN", drop[0] + 0.2, (rfilt_y + bus[1]) / 2)

    # body return next to the B2 ring
    rb_x = pair_ring[0] + 0.9
    rb_y = b2_ring[3] - (RB_L + res_len) + 0.5
    rb = resistor(sheet, rb_x, rb_y, RB_L, vertical=True)
    b2_y = (rb[1][1] + rb[1][3]) / 2
    sheet.box("mcon", b2_ring[2] + 0.06, b2_y - 0.085, b2_ring[2] + TAP_W - 0.06, b2_y + 0.085)
    sheet.box("met1", b2_ring[2], b2_y - 0.15, rb[1][2], b2_y + 0.15)
    sheet.label("met1", "B2", (b2_ring[2] + rb_x) / 2 + 1.0, b2_y)
    vss_y = pair_ring[3] + TAP_W / 2
    sheet.box("mcon", rb_x - 0.085, vss_y - 0.085, rb_x + 0.085, vss_y + 0.085)
    sheet.box("met1", rb[0][0], pair_ring[3], rb[0][2], rb[0][3])

    return sheet


if __name__ == "__main__":
    draw().save(os.path.normpath(OUTPUT))
