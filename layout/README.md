# Layout

Every leaf of easel-front is drawn by its own script, which places every layer itself with
klayout.db and writes `build/gds/NAME.gds` (top cell NAME). There is no generator library and no
router, so each device, contact and wire is a rectangle in a script. The primitives that the
scripts share (contacted strips, finger rows and pairs, gate bars, tap rings, res_high_po bars and
MIMs, with the rules they need) are in `draw.py`. `make layout` runs every script, and
`make layout-png` renders the five leaves side by side to `doc/layout.png` through `plot.py`.

![The drawn leaves](../doc/layout.png)

From the left: lna_core, sf_buffer, test_switch, env_detector and lna_bias.

| Leaf | Size | Script | Configuration | Own netlist step |
|---|---|---|---|---|
| lna_core | 46.9 um by 86.7 um | lna_core.py | signoff/lna_core.toml | gate resistance of M1 and M2, p-well overlap dropped |
| sf_buffer | 143.4 um by 100.3 um | sf_buffer.py | signoff/sf_buffer.toml | gate resistance of the follower |
| test_switch | 46.75 um by 33.27 um | test_switch.py | signoff/test_switch.toml | none, Magic's netlist as it is |
| env_detector | 97.6 um by 43.5 um | env_detector.py | signoff/env_detector.toml | none, Magic's netlist as it is |
| lna_bias | 124.5 um by 116.05 um | lna_bias.py | signoff/lna_bias.toml | none, Magic's netlist as it is |

`make extract` draws the leaves and writes the netlists that the configurations simulate into
build/extracted/. Each leaf passes DRC in Magic's full rules and in the kit's KLayout deck and LVS
in netgen through `signoff run signoff/NAME.toml`, which also holds the leaf's own row.

## lna_core

### Floorplan

M1 is two rows of 36 fingers (4.2 um by 0.15 um) in the substrate, inside a VSS tap ring. Every
gate is contacted at both ends of its finger. The two rows share a gate bar between them, which
holds two rows of licons because it feeds two fingers a poly line, and each row has one more bar
past its outer edge. Every row has sources at both ends, so each device has 38 source strips and
36 drain strips. M2 has the same finger pattern and sits directly above M1 in its own p-well over
deep n-well. The devices are drawn by `finger_pairs` in draw.py, which the follower uses too.

The met2 over each device is split into bands. The band over the inner halves of both rows and the
gate bar collects the sources of M1 (LS) and the drains of M2 (DRN), and both leave to the left.
The outer bands are MID. The upper band of M1 and the lower band of M2 are one met2 strap about
16 um wide and 6.7 um long that crosses the rings between the devices, and a 3 um trunk on the
right joins the two remaining outer bands to it.

The mirror pair sits beside M1 in its own VSS ring, interleaved as MB MDET MDET MB on one
diffusion. Its dummies each have a diffusion of their own with every terminal on VSS, because a
dummy on the shared diffusion would be a device from IREF to VSS that LVS keeps. The bias
resistors are straight res_high_po bars 0.35 um wide. The gate feed RB (xrfeed) runs along the
bottom, with its RFG end at the lower left where the M1 gate bus comes down. Rfilt lies above its
VBN end, and the body return Rb stands next to the B2 ring.

The tank resistor and the low-gain shunt lie above the tub, under Clg. Rt is two bars of 5.73 um,
the widest standard res_high_po, lying along the tub's left end. Their DRN heads sit on the DRN
strap, which leaves M2's inner band at the left edge and runs up to Rt on met2 and on to Clg's top
plate on met3 and met4, 2 um wide and about 22 um long. Its met3 stops 1.2 um short of the bottom
plate (capm.2b_a). The VDD heads drop onto a met1 rail over the top of the n-well ring.

Clg (45 um square) covers the whole width of the cell at the top. Its top plate is on DRN, so the
bottom plate's capacitance to the substrate (about 40 fF) stays on LGC. The bottom plate reaches
down over the upper heads of Rlg, six 5.73 um bars side by side, and their lower heads share one
met2 bus with the drains of the switch below them. The switch is one row of 12 fingers of 5 um
in its own VSS ring under the middle of Rlg, so every bar is within about 15 um of bus from it.
Its sources drop to a met1 rail over the bottom of the ring, and a met1 strap joins the rail to
the mirror's ring.

