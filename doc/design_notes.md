# Design notes

Each note is a failure met while designing, with its cause and the fix. Figures are from the
schematic. "Scratch" runs used plain ngspice with the kit's combined library at tt and are not
committed; every other figure names its bench.

## Input resonance at 2.07 GHz

The first sp run with the planned 12 nH gate coil and 0.25 nH source coil put the input
resonance at 2.07 GHz, with S11 no better than -6.7 dB. That resonance implies about 0.48 pF
at RFG: M1's Cgs, Cc, the wiring estimate and M1's Miller part, more than the plan's 12 nH
allows for. The real part was low as well, so Ls had to grow. A scratch sweep settled on Lg = 9 nH and Ls = 0.6 nH, which
gives S11 of -13.4 dB at tt and -12.8 dB at ss_hot over the band (sp bench).

## ngspice crashes on meas of an sp plot

`meas sp ...` after an `sp` analysis ends ngspice 45 with a segmentation fault, after the
analysis itself has finished. Every S-parameter figure is therefore reduced in Python from the
Touchstone file (rf/sp.py), and no deck measures an sp plot.

## wrs2p needs Rbase and cannot take a header

`wrs2p` refuses to write without a vector named Rbase, and ngspice's own redirection swallows a
`>>` inside a `shell` command. The decks set `let Rbase = 50`, write the port and sweep lines to
sp.head with `echo`, and insert them after the first line with `shell sed -i 1rsp.head FILE`.

## Mirror filter inside the diode loop

A first version put the bias filter resistor between MB's drain and its gate. With the
reference's 1 Mohm output resistance that makes a two-pole loop with a gain of about 1000, which
would ring near 300 MHz. The filter now sits after the diode (IREF to VBN) and the diode loop
keeps one pole.

## mu of 1.07 at 0.1 GHz

With a 10.4 pF output cap, mu_min at tt was 1.07 at 0.1 GHz, where the amplifier is unilateral
and mu is 1/|S22|. Its reactance there (153 ohm) dwarfs the 50 ohm port. Cout is now 20 pF
(100 um square), which gives mu_min of 1.19 at tt and 1.11 at ff_cold (sp bench).

## IIP3 short of the stretch row

With the follower sink at 32 units (3.2 mA) the iip3 bench read -12.1 dBm at tt. A sink of 40
units gave -10.5 dBm, and lowering the tank with a shorter Rt gave -11.1 dBm at 1.1 dB less
gain. The sink is now 36 units (3.6 mA): -11.3 dBm at 12.6 mW (iip3 and power benches, tt).

## Detector tail below 100 uA

The IDET leg is an L = 0.15 um device with 10 to 14 kohm of output resistance, and the detector's
pfet diode leaves it at 0.45 to 0.67 V, so it delivers 80 to 95 uA instead of 100 uA. The tail
reference takes 6 of the 10 pfet units to land each tail near 50 uA (detector bench:
52.4 uA at tt, 43.3 uA at ss_cold, schematic).

## S21 over the grounded-body twin

The stretch row asks for 1 dB more S21 with B2 open than with B2 at VSS. The body's feedback acts
on M2's drain admittance. A scratch AC run of the core alone at 2.44 GHz read its conductance as
0.39 mS with B2 on its 4 kohm Rb and 0.38 mS with B2 at VSS, for minimum (0.29 um) drain and
source strips. With 1 um strips, which triple Cjd2 and Cjs2, it read 0.31 mS against 0.59 mS.
A larger Rb lowers it further (0.29 mS at 8 kohm). Against a tank of 130 ohm (7.7 mS) even the
best of these is under 0.3 dB, and the floated body also moves the input match. Three attempts
were made:

| Attempt | Change | Float less ground at tt | Cost |
|---|---|---|---|
| 1 | the circuit as built: Rt tank near 130 ohm, minimum strips, Rb 4 kohm | -0.24 dB (twin bench) | none |
| 2 | Rt of 1 kohm, tank near 550 ohm, follower fed from a MIM tap (0.30 pF over 0.73 pF) and biased from VDD through 20 kohm, Ld 8 nH | -0.71 dB (scratch sp) | S11 of -7.3 dB floated |
| 3 | attempt 2 with 1 um strips on M2 and the input retuned (Lg 8 nH) | +0.56 dB (scratch sp) | S11 of -7.2 dB, S21 down to 16.0 dB |

