"""env_detector drawn layer by layer; writes build/gds/env_detector.gds."""

import os

from layout.draw import (CAPM_ENCLOSURE, CONTACT, DIFF_TO_TAP, IMPLANT, OUTER_CLEAR,
                         POLY_CONTACT_TO_DIFF, RES_HEAD, TAP_W, WIRE, Sheet, gate_bar, hwire, mim,
                         resistor, ring, row, strip_vias, vwire)

# sizes
STRIP_W = 0.28
MIRROR_W, MIRROR_L = 4.0, 0.5
MIRROR_ORDER = "BTTPPPPPPTTPPBBTTPP"     # pfet units from the left: BIAS, tail reference, diode
TAIL_W, TAIL_L = 4.0, 1.0
TAIL_DRAINS = ["NGATE", "SRC1", "SRC2", "SRC2", "SRC1", "NGATE"]
ENABLE_W, ENABLE_L = 4.0, 0.15
PULLUP_W, PULLUP_L = 1.0, 0.15
PAIR_W, PAIR_L = 3.0, 0.5
RGATE_L = 80.0
RFILT_L = 33.0
RBOT_L = 11.0
CIN = 4.85
CBIAS = CSRC = 10.0
CFILT = 12.0

OUTPUT = os.path.join(os.path.dirname(os.path.abspath(__file__)), "..", "build", "gds", "env_detector.gds")

# floorplan, um
Y_RAIL = 0.5            # VSS rail under the MIMs
Y_MIM = 2.0             # capm bottoms
Y_PLATES = 15.8          # met2 from the resistor ends to the plates' via3 stacks
Y_RFILT, Y_RGATE2, Y_RGATE1 = 19.0, 21.5, 24.0
Y_TRACK = {"SRC2": 27.6, "SRC1": 28.4, "BIAS": 29.2, "VSS": 30.0}
Y_ROW = 33.0            # diffusion bottom of the enable, the pfet mirror and the tails
Y_VDD = 43.5
X_VSS = -1.0
TRACK = 0.4             # met2 tracks
PAD = 0.32              # met1 and met2 round a via1
WELL = 0.18             # n-well past its tap ring
GAP = 0.9               # between a ring and the first wire beside it
# Magic wants a poly contact 0.235 um from p-diffusion (licon.9 with psdm.5a), more than the 0.19 of n
P_CONTACT_TO_DIFF = 0.235


# vias and wires

def via1(sheet, x, y):
    sheet.box("via1", x - 0.075, y - 0.075, x + 0.075, y + 0.075)
    sheet.box("met1", x - PAD / 2, y - PAD / 2, x + PAD / 2, y + PAD / 2)
    sheet.box("met2", x - PAD / 2, y - PAD / 2, x + PAD / 2, y + PAD / 2)


def via2(sheet, x, y):
    sheet.box("via2", x - 0.1, y - 0.1, x + 0.1, y + 0.1)
    sheet.box("met2", x - 0.2, y - 0.2, x + 0.2, y + 0.2)
    sheet.box("met3", x - 0.3, y - 0.3, x + 0.3, y + 0.3)


def via3(sheet, x, y):
    sheet.box("via3", x - 0.1, y - 0.1, x + 0.1, y + 0.1)
    sheet.box("met3", x - 0.3, y - 0.3, x + 0.3, y + 0.3)
    sheet.box("met4", x - 0.3, y - 0.3, x + 0.3, y + 0.3)


def centre(x):
    return x + STRIP_W / 2


# devices

def tie_down(sheet, x, y_edge, depth):
    """li from a strip or a contacted gate straight down into a tap ring depth below."""
    sheet.box("li", x - 0.085, y_edge - depth, x + 0.085, y_edge)


def dummy_head(sheet, gate, edge, length, below, near=POLY_CONTACT_TO_DIFF):
    """Gate contact of a dummy in li only, tied into the ring beyond it."""
    sign = -1 if below else 1
    half = max(length / 2, 0.135)
    far = near + CONTACT

    def put(layer, x1, low, x2, high):
        sheet.box(layer, x1, edge + sign * low, x2, edge + sign * high)

    put("poly", gate - half, 0, gate + half, far + 0.08)
    put("npc", gate - 0.185, near - 0.1, gate + 0.185, far + 0.1)
    put("licon", gate - 0.085, near, gate + 0.085, far)
    put("li", gate - 0.085, near - 0.08, gate + 0.085, OUTER_CLEAR)