The switch's gate divider stands to the right of the switch: ten res_high_po bars 0.35 um wide
and 21 um long in one rpm, joined head to head. The nine on the left run from the VSS strap at
the bottom up to LG_GATE, which the switch's gate bar reaches along the top, and the tenth runs
from there down to the LG pin at the bottom right.

Under Clg, where only met1 and met2 may run beneath the bottom plate, sit the LGC string and the
DRN clamps. The string is fifteen bars like the divider's, straight above Rlg: eight from VSS to
LGC, six from LGC to the clamp body and one from the clamp body to VG2. Its VSS end comes up a
met2 channel between Rt and Rlg from a met1 wire off the switch rail, its LGC joint drops on met2
onto Rlg's upper bus, and VG2 comes up a met1 wire outside the left edge and across the tops of
the bars. The crest clamp (40 fingers of 5 um) and the trough clamp (10 fingers) are two rows side
by side in one lvtn region, inside their own tub like M2's. The crest gates join on a bar above
their row and the trough gates on a bar below theirs. The upper met2 band over both rows and the
crest bar is DRN, fed by the DRN strap, which runs on up the left edge on met2. The lower band and
the trough bar are VDD, fed by a met2 riser from the rail over M2's tub that passes over Rt's VDD
heads and ties the clamps' n-tap ring on the way. The clamp body leaves the string at the top of
its last bar and climbs the tub's right side on met2 to its p-tap ring.

The source and drain strips of M1 and M2 are 0.28 um wide, a 0.17 um licon with 0.055 um to each
gate (licon.11). They are kept at the minimum because the floating body of M2 depends on its
junction capacitances, and `spice/lna_core.spice` carries the drawn ad, as, pd and ps.

### Ports

Every port is a label on the metal named here, in the top cell.

| Port | Layer | Place |
|---|---|---|
| RFG | met1 | left, on the drop from the M1 gate bar to RB |
| LS | met2 | left, M1 inner band |
| DRN | met2 | left, M2 inner band, where the DRN strap starts |
| VG2 | met1 | left, M2 gate bus |
| B2 | met1 | link from the B2 ring to Rb |
| IREF | met2 | right of the mirror, lower band |
| VBN | met1 | drop to the VBN ends of Rfilt and RB |
| IDET | met2 | right of the mirror, upper band |
| LG | met1 | right edge near the bottom, from the lower head of the divider's last bar |
| VDD | met1 | rail over the top of the n-well ring, under Rt's VDD heads |
| VSS | met1 | bottom of the M1 ring, and the rail under the low-gain switch |

### Tub

The tub is as small as the well rules allow. The B2 ring is 0.27 um from the M2 diffusion at its
sides and 0.6 um past the outer gate bars, 0.13 um from the n-well ring, and the n-well ring overlaps the deep n-well edge by 1.03 um inside
and 0.4 um outside. Its ntap ring carries VDD.

| Region | Size | Area | Perimeter |
|---|---|---|---|
| p-well inside the deep n-well | 17.14 um by 11.35 um | 194.54 um2 | 56.98 um |

Magic carries the p-well over deep n-well overlap as a capacitance from B2 to VDD (23.3 fF of
it in the extracted core), so a pw2dn diode on B2 at the level above must not count that area
again. The clamps' tub is drawn the same way round its two rows. No diode stands for it, so its
overlap stays in the core's netlist as Magic writes it, and pwell_junction.py finds M2's tub by
the net of its tap ring.

### Checks

```
make extract
signoff run signoff/lna_core.toml --only drc,lvs
signoff run signoff/lna_core.toml
```

`make extract` draws the core, has Magic extract it (`signoff extract` with the project's own
netlist switched off, into build/extracted/magic/) and writes build/extracted/lna_core.own.spice
through own_netlist.py. That netlist drops the p-well overlap and puts a resistor in series with
the gate of every M1 and M2 finger. Both configurations simulate it. Note that a plain
`signoff extract signoff/lna_core.toml lna_core` only copies the project's netlist.

### Gate resistance

Magic's resistance extraction does not see the poly along a gate finger, so gate_resistance.py
works it out from the GDS. For each named gate net it finds the fingers (gate poly over
diffusion), which of their ends have a licon within 0.6 um, and the licons and mcons on that gate
poly. Each finger then gets its distributed poly, W / (12 L) squares with both ends contacted or
W / (3 L) with one, plus its share of the contacts, which are taken in parallel for all fingers.
The sheet values are the slow corners' (poly 53.52 ohm a square, licon 213.88 ohm, mcon
18.61 ohm), because signoff reads only literal values and one netlist serves every corner.