The floated body's main effect in the kit's models is a smaller drain capacitance and a changed
input match, not the negative conductance of the cited letter (Cha, Kim and Lee, "Small-Signal
Substrate Resistance Effect in RF CMOS Cascode Amplifier", section II). That letter measured its
gain against a substrate resistance of 435 ohm in a 0.35 um process and reports maximum available
gain, not S21 into a fixed match. None of the attempts reached 1 dB, and the best one gave up most
of the S11 margin, so the circuit stays at attempt 1 and the row stands unmet in signoff/pending.

## Strips of the drawn core

The schematic assumed 0.29 um source and drain strips. The narrowest strip that the rules allow is
0.28 um (a 0.17 um contact with 0.055 um to each gate), and a trial at 0.27 um gave thousands of
contact-to-gate errors in Magic. The core is drawn at 0.28 um, and spice/lna_core.spice now
carries the drawn ad, as, pd and ps: two rows of 36 fingers with sources outside give M1 and M2
38 source strips and 36 drain strips. The twin attempts above were made with the older 0.29 um
figures.

## res_high_po length in Magic

Magic reports a res_high_po's length as the resistor region plus 0.16 um unless the poly resistor
marker (66/13) is drawn at exactly l with the contact slots starting at its edges. The layout
script draws it that way, so LVS sees the schematic's l for Rb, RB and Rfilt.

## Double count of the tub junction

Magic's extraction puts 23.7 fF from B2 to VDD, of which 21.2 fF is the p-well over deep n-well
overlap of the drawn tub (177.06 um2 at 0.12 fF/um2). The pw2dn diode at the top level models the
same junction, so with both B2 would carry it twice. `make extract` now writes the core's own
netlist without that overlap (layout/pwell_junction.py), both configurations simulate it, and
the diode carries the drawn area and perimeter (177.06 um2, 54.94 um, not the 300 um2 estimate).

## Extracted core against the schematic

On the extracted core S11 at tt moved from -13.4 dB to -11.3 dB, and to -10.7 dB at ss_hot, while
S21 moved by 0.07 dB at most and NF by 0.04 dB at most (signoff runs of easel_front on the
schematic, which still had the 0.29 um strips and the 300 um2 diode, and on the extracted core).
The extraction adds about 67 fF between the MID strap and each of the LS and DRN bands on met2, and
8.5 fF from LS to RFG. We have not separated their shares of the S11 change. Every row keeps its
margin, so the layout stays as drawn.

The extracted core holds each finger as a device of its own, 144 in M1 and M2, so the whole
signoff run of easel_front takes about 230 s instead of 35 s on 8 cores. The longest bench,
testmode, takes 110 s at one corner.

## Model: the tank fit gives a negative capacitance

The model bench fits the load tank as a parallel G, C and L with the admittance and the
susceptance slope of the core's passives at 2.44 GHz. The coil's series loss alone makes the
equivalent C come out a few fF below zero (-3.6 fF at tt), and the first fit refused it. The
sign of c_tank is now free in the fit and in the Verilog-A, and the node still carries the core's
133 fF of output capacitance beside it.

## Model: RFIN has no DC path

The model's input is a series r_in and c_in, so RFIN was a floating node behind the board's DC
block and the first noise deck failed its operating point. The real gate is biased through the
40 kohm feed, which the fit already counts in Y11. The core module now holds RFIN with a
noiseless 1 nS (g_dc), too small to move S11.

## Model: input-referred noise in the wrong place

With the noise source as a series voltage at RFIN, the model of the core between its coils met
the transistors' core NF (1.22 dB at tt) by construction, but the whole model read 1.08 dB
against the transistors' 1.32 dB. The coupler and the wiring at RFIN (about 70 fF) change how a
source at the pin is referred back to the 50 ohm source, while the real noise is mostly M1's
drain noise, which follows the gain from the source to the drain. The noise is now a voltage on
M1's controlling node, so it reaches the output through gm as the drain noise does, and the whole
model reads 1.25 dB (model bench, tt). The 0.08 dB left is the follower's noise, which the model
does not carry.

## Model: detector curve off by 1 dB at ss_hot

The first detector sweep took its baseline from the window right after the select switch moved
from the tap to RFOUT. That reading was still settling, so the lowest RFOUT steps (90 uV at
ss_hot) read 25% low and the fitted curve missed them by 1.08 dB. Each side of the sweep now
begins with two windows with the tone off and uses the second as its baseline. The largest
misfit is 0.04 dB (ss_cold), model bench.

## Model: IIP3 2 dB optimistic

The model's IIP3 must agree with the iip3 bench at tt (-10.99 dBm, extracted core) within 1 dB.
Scratch runs of bench/iip3.spice with the model at tt gave:

| Third-order terms | Model IIP3 (dBm) |
|---|---|
| real k3 of the core and of the follower, each swept alone, the follower from an ideal source | -9.51 |
| the follower swept where it sits, fed by the core through the tank | -9.99 |
| as above, with the AM-PM of both kept as quadrature terms | -9.96 |
| as above, with fifth-order terms beside the third | -10.93 |

The follower's gain falls faster than a cubic near the test level (its current swings most of its
bias), so a fit of k3 alone, taken where the compression is small, leaves out the fifth-order part
that two tones at -30 dBm already feel. The model bench now sweeps the core and the follower
together in one run, fits k3 and k5 with their quadrature parts, and the model reads -10.95 dBm
with levels up to 0.06 V EMF (-20.5 dBm available). A scratch FFT on the way showed a -38 dBc skirt around
a single tone that looked like strong intermodulation. It was the scratch script's own leakage,
from keeping the closing sample of the window. rf/twotone.py drops that sample, so the iip3 bench
is not affected.

## Test reading limited by flicker noise

The .noise run of the detector output in test mode (bench detector_noise, extracted core) shows
a density that falls only as about f^-0.4 from 0.01 Hz to 1 MHz. From 1 to 10 Hz, 83% of it comes
from the squaring pair and its replica and 17% from the two tails. Averaging longer therefore buys
little: a step's noise at ss_hot is 41.1 uV with 1 ms readings, 27.3 uV with 20 ms and 23.7 uV
with 100 ms. At the pass limit the output step is only about 0.5 mV, so the reading's 3 sigma
(0.68 dB) takes a third of the guard band. tester/procedure.md keeps one 20 ms reading a step and
gives the tester-side fix, ten alternating pairs of 1 ms readings, which brings the gain noise at
the limit to 0.083 dB (rf/repeatability.py on the same run). A larger pair would lower the flicker
noise, but its input coupling capacitor would have to grow with it, and that was not simulated.

## Gate resistance of M1 and M2

As first drawn, each 4.2 um finger of M1 and M2 was contacted at one end, by one licon that
served the two fingers of a poly line. The extraction is capacitance only, so no figure carried
the gate resistance. `make extract` now adds a resistor in series with every finger's gate of
RFG and VG2 (layout/gate_resistance.py). It reads the drawn fingers and the licons and mcons on
their gate poly from the GDS and takes the slow corners' sheet values (poly 53.52 ohm a square,
licon 213.88 ohm, mcon 18.61 ohm), because one netlist serves every corner. On the first drawing
that gives 964.5 ohm a finger and 13.4 ohm for M1 (759 ohm and 10.5 ohm at typical values).

