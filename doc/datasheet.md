# easel-front datasheet

easel-front is a 2.44 GHz low-noise amplifier for the receiver of a SKY130 (sky130A) radio in the
2.4 GHz ISM band. An inductively degenerated nfet_01v8 cascode sets the gain and the noise figure,
and a source follower drives the 50 ohm port that stands for the mixer input. The common-gate
device M2 sits in its own p-well over deep n-well, and its body (pin B2) returns to VSS only
through a res_high_po of about 4 kohm, so the body floats at RF. Every on-chip block is drawn,
and every figure below marked extracted comes from the five leaves' extracted netlists, with the
gate resistance of M1, M2 and the follower in them.

A production test mode lets a tester check the gain with one CW tone and a DC meter. The tone
reaches the amplifier input through a 40 fF MIM coupler, and a squaring envelope detector reads
first a tap of the tone and then RFOUT. Because both readings go through the same square law, it
cancels in their ratio.

| Pin | Direction | Function | Normal mode | Test mode |
|---|---|---|---|---|
| VDD | supply | supply of every block | 1.71 to 1.89 V | 1.71 to 1.89 V |
| VSS | ground | ground and substrate | 0 V | 0 V |
| RFIN | input | gate of M1, fed through the board's DC block and gate coil | RF input, biased inside to 0.74 to 0.84 V DC | RF input, and the tone arrives here through the coupler |
| RFOUT | output | follower output through an internal 20 pF capacitor | RF output into 50 ohm, 0 V DC | RF output, read by the detector while SEL_OUT is high |
| IREF | input | bias reference into the mirror diode | 100 uA from a source on VDD | 100 uA |
| TEST_TONE | input | tester tone, to the coupler and to the tone tap | 50 ohm to VSS | 2.44 GHz CW from 50 ohm, 0 V DC |
| TEST_EN | input | connects the tone and powers the detector | low (VSS) | high (VDD) |
| TEST_ENB | input | complement of TEST_EN, shunts the coupler's far end to VSS | high (VDD) | low (VSS) |
| SEL_IN | input | puts the tone tap on the detector | low | high for the first reading |
| SEL_OUT | input | puts RFOUT on the detector | low | high for the second reading |
| VDETP | output | detector output, signal pair | detector off | DC, read against VDETN |
| VDETN | output | detector output, replica | detector off | DC reference of the reading |
| B2 | analog | body of M2, held at 0 V DC through Rb | leave open | leave open |
| EN | input | enable, low for power-down | high (VDD) | high (VDD) |
| LG | input | low gain, shunts the load tank | low for high gain, high for low gain | low (VSS) |

The RFIN levels are V(RFG) from the power bench at the four corners (0.77 V at tt), extracted
run. B2 is brought out only to tie the body to VSS for the grounded-body comparison (twin bench).

## Operating conditions

| Parameter | Value |
|---|---|
| Supply VDD | 1.71 to 1.89 V, 1.8 V typical |
| Temperature | -40 to 85 C |
| Reference current | 100 uA into IREF |
| RF source and load | 50 ohm at the board input and at RFOUT |
| DC block | 10 pF in series at the board input |
| Gate coil | 8.4 nH with a Q of 30 at 2.44 GHz, off chip, between the DC block and RFIN |
| Control pins | VSS or VDD, driven through 1 kohm |

The benches give the reference 1 Mohm of output resistance and 20 pF of cable capacitance, so
the mirror is tested against a real source rather than an ideal one. RFOUT needs no DC block of
its own. The corners are tt (1.8 V, 27 C), ss_hot (1.71 V, 85 C), ss_cold (1.71 V, -40 C) and
ff_cold (1.89 V, -40 C). The slow corners take resistors and capacitors high and the fast corner
takes them low, as in signoff/easel_front.limits.toml.

## Modes

| Mode | EN | LG | TEST_EN | What runs |
|---|---|---|---|---|
| High gain (normal) | high | low | low | everything but the detector |
| Low gain | high | high | low | as high gain, with the tank shunted |
| Power-down | low | either | low | nothing, and no current from VDD |
| Test | high | low | high | high gain, with the coupler driven and the detector on |