| Net | Fingers | Licons | Mcons | A finger | The gate |
|---|---|---|---|---|---|
| RFG (M1) | 72 | 180 | 168 | 218.4 ohm | 3.03 ohm |
| VG2 (M2) | 72 | 180 | 168 | 218.4 ohm | 3.03 ohm |

LG_GATE is not given to the step. The switch's gate (12 fingers contacted at one end) works out
at 66 ohm, which is in series with the divider's 20 kohm, and it only holds a DC level. Neither
are the clamps' gates, which carry no small signal.

The fault `tests/faults/b2_link_on_vss_end.patch` draws the B2 link at Rb's VSS end, and LVS must
report B2 shorted to VSS. The fault `tests/faults/no_tank_resistor.patch`, run by
signoff/easel_front.toml, leaves Rt out of the schematic and the drawing alike, so LVS passes and
mu of the whole circuit must fall below 1.

### Resizing

The finger width, fingers per row, rows, gate length, strip width and the resistor lengths are
constants at the top of `lna_core.py`. Rows come in pairs around a gate bar, and more pairs stack
upwards with their outer bands merged. The mirror is drawn for two fingers each. After a resize,
the ad, as, pd and ps in `spice/lna_core.spice` must follow the new strip count (each strip is
0.28 um by the finger width, counted with its full perimeter). Rt and Rlg are groups of 5.73 um
bars drawn by `wide_bars`, and the LGC string and the switch's gate divider are 0.35 um bars
drawn by `narrow_bars`, with their counts and lengths among those constants. The schematic has
one instance for each bar.

## sf_buffer

The follower and the sink sit side by side, and Cout is one 100 um MIM to their right.

### Floorplan

The follower is two rows of 32 fingers (4.2 um by 0.15 um) and the sink two rows of 36, both
drawn with `finger_pairs`, so every gate is contacted at both ends. Their VSS tap rings share the
tap column between them, and the strips are 0.28 um. The follower has its drains (VDD) at both
ends of a row, which gives SRC 32 strips against 34 for VDD. The sink has its sources (VSS) at
both ends, 38 against 36 for SRC. `spice/sf_buffer.spice` carries the drawn ad, as, pd and ps.

The inner met2 bands of both devices form one SRC strap, 4.8 um tall and 0.83 um long between
the devices. It is doubled on met3 and carried across the VSS trunk to a met4 tab, whose via3s
land outside the capm on Cout's top plate. The follower's outer bands (VDD) join a 2 um met2
trunk on the left. The sink's outer bands (VSS) run over met2 rails along the bottom and top of
the ring, tied to the tap through met1, and join a 2 um trunk on the right. The gate buses leave
on met1 to a bar on each side, IN on the left past the VDD trunk and VBN on the right under the
VSS trunk.

The sink's finger is the mirror diode's unit, so the ratio of 36 is set by the finger count. The
diode is in the core, so this mirror is matched by its unit and not by placement.

### Ports

| Port | Layer | Place |
|---|---|---|
| IN | met1 | left, foot of the gate bar below the ring |
| VDD | met2 | left, the follower's drain trunk |
| VSS | met1 | bottom side of the ring, under the follower |
| VBN | met1 | right, foot of the sink's gate bar below the ring |
| OUT | met3 | right, tab on Cout's bottom plate |

The follower's 64 fingers carry 218.3 ohm each at the slow sheet values, 3.41 ohm for the whole
gate, which `make extract` adds to build/extracted/sf_buffer.own.spice.

## test_switch

### Floorplan

The tone tap takes the left 31 um. Its seven 50 fF units (4.85 um capm) fill the middle three by
three of a five by five array at a pitch of 6.33 um, which is the capm, 0.14 um of met3 on each
side and the 1.2 um that capm.2b asks for between bottom plates. The three units from TONE to TAP
fill the middle row, and the four from TAP to VSS stand at the corners of the inner square, so
both legs have their centroid at the array's centre. The two inner places left over and the
outer ring hold dummy units with both plates on VSS, which LVS drops as shorted, so every active
unit has a unit on each side.

