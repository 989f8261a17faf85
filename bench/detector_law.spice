* env_detector square law at its own input, driven from RFOUT through the output select
.include ../spice/test_switch.spice
.include ../spice/env_detector.spice
.include board.spice

.param out_emf=0.24

vdd vdd 0 {vdd}
xref iref vdd reference

* IDET leg
* A copy of the core's MDET on a diode of the same size, as in lna_core
xmirror iref iref 0 0 sky130_fd_pr__nfet_01v8 w=8.4 l=0.15 nf=2
+ ad=2.352 as=1.176 pd=17.92 ps=8.96
xleg idet iref 0 0 sky130_fd_pr__nfet_01v8 w=8.4 l=0.15 nf=2
+ ad=1.176 as=1.176 pd=8.96 ps=8.96

* RFOUT: the amplifier's 50 ohm output into the 50 ohm port, off, full and half level
* The full level puts about 0.12 V peak on RFOUT, as the whole circuit does at the test tone.
vlevel level 0 pwl(0 0 200n 0 200.5n {out_emf} 400n {out_emf} 400.5n {out_emf/2} 600n {out_emf/2})
xfollow rfout level tester_tone
rport rfout 0 50

* output select, input select and tone tap: the drawn test_switch
* SEL_OUT is on and SEL_IN off, which leaves the tone tap on DET. The tone and the
* amplifier input are terminated in 50 ohm, as the tester and the board leave them.
xsw tone rfg rfout det ten tenb selin selout vdd 0 test_switch
rtone tone 0 50
rrfg rfg 0 50
xselout_pin selout vdd pin_high
xselin_pin selin pin_low
xenb tenb pin_low
cw_det det 0 10f

* test mode and the DC meter
xen ten vdd pin_high
rmeter vdetp vdetn 10meg

xdetector det idet ten vdetp vdetn vdd 0 env_detector

* The step is a few mV of rectified DC on a node near 0.3 V, and ngspice's default 1 uV
* vntol lets the time step bias it by 5% and the law by up to 0.13 dB (ss_hot).
.options reltol=1e-4 vntol=1e-8

.control
* bias
op
let pair_headroom_mv = 1e3 * (v(vdd) - v(xdetector.bias))
let tail_vds_mv = 1e3 * min(v(xdetector.src1), v(xdetector.src2))
echo "bias_v = $&v(xdetector.bias)"
echo "ngate_v = $&v(xdetector.ngate)"
echo "pair_headroom_mv = $&pair_headroom_mv"
echo "tail_vds_mv = $&tail_vds_mv"

* off, full and half level
* Each window is read over its last 50 ns, 11 output time constants after the change at
* ss_hot, because a reading 60 ns after it still moves the ratio by 0.07 dB there.
save v(vdetp) v(vdetn) v(det)
tran 5p 600n 0 5p
let d = v(vdetp) - v(vdetn)
meas tran off avg d from=150n to=200n
meas tran full avg d from=350n to=400n
meas tran half avg d from=550n to=600n
meas tran det_peak max v(det) from=350n to=400n
let step_mv = (full - off) * 1e3
let law = 10 * log10((full - off) / (half - off))
echo "det_peak_v = $&det_peak"
echo "step_mv = $&step_mv"
echo "law_db = $&law"
.endc
.end
