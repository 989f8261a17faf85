# easel-front

easel-front is a 2.44 GHz low-noise amplifier IP for the receiver of a SKY130 radio chip in the
2.4 GHz ISM band. It is an inductively degenerated nfet_01v8 cascode whose common-gate device M2
sits in its own p-well over deep n-well, with its body (pin B2) returned to VSS only through a
res_high_po of about 4 kohm, so the body floats at RF. A source follower drives the 50 ohm port
that stands for the mixer input. A production test mode lets a tester check the gain with one CW
tone and a DC meter: the tone is injected through a 40 fF MIM coupler, and a squaring envelope
detector reads first a tap of the tone and then the output, so the square law cancels in the
ratio. It runs from 1.71 to 1.89 V over -40 to 85 C. Two control pins serve the radio: EN low
puts the IP in power-down, where it draws 0.4 to 3.1 nA at the four corners, and LG high shunts the
load tank for a low gain 11.2 dB under the normal one at tt (modes, sp and sp_lg benches,
extracted).

```
 board (testbench)               |  easel_front
                                 |
 port 1 -- Cdc -- Lg (Q 30) -----+-- RFIN ---------+------------------------------+
                                 |                 |  lna_core                    |
 tester -- TEST_TONE ------------+-- test_switch --+  RFG: M1 gate, fed by RB     |
                                 |   coupler Cc    |  M1 (CS) -- LS -- Ls (Q 10) -- VSS
                                 |   tap divider   |  M2 (CG, own p-well on DNW)  |
                                 |        |        |     B2 -- Rb -- VSS          +-- B2
 100 uA reference ---------------+-- IREF ------------ mirror                     |
                                 |        |        |  DRN -- Ld (Q 10) || Rt -- VDD
                                 |        |        |  DRN -- MIM, Rlg, switch (LG)+-- LG
                                 |        |        +--------------+---------------+
 radio -- EN --------------------------------------- lna_bias (VG2 divider, decaps,
                                 |        |          VBN pull-down) -- VG2, VBN to the core
                                 |        |                       | DRN
                                 |        |              sf_buffer (follower, sink, Cout)
 port 2 -------------------------+-- RFOUT -----------------------+
                                 |        | DET (SEL_IN: tone tap, SEL_OUT: RFOUT)
 DC meter ------------------------- VDETP, VDETN <-- env_detector (pair, replica, RC)
```

## Results

Every row of the whole circuit runs on the five extracted leaves (lna_core, lna_bias,
sf_buffer, test_switch and env_detector), with the gate resistance of M1, M2 and the follower in
their netlists, and a Verilog-A model of the whole IP, fitted at each corner from block runs on the
extracted leaves, stands beside them. Each cell gives the schematic figure, the extracted one and,
where the model gives it, the model's. The schematic figures come from the schematic run of
`make datasheet`, and the extracted ones from the extracted run of `make plots`, which gave the
same values, value for value, as the clean-clone CI run named under "Using it" (each run's
spec/values.csv). The model's S21, S11, NF and mu
come from its bench `model`, and its test error and IIP3 from `make records`
(doc/records.md), whose test error uses the model's own one-point calibration at tt. The rows
marked "own row" are the project's own, beyond the specification. The low-gain rows run with LG
high and every other row with LG low, all with EN high, except the power-down, wake-up and LG
settling rows, which switch the two pins themselves (modes bench). The schematic run of the modes
bench at ss_cold stopped at its start with a time step too small in the tub diode under KLU, so
those cells read failed. The extracted runs, which signoff judges, converge at every corner.

