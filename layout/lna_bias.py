"""lna_bias drawn layer by layer; writes build/gds/lna_bias.gds."""

import os

from layout.draw import (CAPM_ENCLOSURE, CONTACT, DIFF_TO_TAP, IMPLANT, LICON_SPACE, MET3_TO_PLATE,
                         OUTER_CLEAR, RES_HEAD, RES_TO_TAP, TAP_W, VIA, VIA_END, WIRE, Sheet, gate_bar, hwire,
                         mim, resistor, ring, row, strip_vias, via_stack, vwire, wide_bars)

# sizes
GATE_L = 0.15
STRIP_W = 0.28
INVERTER_W = 1.0
SWITCH_W = 2.0          # each of the two fingers of xpd, and xpdn
RG2TOP_L = 2.0
RG2BOT_L = 28.0
CG2 = 40.0
CBN = 30.0
CDD = 50.0

# gate net of each device, as in spice/lna_bias.spice
GATE_NETS = {"xpd": "ENB", "xpdn": "ENB", "xinvp": "EN", "xinvn": "EN"}

OUTPUT = os.path.join(os.path.dirname(os.path.abspath(__file__)), "..", "build", "gds", "lna_bias.gds")

# supply decap's MOS array and its damping bars
MOS_L = 4.0
MOS_W = 27.0            # a finger's middle stays within 15 um of a tap contact (Magic's latch-up check)
MOS_FINGERS = 28        # a row
MOS_ROWS = 2
DAMP_BARS = 20
DAMP_L = 1.05

# floorplan, um
PLATE_GAP = MET3_TO_PLATE + 2 * CAPM_ENCLOSURE  # capm to capm
RES_X = 1.0             # xrg2bot's VSS end
RES_Y = (42.5, 45.0)    # xrg2bot, xrg2top
DEVICE_X = 50.0         # left strip of xpd and xpdn
DEVICE_GAP = 0.6        # between the switch's diffusion and the inverter's
RING_GAP = 1.0          # between the p-ring and the n-ring, for the EN and ENB links
NMOS_Y = 33.16          # diffusion bottom of xpdn
STACK_CLEAR = MET3_TO_PLATE + CAPM_ENCLOSURE + 0.3      # capm edge to a via stack's centre
RAIL_OFFSET = 0.25      # EN and ENB rails either side of the gap's centre
PAD = 0.32              # met1 and met2 round a via1
WELL = 0.18             # n-well past its tap ring
# Magic wants a poly contact 0.235 um from p-diffusion (licon.9 with psdm.5a), more than the 0.19 of n
P_CONTACT_TO_DIFF = 0.235
BARS_DROP = 2.46        # cdd's bottom plate to the damping bars, room for the VDD stack between
VDD_STACK_X = 27.0      # along cdd's lower edge


def via1(sheet, x, y):
    sheet.box("via1", x - VIA / 2, y - VIA / 2, x + VIA / 2, y + VIA / 2)
    sheet.box("met1", x - PAD / 2, y - PAD / 2, x + PAD / 2, y + PAD / 2)
    sheet.box("met2", x - PAD / 2, y - PAD / 2, x + PAD / 2, y + PAD / 2)


def centre(x):
    return x + STRIP_W / 2


def lone_gate(sheet, gate, edge, below, clearance):
    """A single finger's gate bar, with the li widened to the minimum area (li.6)."""
    bus = gate_bar(sheet, [gate], edge, below=below, clearance=clearance)[0]
    sign = -1 if below else 1
    near = edge + sign * clearance
    sheet.box("li", gate - 0.25, near, gate + 0.25, near + sign * CONTACT)
    return bus


def tie(sheet, x, y1, y2):
    """li from a strip straight into its tap ring."""
    sheet.box("li", x - CONTACT / 2, min(y1, y2), x + CONTACT / 2, max(y1, y2))


def floor_tab(sheet, cap, x):
    """A tab on the upper edge of a bottom plate (VSS), with a via2 and a via1 down to met1 at x.

    Returns the height of the vias."""
    top = cap["bottom"][3]
    sheet.box("met3", x - 0.6, top - 0.1, x + 0.6, top + 1.0)
    y = top + 0.6
    sheet.vias2(x - 0.2, y - 0.2, x + 0.2, y + 0.2)
    sheet.box("met2", x - 0.35, y - 0.35, x + 0.35, y + 0.35)
    via1(sheet, x, y)
    return y


