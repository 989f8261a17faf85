Design review
=============

The plan was reviewed twice before design work and once more before the core was drawn, by
reading and hand calculation only, the drawn core was reviewed by measurement (G1 to G3), and the
plan's modes were reviewed by reading before they were built (M1 to M5). The
table keeps each failing case that was shown, how it was fixed, and the run that now covers it.
"signoff run" is ``make test``, which runs ``signoff run`` on the configuration of every drawn
leaf and on signoff/easel_front.toml at tt, ss_hot, ss_cold and ff_cold. The figures of the R,
L and G rows are from the four extracted leaves (``make extract``) at commit 034585d, unless a
row says schematic, and are the same as those of the extracted run of ``make plots``
(build/plots/extracted) there. Those of the M rows are from the five extracted leaves, with Rt
and the low-gain shunt in the redrawn core, in the signoff run of easel_front that the README
names. The P and G4 rows come from the review of the IP in its package and under a strong tone,
and their figures from the extracted run of ``make plots`` (build/plots/extracted) that the
datasheet names, on the five extracted leaves with the clamps and the package decap drawn.

.. list-table::
   :header-rows: 1
   :widths: 5 30 10 25 30

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covering run and result
   * - R1
     - RFOUT and TEST_TONE sit at 0 V DC and the selects pass DC, so an nfet squaring pair
       driven directly has VGS = 0 and both detector steps are zero.
     - blocks test_gain
     - The detector input is AC-coupled (50 fF, 80 kohm) and the pair and its replica share one
       res_high_po-fed gate bias.
     - detector (signoff run, rows square_law_in and square_law_out): IDET 78.8 uA (ss_cold) to
       92.9 uA, the tails' drains at 276 to 358 mV and the pair's gates 471 to 751 mV under VDD.
       The full-tone step over the half-tone step reads 6.04 to 6.07 dB on both inputs, against
       6.02 +/- 0.2 dB. testmode (signoff run): dD_in from 4.7 mV (ss_hot) to 7.7 mV (ss_cold).
   * - R2
     - RFG settles with RB times the board's DC block (0.4 us), so a short run from power-up
       reads M1 near zero current, a gain near -30 dB and a falsely low power.
     - blocks function
     - Transient benches start from the DC operating point and print V(RFG) and V(VG2) in their
       window against time zero. Power-up settling stays outside CI.
     - func (signoff run, every corner): V(RFG) moves 0.014 mV at most and V(VG2) 0.047 mV
       between time zero and the tone window. power (tt): no drift.
   * - R3
     - A 90 fF coupler on RFG costs about 0.4 dB of NF and leaves under 0.1 dB at ss_hot.
     - loses NF margin
     - Cc of 40 fF (4.3 um square MIM), and the tone tap balanced by a 150 fF over 350 fF MIM
       divider instead.
     - noise at ss_hot (signoff run), with the drawn test_switch and the gate resistance: 1.97 dB.
   * - R4
     - The normal-mode shunt cannot be an nfet on TEST_EN; a pfet to VDD steps RFG by 29 mV
       at each mode change, and a floating far end retunes the input.
     - blocks test_gain as planned
     - A TEST_ENB pin drives an nfet shunt to VSS, so the far end is at 0 V DC in both modes.
     - testmode (signoff run) leaves and re-enters test mode at 400 and 450 ns: V(RFG) moves
       0.031 mV at most. sp_testmode (signoff run, row mu_testmode): mu in test mode at least
       1.12 (ff_cold).
   * - R5
     - The coupler's cap corner passes straight into the test gain: -1.25 dB at cap low, +1.18
       dB at cap high.
     - loses margin
     - 1.3 dB of the 2 dB window goes to Cc. The tone (0.35 V EMF) keeps both steps above 1 mV
       and RFOUT under 0.2 V peak.
     - testmode (signoff run): -1.08 dB at ff_cold (cap low) to +1.01 dB at ss_cold (cap high);
       RFOUT peak 0.135 V at most. The crossings give -1.26 dB (ss, 85 C, passives low) to
       +1.09 dB (ff, -40 C, passives high) in doc/crossings.md (``make crossings``).
       test_switch alone (signoff run signoff/test_switch.toml, row coupler_transfer): the
       coupler's transfer to RFG from -16.38 dB (ff_cold) to -13.81 dB (ss_cold).
   * - R6
     - With no tank resistor the Q 10 coil leaves the tank near 1 kohm; below resonance the
       follower sees an inductive source and |S22| exceeds 1, so mu falls under 1.
     - blocks mu and stable
     - res_high_po Rt across Ld sets the tank near 130 ohm and S21 near 17.5 dB.
     - sp (signoff run): mu at least 1.12 (ff_cold), S21 at least 17.07 dB. The planted fault
       tests/faults/no_tank_resistor.patch removes Rt and gives mu 0.39 at 3.2 GHz
       (schematic), and signoff run catches it on every landing.
   * - R7
     - A 2.6 mA follower into 50 ohm limits IIP3 to about -12.8 dBm at 20 dB of gain.
     - loses the stretch row
     - The follower runs at 3.6 mA (36 mirror units) with S21 near 17.7 dB.
     - iip3 at tt (signoff run): -10.8 dBm. At 3.2 mA it read -12.1 dBm (schematic).
   * - R8
     - A matched pad reads the same with its ports swapped, and a Touchstone file cut after a
       whole line is a valid shorter network.
     - blocks the proof of the reduction code
     - Each sp deck writes its ports and sweep into the Touchstone header and the reader checks
       both.
     - pytest: the asymmetric two-port read with swapped ports fails, a file cut at 6 GHz fails,
       and the 3 dB pad gives S21 -3.01 dB and NF 3.01 dB.
   * - R9
     - At 0.1 GHz mu equals 1/abs(S22); a 5 pF output cap gives mu of 1.03 there, so mu_min
       always reports the sweep's edge.
     - hides stability margin
     - Cout of 20 pF, and the sp bench prints the frequency of mu_min.
     - sp at ff_cold (signoff run): mu_min 1.12 at 0.1 GHz. Above 0.5 GHz the least mu was 1.48
       (ff_cold) and 1.77 (tt), read from the schematic's Touchstone files with ``rf.sp
       --span`` before the leaves were drawn.
   * - S1
     - The func bench left the kick and the quiet window to ngspice's free step, which can stride
       over a growing 5 GHz mode and report it quiet.
     - hides an oscillation
     - func runs with a 5 ps step limit and trapezoidal integration from time zero.
     - func (signoff run): idle peak-to-peak at most 1.84 uV (ff_cold).
   * - S2
     - Rt holds the tank near 130 ohm, so the body's feedback, a fraction of a millisiemens at
       most, cannot add 1 dB of S21 over the grounded-body twin.
     - loses the stretch row
     - None yet. Three attempts, including a 550 ohm tank with a MIM tap into the follower, are in
       design_notes.md; the best gave +0.56 dB at the cost of S11 margin.
     - twin at tt (signoff run): -0.33 dB (-0.24 dB on the first schematic), printed as unmet,
       out of reach in the lock and listed in signoff/pending.
   * - L1
     - Magic carries the p-well over deep n-well overlap (0.12 fF/um2) from B2 to VDD, and the
       pw2dn diode at the top level adds the whole junction again, so B2 is about 15% too heavy
       and a test that compares areas alone still passes.
     - hides a fault
     - ``make extract`` writes the core's own netlist, Magic's less the overlap (23.3 fF of the
       drawn tub), and the diode carries the drawn tub (194.54 um2, 56.98 um since the gates are
       contacted at both ends).
     - pytest (tests/test_pwell_junction.py) reads the GDS and both netlists and fails when B2
       carries both, or when a diode's area or perimeter is more than 5% off the drawing.
   * - L2
     - model_s21 is a difference of two figures refitted from the same block runs, so a slip
       inside a block moves both and cannot fail it.
     - blocks CI
     - The model-moving fault is a wrong connection between blocks in easel_front.spice: the
       follower's drain on DRN in place of VDD (tests/faults/follower_drain_on_tank.patch).
     - signoff run, faults: caught by model_s21 at every corner, while the same row reads -0.19
       to -0.06 dB without the fault.
   * - L3
     - A linear model shows no compression, an infinite IIP3 and a flat test error against tone
       level.
     - hides a fault
     - Third-order terms of the core and the follower from one-tone block sweeps, the detector's
       step kept as a curve, and the model's IIP3 within 1 dB of the iip3 bench before a record
       uses it.
     - The model bench fits k3 and k5, each with a quadrature part for AM-PM, from one sweep of
       the core driving the follower, and the detector's step as a polynomial curve in the
       squared peak (misfit at most 0.04 dB). ``make records`` checks the model's IIP3 against
       the iip3 bench at tt before it writes the linearity records (doc/records.md). Since the
       low gain was added, the core's terms (to the seventh order) come from a sweep of the core
       alone with DRN held and the follower's from a sweep of sf_buffer alone, and the check runs
       in both gains (doc/design_notes.md, "Model: one set of distortion terms for two gains").
   * - L4
     - An input network and noise fitted to the whole circuit's runs match S11 and NF by
       construction, so an error in the drive to M1's gate never shows.
     - hides a fault
     - The impedance at RFG and the input-referred noise come from a run of the core between its
       coils, and the model bench prints the model's S11 and NF beside s21_err_db.
     - signoff run, bench model: the core's Y matrix, the tank and the input-referred noise come
       from runs of the core between its coils. The model bench prints the model's S11 and NF
       beside the transistors' at every corner (doc/design_notes.md, "Model").
   * - L5
     - ABBA on one diffusion puts MB's drain (IREF) on both outer strips, so end dummies on the
       same diffusion are devices from IREF to VSS that LVS keeps.
     - blocks LVS
     - Each dummy of the mirror pair has a diffusion of its own with every terminal on VSS.
     - signoff run signoff/lna_core.toml: LVS match, 7 devices and 10 ports.
   * - G1
     - Each 4.2 um finger of M1 and M2 was contacted at one end, one licon serving the two
       fingers of a poly line, about 760 ohm a finger and 10.5 ohm for M1 at typical values.
       No figure carried it. Added to every finger, NF read 1.93 dB at tt against 1.32 dB.
     - misleads NF by 0.6 dB
     - Every gate is contacted at both ends, the bar between two rows with two rows of licons,
       and each bar holds as many licons and mcons as fit. ``make extract`` adds each finger's
       gate resistance, worked out from the GDS at the slow sheet values, to the own netlists of
       lna_core and sf_buffer (layout/gate_resistance.py).
     - pytest (tests/test_gate_resistance.py): a known geometry, one end against both ends (4 times
       the poly), the first drawing at 759 ohm a finger, garbled netlists that fail, and M1 and M2
       at most 5 ohm in the built netlist. ``make extract``: 218.4 ohm a finger, 3.03 ohm for M1
       at the slow values. noise (signoff run): 1.56 dB at tt and 1.97 dB at ss_hot, against
       1.38 dB and 1.77 dB with the resistors left out (scratch copy of the same netlists).
   * - G2
     - On the extracted core S11 was least at 2.37 to 2.38 GHz, so the band's worst figure sat at
       2.48 GHz, and a crossing (ff, passives high, 1.71 V, 85 C) read -9.2 dB.
     - loses S11 margin
     - With the gate resistance in, Ls of 0.7 nH (was 0.6 nH) lifts the input's real part from
       31 ohm, and a gate coil of 8.4 nH (was 9 nH) centres it (doc/design_notes.md).
     - sp (signoff run): S11 least at 2.43 GHz at tt and ss_hot, 2.42 GHz at ss_cold; worst in
       band -14.2 dB (tt) and -13.3 dB (ss_hot). The crossings' worst is -11.4 dB (ff, 85 C,
       1.71 V) in doc/crossings.md.
   * - G3
     - The tone tap's units were ``m=3`` over ``m=4`` and the detector's pfet mirror units ``m=``
       copies, which share one mismatch draw, so the tap ratio's mismatch was never simulated.
     - hides the tap's mismatch
     - Repeated instances, seven tap units and 19 mirror units, each with its own draw, and the
       tap drawn as a common-centroid array inside a ring of dummy units.
     - ``make mismatch`` (doc/mismatch.md): 30 samples at tt with every leaf extracted, test error
       -0.023 to +0.036 dB, sigma 0.014 dB. signoff run, row test_gain_mismatch (8 samples):
       within the same range.
   * - M1
     - Power-down pulls VBN and so RFG to VSS, and on waking RFG recharges the board's 10 pF DC
       block through RB, so the gain is within 0.5 dB only after about 2 us, not 0.2 us.
     - blocks the wake-up row as first planned
     - The wake-up limit is 3 us, taken from the power-down operating point with EN and the
       reference rising together. RB was shortened to 34 kohm (over the 32 kohm that its noise
       allows) and Rfilt to 3.7 kohm, because the first design read 2.98 us at ss_hot on the
       schematic (doc/design_notes.md, "Wake-up through RB and Rfilt").
     - modes (signoff run, row wake): 2.02 us at tt, 2.30 us at ss_hot, 2.26 us at ss_cold and
       1.72 us at ff_cold.
   * - M2
     - The low-gain shunt acts after M1, so it does not raise the input compression point, and
       the planned -3 dBm of low-gain IIP3 could not be relied on.
     - loses the row, misleads the strong-signal claim
     - The low-gain IIP3 row is at least -5 dBm at tt, read at two tone levels with the IM3
       slope checked, and the datasheet says that the low gain does not raise the input P1dB.
     - iip3_lg (signoff run, tt): -2.70 dBm against -11.76 dBm in high gain (iip3). The slope
       reads 3.40 dB a dB, not 3 within 0.3, at every level that the transient resolves, so the
       row iip3_lg_slope stands in signoff/pending after three recorded attempts
       (doc/attempts/).
   * - M3
     - A power-down row that read only the IP's VDD pin would pass with the reference left on,
       which still flows through the mirror diode, a hundred times the limit.
     - misleads a figure
     - The bench's reference is switched with EN (reference_switched in bench/board.spice), the
       row reads the IP's VDD pin with the reference off, and the datasheet states the 100 uA
       that a reference left on costs.
     - modes (signoff run, row pd_current): 0.3 to 3.0 nA over the four corners against 1 uA.
       lna_bias's own row vbn_off holds VBN at 57 mV at most with the reference's 100 uA still
       flowing.
   * - M4
     - A Magic extraction of the placed macro would hold neither the gate resistors nor the
       dropped tub overlap that the core's own netlist step adds.
     - misleads figures once the leaves are placed
     - One post-extraction step is to serve every netlist that holds lna_core.
     - Open. The leaves are not placed yet, so only the core's own netlist step runs (``make
       extract``, tests/test_gate_resistance.py and tests/test_pwell_junction.py).
   * - M5
     - Nothing stored charge across an LG edge as first drawn, and a deck that toggled LG within
       2 us of EN rising would have measured M1's bias tail, so the LG settling row could not
       fail as planned.
     - a row that checks nothing
     - The limit is 20 ns. LG toggles only once the gain has settled, with a -20 dBm tone on, and
       the node between the shunt's MIM and its switch keeps a DC path, now to a tap of VG2
       (P5).
     - modes (signoff run, row lg_settle): 4.1 ns at tt, 4.9 ns at ss_hot, 4.5 ns at ss_cold and 3.3 ns at ff_cold, for the worse of the two edges. It grew
       from under 1.7 ns once the switch's gate was fed through its divider (P5).
   * - P1
     - In a QFN, the 5 pF supply MIM resonates with the 1 nH VDD bond wire at 2.25 GHz, and the
       tank's and follower's supply currents return through that loop and the downbonds in series
       with M1's source: mu fell to -0.30 at tt and -0.39 at ss_hot near 1.9 GHz.
     - unstable in the package
     - A package bench and rows (mu, least S21 and worst S11 in the band) at every corner. An
       nfet capacitor array of about 48 pF behind twenty 5.73 um bars (about 6.6 ohm) in lna_bias
       moves the resonance to about 0.63 GHz and damps it, with the MIM kept for the band.
     - package (signoff run, rows package_mu, package_s21, package_s11): mu 1.20, 1.29, 1.24 and 1.11, least S21 in the band 16.5, 16.6, 17.2 and 17.5 dB, worst S11
       -16.5, -15.0, -16.1 and -20.7 dB at tt, ss_hot, ss_cold and ff_cold.
   * - P2
     - Under -10 dBm at 1.89 V in high gain, M1's current grows with the tone and DRN swung from
       0.52 to 3.24 V, so M2's VDS reached 2.2 to 2.5 V against the 1.95 V range of the kit's
       1.8 V nfet models.
     - devices outside their model range
     - Strong-tone rows at 1.89 V over every MOS on an RF node, in both gains. Two lvt clamps in
       their own tub bound DRN's crest and trough, their body biased from VG2 and following DRN,
       and VG2 rose from 0.75 to 0.87 VDD. Rt and Ld were retuned (doc/design_notes.md, "Strong
       tone on DRN").
     - stress and stress_lg (signoff run, rows stress_*): the largest VDS is 1.60 to 1.75 V in high gain (M2 or the low-gain switch) and 1.21
       to 1.30 V in low gain, VBS stays within -1.56 and +0.23 V, and the largest VGS and VGD
       are the 1.89 V that the coupler's shunt switch holds with its gate at VDD, at every corner.
       The largest safe input is -8 dBm in both gains at ss_cold (doc/safe_input.md).
   * - P3
     - A strong tone followed by nothing leaves no gain to recover, only bias drift.
     - a row that checks nothing
     - A -40 dBm probe runs before and after the 100 ns burst, its gain is compared in 10 ns
       windows with the window before the burst, and the run reaches 1.2 us with a 20 ps step
       ceiling. The drift of RFG, VG2 and B2 is printed.
     - stress (signoff run, row stress_recover): the probe is back within 0.5 dB in the first 10 ns window at every corner, and
       RFG, VG2 and B2 move by under 0.1 mV.
   * - P5
     - The node between the low-gain MIM and its off switch returned to VSS and followed DRN, so
       the switch's drain went to -0.97 V and its junction conducted. In low gain the on switch
       saw 1.96 to 1.99 V of VGS with its gate at the full LG level.
     - devices outside their model range
     - The node's DC path goes to 8/15 of VG2 through a resistor string, so it falls to VSS in
       power-down, and the switch's gate takes 0.9 of LG from a 22 over 197 kohm divider.
     - stress and stress_lg (signoff run): the switch is among the devices of every stress row.
   * - G4
     - bench/detector_law.spice typed the output select, input select and tone tap again from
       kit devices, so a change to the drawn switch would not reach the detector's own row.
     - a row that misses a change
     - The deck instances test_switch, extracted, beside env_detector.
     - detector_law (signoff run of env_detector, row square_law): 6.06 dB at tt (signoff sim of env_detector, extracted), the same as with the typed
       devices.
