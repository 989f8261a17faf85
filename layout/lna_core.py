"""lna_core drawn layer by layer; writes build/gds/lna_core.gds."""

import os

import klayout.db as db

from layout.draw import (BAND_GAP, CAPM_ENCLOSURE, CONTACT, DIFF_TO_TAP, IMPLANT, MET3_TO_PLATE, OUTER_CLEAR,
                         RES_BAR_GAP, RES_HEAD, RES_TO_TAP, RES_W, TAP_W, VIA_END, WIDE_W, Sheet, finger_pairs,
                         gate_bar, mim, nm, resistor, ring, row, strip, strip_vias, via_stack, wide_bars)

# sizes
FINGER_W = 4.2          # um, every MOS finger
FINGERS_PER_ROW = 36    # M1 and M2
ROWS = 2                # M1 and M2, in pairs that share a gate bar
GATE_L = 0.15
STRIP_W = 0.28          # source and drain strips of M1 and M2
RB_L = 3.3
RFEED_L = 36.0
RFILT_L = 3.0
RT_BARS = 2
RT_L = 3.4
RLG_BARS = 6
RLG_L = 1.05
BIAS_L = 21.0           # every bar of the LGC string and of the switch gate divider
RETURN_BARS = 8         # LGC to VSS
TAP_BARS = 6            # clamp body to LGC
PULL_BARS = 9           # switch gate to VSS
CLAMP_W = 5.0           # clamp fingers
CREST_FINGERS = 40
TROUGH_FINGERS = 10
CLG_SIDE = 45.0
SWITCH_FINGERS = 12
SWITCH_W = 5.0

OUTPUT = os.path.join(os.path.dirname(os.path.abspath(__file__)), "..", "build", "gds", "lna_core.gds")

# rules, um
NWELL_IN = 1.03         # n-well ring inside and outside the deep n-well edge
NWELL_OUT = 0.4
PTAP_TO_NWELL = 0.13
GROUP_GAP = 1.34        # poly between two groups, whose rpm reach 0.2 past it (rpm.2 with margin)
RES_TO_NWELL = 0.7      # bar poly to the tub's n-well and its ntap ring
STRAP_W = 2.0           # DRN strap from M2 to Rt and Clg
NARROW_GAP = 0.5        # poly between 0.35 um bars in one rpm (poly.9)
CLAMP_ROW_GAP = 0.7     # crest to trough diffusion, so their nsdm stay 0.38 apart
LVTN_OVER = 0.2         # lvtn past the clamp diffusion (lvtn.4b)


def tank_resistor(sheet, x, y, strap, rail):
    """Rt's bars lying along the tub, DRN heads on the strap's met2 and VDD heads dropped onto the rail."""
    drn, vdd = wide_bars(sheet, x, y, RT_BARS, RT_L, vertical=False)
    sheet.vias(drn[0] + 0.1, drn[1] + VIA_END, strap[2] - 0.1, drn[3] - VIA_END)
    sheet.box("met1", vdd[0], rail[1], vdd[2], vdd[1])


def narrow_bars(sheet, x, y, count, length):
    """count vertical res_high_po bars 0.35 um wide from (x, y), the middle of the first one's lower end.

    The bars share one npc, psdm and rpm. Returns each bar's lower and upper head met1."""
    pitch = RES_W + NARROW_GAP
    total = length + 2 * RES_HEAD
    half = RES_W / 2
    right = x + (count - 1) * pitch
    sheet.box("npc", x - half - 0.095, y - 0.095, right + half + 0.095, y + total + 0.095)
    sheet.box("psdm", x - half - 0.11, y - 0.11, right + half + 0.11, y + total + 0.11)
    sheet.box("rpm", x - half - 0.2, y - 0.2, right + half + 0.2, y + total + 0.2)
    bars = []
    for bar in range(count):
        centre = x + bar * pitch
        sheet.box("poly", centre - half, y, centre + half, y + total)
        sheet.box("polyres", centre - half, y + RES_HEAD, centre + half, y + RES_HEAD + length)
        heads = []
        for low, high in ((0.08, RES_HEAD), (total - RES_HEAD, total - 0.08)):
            sheet.box("licon", centre - 0.095, y + low, centre + 0.095, y + high)
            sheet.box("li", centre - half, y + low - 0.08, centre + half, y + high + 0.08)
            sheet.mcons(centre - CONTACT / 2, y + low + 0.01, centre + CONTACT / 2, y + high - 0.01)
            head = (centre - 0.2, y + low - 0.05, centre + 0.2, y + high + 0.05)
            sheet.box("met1", *head)
            heads.append(head)
        bars.append(heads)
    return bars