def ring_contact(sheet, x1, x2, y):
    """mcons and met1 over one horizontal side of a tap ring, centred on y."""
    sheet.mcons(x1 + 0.06, y - CONTACT / 2, x2 - 0.06, y + CONTACT / 2)
    sheet.box("met1", x1, y - 0.145, x2, y + 0.145)


def vss_tab(sheet, cap, x):
    """A tab on the lower edge of a bottom plate (VSS), with a via2 down to met2 at x. Returns its height."""
    low = cap["bottom"][1]
    sheet.box("met3", x - 0.6, low - 1.0, x + 0.6, low + 0.1)
    y = low - 0.6
    sheet.vias2(x - 0.2, y - 0.2, x + 0.2, y + 0.2)
    sheet.box("met2", x - 0.35, y - 0.35, x + 0.35, y + 0.35)
    return y


def tap_strip(sheet, x1, x2, y):
    """A contacted p-tap strip from x1 to x2 with its lower edge at y, joining the sides of a ring."""
    sheet.box("tap", x1, y, x2, y + TAP_W)
    sheet.box("li", x1, y, x2, y + TAP_W)
    sheet.box("psdm", x1, y - IMPLANT, x2, y + TAP_W + IMPLANT)
    margin = (TAP_W - CONTACT) / 2
    sheet.cuts("licon", x1 + 0.2, y + margin, x2 - 0.2, y + TAP_W - margin, CONTACT, LICON_SPACE)


def mos_array(sheet, x0, top, spine_x):
    """The MOS capacitor: MOS_ROWS rows of MOS_FINGERS fingers in a VSS ring whose top is at top.

    A p-tap strip lies between rows, so that no diffusion is more than 15 um from a tap. Every
    gate is contacted at both ends, and every gate bar reaches left on met1 to a GD spine at
    spine_x. Every strip is VSS, on a met2 band over its row. Returns the ring and the spine's
    extent in y."""
    span = (MOS_FINGERS + 1) * STRIP_W + MOS_FINGERS * MOS_L
    row_height = 2 * OUTER_CLEAR + MOS_W
    inner_top = top - TAP_W
    inner_bottom = inner_top - MOS_ROWS * row_height - (MOS_ROWS - 1) * TAP_W
    box = (x0 - DIFF_TO_TAP, inner_bottom, x0 + span + DIFF_TO_TAP, inner_top)
    ring(sheet, *box, "p")

    buses, rows = [], []
    for index in range(MOS_ROWS):
        y = inner_bottom + index * (row_height + TAP_W) + OUTER_CLEAR
        drawn = row(sheet, x0, y, MOS_FINGERS, MOS_W, MOS_L, STRIP_W)
        rows.append((y, drawn["strips"]))
        buses.append(gate_bar(sheet, drawn["gates"], y, below=True)[0])
        buses.append(gate_bar(sheet, drawn["gates"], y + MOS_W)[0])
        if index:
            tap_strip(sheet, box[0], box[2], y - OUTER_CLEAR - TAP_W)

    # GD: every gate bar out to the spine
    for bus in buses:
        sheet.box("met1", spine_x[0], bus[1], bus[0] + 0.1, bus[3])
    spine = (min(bus[1] for bus in buses), max(bus[3] for bus in buses))

    # VSS: the strips up to a met2 band over each row, the bands and the ring's right side to a spine
    vss_x = (box[2], box[2] + TAP_W + 0.8)
    for y, strips in rows:
        sheet.box("met2", x0, y + 0.1, vss_x[1], y + MOS_W - 0.1)
        for x in strips:
            strip_vias(sheet, x, y, y + MOS_W, y + 0.1, y + MOS_W - 0.1, STRIP_W)
    side = (box[2], box[1] + 0.2, box[2] + TAP_W, box[3] - 0.2)
    sheet.mcons(side[0] + 0.06, side[1], side[2] - 0.06, side[3])
    sheet.box("met1", *side)
    sheet.vias(side[0] + 0.07, side[1] + VIA_END, side[2] - 0.07, side[3] - VIA_END)
    sheet.box("met2", vss_x[0], box[1] - TAP_W, vss_x[1], box[3] + TAP_W)
    return {"ring": box, "spine": spine, "vss_x": vss_x}