def dummy(sheet, x, y0, width, length, kind, below):
    """One finger on its own diffusion with gate and strips tied into the ring above or below."""
    drawn = row(sheet, x, y0, 1, width, length, STRIP_W, kind)
    edge = y0 if below else y0 + width
    near = P_CONTACT_TO_DIFF if kind == "p" else POLY_CONTACT_TO_DIFF
    dummy_head(sheet, drawn["gates"][0], edge, length, below, near)
    for strip_x in drawn["strips"]:
        if below:
            tie_down(sheet, centre(strip_x), y0, OUTER_CLEAR)
        else:
            sheet.box("li", centre(strip_x) - 0.085, y0 + width, centre(strip_x) + 0.085, y0 + width + OUTER_CLEAR)
    return drawn


def enable(sheet, x0, y0):
    """xenable, strips IDET PGATE IDET, TEST_EN on a bar above."""
    drawn = row(sheet, x0, y0, 2, ENABLE_W, ENABLE_L, STRIP_W)
    bus = gate_bar(sheet, drawn["gates"], y0 + ENABLE_W)[0]
    low, high = (y0, y0 + 1.85), (y0 + 2.15, y0 + ENABLE_W)
    strips = drawn["strips"]
    for strip_x in (strips[0], strips[2]):
        strip_vias(sheet, strip_x, y0, y0 + ENABLE_W, *low, STRIP_W)
    strip_vias(sheet, strips[1], y0, y0 + ENABLE_W, *high, STRIP_W)
    return {"box": drawn["box"], "bus": bus, "idet": low, "pgate": high, "strips": strips}


def mirror(sheet, x0, y0):
    """Pullup, dummy, the 19 pfet units and a dummy in one n-well with its VDD ring.

    Units that share a drain strip share its net, so the units come in pairs, and the one
    odd BIAS unit sits at the left end where its drain strip is its own."""
    top = y0 + MIRROR_W

    # pullup, bottom-aligned, drain on the left strip
    pull = row(sheet, x0, y0, 1, PULLUP_W, PULLUP_L, STRIP_W, kind="p")
    pull_bus = gate_bar(sheet, pull["gates"], y0 + PULLUP_W, clearance=P_CONTACT_TO_DIFF)[0]
    tie_down(sheet, centre(pull["strips"][1]), y0, OUTER_CLEAR)
    drain_x = centre(pull["strips"][0])
    strip_vias(sheet, pull["strips"][0], y0, y0 + PULLUP_W, y0, y0 + PULLUP_W, STRIP_W)

    # dummies and units
    left = dummy(sheet, pull["box"][2] + DIFF_TO_TAP, y0, MIRROR_W, MIRROR_L, "p", below=True)
    array_x = left["box"][2] + DIFF_TO_TAP
    units = row(sheet, array_x, y0, len(MIRROR_ORDER), MIRROR_W, MIRROR_L, STRIP_W, kind="p")
    right = dummy(sheet, units["box"][2] + DIFF_TO_TAP, y0, MIRROR_W, MIRROR_L, "p", below=True)
    sheet.box("psdm", pull["box"][0] - IMPLANT, y0 - IMPLANT, right["box"][2] + IMPLANT, top + IMPLANT)
    bus = gate_bar(sheet, units["gates"], top, clearance=P_CONTACT_TO_DIFF)[0]

    # drains: PGATE up into the gate bus, NGATE and BIAS on met2 bands
    bands = {"BIAS": (y0, y0 + 1.85), "NGATE": (y0 + 2.15, top)}
    nets = {"P": "PGATE", "T": "NGATE", "B": "BIAS"}
    for index, strip_x in enumerate(units["strips"]):
        if index % 2:
            tie_down(sheet, centre(strip_x), y0, OUTER_CLEAR)
            continue
        net = nets[MIRROR_ORDER[max(index - 1, 0)]]
        if net == "PGATE":
            sheet.box("met1", centre(strip_x) - 0.13, top, centre(strip_x) + 0.13, bus[1] + 0.05)
        else:
            strip_vias(sheet, strip_x, y0, top, *bands[net], STRIP_W)

    # PGATE from the pullup's drain up to the bus
    pad_y = (bus[1] + bus[3]) / 2
    vwire(sheet, "met2", drain_x, y0, pad_y, PAD)
    via1(sheet, drain_x, pad_y)
    sheet.box("met1", drain_x, bus[1], bus[0] + 0.1, bus[3])

    inner = (x0 - DIFF_TO_TAP, y0 - OUTER_CLEAR, right["box"][2] + DIFF_TO_TAP, top + OUTER_CLEAR)
    ring(sheet, *inner, "n")
    edge = TAP_W + WELL
    sheet.box("nwell", inner[0] - edge, inner[1] - edge, inner[2] + edge, inner[3] + edge)
    return {"ring": inner, "bands": bands, "units": units, "pull_bus": pull_bus, "pull_drain": drain_x}