| Row | Limit | tt | ss_hot | ss_cold | ff_cold |
|---|---|---|---|---|---|
| S21 at 2.44 GHz (dB) | at least 10 | 17.08 / 17.18 / 17.14 | 17.26 / 17.40 / 17.32 | 17.93 / 18.05 / 17.99 | 17.99 / 18.13 / 18.16 |
| NF at 2.44 GHz (dB) | at most 4.5 | 1.31 / 1.51 / 1.42 | 1.68 / 1.94 / 1.84 | 1.02 / 1.19 / 1.14 | 0.85 / 0.98 / 0.94 |
| Worst S11, 2.40 to 2.48 GHz (dB) | at most -6 | -13.8 / -17.7 / -19.7 | -13.4 / -16.0 / -17.9 | -14.6 / -17.5 / -19.4 | -13.4 / -20.6 / -21.9 |
| Least mu, 0.1 to 10 GHz | at least 1 | 1.19 / 1.21 / 1.07 | 1.27 / 1.29 / 1.07 | 1.23 / 1.24 / 1.08 | 1.11 / 1.12 / 1.07 |
| Least mu in test mode, 0.1 to 10 GHz (own row) | at least 1 | 1.19 / 1.21 | 1.27 / 1.29 | 1.23 / 1.24 | 1.11 / 1.12 |
| Normal-mode supply power (mW) | at most 15, tt only | 13.31 / 13.31 | 12.15 / 11.92 | 11.39 / 11.13 | 15.79 / 16.17 |
| Tone gain in transient (dB) | at least 10 | 17.08 / 17.17 | 17.26 / 17.39 | 17.92 / 18.03 | 17.98 / 18.12 |
| Idle output peak-to-peak (uV) | at most 1000 | 1.7 / 1.7 | 1.6 / 1.5 | 1.7 / 1.6 | 1.7 / 1.8 |
| Test gain less S21, after calibration (dB) | -2 to 2 | -0.55 / -0.00 / 0.06 | 0.52 / 0.89 / 1.05 | 0.58 / 0.94 / 1.10 | -1.78 / -1.07 / -1.09 |
| Test gain less S21, 8 mismatch samples (dB) | -2 to 2, tt only | -0.045 to 0.031, extracted | | | |
| Detector square law, tone tap (own row, dB) | 5.82 to 6.22 | 6.08 / 6.07 | 6.08 / 6.07 | 6.04 / 6.04 | 6.07 / 6.06 |
| Detector square law, RFOUT (own row, dB) | 5.82 to 6.22 | 6.07 / 6.06 | 6.07 / 6.07 | 6.05 / 6.04 | 6.06 / 6.06 |
| S21 over the grounded-body twin (dB) | at least 1, stretch, tt only | -0.19 / -0.20 | -0.23 / -0.22 | -0.24 / -0.25 | -0.16 / -0.17 |
| IIP3 (dBm) | at least -12, stretch, tt only | -10.6 / -11.6 / -10.7 | -11.2 / -12.7 / -12.0 | -12.4 / -13.8 / -13.1 | -10.9 / -11.6 / -10.2 |
| S21 in low gain (own row, dB) | 3 to 9 | 6.53 / 5.94 | 6.89 / 6.24 | 7.00 / 6.36 | 7.47 / 6.99 |
| NF in low gain (own row, dB) | at most 4.5 | 2.74 / 3.07 | 3.33 / 3.73 | 2.18 / 2.48 | 1.72 / 1.93 |
| Worst S11 in low gain, 2.40 to 2.48 GHz (own row, dB) | at most -6 | -12.9 / -17.3 | -12.9 / -16.5 | -13.7 / -18.1 | -11.7 / -16.0 |
| Least mu in low gain, 0.1 to 10 GHz (own row) | at least 1 | 1.19 / 1.20 | 1.27 / 1.29 | 1.23 / 1.24 | 1.11 / 1.12 |
| IIP3 in low gain (own row, dBm) | at least -5, tt only | -2.5 / -2.8 | -3.1 / -3.2 | -4.4 / -4.6 | -4.1 / -4.4 |
| Low-gain IM3 slope, distance from 3 (own row, dB/dB) | at most 0.3, tt only | 0.31 / 0.29 | 0.30 / 0.15 | 0.33 / 0.30 | 0.15 / 0.17 |
| Supply current in power-down (own row, nA) | at most 1000 | 1.40 / 0.45 | 5.21 / 3.11 | failed / 1.11 | 0.41 / 0.59 |
| Wake-up from power-down (own row, us) | at most 3 | 1.96 / 1.98 | 2.23 / 2.26 | failed / 2.21 | 1.66 / 1.66 |
| Gain settling after an LG edge (own row, ns) | at most 20 | 3.3 / 4.1 | 4.1 / 4.9 | failed / 4.5 | 2.5 / 3.3 |
| Least mu in the package, 0.1 to 10 GHz (own row) | at least 1 | 1.19 / 1.20 | 1.27 / 1.29 | 1.22 / 1.24 | 1.11 / 1.11 |
| Least S21 in the package, 2.40 to 2.48 GHz (own row, dB) | at least 10 | 16.73 / 16.47 | 16.83 / 16.56 | 17.49 / 17.19 | 17.65 / 17.48 |
| Worst S11 in the package, 2.40 to 2.48 GHz (own row, dB) | at most -6 | -12.5 / -16.5 | -11.9 / -15.0 | -13.4 / -16.1 | -13.1 / -20.7 |
| Largest VDS under -10 dBm at 1.89 V (own row, V) | at most 1.95 | 1.69 / 1.62 | 1.74 / 1.66 | 1.83 / 1.75 | 1.64 / 1.60 |
| Largest VGS size under -10 dBm at 1.89 V (own row, V) | at most 1.95 | 1.89 / 1.89 | 1.89 / 1.89 | 1.89 / 1.89 | 1.89 / 1.89 |
| Largest VGD size under -10 dBm at 1.89 V (own row, V) | at most 1.95 | 1.89 / 1.89 | 1.89 / 1.89 | 1.89 / 1.89 | 1.89 / 1.89 |
| Largest VBS under -10 dBm at 1.89 V (own row, V) | -1.95 to 0.3 | 0.24 / 0.22 | 0.24 / 0.22 | 0.23 / 0.22 | 0.24 / 0.23 |
| Least VBS under -10 dBm at 1.89 V (own row, V) | -1.95 to 0.3 | -1.53 / -1.51 | -1.52 / -1.51 | -1.53 / -1.51 | -1.56 / -1.54 |
| Probe gain recovery after -10 dBm at 1.89 V (own row, ns) | at most 1000 | 10 / 10 | 10 / 10 | 10 / 10 | 10 / 10 |
| Largest VDS under -10 dBm in low gain at 1.89 V (own row, V) | at most 1.95 | 1.22 / 1.23 | 1.23 / 1.24 | 1.29 / 1.30 | 1.21 / 1.21 |
| Largest VGS size under -10 dBm in low gain at 1.89 V (own row, V) | at most 1.95 | 1.89 / 1.89 | 1.89 / 1.89 | 1.89 / 1.89 | 1.89 / 1.89 |
| Largest VGD size under -10 dBm in low gain at 1.89 V (own row, V) | at most 1.95 | 1.89 / 1.89 | 1.89 / 1.89 | 1.89 / 1.89 | 1.89 / 1.89 |
| Largest VBS under -10 dBm in low gain at 1.89 V (own row, V) | -1.95 to 0.3 | 0.18 / 0.18 | 0.18 / 0.17 | 0.19 / 0.18 | 0.20 / 0.20 |
| Least VBS under -10 dBm in low gain at 1.89 V (own row, V) | -1.95 to 0.3 | -1.11 / -1.11 | -1.10 / -1.09 | -1.05 / -1.05 | -1.16 / -1.16 |
| Verilog-A model S21 less the transistors' (dB) | -0.5 to 0.5 | -0.04 | -0.08 | -0.06 | +0.02 |
| Verilog-A model S21 less the transistors' in low gain (own row, dB) | -0.5 to 0.5 | +0.14 | +0.09 | +0.12 | +0.22 |