def supply_decap(sheet, cdd):
    """The damping bars below the row of MIMs, and the MOS array below them.

    The bars stand side by side, VDD heads up, fed from cdd's top plate, and GD heads down, on the
    array's spine."""
    total = DAMP_L + 2 * RES_HEAD
    bars_x, bars_y = -0.5, cdd["bottom"][1] - BARS_DROP - total
    gd, vdd = wide_bars(sheet, bars_x, bars_y, DAMP_BARS, DAMP_L, vertical=True)

    # VDD: a met4 arm from cdd's top plate down to a stack clear of the bottom plate
    stack_x, stack_y = cdd["capm"][0] + VDD_STACK_X, cdd["capm"][1] - STACK_CLEAR
    sheet.box("met4", stack_x - 0.25, stack_y, stack_x + 0.25, cdd["top"][1] + 0.3)
    via_stack(sheet, stack_x, stack_y)
    sheet.box("met1", stack_x - 0.2, vdd[3] - 0.1, stack_x + 0.2, stack_y)

    # MOS array, its GD spine down from the bars' lower heads
    spine_x = (bars_x, bars_x + 1.0)
    array = mos_array(sheet, spine_x[1] + 0.3 + TAP_W + DIFF_TO_TAP, bars_y - RES_TO_TAP, spine_x)
    sheet.box("met1", spine_x[0], array["spine"][0], spine_x[1], gd[3])

    # VSS: the array's spine up to a tab on cdd's bottom plate
    vss_x = array["vss_x"]
    tab_y = vss_tab(sheet, cdd, (vss_x[0] + vss_x[1]) / 2)
    sheet.box("met2", vss_x[0], array["ring"][3], vss_x[1], tab_y + 0.35)