def series(sheet, bars, first_end):
    """Joins neighbouring bars head to head so that they form one resistor in series.

    first_end (0 lower, 1 upper) is the free end of the first bar; returns the free end of the last."""
    end = first_end
    for left, right in zip(bars, bars[1:]):
        end = 1 - end
        sheet.box("met1", left[end][0], left[end][1], right[end][2], left[end][3])
    return 1 - end


def tub(sheet, inner):
    """A p-tap ring round inner in its own p-well over deep n-well, with the n-well ring and its
    n-tap ring round it. Returns the p-well, the deep n-well and the n-tap ring."""
    ring(sheet, *inner, "p")
    pwell = (inner[0] - TAP_W - PTAP_TO_NWELL, inner[1] - TAP_W - PTAP_TO_NWELL,
             inner[2] + TAP_W + PTAP_TO_NWELL, inner[3] + TAP_W + PTAP_TO_NWELL)
    dnwell = (pwell[0] - NWELL_IN, pwell[1] - NWELL_IN, pwell[2] + NWELL_IN, pwell[3] + NWELL_IN)
    sheet.box("dnwell", *dnwell)
    outer = db.Box(*(nm(v) for v in (dnwell[0] - NWELL_OUT, dnwell[1] - NWELL_OUT, dnwell[2] + NWELL_OUT,
                                     dnwell[3] + NWELL_OUT)))
    sheet.region("nwell", db.Region(outer) - db.Region(db.Box(*(nm(v) for v in pwell))))
    margin = (NWELL_IN + NWELL_OUT - TAP_W) / 2
    ntap_ring = (pwell[0] - margin, pwell[1] - margin, pwell[2] + margin, pwell[3] + margin)
    ring(sheet, *ntap_ring, "n")
    return pwell, dnwell, ntap_ring


