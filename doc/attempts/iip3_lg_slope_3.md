# iip3_lg_slope, attempt 3: a lighter low-gain shunt

Run: a scratch copy of the iip3_lg deck at tt on the schematic with four of the six bars of Rlg
(33 ohm instead of 22 ohm), tones at -39 and -45 dBm, reltol 1e-8, vntol 1e-11 and a 1.25 ps
step.

| Level (dBm) | Tone out (dBm) | IM3, lower side (dBm) | IM3, upper side (dBm) |
|---|---|---|---|
| -39 | -32.00 | -106.25 | -106.59 |
| -45 | -37.99 | -127.24 | -128.03 |

S21 in low gain rose by about 0.9 dB, and IM3 still rose 3.50 and 3.57 dB a dB on the two sides,
so the steep slope does not belong to one value of the shunt. The iip3_lg bench now reads the
slope at -33 and -39 dBm, the lowest pair that the transient resolves: 3.39 and 3.40 at tt with
every leaf extracted.
