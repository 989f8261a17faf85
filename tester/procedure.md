# Production test of the gain in test mode

This procedure checks the specification's row "S21 at least 10 dB at 2.44 GHz" on a production
tester. It needs one CW tone and a DC meter, not a network analyser. The part injects the tone
through a 40 fF coupler into the amplifier input. Its squaring envelope detector reads the tone
once at a capacitive tap (SEL_IN) and once at the amplifier output RFOUT (SEL_OUT). Each reading is
taken with the tone on and with the tone off. The ratio of the two steps is the amplifier's power
gain up to a constant K. K is set once, by simulation at the typical corner.

Every figure below comes from simulation on the extracted layout. Every leaf (lna_core,
lna_bias, sf_buffer, test_switch and env_detector) is simulated from its extracted netlist (`make
extract`), with the gate resistance of M1, M2 and the follower in the own netlists of lna_core and
sf_buffer. Nothing here has been measured on silicon.

The steps, noise figures and guard-band shares below were made before lna_bias was drawn and
before Rt and the low-gain shunt moved into the redrawn core (commit 633ac4c), except K and the
output step at the pass limit, which follow the present calibration. The redraw raised S21 at tt
by 0.44 dB and K by 0.029 dB, and `make cal` now reads steps of 5.366 mV on the tap and 3.317 mV
on RFOUT at tt, against 5.377 and 3.029 mV before. The test errors of every corner stay within
1.1 dB (make test), so the pass limit and its guard band were not reworked.

## Runs behind the figures

Each figure names one of these runs. CORNER is one of tt, ss_hot, ss_cold and ff_cold. `signoff
sim` writes to build/signoff/easel_front.sim.BENCH/ unless it is given `--out`.

| Run | Command | What it gives |
|---|---|---|
| make test | `make test`, whose `signoff run signoff/easel_front.toml` runs every bench of signoff/easel_front.toml at the four corners. `make plots` keeps the same runs in build/plots/extracted/spec/BENCH/CORNER. | test error (gain_err_db), the detector steps d_in_mv and d_out_mv, the four readings, V(RFG) across the mode changes and the RFOUT peak at each corner, and S21, NF and the detector's square law |
| make cal | `make cal` (tester/calibrate.py), the testmode bench at tt without mismatch | K in tester/calibration.toml |
| make mismatch | `make mismatch`, the testmode bench at tt with 30 fixed seeds, recorded in doc/mismatch.md | test error, steps and off readings under device mismatch |
| make crossings | `make crossings`, four crossings of process, supply, temperature and passives, recorded in doc/crossings.md | test error and steps at the crossings |
| noise | `signoff sim signoff/easel_front.toml detector_noise --corner tt,ss_hot,ss_cold,ff_cold --samples 0`, bench/detector_noise.spice with the post script rf/repeatability.py | operating point in test mode, output noise of the detector, each device's flicker noise (flicker.txt) and the noise of one step at the chosen meter timing |
| repeat | `python3 -m rf.repeatability noise_in.dat noise_out.dat --average T --gap G [--pairs N] [--steps-mv IN OUT]`, run from the checkout with SIGNOFF_DIR set to the noise run's build/signoff/easel_front.sim.detector_noise/spec/detector_noise/CORNER | the step noise at another timing, and the test-gain noise for given steps |
| tone | `signoff sim signoff/easel_front.toml testmode --corner tt --samples 0 --at tone_emf=0.3119,0.3927` | test error and tap step with the tone 1 dB low and 1 dB high |

## Tester resources

| Resource | Setting |
|---|---|
| Supply | 1.80 V on VDD against VSS. The specification allows 1.71 to 1.89 V. K was made at 1.80 V and 27 C, and the corners and crossings cover the ends of that range. |
| Reference current | 100 uA into IREF from a current source with at least 1 Mohm of output resistance. The bench's source has 1 Mohm and 20 pF of cable (bench/board.spice). |
| Control pins | six static drivers, each to VDD (high) or 0 V (low) through 1 kohm |
| RF input | port RFIN through the board's 10 pF DC block and 8.4 nH gate coil (Q 30), ended in 50 ohm |
| RF output | RFOUT ended in 50 ohm to ground, DC-coupled |
| Tone source | 2.44 GHz CW from 50 ohm, with RF on/off, into TEST_TONE (next section) |
| DC meter | differential and floating across VDETP and VDETN, input resistance of 10 Mohm or more, a fixed range that holds -20 to +20 mV, resolution 1 uV or finer, averaging time 20 ms |