The package rows put the IP in a QFN with an exposed pad (package bench), and the strong-tone
rows run a 100 ns burst at -10 dBm at 1.89 V in each gain (stress and stress_lg benches). Their
figures are from the extracted run of `make plots`, not from a schematic run. The schematics carry
no gate resistance and no wiring inside the leaves, and the calibration is made on the extracted
leaves, so the schematic's test error is offset by about -0.5 dB. Each leaf's own row, on that
leaf alone, is under "Layout". One row is out of reach after three recorded attempts and is
printed as unmet: the grounded-body stretch row, the one row in `signoff/pending`
(doc/design_notes.md). The low-gain IM3 slope, out of reach before, now meets its row, with about
0.01 dB/dB of margin, and its figure moved by 0.03 when the solver changed (doc/design_notes.md,
"CI time with the strong-tone benches"). doc/datasheet.md holds the same table by corner, with
the runs named and the plots.

The largest input that keeps every device on an RF node within its model's range, at ss_cold and
1.89 V, is -8 dBm in both gains, 2 dB above the -10 dBm of the stress rows (doc/safe_input.md, `make safe-input`).

The corners were also crossed once outside CI (slow and cold with low passives, fast and hot at
1.71 V, fast and cold with high passives, slow and hot with low passives, and fast and hot at
1.89 V, where power-down leaks most), and every row that binds there held on the extracted
leaves. The closest figures are S11 of -12.0 dB, fast and hot at 1.71 V, a test error of
-1.23 dB, slow and hot with low passives, NF in low gain of 4.34 dB at the same crossing, and a
power-down current of 178 nA, fast and hot at 1.89 V. The record is doc/crossings.md (`make
crossings`). A 30-sample mismatch run of the test mode at tt, with the tone tap's and the
detector mirror's units each drawing its own mismatch, gave a test error from -0.024 to
+0.028 dB and S21 from 17.0 to 17.9 dB, extracted leaves (doc/mismatch.md, `make
mismatch`). Both records were made at commit 95d5114, before the package decap, the clamps and
the higher VG2, and were not run again on this circuit, so they hold neither the package nor the
stress benches. `make crossings` picks those benches up by itself, because they have binding
rows. CI's eight-sample row test_gain_mismatch covers mismatch on the present circuit.