def clamps(sheet, x0, y0):
    """Crest and trough clamps side by side in one lvt region, strips VDD DRN ... VDD and DRN VDD ... DRN.

    The crest gates join on a bar above their row and the trough gates on a bar below theirs.
    DRN and its gate bar lie under the upper met2 band, VDD and its gate bar under the lower one.
    Returns the bands and the extent of both rows."""
    crest = row(sheet, x0, y0, CREST_FINGERS, CLAMP_W, GATE_L, STRIP_W)
    trough_x = crest["box"][2] + CLAMP_ROW_GAP
    trough = row(sheet, trough_x, y0, TROUGH_FINGERS, CLAMP_W, GATE_L, STRIP_W)
    top = y0 + CLAMP_W
    right = trough["box"][2]
    sheet.box("lvtn", x0 - LVTN_OVER, y0 - LVTN_OVER, right + LVTN_OVER, top + LVTN_OVER)

    crest_bus = gate_bar(sheet, crest["gates"], top)[0]
    trough_bus = gate_bar(sheet, trough["gates"], y0, below=True)[0]
    reach = 0.55
    drn_band = (y0 + CLAMP_W / 2 + BAND_GAP / 2, top + reach)
    vdd_band = (y0 - reach, y0 + CLAMP_W / 2 - BAND_GAP / 2)

    # each bus one via high, under its band
    for bus, low, high in ((crest_bus, crest_bus[1], crest_bus[3] + 0.09),
                           (trough_bus, trough_bus[1] - 0.09, trough_bus[3])):
        sheet.box("met1", bus[0], low, bus[2], high)
        sheet.vias(bus[0] + 0.1, low + VIA_END, bus[2] - 0.1, high - VIA_END)

    # sources at both ends of each row
    for strips, source, drain in ((crest["strips"], vdd_band, drn_band), (trough["strips"], drn_band, vdd_band)):
        for index, x in enumerate(strips):
            strip_vias(sheet, x, y0, top, *(source if index % 2 == 0 else drain), STRIP_W)
    return {"x0": x0, "x1": right, "y0": y0, "y1": top, "drn": drn_band, "vdd": vdd_band}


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
    bus = gate_bar(sheet, b_gates, top)[0]

    # strips, with IREF and the dummies tied to their gates in li
    for x in strips:
        strip(sheet, x, y0, top, STRIP_W)
    for x, _ in dummies:
        strip(sheet, x, y0, top, STRIP_W)
        strip(sheet, x + STRIP_W + GATE_L, y0, top, STRIP_W)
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
        strip_vias(sheet, x, y0, top, *bands[net], STRIP_W)
    for x, _ in dummies:
        for dummy_strip in (x, x + STRIP_W + GATE_L):
            strip_vias(sheet, dummy_strip, y0, top, *bands["VSS"], STRIP_W)

    return {"x0": x0, "x1": right_x + dummy_span, "y0": y0, "y1": top, "bands": bands, "bus": bus, "strips": strips}


