"""lna_core drawn layer by layer; writes build/gds/lna_core.gds."""

import os

import klayout.db as db

from layout.draw import (CAPM_ENCLOSURE, DIFF_TO_TAP, IMPLANT, MET3_TO_PLATE, OUTER_CLEAR, RES_BAR_GAP, RES_HEAD,
                         RES_TO_TAP, TAP_W, VIA_END, WIDE_W, Sheet, finger_pairs, gate_bar, mim, nm, resistor, ring,
                         row, strip, strip_vias, via_stack, wide_bars)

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
RT_L = 3.99
RLG_BARS = 6
RLG_L = 1.05
RLGDC_L = 20.0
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


def tank_resistor(sheet, x, y, strap, rail):
    """Rt's bars lying along the tub, DRN heads on the strap's met2 and VDD heads dropped onto the rail."""
    drn, vdd = wide_bars(sheet, x, y, RT_BARS, RT_L, vertical=False)
    sheet.vias(drn[0] + 0.1, drn[1] + VIA_END, strap[2] - 0.1, drn[3] - VIA_END)
    sheet.box("met1", vdd[0], rail[1], vdd[2], vdd[1])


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

    # LG along the gate bus and out to the right edge
    sheet.box("met1", lg_bus[0], lg_bus[1], edge, lg_bus[3])
    sheet.label("met1", "LG", edge - 0.3, (lg_bus[1] + lg_bus[3]) / 2)

    # Clg, its bottom plate (LGC) reaching down over Rlg's upper heads
    clg = mim(sheet, left + CAPM_ENCLOSURE, clg_y, CLG_SIDE, CLG_SIDE)
    sheet.box("met3", rlg_lgc[0], rlg_lgc[1], edge, clg["bottom"][1] + 0.5)
    sheet.box("met2", *rlg_lgc)
    sheet.vias(rlg_lgc[0] + 0.1, rlg_lgc[1] + VIA_END, rlg_lgc[2] - 0.1, rlg_lgc[3] - VIA_END)
    sheet.vias2(rlg_lgc[0] + 0.1, rlg_lgc[1] + 0.1, rlg_lgc[2] - 0.1, rlg_lgc[3] - 0.1)

    # DC return of LGC beside the switch, VSS end down at the level of the mirror
    rlgdc_x = switch_ring[2] + TAP_W + RES_TO_TAP + 1.0
    rlgdc_top = lg_bus[1] - 0.7
    rlgdc = resistor(sheet, rlgdc_x, rlgdc_top - (RLGDC_L + res_len), RLGDC_L, vertical=True)
    lgc_y = (rlgdc[1][1] + rlgdc[1][3]) / 2
    via_stack(sheet, rlgdc_x, lgc_y, high="met3")
    sheet.box("met3", rlgdc_x - 0.5, lgc_y - 0.25, rlgdc_x + 0.5, rlg_lgc[1] + 0.5)

    # VSS from the switch rail and Rlgdc down to the mirror's ring
    vss_x = switch_ring[0] + 0.6
    sheet.box("met1", vss_x, pair_ring[3], vss_x + 1.0, rail[3])
    sheet.mcons(vss_x + 0.06, pair_ring[3] + 0.06, vss_x + 0.94, pair_ring[3] + TAP_W - 0.06)
    vss_y = (rlgdc[0][1] + rlgdc[0][3]) / 2
    sheet.box("met1", vss_x, vss_y - 0.25, rlgdc[0][2], vss_y + 0.25)

    return sheet


if __name__ == "__main__":
    draw().save(os.path.normpath(OUTPUT))
