"""sf_buffer drawn layer by layer; writes build/gds/sf_buffer.gds."""

import os

from layout.draw import CAPM_ENCLOSURE, DIFF_TO_TAP, MET3_TO_PLATE, OUTER_CLEAR, TAP_W, Sheet, finger_pairs, mim, ring

# sizes
FINGER_W = 4.2          # um, every MOS finger
GATE_L = 0.15
STRIP_W = 0.28
ROWS = 2
FOLLOWER_FINGERS = 32   # a row; 64 in all
SINK_FINGERS = 36       # a row; 72 in all
COUT_SIDE = 100.0

OUTPUT = os.path.join(os.path.dirname(os.path.abspath(__file__)), "..", "build", "gds", "sf_buffer.gds")

# straps, um
TRUNK_W = 2.0           # VDD and VSS trunks joining the outer bands
BAR_W = 0.4             # IN and VBN bars joining the gate buses
PORT_DROP = 1.5         # how far the IN and VBN bars reach below the ring
VIA2_ENCLOSURE = 0.085  # met2 and met3 round a via2, the larger of the two rules


def ring_ties(sheet, x1, x2, y1, y2):
    """Met1 over one horizontal side of a tap ring, with mcons down to its li and via1s up to met2."""
    sheet.box("met1", x1, y1, x2, y2)
    sheet.mcons(x1 + 0.06, y1 + 0.06, x2 - 0.06, y2 - 0.06)
    sheet.vias(x1 + 0.085, y1 + 0.07, x2 - 0.085, y2 - 0.07)


def gate_exit(sheet, buses, x, to_left, low):
    """Gate buses carried out past the ring on met1 to a vertical bar at x, which reaches down to low."""
    for bus in buses:
        if to_left:
            sheet.box("met1", x, bus[1], bus[0] + 0.1, bus[3])
        else:
            sheet.box("met1", bus[2] - 0.1, bus[1], x + BAR_W, bus[3])
    bar = (x, low, x + BAR_W, buses[-1][3])
    sheet.box("met1", *bar)
    return bar


def draw():
    sheet = Sheet("sf_buffer")

    # follower, drains (VDD) at both ends of a row so SRC has the fewer strips
    follower = finger_pairs(sheet, 0.0, 0.0, FOLLOWER_FINGERS, ROWS, FINGER_W, GATE_L, STRIP_W, inner_source=False)
    follower_ring = (follower["x0"] - DIFF_TO_TAP, follower["y0"] - OUTER_CLEAR,
                     follower["x1"] + DIFF_TO_TAP, follower["y1"] + OUTER_CLEAR)
    ring(sheet, *follower_ring, "p")

    # sink, drains (SRC) inside; its ring shares the tap column with the follower's
    sink_x0 = follower_ring[2] + TAP_W + DIFF_TO_TAP
    sink = finger_pairs(sheet, sink_x0, 0.0, SINK_FINGERS, ROWS, FINGER_W, GATE_L, STRIP_W, inner_source=False)
    sink_ring = (sink["x0"] - DIFF_TO_TAP, follower_ring[1], sink["x1"] + DIFF_TO_TAP, follower_ring[3])
    ring(sheet, *sink_ring, "p")

    ring_bottom = (follower_ring[1] - TAP_W, follower_ring[1])
    ring_top = (follower_ring[3], follower_ring[3] + TAP_W)

    # SRC strap across both devices
    src_low, src_high = follower["inner"][0]
    sheet.box("met2", follower["x0"], src_low, sink["x1"], src_high)

    # VDD: the follower's outer bands to a trunk on the left
    vdd_trunk = (follower_ring[0] - TAP_W - 0.4 - TRUNK_W, follower["y0"], follower_ring[0] - TAP_W - 0.4,
                 follower["y1"])
    for low, high in follower["outer"]:
        sheet.box("met2", vdd_trunk[0], low, follower["x1"], high)
    sheet.box("met2", *vdd_trunk)
    sheet.label("met2", "VDD", (vdd_trunk[0] + vdd_trunk[2]) / 2, (src_low + src_high) / 2)

    # IN: the follower's gate buses out to a bar left of the VDD trunk
    in_bar = gate_exit(sheet, follower["buses"], vdd_trunk[0] - 0.5 - BAR_W, True, ring_bottom[0] - PORT_DROP)
    sheet.label("met1", "IN", (in_bar[0] + in_bar[2]) / 2, in_bar[1] + 0.5)

    # VSS rails over the ring, the sink's outer bands and a trunk on the right
    sides = (sink_ring[0] - TAP_W, sink_ring[2] + TAP_W)
    vss_trunk = (sides[1] + 0.4, ring_bottom[0], sides[1] + 0.4 + TRUNK_W, ring_top[1])
    rail_x0 = follower_ring[0] - TAP_W
    (_, high), (top_low, _) = sink["outer"]
    sheet.box("met2", rail_x0, ring_bottom[0], vss_trunk[2], ring_bottom[1])
    sheet.box("met2", rail_x0, ring_top[0], vss_trunk[2], ring_top[1])
    sheet.box("met2", sides[0], ring_bottom[0], vss_trunk[2], high)
    sheet.box("met2", sides[0], top_low, vss_trunk[2], ring_top[1])
    sheet.box("met2", *vss_trunk)
    ring_ties(sheet, follower_ring[0] + 0.2, sides[1], *ring_bottom)
    ring_ties(sheet, follower_ring[0] + 0.2, sides[1], *ring_top)
    sheet.label("met1", "VSS", (follower["x0"] + follower["x1"]) / 2, (ring_bottom[0] + ring_bottom[1]) / 2)

    # VBN: the sink's gate buses out to a bar under the VSS trunk, reaching below the ring
    vbn_bar = gate_exit(sheet, sink["buses"], vss_trunk[0] + 0.6, False, ring_bottom[0] - PORT_DROP)
    sheet.label("met1", "VBN", (vbn_bar[0] + vbn_bar[2]) / 2, vbn_bar[1] + 0.5)

    # SRC up to met3 and across the VSS trunk toward Cout
    src_end = vss_trunk[2] + 2.5
    sheet.box("met3", follower["x0"], src_low, src_end, src_high)
    edge = VIA2_ENCLOSURE
    sheet.vias2(follower["x0"] + edge, src_low + edge, sink["x1"] - edge, src_high - edge)

    # Cout beside the sink, top plate on SRC, bottom plate on OUT
    capm_x = src_end + MET3_TO_PLATE + CAPM_ENCLOSURE
    capm_y = ring_bottom[0] - PORT_DROP
    cout = mim(sheet, capm_x, capm_y, COUT_SIDE, COUT_SIDE)

    # SRC met3 to the top plate through a met4 tab with via3s outside the capm
    tab = (src_end - 2.0, src_low, cout["top"][0] + 1.0, src_high)
    sheet.box("met4", *tab)
    sheet.vias3(tab[0] + 0.1, src_low + 0.1, src_end - 0.1, src_high - 0.1)

    # OUT: a met3 tab on the far side of Cout
    bottom = cout["bottom"]
    out_tab = (bottom[2] - 0.1, bottom[1], bottom[2] + 2.0, bottom[1] + 5.0)
    sheet.box("met3", *out_tab)
    sheet.label("met3", "OUT", (out_tab[0] + out_tab[2]) / 2 + 0.5, (out_tab[1] + out_tab[3]) / 2)

    return sheet


if __name__ == "__main__":
    draw().save(os.path.normpath(OUTPUT))
