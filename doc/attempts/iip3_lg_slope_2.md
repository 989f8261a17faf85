# iip3_lg_slope, attempt 2: tones at -39 and -45 dBm with tight tolerances

Run: scratch copies of bench/iip3_lg.spice at tt on the schematic, with the tones at 7.096 mV
and 3.557 mV EMF (-39 and -45 dBm available) and reltol 1e-8.

| Setting | IM3 at -45 dBm, lower and upper side (dBm) | Slope, lower and upper side |
|---|---|---|
| vntol 1e-11, 1.25 ps step | -129.78, -131.02 | 3.01, 3.10 |
| vntol 1e-12, 1.25 ps step | -129.67, -131.10 | |
| vntol 1e-11, 0.625 ps step | -130.30, -132.09 | 3.13, 3.30 |
| vntol 1e-11, 1.25 ps step, Rt and Rlg split into their drawn bars | | 3.74 |
| vntol 1e-10, 1.25 ps step | | 3.72 |

IM3 at the lower level sits about 90 dB under the tones, and it moves by a dB or more with the
step, with vntol and with a 0.05% change in a resistor, so this level is beyond what the
transient resolves. reltol 1e-9 does not start, and at vntol 1e-11 the first time point fails at
the TEST_EN pin unless the circuit is reset first.