def draw():
    sheet = Sheet("lna_core")
    res_len = 2 * RES_HEAD

    # M1 in the substrate, sources on the inner bands
    m1 = finger_pairs(sheet, 0.0, 0.0, FINGERS_PER_ROW, ROWS, FINGER_W, GATE_L, STRIP_W, inner_source=True)
    m1_ring = (m1["x0"] - DIFF_TO_TAP, m1["y0"] - OUTER_CLEAR, m1["x1"] + DIFF_TO_TAP, m1["y1"] + OUTER_CLEAR)
    ring(sheet, *m1_ring, "p")

    # M2 tub, as small as the well rules allow
    nwell_low = m1_ring[3] + TAP_W + PTAP_TO_NWELL
    dnwell_low = nwell_low + NWELL_OUT
    pwell_low = dnwell_low + NWELL_IN
    b2_ring_low = pwell_low + PTAP_TO_NWELL + TAP_W
    m2_y0 = b2_ring_low + OUTER_CLEAR
    m2 = finger_pairs(sheet, 0.0, m2_y0, FINGERS_PER_ROW, ROWS, FINGER_W, GATE_L, STRIP_W, inner_source=False)
    b2_ring = (m2["x0"] - DIFF_TO_TAP, m2["y0"] - OUTER_CLEAR, m2["x1"] + DIFF_TO_TAP, m2["y1"] + OUTER_CLEAR)
    pwell, dnwell, ntap_ring = tub(sheet, b2_ring)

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
    vdd_rail = (ntap_ring[0], ntap_ring[3], ntap_ring[2], ntap_ring[3] + TAP_W)
    sheet.box("met1", *vdd_rail)
    sheet.mcons(vdd_rail[0] + 0.2, vdd_rail[1] + 0.06, vdd_rail[2] - 0.2, vdd_rail[3] - 0.06)
    sheet.label("met1", "VDD", (vdd_rail[0] + vdd_rail[2]) / 2, (vdd_rail[1] + vdd_rail[3]) / 2)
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

    # shunt and Rt above the tub, Clg over them
    nwell_top = dnwell[3] + NWELL_OUT
    rt_x, rt_y = left + 0.22, nwell_top + RES_TO_NWELL
    rt_top = rt_y + RT_BARS * WIDE_W + (RT_BARS - 1) * RES_BAR_GAP
    rlg_x = rt_x + RT_L + res_len + GROUP_GAP
    rlg_span = RLG_BARS * WIDE_W + (RLG_BARS - 1) * RES_BAR_GAP
    switch_span = (SWITCH_FINGERS + 1) * STRIP_W + SWITCH_FINGERS * GATE_L
    switch_x = rlg_x + (rlg_span - switch_span) / 2
    switch_y = nwell_top + 0.3 + TAP_W + OUTER_CLEAR
    switch_ring = (switch_x - DIFF_TO_TAP, switch_y - OUTER_CLEAR, switch_x + switch_span + DIFF_TO_TAP,
                   switch_y + SWITCH_W + OUTER_CLEAR)
    rlg_y = switch_ring[3] + TAP_W + RES_TO_TAP
    clg_y = max(rlg_y + RLG_L + res_len, rt_top) + 0.6 + CAPM_ENCLOSURE
    plate_low = clg_y - CAPM_ENCLOSURE
    edge = rlg_x + rlg_span + 0.2

    # DRN strap from M2's band up the left edge, on met2 to Rt and on met3 and met4 to Clg's top plate
    strap = (left, m2["inner"][0][0], left + STRAP_W)
    sheet.box("met2", *strap, rt_top)
    sheet.box("met3", *strap, plate_low - MET3_TO_PLATE)
    sheet.box("met4", *strap, clg_y + 1.0)
    sheet.vias2(strap[0] + 0.1, strap[1] + 0.1, strap[2] - 0.1, plate_low - MET3_TO_PLATE - 0.1)
    sheet.vias3(strap[0] + 0.1, strap[1] + 0.1, strap[2] - 0.1, plate_low - MET3_TO_PLATE - 0.1)

    tank_resistor(sheet, rt_x, rt_y, strap, vdd_rail)

    # switch in its own VSS ring, under the middle of Rlg
    switch = row(sheet, switch_x, switch_y, SWITCH_FINGERS, SWITCH_W, GATE_L, STRIP_W)
    lg_bus = gate_bar(sheet, switch["gates"], switch_y + SWITCH_W)[0]
    ring(sheet, *switch_ring, "p")

    # switch sources down to a VSS rail over the ring
    rail = (switch_ring[0] - TAP_W, switch_ring[1] - TAP_W, switch_ring[2] + TAP_W, switch_ring[1])
    sheet.box("met1", *rail)
    sheet.mcons(rail[0] + 0.06, rail[1] + 0.06, rail[2] - 0.06, rail[3] - 0.06)
    sheet.label("met1", "VSS", (rail[0] + rail[2]) / 2, (rail[1] + rail[3]) / 2)
    sources, drains = switch["strips"][0::2], switch["strips"][1::2]
    for x in sources:
        sheet.box("met1", x + STRIP_W / 2 - 0.13, rail[3] - 0.1, x + STRIP_W / 2 + 0.13, switch_y)

    # Rlg over the switch, LGS ends below
    rlg_lgs, rlg_lgc = wide_bars(sheet, rlg_x, rlg_y, RLG_BARS, RLG_L, vertical=True)

    # LGS: Rlg's lower heads and the switch drains on one met2 bus
    lgs_bus = (rlg_lgs[0], switch_ring[3] - 0.2, rlg_lgs[2], rlg_lgs[3])
    sheet.box("met2", *lgs_bus)
    sheet.vias(rlg_lgs[0] + 0.1, rlg_lgs[1] + VIA_END, rlg_lgs[2] - 0.1, rlg_lgs[3] - VIA_END)
    drain_band = (switch_y + SWITCH_W / 2, switch_y + SWITCH_W)
    for x in drains:
        strip_vias(sheet, x, switch_y, switch_y + SWITCH_W, *drain_band, STRIP_W)
    sheet.box("met2", drains[0], drain_band[0], drains[-1] + STRIP_W, lgs_bus[1])

    # Clg, its bottom plate (LGC) reaching down over Rlg's upper heads
    clg = mim(sheet, left + CAPM_ENCLOSURE, clg_y, CLG_SIDE, CLG_SIDE)
    sheet.box("met3", rlg_lgc[0], rlg_lgc[1], edge, clg["bottom"][1] + 0.5)
    sheet.box("met2", *rlg_lgc)
    sheet.vias(rlg_lgc[0] + 0.1, rlg_lgc[1] + VIA_END, rlg_lgc[2] - 0.1, rlg_lgc[3] - VIA_END)
    sheet.vias2(rlg_lgc[0] + 0.1, rlg_lgc[1] + 0.1, rlg_lgc[2] - 0.1, rlg_lgc[3] - 0.1)

    # VSS from the switch rail down to the mirror's ring
    vss_x = switch_ring[0] + 0.6
    sheet.box("met1", vss_x, pair_ring[3], vss_x + 1.0, rail[3])
    sheet.mcons(vss_x + 0.06, pair_ring[3] + 0.06, vss_x + 0.94, pair_ring[3] + TAP_W - 0.06)

    # switch gate divider right of the switch, VSS end low, LG_GATE end high
    pull_x = switch_ring[2] + TAP_W + RES_TO_TAP + 4.0
    pull_y = lg_bus[1] - 0.36 - (BIAS_L + res_len)
    pull = narrow_bars(sheet, pull_x, pull_y, PULL_BARS + 1, BIAS_L)
    gate_end = series(sheet, pull[:PULL_BARS], 0)
    vss_y = (pull[0][0][1] + pull[0][0][3]) / 2
    sheet.box("met1", vss_x, vss_y - 0.25, pull[0][0][2], vss_y + 0.25)
    gate_head, feed_head = pull[PULL_BARS - 1][gate_end], pull[PULL_BARS][gate_end]
    sheet.box("met1", gate_head[0], gate_head[1], feed_head[2], lg_bus[3])
    sheet.box("met1", lg_bus[0], lg_bus[1], feed_head[2], lg_bus[3])
    pin = pull[PULL_BARS][1 - gate_end]
    sheet.box("met1", pin[0], pin[1], edge, pin[1] + 0.4)
    sheet.label("met1", "LG", edge - 0.3, pin[1] + 0.2)

    # LGC string under Clg: VSS, eight bars, LGC, six bars, clamp body, one bar, VG2
    string_x = rlg_x + 0.5
    string_y = rlg_y + RLG_L + res_len + GROUP_GAP
    string = narrow_bars(sheet, string_x, string_y, RETURN_BARS + TAP_BARS + 1, BIAS_L)
    lgc_end = series(sheet, string[:RETURN_BARS], 0)
    body_end = series(sheet, string[RETURN_BARS:RETURN_BARS + TAP_BARS], lgc_end)
    lgc = string[RETURN_BARS - 1][lgc_end]
    sheet.box("met1", lgc[0], lgc[1], string[RETURN_BARS][lgc_end][2], lgc[3])
    sheet.box("met2", lgc[0], rlg_lgc[3] - 0.3, string[RETURN_BARS][lgc_end][2], lgc[3])
    sheet.vias(lgc[0] + 0.06, lgc[1] + 0.1, string[RETURN_BARS][lgc_end][2] - 0.06, lgc[3] - 0.1)
    body = string[RETURN_BARS + TAP_BARS - 1][body_end]
    body_bar = string[RETURN_BARS + TAP_BARS]
    sheet.box("met1", body[0], body[1], body_bar[body_end][2], body[3])
    vg2_head = body_bar[1 - body_end]

    # VSS up between Rt and Rlg to the string's first bar
    rt_end = rt_x + RT_L + res_len
    channel = (rt_end + 0.4, rail[1] - 0.15, rt_end + 0.8, string[0][0][3])
    sheet.box("met1", channel[0], rail[1], rail[0], rail[3])
    sheet.box("met1", channel[0], channel[1], channel[2], rail[3] + 0.15)
    sheet.vias(channel[0] + 0.085, channel[1] + 0.085, channel[2] - 0.085, rail[3] + 0.065)
    sheet.box("met2", *channel)
    low = string[0][0]
    sheet.box("met2", channel[0], low[3] - 0.5, low[2], low[3])
    sheet.vias(low[0] + 0.06, low[3] - 0.45, low[2] - 0.06, low[3] - 0.05)

    # clamps in their own tub over the string
    clamp_y = string_y + BIAS_L + res_len + 0.2 + RES_TO_NWELL + OUTER_CLEAR + TAP_W + PTAP_TO_NWELL \
        + NWELL_IN + NWELL_OUT
    clamp = clamps(sheet, 0.0, clamp_y)
    clamp_ring = (clamp["x0"] - DIFF_TO_TAP, clamp["y0"] - OUTER_CLEAR, clamp["x1"] + DIFF_TO_TAP,
                  clamp["y1"] + OUTER_CLEAR)
    _, _, clamp_ntap = tub(sheet, clamp_ring)
    sheet.box("met2", strap[0], clamp["drn"][0], clamp["x1"], clamp["drn"][1])
    sheet.box("met2", strap[0], rt_top, strap[2], clamp["drn"][0] + 0.5)
    sheet.box("met2", clamp["x0"], clamp["vdd"][0], clamp["x1"], clamp["vdd"][1])

    # VDD up from the tub's rail over Rt's heads to the lower band, tied to the n-tap ring on the way
    riser = (rt_end - 1.6, vdd_rail[1] - 0.15, rt_end - 0.4, clamp["vdd"][1])
    sheet.box("met2", *riser)
    sheet.box("met1", riser[0], riser[1], riser[2], vdd_rail[3] + 0.15)
    sheet.vias(riser[0] + 0.06, riser[1] + 0.085, riser[2] - 0.06, vdd_rail[3] + 0.065)
    tap_low = clamp_ntap[1] - TAP_W
    sheet.mcons(riser[0] + 0.06, tap_low + 0.06, riser[2] - 0.06, clamp_ntap[1] - 0.06)
    sheet.box("met1", riser[0], tap_low - 0.03, riser[2], clamp_ntap[1] + 0.03)
    sheet.vias(riser[0] + 0.06, tap_low + 0.02, riser[2] - 0.06, clamp_ntap[1] - 0.02)

    # clamp body from the string up the tub's right side to its p-tap ring
    body_x = clamp_ring[2]
    sheet.box("met2", body[0], body[3] - 0.5, body_x + TAP_W, body[3])
    sheet.vias(body[0] + 0.06, body[3] - 0.45, body_bar[body_end][2] - 0.06, body[3] - 0.05)
    body_y = (clamp["y0"] + clamp["y1"]) / 2
    sheet.box("met2", body_x, body[3] - 0.5, body_x + TAP_W, body_y + 1.0)
    sheet.box("met1", body_x, body_y - 1.0, body_x + TAP_W, body_y + 1.0)
    sheet.mcons(body_x + 0.06, body_y - 0.94, body_x + TAP_W - 0.06, body_y + 0.94)
    sheet.vias(body_x + 0.07, body_y - 0.9, body_x + TAP_W - 0.07, body_y + 0.9)

    # VG2 up the left edge and over the string to its last bar
    vg2_x = left - 0.7
    top_bus = m2["buses"][-1]
    vg2_y = vg2_head[3] + 0.4
    sheet.box("met1", vg2_x, top_bus[1], left + 0.4, top_bus[3])
    sheet.box("met1", vg2_x, top_bus[1], vg2_x + 0.4, vg2_y + 0.3)
    sheet.box("met1", vg2_x, vg2_y, vg2_head[2], vg2_y + 0.3)
    sheet.box("met1", vg2_head[0], vg2_head[1], vg2_head[2], vg2_y + 0.3)

    return sheet


if __name__ == "__main__":
    draw().save(os.path.normpath(OUTPUT))
