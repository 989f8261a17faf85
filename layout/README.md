# lna_core layout

The core is drawn by `lna_core.py`, which places every layer itself with klayout.db and writes
`build/gds/lna_core.gds` (top cell `lna_core`). There is no generator library and no router, so
each device, contact and wire is a rectangle in the script. `make layout` runs it with
`$(PYTHON_EXE)`, and `make layout-png` also renders `doc/layout.png` through `plot.py`.

![lna_core](../doc/layout.png)

## Floorplan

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
dummy on the shared diffusion would be a device from IREF to VSS that LVS keeps. The three
res_high_po bars are straight and 0.35 um wide. The gate feed RB (xrfeed) runs along the bottom,
with its RFG end at the lower left where the M1 gate bus comes down. Rfilt lies above its VBN end,
and the body return Rb stands next to the B2 ring.

The source and drain strips of M1 and M2 are 0.28 um wide, a 0.17 um licon with 0.055 um to each
gate (licon.11). They are kept at the minimum because the floating body of M2 depends on its
junction capacitances, and `spice/lna_core.spice` carries the drawn ad, as, pd and ps.

## Ports

Every port is a label on the metal named here, in the top cell.

| Port | Layer | Place |
|---|---|---|
| RFG | met1 | left, on the drop from the M1 gate bar to RB |
| LS | met2 | left, M1 inner band |
| DRN | met2 | left, M2 inner band |
| VG2 | met1 | left, M2 gate bus |
| B2 | met1 | link from the B2 ring to Rb |
| IREF | met2 | right of the mirror, lower band |
| VBN | met1 | drop to the VBN ends of Rfilt and RB |
| IDET | met2 | right of the mirror, upper band |
| VDD | met1 | top of the n-well ring |
| VSS | met1 | bottom of the M1 ring |

## Tub

The tub is as small as the well rules allow. The B2 ring is 0.27 um from the M2 diffusion at its
sides and 0.6 um past the outer gate bars, 0.13 um from the n-well ring, and the n-well ring overlaps the deep n-well edge by 1.03 um inside
and 0.4 um outside. Its ntap ring carries VDD.

| Region | Size | Area | Perimeter |
|---|---|---|---|
| p-well inside the deep n-well | 17.14 um by 11.35 um | 194.54 um2 | 56.98 um |

Magic carries the p-well over deep n-well overlap as a capacitance from B2 to VDD (23.3 fF of
it in the extracted core), so a pw2dn diode on B2 at the level above must not count that area
again.

## Checks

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

## Gate resistance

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

The fault `tests/faults/b2_link_on_vss_end.patch` draws the B2 link at Rb's VSS end, and LVS must
report B2 shorted to VSS.

## Resizing

The finger width, fingers per row, rows, gate length, strip width and the resistor lengths are
constants at the top of `lna_core.py`. Rows come in pairs around a gate bar, and more pairs stack
upwards with their outer bands merged. The mirror is drawn for two fingers each. After a resize,
the ad, as, pd and ps in `spice/lna_core.spice` must follow the new strip count (each strip is
0.28 um by the finger width, counted with its full perimeter).
