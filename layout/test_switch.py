"""test_switch drawn layer by layer; writes build/gds/test_switch.gds."""

import os

from layout.draw import (CAPM_ENCLOSURE, CONTACT, DIFF_TO_TAP, MET3_TO_PLATE, OUTER_CLEAR, TAP_W, VIA, VIA2,
                         VIA3, VIA3_SPACE, VIA_END, Sheet, gate_bar, mim, resistor, ring, row, strip_vias,
                         via_stack)

# sizes
UNIT = 4.85             # tap unit, 50 fF
COUPLER = 4.3           # 40 fF
SWITCH_W = 5.0          # every finger of the series switch and the shunt
SELECT_W = 2.0
GATE_L = 0.15
STRIP_W = 0.28
TAPDC_L = 25.0          # each of the two bars of the tap's DC return

OUTPUT = os.path.join(os.path.dirname(os.path.abspath(__file__)), "..", "build", "gds", "test_switch.gds")

PITCH = UNIT + 2 * CAPM_ENCLOSURE + MET3_TO_PLATE

# Tap array, bottom row first: T on TONE, B on VSS, D a dummy with both plates on VSS.
# The three T and four B units share one centroid, and the dummy ring gives each of them
# the same neighbours. LVS drops the dummies as shorted devices.
ARRAY = ["DDDDD",
         "DBDBD",
         "DTTTD",
         "DBDBD",
         "DDDDD"]

TIE_REACH = 0.55        # dummy plates past the capm edge, for the via3s that tie them
BRIDGE = 1.0            # met3 between plates of one net, and the met4 straps
BAND_SPLIT = 2.35       # lower met2 band of the switch row, from the diffusion edge


def dummy_tie(sheet, capm, side):
    """Extends a dummy's bottom plate past the capm on one side and ties its top plate to it with via3s."""
    x1, y1, x2, y2 = capm
    near, far = 0.25, 0.25 + VIA3
    if side == "left":
        sheet.box("met3", x1 - TIE_REACH, y1 - CAPM_ENCLOSURE, x1, y2 + CAPM_ENCLOSURE)
        sheet.box("met4", x1 - TIE_REACH, y1 + 0.075, x1 + 0.1, y2 - 0.075)
        sheet.cuts("via3", x1 - far, y1 + 0.2, x1 - near, y2 - 0.2, VIA3, VIA3_SPACE)
    elif side == "right":
        sheet.box("met3", x2, y1 - CAPM_ENCLOSURE, x2 + TIE_REACH, y2 + CAPM_ENCLOSURE)
        sheet.box("met4", x2 - 0.1, y1 + 0.075, x2 + TIE_REACH, y2 - 0.075)
        sheet.cuts("via3", x2 + near, y1 + 0.2, x2 + far, y2 - 0.2, VIA3, VIA3_SPACE)
    elif side == "down":
        sheet.box("met3", x1 - CAPM_ENCLOSURE, y1 - TIE_REACH, x2 + CAPM_ENCLOSURE, y1)
        sheet.box("met4", x1 + 0.075, y1 - TIE_REACH, x2 - 0.075, y1 + 0.1)
        sheet.cuts("via3", x1 + 0.2, y1 - far, x2 - 0.2, y1 - near, VIA3, VIA3_SPACE)
    else:
        sheet.box("met3", x1 - CAPM_ENCLOSURE, y2, x2 + CAPM_ENCLOSURE, y2 + TIE_REACH)
        sheet.box("met4", x1 + 0.075, y2 - 0.1, x2 - 0.075, y2 + TIE_REACH)
        sheet.cuts("via3", x1 + 0.2, y2 + near, x2 - 0.2, y2 + far, VIA3, VIA3_SPACE)


