* test_switch and env_detector block testbench: square law and pair bias
.include ../spice/coil.spice
.include ../spice/test_switch.spice
.include ../spice/env_detector.spice
.include board.spice

.param tone_emf=0.3 out_emf=0.24 f0=2.44e9

vdd vdd 0 {vdd}
xref iref vdd reference

* IDET leg
* A copy of the core's MDET on a diode of the same size, as in lna_core
xmirror iref iref 0 0 sky130_fd_pr__nfet_01v8 w=8.4 l=0.15 nf=2
+ ad=1.218 as=2.436 pd=8.98 ps=17.96
xleg idet iref 0 0 sky130_fd_pr__nfet_01v8 w=8.4 l=0.15 nf=2
+ ad=1.218 as=2.436 pd=8.98 ps=17.96

* tester tone: off, full, half in each half of the run
venv env 0 pwl(0 0 100n 0 100.5n {tone_emf} 200n {tone_emf} 200.5n {tone_emf/2} 300n {tone_emf/2}
+ 300.5n 0)
xtone tone env tester_tone

* amplifier output: a second 50 ohm source into the 50 ohm port
* Its level is what the whole circuit puts on RFOUT at the test tone (about 0.12 V peak)
vlevel level 0 pwl(0 0 400n 0 400.5n {out_emf} 500n {out_emf} 500.5n {out_emf/2} 600n {out_emf/2})
xfollow rfout level tester_tone
rport rfout 0 50

* amplifier input as the coupler sees it
* M1's gate capacitance on its 40 kohm feed, and the gate coil to the terminated port
rbias rfg gbias 40k
vgbias gbias 0 0.75
cgate rfg 0 300f
xlg rfg port coil l=9n q=30
rsource port 0 50

* test mode: SEL_IN for the first three windows, SEL_OUT for the last three
xen ten vdd pin_high
xenb tenb pin_low
vselin selin_drive 0 pwl(0 {vdd} 300n {vdd} 300.2n 0)
vselout selout_drive 0 pwl(0 0 300.5n 0 300.7n {vdd})
rselin selin_drive selin 1k
rselout selout_drive selout 1k
rmeter vdetp vdetn 10meg

xswitch tone rfg rfout det ten tenb selin selout vdd 0 test_switch
xdetector det idet ten vdetp vdetn vdd 0 env_detector

.control
* pair bias
op
let pair_ua = @m.xdetector.xtail1.msky130_fd_pr__nfet_01v8[id] * 1e6
let replica_ua = @m.xdetector.xtail2.msky130_fd_pr__nfet_01v8[id] * 1e6
let sig_margin = @m.xdetector.xsig.msky130_fd_pr__nfet_01v8[vds] - @m.xdetector.xsig.msky130_fd_pr__nfet_01v8[vdsat]
let ref_margin = @m.xdetector.xref1.msky130_fd_pr__nfet_01v8[vds] - @m.xdetector.xref1.msky130_fd_pr__nfet_01v8[vdsat]
let tail_margin = @m.xdetector.xtail1.msky130_fd_pr__nfet_01v8[vds] - @m.xdetector.xtail1.msky130_fd_pr__nfet_01v8[vdsat]
let pair_margin_mv = 1e3 * (sig_margin + ref_margin - abs(sig_margin - ref_margin)) / 2
let tail_margin_mv = 1e3 * tail_margin
echo "pair_current_ua = $&pair_ua"
echo "replica_current_ua = $&replica_ua"
echo "pair_sat_margin_mv = $&pair_margin_mv"
echo "tail_sat_margin_mv = $&tail_margin_mv"

* tone windows
save v(vdetp) v(vdetn) v(rfout) v(det)
tran 5p 600n 0 5p
let d = v(vdetp) - v(vdetn)
meas tran in_off avg d from=60n to=100n
meas tran in_full avg d from=160n to=200n
meas tran in_half avg d from=260n to=300n
meas tran out_off avg d from=360n to=400n
meas tran out_full avg d from=460n to=500n
meas tran out_half avg d from=560n to=600n
meas tran rfout_peak max v(rfout) from=460n to=500n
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