The fix contacts every gate at both ends. Each row now has a contacted poly bar past its outer
edge, and the bar between the two rows of a pair holds two rows of licons because it feeds two
fingers a line. Each bar carries as many licons and mcons as fit along it (45 licons a row on a
36-finger bar), so both ends of a finger see the same share. The poly part falls by a factor of
4 and the contacts by about 2.5, to 218.4 ohm a finger and 3.03 ohm for M1 at the slow values.
The outer bars move the tap rings 0.33 um further from the diffusion, so M2's p-well grew from
177.06 to 194.54 um2 (perimeter 56.98 um), and the pw2dn diode follows it.

| Core netlist (Ls 0.6 nH, Lg 9 nH) | M1 gate | NF tt (dB) | NF ss_hot (dB) | S21 tt (dB) | S11 tt (dB) |
|---|---|---|---|---|---|
| one end, no gate resistance | none | 1.32 | 1.70 | 17.65 | -11.3 |
| one end, with gate resistance | 13.4 ohm | 2.08 | 2.53 | 16.95 | -14.9 |
| both ends, no gate resistance | none | 1.36 | 1.76 | 17.41 | -10.0 |
| both ends, with gate resistance | 3.03 ohm | 1.53 | 1.94 | 17.27 | -10.6 |

These are `signoff sim signoff/easel_front.toml noise` and `sp` runs on scratch copies of the tree
with the extracted core and the other blocks as schematics. The netlists without gate resistance
drop only the p-well overlap, as `make extract` did before.

With the match re-centred below and every leaf drawn, the noise bench reads 1.56 dB at tt and
1.97 dB at ss_hot (make plots, extracted), and 1.38 dB and 1.77 dB with the gate resistors of the
core and the follower left out of the same netlists (scratch copy of commit 034585d).

## Input match below the band

With the gate resistance in and both ends contacted, S11 at tt was least at 2.34 GHz, so its
band's worst figure (-10.6 dB) sat at 2.48 GHz. The new gate bars add capacitance at RFG and
moved the resonance down, and the input's real part read only 31 ohm at its minimum, because Ls
was sized for a gate that had no resistance. A scratch sweep of the sp and noise benches at tt
and ss_hot (same netlists as above) gave:

| Ls (nH) | Lg (nH) | S11 least at, tt (GHz) | Worst S11 in band, tt (dB) | S21 tt (dB) | NF tt (dB) | NF ss_hot (dB) |
|---|---|---|---|---|---|---|
| 0.6 | 9.0 | 2.34 | -10.6 | 17.27 | 1.53 | 1.94 |
| 0.6 | 8.4 | 2.43 | -12.2 | 17.38 | 1.52 | 1.92 |
| 0.7 | 8.45 | 2.44 | -14.3 | 16.91 | 1.55 | 1.96 |
| 0.8 | 8.5 | 2.45 | -16.5 | 16.47 | 1.59 | 2.01 |

We took Ls of 0.7 nH and a gate coil of 8.4 nH. That buys about 2 dB of S11 margin for 0.5 dB of
S21 and 0.04 dB of NF, and the S21 that goes also helps IIP3.

## Follower sink at the slow and fast corners

Drawn, the follower's sink carries 3.59 mA at ss_hot against 3.73 mA on the schematic, and
4.88 mA against 4.66 mA at ff_cold, while tt agrees to five digits (follower bench). Magic writes
every finger as a device of its own (nf=1), and the kit's corner shift of a 4.2 um finger is not
the same for nf=1 as for one 72-finger instance. A scratch operating point of one finger at 0.75 V
gate and 1 V drain read 22.8 uA at ss for nf=1 and 24.0 uA for nf=72, and 87.1 uA against
84.1 uA at ff. The follower bench biases the sink from an nf=2 copy of the mirror diode, as the
detector bench does, so its row is slightly pessimistic at the slow corners. In the whole circuit
the diode and the sink are both extracted as single fingers and the ratio stays 36.

## Extracted follower against the schematic

The drawn follower's gain is 0.09 dB below the schematic's at tt and 0.16 dB at ss_hot (follower
bench). Magic's netlist without the follower's gate resistors reads the same -4.30 dB at tt, so
the loss is the wiring: 141 fF from the OUT plate to VSS and 86 fF from SRC to VSS.

## Lone gate contacts of the detector selects

The two selects of test_switch share one diffusion (TAP, DET, RFOUT), so each gate is contacted
on its own. gate_bar gives a lone gate 0.33 um by 0.17 um of li, exactly li.6's least area, and
both Magic and the KLayout deck flagged it. A first patch grew the li from the edge of the met1
bus rather than from the li, which left a 0.03 um sliver and added li.1 and li.3 errors. The li of
each lone contact is now 0.5 um wide. In the same block the nsdm of the switch row and of the
selects stood 0.35 um apart at first, under nsdm.1 (0.38 um), and the gap is now 0.7 um.

## Time step of the coupler bench

The coupler bench first ran at 5 ps and read |V(RFG)| over 48 periods from 20 ns. Windows that
started at other times read 50.06 to 51.10 mV at tt (schematic), in a pattern that repeated every
100 ns, so the spread was the integration error of the gate coil at 82 points a period and not
settling. At 1 ps two windows agree within 0.02 dB, so the bench runs at 1 ps and averages 96
periods.

## MIM plates counted twice by Magic