Bottom plates of one net are joined by 1 um met3 bridges across the gaps. TONE leaves through
via2s on its two bridges and runs down the column gaps to a met2 bus under the array. The seven
top plates (TAP) are one met4 H, and TAP leaves the array between the two lowest dummies on the
right. A ring dummy ties its top plate to its bottom plate with via3s on an outward extension of
the plate, and the two inner dummies reach their ring neighbour on met4.

Right of the array stands the tap's DC return, two 25 um res_high_po bars in series. The series
switch and the shunt are one row of ten 5 um fingers (FAR TONE FAR VSS FAR ... VSS FAR) in one
VSS ring and share the FAR strip. The series gates are contacted below and the shunt gates above.
The selects share one diffusion, TAP DET RFOUT.

The 4.3 um coupler stands above the switches, 14 um from the tap. Its bottom plate (FAR) reaches
down to the switches, so its substrate capacitance sits on the shunted node. Its top plate meets
the right edge through a 0.3 um met4 stub, which is all of RFG here (0.6 fF to VSS, extracted).

### Ports

| Port | Layer | Place |
|---|---|---|
| TONE | met2 | bottom edge, end of the bus under the array |
| VSS | met1 | bottom edge, drop from the switch ring |
| TEST_EN | met1 | bottom edge, from the series gates |
| SEL_IN | met1 | bottom edge |
| DET | met2 | bottom edge, middle strip of the selects |
| RFOUT | met2 | bottom edge, right strip of the selects |
| SEL_OUT | met1 | right edge |
| TEST_ENB | met1 | right edge |
| RFG | met4 | right edge, stub of the coupler's top plate |
| VDD | met1 | right edge, a stub that no device uses |

Note that Magic counts each MIM's top plate over its bottom plate again, about 84 aF/um2, and
the configurations simulate its netlist as it is (doc/design_notes.md).

## env_detector

### Floorplan

The MIMs lie along the bottom over a VSS rail: cbias, then csrc1 with cfilt1, then csrc2 with
cfilt2. The two filter pairs are translated copies. Above them a met2 track takes each top plate
to its resistor end. The resistors are three lines of straight res_high_po bars: rfilt1 and
rfilt2 end to end, then rgate2, then rgate1, 3 um to the left of rgate2, so every head has a clear
way up and down. Over them four met2 tracks carry SRC2, SRC1, BIAS and VSS. The device row above
holds, from the left, the enable in its own VSS ring, the pfet mirror in one n-well with a VDD
tap ring, the tail array, the bias diode in its own ring next to rbot, cin over cdummy, and the
quad. The quad sits directly above the rgate ends to keep GATE1 and GATE2 short.

### Matching

- The 19 pfet units are one row of fingers, ordered B T T P P P P P P T T P P B B T T P P (P the
  diode, T the tail reference, B the bias leg). Neighbouring fingers share drain strips, so
  units come in pairs of one net, and the odd bias unit sits at the left end with a drain strip
  of its own. The centroids are 9.6 (diode), 9.33 (tail reference) and 9.5 (bias) strips against
  a row centre of 9.5. The dummies have their own diffusions, tied to VDD.
- xndiode, xtail1 and xtail2 are interleaved on one diffusion with drain strips N 1 2 2 1 N,
  with a shorted dummy finger at each end.
- The pair and its replica form a cross-coupled quad, xsig and xref2 over xrep and xref1. Each
  row has its own dummies on their own diffusions. GATE1 and GATE2 are contacted on the left and
  BIAS on the right.
- Both output filters and both input couplers (xcin and xcdummy) are drawn alike.

### Ports

| Port | Layer | Place |
|---|---|---|
| DET | met3 | lower rim of cin's bottom plate |
| IDET | met2 | left edge, the enable's IDET band |
| TEST_EN | met1 | between the enable's ring and the mirror's n-well |
| VDETP | met2 | cfilt1's plate track over the MIM row |
| VDETN | met2 | cfilt2's plate track over the MIM row |
| VDD | met2 | top line over the mirror |
| VSS | met2 | left end of the rail under the MIMs |

The pfet gate bars are the script's own, because Magic wants a poly contact 0.235 um from
p-diffusion (licon.9 with psdm.5a), where draw.py's gate_bar keeps the n-side 0.19 um.

## lna_bias