def tails(sheet, x0, y0):
    """xndiode, xtail1 and xtail2 interleaved on one diffusion, a shorted dummy finger at each end."""
    top = y0 + TAIL_W
    fingers = 2 * len(TAIL_DRAINS) + 2
    drawn = row(sheet, x0, y0, fingers, TAIL_W, TAIL_L, STRIP_W)
    gates, strips = drawn["gates"], drawn["strips"]
    bus = gate_bar(sheet, gates[1:-1], top)[0]
    for gate in (gates[0], gates[-1]):
        dummy_head(sheet, gate, y0, TAIL_L, below=True)

    bands = {"SRC1": (y0, y0 + 1.85), "SRC2": (y0 + 2.15, top), "NGATE": (y0 + 2.15, top)}
    drains = {}
    for index, strip_x in enumerate(strips):
        if index % 2 or index in (0, len(strips) - 1):
            tie_down(sheet, centre(strip_x), y0, OUTER_CLEAR)
            continue
        net = TAIL_DRAINS[index // 2 - 1]
        drains.setdefault(net, []).append(strip_x)
        if net == "NGATE":
            sheet.box("met1", centre(strip_x) - 0.13, top, centre(strip_x) + 0.13, bus[1] + 0.05)
        # only the first diode strip meets the mirror's NGATE band; the SRC2 band runs over the other
        if net != "NGATE" or len(drains[net]) == 1:
            strip_vias(sheet, strip_x, y0, top, *bands[net], STRIP_W)

    inner = (x0 - DIFF_TO_TAP, y0 - OUTER_CLEAR, drawn["box"][2] + DIFF_TO_TAP, top + OUTER_CLEAR)
    ring(sheet, *inner, "p")
    return {"ring": inner, "bands": bands, "drains": drains}


def quad(sheet, x0, y0):
    """The pair and its replica cross-coupled, sig ref2 over rep ref1.

    Each row is SRC VDD SRC with its own dummies; the gates of the upper row are contacted
    above and those of the lower row below, GATE1 and GATE2 on the left, BIAS on the right."""
    gap = 0.6
    upper_y = y0 + PAIR_W + gap
    top = upper_y + PAIR_W
    dummy_span = 2 * STRIP_W + PAIR_L
    main_span = 3 * STRIP_W + 2 * PAIR_L
    main_x = x0 + dummy_span + DIFF_TO_TAP
    right_x = main_x + main_span + DIFF_TO_TAP

    lower = row(sheet, main_x, y0, 2, PAIR_W, PAIR_L, STRIP_W)
    upper = row(sheet, main_x, upper_y, 2, PAIR_W, PAIR_L, STRIP_W)
    for y, below in ((y0, True), (upper_y, False)):
        dummy(sheet, x0, y, PAIR_W, PAIR_L, "n", below)
        dummy(sheet, right_x, y, PAIR_W, PAIR_L, "n", below)
    sheet.box("nsdm", x0 - IMPLANT, y0 - IMPLANT, right_x + dummy_span + IMPLANT, top + IMPLANT)

    # VDD column across the gap
    vdd_x = centre(lower["strips"][1])
    sheet.box("met1", vdd_x - 0.13, y0 + PAIR_W, vdd_x + 0.13, upper_y)

    # met2 bands: SRC2 SRC1 (lower row), VDD, SRC1 SRC2 (upper row)
    bands = {
        "lower_src2": (y0, y0 + 1.35), "lower_src1": (y0 + 1.65, y0 + 2.85),
        "VDD": (y0 + 3.0, y0 + 3.6),
        "upper_src1": (upper_y + 0.15, upper_y + 1.4), "upper_src2": (upper_y + 1.7, top),
    }
    strip_vias(sheet, lower["strips"][0], y0, y0 + PAIR_W, *bands["lower_src2"], STRIP_W)
    strip_vias(sheet, lower["strips"][2], y0, y0 + PAIR_W, *bands["lower_src1"], STRIP_W)
    strip_vias(sheet, upper["strips"][0], upper_y, top, *bands["upper_src1"], STRIP_W)
    strip_vias(sheet, upper["strips"][2], upper_y, top, *bands["upper_src2"], STRIP_W)
    via1(sheet, vdd_x, y0 + 3.3)
    for low, high in bands.values():
        sheet.box("met2", x0, low, right_x + dummy_span, high)

    # gate contacts
    heads = {}
    contacts = (("GATE1", upper["gates"][0], top, False), ("BIAS_UP", upper["gates"][1], top, False),
                ("GATE2", lower["gates"][0], y0, True), ("BIAS_DOWN", lower["gates"][1], y0, True))
    for name, gate, edge, below in contacts:
        heads[name] = gate_bar(sheet, [gate], edge, below=below)[0]

    inner = (x0 - DIFF_TO_TAP, y0 - OUTER_CLEAR, right_x + dummy_span + DIFF_TO_TAP, top + OUTER_CLEAR)
    ring(sheet, *inner, "p")
    return {"ring": inner, "bands": bands, "heads": heads, "top": top, "x1": right_x + dummy_span}


def bias_diode(sheet, x0, y0):
    """xbdiode in its own ring, drain on the left strip joined to the gate contact below."""
    diode = row(sheet, x0, y0, 1, PAIR_W, PAIR_L, STRIP_W)
    bus = gate_bar(sheet, diode["gates"], y0, below=True)[0]
    drain = centre(diode["strips"][0])
    sheet.box("met1", drain - 0.13, bus[1], drain + 0.13, y0)
    sheet.box("met1", drain - 0.13, bus[1], bus[2], bus[3])
    source = diode["strips"][1]
    strip_vias(sheet, source, y0, y0 + PAIR_W, y0 + 0.9, y0 + 2.1, STRIP_W)
    sheet.box("met2", centre(source) - 0.16, y0 + 0.9, centre(source) + 0.16, y0 + 2.1)
    inner = (x0 - DIFF_TO_TAP, y0 - OUTER_CLEAR, diode["box"][2] + DIFF_TO_TAP, y0 + PAIR_W + DIFF_TO_TAP)
    ring(sheet, *inner, "p")
    return {"ring": inner, "bias": (drain, (bus[1] + bus[3]) / 2), "rbot": (centre(source), y0 + 1.5)}


def plate_tab(sheet, cap, x, y):
    """Top plate out on met4 to a via3 and via2 at (x, y), clear of every bottom plate."""
    top = cap["top"]
    sheet.box("met4", x - 0.3, top[3] - 0.3, x + 0.3, y)
    via3(sheet, x, y)
    via2(sheet, x, y)


def floor_tab(sheet, cap):
    """Bottom plate down to the VSS rail."""
    bottom = cap["bottom"]
    x1, x2 = bottom[0] + 0.5, bottom[2] - 0.5
    sheet.box("met3", x1, Y_RAIL - 0.3, x2, bottom[1])
    sheet.vias2(x1 + 0.1, Y_RAIL - 0.2, x2 - 0.1, Y_RAIL + 0.2)


def draw():
    sheet = Sheet("env_detector")

    # output filter and bias MIMs in one row over the VSS rail
    caps = {}
    for name, x, size in (("cbias", 0.5, CBIAS), ("csrc1", 12.0, CSRC), ("cfilt1", 23.5, CFILT),
                          ("csrc2", 37.0, CSRC), ("cfilt2", 48.5, CFILT)):
        caps[name] = mim(sheet, x, Y_MIM, size, size)
        floor_tab(sheet, caps[name])
    hwire(sheet, "met2", X_VSS, caps["cfilt2"]["bottom"][2], Y_RAIL, 0.6)
    sheet.label("met2", "VSS", X_VSS + 0.5, Y_RAIL)

    # resistors: rgate2 stands 3 um right of rgate1 so that every head has a clear way up and down
    res_len = 2 * RES_HEAD
    rgate1 = resistor(sheet, 0.0, Y_RGATE1, RGATE_L, vertical=False)
    rgate2 = resistor(sheet, 3.0, Y_RGATE2, RGATE_L, vertical=False)
    rfilt1 = resistor(sheet, 6.0, Y_RFILT, RFILT_L, vertical=False)
    rfilt2 = resistor(sheet, 6.0 + RFILT_L + res_len + 1.5, Y_RFILT, RFILT_L, vertical=False)

    def head_x(head):
        return (head[0] + head[2]) / 2

    def head_y(head):
        return (head[1] + head[3]) / 2

    # resistor ends down to the plates
    plates = (("BIAS", caps["cbias"], 2.5, [rgate1[0], rgate2[0]]),
              ("SRC1", caps["csrc1"], 21.3, [rfilt1[0]]),
              ("VDETP", caps["cfilt1"], 34.5, [rfilt1[1]]),
              ("SRC2", caps["csrc2"], 46.3, [rfilt2[0]]),
              ("VDETN", caps["cfilt2"], 59.5, [rfilt2[1]]))
    for net, cap, x, heads in plates:
        plate_tab(sheet, cap, x, Y_PLATES)
        ends = [head_x(head) for head in heads]
        hwire(sheet, "met2", min(ends + [x]), max(ends + [x]), Y_PLATES, TRACK)
        for head, end in zip(heads, ends):
            vwire(sheet, "met1", end, Y_PLATES, head_y(head))
            via1(sheet, end, Y_PLATES)
    sheet.label("met2", "VDETP", 38.0, Y_PLATES)
    sheet.label("met2", "VDETN", 70.0, Y_PLATES)

    # resistor ends up to the device tracks
    for net, head in (("BIAS", rgate1[0]), ("BIAS", rgate2[0]), ("SRC1", rfilt1[0]), ("SRC2", rfilt2[0])):
        x = head_x(head)
        vwire(sheet, "met1", x, head_y(head), Y_TRACK[net])
        via1(sheet, x, Y_TRACK[net])

    # devices, left to right, with a wire or two between the rings
    inset = TAP_W + DIFF_TO_TAP
    en = enable(sheet, 1.5, Y_ROW)
    en_ring = (en["box"][0] - DIFF_TO_TAP, Y_ROW - OUTER_CLEAR,
               en["box"][2] + DIFF_TO_TAP, Y_ROW + ENABLE_W + OUTER_CLEAR)
    ring(sheet, *en_ring, "p")
    x_test = en_ring[2] + TAP_W + 0.6
    pmos = mirror(sheet, x_test + 0.6 + WELL + inset, Y_ROW)
    x_bias_left = pmos["ring"][2] + TAP_W + WELL + GAP
    nmos = tails(sheet, x_bias_left + GAP + inset, Y_ROW)
    x_tails = {"SRC1": nmos["ring"][2] + TAP_W + 0.7, "SRC2": nmos["ring"][2] + TAP_W + 1.5}
    diode = bias_diode(sheet, x_tails["SRC2"] + 1.5 + inset, Y_ROW + 0.5)
    x_gate1, x_gate2 = head_x(rgate1[1]), head_x(rgate2[1])
    pair = quad(sheet, x_gate2 + 1.3 + inset, Y_ROW - 1.3)

    # IDET out to the left, PGATE over to the pullup's drain
    low_band, high_band = en["idet"], en["pgate"]
    sheet.box("met2", X_VSS, low_band[0], en["box"][2], low_band[1])
    sheet.label("met2", "IDET", X_VSS + 0.4, (low_band[0] + low_band[1]) / 2)
    sheet.box("met2", en["box"][0], high_band[0], pmos["pull_drain"] + PAD / 2, high_band[1])

    # TEST_EN from the enable's bar down to the pullup's
    bus, pull_bus = en["bus"], pmos["pull_bus"]
    sheet.box("met1", bus[0], bus[1], x_test + WIRE / 2, bus[3])
    sheet.box("met1", x_test - WIRE / 2, pull_bus[1], x_test + WIRE / 2, bus[3])
    sheet.box("met1", x_test - WIRE / 2, pull_bus[1], pull_bus[2], pull_bus[3])
    sheet.label("met1", "TEST_EN", x_test, (pull_bus[1] + bus[3]) / 2)

    # NGATE from the mirror to the tail diode, BIAS down to its track
    ngate_low, ngate_high = pmos["bands"]["NGATE"]
    ndiode_x = nmos["drains"]["NGATE"][0]
    sheet.box("met2", pmos["units"]["strips"][2], ngate_low, ndiode_x + STRIP_W + 0.3, ngate_high)
    bias_low, bias_high = pmos["bands"]["BIAS"]
    sheet.box("met2", pmos["units"]["strips"][0], bias_low, x_bias_left + PAD / 2, bias_high)
    via1(sheet, x_bias_left, (bias_low + bias_high) / 2)
    vwire(sheet, "met1", x_bias_left, (bias_low + bias_high) / 2, Y_TRACK["BIAS"])
    via1(sheet, x_bias_left, Y_TRACK["BIAS"])

    # tails down to the SRC tracks
    for net, y in (("SRC1", Y_ROW + 0.9), ("SRC2", Y_ROW + 3.1)):
        x = x_tails[net]
        low, high = nmos["bands"][net]
        sheet.box("met2", min(nmos["drains"][net]), low, nmos["ring"][2], high)
        hwire(sheet, "met2", nmos["ring"][2], x, y)
        via1(sheet, x, y)
        vwire(sheet, "met1", x, y, Y_TRACK[net])
        via1(sheet, x, Y_TRACK[net])

    # bias diode and its resistor
    x, y = diode["bias"]
    vwire(sheet, "met1", x, y, Y_TRACK["BIAS"])
    via1(sheet, x, Y_TRACK["BIAS"])
    rbot_y = diode["rbot"][1]
    rbot = resistor(sheet, diode["ring"][2] + TAP_W + 1.2, rbot_y, RBOT_L, vertical=False)
    hwire(sheet, "met2", diode["rbot"][0], head_x(rbot[0]), rbot_y)
    via1(sheet, head_x(rbot[0]), rbot_y)

    # input coupler over its dummy, left of the quad, each plate out to the right
    cap_x = x_gate1 - 1.7 - CAPM_ENCLOSURE - CIN
    cdummy = mim(sheet, cap_x, Y_ROW - 1.9, CIN, CIN)
    cin = mim(sheet, cap_x, cdummy["bottom"][3] + 1.4 + CAPM_ENCLOSURE, CIN, CIN)
    sheet.label("met3", "DET", cap_x + CIN / 2, cin["bottom"][1] + 0.07)
    bottom = cdummy["bottom"]
    sheet.box("met3", bottom[0] + 0.5, Y_TRACK["VSS"] - 0.3, bottom[2] - 0.5, bottom[1])
    sheet.vias2(bottom[0] + 0.6, Y_TRACK["VSS"] - 0.2, bottom[2] - 0.6, Y_TRACK["VSS"] + 0.2)
    gate_y = {}
    for net, cap, x in (("GATE1", cin, x_gate1), ("GATE2", cdummy, x_gate2)):
        y = (cap["capm"][1] + cap["capm"][3]) / 2
        sheet.box("met4", cap["top"][2] - 0.3, y - 0.3, x + 0.3, y + 0.3)
        via3(sheet, x, y + 0.6)
        sheet.box("met4", x - 0.3, y - 0.3, x + 0.3, y + 0.9)
        via2(sheet, x, y + 0.6)
        sheet.box("met2", x - PAD / 2, y, x + PAD / 2, y + 0.6)
        via1(sheet, x, y)
        gate_y[net] = y

    # quad gates up from the rgate ends
    heads = pair["heads"]
    gate1, gate2 = heads["GATE1"], heads["GATE2"]
    gate1_x, gate2_x = (gate1[0] + gate1[2]) / 2, (gate2[0] + gate2[2]) / 2
    line1, line2 = pair["top"] + 0.75, pair["ring"][1] - 0.15
    sheet.box("met1", gate1_x - PAD / 2, gate1[1], gate1_x + PAD / 2, gate1[1] + 0.34 + PAD / 2)
    via1(sheet, gate1_x, gate1[1] + 0.34)
    vwire(sheet, "met2", gate1_x, gate1[1] + 0.34, line1)
    hwire(sheet, "met2", gate1_x, x_gate1, line1)
    sheet.box("met1", gate2_x - PAD / 2, gate2[3] - 0.34 - PAD / 2, gate2_x + PAD / 2, gate2[3])
    via1(sheet, gate2_x, gate2[3] - 0.34)
    vwire(sheet, "met2", gate2_x, gate2[3] - 0.34, line2)
    hwire(sheet, "met2", gate2_x, x_gate2, line2)
    via1(sheet, x_gate1, line1)
    via1(sheet, x_gate2, line2)
    vwire(sheet, "met1", x_gate1, head_y(rgate1[1]), max(line1, gate_y["GATE1"]))
    vwire(sheet, "met1", x_gate2, head_y(rgate2[1]), max(line2, gate_y["GATE2"]))

    # quad bias, sources and VDD out on the right
    right = pair["ring"][2] + TAP_W
    x_bias, x_src1, x_src2, x_vdd = right + 0.7, right + 1.5, right + 2.3, right + 3.1
    up, down = heads["BIAS_UP"], heads["BIAS_DOWN"]
    sheet.box("met1", up[0], up[1], x_bias + WIRE / 2, up[3])
    sheet.box("met1", down[0], down[1], x_bias + WIRE / 2, down[3])
    vwire(sheet, "met1", x_bias, (up[1] + up[3]) / 2, Y_TRACK["BIAS"])
    via1(sheet, x_bias, Y_TRACK["BIAS"])
    hwire(sheet, "met2", head_x(rgate1[0]), x_bias, Y_TRACK["BIAS"], TRACK)

    exits = {"lower_src2": ("SRC2", 0.3), "lower_src1": ("SRC1", 0.3), "upper_src1": ("SRC1", 0.5),
             "upper_src2": ("SRC2", -0.3)}
    reach = {"SRC1": [], "SRC2": []}
    for band, (net, offset) in exits.items():
        low, high = pair["bands"][band]
        y = low + offset if offset > 0 else high + offset
        x = x_src1 if net == "SRC1" else x_src2
        hwire(sheet, "met2", pair["x1"], x, y)
        via1(sheet, x, y)
        reach[net].append(y)
    for net, x in (("SRC1", x_src1), ("SRC2", x_src2)):
        vwire(sheet, "met1", x, max(reach[net]), Y_TRACK[net])
        via1(sheet, x, Y_TRACK[net])
    hwire(sheet, "met2", head_x(rfilt1[0]), x_src1, Y_TRACK["SRC1"], TRACK)
    hwire(sheet, "met2", head_x(rfilt2[0]), x_src2, Y_TRACK["SRC2"], TRACK)

    low, high = pair["bands"]["VDD"]
    sheet.box("met2", pair["x1"], low, x_vdd + PAD / 2, high)
    via1(sheet, x_vdd, (low + high) / 2)
    vwire(sheet, "met1", x_vdd, (low + high) / 2, Y_VDD)
    via1(sheet, x_vdd, Y_VDD)

    # VDD along the top to the mirror's ring
    ring_top = pmos["ring"][3] + TAP_W / 2
    vdd_tie = 14.0
    sheet.mcons(vdd_tie - 0.5, ring_top - 0.085, vdd_tie + 0.5, ring_top + 0.085)
    sheet.box("met1", vdd_tie - 0.56, ring_top - 0.145, vdd_tie + 0.56, ring_top + 0.145)
    vwire(sheet, "met1", vdd_tie, ring_top, Y_VDD)
    via1(sheet, vdd_tie, Y_VDD)
    hwire(sheet, "met2", vdd_tie, x_vdd, Y_VDD, TRACK)
    sheet.label("met2", "VDD", vdd_tie + 1.0, Y_VDD)

    # VSS: the rail up the left edge, the rings and RBOT's far end to the track
    hwire(sheet, "met2", X_VSS, x_bias, Y_TRACK["VSS"], TRACK)
    via1(sheet, X_VSS, Y_RAIL)
    vwire(sheet, "met1", X_VSS, Y_RAIL, Y_TRACK["VSS"])
    via1(sheet, X_VSS, Y_TRACK["VSS"])
    for x, ring_box in ((2.0, en_ring), (36.0, nmos["ring"]), (diode["ring"][2] - 0.35, diode["ring"]),
                        (pair["ring"][0] + 0.6, pair["ring"])):
        y = ring_box[1] - TAP_W / 2
        sheet.mcons(x - 0.3, y - 0.085, x + 0.3, y + 0.085)
        sheet.box("met1", x - 0.36, y - 0.145, x + 0.36, y + 0.145)
        vwire(sheet, "met1", x, y, Y_TRACK["VSS"])
        via1(sheet, x, Y_TRACK["VSS"])
    x = head_x(rbot[1])
    vwire(sheet, "met1", x, rbot_y, Y_TRACK["VSS"])
    via1(sheet, x, Y_TRACK["VSS"])

    return sheet


if __name__ == "__main__":
    draw().save(os.path.normpath(OUTPUT))
