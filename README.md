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

Every row of the whole circuit runs on the extracted core (lna_core) with the other blocks as
schematics, and a Verilog-A model of the whole IP, fitted at each corner from block runs on the
transistors, stands beside them. Each cell gives the schematic figure, the extracted one and,
where the model gives it, the model's. The schematic figures come from the schematic run of
`make datasheet`, and the extracted ones from `make test` (the clean-clone CI run named under
"Using it"), which takes them from each run's spec/values.csv. The model's S21, S11, NF and mu
come from its bench `model`, and its test error and IIP3 from `make records`
(doc/records.md), whose test error uses the model's own one-point calibration at tt. Note that
signoff labels a row "on the schematic" while any block of the run is still a schematic.

| Row | Limit | tt | ss_hot | ss_cold | ff_cold |
|---|---|---|---|---|---|
| S21 at 2.44 GHz (dB) | at least 10 | 17.66 / 17.65 / 17.51 | 17.79 / 17.79 / 17.59 | 18.50 / 18.47 / 18.30 | 18.52 / 18.56 / 18.49 |
| NF at 2.44 GHz (dB) | at most 4.5 | 1.32 / 1.32 / 1.25 | 1.67 / 1.70 / 1.62 | 1.02 / 1.04 / 0.98 | 0.88 / 0.86 / 0.81 |
| S11, 2.40 to 2.48 GHz (dB) | at most -6 | -13.2 / -11.3 / -12.2 | -12.6 / -10.7 / -11.6 | -13.4 / -11.2 / -12.1 | -14.9 / -13.9 / -15.1 |
| mu, 0.1 to 10 GHz | above 1 | 1.19 / 1.19 / 1.10 | 1.27 / 1.27 / 1.10 | 1.23 / 1.22 / 1.11 | 1.11 / 1.11 / 1.09 |
| Normal-mode supply power (mW) | at most 15, tt | 12.56 / 12.56 | | | |
| Test gain less S21, after calibration (dB) | within 2 | -0.03 / 0.00 / 0.00 | 1.05 / 1.09 / 1.15 | 1.11 / 1.15 / 1.18 | -1.26 / -1.25 / -1.29 |
| Test gain less S21, 8 mismatch samples (dB) | within 2 | -0.03 to 0.03, extracted | | | |
| Tone gain in transient, function (dB) | at least 10 | 17.65 / 17.65 | 17.79 / 17.79 | 18.50 / 18.47 | 18.51 / 18.56 |
| Idle output peak-to-peak after a kick (uV) | at most 1000 | 1.4 / 1.3 | 1.0 / 1.0 | 1.1 / 1.1 | 1.8 / 1.8 |
| mu in test mode (own row) | above 1 | 1.19 / 1.19 | 1.27 / 1.27 | 1.23 / 1.22 | 1.11 / 1.11 |
| Detector square law, tone tap (dB, own row) | 6.02 +/- 0.2 | 6.05 | 6.01 | 5.99 | 6.06 |
| Detector square law, RFOUT (dB, own row) | 6.02 +/- 0.2 | 6.08 | 6.04 | 5.97 | 6.07 |
| S21 over the grounded-body twin (stretch, dB) | at least 1, tt | -0.27 / -0.35, unmet | | | |
| IIP3 (stretch, dBm) | at least -12, tt | -11.2 / -10.99 / -10.95 | | | |
| Core alone, NF (lna_core, dB) | at most 4.5 | 1.24 / 1.22 | 1.56 extracted | 0.95 extracted | 0.81 extracted |
| Verilog-A model S21 less the transistors' (dB) | within 0.5 | -0.14 | -0.20 | -0.17 | -0.07 |

The detector rows run test_switch and env_detector alone, so they have only a schematic figure.
The core-alone row is signoff/lna_core.toml's core_nf (bench core_noise); its schematic figure is
from `signoff sim signoff/lna_core.toml core_noise --corner tt --schematic`. The grounded-body
row is out of reach after three recorded attempts (doc/design_notes.md) and is printed as unmet.
It is the one row in `signoff/pending`. doc/datasheet.md holds the same table by corner, with
the runs named and the plots.

The corners were also crossed once outside CI (slow and cold with low passives, fast and hot at
1.71 V, fast and cold with high passives, slow and hot with low passives), and every row held on
the extracted core. The closest figure there is S11 of -9.2 dB, fast and hot at 1.71 V. The
record is doc/crossings.md (`make crossings`). A 30-sample mismatch run of the test mode at tt
gave a test error from -0.03 to +0.03 dB and S21 from 16.8 to 18.1 dB, extracted core
(doc/mismatch.md, `make mismatch`).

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
CI, after it checks the model's IIP3 against the iip3 bench at tt (-10.95 against -10.99 dBm).

