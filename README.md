# easel-front

easel-front is a 2.44 GHz low-noise amplifier IP for the receiver of a SKY130 radio chip in the
2.4 GHz ISM band. It is an inductively degenerated nfet_01v8 cascode whose common-gate device M2
sits in its own p-well over deep n-well, with its body (pin B2) returned to VSS only through a
res_high_po of about 4 kohm, so the body floats at RF. A source follower drives the 50 ohm port
that stands for the mixer input. A production test mode lets a tester check the gain with one CW
tone and a DC meter: the tone is injected through a 40 fF MIM coupler, and a squaring envelope
detector reads first a tap of the tone and then the output, so the square law cancels in the
ratio. It runs from 1.71 to 1.89 V over -40 to 85 C.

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
                                 |        |        |  VG2 <-- divider + decap     |
                                 |        |        +--------------+---------------+
                                 |        |                       | DRN
                                 |        |              sf_buffer (follower, sink, Cout)
 port 2 -------------------------+-- RFOUT -----------------------+
                                 |        | DET (SEL_IN: tone tap, SEL_OUT: RFOUT)
 DC meter ------------------------- VDETP, VDETN <-- env_detector (pair, replica, RC)
```

## Results

Every row of the whole circuit runs on the four extracted leaves (lna_core, sf_buffer,
test_switch and env_detector), with the gate resistance of M1, M2 and the follower in their
netlists, and a Verilog-A model of the whole IP, fitted at each corner from block runs on the
extracted leaves, stands beside them. Each cell gives the schematic figure, the extracted one and,
where the model gives it, the model's. The schematic figures come from the schematic run of
`make datasheet`, and the extracted ones from `make test` (the clean-clone CI run named under
"Using it"), which takes them from each run's spec/values.csv. The model's S21, S11, NF and mu
come from its bench `model`, and its test error and IIP3 from `make records`
(doc/records.md), whose test error uses the model's own one-point calibration at tt.

| Row | Limit | tt | ss_hot | ss_cold | ff_cold |
|---|---|---|---|---|---|
| S21 at 2.44 GHz (dB) | at least 10 | 17.12 / 17.07 / 16.95 | 17.28 / 17.26 / 17.07 | 17.97 / 17.91 / 17.75 | 17.88 / 17.88 / 17.82 |
| NF at 2.44 GHz (dB) | at most 4.5 | 1.36 / 1.56 / 1.50 | 1.72 / 1.97 / 1.91 | 1.05 / 1.23 / 1.18 | 0.90 / 1.04 / 1.00 |
| NF without the gate resistance (dB) | | 1.38, extracted | 1.77, extracted | 1.08, extracted | 0.89, extracted |
| S11, 2.40 to 2.48 GHz (dB) | at most -6 | -12.8 / -14.2 / -15.7 | -12.5 / -13.3 / -14.8 | -13.6 / -14.2 / -15.7 | -12.6 / -15.8 / -17.8 |
| mu, 0.1 to 10 GHz | above 1 | 1.19 / 1.20 / 1.07 | 1.27 / 1.29 / 1.07 | 1.23 / 1.24 / 1.08 | 1.11 / 1.12 / 1.07 |
| Normal-mode supply power (mW) | at most 15, tt | 12.52 / 12.52 | | | |
| Test gain less S21, after calibration (dB) | within 2 | -0.56 / 0.00 / 0.06 | 0.51 / 0.91 / 1.09 | 0.58 / 1.01 / 1.15 | -1.79 / -1.08 / -1.11 |
| Test gain less S21, 8 mismatch samples (dB) | within 2 | -0.007 to 0.018, extracted | | | |
| Tone gain in transient, function (dB) | at least 10 | 17.12 / 17.07 | 17.28 / 17.26 | 17.97 / 17.91 | 17.87 / 17.88 |
| Idle output peak-to-peak after a kick (uV) | at most 1000 | 1.4 / 1.3 | 1.0 / 0.9 | 1.1 / 1.1 | 1.8 / 1.8 |
| mu in test mode (own row) | above 1 | 1.19 / 1.20 | 1.27 / 1.29 | 1.23 / 1.24 | 1.11 / 1.12 |
| Detector square law, tone tap (dB, own row) | 6.02 +/- 0.2 | 6.08 / 6.07 | 6.08 / 6.07 | 6.04 / 6.04 | 6.07 / 6.06 |
| Detector square law, RFOUT (dB, own row) | 6.02 +/- 0.2 | 6.07 / 6.06 | 6.07 / 6.07 | 6.05 / 6.04 | 6.06 / 6.06 |
| S21 over the grounded-body twin (stretch, dB) | at least 1, tt | -0.24 / -0.33, unmet | | | |
| IIP3 (stretch, dBm) | at least -12, tt | -10.6 / -10.82 / -10.67 | | | |
| Verilog-A model S21 less the transistors' (dB) | within 0.5 | -0.12 | -0.19 | -0.16 | -0.06 |

The schematics carry no gate resistance and no wiring inside the leaves, and the calibration is
made on the extracted leaves, so the schematic's test error is offset by about -0.5 dB. The row
without the gate resistance is a scratch run of the noise bench on the same netlists with the
gate resistors of the core and the follower left out (doc/design_notes.md, "Gate resistance of M1
and M2"). Each leaf's own row, on that leaf alone, is under "Layout". The grounded-body row is
out of reach after three recorded attempts (doc/design_notes.md) and is printed as unmet. It is
the one row in `signoff/pending`. doc/datasheet.md holds the same table by corner, with the runs
named and the plots.

The corners were also crossed once outside CI (slow and cold with low passives, fast and hot at
1.71 V, fast and cold with high passives, slow and hot with low passives), and every row held on
the extracted leaves. The closest figures there are S11 of -11.4 dB, fast and hot at 1.71 V, and
a test error of -1.255 dB, slow and hot with low passives. The record is doc/crossings.md
(`make crossings`). A 30-sample mismatch run of the test mode at tt, with the tone tap's and the
detector mirror's units each drawing its own mismatch, gave a test error from -0.02 to +0.04 dB
and S21 from 16.4 to 17.8 dB, extracted leaves (doc/mismatch.md, `make mismatch`).

What is not met or not built yet is listed in `signoff/pending`, which CI prints.

## Model and production test

model/easel_front.va holds the core, the follower, the test switch and the detector as Verilog-A
modules, and model/easel_front_model.spice joins them into a subcircuit `easel_front` with the
transistor top level's pins. The model bench fits every parameter at each corner from runs of the
blocks on the transistors (the core's Y matrix between its coils and its .noise, the follower's
Y matrix, one-tone sweeps of the core driving the follower, the test switch in both modes, and
the detector's step against tone level), so its S21, S11 and NF are predictions, not fits to the
whole circuit. The planted fault tests/faults/follower_drain_on_tank.patch wires the follower's
drain to DRN in easel_front.spice, and model_s21 catches it at every corner. doc/records.md
(`make records`) uses the model for the linearity and test-error sweeps that are too long for
CI, after it checks the model's IIP3 against the iip3 bench at tt (-10.67 against -10.82 dBm).

tester/procedure.md is the production test: pin order, a 0.35 V tone, the four readings with
20 ms of averaging, the one-point calibration (`make cal`, k_db = 19.5666 dB, extracted leaves)
and a pass limit of 11.9 dB of test gain, which holds a guard band of 1.9 dB over the
specification's 10 dB.

## Layout

![The drawn leaves](doc/layout.png)

Every on-chip block is drawn by its own klayout.db script in layout/, from the left above:
lna_core (46.6 um by 27.9 um), sf_buffer (143.4 um by 100.3 um, most of it the 20 pF Cout),
test_switch (46.8 um by 33.3 um) and env_detector (97.6 um by 43.5 um). In the core, M1 is two
rows of 36 fingers in the substrate, and M2 has the same pattern directly above it in its own
p-well over deep n-well, joined to M1 by a short, wide MID strap. Every gate of M1, M2 and the
follower is contacted at both ends of its finger. The tone tap's seven units form a
common-centroid array inside a ring of dummy units, and the detector's pair and replica form one
common-centroid quad with dummies. Each leaf passes DRC in Magic and in the kit's KLayout deck
and LVS in netgen, with its own row on the block alone, through `signoff run
signoff/NAME.toml`:

| Leaf | Own row | Limit | tt | ss_hot | ss_cold | ff_cold |
|---|---|---|---|---|---|---|
| lna_core | core_nf, NF of the core between its coils (dB) | at most 4.5 | 1.49 | 1.89 | 1.18 | 1.02 |
| sf_buffer | follower_gain, IN to the 50 ohm port (dB) | at least -5 | -4.30 | -4.66 | -4.30 | -3.57 |
| test_switch | coupler_transfer, RFG over the tester's EMF (dB) | -16.7 to -13.5 | -15.11 | -13.97 | -13.81 | -16.38 |
| env_detector | square_law, full over half step through the output select (dB) | 5.92 to 6.12 | 6.06 | 6.06 | 6.04 | 6.05 |

These are extracted figures from `signoff run` on each configuration in the CI run named under
"Using it". On the schematic, core_nf reads 1.31 dB at tt, without the gate resistance. The extraction is capacitance only. `make extract` adds to the own netlists of the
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

Run every bench at the typical corner and print its figures and rows:

    make typical

Run the tests, as CI does (the layout and its extraction, pytest of the measurement and layout
code, `signoff run` whole on the configuration of every leaf and of the whole circuit, then the
pending list):

    make test

`.ci/run` installs numpy, scikit-rf, pytest and klayout into `build/venv` and then calls `make
test`, which also compiles the model. A whole CI run from a clean clone of commit a14ab05, with an
empty HOME, took 8 min 10 s on 8 cores (7 min 55 s in `make test`, the rest in installing). Of
that, 321 s went to the spec check of easel_front, where every bench runs on the four extracted
leaves and the model bench fits the model at each corner, and 97 s to its faults. The twelve
testmode runs (four corners and eight mismatch samples) are the longest part. 218 pytest tests
passed, all five configurations gave SIGNOFF PASS, and `signoff/pending` printed only the
grounded-body stretch row. Its figures are the same, value for value, as those of the extracted
run of `make plots` named in doc/datasheet.md.

The release check, `signoff run --release` on each of the five configurations, also compares the
locked copies where the lock exists. Run in the main checkout at commit e3336c5, it gave SIGNOFF
PASS on all five, with the lock check passing on each. Only lna_core and easel_front include a
locked limits file; the three other leaves' limits are their own. The one row that stands is the grounded-body
stretch row (-0.33 dB against at least 1 dB at tt), which gates nothing and is out of reach after
three recorded attempts.

Other targets:

| Target | What it does |
|---|---|
| `make sim B=noise C=ss_hot` | one bench at one corner |
| `make layout` | draws the four leaves into build/gds/ |
| `make layout-png` | renders the leaves side by side to doc/layout.png |
| `make extract` | the layout, Magic's extraction of the core and the follower, and their own netlists with the gate resistance, in build/extracted/ |
| `make cal` | renews the one-point test-gain calibration in tester/calibration.toml from the testmode bench at tt |
| `make crossings` | every bench with a binding row at the four crossings, written to doc/crossings.md (about 20 minutes) |
| `make mismatch` | the testmode bench at tt with 30 fixed seeds, written to doc/mismatch.md (about 20 minutes) |
| `make model` | compiles model/easel_front.va with OpenVAF into build/model/easel_front.osdi |
| `make records` | the model bench at the four corners, then the model's linearity and test-error records in doc/records.md |
| `make plots` | every bench at the four corners on the extracted leaves, then the datasheet's plots in doc/ |
| `make datasheet` | a schematic run of every bench, then the results table of doc/datasheet.md |

These records run the benches' post scripts, so they need the venv's Python
(`make crossings PYTHON=build/venv/bin/python`).

## Layout of the repository

| Folder | Contents |
|---|---|
| spice/ | one block a file (lna_core, sf_buffer, test_switch, env_detector), the top level easel_front.spice and the coil model |
| bench/ | plain ngspice testbenches and board.spice (ports, gate coil, reference, tester drive) |
| rf/ | measurement code: Touchstone reduction, NF, detector ratio, two-tone IIP3, reading repeatability |
| model/ | the Verilog-A model, its drop-in subcircuit, the model bench with its parameter fit, and the records generator |
| layout/ | the klayout.db script of the core, its PNG renderer and the p-well junction step of the extraction |
| sweeps/ | the generators of the crossings and mismatch records |
| tester/ | the production test procedure, the calibration generator and its output |
| signoff/ | the locked limits copies, the configurations of the whole circuit and of the core, and the pending list |
| tests/ | pytest, with cases/ and faults/ (planted bugs as patches) |
| doc/ | the datasheet and its plots, design notes, the design review, and the crossings, mismatch and model records |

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
| detector | test_switch and env_detector alone, with a second 50 ohm tone source on RFOUT: .op, then off, full and half tone on each input | IDET, the detector's other legs, its node voltages and headroom, the steps, law_in_db, law_out_db |
| detector_noise | .noise of the detector output in test mode with the tone off, SEL_IN then SEL_OUT, 0.01 Hz to 10 MHz. No row uses it, so only `signoff sim` runs it, for tester/procedure.md | the noise of one reading step over the meter's 20 ms average |
| model | a command (model/bench.py): block runs of the core between its coils, the follower, the test switch and the detector, the parameter fit, then .sp and .noise of the model and of the transistors | s21_err_db, the model's S21, S11 and NF beside the transistors' |
| core_noise | lna_core alone between its coils, with the tank and a MIM stand-in for the follower's gate, .noise at 2.44 GHz (signoff/lna_core.toml) | nf_db |
| follower | sf_buffer alone, fed from the load tank into the 50 ohm port, the sink on a copy of the mirror diode: .op and .ac (signoff/sf_buffer.toml) | current_ma, gain_db, rout_ohm, s22_100mhz_db |
| coupler | test_switch alone in test mode, the tester's tone into the coupler with RFG loaded as the amplifier input, .tran (signoff/test_switch.toml) | coupler_db, tap_db, rfg_over_tap_db |
| detector_law | env_detector alone, driven from RFOUT through a copy of the output select: .op, then off, full and half level (signoff/env_detector.toml) | bias_v, ngate_v, pair_headroom_mv, tail_vds_mv, det_peak_v, step_mv, law_db |

The package names are those of the specification; all of them are served by PyPI.