Magic keeps the met3 under a capm as met3 and adds the met4 top plate's overlap and fringe to it,
about 84 aF/um2, although the capm between them screens that field and the kit's MIM model
already holds the whole capacitance. That puts 1.87 fF across the 40 fF coupler, 7.5 fF from TAP
to TONE across the tap's upper units, about 10 fF of TAP's 17.6 fF to VSS, and about 0.84 pF
across the follower's 20 pF Cout. The extracted coupler transfer reads 0.37 dB above the
schematic at tt, and the tap 0.26 dB below it (coupler bench). We simulate Magic's netlist as it
is. The calibration at tt takes the offset out, and because the extra capacitance does not follow
the cap corner, the extracted test-gain spread over the corners is about 0.1 dB smaller than the
schematic's.

## pfet gate contacts of the detector

The first drawing of env_detector had 67 Magic errors "poly contact spacing to P-diffusion
< 0.235um (licon.9 + psdm.5a)". The gate bars put the poly contact 0.19 um from the diffusion,
which is the n-side figure. draw.gate_bar now takes the clearance, and the pfet bars use 0.235 um.
A first version of the wider bar left 0.025 um of poly between the bar and the gates, which
showed as poly.2 errors and open gates in LVS, so the bar's poly now starts inside the gates'
extension.

## Detector input wiring

The first floorplan of env_detector had the quad in the middle and the input coupler and its dummy
in the MIM row. GATE1 then ran about 75 um and picked up 12.5 fF, 3.8 fF of it to GATE2, and the
extracted step at tt was 3.52 mV against 5.05 mV on the schematic, although the law still held
at 6.035 dB (detector_law bench). The quad now sits right above the ends of the gate resistors,
with cin over cdummy beside it. GATE1 carries 4.7 fF, its coupling to GATE2 is 0.45 fF, and the
step at tt is 4.43 mV.

## Detector readings before the output settles

The detector bench read each window 60 ns after a change. At ss_hot the output filter's 13.5 ns
time constant leaves 0.4% of the change there, and the law moved by 0.07 dB (5.876 against
5.941 dB, schematic). The windows are now 200 ns, each read over its last 50 ns.

## Rectified steps biased by vntol

With ngspice's default vntol of 1 uV the time step biases a step of a few mV on a node near
0.3 V. At ss_hot the detector step read 4.60 mV against 4.35 mV converged, and the law 5.94 dB
against 6.07 dB (scratch level sweep of the schematic detector deck). reltol alone does not fix
it, while reltol 1e-4 with vntol 1e-8 agrees with reltol 1e-6 to 0.002 dB. Both detector benches,
the testmode bench and the model bench's detector sweep set these options. In the testmode bench
they moved the test gain at tt by 0.11 dB, which the calibration absorbs.

The tighter tolerances made the testmode bench take 170 s at tt with every leaf extracted, and
its twelve runs set the length of CI. Its step ceiling is now 8 ps, which reads the test gain
0.007 dB from a 5 ps run at tt (17.086 against 17.079 dB) in 100 s. A 10 ps ceiling was 0.018 dB
off.

## Output step under 1 mV at a crossing

With every leaf extracted, the first crossings record stopped at ss_hot with low passives: the
testmode bench's output step was 0.86 mV, and rf/testmode.py refuses a step under 1 mV. The
extracted detector gives about 12% less step than the schematic (its GATE1 wiring), S21 fell by
0.6 dB with the gate resistance and the re-centred match, and the low cap corner takes the
coupler down by 1.25 dB, which the square law doubles. The steps at the four crossings were 2.97
to 5.38 mV on the tap and 0.86 to 7.39 mV on RFOUT, with RFOUT at most 0.143 V peak
(ff_cold_passives_high). The tester's tone is now 0.35 V peak EMF instead of 0.3 V, which lifts
every step by 1.34 dB of amplitude, 2.7 dB of step. RFOUT then stays near 0.17 V at most, under
the 0.2 V where the selects start to conduct, and both square-law rows still read 6.04 to 6.07 dB
at the four corners (detector bench). The test procedure's window on the tap step moves with the
square of the tone, from 2.0 to 10 mV to 2.7 to 13.6 mV. At the old top, 7 of the 30 mismatch
samples scaled to ss_cold with the tone 1 dB high would have failed a part with a good gain.

## Wake-up through RB and Rfilt