K holds only for the board of bench/board.spice: the gate coil, the DC block and both 50 ohm
terminations are part of the path that the tone takes into the amplifier. A load board with other
parts needs a new K (see the calibration section below).

## Pins

| Pin | State during the test | Notes |
|---|---|---|
| VDD | 1.80 V | test-mode supply current 6.39 mA (ss_cold) to 8.13 mA (ff_cold), 7.24 mA at tt (noise run) |
| VSS | 0 V | |
| RFIN | 50 ohm through the board's DC block and gate coil | |
| RFOUT | 50 ohm to ground | |
| IREF | 100 uA in | the pin sits at 0.744 V (ff_cold) to 0.840 V (ss_cold), 0.774 V at tt (noise run) |
| TEST_TONE | tone source, 50 ohm, 0 V DC | The pin needs its DC return through the source's 50 ohm, as in bench/board.spice. A source with a DC block in its output needs a bias tee with its DC port at ground. |
| TEST_EN | high in test mode, low in normal mode | never high together with TEST_ENB |
| TEST_ENB | low in test mode, high in normal mode | |
| SEL_IN | high for readings 1 and 2 | never high together with SEL_OUT, and only while TEST_EN is high |
| SEL_OUT | high for readings 3 and 4 | |
| VDETP, VDETN | DC meter, VDETP less VDETN | Each output sits at 0.277 V (ff_cold) to 0.358 V (ss_hot) with the tone off (noise run). |
| EN | high for the whole test | Low puts the IP in power-down, where no reading is valid. |
| LG | low for the whole test | K holds for the high gain only. |
| B2 | no connection | body of the cascode device, returned to VSS on chip |

In normal mode, TEST_EN, SEL_IN and SEL_OUT are low and TEST_ENB is high (bench/noise.spice).
Every test-mode bench holds EN high and LG low through the board's 1 kohm (bench/testmode.spice).

## Tone

| Item | Value |
|---|---|
| Frequency | 2.44 GHz |
| Level | 0.35 V peak EMF from 50 ohm, which is -5.14 dBm available (the level that a generator shows for a matched load) |
| Level tolerance | within 1 dB at the TEST_TONE pin, with cable and board loss taken out |
| Off | RF off, with the source still 50 ohm at 0 V DC |

The available power is (0.35 V / sqrt 2)^2 / (4 x 50 ohm) = 306 uW. The level is set by the
smallest output step. At 0.3 V the output step at the crossing ss_hot_passives_low fell under the
1 mV that rf/detector.py accepts, and at 0.35 V it is 1.17 mV (make crossings). A tone 1 dB low
(0.3119 V EMF, -6.14 dBm) moved the test error by +0.046 dB, and one 1 dB high (0.3927 V, -4.14
dBm) by -0.058 dB (tone run, tt). The detector's own square law differs between its two inputs by
at most 0.008 dB over 6 dB of tone (rows square_law_in and square_law_out of the detector bench in
make test, which holds test_switch and env_detector alone, both extracted), which comes to about
0.001 dB for 1 dB. Most of the shift is therefore the amplifier's slight compression at the test
tone. The tone must also stay at one level from reading 2 through reading 3. A change of level
between those two readings goes straight into the test gain, dB for dB, so the source stays on
across the select change and is not set again.

## Sequence

The order follows bench/testmode.spice: tap off, tap on, output on, output off. This order switches
the tone only twice. Wait means the time from the moment that a pin or the tone has reached its new
state.