Power-down is made in lna_bias. A pfet at the top of the VG2 divider opens, so VG2 falls to VSS
through the bottom leg, and an nfet pulls VBN to VSS, which turns off M1 (through RB), the
follower's sink and the detector leg. The inverter that makes ENB from EN draws no static
current. The radio must switch the 100 uA reference off together with EN. A reference left on
in power-down still flows through the mirror diode to VSS, so it costs its full 100 uA, a
hundred times the power-down limit, although the pull-down keeps VBN under 57 mV and the rest of
the IP off (lna_bias's own row vbn_off). With the reference off, the IP draws 0.4 to 3.1 nA at the
four corners (modes bench, extracted) and 178 nA at most, fast and hot at 1.89 V, on the
circuit before the package decap and the clamps (doc/crossings.md).

On waking, VG2 recovers within about 0.3 us (scratch run of the modes deck at tt, schematic), but
RFG has to recharge the board's 10 pF DC block through RB and Rfilt (about 38 kohm in all), and
its charging current holds VBN low meanwhile. The gain is within 0.5 dB of its settled value after
1.7 to 2.3 us (modes bench, extracted, table below). The LG pin switches a MIM, a 22 ohm resistor
and an nfet from DRN to VSS. The shunt adds 22.8 mS at DRN at tt (model bench fit, extracted),
which takes the tank from about 115 ohm to about 32 ohm, so S21 drops by 11.2 dB (sp and sp_lg
benches, extracted), while M1, M2, the input match and the bias stay as they are. The gain settles
within 4.9 ns of either LG edge (modes bench, extracted). The node between the MIM and the switch
keeps a DC path to 8/15 of VG2 through a resistor string, so that charge pumped onto it by a
tone drains away (row lg_settle, with a -20 dBm tone) and the off switch stays inside its range
under a strong tone. In power-down VG2 falls to VSS, and the node with it. The switch's gate
takes 0.9 of LG through a 22 over 197 kohm divider, which draws about 9 uA from the radio's LG
driver while LG is high.

The low gain raises the input compression point by about 10 dB. In high gain the follower
compresses before M1's current is fully swung, and the low gain swings the follower a quarter as
far. The model puts the low-gain 1 dB point at -10.7 dBm at tt, while the high gain compresses by
less than 1 dB up to -20.5 dBm, where the model's fit ends (doc/records.md, `make records`). A
scratch one-tone sweep of the transistors at tt put the two points at -21.5 and -12.0 dBm on the
circuit before the clamps and the higher VG2, so the model's low-gain figure was then about 2 dB
optimistic. The low gain's IIP3 is about 9 dB higher than the high gain's (-2.8 against
-11.6 dBm at tt, extracted, iip3_lg and iip3 benches in `make records`).

| Corner | Input P1dB, high gain (dBm) | Input P1dB, low gain (dBm) |
|---|---|---|
| tt | above -20.5, beyond the model's fit | -10.7 |
| ss_hot | -21.4 | -11.6 |
| ss_cold | -22.4 | -12.7 |
| ff_cold | above -20.5, beyond the model's fit | -11.8 |

These are the model's figures (doc/records.md), with the cards fitted at each corner from the
extracted leaves.

## In a package

The package bench puts the IP in a QFN with an exposed pad, as a radio chip would bond it.

| Part | Model |
|---|---|
| VDD bond wire | 1 nH and 0.1 ohm, with the board's 100 nF at the VDD pin |
| RFIN bond wire | 1 nH and 0.1 ohm, behind the board's 10 pF DC block and a 7.0 nH gate coil |
| VSS | 0.2 nH of downbonds from the die's VSS to the board ground |
| RFOUT | stays on the die, as the input of a mixer on the same chip would, so port 2 returns to the die's VSS |

The gate coil is retuned from 8.4 to 7.0 nH, because the RFIN bond wire and the downbonds add to
the input's inductance. The supply decap is designed with the bond wire. A 50 um MIM of about
5 pF alone would resonate with the 1.2 nH loop of the VDD wire and the downbonds near 2 GHz,
where the tank's and the follower's supply currents return through the downbonds in series with
M1's source, and mu fell to -0.30 at tt (doc/design_notes.md, "Supply decap rings with the VDD
bond wire"). lna_bias therefore holds an nfet capacitor array of about 48 pF behind twenty
5.73 um bars (about 6.6 ohm) beside the MIM, which moves the resonance to about 0.63 GHz and
damps it, while the MIM holds VDD in the band. In the package, mu stays above 1 from 0.1 to
10 GHz and the band's S21 and S11 hold at every corner (rows package_mu, package_s21 and
package_s11 in the table below).