def tap_array(sheet):
    """The tap's seven units and their dummy ring, capm of the lower left unit at the origin."""
    columns, rows = len(ARRAY[0]), len(ARRAY)

    def capm(i, j):
        return (i * PITCH, j * PITCH, i * PITCH + UNIT, j * PITCH + UNIT)

    def centre(i, j):
        x1, y1, x2, y2 = capm(i, j)
        return (x1 + x2) / 2, (y1 + y2) / 2

    for j in range(rows):
        for i in range(columns):
            mim(sheet, i * PITCH, j * PITCH, UNIT, UNIT)

    # bottom plates of one net joined across the gaps
    half = BRIDGE / 2
    tone_bridges = []
    for j, line in enumerate(ARRAY):
        for i, role in enumerate(line):
            net = "TONE" if role == "T" else "VSS"
            x, y = centre(i, j)
            if i + 1 < columns and (ARRAY[j][i + 1] == "T") == (net == "TONE"):
                left, right = capm(i, j)[2], capm(i + 1, j)[0]
                sheet.box("met3", left, y - half, right, y + half)
                if net == "TONE":
                    tone_bridges.append((left, y, right))
            if j + 1 < rows and (ARRAY[j + 1][i] == "T") == (net == "TONE"):
                sheet.box("met3", x - half, capm(i, j)[3], x + half, capm(i, j + 1)[1])

    # ring dummies tied outwards
    for j, line in enumerate(ARRAY):
        for i, role in enumerate(line):
            if role != "D":
                continue
            if i == 0:
                dummy_tie(sheet, capm(i, j), "left")
            elif i == columns - 1:
                dummy_tie(sheet, capm(i, j), "right")
            elif j == 0:
                dummy_tie(sheet, capm(i, j), "down")
            elif j == rows - 1:
                dummy_tie(sheet, capm(i, j), "up")
            else:
                # inner dummies: top plate to the ring dummy beside them, away from the T row
                step = -1 if j < rows // 2 else 1
                x, _ = centre(i, j)
                low, high = sorted((capm(i, j)[1 if step < 0 else 3], capm(i, j + step)[3 if step < 0 else 1]))
                sheet.box("met4", x - half, low - 0.2, x + half, high + 0.2)

    # TAP, the top plates of the T and B units, as an H
    for i in (1, 3):
        x, _ = centre(i, 1)
        sheet.box("met4", x - half, centre(i, 1)[1], x + half, centre(i, 3)[1])
    _, y = centre(1, 2)
    sheet.box("met4", centre(1, 2)[0], y - half, centre(3, 2)[0], y + half)

    # TONE down from the T bridges, in the gaps between columns
    drops = []
    for left, y, right in tone_bridges:
        sheet.cuts("via2", left + 0.25, y - 0.4, right - 0.25, y + 0.4, VIA2, 0.2)
        drops.append((left + 0.2, right - 0.2, y + 0.4))

    # TAP out of the array from B(3,1), between the ring dummies on its right
    b31 = capm(3, 1)
    ring_low, ring_high = capm(4, 0), capm(4, 1)
    gap_x = (b31[2] + ring_high[0]) / 2
    gap_y = (ring_low[3] + ring_high[1]) / 2
    sheet.box("met4", b31[2] - 0.5, gap_y - 0.3, gap_x + 0.3, b31[1] + 0.8)

    top = capm(columns - 1, rows - 1)
    return {"drops": drops, "tap_exit": (gap_x - 0.3, gap_y), "vss_corner": capm(columns - 1, 0),
            "x1": -TIE_REACH, "y1": -TIE_REACH, "x2": top[2] + TIE_REACH, "y2": top[3] + TIE_REACH}


