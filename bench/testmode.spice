* easel-front production test: four detector readings, then normal-mode S21
.include ../spice/coil.spice
.include ../spice/lna_core.spice
.include ../spice/lna_bias.spice
.include ../spice/sf_buffer.spice
.include ../spice/test_switch.spice
.include ../spice/env_detector.spice
.include ../spice/easel_front.spice
.include board.spice

vdd vdd 0 {vdd}
xref iref vdd reference

* ports, terminated during the test
vp1 p1 0 dc 0 ac 1 portnum 1 z0 50
xin p1 rfin board_input
vp2 rfout 0 dc 0 ac 0 portnum 2 z0 50

* tester sequence (test_mode=1)
* 0 to 200 ns the detector reads the tone tap, 200 to 400 ns the output; the
* tone is on from 100 to 300 ns. At 400 ns the part leaves test mode and at
* 450 ns it enters it again, to show that RFG takes no step.
.param test_mode=1 tone_emf=0.35
venv env 0 pwl(0 0 100n 0 101n {tone_emf*test_mode} 300n {tone_emf*test_mode} 301n 0)
xtone tone env tester_tone
vten ten_drive 0 pwl(0 {test_mode*vdd} 400n {test_mode*vdd} 400.2n 0 450n 0 450.2n {test_mode*vdd})
vtenb tenb_drive 0 pwl(0 {(1-test_mode)*vdd} 400.3n {(1-test_mode)*vdd} 400.5n {vdd} 449.7n {vdd} 449.9n {(1-test_mode)*vdd})
vselin selin_drive 0 pwl(0 {test_mode*vdd} 200n {test_mode*vdd} 200.2n 0)
vselout selout_drive 0 pwl(0 0 200.5n 0 200.7n {test_mode*vdd} 400n {test_mode*vdd} 400.2n 0)
rten ten_drive ten 1k
rtenb tenb_drive tenb 1k
rselin selin_drive selin 1k
rselout selout_drive selout 1k
rmeter vdetp vdetn 10meg

* enabled, high gain
xenpin en vdd pin_high
xlgpin lg pin_low

xdut vdd 0 rfin rfout iref tone ten tenb selin selout vdetp vdetn b2 en lg easel_front

* The steps are a few mV of rectified DC on nodes near 0.3 V, and the default vntol lets the
* time step bias them: 0.11 dB of test gain at tt.
.options reltol=1e-4 vntol=1e-8 klu

.control
* readings
* An 8 ps ceiling on the step (51 points a period) reads the test gain 0.007 dB from a 5 ps run
* at tt in 60% of its time; 10 ps was 0.018 dB off.
tran 5p 500n 0 8p
let det = v(vdetp) - v(vdetn)
meas tran d_in_off avg det from=50n to=100n
meas tran d_in_on avg det from=150n to=200n
meas tran d_out_on avg det from=250n to=300n
meas tran d_out_off avg det from=350n to=400n
meas tran out_peak max v(rfout) from=250n to=300n
meas tran rfg_start find v(rfin) at=0
meas tran rfg_exit find v(rfin) at=445n
meas tran rfg_entry find v(rfin) at=495n
let rfg_exit_mv = 1e3 * (rfg_exit - rfg_start)
let rfg_entry_mv = 1e3 * (rfg_entry - rfg_start)
echo "rfout_peak_v = $&out_peak"
echo "rfg_exit_mv = $&rfg_exit_mv"
echo "rfg_entry_mv = $&rfg_entry_mv"
echo "d_in_off $&d_in_off" > readings.txt
echo "d_in_on $&d_in_on" >> readings.txt
echo "d_out_on $&d_out_on" >> readings.txt
echo "d_out_off $&d_out_off" >> readings.txt

* normal-mode S21 of the same part
alterparam test_mode=0
reset
sp lin 991 1e8 1e10
echo "! ports 1 RFIN 2 RFOUT" > sp.head
echo "! sweep lin 991 1e8 1e10" >> sp.head
let Rbase = 50
wrs2p testmode.s2p
shell sed -i 1rsp.head testmode.s2p
.endc
.end