## Strong signals

A Bluetooth LE receiver must bear a -10 dBm input, and an AGC needs time to switch to low gain,
so both gains are run with a 100 ns burst at -10 dBm between two stretches of a -40 dBm probe, at
1.89 V (stress and stress_lg benches). Every MOS on an RF node (M1, M2, the follower and its sink,
the low-gain switch, the selects, the coupler's switches and the two clamps) must stay within the
range of the kit's 1.8 V nfet models: VDS, VGS and VGD within 1.95 V and VBS from -1.95 to
+0.3 V, the lower channel terminal taken as the source at each instant. M1 is voltage-biased, so
its current grows with the tone, and without help DRN would swing from 0.5 to 3.2 V. Two lvt
clamps in their own p-well over deep n-well hold DRN's crest near VDD + 0.8 V and its trough near
0.9 V, and VG2 sits at 0.87 VDD so that MID rides high at the crest. The probe's gain is back
within 0.5 dB in the first 10 ns window after the burst.

The largest safe input is the highest tone level at which every one of those devices stays in
range, with every level below it in range too. It is swept at ss_cold and 1.89 V, where the
swing is largest, in 2 dB steps from -18 to 0 dBm (doc/safe_input.md, `make safe-input`,
extracted leaves).

| Gain | Largest safe input | First level out of range | What breaks it |
|---|---|---|---|
| High gain | -8 dBm | -6 dBm | VBS reaches 0.314 V |
| Low gain | -8 dBm | -6 dBm | VBS reaches 0.314 V |

The runs are named in doc/safe_input.md. That record says that it must be made again, because a
commit landed while it ran, but that commit (643c797) changed no bench, circuit, post script,
configuration or layout.

## Results

Every row runs at the four corners, once with every block as a schematic and once with the five
extracted leaves, which are what signoff judges. The schematics carry no gate resistance and no
wiring inside the leaves. A row whose limit says "tt only" binds at the typical corner, but the
runs give it everywhere. The detector rows simulate test_switch and env_detector alone, drawn or
as schematics. The low-gain rows run with LG high, and the power-down, wake-up and LG settling
rows come from the modes bench, which switches EN and LG itself. Every other row runs with EN
high and LG low. The low-gain IM3 slope row, out of reach before, now meets its row at tt (doc/design_notes.md,
"CI time with the strong-tone benches").

<!-- results: generated by doc/results.py (make datasheet) from the runs named below. Do not edit by hand. -->

| Row | Limit | tt schematic | tt extracted | tt model | ss_hot schematic | ss_hot extracted | ss_hot model | ss_cold schematic | ss_cold extracted | ss_cold model | ff_cold schematic | ff_cold extracted | ff_cold model |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| S21 at 2.44 GHz (dB) | at least 10 | 17.08 | 17.18 | 17.14 | 17.26 | 17.40 | 17.32 | 17.93 | 18.05 | 17.99 | 17.99 | 18.13 | 18.16 |
| NF at 2.44 GHz (dB) | at most 4.5 | 1.31 | 1.51 | 1.42 | 1.68 | 1.94 | 1.84 | 1.02 | 1.19 | 1.14 | 0.85 | 0.98 | 0.94 |
| Worst S11, 2.40 to 2.48 GHz (dB) | at most -6 | -13.8 | -17.7 | -19.7 | -13.4 | -16.0 | -17.9 | -14.6 | -17.5 | -19.4 | -13.4 | -20.6 | -21.9 |
| Least mu, 0.1 to 10 GHz | at least 1 | 1.19 | 1.21 | 1.07 | 1.27 | 1.29 | 1.07 | 1.23 | 1.24 | 1.08 | 1.11 | 1.12 | 1.07 |
| Least mu in test mode, 0.1 to 10 GHz | at least 1 | 1.19 | 1.21 | - | 1.27 | 1.29 | - | 1.23 | 1.24 | - | 1.11 | 1.12 | - |
| Normal-mode supply power (mW) | at most 15, tt only | 13.31 | 13.31 | - | 12.15 | 11.92 | - | 11.39 | 11.13 | - | 15.79 | 16.17 | - |
| Tone gain in transient (dB) | at least 10 | 17.08 | 17.17 | - | 17.26 | 17.39 | - | 17.92 | 18.03 | - | 17.98 | 18.12 | - |
| Idle output peak-to-peak (uV) | at most 1000 | 1.7 | 1.7 | - | 1.6 | 1.5 | - | 1.7 | 1.6 | - | 1.7 | 1.8 | - |
| Test gain less S21, after calibration (dB) | -2 to 2 | -0.55 | -0.00 | 0.06 | 0.52 | 0.89 | 1.05 | 0.58 | 0.94 | 1.10 | -1.78 | -1.07 | -1.09 |
| Test gain less S21, 30 mismatch samples (dB) | -2 to 2 | not run | stale record | - |  |  |  |  |  |  |  |  |  |
| Detector square law, tone tap (dB) | 5.82 to 6.22 | 6.08 | 6.07 | - | 6.08 | 6.07 | - | 6.04 | 6.04 | - | 6.07 | 6.06 | - |
| Detector square law, RFOUT (dB) | 5.82 to 6.22 | 6.07 | 6.06 | - | 6.07 | 6.07 | - | 6.05 | 6.04 | - | 6.06 | 6.06 | - |
| S21 over the grounded-body twin (dB) | at least 1, stretch, tt only | -0.19 | -0.20 | - | -0.23 | -0.22 | - | -0.24 | -0.25 | - | -0.16 | -0.17 | - |
| IIP3 (dBm) | at least -12, stretch, tt only | -10.6 | -11.6 | -10.7 | -11.2 | -12.7 | -12.0 | -12.4 | -13.8 | -13.1 | -10.9 | -11.6 | -10.2 |
| S21 in low gain (dB) | 3 to 9 | 6.53 | 5.94 | - | 6.89 | 6.24 | - | 7.00 | 6.36 | - | 7.47 | 6.99 | - |
| NF in low gain (dB) | at most 4.5 | 2.74 | 3.07 | - | 3.33 | 3.73 | - | 2.18 | 2.48 | - | 1.72 | 1.93 | - |
| Worst S11 in low gain, 2.40 to 2.48 GHz (dB) | at most -6 | -12.9 | -17.3 | - | -12.9 | -16.5 | - | -13.7 | -18.1 | - | -11.7 | -16.0 | - |
| Least mu in low gain, 0.1 to 10 GHz | at least 1 | 1.19 | 1.20 | - | 1.27 | 1.29 | - | 1.23 | 1.24 | - | 1.11 | 1.12 | - |
| IIP3 in low gain (dBm) | at least -5, tt only | -2.5 | -2.8 | - | -3.1 | -3.2 | - | -4.4 | -4.6 | - | -4.1 | -4.4 | - |
| Low-gain IM3 slope, distance from 3 (dB/dB) | at most 0.3, tt only | 0.31 | 0.29 | - | 0.30 | 0.15 | - | 0.33 | 0.30 | - | 0.15 | 0.17 | - |
| Supply current in power-down (nA) | at most 1000 | 1.40 | 0.45 | - | 5.21 | 3.11 | - | failed | 1.11 | - | 0.41 | 0.59 | - |
| Wake-up from power-down (us) | at most 3 | 1.96 | 1.98 | - | 2.23 | 2.26 | - | failed | 2.21 | - | 1.66 | 1.66 | - |
| Gain settling after an LG edge (ns) | at most 20 | 3.3 | 4.1 | - | 4.1 | 4.9 | - | failed | 4.5 | - | 2.5 | 3.3 | - |
| Least mu in the package, 0.1 to 10 GHz | at least 1 | 1.19 | 1.20 | - | 1.27 | 1.29 | - | 1.22 | 1.24 | - | 1.11 | 1.11 | - |
| Least S21 in the package, 2.40 to 2.48 GHz (dB) | at least 10 | 16.73 | 16.47 | - | 16.83 | 16.56 | - | 17.49 | 17.19 | - | 17.65 | 17.48 | - |
| Worst S11 in the package, 2.40 to 2.48 GHz (dB) | at most -6 | -12.5 | -16.5 | - | -11.9 | -15.0 | - | -13.4 | -16.1 | - | -13.1 | -20.7 | - |
| Largest VDS under -10 dBm at 1.89 V (V) | at most 1.95 | 1.69 | 1.62 | - | 1.74 | 1.66 | - | 1.83 | 1.75 | - | 1.64 | 1.60 | - |
| Largest VGS size under -10 dBm at 1.89 V (V) | at most 1.95 | 1.89 | 1.89 | - | 1.89 | 1.89 | - | 1.89 | 1.89 | - | 1.89 | 1.89 | - |
| Largest VGD size under -10 dBm at 1.89 V (V) | at most 1.95 | 1.89 | 1.89 | - | 1.89 | 1.89 | - | 1.89 | 1.89 | - | 1.89 | 1.89 | - |
| Largest VBS under -10 dBm at 1.89 V (V) | -1.95 to 0.3 | 0.24 | 0.22 | - | 0.24 | 0.22 | - | 0.23 | 0.22 | - | 0.24 | 0.23 | - |
| Least VBS under -10 dBm at 1.89 V (V) | -1.95 to 0.3 | -1.53 | -1.51 | - | -1.52 | -1.51 | - | -1.53 | -1.51 | - | -1.56 | -1.54 | - |
| Probe gain recovery after -10 dBm at 1.89 V (ns) | at most 1000 | 10 | 10 | - | 10 | 10 | - | 10 | 10 | - | 10 | 10 | - |
| Largest VDS under -10 dBm in low gain at 1.89 V (V) | at most 1.95 | 1.22 | 1.23 | - | 1.23 | 1.24 | - | 1.29 | 1.30 | - | 1.21 | 1.21 | - |
| Largest VGS size under -10 dBm in low gain at 1.89 V (V) | at most 1.95 | 1.89 | 1.89 | - | 1.89 | 1.89 | - | 1.89 | 1.89 | - | 1.89 | 1.89 | - |
| Largest VGD size under -10 dBm in low gain at 1.89 V (V) | at most 1.95 | 1.89 | 1.89 | - | 1.89 | 1.89 | - | 1.89 | 1.89 | - | 1.89 | 1.89 | - |
| Largest VBS under -10 dBm in low gain at 1.89 V (V) | -1.95 to 0.3 | 0.18 | 0.18 | - | 0.18 | 0.17 | - | 0.19 | 0.18 | - | 0.20 | 0.20 | - |
| Least VBS under -10 dBm in low gain at 1.89 V (V) | -1.95 to 0.3 | -1.11 | -1.11 | - | -1.10 | -1.09 | - | -1.05 | -1.05 | - | -1.16 | -1.16 | - |

The schematic columns come from `signoff sim signoff/easel_front.toml sp sp_testmode noise power func testmode twin iip3 detector sp_lg noise_lg iip3_lg modes package stress stress_lg --corner tt,ss_hot,ss_cold,ff_cold --samples 0 -j 8 --schematic --out build/plots/schematic` (make datasheet). The modes run at ss_cold failed there (ngspice: doAnalyses: TRAN:  Timestep too small), so its rows read failed at ss_cold.

The extracted columns come from `signoff sim signoff/easel_front.toml sp sp_testmode noise power func testmode twin iip3 detector sp_lg noise_lg iip3_lg modes package stress stress_lg --corner tt,ss_hot,ss_cold,ff_cold --samples 0 -j 8 --out build/plots/extracted` (make plots), with lna_core extracted layout (build/extracted/lna_core.own.spice), sf_buffer extracted layout (build/extracted/sf_buffer.own.spice), test_switch extracted layout, env_detector extracted layout, lna_bias extracted layout.

The mismatch row reads stale record: the runs of `signoff sim signoff/easel_front.toml testmode --corner tt --samples 30 -j 4 --out build/mismatch/testmode` (make mismatch) do not belong to this circuit (build/mismatch/testmode/spec/testmode: sample folders [1, 2, 3, 4, 5, 6, 7, 8, 9, 10, 11], expected 1 to 30), so doc/mismatch.md still holds an earlier one.

The model columns come from `signoff sim signoff/easel_front.toml model --corner tt,ss_hot,ss_cold,ff_cold -j 2 --out build/records/model` and the model decks that `make records` runs with its cards in build/records/runs (model/records.py), each corner with the parameters fitted from that corner's block runs. Its test error uses the model's own one-point calibration at tt, and a dash is a figure that the model does not give.

<!-- end of results -->

The calibration was made on the extracted leaves, so the schematic's test error is offset by
about -0.5 dB (-0.56 dB at tt). Most of the offset is the plate capacitance that Magic adds to
each drawn MIM and the extracted detector's smaller step (doc/design_notes.md). The grounded-body stretch row is out of reach. The floated body costs a few tenths of a dB against
the grounded twin, and the three recorded attempts are in doc/design_notes.md. IIP3 meets its
stretch limit at tt but falls below it at ss_cold.

## Test mode

The tester asserts TEST_EN and releases TEST_ENB, which connects TEST_TONE to the coupler and
powers the detector. It then reads VDETP less VDETN four times: the tone tap (SEL_IN high) with
the tone off and on, then RFOUT (SEL_OUT high) with the tone on and off. The test gain is
10 log10 of the output step over the input step, plus k_db from the one-point calibration at tt
in tester/calibration.toml (`make cal`, extracted leaves). The testmode bench runs this sequence
with a 0.35 V peak tone from 50 ohm, 100 ns per reading, and sees steps of 4.7 to 7.7 mV on the
tap and 3.0 to 6.6 mV on RFOUT (extracted run). It releases SEL_IN before it asserts SEL_OUT,
because with both high the select switches join the tone tap to RFOUT. Most of the test error
over the corners comes from the coupler's capacitor corner. The tester's own sequence, timing
and limits are in tester/procedure.md.

## What is not modelled

- The kit's BSIM4 noise has no induced gate noise, so every NF figure leaves it out.
- The extraction is capacitance only, so the inductance of the MID strap and of the other
  straps is in no figure. The gate resistance of every finger of M1, M2 and the follower is
  added by `make extract` from the drawn contacts at the slow corners' sheet values, so it is
  overstated at tt and ff (M1 3.03 ohm against 2.42 ohm at typical values).
- The coils (Lg, Ls and Ld) are lumped models whose series loss is fixed for their Q at
  2.44 GHz. Away from the band, the loss does not follow frequency.
- The wiring between blocks is a set of estimated capacitors until the leaves are placed
  together.
- Magic counts the overlap of each MIM's met4 top plate on its met3 bottom plate again as wiring
  (about 84 aF/um2), although the capm screens it: 1.9 fF across the 40 fF coupler and about
  0.84 pF across the 20 pF Cout. We simulate Magic's netlist as it is.
- No pad or ESD device appears in any bench. Only the package bench has bond wires, and its
  QFN is a lumped model (below).
- The kit's nfet models have gate tunnelling switched off, so the power-down current leaves
  out the gate leakage of the supply decap's MOS array (about 6000 um2 of thin oxide).
- Power-down is not modelled. The model's EN pin draws nothing and changes nothing, so the
  power-down current and the wake-up come from the transistors only (modes bench).

## Behavioural model

model/easel_front.va is a Verilog-A model of the whole IP, compiled by OpenVAF (`make model`).
model/easel_front_model.spice puts its four modules together as a subcircuit named
`easel_front` with the same pins as the transistor top level, so any bench can take it in place
of spice/easel_front.spice. Its parameters are not typed in. The model bench (bench `model`,
model/bench.py) fits them at each corner from block runs on the transistors and writes them to
model_cards.spice in its run folder, for example
`signoff sim signoff/easel_front.toml model --corner tt`.

| Part | Model | Block run it comes from |
|---|---|---|
| input network | series r_in and c_in at RFIN, with the coupler's and the wiring's load beside it | Y matrix of lna_core between its coils, test_switch in normal mode |
| transconductance | gm with one lag onto DRN, with third-, fifth- and seventh-order terms and their AM-PM | the same Y matrix, and a one-tone sweep of the core alone with DRN held at its operating point |
| output and tank | the core's output admittance (Rt included, since it is drawn in the core) and a parallel G, C and L for Ld | the same Y matrix, and the admittance of the passives at DRN |
| low-gain shunt | a conductance and a capacitance at DRN, switched in when LG is above half VDD, with the conductance's thermal noise | the change in the core's Y matrix at DRN with LG high |
| follower | open-circuit gain behind its output impedance, its loaded input admittance, and its own third- and fifth-order terms | Y matrix of sf_buffer, and a one-tone sweep of sf_buffer alone driven into DRN through the tank's impedance |
| noise | one source on M1's controlling voltage, and the tank's and the coupler's thermal noise | .noise of the core between its coils |
| test mode | the coupler with its switch resistances, the tone tap and the select | Y matrices of test_switch in both modes, and the detector sweep |
| detector | squaring, the 10 ns output filter, and the step as a curve in the squared peak | the detector's step against tone level on both inputs |

The model must match the transistors' S21 at 2.44 GHz within 0.5 dB at every corner, in high
gain (row model_s21) and in low gain (row model_s21_lg). The model bench also prints the model's
S11 and NF beside the transistors'. It leaves out the follower's noise (the model's NF is about
0.06 dB low in high gain and about 1.2 dB low in low gain, where the follower's share is larger),
the follower's reverse transfer, and the detector's and switches' supply current. The core's
nonlinear terms are fitted up to 0.3 V peak EMF at the input (-6.5 dBm available) and the
follower's up to about 0.47 V at DRN, so the fit covers -20.5 dBm in high gain and -6.5 dBm in
low gain and is an extrapolation beyond. `make records` uses the model for the linearity records
of a gain only after its IIP3 in that gain agrees with the transistors' bench at tt within 1 dB
(high gain -10.95 against -11.76 dBm, low gain -2.35 against -2.70 dBm). Power-down is not
modelled, and B2, EN and TEST_ENB have no function in the model.

## Running it

The project needs `signoff`, ngspice, OpenVAF and the SKY130 PDK under `$PDK_ROOT`. The targets that run
post scripts need the venv's Python, for example `make plots PYTHON=build/venv/bin/python`.

| Target | What it does |
|---|---|
| `make test` | the layout, its extraction, pytest and `signoff run` on every configuration, as CI runs them |
| `make sim B=sp C=tt` | one bench at one corner |
| `make cal` | renews the test-gain calibration in tester/calibration.toml from the testmode bench at tt |
| `make extract` | draws the leaves and writes the core's and the follower's own netlists to build/extracted/ |
| `make mismatch` | the testmode bench at tt over 30 fixed seeds, into build/mismatch and doc/mismatch.md |
| `make model` | compiles model/easel_front.va into build/model/easel_front.osdi |
| `make records` | the model bench at the four corners, then the model's linearity and test-error sweeps in doc/records.md |
| `make plots` | the extracted run into build/plots/extracted, then the plots below |
| `make datasheet` | the schematic run into build/plots/schematic, then the results table above |

`make datasheet` reads the extracted run that `make plots` leaves, the samples that
`make mismatch` leaves and the model runs that `make records` leaves, and it fails when any of
them is missing. When the runs of `make mismatch` no longer match the extracted run at tt,
which shows that the circuit or the calibration has changed since, the mismatch row reads stale
record and the text under the table says why.

## Plots

The plots are generated files, written by `make plots` (doc/plots.py). Every one of them comes
from the extracted run named under Results, with every leaf extracted. The limits are dotted and
the 2.40 to 2.48 GHz band is shaded.

![The drawn leaves](layout.png)

The five drawn leaves side by side, from the left lna_core (46.9 um by 86.7 um), sf_buffer
(143.4 um by 100.3 um), test_switch (46.8 um by 33.3 um), env_detector (97.6 um by 43.5 um) and
lna_bias (123.2 um by 50.3 um),
rendered from build/gds/ by `make layout-png` (layout/plot.py). layout/README.md describes them.

![S21 and S11](sparameters.png)

S21 and S11 from 0.5 to 5 GHz at the four corners (sp bench, extracted run). Generated by
`make plots`.

![NF](noise_figure.png)

NF from 2.0 to 2.9 GHz at the four corners, extracted run. The noise bench itself computes one
point at 2.44 GHz, so `make plots` runs its deck again with the noise analysis swept over 91
points and checks that the sweep gives the bench's figure at 2.44 GHz. Generated by
`make plots`.

![mu](stability.png)

mu from 0.1 to 10 GHz at the four corners, in normal mode (sp bench) and in test mode
(sp_testmode bench), extracted run. The least mu is at 0.1 GHz, where the amplifier is
unilateral and mu is 1/|S22|. Generated by `make plots`.

![Test error](test_error.png)

Test gain less S21 after the calibration, at the four corners (testmode bench, extracted run)
and over the 30 mismatch samples at tt that `make mismatch` leaves (extracted leaves). The tt bar
is zero because the calibration is made there. Generated by `make plots`. This plot is from the
circuit at commit 95d5114: `make plots` stops before it when the mismatch samples are missing, and
`make mismatch` was not run again for the clamps and the package decap.

![Model against transistors](records_model.png)

S21 and S11 of the Verilog-A model (dashed) against the transistors (solid) at the four corners,
both from the model bench's runs (bench sp on each, extracted leaves for the transistors).
Generated by `make records` (model/records.py), with the figures in doc/records.md.