def draw():
    sheet = Sheet("test_switch")
    array = tap_array(sheet)

    # switch row: series switch (fingers 0 and 1) and shunt (2 to 9) share a FAR strip
    res_x1 = array["x2"] + 2.3
    res_x2 = res_x1 + 2.2
    tone_x = res_x2 + 1.2
    row_x = tone_x + 1.8
    y0 = array["tap_exit"][1] - 1.3
    tone_row = row(sheet, row_x, y0, 10, SWITCH_W, GATE_L, STRIP_W)
    strips, gates = tone_row["strips"], tone_row["gates"]
    nets = ["FAR", "TONE"] + ["FAR", "VSS"] * 4 + ["FAR"]
    enable_bus = gate_bar(sheet, gates[:2], y0, below=True)[0]
    enable_b_bus = gate_bar(sheet, gates[2:], y0 + SWITCH_W)[0]

    # select pair: TAP, DET and RFOUT strips, SEL_IN gate contacted below and SEL_OUT above
    select_x = tone_row["box"][2] + 0.7
    select = row(sheet, select_x, y0, 2, SELECT_W, GATE_L, STRIP_W)
    sel_in_bus = gate_bar(sheet, select["gates"][:1], y0, below=True)[0]
    sel_out_bus = gate_bar(sheet, select["gates"][1:], y0 + SELECT_W)[0]
    for gate, sign in ((select["gates"][0], -1), (select["gates"][1], 1)):
        # a lone gate's contact needs more li than the bar gives it (li.6)
        near = y0 - 0.19 if sign < 0 else y0 + SELECT_W + 0.19
        sheet.box("li", gate - 0.25, near, gate + 0.25, near + sign * CONTACT)

    # VSS ring round both
    ring_box = (row_x - DIFF_TO_TAP, y0 - OUTER_CLEAR, select["box"][2] + DIFF_TO_TAP, y0 + SWITCH_W + OUTER_CLEAR)
    ring(sheet, *ring_box, "p")
    ring_bottom = ring_box[1] - TAP_W / 2

    # met2 bands of the switch row
    lower = (y0, y0 + BAND_SPLIT)
    upper = (y0 + BAND_SPLIT + 0.3, y0 + SWITCH_W)
    for x, net in zip(strips, nets):
        if net == "FAR":
            strip_vias(sheet, x, y0, y0 + SWITCH_W, *upper, STRIP_W)
        elif net == "TONE":
            strip_vias(sheet, x, y0, y0 + SWITCH_W, *lower, STRIP_W)
    sheet.box("met2", strips[0], upper[0], strips[-1] + STRIP_W, upper[1])

    # shunt sources down to the ring
    vss_strips = [x for x, net in zip(strips, nets) if net == "VSS"]
    for x in vss_strips:
        centre = x + STRIP_W / 2
        sheet.box("met1", centre - 0.13, ring_bottom - 0.15, centre + 0.13, y0)
        sheet.mcons(centre - 0.1, ring_box[1] - TAP_W + 0.06, centre + 0.1, ring_box[1] - 0.06)
    sheet.box("met1", vss_strips[0], ring_bottom - 0.15, vss_strips[-1] + STRIP_W, ring_bottom + 0.15)

    # bottom edge of the cell
    bottom = array["y1"] - 2.0

    # TONE: switch strip out to the left, down to a bus under the array, up the tap's drops
    tone_strip = strips[nets.index("TONE")] + STRIP_W / 2
    sheet.box("met2", tone_x, lower[0], tone_strip + 0.2, lower[1])
    bus = (bottom, bottom + 0.8)
    sheet.box("met2", tone_x, bus[0], tone_x + 0.8, lower[1])
    first_drop = array["drops"][0]
    sheet.box("met2", first_drop[0], bus[0], tone_x + 0.8, bus[1])
    for left, right, top in array["drops"]:
        sheet.box("met2", left, bus[0], right, top)
    sheet.label("met2", "TONE", tone_x + 0.4, bottom + 0.4)

    # TEST_EN from the series bar down to the bottom edge
    x = (enable_bus[0] + enable_bus[2]) / 2
    sheet.box("met1", x - 0.2, bottom, x + 0.2, enable_bus[3])
    sheet.label("met1", "TEST_EN", x, bottom + 0.3)

    # tap DC return: two bars side by side, TAP and VSS ends at the bottom, joined at the top
    res_y = array["y1"] + 0.55
    bar_tap = resistor(sheet, res_x1, res_y, TAPDC_L, vertical=True)
    bar_vss = resistor(sheet, res_x2, res_y, TAPDC_L, vertical=True)
    sheet.box("met1", bar_tap[1][0], bar_tap[1][3] - 0.4, bar_vss[1][2], bar_tap[1][3])

    # TAP on met4 from the array to the bar and the select pair
    exit_x, exit_y = array["tap_exit"]
    tap_strip = select["strips"][0] + STRIP_W / 2
    sheet.box("met4", exit_x, exit_y - 0.3, tap_strip + 0.25, exit_y + 0.3)
    head_y = (bar_tap[0][1] + bar_tap[0][3]) / 2
    sheet.box("met4", res_x1 - 0.3, head_y, res_x1 + 0.3, exit_y)
    via_stack(sheet, res_x1, head_y)
    via_stack(sheet, tap_strip, exit_y, low="met2")
    sheet.box("via1", tap_strip - VIA / 2, exit_y - VIA / 2, tap_strip + VIA / 2, exit_y + VIA / 2)

    # VSS: the array's corner dummy, the bar's VSS end and the ring, along the bottom
    corner = array["vss_corner"]
    tab = (corner[2], corner[1] + 0.4, corner[2] + 1.4, corner[1] + 2.4)
    sheet.box("met3", *tab)
    drop = (tab[2] - 0.8, tab[1] + 0.1, tab[2] - 0.1, tab[3] - 0.1)
    sheet.box("met2", *drop)
    sheet.vias2(drop[0] + 0.1, drop[1] + 0.1, drop[2] - 0.1, drop[3] - 0.1)
    sheet.box("met1", drop[0], drop[1], drop[2], drop[1] + 0.7)
    sheet.vias(drop[0] + 0.1, drop[1] + 0.1, drop[2] - 0.1, drop[1] + 0.6)
    via_x = (drop[0] + drop[2]) / 2
    vss_run = (res_y - 0.75, res_y - 0.45)
    sheet.box("met1", via_x - 0.2, vss_run[0], via_x + 0.2, drop[1] + 0.7)
    sheet.box("met1", via_x - 0.2, vss_run[0], ring_box[0] - TAP_W / 2 + 0.15, vss_run[1])
    sheet.box("met1", res_x2 - 0.2, vss_run[0], res_x2 + 0.2, bar_vss[0][3])
    left_ring = ring_box[0] - TAP_W / 2
    sheet.box("met1", left_ring - 0.15, bottom, left_ring + 0.15, y0)
    sheet.label("met1", "VSS", left_ring, bottom + 0.3)
    sheet.mcons(left_ring - 0.085, ring_box[1] + 0.1, left_ring + 0.085, y0)

    # select pair: DET and RFOUT down to the bottom edge, SEL_IN too
    for index, net in ((1, "DET"), (2, "RFOUT")):
        x = select["strips"][index] + STRIP_W / 2
        sheet.vias(x - VIA / 2, y0 + VIA_END, x + VIA / 2, y0 + 0.7)
        sheet.box("met2", x - 0.13, bottom, x + 0.13, y0 + 0.7 + VIA_END)
        sheet.label("met2", net, x, bottom + 0.3)
    x = (sel_in_bus[0] + sel_in_bus[2]) / 2
    sheet.box("met1", x - 0.14, bottom, x + 0.14, sel_in_bus[3])
    sheet.label("met1", "SEL_IN", x, bottom + 0.3)

    # SEL_OUT and TEST_ENB up over the ring and out to the right edge
    ring_outer = ring_box[3] + TAP_W
    edge = ring_box[2] + TAP_W + 1.0
    sel_out_y = ring_outer + 0.5
    x = (sel_out_bus[0] + sel_out_bus[2]) / 2
    sheet.box("met1", x - 0.14, sel_out_bus[1], x + 0.14, sel_out_y + 0.15)
    sheet.box("met1", x - 0.14, sel_out_y - 0.15, edge, sel_out_y + 0.15)
    sheet.label("met1", "SEL_OUT", edge - 0.3, sel_out_y)
    enable_b_y = sel_out_y + 0.7
    x = enable_b_bus[2] - 0.2
    sheet.box("met1", x - 0.2, enable_b_bus[1], x + 0.2, enable_b_y + 0.15)
    sheet.box("met1", x - 0.2, enable_b_y - 0.15, edge, enable_b_y + 0.15)
    sheet.label("met1", "TEST_ENB", edge - 0.3, enable_b_y)

    # coupler above the switches, FAR plate reaching down to them, RFG out to the right edge
    coupler_x = edge - 0.6 - CAPM_ENCLOSURE - COUPLER
    coupler_y = enable_b_y + 1.4
    plates = mim(sheet, coupler_x, coupler_y, COUPLER, COUPLER)
    landing = (coupler_x - CAPM_ENCLOSURE, coupler_y - 0.75, coupler_x + COUPLER + CAPM_ENCLOSURE, coupler_y)
    sheet.box("met3", *landing)
    sheet.cuts("via2", landing[0] + 0.2, landing[1] + 0.1, landing[2] - 0.2, coupler_y - 0.25, VIA2, 0.2)
    far = (landing[0] + 0.1, landing[1], landing[2] - 0.1, coupler_y - 0.16)
    sheet.box("met2", *far)
    far_x = (strips[4] + strips[8]) / 2
    sheet.box("met2", far_x, upper[0], far_x + 1.0, far[3])
    rfg_y = coupler_y + COUPLER / 2
    sheet.box("met4", plates["top"][2] - 0.1, rfg_y - 0.15, edge, rfg_y + 0.15)
    sheet.label("met4", "RFG", edge - 0.15, rfg_y)

    # VDD is a port of the schematic that no device here uses
    vdd_y = coupler_y + COUPLER + 1.0
    sheet.box("met1", edge - 1.0, vdd_y - 0.15, edge, vdd_y + 0.15)
    sheet.label("met1", "VDD", edge - 0.5, vdd_y)

    return sheet


if __name__ == "__main__":
    draw().save(os.path.normpath(OUTPUT))