tester/procedure.md is the production test: pin order, tone, the four readings with 20 ms of
averaging, the one-point calibration (`make cal`, k_db = 19.5239 dB) and a pass limit of 11.9 dB
of test gain, which holds a guard band of 1.9 dB over the specification's 10 dB.

## Layout

![lna_core layout](doc/layout.png)

layout/lna_core.py draws lna_core with klayout.db (46.6 um by 25.8 um). M1 is two rows of 36
fingers in the substrate, and M2 has the same pattern directly above it in its own p-well over
deep n-well, joined to M1 by a short, wide MID strap. The mirror diode and the detector leg are
interleaved beside M1 with dummies on their own diffusion, and the three res_high_po bars lie
outside the tub. The core passes DRC in Magic and in the kit's KLayout deck and LVS in netgen
(`signoff run signoff/lna_core.toml`). Extraction is capacitance only, so gate resistance and
strap inductance are in no figure. layout/README.md gives the floorplan, the ports and the tub.

## Using it

The project needs `signoff`, the project's sign-off command, installed on the machine, together
with ngspice 45, OpenVAF and the SKY130 PDK under `$PDK_ROOT`. Only a run whose last line is
`SIGNOFF PASS` is signed off; `SIGNOFF OPEN` means that everything that failed is on the pending
list.

Run every bench at the typical corner and print its figures and rows:

    make typical

Run the tests, as CI does (the layout and its extraction, pytest of the measurement and layout
code, `signoff run` whole on both configurations, then the pending list):

    make test

`.ci/run` installs numpy, scikit-rf, pytest and klayout into `build/venv` and then calls `make
test`, which also compiles the model. A whole CI run from a clean clone of commit 4f9a28e, with an
empty HOME, took 5 min 41 s on 8 cores (5 min 16 s in `make test`, the rest in installing): 232 s
of it in the spec check of easel_front, where every bench runs on the extracted core and the model
bench fits the model at each corner, and 62 s in its faults. Both configurations gave SIGNOFF PASS, and `signoff/pending` printed only the
grounded-body stretch row.

The release check, `signoff run --release` on signoff/lna_core.toml and then on
signoff/easel_front.toml, also compares the locked copies and gave SIGNOFF PASS on both. The one
row that stands is the grounded-body stretch row (-0.35 dB against at least 1 dB at tt), which
gates nothing and is out of reach after three recorded attempts.

Other targets:

| Target | What it does |
|---|---|
| `make sim B=noise C=ss_hot` | one bench at one corner |
| `make layout` | draws build/gds/lna_core.gds |
| `make layout-png` | renders doc/layout.png from the GDS |
| `make extract` | the layout, Magic's extraction and the core's own netlist in build/extracted/ |
| `make cal` | renews the one-point test-gain calibration in tester/calibration.toml from the testmode bench at tt |
| `make crossings` | every bench with a binding row at the four crossings, written to doc/crossings.md (about 5 minutes) |
| `make mismatch` | the testmode bench at tt with 30 fixed seeds, written to doc/mismatch.md (about 14 minutes) |
| `make model` | compiles model/easel_front.va with OpenVAF into build/model/easel_front.osdi |
| `make records` | the model bench at the four corners, then the model's linearity and test-error records in doc/records.md |
| `make plots` | every bench at the four corners on the extracted core, then the datasheet's plots in doc/ |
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
| testmode | .tran through the four tester readings, then .sp in normal mode | gain_err_db and the detector steps |
| twin | .sp with B2 open and with B2 at VSS | delta_db |
| iip3 | .tran with two -30 dBm tones 10 MHz apart | iip3_dbm |
| detector | test_switch and env_detector alone, with a second 50 ohm tone source on RFOUT: .op, then off, full and half tone on each input | pair currents, steps, law_in_db, law_out_db |
| detector_noise | .noise of the detector output in test mode with the tone off, SEL_IN then SEL_OUT, 0.01 Hz to 10 MHz. No row uses it, so only `signoff sim` runs it, for tester/procedure.md | the noise of one reading step over the meter's 20 ms average |
| model | a command (model/bench.py): block runs of the core between its coils, the follower, the test switch and the detector, the parameter fit, then .sp and .noise of the model and of the transistors | s21_err_db, the model's S21, S11 and NF beside the transistors' |
| core_noise | lna_core alone between its coils, with the tank and a MIM stand-in for the follower's gate, .noise at 2.44 GHz (signoff/lna_core.toml) | nf_db |

The package names are those of the specification; all of them are served by PyPI.
