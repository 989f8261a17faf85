# iip3_lg_slope, attempt 1: tones at -30 and -36 dBm

Run: a scratch copy of bench/iip3_lg.spice at tt on the schematic, with the tones at 20 mV and
10.02 mV EMF (-30 and -36 dBm available), reltol 1e-5, vntol 1e-8 and a 5 ps step.

| Level (dBm) | Tone out (dBm) | IM3, lower side (dBm) | IM3, upper side (dBm) |
|---|---|---|---|
| -30 | -24.43 | -80.82 | -81.11 |
| -36 | -30.40 | -101.46 | -101.95 |

IM3 rose 3.44 dB a dB on the lower side and 3.47 on the upper side, against 3 within 0.3. A
sweep at reltol 1e-6 and vntol 1e-9 read 3.34, 3.40, 3.56 and 3.76 between neighbouring levels
3 dB apart from -30 to -42 dBm, so the slope does not come down towards 3 as the tones fall.