The first modes runs on the schematic read a wake-up of 2.63 us at tt, 2.98 us at ss_hot, 2.92 us
at ss_cold and 2.24 us at ff_cold, against 3 us. RFG recharges the board's 10 pF DC block through
RB (39.6 kohm) from VBN, and that charging current also flows through Rfilt (9.9 kohm) and pulls
VBN down with it, so both settle with about (RB + Rfilt) x 10 pF, or 0.50 us. A scratch run that
saved the bias nets showed VG2 settled within 0.3 us, while VBN and RFG were still 1 mV and 5 mV
low at 3 us. RB is now 36 um long (34 kohm, still over the 32 kohm that its
noise allows) and Rfilt 3 um (3.7 kohm, which puts the VBN filter's pole near 25 MHz). The
wake-up fell to 2.26 us at ss_hot and 2.22 us at ss_cold, and NF at ss_hot stayed at 1.72 dB
(modes and noise benches, schematic). core_nf rose by 0.006 dB (1.502 dB at tt, extracted).

Note that the modes bench compares the tone's output amplitude with the source EMF, which is
6 dB under S21 (11.3 dB at tt where S21 is 17.3 dB).

## wrdata digits on a long transient

wrdata writes eight significant digits by default. Over the 3.1 us wake-up run, with a 25.6 ps
grid, that makes the written time steps differ by more than the 1e-4 that the phasor code
allows, and the post script refused the file as not uniform. The modes bench sets `numdgt=12`.

## Modes bench on the extracted leaves

With every leaf extracted, a time step of the modes deck took about 2.3 ms against 0.25 ms on
the schematic, so the wake-up run with a 10 ps ceiling took about 12 minutes at tt. The settled
and wake-up runs now take the 25.6 ps output step as their ceiling. At ss_hot on the schematic
that moved the wake-up by 2 ns (2.262 against 2.264 us) and the settled gain by 0.07 dB, which
the wake-up criterion takes relative to a run with the same ceiling.

## Power-down current of either sign

The first extracted modes run read -0.45 nA in power-down at tt, while the operating point gave
+1.6 nA. With the tone on, the junctions on RFIN and DRN settle for a while, and the nanoamps of
charge that moves then are as large as the leakage. The row takes the size of the mean current.

## Low-gain IM3 slope

The iip3_lg bench must read IM3 at two levels 6 dB apart and find it rising 3 dB a dB within 0.3.
The low gain never gave that at a level that the transient resolves:

1. At -30 and -36 dBm a tone, IM3 rose 3.44 dB a dB on the lower side (scratch run at tt,
   schematic). A sweep from -30 to -42 dBm read 3.34, 3.40, 3.56 and 3.76 between neighbouring
   levels 3 dB apart.
2. At -39 and -45 dBm, IM3 sits about 90 dB under the tones at the lower level. There it moved by
   several dB when vntol went from 1e-10 to 1e-11, and by up to 1.1 dB when the step went from
   1.25 to 0.625 ps at reltol 1e-8. The slope read 3.01 to 3.30 with those settings, and 3.74
   after Rt and the shunt resistor were split into their drawn bars (0.14% and 0.05% in value)
   and the switch got its drawn junctions.
   reltol 1e-9 does not start. At vntol 1e-11 the first time point also fails at the TEST_EN pin
   unless the circuit is reset first. This lower level is beyond what the transient resolves.
3. The low-gain resistor at four bars instead of six (S21 0.9 dB higher) gave 3.50 and 3.57 on
   the two sides at -39 and -45 dBm, so the steep slope does not belong to one shunt value.

The bench now uses -33 and -39 dBm, where reltol 1e-6, vntol 1e-9 and a 5 ps step read IM3
within 0.2 dB of reltol 1e-8, vntol 1e-11 and 1.25 ps. It reads a slope of 3.39 and 3.40 on the
two sides at tt with every leaf extracted, and an intercept of -2.70 dBm on the worse side
(iip3_lg bench). The intercept row (at least -5 dBm) is met, and the slope row stands in
signoff/pending as out of reach.

## Extracted tank below the band

After the redraw with Rt and the low-gain shunt in the core, the extracted high-gain S21 peaks at
17.59 dB at 2.35 GHz, against 2.47 GHz on the schematic. A scratch run with the core on its
schematic and the other leaves extracted put the peak at 2.46 GHz, so the shift comes from the
core's extraction. Removing the shunt's wiring capacitance moved it only to 2.38 GHz. The rest
was already there before the redraw (2.41 GHz extracted, 2.49 GHz on the schematic). The tank's
loaded Q is about 1.3, so S21 at 2.44 GHz still reads 17.51 dB, and Ld was left at 6.5 nH.

## High-gain IIP3 with the low-gain shunt off

With the shunt in the core and LG low, the high-gain IIP3 fell from -10.82 to -11.76 dBm at tt
(iip3 bench, extracted), 0.24 dB over the stretch row's -12 dBm. On the schematic it fell from
-10.64 to -10.95 dBm, and a scratch copy without the shunt's MIM read -10.64 dBm again with
S21 back at 17.13 dB. The off shunt (the MIM in series with the switch's junctions and Rlg) adds
capacitance at DRN that moves the tank and raises S21 by 0.2 dB on the schematic and 0.4 dB
extracted, and the follower's output IP3 stays where it was, so the input figure falls by about
as much and a little more. The stretch row is still met, and no change was made.

## Model: one set of distortion terms for two gains

The model first carried the distortion of the core and the follower as one set of terms on the
core's transconductance, fitted from a one-tone run of the core driving the follower in high
gain. In low gain the follower swings a quarter as far, but the lumped terms stayed, so the
model's low-gain IIP3 read -5.32 dBm against the transistors' -2.70 dBm at tt (iip3_lg bench,
extracted), and `make records` refused the low-gain records. A fit on low-gain data alone read
+7.9 dBm, because the low gain compresses only 0.05 dB over the fitted levels. The core's terms
now come from a one-tone run of the core alone with DRN held at its operating point, and the
follower has its own terms from a run of sf_buffer alone driven through the tank's impedance.
Over the wider range that the low gain needs (to 0.3 V EMF), M1's current flattens and falls
again, and a fifth-order fit halved k3, so the core got a seventh-order term. The check now
reads -10.95 against -11.76 dBm in high gain and -2.35 against -2.70 dBm in low gain (make
records, tt).

## Low gain raises the input P1dB

The plan expected the input P1dB to be the same in both gains, set by M1's 3 mA near -21 dBm.
With a -20 dBm tone at tt, the modes bench reads the high gain 1.5 dB under its settled gain and
the low gain only 0.2 dB under (extracted). A scratch one-tone sweep of the transistors at tt put
the 1 dB points at -21.5 dBm in high gain and -12.0 dBm in low gain, so in high gain the follower
compresses first. The model gives -20.5 and -9.8 dBm. It is about 2 dB optimistic in low gain,
where the follower compresses more than at the same DRN swing in high gain (0.93 against
0.36 dB at 0.24 V). That extra compression was not traced. The datasheet gives the model's
figures and this offset.

## signoff and figures far under their unit

signoff refused the first power-down current (a few nA printed in uA) and lna_bias's VG2 with EN
low (microvolts printed in mV) as "not printed in" their units, and a row with `out_of_reach`
took its entries as paths of records, not as words. Both benches list those figures under
`as_printed`, because they are leakage figures that sit far under their limits, and the three
attempts at the low-gain IM3 slope are files in doc/attempts/.

## Strong tone at 1.89 V

The stress benches (extracted leaves, 1.89 V at every corner) miss three limits on the circuit as
it stands. In high gain M2's VDS reaches 2.20 V at tt and 2.12 to 2.39 V over the corners, because
M1 is voltage-biased and DRN swings from about 0.5 to 3.2 V until M2 leaves saturation at the
trough. The node between the low-gain MIM and its off switch follows DRN through the MIM, and
with its DC return at VSS it is driven 0.82 to 0.97 V below VSS, so the switch's drain junction
conducts (VBS up to 0.97 V against +0.3 V). The LG pin, held low through the board's 1 kohm,
moves by up to 0.35 V either way through the switch's overlap capacitance. In low gain the switch
is on with its gate at VDD, and its drain dips up to 0.14 V below VSS while the LG pin rises up
to 53 mV over VDD, so its VGS reads 1.96 to 1.99 V against 1.95 V. DRN's crest is to be bounded
by a clamp to VDD and the switch's node returned to a bias near VG2. The probe's gain is back
within 0.5 dB in the first 10 ns window after the burst at every corner, and RFG, VG2 and B2
move by under 0.2 mV.

The 20 ps step ceiling reads the swing a little low. At tt a 10 ps ceiling raised M2's largest
VDS from 2.1985 to 2.2099 V and the probe's gain by 0.029 dB, and a 5 ps run of the first 200 ns
read 2.2138 V. A trtol of 1 won back 9 mV of it but took the run to 2 min 58 s, so the benches
keep ngspice's own tolerances.

## Supply decap rings with the VDD bond wire

The package bench puts the IP in a QFN with an exposed pad: 1 nH and 0.1 ohm in series with VDD
and with RFIN, 0.2 nH of downbonds from the die's VSS to the board ground, and the board's
100 nF at the VDD pin. Port 2 returns to the die's VSS, because RFOUT stands for a mixer input on
the same die, while port 1 is referred to the board ground. The landed supply decap, one 50 um
MIM of about 5 pF, resonates with the 1.2 nH loop of the VDD bond wire and the downbonds near
2 GHz, so the die's supply is a high impedance there. Every AC current that the tank and the
follower draw from VDD has to return through that loop, and the downbonds' part of its voltage
lies in series with M1's source and with RFIN's capacitance to VSS, against the board ground of
port 1. Near the resonance this feedback gives the input a negative resistance. The landed
circuit read (package bench, extracted, gate coil 7.4 nH):

| Corner | mu | at (GHz) | S21 at 2.44 GHz (dB) | S11 in the band (dB) |
|---|---|---|---|---|
| tt | -0.30 | 1.91 | 12.44 | -8.8 |
| ss_hot | -0.40 | 1.85 | 13.93 | -9.5 |
| ss_cold | -0.40 | 1.84 | 14.29 | -9.4 |
| ff_cold | -0.21 | 1.94 | 11.23 | -8.2 |

We found the loop with scratch copies of the tt run, each with one change and the 5 pF MIM in
place:

| Change | mu | at (GHz) |
|---|---|---|
| none | -0.30 | 1.91 |
| downbonds at 0.2 pH | 1.03 | 2.60 |
| Ls returned to the board ground | 0.57 | 1.75 |
| follower's drain on an ideal supply | -1.19 | 2.03 |
| Ld and Rt on an ideal supply | -0.95 | 1.91 |
| an ideal 1 nF added on the die | 1.20 | 0.10 |

So the path back to the input is VSS. The currents of the tank and of the follower partly cancel
in the loop, which is why taking either block off the shared supply made it worse. A filter on one
block's supply would do the same, so we sized the die's supply impedance itself. More scratch
copies with an ideal capacitor behind a resistor beside the MIM showed that 20 pF falls short
at ff_cold (mu 0.91 with 8 ohm, the most we tried), that 50 pF needs 3 ohm or more there, and that
100 pF holds from 1 to 8 ohm. With kit devices, an nfet array of 6500 um2 behind res_high_po
bars of 132 ohm each (5.73 um by 1.05 um), the least mu from 0.25 to 10 GHz at ff_cold was 1.11,
1.18, 1.20, 1.20, 1.14 and 1.06 with 12, 16, 20, 24, 36 and 48 bars. The best damping is near
sqrt(L / C) of the loop. A 90 um MIM in place of the 50 um one lowered each figure by up to 0.14,
because it is the undamped part.

The fix is the supply decap now in lna_bias: the 50 um MIM, which keeps VDD low at 2.44 GHz, and
an nfet array of 56 fingers, 27 um by 4 um (6048 um2, about 48 pF with VDD on the gate), behind
twenty of those bars in parallel (about 6.6 ohm). The resonance moves to about 0.63 GHz, where the
bars damp it and the gain is low. The gate sees at most 1.89 V, within the 1.95 V of the thin
oxide. The decap block is 124.5 um by 63.5 um (0.0079 mm2) below the row of MIMs, and the leaf
grew from 123.2 um by 50.3 um to 124.5 um by 116.1 um. The gate coil on the board was retuned from
7.4 to 7.0 nH, because the downbonds add to the source inductance as well, which moved S11 at tt
from -11.9 to -13.3 dB. The package bench now reads, schematic / extracted:

| Corner | mu | least mu from 0.25 to 10 GHz | least S21 in the band (dB) | S11 in the band (dB) |
|---|---|---|---|---|
| tt | 1.19 / 1.20 | 1.45 / 1.48 | 16.93 / 16.74 | -11.7 / -13.3 |
| ss_hot | 1.27 / 1.29 | 1.58 / 1.54 | 17.13 / 16.93 | -11.3 / -12.4 |
| ss_cold | 1.22 / 1.24 | 1.39 / 1.44 | 17.74 / 17.50 | -12.6 / -13.0 |
| ff_cold | 1.11 / 1.11 | 1.19 / 1.19 | 17.60 / 17.50 | -12.2 / -15.7 |

Every mu_min sits at 0.1 GHz, where the die alone has the same figure (1/|S22|). The die-alone
sp bench reads as before (extracted: mu 1.20, 1.29, 1.24 and 1.12, S21 17.51 to 18.44 dB), as do
NF (1.57 dB) and power (12.53 mW) at tt. The modes bench at ff_cold and 1.89 V reads 1.15 nA in
power-down, 1.72 us to wake and 0.82 ns of LG settling (extracted).

The models leave three things out, and each was checked by hand. The channel's own series
resistance, about Ron / 12 per finger, comes to 0.5 ohm at ff_cold, 0.8 ohm at tt and 1.1 ohm at
ss_hot for the array (from the kit's Ron of a 20 by 4 um nfet at VDS = 10 mV), and the gate
poly, contacted at both ends, adds about 0.5 ohm. Both add to the bars, and a scratch copy with
1 ohm more in series moved the least mu at ff_cold by 0.01. The kit's nfet_01v8 models have gate
tunnelling off (igcmod and igbmod are 0), so the modes bench cannot see the array's gate leakage.
The 1 uA power-down row would take 16.5 mA/cm2 through the array's 6048 um2 of oxide.

## Device count of the MOS array

The first drawing of the array had three pairs of rows of 28 fingers, 10 um by 4 um (168
fingers, 6720 um2). It met every package row (mu 1.20, 1.29, 1.24 and 1.11, extracted, gate coil
7.4 nH), but Magic's netlist holds one device a finger, and the power bench's deck took 7.8 s
instead of 5.0 s at tt (the same deck run by hand with each leaf). Two rows of 27 um fingers
with a tap strip between them keep every finger's middle within Magic's 15 um of a tap contact
with 56 devices. The modes deck at ff_cold and 1.89 V now takes 321 s against 282 s with the
landed leaf (both run by hand at once).

## Strong tone on DRN

A -10 dBm tone (0.2 V EMF) at 1.89 V swung DRN from 0.52 to 3.24 V at ss_cold, and M2's VDS
reached 2.52 V against the 1.95 V to which the kit's 1.8 V models hold (scratch strong-tone run, a
copy of the func deck with a 100 ns burst, schematic). M1 is voltage-biased, so its mean current
grows with the tone. Near the crest M1 is almost off, the coil's current flows into Rt and DRN
rises to about VDD plus Rt times that mean current. At the trough M1 and M2 go into triode near
0.5 V. The node between the low-gain MIM and its switch (LGC) had its DC return to VSS and
followed the whole swing, so the off switch's drain went to -0.97 V and its junction conducted.
In low gain the switch's drain swings 0.10 to 0.14 V below VSS, and with its gate at the full
1.89 V of LG it saw a VGS of 1.96 to 1.99 V (extracted leaves).

The attempts, at ss_cold and 1.89 V on the schematic:

| Attempt | DRN (V) | M2 VDS (V) |
|---|---|---|
| the circuit as it was, VG2 at 0.75 VDD | 0.52 to 3.24 | 2.52 |
| VG2 at 0.83 and 0.88 VDD (top leg of the divider 4 and 2 um) | 0.48 to 3.30 | 2.43, 2.36 |
| nfet diode from DRN to VDD, body on VSS, 50 to 200 um | up to 2.97 | 2.38 to 2.27 |
| the same in lvt | up to 2.85 | 2.30 to 2.16 |
| ideal clamp at VDD + 0.6 V, VG2 at 0.75 and 0.88 VDD | 0.54 to 2.50 | 1.91, 1.70 |
| nfet from VDD to DRN with its gate on VDD (trough only), 100 um | 0.81 to 3.08 | 2.37 |
| clamp gate coupled to DRN and pumped above VDD by a diode, lvt, VG2 at 0.88 VDD | 0.49 to 2.82 | 1.95 |
| lvt clamps with a coupled body biased from VG2, VG2 at 0.88 VDD (kept) | 0.85 to 2.69 | 1.81 |

A higher cascode gate lifts MID at the crest but also lets M1 swing further. A clamp with its body
on VSS has 1.89 V of back bias at the crest, and its threshold near 0.9 V leaves it weak even at
200 um. The ideal clamp needed 15 mA peaks and still left M2 at 1.91 V with VG2 where it was.
The pumped gate charges only over the first tens of ns of a burst.

The kept design has two lvt clamps in their own p-well over deep n-well: a crest clamp (gate and
drain on DRN, source on VDD, 200 um) and a trough clamp (gate and drain on VDD, source on DRN,
50 um). Their body rests at 14/15 of VG2 through a resistor string and follows DRN through the
junctions and the crest clamp's gate, so at the crest it stands up to 0.12 V above VDD and the
threshold falls. The trough clamp is there for the low-gain switch. Through the 4 pF MIM the off
switch sees its DC level plus DRN's swing, which must stay between -0.3 V (the drain junction)
and 1.95 V (its VDS). That window of 2.25 V was less than DRN's 2.2 to 2.3 V peak to peak with
the crest clamp alone at ss_cold. The same string sets LGC at 8/15 of VG2 (0.88 V at 1.89 V), and
the switch's gate takes 0.9 of LG from a 22 kohm over 197 kohm divider.

The core needs VG2 at about 0.87 VDD. With the old divider (0.75 VDD) the extracted core still
reached 2.00 V of M2 VDS at ss_cold and 1.85 V at tt, so lna_bias's top leg (xrg2top) went from
7.8 um to 2.0 um over the 28 um bottom leg. That gives VG2 of 1.57 V at tt and 1.8 V, and 1.65 V
at 1.89 V. The string loads VG2 with 330 kohm, and with 150 kohm while LG grounds LGC, which moves
VG2 by 18 mV between the gains (1.652 and 1.634 V at tt, 1.89 V). The runs below took lna_bias as
a schematic with that top leg and the other four leaves extracted.

Largest voltages over a 100 ns burst at 1.89 V (scratch strong-tone runs, every MOS on an RF node
and both clamps):

| Corner, gain | DRN (V) | M2 VDS (V) | Switch drain (V) | Largest VDS | Largest VGS and VGD | VBS (V) |
|---|---|---|---|---|---|---|
| tt, high | 0.94 to 2.61 | 1.61 | -0.01 to 1.62 | 1.62 (switch) | 1.89 (coupler shunt) | -1.51 to 0.22 |
| ss_hot, high | 0.90 to 2.65 | 1.66 | -0.06 to 1.65 | 1.66 (M2) | 1.89 (coupler shunt) | -1.51 to 0.22 |
| ss_cold, high | 0.87 to 2.69 | 1.76 | -0.09 to 1.68 | 1.76 (M2) | 1.89 (coupler shunt) | -1.51 to 0.22 |
| ff_cold, high | 0.98 to 2.59 | 1.56 | 0.02 to 1.60 | 1.60 (switch) | 1.89 (coupler shunt) | -1.54 to 0.23 |
| tt, low | 1.44 to 2.08 | 1.22 | -0.13 to 0.10 | 1.22 (M2) | 1.89 (coupler shunt), switch 1.77 | -1.11 to 0.18 |
| ss_hot, low | 1.41 to 2.10 | 1.24 | -0.16 to 0.12 | 1.24 (M2) | 1.89 (coupler shunt), switch 1.78 | -1.09 to 0.17 |
| ss_cold, low | 1.42 to 2.08 | 1.30 | -0.13 to 0.10 | 1.30 (M2) | 1.89 (coupler shunt), switch 1.77 | -1.05 to 0.18 |
| ff_cold, low | 1.44 to 2.08 | 1.21 | -0.11 to 0.08 | 1.21 (M2) | 1.89 (coupler shunt), switch 1.75 | -1.16 to 0.20 |

The coupler's shunt switch holds VGS at VDD with its gate on TEST_ENB, whatever the tone. The
clamps' body stays between -0.47 and +0.12 V of their sources.

VG2 alone gave 0.6 dB more S21 and 0.1 dB less NF, because M1's VDS rose from 0.55 to about
0.75 V and its current from 3.0 to 3.4 mA, and it cost IIP3 about as much as it gave in gain. Rt
went from 3.99 to 3.4 um (149 to 133 ohm a pair) to give back most of the gain and the intercept.
The clamps moved the extracted tank peak from 2.35 to 2.21 GHz, and Ld went from 6.5 to 5.6 nH,
which puts it at 2.29 GHz. The cost at tt, extracted leaves:

| Figure | Before | After | Bench |
|---|---|---|---|
| S21 (dB) | 17.51 | 17.16 | sp |
| S11, worst in band (dB) | -14.9 | -17.7 | sp |
| NF (dB) | 1.57 | 1.51 | noise |
| IIP3 (dBm) | -11.76 | -11.64 | iip3 |
| S21 in low gain (dB) | 5.51 | 5.93 | sp_lg |
| NF in low gain (dB) | 3.28 | 3.07 | noise_lg |
| IIP3 in low gain (dBm) | -2.70 | -2.78 | iip3_lg |
| Supply power (mW) | 12.53 | 13.31 | power |
| Wake-up (us) | 2.02 | 1.97 | modes |
| Gain settling after an LG edge (ns) | 0.82 | 4.10 | modes |

Before is the tree at eac20e1 with every leaf extracted. The LG settling grows because the
switch's gate is now fed through the divider. At the other corners S21 reads 17.38, 18.03 and
18.10 dB and NF 1.94, 1.19 and 0.98 dB (ss_hot, ss_cold, ff_cold), against 17.86, 18.44, 18.19 dB
and 1.98, 1.23, 1.04 dB before. core_nf on the core alone, with lna_bias as it is, reads 1.54 dB
at tt (1.50 dB before).

## CI time with the strong-tone benches

With the two stress benches, the MOS decap array and the clamps, the spec check of easel_front
took 1030 s and its faults 382 s on 8 cores (signoff run at 255f229), which would have taken CI
past 20 minutes. The decap's device count was not the cause: the array drawn as 28 fingers 8 um
long instead of 56 fingers 4 um long ran the stress bench at tt in 220 s against 224 s (scratch
runs side by side, extracted). KLU as the linear solver took the same run to 165 s with every
figure within 1 mV, so the transient benches (func, iip3, iip3_lg, testmode, detector, modes,
stress, stress_lg) and the model bench's one-tone and detector block runs now set `.options
klu`. The noise and S-parameter benches keep the default solver, because KLU breaks `.noise`. The
model bench also runs its core one-tone and detector block runs side by side, which took it from
178 s to 109 s at tt. That matters most in the fault check, where signoff gives each fault two
cores and the follower_drain_on_tank fault runs the model bench at four corners.

The low-gain IM3 slope moved with these changes. It read 0.40 from 3 before the clamps, 0.32
after them (signoff run at 255f229), and 0.29 with KLU (iip3_lg at tt, extracted, scratch
run at 7aafa14's sources), which meets the 0.3 of its row. The solver alone moved it by 0.03, so the row is
met with about that much margin and no more.

With KLU, the schematic run of the modes bench at ss_cold stopped at the start of its wake-up
transient, with a time step too small in the tub diode xdpw (build/plots/schematic, make
datasheet at 643c797). The extracted runs converge at every corner (make plots and the CI run), so
the benches keep KLU, and the datasheet shows the schematic
cells as failed and says why. A start from an operating point that the default solver takes
first is one way to make the schematic run converge, and it has not been tried.