def devices(sheet):
    """The pull-down and the inverter's nfet in a VSS ring, the switch and the inverter's pfet in an n-well above.

    The switch stands over the pull-down and the inverter's pfet over its nfet. The nfets are
    top-aligned and the pfets bottom-aligned, so every gate bar faces the gap between the rings."""
    x_switch = DEVICE_X
    x_inverter = x_switch + 3 * STRIP_W + 2 * GATE_L + DEVICE_GAP
    inverter_span = 2 * STRIP_W + GATE_L

    # nfets, strips VBN VSS and ENB VSS, gates contacted above
    top_n = NMOS_Y + SWITCH_W
    pulldown = row(sheet, x_switch, NMOS_Y, 1, SWITCH_W, GATE_L, STRIP_W)
    inverter_n = row(sheet, x_inverter, top_n - INVERTER_W, 1, INVERTER_W, GATE_L, STRIP_W)
    sheet.box("nsdm", x_switch - IMPLANT, NMOS_Y - IMPLANT, x_inverter + inverter_span + IMPLANT, top_n + IMPLANT)
    pulldown_bus = lone_gate(sheet, pulldown["gates"][0], top_n, False, 0.19)
    inverter_n_bus = lone_gate(sheet, inverter_n["gates"][0], top_n, False, 0.19)
    p_ring = (x_switch - DIFF_TO_TAP, NMOS_Y - DIFF_TO_TAP, x_inverter + inverter_span + DIFF_TO_TAP,
              top_n + OUTER_CLEAR)
    ring(sheet, *p_ring, "p")
    for strip_x, y in ((pulldown["strips"][1], NMOS_Y), (inverter_n["strips"][1], top_n - INVERTER_W)):
        tie(sheet, centre(strip_x), y, p_ring[1])

    # pfets, strips VDD VDDG VDD and ENB VDD, gates contacted below
    y_p = p_ring[3] + TAP_W + RING_GAP + TAP_W + OUTER_CLEAR
    switch = row(sheet, x_switch, y_p, 2, SWITCH_W, GATE_L, STRIP_W, kind="p")
    inverter_p = row(sheet, x_inverter, y_p, 1, INVERTER_W, GATE_L, STRIP_W, kind="p")
    sheet.box("psdm", x_switch - IMPLANT, y_p - IMPLANT, x_inverter + inverter_span + IMPLANT,
              y_p + SWITCH_W + IMPLANT)
    switch_bus = gate_bar(sheet, switch["gates"], y_p, below=True, clearance=P_CONTACT_TO_DIFF)[0]
    inverter_p_bus = lone_gate(sheet, inverter_p["gates"][0], y_p, True, P_CONTACT_TO_DIFF)
    n_ring = (x_switch - DIFF_TO_TAP, y_p - OUTER_CLEAR, x_inverter + inverter_span + DIFF_TO_TAP,
              y_p + SWITCH_W + DIFF_TO_TAP)
    ring(sheet, *n_ring, "n")
    edge = TAP_W + WELL
    sheet.box("nwell", n_ring[0] - edge, n_ring[1] - edge, n_ring[2] + edge, n_ring[3] + edge)
    for strip_x, y in ((switch["strips"][0], y_p + SWITCH_W), (switch["strips"][2], y_p + SWITCH_W),
                       (inverter_p["strips"][1], y_p + INVERTER_W)):
        tie(sheet, centre(strip_x), y, n_ring[3])

    # ENB from both inverter drains
    enb_x = centre(inverter_n["strips"][0])
    strip_vias(sheet, inverter_n["strips"][0], top_n - INVERTER_W, top_n, top_n - INVERTER_W, top_n, STRIP_W)
    strip_vias(sheet, inverter_p["strips"][0], y_p, y_p + INVERTER_W, y_p, y_p + INVERTER_W, STRIP_W)
    vwire(sheet, "met2", enb_x, top_n - INVERTER_W + 0.1, y_p + INVERTER_W - 0.1, 0.26)

    # gate rails in the gap, EN on met1 and ENB on met2
    # Each gate bus reaches across the gap on met1 only as far as its own net's rail, so a
    # stub may pass under the other rail.
    gap_y = (p_ring[3] + TAP_W + n_ring[1] - TAP_W) / 2
    rails = {"EN": gap_y - RAIL_OFFSET, "ENB": gap_y + RAIL_OFFSET}
    reach = {"EN": [], "ENB": [enb_x]}
    buses = {"xpdn": pulldown_bus, "xinvn": inverter_n_bus, "xpd": switch_bus, "xinvp": inverter_p_bus}
    for device, bus in buses.items():
        net = GATE_NETS[device]
        x, y = bus[0] + 0.145, rails[net]
        if bus[1] < gap_y:
            sheet.box("met1", bus[0], bus[1], bus[0] + 0.29, y + WIRE / 2)
        else:
            sheet.box("met1", bus[0], y - WIRE / 2, bus[0] + 0.29, bus[3])
        if net == "ENB" and x not in reach["ENB"]:
            via1(sheet, x, y)
        reach[net].append(x)
    hwire(sheet, "met2", min(reach["ENB"]), max(reach["ENB"]), rails["ENB"])
    hwire(sheet, "met1", min(reach["EN"]), max(reach["EN"]), rails["EN"])

    return {"p_ring": p_ring, "n_ring": n_ring, "en_y": rails["EN"], "en_x": max(reach["EN"]),
            "vbn_x": centre(pulldown["strips"][0]), "vddg_x": centre(switch["strips"][1]),
            "vddg_y": y_p + SWITCH_W, "vbn_y": NMOS_Y, "inverter_x": x_inverter}