The bias leaf is mostly its supply decap and three MIMs. The MIMs stand in a row with their
bottoms aligned: cg2 (40 um) on VG2, cbn (30 um) on VBN and cdd (50 um) on VDD. Every bottom plate
is VSS, so the plates are joined by met3 bridges across the 1.2 um gaps between them (capm.2b).
Below the row lie the damping bars and the MOS array of the supply decap, 124.5 um by 63.5 um.

### Floorplan

The divider lies along the upper edge of cg2 as two straight res_high_po bars, 0.35 um wide.
xrg2bot (28 um) has its VSS end on the left, and xrg2top (7.8 um) runs above it from VG2 to
VDDG, with its VG2 head over that of xrg2bot. The legs are single bars of the schematic's
lengths, because a ratio of 28 to 7.8 um leaves no practical unit bar (the largest common unit is
0.2 um).

The four MOS devices stand over cbn. The pull-down xpdn and the inverter's nfet are in a VSS ring,
and xpd and the inverter's pfet above them in an n-well with a VDD ring, so that xpd stands over
xpdn and the inverter's pfet over its nfet. The nfets are top-aligned and the pfets
bottom-aligned, and every gate bar faces the 1 um gap between the rings, where EN runs on met1 and
ENB on met2. Each gate reaches only its own net's rail, and `GATE_NETS` in `lna_bias.py` says
which that is. The strips are 0.28 um, so the ad, as, pd and ps in `spice/lna_bias.spice` are those
of the drawing.

The supply decap's twenty res_high_po bars (5.73 um by 1.05 um) stand side by side in one rpm,
just below the row. Their upper heads are VDD, fed by a met4 arm from cdd's top plate down to a
via stack under its lower edge, and their lower heads are GD, which runs down a met1 spine on the
left. The MOS array under them is two rows of 28 fingers, 27 um by 4 um, in a VSS ring with a
p-tap strip between the rows, so that the middle of every finger is within 15 um of a tap
contact, as Magic's latch-up check wants. Each gate is contacted at both ends, and every gate bar
reaches the GD spine on met1. Every strip is VSS, on a met2 band over its row, and the bands and
the ring meet a met2 spine on the right, which rises to a tab on cdd's bottom plate.

Each top plate leaves on a met4 arm to a via stack that keeps 1.2 um from every bottom plate
(capm.2b_a). VG2 comes up under the divider's middle, VBN under the pull-down's drain, and VDD
reaches the n-ring on an arm from cdd. The p-ring and the VSS end of xrg2bot go down to tabs on
the upper edges of the bottom plates.

### Ports

| Port | Layer | Place |
|---|---|---|
| EN | met1 | top edge, right of the n-well |
| VG2 | met1 | top edge, on the line that joins the heads of both legs |
| VDD | met2 | top edge, from the stack over the n-ring |
| VBN | met1 | the stack under the pull-down, over cbn's upper edge |
| VSS | met1 | the drop from the p-ring to cbn's bottom plate |

### Checks

```
python -m layout.lna_bias
signoff run signoff/lna_bias.toml
```

The bench `bench/bias.spice` holds two copies of the leaf in one operating point. In the first,
EN is asserted through 1 kohm and VBN is fed from the 100 uA reference through a copy of the
core's mirror diode and Rfilt. In the second, EN is low and the reference's whole current flows
through Rfilt into the pull-down. The rows, on the extracted leaf:

| Row | Limit | tt | ss_hot | ss_cold | ff_cold |
|---|---|---|---|---|---|
| vg2_on, VG2 with EN asserted (V) | 0.98 to 1.71 | 1.350 | 1.282 | 1.279 | 1.417 |
| vg2_off, VG2 with EN low (mV) | at most 5 | 0.024 | 0.069 | 0.0001 | 0.004 |
| vbn_off, VBN with EN low and 100 uA into it (mV) | at most 100 | 40.4 | 56.9 | 37.9 | 27.8 |

The lower limit of vg2_on is where M1 keeps 100 mV of VDS - VDSAT at ss_cold, with VG2 forced
over the whole circuit (0.974 V). M2 keeps over 0.8 V even with VG2 at the supply, so the upper
limit is only the supply of the low corners.

The fault `tests/faults/vbn_pulldown_on_en.patch` gates xpdn by EN in the schematic and in
`GATE_NETS` alike, so LVS still passes. The pull-down then holds VBN at VSS in normal mode, and
S21 of the whole circuit must fail at every corner.