| Step | TEST_EN | TEST_ENB | SEL_IN | SEL_OUT | Tone | Wait, then | Reading |
|---|---|---|---|---|---|---|---|
| 0 | low | high | low | low | off | apply VDD and IREF with EN high and LG low, wait at least 10 us | |
| 1 | low | **low** | low | low | off | TEST_ENB low first | |
| 2 | **high** | low | low | low | off | then TEST_EN high | |
| 3 | high | low | **high** | low | off | wait at least 10 us, then read | d_in_off |
| 4 | high | low | high | low | **on** | wait at least 1 us, then read | d_in_on |
| 5 | high | low | **low** | low | on | SEL_IN low first | |
| 6 | high | low | low | **high** | on | then SEL_OUT high, wait at least 1 us, then read | d_out_on |
| 7 | high | low | low | high | **off** | wait at least 1 us, then read | d_out_off |
| 8 | **low** | low | low | **low** | off | SEL_OUT and TEST_EN low | |
| 9 | low | **high** | low | low | off | then TEST_ENB high: normal mode | |

The repeatability below assumes 1 ms from the end of one reading to the start of the next. That
allows for the tester's own switching of the tone, the pins and the meter, and it includes the
waits in the table. A longer gap adds flicker noise. With 10 ms the step noise at ss_hot grows from
27.3 uV to 30.4 uV (repeat run, `--average 20e-3 --gap 10e-3`).

Whenever the part leaves and enters test mode, TEST_EN goes low before TEST_ENB goes high, and
TEST_ENB goes low before TEST_EN goes high. Both high would short the tone path to VSS while it is
connected. In the testmode bench the two pins change 0.1 ns apart, and the two selects 0.3 ns
apart. V(RFG) then moves 0.031 mV at most on leaving (ff_cold) and 0.003 mV at most on entering
test mode (ss_hot), over the four corners (make test), so a mode change does not upset the
amplifier's bias.

## Settling

The time constants of the part are these:

| Node | Time constant | Source |
|---|---|---|
| detector input high-pass (50 fF on 80 kohm, with about 8 fF of gate) | about 5 ns | spice/env_detector.spice |
| detector output filters (res_high_po into a 12 um MIM, each side) | about 10 ns | spice/env_detector.spice |
| RFG bias (the 34 kohm feed and the 3.7 kohm bias filter against the board's 10 pF DC block) | 0.38 us | spice/lna_core.spice, and doc/design_notes.md, "Wake-up through RB and Rfilt" |

After a change of tone or select, the output filter sets the settling. The testmode bench reads each
window 49 to 50 ns after the change, for 50 ns, and it runs with reltol 1e-4, vntol 1e-8 and an 8 ps
step ceiling. Its output-off reading (d_out_off, 49 ns after the tone goes off) still holds 7.9 uV
of a 3.03 mV step at tt. The figures at the other corners are 30.8 uV of 3.41 mV at ss_hot, 42.7 uV
of 6.62 mV at ss_cold and 1.5 uV of 3.31 mV at ff_cold (make test). Those residues fit a single pole
of 11.1 ns at tt, 14.3 ns at ss_hot, 13.3 ns at ss_cold and 8.3 ns at ff_cold. The longest at the
crossings is 15.1 ns (ff_hot_low_supply, 39.8 uV of 3.52 mV, make crossings). With 1 us, at least 66
of those time constants, the part has settled to far below the meter's resolution. The 10 us after
power-up and after entering test mode cover 25 time constants of the RFG bias.

On the same one-pole model, the bench's short windows read the ratio up to 0.015 dB away from a
settled reading at the corners, not within 0.005 dB. They read it higher than a settled reading by
0.009 dB at tt, 0.015 dB at ss_hot, 0.004 dB at ss_cold and 0.002 dB at ff_cold (make test). At
the crossings they read it from 0.009 dB lower (ff_cold_passives_high) to 0.020 dB higher
(ff_hot_low_supply, make crossings). K was made from the bench's windows at tt, so the tester's
settled test gain is the bench's test gain less that difference. It reads 0.009 dB under S21 at tt
and lower than the bench wherever the bench reads high, which is on the safe side of the pass
limit. At ff_cold_passives_high it reads 0.009 dB higher than the bench, and the guard band takes
that as a share of its own (see the pass limit).

## Meter averaging time

Each reading is the meter's average over T = 20 ms. The reasons for that choice:

- 20 ms is one whole cycle of 50 Hz mains, so it rejects pickup at the mains frequency and its
  harmonics on the detector's output, about 65 kohm differential. For 60 Hz mains, use 16.7 ms: the
  step noise at ss_hot is then 27.8 uV instead of 27.3 uV, and the test-gain noise at the limit
  0.196 dB instead of 0.192 dB (repeat runs). The guard band still covers its shares (1.75 dB).
- The noise of a step is mostly flicker noise from the detector's squaring pair and its replica
  (next section), so a longer average buys little. At ss_hot a step's noise is 41.1 uV at 1 ms,
  27.3 uV at 20 ms and 23.7 uV at 100 ms (repeat runs, gap 1 ms).
- The four readings and their gaps take about 84 ms.

The meter stays on one range, with the same settings, for all four readings. Its gain error then
cancels in the ratio, and its offset cancels in each step. Do not let it select its range by
itself. The readings themselves lie between -5.4 and +13.9 mV over the 30 mismatch samples at tt,
and the off readings alone span -5.42 to +8.23 mV (make mismatch), because the pair's offset is in
them. Scaled to the tap step at ss_cold with the tone 1 dB high, the largest on reading of the
samples would come to about 18.4 mV, which is still inside the range.

## Test gain and calibration

From the four readings:

    dD_in  = d_in_on  - d_in_off
    dD_out = d_out_on - d_out_off
    test gain (dB) = 10 log10(dD_out / dD_in) + K,  with K = 19.5952 dB

The detector squares, so each step is proportional to the power at its input, and the ratio takes
10 log10. K stands for the tap divider, the coupler into RFG and the difference between the two
inputs of the detector. It is one constant for every part, read from tester/calibration.toml
(`k_db`). The tester does not measure it part by part.

K is the one-point calibration at the typical corner. `make cal` (tester/calibrate.py) runs the
testmode bench at tt without mismatch, with every leaf extracted. It sets K to S21 at 2.44 GHz
from the same run's normal-mode S-parameters, less 10 log10(dD_out / dD_in) from the bench's four
readings. The header of the file names the netlists. `make cal` must run again after any change to
the circuit, to the board model in bench/board.spice or to the tone level. The test program then
takes the new k_db.

Checks on the readings. These are the procedure's own limits, not the specification's. A part that
misses one fails, and the reading is a fault of the test mode, not a gain:

| Check | Limit | Basis |
|---|---|---|
| tap step dD_in | 2.7 to 13.6 mV | The window follows the square of the tone: it was 2.0 to 10 mV for a 0.3 V tone, and the 0.35 V tone multiplies every step by 1.36. 4.05 mV (ss_hot_passives_low) to 7.68 mV (ss_cold) over the corners and crossings (make test, make crossings), and 4.78 to 6.06 mV against a nominal 5.38 mV over the mismatch samples at tt (make mismatch). A tone 1 dB off scales it by 0.79 to 1.26 (4.26 and 6.79 mV, tone run). |
| signs of the steps | dD_out has the sign of dD_in | Both steps are positive in every run. rf/detector.py rejects steps of opposite sign as well. |

The tap-step window holds every combination of these. The smallest step of the corners and
crossings, scaled by the smallest mismatch sample and the tone 1 dB low, is 2.85 mV. At ss_cold the
tap step with the tone 1 dB high is 9.69 mV, and the largest mismatch sample (6.06 against
5.38 mV) takes it to 10.9 mV. This assumes that the mismatch spread at tt holds at the other
corners. Note that the old 10 mV top would have failed such parts with a good gain (7 of the 30
samples at ss_cold with the tone 1 dB high), which is why the window moved with the tone.

The output step has no lower limit of its own. rf/detector.py refuses steps under 1 mV on the
benches, but a part at the pass limit gives only about 0.62 mV at RFOUT (next section), and the
limit on the test gain decides it.

## Pass limit

**Pass: test gain at least 11.9 dB.** The specification's limit is S21 at least 10 dB. The guard
band of 1.9 dB keeps a part that reads 11.9 dB or more from having an S21 under 10 dB. Every share
below comes from the extracted netlists.

| Share of the guard band | dB | Source |
|---|---|---|
| test gain above S21, worst of the corners and crossings | 1.09 | ss_cold +1.01, ss_hot +0.91, tt 0.00, ff_cold -1.08 (make test). The crossings give +1.09 at most (ff_cold_passives_high, make crossings), more than the corners. |
| bench windows against settled readings | 0.009 | the settled reading is 0.009 dB higher at ff_cold_passives_high and lower everywhere else (Settling section) |
| tone 1 dB low or high | 0.06 | +0.046 and -0.058 dB (tone run) |
| mismatch, 3 sigma | 0.042 | sigma 0.014 dB, samples from -0.023 to +0.036 dB, 30 samples at tt (make mismatch) |
| reading repeatability at the limit, 3 sigma | 0.58 | 3 x 0.192 dB (next section, repeat run at ss_hot with `--steps-mv 3.596 0.6153`) |
| sum of the shares | 1.74, under the 1.9 of the guard band | 1.09 + 0.009 + 0.06 + sqrt(0.042^2 + 0.58^2) |

The corner error and the window error are systematic, so they add in full. Mismatch and
repeatability are random, so they add in quadrature. Mismatch was run at tt only, with each of the
tone tap's seven units and of the detector's pfet mirror units taking its own draw, and the same
spread is assumed at the other corners. The error spread was measured on parts of normal gain (S21
from 15.4 to 19.7 dB). It is assumed to hold down to the limit, because its main cause, the
coupler's capacitance against the MIM tap divider (doc/design_review.rst, R5), does not depend on
the amplifier.

The test gain can also read up to 1.08 dB under S21 (ff_cold, make test), and 1.26 dB at the
crossing ss_hot_passives_low (make crossings, settled reading included). A good part fails the
limit only if its S21 is under about 13.2 dB (11.9 + 1.26). Every run so far gave at least 15.41
dB (ss_hot_passives_low, make crossings), and the mismatch samples at tt gave at least 16.42 dB
(make mismatch), so no yield loss is expected from the limit. The tap-step check can still fail
good parts at ss_cold (see the checks above).

## Reading repeatability

ngspice's devices are silent in transient, and ngspice has no periodic noise analysis. The
repeatability is therefore an estimate from a small-signal .noise run. bench/detector_noise.spice
holds the whole circuit in test mode: the tone source present and off, the ports ended in plain 50
ohm resistors, the pins through their 1 kohm drivers and the 10 Mohm meter. It runs at the DC
operating point, first with SEL_IN and then with SEL_OUT. It writes the noise density of v(VDETP,
VDETN) from 0.01 Hz to 10 MHz. rf/repeatability.py folds that density into the noise of a step. A
reading averaged over T is a sinc^2(f T) filter, and a step, one reading less another whose window
starts D = T + gap later, multiplies it by 4 sin^2(pi f D). That product is a high-pass, so flicker
noise and drift slower than the pair drop out. The same script gives the noise of the test gain. It
weights the four readings of the sequence by 10/ln 10 times +1/dD_in and -1/dD_in for the tap's off
and on readings, and +1/dD_out and -1/dD_out for the output's on and off readings, since the test
gain rises with dD_out and falls with dD_in. That one sum keeps the correlation between the two
steps.

Detector output noise and step noise, T = 20 ms, gap 1 ms (noise run, extracted):

| Corner | Density at 1 Hz (nV/sqrt(Hz)) | Density at 100 kHz (nV/sqrt(Hz)) | Step noise, SEL_IN (uV rms) | Step noise, SEL_OUT (uV rms) |
|---|---|---|---|---|
| tt | 12658 | 108.8 | 26.67 | 26.67 |
| ss_hot | 12981 | 114.0 | 27.35 | 27.35 |
| ss_cold | 11920 | 101.9 | 25.11 | 25.11 |
| ff_cold | 11997 | 101.1 | 25.27 | 25.27 |

The two selects agree because the noise below a few MHz comes from behind the detector's 50 fF
input coupling. The density falls about as f^-0.4 from 0.01 Hz to 1 MHz: it is flicker noise
throughout the band of a reading. From 1 to 10 Hz the output carries 21.1 uV rms at tt. Of its
power, 83 % comes from the squaring pair and the replica and the other 17 % from the two tail
devices. The run writes each device's share to flicker.txt under the names of Magic's netlist (for
example onoise_total.m.xdut.xdet.x58.msky130_fd_pr__nfet_01v8). The devices map to the schematic
through their nets in the run's netlists/env_detector.spice and the quad and tail array described
in layout/README.md. Each tail is drawn as four 4/1 units, and each unit is a device of its own:

| Device (spice/env_detector.spice) | Gate, leg | Name in flicker.txt | Flicker noise, 1 to 10 Hz (uV rms, noise run, tt) |
|---|---|---|---|
| xsig | GATE1, SRC1 | x58 | 9.60 |
| xref1 | BIAS, SRC1 | x40 | 9.60 |
| xrep | GATE2, SRC2 | x33 | 9.60 |
| xref2 | BIAS, SRC2 | x3 | 9.60 |
| xtail1 | NGATE, SRC1 | x4, x26, x31, x44 | 3.11 each, 6.22 together |
| xtail2 | NGATE, SRC2 | x2, x12, x27, x47 | 3.11 each, 6.22 together |

The noise bandwidth of a 20 ms average is 1/(2T) = 25 Hz.

Noise of the test gain, T = 20 ms, gap 1 ms (repeat runs with `--steps-mv`, each on its own
corner's noise run, extracted):

| Steps | Where from | Test-gain noise (dB rms) |
|---|---|---|
| tt, dD_in 5.377 mV, dD_out 3.029 mV | make test | 0.042 |
| ss_hot, 4.701 and 3.407 mV | make test | 0.041 |
| ss_cold, 7.677 and 6.617 mV | make test | 0.021 |
| ff_cold, 6.257 and 3.309 mV | make test | 0.036 |
| at the pass limit: dD_in 3.596 mV, dD_out 0.6153 mV, ss_hot noise | see below | 0.192 |

A part at the limit has a small output step, so its reading is the noisiest. The tap step at the
limit, 3.596 mV, is the smallest tap step of the corners and crossings, 4.049 mV
(ss_hot_passives_low, make crossings), scaled by the smallest of the mismatch samples at tt against
their nominal (4.776 / 5.377 mV, make mismatch). The output step follows from the limit: dD_out =
dD_in x 10^((11.9 - 19.5952) / 10) = 0.6113 mV. The same steps give 0.187 dB with the tt noise,
0.177 dB with ss_cold and 0.178 dB with ff_cold.

To narrow the guard band, the tester can average several alternating pairs of short readings
instead of one pair of long ones. With 10 pairs of 1 ms readings 0.1 ms apart for each select, the
step noise at ss_hot falls to 9.8 uV, and the test-gain noise at the limit to 0.070 dB (repeat run,
`--average 1e-3 --gap 0.1e-3 --pairs 10`). That variant needs a tone source that switches within
0.1 ms, and it has not been run through the testmode bench.

What the estimate leaves out:

- The beat of the tone with the amplifier's RF noise. Only a periodic noise analysis would give it.
  By hand, a squaring detector's step varies by at most sqrt(4 N0 / (P T)) relative, with P the
  tone power and N0 the noise density at its input. At RFOUT at tt, P is 112 uW (0.106 V peak in
  50 ohm, make test) and N0 = k T0 F G is about 2.9e-19 W/Hz (NF 1.56 dB, S21 17.07 dB, make test).
  That gives 7e-7 relative at 20 ms, under 1e-5 dB. At the tap the tone is larger still against the
  50 ohm source's noise.
- The change of operating point with the tone on. The tail currents hold the pair's bias, and the
  run is at the tone-off point.
- The meter's own noise, mains pickup, the tone source's level drift between readings 2 and 3, and
  contact resistance.
- Noise under mismatch. The noise run covers the four corners, across which the step noise
  changes by 9 %, and make crossings runs the same bench at the crossings (24.7 to 27.4 uV). The
  largest there, ff_hot_low_supply, is within 0.1 % of ss_hot. No noise run holds mismatch.

## Not covered yet

- K comes from simulation. No part has yet been measured both with this procedure and with a
  network analyser, so K has not been checked against measured S21.
- How S21 changes with the IREF current was not simulated. The detector's bias cancels in the
  ratio, but the amplifier's gain follows IREF as in any test at 100 uA.
- The power-up transient in test mode was not simulated: the benches start at the DC operating
  point. The waits of 10 us rest on the time constants above.