What is not met or not built yet is listed in `signoff/pending`, which CI prints.

## Model and production test

model/easel_front.va holds the core, the follower, the test switch and the detector as Verilog-A
modules, and model/easel_front_model.spice joins them into a subcircuit `easel_front` with the
transistor top level's pins. The model bench fits every parameter at each corner from runs of the
blocks on the transistors (the core's Y matrix between its coils, with LG low and high, and its
.noise, the follower's Y matrix, one-tone sweeps of the core alone and of the follower alone,
the test switch in both modes, and the detector's step against tone level), so its S21, S11 and
NF are predictions, not fits to the whole circuit. The low gain is a switched conductance at DRN.
The planted fault tests/faults/follower_drain_on_tank.patch wires the follower's drain to DRN in
easel_front.spice, and model_s21 catches it at every corner. doc/records.md (`make records`)
uses the model for the linearity and test-error sweeps that are too long for CI, after it checks
the model's IIP3 against the transistors' at tt in each gain (-10.95 against -11.76 dBm in high
gain, -2.35 against -2.70 dBm in low gain). Power-down is not modelled.

tester/procedure.md is the production test: pin order, a 0.35 V tone, the four readings with
20 ms of averaging, the one-point calibration (`make cal`, k_db = 19.5952 dB, extracted leaves)
and a pass limit of 11.9 dB of test gain, which holds a guard band of 1.9 dB over the
specification's 10 dB.

## Layout

![The drawn leaves](doc/layout.png)

Every on-chip device is drawn, each block by its own klayout.db script in layout/, and only the
three coils and the wiring between the blocks are models. From the left above: lna_core (46.9 um
by 86.7 um, most of it the low-gain MIM), sf_buffer (143.4 um by 100.3 um, most of it the 20 pF
Cout), test_switch (46.8 um by 33.3 um), env_detector (97.6 um by 43.5 um) and lna_bias
(124.5 um by 116.1 um, most of it the supply decap, a MOS array behind twenty damping bars below
the row of three MIMs). In the core, M1 is two rows of 36 fingers in
the substrate, and M2 has the same pattern directly above it in its own p-well over deep n-well,
joined to M1 by a short, wide MID strap. Rt and the low-gain shunt sit above M2, on a short DRN
strap from its drain band, and the DRN clamps sit under the MIM in a second tub of their own.
Every gate of M1, M2 and the follower is contacted at both ends of its finger. The tone tap's
seven units form a common-centroid array inside a ring of dummy units, and the detector's pair
and replica form one common-centroid quad with dummies. Each leaf passes DRC in Magic and in the
kit's KLayout deck and LVS in netgen, with its own row on the block alone, through `signoff run
signoff/NAME.toml`:

| Leaf | Own row | Limit | tt | ss_hot | ss_cold | ff_cold |
|---|---|---|---|---|---|---|
| lna_core | core_nf, NF of the core between its coils (dB) | at most 4.5 | 1.50 | 1.90 | 1.19 | 1.03 |
| sf_buffer | follower_gain, IN to the 50 ohm port (dB) | at least -5 | -4.30 | -4.66 | -4.30 | -3.57 |
| test_switch | coupler_transfer, RFG over the tester's EMF (dB) | -16.7 to -13.5 | -15.11 | -13.97 | -13.81 | -16.38 |
| env_detector | square_law, full over half step through the output select (dB) | 5.92 to 6.12 | 6.06 | 6.06 | 6.04 | 6.05 |
| lna_bias | vg2_on, VG2 with EN high (V) | at least 0.98 | 1.350 | 1.282 | 1.279 | 1.417 |
| lna_bias | vg2_off, VG2 with EN low (mV) | at most 5 | 0.024 | 0.069 | 0.000 | 0.004 |
| lna_bias | vbn_off, VBN with EN low and 100 uA still in Rfilt (mV) | at most 100 | 40.4 | 56.9 | 37.9 | 27.8 |

These are extracted figures from `signoff run` on each configuration in the CI run named under
"Using it". On the schematic, core_nf reads 1.32 dB at tt, without the gate resistance. The extraction is capacitance only. `make extract` adds to the own netlists of the
core and the follower a resistor in series with every finger's gate, worked out from the drawn
contacts at the slow corners' sheet values (3.03 ohm for M1, 3.41 ohm for the follower), and
takes the p-well over deep n-well overlap out of the core's, because the pw2dn diode at the top
level carries it. Strap inductance is in no figure. layout/README.md gives the floorplans, the
matching, the ports and the tub.

## Using it

The project needs `signoff`, the project's sign-off command, installed on the machine, together
with ngspice 45, OpenVAF and the SKY130 PDK under `$PDK_ROOT`. Only a run whose last line is
`SIGNOFF PASS` is signed off; `SIGNOFF OPEN` means that everything that failed is on the pending
list.

Set up a fresh clone once. This makes a venv in `build/venv` with the Python packages that the
post scripts and the layout need (numpy, scikit-rf, pytest, klayout, matplotlib), draws the
leaves, extracts them and compiles the model:

    make setup

Then run every bench at the typical corner, side by side on the machine's cores, and print the
figures and rows:

    make typical

It draws, extracts and compiles again first, and exits non-zero when a bench prints nothing or a
row is left without a value. A missed row alone does not fail it, because the rows that stand in
`signoff/pending` are missed at tt too. In the main checkout at 643c797's sources, on 8 cores, it
took 6 min 8 s, layout, extraction and model included, and every bench printed its figures. That
run still exited 2, because its check looked for "stress tt:" where signoff prints "stress tt
vdd=1.89:". The check now accepts the supply after the corner, and reading that run's log with it
finds every bench and no row without a value.

Run the tests, as CI does (the layout and its extraction, pytest of the measurement and layout
code, `signoff run` whole on the configuration of every leaf and of the whole circuit, then the
pending list):

    make test

`.ci/run` installs numpy, scikit-rf, pytest and klayout into `build/venv` and then calls `make
test`, which also compiles the model. A whole CI run from a clean clone of commit 643c797, with an
empty HOME, took 19 min 55 s on 8 cores (19 min 37 s in `make test`, the rest in installing), so
it sits just under 20 minutes. Of that, 855 s went to the spec check of easel_front, where every
bench runs on the five extracted leaves and the model bench fits the model at each corner, and
236 s to its three faults. The transient benches run with KLU as the linear solver, which took a
quarter off them (doc/design_notes.md, "CI time with the strong-tone benches"). 321 pytest tests
passed, and the five leaves' configurations and easel_front each gave SIGNOFF PASS. The
grounded-body stretch row, which gates nothing, still stands in `signoff/pending`.

The release check, `signoff run --release` on each configuration, was not run at this commit. At
commit b758217, before the package and strong-tone work, it gave SIGNOFF PASS on the five leaves
and SIGNOFF OPEN on easel_front, with the lock check passing on all six.

Other targets:

| Target | What it does |
|---|---|
| `make sim B=noise C=ss_hot` | one bench at one corner |
| `make layout` | draws the five leaves into build/gds/ |
| `make layout-png` | renders the leaves side by side to doc/layout.png |
| `make extract` | the layout, Magic's extraction of the core and the follower, and their own netlists with the gate resistance, in build/extracted/ |
| `make cal` | renews the one-point test-gain calibration in tester/calibration.toml from the testmode bench at tt |
| `make crossings` | every bench with a binding row at the five crossings, written to doc/crossings.md (33 minutes on 8 cores, shared with other runs) |
| `make mismatch` | the testmode bench at tt with 30 fixed seeds, written to doc/mismatch.md (about 20 minutes) |
| `make model` | compiles model/easel_front.va with OpenVAF into build/model/easel_front.osdi |
| `make records` | the model bench at the four corners and the iip3 and iip3_lg benches at tt, then the model's linearity records in both gains and its test-error records in doc/records.md (about 12 minutes) |
| `make plots` | every bench at the four corners on the extracted leaves, then the datasheet's plots in doc/ |
| `make datasheet` | a schematic run of every bench, then the results table of doc/datasheet.md |

These records run the benches' post scripts, so they need the venv's Python
(`make crossings PYTHON=build/venv/bin/python`).

## Layout of the repository

| Folder | Contents |
|---|---|
| spice/ | one block a file (lna_core, lna_bias, sf_buffer, test_switch, env_detector), the top level easel_front.spice and the coil model |
| bench/ | plain ngspice testbenches and board.spice (ports, gate coil, reference, tester drive) |
| rf/ | measurement code: Touchstone reduction, NF, detector ratio, two-tone IIP3 and its slope, mode timing, reading repeatability |
| model/ | the Verilog-A model, its drop-in subcircuit, the model bench with its parameter fit, and the records generator |
| layout/ | the klayout.db script of every leaf, their PNG renderer, and the gate resistance and p-well junction steps of the extraction |
| sweeps/ | the generators of the crossings and mismatch records |
| tester/ | the production test procedure, the calibration generator and its output |
| signoff/ | the locked limits copies, the configurations of the whole circuit and of every leaf, and the pending list |
| tests/ | pytest, with cases/ and faults/ (planted bugs as patches) |
| doc/ | the datasheet and its plots, design notes, the records of the attempts at a row out of reach (attempts/), the design review, and the crossings, mismatch and model records |

## Testbenches

| Bench | What it runs | Prints |
|---|---|---|
| sp | .sp from 0.1 to 10 GHz, normal mode | s21_db, s11_db, mu_min, mu_min_ghz |
| sp_testmode | the same in test mode | s21_db, s11_db, mu_min, mu_min_ghz |
| noise | .noise at 2.44 GHz, source and load noiseless | nf_db |
| power | .tran from the operating point | power_mw, V(RFG), V(VG2) and their drift |
| func | .tran: a kick, a quiet window, then a -40 dBm tone, 5 ps step throughout | idle_vpp_v, gain_db, V(RFG), V(VG2) |
| testmode | .tran through the four tester readings with a 0.35 V tone, then .sp in normal mode | gain_err_db and the detector steps |
| twin | .sp with B2 open and with B2 at VSS | delta_db |
| iip3 | .tran with two -30 dBm tones 10 MHz apart | iip3_dbm |
| sp_lg | .sp from 0.1 to 10 GHz in low gain (LG high) | s21_db, s11_db, mu_min, mu_min_ghz |
| package | .sp from 0.1 to 10 GHz, normal mode, in a QFN: 1 nH and 0.1 ohm on VDD and RFIN, 0.2 nH on VSS, the board's 100 nF at the VDD pin, the gate coil retuned to 7.0 nH, port 2 on the die's VSS | s21_db, s11_db, mu_min, mu_min_ghz, s21_min_db, s21_min_ghz |
| noise_lg | .noise at 2.44 GHz in low gain | nf_db |
| iip3_lg | .tran in low gain with two tones 10 MHz apart, at -33 and then -39 dBm a tone | iip3_dbm, the IM3 slope on each side and its distance from 3 |
| modes | .tran: an enabled run at -40 dBm, then from the power-down operating point with the tone on, EN and the reference rising at 20 ns, then LG up and down with a -20 dBm tone | pd_current_ua, wake_us, lg_settle_ns and the gains they are read from |
| stress | .tran at 1.89 V from the operating point: a -40 dBm probe, 100 ns of -10 dBm from 50 ns, then the probe to 1.2 us, 20 ps step ceiling | over every MOS on an RF node, the largest VDS, VGS and VGD (also as sizes) and the least and largest VBS, each with its device and time, the drift of RFG, VG2 and B2 across the burst, gain_before_db and recover_ns |
| stress_lg | the same in low gain (LG high) | the same without recover_ns |
| detector | test_switch and env_detector alone, with a second 50 ohm tone source on RFOUT: .op, then off, full and half tone on each input | IDET, the detector's other legs, its node voltages and headroom, the steps, law_in_db, law_out_db |
| detector_noise | .noise of the detector output in test mode with the tone off, SEL_IN then SEL_OUT, 0.01 Hz to 10 MHz. No row uses it, so only `signoff sim` runs it, for tester/procedure.md | the noise of one reading step over the meter's 20 ms average |
| model | a command (model/bench.py): block runs of the core between its coils, the follower, the test switch and the detector, the parameter fit, then .sp and .noise of the model and of the transistors | s21_err_db, the model's S21, S11 and NF beside the transistors' |
| core_noise | lna_core alone between its coils, with the tank and a MIM stand-in for the follower's gate, .noise at 2.44 GHz (signoff/lna_core.toml) | nf_db |
| follower | sf_buffer alone, fed from the load tank into the 50 ohm port, the sink on a copy of the mirror diode: .op and .ac (signoff/sf_buffer.toml) | current_ma, gain_db, rout_ohm, s22_100mhz_db |
| coupler | test_switch alone in test mode, the tester's tone into the coupler with RFG loaded as the amplifier input, .tran (signoff/test_switch.toml) | coupler_db, tap_db, rfg_over_tap_db |
| detector_law | env_detector alone, driven from RFOUT through a copy of the output select: .op, then off, full and half level (signoff/env_detector.toml) | bias_v, ngate_v, pair_headroom_mv, tail_vds_mv, det_peak_v, step_mv, law_db |
| bias | lna_bias alone, with the reference's 100 uA into VBN through a copy of Rfilt: .op with EN high and with EN low (signoff/lna_bias.toml) | vg2_on_v, vbn_on_v, idd_on_ua, vg2_off_mv, vbn_off_mv |

The package names are those of the specification; all of them are served by PyPI.
