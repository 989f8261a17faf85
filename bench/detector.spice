* test_switch and env_detector block testbench: square law and pair bias
.include ../spice/coil.spice
.include ../spice/test_switch.spice
.include ../spice/env_detector.spice
.include board.spice

.param tone_emf=0.35 out_emf=0.24 f0=2.44e9

vdd vdd 0 {vdd}
xref iref vdd reference

* IDET leg
* A copy of the core's MDET on a diode of the same size, as in lna_core
xmirror iref iref 0 0 sky130_fd_pr__nfet_01v8 w=8.4 l=0.15 nf=2
+ ad=2.352 as=1.176 pd=17.92 ps=8.96
xleg leg iref 0 0 sky130_fd_pr__nfet_01v8 w=8.4 l=0.15 nf=2
+ ad=1.176 as=1.176 pd=8.96 ps=8.96
videt idet leg 0

* detector supply, apart so that its current can be read
vdetector vdd vdd_detector 0

* tester tone: off, full, half in each half of the run, 200 ns a window
venv env 0 pwl(0 0 200n 0 200.5n {tone_emf} 400n {tone_emf} 400.5n {tone_emf/2} 600n {tone_emf/2}
+ 600.5n 0)
xtone tone env tester_tone

* amplifier output: a second 50 ohm source into the 50 ohm port
* Its level is what the whole circuit puts on RFOUT at the test tone (about 0.12 V peak)
vlevel level 0 pwl(0 0 800n 0 800.5n {out_emf} 1000n {out_emf} 1000.5n {out_emf/2} 1200n {out_emf/2})
xfollow rfout level tester_tone
rport rfout 0 50

* amplifier input as the coupler sees it
* M1's gate capacitance on its 40 kohm feed, and the gate coil to the terminated port
rbias rfg gbias 40k
vgbias gbias 0 0.75
cgate rfg 0 300f
xlg rfg port coil l=8.4n q=30
rsource port 0 50

* test mode: SEL_IN for the first three windows, SEL_OUT for the last three
xen ten vdd pin_high
xenb tenb pin_low
vselin selin_drive 0 pwl(0 {vdd} 600n {vdd} 600.2n 0)
vselout selout_drive 0 pwl(0 0 600.5n 0 600.7n {vdd})
rselin selin_drive selin 1k
rselout selout_drive selout 1k
rmeter vdetp vdetn 10meg

xswitch tone rfg rfout det ten tenb selin selout vdd 0 test_switch
xdetector det idet ten vdetp vdetn vdd_detector 0 env_detector

* The step is a few mV of rectified DC on a node near 0.3 V, and ngspice's default 1 uV
* vntol lets the time step bias it by 5% and the law by up to 0.13 dB (ss_hot).
.options reltol=1e-4 vntol=1e-8 klu

.control
* bias, from the bench's own sources and the detector's nets
* The detector draws IDET through its diode, and the rest of its supply current feeds the
* tail reference, the bias leg and both pairs. The pair devices are saturated while BIAS
* stays under VDD (their drains sit at VDD and their gates at BIAS). The tails' drains are
* the pair sources.
op
let idet_ua = 1e6 * i(videt)
let legs_ua = 1e6 * i(vdetector) - idet_ua
let pair_headroom_mv = 1e3 * (v(vdd) - v(xdetector.bias))
let tail_vds_mv = 1e3 * min(v(xdetector.src1), v(xdetector.src2))
let tail_vgs_mv = 1e3 * v(xdetector.ngate)
echo "idet_ua = $&idet_ua"
echo "legs_ua = $&legs_ua"
echo "pair_headroom_mv = $&pair_headroom_mv"
echo "tail_vds_mv = $&tail_vds_mv"
echo "tail_vgs_mv = $&tail_vgs_mv"

* tone windows, each read over its last 50 ns
* A reading 60 ns after a change still moves the ratio by 0.07 dB at ss_hot, where the
* output filter's time constant is 13.5 ns.
save v(vdetp) v(vdetn) v(rfout) v(det)
tran 5p 1200n 0 5p
let d = v(vdetp) - v(vdetn)
meas tran in_off avg d from=150n to=200n
meas tran in_full avg d from=350n to=400n
meas tran in_half avg d from=550n to=600n
meas tran out_off avg d from=750n to=800n
meas tran out_full avg d from=950n to=1000n
meas tran out_half avg d from=1150n to=1200n
meas tran rfout_peak max v(rfout) from=950n to=1000n
let step_in_mv = (in_full - in_off) * 1e3
let step_out_mv = (out_full - out_off) * 1e3
let law_in = 10 * log10((in_full - in_off) / (in_half - in_off))
let law_out = 10 * log10((out_full - out_off) / (out_half - out_off))
echo "rfout_peak_v = $&rfout_peak"
echo "step_in_mv = $&step_in_mv"
echo "step_out_mv = $&step_out_mv"
echo "law_in_db = $&law_in"
echo "law_out_db = $&law_out"
.endc
.end
