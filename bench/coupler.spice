* test_switch alone in test mode: tone transfer through the coupler to RFG and through the tap to DET
.include ../spice/coil.spice
.include ../spice/test_switch.spice
.include board.spice

.param tone_emf=0.35

vdd vdd 0 {vdd}

* tester tone, on from 1 ns with a 1 ns edge
venv env 0 pwl(0 0 1n 0 2n {tone_emf})
xtone tone env tester_tone

* amplifier input as the coupler sees it
* M1's gate capacitance on its 40 kohm feed, and the board's DC block and gate coil
* to the terminated 50 ohm port
rbias rfg gbias 40k
vgbias gbias 0 0.75
cgate rfg 0 300f
xin port rfg board_input
rsource port 0 50

* output port
rport rfout 0 50

* detector input stand-in
* The detector's 50 fF input coupling in series with its 8 fF of gate comes to
* about 7 fF, so a MIM of about 8 fF stands for it
xcdet det 0 sky130_fd_pr__cap_mim_m3_1 w=1.8 l=1.8

* test mode with the tap selected, pins through the tester's drivers
xen ten vdd pin_high
xenb tenb pin_low
xselin selin vdd pin_high
xselout selout pin_low

xswitch tone rfg rfout det ten tenb selin selout vdd 0 test_switch

.control
save v(rfg) v(det) v(xtone.emf)
* 1 ps steps: at 5 ps the integration error of the gate coil moved |V(RFG)| by up
* to 0.1 dB from one window to the next
tran 1p 60n 0 1p

* fundamental over 96 whole periods, from 20 ns when the tone has settled
let omega = 2 * pi * 2.44e9
let rfg_i = v(rfg) * sin(omega * time)
let rfg_q = v(rfg) * cos(omega * time)
let det_i = v(det) * sin(omega * time)
let det_q = v(det) * cos(omega * time)
let emf_i = v(xtone.emf) * sin(omega * time)
let emf_q = v(xtone.emf) * cos(omega * time)
meas tran rfg_in avg rfg_i from=20n to=59.3442623n
meas tran rfg_quad avg rfg_q from=20n to=59.3442623n
meas tran det_in avg det_i from=20n to=59.3442623n
meas tran det_quad avg det_q from=20n to=59.3442623n
meas tran emf_in avg emf_i from=20n to=59.3442623n
meas tran emf_quad avg emf_q from=20n to=59.3442623n
let rfg_peak = 2 * sqrt(rfg_in^2 + rfg_quad^2)
let det_peak = 2 * sqrt(det_in^2 + det_quad^2)
let emf_peak = 2 * sqrt(emf_in^2 + emf_quad^2)
let coupler = 20 * log10(rfg_peak / emf_peak)
let tap = 20 * log10(det_peak / emf_peak)
let rfg_over_tap = coupler - tap
echo "coupler_db = $&coupler"
echo "tap_db = $&tap"
echo "rfg_over_tap_db = $&rfg_over_tap"
.endc
.end