def draw():
    sheet = Sheet("lna_bias")

    # decaps in a row, bottoms aligned: cg2, cbn, cdd
    cg2 = mim(sheet, 0.0, 0.0, CG2, CG2)
    cbn_x = CG2 + PLATE_GAP
    cbn = mim(sheet, cbn_x, 0.0, CBN, CBN)
    cdd_x = cbn_x + CBN + PLATE_GAP
    cdd = mim(sheet, cdd_x, 0.0, CDD, CDD)

    # bottom plates (VSS) joined across the gaps
    for left, right in ((cg2, cbn), (cbn, cdd)):
        sheet.box("met3", left["bottom"][2], 1.0, right["bottom"][0], CBN - 1.0)

    # divider: xrg2bot from its VSS end on the left, xrg2top from VG2 to VDDG above it
    bottom_leg = resistor(sheet, RES_X, RES_Y[0], RG2BOT_L, vertical=False)
    top_leg = resistor(sheet, RES_X + RG2BOT_L + RES_HEAD, RES_Y[1], RG2TOP_L, vertical=False)
    vg2_x = (bottom_leg[1][0] + bottom_leg[1][2]) / 2

    # VG2: cg2's top plate up to a stack under the middle of the divider, then to the top edge
    stack_y = CG2 + STACK_CLEAR
    sheet.box("met4", vg2_x - 0.25, cg2["top"][3] - 0.3, vg2_x + 0.25, stack_y)
    via_stack(sheet, vg2_x, stack_y)
    top_edge = cdd["bottom"][3]
    vwire(sheet, "met1", vg2_x, stack_y, top_edge - 0.2, 0.4)
    sheet.label("met1", "VG2", vg2_x, top_edge - 0.3)

    # VSS end of xrg2bot down to cg2's bottom plate
    vss_x = (bottom_leg[0][0] + bottom_leg[0][2]) / 2
    vwire(sheet, "met1", vss_x, floor_tab(sheet, cg2, vss_x), RES_Y[0], 0.4)

    # devices over cbn
    dev = devices(sheet)
    p_ring, n_ring = dev["p_ring"], dev["n_ring"]

    # VDDG: xpd's drain up over the n-ring and across to xrg2top
    vwire(sheet, "met1", dev["vddg_x"], dev["vddg_y"], RES_Y[1], 0.26)
    hwire(sheet, "met1", (top_leg[1][0] + top_leg[1][2]) / 2, dev["vddg_x"], RES_Y[1])

    # VBN: the pull-down's drain down over the p-ring to a stack on cbn's top plate
    vbn_x, vbn_y = dev["vbn_x"], CBN + STACK_CLEAR
    sheet.box("met4", vbn_x - 0.25, cbn["top"][3] - 0.3, vbn_x + 0.25, vbn_y)
    via_stack(sheet, vbn_x, vbn_y)
    vwire(sheet, "met1", vbn_x, vbn_y, dev["vbn_y"] + 0.1, 0.26)
    sheet.label("met1", "VBN", vbn_x, vbn_y)

    # VSS: the p-ring down to cbn's bottom plate
    ring_x = dev["inverter_x"] + 0.2
    ring_bottom = p_ring[1] - TAP_W / 2
    ring_contact(sheet, ring_x - 0.5, ring_x + 0.5, ring_bottom)
    vwire(sheet, "met1", ring_x, floor_tab(sheet, cbn, ring_x), ring_bottom, 0.4)
    sheet.label("met1", "VSS", ring_x, ring_bottom)

    # VDD: the n-ring up to a stack on a met4 arm from cdd's top plate, then to the top edge
    ring_top = n_ring[3] + TAP_W / 2
    vdd_x, vdd_y = ring_x, n_ring[3] + TAP_W + WELL + 1.0
    ring_contact(sheet, vdd_x - 0.5, vdd_x + 0.5, ring_top)
    vwire(sheet, "met1", vdd_x, ring_top, vdd_y, 0.4)
    via_stack(sheet, vdd_x, vdd_y)
    sheet.box("met4", vdd_x - 0.25, vdd_y - 0.25, cdd["top"][0] + 0.5, vdd_y + 0.25)
    vwire(sheet, "met2", vdd_x, vdd_y, top_edge - 0.2, 0.4)
    sheet.label("met2", "VDD", vdd_x, top_edge - 0.3)

    # EN: the rail out to the right and up to the top edge
    en_x = n_ring[2] + TAP_W + WELL + 0.6
    hwire(sheet, "met1", dev["en_x"], en_x, dev["en_y"])
    vwire(sheet, "met1", en_x, dev["en_y"], top_edge - 0.2)
    sheet.label("met1", "EN", en_x, top_edge - 0.3)

    supply_decap(sheet, cdd)

    return sheet


if __name__ == "__main__":
    draw().save(os.path.normpath(OUTPUT))
