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

Every figure below is from the schematic (no block is drawn yet), simulated by
`signoff run signoff/easel_front.toml` (what `make test` runs) at the four locked corners, with
8 fixed-seed mismatch samples for the test-gain row. The typical column is also what
`make typical` prints.

| Row | Limit | tt | Worst corner |
|---|---|---|---|
| S21 at 2.44 GHz | at least 10 dB | 17.7 dB | 17.7 dB (tt) |
| NF at 2.44 GHz | at most 4.5 dB | 1.32 dB | 1.67 dB (ss_hot) |
| S11, 2.40 to 2.48 GHz | at most -6 dB | -13.4 dB | -12.8 dB (ss_hot) |
| mu, 0.1 to 10 GHz | above 1 | 1.19 | 1.11 (ff_cold, at 0.1 GHz) |
| Normal-mode supply power | at most 15 mW (tt) | 12.6 mW | |
| Test gain less S21, after calibration | within 2 dB | 0.0 dB | -1.23 dB (ff_cold) |
| Test gain less S21, mismatch, 8 samples | within 2 dB | -0.03 to 0.02 dB | |
| Tone gain in transient (function) | at least 10 dB | 17.7 dB | 17.7 dB (tt) |
| Idle output peak-to-peak after a kick (stable) | at most 1 mV | 1.4 uV | 1.8 uV (ff_cold) |
| S21 over the grounded-body twin (stretch) | at least 1 dB | -0.24 dB, unmet | |
| IIP3 (stretch) | at least -12 dBm | -11.3 dBm | |
| Verilog-A model S21 against the transistors | within 0.5 dB | not built | |

What is not met or not built yet is listed in `signoff/pending`, which CI prints.

## Using it

The project needs `signoff`, the project's sign-off command, installed on the machine, together
with ngspice 45 and the SKY130 PDK under `$PDK_ROOT`. Only a run whose last line is
`SIGNOFF PASS` is signed off; `SIGNOFF OPEN` means that everything that failed is on the pending
list.

Run every bench at the typical corner and print its figures and rows:

    make typical

Run the tests, as CI does (pytest of the measurement code, then `signoff run` whole, then the
pending list):

    make test

`.ci/run` installs numpy, scikit-rf and pytest into `build/venv` and then calls `make test`. A
whole CI run from a clean clone took 64 s on 8 cores, 36 s of it in the spec check.

Other targets: `make sim B=noise C=ss_hot` runs one bench at one corner, and `make cal` renews the
one-point test-gain calibration in `tester/calibration.toml` from the testmode bench at tt.

## Layout of the repository

| Folder | Contents |
|---|---|
| spice/ | one block a file (lna_core, sf_buffer, test_switch, env_detector), the top level easel_front.spice and the coil model |
| bench/ | plain ngspice testbenches and board.spice (ports, gate coil, reference, tester drive) |
| rf/ | measurement code: Touchstone reduction, NF, detector ratio, two-tone IIP3 |
| tester/ | the calibration generator and its output |
| signoff/ | the locked limits copy, the configuration and the pending list |
| tests/ | pytest, with cases/ and faults/ (planted bugs as patches) |
| doc/ | design notes and the design review |

## Testbenches

| Bench | What it runs | Prints |
|---|---|---|
| sp | .sp from 0.1 to 10 GHz, normal mode | s21_db, s11_db, mu_min, mu_min_ghz |
| sp_testmode | the same in test mode, for the review | s21_db, s11_db, mu_min, mu_min_ghz |
| noise | .noise at 2.44 GHz, source and load noiseless | nf_db |
| power | .tran from the operating point | power_mw, V(RFG), V(VG2) and their drift |
| func | .tran: a kick, a quiet window, then a -40 dBm tone, 5 ps step throughout | idle_vpp_v, gain_db, V(RFG), V(VG2) |
| testmode | .tran through the four tester readings, then .sp in normal mode | gain_err_db and the detector steps |
| twin | .sp with B2 open and with B2 at VSS | delta_db |
| iip3 | .tran with two -30 dBm tones 10 MHz apart | iip3_dbm |

The package names are those of the specification; all of them are served by PyPI.
